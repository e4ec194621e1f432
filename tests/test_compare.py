"""Shifts and flags of a comparison, and comparison bench files."""

import json
import math

import pytest

from attempcontours import bench as benches
from attempcontours import compare
from attempcontours.compare import CompareError, FlagLimits, Print
from attempcontours.contour import EdgeContour, Point, Ray

FLAGS = FlagLimits()
PS = 1e-12


def edge_contour(points):
    """An edge contour whose rays carry the given (name, length, setup, hold)."""
    rays = [Ray(name, (-0.6, -0.8), 0.0, 500 * PS) for name, *_ in points]
    found = {name: Point(length, setup, hold, 500 * PS, 5, 0.25 * PS) for name, length, setup, hold in points}
    return EdgeContour("rise", (400 * PS, 300 * PS), 480 * PS, 480 * PS, (100 * PS, -100 * PS), rays, found)


def pair(shifts, setup=50 * PS, hold=-20 * PS):
    """Baseline and candidate contours whose points move by the given shifts along their rays."""
    names = [f"ray{number}" for number in range(len(shifts))]
    baseline = edge_contour([(name, 200 * PS, setup, hold) for name in names])
    candidate = edge_contour([(name, 200 * PS - shift, setup, hold) for name, shift in zip(names, shifts)])
    return baseline, candidate


# Limits

def test_point_limit_takes_the_smaller_magnitude_in_both_orders():
    print("limit of a point with setup 300 ps and hold -150 ps, and the reverse")
    assert compare.point_limit(300 * PS, -150 * PS, FLAGS) == pytest.approx(3 * PS)
    assert compare.point_limit(-150 * PS, 300 * PS, FLAGS) == pytest.approx(3 * PS)


def test_point_limit_never_falls_below_two_ps():
    assert compare.point_limit(90 * PS, 5 * PS, FLAGS) == pytest.approx(2 * PS)
    assert compare.point_limit(101 * PS, 100.5 * PS, FLAGS) == pytest.approx(2.01 * PS)


def test_entry_limit_is_the_larger_of_two_ps_and_two_percent():
    assert compare.entry_limit(50 * PS, FLAGS) == pytest.approx(2 * PS)
    assert compare.entry_limit(-300 * PS, FLAGS) == pytest.approx(6 * PS)


# Contours

@pytest.mark.parametrize("sign", [1, -1], ids=["slower", "faster"])
def test_contour_flag_just_past_its_limit_on_both_sides(sign):
    print(f"median abs(shift) over limit just below and at 1, {'slower' if sign > 0 else 'faster'} candidate")
    baseline, candidate = pair([sign * 2 * PS * (1 - 1e-6)] * 5)
    rows = compare.contour_rows("cell", "rise", baseline, candidate, FLAGS)
    assert not compare.contour_flag(rows)["flagged"]
    baseline, candidate = pair([sign * 2 * PS * (1 + 1e-6)] * 5)
    rows = compare.contour_rows("cell", "rise", baseline, candidate, FLAGS)
    flag = compare.contour_flag(rows)
    assert flag["flagged"]
    assert math.copysign(1, flag["median_shift"]) == sign


def test_faster_candidate_is_flagged_and_keeps_its_sign():
    baseline, candidate = pair([-5 * PS, -6 * PS, -4 * PS])
    rows = compare.contour_rows("cell", "rise", baseline, candidate, FLAGS)
    assert all(row["shift"] < 0 for row in rows)
    assert compare.contour_flag(rows)["flagged"]


def test_shift_is_positive_where_the_candidate_needs_larger_skews():
    baseline = edge_contour([("corner", 200 * PS, 150 * PS, 10 * PS)])
    candidate = edge_contour([("corner", 196 * PS, 153 * PS, 13 * PS)])
    assert compare.contour_rows("cell", "rise", baseline, candidate, FLAGS)[0]["shift"] == pytest.approx(4 * PS)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_contour_median_and_largest_in_both_orders(order):
    shifts = [0.5 * PS, 1 * PS, 3 * PS, 9 * PS, -12 * PS][::order]
    baseline, candidate = pair(shifts)
    flag = compare.contour_flag(compare.contour_rows("cell", "rise", baseline, candidate, FLAGS))
    assert flag["median_ratio"] == pytest.approx(1.5)
    assert flag["largest_shift"] == pytest.approx(-12 * PS)
    assert flag["flagged"]


def test_contour_without_points_or_with_a_garbled_point_fails():
    with pytest.raises(CompareError, match="no compared points"):
        compare.contour_flag([])
    baseline, candidate = pair([1 * PS])
    candidate.points["ray0"] = Point(math.nan, 0.0, 0.0, 0.0, 1, PS)
    with pytest.raises(CompareError, match="candidate length"):
        compare.contour_rows("cell", "rise", baseline, candidate, FLAGS)
    baseline, candidate = pair([1 * PS])
    del baseline.points["ray0"]
    with pytest.raises(CompareError, match="baseline has no point on ray ray0"):
        compare.contour_rows("cell", "rise", baseline, candidate, FLAGS)


