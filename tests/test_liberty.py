"""Liberty writer tests."""

import copy
import math
import os
import stat
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from attempcontours.liberty import (
    Arc,
    CellModel,
    CornerInfo,
    FlipFlop,
    PgPin,
    Pin,
    Table,
    write_library,
)

PS = 1e-12
FF = 1e-15

# made-up test grids and numbers, not from any kit
SLEWS = np.array([10, 50, 200]) * PS
LOADS = np.array([0.5, 2.5, 10, 40]) * FF
RELATED = np.array([20, 100, 400]) * PS
CONSTRAINED = np.array([20, 100, 400]) * PS

THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
}


def make_header(library_attributes=None, time_unit=1e-9, capacitance_unit=1e-12):
    if library_attributes is None:
        library_attributes = [
            ("delay_model", "table_lookup"),
            ("time_unit", '"1ns"'),
            ("voltage_unit", '"1V"'),
            ("current_unit", '"1mA"'),
            ("leakage_power_unit", '"1nW"'),
            ("pulling_resistance_unit", '"1kohm"'),
            ("capacitive_load_unit", "1,pf"),
            ("default_max_transition", "1.5"),
            ("default_operating_conditions", '"tt_025C_1v80"'),
        ] + [(name, f"{value:g}") for name, value in THRESHOLDS.items()]
    return SimpleNamespace(
        library_attributes=library_attributes,
        time_unit=time_unit,
        capacitance_unit=capacitance_unit,
        voltage_unit=1.0,
        thresholds=dict(THRESHOLDS),
        slew_derate=1.0,
        nominal={"nom_process": 1.0, "nom_voltage": 1.8, "nom_temperature": 25.0},
        voltage_maps=[("VPWR", 1.8), ("VGND", 0.0), ("VPB", 1.8), ("VNB", 0.0)],
    )


def delay_table(base, slope=0.4, resistance=4e3):
    values = base + slope * SLEWS[:, None] + resistance * LOADS[None, :]
    return Table(SLEWS.copy(), LOADS.copy(), values, "input_net_transition", "total_output_net_capacitance")


def constraint_table(base):
    values = base + 0.2 * RELATED[:, None] - 0.1 * CONSTRAINED[None, :]
    return Table(RELATED.copy(), CONSTRAINED.copy(), values, "related_pin_transition", "constrained_pin_transition")


def make_cell(name="test_dfrtp"):
    clock_arc = Arc("CLK", "rising_edge", "non_unate", {
        "cell_rise": delay_table(300 * PS),
        "rise_transition": delay_table(40 * PS, 0.05, 6e3),
        "cell_fall": delay_table(280 * PS),
        "fall_transition": delay_table(30 * PS, 0.05, 4e3),
    })
    clear_arc = Arc("RESET_B", "clear", "positive_unate", {
        "cell_fall": delay_table(250 * PS),
        "fall_transition": delay_table(30 * PS, 0.05, 4e3),
    })
    setup_arc = Arc("CLK", "setup_rising", None, {
        "rise_constraint": constraint_table(60 * PS),
        "fall_constraint": constraint_table(90 * PS),
    })
    hold_arc = Arc("CLK", "hold_rising", None, {
        "rise_constraint": constraint_table(-30 * PS),
        "fall_constraint": constraint_table(-50 * PS),
    })
    recovery_arc = Arc("CLK", "recovery_rising", None, {"rise_constraint": constraint_table(120 * PS)})
    power = {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}
    pins = [
        Pin("CLK", "input", 1.8 * FF, 1.85 * FF, 1.75 * FF, clock=True, **power),
        Pin("D", "input", 1.7 * FF, 1.72 * FF, 1.68 * FF, arcs=[setup_arc, hold_arc], **power),
        Pin("RESET_B", "input", 2.5 * FF, 2.6 * FF, 2.4 * FF, arcs=[recovery_arc], **power),
        Pin("Q", "output", None, None, None, function="IQ", arcs=[clock_arc, clear_arc], **power),
    ]
    pg_pins = [
        PgPin("VPWR", "primary_power", "VPWR"),
        PgPin("VGND", "primary_ground", "VGND"),
        PgPin("VPB", "nwell", "VPB"),
        PgPin("VNB", "pwell", "VNB"),
    ]
    flop = FlipFlop("IQ", "IQN", clocked_on="CLK", next_state="D", clear="!RESET_B")
    return CellModel(name, 25.024, pg_pins, pins, flop)


