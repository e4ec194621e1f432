"""Constraint searches."""

import math

import numpy as np

from . import search, states, tables
from .decks import DeckError
from .measure import MeasureError
from .stimulus import CharacteriseError, check_judgeable, prefixed, relaxed_skew

# Constraint arcs, in the order of the tables and the report
ARCS = [(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]


def entry_words(key):
    """An entry (kind, data edge, clock slew, data slew) as its errors name it."""
    try:
        kind, edge, clock_slew, data_slew = key
        return f"{kind} arc, D {edge}, clock slew {clock_slew * 1e12:.1f} ps, data slew {data_slew * 1e12:.1f} ps"
    except (TypeError, ValueError):
        return f"search {key!r}"


def reference_words(ref_key):
    """A reference key, (captured level, clock slew) of a setup or (captured level, clock slew,
    hold slew) of a hold, as its errors name it."""
    try:
        if len(ref_key) == 2:
            captured, clock_slew = ref_key
            return f"setup reference, D {'rise' if captured else 'fall'}, clock slew {clock_slew * 1e12:.1f} ps"
        captured, clock_slew, hold_slew = ref_key
        return (f"hold reference, D {'fall' if captured else 'rise'}, clock slew {clock_slew * 1e12:.1f} ps, "
                f"data slew {hold_slew * 1e12:.1f} ps")
    except (TypeError, ValueError):
        return f"reference {ref_key!r}"


def named_failures(problem, words, what):
    """The SearchError `problem` again, with every failed search named by `words` instead of its key."""
    def named(key, error):
        text = str(error)
        for prefix in (f"search {key!r}: ", f"reference {key!r}: "):
            text = text.removeprefix(prefix)
        return f"{words(key)}: {text}"

    if not problem.failures:
        if problem.key is None:
            return problem
        return search.SearchError(named(problem.key, problem), key=problem.key)
    lines = [f"{len(problem.failures)} of {len(problem.failures) + len(problem.results)} {what} failed"]
    lines += [f"  {named(key, error)}" for key, error in problem.failures.items()]
    return search.SearchError("\n".join(lines), failures=problem.failures, results=problem.results)


def about(words):
    """Raise an error of one run as a CharacteriseError that begins with `words`."""
    return prefixed(words, (CharacteriseError, DeckError, MeasureError))


def split_points(failing):
    """Index points to add for failing cells given as (first-axis centre, second-axis centre).

    A row or column of cells that fails in two or more places is split along that axis only;
    a cell that stands alone is split in both."""
    rows, columns = {}, {}
    for first, second in failing:
        rows[first] = rows.get(first, 0) + 1
        columns[second] = columns.get(second, 0) + 1
    first_axis, second_axis = set(), set()
    for first, second in failing:
        along_first = rows[first] >= 2
        along_second = columns[second] >= 2
        if along_first and not along_second:
            first_axis.add(first)
        elif along_second and not along_first:
            second_axis.add(second)
        else:
            first_axis.add(first)
            second_axis.add(second)
    return first_axis, second_axis


def check_points(grid):
    """Points of a constraint grid that its own check simulates, as (clock slew, data slew, role).

    Every cell centre and the middle of every cell edge are checked. A centre alone misses an
    edge where the curvatures along the two axes have opposite signs and cancel at the centre."""
    clock_slews, data_slews = grid
    points = [(c, d, "centre") for c in interval_centres(clock_slews) for d in interval_centres(data_slews)]
    points += [(c, float(d), "clock edge") for c in interval_centres(clock_slews) for d in data_slews]
    points += [(float(c), d, "data edge") for c in clock_slews for d in interval_centres(data_slews)]
    return points


def measured_splits(failing, grid):
    """Index points to add for failing check points (clock slew, data slew, role).

    A failing edge middle splits the interval it lies in. A failing centre whose four edge
    middles pass splits both of its intervals, since no single axis is shown to cause it."""
    clock_slews, data_slews = (np.asarray(axis, dtype=float) for axis in grid)
    failed = {(c, d) for c, d, _ in failing}
    clock_splits, data_splits = set(), set()
    for c, d, role in failing:
        if role == "clock edge":
            clock_splits.add(c)
        elif role == "data edge":
            data_splits.add(d)
        else:
            i = int(np.searchsorted(clock_slews, c))
            j = int(np.searchsorted(data_slews, d))
            edges = [(c, float(data_slews[j - 1])), (c, float(data_slews[j])),
                     (float(clock_slews[i - 1]), d), (float(clock_slews[i]), d)]
            if not failed & set(edges):
                clock_splits.add(c)
                data_splits.add(d)
    return clock_splits, data_splits


def split_value(index, centre):
    """Point that splits the interval around `centre`: the geometric mean where the interval
    spans a ratio of four or more, since slew dependence bends most at the small end."""
    index = np.asarray(index, dtype=float)
    upper = int(np.searchsorted(index, centre))
    if upper == 0 or upper == len(index):
        raise CharacteriseError(f"{centre:g} lies outside the index it should split")
    low, high = index[upper - 1], index[upper]
    if low > 0 and high / low >= 4:
        return float(np.sqrt(low * high))
    return float(centre)


def interval_centres(index):
    index = np.asarray(index, dtype=float)
    return (index[:-1] + index[1:]) / 2


def within_bound(table_value, simulated, settings):
    allowed = max(settings.bound_pct / 100 * abs(simulated), settings.bound_abs)
    return abs(table_value - simulated) <= allowed, allowed


def worst_row(rows):
    """The check row that misses its bound by most, or comes closest to it. Rows without a
    measured error were bracketed inside their bound and are never the worst of measured ones."""
    if not rows:
        raise CharacteriseError("an own check has no rows to judge")
    measured = [row for row in rows if row["error"] is not None]
    if not measured:
        return rows[0]
    return max(measured, key=lambda row: row["error"] - row["allowed"])


class ConstraintSearch:
    """Setup and hold searches of one cell at one corner, their grid refinement and own check."""

    def __init__(self, bench, workers, delays, load, log=print, naming=None, references=None):
        self.bench = bench
        self.workers = workers
        # Clock-to-Q tables that give each entry its estimate, and the load of every run
        self.delays = delays
        self.load = float(load)
        self.log = log
        # Take run names from the caller where it gives a naming, so that they stay unique among
        # its other runs in the same worker folders
        self.naming = naming
        self.counter = 0
        # Accepted references by reference key; only the missing ones are run
        self.references = dict(references or {})
        self.entries = {}
        self.misses = []
        self.checks = []
        self.probes = {}
        self.evaluations = {}
        self.refinements = {}
        # Stored states that constraint runs start from, where the circuit has holders
        self.states = states.StateStore(bench.state, bench.vdd * 1e-9, workers.circuit) if bench.state else None
        self.donor_groups = set()
        self.restarts = 0

    def name(self, prefix):
        if self.naming is not None:
            return self.naming(prefix)
        self.counter += 1
        return f"{prefix}{self.counter}"

    def clock_to_q_estimate(self, clock_slew):
        return max(tables.interpolate(table, clock_slew, self.load)
                   for (pin, name), table in self.delays.items() if name.startswith("cell_"))

    def entry_info(self, key):
        """Clock-to-Q estimate and relaxed skew of one (kind, edge, clock slew, data slew) entry."""
        if key not in self.entries:
            kind, edge, clock_slew, data_slew = key
            estimate = self.clock_to_q_estimate(clock_slew)
            # A hold takes its relaxed setup from the slew that sets its low phase, as its reference does
            slew = data_slew if kind == "setup" else self.bench.hold_slew(data_slew)
            relaxed = relaxed_skew(estimate, self.bench.ramp(clock_slew), self.bench.ramp(slew))
            self.entries[key] = {"estimate": estimate, "relaxed": relaxed}
        return self.entries[key]

    def reference_key(self, key):
        """Setup entries that capture the same level at one clock slew share a reference. Hold
        entries share one where they also share a low phase, which holds a leaving ramp."""
        kind, edge, clock_slew, data_slew = key
        captured = self.bench.captured_high(kind, edge)
        if kind == "setup":
            return (captured, clock_slew)
        return (captured, clock_slew, self.bench.hold_slew(data_slew))

    def reference_data_slew(self):
        return float(self.bench.relaxed_slew)

    def state_groups(self, key):
        """Donor groups whose stored states an entry's runs may start from: the conditioning run
        of its level and clock slew, and for a hold the hold reference it shares."""
        kind, edge, clock_slew, data_slew = key
        captured = self.bench.captured_high(kind, edge)
        if kind == "setup":
            return [("setup", captured, clock_slew)]
        return [("hold", captured, clock_slew, self.bench.hold_slew(data_slew)), ("setup", captured, clock_slew)]

    def constraint_run(self, prefix, kind, edge, clock_slew, data_slew, setup, hold, estimate, groups,
                       donor=False, arrives=True, arriving_slew=None):
        """Evaluation and stimulus of one constraint run, started from the stored state of `groups`
        that agrees with its stimulus longest; (None, None) where no data pulse exists."""
        stimulus = self.bench.constraint_stimulus(kind, edge, clock_slew, data_slew, self.load,
                                                  setup, hold, estimate, arrives, arriving_slew)
        if stimulus is None:
            return None, None
        # The judge reads the run from the start of the test clock ramp on
        latest = stimulus.timing["clock"] - self.bench.ramp(clock_slew)
        start = (self.states.start(stimulus.waves, stimulus.loads, groups, latest, self.workers.circuit)
                 if self.states else None)
        if start:
            self.restarts += 1
        evaluation = self.bench.evaluation(self.name(prefix), stimulus.waves, stimulus.loads, stimulus.stop,
                                           start[:2] if start else None, donor)
        return evaluation, stimulus

    def run_state_donors(self, groups):
        """One conditioning run for each (captured level, clock slew) of `groups` not run yet: the
        setup stimulus with the data never arriving. Its stored states let every setup test and
        reference of that level and clock slew skip the conditioning pulse."""
        wanted = sorted(set(groups) - self.donor_groups)
        if self.states is None or not wanted:
            return
        part = self.workers.part
        self.workers.part = "state_donors"
        try:
            evaluations, order = [], []
            for captured, clock_slew in wanted:
                estimate = self.clock_to_q_estimate(clock_slew)
                evaluation, stimulus = self.constraint_run("s", "setup", "rise" if captured else "fall", clock_slew,
                                                           self.reference_data_slew(), None, None, estimate, [],
                                                           donor=True, arrives=False)
                evaluations.append(evaluation)
                order.append((evaluation.name, stimulus, (captured, clock_slew)))
            raws = self.workers.run(evaluations)
            for name, stimulus, group in order:
                self.states.add(("setup", *group), name, stimulus.waves, stimulus.loads, raws[name],
                                self.workers.circuit)
                self.donor_groups.add(group)
        finally:
            self.workers.part = part

    def settle(self, keys):
        """Accepted clock-to-Q references for the given entries, measured where missing.

        A setup reference is run with setup relaxed and the data never returning, at the kit
        grid's first data slew, because the data slew moves it by hundredths of a picosecond only.
        It is accepted when one more step of relaxation moves it by less than the tolerance. A
        hold reference is one run of the hold stimulus with the data never leaving, after the
        setup reference of its level and clock slew has settled."""
        bench = self.bench
        data_slew = self.reference_data_slew()

        def run_references(requests):
            evaluations, order = [], []
            for ref_key, skew in requests:
                captured, clock_slew = ref_key[:2]
                kind, slew = ("setup", data_slew) if len(ref_key) == 2 else ("hold", ref_key[2])
                edge = "rise" if captured == (kind == "setup") else "fall"
                estimate = self.clock_to_q_estimate(clock_slew)
                # A hold reference is also the donor of the hold tests that share it
                with about(reference_words(ref_key)):
                    evaluation, stimulus = self.constraint_run("r", kind, edge, clock_slew, slew, skew, None,
                                                               estimate, [("setup", captured, clock_slew)],
                                                               donor=kind == "hold")
                evaluations.append(evaluation)
                order.append((evaluation.name, stimulus, ref_key, skew))
            raws = self.workers.run(evaluations)
            values = []
            for name, stimulus, ref_key, skew in order:
                with about(reference_words(ref_key)):
                    capture = bench.judge(raws[name], stimulus.timing, None, None)
                if not capture.passed:
                    raise CharacteriseError(f"{reference_words(ref_key)}: the run at setup skew {skew * 1e12:.2f} ps "
                                            f"does not capture ({capture.reason})")
                values.append(capture.clock_to_q)
                if len(ref_key) == 3 and self.states is not None:
                    self.states.add(("hold", *ref_key), name, stimulus.waves, stimulus.loads, raws[name],
                                    self.workers.circuit)
            return values

        def relaxed(ref_key):
            captured, clock_slew = ref_key[:2]
            probe = ("setup", "rise" if captured else "fall", clock_slew, data_slew)
            if len(ref_key) == 3:
                probe = ("hold", "fall" if captured else "rise", clock_slew, ref_key[2])
            return self.entry_info(probe)["relaxed"]

        missing = {self.reference_key(key) for key in keys} - set(self.references)
        setups = {ref_key[:2] for ref_key in missing} - set(self.references)
        holds = sorted(ref_key for ref_key in missing if len(ref_key) == 3)
        if not missing:
            return
        self.run_state_donors({ref_key[:2] for ref_key in missing})
        self.log(f"  constraints: settling {len(setups)} setup and running {len(holds)} hold references")
        part = self.workers.part
        self.workers.part = "references"
        try:
            if setups:
                items = {ref_key: (relaxed(ref_key), relaxed(ref_key), 1) for ref_key in sorted(setups)}
                try:
                    self.references.update(search.settle_references(items, run_references,
                                                                    bench.settings.reference_tolerance,
                                                                    bench.settings.max_doublings))
                except search.SearchError as problem:
                    raise named_failures(problem, reference_words, "setup references") from None
            if holds:
                requests = [(ref_key, relaxed(ref_key)) for ref_key in holds]
                for (ref_key, skew), value in zip(requests, run_references(requests)):
                    self.references[ref_key] = search.Reference(ref_key, skew, value, 1)
        finally:
            self.workers.part = part

    def limit(self, key, pushout_pct):
        """Reference clock-to-Q of an entry and the largest clock-to-Q that passes."""
        reference = self.references[self.reference_key(key)].value
        return reference, (1 + pushout_pct / 100) * reference

    def constraint_outcomes(self, requests, pushout_pct):
        """Outcome of each (entry, skew), all run in one round."""
        bench = self.bench
        self.settle([key for key, _ in requests])
        evaluations, order, outcomes = [], [], {}
        for position, (key, skew) in enumerate(requests):
            kind, edge, clock_slew, data_slew = key
            entry = self.entry_info(key)
            setup, hold = (skew, None) if kind == "setup" else (entry["relaxed"], skew)
            with about(f"{entry_words(key)}, skew {skew * 1e12:.2f} ps"):
                evaluation, stimulus = self.constraint_run("c", kind, edge, clock_slew, data_slew, setup, hold,
                                                           entry["estimate"], self.state_groups(key))
                if evaluation is None:
                    outcomes[position] = search.Outcome(False, None)
                    continue
                check_judgeable(stimulus.timing, self.limit(key, pushout_pct)[0], pushout_pct)
            evaluations.append(evaluation)
            order.append((position, evaluation.name, stimulus.timing, key, skew))
        raws = self.workers.run(evaluations)
        for position, name, timing, key, skew in order:
            reference, _ = self.limit(key, pushout_pct)
            with about(f"{entry_words(key)}, skew {skew * 1e12:.2f} ps"):
                capture = bench.judge(raws[name], timing, reference, pushout_pct)
            outcomes[position] = search.Outcome(capture.passed, capture.clock_to_q)
        return [outcomes[position] for position in range(len(requests))]

    def run_searches(self, brackets, pushout_pct, part):
        """One lock-step search over the given brackets, with every known outcome."""
        if not brackets:
            return {}
        settings = self.bench.settings

        def evaluate(requests):
            return self.constraint_outcomes(requests, pushout_pct)

        def progress(round_number, open_searches, count):
            self.log(f"  constraints: {part} round {round_number}, {open_searches} open searches, "
                     f"{count} evaluations")

        known = {bracket.key: self.probes[bracket.key] for bracket in brackets if bracket.key in self.probes}
        self.workers.part = part
        try:
            results = search.lockstep(brackets, evaluate, resolution=settings.resolution,
                                      max_doublings=settings.max_doublings, slots=self.workers.jobs,
                                      known=known, progress=progress)
        except search.SearchError as problem:
            raise named_failures(problem, entry_words, f"{part.replace('_', ' ')} searches") from None
        self.evaluations.setdefault(part, []).extend(result.evaluations for result in results.values())
        return results

    def constraint_points(self, entries, pushout_pct, seeds=None, part="grid"):
        """Least passing skew of each (kind, edge, clock slew, data slew) entry.

        Seeded entries start from their (fail end, pass end). The others go in stages. At the
        first data slew the least and greatest clock slews of an arc start from a wide bracket and
        the clock slews between from a line through both. Then at each clock slew the last data
        slew starts from the first, and the data slews between from a line through both."""
        seeds = seeds or {}
        self.settle(entries)

        def bracket(key, fail_end, pass_end):
            try:
                return search.Bracket(key, fail_end, pass_end, *self.limit(key, pushout_pct))
            except search.SearchError as problem:
                raise named_failures(problem, entry_words, f"{part.replace('_', ' ')} searches") from None

        groups = {}
        for key in entries:
            if key not in seeds:
                groups.setdefault(key[:3], []).append(key)
        firsts = {group: min(keys, key=lambda key: key[3]) for group, keys in groups.items()}
        lasts = {group: max(keys, key=lambda key: key[3]) for group, keys in groups.items() if len(keys) > 1}

        # Search the seeded entries and the outer clock slews at each first data slew
        columns = {}
        for key in firsts.values():
            columns.setdefault((key[0], key[1], key[3]), []).append(key)
        outer, inner = [], {}
        for column, keys in columns.items():
            keys.sort(key=lambda key: key[2])
            outer += [keys[0], keys[-1]] if len(keys) > 1 else keys
            for key in keys[1:-1]:
                inner[key] = (keys[0], keys[-1])
        brackets = [bracket(key, *seeds[key]) for key in entries if key in seeds]
        for key in outer:
            pass_end = self.entry_info(key)["relaxed"]
            brackets.append(bracket(key, -pass_end, pass_end))
        results = self.run_searches(brackets, pushout_pct, part)

        def from_line(key, low_key, high_key, axis):
            """Bracket around the line through two results along one slew axis."""
            share = (key[axis] - low_key[axis]) / (high_key[axis] - low_key[axis])
            low, high = results[low_key].skew, results[high_key].skew
            centre = low + share * (high - low)
            margin = 10e-12 + 0.4 * abs(high - low)
            return bracket(key, centre - margin, centre + margin)

        # Seed the clock slews between from a line through the outer ones
        brackets = [from_line(key, low_key, high_key, 2) for key, (low_key, high_key) in inner.items()]
        results.update(self.run_searches(brackets, pushout_pct, part))

        # Seed each last data slew from the first
        brackets = []
        for group, key in lasts.items():
            first = firsts[group]
            centre = results[first].skew
            margin = 10e-12 + 0.3 * abs(self.bench.ramp(key[3]) - self.bench.ramp(first[3]))
            brackets.append(bracket(key, centre - margin, centre + margin))
        results.update(self.run_searches(brackets, pushout_pct, part))

        # Seed the data slews between from a line through both
        brackets = []
        for group, keys in groups.items():
            if group not in lasts:
                continue
            first, last = firsts[group], lasts[group]
            brackets += [from_line(key, first, last, 3) for key in keys if key not in (first, last)]
        results.update(self.run_searches(brackets, pushout_pct, part))
        return {key: result.skew for key, result in results.items()}

    def bound_checks(self, centres, pushout_pct):
        """Judge each (key, interpolated value) by two runs just inside the bound on either side.

        A pass at value + bound and a fail at value - bound put the boundary within the bound.
        The bound is taken from the interpolated value as max(2 ps, 5% of it / 1.05), which is
        never wider than the bound measured from the simulated value. Both runs are rounded toward
        the value onto the search lattice, which only tightens the check and lets a later search
        of the same point start from them. A side that an earlier run of the point settles by
        monotonicity is not run again. The lower side runs first, and a pass there shows a
        pessimistic table without the upper run."""
        settings = self.bench.settings
        step = settings.resolution
        sides = {}
        for key, value in centres.items():
            bound = max(settings.bound_abs, settings.bound_pct / 100 * abs(value) / (1 + settings.bound_pct / 100))
            upper = math.floor((value + bound) / step + 1e-9) * step
            lower = math.ceil((value - bound) / step - 1e-9) * step
            sides[key] = {"upper": (upper, self.known_outcome(key, upper)),
                          "lower": (lower, self.known_outcome(key, lower))}

        # Run the lower sides, then the upper sides that are still needed
        self.workers.part = "own_check"
        for side in ("lower", "upper"):
            wanted = [key for key, found in sides.items() if found[side][1] is None and
                      (side == "lower" or found["lower"][1] is False)]
            requests = [(key, sides[key][side][0]) for key in wanted]
            outcomes = self.constraint_outcomes(requests, pushout_pct) if requests else []
            for (key, skew), outcome in zip(requests, outcomes):
                sides[key][side] = (skew, outcome.passed)
                self.probes.setdefault(key, []).append((skew, outcome))

        verdicts = {}
        for key, found in sides.items():
            upper, lower = found["upper"][1], found["lower"][1]
            if lower:
                verdicts[key] = "table pessimistic"
            elif upper:
                verdicts[key] = "inside"
            else:
                verdicts[key] = "table optimistic"
        return verdicts

    def known_outcome(self, key, skew):
        """True or False where an earlier run of the entry settles a run at `skew` by monotonicity
        (a pass at or below it, a fail at or above it), else None."""
        runs = self.probes.get(key, ())
        if any(outcome.passed and earlier <= skew for earlier, outcome in runs):
            return True
        if any(not outcome.passed and earlier >= skew for earlier, outcome in runs):
            return False
        return None

    def seed_from_probes(self, key, value, margin):
        """(fail end, pass end) of a new entry: its own check runs where there are any, else the
        interpolated value plus and minus the margin."""
        runs = self.probes.get(key, ())
        passes = [skew for skew, outcome in runs if outcome.passed]
        fails = [skew for skew, outcome in runs if not outcome.passed]
        if passes and fails and max(fails) < min(passes):
            return max(fails), min(passes)
        if fails and not passes:
            return max(fails), max(fails) + 2 * margin
        if passes and not fails:
            return min(passes) - 2 * margin, min(passes)
        return value - margin, value + margin

    def constraint_tables(self, grid):
        """Setup and hold tables of the four arcs from one (clock slews, data slews) grid."""
        builder = TableBuilder({arc: [(self, arc)] for arc in ARCS}, {arc: grid for arc in ARCS}, self.log)
        built = builder.build()
        self.checks.extend(builder.checks)
        self.misses.extend(builder.misses)
        for arc, count in builder.refinements.items():
            self.refinements[arc] = self.refinements.get(arc, 0) + count
        return built

    def assemble_constraint(self, arc, grid, found):
        clock_slews, data_slews = grid
        values = np.array([[found[(*arc, c, d)] for d in data_slews] for c in clock_slews])
        return tables.Table(np.array(clock_slews), np.array(data_slews), values)


def merged_verdict(verdicts):
    """Verdict of an entry that is the largest of its members: optimistic where any member's
    boundary lies above the upper side, inside where any lies between, else pessimistic."""
    for verdict in ("table optimistic", "inside"):
        if verdict in verdicts:
            return verdict
    if not verdicts or set(verdicts) != {"table pessimistic"}:
        raise CharacteriseError(f"an own check has no verdict to merge ({sorted(set(verdicts))})")
    return "table pessimistic"


class TableBuilder:
    """Constraint tables of written arcs, each the largest of its members' entries, on grids that
    gain points where a cell centre or edge middle falls outside the bound of the written table.

    `arcs` maps each written arc to its members, (search, (kind, edge)), which share the arc's
    grid. A select pin's arc has one member for each stored level; every other arc has one."""

    def __init__(self, arcs, grids, log=print):
        self.arcs = {arc: list(members) for arc, members in arcs.items()}
        self.grids = {arc: tuple(np.asarray(axis, dtype=float) for axis in grids[arc]) for arc in self.arcs}
        self.log = log
        self.searches = []
        for members in self.arcs.values():
            for search, _ in members:
                if search not in self.searches:
                    self.searches.append(search)
        self.settings = self.searches[0].bench.settings
        self.checks, self.misses, self.refinements = [], [], {}

    def words(self, arc):
        return " ".join(arc)

    def member_values(self, arc, found, c, d):
        return [found[search][(*sub, c, d)] for search, sub in self.arcs[arc]]

    def assemble(self, arc, found):
        clock_slews, data_slews = self.grids[arc]
        members = []
        for search, sub in self.arcs[arc]:
            values = np.array([[found[search][(*sub, c, d)] for d in data_slews] for c in clock_slews])
            members.append(tables.Table(np.array(clock_slews), np.array(data_slews), values))
        written = tables.Table(np.array(clock_slews), np.array(data_slews),
                               np.maximum.reduce([member.values for member in members]))
        return written, members

    def judge(self, points):
        """Merged verdict of each (arc, clock slew, data slew) at its written value, each member's
        runs in its own search."""
        pushout = self.settings.liberty_pushout_pct
        found = {}
        for search in self.searches:
            centres, owners = {}, {}
            for (arc, c, d), value in points.items():
                for member, sub in self.arcs[arc]:
                    if member is search:
                        centres[(*sub, c, d)] = value
                        owners[(*sub, c, d)] = (arc, c, d)
            if centres:
                for key, verdict in search.bound_checks(centres, pushout).items():
                    found.setdefault(owners[key], []).append(verdict)
        return {point: merged_verdict(found.get(point, [])) for point in points}

    def build(self):
        settings = self.settings
        pushout = settings.liberty_pushout_pct
        found = {search: {} for search in self.searches}
        verdicts, seeds, built, members = {}, {search: {} for search in self.searches}, {}, {}
        open_arcs = list(self.arcs)
        for refinement in range(settings.max_refinements + 1):
            wanted = {search: [] for search in self.searches}
            for arc in open_arcs:
                for search, sub in self.arcs[arc]:
                    wanted[search] += [(*sub, c, d) for c in self.grids[arc][0] for d in self.grids[arc][1]
                                       if (*sub, c, d) not in found[search]]
            self.log(f"  constraints: {sum(len(keys) for keys in wanted.values())} table entries")
            part = "grid" if refinement == 0 else "refinement"
            for search, keys in wanted.items():
                if keys:
                    found[search].update(search.constraint_points(keys, pushout, seeds[search], part))
            for arc in open_arcs:
                built[arc], members[arc] = self.assemble(arc, found)

            # Check points whose interpolated value did not change keep their verdict
            points = {}
            for arc in open_arcs:
                for c, d, role in check_points(self.grids[arc]):
                    value = tables.interpolate(built[arc], c, d)
                    if verdicts.get((arc, c, d), (None, None))[0] != value:
                        points[(arc, c, d)] = value
            self.log(f"  constraints: own check at {len(points)} points between the grid points")
            for point, verdict in self.judge(points).items():
                verdicts[point] = (points[point], verdict)

            # Plan the splits of every open arc from all its check points
            still_open, seeds = [], {search: {} for search in self.searches}
            for arc in open_arcs:
                failing = []
                for c, d, role in check_points(self.grids[arc]):
                    verdict = verdicts[(arc, c, d)][1]
                    if verdict != "inside":
                        self.log(f"  constraints: {self.words(arc)} {role} at clock {c * 1e12:.1f} ps, data "
                                 f"{d * 1e12:.1f} ps: {verdict}")
                        failing.append((c, d, role))
                if not failing or refinement == settings.max_refinements:
                    continue
                failing_clock, failing_data = measured_splits(failing, self.grids[arc])
                self.log(f"  constraints: {self.words(arc)} gains {len(failing_clock)} clock and "
                         f"{len(failing_data)} data slews")
                self.refinements[arc] = self.refinements.get(arc, 0) + 1
                grid = self.grids[arc]
                clock_slews = np.array(sorted(set(grid[0]) | {split_value(grid[0], c) for c in failing_clock}))
                data_slews = np.array(sorted(set(grid[1]) | {split_value(grid[1], d) for d in failing_data}))
                self.grids[arc] = (clock_slews, data_slews)
                for (search, sub), table in zip(self.arcs[arc], members[arc]):
                    for c in clock_slews:
                        for d in data_slews:
                            if (*sub, c, d) not in found[search]:
                                value = tables.interpolate(table, c, d)
                                seeds[search][(*sub, c, d)] = search.seed_from_probes(
                                    (*sub, c, d), value, max(5e-12, 0.05 * abs(value)))
                still_open.append(arc)
            open_arcs = still_open
            if not open_arcs:
                break

        # Measure the error of every check point still outside the bound
        measured = {}
        outside = [(arc, c, d) for arc in self.arcs for c, d, _ in check_points(self.grids[arc])
                   if verdicts[(arc, c, d)][1] != "inside"]
        if outside:
            self.log(f"  constraints: measuring {len(outside)} points outside the bound")
            for search in self.searches:
                wanted = {}
                for arc, c, d in outside:
                    for (member, sub), table in zip(self.arcs[arc], members[arc]):
                        if member is search:
                            value = tables.interpolate(table, c, d)
                            wanted[(*sub, c, d)] = search.seed_from_probes((*sub, c, d), value,
                                                                            max(20e-12, 0.2 * abs(value)))
                if wanted:
                    found[search].update(search.constraint_points(list(wanted), pushout, wanted, "missed_points"))
            measured = {(arc, c, d): max(self.member_values(arc, found, c, d)) for arc, c, d in outside
                        if all((*sub, c, d) in found[search] for search, sub in self.arcs[arc])}

        for arc in self.arcs:
            rows = []
            for c, d, role in check_points(self.grids[arc]):
                table_value = tables.interpolate(built[arc], c, d)
                verdict = verdicts[(arc, c, d)][1]
                row = {"arc": self.words(arc), "point": role, "clock_slew": c, "data_slew": d,
                       "table": table_value, "verdict": verdict, "gates": True}
                if verdict != "inside":
                    if (arc, c, d) not in measured:
                        raise CharacteriseError(
                            f"{self.searches[0].bench.spec.name}: the own check of {self.words(arc)}, {role} at "
                            f"clock {c * 1e12:.1f} ps, data {d * 1e12:.1f} ps lies outside the bound and was not "
                            f"measured")
                    ok, allowed = within_bound(table_value, measured[(arc, c, d)], settings)
                    row.update(simulated=measured[(arc, c, d)], error=abs(table_value - measured[(arc, c, d)]),
                               allowed=allowed, passed=ok)
                else:
                    allowed = max(settings.bound_abs, settings.bound_pct / 100 * abs(table_value)
                                  / (1 + settings.bound_pct / 100))
                    # Bracketed inside the bound by two runs; the error itself was not measured
                    row.update(error=None, allowed=allowed, passed=True)
                rows.append(row)
            worst = worst_row(rows)
            self.checks.extend(rows)
            if not worst["passed"]:
                self.misses.append((arc, worst["error"], worst["allowed"]))
        return built
