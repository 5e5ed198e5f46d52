# Characterisation and ngspice run tests

import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from esdualrail import characterise, corners, libfile, liberty, logic, ngspice
from esdualrail.cells import dr_and2, dr_chk2, dr_xor2
from esdualrail.characterise import LOADS, SLEWS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "dr_and2.spice"
LIBRARY = ROOT / "build" / "lib" / "esdualrail_typ_1p20V_25C.lib"
DECK = CASES / "liberty_and2_delay.sp"
CHK2_NETLIST = ROOT / "build" / "extracted" / "dr_chk2.spice"
CHK2_DECK = CASES / "chk2_done_delay.sp"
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


# Static cell runs

QUICK = characterise.ramp(characterise.QUICK_SLEW)


def static_trial(rail="A_T", slew=SLEWS[1]):
    trial = next(trial for trial in characterise.static_trials(dr_chk2, CORNER)
                 if trial.moving == rail and trial.slew == slew)
    trial.schedule()
    return trial


def test_static_trials_of_dr_chk2():
    found = characterise.static_trials(dr_chk2, CORNER)
    assert len(found) == 4 * len(SLEWS)
    arcs = logic.static_arcs(dr_chk2)
    for trial in found:
        expected = {tuple(sorted(state)) for arc in arcs if arc.related == trial.moving for state in arc.states}
        states = [tuple(sorted(state.items())) for state in trial.states]
        print(f"{trial.run_name}: {' '.join(characterise.word_name(state) for state in states)}")
        assert len(states) == len(set(states)) == 6
        assert set(states) == expected
        assert all(state[trial.moving] == 0 for state in trial.states)


def output_changes(states):
    levels = [[logic.output_level(dr_chk2, pin, state) for pin in dr_chk2.FUNCTION] for state in states]
    return sum(before != after for before, after in zip(levels, levels[1:]))


@pytest.mark.parametrize("rail", ["A_T", "A_F", "B_T", "B_F"])
def test_side_order_switches_the_outputs_twice(rail):
    # one side state holds ERR high and two hold DONE high, so two output changes are the least
    states = static_trial(rail).states
    assert output_changes(states) == 2
    assert output_changes(characterise.side_order(dr_chk2, list(reversed(states)))) == 2


@pytest.mark.parametrize("slew", [SLEWS[0], SLEWS[-1]])
def test_static_schedule_keeps_every_edge_in_its_window(slew):
    trial = static_trial("A_T", slew)
    half = characterise.ramp(slew) / 2
    segments = trial.times["segments"]
    for index, segment in enumerate(segments):
        rising, falling = segment["rise_window"], segment["fall_window"]
        assert rising[0] == segment["rise"] - half and falling[0] == segment["fall"] - half

        # allow the rounding of each edge to the picosecond in the gaps between windows and edges
        assert rising[1] <= segment["fall"] - half - QUICK + 1 * PS
        assert segment["change"] + QUICK / 2 <= rising[0]
        if index:
            assert segments[index - 1]["fall_window"][1] <= segment["change"] - QUICK / 2 + 1 * PS

        # wait out a side change that switches an output, and only such a change
        switched = index and any(logic.output_level(dr_chk2, pin, trial.states[index]) !=
                                 logic.output_level(dr_chk2, pin, trial.states[index - 1]) for pin in dr_chk2.FUNCTION)
        wait = rising[0] - segment["change"] - QUICK / 2
        assert wait == pytest.approx(characterise.STATIC_SETTLE if switched else characterise.ARRIVAL, abs=1 * PS)
    assert trial.times["end"] >= segments[-1]["fall_window"][1] + QUICK - 1 * PS


def pwl_points(line):
    numbers = [float(word) for word in re.search(r"PWL\((.*)\)", line)[1].split()]
    return np.array(numbers[::2]), np.array(numbers[1::2])


