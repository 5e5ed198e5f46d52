# Upset study

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from esdualrail import cells, corners, libfile, upsets  # noqa: E402
from decks import BenchError, setting  # noqa: E402

CELL = "dr_and2"
CONFIG = ROOT / "signoff" / "esdualrail.toml"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# The block merges DONE into an AND3 and ERR into an OR3
CHECKER_LOADS = (("sg13g2_and3_1", "A"), ("sg13g2_or3_1", "A"))

# signoff runs both corners at once, so each takes half the cores
WORKERS = max(1, (os.cpu_count() or 2) // 2)


def capacitance(path, cell, pin):
    """A pin's capacitance in F from a Liberty file in pF."""
    try:
        lib = libfile.read(path)
        value = lib.one("cell", cell).one("pin", pin).numbers("capacitance")
    except libfile.LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
    if ("capacitive_load_unit", ["1", "pf"]) not in lib.complex:
        raise BenchError(f"{path}: the capacitive load unit is not 1 pF")
    if not 0 < value < 1:
        raise BenchError(f"{path}: {cell} {pin} has a capacitance of {value} pF")
    return value * 1e-12


def extract(folder, names=upsets.STUDIED, config=CONFIG):
    """Extract the cells from the built GDS with signoff's own extraction into folder/extracted, on one core,
    and return that folder. The study reads these netlists, not build/extracted, which may be stale or edited."""
    to, work = Path(folder) / "extracted", Path(folder) / "extraction"
    for path in (to / f"{name}.spice" for name in names):
        path.unlink(missing_ok=True)
    try:
        run = subprocess.run(["signoff", "extract", str(config), *names, "-j", "1", "--out", str(work), "--to",
                              str(to)], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"signoff extract could not start: {error}") from None
    if run.returncode:
        last = (run.stderr.strip() or run.stdout.strip() or "no output").splitlines()[-1]
        raise BenchError(f"signoff extract of {' '.join(names)} exited with {run.returncode}: {last}")
    if missing := [name for name in names if not (to / f"{name}.spice").is_file()]:
        raise BenchError(f"signoff extract wrote no netlist of {' '.join(missing)} in {to}")
    return to


def same_cell(supplied, built, cell):
    """The netlist that signoff supplies must be the one that the bench's own extraction gives."""
    try:
        ours = upsets.subcircuit(Path(supplied).read_text(), cell)
        theirs = upsets.subcircuit(Path(built).read_text(), cell)
    except OSError as error:
        raise BenchError(f"{error.filename}: {error.strerror}") from None
    except upsets.UpsetError as error:
        raise BenchError(str(error)) from None
    if ours != theirs:
        raise BenchError(f"{built} differs from the {cell} that signoff supplies")


def make_setup(corner, vdd, header, netlist, extracted, lib_dir=ROOT / "lib"):
    """Netlists and loads of the study at one corner: signoff's netlist of CELL, and the others from the folder
    extracted, whose CELL must equal signoff's."""
    netlists = {cell: netlist if cell == CELL else Path(extracted) / f"{cell}.spice" for cell in upsets.STUDIED}
    same_cell(netlist, Path(extracted) / f"{CELL}.spice", CELL)

    # Follower inputs from the library, and the kit gates after the checker
    lib = Path(lib_dir) / f"esdualrail_{corner}.lib"
    inputs = {cell: tuple(capacitance(lib, cell, rail) for rail in cells.load(cell).PAIRS[0])
              for cell in upsets.LOGIC}
    kit = corners.kit_dir() / KIT_LIB.format(corner=corner)
    checker_load = max(capacitance(kit, cell, pin) for cell, pin in CHECKER_LOADS)
    searched = upsets.SEARCHED if corner == corners.typical(ROOT / corners.LIMITS).name else upsets.SEARCHED_ELSEWHERE
    return upsets.Setup(vdd, str(header), {cell: str(path) for cell, path in netlists.items()}, inputs, checker_load,
                        searched)


def work(job):
    setup, cell, word, folder = job
    print(f"striking {cell} {upsets.word_text(word)}", file=sys.stderr, flush=True)
    return upsets.study(setup, cell, word, Path(folder))


def record(case):
    return {"cell": case.cell, "word": upsets.word_text(case.word), "node": case.node,
            "window": case.window.name, "time_ns": case.window.time, "down": case.down, "searched": case.searched,
            "charges_fc": list(case.outcomes), "outcomes": list(case.outcomes.values()),
            "low_fc": case.low, "high_fc": None if case.high == float("inf") else case.high}


def miss_line(case, kind, charge):
    return (f"miss: {case.cell} {case.node} {'down' if case.down else 'up'}, word {upsets.word_text(case.word)}, "
            f"{case.window.name} window at {case.window.time:+.1f} ns, {charge:.3g} fC: {kind}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Strike every node of the logic cells and dr_chk2.")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--doc", metavar="RST", help="write the study's document from the cases of each corner")
    parser.add_argument("--cases", nargs="+", default=[], help="cases.json of each corner, for --doc")
    parser.add_argument("--run", help="the run that made the cases, for --doc")
    options = parser.parse_args(arguments)
    if options.doc:
        try:
            Path(options.doc).write_text(document([load_cases(path) for path in options.cases], options.run))
        except (BenchError, corners.CornerError) as error:
            print(f"seu: {error}", file=sys.stderr)
            return 1
        print(f"wrote {options.doc}")
        return 0

    started = time.process_time()
    try:
        corner, vdd, header, netlist, folder = setting()
        setup = make_setup(corner, vdd, header, netlist, extract(folder))

        # One worker and run folder for each cell and word
        jobs = [(setup, cell, word, str(folder / f"{cell}_{index}"))
                for cell in upsets.STUDIED for index, word in enumerate(upsets.words(cell))]
        with ProcessPoolExecutor(max(1, options.workers)) as pool:
            studies = list(pool.map(work, jobs))
        cases = [case for study in studies for case in study.cases]
        values = upsets.figures(cases)
    except (BenchError, upsets.UpsetError, corners.CornerError) as error:
        print(f"seu: {error}", file=sys.stderr)
        return 1

    # Cost: ngspice alone, and the whole study with its workers
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["strike_cycles"] = sum(study.cycles for study in studies)
    values["ngspice_cpu_minutes"] = sum(study.cpu_seconds for study in studies) / 60
    values["cpu_minutes"] = (time.process_time() - started + children.ru_utime + children.ru_stime) / 60

    # Misses, the cases and the figures
    found = upsets.misses(cases)
    lines = [miss_line(*miss) for miss in found]
    (folder / "misses.txt").write_text("".join(line + "\n" for line in lines))
    nodes = {study.cell: study.nodes for study in studies}
    (folder / "cases.json").write_text(json.dumps({"corner": corner, "figures": values, "nodes": nodes,
                                                   "cases": [record(case) for case in cases]}, indent=1) + "\n")
    print(f"{len(found)} misses at {corner}, listed in {folder / 'misses.txt'}")
    for line in lines:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


# Document

def load_cases(path):
    """The corner, figures, struck nodes and cases that one run of the study wrote."""
    try:
        found = json.loads(Path(path).read_text())
        corner, figures, nodes = found["corner"], found["figures"], found["nodes"]
        cases = [case_of(entry) for entry in found["cases"]]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError, AttributeError, upsets.UpsetError) as error:
        raise BenchError(f"{path}: no study's cases ({error})") from None
    if not cases or not nodes:
        raise BenchError(f"{path}: no case or no node")
    return corner, figures, nodes, cases


