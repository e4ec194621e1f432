"""Shifts, flags and reports of a comparison."""

import csv
import io
import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class FlagLimits:
    """Flag limits of a comparison bench, with the method guide's defaults."""

    contour_ps: float = 2.0
    contour_pct: float = 2.0
    liberty_ps: float = 2.0
    liberty_pct: float = 2.0
    vt0_mv: float = 2.0
    n_pct: float = 1.0


# Least and greatest value of each flag limit
FLAG_RANGES = {"contour_ps": (0.01, 100.0), "contour_pct": (0.01, 100.0), "liberty_ps": (0.01, 100.0),
               "liberty_pct": (0.01, 100.0), "vt0_mv": (0.01, 100.0), "n_pct": (0.01, 100.0)}


def point_limit(setup, hold, flags):
    """Limit of a contour point: the larger of the absolute limit and a share of the smaller
    magnitude of its baseline setup and hold times."""
    return max(flags.contour_ps * 1e-12, flags.contour_pct / 100 * min(abs(setup), abs(hold)))


def entry_limit(baseline, flags):
    """Limit of a table entry: the larger of the absolute limit and a share of the baseline entry."""
    return max(flags.liberty_ps * 1e-12, flags.liberty_pct / 100 * abs(baseline))


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise CompareError(f"{what} is {value!r}, expected a finite number")
    return float(value)


# Contours

def contour_rows(cell, edge, baseline, candidate, flags):
    """One row for each ray of the candidate, paired with the baseline's point on the same ray. The
    shift is the baseline's ray length less the candidate's, so it is positive where the candidate
    needs larger skews."""
    rows = []
    for ray in candidate.rays:
        if ray.name not in baseline.points:
            raise CompareError(f"{cell} D {edge}: the baseline has no point on ray {ray.name}")
        if ray.name not in candidate.points:
            raise CompareError(f"{cell} D {edge}: the candidate has no point on ray {ray.name}")
        base, found = baseline.points[ray.name], candidate.points[ray.name]
        where = f"{cell} D {edge} ray {ray.name}"
        base_length = finite(base.length, f"{where}: the baseline length")
        length = finite(found.length, f"{where}: the candidate length")
        limit = point_limit(finite(base.setup, f"{where}: the baseline setup"),
                            finite(base.hold, f"{where}: the baseline hold"), flags)
        shift = base_length - length
        rows.append({"cell": cell, "edge": edge, "ray": ray.name, "baseline_setup": base.setup,
                     "baseline_hold": base.hold, "candidate_setup": found.setup, "candidate_hold": found.hold,
                     "baseline_clock_to_q": base.clock_to_q, "candidate_clock_to_q": found.clock_to_q,
                     "shift": shift, "limit": limit, "ratio": abs(shift) / limit})
    return rows


def contour_flag(rows):
    """Flag of one contour: the median over its points of abs(shift) over limit is 1 or more."""
    if not rows:
        raise CompareError("a contour with no compared points cannot be judged")
    ratios = [row["ratio"] for row in rows]
    if any(not math.isfinite(ratio) for ratio in ratios):
        raise CompareError(f"{rows[0]['cell']} D {rows[0]['edge']}: a shift over its limit is not a number")
    median = float(np.median(ratios))
    shifts = [row["shift"] for row in rows]
    largest = max(shifts, key=abs)
    # Give each asymptote its own shift, since the two sides of a contour can move opposite ways (R-CMP2)
    by_ray = {row["ray"]: row for row in rows}
    setup = by_ray.get("setup_axis")
    hold = by_ray.get("hold_axis")
    setup_shift = setup["candidate_setup"] - setup["baseline_setup"] if setup else None
    hold_shift = hold["candidate_hold"] - hold["baseline_hold"] if hold else None
    window = setup_shift + hold_shift if setup and hold else None
    return {"cell": rows[0]["cell"], "edge": rows[0]["edge"], "points": len(rows), "median_ratio": median,
            "median_shift": float(np.median(shifts)), "largest_shift": largest, "setup_asymptote_shift": setup_shift,
            "hold_asymptote_shift": hold_shift, "window_shift": window, "flagged": median >= 1.0}


# Tables