def test_deck_of_one_static_trial():
    trial = characterise.StaticTrial(dr_chk2, corners.typical(), "static_a_t", "static", {}, "A_T", SLEWS[2],
                                     states=static_trial().states)
    deck, count = trial.deck(NETLIST)
    lines = deck.splitlines()
    assert count == 5 * len(LOADS)
    assert re.search(r"^tran 1p \S+ 0 1e-09$", deck, re.MULTILINE)
    assert f".option {characterise.STATIC_OPTIONS}" in lines
    instances = [line for line in lines if line.startswith("X")]
    assert instances == [f"X{index} a_t_{index} a_f_{index} b_t_{index} b_f_{index} done_{index} err_{index} "
                         f"vdd_{index} 0 dr_chk2" for index in range(len(LOADS))]

    # check every source in the middle of each window, and the side rails at each window's ends
    for index in range(len(LOADS)):
        for rail in ("A_T", "A_F", "B_T", "B_F"):
            times, volts = pwl_points(next(line for line in lines if line.startswith(f"V{rail.lower()}_{index} ")))
            for state, segment in zip(trial.states, trial.times["segments"]):
                for edge, level in (("rise", 1), ("fall", 0)):
                    start, stop = segment[f"{edge}_window"]
                    expected = level if rail == "A_T" else state[rail]
                    assert np.interp((start + stop) / 2, times, volts) == pytest.approx(VDD * expected)
                if rail != "A_T":
                    assert np.interp(segment["rise_window"][0], times, volts) == pytest.approx(VDD * state[rail])
                    assert np.interp(segment["fall_window"][1], times, volts) == pytest.approx(VDD * state[rail])
            if rail == "A_T":
                ramps = [later - earlier for earlier, later, low, high in zip(times, times[1:], volts, volts[1:])
                         if low != high]
                assert ramps == pytest.approx([characterise.ramp(SLEWS[2])] * 12, abs=1e-15)

                # check the corner just before each window's end
                for segment in trial.times["segments"]:
                    for edge in ("rise", "fall"):
                        guard = segment[f"{edge}_window"][1] - characterise.STATIC_GUARD
                        assert np.min(np.abs(times - guard)) < 1e-15


# Measurement of one static trial

RISE_SLEW, FALL_SLEW = 100 * PS, 150 * PS
STANDING = 1e-6


def rise_delay(load):
    return (200 + 50 * load) * PS


def fall_delay(load):
    return (300 + 50 * load) * PS


def pulse_current(time, windows, sizes):
    """A current of the window's size for 0.2 ns from 0.1 ns into each window."""
    current = np.zeros_like(time)
    for (start, _), amount in zip(windows, sizes):
        current[(time >= start + 0.1 * NS) & (time < start + 0.3 * NS)] = amount
    return current


def static_run(trial, change=None):
    """Data of every load: the following output answers each edge after a delay that grows with the load,
    the other output holds its level, and change(column name, load, time, volts) may spoil a column."""
    times, vdd = trial.times, VDD
    time = np.arange(0.0, times["end"], 2 * PS)
    half = characterise.ramp(trial.slew) / 2
    columns = [time]
    for load in range(len(LOADS)):
        stimulus = [(0.0, 0.0)]
        knots = {pin: [(0.0, vdd * logic.output_level(dr_chk2, pin, trial.states[0]))] for pin in dr_chk2.FUNCTION}
        for state, segment in zip(trial.states, times["segments"]):
            stimulus += [(segment["rise"] - half, 0.0), (segment["rise"] + half, vdd),
                         (segment["fall"] - half, vdd), (segment["fall"] + half, 0.0)]
            for pin in dr_chk2.FUNCTION:
                level = vdd * logic.output_level(dr_chk2, pin, state)
                knots[pin] += [(segment["change"] - QUICK / 2, knots[pin][-1][1]), (segment["change"] + QUICK / 2, level)]
                if not level and logic.output_level(dr_chk2, pin, {**state, trial.moving: 1}):
                    rise, fall = segment["rise"] + rise_delay(load), segment["fall"] + fall_delay(load)
                    knots[pin] += [(rise - RISE_SLEW / 1.2, 0.0), (rise + RISE_SLEW / 1.2, vdd),
                                   (fall - FALL_SLEW / 1.2, vdd), (fall + FALL_SLEW / 1.2, 0.0)]
        windows = [segment[f"{edge}_window"] for segment in times["segments"] for edge in ("rise", "fall")]
        states = range(len(trial.states))
        supply = -STANDING + pulse_current(time, windows, [-(100 + 10 * state + load) * 1e-6 if edge == "rise" else
                                                           -(50 + 10 * state + load) * 1e-6
                                                           for state in states for edge in ("rise", "fall")])
        source = pulse_current(time, windows, [-(5 + state) * 1e-6 if edge == "rise" else (6 + state) * 1e-6
                                               for state in states for edge in ("rise", "fall")])
        found = {pin: held(time, *knots[pin]) for pin in dr_chk2.FUNCTION}
        found |= {"stimulus": held(time, *stimulus), "supply": supply, "source": source}
        if change:
            for name in found:
                change(name, load, time, found[name])
        columns += [found["DONE"], found["ERR"], found["stimulus"], found["supply"], found["source"]]
    return np.column_stack(columns)


