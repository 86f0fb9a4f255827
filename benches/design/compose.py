#!/usr/bin/env python3
"""Ring ratio composed from the bias-core sweeps and the ring tables, and its error after trim."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from anotherm.measure import read_pair  # noqa: E402
from anotherm.trim import sweep_trim  # noqa: E402

CONFIG = "benches/schematic.toml"
RUNS = ROOT / "build" / "sim_cores"
CORNERS = {"typical": (1.08, 1.2, 1.32), "slow": (1.08, 1.32), "fast": (1.08, 1.32)}
NOMINAL = {"typical": 1.2, "slow": 1.08, "fast": 1.32}
RING_TEMPS = (-40, 0, 50, 100, 125)
CHECK_TEMPS = (-40, 0, 60, 100, 125)
BITS = 11
SKIP = 0.2e-6
JOBS = os.environ.get("SIM_JOBS", "1")


def signoff(bench, out, corner, *extra):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", JOBS, "--out", str(out), *extra]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)


def circuit_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                            capture_output=True, text=True)
    return result.stdout.strip()


def at_list(values):
    return ",".join(f"{value:g}" for value in values)


def run_folders(out, bench):
    return sorted((out / "spec" / bench).iterdir())


# ring tables

def run_rings():
    # one table a corner at its own supply, so both supply ends share it
    for corner in CORNERS:
        signoff("design_ring_freq", RUNS / f"ring_freq_{corner}", corner, "--at", f"temp={at_list(RING_TEMPS)}")


class RingTable:
    def __init__(self, folder_of_temp):
        self.temps = np.array(sorted(folder_of_temp), dtype=float)
        log_f = {"ptat": [], "ref": []}
        for temp in self.temps:
            raws = sorted(folder_of_temp[temp].glob("ring_*.raw"), key=current_of)
            self.currents = np.array([current_of(raw) for raw in raws])
            pairs = [read_pair(raw, "clk_ptat", "clk_ref", SKIP) for raw in raws]
            log_f["ptat"].append(np.log([pair.f_ptat for pair in pairs]))
            log_f["ref"].append(np.log([pair.f_ref for pair in pairs]))
        self.log_f = {ring: np.array(rows) for ring, rows in log_f.items()}

    def frequency(self, ring, temps, currents):
        # log f is smooth in log I at each table temperature, then in temperature
        log_i = np.log(self.currents)
        per_temp = np.array([CubicSpline(log_i, row)(np.log(currents)) for row in self.log_f[ring]])
        return np.exp([CubicSpline(self.temps, per_temp[:, k])(temp) for k, temp in enumerate(temps)])


def current_of(raw):
    return float(re.fullmatch(r"ring_([0-9.]+)u\.raw", raw.name).group(1)) * 1e-6


def ring_tables(out_name="ring_freq"):
    tables = {}
    for corner, supplies in CORNERS.items():
        by_temp = {}
        for folder in run_folders(RUNS / f"{out_name}_{corner}", "design_ring_freq"):
            match = re.fullmatch(rf"{corner}_temp_(-?[0-9.]+)", folder.name)
            if match:
                by_temp[float(match.group(1))] = folder
        if sorted(by_temp) != sorted(float(temp) for temp in RING_TEMPS):
            raise SystemExit(f"ring table {corner} is incomplete: {sorted(by_temp)}")
        table = RingTable(by_temp)
        for vdd in supplies:
            tables[corner, vdd] = table
    return tables


# bias-core sweeps

def run_cores(out_name="core_temp", *extra):
    for corner, supplies in CORNERS.items():
        signoff("design_core_temp", RUNS / f"{out_name}_{corner}", corner, "--at", f"vdd={at_list(supplies)}", *extra)


def read_core(folder):
    data = np.loadtxt(folder / "core_temp.txt")
    temps = data[:, 0]
    order = np.argsort(temps)
    return temps[order], data[order, 1], data[order, 3]


def core_sweeps(out_name="core_temp"):
    sweeps = {}
    for corner, supplies in CORNERS.items():
        for vdd in supplies:
            folder = RUNS / f"{out_name}_{corner}" / "spec" / "design_core_temp" / f"{corner}_vdd_{vdd:g}"
            sweeps[corner, vdd] = read_core(folder)
    return sweeps


# composition

class Reading:
    def __init__(self, temps, i_ptat, i_const, table, ring_temp=None):
        # ring_temp holds both rings at one temperature, which leaves the cores' share of the error
        ring_temps = temps if ring_temp is None else np.full_like(temps, ring_temp)
        self.temps = temps
        self.i_ptat = i_ptat
        self.i_const = i_const
        self.f_ptat = table.frequency("ptat", ring_temps, i_ptat)
        self.f_ref = table.frequency("ref", ring_temps, i_const)
        self.ratio = self.f_ptat / self.f_ref
        self.trim = sweep_trim(temps, self.ratio)
        self.slope_lsb = np.gradient(self.ratio, temps) * 2**BITS

    def at(self, values, temp):
        return float(np.interp(temp, self.temps, values))


def compose_all(sweeps, tables, ring_temp=None):
    return {key: Reading(*sweeps[key], tables[key], ring_temp) for key in sweeps}


def report(readings):
    lines = [
        "| Corner | Supply | Worst error after trim | At | Error at -40 C | Error at 125 C | Lowest slope, N = 11 | Ratio at 27 C | Core currents at 27 C |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (corner, vdd), reading in readings.items():
        errors = reading.trim.errors
        lines.append(
            f"| {corner} | {vdd:.2f} V | {reading.trim.worst_error:.2f} C | {reading.trim.worst_temp:.0f} C "
            f"| {errors[0]:+.2f} C | {errors[-1]:+.2f} C | {reading.slope_lsb.min():.1f} LSB/C "
            f"| {reading.at(reading.ratio, 27):.4f} "
            f"| {reading.at(reading.i_ptat, 27) * 1e6:.3f} and {reading.at(reading.i_const, 27) * 1e6:.3f} uA |"
        )
    return "\n".join(lines)


# whole-circuit check at a few temperatures

def run_circuit():
    for corner in CORNERS:
        signoff("design_circuit_temp", RUNS / f"circuit_temp_{corner}", corner, "--at", f"temp={at_list(CHECK_TEMPS)}")


def circuit_ratios(corner):
    ratios = {}
    for folder in run_folders(RUNS / f"circuit_temp_{corner}", "design_circuit_temp"):
        match = re.fullmatch(rf"{corner}_temp_(-?[0-9.]+)", folder.name)
        if match:
            ratios[float(match.group(1))] = read_pair(folder / "circuit.raw", "clk_ptat", "clk_ref", 1.4e-6).ratio
    return ratios


def circuit_report(readings):
    lines = [
        "| Corner | Temperature | Whole circuit | Composed | Difference | Whole circuit, error after trim |",
        "|---|---|---|---|---|---|",
    ]
    for corner, vdd in NOMINAL.items():
        if not (RUNS / f"circuit_temp_{corner}").is_dir():
            continue
        ratios = circuit_ratios(corner)
        temps = np.array(sorted(ratios))
        measured = np.array([ratios[temp] for temp in temps])
        composed = readings[corner, vdd]
        trim = sweep_trim(temps, measured)
        for temp, value, error in zip(temps, measured, trim.errors):
            model = composed.at(composed.ratio, temp)
            difference = (value - model) * composed.trim.trim.slope
            lines.append(f"| {corner} | {temp:.0f} C | {value:.5f} | {model:.5f} | {difference:+.2f} C | {error:+.2f} C |")
    return "\n".join(lines)


# mismatch samples of the cores, each composed with the nominal rings of its corner

SAMPLES = 20
SEED = 7


def run_mismatch():
    for corner in CORNERS:
        signoff("design_core_temp", RUNS / f"mismatch_{corner}", corner,
                "--samples", str(SAMPLES), "--seed", str(SEED))


def mismatch_readings(tables):
    readings = {}
    for corner, vdd in NOMINAL.items():
        for folder in run_folders(RUNS / f"mismatch_{corner}", "design_core_temp"):
            match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
            if match:
                readings[corner, int(match.group(1))] = Reading(*read_core(folder), tables[corner, vdd])
    return readings


def spread(values):
    values = np.asarray(values)
    return f"{values.mean():.4g} | {values.std(ddof=1):.3g} | {100 * values.std(ddof=1) / abs(values.mean()):.2f}% | {values.min():.4g} | {values.max():.4g}"


def mismatch_report(readings):
    rows = ["| Corner | Figure | Mean | Sigma | Sigma/mean | Lowest | Highest |", "|---|---|---|---|---|---|---|"]
    samples = ["| Corner | Sample | PTAT current at 27 C | Constant current at 27 C | Current ratio | Slope | Worst error after trim | At |",
               "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        group = {sample: reading for (name, sample), reading in readings.items() if name == corner}
        figures = {
            "PTAT current at 27 C (uA)": [r.at(r.i_ptat, 27) * 1e6 for r in group.values()],
            "constant current at 27 C (uA)": [r.at(r.i_const, 27) * 1e6 for r in group.values()],
            "current ratio at 27 C": [r.at(r.i_ptat / r.i_const, 27) for r in group.values()],
            "ring ratio slope, 0 to 100 C (LSB/C at N = 11)":
                [(r.at(r.ratio, 100) - r.at(r.ratio, 0)) / 100 * 2**BITS for r in group.values()],
            "worst error after own trim (C)": [r.trim.worst_error for r in group.values()],
        }
        for name, values in figures.items():
            rows.append(f"| {corner} | {name} | {spread(values)} |")
        for sample, r in sorted(group.items()):
            samples.append(
                f"| {corner} | {sample} | {r.at(r.i_ptat, 27) * 1e6:.3f} uA | {r.at(r.i_const, 27) * 1e6:.3f} uA "
                f"| {r.at(r.i_ptat / r.i_const, 27):.4f} | {(r.at(r.ratio, 100) - r.at(r.ratio, 0)) / 100 * 2**BITS:.2f} LSB/C "
                f"| {r.trim.worst_error:.2f} C | {r.trim.worst_temp:.0f} C |"
            )
    return "\n".join(rows), "\n".join(samples)


# results files

def rst_table(markdown):
    lines = [line.strip("|").split("|") for line in markdown.splitlines() if not line.startswith("|---")]
    cells = [[cell.strip() for cell in line] for line in lines]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in cells:
        out.append("   * - " + row[0])
        out += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(out)


def write_curvature(readings, cores_only, circuit=None):
    text = [
        "Curvature after trim",
        "====================",
        "",
        f"Written by benches/design/compose.py (make curvature) from the schematic of commit {circuit_commit()}. Each corner and supply end "
        "is trimmed at 0 and 100 C on its own ring ratio. The ratio is composed from the bias-core temperature "
        "sweeps (design_core_temp, 1 C steps, each core loaded by its ring input) and the ring frequencies against "
        "input current at -40, 0, 50, 100 and 125 C (design_ring_freq, each ring alone into its level buffer). "
        "The ring tables are taken at each corner's own supply and serve both supply ends of that corner, so the "
        "supply ends differ here by the cores alone.",
        "",
        rst_table(report(readings)),
        "",
        "The same with both rings held at their 27 C table, which leaves the cores and the rings' frequency "
        "against current.",
        "",
        rst_table(report(cores_only)),
        "",
    ]
    if circuit:
        text += [
            "The whole analog circuit (design_circuit_temp, one 2.4 us transient a point) at each corner's own supply, "
            "against the composed ratio. The difference is in C at the composed trim slope.",
            "",
            rst_table(circuit),
            "",
        ]
    (ROOT / "doc" / "results" / "curvature.rst").write_text("\n".join(text))


def write_mismatch(readings):
    spreads, samples = mismatch_report(readings)
    text = [
        "Mismatch of the bias cores",
        "==========================",
        "",
        f"Written by benches/design/compose.py (make mismatch) from the schematic of commit {circuit_commit()}: {SAMPLES} samples of the kit's "
        f"mismatch models at each corner's own supply (signoff sim design_core_temp --samples {SAMPLES} --seed {SEED}). "
        "Each sample's core sweeps are composed with the nominal ring tables of its corner and trimmed at 0 and 100 C "
        "on their own. The rings carry no mismatch here.",
        "",
        rst_table(spreads),
        "",
        "Each sample:",
        "",
        rst_table(samples),
        "",
    ]
    (ROOT / "doc" / "results" / "mismatch.rst").write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["rings", "cores", "report", "circuit", "circuit-report", "mismatch"])
    args = parser.parse_args()
    if args.step == "rings":
        run_rings()
    elif args.step == "cores":
        run_cores()
    elif args.step in ("report", "circuit", "circuit-report"):
        sweeps, tables = core_sweeps(), ring_tables()
        readings = compose_all(sweeps, tables)
        cores_only = compose_all(sweeps, tables, ring_temp=27.0)
        print(report(readings))
        print(report(cores_only))
        circuit = None
        if args.step != "report":
            if args.step == "circuit":
                run_circuit()
            circuit = circuit_report(readings)
            print(circuit)
        write_curvature(readings, cores_only, circuit)
    elif args.step == "mismatch":
        run_mismatch()
        readings = mismatch_readings(ring_tables())
        spreads, _ = mismatch_report(readings)
        print(spreads)
        write_mismatch(readings)


if __name__ == "__main__":
    main()