# Tables

@pytest.mark.parametrize("base", [50 * PS, -300 * PS], ids=["two_ps", "two_percent"])
@pytest.mark.parametrize("sign", [1, -1], ids=["larger", "smaller"])
def test_entry_flag_just_past_its_limit_on_both_sides(base, sign):
    limit = compare.entry_limit(base, FLAGS)
    inside = compare.entry_rows("cell", ("setup", "rise"), {(1.0, 2.0): base},
                                {(1.0, 2.0): base + sign * limit * (1 - 1e-6)}, FLAGS)
    outside = compare.entry_rows("cell", ("setup", "rise"), {(1.0, 2.0): base},
                                 {(1.0, 2.0): base + sign * limit * (1 + 1e-6)}, FLAGS)
    assert not inside[0]["flagged"]
    assert outside[0]["flagged"]


def test_entry_missing_in_the_candidate_fails():
    with pytest.raises(CompareError, match="no entry at clock"):
        compare.entry_rows("cell", ("hold", "fall"), {(1.0, 2.0): 0.0}, {}, FLAGS)
    with pytest.raises(CompareError, match="candidate entry"):
        compare.entry_rows("cell", ("hold", "fall"), {(1.0, 2.0): 0.0}, {(1.0, 2.0): math.inf}, FLAGS)


# Fingerprints

def prints(dvt0=0.0, n_share=0.0, base_ok=True, found_ok=True, identified=True):
    base = Print(0.5, 1.5, 1e-7, identified, base_ok)
    found = Print(0.5 + dvt0, 1.5 * (1 + n_share), 1.1e-7, identified, found_ok)
    return compare.fingerprint_row("nfet", "nfet_b1", "VDD", (25.0, 25.0), base, found, FLAGS)


@pytest.mark.parametrize("sign", [1, -1])
def test_fingerprint_flag_just_past_each_limit_on_both_sides(sign):
    print("dVT0 just below and at 2 mV, dn/n just below and at 1%")
    assert not prints(dvt0=sign * 2e-3 * (1 - 1e-6))["flagged"]
    assert prints(dvt0=sign * 2e-3 * (1 + 1e-9))["flagged"]
    assert not prints(n_share=sign * 0.01 * (1 - 1e-6))["flagged"]
    assert prints(n_share=sign * 0.01 * (1 + 1e-9))["flagged"]


def test_fingerprint_shift_figures():
    row = prints(dvt0=0.03, n_share=0.02)
    assert row["dvt0"] == pytest.approx(0.03)
    assert row["dn_pct"] == pytest.approx(2.0)
    assert row["dispec_pct"] == pytest.approx(10.0)


def test_fingerprint_of_one_run_only_is_flagged_and_of_neither_is_not():
    assert prints(found_ok=False)["flagged"] and prints(found_ok=False)["state"] == "baseline only"
    assert prints(base_ok=False)["flagged"] and prints(base_ok=False)["state"] == "candidate only"
    assert not prints(base_ok=False, found_ok=False)["flagged"]


def test_shift_is_given_and_flagged_where_neither_run_meets_the_strong_inversion_figure():
    row = prints(dvt0=0.02, base_ok=False, found_ok=False)
    assert row["state"] == "neither" and row["dvt0"] == pytest.approx(0.02) and row["flagged"]


def test_fit_not_identified_gives_no_shift():
    row = prints(dvt0=0.02, base_ok=False, found_ok=False, identified=False)
    assert math.isnan(row["dvt0"]) and not row["flagged"]


def test_bin_is_flagged_by_any_of_its_rows_in_both_orders():
    quiet, loud = dict(prints(), label="nfet_b1"), dict(prints(dvt0=0.01), label="nfet_b1")
    other = dict(prints(), label="nfet_b2")
    for rows in ([quiet, loud, other], [loud, quiet, other]):
        flags = {flag["label"]: flag for flag in compare.bin_flags(rows)}
        assert flags["nfet_b1"]["flagged"] and flags["nfet_b1"]["flagged_rows"] == 1
        assert not flags["nfet_b2"]["flagged"]


# Noise floor

@pytest.mark.parametrize("order", [1, -1])
def test_noise_floor_takes_the_largest_in_both_orders(order):
    baseline, candidate = pair([0.25 * PS, -0.5 * PS, 0.0][::order])
    contours = compare.contour_rows("cell", "rise", baseline, candidate, FLAGS)
    entries = compare.entry_rows("cell", ("setup", "rise"), {(1.0, 1.0): 10 * PS, (1.0, 2.0): 10 * PS},
                                 dict(zip([(1.0, 1.0), (1.0, 2.0)], [10.25 * PS, 9.0 * PS][::order])), FLAGS)
    rows = [prints(dvt0=0.0001), prints(dvt0=-0.0003)][::order]
    floor = compare.noise_floor(contours, entries, rows)
    assert floor["contour_largest_ps"] == pytest.approx(0.5)
    assert floor["entry_largest_ps"] == pytest.approx(1.0)
    assert floor["vt0_largest_mv"] == pytest.approx(0.3)
    with pytest.raises(CompareError, match="no shift was compared"):
        compare.noise_floor([], [], [])


