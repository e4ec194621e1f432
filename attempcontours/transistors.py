"""Transistor fingerprints of a bench."""

import csv
import io
import json
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import devices, fingerprint
from .ngspice import start_worker

# Largest median error in strong inversion at which a device is fingerprinted (the thesis's figure)
STRONG_LIMIT_PCT = 5.0

# Largest VT0 or n extraction error, worst over the seeds, that the filter must reach (the thesis's figure)
FILTER_LIMIT_PCT = 2.0

# Current floor of the fits: 100 times ngspice's 1 pA abstol and the pA of gmin and gate current in
# the kits' models (design review R7)
FLOOR = 1e-10

# Noise model of the thesis figures: seeded, and stated in every report
NOISE = fingerprint.NoiseModel(sigma=0.02, outlier_share=0.05, outlier_factor=10.0, seeds=20)

# The same noise with smaller outliers, reported beside it: outliers of 10 times fail an unfiltered
# fit by their size alone (design review R-F5)
NOISE_MODELS = (fingerprint.NoiseModel(sigma=0.02, outlier_share=0.05, outlier_factor=1.3, seeds=20),
                fingerprint.NoiseModel(sigma=0.02, outlier_share=0.05, outlier_factor=3.0, seeds=20), NOISE)

CSV_COLUMNS = ["kit", "corner", "temperature_c", "device", "bin", "width_um", "length_um", "vds_v", "vt0_v", "n",
               "ispec_a", "lambda_c", "identified", "reason", "strong_error_pct", "weak_error_pct",
               "floor_points", "plateau_a", "filtered_points", "least_swing_mv_dec", "fingerprinted"]


class TransistorError(Exception):
    pass


@dataclass
class Row:
    """Fit of one sweep: a (device, bin) at one corner, temperature and drain voltage."""

    kit: str
    corner: str
    temperature: float
    size: devices.Size
    drain: float
    fit: fingerprint.Fit

    @property
    def saturated(self):
        return self.drain > devices.LINEAR_DRAIN

    @property
    def label(self):
        return figure_name(self.size)

    @property
    def fingerprinted(self):
        """A VDD sweep is a fingerprint when its fit is identified and meets the strong-inversion
        figure; the 50 mV sweep's error is reported, not held to it."""
        if not self.fit.ok:
            return False
        return not self.saturated or self.fit.strong_error <= STRONG_LIMIT_PCT

    def record(self):
        fit = self.fit
        identified = ", ".join(name for name, known in fit.identified.items() if known)
        return {
            "kit": self.kit, "corner": self.corner, "temperature_c": f"{self.temperature:g}",
            "device": self.size.device_type, "bin": self.size.bin or "",
            "width_um": f"{self.size.width * 1e6:.4g}", "length_um": f"{self.size.length * 1e6:.4g}",
            "vds_v": f"{self.drain:g}", "vt0_v": number(fit.vt0, ".4f"), "n": number(fit.n, ".4f"),
            "ispec_a": number(fit.ispec, ".4e"), "lambda_c": number(fit.lambda_c, ".4f"),
            "identified": identified, "reason": fit.reason or "",
            "strong_error_pct": number(fit.strong_error, ".3f"), "weak_error_pct": number(fit.weak_error, ".3f"),
            "floor_points": len(fit.floor_dropped), "plateau_a": number(fit.plateau, ".4e"),
            "filtered_points": len(fit.filter_dropped),
            "least_swing_mv_dec": number(fit.swing * 1e3, ".2f"), "fingerprinted": "yes" if self.fingerprinted else "no",
        }


def unfitted(reason):
    """A fit that was not made, with its reason."""
    empty = np.arange(0)
    return fingerprint.Fit(math.nan, math.nan, math.nan, math.nan, {}, empty, empty, empty, math.nan, math.nan,
                           math.nan, True, reason)


def number(value, form):
    return format(value, form) if isinstance(value, (int, float)) and math.isfinite(value) else ""


def figure_name(size):
    """Name of a (device, bin) in figures and pending keys, such as nfet_01v8_b40."""
    name = size.device_type.removeprefix("sky130_fd_pr__")
    return f"{name}_b{size.bin.rsplit('.', 1)[-1]}" if size.bin else name


