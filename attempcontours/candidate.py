"""Candidate runs against a published baseline."""

import json
import math
import shutil
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import bench as benches
from . import cards, compare, contour, decks, devices, fingerprint, kits, liberty, measure, runs, tables, transistors
from .characterise import Characteriser, naming
from .compare import CompareError
from .constraints import ARCS, check_points, within_bound
from .ngspice import Workers
from .stimulus import CellBench, CellSpec

# Half width of a candidate's table search around the baseline entry: the larger of these
ENTRY_MARGIN = 5e-12
ENTRY_MARGIN_SHARE = 0.05

# Doublings a candidate's bracket may take. A slow corner moves contour points and entries by some
# hundreds of ps (465 ps at ss_n40C_1v28, finding R-CMP1), past what four doublings of an 8 ps
# bracket reach; eight widen it 256 times, to 4 ns on a ray.
CANDIDATE_DOUBLINGS = 8

SWEEPS = {True: "VDD", False: "50 mV"}


# Baseline

def read_baseline(folder, kit, corner, cells):
    """Settings, tables, contours and netlists of the published baseline run at one kit and corner."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CompareError(f"baseline {folder} does not exist; run `atc run` on the baseline bench first")
    try:
        runs.read_reports(folder)
    except runs.RunError as problem:
        raise CompareError(f"baseline {folder} is not one whole published run: {problem}") from None
    path = folder / "reports" / kit.name / f"{corner.name}.json"
    try:
        report = json.loads(path.read_text())
    except OSError as problem:
        raise CompareError(f"baseline report {path} cannot be read ({problem.strerror}); the baseline has no run of "
                           f"{kit.name} at {corner.name}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise CompareError(f"baseline report {path} is not JSON ({problem})") from None
    if not isinstance(report, dict) or not isinstance(report.get("cells"), list):
        raise CompareError(f"baseline report {path} lists no cells")
    try:
        settings = benches.settings_from_record(report.get("settings"), f"baseline report {path}")
    except benches.BenchError as problem:
        raise CompareError(str(problem)) from None

    found = {}
    records = {record.get("cell"): record for record in report["cells"] if isinstance(record, dict)}
    for cell in cells:
        if cell not in records:
            raise CompareError(f"baseline report {path} has no cell {cell}")
        record = records[cell]
        where = f"baseline report {path}, cell {cell}"

        # Check the netlist the baseline was run from
        extracted = folder / "extracted" / f"{cell}.spice"
        if not extracted.is_file():
            raise CompareError(f"baseline netlist {extracted} is missing")
        if record.get("netlist_sha256") != runs.file_digest(extracted):
            raise CompareError(f"{where}: the baseline was run from another netlist than {extracted}")

        # Read the tables the baseline wrote of the first data pin, which is the one compared
        data = CellSpec.from_kit(cell, kit.cell_roles(cell)).data
        try:
            missed = {tuple(miss["arc"].split()[1:]) for miss in record["misses"] if miss["arc"].split()[0] == data}
            written = {}
            for arc in ARCS:
                table = record["tables"][" ".join((data, *arc))]
                values = np.array(table["values"], dtype=float)
                index_1, index_2 = np.array(table["index_1"], dtype=float), np.array(table["index_2"], dtype=float)
                if values.shape != (len(index_1), len(index_2)) or not np.all(np.isfinite(values)):
                    raise ValueError(f"table {' '.join(arc)} is not a finite {len(index_1)} by {len(index_2)} table")
                if arc not in missed:
                    written[arc] = {(float(c), float(d)): float(values[i, j]) for i, c in enumerate(index_1)
                                    for j, d in enumerate(index_2)}
        except (KeyError, TypeError, ValueError, AttributeError) as problem:
            raise CompareError(f"{where}: tables cannot be read ({problem})") from None

        # Read the contour and check it was traced with these settings
        try:
            traced = contour.read_contour(folder / "contours" / kit.name / corner.name / f"{cell}.csv")
        except contour.ContourError as problem:
            raise CompareError(f"baseline contour of {cell}: {problem}") from None
        if (traced.kit, traced.corner, traced.cell) != (kit.name, corner.name, cell):
            raise CompareError(f"baseline contour of {cell} names {traced.kit}, {traced.corner}, {traced.cell}")
        if not (math.isclose(traced.pushout_pct, settings.pushout_pct) and
                math.isclose(traced.resolution, settings.resolution, rel_tol=1e-9)):
            raise CompareError(f"baseline contour of {cell} was traced at {traced.pushout_pct:g}% and a "
                               f"{traced.resolution * 1e12:g} ps lattice, but its report gives "
                               f"{settings.pushout_pct:g}% and {settings.resolution * 1e12:g} ps")
        found[cell] = {"tables": written, "contour": traced, "extracted": extracted, "missed": sorted(missed)}
    return {"path": path, "run_id": report.get("run_id", ""), "settings": settings, "cells": found}


# Change

def apply_change(change, kit, corner, settings, folder):
    """Kit, corner, settings and extra device sweep lines of the candidate, and the summary of its card."""
    if change.kind == "card":
        if change.card.device not in kit.devices:
            raise CompareError(f"the card change names {change.card.device}, which is not a device of kit {kit.name} "
                               f"({', '.join(kit.devices)})")
        try:
            changed, summary = cards.candidate_kit(kit, corner, change.card, Path(folder) / "cards")
        except cards.CardError as problem:
            raise CompareError(f"card change of {change.card.device}: {problem}") from None
        return changed, corner, settings, [], summary
    if change.kind == "option":
        key, value = change.option
        if getattr(settings.options, key) == value:
            raise CompareError(f"the candidate's {key} = {value} equals the baseline's, so nothing changes")
        options = replace(settings.options, **{key: value})
        return kit, corner, replace(settings, options=options), [f".option {key}={value}"], {}
    if isinstance(change.corner, str):
        if change.corner == corner.name:
            raise CompareError(f"the candidate corner {change.corner} is the baseline's, so nothing changes")
        return kit, kit.corner(change.corner), settings, [], {}
    if change.corner["name"] in kit.corners:
        raise CompareError(f"corner {change.corner['name']} is shipped by kit {kit.name}; name it as a string")
    processes = sorted({item.process for item in kit.corners.values()})
    if change.corner["process"] not in processes:
        raise CompareError(f"corner {change.corner['name']}: process {change.corner['process']!r} is not one of kit "
                           f"{kit.name}'s ({', '.join(processes)})")
    # Thresholds and units stay the baseline corner's, read from its Liberty header
    added = kits.Corner(change.corner["name"], change.corner["process"], change.corner["vdd"],
                        change.corner["temperature"], corner.liberty)
    return replace(kit, corners={**kit.corners, added.name: added}), added, settings, [], {}


def cell_sizes(kit, netlists):
    """Device sizes and bins of the compared cells."""
    found = devices.characterised_devices(kit, netlists)
    return devices.device_sizes([device for cell in netlists for device in found[cell]], kit)


def exercised(card, sizes, netlists):
    """Refuse a card change that no device of the compared cells instantiates (finding R-CMP4),
    since it would compare equal to a change of nothing."""
    used = {size.bin for size in sizes if size.device_type == card.device}
    if not used:
        raise CompareError(f"the card change of {card.device} touches no device of {', '.join(netlists)}")
    if card.bins:
        numbers = {int(name.rsplit(".", 1)[-1]) for name in used if name}
        if not numbers & set(card.bins):
            raise CompareError(f"the card change of {card.device} touches bins {', '.join(map(str, card.bins))}, "
                               f"which no device of {', '.join(netlists)} uses (they use bins "
                               f"{', '.join(map(str, sorted(numbers)))})")


# Cells

def compared_entries(tables, scope):
    """(kind, edge, clock slew, data slew) entries of the scope's sub-grid, each on the baseline's grid."""
    entries = {}
    for arc, values in tables.items():
        points = sorted(values)
        if scope.clock_slews is None:
            chosen = points
        else:
            clocks = sorted({point[0] for point in points})
            datas = sorted({point[1] for point in points})

            def on_grid(slew, index, axis):
                match = [value for value in index if math.isclose(value, slew, rel_tol=1e-6)]
                if not match:
                    raise CompareError(f"scope {axis} slew {slew * 1e12:g} ps is not on the baseline's {arc[0]} "
                                       f"{arc[1]} grid ({', '.join(f'{value * 1e12:g}' for value in index)} ps)")
                return match[0]

            chosen = [(on_grid(c, clocks, "clock"), on_grid(d, datas, "data"))
                      for c in scope.clock_slews for d in scope.data_slews]
        for point in chosen:
            entries[(*arc, *point)] = values[point]
    return entries


def run_cell(kit, corner, base_corner, header, cell, settings, base, scope, flags, run, jobs, log):
    """The candidate's contour points and table entries of one cell, on the baseline corner's grids
    and its Liberty `header`."""
    spec = CellSpec.from_kit(cell, kit.cell_roles(cell))
    traced = base["contour"]
    netlist = run.folder / "netlists" / kit.name / f"{cell}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(base["extracted"], netlist)

    # Build the bench on the baseline corner's grids and thresholds
    grids = kits.read_kit_grids(base_corner.liberty, cell)
    if grids["constraint_variables"][0] == "constrained_pin_transition":
        grids["constraint"] = grids["constraint"][::-1]
    load = float(grids["delay"][1][0])
    if not math.isclose(traced.load, load, rel_tol=1e-6):
        raise CompareError(f"{cell}: the baseline contour's load {traced.load * 1e15:g} fF is not the grid's first "
                           f"load {load * 1e15:g} fF")
    thresholds = measure.Thresholds.from_header(header.thresholds, header.slew_derate)
    state = decks.state_nodes(netlist, cell, list(spec.outputs))
    settings = replace(settings, max_doublings=max(settings.max_doublings, CANDIDATE_DOUBLINGS))
    bench = CellBench(spec, corner.vdd, thresholds, settings, float(grids["delay"][0][0]),
                      float(grids["constraint"][1][0]), grids["constraint"][1], state)
    folder = run.work("compare", kit.name, corner.name, cell)
    circuit = decks.circuit(kit, corner, cell, netlist, folder, spec.inputs, list(spec.outputs), settings.options,
                            f"AtTempContours candidate of {cell} at {corner.name}, run {run.id}",
                            source=base["extracted"], state=state)
    entries = compared_entries(base["tables"], scope)

    # Estimate clock-to-Q at every clock slew of the entries and of their own check
    slews = {traced.clock_slew}
    for arc in ARCS:
        clocks = sorted({key[2] for key in entries if key[:2] == arc})
        datas = sorted({key[3] for key in entries if key[:2] == arc})
        slews |= {point[0] for point in check_points((np.array(clocks), np.array(datas)))} | set(clocks)
    slews = sorted(float(slew) for slew in slews)

    with naming(f"candidate {cell} at {corner.name}"), \
            Workers(folder, jobs, circuit, kit.spiceinit(), settings, log) as workers:
        # Take the clock-to-Q estimates from the candidate's own runs
        characteriser = Characteriser(bench, workers, grids["delay"], log)
        workers.part = "estimate"
        delays = characteriser.simulate_delay_points([(slew, load) for slew in slews])
        estimates = {slew: max(value for (pin, name), value in delays[(slew, load)].items() if name.startswith("cell_"))
                     for slew in slews}
        searches = contour.ContourSearch(bench, workers, estimates, load, log, characteriser.name)

        # Trace the baseline's rays, then search the table entries around the baseline's
        tracer = contour.Tracer(bench, workers, searches, traced.clock_slew, traced.data_slew, log)
        edges = tracer.trace_candidate(traced, scope.edges, scope.rays)
        seeds = {}
        for key, value in entries.items():
            margin = max(ENTRY_MARGIN, ENTRY_MARGIN_SHARE * abs(value))
            seeds[key] = (value - margin, value + margin)
        log(f"  candidate: {len(entries)} table entries")
        found = searches.constraint_points(list(entries), settings.liberty_pushout_pct, seeds, "tables")
        checks = second_runs(bench, workers, searches, tracer, edges, entries, found, settings, flags)
        rows, missed = own_check(searches, candidate_tables(entries, found), settings)
    cost = {"transients": workers.transients, "worker_seconds": workers.worker_seconds, "parts": workers.parts}
    return edges, entries, found, checks, (rows, missed), cost


def candidate_tables(entries, found):
    """Table of each compared arc from the candidate's entries."""
    built = {}
    for arc in ARCS:
        points = {(key[2], key[3]): found[key] for key in entries if key[:2] == arc}
        if not points:
            continue
        clocks = sorted({point[0] for point in points})
        datas = sorted({point[1] for point in points})
        values = np.array([[points[(c, d)] for d in datas] for c in clocks])
        built[arc] = tables.Table(np.array(clocks), np.array(datas), values)
    return built


