# Single-node upsets

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from esdualrail import cells, logic, ngspice
from esdualrail.characterise import follower_tie

# Strike current, Q / (tf - tr) * (exp(-t / tf) - exp(-t / tr)), in seconds
RISE = 50e-12
FALL = 200e-12

# Charges in fC
FIRST = 200.0
LEAST = 0.1
STEPS = 7

LOGIC = ("dr_and2", "dr_xor2", "dr_ao21")
CHECKER = "dr_chk2"
STUDIED = LOGIC + (CHECKER,)
SUPPLIES = ("VDD", "VSS")

# Cycle in ns, the same at every corner, with times counted from PC's rise
PRECHARGE = 1.6
EVALUATION = 2.9
PERIOD = PRECHARGE + EVALUATION
SLEW = 0.1
EARLY = 0.0
LATE = 2.0
CAPTURE = 2.8
HOLD = 0.8
PRECHARGE_TIMES = (-1.0, -0.3, -0.1, 0.0)
SPACER_TIMES = (0.2, 0.6)

# An unstruck cycle comes first, so that each struck cycle follows a whole cycle of the word
WARMUP = PERIOD

# Time points forced after each strike's start, in ns, so that ngspice integrates its current
MARKS = (0.0, 0.1)

# The checker's outputs settle this long after its inputs arrive
SETTLE = 0.5

# Outcomes of a logic cell's strike, mildest first
MASKED, SPACER, FLAGGED, UNFLAGGED, WRONG = "masked", "spacer", "illegal flagged", "illegal unflagged", "wrong"
LOGIC_OUTCOMES = (MASKED, SPACER, FLAGGED, UNFLAGGED, WRONG)

# Outcomes of a checker's strike
LOST, ALARM = "lost completion", "false alarm"


class UpsetError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Window:
    name: str    # hold, precharge or spacer
    time: float  # ns from PC's rise

    @property
    def arrival(self):
        """When the inputs arrive, in ns from PC's rise."""
        return EARLY if self.name == "hold" else LATE

    def __str__(self):
        return f"{self.name} {self.time:+.1f} ns"


WINDOWS = (Window("hold", HOLD), *(Window("precharge", time) for time in PRECHARGE_TIMES),
           *(Window("spacer", time) for time in SPACER_TIMES))
# Searched at the typical corner, and the hold window alone at the others
SEARCHED = (Window("hold", HOLD), Window("precharge", 0.0), Window("spacer", SPACER_TIMES[0]))
SEARCHED_ELSEWHERE = (Window("hold", HOLD),)

# Solver
OPTIONS = "method=gear reltol=2e-4 chgtol=1e-15"
STEP = 400e-12


@dataclass(frozen=True)
class Strike:
    node: str       # as the struck cell names it
    window: Window
    charge: float   # fC
    down: bool      # toward VSS


@dataclass
class Case:
    """One node, word and window of a cell, and every charge struck there."""
    cell: str
    word: tuple     # ((rail, level), ...)
    node: str
    window: Window
    down: bool
    searched: bool = False
    outcomes: dict = field(default_factory=dict)   # {charge: outcome}
    low: float = 0.0                               # greatest charge seen masked
    high: float = math.inf                         # least charge seen upset

    @property
    def first(self):
        return self.outcomes[FIRST]

    def record(self, charge, outcome):
        self.outcomes[charge] = outcome
        if outcome == MASKED:
            self.low = max(self.low, charge)
        else:
            self.high = min(self.high, charge)


# Cells and nodes

def diffusions(netlist, cell):
    """{node: set of 'n' and 'p'} for every node of cell's subcircuit that a device's drain or source touches."""
    body, ports = subcircuit(netlist, cell)
    found = {}
    for line in body:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "=" in fields[0]:
            continue
        if len(fields) < 6:
            raise UpsetError(f"{cell}: device line {line!r} is too short")
        model = fields[5].lower()
        kind = "n" if "nmos" in model else "p" if "pmos" in model else None
        if kind is None:
            raise UpsetError(f"{cell}: device {fields[0]} is a {fields[5]}, neither nmos nor pmos")
        for node in (fields[1], fields[3]):
            found.setdefault(node, set()).add(kind)
    if not found:
        raise UpsetError(f"{cell}: the subcircuit holds no transistor")
    return found, ports