def case_of(entry):
    """A Case from its record, whose charge range must be the one that its outcomes give."""
    model = cells.load(entry["cell"])
    high_rails = set(entry["word"].split())
    rails = sorted(rail for pair in model.PAIRS for rail in pair)
    if high_rails - set(rails):
        raise ValueError(f"word {entry['word']!r} names rails that {entry['cell']} does not have")
    case = upsets.Case(entry["cell"], tuple((rail, int(rail in high_rails)) for rail in rails), entry["node"],
                       upsets.Window(entry["window"], entry["time_ns"]), entry["down"], entry["searched"])
    if len(entry["charges_fc"]) != len(entry["outcomes"]):
        raise ValueError(f"{entry['node']}: {len(entry['charges_fc'])} charges and {len(entry['outcomes'])} outcomes")
    for charge, outcome in zip(entry["charges_fc"], entry["outcomes"]):
        case.record(float(charge), outcome)
    if (case.low, None if case.high == float("inf") else case.high) != (entry["low_fc"], entry["high_fc"]):
        raise ValueError(f"{entry['node']}: the charge range does not follow from the outcomes")
    return case


def charge_range(case):
    """Critical charge of a case as text, in fC."""
    if case.first == upsets.MASKED:
        return f"above {upsets.FIRST:g}"
    if case.high == float("inf") or not case.searched:
        return f"{upsets.FIRST:g} or less"
    return f"{case.low:.3g} to {case.high:.3g}"


def least_per_node(cases):
    """{(cell, node): the searched case of least critical charge}."""
    groups = {}
    for case in cases:
        if case.searched:
            groups.setdefault((case.cell, case.node), []).append(case)
    return {key: upsets.least(group) for key, group in groups.items()}


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines + [""]


def csv_table(header, rows):
    """A table of one line a row, for long lists."""
    def line(row):
        return ", ".join('"' + str(cell).replace('"', '""') + '"' for cell in row)

    return [".. csv-table::", f"   :header: {line(header)}", "", *(f"   {line(row)}" for row in rows), ""]