def test_summary_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(CompareError, match="cannot be read"):
        compare.read_summary(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(CompareError, match="not JSON"):
        compare.read_summary(tmp_path / "bad.json")
    (tmp_path / "short.json").write_text(json.dumps({"contours": []}))
    with pytest.raises(CompareError, match="has no contour_flags"):
        compare.read_summary(tmp_path / "short.json")


# Comparison bench files

BENCH = '''name = "probe"
[[run]]
kit = "sky130A"
corner = "tt_025C_1v80"
cells = ["sky130_fd_sc_hd__dfrtp_4"]
'''


def comparison(tmp_path, text):
    path = tmp_path / "compare.toml"
    path.write_text(BENCH + text)
    return benches.load_comparison(path)


def test_bench_with_one_change_of_each_kind_is_read(tmp_path):
    card = comparison(tmp_path, '[candidate]\ncard = {device = "sky130_fd_pr__nfet_01v8", offsets = {vth0 = 0.03}}\n')
    assert card.change.kind == "card" and card.change.card.offsets == (("vth0", 0.03),)
    option = comparison(tmp_path, "[candidate]\noption = {reltol = 1e-4}\n")
    assert option.change.option == ("reltol", 1e-4)
    corner = comparison(tmp_path, '[candidate]\ncorner = {name = "tt_m55C_1v80", process = "tt", vdd = 1.8, '
                                  'temperature = -55}\n')
    assert corner.change.corner["temperature"] == -55.0
    assert corner.flags == FlagLimits() and len(corner.scope.rays) == 13


@pytest.mark.parametrize("text, words", [
    ("", "names none"),
    ("[candidate]\n", "names none"),
    ('[candidate]\noption = {reltol = 1e-4}\ncorner = "ff_100C_1v95"\n', "names corner, option"),
    ("[candidate]\noption = {reltol = 1e-4, method = \"trap\"}\n", "exactly one of"),
    ("[candidate]\noption = {trtol = 1}\n", "cannot be compared"),
    ("[candidate]\noption = {reltol = 0.5}\n", "outside its range"),
    ('[candidate]\ncard = {device = "d"}\n', "either offsets or a file"),
    ('[candidate]\ncard = {device = "d", offsets = {vth0 = 0.03}, file = "x.spice"}\n', "either offsets or a file"),
    ('[candidate]\ncard = {device = "d", offsets = {vth0 = "high"}}\n', "not a finite number"),
    ('[candidate]\ncard = {device = "d", offsets = {vth0 = 0.03}, bins = [4, 4]}\n', "distinct bin numbers"),
    ('[candidate]\ncorner = {name = "c", process = "tt", vdd = 1.8}\n', "table of name, process, vdd"),
    ('[candidate]\ncorner = {name = "c", process = "tt", vdd = 9.0, temperature = 25}\n',
     "outside its range of 0.3 to 5"),
], ids=["no_candidate", "empty_candidate", "two_changes", "two_options", "trtol", "reltol_range", "no_offsets",
        "offsets_and_file", "garbled_offset", "repeated_bin", "corner_keys", "corner_vdd"])
def test_bench_without_exactly_one_sound_change_is_refused(tmp_path, text, words):
    with pytest.raises(benches.BenchError, match=words):
        comparison(tmp_path, text)


@pytest.mark.parametrize("text, words", [
    ('[scope]\nedges = ["up"]\n', "scope edges"),
    ('[scope]\nrays = ["corner", "sideways"]\n', "sideways"),
    ("[scope]\nclock_slews_ps = [500.0]\n", "give both"),
    ("[scope]\nclock_slews_ps = [500.0, 500.0]\ndata_slews_ps = [500.0]\n", "lists a slew twice"),
    ("[flags]\nvt0_mv = 0.0099\n", "outside its range"),
    ("[flags]\nn_pct = 100.01\n", "outside its range"),
    ("[flags]\nliberty = 2\n", "unknown flag limits"),
], ids=["edges", "rays", "one_axis", "repeated_slew", "vt0_low", "n_high", "unknown_flag"])
def test_bench_with_a_bad_scope_or_flag_limit_is_refused(tmp_path, text, words):
    with pytest.raises(benches.BenchError, match=words):
        comparison(tmp_path, text + "[candidate]\noption = {reltol = 1e-4}\n")


def test_flag_limits_at_each_end_of_their_range_are_read(tmp_path):
    read = comparison(tmp_path, "[flags]\nvt0_mv = 0.01\nn_pct = 100.0\n[candidate]\noption = {reltol = 1e-4}\n")
    assert read.flags.vt0_mv == 0.01 and read.flags.n_pct == 100.0


def test_missing_or_garbled_comparison_bench_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="does not exist"):
        benches.load_comparison(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[candidate\n")
    with pytest.raises(benches.BenchError, match="not valid TOML"):
        benches.load_comparison(tmp_path / "bad.toml")
