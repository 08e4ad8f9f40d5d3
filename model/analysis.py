"""Sampled-loop analysis at a lock point."""
import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from model.params import NOISE_SOURCES, OUTPUT_NOISE_SOURCES
from model.ring import curve

GRID_POINTS = 20001
NOISE_POINTS = 4001
BISECTIONS = 60
COUNT_CYCLES = 128
TINY_PSD = 1e-300


@dataclass(frozen=True)
class LoopResponse:
    """Linearised loop at one lock point, in reference cycles.

    The divider edge moves by gain * share * q per cycle, where q follows the detector's timing
    error through the filter pole. A new vc acts from the transfer on, so the change made in cycle
    k is split between the divider intervals that the transfer falls in, by delay_fraction.
    """
    n: int
    tref_s: float
    vc: float
    vs: float
    ipd_a: float
    c1_f: float
    kvco_hz_per_v: float
    share: float
    delay_fraction: float

    @property
    def pole(self):
        return 1.0 - self.share

    @property
    def loop_gain(self):
        """omega_u * Tref, with omega_u = 2 pi Kpd Kvco / N."""
        return self.ipd_a * self.kvco_hz_per_v * self.tref_s ** 2 / (self.c1_f * self.n)

    @property
    def kpd_v_per_rad(self):
        return self.ipd_a * self.tref_s / (2 * math.pi * self.c1_f)

    @property
    def fu_hz(self):
        return self.loop_gain / (2 * math.pi * self.tref_s)

    def _split(self):
        whole = math.floor(self.delay_fraction)
        return whole, self.delay_fraction - whole

    def open_loop(self, z):
        """L(z) from the reference's timing to the divider's timing, loop opened at the detector."""
        z = np.asarray(z, dtype=complex)
        whole, part = self._split()
        spread = z ** (-whole) * ((1 - part) + part / z)
        return self.loop_gain * self.share * spread / ((z - 1) * (1 - self.pole / z))

    def closed_loop(self, z):
        """H(z) = L / (1 + L), the reference's timing to the output's timing."""
        gain = self.open_loop(z)
        return gain / (1 + gain)

    def poles(self):
        """Closed-loop poles per reference cycle."""
        whole, part = self._split()
        characteristic = np.polymul(np.polymul([1.0, -1.0], [1.0, -self.pole]), [1.0] + [0.0] * whole)
        forward = self.loop_gain * self.share * np.array([1 - part, part])
        characteristic = np.polyadd(characteristic, forward)
        return np.roots(characteristic)

    @property
    def stable(self):
        return bool(np.all(np.abs(self.poles()) < 1))

    def at(self, frequency_hz):
        return np.exp(2j * math.pi * np.asarray(frequency_hz, dtype=float) * self.tref_s)

    def bandwidth_hz(self):
        """The -3 dB frequency of |H| on the unit circle, searched up to fref/2."""
        self._require_stable()
        nyquist = 0.5 / self.tref_s
        grid = np.linspace(nyquist / GRID_POINTS, nyquist, GRID_POINTS)
        below = np.abs(self.closed_loop(self.at(grid))) < 1 / math.sqrt(2)
        if not below.any():
            raise ValueError(f"|H| stays above -3 dB up to fref/2 ({nyquist / 1e6:.1f} MHz)")
        index = int(np.argmax(below))
        low, high = (grid[index - 1] if index else 0.0), grid[index]
        return self._bisect(lambda f: abs(self.closed_loop(self.at(f))) < 1 / math.sqrt(2), low, high)

    def crossover_hz(self):
        nyquist = 0.5 / self.tref_s
        grid = np.linspace(nyquist / GRID_POINTS, nyquist, GRID_POINTS)
        below = np.abs(self.open_loop(self.at(grid))) < 1
        if not below.any():
            raise ValueError("|L| stays above 1 up to fref/2")
        index = int(np.argmax(below))
        low, high = (grid[index - 1] if index else 0.0), grid[index]
        return self._bisect(lambda f: abs(self.open_loop(self.at(f))) < 1, low, high)

    def phase_margin_deg(self):
        """180 degrees plus the phase of L at its unity-gain crossing, unwrapped from low frequency."""
        self._require_stable()
        crossing = self.crossover_hz()
        grid = np.linspace(crossing / GRID_POINTS, crossing, GRID_POINTS)
        phase = np.unwrap(np.angle(self.open_loop(self.at(grid))))
        return 180.0 + math.degrees(phase[-1])

    def phase_error_step(self, cycles):
        """Detector timing error after a unit step of the reference, cycle by cycle from the step."""
        whole, part = self._split()
        history = [0.0] * (whole + 2)
        divider, state, errors = 0.0, 0.0, []
        for _ in range(cycles):
            error = 1.0 - divider
            state = self.pole * state + self.share * error
            history.append(state)
            errors.append(error)
            divider += self.loop_gain * ((1 - part) * history[-1 - whole] + part * history[-2 - whole])
        return np.array(errors)

    def _require_stable(self):
        if not self.stable:
            raise ValueError(f"loop is unstable at vc = {self.vc:.4f} V (poles {np.round(self.poles(), 4).tolist()})")

    @staticmethod
    def _bisect(is_below, low, high):
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if is_below(middle):
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)


