"""Process kit descriptions."""

from __future__ import annotations

import fnmatch
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent

EXTRAPOLATION_LIMITS = (-40.0, 125.0)


class KitError(Exception):
    """A kit description, kit file or kit item is missing or malformed."""


# Paths and environment

def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set, so no kit file can be located")
    return Path(value)


def expand(text: str) -> str:
    if "$PDK_ROOT" in text or "${PDK_ROOT}" in text:
        root = str(pdk_root())
        text = text.replace("${PDK_ROOT}", root).replace("$PDK_ROOT", root)
    return text


# Kit description

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    liberty: Path

    @property
    def extrapolated(self) -> bool:
        low, high = EXTRAPOLATION_LIMITS
        return self.temperature < low or self.temperature > high


@dataclass
class ModelSubset:
    deck: Path
    kept: list[Path]
    dropped: list[Path]
    written: list[Path]
    replaced: list[Path] = field(default_factory=list)


@dataclass(frozen=True)
class DeviceType:
    name: str
    polarity: str
    rated_voltage: float

    @property
    def sign(self) -> int:
        return 1 if self.polarity == "n" else -1


@dataclass
class Kit:
    name: str
    signoff_kit: str
    path: Path
    corners: dict[str, Corner]
    cells: list[str]
    devices: list[str]
    ports: dict[str, str | int]
    lef: Path
    netlist: Path
    spiceinit_lines: list[str]
    models: dict = field(default_factory=dict)
    pg_types: dict = field(default_factory=dict)
    roles: dict = field(default_factory=dict)
    netlist_scale: float | None = None
    device_types: dict = field(default_factory=dict)
    replacements: dict = field(default_factory=dict)

    def corner(self, name: str | Corner) -> Corner:
        if isinstance(name, Corner):
            name = name.name
        if name not in self.corners:
            shipped = ", ".join(self.corners)
            raise KitError(f"{self.path}: kit {self.name} ships no corner {name!r} (shipped: {shipped})")
        return self.corners[name]

    def port_voltages(self, corner: str | Corner) -> dict[str, float]:
        supply = self.corner(corner).vdd
        return {port: supply if level == "vdd" else 0.0 for port, level in self.ports.items()}

    def cell_roles(self, cell: str) -> dict:
        if cell not in self.cells:
            raise KitError(f"{self.path}: kit {self.name} has no bench cell {cell!r}")
        if cell not in self.roles:
            raise KitError(f"{self.path}: [cell_roles.{cell}] is not written yet, so {cell} cannot be characterised")
        return self.roles[cell]

    def device_type(self, name: str) -> DeviceType:
        if name not in self.devices:
            raise KitError(f"{self.path}: expected one of the kit's devices ({', '.join(self.devices)}), "
                           f"found {name!r}")
        if name not in self.device_types:
            raise KitError(f"{self.path}: expected a [device_types] table, found none, so {name} cannot be swept")
        return self.device_types[name]

    def size_scale(self) -> float:
        if self.netlist_scale is None:
            raise KitError(f"{self.path}: expected key 'netlist_scale', found none, so no netlist size can be read")
        return self.netlist_scale

    def pg_pins(self) -> dict[str, str]:
        return dict(self.pg_types)

    def related_pins(self) -> dict[str, str]:
        by_type = {kind: port for port, kind in self.pg_types.items()}
        return {"related_power_pin": by_type["primary_power"], "related_ground_pin": by_type["primary_ground"]}

    def spiceinit(self) -> str:
        return "".join(expand(line) + "\n" for line in self.spiceinit_lines)

    def model_lines(self, corner: str | Corner, workdir, subset: bool = True) -> list[str]:
        corner = self.corner(corner)
        extra = [expand(line) for line in self.models.get("lines", [])]
        if "library" not in self.models:
            lines = [line.replace("{process}", corner.process) for line in extra]
            if not subset or not self.replacements:
                return lines
            return self._stand_in_lines(lines, workdir)
        library = Path(expand(self.models["library"]))
        if not subset:
            return [f'.lib "{library}" {corner.process}'] + extra
        model_subset = self.model_subset(corner, workdir)
        if self.replacements:
            reached = {path for path, _ in reached_files(f'.lib "{library}" {corner.process}', self.path.parent)}
            self._check_loaded(reached, set(model_subset.replaced), f"section {corner.process} of {library}",
                               "through a file that defines models")
            for line in extra:
                self._check_loaded({path for path, _ in reached_files(line, self.path.parent)}, set(),
                                   f"model line {line!r}", "beside the subset")
            self._check_used(set(model_subset.replaced))
        return [f'.include "{model_subset.deck}"'] + extra

    def model_subset(self, corner: str | Corner, workdir) -> ModelSubset:
        corner = self.corner(corner)
        if "library" not in self.models:
            raise KitError(f"{self.path}: kit {self.name} loads its models by .lib lines, not by a subset")
        library = Path(expand(self.models["library"]))
        keep = [expand(pattern) for pattern in self.models.get("keep", [])]
        if self.replacements and workdir is None:
            raise KitError(f"{self.path}: kit {self.name} has stand-in model files, which need a work folder")
        return write_model_subset(library, corner.process, keep, Path(workdir), self.replacements)

    def _stand_in_lines(self, lines: list[str], workdir) -> list[str]:
        if workdir is None:
            raise KitError(f"{self.path}: kit {self.name} has stand-in model files, which need a work folder")
        replaced = {Path(path).resolve(): Path(stand_in).absolute() for path, stand_in in self.replacements.items()}
        result, applied, sections = [], set(), {}
        for line in lines:
            call, include = LIBRARY_SECTION.match(line), INCLUDE.match(line)
            named = (self.path.parent / (call or include).group(1)).resolve() if call or include else None
            reached = {path for path, _ in reached_files(line, self.path.parent)}

            # Swap a replaced file that the line names itself
            if named in replaced:
                stand_in = replaced[named]
                read_text(stand_in, f"stand-in for {named}")
                result.append(f'.lib "{stand_in}" {call.group(2)}' if call else f'.include "{stand_in}"')
                applied.add(named)
                continue

            # Write a section deck for a section that reaches a replaced file
            if call and reached & set(replaced):
                section = call.group(2)
                if section in sections:
                    raise KitError(f"{self.path}: sections {section} of {sections[section]} and {named} both "
                                   f"reach a replaced model file, and their decks would share one folder")
                sections[section] = named
                model_subset = write_model_subset(named, section, ["*"], Path(workdir), replaced)
                self._check_loaded(reached, set(model_subset.replaced), f"section {section} of {named}",
                                   "through a file that defines models")
                applied |= set(model_subset.replaced)
                result.append(f'.include "{model_subset.deck}"')
                continue
            self._check_loaded(reached, set(), f"model line {line!r}", "through a file that it includes")
            result.append(line)
        self._check_used(applied)
        return result

    def _check_loaded(self, reached: set[Path], applied: set[Path], where: str, route: str) -> None:
        missed = sorted((reached & {Path(path).resolve() for path in self.replacements}) - applied)
        if missed:
            raise KitError(f"{self.path}: {where} loads {', '.join(map(str, missed))} {route}, so its stand-in "
                           f"cannot be put in its place")

    def _check_used(self, applied: set[Path]) -> None:
        unused = sorted({Path(path).resolve() for path in self.replacements} - applied)
        if unused:
            raise KitError(f"{self.path}: expected the kit's models to load {', '.join(map(str, unused))}, which "
                           f"a stand-in replaces, found it loaded nowhere")

    def cell_ports(self, cell: str) -> list[str]:
        text = read_text(self.netlist, "netlist")
        header = re.search(rf"^\.subckt\s+{re.escape(cell)}[ \t]+([^\n]*(?:\n\+[^\n]*)*)",
                           text, re.MULTILINE | re.IGNORECASE)
        if header is None:
            raise KitError(f"{self.netlist}: no subcircuit {cell!r} in the kit netlist")
        words = header.group(1).replace("\n+", " ").split()
        return [word for word in words if "=" not in word]


