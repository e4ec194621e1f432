"""Batch runner tests."""

import os
import pickle
import time
from pathlib import Path

import numpy as np
import pytest

from attempcontours.ngspice import Evaluation, SimulationError, run_batch

SPICEINIT = "set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
VECTORS = ["v(clk)", "v(d)", "v(q)"]
TRANSIENT = "Transient Analysis"
STOP = 10e-9
SECONDS = 2.0

# stimuli as PWL pairs (s, V)
CLOCK_EARLY = "0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0 5n 0 5.05n 1.8"
CLOCK_LATE = "0 0 1.5n 0 1.6n 1.8 4n 1.8 4.1n 0 6n 0 6.1n 1.8"
DATA_RISE = "0 0 2n 0 2.05n 1.8"
DATA_FALL = "0 1.8 2.5n 1.8 2.6n 0"

# A 1e15 V clock edge pushes every gate far outside the model range, so ngspice
# aborts the transient with "Timestep too small" at the edge (1 ns).
CLOCK_ABSURD = "0 0 1n 0 1.05n 1e15 3n 1e15 3.05n 0 5n 0 5.05n 1.8"

RC_CIRCUIT = """\
* rc batch
v1 in 0 pwl(0 0 0.5n 0 0.6n 1)
r1 in out 1k
c1 out 0 0.2p
"""


