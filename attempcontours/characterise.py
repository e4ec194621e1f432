"""Flip-flop characterisation."""

import json
import math
import shutil
import time as clock
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

from . import decks, measure, runs, tables
from .constraints import ConstraintSearch, interval_centres, split_points, split_value, within_bound, worst_row
from .model import CellResult
from .ngspice import SimulationError, WorkerError, Workers
from .raw import RawError
from .search import SearchError
from .states import StateError
from .stimulus import CellBench, CellSpec, CharacteriseError, SettleError, prefixed, relaxed_skew

# Times the settling part of the clock-to-Q edge spacing may double after a settle error
SETTLE_RETRIES = 2

# Errors of one cell's simulation and measurement, which a caller prefixes with the cell it was
CELL_ERRORS = (CharacteriseError, SearchError, measure.MeasureError, RawError, SimulationError, WorkerError,
               decks.DeckError, StateError, tables.TableError)


def naming(where):
    """Raise an error of CELL_ERRORS as a CharacteriseError that begins with `where`."""
    return prefixed(where, CELL_ERRORS)


@dataclass
class Settings:
    """Bench settings with their defaults."""

    liberty_pushout_pct: float = 2.0
    pushout_pct: float = 10.0
    resolution: float = 0.25e-12
    max_doublings: int = 4
    reference_tolerance: float = 0.0025
    bound_pct: float = 5.0
    bound_abs: float = 2e-12
    max_refinements: int = 6
    seconds_per_evaluation: float = 3.0
    seconds_per_load: float = 3.0
    options: decks.SimOptions = field(default_factory=decks.SimOptions)


def settings_record(settings):
    """Settings and simulator options of a run, as its report records them for a later comparison."""
    record = {item.name: getattr(settings, item.name) for item in fields(Settings) if item.name != "options"}
    record["options"] = asdict(settings.options)
    return record