def read_text(path: Path, what: str) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{path}: cannot read the {what} ({error.strerror})") from None


def _field(table: dict, key: str, kind, where: str):
    if key not in table:
        raise KitError(f"{where}: missing key {key!r}")
    value = table[key]
    kinds = kind if isinstance(kind, tuple) else (kind,)
    if isinstance(value, bool) or not isinstance(value, kinds):
        raise KitError(f"{where}: key {key!r} has {value!r}, expected {' or '.join(k.__name__ for k in kinds)}")
    return value


def _string_list(table: dict, key: str, where: str) -> list[str]:
    values = _field(table, key, list, where)
    if not values or not all(isinstance(value, str) and value for value in values):
        raise KitError(f"{where}: key {key!r} must be a non-empty list of strings")
    return list(values)


def _shown(path: Path) -> Path:
    return path.relative_to(REPOSITORY) if path.is_relative_to(REPOSITORY) else path


def _check_roles(cell: str, table: dict, where: str) -> None:
    from .roles import RoleError, Roles

    try:
        Roles.from_table(cell, table)
    except (RoleError, TypeError, ValueError) as problem:
        raise KitError(f"{where}: {problem}") from None


KIT_KEYS = {"name", "signoff_kit", "cells", "devices", "netlist", "lef", "spiceinit", "ports", "pg_types", "models",
            "corners", "cell_roles", "netlist_scale", "device_types"}
