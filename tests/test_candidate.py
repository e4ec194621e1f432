"""Candidate runs against the published baseline of the CI sample."""

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from attempcontours import bench as benches
from attempcontours import candidate, cards, compare, contour, kits, mapping, measure, paths, runs
from attempcontours.stimulus import CharacteriseError

REPOSITORY = Path(__file__).resolve().parent.parent
BUILD = REPOSITORY / "build"
KIT, CORNER, CELL = "sky130A", "tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_4"
RAISED = BUILD / "compare" / "raised-nmos-vth0"
RELTOL = BUILD / "compare" / "reltol-1e-4"


def copied_baseline(tmp_path):
    """A copy of the published CI sample that a test may damage."""
    target = tmp_path / "baseline"
    for part in ("reports", "liberty", "contours", "extracted"):
        shutil.copytree(BUILD / part, target / part)
    return target


def read(folder):
    kit = kits.load_kit(KIT)
    return candidate.read_baseline(folder, kit, kit.corner(CORNER), [CELL])


# Baseline

def test_published_sample_reads_as_a_baseline():
    base = read(BUILD)
    print(f"baseline run {base['run_id']}: {len(base['cells'][CELL]['tables'])} arcs, "
          f"{len(base['cells'][CELL]['contour'].edges)} contour edges")
    assert base["settings"].pushout_pct == 10.0
    assert set(base["cells"][CELL]["tables"]) == {("setup", "rise"), ("setup", "fall"), ("hold", "rise"),
                                                   ("hold", "fall")}


def test_missing_baseline_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="does not exist"):
        read(tmp_path / "none")


@pytest.mark.parametrize("damage, words", [
    ("report_json", "not one whole published run|not JSON"),
    ("settings", "records no settings"),
    ("setting_range", "outside its range"),
    ("table", "tables cannot be read"),
    ("contour", "expected the header row"),
    ("netlist", "another netlist"),
], ids=["garbled_report", "no_settings", "setting_range", "garbled_table", "garbled_contour", "netlist"])
def test_garbled_baseline_fails(tmp_path, damage, words):
    folder = copied_baseline(tmp_path)
    report_path = folder / "reports" / KIT / f"{CORNER}.json"
    report = json.loads(report_path.read_text())
    if damage == "report_json":
        report_path.write_text(report_path.read_text()[:200])
    elif damage == "settings":
        del report["settings"]
    elif damage == "setting_range":
        report["settings"]["pushout_pct"] = 400.0
    elif damage == "table":
        report["cells"][0]["tables"]["D setup rise"]["values"][0] = ["x"]
    elif damage == "contour":
        (folder / "contours" / KIT / CORNER / f"{CELL}.csv").write_text("garbled\n")
    elif damage == "netlist":
        with open(folder / "extracted" / f"{CELL}.spice", "a") as stream:
            stream.write("* changed\n")
    if damage not in ("report_json", "contour", "netlist"):
        report_path.write_text(json.dumps(report))
    with pytest.raises(compare.CompareError, match=words):
        read(folder)


def test_scope_slew_off_the_baseline_grid_fails():
    base = read(BUILD)
    scope = benches.Scope(("rise",), ("corner",), (501e-12,), (500e-12,))
    with pytest.raises(compare.CompareError, match="not on the baseline's"):
        candidate.compared_entries(base["cells"][CELL]["tables"], scope)


# Candidate runs

def test_candidate_whose_anchor_fails_names_the_cell(tmp_path, monkeypatch):
    print("reltol candidate whose anchor run is judged a fail")
    original = contour.Tracer.outcomes

    def failing_anchors(self, requests):
        found = original(self, requests)
        if self.workers.part == "anchors":
            return [measure.Capture(False, None, "no capture") for _ in found]
        return found

    monkeypatch.setattr(contour.Tracer, "outcomes", failing_anchors)
    bench = tmp_path / "compare.toml"
    bench.write_text((REPOSITORY / "benches" / "compare_reltol.toml").read_text())
    comparison = benches.load_comparison(bench)
    with runs.Run(tmp_path / "out") as run:
        with pytest.raises(CharacteriseError, match=rf"{CELL} D rise: the baseline's anchor .* does not capture"):
            candidate.run_comparison(comparison, BUILD, run, 2, log=print)


