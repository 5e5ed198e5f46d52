# Characterisation and ngspice run tests

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from esdualrail import characterise, corners, libfile, logic, ngspice
from esdualrail.cells import dr_and2
from esdualrail.characterise import LOADS, SLEWS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "dr_and2.spice"
LIBRARY = ROOT / "build" / "lib" / "esdualrail_typ_1p20V_25C.lib"
DECK = CASES / "liberty_and2_delay.sp"
CORNER = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
VDD = CORNER.vdd
NS = 1e-9
PS = 1e-12

# the word that raises X_T, and the A_F to X_F side states, as (A_F, A_T, B_F, B_T)
WORD_ONE = {"A_T": 1, "A_F": 0, "B_T": 1, "B_F": 0}
SIDE_SPACER = (("A_F", 0), ("A_T", 0), ("B_F", 0), ("B_T", 0))
SIDE_ONE = (("A_F", 0), ("A_T", 0), ("B_F", 0), ("B_T", 1))


def held(time, *knots):
    """A column through (time, volts) knots, straight between them and flat past the last."""
    times, volts = zip(*knots)
    return np.interp(time, times, volts)


# Slowest side state tables

def side_points(slower):
    """[Point] of one side state, the slower one with the smaller slew in even cells when slower is set, else in odd."""
    points = []
    for index in range(len(SLEWS) * len(LOADS)):
        ahead = (index % 2 == 0) == slower
        delay = (200 + index) * PS if ahead else (150 + index) * PS
        slew = (30 + index) * PS if ahead else (40 + index) * PS
        points.append(characterise.Point(rise=(delay, slew)))
    return points


@pytest.mark.parametrize("states", [(SIDE_SPACER, SIDE_ONE), (SIDE_ONE, SIDE_SPACER)], ids=["given", "reversed"])
def test_slowest_tables_take_the_slower_delay_and_larger_slew(states):
    arc = logic.Arc("X_F", "A_F", states)
    points = {"data_a_f_0000": side_points(True), "data_a_f_0001": side_points(False)}
    result = characterise.Result(dr_and2, CORNER, points, [], [], 0.0, 0, 0.0)
    delays, slews = characterise.slowest_tables(result, arc, "rise")

    # check every cell, since the slower state changes from one cell to the next
    for index in range(len(SLEWS) * len(LOADS)):
        row, column = divmod(index, len(LOADS))
        assert delays[row][column] == pytest.approx((200 + index) * PS, abs=1e-18)
        assert slews[row][column] == pytest.approx((40 + index) * PS, abs=1e-18)


# Precharge width check

def pulse_run(case_changes=None, stage="first"):
    """Data, cases and window of two pulse cases that work, with the second case's levels changed.

    node and output are levels at PC's rise, right and wrong are the word at the end, and peak
    is the highest level of the wrong rail in between, in the named stage."""
    rise, end = 5 * NS, 10 * NS
    time = np.linspace(0.0, end, 1001)
    one, zero = characterise.pulse_words(dr_and2)
    cases = [(SLEWS[0], one, zero), (SLEWS[0], zero, one)]
    columns = [time]
    for index, right_index in enumerate((1, 0)):
        levels = {"node": VDD, "output": 0.0, "right": VDD, "wrong": 0.0, "peak": 0.0}
        if index == 1:
            levels |= case_changes or {}
        stages = []
        for name in ("first", "follower"):
            chosen = levels if name == stage else {**levels, "right": VDD, "wrong": 0.0, "peak": 0.0}
            right = held(time, (0, 0.0), (rise, 0.0), (rise + 1 * NS, chosen["right"]), (end, chosen["right"]))
            wrong = held(time, (0, levels["output"]), (rise, levels["output"]), (rise + 1 * NS, 0.0),
                         (rise + 2 * NS, chosen["peak"]), (rise + 2.5 * NS, chosen["peak"]),
                         (rise + 3 * NS, chosen["wrong"]), (end, chosen["wrong"]))
            stages.append([right, wrong] if right_index == 0 else [wrong, right])
        pc = np.zeros_like(time)
        nodes = [np.full_like(time, levels["node"]), np.full_like(time, VDD)]
        columns += [pc, *nodes, *stages[0], *stages[1]]
    return np.column_stack(columns), cases, (rise, end)


