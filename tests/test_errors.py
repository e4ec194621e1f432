"""Bad input at the command line."""

import json
import shutil
from pathlib import Path

import pytest

from attempcontours import characterise, cli, constraints, kits, measure, search, stimulus
from attempcontours.raw import read_raw
from attempcontours.stimulus import CellBench, CellSpec, CharacteriseError, SettleError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "errors"
RAW_CASES = Path(__file__).parent / "cases" / "raw"
CELL = "sky130_fd_sc_hd__dfrtp_4"
BENCH = f'[[run]]\nkit = "sky130A"\ncorner = "tt_025C_1v80"\ncells = ["{CELL}"]\n'


def one_error(capsys):
    """The single `atc: error:` line of a failed command, with no traceback."""
    captured = capsys.readouterr()
    errors = [line for line in captured.err.splitlines() if line.startswith("atc: error:")]
    assert len(errors) == 1 and "Traceback" not in captured.err, captured.err
    print(errors[0])
    return errors[0]


def write_bench(tmp_path, settings=""):
    bench = tmp_path / "bench.toml"
    bench.write_text(BENCH + (f"[settings]\n{settings}\n" if settings else ""))
    return bench


# Bench values

@pytest.mark.parametrize("setting, detail", [
    ("max_refinements = 2.7", "is not a whole number"),
    ("max_doublings = true", "is not a whole number"),
    ('resolution = "1e-12"', "is not a finite number"),
    ("max_refinements = -1", "lies outside its range of 0 to 10"),
    ("resolution = 0", "lies outside its range of 1e-14 to 1e-12"),
])
def test_bench_value_of_wrong_type_or_range_stops_before_simulation(setting, detail, tmp_path, capsys):
    print(f"characterising a bench with {setting}")
    bench = write_bench(tmp_path, setting)
    status = cli.main(["characterise", str(bench), "--out", str(tmp_path), "--jobs", "1"])
    error = one_error(capsys)
    assert status != 0
    assert str(bench) in error and setting.split()[0] in error and detail in error, error
    assert not (tmp_path / "runs").exists()


def test_zero_jobs_is_refused(tmp_path, capsys):
    print("characterising with --jobs 0")
    status = cli.main(["characterise", str(write_bench(tmp_path)), "--out", str(tmp_path), "--jobs", "0"])
    assert status != 0
    assert "--jobs 0" in one_error(capsys)
    assert not (tmp_path / "runs").exists()


# Netlists and scan values

@pytest.mark.parametrize("case, detail", [("no_subckt.spice", f"holds no subcircuit {CELL}"),
                                          ("extra_port.spice", "does not drive: SCAN_IN")])
def test_bad_netlist_is_one_error(case, detail, tmp_path, capsys):
    print(f"characterising with netlist {case}")
    netlist = tmp_path / "extracted" / f"{CELL}.spice"
    netlist.parent.mkdir()
    shutil.copy(CASES / case, netlist)
    status = cli.main(["characterise", str(write_bench(tmp_path)), "--out", str(tmp_path), "--jobs", "1"])
    error = one_error(capsys)
    assert status != 0
    assert str(netlist) in error and detail in error, error


def test_binary_netlist_is_one_error(tmp_path, capsys):
    print("characterising with a binary netlist")
    netlist = tmp_path / "extracted" / f"{CELL}.spice"
    netlist.parent.mkdir()
    netlist.write_bytes(bytes(range(128, 256)) * 4)
    status = cli.main(["characterise", str(write_bench(tmp_path)), "--out", str(tmp_path), "--jobs", "1"])
    error = one_error(capsys)
    assert status != 0
    assert str(netlist) in error and "not text" in error, error


@pytest.mark.parametrize("clock_slew, data_slew, option", [("0", "50", "clock_slew_ps"),
                                                           ("50", "-0.5", "data_slew_ps")])
def test_scan_slew_not_positive_is_one_error(clock_slew, data_slew, option, tmp_path, capsys):
    print(f"scanning with slews {clock_slew} and {data_slew} ps")
    status = cli.main(["scan", "sky130A", "tt_025C_1v80", CELL, "setup", "rise", clock_slew, data_slew,
                       "10,20", "--out", str(tmp_path), "--jobs", "1"])
    error = one_error(capsys)
    assert status != 0
    assert option in error, error
    assert not (tmp_path / "scan").exists()


