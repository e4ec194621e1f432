"""Lock-step search tests."""

import math
from dataclasses import dataclass
from typing import Callable

import pytest

from attempcontours.search import (
    FLOOR_SHARE,
    Bracket,
    Outcome,
    SearchError,
    halvings,
    lockstep,
    settle_references,
)
from attempcontours.search import _Search

PS = 1e-12
NS = 1e-9
RESOLUTION = 0.25 * PS
SPARE = 2

REFERENCE = 80 * PS
LIMIT = 1.02 * REFERENCE
MARGIN = LIMIT - REFERENCE
LATE = 4 * REFERENCE
TAU = 30 * PS


def exponential(tau=TAU):
    # Cap the exponent, since fails that far out report LATE anyway.
    return lambda distance: math.exp(min(-distance / tau, 50.0))


def nearly_linear(span=4 * NS):
    return lambda distance: 1 - distance / span


def rising(tau=TAU):
    return lambda distance: 0.5 + 0.4 * distance / (distance + tau)


def dipping(tau=TAU):
    return lambda distance: 1.5 * math.exp(-distance / tau) - 0.5


def flattening(span=200 * PS):
    return lambda distance: max(1 - distance / span, 0.0)


@dataclass
class Curve:
    """Clock-to-Q of one search: REFERENCE + MARGIN * shape(distance past the boundary into the pass side).

    A skew passes at or past the boundary, where the push-out is at most the margin. A fail
    reports the curve's clock-to-Q up to `late`, only `late` when `saturated`, or None when
    `late` is None (no capture).
    """

    boundary: float
    direction: int = 1
    shape: Callable[[float], float] = exponential()
    late: float | None = LATE
    saturated: bool = False

    def outcome(self, skew):
        distance = self.direction * (skew - self.boundary)
        if distance >= 0:
            return Outcome(True, REFERENCE + MARGIN * self.shape(distance))
        if self.late is None:
            return Outcome(False, None)
        if self.saturated:
            return Outcome(False, self.late)
        return Outcome(False, min(REFERENCE + MARGIN * self.shape(distance), self.late))

    def least_passing(self):
        return self.direction * math.ceil(self.direction * self.boundary / RESOLUTION) * RESOLUTION


class FakeBench:
    """Outcomes from known push-out curves, logging every evaluate() call."""

    def __init__(self, curves):
        self.curves = curves
        self.calls = []

    def __call__(self, requests):
        self.calls.append(list(requests))
        return [self.curves[key].outcome(skew) for key, skew in requests]

    def skews(self, key):
        return [skew for call in self.calls for name, skew in call if name == key]


def interpolating(key, fail_end, pass_end):
    return Bracket(key, fail_end, pass_end, reference=REFERENCE, limit=LIMIT)


def steps(fail_end, pass_end):
    return round(abs(pass_end - fail_end) / RESOLUTION)


def passing(result):
    return [skew for skew, outcome in result.history if outcome.passed]


def check_converged(result, curve):
    position = result.skew / RESOLUTION
    assert position == pytest.approx(round(position), abs=1e-6), f"{result.key}: {result.skew} is off the lattice"
    assert result.skew == pytest.approx(curve.least_passing(), abs=1e-6 * RESOLUTION), (
        f"{result.key}: result {result.skew / PS:.4f} ps, boundary {curve.boundary / PS:.4f} ps"
    )
    assert result.skew - result.fail_skew == pytest.approx(curve.direction * RESOLUTION, abs=1e-6 * RESOLUTION)
    outcomes = dict(result.history)
    assert result.skew in outcomes and outcomes[result.skew].passed, f"{result.key}: result skew never passed"
    assert result.fail_skew in outcomes and not outcomes[result.fail_skew].passed, (
        f"{result.key}: fail skew never failed"
    )


