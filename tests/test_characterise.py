"""Characterisation stimuli and measurements on small circuits."""

import numpy as np
import pytest

from attempcontours import constraints, decks, kits, measure, search, stimulus, tables
from attempcontours.characterise import Characteriser, Settings
from attempcontours.ngspice import Workers
from attempcontours.constraints import ConstraintSearch
from attempcontours.stimulus import CellBench, CellSpec

CAPCELL = "tests/cases/cells/capcell.spice"
ROLES = {"clock": "CLK", "data": {"D": "1"}, "asynchronous": {"RESET_B": "clear"}, "outputs": {"Q": False},
         "ff": {"state": "IQ", "state_inverted": "IQ_N", "clocked_on": "CLK", "next_state": "D",
                "clear": "!RESET_B"}}


def sky130():
    kit = kits.load_kit("sky130A")
    corner = kit.corner("tt_025C_1v80")
    header = kits.read_liberty_header(corner.liberty)
    thresholds = measure.Thresholds.from_header(header.thresholds, header.slew_derate)
    return kit, corner, thresholds


def dfrtp_4(folder, settings, title, jobs=1, keep_line=lambda line: True):
    """Workers and bench of the kit's dfrtp_4 netlist at tt_025C_1v80, with holders on its state
    nodes as in a run; `keep_line` filters the deck."""
    kit, corner, thresholds = sky130()
    cell = "sky130_fd_sc_hd__dfrtp_4"
    spec = CellSpec.from_kit(cell, kit.cell_roles(cell))
    state = decks.state_nodes(kit.netlist, cell, list(spec.outputs))
    folder.mkdir(exist_ok=True)
    circuit = decks.circuit(kit, corner, cell, kit.netlist, folder, spec.inputs, list(spec.outputs),
                            settings.options, title, state=state)
    circuit = "\n".join(line for line in circuit.splitlines() if keep_line(line))
    workers = Workers(folder, jobs, circuit, kit.spiceinit(), settings)
    return workers, CellBench(spec, corner.vdd, thresholds, settings, 10e-12, state=state)


def test_capacitance_equals_the_known_capacitor(tmp_path):
    # Charge over swing of an ideal capacitor is its capacitance; a factor of 2 or a sign slip shows
    print("measuring a cell of three known capacitors")
    kit, corner, thresholds = sky130()
    spec = CellSpec.from_kit("capcell", ROLES)
    settings = Settings()
    circuit = decks.circuit(kit, corner, "capcell", CAPCELL, tmp_path, spec.inputs, list(spec.outputs),
                            settings.options, "capacitance test")
    workers = Workers(tmp_path, 1, circuit, kit.spiceinit(), settings)
    bench = CellBench(spec, corner.vdd, thresholds, settings, 20e-12)
    characteriser = Characteriser(bench, workers, ([20e-12, 50e-12], [1e-15, 2e-15]), print)
    found = characteriser.capacitances(50e-12)
    for pin, farads in (("CLK", 2e-15), ("D", 3e-15), ("RESET_B", 1.5e-15)):
        assert found[pin]["rise"] == pytest.approx(farads, rel=1e-3)
        assert found[pin]["fall"] == pytest.approx(farads, rel=1e-3)


def clock_to_q_at_step(tmp_path, step):
    settings = Settings(options=decks.SimOptions(step=step))
    workers, bench = dfrtp_4(tmp_path / f"step{step:g}", settings, "step test")
    evaluation, timing = bench.clock_to_q("step", 122.474e-12, 16.6e-15)
    raws = workers.run([evaluation])
    return bench.measure_clock_to_q(raws["step"], timing)


def test_five_ps_step_agrees_with_one_ps_step(tmp_path):
    print("clock-to-Q of dfrtp_4 at 5 ps and 1 ps maximum step")
    coarse = clock_to_q_at_step(tmp_path, 5e-12)
    fine = clock_to_q_at_step(tmp_path, 1e-12)
    for key in (("Q", "cell_rise"), ("Q", "cell_fall")):
        print(key, coarse[key], fine[key])
        assert abs(coarse[key] - fine[key]) < 0.1e-12


