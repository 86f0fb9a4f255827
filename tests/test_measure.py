from pathlib import Path

import numpy as np
import pytest

from anotherm.cli import main
from anotherm.measure import (
    MeasureError,
    check_conversion,
    edge_count,
    falling_edges,
    frequency_ratio,
    pair_ratio,
    rising_edges,
)
from anotherm.waveform import write_raw

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
F_PTAT = 45e6
F_REF = 20.5e6
VDD = 1.2


def grid(t_end, step, seed=1):
    # uneven steps, as a transient solver takes them
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(1.2 * t_end / step) + 10))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= t_end]


def sine_ring(time, frequency, phase=0.0):
    return 0.5 * VDD * (1 + np.sin(2 * np.pi * frequency * time + phase))


def logic(time, rises, falls=(), edge=0.2e-9):
    # 0 to vdd ramps of width edge, centred on each listed time
    level = np.zeros_like(time)
    for moment in rises:
        level += np.clip((time - moment) / edge + 0.5, 0.0, 1.0)
    for moment in falls:
        level -= np.clip((time - moment) / edge + 0.5, 0.0, 1.0)
    return VDD * level


def square_ring(time, frequency, first, duty=0.5, edge=0.5e-9):
    period = 1 / frequency
    count = int((time[-1] - first) / period) + 2
    rises = first + period * np.arange(count)
    return logic(time, rises, rises + duty * period, edge), rises[rises < time[-1]]


def test_rising_edges_at_known_times():
    time = grid(1e-6, 0.1e-9)
    v, rises = square_ring(time, F_REF, 7.3e-9, duty=0.3)
    edges = rising_edges(time, v, 0.5 * VDD)
    np.testing.assert_allclose(edges, rises[rises < time[-1] - 1e-9], rtol=0, atol=1e-15)

    falls = rises + 0.3 / F_REF
    edges = falling_edges(time, v, 0.5 * VDD)
    np.testing.assert_allclose(edges, falls[falls < time[-1] - 1e-9], rtol=0, atol=1e-15)


def test_sine_edges_at_upward_zero_crossings():
    time = grid(0.5e-6, 0.05e-9)
    edges = rising_edges(time, sine_ring(time, F_PTAT, phase=0.4), 0.5 * VDD)
    expected = (np.arange(1, edges.size + 1) - 0.4 / (2 * np.pi)) / F_PTAT
    np.testing.assert_allclose(edges, expected, rtol=0, atol=1e-14)


def test_hysteresis_rejects_noise_at_threshold():
    rng = np.random.default_rng(7)
    time = np.linspace(0.0, 1e-6, 200001)
    v, rises = square_ring(time, F_REF, 10e-9, edge=10e-9)
    noisy = v + 0.01 * VDD * rng.uniform(-1.0, 1.0, time.size)

    assert rising_edges(time, noisy, 0.5 * VDD).size == rises.size
    assert rising_edges(time, noisy, 0.5 * VDD, hysteresis=0.0).size > 2 * rises.size
    with pytest.raises(ValueError):
        rising_edges(time, noisy, 0.5 * VDD, hysteresis=-0.1)


def test_edge_count_interpolates_both_ends():
    period = 1 / F_REF
    edges = 3e-9 + period * np.arange(40)
    assert edge_count(edges, 10e-9, 10e-9 + 16 * period) == pytest.approx(16, rel=1e-12)
    assert edge_count(edges, edges[2] + 0.25 * period, edges[5] + 0.75 * period) == pytest.approx(3.5, rel=1e-12)

    with pytest.raises(MeasureError, match="not inside the edge train"):
        edge_count(edges, 1e-9, 20e-9)
    with pytest.raises(MeasureError, match="not inside the edge train"):
        edge_count(edges, 10e-9, edges[-1] + 1e-12)
    with pytest.raises(MeasureError, match="empty interval"):
        edge_count(edges, 20e-9, 10e-9)