def test_pulse_words_of_dr_and2():
    one, zero = characterise.pulse_words(dr_and2)
    assert one == WORD_ONE
    assert all(one[true] != one[false] and zero[true] != zero[false] for true, false in dr_and2.PAIRS)
    assert logic.output_level(dr_and2, "X_F", zero) and not logic.output_level(dr_and2, "X_T", zero)


def test_pulse_works_when_every_case_restores():
    data, cases, window = pulse_run()
    assert characterise.pulse_works(dr_and2, VDD, data, cases, window)


@pytest.mark.parametrize("changes, stage, works", [
    ({"node": 0.9 * VDD}, "first", True),
    ({"node": 0.9 * VDD - 1e-3}, "first", False),
    ({"output": 0.1 * VDD}, "first", True),
    ({"output": 0.1 * VDD + 1e-3}, "first", False),
    ({"peak": 0.5 * VDD - 1e-3}, "first", True),
    ({"peak": 0.5 * VDD + 1e-3}, "first", False),
    ({"peak": 0.5 * VDD - 1e-3}, "follower", True),
    ({"peak": 0.5 * VDD + 1e-3}, "follower", False),
    ({"right": 0.9 * VDD}, "first", True),
    ({"right": 0.9 * VDD - 1e-3}, "first", False),
    ({"right": 0.9 * VDD}, "follower", True),
    ({"right": 0.9 * VDD - 1e-3}, "follower", False),
    ({"wrong": 0.1 * VDD}, "first", True),
    ({"wrong": 0.1 * VDD + 1e-3}, "first", False),
    ({"wrong": 0.1 * VDD}, "follower", True),
    ({"wrong": 0.1 * VDD + 1e-3}, "follower", False),
])
def test_pulse_works_just_past_each_limit(changes, stage, works):
    data, cases, window = pulse_run(changes, stage)
    assert characterise.pulse_works(dr_and2, VDD, data, cases, window) is works


# Precharge width search

def fake_pulse(monkeypatch, works):
    """Stand in for the pulse runs, so that a width works when works(width) holds; return [(width, worked)]."""
    tried = []

    def deck(cell, corner, netlist, width):
        tried.append((width, bool(works(width))))
        return "", 7, [], None

    monkeypatch.setattr(characterise, "pulse_deck", deck)
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, stem: ngspice.Run("", 0.0, Path(folder)))
    monkeypatch.setattr(ngspice, "read_columns", lambda path, count: None)
    monkeypatch.setattr(characterise, "pulse_works", lambda cell, vdd, data, cases, window: tried[-1][1])
    return tried


@pytest.mark.parametrize("threshold, expected", [
    # working end 282 steps of 7.8125 ps = 2203.125 ps, times 1.05 = 2313.28 ps
    (2.2 * NS, 2314 * PS),
    # working end one step, 7.8125 ps, times 1.05 = 8.2 ps
    (0.0, 9 * PS),
    # working end at the limit, 8 ns times 1.05 = 8400 ps exactly
    (characterise.PULSE_LIMIT, 8400 * PS),
], ids=["from 2.2 ns", "everywhere", "only at the limit"])
def test_pulse_width_bisects_in_a_fixed_count(monkeypatch, tmp_path, threshold, expected):
    tried = fake_pulse(monkeypatch, lambda width: width >= threshold)
    records = []
    width = characterise.pulse_width(dr_and2, CORNER, NETLIST, tmp_path, records.append)
    assert len(tried) == characterise.PULSE_STEPS + 1
    assert len(records) == characterise.PULSE_STEPS + 1
    assert tried[0][0] == characterise.PULSE_LIMIT
    assert width == pytest.approx(expected, abs=1e-16)


