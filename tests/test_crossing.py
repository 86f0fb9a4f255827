import numpy as np
import pytest

from anotherm.cli import main
from anotherm.crossing import RIPPLE_HZ, crossing_pull, find_crossings
from anotherm.sweep import SweepError

TEMPS = [-40.0, 0.0, 40.0, 80.0, 125.0]
PTAT_SLOPE = 0.004
REF_SLOPE = -0.001


def f_ptat(temp):
    # 156.25/4 MHz at -10 C and 156.25/3 MHz where exp(0.004 (T + 10)) = 4/3
    return RIPPLE_HZ / 4 * np.exp(PTAT_SLOPE * (temp + 10))


def f_ref(temp):
    return RIPPLE_HZ / 7 * np.exp(REF_SLOPE * (temp + 35))


def points(temps=TEMPS):
    return [
        {"temp_c": t, "vdd_v": 1.2, "ratio": f_ptat(t) / f_ref(t), "f_ptat_hz": f_ptat(t), "f_ref_hz": f_ref(t)}
        for t in temps
    ]


def test_crossings_at_known_temperatures():
    found = {(c.ring, c.divisor): c for c in find_crossings(points())}
    assert set(found) == {("ptat", 4), ("ptat", 3), ("ref", 7), ("ref", 8)}
    assert found["ptat", 4].temp == pytest.approx(-10.0, abs=1e-6)
    assert found["ptat", 3].temp == pytest.approx(np.log(4 / 3) / PTAT_SLOPE - 10, abs=1e-6)
    assert found["ref", 7].temp == pytest.approx(-35.0, abs=1e-6)
    assert found["ref", 8].temp == pytest.approx(np.log(8 / 7) / -REF_SLOPE - 35, abs=1e-6)
    assert found["ptat", 4].ring_slope == pytest.approx(PTAT_SLOPE, rel=1e-6)
    assert found["ref", 8].ratio_slope == pytest.approx(PTAT_SLOPE - REF_SLOPE, rel=1e-6)


def test_lock_range_in_degrees():
    crossing = next(c for c in find_crossings(points()) if c.divisor == 4)
    # the quiet ring of the run sits 0.1 C below the crossing
    pull = {
        "temp_c": crossing.run_temp,
        "ptat_f_quiet_hz": crossing.frequency * np.exp(-PTAT_SLOPE * 0.1),
        "ptat_lock_ppm": 2400.0,
        "ptat_ripple_ratio": 4.0,
        "ptat_mean_ppm": 30.0,
    }
    result = crossing_pull(crossing, [pull])
    assert result.temp == pytest.approx(crossing.run_temp + 0.1, abs=1e-9)
    assert result.lock_c == pytest.approx(2.4e-3 / PTAT_SLOPE, rel=1e-9)
    assert result.reading_c == pytest.approx(1.2e-3 / (PTAT_SLOPE - REF_SLOPE), rel=1e-9)
    assert result.failed

    pull["ptat_lock_ppm"] = 1600.0
    assert not crossing_pull(crossing, [pull]).failed


def test_pull_at_the_wrong_ratio_or_missing_fails():
    crossing = next(c for c in find_crossings(points()) if c.divisor == 4)
    pull = {"temp_c": crossing.run_temp, "ptat_f_quiet_hz": 3.9e7, "ptat_lock_ppm": 10.0, "ptat_ripple_ratio": 5.0}
    with pytest.raises(SweepError, match="not 1/4"):
        crossing_pull(crossing, [pull])
    with pytest.raises(SweepError, match="0 pull runs"):
        crossing_pull(crossing, [dict(pull, temp_c=crossing.run_temp + 1)])
    with pytest.raises(SweepError, match="has no ptat_lock_ppm"):
        crossing_pull(crossing, [{"temp_c": crossing.run_temp, "ptat_f_quiet_hz": 3.9e7, "ptat_ripple_ratio": 4.0}])


def test_points_short_of_the_range_fail():
    with pytest.raises(SweepError, match="not the whole range"):
        find_crossings(points([0.0, 40.0, 80.0, 125.0]))


def test_command_prints_run_temperatures(tmp_path, capsys):
    paths = []
    for index, point in enumerate(points()):
        path = tmp_path / f"point{index}.txt"
        path.write_text("".join(f"{name} = {float(value)!r}\n" for name, value in point.items()))
        paths.append(str(path))
    assert main(["crossings", "--temps", *paths]) == 0
    temps = [float(t) for t in capsys.readouterr().out.strip().split(",")]
    assert temps == sorted(temps) and -35.0 in temps and -10.0 in temps and len(temps) == 4
    assert main(["crossings", *paths, "--pulls"]) == 1
    assert "0 pull runs" in capsys.readouterr().err
