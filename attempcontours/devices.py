"""Cell transistors and their sweeps."""

from __future__ import annotations

import functools
import math
import re
from collections import Counter
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import numpy as np

from . import decks
from .kits import ABSOLUTE_ZERO, EXTRAPOLATION_LIMITS, Corner, Kit, expand
from .ngspice import Evaluation, run_batch, scale_name


class DeviceError(Exception):
    """A transistor, size, model bin or sweep that the bench cannot use."""


# Netlist values

SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.IGNORECASE)
PARAMETER = re.compile(r"\s*=\s*")
FINGER_KEYS = ("nf", "ng")
MULTIPLIER_KEYS = ("m", "mult")


def spice_number(text: str, where: str) -> float:
    found = NUMBER.fullmatch(text)
    if found is None:
        raise DeviceError(f"{where}: expected a number with an optional f, p, n, u or m suffix, found {text!r}")
    return float(Decimal(found.group(1)) * Decimal(repr(SUFFIXES[found.group(2).lower()])))


def size_value(text: str, scale: float, where: str) -> float:
    # ngspice multiplies every instance size by .option scale, suffix or not, so a kit netlist
    # that writes 420000u under scale=1u means 0.42 um
    return float(Decimal(repr(spice_number(text, where))) * Decimal(repr(scale)))


def _count(text: str, where: str) -> int:
    value = spice_number(text, where)
    if value < 1 or value != int(value):
        raise DeviceError(f"{where}: expected a whole count of at least 1, found {text!r}")
    return int(value)


# Cell transistors

@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    device_type: str
    width: float
    length: float
    fingers: int = 1
    multiplier: int = 1
    finger_key: str | None = None

    @property
    def finger_width(self) -> float:
        return self.width / self.fingers


