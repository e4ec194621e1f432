"""Setup-hold contours: rays, searches, checks and files."""

import math
from types import SimpleNamespace

import pytest

from attempcontours import contour, measure, search, stimulus
from attempcontours.characterise import Settings
from attempcontours.contour import ContourError, EdgeContour, Tracer

PS = 1e-12
STEP = 0.25 * PS
REFERENCE = 400 * PS
ANCHOR = (2000 * PS, 2000 * PS)
CORNER = (100 * PS, -50 * PS)
# Setup times hold margin of the synthetic cell near its knee
KNEE_PRODUCT = (60 * PS) ** 2
# Margin over which the synthetic push-out decays by e
PUSHOUT_SCALE = (20 * PS) ** 2
LIMIT = 1.1 * REFERENCE


def synthetic_delay(setup, hold):
    """Clock-to-Q of the synthetic cell: at the 10% limit on the hyperbola, less inside it."""
    margin = (setup - CORNER[0]) * (hold - CORNER[1]) - KNEE_PRODUCT
    return REFERENCE * (1 + 0.1 * math.exp(min(-margin / PUSHOUT_SCALE, 50.0)))


def synthetic_capture(setup, hold):
    """A cell that captures where both skews clear their asymptotes and their product clears the knee,
    with a clock-to-Q that reaches the limit on the boundary."""
    passed = setup > CORNER[0] and hold > CORNER[1] and (setup - CORNER[0]) * (hold - CORNER[1]) >= KNEE_PRODUCT
    return measure.Capture(passed, synthetic_delay(setup, hold) if passed else None,
                           "captured" if passed else "no crossing")


class FakeSearches:
    def __init__(self):
        self.load = 1e-15
        self.counter = 0

    def clock_to_q_estimate(self, clock_slew):
        return REFERENCE

    def settle(self, keys):
        pass

    def entry_info(self, key):
        return {"estimate": REFERENCE, "relaxed": ANCHOR[0]}

    def name(self, prefix):
        self.counter += 1
        return f"{prefix}{self.counter}"


class SyntheticTracer(Tracer):
    def __init__(self, capture=synthetic_capture):
        bench = SimpleNamespace(settings=Settings(), spec=SimpleNamespace(name="synthetic_dff", data="D", label="D"))
        workers = SimpleNamespace(jobs=4, part="other")
        super().__init__(bench, workers, FakeSearches(), 500 * PS, 500 * PS, log=lambda text: None)
        self.capture = capture
        self.runs = 0

    def reference(self, edge):
        return REFERENCE

    def outcomes(self, requests):
        self.runs += len(requests)
        return [self.capture(setup, hold) for _, setup, hold in requests]


def edge_contour(edge="rise"):
    rays = contour.plan_rays(ANCHOR, CORNER, REFERENCE, STEP)
    return EdgeContour(edge, ANCHOR, 1.05 * REFERENCE, REFERENCE, CORNER, rays)


def test_rays_aim_at_the_axes_the_corner_and_the_asymptote_points():
    rays = {ray.name: ray for ray in contour.plan_rays(ANCHOR, CORNER, REFERENCE, STEP)}
    assert list(rays) == contour.ray_names() and len(rays) == 13
    assert rays["setup_axis"].direction == (-1.0, 0.0) and rays["hold_axis"].direction == (0.0, -1.0)
    for ray in rays.values():
        assert math.hypot(*ray.direction) == pytest.approx(1.0, abs=1e-12)
        assert ray.far / STEP == pytest.approx(round(ray.far / STEP), abs=1e-6)
        assert ray.near / STEP == pytest.approx(round(ray.near / STEP), abs=1e-6)
        assert 0 <= ray.near < ray.far

    # The corner ray and an asymptote ray pass through their aim points
    for name, target in (("corner", CORNER), ("setup_0.4", (CORNER[0], CORNER[1] + 0.4 * REFERENCE)),
                         ("hold_0.05", (CORNER[0] + 0.05 * REFERENCE, CORNER[1]))):
        length = math.hypot(target[0] - ANCHOR[0], target[1] - ANCHOR[1])
        point = rays[name].point(ANCHOR, length)
        assert point == pytest.approx(target, abs=1e-18)
        print(f"{name}: aims at {target[0] / PS:.2f}, {target[1] / PS:.2f} ps; far end {rays[name].far / PS:.2f} ps")

    # The far end lies the margin beyond the first asymptote crossed
    setup, hold = rays["setup_0.8"].point(ANCHOR, rays["setup_0.8"].far)
    assert CORNER[0] - contour.FAR_MARGIN - STEP < setup <= CORNER[0] - contour.FAR_MARGIN + 1e-18
    assert hold > CORNER[1]