def test_ratio_of_synthetic_rings():
    time = grid(2e-6, 0.05e-9)
    ptat = rising_edges(time, sine_ring(time, F_PTAT, phase=1.0), 0.5 * VDD)
    ref = rising_edges(time, square_ring(time, F_REF, 4.1e-9)[0], 0.5 * VDD)
    t0, t1 = 0.1234e-6, 1.8765e-6

    assert frequency_ratio(ptat, ref, t0, t1) == pytest.approx(F_PTAT / F_REF, rel=1e-6)
    assert frequency_ratio(ref, ptat, t0, t1) == pytest.approx(F_REF / F_PTAT, rel=1e-6)


def test_ratio_needs_two_edges_inside():
    period = 1 / F_REF
    ref = period * np.arange(10)
    ptat = 0.5 * period * np.arange(20)
    with pytest.raises(MeasureError, match="reference ring has 1 rising edges"):
        frequency_ratio(ptat, ref, 0.9 * period, 1.9 * period)
    with pytest.raises(MeasureError, match="ptat ring: interval"):
        frequency_ratio(ptat, ref, 2 * period, 9.9 * period)


def test_pair_ratio_skips_settling():
    time = grid(3e-6, 0.05e-9)
    settled = time >= 0.5e-6
    ptat = np.where(settled, sine_ring(time, F_PTAT), sine_ring(time, 0.7 * F_PTAT))
    ref, ref_rises = square_ring(time, F_REF, 2e-9)

    reading = pair_ratio(time, ptat, ref, skip=0.6e-6)
    assert np.min(np.abs(ref_rises - reading.t0)) < 1e-15
    assert reading.ratio == pytest.approx(F_PTAT / F_REF, rel=1e-6)
    assert reading.f_ptat == pytest.approx(F_PTAT, rel=1e-6)
    assert reading.f_ref == pytest.approx(F_REF, rel=1e-6)
    assert reading.t0 >= 0.6e-6

    assert pair_ratio(time, ptat, ref).ratio < 0.99 * F_PTAT / F_REF
    swapped = pair_ratio(time, ref, ptat, skip=0.6e-6)
    assert swapped.ratio == pytest.approx(F_REF / F_PTAT, rel=1e-6)
    with pytest.raises(MeasureError, match="leaves nothing"):
        pair_ratio(time, ptat, ref, skip=3e-6)


