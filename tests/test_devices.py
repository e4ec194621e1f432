"""Cell transistor and sweep tests."""

import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from attempcontours import decks, devices
from attempcontours.devices import Device, DeviceError
from attempcontours.kits import KitError, load_kit

CASES = Path(__file__).parent / "cases" / "devices"
EXTRACTED = Path(__file__).parent / "fixtures" / "devices"
KITS = Path(__file__).parent.parent / "kits"
SKY130_CELL = "sky130_fd_sc_hd__dfrtp_4"
IHP_CELL = "sg13g2_dfrbp_2"
NFET = "sky130_fd_pr__nfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
MICRON = 1e-6


@pytest.fixture(scope="module")
def kits():
    return {name: load_kit(name) for name in ("sky130A", "ihp-sg13g2")}


@pytest.fixture(scope="module")
def sky130_sizes(kits):
    kit = kits["sky130A"]
    found = devices.characterised_devices(kit, {SKY130_CELL: EXTRACTED / f"{SKY130_CELL}.spice"})
    return devices.device_sizes(found[SKY130_CELL], kit)


def show(sizes):
    for size in sizes:
        print(f"{size.device_type} {size.bin or 'unbinned'}: W {size.width / MICRON:g} um, "
              f"L {size.length / MICRON:g} um, nf {size.fingers}, {size.count} of {size.total} devices")


def run_ngspice(folder, text, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit)
    # Guard against a hang only, far beyond the seconds this run takes on loaded cores
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


# Netlist sizes

def test_sizes_without_suffix_count_in_the_scale():
    found = {device.name: device for device in devices.cell_devices(CASES / "lines.spice", "case_microns", 1e-6)}
    for device in found.values():
        print(f"{device.name} {device.device_type}: W {device.width:g} m, L {device.length:g} m, "
              f"nf {device.fingers}, m {device.multiplier}")
    assert sorted(found) == ["M3", "X0", "X1", "X2"]
    assert (found["X0"].device_type, found["X0"].width, found["X0"].length) == (NFET, 0.42e-6, 0.15e-6)
    assert (found["X1"].width, found["X1"].length) == (0.42e-6, 0.15e-6)
    assert (found["X2"].width, found["X2"].fingers, found["X2"].multiplier) == (0.84e-6, 2, 3)
    assert found["X2"].finger_width == pytest.approx(0.42e-6, rel=1e-12)
    assert (found["M3"].device_type, found["M3"].width) == ("nshort_model", 1e-6)


def test_sizes_with_suffix_count_in_metres():
    found = {device.name: device for device in devices.cell_devices(CASES / "lines.spice", "case_metres", 1.0)}
    for device in found.values():
        print(f"{device.name} {device.device_type}: W {device.width:g} m, L {device.length:g} m, "
              f"{device.finger_key} {device.fingers}")
    assert (found["X0"].width, found["X0"].length, found["X0"].fingers, found["X0"].finger_key) == \
        (1.48e-6, 0.13e-6, 2, "ng")
    assert (found["X1"].width, found["X1"].length, found["X1"].finger_key) == (0.42e-6, 0.13e-6, None)


@pytest.mark.parametrize("cell, detail", [("case_bad_suffix", "found '0.42x'"),
                                          ("case_no_length", "found no l"),
                                          ("case_none", "expected a subcircuit case_none")])
def test_bad_lines_fail(cell, detail):
    with pytest.raises(DeviceError) as failure:
        devices.cell_devices(CASES / "lines.spice", cell, 1.0)
    print(failure.value)
    assert detail in str(failure.value) and "expected" in str(failure.value)


# Device types

def test_extracted_cells_use_the_listed_types(kits):
    for kit, cell in ((kits["sky130A"], SKY130_CELL), (kits["ihp-sg13g2"], IHP_CELL)):
        found = devices.characterised_devices(kit, {cell: EXTRACTED / f"{cell}.spice"})[cell]
        print(f"{cell}: {len(found)} transistors of {sorted({device.device_type for device in found})}")
        assert len(found) == {SKY130_CELL: 34, IHP_CELL: 38}[cell]