def test_option_equal_to_the_baseline_is_no_change(tmp_path):
    bench = tmp_path / "compare.toml"
    bench.write_text((REPOSITORY / "benches" / "compare_reltol.toml").read_text().replace("1e-4", "1e-3"))
    with runs.Run(tmp_path / "out") as run:
        with pytest.raises(compare.CompareError, match="equals the baseline's"):
            candidate.run_comparison(benches.load_comparison(bench), BUILD, run, 2, log=print)


# The CI comparisons (run by scripts/test before the tests)

def summary_of(folder):
    return compare.read_summary(folder / "summary.json")


def test_raised_nmos_threshold_is_flagged_on_fingerprint_and_contour():
    summary = summary_of(RAISED)
    print(f"raised vth0: flagged {compare.flagged_kinds(summary)}")
    assert {"contour", "fingerprint"} <= set(compare.flagged_kinds(summary))


def test_raised_threshold_moves_the_nmos_vt0_by_thirty_mv():
    print("hand check: vth0 +30 mV moves the fitted VT0 of every nfet_01v8 bin by about +30 mV")
    rows = [row for row in summary_of(RAISED)["prints"] if row["state"] == "both"]
    nfets = [row for row in rows if row["device"] == "sky130_fd_pr__nfet_01v8"]
    pfets = [row for row in rows if row["device"] == "sky130_fd_pr__pfet_01v8_hvt"]
    assert nfets and pfets
    for row in nfets:
        print(f"  {row['label']} {row['sweep']} {row['baseline_temperature']:g} C: dVT0 {row['dvt0'] * 1e3:+.2f} mV")
        assert 24e-3 <= row["dvt0"] <= 36e-3
    for row in pfets:
        assert abs(row["dvt0"]) < 0.5e-3


@pytest.mark.xfail(strict=True, reason="listed miss: at the contour's 500 ps clock and data slews the 30 mV raise "
                   "leaves the setup asymptote of a rising D at 104.25 ps in both runs, because the reference "
                   "clock-to-Q slows by 4.8% and the pushed-out clock-to-Q by the same share, so the 10% boundary "
                   "moves by less than one 0.25 ps lattice step")
def test_slower_nmos_moves_the_rising_setup_asymptote_to_larger_setup():
    print("hand check: the setup axis ray of a rising D meets the setup asymptote at a larger setup")
    rows = [row for row in summary_of(RAISED)["contours"] if row["ray"] == "setup_axis" and row["edge"] == "rise"]
    assert len(rows) == 1
    row = rows[0]
    print(f"  setup {row['baseline_setup'] * 1e12:.2f} ps -> {row['candidate_setup'] * 1e12:.2f} ps")
    assert row["shift"] > 0
    assert row["candidate_setup"] > row["baseline_setup"]


def test_slower_nmos_moves_the_rising_contour_off_the_axes_to_larger_skews():
    rows = [row for row in summary_of(RAISED)["contours"] if row["ray"] not in ("setup_axis", "hold_axis")]
    for row in rows:
        print(f"  {row['ray']}: shift {row['shift'] * 1e12:+.2f} ps")
    assert rows and all(row["shift"] > row["limit"] for row in rows)


def test_card_change_to_a_less_common_bin_flags_that_bin_only(tmp_path):
    print("vth0 +30 mV in nshort_model.40 only (4 of the cell's devices; bin 48 has 8)")
    kit = kits.load_kit(KIT)
    corner = kit.corner(CORNER)
    change = cards.CardChange("sky130_fd_pr__nfet_01v8", (("vth0", 0.03),), (40,))
    changed, _ = cards.candidate_kit(kit, corner, change, tmp_path / "cards")
    sizes = candidate.cell_sizes(kit, {CELL: BUILD / "extracted" / f"{CELL}.spice"})
    rows, unpaired, _, _ = candidate.run_prints(kit, corner, changed, corner, [], sizes, tmp_path / "sweeps", 2,
                                                compare.FlagLimits(), print)
    flags = {flag["label"]: flag["flagged"] for flag in compare.bin_flags(rows)}
    print(f"  flags: {flags}")
    assert not unpaired
    assert flags["nfet_01v8_b40"]
    assert not any(flagged for label, flagged in flags.items() if label != "nfet_01v8_b40")