def own_check(searches, built, settings):
    """The own check of the candidate's tables at every grid-cell centre and edge middle, without
    refinement; returns its rows and the arcs that miss the bound, with their worst rows."""
    points = {}
    for arc, table in built.items():
        for c, d, role in check_points((table.index_1, table.index_2)):
            points[(*arc, c, d)] = (tables.interpolate(table, c, d), role)
    if not points:
        return [], []
    values = {key: value for key, (value, _) in points.items()}
    verdicts = searches.bound_checks(values, settings.liberty_pushout_pct)
    outside = {key: values[key] for key, verdict in verdicts.items() if verdict != "inside"}
    measured = {}
    if outside:
        seeds = {key: searches.seed_from_probes(key, value, max(20e-12, 0.2 * abs(value)))
                 for key, value in outside.items()}
        measured = searches.constraint_points(list(outside), settings.liberty_pushout_pct, seeds, "missed_points")
    rows = []
    for key, (value, role) in points.items():
        row = {"cell": searches.bench.spec.name, "kind": key[0], "edge": key[1], "clock_slew": key[2],
               "data_slew": key[3], "point": role, "table": value, "verdict": verdicts[key]}
        if key in measured:
            passed, allowed = within_bound(value, measured[key], settings)
            row.update(simulated=measured[key], error=abs(value - measured[key]), allowed=allowed, passed=passed)
        else:
            row.update(simulated=None, error=None, allowed=None, passed=True)
        rows.append(row)
    missed = []
    for arc in built:
        failed = [row for row in rows if (row["kind"], row["edge"]) == arc and not row["passed"]]
        if failed:
            missed.append(max(failed, key=lambda row: row["error"] - row["allowed"]))
    return rows, missed


