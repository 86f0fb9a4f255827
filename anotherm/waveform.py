from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

import numpy as np

MARKERS = ("Binary:", "Values:")


class WaveformError(Exception):
    pass


@dataclass
class Waveform:
    path: str
    title: str
    plotname: str
    time: np.ndarray
    vectors: dict

    @property
    def scale(self):
        return self.time

    def find(self, name):
        wanted = name.strip().lower()
        for key in self.vectors:
            if key.lower() == wanted:
                return key
        if "(" not in wanted:
            return self.find(f"v({wanted})")
        return None

    def __getitem__(self, name):
        key = self.find(name)
        if key is None:
            known = ", ".join(self.vectors) or "none"
            raise WaveformError(f"{self.path}: no vector '{name}' (vectors: {known})")
        return self.vectors[key]


def _fail(path, message):
    raise WaveformError(f"{path}: {message}")


def _next_line(path, data, offset):
    end = data.find(b"\n", offset)
    if end < 0:
        _fail(path, "truncated header, no Binary: or Values: line")
    return data[offset:end].decode("latin-1").rstrip("\r"), end + 1


def _header_count(path, fields, key):
    if key not in fields:
        _fail(path, f"garbled header, no '{key}:' line")
    try:
        count = int(fields[key])
    except ValueError:
        _fail(path, f"garbled header, '{key}: {fields[key]}' is not a count")
    if count < 1:
        _fail(path, f"header gives {key} {count}")
    return count


def _read_header(path, data):
    line, offset = _next_line(path, data, 0)
    if not line.startswith("Title:"):
        _fail(path, "garbled header, not an ngspice raw file (first line does not start with 'Title:')")

    fields = {"Title": line[len("Title:"):].strip()}
    while True:
        line, offset = _next_line(path, data, offset)
        if line == "Variables:":
            break
        if line in MARKERS:
            _fail(path, "garbled header, no 'Variables:' list")
        key, colon, value = line.partition(":")
        if not colon or not key or key != key.strip():
            _fail(path, f"garbled header line '{line[:60]}'")
        fields[key] = value.strip()

    count = _header_count(path, fields, "No. Variables")
    names = []
    for index in range(count):
        line, offset = _next_line(path, data, offset)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            _fail(path, f"garbled variable line '{line[:60]}', expected variable {index} of {count}")
        names.append(words[1])
    line, offset = _next_line(path, data, offset)
    if line not in MARKERS:
        _fail(path, f"garbled header, '{line[:60]}' where the Binary: or Values: line belongs")

    points = _header_count(path, fields, "No. Points")
    flags = fields.get("Flags", "").lower().split()
    if "complex" in flags:
        _fail(path, "holds complex data, only real transient data can be read")
    if "real" not in flags:
        _fail(path, f"garbled header, flags '{fields.get('Flags', '')}' are not 'real'")
    return fields, names, points, line == "Binary:", offset


def _binary_values(path, data, offset, width, points):
    row = 8 * width
    size = len(data) - offset
    if size < row * points:
        _fail(path, f"truncated data, {size // row} of {points} points present")
    if size > row * points:
        rest = data[offset + row * points:]
        if rest.startswith(b"Title:"):
            _fail(path, "holds more than one plot, only single-plot files can be read")
        _fail(path, f"garbled data, {len(rest)} bytes past the last of {points} points")

    # ngspice writes host byte order, read here as little-endian because every host is x86
    return np.frombuffer(data, dtype="<f8", count=width * points, offset=offset).reshape(points, width)