def test_crossing_length_takes_the_nearer_line_in_both_orders():
    direction = (-0.6, -0.8)
    nearer_setup = contour.crossing_length((100 * PS, 100 * PS), direction, (70 * PS, 0.0))
    nearer_hold = contour.crossing_length((100 * PS, 100 * PS), direction, (0.0, 60 * PS))
    assert nearer_setup == pytest.approx(50 * PS) and nearer_hold == pytest.approx(50 * PS)
    assert contour.crossing_length((100 * PS, 100 * PS), direction, (70 * PS, 60 * PS)) == pytest.approx(50 * PS)
    assert contour.crossing_length((100 * PS, 100 * PS), direction, (40 * PS, 84 * PS)) == pytest.approx(20 * PS)
    print("crossing length: the nearer of the setup and hold lines in both orders")


def test_anchor_below_the_corner_is_an_error():
    with pytest.raises(ContourError, match="does not lie above the asymptotes"):
        contour.plan_rays((90 * PS, 2000 * PS), CORNER, REFERENCE, STEP)
    print("an anchor left of the setup asymptote is refused")


def test_last_passing_length_in_both_orders():
    passing = search.Outcome(True, 1.0)
    failing = search.Outcome(False, None)
    history = [(10 * STEP, passing), (11 * STEP, failing), (4 * STEP, passing), (20 * STEP, failing)]
    for order in (history, history[::-1]):
        assert contour.last_passing(order, STEP) == 10 * STEP

    # A fail two steps further does not confirm the point
    with pytest.raises(ContourError, match="no fail one step further"):
        contour.last_passing([(10 * STEP, passing), (12 * STEP, failing)], STEP)
    with pytest.raises(ContourError, match="no passing length"):
        contour.last_passing([(12 * STEP, failing)], STEP)

    # A pass beyond a fail makes the point depend on the search's path
    twice = [(10 * STEP, passing), (11 * STEP, failing), (12 * STEP, passing), (13 * STEP, failing)]
    for order in (twice, twice[::-1]):
        with pytest.raises(ContourError, match=r"a pass at 3.00 ps lies beyond a fail at 2.75 ps"):
            contour.last_passing(order, STEP)
    print("last passing length: greatest pass, confirmed one step further, no pass beyond a fail, in both orders")


def test_axis_check_just_inside_and_just_past_its_limit():
    assert contour.axis_check(100.5 * PS, 100 * PS) == (True, pytest.approx(0.5 * PS))
    assert contour.axis_check(99.5 * PS, 100 * PS)[0]
    assert not contour.axis_check(100.51 * PS, 100 * PS)[0]
    assert not contour.axis_check(99.49 * PS, 100 * PS)[0]
    print("axis check: 0.5 ps passes, 0.51 ps on either side fails")


def test_step_check_just_inside_and_just_past_its_limit():
    limit, searched = 440 * PS, 436 * PS
    for sign in (1, -1):
        assert contour.step_check(searched + sign * 0.005 * limit, searched, limit)[0]
        assert not contour.step_check(searched + sign * 0.0051 * limit, searched, limit)[0]
    assert contour.step_check(None, searched, limit) == (False, math.inf)

    # The limit only scales the difference, so a 2-times limit cannot hide a swapped value
    assert not contour.step_check(searched * 2, searched, limit)[0]
    print("step check: 0.5% of the limit passes, 0.51% on either side fails, no clock-to-Q fails")


def test_middle_of_odd_and_even_indexes():
    assert contour.middle([1, 2, 3]) == 2 and contour.middle([1, 2, 3, 4]) == 2
    print("middle: the centre of an odd index and the lower middle of an even one")


def test_failing_anchor_names_the_cell_and_edge():
    def fails_at_fall(setup, hold):
        return measure.Capture(False, None, "no crossing")

    tracer = SyntheticTracer(fails_at_fall)
    with pytest.raises(ContourError, match=r"synthetic_dff D rise: the anchor .* does not capture"):
        tracer.trace()
    print("a failing anchor stops the contour with the cell and edge named")


