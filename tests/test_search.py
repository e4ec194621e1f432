"""Lock-step search tests."""

import math

import pytest

from attempcontours.search import (
    Bracket,
    Follower,
    SearchError,
    halving_count,
    lockstep,
    settle_references,
)

PS = 1e-12
NS = 1e-9
RESOLUTION = 0.25 * PS


class FakeBench:
    """Pass/fail from known boundaries, logging every evaluate() call."""

    def __init__(self, boundaries):
        # key -> (boundary, direction); a skew passes on the relaxed side of the boundary
        self.boundaries = boundaries
        self.calls = []

    def __call__(self, requests):
        self.calls.append(list(requests))
        outcomes = []
        for key, skew in requests:
            boundary, direction = self.boundaries[key]
            outcomes.append(direction * (skew - boundary) >= 0)
        return outcomes


def passing(result):
    return [skew for skew, passed in result.history if passed]


def check_converged(result, boundary, direction):
    excess = direction * (result.skew - boundary)
    assert 0 <= excess <= RESOLUTION, (
        f"{result.key}: result {result.skew / PS:.4f} ps is {excess / PS:.4f} ps past boundary {boundary / PS:.4f} ps"
    )
    assert (result.skew, True) in result.history, f"{result.key}: result skew was never simulated as a pass"
    least = min(passing(result)) if direction > 0 else max(passing(result))
    assert result.skew == least, f"{result.key}: result is not the least passing skew in {result.history}"


def test_straddling_bracket_converges():
    boundary = 731.37 * PS
    bench = FakeBench({"setup": (boundary, 1)})
    results = lockstep([Bracket("setup", 0.0, 2 * NS)], bench)
    result = results["setup"]
    print(f"setup boundary found at {result.skew / PS:.4f} ps in {result.rounds} rounds")
    check_converged(result, boundary, 1)
    assert result.evaluations == 2 + 13
    assert result.rounds == 14


def test_pass_end_below_fail_end():
    boundary = -312.81 * PS
    bench = FakeBench({"hold": (boundary, -1)})
    result = lockstep([Bracket("hold", 1 * NS, -1 * NS)], bench)["hold"]
    print(f"hold boundary found at {result.skew / PS:.4f} ps")
    check_converged(result, boundary, -1)


def test_halving_count_follows_width():
    assert halving_count(2 * NS, RESOLUTION) == 13
    assert halving_count(16 * NS, RESOLUTION) == 16
    assert halving_count(RESOLUTION, RESOLUTION) == 0
    assert halving_count(2 * RESOLUTION, RESOLUTION) == 1
    assert halving_count(2.01 * RESOLUTION, RESOLUTION) == 2

    # Count the halvings inside a search
    for width, halvings in ((2 * NS, 13), (16 * NS, 16)):
        bench = FakeBench({"wide": (0.3 * width, 1)})
        result = lockstep([Bracket("wide", 0.0, width)], bench)["wide"]
        print(f"{width / NS:.0f} ns bracket: {result.evaluations - 2} halvings")
        assert result.evaluations - 2 == halvings, f"{width / NS} ns bracket took {result.evaluations - 2} halvings"


def test_four_doublings_on_the_pass_side():
    # Both ends fail; the bracket grows to (15 ns, 31 ns) after four doublings.
    boundary = 30.5 * NS
    bench = FakeBench({"late": (boundary, 1)})
    result = lockstep([Bracket("late", 0.0, 1 * NS)], bench)["late"]
    print(f"rescued after four doublings at {result.skew / NS:.6f} ns")
    check_converged(result, boundary, 1)
    assert result.evaluations == 2 + 4 + 16


def test_fifth_doubling_on_the_pass_side_raises():
    bench = FakeBench({"late": (31.5 * NS, 1)})
    with pytest.raises(SearchError) as caught:
        lockstep([Bracket("late", 0.0, 1 * NS)], bench)
    message = str(caught.value)
    print(message)
    assert "'late'" in message
    assert "fail end 15000.000 ps fail" in message
    assert "pass end 31000.000 ps fail" in message
    assert caught.value.failures["late"].key == "late"