def fit_sweeps(kit_name, sweeps):
    """Fit the VDD sweep of every size first, then its 50 mV sweep with lambda_c fixed to the VDD
    sweep's fitted value; a VDD fit that is not identified, or whose lambda_c ended on a bound,
    fixes nothing and leaves the 50 mV sweep unfitted."""
    rows = []
    by_size = {}
    for sweep in sweeps:
        by_size.setdefault((sweep.size, sweep.temperature), {})[sweep.drain > devices.LINEAR_DRAIN] = sweep
    for (size, temperature), pair in by_size.items():
        if set(pair) != {True, False}:
            raise TransistorError(f"{size.device_type} {size.bin or ''} at {temperature:g} C: expected a VDD and a "
                                  f"50 mV sweep, found {len(pair)}")
        high, low = pair[True], pair[False]
        fit_high = fingerprint.fit_sweep(fingerprint.Sweep(high.gate, high.current, high.drain, temperature),
                                         floor=FLOOR)
        rows.append(Row(kit_name, high.corner, temperature, size, high.drain, fit_high))
        if fit_high.ok and fit_high.identified.get("lambda_c"):
            fit_low = fingerprint.fit_sweep(fingerprint.Sweep(low.gate, low.current, low.drain, temperature),
                                            lambda_c=fit_high.lambda_c, floor=FLOOR)
        else:
            fit_low = unfitted(f"the VDD sweep gave no lambda_c ({fit_high.reason or 'lambda_c on its bound'})")
        rows.append(Row(kit_name, low.corner, temperature, size, low.drain, fit_low))
    return rows


def one_noise_study(sweep, clean, noise):
    return fingerprint.noise_study(fingerprint.Sweep(sweep.gate, sweep.current, sweep.drain, sweep.temperature),
                                   clean, noise, FLOOR)


def noise_studies(sweeps, rows, jobs=1):
    """The thesis's filter figure on every VDD sweep at the corner's own temperature whose clean fit
    is identified: VT0 and n errors with and without the filter over the seeds of NOISE. Each study
    is seeded by itself, so the studies are the same on any number of worker processes."""
    fits = {(row.size, row.temperature, row.drain): row.fit for row in rows}
    tasks = []
    for sweep in sweeps:
        if sweep.drain <= devices.LINEAR_DRAIN:
            continue
        clean = fits[(sweep.size, sweep.temperature, sweep.drain)]
        if not clean.ok:
            continue
        tasks += [(sweep, clean, noise) for noise in NOISE_MODELS]
    if jobs <= 1 or len(tasks) <= 1:
        return [(sweep, one_noise_study(sweep, clean, noise)) for sweep, clean, noise in tasks]

    # Spread the studies over worker processes, which end with the run
    with ProcessPoolExecutor(max_workers=jobs, initializer=start_worker, initargs=(os.getpid(),)) as pool:
        found = list(pool.map(one_noise_study, *zip(*tasks)))
    return [(task[0], study) for task, study in zip(tasks, found)]


def fingerprint_corner(kit, corner, cells, netlists, folder, temperatures=None, log=print, jobs=1):
    """Sweeps, fits and noise studies of every (device, bin) of the cells at one corner."""
    found = devices.characterised_devices(kit, {cell: netlists[cell] for cell in cells})
    sizes = devices.device_sizes([device for cell in cells for device in found[cell]], kit)
    temperatures = temperatures or devices.sweep_temperatures(corner)
    sweeps = []
    for temperature in temperatures:
        log(f"  fingerprint: {len(sizes)} sizes at {temperature:g} C")
        sweeps += devices.run_sweeps(kit, corner, sizes, temperature, Path(folder) / f"t{temperature:g}")
    rows = fit_sweeps(kit.name, sweeps)
    own = [sweep for sweep in sweeps if sweep.temperature == corner.temperature]
    log(f"  fingerprint: noise studies on {jobs} worker{'s' if jobs > 1 else ''}")
    return sizes, rows, noise_studies(own, rows, jobs)


def misses(rows):
    """VDD sweeps that are identified but miss the strong-inversion figure."""
    return [row for row in rows if row.saturated and row.fit.ok and not row.fingerprinted]


def unidentified(rows):
    """Sweeps whose fit is not identified: every such VDD sweep, and a 50 mV sweep whose VDD sweep
    is identified (one whose VDD sweep is not is left unfitted for that reason, which the VDD row
    gives). Either leaves its (device, bin) without a fingerprint at that corner and temperature,
    since the 50 mV sweep carries VT0 at low drain bias."""
    failed = {(row.kit, row.corner, row.size, row.temperature) for row in rows if row.saturated and not row.fit.ok}
    return [row for row in rows if not row.fit.ok
            and (row.saturated or (row.kit, row.corner, row.size, row.temperature) not in failed)]