# Second runs

def second_runs(bench, workers, searches, tracer, edges, entries, found, settings, flags):
    """Check rows of one cell's candidate by runs from time zero: the knee of each compared data edge
    (or its first ray) at a 1 ps step lies within 0.5% of the candidate's limit, and one setup entry
    passes at its value and fails one flag limit short of it, so that a shift wrong by its flag
    limit or in its sense cannot pass both."""
    fine = CellBench(bench.spec, bench.vdd, bench.thresholds,
                     replace(settings, options=replace(settings.options, step=contour.CHECK_STEP)),
                     bench.data_slew, bench.relaxed_slew, bench.hold_slews, bench.state)
    evaluations, order = [], []
    for edge, traced in edges.items():
        name = "corner" if "corner" in traced.points else traced.rays[0].name
        point = traced.points[name]
        stimulus = tracer.stimulus(edge, point.setup, point.hold, fine)
        if stimulus is None:
            raise CompareError(f"{bench.spec.name} D {edge}: the point of ray {name} has no data pulse")
        run_name = searches.name("fine")
        evaluations.append(fine.evaluation(run_name, stimulus.waves, stimulus.loads, stimulus.stop))
        order.append(("ray", (edge, name, point), run_name, stimulus.timing))
    setups = sorted((key for key in entries if key[0] == "setup"), key=lambda key: (key[1] not in edges, key))
    if setups:
        key = setups[0]
        kind, edge, clock_slew, data_slew = key
        limit = compare.entry_limit(found[key], flags)
        for skew in (found[key], found[key] - limit):
            run_name = searches.name("second")
            evaluation, timing = bench.constraint(run_name, kind, edge, clock_slew, data_slew, searches.load, skew,
                                                  None, searches.entry_info(key)["estimate"])
            if evaluation is None:
                raise CompareError(f"{bench.spec.name}: the second run of {kind} {edge} at {skew * 1e12:.2f} ps has "
                                   f"no data pulse")
            evaluations.append(evaluation)
            order.append(("entry", (key, skew, skew == found[key]), run_name, timing))
    workers.part = "checks"
    raws = workers.run(evaluations)

    checks = []
    for kind, item, run_name, timing in order:
        if kind == "ray":
            edge, name, point = item
            limit = (1 + settings.pushout_pct / 100) * tracer.reference(edge)
            capture = fine.judge(raws[run_name], timing, None, None)
            passed, distance = contour.limit_check(capture.clock_to_q, limit)
            shown = f"{capture.clock_to_q * 1e12:.2f} ps" if capture.clock_to_q else "none"
            checks.append({"cell": bench.spec.name,
                           "check": f"D {edge} ray {name} at a {contour.CHECK_STEP * 1e12:g} ps "
                           f"step from time zero: clock-to-Q {shown} against the candidate's limit "
                           f"{limit * 1e12:.2f} ps", "value": distance, "limit": contour.CHECK_TOLERANCE_PCT,
                           "unit": "%", "passed": passed})
            continue
        key, skew, at_value = item
        reference, _ = searches.limit(key, settings.liberty_pushout_pct)
        capture = bench.judge(raws[run_name], timing, reference, settings.liberty_pushout_pct)
        expected = at_value
        checks.append({"cell": bench.spec.name, "check": f"{key[0]} {key[1]} entry {found[key] * 1e12:.2f} ps run from "
                       f"time zero at {skew * 1e12:.2f} ps: {capture.reason}, expected to "
                       f"{'pass' if expected else 'fail'}", "value": skew * 1e12, "limit": found[key] * 1e12,
                       "unit": "ps", "passed": capture.passed == expected})
    return checks


