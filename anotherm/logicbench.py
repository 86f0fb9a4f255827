import glob
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "anotherm_ctrl.sv"
BENCH = ROOT / "benches" / "logic_bench.sv"
HARNESS = ROOT / "tests" / "logic"
RESET_TEST = HARNESS / "tb_reset.sv"
RECORDS = str(ROOT / "doc" / "results" / "sweep_model_{corner}.txt")

BITS = 11
CORNERS = ("typical", "slow", "fast")
COLUMNS = ("temp_c", "f_ptat_mhz", "f_ref_mhz")
RANGE_C = (-40.0, 125.0)
STEP_C = 5.0

# clk period in ns and seed of each run; both ends of the clk range
RUNS = ((10.0, 1), (100.0, 2))
RESET_CLK_PERIOD = 10.0
REPEATS = 2

SUMMARY = re.compile(
    r"^logic_bench summary: points (\d+) conversions (\d+) checks (\d+) failures (\d+) "
    r"reset_unknowns (\d+) samples (\d+)$",
    re.MULTILINE,
)
RESET_VERDICT = re.compile(r"tb_reset: (?:PASS \((\d+) checks\)|FAIL \((\d+) of (\d+) checks\))")
RESET_UNKNOWNS = re.compile(r"^reset_unknowns = (\d+) \((\d+) samples\)$", re.MULTILINE)


class LogicBenchError(Exception):
    pass


@dataclass
class Point:
    corner: str
    temp: float
    f_ptat_mhz: float
    f_ref_mhz: float


@dataclass
class BenchResult:
    points: int
    conversions: int
    checks: int
    failures: int
    unknowns: int
    samples: int


def record_path(pattern, corner):
    name = pattern.format(corner=corner)
    if not glob.has_magic(name):
        return Path(name)
    matches = sorted(glob.glob(name))
    if len(matches) != 1:
        raise LogicBenchError(f"{name}: {len(matches)} files match, one is needed")
    return Path(matches[0])