def make_corner(temperature=25.0, extrapolated=False):
    return CornerInfo("tt_025C_1v80", 1.0, 1.8, temperature, extrapolated)


def write(tmp_path, header=None, corner=None, cells=None, comment="atc test run"):
    return write_library(
        tmp_path / "out.lib",
        header if header is not None else make_header(),
        corner if corner is not None else make_corner(),
        cells if cells is not None else [make_cell()],
        "test_library",
        comment,
    )


def parse(path):
    return parse_liberty(Path(path).read_text())


def find(groups, name):
    found = [group for group in groups if str(group.args[0]).strip('"') == name]
    assert len(found) == 1, f"expected one group named {name}, found {len(found)}"
    return found[0]


def timing(library, cell, pin, related, timing_type):
    pin_group = find(find(library.get_groups("cell"), cell).get_groups("pin"), pin)
    for group in pin_group.get_groups("timing"):
        if str(group["related_pin"]).strip('"') == related and str(group["timing_type"]) == timing_type:
            return group
    raise AssertionError(f"no {timing_type} arc from {related} on {cell}/{pin}")


def attribute(group, name):
    return str(group[name]).strip('"')


def assert_refused(tmp_path, message, **arguments):
    with pytest.raises(ValueError, match=message):
        write(tmp_path, **arguments)
    assert list(tmp_path.iterdir()) == [], f"files left behind: {list(tmp_path.iterdir())}"


def test_unit_conversion_at_one_point(tmp_path):
    cell = make_cell()
    table = cell.pins[3].arcs[0].tables["cell_rise"]
    table.values[1, 2] = 123.4 * PS
    library = parse(write(tmp_path, cells=[cell]))
    group = timing(library, "test_dfrtp", "Q", "CLK", "rising_edge").get_groups("cell_rise")[0]
    print("cell_rise[1, 2] written as", group.get_array("values")[1, 2])
    assert group.get_array("values")[1, 2] == pytest.approx(0.1234, rel=1e-9)
    assert group.get_array("index_2")[0, 1] == pytest.approx(0.0025, rel=1e-9)
    assert group.get_array("index_1")[0, 1] == pytest.approx(0.05, rel=1e-9)
    pin = find(find(library.get_groups("cell"), "test_dfrtp").get_groups("pin"), "RESET_B")
    assert float(pin["capacitance"]) == pytest.approx(0.0025, rel=1e-9)


def test_unit_conversion_in_picoseconds_and_femtofarads(tmp_path):
    attributes = [("time_unit", '"1ps"'), ("capacitive_load_unit", '1,"ff"')]
    header = make_header(attributes, time_unit=1e-12, capacitance_unit=1e-15)
    cell = make_cell()
    cell.pins[3].arcs[0].tables["cell_rise"].values[1, 2] = 123.4 * PS
    path = write(tmp_path, header=header, cells=[cell])
    library = parse(path)
    group = timing(library, "test_dfrtp", "Q", "CLK", "rising_edge").get_groups("cell_rise")[0]
    assert group.get_array("values")[1, 2] == pytest.approx(123.4, rel=1e-9)
    assert group.get_array("index_2")[0, 1] == pytest.approx(2.5, rel=1e-9)
    assert "capacitive_load_unit (1,ff);" in path.read_text()


@pytest.mark.parametrize("attributes", [[("time_unit", '"1ms"')], []], ids=["kit_text", "derived"])
def test_unit_conversion_in_milliseconds(tmp_path, attributes):
    header = make_header(attributes, time_unit=1e-3)
    cell = make_cell()
    cell.pins[3].arcs[0].tables["cell_rise"].values[1, 2] = 123.4 * PS
    path = write(tmp_path, header=header, cells=[cell])
    library = parse(path)
    group = timing(library, "test_dfrtp", "Q", "CLK", "rising_edge").get_groups("cell_rise")[0]
    print("time_unit", attribute(library, "time_unit"), "cell_rise[1, 2]", group.get_array("values")[1, 2])
    assert attribute(library, "time_unit") == "1ms"
    assert group.get_array("values")[1, 2] == pytest.approx(1.234e-7, rel=1e-9)
    assert group.get_array("index_1")[0, 1] == pytest.approx(5e-8, rel=1e-9)
    assert group.get_array("index_2")[0, 1] == pytest.approx(0.0025, rel=1e-9)


