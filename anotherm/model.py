from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline


BITS = 11
STAGES = {"ptat": 5, "ref": 11}
RANGE_C = (-40.0, 125.0)
STEP_C = 1.0

# a count of edges in a window takes one of two neighbouring values, so its
# rms error is at most half an LSB whatever the phase
QUANTIZATION_LSB_RMS = 0.5


class ModelError(Exception):
    pass


def model_temps():
    low, high = RANGE_C
    return np.arange(low, high + STEP_C / 2, STEP_C)


def checked(name, values, positive=False):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"{name} must be a list of numbers, got shape {values.shape}")
    if not np.isfinite(values).all():
        raise ModelError(f"{name} holds a value that is not finite")
    if positive and not (values > 0).all():
        raise ModelError(f"{name} holds a value that is not positive ({values.min():.6g})")
    return values


def ascending(name, values):
    if values.size > 1 and not (np.diff(values) > 0).all():
        raise ModelError(f"{name} must rise strictly")
    return values


@dataclass
class CoreCurrents:
    """Output current of each bias core into its ring input against temperature."""

    temps: np.ndarray
    ptat: np.ndarray
    const: np.ndarray

    def __post_init__(self):
        self.temps = ascending("core temperatures", checked("core temperatures", self.temps))
        self.ptat = checked("PTAT core current", self.ptat, positive=True)
        self.const = checked("constant core current", self.const, positive=True)
        if not self.temps.shape == self.ptat.shape == self.const.shape:
            raise ModelError("core temperatures and currents differ in length")

    def at(self, temps):
        temps = np.asarray(temps, dtype=float)
        if temps.min() < self.temps[0] - 1e-9 or temps.max() > self.temps[-1] + 1e-9:
            raise ModelError(
                f"temperature {temps.min():g} to {temps.max():g} C is outside the core sweep "
                f"({self.temps[0]:g} to {self.temps[-1]:g} C)"
            )
        return np.interp(temps, self.temps, self.ptat), np.interp(temps, self.temps, self.const)


@dataclass
class RingRow:
    temp: float
    currents: np.ndarray
    frequencies: np.ndarray

    def __post_init__(self):
        self.currents = ascending(f"ring currents at {self.temp:g} C", checked("ring currents", self.currents, positive=True))
        self.frequencies = checked("ring frequencies", self.frequencies, positive=True)
        if self.currents.shape != self.frequencies.shape:
            raise ModelError(f"ring row at {self.temp:g} C: currents and frequencies differ in length")
        if self.currents.size < 2:
            raise ModelError(f"ring row at {self.temp:g} C has {self.currents.size} point, at least 2 are needed")

    def log_frequency(self, current):
        # log f against log I: a line, a parabola or a spline through the points
        low, high = self.currents[0], self.currents[-1]
        if not low * (1 - 1e-9) <= current <= high * (1 + 1e-9):
            raise ModelError(
                f"ring current {current * 1e6:.4f} uA at {self.temp:g} C is outside the ring table "
                f"({low * 1e6:.4f} to {high * 1e6:.4f} uA)"
            )
        x, y = np.log(self.currents), np.log(self.frequencies)
        if x.size <= 3:
            return float(np.polyval(np.polyfit(x, y, x.size - 1), np.log(current)))
        return float(CubicSpline(x, y)(np.log(current)))


@dataclass
class RingTable:
    """Frequency of one ring against its input current, at a few temperatures."""

    name: str
    rows: list

    def __post_init__(self):
        if len(self.rows) < 2:
            raise ModelError(f"{self.name} ring table has {len(self.rows)} temperature, at least 2 are needed")
        self.rows = sorted(self.rows, key=lambda row: row.temp)
        self.temps = ascending(f"{self.name} ring table temperatures", np.array([row.temp for row in self.rows]))

    def frequency(self, temps, currents):
        temps = np.atleast_1d(np.asarray(temps, dtype=float))
        currents = np.atleast_1d(np.asarray(currents, dtype=float))
        if temps.min() < self.temps[0] - 1e-9 or temps.max() > self.temps[-1] + 1e-9:
            raise ModelError(
                f"temperature {temps.min():g} to {temps.max():g} C is outside the {self.name} ring table "
                f"({self.temps[0]:g} to {self.temps[-1]:g} C)"
            )
        values = []
        for temp, current in zip(temps, currents):
            log_f = np.array([row.log_frequency(current) for row in self.rows])
            if self.temps.size == 2:
                values.append(np.interp(temp, self.temps, log_f))
            elif self.temps.size == 3:
                values.append(np.polyval(np.polyfit(self.temps, log_f, 2), temp))
            else:
                values.append(CubicSpline(self.temps, log_f)(temp))
        return np.exp(np.array(values, dtype=float))

    def gain(self, temp, current, step=1e-3):
        """d ln f / d ln I at one point."""
        low, high = self.frequency([temp, temp], [current * (1 - step), current * (1 + step)])
        return float(np.log(high / low) / np.log((1 + step) / (1 - step)))


@dataclass
class Sensor:
    cores: CoreCurrents
    ptat_ring: RingTable
    ref_ring: RingTable
    bits: int = BITS

    def frequencies(self, temps):
        i_ptat, i_const = self.cores.at(temps)
        return self.ptat_ring.frequency(temps, i_ptat), self.ref_ring.frequency(temps, i_const)

    def ratio(self, temps):
        f_ptat, f_ref = self.frequencies(temps)
        return f_ptat / f_ref

    def code(self, temps):
        return self.ratio(temps) * 2**self.bits

    def current_ratio(self, temps):
        # rings whose frequency is exactly proportional to their current
        i_ptat, i_const = self.cores.at(temps)
        return i_ptat / i_const * STAGES["ref"] / STAGES["ptat"]

    def window(self, temp):
        return 2**self.bits / float(self.frequencies([temp])[1][0])


