# Liberty builder

import argparse
import sys
import time
from pathlib import Path

from esdualrail import cells, characterise, corners, libfile, logic, ngspice, template, waves
from esdualrail.characterise import LOADS, SLEWS, CharacterisationError

BUDGET_CPU_MINUTES = 30
FLAGS = {"dr_tap": ("dont_touch", "dont_use")}


def area(cell):
    return round(cell.SITES * template.SITE_WIDTH * template.CELL_HEIGHT, 6)


def output_pin(cell, output, timing, power):
    return {"name": output, "direction": "output", "function": logic.liberty_function(cell.FUNCTION[output]),
            "max_capacitance": max(LOADS), "timing": timing, "power": power}


def cell_entry(result, pins):
    """The cell with its pins and the leakage of every static state."""
    cell = result.cell
    leakage = [(characterise.when(state), watts) for state, watts in result.leakage]
    return {"name": cell.NAME, "area": area(cell), "cell_leakage": mean([watts for _, watts in leakage]),
            "leakage": leakage, "pins": pins}


def domino_cell(result):
    cell, corner = result.cell, result.corner
    vdd = corner.vdd
    clock_arcs, data_arcs = logic.clock_arcs(cell), logic.data_arcs(cell)
    pins = []
    if missing := [rail for rail in logic.data_rails(cell) if rail not in (result.setup or {})]:
        raise CharacterisationError(f"{cell.NAME} at {result.corner.name}: no setup of {', '.join(missing)}")

    # input capacitance from every edge of each pin at the fastest slew and lightest load
    charges = {pin: [] for pin in [cell.CLOCK] + logic.data_rails(cell)}
    for trial in result.trials:
        point = result.points[trial.name][0]
        charges[trial.moving] += [point.rise_charge / vdd, point.fall_charge / vdd]

    # clock energy with no output switching, over slews at the lightest load
    quiet = result.points["clock_quiet"]
    clock_power = {"rise_power": [quiet[row * len(LOADS)].evaluate_energy for row in range(len(SLEWS))],
                   "fall_power": [quiet[row * len(LOADS)].precharge_energy for row in range(len(SLEWS))]}
    pins.append({"name": cell.CLOCK, "direction": "input", "clock": True,
                 "capacitance": mean(charges[cell.CLOCK]), "min_pulse_width_low": result.pulse,
                 "power": [clock_power]})
    # each rail must be back at the spacer a setup before PC rises, which also makes OpenSTA
    # take PC's width, since it computes a Liberty width only at a pin that clocks a check
    for rail in logic.data_rails(cell):
        pins.append({"name": rail, "direction": "input", "capacitance": mean(charges[rail]),
                     "timing": [{"related": cell.CLOCK, "type": "setup_rising",
                                 "fall_constraint": result.setup[rail]}]})

    # PC launches the outputs: its rise evaluates (an edge arc) and its fall clears them (a clear arc)
    for output in cell.FUNCTION:
        timing, power = [], []
        for arc in [a for a in clock_arcs + data_arcs if a.output == output]:
            entry = {"related": arc.related}
            rise_tables = characterise.slowest_tables(result, arc, "rise")
            names = characterise.arc_trials(result, arc)
            energy = {"related": arc.related,
                      "rise_power": characterise.mean_table(
                          result, names, lambda p, i: p.evaluate_energy - characterise.load_of(i) * vdd ** 2)}
            if arc.related == cell.CLOCK:
                entry["type"] = "rising_edge"
                entry["cell_rise"], entry["rise_transition"] = rise_tables
                fall_tables = characterise.slowest_tables(result, arc, "fall")
                timing += [entry, {"related": arc.related, "type": "clear",
                                   "cell_fall": fall_tables[0], "fall_transition": fall_tables[1]}]
                energy["fall_power"] = characterise.mean_table(result, names, lambda p, i: p.precharge_energy)
            else:
                entry["cell_rise"], entry["rise_transition"] = rise_tables
                timing.append(entry)
            power.append(energy)
        pins.append(output_pin(cell, output, timing, power))

    return cell_entry(result, pins)


