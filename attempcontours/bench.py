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

# Kind, least and greatest value of each setting and simulator option. An end without a reason
# guards against a value in the wrong unit.
LIMITS = {
    # The least keeps the search's floor, a hundredth of the push-out margin, at or above the 0.01 ps
    # within which a restarted run agrees with a whole one, for a clock-to-Q of 100 ps or more. A run
    # stops 1.5 clock-to-Q estimates plus 0.2 ns after the test clock, which still judges a 50%
    # push-out of a reference equal to the estimate, and the greatest leaves room for a larger reference
    "liberty_pushout_pct": (float, 1.0, 40.0),
    "pushout_pct": (float, 1.0, 40.0),
    # The least is the agreement of a restarted run with a whole one
    "resolution": (float, 0.01e-12, 1e-12),
    # Every doubling doubles the bracket, and the longest transient with it
    "max_doublings": (int, 0, 8),
    # The least is the agreement of a restarted run with a whole one at a clock-to-Q of 100 ps
    "reference_tolerance": (float, 1e-4, 0.01),
    "bound_pct": (float, 0.0, 25.0),
    "bound_abs": (float, 0.1e-12, 20e-12),
    "max_refinements": (int, 0, 10),
    # Twenty times the expected cost stops a hung batch, so the least keeps that well above the
    # 2.3 worker seconds of a clock-to-Q transient of sg13g2_dfrbp_2
    "seconds_per_evaluation": (float, 0.5, 600.0),
    "seconds_per_load": (float, 0.0, 600.0),
    # Below the least, ngspice's voltage tolerance vntol (1 uV) governs instead
    "reltol": (float, 1e-6, 1e-2),
    # The greatest is the step whose clock-to-Q was measured against a 1 ps step: 6 to 10 ps moved
    # table entries by 0.5 to 1 ps, and 50 ps left a contour point 1% below its limit (R-B1)
    "step": (float, 0.1e-12, 5e-12),
    # The greatest is ngspice's own default
    "trtol": (float, 0.01, 7.0),
}
METHODS = ("gear", "trap", "trapezoidal")


def checked_value(key, value, where):
    """One setting or simulator option, refused unless it has the right kind and range."""
    if key == "method":
        if value not in METHODS:
            raise BenchError(f"{where}: method = {value!r} is not one of {', '.join(METHODS)}")
        return value
    kind, least, greatest = LIMITS[key]
    if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
        raise BenchError(f"{where}: {key} = {value!r} is not a whole number")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where}: {key} = {value!r} is not a finite number")
    if not least <= value <= greatest:
        raise BenchError(f"{where}: {key} = {value!r} lies outside its range of {least:g} to {greatest:g}")
    return kind(value)


def check_settings(settings, where):
    """Refuse settings that are each in range but do not fit together."""
    # Keep the written constraints outside the contours, which are traced at the larger push-out
    if not settings.liberty_pushout_pct < settings.pushout_pct:
        raise BenchError(f"{where}: liberty_pushout_pct = {settings.liberty_pushout_pct:g} must lie below "
                         f"pushout_pct = {settings.pushout_pct:g}")

    # An accepted reference can be pushed out by up to its tolerance (finding P3), which may take
    # at most a quarter of the Liberty push-out
    if not settings.reference_tolerance * 100 * 4 <= settings.liberty_pushout_pct:
        raise BenchError(f"{where}: reference_tolerance = {settings.reference_tolerance:g} must be at most a "
                         f"quarter of liberty_pushout_pct = {settings.liberty_pushout_pct:g} percent")

    # The own check rounds its runs toward the value onto the lattice, which must leave most of the bound
    if not settings.resolution * 4 <= settings.bound_abs:
        raise BenchError(f"{where}: resolution = {settings.resolution:g} must be at most a quarter of "
                         f"bound_abs = {settings.bound_abs:g}")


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
    check_settings(settings, f"bench file {path} [settings]")

    name = data.get("name", path.stem)
    if not isinstance(name, str) or not name:
        raise BenchError(f"bench file {path}: name = {name!r} is not a name")
    keep = data.get("keep", [])
    if not isinstance(keep, list) or not all(isinstance(item, str) for item in keep):
        raise BenchError(f"bench file {path}: keep must be a list of names")
    return Bench(name=name, path=path, jobs=jobs, settings=settings, keep=keep)
