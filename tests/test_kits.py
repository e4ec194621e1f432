"""Kit description tests."""

import dataclasses
import os
import re
from pathlib import Path

import numpy as np
import pytest

from attempcontours.kits import (Corner, KitError, cell_area, load_kit, read_kit_grids,
                                 read_liberty_header)
from attempcontours.stimulus import CellSpec

CASES = Path(__file__).parent / "cases" / "kits"
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
KIT_LIBERTY = {
    "sky130A": ("sky130A/libs.ref/sky130_fd_sc_hd/lib", "sky130_fd_sc_hd__*.lib", 16),
    "ihp-sg13g2": ("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib", "sg13g2_stdcell_*.lib", 6),
}


@pytest.fixture(scope="module")
def kits():
    return {name: load_kit(name) for name in KIT_LIBERTY}


def corner_from_file_name(path: Path) -> tuple[str, float, float]:
    sky130 = re.fullmatch(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)", path.stem)
    if sky130:
        process, negative, degrees, volts, hundredths = sky130.groups()
        return process, float(f"{volts}.{hundredths}"), -float(degrees) if negative else float(degrees)
    ihp = re.fullmatch(r"sg13g2_stdcell_(typ|slow|fast)_(\d)p(\d\d)V_(m?)(\d+)C", path.stem)
    assert ihp, f"unexpected Liberty file name {path.name}"
    speed, volts, hundredths, negative, degrees = ihp.groups()
    process = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}[speed]
    return process, float(f"{volts}.{hundredths}"), -float(degrees) if negative else float(degrees)


# Corner lists

@pytest.mark.parametrize("name", list(KIT_LIBERTY))
def test_every_shipped_corner_is_described(kits, name):
    folder, pattern, count = KIT_LIBERTY[name]
    shipped = {path for path in (PDK / folder).glob(pattern) if "ccsnoise" not in path.name}
    described = {corner.liberty for corner in kits[name].corners.values()}
    print(f"{name}: {len(described)} corners")
    assert len(shipped) == count, f"{name}: expected {count} Liberty files, found {len(shipped)}"
    assert described == shipped, f"{name}: described {sorted(described ^ shipped)} differ from the kit"


@pytest.mark.parametrize("name", list(KIT_LIBERTY))
def test_corner_values_match_liberty_headers(kits, name):
    for corner in kits[name].corners.values():
        header = read_liberty_header(corner.liberty)
        process, vdd, temperature = corner_from_file_name(corner.liberty)
        assert (corner.process, corner.vdd, corner.temperature) == (process, vdd, temperature), corner
        assert corner.vdd == header.nominal["nom_voltage"], f"{corner.name}: supply differs from nom_voltage"
        assert corner.temperature == header.nominal["nom_temperature"], \
            f"{corner.name}: temperature differs from nom_temperature"
        assert len(header.operating_conditions) == 1, f"{corner.liberty.name}: operating_conditions"
        conditions = next(iter(header.operating_conditions.values()))
        assert conditions["voltage"] == corner.vdd and conditions["temperature"] == corner.temperature, \
            f"{corner.name}: operating_conditions {conditions}"
        assert corner.name in corner.liberty.stem, f"{corner.name} is not named after {corner.liberty.name}"


def test_extrapolation_limits():
    def corner(temperature):
        return Corner("case", "tt", 1.8, temperature, Path("case.lib"))
    assert not corner(-40.0).extrapolated and not corner(125.0).extrapolated
    assert corner(-40.01).extrapolated and corner(125.01).extrapolated


# Kit fields

def test_sky130_fields(kits):
    kit = kits["sky130A"]
    assert kit.signoff_kit == "sky130hd"
    assert kit.cells == ["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1"]
    assert kit.devices == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                           "sky130_fd_pr__special_nfet_01v8"]
    assert kit.ports == {"VPWR": "vdd", "VPB": "vdd", "VGND": 0, "VNB": 0}
    assert kit.port_voltages("ss_n40C_1v28") == {"VPWR": 1.28, "VPB": 1.28, "VGND": 0.0, "VNB": 0.0}
    assert kit.lef == PDK / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def test_ihp_fields(kits):
    kit = kits["ihp-sg13g2"]
    assert kit.signoff_kit == "ihp-sg13g2"
    assert kit.cells == ["sg13g2_dfrbp_2", "sg13g2_sdfbbp_1"]
    assert kit.devices == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert kit.ports == {"VDD": "vdd", "VSS": 0}
    assert kit.port_voltages("slow_1p08V_125C") == {"VDD": 1.08, "VSS": 0.0}
    assert kit.lef == PDK / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