def test_four_doublings_on_the_fail_side():
    # Both ends pass; the bracket grows to (-30 ns, -14 ns) after four doublings.
    boundary = -29.5 * NS
    bench = FakeBench({"early": (boundary, 1)})
    result = lockstep([Bracket("early", 0.0, 1 * NS)], bench)["early"]
    check_converged(result, boundary, 1)


def test_fifth_doubling_on_the_fail_side_raises():
    bench = FakeBench({"early": (-31 * NS, 1)})
    with pytest.raises(SearchError) as caught:
        lockstep([Bracket("early", 0.0, 1 * NS)], bench)
    message = str(caught.value)
    print(message)
    assert "fail end -30000.000 ps pass" in message
    assert "pass end -14000.000 ps pass" in message


def test_inverted_ends_raise():
    # Fail end passes while the pass end fails, so the boundary runs the other way.
    bench = FakeBench({"inverted": (500 * PS, -1)})
    with pytest.raises(SearchError, match="ends inverted"):
        lockstep([Bracket("inverted", 0.0, 1 * NS)], bench)


@pytest.mark.parametrize("order", [(100 * PS, 300 * PS), (300 * PS, 100 * PS)])
def test_two_searches_keep_their_own_boundary(order):
    first, second = order
    bench = FakeBench({"first": (first, 1), "second": (second, -1)})
    results = lockstep([Bracket("first", -1 * NS, 1 * NS), Bracket("second", 1 * NS, -1 * NS)], bench)
    print(f"boundaries {first / PS:.0f} and {second / PS:.0f} ps found as "
          f"{results['first'].skew / PS:.3f} and {results['second'].skew / PS:.3f} ps")
    check_converged(results["first"], first, 1)
    check_converged(results["second"], second, -1)


@pytest.mark.parametrize("direction", [1, -1])
def test_least_passing_skew_amid_larger_passes(direction):
    # Both ends pass, so larger passing skews are logged before and after each other.
    boundary = -0.4 * NS * direction
    bench = FakeBench({"relaxed": (boundary, direction)})
    result = lockstep([Bracket("relaxed", 0.0, direction * 1 * NS)], bench)["relaxed"]
    passes = [direction * skew for skew in passing(result)]
    assert passes[1] > passes[0], f"history does not log a larger pass after a smaller one: {result.history}"
    assert passes.index(min(passes)) > 0, "least passing skew should not be the first pass"
    check_converged(result, boundary, direction)


def test_one_evaluate_call_per_round():
    boundaries = {"narrow": (40 * PS, 1), "wide": (3.3 * NS, 1), "down": (-70 * PS, -1)}
    bench = FakeBench(boundaries)
    rounds = []
    results = lockstep(
        [Bracket("narrow", 0.0, 100 * PS), Bracket("wide", 0.0, 8 * NS), Bracket("down", 0.0, -200 * PS)],
        bench,
        progress=lambda number, open_searches, evaluations: rounds.append((number, open_searches, evaluations)),
    )
    print(f"{len(bench.calls)} evaluate calls, progress {rounds[:3]} ...")
    assert len(bench.calls) == max(result.rounds for result in results.values())
    assert [number for number, _, _ in rounds] == list(range(1, len(bench.calls) + 1))
    assert rounds[0] == (1, 3, 6)
    for (number, open_searches, evaluations), call in zip(rounds, bench.calls):
        assert evaluations == len(call)
        assert open_searches == len({key for key, _ in call}), f"round {number} evaluated a search twice"
    for key, result in results.items():
        check_converged(result, boundaries[key][0], boundaries[key][1])


@pytest.mark.parametrize(
    "garble",
    [
        lambda outcomes: outcomes[:-1],
        lambda outcomes: outcomes + [True],
        lambda outcomes: [int(outcome) for outcome in outcomes],
        lambda outcomes: ["True" for _ in outcomes],
        lambda outcomes: [None for _ in outcomes],
        lambda outcomes: None,
    ],
    ids=["short", "long", "integers", "strings", "none_items", "none"],
)
def test_garbled_evaluate_fails(garble):
    bench = FakeBench({"setup": (100 * PS, 1)})
    with pytest.raises(SearchError, match="round 1"):
        lockstep([Bracket("setup", 0.0, 1 * NS)], lambda requests: garble(bench(requests)))