# Pending list and reports

def test_binary_pending_list_names_its_file(tmp_path, capsys):
    print("checking a binary pending list")
    pending = tmp_path / "pending"
    pending.write_bytes(b"attempcontours:cell:flop \xff\xfe\x00 reason\n")
    status = cli.main(["pending", "--list", str(pending), "--out", str(tmp_path)])
    error = one_error(capsys)
    assert status != 0
    assert str(pending) in error, error


@pytest.mark.parametrize("text, detail", [('{"kit": "sky130A", "corner": ', "is not JSON"),
                                          ('{"kit": "sky130A", "corner": "tt_025C_1v80", "liberty": "x.lib"}',
                                           "has no cells")])
def test_garbled_report_names_its_file(text, detail, tmp_path, capsys):
    print(f"checking the pending list against a report that {detail}")
    pending = tmp_path / "pending"
    pending.write_text("attempcontours:cell:flop  not built yet\n")
    report = tmp_path / "reports" / "sky130A" / "tt_025C_1v80.json"
    report.parent.mkdir(parents=True)
    report.write_text(text)
    status = cli.main(["pending", "--list", str(pending), "--out", str(tmp_path)])
    error = one_error(capsys)
    assert status != 0
    assert str(report) in error and detail in error, error


def test_accuracy_gate_in_other_case_is_refused(tmp_path):
    print("checking the pending row attempcontours:Paths:x")
    pending = tmp_path / "pending"
    pending.write_text("attempcontours:Paths:x  the path is 11% off\n")
    with pytest.raises(CharacteriseError, match="accuracy gates.*attempcontours:Paths:x"):
        cli.check_pending(pending, [])


# Kept records

def kept_record(raw):
    return {"raw": raw, "plot": "Transient Analysis", "names": ["time", "v(clk)", "v(q)"], "stop_time": 1e-8,
            "timing": {"edges": [1e-9, 3e-9, 5e-9], "settle": 1e-9, "slew": 5e-11, "load": 1e-15, "ramp": 8e-11},
            "cell": CELL, "vdd": 1.8, "thresholds": {}, "roles": {}, "measured": {}}


@pytest.mark.parametrize("content, detail", [
    ({key: value for key, value in kept_record(f"{CELL}.raw").items() if key != "timing"}, "has no timing"),
    ([kept_record(f"{CELL}.raw")], "is not a JSON object"),
])
def test_remeasure_of_a_bad_record_is_one_error(content, detail, tmp_path, capsys):
    print(f"remeasuring a record that {detail}")
    record = tmp_path / f"{CELL}.json"
    record.write_text(json.dumps(content))
    status = cli.main(["remeasure", str(record)])
    error = one_error(capsys)
    assert status != 0
    assert str(record) in error and detail in error, error


def test_remeasure_refuses_a_raw_file_outside_the_record_folder(tmp_path, capsys):
    print("remeasuring a record whose raw file lies in another folder")
    elsewhere = REPOSITORY / "tests" / "cases" / "raw" / "tran.raw"
    assert elsewhere.is_file()
    record = tmp_path / f"{CELL}.json"
    record.write_text(json.dumps(kept_record(str(elsewhere))))
    status = cli.main(["remeasure", str(record)])
    error = one_error(capsys)
    assert status != 0
    assert str(record) in error and "lies outside" in error, error

    # A raw file beside the record passes the check
    record.write_text(json.dumps(kept_record(f"{CELL}.raw")))
    _, raw_path = characterise.read_record(record)
    assert raw_path == tmp_path.resolve() / f"{CELL}.raw"


def test_remeasure_of_the_good_kept_run_passes(capsys):
    print("remeasuring tests/cases/raw/kept.json")
    assert cli.main(["remeasure", str(RAW_CASES / "kept.json")]) == 0
    assert "4 figures measured again" in capsys.readouterr().out