@pytest.mark.parametrize(
    "ends, boundary, direction, first_call",
    [
        ((0.1 * PS, 2000.1 * PS), 731.37 * PS, 1, [0.0, 2000.25 * PS]),
        ((1000.1 * PS, -999.9 * PS), -312.81 * PS, -1, [1000.25 * PS, -1000.0 * PS]),
    ],
    ids=["pass_above", "pass_below"],
)
def test_straddling_bracket_converges(ends, boundary, direction, first_call):
    curve = Curve(boundary, direction)
    bench = FakeBench({"edge": curve})
    result = lockstep([interpolating("edge", *ends)], bench)["edge"]
    print(f"boundary {boundary / PS:.2f} ps found at {result.skew / PS:.2f} ps, fail at "
          f"{result.fail_skew / PS:.2f} ps, {result.evaluations} evaluations")
    check_converged(result, curve)

    # Check ends rounded outward
    assert [skew for _, skew in bench.calls[0]] == pytest.approx(first_call, abs=1e-6 * RESOLUTION)


def test_halvings_follow_width():
    assert [halvings(width) for width in (1, 2, 3, 4, 5)] == [0, 1, 2, 2, 3]

    # Count the evaluations of a halving search
    for width, expected in ((2 * NS, 13), (16 * NS, 16)):
        curve = Curve(0.3 * width + 0.01 * PS)
        result = lockstep([Bracket("wide", 0.0, width)], FakeBench({"wide": curve}))["wide"]
        print(f"{width / NS:.0f} ns bracket: {result.evaluations - 2} halvings")
        check_converged(result, curve)
        assert halvings(steps(0.0, width)) == expected
        assert result.evaluations == 2 + expected


CURVES = {
    "exponential": dict(shape=exponential()),
    "nearly_linear": dict(shape=nearly_linear()),
    "wrong_way": dict(shape=rising(), late=None),
    "no_capture": dict(shape=exponential(), late=None),
    "saturated": dict(shape=exponential(), saturated=True),
    "saturated_linear": dict(shape=nearly_linear(), saturated=True),
}
BOUNDARIES = [3.1 * PS, 100.1 * PS, 731.37 * PS, 1234.56 * PS, 1999.9 * PS]


def bound_runs(name, slots):
    """(result, curve, width in steps) for each boundary of CURVES[name] in a 2 ns bracket, both directions."""
    runs = []
    for boundary in BOUNDARIES:
        for direction, ends in ((1, (0.0, 2 * NS)), (-1, (2 * NS, 0.0))):
            curve = Curve(boundary if direction > 0 else 2 * NS - boundary, direction, **CURVES[name])
            result = lockstep([interpolating(name, *ends)], FakeBench({name: curve}), slots=slots)[name]
            runs.append((result, curve, steps(*ends)))
    return runs


@pytest.mark.parametrize("name", list(CURVES))
def test_interpolation_keeps_the_halving_bound(name):
    runs = bound_runs(name, slots=1)
    spent = [result.evaluations - 2 for result, _, _ in runs]
    bound = halvings(runs[0][2])
    print(f"{name}: {spent} evaluations after the ends, halving takes {bound}")
    for result, curve, width in runs:
        check_converged(result, curve)
        assert result.evaluations - 2 <= halvings(width) + SPARE, f"{result.key}: {result.history}"
    if name == "exponential":
        assert max(spent) < bound


@pytest.mark.parametrize("name", list(CURVES))
def test_two_slots_keep_the_halving_bound(name):
    # Two slots a round must not take more rounds than the one-slot promise allows.
    runs = bound_runs(name, slots=2)
    rounds = [result.rounds - 1 for result, _, _ in runs]
    print(f"{name}: {rounds} rounds after the ends with two slots, halving takes {halvings(runs[0][2])}")
    for result, curve, width in runs:
        check_converged(result, curve)
        assert result.rounds - 1 <= halvings(width) + SPARE, (
            f"{result.key}: boundary {curve.boundary / PS:.2f} ps, direction {curve.direction}, "
            f"{result.rounds - 1} rounds after the ends"
        )


