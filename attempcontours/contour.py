"""Setup-hold contours."""

import csv
import io
import json
import math
import shutil
import time as clock
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import decks, kits, measure, search
from .characterise import Characteriser
from .constraints import ConstraintSearch, about, named_failures
from .ngspice import Workers
from .stimulus import CellBench, CellSpec, CharacteriseError, check_judgeable

EDGES = ("rise", "fall")

# Aim points on each asymptote, in reference clock-to-Q delays from the corner
FRACTIONS = (0.05, 0.1, 0.2, 0.4, 0.8)

# Far end of a ray, beyond the first asymptote it crosses
FAR_MARGIN = 10e-12

# Near end of a ray, before the corner box, in reference clock-to-Q delays
NEAR_SHARE = 0.5

# Own checks
AXIS_TOLERANCE = 0.5e-12
CHECK_STEP = 1e-12
CHECK_TOLERANCE_PCT = 0.5

# Halve the step along a ray until its point lies within half the check's tolerance of the limit,
# leaving the other half to the difference between the search's step and the check's 1 ps step
# (0.16% of the limit at the knee of dfrtp_4 with a falling D)
HALVING_TOLERANCE_PCT = CHECK_TOLERANCE_PCT / 2

# Least lattice step of a ray whose point lies short of the limit, as a share of the lattice
LEAST_STEP_SHARE = 1 / 64

# Half width of a candidate's ray bracket around the baseline's point
CANDIDATE_MARGIN = 8e-12

FORMAT = "attempcontours contour 3"
META_KEYS = ("format", "kit", "corner", "cell", "pin", "pushout_pct", "resolution_ps", "clock_slew_ps", "data_slew_ps",
             "load_ff", "estimate_ps", "rows")
COLUMNS = ("edge", "ray", "setup_direction", "hold_direction", "near_ps", "far_ps", "length_ps", "step_ps",
           "setup_ps", "hold_ps", "clock_to_q_ps", "reference_ps", "evaluations")
SPECIAL_ROWS = ("anchor", "setup_asymptote", "hold_asymptote")


class ContourError(CharacteriseError):
    pass


def ray_names():
    names = ["setup_axis"] + [f"setup_{fraction:g}" for fraction in reversed(FRACTIONS)] + ["corner"]
    return names + [f"hold_{fraction:g}" for fraction in FRACTIONS] + ["hold_axis"]


def hold_edge(edge):
    """Edge of a hold test that leaves the level a data edge arrives at."""
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Ray:
    name: str
    direction: tuple
    near: float
    far: float

    def point(self, anchor, length):
        return anchor[0] + length * self.direction[0], anchor[1] + length * self.direction[1]


@dataclass
class Point:
    length: float
    setup: float
    hold: float
    clock_to_q: float
    evaluations: int
    step: float


@dataclass
class EdgeContour:
    edge: str
    anchor: tuple
    anchor_clock_to_q: float
    reference: float
    asymptotes: tuple
    rays: list
    points: dict = field(default_factory=dict)
    asymptote_evaluations: tuple = (0, 0)

    @property
    def knee(self):
        return self.points["corner"]

    @property
    def knee_distance(self):
        """Distance of the knee from the asymptotes' corner."""
        return math.hypot(self.knee.setup - self.asymptotes[0], self.knee.hold - self.asymptotes[1])


@dataclass
class Contour:
    kit: str
    corner: str
    cell: str
    pushout_pct: float
    resolution: float
    clock_slew: float
    data_slew: float
    load: float
    estimate: float
    edges: dict = field(default_factory=dict)
    pin: str = "D"


def crossing_length(anchor, direction, lines):
    """Least length along a ray from `anchor` at which it reaches one of the lines (setup, hold)."""
    lengths = [(anchor[axis] - lines[axis]) / -direction[axis] for axis in (0, 1) if direction[axis] < 0]
    if not lengths:
        raise ContourError(f"a ray with direction {direction} never reaches the asymptotes")
    return min(lengths)


def plan_rays(anchor, asymptotes, reference, resolution, margin=FAR_MARGIN, near_share=NEAR_SHARE):
    """The 13 rays from the anchor, each with a near end that is expected to pass and a far end
    `margin` beyond the first asymptote it crosses, both on the lattice of ray lengths."""
    corner = tuple(asymptotes)
    if not (anchor[0] > corner[0] and anchor[1] > corner[1]):
        raise ContourError(f"anchor at setup {anchor[0] * 1e12:.2f} ps, hold {anchor[1] * 1e12:.2f} ps does not lie "
                           f"above the asymptotes' corner at {corner[0] * 1e12:.2f} ps, {corner[1] * 1e12:.2f} ps")
    targets = {"setup_axis": (corner[0], anchor[1]), "hold_axis": (anchor[0], corner[1]), "corner": corner}
    for fraction in FRACTIONS:
        targets[f"setup_{fraction:g}"] = (corner[0], corner[1] + fraction * reference)
        targets[f"hold_{fraction:g}"] = (corner[0] + fraction * reference, corner[1])
    rays = []
    for name in ray_names():
        offset = (targets[name][0] - anchor[0], targets[name][1] - anchor[1])
        length = math.hypot(*offset)
        direction = (offset[0] / length, offset[1] / length)
        box = crossing_length(anchor, direction, corner)
        far = math.ceil(crossing_length(anchor, direction, (corner[0] - margin, corner[1] - margin))
                        / resolution - 1e-9) * resolution
        near = max(0.0, math.floor((box - near_share * reference) / resolution + 1e-9) * resolution)
        rays.append(Ray(name, direction, near, far))
    return rays


