# Upset study in ngspice

import importlib.util
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from esdualrail import corners, ngspice, upsets

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
SINGLE_RAIL = ROOT / "tests" / "cases" / "seu_single_rail.spice"
CORNER = "typ_1p20V_25C"
CELL = "dr_and2"
WORD = next(word for word in upsets.words(CELL) if dict(word)["A_T"] and dict(word)["B_T"])
HOLD = upsets.Window("hold", upsets.HOLD)

# Strike source on a capacitor with no DC path, sampled every picosecond
CAPACITOR = 1e-12
START_LEVEL = 0.6
STRIKE_START = 0.1e-9
STRIKE_END = 4e-9
SAMPLE_STEP = 1e-12
CHARGE_AGREEMENT = 0.01
PEAK_AGREEMENT = 2e-12
PEAK = upsets.RISE * upsets.FALL / (upsets.FALL - upsets.RISE) * math.log(upsets.FALL / upsets.RISE)

# Hand check of dyn_f. The tiny strike is run with a 10 ps largest step, because at the study's own 400 ps
# ngspice crosses so small a strike in a few steps and gets its charge about 7 percent wrong.
TINY_CHARGE = 0.05
MEASURE_STEP = 10e-12
HAND_AGREEMENT = 0.15

# Second solver setting, and the charge ratio of one bisection step
OTHER_OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16"
OTHER_STEP = 100e-12
BISECTION_STEP = (upsets.FIRST / upsets.LEAST) ** (1 / 2 ** upsets.STEPS)