# Fingerprints

def print_of(row, whole):
    fit = row.fit
    reason = fit.reason or ("" if row.fingerprinted else "misses the strong-inversion figure")
    if row.fingerprinted and not whole:
        reason = "the other sweep of the device has no fingerprint"
    return compare.Print(fit.vt0, fit.n, fit.ispec, fit.ok, whole, reason)


def paired_prints(kit_name, sizes, runs_of, flags):
    """Fingerprint rows of both runs, each pair fitted from the larger of the two runs' cut levels
    (finding R-P3)."""
    keyed = {}
    for label, (corner, sweeps) in runs_of.items():
        for sweep in sweeps:
            role = "corner" if sweep.temperature == corner.temperature else f"{sweep.temperature:g}"
            keyed.setdefault((sweep.size, role), {}).setdefault(label, {})[sweep.drain > devices.LINEAR_DRAIN] = sweep
    rows, unpaired = [], []
    for (size, role), pair in keyed.items():
        if set(pair) != {"baseline", "candidate"}:
            only = next(iter(pair))
            temperature = next(iter(pair[only].values())).temperature
            unpaired.append(f"{transistors.figure_name(size)} at {temperature:g} C, swept in the {only} only")
            continue
        fits = {}
        for high in (True, False):
            sweeps = {label: pair[label][high] for label in pair}
            level = max(fingerprint.low_cut(sweep.current, transistors.FLOOR).floor for sweep in sweeps.values())
            for label, sweep in sweeps.items():
                data = fingerprint.Sweep(sweep.gate, sweep.current, sweep.drain, sweep.temperature)
                if high:
                    fit = fingerprint.fit_sweep(data, floor=level)
                else:
                    vdd_fit = fits[(label, True)].fit
                    if vdd_fit.ok and vdd_fit.identified.get("lambda_c"):
                        fit = fingerprint.fit_sweep(data, lambda_c=vdd_fit.lambda_c, floor=level)
                    else:
                        fit = transistors.unfitted("the VDD sweep gave no lambda_c")
                fits[(label, high)] = transistors.Row(kit_name, sweep.corner, sweep.temperature, size, sweep.drain, fit)
        # A device has a fingerprint at a temperature only where both its sweeps have one
        whole = {label: fits[(label, True)].fingerprinted and fits[(label, False)].fingerprinted
                 for label in ("baseline", "candidate")}
        for high in (True, False):
            base, found = fits[("baseline", high)], fits[("candidate", high)]
            rows.append(compare.fingerprint_row(size.device_type, transistors.figure_name(size), SWEEPS[high],
                                                (base.temperature, found.temperature),
                                                print_of(base, whole["baseline"]), print_of(found, whole["candidate"]),
                                                flags))
    return rows, unpaired


