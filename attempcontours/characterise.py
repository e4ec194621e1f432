"""Flip-flop characterisation."""

import json
import math
import os
import shutil
import signal
import time as clock
from concurrent.futures import FIRST_EXCEPTION, BrokenExecutor, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, measure, runs, search, states, tables
from .ngspice import Evaluation, die_with_parent, run_batch

TRANSIENT = "Transient Analysis"

# Rough output settling time per farad of load, used only to space edges; a waveform that has not
# settled when the next edge comes is an error, so a low value cannot pass silently.
SETTLE_PER_FARAD = 15e3


class CharacteriseError(Exception):
    pass


class SettleError(CharacteriseError):
    """An output had not settled before the next clock edge."""


# Times the settling part of the clock-to-Q edge spacing may double after a settle error
SETTLE_RETRIES = 2


@dataclass
class CellSpec:
    """Pin roles of one flip-flop, from the kit description."""

    name: str
    clock: str
    data: str
    outputs: dict            # pin -> True when it carries the inverted state
    inactive: dict           # other inputs -> logic level that keeps them inactive
    ff: dict                 # Liberty ff attributes

    @property
    def inputs(self):
        return [self.clock, self.data, *self.inactive]

    @classmethod
    def from_kit(cls, name, table):
        try:
            return cls(
                name=name,
                clock=table["clock"],
                data=table["data"],
                outputs={pin: bool(inverted) for pin, inverted in table["outputs"].items()},
                inactive={pin: int(level) for pin, level in table.get("inactive", {}).items()},
                ff=dict(table["ff"]),
            )
        except (KeyError, TypeError, ValueError) as problem:
            raise CharacteriseError(f"cell {name}: incomplete pin roles in the kit description ({problem})") from None


@dataclass
class Settings:
    """Bench settings with their defaults."""

    liberty_pushout_pct: float = 2.0
    pushout_pct: float = 10.0
    resolution: float = 0.25e-12
    max_doublings: int = 4
    reference_tolerance: float = 0.0025
    bound_pct: float = 5.0
    bound_abs: float = 2e-12
    max_refinements: int = 6
    seconds_per_evaluation: float = 3.0
    seconds_per_load: float = 3.0
    options: decks.SimOptions = field(default_factory=decks.SimOptions)


def start_worker(parent):
    """Pool worker set-up: end with the run, and leave SIGINT and SIGTERM to the run."""
    die_with_parent(parent)
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)


def timed_batch(*arguments):
    """One batch in a worker, with its own wall time."""
    started = clock.monotonic()
    results = run_batch(*arguments)
    return results, clock.monotonic() - started


class Workers:
    """Splits the evaluations of one round evenly over one run folder per worker."""

    def __init__(self, folder, jobs, circuit, spiceinit, settings, log=print):
        self.folder = Path(folder)
        self.jobs = max(1, int(jobs))
        self.circuit = circuit
        self.spiceinit = spiceinit
        self.settings = settings
        self.log = log
        self.transients = 0
        self.batches = 0
        self.seconds = 0.0
        self.worker_seconds = 0.0
        self.part = "other"
        self.parts = {}
        self.pool = None
        if self.jobs > 1:
            self.pool = ProcessPoolExecutor(max_workers=self.jobs, initializer=start_worker,
                                            initargs=(os.getpid(),))

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(abort=kind is not None)

    def close(self, abort=False):
        """End the pool. An abort kills the workers, and with them their ngspice, because a plain
        shutdown waits for every running batch."""
        if self.pool is None:
            return
        if abort:
            for process in list(self.pool._processes.values()):
                process.kill()
        self.pool.shutdown(cancel_futures=abort)
        self.pool = None

    def run(self, evaluations, keep=()):
        if not evaluations:
            return {}
        names = [evaluation.name for evaluation in evaluations]
        if len(set(names)) != len(names):
            raise CharacteriseError("two evaluations of one round share a name")
        shares = [evaluations[k::self.jobs] for k in range(self.jobs)]
        shares = [share for share in shares if share]
        started = clock.monotonic()
        futures = []
        for number, share in enumerate(shares):
            folder = self.folder / f"worker{number}"
            folder.mkdir(parents=True, exist_ok=True)
            expected = self.settings.seconds_per_load + len(share) * self.settings.seconds_per_evaluation
            wanted = [name for name in keep if name in {e.name for e in share}]
            arguments = (folder, self.circuit, share, expected, self.spiceinit, wanted)
            futures.append(self.pool.submit(timed_batch, *arguments) if self.pool else timed_batch(*arguments))
        # Raise the first batch error at once, so that the run ends without waiting for the others
        if self.pool:
            wait(futures, return_when=FIRST_EXCEPTION)
            failed = [future for future in futures if future.done() and future.exception() is not None]
            futures = failed + [future for future in futures if future not in failed]
        results = {}
        round_seconds = 0.0
        for future in futures:
            try:
                found, seconds = future if isinstance(future, tuple) else future.result()
            except BrokenExecutor:
                raise CharacteriseError(f"a worker under {self.folder} ended before its batch did") from None
            results.update(found)
            round_seconds += seconds
        wall = clock.monotonic() - started
        self.worker_seconds += round_seconds
        self.transients += len(evaluations)
        self.batches += len(shares)
        self.seconds += wall

        # Book the round to the part of the work that asked for it
        part = self.parts.setdefault(self.part, {"transients": 0, "batches": 0, "rounds": 0,
                                                 "worker_seconds": 0.0, "wall_seconds": 0.0})
        part["transients"] += len(evaluations)
        part["batches"] += len(shares)
        part["rounds"] += 1
        part["worker_seconds"] += round_seconds
        part["wall_seconds"] += wall
        return results


@dataclass
class Stimulus:
    """Waveforms by input pin, loads by output pin, stop time and timing of one constraint run."""

    waves: dict
    loads: dict
    stop: float
    timing: dict