def test_pulse_width_keeps_its_count_when_the_cell_is_erratic(monkeypatch, tmp_path):
    tried = fake_pulse(monkeypatch, lambda width: round(width / PS * 64) % 3 != 1)
    width = characterise.pulse_width(dr_and2, CORNER, NETLIST, tmp_path, lambda run: None)
    assert len(tried) == characterise.PULSE_STEPS + 1

    # take the last width that worked, the working end of the last bracket
    last = [size for size, worked in tried if worked][-1]
    assert width == pytest.approx(math.ceil(round(last * characterise.PULSE_MARGIN / PS, 6)) * PS, abs=1e-16)


def test_pulse_width_fails_past_the_limit(monkeypatch, tmp_path):
    tried = fake_pulse(monkeypatch, lambda width: width >= characterise.PULSE_LIMIT + 1 * PS)
    with pytest.raises(characterise.CharacterisationError, match="does not work"):
        characterise.pulse_width(dr_and2, CORNER, NETLIST, tmp_path, lambda run: None)
    assert len(tried) == 1


# Measurement of one clock trial

def clock_trial():
    trial = characterise.Trial(dr_and2, CORNER, "clock_0101", "clock", dict(WORD_ONE), "PC", SLEWS[1])
    trial.schedule()
    return trial


def clock_run(trial, quiet_rail):
    """Data of every load: PC pulses, X_T follows 300 ps later and X_F is the quiet rail given."""
    times = trial.times
    time = np.linspace(0.0, times["end"], 4001)
    half = characterise.ramp(trial.slew) / 2
    pc = held(time, (0, 0.0), (times["rise"] - half, 0.0), (times["rise"] + half, VDD),
              (times["fall"] - half, VDD), (times["fall"] + half, 0.0))
    x_t = held(time, (0, 0.0), (times["rise"] + 0.2 * NS, 0.0), (times["rise"] + 0.4 * NS, VDD),
               (times["fall"] + 0.2 * NS, VDD), (times["fall"] + 0.4 * NS, 0.0))
    x_f = quiet_rail(time)
    zero = np.zeros_like(time)
    return np.column_stack([time] + [x_t, x_f, pc, zero, zero] * len(LOADS))


def test_measure_reads_both_edges_of_a_clock_trial():
    trial = clock_trial()
    points = characterise.measure(trial, clock_run(trial, np.zeros_like))
    assert len(points) == len(LOADS)
    for point in points:
        assert point.rise[0] == pytest.approx(0.3 * NS, abs=1e-15)
        assert point.rise[1] == pytest.approx(0.12 * NS, abs=1e-15)
        assert point.fall[0] == pytest.approx(0.3 * NS, abs=1e-15)


@pytest.mark.parametrize("phase", ["evaluate", "precharge"])
@pytest.mark.parametrize("peak, quiet", [(0.5 * VDD - 1e-3, True), (0.5 * VDD + 1e-3, False), (VDD, False)])
def test_measure_fails_when_the_quiet_output_rises(phase, peak, quiet):
    trial = clock_trial()
    middle = sum(trial.times[phase]) / 2

    def bump(time):
        return held(time, (0, 0.0), (middle, 0.0), (middle + 0.1 * NS, peak), (middle + 0.3 * NS, peak),
                    (middle + 0.4 * NS, 0.0))

    data = clock_run(trial, bump)
    if quiet:
        characterise.measure(trial, data)
    else:
        with pytest.raises(characterise.CharacterisationError, match="must stay low"):
            characterise.measure(trial, data)


# Source edges

def test_edges_of_a_pulse():
    length = characterise.ramp(100 * PS)
    points = characterise.edges(VDD, 0, [(1 * NS, 100 * PS), (2 * NS, 100 * PS)])
    expected = [(0.0, 0.0), (1 * NS - length / 2, 0.0), (1 * NS + length / 2, VDD),
                (2 * NS - length / 2, VDD), (2 * NS + length / 2, 0.0)]
    assert [value for point in points for value in point] == \
        pytest.approx([value for point in expected for value in point], abs=1e-18)


@pytest.mark.parametrize("gap, apart", [(1 * PS, True), (-1 * PS, False), (-50 * PS, False)])
def test_edges_must_not_overlap(gap, apart):
    length = characterise.ramp(100 * PS)
    changes = [(1 * NS, 100 * PS), (1 * NS + length + gap, 100 * PS)]
    if apart:
        characterise.edges(VDD, 0, changes)
    else:
        with pytest.raises(characterise.CharacterisationError, match="overlap"):
            characterise.edges(VDD, 0, changes)


