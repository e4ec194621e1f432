"""Stimuli and deck filling."""

import numpy as np
import pytest

from attempcontours import decks, measure

THRESHOLDS = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
VDD = 1.8


def sample(points, time):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def test_ramp_crosses_threshold_at_edge_time_with_table_slew():
    points = decks.waveform(False, [decks.Edge(2e-9, True, 0.3e-9)], VDD, THRESHOLDS, 10e-9)
    time = np.linspace(0, 10e-9, 100001)
    wave = sample(points, time)
    assert measure.first_crossing(time, wave, 0.9, True) == pytest.approx(2e-9, abs=1e-15)
    assert measure.transition(time, wave, VDD, THRESHOLDS, True) == pytest.approx(0.3e-9, abs=1e-15)


def test_overlapping_pulse_is_clipped_at_the_intersection():
    # 0.5 ns slew gives an 833 ps ramp; setup = hold = 100 ps leaves the ramps overlapping
    points = decks.data_pulse(True, 5e-9, 100e-12, 100e-12, 0.5e-9, VDD, THRESHOLDS, 20e-9)
    time = np.linspace(0, 20e-9, 400001)
    wave = sample(points, time)
    rise = measure.first_crossing(time, wave, 0.9, True)
    fall = measure.first_crossing(time, wave, 0.9, False)
    assert rise == pytest.approx(4.9e-9, abs=1e-15)
    assert fall == pytest.approx(5.1e-9, abs=1e-15)
    peak_time, peak = max(points, key=lambda point: point[1])
    assert peak_time == pytest.approx(5e-9)
    assert peak == pytest.approx(0.5 * VDD + VDD * 100e-12 / (0.5e-9 / 0.6))


def test_no_pulse_when_setup_plus_hold_is_not_positive():
    assert decks.data_pulse(True, 5e-9, 100e-12, -100e-12, 0.5e-9, VDD, THRESHOLDS) is None
    assert decks.data_pulse(True, 5e-9, 100e-12, -99e-12, 0.5e-9, VDD, THRESHOLDS) is not None


def test_relaxed_sides():
    setup_only = decks.data_pulse(False, 5e-9, 1e-9, None, 0.1e-9, VDD, THRESHOLDS, 20e-9)
    assert setup_only[0][1] == VDD and setup_only[-1][1] == 0.0
    hold_only = decks.data_pulse(False, 5e-9, None, 1e-9, 0.1e-9, VDD, THRESHOLDS, 20e-9)
    assert hold_only[0][1] == 0.0 and hold_only[-1][1] == VDD


def test_waveform_refuses_edges_it_cannot_draw():
    with pytest.raises(decks.DeckError):
        decks.waveform(False, [decks.Edge(1e-9, False, 0.1e-9)], VDD, THRESHOLDS)
    with pytest.raises(decks.DeckError):
        decks.waveform(False, [decks.Edge(1e-12, True, 1e-9)], VDD, THRESHOLDS)
    with pytest.raises(decks.DeckError):
        decks.pwl_points([(0, 0), (1e-9, 1), (1e-9, 0)])


def test_subckt_ports_and_missing_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt flop CLK D\n+ Q VDD VSS\nX0 a b c d nmos w=1\n.ends\n")
    assert decks.subckt_ports(netlist, "flop") == ["CLK", "D", "Q", "VDD", "VSS"]
    with pytest.raises(decks.DeckError, match="holds no subcircuit other"):
        decks.subckt_ports(netlist, "other")
    with pytest.raises(decks.DeckError, match="missing"):
        decks.subckt_ports(tmp_path / "absent.spice", "flop")


def test_template_needs_every_value():
    with pytest.raises(decks.DeckError, match="needs a value"):
        decks.fill("cell.sp", title="x")


def test_arriving_edge_takes_its_own_slew():
    # The arriving edge has the setup slew and the leaving edge the data slew; swapped slews show
    points = decks.data_pulse(True, 5e-9, 1e-9, 2e-9, 0.5e-9, VDD, THRESHOLDS, 20e-9, setup_slew=0.1e-9)
    time = np.linspace(0, 20e-9, 400001)
    wave = sample(points, time)
    assert measure.first_crossing(time, wave, 0.9, True) == pytest.approx(4e-9, abs=1e-15)
    assert measure.first_crossing(time, wave, 0.9, False) == pytest.approx(7e-9, abs=1e-15)
    assert measure.transition(time, wave, VDD, THRESHOLDS, True) == pytest.approx(0.1e-9, abs=1e-15)
    assert measure.transition(time, wave, VDD, THRESHOLDS, False, 5e-9) == pytest.approx(0.5e-9, abs=1e-15)


def test_ramp_before_the_crossing_follows_the_threshold():
    # A 30% rising threshold puts 30% of the ramp before the crossing, and a 30% falling one 70%
    thresholds = measure.Thresholds(0.3, 0.3, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    ramp = thresholds.ramp_time(0.6e-9, True)
    assert decks.ramp_before(0.6e-9, True, thresholds) == pytest.approx(0.3 * ramp)
    assert decks.ramp_before(0.6e-9, False, thresholds) == pytest.approx(0.7 * ramp)