def subcircuit(netlist, cell):
    """The lines of cell's subcircuit and its ports, with continuation lines joined."""
    lines, joined = netlist.splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    start = [index for index, line in enumerate(joined)
             if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line + " ", re.IGNORECASE)]
    if len(start) != 1:
        raise UpsetError(f"{cell}: the netlist holds {len(start)} subcircuits of that name")
    end = next((index for index in range(start[0] + 1, len(joined))
                if re.match(r"\.(ends|subckt)\b", joined[index], re.IGNORECASE)), None)
    if end is None or not re.match(r"\.ends\b", joined[end], re.IGNORECASE):
        raise UpsetError(f"{cell}: the subcircuit has no .ends")
    return joined[start[0] + 1:end], joined[start[0]].split()[2:]


def struck_nodes(netlist, cell):
    """{node: diffusions} of every node but the supplies and the inputs."""
    found, ports = diffusions(netlist, cell)
    model = cells.load(cell)
    if {port.upper() for port in ports} != {port.upper() for port in model.PORTS}:
        raise UpsetError(f"{cell}: the netlist's ports {' '.join(ports)} are not the cell's {' '.join(model.PORTS)}")

    # SPICE names are case-insensitive, and a port keeps the cell's spelling
    spelling = {port.upper(): port for port in model.PORTS}
    kept = {}
    for node, kinds in found.items():
        name = spelling.get(node.upper(), node)
        if name in SUPPLIES or model.DIRECTIONS.get(name) == "input":
            continue
        kept.setdefault(name, set()).update(kinds)
    return dict(sorted(kept.items()))


def words(cell):
    """Every valid word of the cell's pairs, none at the spacer."""
    return [tuple(sorted(word.items())) for word in logic.full_words(cells.load(cell))]


def expected(cell, word):
    """{output: level} that the word gives with PC high."""
    model = cells.load(cell)
    return {output: int(logic.output_level(model, output, dict(word))) for output in model.FUNCTION}


def polarity(level, kinds, vdd):
    """True to strike down, False up: away from the node's level where it has the diffusion for that, and otherwise
    in the sense of the one diffusion it has, because a floating node pushed past a supply turns on the devices
    that it is the source of."""
    away = level > vdd / 2
    if ("n" if away else "p") in kinds:
        return away
    if not kinds:
        raise UpsetError("a node without a diffusion is not struck")
    return "n" in kinds


# Search

def next_charge(case):
    """The next charge of the geometric bisection, or None once it has made its steps."""
    if not case.searched or case.first == MASKED or len(case.outcomes) > STEPS:
        return None
    low = max(case.low, LEAST)
    return math.sqrt(low * case.high)


def least(cases):
    """The searched case with the least critical charge: the least charge seen masked below an upset, then the least
    seen upset. A case masked at the first charge counts with that charge."""
    searched = [case for case in cases if case.searched and FIRST in case.outcomes]
    if not searched:
        raise UpsetError("no case of a searched window was struck")
    return min(searched, key=lambda case: (case.low, case.high))


# Classification

@dataclass(frozen=True)
class Reading:
    """Times and rails of one cycle of a run, in seconds and volts."""
    time: np.ndarray
    rails: dict     # {name: np.ndarray}
    rise: float     # PC's rise
    strike: float
    capture: float
    arrival: float


def level_at(reading, name, time):
    wave = reading.rails[name]
    if time < reading.time[0] or time > reading.time[-1]:
        raise UpsetError(f"{name} has no sample at {time * 1e9:.3f} ns")
    return float(np.interp(time, reading.time, wave))