class Characteriser:
    """Clock-to-Q and capacitance tables of one cell at one corner, and its constraint searches."""

    def __init__(self, bench, workers, delay_grid, log=print):
        self.bench = bench
        self.workers = workers
        self.delay_grid = [np.asarray(axis, dtype=float) for axis in delay_grid]
        self.log = log
        self.counter = 0
        self.checks = []

    def name(self, prefix):
        self.counter += 1
        return f"{prefix}{self.counter}"

    # Clock-to-Q tables

    def simulate_delay_points(self, points):
        found = {}
        stretch = {point: 1 for point in points}
        remaining = list(points)
        for attempt in range(SETTLE_RETRIES + 1):
            evaluations, timings = [], {}
            for slew, load in remaining:
                evaluation, timing = self.bench.clock_to_q(self.name("q"), slew, load, stretch[(slew, load)])
                evaluations.append(evaluation)
                timings[evaluation.name] = (slew, load, timing)
            raws = self.workers.run(evaluations)
            unsettled = []
            for name, (slew, load, timing) in timings.items():
                try:
                    found[(slew, load)] = self.bench.measure_clock_to_q(raws[name], timing)
                except SettleError:
                    if attempt == SETTLE_RETRIES:
                        raise
                    stretch[(slew, load)] *= 2
                    unsettled.append((slew, load))
            if not unsettled:
                break
            self.log(f"  clock-to-Q: {len(unsettled)} points did not settle; spacing their edges wider")
            remaining = unsettled
        return found

    def delay_tables(self):
        """Clock-to-Q delay and transition tables on the kit's grid, with points added where a
        cell centre misses the interpolated table. Only grid placement: signoff judges the values."""
        settings = self.bench.settings
        slews, loads = self.delay_grid
        points, centres = {}, {}
        self.workers.part = "clock_to_q"
        for refinement in range(settings.max_refinements + 1):
            wanted = [(s, c) for s in slews for c in loads if (s, c) not in points]
            reused = {point: centres[point] for point in wanted if point in centres}
            points.update(reused)
            wanted = [point for point in wanted if point not in reused]
            self.log(f"  clock-to-Q: {len(wanted)} new grid points ({len(slews)} slews x {len(loads)} loads)")
            points.update(self.simulate_delay_points(wanted))
            built = self.assemble_delay(slews, loads, points)

            cells = [(s, c) for s in interval_centres(slews) for c in interval_centres(loads)]
            fresh = [point for point in cells if point not in centres]
            self.log(f"  clock-to-Q: {len(fresh)} new points between the grid points")
            centres.update(self.simulate_delay_points(fresh))
            failing, rows = set(), {}
            for s, c in cells:
                for key, simulated in centres[(s, c)].items():
                    value = tables.interpolate(built[key], s, c)
                    ok, allowed = within_bound(value, simulated, settings)
                    rows.setdefault(key, []).append({
                        "arc": f"{key[0]} {key[1]}", "slew": s, "load": c, "table": value,
                        "simulated": simulated, "error": abs(value - simulated), "allowed": allowed,
                        "passed": ok, "gates": False})
                    if not ok:
                        failing.add((s, c))
            if not failing or refinement == settings.max_refinements:
                break
            failing_slews, failing_loads = split_points(failing)
            self.log(f"  clock-to-Q: adding {len(failing_slews)} slews and {len(failing_loads)} loads")
            slews = np.array(sorted(set(slews) | {split_value(slews, s) for s in failing_slews}))
            loads = np.array(sorted(set(loads) | {split_value(loads, c) for c in failing_loads}))

        for key in rows:
            self.checks.append(worst_row(rows[key]))
        return built

    def keep_sample(self, folder, keep_folder):
        """Run one clock-to-Q evaluation again, keep its raw file and record what it measured."""
        slew, load = float(self.delay_grid[0][0]), float(self.delay_grid[1][0])
        evaluation, timing = self.bench.clock_to_q("kept_clock_to_q", slew, load)
        self.workers.part = "kept_sample"
        raws = self.workers.run([evaluation], keep=[evaluation.name])
        measured = self.bench.measure_clock_to_q(raws[evaluation.name], timing)
        keep_folder = Path(keep_folder)
        keep_folder.mkdir(parents=True, exist_ok=True)
        target = keep_folder / f"{self.bench.spec.name}.raw"
        shutil.move(str(raws[evaluation.name].path), target)
        record = {
            "raw": target.name,
            "plot": evaluation.plot,
            "names": ["time", *evaluation.vectors],
            "stop_time": evaluation.stop_time,
            "timing": timing,
            "cell": self.bench.spec.name,
            "vdd": self.bench.vdd,
            "thresholds": vars(self.bench.thresholds),
            "roles": {"clock": self.bench.spec.clock, "data": self.bench.spec.data,
                      "outputs": self.bench.spec.outputs, "inactive": self.bench.spec.inactive,
                      "ff": self.bench.spec.ff},
            "measured": {f"{pin} {name}": value for (pin, name), value in measured.items()},
        }
        (keep_folder / f"{self.bench.spec.name}.json").write_text(json.dumps(record, indent=1) + "\n")
        return str(target)

    def assemble_delay(self, slews, loads, points):
        keys = sorted({key for measured in points.values() for key in measured})
        built = {}
        for key in keys:
            values = np.array([[points[(s, c)][key] for c in loads] for s in slews])
            built[key] = tables.Table(np.array(slews), np.array(loads), values)
        return built

    # Constraint tables

    def constraint_search(self, delays):
        """Constraint searches at the first load of the delay grid, whose runs take their names
        from this cell's series."""
        return ConstraintSearch(self.bench, self.workers, delays, float(self.delay_grid[1][0]), self.log, self.name)

    # Pin capacitance

    def capacitances(self, slew):
        """Charge over swing of each input, averaged over the states of the other inputs."""
        bench = self.bench
        spec = bench.spec
        ramp = bench.ramp(slew)
        pins = spec.inputs
        evaluations, order = [], []
        for pin in pins:
            others = [other for other in pins if other != pin]
            for state in range(2 ** len(others)):
                levels = {other: (state >> bit) & 1 for bit, other in enumerate(others)}
                # Hold asynchronous pins inactive so that the pin under test sees a working cell
                held = {name: spec.roles.inactive_level(name) for name in spec.roles.asynchronous} \
                    if spec.roles else spec.inactive
                for other, level in held.items():
                    if other != pin:
                        levels[other] = level
                rise_at = 1e-9 + ramp
                fall_at = rise_at + ramp + 2e-9
                stop = fall_at + ramp + 2e-9
                horizon = 2 * stop
                waves = {other: decks.constant(bench.level(level), horizon) for other, level in levels.items()}
                waves[pin] = decks.waveform(False, [decks.Edge(rise_at, True, slew),
                                                    decks.Edge(fall_at, False, slew)],
                                            bench.vdd, bench.thresholds, horizon)
                loads = {out: float(self.delay_grid[1][0]) for out in spec.outputs}
                evaluation = bench.evaluation(self.name("p"), waves, loads, stop)
                evaluation.vectors.append(f"i(v{decks.node(pin)})")
                evaluations.append(evaluation)
                order.append((evaluation.name, pin, rise_at, fall_at, ramp))
        self.workers.part = "capacitance"
        raws = self.workers.run(evaluations)
        found = {pin: {"rise": [], "fall": []} for pin in pins}
        for name, pin, rise_at, fall_at, ramp_time in order:
            raw = raws[name]
            current = -raw[f"i(v{decks.node(pin)})"]
            window = ramp_time + 1e-9
            rising = measure.charge(raw["time"], current, rise_at - ramp_time, rise_at + window)
            falling = measure.charge(raw["time"], current, fall_at - ramp_time, fall_at + window)
            found[pin]["rise"].append(rising / bench.vdd)
            found[pin]["fall"].append(-falling / bench.vdd)
        result = {}
        for pin, values in found.items():
            rise = float(np.mean(values["rise"]))
            fall = float(np.mean(values["fall"]))
            result[pin] = {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}
        return result


