"""Pin roles, logic expressions and derived arcs."""

import itertools
import re
from dataclasses import dataclass, field


class RoleError(Exception):
    pass


class NotBuilt(RoleError):
    """Roles that are valid but need a criterion that the bench does not have yet."""


# Logic expressions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([0-9][A-Za-z0-9_]*)|(\S))")


def tokens(text):
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise RoleError(f"expression {text!r}: unreadable at {text[position:]!r}")
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!'&*|+^()":
            raise RoleError(f"expression {text!r}: unknown symbol {symbol!r}")
        if constant is not None and constant not in ("0", "1"):
            raise RoleError(f"expression {text!r}: {constant!r} is neither 0 nor 1 nor a pin name")
        found.append(("name", name) if name else ("constant", int(constant)) if constant else ("symbol", symbol))
        position = match.end()
    return found


class Expression:
    """A Liberty logic expression: !, ' (postfix), & or *, |, + and ^, with 0, 1 and pin names.
    Two operands side by side are ANDed, as in Liberty."""

    def __init__(self, text):
        if not isinstance(text, str) or not text.strip():
            raise RoleError(f"expression {text!r}: expected text")
        self.text = text
        self.items = tokens(text)
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.items):
            raise RoleError(f"expression {text!r}: unexpected {self.items[self.position][1]!r}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        if item[0] is None:
            raise RoleError(f"expression {self.text!r}: ends too soon")
        self.position += 1
        return item

    def either(self):
        tree = self.exclusive()
        while self.peek() in (("symbol", "|"), ("symbol", "+")):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == ("symbol", "^"):
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.negated()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("symbol", "&"), ("symbol", "*")):
                self.take()
            elif not (kind in ("name", "constant") or (kind, value) in (("symbol", "!"), ("symbol", "("))):
                return tree
            tree = ("and", tree, self.negated())

    def negated(self):
        if self.peek() == ("symbol", "!"):
            self.take()
            return ("not", self.negated())
        tree = self.atom()
        while self.peek() == ("symbol", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "constant":
            return ("constant", value)
        if value == "(":
            tree = self.either()
            if self.take() != ("symbol", ")"):
                raise RoleError(f"expression {self.text!r}: expected ')'")
            return tree
        raise RoleError(f"expression {self.text!r}: unexpected {value!r}")

    @property
    def names(self):
        found = set()

        def walk(tree):
            if tree[0] == "pin":
                found.add(tree[1])
            for part in tree[1:]:
                if isinstance(part, tuple):
                    walk(part)
        walk(self.tree)
        return found

    def value(self, levels):
        def walk(tree):
            kind = tree[0]
            if kind == "pin":
                if tree[1] not in levels:
                    raise RoleError(f"expression {self.text!r}: no level for {tree[1]}")
                return bool(levels[tree[1]])
            if kind == "constant":
                return bool(tree[1])
            if kind == "not":
                return not walk(tree[1])
            first, second = walk(tree[1]), walk(tree[2])
            return {"and": first and second, "or": first or second, "xor": first != second}[kind]
        return walk(self.tree)

    def assignments(self, names):
        """Every assignment of `names` (a list) under which the expression is true, in binary order."""
        return [dict(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))
                if self.value(dict(zip(names, levels)))]


def sdf_condition(levels):
    """An SDF condition for one assignment of pins: SCE == 1'b0, joined with &&."""
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in sorted(levels.items()))


def liberty_condition(levels):
    return " & ".join(pin if level else f"!{pin}" for pin, level in sorted(levels.items()))


# Roles

@dataclass(frozen=True)
class View:
    """One way of testing a data pin: the levels that every other input is held at, and whether
    the captured state is the opposite of the pin's level."""

    pin: str
    levels: tuple            # (pin, level) of every other input
    inverting: bool
    label: str


@dataclass(frozen=True)
class Arc:
    """One Liberty arc of a cell, as the roles give it; `built` where the bench measures it."""

    pin: str
    related_pin: str
    timing_type: str
    tables: tuple
    when: str | None = None
    sdf_cond: str | None = None
    built: bool = False


ASYNCHRONOUS_KINDS = ("clear", "preset")
FF_KEYS = {"state", "state_inverted", "clocked_on", "next_state", "clear", "preset", "clear_preset_var1",
           "clear_preset_var2"}
ROLE_KEYS = {"clock", "data", "asynchronous", "outputs", "ff"}