def run_prints(kit, corner, candidate_kit, candidate_corner, extra_lines, sizes, folder, jobs, flags, log):
    """Device sweeps of both runs at each run's temperatures, and their paired fingerprint rows."""
    plans = {"baseline": (kit, corner, kit.model_lines(corner, Path(folder) / "baseline")),
             "candidate": (candidate_kit, candidate_corner,
                           candidate_kit.model_lines(candidate_corner, Path(folder) / "candidate") + extra_lines)}
    tasks = [(label, temperature) for label, (_, item, _) in plans.items()
             for temperature in devices.sweep_temperatures(item)]
    log(f"  fingerprints: {len(sizes)} sizes, {len(tasks)} sweeps of both runs")

    def sweep(task):
        label, temperature = task
        owner, item, lines = plans[label]
        return devices.run_sweeps(owner, item, sizes, temperature, Path(folder) / label / f"t{temperature:g}", lines)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(sweep, tasks))
    runs_of = {label: (item, []) for label, (_, item, _) in plans.items()}
    for (label, _), sweeps in zip(tasks, results):
        runs_of[label][1].extend(sweeps)
    rows, unpaired = paired_prints(kit.name, sizes, runs_of, flags)

    # Recompute the filter figure where the candidate sweeps a temperature the baseline does not
    known = set(devices.sweep_temperatures(corner))
    fresh = [sweep for sweep in runs_of["candidate"][1] if sweep.temperature not in known]
    figures = []
    if fresh:
        log(f"  fingerprints: filter figure at {', '.join(f'{t:g}' for t in sorted({s.temperature for s in fresh}))} C")
        studies = transistors.noise_studies(fresh, transistors.fit_sweeps(kit.name, fresh), jobs)
        for sweep, study in studies:
            if study.noise != transistors.NOISE:
                continue
            worst = {name: study.filtered.worst(name) for name in ("vt0", "n")}
            figures.append({"label": transistors.figure_name(sweep.size), "temperature": sweep.temperature,
                            "vt0_worst_pct": worst["vt0"], "n_worst_pct": worst["n"],
                            "passed": max(worst.values()) <= transistors.FILTER_LIMIT_PCT})
    return rows, unpaired, len(tasks) * len(sizes), figures