def test_rays_end_on_the_synthetic_contour():
    tracer = SyntheticTracer()
    edges = {"rise": edge_contour("rise")}
    tracer.search_rays(edges)
    part = edges["rise"]
    halved = 0
    for ray in part.rays:
        found = part.points[ray.name]
        assert synthetic_capture(found.setup, found.hold).passed, ray.name
        assert not synthetic_capture(*ray.point(ANCHOR, found.length + found.step)).passed, ray.name
        assert (LIMIT - found.clock_to_q) / LIMIT <= contour.HALVING_TOLERANCE_PCT / 100, ray.name
        assert STEP * contour.LEAST_STEP_SHARE <= found.step <= STEP
        halved += found.step < STEP
    assert halved > 0
    print(f"every ray ends within {contour.HALVING_TOLERANCE_PCT:g}% of the limit; {halved} of 13 rays halved their "
          f"step")

    # The knee of the hyperbola lies on the diagonal through the corner
    knee = part.knee
    expected = math.sqrt(KNEE_PRODUCT) * math.sqrt(2)
    print(f"synthetic knee at {knee.setup / PS:.2f}, {knee.hold / PS:.2f} ps, {part.knee_distance / PS:.2f} ps from "
          f"the corner (expected about {expected / PS:.2f} ps); {tracer.runs} runs")
    assert part.knee_distance == pytest.approx(math.hypot(knee.setup - CORNER[0], knee.hold - CORNER[1]))
    assert 60 * PS < part.knee_distance < 120 * PS
    # The setup axis ray ends on a lattice point that clears the hyperbola at the anchor's hold
    least = CORNER[0] + KNEE_PRODUCT / (ANCHOR[1] - CORNER[1])
    axis = part.points["setup_axis"]
    assert least <= axis.setup < least + axis.step
    assert (ANCHOR[0] - axis.setup) / axis.step == pytest.approx(round((ANCHOR[0] - axis.setup) / axis.step), abs=1e-6)


def test_ray_whose_far_end_passes_is_an_error():
    def passes_everywhere(setup, hold):
        return measure.Capture(True, 1.05 * REFERENCE, "captured")

    tracer = SyntheticTracer(passes_everywhere)
    with pytest.raises(ContourError, match=r"synthetic_dff D rise ray setup_axis: its far end .* still passes"):
        tracer.search_rays({"rise": edge_contour("rise")})
    print("a ray whose far end passes stops with an error, not a point at its end")


def synthetic_file(tmp_path):
    tracer = SyntheticTracer()
    edges = {edge: edge_contour(edge) for edge in contour.EDGES}
    tracer.search_rays(edges)
    traced = contour.Contour("sky130A", "tt_025C_1v80", "synthetic_dff", 10.0, STEP, 500 * PS, 500 * PS, 0.5e-15,
                             REFERENCE, edges)
    path = tmp_path / "synthetic_dff.csv"
    path.write_text(contour.contour_csv(traced))
    return traced, path


def test_contour_file_reads_back_with_the_same_rays(tmp_path):
    traced, path = synthetic_file(tmp_path)
    again = contour.read_contour(path)
    assert contour.contour_csv(again) == path.read_text()
    for edge in contour.EDGES:
        for ray, read in zip(traced.edges[edge].rays, again.edges[edge].rays):
            assert read.direction == ray.direction and read.name == ray.name
    print(f"contour file of {len(path.read_text().splitlines())} lines reads back with the same rays")


def test_truncated_or_garbled_contour_file_fails(tmp_path):
    _, path = synthetic_file(tmp_path)
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    cases = {
        "last row dropped": "".join(lines[:-1]),
        "cut inside a row": text[:len(text) - 40],
        "header only": "".join(lines[:5]),
        "garbled number": text.replace("rise,corner,-", "rise,corner,x-", 1),
        "unknown ray": text.replace(",corner,", ",elbow,", 1),
        "empty": "",
        "not text": None,
    }
    for name, broken in cases.items():
        target = tmp_path / f"{name.replace(' ', '_')}.csv"
        if broken is None:
            target.write_bytes(b"\xff\xfe\x00garbage")
        else:
            target.write_text(broken)
        with pytest.raises(ContourError) as raised:
            contour.read_contour(target)
        print(f"{name}: {str(raised.value).splitlines()[0]}")
    with pytest.raises(ContourError, match="cannot be read"):
        contour.read_contour(tmp_path / "missing.csv")


