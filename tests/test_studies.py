"""Limits of the study scripts."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import step_study


def test_one_lattice_step_is_within_the_allowed_move_and_just_past_it_is_not():
    # A move of one 0.25 ps lattice step, computed from seconds, lands a little either side
    step = abs(-20.25e-12 - -20.5e-12) * 1e12
    print(f"one lattice step computed from seconds: {step!r} ps")
    assert step_study.within_allowed(step)
    assert step_study.within_allowed(0.25)
    assert not step_study.within_allowed(0.2501)
    assert not step_study.within_allowed(0.5)
