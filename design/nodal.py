# ---------------------------------------------------------------------------
# nodal.py  admittance model of the four-phase, three-stage network
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

PHASES = (0, 90, 180, 270)


@dataclass(frozen=True)
class Group:
    """A switched group of a capacitor bank, in one of its two states.

    The group's capacitor runs from the element's other node (the drive
    point for C1, the output for C2) to its own plate; the group switch joins
    the plate to the gate node and the shorting switch joins it to the other
    node. An open switch has an infinite resistance.
    """
    capacitance: float
    series: float                  # ohm, plate to gate node
    shunt: float                   # ohm, plate to other node
    plate: float = 0.0             # F to ground at each node
    gate: float = 0.0
    other: float = 0.0


@dataclass(frozen=True)
class Stage:
    r1: float
    c1: float
    r2: float
    c2: float
    r1_parasitic: float = 0.0      # rppd to bulk, half at each end
    r2_parasitic: float = 0.0
    gate_capacitance: float = 0.0  # trim gates on the gate node, to ground
    c1_groups: tuple = ()          # Group, switched parts of a C1 bank
    c2_groups: tuple = ()
    c1_other: float = 0.0          # bottom plates of the fixed parts, to ground
    c2_other: float = 0.0


@dataclass(frozen=True)
class Network:
    stages: tuple
    inverters: tuple               # one Inverter a stage
    source_resistance: float = 1e3
    switch_resistance: float = 400.0
    switch_capacitance: float = 60e-15     # a side
    load_capacitance: float = 1e-12
    mux_resistance: float = 400.0
    mux_capacitance: float = 60e-15        # a side
    pad_capacitance: float = 10e-12
    tap: int = 0                   # stage routed to the pads, 0 for none

    drive_wire: float = 0.0        # wire loads to ground
    gate_wire: float = 0.0
    output_wire: float = 0.0
    pad_wire: float = 0.0


@dataclass
class Response:
    frequency: np.ndarray
    positive: np.ndarray           # out0 / source0, positive sequence
    negative: np.ndarray           # out0 / source0, image
    pad_positive: np.ndarray = field(default=None)
    pad_negative: np.ndarray = field(default=None)

    @property
    def rejection_db(self):
        return 20 * np.log10(np.abs(self.positive) / np.abs(self.negative))

    @property
    def pad_rejection_db(self):
        return 20 * np.log10(np.abs(self.pad_positive) / np.abs(self.pad_negative))


class _Matrix:
    """Nodal admittance over a frequency vector, ground is None."""

    def __init__(self, frequency):
        self.omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        self.index = {}
        self.fixed = {}
        self.entries = []
        self.links = []

    def node(self, name):
        if name not in self.index and name not in self.fixed:
            self.index[name] = len(self.index)
        return name

    def source(self, name, voltage):
        self.fixed[name] = voltage
        return name

    def admittance(self, first, second, value):
        if first == second:
            return
        for a, b, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            if a is not None and b is not None:
                self.entries.append((a, b, sign * value))

    def conductance(self, first, second, value):
        self.links.append((first, second))
        self.admittance(first, second, np.full_like(self.omega, value, dtype=complex))

    def capacitance(self, first, second, value):
        if value:
            self.admittance(first, second, 1j * self.omega * value)

    def two_port(self, first, second, matrix):
        """Stamp a (2, 2, points) admittance between two nodes and ground."""
        for row, a in enumerate((first, second)):
            for column, b in enumerate((first, second)):
                self.entries.append((a, b, np.broadcast_to(matrix[row][column], self.omega.shape)))

    def solve(self):
        count, points = len(self.index), len(self.omega)
        matrix = np.zeros((points, count, count), dtype=complex)
        right = np.zeros((points, count), dtype=complex)
        for row, column, value in self.entries:
            if row in self.fixed:
                continue
            if column in self.fixed:
                right[:, self.index[row]] -= value * self.fixed[column]
            else:
                matrix[:, self.index[row], self.index[column]] += value
        solution = np.linalg.solve(matrix, right[..., None])[..., 0]
        return {name: solution[:, position] for name, position in self.index.items()} | {
            name: np.full(points, voltage, dtype=complex) for name, voltage in self.fixed.items()}


