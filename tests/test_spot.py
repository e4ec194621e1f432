"""Spot entries of the committed cells libraries."""

import re
from pathlib import Path

import pytest

from attempcontours import bench, kits, spot
from attempcontours.stimulus import CharacteriseError

REPOSITORY = Path(__file__).resolve().parent.parent
ENTRIES = REPOSITORY / "benches" / "spot.toml"
PS = 1e-12


@pytest.mark.parametrize("committed, fresh, passes", [
    (100 * PS, 101.0 * PS, True), (100 * PS, 101.01 * PS, False), (100 * PS, 98.99 * PS, False),
    (20 * PS, 20.5 * PS, True), (20 * PS, 20.51 * PS, False), (20 * PS, 19.49 * PS, False),
    (-40 * PS, -40.5 * PS, True), (-40 * PS, -40.51 * PS, False)])
def test_agreement_is_the_larger_of_one_percent_and_half_a_picosecond(committed, fresh, passes):
    ok, allowed = spot.agrees(committed, fresh)
    print(f"committed {committed / PS:g} ps, fresh {fresh / PS:g} ps: allowed {allowed / PS:.3f} ps, {ok}")
    assert ok == passes
    assert allowed == pytest.approx(max(0.01 * abs(committed), 0.5 * PS))


@pytest.mark.parametrize("found", [{"SCE@D0_SCD1": 87.75 * PS, "SCE@D1_SCD0": 140.75 * PS},
                                   {"SCE@D1_SCD0": 140.75 * PS, "SCE@D0_SCD1": 87.75 * PS}])
def test_fresh_entry_is_the_larger_level_in_either_order(found):
    value, view = spot.fresh_entry(found)
    print(f"{list(found)}: {view} {value / PS:.2f} ps")
    assert (value, view) == (140.75 * PS, "SCE@D1_SCD0")


def test_spot_entry_without_a_level_fails():
    with pytest.raises(CharacteriseError, match="no stored level"):
        spot.fresh_entry({})
    print("a spot entry without a level fails")


def moved_library(entry, source, target, shift):
    """A copy of a library whose entry lies `shift` away from the committed one."""
    text = source.read_text()
    pin = re.search(rf'pin \("{entry.pin}"\) \{{', text)
    timing = text.index(f"timing_type : {entry.kind}_rising;", pin.end())
    table = text.index(f"{entry.edge}_constraint (", timing)
    values = text.index("values (", table)
    end = text.index(");", values)
    rows = re.findall(r'"([^"]*)"', text[values:end])
    numbers = [[float(word) for word in row.split(",")] for row in rows]
    clock_slew, data_slew, _ = spot.committed_value(entry)
    table = kits.read_table(source, entry.cell, entry.pin, f"{entry.kind}_rising", f"{entry.edge}_constraint")
    row = list(table["index_1"]).index(clock_slew)
    column = list(table["index_2"]).index(data_slew)
    numbers[row][column] += shift / PS / 1e3
    block = text[values:end]
    for row, new in zip(rows, numbers):
        block = block.replace(f'"{row}"', '"' + ", ".join(f"{value:.8g}" for value in new) + '"', 1)
    target.write_text(text[:values] + block + text[end:])
    return target


def test_spot_entries_read_from_the_committed_library():
    settings_bench, entries = spot.load_entries(ENTRIES)
    assert entries and settings_bench.name == "cells"
    for entry in entries:
        clock_slew, data_slew, value = spot.committed_value(entry)
        print(f"{entry.words()}: clock {clock_slew / PS:.1f} ps, data {data_slew / PS:.1f} ps, {value / PS:.3f} ps")


def test_committed_entry_moved_by_two_picoseconds_fails(tmp_path):
    _, entries = spot.load_entries(ENTRIES)
    for entry in entries:
        original = spot.committed_value(entry)[2]
        moved = moved_library(entry, REPOSITORY / entry.library, tmp_path / "moved.lib", 2 * PS)
        shifted = spot.committed_value(type(entry)(**{**vars(entry), "library": str(moved)}))[2]
        print(f"{entry.words()}: committed {original / PS:.3f} ps, moved {shifted / PS:.3f} ps")
        assert shifted == pytest.approx(original + 2 * PS, abs=1e-4 * PS)
        assert spot.agrees(original, original)[0]
        assert not spot.agrees(shifted, original)[0]


def test_slew_off_the_committed_grid_fails():
    _, entries = spot.load_entries(ENTRIES)
    entry = type(entries[0])(**{**vars(entries[0]), "clock_slew_ps": entries[0].clock_slew_ps * 1.01})
    with pytest.raises(CharacteriseError, match="not a grid point"):
        spot.committed_value(entry)
    print("a slew off the committed table's grid fails")


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[entry\\]\\] table|expected a bench"),
    ('bench = "benches/cells.toml"\n[[entry]]\nkit = "nokit"\n', "needs exactly"),
    ('bench = "benches/cells.toml"\n[[entry]\n', "not valid TOML"),
])
def test_garbled_entry_file_fails(tmp_path, text, message):
    path = tmp_path / "spot.toml"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        spot.load_entries(path)
    print(f"entry file {text[:30]!r} fails")


def test_missing_entry_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="does not exist"):
        spot.load_entries(tmp_path / "none.toml")
    print("a missing entry file fails")
