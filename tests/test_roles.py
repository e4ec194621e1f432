"""Pin role tests."""

import copy
import itertools
from pathlib import Path

import pytest

from attempcontours.kits import KitError, load_kit
from attempcontours.roles import Arc, Expression, NotBuilt, RoleError, Roles

CASES = Path(__file__).parent / "cases" / "kits"
CELLS = {"sky130_fd_sc_hd__dfrtp_4": "sky130A", "sky130_fd_sc_hd__sdfxtp_1": "sky130A",
         "sky130_fd_sc_hd__edfxtp_1": "sky130A", "sg13g2_dfrbp_2": "ihp-sg13g2", "sg13g2_sdfbbp_1": "ihp-sg13g2"}


@pytest.fixture(scope="module")
def roles():
    kits = {name: load_kit(name) for name in set(CELLS.values())}
    return {cell: Roles.from_table(cell, kits[kit].cell_roles(cell)) for cell, kit in CELLS.items()}


# Expressions

def pin(name):
    return ("pin", name)


@pytest.mark.parametrize("text, tree", [
    ("!A & B ^ C | D", ("or", ("xor", ("and", ("not", pin("A")), pin("B")), pin("C")), pin("D"))),
    ("A | B ^ C & !D", ("or", pin("A"), ("xor", pin("B"), ("and", pin("C"), ("not", pin("D")))))),
    ("!(A | B)", ("not", ("or", pin("A"), pin("B")))),
    ("A * B + C", ("or", ("and", pin("A"), pin("B")), pin("C"))),
    ("A + B * C", ("or", pin("A"), ("and", pin("B"), pin("C")))),
    ("A'", ("not", pin("A"))),
    ("A'' & B", ("and", ("not", ("not", pin("A"))), pin("B"))),
    ("(A | B)' C", ("and", ("not", ("or", pin("A"), pin("B"))), pin("C"))),
    ("A B", ("and", pin("A"), pin("B"))),
    ("A B | C", ("or", ("and", pin("A"), pin("B")), pin("C"))),
    ("A !B", ("and", pin("A"), ("not", pin("B")))),
    ("A (B ^ C)", ("and", pin("A"), ("xor", pin("B"), pin("C")))),
    ("1", ("constant", 1)),
    ("A & 0", ("and", pin("A"), ("constant", 0))),
])
def test_expression_reads_precedence_and_liberty_operators(text, tree):
    print(f"reading {text!r}")
    assert Expression(text).tree == tree


def test_expression_values_follow_the_operators():
    print("evaluating every operator over both levels of two pins")
    for first, second in itertools.product((0, 1), repeat=2):
        levels = {"A": first, "B": second}
        assert Expression("A & B").value(levels) == Expression("A * B").value(levels) == bool(first and second)
        assert Expression("A | B").value(levels) == Expression("A + B").value(levels) == bool(first or second)
        assert Expression("A ^ B").value(levels) == (first != second)
        assert Expression("A B").value(levels) == bool(first and second)
        assert Expression("!A").value(levels) == Expression("A'").value(levels) == (not first)
    assert Expression("1").value({}) is True and Expression("0").value({}) is False
    assert Expression("1").names == set() and Expression("(D & !SCE) | (SCD & SCE)").names == {"D", "SCE", "SCD"}
    with pytest.raises(RoleError, match="no level for B"):
        Expression("A & B").value({"A": 1})


@pytest.mark.parametrize("text", ["D &", "(D", "D $ E", "", "   ", "D)", "!", "A & & B", "D 2", None])
def test_garbled_expression_fails(text):
    with pytest.raises(RoleError) as failure:
        Expression(text)
    print(f"{text!r}: {failure.value}")


@pytest.mark.parametrize("text", ["10", "0x1"])
def test_run_together_constant_fails(text):
    print(f"reading {text!r}")
    with pytest.raises(RoleError):
        Expression(text)


# Liberty ff groups, copied from the kits' Liberty files
LIBERTY_FF = {
    "sky130_fd_sc_hd__dfrtp_4": {"next_state": "D", "clear": "!RESET_B"},
    "sky130_fd_sc_hd__sdfxtp_1": {"next_state": "(D&!SCE) | (SCD&SCE)"},
    "sky130_fd_sc_hd__edfxtp_1": {"next_state": "(D&DE) | (IQ&!DE)"},
    "sg13g2_dfrbp_2": {"next_state": "D", "clear": "!RESET_B"},
    "sg13g2_sdfbbp_1": {"next_state": "(SCE*SCD)+(!SCE*D)", "clear": "!RESET_B", "preset": "!SET_B"},
}