def flip_flop_circuit() -> str:
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    combined = pdk / "libs.tech" / "combined"
    continuous = combined / "continuous"
    model_files = [
        continuous / "parameters_fet_tt.spice",
        continuous / "parameters_res_nom.spice",
        continuous / "parameters_cap_nom.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        continuous / "models_bjt.spice",
        continuous / "models_diodes.spice",
        continuous / "models_resistors.spice",
        continuous / "models_capacitors.spice",
        combined / "corners" / "tt.spice",
        combined / "corners" / "tt" / "specialized_cells.spice",
        combined / "rescap" / "res_typical__cap_typical.spice",
        combined / "rescap" / "res_typical__cap_typical__lin.spice",
    ]
    cells = pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    lines = ["* dfrtp_1 batch"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {path}" for path in model_files]
    lines += [
        ".option seed=1",
        ".temp 25",
        ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09",
        f".include {cells}",
        "xdut clk d reset_b 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1",
        "vvdd vdd 0 1.8",
        "vreset reset_b 0 1.8",
        f"vd d 0 pwl({DATA_RISE})",
        f"vclk clk 0 pwl({CLOCK_EARLY})",
        "cq q 0 2f",
    ]
    return "\n".join(lines) + "\n"


def flip_flop(name, clock, data) -> Evaluation:
    # set both sources every time, because alter persists into the next evaluation
    setup = [f"alter @vclk[pwl] = [ {clock} ]", f"alter @vd[pwl] = [ {data} ]"]
    return Evaluation(name, setup, "tran 5p 10n 0 5p", VECTORS, TRANSIENT, stop_time=STOP)


def rc(name, setup=(), vectors=("v(in)", "v(out)"), stop_time=2e-9) -> Evaluation:
    return Evaluation(name, list(setup), "tran 50p 2n", list(vectors), TRANSIENT, stop_time=stop_time)


def batch_error(*args, **options) -> SimulationError:
    with pytest.raises(SimulationError) as caught:
        run_batch(*args, **options)
    return caught.value


def test_non_converging_evaluation_is_an_error(tmp_path):
    evaluations = [
        flip_flop("before", CLOCK_EARLY, DATA_RISE),
        flip_flop("absurd", CLOCK_ABSURD, DATA_RISE),
        flip_flop("after", CLOCK_LATE, DATA_FALL),
    ]
    error = batch_error(tmp_path, flip_flop_circuit(), evaluations, SECONDS, spiceinit=SPICEINIT)
    assert error.evaluation == "absurd", str(error)
    assert "Timestep too small" in error.reason, str(error)
    assert "also flagged" not in error.reason, str(error)
    message = str(error)
    assert str(tmp_path) in message and "deck.sp" in message and "'absurd'" in message


def test_evaluation_is_identical_alone_and_in_a_batch(tmp_path):
    circuit = flip_flop_circuit()
    target = flip_flop("target", CLOCK_EARLY, DATA_RISE)
    neighbours = [flip_flop("left", CLOCK_LATE, DATA_FALL), flip_flop("right", CLOCK_LATE, DATA_RISE)]

    # run in the middle of a batch
    batch = run_batch(tmp_path / "batch", circuit, [neighbours[0], target, neighbours[1]], SECONDS,
                      spiceinit=SPICEINIT, keep=("target",))
    assert sorted(path.name for path in (tmp_path / "batch").glob("*.raw")) == ["target.raw"]

    # run alone
    alone = run_batch(tmp_path / "alone", circuit, [target], SECONDS, spiceinit=SPICEINIT)
    assert not list((tmp_path / "alone").glob("*.raw"))

    # compare every vector
    together = batch["target"]
    assert together.names == alone["target"].names == ("time", *VECTORS)
    for name in together.names:
        assert np.array_equal(together[name], alone["target"][name]), f"{name} differs"

    # check the flip-flop captured and the neighbours differ
    assert together["v(q)"][-1] > 1.7
    assert batch["left"]["v(q)"][-1] < 0.1
    for name in ("left", "right"):
        assert not np.array_equal(batch[name].data, together.data), f"{name} equals target"


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    error = batch_error(tmp_path / "run", RC_CIRCUIT, [rc("only")], SECONDS)
    assert "ngspice not found" in str(error)


def test_watchdog_kills_a_slow_batch(tmp_path):
    evaluations = [flip_flop("slow", CLOCK_EARLY, DATA_RISE)]
    started = time.monotonic()
    error = batch_error(tmp_path, flip_flop_circuit(), evaluations, 0.01, spiceinit=SPICEINIT)
    print(f"{error.reason}, {time.monotonic() - started:.1f} s after the start")
    assert "watchdog" in str(error)

    # A batch that ran to its end would have written its raw file
    assert not list(tmp_path.glob("*.raw"))


def test_small_batch_gives_transient_and_dc(tmp_path):
    dc = Evaluation("sweep", [], "dc v1 0 1 0.1", ["v(out)"], "DC transfer characteristic", sweep_points=11)
    results = run_batch(tmp_path, RC_CIRCUIT, [rc("step"), dc], SECONDS)
    assert results["step"]["time"][-1] == 2e-9
    assert results["sweep"].names == ("v(v-sweep)", "v(out)")
    assert results["sweep"]["v(out)"][-1] == pytest.approx(1.0)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert not list(tmp_path.glob("*.raw"))


def test_stopped_transient_is_an_error(tmp_path):
    evaluations = [rc("first"), rc("stopped", setup=["stop when time > 1n"]), rc("last")]
    error = batch_error(tmp_path, RC_CIRCUIT, evaluations, SECONDS)
    assert error.evaluation == "stopped", str(error)


def test_missing_vector_is_an_error(tmp_path):
    evaluations = [rc("first"), rc("typo", vectors=["v(in)", "v(nothing)"])]
    error = batch_error(tmp_path, RC_CIRCUIT, evaluations, SECONDS)
    assert error.evaluation == "typo", str(error)


def test_short_transient_fails_the_raw_check(tmp_path):
    evaluations = [rc("first"), rc("longer", stop_time=2.5e-9)]
    error = batch_error(tmp_path, RC_CIRCUIT, evaluations, SECONDS)
    assert error.evaluation == "longer", str(error)
    assert "last time point" in error.reason


def test_bad_requests_are_errors(tmp_path):
    assert batch_error(tmp_path, RC_CIRCUIT, [rc("same"), rc("same")], SECONDS).evaluation == "same"
    assert "keep" in str(batch_error(tmp_path, RC_CIRCUIT, [rc("one")], SECONDS, keep=("two",)))
    assert ".control" in str(batch_error(tmp_path, RC_CIRCUIT + ".control\n", [rc("one")], SECONDS))
    no_stop = Evaluation("open", [], "tran 50p 2n", ["v(out)"], TRANSIENT)
    assert "stop_time" in str(batch_error(tmp_path, RC_CIRCUIT, [no_stop], SECONDS))
    assert not (tmp_path / "deck.sp").exists()


def test_error_survives_pickling(tmp_path):
    error = batch_error(tmp_path, RC_CIRCUIT, [rc("same"), rc("same")], SECONDS)
    copy = pickle.loads(pickle.dumps(error))
    assert str(copy) == str(error) and copy.evaluation == "same"


def test_deck_load_error_is_an_error(tmp_path):
    circuit = RC_CIRCUIT + ".include no_such_models.spice\n"
    error = batch_error(tmp_path, circuit, [rc("first")], SECONDS)
    assert error.evaluation is None and "no_such_models" in error.reason, str(error)


def test_non_increasing_pwl_times_are_an_error(tmp_path):
    # Finding R14: ngspice only warns and runs on with another stimulus, which can pass where the
    # cell fails
    setup = ["alter @v1[pwl] = [ 0 0 1e-09 0 9e-10 1 2e-09 1 ]"]
    error = batch_error(tmp_path, RC_CIRCUIT, [rc("first"), rc("backwards", setup=setup)], SECONDS)
    print(f"{error.evaluation}: {error.reason}")
    assert error.evaluation == "backwards" and "non-increasing" in error.reason.lower()