def test_reltol_noise_floor_is_printed_and_stays_below_the_flags():
    summary = summary_of(RELTOL)
    text = (RELTOL / "report.md").read_text()
    assert "## Numerical noise floor" in text
    floor = summary["noise_floor"]
    print(f"noise floor: {floor}")
    assert floor["contour_largest_ratio"] < 1.0
    assert compare.flagged_kinds(summary) == []


@pytest.mark.parametrize("folder", [RAISED, RELTOL], ids=["raised", "reltol"])
def test_comparison_liberty_reads_in_opensta_without_warnings_and_maps_in_yosys(tmp_path, folder):
    libraries = sorted(folder.glob("*.lib"))
    assert len(libraries) == 2
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {library}\n" for library in libraries))
    text = paths.run_sta(script)
    found = [line for line in text.splitlines() if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]
    assert not found, found
    for library in libraries:
        counts = mapping.check_mapping(library, tmp_path / library.stem)
        print(f"  {library.name}: {counts}")


# Own check of the candidate's tables, on a fake search

class FakeSearches:
    """Verdicts and measured values of an own check, without runs."""

    def __init__(self, verdicts, measured):
        self.bench = type("Bench", (), {"spec": type("Spec", (), {"name": "cell"})})()
        self.verdicts, self.measured = verdicts, measured

    def bound_checks(self, values, pushout):
        return {key: self.verdicts.get(key, "inside") for key in values}

    def seed_from_probes(self, key, value, margin):
        return value - margin, value + margin

    def constraint_points(self, keys, pushout, seeds, part):
        return {key: self.measured[key] for key in keys}


def two_by_two(offset=0.0):
    import numpy as np
    from attempcontours import tables

    return tables.Table(np.array([10e-12, 70e-12]), np.array([10e-12, 70e-12]),
                        np.array([[100e-12, 120e-12], [90e-12, 115e-12 + offset]]))


@pytest.mark.parametrize("order", [1, -1])
def test_own_check_leaves_out_the_arc_that_misses_and_names_its_worst_point(order):
    from attempcontours.characterise import Settings

    built = {("setup", "rise"): two_by_two(), ("hold", "fall"): two_by_two()}
    middle = (10e-12 + 70e-12) / 2
    centre = ("setup", "rise", middle, middle)
    edge = ("setup", "rise", middle, 10e-12)
    errors = [(centre, 30e-12), (edge, 8e-12)][::order]
    verdicts = {key: "table optimistic" for key, _ in errors}
    values = {centre: 106.25e-12, edge: 95e-12}
    measured = {key: values[key] + error for key, error in errors}
    rows, missed = candidate.own_check(FakeSearches(verdicts, measured), built, Settings())
    print(f"  {len(rows)} check rows, missed {[(row['kind'], row['edge'], row['point']) for row in missed]}")
    assert len(rows) == 10
    assert [(row["kind"], row["edge"]) for row in missed] == [("setup", "rise")]
    assert missed[0]["point"] == "centre" and missed[0]["error"] == pytest.approx(30e-12)


def test_own_check_passes_a_point_just_inside_its_bound_and_fails_one_just_outside():
    from attempcontours.characterise import Settings

    built = {("setup", "rise"): two_by_two()}
    middle = (10e-12 + 70e-12) / 2
    centre = ("setup", "rise", middle, middle)
    # The bound is 5% of the simulated value: the error e at which e = 0.05 * (106.25 ps + e)
    limit = 0.05 * 106.25e-12 / 0.95
    for error, expected in ((limit * (1 - 1e-6), []), (limit * (1 + 1e-6), [("setup", "rise")])):
        measured = {centre: 106.25e-12 + error}
        rows, missed = candidate.own_check(FakeSearches({centre: "table optimistic"}, measured), built, Settings())
        assert [(row["kind"], row["edge"]) for row in missed] == expected