def test_contour_stimulus_arrives_with_the_tested_slew_and_tables_keep_theirs():
    from attempcontours import kits

    kit = kits.load_kit("sky130A")
    corner = kit.corner("tt_025C_1v80")
    header = kits.read_liberty_header(corner.liberty)
    thresholds = measure.Thresholds.from_header(header.thresholds, header.slew_derate)
    cell = "sky130_fd_sc_hd__dfrtp_4"
    spec = stimulus.CellSpec.from_kit(cell, kit.cell_roles(cell))
    bench = stimulus.CellBench(spec, corner.vdd, thresholds, Settings(), 10e-12, relaxed_slew=10e-12,
                               hold_slews=[10e-12, 500e-12, 1.5e-9])
    arguments = ("hold", "fall", 500e-12, 500e-12, 0.5e-15, 1500e-12, 1000e-12, 590e-12)
    table = bench.constraint_stimulus(*arguments)
    same = bench.constraint_stimulus(*arguments, arriving_slew=None)
    traced = bench.constraint_stimulus(*arguments, arriving_slew=500e-12)
    assert table.waves == same.waves and table.stop == same.stop

    # Give the contour's arriving ramp the tested slew
    def ramps(points):
        return [(t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]

    data = spec.data
    assert ramps(traced.waves[data])[0] == pytest.approx(thresholds.ramp_time(500e-12, True), rel=1e-9)
    assert ramps(table.waves[data])[0] == pytest.approx(thresholds.ramp_time(10e-12, True), rel=1e-9)
    print(f"arriving ramps: contour {ramps(traced.waves[data])[0] / PS:.1f} ps, table "
          f"{ramps(table.waves[data])[0] / PS:.1f} ps")


def test_contours_publish_alone(tmp_path):
    from attempcontours import runs

    with runs.Run(tmp_path) as run:
        (run.folder / "contours" / "sky130A" / "tt_025C_1v80").mkdir(parents=True)
        (run.folder / "contours" / "sky130A" / "tt_025C_1v80" / "synthetic_dff.md").write_text("# contours\n")
        run.publish(["contours"])
    assert (tmp_path / "contours" / "sky130A" / "tt_025C_1v80" / "synthetic_dff.md").is_file()
    assert not (tmp_path / "reports").exists()
    with runs.Run(tmp_path) as run:
        with pytest.raises(runs.RunError, match="no contours to publish"):
            run.publish(["contours"])
    print("contours published alone; a run without them fails to publish them")


def test_limit_check_just_inside_and_just_past_in_both_senses():
    limit = 550e-12
    assert contour.limit_check(limit * 1.005, limit)[0]
    assert contour.limit_check(limit * 0.995, limit)[0]
    assert not contour.limit_check(limit * 1.0051, limit)[0]
    assert not contour.limit_check(limit * 0.9949, limit)[0]
    passed, distance = contour.limit_check(None, limit)
    assert not passed and distance == math.inf
    print(f"1.0051 of the limit is {contour.limit_check(limit * 1.0051, limit)[1]:.3f}% away")


def test_failed_contour_check_fails_with_or_without_a_pending_row(tmp_path):
    from attempcontours import cli

    key = "attempcontours:contour:sky130A/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4/fall/knee_at_limit"
    folder = tmp_path / "contours" / "sky130A" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__dfrtp_4.json").write_text(
        '{"misses": [{"key": "%s", "value": 0.77, "limit": 0.5, "unit": "%%"}], "cost": {}, "parts": {}}' % key)
    found = cli.read_fingerprint_misses(tmp_path)
    assert found == [(key, 0.77)]
    pending = tmp_path / "pending"
    pending.write_text(f"{key}  the lattice step moves clock-to-Q by more than the tolerance\n")
    with pytest.raises(cli.CharacteriseError, match="accuracy gates may not stand"):
        cli.check_pending(pending, [], found)
    pending.write_text("attempcontours:study:other  not built\n")
    with pytest.raises(cli.CharacteriseError, match="it is an accuracy gate"):
        cli.check_pending(pending, [], found)
    assert cli.check_pending(pending, [], [])
    print("a failed contour check fails the pending check with its row and without it")
    (folder / "sky130_fd_sc_hd__dfrtp_4.json").write_text('{"misses": [{"key": 1}]}')
    with pytest.raises(cli.CharacteriseError, match="cannot be read"):
        cli.read_fingerprint_misses(tmp_path)


def halving_tracer(delay, boundary=0.45 * STEP):
    """A tracer on a straight boundary across the corner ray, `boundary` past the lattice point at
    110 ps beyond the ray's near end, whose clock-to-Q follows `delay` of the length past that point."""
    part = edge_contour("rise")
    ray = next(ray for ray in part.rays if ray.name == "corner")
    base = ray.near + 110 * PS

    def capture(setup, hold):
        offset = math.hypot(setup - ANCHOR[0], hold - ANCHOR[1]) - base
        passed = offset <= boundary + 1e-18
        return measure.Capture(passed, max(delay(offset), 1.01 * REFERENCE) if passed else None,
                               "captured" if passed else "no crossing")

    part.rays = [ray]
    return SyntheticTracer(capture), part, base