def last_passing(history, resolution):
    """Greatest passing length of a ray search, confirmed by a fail one lattice step further. A pass
    beyond a fail is an error, because the point found would then depend on the search's path."""
    passes = [length for length, outcome in history if outcome.passed]
    fails = [length for length, outcome in history if not outcome.passed]
    if not passes:
        raise ContourError("a ray search has no passing length")
    best = max(passes)
    if fails and best > min(fails):
        raise ContourError(f"a pass at {best * 1e12:.2f} ps lies beyond a fail at {min(fails) * 1e12:.2f} ps, so "
                           f"the ray crosses the contour more than once")
    beyond = [length for length in fails if length > best]
    if not beyond or min(beyond) - best > resolution * (1 + 1e-6):
        raise ContourError(f"the last passing length {best * 1e12:.2f} ps of a ray has no fail one step further")
    return best


def axis_check(found, asymptote, tolerance=AXIS_TOLERANCE):
    """An axis ray meets its asymptote within the tolerance; returns (passed, difference)."""
    difference = abs(found - asymptote)
    return difference <= tolerance * (1 + 1e-9), difference


def step_check(fine, searched, limit, tolerance_pct=CHECK_TOLERANCE_PCT):
    """A run at the fine step gives the clock-to-Q of the search's run within the tolerance, as a
    share of the limit; returns (passed, difference in percent). A run without a clock-to-Q fails.

    The difference is taken from the search's own clock-to-Q and not from the limit, because near
    the knee one lattice step of the ray moves clock-to-Q by about 1.2% of the limit, so the last
    passing point can lie that far below it at any step."""
    if fine is None:
        return False, math.inf
    difference = abs(fine - searched) / limit * 100
    return difference <= tolerance_pct * (1 + 1e-9), difference


def limit_check(fine, limit, tolerance_pct=CHECK_TOLERANCE_PCT):
    """A run at the fine step gives a clock-to-Q within the tolerance of the limit, as a share of it;
    returns (passed, distance in percent). A run without a clock-to-Q fails. The written point is
    the last passing lattice point, so where one lattice step moves clock-to-Q by more than the
    tolerance this can miss at any step."""
    if fine is None:
        return False, math.inf
    distance = abs(fine - limit) / limit * 100
    return distance <= tolerance_pct * (1 + 1e-9), distance


def miss_key(contour, row):
    return (f"attempcontours:contour:{contour.kit}/{contour.corner}/{contour.cell}/{contour.pin}/{row['edge']}/"
            f"{row['key']}")


class ContourSearch(ConstraintSearch):
    """Constraint searches whose clock-to-Q estimates come from runs at the contour's clock slew."""

    def __init__(self, bench, workers, estimates, load, log=print, naming=None):
        super().__init__(bench, workers, {}, load, log, naming)
        self.estimates = dict(estimates)

    def clock_to_q_estimate(self, clock_slew):
        if clock_slew not in self.estimates:
            raise ContourError(f"{self.bench.spec.name}: no clock-to-Q estimate at clock slew "
                               f"{clock_slew * 1e12:.1f} ps")
        return self.estimates[clock_slew]


