# Verilog specify writer

import argparse
import sys
from pathlib import Path

from esdualrail import cells, corners, libfile

BEGIN = "// begin specify, written by esdualrail.verilog"
END = "// end specify"

# Every delay is taken at the second slew and the second load of its table.
SLEW_POINT = 1
LOAD_POINT = 1


class VerilogError(Exception):
    pass


def default_lib():
    return f"build/lib/esdualrail_{corners.typical().name}.lib"


def number(value):
    return f"{value:.4g}"


def read_lib(path):
    try:
        return libfile.read(path)
    except libfile.LibertyError as error:
        raise VerilogError(str(error)) from None


def grid_value(table, where):
    """The table's value at the chosen point, with that point's slew and load."""
    slews, loads, values = table.values("index_1"), table.values("index_2"), table.values("values")
    if len(values) != len(slews) * len(loads):
        raise VerilogError(f"{where}: {len(values)} values for {len(slews)} slews and {len(loads)} loads")
    if len(slews) <= SLEW_POINT or len(loads) <= LOAD_POINT:
        raise VerilogError(f"{where}: no point at index_1[{SLEW_POINT}] and index_2[{LOAD_POINT}]")
    return values[SLEW_POINT * len(loads) + LOAD_POINT], slews[SLEW_POINT], loads[LOAD_POINT]


def delay_table(timing, kind, where):
    found = [group for group in timing.groups if group.kind == kind]
    if len(found) > 1:
        raise VerilogError(f"{where}: {len(found)} tables {kind}")
    return found[0] if found else None


CHECKS = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width")


def paths(cell):
    """(related pin, output, rise, fall or None, slew, load) for every related pin and output of a cell.

    An edge arc and a clear arc from one pin to one output make one path: the rise comes from the
    arc with cell_rise and the fall from the arc with cell_fall. Checks are not paths."""
    found = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            related = timing.attributes.get("related_pin", "")
            kind = timing.attributes.get("timing_type", "combinational")
            where = f"cell {cell.name} pin {pin.name} timing ({related}, {kind})"
            if not related:
                raise VerilogError(f"{where}: no related_pin")
            if kind in CHECKS:
                continue
            entry = found.setdefault((related, pin.name), {})
            for edge in ("rise", "fall"):
                table = delay_table(timing, f"cell_{edge}", where)
                if table is None:
                    continue
                if edge in entry:
                    raise VerilogError(f"{where}: a second cell_{edge} from {related}")
                entry[edge] = grid_value(table, f"{where} cell_{edge}")
    paths_found = []
    for (related, output), entry in found.items():
        where = f"cell {cell.name} pin {output} from {related}"
        if "rise" not in entry:
            raise VerilogError(f"{where}: no cell_rise")
        rise, slew, load = entry["rise"]
        fall = None
        if "fall" in entry:
            fall, *point = entry["fall"]
            if point != [slew, load]:
                raise VerilogError(f"{where}: cell_rise and cell_fall differ in their grid")
        paths_found.append((related, output, rise, fall, slew, load))
    return paths_found


def specify(name, found):
    """The lines of a specify block for the paths of one cell."""
    if not found:
        raise VerilogError(f"cell {name} has specify markers and no timing arc in the lib")
    points = {(slew, load) for *_, slew, load in found}
    if len(points) > 1:
        raise VerilogError(f"cell {name}: the tables differ in their grid, so no one point can be named")
    slew, load = points.pop()

    lines = ["specify",
             f"  // ns, at index_1[{SLEW_POINT}] and index_2[{LOAD_POINT}] of each table "
             f"(input slew {number(slew)} ns, load {number(load)} pF)"]
    for related, output, rise, fall, *_ in found:
        delay = number(rise) if fall is None else f"({number(rise)}, {number(fall)})"
        lines.append(f"  ({related} => {output}) = {delay};")
    lines.append("endspecify")
    return lines


def markers(lines, name):
    """The line numbers of the two markers, or None where the source has neither."""
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if not begins and not ends:
        return None
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise VerilogError(f"{name}: the source needs one {BEGIN!r} line and, after it, one {END!r} line")
    return begins[0], ends[0]


def build(name, source, lib):
    """The Verilog text of one cell, with its specify block filled from the lib."""
    cell = lib.one("cell", name) if any(group.name == name for group in lib.all("cell")) else None
    timed = cell is not None and any(pin.all("timing") for pin in cell.all("pin"))
    lines = source.split("\n")
    marked = markers(lines, name)

    # copy a source without markers
    if marked is None:
        if timed:
            raise VerilogError(f"{name}: the lib has timing arcs and the Verilog source has no specify markers")
        return source, 0
    if cell is None:
        raise VerilogError(f"{name}: the Verilog source has specify markers and the lib has no cell {name}")

    # replace the lines between the markers
    begin, end = marked
    indent = lines[begin][:len(lines[begin]) - len(lines[begin].lstrip())]
    found = paths(cell)
    block = [indent + line for line in specify(name, found)]
    return "\n".join(lines[:begin + 1] + block + lines[end:]), len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m esdualrail.verilog")
    parser.add_argument("--lib", help="default: the typical corner's lib under build/lib")
    parser.add_argument("--source", default="verilog")
    parser.add_argument("--out", default="build/verilog")
    parser.add_argument("cells", nargs="*", default=list(cells.CELLS))
    args = parser.parse_args(argv)

    # build every cell before writing any
    texts = {}
    try:
        path = args.lib or default_lib()
        lib = read_lib(path)
        for name in args.cells:
            source_path = Path(args.source) / f"{name}.v"
            try:
                source = source_path.read_text()
            except OSError as error:
                raise VerilogError(f"{source_path}: {error.strerror}") from None
            texts[name], count = build(name, source, lib)
            print(f"verilog: {name}: " + (f"{count} paths from {path}" if count else "no specify block, copied"), flush=True)
    except (VerilogError, libfile.LibertyError, corners.CornerError) as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1

    # write the models
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.v").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