@pytest.mark.parametrize("slope, step, offset", [(0.012, STEP / 4, STEP / 4), (0.004, STEP, 0.0)])
def test_ray_point_halves_its_step_only_while_short_of_the_limit(slope, step, offset):
    # One 0.25 ps step moves clock-to-Q by `slope` of the limit; the boundary lies 0.45 steps past a lattice point
    def delay(distance):
        return LIMIT * (1 + slope * (distance - 0.45 * STEP) / STEP)

    tracer, part, base = halving_tracer(delay)
    tracer.search_rays({"rise": part})
    found = part.points["corner"]
    short = (LIMIT - found.clock_to_q) / LIMIT * 100
    print(f"{slope:.1%} of the limit a step: step {found.step / PS:g} ps, clock-to-Q {short:.3f}% below the limit, "
          f"{found.evaluations} evaluations")
    assert found.step == step and 0 <= short <= contour.HALVING_TOLERANCE_PCT
    assert found.length == pytest.approx(base + offset, abs=1e-18)


def test_ray_that_stays_short_at_the_least_step_is_an_error():
    # Clock-to-Q jumps from 5% to a fail, so no step brings the point to the limit
    tracer, part, base = halving_tracer(lambda offset: 1.05 * REFERENCE)
    with pytest.raises(ContourError, match=r"synthetic_dff: no lattice step down to 0.00390625 ps brings the point "
                                           r"within 0.25% .* D rise ray corner .* 4.545% from the limit"):
        tracer.search_rays({"rise": part})
    print("a ray whose point stays 4.5% short at the least step is an error naming the ray")


def test_halving_limit_just_inside_and_just_past():
    tolerance = contour.HALVING_TOLERANCE_PCT
    for short, halves in ((tolerance, False), (tolerance + 0.0001, True)):
        def delay(offset, short=short):
            return LIMIT * (1 - short / 100) if offset <= 1e-18 else 0.999 * LIMIT

        tracer, part, base = halving_tracer(delay)
        tracer.search_rays({"rise": part})
        found = part.points["corner"]
        assert (found.step < STEP) == halves
        print(f"{short}% below the limit: step {found.step / PS:g} ps")


def test_contour_file_keeps_each_point_step_and_refuses_one_out_of_range(tmp_path):
    traced, path = synthetic_file(tmp_path)
    again = contour.read_contour(path)
    steps = {name: point.step for name, point in again.edges["rise"].points.items()}
    assert steps == {name: point.step for name, point in traced.edges["rise"].points.items()}
    assert min(steps.values()) < STEP
    print(f"steps read back: {sorted(set(value / PS for value in steps.values()))} ps")

    # A step of zero or above the lattice is refused
    lines = path.read_text().splitlines(keepends=True)
    row = next(number for number, line in enumerate(lines) if line.startswith("rise,corner,"))
    for bad in ("0.000000", "0.500000"):
        fields = lines[row].split(",")
        fields[7] = bad
        broken = tmp_path / f"step_{bad}.csv"
        broken.write_text("".join(lines[:row] + [",".join(fields)] + lines[row + 1:]))
        with pytest.raises(ContourError, match=r"ray corner of D rise has step"):
            contour.read_contour(broken)
        print(f"step {bad} ps: refused")


# Anchors off the diagonal

SLANTED_ANCHOR = (1500 * PS, 700 * PS)


def aim_points(anchor):
    targets = {"setup_axis": (CORNER[0], anchor[1]), "hold_axis": (anchor[0], CORNER[1]), "corner": CORNER}
    for fraction in contour.FRACTIONS:
        targets[f"setup_{fraction:g}"] = (CORNER[0], CORNER[1] + fraction * REFERENCE)
        targets[f"hold_{fraction:g}"] = (CORNER[0] + fraction * REFERENCE, CORNER[1])
    return targets


def test_rays_from_an_anchor_whose_setup_and_hold_differ():
    rays = {ray.name: ray for ray in contour.plan_rays(SLANTED_ANCHOR, CORNER, REFERENCE, STEP)}
    assert rays["setup_axis"].direction == (-1.0, 0.0) and rays["hold_axis"].direction == (0.0, -1.0)

    # Check that each ray passes through its aim point
    for name, target in aim_points(SLANTED_ANCHOR).items():
        length = math.hypot(target[0] - SLANTED_ANCHOR[0], target[1] - SLANTED_ANCHOR[1])
        assert rays[name].point(SLANTED_ANCHOR, length) == pytest.approx(target, abs=1e-18), name

    # Check the ends of the axis rays against the asymptotes they cross
    setup_axis, hold_axis = rays["setup_axis"], rays["hold_axis"]
    assert setup_axis.far == pytest.approx(SLANTED_ANCHOR[0] - CORNER[0] + contour.FAR_MARGIN, abs=1e-18)
    assert hold_axis.far == pytest.approx(SLANTED_ANCHOR[1] - CORNER[1] + contour.FAR_MARGIN, abs=1e-18)
    assert setup_axis.near == pytest.approx(SLANTED_ANCHOR[0] - CORNER[0] - contour.NEAR_SHARE * REFERENCE,
                                            abs=1e-18)
    assert hold_axis.near == pytest.approx(SLANTED_ANCHOR[1] - CORNER[1] - contour.NEAR_SHARE * REFERENCE,
                                           abs=1e-18)
    print(f"axis rays from {SLANTED_ANCHOR[0] / PS:g}, {SLANTED_ANCHOR[1] / PS:g} ps end at "
          f"{setup_axis.far / PS:.2f} and {hold_axis.far / PS:.2f} ps")


