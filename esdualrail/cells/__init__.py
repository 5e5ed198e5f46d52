# Cell descriptions

import importlib
from dataclasses import dataclass, field

CELLS = ("dr_and2", "dr_xor2", "dr_ao21", "dr_chk2", "dr_pcdrv", "dr_tap")


@dataclass(frozen=True)
class Device:
    gate: str
    width: float
    fingers: int = 1


@dataclass(frozen=True)
class Stack:
    """Series devices from the top node down to the bottom node, in that order."""

    name: str
    kind: str
    top: str
    bottom: str
    devices: tuple
    nodes: tuple = field(default=())

    def inner_nodes(self):
        count = len(self.devices) - 1
        if self.nodes:
            if len(self.nodes) != count:
                raise ValueError(f"stack {self.name}: {count} inner nodes needed, {len(self.nodes)} named")
            return list(self.nodes)
        return [f"{self.name}_{k + 1}" for k in range(count)]


def load(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name}")
    return importlib.import_module(f"esdualrail.cells.{name}")
