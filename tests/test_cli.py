"""Command line and bad input."""

import pytest

from attempcontours import cli

CASES = "tests/cases/benches"


@pytest.mark.parametrize("case, words", [
    ("nokit.toml", "kits/nokit.toml"),
    ("unknown_cell.toml", "sky130_fd_sc_hd__nocell_1"),
    ("unknown_corner.toml", "tt_050C_1v80"),
    ("garbled.toml", "garbled.toml"),
    ("unknown_setting.toml", "pushout"),
    ("absent.toml", "absent.toml"),
])
def test_bad_bench_stops_with_a_clear_message(case, words, tmp_path, capsys):
    print(f"characterising bad bench {case}")
    status = cli.main(["characterise", f"{CASES}/{case}", "--out", str(tmp_path), "--jobs", "1"])
    message = capsys.readouterr().err
    assert status == 1
    assert words in message, message
    assert not list(tmp_path.glob("liberty/**/*.lib"))


def test_missing_netlist_stops_and_leaves_no_liberty(tmp_path, capsys):
    bench = tmp_path / "bench.toml"
    bench.write_text('[[run]]\nkit = "sky130A"\ncorner = "tt_025C_1v80"\ncells = ["sky130_fd_sc_hd__dfrtp_4"]\n')
    stale = tmp_path / "liberty" / "sky130A" / "tt_025C_1v80.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("library (old) { }\n")
    status = cli.main(["characterise", str(bench), "--out", str(tmp_path), "--jobs", "1"])
    message = capsys.readouterr().err
    assert status == 1
    assert "sky130_fd_sc_hd__dfrtp_4.spice" in message and "signoff extract" in message
    assert not stale.exists()


def report(misses):
    return {"corner": "tt_025C_1v80", "cells": [{"cell": "flop", "misses": misses}]}


def test_pending_list_refuses_an_accuracy_gate(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("attempcontours:cell:flop  not built yet\n")
    assert cli.check_pending(pending, [report([])])
    pending.write_text("attempcontours:paths:flop  the path is 11% off\n")
    with pytest.raises(cli.CharacteriseError, match="accuracy gates"):
        cli.check_pending(pending, [report([])])
    pending.write_text("sky130hd:reference  median 12%\n")
    with pytest.raises(cli.CharacteriseError, match="accuracy gates"):
        cli.check_pending(pending, [report([])])


def test_a_miss_must_stand_on_the_pending_list(tmp_path):
    miss = {"arc": "hold rise", "error_s": 3e-12, "allowed_s": 2e-12}
    pending = tmp_path / "pending"
    pending.write_text("attempcontours:cell:other  not built yet\n")
    with pytest.raises(cli.CharacteriseError, match="attempcontours:miss:flop/tt_025C_1v80/hold_rise"):
        cli.check_pending(pending, [report([miss])])
    pending.write_text("attempcontours:miss:flop/tt_025C_1v80/hold_rise  3.0 ps against 2.0 ps\n")
    assert cli.check_pending(pending, [report([miss])])


def test_a_library_that_yosys_cannot_map_must_stand_on_the_pending_list(tmp_path):
    mapped = dict(report([]), kit="sky130A", run="cells", mapping={"counts": {"flops": 3}})
    unmapped = dict(mapped, mapping={"miss": "D flip-flops are not supported"})
    pending = tmp_path / "pending"
    pending.write_text("attempcontours:cell:other  not built yet\n")
    assert cli.check_pending(pending, [mapped])
    with pytest.raises(cli.CharacteriseError, match="attempcontours:mapping:cells/sky130A/tt_025C_1v80"):
        cli.check_pending(pending, [unmapped])
    pending.write_text("attempcontours:mapping:cells/sky130A/tt_025C_1v80  Yosys maps no flip-flop of it\n")
    assert cli.check_pending(pending, [unmapped])
    print("a library that Yosys cannot map needs its pending row")


def test_garbled_pending_row_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("attempcontours:cell:flop\n")
    with pytest.raises(cli.CharacteriseError, match="gives no reason"):
        cli.check_pending(pending, [])


def test_contour_failure_names_the_bench_and_cell(tmp_path, monkeypatch):
    bench_file = tmp_path / "bench.toml"
    bench_file.write_text('name = "contour-failure"\n[[run]]\nkit = "sky130A"\ncorner = "tt_025C_1v80"\n'
                          'cells = ["sky130_fd_sc_hd__dfrtp_4"]\n')
    bench = cli.benches.load_bench(bench_file)

    traced = []

    def trace_cell(kit, corner, cell, settings, run, jobs, log=print, pin=None):
        traced.append(pin)
        raise cli.contour.ContourError(f"{cell}: ray searches failed\n  search ('rise', 'knee'): no boundary")

    monkeypatch.setattr(cli.contour, "trace_cell", trace_cell)
    print("tracing contours with a tracer whose ray searches fail")
    with pytest.raises(cli.CharacteriseError) as failed:
        cli.run_contours(bench, None, 1)
    first, *detail = str(failed.value).splitlines()
    print(first)
    assert first == (f"bench contour-failure ({bench_file}), kit sky130A, corner tt_025C_1v80, "
                     "cell sky130_fd_sc_hd__dfrtp_4, contours of D: "
                     "sky130_fd_sc_hd__dfrtp_4: ray searches failed"), first
    assert detail == ["  search ('rise', 'knee'): no boundary"]
    assert traced == ["D"]
