"""Runs that start from a stored state."""

import math
import subprocess

import numpy as np
import pytest

from attempcontours import decks, kits, measure, states
from attempcontours.characterise import Settings
from attempcontours.ngspice import Workers
from attempcontours.constraints import ConstraintSearch
from attempcontours.stimulus import CellBench, CellSpec, CharacteriseError, relaxed_skew
from attempcontours.ngspice import Evaluation, SimulationError, run_batch



def sky130():
    kit = kits.load_kit("sky130A")
    corner = kit.corner("tt_025C_1v80")
    header = kits.read_liberty_header(corner.liberty)
    return kit, corner, measure.Thresholds.from_header(header.thresholds, header.slew_derate)

VDD = 1.8
TOLERANCE = VDD * 1e-9
CELL = "sky130_fd_sc_hd__dfrtp_4"


# State nodes


def write_netlist(folder, body, extra=""):
    path = folder / "cell.spice"
    path.write_text(f".subckt cell A Q VDD VSS\n{body}\n.ends\n{extra}")
    return path


def test_state_nodes_are_the_inner_nets_and_the_outputs(tmp_path):
    body = ("X0 n1 A VSS VSS nfet w=1 l=0.15\n"
            "M1 Q n1 VDD VDD pfet w=1\n"
            "+ l=0.15\n"
            "C2 n2 VSS 1f\n"
            "R3 n1 N2 10\n"
            "* a comment\n"
            "X4 Q 0 VSS VSS nfet")
    nodes = decks.state_nodes(write_netlist(tmp_path, body), "cell", ["Q"])
    assert nodes == ["xdut.n1", "xdut.n2", "q"]


def test_state_nodes_refuse_a_nested_cell_an_unknown_element_and_an_empty_cell(tmp_path):
    nested = write_netlist(tmp_path, "X0 n1 A inner", ".subckt inner a b\nR0 a b 1\n.ends\n")
    with pytest.raises(decks.DeckError, match="flat cells only"):
        decks.state_nodes(nested, "cell", ["Q"])
    with pytest.raises(decks.DeckError, match="kind the bench does not read"):
        decks.state_nodes(write_netlist(tmp_path, "Q0 n1 A VSS npn"), "cell", ["Q"])
    with pytest.raises(decks.DeckError, match="too few nodes"):
        decks.state_nodes(write_netlist(tmp_path, "M0 n1 A VSS"), "cell", ["Q"])
    with pytest.raises(decks.DeckError, match="no elements"):
        decks.state_nodes(write_netlist(tmp_path, "* nothing"), "cell", ["Q"])
    with pytest.raises(decks.DeckError, match="holds no subcircuit"):
        decks.state_nodes(write_netlist(tmp_path, "R0 n1 A 1"), "other", ["Q"])


@pytest.mark.parametrize("kit_name, corner_name, cell", [("sky130A", "tt_025C_1v80", CELL),
                                                          ("ihp-sg13g2", "typ_1p20V_25C", "sg13g2_dfrbp_2")])
def test_state_nodes_are_every_node_ngspice_solves_outside_the_models(tmp_path, kit_name, corner_name, cell):
    # ngspice names every node it solves; those not inside a device model and not driven by a
    # source must all be state nodes
    kit = kits.load_kit(kit_name)
    corner = kit.corner(corner_name)
    spec = CellSpec.from_kit(cell, kit.cell_roles(cell))
    state = decks.state_nodes(kit.netlist, cell, list(spec.outputs))
    circuit = decks.circuit(kit, corner, cell, kit.netlist, tmp_path, spec.inputs, list(spec.outputs),
                            decks.SimOptions(), "state node test", state=state)
    lines = [".save all" if line.startswith(".save") else line for line in circuit.splitlines()]
    (tmp_path / "op.sp").write_text("\n".join([*lines, ".control", "op", "set filetype=ascii", "write op.raw all",
                                               ".endc", ".end", ""]))
    (tmp_path / ".spiceinit").write_text(kit.spiceinit() or "")
    # Guard against a hang only, far beyond the seconds this run takes on loaded cores
    subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=900)
    header = (tmp_path / "op.raw").read_text().split("Values:")[0]
    names = [line.split()[1] for line in header.split("\nVariables:")[1].splitlines() if len(line.split()) >= 3]
    driven = {decks.node(port) for port in [*spec.inputs, *kit.port_voltages(corner)]}
    # Nodes inside a device model are named by the device's path and a '#' suffix
    solved = {name[2:-1] for name in names
              if name.startswith("v(") and not ("#" in name and name.count(".") >= 2)}
    solved -= driven | {f"state{number}" for number in range(len(state))} | {"state_gain"}
    print(f"{cell}: {len(state)} state nodes")
    assert solved == set(state)