def test_measure_static_reads_every_side_state():
    trial = static_trial()
    found = characterise.measure_static(trial, static_run(trial))
    expected = {characterise.static_name(arc.output, arc.related, state)
                for arc in logic.static_arcs(dr_chk2) if arc.related == "A_T" for state in arc.states}
    assert set(found) == expected
    order = {characterise.static_name(pin, "A_T", state.items()): number
             for number, state in enumerate(trial.states) for pin in dr_chk2.FUNCTION}
    for name, points in found.items():
        index = order[name]
        print(f"{name}: side state {index} of the run")
        assert len(points) == len(LOADS)
        for load, point in enumerate(points):
            assert point.rise[0] == pytest.approx(rise_delay(load), abs=0.1 * PS)
            assert point.fall[0] == pytest.approx(fall_delay(load), abs=0.1 * PS)
            assert point.rise[1] == pytest.approx(RISE_SLEW, abs=0.1 * PS)
            assert point.fall[1] == pytest.approx(FALL_SLEW, abs=0.1 * PS)

            # check energy and charge of each window, less the standing current
            assert point.rise_energy == pytest.approx(VDD * (100 + 10 * index + load) * 1e-6 * 0.2 * NS, rel=0.02)
            assert point.fall_energy == pytest.approx(VDD * (50 + 10 * index + load) * 1e-6 * 0.2 * NS, rel=0.02)
            assert point.rise_charge == pytest.approx((5 + index) * 1e-6 * 0.2 * NS, rel=0.02)
            assert point.fall_charge == pytest.approx((6 + index) * 1e-6 * 0.2 * NS, rel=0.02)


def spoil(kind):
    """A change that garbles the run in the second side state's rise window, in the way named."""
    trial = static_trial()
    start, stop = trial.times["segments"][1]["rise_window"]
    follower = next(pin for pin in dr_chk2.FUNCTION if not logic.output_level(dr_chk2, pin, trial.states[1])
                    and logic.output_level(dr_chk2, pin, {**trial.states[1], "A_T": 1}))
    other = next(pin for pin in dr_chk2.FUNCTION if pin != follower)

    def change(name, load, time, volts):
        inside = (time > start) & (time < stop)
        if kind == "stuck" and name == follower:
            volts[inside] = 0.0
        elif kind == "nan" and name == "supply" and load == 3:
            volts[np.flatnonzero(inside)[10]] = np.nan
        elif kind == "flat" and name == "stimulus":
            volts[inside] = 0.0
        elif kind == "other" and name == other:
            volts[inside & (time > start + 1 * NS) & (time < start + 1.2 * NS)] = 0.5 * VDD + 1e-3

    return trial, change


@pytest.mark.parametrize("kind, problem", [
    ("stuck", "beyond 10 percent|no rise"),
    ("nan", "nan or inf"),
    ("flat", "crosses 50 percent 0 times"),
    ("other", "must hold its level"),
])
def test_measure_static_fails_on_a_spoilt_run(kind, problem):
    trial, change = spoil(kind)
    with pytest.raises(characterise.CharacterisationError, match=problem):
        characterise.measure_static(trial, static_run(trial, change))


def test_measure_static_holds_an_output_just_under_half():
    trial = static_trial()
    start, _ = trial.times["segments"][2]["rise_window"]

    def change(name, load, time, volts):
        if name == "ERR" and not logic.output_level(dr_chk2, "ERR", trial.states[2]):
            volts[(time > start + 1 * NS) & (time < start + 1.2 * NS)] = 0.5 * VDD - 1e-3

    characterise.measure_static(trial, static_run(trial, change))


