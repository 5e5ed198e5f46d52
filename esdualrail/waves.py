# Waveform measurements

import numpy as np

# Kit thresholds, as shares of the supply
MIDDLE = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
SETTLED = 0.1


class MeasureError(Exception):
    pass


def window(time, start, stop):
    if len(time) < 2:
        raise MeasureError("the run holds fewer than two points")
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run (0 to {time[-1]:.4g} s)")
    return (time >= start) & (time <= stop)


def finite(*columns):
    for column in columns:
        if not np.isfinite(column).all():
            raise MeasureError("the wave holds nan or inf")


def crossings(time, volts, level, rising, start, stop):
    """Times at which volts passes level in the given direction inside the window."""
    inside = window(time, start, stop)
    at = np.flatnonzero(inside)
    t, v = time[at], volts[at]
    over = (v - level) if rising else (level - v)
    step = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return t[step] + (t[step + 1] - t[step]) * over[step] / (over[step] - over[step + 1])


def level_at(time, volts, when):
    finite(time, volts)
    if len(time) < 2 or not time[0] <= when <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"{when:.4g} s lies outside the run")
    return float(np.interp(when, time, volts))


def edge(time, volts, vdd, rising, start, stop):
    """(50 percent time, 20 to 80 percent slew) of an edge that ends settled within the window."""
    finite(time, volts)
    final = volts[window(time, start, stop)][-1]
    goal = vdd if rising else 0.0
    if abs(final - goal) > SETTLED * vdd:
        raise MeasureError(f"the {'rise' if rising else 'fall'} ends at {final:.3f} V, beyond 10 percent of the rail")
    middle = crossings(time, volts, MIDDLE * vdd, rising, start, stop)
    lower = crossings(time, volts, SLEW_LOWER * vdd, rising, start, stop)
    upper = crossings(time, volts, SLEW_UPPER * vdd, rising, start, stop)
    if not (len(middle) and len(lower) and len(upper)):
        raise MeasureError(f"no {'rise' if rising else 'fall'} through 20, 50 and 80 percent")

    # take the last crossings, where the edge settles
    first, second = (lower[-1], upper[-1]) if rising else (upper[-1], lower[-1])
    return float(middle[-1]), float(second - first)


def delay(time, stimulus, response, vdd, stimulus_rising, response_rising, start, stop):
    """(delay, output slew) from the stimulus's 50 percent crossing to the response's."""
    finite(time, stimulus, response)
    cause = crossings(time, stimulus, MIDDLE * vdd, stimulus_rising, start, stop)
    if len(cause) != 1:
        raise MeasureError(f"the stimulus crosses 50 percent {len(cause)} times in its window")
    at, slew = edge(time, response, vdd, response_rising, start, stop)
    if at < cause[0]:
        raise MeasureError("the response crosses 50 percent before the stimulus")
    return at - float(cause[0]), slew


def stays_low(time, volts, vdd, start, stop, share=MIDDLE):
    """Whether a rail that must not switch stays below half the supply."""
    finite(time, volts)
    return bool(volts[window(time, start, stop)].max() < share * vdd)


def charge(time, current, start, stop):
    """The charge that a source delivers in a window, less its standing current at the window's end."""
    finite(time, current)
    inside = window(time, start, stop)
    t, i = time[inside], current[inside]
    if len(t) < 2:
        raise MeasureError("the window holds fewer than two points")
    return float(np.trapezoid(i - i[-1], t))


def slowest(candidates):
    """The (state, delay, slew) with the longest delay; the first of equals."""
    if not candidates:
        raise MeasureError("no side state was measured")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1] > best[1]:
            best = candidate
    return best
