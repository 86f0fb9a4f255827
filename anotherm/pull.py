from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, ring_edges
from .waveform import read_raw

HARMONICS = 2


@dataclass
class Pull:
    f_quiet: float
    f_rippled: float
    ratio: int
    turns: float
    mean: float
    lock: float


def cycle_edges(time, v, start):
    edges = ring_edges(time, v, start, time[-1])
    return edges[edges >= start]


def phase_response(rippled, quiet, period, harmonics=HARMONICS):
    # each cycle of the rippled ring against the same cycle of the quiet ring, so that the
    # settling common to both copies drops out; the phase is that of the ripple at the cycle start
    count = min(rippled.size, quiet.size) - 1
    if count < 4 * harmonics + 2:
        raise MeasureError(f"{count} cycles in both copies, at least {4 * harmonics + 2} are needed")
    change = np.diff(quiet[: count + 1]) / np.diff(rippled[: count + 1]) - 1
    cycles = rippled[: count + 1] / period
    ratio = int(round(np.mean(np.diff(cycles))))
    if ratio < 1:
        raise MeasureError(f"ring runs faster than the ripple ({np.mean(np.diff(cycles)):.3g} ripple periods a cycle)")
    phase = cycles[:count] - ratio * np.arange(count)
    turns = abs(phase[-1] - phase[0])
    if turns < 1:
        raise MeasureError(f"ripple phase turns {turns:.2f} times in the window, at least once is needed")

    # fitted curve of the frequency change against ripple phase; locking holds while the
    # ring's own detuning lies inside the span of this curve
    angle = 2 * np.pi * phase
    columns = [np.ones(count)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    fit = np.linalg.lstsq(np.column_stack(columns), change, rcond=None)[0]
    grid = 2 * np.pi * np.linspace(0, 1, 721)
    curve = fit[0] + sum(
        fit[2 * h - 1] * np.cos(h * grid) + fit[2 * h] * np.sin(h * grid) for h in range(1, harmonics + 1)
    )
    return ratio, turns, float(fit[0]), float(curve.max() - curve.min())


def ring_pull(time, rippled, quiet, period, skip):
    time = np.asarray(time, dtype=float)
    start = time[0] + skip
    if not start < time[-1]:
        raise MeasureError(f"skip of {skip:.9g} s leaves nothing of the trace")
    on = cycle_edges(time, np.asarray(rippled, dtype=float), start)
    off = cycle_edges(time, np.asarray(quiet, dtype=float), start)
    for name, edges in (("rippled", on), ("quiet", off)):
        if edges.size < 3:
            raise MeasureError(f"{name} ring has {edges.size} rising edges after {start:.9g} s")
    ratio, turns, mean, lock = phase_response(on, off, period)
    return Pull(
        f_quiet=(off.size - 1) / (off[-1] - off[0]),
        f_rippled=(on.size - 1) / (on[-1] - on[0]),
        ratio=ratio,
        turns=turns,
        mean=mean,
        lock=lock,
    )


def check_pull(path, rings, period, skip):
    wave = read_raw(path, [name for pair in rings.values() for name in pair])
    results = {}
    for ring, (rippled, quiet) in rings.items():
        try:
            results[ring] = ring_pull(wave.time, wave[rippled], wave[quiet], period, skip)
        except MeasureError as error:
            results[ring] = error
    return results
