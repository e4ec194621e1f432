"""Accuracy gates on the pending list."""

import pytest

from attempcontours import cli

GATES = {
    "reference": "sky130hd:reference:tt_025C_1v80  kit median 11% against 10%",
    "paths": "attempcontours:paths:sky130_fd_sc_hd__dfrtp_4  the timed path is 11% off",
    "unseen": "attempcontours:unseen:sg13g2_dfrbp_2/setup_rise  6% at a point the fit never saw",
    "own_check": "attempcontours:own_check:sg13g2_dfrbp_2/hold_fall  2.5 ps against 2 ps",
    "contour": "attempcontours:contour:sky130A/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4/fall/knee_at_limit  0.77% "
               "against 0.5%",
}


@pytest.mark.parametrize("check", sorted(GATES))
def test_pending_check_fails_on_each_accuracy_gate(tmp_path, check):
    pending = tmp_path / "pending"
    pending.write_text("attempcontours:study:full_run  not run yet\n" + GATES[check] + "\n")
    with pytest.raises(cli.CharacteriseError, match="accuracy gates may not stand"):
        cli.check_pending(pending, [])
    print(f"{check}: refused on the pending list")


def test_pending_check_keeps_rows_that_are_no_gate(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("attempcontours:study:full_run  not run yet\n"
                       "attempcontours:miss:flop/tt_025C_1v80/hold_rise  3.0 ps against 2.0 ps; left out\n"
                       "attempcontours:contours_study:flop  a project row whose check only starts with a gate's name\n")
    assert len(cli.check_pending(pending, [])) == 3
    print("rows of studies, left-out arcs and other checks stand")


def test_pending_command_fails_on_a_gate_before_it_reads_the_build(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text(GATES["contour"] + "\n")
    assert cli.main(["pending", "--list", str(pending), "--out", str(tmp_path / "build")]) == 1
    error = capsys.readouterr().err
    assert "accuracy gates may not stand" in error and "knee_at_limit" in error
    print(error.strip())