def test_unlisted_type_fails(kits):
    kit = kits["sky130A"]
    found = devices.cell_devices(EXTRACTED / f"{SKY130_CELL}.spice", SKY130_CELL, kit.netlist_scale)
    extra = dataclasses.replace(found[0], name="X99", device_type="sky130_fd_pr__nfet_01v8_lvt")
    with pytest.raises(DeviceError) as failure:
        devices.check_device_types(kit, {SKY130_CELL: found + [extra]})
    print(failure.value)
    assert "unlisted: sky130_fd_pr__nfet_01v8_lvt" in str(failure.value)
    assert str(kit.devices) in str(failure.value) and "nfet_01v8_lvt'" in str(failure.value)


def test_listed_type_that_no_cell_uses_fails(kits):
    kit = kits["sky130A"]
    found = devices.cell_devices(EXTRACTED / f"{SKY130_CELL}.spice", SKY130_CELL, kit.netlist_scale)
    kept = [device for device in found if device.device_type != SPECIAL_NFET]
    with pytest.raises(DeviceError) as failure:
        devices.check_device_types(kit, {SKY130_CELL: kept})
    print(failure.value)
    assert f"used by no cell: {SPECIAL_NFET}" in str(failure.value) and str(kit.devices) in str(failure.value)


def test_kit_netlist_cells_use_the_listed_types(kits):
    for kit in kits.values():
        found = devices.characterised_devices(kit, {cell: kit.netlist for cell in kit.cells})
        print(f"{kit.name}: {', '.join(f'{cell} {len(items)}' for cell, items in found.items())} transistors")


def test_netlist_scale_matches_the_model_option(kits):
    for kit in kits.values():
        corner = next(iter(kit.corners.values()))
        lines = devices.model_file_lines(kit.model_lines(corner, None, subset=False), Path.cwd())
        options = [line for line in lines if re.match(r"\.options?\s+scale\s*=", line, re.IGNORECASE)]
        scale = devices.spice_number(options[0].split("=")[1].strip(), "scale") if options else 1.0
        print(f"{kit.name}: models scale {scale:g}, kit netlist_scale {kit.netlist_scale:g}")
        assert scale == kit.netlist_scale


# Kit keys

def write_kit(folder, old, new):
    text = (KITS / "sky130A.toml").read_text()
    assert old in text
    (folder / "sky130A.toml").write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new, detail", [
    ('polarity = "p"', 'polarity = "x"', "key 'polarity' has 'x'"),
    ("rated_voltage = 1.8}\nsky130_fd_pr__special", "rated_voltage = -1.8}\nsky130_fd_pr__special",
     "key 'rated_voltage' has -1.8 V"),
    ('sky130_fd_pr__special_nfet_01v8 = {polarity = "n", rated_voltage = 1.8}\n', "",
     "expected one table for each of devices"),
    ("[device_types]\n", "[device_types]\nsky130_fd_pr__nfet_01v8_lvt = {polarity = \"n\", rated_voltage = 1.8}\n",
     "found tables for"),
    ("netlist_scale = 1e-6", "netlist_scale = 0.0", "key 'netlist_scale' has 0.0"),
    ("netlist_scale = 1e-6", "", "missing key 'netlist_scale'"),
    ('{polarity = "p", rated_voltage = 1.8}', '{polarity = "p", rated_voltage = 1.8, corner = 1}',
     "unknown keys corner"),
])
def test_bad_device_keys_fail(tmp_path, old, new, detail):
    write_kit(tmp_path, old, new)
    with pytest.raises(KitError) as failure:
        load_kit("sky130A", kits_dir=tmp_path)
    print(failure.value)
    assert "sky130A.toml" in str(failure.value) and detail in str(failure.value)