def test_anchor_is_refused_on_either_asymptote_and_accepted_one_step_inside():
    for anchor in ((CORNER[0], 2000 * PS), (90 * PS, 2000 * PS), (2000 * PS, CORNER[1]), (2000 * PS, -60 * PS)):
        with pytest.raises(ContourError, match="does not lie above the asymptotes"):
            contour.plan_rays(anchor, CORNER, REFERENCE, STEP)
    for anchor in ((CORNER[0] + STEP, 2000 * PS), (2000 * PS, CORNER[1] + STEP)):
        assert len(contour.plan_rays(anchor, CORNER, REFERENCE, STEP)) == 13
    print("anchors on or past either asymptote are refused, one lattice step inside they are taken")


# Rounds of contour runs

class RecordingSearches:
    """Constraint runs that record their arguments, with a reference per hold key."""

    def __init__(self, references, no_pulse=()):
        self.load = 1.5e-15
        self.references = {key: SimpleNamespace(value=value) for key, value in references.items()}
        self.no_pulse = set(no_pulse)
        self.run_length = 2e-9
        self.runs = []
        self.counter = 0

    def clock_to_q_estimate(self, clock_slew):
        return 350 * PS

    def reference_key(self, key):
        return key

    def state_groups(self, key):
        return [("groups of", key)]

    def name(self, prefix):
        self.counter += 1
        return f"{prefix}{self.counter}"

    def constraint_run(self, prefix, kind, edge, clock_slew, data_slew, setup, hold, estimate, groups,
                       arriving_slew=None):
        self.runs.append({"prefix": prefix, "kind": kind, "edge": edge, "clock_slew": clock_slew,
                          "data_slew": data_slew, "setup": setup, "hold": hold, "estimate": estimate,
                          "groups": groups, "arriving_slew": arriving_slew})
        if setup in self.no_pulse:
            return None, None
        name = self.name(prefix)
        timing = {"clock": 1e-9, "stop": 1e-9 + self.run_length, "run": name}
        return SimpleNamespace(name=name), SimpleNamespace(timing=timing)


class JudgingBench:
    def __init__(self):
        self.settings = Settings()
        self.spec = SimpleNamespace(name="synthetic_dff", data="D", label="D")
        self.judged = []

    def judge(self, raw, timing, reference, pushout_pct):
        self.judged.append((raw, timing["run"], reference, pushout_pct))
        return measure.Capture(raw is not None, raw, "captured" if raw else "no crossing")


class RoundWorkers:
    def __init__(self, delays):
        self.delays = delays
        self.part = "other"
        self.rounds = []

    def run(self, evaluations):
        self.rounds.append([evaluation.name for evaluation in evaluations])
        return {evaluation.name: self.delays[evaluation.name] for evaluation in evaluations}


CLOCK_SLEW, DATA_SLEW = 500 * PS, 200 * PS


def recording_tracer(no_pulse=()):
    references = {("hold", "fall", CLOCK_SLEW, DATA_SLEW): 400 * PS, ("hold", "rise", CLOCK_SLEW, DATA_SLEW): 420 * PS}
    searches = RecordingSearches(references, no_pulse)
    workers = RoundWorkers({"k1": 430 * PS, "k2": None})
    tracer = Tracer(JudgingBench(), workers, searches, CLOCK_SLEW, DATA_SLEW, log=lambda text: None)
    return tracer, searches, workers