@dataclass
class Roles:
    cell: str
    clock: str
    data: dict               # data pin -> condition of the other pins, "1" for none
    asynchronous: dict       # pin -> clear or preset
    outputs: dict            # pin -> True where it carries the inverted state
    ff: dict
    next_state: Expression = field(init=False)

    def __post_init__(self):
        where = f"cell {self.cell}"
        if not isinstance(self.clock, str) or not self.clock:
            raise RoleError(f"{where}: the clock names no pin")
        if not isinstance(self.data, dict) or not self.data:
            raise RoleError(f"{where}: no data pin")
        if not isinstance(self.asynchronous, dict) or not isinstance(self.outputs, dict) or not self.outputs:
            raise RoleError(f"{where}: asynchronous pins and outputs must be tables, with one output at least")
        for pin, inverted in self.outputs.items():
            if not isinstance(inverted, bool):
                raise RoleError(f"{where}: output {pin} = {inverted!r}, expected true or false")
        if not isinstance(self.ff, dict) or set(self.ff) - FF_KEYS or not {"state", "state_inverted", "clocked_on",
                                                                             "next_state"} <= set(self.ff):
            raise RoleError(f"{where}: ff needs state, state_inverted, clocked_on and next_state, and only "
                            f"{', '.join(sorted(FF_KEYS))}")
        strays = sorted(name for name, value in self.ff.items() if not isinstance(value, str) or not value.strip())
        if strays:
            raise RoleError(f"{where}: ff {', '.join(strays)} must be text")
        if self.ff["clocked_on"] != self.clock:
            raise RoleError(f"{where}: ff clocked_on {self.ff['clocked_on']!r} is not the clock {self.clock!r}")
        pins = [self.clock, *self.data, *self.asynchronous, *self.outputs]
        twice = sorted({pin for pin in pins if pins.count(pin) > 1})
        if twice:
            raise RoleError(f"{where}: {', '.join(twice)} has two roles")
        states = {self.ff["state"], self.ff["state_inverted"]}

        # Check the next state: data pins and the stored state only
        self.next_state = Expression(self.ff["next_state"])
        strays = self.next_state.names - set(self.data) - states
        if strays:
            raise RoleError(f"{where}: next_state {self.ff['next_state']!r} reads {', '.join(sorted(strays))}, "
                            f"which is not a data pin")

        # Check the asynchronous pins against the ff's clear and preset
        for pin, kind in self.asynchronous.items():
            if kind not in ASYNCHRONOUS_KINDS:
                raise RoleError(f"{where}: asynchronous pin {pin} is {kind!r}, expected clear or preset")
            if kind not in self.ff or Expression(self.ff[kind]).names != {pin}:
                raise RoleError(f"{where}: asynchronous pin {pin} is a {kind} but ff {kind} does not read it alone")
            self.inactive_level(pin)
        for kind in ASYNCHRONOUS_KINDS:
            if kind in self.ff and kind not in self.asynchronous.values():
                raise RoleError(f"{where}: ff has a {kind} but no asynchronous pin is one")

        # Check every data pin's condition and its views
        for pin, condition in self.data.items():
            if not isinstance(condition, str):
                raise RoleError(f"{where}: data pin {pin} has condition {condition!r}, expected an expression")
            names = Expression(condition).names
            if pin in names or names - set(self.data) - states:
                raise RoleError(f"{where}: condition {condition!r} of {pin} must read other data pins or the "
                                f"stored state only")
            try:
                self.views(pin)
            except NotBuilt:
                pass

    @classmethod
    def from_table(cls, cell, table):
        if not isinstance(table, dict):
            raise RoleError(f"cell {cell}: pin roles must be a table")
        unknown = sorted(set(table) - ROLE_KEYS)
        missing = sorted({"clock", "data", "outputs", "ff"} - set(table))
        if unknown:
            raise RoleError(f"cell {cell}: pin roles have unknown keys {', '.join(unknown)}")
        if missing:
            raise RoleError(f"cell {cell}: pin roles lack {', '.join(missing)}")
        return cls(cell, table["clock"], dict(table["data"]) if isinstance(table["data"], dict) else table["data"],
                   dict(table.get("asynchronous", {})), dict(table["outputs"]), dict(table["ff"]))

    def inactive_level(self, pin):
        expression = Expression(self.ff[self.asynchronous[pin]])
        levels = [level for level in (0, 1) if not expression.value({pin: level})]
        if len(levels) != 1:
            raise RoleError(f"cell {self.cell}: ff {self.asynchronous[pin]} {expression.text!r} is not asserted at "
                            f"exactly one level of {pin}")
        return levels[0]

    @property
    def inputs(self):
        return [self.clock, *self.data, *self.asynchronous]

    @property
    def data_pins(self):
        return list(self.data)

    def views(self, pin):
        """The side states a data pin is tested in: every assignment of the other data pins under
        which its condition holds, each a stored level whose entries the written table takes the
        larger of. A data pin that the condition does not read still loads the cell's input stage,
        so it is not held at one level. Asynchronous pins are held inactive."""
        where = f"cell {self.cell}, data pin {pin}"
        condition = Expression(self.data[pin])
        states = {self.ff["state"], self.ff["state_inverted"]}
        if states & condition.names:
            raise NotBuilt(f"{where}: a condition on the stored state needs the unchanged-Q criterion, which is "
                           f"not built")
        others = sorted(other for other in self.data if other != pin)
        assignments = condition.assignments(others)
        found = []
        for assignment in assignments:
            levels = dict(assignment)
            levels.update({other: self.inactive_level(other) for other in self.asynchronous})
            captured = [self.captured(levels, pin, level) for level in (0, 1)]
            if captured[0] == captured[1]:
                raise RoleError(f"{where}: with {liberty_condition(assignment) or 'no condition'} the next state "
                                f"does not depend on {pin}")
            label = pin if len(assignments) == 1 else \
                f"{pin}@{'_'.join(f'{name}{level}' for name, level in sorted(assignment.items()))}"
            found.append(View(pin, tuple(levels.items()), captured[1] is False, label))
        if not found:
            raise RoleError(f"{where}: condition {condition.text!r} never holds")
        return found

    def captured(self, levels, pin, level):
        """Next state with `pin` at `level`; one that follows the stored state needs the unchanged-Q
        criterion."""
        state, inverted = self.ff["state"], self.ff["state_inverted"]
        found = {self.next_state.value({**levels, pin: level, state: stored, inverted: 1 - stored})
                 for stored in (0, 1)}
        if len(found) != 1:
            raise NotBuilt(f"cell {self.cell}, data pin {pin}: the next state keeps the stored state in this side "
                           f"state, which needs the unchanged-Q criterion, not built yet")
        return found.pop()

    def condition_levels(self, pin):
        """The assignment that a data pin's arcs are written under, or None where it has several
        stored levels or no condition."""
        condition = Expression(self.data[pin])
        read = sorted(condition.names)
        assignments = condition.assignments(read)
        return assignments[0] if read and len(assignments) == 1 else None

    def arcs(self):
        """Every Liberty arc that the roles give the cell, built or not."""
        found = []
        constraint = ("rise_constraint", "fall_constraint")
        for pin in self.data:
            levels = self.condition_levels(pin)
            when = liberty_condition(levels) if levels else None
            sdf = sdf_condition(levels) if levels else None
            try:
                built = bool(self.views(pin))
            except NotBuilt:
                built = False
            for kind in ("setup", "hold"):
                found.append(Arc(pin, self.clock, f"{kind}_rising", constraint, when, sdf, built))
        for pin, inverted in self.outputs.items():
            found.append(Arc(pin, self.clock, "rising_edge", ("cell_rise", "rise_transition", "cell_fall",
                                                              "fall_transition"), built=True))
            for other, kind in self.asynchronous.items():
                # Clear drives Q low and Q_N high; preset the reverse
                low = (kind == "clear") != inverted
                tables = ("cell_fall", "fall_transition") if low else ("cell_rise", "rise_transition")
                found.append(Arc(pin, other, kind if not inverted else ("preset" if kind == "clear" else "clear"),
                                 tables))
        for pin in self.asynchronous:
            found.append(Arc(pin, self.clock, "recovery_rising", ("rise_constraint",)))
            found.append(Arc(pin, self.clock, "removal_rising", ("rise_constraint",)))
            found.append(Arc(pin, pin, "min_pulse_width", ("fall_constraint",)))
        found.append(Arc(self.clock, self.clock, "min_pulse_width", ("rise_constraint", "fall_constraint")))
        if len(self.asynchronous) == 2:
            clear = next(pin for pin, kind in self.asynchronous.items() if kind == "clear")
            preset = next(pin for pin, kind in self.asynchronous.items() if kind == "preset")
            found.append(Arc(preset, clear, "non_seq_setup_rising", ("rise_constraint",)))
            found.append(Arc(preset, clear, "non_seq_hold_rising", ("rise_constraint",)))
        return found
