"""Lock-step boundary search."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from numbers import Real
from typing import Callable, Hashable, Iterable, Mapping, Sequence

import numpy as np


class SearchError(Exception):
    """A search that found no boundary, or an evaluation that came back garbled.

    `key` names the search for a single failure. When several searches ran
    together, `failures` maps each failed key to its own error and `results`
    holds the searches that finished.
    """

    def __init__(self, message, key=None, failures=None, results=None):
        super().__init__(message)
        self.key = key
        self.failures = dict(failures or {})
        self.results = dict(results or {})


@dataclass(frozen=True)
class Bracket:
    key: Hashable
    fail_end: float
    pass_end: float

    def __post_init__(self):
        for name in ("fail_end", "pass_end"):
            value = getattr(self, name)
            if not _is_number(value) or not math.isfinite(value):
                raise SearchError(f"search {self.key!r}: {name} is {value!r}, expected a finite skew", key=self.key)
        if self.fail_end == self.pass_end:
            raise SearchError(f"search {self.key!r}: fail and pass ends are both {_ps(self.pass_end)}", key=self.key)

    @property
    def direction(self) -> int:
        return 1 if self.pass_end > self.fail_end else -1

    @property
    def width(self) -> float:
        return abs(self.pass_end - self.fail_end)


@dataclass(frozen=True)
class Follower:
    neighbour: Hashable
    margin: float
    direction: int


@dataclass
class SearchResult:
    key: Hashable
    skew: float
    evaluations: int
    rounds: int
    history: list[tuple[float, bool]] = field(default_factory=list)


@dataclass
class Reference:
    key: Hashable
    skew: float
    value: float
    evaluations: int


def _is_number(value) -> bool:
    return isinstance(value, Real) and not isinstance(value, (bool, np.bool_))


def _ps(skew: float) -> str:
    return f"{skew * 1e12:.3f} ps"


def _outcome(passed: bool) -> str:
    return "pass" if passed else "fail"


def halving_count(width: float, resolution: float) -> int:
    """Halvings that bring a bracket of `width` down to `resolution` or less."""
    # Allow a few ulps so that an exact power of two is not rounded up by one.
    count = 0
    while width > resolution * (1 + 1e-9):
        width /= 2
        count += 1
    return count


class _Search:
    """State of one open search."""

    def __init__(self, bracket: Bracket, resolution: float, max_doublings: int):
        self.key = bracket.key
        self.fail_end = float(bracket.fail_end)
        self.pass_end = float(bracket.pass_end)
        self.direction = bracket.direction
        self.resolution = resolution
        self.max_doublings = max_doublings
        self.doublings = 0
        self.halvings_left = None
        self.phase = "ends"
        self.history: list[tuple[float, bool]] = []
        self.rounds = 0

    def requests(self) -> list[float]:
        if self.phase == "ends":
            return [self.fail_end, self.pass_end]
        if self.phase == "extend_pass":
            return [self.pass_end]
        if self.phase == "extend_fail":
            return [self.fail_end]
        return [(self.fail_end + self.pass_end) / 2]

    def update(self, outcomes: list[bool]) -> bool:
        """Take this round's outcomes and return True when the search is finished."""
        self.rounds += 1
        skews = self.requests()
        self.history.extend(zip(skews, outcomes))

        # Check both ends
        if self.phase == "ends":
            fail_passed, pass_passed = outcomes
            if fail_passed and not pass_passed:
                raise SearchError(
                    f"search {self.key!r}: ends inverted, fail end {_ps(self.fail_end)} passed "
                    f"and pass end {_ps(self.pass_end)} failed",
                    key=self.key,
                )
            if not fail_passed and pass_passed:
                return self._start_halving()
            return self._double(fail_passed, pass_passed)

        # Check the moved end
        if self.phase in ("extend_pass", "extend_fail"):
            (passed,) = outcomes
            if self.phase == "extend_pass":
                if passed:
                    return self._start_halving()
                return self._double(False, False)
            if not passed:
                return self._start_halving()
            return self._double(True, True)

        # Halve the bracket
        (passed,) = outcomes
        if passed:
            self.pass_end = skews[0]
        else:
            self.fail_end = skews[0]
        self.halvings_left -= 1
        return self.halvings_left == 0

    def _double(self, fail_passed: bool, pass_passed: bool) -> bool:
        width = abs(self.pass_end - self.fail_end)
        if self.doublings >= self.max_doublings:
            raise SearchError(
                f"search {self.key!r}: no boundary after {self.doublings} doublings, "
                f"fail end {_ps(self.fail_end)} {_outcome(fail_passed)}, "
                f"pass end {_ps(self.pass_end)} {_outcome(pass_passed)}",
                key=self.key,
            )
        self.doublings += 1

        # Grow the bracket outward
        if pass_passed:
            self.pass_end = self.fail_end
            self.fail_end = self.pass_end - self.direction * 2 * width
            self.phase = "extend_fail"
        else:
            self.fail_end = self.pass_end
            self.pass_end = self.fail_end + self.direction * 2 * width
            self.phase = "extend_pass"
        return False

    def _start_halving(self) -> bool:
        self.halvings_left = halving_count(abs(self.pass_end - self.fail_end), self.resolution)
        self.phase = "halve"
        return self.halvings_left == 0

    def result(self) -> SearchResult:
        return SearchResult(self.key, self.pass_end, len(self.history), self.rounds, list(self.history))


