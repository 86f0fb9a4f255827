import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_pair
from .model import (
    RANGE_C,
    CoreCurrents,
    ModelError,
    RingRow,
    RingTable,
    Sensor,
    Spectrum,
    conversion_noise,
    least_rise_lsb,
    model_temps,
    two_point_trim,
)
from .netlist import CORES, probe_core, rings_only
from .waveform import WaveformError, read_raw

DECKS = Path(__file__).resolve().parents[1] / "benches" / "model"
KIT = "ihp-sg13g2"

# ring table: temperatures, points a ring, margin on the cores' current span
RING_TEMPS = (-40.0, 15.0, 70.0, 125.0)
RING_POINTS = 3
RING_MARGIN = 0.02
RING_SKIP = 0.1e-6

# every dc walk starts past the hot end, where the operating point converges; a mismatch
# sample whose first point fails at one start is tried at the next
WALK_STARTS = (130.0, 127.0, 135.0, 140.0)

NOISE_LOW_HZ = 10.0
NOISE_LOWEST_HZ = 1e-3
HOT_C = 125.0

# a resistor whose .noise gives less than this share of 4kTR is taken as silent; the
# resistor types of the cores, as resistor_noise.sp names them
THERMAL_SHARE = 0.9
RESISTORS = ("high", "sil")


@dataclass
class Setting:
    header: Path
    netlist: Path
    folder: Path
    temp: float
    vdd: float
    jobs: int = 3


