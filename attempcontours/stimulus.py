"""Cell stimulus and judging."""

from contextlib import contextmanager
from dataclasses import dataclass

import numpy as np

from . import decks, measure
from .ngspice import Evaluation
from .roles import RoleError, Roles

TRANSIENT = "Transient Analysis"

# Rough output settling time per farad of load, used only to space edges; a waveform that has not
# settled when the next edge comes is an error, so a low value cannot pass silently.
SETTLE_PER_FARAD = 15e3


class CharacteriseError(Exception):
    pass


@contextmanager
def prefixed(words, errors):
    """Raise an error of the classes `errors` as a CharacteriseError that begins with `words`."""
    try:
        yield
    except errors as problem:
        raise CharacteriseError(f"{words}: {problem}") from None


class SettleError(CharacteriseError):
    """An output had not settled before the next clock edge."""


@dataclass
class CellSpec:
    """Pin roles of one flip-flop as one data pin is tested: the other inputs held at fixed levels."""

    name: str
    clock: str
    data: str
    outputs: dict            # pin -> True when it carries the inverted state
    inactive: dict           # other inputs -> logic level that they are held at
    ff: dict                 # Liberty ff attributes
    inverting: bool = False  # the captured state is the opposite of the data pin's level
    roles: object = None     # the cell's roles.Roles, where the spec comes from the kit
    label: str = ""          # the view's name, such as SCE@D0_SCD1

    @property
    def inputs(self):
        return [self.clock, self.data, *self.inactive]

    @classmethod
    def from_kit(cls, name, table):
        """The spec of the cell's first data pin in its first side state."""
        return cls.from_roles(cls.roles_of(name, table))

    @staticmethod
    def roles_of(name, table):
        try:
            return Roles.from_table(name, table)
        except (RoleError, TypeError, ValueError, AttributeError) as problem:
            raise CharacteriseError(f"cell {name}: incomplete pin roles in the kit description ({problem})") from None

    @classmethod
    def from_roles(cls, roles, view=None):
        try:
            view = view or roles.views(roles.data_pins[0])[0]
        except RoleError as problem:
            raise CharacteriseError(str(problem)) from None
        return cls(name=roles.cell, clock=roles.clock, data=view.pin, outputs=dict(roles.outputs),
                   inactive=dict(view.levels), ff=dict(roles.ff), inverting=view.inverting, roles=roles,
                   label=view.label)

    def views(self, pin):
        """Specs of every side state that `pin` is tested in."""
        try:
            return [CellSpec.from_roles(self.roles, view) for view in self.roles.views(pin)]
        except RoleError as problem:
            raise CharacteriseError(str(problem)) from None

    @classmethod
    def from_record(cls, name, table):
        """The spec that a kept record holds."""
        try:
            return cls(
                name=name,
                clock=table["clock"],
                data=table["data"],
                outputs={pin: bool(inverted) for pin, inverted in table["outputs"].items()},
                inactive={pin: int(level) for pin, level in table.get("inactive", {}).items()},
                ff=dict(table["ff"]),
            )
        except (KeyError, TypeError, ValueError, AttributeError) as problem:
            raise CharacteriseError(f"cell {name}: incomplete pin roles in the kit description ({problem})") from None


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
        where = f"{raw.path}: " if getattr(raw, "path", None) else ""
        result = {}
        for pin, inverted in self.spec.outputs.items():
            wave = raw["v(" + decks.node(pin) + ")"]
            for number, stored in ((1, 1), (2, 0)):
                rising = (bool(stored) != self.spec.inverting) != inverted
                start = edges[number] - self.ramp(timing["slew"])
                try:
                    t_clock, delay = measure.delay(time, clock_wave, wave, self.vdd, self.thresholds, True, rising,
                                                   start)
                    slew = measure.transition(time, wave, self.vdd, self.thresholds, rising, t_clock)
                except measure.MeasureError as problem:
                    raise CharacteriseError(f"{where}clock {self.spec.clock} edge {number + 1} at "
                                            f"{edges[number]:.6g} s, output {pin}: {problem}") from None
                # A slow corner can leave the edge unfinished at the next clock edge or the stop, which
                # wider spacing mends as it does an unsettled output
                if delay is None or slew is None:
                    raise SettleError(f"{where}{pin} shows no complete edge after clock edge {number + 1}")
                before_next = edges[number] + 2 * timing["settle"] - timing["ramp"]
                settled = np.interp(before_next, time, wave)
                target = self.vdd if rising else 0.0
                if abs(settled - target) > 0.02 * self.vdd:
                    raise SettleError(
                        f"{where}{pin} is at {settled:.3f} V, not settled to {target:.3f} V before the next edge "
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

    def constraint_stimulus(self, kind, edge, clock_slew, data_slew, load, setup, hold, estimate, arrives=True,
                            arriving_slew=None):
        """Waveforms of a setup or hold skew; None when no data pulse exists (a fail).

        The conditioning pulse has sharp edges, and only the test edges have the slews under test:
        the clock edge, and the data edge whose skew is searched. The data edge of a hold test that
        arrives at the relaxed setup skew has the slew of the references' edge. The clock is low
        for a fixed time before the test edge whatever the skew, because a low phase that shrinks
        with the setup skew moves clock-to-Q by up to 3% and with it the reference. The arriving
        ramp starts `margin` after the conditioning edge, and the run ends when Q has had time to
        settle after the test edge and after a leaving data ramp. With `arrives` false the data
        never takes the captured level: such a run of a setup stores the state that every setup
        test of its clock slew passes through before its data edge (states.py). A contour run of
        the hold kind gives its arriving edge the tested slew through `arriving_slew`."""
        captured = self.captured_high(kind, edge)
        sharp = self.data_slew
        sharp_ramp = self.ramp(sharp)
        clock_ramp = self.ramp(clock_slew)
        setup_slew = self.setup_slew(kind, data_slew) if arriving_slew is None else arriving_slew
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
        rising = (timing["captured"] != self.spec.inverting) != inverted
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
