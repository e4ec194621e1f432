"""Select arcs built from their stored levels."""

from types import SimpleNamespace

import numpy as np
import pytest

from attempcontours import contour, measure
from attempcontours.characterise import Settings
from attempcontours.constraints import ConstraintSearch, TableBuilder, merged_verdict
from attempcontours.stimulus import CharacteriseError

PS = 1e-12
GRID = ((10 * PS, 110 * PS), (20 * PS, 220 * PS))


@pytest.mark.parametrize("verdicts, merged", [
    (["inside", "table pessimistic"], "inside"), (["table pessimistic", "inside"], "inside"),
    (["inside", "table optimistic"], "table optimistic"), (["table optimistic", "inside"], "table optimistic"),
    (["table pessimistic", "table pessimistic"], "table pessimistic")])
def test_merged_verdict_follows_the_largest_member(verdicts, merged):
    assert merged_verdict(verdicts) == merged
    print(f"{verdicts} -> {merged}")


@pytest.mark.parametrize("verdicts", [[], ["unknown"]])
def test_merged_verdict_without_a_known_verdict_fails(verdicts):
    with pytest.raises(CharacteriseError):
        merged_verdict(verdicts)
    print(f"{verdicts} has no merged verdict")


class Level(ConstraintSearch):
    """A stored level whose entries lie on a plane and whose check points are all inside."""

    def __init__(self, base, slope):
        self.bench = SimpleNamespace(settings=Settings(max_refinements=0), spec=SimpleNamespace(name="synthetic_sdff"))
        self.log = print
        self.probes = {}
        self.base, self.slope = base, slope
        self.asked = []

    def value(self, key):
        return self.base + self.slope * key[2]

    def constraint_points(self, entries, pushout_pct, seeds=None, part="grid"):
        self.asked += entries
        return {key: self.value(key) for key in entries}

    def bound_checks(self, centres, pushout_pct):
        return {key: "inside" for key in centres}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_select_table_takes_the_larger_level_at_every_grid_point(order):
    # One level is larger at the small clock slew, the other at the large one
    levels = [Level(100 * PS, 0.0), Level(90 * PS, 0.2)]
    levels = [levels[index] for index in order]
    arc = ("SCE", "setup", "rise")
    builder = TableBuilder({arc: [(level, ("setup", "rise")) for level in levels]}, {arc: GRID})
    built = builder.build()[arc]
    expected = np.array([[100 * PS, 100 * PS], [112 * PS, 112 * PS]])
    print(f"order {order}: {built.values / PS}")
    assert np.allclose(built.values, expected, rtol=0, atol=1e-6 * PS)
    assert all(len(level.asked) == 4 for level in levels)
    assert {row["arc"] for row in builder.checks} == {"SCE setup rise"} and not builder.misses


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_negative_hold_entries_take_the_larger_signed_level(order):
    # The larger of -80 ps and -30 ps is -30 ps, whose magnitude is the smaller
    levels = [Level(-80 * PS, 0.0), Level(-30 * PS, 0.0)]
    levels = [levels[index] for index in order]
    arc = ("SCE", "hold", "rise")
    built = TableBuilder({arc: [(level, ("hold", "rise")) for level in levels]}, {arc: GRID}).build()[arc]
    print(f"order {order}: {built.values / PS}")
    assert np.allclose(built.values, -30 * PS, rtol=0, atol=1e-6 * PS)


def member(label, reference):
    return SimpleNamespace(bench=SimpleNamespace(spec=SimpleNamespace(label=label)),
                           reference=lambda edge, value=reference: value)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_select_contour_run_takes_the_worst_level_against_its_own_reference(order):
    members = [member("SCE@D0_SCD1", 100 * PS), member("SCE@D1_SCD0", 120 * PS)]
    captures = [measure.Capture(True, 105 * PS, "captured"), measure.Capture(True, 125 * PS, "captured")]
    members = [members[index] for index in order]
    captures = [captures[index] for index in order]
    tracer = contour.SelectTracer.__new__(contour.SelectTracer)
    tracer.members = members
    found = tracer.combined("rise", captures)
    print(f"order {order}: {found}")
    # 105/100 is the larger push-out, scaled to the larger reference
    assert found.passed and found.clock_to_q == pytest.approx(120 * PS * 1.05)

    # A level that fails fails the run and is named
    captures[order.index(1)] = measure.Capture(False, 140 * PS, "pushed out")
    found = tracer.combined("rise", captures)
    assert not found.passed and found.reason.startswith("SCE@D1_SCD0")
    assert found.clock_to_q == pytest.approx(140 * PS)