def cell_devices(netlist, cell: str, scale: float) -> list[Device]:
    """Every transistor of `cell`, with drawn sizes in metres."""
    path = Path(netlist)
    try:
        lines = decks.logical_lines(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise DeviceError(f"{path}: expected a netlist, found none readable ({error})") from None

    # Find the subcircuit
    subckts = [line.split()[1] for line in lines if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    if cell not in subckts:
        raise DeviceError(f"{path}: expected a subcircuit {cell}, found {', '.join(subckts) or 'none'}")
    start = next(number for number, line in enumerate(lines)
                 if line.lower().startswith(".subckt ") and line.split()[1] == cell)

    devices = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = PARAMETER.sub("=", line).split()
        letter = words[0][0].lower()
        where = f"{path}: {cell} element {words[0]}"

        # Name the device type
        named = [word for word in words[1:] if "=" not in word]
        if letter == "x":
            if len(named) < 2:
                raise DeviceError(f"{where}: expected nodes and a subcircuit name, found {line!r}")
            device_type = named[-1]
            if device_type in subckts:
                raise DeviceError(f"{where}: expected a device of the kit, found {device_type}, a subcircuit of "
                                  f"the same file (the bench reads flat cells only)")
        elif letter == "m":
            if len(named) < 5:
                raise DeviceError(f"{where}: expected four nodes and a model name, found {line!r}")
            device_type = named[4]
        else:
            continue

        # Read the sizes
        values = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                values[key.lower()] = value
        missing = [key for key in ("w", "l") if key not in values]
        if missing:
            raise DeviceError(f"{where}: expected w= and l=, found no {' or '.join(missing)} in {line!r}")
        finger_key = next((key for key in FINGER_KEYS if key in values), None)
        multiplier_key = next((key for key in MULTIPLIER_KEYS if key in values), None)
        devices.append(Device(
            cell=cell,
            name=words[0],
            device_type=device_type,
            width=size_value(values["w"], scale, f"{where} w"),
            length=size_value(values["l"], scale, f"{where} l"),
            fingers=_count(values[finger_key], f"{where} {finger_key}") if finger_key else 1,
            multiplier=_count(values[multiplier_key], f"{where} {multiplier_key}") if multiplier_key else 1,
            finger_key=finger_key,
        ))
    if not devices:
        raise DeviceError(f"{path}: expected transistors in {cell}, found none")
    return devices


def check_device_types(kit: Kit, devices_by_cell: dict[str, list[Device]]) -> None:
    used = sorted({device.device_type for devices in devices_by_cell.values() for device in devices})
    unlisted = [name for name in used if name not in kit.devices]
    unused = [name for name in kit.devices if name not in used]
    if unlisted or unused:
        details = ([f"unlisted: {', '.join(unlisted)}"] if unlisted else []) + \
                  ([f"used by no cell: {', '.join(unused)}"] if unused else [])
        raise DeviceError(f"{kit.path}: cells {', '.join(devices_by_cell)} use device types {used}, expected "
                          f"the kit's devices {kit.devices} ({'; '.join(details)})")


def characterised_devices(kit: Kit, netlists: dict[str, Path]) -> dict[str, list[Device]]:
    """Transistors of each cell from its netlist, checked against the kit's device list."""
    scale = kit.size_scale()
    devices = {cell: cell_devices(netlist, cell, scale) for cell, netlist in netlists.items()}
    check_device_types(kit, devices)
    return devices


# Model bins

@dataclass(frozen=True)
class Bin:
    name: str
    length_min: float
    length_max: float
    width_min: float
    width_max: float

    def holds(self, length: float, width: float) -> bool:
        return _in_bin(length, self.length_min, self.length_max) and _in_bin(width, self.width_min, self.width_max)


# ngspice takes a bin from its minimum up to but not including its maximum, with 1e-15 of slack at
# the minimum, so a size on a shared edge belongs to the bin that starts there
BIN_EDGE = 1e-15
BIN_BOUNDS = ("lmin", "lmax", "wmin", "wmax")
MODEL_CARD = re.compile(r"\.model\s+(\S+)\s+(\S+)(.*)", re.IGNORECASE)
CARD_VALUE = re.compile(r"(\w+)\s*=\s*([^\s=]+)")
INCLUDE = re.compile(r'\.inc(?:lude)?\s+"?([^"\s]+)"?$', re.IGNORECASE)
LIBRARY_CALL = re.compile(r'\.lib\s+"?([^"\s]+)"?\s+(\S+)$', re.IGNORECASE)


def _in_bin(value: float, low: float, high: float) -> bool:
    return abs(value - low) < BIN_EDGE or low < value < high


def read_bins(lines: list[str], model: str, where: str) -> list[Bin]:
    """Bins named `model`.<number> among the logical lines of model cards."""
    pattern = re.compile(rf"{re.escape(model)}\.(\d+)", re.IGNORECASE)
    bins = {}
    for line in lines:
        card = MODEL_CARD.match(line)
        if card is None or pattern.fullmatch(card.group(1)) is None:
            continue
        name = card.group(1)
        text = card.group(3).replace("(", " ").replace(")", " ")
        values = {key.lower(): value for key, value in CARD_VALUE.findall(text)}
        missing = [key for key in BIN_BOUNDS if key not in values]
        if missing:
            raise DeviceError(f"{where}: bin {name} expected {', '.join(BIN_BOUNDS)}, found no {', '.join(missing)}")
        found = Bin(name, *(spice_number(values[key], f"{where}: bin {name} {key}") for key in BIN_BOUNDS))
        if name in bins and bins[name] != found:
            raise DeviceError(f"{where}: bin {name} expected once, found twice with other bounds")
        bins[name] = found
    return sorted(bins.values(), key=lambda item: int(item.name.rsplit(".", 1)[1]))


@functools.lru_cache(maxsize=None)
def _file_lines(path: Path) -> tuple[str, ...]:
    try:
        return tuple(decks.logical_lines(path.read_text(errors="replace")))
    except OSError as error:
        raise DeviceError(f"{path}: expected a model file, found none readable ({error.strerror})") from None


def _section(path: Path, section: str) -> list[str]:
    lines = _file_lines(path)
    start = next((number for number, line in enumerate(lines)
                  if line.split()[0].lower() == ".lib" and line.split()[1:] == [section]), None)
    if start is None:
        raise DeviceError(f"{path}: expected a .lib {section} section, found none")
    end = next((number for number in range(start + 1, len(lines))
                if lines[number].split()[0].lower() == ".endl"), len(lines))
    return list(lines[start + 1:end])


def model_file_lines(lines: list[str], folder: Path) -> list[str]:
    """The logical lines of model text with every .include and .lib call followed."""
    result, seen = [], set()

    def follow(cards, base):
        for card in cards:
            include, library = INCLUDE.match(card), LIBRARY_CALL.match(card)
            if include:
                key = ((base / expand(include.group(1))).resolve(), None)
            elif library:
                key = ((base / expand(library.group(1))).resolve(), library.group(2))
            else:
                result.append(card)
                continue
            if key in seen:
                continue
            seen.add(key)
            path, section = key
            follow(_file_lines(path) if section is None else _section(path, section), path.parent)

    follow(lines, folder)
    return result


def _instantiated_models(lines: list[str], device_type: str) -> list[str]:
    inside, models = False, []
    for line in lines:
        words = PARAMETER.sub("=", line).split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == device_type
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() in "mn":
            named = [word for word in words[1:] if "=" not in word]
            if len(named) >= 5 and named[4] not in models:
                models.append(named[4])
    return models


def model_bins(kit: Kit, device_type: str) -> list[Bin]:
    """Bins of the model that a device type instantiates, the same in every process of the kit;
    an empty list for an unbinned model."""
    found = {}
    for corner in kit.corners.values():
        if corner.process in found:
            continue
        lines = model_file_lines(kit.model_lines(corner, None, subset=False), kit.path.parent)
        where = f"{kit.path}: models of process {corner.process}"
        models = _instantiated_models(lines, device_type)
        if not models:
            defined = any((card := MODEL_CARD.match(line)) and card.group(1) == device_type for line in lines)
            if not defined:
                raise DeviceError(f"{where}: expected a subcircuit or model {device_type}, found none")
            models = [device_type]
        found[corner.process] = [item for model in models for item in read_bins(lines, model, where)]

    # Check that every process agrees
    processes = list(found)
    for process in processes[1:]:
        if found[process] != found[processes[0]]:
            raise DeviceError(f"{kit.path}: bins of {device_type} expected the same in every process, found "
                              f"{len(found[processes[0]])} in {processes[0]} and {len(found[process])} in {process} "
                              f"that differ")
    return found[processes[0]]


# Sizes to sweep

@dataclass(frozen=True)
class Size:
    device_type: str
    bin: str | None
    width: float
    length: float
    fingers: int
    finger_key: str | None
    count: int
    total: int


def device_bin(device: Device, bins: list[Bin]) -> str | None:
    if not bins:
        return None
    holding = [item.name for item in bins if item.holds(device.length, device.finger_width)]
    if len(holding) != 1:
        raise DeviceError(f"{device.cell} {device.name} ({device.device_type}, W/nf {device.finger_width * 1e6:.6g} "
                          f"um, L {device.length * 1e6:.6g} um): expected exactly one bin to hold it, found "
                          f"{', '.join(holding) or 'none'} among {bins[0].name} to {bins[-1].name}")
    return holding[0]


def device_sizes(devices: list[Device], kit: Kit, bins: dict[str, list[Bin]] | None = None) -> list[Size]:
    """The most common drawn size of every (device type, bin) that the devices use, where ties go to
    the smaller W and then the smaller L. `bins` gives the bins of each device type where the kit's
    model files should not be read."""
    if bins is None:
        bins = {name: model_bins(kit, name) for name in sorted({device.device_type for device in devices})}

    # Group by bin
    groups: dict[tuple[str, str | None], list[Device]] = {}
    for device in devices:
        if device.device_type not in bins:
            raise DeviceError(f"{device.cell} {device.name}: expected bins of {device.device_type}, found bins "
                              f"of {', '.join(bins) or 'no device type'}")
        key = (device.device_type, device_bin(device, bins[device.device_type]))
        groups.setdefault(key, []).append(device)

    # Pick the most common size
    sizes = []
    for (device_type, name), members in groups.items():
        counts = Counter((device.width, device.length, device.fingers) for device in members)
        (width, length, fingers), count = min(counts.items(), key=lambda item: (-item[1], *item[0]))
        finger_key = next(device.finger_key for device in members
                          if (device.width, device.length, device.fingers) == (width, length, fingers))
        sizes.append(Size(device_type, name, width, length, fingers, finger_key, count, len(members)))

    def order(size):
        rank = kit.devices.index(size.device_type) if size.device_type in kit.devices else len(kit.devices)
        number = int(size.bin.rsplit(".", 1)[1]) if size.bin else -1
        return rank, size.device_type, number
    return sorted(sizes, key=order)


# Sweeps

GATE_STEP = 0.01
LINEAR_DRAIN = 0.05
DC_PLOT = "DC transfer characteristic"
SOURCE_CURRENT = "i(vsource)"
EXPECTED_SECONDS = 5.0


@dataclass(frozen=True)
class Sweep:
    size: Size
    corner: str
    temperature: float
    drain: float
    gate: np.ndarray
    current: np.ndarray


def sweep_temperatures(corner: Corner) -> list[float]:
    """The corner's own temperature and the ends of the characterised range."""
    temperatures = [corner.temperature]
    for limit in EXTRAPOLATION_LIMITS:
        if limit not in temperatures:
            temperatures.append(limit)
    return temperatures


def gate_points(kit: Kit, corner: Corner, device_type: str) -> tuple[float, int]:
    """Last gate voltage and point count of the 10 mV sweep up to the larger of the rated
    voltage and the supply."""
    top = max(kit.device_type(device_type).rated_voltage, corner.vdd)
    steps = math.ceil(top / GATE_STEP - 1e-9)
    return round(steps * GATE_STEP, 9), steps + 1


def idvg_circuit(kit: Kit, corner: str | Corner, size: Size, temperature: float, workdir,
                 model_lines: list[str] | None = None) -> str:
    """Deck of one size; `model_lines` replaces the kit's model lines of the corner, as a signoff
    bench's header does."""
    corner = kit.corner(corner)
    if not math.isfinite(temperature) or temperature < ABSOLUTE_ZERO:
        raise DeviceError(f"sweep of {size.device_type}: expected a temperature in C, found {temperature}")
    scale = kit.size_scale()
    return decks.fill(
        "idvg.sp",
        title=f"ID-VG {size.device_type} {size.bin or 'unbinned'} {corner.name} {temperature:g} C",
        model_lines="\n".join(kit.model_lines(corner, workdir) if model_lines is None else model_lines),
        temperature=f"{temperature:g}",
        device=size.device_type,
        width=f"{size.width / scale:.9g}",
        length=f"{size.length / scale:.9g}",
        fingers=f"{size.finger_key}={size.fingers}" if size.finger_key else "",
    )


def idvg_evaluations(kit: Kit, corner: str | Corner, size: Size) -> list[Evaluation]:
    """Gate sweeps at |VDS| equal to the supply and at 50 mV. A PMOS takes negative gate and drain
    voltages, so that source and bulk stay at 0 V for both polarities."""
    corner = kit.corner(corner)
    sign = kit.device_type(size.device_type).sign
    stop, points = gate_points(kit, corner, size.device_type)
    evaluations = []
    for drain in (corner.vdd, LINEAR_DRAIN):
        evaluations.append(Evaluation(
            name=f"vds_{drain * 1000:.0f}mV",
            setup=[f"alter vdrain dc = {sign * drain:.9g}"],
            analysis=f"dc vgate 0 {sign * stop:.9g} {sign * GATE_STEP:.9g}",
            vectors=[SOURCE_CURRENT],
            plot=DC_PLOT,
            sweep_points=points,
        ))
    return evaluations


def run_sweeps(kit: Kit, corner: str | Corner, sizes: list[Size], temperature: float, folder,
               model_lines: list[str] | None = None) -> list[Sweep]:
    """ID-VG sweeps of every size at one corner and temperature, one ngspice process per size. Gate
    voltages are magnitudes, and currents are positive where the device conducts."""
    corner = kit.corner(corner)
    folder = Path(folder)
    sweeps = []
    for size in sizes:
        sign = kit.device_type(size.device_type).sign
        circuit = idvg_circuit(kit, corner, size, temperature, folder, model_lines)
        evaluations = idvg_evaluations(kit, corner, size)
        degrees = f"{temperature:g}C".replace("-", "m")
        batch = folder / decks.safe_name(f"{size.device_type}_{size.bin or 'unbinned'}_{degrees}")
        results = run_batch(batch, circuit, evaluations, EXPECTED_SECONDS, spiceinit=kit.spiceinit())

        # Apply the polarity
        stop, points = gate_points(kit, corner, size.device_type)
        for evaluation, drain in zip(evaluations, (corner.vdd, LINEAR_DRAIN)):
            raw = results[evaluation.name]
            gate = sign * raw[scale_name(evaluation.analysis)]
            expected = np.round(np.arange(points) * GATE_STEP, 9)
            if not np.allclose(gate, expected, rtol=0, atol=1e-9):
                raise DeviceError(f"{raw.path}: gate expected 0 to {stop:g} V in {GATE_STEP * 1000:g} mV steps, "
                                  f"found {gate[0]:g} to {gate[-1]:g} V")
            sweeps.append(Sweep(size, corner.name, float(temperature), drain, expected, sign * raw[SOURCE_CURRENT]))
    return sweeps