def data_pin_grids(liberty_path, spec):
    """Constraint grid of each data pin from the kit's tables, clock slews first."""
    from . import kits

    found = {}
    for pin in spec.roles.data_pins:
        grids = kits.read_kit_grids(liberty_path, spec.name, data=pin)
        grid = grids["constraint"]
        if grids["constraint_variables"][0] == "constrained_pin_transition":
            grid = grid[::-1]
        found[pin] = grid
    return found


def view_bench(bench, view, grid):
    """The bench of one data pin's side state, with the pin's own data slews."""
    return CellBench(view, bench.vdd, bench.thresholds, bench.settings, bench.data_slew, float(grid[1][0]),
                     grid[1], bench.state)


def constraint_builder(spec, bench, pin_grids, characteriser, delays, pins=None):
    """The searches of every side state of the data pins, and the builder of their written arcs,
    keyed (pin, kind, edge); a select pin's arcs take the larger of its stored levels."""
    from .constraints import ARCS, TableBuilder

    searches, arcs, grids = [], {}, {}
    for pin in pins or spec.roles.data_pins:
        members = []
        for view in spec.views(pin):
            search = ConstraintSearch(view_bench(bench, view, pin_grids[pin]), characteriser.workers, delays,
                                      float(characteriser.delay_grid[1][0]), characteriser.log, characteriser.name)
            searches.append(search)
            members.append(search)
        for arc in ARCS:
            arcs[(pin, *arc)] = [(search, arc) for search in members]
            grids[(pin, *arc)] = pin_grids[pin]
    return searches, TableBuilder(arcs, grids, characteriser.log)


def merged_evaluations(searches):
    found = {}
    for search in searches:
        for part, counts in search.evaluations.items():
            found.setdefault(part, []).extend(counts)
    return found