DEVICE_KEYS = {"polarity", "rated_voltage"}
POLARITIES = ("n", "p")
PG_TYPES = {"primary_power", "primary_ground", "nwell", "pwell"}
CORNER_KEYS = {"process", "vdd", "temperature", "liberty"}
MODEL_KEYS = {"library", "keep", "lines"}
ABSOLUTE_ZERO = -273.15


def load_kit(name: str, kits_dir="kits") -> Kit:
    kits_dir = Path(kits_dir)
    if not kits_dir.is_absolute():
        kits_dir = Path.cwd() / kits_dir if (Path.cwd() / kits_dir).is_dir() else REPOSITORY / kits_dir
    path = kits_dir.resolve() / f"{name}.toml"
    where = str(_shown(path))
    if not re.fullmatch(r"[A-Za-z0-9_.+-]+", name):
        raise KitError(f"{where}: {name!r} is not a kit name")
    if not path.is_file():
        known = ", ".join(sorted(item.stem for item in kits_dir.glob("*.toml"))) or "none"
        raise KitError(f"{where}: no such kit description (known kits: {known})")

    # Parse the description
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"{where}: garbled kit description ({error})") from None
    unknown = sorted(set(data) - KIT_KEYS)
    if unknown:
        raise KitError(f"{where}: unknown keys {', '.join(unknown)}")
    if _field(data, "name", str, where) != name:
        raise KitError(f"{where}: name {data['name']!r} differs from the file name {name!r}")

    # Read the corners
    corners = {}
    for corner_name, entry in _field(data, "corners", dict, where).items():
        inside = f"{where} [corners.{corner_name}]"
        if not isinstance(entry, dict):
            raise KitError(f"{inside}: expected a table")
        unknown = sorted(set(entry) - CORNER_KEYS)
        if unknown:
            raise KitError(f"{inside}: unknown keys {', '.join(unknown)}")
        corners[corner_name] = Corner(
            name=corner_name,
            process=_field(entry, "process", str, inside),
            vdd=float(_field(entry, "vdd", (int, float), inside)),
            temperature=float(_field(entry, "temperature", (int, float), inside)),
            liberty=Path(expand(_field(entry, "liberty", str, inside))),
        )
        if not math.isfinite(corners[corner_name].vdd) or corners[corner_name].vdd <= 0:
            raise KitError(f"{inside}: key 'vdd' has {corners[corner_name].vdd} V, which is not a positive supply")
        if not math.isfinite(corners[corner_name].temperature) or corners[corner_name].temperature < ABSOLUTE_ZERO:
            raise KitError(f"{inside}: key 'temperature' has {corners[corner_name].temperature} C, "
                           f"which is not a temperature")
    if not corners:
        raise KitError(f"{where}: no corners")

    # Check the supply and well ports
    ports = {}
    for port, level in _field(data, "ports", dict, where).items():
        if isinstance(level, bool) or level not in ("vdd", 0):
            raise KitError(f"{where} [ports]: port {port} has level {level!r}, expected \"vdd\" or 0")
        ports[port] = level
    if "vdd" not in ports.values() or 0 not in ports.values():
        raise KitError(f"{where} [ports]: needs at least one port at vdd and one at 0")

    # Check the supply pin kinds
    pg_types = _field(data, "pg_types", dict, where)
    if set(pg_types) != set(ports) or not set(pg_types.values()) <= PG_TYPES:
        raise KitError(f"{where} [pg_types]: give one of {', '.join(sorted(PG_TYPES))} for each port of [ports]")
    for needed in ("primary_power", "primary_ground"):
        if list(pg_types.values()).count(needed) != 1:
            raise KitError(f"{where} [pg_types]: needs exactly one {needed} port")

    # Check the pin roles of the bench cells
    roles = data.get("cell_roles", {})
    if not isinstance(roles, dict) or not all(isinstance(table, dict) for table in roles.values()):
        raise KitError(f"{where} [cell_roles]: expected one table per cell")
    strays = sorted(set(roles) - set(_string_list(data, "cells", where)))
    if strays:
        raise KitError(f"{where} [cell_roles]: {', '.join(strays)} not among the kit's cells")
    for cell, table in roles.items():
        _check_roles(cell, table, f"{where} [cell_roles.{cell}]")

    # Check how the models load
    models = _field(data, "models", dict, where)
    unknown = sorted(set(models) - MODEL_KEYS)
    if unknown:
        raise KitError(f"{where} [models]: unknown keys {', '.join(unknown)}")
    if "library" in models:
        _field(models, "library", str, f"{where} [models]")
        _string_list(models, "keep", f"{where} [models]")
    else:
        _string_list(models, "lines", f"{where} [models]")

    # Check the device types
    netlist_scale, device_types = _read_device_types(data, where)

    return Kit(
        name=name,
        signoff_kit=_field(data, "signoff_kit", str, where),
        path=path,
        corners=corners,
        cells=_string_list(data, "cells", where),
        devices=_string_list(data, "devices", where),
        ports=ports,
        pg_types=pg_types,
        roles=roles,
        lef=Path(expand(_field(data, "lef", str, where))),
        netlist=Path(expand(_field(data, "netlist", str, where))),
        spiceinit_lines=_string_list(data, "spiceinit", where),
        models=models,
        netlist_scale=netlist_scale,
        device_types=device_types,
    )


