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
    """Start of one search. With a reference and a limit (the largest passing clock-to-Q) the
    search steps by interpolation; without them it halves."""

    key: Hashable
    fail_end: float
    pass_end: float
    reference: float | None = None
    limit: float | None = None

    def __post_init__(self):
        for name in ("fail_end", "pass_end"):
            value = getattr(self, name)
            if not _is_number(value) or not math.isfinite(value):
                raise SearchError(f"search {self.key!r}: {name} is {value!r}, expected a finite skew", key=self.key)
        if self.fail_end == self.pass_end:
            raise SearchError(f"search {self.key!r}: fail and pass ends are both {_ps(self.pass_end)}", key=self.key)
        if (self.reference is None) != (self.limit is None):
            raise SearchError(f"search {self.key!r}: give both a reference and a limit, or neither", key=self.key)
        if self.reference is not None:
            for name in ("reference", "limit"):
                value = getattr(self, name)
                if not _is_number(value) or not math.isfinite(value) or value <= 0:
                    raise SearchError(f"search {self.key!r}: {name} is {value!r}, expected a positive delay",
                                      key=self.key)
            if not self.limit > self.reference:
                raise SearchError(f"search {self.key!r}: limit {_ps(self.limit)} is not above reference "
                                  f"{_ps(self.reference)}", key=self.key)

    @property
    def direction(self) -> int:
        return 1 if self.pass_end > self.fail_end else -1

    @property
    def width(self) -> float:
        return abs(self.pass_end - self.fail_end)


@dataclass(frozen=True)
class Outcome:
    """One evaluation: pass or fail, and the clock-to-Q where Q captured."""

    passed: bool
    clock_to_q: float | None = None


@dataclass
class SearchResult:
    key: Hashable
    skew: float
    fail_skew: float
    evaluations: int
    rounds: int
    history: list[tuple[float, Outcome]] = field(default_factory=list)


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


def halvings(width: int) -> int:
    """Halvings that bring a bracket of `width` lattice steps down to one step."""
    count = 0
    while width > 1:
        width = (width + 1) // 2
        count += 1
    return count


# Extra rounds an interpolating search may spend beyond plain halving
SPARE_ROUNDS = 2

# Floor under (clock-to-Q - reference), as a share of the push-out margin
FLOOR_SHARE = 0.01


