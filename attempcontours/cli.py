"""Command line."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import bench as benches
from . import candidate, cards, characterise, compare, contour, devices, digest, fingerprint, kits, mapping, paths, runs
from . import spot, states
from . import transistors
from .decks import DeckError
from .measure import MeasureError
from .ngspice import SimulationError, WorkerError
from .raw import RawError
from .search import SearchError
from .stimulus import CellSpec, CharacteriseError

DEFAULT_BENCH = "benches/ci_sample.toml"



class UsageError(Exception):
    """A command line value out of range."""


class Parser(argparse.ArgumentParser):
    """Argument parser whose errors are one `atc: error:` line, like every other expected error."""

    def error(self, message):
        print(f"atc: error: {self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


EXPECTED = (UsageError, benches.BenchError, kits.KitError, CharacteriseError, DeckError,
            SimulationError, WorkerError, RawError, SearchError, states.StateError, mapping.MappingError,
            paths.PathError, runs.RunError, runs.Stopped, transistors.TransistorError, fingerprint.FingerprintError,
            devices.DeviceError, MeasureError, compare.CompareError, cards.CardError, digest.DigestError, OSError,
            ValueError)


def extract(bench, out):
    """Write the extracted netlist of every bench cell with `signoff extract`."""
    for job in bench.jobs:
        kit = kits.load_kit(job.kit)
        for cell in job.cells:
            if cell not in kit.cells:
                raise CharacteriseError(f"{kit.path}: kit {kit.name} has no bench cell {cell!r}")
        config = Path("signoff") / f"{kit.signoff_kit}.toml"
        if not config.is_file():
            raise CharacteriseError(f"signoff configuration {config} is missing")
        # Keep the netlists and signoff's logs in the build folder
        command = ["signoff", "extract", "--to", str(Path(out) / "extracted"),
                   "--out", str(Path(out) / "signoff" / kit.signoff_kit), str(config), *job.cells]
        print("running", " ".join(command), flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        print(done.stdout, end="", flush=True)
        if done.returncode != 0:
            print(done.stderr, end="", file=sys.stderr, flush=True)
            raise CharacteriseError(f"`{' '.join(command)}` exited with {done.returncode}")
        for cell in job.cells:
            if not (Path(out) / "extracted" / f"{cell}.spice").is_file():
                raise CharacteriseError(f"`signoff extract` wrote no {out}/extracted/{cell}.spice")


def bench_job(bench, kit, corner):
    """Words that name one job of a bench in its errors."""
    return f"bench {bench.name} ({bench.path}), kit {kit.name}, corner {corner.name}"


def run_characterise(bench, run, jobs, keep_raw):
    reports = []
    for job in bench.jobs:
        kit = kits.load_kit(job.kit)
        corner = kit.corner(job.corner)
        # Take the build digest before the run, so that an edit made while it runs is not stamped on its library
        try:
            recorded = {"files": digest.file_digests(job.kit, shown_path(bench.path))}
        except digest.DigestError as problem:
            recorded = {"error": str(problem)}
        with characterise.naming(bench_job(bench, kit, corner)):
            report = characterise.characterise_job(kit, corner, job.cells, bench.settings, run, jobs, bench.name,
                                                   keep_raw=keep_raw, log=lambda text: print(text, flush=True))
        report["build_digest"] = recorded
        write_report(run, report)
        reports.append(report)
    return reports


def shown_path(path):
    """A path inside the repository relative to it, as the digest records it."""
    path = Path(path).resolve()
    return path.relative_to(kits.REPOSITORY) if path.is_relative_to(kits.REPOSITORY) else path


def write_report(run, report):
    path = run.staged(Path(run.out) / "reports" / report["kit"] / f"{report['corner']}.json")
    path.write_text(json.dumps(report, indent=1, default=float) + "\n")


def run_fingerprints(bench, run, jobs=1):
    """Fingerprint every device of the bench's cells at each corner and at -40 and 125 C; returns the
    rows that miss the strong-inversion figure or are not identified."""
    found = []
    for job in bench.jobs:
        kit = kits.load_kit(job.kit)
        corner = kit.corner(job.corner)
        print(f"{kit.name} {corner.name}: fingerprints", flush=True)
        netlists = {}
        for cell in job.cells:
            netlists[cell] = Path(run.out) / "extracted" / f"{cell}.spice"
            if not netlists[cell].is_file():
                raise CharacteriseError(f"extracted netlist {netlists[cell]} is missing; run "
                                                     f"`signoff extract signoff/{kit.signoff_kit}.toml {cell}` first")
        sizes, rows, studies = transistors.fingerprint_corner(
            kit, corner, job.cells, netlists, run.work("fingerprints", kit.name, corner.name),
            log=lambda text: print(text, flush=True), jobs=jobs)
        written = transistors.write_reports(run.staged(Path(run.out) / "fingerprints"), kit, corner, sizes, rows,
                                            studies, bench.name)
        print(f"wrote {written}", flush=True)
        found += transistors.misses(rows) + transistors.unidentified(rows)
    return found


def run_contours(bench, run, jobs):
    """Trace the contours of every data pin of every bench cell, both edges; returns the failed checks."""
    failed, totals = [], {"transients": 0, "worker_seconds": 0.0}
    for job in bench.jobs:
        kit = kits.load_kit(job.kit)
        corner = kit.corner(job.corner)
        for cell in job.cells:
            spec = CellSpec.from_kit(cell, kit.cell_roles(cell))
            for pin in spec.roles.data_pins:
                print(f"{kit.name} {corner.name} {cell}: contours of {pin}", flush=True)
                with characterise.naming(f"{bench_job(bench, kit, corner)}, cell {cell}, contours of {pin}"):
                    traced, checks, cost = contour.trace_cell(kit, corner, cell, bench.settings, run, jobs,
                                                              log=lambda text: print(text, flush=True), pin=pin)
                written = contour.write_contour(run.staged(Path(run.out) / "contours"), traced, checks, cost,
                                                bench.name, cell if pin == spec.data else f"{cell}.{pin}")
                for edge, part in traced.edges.items():
                    print(f"  {pin} {edge}: setup asymptote {part.asymptotes[0] * 1e12:.2f} ps, hold asymptote "
                          f"{part.asymptotes[1] * 1e12:.2f} ps ({pin} leaves {contour.hold_edge(edge)}), knee "
                          f"{part.knee_distance * 1e12:.2f} ps from the corner", flush=True)
                for row in checks:
                    print(f"  {'PASS' if row['passed'] else 'FAIL'} {pin} {row['edge']} {row['check']}: "
                          f"{row['value']:.3f} {row['unit']} against {row['limit']:g} {row['unit']}", flush=True)
                    if not row["passed"]:
                        failed.append((contour.miss_key(traced, row), row))
                print(f"  {cost['transients']} transients, {cost['worker_seconds']:.1f} worker seconds on "
                      f"{cost['jobs']} workers; wrote {written}", flush=True)
                totals["transients"] += cost["transients"]
                totals["worker_seconds"] += cost["worker_seconds"]
    print(f"contours: {totals['transients']} transients, {totals['worker_seconds']:.1f} worker seconds", flush=True)
    return failed


def run_compare(comparison, baseline, out, jobs):
    """Run a comparison and publish its report under OUT/compare/NAME; returns its summary."""
    with runs.Run(out) as run:
        print(f"run {run.id} in {run.folder}: compare {comparison.name} against the baseline in {baseline}",
              flush=True)
        summary = candidate.run_comparison(comparison, baseline, run, jobs, log=lambda text: print(text, flush=True))
        staged = run.folder / "compare" / comparison.name
        written = compare.write_report(staged, summary)

        # Replace the last report of this comparison
        target = Path(out) / "compare" / comparison.name
        target.parent.mkdir(parents=True, exist_ok=True)
        if target.exists():
            shutil.rmtree(target)
        staged.rename(target)
    print(f"wrote {target / written.name}", flush=True)
    return summary


def run_mapping(reports, run):
    """Map a register design with every written library. A library that Yosys cannot map is
    recorded in its report as a miss, which must stand on the pending list."""
    for report in reports:
        library = run.staged(report["liberty"])
        try:
            counts = mapping.check_mapping(library, run.work("mapping", report["kit"], report["corner"]))
            report["mapping"] = {"counts": counts}
            print(f"mapped with {library}: {counts}", flush=True)
        except mapping.MappingError as problem:
            report["mapping"] = {"miss": str(problem).splitlines()[-1]}
            print(f"MISS mapping with {library}: {report['mapping']['miss']}", flush=True)
        write_report(run, report)


# Checks of the pending list's keys that are accuracy gates, which may never stand open: the kit
# median (signoff's reference), the timed paths, unseen points, the own constraint check and the
# contour checks
GATE_CHECKS = {"reference", "paths", "unseen", "own_check", "contour"}


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as problem:
        raise CharacteriseError(f"pending list {path} cannot be read ({problem.strerror})") from None
    except UnicodeDecodeError:
        raise CharacteriseError(f"pending list {path} is not text") from None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, *reason = text.split(None, 1)
        if not reason:
            raise CharacteriseError(f"{path}:{number}: row {key!r} gives no reason")
        rows.append((key, reason[0].strip()))
    return rows


def read_report(path):
    """One run report, refused unless it lists its cells and their misses."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as problem:
        raise CharacteriseError(f"report {path} cannot be read ({problem.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise CharacteriseError(f"report {path} is not JSON ({problem})") from None
    if not isinstance(report, dict):
        raise CharacteriseError(f"report {path} is not a JSON object")
    for key, kind in (("kit", str), ("corner", str), ("liberty", str), ("cells", list)):
        if not isinstance(report.get(key), kind):
            raise CharacteriseError(f"report {path} has no {key}")

    # Check the cells and their misses
    for number, cell in enumerate(report["cells"], 1):
        if not isinstance(cell, dict) or not isinstance(cell.get("cell"), str):
            raise CharacteriseError(f"report {path}: cell {number} has no name")
        misses = cell.get("misses")
        if not isinstance(misses, list) or not all(
                isinstance(miss, dict) and isinstance(miss.get("arc"), str) and
                all(isinstance(miss.get(key), (int, float)) for key in ("error_s", "allowed_s"))
                for miss in misses):
            raise CharacteriseError(f"report {path}: cell {cell['cell']} has no readable misses")
    return report


def read_fingerprint_misses(out):
    """Pending keys and values of the fingerprints left out and of the contour checks that failed."""
    found = []
    for path in sorted(Path(out).glob("fingerprints/*/*.json")):
        try:
            summary = json.loads(path.read_text())
            found += [(miss["key"], float(miss["strong_error_pct"])) for miss in summary["misses"]]
            found += [(miss["key"], float(miss["worst_error_pct"])) for miss in summary["filter_misses"]]
            found += [(miss["key"], f"the {float(miss['vds_v']):g} V sweep is not identified: {miss['reason']}")
                      for miss in summary["not_identified"]]
        except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, ValueError) as problem:
            raise CharacteriseError(f"fingerprint summary {path} cannot be read ({problem})") from None
    for path in sorted(Path(out).glob("contours/*/*/*.json")):
        try:
            summary = json.loads(path.read_text())
            found += [(miss["key"], float(miss["value"])) for miss in summary["misses"]]
        except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, ValueError) as problem:
            raise CharacteriseError(f"contour summary {path} cannot be read ({problem})") from None
    return found


