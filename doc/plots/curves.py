"""Datasheet plots from the records in doc/results (make plots)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RESULTS = Path(__file__).resolve().parents[1] / "results"
CORNERS = ("slow", "typical", "fast")
COLOURS = {"slow": "tab:blue", "typical": "tab:green", "fast": "tab:red"}
LIMIT_C = 3.0


def numbers(words):
    try:
        return [float(word) for word in words]
    except ValueError:
        return None


def tables(path, first):
    """Every table in a record whose header starts with `first`, as columns by name."""
    lines = Path(path).read_text().splitlines()
    found = []
    for k, line in enumerate(lines):
        names = line.split()
        if not names or names[0] != first:
            continue
        rows = []
        for row in lines[k + 1:]:
            values = numbers(row.split())
            if values is None or len(values) != len(names):
                break
            rows.append(values)
        if not rows:
            sys.exit(f"{path}: the table under '{line.strip()}' has no rows")
        data = np.array(rows)
        found.append({name: data[:, j] for j, name in enumerate(names)})
    if not found:
        sys.exit(f"{path}: no table with a column {first}")
    return found


def finish(figure, axes, xlabel, ylabel, title, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def ratio_plot(out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        model = tables(RESULTS / f"sweep_model_{corner}.txt", "temp_c")[0]
        points = tables(RESULTS / f"sweep_{corner}.txt", "temp_c")[0]
        axes.plot(model["temp_c"], model["ratio"], color=COLOURS[corner], label=f"{corner}, model")
        axes.plot(points["temp_c"], points["ratio"], "o", color=COLOURS[corner], markersize=4,
                  label=f"{corner}, whole circuit")
    finish(figure, axes, "temperature (C)", "ring frequency ratio", "Ratio, each corner at its own supply, extracted core", out / "ratio.png")


def error_plot(out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        nominal = tables(RESULTS / f"sweep_model_{corner}.txt", "temp_c")[0]
        samples = tables(RESULTS / f"mismatch_errors_{corner}.txt", "temp_c")[0]
        for name, errors in samples.items():
            if name != "temp_c":
                axes.plot(samples["temp_c"], errors, color=COLOURS[corner], linewidth=0.6, alpha=0.5)
        axes.plot(nominal["temp_c"], nominal["error_c"], color=COLOURS[corner], linewidth=2, label=f"{corner}, nominal")
    for limit in (-LIMIT_C, LIMIT_C):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    finish(figure, axes, "temperature (C)", "error after two-point trim (C)", "Error after trim, model; thin lines: mismatch samples", out / "trim_error.png")


def supply_plot(out):
    sweeps = tables(RESULTS / "supply_sweep.txt", "vdd_v")
    if len(sweeps) != len(CORNERS):
        sys.exit(f"supply_sweep.txt holds {len(sweeps)} tables, expected {len(CORNERS)}")
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, sweep in zip(CORNERS, sweeps):
        axes.plot(sweep["vdd_v"], sweep["reading_c"], "o-", color=COLOURS[corner], label=corner)
    finish(figure, axes, "supply (V)", "reading at 27 C after trim (C)", "Reading against supply, whole circuit, extracted core", out / "supply.png")


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    ratio_plot(folder)
    error_plot(folder)
    supply_plot(folder)