def lock_vs(p, vc):
    """C1's voltage at the end of the discharge when vc holds, offset and leakage included."""
    return vc - (p.filter.offset_v + p.filter.leak_v_per_s * p.tref_s) / p.filter.share


def discharge_time_s(p, vc):
    """Time the settled Ipd(vs) takes to bring C1 from vdd to the lock point's vs.

    A slow relative change in Ipd moves the output edge by that change times this time, so a
    relative Ipd spectrum refers to the detector's time input multiplied by its square.
    """
    volts = np.linspace(lock_vs(p, vc), p.vdd, 2001)
    rate = p.detector.c1_f / np.interp(volts, p.detector.vs_v, p.detector.ipd_a)
    return float(np.sum(0.5 * (rate[1:] + rate[:-1]) * np.diff(volts)))


def loop_response(p, n, band, gain, vc):
    """The linearised sampled loop at a lock point."""
    tuning = curve(p, band, gain)
    ring_hz = tuning(vc)
    transfer = p.filter.transfer[n]
    vs = lock_vs(p, vc)
    ipd = float(np.interp(vs, p.detector.vs_v, p.detector.ipd_a))
    delay = (transfer.cycles / ring_hz + transfer.delay_s) * p.fref_hz
    return LoopResponse(n, p.tref_s, vc, vs, ipd, p.detector.c1_f, tuning.slope(vc), p.filter.share, delay)


def bandwidth_mhz(p, n, band, gain, vc):
    return loop_response(p, n, band, gain, vc).bandwidth_hz() / 1e6


def phase_margin_deg(p, n, band, gain, vc):
    return loop_response(p, n, band, gain, vc).phase_margin_deg()


def _interpolate_psd(freq, psd, grid):
    """Log-log interpolation, with zeros taken as a vanishing floor."""
    values = np.log(np.maximum(np.asarray(psd, dtype=float), TINY_PSD))
    return np.exp(np.interp(np.log(grid), np.log(freq), values))


