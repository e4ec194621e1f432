"""Own-check rows of the constraint tables."""

from types import SimpleNamespace

import pytest

from attempcontours import constraints
from attempcontours.characterise import Settings
from attempcontours.constraints import ConstraintSearch
from attempcontours.stimulus import CharacteriseError

PS = 1e-12
CLOCK_SLEWS = (10 * PS, 110 * PS)
DATA_SLEWS = (20 * PS, 220 * PS)
BASES = {("setup", "rise"): 80 * PS, ("setup", "fall"): 60 * PS, ("hold", "rise"): 80 * PS,
         ("hold", "fall"): 80 * PS}

# Three check points of the 2 by 2 grid
CENTRE = (60 * PS, 120 * PS)
CLOCK_EDGE = (60 * PS, 20 * PS)
DATA_EDGE = (10 * PS, 120 * PS)


def plane(arc, clock_slew, data_slew):
    """Skews that bilinear interpolation reproduces exactly between the grid points."""
    return BASES[arc] + 0.1 * clock_slew + 0.2 * data_slew


def point(key):
    return round(key[2] / PS, 6) * PS, round(key[3] / PS, 6) * PS


class TableSearch(ConstraintSearch):
    """Constraint tables whose searches and bound checks are given: grid entries lie on `plane`,
    a check point has the verdict of `verdicts` (inside where not given), and a point measured
    outside the bound lies `offsets` away from the table."""

    def __init__(self, verdicts, offsets, drop=()):
        self.bench = SimpleNamespace(settings=Settings(max_refinements=0), spec=SimpleNamespace(name="synthetic_dff"))
        self.log = print
        self.probes = {}
        self.refinements = {}
        self.checks = []
        self.misses = []
        self.verdicts = verdicts
        self.offsets = offsets
        self.drop = set(drop)
        self.parts = []

    def constraint_points(self, entries, pushout_pct, seeds=None, part="grid"):
        self.parts.append((part, sorted(entries)))
        found = {}
        for key in entries:
            arc, spot = key[:2], point(key)
            if part == "missed_points":
                if (arc, spot) in self.drop:
                    continue
                found[key] = plane(arc, *key[2:]) + self.offsets[(arc, spot)]
            else:
                found[key] = plane(arc, *key[2:])
        return found

    def bound_checks(self, centres, pushout_pct):
        return {key: self.verdicts.get((key[:2], point(key)), "inside") for key in centres}


VERDICTS = {
    # Two misses, the later one worse
    (("setup", "rise"), CLOCK_EDGE): "table optimistic",
    (("setup", "rise"), DATA_EDGE): "table pessimistic",
    # Two misses, the earlier one worse
    (("setup", "fall"), CLOCK_EDGE): "table pessimistic",
    (("setup", "fall"), DATA_EDGE): "table optimistic",
    # One just inside and one just past the bound of 5% of the simulated value
    (("hold", "rise"), CENTRE): "table optimistic",
    (("hold", "fall"), CENTRE): "table optimistic",
}
OFFSETS = {
    (("setup", "rise"), CLOCK_EDGE): 3 * PS,
    (("setup", "rise"), DATA_EDGE): -8 * PS,
    (("setup", "fall"), CLOCK_EDGE): -8 * PS,
    (("setup", "fall"), DATA_EDGE): 3 * PS,
    (("hold", "rise"), CENTRE): 104.8 * PS - 110 * PS,
    (("hold", "fall"), CENTRE): 104.7 * PS - 110 * PS,
}


def traced(verdicts=VERDICTS, offsets=OFFSETS, drop=()):
    searches = TableSearch(verdicts, offsets, drop)
    built = searches.constraint_tables((CLOCK_SLEWS, DATA_SLEWS))
    return searches, built


