"""Edge-by-edge loop model."""
import heapq
import math
from dataclasses import dataclass

import numpy as np

from model.params import DIVIDE_RATIOS
from model.ring import curve

DISCHARGE_POINTS = 2801
SETTLE_DECADES = math.log(100.0)


@dataclass
class Cycle:
    """What one call of Loop.cycle() saw.

    The edge lists hold every edge simulated since the previous call, which is the reference
    period [t_ref, t_ref + Tref) unless ref_step_s moved in between.
    """
    t_ref: float                # this reference edge
    div4_toggles: list          # every edge of div4 simulated in this call
    div_rises: list             # rising edges of div simulated in this call
    hit: bool                   # this reference edge fell inside an evaluate window
    vc: float                   # at the end of the call
    vs: float                   # C1 at the end of the last discharge, the value shared in the transfer
    ring_cycles: int            # ring edges in this call


class Discharge:
    """Voltage on C1 after a discharge by Ipd(vs), solved through the time it takes at full bias.

    t(vs) = C1 * integral from vs to vdd of dv / Ipd(v) is tabulated once, so a discharge of any
    length is one lookup forward and one back. Ipd holds its end values outside the table, and vs
    stops at 0 V.
    """

    def __init__(self, p):
        self.vdd = p.vdd
        self.volts = np.linspace(0.0, p.vdd, DISCHARGE_POINTS)
        current = np.interp(self.volts, p.detector.vs_v, p.detector.ipd_a)
        rate = p.detector.c1_f / current
        steps = 0.5 * (rate[1:] + rate[:-1]) * np.diff(self.volts)
        elapsed = np.concatenate(([0.0], np.cumsum(steps[::-1])))[::-1]
        self.elapsed = elapsed          # falls with vs, 0 at vdd
        self.ascending = elapsed[::-1]
        self.volts_descending = self.volts[::-1]

    def __call__(self, vs, full_bias_time):
        start = float(np.interp(min(vs, self.vdd), self.volts, self.elapsed))
        return float(np.interp(start + full_bias_time, self.ascending, self.volts_descending))


