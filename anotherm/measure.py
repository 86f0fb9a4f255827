from dataclasses import dataclass

import numpy as np

from .waveform import read_raw


class MeasureError(Exception):
    pass


CODE_WIDTH = 14
VDD = 1.2


def rising_edges(time, v, threshold, hysteresis=None):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or time.shape != v.shape:
        raise ValueError(f"time and signal differ in shape ({time.shape} and {v.shape})")
    if v.size < 2:
        return np.empty(0)
    if hysteresis is None:
        hysteresis = 0.05 * (v.max() - v.min())
    if hysteresis < 0:
        raise ValueError(f"hysteresis must not be negative, got {hysteresis}")

    # a sample below threshold - hysteresis arms the detector and the next
    # sample at or above threshold fires it, so every sample between the two
    # lies below threshold and the crossing is interpolated on the last step
    low = v < threshold - hysteresis
    high = v >= threshold
    events = np.flatnonzero(low | high)
    kinds = high[events]
    after = events[1:][~kinds[:-1] & kinds[1:]]
    before = after - 1
    step = (threshold - v[before]) / (v[after] - v[before])
    return time[before] + step * (time[after] - time[before])


def falling_edges(time, v, threshold, hysteresis=None):
    return rising_edges(time, -np.asarray(v, dtype=float), -threshold, hysteresis)


def edge_count(edges, t0, t1):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError(f"edge train has {edges.size} edges, at least 2 are needed")
    if not t0 < t1:
        raise MeasureError(f"empty interval [{t0:.9g}, {t1:.9g}] s")
    if t0 < edges[0] or t1 > edges[-1]:
        raise MeasureError(
            f"interval [{t0:.9g}, {t1:.9g}] s is not inside the edge train [{edges[0]:.9g}, {edges[-1]:.9g}] s"
        )
    index = np.arange(edges.size, dtype=float)
    return float(np.interp(t1, edges, index) - np.interp(t0, edges, index))


def frequency_ratio(ptat_edges, ref_edges, t0, t1):
    counts = []
    for ring, edges in (("ptat", ptat_edges), ("reference", ref_edges)):
        edges = np.asarray(edges, dtype=float)
        inside = np.count_nonzero((edges >= t0) & (edges <= t1))
        if inside < 2:
            raise MeasureError(f"{ring} ring has {inside} rising edges in [{t0:.9g}, {t1:.9g}] s, at least 2 are needed")
        try:
            counts.append(edge_count(edges, t0, t1))
        except MeasureError as error:
            raise MeasureError(f"{ring} ring: {error}") from None
    return counts[0] / counts[1]


def ring_edges(time, v, t0, t1):
    span = (time >= t0) & (time <= t1)
    if not span.any():
        raise MeasureError(f"no samples in [{t0:.9g}, {t1:.9g}] s")
    low = v[span].min()
    high = v[span].max()
    return rising_edges(time, v, 0.5 * (low + high), 0.05 * (high - low))


@dataclass
class PairReading:
    ratio: float
    f_ptat: float
    f_ref: float
    t0: float
    t1: float


def pair_ratio(time, ptat, ref, skip=0.0):
    time = np.asarray(time, dtype=float)
    start = time[0] + skip
    if skip < 0:
        raise MeasureError(f"skip must not be negative, got {skip:.9g} s")
    if start >= time[-1]:
        raise MeasureError(f"skip of {skip:.9g} s leaves nothing of the {time[-1] - time[0]:.9g} s trace")

    ptat_edges = ring_edges(time, np.asarray(ptat, dtype=float), start, time[-1])
    ref_edges = ring_edges(time, np.asarray(ref, dtype=float), start, time[-1])
    ptat_edges = ptat_edges[ptat_edges >= start]
    ref_edges = ref_edges[ref_edges >= start]
    if ptat_edges.size < 2:
        raise MeasureError(f"ptat ring has {ptat_edges.size} rising edges after {start:.9g} s, at least 2 are needed")

    # whole reference periods inside the ptat train, so only the ptat count is interpolated
    usable = ref_edges[(ref_edges >= ptat_edges[0]) & (ref_edges <= ptat_edges[-1])]
    if usable.size < 2:
        raise MeasureError(
            f"reference ring has {usable.size} rising edges inside the ptat edge train after {start:.9g} s, "
            "at least 2 are needed"
        )
    t0, t1 = usable[0], usable[-1]
    ratio = frequency_ratio(ptat_edges, ref_edges, t0, t1)
    f_ref = (usable.size - 1) / (t1 - t0)
    return PairReading(ratio=ratio, f_ptat=ratio * f_ref, f_ref=f_ref, t0=t0, t1=t1)