@pytest.mark.parametrize("gap, apart", [(1 * PS, True), (-1 * PS, False)])
def test_first_edge_must_start_after_zero(gap, apart):
    length = characterise.ramp(100 * PS)
    changes = [(length / 2 + gap, 100 * PS)]
    if apart:
        characterise.edges(VDD, 1, changes)
    else:
        with pytest.raises(characterise.CharacterisationError, match="overlap"):
            characterise.edges(VDD, 1, changes)


# Deck of one trial

def test_deck_of_one_clock_trial():
    corner = corners.typical()
    trial = characterise.Trial(dr_and2, corner, "clock_0101", "clock", dict(WORD_ONE), "PC", SLEWS[1])
    deck, count = trial.deck(NETLIST)
    lines = deck.splitlines()
    assert count == 5 * len(LOADS)

    # check the title, then the models ahead of the netlist
    assert lines[0] and not lines[0].startswith((".", "*"))
    models = corners.model_lines(corner)
    assert lines[1:1 + len(models)] == models
    assert lines[1 + len(models)] == f".include {NETLIST}"

    # check one instance per load, with its own nodes and load
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == len(LOADS)
    for index, load in enumerate(LOADS):
        ports = [f"{port.lower()}_{index}" for port in dr_and2.PORTS[:-1]] + ["0"]
        assert instances[index] == f"X{index} {' '.join(ports)} dr_and2"
        for output in ("x_t", "x_f"):
            capacitors = [line.split() for line in lines if line.startswith(f"C{output}_{index} ")]
            assert len(capacitors) == 1
            assert float(capacitors[0][3]) == pytest.approx(load, rel=1e-6)

        # check that PC rises and falls in a straight 0.29 ns ramp, the 174 ps slew
        clock = next(line for line in lines if line.startswith(f"Vpc_{index} "))
        numbers = [float(word) for word in re.search(r"PWL\((.*)\)", clock)[1].split()]
        points = list(zip(numbers[::2], numbers[1::2]))
        ramps = [later[0] - earlier[0] for earlier, later in zip(points, points[1:]) if earlier[1] != later[1]]
        assert ramps == pytest.approx([0.29 * NS, 0.29 * NS], abs=1e-15)
    assert sum("slew 174 ps" in line for line in lines) == len(LOADS)
    assert f"wrdata {trial.run_name}.txt" in deck


# ngspice data files

@pytest.mark.parametrize("text, problem", [
    ("", "do not make rows"),
    ("0 1.0 2.0\n1e-12 abc 2.0\n", "no number"),
    ("0 1.0 2.0\n1e-12 1.0\n", "do not make rows"),
    ("0 1.0 2.0\n1e-12 nan 2.0\n", "nan"),
    ("0 1.0 2.0\n1e-12 inf 2.0\n", "nan or inf"),
    ("1e-12 1.0 2.0\n0 1.0 2.0\n", "backwards"),
], ids=["empty", "word", "short row", "nan", "inf", "backwards"])
def test_read_columns_rejects_garbled_data(tmp_path, text, problem):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=problem):
        ngspice.read_columns(path, 2)


