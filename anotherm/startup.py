from dataclasses import dataclass

import numpy as np

from .measure import MeasureError
from .waveform import read_raw

CORES = ("ptat", "const")
BAND = 0.01
FINAL_SPAN = 200e-9
LEAST_CURRENT = 1e-7
# junction and gate leakage under reverse bias moves by picoamperes
LEAKAGE_FLOOR = 1e-10


@dataclass
class Replica:
    voltage: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.voltage = np.asarray(self.voltage, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        if self.voltage.ndim != 1 or self.voltage.shape != self.current.shape or self.voltage.size < 2:
            raise MeasureError("replica sweep needs matching voltage and current vectors of at least 2 points")
        if np.any(np.diff(self.voltage) <= 0):
            raise MeasureError("replica sweep voltage does not rise at every point")
        if np.any(np.diff(self.current) < -LEAKAGE_FLOOR):
            at = self.voltage[np.flatnonzero(np.diff(self.current) < -LEAKAGE_FLOOR)[0]]
            raise MeasureError(f"replica current falls above {at:.6g} V, so it is no diode")

    def convert(self, voltage):
        voltage = np.asarray(voltage, dtype=float)
        low, high = self.voltage[0], self.voltage[-1]
        if voltage.min() < low or voltage.max() > high:
            raise MeasureError(
                f"ring input spans [{voltage.min():.6g}, {voltage.max():.6g}] V, "
                f"outside the replica sweep [{low:.6g}, {high:.6g}] V"
            )
        return np.interp(voltage, self.voltage, self.current)


@dataclass
class CoreStart:
    settle: float
    final: float
    operating: float
    sense: float
    supply: float
    failure: str | None

    @property
    def error(self):
        return self.final / self.operating - 1


def span_mean(time, value, t0):
    inside = time >= t0
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 samples after {t0:.9g} s")
    t, v = time[inside], value[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def settling_time(time, value, final, band=BAND):
    # last entry into the band, interpolated between the samples either side of it
    error = np.abs(np.asarray(value, dtype=float) - final)
    limit = band * abs(final)
    outside = np.flatnonzero(error > limit)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        return None
    step = (error[last] - limit) / (error[last] - error[last + 1])
    return float(time[last] + step * (time[last + 1] - time[last]))


def core_start(time, ring, sense, supply, replica, operating_ring, enable, span=FINAL_SPAN, band=BAND):
    time = np.asarray(time, dtype=float)
    if not time[0] < enable < time[-1] - span:
        raise MeasureError(f"enable at {enable:.9g} s leaves no final span of {span:.9g} s in [{time[0]:.9g}, {time[-1]:.9g}] s")
    current = replica.convert(ring)
    t_final = time[-1] - span
    final = span_mean(time, current, t_final)
    sense_level = span_mean(time, np.asarray(sense, dtype=float), t_final)
    supply_level = span_mean(time, np.asarray(supply, dtype=float), t_final)
    operating = float(replica.convert(np.atleast_1d(operating_ring))[0])
    whole = float(time[-1] - enable)

    # any failure reads the whole run after enable, which is longer than the limit
    failure = None
    before = current[time < enable]
    if final < LEAST_CURRENT:
        failure = f"final current {final:.4g} A, the core did not start"
    elif operating < LEAST_CURRENT:
        failure = f"operating point {operating:.4g} A, the core has no current there"
    elif before.size and before.max() > 0.1 * final:
        failure = f"{before.max():.4g} A before enable, more than a tenth of the final {final:.4g} A"
    elif abs(final / operating - 1) > band:
        failure = f"final current {final:.4g} A is {100 * (final / operating - 1):+.2f}% off the operating point {operating:.4g} A"
    elif sense_level < 0.5 * supply_level:
        failure = f"start-up sense node at {sense_level:.4g} V of {supply_level:.4g} V, not released"

    settle = whole
    if failure is None:
        entry = settling_time(time, current, final, band)
        if entry is None:
            failure = "current is outside the band at the end of the run"
        else:
            settle = max(entry - enable, 0.0)
    return CoreStart(
        settle=settle, final=final, operating=operating, sense=sense_level, supply=supply_level, failure=failure
    )


def operating_voltage(wave, name, temp):
    # the sweep ends at the bench temperature, coming down from where the operating point converges
    if abs(wave.scale[-1] - temp) > 0.01:
        raise MeasureError(f"operating-point sweep ends at {wave.scale[-1]:.6g} C, not at the bench temperature {temp:.6g} C")
    return float(wave[name][-1])


def check_startup(tran_path, replica_path, operating_path, temp, enable, span=FINAL_SPAN, band=BAND):
    rings = [f"{core}_ring" for core in CORES]
    tran = read_raw(tran_path, ["supply", *rings, *(f"{core}_sense" for core in CORES)])
    replicas = read_raw(replica_path, [f"i({core}_replica)" for core in CORES], scale="v(v-sweep)")
    operating = read_raw(operating_path, rings, scale="temp-sweep")
    results = {}
    for core in CORES:
        try:
            results[core] = core_start(
                tran.time,
                tran[f"{core}_ring"],
                tran[f"{core}_sense"],
                tran["supply"],
                Replica(replicas.scale, replicas[f"i({core}_replica)"]),
                operating_voltage(operating, f"{core}_ring", temp),
                enable,
                span,
                band,
            )
        except MeasureError as error:
            raise MeasureError(f"{core} core: {error}") from None
    return results