@pytest.mark.parametrize("cell", list(CELLS))
def test_kit_roles_give_the_liberty_ff_functions(roles, cell):
    found = roles[cell]
    for key, text in LIBERTY_FF[cell].items():
        ours, theirs = Expression(found.ff[key]), Expression(text)
        names = sorted(ours.names | theirs.names)
        print(f"{cell} {key}: {found.ff[key]!r} against the Liberty's {text!r} over {', '.join(names)}")
        for levels in itertools.product((0, 1), repeat=len(names)):
            assert ours.value(dict(zip(names, levels))) == theirs.value(dict(zip(names, levels)))
    assert {key for key in found.ff if key in ("clear", "preset")} == {key for key in LIBERTY_FF[cell]
                                                                        if key in ("clear", "preset")}


# Arcs

# Built is the bench's own column: a setup or hold arc of a data pin whose side states are built,
# and every clock-to-output arc. Every other arc is listed but not measured.
ARCS = {
    # sky130_fd_sc_hd__tt_025C_1v80.lib, cell sky130_fd_sc_hd__dfrtp_4: ff (IQ, IQ_N) with clear !RESET_B, and the
    # timing groups of pins D, Q, RESET_B and CLK
    "sky130_fd_sc_hd__dfrtp_4": [
        ("D", "CLK", "setup_rising", ("rise_constraint", "fall_constraint"), None, None, True),
        ("D", "CLK", "hold_rising", ("rise_constraint", "fall_constraint"), None, None, True),
        ("Q", "CLK", "rising_edge", ("cell_rise", "rise_transition", "cell_fall", "fall_transition"), None, None,
         True),
        ("Q", "RESET_B", "clear", ("cell_fall", "fall_transition"), None, None, False),
        ("RESET_B", "CLK", "recovery_rising", ("rise_constraint",), None, None, False),
        ("RESET_B", "CLK", "removal_rising", ("rise_constraint",), None, None, False),
        ("RESET_B", "RESET_B", "min_pulse_width", ("fall_constraint",), None, None, False),
        ("CLK", "CLK", "min_pulse_width", ("rise_constraint", "fall_constraint"), None, None, False),
    ],
    # sky130_fd_sc_hd__tt_025C_1v80.lib, cell sky130_fd_sc_hd__sdfxtp_1: ff (IQ, IQ_N) and the timing groups of
    # pins D, SCD, SCE, Q and CLK. The Liberty puts no when on D or SCD. The conditions follow the roles, which
    # agree with the $setuphold conditions of the cell's timing model in sky130_fd_sc_hd.v (cond1 SCE === 0 for
    # D, cond2 SCE === 1 for SCD, cond3 D !== SCD for SCE).
    "sky130_fd_sc_hd__sdfxtp_1": [
        ("D", "CLK", "setup_rising", ("rise_constraint", "fall_constraint"), "!SCE", "SCE == 1'b0", True),
        ("D", "CLK", "hold_rising", ("rise_constraint", "fall_constraint"), "!SCE", "SCE == 1'b0", True),
        ("SCD", "CLK", "setup_rising", ("rise_constraint", "fall_constraint"), "SCE", "SCE == 1'b1", True),
        ("SCD", "CLK", "hold_rising", ("rise_constraint", "fall_constraint"), "SCE", "SCE == 1'b1", True),
        ("SCE", "CLK", "setup_rising", ("rise_constraint", "fall_constraint"), None, None, True),
        ("SCE", "CLK", "hold_rising", ("rise_constraint", "fall_constraint"), None, None, True),
        ("Q", "CLK", "rising_edge", ("cell_rise", "rise_transition", "cell_fall", "fall_transition"), None, None,
         True),
        ("CLK", "CLK", "min_pulse_width", ("rise_constraint", "fall_constraint"), None, None, False),
    ],
    # sky130_fd_sc_hd__tt_025C_1v80.lib, cell sky130_fd_sc_hd__edfxtp_1: ff (IQ, IQ_N) and the timing groups of
    # pins D, DE, Q and CLK. The Liberty puts no when on D. The when of D follows the roles and the cond0
    # (DE === 1) of the cell's timing model in sky130_fd_sc_hd.v. The roles test DE only where D differs from
    # the stored state, a condition that is not built, so DE has no when and is not measured.
    "sky130_fd_sc_hd__edfxtp_1": [
        ("D", "CLK", "setup_rising", ("rise_constraint", "fall_constraint"), "DE", "DE == 1'b1", True),
        ("D", "CLK", "hold_rising", ("rise_constraint", "fall_constraint"), "DE", "DE == 1'b1", True),
        ("DE", "CLK", "setup_rising", ("rise_constraint", "fall_constraint"), None, None, False),
        ("DE", "CLK", "hold_rising", ("rise_constraint", "fall_constraint"), None, None, False),
        ("Q", "CLK", "rising_edge", ("cell_rise", "rise_transition", "cell_fall", "fall_transition"), None, None,
         True),
        ("CLK", "CLK", "min_pulse_width", ("rise_constraint", "fall_constraint"), None, None, False),
    ],
    # sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_dfrbp_2: ff (IQ, IQN) with clear !RESET_B, and the timing
    # groups of pins Q, Q_N, CLK, D and RESET_B. RESET_B is a preset arc of Q_N, which carries IQN.
    "sg13g2_dfrbp_2": [
        ("D", "CLK", "setup_rising", ("rise_constraint", "fall_constraint"), None, None, True),
        ("D", "CLK", "hold_rising", ("rise_constraint", "fall_constraint"), None, None, True),
        ("Q", "CLK", "rising_edge", ("cell_rise", "rise_transition", "cell_fall", "fall_transition"), None, None,
         True),
        ("Q", "RESET_B", "clear", ("cell_fall", "fall_transition"), None, None, False),
        ("Q_N", "CLK", "rising_edge", ("cell_rise", "rise_transition", "cell_fall", "fall_transition"), None, None,
         True),
        ("Q_N", "RESET_B", "preset", ("cell_rise", "rise_transition"), None, None, False),
        ("RESET_B", "CLK", "recovery_rising", ("rise_constraint",), None, None, False),
        ("RESET_B", "CLK", "removal_rising", ("rise_constraint",), None, None, False),
        ("RESET_B", "RESET_B", "min_pulse_width", ("fall_constraint",), None, None, False),
        ("CLK", "CLK", "min_pulse_width", ("rise_constraint", "fall_constraint"), None, None, False),
    ],
    # sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_sdfbbp_1: ff (IQ, IQN) with clear !RESET_B, preset !SET_B,
    # and the timing groups of pins Q, Q_N, CLK, D, RESET_B, SCD, SCE and SET_B. The Liberty puts no when on D or
    # SCD, and the $setuphold checks of sg13g2_stdcell.v have no condition. The conditions follow the roles. The
    # Liberty also gives Q and Q_N a second rising_edge arc with when SCE (sdf_cond SCE == 1'b1); the roles give
    # one unconditional arc per output, and the list follows the roles.
    "sg13g2_sdfbbp_1": [
        ("D", "CLK", "setup_rising", ("rise_constraint", "fall_constraint"), "!SCE", "SCE == 1'b0", True),
        ("D", "CLK", "hold_rising", ("rise_constraint", "fall_constraint"), "!SCE", "SCE == 1'b0", True),
        ("SCD", "CLK", "setup_rising", ("rise_constraint", "fall_constraint"), "SCE", "SCE == 1'b1", True),
        ("SCD", "CLK", "hold_rising", ("rise_constraint", "fall_constraint"), "SCE", "SCE == 1'b1", True),
        ("SCE", "CLK", "setup_rising", ("rise_constraint", "fall_constraint"), None, None, True),
        ("SCE", "CLK", "hold_rising", ("rise_constraint", "fall_constraint"), None, None, True),
        ("Q", "CLK", "rising_edge", ("cell_rise", "rise_transition", "cell_fall", "fall_transition"), None, None,
         True),
        ("Q", "RESET_B", "clear", ("cell_fall", "fall_transition"), None, None, False),
        ("Q", "SET_B", "preset", ("cell_rise", "rise_transition"), None, None, False),
        ("Q_N", "CLK", "rising_edge", ("cell_rise", "rise_transition", "cell_fall", "fall_transition"), None, None,
         True),
        ("Q_N", "RESET_B", "preset", ("cell_rise", "rise_transition"), None, None, False),
        ("Q_N", "SET_B", "clear", ("cell_fall", "fall_transition"), None, None, False),
        ("RESET_B", "CLK", "recovery_rising", ("rise_constraint",), None, None, False),
        ("RESET_B", "CLK", "removal_rising", ("rise_constraint",), None, None, False),
        ("RESET_B", "RESET_B", "min_pulse_width", ("fall_constraint",), None, None, False),
        ("SET_B", "CLK", "recovery_rising", ("rise_constraint",), None, None, False),
        ("SET_B", "CLK", "removal_rising", ("rise_constraint",), None, None, False),
        ("SET_B", "SET_B", "min_pulse_width", ("fall_constraint",), None, None, False),
        ("CLK", "CLK", "min_pulse_width", ("rise_constraint", "fall_constraint"), None, None, False),
        ("SET_B", "RESET_B", "non_seq_setup_rising", ("rise_constraint",), None, None, False),
        ("SET_B", "RESET_B", "non_seq_hold_rising", ("rise_constraint",), None, None, False),
    ],
}