def test_read_columns_of_a_missing_file(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no data"):
        ngspice.read_columns(tmp_path / "run.txt", 2)


def test_read_columns_of_good_data(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.000000e+00  1.0 2.0\n 1.000000e-12  1.5 2.5\n")
    assert ngspice.read_columns(path, 2).tolist() == [[0.0, 1.0, 2.0], [1e-12, 1.5, 2.5]]


def test_values_of_a_log():
    log = "No. of Data Rows : 1\nleak0 = 2.000000e-09\nleak1 = -3.5e-12\n"
    assert ngspice.values(log, ["leak0", "leak1"]) == {"leak0": 2e-09, "leak1": -3.5e-12}


@pytest.mark.parametrize("log, problem", [
    ("leak0 = 2.0e-09\n", "no value for leak1"),
    ("leak0 = 2.0e-09\nleak1 = failed\n", "no number"),
    ("leak0 = 2.0e-09\nleak1 = nan\n", "leak1"),
], ids=["missing", "word", "nan"])
def test_values_rejects_a_garbled_log(log, problem):
    with pytest.raises(ngspice.SimulationError, match=problem):
        ngspice.values(log, ["leak0", "leak1"])


# ngspice runs

TINY_DECK = "tiny divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\n{command}\nquit\n.endc\n{include}.end\n"


def test_run_of_a_good_deck(tmp_path):
    run = ngspice.run(TINY_DECK.format(command="print v(b)", include=""), tmp_path, "tiny")
    assert re.search(r"v\(b\) = 5\.0+e-01", run.log)
    assert (tmp_path / "tiny.log").is_file()


@pytest.mark.parametrize("command, include, problem", [
    ("print v(b)", ".include nokit.spice\n", "could not find include"),
    ("nocommand", "", "no such command"),
], ids=["missing include", "unknown command"])
def test_run_that_ngspice_rejects_fails(tmp_path, command, include, problem):
    with pytest.raises(ngspice.SimulationError, match=re.compile(problem, re.IGNORECASE)):
        ngspice.run(TINY_DECK.format(command=command, include=include), tmp_path, "tiny")


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run(TINY_DECK.format(command="print v(b)", include=""), tmp_path / "run", "tiny")


# Second simulation of one delay

def table_value(kind, slew, load):
    """One entry of the dr_and2 PC to X_T table of the typical Liberty, at a slew in ns and a load in pF."""
    pin = libfile.read(LIBRARY).one("cell", "dr_and2").one("pin", "X_T")
    arcs = [group for group in pin.all("timing") if group.attributes.get("related_pin") == "PC"]
    assert len(arcs) == 1
    tables = arcs[0].all(kind)
    assert len(tables) == 1
    slews, loads, values = (tables[0].values(key) for key in ("index_1", "index_2", "values"))
    row = [index for index, value in enumerate(slews) if abs(value - slew) < 1e-9]
    column = [index for index, value in enumerate(loads) if abs(value - load) < 1e-9]
    assert len(row) == 1 and len(column) == 1
    return values[row[0] * len(loads) + column[0]] * NS


def agrees(measured, table):
    return abs(measured / table - 1) <= 0.03


def test_second_simulation_agrees_with_the_liberty(tmp_path):
    corner = corners.typical()
    (tmp_path / "models.spice").write_text("\n".join(corners.model_lines(corner)) + "\n")
    (tmp_path / ".spiceinit").write_text(corners.spiceinit())
    shutil.copy(NETLIST, tmp_path / "dr_and2.spice")
    shutil.copy(DECK, tmp_path / DECK.name)

    # run ngspice by hand, apart from the characterisation's own runner
    print(f"second simulation: ngspice -b {DECK.name}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    process = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, env=environment,
                             capture_output=True, text=True)
    log = process.stdout + process.stderr
    assert process.returncode == 0, log[-2000:]
    found = dict(re.findall(r"^(rise_delay|fall_delay)\s*=\s*(\S+)", log, re.MULTILINE))
    assert set(found) == {"rise_delay", "fall_delay"}, log[-2000:]
    rise, fall = float(found["rise_delay"]), float(found["fall_delay"])

    table_rise, table_fall = table_value("cell_rise", 0.174, 0.0648), table_value("cell_fall", 0.174, 0.0648)
    print(f"second simulation: rise {rise / PS:.1f} ps against {table_rise / PS:.1f} ps, "
          f"fall {fall / PS:.1f} ps against {table_fall / PS:.1f} ps")
    assert agrees(rise, table_rise) and agrees(fall, table_fall)

    # check that a swapped edge or a factor of 2 could not pass
    assert abs(rise - fall) / max(rise, fall) > 0.06
    assert not agrees(rise, table_fall) and not agrees(fall, table_rise)
    for factor in (2, 0.5):
        assert not agrees(rise * factor, table_rise) and not agrees(fall * factor, table_fall)