@pytest.mark.parametrize("shape", [dipping(), flattening()], ids=["below_reference", "at_reference"])
def test_passes_at_or_below_the_reference(shape):
    curve = Curve(731.37 * PS, shape=shape)
    result = lockstep([interpolating("settled", 0.0, 2 * NS)], FakeBench({"settled": curve}))["settled"]
    lowest = min(outcome.clock_to_q for _, outcome in result.history if outcome.passed)
    print(f"lowest passing clock-to-Q {lowest / PS:.3f} ps against reference {REFERENCE / PS:.3f} ps, "
          f"result {result.skew / PS:.2f} ps after {result.evaluations} evaluations")
    assert lowest <= REFERENCE
    check_converged(result, curve)
    assert result.evaluations - 2 <= halvings(steps(0.0, 2 * NS)) + SPARE


@pytest.mark.parametrize("share, interpolates", [(1.01, True), (0.99, False)], ids=["above", "below"])
def test_floor_just_past_the_limit(share, interpolates):
    # A pass pushed out by just over or just under the floor, and a late fail
    floor = FLOOR_SHARE * MARGIN
    known = [(0.0, Outcome(False, LATE)), (40 * PS, Outcome(True, REFERENCE + share * floor))]
    search = _Search(interpolating("edge", 0.0, 40 * PS), RESOLUTION, 4, known)
    search.advance()
    guess = search.guess()
    print(f"passes at {share:.2f} of the floor: guess {guess}")
    assert (guess is not None) == interpolates
    if interpolates:
        assert search.requests(1) == [math.ceil(guess - 1e-9)]
    else:
        assert search.requests(1) == [80]


def test_four_doublings_on_the_pass_side():
    # Both ends fail; the bracket grows to (15 ns, 31 ns) after four doublings.
    curve = Curve(30.5 * NS + 0.01 * PS)
    result = lockstep([interpolating("late", 0.0, 1 * NS)], FakeBench({"late": curve}))["late"]
    print(f"rescued after four doublings at {result.skew / NS:.6f} ns in {result.evaluations} evaluations")
    check_converged(result, curve)
    assert result.evaluations <= 2 + 4 + halvings(steps(15 * NS, 31 * NS)) + SPARE


def test_fifth_doubling_on_the_pass_side_raises():
    bench = FakeBench({"late": Curve(31.5 * NS)})
    with pytest.raises(SearchError) as caught:
        lockstep([interpolating("late", 0.0, 1 * NS)], bench)
    message = str(caught.value)
    print(message)
    assert "'late'" in message
    assert "fail end 15000.000 ps fail" in message
    assert "pass end 31000.000 ps fail" in message
    assert caught.value.failures["late"].key == "late"


def test_four_doublings_on_the_fail_side():
    # Both ends pass; the bracket grows to (-30 ns, -14 ns) after four doublings.
    curve = Curve(-29.5 * NS + 0.01 * PS)
    result = lockstep([interpolating("early", 0.0, 1 * NS)], FakeBench({"early": curve}))["early"]
    print(f"rescued after four doublings at {result.skew / NS:.6f} ns in {result.evaluations} evaluations")
    check_converged(result, curve)
    assert result.evaluations <= 2 + 4 + halvings(steps(-30 * NS, -14 * NS)) + SPARE


def test_fifth_doubling_on_the_fail_side_raises():
    bench = FakeBench({"early": Curve(-31 * NS)})
    with pytest.raises(SearchError) as caught:
        lockstep([interpolating("early", 0.0, 1 * NS)], bench)
    message = str(caught.value)
    print(message)
    assert "'early'" in message
    assert "fail end -30000.000 ps pass" in message
    assert "pass end -14000.000 ps pass" in message
    assert caught.value.failures["early"].key == "early"


def test_inverted_ends_raise():
    # Fail end passes while the pass end fails, so the boundary runs the other way.
    bench = FakeBench({"inverted": Curve(500 * PS, -1)})
    with pytest.raises(SearchError, match="ends inverted") as caught:
        lockstep([interpolating("inverted", 0.0, 1 * NS)], bench)
    print(caught.value)


