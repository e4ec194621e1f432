"""Candidate model cards."""

from __future__ import annotations

import dataclasses
import math
import re
from dataclasses import dataclass
from decimal import Context, Decimal, InvalidOperation
from pathlib import Path

from .kits import INCLUDE, LIBRARY_SECTION, Corner, Kit, KitError, read_text, reached_files, section_lines


class CardError(Exception):
    """A card change that the bench cannot apply."""


# Card changes

PARAMETER_NAME = re.compile(r"[A-Za-z_]\w*")


def _offset_text(value: float) -> str:
    return format(float(value), "+")


def _describe(device: str, offsets: tuple, bins: tuple) -> str:
    changes = ", ".join(f"{name} {_offset_text(value)}" for name, value in offsets)
    if not bins:
        where = "every bin"
    elif len(bins) == 1:
        where = f"bin {bins[0]}"
    else:
        where = "bins " + ", ".join(str(number) for number in bins)
    return f"{device}: {changes} in {where}"


@dataclass(frozen=True)
class CardChange:
    device: str
    offsets: tuple = ()
    bins: tuple = ()
    file: Path | None = None

    def __post_init__(self):
        if not isinstance(self.device, str) or not self.device:
            raise CardError(f"card change: expected a device name, found {self.device!r}")

        # Check the offsets and put them in order
        offsets = []
        for item in self.offsets:
            if not (isinstance(item, (tuple, list)) and len(item) == 2):
                raise CardError(f"card change of {self.device}: expected (parameter, offset) pairs, found {item!r}")
            name, value = item
            if not isinstance(name, str) or not PARAMETER_NAME.fullmatch(name):
                raise CardError(f"card change of {self.device}: expected a parameter name, found {name!r}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CardError(f"card change of {self.device}: expected a finite offset of {name}, found {value!r}")
            offsets.append((name, value))
        names = [name.lower() for name, _ in offsets]
        if len(set(names)) != len(names):
            raise CardError(f"card change of {self.device}: expected each parameter once, found {names}")
        object.__setattr__(self, "offsets", tuple(sorted(offsets, key=lambda item: item[0].lower())))

        # Check the bins
        for number in self.bins:
            if isinstance(number, bool) or not isinstance(number, int) or number < 0:
                raise CardError(f"card change of {self.device}: expected bin numbers, found {number!r}")
        object.__setattr__(self, "bins", tuple(sorted(set(self.bins))))

        # Take a card file or offsets, not both
        if self.file is not None:
            object.__setattr__(self, "file", Path(self.file))
            if self.offsets or self.bins:
                raise CardError(f"card change of {self.device}: expected a card file or offsets, found both")
        elif not self.offsets:
            raise CardError(f"card change of {self.device}: expected a card file or offsets, found neither")

    def describe(self) -> str:
        if self.file is not None:
            return f"{self.device}: card file {self.file}"
        return _describe(self.device, self.offsets, self.bins)


# Definition files

def _defines(lines: list[str], device: str) -> bool:
    wanted = device.lower()
    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() not in (".subckt", ".model"):
            continue
        name = words[1].lower()
        if name == wanted or (words[0].lower() == ".model" and re.fullmatch(rf"{re.escape(wanted)}\.\d+", name)):
            return True
    return False


def _defining_files(lines: list[str], base: Path, device: str) -> list[Path]:
    found = []
    for line in lines:
        for path, section in reached_files(line, base):
            text = read_text(path, "model file").splitlines()
            if _defines(text if section is None else section_lines(text, section, path), device):
                if path not in found:
                    found.append(path)
    return found


def definition_file(kit: Kit, corner: str | Corner, device: str) -> Path:
    """The kit file that holds `.subckt DEVICE`, `.model DEVICE` or its `.model DEVICE.N` bins."""
    try:
        corner = kit.corner(corner)
        lines = kit.model_lines(corner, None, subset=False)
        found = _defining_files(lines, kit.path.parent, device)
    except KitError as error:
        raise CardError(str(error)) from None
    if len(found) != 1:
        raise CardError(f"{kit.path}: expected one model file of corner {corner.name} to define {device}, found "
                        f"{len(found)}{': ' + ', '.join(map(str, found)) if found else ''}")
    return found[0]


# Derived cards

SCALES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "mil": "25.4e-6", "m": "1e-3", "u": "1e-6",
          "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
IDENTIFIER = re.compile(r"[A-Za-z_][\w.]*")
VALUE = r"\{[^{}]*(?:\{[^{}]*\}[^{}]*)*\}|'[^']*'|[^\s(),{}'=]+"
INLINE_COMMENT = re.compile(r"\s\$|;")
LEAST_DIGITS = 10
BIN_NAME = re.compile(r"(.+)\.(\d+)")


def _assignment(name: str) -> re.Pattern:
    return re.compile(rf"(?<![\w.$])({re.escape(name)})(\s*=\s*)({VALUE})", re.IGNORECASE)


def _code(line: str) -> tuple[str, str]:
    """A line split ahead of its inline comment."""
    found = INLINE_COMMENT.search(line)
    return (line, "") if found is None else (line[:found.start()], line[found.start():])


def _sum(value: str, offset: float, where: str) -> str:
    """`value` plus `offset`, exact to ten significant digits or the value's own, where it has more."""
    if value[0] in "{'":
        return f"{{({value[1:-1]})+({float(offset)!r})}}"
    found = NUMBER.fullmatch(value)
    if found is None:
        if IDENTIFIER.fullmatch(value):
            return f"{{({value})+({float(offset)!r})}}"
        raise CardError(f"{where}: expected a number or an expression, found {value!r}")
    try:
        mantissa = Decimal(found.group(1))
    except InvalidOperation:
        raise CardError(f"{where}: expected a number, found {value!r}") from None
    scale = Decimal(SCALES[found.group(2).lower()]) if found.group(2) else Decimal(1)
    digits = max(LEAST_DIGITS, len(mantissa.normalize().as_tuple().digits))
    total = Context(prec=digits).plus(mantissa * scale + Decimal(repr(float(offset))))
    if offset and total == mantissa * scale:
        raise CardError(f"{where}: an offset of {offset!r} is lost in the digits of {value!r}")
    return format(total.normalize(), "g")


def _logical_lines(lines: list[str]) -> list[list[int]]:
    """Physical line numbers of each logical line; comment and blank lines belong to none."""
    groups: list[list[int]] = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and groups:
            groups[-1].append(number)
        else:
            groups.append([number])
    return groups


def _absolute_paths(line: str, base: Path) -> str:
    include, call = INCLUDE.match(line), LIBRARY_SECTION.match(line)
    found = include or call
    if found is None or found.group(1).startswith(("/", "$")):
        return line
    indent = line[:len(line) - len(line.lstrip())]
    keyword = line.split()[0]
    path = (base / found.group(1)).resolve()
    return f'{indent}{keyword} "{path}"' + (f" {call.group(2)}" if call else "")


def write_derived_card(source, device: str, offsets, bins, target) -> dict:
    """A copy of `source` with each offset added to its parameter wherever the device's definition
    assigns it, and the number of assignments changed by model or line name."""
    source, target = Path(source), Path(target)
    if target.absolute().resolve() == source.absolute().resolve():
        raise CardError(f"{target}: a derived card must not be written over its source")
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CardError(f"{source}: expected a readable model file, found none ({error})") from None
    change = CardChange(device, tuple(offsets), tuple(bins))
    lines = text.splitlines()
    base = source.parent.resolve()
    wanted = device.lower()

    # Find the lines of the definition
    editable: list[tuple[list[int], str, str | None]] = []
    bins_found: set[int] = set()
    defined, depth = False, 0
    for group in _logical_lines(lines):
        words = lines[group[0]].split()
        keyword = words[0].lower()
        name = words[1] if len(words) > 1 else ""
        if keyword == ".subckt":
            if depth:
                depth += 1
            elif name.lower() == wanted:
                depth, defined = 1, True
            continue
        if keyword == ".ends":
            depth = max(depth - 1, 0)
            continue
        numbered = BIN_NAME.fullmatch(name)
        if keyword == ".model" and (depth or name.lower() == wanted or
                                    (numbered and numbered.group(1).lower() == wanted)):
            defined = True
            if numbered:
                bins_found.add(int(numbered.group(2)))
            editable.append((group, name, numbered.group(2) if numbered else None))
        elif depth and (keyword == ".param" or not keyword.startswith(".")):
            editable.append((group, ".param" if keyword == ".param" else words[0], None))
    if not defined:
        raise CardError(f"{source}: expected .subckt {device} or .model {device}, found neither")
    missing = [number for number in change.bins if number not in bins_found]
    if missing:
        shown = ", ".join(str(number) for number in sorted(bins_found)) or "none"
        raise CardError(f"{source}: expected bins {', '.join(map(str, missing))} of {device}, found bins {shown}")
    if change.bins:
        editable = [item for item in editable if item[2] is not None and int(item[2]) in change.bins]

    # Group the changed bins by model
    families: dict[str, list[str]] = {}
    for _, name, number in editable:
        if number is not None:
            families.setdefault(name[:-len(number) - 1], []).append(name)

    # Add the offsets
    changed: dict[str, int] = {}
    for parameter, offset in change.offsets:
        pattern = _assignment(parameter)
        holders = set()
        for group, name, _ in editable:
            expected = len(pattern.findall(" ".join(_code(lines[number])[0] for number in group)))
            count = 0
            for number in group:
                code, comment = _code(lines[number])
                where = f"{source} line {number + 1} ({name} {parameter})"
                code, hits = pattern.subn(
                    lambda found: found.group(1) + found.group(2) + _sum(found.group(3), offset, where), code)
                if hits:
                    lines[number] = code + comment
                    count += hits
            if count != expected:
                raise CardError(f"{source} line {group[0] + 1}: expected each {parameter} of {name} on one line "
                                f"with its value, found it split")
            if count:
                changed[name] = changed.get(name, 0) + count
                holders.add(name)
        if not holders:
            where = f"bins {', '.join(map(str, change.bins))} of " if change.bins else ""
            raise CardError(f"{source}: expected parameter {parameter} to be assigned in {where}{device}, "
                            f"found no assignment")

        # Refuse a parameter that some changed bins of a model set and others leave at its default
        for family, names in families.items():
            lacking = [name for name in names if name not in holders]
            if lacking and len(lacking) < len(names):
                raise CardError(f"{source}: expected {parameter} in every changed bin of {family}, found none in "
                                f"{', '.join(lacking)}")

    # Write the copy
    header = f"* {_describe(device, change.offsets, change.bins)}, derived from {source}"
    body = [_absolute_paths(line, base) for line in lines]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([header] + body) + "\n")
    return changed


