import numpy as np
import pytest

from anotherm.cli import main
from anotherm.measure import MeasureError
from anotherm.pull import phase_response
from anotherm.waveform import write_raw

PERIOD = 6.4e-9 / 1.02
RATIO = 4
QUIET = 4 * 6.4e-9
SWING = 800e-6
SHIFT = 150e-6
VDD = 1.2


def rippled_edges(count, swing=SWING, shift=SHIFT, first=1.3e-9):
    # each cycle runs faster by shift + swing cos(2 pi phase), the phase taken at its start
    edges = [first]
    for index in range(count):
        phase = edges[-1] / PERIOD - RATIO * index
        edges.append(edges[-1] + QUIET / (1 + shift + swing * np.cos(2 * np.pi * phase)))
    return np.array(edges)


def quiet_edges(count, first=0.7e-9):
    return first + QUIET * np.arange(count + 1)


def test_known_lock_range_and_mean():
    ratio, turns, mean, lock = phase_response(rippled_edges(80), quiet_edges(80), PERIOD)
    assert ratio == RATIO
    assert turns == pytest.approx(80 * RATIO * (1 - 1 / 1.02), rel=0.02)
    assert mean == pytest.approx(SHIFT, abs=2e-6)
    assert lock == pytest.approx(2 * SWING, rel=0.01)


def test_swapped_copies_change_sign():
    ratio, turns, mean, lock = phase_response(quiet_edges(80), rippled_edges(80), PERIOD)
    assert mean == pytest.approx(-SHIFT, abs=30e-6)
    assert lock == pytest.approx(2 * SWING, rel=0.02)


def test_phase_that_does_not_turn_fails():
    with pytest.raises(MeasureError, match="turns 0.2. times in the window, at least once"):
        phase_response(rippled_edges(24), quiet_edges(24), PERIOD * 1.02 / 1.0025)


def test_too_few_cycles_fail():
    with pytest.raises(MeasureError, match="cycles in both copies"):
        phase_response(rippled_edges(5), quiet_edges(5), PERIOD)


def square(time, edges, width=QUIET / 2, ramp=0.2e-9):
    level = np.zeros_like(time)
    for edge in edges:
        level += np.clip((time - edge) / ramp + 0.5, 0, 1) - np.clip((time - edge - width) / ramp + 0.5, 0, 1)
    return VDD * level


def write_pair(path, swing=SWING):
    time = np.arange(0, 2.2e-6, 0.05e-9)
    on = rippled_edges(84, swing=swing)
    off = quiet_edges(84)
    write_raw(path, time, {"v(ptat_on)": square(time, on), "v(ptat_off)": square(time, off), "v(flat)": time * 0})


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_command_reads_both_copies(tmp_path, capsys):
    path = tmp_path / "pull.raw"
    write_pair(path)
    argv = ["pull", str(path), "--ring", "ptat", "ptat_on", "ptat_off", "--period", repr(PERIOD), "--skip", "0.1e-6"]
    assert main(argv) == 0
    values = figures(capsys.readouterr().out)
    assert values["ptat_lock_ppm"] == pytest.approx(2e6 * SWING, rel=0.02)
    assert values["ptat_mean_ppm"] == pytest.approx(1e6 * SHIFT, abs=5)
    assert values["ptat_f_quiet_hz"] == pytest.approx(1 / QUIET, rel=1e-6)
    assert values["ptat_ripple_ratio"] == RATIO

    # a dead ring is reported and leaves out its figures, and with no ring left the command fails
    argv += ["--ring", "dead", "flat", "ptat_off"]
    assert main(argv) == 0
    out, err = capsys.readouterr()
    assert "dead ring" in err and "ptat_lock_ppm" in out and "dead_" not in out
    assert main(argv[:2] + argv[-4:] + argv[6:10]) == 1
    assert "no ring could be measured" in capsys.readouterr().err


def test_missing_vector_and_file_fail(tmp_path, capsys):
    path = tmp_path / "pull.raw"
    write_pair(path)
    assert main(["pull", str(path), "--ring", "ptat", "ptat_on", "ref_off", "--period", "6.27e-9"]) == 1
    assert "no vector 'ref_off'" in capsys.readouterr().err
    assert main(["pull", str(tmp_path / "none.raw"), "--ring", "ptat", "a", "b", "--period", "6.27e-9"]) == 1
    assert "no such file" in capsys.readouterr().err
