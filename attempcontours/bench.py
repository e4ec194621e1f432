"""Bench files."""

import math
import re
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
    return ranged(key, value, *LIMITS[key], where)


def ranged(key, value, kind, least, greatest, where):
    """A number of the given kind between its least and greatest value, ends included."""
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


def settings_from_record(record, where):
    """Settings and options of a run's report, checked as a bench file's are."""
    if not isinstance(record, dict) or not isinstance(record.get("options"), dict):
        raise BenchError(f"{where} records no settings and options")
    names = SETTING_NAMES | {"options"}
    if set(record) != names or set(record["options"]) != OPTION_NAMES:
        missing = sorted((names - set(record)) | (OPTION_NAMES - set(record["options"])))
        extra = sorted((set(record) - names) | (set(record["options"]) - OPTION_NAMES))
        raise BenchError(f"{where}: settings expected {', '.join(sorted(names))} with options "
                         f"{', '.join(sorted(OPTION_NAMES))}; missing {', '.join(missing) or 'none'}, unknown "
                         f"{', '.join(extra) or 'none'}")
    options = SimOptions(**{key: checked_value(key, value, f"{where} options")
                            for key, value in record["options"].items()})
    settings = Settings(**{key: checked_value(key, value, f"{where} settings")
                           for key, value in record.items() if key != "options"}, options=options)
    check_settings(settings, f"{where} settings")
    return settings


def read_toml(path, what):
    """The tables of a bench file, refused when it is missing or not TOML."""
    if not path.is_file():
        raise BenchError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise BenchError(f"{what} {path} is not valid TOML: {problem}") from None


def read_jobs(runs, where):
    """The kit, corner and cells of every [[run]] table."""
    if not isinstance(runs, list) or not runs:
        raise BenchError(f"{where} has no [[run]] table")
    jobs = []
    for number, run in enumerate(runs, 1):
        if not isinstance(run, dict):
            raise BenchError(f"{where}: run {number} is not a table")
        try:
            kit, corner, cells = run["kit"], run["corner"], run["cells"]
        except KeyError as missing:
            raise BenchError(f"{where}: run {number} has no {missing.args[0]}") from None
        if not (isinstance(cells, list) and cells and all(isinstance(cell, str) and cell for cell in cells)):
            raise BenchError(f"{where}: run {number} must list its cells by name")
        extra = set(run) - {"kit", "corner", "cells"}
        if extra:
            raise BenchError(f"{where}: run {number} has unknown keys {', '.join(sorted(extra))}")
        for key, value in (("kit", kit), ("corner", corner)):
            if not isinstance(value, str) or not value:
                raise BenchError(f"{where}: run {number} {key} = {value!r} is not a name")
        jobs.append(Job(kit, corner, list(cells)))
    return jobs


def load_bench(path):
    path = Path(path)
    data = read_toml(path, "bench file")
    unknown = set(data) - {"name", "run", "settings", "options", "keep"}
    if unknown:
        raise BenchError(f"bench file {path}: unknown keys {', '.join(sorted(unknown))}")
    jobs = read_jobs(data.get("run"), f"bench file {path}")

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


# Comparison benches

@dataclass(frozen=True)
class Scope:
    """What a comparison runs of the baseline: data edges, rays and a sub-grid of the tables."""

    edges: tuple
    rays: tuple
    clock_slews: tuple | None = None
    data_slews: tuple | None = None


@dataclass(frozen=True)
class Change:
    """The one difference of a candidate: a card, a simulator option or a corner."""

    kind: str
    card: object = None
    option: tuple | None = None
    corner: object = None

    def describe(self):
        if self.kind == "card":
            return f"card change, {self.card.describe()}"
        if self.kind == "option":
            return f"simulator option {self.option[0]} = {self.option[1]}"
        if isinstance(self.corner, str):
            return f"corner {self.corner}"
        return (f"corner {self.corner['name']} (process {self.corner['process']}, {self.corner['vdd']:g} V, "
                f"{self.corner['temperature']:g} C), which the kit does not ship")


