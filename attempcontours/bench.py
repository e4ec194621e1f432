"""Bench files."""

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
        try:
            kit, corner, cells = run["kit"], run["corner"], run["cells"]
        except KeyError as missing:
            raise BenchError(f"bench file {path}: run {number} has no {missing.args[0]}") from None
        if not (isinstance(cells, list) and cells and all(isinstance(cell, str) for cell in cells)):
            raise BenchError(f"bench file {path}: run {number} must list its cells by name")
        extra = set(run) - {"kit", "corner", "cells"}
        if extra:
            raise BenchError(f"bench file {path}: run {number} has unknown keys {', '.join(sorted(extra))}")
        jobs.append(Job(str(kit), str(corner), list(cells)))

    settings_table = data.get("settings", {})
    unknown = set(settings_table) - SETTING_NAMES
    if unknown:
        raise BenchError(f"bench file {path}: unknown settings {', '.join(sorted(unknown))}")
    options_table = data.get("options", {})
    unknown = set(options_table) - OPTION_NAMES
    if unknown:
        raise BenchError(f"bench file {path}: unknown simulator options {', '.join(sorted(unknown))}")
    try:
        options = SimOptions(**{key: type(getattr(SimOptions(), key))(value) for key, value in options_table.items()})
        settings = Settings(**{key: type(getattr(Settings(), key))(value) for key, value in settings_table.items()},
                            options=options)
    except (TypeError, ValueError) as problem:
        raise BenchError(f"bench file {path}: a setting has the wrong type ({problem})") from None

    keep = data.get("keep", [])
    return Bench(name=str(data.get("name", path.stem)), path=path, jobs=jobs, settings=settings, keep=keep)