def test_clock_edges_fit_at_the_grid_corner():
    # Largest slew with the smallest load: high and low time must each hold a full ramp
    kit, corner, thresholds = sky130()
    spec = CellSpec.from_kit("sky130_fd_sc_hd__dfrtp_4", kit.cell_roles("sky130_fd_sc_hd__dfrtp_4"))
    bench = CellBench(spec, corner.vdd, thresholds, Settings(), 10e-12)
    evaluation, timing = bench.clock_to_q("corner", 1.5e-9, 0.5e-15)
    ramp = thresholds.ramp_time(1.5e-9, True)
    edges = timing["edges"]
    assert timing["settle"] >= ramp + 1e-9
    assert all(later - earlier >= 2 * ramp + 2e-9 for earlier, later in zip(edges, edges[1:]))


def test_worst_row_in_both_orders_and_just_past_the_bound():
    settings = Settings()
    assert characteriser_bound(100e-12, 105e-12, settings)
    assert not characteriser_bound(100e-12, 105.3e-12, settings)
    assert characteriser_bound(10e-12, 11.999e-12, settings)
    assert not characteriser_bound(10e-12, 12.01e-12, settings)
    first = {"error": 3e-12, "allowed": 2e-12}
    second = {"error": 4e-12, "allowed": 5e-12}
    assert constraints.worst_row([first, second]) is first
    assert constraints.worst_row([second, first]) is first
    with pytest.raises(stimulus.CharacteriseError):
        constraints.worst_row([])


def characteriser_bound(table_value, simulated, settings):
    return constraints.within_bound(table_value, simulated, settings)[0]


def test_cell_roles_must_be_complete():
    with pytest.raises(stimulus.CharacteriseError, match="incomplete pin roles"):
        CellSpec.from_kit("broken", {"clock": "CLK"})


def test_split_points_follow_the_failing_axis():
    # Four failures in one clock interval split the clock axis only
    row = {(132.5, 71.2), (132.5, 193.8), (132.5, 316.2), (132.5, 438.8)}
    assert constraints.split_points(row) == ({132.5}, set())
    column = {(71.2, 500.0), (316.2, 500.0)}
    assert constraints.split_points(column) == (set(), {500.0})
    lone = {(10.0, 20.0)}
    assert constraints.split_points(lone) == ({10.0}, {20.0})
    assert constraints.split_points(set()) == (set(), set())


def test_wider_edge_spacing_leaves_clock_to_q_unchanged(tmp_path):
    # Doubling the settling part moves the data change and the edges; a delay that depended on
    # them would show a pushed-out table
    print("clock-to-Q of dfrtp_4 with normal and doubled edge spacing")
    workers, bench = dfrtp_4(tmp_path, Settings(), "spacing test")
    normal, normal_timing = bench.clock_to_q("normal", 1.5e-9, 0.5e-15)
    wide, wide_timing = bench.clock_to_q("wide", 1.5e-9, 0.5e-15, stretch=2)
    raws = workers.run([normal, wide])
    first = bench.measure_clock_to_q(raws["normal"], normal_timing)
    second = bench.measure_clock_to_q(raws["wide"], wide_timing)
    for key in (("Q", "cell_rise"), ("Q", "cell_fall")):
        print(key, first[key], second[key])
        assert first[key] == pytest.approx(second[key], rel=0.0025)


def test_split_value_is_geometric_over_wide_intervals():
    index = [10e-12, 500e-12, 1500e-12]
    assert constraints.split_value(index, 255e-12) == pytest.approx(np.sqrt(10e-12 * 500e-12))
    assert constraints.split_value(index, 1000e-12) == pytest.approx(1000e-12)
    # Just under a ratio of four keeps the centre
    assert constraints.split_value([1.0, 3.99], 2.495) == pytest.approx(2.495)
    assert constraints.split_value([1.0, 4.0], 2.5) == pytest.approx(2.0)
    with pytest.raises(stimulus.CharacteriseError):
        constraints.split_value(index, 2000e-12)