@pytest.mark.parametrize("cell", list(CELLS))
def test_arcs_of_each_cell_match_its_functional_model(roles, cell):
    found = roles[cell].arcs()
    for arc in found:
        print(f"{cell}: {arc.pin} from {arc.related_pin} {arc.timing_type} {', '.join(arc.tables)}"
              f"{f' when {arc.when}' if arc.when else ''}{' (built)' if arc.built else ''}")
    assert found == [Arc(*row) for row in ARCS[cell]]


# Views

def levels_of(view):
    return view.pin, dict(view.levels), view.inverting, view.label


def test_scan_flop_views_hold_the_select_and_store_both_levels_of_the_other_data_pin(roles):
    cell = roles["sky130_fd_sc_hd__sdfxtp_1"]
    found = {pin: [levels_of(view) for view in cell.views(pin)] for pin in cell.data_pins}
    for pin, views in found.items():
        print(f"sdfxtp_1 {pin}: {views}")

    # Check that a data pin the condition does not read is a stored level of its own
    assert found["D"] == [("D", {"SCD": 0, "SCE": 0}, False, "D@SCD0_SCE0"),
                          ("D", {"SCD": 1, "SCE": 0}, False, "D@SCD1_SCE0")]
    assert found["SCD"] == [("SCD", {"D": 0, "SCE": 1}, False, "SCD@D0_SCE1"),
                            ("SCD", {"D": 1, "SCE": 1}, False, "SCD@D1_SCE1")]

    # Check that SCE has one view per stored level, inverting where D is high
    assert found["SCE"] == [("SCE", {"D": 0, "SCD": 1}, False, "SCE@D0_SCD1"),
                            ("SCE", {"D": 1, "SCD": 0}, True, "SCE@D1_SCD0")]
    assert cell.condition_levels("D") == {"SCE": 0} and cell.condition_levels("SCE") is None


