import numpy as np
import pytest

from anotherm.cli import main
from anotherm.sweep import SweepError, read_point, sweep_by_supply

TEMPS = np.arange(-40.0, 126.0, 5.0)
CURVATURE = 1e-4


def ratio(temps, bow=CURVATURE, offset=0.0):
    temps = np.asarray(temps)
    return 1.7 + offset + 0.012 * (temps + bow * temps * (temps - 100))


def write_points(folder, supplies=((1.08, CURVATURE, 0.0), (1.32, -CURVATURE, 0.01)), temps=TEMPS):
    paths = []
    for vdd, bow, offset in supplies:
        for temp, value in zip(temps, ratio(temps, bow, offset)):
            path = folder / f"point_{vdd}_{temp}.txt"
            path.write_text(
                f"ratio = {float(value)!r}\nf_ptat_hz = {float(value) * 20e6!r}\nf_ref_hz = 20000000.0\ntemp_c = {temp:g}\nvdd_v = {vdd}\n"
            )
            paths.append(path)
    return paths


def test_known_curvature_and_slope(tmp_path):
    low, high = sweep_by_supply([read_point(path) for path in write_points(tmp_path)], bits=11)
    assert (low.vdd, high.vdd) == (1.08, 1.32)
    np.testing.assert_allclose(low.residuals, CURVATURE * TEMPS * (TEMPS - 100), atol=1e-9)
    np.testing.assert_allclose(high.residuals, -CURVATURE * TEMPS * (TEMPS - 100), atol=1e-9)
    assert low.worst_residual == pytest.approx(CURVATURE * 40 * 140, rel=1e-9)
    assert low.worst_temp == -40.0
    assert low.slope_c == pytest.approx(100 / 1.2, rel=1e-9)

    # code slope 2048 x 0.012 x (1 + bow (2 T - 100)), least where the bow lowers it
    assert low.least_temp == -40.0
    assert low.least_slope_lsb == pytest.approx(2048 * 0.012 * (1 + CURVATURE * (2 * -37.5 - 100)), rel=1e-9)
    assert high.least_temp == 125.0
    assert high.least_slope_lsb == pytest.approx(2048 * 0.012 * (1 - CURVATURE * (2 * 122.5 - 100)), rel=1e-9)


def test_command_prints_table_and_worst_over_supplies(tmp_path, capsys):
    assert main(["sweep", *map(str, write_points(tmp_path)), "--bits", "11"]) == 0
    out = capsys.readouterr().out
    assert "vdd 1.080 V" in out and "vdd 1.320 V" in out
    assert out.count("met (at least 10)") == 2 and "unmet" not in out
    assert main(["sweep", *map(str, write_points(tmp_path)), "--bits", "8"]) == 0
    assert capsys.readouterr().out.count("unmet (at least 10)") == 2
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["largest_residual_c"]) == pytest.approx(CURVATURE * 40 * 140, rel=1e-9)

    # the larger bow on either supply sets the figure
    for supplies in [((1.08, 2 * CURVATURE, 0.0), (1.32, CURVATURE, 0.0)), ((1.08, CURVATURE, 0.0), (1.32, 2 * CURVATURE, 0.0))]:
        folder = tmp_path / str(supplies[0][1])
        folder.mkdir()
        assert main(["sweep", *map(str, write_points(folder, supplies))]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(figures["largest_residual_c"]) == pytest.approx(2 * CURVATURE * 40 * 140, rel=1e-9)


def test_sweep_without_a_trim_point_fails(tmp_path, capsys):
    paths = write_points(tmp_path, temps=np.arange(-40.0, 96.0, 5.0))
    assert main(["sweep", *map(str, paths)]) == 1
    assert "does not cover both trim points" in capsys.readouterr().err


def test_repeated_point_fails(tmp_path, capsys):
    paths = write_points(tmp_path)
    assert main(["sweep", *map(str, paths), str(paths[3])]) == 1
    assert "repeats the temperature" in capsys.readouterr().err


@pytest.mark.parametrize(
    "text, message",
    [
        ("ratio = 2.2\nf_ptat_hz = 4.5e7\nf_ref_hz = 2e7\ntemp_c = 27\n", "no vdd_v"),
        ("ratio = two\nf_ptat_hz = 4.5e7\nf_ref_hz = 2e7\ntemp_c = 27\nvdd_v = 1.2\n", "holds no number"),
        ("ratio 2.2\n", "is not 'name = value'"),
        ("ratio = nan\nf_ptat_hz = 4.5e7\nf_ref_hz = 2e7\ntemp_c = 27\nvdd_v = 1.2\n", "ratio not finite"),
        ("", "no temp_c"),
    ],
)
def test_garbled_point_fails(tmp_path, capsys, text, message):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(SweepError, match=message):
        read_point(path)
    assert main(["sweep", str(path), str(tmp_path / "none.txt")]) == 1
    assert message in capsys.readouterr().err


def test_missing_point_file_fails(tmp_path, capsys):
    assert main(["sweep", str(tmp_path / "none.txt")]) == 1
    assert "no such file" in capsys.readouterr().err
