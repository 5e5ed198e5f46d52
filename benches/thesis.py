# Thesis method bench: delay and energy against the kit

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from esdualrail import corners  # noqa: E402
from decks import BenchError, measures, setting, simulate  # noqa: E402

DOMINO_TEMPLATE = ROOT / "benches" / "thesis_domino.sp"
KIT_TEMPLATE = ROOT / "benches" / "thesis_kit.sp"
EXTRACTED = ROOT / "build" / "extracted"
CELL = "dr_and2"

DOMINO_MEASURES = ("slew", "liberty_slew", "delay", "charge", "evaluated", "stray", "output_end",
                   "node_t_end", "node_f_end")
KIT_MEASURES = ("rise_slew", "fall_slew", "rise_liberty_slew", "fall_liberty_slew", "rise_delay", "fall_delay",
                "charge", "high", "output_end")

# Judge against these shares of VDD
EVALUATED_MIN = 0.9
STRAY_MAX = 0.1
OUTPUT_END_MAX = 0.1
RESTORED_MIN = 0.9

PICO = 1e-12
FEMTO = 1e-15




@dataclass(frozen=True)
class Domino:
    """A domino cell whose output pair follows its chained pair while the side pairs hold their levels."""

    name: str
    chained: str
    output: str
    side: tuple  # (pair, level once valid)
    cases: tuple  # (label, level of the chained pair); level 1 times the true rail


@dataclass(frozen=True)
class Kit:
    """A kit cell chained through one input while the others are held."""

    name: str
    chained: str
    output: str
    held: tuple  # (pin, level)


@dataclass(frozen=True)
class Pair:
    name: str
    domino: Domino
    kit: Kit


# For dr_and2 with B = 1, A = 1 discharges the true node through the series tree
# (A_T, B_T) and A = 0 the false node through one branch of the parallel tree.
PAIRS = (
    Pair("and2",
         Domino("dr_and2", chained="A", output="X", side=(("B", 1),), cases=(("series", 1), ("parallel", 0))),
         Kit("sg13g2_and2_1", chained="A", output="X", held=(("B", 1),))),
    # For dr_xor2 with B = 0, A = 1 discharges the true node through (A_T, B_F) and
    # A = 0 the false node through (A_F, B_F); both trees are series pairs.
    Pair("xor2",
         Domino("dr_xor2", chained="A", output="X", side=(("B", 0),), cases=(("differ", 1), ("equal", 0))),
         Kit("sg13g2_xor2_1", chained="A", output="X", held=(("B", 1),))),
    # dr_ao21 is chained on A2, the incoming generate term of a carry path, with A1 = 1 and B1 = 0.
    # A2 = 1 discharges the true node through (A1_T, A2_T) and A2 = 0 the false node through
    # (A2_F, B1_F); both are series pairs.
    Pair("ao21",
         Domino("dr_ao21", chained="A2", output="X", side=(("A1", 1), ("B1", 0)), cases=(("one", 1), ("zero", 0))),
         Kit("sg13g2_a21o_1", chained="A2", output="X", held=(("A1", 1), ("B1", 0)))),
)


def ports(netlist, name):
    """The ports of subcircuit name in a netlist file."""
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such file")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"{netlist}: no subcircuit {name}")


def connect(name, cell_ports, nets):
    """The instance line of the cell with each port on its net, matched without case."""
    lower = {port.lower(): net for port, net in nets.items()}
    if unknown := [port for port in cell_ports if port.lower() not in lower]:
        raise BenchError(f"{name}: the bench has no net for port {', '.join(unknown)}")
    if unused := sorted(set(lower) - {port.lower() for port in cell_ports}):
        raise BenchError(f"{name}: no port {', '.join(unused)}")
    return f"X1 {' '.join(lower[port.lower()] for port in cell_ports)} {name}"