def test_enable_of_an_enable_flop_is_not_built(roles):
    cell = roles["sky130_fd_sc_hd__edfxtp_1"]
    assert [levels_of(view) for view in cell.views("D")] == [("D", {"DE": 1}, False, "D")]
    with pytest.raises(NotBuilt, match="DE: a condition on the stored state") as failure:
        cell.views("DE")
    print(f"edfxtp_1 DE: {failure.value}")


def test_views_of_the_set_reset_scan_flop_hold_reset_and_set_high(roles):
    cell = roles["sg13g2_sdfbbp_1"]
    assert {pin: cell.inactive_level(pin) for pin in ("RESET_B", "SET_B")} == {"RESET_B": 1, "SET_B": 1}
    for pin in cell.data_pins:
        for view in cell.views(pin):
            levels = dict(view.levels)
            print(f"sdfbbp_1 {view.label}: {levels}")
            assert levels["RESET_B"] == 1 and levels["SET_B"] == 1
    assert [levels_of(view) for view in cell.views("D")] == [
        ("D", {"SCD": 0, "SCE": 0, "RESET_B": 1, "SET_B": 1}, False, "D@SCD0_SCE0"),
        ("D", {"SCD": 1, "SCE": 0, "RESET_B": 1, "SET_B": 1}, False, "D@SCD1_SCE0")]


