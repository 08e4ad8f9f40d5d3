"""Block measurements for the loop model."""
import math
import re

import numpy as np


class MeasurementError(ValueError):
    """A waveform or a set of figures that cannot give the asked measurement."""


def _arrays(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasurementError("time and values must be 1-D arrays of one length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, values


# Averages and settling

def period_means(time, values, starts, period):
    """Trapezoidal mean of values over each window [start, start + period]."""
    time, values = _arrays(time, values)
    if not period > 0:
        raise MeasurementError(f"period must be positive, not {period}")
    means = []
    for start in np.asarray(starts, dtype=float):
        stop = start + period
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"window [{start:g}, {stop:g}] lies outside the data [{time[0]:g}, {time[-1]:g}]")
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
        means.append(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / period)
    return np.array(means)


def settle_time(times, values, final, tolerance):
    """First time after which every value stays within a relative tolerance of final.

    Returns the time of the first sample of the last run inside the band, or raises when the
    last sample is itself outside, since the run then never settled.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) == 0 or times.shape != values.shape:
        raise MeasurementError("settle_time needs matching, non-empty times and values")
    if not final or not math.isfinite(final) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"settle_time: unusable final value {final} or values")
    outside = np.nonzero(np.abs(values / final - 1) > tolerance)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(values) - 1:
        raise MeasurementError("the last value lies outside the band: not settled")
    return float(times[outside[-1] + 1])


def relative_sigma(values):
    """Mean, sample standard deviation and their ratio."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasurementError("a sigma needs two values or more")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values hold nan or inf")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    if mean == 0:
        raise MeasurementError("mean is zero")
    return mean, sigma, sigma / abs(mean)



def settled_mean(last, before, limit):
    """The mean of a run's last window, once it agrees with the window before it within limit.

    Both means must be positive and finite; a relative move beyond limit, either way, means the
    quantity has not settled, and raises.
    """
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (last, before, limit)):
        raise MeasurementError(f"window means {last!r}, {before!r} or limit {limit!r} are not finite numbers")
    if not (last > 0 and before > 0):
        raise MeasurementError(f"window means {last:g} and {before:g} must both be positive")
    drift = last / before - 1
    if abs(drift) > limit:
        raise MeasurementError(f"moved {drift * 100:+.3f}% between the last two windows, beyond {limit * 100:g}%")
    return last


# Ramps on the detector's vs

def ramp_crossing(time, values, upper, lower, level, start=None, stop=None):
    """Time where a straight line fitted to the samples between lower and upper reaches level.

    Only samples in [start, stop] count. The ramp may rise or fall. Back-extrapolating the
    steady part of a ramp gives its effective start or end without the rounded corners.
    """
    time, values = _arrays(time, values)
    if not upper > lower:
        raise MeasurementError(f"upper {upper} must lie above lower {lower}")
    chosen = (values >= lower) & (values <= upper)
    if start is not None:
        chosen &= time >= start
    if stop is not None:
        chosen &= time <= stop
    if np.count_nonzero(chosen) < 3:
        raise MeasurementError(f"fewer than three samples between {lower:.3f} and {upper:.3f} V")
    slope, intercept = np.polyfit(time[chosen], values[chosen], 1)
    span = time[chosen][-1] - time[chosen][0]
    if span <= 0 or abs(slope) * span < 0.5 * (upper - lower):
        raise MeasurementError("the samples between the levels do not form one ramp")
    return float((level - intercept) / slope)