def _read_device_types(data: dict, where: str) -> tuple[float | None, dict[str, DeviceType]]:
    # A kit may leave out both keys, like [cell_roles], but not one of them
    if "netlist_scale" not in data and "device_types" not in data:
        return None, {}
    scale = _field(data, "netlist_scale", (int, float), where)
    if not math.isfinite(scale) or scale <= 0:
        raise KitError(f"{where}: key 'netlist_scale' has {scale!r}, expected a positive factor to metres")
    table = _field(data, "device_types", dict, where)

    # Match the listed devices
    listed = _string_list(data, "devices", where)
    missing = [name for name in listed if name not in table]
    strays = sorted(set(table) - set(listed))
    if missing or strays:
        raise KitError(f"{where} [device_types]: expected one table for each of devices = {listed}, "
                       f"found tables for {sorted(table)}")

    # Read each type
    device_types = {}
    for name in listed:
        inside = f"{where} [device_types.{name}]"
        entry = table[name]
        if not isinstance(entry, dict):
            raise KitError(f"{inside}: expected a table, found {entry!r}")
        unknown = sorted(set(entry) - DEVICE_KEYS)
        if unknown:
            raise KitError(f"{inside}: unknown keys {', '.join(unknown)}")
        polarity = _field(entry, "polarity", str, inside)
        if polarity not in POLARITIES:
            raise KitError(f"{inside}: key 'polarity' has {polarity!r}, expected \"n\" or \"p\"")
        rated = float(_field(entry, "rated_voltage", (int, float), inside))
        if not math.isfinite(rated) or rated <= 0:
            raise KitError(f"{inside}: key 'rated_voltage' has {rated} V, expected a positive voltage")
        device_types[name] = DeviceType(name, polarity, rated)
    return float(scale), device_types


# Model subset

INCLUDE = re.compile(r'^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
LIBRARY_CALL = re.compile(r"^\s*\.lib\s+\S+\s+\S+", re.IGNORECASE)
LIBRARY_SECTION = re.compile(r'^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$', re.IGNORECASE)
DEFINITION = re.compile(r"^\s*\.(?:model|subckt)\s", re.IGNORECASE | re.MULTILINE)


def section_lines(lines: list[str], section: str, library: Path) -> list[str]:
    """Lines between `.lib SECTION` and `.endl SECTION`."""
    start = end = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1] == section and start is None:
            start = number
        elif start is not None and len(words) == 2 and words[0].lower() == ".endl" and words[1] == section:
            end = number
            break
    if start is None or end is None:
        raise KitError(f"{library}: no .lib {section} ... .endl {section} section")
    return lines[start + 1:end]


def reached_files(line: str, base: Path) -> list[tuple[Path, str | None]]:
    """Every model file that an .include or .lib line loads, with the section read from it, in
    the order of loading; other lines load none."""
    found: list[tuple[Path, str | None]] = []

    def follow(text_line: str, folder: Path) -> None:
        call, include = LIBRARY_SECTION.match(text_line), INCLUDE.match(text_line)
        if call:
            key = ((folder / expand(call.group(1))).resolve(), call.group(2))
        elif include:
            key = ((folder / expand(include.group(1))).resolve(), None)
        else:
            return
        if key in found:
            return
        found.append(key)
        path, section = key
        lines = read_text(path, "model file").splitlines()
        for inner in lines if section is None else section_lines(lines, section, path):
            follow(inner, path.parent)

    follow(line, Path(base))
    return found


