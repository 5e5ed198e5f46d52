# PC pulse width bench

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from esdualrail import libfile  # noqa: E402
from decks import BenchError, measures, setting, simulate  # noqa: E402

TEMPLATE = ROOT / "benches" / "pulse_width.sp"
CELL = "dr_and2"

# Pins of the first and the following stage after PC; each stage passes the word on
INSTANCES = {
    "dr_and2": ("t f t f x_t x_f", "x_t x_f vdd 0 y_t y_f"),
    "dr_xor2": ("t f 0 vdd x_t x_f", "x_t x_f 0 vdd y_t y_f"),
    "dr_ao21": ("t f t f 0 vdd x_t x_f", "x_t x_f vdd 0 0 vdd y_t y_f"),
}
PIN = "PC"
SLEWS = {"fast": 0.0186, "slow": 2.5074}
SHORT = 0.7
ORDERS = ("10", "01")
QUANTITIES = ("node_t", "node_f", "output_t", "output_f", "right1", "wrong1", "right2", "wrong2", "peak1", "peak2")

# Judge against these shares of VDD
NODE_MIN = 0.9
OUTPUT_MAX = 0.1
RIGHT_MIN = 0.9
WRONG_MAX = 0.1
PEAK_MAX = 0.5




@dataclass
class Verdict:
    works: bool
    right: bool
    node: float
    output: float
    peak: float


def stated_width(path, cell=CELL):
    """min_pulse_width_low of the cell's PC in ns."""
    try:
        lib = libfile.read(path)
        width = lib.one("cell", cell).one("pin", PIN).numbers("min_pulse_width_low")
    except libfile.LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
    if lib.attributes.get("time_unit", "1ns") != "1ns":
        raise BenchError(f"{path}: time_unit is {lib.attributes['time_unit']}, not 1ns")
    if not math.isfinite(width) or width <= 0:
        raise BenchError(f"{path}: min_pulse_width_low of {cell} {PIN} is {width}")
    return width


def deck(template, header, netlist, width, slew, cell=CELL):
    """The template's text with its includes, stages, width and slew set; times in ns."""
    if cell not in INSTANCES:
        raise BenchError(f"no stage wiring for {cell}")
    first, second = INSTANCES[cell]
    settings = {r"\.include header\.spice": f'.include "{header}"',
                rf"\.include {CELL}\.spice": f'.include "{netlist}"',
                r"X1 pc .*": f"X1 pc {first} vdd 0 {cell}",
                r"X2 pc .*": f"X2 pc {second} vdd 0 {cell}",
                r"\.param width=\S+": f".param width={width:.6g}n",
                r"\.param slew=\S+": f".param slew={slew:.6g}n"}
    for pattern, line in settings.items():
        template, count = re.subn(rf"^{pattern}$", lambda match: line, template, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{TEMPLATE}: {count} lines match {pattern}")
    return template




def instances(values):
    """One dict of QUANTITIES for each word order."""
    return [{quantity: values[f"{quantity}_{order}"] for quantity in QUANTITIES} for order in ORDERS]


def judge(runs, vdd):
    """Whether the cell works in every instance, and the worst figures over them."""
    node = min(min(run["node_t"], run["node_f"]) for run in runs)
    output = max(max(run["output_t"], run["output_f"]) for run in runs)
    right_rail = min(min(run["right1"], run["right2"]) for run in runs)
    wrong_rail = max(max(run["wrong1"], run["wrong2"]) for run in runs)
    peak = max(max(run["peak1"], run["peak2"]) for run in runs)

    precharged = node >= NODE_MIN * vdd and output <= OUTPUT_MAX * vdd
    right = right_rail >= RIGHT_MIN * vdd and wrong_rail <= WRONG_MAX * vdd and peak < PEAK_MAX * vdd
    return Verdict(precharged and right, right, node, output, peak)



def run(label, width, vdd, header, netlist, folder, cell=CELL):
    """Simulate both slews at one width and judge every instance."""
    template = TEMPLATE.read_text()
    names = [f"{quantity}_{order}" for order in ORDERS for quantity in QUANTITIES]
    runs = []
    for speed, slew in SLEWS.items():
        print(f"simulating the {label} width, {width:.4g} ns, at the {speed} slew ({slew:g} ns)",
              file=sys.stderr, flush=True)
        log, _ = simulate(deck(template, header, netlist, width, slew, cell), folder, f"{label}_{speed}")
        runs += instances(measures(log, names))
    return judge(runs, vdd)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Check the PC pulse width that Liberty states for a domino cell.")
    parser.add_argument("--lib", help="Liberty file (default lib/esdualrail_$SIGNOFF_CORNER.lib)")
    parser.add_argument("--cell", default=CELL, help=f"domino cell, one of {', '.join(INSTANCES)} (default {CELL})")
    options = parser.parse_args(arguments)

    try:
        corner, vdd, header, netlist, folder = setting()

        # Read the stated width
        lib = Path(options.lib or ROOT / "lib" / f"esdualrail_{corner}.lib")
        width = stated_width(lib, options.cell)
        print(f"{lib} states {width:g} ns at {corner}", file=sys.stderr, flush=True)

        # Simulate the stated and the short width
        stated = run("stated", width, vdd, header, netlist, folder, options.cell)
        short = run("short", SHORT * width, vdd, header, netlist, folder, options.cell)
    except BenchError as error:
        print(f"pulse_width: {error}", file=sys.stderr)
        return 1

    # Print the figures
    figures = {"width_ns": width, "short_ns": SHORT * width,
               "works_at_width": int(stated.works), "fails_at_short": int(not short.works),
               "node_at_width_v": stated.node, "output_at_width_v": stated.output,
               "wrong_at_width_v": stated.peak, "right_at_width": int(stated.right),
               "node_at_short_v": short.node, "output_at_short_v": short.output,
               "wrong_at_short_v": short.peak, "right_at_short": int(short.right)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
