"""Raw reader tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from attempcontours.raw import RawError, read_raw

CASES = Path(__file__).parent / "cases" / "raw"
TRANSIENT = "Transient Analysis"
DC = "DC transfer characteristic"
NAMES = ["time", "v(in)", "v(out)"]
DC_NAMES = ["v(v-sweep)", "v(in)", "v(out)"]
STOP = 2e-9


def fails(name_or_path, *words, plot=TRANSIENT, names=NAMES, **checks):
    path = name_or_path if isinstance(name_or_path, Path) else CASES / name_or_path
    with pytest.raises(RawError) as caught:
        read_raw(path, plot, names, **checks)
    message = str(caught.value)
    assert str(path) in message, message
    for word in words:
        assert word in message, message
    return message


def test_transient_reads_exact_values():
    raw = read_raw(CASES / "tran.raw", TRANSIENT, NAMES, stop_time=STOP)
    assert raw.plot == TRANSIENT
    assert raw.names == tuple(NAMES)
    assert raw.data.shape == (65, 3) and raw.data.dtype == np.float64
    assert raw["time"][25] == 5.6e-10
    assert raw["v(in)"][25] == 0.6000000000000002
    assert raw["v(out)"][25] == 0.08135003959686778
    assert raw["time"][-1] == STOP


def test_dc_reads_exact_values():
    raw = read_raw(CASES / "dc.raw", DC, DC_NAMES, sweep_points=11)
    assert raw.names == tuple(DC_NAMES)
    assert raw.data.shape == (11, 3)
    assert raw["v(v-sweep)"][3] == 0.30000000000000004
    assert raw["v(out)"][3] == 0.30000000000000004
    assert raw["v(out)"][-1] == 0.9999999999999998


def test_unknown_vector_is_a_key_error():
    raw = read_raw(CASES / "tran.raw", TRANSIENT, NAMES)
    with pytest.raises(KeyError, match="v\\(q\\)"):
        raw["v(q)"]


def test_reordered_vectors_fail_the_run():
    message = fails("reordered.raw", "vector order differs")
    assert "['time', 'v(in)', 'v(out)']" in message and "['time', 'v(out)', 'v(in)']" in message

    # reverse the expectation too
    fails("tran.raw", "vector order differs", names=["time", "v(out)", "v(in)"])


def test_missing_and_extra_vectors_fail():
    fails("missing_vector.raw", "missing vector v(out)")
    fails("extra_vector.raw", "extra vector i(v1)")
    fails("tran.raw", "missing vector v(q)", names=NAMES + ["v(q)"])


def test_plot_name_must_match():
    fails("tran.raw", f"expected {DC!r}", f"found {TRANSIENT!r}", plot=DC)
    fails("dc.raw", f"expected {TRANSIENT!r}", f"found {DC!r}", names=DC_NAMES)


def test_truncated_and_padded_data_fail(tmp_path):
    fails("truncated.raw", "1560 bytes", "found 1460 bytes")
    good = (CASES / "tran.raw").read_bytes()

    # cut or add exactly one byte
    short = tmp_path / "short.raw"
    short.write_bytes(good[:-1])
    fails(short, "found 1559 bytes")
    long = tmp_path / "long.raw"
    long.write_bytes(good + b"\0")
    fails(long, "found 1561 bytes")


def test_early_transient_fails():
    fails("early.raw", "expected 2e-09 s", "found 1.004e-09 s", stop_time=STOP)
    assert read_raw(CASES / "early.raw", TRANSIENT, NAMES).data.shape[0] > 1


def test_stop_time_limit():
    read_raw(CASES / "tran.raw", TRANSIENT, NAMES, stop_time=STOP * (1 + 0.5e-9))
    read_raw(CASES / "tran.raw", TRANSIENT, NAMES, stop_time=STOP * (1 - 0.5e-9))
    fails("tran.raw", "last time point", stop_time=STOP * (1 + 2e-9))
    fails("tran.raw", "last time point", stop_time=STOP * (1 - 2e-9))


def test_sweep_points_limit():
    fails("dc.raw", "expected 10", "found 11", plot=DC, names=DC_NAMES, sweep_points=10)
    fails("dc.raw", "expected 12", "found 11", plot=DC, names=DC_NAMES, sweep_points=12)


def test_garbled_headers_fail(tmp_path):
    fails("no_binary.raw", "'Binary:'")
    fails("bad_count.raw", "'No. Points'", "'1O65'")
    fails("complex.raw", "expected 'real'", "found 'complex'")
    fails(tmp_path / "absent.raw", "found none")

    # drop one variable line
    good = (CASES / "tran.raw").read_bytes()
    short_list = tmp_path / "short_list.raw"
    short_list.write_bytes(good.replace(b"\t2\tv(out)\tvoltage\n", b""))
    fails(short_list, "expected 3 lines", "found 2")

    # write ASCII values
    ascii_raw = tmp_path / "ascii.raw"
    ascii_raw.write_bytes(good.split(b"Binary:\n")[0] + b"Values:\n 0\t0\n")
    fails(ascii_raw, "'Values:'")


def test_generator_reproduces_cases(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(tmp_path)

    # compare every generated file apart from its date and build lines
    for committed in sorted(CASES.glob("*.raw")):
        fresh = tmp_path / committed.name
        lines = [path.read_bytes().split(b"\n") for path in (committed, fresh)]
        for line_list in lines:
            assert line_list[1].startswith(b"Date:") and line_list[2].startswith(b"Command:"), committed.name
            del line_list[1:3]
        assert lines[0] == lines[1], f"{committed.name} differs from a fresh run of make_cases.py"
    for committed in [*sorted(CASES.glob("*.json")), CASES / "README.md"]:
        assert (tmp_path / committed.name).read_text() == committed.read_text(), committed.name
