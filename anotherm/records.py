import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import BITS, ModelError

SWEEP_COLUMNS = ("temp_c", "ratio", "error_c", "cores_c", "rings_c", "i_ptat_ua", "i_const_ua", "f_ptat_mhz", "f_ref_mhz")
READ_AT_C = 27.0
TRIM_LIMIT_C = 3.0
STRETCH_LIMIT_C = 1.5
TRIM_C = (0.0, 100.0)


def read_model_sweep(path):
    """Columns of a model_sweep.txt that the model bench writes, by name."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot be read ({error})") from None
    if len(lines) < 3:
        raise ModelError(f"{path}: {len(lines)} lines, a header and at least two rows are needed")
    names, rows = lines[0], lines[1:]
    missing = [name for name in SWEEP_COLUMNS if name not in names]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise ModelError(f"{path}: a row holds something other than numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ModelError(f"{path}: rows of unequal length, {len(names)} columns in the header")
    if not np.isfinite(data).all():
        raise ModelError(f"{path}: a value is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def value_at(columns, name, temp):
    index = np.flatnonzero(np.isclose(columns["temp_c"], temp))
    if index.size != 1:
        raise ModelError(f"the model sweep holds no single row at {temp:g} C")
    return float(columns[name][index[0]])


def sample_seed(folder):
    """The mismatch seed of a run, from the title of the header that signoff wrote for it."""
    header = Path(folder) / "header.spice"
    try:
        title = header.read_text().partition("\n")[0]
    except FileNotFoundError:
        raise ModelError(f"{header}: no such file") from None
    match = re.search(r"\bsample (\d+)\b", title)
    if not match:
        raise ModelError(f"{header}: '{title[:60]}' names no mismatch sample")
    return int(match.group(1))


@dataclass
class Sample:
    seed: int
    i_ptat_ua: float
    i_const_ua: float
    ratio: float
    slope_lsb: float
    error_c: float
    error_at_c: float
    cores_c: float
    rings_c: float


def sample_of(folder, bits=BITS):
    columns = read_model_sweep(Path(folder) / "model_sweep.txt")
    low, high = TRIM_C
    slope = (value_at(columns, "ratio", high) - value_at(columns, "ratio", low)) / (high - low) * 2**bits
    worst = int(np.argmax(np.abs(columns["error_c"])))
    return Sample(
        seed=sample_seed(folder),
        i_ptat_ua=value_at(columns, "i_ptat_ua", READ_AT_C),
        i_const_ua=value_at(columns, "i_const_ua", READ_AT_C),
        ratio=value_at(columns, "ratio", READ_AT_C),
        slope_lsb=slope,
        error_c=float(columns["error_c"][worst]),
        error_at_c=float(columns["temp_c"][worst]),
        cores_c=float(np.max(np.abs(columns["cores_c"]))),
        rings_c=float(np.max(np.abs(columns["rings_c"]))),
    )


def error_lines(folders):
    """Each sample's error after its own trim, one column a sample, one line a temperature."""
    samples = sorted((sample_seed(folder), read_model_sweep(Path(folder) / "model_sweep.txt")) for folder in folders)
    if not samples:
        raise ModelError("no sample runs given")
    temps = samples[0][1]["temp_c"]
    for seed, columns in samples:
        if not np.array_equal(columns["temp_c"], temps):
            raise ModelError(f"sample {seed} has other temperatures than sample {samples[0][0]}")
    lines = [f"{'temp_c':>7} " + " ".join(f"{'seed_' + str(seed):>8}" for seed, _ in samples)]
    for k, temp in enumerate(temps):
        lines.append(f"{temp:7.1f} " + " ".join(f"{columns['error_c'][k]:+8.3f}" for _, columns in samples))
    return lines


def sweep_lines(columns):
    """The model's nominal ratio, its error after trim and both ring frequencies, one line a temperature."""
    lines = [f"{'temp_c':>7} {'ratio':>10} {'error_c':>8} {'f_ptat_mhz':>10} {'f_ref_mhz':>10}"]
    names = ("temp_c", "ratio", "error_c", "f_ptat_mhz", "f_ref_mhz")
    for temp, ratio, error, f_ptat, f_ref in zip(*(columns[name] for name in names)):
        lines.append(f"{temp:7.1f} {ratio:10.6f} {error:+8.3f} {f_ptat:10.4f} {f_ref:10.4f}")
    return lines


SAMPLE_HEADINGS = ("seed", "I PTAT (uA)", "I const (uA)", "ratio", "slope (LSB/C)",
                   "error (C)", "at (C)", "cores (C)", "rings (C)")
SPREAD_FIELDS = ("i_ptat_ua", "i_const_ua", "ratio", "slope_lsb")


def rst_table(headings, rows):
    cells = [list(headings)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(headings))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)), rule]
    text += [" ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in cells[1:]]
    return text + [rule]


def mismatch_lines(corner, samples):
    if len(samples) < 2:
        raise ModelError(f"{corner}: {len(samples)} mismatch sample, at least 2 are needed")
    samples = sorted(samples, key=lambda sample: sample.seed)
    rows = [(s.seed, f"{s.i_ptat_ua:.4f}", f"{s.i_const_ua:.4f}", f"{s.ratio:.5f}", f"{s.slope_lsb:.3f}",
             f"{s.error_c:+.3f}", f"{s.error_at_c:g}", f"{s.cores_c:.3f}", f"{s.rings_c:.3f}") for s in samples]
    errors = np.array([abs(s.error_c) for s in samples])
    spread = []
    for field, label in zip(SPREAD_FIELDS, SAMPLE_HEADINGS[1:5]):
        values = np.array([getattr(s, field) for s in samples])
        spread.append((label, f"{values.mean():.5g}", f"{values.std(ddof=1):.3g}",
                       f"{100 * values.std(ddof=1) / values.mean():.3f}", f"{values.min():.5g}", f"{values.max():.5g}"))
    title = f"{corner.capitalize()} corner"
    lines = [title, "-" * len(title), ""]
    lines += rst_table(("at 27 C", "mean", "sigma", "sigma (%)", "least", "largest"), spread)
    lines += ["", f"Error after each sample's own trim: worst {errors.max():.2f} C, mean of the worst "
                  f"{errors.mean():.2f} C, {int((errors > TRIM_LIMIT_C).sum())} of {len(samples)} samples over {TRIM_LIMIT_C:g} C "
                  f"and {int((errors > STRETCH_LIMIT_C).sum())} over {STRETCH_LIMIT_C:g} C.", ""]
    lines += rst_table(SAMPLE_HEADINGS, rows)
    return lines