def write_model_subset(library: Path, section: str, keep: list[str], workdir: Path,
                       replacements: dict | None = None) -> ModelSubset:
    """The section's model files less those that define models and match no keep pattern. A file
    of `replacements` is loaded from its stand-in wherever the section reaches it through
    parameter files, and the deck then goes to its own folder."""
    lines = read_text(library, "model library").splitlines()
    body_lines = section_lines(lines, section, library)
    replaced = {Path(path).resolve(): Path(stand_in).absolute() for path, stand_in in (replacements or {}).items()}

    folder = workdir / (f"models_{section}_candidate" if replaced else f"models_{section}")
    folder.mkdir(parents=True, exist_ok=True)
    subset = ModelSubset(deck=folder / f"{section}.spice", kept=[], dropped=[], written=[])
    decided: dict[Path, Path | None] = {}
    root = pdk_root().resolve()

    def matches(path: Path) -> bool:
        return any(fnmatch.fnmatchcase(str(path), str(Path(pattern).resolve())) or
                   fnmatch.fnmatchcase(str(path), pattern) for pattern in keep)

    def rewrite(source_lines: list[str], base: Path, owner: Path) -> tuple[list[str], bool]:
        result, changed = [], False
        for line in source_lines:
            found = INCLUDE.match(line)
            if found:
                child = (base / found.group(1)).resolve()
                target = decide(child)
                if target is None:
                    result.append(f"* dropped {child}")
                    changed = True
                else:
                    result.append(f'.include "{target}"')
                    changed = changed or target != child
            elif LIBRARY_CALL.match(line):
                raise KitError(f"{owner}: a .lib call inside a filtered file is not supported: {line.strip()}")
            else:
                result.append(line)
        return result, changed

    def decide(path: Path) -> Path | None:
        if path in decided:
            return decided[path]
        if path in replaced:
            # Check the stand-in now, so that a missing one fails here rather than in ngspice
            read_text(replaced[path], f"stand-in for {path}")
            subset.replaced.append(path)
            decided[path] = replaced[path]
            return replaced[path]
        text = read_text(path, "model file")
        if DEFINITION.search(text):
            target = path if matches(path) else None
            (subset.kept if target else subset.dropped).append(path)
        else:
            # Parameter files stay with their model includes filtered. corners/all.spice is one of
            # them and sets .option scale=1.0u, which the cell netlists need for their micron sizes.
            filtered, changed = rewrite(text.splitlines(), path.parent, path)
            if changed:
                name = str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
                target = folder / name.replace("/", "__")
                _write_atomic(target, "\n".join(filtered) + "\n")
                subset.written.append(target)
            else:
                target = path
                subset.kept.append(path)
        decided[path] = target
        return target

    body, _ = rewrite(body_lines, library.parent.resolve(), library)
    title = f"* {library.name} section {section} without legacy discrete devices"
    if replaced:
        title = f"* {library.name} section {section} with stand-in model files"
    _write_atomic(subset.deck, "\n".join([title] + body) + "\n")
    return subset


def _write_atomic(path: Path, text: str) -> None:
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(text)
    os.replace(temporary, path)


# Liberty tokenizer

PUNCTUATION = "(){}:;,"
TOKEN = re.compile(r'\s+|\\\s*\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)


def _tokens(text: str, path: Path):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise KitError(f"{path}: cannot read Liberty text near {text[position:position + 40]!r}")
        token = match.group()
        position = match.end()
        if token[0].isspace() or token.startswith("/*") or token.startswith("\\"):
            continue
        yield token


@dataclass
class Group:
    kind: str
    arguments: list[str]
    attributes: list[tuple[str, str]] = field(default_factory=list)
    calls: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)
    statements: list[tuple[str, str | list[str]]] = field(default_factory=list)

    def attribute(self, name: str) -> str | None:
        for key, value in self.attributes:
            if key == name:
                return value
        return None

    def call(self, name: str) -> list[str] | None:
        for key, arguments in self.calls:
            if key == name:
                return arguments
        return None