@pytest.mark.parametrize("name", list(KIT_LIBERTY))
def test_bench_cells_use_kit_ports_and_devices(kits, name):
    kit = kits[name]
    netlist = kit.netlist.read_text()
    for cell in kit.cells:
        ports = kit.cell_ports(cell)
        print(f"{cell}: {' '.join(ports)}")
        assert set(kit.ports) <= set(ports), f"{cell} lacks supply ports"
        body = re.search(rf"^\.subckt {cell} .*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        used = set(re.findall(r"\b(sky130_fd_pr__\w+|sg13_\w+)\b", body.group()))
        assert used <= set(kit.devices) | {"sky130_fd_pr__special_pfet_01v8_hvt"}, f"{cell} uses {used}"
    for device in kit.devices:
        assert re.search(rf"\b{device}\b", netlist), f"{device} is in no cell of the kit netlist"


def test_dfrtp_1_port_order(kits):
    ports = kits["sky130A"].cell_ports("sky130_fd_sc_hd__dfrtp_1")
    assert ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_spiceinit_text(kits):
    root = os.environ["PDK_ROOT"]
    assert kits["sky130A"].spiceinit() == \
        "set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    osdi = "".join(f"osdi {root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi\n"
                   for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))
    assert kits["ihp-sg13g2"].spiceinit() == "set ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + osdi
    for line in osdi.splitlines():
        assert Path(line.split()[1]).is_file(), line


@pytest.mark.parametrize("corner, section", [("typ_1p20V_25C", "mos_tt"), ("slow_1p35V_125C", "mos_ss"),
                                             ("fast_1p32V_m40C", "mos_ff")])
def test_ihp_model_lines_follow_the_corner(kits, tmp_path, corner, section):
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    lines = kits["ihp-sg13g2"].model_lines(corner, tmp_path)
    assert lines == [
        f".lib {models}/cornerMOSlv.lib {section}",
        f".lib {models}/cornerMOShv.lib {section}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
    ]
    for line in lines[:-1]:
        words = line.split()
        text = Path(words[1]).read_text(errors="replace")
        if words[0] == ".lib":
            assert re.search(rf"^\.lib\s+{words[2]}\s*$", text, re.MULTILINE | re.IGNORECASE), line
    assert not any(tmp_path.iterdir()), "IHP model lines must not write files"


# Liberty header

def test_header_units_and_attributes():
    header = read_liberty_header(CASES / "units.lib")
    assert header.time_unit == 1e-12 and header.capacitance_unit == 1e-15
    assert header.voltage_unit == 1e-3 and header.current_unit == 1e-6
    assert header.resistance_unit == 1.0 and header.power_unit == 1e-12
    assert header.thresholds == {
        "input_threshold_pct_rise": 51, "input_threshold_pct_fall": 49,
        "output_threshold_pct_rise": 52, "output_threshold_pct_fall": 48,
        "slew_lower_threshold_pct_rise": 21, "slew_lower_threshold_pct_fall": 19,
        "slew_upper_threshold_pct_rise": 81, "slew_upper_threshold_pct_fall": 79}
    assert header.slew_derate == 0.5
    assert header.nominal == {"nom_process": 1, "nom_voltage": 1500, "nom_temperature": -10}
    assert header.voltage_maps == [("PWR", 1500.0), ("GND", 0.0)]
    names = [name for name, _ in header.library_attributes]
    assert names[:8] == ["delay_model", "time_unit", "voltage_unit", "current_unit",
                         "pulling_resistance_unit", "leakage_power_unit", "capacitive_load_unit",
                         "default_max_transition"]
    assert "in_place_swap_mode" not in names and len(names) == 20
    attributes = dict(header.library_attributes)
    assert attributes["time_unit"] == '"1ps"' and attributes["capacitive_load_unit"] == "1, ff"


def test_header_in_milliseconds(tmp_path):
    case = tmp_path / "units_ms.lib"
    case.write_text((CASES / "units.lib").read_text().replace('time_unit : "1ps";', 'time_unit : "1ms";'))
    header = read_liberty_header(case)
    grids = read_kit_grids(case, "case_dff")
    print("time_unit", header.time_unit, "delay index_1", grids["delay"][0])
    assert header.time_unit == 1e-3
    assert np.allclose(grids["delay"][0], [10e-3, 20e-3, 40e-3], rtol=1e-12, atol=0)
    assert np.allclose(grids["delay"][1], [1e-15, 3e-15], rtol=1e-12, atol=0)