# Waveforms


def test_agreement_ends_at_the_last_point_before_the_waveforms_part():
    base = [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, VDD), (5e-9, VDD)]
    assert decks.agreement(base, list(base), TOLERANCE) == math.inf
    later = [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, VDD), (2e-9, VDD), (2.1e-9, 0.0), (5e-9, 0.0)]
    assert decks.agreement(base, later, TOLERANCE) == 2e-9
    assert decks.agreement(later, base, TOLERANCE) == 2e-9
    # A point that lies on the other's line does not part them
    assert decks.agreement(base, [(0.0, 0.0), (0.5e-9, 0.0), *base[1:]], TOLERANCE) == math.inf
    assert decks.agreement(base, [(0.0, VDD), (5e-9, VDD)], TOLERANCE) == 0.0


def test_agreement_just_inside_and_just_past_the_tolerance():
    base = [(0.0, 0.0), (1e-9, 0.0), (2e-9, 0.0)]
    inside = [(0.0, 0.0), (1e-9, 0.0), (2e-9, 0.99 * TOLERANCE)]
    past = [(0.0, 0.0), (1e-9, 0.0), (2e-9, 1.01 * TOLERANCE)]
    assert decks.agreement(base, inside, TOLERANCE) == math.inf
    assert decks.agreement(base, past, TOLERANCE) == 1e-9


def test_shifted_waveform_starts_at_its_value_there():
    points = [(0.0, 0.0), (1e-9, 0.0), (2e-9, VDD), (4e-9, VDD)]
    assert decks.shift_points(points, 1.5e-9) == [(0.0, pytest.approx(VDD / 2)), (pytest.approx(0.5e-9), VDD),
                                                  (pytest.approx(2.5e-9), VDD)]
    # A corner at the start falls on the first point
    assert decks.shift_points(points, 1e-9) == [(0.0, 0.0), (pytest.approx(1e-9), VDD), (pytest.approx(3e-9), VDD)]
    for start in (0.0, -1e-9, 4e-9, 5e-9):
        with pytest.raises(decks.DeckError):
            decks.shift_points(points, start)


def test_holders_take_every_stored_value_or_switch_off():
    state = ["xdut.a", "q"]
    assert decks.holder_alters(state) == ["alter vstate_gain dc = 0"]
    assert decks.holder_alters([]) == []
    lines = decks.holder_alters(state, {"xdut.a": 0.25, "q": 1.8})
    assert lines == ["alter vstate0 dc = 0.25", "alter vstate1 dc = 1.8", "alter vstate_gain dc = 1000"]
    with pytest.raises(decks.DeckError, match="no value for q"):
        decks.holder_alters(state, {"xdut.a": 0.25})


# Store


class FakeRaw:
    def __init__(self, time, columns):
        self.columns = {"time": np.asarray(time), **{name: np.asarray(v) for name, v in columns.items()}}

    def __getitem__(self, name):
        return self.columns[name]


CLOCK = [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, VDD), (10e-9, VDD)]
CIRCUIT = "* cell at 25 C\n.temp 25\n"


