# Domino and static cell characterisation

import math
import os
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from esdualrail import corners, logic, ngspice, waves

# Table axes, from the kit's ranges (index values of sg13g2_stdcell)
SLEWS = (18.6e-12, 174e-12, 640.8e-12, 1263e-12, 2507.4e-12)
LOADS = (1e-15, 23.4e-15, 64.8e-15, 180e-15, 300e-15)

# Run schedule
QUICK_SLEW = 50e-12
RAMP_PER_SLEW = 1 / (waves.SLEW_UPPER - waves.SLEW_LOWER)
START = 0.2e-9
SETTLE = 6e-9
ARRIVAL = 1e-9
MAX_STEP = 100e-12
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16"

# Static cell runs
STATIC_SETTLE = 12e-9
STATIC_MAX_STEP = 1e-9
STATIC_GUARD = 0.3e-9
STATIC_OPTIONS = "method=trap reltol=1e-4 chgtol=1e-16"

# Precharge width search
PULSE_LIMIT = 8e-9
PULSE_STEPS = 10
PULSE_MARGIN = 1.05
PULSE_EVALUATE = 10e-9
PULSE_DATA_LEAD = 0.5e-9
PULSE_DATA_LAG = 0.2e-9
FOLLOWER_LOAD = 10e-15
RESTORED = 0.9

# Spacer setup search: how long before PC's rise a rail must be back at the spacer.
# The setup table has its own index, the fastest, middle and slowest slew of the tables,
# and PC rises at the fastest slew, which asks the longest setup of the two ends.
SETUP_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4])
SETUP_EARLIEST = -0.6e-9  # the rail falls 0.6 ns after PC rises
SETUP_LATEST = 1.0e-9
SETUP_STEPS = 7
SETUP_MARGIN = 10e-12
SETUP_LEAD = 3.2e-9  # from the start to PC's rise, so that the slowest fall starts after it
SETUP_NEW = 3.0e-9  # from PC's rise to the new word, after the latest fall has ended
SETUP_HOLD = 3.0e-9  # from the new word to the end, in which the right output rises


class CharacterisationError(Exception):
    pass


def ramp(slew):
    return slew * RAMP_PER_SLEW


def node(pin, index):
    return f"{pin.lower()}_{index}"


def pwl(points, digits=6):
    return "PWL(" + " ".join(f"{time:.{digits}g} {volts:.6g}" for time, volts in points) + ")"


def edges(vdd, level, changes):
    """PWL points of a pin that starts at level and turns over at each (50 percent time, slew)."""
    points = [(0.0, vdd * level)]
    for middle, slew in changes:
        half = ramp(slew) / 2
        if middle - half <= points[-1][0]:
            raise CharacterisationError(f"edges at {middle:.4g} s overlap the one before")
        points += [(middle - half, points[-1][1]), (middle + half, vdd * (1 - points[-1][1] / vdd))]
    return points


@dataclass
class Trial:
    """One ngspice run: every slew and load of the tables, each in its own instance."""

    max_step = MAX_STEP
    options = OPTIONS
    cell: object
    corner: corners.Corner
    name: str
    kind: str  # "clock" or "data"
    word: dict
    moving: str
    slew: float = SLEWS[0]
    times: dict = field(default_factory=dict)

    @property
    def run_name(self):
        return f"{self.name}_s{SLEWS.index(self.slew)}"

    def schedule(self):
        longest = ramp(max(SLEWS))
        quick = ramp(QUICK_SLEW)
        if self.kind == "clock":
            rise = START + longest / 2
        else:
            rise = START + quick + ARRIVAL + longest / 2
        fall = rise + longest + SETTLE
        times = {"rise": rise, "fall": fall, "end": fall + longest + SETTLE,
                 "evaluate": (rise - longest / 2, fall - longest / 2),
                 "precharge": (fall - longest / 2, fall + longest + SETTLE),
                 "clock_rise": START + quick / 2, "release": fall + ARRIVAL}
        self.times = {key: picoseconds(value) for key, value in times.items()}
        return self.times

    def sources(self, index, slew):
        vdd, times, cell = self.corner.vdd, self.times, self.cell
        lines = []
        for pin in [cell.CLOCK] + logic.data_rails(cell):
            if pin == cell.CLOCK and self.kind == "clock":
                points = edges(vdd, 0, [(times["rise"], slew), (times["fall"], slew)])
            elif pin == cell.CLOCK:
                points = edges(vdd, 0, [(times["clock_rise"], QUICK_SLEW), (times["fall"], QUICK_SLEW)])
            elif pin == self.moving:
                points = edges(vdd, 0, [(times["rise"], slew), (times["release"], QUICK_SLEW)])
            elif self.word[pin]:
                points = edges(vdd, 1, [(times["release"], QUICK_SLEW)])
            else:
                points = [(0.0, 0.0)]
            lines.append(f"V{node(pin, index)} {node(pin, index)} 0 {pwl(points)}")
        return lines

    def deck(self, netlist):
        self.schedule()
        cell = self.cell
        lines = [f"{cell.NAME} {self.name} at {self.corner.name}", *corners.model_lines(self.corner),
                 f".include {netlist}"]
        saves = []
        slew = self.slew
        for index, load in enumerate(LOADS):
            ports = [node(port, index) if port not in ("VSS",) else "0" for port in cell.PORTS]
            lines += [f"* instance {index}: slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF",
                      f"Vvdd_{index} vdd_{index} 0 {self.corner.vdd:g}", *self.sources(index, slew),
                      f"X{index} {' '.join(ports)} {cell.NAME}"]
            lines += [f"C{node(pin, index)} {node(pin, index)} 0 {load:.6g}" for pin in cell.FUNCTION]
            saves += [f"v({node(pin, index)})" for pin in cell.FUNCTION]
            saves += [f"v({node(self.moving, index)})", f"i(Vvdd_{index})", f"i(V{node(self.moving, index)})"]
        lines += [f".option {self.options}", ".control", f"save {' '.join(saves)}",
                  f"tran 1p {self.times['end']:.12g} 0 {self.max_step:g}", "set wr_singlescale",
                  f"wrdata {self.run_name}.txt {' '.join(saves)}", "quit", ".endc", ".end", ""]
        return "\n".join(lines), len(saves)