def check_gates(path, rows):
    """Fail on a row of an accuracy gate."""
    gates = [key for key, _ in rows if len(key.split(":")) > 1 and key.split(":")[1].lower() in GATE_CHECKS]
    if gates:
        raise CharacteriseError(f"accuracy gates may not stand on {path}: {', '.join(gates)}")


def check_pending(path, reports, fingerprint_misses=()):
    """Print the open items; fail on an accuracy gate among them or a miss not among them."""
    rows = read_pending(path)
    for key, reason in rows:
        print(f"{key}  {reason}")
    check_gates(path, rows)
    keys = {key for key, _ in rows}
    for report in reports:
        for cell in report["cells"]:
            for miss in cell["misses"]:
                key = f"attempcontours:miss:{cell['cell']}/{report['corner']}/{miss['arc'].replace(' ', '_')}"
                if key not in keys:
                    raise CharacteriseError(
                        f"{cell['cell']} at {report['corner']} misses {miss['arc']} by "
                        f"{miss['error_s'] * 1e12:.2f} ps (allowed {miss['allowed_s'] * 1e12:.2f} ps); "
                        f"it is left out of the library and needs the row {key} on {path}")
    for report in reports:
        miss = report.get("mapping", {}).get("miss")
        if miss is None:
            continue
        key = f"attempcontours:mapping:{report.get('run')}/{report['kit']}/{report['corner']}"
        if key not in keys:
            raise CharacteriseError(f"Yosys maps no register design with the library of {report['kit']} at "
                                    f"{report['corner']} ({miss}); it needs the row {key} on {path}")
    for key, error in fingerprint_misses:
        if key not in keys:
            if ":contour:" in key:
                raise CharacteriseError(f"contour check {key.split(':', 2)[2]} failed ({error:.3f}); it is an "
                                        f"accuracy gate, which may not stand on {path}")
            if isinstance(error, str):
                raise CharacteriseError(f"{key.split(':', 2)[2]} has no fingerprint ({error}) and needs the row "
                                        f"{key} on {path}")
            figure = ("the filter figure", transistors.FILTER_LIMIT_PCT) if ":fingerprint_filter:" in key else \
                ("the strong-inversion figure", transistors.STRONG_LIMIT_PCT)
            raise CharacteriseError(
                f"{key.split(':', 2)[2]} misses {figure[0]} ({error:.2f}% against {figure[1]:g}%) and needs the "
                f"row {key} on {path}")
    return rows


