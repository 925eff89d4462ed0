# ------------------------------------------------------------------------
# rawfile.py
# Reader and writer of ngspice raw files
# ------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """A raw file that is missing, cut short or not understood."""


@dataclass
class Plot:
    title: str
    name: str
    flags: tuple[str, ...]
    variables: list[str]
    types: list[str]
    data: dict[str, np.ndarray]
    date: str = ""
    source: str = ""

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.data

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.data:
            raise RawFileError(
                f"{self.source}: plot '{self.name}' has no vector '{key}' "
                f"(it has {', '.join(self.variables)})")
        return self.data[key]

    def real(self, name: str) -> np.ndarray:
        values = self[name]
        if np.iscomplexobj(values):
            if np.any(values.imag != 0.0):
                raise RawFileError(
                    f"{self.source}: vector '{name.lower()}' of plot "
                    f"'{self.name}' is complex, a real one was expected")
            return values.real.copy()
        return values


# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

_IGNORED_KEYS = {"command", "option"}
_KNOWN_KEYS = {"title", "date", "plotname", "flags", "no. variables", "no. points"}
_KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}


class _Cursor:
    def __init__(self, blob: bytes, source: str):
        self.blob = blob
        self.position = 0
        self.line_number = 0
        self.source = source

    def at_end(self) -> bool:
        return self.position >= len(self.blob)

    def next_line(self) -> str | None:
        if self.at_end():
            return None
        end = self.blob.find(b"\n", self.position)
        if end < 0:
            end = len(self.blob)
        text = self.blob[self.position:end].rstrip(b"\r")
        self.position = end + 1
        self.line_number += 1
        return text.decode("latin-1")

    def fail(self, message: str) -> RawFileError:
        return RawFileError(f"{self.source}, line {self.line_number}: {message}")