def instances():
    return [(slew, load) for slew in SLEWS for load in LOADS]


def picoseconds(value):
    if isinstance(value, tuple):
        return tuple(picoseconds(part) for part in value)
    return round(value, 12)


@dataclass
class Point:
    """What one instance of one trial measured."""

    rise: tuple = None  # (delay, slew) of the output that rises
    fall: tuple = None
    evaluate_energy: float = 0.0
    precharge_energy: float = 0.0
    rise_charge: float = 0.0
    fall_charge: float = 0.0
    rise_energy: float = None  # static cells only, so that a missing one cannot pass as zero
    fall_energy: float = None


def measure(trial, data):
    """[Point] for each load, in the order of LOADS."""
    cell, vdd, times = trial.cell, trial.corner.vdd, trial.times
    outputs = list(cell.FUNCTION)
    after = {**trial.word, trial.moving: 1} if trial.kind == "data" else trial.word
    switching = [pin for pin in outputs if logic.output_level(cell, pin, after)]
    if len(switching) > 1:
        raise CharacterisationError(f"{cell.NAME} {trial.name}: both outputs rise")
    time, columns, found = data[:, 0], len(outputs) + 3, []
    evaluate, precharge = times["evaluate"], times["precharge"]
    for index in range(len(LOADS)):
        part = data[:, 1 + index * columns:1 + (index + 1) * columns]
        rails, stimulus, supply, source = dict(zip(outputs, part.T)), part[:, -3], part[:, -2], part[:, -1]
        point = Point()
        try:
            for pin in outputs:
                if pin not in switching and not (waves.stays_low(time, rails[pin], vdd, *evaluate)
                                                 and waves.stays_low(time, rails[pin], vdd, *precharge)):
                    raise waves.MeasureError(f"{pin} rises, and it must stay low")
            if switching:
                pin = switching[0]
                point.rise = waves.delay(time, stimulus, rails[pin], vdd, True, True, *evaluate)
                if trial.kind == "clock":
                    point.fall = waves.delay(time, stimulus, rails[pin], vdd, False, False, *precharge)
            point.evaluate_energy = -vdd * waves.charge(time, supply, *evaluate)
            point.precharge_energy = -vdd * waves.charge(time, supply, *precharge)
            point.rise_charge = -waves.charge(time, source, *evaluate)
            point.fall_charge = waves.charge(time, source, *precharge)
        except waves.MeasureError as error:
            raise CharacterisationError(f"{cell.NAME} {trial.run_name} load {index} at {trial.corner.name}: {error}") from None
        found.append(point)
    return found