def between(reading, start, stop):
    """Indices of the samples from start to stop."""
    inside = (reading.time >= start) & (reading.time <= stop)
    if reading.time[-1] < stop or not inside.any():
        raise UpsetError(f"the run ends at {reading.time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return inside


def classify_logic(reading, pairs, right, vdd):
    """Outcome of a logic cell's strike from its pairs and the checker's ERR.

    pairs is [(true rail, false rail)] of the struck cell, then of each following stage, and right the true rails'
    levels of the right word. A following stage keeps a pulse that it has seen, so the other valid word on its pair
    at any saved time after the strike and PC's rise is wrong; on the struck pair it is wrong at the capture."""
    half = vdd / 2
    inside = between(reading, max(reading.strike, reading.rise), reading.capture)
    for (true, false), level in zip(pairs[1:], right[1:]):
        high, low = (true, false) if level else (false, true)
        if np.any((reading.rails[low][inside] > half) & (reading.rails[high][inside] < half)):
            return WRONG

    outcome = MASKED
    for (true, false), level in zip(pairs, right):
        levels = (level_at(reading, true, reading.capture) > half, level_at(reading, false, reading.capture) > half)
        if levels == (not level, bool(level)):
            return WRONG
        if levels == (True, True):
            flagged = level_at(reading, "err", reading.capture) > half
            outcome = max(outcome, FLAGGED if flagged else UNFLAGGED, key=LOGIC_OUTCOMES.index)
        elif levels == (False, False):
            outcome = max(outcome, SPACER, key=LOGIC_OUTCOMES.index)
    return outcome


def classify_checker(reading, vdd):
    """Outcome of a checker's strike on a valid word: ERR high from the strike on, or DONE low once settled."""
    half = vdd / 2
    inside = between(reading, reading.strike, reading.capture)
    if np.any(reading.rails["err"][inside] > half):
        return ALARM
    settled = reading.time[inside] >= reading.arrival + SETTLE * 1e-9
    if np.any(reading.rails["done"][inside][settled] < half):
        return LOST
    return MASKED


# Decks

@dataclass(frozen=True)
class Setup:
    vdd: float
    header: str
    netlists: dict        # {cell: path}
    inputs: dict          # {cell: (F, F)}, one input of the first pair's true and false rail
    checker_load: float   # F on DONE and ERR
    searched: tuple = SEARCHED
    options: str = OPTIONS
    step: float = STEP    # largest time step, s


def rise_of(cycle):
    """PC's rise in a cycle, in ns."""
    return WARMUP + cycle * PERIOD + PRECHARGE


def ramp(points, time, level, vdd):
    """Add a ramp to level, centred on time in ns, to PWL points."""
    points += [((time - SLEW / 2) * 1e-9, (1 - level) * vdd), ((time + SLEW / 2) * 1e-9, level * vdd)]


def pwl(points):
    return "PWL(0 0 " + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def net_of(cell, port):
    """The deck's net on a port of the struck cell."""
    model = cells.load(cell)
    if port in ("VDD", "VSS"):
        return {"VDD": "vdd", "VSS": "0"}[port]
    if port == model.CLOCK:
        return "pc"
    if model.DIRECTIONS[port] == "output":
        return port.lower() if cell == CHECKER else "x_" + port.split("_")[-1].lower()
    return "in_" + port.lower()


def node_name(cell, node):
    """The deck's name of a node of the struck cell."""
    if node in cells.load(cell).PORTS:
        return net_of(cell, node)
    return f"x0.{node.lower()}"


def observed(cell):
    """The pairs that a logic cell's strike is read on, and the rails that the deck saves."""
    if cell == CHECKER:
        return [], ["done", "err"]
    pairs = [("x_t", "x_f"), ("y_t", "y_f")]
    return pairs, ["x_t", "x_f", "y_t", "y_f", "done", "err"]


def deck(setup, cell, word, strikes, extra=()):
    """A transient of one word with one strike a cycle; extra names more nodes of the struck cell to save."""
    model = cells.load(cell)
    lines = [f"* upsets of {cell}, word {word_text(word)}",
             f'.include "{setup.header}"']
    for name in dict.fromkeys((cell, CHECKER)):
        lines.append(f'.include "{setup.netlists[name]}"')
    lines.append(f"Vsupply vdd 0 {setup.vdd:g}")

    # PC and the inputs, an unstruck cycle like the first and then one cycle for each strike
    clock, inputs = [], {rail: [] for rail, level in word if level}
    for cycle, strike in enumerate([strikes[0], *strikes], -1):
        rise = rise_of(cycle)
        ramp(clock, rise, 1, setup.vdd)
        ramp(clock, rise + EVALUATION, 0, setup.vdd)
        for points in inputs.values():
            ramp(points, rise + strike.window.arrival, 1, setup.vdd)
            ramp(points, rise + EVALUATION, 0, setup.vdd)
    if model.CLOCK:
        lines.append(f"Vpc pc 0 {pwl(clock)}")
    for rail, level in word:
        net = net_of(cell, rail)
        lines.append(f"V{net} {net} 0 {pwl(inputs[rail])}" if level else f"V{net} {net} 0 0")

    # Struck cell and its load
    lines.append("X0 " + " ".join(net_of(cell, port) for port in model.PORTS) + f" {cell}")
    if cell == CHECKER:
        lines += [f"Cdone done 0 {setup.checker_load:.6g}", f"Cerr err 0 {setup.checker_load:.6g}"]
    else:
        first = model.PAIRS[0]
        follower = {"PC": "pc", first[0]: "x_t", first[1]: "x_f", "VDD": "vdd", "VSS": "0",
                    **{rail: "vdd" if level else "0" for rail, level in follower_tie(model).items()}}
        true_output, false_output = model.FUNCTION
        follower.update({true_output: "y_t", false_output: "y_f"})
        lines.append("XF " + " ".join(follower[port] for port in model.PORTS) + f" {cell}")
        true_input, false_input = setup.inputs[cell]
        lines += [f"Cmore_t x_t 0 {3 * true_input:.6g}", f"Cmore_f x_f 0 {3 * false_input:.6g}",
                  f"Cload_t y_t 0 {4 * true_input:.6g}", f"Cload_f y_f 0 {4 * false_input:.6g}",
                  f"XC x_t x_f vdd 0 done err vdd 0 {CHECKER}",
                  f"Cdone done 0 {setup.checker_load:.6g}", f"Cerr err 0 {setup.checker_load:.6g}"]

    # Strikes, and a source whose corners force time points on each
    marks = []
    for cycle, strike in enumerate(strikes):
        start = rise_of(cycle) + strike.window.time
        lines.append(strike_line(f"Istrike{cycle}", node_name(cell, strike.node), strike.charge, strike.down,
                                 start * 1e-9))
        marks += [((start + mark) * 1e-9, 0.0) for mark in MARKS]
    lines += [f"Vmarks marks 0 {pwl(marks)}", "Rmarks marks 0 1meg"]

    # Transient up to the last capture
    _, rails = observed(cell)
    saved = rails + [node_name(cell, node) for node in extra if node_name(cell, node) not in rails]
    end = (rise_of(len(strikes) - 1) + CAPTURE + 0.05) * 1e-9
    lines += [f".option {setup.options}", ".control", "save " + " ".join(f"v({name})" for name in saved),
              f"tran 1p {end:.6g} 0 {setup.step:g}", "set wr_singlescale",
              "wrdata waves.txt " + " ".join(f"v({name})" for name in saved), "quit", ".endc", ".end", ""]
    return "\n".join(lines), saved


def strike_line(name, node, charge, down, start):
    """A current source that moves charge in fC from the node (down) or into it (up) from start in s."""
    ends = f"{node} 0" if down else f"0 {node}"
    amplitude = charge * 1e-15 / (FALL - RISE)
    return f"{name} {ends} EXP(0 {amplitude:.6g} {start:.9g} {RISE:g} {start:.9g} {FALL:g})"


def readings(data, names, strikes):
    """One Reading for each cycle of a run's columns."""
    if data.shape[1] != len(names) + 1:
        raise UpsetError(f"the run wrote {data.shape[1] - 1} waves, not {len(names)}")
    time = data[:, 0]
    rails = {name: data[:, index + 1] for index, name in enumerate(names)}
    found = []
    for cycle, strike in enumerate(strikes):
        rise = rise_of(cycle)
        found.append(Reading(time, rails, rise * 1e-9, (rise + strike.window.time) * 1e-9,
                             (rise + CAPTURE) * 1e-9, (rise + strike.window.arrival) * 1e-9))
    return found


# Study of one word

@dataclass
class Study:
    cell: str
    word: tuple
    nodes: list
    cases: list
    cycles: int = 0
    cpu_seconds: float = 0.0


def simulate(setup, cell, word, strikes, folder, stem, extra=()):
    """Run one transient; its cycles' readings and its CPU seconds."""
    text, names = deck(setup, cell, word, strikes, extra)

    # Remove the last run's waves, so that a run that writes none fails
    (Path(folder) / "waves.txt").unlink(missing_ok=True)
    try:
        run = ngspice.run(text, folder, stem)
    except ngspice.SimulationError as error:
        raise UpsetError(str(error)) from None
    return read_run(Path(folder) / "waves.txt", names, strikes), run.cpu_seconds


def read_run(path, names, strikes):
    """The cycles of a run's wave file, which must reach the last capture."""
    try:
        data = ngspice.read_columns(path, len(names))
    except ngspice.SimulationError as error:
        raise UpsetError(str(error)) from None
    found = readings(data, names, strikes)
    if found and data[-1, 0] < found[-1].capture:
        raise UpsetError(f"{path}: the run ends at {data[-1, 0] * 1e9:.3f} ns, before the last capture at "
                         f"{found[-1].capture * 1e9:.3f} ns")
    return found


def outcome(setup, cell, word, reading):
    """Classify one cycle of a run."""
    if cell == CHECKER:
        return classify_checker(reading, setup.vdd)
    pairs, _ = observed(cell)
    model = cells.load(cell)
    level = expected(cell, word)[next(iter(model.FUNCTION))]
    return classify_logic(reading, pairs, [level, level], setup.vdd)


def study(setup, cell, word, folder, only=None):
    """Strike every node of one word in every window, then search the critical charge where a window is searched.

    only limits the study to these (node, window) pairs."""
    netlist = open(setup.netlists[cell]).read()
    nodes = struck_nodes(netlist, cell)
    result = Study(cell, word, list(nodes), [])

    # Unstruck cycles with early and late inputs give every node's level at each strike time
    quiet = [Strike(next(iter(nodes)), Window("hold", HOLD), 0.0, True),
             Strike(next(iter(nodes)), Window("spacer", SPACER_TIMES[0]), 0.0, True)]
    found, cpu = simulate(setup, cell, word, quiet, folder, "quiet", extra=list(nodes))
    result.cycles, result.cpu_seconds = len(quiet), cpu
    for reading in found:
        if (seen := outcome(setup, cell, word, reading)) != MASKED:
            raise UpsetError(f"{cell} {word_text(word)}: the unstruck cycle reads {seen}")
    for node, kinds in nodes.items():
        for window in windows_of(cell):
            reading = found[0] if window.arrival == EARLY else found[1]
            level = level_at(reading, node_name(cell, node), reading.rise + window.time * 1e-9)
            down = polarity(level, kinds, setup.vdd)
            if only is None or (node, window) in only:
                result.cases.append(Case(cell, word, node, window, down, window in setup.searched))

    # First strikes, then the search one step a run
    charges = {id(case): FIRST for case in result.cases}
    for step in range(STEPS + 1):
        batch = [case for case in result.cases if id(case) in charges]
        if not batch:
            break
        strikes = [Strike(case.node, case.window, charges[id(case)], case.down) for case in batch]
        found, cpu = simulate(setup, cell, word, strikes, folder, f"step{step}")
        result.cycles += len(strikes)
        result.cpu_seconds += cpu
        for case, strike, reading in zip(batch, strikes, found):
            case.record(strike.charge, outcome(setup, cell, word, reading))
        charges = {id(case): charge for case in result.cases if (charge := next_charge(case)) is not None}
    return result


def windows_of(cell):
    """The checker is struck on a valid word only, in the hold window."""
    return (Window("hold", HOLD),) if cell == CHECKER else WINDOWS


def word_text(word):
    """The high rails of a word."""
    return " ".join(rail for rail, level in word if level)


# Figures and misses

def misses(cases):
    """(case, outcome, least charge) of every outcome that the library must not give or that dr_chk2 did not flag."""
    found = []
    for case in cases:
        kinds = (ALARM, LOST) if case.cell == CHECKER else (WRONG, UNFLAGGED)
        for kind in kinds:
            charges = [charge for charge, seen in case.outcomes.items() if seen == kind]
            if charges:
                found.append((case, kind, min(charges)))
    return found


def figures(cases):
    """{name: value} of the study's figures over every case of one corner."""
    logic_cases = [case for case in cases if case.cell in LOGIC]
    values = {}
    for cell in LOGIC:
        values[f"{cell}_hold_wrong"] = sum(1 for case in logic_cases if case.cell == cell
                                           and case.window.name == "hold" and WRONG in case.outcomes.values())
    values["unflagged_illegal"] = sum(1 for case in logic_cases if UNFLAGGED in case.outcomes.values())
    values["spacer_window_wrong"] = sum(1 for case in logic_cases if case.window.name != "hold"
                                        and WRONG in case.outcomes.values())

    # Least critical charge over the logic cells, and each cell's own
    weakest = least(logic_cases)
    values["least_qcrit_fc"], values["least_upset_fc"] = weakest.low, weakest.high
    for cell in STUDIED:
        own = least([case for case in cases if case.cell == cell])
        values[f"{cell}_least_qcrit_fc"] = own.low

    # Checker strikes and the misses of each window
    checker = [case for case in cases if case.cell == CHECKER]
    values["false_alarms"] = sum(1 for case in checker if ALARM in case.outcomes.values())
    values["lost_completions"] = sum(1 for case in checker if LOST in case.outcomes.values())
    found = misses(cases)
    for name in ("hold", "precharge", "spacer"):
        values[f"{name}_misses"] = sum(1 for case, _, _ in found if case.window.name == name)
    values["cases"] = len(cases)
    return values
