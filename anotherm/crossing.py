from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .sweep import SweepError, read_figures, read_point

RIPPLE_HZ = 156.25e6
DIVISORS = {"ptat": (4, 3), "ref": (7, 8)}
RANGE = (-40.0, 125.0)
STEP = 0.25
PULL_LIMIT_C = 0.5


@dataclass
class Crossing:
    ring: str
    divisor: int
    temp: float
    ring_slope: float
    ratio_slope: float

    @property
    def frequency(self):
        return RIPPLE_HZ / self.divisor

    @property
    def run_temp(self):
        return round(self.temp / STEP) * STEP


def find_crossings(points):
    if len(points) < 3:
        raise SweepError(f"{len(points)} quiet points, at least 3 are needed to find the crossings")
    points = sorted(points, key=lambda point: point["temp_c"])
    temps = np.array([point["temp_c"] for point in points])
    if np.any(np.diff(temps) == 0):
        raise SweepError("quiet points repeat a temperature")
    if temps[0] > RANGE[0] or temps[-1] < RANGE[1]:
        raise SweepError(f"quiet points span [{temps[0]:g}, {temps[-1]:g}] C, not the whole range")
    log_f = {ring: CubicSpline(temps, np.log([point[f"f_{ring}_hz"] for point in points])) for ring in DIVISORS}
    log_ratio = CubicSpline(temps, np.log([point["ratio"] for point in points]))

    crossings = []
    for ring, divisors in DIVISORS.items():
        for divisor in divisors:
            shifted = CubicSpline(temps, log_f[ring](temps) - np.log(RIPPLE_HZ / divisor))
            for root in shifted.roots(extrapolate=False):
                if RANGE[0] <= root <= RANGE[1]:
                    crossings.append(
                        Crossing(
                            ring=ring,
                            divisor=divisor,
                            temp=float(root),
                            ring_slope=float(log_f[ring](root, 1)),
                            ratio_slope=float(log_ratio(root, 1)),
                        )
                    )
    return sorted(crossings, key=lambda crossing: crossing.temp)


def read_pull(path):
    path = Path(path)
    values = read_figures(path)
    if "temp_c" not in values:
        raise SweepError(f"{path}: no temp_c")
    return values


@dataclass
class CrossingPull:
    crossing: Crossing
    run_temp: float
    temp: float
    lock_c: float
    reading_c: float
    mean_ppm: float

    @property
    def failed(self):
        return self.lock_c > PULL_LIMIT_C


def crossing_pull(crossing, pulls):
    near = [pull for pull in pulls if abs(pull["temp_c"] - crossing.run_temp) < 0.5 * STEP]
    if len(near) != 1:
        raise SweepError(f"{len(near)} pull runs at {crossing.run_temp:g} C for the {crossing.ring} crossing, 1 is needed")
    pull = near[0]
    ring = crossing.ring
    missing = [name for name in (f"{ring}_f_quiet_hz", f"{ring}_lock_ppm", f"{ring}_ripple_ratio") if name not in pull]
    if missing:
        raise SweepError(f"pull run at {pull['temp_c']:g} C has no {', '.join(missing)}")
    if round(pull[f"{ring}_ripple_ratio"]) != crossing.divisor:
        raise SweepError(
            f"{ring} ring at {pull['temp_c']:g} C runs near 1/{pull[f'{ring}_ripple_ratio']:g} of the ripple, "
            f"not 1/{crossing.divisor}"
        )

    # the quiet ring of the run places the crossing more closely than the coarse points
    detuning = np.log(crossing.frequency / pull[f"{ring}_f_quiet_hz"])
    lock = pull[f"{ring}_lock_ppm"] * 1e-6
    return CrossingPull(
        crossing=crossing,
        run_temp=pull["temp_c"],
        temp=pull["temp_c"] + detuning / crossing.ring_slope,
        lock_c=lock / abs(crossing.ring_slope),
        reading_c=0.5 * lock / abs(crossing.ratio_slope),
        mean_ppm=pull.get(f"{ring}_mean_ppm", float("nan")),
    )


def table(corner, pulls):
    lines = [
        f"{corner} corner",
        "",
        f"{'ring':>5} {'fraction':>9} {'f_mhz':>8} {'temp_c':>7} {'run_c':>6} {'lock_c':>7} {'reading_c':>10} {'mean_ppm':>9}",
    ]
    for pull in pulls:
        crossing = pull.crossing
        flag = "  above 0.5 C" if pull.failed else ""
        lines.append(
            f"{crossing.ring:>5} {'1/' + str(crossing.divisor):>9} {crossing.frequency / 1e6:8.3f} {pull.temp:7.2f} "
            f"{pull.run_temp:6.2f} {pull.lock_c:7.3f} {pull.reading_c:10.3f} {pull.mean_ppm:9.1f}{flag}"
        )
    if not pulls:
        lines.append("no crossing inside -40 to 125 C")
    lines.append("")
    return "\n".join(lines)


def read_points(paths):
    return [read_point(path) for path in paths]