class _Parser:
    def __init__(self, text: str, path: Path):
        self.path = path
        self.stream = _tokens(text, path)
        self.pending: list[str] = []

    def next(self) -> str | None:
        if self.pending:
            return self.pending.pop()
        return next(self.stream, None)

    def push(self, token: str) -> None:
        self.pending.append(token)

    def expect(self, wanted: str, context: str) -> None:
        token = self.next()
        if token != wanted:
            raise KitError(f"{self.path}: expected {wanted!r} in {context}, found {token!r}")

    def arguments(self, context: str) -> list[str]:
        values, current = [], []
        while True:
            token = self.next()
            if token is None:
                raise KitError(f"{self.path}: file ends inside {context}")
            if token == ")":
                if current or values:
                    values.append(" ".join(current))
                return values
            if token == ",":
                values.append(" ".join(current))
                current = []
            elif token in "{}:;":
                raise KitError(f"{self.path}: unexpected {token!r} in the arguments of {context}")
            else:
                current.append(token)

    def group(self, kind: str, arguments: list[str], stop_at_cell: bool = False) -> Group:
        group = Group(kind, arguments)
        context = f"{kind} ({', '.join(arguments)})"
        while True:
            token = self.next()
            if token is None:
                if stop_at_cell:
                    return group
                raise KitError(f"{self.path}: file ends inside {context}")
            if token == "}":
                return group
            if token == ";":
                continue
            if token in PUNCTUATION:
                raise KitError(f"{self.path}: unexpected {token!r} in {context}")
            name = token
            token = self.next()
            if token == ":":
                value = self.next()
                if value is None or value in PUNCTUATION:
                    raise KitError(f"{self.path}: attribute {name} in {context} has no value")
                group.attributes.append((name, value))
                group.statements.append((name, value))
                following = self.next()
                if following not in (";", None):
                    self.push(following)
            elif token == "(":
                if stop_at_cell and name == "cell":
                    return group
                raw = self.arguments(f"{name} in {context}")
                inner = [_unquote(value) for value in raw]
                token = self.next()
                if token == "{":
                    if name == "values":
                        raise KitError(f"{self.path}: values group in {context}")
                    group.groups.append(self.group(name, inner))
                else:
                    if token not in (";", None):
                        self.push(token)
                    group.calls.append((name, inner))
                    # Keep table values out of the statements that a header copies
                    if name != "values":
                        group.statements.append((name, raw))
            else:
                raise KitError(f"{self.path}: expected ':' or '(' after {name} in {context}, found {token!r}")


def _unquote(token: str) -> str:
    if len(token) >= 2 and token[0] == token[-1] == '"':
        return token[1:-1]
    return token


# Liberty header

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "K": 1e3, "M": 1e6}
THRESHOLDS = tuple(f"{kind}_pct_{edge}" for kind in
                   ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold")
                   for edge in ("rise", "fall"))
NOMINAL = ("nom_process", "nom_voltage", "nom_temperature")
COPIED = ("delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
          "leakage_power_unit", "capacitive_load_unit", "slew_derate_from_library",
          "default_max_transition") + THRESHOLDS + NOMINAL


@dataclass
class LibertyHeader:
    library_attributes: list[tuple[str, str]]
    time_unit: float
    capacitance_unit: float
    voltage_unit: float
    thresholds: dict[str, float]
    slew_derate: float
    nominal: dict
    voltage_maps: list[tuple[str, float]]
    current_unit: float | None = None
    resistance_unit: float | None = None
    power_unit: float | None = None
    library_name: str = ""
    operating_conditions: dict[str, dict[str, float]] = field(default_factory=dict)
    templates: dict[str, Group] = field(default_factory=dict, repr=False)


def _unit(text: str, base: str, name: str, path: Path) -> float:
    match = re.fullmatch(r"\s*([0-9]+(?:\.[0-9]*)?)\s*([fpnumkKM]?)(" + base + r")\s*", _unquote(text))
    if match is None or float(match.group(1)) <= 0:
        raise KitError(f"{path}: garbled {name} {text!r} (expected a positive number and a unit in {base})")
    return float(match.group(1)) * SCALE[match.group(2)]


