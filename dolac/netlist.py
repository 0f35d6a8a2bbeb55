# ----------------------------------------------------------------------------
# netlist.py  subcircuits and device terminals of a SPICE netlist
# ----------------------------------------------------------------------------
"""One walker for the benches that probe devices inside the blocks."""

import re
from dataclasses import dataclass, field

KIT_DEVICES = ("npn13g2", "sg13_lv_nmos", "sg13_lv_pmos")
LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd")


@dataclass
class Device:
    name: str
    model: str
    nodes: list               # collector, base, emitter, substrate or drain, gate, source, bulk


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def net(self, instance: str, connections: list, node: str) -> str:
        """Bench net of a node of this cell placed as instance with connections."""
        if len(connections) != len(self.ports):
            raise ValueError(f"{instance}: {len(connections)} connections for {len(self.ports)} ports of {self.name}")
        if node in self.ports:
            return connections[self.ports.index(node)]
        if node in GROUND:
            return "0"
        return f"{instance}.{node}"


def _lines(text: str):
    joined = re.sub(r"\n\s*\+", " ", text)
    for raw in joined.splitlines():
        words = re.split(r"[;$]", raw)[0].split()
        if words and not words[0].startswith("*"):
            yield [word.lower() for word in words]


def subcircuits(text: str) -> dict:
    """Every subcircuit of text, with its ports and its four-terminal kit devices."""
    cells, current = {}, None
    for words in _lines(text):
        if words[0] == ".subckt":
            if len(words) < 2:
                raise ValueError("a .subckt line without a name")
            current = cells[words[1]] = Cell(words[1], [w for w in words[2:] if "=" not in w])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x") and len(words) > 5 \
                and words[5] in KIT_DEVICES:
            current.devices.append(Device(words[0], words[5], words[1:5]))
    if not cells:
        raise ValueError("no subcircuit in the netlist")
    return cells


def instances(text: str, cells: dict) -> list:
    """(instance, connections, cell name) of each top-level line of text that places a cell of cells."""
    found, depth = [], 0
    for words in _lines(text):
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            if plain and plain[-1] in cells:
                found.append((words[0], plain[:-1], plain[-1]))
    return found


def terminals(cells: dict, placed: list, models=KIT_DEVICES) -> list:
    """(instance.device, model, four bench nets) of every device of models inside placed.

    placed holds (instance, connections, cell name), as instances() returns them.
    Ground is given as "0".
    """
    found = []
    for instance, connections, name in placed:
        if name not in cells:
            raise ValueError(f"{name} is not in the netlist")
        cell = cells[name]
        for device in cell.devices:
            if device.model not in models:
                continue
            nets = [cell.net(instance, connections, node) for node in device.nodes]
            nets = ["0" if net in GROUND else net for net in nets]
            found.append((f"{instance}.{device.name}", device.model, nets))
    return found