# Comparison

def liberty_cell(kit, spec, values_of, header):
    """Liberty view of the compared constraint entries of one run."""
    related = kit.related_pins() if header.voltage_maps else {}
    pg_pins = [liberty.PgPin(port, role, port) for port, role in kit.pg_pins().items()] if header.voltage_maps else []
    variables = ("related_pin_transition", "constrained_pin_transition")
    arcs = []
    for kind in ("setup", "hold"):
        tables = {}
        for edge in ("rise", "fall"):
            points = {(key[2], key[3]): value for key, value in values_of.items() if key[:2] == (kind, edge)}
            if not points:
                continue
            clocks = sorted({point[0] for point in points})
            datas = sorted({point[1] for point in points})
            values = np.array([[points[(c, d)] for d in datas] for c in clocks])
            tables[f"{edge}_constraint"] = liberty.Table(np.array(clocks), np.array(datas), values, *variables)
        if tables:
            arcs.append(liberty.Arc(spec.clock, f"{kind}_rising", None, tables))
    pins = [liberty.Pin(name=pin, direction="input", clock=pin == spec.clock, arcs=arcs if pin == spec.data else [],
                        **related) for pin in spec.inputs]
    for pin, inverted in spec.outputs.items():
        function = spec.ff["state_inverted"] if inverted else spec.ff["state"]
        pins.append(liberty.Pin(name=pin, direction="output", function=function, **related))
    return liberty.CellModel(name=spec.name, area=kits.cell_area(kit, spec.name), pg_pins=pg_pins, pins=pins,
                             ff=liberty.FlipFlop(**spec.ff))