def test_contour_round_runs_the_hold_edge_at_both_slews_and_judges_each_edge():
    tracer, searches, workers = recording_tracer(no_pulse={30 * PS})
    requests = [("rise", 120 * PS, 80 * PS), ("fall", 150 * PS, 60 * PS), ("rise", 30 * PS, 10 * PS)]
    found = tracer.outcomes(requests)

    # Check every run's arguments: a hold test of the edge that leaves the data level
    for run, (edge, setup, hold) in zip(searches.runs, requests):
        key = ("hold", contour.hold_edge(edge), CLOCK_SLEW, DATA_SLEW)
        print(f"D {edge}: {run['kind']} run of D {run['edge']} at clock {run['clock_slew'] / PS:g} ps, "
              f"data {run['data_slew'] / PS:g} ps")
        assert run == {"prefix": "k", "kind": "hold", "edge": contour.hold_edge(edge), "clock_slew": CLOCK_SLEW,
                       "data_slew": DATA_SLEW, "setup": setup, "hold": hold, "estimate": 350 * PS,
                       "groups": [("groups of", key)], "arriving_slew": DATA_SLEW}
    assert len(searches.runs) == 3

    # Check that one round ran both pulses and each was judged against its own edge's reference
    assert workers.rounds == [["k1", "k2"]]
    assert tracer.bench.judged == [(430 * PS, "k1", 400 * PS, 10.0), (None, "k2", 420 * PS, 10.0)]
    assert [capture.passed for capture in found] == [True, False, False]
    assert found[0].clock_to_q == 430 * PS
    assert found[2] == measure.Capture(False, None, "no pulse")


def test_contour_run_that_stops_too_soon_to_judge_fails():
    tracer, searches, _ = recording_tracer()
    searches.run_length = 300 * PS
    with pytest.raises(stimulus.CharacteriseError, match="too soon"):
        tracer.outcomes([("rise", 120 * PS, 80 * PS)])
    print("a contour run too short to judge the limit stops the round")


# Own checks of a traced contour

FINE_DELAYS = {"rise": 1.085 * REFERENCE, "fall": 1.097 * REFERENCE}
EDGE_CORNERS = {"rise": (100 * PS, -50 * PS), "fall": (140 * PS, -20 * PS)}


class FineBench:
    """The fine-step bench that run_checks builds, with its stimulus requests recorded."""

    made = []
    no_pulse = False

    def __init__(self, spec, vdd, thresholds, settings, data_slew, relaxed_slew, hold_slews, state):
        self.settings = settings
        self.requests = []
        FineBench.made.append(self)

    def constraint_stimulus(self, kind, edge, clock_slew, data_slew, load, setup, hold, estimate, arrives=True,
                            arriving_slew=None):
        self.requests.append((kind, edge, clock_slew, data_slew, load, setup, hold, estimate, arriving_slew))
        if FineBench.no_pulse:
            return None
        return SimpleNamespace(waves={}, loads={}, stop=3e-9, timing={})

    def evaluation(self, name, waves, loads, stop):
        return SimpleNamespace(name=name)

    def judge(self, raw, timing, reference, pushout_pct):
        assert reference is None and pushout_pct is None
        return raw


class FineWorkers:
    def __init__(self):
        self.part = "other"
        self.names = []
        self.no_delay = False

    def run(self, evaluations):
        self.names += [evaluation.name for evaluation in evaluations]
        edges = list(contour.EDGES)
        found = {}
        for position, evaluation in enumerate(evaluations):
            delay = None if self.no_delay else FINE_DELAYS[edges[position]]
            found[evaluation.name] = measure.Capture(delay is not None, delay, "captured" if delay else "no crossing")
        return found


def traced_edge(edge):
    """An edge contour whose every ray has its own point and clock-to-Q, and whose axis rays lie
    0.4 ps (setup) and 0.7 ps (hold) from their asymptotes."""
    corner = EDGE_CORNERS[edge]
    part = EdgeContour(edge, ANCHOR, 1.05 * REFERENCE, REFERENCE, corner,
                       contour.plan_rays(ANCHOR, corner, REFERENCE, STEP))
    for position, ray in enumerate(part.rays):
        setup, hold = corner[0] + (30 + 7 * position) * PS, corner[1] + (200 - 11 * position) * PS
        part.points[ray.name] = contour.Point(position * STEP, setup, hold, (1.06 + 0.001 * position) * REFERENCE, 5,
                                              STEP)
    part.points["setup_axis"] = contour.Point(1 * STEP, corner[0] + 0.4 * PS, ANCHOR[1], 1.071 * REFERENCE, 6, STEP)
    part.points["hold_axis"] = contour.Point(2 * STEP, ANCHOR[0], corner[1] + 0.7 * PS, 1.072 * REFERENCE, 7, STEP)
    part.points["corner"] = contour.Point(3 * STEP, corner[0] + 45 * PS, corner[1] + 50 * PS, 1.08 * REFERENCE, 8,
                                          STEP)
    return part


