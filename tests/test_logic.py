import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "anotherm_ctrl.sv"
BENCHES = ROOT / "tests" / "logic"
SCRATCH = ROOT / "build" / "logic_scratch"
COSIM_IMAGE = ROOT / "build" / "ctrl" / "anotherm_ctrl_n4.vvp"
TIMEOUT = 600

NOMINAL_CODE = 2**4 * 48.8 / 22.2

# case name: bench module and its parameter overrides (clk period in ns)
CASES = {
    "phase_sweep": ("tb_phase_sweep", {"CLK_PERIOD": 10.0}),
    "phase_sweep_clk10": ("tb_phase_sweep", {"CLK_PERIOD": 100.0}),
    "phase_sweep_n11": ("tb_phase_sweep", {"CLK_PERIOD": 10.0, "N": 11}),
    "en_drop": ("tb_en_drop", {"CLK_PERIOD": 10.0}),
    "en_drop_clk10": ("tb_en_drop", {"CLK_PERIOD": 100.0}),
    "dead_ring_clk10": ("tb_dead_ring", {"CLK_PERIOD": 100.0}),
    "dead_ring_clk100": ("tb_dead_ring", {"CLK_PERIOD": 10.0}),
    "start_held": ("tb_start_held", {"CLK_PERIOD": 10.0}),
    "start_held_clk10": ("tb_start_held", {"CLK_PERIOD": 100.0}),
    "reset": ("tb_reset", {"CLK_PERIOD": 10.0}),
    "saturation": ("tb_saturation", {"CLK_PERIOD": 10.0, "N": 13}),
}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, env=None):
    return subprocess.run(
        command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=TIMEOUT
    )


def value_of(name, text):
    match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
    if match is None:
        pytest.fail(f"no '{name} =' line in the output:\n{text}")
    return float(match.group(1))


@pytest.mark.parametrize("case", list(CASES))
def test_bench(case):
    bench, overrides = CASES[case]
    SCRATCH.mkdir(parents=True, exist_ok=True)
    image = SCRATCH / f"{case}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-I", str(BENCHES), "-s", bench]
    for name, value in overrides.items():
        command += ["-P", f"{bench}.{name}={value}"]
    command += ["-o", str(image), str(RTL), str(BENCHES / f"{bench}.sv")]
    build = run(command)
    assert build.returncode == 0, build.stdout + build.stderr

    sim = run([tool("vvp"), "-n", str(image)])
    output = sim.stdout + sim.stderr
    assert sim.returncode == 0, output
    assert "FAIL" not in output, output
    lines = [line for line in sim.stdout.splitlines() if line.strip()]
    assert lines, "bench printed nothing"
    assert re.fullmatch(rf"{bench}.*: PASS \(\d+ checks\)", lines[-1]), output
    if bench == "tb_reset":
        assert value_of("reset_unknowns", output) == 0


def test_synthesis_has_no_latch():
    env = dict(os.environ, TMPDIR="/tmp")
    script = (
        f"read_slang {RTL}; synth -top anotherm_ctrl; "
        "select -assert-none t:$dlatch* t:$_DLATCH*; check -assert; stat"
    )
    result = run([tool("yosys"), "-p", script], env=env)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    cells = re.findall(r"^\s+(\d+) cells$", output, re.MULTILINE)
    assert cells and int(cells[-1]) > 0, output


def test_cosim_smoke():
    COSIM_IMAGE.parent.mkdir(parents=True, exist_ok=True)
    build = run([
        tool("iverilog"), "-g2012", "-Wall", "-s", "ctrl_cosim_top",
        "-o", str(COSIM_IMAGE), str(RTL), str(ROOT / "benches" / "ctrl_cosim_top.sv"),
    ])
    assert build.returncode == 0, build.stdout + build.stderr

    sim = run([tool("ngspice"), "-b", "benches/ctrl_smoke.sp"])
    output = sim.stdout + sim.stderr
    assert sim.returncode == 0, output
    code = value_of("code", output)
    expected = value_of("expected", output)
    assert value_of("done", output) == 1
    assert abs(code - expected) <= 1, output
    assert abs(code - NOMINAL_CODE) <= 2, output