@pytest.mark.parametrize("case, words", [
    ("flat_clock", ["flat_clock.raw", "clock CLK edge 2", "no rising crossing of 0.9 V"]),
    ("no_q_edge", ["no_q_edge.raw", "Q shows no complete edge after clock edge 3"]),
    ("equal_slew_thresholds", ["threshold slew_lower_rise (0.5) is not below slew_upper_rise (0.5)"]),
    ("zero_vdd", ["vdd is 0.0, expected a positive number"]),
    ("nan_vdd", ["vdd is nan, expected a positive number"]),
    ("edges_backwards", ["timing edges", "must rise in time"]),
    ("edge_after_stop", ["timing edges", "the stop time 5.3375e-09 s"]),
    ("negative_settle", ["timing settle is -1e-09"]),
])
def test_remeasure_of_a_bad_kept_run_is_one_error(case, words, capsys):
    record = RAW_CASES / f"{case}.json"
    print(f"remeasuring {record}")
    status = cli.main(["remeasure", str(record)])
    error = one_error(capsys)
    assert status == 1
    assert str(record) in error and all(word in error for word in words), error


def test_missing_output_edge_is_a_settle_error_that_widens_the_spacing():
    print("a clock-to-Q run whose Q edge never completes asks for wider edge spacing")
    record, raw_path = characterise.read_record(RAW_CASES / "no_q_edge.json")
    raw = read_raw(raw_path, record["plot"], record["names"], record["stop_time"])
    bench = CellBench(CellSpec.from_record(record["cell"], record["roles"]), record["vdd"],
                      measure.Thresholds(**record["thresholds"]), characterise.Settings(), 0.0)
    with pytest.raises(SettleError, match="no complete edge after clock edge 3"):
        bench.measure_clock_to_q(raw, record["timing"])


@pytest.mark.parametrize("change, read", [
    ({"edges": "stop"}, False), ({"edges": "just before stop"}, True),
    ({"edges": "first at zero"}, False), ({"edges": "first just after zero"}, True),
    ({"edges": "two equal"}, False), ({"load": -1e-18}, False), ({"load": 0.0}, True),
    ({"ramp": 0.0}, False), ({"ramp": 1e-15}, True),
], ids=lambda value: str(value))
def test_record_times_just_inside_and_outside(change, read, tmp_path):
    record = json.loads((RAW_CASES / "kept.json").read_text())
    timing, stop = record["timing"], record["stop_time"]
    edges = {"stop": [*timing["edges"][:2], stop], "just before stop": [*timing["edges"][:2], stop * (1 - 1e-9)],
             "first at zero": [0.0, *timing["edges"][1:]], "first just after zero": [1e-15, *timing["edges"][1:]],
             "two equal": [timing["edges"][0], timing["edges"][0], timing["edges"][2]]}
    for key, value in change.items():
        timing[key] = edges[value] if key == "edges" else value
    path = tmp_path / "kept.json"
    path.write_text(json.dumps(record))
    print(f"reading a record with {change}")
    if read:
        characterise.read_record(path)
        return
    with pytest.raises(CharacteriseError) as refused:
        characterise.read_record(path)
    message = str(refused.value)
    assert str(path) in message and f"timing {next(iter(change))}" in message, message


# Fingerprint bench

def test_binary_signoff_netlist_is_one_error(tmp_path, monkeypatch, capsys):
    print("printing fingerprint figures for a binary SIGNOFF_NETLIST")
    netlist = tmp_path / "netlist.spice"
    netlist.write_bytes(bytes(range(128, 256)) * 4)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_CORNER", "tt_025C_1v80"),
                        ("SIGNOFF_TEMP", "25"), ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    status = cli.main(["fingerprint-bench", "sky130A"])
    error = one_error(capsys)
    assert status == 1
    assert "SIGNOFF_NETLIST" in error and str(netlist) in error and "not text" in error, error


# Failed searches

