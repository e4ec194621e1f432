"""Deck templates and stimuli."""

import math
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

TEMPLATES = Path(__file__).parent / "templates"


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class SimOptions:
    """Simulator settings a bench may change; the defaults are those the sign-off decks use."""

    method: str = "gear"
    reltol: float = 1e-3
    step: float = 5e-12
    trtol: float = 0.15


def fill(template_name, **values):
    text = (TEMPLATES / template_name).read_text()
    try:
        return Template(text).substitute(values)
    except KeyError as missing:
        raise DeckError(f"template {template_name} needs a value for {missing.args[0]}") from None


def subckt_ports(netlist, cell, shown=None):
    """Port order of `cell` in an extracted netlist; errors name `shown` where it is given."""
    path = Path(netlist)
    named = shown or path
    if not path.is_file():
        raise DeckError(f"extracted netlist {named} is missing; run `signoff extract` for {cell}")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise DeckError(f"extracted netlist {named} is not text") from None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            # Follow continuation lines
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise DeckError(f"{named} holds no subcircuit {cell}")


def node(port):
    return port.lower()


# Elements of an extracted cell and the number of nodes each names; an X line names all its words
# before the subcircuit name
ELEMENT_NODES = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2}

# Conductance, in siemens, with which a holder sets its node during the operating point of a run
# that starts from a stored state
STATE_GAIN = 1e3


