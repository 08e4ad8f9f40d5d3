"""Ring oscillator tuning curves."""
from bisect import bisect_right

import numpy as np

SLOPE_STEP_V = 1e-3


class Curve:
    """Frequency against vc at one band and gain code, linear between table points.

    Outside the vc axis the last two points are extended in a straight line.
    """

    def __init__(self, vc_v, f_hz):
        self.vc = [float(value) for value in vc_v]
        self.f = [float(value) for value in f_hz]

    def __call__(self, vc):
        index = min(max(bisect_right(self.vc, vc) - 1, 0), len(self.vc) - 2)
        low, high = self.vc[index], self.vc[index + 1]
        return self.f[index] + (self.f[index + 1] - self.f[index]) * (vc - low) / (high - low)

    def slope(self, vc, step=SLOPE_STEP_V):
        """Centred difference, so a point on a table knee takes the mean of its two segments."""
        return (self(vc + step) - self(vc - step)) / (2 * step)


def _check_codes(p, band, gain):
    if not 0 <= band < p.ring.f_hz.shape[0] or int(band) != band:
        raise ValueError(f"band {band!r} is not a code from 0 to {p.ring.f_hz.shape[0] - 1}")
    codes = p.ring.gain_codes
    if not codes[0] <= gain <= codes[-1]:
        raise ValueError(f"gain {gain!r} is outside the codes {codes[0]} to {codes[-1]}")


def curve(p, band, gain):
    """The tuning curve of one band at a gain code, interpolated between the table's codes."""
    _check_codes(p, band, gain)
    codes = p.ring.gain_codes
    table = p.ring.f_hz[int(band)]
    index = min(int(np.searchsorted(codes, gain, side="right")) - 1, len(codes) - 2)
    weight = (gain - codes[index]) / (codes[index + 1] - codes[index])
    return Curve(p.ring.vc_v, (1 - weight) * table[index] + weight * table[index + 1])


def frequency(p, band, gain, vc):
    """Ring frequency in Hz at a band, gain code and control voltage."""
    return curve(p, band, gain)(vc)


def slope(p, band, gain, vc):
    """Local tuning gain Kvco in Hz/V."""
    return curve(p, band, gain).slope(vc)


def lock_vc(p, band, gain, target_hz):
    """The vc at which the ring runs at target_hz, searched over the table's vc axis widened by half."""
    tuning = curve(p, band, gain)
    low = p.ring.vc_v[0] - 0.5 * (p.ring.vc_v[-1] - p.ring.vc_v[0])
    high = p.ring.vc_v[-1] + 0.5 * (p.ring.vc_v[-1] - p.ring.vc_v[0])
    if (tuning(low) - target_hz) * (tuning(high) - target_hz) > 0:
        raise ValueError(f"band {band}, gain {gain} does not reach {target_hz / 1e9:.4f} GHz")

    # Bisect for the crossing
    rising = tuning(high) > tuning(low)
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (tuning(middle) < target_hz) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
