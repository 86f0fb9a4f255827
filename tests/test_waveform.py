import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from anotherm.cli import main
from anotherm.waveform import WaveformError, read_raw, write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def header_field(path, key):
    for line in path.read_bytes().split(b"\n")[:4]:
        text = line.decode("latin-1")
        if text.startswith(key + ": "):
            return text[len(key) + 2:]
    raise AssertionError(f"{path} has no {key} line")


def synthetic(path, binary=True, points=200):
    time = np.linspace(0.0, 100e-9, points)
    write_raw(path, time, {"v(xdut.out)": np.sin(1e8 * time), "i(vdd)": -1e-6 * time / time[-1]}, binary=binary)
    return time


@pytest.mark.parametrize("name, binary", [("ring_pair.bin", True), ("ring_pair.txt", False)])
def test_writer_reproduces_ngspice_file(tmp_path, name, binary):
    real = CASES / name
    wave = read_raw(real)
    copy = tmp_path / name
    write_raw(
        copy,
        wave.time,
        wave.vectors,
        binary=binary,
        title=wave.title,
        date=header_field(real, "Date"),
        command=header_field(real, "Command"),
    )
    assert copy.read_bytes() == real.read_bytes()


def test_real_files_agree():
    binary = read_raw(CASES / "ring_pair.bin")
    ascii = read_raw(CASES / "ring_pair.txt")
    assert list(binary.vectors) == ["v(ptat)", "v(ref)"]
    assert binary.plotname == "Transient Analysis"
    assert binary.time[0] == 0.0
    assert binary.time[-1] == pytest.approx(140e-9, rel=1e-12)
    assert np.all(np.diff(binary.time) > 0)
    assert binary["v(ptat)"].max() == pytest.approx(1.2, rel=1e-12)
    np.testing.assert_allclose(ascii.time, binary.time, rtol=1e-14, atol=0)
    np.testing.assert_allclose(ascii["V(REF)"], binary["v(ref)"], rtol=1e-14, atol=1e-15)


def test_fresh_ngspice_run_matches_case(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "ring_pair.cir", tmp_path)
    run = subprocess.run(
        [ngspice, "-b", "ring_pair.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    assert run.returncode == 0, run.stderr
    for name in ("ring_pair.bin", "ring_pair.txt"):
        fresh = read_raw(tmp_path / name)
        kept = read_raw(CASES / name)
        np.testing.assert_array_equal(fresh.time, kept.time)
        np.testing.assert_array_equal(fresh["v(ptat)"], kept["v(ptat)"])


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip_and_names(tmp_path, binary):
    path = tmp_path / "wave.raw"
    time = synthetic(path, binary)
    wave = read_raw(path, ["V(XDUT.OUT)", "i(vdd)"])
    np.testing.assert_allclose(wave.time, time, rtol=1e-15)
    np.testing.assert_allclose(wave["v(xdut.out)"], np.sin(1e8 * time), rtol=1e-14, atol=1e-16)
    assert wave["xdut.out"] is wave["v(xdut.out)"]
    assert wave["I(VDD)"][-1] == pytest.approx(-1e-6)


def replace(path, old, new):
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))


def cut(path, size):
    path.write_bytes(path.read_bytes()[:-size])


def make_missing(path, binary):
    pass


def make_empty(path, binary):
    path.write_bytes(b"")


def make_truncated(path, binary):
    synthetic(path, binary)
    cut(path, 1000 if binary else 777)


def make_garbled_count(path, binary):
    synthetic(path, binary)
    replace(path, b"No. Points: 200", b"No. Points: many")


def make_garbled_start(path, binary):
    synthetic(path, binary)
    replace(path, b"Title:", b"\x00\x17\x93\xff")


def make_garbled_variable(path, binary):
    synthetic(path, binary)
    replace(path, b"\t1\tv(xdut.out)", b"\t7\tv(xdut.out)")


def make_garbled_marker(path, binary):
    synthetic(path, binary)
    replace(path, b"Binary:\n" if binary else b"Values:\n", b"Data:\n")


def make_truncated_header(path, binary):
    synthetic(path, binary)
    path.write_bytes(path.read_bytes()[:150])


def make_backwards(path, binary):
    time = np.linspace(0.0, 1e-9, 50)
    time[20], time[21] = time[21], time[20]
    write_raw(path, time, {"v(xdut.out)": np.zeros(50)}, binary=binary)


def make_nan(path, binary):
    values = np.zeros(50)
    values[33] = np.nan
    write_raw(path, np.linspace(0.0, 1e-9, 50), {"v(xdut.out)": values}, binary=binary)


def make_complex(path, binary):
    synthetic(path, binary)
    replace(path, b"Flags: real", b"Flags: complex")


def make_two_plots(path, binary):
    synthetic(path, binary)
    path.write_bytes(path.read_bytes() * 2)


def make_extra_points(path, binary):
    synthetic(path, binary)
    replace(path, b"No. Points: 200", b"No. Points: 199")


FAULTS = [
    (make_missing, "no such file"),
    (make_empty, "empty file"),
    (make_truncated, "truncated data"),
    (make_garbled_count, "garbled header"),
    (make_garbled_start, "not an ngspice raw file"),
    (make_garbled_variable, "garbled variable line"),
    (make_garbled_marker, "'Data:' where the Binary: or Values: line belongs"),
    (make_truncated_header, "truncated header"),
    (make_backwards, "non-monotonic time at point 21"),
    (make_nan, "holds NaN at point 33"),
    (make_complex, "complex data"),
    (make_two_plots, "more than one plot"),
    (make_extra_points, "past the last of 199 points"),
]


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
@pytest.mark.parametrize("make, message", FAULTS, ids=[make.__name__[5:] for make, _ in FAULTS])
def test_faulty_file_is_refused(tmp_path, capsys, make, message, binary):
    path = tmp_path / "fault.raw"
    make(path, binary)
    with pytest.raises(WaveformError) as caught:
        read_raw(path)
    assert str(path) in str(caught.value)
    assert message in str(caught.value)

    assert main(["ratio", str(path), "--ptat", "v(xdut.out)", "--ref", "v(xdut.out)"]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and message in err


def test_truncated_ascii_last_value(tmp_path):
    path = tmp_path / "cut.raw"
    synthetic(path, binary=False)
    cut(path, 5)
    with pytest.raises(WaveformError, match="truncated data, 199 of 200 points"):
        read_raw(path)


def test_unknown_vector(tmp_path):
    path = tmp_path / "wave.raw"
    synthetic(path)
    with pytest.raises(WaveformError, match=r"no vector 'v\(ptat\)' \(vectors: v\(xdut.out\), i\(vdd\)\)"):
        read_raw(path, ["v(xdut.out)", "v(ptat)"])


def test_command_line_exit_status(tmp_path):
    path = tmp_path / "fault.raw"
    make_truncated(path, True)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run(
        [sys.executable, "-m", "anotherm", "ratio", str(path), "--ptat", "v(xdut.out)", "--ref", "i(vdd)"],
        capture_output=True,
        text=True,
        env=env,
        timeout=60,
    )
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr == f"anotherm: error: {path}: truncated data, 158 of 200 points present\n"