# Candidate kits

def candidate_kit(kit: Kit, corner: str | Corner, change: CardChange, folder) -> tuple[Kit, dict]:
    """The kit with the changed card in place of the file that defines the device."""
    if change.device not in kit.devices:
        raise CardError(f"{kit.path}: expected one of the kit's devices ({', '.join(kit.devices)}), "
                        f"found {change.device!r}")
    source = definition_file(kit, corner, change.device)
    if source in {Path(path).resolve() for path in kit.replacements}:
        raise CardError(f"{kit.path}: {source} already has a stand-in, so a second change cannot be applied")

    if change.file is not None:
        stand_in = change.file.absolute()
        if not stand_in.is_file():
            raise CardError(f"{stand_in}: expected the card file for {change.device}, found none")
        try:
            found = _defining_files([f'.include "{stand_in}"'], stand_in.parent, change.device)
        except KitError as error:
            raise CardError(f"{stand_in}: expected a readable card file for {change.device} ({error})") from None
        if not found:
            raise CardError(f"{stand_in}: expected .subckt {change.device} or .model {change.device} in the card "
                            f"file or the files it includes, found neither")
        changed = {}
    else:
        stand_in = Path(folder).absolute() / f"{change.device}__{source.name}"
        changed = write_derived_card(source, change.device, change.offsets, change.bins, stand_in)

    candidate = dataclasses.replace(kit, replacements={**kit.replacements, source: stand_in})
    return candidate, {"source": str(source), "stand_in": str(stand_in), "changed": changed,
                       "describe": change.describe()}