def new_store(nodes=("xdut.a", "q")):
    return states.StateStore(list(nodes), TOLERANCE, CIRCUIT)


def donor(store, group, name, data, time=(0.0, 1e-9, 2e-9, 2.999e-9, 3e-9, 4e-9, 6e-9)):
    store.add(group, name, {"CLK": CLOCK, "D": data}, {"Q": 1e-15},
              FakeRaw(time, {"v(xdut.a)": np.arange(len(time)) * 0.1, "v(q)": np.full(len(time), VDD)}), CIRCUIT)


def start_of(store, data, groups=("g",), latest=math.inf, loads=None, circuit=CIRCUIT):
    return store.start({"CLK": CLOCK, "D": data}, loads or {"Q": 1e-15}, list(groups), latest, circuit)


def test_store_starts_from_the_donor_that_agrees_longest_in_either_order():
    early = [(0.0, 0.0), (3e-9, 0.0), (3.1e-9, VDD), (10e-9, VDD)]
    late = [(0.0, 0.0), (5e-9, 0.0), (5.1e-9, VDD), (10e-9, VDD)]
    run = [(0.0, 0.0), (7e-9, 0.0), (7.1e-9, VDD), (10e-9, VDD)]
    for order in ((("a", early), ("b", late)), (("b", late), ("a", early))):
        store = new_store()
        for name, data in order:
            donor(store, "g", name, data)
        start, values, name = start_of(store, run)
        assert (start, name) == (4e-9, "b")
        assert values == {"xdut.a": pytest.approx(0.5), "q": VDD}


def test_store_start_keeps_a_guard_before_the_parting_and_the_measurement():
    store = new_store()
    data = [(0.0, 0.0), (3e-9 + states.GUARD, 0.0), (3.2e-9, VDD), (10e-9, VDD)]
    donor(store, "g", "d", [(0.0, 0.0), (10e-9, 0.0)])
    # The point at exactly the guard before the parting is taken, a later one is not
    assert start_of(store, data)[0] == 3e-9
    data = [(0.0, 0.0), (3e-9 + 0.9 * states.GUARD, 0.0), (3.2e-9, VDD), (10e-9, VDD)]
    assert start_of(store, data)[0] == 2.999e-9
    # The measurement caps the start in the same way
    assert start_of(store, [(0.0, 0.0), (10e-9, 0.0)], latest=2e-9)[0] == 1e-9


def test_store_gives_no_start_without_a_matching_donor():
    store = new_store()
    run = [(0.0, 0.0), (7e-9, 0.0), (7.1e-9, VDD), (10e-9, VDD)]
    donor(store, "g", "d", [(0.0, 0.0), (10e-9, 0.0)])
    assert start_of(store, run, loads={"Q": 2e-15}) is None
    assert start_of(store, run, groups=["other"]) is None
    assert start_of(store, [(0.0, VDD), (10e-9, VDD)]) is None
    assert store.start({"CLK": CLOCK}, {"Q": 1e-15}, ["g"], math.inf, CIRCUIT) is None


def test_equal_starts_take_the_first_group_given():
    store = new_store()
    flat = [(0.0, 0.0), (10e-9, 0.0)]
    donor(store, "first", "one", flat)
    donor(store, "second", "two", flat)
    assert start_of(store, flat, groups=["second", "first"])[2] == "two"
    assert start_of(store, flat, groups=["first", "second"])[2] == "one"


def test_a_state_of_another_circuit_is_refused():
    # Finding R-S1: a donor at 25 C matched a 100 C run by its waveforms alone, and flipped a verdict
    store = new_store()
    flat = [(0.0, 0.0), (10e-9, 0.0)]
    donor(store, "g", "d", flat)
    other = CIRCUIT.replace("25", "100")
    with pytest.raises(states.StateError, match="another circuit"):
        start_of(store, flat, circuit=other)
    with pytest.raises(states.StateError, match="another circuit"):
        store.add("g", "e", {"CLK": CLOCK, "D": flat}, {"Q": 1e-15},
                  FakeRaw([0.0, 1e-9], {"v(xdut.a)": [0.0, 0.0], "v(q)": [VDD, VDD]}), other)