def integrate_psd(freq, psd, f_lo, f_hi, weight=None):
    """Integral of a one-sided spectrum from f_lo to f_hi, optionally times weight(f)."""
    if not 0 < f_lo < f_hi:
        raise ValueError(f"bad integration band {f_lo!r} to {f_hi!r}")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise ValueError(f"band {f_lo:.3g} to {f_hi:.3g} Hz is outside the table ({freq[0]:.3g} to {freq[-1]:.3g})")
    grid = np.geomspace(f_lo, f_hi, NOISE_POINTS)
    values = _interpolate_psd(freq, psd, grid)
    if weight is not None:
        values = values * weight(grid)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def jitter_ps(p, n, band, gain, vc, f_lo=1e4, f_hi=1.25e8):
    """Output jitter in ps rms from f_lo to f_hi, in total and by source."""
    if p.noise is None:
        raise ValueError(f"{p.source}: the parameter set has no noise section")
    response = loop_response(p, n, band, gain, vc)
    response._require_stable()
    carrier = n * p.fref_hz
    noise = p.noise

    # Shape each source by the loop
    def closed(grid):
        return np.abs(response.closed_loop(response.at(grid))) ** 2

    def ring_shaping(grid):
        return np.abs(1 - response.closed_loop(response.at(grid))) ** 2

    def input_shaping(grid):
        return closed(grid) * (2 * math.pi * carrier) ** 2

    def output_shaping(grid):
        return np.full(np.shape(grid), (2 * math.pi * carrier) ** 2)

    variance = {"ring": integrate_psd(noise.freq_hz, noise.ring_rad2_per_hz, f_lo, f_hi, ring_shaping),
                "ring_current": integrate_psd(noise.freq_hz, noise.ring_current_rad2_per_hz, f_lo, f_hi,
                                              ring_shaping)}
    for name in NOISE_SOURCES:
        variance[name] = integrate_psd(noise.freq_hz, noise.input_s2_per_hz[name], f_lo, f_hi, input_shaping)
    for name in OUTPUT_NOISE_SOURCES:
        variance[name] = integrate_psd(noise.freq_hz, noise.output_s2_per_hz[name], f_lo, f_hi, output_shaping)

    # Refer phase to time
    result = {name: math.sqrt(value) / (2 * math.pi * carrier) * 1e12 for name, value in variance.items()}
    result["total"] = math.sqrt(sum(variance.values())) / (2 * math.pi * carrier) * 1e12
    return result


class Targets(NamedTuple):
    below: int
    above: int


def representative_band(p, n):
    """The band whose mid-code frequency at vpivot lies nearest N * fref."""
    middle = 0.5 * (p.ring.gain_codes[0] + p.ring.gain_codes[-1])
    target = n * p.fref_hz
    errors = [abs(curve(p, band, middle)(p.presets_v["vpivot"]) - target) for band in range(p.ring.f_hz.shape[0])]
    return int(np.argmin(errors))


def secant_ratio(p, band, vc, slope_hz_per_v):
    """Secant from vlo to vhi over the local slope at vc, at the gain code that gives that slope."""
    low, high = float(p.ring.gain_codes[0]), float(p.ring.gain_codes[-1])
    vlo, vhi = p.presets_v["vlo"], p.presets_v["vhi"]

    def local(code):
        return curve(p, band, code).slope(vc)

    # Find the code, clamped to the bank
    code = low if local(low) >= slope_hz_per_v else high
    if local(low) < slope_hz_per_v < local(high):
        for _ in range(BISECTIONS):
            code = 0.5 * (low + high)
            if local(code) < slope_hz_per_v:
                low = code
            else:
                high = code
    tuning = curve(p, band, code)
    return (tuning(vhi) - tuning(vlo)) / (vhi - vlo) / tuning.slope(vc)


def targets(p, n, fu_hz=6.4e6):
    """Delta-count targets for lock points below and above vpivot, on both edges of div4 over 128 cycles.

    Each side's lock point is taken midway between vpivot and its outer preset. The local Kvco that
    gives fu_hz there is turned into the secant that the trim measures, through the tuning curve of
    the band nearest N * fref.
    """
    band = representative_band(p, n)
    vlo, vpivot, vhi = (p.presets_v[name] for name in ("vlo", "vpivot", "vhi"))
    counts = []
    for vc in (0.5 * (vlo + vpivot), 0.5 * (vpivot + vhi)):
        ipd = float(np.interp(lock_vs(p, vc), p.detector.vs_v, p.detector.ipd_a))
        needed = 2 * math.pi * fu_hz * p.detector.c1_f * n / (ipd * p.tref_s)
        secant = needed * secant_ratio(p, band, vc, needed)
        one_edge = secant / 4 * (vhi - vlo) * COUNT_CYCLES * p.tref_s
        counts.append(int(round(2 * one_edge)))
    return Targets(*counts)
