import numpy as np
import pytest

from anotherm.cli import main
from anotherm.measure import MeasureError
from anotherm.startup import Replica, check_startup, core_start, settling_time
from anotherm.waveform import WaveformError, write_raw

ENABLE = 0.1e-6
STOP = 2.7e-6
VDD = 1.2
CURRENT = 2.7e-6
SLOPE = 0.04
SWEEP = np.arange(-0.1, 1.35, 0.5e-3)
TEMP = -40.0
TEMPS = np.arange(130.0, TEMP - 1, -5.0)


def diode_current(voltage):
    # exponential, so a band read on the voltage would come out far too short
    return 1e-9 * np.expm1(np.asarray(voltage) / SLOPE)


def diode_voltage(current):
    return SLOPE * np.log1p(np.asarray(current) / 1e-9)


def grid(step=0.1e-9, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(1.2 * STOP / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= STOP]


def rising(time, tau, final=CURRENT):
    after = np.clip(time - ENABLE, 0.0, None)
    return final * -np.expm1(-after / tau) + 1e-12


def write_pair(folder, ptat_tau=0.2e-6, const_tau=0.15e-6, ptat_op=CURRENT, ptat_sense=1.19, sweep=SWEEP, temps=TEMPS):
    time = grid()
    tran = folder / "startup.raw"
    replica = folder / "replica.raw"
    operating = folder / "operating.raw"
    write_raw(
        tran,
        time,
        {
            "v(supply)": np.full_like(time, VDD),
            "v(ptat_ring)": diode_voltage(rising(time, ptat_tau)),
            "v(ptat_sense)": np.where(time > 0.3e-6, ptat_sense, 0.0),
            "v(const_ring)": diode_voltage(rising(time, const_tau)),
            "v(const_sense)": np.where(time > 0.3e-6, 1.18, 0.0),
        },
    )
    write_raw(
        replica,
        sweep,
        {"i(ptat_replica)": diode_current(sweep), "i(const_replica)": diode_current(sweep)},
        scale="v(v-sweep)",
    )
    # the operating point moves with temperature, so only the last point is the bench's
    write_raw(
        operating,
        temps,
        {
            "v(ptat_ring)": diode_voltage(ptat_op * (1 + 0.002 * (temps - TEMP))),
            "v(const_ring)": diode_voltage(CURRENT * (1 - 0.002 * (temps - TEMP))),
        },
        scale="temp-sweep",
    )
    return tran, replica, operating


def arguments(tran, replica, operating, temp=TEMP):
    return ["startup", "--tran", str(tran), "--replica", str(replica), "--operating", str(operating)] + [
        "--temp",
        str(temp),
        "--enable",
        str(ENABLE),
    ]


def figures(capsys, *files):
    assert main(arguments(*files)) == 0
    out, err = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.splitlines())
    return {name: float(value) for name, value in values.items()}, err


def test_exponential_settling_has_known_time(tmp_path):
    results = check_startup(*write_pair(tmp_path), TEMP, ENABLE)
    assert results["ptat"].settle == pytest.approx(0.2e-6 * np.log(100), abs=2e-9)
    assert results["const"].settle == pytest.approx(0.15e-6 * np.log(100), abs=2e-9)
    assert results["ptat"].final == pytest.approx(CURRENT, rel=1e-4)
    assert results["ptat"].error == pytest.approx(0.0, abs=1e-4)
    assert results["ptat"].failure is None


@pytest.mark.parametrize("ptat_tau, const_tau", [(0.2e-6, 0.1e-6), (0.1e-6, 0.2e-6)], ids=["ptat_slower", "const_slower"])
def test_both_is_the_slower_core(tmp_path, capsys, ptat_tau, const_tau):
    values, err = figures(capsys, *write_pair(tmp_path, ptat_tau, const_tau))
    assert values["ptat_us"] == pytest.approx(ptat_tau * 1e6 * np.log(100), abs=2e-3)
    assert values["const_us"] == pytest.approx(const_tau * 1e6 * np.log(100), abs=2e-3)
    assert values["both_us"] == max(values["ptat_us"], values["const_us"])
    assert values["ptat_ua"] == pytest.approx(2.7, rel=1e-4)
    assert err == ""