@pytest.mark.parametrize("order", [(100.1 * PS, 300.1 * PS), (300.1 * PS, 100.1 * PS)])
def test_two_searches_keep_their_own_boundary(order):
    first, second = order
    curves = {"first": Curve(first, 1), "second": Curve(second, -1)}
    results = lockstep([interpolating("first", -1 * NS, 1 * NS), interpolating("second", 1 * NS, -1 * NS)],
                       FakeBench(curves))
    print(f"boundaries {first / PS:.1f} and {second / PS:.1f} ps found as "
          f"{results['first'].skew / PS:.2f} and {results['second'].skew / PS:.2f} ps")
    for key, curve in curves.items():
        check_converged(results[key], curve)


@pytest.mark.parametrize("direction", [1, -1])
def test_least_passing_skew_amid_larger_passes(direction):
    # Both ends pass, so larger passing skews are logged before the least one.
    curve = Curve(-0.4 * NS * direction + 0.01 * PS, direction)
    result = lockstep([interpolating("relaxed", 0.0, direction * 1 * NS)], FakeBench({"relaxed": curve}))["relaxed"]
    print(f"passes in order {[round(skew / PS, 2) for skew in passing(result)]} ps, result {result.skew / PS:.2f} ps")

    # Compare along the direction
    passes = [direction * skew for skew in passing(result)]
    assert passes[0] > direction * result.skew
    assert passes.index(min(passes)) > 0, "least passing skew should not be the first pass"
    assert direction * result.skew == pytest.approx(min(passes), abs=1e-6 * RESOLUTION)
    check_converged(result, curve)


def test_one_evaluate_call_per_round():
    curves = {"narrow": Curve(40.1 * PS), "wide": Curve(3300.1 * PS), "down": Curve(-70.1 * PS, -1)}
    bench = FakeBench(curves)
    rounds = []
    results = lockstep(
        [interpolating("narrow", 0.0, 100 * PS), interpolating("wide", 0.0, 8 * NS),
         interpolating("down", 0.0, -200 * PS)],
        bench,
        progress=lambda number, open_searches, evaluations: rounds.append((number, open_searches, evaluations)),
    )
    print(f"{len(bench.calls)} evaluate calls, progress {rounds[:3]} ...")
    assert len(bench.calls) == max(result.rounds for result in results.values())
    assert [number for number, _, _ in rounds] == list(range(1, len(bench.calls) + 1))
    assert rounds[0] == (1, 3, 6)
    for (number, open_searches, evaluations), call in zip(rounds, bench.calls):
        assert evaluations == len(call)
        assert open_searches == len({key for key, _ in call}), f"round {number} left a search out"
    for key, curve in curves.items():
        check_converged(results[key], curve)


def test_slots_change_rounds_not_results():
    curves = {
        "setup": Curve(731.37 * PS),
        "hold": Curve(-312.81 * PS, -1),
        "slow": Curve(1234.56 * PS, shape=exponential(200 * PS)),
        "lost": Curve(-1555.55 * PS, -1, late=None),
        "plain": Curve(-4321.01 * PS, -1),
    }
    brackets = [interpolating("setup", 0.0, 2 * NS), interpolating("hold", 1 * NS, -1 * NS),
                interpolating("slow", -2 * NS, 2 * NS), interpolating("lost", 0.0, -2 * NS),
                Bracket("plain", 0.0, -8 * NS)]
    found, rounds = {}, {}
    for slots in (1, 2, 8):
        bench = FakeBench(curves)
        results = lockstep(brackets, bench, slots=slots)
        found[slots] = {key: (result.skew, result.fail_skew) for key, result in results.items()}
        rounds[slots] = len(bench.calls)
        for key, curve in curves.items():
            check_converged(results[key], curve)
    print(f"rounds by slots {rounds}")
    assert found[1] == found[2] == found[8]
    assert rounds[8] < rounds[1]
    assert rounds[2] <= rounds[1]


def test_known_outcomes_are_not_evaluated_again():
    curve = Curve(731.37 * PS)
    inside = 1000 * PS
    known = {"setup": [(skew, curve.outcome(skew)) for skew in (0.0, 2 * NS, inside)]}
    bench = FakeBench({"setup": curve})
    result = lockstep([interpolating("setup", 0.0, 2 * NS)], bench, known=known)["setup"]
    evaluated = bench.skews("setup")
    print(f"{len(evaluated)} evaluations with three known, result {result.skew / PS:.2f} ps")
    check_converged(result, curve)
    for skew, _ in known["setup"]:
        assert all(abs(skew - other) > 1e-6 * RESOLUTION for other in evaluated), f"{skew / PS} ps run again"
    assert len(bench.calls[0]) == 1
    assert result.evaluations == len(evaluated)


