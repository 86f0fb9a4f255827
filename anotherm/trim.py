import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Trim:
    offset: float
    slope: float

    def temperature(self, reading):
        return self.offset + self.slope * np.asarray(reading, dtype=float)


def two_point(r0, r100):
    if not (np.isfinite(r0) and np.isfinite(r100)):
        raise TrimError(f"trim readings must be finite, got {r0} at 0 C and {r100} at 100 C")
    if not r100 > r0:
        raise TrimError(f"reading does not rise from 0 C ({r0:.9g}) to 100 C ({r100:.9g})")
    slope = 100.0 / (r100 - r0)
    return Trim(offset=-slope * r0, slope=slope)


def reading_errors(trim, temps, readings):
    return trim.temperature(readings) - np.asarray(temps, dtype=float)


def worst_error(temps, errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise TrimError("no errors to pick a worst from")
    index = int(np.argmax(np.abs(errors)))
    return float(np.asarray(temps, dtype=float)[index]), float(abs(errors[index]))


@dataclass
class SweepTrim:
    trim: Trim
    errors: np.ndarray
    worst_temp: float
    worst_error: float


def sweep_trim(temps, readings):
    temps = np.asarray(temps, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if temps.ndim != 1 or temps.shape != readings.shape:
        raise TrimError(f"temperatures and readings differ in shape ({temps.shape} and {readings.shape})")
    if temps.size < 2:
        raise TrimError(f"sweep has {temps.size} points, at least 2 are needed")
    if not (np.isfinite(temps).all() and np.isfinite(readings).all()):
        raise TrimError("sweep holds a value that is not finite")

    order = np.argsort(temps, kind="stable")
    temps = temps[order]
    readings = readings[order]
    if np.any(np.diff(temps) == 0):
        raise TrimError(f"sweep repeats the temperature {temps[np.flatnonzero(np.diff(temps) == 0)[0]]:.9g} C")
    if temps[0] > 0 or temps[-1] < 100:
        raise TrimError(f"sweep [{temps[0]:.9g}, {temps[-1]:.9g}] C does not cover both trim points, 0 C and 100 C")

    trim = two_point(np.interp(0.0, temps, readings), np.interp(100.0, temps, readings))
    errors = reading_errors(trim, temps, readings)
    worst_temp, worst = worst_error(temps, errors)
    return SweepTrim(trim=trim, errors=errors, worst_temp=worst_temp, worst_error=worst)


def shift_c(trim, r_a, r_b):
    return abs(r_a - r_b) * trim.slope


def read_sweep_csv(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TrimError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot be read ({error})") from None

    rows = [
        (number, row)
        for number, row in enumerate(csv.reader(text.splitlines()), start=1)
        if any(cell.strip() for cell in row)
    ]
    if not rows:
        raise TrimError(f"{path}: empty file")
    header = [cell.strip().lower() for cell in rows[0][1]]
    if "temp_c" not in header or "reading" not in header:
        raise TrimError(f"{path}: header '{','.join(rows[0][1])}' lacks the columns temp_c and reading")
    temp_column = header.index("temp_c")
    reading_column = header.index("reading")

    temps = []
    readings = []
    for line, row in rows[1:]:
        if len(row) != len(header):
            raise TrimError(f"{path}: row {line} has {len(row)} fields, the header has {len(header)}")
        try:
            temps.append(float(row[temp_column]))
            readings.append(float(row[reading_column]))
        except ValueError:
            raise TrimError(f"{path}: row {line} '{','.join(row)}' is not a pair of numbers") from None
    if not temps:
        raise TrimError(f"{path}: no data rows")
    return np.array(temps), np.array(readings)