def _number(text: str, name: str, path: Path) -> float:
    try:
        value = float(_unquote(text))
    except ValueError:
        raise KitError(f"{path}: {name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise KitError(f"{path}: {name} is {_unquote(text)}, not a finite number")
    return value


def _header_text(path: Path) -> str:
    lines = []
    try:
        with open(path, errors="replace") as handle:
            for line in handle:
                if re.match(r"\s*cell\s*\(", line):
                    break
                lines.append(line)
    except OSError as error:
        raise KitError(f"{path}: cannot read the Liberty file ({error.strerror})") from None
    return "".join(lines)


def _parse_library(text: str, path: Path) -> Group:
    parser = _Parser(text, path)
    token = parser.next()
    if token is None:
        raise KitError(f"{path}: no library header before the first cell")
    if token != "library":
        raise KitError(f"{path}: no library header (the file starts with {token!r})")
    parser.expect("(", "library")
    arguments = [_unquote(value) for value in parser.arguments("library")]
    parser.expect("{", "library")
    return parser.group("library", arguments, stop_at_cell=True)


def read_liberty_header(path) -> LibertyHeader:
    path = Path(path)
    library = _parse_library(_header_text(path), path)

    def required(name: str) -> str:
        value = library.attribute(name)
        if value is None:
            raise KitError(f"{path}: library header has no {name}")
        return value

    # Convert the units
    load = library.call("capacitive_load_unit")
    if load is None:
        raise KitError(f"{path}: library header has no capacitive_load_unit")
    if len(load) != 2 or load[1].lower() not in ("ff", "pf"):
        raise KitError(f"{path}: garbled capacitive_load_unit {load!r} (expected a number and ff or pf)")
    capacitance_unit = _number(load[0], "capacitive_load_unit", path) * (1e-15 if load[1].lower() == "ff" else 1e-12)
    if capacitance_unit <= 0:
        raise KitError(f"{path}: garbled capacitive_load_unit {load!r} (not positive)")
    optional_units = {}
    for name, base in (("current_unit", "A"), ("pulling_resistance_unit", "ohm"), ("leakage_power_unit", "W")):
        value = library.attribute(name)
        optional_units[name] = None if value is None else _unit(value, base, name, path)

    # Keep copied attributes in file order
    copied = [(name, value if isinstance(value, str) else ", ".join(value))
              for name, value in library.statements if name in COPIED]

    # Read the voltage maps
    voltage_maps = []
    for name, arguments in library.calls:
        if name == "voltage_map":
            if len(arguments) != 2:
                raise KitError(f"{path}: garbled voltage_map {arguments!r}")
            voltage_maps.append((arguments[0], _number(arguments[1], f"voltage_map {arguments[0]}", path)))

    # Read the operating conditions
    conditions = {}
    for group in library.groups:
        if group.kind == "operating_conditions" and group.arguments:
            conditions[group.arguments[0]] = {
                key: _number(group.attribute(key), f"{key} of {group.arguments[0]}", path)
                for key in ("process", "voltage", "temperature") if group.attribute(key) is not None}

    # Check the switching points, which must lie off the rails for a waveform to cross them
    thresholds = {name: _number(required(name), name, path) for name in THRESHOLDS}
    for name, value in thresholds.items():
        if not 0 < value < 100:
            raise KitError(f"{path}: {name} is {value:g}, expected a percentage between 0 and 100")
    for sense in ("rise", "fall"):
        lower, upper = (thresholds[f"slew_{end}_threshold_pct_{sense}"] for end in ("lower", "upper"))
        if not lower < upper:
            raise KitError(f"{path}: slew_lower_threshold_pct_{sense} ({lower:g}) is not below "
                           f"slew_upper_threshold_pct_{sense} ({upper:g})")
    slew_derate = _number(required("slew_derate_from_library"), "slew_derate_from_library", path)
    if not 0 < slew_derate <= 1:
        raise KitError(f"{path}: slew_derate_from_library is {slew_derate:g}, expected a factor above 0 and at most 1")

    return LibertyHeader(
        library_attributes=copied,
        time_unit=_unit(required("time_unit"), "s", "time_unit", path),
        capacitance_unit=capacitance_unit,
        voltage_unit=_unit(required("voltage_unit"), "V", "voltage_unit", path),
        thresholds=thresholds,
        slew_derate=slew_derate,
        nominal={name: _number(required(name), name, path) for name in NOMINAL},
        voltage_maps=voltage_maps,
        current_unit=optional_units["current_unit"],
        resistance_unit=optional_units["pulling_resistance_unit"],
        power_unit=optional_units["leakage_power_unit"],
        library_name=library.arguments[0] if library.arguments else "",
        operating_conditions=conditions,
        templates={group.arguments[0]: group for group in library.groups
                   if group.kind == "lu_table_template" and group.arguments},
    )



# Kit index grids

TIME_VARIABLES = ("input_net_transition", "related_pin_transition", "constrained_pin_transition",
                  "input_transition_time")
CAPACITANCE_VARIABLES = ("total_output_net_capacitance",)


def _find_cell(path: Path, cell: str) -> Group:
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{path}: cannot read the Liberty file ({error.strerror})") from None
    found = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.MULTILINE)
    if found is None:
        raise KitError(f"{path}: no cell {cell!r} in the Liberty file")
    parser = _Parser(text[found.end():], path)
    return parser.group("cell", [cell])


