"""Reader for ngspice raw files, binary and ascii, real data only."""

import re
from pathlib import Path

import numpy as np

HEADER_KEYS = {
    "title", "date", "command", "plotname", "flags", "no. variables",
    "no. points", "dimensions", "option",
}
WRAPPED = re.compile(r"^[vi]\((.+)\)$")
NEXT_TITLE = re.compile(rb"^Title:", re.MULTILINE)


class RawFileError(Exception):
    pass


def plain_name(name):
    match = WRAPPED.match(name.lower())
    return match.group(1) if match else name.lower()


def read(path, plot=None):
    """Vectors of the last plot in the file, or of the last plot named `plot`."""
    plots = read_plots(path)
    if plot is not None:
        plots = [item for item in plots if item[0].lower() == plot.lower()]
        if not plots:
            raise RawFileError(f"{path}: no plot named '{plot}'")
    return plots[-1][1]


def read_plots(path):
    """Every plot in the file as (plot name, {name: array}), in file order."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while data[position:].strip():
        plot, position = read_plot(data, position, path)
        plots.append(plot)
    return plots


def read_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a data section")
    try:
        line = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header is not text at byte {position}") from None
    return line, end + 1


def read_plot(data, position, path):
    # header
    header = {}
    names = []
    while True:
        line, position = read_line(data, position, path)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or (not header and key != "title"):
            raise RawFileError(f"{path}: unparsed header line {line[:60]!r}")
        if key in ("values", "binary"):
            break
        if key == "variables":
            count = header_count(header, "no. variables", path)
            for index in range(count):
                line, position = read_line(data, position, path)
                names.append(variable_name(line, index, path))
            continue
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header line {line[:60]!r}")
        header[key] = value.strip()

    # checks
    if "plotname" not in header or not names:
        raise RawFileError(f"{path}: header lacks a plot name or variables")
    if "dimensions" in header:
        raise RawFileError(f"{path}: multi-dimensional plots are not supported")
    flags = header.get("flags", "").lower().split()
    if "real" not in flags or set(flags) - {"real", "padded"}:
        raise RawFileError(f"{path}: unsupported flags '{header.get('flags', '')}'")
    points = header_count(header, "no. points", path)
    width = len(names)

    # data
    if key == "binary":
        size = points * width * 8
        block = data[position:position + size]
        if len(block) < size:
            raise RawFileError(
                f"{path}: truncated binary block, {len(block)} of {size} bytes "
                f"for {points} points of {width} vectors")
        values = np.frombuffer(block, dtype="<f8").reshape(points, width)
        position += size
        rest = data[position:]
        if rest.strip() and not rest.startswith(b"Title:"):
            raise RawFileError(
                f"{path}: point count disagrees with data, {len(rest)} bytes follow "
                f"the {points} points of the binary block")
    else:
        match = NEXT_TITLE.search(data, position)
        end = match.start() if match else len(data)
        values = ascii_values(data[position:end], points, width, path)
        position = end

    # vectors
    if not np.all(np.isfinite(values)):
        column = np.flatnonzero(~np.all(np.isfinite(values), axis=0))[0]
        raise RawFileError(f"{path}: NaN or inf in vector '{names[column]}'")
    vectors = {}
    for column, name in enumerate(keys(names, path)):
        vectors[name] = values[:, column].copy()
    if "time" in vectors and np.any(np.diff(vectors["time"]) < 0):
        raise RawFileError(f"{path}: time decreases")
    return (header["plotname"], vectors), position


def header_count(header, key, path):
    try:
        count = int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks a valid '{key}' line") from None
    if count < 1:
        raise RawFileError(f"{path}: '{key}' is {count}, nothing to read")
    return count


def variable_name(line, index, path):
    fields = line.split()
    if len(fields) < 3 or fields[0] != str(index):
        raise RawFileError(f"{path}: unparsed variable line {line.strip()[:60]!r}")
    return fields[1].lower()


def keys(names, path):
    # A node and a source can share a name (v(vdd) and i(vdd) in a batch
    # file), so such pairs keep their wrappers rather than one hiding the other.
    if len(set(names)) < len(names):
        raise RawFileError(f"{path}: two vectors have the same name")
    plain = [plain_name(name) for name in names]
    return [name if plain.count(short) > 1 else short for name, short in zip(names, plain)]


def ascii_values(text, points, width, path):
    try:
        tokens = text.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: values section is not text") from None
    if len(tokens) != points * (width + 1):
        raise RawFileError(
            f"{path}: point count disagrees with data, header says {points} points "
            f"of {width} vectors, found {len(tokens)} fields")

    # A file cut inside its last number still has the right field count, and
    # "1.5e-0" of "1.5e-04" parses, so a section that stops mid-line fails.
    if not text.endswith(b"\n"):
        raise RawFileError(f"{path}: truncated values section, the file ends inside a line")

    rows = [tokens[start:start + width + 1]
            for start in range(0, len(tokens), width + 1)]
    for index, row in enumerate(rows):
        if row[0] != str(index):
            raise RawFileError(f"{path}: point {index} is numbered '{row[0]}'")
    try:
        return np.array([[float(field) for field in row[1:]] for row in rows])
    except ValueError as error:
        raise RawFileError(f"{path}: unparsed value ({error})") from None