def trials(cell, corner):
    """Every run of a domino cell at one corner: each side state of each arc and the quiet clock, at each slew."""
    found = []
    spacer = {rail: 0 for rail in logic.data_rails(cell)}
    found.append(Trial(cell, corner, "clock_quiet", "clock", spacer, cell.CLOCK))
    seen = set()
    for arc in logic.clock_arcs(cell):
        for state in arc.states:
            if state not in seen:
                seen.add(state)
                found.append(Trial(cell, corner, "clock_" + word_name(state), "clock", dict(state), cell.CLOCK))
    for arc in logic.data_arcs(cell):
        for state in arc.states:
            name = f"data_{arc.related.lower()}_{word_name(state)}"
            if name not in [trial.name for trial in found]:
                found.append(Trial(cell, corner, name, "data", dict(state), arc.related))
    return [Trial(trial.cell, corner, trial.name, trial.kind, trial.word, trial.moving, slew)
            for trial in found for slew in SLEWS]


def word_name(state):
    return "".join(str(level) for _, level in sorted(state))


# Static cells

@dataclass
class StaticTrial(Trial):
    """One ngspice run of a static cell: one rail rises and falls in each of its side states in turn."""

    states: tuple = ()
    max_step = STATIC_MAX_STEP
    options = STATIC_OPTIONS

    def schedule(self):
        quick, half = ramp(QUICK_SLEW), ramp(self.slew) / 2
        segments, at = [], START
        for index, state in enumerate(self.states):
            # wait out a side change only where it switches an output
            before = self.states[index - 1] if index else state
            quiet = all(logic.output_level(self.cell, pin, state) == logic.output_level(self.cell, pin, before)
                        for pin in self.cell.FUNCTION)
            rise = picoseconds(at + quick + (ARRIVAL if quiet else STATIC_SETTLE) + half)

            # end each window a quick ramp ahead of the next edge, so that its last point holds the standing current
            fall = picoseconds(rise + 2 * half + STATIC_SETTLE + quick)
            segments.append({"change": picoseconds(at + quick / 2), "rise": rise, "fall": fall,
                             "rise_window": (rise - half, rise + half + STATIC_SETTLE),
                             "fall_window": (fall - half, fall + half + STATIC_SETTLE)})
            at = fall + half + STATIC_SETTLE + quick
        self.times = {"segments": segments, "end": picoseconds(at)}
        return self.times

    def sources(self, index, slew):
        vdd, segments = self.corner.vdd, self.times["segments"]
        lines = []
        for pin in logic.data_rails(self.cell):
            if pin == self.moving:
                points = edges(vdd, 0, [(segment[edge], slew) for segment in segments for edge in ("rise", "fall")])

                # Trapezoidal integration rings in the currents after each ramp. Place a corner just before each
                # window's end, where ngspice takes a backward Euler step, so that the last point holds the true
                # standing current.
                points = sorted(points + [(segment[f"{edge}_window"][1] - STATIC_GUARD, vdd * (edge == "rise"))
                                          for segment in segments for edge in ("rise", "fall")])
            else:
                levels = [state[pin] for state in self.states]
                changes = [(segment["change"], QUICK_SLEW) for segment, level, before
                           in zip(segments[1:], levels[1:], levels) if level != before]
                points = edges(vdd, levels[0], changes)

            # write times to the femtosecond, since runs last over 100 ns and the fastest ramp is 31 ps
            lines.append(f"V{node(pin, index)} {node(pin, index)} 0 {pwl(points, 9)}")
        return lines


def static_name(output, related, state):
    return f"{output.lower()}_{related.lower()}_{word_name(state)}"


def side_order(cell, states):
    """The side states in the order that switches the fewest outputs, then the fewest rails, between them."""

    def cost(state, last):
        outputs = sum(logic.output_level(cell, pin, state) != logic.output_level(cell, pin, last) for pin in cell.FUNCTION)
        return outputs, sum(state[rail] != last[rail] for rail in state)

    # walk greedily from each state in turn and keep the cheapest walk
    best, best_cost = None, None
    for first in states:
        left, walk, total = [state for state in states if state is not first], [first], (0, 0)
        while left:
            chosen = min(left, key=lambda state: cost(state, walk[-1]))
            step = cost(chosen, walk[-1])
            total = (total[0] + step[0], total[1] + step[1])
            left.remove(chosen)
            walk.append(chosen)
        if best_cost is None or total < best_cost:
            best, best_cost = walk, total
    return tuple(best)


def static_trials(cell, corner):
    """Every run of a static cell at one corner: one for each rail at each slew, through all its side states."""
    arcs = logic.static_arcs(cell)
    found = []
    for rail in logic.data_rails(cell):
        states = []
        for arc in arcs:
            states += [dict(state) for state in arc.states if arc.related == rail and dict(state) not in states]
        if states:
            found += [StaticTrial(cell, corner, f"static_{rail.lower()}", "static", {}, rail, slew,
                                  states=side_order(cell, states)) for slew in SLEWS]
    return found


