from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .trim import TrimError, sweep_trim

FIELDS = ("temp_c", "vdd_v", "ratio", "f_ptat_hz", "f_ref_hz")
LEAST_SLOPE_LSB = 10.0


class SweepError(Exception):
    pass


def read_figures(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SweepError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot be read ({error})") from None

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise SweepError(f"{path}: line {number} '{line[:60]}' is not 'name = value'")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise SweepError(f"{path}: line {number} '{line[:60]}' holds no number") from None
    return values


def read_point(path):
    path = Path(path)
    values = read_figures(path)
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")
    bad = [name for name in FIELDS if not np.isfinite(values[name])]
    if bad:
        raise SweepError(f"{path}: {', '.join(bad)} not finite")
    return {name: values[name] for name in FIELDS}


@dataclass
class SupplySweep:
    vdd: float
    temps: np.ndarray
    ratios: np.ndarray
    f_ptat: np.ndarray
    f_ref: np.ndarray
    offset: float
    slope_c: float
    residuals: np.ndarray
    worst_temp: float
    worst_residual: float
    slopes_lsb: np.ndarray
    least_temp: float
    least_slope_lsb: float


def supply_sweep(points, bits):
    vdd = points[0]["vdd_v"]
    points = sorted(points, key=lambda point: point["temp_c"])
    temps, ratios, f_ptat, f_ref = (np.array([point[name] for point in points]) for name in FIELDS[:1] + FIELDS[2:])
    try:
        result = sweep_trim(temps, ratios)
    except TrimError as error:
        raise SweepError(f"{vdd:g} V: {error}") from None

    # code slope of 2^bits reference cycles, second order inside and first order at the ends
    if temps.size < 3:
        raise SweepError(f"{vdd:g} V: {temps.size} points, at least 3 are needed for the slope")
    slopes = 2**bits * np.gradient(ratios, temps)
    least = int(np.argmin(slopes))
    return SupplySweep(
        vdd=vdd,
        temps=temps,
        ratios=ratios,
        f_ptat=f_ptat,
        f_ref=f_ref,
        offset=result.trim.offset,
        slope_c=result.trim.slope,
        residuals=result.errors,
        worst_temp=result.worst_temp,
        worst_residual=result.worst_error,
        slopes_lsb=slopes,
        least_temp=float(temps[least]),
        least_slope_lsb=float(slopes[least]),
    )


def sweep_by_supply(points, bits):
    if not points:
        raise SweepError("no points")
    supplies = {}
    for point in points:
        supplies.setdefault(round(point["vdd_v"], 6), []).append(point)
    return [supply_sweep(supplies[vdd], bits) for vdd in sorted(supplies)]


def table(sweeps, bits):
    lines = []
    for sweep in sweeps:
        lines += [
            f"vdd {sweep.vdd:.3f} V: trim at 0 and 100 C gives T = {sweep.offset:.4f} C + {sweep.slope_c:.4f} C x ratio",
            "",
            f"{'temp_c':>7} {'ratio':>10} {'f_ptat_mhz':>11} {'f_ref_mhz':>10} {'residual_c':>11} {'slope_lsb_per_c':>16}",
        ]
        for row in zip(sweep.temps, sweep.ratios, sweep.f_ptat, sweep.f_ref, sweep.residuals, sweep.slopes_lsb):
            temp, ratio, f_ptat, f_ref, residual, slope = row
            lines.append(f"{temp:7.1f} {ratio:10.6f} {f_ptat / 1e6:11.4f} {f_ref / 1e6:10.4f} {residual:+11.3f} {slope:16.2f}")
        lines += [
            "",
            f"largest residual: {sweep.worst_residual:.3f} C at {sweep.worst_temp:g} C",
            f"least slope at N = {bits}: {sweep.least_slope_lsb:.2f} LSB/C at {sweep.least_temp:g} C, "
            f"{'met' if sweep.least_slope_lsb >= LEAST_SLOPE_LSB else 'unmet'} (at least {LEAST_SLOPE_LSB:g})",
            "",
        ]
    return "\n".join(lines)