def run_comparison(comparison, baseline, run, jobs, log=print):
    """Run the candidate of a comparison bench against the published baseline; returns its summary."""
    started = clock.monotonic()
    change = comparison.change
    scope, flags = comparison.scope, comparison.flags
    summary = {"name": comparison.name, "bench": str(comparison.path), "run_id": run.id, "baseline": str(baseline),
               "change": change.describe(), "kind": change.kind, "flags": compare.limits_record(flags),
               "scope": {"edges": list(scope.edges), "rays": list(scope.rays),
                         "clock_slews": list(scope.clock_slews) if scope.clock_slews else None,
                         "data_slews": list(scope.data_slews) if scope.data_slews else None},
               "contours": [], "contour_flags": [], "entries": [], "prints": [], "bin_flags": [], "unpaired": [],
               "libraries": [], "checks": [], "own_check": [], "misses": [], "filter_figures": [],
               "extrapolated": False}
    cost = {"transients": 0, "worker_seconds": 0.0, "sweeps": 0, "parts": {}}
    for job in comparison.jobs:
        kit = kits.load_kit(job.kit)
        corner = kit.corner(job.corner)
        for cell in job.cells:
            if cell not in kit.cells:
                raise CompareError(f"{kit.path}: kit {kit.name} has no bench cell {cell!r}")
        base = read_baseline(baseline, kit, corner, job.cells)
        summary["baseline_run"] = base["run_id"]
        folder = run.work("candidate", kit.name, corner.name)
        candidate_kit, candidate_corner, settings, extra_lines, card = apply_change(change, kit, corner,
                                                                                  base["settings"], folder)
        netlists = {cell: base["cells"][cell]["extracted"] for cell in job.cells}
        sizes = cell_sizes(kit, netlists)
        if change.kind == "card":
            exercised(change.card, sizes, netlists)
        extrapolated = candidate_corner.extrapolated or corner.extrapolated
        summary["extrapolated"] = summary["extrapolated"] or extrapolated
        summary["settings"] = {**{key: value for key, value in vars(base["settings"]).items() if key != "options"},
                               **vars(base["settings"].options)}
        if card:
            summary["card"] = card
        where = {"kit": kit.name, "corner": candidate_corner.name, "extrapolated": extrapolated}
        log(f"{kit.name} {corner.name}: candidate {change.describe()}")

        # Run every cell
        baseline_views, candidate_views = [], []
        header = kits.read_liberty_header(corner.liberty)
        for cell in job.cells:
            cell_base = base["cells"][cell]
            edges, entries, found, checks, (own_rows, missed), cell_cost = run_cell(
                candidate_kit, candidate_corner, corner, header, cell, settings, cell_base, scope, flags, run, jobs,
                log)
            summary["checks"] += [dict(row, **where) for row in checks]
            summary["own_check"] += [dict(row, **where) for row in own_rows]
            summary["misses"] += [dict(row, **where) for row in missed]
            cost["transients"] += cell_cost["transients"]
            cost["worker_seconds"] += cell_cost["worker_seconds"]
            for part, figures in cell_cost["parts"].items():
                total = cost["parts"].setdefault(part, {"transients": 0, "worker_seconds": 0.0})
                total["transients"] += figures["transients"]
                total["worker_seconds"] += figures["worker_seconds"]
            for edge, traced in edges.items():
                rows = [dict(row, **where) for row in compare.contour_rows(
                    cell, edge, cell_base["contour"].edges[edge], traced, flags)]
                summary["contours"] += rows
                summary["contour_flags"].append(dict(compare.contour_flag(rows), **where))
            for arc in ARCS:
                base_values = {key[2:]: value for key, value in entries.items() if key[:2] == arc}
                if base_values:
                    found_values = {key[2:]: found[key] for key in entries if key[:2] == arc}
                    summary["entries"] += [dict(row, **where) for row in compare.entry_rows(
                        cell, arc, base_values, found_values, flags)]
            spec = CellSpec.from_kit(cell, kit.cell_roles(cell))
            baseline_views.append(liberty_cell(kit, spec, entries, header))
            # Leave the arcs that miss the own check out of the candidate's library
            left_out = {(row["kind"], row["edge"]) for row in missed}
            candidate_views.append(liberty_cell(kit, spec, {key: found[key] for key in entries
                                                            if key[:2] not in left_out}, header))

        # Write both runs' entries as Liberty
        staged = run.folder / "compare" / comparison.name
        for label, views, item in (("baseline", baseline_views, corner), ("candidate", candidate_views,
                                                                          candidate_corner)):
            name = f"{kit.name}__{corner.name}.{label}.lib"
            info = liberty.CornerInfo(item.name, float(header.nominal.get("nom_process", 1.0)), item.vdd,
                                      item.temperature, item.extrapolated)
            liberty.write_library(staged / name, header, info, views,
                                  f"attempcontours_{comparison.name.replace('-', '_').replace('.', '_')}_{label}",
                                  f"Generated by AtTempContours compare {comparison.name}, run {run.id}: {label} "
                                  f"setup and hold entries of {kit.name} at {item.name}")
            summary["libraries"].append(name)

        # Sweep and pair both runs' devices
        rows, unpaired, sweeps, figures = run_prints(kit, corner, candidate_kit, candidate_corner, extra_lines, sizes,
                                                     run.work("candidate_sweeps", kit.name, corner.name), jobs,
                                                     flags, log)
        for row in rows:
            row.update(kit=kit.name, corner=candidate_corner.name,
                       extrapolated=extrapolated or any(not kits.EXTRAPOLATION_LIMITS[0] <= temperature
                                                        <= kits.EXTRAPOLATION_LIMITS[1]
                                                        for temperature in (row["baseline_temperature"],
                                                                            row["candidate_temperature"])))
        summary["prints"] += rows
        summary["bin_flags"] += [dict(flag, kit=kit.name, corner=candidate_corner.name)
                                 for flag in compare.bin_flags(rows)]
        summary["unpaired"] += unpaired
        summary["filter_figures"] += [dict(figure, kit=kit.name, corner=candidate_corner.name) for figure in figures]
        cost["sweeps"] += sweeps

    summary["filter_noise"] = str(transistors.NOISE)
    summary["filter_limit_pct"] = transistors.FILTER_LIMIT_PCT
    if change.kind == "option":
        summary["noise_floor"] = compare.noise_floor(summary["contours"], summary["entries"], summary["prints"])
    cost["wall_seconds"] = clock.monotonic() - started
    summary["cost"] = cost
    return summary