@pytest.mark.xfail(strict=True, reason="listed miss: fitted from the common cut level (22.2 times the candidate's "
                   "1 nA plateau), the VDD sweep still moves by +3.07 mV of VT0 and +1.50% of n, past the 2 mV and "
                   "1% flags, because the kept points just above the cut carry up to 4.5% leakage current")
def test_common_cut_level_keeps_a_leakage_change_below_the_flag():
    print("a candidate whose only change is a leakage plateau of 1 nA fits from the same current as its baseline")
    import numpy as np
    from attempcontours import devices, fingerprint

    size = devices.Size("sky130_fd_pr__nfet_01v8", "nshort_model.40", 0.65e-6, 0.15e-6, 1, None, 1, 1)
    gate = np.round(np.arange(181) * devices.GATE_STEP, 9)
    sweeps = {"baseline": [], "candidate": []}
    for drain in (1.8, devices.LINEAR_DRAIN):
        clean = fingerprint.drain_current(gate, drain, 25.0, 0.55, 1.4, 1e-6, 0.3)
        sweeps["baseline"].append(devices.Sweep(size, CORNER, 25.0, drain, gate, clean))
        sweeps["candidate"].append(devices.Sweep(size, CORNER, 25.0, drain, gate, clean + 1e-9))
    corner = kits.load_kit(KIT).corner(CORNER)
    rows, unpaired = candidate.paired_prints(KIT, [size], {label: (corner, found) for label, found in sweeps.items()},
                                             compare.FlagLimits())
    assert not unpaired and len(rows) == 2
    for row in rows:
        print(f"  {row['sweep']}: dVT0 {row['dvt0'] * 1e3:+.3f} mV, dn {row['dn_pct']:+.3f}%")
        assert math.isfinite(row["dvt0"]) and not row["shifted"]


def test_card_change_to_a_bin_no_cell_uses_is_refused():
    kit = kits.load_kit(KIT)
    change = cards.CardChange("sky130_fd_pr__nfet_01v8", (("vth0", 0.03),), (32,))
    with pytest.raises(compare.CompareError, match="touches bins 32, which no device"):
        netlists = {CELL: BUILD / "extracted" / f"{CELL}.spice"}
        candidate.exercised(change, candidate.cell_sizes(kit, netlists), netlists)


@pytest.mark.parametrize("width, expected", [(0.999e-6, 40), (1.0e-6, 32)])
def test_bin_of_a_size_on_a_bin_edge_is_the_one_ngspice_takes(tmp_path, width, expected):
    print(f"pfet_01v8_hvt W {width * 1e6:g} um: a vth0 edit of bin {expected} must move its current, of the other not")
    from attempcontours import devices

    kit = kits.load_kit(KIT)
    corner = kit.corner(CORNER)
    device = "sky130_fd_pr__pfet_01v8_hvt"
    bins = devices.model_bins(kit, device)
    size = devices.Size(device, None, width, 0.15e-6, 1, None, 1, 1)
    owner = devices.device_bin(devices.Device(CELL, "probe", device, width, 0.15e-6), bins)
    assert owner == f"phighvt_model.{expected}"
    currents = {}
    for label, chosen in (("plain", None), ("b32", (32,)), ("b40", (40,))):
        folder = tmp_path / label
        changed = kit
        if chosen:
            changed, _ = cards.candidate_kit(kit, corner, cards.CardChange(device, (("vth0", -0.1),), chosen),
                                             folder / "cards")
        sweep = devices.run_sweeps(changed, corner, [size], 25.0, folder / "sweep",
                                   changed.model_lines(corner, folder))[0]
        currents[label] = sweep.current[40]
    print(f"  currents at 0.4 V: {currents}")
    other = 40 if expected == 32 else 32
    assert currents[f"b{expected}"] < 0.5 * currents["plain"]
    assert currents[f"b{other}"] == pytest.approx(currents["plain"], rel=1e-6)
