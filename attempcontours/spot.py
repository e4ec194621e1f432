"""Spot entries of the committed cells libraries, characterised afresh."""

import math
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import bench as benches
from . import decks, kits, measure
from .characterise import Characteriser, data_pin_grids, naming, view_bench
from .contour import ContourSearch
from .ngspice import Workers
from .stimulus import CellBench, CellSpec, CharacteriseError

# Agreement of a fresh entry with the committed one, the larger of the two
SPOT_SHARE = 0.01
SPOT_ABS = 0.5e-12

ENTRY_KEYS = {"library": str, "kit": str, "corner": str, "cell": str, "pin": str, "kind": str, "edge": str,
              "clock_slew_ps": (int, float), "data_slew_ps": (int, float)}


@dataclass(frozen=True)
class Entry:
    library: str
    kit: str
    corner: str
    cell: str
    pin: str
    kind: str
    edge: str
    clock_slew_ps: float
    data_slew_ps: float

    def words(self):
        return (f"{self.cell} {self.pin} {self.kind} {self.edge} at clock {self.clock_slew_ps:g} ps, data "
                f"{self.data_slew_ps:g} ps of {self.library}")


def load_entries(path):
    """The bench whose settings the entries use, and the entries."""
    path = Path(path)
    data = benches.read_toml(path, "spot entry file")
    where = f"spot entry file {path}"
    unknown = set(data) - {"bench", "entry"}
    if unknown or not isinstance(data.get("bench"), str):
        raise benches.BenchError(f"{where}: expected a bench and [[entry]] tables only")
    if not isinstance(data.get("entry"), list) or not data["entry"]:
        raise benches.BenchError(f"{where} has no [[entry]] table")
    entries = []
    for number, table in enumerate(data["entry"], 1):
        if not isinstance(table, dict) or set(table) != set(ENTRY_KEYS):
            raise benches.BenchError(f"{where}: entry {number} needs exactly {', '.join(ENTRY_KEYS)}")
        for key, kind in ENTRY_KEYS.items():
            if isinstance(table[key], bool) or not isinstance(table[key], kind):
                raise benches.BenchError(f"{where}: entry {number} {key} = {table[key]!r}")
        for key in ("clock_slew_ps", "data_slew_ps"):
            if not (math.isfinite(table[key]) and table[key] > 0):
                raise benches.BenchError(f"{where}: entry {number} {key} = {table[key]!r}, expected a slew in ps")
        if table["kind"] not in ("setup", "hold") or table["edge"] not in ("rise", "fall"):
            raise benches.BenchError(f"{where}: entry {number} needs a setup or hold kind and a rise or fall edge")
        entries.append(Entry(**table))
    return benches.load_bench(data["bench"]), entries


def committed_value(entry):
    """Clock slew, data slew and value of the committed entry."""
    try:
        table = kits.read_table(entry.library, entry.cell, entry.pin, f"{entry.kind}_rising",
                                f"{entry.edge}_constraint")
    except kits.KitError as problem:
        raise CharacteriseError(f"spot entry {entry.words()}: {problem}") from None
    clock_first = table["variables"][0] == "related_pin_transition"
    clocks, datas = (table["index_1"], table["index_2"]) if clock_first else (table["index_2"], table["index_1"])
    values = table["values"] if clock_first else table["values"].T
    row = [i for i, slew in enumerate(clocks) if math.isclose(slew, entry.clock_slew_ps * 1e-12, rel_tol=1e-6)]
    column = [j for j, slew in enumerate(datas) if math.isclose(slew, entry.data_slew_ps * 1e-12, rel_tol=1e-6)]
    if not row or not column:
        raise CharacteriseError(f"spot entry {entry.words()}: not a grid point of the committed table (clock "
                                f"slews {', '.join(f'{slew * 1e12:g}' for slew in clocks)} ps, data slews "
                                f"{', '.join(f'{slew * 1e12:g}' for slew in datas)} ps)")
    return float(clocks[row[0]]), float(datas[column[0]]), float(values[row[0], column[0]])


def agrees(committed, fresh):
    """Whether a fresh entry lies within the larger of 1% and 0.5 ps of the committed one; returns
    (agrees, allowed)."""
    allowed = max(SPOT_SHARE * abs(committed), SPOT_ABS)
    return abs(fresh - committed) <= allowed * (1 + 1e-9), allowed


def fresh_entry(found):
    """The entry that a select's levels give, the larger of them, and the level it comes from."""
    if not found:
        raise CharacteriseError("a spot entry has no stored level")
    view = max(found, key=lambda name: found[name])
    return found[view], view


def characterise_entry(entry, settings, out, run, jobs, log=print):
    """The entry of every stored level of its pin, searched from scratch; returns {view: skew}."""
    kit = kits.load_kit(entry.kit)
    corner = kit.corner(entry.corner)
    clock_slew, data_slew, _ = committed_value(entry)
    spec = CellSpec.from_kit(entry.cell, kit.cell_roles(entry.cell))
    extracted = Path(out) / "extracted" / f"{entry.cell}.spice"
    if not extracted.is_file():
        raise CharacteriseError(f"extracted netlist {extracted} is missing")
    netlist = run.folder / "netlists" / kit.name / f"{entry.cell}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(extracted, netlist)

    # Build the bench as the tables do
    header = kits.read_liberty_header(corner.liberty)
    grids = kits.read_kit_grids(corner.liberty, entry.cell)
    grid = data_pin_grids(corner.liberty, spec)[entry.pin]
    thresholds = measure.Thresholds.from_header(header.thresholds, header.slew_derate)
    state = decks.state_nodes(netlist, entry.cell, list(spec.outputs))
    bench = CellBench(spec, corner.vdd, thresholds, settings, float(grids["delay"][0][0]), float(grid[1][0]),
                      grid[1], state)
    folder = run.work("spot", kit.name, corner.name, f"{entry.cell}.{entry.pin}.{entry.kind}_{entry.edge}."
                                                      f"{entry.clock_slew_ps:g}_{entry.data_slew_ps:g}")
    circuit = decks.circuit(kit, corner, entry.cell, netlist, folder, spec.inputs, list(spec.outputs),
                            settings.options, f"AtTempContours spot entry of {entry.cell} at {corner.name}, run {run.id}",
                            source=extracted, state=state)
    load = float(grids["delay"][1][0])
    key = (entry.kind, entry.edge, clock_slew, data_slew)
    found = {}
    with naming(f"spot entry {entry.words()}"), Workers(folder, jobs, circuit, kit.spiceinit(), settings,
                                                       log) as workers:
        characteriser = Characteriser(bench, workers, grids["delay"], log)
        workers.part = "estimate"
        delays = characteriser.simulate_delay_points([(clock_slew, load)])[(clock_slew, load)]
        estimate = max(value for (output, name), value in delays.items() if name.startswith("cell_"))
        for view in spec.views(entry.pin):
            searches = ContourSearch(view_bench(bench, view, grid), workers, {clock_slew: estimate}, load, log,
                                     characteriser.name)
            found[view.label] = searches.constraint_points([key], settings.liberty_pushout_pct, part="spot")[key]
    return found, workers.transients, workers.worker_seconds