class CellBench:
    """Builds the evaluations of one cell at one corner and measures their raw files."""

    def __init__(self, spec, vdd, thresholds, settings, data_slew, relaxed_slew=None, hold_slews=(), state=()):
        self.spec = spec
        self.vdd = vdd
        self.thresholds = thresholds
        self.settings = settings
        # Slew of the sharp conditioning edges, and of a data edge that is relaxed away from the clock
        self.data_slew = data_slew
        self.relaxed_slew = data_slew if relaxed_slew is None else relaxed_slew
        # Data slews whose leaving ramps set the low phases of hold tests
        self.hold_slews = sorted(float(slew) for slew in hold_slews)
        self.vectors = ["v(" + decks.node(pin) + ")" for pin in [*spec.inputs, *spec.outputs]]
        # State nodes, each with a holder in the circuit (decks.state_nodes)
        self.state = list(state)

    def level(self, logic):
        return self.vdd if logic else 0.0

    def ramp(self, slew):
        return max(self.thresholds.ramp_time(slew, True), self.thresholds.ramp_time(slew, False))

    def evaluation(self, name, waves, loads, stop, start=None, donor=False):
        """One transient of the given waveforms. A run with a `start` (time, state by node) begins
        there from that state, and a donor also writes every state node."""
        offset, state = (start[0], start[1]) if start else (0.0, None)
        # Round the stop time as the deck prints it, so the raw check compares like with like
        stop = float(f"{stop - offset:.9g}")
        if not stop > 0:
            raise CharacteriseError(f"a run that starts at {offset:.6g} s ends before it starts")
        setup = [decks.alter_source(pin, decks.shift_points(points, offset) if offset else points)
                 for pin, points in waves.items()]
        setup += [decks.alter_load(pin, farads) for pin, farads in loads.items()]
        if state is not None and not self.state:
            raise CharacteriseError("a run cannot start from a stored state in a circuit without holders")
        setup += decks.holder_alters(self.state, state)
        vectors = list(self.vectors)
        if donor:
            vectors += [f"v({name})" for name in self.state if f"v({name})" not in vectors]
        return Evaluation(name=name, setup=setup, analysis=decks.transient(stop, self.settings.options),
                          vectors=vectors, plot=TRANSIENT, stop_time=stop, start_time=offset)

    def quiet_inputs(self, horizon):
        return {pin: decks.constant(self.level(level), horizon) for pin, level in self.spec.inactive.items()}

    # Clock-to-Q

    def clock_to_q(self, name, slew, load, stretch=1):
        """Three clock edges: the first stores 0, the second captures 1, the third captures 0.

        The clock stays high and low for the settle time each, which holds a full ramp plus the
        output's settling; `stretch` multiplies the settling part after an output failed to settle."""
        ramp = self.ramp(slew)
        settle = ramp + stretch * (1e-9 + SETTLE_PER_FARAD * load)
        first = 0.2e-9 + ramp
        edges = [first, first + 2 * settle, first + 4 * settle]
        stop = edges[2] + settle
        horizon = 2 * stop
        data_slew = self.data_slew
        # Change the data just after the falling clock ramp, a full high phase after the capture
        # and at least 1 ns before the next ramp starts
        change = settle + (ramp + self.ramp(data_slew)) / 2
        waves = {
            self.spec.clock: decks.clock_wave(edges, settle, slew, self.vdd, self.thresholds, horizon),
            self.spec.data: decks.waveform(False, [decks.Edge(edges[0] + change, True, data_slew),
                                                   decks.Edge(edges[1] + change, False, data_slew)],
                                           self.vdd, self.thresholds, horizon),
            **self.quiet_inputs(horizon),
        }
        loads = {pin: load for pin in self.spec.outputs}
        timing = {"edges": edges, "settle": settle, "slew": slew, "load": load, "ramp": ramp}
        return self.evaluation(name, waves, loads, stop), timing

    def measure_clock_to_q(self, raw, timing):
        """Delay and transition of every output at the capturing edges."""
        time = raw["time"]
        clock_wave = raw["v(" + decks.node(self.spec.clock) + ")"]
        edges = timing["edges"]
        result = {}
        for pin, inverted in self.spec.outputs.items():
            wave = raw["v(" + decks.node(pin) + ")"]
            for number, stored in ((1, 1), (2, 0)):
                rising = bool(stored) != inverted
                start = edges[number] - self.ramp(timing["slew"])
                t_clock, delay = measure.delay(time, clock_wave, wave, self.vdd, self.thresholds, True, rising, start)
                slew = measure.transition(time, wave, self.vdd, self.thresholds, rising, t_clock)
                if delay is None or slew is None:
                    raise CharacteriseError(f"{pin} shows no complete edge after clock edge {number + 1}")
                before_next = edges[number] + 2 * timing["settle"] - timing["ramp"]
                settled = np.interp(before_next, time, wave)
                target = self.vdd if rising else 0.0
                if abs(settled - target) > 0.02 * self.vdd:
                    raise SettleError(
                        f"{pin} is at {settled:.3f} V, not settled to {target:.3f} V before the next edge "
                        f"(slew {timing['slew']:.3g} s, load {timing['load']:.3g} F)")
                edge = "rise" if rising else "fall"
                result[(pin, "cell_" + edge)] = delay
                result[(pin, edge + "_transition")] = slew
        return result

    # Constraints

    def captured_high(self, kind, edge):
        """Level that the test edge captures: setup of a rising D and hold of a falling D capture 1."""
        return (kind == "setup") == (edge == "rise")

    def setup_slew(self, kind, data_slew):
        """Slew of the edge that arrives: the data slew under test for a setup, and for a hold
        the relaxed edge that the clock-to-Q references are run with."""
        return data_slew if kind == "setup" else self.relaxed_slew

    def constraint(self, name, kind, edge, clock_slew, data_slew, load, setup, hold, estimate):
        """One evaluation of a setup or hold skew, run from time zero, and its timing; (None, None)
        when no data pulse exists (a fail)."""
        stimulus = self.constraint_stimulus(kind, edge, clock_slew, data_slew, load, setup, hold, estimate)
        if stimulus is None:
            return None, None
        return self.evaluation(name, stimulus.waves, stimulus.loads, stimulus.stop), stimulus.timing

    def constraint_stimulus(self, kind, edge, clock_slew, data_slew, load, setup, hold, estimate, arrives=True):
        """Waveforms of a setup or hold skew; None when no data pulse exists (a fail).

        The conditioning pulse has sharp edges, and only the test edges have the slews under test:
        the clock edge, and the data edge whose skew is searched. The data edge of a hold test that
        arrives at the relaxed setup skew has the slew of the references' edge. The clock is low
        for a fixed time before the test edge whatever the skew, because a low phase that shrinks
        with the setup skew moves clock-to-Q by up to 3% and with it the reference. The arriving
        ramp starts `margin` after the conditioning edge, and the run ends when Q has had time to
        settle after the test edge and after a leaving data ramp. With `arrives` false the data
        never takes the captured level: such a run of a setup stores the state that every setup
        test of its clock slew passes through before its data edge (states.py)."""
        captured = self.captured_high(kind, edge)
        sharp = self.data_slew
        sharp_ramp = self.ramp(sharp)
        clock_ramp = self.ramp(clock_slew)
        setup_slew = self.setup_slew(kind, data_slew)
        # The arriving edge makes the captured level, and the leaving edge the other one
        arriving = decks.ramp_before(setup_slew, captured, self.thresholds)
        leaving = self.thresholds.ramp_time(data_slew, not captured) - decks.ramp_before(
            data_slew, not captured, self.thresholds)
        settle = max(1e-9, 3 * estimate)
        margin = 2 * estimate + 0.3e-9
        lead = max(setup, 0.0) if setup is not None else 0.0
        first = 0.1e-9 + sharp_ramp
        low = self.low_phase(kind, sharp_ramp, clock_ramp, data_slew, settle)
        high = max(sharp_ramp + settle, margin + lead + arriving - low)
        second = first + high + low
        stop = second + 1.5 * estimate + 0.2e-9
        if hold is not None:
            # A negative hold starts the leaving ramp before the clock, and it may end after it
            stop = max(stop, second + hold + leaving + estimate + 0.3e-9)
        horizon = 2 * stop
        if arrives:
            pulse = decks.data_pulse(captured, second, setup, hold, data_slew, self.vdd, self.thresholds, horizon,
                                     setup_slew=setup_slew)
        elif setup is None and hold is None:
            pulse = decks.constant(self.level(not captured), horizon)
        else:
            raise CharacteriseError("data that never arrives has no setup or hold skew")
        if pulse is None:
            return None
        clock_edges = [decks.Edge(first, True, sharp), decks.Edge(first + high, False, sharp),
                       decks.Edge(second, True, clock_slew)]
        waves = {
            self.spec.clock: decks.waveform(False, clock_edges, self.vdd, self.thresholds, horizon),
            self.spec.data: pulse,
            **self.quiet_inputs(horizon),
        }
        loads = {pin: load for pin in self.spec.outputs}
        timing = {"clock": second, "captured": captured, "clock_slew": clock_slew, "stop": float(f"{stop:.9g}")}
        return Stimulus(waves, loads, stop, timing)

    def hold_slew(self, data_slew):
        """Data slew whose leaving ramp a hold test's low phase holds: the least of `hold_slews`
        at or above `data_slew`, so that entries and check points between two of them share one
        low phase and one reference."""
        for slew in self.hold_slews:
            if slew >= data_slew * (1 - 1e-9):
                return slew
        return float(data_slew)

    def low_phase(self, kind, sharp_ramp, clock_ramp, data_slew, settle):
        """Time from the falling conditioning edge to the test edge, both crossings.

        In a hold test the clock also stays low for a whole leaving ramp. A slow leaving ramp with
        a negative hold otherwise starts while the clock is still high, so the master never holds
        the clean captured level and the entry follows the length of the low phase."""
        low = (sharp_ramp + clock_ramp) / 2 + settle
        if kind == "hold":
            low += max(self.thresholds.ramp_time(self.hold_slew(data_slew), rising) for rising in (True, False))
        return low

    def judge(self, raw, timing, reference, pushout_pct):
        time = raw["time"]
        clock_wave = raw["v(" + decks.node(self.spec.clock) + ")"]
        start = timing["clock"] - self.ramp(timing["clock_slew"])
        # A restarted run must hold all that the judge reads
        if time[0] > start:
            raise CharacteriseError(f"a constraint run starts at {time[0]:.6g} s, after the test clock ramp "
                                    f"starts at {start:.6g} s")
        t_clock = measure.first_crossing(time, clock_wave, self.vdd * self.thresholds.input_rise, True, start)
        if t_clock is None:
            raise CharacteriseError("the test clock edge has no threshold crossing")
        pin, inverted = next(iter(self.spec.outputs.items()))
        rising = timing["captured"] != inverted
        return measure.judge_capture(time, raw["v(" + decks.node(pin) + ")"], t_clock, self.vdd,
                                     self.thresholds, rising, reference, pushout_pct)