class Loop:
    """Edge-by-edge state of the loop at one divide ratio.

    Set the inputs (enable, band, gain, cal, calsel, n, drift, ref_step_s, ring_start_error,
    ring_settle_tau_s) as attributes between calls. Each call of cycle() starts at a reference
    edge and simulates one reference period.

    Ring edges are counted from enable. Every N-th edge clocks the divider, whose rising edge
    follows after the divider delay, and div4 toggles on every second edge, in step with div.
    The window's close and the transfer come their delay after the ring edge numbered `cycles`
    after the one that clocked the divider. The latch is set by the first reference edge after
    the precharge, so a reference edge ahead of the window allows no discharge and one after it
    allows the whole window.
    """

    def __init__(self, p, n, vc=None):
        self.p = p
        self.tref = p.tref_s
        self.discharge = Discharge(p)
        self.settle_tau = p.bias_settle_s / SETTLE_DECADES
        self.events = []
        self.windows = {}
        self.n = n

        # Inputs
        self.enable = 0
        self.band = 8
        self.gain = 8
        self.cal = 0
        self.calsel = 0b01
        self.drift = 0.0
        self.ref_step_s = 0.0
        self.ring_start_error = 0.0
        self.ring_settle_tau_s = 0.0

        # State
        self.time = 0.0
        self.index = 0
        self.vc = p.presets_v["vpivot"] if vc is None else vc
        self.vs = p.vdd
        self.sampled_vs = p.vdd
        self.running = False
        self.enable_time = None
        self.edges = 0
        self.fraction = 0.0
        self.order = 0
        self.closed = []
        self.references = []
        self.last_precharge = -math.inf
        self._curve_key = None
        self._curve = None
        self._toggles = []
        self._rises = []
        self._ring_count = 0

    @classmethod
    def from_state(cls, p, n, band, gain, vc, vs=None, phase_offset_s=0.0):
        """A loop running with settled bias, its divider edge phase_offset_s before the reference edge at t = 0.

        vs is C1's voltage at that divider edge (vdd after the precharge when left out).
        """
        loop = cls(p, n, vc=vc)
        loop.enable, loop.band, loop.gain, loop.cal = 1, band, gain, 0
        loop.running = True
        loop.enable_time = -math.inf
        loop.vs = p.vdd if vs is None else vs

        # Place the ring edge that clocks the divider
        loop.time = -phase_offset_s - p.divider_delay_s
        loop.last_precharge = min(loop.time, 0.0) - 1e-12
        loop.edges = n - 1
        loop._ring_edge()
        loop._toggles, loop._rises, loop._ring_count = [], [], 0
        return loop

    @property
    def n(self):
        return self._n

    @n.setter
    def n(self, value):
        """Change the divide ratio, dropping the divider cycle in flight as a real ratio change would."""
        if value not in DIVIDE_RATIOS:
            raise ValueError(f"N = {value!r} is not one of {DIVIDE_RATIOS}")
        if getattr(self, "_n", value) != value:
            self.events.clear()
            self.windows.clear()
        self._n = value
        self.close = self.p.detector.close[value]
        self.transfer = self.p.filter.transfer[value]

    # Ring and bias

    def _frequency(self):
        key = (self.band, self.gain)
        if key != self._curve_key:
            self._curve = curve(self.p, self.band, self.gain)
            self._curve_key = key
        frequency = self._curve(self.vc) * (1.0 + self.drift) * self.ring_settling(self.time)
        return max(frequency, 1e-3 * float(self.p.ring.f_hz.min()))

    def ring_settling(self, time):
        """The ring's frequency at a time as a fraction of its settled value, while its current settles.

        The current starts ring_start_error off its final value at enable and settles with the time
        constant ring_settle_tau_s.
        """
        if not self.ring_start_error or self.enable_time is None or self.enable_time == -math.inf:
            return 1.0
        if self.ring_settle_tau_s <= 0:
            raise ValueError(f"ring_settle_tau_s must be positive, found {self.ring_settle_tau_s!r}")
        return 1.0 + self.ring_start_error * math.exp(-max(time - self.enable_time, 0.0) / self.ring_settle_tau_s)

    def bias_fraction(self, time):
        """Ipd at a time as a fraction of its settled value."""
        if self.enable_time is None or time < self.enable_time:
            return 0.0
        return 1.0 - math.exp(-(time - self.enable_time) / self.settle_tau)

    def _bias_time(self, start, end):
        """Time at full Ipd that the settling bias delivers between start and end."""
        if self.enable_time is None or end <= start:
            return 0.0
        if self.enable_time == -math.inf:
            return end - start
        tau = self.settle_tau
        start = max(start, self.enable_time)
        return (end - start) - tau * (math.exp(-(start - self.enable_time) / tau)
                                      - math.exp(-(end - self.enable_time) / tau))

    def _hold(self):
        if self.cal:
            self.vc = self.p.preset(self.calsel)

    def _advance(self, time, frequency):
        elapsed = time - self.time
        if self.running:
            self.fraction += elapsed * frequency
        if not self.cal and self.p.filter.leak_v_per_s:
            self.vc = min(max(self.vc + self.p.filter.leak_v_per_s * elapsed, 0.0), self.p.vdd)
        self.time = time

    def _schedule(self, time, kind, data=None):
        self.order += 1
        heapq.heappush(self.events, (time, self.order, kind, data))

    # Events

    def _ring_edge(self):
        self.edges += 1
        self.fraction = 0.0
        self._ring_count += 1
        edge = self.edges
        if edge % 2 == 0:
            self._toggles.append(self.time)
        if edge % self.n == 0:
            divider = edge // self.n
            self.windows[divider] = {"open": None, "close": None}
            self._schedule(self.time + self.p.divider_delay_s, "div", divider)
        for kind, timing in (("close", self.close), ("transfer", self.transfer)):
            offset = edge - timing.cycles
            if offset >= self.n and offset % self.n == 0 and offset // self.n in self.windows:
                self._schedule(self.time + timing.delay_s, kind, offset // self.n)

    def _event(self, kind, divider):
        window = self.windows.get(divider)
        if window is None:
            return
        if kind == "div":
            self._rises.append(self.time)
            self._schedule(self.time + self.p.detector.open_delay_s, "open", divider)
        elif kind == "open":
            window["open"] = self.time
        elif kind == "close":
            window["close"] = self.time
            if window["open"] is not None:
                self.closed.append((window["open"], self.time))
        else:
            self._transfer(window)
            del self.windows[divider]

    def _transfer(self, window):
        opened = window["open"]
        closed = self.time if window["close"] is None else window["close"]

        # Discharge C1 from the window opening to the latched reference edge
        latch = next((edge + self.p.detector.latch_delay_s for edge in self.references
                      if edge > self.last_precharge), None)
        if opened is not None and closed > opened:
            end = closed if latch is None else min(max(latch, opened), closed)
            self.vs = self.discharge(self.vs, self._bias_time(opened, end))
        self.sampled_vs = self.vs

        # Share charge, then precharge
        self._hold()
        if not self.cal:
            shared = self.vc + self.p.filter.share * (self.vs - self.vc) + self.p.filter.offset_v
            self.vc = min(max(shared, 0.0), self.p.vdd)
        self.vs = self.p.vdd
        self.last_precharge = self.time
        self.references = []

    def _run_until(self, stop):
        while True:
            frequency = self._frequency() if self.running else 0.0
            edge = self.time + (1.0 - self.fraction) / frequency if self.running else math.inf
            event = self.events[0][0] if self.events else math.inf
            if min(edge, event) >= stop:
                self._advance(stop, frequency)
                return
            if edge <= event:
                self._advance(edge, frequency)
                self._ring_edge()
            else:
                time, _, kind, divider = heapq.heappop(self.events)
                self._advance(max(time, self.time), frequency)
                self._event(kind, divider)

    def _apply_enable(self):
        if self.enable and not self.running:
            self.running = True
            self.enable_time = self.time
            self.edges = 0
            self.fraction = 0.0
        elif not self.enable and self.running:
            self.running = False
            self.enable_time = None
            self.events.clear()
            self.windows.clear()
            self.vs = self.p.vdd

    def cycle(self):
        """Simulate from this reference edge to the next and report what the logic sees."""
        t_ref = self.index * self.tref + self.ref_step_s

        # Read inputs at the reference edge
        if t_ref > self.time:
            self._run_until(t_ref)
        self._hold()
        self._apply_enable()

        # Keep only the edge that sets the latch after the last precharge
        pending = sorted(edge for edge in self.references + [t_ref] if edge > self.last_precharge)
        self.references = pending[:1]

        # Simulate one period
        self._run_until(t_ref + self.tref)
        latched = t_ref + self.p.detector.latch_delay_s
        hit = any(opened <= latched <= closed for opened, closed in self.closed)
        self.closed = [window for window in self.closed if window[1] >= self.time - self.tref]
        self.index += 1

        result = Cycle(t_ref, self._toggles, self._rises, hit, float(self.vc), float(self.sampled_vs), self._ring_count)
        self._toggles, self._rises, self._ring_count = [], [], 0
        return result


def phase_errors(cycles):
    """Each reference edge less the last divider rising edge of the call before, from the second call on."""
    return [cycles[index].t_ref - cycles[index - 1].div_rises[-1] for index in range(1, len(cycles))]