def design():
    """The study's method, from the values that the study uses."""
    u = upsets
    windows = ", ".join(f"{window.time:+.1f}" for window in u.WINDOWS if window.name == "precharge")
    spacer = ", ".join(f"{window.time:+.1f}" for window in u.WINDOWS if window.name == "spacer")
    return [
        "The study strikes every node of dr_and2, dr_xor2, dr_ao21 and dr_chk2 except the supplies and the input "
        "pins, on the netlists that ``signoff extract`` writes, at both corners. It is the bench seu of "
        "signoff/esdualrail.toml (benches/seu.py, with the method in esdualrail/upsets.py).", "",
        f"A strike is a current source with I(t) = Q / (tf - tr) (exp(-t / tf) - exp(-t / tr)), tr = {u.RISE * 1e12:g} ps "
        f"and tf = {u.FALL * 1e12:g} ps. Its sense comes from the diffusions that the extracted devices give the "
        "node, an n+ drain or source pulling toward VSS and a p+ one toward VDD. A node is pulled away from the "
        "level that an unstruck run gives it at the strike time where it has the diffusion for that. Otherwise it "
        "is pulled the way of the one diffusion it has, past the supply that it sits at: a floating foot or inner "
        "tree node pulled below VSS turns on the devices whose source it is, with their gates at 0 V. Every node "
        "is struck once in each word and window.", "",
        "Load and cycle", "--------------", "",
        "The struck logic cell drives a following copy of itself on its outputs, with its other pairs tied so that it "
        "repeats the struck pair, three more inputs of that pin's Liberty capacitance on each rail, and a dr_chk2 "
        "whose other pair holds a valid 1. The follower carries four inputs on each rail, and DONE and ERR carry "
        "the larger of the kit's sg13g2_and3_1 and sg13g2_or3_1 input, as in the block. dr_chk2 is struck with its "
        "two pairs driven by ramps, on each of its four valid words.", "",
        f"Each cycle precharges for {u.PRECHARGE:g} ns and evaluates for {u.EVALUATION:g} ns, with {u.SLEW:g} ns "
        f"ramps. Times below are counted from PC's rise, at every corner alike.", "",
        *table(["Window", "Strike times (ns)", "Inputs arrive (ns)"],
               [["hold", f"{u.HOLD:+.1f}", f"{u.EARLY:+.1f}"], ["precharge", windows, f"{u.LATE:+.1f}"],
                ["spacer", spacer, f"{u.LATE:+.1f}"]]),
        f"The inputs of the precharge and spacer windows arrive late, {u.CAPTURE - u.LATE:g} ns before the capture "
        f"at {u.CAPTURE:+.1f} ns, which leaves the struck cell and its follower their delay at slow_1p08V_125C "
        "with some margin, so that a node struck just before or after PC rises has no precharge left to restore "
        "it. The study fails if an unstruck cycle of either kind does not read the right word. dr_chk2 is struck in "
        "the hold window only, because its false alarms and lost completions are defined on a valid word.", "",
        "One ngspice transient holds every strike of one cell and word at one charge, a cycle each, after one "
        "unstruck cycle like the first, so that each struck cycle follows a whole cycle of the same word. "
        "Precharge restores the dynamic nodes and outputs between strikes, but an inner node of a tree is isolated "
        "while PC is low, and a strike can leave it at another level for the next cycle. The critical charges "
        "below hold for the same word in the cycle before. After another word, an inner tree node left discharged "
        "lowers the held node, and smaller charges upset dr_xor2 and dr_ao21.", "",
        f"Every reading is taken at the capture, {u.CAPTURE - u.HOLD:g} ns after the hold strike. The figures hold "
        "for that capture time. A partial rail that the checker reads as 0 keeps pulling the follower, so an "
        "evaluation held longer turns smaller charges into illegal codes.", "",
        "Outcomes", "--------", "",
        "A strike on a logic cell is read on the struck pair, the follower's pair and ERR:", "",
        *table(["Outcome", "Reading"],
               [[u.WRONG, "the other valid word stood on the follower's pair at a saved time from the strike, or from "
                          "PC's rise if later, to the capture, or on either pair at the capture"],
                [u.UNFLAGGED, "either pair holds (1, 1) at the capture while ERR is below VDD/2"],
                [u.FLAGGED, "either pair holds (1, 1) at the capture and ERR is above VDD/2"],
                [u.SPACER, "either pair holds (0, 0) at the capture"],
                [u.MASKED, "both pairs hold the right word at the capture"]]),
        "A rail is 1 above VDD/2. The follower counts, because a domino stage keeps a pulse that it has seen: a "
        "partial rail that the checker reads as 0 can become a full illegal code one stage on, and a wrong word "
        "that the struck pair shows for a moment is a wrong word only where the follower takes it up. A strike on "
        "dr_chk2 "
        f"is a {u.ALARM} when ERR rises above VDD/2 at any saved time from the strike to the capture, and a {u.LOST} "
        f"when DONE falls below VDD/2 from {u.SETTLE:g} ns after the inputs arrived to the capture.", "",
        "Search", "------", "",
        f"Every case (node, word, window and time) is struck first with {u.FIRST:g} fC. The cases that this upsets "
        f"are searched by geometric bisection between {u.LEAST:g} and {u.FIRST:g} fC in {u.STEPS} steps, about 6 "
        "percent, for the least charge that is not masked: in the hold window at every corner, and at the "
        f"precharge time {u.SEARCHED[1].time:+.1f} ns and the spacer time {u.SEARCHED[2].time:+.1f} ns at the "
        "typical corner only. The other strike times are classified at the first charge only. Bisection assumes "
        "that the outcome changes once: where it changes more often, the search reports one change between a charge it saw masked and one it saw upset, not "
        "necessarily the least, and an outcome at a charge it never struck is not seen. The critical charge is "
        "given as that range, and the figure least_qcrit_fc is its lower end, the greatest charge seen masked.", "",
        f"The transients run with the ngspice options {u.OPTIONS} and a largest step of {u.STEP * 1e12:g} ps.", "",
        "Not studied: the PC net (the output of dr_pcdrv), the input rails (each is the output node of the stage "
        "before it), strikes on two nodes at once, the checker in the precharge and spacer windows, and the second "
        "sense of a node that has both diffusions, which pushes it further toward the level it holds.", ""]