def holds(time, volts, vdd, high, start, stop):
    """Whether an output that must not switch stays on its own side of half the supply."""
    return waves.stays_low(time, vdd - volts if high else volts, vdd, start, stop)


def measure_static(trial, data):
    """{point name: [Point] for each load} of every output that follows the rail in each side state."""
    cell, vdd = trial.cell, trial.corner.vdd
    outputs = list(cell.FUNCTION)
    time, columns, found = data[:, 0], len(outputs) + 3, {}
    if data.shape[1] != 1 + columns * len(LOADS):
        raise CharacterisationError(f"{cell.NAME} {trial.run_name}: {data.shape[1]} columns, "
                                    f"expected {1 + columns * len(LOADS)}")
    for state, segment in zip(trial.states, trial.times["segments"]):
        rising, falling = segment["rise_window"], segment["fall_window"]
        before = {pin: logic.output_level(cell, pin, state) for pin in outputs}
        after = {pin: logic.output_level(cell, pin, {**state, trial.moving: 1}) for pin in outputs}
        following = [pin for pin in outputs if after[pin] and not before[pin]]
        if not following:
            raise CharacterisationError(f"{cell.NAME} {trial.run_name}: no output follows {trial.moving} "
                                        f"in the side state {word_name(state.items())}")
        for index in range(len(LOADS)):
            part = data[:, 1 + index * columns:1 + (index + 1) * columns]
            rails, stimulus, supply, source = dict(zip(outputs, part.T)), part[:, -3], part[:, -2], part[:, -1]
            try:
                for pin in outputs:
                    if pin in following:
                        continue
                    if not (holds(time, rails[pin], vdd, before[pin], *rising)
                            and holds(time, rails[pin], vdd, before[pin], *falling)):
                        raise waves.MeasureError(f"{pin} switches, and it must hold its level")
                for pin in following:
                    point = Point()
                    point.rise = waves.delay(time, stimulus, rails[pin], vdd, True, True, *rising)
                    point.fall = waves.delay(time, stimulus, rails[pin], vdd, False, False, *falling)
                    point.rise_energy = -vdd * waves.charge(time, supply, *rising)
                    point.fall_energy = -vdd * waves.charge(time, supply, *falling)
                    point.rise_charge = -waves.charge(time, source, *rising)
                    point.fall_charge = waves.charge(time, source, *falling)
                    found.setdefault(static_name(pin, trial.moving, state.items()), []).append(point)
            except waves.MeasureError as error:
                raise CharacterisationError(f"{cell.NAME} {trial.run_name} side state {word_name(state.items())} "
                                            f"load {index} at {trial.corner.name}: {error}") from None
    return found


# Leakage

def leakage_states(cell):
    """Every input state of a static cell, and every word with PC low of a domino cell.

    With PC high a dynamic node that no input pulls down floats, and its DC operating
    point is a drifted level that no cell in use holds for long (review P1)."""
    if cell.CLOCK is None:
        return logic.states(cell)
    return [{cell.CLOCK: 0, **word} for word in logic.words(cell)]