class Runner:
    """ngspice runs of the model's decks, each in a folder of its own under one work folder."""

    def __init__(self, setting):
        self.setting = setting
        self.work = setting.folder / "model"
        if self.work.exists():
            shutil.rmtree(self.work)
        self.work.mkdir(parents=True)
        for path in (setting.header, setting.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: no such file")
        netlist = setting.netlist.read_text()
        probed, self.probe_counts = probe_core(netlist)
        rings, self.ring_counts = rings_only(probed)
        (self.work / "header.spice").write_text(setting.header.read_text())
        (self.work / "netlist.spice").write_text(netlist)
        (self.work / "probed.spice").write_text(probed)
        (self.work / "rings.spice").write_text(rings)
        self.environ = dict(os.environ, PDK=KIT, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
        spiceinit = Path(self.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise ModelError(f"{spiceinit}: no such file, the {KIT} kit is needed")
        self.spiceinit = spiceinit.read_text()

    def run(self, name, deck, params=None, outputs=(), files=None):
        folder = self.work / name
        if not folder.is_dir():
            folder.mkdir()
            (folder / ".spiceinit").write_text(self.spiceinit)
            for shared in ("header.spice", "netlist.spice", "probed.spice", "rings.spice"):
                (folder / shared).symlink_to(self.work / shared)
            shutil.copy(DECKS / deck, folder / deck)
        if params is not None:
            (folder / f"{Path(deck).stem}.spice").write_text(
                ".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()) + "\n"
            )
        for file_name, text in (files or {}).items():
            (folder / file_name).write_text(text)
        log = folder / f"{Path(deck).stem}.log"
        offset = log.stat().st_size if log.exists() else 0
        with log.open("a") as stream:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=self.environ,
                                    stdout=stream, stderr=subprocess.STDOUT).returncode
        with log.open("rb") as stream:
            stream.seek(offset)
            text = stream.read().decode(errors="replace")
        errors = [line.strip() for line in text.splitlines() if re.match(r"\s*Error\b", line)]
        if status != 0 or errors:
            detail = errors[0] if errors else f"exit status {status}"
            raise ModelError(f"{deck} in {folder}: {detail}")
        for output in outputs:
            if not (folder / output).is_file():
                raise ModelError(f"{deck} in {folder}: wrote no {output}")
        return folder


def read_columns(path, count):
    """A wrdata file of `count` vectors: the scale, then each vector after its own copy of the scale."""
    try:
        text = Path(path).read_text()
        if not text.strip():
            raise ValueError("empty file")
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot be read ({error})") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise ModelError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def core_currents(folder):
    temps, (ptat, const) = read_columns(folder / "core_dc.txt", 2)
    inside = (temps >= RANGE_C[0] - 1e-6) & (temps <= RANGE_C[1] + 1e-6)
    order = np.argsort(temps[inside])
    return CoreCurrents(temps[inside][order], ptat[inside][order], const[inside][order])


def pair_shares(folder, temp=HOT_C):
    """Bulk current of each pair device as a share of its core's diode branch."""
    temps, columns = read_columns(folder / "pair_dc.txt", 6)
    index = int(np.argmin(np.abs(temps - temp)))
    if abs(temps[index] - temp) > 1e-6:
        raise ModelError(f"pair_dc.txt holds no point at {temp:g} C")
    shares = {}
    for k, core in enumerate(CORES):
        branch, bulk1, bulk2 = (column[index] for column in columns[3 * k : 3 * k + 3])
        if not branch > 0:
            raise ModelError(f"{core.name} core diode branch carries {branch:.3g} A at {temp:g} C")
        shares[f"bulk_share_{core.name}_pair1_pct"] = 100 * bulk1 / branch
        shares[f"bulk_share_{core.name}_pair2_pct"] = 100 * bulk2 / branch
    return shares


def spectrum(path):
    freqs, (density,) = read_columns(path, 1)
    return Spectrum(freqs, density)


def ring_grid(currents, points=RING_POINTS, margin=RING_MARGIN):
    """Input currents of a ring table: the span the core reaches, widened by the margin, in equal ratios."""
    low, high = float(np.min(currents)) * (1 - margin), float(np.max(currents)) * (1 + margin)
    return np.geomspace(low, high, points)


def initial_conditions(raw, directive=".ic", temp=None):
    """.ic (or .nodeset) lines that put every circuit node at the last point of a dc sweep, or at `temp`."""
    try:
        sweep = read_raw(raw, scale="temp-sweep")
    except WaveformError as error:
        raise ModelError(str(error)) from None
    index = -1
    if temp is not None:
        index = int(np.argmin(np.abs(sweep.time - temp)))
        if abs(sweep.time[index] - temp) > 1e-6:
            raise ModelError(f"{raw}: no point at {temp:g} C")
    lines = [f"{directive} {name}={vector[index]:.9g}" for name, vector in sweep.vectors.items()
             if name.startswith("v(") and "#" not in name]
    if not lines:
        raise ModelError(f"{raw}: no node voltages")
    return "\n".join(lines) + "\n"


def walked(run, what):
    """The first of the walk starts at which run(start) succeeds."""
    errors = []
    for start in WALK_STARTS:
        try:
            return run(start)
        except ModelError as error:
            errors.append(f"{start:g} C: {error}")
    raise ModelError(f"{what} failed from every start of its dc walk; " + "; ".join(errors))


def from_dc_walk(runner, name, deck, params, stem):
    """Two passes of a deck: a dc walk down to the point's temperature, then a transient from its nodes."""
    walked(lambda start: runner.run(name, deck, {**params, f"{stem}_pass": 0, "walk_start": start},
                                    (f"{stem}_dc.raw",), {f"{stem}_ic.spice": ""}), f"{deck} {name}")
    folder = runner.work / name
    return runner.run(name, deck, {**params, f"{stem}_pass": 1, "walk_start": WALK_STARTS[0]}, (f"{stem}.raw",),
                      {f"{stem}_ic.spice": initial_conditions(folder / f"{stem}_dc.raw")})


def ring_point(runner, name, params):
    return from_dc_walk(runner, name, "ring_point.sp", params, "ring")


def ring_tables(runner, cores, temps=RING_TEMPS, points=RING_POINTS):
    grids = {"ptat": ring_grid(cores.ptat, points), "ref": ring_grid(cores.const, points)}
    jobs = []
    for temp in temps:
        for k in range(points):
            params = {"ring_temp": temp, "ring_ptat_current": grids["ptat"][k], "ring_ref_current": grids["ref"][k]}
            jobs.append((f"ring_{temp:g}_{k}", params))
    with ThreadPoolExecutor(max_workers=runner.setting.jobs) as pool:
        folders = list(pool.map(lambda job: ring_point(runner, *job), jobs))

    frequencies = {"ptat": {}, "ref": {}}
    for (name, params), folder in zip(jobs, folders):
        try:
            pair = read_pair(folder / "ring.raw", "clk_ptat", "clk_ref", RING_SKIP)
        except (MeasureError, WaveformError) as error:
            raise ModelError(f"ring point {name}: {error}") from None
        frequencies["ptat"].setdefault(params["ring_temp"], []).append(pair.f_ptat)
        frequencies["ref"].setdefault(params["ring_temp"], []).append(pair.f_ref)
    return (
        RingTable("ptat", [RingRow(temp, grids["ptat"], values) for temp, values in frequencies["ptat"].items()]),
        RingTable("ref", [RingRow(temp, grids["ref"], values) for temp, values in frequencies["ref"].items()]),
    )


def resistor_check(folder, temp):
    """Measured noise of each resistor against 4kTR at its measured value."""
    boltzmann = 1.380649e-23
    log = (folder / "resistor_noise.log").read_text()
    shares = {}
    for name in RESISTORS:
        match = re.search(rf"^r_{name} = ([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise ModelError(f"resistor_noise.sp printed no r_{name}")
        resistance = float(match.group(1))
        freqs, (density,) = read_columns(folder / f"noise_{name}.txt", 1)
        thermal = np.sqrt(4 * boltzmann * (temp + 273.15) * resistance)
        shares[f"r{name}_thermal_share"] = float(density.min() / thermal)
    silent = [name for name, share in shares.items() if share < THERMAL_SHARE]
    if silent:
        raise ModelError(f"resistors without thermal noise in .noise: {', '.join(silent)}")
    return shares


def noise_operating_point(folder, cores, temp, tolerance=0.01):
    """The output currents at the noise run's operating point, which must match the dc sweep."""
    log = (folder / "core_noise.log").read_text(errors="replace")
    expected = dict(zip(("op_ptat", "op_const"), (value[0] for value in cores.at([temp]))))
    for name, current in expected.items():
        match = re.search(rf"^{name} = ([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise ModelError(f"core_noise.sp printed no {name}")
        value = float(match.group(1))
        if not abs(value / current - 1) <= tolerance:
            raise ModelError(
                f"noise run at {temp:g} C: {name} is {value * 1e6:.4f} uA against {current * 1e6:.4f} uA "
                f"in the dc sweep, so it is not the operating point of the sweep"
            )


def noise_run(runner, nodes):
    """.noise of both cores. An operating point that fails from scratch is tried again from the dc sweep's
    nodes; each way failed for some samples where the other converged."""
    outputs = ("noise_ptat.txt", "noise_const.txt")
    try:
        return runner.run("core_noise", "core_noise.sp", None, outputs, {"noise_ic.spice": ""})
    except ModelError as fresh:
        try:
            return runner.run("core_noise", "core_noise.sp", None, outputs, {"noise_ic.spice": nodes})
        except ModelError as seeded:
            raise ModelError(f"{fresh}; again from the dc sweep's nodes: {seeded}") from None


def build_model(setting, runner=None):
    runner = Runner(setting) if runner is None else runner
    with ThreadPoolExecutor(max_workers=setting.jobs) as pool:
        resistors = pool.submit(runner.run, "resistor_noise", "resistor_noise.sp", None,
                                tuple(f"noise_{name}.txt" for name in RESISTORS))
        dc = walked(lambda start: runner.run("core_dc", "core_dc.sp", {"walk_start": start},
                                             ("core_dc.txt", "pair_dc.txt", "core_dc.raw")), "core_dc.sp")
        nodes = initial_conditions(dc / "core_dc.raw", ".nodeset", setting.temp)
        noise = pool.submit(noise_run, runner, nodes)
        noise, resistors = noise.result(), resistors.result()
    cores = core_currents(dc)
    noise_operating_point(noise, cores, setting.temp)
    ptat_ring, ref_ring = ring_tables(runner, cores)
    sensor = Sensor(cores, ptat_ring, ref_ring)
    return sensor, {
        "shares": pair_shares(dc),
        "resistors": resistor_check(resistors, setting.temp),
        "noise": (spectrum(noise / "noise_ptat.txt"), spectrum(noise / "noise_const.txt")),
        "runner": runner,
    }


def model_figures(setting):
    sensor, extra = build_model(setting)
    trim = two_point_trim(sensor)
    error, error_temp = trim.worst
    ptat_noise, const_noise = extra["noise"]
    noise = conversion_noise(sensor, setting.temp, ptat_noise, const_noise, trim.slope_c, NOISE_LOW_HZ)
    noise_long = conversion_noise(sensor, setting.temp, ptat_noise, const_noise, trim.slope_c, NOISE_LOWEST_HZ)
    rise, rise_temp = least_rise_lsb(sensor)
    i_ptat, i_const = sensor.cores.at([setting.temp])
    figures = [
        ("trim_error_c", abs(error)),
        ("trim_error_at_c", error_temp),
        ("trim_error_cores_c", abs(trim.cores_worst[0])),
        ("trim_error_rings_c", abs(trim.rings_worst[0])),
        ("noise_c_rms", noise.total_c),
        ("noise_quantization_c_rms", noise.quantization_c),
        ("noise_current_c_rms", noise.current_c),
        ("noise_c_rms_from_millihertz_estimate", noise_long.total_c),
        ("min_rise_lsb", rise),
        ("min_rise_at_c", rise_temp),
        ("slope_c_per_ratio", trim.slope_c),
        ("window_us", noise.window * 1e6),
        ("i_ptat_ua", i_ptat[0] * 1e6),
        ("i_const_ua", i_const[0] * 1e6),
    ]
    figures += sorted(extra["shares"].items())
    figures += sorted(extra["resistors"].items())
    write_sweep(setting.folder / "model_sweep.txt", sensor, trim)
    return figures


def write_sweep(path, sensor, trim):
    f_ptat, f_ref = sensor.frequencies(trim.temps)
    i_ptat, i_const = sensor.cores.at(trim.temps)
    lines = [f"{'temp_c':>7} {'ratio':>10} {'error_c':>8} {'cores_c':>8} {'rings_c':>8} "
             f"{'i_ptat_ua':>9} {'i_const_ua':>10} {'f_ptat_mhz':>10} {'f_ref_mhz':>9}"]
    for row in zip(trim.temps, trim.ratio, trim.errors, trim.cores_errors, trim.rings_errors, i_ptat, i_const, f_ptat, f_ref):
        temp, ratio, error, cores, rings, ip, ic, fp, fr = row
        lines.append(f"{temp:7.1f} {ratio:10.6f} {error:+8.3f} {cores:+8.3f} {rings:+8.3f} "
                     f"{ip * 1e6:9.4f} {ic * 1e6:10.4f} {fp / 1e6:10.4f} {fr / 1e6:9.4f}")
    path.write_text("\n".join(lines) + "\n")


# whole-circuit runs are read over a window that starts once the rings have settled from their kick;
# the agreement bench's are away from the ring table's temperatures
AGREEMENT_TEMPS = (-25.0, 45.0, 100.0)
CIRCUIT_SKIP = 0.35e-6
CIRCUIT_WINDOW = 1e-6


def circuit_ratio(runner, name, temp, vdd, window=CIRCUIT_WINDOW, ripple=None, skip=CIRCUIT_SKIP):
    """Ring ratio of the whole analog circuit, started from its dc walk, over `window` after `skip`.
    A ripple amplitude, zero too, puts the ripple source in series with the supply."""
    params = {"circuit_temp": temp, "circuit_vdd": vdd, "circuit_stop": skip + window,
              "ripple_edges": int(ripple is not None), "ripple_v": ripple or 0.0}
    folder = from_dc_walk(runner, name, "circuit.sp", params, "circuit")
    try:
        return read_pair(folder / "circuit.raw", "clk_ptat", "clk_ref", skip).ratio
    except (MeasureError, WaveformError) as error:
        raise ModelError(f"whole circuit {name}: {error}") from None


def agreement_figures(setting, temps=AGREEMENT_TEMPS):
    runner = Runner(setting)
    # the circuits take one pool of jobs and the block runs another, side by side
    with ThreadPoolExecutor(max_workers=setting.jobs) as pool:
        transistors = [pool.submit(circuit_ratio, runner, f"circuit_{temp:g}", temp, setting.vdd) for temp in temps]
        sensor, _ = build_model(setting, runner)
        transistors = np.array([future.result() for future in transistors])
    trim = two_point_trim(sensor)
    models = sensor.ratio(temps)
    errors = (models - transistors) * trim.slope_c
    figures = [("ratio_error_c", float(np.max(np.abs(errors))))]
    for temp, model, transistor, error in zip(temps, models, transistors, errors):
        label = f"{temp:g}".replace("-", "minus")
        figures += [(f"ratio_model_{label}c", model), (f"ratio_transistor_{label}c", transistor),
                    (f"ratio_error_{label}c", error)]
    return figures
