"""ngspice binary raw reader."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, garbled or not the expected result."""


@dataclass(frozen=True)
class RawFile:
    path: Path
    plot: str
    names: tuple[str, ...]
    data: np.ndarray

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            column = self.names.index(name)
        except ValueError:
            raise KeyError(f"{self.path}: no vector {name!r} in {', '.join(self.names)}") from None
        return self.data[:, column]


def _header(path: Path, blob: bytes) -> tuple[dict[str, str], list[str], int]:
    fields: dict[str, str] = {}
    names: list[str] = []
    position = 0

    # split text lines until the binary marker
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header expected a 'Binary:' line, found none")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line == "Binary:":
            break
        if line == "Values:":
            raise RawError(f"{path}: data section expected 'Binary:', found 'Values:' (ASCII raw)")
        if names or line == "Variables:":
            names.append(line)
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: header expected 'Key: value', found {line!r}")
        fields[key.strip()] = value.strip()

    return fields, names[1:], position


def _count(path: Path, fields: dict[str, str], key: str) -> int:
    text = fields.get(key)
    if text is None:
        raise RawError(f"{path}: header expected a '{key}:' line, found none")
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{path}: '{key}' expected an integer, found {text!r}") from None
    if value < 0:
        raise RawError(f"{path}: '{key}' expected a count, found {value}")
    return value


def _compare_names(path: Path, expected: tuple[str, ...], found: tuple[str, ...]) -> None:
    if found == expected:
        return
    if sorted(found) == sorted(expected):
        raise RawError(f"{path}: vector order differs, expected {list(expected)}, found {list(found)}")

    missing = [name for name in expected if name not in found]
    extra = [name for name in found if name not in expected]
    parts = []
    if missing:
        parts.append(f"missing vector {', '.join(missing)}")
    if extra:
        parts.append(f"extra vector {', '.join(extra)}")
    if not parts:
        parts.append("repeated vector")
    raise RawError(f"{path}: {' and '.join(parts)}, expected {list(expected)}, found {list(found)}")


def read_raw(path, plot: str, names, stop_time: float | None = None,
             sweep_points: int | None = None) -> RawFile:
    """Read one real binary plot and check it against what the run asked for."""
    path = Path(path)
    expected = tuple(names)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: expected a raw file, found none ({error.strerror})") from None

    # parse header
    fields, variable_lines, start = _header(path, blob)
    found_plot = fields.get("Plotname")
    if found_plot != plot:
        raise RawError(f"{path}: plot expected {plot!r}, found {found_plot!r}")
    flags = fields.get("Flags", "").split()
    if "real" not in flags or "complex" in flags:
        raise RawError(f"{path}: flags expected 'real', found {fields.get('Flags')!r}")
    variables = _count(path, fields, "No. Variables")
    points = _count(path, fields, "No. Points")

    # parse variable list
    if len(variable_lines) != variables:
        raise RawError(f"{path}: variable list expected {variables} lines, found {len(variable_lines)}")
    found_names = []
    for index, line in enumerate(variable_lines):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}: variable {index} expected 'index name type', found {line!r}")
        found_names.append(words[1])
    _compare_names(path, expected, tuple(found_names))

    # check size against header
    size = len(blob) - start
    wanted = points * variables * 8
    if size != wanted:
        raise RawError(f"{path}: data expected {points} points x {variables} vectors "
                       f"({wanted} bytes), found {size} bytes")
    if points == 0:
        raise RawError(f"{path}: points expected at least 1, found 0")
    data = np.frombuffer(blob, dtype="<f8", count=points * variables, offset=start)
    data = data.reshape(points, variables).astype(np.float64)
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise RawError(f"{path}: values expected finite, found non-finite at point {row}")

    # check analysis extent
    if stop_time is not None:
        last = float(data[-1, 0])
        if not math.isclose(last, stop_time, rel_tol=1e-9, abs_tol=0.0):
            raise RawError(f"{path}: last time point expected {stop_time:.6g} s, found {last:.6g} s")
    if sweep_points is not None and points != sweep_points:
        raise RawError(f"{path}: sweep points expected {sweep_points}, found {points}")

    return RawFile(path=path, plot=found_plot, names=tuple(found_names), data=data)