def leakage_deck(cell, corner, netlist):
    lines = [f"{cell.NAME} leakage at {corner.name}", *corners.model_lines(corner), f".include {netlist}"]
    control = []
    for index, state in enumerate(leakage_states(cell)):
        ports = []
        for port in cell.PORTS:
            if port == "VSS":
                ports.append("0")
            elif port == "VDD":
                ports.append(f"vdd_{index}")
            else:
                ports.append(node(port, index))
        lines += [f"Vvdd_{index} vdd_{index} 0 {corner.vdd:g}", f"X{index} {' '.join(ports)} {cell.NAME}"]
        lines += [f"V{node(pin, index)} {node(pin, index)} 0 {corner.vdd * level:g}" for pin, level in state.items()]
        control += [f"let leak{index} = -{corner.vdd:g} * i(Vvdd_{index})", f"print leak{index}"]
    lines += [".control", "op", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


# Precharge width

def pulse_words(cell):
    """(a word that raises the true rail, a word that raises the false rail), with no spacer pair."""
    full = logic.full_words(cell)
    true_output, false_output = list(cell.FUNCTION)
    one = next(word for word in full if logic.output_level(cell, true_output, word))
    zero = next(word for word in full if logic.output_level(cell, false_output, word))
    return one, zero


def follower_tie(cell):
    """Levels of every pair but the first that make the output repeat the first pair."""
    first, rest = cell.PAIRS[0], [rail for pair in cell.PAIRS[1:] for rail in pair]
    true_output, false_output = list(cell.FUNCTION)
    for word in logic.words(cell):
        if any(word[true] == word[false] for true, false in cell.PAIRS[1:]):
            continue
        tie = {rail: word[rail] for rail in rest}
        levels = [{first[0]: a, first[1]: 1 - a, **tie} for a in (0, 1)]
        if [logic.output_level(cell, true_output, level) for level in levels] == [False, True] and \
           [logic.output_level(cell, false_output, level) for level in levels] == [True, False]:
            return tie
    raise CharacterisationError(f"{cell.NAME}: no tie of the other pairs makes the output follow the first pair")


def pulse_clock(vdd, first, second, width, slew):
    """PC low from its 50 percent fall at first to its 50 percent rise after width, rising first at the start."""
    half = ramp(slew) / 2
    fall = (second - half, second + half)
    rise = (second + width - half, second + width + half)
    corners_of = sorted({first - half, first + half, *fall, *rise})

    def level(t):
        up = np.clip((t - (first - half)) / (2 * half), 0, 1)
        down = np.clip((t - fall[0]) / (2 * half), 0, 1)
        again = np.clip((t - rise[0]) / (2 * half), 0, 1)
        return vdd * (up - down + again)

    return [(0.0, 0.0)] + [(t, float(level(t))) for t in corners_of]


def pulse_deck(cell, corner, netlist, width):
    vdd, longest = corner.vdd, ramp(max(SLEWS))
    first = picoseconds(START + longest / 2)
    second = picoseconds(first + longest + PULSE_EVALUATE)
    end = picoseconds(second + width + longest / 2 + PULSE_DATA_LAG + PULSE_EVALUATE)
    one, zero = pulse_words(cell)
    tie = follower_tie(cell)
    rails = logic.data_rails(cell)
    lines = [f"{cell.NAME} precharge width {width * 1e12:.1f} ps at {corner.name}", *corners.model_lines(corner),
             f".include {netlist}"]
    saves, cases = [], []
    for index, (slew, (before, after)) in enumerate((s, order) for s in (min(SLEWS), max(SLEWS))
                                                    for order in ((one, zero), (zero, one))):
        cases.append((slew, before, after))
        arrival = picoseconds(second + width + ramp(slew) / 2 + PULSE_DATA_LAG)
        lines += [f"* case {index}: slew {slew * 1e12:.4g} ps", f"Vvdd_{index} vdd_{index} 0 {vdd:g}",
                  f"Vpc_{index} pc_{index} 0 {pwl(pulse_clock(vdd, first, second, width, slew))}"]
        for rail in rails:
            changes = ([(second - PULSE_DATA_LEAD, QUICK_SLEW)] if before[rail] else []) + \
                      ([(arrival, QUICK_SLEW)] if after[rail] else [])
            lines.append(f"V{node(rail, index)} {node(rail, index)} 0 {pwl(edges(vdd, before[rail], changes))}")
        outputs = list(cell.FUNCTION)
        stage = {cell.CLOCK: f"pc_{index}", "VDD": f"vdd_{index}", "VSS": "0"}
        first_ports = [stage.get(port, node(port, index)) for port in cell.PORTS]
        follow = dict(stage)
        follow |= {cell.PAIRS[0][0]: node(outputs[0], index), cell.PAIRS[0][1]: node(outputs[1], index)}
        follow |= {rail: (f"vdd_{index}" if level else "0") for rail, level in tie.items()}
        follow |= {pin: f"{pin.lower()}_next_{index}" for pin in outputs}
        lines += [f"X{index} {' '.join(first_ports)} {cell.NAME}",
                  f"Xnext{index} {' '.join(follow[port] for port in cell.PORTS)} {cell.NAME}"]
        lines += [f"C{node(pin, index)} {node(pin, index)} 0 {max(LOADS):g}" for pin in outputs]
        lines += [f"C{pin.lower()}_next_{index} {pin.lower()}_next_{index} 0 {FOLLOWER_LOAD:g}" for pin in outputs]
        saves += [f"v(pc_{index})", f"v(x{index}.dyn_t)", f"v(x{index}.dyn_f)"]
        saves += [f"v({node(pin, index)})" for pin in outputs] + [f"v({pin.lower()}_next_{index})" for pin in outputs]
    lines += [f".option {OPTIONS}", ".control", f"save {' '.join(saves)}", f"tran 1p {end:.12g} 0 {MAX_STEP:g}",
              "set wr_singlescale", f"wrdata pulse.txt {' '.join(saves)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), len(saves), cases, (second + width, end)


def pulse_works(cell, vdd, data, cases, window):
    """Whether every case restored its nodes and outputs by PC's rise and then showed the second word in both stages."""
    time, (rise, end) = data[:, 0], window
    true_output, false_output = list(cell.FUNCTION)
    for index, (_, _, after) in enumerate(cases):
        part = data[:, 1 + index * 7:1 + (index + 1) * 7]
        nodes, outputs, follower = part[:, 1:3], part[:, 3:5], part[:, 5:7]
        # take PC's rise from the schedule, since a short pulse on a slow slew never reaches half the supply
        at = rise
        restored = all(waves.level_at(time, column, at) >= RESTORED * vdd for column in nodes.T) and \
            all(waves.level_at(time, column, at) <= waves.SETTLED * vdd for column in outputs.T)
        if not restored:
            return False
        right = 0 if logic.output_level(cell, true_output, after) else 1
        for rails in (outputs, follower):
            high, low = rails[:, right], rails[:, 1 - right]
            if waves.level_at(time, high, end) < RESTORED * vdd or waves.level_at(time, low, end) > waves.SETTLED * vdd:
                return False
            if not waves.stays_low(time, low, vdd, at, end):
                return False
    return True


def pulse_width(cell, corner, netlist, folder, record):
    """The shortest PC low pulse that works, by bisection in a fixed number of steps."""

    def works(width, step):
        deck, count, cases, window = pulse_deck(cell, corner, netlist, width)
        run = ngspice.run(deck, folder / f"pulse{step:02d}", "pulse")
        record(run)
        data = ngspice.read_columns(run.folder / "pulse.txt", count)
        return pulse_works(cell, corner.vdd, data, cases, window)

    low, high = 0.0, PULSE_LIMIT
    if not works(high, 0):
        raise CharacterisationError(f"{cell.NAME} at {corner.name}: a precharge of {high * 1e9:g} ns does not work")
    for step in range(1, PULSE_STEPS + 1):
        middle = (low + high) / 2
        if works(middle, step):
            high = middle
        else:
            low = middle

    # state the working end of the last bracket with a margin, so that a rerun on another deck still works
    return math.ceil(round(high * PULSE_MARGIN / 1e-12, 6)) * 1e-12


# Spacer setup

def partner(cell, rail):
    """The other rail of the pair that holds rail."""
    true, false = next(pair for pair in cell.PAIRS if rail in pair)
    return false if rail == true else true


def flipped(cell, rail, word):
    """The word with the pair of a high rail turned over."""
    return {**word, rail: 0, partner(cell, rail): 1}


def setup_cases(cell):
    """(rail, word) for each data rail and each full word in which the rail is high and the outputs change
    when its pair flips: if the rail returns to the spacer late, the word's tree still conducts through it."""
    full = logic.full_words(cell)
    found = []
    for pair in cell.PAIRS:
        for rail in pair:
            for word in [word for word in full if word[rail]]:
                after = flipped(cell, rail, word)
                if any(logic.output_level(cell, pin, word) != logic.output_level(cell, pin, after) for pin in cell.FUNCTION):
                    found.append((rail, word))
    if not found:
        raise CharacterisationError(f"{cell.NAME}: no rail has a word that its late return would spoil")
    return found


def setup_instances(cell):
    """(rail, word, slew) of every instance of a setup deck, in a fixed order."""
    return [(rail, word, slew) for rail, word in setup_cases(cell) for slew in SETUP_SLEWS]


def setup_times():
    rise = picoseconds(START + SETUP_LEAD)
    new = picoseconds(rise + SETUP_NEW)
    return rise, new, picoseconds(new + SETUP_HOLD)


def setup_deck(cell, corner, netlist, offsets):
    """One run with an instance for each (rail, word, slew): the rail falls offsets[i] before PC rises, and the
    other rail of its pair rises later, so that the outputs must change from the old word's to the new one's."""
    vdd = corner.vdd
    rise, new, end = setup_times()
    cases = setup_instances(cell)
    if len(offsets) != len(cases):
        raise CharacterisationError(f"{cell.NAME}: {len(offsets)} setup offsets for {len(cases)} instances")
    lines = [f"{cell.NAME} spacer setup at {corner.name}", *corners.model_lines(corner), f".include {netlist}"]
    saves = []
    for index, ((rail, word, slew), offset) in enumerate(zip(cases, offsets)):
        other = partner(cell, rail)
        lines += [f"* instance {index}: {rail} of {word_name(word.items())} at slew {slew * 1e12:.4g} ps, "
                  f"{offset * 1e12:.1f} ps before PC", f"Vvdd_{index} vdd_{index} 0 {vdd:g}",
                  f"V{node(cell.CLOCK, index)} {node(cell.CLOCK, index)} 0 "
                  f"{pwl(edges(vdd, 0, [(rise, min(SLEWS))]), 9)}"]
        for pin in logic.data_rails(cell):
            if pin == rail:
                points = edges(vdd, 1, [(rise - offset, slew)])
            elif pin == other:
                points = edges(vdd, 0, [(new, QUICK_SLEW)])
            else:
                points = [(0.0, vdd * word[pin])]
            lines.append(f"V{node(pin, index)} {node(pin, index)} 0 {pwl(points, 9)}")
        ports = ["0" if port == "VSS" else node(port, index) for port in cell.PORTS]
        lines.append(f"X{index} {' '.join(ports)} {cell.NAME}")
        lines += [f"C{node(pin, index)} {node(pin, index)} 0 {FOLLOWER_LOAD:g}" for pin in cell.FUNCTION]
        saves += [f"v({node(pin, index)})" for pin in cell.FUNCTION]
    lines += [f".option {OPTIONS}", ".control", f"save {' '.join(saves)}", f"tran 1p {end:.12g} 0 {MAX_STEP:g}",
              "set wr_singlescale", f"wrdata setup.txt {' '.join(saves)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), len(saves)


def setup_works(cell, vdd, data):
    """For each instance, whether the old word's output stayed within 10 percent of VSS from PC's rise to the
    end, and the new word's output ended within 10 percent of VDD."""
    rise, _, end = setup_times()
    time, outputs = data[:, 0], list(cell.FUNCTION)
    cases = setup_instances(cell)
    if data.shape[1] != 1 + len(outputs) * len(cases):
        raise CharacterisationError(f"{cell.NAME}: {data.shape[1]} setup columns, expected {1 + len(outputs) * len(cases)}")
    found = []
    for index, (rail, word, _) in enumerate(cases):
        after = flipped(cell, rail, word)
        levels = dict(zip(outputs, data[:, 1 + index * len(outputs):1 + (index + 1) * len(outputs)].T))
        works = True
        for pin in outputs:
            if logic.output_level(cell, pin, after):
                works &= waves.level_at(time, levels[pin], end) >= RESTORED * vdd
            else:
                works &= waves.stays_low(time, levels[pin], vdd, rise, end, waves.SETTLED)
        found.append(works)
    return found


def spacer_setup(cell, corner, netlist, folder, record):
    """{rail: [setup at each of SETUP_SLEWS]}, the longest over the rail's words, by bisection of every
    instance at once in a fixed number of steps."""

    def works(offsets, step):
        deck, count = setup_deck(cell, corner, netlist, offsets)
        run = ngspice.run(deck, folder / f"setup{step:02d}", "setup")
        record(run)
        return setup_works(cell, corner.vdd, ngspice.read_columns(run.folder / "setup.txt", count))

    cases = setup_instances(cell)
    low, high = [SETUP_EARLIEST] * len(cases), [SETUP_LATEST] * len(cases)
    if not all(works(high, 0)):
        raise CharacterisationError(f"{cell.NAME} at {corner.name}: a rail back at the spacer "
                                    f"{SETUP_LATEST * 1e9:g} ns before PC rises still spoils the next word")
    for step in range(1, SETUP_STEPS + 1):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        for index, good in enumerate(works(middle, step)):
            if good:
                high[index] = middle[index]
            else:
                low[index] = middle[index]

    # state the working end of each bracket with a margin, rounded up to the picosecond
    table = {}
    for (rail, _, slew), value in zip(cases, high):
        stated = math.ceil(round((value + SETUP_MARGIN) / 1e-12, 6)) * 1e-12
        row = table.setdefault(rail, [None] * len(SETUP_SLEWS))
        at = SETUP_SLEWS.index(slew)
        row[at] = stated if row[at] is None else max(row[at], stated)
    return table


# Whole cell

@dataclass
class Result:
    cell: object
    corner: corners.Corner
    points: dict  # trial name: [Point]
    trials: list
    leakage: list  # (state, watts)
    pulse: float
    runs: int
    cpu_seconds: float
    setup: dict = None  # rail: [setup at each of SETUP_SLEWS]


class Recorder:
    """The count and CPU time of one cell corner's runs, which several threads add to."""

    def __init__(self):
        self.runs, self.cpu, self.lock = 0, 0.0, threading.Lock()

    def __call__(self, run):
        with self.lock:
            self.runs += 1
            self.cpu += run.cpu_seconds


def characterise(jobs, folder, workers=None):
    """{(cell, corner): Result} for every (cell, corner, netlist) of jobs, in parallel runs."""
    workers = workers or os.cpu_count() or 1
    recorders = {(cell.NAME, corner.name): Recorder() for cell, corner, _ in jobs}

    def simulate(trial, netlist):
        deck, count = trial.deck(netlist)
        run = ngspice.run(deck, folder / trial.corner.name / trial.cell.NAME / trial.run_name, trial.run_name)
        recorders[trial.cell.NAME, trial.corner.name](run)
        data = ngspice.read_columns(run.folder / f"{trial.run_name}.txt", count)
        if trial.kind == "static":
            return measure_static(trial, data)
        return {trial.name: measure(trial, data)}

    def leak(cell, corner, netlist):
        states = leakage_states(cell)
        run = ngspice.run(leakage_deck(cell, corner, netlist), folder / corner.name / cell.NAME / "leakage", "leakage")
        recorders[cell.NAME, corner.name](run)
        found = ngspice.values(run.log, [f"leak{index}" for index in range(len(states))])
        return [(state, found[f"leak{index}"]) for index, state in enumerate(states)]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for cell, corner, netlist in jobs:
            key = (cell.NAME, corner.name)
            static = cell.CLOCK is None
            futures[key] = {
                "trials": [(trial, pool.submit(simulate, trial, netlist))
                           for trial in (static_trials if static else trials)(cell, corner)],
                "leakage": pool.submit(leak, cell, corner, netlist),
                "pulse": None if static else pool.submit(pulse_width, cell, corner, netlist,
                                                         folder / corner.name / cell.NAME, recorders[key]),
                "setup": None if static else pool.submit(spacer_setup, cell, corner, netlist,
                                                         folder / corner.name / cell.NAME, recorders[key]),
            }
        results = {}
        for cell, corner, netlist in jobs:
            key = (cell.NAME, corner.name)
            parts = futures[key]
            points = gather([(trial, future.result()) for trial, future in parts["trials"]])
            pulse = parts["pulse"].result() if parts["pulse"] else None
            setup = parts["setup"].result() if parts["setup"] else None
            results[key] = Result(cell, corner, points, [trial for trial, _ in parts["trials"] if trial.slew == SLEWS[0]],
                                  parts["leakage"].result(), pulse, 0, 0.0, setup)
    for key, result in results.items():
        result.runs, result.cpu_seconds = recorders[key].runs, recorders[key].cpu
    return results


def gather(measured):
    """{point name: [Point] over every slew and load} from each trial's {point name: [Point] for each load}."""
    points = {}
    for trial, found in measured:
        row = SLEWS.index(trial.slew)
        for name, loads in found.items():
            if len(loads) != len(LOADS):
                raise CharacterisationError(f"{trial.run_name}: {len(loads)} loads measured for {name}")
            points.setdefault(name, [None] * len(instances()))
            points[name][row * len(LOADS):(row + 1) * len(LOADS)] = loads
    for name, found in points.items():
        if missing := [index for index, point in enumerate(found) if point is None]:
            raise CharacterisationError(f"{name}: no measurement at {len(missing)} of {len(found)} table points")
    return points


# Tables

def slowest_tables(result, arc, edge, own_slew=False):
    """(delay table, transition table) of an arc: the slowest side state's delay, and the largest slew or,
    with own_slew, the slowest state's own slew."""
    names = arc_trials(result, arc)
    delays, slews = [], []
    for index in range(len(instances())):
        candidates = []
        for name in names:
            measured = getattr(result.points[name][index], edge)
            if measured is None:
                raise CharacterisationError(f"{name}: no {edge} measured at table point {index}")
            candidates.append((name, measured[0], measured[1]))
        slowest = waves.slowest(candidates)
        delays.append(slowest[1])
        slews.append(slowest[2] if own_slew else max(candidate[2] for candidate in candidates))
    return reshape(delays), reshape(slews)


def reshape(values):
    return [values[row * len(LOADS):(row + 1) * len(LOADS)] for row in range(len(SLEWS))]


def arc_trials(result, arc):
    if result.cell.CLOCK is None:
        return [static_name(arc.output, arc.related, state) for state in arc.states]
    if arc.related == result.cell.CLOCK:
        return ["clock_" + word_name(state) for state in arc.states]
    return [f"data_{arc.related.lower()}_{word_name(state)}" for state in arc.states]


def mean_table(result, names, pick):
    return reshape([float(np.mean([pick(result.points[name][index], index) for name in names]))
                    for index in range(len(instances()))])


def load_of(index):
    return instances()[index][1]


def energy_of(point, edge):
    """The supply energy of a static cell's point while its output rises or falls."""
    energy = getattr(point, f"{edge}_energy")
    if energy is None:
        raise CharacterisationError(f"no {edge} energy was measured")
    return energy