def test_device_keys_are_read(kits):
    for kit in kits.values():
        for name in kit.devices:
            kind = kit.device_type(name)
            print(f"{kit.name} {name}: {kind.polarity}, rated {kind.rated_voltage} V")
    assert kits["sky130A"].device_type(PFET_HVT).sign == -1
    assert kits["ihp-sg13g2"].device_type("sg13_lv_nmos").rated_voltage == 1.2
    with pytest.raises(KitError, match="expected one of the kit's devices .*found 'sg13_hv_nmos'"):
        kits["ihp-sg13g2"].device_type("sg13_hv_nmos")


# Model bins

def case_bins(name):
    lines = decks.logical_lines((CASES / name).read_text())
    return {"case_nmos": devices.read_bins(lines, "case_model", name)}


def case_device(width, length=0.15e-6, fingers=1):
    return Device("case_cell", "X0", "case_nmos", width, length, fingers)


def test_case_bins_are_read():
    bins = case_bins("bins.spice")["case_nmos"]
    print(bins)
    assert [item.name for item in bins] == ["case_model.1", "case_model.2"]
    assert (bins[1].width_min, bins[1].width_max) == (0.55e-6, 1e-6)


def test_bins_take_the_width_per_finger(kits):
    bins = case_bins("bins.spice")
    sizes = devices.device_sizes([case_device(0.84e-6, fingers=2), case_device(0.55e-6), case_device(0.84e-6)],
                                 kits["sky130A"], bins)
    show(sizes)
    assert [(size.bin, size.width, size.fingers) for size in sizes] == \
        [("case_model.1", 0.84e-6, 2), ("case_model.2", 0.55e-6, 1)]


@pytest.mark.parametrize("case, width, length, detail", [
    ("bins.spice", 1.2e-6, 0.15e-6, "found none among case_model.1 to case_model.2"),
    ("bins.spice", 0.5e-6, 0.18e-6, "found none"),
    ("overlap.spice", 0.6e-6, 0.15e-6, "found case_model.1, case_model.2"),
])
def test_size_outside_one_bin_fails(kits, case, width, length, detail):
    with pytest.raises(DeviceError) as failure:
        devices.device_sizes([case_device(width, length)], kits["sky130A"], case_bins(case))
    print(failure.value)
    assert "expected exactly one bin" in str(failure.value) and detail in str(failure.value)


def test_dfrtp_4_bins(sky130_sizes):
    show(sky130_sizes)
    found = [(size.device_type, size.bin, round(size.width / MICRON, 6), round(size.length / MICRON, 6))
             for size in sky130_sizes]
    assert found == [
        (NFET, "nshort_model.40", 0.65, 0.15),
        (NFET, "nshort_model.48", 0.42, 0.15),
        (PFET_HVT, "phighvt_model.32", 1.0, 0.15),
        (PFET_HVT, "phighvt_model.40", 0.64, 0.15),
        (PFET_HVT, "phighvt_model.48", 0.42, 0.15),
        (SPECIAL_NFET, "sky130_fd_pr__special_nfet_01v8__model.1", 0.36, 0.15),
    ]


def test_kit_cells_use_the_bins_of_the_trial(kits):
    kit = kits["sky130A"]
    found = devices.characterised_devices(kit, {cell: kit.netlist for cell in kit.cells})
    sizes = devices.device_sizes([device for items in found.values() for device in items], kit)
    show(sizes)
    assert {(size.device_type, size.bin) for size in sizes} == {
        (NFET, "nshort_model.48"), (NFET, "nshort_model.40"),
        (PFET_HVT, "phighvt_model.48"), (PFET_HVT, "phighvt_model.40"), (PFET_HVT, "phighvt_model.32"),
        (SPECIAL_NFET, "sky130_fd_pr__special_nfet_01v8__model.1")}


def test_ihp_sizes_are_unbinned(kits):
    kit = kits["ihp-sg13g2"]
    found = devices.characterised_devices(kit, {IHP_CELL: EXTRACTED / f"{IHP_CELL}.spice"})
    sizes = devices.device_sizes(found[IHP_CELL], kit)
    show(sizes)
    assert [(size.device_type, size.bin, size.width, size.length) for size in sizes] == \
        [("sg13_lv_nmos", None, 0.42e-6, 0.13e-6), ("sg13_lv_pmos", None, 0.42e-6, 0.13e-6)]