@pytest.mark.parametrize("value", [1.23456789e-10, 9.87654321e-13, 4.4444444e-9, -3.21098765e-11])
def test_digits_keep_relative_precision(tmp_path, value):
    cell = make_cell()
    cell.pins[1].arcs[0].tables["rise_constraint"].values[0, 0] = value
    library = parse(write(tmp_path, cells=[cell]))
    group = timing(library, "test_dfrtp", "D", "CLK", "setup_rising").get_groups("rise_constraint")[0]
    written = group.get_array("values")[0, 0] * 1e-9
    assert abs(written - value) <= 1e-6 * abs(value), f"{value} written as {written}"


def test_index_order_rows_follow_index_1(tmp_path):
    cell = make_cell()
    table = cell.pins[3].arcs[0].tables["cell_fall"]
    table.values = (np.arange(12, dtype=float).reshape(3, 4) + 1) * 10 * PS
    library = parse(write(tmp_path, cells=[cell]))
    group = timing(library, "test_dfrtp", "Q", "CLK", "rising_edge").get_groups("cell_fall")[0]
    values = group.get_array("values")
    assert values.shape == (3, 4), f"values shape {values.shape}, rows must follow index_1 (3 slews)"
    np.testing.assert_allclose(values, table.values / 1e-9, rtol=1e-9)
    assert group.get_array("index_1").shape[-1] == 3
    assert group.get_array("index_2").shape[-1] == 4


def test_template_deduplication(tmp_path):
    cell = make_cell()
    other = make_cell("test_dfrtp_2")
    shifted = other.pins[3].arcs[0].tables["cell_rise"]
    shifted.index_2 = shifted.index_2 * 2
    other.pins[3].arcs[0].tables["rise_transition"].index_2 = shifted.index_2.copy()
    library = parse(write(tmp_path, cells=[cell, other]))

    templates = library.get_groups("lu_table_template")
    names = [str(group.args[0]).strip('"') for group in templates]
    print("templates:", names)
    assert len(names) == len(set(names)), f"template names repeat: {names}"
    assert len(templates) == 3, f"expected 2 delay grids and 1 constraint grid, found {names}"

    first = timing(library, "test_dfrtp", "Q", "CLK", "rising_edge")
    second = timing(library, "test_dfrtp_2", "Q", "CLK", "rising_edge")
    assert first.get_groups("cell_rise")[0].args == first.get_groups("cell_fall")[0].args
    assert first.get_groups("cell_rise")[0].args != second.get_groups("cell_rise")[0].args
    assert second.get_groups("cell_rise")[0].args == second.get_groups("rise_transition")[0].args

    # template index values match the tables that use it
    for group in (first, second):
        table = group.get_groups("cell_rise")[0]
        template = find(templates, str(table.args[0]).strip('"'))
        np.testing.assert_allclose(template.get_array("index_2"), table.get_array("index_2"), rtol=1e-9)


def test_first_line_is_the_comment(tmp_path):
    path = write(tmp_path, comment="AtTempContours 0.1.0 run 42")
    first = path.read_text().splitlines()[0]
    assert first == "/* AtTempContours 0.1.0 run 42 */", first
    assert path.read_text().splitlines()[1].startswith('library ("test_library")')


@pytest.mark.parametrize("umask, mode", [(0o022, 0o644), (0o027, 0o640)])
def test_library_has_the_usual_mode(tmp_path, umask, mode):
    print(f"writing a library under umask {umask:03o}")
    previous = os.umask(umask)
    try:
        path = write(tmp_path)
    finally:
        os.umask(previous)
    assert stat.S_IMODE(path.stat().st_mode) == mode, oct(path.stat().st_mode)
    assert [item.name for item in tmp_path.iterdir()] == ["out.lib"]


def test_comment_with_newline_is_refused(tmp_path):
    assert_refused(tmp_path, "one line", comment="two\nlines")