def checking_tracer(monkeypatch, no_pulse=False):
    FineBench.made = []
    FineBench.no_pulse = no_pulse
    monkeypatch.setattr(contour, "CellBench", FineBench)
    spec = SimpleNamespace(name="synthetic_dff", data="D", label="D")
    bench = SimpleNamespace(settings=Settings(), spec=spec, vdd=1.8, thresholds=None, data_slew=10 * PS,
                            relaxed_slew=10 * PS, hold_slews=[], state=[])
    return Tracer(bench, FineWorkers(), FakeSearches(), CLOCK_SLEW, DATA_SLEW, log=lambda text: None)


def test_own_checks_take_the_axis_rays_and_run_the_knee_at_the_fine_step(monkeypatch):
    tracer = checking_tracer(monkeypatch)
    contours = {edge: traced_edge(edge) for edge in contour.EDGES}
    tracer.run_checks(contours)
    rows = {(row["edge"], row["key"]): row for row in tracer.checks}
    for row in tracer.checks:
        print(f"D {row['edge']} {row['key']}: {row['value']:.3f} {row['unit']}, "
              f"{'pass' if row['passed'] else 'FAIL'}")
    assert len(tracer.checks) == 8

    # Check the axis rays against their own asymptotes
    for edge in contour.EDGES:
        assert rows[(edge, "setup_axis")]["value"] == pytest.approx(0.4, abs=1e-9)
        assert rows[(edge, "setup_axis")]["passed"]
        assert rows[(edge, "hold_axis")]["value"] == pytest.approx(0.7, abs=1e-9)
        assert not rows[(edge, "hold_axis")]["passed"]

    # Check that the fine runs are hold tests at each edge's knee, at a 1 ps step
    (fine,) = FineBench.made
    assert fine.settings.options.step == contour.CHECK_STEP
    expected = []
    for edge in contour.EDGES:
        knee = contours[edge].points["corner"]
        expected.append(("hold", contour.hold_edge(edge), CLOCK_SLEW, DATA_SLEW, 1e-15, knee.setup, knee.hold,
                         REFERENCE, DATA_SLEW))
    assert fine.requests == expected
    assert tracer.workers.part == "checks" and len(tracer.workers.names) == 2

    # Check the fine clock-to-Q against the knee's and against the limit
    limit = 1.1 * REFERENCE
    for edge in contour.EDGES:
        step = abs(FINE_DELAYS[edge] - 1.08 * REFERENCE) / limit * 100
        distance = abs(FINE_DELAYS[edge] - limit) / limit * 100
        assert rows[(edge, "knee_fine_step")]["value"] == pytest.approx(step, abs=1e-9)
        assert rows[(edge, "knee_at_limit")]["value"] == pytest.approx(distance, abs=1e-9)
    assert [rows[(edge, "knee_fine_step")]["passed"] for edge in contour.EDGES] == [True, False]
    assert [rows[(edge, "knee_at_limit")]["passed"] for edge in contour.EDGES] == [False, True]


def test_fine_knee_run_without_a_clock_to_q_fails_both_checks(monkeypatch):
    tracer = checking_tracer(monkeypatch)
    tracer.workers.no_delay = True
    tracer.run_checks({edge: traced_edge(edge) for edge in contour.EDGES})
    fine_rows = [row for row in tracer.checks if row["key"] in ("knee_fine_step", "knee_at_limit")]
    assert len(fine_rows) == 4
    assert all(not row["passed"] and row["value"] == math.inf for row in fine_rows)
    print("a knee run without a clock-to-Q fails both fine checks")


def test_knee_without_a_data_pulse_is_an_error(monkeypatch):
    tracer = checking_tracer(monkeypatch, no_pulse=True)
    with pytest.raises(ContourError, match="synthetic_dff D rise: the knee has no data pulse"):
        tracer.run_checks({edge: traced_edge(edge) for edge in contour.EDGES})
    print("a knee without a data pulse stops the checks")


def test_ray_that_crosses_the_contour_twice_names_the_ray():
    # A second passing window 5 to 7 ps beyond the boundary of the setup axis ray
    least = CORNER[0] + KNEE_PRODUCT / (ANCHOR[1] - CORNER[1])

    def twice(setup, hold):
        if hold == ANCHOR[1] and least - 7 * PS <= setup <= least - 5 * PS:
            return measure.Capture(True, 1.09 * REFERENCE, "captured")
        return synthetic_capture(setup, hold)

    tracer = SyntheticTracer(twice)
    part = edge_contour("rise")
    part.rays = [ray for ray in part.rays if ray.name == "setup_axis"]
    with pytest.raises(ContourError, match=r"synthetic_dff D rise ray setup_axis: a pass at .* lies beyond a fail"):
        tracer.search_rays({"rise": part})
    print("a ray that crosses the contour twice stops with the ray named")