def entry_rows(cell, arc, baseline, candidate, flags):
    """One row for each entry of an arc; `baseline` and `candidate` map (clock slew, data slew) to
    the constraint. The shift is the candidate's entry less the baseline's."""
    rows = []
    for point in sorted(baseline):
        if point not in candidate:
            raise CompareError(f"{cell} {arc[0]} {arc[1]}: the candidate has no entry at clock "
                               f"{point[0] * 1e12:.1f} ps, data {point[1] * 1e12:.1f} ps")
        where = f"{cell} {arc[0]} {arc[1]} at clock {point[0] * 1e12:.1f} ps, data {point[1] * 1e12:.1f} ps"
        base = finite(baseline[point], f"{where}: the baseline entry")
        value = finite(candidate[point], f"{where}: the candidate entry")
        limit = entry_limit(base, flags)
        shift = value - base
        rows.append({"cell": cell, "kind": arc[0], "edge": arc[1], "clock_slew": point[0], "data_slew": point[1],
                     "baseline": base, "candidate": value, "shift": shift, "limit": limit,
                     "flagged": abs(shift) > limit})
    extra = set(candidate) - set(baseline)
    if extra:
        raise CompareError(f"{cell} {arc[0]} {arc[1]}: the candidate has {len(extra)} entries the baseline lacks")
    return rows


# Fingerprints

@dataclass(frozen=True)
class Print:
    """Fit of one sweep: identified when no parameter ended on a bound, fingerprinted when the
    device also meets the strong-inversion figure at that temperature."""

    vt0: float
    n: float
    ispec: float
    identified: bool
    fingerprinted: bool
    reason: str = ""


def fingerprint_row(device, label, sweep, temperatures, baseline, candidate, flags):
    """Shift of one paired sweep. The shift is given wherever both fits are identified, also where
    the strong-inversion figure is missed (finding R-F2), and is flagged past its limits. A sweep
    fingerprinted in one run only is flagged too, because the change took the device out of (or
    into) the model's reach."""
    row = {"device": device, "label": label, "sweep": sweep, "baseline_temperature": temperatures[0],
           "candidate_temperature": temperatures[1], "baseline_vt0": baseline.vt0, "candidate_vt0": candidate.vt0,
           "baseline_n": baseline.n, "candidate_n": candidate.n, "baseline_ispec": baseline.ispec,
           "candidate_ispec": candidate.ispec, "dvt0": math.nan, "dn": math.nan, "dn_pct": math.nan,
           "dispec_pct": math.nan, "shifted": False, "flagged": False}
    if baseline.identified and candidate.identified:
        where = f"{label} {sweep} sweep at {temperatures[0]:g} C"
        for name in ("vt0", "n", "ispec"):
            finite(getattr(baseline, name), f"{where}: the baseline {name}")
            finite(getattr(candidate, name), f"{where}: the candidate {name}")
        row["dvt0"] = candidate.vt0 - baseline.vt0
        row["dn"] = candidate.n - baseline.n
        row["dn_pct"] = row["dn"] / baseline.n * 100
        row["dispec_pct"] = (candidate.ispec / baseline.ispec - 1) * 100
        row["shifted"] = abs(row["dvt0"]) >= flags.vt0_mv * 1e-3 or abs(row["dn_pct"]) >= flags.n_pct
    if baseline.fingerprinted and candidate.fingerprinted:
        row["state"] = "both"
    elif baseline.fingerprinted or candidate.fingerprinted:
        row["state"] = "baseline only" if baseline.fingerprinted else "candidate only"
    else:
        row["state"] = "neither"
    row["flagged"] = row["shifted"] or row["state"] in ("baseline only", "candidate only")
    row["note"] = "; ".join(f"{run}: {found.reason}" for run, found in (("baseline", baseline),
                                                                      ("candidate", candidate)) if found.reason)
    return row


def bin_flags(rows):
    """Flag of each model bin: any of its rows flagged."""
    found = {}
    for row in rows:
        entry = found.setdefault(row["label"], {"device": row["device"], "label": row["label"], "rows": 0,
                                                "flagged_rows": 0, "flagged": False})
        entry["rows"] += 1
        if row["flagged"]:
            entry["flagged_rows"] += 1
            entry["flagged"] = True
    return list(found.values())


# Noise floor

def noise_floor(contours, entries, prints):
    """Largest abs(shift) of each kind, and the median over the contour points."""
    compared = [row for row in prints if math.isfinite(row["dvt0"])]
    if not contours and not entries and not compared:
        raise CompareError("no shift was compared, so there is no noise floor")
    figure = {}
    if contours:
        shifts = [abs(row["shift"]) for row in contours]
        figure["contour_largest_ps"] = max(shifts) * 1e12
        figure["contour_median_ps"] = float(np.median(shifts)) * 1e12
        figure["contour_largest_ratio"] = max(row["ratio"] for row in contours)
    if entries:
        figure["entry_largest_ps"] = max(abs(row["shift"]) for row in entries) * 1e12
    if compared:
        figure["vt0_largest_mv"] = max(abs(row["dvt0"]) for row in compared) * 1e3
        figure["n_largest_pct"] = max(abs(row["dn_pct"]) for row in compared)
    return figure


