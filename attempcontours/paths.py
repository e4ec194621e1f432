"""Timed path check."""

from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, kits, measure
from .stimulus import SETTLE_PER_FARAD, CellSpec, CharacteriseError
from .ngspice import Evaluation, SimulationError, run_batch

LIMIT_PCT = 10.0
CLOCK_SLEW = 0.2e-9
WIRE_LOAD = 20e-15
OFF_GRID_PCT = 1.0
DIGITS = 6
STA_TIMEOUT = 60.0
SPICE_SECONDS = 10.0
SENSES = ("rise", "fall")
TOP = "timed_path"
NET = "launch_q"
RUN_FIRST = "run `python3 -m attempcontours run` first"

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
UNIT_LINE = re.compile(r"^\s*(time|capacitance)\s+(\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)?([fpnumk]?)(s|F)\s*$")
UNIT_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
COLUMNS = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")


class PathError(Exception):
    pass


@dataclass(frozen=True)
class StaPath:
    """One data arrival from the OpenSTA report, in SI."""

    arrival: float
    slew: float
    load: float
    constrained: bool = True


@dataclass(frozen=True)
class PathFigure:
    sense: str
    sta_s: float
    spice_s: float

    @property
    def error_pct(self) -> float:
        return 100.0 * (self.sta_s - self.spice_s) / self.spice_s


@dataclass
class PathReport:
    kit: str
    corner: str
    cell: str
    liberty: str
    clock_slew_s: float
    wire_load_f: float
    limit_pct: float
    figures: dict[str, PathFigure]
    worst: str
    settings: str
    sta_load_f: dict[str, float] = field(default_factory=dict)
    sta_slew_s: dict[str, float] = field(default_factory=dict)
    spice_slew_s: dict[str, float] = field(default_factory=dict)
    sta_constrained: dict[str, bool] = field(default_factory=dict)

    def lines(self) -> list[str]:
        lines = [f"{self.kit} {self.corner} {self.cell}: {self.settings}"]
        for sense, figure in self.figures.items():
            note = "" if self.sta_constrained.get(sense, True) else ", unconstrained in OpenSTA (no setup table)"
            lines.append(f"  {sense}: OpenSTA {figure.sta_s * 1e12:.2f} ps, ngspice {figure.spice_s * 1e12:.2f} ps, "
                         f"error {figure.error_pct:+.2f}% (limit {self.limit_pct:g}%){note}")
        return lines


def path_name(cell: str, sense: str, output: str = "Q", data: str = "D", clock: str = "CLK") -> str:
    return f"clock -> launch/{clock} -> launch/{output} -> capture/{data} of {cell} ({sense})"


# Judging

def judge(figures, limit_pct: float = LIMIT_PCT, name=None) -> PathFigure:
    """Worst figure by size of error; PathError when any error passes the limit."""
    figures = list(figures)
    if not figures:
        raise PathError("no path figures to judge")
    name = name or (lambda sense: sense)
    for figure in figures:
        if not (math.isfinite(figure.sta_s) and math.isfinite(figure.spice_s)) or figure.spice_s <= 0:
            raise PathError(f"path {name(figure.sense)}: OpenSTA {figure.sta_s:.6g} s, "
                            f"ngspice {figure.spice_s:.6g} s cannot be compared")
    ranked = sorted(figures, key=lambda figure: abs(figure.error_pct), reverse=True)
    failing = [figure for figure in ranked if abs(figure.error_pct) > limit_pct]
    if failing:
        shown = "; ".join(f"path {name(figure.sense)}: OpenSTA {figure.sta_s * 1e12:.3f} ps, "
                          f"ngspice {figure.spice_s * 1e12:.3f} ps, error {figure.error_pct:+.2f}%"
                          for figure in failing)
        raise PathError(f"{shown} (limit {limit_pct:g}% of ngspice)")
    return ranked[0]


# Settings