specification = importlib.util.spec_from_file_location("seu", ROOT / "benches" / "seu.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    """The study's Setup at the typical corner, on the extracted cells."""
    corner = corners.find(CORNER)
    header = tmp_path_factory.mktemp("header") / "header.spice"
    header.write_text("\n".join(corners.model_lines(corner)) + "\n")
    return bench.make_setup(corner.name, corner.vdd, header, EXTRACTED / f"{CELL}.spice", EXTRACTED)


@pytest.fixture(scope="module")
def dyn_f_study(setup, tmp_path_factory):
    """dyn_f of the extracted dr_and2 struck down in the hold window, with the study's own solver settings."""
    return struck_alone(setup, "dyn_f", tmp_path_factory.mktemp("dyn_f"))


def struck_alone(setup, node, folder):
    """The study of one node of dr_and2 in the hold window, for the word with A_T and B_T high."""
    print(f"striking {node} of {Path(setup.netlists[CELL]).name} in the hold window "
          f"({setup.options}, {setup.step * 1e12:g} ps step)")
    study = upsets.study(setup, CELL, WORD, folder, only={(node, HOLD)})
    assert [(case.node, case.window) for case in study.cases] == [(node, HOLD)], \
        f"{node} gave {len(study.cases)} cases in the hold window"
    case = study.cases[0]
    print(f"  {'down' if case.down else 'up'}: " + ", ".join(f"{charge:.3g} fC {outcome}"
                                                           for charge, outcome in sorted(case.outcomes.items())))
    print(f"  bracket {case.low:.4g} to {case.high:.4g} fC, {study.cycles} cycles, {study.cpu_seconds:.1f} CPU-s")
    return study


# Strike source

def strike_faults(charge, down, moved, peak):
    """What is wrong with a strike that was to move charge in fC, from the charge that it took out of the node in fC
    and its current's peak in s after its start."""
    found = []
    wanted = charge if down else -charge
    if not abs(moved - wanted) <= CHARGE_AGREEMENT * charge:
        found.append(f"it took {moved:.4g} fC out of the node, not {wanted:.4g} fC")
    if not abs(peak - PEAK) <= PEAK_AGREEMENT:
        found.append(f"its current peaks {peak * 1e12:.1f} ps after its start, not {PEAK * 1e12:.1f} ps")
    return found


def test_strike_moves_its_charge(tmp_path):
    # build one capacitor and strike for each charge and sense
    strikes = [(charge, down) for charge in (5.0, 200.0) for down in (True, False)]
    lines, names = ["* strike sources on 1 pF"], []
    for index, (charge, down) in enumerate(strikes):
        lines += [f"C{index} node{index} 0 {CAPACITOR:g} IC={START_LEVEL:g}",
                  upsets.strike_line(f"Istrike{index}", f"node{index}", charge, down, STRIKE_START)]
        names += [f"v(node{index})", f"@istrike{index}[current]"]
    lines += [f".option {upsets.OPTIONS}", ".control", "save " + " ".join(names),
              f"tran 1p {STRIKE_END:g} 0 {SAMPLE_STEP:g} uic", "set wr_singlescale",
              "wrdata waves.txt " + " ".join(names), "quit", ".endc", ".end", ""]

    # run them side by side
    print(f"striking four 1 pF capacitors in {tmp_path}")
    run = ngspice.run("\n".join(lines), tmp_path, "strike")
    data = ngspice.read_columns(tmp_path / "waves.txt", len(names))
    time = data[:, 0]
    print(f"  {run.cpu_seconds:.2f} CPU-s, analytic peak {PEAK * 1e12:.1f} ps")

    # check each strike, then that twice, half or the other sense fails
    for index, (charge, down) in enumerate(strikes):
        level, current = data[:, 1 + 2 * index], data[:, 2 + 2 * index]
        moved = CAPACITOR * (level[0] - level[-1]) / 1e-15
        peak = time[np.argmax(np.abs(current))] - STRIKE_START
        print(f"  {charge:g} fC {'down' if down else 'up'}: {moved:.4g} fC out of the node, peak at "
              f"{peak * 1e12:.1f} ps")
        assert not strike_faults(charge, down, moved, peak), \
            f"{charge:g} fC: " + "; ".join(strike_faults(charge, down, moved, peak))
        assert strike_faults(2 * charge, down, moved, peak) and strike_faults(charge / 2, down, moved, peak), \
            f"{charge:g} fC: the check passes a factor of 2"
        assert strike_faults(charge, not down, moved, peak), f"{charge:g} fC: the check passes the other sense"


def test_strike_charge_at_the_study_step(tmp_path):
    """The study's own solver settings on the same capacitor: a node that hardly moves gives ngspice nothing to
    shorten its steps on, and the strike's charge comes out several percent high."""
    lines = ["* strike source at the study's step", f"C0 node0 0 {CAPACITOR:g} IC={START_LEVEL:g}",
             upsets.strike_line("Istrike0", "node0", upsets.FIRST, True, STRIKE_START),
             "Vmarks marks 0 PWL(0 0 " + " ".join(f"{STRIKE_START + mark * 1e-9:.9g} 0" for mark in upsets.MARKS) + ")",
             "Rmarks marks 0 1meg", f".option {upsets.OPTIONS}", ".control", "save v(node0)",
             f"tran 1p {STRIKE_END:g} 0 {upsets.STEP:g} uic", "set wr_singlescale", "wrdata waves.txt v(node0)",
             "quit", ".endc", ".end", ""]
    print(f"striking 1 pF with {upsets.FIRST:g} fC at {upsets.OPTIONS} and a {upsets.STEP * 1e12:g} ps step")
    ngspice.run("\n".join(lines), tmp_path, "strike")
    data = ngspice.read_columns(tmp_path / "waves.txt", 1)
    moved = CAPACITOR * (data[0, 1] - data[-1, 1]) / 1e-15
    print(f"  {moved:.4g} fC out of the node")
    assert abs(moved - upsets.FIRST) <= CHARGE_AGREEMENT * upsets.FIRST, \
        f"it took {moved:.4g} fC out of the node, not {upsets.FIRST:g} fC"


# Hand check of review R7

def trip_level(setup, folder):
    """The dyn_f level at which X_F crosses VDD/2, from a DC sweep of the inverter that dyn_f drives. X_F's load is
    gates and capacitors only, so it draws no DC current and the sweep leaves it out."""
    body, _ = upsets.subcircuit(Path(setup.netlists[CELL]).read_text(), CELL)
    nets = {"dyn_f": "dyn", "X_F": "out", "VDD": "vdd", "VSS": "0"}
    devices = []
    for line in body:
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and fields[2] == "dyn_f" and "X_F" in (fields[1], fields[3]):
            devices.append(" ".join([fields[0], *(nets[node] for node in fields[1:5]), *fields[5:]]))
    assert len(devices) == 2, f"{setup.netlists[CELL]}: dyn_f drives X_F through {len(devices)} devices, not 2"

    # sweep dyn_f
    lines = ["* X_F inverter of dr_and2", f'.include "{setup.header}"', f"Vsupply vdd 0 {setup.vdd:g}",
             "Vdyn dyn 0 0", *devices, ".control", f"dc Vdyn 0 {setup.vdd:g} 1m",
             f"meas dc trip find v(dyn) when v(out)={setup.vdd / 2:g}", "quit", ".endc", ".end", ""]
    run = ngspice.run("\n".join(lines), folder, "trip")
    return ngspice.values(run.log, ["trip"])["trip"]


def test_hand_check_of_dyn_f(setup, dyn_f_study, tmp_path):
    # measure C as the charge of a small step on the floating dyn_f, in the study's own deck and load
    print(f"striking dyn_f with {TINY_CHARGE:g} fC at a {MEASURE_STEP * 1e12:g} ps step")
    measure = replace(setup, step=MEASURE_STEP)
    found, cpu = upsets.simulate(measure, CELL, WORD, [upsets.Strike("dyn_f", HOLD, TINY_CHARGE, True)],
                                 tmp_path / "step", "step", extra=("dyn_f",))
    reading, node = found[0], upsets.node_name(CELL, "dyn_f")
    precharged = upsets.level_at(reading, node, reading.strike)
    settled = upsets.level_at(reading, node, reading.capture)
    assert 0 < precharged - settled < 0.05, f"dyn_f moved from {precharged:.4f} V to {settled:.4f} V"
    capacitance = TINY_CHARGE * 1e-15 / (precharged - settled)
    print(f"  dyn_f {precharged:.4f} V before, {settled:.4f} V after, {cpu:.2f} CPU-s")

    # find where X_F reads high
    trip = trip_level(setup, tmp_path / "trip")
    swing = precharged - trip
    hand = capacitance * swing / 1e-15

    # count the cycles by hand: two unstruck, the first charge and each search step
    assert dyn_f_study.cycles == 2 + 1 + upsets.STEPS

    # compare with the middle of the simulated bracket
    case = dyn_f_study.cases[0]
    assert case.down and case.low > 0 and math.isfinite(case.high), \
        f"dyn_f gave no bracket: {case.low:.4g} to {case.high:.4g} fC"
    middle = math.sqrt(case.low * case.high)
    print(f"C {capacitance * 1e15:.3f} fF, trip {trip:.4f} V, swing {swing:.4f} V, hand charge {hand:.3f} fC, "
          f"bracket {case.low:.4g} to {case.high:.4g} fC (middle {middle:.4g} fC, hand {hand / middle - 1:+.1%})")
    assert abs(hand - middle) <= HAND_AGREEMENT * middle, \
        f"the hand charge {hand:.3g} fC is {hand / middle - 1:+.1%} from the simulated {middle:.3g} fC"


# Solver settings

def test_solver_settings_keep_the_bracket(setup, dyn_f_study, tmp_path):
    assert (setup.options, setup.step) == (upsets.Setup.options, upsets.Setup.step)
    other = struck_alone(replace(setup, options=OTHER_OPTIONS, step=OTHER_STEP), "dyn_f", tmp_path)

    # compare the brackets
    first, second = dyn_f_study.cases[0], other.cases[0]
    for case in (first, second):
        assert case.low > 0 and math.isfinite(case.high), f"no bracket: {case.low:.4g} to {case.high:.4g} fC"
    gap = max(first.low, second.low) / min(first.high, second.high)
    print(f"study's settings {first.low:.4g} to {first.high:.4g} fC, {OTHER_OPTIONS} at "
          f"{OTHER_STEP * 1e12:g} ps {second.low:.4g} to {second.high:.4g} fC, gap ratio {gap:.4f}")
    assert gap <= BISECTION_STEP * (1 + 1e-9), \
        f"the brackets are {math.log(gap) / math.log(BISECTION_STEP):.1f} bisection steps apart"


# Single-rail cell against dr_and2

def drivers(netlist, output):
    """Gate nodes of the devices on an output of dr_and2's subcircuit."""
    body, _ = upsets.subcircuit(Path(netlist).read_text(), CELL)
    return {fields[2] for fields in map(str.split, body)
            if fields and fields[0].upper().startswith("X") and output in (fields[1], fields[3])}


def test_single_rail_cell_gives_a_wrong_word(setup, tmp_path):
    single = replace(setup, netlists={**setup.netlists, CELL: str(SINGLE_RAIL)})
    driven = drivers(SINGLE_RAIL, "X_F")
    assert len(driven) == 1, f"{SINGLE_RAIL.name}: X_F is driven by {' '.join(sorted(driven))}"
    node = driven.pop()
    study = struck_alone(single, node, tmp_path)
    assert upsets.WRONG in study.cases[0].outcomes.values(), f"{node} of the single-rail cell gave no wrong word"


def test_dual_rail_cell_gives_no_wrong_word(setup, dyn_f_study, tmp_path):
    assert drivers(setup.netlists[CELL], "X_F") == {"dyn_f"}
    studies = [struck_alone(setup, "X_T", tmp_path), dyn_f_study]
    for case in (study.cases[0] for study in studies):
        wrong = [charge for charge, seen in case.outcomes.items() if seen == upsets.WRONG]
        assert not wrong, f"{case.node} of dr_and2 gave a wrong word at {min(wrong):.3g} fC"


# Capture time

LONG_EVALUATION = 6.0


def test_masked_charge_stays_masked_in_a_longer_evaluation(tmp_path, monkeypatch):
    """Review of the study, fault 2, at slow_1p08V_125C: dyn_t of dr_and2 struck toward VSS in the hold window with
    the word 0. The greatest charge that the study reads as masked must stay masked when PC stays high longer."""
    corner = corners.find("slow_1p08V_125C")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(corners.model_lines(corner)) + "\n")
    setup = bench.make_setup(corner.name, corner.vdd, header, EXTRACTED / f"{CELL}.spice", EXTRACTED)
    word = next(word for word in upsets.words(CELL) if dict(word)["A_F"] and dict(word)["B_F"])
    print(f"striking dyn_t of {CELL} with the word 0 at {corner.name}")
    study = upsets.study(setup, CELL, word, tmp_path / "study", only={("dyn_t", HOLD)})
    case = study.cases[0]
    assert case.down and case.low > 0, f"dyn_t gave no masked charge: {case.outcomes}"
    print(f"  bracket {case.low:.4g} to {case.high:.4g} fC at a {upsets.EVALUATION:g} ns evaluation")

    # strike the greatest masked charge again with PC high for longer
    evaluation, margin = LONG_EVALUATION, upsets.EVALUATION - upsets.CAPTURE
    monkeypatch.setattr(upsets, "EVALUATION", evaluation)
    monkeypatch.setattr(upsets, "CAPTURE", evaluation - margin)
    monkeypatch.setattr(upsets, "PERIOD", upsets.PRECHARGE + evaluation)
    monkeypatch.setattr(upsets, "WARMUP", upsets.PRECHARGE + evaluation)
    found, _ = upsets.simulate(setup, CELL, word, [upsets.Strike("dyn_t", HOLD, case.low, True)],
                               tmp_path / "long", "long")
    seen = upsets.outcome(setup, CELL, word, found[0])
    print(f"  {case.low:.4g} fC with PC high for {evaluation:g} ns: {seen}")
    assert seen == upsets.MASKED, f"{case.low:.4g} fC, masked at the study's capture, gives {seen} with PC high " \
                                  f"for {evaluation:g} ns"