def _ascii_values(path, data, offset, width, points):
    text = data[offset:].decode("latin-1")
    if "Title:" in text:
        _fail(path, "holds more than one plot, only single-plot files can be read")
    words = text.split()
    stride = width + 1
    if len(words) < stride * points or not text.endswith("\n"):
        present = min(len(words) // stride, points - 1)
        _fail(path, f"truncated data, {present} of {points} points present")
    if len(words) > stride * points:
        _fail(path, f"garbled data, {len(words) - stride * points} values past the last of {points} points")

    table = np.array(words, dtype=object).reshape(points, stride)
    for point, index in enumerate(table[:, 0]):
        if index != str(point):
            _fail(path, f"garbled data, point {point} is numbered '{index}'")
    try:
        return table[:, 1:].astype(float)
    except ValueError as error:
        _fail(path, f"garbled data, {error}")


def read_raw(path, names=None, scale="time"):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        _fail(path, "no such file")
    except OSError as error:
        _fail(path, f"cannot be read ({error.strerror})")
    if not data:
        _fail(path, "empty file")

    fields, header_names, points, binary, offset = _read_header(path, data)
    if header_names[0].lower() != scale:
        if scale == "time":
            _fail(path, f"scale vector is '{header_names[0]}', not time, so this is no transient plot")
        _fail(path, f"scale vector is '{header_names[0]}', not {scale}")
    read_values = _binary_values if binary else _ascii_values
    values = read_values(path, data, offset, len(header_names), points)

    wave = Waveform(
        path=str(path),
        title=fields["Title"],
        plotname=fields.get("Plotname", ""),
        time=values[:, 0].copy(),
        vectors={name: values[:, column].copy() for column, name in enumerate(header_names) if column},
    )
    if names is not None:
        wave.vectors = {wave.find(name) or name: wave[name] for name in names}

    for name, vector in [("time", wave.time), *wave.vectors.items()]:
        bad = np.flatnonzero(~np.isfinite(vector))
        if bad.size:
            what = "NaN" if np.isnan(vector[bad[0]]) else "an infinite value"
            _fail(path, f"vector '{name}' holds {what} at point {bad[0]}")
    # time may repeat at a breakpoint; a dc sweep runs either way but never turns back
    steps = np.diff(wave.time)
    if scale == "time":
        backwards = np.flatnonzero(steps < 0)
        unit = " s"
    else:
        backwards = np.flatnonzero(steps * (steps[0] if steps.size else 1.0) <= 0)
        unit = ""
    if backwards.size:
        point = backwards[0] + 1
        _fail(
            path,
            f"non-monotonic {scale} at point {point} ({wave.time[point]:.9g}{unit} after {wave.time[point - 1]:.9g}{unit})",
        )
    return wave


def _vector_type(name):
    return "current" if name.lower().startswith("i(") else "voltage"


def write_raw(path, time, vectors, binary=True, title="anotherm", date=None, command="ngspice-45", scale="time"):
    time = np.asarray(time, dtype=float)
    columns = [time] + [np.asarray(vector, dtype=float) for vector in vectors.values()]
    for name, column in zip(vectors, columns[1:]):
        if column.shape != time.shape:
            raise ValueError(f"vector '{name}' has shape {column.shape}, time has {time.shape}")
    if date is None:
        date = datetime.now().strftime("%a %b %d %H:%M:%S  %Y")
    plotname, kind = ("Transient Analysis", "time") if scale == "time" else ("DC transfer characteristic", scale)
    if scale.startswith("v("):
        kind = "voltage"

    lines = [
        f"Title: {title}",
        f"Date: {date}",
        f"Command: {command}",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(columns)}",
        f"No. Points: {time.size}",
        "Variables:",
        f"\t0\t{scale}\t{kind}",
    ]
    lines += [f"\t{index}\t{name}\t{_vector_type(name)}" for index, name in enumerate(vectors, start=1)]
    table = np.column_stack(columns)

    if binary:
        lines.append("Binary:")
        body = np.ascontiguousarray(table, dtype="<f8").tobytes()
    else:
        lines.append("Values:")
        points = []
        for index, row in enumerate(table):
            points.append(f" {index}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:]) + "\n")
        body = "".join(points).encode("latin-1")
    Path(path).write_bytes(("\n".join(lines) + "\n").encode("latin-1") + body)
