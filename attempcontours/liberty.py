"""Liberty library writer."""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TIME_VARIABLES = ("input_net_transition", "related_pin_transition", "constrained_pin_transition")
CAPACITANCE_VARIABLES = ("total_output_net_capacitance",)

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TABLE_NAMES = DELAY_TABLES + CONSTRAINT_TABLES
TABLE_PARTNERS = {
    "cell_rise": "rise_transition",
    "rise_transition": "cell_rise",
    "cell_fall": "fall_transition",
    "fall_transition": "cell_fall",
}
DELAY_VARIABLES = {"input_net_transition", "total_output_net_capacitance"}
CONSTRAINT_VARIABLES = {"related_pin_transition", "constrained_pin_transition"}

VARIABLE_LABELS = {
    "input_net_transition": "slew",
    "total_output_net_capacitance": "load",
    "related_pin_transition": "related",
    "constrained_pin_transition": "constrained",
}

THRESHOLD_NAMES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
NOMINAL_NAMES = ("nom_process", "nom_voltage", "nom_temperature")

# Drop these kit attributes. The writer sets its own comment and conditions, and it writes no wire-load groups.
OWN_ATTRIBUTES = {"comment", "default_operating_conditions", "default_wire_load", "default_wire_load_selection"}

TIME_SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAPACITANCE_SCALES = {"mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}
VOLTAGE_SCALES = {"v": 1.0, "mv": 1e-3}

TEMPERATURE_RANGE = (-40.0, 125.0)
SIGNIFICANT_DIGITS = 8


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray
    variable_1: str
    variable_2: str


@dataclass
class Arc:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    tables: dict[str, Table]
    when: str | None = None
    sdf_cond: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    clock: bool = False
    function: str | None = None
    arcs: list[Arc] = field(default_factory=list)
    related_power_pin: str | None = None
    related_ground_pin: str | None = None


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass
class FlipFlop:
    state: str
    state_inverted: str
    clocked_on: str
    next_state: str
    clear: str | None = None
    preset: str | None = None
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None


@dataclass
class CellModel:
    name: str
    area: float
    pg_pins: list[PgPin]
    pins: list[Pin]
    ff: FlipFlop


@dataclass
class CornerInfo:
    name: str
    process: float
    voltage: float
    temperature: float
    extrapolated: bool


def number(value: float) -> str:
    return f"{float(value):.{SIGNIFICANT_DIGITS}g}"


def number_list(values) -> str:
    return ", ".join(number(value) for value in values)


def unquote(text: str) -> str:
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return text


def is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def parse_scaled(text: str, scales: dict[str, float], what: str) -> float:
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*", unquote(text))
    if not match or match.group(2).lower() not in scales:
        raise ValueError(f"header {what} {text!r} is not a known unit")
    return float(match.group(1)) * scales[match.group(2).lower()]


def parse_capacitive_load_unit(text: str) -> float:
    parts = [unquote(part) for part in text.strip().strip("()").split(",")]
    if len(parts) != 2 or not is_number(parts[0]) or parts[1].lower() not in CAPACITANCE_SCALES:
        raise ValueError(f"header capacitive_load_unit {text!r} is not (value, unit)")
    return float(parts[0]) * CAPACITANCE_SCALES[parts[1].lower()]


def scaled_text(value: float, scales: dict[str, float], what: str) -> str:
    # pick the largest unit that leaves a mantissa of at least 1
    for suffix, scale in sorted(scales.items(), key=lambda item: -item[1]):
        if value >= scale * (1 - 1e-9):
            return f"{value / scale:.6g}{suffix}"
    raise ValueError(f"header {what} {value!r} has no Liberty unit")


def capacitive_load_text(value: float) -> str:
    for suffix in ("pf", "ff"):
        mantissa = value / CAPACITANCE_SCALES[suffix]
        if mantissa >= 1 - 1e-9:
            return f"{mantissa:.6g},{suffix}"
    raise ValueError(f"header capacitance unit {value!r} has no Liberty unit")


def same(first: float, second: float) -> bool:
    return math.isclose(first, second, rel_tol=1e-9)


def header_attributes(header) -> list[tuple[str, str]]:
    """Return (name, Liberty text) for the library's simple and unit attributes."""
    for name, value in (("time_unit", header.time_unit), ("capacitance_unit", header.capacitance_unit),
                        ("voltage_unit", header.voltage_unit)):
        if not (value > 0 and math.isfinite(value)):
            raise ValueError(f"header {name} {value!r} is not a positive number")
    missing = [name for name in THRESHOLD_NAMES if name not in header.thresholds]
    missing += [name for name in NOMINAL_NAMES if name not in header.nominal]
    if missing:
        raise ValueError(f"header lacks {', '.join(missing)}")

    # derive from the typed fields
    derived: dict[str, tuple[str, object]] = {
        "delay_model": ("table_lookup", "table_lookup"),
        "time_unit": (f'"{scaled_text(header.time_unit, TIME_SCALES, "time unit")}"', header.time_unit),
        "voltage_unit": (f'"{scaled_text(header.voltage_unit, {"V": 1.0, "mV": 1e-3}, "voltage unit")}"',
                         header.voltage_unit),
        "capacitive_load_unit": (capacitive_load_text(header.capacitance_unit), header.capacitance_unit),
    }
    for name in THRESHOLD_NAMES:
        derived[name] = (number(header.thresholds[name]), float(header.thresholds[name]))
    derived["slew_derate_from_library"] = (number(header.slew_derate), float(header.slew_derate))
    derived["nom_process"] = (number(header.nominal["nom_process"]), float(header.nominal["nom_process"]))
    derived["nom_voltage"] = (number(header.nominal["nom_voltage"] / header.voltage_unit),
                              header.nominal["nom_voltage"] / header.voltage_unit)
    derived["nom_temperature"] = (number(header.nominal["nom_temperature"]),
                                  float(header.nominal["nom_temperature"]))

    # copy the kit's attributes and check them against the typed fields
    attributes = []
    seen = set()
    for name, raw in header.library_attributes:
        if name in OWN_ATTRIBUTES or name in seen:
            continue
        seen.add(name)
        if name in derived:
            text, expected = derived[name]
            if name == "time_unit":
                found = parse_scaled(raw, TIME_SCALES, name)
            elif name == "voltage_unit":
                found = parse_scaled(raw, VOLTAGE_SCALES, name)
            elif name == "capacitive_load_unit":
                found = parse_capacitive_load_unit(raw)
            elif name == "delay_model":
                found = unquote(raw)
            elif is_number(unquote(raw)):
                found = float(unquote(raw))
            else:
                raise ValueError(f"header attribute {name} {raw!r} is not a number")
            matches = found == expected if isinstance(expected, str) else same(found, expected)
            if not matches:
                raise ValueError(f"header attribute {name} is {raw!r} but the header fields give {text}")
            attributes.append((name, text))
            continue
        value = unquote(raw)
        attributes.append((name, value if is_number(value) else f'"{value}"'))

    # add what the kit's list left out
    for name, (text, _) in derived.items():
        if name not in seen:
            attributes.append((name, text))
    return attributes


def check_table(table: Table, key: str, where: str) -> None:
    if key not in TABLE_NAMES:
        raise ValueError(f"{where}: unknown table {key!r}")
    allowed = DELAY_VARIABLES if key in DELAY_TABLES else CONSTRAINT_VARIABLES
    if {table.variable_1, table.variable_2} != allowed:
        raise ValueError(f"{where} {key}: variables {table.variable_1}, {table.variable_2} "
                         f"are not {' and '.join(sorted(allowed))}")
    for name in ("index_1", "index_2"):
        index = np.asarray(getattr(table, name), dtype=float)
        if index.ndim != 1 or index.size == 0:
            raise ValueError(f"{where} {key}: {name} is not a non-empty list")
        if not np.all(np.isfinite(index)):
            raise ValueError(f"{where} {key}: {name} holds NaN or infinity")
        if np.any(np.diff(index) <= 0):
            raise ValueError(f"{where} {key}: {name} is not strictly increasing ({index.tolist()})")
    values = np.asarray(table.values, dtype=float)
    shape = (len(table.index_1), len(table.index_2))
    if values.shape != shape:
        raise ValueError(f"{where} {key}: values have shape {values.shape}, expected {shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{where} {key}: values hold NaN or infinity")


def check_cells(cells: list[CellModel], voltage_names: set[str]) -> None:
    if not cells:
        raise ValueError("no cells to write")
    names = [cell.name for cell in cells]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise ValueError(f"duplicate cells {', '.join(duplicates)}")

    for cell in cells:
        if not (cell.area > 0 and math.isfinite(cell.area)):
            raise ValueError(f"cell {cell.name}: area {cell.area!r} is not a positive number")
        pg_names = {pg_pin.name for pg_pin in cell.pg_pins}
        for pg_pin in cell.pg_pins:
            if pg_pin.voltage_name not in voltage_names:
                raise ValueError(f"cell {cell.name} pg_pin {pg_pin.name}: voltage_name "
                                 f"{pg_pin.voltage_name} has no voltage_map entry")
        pin_names = [pin.name for pin in cell.pins]
        for pin in cell.pins:
            if pin_names.count(pin.name) > 1:
                raise ValueError(f"cell {cell.name}: pin {pin.name} appears twice")
            if pin.direction not in ("input", "output"):
                raise ValueError(f"cell {cell.name} pin {pin.name}: direction {pin.direction!r}")
            for power in (pin.related_power_pin, pin.related_ground_pin):
                if power is not None and power not in pg_names:
                    raise ValueError(f"cell {cell.name} pin {pin.name}: {power} is not a pg_pin of the cell")
            for arc in pin.arcs:
                where = f"cell {cell.name} pin {pin.name} arc {arc.related_pin} {arc.timing_type}"
                if arc.related_pin not in pin_names:
                    raise ValueError(f"{where}: related pin is not a pin of the cell")
                if not arc.tables:
                    raise ValueError(f"{where}: no tables")
                for key, table in arc.tables.items():
                    check_table(table, key, where)
                    partner = TABLE_PARTNERS.get(key)
                    if partner is not None and partner not in arc.tables:
                        raise ValueError(f"{where}: {key} without {partner}")


def index_scale(variable: str, header) -> float:
    if variable in TIME_VARIABLES:
        return header.time_unit
    if variable in CAPACITANCE_VARIABLES:
        return header.capacitance_unit
    raise ValueError(f"unknown table variable {variable!r}")


class Templates:
    """Collect lu_table_template groups, one per distinct written grid."""

    def __init__(self, header):
        self.header = header
        self.names: dict[tuple, str] = {}

    def grid(self, table: Table) -> tuple:
        index_1 = number_list(np.asarray(table.index_1, dtype=float) / index_scale(table.variable_1, self.header))
        index_2 = number_list(np.asarray(table.index_2, dtype=float) / index_scale(table.variable_2, self.header))
        return table.variable_1, table.variable_2, index_1, index_2

    def name(self, table: Table) -> str:
        key = self.grid(table)
        if key not in self.names:
            base = (f"{VARIABLE_LABELS[table.variable_1]}_{VARIABLE_LABELS[table.variable_2]}"
                    f"_{len(table.index_1)}x{len(table.index_2)}")
            taken = set(self.names.values())
            name = base
            count = 1
            while name in taken:
                count += 1
                name = f"{base}_{count}"
            self.names[key] = name
        return self.names[key]

    def lines(self) -> list[str]:
        lines = []
        for (variable_1, variable_2, index_1, index_2), name in self.names.items():
            lines += [
                f"  lu_table_template ({name}) {{",
                f"    variable_1 : {variable_1};",
                f"    variable_2 : {variable_2};",
                f'    index_1 ("{index_1}");',
                f'    index_2 ("{index_2}");',
                "  }",
            ]
        return lines


def table_lines(key: str, table: Table, templates: Templates, header) -> list[str]:
    _, _, index_1, index_2 = templates.grid(table)
    values = np.asarray(table.values, dtype=float) / header.time_unit
    rows = [f'"{number_list(row)}"' for row in values]
    lines = [
        f"        {key} ({templates.name(table)}) {{",
        f'          index_1 ("{index_1}");',
        f'          index_2 ("{index_2}");',
        "          values ( \\",
    ]
    lines += [f"            {row}, \\" for row in rows[:-1]]
    lines += [f"            {rows[-1]} \\", "          );", "        }"]
    return lines


def pin_lines(pin: Pin, templates: Templates, header) -> list[str]:
    lines = [f'    pin ("{pin.name}") {{', f"      direction : {pin.direction};"]
    if pin.clock:
        lines.append("      clock : true;")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = getattr(pin, name)
        if value is not None:
            lines.append(f"      {name} : {number(value / header.capacitance_unit)};")
    if pin.function is not None:
        lines.append(f'      function : "{pin.function}";')
    if pin.related_power_pin is not None:
        lines.append(f'      related_power_pin : "{pin.related_power_pin}";')
    if pin.related_ground_pin is not None:
        lines.append(f'      related_ground_pin : "{pin.related_ground_pin}";')

    for arc in pin.arcs:
        lines += ["      timing () {", f'        related_pin : "{arc.related_pin}";',
                  f"        timing_type : {arc.timing_type};"]
        if arc.timing_sense is not None:
            lines.append(f"        timing_sense : {arc.timing_sense};")
        if arc.when is not None:
            lines.append(f'        when : "{arc.when}";')
        if arc.sdf_cond is not None:
            lines.append(f'        sdf_cond : "{arc.sdf_cond}";')
        for key in TABLE_NAMES:
            if key in arc.tables:
                lines += table_lines(key, arc.tables[key], templates, header)
        lines.append("      }")
    lines.append("    }")
    return lines


def cell_lines(cell: CellModel, templates: Templates, header) -> list[str]:
    lines = [f'  cell ("{cell.name}") {{', f"    area : {number(cell.area)};"]
    for pg_pin in cell.pg_pins:
        lines += [f'    pg_pin ("{pg_pin.name}") {{', f"      pg_type : {pg_pin.pg_type};",
                  f'      voltage_name : "{pg_pin.voltage_name}";', "    }"]

    flop = cell.ff
    lines += [f'    ff ("{flop.state}", "{flop.state_inverted}") {{',
              f'      clocked_on : "{flop.clocked_on}";', f'      next_state : "{flop.next_state}";']
    for name in ("clear", "preset"):
        if getattr(flop, name) is not None:
            lines.append(f'      {name} : "{getattr(flop, name)}";')
    for name in ("clear_preset_var1", "clear_preset_var2"):
        if getattr(flop, name) is not None:
            lines.append(f"      {name} : {getattr(flop, name)};")
    lines.append("    }")

    for pin in cell.pins:
        lines += pin_lines(pin, templates, header)
    lines.append("  }")
    return lines


def write_library(path, header, corner: CornerInfo, cells: list[CellModel], library_name: str,
                  comment: str) -> Path:
    """Write one Liberty library for a kit and corner, atomically."""
    path = Path(path)
    if "*/" in comment or "\n" in comment:
        raise ValueError("comment must be one line without '*/'")
    voltage_names = {name for name, _ in header.voltage_maps}
    attributes = header_attributes(header)
    check_cells(cells, voltage_names)

    # build the cells first so the templates are known
    templates = Templates(header)
    body = []
    for cell in cells:
        body += cell_lines(cell, templates, header)

    low, high = TEMPERATURE_RANGE
    extrapolated = corner.extrapolated or not (low <= corner.temperature <= high)

    lines = [f"/* {comment} */", f'library ("{library_name}") {{']
    if extrapolated:
        lines.append(f'  comment : "Extrapolated corner: temperature {number(corner.temperature)} C '
                     f'lies outside the kit range of {low:g} to {high:g} C";')
    for name, text in attributes:
        if name == "capacitive_load_unit":
            lines.append(f"  capacitive_load_unit ({text});")
        else:
            lines.append(f"  {name} : {text};")
    for name, voltage in header.voltage_maps:
        lines.append(f'  voltage_map ("{name}", {number(voltage / header.voltage_unit)});')
    lines += [
        f'  operating_conditions ("{corner.name}") {{',
        f"    process : {number(corner.process)};",
        f"    voltage : {number(corner.voltage / header.voltage_unit)};",
        f"    temperature : {number(corner.temperature)};",
        "    tree_type : balanced_tree;",
        "  }",
        f'  default_operating_conditions : "{corner.name}";',
    ]
    lines += templates.lines()
    lines += body
    lines.append("}")
    text = "\n".join(lines) + "\n"

    # Write under a temporary name and rename. The file is created with mode 0666 less the umask,
    # since mkstemp would leave it readable by its owner only.
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.parent / f".{path.name}.{os.getpid()}.{os.urandom(4).hex()}.tmp"
    handle = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