@pytest.mark.parametrize("temperature, flag, expected", [
    (25.0, False, False),
    (-40.0, False, False),
    (125.0, False, False),
    (-40.5, False, True),
    (125.5, False, True),
    (25.0, True, True),
])
def test_extrapolated_comment(tmp_path, temperature, flag, expected):
    path = write(tmp_path, corner=make_corner(temperature, flag))
    library = parse(path)
    comments = [str(value) for value in library.get_attributes("comment")]
    print(f"{temperature} C flag {flag}: {comments}")
    assert bool(comments) == expected, f"{temperature} C flag {flag}: comments {comments}"
    if expected:
        assert "Extrapolated" in comments[0]


def test_library_header_and_operating_conditions(tmp_path):
    path = write(tmp_path, corner=make_corner(150.0, True))
    library = parse(path)
    assert attribute(library, "time_unit") == "1ns"
    assert attribute(library, "default_max_transition") == "1.5"
    assert float(library["slew_upper_threshold_pct_rise"]) == 80.0
    assert float(library["nom_voltage"]) == 1.8
    assert attribute(library, "default_operating_conditions") == "tt_025C_1v80"
    conditions = find(library.get_groups("operating_conditions"), "tt_025C_1v80")
    assert float(conditions["temperature"]) == 150.0
    assert float(conditions["voltage"]) == 1.8
    assert float(conditions["process"]) == 1.0
    assert attribute(conditions, "tree_type") == "balanced_tree"

    # kit attribute order kept, the kit's own operating conditions name dropped
    text = path.read_text()
    order = [text.index(f"  {name} :") for name in ("delay_model", "time_unit", "voltage_unit", "current_unit")]
    assert order == sorted(order), "header attributes out of order"
    assert text.count("default_operating_conditions") == 1
    assert 'voltage_map ("VPB", 1.8);' in text


def test_missing_header_attributes_are_derived(tmp_path):
    header = make_header(library_attributes=[])
    library = parse(write(tmp_path, header=header))
    assert attribute(library, "time_unit") == "1ns"
    assert attribute(library, "delay_model") == "table_lookup"
    assert float(library["input_threshold_pct_fall"]) == 50.0
    assert float(library["slew_derate_from_library"]) == 1.0
    assert float(library["nom_temperature"]) == 25.0


@pytest.mark.parametrize("name, raw", [
    ("time_unit", '"1ps"'),
    ("capacitive_load_unit", "1,ff"),
    ("slew_lower_threshold_pct_rise", "10"),
    ("nom_voltage", "1.6"),
])
def test_header_attribute_disagreeing_with_fields_is_refused(tmp_path, name, raw):
    assert_refused(tmp_path, name, header=make_header([(name, raw)]))


def test_garbled_header_unit_is_refused(tmp_path):
    assert_refused(tmp_path, "time_unit", header=make_header([("time_unit", '"one ns"')]))


def test_header_missing_threshold_is_refused(tmp_path):
    header = make_header()
    del header.thresholds["output_threshold_pct_fall"]
    assert_refused(tmp_path, "output_threshold_pct_fall", header=header)


def test_cell_pins_ff_and_arcs(tmp_path):
    library = parse(write(tmp_path))
    cell = find(library.get_groups("cell"), "test_dfrtp")
    assert float(cell["area"]) == pytest.approx(25.024)
    pins = [str(group.args[0]).strip('"') for group in cell.get_groups("pin")]
    assert pins == ["CLK", "D", "RESET_B", "Q"]
    assert [str(group.args[0]).strip('"') for group in cell.get_groups("pg_pin")] == ["VPWR", "VGND", "VPB", "VNB"]
    flop = cell.get_groups("ff")[0]
    assert [str(argument).strip('"') for argument in flop.args] == ["IQ", "IQN"]
    assert attribute(flop, "clear") == "!RESET_B"
    clock = find(cell.get_groups("pin"), "CLK")
    assert str(clock["clock"]) == "true"
    assert float(clock["rise_capacitance"]) == pytest.approx(0.00185)
    assert attribute(find(cell.get_groups("pin"), "Q"), "function") == "IQ"
    assert attribute(find(cell.get_groups("pin"), "Q"), "related_power_pin") == "VPWR"
    clear = timing(library, "test_dfrtp", "Q", "RESET_B", "clear")
    assert str(clear["timing_sense"]) == "positive_unate"
    setup = timing(library, "test_dfrtp", "D", "CLK", "setup_rising")
    assert setup.get_attributes("timing_sense") == []
    assert len(setup.get_groups("rise_constraint")) == 1