def discharge_capacitance(time, values, upper, lower, vs_table, ipd_table, start=None, stop=None):
    """Capacitance that a current Ipd(vs) discharges from upper to lower in the measured time.

    dv/dt = -Ipd(v)/C, so the time between the two levels is C times the integral of dv/Ipd.
    """
    time, values = _arrays(time, values)
    vs_table = np.asarray(vs_table, dtype=float)
    ipd_table = np.asarray(ipd_table, dtype=float)
    if len(vs_table) < 2 or vs_table.shape != ipd_table.shape or np.any(np.diff(vs_table) <= 0):
        raise MeasurementError("the Ipd table needs two ascending vs points or more")
    if not (vs_table[0] <= lower < upper <= vs_table[-1]):
        raise MeasurementError(f"levels {lower:.3f} to {upper:.3f} V lie outside the Ipd table")
    if np.any(ipd_table <= 0):
        raise MeasurementError("Ipd must be positive")
    window = np.ones(len(time), dtype=bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    time, values = time[window], values[window]
    if len(time) < 2:
        raise MeasurementError("no samples in the window")
    high = _first_crossing(time, values, upper, "fall")
    low = _first_crossing(time, values, lower, "fall", after=high)
    grid = np.linspace(lower, upper, 201)
    integral = np.trapezoid(1.0 / np.interp(grid, vs_table, ipd_table), grid)
    return float((low - high) / integral)


def _first_crossing(time, values, level, edge, after=None):
    offset = values - level
    if edge == "fall":
        index = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    else:
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    times = time[index] + offset[index] / (offset[index] - offset[index + 1]) * (time[index + 1] - time[index])
    if after is not None:
        times = times[times > after]
    if len(times) == 0:
        raise MeasurementError(f"no {edge} through {level:.3f} V")
    return float(times[0])


# Ring-cycle timing

def ring_position(ring_edges, divider_edge, event):
    """(cycles, delay) of an event counted in ring edges from the divider's rising edge.

    Edge 0 is the last ring edge at or before the divider edge, the one that clocked it. The event
    falls delay seconds after ring edge number cycles.
    """
    edges = np.asarray(ring_edges, dtype=float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("ring edges must be two or more, strictly ascending")
    first = np.searchsorted(edges, divider_edge, side="right") - 1
    last = np.searchsorted(edges, event, side="right") - 1
    if first < 0:
        raise MeasurementError("no ring edge before the divider edge")
    if event < divider_edge:
        raise MeasurementError("the event comes before the divider edge")
    if last + 1 >= len(edges):
        raise MeasurementError("no ring edge after the event, so its cycle is not closed")
    return int(last - first), float(event - edges[last])


def share_fit(difference, step):
    """Share and offset of dv_c = share*(vs - vc) + offset, by least squares over the transfers."""
    difference = np.asarray(difference, dtype=float)
    step = np.asarray(step, dtype=float)
    if difference.shape != step.shape or difference.ndim != 1:
        raise MeasurementError("differences and steps must be 1-D arrays of one length")
    if len(difference) < 3:
        raise MeasurementError("a share fit needs three transfers or more")
    if not (np.all(np.isfinite(difference)) and np.all(np.isfinite(step))):
        raise MeasurementError("transfers hold nan or inf")
    if np.ptp(difference) < 0.05:
        raise MeasurementError(f"vs - vc spreads over {np.ptp(difference) * 1e3:.1f} mV only; 50 mV needed")
    share, offset = np.polyfit(difference, step, 1)
    return float(share), float(offset)


# Worst cases over seeds

def least_margin(values, low, high):
    """The value nearest to, or furthest outside, the window [low, high]."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no values, or nan or inf among them")
    return min(values, key=lambda value: min(value - low, high - value))


def least(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no values, or nan or inf among them")
    return min(values)


# Ring table

def full_ring_table(search, measured, gain_codes, vc_values, search_gain, search_vc):
    """Sixteen bands of f[band][gain][vc] from the search view and the fully measured bands.

    search holds f at (search_gain, search_vc) for every band. A band measured only there takes
    the shape of the nearest fully measured band, scaled to its own search frequency.
    """
    if len(search) != 16:
        raise MeasurementError("the search view needs 16 bands")
    if not measured:
        raise MeasurementError("no band measured over gain and vc")
    gain_codes = list(gain_codes)
    vc_values = np.asarray(vc_values, dtype=float)
    if search_gain not in gain_codes:
        raise MeasurementError(f"search gain {search_gain} is not among the gain codes")
    gain_index = gain_codes.index(search_gain)
    table = []
    for band in range(16):
        nearest = min(measured, key=lambda other: (abs(other - band), other))
        shape = np.asarray(measured[nearest], dtype=float)
        if shape.shape != (len(gain_codes), len(vc_values)) or not np.all(shape > 0):
            raise MeasurementError(f"band {nearest} table has shape {shape.shape} or a frequency <= 0")
        if band in measured:
            table.append(shape.tolist())
            continue
        reference = float(np.interp(search_vc, vc_values, shape[gain_index]))
        table.append((shape * float(search[band]) / reference).tolist())
    return table


# Netlist ports and nodes

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """(ports, body lines) of a top-level subcircuit."""
    ports, body, depth, inside = None, [], 0, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and words[1].lower() == name.lower():
                inside = True
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                continue
        elif keyword == ".ends":
            depth -= 1
            if depth == 0 and inside:
                return ports, body
        if inside:
            body.append(line)
    raise MeasurementError(f"no subcircuit {name} in the netlist")


def subcircuits(text):
    """Top-level .subckt definitions as {name: lines}, and the other logical lines."""
    found, other, depth, name = {}, [], 0, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1:
                name = words[1].lower()
                found[name] = []
                continue
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                name = None
                continue
        if name is None:
            other.append(line)
        else:
            found[name].append(line)
    return found, other


def instance_target(line):
    """The subcircuit an X line places: its last word before any parameter."""
    words = line.split()[1:]
    names = []
    for index, word in enumerate(words):
        if word.lower() == "params:" or "=" in word or (index + 1 < len(words) and words[index + 1].startswith("=")):
            break
        names.append(word)
    if not names:
        raise MeasurementError(f"no subcircuit on the instance line {line.strip()!r}")
    return names[-1].lower()


def internal_nodes(text, name):
    """Nets inside a subcircuit that are not its ports, in order of first use."""
    ports, body = subcircuit(text, name)
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        letter = words[0][0].lower()
        if letter == "n":
            nodes = words[1:5]
        elif letter in "rcvil":
            nodes = words[1:3]
        elif letter == "x":
            nodes = words[1:-1]
        else:
            continue
        for node in nodes:
            node = node.lower()
            if node not in ports and node != "0" and node not in found:
                found.append(node)
    return found


def instance(name, cell, netlist, nets, spare=()):
    """An instance line joining a cell's ports to nets by port name; spare ports get their own net."""
    ports, _ = subcircuit(netlist, cell)
    words = [name]
    for port in ports:
        if port in nets:
            words.append(nets[port])
        elif port in spare:
            words.append(f"{name}_{port}")
        else:
            raise MeasurementError(f"{cell} has a port {port} that the bench does not drive")
    missing = set(nets) - set(ports)
    if missing:
        raise MeasurementError(f"{cell} has no port {', '.join(sorted(missing))}")
    return " ".join(words + [cell])