def test_worst_row_skips_rows_bracketed_inside():
    bracketed = {"error": None, "allowed": 2e-12, "passed": True}
    measured = {"error": 1e-12, "allowed": 2e-12, "passed": True}
    assert constraints.worst_row([bracketed, measured]) is measured
    assert constraints.worst_row([measured, bracketed]) is measured
    assert constraints.worst_row([bracketed]) is bracketed


def constraint_entry(folder, jobs, step, key, seeds=None):
    """Least passing skew of one dfrtp_4 constraint entry at a fixed clock-to-Q estimate."""
    settings = Settings(options=decks.SimOptions(step=step))
    workers, bench = dfrtp_4(folder, settings, "constraint entry test", jobs)
    estimate = tables.Table([10e-12, 1.5e-9], [1e-15, 100e-15], [[330e-12, 330e-12], [330e-12, 330e-12]])
    delays = {("Q", "cell_rise"): estimate, ("Q", "cell_fall"): estimate}
    searches = ConstraintSearch(bench, workers, delays, 1.7e-15, print)
    try:
        found = searches.constraint_points([key], settings.liberty_pushout_pct, seeds)
    finally:
        workers.close()
    return found[key], workers.transients


def test_entry_is_identical_with_one_two_and_eight_workers(tmp_path):
    # Several skews a round visit other points, but the confirmed lattice point stays
    key = ("setup", "rise", 500e-12, 10e-12)
    found = {}
    for jobs in (1, 2, 8):
        found[jobs], transients = constraint_entry(tmp_path / f"jobs{jobs}", jobs, 5e-12, key,
                                                   {key: (0.0, 200e-12)})
        print(f"{jobs} workers: setup {found[jobs] * 1e12:.2f} ps after {transients} transients")
    assert found[1] == found[2] == found[8]


def test_constraint_entry_agrees_with_one_ps_step(tmp_path):
    key = ("hold", "fall", 500e-12, 10e-12)
    seeds = {key: (-100e-12, 100e-12)}
    coarse, _ = constraint_entry(tmp_path / "coarse", 1, Settings().options.step, key, seeds)
    fine, _ = constraint_entry(tmp_path / "fine", 1, 1e-12, key, seeds)
    print(f"hold of a falling D: {coarse * 1e12:.2f} ps at the bench step, {fine * 1e12:.2f} ps at 1 ps")
    assert abs(coarse - fine) <= 0.25e-12 + 1e-18


IHP_EXTRACTED = "tests/fixtures/cells/sg13g2_dfrbp_2.extracted.spice"


def ihp_hold_entry(folder, step):
    """Least passing hold of the extracted dfrbp_2 at 18.6 ps clock and 1574.1 ps data slew, at a
    fixed clock-to-Q estimate of 190 ps."""
    kit = kits.load_kit("ihp-sg13g2")
    corner = kit.corner("typ_1p20V_25C")
    cell = "sg13g2_dfrbp_2"
    header = kits.read_liberty_header(corner.liberty)
    thresholds = measure.Thresholds.from_header(header.thresholds, header.slew_derate)
    spec = CellSpec.from_kit(cell, kit.cell_roles(cell))
    grids = kits.read_kit_grids(corner.liberty, cell)
    if grids["constraint_variables"][0] == "constrained_pin_transition":
        grids["constraint"] = grids["constraint"][::-1]
    state = decks.state_nodes(IHP_EXTRACTED, cell, list(spec.outputs))
    settings = Settings(options=decks.SimOptions(step=step))
    folder.mkdir(exist_ok=True)
    circuit = decks.circuit(kit, corner, cell, IHP_EXTRACTED, folder, spec.inputs, list(spec.outputs),
                            settings.options, "IHP hold entry test", state=state)
    estimate = tables.Table([10e-12, 3e-9], [1e-15, 1e-12], [[190e-12, 190e-12], [190e-12, 190e-12]])
    delays = {("Q", "cell_rise"): estimate, ("Q", "cell_fall"): estimate}
    bench = CellBench(spec, corner.vdd, thresholds, settings, float(grids["delay"][0][0]),
                      float(grids["constraint"][1][0]), grids["constraint"][1], state)
    key = ("hold", "rise", 18.6e-12, 1574.1e-12)
    with Workers(folder, 2, circuit, kit.spiceinit(), settings) as workers:
        searches = Characteriser(bench, workers, grids["delay"], print).constraint_search(delays)
        return searches.constraint_points([key], settings.liberty_pushout_pct, {key: (-40e-12, 0.0)})[key]