class _Search:
    """State of one open search on the skew lattice.

    Positions are lattice indices times the direction, so the pass side always lies above."""

    def __init__(self, bracket: Bracket, resolution: float, max_doublings: int, known):
        self.key = bracket.key
        self.direction = bracket.direction
        self.resolution = resolution
        self.max_doublings = max_doublings
        self.reference = bracket.reference
        self.limit = bracket.limit
        self.fail = math.floor(self.direction * bracket.fail_end / resolution + 1e-9)
        self.passing = math.ceil(self.direction * bracket.pass_end / resolution - 1e-9)
        self.points: dict[int, Outcome] = {}
        for skew, outcome in known:
            self.points[self._position(skew)] = outcome
        self.doublings = 0
        self.narrowing = False
        self.budget = 0
        self.spent = 0
        self.rounds = 0
        self.history: list[tuple[float, Outcome]] = []
        self.done = False

    def _position(self, skew: float) -> int:
        position = self.direction * skew / self.resolution
        nearest = round(position)
        if abs(position - nearest) > 1e-6:
            raise SearchError(f"search {self.key!r}: known skew {_ps(skew)} is not on the "
                              f"{_ps(self.resolution)} lattice", key=self.key)
        return int(nearest)

    def skew(self, position: int) -> float:
        return self.direction * position * self.resolution

    def advance(self) -> None:
        """Use what is known until the search needs new evaluations or has ended."""
        while not self.narrowing:
            if self.fail not in self.points or self.passing not in self.points:
                return
            fail_passed = self.points[self.fail].passed
            pass_passed = self.points[self.passing].passed
            if fail_passed and not pass_passed:
                raise SearchError(
                    f"search {self.key!r}: ends inverted, fail end {_ps(self.skew(self.fail))} passed "
                    f"and pass end {_ps(self.skew(self.passing))} failed", key=self.key)
            if not fail_passed and pass_passed:
                self.narrowing = True
                self.budget = halvings(self.passing - self.fail) + SPARE_ROUNDS
                break
            self._double(fail_passed, pass_passed)

        # Narrow to the closest pass and the closest fail below it
        inside = sorted(position for position in self.points if self.fail < position < self.passing)
        for position in inside:
            if self.points[position].passed:
                self.passing = position
                break
        for position in reversed(inside):
            if position < self.passing and not self.points[position].passed:
                self.fail = position
                break
        self.done = self.passing - self.fail == 1

    def _double(self, fail_passed: bool, pass_passed: bool) -> None:
        if self.doublings >= self.max_doublings:
            raise SearchError(
                f"search {self.key!r}: no boundary after {self.doublings} doublings, "
                f"fail end {_ps(self.skew(self.fail))} {_outcome(fail_passed)}, "
                f"pass end {_ps(self.skew(self.passing))} {_outcome(pass_passed)}",
                key=self.key,
            )
        self.doublings += 1
        width = self.passing - self.fail

        # Grow the bracket outward
        if pass_passed:
            self.passing = self.fail
            self.fail = self.passing - 2 * width
        else:
            self.fail = self.passing
            self.passing = self.fail + 2 * width

    def _value(self, outcome: Outcome, floor: float, margin: float) -> float | None:
        if outcome.clock_to_q is None:
            return None
        excess = outcome.clock_to_q - self.reference
        if outcome.passed:
            return math.log(max(excess, floor))
        # A fail counts as at or above the limit
        return math.log(max(excess, margin))

    def guess(self) -> float | None:
        """Interpolated boundary position, or None where the search must halve."""
        if self.reference is None:
            return None
        margin = self.limit - self.reference
        floor = FLOOR_SHARE * margin
        values = {position: self._value(outcome, floor, margin) for position, outcome in self.points.items()}
        values = {position: value for position, value in values.items() if value is not None}
        above = [position for position, value in values.items() if value > math.log(floor)]
        if len(above) < 2:
            return None
        pass_side = sorted(position for position in values if position >= self.passing)
        fail_side = sorted((position for position in values if position <= self.fail), reverse=True)
        target = math.log(margin)

        # Interpolate across the bracket, else extrapolate from the two nearest points on one side
        if pass_side and fail_side:
            first, second = pass_side[0], fail_side[0]
        elif len(pass_side) >= 2 and pass_side[0] in above and pass_side[1] in above:
            first, second = pass_side[0], pass_side[1]
        elif len(fail_side) >= 2:
            first, second = fail_side[0], fail_side[1]
        else:
            return None
        slope = (values[first] - values[second]) / (first - second)
        # Push-out must grow toward the fail side; a curve that bends the other way gives no step
        if not slope < 0:
            return None
        position = first + (target - values[first]) / slope
        if not self.fail <= position <= self.passing:
            return None
        return position

    def requests(self, slots: int) -> list[int]:
        """Lattice positions to evaluate this round, at least one."""
        if not self.narrowing:
            wanted = [position for position in (self.fail, self.passing) if position not in self.points]
            return wanted + self._spread(slots - len(wanted), wanted)

        width = self.passing - self.fail
        middle = self.fail + width // 2
        guess = self.guess()
        if guess is not None:
            step = min(max(math.ceil(guess - 1e-9), self.fail + 1), self.passing - 1)
            chosen = [step]
            for neighbour in (step - 1, step + 1):
                if self.fail < neighbour < self.passing and len(chosen) < min(slots, 2):
                    chosen.append(neighbour)
            chosen += self._spread(slots - len(chosen), chosen)
            # Halve instead when a poor step could break the promise of halving plus two rounds
            if self.spent + 1 + halvings(self._widest(chosen)) <= self.budget:
                return chosen
        return [middle] + self._spread(slots - 1, [middle])

    def _widest(self, chosen: list[int]) -> int:
        """Widest bracket that the chosen positions can leave."""
        ends = sorted([self.fail, self.passing, *chosen])
        return max(second - first for first, second in zip(ends, ends[1:]))

    def _spread(self, count: int, taken: list[int]) -> list[int]:
        """Up to `count` further positions spread evenly inside the bracket."""
        found: list[int] = []
        if count <= 0:
            return found
        width = self.passing - self.fail
        for number in range(1, count + 1):
            position = self.fail + round(number * width / (count + 1))
            if self.fail < position < self.passing and position not in taken and position not in found \
                    and position not in self.points:
                found.append(position)
        return found

    def update(self, positions: list[int], outcomes: list[Outcome]) -> None:
        self.rounds += 1
        if self.narrowing:
            self.spent += 1
        for position, outcome in zip(positions, outcomes):
            self.points[position] = outcome
            self.history.append((self.skew(position), outcome))
        self.advance()

    def result(self) -> SearchResult:
        return SearchResult(self.key, self.skew(self.passing), self.skew(self.fail), len(self.history),
                            self.rounds, list(self.history))