def test_ngspice_takes_the_same_bins(kits, sky130_sizes, tmp_path):
    kit = kits["sky130A"]
    instances = [f"x{number} d{number} g 0 0 {size.device_type} w={size.width / MICRON:g} l={size.length / MICRON:g}"
                 for number, size in enumerate(sky130_sizes)]
    text = "\n".join(["* bins", *kit.model_lines("tt_025C_1v80", tmp_path), "vg g 0 0", *instances,
                      ".control", "op", "showmod all : wmin", ".endc", ".end", ""])
    log = run_ngspice(tmp_path / "bins", text, kit.spiceinit())

    # Read the model of each instance; showmod cuts long names short
    taken, names = {}, []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == "model":
            names = re.findall(r"\bx(\d+):(\S+)", line)
        elif words and words[0] == "wmin":
            taken.update({int(number): (name, float(value)) for (number, name), value in zip(names, words[1:])})

    for number, size in enumerate(sky130_sizes):
        bins = {item.name: item for item in devices.model_bins(kit, size.device_type)}
        name, width_min = taken[number]
        print(f"{size.device_type} W {size.width / MICRON:g} um: bench {size.bin} from "
              f"{bins[size.bin].width_min:g} m, ngspice {name} from {width_min:g} m")
        assert size.bin.startswith(name) and width_min == bins[size.bin].width_min
    assert len(taken) == len(sky130_sizes)


# Sweeps

def check_sweep(sweep, top):
    """A sweep in 10 mV steps whose current rises with the gate and is positive in strong inversion."""
    gate, current = sweep.gate, sweep.current
    points = round(top / 0.01) + 1
    assert len(gate) == len(current) == points, f"{len(gate)} points, expected {points}"
    assert np.allclose(np.diff(gate), 0.01, rtol=0, atol=1e-9) and gate[0] == 0 and gate[-1] == pytest.approx(top)
    strong = gate >= 0.8 * top
    assert np.all(current[strong] > 1e-6), f"strong inversion current {current[strong].min():.3g} A"
    conducting = current > 1e-9
    assert np.all(np.diff(current[conducting]) > 0), "current falls with the gate above 1 nA"
    assert current[-1] > 1e3 * abs(current[0]), f"current {current[0]:.3g} A at 0 V, {current[-1]:.3g} A at top"


def print_sweep(sweep):
    middle = len(sweep.gate) // 2
    print(f"{sweep.size.device_type} {sweep.size.bin or 'unbinned'} {sweep.corner} {sweep.temperature:g} C "
          f"|VDS| {sweep.drain:g} V: {len(sweep.gate)} points, I {sweep.current[0]:.4g} A at 0 V, "
          f"{sweep.current[middle]:.4g} A at {sweep.gate[middle]:.2f} V, {sweep.current[-1]:.4g} A at "
          f"{sweep.gate[-1]:.2f} V")


def test_sky130_nfet_sweep(kits, sky130_sizes, tmp_path):
    kit = kits["sky130A"]
    size = next(size for size in sky130_sizes if size.bin == "nshort_model.48")
    sweeps = devices.run_sweeps(kit, "tt_025C_1v80", [size], 27.0, tmp_path)
    for sweep in sweeps:
        print_sweep(sweep)
        check_sweep(sweep, 1.8)
    assert [sweep.drain for sweep in sweeps] == [1.8, 0.05]

    # Check one point against a plain operating point of the full library
    text = "\n".join(["* hand check", *kit.model_lines("tt_025C_1v80", tmp_path, subset=False), ".temp 27",
                      f"xdevice drain gate 0 0 {NFET} w=0.42 l=0.15", "vgate gate 0 1.8", "vdrain drain 0 1.8",
                      ".control", "op", "print i(vdrain)", ".endc", ".end", ""])
    log = run_ngspice(tmp_path / "op", text, kit.spiceinit())
    expected = -float(re.search(r"i\(vdrain\) = (\S+)", log).group(1))
    measured = sweeps[0].current[-1]
    print(f"VG = VDS = 1.8 V: sweep source current {measured:.6g} A, operating point drain current {expected:.6g} A")
    assert expected / 2 < measured < expected * 2