class Tracer:
    """Contours of one cell at one corner, at one clock slew, data slew and load."""

    def __init__(self, bench, workers, searches, clock_slew, data_slew, log=print):
        self.bench = bench
        self.workers = workers
        self.searches = searches
        self.clock_slew = clock_slew
        self.data_slew = data_slew
        self.log = log
        self.settings = bench.settings
        self.pushout = bench.settings.pushout_pct
        self.estimate = searches.clock_to_q_estimate(clock_slew)
        self.checks = []

    @property
    def pin(self):
        return self.bench.spec.data

    def keys(self, edge):
        return (("setup", edge, self.clock_slew, self.data_slew),
                ("hold", hold_edge(edge), self.clock_slew, self.data_slew))

    def reference(self, edge):
        """Reference of a data edge: the hold reference of its level, whose stimulus shares the
        contour runs' low phase."""
        return self.searches.references[self.searches.reference_key(self.keys(edge)[1])].value

    def stimulus(self, edge, setup, hold, bench=None):
        bench = bench or self.bench
        return bench.constraint_stimulus("hold", hold_edge(edge), self.clock_slew, self.data_slew,
                                         self.searches.load, setup, hold, self.estimate,
                                         arriving_slew=self.data_slew)

    def outcomes(self, requests):
        """Outcome and capture of each (edge, setup, hold), all in one round. Every run has both
        skews and the low phase of a hold test, and starts from a stored state where one fits."""
        evaluations, finish = self.prepare(requests)
        return finish(self.workers.run(evaluations))

    def prepare(self, requests):
        """The evaluations of `requests`, and the function that judges their raw files."""
        searches = self.searches
        evaluations, order, found = [], [], {}
        for position, (edge, setup, hold) in enumerate(requests):
            key = self.keys(edge)[1]
            evaluation, stimulus = searches.constraint_run("k", "hold", key[1], self.clock_slew, self.data_slew,
                                                           setup, hold, self.estimate, searches.state_groups(key),
                                                           arriving_slew=self.data_slew)
            if evaluation is None:
                found[position] = measure.Capture(False, None, "no pulse")
                continue
            words = (f"{self.bench.spec.name} {self.bench.spec.label or self.pin} {edge} contour run at setup "
                     f"{setup * 1e12:.3f} ps, hold {hold * 1e12:.3f} ps")
            with about(words):
                check_judgeable(stimulus.timing, self.reference(edge), self.pushout)
            evaluations.append(evaluation)
            order.append((position, evaluation.name, stimulus.timing, edge, words))

        def finish(raws):
            for position, name, timing, edge, words in order:
                with about(words):
                    found[position] = self.bench.judge(raws[name], timing, self.reference(edge), self.pushout)
            return [found[position] for position in range(len(requests))]
        return evaluations, finish

    def trace(self, edges=EDGES):
        searches = self.searches

        # Settle the references
        keys = [key for edge in edges for key in self.keys(edge)]
        searches.settle(keys)

        # Run the anchors
        anchors, captures = self.run_anchors(edges)
        self.log(f"  contours: anchors capture at {', '.join(f'{c.clock_to_q * 1e12:.2f}' for c in captures)} ps")

        # Search the asymptotes as table entries from a wide bracket, with the other skew relaxed away
        self.log("  contours: asymptotes")
        brackets = []
        for key in keys:
            relaxed = searches.entry_info(key)["relaxed"]
            brackets.append(search.Bracket(key, -relaxed, relaxed, *searches.limit(key, self.pushout)))
        found = searches.run_searches(brackets, self.pushout, "asymptotes")
        contours = {}
        for edge, capture in zip(edges, captures):
            setup_key, hold_key = self.keys(edge)
            asymptotes = (found[setup_key].skew, found[hold_key].skew)
            rays = plan_rays(anchors[edge], asymptotes, self.reference(edge), self.settings.resolution)
            contours[edge] = EdgeContour(edge, anchors[edge], capture.clock_to_q, self.reference(edge), asymptotes,
                                         rays, asymptote_evaluations=(found[setup_key].evaluations,
                                                                      found[hold_key].evaluations))
            self.log(f"  contours: {self.pin} {edge} asymptotes setup {asymptotes[0] * 1e12:.2f} ps, hold "
                     f"{asymptotes[1] * 1e12:.2f} ps, reference {self.reference(edge) * 1e12:.2f} ps")
        self.search_rays(contours)
        self.run_checks(contours)
        return contours

    def anchor(self, edge):
        """Both skews relaxed, on the skew lattice, so that an axis ray meets the lattice points of
        its asymptote's search."""
        step = self.settings.resolution
        return tuple(math.ceil(self.searches.entry_info(key)["relaxed"] / step - 1e-9) * step
                     for key in self.keys(edge))

    def run_anchors(self, edges):
        """The anchor of each edge and its capture, which must pass."""
        anchors = {edge: self.anchor(edge) for edge in edges}
        self.workers.part = "anchors"
        captures = self.outcomes([(edge, *anchors[edge]) for edge in edges])
        for edge, capture in zip(edges, captures):
            if not capture.passed:
                raise ContourError(
                    f"{self.bench.spec.name} {self.pin} {edge}: the anchor at setup {anchors[edge][0] * 1e12:.2f} "
                    f"ps, hold {anchors[edge][1] * 1e12:.2f} ps does not capture ({capture.reason}); no contour "
                    f"without it")
        return anchors, captures

    def search_rays(self, contours):
        """Last passing length of every ray on the lattice, confirmed by a fail one step further.
        The far ends run first, and one that passes is an error."""
        cell = self.bench.spec.name
        rays = {(edge, ray.name): (contour, ray) for edge, contour in contours.items() for ray in contour.rays}

        def point(key, length):
            contour, ray = rays[key]
            return (key[0], *ray.point(contour.anchor, length))

        # Run the far ends
        self.workers.part = "rays"
        keys = list(rays)
        captures = self.outcomes([point(key, rays[key][1].far) for key in keys])
        known = {}
        for key, capture in zip(keys, captures):
            contour, ray = rays[key]
            if capture.passed:
                setup, hold = ray.point(contour.anchor, ray.far)
                raise ContourError(f"{cell} {self.pin} {key[0]} ray {ray.name}: its far end at setup {setup * 1e12:.2f} ps, "
                                   f"hold {hold * 1e12:.2f} ps still passes, so the ray does not cross the contour")
            known[key] = [(0.0, search.Outcome(True, contour.anchor_clock_to_q)),
                          (ray.far, search.Outcome(False, capture.clock_to_q))]

        brackets = []
        for key, (contour, ray) in rays.items():
            reference = contour.reference
            brackets.append(search.Bracket(key, ray.far, ray.near, reference, (1 + self.pushout / 100) * reference))
        self.ray_searches(contours, brackets, known)

    def ray_searches(self, contours, brackets, known):
        """Search the rays from their brackets and known runs, then halve their steps."""
        cell = self.bench.spec.name
        resolution = self.settings.resolution
        rays = {(edge, ray.name): (contour, ray) for edge, contour in contours.items() for ray in contour.rays}

        def point(key, length):
            contour, ray = rays[key]
            return (key[0], *ray.point(contour.anchor, length))

        def evaluate(requests):
            captures = self.outcomes([point(key, length) for key, length in requests])
            return [search.Outcome(capture.passed, capture.clock_to_q) for capture in captures]

        def progress(round_number, open_searches, count):
            self.log(f"  contours: ray round {round_number}, {open_searches} open searches, {count} evaluations")

        self.workers.part = "rays"
        try:
            results = search.lockstep(brackets, evaluate, resolution=resolution,
                                      max_doublings=self.settings.max_doublings, slots=self.workers.jobs,
                                      known=known, progress=progress)
        except search.SearchError as problem:
            named = named_failures(problem, lambda key: f"{self.pin} {key[0]} ray {key[1]}", "ray searches")
            raise ContourError(f"{cell}: ray searches failed\n{named}") from None

        for key, result in results.items():
            contour, ray = rays[key]
            history = known[key] + result.history
            try:
                length = last_passing(history, resolution)
            except ContourError as problem:
                raise ContourError(f"{cell} {self.pin} {key[0]} ray {ray.name}: {problem}") from None
            setup, hold = ray.point(contour.anchor, length)
            delay = next(outcome.clock_to_q for skew, outcome in history if skew == length and outcome.passed)
            contour.points[ray.name] = Point(length, setup, hold, delay, result.evaluations + 1, resolution)
        self.halve_steps(contours)

    def halve_steps(self, contours):
        """Halve the lattice step along every ray whose point lies more than the halving tolerance
        below the limit, until it lies within, all open rays in one round. The fail one step further
        stays the confirming fail of the point."""
        cell = self.bench.spec.name
        limits = {edge: (1 + self.pushout / 100) * contour.reference for edge, contour in contours.items()}
        least = self.settings.resolution * LEAST_STEP_SHARE

        def short(edge, found):
            return not limit_check(found.clock_to_q, limits[edge], HALVING_TOLERANCE_PCT)[0]

        self.workers.part = "ray_halving"
        while True:
            open_rays = [(edge, ray) for edge, contour in contours.items() for ray in contour.rays
                         if short(edge, contour.points[ray.name])]
            if not open_rays:
                return
            too_fine = [(edge, ray) for edge, ray in open_rays
                        if contours[edge].points[ray.name].step / 2 < least * (1 - 1e-9)]
            if too_fine:
                shown = "; ".join(
                    f"{self.pin} {edge} ray {ray.name} at {contours[edge].points[ray.name].length * 1e12:.4f} ps, clock-to-Q "
                    f"{limit_check(contours[edge].points[ray.name].clock_to_q, limits[edge])[1]:.3f}% from the limit"
                    for edge, ray in too_fine)
                raise ContourError(f"{cell}: no lattice step down to {least * 1e12:g} ps brings the point within "
                                   f"{HALVING_TOLERANCE_PCT:g}% of the clock-to-Q limit: {shown}")
            requests = []
            for edge, ray in open_rays:
                found = contours[edge].points[ray.name]
                requests.append((edge, *ray.point(contours[edge].anchor, found.length + found.step / 2)))
            self.log(f"  contours: halving the step of {len(open_rays)} rays")
            captures = self.outcomes(requests)
            for (edge, ray), capture in zip(open_rays, captures):
                contour = contours[edge]
                found = contour.points[ray.name]
                step = found.step / 2
                if capture.passed:
                    length = found.length + step
                    setup, hold = ray.point(contour.anchor, length)
                    found = Point(length, setup, hold, capture.clock_to_q, found.evaluations + 1, step)
                else:
                    found = replace(found, evaluations=found.evaluations + 1, step=step)
                contour.points[ray.name] = found

    def trace_candidate(self, baseline, edges, names, margin=CANDIDATE_MARGIN):
        """Points of a candidate on the baseline's rays, from the baseline's anchors. Each ray is
        searched from a bracket of `margin` either side of the baseline's point, which the search
        doubles outward where the candidate's point lies beyond it."""
        cell = self.bench.spec.name
        resolution = self.settings.resolution
        self.searches.settle([key for edge in edges for key in self.keys(edge)])

        # Run the baseline's anchors, which must still capture
        self.workers.part = "anchors"
        captures = self.outcomes([(edge, *baseline.edges[edge].anchor) for edge in edges])
        contours, brackets, known = {}, [], {}
        for edge, capture in zip(edges, captures):
            base = baseline.edges[edge]
            if not capture.passed:
                raise ContourError(
                    f"{cell} {self.pin} {edge}: the baseline's anchor at setup {base.anchor[0] * 1e12:.2f} ps, hold "
                    f"{base.anchor[1] * 1e12:.2f} ps does not capture in the candidate ({capture.reason}), so its "
                    f"rays cannot be compared")
            reference = self.reference(edge)
            rays = [ray for ray in base.rays if ray.name in names]
            contours[edge] = EdgeContour(edge, base.anchor, capture.clock_to_q, reference, base.asymptotes, rays)
            for ray in rays:
                length = base.points[ray.name].length
                fail_end = math.ceil((length + margin) / resolution - 1e-9) * resolution
                pass_end = max(0.0, math.floor((length - margin) / resolution + 1e-9) * resolution)
                brackets.append(search.Bracket((edge, ray.name), fail_end, pass_end, reference,
                                               (1 + self.pushout / 100) * reference))
                known[(edge, ray.name)] = [(0.0, search.Outcome(True, capture.clock_to_q))]
        self.log(f"  contours: baseline anchors capture at {', '.join(f'{c.clock_to_q * 1e12:.2f}' for c in captures)}"
                 f" ps; {len(brackets)} rays")
        self.ray_searches(contours, brackets, known)
        return contours

    def run_checks(self, contours):
        """Axis rays against the asymptotes, and the knee of each data edge again at the fine step."""
        for edge, contour in contours.items():
            for axis, name in ((0, "setup_axis"), (1, "hold_axis")):
                found = (contour.points[name].setup, contour.points[name].hold)[axis]
                passed, difference = axis_check(found, contour.asymptotes[axis])
                self.checks.append({"edge": edge, "key": name, "check": f"{name} meets the asymptote",
                                    "value": difference * 1e12, "limit": AXIS_TOLERANCE * 1e12, "unit": "ps",
                                    "passed": passed})

        # Run each knee from time zero at the fine step
        knees = self.fine_knees(contours)
        for edge, capture in knees.items():
            contour = contours[edge]
            limit = (1 + self.pushout / 100) * contour.reference
            passed, difference = step_check(capture.clock_to_q, contour.knee.clock_to_q, limit)
            fine_text = f"{capture.clock_to_q * 1e12:.2f} ps" if capture.clock_to_q else "none"
            self.checks.append({"edge": edge, "key": "knee_fine_step",
                                "check": f"knee clock-to-Q at a {CHECK_STEP * 1e12:g} ps step "
                                f"({fine_text}, {capture.reason}) against the search's "
                                f"({contour.knee.clock_to_q * 1e12:.2f} ps), share of the limit "
                                f"({limit * 1e12:.2f} ps)",
                                "value": difference, "limit": CHECK_TOLERANCE_PCT, "unit": "%", "passed": passed})

            # The issue's own figure: the knee's clock-to-Q at the fine step lies at the limit
            passed, distance = limit_check(capture.clock_to_q, limit)
            self.checks.append({"edge": edge, "key": "knee_at_limit",
                                "check": f"knee clock-to-Q at a {CHECK_STEP * 1e12:g} ps step ({fine_text}) against "
                                f"the limit ({limit * 1e12:.2f} ps)",
                                "value": distance, "limit": CHECK_TOLERANCE_PCT, "unit": "%", "passed": passed})

    def fine_bench(self):
        return CellBench(self.bench.spec, self.bench.vdd, self.bench.thresholds,
                         replace(self.settings, options=replace(self.settings.options, step=CHECK_STEP)),
                         self.bench.data_slew, self.bench.relaxed_slew, self.bench.hold_slews, self.bench.state)

    def fine_runs(self, contours):
        """Evaluations of each knee from time zero at the fine step, and the judge of their raws."""
        fine = self.fine_bench()
        evaluations, order = [], []
        for edge, contour in contours.items():
            stimulus = self.stimulus(edge, contour.knee.setup, contour.knee.hold, fine)
            if stimulus is None:
                raise ContourError(f"{self.bench.spec.name} {self.pin} {edge}: the knee has no data pulse")
            name = self.searches.name("fine")
            evaluations.append(fine.evaluation(name, stimulus.waves, stimulus.loads, stimulus.stop))
            order.append((edge, name, stimulus.timing))

        def finish(raws):
            return {edge: fine.judge(raws[name], timing, None, None) for edge, name, timing in order}
        return evaluations, finish

    def fine_knees(self, contours):
        """Capture of each knee at the fine step, without a push-out judgement."""
        evaluations, finish = self.fine_runs(contours)
        self.workers.part = "checks"
        return finish(self.workers.run(evaluations))