@pytest.mark.parametrize(
    "ends",
    [(math.nan, 1 * NS), (0.0, math.inf), (1 * NS, 1 * NS), (0.0, "1e-9")],
    ids=["nan", "infinite", "equal", "text"],
)
def test_garbled_bracket_fails(ends):
    with pytest.raises(SearchError):
        Bracket("setup", *ends)


def test_duplicate_key_fails():
    bench = FakeBench({"setup": (100 * PS, 1)})
    with pytest.raises(SearchError, match="twice"):
        lockstep([Bracket("setup", 0.0, 1 * NS), Bracket("setup", 0.0, 2 * NS)], bench)


def test_followers_start_from_neighbour():
    margin = 20 * PS
    boundaries = {"first": (500.3 * PS, 1), "second": (507.9 * PS, 1), "third": (495.1 * PS, -1)}
    bench = FakeBench(boundaries)
    followers = {"second": Follower("first", margin, 1), "third": Follower("second", margin, -1)}
    results = lockstep([Bracket("first", 0.0, 1 * NS)], bench, followers=followers)

    first, second, third = results["first"], results["second"], results["third"]
    print(f"chain results {first.skew / PS:.3f}, {second.skew / PS:.3f}, {third.skew / PS:.3f} ps")
    assert second.history[:2] == [(first.skew - margin, False), (first.skew + margin, True)]
    assert third.history[:2] == [(second.skew + margin, False), (second.skew - margin, True)]
    for key, result in results.items():
        check_converged(result, boundaries[key][0], boundaries[key][1])

    # Start each follower in the round after its neighbour ends
    first_round = {key: next(index for index, call in enumerate(bench.calls) if key in dict(call)) for key in results}
    assert first_round["second"] == first.rounds
    assert first_round["third"] == first.rounds + second.rounds
    assert len(bench.calls) == first.rounds + second.rounds + third.rounds


def test_follower_of_failed_neighbour_fails():
    bench = FakeBench({"lost": (40 * NS, 1), "next": (40 * NS, 1), "after": (40 * NS, 1), "other": (0.2 * NS, 1)})
    followers = {"next": Follower("lost", 10 * PS, 1), "after": Follower("next", 10 * PS, 1)}
    with pytest.raises(SearchError) as caught:
        lockstep([Bracket("lost", 0.0, 1 * NS), Bracket("other", 0.0, 1 * NS)], bench, followers=followers)
    error = caught.value
    print(error)
    assert set(error.failures) == {"lost", "next", "after"}
    assert "neighbour 'lost'" in str(error.failures["next"])
    assert "neighbour 'next'" in str(error.failures["after"])
    assert set(error.results) == {"other"}
    assert not any(key in ("next", "after") for call in bench.calls for key, _ in call)


@pytest.mark.parametrize(
    "follower",
    [Follower("nobody", 10 * PS, 1), Follower("first", 0.0, 1), Follower("first", 10 * PS, 0)],
    ids=["unknown_neighbour", "zero_margin", "no_direction"],
)
def test_garbled_follower_fails(follower):
    bench = FakeBench({"first": (100 * PS, 1), "second": (100 * PS, 1)})
    with pytest.raises(SearchError, match="follower 'second'"):
        lockstep([Bracket("first", 0.0, 1 * NS)], bench, followers={"second": follower})


def test_follower_loop_fails():
    bench = FakeBench({"first": (100 * PS, 1)})
    followers = {"second": Follower("third", 10 * PS, 1), "third": Follower("second", 10 * PS, 1)}
    with pytest.raises(SearchError, match="loop"):
        lockstep([Bracket("first", 0.0, 1 * NS)], bench, followers=followers)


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
