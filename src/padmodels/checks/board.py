# Board nets of the pad ring

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..errors import PadModelsError

SPEF_HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "{design}"
*DATE "none"
*VENDOR "padmodels"
*PROGRAM "padmodels board nets, generated from {source}"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""

SPEF_DIRECTION = {"input": "I", "output": "O", "inout": "B"}
# Resistance in Ohm that joins a lumped net's pad pin to its port in SPEF
JOIN = 1e-3


class BoardError(PadModelsError):
    """A board net that can't be described or written."""


@dataclass(frozen=True)
class BoardNet:
    """A ladder of equal RC sections from the pad pin to the port, and a capacitor at the port; resistance in Ohm,
    capacitance in pF. A lumped net has no section."""

    name: str
    sections: int
    resistance: float
    capacitance: float
    end: float

    @property
    def total(self):
        return self.sections * self.capacitance + self.end

    def nodes(self, port):
        """Node names from the pad pin's side to the port."""
        if not self.sections:
            return [port]
        return [f"{port}__pad", *[f"{port}__{number}" for number in range(1, self.sections)], port]


def _number(raw, key, where, allow_zero=True):
    value = raw.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or (value == 0 and not allow_zero):
        raise BoardError(f"{where}: {key} must be a {'non-negative' if allow_zero else 'positive'} number, "
                         f"not {value!r}")
    return float(value)


def read_cases(path):
    """Board net of each case of a board description file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BoardError(f"{path}: board description can't be read: {error}") from None
    cases = []
    for number, raw in enumerate(data.get("case", []), 1):
        where = f"{path}, case {number}"
        unknown = set(raw) - {"name", "sections", "resistance", "capacitance", "end"}
        if unknown:
            raise BoardError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
        name = raw.get("name")
        if not isinstance(name, str) or not name.isidentifier():
            raise BoardError(f"{where}: name must be a word, not {name!r}")
        sections = raw.get("sections", 0)
        if isinstance(sections, bool) or not isinstance(sections, int) or sections < 0:
            raise BoardError(f"{where}: sections must be a whole number of at least 0, not {sections!r}")
        if sections:
            resistance = _number(raw, "resistance", where, allow_zero=False)
            capacitance = _number(raw, "capacitance", where)
        elif "resistance" in raw or "capacitance" in raw:
            raise BoardError(f"{where}: a lumped net has no resistance or capacitance a section")
        else:
            resistance = capacitance = 0.0
        net = BoardNet(name, sections, resistance, capacitance, _number(raw, "end", where))
        if net.total <= 0:
            raise BoardError(f"{where}: the net has no capacitance")
        cases.append(net)
    if not cases:
        raise BoardError(f"{path}: no [[case]] is given")
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise BoardError(f"{path}: a case name is given twice")
    return cases


def _value(number):
    return f"{number:.6g}"


def spef(design, port, direction, driver, net, source):
    """SPEF text of one board net from a pad pin (instance, pin, cell) to a top-level port of the same name."""
    if direction not in SPEF_DIRECTION:
        raise BoardError(f"port {port} has direction {direction!r}, which has no board net")
    mark = SPEF_DIRECTION[direction]
    instance, pin, cell = driver
    pad = f"{instance}:{pin}"
    lines = [SPEF_HEADER.format(design=design, source=source), "*PORTS", f"{port} {mark}", "",
             f"*D_NET {port} {_value(net.total)}", "*CONN", f"*P {port} {mark}", f"*I {pad} {mark} *D {cell}", "*CAP"]

    # Name the ladder's pad end after the pad pin and its inner nodes after the net. A lumped net puts its
    # capacitor on the pad pin, because OpenSTA silently drops a net whose only capacitor sits on the port.
    # OpenSTA reduces the net from each driver, so the lumped net also joins the pad pin to the port through
    # JOIN; without it a bidirectional port drives a net of no capacitance.
    if net.sections:
        named = [pad, *[f"{port}:{index}" for index in range(1, net.sections)], port]
        capacitors = [(node, (net.capacitance if index else 0.0) + (net.end if node == port else 0.0))
                      for index, node in enumerate(named)]
        resistors = [(named[index], named[index + 1], net.resistance) for index in range(net.sections)]
    else:
        capacitors = [(pad, net.end)]
        resistors = [(pad, port, JOIN)]
    for count, (node, value) in enumerate([(node, value) for node, value in capacitors if value], 1):
        lines.append(f"{count} {node} {_value(value)}")
    lines.append("*RES")
    for count, (first, second, value) in enumerate(resistors, 1):
        lines.append(f"{count} {first} {second} {_value(value)}")
    lines.append("*END")
    return "\n".join(lines) + "\n"


def spice(port, net):
    """ngspice lines of one board net from node PORT__pad (or PORT when lumped) to node PORT."""
    nodes = net.nodes(port)
    lines = []
    for index in range(net.sections):
        lines.append(f"Rboard_{port}_{index + 1} {nodes[index]} {nodes[index + 1]} {_value(net.resistance)}")
        if net.capacitance:
            lines.append(f"Cboard_{port}_{index + 1} {nodes[index + 1]} 0 {_value(net.capacitance)}p")
    if net.end:
        lines.append(f"Cboard_{port}_end {port} 0 {_value(net.end)}p")
    return lines
