"""Timed path check tests."""

from pathlib import Path

import numpy as np
import pytest

from attempcontours.kits import load_kit
from attempcontours.paths import PathError, PathFigure, check_paths, check_settings, judge, parse_report, run_sta

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "paths"
BUILD = REPOSITORY / "build"
CELL = "sky130_fd_sc_hd__dfrtp_4"
PINS = {"clock": "CLK", "data": "D", "output": "Q"}
PS = 1e-12
FF = 1e-15

# arrivals in good.log, ns and pF
RISE_ARRIVAL = 0.500643
FALL_ARRIVAL = 0.588741
RISE_LOAD = 0.022151


# Report parser

def test_report_is_parsed():
    units, paths = parse_report((CASES / "good.log").read_text(), CELL, PINS, "good.log")
    print("parsed:", paths)
    assert units == {"time": 1e-9, "capacitance": 1e-12}
    assert paths["rise"].arrival == pytest.approx(RISE_ARRIVAL * 1e-9, rel=1e-12)
    assert paths["fall"].arrival == pytest.approx(FALL_ARRIVAL * 1e-9, rel=1e-12)
    assert paths["rise"].load == pytest.approx(RISE_LOAD * 1e-12, rel=1e-12)
    assert paths["rise"].constrained and paths["fall"].constrained


def test_unconstrained_path_is_parsed():
    _, paths = parse_report((CASES / "unconstrained.log").read_text(), CELL, PINS, "unconstrained.log")
    print("parsed:", paths)
    assert paths["fall"].arrival == pytest.approx(FALL_ARRIVAL * 1e-9, rel=1e-12)
    assert paths["rise"].constrained and not paths["fall"].constrained


def test_report_in_milliseconds_is_scaled():
    text = (CASES / "good.log").read_text().replace(" time 1ns\n", " time 1ms\n")
    units, paths = parse_report(text, CELL, PINS, "good.log in ms")
    print("units:", units)
    assert units == {"time": 1e-3, "capacitance": 1e-12}
    assert paths["rise"].arrival == pytest.approx(RISE_ARRIVAL * 1e-3, rel=1e-12)


def test_garbled_report_fails():
    with pytest.raises(PathError, match="expected the launch output row"):
        parse_report((CASES / "garbled.log").read_text(), CELL, PINS, "garbled.log")


def test_report_with_missing_path_fails():
    with pytest.raises(PathError, match="found no path"):
        parse_report((CASES / "missing_path.log").read_text(), CELL, PINS, "missing_path.log")


def test_truncated_report_fails():
    text = (CASES / "good.log").read_text()
    with pytest.raises(PathError, match="no path fall, end section"):
        parse_report(text[:text.index("@@ path fall")], CELL, PINS, "truncated")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    script = tmp_path / "timed_path.tcl"
    script.write_text("puts done\n")
    with pytest.raises(PathError, match="sta .* not found"):
        run_sta(script)


# Judging

@pytest.mark.parametrize("sta", [550.1 * PS, 449.9 * PS])
def test_error_just_past_the_limit_fails(sta):
    with pytest.raises(PathError, match=r"path fall: OpenSTA .* ngspice 500\.000 ps, error [-+]10\.02%"):
        judge([PathFigure("rise", 500 * PS, 500 * PS), PathFigure("fall", sta, 500 * PS)])


@pytest.mark.parametrize("sta", [549.9 * PS, 450.1 * PS])
def test_error_just_inside_the_limit_passes(sta):
    worst = judge([PathFigure("rise", 500 * PS, 500 * PS), PathFigure("fall", sta, 500 * PS)])
    assert worst.sense == "fall"
    assert abs(worst.error_pct) == pytest.approx(9.98)


@pytest.mark.parametrize("errors, expected", [((3, -7), "fall"), ((-7, 3), "rise"), ((7, -3), "rise"), ((-3, 7), "fall")])
def test_worst_path_is_picked(errors, expected):
    figures = [PathFigure(sense, 500 * PS * (1 + error / 100), 500 * PS) for sense, error in zip(("rise", "fall"), errors)]
    assert judge(figures).sense == expected
    assert judge(figures[::-1]).sense == expected


def test_failing_paths_are_named_worst_first():
    figures = [PathFigure("rise", 560 * PS, 500 * PS), PathFigure("fall", 430 * PS, 500 * PS)]
    with pytest.raises(PathError, match=r"path fall: .* error -14\.00%; path rise: .* error \+12\.00%"):
        judge(figures)


def test_zero_simulated_delay_fails():
    with pytest.raises(PathError, match="cannot be compared"):
        judge([PathFigure("rise", 500 * PS, 0.0)])


# Settings

GRIDS = {"delay": (np.array([10, 100, 500]) * PS, np.array([1, 10, 100]) * FF)}


@pytest.mark.parametrize("slew, load, message", [
    (100.5 * PS, 20 * FF, "sits on the grid point 0.1 ns"),
    (200 * PS, 10.05 * FF, "sits on the grid point 10 fF"),
    (501 * PS, 20 * FF, "outside the written table"),
    (200 * PS, 0.9 * FF, "outside the written table"),
])
def test_settings_on_a_grid_point_or_outside_fail(slew, load, message):
    with pytest.raises(PathError, match=message):
        check_settings(GRIDS, slew, load, "case.lib")


def test_settings_between_grid_points_pass():
    text = check_settings(GRIDS, 101.5 * PS, 20 * FF, "case.lib")
    assert "off its grid points" in text


# Real run

def test_sky130_paths_agree_with_ngspice(tmp_path):
    kit = load_kit("sky130A")
    report = check_paths(kit, "tt_025C_1v80", BUILD / "liberty" / "sky130A" / "tt_025C_1v80.lib", CELL,
                         BUILD / "extracted" / f"{CELL}.spice", tmp_path)
    for line in report.lines():
        print(line)
    assert set(report.figures) == {"rise", "fall"}
    assert all(abs(figure.error_pct) <= 10.0 for figure in report.figures.values())