def _check_followers(keys: set, followers: Mapping[Hashable, Follower]) -> None:
    for key, follower in followers.items():
        if key in keys:
            raise SearchError(f"search {key!r} is given both as a bracket and as a follower", key=key)
        if not isinstance(follower, Follower):
            raise SearchError(f"follower {key!r} is {follower!r}, expected a Follower", key=key)
        if not _is_number(follower.margin) or not math.isfinite(follower.margin) or follower.margin <= 0:
            raise SearchError(f"follower {key!r}: margin {follower.margin!r} must be a positive skew", key=key)
        if follower.direction not in (1, -1) or isinstance(follower.direction, bool):
            raise SearchError(f"follower {key!r}: direction {follower.direction!r} must be +1 or -1", key=key)

        # Walk the chain back to a bracket
        seen = [key]
        current = follower.neighbour
        while current not in keys:
            if current not in followers:
                raise SearchError(f"follower {key!r}: neighbour {current!r} is not searched", key=key)
            if current in seen:
                raise SearchError(f"follower {key!r}: neighbours form a loop {seen!r}", key=key)
            seen.append(current)
            current = followers[current].neighbour


def _check_outcomes(outcomes, count: int, round_number: int) -> list[bool]:
    try:
        size = len(outcomes)
    except TypeError:
        raise SearchError(f"round {round_number}: evaluate returned {outcomes!r}, expected a list of booleans") from None
    if size != count:
        raise SearchError(f"round {round_number}: evaluate returned {size} results for {count} evaluations")
    checked = []
    for index, outcome in enumerate(outcomes):
        if not isinstance(outcome, (bool, np.bool_)):
            raise SearchError(f"round {round_number}: result {index} is {outcome!r}, expected a boolean")
        checked.append(bool(outcome))
    return checked


def _raise_failures(failures: dict, results: dict) -> None:
    lines = [f"{len(failures)} of {len(failures) + len(results)} searches failed"]
    lines += [f"  {error}" for error in failures.values()]
    raise SearchError("\n".join(lines), failures=failures, results=results)


def lockstep(
    brackets: Iterable[Bracket],
    evaluate: Callable[[list[tuple[Hashable, float]]], Sequence[bool]],
    resolution: float = 0.25e-12,
    max_doublings: int = 4,
    progress: Callable[[int, int, int], None] | None = None,
    followers: Mapping[Hashable, Follower] | None = None,
) -> dict[Hashable, SearchResult]:
    """Run every search to `resolution` with one evaluate() call per round.

    Returns the least passing skew of each search. Searches that fail do not
    stop the others. Once every search has ended, a SearchError lists the
    failures. A garbled evaluate() result raises at once.
    """
    if not _is_number(resolution) or not math.isfinite(resolution) or resolution <= 0:
        raise SearchError(f"resolution {resolution!r} must be a positive skew")
    if not isinstance(max_doublings, int) or isinstance(max_doublings, bool) or max_doublings < 0:
        raise SearchError(f"max_doublings {max_doublings!r} must be a non-negative integer")
    followers = dict(followers or {})

    # Open the brackets
    searches: dict[Hashable, _Search] = {}
    for bracket in brackets:
        if not isinstance(bracket, Bracket):
            raise SearchError(f"{bracket!r} is not a Bracket")
        if bracket.key in searches:
            raise SearchError(f"search {bracket.key!r} is given twice", key=bracket.key)
        searches[bracket.key] = _Search(bracket, resolution, max_doublings)
    _check_followers(set(searches), followers)

    results: dict[Hashable, SearchResult] = {}
    failures: dict[Hashable, SearchError] = {}
    waiting = dict(followers)
    round_number = 0

    while searches:
        round_number += 1

        # Gather this round's evaluations
        requests = []
        spans = {}
        for key, search in searches.items():
            start = len(requests)
            requests.extend((key, skew) for skew in search.requests())
            spans[key] = (start, len(requests))
        if progress is not None:
            progress(round_number, len(searches), len(requests))
        outcomes = _check_outcomes(evaluate(list(requests)), len(requests), round_number)

        # Update every search
        finished = []
        for key, search in searches.items():
            start, stop = spans[key]
            try:
                if search.update(outcomes[start:stop]):
                    results[key] = search.result()
                    finished.append(key)
            except SearchError as error:
                failures[key] = error
                finished.append(key)
        for key in finished:
            del searches[key]

        # Start waiting followers
        pending = list(finished)
        while pending:
            neighbour = pending.pop(0)
            for key, follower in list(waiting.items()):
                if follower.neighbour != neighbour:
                    continue
                del waiting[key]
                if neighbour in failures:
                    failures[key] = SearchError(
                        f"search {key!r}: neighbour {neighbour!r} failed", key=key
                    )
                    pending.append(key)
                    continue
                centre = results[neighbour].skew
                offset = follower.direction * follower.margin
                bracket = Bracket(key, centre - offset, centre + offset)
                searches[key] = _Search(bracket, resolution, max_doublings)

    if failures:
        _raise_failures(failures, results)
    return results