def test_rows_carry_the_point_the_table_the_simulation_and_the_bound():
    searches, built = traced()
    assert sorted(built) == sorted(constraints.ARCS)
    assert len(searches.checks) == 4 * 5
    settings = Settings()
    for row in searches.checks:
        arc = tuple(row["arc"].split())
        spot = (round(row["clock_slew"] / PS, 6) * PS, round(row["data_slew"] / PS, 6) * PS)
        table = plane(arc, row["clock_slew"], row["data_slew"])
        error = "not measured" if row["error"] is None else f"{row['error'] / PS:.3f} ps"
        print(f"{row['arc']} {row['point']} at clock {row['clock_slew'] / PS:g} ps, data "
              f"{row['data_slew'] / PS:g} ps: table {row['table'] / PS:.3f} ps, {row['verdict']}, error {error}, "
              f"allowed {row['allowed'] / PS:.3f} ps, {'pass' if row['passed'] else 'FAIL'}")
        assert row["table"] == pytest.approx(table, abs=1e-18)
        assert row["verdict"] == VERDICTS.get((arc, spot), "inside")
        assert row["gates"] is True
        if (arc, spot) in OFFSETS:
            simulated = table + OFFSETS[(arc, spot)]
            allowed = max(settings.bound_pct / 100 * abs(simulated), settings.bound_abs)
            assert row["simulated"] == pytest.approx(simulated, abs=1e-18)
            assert row["error"] == pytest.approx(abs(OFFSETS[(arc, spot)]), abs=1e-18)
            assert row["allowed"] == pytest.approx(allowed, abs=1e-18)
            assert row["passed"] == (abs(OFFSETS[(arc, spot)]) <= allowed)
        else:
            share = settings.bound_pct / 100
            allowed = max(settings.bound_abs, share * abs(table) / (1 + share))
            assert "simulated" not in row and row["error"] is None and row["passed"] is True
            assert row["allowed"] == pytest.approx(allowed, abs=1e-18)

    # Check the points and order of one arc's rows
    rows = [row for row in searches.checks if row["arc"] == "setup rise"]
    assert [row["point"] for row in rows] == ["centre", "clock edge", "clock edge", "data edge", "data edge"]
    slews = [slew for row in rows for slew in (row["clock_slew"], row["data_slew"])]
    expected = [*CENTRE, *CLOCK_EDGE, 60 * PS, 220 * PS, *DATA_EDGE, 110 * PS, 120 * PS]
    assert slews == pytest.approx(expected, abs=1e-18)

    # Only the points outside the bound are searched again
    part, entries = searches.parts[-1]
    assert part == "missed_points" and len(entries) == len(OFFSETS)


def test_hold_rows_just_inside_and_just_past_the_bound():
    searches, _ = traced()
    rows = {row["arc"]: row for row in searches.checks if row["point"] == "centre"}
    inside, past = rows["hold rise"], rows["hold fall"]
    print(f"table 110 ps against 104.8 ps: allowed {inside['allowed'] / PS:.3f} ps; against 104.7 ps: allowed "
          f"{past['allowed'] / PS:.3f} ps")
    assert inside["error"] == pytest.approx(5.2 * PS) and inside["allowed"] == pytest.approx(5.24 * PS)
    assert inside["passed"]
    assert past["error"] == pytest.approx(5.3 * PS) and past["allowed"] == pytest.approx(5.235 * PS)
    assert not past["passed"]


def test_each_arc_lists_its_worst_row_in_both_orders():
    searches, _ = traced()
    misses = {arc: (error, allowed) for arc, error, allowed in searches.misses}
    print({" ".join(arc): f"{error / PS:.2f} ps of {allowed / PS:.3f} ps" for arc, (error, allowed) in misses.items()})
    assert list(misses) == [("setup", "rise"), ("setup", "fall"), ("hold", "fall")]
    assert misses[("setup", "rise")][0] == pytest.approx(8 * PS)
    assert misses[("setup", "fall")][0] == pytest.approx(8 * PS)
    assert misses[("setup", "rise")][1] == pytest.approx(0.05 * (plane(("setup", "rise"), *DATA_EDGE) - 8 * PS))
    assert misses[("setup", "fall")][1] == pytest.approx(0.05 * (plane(("setup", "fall"), *CLOCK_EDGE) - 8 * PS))
    assert misses[("hold", "fall")] == pytest.approx((5.3 * PS, 5.235 * PS))


def test_missing_verdict_fails():
    class Silent(TableSearch):
        def bound_checks(self, centres, pushout_pct):
            found = super().bound_checks(centres, pushout_pct)
            found.pop(next(iter(found)))
            return found

    searches = Silent(VERDICTS, OFFSETS)
    with pytest.raises(CharacteriseError, match="no verdict"):
        searches.constraint_tables((CLOCK_SLEWS, DATA_SLEWS))
    print("a check point without a verdict stops the tables")


def test_point_outside_the_bound_without_a_measured_value_fails():
    with pytest.raises(CharacteriseError, match=r"synthetic_dff: the own check of setup rise, data edge .* outside the bound and was not "
                                                r"measured"):
        traced(drop={(("setup", "rise"), DATA_EDGE)})
    print("a point outside the bound whose search gives no value stops the tables")