def read_pair(path, ptat, ref, skip=0.0):
    wave = read_raw(path, [ptat, ref])
    try:
        return pair_ratio(wave.time, wave[ptat], wave[ref], skip)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


@dataclass
class Conversion:
    code: int
    expected: float
    ratio: float
    error_lsb: float
    t_open: float
    t_close: float
    t_sample: float


def code_bit_name(wave, prefix, bit):
    for name in (f"{prefix}{bit}", f"{prefix}{bit})"):
        key = wave.find(name)
        if key is not None:
            return key
    raise MeasureError(f"no vector for code bit {bit} (tried '{prefix}{bit}')")


def conversion(wave, bits, ptat, ref, window, done, code_prefix, code_width=CODE_WIDTH, vdd=VDD):
    if bits < 1:
        raise MeasureError(f"window exponent must be at least 1, got {bits}")
    time = wave.time
    half = 0.5 * vdd
    hysteresis = 0.05 * vdd

    # last complete window
    opens = rising_edges(time, wave[window], half, hysteresis)
    closes = falling_edges(time, wave[window], half, hysteresis)
    if opens.size == 0:
        raise MeasureError(f"window '{window}' never opens")
    if not np.any(closes > opens[0]):
        raise MeasureError(f"window '{window}' opens at {opens[0]:.9g} s and never closes")
    t_close = closes[-1]
    t_open = opens[opens < t_close][-1]

    # rings over the window
    ptat_edges = ring_edges(time, wave[ptat], t_open, t_close)
    ref_edges = ring_edges(time, wave[ref], t_open, t_close)
    ratio = frequency_ratio(ptat_edges, ref_edges, t_open, t_close)
    ref_cycles = edge_count(ref_edges, t_open, t_close)
    if abs(ref_cycles - 2**bits) > 0.5:
        raise MeasureError(
            f"window [{t_open:.9g}, {t_close:.9g}] s spans {ref_cycles:.3f} reference cycles, not 2^{bits} = {2**bits}"
        )

    # done after the window
    rises = rising_edges(time, wave[done], half, hysteresis)
    rises = rises[rises > t_open]
    if rises.size == 0:
        raise MeasureError(f"done '{done}' never rises after the window opens at {t_open:.9g} s")
    t_done = rises[0]
    ref_period = (t_close - t_open) / ref_cycles
    if t_done < t_close - 0.5 * ref_period:
        raise MeasureError(f"done rises at {t_done:.9g} s while the window is open until {t_close:.9g} s")

    # bits are sampled halfway through the done pulse, or halfway to the end of the trace
    falls = falling_edges(time, wave[done], half, hysteresis)
    falls = falls[falls > t_done]
    t_end = falls[0] if falls.size else time[-1]
    t_sample = 0.5 * (t_done + t_end)

    code = 0
    for bit in range(code_width):
        name = code_bit_name(wave, code_prefix, bit)
        level = float(np.interp(t_sample, time, wave[name]))
        if level >= 0.7 * vdd:
            code |= 1 << bit
        elif level > 0.3 * vdd:
            raise MeasureError(f"code bit '{name}' is at {level:.4g} V at {t_sample:.9g} s, neither low nor high")

    expected = 2**bits * ratio
    return Conversion(
        code=code,
        expected=expected,
        ratio=ratio,
        error_lsb=abs(code - expected),
        t_open=t_open,
        t_close=t_close,
        t_sample=t_sample,
    )


def check_conversion(path, bits, ptat, ref, window, done, code_prefix, code_width=CODE_WIDTH, vdd=VDD):
    wave = read_raw(path)
    try:
        return conversion(wave, bits, ptat, ref, window, done, code_prefix, code_width, vdd)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
