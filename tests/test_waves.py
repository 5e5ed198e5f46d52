# Waveform measurement tests

import numpy as np
import pytest

from esdualrail import waves

VDD = 1.2
END = 10e-9
TIME = np.linspace(0.0, END, 10001)
NS = 1e-9
PS = 1e-12


def ramp(start, length, low, high):
    """Volts that hold low, run straight to high over length and hold there."""
    return np.interp(TIME, [start, start + length], [low, high])


def pulse(start, top, stop, volts):
    """Volts that rise from 0 at start to volts, hold until stop and return to 0 at once."""
    return np.interp(TIME, [start, top, stop, stop + PS], [0.0, volts, volts, 0.0])


# Edges

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("share, settles", [(0.09, True), (0.11, False)])
def test_edge_must_end_near_its_rail(rising, share, settles):
    print(f"edge: {'rise' if rising else 'fall'} ending {share:.0%} from its rail")
    if rising:
        volts = ramp(2 * NS, 1 * NS, 0.0, (1 - share) * VDD)
    else:
        volts = ramp(2 * NS, 1 * NS, VDD, share * VDD)
    if settles:
        waves.edge(TIME, volts, VDD, rising, 0.0, END)
    else:
        with pytest.raises(waves.MeasureError, match="10 percent"):
            waves.edge(TIME, volts, VDD, rising, 0.0, END)


@pytest.mark.parametrize("rising", [True, False])
def test_slew_of_a_straight_ramp_is_six_tenths_of_it(rising):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    middle, slew = waves.edge(TIME, ramp(2 * NS, 1 * NS, low, high), VDD, rising, 0.0, END)
    assert middle == pytest.approx(2.5 * NS, abs=1e-15)
    assert slew == pytest.approx(0.6 * NS, abs=1e-15)


def test_edge_that_never_crosses_fails():
    with pytest.raises(waves.MeasureError, match="no rise"):
        waves.edge(TIME, np.full_like(TIME, VDD), VDD, True, 0.0, END)


@pytest.mark.parametrize("garble", ["nan", "empty"])
def test_garbled_wave_fails(garble):
    time, volts = TIME, ramp(2 * NS, 1 * NS, 0.0, VDD)
    if garble == "nan":
        volts[-1] = np.nan
    else:
        time, volts = np.array([]), np.array([])
    with pytest.raises(waves.MeasureError):
        waves.edge(time, volts, VDD, True, 0.0, END)


# Delays

def test_delay_between_two_ramps():
    stimulus = ramp(1 * NS, 0.2 * NS, 0.0, VDD)
    response = ramp(2 * NS, 0.5 * NS, VDD, 0.0)
    delay, slew = waves.delay(TIME, stimulus, response, VDD, True, False, 0.0, END)
    assert delay == pytest.approx(1.15 * NS, abs=1e-15)
    assert slew == pytest.approx(0.3 * NS, abs=1e-15)


def test_stimulus_that_crosses_twice_fails():
    stimulus = pulse(1 * NS, 1.1 * NS, 2 * NS, VDD) + pulse(4 * NS, 4.1 * NS, 5 * NS, VDD)
    response = ramp(6 * NS, 0.2 * NS, 0.0, VDD)
    with pytest.raises(waves.MeasureError, match="2 times"):
        waves.delay(TIME, stimulus, response, VDD, True, True, 0.0, END)


@pytest.mark.parametrize("stimulus", [np.zeros_like(TIME), ramp(1 * NS, 0.2 * NS, VDD, 0.0)],
                         ids=["flat", "wrong way"])
def test_stimulus_that_never_crosses_fails(stimulus):
    response = ramp(6 * NS, 0.2 * NS, 0.0, VDD)
    with pytest.raises(waves.MeasureError, match="0 times"):
        waves.delay(TIME, stimulus, response, VDD, True, True, 0.0, END)


@pytest.mark.parametrize("offset, follows", [(1 * PS, True), (-1 * PS, False)])
def test_response_must_follow_the_stimulus(offset, follows):
    stimulus = ramp(1 * NS, 0.2 * NS, 0.0, VDD)
    response = ramp(1 * NS + offset, 0.2 * NS, 0.0, VDD)
    if follows:
        delay, _ = waves.delay(TIME, stimulus, response, VDD, True, True, 0.0, END)
        assert delay == pytest.approx(offset, abs=1e-16)
    else:
        with pytest.raises(waves.MeasureError, match="before the stimulus"):
            waves.delay(TIME, stimulus, response, VDD, True, True, 0.0, END)


# Windows

@pytest.mark.parametrize("start, stop, inside", [
    (0.0, END, True),
    (-1 * PS, END, False),
    (0.0, END * (1 + 0.5e-9), True),
    (0.0, END * (1 + 2e-9), False),
    (5 * NS, 5 * NS, False),
    (20 * NS, 30 * NS, False),
])
def test_window_must_lie_inside_the_run(start, stop, inside):
    if inside:
        assert waves.window(TIME, start, stop).any()
    else:
        with pytest.raises(waves.MeasureError, match="outside the run"):
            waves.window(TIME, start, stop)


def test_delay_in_a_window_outside_the_run_fails():
    stimulus = ramp(1 * NS, 0.2 * NS, 0.0, VDD)
    response = ramp(2 * NS, 0.2 * NS, 0.0, VDD)
    with pytest.raises(waves.MeasureError, match="outside the run"):
        waves.delay(TIME, stimulus, response, VDD, True, True, 0.0, 2 * END)


# Quiet rails

@pytest.mark.parametrize("peak, low", [(0.5 * VDD - 1e-3, True), (0.5 * VDD + 1e-3, False)])
def test_stays_low_below_half_the_supply(peak, low):
    volts = pulse(4 * NS, 4.1 * NS, 4.5 * NS, peak)
    assert waves.stays_low(TIME, volts, VDD, 0.0, END) is low


def test_stays_low_sees_only_its_window():
    volts = pulse(4 * NS, 4.1 * NS, 4.5 * NS, VDD)
    assert waves.stays_low(TIME, volts, VDD, 5 * NS, END)


# Charge

def test_charge_of_a_pulse_less_the_standing_current():
    standing = 1e-3
    current = standing + np.interp(TIME, [3 * NS, 3.05 * NS, 3.1 * NS], [0.0, 2e-3, 0.0])
    assert waves.charge(TIME, current, 2 * NS, 6 * NS) == pytest.approx(0.5 * 2e-3 * 0.1 * NS, rel=1e-9)


@pytest.mark.parametrize("stop, points", [(5 * NS + 0.5 * PS, 1), (5 * NS + 1 * PS, 2)])
def test_charge_needs_two_points(stop, points):
    current = np.full_like(TIME, 1e-3)
    if points < 2:
        with pytest.raises(waves.MeasureError, match="fewer than two"):
            waves.charge(TIME, current, 5 * NS, stop)
    else:
        assert waves.charge(TIME, current, 5 * NS, stop) == pytest.approx(0.0, abs=1e-30)


# Slowest side state

def test_slowest_takes_the_longest_delay_in_either_order():
    fast, slow = ("fast", 100 * PS, 40 * PS), ("slow", 120 * PS, 30 * PS)
    assert waves.slowest([fast, slow]) == slow
    assert waves.slowest([slow, fast]) == slow


def test_slowest_of_equals_is_the_first():
    first, second = ("first", 100 * PS, 40 * PS), ("second", 100 * PS, 30 * PS)
    assert waves.slowest([first, second]) == first
    assert waves.slowest([second, first]) == second


def test_slowest_of_nothing_fails():
    with pytest.raises(waves.MeasureError, match="no side state"):
        waves.slowest([])