def read(path: str | Path) -> list[Plot]:
    """Read every plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from None

    cursor = _Cursor(blob, str(path))
    plots = []
    while True:
        _skip_blank(cursor)
        if cursor.at_end():
            break
        plots.append(_read_plot(cursor))

    if not plots:
        raise RawFileError(f"{path}: file holds no plot")
    return plots


def find_plot(plots: list[Plot], *names: str) -> Plot:
    """Return the first plot that holds every vector named."""
    for plot in plots:
        if all(name in plot for name in names):
            return plot
    source = plots[0].source if plots else "raw file"
    held = "; ".join(f"{plot.name}: {', '.join(plot.variables)}" for plot in plots)
    raise RawFileError(
        f"{source}: no plot holds all of {', '.join(n.lower() for n in names)} ({held})")


def _skip_blank(cursor: _Cursor) -> None:
    while not cursor.at_end():
        end = cursor.blob.find(b"\n", cursor.position)
        end = len(cursor.blob) if end < 0 else end
        if cursor.blob[cursor.position:end].strip():
            return
        cursor.position = end + 1
        cursor.line_number += 1


def _read_plot(cursor: _Cursor) -> Plot:
    header: dict[str, str] = {}
    variables: list[str] = []
    types: list[str] = []

    # header lines up to the data
    while True:
        line = cursor.next_line()
        if line is None:
            raise cursor.fail("file ends inside a plot header")
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not colon or not key:
            raise cursor.fail(f"header line not understood: {line[:60]!r}")

        if key in _KNOWN_KEYS:
            header[key] = value
        elif key in _IGNORED_KEYS:
            continue
        elif key == "dimensions":
            raise cursor.fail("multi-dimensional plots are not supported")
        elif key == "variables":
            count = _header_int(cursor, header, "no. variables")
            variables, types = _read_variables(cursor, count)
        elif key in ("values", "binary"):
            break
        else:
            raise cursor.fail(f"header line not understood: {line[:60]!r}")

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise cursor.fail(f"plot header lacks '{required}'")
    count = _header_int(cursor, header, "no. variables")
    points = _header_int(cursor, header, "no. points")
    if len(variables) != count:
        raise cursor.fail(f"header promises {count} variables and lists {len(variables)}")

    flags = tuple(header["flags"].lower().split())
    unknown = [flag for flag in flags if flag not in _KNOWN_FLAGS]
    if unknown or ("real" in flags) == ("complex" in flags):
        raise cursor.fail(f"flags not understood: {header['flags']!r}")
    is_complex = "complex" in flags

    # data block
    if key == "binary":
        table = _read_binary(cursor, points, count, is_complex)
    else:
        table = _read_ascii(cursor, points, count, is_complex)

    return Plot(
        title=header.get("title", ""),
        name=header["plotname"],
        flags=flags,
        variables=variables,
        types=types,
        data={name: table[:, index].copy() for index, name in enumerate(variables)},
        date=header.get("date", ""),
        source=cursor.source,
    )


def _header_int(cursor: _Cursor, header: dict[str, str], key: str) -> int:
    if key not in header:
        raise cursor.fail(f"plot header lacks '{key}' before it is needed")
    try:
        number = int(header[key])
    except ValueError:
        raise cursor.fail(f"'{key}' is not an integer: {header[key]!r}") from None
    if number < 0:
        raise cursor.fail(f"'{key}' is negative")
    return number


def _read_variables(cursor: _Cursor, count: int) -> tuple[list[str], list[str]]:
    names: list[str] = []
    types: list[str] = []
    for index in range(count):
        line = cursor.next_line()
        if line is None:
            raise cursor.fail(f"file ends after {index} of {count} variables")
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise cursor.fail(f"variable {index} not understood: {line[:60]!r}")
        name = fields[1].lower()
        if name in names:
            raise cursor.fail(f"variable '{name}' appears twice")
        names.append(name)
        types.append(fields[2])
    return names, types


def _read_binary(cursor: _Cursor, points: int, count: int, is_complex: bool) -> np.ndarray:
    width = 2 if is_complex else 1
    size = points * count * width * 8
    available = len(cursor.blob) - cursor.position
    if available < size:
        raise cursor.fail(
            f"binary block holds {available} of {size} bytes "
            f"({available // max(count * width * 8, 1)} of {points} points)")

    values = np.frombuffer(cursor.blob, dtype="<f8", count=points * count * width,
                           offset=cursor.position)
    cursor.position += size
    if is_complex:
        pairs = values.reshape(points, count, 2)
        return pairs[:, :, 0] + 1j * pairs[:, :, 1]
    return values.reshape(points, count).copy()


def _read_ascii(cursor: _Cursor, points: int, count: int, is_complex: bool) -> np.ndarray:
    # Every value takes at least two bytes, so a promise the file cannot hold
    # is refused before the table is allocated.
    available = len(cursor.blob) - cursor.position
    if points * count * 2 > available:
        raise cursor.fail(f"ASCII block of {available} bytes cannot hold {points} points")

    table = np.zeros((points, count), dtype=complex if is_complex else float)

    for point in range(points):
        _skip_blank(cursor)
        line = cursor.next_line()
        if line is None:
            raise cursor.fail(f"file ends after {point} of {points} points")
        fields = line.split()
        if len(fields) != 2 or fields[0] != str(point):
            raise cursor.fail(f"point {point} not understood: {line[:60]!r}")
        table[point, 0] = _ascii_value(cursor, fields[1], is_complex)

        for index in range(1, count):
            line = cursor.next_line()
            if line is None:
                raise cursor.fail(f"file ends inside point {point} of {points}")
            fields = line.split()
            if len(fields) != 1:
                raise cursor.fail(f"value not understood: {line[:60]!r}")
            table[point, index] = _ascii_value(cursor, fields[0], is_complex)

    return table


def _ascii_value(cursor: _Cursor, text: str, is_complex: bool) -> float | complex:
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise cursor.fail(f"value not understood: {text[:40]!r}") from None


# ------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------

def write(path: str | Path, plots: list[Plot], binary: bool = True) -> None:
    """Write plots in the layout that ngspice's own write command uses."""
    chunks: list[bytes] = []
    for plot in plots:
        table = np.column_stack([np.asarray(plot.data[name]) for name in plot.variables])
        is_complex = plot.is_complex
        lines = [
            f"Title: {plot.title}",
            f"Date: {plot.date}",
            f"Plotname: {plot.name}",
            f"Flags: {' '.join(plot.flags)}",
            f"No. Variables: {len(plot.variables)}",
            f"No. Points: {table.shape[0]}",
            "Variables:",
        ]
        lines += [f"\t{index}\t{name}\t{kind}"
                  for index, (name, kind) in enumerate(zip(plot.variables, plot.types))]

        if binary:
            lines.append("Binary:")
            chunks.append(("\n".join(lines) + "\n").encode("latin-1"))
            if is_complex:
                pairs = np.stack([table.real, table.imag], axis=-1)
                chunks.append(pairs.astype("<f8").tobytes())
            else:
                chunks.append(table.real.astype("<f8").tobytes())
            continue

        lines.append("Values:")
        for point, row in enumerate(table):
            text = [_format_value(value, is_complex) for value in row]
            lines.append(f" {point}\t{text[0]}")
            lines += [f"\t{value}" for value in text[1:]]
            lines.append("")
        chunks.append(("\n".join(lines) + "\n").encode("latin-1"))

    Path(path).write_bytes(b"".join(chunks))


def _format_value(value: complex, is_complex: bool) -> str:
    if is_complex:
        return f"{value.real:.16e},{value.imag:.16e}"
    return f"{value.real:.16e}"