def domino_line(cell, level, cell_ports):
    """The stage's cell line: the rails that rise on up and down, the side pairs on valid."""
    rise, other = ("T", "F") if level else ("F", "T")
    nets = {"PC": "pc", "VDD": "vdd", "VSS": "0",
            f"{cell.chained}_{rise}": "up_in", f"{cell.chained}_{other}": "down_in",
            f"{cell.output}_{rise}": "up_out", f"{cell.output}_{other}": "down_out"}
    for pair, side in cell.side:
        nets[f"{pair}_T"], nets[f"{pair}_F"] = ("valid", "0") if side else ("0", "valid")
    return connect(cell.name, cell_ports, nets)


def kit_line(cell, cell_ports):
    """The stage's cell line: the chained input on in, the held inputs on high or ground."""
    nets = {cell.chained: "in", cell.output: "out", "VDD": "vdd", "VSS": "0"}
    nets |= {pin: ("high" if level else "0") for pin, level in cell.held}
    return connect(cell.name, cell_ports, nets)


def deck(template, header, netlist, line):
    """The template's text with its includes and the stage's cell line set."""
    text = template.read_text()
    settings = {r"\.include header\.spice": f'.include "{header}"',
                r"\.include cell\.spice": f'.include "{netlist}"',
                r"X1 cell": line}
    for pattern, replacement in settings.items():
        text, count = re.subn(rf"^{pattern}$", lambda match: replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{template}: {count} lines match {pattern}")
    return text


def startup():
    """ngspice start-up lines: signoff's own where it gives them, else the kit's models, at one thread."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and (Path(given) / ".spiceinit").is_file():
        text = (Path(given) / ".spiceinit").read_text()
    else:
        try:
            text = corners.spiceinit()
        except corners.CornerError as error:
            raise BenchError(str(error)) from None
    return text.rstrip("\n") + "\nset num_threads=1\n"




def positive(where, values, names):
    for name in names:
        if not values[name] > 0:
            raise BenchError(f"{where}: {name} is {values[name]:.4g}, not above zero")


def judge_domino(where, values, vdd):
    """Check one domino run and return (delay, energy per cycle, slew, Liberty slew) in SI units."""
    if values["evaluated"] < EVALUATED_MIN * vdd:
        raise BenchError(f"{where}: stage 6 reached {values['evaluated']:.3f} V by the end of evaluation")
    if values["stray"] > STRAY_MAX * vdd:
        raise BenchError(f"{where}: the other rail of stage 6 rose to {values['stray']:.3f} V")
    if values["output_end"] > OUTPUT_END_MAX * vdd:
        raise BenchError(f"{where}: stage 6 stayed at {values['output_end']:.3f} V at the end of the cycle")
    node = min(values["node_t_end"], values["node_f_end"])
    if node < RESTORED_MIN * vdd:
        raise BenchError(f"{where}: a dynamic node of stage 6 was at {node:.3f} V at the end of the cycle")
    energy = -vdd * values["charge"]
    positive(where, values | {"energy": energy}, ("slew", "liberty_slew", "delay", "energy"))
    return values["delay"], energy, values["slew"], values["liberty_slew"]


def judge_kit(where, values, vdd):
    """Check one kit run and return its figures in SI units, energy over the whole cycle."""
    if values["high"] < EVALUATED_MIN * vdd:
        raise BenchError(f"{where}: stage 6 reached {values['high']:.3f} V before the input fell")
    if values["output_end"] > OUTPUT_END_MAX * vdd:
        raise BenchError(f"{where}: stage 6 stayed at {values['output_end']:.3f} V at the end of the cycle")
    energy = -vdd * values["charge"]
    names = ("rise_slew", "fall_slew", "rise_liberty_slew", "fall_liberty_slew", "rise_delay", "fall_delay")
    positive(where, values | {"energy": energy}, names + ("energy",))
    return {name: values[name] for name in names} | {"cycle_energy": energy}


def figures(pair, domino, kit):
    """The printed figures of one pair: delays and slews in ps, energies in fJ.

    domino holds {label: (delay, energy per cycle, slew, Liberty slew)} and kit
    what judge_kit returned.
    """
    name = pair.name

    # Average the domino cases and the kit cell's two edges. The kit cell's cycle
    # holds one rise and one fall of its output, so a transition takes half of it.
    domino_delay = sum(case[0] for case in domino.values()) / len(domino)
    domino_energy = sum(case[1] for case in domino.values()) / len(domino)
    kit_delay = (kit["rise_delay"] + kit["fall_delay"]) / 2
    kit_energy = kit["cycle_energy"] / 2

    # Put the domino cell over the kit cell
    found = {f"{name}_delay_ratio": domino_delay / kit_delay, f"{name}_energy_ratio": domino_energy / kit_energy,
             f"{name}_domino_delay_ps": domino_delay / PICO, f"{name}_kit_delay_ps": kit_delay / PICO,
             f"{name}_domino_energy_fj": domino_energy / FEMTO, f"{name}_kit_energy_fj": kit_energy / FEMTO,
             f"{name}_kit_cycle_energy_fj": kit["cycle_energy"] / FEMTO}

    # Keep the raw figures of every case and edge
    for label, (delay, energy, slew, liberty_slew) in domino.items():
        found |= {f"{name}_{label}_delay_ps": delay / PICO, f"{name}_{label}_energy_fj": energy / FEMTO,
                  f"{name}_{label}_slew_ps": slew / PICO, f"{name}_{label}_liberty_slew_ps": liberty_slew / PICO}
    for edge in ("rise", "fall"):
        found |= {f"{name}_kit_{edge}_delay_ps": kit[f"{edge}_delay"] / PICO,
                  f"{name}_kit_{edge}_slew_ps": kit[f"{edge}_slew"] / PICO,
                  f"{name}_kit_{edge}_liberty_slew_ps": kit[f"{edge}_liberty_slew"] / PICO}
    return found



class Runner:
    """Runs the decks of every pair in one folder and adds up their CPU time."""

    def __init__(self, header, netlist, folder, extracted, vdd):
        self.header, self.netlist, self.folder, self.extracted, self.vdd = header, netlist, folder, extracted, vdd
        self.init = startup()
        self.cpu = 0.0

    def netlist_of(self, name):
        return self.netlist if name == CELL else self.extracted / f"{name}.spice"

    def run(self, template, netlist, line, stem, names):
        log, cpu = simulate(deck(template, self.header, netlist, line), self.folder, stem, self.init)
        self.cpu += cpu
        print(f"  {stem}: {cpu:.1f} s of CPU", file=sys.stderr, flush=True)
        return measures(log, names)

    def domino(self, pair):
        cell = pair.domino
        netlist = self.netlist_of(cell.name)
        cell_ports = ports(netlist, cell.name)
        found = {}
        for label, level in cell.cases:
            stem = f"{pair.name}_{label}"
            print(f"simulating the {cell.name} chain, {label} case", file=sys.stderr, flush=True)
            values = self.run(DOMINO_TEMPLATE, netlist, domino_line(cell, level, cell_ports), stem, DOMINO_MEASURES)
            found[label] = judge_domino(stem, values, self.vdd)
        return found

    def kit(self, pair):
        cell = pair.kit
        netlist = self.netlist_of(cell.name)
        stem = f"{pair.name}_kit"
        print(f"simulating the {cell.name} chain", file=sys.stderr, flush=True)
        values = self.run(KIT_TEMPLATE, netlist, kit_line(cell, ports(netlist, cell.name)), stem, KIT_MEASURES)
        return judge_kit(stem, values, self.vdd)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Repeat the thesis's delay and energy comparison against the kit.")
    parser.add_argument("--extracted", default=str(EXTRACTED),
                        help="folder of NAME.spice for every cell but the bench's own (default build/extracted)")
    parser.add_argument("--pair", action="append", choices=[pair.name for pair in PAIRS],
                        help="run only this pair (repeatable; default every pair)")
    options = parser.parse_args(arguments)
    chosen = [pair for pair in PAIRS if options.pair is None or pair.name in options.pair]

    try:
        corner, vdd, header, netlist, folder = setting()

        # Simulate every pair
        runner = Runner(header, netlist, folder, Path(options.extracted).resolve(), vdd)
        found = {}
        for pair in chosen:
            found |= figures(pair, runner.domino(pair), runner.kit(pair))
        print(f"{runner.cpu:.1f} s of CPU at {corner}", file=sys.stderr, flush=True)
    except BenchError as error:
        print(f"thesis: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
