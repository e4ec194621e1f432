"""Waveform measurements."""

import math
from dataclasses import dataclass, fields

import numpy as np


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Switching points as fractions of the supply, from the kit's Liberty header."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float = 1.0

    def __post_init__(self):
        # Keep every switching point off the rails, because a waveform that settles on a rail never crosses it
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"threshold {item.name} is {value!r}, not a finite number")
            if item.name != "slew_derate" and not 0 < value < 1:
                raise MeasureError(f"threshold {item.name} is {value:g}, not a fraction between 0 and 1")
        for sense in ("rise", "fall"):
            lower, upper = getattr(self, f"slew_lower_{sense}"), getattr(self, f"slew_upper_{sense}")
            if not lower < upper:
                raise MeasureError(f"threshold slew_lower_{sense} ({lower:g}) is not below slew_upper_{sense} "
                                   f"({upper:g})")
        if not 0 < self.slew_derate <= 1:
            raise MeasureError(f"threshold slew_derate is {self.slew_derate:g}, not above 0 and at most 1")

    @classmethod
    def from_header(cls, thresholds, slew_derate):
        try:
            return cls(
                input_rise=thresholds["input_threshold_pct_rise"] / 100,
                input_fall=thresholds["input_threshold_pct_fall"] / 100,
                output_rise=thresholds["output_threshold_pct_rise"] / 100,
                output_fall=thresholds["output_threshold_pct_fall"] / 100,
                slew_lower_rise=thresholds["slew_lower_threshold_pct_rise"] / 100,
                slew_upper_rise=thresholds["slew_upper_threshold_pct_rise"] / 100,
                slew_lower_fall=thresholds["slew_lower_threshold_pct_fall"] / 100,
                slew_upper_fall=thresholds["slew_upper_threshold_pct_fall"] / 100,
                slew_derate=float(slew_derate),
            )
        except KeyError as missing:
            raise MeasureError(f"the Liberty header gives no {missing.args[0]}") from None
        except TypeError:
            raise MeasureError(f"the Liberty header gives thresholds that are not numbers ({thresholds!r})") from None

    def ramp_time(self, slew, rising):
        """Full-swing duration of a straight ramp whose measured slew equals `slew`."""
        lower, upper = (self.slew_lower_rise, self.slew_upper_rise) if rising else (
            self.slew_lower_fall, self.slew_upper_fall)
        return slew * self.slew_derate / (upper - lower)


def crossings(time, signal, level, rising=None, start=None, stop=None):
    """All times where `signal` crosses `level`, by linear interpolation between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and signal must be equal one-dimensional arrays of two or more points")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the signal holds a value that is not finite")

    above = signal >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        going_up = bool(above[i + 1])
        if rising is not None and going_up != rising:
            continue
        v0, v1 = signal[i], signal[i + 1]
        t = time[i] + (level - v0) * (time[i + 1] - time[i]) / (v1 - v0)
        if start is not None and t < start:
            continue
        if stop is not None and t > stop:
            continue
        found.append(float(t))
    return found


def first_crossing(time, signal, level, rising, start=None, stop=None):
    found = crossings(time, signal, level, rising, start, stop)
    return found[0] if found else None


def delay(time, stimulus, response, vdd, thresholds, stimulus_rising, response_rising, start=None):
    """Input threshold of the stimulus edge to output threshold of the response edge."""
    level_in = vdd * (thresholds.input_rise if stimulus_rising else thresholds.input_fall)
    level_out = vdd * (thresholds.output_rise if response_rising else thresholds.output_fall)
    t_in = first_crossing(time, stimulus, level_in, stimulus_rising, start)
    if t_in is None:
        after = f" after {start:.6g} s" if start is not None else ""
        raise MeasureError(f"the stimulus has no {'rising' if stimulus_rising else 'falling'} crossing of "
                           f"{level_in:.4g} V{after}")
    t_out = first_crossing(time, response, level_out, response_rising, t_in)
    if t_out is None:
        return t_in, None
    return t_in, t_out - t_in


def transition(time, signal, vdd, thresholds, rising, start=None):
    """Slew between the slew thresholds, scaled back by the library's slew derating."""
    if rising:
        lower, upper = thresholds.slew_lower_rise, thresholds.slew_upper_rise
        t_first = first_crossing(time, signal, vdd * lower, True, start)
        t_second = first_crossing(time, signal, vdd * upper, True, t_first) if t_first is not None else None
    else:
        lower, upper = thresholds.slew_lower_fall, thresholds.slew_upper_fall
        t_first = first_crossing(time, signal, vdd * upper, False, start)
        t_second = first_crossing(time, signal, vdd * lower, False, t_first) if t_first is not None else None
    if t_first is None or t_second is None:
        return None
    return (t_second - t_first) / thresholds.slew_derate


@dataclass(frozen=True)
class Capture:
    """How Q answered one active clock edge."""

    passed: bool
    clock_to_q: float | None
    reason: str


def judge_capture(time, q, clock_time, vdd, thresholds, rising, reference=None, pushout_pct=None,
                  settle_fraction=0.1):
    """Pass when Q crosses the output threshold toward the captured value, ends within
    `settle_fraction` of its rail, never moves back, and is pushed out at most `pushout_pct`
    beyond `reference`."""
    level = vdd * (thresholds.output_rise if rising else thresholds.output_fall)
    t_cross = first_crossing(time, q, level, rising, clock_time)
    if t_cross is None:
        return Capture(False, None, "no crossing")
    clock_to_q = t_cross - clock_time

    after = np.asarray(time) >= t_cross
    tail = np.asarray(q)[after]
    if rising:
        settled = tail[-1] >= vdd * (1 - settle_fraction)
        moved_back = bool(crossings(time, q, level, False, t_cross))
    else:
        settled = tail[-1] <= vdd * settle_fraction
        moved_back = bool(crossings(time, q, level, True, t_cross))
    if moved_back:
        return Capture(False, clock_to_q, "moved back")
    if not settled:
        return Capture(False, clock_to_q, "not settled")
    if reference is not None and clock_to_q > (1 + pushout_pct / 100) * reference:
        return Capture(False, clock_to_q, "pushed out")
    return Capture(True, clock_to_q, "captured")


def charge(time, current, start, stop):
    """Charge delivered by a source between two times (trapezoidal, interpolated ends)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"charge window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.trapezoid(i, t))