def pending_key(row):
    return f"attempcontours:fingerprint:{row.kit}/{row.corner}/{row.label}/{row.temperature:g}C"


def miss_line(row):
    """The MISS line that `atc fingerprint` and `atc run` print for a row of misses() or unidentified()."""
    where = f"MISS fingerprint {row.label} at {row.corner} {row.temperature:g} C"
    if row.fit.ok:
        return (f"{where}: strong-inversion error {row.fit.strong_error:.2f}% against {STRONG_LIMIT_PCT:g}%; "
                f"not fingerprinted")
    return f"{where}: the {row.drain:g} V sweep is not identified ({row.fit.reason}); not fingerprinted"


def filter_misses(kit_name, corner_name, studies):
    """(pending key, worst error) of every device whose filtered VT0 or n error exceeds the
    filter figure in its worst seed."""
    found = []
    for sweep, study in studies:
        if study.noise != NOISE:
            continue
        worst = max(study.filtered.worst("vt0"), study.filtered.worst("n"))
        if not worst <= FILTER_LIMIT_PCT:
            found.append((f"attempcontours:fingerprint_filter:{kit_name}/{corner_name}/{figure_name(sweep.size)}", worst))
    return found


def csv_text(rows):
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=CSV_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow(row.record())
    return buffer.getvalue()