def check_settings(grids: dict, clock_slew: float, wire_load: float, liberty_path) -> str:
    """Text naming the settings; PathError when one lies outside the delay table or on a grid point."""
    slews, loads = grids["delay"]
    described = []
    for what, value, index, unit, scale in (("clock transition", clock_slew, slews, "ns", 1e9),
                                            ("wire load", wire_load, loads, "fF", 1e15)):
        low, high = float(index[0]), float(index[-1])
        if not low < value < high:
            raise PathError(f"{liberty_path}: {what} {value * scale:g} {unit} lies outside the written table "
                            f"({low * scale:g} to {high * scale:g} {unit})")
        nearest = float(index[np.argmin(np.abs(index - value))])
        if abs(nearest - value) <= OFF_GRID_PCT / 100 * value:
            raise PathError(f"{liberty_path}: {what} {value * scale:g} {unit} sits on the grid point "
                            f"{nearest * scale:g} {unit}; choose a value between grid points")
        described.append(f"{what} {value * scale:g} {unit} (table {low * scale:g} to {high * scale:g} {unit}, "
                         f"nearest grid point {nearest * scale:g} {unit})")
    return " and ".join(described) + ", inside the written delay table and off its grid points"


# OpenSTA

def verilog(spec: CellSpec, output: str) -> str:
    ports = ["clock", "data"] + [pin.lower() for pin in spec.inactive]
    lines = [f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in ports]
    lines.append(f"  wire {NET};")
    for instance, data_net, output_net in (("launch", "data", NET), ("capture", NET, None)):
        pins = [f".{spec.clock}(clock)", f".{spec.data}({data_net})"]
        pins += [f".{pin}({pin.lower()})" for pin in spec.inactive]
        pins += [f".{pin}({output_net if pin == output and output_net else ''})" for pin in spec.outputs]
        lines.append(f"  {spec.name} {instance} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_sta(script: Path, timeout: float = STA_TIMEOUT) -> str:
    """Run OpenSTA on a script in its folder and return its output."""
    program = shutil.which("sta")
    if program is None:
        raise PathError("sta (OpenSTA) not found on PATH, so the paths cannot be timed")
    log = script.with_suffix(".log")
    try:
        done = subprocess.run([program, "-no_init", "-no_splash", "-exit", script.name], cwd=script.parent,
                              capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise PathError(f"sta did not finish {script} in {timeout:g} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-6:])
        raise PathError(f"sta exited with {done.returncode} on {script} (log {log})\n{tail}")
    return text


def _unit(line: str, where: str) -> tuple[str, float]:
    found = UNIT_LINE.match(line)
    if found is None:
        raise PathError(f"{where}: cannot parse the unit line {line.strip()!r}")
    kind, count, prefix, _ = found.groups()
    return kind, float(count or 1) * UNIT_PREFIXES[prefix]


def _sections(text: str, where: str) -> dict[str, list[str]]:
    sections: dict[str, list[str]] = {}
    current = None
    for line in text.splitlines():
        if line.startswith("@@ "):
            current = line[3:].strip()
            if current in sections:
                raise PathError(f"{where}: the report holds section {current!r} twice")
            sections[current] = []
        elif re.match(r"^\s*(Error|Warning)\b", line):
            raise PathError(f"{where}: OpenSTA reported {line.strip()!r}")
        elif current is not None:
            sections[current].append(line)
    missing = [name for name in ["units"] + [f"path {sense}" for sense in SENSES] + ["end"] if name not in sections]
    if missing:
        raise PathError(f"{where}: the report has no {', '.join(missing)} section (OpenSTA stopped early)")
    return sections


def _path(lines: list[str], sense: str, cell: str, pins: dict, units: dict, where: str) -> StaPath:
    """Parse one full-format report_checks section."""
    context = f"{where}, {sense} path"
    rows = [line for line in lines if line.strip()]
    if any(line.strip() == "No paths found." for line in rows):
        raise PathError(f"{context}: OpenSTA found no path from launch/{pins['clock']} to capture/{pins['data']}")
    if len(rows) < 4 or not rows[0].startswith("Startpoint: launch ") or not rows[1].startswith("Endpoint: capture "):
        raise PathError(f"{context}: no Startpoint launch and Endpoint capture lines")
    groups = [line.split(":", 1)[1].strip() for line in rows if line.startswith("Path Group:")]
    if len(groups) != 1:
        raise PathError(f"{context}: expected one Path Group line, found {len(groups)}")
    constrained = groups[0] != "unconstrained"
    header = next((number for number, line in enumerate(rows) if COLUMNS.match(line)), None)
    if header is None or header + 1 >= len(rows) or set(rows[header + 1].strip()) != {"-"}:
        raise PathError(f"{context}: no Cap Slew Delay Time Description column header")

    # Match the arrival rows in order
    edge = "^" if sense == "rise" else "v"
    space = r"\s+"
    expected = [
        ("launch clock", rf"^\s*{NUMBER}{space}{NUMBER}{space}{NUMBER}\s+\^ launch/{re.escape(pins['clock'])} "
                         rf"\({re.escape(cell)}\)$"),
        ("launch output", rf"^\s*({NUMBER}){space}({NUMBER}){space}({NUMBER}){space}({NUMBER})\s+([\^v]) "
                          rf"launch/{re.escape(pins['output'])} \({re.escape(cell)}\)$"),
        ("capture data", rf"^\s*({NUMBER}){space}({NUMBER}){space}({NUMBER})\s+([\^v]) "
                         rf"capture/{re.escape(pins['data'])} \({re.escape(cell)}\)$"),
        ("arrival", rf"^\s*({NUMBER})\s+data arrival time$"),
    ]
    # OpenSTA leaves out the clock rows of an unconstrained path
    if constrained:
        expected[:0] = [
            ("clock", rf"^\s*{NUMBER}{space}{NUMBER}{space}{NUMBER}\s+clock clock \(rise edge\)$"),
            ("network", rf"^\s*{NUMBER}{space}{NUMBER}\s+clock network delay \(ideal\)$"),
        ]
    found = {}
    for offset, (label, pattern) in enumerate(expected):
        position = header + 2 + offset
        line = rows[position] if position < len(rows) else ""
        match = re.match(pattern, line)
        if match is None:
            raise PathError(f"{context}: expected the {label} row, found {line.strip()!r}")
        found[label] = match.groups()

    # Cross-check the rows
    load, _, _, output_time, output_edge = found["launch output"]
    data_slew, wire_delay, data_time, data_edge = found["capture data"]
    (arrival,) = found["arrival"]
    if output_edge != edge or data_edge != edge:
        raise PathError(f"{context}: the report shows edge {data_edge!r} at capture/{pins['data']}, expected {edge!r}")
    step = 1.5 * 10.0 ** -DIGITS
    if (float(data_time) != float(arrival)
            or not math.isclose(float(output_time) + float(wire_delay), float(data_time), rel_tol=0, abs_tol=step)):
        raise PathError(f"{context}: arrival {arrival} differs from the row times {output_time} and {data_time}")

    # Check the closing part
    rest = rows[header + 2 + len(expected):]
    if constrained:
        negated = [line for line in rest if re.match(rf"^\s*{NUMBER}\s+data arrival time$", line)]
        if len(negated) != 1 or float(negated[0].split()[0]) != -float(arrival) or "slack" not in rest[-1]:
            raise PathError(f"{context}: the slack part does not repeat the arrival {arrival}")
    elif len(rest) != 2 or set(rest[0].strip()) != {"-"} or rest[1].strip() != "(Path is unconstrained)":
        raise PathError(f"{context}: an unconstrained path must end with '(Path is unconstrained)'")
    return StaPath(arrival=float(arrival) * units["time"], slew=float(data_slew) * units["time"],
                   load=float(load) * units["capacitance"], constrained=constrained)


def parse_report(text: str, cell: str, pins: dict, where="OpenSTA report") -> tuple[dict, dict[str, StaPath]]:
    """Units and data arrival of each sense from the output of the path script."""
    sections = _sections(text, where)
    units = {}
    for line in sections["units"]:
        if line.strip().split(" ")[0] in ("time", "capacitance"):
            kind, value = _unit(line, where)
            units[kind] = value
    for kind in ("time", "capacitance"):
        if kind not in units:
            raise PathError(f"{where}: report_units gives no {kind} unit")
    paths = {sense: _path(sections[f"path {sense}"], sense, cell, pins, units, where) for sense in SENSES}
    return units, paths


def time_paths(liberty_path: Path, spec: CellSpec, output: str, header, clock_slew: float, wire_load: float,
               folder: Path) -> dict[str, StaPath]:
    folder.mkdir(parents=True, exist_ok=True)
    liberty_path = Path(liberty_path).resolve()
    if re.search(r"[{}\s\\]", str(liberty_path)) or re.search(r"[{}\s\\]", str(folder.resolve())):
        raise PathError(f"{liberty_path}: the path cannot be quoted in an OpenSTA script")
    netlist = folder / f"{TOP}.v"
    netlist.write_text(verilog(spec, output))
    case_lines = [f"set_case_analysis {level} [get_ports {pin.lower()}]" for pin, level in spec.inactive.items()]
    script = folder / f"{TOP}.tcl"
    script.write_text(decks.fill(
        "timed_path.tcl",
        liberty=str(liberty_path),
        netlist=str(netlist.resolve()),
        top=TOP,
        period=f"{100 * clock_slew / header.time_unit:.6g}",
        clock_slew=f"{clock_slew / header.time_unit:.9g}",
        case_analysis="\n".join(case_lines),
        wire_load=f"{wire_load / header.capacitance_unit:.9g}",
        net=NET,
        launch="launch",
        capture="capture",
        clock_pin=spec.clock,
        data_pin=spec.data,
        digits=DIGITS,
    ))
    text = run_sta(script)
    pins = {"clock": spec.clock, "data": spec.data, "output": output}
    units, paths = parse_report(text, spec.name, pins, str(script.with_suffix(".log")))

    # Script values were written in the library's units
    for kind, expected in (("time", header.time_unit), ("capacitance", header.capacitance_unit)):
        if not math.isclose(units[kind], expected, rel_tol=1e-9):
            raise PathError(f"{liberty_path}: OpenSTA reports {kind} in units of {units[kind]:g}, "
                            f"the library header gives {expected:g}")
    return paths


# ngspice

def simulate_paths(kit, corner, spec: CellSpec, output: str, netlist: Path, thresholds, clock_slew: float,
                   wire_load: float, folder: Path) -> dict[str, tuple[float, float]]:
    """Clock threshold to capture-D threshold and the D slew, by data sense."""
    vdd = corner.vdd
    ramp = max(thresholds.ramp_time(clock_slew, True), thresholds.ramp_time(clock_slew, False))
    settle = ramp + 1e-9 + SETTLE_PER_FARAD * wire_load
    first = 0.2e-9 + ramp
    edges = [first, first + 2 * settle, first + 4 * settle]
    stop = float(f"{edges[2] + settle:.9g}")
    horizon = 2 * stop

    # Stimulus: store 0, launch a rise, launch a fall
    clock_points = decks.clock_wave(edges, settle, clock_slew, vdd, thresholds, horizon)
    data_points = decks.waveform(False, [decks.Edge(edges[0] + 1.5 * settle, True, clock_slew),
                                         decks.Edge(edges[1] + 1.5 * settle, False, clock_slew)],
                                 vdd, thresholds, horizon)

    # Connect both instances
    ports = decks.subckt_ports(netlist, spec.name)
    supplies = kit.port_voltages(corner)
    connections = {}
    for instance, data_node in (("launch", "data"), ("capture", NET)):
        nodes = []
        for port in ports:
            if port in supplies:
                nodes.append(decks.node(port))
            elif port == spec.clock:
                nodes.append("clock")
            elif port == spec.data:
                nodes.append(data_node)
            elif port in spec.inactive:
                nodes.append(f"tie_{decks.node(port)}")
            elif port == output and instance == "launch":
                nodes.append(NET)
            elif port in spec.outputs:
                nodes.append(f"{instance}_{decks.node(port)}")
            else:
                raise PathError(f"{spec.name} in {netlist} has a port the path does not connect: {port}")
        connections[instance] = " ".join(nodes)

    def pwl(points):
        return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"

    supply_lines = [f"v{decks.node(port)} {decks.node(port)} 0 {level:.9g}" for port, level in supplies.items()
                    if port in ports]
    source_lines = [f"vclock clock 0 {pwl(clock_points)}", f"vdata data 0 {pwl(data_points)}"]
    source_lines += [f"vtie_{decks.node(pin)} tie_{decks.node(pin)} 0 {vdd if level else 0.0:.9g}"
                     for pin, level in spec.inactive.items()]
    options = decks.SimOptions()
    circuit = decks.fill(
        "path.sp",
        title=f"AtTempContours timed path of {spec.name} at {corner.name}",
        model_lines="\n".join(kit.model_lines(corner, folder)),
        temperature=f"{corner.temperature:g}",
        vdd=f"{vdd:g}",
        netlist=str(Path(netlist).resolve()),
        launch_ports=connections["launch"],
        capture_ports=connections["capture"],
        cell=spec.name,
        supplies="\n".join(supply_lines),
        sources="\n".join(source_lines),
        net=NET,
        wire_load=f"{wire_load:.9g}",
        **decks.options_line_values(options, vdd),
    )
    evaluation = Evaluation(name="path", setup=[], analysis=decks.transient(stop, options),
                            vectors=["v(clock)", "v(data)", f"v({NET})"], plot="Transient Analysis",
                            stop_time=stop)
    raw = run_batch(folder, circuit, [evaluation], SPICE_SECONDS, kit.spiceinit())["path"]

    # Measure each launched edge
    time, clock, data = raw["time"], raw["v(clock)"], raw[f"v({NET})"]
    found = {}
    for sense, edge in (("rise", edges[1]), ("fall", edges[2])):
        rising = sense == "rise"
        start = edge - ramp
        try:
            t_clock, delay = measure.delay(time, clock, data, vdd, thresholds, True, rising, start)
            slew = measure.transition(time, data, vdd, thresholds, rising, t_clock)
        except measure.MeasureError as problem:
            raise PathError(f"{folder}: {sense} path of {spec.name}: {problem}") from None
        if delay is None or slew is None:
            raise PathError(f"{folder}: capture/{spec.data} of {spec.name} shows no complete {sense} "
                            f"after the clock edge at {edge * 1e9:.3f} ns")
        settled = float(np.interp(edge + 1.9 * settle, time, data))
        target = vdd if rising else 0.0
        if abs(settled - target) > 0.02 * vdd:
            raise PathError(f"{folder}: capture/{spec.data} of {spec.name} is at {settled:.3f} V, "
                            f"not settled to {target:.3f} V before the next clock edge")
        found[sense] = (delay, slew)
    return found


# Whole check

def check_paths(kit, corner, liberty_path, cell, netlist, workdir, clock_slew: float = CLOCK_SLEW,
                wire_load: float = WIRE_LOAD, limit_pct: float = LIMIT_PCT) -> PathReport:
    """Time launch-to-capture paths with OpenSTA and ngspice and compare them."""
    corner = kit.corner(corner)
    liberty_path = Path(liberty_path)
    netlist = Path(netlist)
    workdir = Path(workdir)
    for what, path in (("written library", liberty_path), ("extracted netlist", netlist)):
        if not path.is_file():
            raise PathError(f"{what} {path} is missing; {RUN_FIRST}")
    try:
        spec = CellSpec.from_kit(cell, kit.cell_roles(cell))
    except (kits.KitError, CharacteriseError) as problem:
        raise PathError(str(problem)) from None
    output = next((pin for pin, inverted in spec.outputs.items() if not inverted), None)
    if output is None:
        raise PathError(f"{kit.path}: cell {cell} has no output that carries the stored state")

    # Thresholds and units
    try:
        kit_header = kits.read_liberty_header(corner.liberty)
        header = kits.read_liberty_header(liberty_path)
        grids = kits.read_kit_grids(liberty_path, cell, output=output, data=spec.data)
    except kits.KitError as problem:
        raise PathError(str(problem)) from None
    if header.thresholds != kit_header.thresholds or header.slew_derate != kit_header.slew_derate:
        raise PathError(f"{liberty_path}: thresholds differ from the kit's Liberty header {corner.liberty}")
    thresholds = measure.Thresholds.from_header(kit_header.thresholds, kit_header.slew_derate)
    settings = check_settings(grids, clock_slew, wire_load, liberty_path)

    # Time both ways
    sta_paths = time_paths(liberty_path, spec, output, header, clock_slew, wire_load, workdir / "sta")
    try:
        spice = simulate_paths(kit, corner, spec, output, netlist, thresholds, clock_slew, wire_load,
                               workdir / "spice")
    except (SimulationError, decks.DeckError, kits.KitError) as problem:
        raise PathError(f"ngspice run of the {cell} path failed: {problem}") from None

    figures = {sense: PathFigure(sense, sta_paths[sense].arrival, spice[sense][0]) for sense in SENSES}
    worst = judge(figures.values(), limit_pct,
                  lambda sense: f"{kit.name} {corner.name} " + path_name(cell, sense, output, spec.data, spec.clock))
    return PathReport(
        kit=kit.name, corner=corner.name, cell=cell, liberty=str(liberty_path), clock_slew_s=clock_slew,
        wire_load_f=wire_load, limit_pct=limit_pct, figures=figures, worst=worst.sense, settings=settings,
        sta_load_f={sense: path.load for sense, path in sta_paths.items()},
        sta_slew_s={sense: path.slew for sense, path in sta_paths.items()},
        spice_slew_s={sense: values[1] for sense, values in spice.items()},
        sta_constrained={sense: path.constrained for sense, path in sta_paths.items()},
    )