def characterise_job(kit, corner, cells, settings, run, jobs, run_name, keep_raw=False, log=print):
    """Characterise cells of one kit at one corner and write their Liberty and report into the run's folder."""
    from . import kits, liberty

    out = run.out
    library_path = out / "liberty" / kit.name / f"{corner.name}.lib"
    report_path = out / "reports" / kit.name / f"{corner.name}.json"
    keep_path = out / "keep" / kit.name / corner.name

    header = kits.read_liberty_header(corner.liberty)
    specs, netlists = [], {}
    for cell in cells:
        if cell not in kit.cells:
            raise CharacteriseError(f"{kit.path}: kit {kit.name} has no bench cell {cell!r}")
        specs.append(CellSpec.from_kit(cell, kit.cell_roles(cell)))
        extracted = out / "extracted" / f"{cell}.spice"
        if not extracted.is_file():
            raise CharacteriseError(f"extracted netlist {extracted} is missing; "
                                    f"run `signoff extract signoff/{kit.signoff_kit}.toml {cell}` first")

        decks.subckt_ports(extracted, cell)

        # Simulate the run's own copy, which a later extraction cannot change
        netlists[cell] = run.folder / "netlists" / kit.name / f"{cell}.spice"
        netlists[cell].parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(extracted, netlists[cell])

    started = clock.monotonic()
    models, reports = [], []
    for spec in specs:
        log(f"{kit.name} {corner.name} {spec.name}")
        folder = run.work(kit.name, corner.name, spec.name)
        grids = kits.read_kit_grids(corner.liberty, spec.name)
        if grids["constraint_variables"][0] == "constrained_pin_transition":
            grids["constraint"] = grids["constraint"][::-1]
        thresholds = measure.Thresholds.from_header(header.thresholds, header.slew_derate)
        state = decks.state_nodes(netlists[spec.name], spec.name, list(spec.outputs))
        bench = CellBench(spec, corner.vdd, thresholds, settings, float(grids["delay"][0][0]),
                          float(grids["constraint"][1][0]), grids["constraint"][1], state)
        circuit = decks.circuit(kit, corner, spec.name, netlists[spec.name], folder, spec.inputs,
                                list(spec.outputs), settings.options,
                                f"AtTempContours {spec.name} at {corner.name}, run {run.id}",
                                source=out / "extracted" / f"{spec.name}.spice", state=state)
        pin_grids = data_pin_grids(corner.liberty, spec)
        with naming(f"cell {spec.name}"), Workers(folder, jobs, circuit, kit.spiceinit(), settings, log) as workers:
            characteriser = Characteriser(bench, workers, grids["delay"], log)
            cell_started = clock.monotonic()
            capacitances = characteriser.capacitances(float(grids["delay"][0][1]))
            delays = characteriser.delay_tables()
            keep_name = None
            if keep_raw:
                kept = characteriser.keep_sample(folder, run.staged(keep_path))
                keep_name = str(keep_path / Path(kept).name)
            searches, builder = constraint_builder(spec, bench, pin_grids, characteriser, delays)
            constraints = builder.build()

        # Fill the cell's result
        pg_pins = [liberty.PgPin(port, role, port) for port, role in kit.pg_pins().items()] if header.voltage_maps else []
        related = kit.related_pins() if header.voltage_maps else {}
        result = CellResult(
            spec=spec, netlist_sha256=runs.file_digest(netlists[spec.name]), area=kits.cell_area(kit, spec.name),
            pg_pins=pg_pins, related=related, capacitances=capacitances, delays=delays, constraints=constraints,
            checks=characteriser.checks + builder.checks,
            references={(search.bench.spec.label, *key): reference for search in searches
                        for key, reference in search.references.items()},
            misses=builder.misses, transients=workers.transients, restarts=sum(search.restarts for search in searches),
            state_nodes=state, batches=workers.batches, parts=workers.parts,
            evaluations=merged_evaluations(searches), refinements=builder.refinements,
            simulation_seconds=workers.seconds, worker_seconds=workers.worker_seconds,
            wall_seconds=clock.monotonic() - cell_started, kept_raw=keep_name)
        models.append(result.model())
        reports.append(result.report())
        log(f"  {spec.name}: {workers.transients} transients in {workers.batches} batches, "
            f"{clock.monotonic() - cell_started:.0f} s")

    corner_info = liberty.CornerInfo(corner.name, float(header.nominal.get("nom_process", 1.0)),
                                     corner.vdd, corner.temperature, corner.extrapolated)
    comment = (f"Generated by AtTempContours from its own ngspice runs: run {run_name}, kit {kit.name}, "
               f"corner {corner.name}, Liberty push-out {settings.liberty_pushout_pct:g}%")
    liberty.write_library(run.staged(library_path), header, corner_info, models,
                          f"attempcontours_{kit.name.replace('-', '_')}_{corner.name}", comment)
    run.staged(report_path).parent.mkdir(parents=True, exist_ok=True)
    report = {"run": run_name, "run_id": run.id, "kit": kit.name, "corner": corner.name, "extrapolated": corner.extrapolated,
              "liberty": str(library_path), "liberty_pushout_pct": settings.liberty_pushout_pct,
              "pushout_pct": settings.pushout_pct, "settings": settings_record(settings),
              "wall_seconds": round(clock.monotonic() - started, 1),
              "jobs": jobs, "liberty_sha256": runs.file_digest(run.staged(library_path)), "cells": reports}
    run.staged(report_path).write_text(json.dumps(report, indent=1, default=float) + "\n")
    log(f"wrote {run.staged(library_path)}")
    return report


