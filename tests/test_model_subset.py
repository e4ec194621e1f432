"""sky130 model subset tests."""

import dataclasses
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from attempcontours.kits import INCLUDE, KitError, load_kit, write_model_subset

OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09"
PRINTED = ("trise", "tfall", "vq", "points", "vmid")
HANG_GUARD = 1800
ERRORS = re.compile(r"error|aborted|timestep too small|singular", re.IGNORECASE)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


def definitions(text: str) -> set[str]:
    names = re.findall(r"^\s*\.(?:model|subckt)\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    return {re.sub(r"(__model)?(\.\d+)?$", "", name) for name in names}


def top_level_parameters(text: str) -> set[str]:
    names, depth = set(), 0
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if re.match(r"\s*\.subckt\b", line, re.IGNORECASE):
            depth += 1
        elif re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            depth -= 1
        elif depth == 0 and re.match(r"\s*\.param\b", line, re.IGNORECASE):
            names |= {name.lower() for name in re.findall(r"([A-Za-z_]\w*)\s*=", line)}
    return names


def words(text: str) -> set[str]:
    code = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
    return {word.lower() for word in re.findall(r"[A-Za-z_]\w*", code)}


# Subset contents

@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_n40C_1v28", "ff_100C_1v95"])
def test_subset_drops_only_legacy_devices(kit, tmp_path, corner):
    process = kit.corner(corner).process
    subset = kit.model_subset(corner, tmp_path)
    print(f"{process}: {len(subset.kept)} kept, {len(subset.dropped)} dropped, {len(subset.written)} written")
    kept_names = {path.name for path in subset.kept}
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    for name in ("models_global.spice", "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
                 "models_resistors.spice", "models_capacitors.spice", f"parameters_fet_{process}.spice",
                 "parameters_res_nom.spice", "parameters_cap_nom.spice",
                 f"sky130_fd_pr__special_nfet_01v8__{process}.pm3.spice",
                 f"sky130_fd_pr__special_pfet_01v8_hvt__{process}.pm3.spice"):
        assert name in kept_names, f"{process}: {name} is not kept"

    # Check that dropped files hold only unused devices
    netlist = kit.netlist.read_text()
    cell_devices = set(re.findall(r"\b(sky130_fd_pr__\w+)\b", netlist))
    assert {"sky130_fd_pr__special_pfet_01v8_hvt", "sky130_fd_pr__res_generic_po"} <= cell_devices
    dropped_parameters = set()
    for path in subset.dropped:
        text = path.read_text(errors="replace")
        defined = definitions(text)
        assert defined, f"{path} defines no model yet is dropped"
        assert not defined & cell_devices, f"{path} defines {defined & cell_devices}"
        assert not re.search(r"^\s*\.options?\b", text, re.MULTILINE | re.IGNORECASE), f"{path} sets options"
        assert not any(INCLUDE.match(line) for line in text.splitlines()), f"{path} includes more files"
        dropped_parameters |= top_level_parameters(text)

    # Check that no kept file uses a dropped parameter
    used = set()
    for path in subset.kept + subset.written + [subset.deck]:
        used |= words(path.read_text(errors="replace"))
    assert not dropped_parameters & used, f"kept files use {sorted(dropped_parameters & used)[:5]}"

    # Check the scale option and special FETs
    all_copy = next(path for path in subset.written if path.name.endswith("corners__all.spice"))
    assert re.search(r"^\.option scale=1\.0u$", all_copy.read_text(), re.MULTILINE)
    corner_copy = next(path for path in subset.written if path.name.endswith(f"corners__{process}.spice"))
    assert "special_nfet_01v8__" in corner_copy.read_text() and "special_pfet_01v8_hvt__" in corner_copy.read_text()
    for path in subset.written + [subset.deck]:
        assert path.is_relative_to(tmp_path), f"{path} is written outside the work folder"
    assert (combined / "sky130.lib.spice").is_file()


def test_model_lines(kit, tmp_path):
    subset = kit.model_lines("tt_025C_1v80", tmp_path)
    assert subset == [f'.include "{tmp_path}/models_tt/tt.spice"', ".option seed=1"]
    full = kit.model_lines("tt_025C_1v80", tmp_path, subset=False)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert full == [f'.lib "{library}" tt', ".option seed=1"]


def test_missing_section_or_library_fails(kit, tmp_path):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    with pytest.raises(KitError, match=r"sky130\.lib\.spice: no \.lib nosection"):
        write_model_subset(library, "nosection", [], tmp_path)
    with pytest.raises(KitError, match=r"missing\.lib\.spice: cannot read"):
        write_model_subset(tmp_path / "missing.lib.spice", "tt", [], tmp_path)


# Subset against the full section

def flip_flop_deck(title: str, model_lines: list[str]) -> str:
    netlist = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return "\n".join([
        f"* {title}",
        *model_lines,
        f'.include "{netlist}"',
        ".temp 25",
        OPTIONS,
        "X1 clk d reset_b 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1",
        "vdd vdd 0 1.8",
        "vreset reset_b 0 1.8",
        "vclk clk 0 pulse(0 1.8 1n 20p 20p 980p 2n)",
        "vd d 0 pwl(0 0 2.4n 0 2.42n 1.8 4.4n 1.8 4.42n 0)",
        "cload q 0 2f",
        ".control",
        "tran 5p 6n",
        "meas tran trise trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1",
        "meas tran tfall trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 fall=1",
        "meas tran vq find v(q) at=3.15n",
        "let points = length(time)",
        "let vmid = v(q)[1000]",
        "set numdgt=16",
        "print " + " ".join(PRINTED),
        ".endc",
        ".end",
        "",
    ])


def test_subset_matches_full_section(kit, tmp_path):
    runs = {}
    for name, subset in (("full", False), ("subset", True)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text(kit.spiceinit())
        lines = kit.model_lines("tt_025C_1v80", folder, subset=subset)
        (folder / "deck.sp").write_text(flip_flop_deck(f"dfrtp_1 with the {name} tt models", lines))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        log = open(folder / "ngspice.log", "w")
        runs[name] = (folder, log, subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                                    stdout=log, stderr=subprocess.STDOUT))

    # Wait for both runs. The guard only ends a hang, since both runs take some 40 s on two free
    # cores and several times that on loaded ones
    start, seconds = time.monotonic(), {}
    while len(seconds) < len(runs):
        for name, (_, _, process) in runs.items():
            if name not in seconds and process.poll() is not None:
                seconds[name] = time.monotonic() - start
        if time.monotonic() - start > HANG_GUARD:
            for _, _, process in runs.values():
                process.kill()
            pytest.fail(f"ngspice ran longer than the {HANG_GUARD} s hang guard")
        time.sleep(0.02)

    printed = {}
    for name, (folder, log, process) in runs.items():
        log.close()
        output = (folder / "ngspice.log").read_text(errors="replace")
        print(f"{name}: {seconds[name]:.2f} s for load and one 6 ns transient")
        assert process.returncode == 0, f"{name}: ngspice exit {process.returncode}\n{output[-2000:]}"
        problems = [line for line in output.splitlines() if ERRORS.search(line)]
        assert not problems, f"{name}: {problems[:5]}"
        values = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
        missing = [key for key in PRINTED if key not in values]
        assert not missing, f"{name}: no printed {missing}\n{output[-2000:]}"
        printed[name] = {key: values[key] for key in PRINTED}

    print(f"printed: {printed['subset']}")
    assert float(printed["subset"]["trise"]) > 0 and float(printed["subset"]["tfall"]) > 0
    assert printed["subset"] == printed["full"], f"subset {printed['subset']} != full {printed['full']}"


# Stand-in model files

CARD_CASES = Path(__file__).parent / "cases" / "cards"


def kit_file(path: str) -> Path:
    return Path(os.environ["PDK_ROOT"]) / path


def folder_bytes(folder: Path) -> dict[str, bytes]:
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


def test_plain_subset_is_unchanged_beside_a_candidate(kit, tmp_path):
    models_fet = kit_file("sky130A/libs.tech/combined/continuous/models_fet.spice")
    stand_in = tmp_path / "stand_in.spice"
    stand_in.write_text("* stand-in\n")
    plain = kit.model_lines("tt_025C_1v80", tmp_path)
    before = folder_bytes(tmp_path / "models_tt")
    assert dataclasses.replace(kit, replacements={}).model_lines("tt_025C_1v80", tmp_path) == plain
    assert folder_bytes(tmp_path / "models_tt") == before

    # Write the candidate in the same work folder
    candidate = dataclasses.replace(kit, replacements={models_fet: stand_in})
    lines = candidate.model_lines("tt_025C_1v80", tmp_path)
    print(f"candidate: {lines}")
    assert lines == [f'.include "{tmp_path}/models_tt_candidate/tt.spice"', ".option seed=1"]
    assert kit.model_lines("tt_025C_1v80", tmp_path) == plain
    assert folder_bytes(tmp_path / "models_tt") == before
    assert candidate.model_lines("tt_025C_1v80", tmp_path, subset=False) == \
        kit.model_lines("tt_025C_1v80", tmp_path, subset=False)

    # Compare the decks line by line
    plain_deck = (tmp_path / "models_tt" / "tt.spice").read_text().splitlines()
    candidate_deck = (tmp_path / "models_tt_candidate" / "tt.spice").read_text().splitlines()
    assert candidate_deck[0] == "* sky130.lib.spice section tt with stand-in model files"
    assert f'.include "{stand_in}"' in candidate_deck and f'.include "{models_fet}"' in plain_deck
    assert [line.replace("models_tt_candidate", "models_tt").replace(str(stand_in), str(models_fet))
            for line in candidate_deck[1:]] == plain_deck[1:]


def test_stand_in_for_a_lines_kit(tmp_path):
    kit = load_kit("ihp-sg13g2")
    models = kit_file("ihp-sg13g2/libs.tech/ngspice/models")
    stand_in = tmp_path / "stand_in.lib"
    stand_in.write_text("* stand-in\n")
    candidate = dataclasses.replace(kit, replacements={models / "sg13g2_moslv_mod.lib": stand_in})
    plain = kit.model_lines("typ_1p20V_25C", tmp_path)
    lines = candidate.model_lines("typ_1p20V_25C", tmp_path)
    print(f"candidate: {lines[0]}")
    assert lines[0] == f'.include "{tmp_path}/models_mos_tt_candidate/mos_tt.spice"'
    assert plain[0] == f".lib {models}/cornerMOSlv.lib mos_tt" and lines[1:] == plain[1:]
    assert candidate.model_lines("typ_1p20V_25C", tmp_path, subset=False) == plain

    # The section deck holds the kit's section with the stand-in in place
    section = (models / "cornerMOSlv.lib").read_text().split(".LIB mos_tt\n")[1].split(".ENDL mos_tt")[0]
    expected = [f'.include "{stand_in}"' if line.strip() == ".include sg13g2_moslv_mod.lib" else line
                for line in section.splitlines()]
    deck = (tmp_path / "models_mos_tt_candidate" / "mos_tt.spice").read_text().splitlines()
    assert deck[0] == "* cornerMOSlv.lib section mos_tt with stand-in model files" and deck[1:] == expected


def test_stand_in_for_a_named_file(tmp_path):
    kit = load_kit("ihp-sg13g2")
    models = kit_file("ihp-sg13g2/libs.tech/ngspice/models")
    stand_in = tmp_path / "stand_in.lib"
    stand_in.write_text("* stand-in\n")
    plain = kit.model_lines("typ_1p20V_25C", tmp_path)
    for name, line in (("cornerRES.lib", f'.lib "{stand_in}" res_typ'),
                       ("sg13g2_bondpad.lib", f'.include "{stand_in}"')):
        lines = dataclasses.replace(kit, replacements={models / name: stand_in}).model_lines("typ_1p20V_25C", tmp_path)
        changed = [(old, new) for old, new in zip(plain, lines) if old != new]
        print(f"{name}: {changed}")
        assert len(lines) == len(plain) and len(changed) == 1 and changed[0][1] == line


def test_stand_in_failures(kit, tmp_path):
    ihp = load_kit("ihp-sg13g2")
    stand_in = tmp_path / "stand_in.spice"
    stand_in.write_text("* stand-in\n")
    models_fet = kit_file("sky130A/libs.tech/combined/continuous/models_fet.spice")
    cases_kit = dataclasses.replace(ihp, models={"lines": [f".lib {CARD_CASES}/corner.lib typ",
                                                           f".lib {CARD_CASES}/other.lib typ"]})
    cases = [
        (kit, {tmp_path / "unused.spice": stand_in}, tmp_path, "unused.spice, which a stand-in replaces, found it "
                                                               "loaded nowhere"),
        (kit, {models_fet: tmp_path / "missing.spice"}, tmp_path, "missing.spice: cannot read the stand-in for"),
        (kit, {models_fet: stand_in}, None, "need a work folder"),
        (ihp, {kit_file("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"): stand_in}, tmp_path,
         "sg13g2_moslv_parm.lib through a file that defines models"),
        (ihp, {stand_in: stand_in}, None, "need a work folder"),
        (cases_kit, {CARD_CASES / "devices.spice": stand_in}, tmp_path, "sections typ of"),
        (dataclasses.replace(ihp, models={"lines": [f".include {CARD_CASES}/devices.spice"]}),
         {CARD_CASES / "params.spice": stand_in}, tmp_path, "params.spice through a file that it includes"),
    ]
    for base, replacements, workdir, detail in cases:
        with pytest.raises(KitError) as failure:
            dataclasses.replace(base, replacements=replacements).model_lines(next(iter(base.corners)), workdir)
        print(failure.value)
        assert detail in str(failure.value)


def test_section_that_reaches_no_stand_in_stays(tmp_path):
    kit = dataclasses.replace(load_kit("ihp-sg13g2"), models={"lines": [f".lib {CARD_CASES}/corner.lib typ",
                                                                        f".lib {CARD_CASES}/corner.lib slow"]})
    stand_in = tmp_path / "stand_in.spice"
    stand_in.write_text("* stand-in\n")
    lines = dataclasses.replace(kit, replacements={CARD_CASES / "devices.spice": stand_in}).model_lines(
        "typ_1p20V_25C", tmp_path)
    print(lines)
    assert lines == [f'.include "{tmp_path}/models_typ_candidate/typ.spice"', f".lib {CARD_CASES}/corner.lib slow"]
    deck = (tmp_path / "models_typ_candidate" / "typ.spice").read_text().splitlines()
    assert deck == ["* corner.lib section typ with stand-in model files", ".param case_corner = 1",
                    f'.include "{stand_in}"']