def static_cell(result):
    cell, vdd = result.cell, result.corner.vdd
    arcs = logic.static_arcs(cell)
    pins = []

    # input capacitance from both edges of every side state at the fastest slew and lightest load
    charges = {rail: [] for rail in logic.data_rails(cell)}
    for arc in arcs:
        for name in characterise.arc_trials(result, arc):
            point = result.points[name][0]
            charges[arc.related] += [point.rise_charge / vdd, point.fall_charge / vdd]
    for rail in logic.data_rails(cell):
        pins.append({"name": rail, "direction": "input", "capacitance": mean(charges[rail])})

    # internal energy, less the load's charge where the supply delivers it
    def rise_energy(point, index):
        return characterise.energy_of(point, "rise") - characterise.load_of(index) * vdd ** 2

    def fall_energy(point, index):
        return characterise.energy_of(point, "fall")

    for output in cell.FUNCTION:
        timing, power = [], []
        for arc in [a for a in arcs if a.output == output]:
            entry = {"related": arc.related}

            # take each slew from the side state that sets the delay, so that the two tables agree
            entry["cell_rise"], entry["rise_transition"] = characterise.slowest_tables(result, arc, "rise", True)
            entry["cell_fall"], entry["fall_transition"] = characterise.slowest_tables(result, arc, "fall", True)
            timing.append(entry)
            names = characterise.arc_trials(result, arc)
            power.append({"related": arc.related, "rise_power": characterise.mean_table(result, names, rise_energy),
                          "fall_power": characterise.mean_table(result, names, fall_energy)})
        pins.append(output_pin(cell, output, timing, power))

    return cell_entry(result, pins)


def describe(cell, results, corner):
    if cell.CLOCK:
        return domino_cell(results[cell.NAME, corner.name])
    if cell.FUNCTION:
        return static_cell(results[cell.NAME, corner.name])
    return plain_cell(cell)


def mean(values):
    if not values:
        raise CharacterisationError("no value to average")
    return sum(values) / len(values)


def plain_cell(cell):
    return {"name": cell.NAME, "area": area(cell), "cell_leakage": 0.0, "flags": FLAGS.get(cell.NAME, ())}


def report(results, seconds):
    lines = ["Characterisation report, written by esdualrail.liberty", ""]
    total_runs, total_cpu = 0, 0.0
    for (name, corner), result in sorted(results.items()):
        line = f"{name} at {corner}: {result.runs} ngspice runs, {result.cpu_seconds:.1f} CPU-seconds"
        if result.cell.CLOCK:
            line += f", min_pulse_width_low of {result.cell.CLOCK} {result.pulse * 1e12:.1f} ps"
            longest = max(value for row in result.setup.values() for value in row)
            line += f", longest spacer setup {longest * 1e12:.0f} ps"
        lines.append(line)
        total_runs += result.runs
        total_cpu += result.cpu_seconds
    lines += ["", f"total: {total_runs} ngspice runs, {total_cpu / 60:.2f} CPU-minutes of ngspice "
              f"against a budget of {BUDGET_CPU_MINUTES} CPU-minutes for every cell at both corners, "
              f"{seconds:.0f} s of wall time", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m esdualrail.liberty")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--limits", default=corners.LIMITS)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("cells", nargs="*", default=list(cells.CELLS))
    args = parser.parse_args(argv)
    out, work, started = Path(args.out), Path(args.work).resolve(), time.monotonic()
    try:
        corner_list = corners.load(args.limits)
        loaded = [cells.load(name) for name in args.cells]
        jobs = []
        for cell in loaded:
            if cell.CLOCK is None and not cell.FUNCTION:
                continue
            logic.check(cell)
            netlist = Path(args.extracted, f"{cell.NAME}.spice").resolve()
            if not netlist.is_file():
                raise CharacterisationError(f"{netlist}: no extracted netlist (run make extract)")
            jobs += [(cell, corner, netlist) for corner in corner_list]
        print(f"liberty: {len(jobs)} cell corners on {args.workers or 'all'} workers", flush=True)
        results = characterise.characterise(jobs, work, args.workers)
        out.mkdir(parents=True, exist_ok=True)
        for corner in corner_list:
            library = f"esdualrail_{corner.name}"
            described = [describe(cell, results, corner) for cell in loaded]
            header = (f"{library}: written by esdualrail.liberty from ngspice runs on the netlists of "
                      f"signoff extract; do not edit.")
            text = libfile.write(library, corner, described, SLEWS, LOADS, header, characterise.SETUP_SLEWS)
            (out / f"{library}.lib").write_text(text)
            print(f"liberty: wrote {out / library}.lib", flush=True)
        summary = report(results, time.monotonic() - started)
        (out / "characterisation.txt").write_text(summary)
        print(summary, flush=True)
    except (CharacterisationError, corners.CornerError, ngspice.SimulationError, logic.LogicError,
            waves.MeasureError, KeyError) as error:
        print(f"liberty: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