def _build(network, frequency, sequence):
    circuit = _Matrix(frequency)

    # sources, in90 lagging in0 for the positive sequence
    drive = []
    for step, phase in enumerate(PHASES):
        voltage = np.exp(-1j * sequence * step * np.pi / 2)
        source = circuit.source(f"src{phase}", voltage)
        if network.source_resistance:
            pin = circuit.node(f"in{phase}")
            circuit.conductance(source, pin, 1 / network.source_resistance)
        else:
            pin = source

        # phase_switch gate
        if network.switch_resistance:
            point = circuit.node(f"a{phase}")
            circuit.conductance(pin, point, 1 / network.switch_resistance)
            circuit.capacitance(pin, None, network.switch_capacitance)
            circuit.capacitance(point, None, network.switch_capacitance)
        else:
            point = pin
        circuit.capacitance(point, None, network.drive_wire)
        drive.append(point)

    # stages, C1 of phase k from drive point k + 90
    for number, (stage, inverter) in enumerate(zip(network.stages, network.inverters), start=1):
        outputs = []
        for step, phase in enumerate(PHASES):
            gate = circuit.node(f"x{number}_{phase}")
            out = circuit.node(f"y{number}_{phase}")
            lagging = drive[(step + 1) % 4]

            circuit.conductance(drive[step], gate, 1 / stage.r1)
            circuit.capacitance(lagging, gate, stage.c1)
            circuit.conductance(out, gate, 1 / stage.r2)
            circuit.capacitance(out, gate, stage.c2)
            for end in (drive[step], gate):
                circuit.capacitance(end, None, stage.r1_parasitic / 2)
            for end in (out, gate):
                circuit.capacitance(end, None, stage.r2_parasitic / 2)
            for element, other, groups in (("c1", lagging, stage.c1_groups), ("c2", out, stage.c2_groups)):
                _stamp_groups(circuit, f"{element}_{number}_{phase}", gate, other, groups)
            circuit.capacitance(lagging, None, stage.c1_other)
            circuit.capacitance(out, None, stage.c2_other)
            circuit.two_port(gate, out, inverter.admittance(circuit.omega))
            circuit.links.append((out, None))
            circuit.capacitance(gate, None, network.gate_wire + stage.gate_capacitance)
            circuit.capacitance(out, None, network.output_wire)

            # tap_mux gate of this stage, on or off
            circuit.capacitance(out, None, network.mux_capacitance)
            outputs.append(out)
        drive = outputs

    for out in drive:
        circuit.capacitance(out, None, network.load_capacitance)

    # pads, three gate sides each
    if network.tap:
        for phase in PHASES:
            pad = circuit.node(f"pad{phase}")
            circuit.conductance(f"y{network.tap}_{phase}", pad, 1 / network.mux_resistance)
            circuit.capacitance(pad, None, network.pad_capacitance + network.pad_wire + 3 * network.mux_capacitance)
    return circuit


def _stamp_groups(circuit, name, gate, other, groups):
    for index, group in enumerate(groups):
        plate = circuit.node(f"p{name}_{index}")
        circuit.capacitance(other, plate, group.capacitance)
        for end, resistance in ((gate, group.series), (other, group.shunt)):
            if not resistance > 0:
                raise ValueError(f"{name} group {index}: switch resistance {resistance}")
            if math.isfinite(resistance):
                circuit.conductance(plate, end, 1 / resistance)
        circuit.capacitance(plate, None, group.plate)
        circuit.capacitance(gate, None, group.gate)
        circuit.capacitance(other, None, group.other)


def floating_nodes(network):
    """Nodes with no resistive path to a source or ground (the inverter
    output's ro counts as one)."""
    circuit = _build(network, [1e6], +1)
    neighbours = {name: set() for name in circuit.index}
    for first, second in circuit.links:
        for a, b in ((first, second), (second, first)):
            if a in neighbours:
                neighbours[a].add(b)
    reached = set()
    frontier = [name for name, linked in neighbours.items()
                if any(other is None or other in circuit.fixed for other in linked)]
    while frontier:
        name = frontier.pop()
        if name in reached:
            continue
        reached.add(name)
        frontier += [other for other in neighbours[name] if other in neighbours and other not in reached]
    return sorted(set(circuit.index) - reached)


def node_voltages(network, frequency, sequence=+1):
    """Every node's voltage against source phase 0 at one sequence."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    return _build(network, frequency, sequence).solve()


def response(network, frequency):
    """Output and pad phase 0 against source phase 0, at both sequences."""
    if len(network.stages) != len(network.inverters) or not network.stages:
        raise ValueError("one inverter a stage is needed")
    if network.tap not in range(len(network.stages) + 1):
        raise ValueError(f"tap {network.tap} is no stage")
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    last = len(network.stages)
    result = {}
    for sequence in (+1, -1):
        voltages = _build(network, frequency, sequence).solve()
        result[sequence] = (voltages[f"y{last}_0"], voltages.get("pad0"))
    return Response(frequency, result[+1][0], result[-1][0], result[+1][1], result[-1][1])