def test_known_skew_off_the_lattice_fails():
    curve = Curve(731.37 * PS)
    known = {"setup": [(0.0, curve.outcome(0.0)), (1000.1 * PS, curve.outcome(1000.1 * PS))]}
    bench = FakeBench({"setup": curve})
    with pytest.raises(SearchError, match="lattice") as caught:
        lockstep([interpolating("setup", 0.0, 2 * NS)], bench, known=known)
    print(caught.value)
    assert bench.calls == []


@pytest.mark.parametrize(
    "garble",
    [
        lambda outcomes: outcomes[:-1],
        lambda outcomes: outcomes + [Outcome(True, REFERENCE)],
        lambda outcomes: [outcome.passed for outcome in outcomes],
        lambda outcomes: None,
        lambda outcomes: [Outcome(True, None) for _ in outcomes],
        lambda outcomes: [Outcome(outcome.passed, math.nan) for outcome in outcomes],
        lambda outcomes: [Outcome(outcome.passed, -REFERENCE) for outcome in outcomes],
        lambda outcomes: [Outcome(outcome.passed, "80e-12") for outcome in outcomes],
    ],
    ids=["short", "long", "booleans", "none", "pass_without_delay", "nan_delay", "negative_delay", "text_delay"],
)
def test_garbled_evaluate_fails(garble):
    bench = FakeBench({"setup": Curve(100.1 * PS)})
    with pytest.raises(SearchError, match="round 1") as caught:
        lockstep([interpolating("setup", 0.0, 1 * NS)], lambda requests: garble(bench(requests)))
    print(caught.value)


@pytest.mark.parametrize(
    "arguments",
    [
        (math.nan, 1 * NS),
        (0.0, math.inf),
        (1 * NS, 1 * NS),
        (0.0, "1e-9"),
        (0.0, 1 * NS, REFERENCE, None),
        (0.0, 1 * NS, REFERENCE, REFERENCE),
        (0.0, 1 * NS, 0.0, LIMIT),
    ],
    ids=["nan", "infinite", "equal", "text", "reference_alone", "limit_at_reference", "zero_reference"],
)
def test_garbled_bracket_fails(arguments):
    with pytest.raises(SearchError) as caught:
        Bracket("setup", *arguments)
    print(caught.value)


@pytest.mark.parametrize("slots", [0, 1.5, True])
def test_garbled_slots_fail(slots):
    bench = FakeBench({"setup": Curve(100.1 * PS)})
    with pytest.raises(SearchError, match="slots") as caught:
        lockstep([interpolating("setup", 0.0, 1 * NS)], bench, slots=slots)
    print(caught.value)
    assert bench.calls == []


def test_duplicate_key_fails():
    bench = FakeBench({"setup": Curve(100.1 * PS)})
    with pytest.raises(SearchError, match="twice") as caught:
        lockstep([interpolating("setup", 0.0, 1 * NS), interpolating("setup", 0.0, 2 * NS)], bench)
    print(caught.value)


class FakeDelays:
    """Clock-to-Q delay as a step function of skew, logging every measure() call."""

    def __init__(self, steps):
        # key -> list of (skew, delay) from least relaxed; the last step at or below the skew applies
        self.steps = steps
        self.calls = []

    def delay(self, key, skew, direction):
        value = None
        for start, delay in self.steps[key]:
            if direction * (skew - start) >= 0:
                value = delay
        return value

    def measure(self, requests, directions):
        self.calls.append(list(requests))
        return [self.delay(key, skew, directions[key]) for key, skew in requests]


def settle(steps, items):
    delays = FakeDelays(steps)
    directions = {key: item[2] for key, item in items.items()}
    references = settle_references(items, lambda requests: delays.measure(requests, directions))
    return references, delays


