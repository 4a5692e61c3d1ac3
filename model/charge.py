"""Charge engine: a capacitor arrangement stepped through its flip, with ideal or RC switches."""
from dataclasses import dataclass

import numpy as np

from .netlist import FLYING, GROUND

CP = 80e-12
TERMINALS = ("VA", "VB")
HOLD = {"a": "hold_a", "b": "hold_b"}
# Every node gets this much capacitance to ground in the model, so that the nodal capacitance matrix
# can be inverted while a capacitor floats whole in a gap. It is 1e-8 of Cp.
FLOOR_F = 1e-18


@dataclass(frozen=True)
class Element:
    name: str
    a: str
    b: str
    farads: float


@dataclass(frozen=True)
class Path:
    """A conduction path, closed while its line is on (or off, for a reset path)."""
    name: str
    a: str
    b: str
    line: object
    closed_when_on: bool = True


@dataclass(frozen=True)
class Interval:
    seconds: float
    lines: frozenset
    phase: int
    charge: float = 0.0


class Network:
    def __init__(self, elements, paths, floor=FLOOR_F):
        for element in elements:
            if not element.farads > 0:
                raise ValueError(f"{element.name}: capacitance {element.farads} is not positive")
        self.elements = list(elements)
        self.paths = list(paths)
        names = {element.a for element in elements} | {element.b for element in elements}
        names |= {path.a for path in paths} | {path.b for path in paths}
        names.discard(GROUND)
        missing = [node for node in TERMINALS if node not in names]
        if missing:
            raise ValueError(f"the network has no terminal {missing}")
        self.nodes = sorted(names)
        self.index = {node: k for k, node in enumerate(self.nodes)}
        size = len(self.nodes)
        matrix = np.eye(size) * floor
        for element in self.elements:
            self._stamp(matrix, element.a, element.b, element.farads)
        self.cmatrix = matrix
        self._cache = {}
        self._values = {}

    @classmethod
    def from_array(cls, array, cp=CP, parasitics=True):
        """The array's flying capacitors and switches with Cp across the terminals.

        With parasitics, every other capacitor of the netlist is kept (bottom plates and wire loads),
        and each bootstrapped switch's bottom plate is charged from its node A while the switch is
        closed and emptied to ground while it is open.
        """
        elements = [Element("Cp", "VA", "VB", cp)]
        for cap in array.capacitors:
            if parasitics or cap.name in FLYING:
                elements.append(Element(cap.name, cap.a, cap.b, cap.farads))
        paths = [Path(switch.name, switch.a, switch.b, switch.line) for switch in array.switches]
        if parasitics:
            for switch in array.switches:
                if switch.name in array.boot_bottoms:
                    bottom = f"{switch.name}.BOT"
                    elements.append(Element(f"{switch.name}.CBOT", bottom, GROUND,
                                            array.boot_bottoms[switch.name]))
                    paths.append(Path(f"{switch.name}.bot", bottom, switch.a, switch.line))
                    paths.append(Path(f"{switch.name}.reset", bottom, GROUND, switch.line, False))
        # the rectifier's cross-coupled NMOS hold the low terminal outside the array's phases
        paths += [Path("hold_a", "VA", GROUND, HOLD["a"]), Path("hold_b", "VB", GROUND, HOLD["b"])]
        return cls(elements, paths)

    def _stamp(self, matrix, a, b, value):
        ia, ib = self.index.get(a), self.index.get(b)
        if ia is not None:
            matrix[ia, ia] += value
        if ib is not None:
            matrix[ib, ib] += value
        if ia is not None and ib is not None:
            matrix[ia, ib] -= value
            matrix[ib, ia] -= value

    def closed(self, lines):
        return tuple(k for k, path in enumerate(self.paths)
                     if (path.line in lines) == path.closed_when_on)

    def injection(self, charge, side):
        """Node charges of the transducer moving charge in the flip's direction, from the terminal
        that was high into the one that the flip raises."""
        high, low = ("VA", "VB") if side == "a" else ("VB", "VA")
        vector = np.zeros(len(self.nodes))
        vector[self.index[low]] += charge
        vector[self.index[high]] -= charge
        return vector

    # ideal switches

    def share(self, volts, closed, injected):
        """Node voltages after the closed paths merge their nodes. Each merged node keeps the charge
        that its plates held, so charge is conserved at every switching and shared with Cp."""
        parent = {node: node for node in self.nodes + [GROUND]}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for k in closed:
            path = self.paths[k]
            ra, rb = root(path.a), root(path.b)
            if ra != rb:
                parent[ra] = rb
        ground = root(GROUND)
        groups = sorted({root(node) for node in self.nodes} - {ground})
        position = {group: k for k, group in enumerate(groups)}
        membership = np.zeros((len(groups), len(self.nodes)))
        for node, k in self.index.items():
            group = root(node)
            if group != ground:
                membership[position[group], k] = 1.0
        charges = self.cmatrix @ volts + injected
        system = membership @ self.cmatrix @ membership.T
        solved = np.linalg.solve(system, membership @ charges)
        return membership.T @ solved

    # resistive switches

    def propagator(self, closed, ohms, seconds):
        """(Phi, Psi) with V(end) = Phi V(start) + Psi J for a constant injected current vector J.

        The stretch is solved exactly as a linear RC network through the modes of C^-1 G, so one
        stretch gives the settling of every node at once."""
        key = (closed, tuple(ohms), seconds)
        if key in self._cache:
            return self._cache[key]
        size = len(self.nodes)
        conductance = np.zeros((size, size))
        for k, resistance in zip(closed, ohms):
            if not resistance > 0:
                raise ValueError(f"{self.paths[k].name}: on-resistance {resistance} is not positive")
            path = self.paths[k]
            self._stamp(conductance, path.a, path.b, 1.0 / resistance)
        lower = np.linalg.cholesky(self.cmatrix)
        inverse = np.linalg.inv(lower)
        rates, modes = np.linalg.eigh(inverse @ conductance @ inverse.T)
        rates = np.clip(rates, 0.0, None)
        decay = np.exp(-rates * seconds)
        with np.errstate(divide="ignore", invalid="ignore"):
            gain = np.where(rates * seconds > 1e-12, -np.expm1(-rates * seconds) / rates, seconds)
        left = inverse.T @ modes
        phi = left @ np.diag(decay) @ modes.T @ lower.T
        psi = left @ np.diag(gain) @ modes.T @ inverse
        self._cache[key] = (phi, psi)
        return phi, psi

    def flip(self, volts, intervals, side, ohms=None):
        """Steps one flip. ohms(path name, phase, side) gives on-resistances; None means ideal switches."""
        volts = np.array(volts, dtype=float)
        for interval in intervals:
            closed = self.closed(interval.lines)
            injected = self.injection(interval.charge, side)
            if ohms is None:
                volts = self.share(volts, closed, injected)
            else:
                key = (ohms, closed, interval.phase, side)
                if key not in self._values:
                    self._values[key] = [ohms(self.paths[k].name, interval.phase, side) for k in closed]
                phi, psi = self.propagator(closed, self._values[key], interval.seconds)
                volts = phi @ volts + psi @ (injected / interval.seconds)
        return volts

    def element_volts(self, volts, name):
        element = next(element for element in self.elements if element.name == name)
        return self.node(volts, element.a) - self.node(volts, element.b)

    def node(self, volts, name):
        return 0.0 if name == GROUND else float(volts[self.index[name]])