@pytest.mark.parametrize("cut", ["rows", "column"])
def test_measure_static_fails_on_a_short_run(cut):
    trial = static_trial()
    data = static_run(trial)
    data = data[:len(data) // 2] if cut == "rows" else data[:, :-1]
    with pytest.raises(characterise.CharacterisationError, match="outside the run|columns"):
        characterise.measure_static(trial, data)


def test_gather_fails_on_a_missing_slew():
    trial = static_trial()
    found = characterise.measure_static(trial, static_run(trial))
    trials = characterise.static_trials(dr_chk2, CORNER)
    measured = [(other, found) for other in trials if other.moving == "A_T" and other.slew != SLEWS[3]]
    with pytest.raises(characterise.CharacterisationError, match="no measurement at 5 of 25"):
        characterise.gather(measured)
    whole = characterise.gather(measured + [(next(other for other in trials if other.slew == SLEWS[3]), found)])
    assert all(len(points) == len(SLEWS) * len(LOADS) for points in whole.values())


# Domino cells through the current code

STORED = ROOT / "build" / "characterise"


def cell_text(text, name):
    lines = text.split("\n")
    start = lines.index(f"  cell ({name}) {{")
    return "\n".join(lines[start:lines.index("  }", start) + 1])


def test_replay_of_the_stored_domino_runs_gives_the_same_liberty(tmp_path, monkeypatch):
    names = [name for name in ("dr_and2", "dr_xor2") if (STORED / CORNER.name / name).is_dir()]
    if not names or not LIBRARY.is_file():
        pytest.skip("no stored domino runs in build/characterise (make liberty)")

    # serve each run from its stored log and data, and demand the very deck that made them
    work = (tmp_path / "work").resolve()
    changed = []

    def replay(deck, folder, stem):
        stored = STORED / Path(folder).relative_to(work)
        if (stored / f"{stem}.sp").read_text() != deck:
            changed.append(f"{stored.name}/{stem}.sp")
        return ngspice.Run((stored / f"{stem}.log").read_text(), 0.0, stored)

    monkeypatch.setattr(ngspice, "run", replay)
    extracted = ROOT / "build" / "extracted"
    print(f"replay {', '.join(names)} from {STORED}")
    assert liberty.main(["--extracted", str(extracted), "--out", str(tmp_path / "lib"), "--work", str(work),
                         "--workers", "1", *names]) == 0
    assert changed == []
    for corner in corners.load():
        built = (ROOT / "build" / "lib" / f"esdualrail_{corner.name}.lib").read_text()
        again = (tmp_path / "lib" / f"esdualrail_{corner.name}.lib").read_text()
        for name in names:
            assert cell_text(again, name) == cell_text(built, name)


# Slowest side state of a static arc

DONE_FROM_A_T = [(("A_F", 0), ("A_T", 0), ("B_F", 1), ("B_T", 0)), (("A_F", 0), ("A_T", 0), ("B_F", 0), ("B_T", 1)),
                 (("A_F", 0), ("A_T", 0), ("B_F", 1), ("B_T", 1))]


def static_result(states, edge):
    """A result for DONE from A_T in which the first state is slower in even cells, the second in odd ones
    and the third never, with the slower state having the smaller slew."""
    points = {}
    for order, state in enumerate(DONE_FROM_A_T):
        found = []
        for index in range(len(SLEWS) * len(LOADS)):
            slower = order == index % 2
            delay = ((200 if slower else 150) + index) * PS if order < 2 else 100 * PS
            slew = ((30 if slower else 40) + index) * PS if order < 2 else 20 * PS
            found.append(characterise.Point(**{edge: (delay, slew)}))
        points[characterise.static_name("DONE", "A_T", state)] = found
    return characterise.Result(dr_chk2, CORNER, points, [], [], None, 0, 0.0), logic.Arc("DONE", "A_T", states)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("order", ["given", "reversed"])
def test_slowest_tables_of_a_static_arc_take_the_slowest_state_and_its_own_slew(edge, order):
    states = tuple(DONE_FROM_A_T if order == "given" else reversed(DONE_FROM_A_T))
    result, arc = static_result(states, edge)
    delays, slews = characterise.slowest_tables(result, arc, edge, True)
    _, largest = characterise.slowest_tables(result, arc, edge)
    for index in range(len(SLEWS) * len(LOADS)):
        row, column = divmod(index, len(LOADS))
        assert delays[row][column] == pytest.approx((200 + index) * PS, abs=1e-18)
        assert slews[row][column] == pytest.approx((30 + index) * PS, abs=1e-18)
        assert largest[row][column] == pytest.approx((40 + index) * PS, abs=1e-18)


def test_slowest_tables_fail_on_a_missing_edge():
    result, arc = static_result(tuple(DONE_FROM_A_T), "rise")
    with pytest.raises(characterise.CharacterisationError, match="no fall measured"):
        characterise.slowest_tables(result, arc, "fall", True)


def test_energy_of_a_point_without_it_fails():
    with pytest.raises(characterise.CharacterisationError, match="no rise energy"):
        characterise.energy_of(characterise.Point(rise=(1e-10, 1e-10)), "rise")
    assert characterise.energy_of(characterise.Point(fall_energy=0.0), "fall") == 0.0


# Leakage of a static cell

def test_leakage_of_every_input_state_of_dr_chk2():
    states = characterise.leakage_states(dr_chk2)
    assert len(states) == 16 and all(set(state) == {"A_T", "A_F", "B_T", "B_F"} for state in states)
    deck = characterise.leakage_deck(dr_chk2, corners.typical(), NETLIST)
    assert sum(line.startswith("X") for line in deck.splitlines()) == 16
    assert "pc_" not in deck
    assert characterise.when(states[-1]) == "A_T&A_F&B_T&B_F"


# Liberty of a static cell

def chk2_result():
    """A result for every side state of dr_chk2 with delays by output and rail, and energies by state. The last
    state rises slowest with the smallest slew, and every state falls alike with the first one's slew smallest."""
    points, rails = {}, ["A_T", "A_F", "B_T", "B_F"]
    for arc in logic.static_arcs(dr_chk2):
        base = (100 if arc.output == "DONE" else 200) + 10 * rails.index(arc.related)
        for order, state in enumerate(arc.states):
            points[characterise.static_name(arc.output, arc.related, state)] = [
                characterise.Point(rise=((base + order + index) * PS, (50 - 10 * order) * PS),
                                   fall=((base + 5 + index) * PS, (40 + order) * PS),
                                   rise_energy=(20 + order) * 1e-15 + characterise.load_of(index) * VDD ** 2,
                                   fall_energy=(10 + order) * 1e-15, rise_charge=(2 + order) * 1e-15 * VDD,
                                   fall_charge=(3 + order) * 1e-15 * VDD)
                for index in range(len(SLEWS) * len(LOADS))]
    leakage = [(state, 1e-10 * (1 + number)) for number, state in enumerate(characterise.leakage_states(dr_chk2))]
    return characterise.Result(dr_chk2, CORNER, points, [], leakage, None, 0, 0.0)


def test_liberty_of_a_static_cell(tmp_path):
    described = liberty.static_cell(chk2_result())
    path = tmp_path / "chk2.lib"
    path.write_text(libfile.write("esdualrail_typ_1p20V_25C", CORNER, [described], SLEWS, LOADS, "test"))
    cell = libfile.read(path).one("cell", "dr_chk2")
    assert len(cell.all("leakage_power")) == 16
    assert cell.numbers("cell_leakage_power") == pytest.approx(850.0)
    for rail in ("A_T", "A_F", "B_T", "B_F"):
        assert cell.one("pin", rail).numbers("capacitance") == pytest.approx(0.0035)
    assert not any(pin.attributes.get("clock") for pin in cell.all("pin"))

    # check every arc: both edges, positive unate, and the slowest of three side states with its own slew
    rails = ["A_T", "A_F", "B_T", "B_F"]
    for output, offset in (("DONE", 100), ("ERR", 200)):
        pin = cell.one("pin", output)
        assert pin.attributes["function"] == logic.liberty_function(dr_chk2.FUNCTION[output])
        arcs = {timing.attributes["related_pin"]: timing for timing in pin.all("timing")}
        assert list(arcs) == rails
        for rail, timing in arcs.items():
            assert timing.attributes["timing_sense"] == "positive_unate"
            assert timing.attributes["timing_type"] == "combinational"
            base = offset + 10 * rails.index(rail)
            rise = timing.all("cell_rise")[0].values("values")
            fall = timing.all("cell_fall")[0].values("values")
            assert rise == pytest.approx([(base + 2 + index) * 1e-3 for index in range(25)])
            assert fall == pytest.approx([(base + 5 + index) * 1e-3 for index in range(25)])
            assert timing.all("rise_transition")[0].values("values") == pytest.approx([0.03] * 25)
            assert timing.all("fall_transition")[0].values("values") == pytest.approx([0.04] * 25)
        for power in pin.all("internal_power"):
            assert power.all("rise_power")[0].values("values") == pytest.approx([0.021] * 25)
            assert power.all("fall_power")[0].values("values") == pytest.approx([0.011] * 25)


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

def table_value(cell, output, related, kind, slew, load):
    """One entry of a table of the typical Liberty, at a slew in ns and a load in pF; PC's rise and fall
    lie in two arcs, each with one of the tables."""
    pin = libfile.read(LIBRARY).one("cell", cell).one("pin", output)
    arcs = [group for group in pin.all("timing")
            if group.attributes.get("related_pin") == related and group.all(kind)]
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


def hand_run(deck, netlist, folder):
    """{name: seconds} of every .meas of a hand-written deck, run by ngspice apart from the characterisation."""
    corner = corners.typical()
    (folder / "models.spice").write_text("\n".join(corners.model_lines(corner)) + "\n")
    (folder / ".spiceinit").write_text(corners.spiceinit())
    shutil.copy(netlist, folder / netlist.name)
    shutil.copy(deck, folder / deck.name)
    print(f"second simulation: ngspice -b {deck.name}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                             capture_output=True, text=True)
    log = process.stdout + process.stderr
    assert process.returncode == 0, log[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s+targ=", log, re.MULTILINE)}


def check_against_tables(rise, fall, table_rise, table_fall):
    print(f"second simulation: rise {rise / PS:.1f} ps against {table_rise / PS:.1f} ps, "
          f"fall {fall / PS:.1f} ps against {table_fall / PS:.1f} ps")
    assert agrees(rise, table_rise) and agrees(fall, table_fall)

    # check that a swapped edge or a factor of 2 could not pass
    assert abs(rise - fall) / max(rise, fall) > 0.06
    assert not agrees(rise, table_fall) and not agrees(fall, table_rise)
    for factor in (2, 0.5):
        assert not agrees(rise * factor, table_rise) and not agrees(fall * factor, table_fall)


def test_second_simulation_agrees_with_the_liberty(tmp_path):
    found = hand_run(DECK, NETLIST, tmp_path)
    assert set(found) == {"rise_delay", "fall_delay"}
    check_against_tables(found["rise_delay"], found["fall_delay"],
                         table_value("dr_and2", "X_T", "PC", "cell_rise", 0.174, 0.0648),
                         table_value("dr_and2", "X_T", "PC", "cell_fall", 0.174, 0.0648))


def test_second_simulation_of_dr_chk2_agrees_with_the_liberty(tmp_path):
    if not CHK2_NETLIST.is_file() or not LIBRARY.is_file() or "cell (dr_chk2)" not in LIBRARY.read_text():
        pytest.skip("dr_chk2 is not extracted and characterised yet (make liberty)")

    # take the slowest of the three side states, as the table must
    found = hand_run(CHK2_DECK, CHK2_NETLIST, tmp_path)
    sides = ("b01", "b10", "b11")
    assert set(found) == {f"{edge}_{side}" for edge in ("rise", "fall") for side in sides}
    check_against_tables(max(found[f"rise_{side}"] for side in sides), max(found[f"fall_{side}"] for side in sides),
                         table_value("dr_chk2", "DONE", "A_T", "cell_rise", 0.174, 0.0648),
                         table_value("dr_chk2", "DONE", "A_T", "cell_fall", 0.174, 0.0648))


# Spacer setup search

def test_setup_cases_of_dr_and2():
    # each rail spoils one word: A_T and B_T the word one, A_F and B_F the zero in which the other pair is one
    cases = characterise.setup_cases(dr_and2)
    assert cases == [("A_T", WORD_ONE), ("A_F", {"A_T": 0, "A_F": 1, "B_T": 1, "B_F": 0}),
                     ("B_T", WORD_ONE), ("B_F", {"A_T": 1, "A_F": 0, "B_T": 0, "B_F": 1})]


def test_setup_cases_of_a_cell_without_one_fail():
    class Stuck:
        NAME, CLOCK, PAIRS, FUNCTION = "stuck", "PC", (("A_T", "A_F"),), {"X_T": "PC & A_T & A_F", "X_F": "PC & A_T & A_F"}

    with pytest.raises(characterise.CharacterisationError, match="no rail"):
        characterise.setup_cases(Stuck)


def setup_data(peaks=None, rights=None):
    """Data of every setup instance of dr_and2: the old word's output peaks and the new one's ends as given."""
    rise, _, end = characterise.setup_times()
    time = np.linspace(0.0, end, 2001)
    cases = characterise.setup_instances(dr_and2)
    columns = [time]
    for index, (rail, word, _) in enumerate(cases):
        peak = (peaks or {}).get(index, 0.02 * VDD)
        right = (rights or {}).get(index, VDD)
        after = characterise.flipped(dr_and2, rail, word)
        for pin in dr_and2.FUNCTION:
            if logic.output_level(dr_and2, pin, after):
                columns.append(held(time, (0, 0.0), (end - 1 * NS, 0.0), (end - 0.5 * NS, right)))
            else:
                columns.append(held(time, (0, 0.0), (rise + 0.2 * NS, 0.0), (rise + 0.3 * NS, peak), (rise + 0.35 * NS, peak),
                                    (rise + 0.45 * NS, 0.0)))
    return np.column_stack(columns)


@pytest.mark.parametrize("peak, right, works", [
    (0.1 * VDD - 1e-3, VDD, True),
    (0.1 * VDD + 1e-3, VDD, False),
    (0.0, 0.9 * VDD, True),
    (0.0, 0.9 * VDD - 1e-3, False),
], ids=["peak under", "peak over", "right at", "right under"])
def test_setup_works_just_past_each_limit(peak, right, works):
    found = characterise.setup_works(dr_and2, VDD, setup_data({5: peak}, {5: right}))
    assert found[5] is works
    assert all(found[:5] + found[6:])


def test_setup_works_fails_on_a_short_record():
    with pytest.raises(characterise.CharacterisationError, match="setup columns"):
        characterise.setup_works(dr_and2, VDD, setup_data()[:, :-1])


def fake_setup(monkeypatch, knee):
    """Stand in for the setup runs: instance i works when its offset is at least knee(i); return the offsets tried."""
    tried = []
    monkeypatch.setattr(characterise, "setup_deck", lambda cell, corner, netlist, offsets: (tried.append(list(offsets)), 0)[::-1])
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, stem: ngspice.Run("", 0.0, Path(folder)))
    monkeypatch.setattr(ngspice, "read_columns", lambda path, count: None)
    monkeypatch.setattr(characterise, "setup_works",
                        lambda cell, vdd, data: [offset >= knee(index) for index, offset in enumerate(tried[-1])])
    return tried


@pytest.mark.parametrize("order", ["first word slower", "second word slower"])
def test_spacer_setup_takes_the_longest_word_of_each_rail(monkeypatch, tmp_path, order):
    # dr_xor2's A_T spoils two words; give them knees 100 ps apart, in both orders
    cases = characterise.setup_instances(dr_xor2)
    first = [index for index, (rail, word, slew) in enumerate(cases) if rail == "A_T"]
    words = sorted({characterise.word_name(cases[index][1].items()) for index in first})
    slow = words[0] if order == "first word slower" else words[1]

    def knee(index):
        rail, word, _ = cases[index]
        return 150 * PS if rail == "A_T" and characterise.word_name(word.items()) == slow else 50 * PS

    tried = fake_setup(monkeypatch, knee)
    records = []
    table = characterise.spacer_setup(dr_xor2, CORNER, NETLIST, tmp_path, records.append)
    assert len(tried) == len(records) == characterise.SETUP_STEPS + 1
    assert tried[0] == [characterise.SETUP_LATEST] * len(cases)

    # 1.6 ns in 128 steps of 12.5 ps: the working end is at 150 ps (or 50 ps), plus 10 ps
    assert table["A_T"] == pytest.approx([160 * PS] * len(characterise.SETUP_SLEWS), abs=1e-16)
    assert table["B_F"] == pytest.approx([60 * PS] * len(characterise.SETUP_SLEWS), abs=1e-16)


def test_spacer_setup_fails_past_the_latest(monkeypatch, tmp_path):
    tried = fake_setup(monkeypatch, lambda index: characterise.SETUP_LATEST + (1 * PS if index == 3 else 0))
    with pytest.raises(characterise.CharacterisationError, match="still spoils the next word"):
        characterise.spacer_setup(dr_and2, CORNER, NETLIST, tmp_path, lambda run: None)
    assert len(tried) == 1


def test_domino_liberty_without_a_setup_fails():
    partial = SimpleNamespace(cell=dr_and2, corner=CORNER, setup={"A_T": [0.0] * 3}, trials=[], points={})
    with pytest.raises(characterise.CharacterisationError, match="no setup of A_F"):
        liberty.domino_cell(partial)