def test_nan_is_refused(tmp_path):
    cell = make_cell()
    cell.pins[3].arcs[0].tables["cell_rise"].values[2, 3] = math.nan
    assert_refused(tmp_path, "NaN", cells=[cell])


def test_infinite_index_is_refused(tmp_path):
    cell = make_cell()
    cell.pins[1].arcs[1].tables["fall_constraint"].index_2[2] = math.inf
    assert_refused(tmp_path, "NaN or infinity", cells=[cell])


@pytest.mark.parametrize("present, missing", [
    ("cell_rise", "rise_transition"),
    ("rise_transition", "cell_rise"),
    ("cell_fall", "fall_transition"),
    ("fall_transition", "cell_fall"),
])
def test_table_without_its_partner_is_refused(tmp_path, present, missing):
    cell = make_cell()
    del cell.pins[3].arcs[0].tables[missing]
    assert_refused(tmp_path, f"{present} without {missing}", cells=[cell])


@pytest.mark.parametrize("index_name, position, change", [
    ("index_1", 1, "equal"),
    ("index_1", 1, "decreasing"),
    ("index_2", 3, "equal"),
    ("index_2", 3, "decreasing"),
])
def test_non_increasing_index_is_refused(tmp_path, index_name, position, change):
    cell = make_cell()
    table = cell.pins[3].arcs[0].tables["cell_rise"]
    index = getattr(table, index_name)
    index[position] = index[position - 1] if change == "equal" else index[position - 1] * 0.99
    assert_refused(tmp_path, f"{index_name} is not strictly increasing", cells=[cell])


def test_barely_increasing_index_is_accepted(tmp_path):
    cell = make_cell()
    table = cell.pins[3].arcs[0].tables["cell_rise"]
    table.index_1[1] = table.index_1[0] * 1.001
    cell.pins[3].arcs[0].tables["rise_transition"].index_1[1] = table.index_1[1]
    assert write(tmp_path, cells=[cell]).exists()


def test_wrong_shape_is_refused(tmp_path):
    cell = make_cell()
    table = cell.pins[3].arcs[0].tables["cell_rise"]
    table.values = table.values.T
    assert_refused(tmp_path, "shape", cells=[cell])


def test_unknown_table_is_refused(tmp_path):
    cell = make_cell()
    arc = cell.pins[3].arcs[0]
    arc.tables["rise_power"] = arc.tables["cell_rise"]
    assert_refused(tmp_path, "unknown table", cells=[cell])


def test_wrong_variables_are_refused(tmp_path):
    cell = make_cell()
    table = cell.pins[1].arcs[0].tables["rise_constraint"]
    table.variable_2 = "total_output_net_capacitance"
    assert_refused(tmp_path, "variables", cells=[cell])


def test_unknown_voltage_name_is_refused(tmp_path):
    cell = make_cell()
    cell.pg_pins[2] = PgPin("VPB", "nwell", "VPWRIN")
    assert_refused(tmp_path, "voltage_map", cells=[cell])


def test_unknown_related_power_pin_is_refused(tmp_path):
    cell = make_cell()
    cell.pins[0].related_ground_pin = "VSS"
    assert_refused(tmp_path, "VSS is not a pg_pin", cells=[cell])


def test_unknown_related_pin_is_refused(tmp_path):
    cell = make_cell()
    cell.pins[3].arcs[1].related_pin = "SET_B"
    assert_refused(tmp_path, "related pin", cells=[cell])


def test_duplicate_cells_and_empty_list_are_refused(tmp_path):
    assert_refused(tmp_path, "duplicate cells test_dfrtp", cells=[make_cell(), make_cell()])
    assert_refused(tmp_path, "no cells", cells=[])