def markdown(kit, corner, sizes, rows, studies, run_name):
    lines = [f"# Transistor fingerprints: {kit.name} {corner.name}", "",
             f"Run {run_name}. S-EKV fits to ngspice ID-VG sweeps of the source current, 10 mV gate steps, "
             f"source and bulk at 0 V, current floor {FLOOR:g} A, raised to {fingerprint.PLATEAU_FACTOR:.3g} times "
             f"a leakage plateau at the low end, cut as one range from the start of the sweep, then a one-pass "
             f"Z-score filter. A PMOS is swept with negative gate and drain voltages, and its VDS, VT0 and ID are "
             f"given here as positive magnitudes. A VDD sweep is fingerprinted when its fit is identified (no "
             f"parameter on its bound) and its median error in strong inversion (VG > VT0 + "
             f"{fingerprint.STRONG_MARGIN} V) is at most {STRONG_LIMIT_PCT:g}%. The 50 mV sweep is fitted with "
             f"lambda_c fixed to the VDD sweep's value, and its error is reported, not held to the limit. A "
             f"device whose VDD or 50 mV sweep is not identified, or that misses the limit, has no fingerprint at "
             f"that temperature and must stand on the pending list.", "",
             "| Device | Bin | W um | L um | Cells' count |", "| --- | --- | --- | --- | --- |"]
    for size in sizes:
        lines.append(f"| {size.device_type} | {size.bin or '-'} | {size.width * 1e6:.4g} | {size.length * 1e6:.4g} | "
                     f"{size.count} of {size.total} |")
    lines += ["", "| Device | T C | VDS V | VT0 V | n | Ispec A | lambda_c | strong % | weak % | fingerprint |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        record = row.record()
        state = "yes" if row.fingerprinted else ("no: " + (row.fit.reason or "misses the strong-inversion figure"))
        lines.append(f"| {row.label} | {record['temperature_c']} | {record['vds_v']} | {record['vt0_v'] or '-'} | "
                     f"{record['n'] or '-'} | {record['ispec_a'] or '-'} | {record['lambda_c'] or '-'} | "
                     f"{record['strong_error_pct'] or '-'} | {record['weak_error_pct'] or '-'} | {state} |")
    lines += ["", f"Thesis figures. Strong inversion: the median error of every VDD sweep above, against "
              f"{STRONG_LIMIT_PCT:g}%. Filter: VT0 and n extraction errors of the VDD sweeps at {corner.temperature:g} C "
              f"under {NOISE}, against the clean fit, with and without the filter, as median and worst case over the "
              f"seeds that gave a fit.", "",
              "| Device | outliers times | filter | VT0 median % | VT0 worst % | n median % | n worst % | "
              f"seeds without a fit | worst at most {FILTER_LIMIT_PCT:g}% |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for sweep, study in studies:
        for label, figures in (("with", study.filtered), ("without", study.unfiltered)):
            worst = max(figures.worst("vt0"), figures.worst("n"))
            lines.append(f"| {figure_name(sweep.size)} | {study.noise.outlier_factor:g} | {label} | "
                         f"{figures.median('vt0'):.3f} | "
                         f"{figures.worst('vt0'):.3f} | {figures.median('n'):.3f} | {figures.worst('n'):.3f} | "
                         f"{len(figures.failures)} | {'yes' if worst <= FILTER_LIMIT_PCT else 'no'} |")
    lines += ["", f"The filter figure is judged on outliers of {NOISE.outlier_factor:g} times; the smaller outliers "
              f"are reported beside it. Medians and worst cases cover only the seeds that gave a fit, so a fit "
              f"without the filter that failed on a seed is not counted against it."]
    return "\n".join(lines) + "\n"


def summary(rows, studies):
    """Figures of the report as a dictionary, for the JSON report and the pending check."""
    return {
        "strong_limit_pct": STRONG_LIMIT_PCT,
        "noise": str(NOISE),
        "rows": [row.record() for row in rows],
        "misses": [{"key": pending_key(row), "strong_error_pct": row.fit.strong_error} for row in misses(rows)],
        "not_identified": [{"key": pending_key(row), "vds_v": row.drain, "reason": row.fit.reason}
                           for row in unidentified(rows)],
        "filter_limit_pct": FILTER_LIMIT_PCT,
        "filter_misses": [{"key": key, "worst_error_pct": worst}
                          for key, worst in filter_misses(rows[0].kit if rows else "", rows[0].corner if rows else "",
                                                          studies)],
        "noise_studies": [{"device": figure_name(sweep.size), "temperature_c": sweep.temperature,
                           "outlier_factor": study.noise.outlier_factor,
                           **{f"{label}_{name}_{kind}_pct": getattr(figures, kind)(name)
                              for label, figures in (("filtered", study.filtered), ("unfiltered", study.unfiltered))
                              for name in ("vt0", "n") for kind in ("median", "worst")}}
                          for sweep, study in studies],
    }


def write_reports(folder, kit, corner, sizes, rows, studies, run_name):
    folder = Path(folder) / kit.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{corner.name}.csv").write_text(csv_text(rows))
    (folder / f"{corner.name}.md").write_text(markdown(kit, corner, sizes, rows, studies, run_name))
    (folder / f"{corner.name}.json").write_text(json.dumps(summary(rows, studies), indent=1, default=float) + "\n")
    return folder / f"{corner.name}.md"


def bench_figures(kit, environment):
    """Figure lines for a signoff bench: the strong-inversion error of every VDD sweep of the cells
    in $SIGNOFF_NETLIST, with the corner's models from $SIGNOFF_HEADER at $SIGNOFF_TEMP."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_DIR")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise TransistorError(f"fingerprint bench: {', '.join(missing)} is not set; signoff sets it for a command bench")
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise TransistorError(f"fingerprint bench: {path} is missing")
    corner = kit.corner(environment["SIGNOFF_CORNER"])
    try:
        temperature = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise TransistorError(f"fingerprint bench: SIGNOFF_TEMP is {environment['SIGNOFF_TEMP']!r}, expected degrees C") from None

    # Sweep and fit the devices of every kit cell in the netlist
    try:
        text = netlist.read_text()
    except UnicodeDecodeError:
        raise TransistorError(f"fingerprint bench: SIGNOFF_NETLIST {netlist} is not text") from None
    cells = [cell for cell in kit.cells if f".subckt {cell} ".lower() in text.lower()]
    if not cells:
        raise TransistorError(f"fingerprint bench: {netlist} holds none of the cells of kit {kit.name}")
    found = devices.characterised_devices(kit, {cell: netlist for cell in cells})
    sizes = devices.device_sizes([device for cell in cells for device in found[cell]], kit)
    sweeps = devices.run_sweeps(kit, corner, sizes, temperature, Path(environment["SIGNOFF_DIR"]),
                                model_lines=[f'.include "{header}"'])
    lines = []
    for row in fit_sweeps(kit.name, sweeps):
        if not row.saturated:
            continue
        if row.fit.ok:
            lines.append(f"{row.label}_strong_error_pct = {row.fit.strong_error:.4f}")
        else:
            lines.append(f"* {row.label} is not identified at {temperature:g} C: {row.fit.reason}")
    return lines
