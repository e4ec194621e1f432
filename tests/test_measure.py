"""Waveform measurements."""

import numpy as np
import pytest

from attempcontours import measure

THRESHOLDS = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
VDD = 1.8


def ramp(t0, duration, rising, stop=10e-9, points=2001):
    time = np.linspace(0, stop, points)
    fraction = np.clip((time - t0) / duration, 0, 1)
    return time, VDD * (fraction if rising else 1 - fraction)


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    signal = np.array([0.0, 0.0, 1.8])
    assert measure.first_crossing(time, signal, 0.9, True) == pytest.approx(1.5e-9, abs=1e-21)
    assert measure.first_crossing(time, signal, 0.9, False) is None


def test_delay_and_slew_of_straight_ramps_by_hand():
    # Clock 50% at 1.5 ns; Q ramps 0 to 1.8 V over 1 ns from 2 ns, so 50% at 2.5 ns and 20-80% in 0.6 ns
    time, clock = ramp(1e-9, 1e-9, True)
    _, q = ramp(2e-9, 1e-9, True)
    t_clock, delay = measure.delay(time, clock, q, VDD, THRESHOLDS, True, True)
    assert t_clock == pytest.approx(1.5e-9, abs=1e-15)
    assert delay == pytest.approx(1.0e-9, abs=1e-15)
    assert measure.transition(time, q, VDD, THRESHOLDS, True) == pytest.approx(0.6e-9, abs=1e-15)
    _, q_fall = ramp(2e-9, 1e-9, False)
    assert measure.transition(time, q_fall, VDD, THRESHOLDS, False) == pytest.approx(0.6e-9, abs=1e-15)


def test_slew_derate_scales_back():
    derated = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.3, 0.7, 0.3, 0.7, 0.5)
    time, q = ramp(2e-9, 1e-9, True)
    # 30-70% of a 1 ns ramp is 0.4 ns, written as 0.8 ns with a derate of 0.5
    assert measure.transition(time, q, VDD, derated, True) == pytest.approx(0.8e-9, abs=1e-15)
    assert derated.ramp_time(0.8e-9, True) == pytest.approx(1e-9)


def test_capture_pass_and_pushout_just_past_the_limit():
    time, q = ramp(2e-9, 0.2e-9, True)
    clock_time = 1.5e-9
    capture = measure.judge_capture(time, q, clock_time, VDD, THRESHOLDS, True)
    assert capture.passed and capture.clock_to_q == pytest.approx(0.6e-9, abs=1e-15)
    reference = 0.6e-9 / 1.01
    just_inside = measure.judge_capture(time, q, clock_time, VDD, THRESHOLDS, True, reference * 1.0000001, 1.0)
    just_past = measure.judge_capture(time, q, clock_time, VDD, THRESHOLDS, True, reference * 0.9999, 1.0)
    assert just_inside.passed
    assert not just_past.passed and just_past.reason == "pushed out"


def test_capture_fails_without_crossing_moving_back_or_unsettled():
    time = np.linspace(0, 10e-9, 2001)
    flat = np.zeros_like(time)
    assert measure.judge_capture(time, flat, 1e-9, VDD, THRESHOLDS, True).reason == "no crossing"
    glitch = np.where((time > 2e-9) & (time < 3e-9), VDD, 0.0)
    assert measure.judge_capture(time, glitch, 1e-9, VDD, THRESHOLDS, True).reason == "moved back"
    # Ends at 85% of the rail, just past the 10% settling limit
    partial = np.where(time > 2e-9, 0.85 * VDD, 0.0)
    assert measure.judge_capture(time, partial, 1e-9, VDD, THRESHOLDS, True).reason == "not settled"
    nearly = np.where(time > 2e-9, 0.91 * VDD, 0.0)
    assert measure.judge_capture(time, nearly, 1e-9, VDD, THRESHOLDS, True).passed


def test_falling_capture_is_judged_on_the_falling_sense():
    time, q = ramp(2e-9, 0.2e-9, False)
    assert measure.judge_capture(time, q, 1.5e-9, VDD, THRESHOLDS, False).passed
    assert not measure.judge_capture(time, q, 1.5e-9, VDD, THRESHOLDS, True).passed


def test_charge_over_a_window_by_hand():
    time = np.linspace(0, 4e-9, 401)
    current = np.where((time >= 1e-9) & (time <= 2e-9), 1e-6, 0.0)
    assert measure.charge(time, current, 0.5e-9, 2.5e-9) == pytest.approx(1e-15, rel=2e-2)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, current, 3e-9, 5e-9)


def test_garbled_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 2], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.Thresholds.from_header({"input_threshold_pct_rise": 50}, 1.0)
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.Thresholds.from_header({name: "50" for name in UNEQUAL_HEADER}, 1.0)


def test_missing_stimulus_edge_names_its_sense_level_and_start():
    time = np.linspace(0, 10e-9, 2001)
    flat = np.zeros_like(time)
    _, q = ramp(2e-9, 1e-9, True)
    print("delay from a clock that never rises")
    with pytest.raises(measure.MeasureError, match=r"no rising crossing of 0\.9 V after 1e-09 s"):
        measure.delay(time, flat, q, VDD, THRESHOLDS, True, True, 1e-9)
    with pytest.raises(measure.MeasureError, match=r"no falling crossing of 0\.9 V$"):
        measure.delay(time, flat, q, VDD, THRESHOLDS, False, True)


# Unequal switching points, 30% rising and 70% falling at the input
UNEQUAL_HEADER = {
    "input_threshold_pct_rise": 30.0,
    "input_threshold_pct_fall": 70.0,
    "output_threshold_pct_rise": 40.0,
    "output_threshold_pct_fall": 60.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_fall": 80.0,
}


@pytest.mark.parametrize("stimulus_rising", [True, False], ids=["stimulus_rise", "stimulus_fall"])
@pytest.mark.parametrize("response_rising", [True, False], ids=["response_rise", "response_fall"])
def test_unequal_thresholds_set_the_delay(stimulus_rising, response_rising):
    thresholds = measure.Thresholds.from_header(UNEQUAL_HEADER, 1.0)

    # Stimulus ramps over 1 ns from 1 ns and response from 3 ns, so either sense reaches its input point
    # at 1.3 ns and its output point at 3.4 ns
    time, stimulus = ramp(1e-9, 1e-9, stimulus_rising)
    _, response = ramp(3e-9, 1e-9, response_rising)
    t_in, delay = measure.delay(time, stimulus, response, VDD, thresholds, stimulus_rising, response_rising)
    print(f"stimulus rising {stimulus_rising}, response rising {response_rising}: "
          f"input at {t_in * 1e9:.4f} ns, delay {delay * 1e9:.4f} ns")
    assert t_in == pytest.approx(1.3e-9, abs=1e-15)
    assert delay == pytest.approx(2.1e-9, abs=1e-15)

    # The other sense's input point would have moved the delay by 0.4 ns
    swapped = measure.Thresholds.from_header(
        {**UNEQUAL_HEADER, "input_threshold_pct_rise": 70.0, "input_threshold_pct_fall": 30.0}, 1.0)
    _, wrong = measure.delay(time, stimulus, response, VDD, swapped, stimulus_rising, response_rising)
    assert abs(wrong - delay) == pytest.approx(0.4e-9, abs=1e-15)