@dataclass
class Comparison:
    name: str
    path: Path
    baseline: Path
    jobs: list
    scope: Scope
    flags: object
    change: Change


CHANGE_KINDS = ("card", "option", "corner")
CHANGED_OPTIONS = ("reltol", "method")
CORNER_KEYS = {"name": str, "process": str, "vdd": float, "temperature": float}
# Supply and temperature ranges of a corner the kit does not ship; beyond them a model card is no
# longer a model of the device
CORNER_RANGES = {"vdd": (0.3, 5.0), "temperature": (-200.0, 200.0)}


def slews_ps(value, key, where):
    if not (isinstance(value, list) and value and all(isinstance(item, (int, float)) and not isinstance(item, bool)
                                                    and math.isfinite(item) and item > 0 for item in value)):
        raise BenchError(f"{where}: {key} must list positive slews in ps")
    if len(set(value)) != len(value):
        raise BenchError(f"{where}: {key} lists a slew twice")
    return tuple(sorted(item * 1e-12 for item in value))


def read_scope(table, where):
    from .contour import EDGES, ray_names

    if not isinstance(table, dict):
        raise BenchError(f"{where}: scope is not a table")
    unknown = set(table) - {"edges", "rays", "clock_slews_ps", "data_slews_ps"}
    if unknown:
        raise BenchError(f"{where}: unknown scope keys {', '.join(sorted(unknown))}")
    edges = table.get("edges", list(EDGES))
    if not (isinstance(edges, list) and edges and set(edges) <= set(EDGES) and len(set(edges)) == len(edges)):
        raise BenchError(f"{where}: scope edges = {edges!r}, expected a list of {' and '.join(EDGES)}")
    rays = table.get("rays", ray_names())
    if not (isinstance(rays, list) and rays and all(isinstance(ray, str) for ray in rays)):
        raise BenchError(f"{where}: scope rays must list ray names")
    unknown = [ray for ray in rays if ray not in ray_names()]
    if unknown or len(set(rays)) != len(rays):
        raise BenchError(f"{where}: scope rays {', '.join(unknown) or 'repeat a name'}; expected names among "
                         f"{', '.join(ray_names())}")
    clock = slews_ps(table["clock_slews_ps"], "clock_slews_ps", where) if "clock_slews_ps" in table else None
    data = slews_ps(table["data_slews_ps"], "data_slews_ps", where) if "data_slews_ps" in table else None
    if (clock is None) != (data is None):
        raise BenchError(f"{where}: give both clock_slews_ps and data_slews_ps, or neither")
    return Scope(tuple(edge for edge in EDGES if edge in edges), tuple(name for name in ray_names() if name in rays),
                 clock, data)


def read_flags(table, where):
    from .compare import FLAG_RANGES, FlagLimits

    if not isinstance(table, dict):
        raise BenchError(f"{where}: flags is not a table")
    unknown = set(table) - set(FLAG_RANGES)
    if unknown:
        raise BenchError(f"{where}: unknown flag limits {', '.join(sorted(unknown))}")
    return FlagLimits(**{key: ranged(key, value, float, *FLAG_RANGES[key], f"{where} flags")
                         for key, value in table.items()})


