# dr_and2 PC pulse width bench

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from esdualrail import libfile  # noqa: E402

TEMPLATE = ROOT / "benches" / "pulse_width.sp"
CELL = "dr_and2"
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

ERROR = re.compile(r"^\s*(error|fatal)\b|failed|aborted|timestep too small|singular matrix|"
                   r"undefined parameter|could not find|unable to open|no such command", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


@dataclass
class Verdict:
    works: bool
    right: bool
    node: float
    output: float
    peak: float


def stated_width(path):
    """min_pulse_width_low of dr_and2's PC in ns."""
    try:
        lib = libfile.read(path)
        width = lib.one("cell", CELL).one("pin", PIN).numbers("min_pulse_width_low")
    except libfile.LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
    if lib.attributes.get("time_unit", "1ns") != "1ns":
        raise BenchError(f"{path}: time_unit is {lib.attributes['time_unit']}, not 1ns")
    if not math.isfinite(width) or width <= 0:
        raise BenchError(f"{path}: min_pulse_width_low of {CELL} {PIN} is {width}")
    return width


def deck(template, header, netlist, width, slew):
    """The template's text with its includes, width and slew set; times in ns."""
    settings = {r"\.include header\.spice": f'.include "{header}"',
                rf"\.include {CELL}\.spice": f'.include "{netlist}"',
                r"\.param width=\S+": f".param width={width:.6g}n",
                r"\.param slew=\S+": f".param slew={slew:.6g}n"}
    for pattern, line in settings.items():
        template, count = re.subn(rf"^{pattern}$", lambda match: line, template, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{TEMPLATE}: {count} lines match {pattern}")
    return template


def simulate(text, folder, stem):
    """Run one deck with ngspice in batch mode and return its log."""
    (folder / f"{stem}.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    (folder / f"{stem}.log").write_text(process.stdout)
    if process.returncode != 0:
        raise BenchError(f"ngspice on {folder / stem}.sp exited with {process.returncode}")
    if bad := [line.strip() for line in process.stdout.splitlines() if ERROR.search(line)]:
        raise BenchError(f"ngspice on {folder / stem}.sp: " + "; ".join(bad[:3]))
    return process.stdout


def measures(log, names):
    """{name: value} of the measures that ngspice printed; each name must be there exactly once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise BenchError(f"ngspice printed {name} twice")
        try:
            found[name] = float(match[2])
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {match[2]}, which is no number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"ngspice printed {name} = {match[2]}")
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return found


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


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run(label, width, vdd, header, netlist, folder):
    """Simulate both slews at one width and judge every instance."""
    template = TEMPLATE.read_text()
    names = [f"{quantity}_{order}" for order in ORDERS for quantity in QUANTITIES]
    runs = []
    for speed, slew in SLEWS.items():
        print(f"simulating the {label} width, {width:.4g} ns, at the {speed} slew ({slew:g} ns)",
              file=sys.stderr, flush=True)
        log = simulate(deck(template, header, netlist, width, slew), folder, f"{label}_{speed}")
        runs += instances(measures(log, names))
    return judge(runs, vdd)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Check the PC pulse width that Liberty states for dr_and2.")
    parser.add_argument("--lib", help="Liberty file (default lib/esdualrail_$SIGNOFF_CORNER.lib)")
    options = parser.parse_args(arguments)

    try:
        corner = environment("SIGNOFF_CORNER")
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}") from None
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        folder.mkdir(parents=True, exist_ok=True)

        # Read the stated width
        lib = Path(options.lib or ROOT / "lib" / f"esdualrail_{corner}.lib")
        width = stated_width(lib)
        print(f"{lib} states {width:g} ns at {corner}", file=sys.stderr, flush=True)

        # Simulate the stated and the short width
        stated = run("stated", width, vdd, header, netlist, folder)
        short = run("short", SHORT * width, vdd, header, netlist, folder)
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
