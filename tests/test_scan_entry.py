"""A select entry of the committed cells library against separate runs of `atc scan`."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from attempcontours import characterise, kits, runs, spot, tables

REPOSITORY = Path(__file__).resolve().parent.parent
FIXTURE = REPOSITORY / "tests" / "fixtures" / "cells" / "sky130_fd_sc_hd__sdfxtp_1.extracted.spice"
CELL = "sky130_fd_sc_hd__sdfxtp_1"
LEVELS = ("SCE@D0_SCD1", "SCE@D1_SCD0")
STEP = 0.25e-12
PS = 1e-12


def estimate(library, clock_slew, load):
    """Clock-to-Q estimate of the characterisation: the larger written delay at the clock slew and load."""
    found = []
    for name in ("cell_rise", "cell_fall"):
        table = kits.read_table(library, CELL, "Q", "rising_edge", name)
        found.append(tables.interpolate(tables.Table(table["index_1"], table["index_2"], table["values"]),
                                        clock_slew, load))
    return max(found)


def test_select_setup_entry_passes_at_the_written_skew_and_fails_one_step_below(tmp_path):
    _, entries = spot.load_entries(REPOSITORY / "benches" / "spot.toml")
    entry = next(entry for entry in entries if entry.pin == "SCE" and entry.kind == "setup")
    clock_slew, data_slew, written = spot.committed_value(entry)
    kit = kits.load_kit(entry.kit)
    corner = kit.corner(entry.corner)
    load = float(kits.read_kit_grids(corner.liberty, CELL)["delay"][1][0])
    expected = estimate(REPOSITORY / entry.library, clock_slew, load)
    (tmp_path / "extracted").mkdir()
    shutil.copyfile(FIXTURE, tmp_path / "extracted" / f"{CELL}.spice")
    settings = characterise.Settings()

    # Take each level's reference at two relaxed skews, which must agree within the reference tolerance
    relaxed = written + 8 * expected
    verdicts = {}
    for level in LEVELS:
        skews = [written, written - STEP, relaxed, 2 * relaxed]
        with runs.Run(tmp_path) as run:
            rows = characterise.scan(kit, corner, CELL, entry.kind, entry.edge, clock_slew, data_slew, skews, run,
                                     2, settings, expected, level)
        delays = {skew: delay for skew, _, delay in rows}
        reference = delays[2 * relaxed]
        assert delays[relaxed] == pytest.approx(reference, rel=settings.reference_tolerance)
        limit = (1 + settings.liberty_pushout_pct / 100) * reference
        verdicts[level] = [delays[skew] is not None and delays[skew] <= limit for skew in skews[:2]]
        shown = [f"{delays[skew] / PS:.3f} ps" if delays[skew] is not None else "no capture" for skew in skews[:2]]
        print(f"{level}: reference {reference / PS:.3f} ps, limit {limit / PS:.3f} ps, clock-to-Q {shown[0]} at the "
              f"written {written / PS:.2f} ps and {shown[1]} one step below")

    # Both levels work at the written skew and one of them fails a step below
    assert all(passed for passed, _ in verdicts.values()), verdicts
    assert not all(below for _, below in verdicts.values()), verdicts