def test_reset_flops_hold_reset_high(roles):
    for name in ("sky130_fd_sc_hd__dfrtp_4", "sg13g2_dfrbp_2"):
        views = [levels_of(view) for view in roles[name].views("D")]
        print(f"{name} D: {views}")
        assert views == [("D", {"RESET_B": 1}, False, "D")]


# Errors

def scan_table():
    return {"clock": "CLK", "data": {"D": "!SCE", "SCD": "SCE", "SCE": "D ^ SCD"},
            "asynchronous": {"RESET_B": "clear"}, "outputs": {"Q": False},
            "ff": {"state": "IQ", "state_inverted": "IQ_N", "clocked_on": "CLK",
                   "next_state": "(D & !SCE) | (SCD & SCE)", "clear": "!RESET_B"}}


def changed(*changes):
    table = copy.deepcopy(scan_table())
    for path, value in changes:
        *outer, key = path
        place = table
        for name in outer:
            place = place[name]
        place[key] = value
    return table


@pytest.mark.parametrize("table, message", [
    (changed((("ff", "next_state"), "(D & !SCE) | (SCD & SCE) | !RESET_B")),
     "reads RESET_B, which is not a data pin"),
    (changed((("data", "D"), "!SCE & D")), r"condition '!SCE & D' of D must read other data pins"),
    (changed((("data", "D"), "SCE")), "with !SCD & SCE the next state does not depend on D"),
    (changed((("data", "D"), "0")), "condition '0' never holds"),
    (changed((("data", "D"), 1)), "data pin D has condition 1, expected an expression"),
    (changed((("ff", "clocked_on"), "SCE")), "ff clocked_on 'SCE' is not the clock 'CLK'"),
    (changed((("asynchronous", "D"), "preset")), "D has two roles"),
    (changed((("outputs", "SCE"), False)), "SCE has two roles"),
    (changed((("asynchronous", "RESET_B"), "reset")), "asynchronous pin RESET_B is 'reset', expected clear or preset"),
    (changed((("ff", "clear"), "!SET_B")), "asynchronous pin RESET_B is a clear but ff clear does not read it alone"),
    (changed((("ff", "clear"), "RESET_B | !RESET_B")), "is not asserted at exactly one level of RESET_B"),
    (changed((("ff", "preset"), "!SET_B")), "ff has a preset but no asynchronous pin is one"),
    (changed((("ff", "next"), "D")), "ff needs state, state_inverted, clocked_on and next_state"),
    (changed((("outputs", "Q"), 0)), "output Q = 0, expected true or false"),
    (changed((("ff", "state"), 1)), "ff state must be text"),
    (changed((("ff", "clear_preset_var1"), "")), "ff clear_preset_var1 must be text"),
    (changed((("inactive",), {"RESET_B": 1})), "unknown keys inactive"),
])
def test_wrong_roles_fail(table, message):
    with pytest.raises(RoleError, match=message) as failure:
        Roles.from_table("case_scan", table)
    print(f"refused: {failure.value}")


def test_roles_of_the_scan_table_are_read():
    found = Roles.from_table("case_scan", scan_table())
    print(f"case_scan inputs {found.inputs}")
    assert found.inputs == ["CLK", "D", "SCD", "SCE", "RESET_B"]


def test_data_pin_whose_next_state_keeps_the_stored_state_is_not_built():
    table = {"clock": "CLK", "data": {"D": "DE", "DE": "1"}, "outputs": {"Q": False},
             "ff": {"state": "IQ", "state_inverted": "IQ_N", "clocked_on": "CLK",
                    "next_state": "(D & DE) | (IQ & !DE)"}}
    cell = Roles.from_table("case_enable", table)
    with pytest.raises(NotBuilt, match="keeps the stored state") as failure:
        cell.views("DE")
    print(f"case_enable DE: {failure.value}")
    assert [arc.built for arc in cell.arcs() if arc.pin == "DE"] == [False, False]


def test_kit_with_an_unknown_asynchronous_kind_names_its_file():
    print("reading kit case bad_role")
    with pytest.raises(KitError) as failure:
        load_kit("bad_role", kits_dir=CASES)
    message = str(failure.value)
    assert "bad_role.toml" in message and "[cell_roles.case_dff]" in message, message
    assert "asynchronous pin RESET_B is 'reset', expected clear or preset" in message, message
