"""Waveform measurements for the loop benches."""
import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform or an edge train that cannot be measured."""


def _plain(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by 'time' and by each requested name. A name
    matches its header column exactly (case aside), or with v(...) on one side
    only, so 'vc' finds 'v(vc)'.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    # Parse header and rows
    header = lines[0].split()
    if all(_is_number(word) for word in header):
        raise WaveformError(f"{path}: no header line of vector names (set wr_vecnames)")
    if len(header) < 2:
        raise WaveformError(f"{path}: header line has {len(header)} column(s), expected time and vectors")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: garbled data line ({error})") from None
    if rows.size == 0:
        raise WaveformError(f"{path}: header but no data")
    if rows.ndim != 2 or rows.shape[1] != len(header):
        widths = sorted({len(line.split()) for line in lines[1:]})
        raise WaveformError(f"{path}: rows have {widths} columns, header has {len(header)}")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: data holds nan or inf")

    # Check the time column
    time = rows[:, 0]
    if len(time) > 1 and np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time column is not monotonic (several analyses in one file?)")

    # Pick the requested columns
    columns = {word.lower(): index for index, word in enumerate(header)}
    plain = {}
    for index, word in enumerate(header):
        plain.setdefault(_plain(word), index)
    result = {"time": time}
    for name in names:
        index = columns.get(name.lower())
        if index is None:
            index = plain.get(_plain(name))
        if index is None or index == 0:
            raise WaveformError(f"{path}: no vector {name!r}; header has {', '.join(header[1:])}")
        result[name] = rows[:, index]
    return result


def crossings(time, values, level, edge):
    """Linearly interpolated times where values cross level on a 'rise' or 'fall'."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise WaveformError("crossings: time and values must be 1-D arrays of one length")
    offset = values - level
    before, after = offset[:-1], offset[1:]
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((before > 0) & (after <= 0))[0]
    else:
        raise ValueError(f"crossings: edge must be 'rise' or 'fall', not {edge!r}")
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycles_per_reference(ref_edges, ring_edges):
    """Ring edges in each reference interval [ref_k, ref_k+1)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    ring_edges = np.sort(np.asarray(ring_edges, dtype=float))
    if len(ref_edges) < 2:
        raise WaveformError("cycles_per_reference: needs at least two reference edges")
    positions = np.searchsorted(ring_edges, ref_edges, side="left")
    return np.diff(positions)


def phase_error(ref_edges, div_edges):
    """Nearest divider edge to each reference edge, as (times, t_div - t_ref).

    A positive error means that the divider edge is late.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.sort(np.asarray(div_edges, dtype=float))
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise WaveformError("phase_error: needs reference and divider edges")
    after = np.clip(np.searchsorted(div_edges, ref_edges), 0, len(div_edges) - 1)
    before = np.clip(after - 1, 0, len(div_edges) - 1)
    late = div_edges[after] - ref_edges
    early = div_edges[before] - ref_edges
    errors = np.where(np.abs(late) < np.abs(early), late, early)
    return ref_edges.copy(), errors


def settled(errors, window, tolerance):
    """True when the last window errors stay within tolerance of their mean, with no drift beyond it."""
    if window < 2:
        raise ValueError("settled: window must be at least 2")
    errors = np.asarray(errors, dtype=float)
    if len(errors) < window:
        return False
    tail = errors[-window:]
    spread = np.max(np.abs(tail - tail.mean()))
    slope = np.polyfit(np.arange(window), tail, 1)[0]
    drift = abs(slope) * (window - 1)
    return bool(spread <= tolerance and drift <= tolerance)


def settling_time(times, errors, tolerance, final=None):
    """Time of the first error after which every error stays within tolerance of the final value.

    The final value defaults to the mean of the last ten errors. Returns inf
    when the last error itself is outside the band.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(times) != len(errors) or len(errors) == 0:
        raise WaveformError("settling_time: needs matching, non-empty times and errors")
    if final is None:
        final = errors[-10:].mean()
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(errors) - 1:
        return math.inf
    return float(times[outside[-1] + 1])


def spur_dbc(edges, fref):
    """Reference sideband in dBc from the phase modulation of an edge train.

    The carrier is the straight-line fit of edge time against edge count. A
    sinusoid at fref fitted to the residue gives the peak time deviation dt,
    so beta = 2*pi*f0*dt and the sideband is 20*log10(beta/2).
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    if len(edges) < 3 or edges[-1] - edges[0] < 2.0 / fref:
        raise WaveformError("spur_dbc: needs edges over at least two reference periods")

    # Fit the carrier
    count = np.arange(len(edges), dtype=float)
    period, start = np.polyfit(count, edges, 1)
    if period <= 0:
        raise WaveformError("spur_dbc: edges do not advance")
    carrier = start + period * count

    # Fit line and tone together, so a window of a fractional period does not leak
    angle = 2 * math.pi * fref * (carrier - carrier[0])
    basis = np.column_stack([np.ones_like(count), count, np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, edges - carrier, rcond=None)[0]
    deviation = math.hypot(coefficients[2], coefficients[3])
    if deviation == 0:
        return -math.inf
    beta = 2 * math.pi * deviation / period
    return 20 * math.log10(beta / 2)


def average_power(time, current, vdd, start, stop):
    """vdd times the trapezoidal mean of the supply current over [start, stop].

    current is positive when it flows out of the supply into the circuit, as
    i(vmeter) reads for a 0 V source whose + node is the supply side.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or len(time) < 2:
        raise WaveformError("average_power: time and current must match and hold two points or more")
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"average_power: window [{start:g}, {stop:g}] is not inside the data "
                            f"[{time[0]:g}, {time[-1]:g}]")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]])
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return vdd * charge / (stop - start)
