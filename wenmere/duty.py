"""Duty cycle from edge times."""
import math

import numpy as np


class DutyError(ValueError):
    """Edges or a waveform from which no duty cycle can be read."""


def _series(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise DutyError(f"{name}: expected a one-dimensional series, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise DutyError(f"{name}: holds nan or inf")
    return array


def crossings(time, values, level):
    """Rising and falling crossings of level, each time linearly interpolated between samples."""
    time = _series("time", time)
    values = _series("values", values)
    if len(time) != len(values):
        raise DutyError(f"time has {len(time)} samples, values {len(values)}")
    if len(time) < 2:
        raise DutyError("fewer than two samples")
    if np.any(np.diff(time) <= 0):
        raise DutyError("time is not strictly increasing")
    if not math.isfinite(level):
        raise DutyError("level is not a finite number")

    # Interpolate each crossing between the samples on either side
    above = values > level
    up = np.flatnonzero(~above[:-1] & above[1:])
    down = np.flatnonzero(above[:-1] & ~above[1:])

    def place(index):
        slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
        return time[index] + (level - values[index]) / slope

    return place(up), place(down)


def duty_cycle(rising, falling, start=-math.inf, stop=math.inf):
    """Duty cycle in percent over the whole periods that start on a rising edge in [start, stop].

    Every period must hold exactly one falling edge, so a missing, extra or swapped edge is refused.
    """
    rising = _series("rising", rising)
    falling = _series("falling", falling)
    if np.any(np.diff(rising) <= 0) or np.any(np.diff(falling) <= 0):
        raise DutyError("edge times are not strictly increasing")
    if start >= stop:
        raise DutyError(f"empty window {start} to {stop}")

    # Pick the periods inside the window
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 2:
        raise DutyError(f"{len(rising)} rising edge(s) in the window, need two or more")

    # Pair each period with its one falling edge
    high = 0.0
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) != 1:
            raise DutyError(f"{len(inside)} falling edges between rising edges at {first:.6g} and {second:.6g}")
        high += inside[0] - first
    return 100.0 * high / (rising[-1] - rising[0])


def waveform_duty(time, values, level, start=-math.inf, stop=math.inf):
    """Duty cycle in percent of a sampled waveform about level, over the window."""
    rising, falling = crossings(time, values, level)
    return duty_cycle(rising, falling, start, stop)


def worst_error(duties, centre=50.0):
    """The name and error of the duty cycle farthest from centre, from a mapping of name to percent."""
    if not duties:
        raise DutyError("no duty cycles to compare")
    worst_name, worst = None, -1.0
    for name, duty in duties.items():
        if duty is None or not math.isfinite(duty):
            raise DutyError(f"{name}: duty cycle is {duty}")
        error = abs(duty - centre)
        if error > worst:
            worst_name, worst = name, error
    return worst_name, worst