def read_record(path):
    """Columns of the model's temperature table in a record or a model_sweep.txt, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise LogicBenchError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LogicBenchError(f"{path}: cannot be read ({error})") from None

    header = next((index for index, line in enumerate(lines) if line.split()[:1] == ["temp_c"]), None)
    if header is None:
        raise LogicBenchError(f"{path}: no table, no line starts with temp_c")
    names = lines[header].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise LogicBenchError(f"{path}: the table has no column {', '.join(missing)}")

    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[header + 1:], header + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise LogicBenchError(f"{path}, line {number}: {len(fields)} values under {len(names)} columns")
        try:
            row = dict(zip(names, (float(field) for field in fields)))
        except ValueError:
            raise LogicBenchError(f"{path}, line {number}: a value is not a number") from None
        for name in COLUMNS:
            value = row[name]
            if not math.isfinite(value) or (name != "temp_c" and value <= 0.0):
                raise LogicBenchError(f"{path}, line {number}: {name} is {value:g}")
            columns[name].append(value)
    if not columns["temp_c"]:
        raise LogicBenchError(f"{path}: no rows under the header")
    return columns


def bench_temps(step=STEP_C):
    low, high = RANGE_C
    if step <= 0.0:
        raise LogicBenchError(f"temperature step {step:g} C")
    temps = [low + index * step for index in range(int((high - low) / step + 1e-9) + 1)]
    if not math.isclose(temps[-1], high):
        temps.append(high)
    return temps


def select_points(corner, columns, temps, path):
    points = []
    for temp in temps:
        rows = [index for index, value in enumerate(columns["temp_c"]) if math.isclose(value, temp, abs_tol=1e-6)]
        if len(rows) != 1:
            raise LogicBenchError(f"{path}: {len(rows)} rows at {temp:g} C, one is needed")
        row = rows[0]
        points.append(Point(corner, temp, columns["f_ptat_mhz"][row], columns["f_ref_mhz"][row]))
    return points


def write_points(path, points):
    lines = [str(len(points))]
    lines += [f"{point.corner} {point.temp:g} {point.f_ptat_mhz!r} {point.f_ref_mhz!r}" for point in points]
    Path(path).write_text("\n".join(lines) + "\n")


def run_tool(command, what):
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise LogicBenchError(f"{what}: {command[0]} cannot run ({error})") from None


def build(image, top, sources, parameters):
    command = ["iverilog", "-g2012", "-Wall", "-I", str(HARNESS), "-s", top]
    for name, value in parameters.items():
        command += ["-P", f"{top}.{name}={value}"]
    command += ["-o", str(image)] + [str(source) for source in sources]
    result = run_tool(command, f"build of {top}")
    if result.returncode != 0 or not Path(image).is_file():
        tail = " ".join((result.stdout + result.stderr).split()[-40:])
        raise LogicBenchError(f"iverilog could not build {top} (exit {result.returncode}): {tail}")


def simulate(image, plusargs, log):
    result = run_tool(["vvp", "-n", str(image)] + plusargs, f"simulation of {image}")
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    return result.returncode, text


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def parse_bench(returncode, text, log):
    found = SUMMARY.findall(text)
    if returncode != 0 or len(found) != 1:
        raise LogicBenchError(f"{log}: the bench stopped without its summary (exit {returncode}, last line: {last_line(text)})")
    return BenchResult(*(int(value) for value in found[0]))


def parse_reset(returncode, text, log):
    verdict = RESET_VERDICT.search(text)
    unknowns = RESET_UNKNOWNS.search(text)
    if verdict is None or unknowns is None:
        raise LogicBenchError(f"{log}: the reset test stopped without its verdict (exit {returncode}, last line: {last_line(text)})")
    passed, failed, checks = verdict.groups()
    if passed is not None:
        if returncode != 0:
            raise LogicBenchError(f"{log}: the reset test passed but exited with {returncode}")
        return BenchResult(0, 0, int(passed), 0, int(unknowns.group(1)), int(unknowns.group(2)))
    return BenchResult(0, 0, int(checks), int(failed), int(unknowns.group(1)), int(unknowns.group(2)))


def report_failures(text, log):
    failures = [line for line in text.splitlines() if line.startswith("FAIL")]
    for line in failures[:20]:
        print(f"anotherm: {line}", file=sys.stderr)
    if len(failures) > 20:
        print(f"anotherm: {len(failures) - 20} more in {log}", file=sys.stderr)


def run_bench(folder, points, clk_period, seed, repeats=REPEATS):
    folder = Path(folder)
    name = f"logic_bench_clk{1000.0 / clk_period:g}"
    points_file = folder / f"{name}_points.txt"
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    write_points(points_file, points)
    build(image, "logic_bench", [RTL, BENCH], {"CLK_PERIOD": clk_period, "N": BITS})
    returncode, text = simulate(image, [f"+points={points_file}", f"+seed={seed}", f"+repeats={repeats}"], log)
    result = parse_bench(returncode, text, log)
    if result.points != len(points):
        raise LogicBenchError(f"{log}: {result.points} points run of {len(points)}")
    report_failures(text, log)
    return result


def run_reset_test(folder):
    folder = Path(folder)
    image = folder / "tb_reset.vvp"
    log = folder / "tb_reset.log"
    build(image, "tb_reset", [RTL, RESET_TEST], {"CLK_PERIOD": RESET_CLK_PERIOD, "N": BITS})
    returncode, text = simulate(image, [], log)
    result = parse_reset(returncode, text, log)
    report_failures(text, log)
    return result


def logic_figures(folder, records=RECORDS, step=STEP_C):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temps = bench_temps(step)
    points = []
    for corner in CORNERS:
        path = record_path(records, corner)
        points += select_points(corner, read_record(path), temps, path)
        print(f"ring clocks at the {corner} corner from {path}")

    failures = unknowns = 0
    for clk_period, seed in RUNS:
        result = run_bench(folder, points, clk_period, seed)
        print(f"logic bench, clk {1000.0 / clk_period:g} MHz, seed {seed}: {result.points} points, "
              f"{result.conversions} codes, {result.checks} checks, {result.failures} failed, "
              f"{result.unknowns} unknown output bits")
        failures += result.failures
        unknowns += result.unknowns

    result = run_reset_test(folder)
    print(f"reset test, clk {1000.0 / RESET_CLK_PERIOD:g} MHz: {result.checks} checks, {result.failures} failed, "
          f"{result.unknowns} unknown output bits in {result.samples} samples")
    failures += result.failures
    unknowns += result.unknowns
    return [("failures", failures), ("reset_unknowns", unknowns)]
