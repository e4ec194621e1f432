"""Stored states for restarted runs."""

import hashlib
from dataclasses import dataclass

import numpy as np

from . import decks

# A restarted run begins at least this long before its stimulus leaves its donor's
GUARD = 1e-12


class StateError(Exception):
    pass


def circuit_digest(circuit):
    return hashlib.sha256(circuit.encode()).hexdigest()


@dataclass
class Donor:
    name: str
    waves: dict
    loads: dict
    time: np.ndarray
    states: np.ndarray


class StateStore:
    """Donors of one cell, and the start each new run can take from them."""

    def __init__(self, nodes, tolerance, circuit):
        self.nodes = list(nodes)
        self.tolerance = tolerance
        # A state only holds in the circuit that stored it: same netlist, models, temperature and
        # options, so the store belongs to one circuit text
        self.circuit = circuit_digest(circuit)
        # Donors by the group key their runs give them, in the order they were stored
        self.donors = {}

    def vectors(self):
        return [f"v({name})" for name in self.nodes]

    def check_circuit(self, circuit, what):
        if circuit_digest(circuit) != self.circuit:
            raise StateError(f"{what} uses another circuit than the stored states")

    def add(self, group, name, waves, loads, raw, circuit):
        """Keep the state nodes of a donor's raw file under `group`; a node missing from it is an
        error. The raw file's times count from time zero of the stimulus."""
        self.check_circuit(circuit, f"donor {name}")
        try:
            states = np.column_stack([raw[vector] for vector in self.vectors()])
        except KeyError as missing:
            raise StateError(f"donor {name} did not store every state node: {missing.args[0]}") from None
        donor = Donor(name, {pin: list(points) for pin, points in waves.items()}, dict(loads),
                      np.array(raw["time"], dtype=float), states)
        self.donors.setdefault(group, []).append(donor)

    def start(self, waves, loads, groups, latest, circuit):
        """(start time, state by node, donor name) of the donor of `groups` whose stimulus agrees
        with `waves` longest, or None where none agrees past its first time point. The start lies
        at least GUARD before `latest`, the first time that the run's measurement reads. Of donors
        that give the same start, the first in the order of `groups` and of storing is taken."""
        self.check_circuit(circuit, "a run")
        best = None
        for donor in [donor for group in groups for donor in self.donors.get(group, [])]:
            if donor.loads != loads or set(donor.waves) != set(waves):
                continue
            agreed = min(decks.agreement(waves[pin], donor.waves[pin], self.tolerance) for pin in waves)
            index = int(np.searchsorted(donor.time, min(agreed, latest) - GUARD, side="right")) - 1
            if index < 0 or not donor.time[index] > 0:
                continue
            if best is None or donor.time[index] > best[0]:
                best = (float(donor.time[index]), donor, index)
        if best is None:
            return None
        start, donor, index = best
        return start, dict(zip(self.nodes, map(float, donor.states[index]))), donor.name