@dataclass
class SteadyFlip:
    volts: np.ndarray
    vr: float
    levels: list


def start_volts(network, internal, vrect, side):
    volts = np.zeros(len(network.nodes))
    volts[[network.index[node] for node in network.nodes if node not in TERMINALS]] = internal
    volts[network.index["VA" if side == "a" else "VB"]] = vrect
    return volts


def steady_flip(network, flips, vrect, ohms=None):
    """The A-flip of the periodic steady state, where each flip leaves the array as it found it.

    flips is {"a": intervals, "b": intervals}. Between flips the array floats, and the rectifier puts
    the high terminal at VRECT and the low one at ground. Returns the node voltages at the end of the
    A-flip, its rebuilt voltage and the node voltages at the end of each of its stretches.
    """
    inner = [network.index[node] for node in network.nodes if node not in TERMINALS]

    def cycle(state):
        after_a = network.flip(start_volts(network, state, vrect, "a"), flips["a"], "a", ohms)
        after_b = network.flip(start_volts(network, after_a[inner], vrect, "b"), flips["b"], "b", ohms)
        return after_b[inner]

    # the cycle is affine in the state, so its fixed point is one linear solve
    offset = cycle(np.zeros(len(inner)))
    matrix = np.column_stack([cycle(unit) - offset for unit in np.eye(len(inner))])
    state = np.linalg.solve(np.eye(len(inner)) - matrix, offset)
    volts = start_volts(network, state, vrect, "a")
    levels = []
    for interval in flips["a"]:
        volts = network.flip(volts, [interval], "a", ohms)
        levels.append(volts.copy())
    vr = network.node(volts, "VB") - network.node(volts, "VA")
    return SteadyFlip(volts, vr, levels)