def test_reference_just_under_one_percent_is_accepted():
    steps = {"ck": [(-10 * NS, 100 * PS), (1.5 * NS, 100.99 * PS)]}
    references, delays = settle(steps, {"ck": (1 * NS, 1 * NS, 1)})
    reference = references["ck"]
    print(f"reference {reference.value / PS:.2f} ps at {reference.skew / NS:.1f} ns")
    assert reference.skew == 1 * NS
    assert reference.value == 100 * PS
    assert reference.evaluations == 2
    assert delays.calls == [[("ck", 1 * NS), ("ck", 2 * NS)]]


def test_reference_just_over_one_percent_moves_on():
    steps = {"ck": [(-10 * NS, 100 * PS), (1.5 * NS, 101.01 * PS)]}
    references, delays = settle(steps, {"ck": (1 * NS, 1 * NS, 1)})
    reference = references["ck"]
    print(f"reference {reference.value / PS:.2f} ps at {reference.skew / NS:.1f} ns")
    assert reference.skew == 2 * NS
    assert reference.value == 101.01 * PS
    assert reference.evaluations == 3
    assert delays.calls == [[("ck", 1 * NS), ("ck", 2 * NS)], [("ck", 4 * NS)]]


def test_reference_settles_downward():
    steps = {"hold": [(10 * NS, 130 * PS), (-0.5 * NS, 120 * PS)]}
    references, delays = settle(steps, {"hold": (0.0, 1 * NS, -1)})
    assert references["hold"].skew == -1 * NS
    assert references["hold"].value == 120 * PS
    assert delays.calls == [[("hold", 0.0), ("hold", -1 * NS)], [("hold", -3 * NS)]]


def test_reference_that_never_settles_raises():
    # Each doubled step lands on a delay 2 % larger than the one before.
    skews = [1, 2, 4, 8, 16, 32]
    steps = {"ck": [((skew - 0.5) * NS, 100 * PS * 1.02**index) for index, skew in enumerate(skews)]}
    steps["ck"][0] = (-10 * NS, 100 * PS)
    with pytest.raises(SearchError) as caught:
        settle(steps, {"ck": (1 * NS, 1 * NS, 1)})
    message = str(caught.value)
    print(message)
    assert "'ck'" in message and "after 4 doublings" in message
    assert "32000.000 ps" in message


def test_references_share_measure_rounds():
    steps = {
        "quick": [(-10 * NS, 100 * PS)],
        "slow": [(-10 * NS, 100 * PS), (1.5 * NS, 110 * PS), (3.5 * NS, 120 * PS)],
    }
    references, delays = settle(steps, {"quick": (1 * NS, 1 * NS, 1), "slow": (1 * NS, 1 * NS, 1)})
    assert len(delays.calls) == 3
    assert delays.calls[0] == [("quick", 1 * NS), ("quick", 2 * NS), ("slow", 1 * NS), ("slow", 2 * NS)]
    assert delays.calls[1] == [("slow", 4 * NS)]
    assert delays.calls[2] == [("slow", 8 * NS)]
    assert references["slow"].skew == 4 * NS


@pytest.mark.parametrize(
    "garble",
    [
        lambda values: values[:-1],
        lambda values: [math.nan for _ in values],
        lambda values: [-value for value in values],
        lambda values: [str(value) for value in values],
        lambda values: None,
    ],
    ids=["short", "nan", "negative", "strings", "none"],
)
def test_garbled_measure_fails(garble):
    with pytest.raises(SearchError, match="round 1"):
        settle_references({"ck": (1 * NS, 1 * NS, 1)}, lambda requests: garble([100 * PS for _ in requests]))


@pytest.mark.parametrize(
    "item",
    [(1 * NS, 0.0, 1), (1 * NS, 1 * NS, 0), (math.nan, 1 * NS, 1), (1 * NS, 1 * NS)],
    ids=["zero_width", "no_direction", "nan_skew", "short_item"],
)
def test_garbled_reference_item_fails(item):
    with pytest.raises(SearchError, match="reference 'ck'"):
        settle_references({"ck": item}, lambda requests: [100 * PS for _ in requests])
