import numpy as np
import pytest

from anotherm.model import ModelError
from anotherm.modelbench import (
    core_currents,
    initial_conditions,
    noise_operating_point,
    walked,
    WALK_STARTS,
    pair_shares,
    read_columns,
    resistor_check,
    ring_grid,
)
from anotherm.waveform import write_raw


def write_columns(path, scale, *vectors):
    # as ngspice's wrdata: the scale before every vector
    rows = np.column_stack([column for vector in vectors for column in (scale, vector)])
    np.savetxt(path, rows)


def test_core_currents_from_a_sweep_down(tmp_path):
    temps = np.arange(130.0, -41.0, -1.0)
    write_columns(tmp_path / "core_dc.txt", temps, 2e-6 + 1e-8 * temps, np.full_like(temps, 2.5e-6))
    cores = core_currents(tmp_path)
    assert cores.temps[0] == -40.0 and cores.temps[-1] == 125.0
    assert cores.at([27.0])[0][0] == pytest.approx(2.27e-6)


def test_columns_of_the_wrong_count_fail(tmp_path):
    write_columns(tmp_path / "core_dc.txt", np.arange(3.0), np.ones(3))
    with pytest.raises(ModelError, match="expected 4 columns"):
        core_currents(tmp_path)


@pytest.mark.parametrize("text", ["", "1 2 x 4\n1 2 3 4\n"])
def test_garbled_columns_fail(tmp_path, text):
    (tmp_path / "data.txt").write_text(text)
    with pytest.raises(ModelError, match="data.txt"):
        read_columns(tmp_path / "data.txt", 2)


def test_missing_columns_fail(tmp_path):
    with pytest.raises(ModelError, match="cannot be read"):
        read_columns(tmp_path / "none.txt", 1)


def test_pair_shares_at_the_hot_end(tmp_path):
    temps = np.arange(130.0, -41.0, -1.0)
    hot = temps == 125.0
    branch = np.full_like(temps, 2e-6)
    leak = np.where(hot, 3e-8, 1e-10)
    write_columns(tmp_path / "pair_dc.txt", temps, branch, leak / 10, leak, branch * 2, leak / 100, leak / 20)
    shares = pair_shares(tmp_path)
    assert shares["bulk_share_ptat_pair2_pct"] == pytest.approx(1.5)
    assert shares["bulk_share_ptat_pair1_pct"] == pytest.approx(0.15)
    assert shares["bulk_share_const_pair1_pct"] == pytest.approx(0.0075)
    assert shares["bulk_share_const_pair2_pct"] == pytest.approx(0.0375)


def test_pair_shares_need_a_live_branch(tmp_path):
    temps = np.arange(130.0, -41.0, -1.0)
    write_columns(tmp_path / "pair_dc.txt", temps, *[np.zeros_like(temps)] * 6)
    with pytest.raises(ModelError, match="diode branch"):
        pair_shares(tmp_path)


def test_ring_grid_spans_the_cores_with_margin():
    grid = ring_grid(np.array([2.0e-6, 3.0e-6, 4.0e-6]), points=3, margin=0.02)
    assert grid[0] == pytest.approx(1.96e-6)
    assert grid[-1] == pytest.approx(4.08e-6)
    assert grid[1] == pytest.approx(np.sqrt(1.96e-6 * 4.08e-6))


def test_initial_conditions_hold_the_last_point(tmp_path):
    temps = np.array([130.0, 50.0, -40.0])
    raw = tmp_path / "ring_dc.raw"
    write_raw(raw, temps, {"v(iptat)": [0.5, 0.45, 0.4], "v(xcore.pg)": [0.7, 0.71, 0.72],
                           "v(n.xcore.x1.nsg13_lv_nmos#gp)": [0.1, 0.1, 0.1], "i(vsup)": [1e-5] * 3},
              scale="temp-sweep")
    lines = initial_conditions(raw).splitlines()
    assert lines == [".ic v(iptat)=0.4", ".ic v(xcore.pg)=0.72"]