def test_refusal_keeps_the_previous_file(tmp_path):
    path = write(tmp_path)
    before = path.read_text()
    cell = copy.deepcopy(make_cell())
    cell.pins[3].arcs[0].tables["cell_rise"].values[0, 0] = math.nan
    with pytest.raises(ValueError):
        write(tmp_path, cells=[cell])
    assert path.read_text() == before
    assert [item.name for item in tmp_path.iterdir()] == ["out.lib"]


def recovery_table(cell):
    return cell.pins[2].arcs[0].tables["rise_constraint"]


@pytest.mark.parametrize("index_name", ["index_1", "index_2"])
def test_one_point_index_is_written_and_an_empty_one_is_refused(tmp_path, index_name):
    cell = make_cell()
    table = recovery_table(cell)
    setattr(table, index_name, getattr(table, index_name)[:1])
    table.values = table.values[:1, :] if index_name == "index_1" else table.values[:, :1]
    library = parse(write(tmp_path, cells=[cell]))
    group = timing(library, "test_dfrtp", "RESET_B", "CLK", "recovery_rising").get_groups("rise_constraint")[0]
    print(f"one-point {index_name}: {group.get_array(index_name).tolist()}, values {group.get_array('values').shape}")
    assert group.get_array(index_name).tolist() == [[pytest.approx(getattr(table, index_name)[0] / 1e-9)]]
    assert group.get_array("values").shape == table.values.shape

    # Refuse the same index with no value, with values shaped to match it
    empty = tmp_path / "empty"
    empty.mkdir()
    cell = make_cell()
    table = recovery_table(cell)
    setattr(table, index_name, getattr(table, index_name)[:0])
    table.values = table.values[:0, :] if index_name == "index_1" else table.values[:, :0]
    assert_refused(empty, f"rise_constraint: {index_name} is not a non-empty list", cells=[cell])


def test_scan_cell_arcs_carry_the_conditions_of_their_roles(tmp_path):
    from attempcontours import kits, model
    from attempcontours.stimulus import CellSpec

    cell = "sky130_fd_sc_hd__sdfxtp_1"
    spec = CellSpec.from_kit(cell, kits.load_kit("sky130A").cell_roles(cell))
    caps = {pin: {"rise": 1 * FF, "fall": 1 * FF, "mean": 1 * FF} for pin in ("CLK", "D", "SCD", "SCE")}
    delays = {("Q", name): delay_table(300 * PS) for name in ("cell_rise", "rise_transition", "cell_fall",
                                                              "fall_transition")}
    constraints = {(pin, kind, edge): constraint_table((60 if kind == "setup" else -30) * PS)
                   for pin in ("D", "SCD", "SCE") for kind in ("setup", "hold") for edge in ("rise", "fall")}
    view = model.cell_model(spec, 26.3, [], {}, caps, delays, constraints)
    library = parse(write(tmp_path, header=make_header(), cells=[view]))
    expected = {"D": ("!SCE", "SCE == 1'b0"), "SCD": ("SCE", "SCE == 1'b1"), "SCE": (None, None)}
    for pin, (when, sdf_cond) in expected.items():
        for timing_type in ("setup_rising", "hold_rising"):
            group = timing(library, cell, pin, "CLK", timing_type)
            found = tuple(attribute(group, name) if name in group else None for name in ("when", "sdf_cond"))
            print(f"{pin} {timing_type}: when {found[0]}, sdf_cond {found[1]}")
            assert found == (when, sdf_cond)


def test_read_table_refuses_garbled_values(tmp_path):
    from attempcontours import kits

    path = write(tmp_path)
    found = kits.read_table(path, "test_dfrtp", "D", "setup_rising", "rise_constraint")
    assert np.allclose(found["values"], constraint_table(60 * PS).values, rtol=1e-7)
    print("a written table reads back")
    text = path.read_text()
    start = text.index("rise_constraint", text.index('pin ("D")'))
    row = text.index('"', text.index("values (", start))
    cases = {"unequal rows": text[:row + 1] + "1.5, " + text[row + 1:],
             "no values": text[:text.index("values (", start)] + "values_gone (" +
             text[text.index("values (", start) + len("values ("):]}
    for name, garbled in cases.items():
        path.write_text(garbled)
        with pytest.raises(kits.KitError):
            kits.read_table(path, "test_dfrtp", "D", "setup_rising", "rise_constraint")
        print(f"a table with {name} fails")