def _pin(cell: Group, name: str, path: Path) -> Group:
    for group in cell.groups:
        if group.kind == "pin" and name in group.arguments:
            return group
    raise KitError(f"{path}: cell {cell.arguments[0]} has no pin {name}")


def _timing(pin: Group, timing_type: str, cell: str, path: Path) -> Group:
    for group in pin.groups:
        if group.kind == "timing" and _unquote(group.attribute("timing_type") or "") == timing_type:
            return group
    raise KitError(f"{path}: cell {cell} pin {pin.arguments[0]} has no {timing_type} timing group")


def _grid(timing: Group, tables: tuple[str, ...], header: LibertyHeader, context: str, path: Path):
    table = next((group for name in tables for group in timing.groups if group.kind == name), None)
    if table is None:
        raise KitError(f"{path}: {context} has none of the tables {', '.join(tables)}")
    template_name = table.arguments[0] if table.arguments else ""
    template = header.templates.get(template_name)
    if template is None:
        raise KitError(f"{path}: {context} table {table.kind} uses unknown template {template_name!r}")
    variables, indices = [], []
    for number in (1, 2):
        variable = template.attribute(f"variable_{number}")
        index = table.call(f"index_{number}") or template.call(f"index_{number}")
        if variable is None or index is None:
            raise KitError(f"{path}: {context} table {table.kind} has no variable_{number} or index_{number}")
        variable = _unquote(variable)
        if variable in TIME_VARIABLES:
            scale = header.time_unit
        elif variable in CAPACITANCE_VARIABLES:
            scale = header.capacitance_unit
        else:
            raise KitError(f"{path}: {context} template {template_name} has unknown variable {variable}")
        words = [word for text in index for word in text.replace(",", " ").split()]
        values = np.array([_number(word, f"index_{number} of {context}", path) for word in words]) * scale
        if values.size == 0 or np.any(np.diff(values) <= 0):
            raise KitError(f"{path}: index_{number} of {context} is empty or not increasing")
        variables.append(variable)
        indices.append(values)
    return tuple(indices), tuple(variables)


def read_table(path, cell: str, pin: str, timing_type: str, table: str) -> dict:
    """One table of a Liberty file: its indices and values in seconds and farads, and variables."""
    path = Path(path)
    header = read_liberty_header(path)
    timing = _timing(_pin(_find_cell(path, cell), pin, path), timing_type, cell, path)
    context = f"cell {cell} {pin} {timing_type}"
    indices, variables = _grid(timing, (table,), header, context, path)
    group = next(group for group in timing.groups if group.kind == table)
    rows = group.call("values")
    if rows is None:
        raise KitError(f"{path}: {context} {table} has no values")
    values = np.array([[_number(word, f"values of {context} {table}", path) for word in row.replace(",", " ").split()]
                       for row in rows], dtype=object)
    try:
        values = np.array(values.tolist(), dtype=float) * header.time_unit
    except ValueError:
        raise KitError(f"{path}: {context} {table} has rows of unequal length") from None
    if values.shape != (len(indices[0]), len(indices[1])):
        raise KitError(f"{path}: {context} {table} has {values.shape} values for a {len(indices[0])} by "
                       f"{len(indices[1])} grid")
    return {"index_1": indices[0], "index_2": indices[1], "variables": variables, "values": values}


def read_kit_grids(path, cell: str, output: str = "Q", data: str = "D") -> dict:
    path = Path(path)
    header = read_liberty_header(path)
    group = _find_cell(path, cell)
    clocked = _timing(_pin(group, output, path), "rising_edge", cell, path)
    setup = _timing(_pin(group, data, path), "setup_rising", cell, path)
    delay, delay_variables = _grid(clocked, ("cell_rise", "cell_fall"), header,
                                   f"cell {cell} {output} rising_edge", path)
    constraint, constraint_variables = _grid(setup, ("rise_constraint", "fall_constraint"), header,
                                             f"cell {cell} {data} setup_rising", path)
    return {"delay": delay, "constraint": constraint,
            "delay_variables": delay_variables, "constraint_variables": constraint_variables}


# Cell area

def cell_area(kit: Kit, cell: str) -> float:
    text = read_text(kit.lef, "LEF")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if macro is None:
        raise KitError(f"{kit.lef}: no MACRO {cell} in the LEF")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if size is None:
        raise KitError(f"{kit.lef}: MACRO {cell} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise KitError(f"{kit.lef}: MACRO {cell} has a garbled SIZE {size.group(0).strip()!r}") from None
    if width <= 0 or height <= 0:
        raise KitError(f"{kit.lef}: MACRO {cell} has a non-positive SIZE")
    return round(width * height, 6)