def test_initial_conditions_of_a_missing_sweep_fail(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        initial_conditions(tmp_path / "ring_dc.raw")


def write_resistor_run(folder, ohms, densities):
    folder.mkdir()
    (folder / "resistor_noise.log").write_text("".join(f"r_{name} = {value:e}\n" for name, value in ohms.items()))
    for name, density in densities.items():
        write_columns(folder / f"noise_{name}.txt", np.array([1e3, 2e3]), np.full(2, density))


def test_resistors_with_thermal_noise_pass(tmp_path):
    thermal = np.sqrt(4 * 1.380649e-23 * 300.15 * 4e4)
    write_resistor_run(tmp_path / "run", {"high": 4e4, "sil": 4e4}, {"high": thermal * 1.01, "sil": thermal})
    shares = resistor_check(tmp_path / "run", 27.0)
    assert shares["rhigh_thermal_share"] == pytest.approx(1.01)
    assert shares["rsil_thermal_share"] == pytest.approx(1.0)


def test_a_silent_resistor_fails(tmp_path):
    thermal = np.sqrt(4 * 1.380649e-23 * 300.15 * 4e4)
    write_resistor_run(tmp_path / "run", {"high": 4e4, "sil": 4e4}, {"high": thermal, "sil": thermal / 2})
    with pytest.raises(ModelError, match="rsil_thermal_share"):
        resistor_check(tmp_path / "run", 27.0)


def test_a_resistor_run_without_its_value_fails(tmp_path):
    write_resistor_run(tmp_path / "run", {"high": 4e4}, {"high": 1e-8, "sil": 1e-8})
    with pytest.raises(ModelError, match="r_sil"):
        resistor_check(tmp_path / "run", 27.0)


def sweep_cores(tmp_path):
    temps = np.arange(130.0, -41.0, -1.0)
    write_columns(tmp_path / "core_dc.txt", temps, 2e-6 + 1e-8 * temps, np.full_like(temps, 2.5e-6))
    return core_currents(tmp_path)


def test_noise_operating_point_of_the_sweep_passes(tmp_path):
    (tmp_path / "core_noise.log").write_text("op_ptat = 2.2705e-06\nop_const = 2.49e-06\n")
    noise_operating_point(tmp_path, sweep_cores(tmp_path), 27.0)


@pytest.mark.parametrize("log", ["op_ptat = 2.27e-06\nop_const = 2.6e-06\n", "op_ptat = 4.54e-06\nop_const = 2.5e-06\n"])
def test_noise_operating_point_off_the_sweep_fails(tmp_path, log):
    (tmp_path / "core_noise.log").write_text(log)
    with pytest.raises(ModelError, match="not the operating point"):
        noise_operating_point(tmp_path, sweep_cores(tmp_path), 27.0)


def test_noise_run_without_its_currents_fails(tmp_path):
    (tmp_path / "core_noise.log").write_text("op_ptat = 2.27e-06\n")
    with pytest.raises(ModelError, match="printed no op_const"):
        noise_operating_point(tmp_path, sweep_cores(tmp_path), 27.0)


def test_walk_takes_the_first_start_that_runs():
    tried = []

    def run(start):
        tried.append(start)
        if len(tried) < 2:
            raise ModelError("Transient op failed")
        return start

    assert walked(run, "core_dc.sp") == WALK_STARTS[1]
    assert tried == list(WALK_STARTS[:2])


def test_walk_that_fails_from_every_start_says_so():
    def run(start):
        raise ModelError(f"no operating point at {start:g} C")

    with pytest.raises(ModelError, match="every start") as caught:
        walked(run, "ring_point.sp ring_-40_1")
    assert all(f"{start:g} C" in str(caught.value) for start in WALK_STARTS)


def test_initial_conditions_as_nodesets(tmp_path):
    raw = tmp_path / "core_dc.raw"
    write_raw(raw, np.array([130.0, 125.0, 124.0]), {"v(a)": [0.5, 0.6, 0.7]}, scale="temp-sweep")
    assert initial_conditions(raw, ".nodeset", 125.0) == ".nodeset v(a)=0.6\n"
    with pytest.raises(ModelError, match="no point at 27 C"):
        initial_conditions(raw, ".nodeset", 27.0)
