"""Candidate model card tests."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal
from pathlib import Path

import pytest

from attempcontours import decks, devices, transistors
from attempcontours.cards import CardChange, CardError, candidate_kit, definition_file, write_derived_card
from attempcontours.kits import load_kit

CASES = Path(__file__).parent / "cases" / "cards"
EXTRACTED = Path(__file__).parent / "fixtures" / "devices"
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
NFET = "sky130_fd_pr__nfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
SKY130_CORNER = "tt_025C_1v80"
IHP_CORNER = "typ_1p20V_25C"
MODELS_FET = PDK / "sky130A/libs.tech/combined/continuous/models_fet.spice"
MOSLV_MOD = PDK / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"
ERRORS = re.compile(r"error|aborted|singular|cannot|not found|unknown", re.IGNORECASE)
SHIFT = 0.03


@pytest.fixture(scope="module")
def kits():
    return {name: load_kit(name) for name in ("sky130A", "ihp-sg13g2")}


@pytest.fixture(scope="module")
def sky130_candidate(kits, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sky130_card")
    return candidate_kit(kits["sky130A"], SKY130_CORNER, CardChange(NFET, (("vth0", SHIFT),)), folder)


@pytest.fixture(scope="module")
def ihp_candidate(kits, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ihp_card")
    return candidate_kit(kits["ihp-sg13g2"], IHP_CORNER, CardChange("sg13_lv_nmos", (("delvto", SHIFT),)), folder)


def subckt_lines(path, device):
    """Logical lines inside .subckt DEVICE."""
    inside = False
    for line in decks.logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == device
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            yield line


def card_values(path, device):
    """Parameters of every .model card inside .subckt DEVICE, as written."""
    return {line.split()[1]: {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
            for line in subckt_lines(path, device) if line.split()[0].lower() == ".model"}


def assignments(path, device, parameter):
    """Values of `parameter` on the lines of .subckt DEVICE."""
    return [value for line in subckt_lines(path, device)
            for value in re.findall(rf"(?<!\w){parameter}\s*=\s*(\S+)", line)]


def shifted(before, after, changed_bins, offset):
    """Check that vth0 moved by `offset` in the changed bins and nothing else moved."""
    assert set(before) == set(after)
    for name, old in before.items():
        new = after[name]
        rise = Decimal(new["vth0"]) - Decimal(old["vth0"])
        expected = Decimal(repr(offset)) if name in changed_bins else 0
        assert rise == expected, f"{name}: vth0 {old['vth0']} became {new['vth0']}"
        rest_old = {key: value for key, value in old.items() if key != "vth0"}
        rest_new = {key: value for key, value in new.items() if key != "vth0"}
        assert rest_new == rest_old, f"{name}: {set(rest_new.items()) ^ set(rest_old.items())}"


# Changes

def test_change_is_ordered_and_described():
    change = CardChange(NFET, (("vth0", 0.03), ("u0", -0.001)), (40, 39, 40))
    print(change.describe())
    assert change.offsets == (("u0", -0.001), ("vth0", 0.03)) and change.bins == (39, 40)
    assert change.describe() == f"{NFET}: u0 -0.001, vth0 +0.03 in bins 39, 40"
    assert CardChange(NFET, (("vth0", 0.03),)).describe() == f"{NFET}: vth0 +0.03 in every bin"
    assert CardChange(NFET, (("vth0", 0.03),), (40,)).describe() == f"{NFET}: vth0 +0.03 in bin 40"
    assert CardChange(NFET, file="card.spice").describe() == f"{NFET}: card file card.spice"


@pytest.mark.parametrize("arguments, detail", [
    ({"offsets": (("vth0", 0.03),), "file": "card.spice"}, "found both"),
    ({}, "found neither"),
    ({"offsets": (("vth0", float("nan")),)}, "finite offset of vth0"),
    ({"offsets": (("vth0", True),)}, "finite offset of vth0"),
    ({"offsets": (("vth0=1", 0.03),)}, "parameter name"),
    ({"offsets": (("vth0", 0.03), ("VTH0", 0.01))}, "each parameter once"),
    ({"offsets": (("vth0",),)}, "pairs"),
    ({"offsets": (("vth0", 0.03),), "bins": (-1,)}, "bin numbers"),
    ({"offsets": (("vth0", 0.03),), "bins": ("40",)}, "bin numbers"),
])
def test_bad_changes_fail(arguments, detail):
    with pytest.raises(CardError) as failure:
        CardChange(NFET, **arguments)
    print(failure.value)
    assert detail in str(failure.value)


# Definition files

def test_definition_files(kits):
    sky130, ihp = kits["sky130A"], kits["ihp-sg13g2"]
    assert definition_file(sky130, SKY130_CORNER, NFET) == MODELS_FET
    assert definition_file(sky130, SKY130_CORNER, PFET_HVT) == MODELS_FET
    special = "sky130_fd_pr__special_nfet_01v8"
    for corner, process in ((SKY130_CORNER, "tt"), ("ss_n40C_1v28", "ss")):
        found = definition_file(sky130, corner, special)
        print(f"{special} at {corner}: {found}")
        assert found == PDK / f"sky130A/libs.ref/sky130_fd_pr/spice/{special}__{process}.pm3.spice"
    assert definition_file(ihp, IHP_CORNER, "sg13_lv_nmos") == MOSLV_MOD
    with pytest.raises(CardError, match=r"expected one model file of corner tt_025C_1v80 to define "
                                        r"sky130_fd_pr__nfet_nokit, found 0"):
        definition_file(sky130, SKY130_CORNER, "sky130_fd_pr__nfet_nokit")


# sky130 derived cards

def test_sky130_vth0_in_every_bin(sky130_candidate):
    kit, summary = sky130_candidate
    stand_in = Path(summary["stand_in"])
    before, after = card_values(MODELS_FET, NFET), card_values(stand_in, NFET)
    print(f"{summary['describe']}: {len(summary['changed'])} cards changed in {stand_in.name}")
    assert len(before) == 48 and all(re.fullmatch(r"nshort_model\.\d+", name) for name in before)
    shifted(before, after, set(before), SHIFT)
    assert summary["changed"] == {name: 1 for name in before}
    assert summary["source"] == str(MODELS_FET)
    assert kit.replacements == {MODELS_FET: stand_in}

    # Check that the PMOS and the first line are as expected
    assert card_values(stand_in, PFET_HVT) == card_values(MODELS_FET, PFET_HVT)
    assert stand_in.read_text().splitlines()[0] == f"* {NFET}: vth0 +0.03 in every bin, derived from {MODELS_FET}"


def test_sky130_vth0_in_bin_40(tmp_path):
    target = tmp_path / "bin40.spice"
    changed = write_derived_card(MODELS_FET, NFET, (("vth0", SHIFT),), (40,), target)
    print(f"bin 40: {changed}")
    assert changed == {"nshort_model.40": 1}
    shifted(card_values(MODELS_FET, NFET), card_values(target, NFET), {"nshort_model.40"}, SHIFT)


def test_zero_offsets_leave_values_equal(tmp_path):
    target = tmp_path / "zero.spice"
    changed = write_derived_card(MODELS_FET, NFET, (("vth0", 0.0), ("k1", 0)), (), target)
    print(f"zero offsets: {sum(changed.values())} assignments rewritten")
    assert sum(changed.values()) == 96
    before, after = card_values(MODELS_FET, NFET), card_values(target, NFET)
    for name in before:
        for parameter in ("vth0", "k1"):
            assert Decimal(after[name][parameter]) == Decimal(before[name][parameter]), f"{name} {parameter}"
    shifted(before, after, set(), 0.0)


def test_sky130_errors(kits, tmp_path):
    kit = kits["sky130A"]
    cases = [
        (CardChange("sky130_fd_pr__nfet_nokit", (("vth0", SHIFT),)), "found 'sky130_fd_pr__nfet_nokit'"),
        (CardChange(NFET, (("vth", SHIFT),)), "expected parameter vth to be assigned in sky130_fd_pr__nfet_01v8"),
        (CardChange(NFET, (("vth0", SHIFT),), (49,)), "expected bins 49 of sky130_fd_pr__nfet_01v8, found bins 1, "),
        (CardChange(NFET, file=tmp_path / "missing.spice"),
         "missing.spice: expected the card file for sky130_fd_pr__nfet_01v8, found none"),
    ]
    for change, detail in cases:
        with pytest.raises(CardError) as failure:
            candidate_kit(kit, SKY130_CORNER, change, tmp_path)
        print(f"{change.describe()}: {failure.value}")
        assert detail in str(failure.value)

    # A card file must define the device
    other = tmp_path / "other.spice"
    other.write_text("* other device\n.subckt case_other d g s b\n.ends\n")
    with pytest.raises(CardError, match=r"other\.spice: expected \.subckt sky130_fd_pr__nfet_01v8"):
        candidate_kit(kit, SKY130_CORNER, CardChange(NFET, file=other), tmp_path)


def test_card_file_stands_in(kits, tmp_path):
    card = tmp_path / "card.spice"
    card.write_text(f'* stand-in\n.include "{tmp_path / "inner.spice"}"\n')
    (tmp_path / "inner.spice").write_text(f"* inner\n.subckt {NFET} d g s b\n.ends\n")
    kit, summary = candidate_kit(kits["sky130A"], SKY130_CORNER, CardChange(NFET, file=card), tmp_path)
    print(summary)
    assert kit.replacements == {MODELS_FET: card}
    assert summary == {"source": str(MODELS_FET), "stand_in": str(card), "changed": {},
                       "describe": f"{NFET}: card file {card}"}
    assert kits["sky130A"].replacements == {}


# ihp-sg13g2 derived cards

def test_ihp_delvto(ihp_candidate):
    kit, summary = ihp_candidate
    stand_in = Path(summary["stand_in"])
    print(f"{summary['describe']}: {summary['changed']}")
    assert summary["source"] == str(MOSLV_MOD) and summary["changed"] == {"Nsg13_lv_nmos": 6}
    assert assignments(MOSLV_MOD, "sg13_lv_nmos", "delvto") == ["0"] * 6
    assert assignments(stand_in, "sg13_lv_nmos", "delvto") == ["0.03"] * 6
    assert assignments(stand_in, "sg13_lv_pmos", "delvto") == ["0"] * 6

    # Check the includes, which were relative
    includes = re.findall(r"^\s*\.include\s+(.*)$", stand_in.read_text(), re.MULTILINE | re.IGNORECASE)
    print(f"includes: {sorted(set(includes))}")
    assert includes and all(name.startswith('"/') for name in includes)
    assert all(Path(name.strip('"')).is_file() for name in includes)
    assert set(includes) == {f'"{MOSLV_MOD.parent / "sg13g2_moslv_parm.lib"}"'}


# Made-up cards

def test_case_values_and_names(tmp_path):
    target = tmp_path / "case.spice"
    offsets = (("vth0", SHIFT), ("k1", 0.1), ("k2", 0.1), ("lint", 1e-9))
    changed = write_derived_card(CASES / "devices.spice", "case_nmos", offsets, (), target)
    print(changed)
    assert changed == {"case_model.1": 4, "case_model.2": 4}
    text = target.read_text()
    assert "+ vth0 = 0.43 kvth0 = 9.8E-9 wvth0 = 2E-8 $ vth0 = 9" in text
    assert "+ u0 = 0.03 k1 = {(0.5*case_scale)+(0.1)} k2 = {(case_k2 + 0.1)+(0.1)}" in text
    assert "+ vth0 = 0.44 lvth0 = 4E-8" in text and "+ u0 = 0.031 k1 = 0.62 k2 = 0.08" in text
    assert text.count("+ lint = 1.6e-8") == 2
    assert f'.include "{CASES.resolve() / "params.spice"}"' in text
    assert "case_model_other nmos vth0 = 0.3" in text and "vth0 = 0.35" in text and "vth0 = 0.36" in text


def test_case_instance_and_param_lines(tmp_path):
    target = tmp_path / "case.spice"
    changed = write_derived_card(CASES / "devices.spice", "case_nmos", (("delvto", -0.03), ("w", 0.5)), (), target)
    print(changed)
    assert changed == {"Mcase_nmos": 2, ".param": 1}
    text = target.read_text()
    assert ".param l = 1 w = 1.5 swx_vth = {case_shift}" in text
    assert "case_model l = {l} w = {(w)+(0.5)}" in text and "+ delvto = {(swx_vth*2)+(-0.03)}" in text
    assert "* + delvto = 0.5" in text and "delvto = 0.1" in text


def test_case_top_level_models(tmp_path):
    target = tmp_path / "case.spice"
    assert write_derived_card(CASES / "devices.spice", "case_plain", (("vth0", -0.03),), (), target) == \
        {"case_plain": 1}
    assert ".model case_plain nmos (level = 54 vth0 = 0.32 u0 = 0.02)" in target.read_text()
    assert write_derived_card(CASES / "devices.spice", "case_binned", (("vth0", SHIFT),), (2,), target) == \
        {"case_binned.2": 1}
    assert "case_binned.1 nmos vth0 = 0.36" in target.read_text()
    assert "case_binned.2 nmos vth0 = 0.4" in target.read_text()


@pytest.mark.parametrize("offset, written", [(1e-10, "0.4000000001"), (-1e-10, "0.3999999999")])
def test_case_tenth_digit_is_kept(tmp_path, offset, written):
    target = tmp_path / "case.spice"
    write_derived_card(CASES / "devices.spice", "case_nmos", (("vth0", offset),), (1,), target)
    assert f"+ vth0 = {written} kvth0" in target.read_text()


def test_case_longer_values_keep_their_digits(tmp_path):
    target = tmp_path / "case.spice"
    source = tmp_path / "long.spice"
    source.write_text(".model case_long nmos vth0 = 0.512816965197 u0 = 0.5\n")
    write_derived_card(source, "case_long", (("u0", 1.0000000001e-3), ("vth0", SHIFT)), (), target)
    print(target.read_text().splitlines()[1])
    assert "vth0 = 0.542816965197 u0 = 0.501\n" in target.read_text()


@pytest.mark.parametrize("source, device, offsets, bins, detail", [
    ("devices.spice", "case_nmos", (("vth0", 1e-11),), (), "an offset of 1e-11 is lost in the digits of '0.4'"),
    ("devices.spice", "case_nmos", (("lvth0", SHIFT),), (), "expected lvth0 in every changed bin of case_model, "
                                                            "found none in case_model.1"),
    ("devices.spice", "case_nmos", (("kvth0", SHIFT),), (2,), "expected parameter kvth0 to be assigned in bins 2"),
    ("devices.spice", "case_nmos", (("vth0", SHIFT),), (3,), "expected bins 3 of case_nmos, found bins 1, 2"),
    ("devices.spice", "case_binned", (("vth0", SHIFT),), (3,), "expected bins 3 of case_binned, found bins 1, 2"),
    ("devices.spice", "case_nokit", (("vth0", SHIFT),), (), "expected .subckt case_nokit or .model case_nokit, "
                                                            "found neither"),
    ("garbled.spice", "case_split", (("vth0", SHIFT),), (), "line 4: expected each vth0 of case_split_model on "
                                                            "one line"),
    ("garbled.spice", "case_word", (("vth0", SHIFT),), (), "expected a number or an expression, found '0.4.5'"),
    ("missing.spice", "case_nmos", (("vth0", SHIFT),), (), "missing.spice: expected a readable model file"),
])
def test_case_errors(tmp_path, source, device, offsets, bins, detail):
    with pytest.raises(CardError) as failure:
        write_derived_card(CASES / source, device, offsets, bins, tmp_path / "case.spice")
    print(failure.value)
    assert detail in str(failure.value)
    assert not (tmp_path / "case.spice").exists()


def test_case_lengthwise_parameter_in_its_own_bin(tmp_path):
    target = tmp_path / "case.spice"
    assert write_derived_card(CASES / "devices.spice", "case_nmos", (("lvth0", SHIFT),), (2,), target) == \
        {"case_model.2": 1}
    assert "+ vth0 = 0.41 lvth0 = 0.03000004" in target.read_text()
    assert write_derived_card(CASES / "garbled.spice", "case_fine", (("vth0", SHIFT),), (), target) == \
        {"case_fine_model": 1}


def test_source_is_never_written(tmp_path):
    source = tmp_path / "source.spice"
    source.write_text(".model case_plain nmos vth0 = 0.35\n")
    with pytest.raises(CardError, match="must not be written over its source"):
        write_derived_card(source, "case_plain", (("vth0", SHIFT),), (), tmp_path / "." / "source.spice")
    assert source.read_text() == ".model case_plain nmos vth0 = 0.35\n"


# Decks with the candidates

def run_ngspice(folder, lines, instance, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    deck = ["* candidate card load", *lines, instance, "vgate gate 0 1.2", "vdrain drain 0 1.2",
            ".control", "op", "print i(vdrain)", ".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(deck))
    (folder / ".spiceinit").write_text(spiceinit)
    # Guard against a hang only, far beyond the seconds this run takes on loaded cores
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-2000:]
    problems = [line for line in output.splitlines() if ERRORS.search(line)]
    assert not problems, problems[:5]
    return float(re.search(r"i\(vdrain\) = (\S+)", output).group(1))


def test_candidate_decks_load(kits, sky130_candidate, ihp_candidate, tmp_path):
    for name, (candidate, summary), corner, instance in (
            ("sky130A", sky130_candidate, SKY130_CORNER, f"xdevice drain gate 0 0 {NFET} w=0.65 l=0.15"),
            ("ihp-sg13g2", ihp_candidate, IHP_CORNER, "xdevice drain gate 0 0 sg13_lv_nmos w=0.42u l=0.13u")):
        kit = kits[name]
        lines = candidate.model_lines(corner, tmp_path / name)
        plain = kit.model_lines(corner, tmp_path / name)
        print(f"{name}: {lines[0]}")
        assert lines != plain and kit.model_lines(corner, tmp_path / name, subset=False) == \
            candidate.model_lines(corner, tmp_path / name, subset=False)
        deck = Path(re.fullmatch(r'\.include "(.*)"', lines[0]).group(1))
        assert deck.parent.name.endswith("_candidate") and summary["stand_in"] in deck.read_text()
        currents = {label: run_ngspice(tmp_path / name / label, model_lines, instance, kit.spiceinit())
                    for label, model_lines in (("plain", plain), ("candidate", lines))}
        print(f"{name}: drain current {currents['plain']:.6g} A plain, {currents['candidate']:.6g} A candidate")
        assert abs(currents["candidate"]) < abs(currents["plain"])


# VT0 of the fitted sweeps

HAND_CHECKS = {
    "sky130A": (SKY130_CORNER, "sky130_fd_sc_hd__dfrtp_4", NFET, "vth0",
                {(NFET, "nshort_model.40"), (PFET_HVT, "phighvt_model.40")}),
    "ihp-sg13g2": (IHP_CORNER, "sg13g2_dfrbp_2", "sg13_lv_nmos", "delvto",
                   {("sg13_lv_nmos", None), ("sg13_lv_pmos", None)}),
}
VT0_TOLERANCE = 0.006
UNMOVED = 0.0005


@pytest.mark.parametrize("kit_name", list(HAND_CHECKS))
def test_fitted_vt0_moves_by_the_offset(kits, kit_name, tmp_path):
    corner, cell, device, parameter, picked = HAND_CHECKS[kit_name]
    kit = kits[kit_name]
    found = devices.characterised_devices(kit, {cell: EXTRACTED / f"{cell}.spice"})
    sizes = [size for size in devices.device_sizes(found[cell], kit) if (size.device_type, size.bin) in picked]
    assert len(sizes) == 2
    candidate, summary = candidate_kit(kit, corner, CardChange(device, ((parameter, SHIFT),)), tmp_path / "card")
    print(f"{kit_name}: {summary['describe']}, sweeping {', '.join(transistors.figure_name(size) for size in sizes)}")

    # Sweep the baseline and the candidate side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {label: pool.submit(devices.run_sweeps, each, corner, sizes, 25.0, tmp_path / label,
                                   each.model_lines(corner, tmp_path / label))
                for label, each in (("baseline", kit), ("candidate", candidate))}
        fits = {label: {row.size: row.fit for row in transistors.fit_sweeps(kit_name, run.result()) if row.saturated}
                for label, run in runs.items()}

    for size in sizes:
        baseline, changed = fits["baseline"][size], fits["candidate"][size]
        assert baseline.ok and changed.ok, f"{size}: {baseline.reason} / {changed.reason}"
        shift = changed.vt0 - baseline.vt0
        print(f"{kit_name} {transistors.figure_name(size)}: VT0 {baseline.vt0:.5f} V to {changed.vt0:.5f} V, "
              f"shift {shift * 1e3:+.2f} mV")
        if size.device_type == device:
            assert abs(shift - SHIFT) <= VT0_TOLERANCE, f"{size}: VT0 moved {shift * 1e3:.2f} mV"
        else:
            assert abs(shift) <= UNMOVED, f"{size}: VT0 moved {shift * 1e3:.2f} mV"