def read_card(table, where):
    from .cards import CardChange

    if not isinstance(table, dict):
        raise BenchError(f"{where}: card is not a table")
    unknown = set(table) - {"device", "offsets", "bins", "file"}
    if unknown:
        raise BenchError(f"{where}: unknown card keys {', '.join(sorted(unknown))}")
    device = table.get("device")
    if not isinstance(device, str) or not device:
        raise BenchError(f"{where}: card needs the device whose card changes")
    if ("offsets" in table) == ("file" in table):
        raise BenchError(f"{where}: card needs either offsets or a file, not both and not neither")
    if "file" in table:
        if "bins" in table:
            raise BenchError(f"{where}: a card file stands in for the whole kit file, so it takes no bins")
        if not isinstance(table["file"], str) or not table["file"]:
            raise BenchError(f"{where}: card file = {table['file']!r} is not a path")
        return CardChange(device, file=Path(table["file"]))
    offsets = table["offsets"]
    if not isinstance(offsets, dict) or not offsets:
        raise BenchError(f"{where}: card offsets must name at least one parameter")
    for parameter, value in offsets.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{where}: card offset {parameter} = {value!r} is not a finite number")
    bins = table.get("bins", [])
    if not (isinstance(bins, list) and all(isinstance(item, int) and not isinstance(item, bool) and item >= 0
                                           for item in bins)) or len(set(bins)) != len(bins):
        raise BenchError(f"{where}: card bins = {bins!r}, expected a list of distinct bin numbers")
    return CardChange(device, tuple(sorted((key, float(value)) for key, value in offsets.items())),
                      tuple(sorted(bins)))


def read_change(table, where):
    if not isinstance(table, dict):
        raise BenchError(f"{where}: candidate is not a table")
    unknown = set(table) - set(CHANGE_KINDS)
    if unknown:
        raise BenchError(f"{where}: unknown candidate keys {', '.join(sorted(unknown))}")
    if len(table) != 1:
        named = ", ".join(sorted(table)) or "none"
        raise BenchError(f"{where}: a candidate differs from its baseline in exactly one way (a card, an option or a "
                         f"corner); this one names {named}")
    kind, value = next(iter(table.items()))
    if kind == "card":
        return Change("card", card=read_card(value, where))
    if kind == "option":
        if not isinstance(value, dict) or len(value) != 1:
            raise BenchError(f"{where}: option must change exactly one of {', '.join(CHANGED_OPTIONS)}")
        key, setting = next(iter(value.items()))
        if key not in CHANGED_OPTIONS:
            raise BenchError(f"{where}: option {key} cannot be compared; expected one of {', '.join(CHANGED_OPTIONS)}")
        return Change("option", option=(key, checked_value(key, setting, f"{where} option")))
    if isinstance(value, str):
        if not value:
            raise BenchError(f"{where}: corner = '' is not a name")
        return Change("corner", corner=value)
    if not isinstance(value, dict) or set(value) != set(CORNER_KEYS):
        raise BenchError(f"{where}: corner must be a shipped corner's name or a table of "
                         f"{', '.join(CORNER_KEYS)}")
    corner = {}
    for key, kind_of in CORNER_KEYS.items():
        item = value[key]
        if kind_of is str:
            if not isinstance(item, str) or not item:
                raise BenchError(f"{where}: corner {key} = {item!r} is not a name")
            corner[key] = item
            continue
        corner[key] = ranged(key, item, float, *CORNER_RANGES[key], f"{where} corner")
    return Change("corner", corner=corner)


def load_comparison(path):
    """A comparison bench, refused unless it names a baseline and exactly one change."""
    path = Path(path)
    data = read_toml(path, "comparison bench")
    where = f"comparison bench {path}"

    unknown = set(data) - {"name", "baseline", "run", "scope", "flags", "candidate"}
    if unknown:
        raise BenchError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    if "candidate" not in data:
        raise BenchError(f"{where}: a candidate differs from its baseline in exactly one way (a card, an option or a "
                         f"corner); this one names none")
    baseline = data.get("baseline", "build")
    if not isinstance(baseline, str) or not baseline:
        raise BenchError(f"{where}: baseline = {baseline!r} is not a build folder")
    name = data.get("name", path.stem)
    if not isinstance(name, str) or not name or name != re.sub(r"[^A-Za-z0-9_.-]", "", name):
        raise BenchError(f"{where}: name = {name!r} must be letters, digits, dots, dashes and underscores")

    return Comparison(name=name, path=path, baseline=Path(baseline), jobs=read_jobs(data.get("run"), where),
                      scope=read_scope(data.get("scope", {}), where), flags=read_flags(data.get("flags", {}), where),
                      change=read_change(data["candidate"], where))