def test_ratio_command_on_ngspice_file(capsys):
    assert main(["ratio", str(CASES / "ring_pair.bin"), "--ptat", "V(PTAT)", "--ref", "v(ref)"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["ratio", "f_ptat_hz", "f_ref_hz"]
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures["ratio"] == pytest.approx(48.7805 / 22.2222, rel=1e-9)
    assert figures["f_ptat_hz"] == pytest.approx(1 / 22.2222e-9, rel=1e-9)
    assert figures["f_ref_hz"] == pytest.approx(1 / 48.7805e-9, rel=1e-9)


def test_ratio_command_refuses_flat_ring(tmp_path, capsys):
    path = tmp_path / "flat.raw"
    time = grid(1e-6, 0.1e-9)
    write_raw(path, time, {"v(ptat)": sine_ring(time, F_PTAT), "v(ref)": np.full(time.size, 0.6)})
    assert main(["ratio", str(path), "--ptat", "v(ptat)", "--ref", "v(ref)"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "reference ring has 0 rising edges" in err


BITS = 4
EXPECTED = 2**BITS * F_PTAT / F_REF


def whole_circuit(path, code=round(EXPECTED), window_opens=(3,), window_closes=None, done=True, bit_levels=None):
    # the window opens 0.2 ns after a reference edge and closes 2^N edges later
    time = grid(2.2e-6, 0.04e-9)
    ref, ref_rises = square_ring(time, F_REF, 5e-9)
    if window_closes is None:
        window_closes = [start + 2**BITS for start in window_opens]
    opens = ref_rises[list(window_opens)] + 0.2e-9
    closes = ref_rises[list(window_closes)] + 0.2e-9
    done_at = (closes[-1] if len(closes) else opens[-1]) + 1 / F_REF

    vectors = {
        "v(xdut.ptat)": sine_ring(time, F_PTAT, phase=2.0),
        "v(xdut.ref)": ref,
        "v(xdut.window)": logic(time, opens, closes),
        "v(xdut.done)": logic(time, [done_at] if done else []),
    }
    for bit in range(14):
        high = logic(time, [done_at]) if (code >> bit) & 1 else np.zeros(time.size)
        if bit_levels and bit in bit_levels:
            high = np.where(time > done_at, bit_levels[bit], high)
        vectors[f"v(xdut.code{bit})"] = high
    write_raw(path, time, vectors)
    return path


def convert(path, ptat="v(xdut.ptat)", ref="v(xdut.ref)"):
    return check_conversion(path, BITS, ptat, ref, "v(xdut.window)", "v(xdut.done)", "v(xdut.code")


def test_conversion_of_synthetic_run(tmp_path):
    result = convert(whole_circuit(tmp_path / "run.raw"))
    assert result.code == 35
    assert result.expected == pytest.approx(EXPECTED, rel=1e-6)
    assert result.ratio == pytest.approx(F_PTAT / F_REF, rel=1e-6)
    assert result.error_lsb == pytest.approx(EXPECTED - 35, rel=1e-5)

    wrong = convert(whole_circuit(tmp_path / "wrong.raw", code=17))
    assert wrong.error_lsb == pytest.approx(EXPECTED - 17, rel=1e-6)


def test_conversion_uses_last_complete_window(tmp_path):
    path = whole_circuit(tmp_path / "run.raw", window_opens=(3, 21, 40), window_closes=(19, 37))
    result = convert(path)
    assert result.t_open == pytest.approx(5e-9 + 21 / F_REF + 0.2e-9, abs=1e-13)
    assert result.t_close == pytest.approx(5e-9 + 37 / F_REF + 0.2e-9, abs=1e-13)
    assert result.code == 35


def test_conversion_sees_swapped_rings(tmp_path):
    path = whole_circuit(tmp_path / "run.raw")
    with pytest.raises(MeasureError, match="reference cycles, not 2\\^4 = 16"):
        convert(path, ptat="v(xdut.ref)", ref="v(xdut.ptat)")


@pytest.mark.parametrize(
    "options, message",
    [
        ({"done": False}, "never rises after the window opens"),
        ({"window_closes": ()}, "never closes"),
        ({"bit_levels": {5: 0.6}}, "code bit 'v(xdut.code5)' is at 0.6 V"),
        ({"window_opens": (3,), "window_closes": (18,)}, "spans 15.000 reference cycles"),
    ],
    ids=["no-done", "open-window", "mid-level-bit", "short-window"],
)
def test_conversion_faults(tmp_path, capsys, options, message):
    path = whole_circuit(tmp_path / "run.raw", **options)
    with pytest.raises(MeasureError, match=message.replace("(", r"\(").replace(")", r"\)")):
        convert(path)

    argv = ["conversion", str(path), "--bits", "4", "--ptat", "v(xdut.ptat)", "--ref", "v(xdut.ref)"]
    argv += ["--window", "v(xdut.window)", "--done", "v(xdut.done)", "--code-prefix", "v(xdut.code"]
    assert main(argv) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and message in err


def test_conversion_command(tmp_path, capsys):
    path = whole_circuit(tmp_path / "run.raw")
    argv = ["conversion", str(path), "--bits", "4", "--ptat", "V(XDUT.PTAT)", "--ref", "v(xdut.ref)"]
    argv += ["--window", "xdut.window", "--done", "v(xdut.done)", "--code-prefix", "xdut.code"]
    assert main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["code", "expected_code", "ratio", "code_error_lsb"]
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures["code"] == 35
    assert figures["expected_code"] == pytest.approx(EXPECTED, rel=1e-6)
    assert figures["code_error_lsb"] == pytest.approx(EXPECTED - 35, rel=1e-5)