class SelectTracer(Tracer):
    """Contours of a pin with several stored levels, such as a scan select. A run passes when the
    run of every stored level passes against that level's own reference, as a table entry takes
    the larger of the levels. Its clock-to-Q is the contour's reference, the largest of the levels'
    references, times the largest ratio of a level's clock-to-Q to its reference, so that the
    push-out limit keeps its meaning."""

    def __init__(self, members, log=print):
        first = members[0]
        super().__init__(first.bench, first.workers, first.searches, first.clock_slew, first.data_slew, log)
        self.members = members

    def reference(self, edge):
        return max(member.reference(edge) for member in self.members)

    def anchor(self, edge):
        """The anchor of every level that lies furthest out, which all levels must capture."""
        found = [member.anchor(edge) for member in self.members]
        return tuple(max(anchor[axis] for anchor in found) for axis in (0, 1))

    def combined(self, edge, captures):
        """One capture from the captures of every level in the order of the members."""
        references = [member.reference(edge) for member in self.members]
        failed = [(member, capture) for member, capture in zip(self.members, captures) if not capture.passed]
        clock_to_q = None
        if all(capture.clock_to_q is not None for capture in captures):
            ratios = [capture.clock_to_q / reference for capture, reference in zip(captures, references)]
            clock_to_q = max(references) * max(ratios)
        if failed:
            member, capture = failed[0]
            return measure.Capture(False, clock_to_q, f"{member.bench.spec.label}: {capture.reason}")
        return measure.Capture(True, clock_to_q, captures[0].reason)

    def outcomes(self, requests):
        prepared = [member.prepare(requests) for member in self.members]
        raws = self.workers.run([evaluation for evaluations, _ in prepared for evaluation in evaluations])
        found = [finish(raws) for _, finish in prepared]
        return [self.combined(edge, [captures[position] for captures in found])
                for position, (edge, _, _) in enumerate(requests)]

    def trace(self, edges=EDGES):
        for member in self.members:
            member.searches.settle([key for edge in edges for key in member.keys(edge)])

        # Run the anchors
        anchors, captures = self.run_anchors(edges)

        # Search each level's asymptotes and keep the larger
        self.log("  contours: asymptotes of every stored level")
        found = []
        for member in self.members:
            brackets = []
            for key in [key for edge in edges for key in member.keys(edge)]:
                relaxed = member.searches.entry_info(key)["relaxed"]
                brackets.append(search.Bracket(key, -relaxed, relaxed, *member.searches.limit(key, self.pushout)))
            found.append(member.searches.run_searches(brackets, self.pushout, "asymptotes"))
        contours = {}
        for edge, capture in zip(edges, captures):
            keys = [member.keys(edge) for member in self.members]
            asymptotes = tuple(max(results[member_keys[axis]].skew for results, member_keys in zip(found, keys))
                               for axis in (0, 1))
            counts = tuple(sum(results[member_keys[axis]].evaluations for results, member_keys in zip(found, keys))
                           for axis in (0, 1))
            rays = plan_rays(anchors[edge], asymptotes, self.reference(edge), self.settings.resolution)
            contours[edge] = EdgeContour(edge, anchors[edge], capture.clock_to_q, self.reference(edge), asymptotes,
                                         rays, asymptote_evaluations=counts)
            self.log(f"  contours: {self.pin} {edge} asymptotes setup {asymptotes[0] * 1e12:.2f} ps, hold "
                     f"{asymptotes[1] * 1e12:.2f} ps, reference {self.reference(edge) * 1e12:.2f} ps")
        self.search_rays(contours)
        self.run_checks(contours)
        return contours

    def fine_knees(self, contours):
        """Each level's knee run at the fine step, combined as the search's runs are."""
        prepared = [member.fine_runs(contours) for member in self.members]
        self.workers.part = "checks"
        raws = self.workers.run([evaluation for evaluations, _ in prepared for evaluation in evaluations])
        found = [finish(raws) for _, finish in prepared]
        return {edge: self.combined(edge, [captures[edge] for captures in found]) for edge in contours}

    def trace_candidate(self, baseline, edges, names, margin=CANDIDATE_MARGIN):
        raise ContourError(f"{self.bench.spec.name} {self.pin}: a comparison of a pin with several stored levels "
                           f"is not built")


