import numpy as np
import pytest

from anotherm.cli import main
from anotherm.trim import TrimError, reading_errors, read_sweep_csv, shift_c, sweep_trim, two_point, worst_error
from anotherm.waveform import write_raw

SWEEP = np.arange(-40.0, 126.0, 5.0)
CURVATURE = 1e-4


def line(temps):
    return 1.7 + 0.012 * np.asarray(temps)


def parabola(temps):
    temps = np.asarray(temps)
    return line(temps + CURVATURE * temps * (temps - 100))


def test_two_point_line():
    trim = two_point(1.7, 2.9)
    assert trim.slope == pytest.approx(100 / 1.2, rel=1e-12)
    assert trim.offset == pytest.approx(-1.7 * 100 / 1.2, rel=1e-12)
    np.testing.assert_allclose(reading_errors(trim, SWEEP, line(SWEEP)), 0.0, atol=1e-9)

    with pytest.raises(TrimError, match="does not rise"):
        two_point(2.9, 1.7)
    with pytest.raises(TrimError, match="does not rise"):
        two_point(1.7, 1.7)


def test_parabola_has_known_error():
    result = sweep_trim(SWEEP, parabola(SWEEP))
    np.testing.assert_allclose(result.errors, CURVATURE * SWEEP * (SWEEP - 100), atol=1e-9)
    assert result.worst_temp == -40.0
    assert result.worst_error == pytest.approx(CURVATURE * 40 * 140, rel=1e-9)

    inside = np.arange(0.0, 101.0, 10.0)
    result = sweep_trim(inside, parabola(inside))
    assert result.worst_temp == 50.0
    assert result.worst_error == pytest.approx(CURVATURE * 2500, rel=1e-9)


@pytest.mark.parametrize(
    "errors, temp, worst",
    [
        ([0.3, -0.5], 20.0, 0.5),
        ([-0.5, 0.3], 10.0, 0.5),
        ([0.5, -0.3], 10.0, 0.5),
        ([-0.3, 0.5], 20.0, 0.5),
    ],
)
def test_worst_error_in_both_orders(errors, temp, worst):
    assert worst_error([10.0, 20.0], errors) == (temp, worst)


def test_sweep_order_does_not_matter():
    forward = sweep_trim(SWEEP, parabola(SWEEP))
    backward = sweep_trim(SWEEP[::-1], parabola(SWEEP[::-1]))
    assert (backward.worst_temp, backward.worst_error) == (forward.worst_temp, forward.worst_error)


def test_trim_points_interpolated():
    temps = np.array([-10.0, 5.0, 50.0, 95.0, 110.0])
    result = sweep_trim(temps, line(temps))
    assert result.trim.slope == pytest.approx(1 / 0.012, rel=1e-12)
    assert result.worst_error < 1e-9


@pytest.mark.parametrize(
    "temps, readings, message",
    [
        ([10.0, 100.0], [1.8, 2.9], "does not cover both trim points"),
        ([0.0, 50.0, 50.0, 100.0], [1.7, 2.3, 2.3, 2.9], "repeats the temperature 50"),
        ([0.0, 100.0], [2.9, 1.7], "does not rise"),
        ([0.0, 100.0], [1.7, np.nan], "not finite"),
        ([0.0], [1.7], "at least 2"),
    ],
)
def test_sweep_faults(temps, readings, message):
    with pytest.raises(TrimError, match=message):
        sweep_trim(temps, readings)


def test_shift_in_both_orders():
    trim = two_point(1.8, 4.0)
    assert shift_c(trim, 3.0, 3.01) == pytest.approx(0.01 * 100 / 2.2, rel=1e-9)
    assert shift_c(trim, 3.01, 3.0) == pytest.approx(0.01 * 100 / 2.2, rel=1e-9)


def write_csv(path, temps, readings):
    rows = ["temp_c,reading"] + [f"{float(temp)!r},{float(reading)!r}" for temp, reading in zip(temps, readings)]
    path.write_text("\n".join(rows) + "\n")
    return path