def test_a_restarted_donor_gives_no_start_before_its_own():
    # Finding R-S3: a donor that was itself restarted holds times from its own start on
    store = new_store()
    donor(store, "g", "late", [(0.0, 0.0), (10e-9, 0.0)], time=(2e-9, 3e-9, 4e-9))
    assert start_of(store, [(0.0, 0.0), (1.5e-9, 0.0), (1.6e-9, VDD), (10e-9, VDD)]) is None
    assert start_of(store, [(0.0, 0.0), (3.5e-9, 0.0), (3.6e-9, VDD), (10e-9, VDD)])[0] == 3e-9


def test_donor_without_every_state_node_is_an_error():
    store = new_store(["xdut.a", "xdut.b"])
    with pytest.raises(states.StateError, match="xdut.b"):
        store.add("g", "d", {"CLK": CLOCK}, {}, FakeRaw([0.0, 1e-9], {"v(xdut.a)": [0.0, 0.0]}), CIRCUIT)


def test_start_time_must_be_a_transient_at_or_after_zero(tmp_path):
    circuit = "* rc\nv1 in 0 pwl(0 0 0.5n 0 0.6n 1)\nr1 in out 1k\nc1 out 0 0.2p\n"
    early = Evaluation("early", [], "tran 50p 2n", ["v(out)"], "Transient Analysis", stop_time=2e-9,
                       start_time=-1e-9)
    with pytest.raises(SimulationError, match="start_time"):
        run_batch(tmp_path, circuit, [early], 2.0)
    sweep = Evaluation("sweep", [], "dc v1 0 1 0.1", ["v(out)"], "DC transfer characteristic", sweep_points=11,
                       start_time=1e-9)
    with pytest.raises(SimulationError, match="only a transient"):
        run_batch(tmp_path, circuit, [sweep], 2.0)
    shifted = Evaluation("shifted", [], "tran 50p 2n", ["v(out)"], "Transient Analysis", stop_time=2e-9,
                         start_time=1e-9)
    assert run_batch(tmp_path, circuit, [shifted], 2.0)["shifted"]["time"][[0, -1]].tolist() == pytest.approx([1e-9, 3e-9])


# Simulation


def dfrtp_4_bench(folder, settings, holders=True):
    kit, corner, thresholds = sky130()
    spec = CellSpec.from_kit(CELL, kit.cell_roles(CELL))
    state = decks.state_nodes(kit.netlist, CELL, list(spec.outputs)) if holders else []
    folder.mkdir(exist_ok=True)
    circuit = decks.circuit(kit, corner, CELL, kit.netlist, folder, spec.inputs, list(spec.outputs),
                            settings.options, "stored state test", state=state)
    workers = Workers(folder, 1, circuit, kit.spiceinit(), settings)
    return workers, CellBench(spec, corner.vdd, thresholds, settings, 10e-12, state=state)


def test_switched_off_holders_leave_a_run_unchanged(tmp_path):
    print("one dfrtp_4 hold run in a circuit with and without holders")
    found = {}
    for holders in (True, False):
        workers, bench = dfrtp_4_bench(tmp_path / str(holders), Settings(), holders)
        evaluation, timing = bench.constraint("run", "hold", "fall", 500e-12, 500e-12, 1.7e-15, 2e-9, 20e-12,
                                              330e-12)
        found[holders] = bench.judge(workers.run([evaluation])["run"], timing, None, None).clock_to_q
    print(f"clock-to-Q {found[True] * 1e12:.6f} ps with holders, {found[False] * 1e12:.6f} ps without")
    # The holders add matrix entries of zero, which moves rounding and with it the time steps;
    # the change must stay far below the 0.25 ps search lattice, as a restart's must
    assert abs(found[True] - found[False]) < 0.02e-12