# Keys of a kept record and of its clock-to-Q timing, with their kinds
RECORD_KEYS = {"raw": str, "plot": str, "names": list, "stop_time": (int, float), "timing": dict, "cell": str,
               "vdd": (int, float), "thresholds": dict, "roles": dict, "measured": dict}
TIMING_KEYS = {"edges": list, "settle": (int, float), "slew": (int, float), "load": (int, float),
               "ramp": (int, float)}


def read_record(record_path):
    """A kept record, refused unless it has every key, sensible times and supply, and names a raw
    file beside it."""
    try:
        record = json.loads(record_path.read_text())
    except OSError as problem:
        raise CharacteriseError(f"kept record {record_path} cannot be read ({problem.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise CharacteriseError(f"kept record {record_path} is not JSON ({problem})") from None
    if not isinstance(record, dict):
        raise CharacteriseError(f"kept record {record_path} is not a JSON object")

    # Check the keys and their kinds
    for table, keys, where in ((record, RECORD_KEYS, ""), (record.get("timing"), TIMING_KEYS, "timing ")):
        for key, kind in keys.items():
            if key not in table:
                raise CharacteriseError(f"kept record {record_path} has no {where}{key}")
            if isinstance(table[key], bool) or not isinstance(table[key], kind):
                raise CharacteriseError(f"kept record {record_path}: {where}{key} is {table[key]!r}")

    # Check the values; JSON lets NaN and infinity through
    timing = record["timing"]
    for name, value, least in (("stop_time", record["stop_time"], 0.0), ("vdd", record["vdd"], 0.0),
                               *((f"timing {key}", timing[key], 0.0) for key in ("settle", "slew", "ramp"))):
        if not (math.isfinite(value) and value > least):
            raise CharacteriseError(f"kept record {record_path}: {name} is {value!r}, expected a positive number")
    if not (math.isfinite(timing["load"]) and timing["load"] >= 0):
        raise CharacteriseError(f"kept record {record_path}: timing load is {timing['load']!r}, expected a load in F")
    edges = timing["edges"]
    if len(edges) != 3 or not all(isinstance(edge, (int, float)) and not isinstance(edge, bool) for edge in edges):
        raise CharacteriseError(f"kept record {record_path}: timing edges must hold three clock edge times")
    if not (all(math.isfinite(edge) for edge in edges) and 0 < edges[0] < edges[1] < edges[2] < record["stop_time"]):
        raise CharacteriseError(f"kept record {record_path}: timing edges {edges!r} must rise in time between 0 and "
                                f"the stop time {record['stop_time']!r} s")

    # Refuse a raw file outside the record's folder, which the record does not own
    folder = record_path.parent.resolve()
    raw_path = (folder / record["raw"]).resolve()
    if raw_path.parent != folder:
        raise CharacteriseError(f"kept record {record_path}: raw {record['raw']!r} lies outside {folder}")
    return record, raw_path


def remeasure(record_path):
    """Read a kept raw file again and measure it as the run did; any difference is an error."""
    from .raw import read_raw

    record_path = Path(record_path)
    record, raw_path = read_record(record_path)
    try:
        raw = read_raw(raw_path, record["plot"], record["names"], record["stop_time"])
    except RawError as problem:
        raise CharacteriseError(f"kept record {record_path}: {problem}") from None
    try:
        spec = CellSpec.from_record(record["cell"], record["roles"])
        thresholds = measure.Thresholds(**record["thresholds"])
    except TypeError as problem:
        raise CharacteriseError(f"kept record {record_path}: thresholds do not fit ({problem})") from None
    except (CharacteriseError, measure.MeasureError) as problem:
        raise CharacteriseError(f"kept record {record_path}: {problem}") from None

    # Measure as the run did, naming the record in every failure
    bench = CellBench(spec, record["vdd"], thresholds, Settings(), 0.0)
    try:
        figures = bench.measure_clock_to_q(raw, record["timing"])
    except KeyError as missing:
        raise CharacteriseError(f"kept record {record_path}: {missing.args[0]}") from None
    except (CharacteriseError, measure.MeasureError) as problem:
        raise CharacteriseError(f"kept record {record_path}: {problem}") from None
    measured = {f"{pin} {name}": value for (pin, name), value in figures.items()}
    if measured != record["measured"]:
        raise CharacteriseError(f"{record_path}: measured {measured}, the run recorded {record['measured']}")
    return measured


def scan(kit, corner, cell, kind, edge, clock_slew, data_slew, skews, run, jobs, settings, estimate, view=None):
    """Clock-to-Q against one skew at fixed slews, with the other skew relaxed, in the side state
    named by `view` (a data pin, or a select's stored level such as SCE@D1_SCD0)."""
    from . import kits

    header = kits.read_liberty_header(corner.liberty)
    thresholds = measure.Thresholds.from_header(header.thresholds, header.slew_derate)
    spec = CellSpec.from_kit(cell, kit.cell_roles(cell))
    if view is not None:
        views = {found.label: found for pin in spec.roles.data_pins for found in spec.views(pin)}
        if view not in views:
            raise CharacteriseError(f"cell {cell} has no side state {view!r}; it has {', '.join(views)}")
        spec = views[view]
    netlist = run.out / "extracted" / f"{cell}.spice"
    folder = run.work("scan", kit.name, corner.name, cell)
    circuit = decks.circuit(kit, corner, cell, netlist, folder, spec.inputs, list(spec.outputs),
                            settings.options, f"AtTempContours scan of {cell} at {corner.name}")
    grids = kits.read_kit_grids(corner.liberty, cell)
    load = float(grids["delay"][1][0])
    grid = data_pin_grids(corner.liberty, spec)[spec.data]
    bench = CellBench(spec, corner.vdd, thresholds, settings, float(grids["delay"][0][0]), float(grid[1][0]), grid[1])
    slew = data_slew if kind == "setup" else bench.hold_slew(data_slew)
    relaxed = relaxed_skew(estimate, bench.ramp(clock_slew), bench.ramp(slew))
    evaluations, order = [], []
    for number, skew in enumerate(skews):
        setup, hold = (skew, None) if kind == "setup" else (relaxed, skew)
        evaluation, timing = bench.constraint(f"s{number}", kind, edge, clock_slew, data_slew, load,
                                              setup, hold, estimate)
        if evaluation is None:
            order.append((skew, None, None))
            continue
        evaluations.append(evaluation)
        order.append((skew, evaluation.name, timing))
    with Workers(folder, jobs, circuit, kit.spiceinit(), settings) as workers:
        raws = workers.run(evaluations)
    rows = []
    for skew, name, timing in order:
        if name is None:
            rows.append((skew, "no pulse", None))
            continue
        capture = bench.judge(raws[name], timing, None, None)
        rows.append((skew, capture.reason, capture.clock_to_q))
    return rows