@pytest.mark.xfail(strict=False, reason="listed miss: at the bench's 5 ps step this hold lies 0.75 ps below "
                                        "the 1 ps step result, past the 0.25 ps that the sky130 entry keeps")
def test_ihp_hold_at_a_slow_data_slew_agrees_with_one_ps_step(tmp_path):
    coarse = ihp_hold_entry(tmp_path / "coarse", Settings().options.step)
    fine = ihp_hold_entry(tmp_path / "fine", 1e-12)
    print(f"dfrbp_2 hold of a rising D: {coarse * 1e12:.2f} ps at the bench step, {fine * 1e12:.2f} ps at 1 ps")
    assert abs(coarse - fine) <= 0.25e-12 + 1e-18


def test_check_points_hold_centres_and_edge_middles():
    grid = ([10.0, 20.0, 40.0], [1.0, 3.0])
    points = constraints.check_points(grid)
    roles = {}
    for c, d, role in points:
        roles.setdefault(role, set()).add((c, d))
    print(f"{len(points)} check points on a 3 by 2 grid")
    assert roles["centre"] == {(15.0, 2.0), (30.0, 2.0)}
    assert roles["clock edge"] == {(15.0, 1.0), (15.0, 3.0), (30.0, 1.0), (30.0, 3.0)}
    assert roles["data edge"] == {(10.0, 2.0), (20.0, 2.0), (40.0, 2.0)}
    assert len(points) == 9


def test_failing_edge_splits_its_own_interval():
    grid = ([10.0, 20.0, 40.0], [1.0, 3.0, 5.0])
    assert constraints.measured_splits([(15.0, 3.0, "clock edge")], grid) == ({15.0}, set())
    assert constraints.measured_splits([(20.0, 4.0, "data edge")], grid) == (set(), {4.0})
    both = [(15.0, 3.0, "clock edge"), (20.0, 4.0, "data edge")]
    assert constraints.measured_splits(both, grid) == ({15.0}, {4.0})
    assert constraints.measured_splits(both[::-1], grid) == ({15.0}, {4.0})


def test_centre_alone_splits_both_and_a_failing_edge_takes_over():
    grid = ([10.0, 20.0, 40.0], [1.0, 3.0, 5.0])
    centre = (30.0, 4.0, "centre")
    assert constraints.measured_splits([centre], grid) == ({30.0}, {4.0})
    # An edge middle of the same cell that misses decides the axis
    assert constraints.measured_splits([centre, (30.0, 5.0, "clock edge")], grid) == ({30.0}, set())
    assert constraints.measured_splits([(40.0, 4.0, "data edge"), centre], grid) == (set(), {4.0})
    # An edge middle of a neighbouring cell does not
    assert constraints.measured_splits([centre, (15.0, 5.0, "clock edge")], grid) == ({15.0, 30.0}, {4.0})


def test_saving_only_read_vectors_leaves_results_unchanged(tmp_path):
    # The save list changes what ngspice keeps, not the analysis, so every vector read is equal
    print("one dfrtp_4 setup evaluation with and without the save list")
    found = {}
    filters = {"saved": lambda line: True, "everything": lambda line: not line.startswith(".save")}
    for name, keep_line in filters.items():
        workers, bench = dfrtp_4(tmp_path / name, Settings(), "save list test", keep_line=keep_line)
        assert (".save" in workers.circuit) == (name == "saved")
        evaluation, _ = bench.constraint("entry", "setup", "rise", 500e-12, 10e-12, 1.7e-15, 40e-12, None,
                                         330e-12)
        found[name] = workers.run([evaluation])["entry"]
    for vector in found["saved"].names:
        assert np.array_equal(found["saved"][vector], found["everything"][vector]), f"{vector} differs"