@pytest.mark.parametrize("kind, edge, setup, hold", [("hold", "fall", 2e-9, 20e-12), ("setup", "rise", 400e-12, None)])
def test_restarted_run_agrees_with_the_whole_run(tmp_path, kind, edge, setup, hold):
    # A second simulation of one hold and one setup run: the whole stimulus from time zero, and
    # the same stimulus started from the state a donor stored before the data edge
    settings = Settings()
    workers, bench = dfrtp_4_bench(tmp_path, settings)
    clock_slew, data_slew, load, estimate = 500e-12, 500e-12, 1.7e-15, 330e-12
    store = states.StateStore(bench.state, TOLERANCE, workers.circuit)
    donor_stimulus = bench.constraint_stimulus(kind, edge, clock_slew, data_slew, load, setup if kind == "hold" else None,
                                               None, estimate, arrives=kind == "hold")
    donor_run = bench.evaluation("donor", donor_stimulus.waves, donor_stimulus.loads, donor_stimulus.stop, donor=True)
    stimulus = bench.constraint_stimulus(kind, edge, clock_slew, data_slew, load, setup, hold, estimate)
    store.add("g", "donor", donor_stimulus.waves, donor_stimulus.loads, workers.run([donor_run])["donor"],
              workers.circuit)
    latest = stimulus.timing["clock"] - bench.ramp(clock_slew)
    start, values, _ = store.start(stimulus.waves, stimulus.loads, ["g"], latest, workers.circuit)
    whole = bench.evaluation("whole", stimulus.waves, stimulus.loads, stimulus.stop)
    restarted = bench.evaluation("restarted", stimulus.waves, stimulus.loads, stimulus.stop, (start, values))
    raws = workers.run([whole, restarted])
    first = bench.judge(raws["whole"], stimulus.timing, None, None)
    second = bench.judge(raws["restarted"], stimulus.timing, None, None)
    print(f"{kind} {edge}: restart at {start * 1e9:.3f} ns of {stimulus.stop * 1e9:.3f} ns; clock-to-Q "
          f"{first.clock_to_q * 1e12:.4f} ps whole, {second.clock_to_q * 1e12:.4f} ps restarted")
    assert first.passed and second.passed
    assert start > 0.5 * latest
    assert raws["restarted"]["time"][0] == pytest.approx(start, abs=1e-18)
    assert abs(first.clock_to_q - second.clock_to_q) < 0.02e-12


