# Spacer setup bench

"""Check the setup that Liberty states for each data rail of a domino cell: how long before PC's rise the
rail must be back at the spacer. In each case the cell starts with a full word, the rail falls at its setup
before PC rises, and the other rail of its pair rises well after PC, so that the outputs must change from
the old word's to the new word's. The cell works when the old word's output stays within 10 percent of VSS
and the new word's output ends within 10 percent of VDD. The bench runs every rail at its stated setup and
again SHORT_BY later, at one point of the table, and writes its own deck with .meas lines."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from esdualrail import cells, libfile, logic  # noqa: E402
from decks import BenchError, measures, setting, simulate  # noqa: E402

CELL = "dr_and2"
TABLE_POINT = 1  # the middle slew of the setup table
PC_SLEW = 0.0186  # ns, the slew at which the library characterises the setup
SHORT_BY = 0.05  # ns; a setup this much shorter must spoil at least one word of every rail
LOAD = 10e-15

# Timeline in ns, by 50 percent points
PC_RISE = 4.0
NEW_WORD = 7.0
STOP = 10.0
QUICK = 0.05

# Judge against these shares of VDD
WRONG_MAX = 0.1
RIGHT_MIN = 0.9


@dataclass
class Verdict:
    works: bool
    failing: set  # rails with at least one spoilt word
    peak: float  # highest old-word output, V
    node: float  # lowest old-word dynamic node, V


def stated_setups(path, cell):
    """({rail: setup in ns}, slew in ns) at the table point for every data rail of a domino cell."""
    try:
        lib = libfile.read(path)
        group = lib.one("cell", cell.NAME)
        found, slews = {}, set()
        for rail in logic.data_rails(cell):
            checks = [timing for timing in group.one("pin", rail).all("timing")
                      if timing.attributes.get("timing_type") == "setup_rising"
                      and timing.attributes.get("related_pin") == cell.CLOCK]
            if len(checks) != 1:
                raise BenchError(f"{path}: {cell.NAME} {rail} has {len(checks)} setup_rising groups from {cell.CLOCK}")
            tables = checks[0].all("fall_constraint")
            if len(tables) != 1:
                raise BenchError(f"{path}: {cell.NAME} {rail} has {len(tables)} fall_constraint tables")
            index, values = tables[0].values("index_1"), tables[0].values("values")
            if len(index) != len(values) or len(index) <= TABLE_POINT:
                raise BenchError(f"{path}: {cell.NAME} {rail}: {len(values)} values on {len(index)} slews")
            found[rail] = values[TABLE_POINT]
            slews.add(index[TABLE_POINT])
    except libfile.LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
    if lib.attributes.get("time_unit", "1ns") != "1ns":
        raise BenchError(f"{path}: time_unit is {lib.attributes['time_unit']}, not 1ns")
    if len(slews) != 1:
        raise BenchError(f"{path}: the setup tables of {cell.NAME} differ in their slews")
    if not all(math.isfinite(value) and abs(value) < 2 for value in found.values()):
        raise BenchError(f"{path}: a setup of {cell.NAME} lies outside 2 ns either way")
    return found, slews.pop()


def cases(cell):
    """(rail, old word, new word) for every rail high in a full word whose outputs change when its pair flips."""
    found = []
    for word in logic.words(cell):
        if any(word[true] == word[false] for true, false in cell.PAIRS):
            continue
        for true, false in cell.PAIRS:
            for rail, other in ((true, false), (false, true)):
                if not word[rail]:
                    continue
                new = {**word, rail: 0, other: 1}
                if any(logic.output_level(cell, pin, word) != logic.output_level(cell, pin, new) for pin in cell.FUNCTION):
                    found.append((rail, word, new))
    if not found:
        raise BenchError(f"{cell.NAME}: no case to run")
    return found


def ramp(slew):
    return slew / 0.6


def source(name, node, start, changes):
    """A PWL source from level start that turns over at each (50 percent time, slew) in ns."""
    points, level = [(0.0, start)], start
    for middle, slew in changes:
        points += [(middle - ramp(slew) / 2, level), (middle + ramp(slew) / 2, 1 - level)]
        level = 1 - level
    points.append((STOP + 1, level))
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.6g}n {{vdd*{v}}}" for t, v in points) + ")"


def deck(cell, header, netlist, runs, slew, vdd):
    """The text of one run with an instance for each (rail, old word, new word, setup in ns)."""
    lines = [f"{cell.NAME} spacer setup bench", f'.include "{header}"', f'.include "{netlist}"', f".param vdd={vdd:g}",
             f"VDD vdd 0 {vdd:g}", source("pc", "pc", 0, [(PC_RISE, PC_SLEW)])]
    names = []
    for index, (rail, old, new, setup) in enumerate(runs):
        if PC_RISE - setup - ramp(slew) / 2 <= 0 or PC_RISE - setup + ramp(slew) / 2 >= NEW_WORD - ramp(QUICK) / 2:
            raise BenchError(f"{cell.NAME} {rail}: a setup of {setup:g} ns does not fit the timeline")
        nodes = {}
        for pin in logic.data_rails(cell):
            node = f"{pin.lower()}_{index}"
            nodes[pin] = node
            if pin == rail:
                lines.append(source(f"{pin.lower()}_{index}", node, 1, [(PC_RISE - setup, slew)]))
            elif old[pin] != new[pin]:
                lines.append(source(f"{pin.lower()}_{index}", node, old[pin], [(NEW_WORD, QUICK)]))
            else:
                lines.append(f"V{node} {node} 0 {vdd * old[pin]:g}")
        outputs = {pin: f"{pin.lower()}_{index}" for pin in cell.FUNCTION}
        ports = {**nodes, **outputs, cell.CLOCK: "pc", "VDD": "vdd", "VSS": "0"}
        lines.append(f"X{index} {' '.join(ports[port] for port in cell.PORTS)} {cell.NAME}")
        lines += [f"C{node} {node} 0 {LOAD:g}" for node in outputs.values()]
        wrong = [pin for pin in cell.FUNCTION if logic.output_level(cell, pin, old) and not logic.output_level(cell, pin, new)]
        right = [pin for pin in cell.FUNCTION if logic.output_level(cell, pin, new)]
        if len(wrong) != 1 or len(right) != 1:
            raise BenchError(f"{cell.NAME} {rail}: the word change moves {len(wrong)} and {len(right)} outputs")
        side = "dyn_t" if wrong[0].endswith("_T") else "dyn_f"
        lines += [f".meas tran peak_{index} MAX v({outputs[wrong[0]]}) FROM={PC_RISE}n TO={STOP}n",
                  f".meas tran right_{index} FIND v({outputs[right[0]]}) AT={STOP}n",
                  f".meas tran node_{index} MIN v(x{index}.{side}) FROM={PC_RISE}n TO={STOP}n"]
        names += [f"peak_{index}", f"right_{index}", f"node_{index}"]
    lines += [f".tran 10p {STOP + 0.01}n 0 50p", ".end", ""]
    return "\n".join(lines), names


def judge(runs, values, vdd):
    failing, works = set(), True
    for index, (rail, *_) in enumerate(runs):
        good = values[f"peak_{index}"] <= WRONG_MAX * vdd and values[f"right_{index}"] >= RIGHT_MIN * vdd
        works &= good
        if not good:
            failing.add(rail)
    return Verdict(works, failing, max(values[f"peak_{index}"] for index in range(len(runs))),
                   min(values[f"node_{index}"] for index in range(len(runs))))


def run(label, cell, setups, slew, vdd, header, netlist, folder, shift=0.0):
    runs = [(rail, old, new, setups[rail] - shift) for rail, old, new in cases(cell)]
    print(f"simulating {len(runs)} cases of {cell.NAME} at the {label} setups", file=sys.stderr, flush=True)
    text, names = deck(cell, header, netlist, runs, slew, vdd)
    log, _ = simulate(text, folder, label)
    return judge(runs, measures(log, names), vdd)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Check the spacer setup that Liberty states for a domino cell.")
    parser.add_argument("--lib", help="Liberty file (default lib/esdualrail_$SIGNOFF_CORNER.lib)")
    parser.add_argument("--cell", default=CELL, help=f"domino cell (default {CELL})")
    options = parser.parse_args(arguments)
    try:
        cell = cells.load(options.cell)
        if cell.CLOCK is None:
            raise BenchError(f"{cell.NAME} has no precharge clock")
        corner, vdd, header, netlist, folder = setting()
        lib = Path(options.lib or ROOT / "lib" / f"esdualrail_{corner}.lib")
        setups, slew = stated_setups(lib, cell)
        print(f"{lib} states setups of {min(setups.values()):g} to {max(setups.values()):g} ns at slew {slew:g} ns",
              file=sys.stderr, flush=True)
        stated = run("stated", cell, setups, slew, vdd, header, netlist, folder)
        short = run("short", cell, setups, slew, vdd, header, netlist, folder, SHORT_BY)
    except BenchError as error:
        print(f"spacer_setup: {error}", file=sys.stderr)
        return 1
    figures = {"works_at_setup": int(stated.works),
               "fails_at_short": int(short.failing == set(logic.data_rails(cell))),
               "rails_failing_at_short": len(short.failing), "peak_at_setup_v": stated.peak,
               "node_at_setup_v": stated.node, "peak_at_short_v": short.peak}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