def logical_lines(text: str) -> list[str]:
    """Lines of a SPICE file with continuation lines joined, and blank and comment lines dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line for line in lines if line.strip("+ \t")]


def _subckt_body(text, cell):
    """Element lines of `cell`, split into words, and the names of all subcircuits of the file."""
    joined = [line.split() for line in logical_lines(text)]
    names = {words[1] for words in joined if len(words) >= 2 and words[0].lower() == ".subckt"}
    body, inside = [], False
    for words in joined:
        if words[0].lower() == ".subckt":
            inside = len(words) >= 2 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            body.append(words)
    return body, names


def state_nodes(netlist, cell, outputs):
    """Nodes that hold the state of `cell`, as ngspice names them in the deck: every net of the
    subcircuit that is not a port, and the output pins. A run that starts from a stored state sets
    all of them; the nodes inside the device models are solved again at its operating point."""
    path = Path(netlist)
    ports = {port.lower() for port in subckt_ports(path, cell)}
    body, subckts = _subckt_body(path.read_text(), cell)
    if not body:
        raise DeckError(f"{path}: subcircuit {cell} has no elements")
    nets = []
    for words in body:
        letter = words[0][0].lower()
        if letter == "x":
            named = [word for word in words[1:] if "=" not in word]
            if len(named) < 2:
                raise DeckError(f"{path}: {cell} element {words[0]} names no nodes")
            if named[-1] in subckts:
                raise DeckError(f"{path}: {cell} instantiates {named[-1]} of the same file; the bench "
                                f"reads flat cells only")
            found = named[:-1]
        elif letter in ELEMENT_NODES:
            found = words[1:1 + ELEMENT_NODES[letter]]
            if len(found) < ELEMENT_NODES[letter]:
                raise DeckError(f"{path}: {cell} element {words[0]} names too few nodes")
        else:
            raise DeckError(f"{path}: {cell} element {words[0]} is of a kind the bench does not read")
        for net in found:
            net = net.lower()
            if net not in ports and net != "0" and net not in nets:
                nets.append(net)
    return [f"xdut.{net}" for net in nets] + [node(pin) for pin in outputs]


def holder_lines(state):
    """One holder for each state node: a current of STATE_GAIN times the node's distance from its stored
    value, scaled by the gain source, at time zero only, so the operating point takes the stored
    state and the transient then runs free."""
    lines = ["vstate_gain state_gain 0 0"]
    for number, name in enumerate(state):
        lines.append(f"vstate{number} state{number} 0 0")
        lines.append(f"bstate{number} {name} 0 i=(v({name})-v(state{number}))*v(state_gain)*(time <= 0 ? 1 : 0)")
    return lines


def holder_alters(state, values=None):
    """Alter lines that set every holder to its stored value, or switch the holders off."""
    if values is None:
        return ["alter vstate_gain dc = 0"] if state else []
    missing = [name for name in state if name not in values]
    if missing:
        raise DeckError(f"a stored state has no value for {', '.join(missing)}")
    lines = [f"alter vstate{number} dc = {values[name]:.12g}" for number, name in enumerate(state)]
    return lines + [f"alter vstate_gain dc = {STATE_GAIN:g}"]


def pwl_points(points):
    """ngspice vector text of (time, volts) pairs, checked for rising time."""
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if not t1 > t0:
            raise DeckError(f"PWL times do not rise: {t0:.6g} then {t1:.6g}")
    return "[ " + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + " ]"


def constant(level, stop=1.0):
    return [(0.0, level), (stop, level)]


def agreement(first, second, tolerance):
    """Time up to which two PWL waveforms are equal within `tolerance` volts; infinity when they
    are equal throughout. Both are straight between their points, so they agree up to the last
    point, of either, before the first point at which they differ."""
    a_times, a_values = (np.asarray(column, dtype=float) for column in zip(*first))
    b_times, b_values = (np.asarray(column, dtype=float) for column in zip(*second))
    times = np.union1d(a_times, b_times)
    differ = np.abs(np.interp(times, a_times, a_values) - np.interp(times, b_times, b_values)) > tolerance
    if not differ.any():
        return math.inf
    first_difference = int(np.argmax(differ))
    return 0.0 if first_difference == 0 else float(times[first_difference - 1])


# Corners this close after the start of a shifted waveform fall on its first point
MIN_SEGMENT = 1e-15


def shift_points(points, start):
    """The PWL waveform from `start` on, with times counted from `start`."""
    if not start > 0:
        raise DeckError(f"a waveform can only be shifted to a start after zero, not {start:.6g} s")
    times, values = zip(*points)
    if start >= times[-1]:
        raise DeckError(f"a waveform that ends at {times[-1]:.6g} s cannot start at {start:.6g} s")
    shifted = [(0.0, float(np.interp(start, times, values)))]
    shifted += [(t - start, v) for t, v in points if t - start > MIN_SEGMENT]
    return shifted


@dataclass(frozen=True)
class Edge:
    """One input transition, placed by its crossing of the input threshold."""

    time: float
    rising: bool
    slew: float


def ramp_before(slew, rising, thresholds):
    """Part of a full-swing straight ramp that lies before its input threshold crossing."""
    fraction = thresholds.input_rise if rising else 1 - thresholds.input_fall
    return fraction * thresholds.ramp_time(slew, rising)


def ramp_span(edge, thresholds):
    """Start and end of the full-swing straight ramp of an edge."""
    start = edge.time - ramp_before(edge.slew, edge.rising, thresholds)
    return start, start + thresholds.ramp_time(edge.slew, edge.rising)


def waveform(initial_high, edges, vdd, thresholds, horizon=1.0):
    """PWL points of a signal that starts at a rail and makes the given edges.

    Edges must alternate in sense. Ramps that overlap are the two full ramps clipped where they
    intersect, which keeps each edge's slew and threshold crossing; edges whose crossings coincide
    or come in the wrong order cannot be drawn and raise DeckError."""
    level = vdd if initial_high else 0.0
    high = initial_high
    points = [(0.0, level)]
    spans = []
    for edge in edges:
        if edge.rising == high:
            raise DeckError(f"edge at {edge.time:.6g} s does not change the level")
        spans.append((edge, *ramp_span(edge, thresholds)))
        high = edge.rising
    for (first, _, _), (second, _, _) in zip(spans, spans[1:]):
        if not second.time > first.time:
            raise DeckError(f"edges at {first.time:.6g} and {second.time:.6g} s leave no pulse")

    corners = []
    for edge, start, end in spans:
        low_to_high = edge.rising
        corners.append([(start, 0.0 if low_to_high else vdd), (end, vdd if low_to_high else 0.0)])

    # Clip overlapping ramps at their intersection
    index = 0
    while index < len(corners) - 1:
        (a0, va0), (a1, va1) = corners[index][0], corners[index][-1]
        (b0, vb0), (b1, vb1) = corners[index + 1][0], corners[index + 1][-1]
        if b0 < a1:
            slope_a = (va1 - va0) / (a1 - a0)
            slope_b = (vb1 - vb0) / (b1 - b0)
            t_meet = (vb0 - va0 + slope_a * a0 - slope_b * b0) / (slope_a - slope_b)
            v_meet = va0 + slope_a * (t_meet - a0)
            corners[index] = [(a0, va0), (t_meet, v_meet)]
            corners[index + 1] = [(t_meet, v_meet), (b1, vb1)]
        index += 1

    for ramp in corners:
        for t, v in ramp:
            last_time, last_level = points[-1]
            if math.isclose(t, last_time, rel_tol=0, abs_tol=1e-18):
                if math.isclose(v, last_level, rel_tol=0, abs_tol=vdd * 1e-9):
                    continue
                raise DeckError(f"two levels at {t:.6g} s")
            if t < last_time:
                raise DeckError(f"edge ramp at {t:.6g} s starts before {last_time:.6g} s")
            points.append((t, v))
    end = max(horizon, points[-1][0] * 2)
    points.append((end, points[-1][1]))
    return points


def data_pulse(test_high, clock_time, setup, hold, slew, vdd, thresholds, horizon=1.0, setup_slew=None):
    """Data that takes the tested level `setup` before the clock and leaves it `hold` after.

    None for setup or hold means that side is relaxed away (the data sits at the tested level
    from the start, or never leaves it). The edge that arrives has `setup_slew` where given, else
    `slew`, and the edge that leaves has `slew`. Returns None when setup plus hold is zero or less,
    since no pulse exists there and the evaluation counts as a fail without simulation."""
    if setup is not None and hold is not None and setup + hold <= 0:
        return None
    edges = []
    initial_high = test_high if setup is None else not test_high
    if setup is not None:
        edges.append(Edge(clock_time - setup, test_high, slew if setup_slew is None else setup_slew))
    if hold is not None:
        edges.append(Edge(clock_time + hold, not test_high, slew))
    return waveform(initial_high, edges, vdd, thresholds, horizon)


def clock_wave(rising_times, high_time, slew, vdd, thresholds, horizon=1.0, initial_high=False):
    edges = []
    for time in rising_times:
        edges.append(Edge(time, True, slew))
        edges.append(Edge(time + high_time, False, slew))
    return waveform(initial_high, edges, vdd, thresholds, horizon)


def options_line_values(options, vdd):
    return {
        "method": options.method,
        "reltol": f"{options.reltol:g}",
        "trtol": f"{options.trtol:g}",
        "abstol": f"{vdd * 1e-9:.6g}",
    }


def circuit(kit, corner, cell, netlist, workdir, inputs, outputs, options, title, source=None, state=()):
    """Deck text of one cell with a source on every input and a load on every output. `source`
    names the netlist in errors where `netlist` is a copy of it. Each node of `state` gets a
    holder, and is saved so that a run can store the cell's state."""
    ports = subckt_ports(netlist, cell, source)
    supplies = kit.port_voltages(corner)
    known = set(supplies) | set(inputs) | set(outputs)
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise DeckError(f"{cell} in {source or netlist} has ports the bench does not drive: {' '.join(unknown)}")

    supply_lines = [f"v{node(port)} {node(port)} 0 {level:.9g}" for port, level in supplies.items()
                    if port in ports]
    source_lines = [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in inputs]
    load_lines = [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in outputs]
    # Keep only the vectors a measurement reads, which shortens every transient
    saved = [f"v({node(pin)})" for pin in [*inputs, *outputs]] + [f"i(v{node(pin)})" for pin in inputs]
    saved += [f"v({name})" for name in state if f"v({name})" not in saved]
    return fill(
        "cell.sp",
        title=title,
        model_lines="\n".join(kit.model_lines(corner, workdir)),
        temperature=f"{corner.temperature:g}",
        vdd=f"{corner.vdd:g}",
        netlist=str(Path(netlist).resolve()),
        ports=" ".join(node(port) for port in ports),
        cell=cell,
        supplies="\n".join(supply_lines),
        sources="\n".join(source_lines),
        loads="\n".join(load_lines),
        holders="\n".join(holder_lines(state)) if state else "* no holders",
        saved=" ".join(saved),
        **options_line_values(options, corner.vdd),
    )


def alter_source(pin, points):
    return f"alter @v{node(pin)}[pwl] = {pwl_points(points)}"


def alter_load(pin, farads):
    return f"alter cload_{node(pin)} = {farads:.9g}"


def transient(stop, options):
    return f"tran {options.step:.6g} {stop:.9g} 0 {options.step:.6g}"


def safe_name(text):
    return re.sub(r"[^A-Za-z0-9_]+", "_", text)