def test_holders_set_the_stored_state(tmp_path):
    # Start a run with the output held at the other rail: it must begin there, so the holders
    # reach the cell's nodes
    workers, bench = dfrtp_4_bench(tmp_path, Settings())
    stimulus = bench.constraint_stimulus("setup", "rise", 500e-12, 500e-12, 1.7e-15, None, None, 330e-12,
                                         arrives=False)
    donor_run = bench.evaluation("donor", stimulus.waves, stimulus.loads, stimulus.stop, donor=True)
    raw = workers.run([donor_run])["donor"]
    start = float(raw["time"][len(raw["time"]) // 2])
    index = len(raw["time"]) // 2
    values = {name: float(raw[f"v({name})"][index]) for name in bench.state}
    flipped = dict(values, q=VDD - values["q"])
    run = bench.evaluation("flipped", stimulus.waves, stimulus.loads, stimulus.stop, (start, flipped))
    q = workers.run([run])["flipped"]["v(q)"]
    print(f"Q stored {values['q']:.3f} V, held at {flipped['q']:.3f} V, starts at {q[0]:.3f} V")
    assert abs(q[0] - flipped["q"]) < 0.01


def test_entry_is_identical_with_and_without_stored_states(tmp_path):
    from attempcontours import tables

    key = ("hold", "fall", 500e-12, 10e-12)
    estimate = tables.Table([10e-12, 1.5e-9], [1e-15, 100e-15], [[330e-12, 330e-12], [330e-12, 330e-12]])
    delays = {("Q", "cell_rise"): estimate, ("Q", "cell_fall"): estimate}
    found = {}
    for holders in (True, False):
        settings = Settings()
        workers, bench = dfrtp_4_bench(tmp_path / f"holders{holders}", settings, holders)
        searches = ConstraintSearch(bench, workers, delays, 1.7e-15, print)
        try:
            found[holders] = searches.constraint_points([key], settings.liberty_pushout_pct,
                                                        {key: (-100e-12, 100e-12)})[key]
        finally:
            workers.close()
        print(f"holders {holders}: hold {found[holders] * 1e12:.2f} ps, {searches.restarts} restarted runs")
        assert (searches.restarts > 0) == holders
    assert found[True] == found[False]


def paper_bench():
    kit, corner, thresholds = sky130()
    spec = CellSpec.from_kit(CELL, kit.cell_roles(CELL))
    return CellBench(spec, corner.vdd, thresholds, Settings(), 10e-12, state=["xdut.a", "q"])


def ramp_starts(points):
    """Times at which a PWL waveform leaves a level."""
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]


def test_setup_runs_part_from_the_conditioning_run_at_their_data_ramp_or_its_falling_clock():
    # Finding R-S2: where a slow data ramp and a small setup keep the first pulse high longer than
    # the conditioning run does, the two part at the conditioning run's falling clock edge, before
    # the data ramp starts; elsewhere they part where the data ramp starts
    bench = paper_bench()
    load = 1.7e-15
    partings = {"data ramp": 0, "falling clock": 0}
    for estimate in (190e-12, 350e-12, 600e-12):
        for clock_slew in (10e-12, 875e-12, 1.5e-9):
            donor_stimulus = bench.constraint_stimulus("setup", "fall", clock_slew, 10e-12, load, None, None,
                                                       estimate, arrives=False)
            donor_fall = ramp_starts(donor_stimulus.waves["CLK"])[1]
            for data_slew in (10e-12, 500e-12, 1.5e-9):
                relaxed = relaxed_skew(estimate, bench.ramp(clock_slew), bench.ramp(data_slew))
                for setup in (-100e-12, 0.0, 200e-12, relaxed / 2, relaxed, 2 * relaxed):
                    stimulus = bench.constraint_stimulus("setup", "fall", clock_slew, data_slew, load, setup, None,
                                                         estimate)
                    parting = min(decks.agreement(stimulus.waves[pin], donor_stimulus.waves[pin], TOLERANCE)
                                  for pin in stimulus.waves)
                    data_start = ramp_starts(stimulus.waves["D"])[0]
                    if parting == pytest.approx(data_start, abs=1e-18):
                        partings["data ramp"] += 1
                    else:
                        assert parting == pytest.approx(donor_fall, abs=1e-18) and parting < data_start
                        partings["falling clock"] += 1
    print(f"setup runs part from their conditioning run at: {partings}")
    assert partings["data ramp"] > 0 and partings["falling clock"] > 0


def test_judge_refuses_a_run_that_starts_inside_the_test_clock_ramp():
    # Finding R-S5: the judge must find the test clock edge in the run itself
    bench = paper_bench()
    stimulus = bench.constraint_stimulus("setup", "rise", 500e-12, 500e-12, 1.7e-15, 400e-12, None, 330e-12)
    clock = stimulus.timing["clock"]
    time = np.linspace(clock - 0.1e-9, stimulus.stop, 50)
    raw = FakeRaw(time, {"v(clk)": np.full(50, VDD), "v(q)": np.full(50, VDD)})
    with pytest.raises(CharacteriseError, match="after the test clock ramp"):
        bench.judge(raw, stimulus.timing, None, None)
