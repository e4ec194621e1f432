"""Bad input at the command line."""

import json
import shutil
from pathlib import Path

import pytest

from attempcontours import characterise, cli
from attempcontours.stimulus import CharacteriseError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "errors"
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
    ("max_refinements = -1", "must be at least 0"),
    ("resolution = 0", "must be above 0"),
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