def _check_values(values, count: int, round_number: int) -> list[float]:
    try:
        size = len(values)
    except TypeError:
        raise SearchError(f"round {round_number}: measure returned {values!r}, expected a list of delays") from None
    if size != count:
        raise SearchError(f"round {round_number}: measure returned {size} delays for {count} skews")
    checked = []
    for index, value in enumerate(values):
        if not _is_number(value) or not math.isfinite(value) or value <= 0:
            raise SearchError(f"round {round_number}: delay {index} is {value!r}, expected a positive number")
        checked.append(float(value))
    return checked


def settle_references(
    items: Mapping[Hashable, tuple[float, float, int]],
    measure: Callable[[list[tuple[Hashable, float]]], Sequence[float]],
    tolerance: float = 0.01,
    max_doublings: int = 4,
) -> dict[Hashable, Reference]:
    """Find a relaxed skew at which the clock-to-Q reference has settled.

    items maps a key to (relaxed_skew, width, direction). A reference is taken
    at relaxed_skew once a further step in the relaxed direction moves it by a
    relative amount strictly below `tolerance`. Each failed check moves the
    relaxed skew out by the step and doubles the step.
    """
    if not _is_number(tolerance) or not math.isfinite(tolerance) or tolerance <= 0:
        raise SearchError(f"tolerance {tolerance!r} must be positive")

    # Check the items
    states = {}
    for key, item in items.items():
        try:
            relaxed, width, direction = item
        except (TypeError, ValueError):
            raise SearchError(f"reference {key!r}: item {item!r} is not (relaxed_skew, width, direction)", key=key) from None
        if not _is_number(relaxed) or not math.isfinite(relaxed):
            raise SearchError(f"reference {key!r}: relaxed skew {relaxed!r} is not a finite skew", key=key)
        if not _is_number(width) or not math.isfinite(width) or width <= 0:
            raise SearchError(f"reference {key!r}: width {width!r} must be a positive skew", key=key)
        if direction not in (1, -1) or isinstance(direction, bool):
            raise SearchError(f"reference {key!r}: direction {direction!r} must be +1 or -1", key=key)
        states[key] = {
            "skew": float(relaxed),
            "step": float(width),
            "direction": direction,
            "value": None,
            "moves": 0,
            "seen": [],
        }

    references: dict[Hashable, Reference] = {}
    failures: dict[Hashable, SearchError] = {}
    round_number = 0

    while states:
        round_number += 1

        # Gather the skews to measure
        requests = []
        for key, state in states.items():
            if state["value"] is None:
                requests.append((key, state["skew"]))
            requests.append((key, state["skew"] + state["direction"] * state["step"]))
        values = _check_values(measure(list(requests)), len(requests), round_number)
        for (key, skew), value in zip(requests, values):
            states[key]["seen"].append((skew, value))

        # Compare with the next skew
        for key in list(states):
            state = states[key]
            seen = state["seen"]
            if state["value"] is None:
                state["value"] = seen[-2][1]
            further_skew, further_value = seen[-1]
            change = abs(further_value - state["value"]) / abs(state["value"])
            if change < tolerance:
                references[key] = Reference(key, state["skew"], state["value"], len(seen))
                del states[key]
                continue

            state["moves"] += 1
            if state["moves"] > max_doublings:
                shown = ", ".join(f"{_ps(skew)}: {value * 1e12:.3f} ps" for skew, value in seen)
                failures[key] = SearchError(
                    f"reference {key!r}: not settled to {tolerance:.2%} after {max_doublings} doublings ({shown})",
                    key=key,
                )
                del states[key]
                continue
            state["skew"] = further_skew
            state["value"] = further_value
            state["step"] *= 2

    if failures:
        lines = [f"{len(failures)} of {len(failures) + len(references)} references did not settle"]
        lines += [f"  {error}" for error in failures.values()]
        raise SearchError("\n".join(lines), failures=failures, results=references)
    return references