def figures(text):
    return {name: float(value) for name, value in (row.split(" = ") for row in text.splitlines())}


def test_trim_command(tmp_path, capsys):
    assert main(["trim", str(write_csv(tmp_path / "line.csv", SWEEP, line(SWEEP)))]) == 0
    assert figures(capsys.readouterr().out)["trim_error_c"] < 1e-9

    path = tmp_path / "parabola.csv"
    rows = [f"{float(reading)!r},{float(temp)!r}" for temp, reading in zip(SWEEP[::-1], parabola(SWEEP[::-1]))]
    path.write_text("\n".join(["reading,temp_c"] + rows) + "\n")
    assert main(["trim", str(path)]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0].startswith("trim_error_c = ")
    assert figures(out)["trim_error_c"] == pytest.approx(0.56, rel=1e-9)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such file"),
        ("", "empty file"),
        ("temp,value\n0,1.7\n100,2.9\n", "lacks the columns"),
        ("temp_c,reading\n0,1.7\n\n50,2.3x\n100,2.9\n", "row 4 '50,2.3x' is not a pair of numbers"),
        ("temp_c,reading\n0,1.7,3\n100,2.9\n", "row 2 has 3 fields"),
        ("temp_c,reading\n", "no data rows"),
        ("temp_c,reading\n0,2.9\n100,1.7\n", "does not rise"),
    ],
)
def test_trim_command_faults(tmp_path, capsys, text, message):
    path = tmp_path / "sweep.csv"
    if text is not None:
        path.write_text(text)
    assert main(["trim", str(path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and message in err and str(path) in err


def test_read_sweep_csv_any_column_order(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("reading,temp_c\n2.9,100\n1.7,0\n")
    temps, readings = read_sweep_csv(path)
    assert list(temps) == [100.0, 0.0] and list(readings) == [2.9, 1.7]


def ring_pair(path, ratio, f_ref=20.5e6, points=12000, seed=3):
    rng = np.random.default_rng(seed)
    time = np.cumsum(np.concatenate([[0.0], 25e-12 * (0.5 + rng.random(points - 1))]))
    ptat = 0.6 * (1 + np.sin(2 * np.pi * ratio * f_ref * time))
    ref = 0.6 * (1 + np.sin(2 * np.pi * f_ref * time + 0.3))
    write_raw(path, time, {"v(xdut.ptat)": ptat, "v(xdut.ref)": ref})
    return str(path)


def shift_argv(tmp_path, trim0, trim100, a, b):
    files = [ring_pair(tmp_path / f"{name}.raw", ratio) for name, ratio in zip("tuab", (trim0, trim100, a, b))]
    argv = ["shift", "--trim0", files[0], "--trim100", files[1], "--a", files[2], "--b", files[3]]
    return argv + ["--ptat", "v(xdut.ptat)", "--ref", "v(xdut.ref)", "--skip", "10e-9"]


@pytest.mark.parametrize("a, b", [(3.0, 3.01), (3.01, 3.0)])
def test_shift_command(tmp_path, capsys, a, b):
    assert main(shift_argv(tmp_path, 1.8, 4.0, a, b)) == 0
    out = capsys.readouterr().out
    assert [row.split(" = ")[0] for row in out.splitlines()] == ["shift_c", "slope_c_per_ratio", "ratio_a", "ratio_b"]
    values = figures(out)
    assert values["slope_c_per_ratio"] == pytest.approx(100 / 2.2, rel=1e-6)
    assert values["shift_c"] == pytest.approx(0.01 * 100 / 2.2, rel=1e-6)
    assert values["ratio_a"] == pytest.approx(a, rel=1e-6)
    assert values["ratio_b"] == pytest.approx(b, rel=1e-6)


def test_shift_command_refuses_falling_trim(tmp_path, capsys):
    assert main(shift_argv(tmp_path, 4.0, 1.8, 3.0, 3.01)) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and "does not rise from 0 C" in err