def middle(index):
    """Middle of an index; the lower of the two middles of an even one."""
    return float(index[(len(index) - 1) // 2])


def trace_cell(kit, corner, cell, settings, run, jobs, log=print, pin=None):
    """Contours of both edges of one data pin of a cell (its first by default), with their checks
    and cost."""
    from .characterise import data_pin_grids, view_bench

    header = kits.read_liberty_header(corner.liberty)
    if cell not in kit.cells:
        raise ContourError(f"{kit.path}: kit {kit.name} has no bench cell {cell!r}")
    spec = CellSpec.from_kit(cell, kit.cell_roles(cell))
    pin = pin or spec.data
    extracted = run.out / "extracted" / f"{cell}.spice"
    if not extracted.is_file():
        raise ContourError(f"extracted netlist {extracted} is missing; "
                           f"run `signoff extract signoff/{kit.signoff_kit}.toml {cell}` first")
    decks.subckt_ports(extracted, cell)
    netlist = run.folder / "netlists" / kit.name / f"{cell}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(extracted, netlist)

    # Build the bench as the tables do
    grids = kits.read_kit_grids(corner.liberty, cell)
    grid = data_pin_grids(corner.liberty, spec)[pin]
    thresholds = measure.Thresholds.from_header(header.thresholds, header.slew_derate)
    state = decks.state_nodes(netlist, cell, list(spec.outputs))
    bench = CellBench(spec, corner.vdd, thresholds, settings, float(grids["delay"][0][0]),
                      float(grid[1][0]), grid[1], state)
    folder = run.work("contours", kit.name, corner.name, cell if pin == spec.data else f"{cell}.{pin}")
    circuit = decks.circuit(kit, corner, cell, netlist, folder, spec.inputs, list(spec.outputs), settings.options,
                            f"AtTempContours contours of {cell} at {corner.name}, run {run.id}",
                            source=extracted, state=state)
    clock_slew, data_slew = middle(grid[0]), middle(grid[1])
    load = float(grids["delay"][1][0])

    started = clock.monotonic()
    with Workers(folder, jobs, circuit, kit.spiceinit(), settings, log) as workers:
        # Take the clock-to-Q estimate from one run at the clock slew and load
        characteriser = Characteriser(bench, workers, grids["delay"], log)
        workers.part = "estimate"
        delays = characteriser.simulate_delay_points([(clock_slew, load)])[(clock_slew, load)]
        estimate = max(value for (output, name), value in delays.items() if name.startswith("cell_"))
        tracers = []
        for view in spec.views(pin):
            searches = ContourSearch(view_bench(bench, view, grid), workers, {clock_slew: estimate}, load, log,
                                     characteriser.name)
            tracers.append(Tracer(searches.bench, workers, searches, clock_slew, data_slew, log))
        tracer = tracers[0] if len(tracers) == 1 else SelectTracer(tracers, log)
        edges = tracer.trace()
    contour = Contour(kit.name, corner.name, cell, settings.pushout_pct, settings.resolution, clock_slew, data_slew,
                      load, estimate, edges, pin)
    cost = {"transients": workers.transients, "worker_seconds": workers.worker_seconds, "jobs": workers.jobs,
            "wall_seconds": clock.monotonic() - started,
            "restarts": sum(member.searches.restarts for member in tracers), "parts": workers.parts}
    return contour, tracer.checks, cost


# Files

def fixed(value, digits=6):
    return "inf" if value == math.inf else f"{value:.{digits}f}"


def contour_csv(contour):
    rows = []
    for edge, part in contour.edges.items():
        reference = fixed(part.reference * 1e12)
        step = fixed(contour.resolution * 1e12)
        rows.append([edge, "anchor", "0", "0", "0", "0", "0", step, fixed(part.anchor[0] * 1e12),
                     fixed(part.anchor[1] * 1e12), fixed(part.anchor_clock_to_q * 1e12), reference, "1"])
        rows.append([edge, "setup_asymptote", "0", "0", "0", "0", "0", step, fixed(part.asymptotes[0] * 1e12), "inf",
                     "0", reference, str(part.asymptote_evaluations[0])])
        rows.append([edge, "hold_asymptote", "0", "0", "0", "0", "0", step, "inf", fixed(part.asymptotes[1] * 1e12),
                     "0", reference, str(part.asymptote_evaluations[1])])
        for ray in part.rays:
            found = part.points[ray.name]
            rows.append([edge, ray.name, repr(ray.direction[0]), repr(ray.direction[1]), fixed(ray.near * 1e12),
                         fixed(ray.far * 1e12), fixed(found.length * 1e12, 8), fixed(found.step * 1e12, 8),
                         fixed(found.setup * 1e12), fixed(found.hold * 1e12), fixed(found.clock_to_q * 1e12),
                         reference, str(found.evaluations)])
    meta = {"format": FORMAT, "kit": contour.kit, "corner": contour.corner, "cell": contour.cell, "pin": contour.pin,
            "pushout_pct": f"{contour.pushout_pct:g}", "resolution_ps": f"{contour.resolution * 1e12:g}",
            "clock_slew_ps": fixed(contour.clock_slew * 1e12), "data_slew_ps": fixed(contour.data_slew * 1e12),
            "load_ff": fixed(contour.load * 1e15), "estimate_ps": fixed(contour.estimate * 1e12),
            "rows": str(len(rows))}
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    for key in META_KEYS:
        writer.writerow([key, meta[key]])
    writer.writerow([])
    writer.writerow(COLUMNS)
    writer.writerows(rows)
    return text.getvalue()


def read_contour(path):
    """A contour file, refused unless its header, every ray of both data edges and its row count
    are all there and readable."""
    path = Path(path)
    try:
        lines = list(csv.reader(io.StringIO(path.read_text())))
    except OSError as problem:
        raise ContourError(f"contour {path} cannot be read ({problem.strerror})") from None
    except (UnicodeDecodeError, csv.Error) as problem:
        raise ContourError(f"contour {path} is not CSV text ({problem})") from None

    # Read the header
    meta = {}
    for position, key in enumerate(META_KEYS):
        if position >= len(lines) or len(lines[position]) != 2 or lines[position][0] != key:
            found = lines[position] if position < len(lines) else "the end of the file"
            raise ContourError(f"{path}:{position + 1}: expected the header row {key!r}, found {found!r}")
        meta[key] = lines[position][1]
    if meta["format"] != FORMAT:
        raise ContourError(f"{path}: format {meta['format']!r}, expected {FORMAT!r}")
    start = len(META_KEYS)
    if lines[start:start + 2] != [[], list(COLUMNS)]:
        raise ContourError(f"{path}:{start + 1}: expected a blank row and the columns {','.join(COLUMNS)}")
    try:
        count = int(meta["rows"])
        values = {key: float(meta[key]) for key in META_KEYS[5:11]}
    except ValueError as problem:
        raise ContourError(f"{path}: header value is not a number ({problem})") from None

    # Read the rows
    rows = lines[start + 2:]
    if len(rows) != count:
        raise ContourError(f"{path}: {len(rows)} rows, expected {count}; the file is truncated or has extra rows")
    contour = Contour(meta["kit"], meta["corner"], meta["cell"], values["pushout_pct"], values["resolution_ps"] * 1e-12,
                      values["clock_slew_ps"] * 1e-12, values["data_slew_ps"] * 1e-12, values["load_ff"] * 1e-15,
                      values["estimate_ps"] * 1e-12, pin=meta["pin"])
    pin = meta["pin"]
    by_edge = {}
    for line_number, row in enumerate(rows, start + 3):
        if len(row) != len(COLUMNS):
            raise ContourError(f"{path}:{line_number}: {len(row)} fields, expected {len(COLUMNS)}")
        edge, name = row[0], row[1]
        if edge not in EDGES or name not in (*SPECIAL_ROWS, *ray_names()):
            raise ContourError(f"{path}:{line_number}: edge {edge!r} and ray {name!r}, expected a data edge and a ray")
        try:
            fields = [float(value) for value in row[2:12]]
            evaluations = int(row[12])
        except ValueError as problem:
            raise ContourError(f"{path}:{line_number}: {problem}") from None
        if any(math.isnan(value) for value in fields) or evaluations < 0:
            raise ContourError(f"{path}:{line_number}: a value is not a number or a count is negative")
        if name in by_edge.setdefault(edge, {}):
            raise ContourError(f"{path}:{line_number}: ray {name} of {pin} {edge} is given twice")
        by_edge[edge][name] = (fields, evaluations)

    # Check that both data edges are whole
    for edge in EDGES:
        missing = [name for name in (*SPECIAL_ROWS, *ray_names()) if name not in by_edge.get(edge, {})]
        if missing:
            raise ContourError(f"{path}: {pin} {edge} has no {', '.join(missing)}")
        rows_of = by_edge[edge]
        anchor = (rows_of["anchor"][0][6] * 1e-12, rows_of["anchor"][0][7] * 1e-12)
        part = EdgeContour(edge, anchor, rows_of["anchor"][0][8] * 1e-12, rows_of["anchor"][0][9] * 1e-12,
                           (rows_of["setup_asymptote"][0][6] * 1e-12, rows_of["hold_asymptote"][0][7] * 1e-12), [],
                           asymptote_evaluations=(rows_of["setup_asymptote"][1], rows_of["hold_asymptote"][1]))
        for name in ray_names():
            (setup_direction, hold_direction, near, far, length, step, setup, hold, delay, _), evaluations = \
                rows_of[name]
            if not math.isclose(math.hypot(setup_direction, hold_direction), 1.0, rel_tol=1e-9):
                raise ContourError(f"{path}: ray {name} of {pin} {edge} has direction ({setup_direction}, "
                                   f"{hold_direction}), expected a unit vector")
            if not 0 <= length < far:
                raise ContourError(f"{path}: ray {name} of {pin} {edge} has length {length} ps, expected 0 up to its "
                                   f"far end {far} ps")
            if not 0 < step <= values["resolution_ps"]:
                raise ContourError(f"{path}: ray {name} of {pin} {edge} has step {step} ps, expected above 0 and at "
                                   f"most the lattice of {values['resolution_ps']:g} ps")
            part.rays.append(Ray(name, (setup_direction, hold_direction), near * 1e-12, far * 1e-12))
            part.points[name] = Point(length * 1e-12, setup * 1e-12, hold * 1e-12, delay * 1e-12, evaluations,
                                      step * 1e-12)
        contour.edges[edge] = part
    return contour


def draw(contour, path):
    """Both data edges with their asymptotes and knees."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 6))
    colours = {"rise": "tab:blue", "fall": "tab:red"}
    reach = max(part.reference for part in contour.edges.values())
    low_setup = min(part.asymptotes[0] for part in contour.edges.values()) - 0.2 * reach
    low_hold = min(part.asymptotes[1] for part in contour.edges.values()) - 0.2 * reach
    high_setup = max(part.asymptotes[0] for part in contour.edges.values()) + 1.2 * reach
    high_hold = max(part.asymptotes[1] for part in contour.edges.values()) + 1.2 * reach
    for edge, part in contour.edges.items():
        colour = colours[edge]
        setups = [part.points[name].setup * 1e12 for name in ray_names()]
        holds = [part.points[name].hold * 1e12 for name in ray_names()]
        pin = contour.pin
        axes.plot(setups, holds, "o-", color=colour, markersize=3, label=f"{pin} {edge} contour")
        axes.axvline(part.asymptotes[0] * 1e12, color=colour, linestyle="--", linewidth=0.8,
                     label=f"{pin} {edge} asymptotes (hold: {pin} {hold_edge(edge)}s after the clock)")
        axes.axhline(part.asymptotes[1] * 1e12, color=colour, linestyle="--", linewidth=0.8)
        axes.plot([part.knee.setup * 1e12], [part.knee.hold * 1e12], "*", color=colour, markersize=12,
                  label=f"{contour.pin} {edge} knee, {part.knee_distance * 1e12:.1f} ps from the corner")
    axes.set_xlim(low_setup * 1e12, high_setup * 1e12)
    axes.set_ylim(low_hold * 1e12, high_hold * 1e12)
    axes.set_xlabel("setup skew (ps)")
    axes.set_ylabel("hold skew (ps)")
    references = ", ".join(f"{contour.pin} {edge} {part.reference * 1e12:.1f} ps" for edge, part in contour.edges.items())
    axes.set_title(f"{contour.cell} {contour.pin} at {contour.corner}\n{contour.pushout_pct:g}% clock-to-Q push-out over the "
                   f"reference ({references})\nclock {contour.clock_slew * 1e12:.1f} ps, data "
                   f"{contour.data_slew * 1e12:.1f} ps, load {contour.load * 1e15:.2f} fF", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def constraint_names(edge):
    """Liberty tables that a contour of a data edge meets: the setup of the arriving edge and the
    hold of the leaving one."""
    return f"{edge}_constraint", f"{hold_edge(edge)}_constraint"


def markdown(contour, checks, cost, run_name):
    pin = contour.pin
    lines = [f"# Contours of {contour.cell} {pin} at {contour.corner}", ""]
    lines.append(f"Run {run_name}. Criterion: clock-to-Q pushed out {contour.pushout_pct:g}% over the reference. "
                 f"Clock slew {contour.clock_slew * 1e12:.1f} ps, data slew {contour.data_slew * 1e12:.1f} ps, load "
                 f"{contour.load * 1e15:.2f} fF, clock-to-Q estimate {contour.estimate * 1e12:.2f} ps, search lattice "
                 f"{contour.resolution * 1e12:g} ps, halved along a ray until its point lies within "
                 f"{HALVING_TOLERANCE_PCT:g}% of the limit.")
    lines += ["", f"A contour is named by the {pin} edge that arrives before the clock. Its setup side is the setup "
                  "of that edge, and its hold side is the hold of the opposite edge, with which the pin leaves "
                  "after the clock.", "",
              f"| {pin} arrives | setup table | {pin} leaves | hold table | reference ps | anchor setup ps | anchor hold ps "
              "| setup asymptote ps | hold asymptote ps | knee setup ps | knee hold ps | knee distance ps | "
              "evaluations |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for edge, part in contour.edges.items():
        evaluations = sum(point.evaluations for point in part.points.values())
        setup_table, hold_table = constraint_names(edge)
        lines.append(f"| {edge} | {setup_table} | {hold_edge(edge)} | {hold_table} | {part.reference * 1e12:.2f} | "
                     f"{part.anchor[0] * 1e12:.2f} | {part.anchor[1] * 1e12:.2f} | {part.asymptotes[0] * 1e12:.2f} | "
                     f"{part.asymptotes[1] * 1e12:.2f} | {part.knee.setup * 1e12:.2f} | {part.knee.hold * 1e12:.2f} | "
                     f"{part.knee_distance * 1e12:.2f} | {evaluations} |")
    lines += ["", "## Points", "",
              f"| {pin} arrives | ray | length ps | step ps | setup ps | hold ps ({pin} leaves) | clock-to-Q ps | below the "
              "limit % | evaluations |",
              "|---|---|---|---|---|---|---|---|---|"]
    for edge, part in contour.edges.items():
        limit = (1 + contour.pushout_pct / 100) * part.reference
        for name in ray_names():
            point = part.points[name]
            lines.append(f"| {edge} | {name} | {point.length * 1e12:.4f} | {point.step * 1e12:g} | "
                         f"{point.setup * 1e12:.3f} | {point.hold * 1e12:.3f} ({hold_edge(edge)}) | "
                         f"{point.clock_to_q * 1e12:.2f} | {(limit - point.clock_to_q) / limit * 100:.3f} | "
                         f"{point.evaluations} |")
    lines += ["", "## Checks", "", f"| {pin} arrives | check | value | limit | verdict |", "|---|---|---|---|---|"]
    for row in checks:
        lines.append(f"| {row['edge']} | {row['check']} | {row['value']:.3f} {row['unit']} | {row['limit']:g} "
                     f"{row['unit']} | {'pass' if row['passed'] else 'FAIL'} |")
    lines += ["", "## Cost", "",
              f"{cost['transients']} transients ({cost['restarts']} started from a stored state), "
              f"{cost['worker_seconds']:.1f} worker seconds on {cost['jobs']} workers, "
              f"{cost['wall_seconds']:.1f} s wall time.", "",
              "| part | transients | worker seconds |", "|---|---|---|"]
    for part, figures in cost["parts"].items():
        lines.append(f"| {part} | {figures['transients']} | {figures['worker_seconds']:.1f} |")
    return "\n".join(lines) + "\n"


def write_contour(folder, contour, checks, cost, run_name, stem=None):
    folder = Path(folder) / contour.kit / contour.corner
    folder.mkdir(parents=True, exist_ok=True)
    stem = stem or contour.cell
    (folder / f"{stem}.csv").write_text(contour_csv(contour))
    draw(contour, folder / f"{stem}.png")
    (folder / f"{stem}.md").write_text(markdown(contour, checks, cost, run_name))
    summary = {"misses": [{"key": miss_key(contour, row), "value": row["value"], "limit": row["limit"],
                           "unit": row["unit"]} for row in checks if not row["passed"]],
               "cost": {key: value for key, value in cost.items() if key != "parts"},
               "parts": cost["parts"]}
    (folder / f"{stem}.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")

    # Read the written file back, so that what was written is what a candidate will read
    again = read_contour(folder / f"{stem}.csv")
    if contour_csv(again) != contour_csv(contour):
        raise ContourError(f"{folder / stem}.csv does not read back as written")
    return folder / f"{stem}.md"
