# Single-node upset study

import importlib.util
import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from esdualrail import cells, corners, upsets
from esdualrail.upsets import (ALARM, FIRST, FLAGGED, LEAST, LOST, MASKED, SPACER, STEPS, UNFLAGGED,
                               WRONG, Case, Reading, Strike, UpsetError, Window)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "seu.py"
EXTRACTED = ROOT / "build" / "extracted"
STEP = 1e-3   # V past a level limit

# Times of the made-up cycles in ps: PC rises at 1.6 ns and the rails are captured at 4.4 ns
RISE = 1600
CAPTURE = 4400
END = 5000
HOLD_STRIKE = RISE + 800
LATE_ARRIVAL = RISE + 1200

PAIRS = [("x_t", "x_f"), ("y_t", "y_f")]
RAILS = ["x_t", "x_f", "y_t", "y_f", "done", "err"]
HOLD = Window("hold", upsets.HOLD)
WORD = (("A_F", 0), ("A_T", 1), ("B_F", 0), ("B_T", 1))

specification = importlib.util.spec_from_file_location("seu", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def cycle(levels, changes=(), strike=HOLD_STRIKE, arrival=RISE):
    """A Reading of one made-up cycle on a 100 ps grid. levels gives each rail's level in V, and changes
    [(start, stop, {rail: level})] sets rails on the samples from start to stop, a lone sample where they are equal."""
    times = np.array(sorted({*range(0, END + 1, 100), *(time for start, stop, _ in changes for time in (start, stop))}))
    rails = {name: np.full(times.size, float(level)) for name, level in levels.items()}
    for start, stop, rail_levels in changes:
        span = (times >= start) & (times <= stop)
        for name, level in rail_levels.items():
            rails[name][span] = level
    return Reading(times * 1e-12, rails, RISE * 1e-12, strike * 1e-12, CAPTURE * 1e-12, arrival * 1e-12)


def right_word(vdd, right=1):
    """Rails of both pairs at the right word, DONE high and ERR low."""
    high, low = (vdd, 0.0) if right else (0.0, vdd)
    return {"x_t": high, "x_f": low, "y_t": high, "y_f": low, "done": vdd, "err": 0.0}


def classify(vdd, changes=(), right=1, strike=HOLD_STRIKE):
    print(f"classifying a logic cycle at {vdd:g} V with {len(changes)} changes")
    reading = cycle(right_word(vdd, right), changes, strike=strike)
    return upsets.classify_logic(reading, PAIRS, [right, right], vdd)


def lone(time, **levels):
    return (time, time, levels)


def classify_checker(vdd, changes=(), strike=RISE + 200, arrival=LATE_ARRIVAL):
    """DONE rises when the inputs arrive and ERR stays low, but for changes."""
    print(f"classifying a checker cycle at {vdd:g} V with DONE rising at {arrival} ps")
    base = [(0, arrival - 1, {"done": 0.0}), (arrival, END, {"done": vdd})]
    reading = cycle({"done": vdd, "err": 0.0}, base + list(changes), strike=strike, arrival=arrival)
    return upsets.classify_checker(reading, vdd)


def struck(outcomes, cell="dr_and2", node="dyn_t", window=HOLD, searched=None):
    """A case that saw outcomes {charge: outcome}, recorded in their order; searched as at the typical corner
    unless given."""
    case = Case(cell, WORD, node, window, True, window in upsets.SEARCHED if searched is None else searched)
    for charge, outcome in outcomes.items():
        case.record(charge, outcome)
    return case


def masked_at(low, cell="dr_and2", node="dyn_t", window=HOLD, high=None, searched=None):
    """A case upset at FIRST and at high, and masked at low."""
    high = low * 1.06 if high is None else high
    return struck({FIRST: FLAGGED, low: MASKED, high: FLAGGED}, cell, node, window, searched)


# Logic cell: the wrong word on the following pair from the strike or PC's rise to capture

def test_unstruck_cycle_is_masked():
    for vdd in (1.2, 1.08):
        for right in (1, 0):
            assert classify(vdd, right=right) == MASKED


def wrong_word(vdd, pair, right, risen=None, fallen=None):
    """Levels of a pair whose low rail rises to VDD/2 + risen and high rail falls to VDD/2 + fallen; None leaves a
    rail fully switched."""
    true, false = PAIRS[pair]
    up, down = (false, true) if right else (true, false)
    half = vdd / 2
    return {up: vdd if risen is None else half + risen, down: 0.0 if fallen is None else half + fallen}


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("right", [1, 0])
@pytest.mark.parametrize("risen, fallen, outcome", [
    (+STEP, None, WRONG), (-STEP, None, MASKED),
    (None, -STEP, WRONG), (None, +STEP, MASKED),
])
def test_wrong_word_level(vdd, right, risen, fallen, outcome):
    """The following pair shows the other valid word at 3 ns only where both rails are past VDD/2."""
    assert classify(vdd, [lone(3000, **wrong_word(vdd, 1, right, risen, fallen))], right) == outcome


@pytest.mark.parametrize("strike, time, outcome", [
    (HOLD_STRIKE, HOLD_STRIKE - 1, MASKED), (HOLD_STRIKE, HOLD_STRIKE + 1, WRONG),
    (RISE - 300, RISE - 1, MASKED), (RISE - 300, RISE + 1, WRONG),
    (HOLD_STRIKE, CAPTURE - 1, WRONG), (HOLD_STRIKE, CAPTURE + 1, MASKED),
])
def test_wrong_word_time(strike, time, outcome):
    """The following pair's wrong word counts from the later of the strike and PC's rise up to the capture."""
    assert classify(1.08, [lone(time, y_t=0.0, y_f=1.08)], strike=strike) == outcome


@pytest.mark.parametrize("time, outcome", [
    (HOLD_STRIKE + 1, MASKED), (3000, MASKED), (CAPTURE - 1, MASKED), (CAPTURE, WRONG), (CAPTURE + 1, MASKED),
])
def test_struck_pair_is_wrong_at_capture_only(time, outcome):
    """A lone sample of the other valid word on the struck pair counts only at the capture."""
    assert classify(1.2, [lone(time, x_t=0.0, x_f=1.2)]) == outcome


def test_partial_rail_taken_up_by_the_follower_is_unflagged():
    """Review N1 at slow_1p08V_125C: the word is 0, a strike leaves X_T at 0.505 V, under VDD/2, so the checker keeps
    ERR low, while the follower reads it as 1 and ends with both outputs high."""
    vdd = 1.08
    changes = [(HOLD_STRIKE + 100, END, {"x_t": 0.505}), (HOLD_STRIKE + 300, END, {"y_t": vdd})]
    assert classify(vdd, changes, right=0) == UNFLAGGED
    assert classify(vdd, changes[:1], right=0) == MASKED


# Logic cell: the codes at capture

@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("pair", [0, 1])
@pytest.mark.parametrize("right", [1, 0])
@pytest.mark.parametrize("moved, offset, outcome", [
    ("low", +STEP, FLAGGED), ("low", -STEP, MASKED),
    ("high", -STEP, SPACER), ("high", +STEP, MASKED),
])
def test_capture_level(vdd, pair, right, moved, offset, outcome):
    """At capture one rail of a pair sits just past VDD/2 while ERR is high: the low rail rising gives an illegal
    code, the high rail falling the spacer."""
    true, false = PAIRS[pair]
    high, low = (true, false) if right else (false, true)
    rail = low if moved == "low" else high
    assert classify(vdd, [lone(CAPTURE, **{rail: vdd / 2 + offset, "err": vdd})], right) == outcome


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("pair", [0, 1])
@pytest.mark.parametrize("right", [1, 0])
@pytest.mark.parametrize("risen, fallen, outcome", [
    (+STEP, None, WRONG), (-STEP, None, SPACER),
    (None, -STEP, WRONG), (None, +STEP, FLAGGED),
])
def test_capture_wrong_word_level(vdd, pair, right, risen, fallen, outcome):
    """At capture a pair swaps its rails, each just past VDD/2 or fully, while ERR is high."""
    levels = {**wrong_word(vdd, pair, right, risen, fallen), "err": vdd}
    assert classify(vdd, [lone(CAPTURE, **levels)], right) == outcome


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("offset, outcome", [(+STEP, FLAGGED), (-STEP, UNFLAGGED)])
def test_capture_err_level(vdd, offset, outcome):
    assert classify(vdd, [lone(CAPTURE, x_f=vdd, err=vdd / 2 + offset)]) == outcome


@pytest.mark.parametrize("illegal_from, err_from, err_until, outcome", [
    (CAPTURE - 1, CAPTURE - 1, END, FLAGGED), (CAPTURE + 1, CAPTURE - 1, END, MASKED),
    (CAPTURE - 1, CAPTURE + 1, END, UNFLAGGED), (CAPTURE - 1, CAPTURE - 100, CAPTURE - 1, UNFLAGGED),
])
def test_capture_time(illegal_from, err_from, err_until, outcome):
    """X_F rises to VDD from illegal_from on and ERR is high from err_from to err_until; only their levels at the
    capture count."""
    vdd = 1.2
    changes = [(illegal_from, END, {"x_f": vdd}), (err_from, err_until, {"err": vdd})]
    assert classify(vdd, changes) == outcome


@pytest.mark.parametrize("x, y, err, outcome", [
    ("spacer", "illegal", 1.2, FLAGGED), ("illegal", "spacer", 1.2, FLAGGED),
    ("spacer", "illegal", 0.0, UNFLAGGED), ("illegal", "spacer", 0.0, UNFLAGGED),
    ("wrong", "illegal", 0.0, WRONG), ("illegal", "wrong", 0.0, WRONG),
])
def test_worst_pair(x, y, err, outcome):
    """The worse code of the two pairs at capture decides, in either order."""
    codes = {"spacer": (0.0, 0.0), "illegal": (1.2, 1.2), "wrong": (0.0, 1.2)}
    levels = {"x_t": codes[x][0], "x_f": codes[x][1], "y_t": codes[y][0], "y_f": codes[y][1], "err": err}
    assert classify(1.2, [lone(CAPTURE, **levels)]) == outcome


def test_logic_run_ending_before_capture_fails():
    reading = cycle(right_word(1.2))
    kept = reading.time < 4.3e-9
    short = replace(reading, time=reading.time[kept], rails={name: wave[kept] for name, wave in reading.rails.items()})
    with pytest.raises(UpsetError, match="before 4.400 ns"):
        upsets.classify_logic(short, PAIRS, [1, 1], 1.2)


# Checker

def test_unstruck_checker_is_masked():
    for vdd in (1.2, 1.08):
        assert classify_checker(vdd) == MASKED


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("offset, outcome", [(+STEP, ALARM), (-STEP, MASKED)])
def test_checker_err_level(vdd, offset, outcome):
    assert classify_checker(vdd, [lone(3000, err=vdd / 2 + offset)]) == outcome


@pytest.mark.parametrize("time, outcome", [
    (RISE + 199, MASKED), (RISE + 201, ALARM), (CAPTURE - 1, ALARM), (CAPTURE + 1, MASKED),
])
def test_checker_err_time(time, outcome):
    """ERR pulses high once; the strike is at 1.8 ns."""
    assert classify_checker(1.08, [lone(time, err=1.08)]) == outcome


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("offset, outcome", [(-STEP, LOST), (+STEP, MASKED)])
def test_checker_done_level_after_settling(vdd, offset, outcome):
    assert classify_checker(vdd, [lone(3500, done=vdd / 2 + offset)]) == outcome


@pytest.mark.parametrize("time, outcome", [
    (LATE_ARRIVAL + 499, MASKED), (LATE_ARRIVAL + 501, LOST), (CAPTURE - 1, LOST), (CAPTURE + 1, MASKED),
])
def test_checker_done_time_after_settling(time, outcome):
    """DONE dips to 0 once; it may be low for SETTLE after the inputs arrive at 2.8 ns."""
    assert upsets.SETTLE == 0.5
    assert classify_checker(1.2, [lone(time, done=0.0)]) == outcome


# Cases and their outcomes

@pytest.mark.parametrize("outcomes", [[SPACER, MASKED], [MASKED, SPACER]])
def test_first(outcomes):
    assert struck(dict(zip([FIRST, 3.0], outcomes))).first == outcomes[0]


@pytest.mark.parametrize("charges", [(5.0, 3.0), (3.0, 5.0)])
def test_record_keeps_the_greatest_masked(charges):
    case = struck({charge: MASKED for charge in charges})
    assert (case.low, case.high) == (5.0, math.inf)


@pytest.mark.parametrize("charges", [(5.0, 3.0), (3.0, 5.0)])
@pytest.mark.parametrize("outcome", [SPACER, FLAGGED, WRONG])
def test_record_keeps_the_least_upset(charges, outcome):
    case = struck({charge: outcome for charge in charges})
    assert (case.low, case.high) == (0.0, 3.0)


# Search

def search(outcome_of, window=HOLD, searched=upsets.SEARCHED):
    """Strike a case at FIRST, then step as study() does, for as long as next_charge gives a charge."""
    case = Case("dr_and2", WORD, "dyn_t", window, True, window in searched)
    charge = FIRST
    for _ in range(STEPS + 2):
        case.record(charge, outcome_of(charge))
        charge = upsets.next_charge(case)
        if charge is None:
            break
    print(f"searched {len(case.outcomes)} charges, bracket {case.low:.4g} to {case.high:.4g} fC")
    return case


def bands(*limits):
    """An outcome of charge: limits is outcome, charge, outcome, charge, ..., outcome, rising."""
    def outcome_of(charge):
        for index in range(1, len(limits), 2):
            if charge < limits[index]:
                return limits[index - 1]
        return limits[-1]
    return outcome_of


def ratio(case):
    return case.high / max(case.low, LEAST)


def test_search_lands_on_the_lower_change():
    """Masked below 2 fC, illegal from 2 to 20 fC, masked from 20 to 100 fC and illegal above. The first step at
    4.47 fC is illegal, so the search closes on the change at 2 fC: masked at 1.947 fC and illegal at 2.067 fC. The
    masked band from 20 to 100 fC is never struck."""
    case = search(bands(MASKED, 2.0, FLAGGED, 20.0, MASKED, 100.0, FLAGGED))
    assert case.low == pytest.approx(1.9474, abs=1e-4) and case.outcomes[case.low] == MASKED
    assert case.high == pytest.approx(2.0666, abs=1e-4) and case.outcomes[case.high] == FLAGGED
    assert not [charge for charge in case.outcomes if 20 <= charge < 100]


def test_search_need_not_find_the_least_upset():
    """Masked below 0.5 fC, illegal from 0.5 to 1 fC, masked from 1 to 100 fC and illegal above. The first step at
    4.47 fC is masked, so the search closes on the change at 100 fC (masked at 98.08, illegal at 104.08 fC) and
    reports a critical charge about 200 times the least upset charge of 0.5 fC, which it never strikes."""
    case = search(bands(MASKED, 0.5, FLAGGED, 1.0, MASKED, 100.0, FLAGGED))
    assert case.low == pytest.approx(98.075, abs=1e-3) and case.outcomes[case.low] == MASKED
    assert case.high == pytest.approx(104.075, abs=1e-3) and case.outcomes[case.high] == FLAGGED
    assert not [charge for charge in case.outcomes if 0.5 <= charge < 1]


def test_search_sees_a_wide_wrong_band():
    """Masked below 2 fC, wrong from 2 to 20 fC and illegal above: the search closes on 2 fC with the wrong word at
    2.067 fC, the least charge that misses() gives."""
    case = search(bands(MASKED, 2.0, WRONG, 20.0, FLAGGED))
    assert case.outcomes[case.low] == MASKED and case.outcomes[case.high] == WRONG
    assert WRONG in case.outcomes.values()
    assert [(kind, round(charge, 3)) for _, kind, charge in upsets.misses([case])] == [(WRONG, 2.067)]


def test_search_misses_a_narrow_wrong_band():
    """Masked below 2 fC, wrong from 2 to 2.05 fC and illegal above: no struck charge falls in the wrong band, so the
    search reports masked at 1.947 fC and illegal at 2.067 fC, and the wrong word is never seen."""
    case = search(bands(MASKED, 2.0, WRONG, 2.05, FLAGGED))
    assert case.outcomes[case.low] == MASKED and case.outcomes[case.high] == FLAGGED
    assert WRONG not in case.outcomes.values()
    assert set(case.outcomes.values()) == {MASKED, FLAGGED}
    assert upsets.misses([case]) == []


@pytest.mark.parametrize("outcome_of", [
    bands(WRONG), bands(MASKED, 0.2, FLAGGED), bands(MASKED, 7.0, SPACER), bands(MASKED, 150.0, UNFLAGGED),
    bands(MASKED, 2.0, FLAGGED, 20.0, MASKED, 100.0, FLAGGED),
])
def test_search_steps_and_bracket(outcome_of):
    """The search makes STEPS steps after FIRST and halves the bracket's log each time, from 0.1 to 200 fC."""
    case = search(outcome_of)
    assert len(case.outcomes) == STEPS + 1
    assert ratio(case) == pytest.approx(2000 ** (1 / 128), rel=1e-9)
    assert case.outcomes[case.high] != MASKED
    assert case.low == 0.0 or case.outcomes[case.low] == MASKED


def test_always_upset_search_ends_near_the_least_charge():
    case = search(bands(WRONG))
    assert case.low == 0.0
    assert case.high == pytest.approx(LEAST * 2000 ** (1 / 128))


def test_case_masked_at_first_is_never_searched():
    case = search(bands(MASKED, 300.0, WRONG))
    assert case.outcomes == {FIRST: MASKED}
    assert (case.low, case.high) == (FIRST, math.inf)
    assert upsets.next_charge(case) is None


@pytest.mark.parametrize("window, searched, count", [
    (HOLD, upsets.SEARCHED, STEPS + 1), (HOLD, upsets.SEARCHED_ELSEWHERE, STEPS + 1),
    (Window("precharge", 0.0), upsets.SEARCHED, STEPS + 1), (Window("precharge", 0.0), upsets.SEARCHED_ELSEWHERE, 1),
    (Window("spacer", 0.2), upsets.SEARCHED, STEPS + 1), (Window("spacer", 0.2), upsets.SEARCHED_ELSEWHERE, 1),
    (Window("precharge", -0.3), upsets.SEARCHED, 1), (Window("spacer", 0.6), upsets.SEARCHED, 1),
])
def test_searched_windows(window, searched, count):
    """The typical corner searches the hold window, precharge at 0 ns and spacer at +0.2 ns, the others the hold
    window alone; every other case is struck at FIRST only."""
    assert len(search(bands(WRONG), window, searched).outcomes) == count


# Least critical charge

@pytest.mark.parametrize("order", [0, 1])
def test_least_takes_the_least_masked(order):
    """The case masked up to 3 fC wins over the one masked up to 3.5 fC, though its least upset is greater."""
    cases = [masked_at(3.0, node="dyn_t", high=4.0), masked_at(3.5, node="foot", high=3.6)]
    assert upsets.least(cases[::-1] if order else cases).node == "dyn_t"


@pytest.mark.parametrize("order", [0, 1])
def test_least_breaks_ties_on_the_least_upset(order):
    cases = [masked_at(3.0, node="dyn_t", high=3.3), masked_at(3.0, node="foot", high=3.2)]
    assert upsets.least(cases[::-1] if order else cases).high == 3.2


def test_least_counts_a_case_masked_at_first_with_that_charge():
    cases = [struck({FIRST: MASKED}, node="foot"), masked_at(150.0, node="dyn_t")]
    assert upsets.least(cases).node == "dyn_t"
    assert upsets.least(cases[:1]).low == FIRST


def test_least_skips_unsearched_and_unstruck_cases():
    cases = [masked_at(5.0), masked_at(1.0, window=Window("precharge", -0.1)),
             masked_at(1.0, window=Window("spacer", 0.2), searched=False), struck({4.0: MASKED, 4.2: WRONG})]
    assert upsets.least(cases).low == 5.0
    with pytest.raises(UpsetError, match="no case of a searched window"):
        upsets.least(cases[1:])


# Misses and figures

@pytest.mark.parametrize("charges", [(200.0, 10.0), (10.0, 200.0)])
def test_misses_give_the_least_charge(charges):
    case = struck({charges[0]: WRONG, 5.0: MASKED, charges[1]: WRONG, 20.0: UNFLAGGED})
    assert [(kind, charge) for _, kind, charge in upsets.misses([case])] == [(WRONG, 10.0), (UNFLAGGED, 20.0)]


@pytest.mark.parametrize("cell, outcomes, kinds", [
    ("dr_and2", [MASKED, SPACER, FLAGGED], []),
    ("dr_xor2", [UNFLAGGED, WRONG], [WRONG, UNFLAGGED]),
    ("dr_chk2", [MASKED, LOST, ALARM], [ALARM, LOST]),
])
def test_misses_kinds(cell, outcomes, kinds):
    case = struck(dict(zip([FIRST, 10.0, 5.0], outcomes)), cell)
    assert [kind for _, kind, _ in upsets.misses([case])] == kinds


def every_cell(lows):
    """One searched case of each studied cell, masked at its low {cell: fC}."""
    return [masked_at(lows.get(cell, 50.0), cell) for cell in upsets.STUDIED]


@pytest.mark.parametrize("and2, xor2", [(3.0, 5.0), (5.0, 3.0)])
def test_figures_least_over_the_logic_cells(and2, xor2):
    values = upsets.figures(every_cell({"dr_and2": and2, "dr_xor2": xor2, "dr_chk2": 1.0}))
    assert values["least_qcrit_fc"] == 3.0
    assert values["least_upset_fc"] == pytest.approx(3.0 * 1.06)
    assert (values["dr_and2_least_qcrit_fc"], values["dr_xor2_least_qcrit_fc"]) == (and2, xor2)
    assert values["dr_chk2_least_qcrit_fc"] == 1.0


@pytest.mark.parametrize("order", [0, 1])
def test_figures_least_of_each_cell(order):
    pair = [masked_at(3.0, node="dyn_t"), masked_at(5.0, node="foot")]
    cases = every_cell({"dr_and2": 9.0}) + (pair[::-1] if order else pair)
    assert upsets.figures(cases)["dr_and2_least_qcrit_fc"] == 3.0


def test_figure_counts():
    cases = every_cell({}) + [
        struck({FIRST: WRONG}, "dr_and2"),
        struck({FIRST: WRONG, 4.0: UNFLAGGED}, "dr_xor2", window=Window("spacer", 0.2)),
        struck({FIRST: UNFLAGGED}, "dr_ao21", window=Window("precharge", -1.0)),
        struck({FIRST: ALARM, 4.0: LOST}, "dr_chk2"),
        struck({FIRST: LOST}, "dr_chk2"),
    ]
    values = upsets.figures(cases)
    assert values["dr_and2_hold_wrong"] == 1 and values["dr_xor2_hold_wrong"] == 0
    assert values["unflagged_illegal"] == 2
    assert values["spacer_window_wrong"] == 1
    assert (values["false_alarms"], values["lost_completions"]) == (1, 2)
    assert (values["hold_misses"], values["precharge_misses"], values["spacer_misses"]) == (4, 1, 2)
    assert values["cases"] == 9


# Wave files

ONE_STRIKE = [Strike("dyn_t", HOLD, FIRST, True)]


def capture_of(cycle):
    return (upsets.rise_of(cycle) + upsets.CAPTURE) * 1e-9


def write_waves(path, last):
    """A wave file on a 100 ps grid up to last in s: the spacer, then the right word from just after PC's rise."""
    rise = upsets.rise_of(0) * 1e-9
    rows = []
    for time in [*np.arange(0, last, 100e-12), last]:
        high = 1.2 if time > rise + 100e-12 else 0.0
        rows.append(" ".join(f"{value:.8e}" for value in (time, high, 0.0, high, 0.0, high, 0.0)))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_good_wave_file(tmp_path):
    print("reading a wave file that ends 50 ps after the capture")
    [reading] = upsets.read_run(write_waves(tmp_path / "waves.txt", capture_of(0) + 50e-12), RAILS, ONE_STRIKE)
    rise = upsets.rise_of(0)
    assert (reading.rise, reading.strike, reading.arrival) == pytest.approx((rise * 1e-9, (rise + 0.8) * 1e-9,
                                                                              rise * 1e-9))
    assert reading.capture == pytest.approx(capture_of(0))
    assert upsets.classify_logic(reading, PAIRS, [1, 1], 1.2) == MASKED


@pytest.mark.parametrize("name, message", [
    ("seu_waves_nofile.txt", "ngspice wrote no data"),
    ("seu_waves_truncated.txt", "ends at 4.200 ns, before the last capture at {capture:.3f} ns"),
    ("seu_waves_cut.txt", "318 numbers do not make rows of 7"),
    ("seu_waves_word.txt", "a word that is no number"),
    ("seu_waves_wide.txt", "323 numbers do not make rows of 7"),
    ("seu_waves_shifted.txt", "time runs backwards"),
])
def test_bad_wave_file(name, message):
    """Missing, ending before capture, cut inside a row, holding a word, one row too wide, and one row short with
    the next too wide."""
    print(f"reading {name}")
    with pytest.raises(UpsetError, match=message.format(capture=capture_of(0) * 1e9)):
        upsets.read_run(CASES / name, RAILS, ONE_STRIKE)


@pytest.mark.parametrize("offset, works", [(1e-12, True), (-1e-12, False)])
def test_wave_file_end_at_capture(tmp_path, offset, works):
    """The run ends with a sample just after or just before the capture."""
    path = write_waves(tmp_path / "waves.txt", capture_of(0) + offset)
    if works:
        assert len(upsets.read_run(path, RAILS, ONE_STRIKE)) == 1
    else:
        with pytest.raises(UpsetError, match="before the last capture"):
            upsets.read_run(path, RAILS, ONE_STRIKE)


def test_wave_file_of_the_wrong_width(tmp_path):
    with pytest.raises(UpsetError):
        upsets.read_run(write_waves(tmp_path / "waves.txt", capture_of(0) + 50e-12), ["done", "err"], ONE_STRIKE)


def test_wave_file_ending_before_the_second_capture(tmp_path):
    path = write_waves(tmp_path / "waves.txt", capture_of(0) + 50e-12)
    with pytest.raises(UpsetError, match=f"before the last capture at {capture_of(1) * 1e9:.3f} ns"):
        upsets.read_run(path, RAILS, ONE_STRIKE * 2)


# Netlists

def netlist(name):
    return (CASES / name).read_text()


def test_subcircuit_joins_continuation_lines():
    body, ports = upsets.subcircuit(netlist("seu_netlist_good.spice"), "dr_and2")
    assert ports == list(cells.load("dr_and2").PORTS)
    assert "X4 X_T dyn_t VSS VSS sg13_lv_nmos w=0.4u  l=0.13u" in body
    assert not [line for line in body if line.lower().startswith((".subckt", ".ends")) or "other" in line]


@pytest.mark.parametrize("name, cell, message", [
    ("seu_netlist_good.spice", "dr_ao21", "holds 0 subcircuits"),
    ("seu_netlist_twice.spice", "dr_and2", "holds 2 subcircuits"),
    ("seu_netlist_unended.spice", "dr_and2", "has no .ends"),
    ("seu_netlist_short_device.spice", "dr_and2", "'X1 dyn_t A_T foot VSS' is too short"),
    ("seu_netlist_resistor.spice", "dr_and2", "X1 is a rppd, neither nmos nor pmos"),
    ("seu_netlist_passive.spice", "dr_and2", "holds no transistor"),
    ("seu_netlist_ports.spice", "dr_and2", "ports PC A_T A_F B_T B_F Y_T Y_F VDD VSS are not the cell's"),
])
def test_bad_netlist(name, cell, message):
    with pytest.raises(UpsetError, match=re.escape(message)):
        upsets.struck_nodes(netlist(name), cell)


def test_netlist_unended_before_the_next_subcircuit():
    with pytest.raises(UpsetError):
        upsets.struck_nodes(netlist("seu_netlist_unended_next.spice"), "dr_and2")


def test_struck_nodes():
    """Every port and inner node touches a diffusion; the supplies and inputs are left out."""
    found = upsets.struck_nodes(netlist("seu_netlist_good.spice"), "dr_and2")
    assert found == {"X_F": {"n"}, "X_T": {"n", "p"}, "dyn_t": {"n", "p"}, "foot": {"n"}, "mid_t": {"n"}}
    model = cells.load("dr_and2")
    inputs = {pin for pin, direction in model.DIRECTIONS.items() if direction == "input"}
    assert inputs == {"PC", "A_T", "A_F", "B_T", "B_F"}
    assert not set(found) & (inputs | {"VDD", "VSS"})


def test_struck_nodes_ignore_case():
    found = upsets.struck_nodes(netlist("seu_netlist_lowercase.spice"), "dr_and2")
    assert not {node.upper() for node in found} & {"VDD", "VSS", "PC", "A_T", "A_F", "B_T", "B_F"}


# Words, levels and strikes

def test_words_are_valid():
    model = cells.load("dr_and2")
    found = upsets.words("dr_and2")
    assert len(found) == 4
    for word in found:
        levels = dict(word)
        assert all(levels[true] != levels[false] for true, false in model.PAIRS)


@pytest.mark.parametrize("word, levels", [(WORD, {"X_T": 1, "X_F": 0}),
                                          ((("A_F", 1), ("A_T", 0), ("B_F", 0), ("B_T", 1)), {"X_T": 0, "X_F": 1})])
def test_expected(word, levels):
    assert upsets.expected("dr_and2", word) == levels


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("offset, kinds, down", [
    (+STEP, {"n", "p"}, True), (-STEP, {"n", "p"}, False),
    (+STEP, {"n"}, True), (-STEP, {"n"}, True),
    (+STEP, {"p"}, False), (-STEP, {"p"}, False),
])
def test_polarity(vdd, offset, kinds, down):
    """Away from the level where the node has that diffusion, else in the sense of its one diffusion."""
    assert upsets.polarity(vdd / 2 + offset, kinds, vdd) is down


def test_polarity_without_a_diffusion_fails():
    with pytest.raises(UpsetError, match="without a diffusion"):
        upsets.polarity(0.0, set(), 1.2)


@pytest.mark.parametrize("down, ends", [(True, "x0.dyn_t 0"), (False, "0 x0.dyn_t")])
def test_strike_line_moves_the_charge(down, ends):
    line = upsets.strike_line("Istrike0", "x0.dyn_t", 12.5, down, 2.4e-9)
    match = re.fullmatch(r"Istrike0 (\S+ \S+) EXP\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)", line)
    assert match and match[1] == ends
    amplitude, start, rise, again, fall = (float(value) for value in match.groups()[1:])
    assert (start, again, rise, fall) == (2.4e-9, 2.4e-9, upsets.RISE, upsets.FALL)
    assert amplitude * (fall - rise) == pytest.approx(12.5e-15, rel=1e-5)


def test_deck_strikes_each_cycle():
    setup = upsets.Setup(1.08, "header.spice", {cell: f"{cell}.spice" for cell in upsets.STUDIED},
                         {cell: (2e-15, 2e-15) for cell in upsets.LOGIC}, 3e-15)
    strikes = [Strike("dyn_t", HOLD, FIRST, True), Strike("X_T", Window("precharge", -0.3), 4.0, False)]
    text, saved = upsets.deck(setup, "dr_and2", WORD, strikes)
    lines = [line for line in text.splitlines() if line.startswith("Istrike")]
    assert lines == [upsets.strike_line("Istrike0", "x0.dyn_t", FIRST, True, (upsets.rise_of(0) + 0.8) * 1e-9),
                     upsets.strike_line("Istrike1", "x_t", 4.0, False, (upsets.rise_of(1) - 0.3) * 1e-9)]
    assert saved == RAILS
    end = float(re.search(r"^tran 1p (\S+)", text, re.MULTILINE)[1])
    assert end > (upsets.rise_of(1) + upsets.CAPTURE) * 1e-9


# Bench: capacitances

@pytest.mark.parametrize("pin, farads", [("A_T", 2.1e-15), ("B_T", 1e-18), ("B_F", 0.999e-12)])
def test_capacitance(pin, farads):
    assert bench.capacitance(CASES / "seu_capacitance.lib", "dr_and2", pin) == pytest.approx(farads)


@pytest.mark.parametrize("name, pin, message", [
    ("seu_capacitance.lib", "A_F", "capacitance of 0.0 pF"),
    ("seu_capacitance.lib", "PC", "capacitance of 1.0 pF"),
    ("seu_capacitance.lib", "X_T", "capacitance of -0.002 pF"),
    ("seu_capacitance.lib", "X_F", "'lots' is no number"),
    ("seu_capacitance.lib", "Y", "0 groups pin"),
    ("seu_capacitance_femtofarad.lib", "A_T", "not 1 pF"),
    ("seu_capacitance_unstated.lib", "A_T", "not 1 pF"),
    ("seu_capacitance_nofile.lib", "A_T", "No such file"),
])
def test_bad_capacitance(name, pin, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.capacitance(CASES / name, "dr_and2", pin)


# Bench: the supplied netlist

def test_same_cell(tmp_path):
    built = tmp_path / "dr_and2.spice"
    shutil.copy(CASES / "seu_netlist_good.spice", built)
    bench.same_cell(CASES / "seu_netlist_good.spice", built, "dr_and2")


@pytest.mark.parametrize("old, new", [("w=1.24u", "w=1.2u"), ("Cw0 dyn_t VSS 1e-16\n", ""),
                                      ("X8 PC VDD X_F", "X8 PC VDD X_T")])
def test_different_cell(tmp_path, old, new):
    built = tmp_path / "dr_and2.spice"
    built.write_text(netlist("seu_netlist_good.spice").replace(old, new))
    with pytest.raises(bench.BenchError, match="differs from the dr_and2 that signoff supplies"):
        bench.same_cell(CASES / "seu_netlist_good.spice", built, "dr_and2")


@pytest.mark.parametrize("supplied, built, message", [
    ("seu_netlist_good.spice", "seu_netlist_nofile.spice", "No such file"),
    ("seu_netlist_good.spice", "seu_netlist_twice.spice", "holds 2 subcircuits"),
    ("seu_netlist_unended.spice", "seu_netlist_good.spice", "has no .ends"),
])
def test_same_cell_unreadable(supplied, built, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.same_cell(CASES / supplied, CASES / built, "dr_and2")


# Bench: set-up of a corner

@pytest.mark.parametrize("corner, vdd, searched", [
    ("typ_1p20V_25C", 1.2, upsets.SEARCHED), ("slow_1p08V_125C", 1.08, upsets.SEARCHED_ELSEWHERE),
])
def test_make_setup(corner, vdd, searched):
    netlist = EXTRACTED / "dr_and2.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    print(f"setting up the study at {corner}")
    setup = bench.make_setup(corner, vdd, "header.spice", netlist, EXTRACTED)
    assert setup.searched == searched
    assert set(setup.inputs) == set(upsets.LOGIC)
    assert all(0 < farads < 1e-13 for pair in setup.inputs.values() for farads in pair)
    assert 0 < setup.checker_load < 1e-13


def test_extract(tmp_path):
    """The bench's own extraction gives the netlist that make extract gives from the same GDS."""
    folder = bench.extract(tmp_path, ("dr_chk2",))
    assert (folder / "dr_chk2.spice").read_text() == (EXTRACTED / "dr_chk2.spice").read_text()


@pytest.mark.parametrize("names, config, message", [
    (("nocell",), bench.CONFIG, "exited with 1: .*nocell is not in library.cells"),
    (("dr_chk2",), CASES / "seu_config_nofile.toml", "exited with 2: .*No such file"),
])
def test_extract_fails(tmp_path, names, config, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.extract(tmp_path, names, config)


# Bench: document

CORNERS = [corner.name for corner in corners.load(ROOT / corners.LIMITS)]


def every_corner():
    return [bench.load_cases(CASES / name) for name in ("seu_cases_slow.json", "seu_cases_good.json")]


def record(cell="dr_and2", node="dyn_t", window="hold", time=0.8, outcomes=None, word="A_T B_T", searched=True):
    """A record as cases.json holds it, with the charge range that its outcomes give."""
    outcomes = outcomes or {FIRST: FLAGGED, 1.9: MASKED, 2.0: FLAGGED}
    masked = [charge for charge, outcome in outcomes.items() if outcome == MASKED]
    upset = [charge for charge, outcome in outcomes.items() if outcome != MASKED]
    return {"cell": cell, "word": word, "node": node, "window": window, "time_ns": time, "down": True,
            "searched": searched, "charges_fc": list(outcomes), "outcomes": list(outcomes.values()),
            "low_fc": max(masked, default=0.0), "high_fc": min(upset, default=None)}


def read_back(**fields):
    return bench.case_of(record(**fields))


@pytest.mark.parametrize("outcomes, searched, low, high", [
    ({FIRST: MASKED}, True, FIRST, None), ({FIRST: WRONG}, False, 0.0, FIRST),
])
def test_record(outcomes, searched, low, high):
    found = bench.record(struck(outcomes, window=Window("precharge", 0.0), searched=searched))
    assert found["searched"] is searched
    assert (found["window"], found["time_ns"], found["word"]) == ("precharge", 0.0, "A_T B_T")
    assert (found["charges_fc"], found["outcomes"]) == (list(outcomes), list(outcomes.values()))
    assert (found["low_fc"], found["high_fc"]) == (low, high)


def test_load_cases():
    corner, figures, nodes, cases = bench.load_cases(CASES / "seu_cases_good.json")
    assert corner == "typ_1p20V_25C" and figures["cases"] == len(cases) == 4
    assert nodes["dr_and2"] == ["dyn_t", "foot", "mid_t"]


@pytest.mark.parametrize("name, message", [
    ("seu_cases_nofile.json", "No such file"),
    ("seu_cases_garbled.json", "no study's cases"),
    ("seu_cases_unkeyed.json", "no study's cases"),
    ("seu_cases_empty.json", "no case or no node"),
    ("seu_cases_nodeless.json", "no case or no node"),
])
def test_bad_cases(name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.load_cases(CASES / name)


@pytest.mark.parametrize("run", [None, ""])
def test_document_needs_a_run(run):
    with pytest.raises(bench.BenchError, match="name the run"):
        bench.document(every_corner(), run)


@pytest.mark.parametrize("names", [[], ["typ_1p20V_25C"], ["typ_1p20V_25C", "slow_1p08V_125C", "typ_1p20V_25C"],
                                   ["typ_1p20V_25C", "nocorner"]])
def test_document_needs_each_corner_once(names):
    _, figures, nodes, cases = bench.load_cases(CASES / "seu_cases_good.json")
    with pytest.raises(bench.BenchError, match="not of each corner once"):
        bench.document([(name, figures, nodes, cases) for name in names], "the test run")


def test_document():
    """The slow corner comes first in the file list and last in the tables, as the limits order them."""
    print("writing the document of seu_cases_slow.json and seu_cases_good.json")
    assert CORNERS == ["typ_1p20V_25C", "slow_1p08V_125C"]
    text = bench.document(every_corner(), "the test run")
    assert "The figures below come from the test run." in text
    assert "   * - Figure\n     - typ_1p20V_25C\n     - slow_1p08V_125C\n" in text
    assert ("     - 1.95 to 2.07 (down, hold +0.8 ns, word A_T B_T)\n"
            "     - 1.73 to 1.83 (down, hold +0.8 ns, word A_T B_T)\n") in text
    assert "     - above 200 (up, hold +0.8 ns, word A_F B_F)" in text
    assert "     - 4.47 to 200 (down, hold +0.8 ns, word A_T B_F)" in text
    assert "   * - dr_and2\n     - mid_t\n     - not struck in a searched window" in text
    assert '"typ_1p20V_25C", "dr_and2", "dyn_t", "precharge -0.3 ns", "wrong", "1", "200"' in text
    assert '"slow_1p08V_125C", "dr_chk2", "done_b", "hold +0.8 ns", "false alarm", "1", "200"' in text


@pytest.mark.parametrize("order", [0, 1])
def test_document_gives_the_least_miss(order):
    """Two words give the same miss at 30 and 12 fC at the typical corner."""
    pair = [read_back(outcomes={FIRST: WRONG, 30.0: WRONG}, word="A_T B_T"),
            read_back(outcomes={FIRST: WRONG, 12.0: WRONG}, word="A_F B_T")]
    nodes = {"dr_and2": ["dyn_t"]}
    runs = [("typ_1p20V_25C", {"cases": 2}, nodes, pair[::-1] if order else pair),
            ("slow_1p08V_125C", {"cases": 1}, nodes, [read_back()])]
    text = bench.document(runs, "the test run")
    assert '   "typ_1p20V_25C", "dr_and2", "dyn_t", "hold +0.8 ns", "wrong", "2", "12"\n' in text


@pytest.mark.parametrize("fields, text", [
    ({"outcomes": {FIRST: MASKED}}, "above 200"),
    ({"outcomes": {FIRST: MASKED}, "searched": False}, "above 200"),
    ({"window": "precharge", "time": -0.1, "outcomes": {FIRST: WRONG}, "searched": False}, "200 or less"),
    ({"window": "spacer", "time": 0.2, "outcomes": {FIRST: WRONG}, "searched": False}, "200 or less"),
    ({"window": "precharge", "time": 0.0}, "1.9 to 2"),
    ({"window": "spacer", "time": 0.2, "outcomes": {FIRST: WRONG, 0.106: WRONG}}, "0 to 0.106"),
])
def test_charge_range(fields, text):
    assert bench.charge_range(read_back(**fields)) == text


@pytest.mark.parametrize("order", [0, 1])
def test_least_per_node(order):
    cases = [read_back(outcomes={FIRST: FLAGGED, 3.0: MASKED, 3.2: FLAGGED}, word="A_T B_T"),
             read_back(outcomes={FIRST: FLAGGED, 3.05: MASKED, 3.08: FLAGGED}, word="A_F B_T"),
             read_back(outcomes={FIRST: FLAGGED, 3.0: MASKED, 3.1: FLAGGED}, word="A_T B_F"),
             read_back(node="foot", outcomes={FIRST: MASKED}),
             read_back(outcomes={FIRST: WRONG, 0.5: MASKED}, window="precharge", time=-0.3, searched=False),
             read_back(node="mid_t", outcomes={FIRST: WRONG, 0.5: MASKED}, window="spacer", time=0.2,
                       searched=False)]
    found = bench.least_per_node(cases[::-1] if order else cases)
    assert set(found) == {("dr_and2", "dyn_t"), ("dr_and2", "foot")}
    assert upsets.word_text(found[("dr_and2", "dyn_t")].word) == "A_T B_F"
    assert found[("dr_and2", "foot")].low == 200.0


@pytest.mark.parametrize("order", [0, 1])
def test_least_per_node_counts_a_missing_upset_as_infinite(order):
    pair = [read_back(outcomes={FIRST: MASKED, 3.0: MASKED}, word="A_T B_T"),
            read_back(outcomes={FIRST: FLAGGED, 3.0: MASKED, 90.0: FLAGGED}, word="A_F B_T")]
    found = bench.least_per_node(pair[::-1] if order else pair)
    assert upsets.word_text(found[("dr_and2", "dyn_t")].word) == "A_F B_T"


@pytest.mark.parametrize("fields, message", [
    ({"word": "A_T C_T"}, "names rails that dr_and2 does not have"),
    ({"low_fc": 1.0}, "does not follow from the outcomes"),
    ({"high_fc": None}, "does not follow from the outcomes"),
    ({"outcomes": [FLAGGED]}, "3 charges and 1 outcomes"),
])
def test_garbled_record_fails(fields, message):
    with pytest.raises(ValueError, match=message):
        bench.case_of({**record(), **fields})