@pytest.mark.parametrize("ptat_op", [1.02 * CURRENT, 0.98 * CURRENT, CURRENT / 1.47], ids=["low", "high", "injectors"])
def test_final_value_off_the_operating_point_fails(tmp_path, capsys, ptat_op):
    values, err = figures(capsys, *write_pair(tmp_path, ptat_op=ptat_op))
    assert values["ptat_us"] == pytest.approx((STOP - ENABLE) * 1e6, abs=2e-3)
    assert values["both_us"] == values["ptat_us"]
    assert values["const_us"] < 1.0
    assert values["ptat_op_error_pct"] == pytest.approx(100 * (CURRENT / ptat_op - 1), abs=1e-2)
    assert "off the operating point" in err


def test_sense_node_not_released_fails(tmp_path, capsys):
    values, err = figures(capsys, *write_pair(tmp_path, ptat_sense=0.5))
    assert values["ptat_us"] == pytest.approx((STOP - ENABLE) * 1e6, abs=2e-3)
    assert "not released" in err


def test_core_that_never_starts_fails():
    time = grid()
    replica = Replica(SWEEP, diode_current(SWEEP))
    ring = diode_voltage(np.full_like(time, 1e-11))
    sense = np.full_like(time, 1.19)
    result = core_start(time, ring, sense, np.full_like(time, VDD), replica, diode_voltage(1e-11), ENABLE)
    assert result.settle == pytest.approx(STOP - ENABLE, abs=2e-9)
    assert "did not start" in result.failure


def test_settling_time_interpolates_the_band_entry():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.5, 0.97, 1.0, 1.0])
    assert settling_time(time, value, 1.0, band=0.01) == pytest.approx(2.0 + 0.02 / 0.03)
    assert settling_time(time, -value, -1.0, band=0.01) == pytest.approx(2.0 + 0.02 / 0.03)
    assert settling_time(time, value[::-1], 1.0, band=0.01) is None


def test_replica_refuses_bad_sweeps():
    with pytest.raises(MeasureError, match="does not rise"):
        Replica(SWEEP[::-1], diode_current(SWEEP))
    with pytest.raises(MeasureError, match="no diode"):
        Replica(SWEEP, -diode_current(SWEEP))
    leaky = diode_current(SWEEP)
    leaky[0] += 5e-12
    Replica(SWEEP, leaky)
    leaky[0] += 1e-9
    with pytest.raises(MeasureError, match="no diode"):
        Replica(SWEEP, leaky)
    with pytest.raises(MeasureError, match="outside the replica sweep"):
        Replica(SWEEP, diode_current(SWEEP)).convert([0.2, 1.5])


def test_ring_outside_sweep_fails(tmp_path, capsys):
    files = write_pair(tmp_path, sweep=np.arange(0.1, 1.35, 0.5e-3))
    assert main(arguments(*files)) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "ptat core: ring input spans" in err


def test_operating_point_at_another_temperature_fails(tmp_path, capsys):
    files = write_pair(tmp_path)
    assert main(arguments(*files, temp=27.0)) == 1
    assert "ends at -40 C, not at the bench temperature 27 C" in capsys.readouterr().err


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    tran, replica, operating = write_pair(tmp_path)
    assert main(arguments(tmp_path / "none.raw", replica, operating)) == 1
    assert "no such file" in capsys.readouterr().err

    # the transient and a sweep swapped
    assert main(arguments(replica, tran, operating)) == 1
    assert "not time" in capsys.readouterr().err
    assert main(arguments(tran, operating, replica)) == 1
    assert "not v(v-sweep)" in capsys.readouterr().err

    time = grid()
    write_raw(tmp_path / "short.raw", time, {"v(supply)": np.full_like(time, VDD)})
    with pytest.raises(WaveformError, match="no vector 'ptat_ring'"):
        check_startup(tmp_path / "short.raw", replica, operating, TEMP, ENABLE)

    data = replica.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) - 100])
    assert main(arguments(tran, tmp_path / "cut.raw", operating)) == 1
    assert "truncated data" in capsys.readouterr().err

    with pytest.raises(MeasureError, match="no final span"):
        check_startup(tran, replica, operating, TEMP, 2.6e-6)
