"""Cell results and Liberty models."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import liberty
from .stimulus import CellSpec


@dataclass
class CellResult:
    """Tables, checks and run figures of one characterised cell."""

    spec: CellSpec
    netlist_sha256: str
    area: float
    pg_pins: list            # Liberty pg_pin entries, empty without voltage maps
    related: dict            # related_power_pin and related_ground_pin, empty without voltage maps
    capacitances: dict       # input pin -> rise, fall and mean capacitance
    delays: dict             # (pin, table name) -> clock-to-Q table
    constraints: dict        # (pin, kind, edge) -> constraint table, misses included
    checks: list
    references: dict         # reference key -> accepted clock-to-Q reference
    misses: list             # (arc, error, allowed) of each arc outside its bound
    transients: int
    restarts: int
    state_nodes: list
    batches: int
    parts: dict              # part of the work -> its runs and seconds
    evaluations: dict        # part of the work -> evaluations of each searched entry
    refinements: dict        # arc -> refinement rounds
    simulation_seconds: float
    worker_seconds: float
    wall_seconds: float
    kept_raw: str | None

    def report(self):
        """Report record of the cell, with its keys in the report's order."""
        delays = self.delays
        constraints = self.constraints
        return {
            "cell": self.spec.name,
            "netlist_sha256": self.netlist_sha256,
            "capacitance_f": self.capacitances,
            "own_checks": self.checks,
            "references": [{"view": key[0], "captured": int(key[1]), "clock_slew": key[2],
                            "data_slew": key[3] if len(key) == 4 else None, "kind": "hold" if len(key) == 4 else "setup",
                            "skew": reference.skew, "clock_to_q": reference.value, "runs": reference.evaluations}
                           for key, reference in sorted(self.references.items())],
            "misses": [{"arc": " ".join(key), "error_s": error, "allowed_s": allowed}
                       for key, error, allowed in self.misses],
            "transients": self.transients,
            "restarted_runs": self.restarts,
            "state_nodes": self.state_nodes,
            "batches": self.batches,
            "parts": {part: dict(figures, evaluations_per_entry=entry_figures(self.evaluations.get(part)))
                      for part, figures in self.parts.items()},
            "refinements": {" ".join(arc): self.refinements.get(arc, 0) for arc in constraints},
            "simulation_seconds": round(self.simulation_seconds, 1),
            "worker_seconds": round(self.worker_seconds, 1),
            "wall_seconds": round(self.wall_seconds, 1),
            "kept_raw": self.kept_raw,
            "delay_grid": [list(map(float, axis)) for axis in
                           (delays[next(iter(delays))].index_1, delays[next(iter(delays))].index_2)],
            "constraint_grids": {" ".join(arc): [list(map(float, table.index_1)), list(map(float, table.index_2))]
                                 for arc, table in constraints.items()},
            "tables": {" ".join(key): table_record(table) for key, table in [*delays.items(), *constraints.items()]},
        }

    def model(self):
        """Liberty view of the cell, without the constraint arcs that miss their bound."""
        missed = {key for key, _, _ in self.misses}
        written = {key: table for key, table in self.constraints.items() if key not in missed}
        return cell_model(self.spec, self.area, self.pg_pins, self.related, self.capacitances, self.delays, written)


def table_record(table):
    return {"index_1": [float(value) for value in table.index_1], "index_2": [float(value) for value in table.index_2],
            "values": [[float(value) for value in row] for row in table.values]}


def entry_figures(evaluations):
    """Mean and largest evaluations per searched entry, or None for a part without searches."""
    if not evaluations:
        return None
    return {"entries": len(evaluations), "mean": round(float(np.mean(evaluations)), 2), "largest": max(evaluations)}


def cell_model(spec, area, pg_pins, related, capacitances, delays, constraints):
    """Liberty view of one characterised cell, with the constraints keyed (pin, kind, edge)."""
    delay_variables = ("input_net_transition", "total_output_net_capacitance")
    constraint_variables = ("related_pin_transition", "constrained_pin_transition")

    def table(source, variables):
        return liberty.Table(source.index_1, source.index_2, source.values, *variables)

    written = {(arc.pin, arc.timing_type): arc for arc in spec.roles.arcs()} if spec.roles else {}
    pins = []
    for pin in spec.inputs if spec.roles is None else spec.roles.inputs:
        cap = capacitances[pin]
        arcs = []
        for kind in ("setup", "hold"):
            found = {f"{edge}_constraint": table(constraints[(pin, kind, edge)], constraint_variables)
                     for edge in ("rise", "fall") if (pin, kind, edge) in constraints}
            if found:
                role = written.get((pin, f"{kind}_rising"))
                arcs.append(liberty.Arc(spec.clock, f"{kind}_rising", None, found,
                                        role.when if role else None, role.sdf_cond if role else None))
        pins.append(liberty.Pin(name=pin, direction="input", capacitance=cap["mean"],
                                rise_capacitance=cap["rise"], fall_capacitance=cap["fall"],
                                clock=pin == spec.clock, arcs=arcs, **related))
    for pin, inverted in spec.outputs.items():
        found = {name: table(delays[(pin, name)], delay_variables)
                 for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                 if (pin, name) in delays}
        arcs = [liberty.Arc(spec.clock, "rising_edge", None, found)] if found else []
        function = spec.ff["state_inverted"] if inverted else spec.ff["state"]
        pins.append(liberty.Pin(name=pin, direction="output", function=function, arcs=arcs, **related))
    ff = liberty.FlipFlop(**spec.ff)
    return liberty.CellModel(name=spec.name, area=area, pg_pins=pg_pins, pins=pins, ff=ff)