def test_kit_headers(kits):
    sky130 = read_liberty_header(kits["sky130A"].corner("tt_025C_1v80").liberty)
    assert (sky130.time_unit, sky130.capacitance_unit, sky130.voltage_unit) == (1e-9, 1e-12, 1.0)
    assert ("VPWR", 1.8) in sky130.voltage_maps and ("VGND", 0.0) in sky130.voltage_maps
    assert sky130.thresholds["slew_upper_threshold_pct_rise"] == 80.0
    ihp = read_liberty_header(kits["ihp-sg13g2"].corner("typ_1p20V_25C").liberty)
    assert (ihp.time_unit, ihp.capacitance_unit, ihp.current_unit) == (1e-9, 1e-12, 1e-6)
    assert ihp.voltage_maps == []
    assert dict(ihp.library_attributes)["capacitive_load_unit"] == "1, pf"


# Index grids and areas

def test_grids_resolve_the_template():
    grids = read_kit_grids(CASES / "units.lib", "case_dff")
    # The rising_edge cell_rise table has no index of its own
    assert np.allclose(grids["delay"][0], [10e-12, 20e-12, 40e-12], rtol=1e-12, atol=0)
    assert np.allclose(grids["delay"][1], [1e-15, 3e-15], rtol=1e-12, atol=0)
    assert np.allclose(grids["constraint"][0], [15e-12, 150e-12], rtol=1e-12, atol=0)
    assert np.allclose(grids["constraint"][1], [16e-12, 160e-12], rtol=1e-12, atol=0)
    assert grids["constraint_variables"] == ("constrained_pin_transition", "related_pin_transition")


@pytest.mark.parametrize("name", list(KIT_LIBERTY))
def test_kit_grids(kits, name):
    kit = kits[name]
    corners = list(kit.corners.values())
    for corner in (corners[0], corners[-1]):
        for cell in kit.cells:
            grids = read_kit_grids(corner.liberty, cell)
            for key in ("delay", "constraint"):
                for index in grids[key]:
                    assert np.all(np.diff(index) > 0), f"{cell} {key} index not increasing"
            print(f"{corner.name} {cell}: delay {len(grids['delay'][0])}x{len(grids['delay'][1])}")
    typical = "tt_025C_1v80" if name == "sky130A" else "typ_1p20V_25C"
    grids = read_kit_grids(kit.corner(typical).liberty, kit.cells[0])
    if name == "sky130A":
        assert np.allclose(grids["delay"][0][[0, -1]], [0.01e-9, 1.5e-9], rtol=1e-9, atol=0)
        assert np.allclose(grids["delay"][1][[0, -1]], [0.0005e-12, 0.551157e-12], rtol=1e-6, atol=0)
        assert np.allclose(grids["constraint"][0], [0.01e-9, 0.5e-9, 1.5e-9], rtol=1e-9, atol=0)
    else:
        assert np.allclose(grids["delay"][1][[0, -1]], [0.001e-12, 0.6e-12], rtol=1e-9, atol=0)
        assert np.allclose(grids["constraint"][0], [0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9],
                           rtol=1e-9, atol=0)
        assert grids["constraint_variables"] == ("constrained_pin_transition", "related_pin_transition")


def test_cell_areas(kits):
    assert cell_area(kits["sky130A"], "sky130_fd_sc_hd__dfrtp_4") == pytest.approx(10.58 * 2.72, rel=1e-12)
    assert cell_area(kits["ihp-sg13g2"], "sg13g2_dfrbp_2") == pytest.approx(14.4 * 3.78, rel=1e-12)


# Bad input

def test_unknown_kit_names_its_file():
    with pytest.raises(KitError, match=r"kits/nokit\.toml"):
        load_kit("nokit")


@pytest.mark.parametrize("name, detail", [("garbled", "garbled kit description"),
                                          ("incomplete", "missing key 'lef'"),
                                          ("bad_port", "port GND has level 'vss'")])
def test_bad_kit_descriptions_fail(name, detail):
    with pytest.raises(KitError) as failure:
        load_kit(name, kits_dir=CASES)
    assert f"{name}.toml" in str(failure.value) and detail in str(failure.value), str(failure.value)


@pytest.mark.parametrize("name, detail", [("zero_supply", "key 'vdd' has 0.0 V"),
                                          ("cold", "key 'temperature' has -273.2 C"),
                                          ("bad_level", "ff clear 'RESET_B | !RESET_B' is not asserted at "
                                                        "exactly one level of RESET_B")])