def document(runs, run):
    """The study's document from the cases of every corner."""
    if not run:
        raise BenchError("name the run that made the cases (--run)")
    order = [corner.name for corner in corners.load(ROOT / corners.LIMITS)]
    given = [corner for corner, _, _, _ in runs]
    if sorted(given) != sorted(order):
        raise BenchError(f"the cases are of {', '.join(given) or 'no corner'}, not of each corner once "
                         f"({', '.join(order)})")
    runs = sorted(runs, key=lambda found: order.index(found[0]))
    names = [corner for corner, _, _, _ in runs]
    lines = [".. Written by benches/seu.py --doc from the cases.json of each corner; rerun it rather than edit.", "",
             "Upset study", "===========", "", *design(), f"The figures below come from {run}.", ""]

    # Figures of each corner
    keys = [key for key in runs[0][1]]
    lines += ["Figures", "-------", ""]
    lines += table(["Figure", *names], [[key, *(f"{figures.get(key, float('nan')):.4g}" for _, figures, _, _ in runs)]
                                        for key in keys])

    # Least critical charge of every node
    lines += ["Least critical charge of each node", "----------------------------------", "",
              "Over every word and searched window, in fC. The range runs from the greatest charge seen masked to "
              "the least seen upset, so the critical charge lies inside it. A node whose searched cases were all "
              f"masked at {upsets.FIRST:g} fC reads above that, though its strikes at the other times can still be "
              "misses below.", ""]
    least = [least_per_node(cases) for _, _, _, cases in runs]
    struck = {(cell, node) for _, _, nodes, _ in runs for cell, names_of in nodes.items() for node in names_of}
    rows = []
    for key in sorted(struck, key=lambda k: (upsets.STUDIED.index(k[0]), k[1])):
        row = [key[0], key[1]]
        for found in least:
            case = found.get(key)
            row.append(f"{charge_range(case)} ({'down' if case.down else 'up'}, {case.window}, "
                       f"word {upsets.word_text(case.word)})" if case else "not struck in a searched window")
        rows.append(row)
    lines += table(["Cell", "Node", *names], rows)

    # Misses
    lines += ["Misses", "------", "",
              "A miss is a wrong word or an unflagged illegal code of a logic cell, or a false alarm or lost "
              "completion of dr_chk2. Each row counts the node, word and window cases that gave it at some charge, "
              "and the least such charge.", ""]
    rows = []
    for corner, _, _, cases in runs:
        groups = {}
        for case, kind, charge in upsets.misses(cases):
            key = (upsets.STUDIED.index(case.cell), case.node, case.window, kind)
            count, least_charge = groups.get(key, (0, float("inf")))
            groups[key] = (count + 1, min(least_charge, charge))
        for (cell, node, window, kind), (count, charge) in sorted(groups.items()):
            rows.append([corner, upsets.STUDIED[cell], node, str(window), kind, str(count), f"{charge:.3g}"])
    lines += csv_table(["Corner", "Cell", "Node", "Window", "Outcome", "Cases", "Least fC"], rows)
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