# Verdict

def flagged_kinds(summary):
    """Names of the result kinds with a flag, in a fixed order."""
    kinds = []
    if any(flag["flagged"] for flag in summary["contour_flags"]):
        kinds.append("contour")
    if any(flag["flagged"] for flag in summary["bin_flags"]):
        kinds.append("fingerprint")
    if any(row["flagged"] for row in summary["entries"]):
        kinds.append("liberty")
    return kinds


def flag_lines(summary):
    lines = []
    for flag in summary["contour_flags"]:
        if flag["flagged"]:
            lines.append(f"contour {flag['kit']}/{flag['corner']}/{flag['cell']} D {flag['edge']}: median shift over "
                         f"limit {flag['median_ratio']:.2f}, median shift {flag['median_shift'] * 1e12:+.2f} ps")
    for flag in summary["bin_flags"]:
        if flag["flagged"]:
            lines.append(f"fingerprint {flag['kit']}/{flag['corner']}/{flag['label']}: {flag['flagged_rows']} of "
                         f"{flag['rows']} sweeps flagged")
    for row in summary["entries"]:
        if row["flagged"]:
            lines.append(f"liberty {row['kit']}/{row['corner']}/{row['cell']} {row['kind']} {row['edge']} at clock "
                         f"{row['clock_slew'] * 1e12:.1f} ps, data {row['data_slew'] * 1e12:.1f} ps: "
                         f"{row['shift'] * 1e12:+.2f} ps against {row['limit'] * 1e12:.2f} ps")
    return lines


# Files

CONTOUR_COLUMNS = ("kit", "corner", "extrapolated", "cell", "edge", "ray", "baseline_setup_ps", "baseline_hold_ps",
                   "candidate_setup_ps", "candidate_hold_ps", "baseline_clock_to_q_ps", "candidate_clock_to_q_ps",
                   "shift_ps", "limit_ps", "ratio")
ENTRY_COLUMNS = ("kit", "corner", "extrapolated", "cell", "kind", "edge", "clock_slew_ps", "data_slew_ps",
                 "baseline_ps", "candidate_ps", "shift_ps", "limit_ps", "flagged")
PRINT_COLUMNS = ("kit", "corner", "extrapolated", "device", "label", "sweep", "baseline_temperature_c",
                 "candidate_temperature_c", "baseline_vt0_v", "candidate_vt0_v", "dvt0_mv", "baseline_n",
                 "candidate_n", "dn", "dn_pct", "baseline_ispec_a", "candidate_ispec_a", "dispec_pct", "state",
                 "flagged", "note")


def text(value, form):
    return format(value, form) if isinstance(value, (int, float)) and math.isfinite(value) else ""


def yes(value):
    return "yes" if value else "no"


def csv_text(columns, records):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(records)
    return buffer.getvalue()


def contour_csv(rows):
    return csv_text(CONTOUR_COLUMNS, (
        [row["kit"], row["corner"], yes(row["extrapolated"]), row["cell"], row["edge"], row["ray"],
         *(text(row[key] * 1e12, ".4f") for key in ("baseline_setup", "baseline_hold", "candidate_setup",
                                                   "candidate_hold", "baseline_clock_to_q", "candidate_clock_to_q",
                                                   "shift", "limit")),
         text(row["ratio"], ".4f")] for row in rows))


def entry_csv(rows):
    return csv_text(ENTRY_COLUMNS, (
        [row["kit"], row["corner"], yes(row["extrapolated"]), row["cell"], row["kind"], row["edge"],
         *(text(row[key] * 1e12, ".4f") for key in ("clock_slew", "data_slew", "baseline", "candidate", "shift",
                                                   "limit")),
         yes(row["flagged"])] for row in rows))