def _check_outcomes(outcomes, count: int, round_number: int) -> list[Outcome]:
    try:
        size = len(outcomes)
    except TypeError:
        raise SearchError(f"round {round_number}: evaluate returned {outcomes!r}, expected a list of outcomes") from None
    if size != count:
        raise SearchError(f"round {round_number}: evaluate returned {size} results for {count} evaluations")
    for index, outcome in enumerate(outcomes):
        if not isinstance(outcome, Outcome) or not isinstance(outcome.passed, (bool, np.bool_)):
            raise SearchError(f"round {round_number}: result {index} is {outcome!r}, expected an Outcome")
        delay = outcome.clock_to_q
        if delay is None and outcome.passed:
            raise SearchError(f"round {round_number}: result {index} passed without a clock-to-Q")
        if delay is not None and (not _is_number(delay) or not math.isfinite(delay) or delay <= 0):
            raise SearchError(f"round {round_number}: result {index} has clock-to-Q {delay!r}, "
                              f"expected a positive delay")
    return list(outcomes)


def _raise_failures(failures: dict, results: dict) -> None:
    lines = [f"{len(failures)} of {len(failures) + len(results)} searches failed"]
    lines += [f"  {error}" for error in failures.values()]
    raise SearchError("\n".join(lines), failures=failures, results=results)


def lockstep(
    brackets: Iterable[Bracket],
    evaluate: Callable[[list[tuple[Hashable, float]]], Sequence[Outcome]],
    resolution: float = 0.25e-12,
    max_doublings: int = 4,
    slots: int = 1,
    known: Mapping[Hashable, Sequence[tuple[float, Outcome]]] | None = None,
    progress: Callable[[int, int, int], None] | None = None,
) -> dict[Hashable, SearchResult]:
    """Run every search with one evaluate() call per round.

    Returns the least passing skew of each search on the lattice of `resolution`, confirmed by
    a pass there and a fail one step below. A round asks for about `slots` evaluations, so open
    searches take several skews each when few are left. `known` gives outcomes already run,
    on the lattice. Searches that fail do not stop the others; once every search has ended, a
    SearchError lists the failures. A garbled evaluate() result raises at once.
    """
    if not _is_number(resolution) or not math.isfinite(resolution) or resolution <= 0:
        raise SearchError(f"resolution {resolution!r} must be a positive skew")
    if not isinstance(max_doublings, int) or isinstance(max_doublings, bool) or max_doublings < 0:
        raise SearchError(f"max_doublings {max_doublings!r} must be a non-negative integer")
    if not isinstance(slots, int) or isinstance(slots, bool) or slots < 1:
        raise SearchError(f"slots {slots!r} must be a positive integer")
    known = dict(known or {})

    # Open the brackets
    searches: dict[Hashable, _Search] = {}
    results: dict[Hashable, SearchResult] = {}
    failures: dict[Hashable, SearchError] = {}
    for bracket in brackets:
        if not isinstance(bracket, Bracket):
            raise SearchError(f"{bracket!r} is not a Bracket")
        if bracket.key in searches or bracket.key in results or bracket.key in failures:
            raise SearchError(f"search {bracket.key!r} is given twice", key=bracket.key)
        search = _Search(bracket, resolution, max_doublings, known.get(bracket.key, ()))
        try:
            search.advance()
        except SearchError as error:
            failures[bracket.key] = error
            continue
        if search.done:
            results[bracket.key] = search.result()
        else:
            searches[bracket.key] = search

    round_number = 0
    while searches:
        round_number += 1

        # Gather this round's evaluations
        share = max(1, slots // len(searches))
        requests, spans = [], {}
        for key, search in searches.items():
            positions = search.requests(share)
            spans[key] = (len(requests), positions)
            requests.extend((key, search.skew(position)) for position in positions)
        if progress is not None:
            progress(round_number, len(searches), len(requests))
        outcomes = _check_outcomes(evaluate(list(requests)), len(requests), round_number)

        # Update every search
        for key in list(searches):
            search = searches[key]
            start, positions = spans[key]
            try:
                search.update(positions, outcomes[start:start + len(positions)])
            except SearchError as error:
                failures[key] = error
                del searches[key]
                continue
            if search.done:
                results[key] = search.result()
                del searches[key]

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