def test_failed_constraint_search_names_bench_cell_and_edge(tmp_path, monkeypatch, capsys):
    cell = "sg13g2_dfrbp_2"
    extracted = tmp_path / "extracted" / f"{cell}.spice"
    extracted.parent.mkdir()
    shutil.copy(REPOSITORY / "tests" / "fixtures" / "cells" / f"{cell}.extracted.spice", extracted)
    bench = tmp_path / "failing.toml"
    bench.write_text(f'name = "failing-search"\n[[run]]\nkit = "ihp-sg13g2"\ncorner = "typ_1p20V_25C"\n'
                     f'cells = ["{cell}"]\n')

    # Skip the clock-to-Q and capacitance runs, and take every reference as 300 ps
    monkeypatch.setattr(characterise.Characteriser, "capacitances", lambda self, slew: {})
    monkeypatch.setattr(characterise.Characteriser, "delay_tables", lambda self: {})
    monkeypatch.setattr(constraints.ConstraintSearch, "clock_to_q_estimate", lambda self, clock_slew: 300e-12)

    def settle(self, keys):
        for key in keys:
            self.references[self.reference_key(key)] = search.Reference(self.reference_key(key), 1e-9, 300e-12, 1)

    # Judge every setup of a falling D a fail, and any other entry a pass from 50 ps on
    def outcomes(self, requests, pushout_pct):
        return [search.Outcome(False, None) if key[:2] == ("setup", "fall") or skew < 50e-12
                else search.Outcome(True, 301e-12) for key, skew in requests]

    monkeypatch.setattr(constraints.ConstraintSearch, "settle", settle)
    monkeypatch.setattr(constraints.ConstraintSearch, "constraint_outcomes", outcomes)
    print(f"characterising {cell} with a judge that fails every setup of a falling D")
    status = cli.main(["characterise", str(bench), "--out", str(tmp_path), "--jobs", "1"])
    err = capsys.readouterr().err
    print(err)
    first, *details = err.splitlines()
    assert status == 1 and first.startswith("atc: error:") and "Traceback" not in err, err
    for words in (f"bench failing-search ({bench})", "kit ihp-sg13g2", "corner typ_1p20V_25C", f"cell {cell}",
                  "grid searches failed"):
        assert words in first, first
    assert details and all("setup arc, D fall, clock slew" in line and "no boundary" in line for line in details), err
    assert not list(tmp_path.glob("liberty/**/*.lib"))


class Workers:
    """Workers that run nothing, for a bench whose judge is stubbed."""

    part, jobs, circuit = "other", 1, ""

    def run(self, evaluations, keep=()):
        return {evaluation.name: None for evaluation in evaluations}


def test_reference_that_does_not_settle_names_its_edge(monkeypatch):
    kit = kits.load_kit("sky130A")
    corner = kit.corner("tt_025C_1v80")
    header = kits.read_liberty_header(corner.liberty)
    thresholds = measure.Thresholds.from_header(header.thresholds, header.slew_derate)
    spec = stimulus.CellSpec.from_kit(CELL, kit.cell_roles(CELL))
    bench = stimulus.CellBench(spec, corner.vdd, thresholds, characterise.Settings(), 10e-12)

    # Every reference run comes out 1% slower than the one before, so that none settles
    delays = iter(300e-12 * 1.01 ** number for number in range(1000))
    monkeypatch.setattr(bench, "judge", lambda raw, timing, reference, pushout: measure.Capture(
        True, next(delays), "captured"))
    searches = constraints.ConstraintSearch(bench, Workers(), {}, 1e-15)
    monkeypatch.setattr(searches, "clock_to_q_estimate", lambda clock_slew: 300e-12)
    print("settling a setup reference of a falling D whose clock-to-Q keeps moving")
    with pytest.raises(search.SearchError) as failed:
        searches.settle([("setup", "fall", 50e-12, 20e-12)])
    message = str(failed.value)
    print(message)
    assert message.startswith("1 of 1 setup references failed"), message
    assert "setup reference, D fall, clock slew 50.0 ps: not settled" in message, message


# Output folder

def test_extract_writes_only_under_the_out_folder(tmp_path):
    print(f"extracting {CELL} into {tmp_path}")
    built = REPOSITORY / "build" / "extracted" / f"{CELL}.spice"
    before = built.stat().st_mtime_ns if built.exists() else None
    status = cli.main(["extract", str(write_bench(tmp_path)), "--out", str(tmp_path)])
    assert status == 0
    assert (tmp_path / "extracted" / f"{CELL}.spice").is_file()
    assert (built.stat().st_mtime_ns if built.exists() else None) == before


def test_unreadable_option_is_one_error_line(capsys):
    print("run --jobs abc and an unknown command")
    for argv in (["run", "--jobs", "abc"], ["nocommand"]):
        with pytest.raises(SystemExit) as stopped:
            cli.main(argv)
        assert stopped.value.code == 2
        lines = capsys.readouterr().err.splitlines()
        assert len(lines) == 1 and lines[0].startswith("atc: error:"), lines