def pwl_of(evaluation, pin):
    """(time, volts) points that an evaluation sets on a pin's source."""
    prefix = f"alter @v{pin.lower()}[pwl] = ["
    line = next(line for line in evaluation.setup if line.startswith(prefix))
    numbers = [float(word) for word in line[len(prefix):].strip(" ]").split()]
    return list(zip(numbers[::2], numbers[1::2]))


def edge_ramps(points):
    """(start, end) of each ramp of a PWL wave, first to last."""
    return [(t0, t1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def test_hold_arrives_with_the_reference_slew_and_leaves_with_the_tested_slew():
    kit, corner, thresholds = sky130()
    spec = CellSpec.from_kit("sky130_fd_sc_hd__dfrtp_4", kit.cell_roles("sky130_fd_sc_hd__dfrtp_4"))
    bench = CellBench(spec, corner.vdd, thresholds, Settings(), 20e-12, relaxed_slew=10e-12)
    estimate, clock_slew, data_slew = 330e-12, 500e-12, 1.5e-9
    relaxed = stimulus.relaxed_skew(estimate, bench.ramp(clock_slew), bench.ramp(data_slew))
    evaluation, timing = bench.constraint("hold", "hold", "fall", clock_slew, data_slew, 1.7e-15, relaxed,
                                          -200e-12, estimate)
    (arrive_start, arrive_end), (leave_start, leave_end) = edge_ramps(pwl_of(evaluation, "D"))
    ramp = thresholds.ramp_time
    assert arrive_end - arrive_start == pytest.approx(ramp(10e-12, True), abs=1e-17)
    assert leave_end - leave_start == pytest.approx(ramp(data_slew, False), abs=1e-17)
    # The run lasts until Q has settled after the leaving ramp
    assert evaluation.stop_time >= leave_end + estimate + 0.3e-9 - 1e-15
    # At a hold of minus half the clock ramp the leaving ramp starts with the clock ramp, and the
    # pulse still reaches its rail four delays before that
    at_clock, _ = bench.constraint("hold", "hold", "fall", clock_slew, data_slew, 1.7e-15, relaxed,
                                   -bench.ramp(clock_slew) / 2, estimate)
    (_, end), (start, _) = edge_ramps(pwl_of(at_clock, "D"))
    assert start - end >= 4 * estimate - 1e-15


def test_arriving_ramp_starts_a_margin_after_the_conditioning_edge():
    # With a slow data ramp and a long setup the margin sets the high phase; the ramp may not start
    # earlier, and a run that wasted time would start it later
    kit, corner, thresholds = sky130()
    spec = CellSpec.from_kit("sky130_fd_sc_hd__dfrtp_4", kit.cell_roles("sky130_fd_sc_hd__dfrtp_4"))
    bench = CellBench(spec, corner.vdd, thresholds, Settings(), 10e-12)
    estimate = 330e-12
    evaluation, timing = bench.constraint("margin", "setup", "rise", 10e-12, 1.5e-9, 1.7e-15, 2e-9, None,
                                          estimate)
    (data_start, _), = edge_ramps(pwl_of(evaluation, "D"))
    conditioning = 0.1e-9 + bench.ramp(10e-12)
    assert data_start - conditioning == pytest.approx(2 * estimate + 0.3e-9, abs=1e-16)


def test_relaxed_hold_gives_the_reference_clock_to_q(tmp_path):
    # A hold reference differs from a hold run relaxed on both sides only by a far leaving edge,
    # which must not move clock-to-Q
    print("dfrtp_4 hold reference run and a hold run relaxed on both sides")
    workers, bench = dfrtp_4(tmp_path, Settings(), "relaxed hold test")
    estimate, clock_slew, data_slew = 330e-12, 500e-12, 1.5e-9
    relaxed = stimulus.relaxed_skew(estimate, bench.ramp(clock_slew), bench.ramp(data_slew))
    reference, reference_timing = bench.constraint("reference", "hold", "rise", clock_slew, data_slew, 1.7e-15,
                                                   relaxed, None, estimate)
    hold, hold_timing = bench.constraint("hold", "hold", "rise", clock_slew, data_slew, 1.7e-15, relaxed,
                                         relaxed, estimate)
    raws = workers.run([reference, hold])
    first = bench.judge(raws["reference"], reference_timing, None, None)
    second = bench.judge(raws["hold"], hold_timing, None, None)
    print(f"clock-to-Q {first.clock_to_q * 1e12:.4f} ps and {second.clock_to_q * 1e12:.4f} ps")
    assert first.passed and second.passed
    assert abs(first.clock_to_q - second.clock_to_q) < 0.02e-12


class BoundaryBench:
    """Stands in for the simulator: an entry passes at and above its boundary skew."""

    def __init__(self, boundaries):
        self.boundaries = boundaries
        self.rounds = []

    def outcomes(self, requests, pushout_pct):
        self.rounds.append(list(requests))
        return [search.Outcome(skew >= self.boundaries[key] - 1e-18, 300e-12) for key, skew in requests]


def checked(boundaries, values, probes=None):
    searches = ConstraintSearch.__new__(ConstraintSearch)
    searches.bench = CellBench(CellSpec.from_kit("cell", ROLES), 1.8, None, Settings(), 10e-12)
    searches.workers = Workers.__new__(Workers)
    searches.probes = dict(probes or {})
    fake = BoundaryBench(boundaries)
    searches.constraint_outcomes = fake.outcomes
    return searches.bound_checks(values, 2.0), fake.rounds


def test_own_check_runs_the_lower_side_first_and_stops_at_a_pass():
    # Bound at 100 ps is 4.76 ps: runs at 95.25 ps and 104.75 ps
    boundaries = {"inside": 101e-12, "pessimistic": 90e-12, "optimistic": 110e-12}
    values = {key: 100e-12 for key in boundaries}
    verdicts, rounds = checked(boundaries, values)
    print(verdicts, [len(batch) for batch in rounds])
    assert verdicts == {"inside": "inside", "pessimistic": "table pessimistic", "optimistic": "table optimistic"}
    assert sorted(key for key, _ in rounds[0]) == ["inside", "optimistic", "pessimistic"]
    assert all(skew == pytest.approx(95.25e-12) for _, skew in rounds[0])
    assert sorted(key for key, _ in rounds[1]) == ["inside", "optimistic"]
    assert all(skew == pytest.approx(104.75e-12) for _, skew in rounds[1])


def test_own_check_reuses_runs_that_settle_a_side():
    boundaries = {"point": 101e-12}
    earlier = [(104.75e-12, search.Outcome(True, 300e-12)), (95.25e-12, search.Outcome(False, 300e-12))]
    verdicts, rounds = checked(boundaries, {"point": 100e-12}, {"point": earlier})
    assert verdicts == {"point": "inside"} and rounds == []
    # A pass one lattice step above the upper side, and a fail one below the lower side, settle nothing
    above = [(105e-12, search.Outcome(True, 300e-12)), (95e-12, search.Outcome(False, 300e-12))]
    verdicts, rounds = checked(boundaries, {"point": 100e-12}, {"point": above})
    assert verdicts == {"point": "inside"}
    assert [len(batch) for batch in rounds] == [1, 1]


def test_own_check_settles_a_miss_from_earlier_runs():
    # A pass at the lower side shows a pessimistic table, and a fail at the upper side an optimistic
    # one, with no run
    passed = [(95.25e-12, search.Outcome(True, 300e-12))]
    verdicts, rounds = checked({"point": 90e-12}, {"point": 100e-12}, {"point": passed})
    assert verdicts == {"point": "table pessimistic"} and rounds == []
    failed = [(104.75e-12, search.Outcome(False, 300e-12))]
    verdicts, rounds = checked({"point": 110e-12}, {"point": 100e-12}, {"point": failed})
    assert verdicts == {"point": "table optimistic"} and rounds == []


def test_own_check_bound_takes_the_magnitude_of_a_negative_value():
    # At -300 ps the bound is 5%/1.05 of 300 ps, 14.29 ps, not the 2 ps floor
    verdicts, rounds = checked({"point": -305e-12}, {"point": -300e-12})
    assert verdicts == {"point": "inside"}
    assert [skew for _, skew in rounds[0]] == [pytest.approx(-314.25e-12)]
    assert [skew for _, skew in rounds[1]] == [pytest.approx(-285.75e-12)]


def test_new_entry_starts_from_the_runs_of_its_check():
    searches = ConstraintSearch.__new__(ConstraintSearch)
    passed, failed = search.Outcome(True, 300e-12), search.Outcome(False, 300e-12)
    margin = 5e-12
    searches.probes = {"pass only": [(113.75e-12, passed)],
                            "fail only": [(90e-12, failed)],
                            "both": [(104.75e-12, passed), (95.25e-12, failed), (99e-12, failed)],
                            "both reversed": [(99e-12, failed), (95.25e-12, failed), (104.75e-12, passed)]}
    assert searches.seed_from_probes("pass only", 120e-12, margin) == pytest.approx((103.75e-12, 113.75e-12))
    assert searches.seed_from_probes("fail only", 80e-12, margin) == pytest.approx((90e-12, 100e-12))
    assert searches.seed_from_probes("both", 100e-12, margin) == pytest.approx((99e-12, 104.75e-12))
    assert searches.seed_from_probes("both reversed", 100e-12, margin) == pytest.approx((99e-12, 104.75e-12))
    assert searches.seed_from_probes("none", 100e-12, margin) == pytest.approx((95e-12, 105e-12))


def test_run_too_short_to_judge_the_limit_fails():
    # The limit at 2% of a 300 ps reference is 306 ps, and Q needs 100 ps more
    timing = {"clock": 1e-9, "stop": 1e-9 + 406e-12}
    stimulus.check_judgeable(timing, 300e-12, 2.0)
    with pytest.raises(stimulus.CharacteriseError, match="too soon"):
        stimulus.check_judgeable(dict(timing, stop=1e-9 + 405.9e-12), 300e-12, 2.0)
    with pytest.raises(stimulus.CharacteriseError, match="too soon"):
        stimulus.check_judgeable(timing, 300e-12, 10.0)


def test_hold_clock_falls_a_settle_time_before_a_slow_leaving_ramp_starts():
    # A sharp clock with a 1.5 ns data slew and a hold of minus half the data ramp: the master must
    # be open a settle time before the data starts to leave
    kit, corner, thresholds = sky130()
    spec = CellSpec.from_kit("sky130_fd_sc_hd__dfrtp_4", kit.cell_roles("sky130_fd_sc_hd__dfrtp_4"))
    bench = CellBench(spec, corner.vdd, thresholds, Settings(), 10e-12)
    estimate, clock_slew, data_slew = 370e-12, 10e-12, 1.5e-9
    relaxed = stimulus.relaxed_skew(estimate, bench.ramp(clock_slew), bench.ramp(data_slew))
    hold = -bench.ramp(data_slew) / 2
    evaluation, _ = bench.constraint("hold", "hold", "fall", clock_slew, data_slew, 1.7e-15, relaxed, hold,
                                     estimate)
    clock_fall = edge_ramps(pwl_of(evaluation, "CLK"))[1][1]
    leave_start = edge_ramps(pwl_of(evaluation, "D"))[-1][0]
    print(f"clock low at {clock_fall * 1e9:.3f} ns, data leaves at {leave_start * 1e9:.3f} ns")
    assert leave_start - clock_fall >= max(1e-9, 3 * estimate) - 1e-15


def test_setup_entries_share_a_reference_and_hold_entries_share_one_by_low_phase():
    searches = ConstraintSearch.__new__(ConstraintSearch)
    searches.bench = CellBench(CellSpec.from_kit("cell", ROLES), 1.8, None, Settings(), 10e-12,
                               hold_slews=[500e-12, 10e-12, 1.5e-9])
    key = searches.reference_key
    assert key(("setup", "rise", 500e-12, 10e-12)) == key(("setup", "rise", 500e-12, 1.5e-9)) == (True, 500e-12)
    assert key(("setup", "fall", 500e-12, 10e-12)) == (False, 500e-12)
    assert key(("hold", "fall", 500e-12, 10e-12)) == (True, 500e-12, 10e-12)
    # Data slews up to a hold slew share its low phase, and one beyond the last keeps its own
    assert key(("hold", "fall", 500e-12, 10.01e-12)) == (True, 500e-12, 500e-12)
    assert key(("hold", "fall", 500e-12, 499e-12)) == (True, 500e-12, 500e-12)
    assert key(("hold", "fall", 500e-12, 500e-12)) == (True, 500e-12, 500e-12)
    assert key(("hold", "rise", 500e-12, 501e-12)) == (False, 500e-12, 1.5e-9)
    assert key(("hold", "rise", 500e-12, 2e-9)) == (False, 500e-12, 2e-9)


def test_holds_that_share_a_low_phase_differ_only_by_the_leaving_edge():
    kit, corner, thresholds = sky130()
    spec = CellSpec.from_kit("sky130_fd_sc_hd__dfrtp_4", kit.cell_roles("sky130_fd_sc_hd__dfrtp_4"))
    bench = CellBench(spec, corner.vdd, thresholds, Settings(), 10e-12, hold_slews=[10e-12, 500e-12, 1.5e-9])
    searches = ConstraintSearch.__new__(ConstraintSearch)
    searches.bench = bench
    searches.entries = {}
    searches.clock_to_q_estimate = lambda slew: 330e-12
    waves = []
    for data_slew in (200e-12, 500e-12):
        relaxed = searches.entry_info(("hold", "rise", 500e-12, data_slew))["relaxed"]
        evaluation, _ = bench.constraint("hold", "hold", "rise", 500e-12, data_slew, 1.7e-15, relaxed, 40e-12,
                                         330e-12)
        waves.append((pwl_of(evaluation, "CLK"), edge_ramps(pwl_of(evaluation, "D"))))
    (clock_a, (arrive_a, _)), (clock_b, (arrive_b, _)) = waves
    assert clock_a[:-1] == clock_b[:-1]
    assert arrive_a == arrive_b


def test_knee_pulse_crosses_at_the_requested_skews(tmp_path):
    # Finding R14: near the contour's knee setup plus hold is far shorter than a data ramp, so the
    # pulse is the two full ramps clipped where they meet; its crossings in the simulated source
    # must be the requested skews and its peak the ramps' intersection
    workers, bench = dfrtp_4(tmp_path, Settings(), "knee pulse test")
    setup, hold, clock_slew, data_slew = 20e-12, 25e-12, 500e-12, 500e-12
    stimulus_run = bench.constraint_stimulus("setup", "rise", clock_slew, data_slew, 1.7e-15, setup, hold, 330e-12)
    evaluation = bench.evaluation("knee", stimulus_run.waves, stimulus_run.loads, stimulus_run.stop)
    raw = workers.run([evaluation])["knee"]
    time, data = raw["time"], raw["v(d)"]
    clock = stimulus_run.timing["clock"]
    rise = measure.first_crossing(time, data, bench.vdd * bench.thresholds.input_rise, True, clock - 1e-9)
    fall = measure.first_crossing(time, data, bench.vdd * bench.thresholds.input_fall, False, rise)
    peak = float(np.max(data))
    ramp = bench.thresholds.ramp_time(data_slew, True)
    expected_peak = bench.vdd * bench.thresholds.input_rise + bench.vdd * (setup + hold) / 2 / ramp
    print(f"setup {(clock - rise) * 1e12:.3f} ps, hold {(fall - clock) * 1e12:.3f} ps, peak {peak:.4f} V "
          f"against {expected_peak:.4f} V, ramp {ramp * 1e12:.0f} ps")
    assert clock - rise == pytest.approx(setup, abs=0.05e-12)
    assert fall - clock == pytest.approx(hold, abs=0.05e-12)
    assert peak == pytest.approx(expected_peak, abs=1e-3)
