"""Bench files."""

import math
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

from .characterise import Settings
from .decks import SimOptions


class BenchError(Exception):
    pass


@dataclass
class Job:
    kit: str
    corner: str
    cells: list


@dataclass
class Bench:
    name: str
    path: Path
    jobs: list
    settings: Settings = field(default_factory=Settings)
    keep: list = field(default_factory=list)


SETTING_NAMES = {f.name for f in fields(Settings)} - {"options"}
OPTION_NAMES = {f.name for f in fields(SimOptions)}

# Kind and lowest value of each number; a strict limit refuses the lowest value itself
LIMITS = {
    "liberty_pushout_pct": (float, 0.0, True),
    "pushout_pct": (float, 0.0, True),
    "resolution": (float, 0.0, True),
    "max_doublings": (int, 0, False),
    "reference_tolerance": (float, 0.0, True),
    "bound_pct": (float, 0.0, False),
    "bound_abs": (float, 0.0, False),
    "max_refinements": (int, 0, False),
    "seconds_per_evaluation": (float, 0.0, True),
    "seconds_per_load": (float, 0.0, False),
    "reltol": (float, 0.0, True),
    "step": (float, 0.0, True),
    "trtol": (float, 0.0, True),
}
METHODS = ("gear", "trap", "trapezoidal")


def checked_value(key, value, where):
    """One setting or simulator option, refused unless it has the right kind and range."""
    if key == "method":
        if value not in METHODS:
            raise BenchError(f"{where}: method = {value!r} is not one of {', '.join(METHODS)}")
        return value
    kind, low, strict = LIMITS[key]
    if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
        raise BenchError(f"{where}: {key} = {value!r} is not a whole number")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where}: {key} = {value!r} is not a finite number")
    if value < low or (strict and value == low):
        raise BenchError(f"{where}: {key} = {value!r} must be {'above' if strict else 'at least'} {low:g}")
    return kind(value)


def load_bench(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"bench file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise BenchError(f"bench file {path} is not valid TOML: {problem}") from None

    unknown = set(data) - {"name", "run", "settings", "options", "keep"}
    if unknown:
        raise BenchError(f"bench file {path}: unknown keys {', '.join(sorted(unknown))}")
    runs = data.get("run")
    if not isinstance(runs, list) or not runs:
        raise BenchError(f"bench file {path} has no [[run]] table")

    jobs = []
    for number, run in enumerate(runs, 1):
        if not isinstance(run, dict):
            raise BenchError(f"bench file {path}: run {number} is not a table")
        try:
            kit, corner, cells = run["kit"], run["corner"], run["cells"]
        except KeyError as missing:
            raise BenchError(f"bench file {path}: run {number} has no {missing.args[0]}") from None
        if not (isinstance(cells, list) and cells and all(isinstance(cell, str) for cell in cells)):
            raise BenchError(f"bench file {path}: run {number} must list its cells by name")
        extra = set(run) - {"kit", "corner", "cells"}
        if extra:
            raise BenchError(f"bench file {path}: run {number} has unknown keys {', '.join(sorted(extra))}")
        for key, value in (("kit", kit), ("corner", corner)):
            if not isinstance(value, str) or not value:
                raise BenchError(f"bench file {path}: run {number} {key} = {value!r} is not a name")
        jobs.append(Job(kit, corner, list(cells)))

    # Check the settings and simulator options
    settings_table = data.get("settings", {})
    if not isinstance(settings_table, dict):
        raise BenchError(f"bench file {path}: settings is not a table")
    unknown = set(settings_table) - SETTING_NAMES
    if unknown:
        raise BenchError(f"bench file {path}: unknown settings {', '.join(sorted(unknown))}")
    options_table = data.get("options", {})
    if not isinstance(options_table, dict):
        raise BenchError(f"bench file {path}: options is not a table")
    unknown = set(options_table) - OPTION_NAMES
    if unknown:
        raise BenchError(f"bench file {path}: unknown simulator options {', '.join(sorted(unknown))}")
    options = SimOptions(**{key: checked_value(key, value, f"bench file {path} [options]")
                            for key, value in options_table.items()})
    settings = Settings(**{key: checked_value(key, value, f"bench file {path} [settings]")
                           for key, value in settings_table.items()}, options=options)

    name = data.get("name", path.stem)
    if not isinstance(name, str) or not name:
        raise BenchError(f"bench file {path}: name = {name!r} is not a name")
    keep = data.get("keep", [])
    if not isinstance(keep, list) or not all(isinstance(item, str) for item in keep):
        raise BenchError(f"bench file {path}: keep must be a list of names")
    return Bench(name=name, path=path, jobs=jobs, settings=settings, keep=keep)