@dataclass
class TrimResult:
    temps: np.ndarray
    ratio: np.ndarray
    slope_c: float
    errors: np.ndarray
    cores_errors: np.ndarray
    rings_errors: np.ndarray

    @property
    def worst(self):
        return worst_of(self.temps, self.errors)

    @property
    def cores_worst(self):
        return worst_of(self.temps, self.cores_errors)

    @property
    def rings_worst(self):
        return worst_of(self.temps, self.rings_errors)


def worst_of(temps, errors):
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), float(temps[index])


TRIM_C = (0.0, 100.0)


def trim_errors(temps, readings):
    """Reading error after a trim through the readings at 0 and 100 C, as a host applies it.

    A reading that falls between the trim points still gives a trim, with a negative slope,
    so that a broken sensor is measured by the monotonic row rather than stopping the model.
    """
    low, high = TRIM_C
    if temps[0] > low or temps[-1] < high:
        raise ModelError(f"trim: temperatures {temps[0]:g} to {temps[-1]:g} C do not cover {low:g} and {high:g} C")
    r_low, r_high = np.interp(low, temps, readings), np.interp(high, temps, readings)
    if not r_high != r_low:
        raise ModelError(f"trim: the reading is {r_low:.9g} at both {low:g} and {high:g} C")
    slope = (high - low) / (r_high - r_low)
    return slope, low + slope * (readings - r_low) - temps


def two_point_trim(sensor, temps=None):
    """Error after trim at 0 and 100 C, with the shares of the cores' current ratio and of the rings."""
    temps = model_temps() if temps is None else np.asarray(temps, dtype=float)
    ratio = sensor.ratio(temps)
    slope, errors = trim_errors(temps, ratio)
    _, cores_errors = trim_errors(temps, sensor.current_ratio(temps))
    return TrimResult(
        temps=temps,
        ratio=ratio,
        slope_c=slope,
        errors=errors,
        cores_errors=cores_errors,
        rings_errors=errors - cores_errors,
    )


def least_rise_lsb(sensor, temps=None):
    """Smallest rise of the ideal code between neighbouring temperature steps, and where."""
    temps = model_temps() if temps is None else np.asarray(temps, dtype=float)
    rises = np.diff(sensor.code(temps))
    index = int(np.argmin(rises))
    return float(rises[index]), float(temps[index])


@dataclass
class Spectrum:
    """One-sided noise density of a current, in A per root Hz."""

    frequencies: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        self.frequencies = ascending("noise frequencies", checked("noise frequencies", self.frequencies, positive=True))
        self.density = checked("noise density", self.density)
        if self.density.shape != self.frequencies.shape:
            raise ModelError("noise frequencies and density differ in length")
        if (self.density < 0).any():
            raise ModelError("noise density holds a negative value")


def window_variance(spectrum, window, f_low, points_per_decade=20000):
    """Variance of a current averaged over a window: its power density through sinc^2, from f_low up."""
    f_high = spectrum.frequencies[-1]
    if not spectrum.frequencies[0] <= f_low < f_high:
        raise ModelError(
            f"lower bound {f_low:g} Hz is outside the noise spectrum "
            f"({spectrum.frequencies[0]:g} to {f_high:g} Hz)"
        )
    if f_high * window < 100:
        raise ModelError(f"noise spectrum ends at {f_high:g} Hz, under 100 times 1/window ({1 / window:g} Hz)")
    decades = np.log10(f_high / f_low)
    freqs = np.logspace(np.log10(f_low), np.log10(f_high), int(decades * points_per_decade) + 1)
    # log-log interpolation of the density
    log_psd = np.interp(np.log(freqs), np.log(spectrum.frequencies), 2 * np.log(np.maximum(spectrum.density, 1e-150)))
    psd = np.exp(log_psd)
    transfer = np.sinc(freqs * window) ** 2
    return float(np.trapezoid(psd * transfer, freqs))


@dataclass
class NoiseResult:
    window: float
    ratio_rms: float
    quantization_c: float
    current_c: float
    total_c: float


def conversion_noise(sensor, temp, ptat_noise, const_noise, slope_c, f_low):
    """Reading noise of one conversion at temp: quantization and both reference currents."""
    window = sensor.window(temp)
    i_ptat, i_const = sensor.cores.at([temp])
    relative = 0.0
    for ring, current, spectrum in ((sensor.ptat_ring, i_ptat[0], ptat_noise), (sensor.ref_ring, i_const[0], const_noise)):
        gain = ring.gain(temp, current)
        relative += gain**2 * window_variance(spectrum, window, f_low) / current**2
    ratio = float(sensor.ratio([temp])[0])
    ratio_rms = ratio * np.sqrt(relative)
    current_c = abs(slope_c) * ratio_rms
    quantization_c = abs(slope_c) * QUANTIZATION_LSB_RMS / 2**sensor.bits
    return NoiseResult(
        window=window,
        ratio_rms=ratio_rms,
        quantization_c=quantization_c,
        current_c=current_c,
        total_c=float(np.hypot(quantization_c, current_c)),
    )