def run_paths(reports, run):
    """Time a launch-capture path through every written cell with OpenSTA and ngspice."""
    for report in reports:
        kit = kits.load_kit(report["kit"])
        corner = kit.corner(report["corner"])
        for cell in report["cells"]:
            name = cell["cell"]
            workdir = run.work("paths", kit.name, corner.name, name)
            result = paths.check_paths(kit, corner, run.staged(report["liberty"]), name,
                                       run.folder / "netlists" / kit.name / f"{name}.spice", workdir)
            for line in result.lines():
                print(line, flush=True)


def parse_skew(text):
    try:
        skew = float(text)
    except ValueError:
        raise UsageError(f"scan skews_ps: {text!r} is not a skew in ps") from None
    if not math.isfinite(skew):
        raise UsageError(f"scan skews_ps: {text!r} is not a finite skew")
    return skew * 1e-12


def main(argv=None):
    with runs.stopping_on_signals():
        return dispatch(argv)


def dispatch(argv):
    parser = Parser(prog="atc", description="AtTempContours regression bench")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    def bench_arguments(command):
        command.add_argument("bench", nargs="?", default=DEFAULT_BENCH, help="bench file")
        command.add_argument("--out", default="build", help="build folder")
        command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice workers")

    run = commands.add_parser("run", help="extract, characterise, write and map the bench's Liberty")
    bench_arguments(run)
    run_characterise_command = commands.add_parser("characterise", help="characterise the bench's cells")
    bench_arguments(run_characterise_command)
    run_characterise_command.add_argument("--keep-raw", action="store_true", help="keep one raw file per cell")
    fingerprint_command = commands.add_parser("fingerprint", help="fingerprint the devices of the bench's cells")
    bench_arguments(fingerprint_command)
    contours_command = commands.add_parser("contours", help="trace the setup-hold contours of the bench's cells")
    bench_arguments(contours_command)
    fingerprint_bench_command = commands.add_parser(
        "fingerprint-bench", help="print fingerprint figures for signoff at its corner and temperature")
    fingerprint_bench_command.add_argument("kit")
    extract_command = commands.add_parser("extract", help="write extracted netlists with signoff extract")
    bench_arguments(extract_command)
    remeasure_command = commands.add_parser("remeasure", help="measure a kept raw file again")
    remeasure_command.add_argument("records", nargs="+")
    map_command = commands.add_parser("map", help="map a register design with a written library")
    map_command.add_argument("libraries", nargs="+")
    map_command.add_argument("--out", default="build")
    scan_command = commands.add_parser("scan", help="clock-to-Q against a setup or hold skew")
    for name in ("kit", "corner", "cell"):
        scan_command.add_argument(name)
    scan_command.add_argument("kind", choices=["setup", "hold"])
    scan_command.add_argument("edge", choices=["rise", "fall"])
    scan_command.add_argument("clock_slew_ps", type=float)
    scan_command.add_argument("data_slew_ps", type=float)
    scan_command.add_argument("skews_ps", help="comma-separated skews in ps")
    scan_command.add_argument("--estimate-ps", type=float, default=400.0, help="clock-to-Q estimate for timing")
    scan_command.add_argument("--view", help="data pin or stored level under test, such as SCE@D1_SCD0")
    scan_command.add_argument("--out", default="build")
    scan_command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    compare_command = commands.add_parser("compare", help="compare a candidate with a published baseline")
    compare_command.add_argument("bench", help="comparison bench file")
    compare_command.add_argument("--baseline", help="published baseline build folder (default: the bench's)")
    compare_command.add_argument("--out", default="build")
    compare_command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    compare_command.add_argument("--fail-on-flags", action="store_true", help="exit with 1 when anything is flagged")
    spot_command = commands.add_parser("spot", help="characterise spot entries afresh and compare them with the "
                                                    "committed cells libraries")
    spot_command.add_argument("entries", help="spot entry file")
    spot_command.add_argument("--out", default="build")
    spot_command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    digest_command = commands.add_parser("digest", help="check the build digest of committed cells libraries")
    digest_command.add_argument("libraries", nargs="+")
    publish_command = commands.add_parser("publish-cells", help="commit the Liberty of a cells bench's run with its "
                                                                "build digest")
    publish_command.add_argument("bench")
    publish_command.add_argument("--from", dest="source", default="build/cells", help="published run folder")
    publish_command.add_argument("--to", default="liberty/cells")
    pending_command = commands.add_parser("pending", help="print the open items and check them against the runs")
    pending_command.add_argument("--list", default="signoff/pending")
    pending_command.add_argument("--out", default="build")

    arguments = parser.parse_args(argv)
    try:
        # Check the numbers argparse cannot
        if getattr(arguments, "jobs", 1) < 1:
            raise UsageError(f"--jobs {arguments.jobs}: at least one ngspice worker is needed")
        if arguments.command == "scan":
            for option, value in (("clock_slew_ps", arguments.clock_slew_ps), ("data_slew_ps", arguments.data_slew_ps),
                                  ("--estimate-ps", arguments.estimate_ps)):
                if not math.isfinite(value) or value <= 0:
                    raise UsageError(f"scan {option} {value:g}: a positive time in ps is needed")
            skews = [parse_skew(text) for text in arguments.skews_ps.split(",")]

        if arguments.command in ("run", "characterise", "extract"):
            bench = benches.load_bench(arguments.bench)
            if arguments.command == "extract":
                extract(bench, arguments.out)
                return 0

            # Publish the Liberty and reports only when every step has passed
            runs.clear_incomplete(arguments.out)
            with runs.Run(arguments.out) as run:
                print(f"run {run.id} in {run.folder}", flush=True)
                if arguments.command == "run":
                    extract(bench, arguments.out)
                keep_raw = arguments.command == "run" or arguments.keep_raw
                reports = run_characterise(bench, run, arguments.jobs, keep_raw)
                fingerprint_misses, contour_misses = [], []
                if arguments.command == "run":
                    run_mapping(reports, run)
                    run_paths(reports, run)
                    fingerprint_misses = run_fingerprints(bench, run, arguments.jobs)
                    contour_misses = run_contours(bench, run, arguments.jobs)
                run.publish()
                print(f"published run {run.id} under {arguments.out}", flush=True)
            for key, row in contour_misses:
                print(f"MISS {key}: {row['value']:.3f} {row['unit']} against {row['limit']:g} {row['unit']}",
                      flush=True)
            for row in fingerprint_misses:
                print(transistors.miss_line(row), flush=True)
            missed = [(report["kit"], report["corner"], cell["cell"], miss)
                      for report in reports for cell in report["cells"] for miss in cell["misses"]]
            for kit, corner, cell, miss in missed:
                print(f"MISS {cell}/{corner}/{miss['arc']}: {miss['error_s'] * 1e12:.2f} ps against "
                      f"{miss['allowed_s'] * 1e12:.2f} ps; left out of the library", flush=True)
        elif arguments.command == "fingerprint":
            bench = benches.load_bench(arguments.bench)
            with runs.Run(arguments.out) as run:
                print(f"run {run.id} in {run.folder}", flush=True)
                found = run_fingerprints(bench, run, arguments.jobs)
                run.publish(["fingerprints"])
                print(f"published the fingerprints of run {run.id} under {arguments.out}", flush=True)
            for row in found:
                print(transistors.miss_line(row))
        elif arguments.command == "contours":
            bench = benches.load_bench(arguments.bench)
            with runs.Run(arguments.out) as run:
                print(f"run {run.id} in {run.folder}", flush=True)
                failed = run_contours(bench, run, arguments.jobs)
                run.publish(["contours"])
                print(f"published the contours of run {run.id} under {arguments.out}", flush=True)
            for key, row in failed:
                print(f"MISS {key}: {row['value']:.3f} {row['unit']} against {row['limit']:g} {row['unit']}")
        elif arguments.command == "fingerprint-bench":
            for line in transistors.bench_figures(kits.load_kit(arguments.kit), os.environ):
                print(line, flush=True)
        elif arguments.command == "remeasure":
            for record in arguments.records:
                measured = characterise.remeasure(record)
                print(f"{record}: {len(measured)} figures measured again, equal to the run's")
        elif arguments.command == "scan":
            kit = kits.load_kit(arguments.kit)
            corner = kit.corner(arguments.corner)
            with runs.Run(arguments.out) as run:
                rows = characterise.scan(kit, corner, arguments.cell, arguments.kind, arguments.edge,
                                         arguments.clock_slew_ps * 1e-12, arguments.data_slew_ps * 1e-12, skews,
                                         run, arguments.jobs, characterise.Settings(),
                                         arguments.estimate_ps * 1e-12, arguments.view)
            print(f"{'skew ps':>9}  {'outcome':<12} {'clock-to-Q ps':>13}")
            for skew, reason, delay in rows:
                shown = f"{delay * 1e12:13.2f}" if delay is not None else f"{'-':>13}"
                print(f"{skew * 1e12:9.1f}  {reason:<12} {shown}")
        elif arguments.command == "spot":
            settings_bench, entries = spot.load_entries(arguments.entries)
            extract(benches.Bench("spot", Path(arguments.entries),
                                  [benches.Job(entry.kit, entry.corner, [entry.cell]) for entry in entries]),
                    arguments.out)
            failed = []
            with runs.Run(arguments.out) as run:
                for entry in entries:
                    clock_slew, data_slew, committed = spot.committed_value(entry)
                    found, transients, seconds = spot.characterise_entry(
                        entry, settings_bench.settings, arguments.out, run, arguments.jobs,
                        log=lambda text: print(text, flush=True))
                    fresh, _ = spot.fresh_entry(found)
                    ok, allowed = spot.agrees(committed, fresh)
                    levels = ", ".join(f"{view} {value * 1e12:.2f} ps" for view, value in found.items())
                    print(f"{'PASS' if ok else 'FAIL'} {entry.words()} (clock {clock_slew * 1e12:.1f} ps, data "
                          f"{data_slew * 1e12:.1f} ps): fresh {fresh * 1e12:.2f} ps ({levels}), committed "
                          f"{committed * 1e12:.2f} ps, allowed {allowed * 1e12:.2f} ps; {transients} transients, "
                          f"{seconds:.1f} worker seconds", flush=True)
                    if not ok:
                        failed.append(entry.words())
            if failed:
                raise CharacteriseError(f"{len(failed)} spot entries differ from the committed libraries: "
                                        f"{'; '.join(failed)}")
        elif arguments.command == "digest":
            for library in arguments.libraries:
                print(f"{library}: build digest {digest.check(library)} is the checkout's")
        elif arguments.command == "publish-cells":
            bench = benches.load_bench(arguments.bench)
            for job in bench.jobs:
                path = Path(arguments.source) / "reports" / job.kit / f"{job.corner}.json"
                report = read_report(path)
                built = Path(arguments.source) / "liberty" / job.kit / f"{job.corner}.lib"
                written = digest.publish(built, Path(arguments.to) / f"{job.kit}__{job.corner}.lib", job.kit,
                                         shown_path(bench.path), report["run"] + " " + report["run_id"],
                                         digest.recorded_digests(report, f"report {path}"))
                print(f"wrote {written} from run {report['run_id']}")
        elif arguments.command == "pending":
            # Read the list and each report, then check that the reports are one whole run
            check_gates(arguments.list, read_pending(arguments.list))
            reports = [read_report(path) for path in sorted(Path(arguments.out).glob("reports/*/*.json"))]
            runs.read_reports(arguments.out)
            check_pending(arguments.list, reports, read_fingerprint_misses(arguments.out))
        elif arguments.command == "compare":
            comparison = benches.load_comparison(arguments.bench)
            baseline = Path(arguments.baseline) if arguments.baseline else comparison.baseline
            summary = run_compare(comparison, baseline, arguments.out, arguments.jobs)
            for flag in summary["contour_flags"]:
                print(f"contour {flag['cell']} D {flag['edge']}: median abs(shift) over limit "
                      f"{flag['median_ratio']:.3f}, median shift {flag['median_shift'] * 1e12:+.3f} ps, "
                      f"{'flagged' if flag['flagged'] else 'not flagged'}")
            for flag in summary["bin_flags"]:
                print(f"fingerprint {flag['label']}: {flag['flagged_rows']} of {flag['rows']} sweeps flagged")
            flagged = [row for row in summary["entries"] if row["flagged"]]
            print(f"liberty: {len(flagged)} of {len(summary['entries'])} entries flagged")
            for key, value in summary.get("noise_floor", {}).items():
                print(f"noise floor {key}: {value:.4f}")
            for row in summary["checks"]:
                print(f"{'PASS' if row['passed'] else 'FAIL'} {row['cell']} {row['check']}")
            for row in summary["misses"]:
                print(f"MISS {row['cell']} candidate {row['kind']} {row['edge']} at clock "
                      f"{row['clock_slew'] * 1e12:.1f} "
                      f"ps, data {row['data_slew'] * 1e12:.1f} ps: {row['error'] * 1e12:.2f} ps against "
                      f"{row['allowed'] * 1e12:.2f} ps; left out of the candidate's library")
            if summary["misses"]:
                raise compare.CompareError(f"comparison {comparison.name}: {len(summary['misses'])} arcs of the "
                                           f"candidate miss the own check between grid points")
            failed = [row for row in summary["checks"] if not row["passed"]]
            if failed:
                raise compare.CompareError(f"comparison {comparison.name}: {len(failed)} second runs disagree with the "
                                           f"candidate\n" + "\n".join(row["check"] for row in failed))
            kinds = compare.flagged_kinds(summary)
            print(f"comparison {comparison.name}: {'flagged ' + ', '.join(kinds) if kinds else 'nothing flagged'}")
            if kinds and arguments.fail_on_flags:
                raise compare.CompareError(f"comparison {comparison.name} flagged {', '.join(kinds)}\n"
                                           + "\n".join(compare.flag_lines(summary)))
        elif arguments.command == "map":
            for library in arguments.libraries:
                counts = mapping.check_mapping(library, Path(arguments.out) / "mapping" / Path(library).stem)
                print(f"mapped with {library}: {counts}")
    except EXPECTED as problem:
        # Print the first line alone and any detail indented below it
        first, *detail = str(problem).splitlines() or [type(problem).__name__]
        print(f"atc: error: {first}", file=sys.stderr)
        for line in detail:
            print(line if line.startswith(" ") else f"  {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