def test_ihp_pmos_sweep(kits, tmp_path):
    kit = kits["ihp-sg13g2"]
    found = devices.characterised_devices(kit, {IHP_CELL: EXTRACTED / f"{IHP_CELL}.spice"})
    size = next(size for size in devices.device_sizes(found[IHP_CELL], kit) if size.device_type == "sg13_lv_pmos")
    sweeps = devices.run_sweeps(kit, "typ_1p20V_25C", [size], 25.0, tmp_path)
    for sweep in sweeps:
        print_sweep(sweep)
        check_sweep(sweep, 1.2)

    # A sweep with the polarity left out must fail the same check
    swapped = dataclasses.replace(sweeps[0], current=-sweeps[0].current)
    with pytest.raises(AssertionError) as failure:
        check_sweep(swapped, 1.2)
    print(f"swapped sign: {str(failure.value).splitlines()[0]}")


def test_cold_pmos_current_is_not_quantised(kits, sky130_sizes, tmp_path):
    kit = kits["sky130A"]
    size = next(size for size in sky130_sizes if size.bin == "phighvt_model.48")
    sweep = devices.run_sweeps(kit, "ss_n40C_1v28", [size], -40.0, tmp_path)[0]
    print_sweep(sweep)
    check_sweep(sweep, 1.8)
    assert np.all(np.diff(sweep.current) > 0) and 0 < sweep.current[0] < 2.0 ** -62 * 100


# The gate goes to the larger of the rated voltage and the supply, the drain to the supply. At
# ss_n40C_1v28 a gate swept to the supply leaves pfet_01v8_hvt almost no strong inversion (R19).
@pytest.mark.parametrize("kit_name, corner, device, bin_name, length, stop, points, drains", [
    ("ihp-sg13g2", "fast_1p65V_m40C", "sg13_lv_nmos", None, 0.13e-6, "1.65 0.01", 166, ("1.65", "0.05")),
    ("sky130A", "ss_n40C_1v28", "sky130_fd_pr__pfet_01v8_hvt", "phighvt_model.48", 0.15e-6, "-1.8 -0.01", 181,
     ("-1.28", "-0.05")),
])
def test_gate_reaches_the_larger_of_the_rated_voltage_and_the_supply(kits, kit_name, corner, device, bin_name,
                                                                      length, stop, points, drains):
    kit = kits[kit_name]
    size = devices.Size(device, bin_name, 0.42e-6, length, 1, None, 1, 1)
    evaluations = devices.idvg_evaluations(kit, kit.corner(corner), size)
    for evaluation in evaluations:
        print(f"{evaluation.name}: {evaluation.setup[0]}; {evaluation.analysis}, {evaluation.sweep_points} points")
    assert [evaluation.analysis for evaluation in evaluations] == [f"dc vgate 0 {stop}"] * 2
    assert [evaluation.sweep_points for evaluation in evaluations] == [points, points]
    assert [evaluation.setup for evaluation in evaluations] == [[f"alter vdrain dc = {drain}"] for drain in drains]


def test_sweep_temperatures(kits):
    kit = kits["sky130A"]
    for name in ("tt_025C_1v80", "ff_n40C_1v95"):
        temperatures = devices.sweep_temperatures(kit.corner(name))
        print(f"{name}: {temperatures}")
    assert devices.sweep_temperatures(kit.corner("tt_025C_1v80")) == [25.0, -40.0, 125.0]
    assert devices.sweep_temperatures(kit.corner("ff_n40C_1v95")) == [-40.0, 125.0]


def test_bad_temperature_fails(kits, sky130_sizes, tmp_path):
    with pytest.raises(DeviceError, match="expected a temperature in C, found -300"):
        devices.idvg_circuit(kits["sky130A"], "tt_025C_1v80", sky130_sizes[0], -300.0, tmp_path)