def print_csv(rows):
    return csv_text(PRINT_COLUMNS, (
        [row["kit"], row["corner"], yes(row["extrapolated"]), row["device"], row["label"], row["sweep"],
         f"{row['baseline_temperature']:g}", f"{row['candidate_temperature']:g}",
         text(row["baseline_vt0"], ".5f"), text(row["candidate_vt0"], ".5f"), text(row["dvt0"] * 1e3, ".3f"),
         text(row["baseline_n"], ".5f"), text(row["candidate_n"], ".5f"), text(row["dn"], ".5f"),
         text(row["dn_pct"], ".3f"), text(row["baseline_ispec"], ".5e"), text(row["candidate_ispec"], ".5e"),
         text(row["dispec_pct"], ".3f"), row["state"], yes(row["flagged"]), row["note"]] for row in rows))


def draw_histogram(rows, flag, path):
    """Histogram of the signed contour shifts of one cell and data edge, with the median limit."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    shifts = np.array([row["shift"] for row in rows]) * 1e12
    limit = float(np.median([row["limit"] for row in rows])) * 1e12
    reach = max(float(np.max(np.abs(shifts))), limit) * 1.2
    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.hist(shifts, bins=np.linspace(-reach, reach, 25), color="tab:blue", edgecolor="black")
    for side in (-limit, limit):
        axes.axvline(side, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("shift along the ray (ps), positive: the candidate needs larger skews")
    axes.set_ylabel("contour points")
    verdict = "flagged" if flag["flagged"] else "not flagged"
    axes.set_title(f"{flag['cell']} D {flag['edge']} at {flag['corner']}\nmedian abs(shift) over limit "
                   f"{flag['median_ratio']:.2f}: {verdict} (dashed: median limit {limit:.2f} ps)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def markdown(summary):
    """The report of a comparison."""
    flags = summary["flags"]
    lines = [f"# Comparison {summary['name']}", "",
             f"Run {summary['run_id']}. Baseline: the published run {summary['baseline_run']} in "
             f"`{summary['baseline']}`. Candidate: {summary['change']}.", ""]
    kinds = flagged_kinds(summary)
    lines += [f"Verdict: {'flagged ' + ', '.join(kinds) if kinds else 'nothing flagged'}.", ""]
    if summary["extrapolated"]:
        lines += ["The candidate corner lies outside -40 to 125 C, so every row below is marked extrapolated and "
                  "no table is compared with the kit's.", ""]
    lines += ["## Criterion and flag limits", "",
              f"Contour points are found at a clock-to-Q push-out of {summary['settings']['pushout_pct']:g}% over "
              f"the reference with both skews relaxed, table entries at "
              f"{summary['settings']['liberty_pushout_pct']:g}%."
              f" The shift of a contour point is the baseline's ray length less the candidate's, so it is positive "
              f"where the candidate needs larger skews. A table entry's shift is the candidate's entry less the "
              f"baseline's.", "",
              "| Result | Flag when |", "|---|---|",
              f"| contour | the median over its points of abs(shift) over the point's limit is 1 or more; the limit is "
              f"the larger of {flags['contour_ps']:g} ps and {flags['contour_pct']:g}% of the smaller magnitude of the "
              f"baseline point's setup and hold |",
              f"| table entry | abs(shift) is more than the larger of {flags['liberty_ps']:g} ps and "
              f"{flags['liberty_pct']:g}% of the baseline entry |",
              f"| fingerprint bin | abs(dVT0) is at least {flags['vt0_mv']:g} mV or abs(dn)/n at least "
              f"{flags['n_pct']:g}% in any of its sweeps whose fits are identified in both runs, or a sweep is "
              f"fingerprinted in one run only |", "",
              "Bench settings of the baseline, which the candidate shares but for its change: "
              + ", ".join(f"{key} = {value}" for key, value in summary["settings"].items()) + ".", ""]
    if summary.get("noise_floor"):
        floor = summary["noise_floor"]
        lines += ["## Numerical noise floor", "",
                  "The change is a simulator option, so its shifts are the bench's numerical noise. Contour points "
                  "and table entries lie on the 0.25 ps search lattice (a contour point's step is halved near the "
                  "limit), so a shift below a lattice step prints as 0 or one step.", "",
                  "| Figure | Value |", "|---|---|"]
        names = {"contour_largest_ps": "largest abs(shift) of a contour point, ps",
                 "contour_median_ps": "median abs(shift) of the contour points, ps",
                 "contour_largest_ratio": "largest abs(shift) over limit of a contour point",
                 "entry_largest_ps": "largest abs(shift) of a table entry, ps",
                 "vt0_largest_mv": "largest abs(dVT0), mV", "n_largest_pct": "largest abs(dn)/n, %"}
        for key, value in floor.items():
            lines.append(f"| {names[key]} | {value:.4f} |")
        lines.append("")

    lines += ["## Second runs", "",
              "Each candidate is checked by runs from time zero: the knee of each compared data edge at a 1 ps "
              "step must lie within 0.5% of the candidate's own limit, and one setup entry must pass at its value "
              "and fail one entry flag limit short of it.", "",
              "| Cell | check | value | limit | verdict |", "|---|---|---|---|---|"]
    for row in summary["checks"]:
        lines.append(f"| {row['cell']} | {row['check']} | {row['value']:.3f} {row['unit']} | {row['limit']:.3f} "
                     f"{row['unit']} | {'pass' if row['passed'] else 'FAIL'} |")
    lines += [""]

    if not summary["own_check"]:
        lines += ["## Own check of the candidate's tables", "",
                  "Every compared table holds a single entry, so nothing is interpolated and there is no point "
                  "between grid points to check.", ""]
    else:
        lines += ["## Own check of the candidate's tables", "",
                  "The candidate's tables are checked at every grid-cell centre and edge middle, without refinement. "
                  "An arc that misses is left out of the candidate's library and stops the comparison.", "",
                  "| Cell | arc | D | point | clock ps | data ps | table ps | simulated ps | error ps | allowed ps | "
                  "verdict |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in summary["own_check"]:
            measured = row["simulated"] is not None
            lines.append(f"| {row['cell']} | {row['kind']} | {row['edge']} | {row['point']} | "
                         f"{row['clock_slew'] * 1e12:.1f} | {row['data_slew'] * 1e12:.1f} | "
                         f"{row['table'] * 1e12:.3f} | "
                         f"{text(row['simulated'] * 1e12, '.3f') if measured else '-'} | "
                         f"{text(row['error'] * 1e12, '.3f') if measured else '-'} | "
                         f"{text(row['allowed'] * 1e12, '.3f') if measured else '-'} | "
                         f"{row['verdict'] if row['passed'] else 'FAIL'} |")
        lines.append("")

    def signed(value):
        return f"{value * 1e12:+.3f}" if value is not None else "-"

    lines += ["## Contours", "",
              "The setup asymptote shift is the candidate's setup less the baseline's on the setup axis ray, the hold "
              "asymptote shift the same for the hold on the hold axis ray, and their sum is the change of the "
              "setup-hold window's width.", "",
              "| Kit | Corner | Cell | D arrives | points | median shift ps | largest shift ps | "
              "setup asymptote ps | hold asymptote ps | window ps | median abs(shift)/limit | flagged | extrapolated |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for flag in summary["contour_flags"]:
        lines.append(f"| {flag['kit']} | {flag['corner']} | {flag['cell']} | {flag['edge']} | {flag['points']} | "
                     f"{flag['median_shift'] * 1e12:+.3f} | {flag['largest_shift'] * 1e12:+.3f} | "
                     f"{signed(flag['setup_asymptote_shift'])} | {signed(flag['hold_asymptote_shift'])} | "
                     f"{signed(flag['window_shift'])} | "
                     f"{flag['median_ratio']:.3f} | {yes(flag['flagged'])} | {yes(flag['extrapolated'])} |")
    lines += ["", "| Cell | D arrives | ray | baseline setup ps | baseline hold ps | shift ps | limit ps | "
                  "abs(shift)/limit | extrapolated |", "|---|---|---|---|---|---|---|---|---|"]
    for row in summary["contours"]:
        lines.append(f"| {row['cell']} | {row['edge']} | {row['ray']} | {row['baseline_setup'] * 1e12:.3f} | "
                     f"{row['baseline_hold'] * 1e12:.3f} | {row['shift'] * 1e12:+.3f} | {row['limit'] * 1e12:.3f} | "
                     f"{row['ratio']:.3f} | {yes(row['extrapolated'])} |")
    for picture in summary["histograms"]:
        lines += ["", f"![contour shifts]({picture})"]

    lines += ["", "## Setup and hold tables", "",
              "Both runs' entries are written as Liberty beside this report "
              f"({', '.join('`' + name + '`' for name in summary['libraries'])}).", "",
              "| Cell | arc | D | clock ps | data ps | baseline ps | candidate ps | shift ps | limit ps | flagged | "
              "extrapolated |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in summary["entries"]:
        lines.append(f"| {row['cell']} | {row['kind']} | {row['edge']} | {row['clock_slew'] * 1e12:.1f} | "
                     f"{row['data_slew'] * 1e12:.1f} | {row['baseline'] * 1e12:.3f} | {row['candidate'] * 1e12:.3f} | "
                     f"{row['shift'] * 1e12:+.3f} | {row['limit'] * 1e12:.3f} | {yes(row['flagged'])} | "
                     f"{yes(row['extrapolated'])} |")

    lines += ["", "## Fingerprints", "",
              "Both runs' sweeps were run in this comparison and each pair was fitted from the larger of the two "
              "runs' cut levels. A shift is given wherever both fits are identified, also where a run misses the "
              "strong-inversion figure and so has no fingerprint (the fingerprinted column).", "",
              "| Bin | sweep | T C | baseline VT0 V | dVT0 mV | baseline n | dn % | dIspec % | fingerprinted | "
              "flagged | extrapolated |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in summary["prints"]:
        temperature = (f"{row['baseline_temperature']:g}" if row["baseline_temperature"] == row["candidate_temperature"]
                       else f"{row['baseline_temperature']:g} / {row['candidate_temperature']:g}")
        lines.append(f"| {row['label']} | {row['sweep']} | {temperature} | {text(row['baseline_vt0'], '.4f') or '-'} | "
                     f"{text(row['dvt0'] * 1e3, '+.2f') or '-'} | {text(row['baseline_n'], '.4f') or '-'} | "
                     f"{text(row['dn_pct'], '+.3f') or '-'} | {text(row['dispec_pct'], '+.2f') or '-'} | "
                     f"{row['state']} | {yes(row['flagged'])} | {yes(row['extrapolated'])} |")
    if summary.get("filter_figures"):
        lines += ["", "The candidate sweeps a temperature that the baseline does not, so the thesis's filter figure "
                  f"was recomputed there on seeded noise ({summary['filter_noise']}), worst over the seeds, against "
                  f"{summary['filter_limit_pct']:g}%:", "",
                  "| Bin | T C | VT0 worst % | n worst % | within the figure |", "|---|---|---|---|---|"]
        for figure in summary["filter_figures"]:
            lines.append(f"| {figure['label']} | {figure['temperature']:g} | {figure['vt0_worst_pct']:.3f} | "
                         f"{figure['n_worst_pct']:.3f} | {yes(figure['passed'])} |")
    if summary.get("unpaired"):
        lines += ["", "Sweeps without a partner: " + "; ".join(summary["unpaired"]) + "."]
    lines += ["", "| Bin | sweeps | flagged sweeps | flagged |", "|---|---|---|---|"]
    for flag in summary["bin_flags"]:
        lines.append(f"| {flag['label']} | {flag['rows']} | {flag['flagged_rows']} | {yes(flag['flagged'])} |")

    lines += ["", "## Cost", "", f"{summary['cost']['transients']} candidate transients, "
              f"{summary['cost']['worker_seconds']:.1f} worker seconds, {summary['cost']['sweeps']} device sweeps.", ""]
    return "\n".join(lines) + "\n"


def write_report(folder, summary):
    """report.md, the CSV files, the histograms and summary.json of one comparison."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pictures = []
    for flag in summary["contour_flags"]:
        rows = [row for row in summary["contours"] if (row["kit"], row["corner"], row["cell"], row["edge"]) ==
                (flag["kit"], flag["corner"], flag["cell"], flag["edge"])]
        name = f"{flag['cell']}__{flag['edge']}.png"
        draw_histogram(rows, flag, folder / name)
        pictures.append(name)
    summary = dict(summary, histograms=pictures)
    (folder / "contour_shifts.csv").write_text(contour_csv(summary["contours"]))
    (folder / "table_shifts.csv").write_text(entry_csv(summary["entries"]))
    (folder / "fingerprint_shifts.csv").write_text(print_csv(summary["prints"]))
    (folder / "report.md").write_text(markdown(summary))
    (folder / "summary.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    return folder / "report.md"


def read_summary(path):
    """A written summary, refused unless it holds the flags of every kind."""
    path = Path(path)
    try:
        summary = json.loads(path.read_text())
    except OSError as problem:
        raise CompareError(f"comparison summary {path} cannot be read ({problem.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise CompareError(f"comparison summary {path} is not JSON ({problem})") from None
    for key in ("contour_flags", "bin_flags", "entries", "contours", "prints"):
        if not isinstance(summary, dict) or not isinstance(summary.get(key), list):
            raise CompareError(f"comparison summary {path} has no {key}")
    return summary


def limits_record(flags):
    return asdict(flags)
