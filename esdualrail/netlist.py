# Schematic netlist writer

import argparse
import sys
from pathlib import Path

from esdualrail import cells

MODEL = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
BULK = {"n": "VSS", "p": "VDD"}
LENGTH = 0.13


def devices(cell):
    count = 0
    for stack in cell.STACKS:
        nodes = [stack.top] + stack.inner_nodes() + [stack.bottom]
        for index, device in enumerate(stack.devices):
            count += 1
            prefix = "XN" if stack.kind == "n" else "XP"
            yield (f"{prefix}{count}", nodes[index], device.gate, nodes[index + 1],
                   BULK[stack.kind], MODEL[stack.kind], device)


def write(name):
    cell = cells.load(name)
    lines = [
        f"* {name}: written by esdualrail.netlist from esdualrail/cells/{name}.py; do not edit.",
        f".subckt {name} {' '.join(cell.PORTS)}",
    ]
    for label, drain, gate, source, bulk, model, device in devices(cell):
        lines.append(f"{label} {drain} {gate} {source} {bulk} {model} "
                     f"w={device.width:.2f}u l={LENGTH:.2f}u ng={device.fingers} m=1")
    lines += [".ends", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m esdualrail.netlist")
    parser.add_argument("--out", default="build/netlists")
    parser.add_argument("cells", nargs="*", default=list(cells.CELLS))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        print(f"netlist: {name}", flush=True)
        (out / f"{name}.spice").write_text(write(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