def test_kit_values_out_of_range_fail(name, detail):
    print(f"reading kit case {name}")
    with pytest.raises(KitError) as failure:
        load_kit(name, kits_dir=CASES)
    assert f"{name}.toml" in str(failure.value) and detail in str(failure.value), str(failure.value)


def test_kit_pin_roles_in_range_are_read():
    print("reading kit case good_roles")
    kit = load_kit("good_roles", kits_dir=CASES)
    assert kit.cell_roles("case_dff")["asynchronous"] == {"RESET_B": "clear"}
    spec = CellSpec.from_kit("case_dff", kit.cell_roles("case_dff"))
    print(f"case_dff tests {spec.data} with {spec.inactive}")
    assert (spec.data, spec.inactive, spec.inverting) == ("D", {"RESET_B": 1}, False)
    with pytest.raises(KitError, match=r"good_roles\.toml.*\[cell_roles\.case_other\] is not written yet"):
        kit.cell_roles("case_other")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit("sky130A")


def test_unshipped_corner_fails(kits, tmp_path):
    kit = kits["sky130A"]
    with pytest.raises(KitError, match=r"sky130A\.toml.*'tt_150C_1v80'"):
        kit.corner("tt_150C_1v80")
    with pytest.raises(KitError, match="tt_150C_1v80"):
        kit.model_lines("tt_150C_1v80", tmp_path)


def test_unknown_cell_fails(kits):
    kit = kits["sky130A"]
    liberty = kit.corner("tt_025C_1v80").liberty
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd\.spice.*'nocell'"):
        kit.cell_ports("nocell")
    with pytest.raises(KitError, match=r"tt_025C_1v80\.lib.*'nocell'"):
        read_kit_grids(liberty, "nocell")
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd\.lef.*nocell"):
        cell_area(kit, "nocell")


@pytest.mark.parametrize("case, detail", [("no_header.lib", "no library header"),
                                          ("garbled_unit.lib", "garbled time_unit"),
                                          ("missing.lib", "cannot read")])
def test_bad_liberty_headers_fail(case, detail):
    with pytest.raises(KitError) as failure:
        read_liberty_header(CASES / case)
    assert case in str(failure.value) and detail in str(failure.value), str(failure.value)


def test_table_without_index_fails():
    with pytest.raises(KitError, match=r"no_index\.lib.*cell_rise has no variable_1 or index_1"):
        read_kit_grids(CASES / "no_index.lib", "case_dff")


def test_lef_without_cell_fails(kits):
    kit = dataclasses.replace(kits["sky130A"], lef=CASES / "no_macro.lef")
    with pytest.raises(KitError, match=r"no_macro\.lef: no MACRO case_dff"):
        cell_area(kit, "case_dff")
    assert cell_area(kit, "case_other") == pytest.approx(3.75, rel=1e-12)


def test_pin_roles_and_supply_kinds():
    kit = load_kit("sky130A")
    assert kit.pg_pins() == {"VPWR": "primary_power", "VPB": "nwell", "VGND": "primary_ground", "VNB": "pwell"}
    assert kit.related_pins() == {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}
    assert kit.cell_roles("sky130_fd_sc_hd__dfrtp_4")["clock"] == "CLK"
    assert kit.cell_roles("sky130_fd_sc_hd__sdfxtp_1")["data"] == {"D": "!SCE", "SCD": "SCE", "SCE": "D ^ SCD"}
    with pytest.raises(KitError, match="no bench cell"):
        kit.cell_roles("nocell")


@pytest.mark.parametrize("name, given, position, first", [("index_1", "15, 150", 0, 15e-12),
                                                          ("index_2", "16, 160", 1, 16e-12)])
def test_one_point_index_is_read_and_an_empty_one_fails(tmp_path, name, given, position, first):
    text = (CASES / "units.lib").read_text()
    line = f'{name} ("{given}");'
    assert line in text
    one = tmp_path / "one_point.lib"
    one.write_text(text.replace(line, f'{name} ("{given.split(",")[0]}");'))
    grids = read_kit_grids(one, "case_dff")
    print(f"setup table with a one-point {name}: {grids['constraint']}")
    assert np.allclose(grids["constraint"][position], [first], rtol=1e-12, atol=0)
    assert len(grids["constraint"][1 - position]) == 2

    # Refuse the same index with no value
    empty = tmp_path / "empty.lib"
    empty.write_text(text.replace(line, f'{name} ("");'))
    with pytest.raises(KitError, match=rf"empty\.lib: {name} of cell case_dff D setup_rising is empty"):
        read_kit_grids(empty, "case_dff")