# Time that Q needs after its latest passing crossing to reach its rail's band
JUDGE_MARGIN = 0.1e-9


def check_judgeable(timing, reference, pushout_pct):
    """Fail when a constraint run stops too soon after the test clock for a capture at the
    push-out limit to settle, since the run would call it a fail."""
    latest = timing["clock"] + (1 + pushout_pct / 100) * reference + JUDGE_MARGIN
    if timing["stop"] < latest:
        raise CharacteriseError(
            f"a constraint run stops {(timing['stop'] - timing['clock']) * 1e12:.1f} ps after the clock, too soon "
            f"to judge a clock-to-Q of up to {(1 + pushout_pct / 100) * reference * 1e12:.1f} ps; "
            f"its clock-to-Q estimate is too small")


def relaxed_skew(estimate, clock_ramp, data_ramp):
    """Four reference clock-to-Q delays plus both ramps. In a hold test `data_ramp` is the ramp
    of the leaving edge, which may start well before the clock, and the pulse still reaches its
    rail four delays before that ramp starts."""
    return 4 * estimate + clock_ramp + data_ramp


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


class Characteriser:
    """Clock-to-Q, constraint and capacitance tables of one cell at one corner."""

    def __init__(self, bench, workers, delay_grid, constraint_grid, log=print):
        self.bench = bench
        self.workers = workers
        self.delay_grid = [np.asarray(axis, dtype=float) for axis in delay_grid]
        self.constraint_grid = [np.asarray(axis, dtype=float) for axis in constraint_grid]
        self.log = log
        self.counter = 0
        self.references = {}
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
        self.counter += 1
        return f"{prefix}{self.counter}"

    # Clock-to-Q tables

    def simulate_delay_points(self, points):
        found = {}
        stretch = {point: 1 for point in points}
        remaining = list(points)
        for attempt in range(SETTLE_RETRIES + 1):
            evaluations, timings = [], {}
            for slew, load in remaining:
                evaluation, timing = self.bench.clock_to_q(self.name("q"), slew, load, stretch[(slew, load)])
                evaluations.append(evaluation)
                timings[evaluation.name] = (slew, load, timing)
            raws = self.workers.run(evaluations)
            unsettled = []
            for name, (slew, load, timing) in timings.items():
                try:
                    found[(slew, load)] = self.bench.measure_clock_to_q(raws[name], timing)
                except SettleError:
                    if attempt == SETTLE_RETRIES:
                        raise
                    stretch[(slew, load)] *= 2
                    unsettled.append((slew, load))
            if not unsettled:
                break
            self.log(f"  clock-to-Q: {len(unsettled)} points did not settle; spacing their edges wider")
            remaining = unsettled
        return found

    def delay_tables(self):
        """Clock-to-Q delay and transition tables on the kit's grid, with points added where a
        cell centre misses the interpolated table. Only grid placement: signoff judges the values."""
        settings = self.bench.settings
        slews, loads = self.delay_grid
        points, centres = {}, {}
        self.workers.part = "clock_to_q"
        for refinement in range(settings.max_refinements + 1):
            wanted = [(s, c) for s in slews for c in loads if (s, c) not in points]
            reused = {point: centres[point] for point in wanted if point in centres}
            points.update(reused)
            wanted = [point for point in wanted if point not in reused]
            self.log(f"  clock-to-Q: {len(wanted)} new grid points ({len(slews)} slews x {len(loads)} loads)")
            points.update(self.simulate_delay_points(wanted))
            built = self.assemble_delay(slews, loads, points)

            cells = [(s, c) for s in interval_centres(slews) for c in interval_centres(loads)]
            fresh = [point for point in cells if point not in centres]
            self.log(f"  clock-to-Q: {len(fresh)} new points between the grid points")
            centres.update(self.simulate_delay_points(fresh))
            failing, rows = set(), {}
            for s, c in cells:
                for key, simulated in centres[(s, c)].items():
                    value = tables.interpolate(built[key], s, c)
                    ok, allowed = within_bound(value, simulated, settings)
                    rows.setdefault(key, []).append({
                        "arc": f"{key[0]} {key[1]}", "slew": s, "load": c, "table": value,
                        "simulated": simulated, "error": abs(value - simulated), "allowed": allowed,
                        "passed": ok, "gates": False})
                    if not ok:
                        failing.add((s, c))
            if not failing or refinement == settings.max_refinements:
                break
            failing_slews, failing_loads = split_points(failing)
            self.log(f"  clock-to-Q: adding {len(failing_slews)} slews and {len(failing_loads)} loads")
            slews = np.array(sorted(set(slews) | {split_value(slews, s) for s in failing_slews}))
            loads = np.array(sorted(set(loads) | {split_value(loads, c) for c in failing_loads}))

        for key in rows:
            self.checks.append(worst_row(rows[key]))
        return built

    def keep_sample(self, folder, keep_folder):
        """Run one clock-to-Q evaluation again, keep its raw file and record what it measured."""
        slew, load = float(self.delay_grid[0][0]), float(self.delay_grid[1][0])
        evaluation, timing = self.bench.clock_to_q("kept_clock_to_q", slew, load)
        self.workers.part = "kept_sample"
        raws = self.workers.run([evaluation], keep=[evaluation.name])
        measured = self.bench.measure_clock_to_q(raws[evaluation.name], timing)
        keep_folder = Path(keep_folder)
        keep_folder.mkdir(parents=True, exist_ok=True)
        target = keep_folder / f"{self.bench.spec.name}.raw"
        shutil.move(str(raws[evaluation.name].path), target)
        record = {
            "raw": target.name,
            "plot": evaluation.plot,
            "names": ["time", *evaluation.vectors],
            "stop_time": evaluation.stop_time,
            "timing": timing,
            "cell": self.bench.spec.name,
            "vdd": self.bench.vdd,
            "thresholds": vars(self.bench.thresholds),
            "roles": {"clock": self.bench.spec.clock, "data": self.bench.spec.data,
                      "outputs": self.bench.spec.outputs, "inactive": self.bench.spec.inactive,
                      "ff": self.bench.spec.ff},
            "measured": {f"{pin} {name}": value for (pin, name), value in measured.items()},
        }
        (keep_folder / f"{self.bench.spec.name}.json").write_text(json.dumps(record, indent=1) + "\n")
        return str(target)

    def assemble_delay(self, slews, loads, points):
        keys = sorted({key for measured in points.values() for key in measured})
        built = {}
        for key in keys:
            values = np.array([[points[(s, c)][key] for c in loads] for s in slews])
            built[key] = tables.Table(np.array(slews), np.array(loads), values)
        return built

    def clock_to_q_estimate(self, delays, clock_slew, load):
        return max(tables.interpolate(table, clock_slew, load)
                   for (pin, name), table in delays.items() if name.startswith("cell_"))

    # Constraint tables

    def constraint_load(self):
        return float(self.delay_grid[1][0])

    def entry_info(self, delays, key):
        """Clock-to-Q estimate and relaxed skew of one (kind, edge, clock slew, data slew) entry."""
        if key not in self.entries:
            kind, edge, clock_slew, data_slew = key
            estimate = self.clock_to_q_estimate(delays, clock_slew, self.constraint_load())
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
                       donor=False, arrives=True):
        """Evaluation and stimulus of one constraint run, started from the stored state of `groups`
        that agrees with its stimulus longest; (None, None) where no data pulse exists."""
        stimulus = self.bench.constraint_stimulus(kind, edge, clock_slew, data_slew, self.constraint_load(),
                                                  setup, hold, estimate, arrives)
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

    def run_state_donors(self, delays, groups):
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
                estimate = self.clock_to_q_estimate(delays, clock_slew, self.constraint_load())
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

    def settle(self, delays, keys):
        """Accepted clock-to-Q references for the given entries, measured where missing.

        A setup reference is run with setup relaxed and the data never returning, at the kit
        grid's first data slew, because the data slew moves it by hundredths of a picosecond only.
        It is accepted when one more step of relaxation moves it by less than the tolerance. A
        hold reference is one run of the hold stimulus with the data never leaving, after the
        setup reference of its level and clock slew has settled."""
        bench = self.bench
        load = self.constraint_load()
        data_slew = self.reference_data_slew()

        def run_references(requests):
            evaluations, order = [], []
            for ref_key, skew in requests:
                captured, clock_slew = ref_key[:2]
                kind, slew = ("setup", data_slew) if len(ref_key) == 2 else ("hold", ref_key[2])
                edge = "rise" if captured == (kind == "setup") else "fall"
                estimate = self.clock_to_q_estimate(delays, clock_slew, load)
                # A hold reference is also the donor of the hold tests that share it
                evaluation, stimulus = self.constraint_run("r", kind, edge, clock_slew, slew, skew, None, estimate,
                                                           [("setup", captured, clock_slew)], donor=kind == "hold")
                evaluations.append(evaluation)
                order.append((evaluation.name, stimulus, ref_key, skew))
            raws = self.workers.run(evaluations)
            values = []
            for name, stimulus, ref_key, skew in order:
                capture = bench.judge(raws[name], stimulus.timing, None, None)
                if not capture.passed:
                    raise CharacteriseError(f"reference run of {ref_key} at setup {skew:.4g} s: {capture.reason}")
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
            return self.entry_info(delays, probe)["relaxed"]

        missing = {self.reference_key(key) for key in keys} - set(self.references)
        setups = {ref_key[:2] for ref_key in missing} - set(self.references)
        holds = sorted(ref_key for ref_key in missing if len(ref_key) == 3)
        if not missing:
            return
        self.run_state_donors(delays, {ref_key[:2] for ref_key in missing})
        self.log(f"  constraints: settling {len(setups)} setup and running {len(holds)} hold references")
        part = self.workers.part
        self.workers.part = "references"
        try:
            if setups:
                items = {ref_key: (relaxed(ref_key), relaxed(ref_key), 1) for ref_key in sorted(setups)}
                self.references.update(search.settle_references(items, run_references,
                                                                bench.settings.reference_tolerance,
                                                                bench.settings.max_doublings))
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

    def constraint_outcomes(self, delays, requests, pushout_pct):
        """Outcome of each (entry, skew), all run in one round."""
        bench = self.bench
        self.settle(delays, [key for key, _ in requests])
        evaluations, order, outcomes = [], [], {}
        for position, (key, skew) in enumerate(requests):
            kind, edge, clock_slew, data_slew = key
            entry = self.entry_info(delays, key)
            setup, hold = (skew, None) if kind == "setup" else (entry["relaxed"], skew)
            evaluation, stimulus = self.constraint_run("c", kind, edge, clock_slew, data_slew, setup, hold,
                                                       entry["estimate"], self.state_groups(key))
            if evaluation is None:
                outcomes[position] = search.Outcome(False, None)
                continue
            timing = stimulus.timing
            check_judgeable(timing, self.limit(key, pushout_pct)[0], pushout_pct)
            evaluations.append(evaluation)
            order.append((position, evaluation.name, timing, key))
        raws = self.workers.run(evaluations)
        for position, name, timing, key in order:
            reference, _ = self.limit(key, pushout_pct)
            capture = bench.judge(raws[name], timing, reference, pushout_pct)
            outcomes[position] = search.Outcome(capture.passed, capture.clock_to_q)
        return [outcomes[position] for position in range(len(requests))]

    def run_searches(self, delays, brackets, pushout_pct, part):
        """One lock-step search over the given brackets, with every known outcome."""
        if not brackets:
            return {}
        settings = self.bench.settings

        def evaluate(requests):
            return self.constraint_outcomes(delays, requests, pushout_pct)

        def progress(round_number, open_searches, count):
            self.log(f"  constraints: {part} round {round_number}, {open_searches} open searches, "
                     f"{count} evaluations")

        known = {bracket.key: self.probes[bracket.key] for bracket in brackets if bracket.key in self.probes}
        self.workers.part = part
        results = search.lockstep(brackets, evaluate, resolution=settings.resolution,
                                  max_doublings=settings.max_doublings, slots=self.workers.jobs,
                                  known=known, progress=progress)
        self.evaluations.setdefault(part, []).extend(result.evaluations for result in results.values())
        return results

    def constraint_points(self, delays, entries, pushout_pct, seeds=None, part="grid"):
        """Least passing skew of each (kind, edge, clock slew, data slew) entry.

        Seeded entries start from their (fail end, pass end). The others go in stages. At the
        first data slew the least and greatest clock slews of an arc start from a wide bracket and
        the clock slews between from a line through both. Then at each clock slew the last data
        slew starts from the first, and the data slews between from a line through both."""
        seeds = seeds or {}
        self.settle(delays, entries)

        def bracket(key, fail_end, pass_end):
            return search.Bracket(key, fail_end, pass_end, *self.limit(key, pushout_pct))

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
            pass_end = self.entry_info(delays, key)["relaxed"]
            brackets.append(bracket(key, -pass_end, pass_end))
        results = self.run_searches(delays, brackets, pushout_pct, part)

        def from_line(key, low_key, high_key, axis):
            """Bracket around the line through two results along one slew axis."""
            share = (key[axis] - low_key[axis]) / (high_key[axis] - low_key[axis])
            low, high = results[low_key].skew, results[high_key].skew
            centre = low + share * (high - low)
            margin = 10e-12 + 0.4 * abs(high - low)
            return bracket(key, centre - margin, centre + margin)

        # Seed the clock slews between from a line through the outer ones
        brackets = [from_line(key, low_key, high_key, 2) for key, (low_key, high_key) in inner.items()]
        results.update(self.run_searches(delays, brackets, pushout_pct, part))

        # Seed each last data slew from the first
        brackets = []
        for group, key in lasts.items():
            first = firsts[group]
            centre = results[first].skew
            margin = 10e-12 + 0.3 * abs(self.bench.ramp(key[3]) - self.bench.ramp(first[3]))
            brackets.append(bracket(key, centre - margin, centre + margin))
        results.update(self.run_searches(delays, brackets, pushout_pct, part))

        # Seed the data slews between from a line through both
        brackets = []
        for group, keys in groups.items():
            if group not in lasts:
                continue
            first, last = firsts[group], lasts[group]
            brackets += [from_line(key, first, last, 3) for key in keys if key not in (first, last)]
        results.update(self.run_searches(delays, brackets, pushout_pct, part))
        return {key: result.skew for key, result in results.items()}

    def bound_checks(self, delays, centres, pushout_pct):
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
            outcomes = self.constraint_outcomes(delays, requests, pushout_pct) if requests else []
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

    def constraint_tables(self, delays):
        """Setup and hold tables; each arc keeps its own grid and gains points where a cell
        centre or edge middle falls outside the bound of the interpolated table."""
        settings = self.bench.settings
        arcs = [(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]
        grids = {arc: tuple(np.array(axis) for axis in self.constraint_grid) for arc in arcs}
        found, verdicts, seeds = {}, {}, {}
        open_arcs = list(arcs)
        built = {}
        for refinement in range(settings.max_refinements + 1):
            entries = [(*arc, c, d) for arc in open_arcs for c in grids[arc][0] for d in grids[arc][1]
                       if (*arc, c, d) not in found]
            self.log(f"  constraints: {len(entries)} table entries")
            part = "grid" if refinement == 0 else "refinement"
            found.update(self.constraint_points(delays, entries, settings.liberty_pushout_pct, seeds, part))
            for arc in open_arcs:
                built[arc] = self.assemble_constraint(arc, grids[arc], found)

            # Check points whose interpolated value did not change keep their verdict
            points = {}
            for arc in open_arcs:
                for c, d, role in check_points(grids[arc]):
                    value = tables.interpolate(built[arc], c, d)
                    if verdicts.get((*arc, c, d), (None, None))[0] != value:
                        points[(*arc, c, d)] = value
            self.log(f"  constraints: own check at {len(points)} points between the grid points")
            for key, verdict in self.bound_checks(delays, points, settings.liberty_pushout_pct).items():
                verdicts[key] = (points[key], verdict)

            # Plan the splits of every open arc from all its check points
            still_open, seeds = [], {}
            for arc in open_arcs:
                failing = []
                for c, d, role in check_points(grids[arc]):
                    verdict = verdicts[(*arc, c, d)][1]
                    if verdict != "inside":
                        self.log(f"  constraints: {arc[0]} {arc[1]} {role} at clock {c * 1e12:.1f} ps, data "
                                 f"{d * 1e12:.1f} ps: {verdict}")
                        failing.append((c, d, role))
                if not failing or refinement == settings.max_refinements:
                    continue
                failing_clock, failing_data = measured_splits(failing, grids[arc])
                self.log(f"  constraints: {arc[0]} {arc[1]} gains {len(failing_clock)} clock and "
                         f"{len(failing_data)} data slews")
                self.refinements[arc] = self.refinements.get(arc, 0) + 1
                clock_slews = np.array(sorted(set(grids[arc][0]) |
                                              {split_value(grids[arc][0], c) for c in failing_clock}))
                data_slews = np.array(sorted(set(grids[arc][1]) |
                                             {split_value(grids[arc][1], d) for d in failing_data}))
                grids[arc] = (clock_slews, data_slews)
                for c in clock_slews:
                    for d in data_slews:
                        if (*arc, c, d) not in found:
                            value = tables.interpolate(built[arc], c, d)
                            seeds[(*arc, c, d)] = self.seed_from_probes((*arc, c, d), value,
                                                                        max(5e-12, 0.05 * abs(value)))
                still_open.append(arc)
            open_arcs = still_open
            if not open_arcs:
                break

        # Measure the error of every check point still outside the bound
        outside = {(*arc, c, d): tables.interpolate(built[arc], c, d) for arc in arcs
                   for c, d, _ in check_points(grids[arc]) if verdicts[(*arc, c, d)][1] != "inside"}
        measured = {}
        if outside:
            self.log(f"  constraints: measuring {len(outside)} points outside the bound")
            measured = self.constraint_points(
                delays, list(outside), settings.liberty_pushout_pct,
                {key: self.seed_from_probes(key, value, max(20e-12, 0.2 * abs(value)))
                 for key, value in outside.items()}, "missed_points")

        for arc in arcs:
            rows = []
            for c, d, role in check_points(grids[arc]):
                key = (*arc, c, d)
                table_value = tables.interpolate(built[arc], c, d)
                row = {"arc": f"{arc[0]} {arc[1]}", "point": role, "clock_slew": c, "data_slew": d,
                       "table": table_value, "verdict": verdicts[key][1], "gates": True}
                if key in measured:
                    ok, allowed = within_bound(table_value, measured[key], settings)
                    row.update(simulated=measured[key], error=abs(table_value - measured[key]),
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

    def assemble_constraint(self, arc, grid, found):
        clock_slews, data_slews = grid
        values = np.array([[found[(*arc, c, d)] for d in data_slews] for c in clock_slews])
        return tables.Table(np.array(clock_slews), np.array(data_slews), values)

    # Pin capacitance

    def capacitances(self, slew):
        """Charge over swing of each input, averaged over the states of the other inputs."""
        bench = self.bench
        spec = bench.spec
        ramp = bench.ramp(slew)
        pins = spec.inputs
        evaluations, order = [], []
        for pin in pins:
            others = [other for other in pins if other != pin]
            for state in range(2 ** len(others)):
                levels = {other: (state >> bit) & 1 for bit, other in enumerate(others)}
                # Hold asynchronous pins inactive so that the pin under test sees a working cell
                for other, level in spec.inactive.items():
                    if other != pin:
                        levels[other] = level
                rise_at = 1e-9 + ramp
                fall_at = rise_at + ramp + 2e-9
                stop = fall_at + ramp + 2e-9
                horizon = 2 * stop
                waves = {other: decks.constant(bench.level(level), horizon) for other, level in levels.items()}
                waves[pin] = decks.waveform(False, [decks.Edge(rise_at, True, slew),
                                                    decks.Edge(fall_at, False, slew)],
                                            bench.vdd, bench.thresholds, horizon)
                loads = {out: float(self.delay_grid[1][0]) for out in spec.outputs}
                evaluation = bench.evaluation(self.name("p"), waves, loads, stop)
                evaluation.vectors.append(f"i(v{decks.node(pin)})")
                evaluations.append(evaluation)
                order.append((evaluation.name, pin, rise_at, fall_at, ramp))
        self.workers.part = "capacitance"
        raws = self.workers.run(evaluations)
        found = {pin: {"rise": [], "fall": []} for pin in pins}
        for name, pin, rise_at, fall_at, ramp_time in order:
            raw = raws[name]
            current = -raw[f"i(v{decks.node(pin)})"]
            window = ramp_time + 1e-9
            rising = measure.charge(raw["time"], current, rise_at - ramp_time, rise_at + window)
            falling = measure.charge(raw["time"], current, fall_at - ramp_time, fall_at + window)
            found[pin]["rise"].append(rising / bench.vdd)
            found[pin]["fall"].append(-falling / bench.vdd)
        result = {}
        for pin, values in found.items():
            rise = float(np.mean(values["rise"]))
            fall = float(np.mean(values["fall"]))
            result[pin] = {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}
        return result


def table_record(table):
    return {"index_1": [float(value) for value in table.index_1], "index_2": [float(value) for value in table.index_2],
            "values": [[float(value) for value in row] for row in table.values]}


def entry_figures(evaluations):
    """Mean and largest evaluations per searched entry, or None for a part without searches."""
    if not evaluations:
        return None
    return {"entries": len(evaluations), "mean": round(float(np.mean(evaluations)), 2), "largest": max(evaluations)}


def cell_model(spec, area, pg_pins, related, capacitances, delays, constraints, liberty):
    """Liberty view of one characterised cell."""
    delay_variables = ("input_net_transition", "total_output_net_capacitance")
    constraint_variables = ("related_pin_transition", "constrained_pin_transition")

    def table(source, variables):
        return liberty.Table(source.index_1, source.index_2, source.values, *variables)

    pins = []
    for pin in spec.inputs:
        cap = capacitances[pin]
        arcs = []
        if pin == spec.data:
            for kind in ("setup", "hold"):
                found = {f"{edge}_constraint": table(constraints[(kind, edge)], constraint_variables)
                         for edge in ("rise", "fall") if (kind, edge) in constraints}
                if found:
                    arcs.append(liberty.Arc(spec.clock, f"{kind}_rising", None, found))
        pins.append(liberty.Pin(name=pin, direction="input", capacitance=cap["mean"],
                                rise_capacitance=cap["rise"], fall_capacitance=cap["fall"],
                                clock=pin == spec.clock, arcs=arcs, **related))
    for pin, inverted in spec.outputs.items():
        found = {name: table(delays[(pin, name)], delay_variables)
                 for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                 if (pin, name) in delays}
        arcs = [liberty.Arc(spec.clock, "rising_edge", None, found)] if found else []
        function = spec.ff["state_inverted"] if inverted else spec.ff["state"]
        pins.append(liberty.Pin(name=pin, direction="output", function=function, arcs=arcs, **related))
    ff = liberty.FlipFlop(**spec.ff)
    return liberty.CellModel(name=spec.name, area=area, pg_pins=pg_pins, pins=pins, ff=ff)


def characterise_job(kit, corner, cells, settings, run, jobs, run_name, keep_raw=False, log=print):
    """Characterise cells of one kit at one corner and write their Liberty and report into the run's folder."""
    from . import kits, liberty

    out = run.out
    library_path = out / "liberty" / kit.name / f"{corner.name}.lib"
    report_path = out / "reports" / kit.name / f"{corner.name}.json"
    keep_path = out / "keep" / kit.name / corner.name

    header = kits.read_liberty_header(corner.liberty)
    specs, netlists = [], {}
    for cell in cells:
        if cell not in kit.cells:
            raise CharacteriseError(f"{kit.path}: kit {kit.name} has no bench cell {cell!r}")
        specs.append(CellSpec.from_kit(cell, kit.cell_roles(cell)))
        extracted = out / "extracted" / f"{cell}.spice"
        if not extracted.is_file():
            raise CharacteriseError(f"extracted netlist {extracted} is missing; "
                                    f"run `signoff extract signoff/{kit.signoff_kit}.toml {cell}` first")

        decks.subckt_ports(extracted, cell)

        # Simulate the run's own copy, which a later extraction cannot change
        netlists[cell] = run.folder / "netlists" / kit.name / f"{cell}.spice"
        netlists[cell].parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(extracted, netlists[cell])

    started = clock.monotonic()
    models, reports = [], []
    for spec in specs:
        log(f"{kit.name} {corner.name} {spec.name}")
        folder = run.work(kit.name, corner.name, spec.name)
        grids = kits.read_kit_grids(corner.liberty, spec.name)
        if grids["constraint_variables"][0] == "constrained_pin_transition":
            grids["constraint"] = grids["constraint"][::-1]
        thresholds = measure.Thresholds.from_header(header.thresholds, header.slew_derate)
        state = decks.state_nodes(netlists[spec.name], spec.name, list(spec.outputs))
        bench = CellBench(spec, corner.vdd, thresholds, settings, float(grids["delay"][0][0]),
                          float(grids["constraint"][1][0]), grids["constraint"][1], state)
        circuit = decks.circuit(kit, corner, spec.name, netlists[spec.name], folder, spec.inputs,
                                list(spec.outputs), settings.options,
                                f"AtTempContours {spec.name} at {corner.name}, run {run.id}",
                                source=out / "extracted" / f"{spec.name}.spice", state=state)
        with Workers(folder, jobs, circuit, kit.spiceinit(), settings, log) as workers:
            characteriser = Characteriser(bench, workers, grids["delay"], grids["constraint"], log)
            cell_started = clock.monotonic()
            capacitances = characteriser.capacitances(float(grids["delay"][0][1]))
            delays = characteriser.delay_tables()
            keep_name = None
            if keep_raw:
                kept = characteriser.keep_sample(folder, run.staged(keep_path))
                keep_name = str(keep_path / Path(kept).name)
            constraints = characteriser.constraint_tables(delays)

        missed = {key for key, _, _ in characteriser.misses}
        written_constraints = {key: table for key, table in constraints.items() if key not in missed}
        pg_pins = [liberty.PgPin(port, role, port) for port, role in kit.pg_pins().items()] if header.voltage_maps else []
        related = kit.related_pins() if header.voltage_maps else {}
        models.append(cell_model(spec, kits.cell_area(kit, spec.name), pg_pins, related, capacitances,
                                 delays, written_constraints, liberty))
        reports.append({
            "cell": spec.name,
            "netlist_sha256": runs.file_digest(netlists[spec.name]),
            "capacitance_f": capacitances,
            "own_checks": characteriser.checks,
            "references": [{"captured": int(key[0]), "clock_slew": key[1],
                            "data_slew": key[2] if len(key) == 3 else None, "kind": "hold" if len(key) == 3 else "setup",
                            "skew": reference.skew, "clock_to_q": reference.value, "runs": reference.evaluations}
                           for key, reference in sorted(characteriser.references.items())],
            "misses": [{"arc": " ".join(key), "error_s": error, "allowed_s": allowed}
                       for key, error, allowed in characteriser.misses],
            "transients": workers.transients,
            "restarted_runs": characteriser.restarts,
            "state_nodes": state,
            "batches": workers.batches,
            "parts": {part: dict(figures, evaluations_per_entry=entry_figures(characteriser.evaluations.get(part)))
                      for part, figures in workers.parts.items()},
            "refinements": {" ".join(arc): characteriser.refinements.get(arc, 0)
                            for arc in [(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]},
            "simulation_seconds": round(workers.seconds, 1),
            "worker_seconds": round(workers.worker_seconds, 1),
            "wall_seconds": round(clock.monotonic() - cell_started, 1),
            "kept_raw": keep_name,
            "delay_grid": [list(map(float, axis)) for axis in
                           (delays[next(iter(delays))].index_1, delays[next(iter(delays))].index_2)],
            "constraint_grids": {" ".join(arc): [list(map(float, table.index_1)), list(map(float, table.index_2))]
                                 for arc, table in constraints.items()},
            "tables": {" ".join(key): table_record(table) for key, table in [*delays.items(), *constraints.items()]},
        })
        log(f"  {spec.name}: {workers.transients} transients in {workers.batches} batches, "
            f"{clock.monotonic() - cell_started:.0f} s")

    corner_info = liberty.CornerInfo(corner.name, float(header.nominal.get("nom_process", 1.0)),
                                     corner.vdd, corner.temperature, corner.extrapolated)
    comment = (f"Generated by AtTempContours from its own ngspice runs: run {run_name}, kit {kit.name}, "
               f"corner {corner.name}, Liberty push-out {settings.liberty_pushout_pct:g}%")
    liberty.write_library(run.staged(library_path), header, corner_info, models,
                          f"attempcontours_{kit.name.replace('-', '_')}_{corner.name}", comment)
    run.staged(report_path).parent.mkdir(parents=True, exist_ok=True)
    report = {"run": run_name, "run_id": run.id, "kit": kit.name, "corner": corner.name, "extrapolated": corner.extrapolated,
              "liberty": str(library_path), "liberty_pushout_pct": settings.liberty_pushout_pct,
              "pushout_pct": settings.pushout_pct, "wall_seconds": round(clock.monotonic() - started, 1),
              "jobs": jobs, "liberty_sha256": runs.file_digest(run.staged(library_path)), "cells": reports}
    run.staged(report_path).write_text(json.dumps(report, indent=1, default=float) + "\n")
    log(f"wrote {run.staged(library_path)}")
    return report


# Keys of a kept record and of its clock-to-Q timing, with their kinds
RECORD_KEYS = {"raw": str, "plot": str, "names": list, "stop_time": (int, float), "timing": dict, "cell": str,
               "vdd": (int, float), "thresholds": dict, "roles": dict, "measured": dict}
TIMING_KEYS = {"edges": list, "settle": (int, float), "slew": (int, float), "load": (int, float),
               "ramp": (int, float)}


def read_record(record_path):
    """A kept record, refused unless it has every key and names a raw file beside it."""
    try:
        record = json.loads(record_path.read_text())
    except OSError as problem:
        raise CharacteriseError(f"kept record {record_path} cannot be read ({problem.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise CharacteriseError(f"kept record {record_path} is not JSON ({problem})") from None
    if not isinstance(record, dict):
        raise CharacteriseError(f"kept record {record_path} is not a JSON object")

    # Check the keys and their kinds
    for table, keys, where in ((record, RECORD_KEYS, ""), (record.get("timing"), TIMING_KEYS, "timing ")):
        for key, kind in keys.items():
            if key not in table:
                raise CharacteriseError(f"kept record {record_path} has no {where}{key}")
            if isinstance(table[key], bool) or not isinstance(table[key], kind):
                raise CharacteriseError(f"kept record {record_path}: {where}{key} is {table[key]!r}")
    edges = record["timing"]["edges"]
    if len(edges) != 3 or not all(isinstance(edge, (int, float)) and not isinstance(edge, bool) for edge in edges):
        raise CharacteriseError(f"kept record {record_path}: timing edges must hold three clock edge times")

    # Refuse a raw file outside the record's folder, which the record does not own
    folder = record_path.parent.resolve()
    raw_path = (folder / record["raw"]).resolve()
    if raw_path.parent != folder:
        raise CharacteriseError(f"kept record {record_path}: raw {record['raw']!r} lies outside {folder}")
    return record, raw_path


def remeasure(record_path):
    """Read a kept raw file again and measure it as the run did; any difference is an error."""
    from .raw import read_raw

    record_path = Path(record_path)
    record, raw_path = read_record(record_path)
    raw = read_raw(raw_path, record["plot"], record["names"], record["stop_time"])
    spec = CellSpec.from_kit(record["cell"], record["roles"])
    try:
        thresholds = measure.Thresholds(**record["thresholds"])
    except TypeError as problem:
        raise CharacteriseError(f"kept record {record_path}: thresholds do not fit ({problem})") from None
    bench = CellBench(spec, record["vdd"], thresholds, Settings(), 0.0)
    measured = {f"{pin} {name}": value for (pin, name), value in bench.measure_clock_to_q(raw, record["timing"]).items()}
    if measured != record["measured"]:
        raise CharacteriseError(f"{record_path}: measured {measured}, the run recorded {record['measured']}")
    return measured


def scan(kit, corner, cell, kind, edge, clock_slew, data_slew, skews, run, jobs, settings, estimate):
    """Clock-to-Q against one skew at fixed slews, with the other skew relaxed."""
    from . import kits

    header = kits.read_liberty_header(corner.liberty)
    thresholds = measure.Thresholds.from_header(header.thresholds, header.slew_derate)
    spec = CellSpec.from_kit(cell, kit.cell_roles(cell))
    netlist = run.out / "extracted" / f"{cell}.spice"
    folder = run.work("scan", kit.name, corner.name, cell)
    circuit = decks.circuit(kit, corner, cell, netlist, folder, spec.inputs, list(spec.outputs),
                            settings.options, f"AtTempContours scan of {cell} at {corner.name}")
    grids = kits.read_kit_grids(corner.liberty, cell)
    load = float(grids["delay"][1][0])
    if grids["constraint_variables"][0] == "constrained_pin_transition":
        grids["constraint"] = grids["constraint"][::-1]
    bench = CellBench(spec, corner.vdd, thresholds, settings, float(grids["delay"][0][0]),
                      float(grids["constraint"][1][0]), grids["constraint"][1])
    slew = data_slew if kind == "setup" else bench.hold_slew(data_slew)
    relaxed = relaxed_skew(estimate, bench.ramp(clock_slew), bench.ramp(slew))
    evaluations, order = [], []
    for number, skew in enumerate(skews):
        setup, hold = (skew, None) if kind == "setup" else (relaxed, skew)
        evaluation, timing = bench.constraint(f"s{number}", kind, edge, clock_slew, data_slew, load,
                                              setup, hold, estimate)
        if evaluation is None:
            order.append((skew, None, None))
            continue
        evaluations.append(evaluation)
        order.append((skew, evaluation.name, timing))
    with Workers(folder, jobs, circuit, kit.spiceinit(), settings) as workers:
        raws = workers.run(evaluations)
    rows = []
    for skew, name, timing in order:
        if name is None:
            rows.append((skew, "no pulse", None))
            continue
        capture = bench.judge(raws[name], timing, None, None)
        rows.append((skew, capture.reason, capture.clock_to_q))
    return rows
