"""Control logic closed around the loop model"""
import json
import os
import sys
from collections import deque
from pathlib import Path

import numpy as np
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
if sys.path[:1] != [str(ROOT)]:
    sys.path.insert(0, str(ROOT))

from model import params as model_params  # noqa: E402
from model.analysis import targets  # noqa: E402
from model.loop import Discharge, Loop  # noqa: E402
from model.ring import curve  # noqa: E402

RTL = ROOT / "rtl"
TOP = "wenmere_ctrl"
NSEL_CODES = {12: 0b00, 16: 0b01, 20: 0b10}
DIVIDE_RATIOS = {code: n for n, code in NSEL_CODES.items()}
GAIN_MID = 8

# Register map
CONTROL = 0x00
COMMAND = 0x01
NSEL = 0x02
OVERRIDE = 0x03
TARGETS = {12: (0x04, 0x05), 16: (0x06, 0x07), 20: (0x08, 0x09)}
STATUS = 0x0A
CODES = 0x0B
SEARCH_COUNT = 0x0C
LOW_COUNT = 0x0D
HIGH_COUNT = 0x0E
WINDOW_ERROR = 0x0F

# Control and command bits
ENABLE = 1 << 0
RELOCK = 1 << 1
DCC = 1 << 2
START = 1 << 0
CLEAR = 1 << 1
OVERRIDE_BAND = 1 << 8
OVERRIDE_GAIN = 1 << 9

# Status bits
STATUS_LOCK = 1 << 0
STATUS_LOSS = 1 << 1
STATUS_DONE = 1 << 2
STATUS_FAILED = 1 << 3
STATUS_BUSY = 1 << 7
STATUS_ERROR = 1 << 8
STATUS_TIMEOUT = 1 << 10
REASONS = {0: "none", 1: "ring too fast at vlo", 2: "ring too slow at vhi", 3: "gain code saturated",
           4: "no div4 clock", 5: "no lock within the time-out"}
REASON_NO_LOCK = 5
RUNT_PS = 15

OUTPUTS = ("en", "nsel", "band", "gain", "cal", "calsel", "settle", "dccen", "lock", "reg_rdata")
INPUTS = ("ref_clk", "div4", "div", "hit", "reg_write", "reg_addr", "reg_wdata")


# Parameter sets for the cases

def read_parameters(path):
    """The decoded JSON of a parameter file, checked by the model's own reader."""
    model_params.load(path)
    return json.loads(Path(path).read_text())


def vary_ring(data, scale=1.0, kvco=1.0, law=1.0):
    """A copy of a parameter set with its ring table changed.

    scale multiplies every frequency, kvco multiplies the tuning gain about vpivot at every code, and
    law sets the slope of the gain bank's law per code against its design value (1 + law (code - 8)/16
    in place of (8 + code)/16, so code 8 keeps its gain).
    """
    data = json.loads(json.dumps(data))
    ring = data["ring"]
    vpivot = data["presets_v"]["vpivot"]
    for band in ring["f_hz"]:
        for code, row in zip(ring["gain_codes"], band):
            pivot = float(np.interp(vpivot, ring["vc_v"], row))
            ratio = kvco * (16 + law * (code - GAIN_MID)) / (GAIN_MID + code)
            row[:] = [scale * (pivot + ratio * (value - pivot)) for value in row]
    data["source"] = f"{data['source']}; ring varied by the logic bench (scale {scale}, kvco {kvco}, law {law})"
    return data


def write_parameters(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    model_params.load(path)
    return path


def span_count(p, band, gain, n_cycles=128):
    """div4 edges between vlo and vhi in n_cycles reference cycles, as the trim counts them."""
    tuning = curve(p, band, gain)
    span = tuning(p.presets_v["vhi"]) - tuning(p.presets_v["vlo"])
    return 2 * span / 4 * n_cycles * p.tref_s


def reach_drift(p, n, band, gain, beyond):
    """The ring drift that leaves the loop `beyond` (relative) too fast at the bottom of the detector's range.

    The whole window discharges C1 once the reference edge comes after it, so vs and vc cannot go lower.
    """
    target = n * p.fref_hz * (1 + beyond)
    close = p.detector.close[n]
    window = close.cycles / target + close.delay_s - p.divider_delay_s - p.detector.open_delay_s
    vs_low = Discharge(p)(p.vdd, window)
    vc_low = vs_low + p.filter.offset_v / p.filter.share
    return target / curve(p, band, gain)(vc_low) - 1, vc_low


def targets_for(p, n):
    """The two Δcount targets for N from the model, below and above vpivot, as the registers take them."""
    result = targets(p, n)
    return int(round(result.below)), int(round(result.above))


# Bench side, run inside the simulator

class Bench:
    """One reference period at a time: the model's edges in, the logic's codes back to the model."""

    def __init__(self, dut, p, n, say=print):
        self.dut = dut
        self.p = p
        self.n = n
        self.say = say
        self.loop = Loop(p, n)
        self.tref_ps = int(round(p.tref_s * 1e12))
        self.now = int(get_sim_time("ps"))
        self.origin = self.now + 1000
        self.handles = {name: getattr(dut, name) for name in OUTPUTS + INPUTS + ("rst_n",)}
        self.pending = []
        self.div4_level = 0
        self.div4_stopped = False
        self.div4_edges = 0
        self.runt_every = 0
        self.hit_mask = 0
        self.close_cycle = None
        self.operations = deque()
        self.read_address = STATUS
        self.read_value = None
        self.parked = 0
        self.wrote = False
        self.status = None
        self.enable_cycle = None
        self.lock_cycle = None
        self.ever_locked = False
        self.cycles = 0
        self.state = {}
        self.failures = []

    # Checks

    def check(self, name, condition, detail=""):
        if not condition:
            self.failures.append(f"{name}: {detail}" if detail else name)
            self.say(f"FAILED {name} {detail}")
        return bool(condition)

    # Signal driving

    def _set(self, name, value):
        self.handles[name].value = value

    def _sample(self):
        state = {}
        for name in OUTPUTS:
            value = self.handles[name].value
            state[name] = int(value) if value.is_resolvable else None
        self.state = state

    def _apply_to_model(self):
        state = self.state
        loop = self.loop
        loop.enable = state["en"] or 0
        if state["band"] is not None:
            loop.band = state["band"]
        if state["gain"] is not None:
            loop.gain = state["gain"]
        loop.cal = 1 if state["cal"] is None else state["cal"]
        loop.calsel = state["calsel"] if state["calsel"] in (0, 1, 2) else 1
        n = DIVIDE_RATIOS.get(state["nsel"])
        if n is not None and n != loop.n:
            # The model takes N when it is built, so move its divider and phase decode by hand.
            loop.n = n
            loop.close = self.p.detector.close[n]
            loop.transfer = self.p.filter.transfer[n]
            self.n = n

    async def step(self):
        """Play one reference period of model edges into the logic."""
        cycle = self.loop.cycle()
        base = self.origin + int(round(cycle.t_ref * 1e12))
        end = base + self.tref_ps
        half = base + self.tref_ps // 2
        events = [(base, 0, "ref_clk", 1), (base + self.tref_ps // 4, 3, "hit", int(cycle.hit)),
                  (half, 1, "ref_clk", 0)]
        for time in cycle.div4_toggles:
            # A stopped div4 holds its level and drops the model's edges
            if self.div4_stopped:
                continue
            self.div4_level ^= 1
            self.div4_edges += 1
            edge = self.origin + int(round(time * 1e12))
            events.append((edge, 4, "div4", self.div4_level))

            # Add a runt pulse after every runt_every-th edge
            if self.runt_every and self.div4_edges % self.runt_every == 0:
                events.append((edge + RUNT_PS, 4, "div4", self.div4_level ^ 1))
                events.append((edge + 2 * RUNT_PS, 4, "div4", self.div4_level))
        if self.hit_mask:
            self.hit_mask -= 1
            events[1] = (events[1][0], 3, "hit", 0)
        for time in cycle.div_rises:
            rise = self.origin + int(round(time * 1e12))
            events.append((rise, 5, "div", 1))
            events.append((rise + self.tref_ps // 2, 5, "div", 0))
        events.extend(self.pending)
        events.sort()
        self.pending = [event for event in events if event[0] >= end]

        for time, _, name, value in events:
            if time >= end:
                break
            if time > self.now:
                await Timer(time - self.now, "ps")
                self.now = time
            if name == "ref_clk" and value == 0:
                self._sample()
                self._register_port()
            self._set(name, value)

        if self.now < end - 1:
            await Timer(end - 1 - self.now, "ps")
            self.now = end - 1
        self._apply_to_model()
        self.cycles += 1

        # Track enable, lock and the status register that the port rests on
        if self.state["en"] == 1 and self.enable_cycle is None:
            self.enable_cycle = self.cycles
        if self.state["cal"] == 0 and self.close_cycle is None:
            self.close_cycle = self.cycles
        if self.locked and self.lock_cycle is None:
            self.lock_cycle = self.cycles
            self.lock_vc = self.loop.vc
        self.ever_locked = self.ever_locked or self.locked
        # A write moves the port off STATUS for a cycle, so the port parks again after it
        parked = self.read_address == STATUS and not self.operations and not self.wrote
        self.parked = self.parked + 1 if parked else 0
        self.wrote = False
        self.status = self.state["reg_rdata"] if self.parked > 2 else None
        return cycle

    def _register_port(self):
        if self.read_value == "sample":
            value = self.handles["reg_rdata"].value
            self.read_value = int(value) if value.is_resolvable else None
        if self.operations:
            address, data = self.operations.popleft()
            self.wrote = True
            self._set("reg_write", 1)
            self._set("reg_addr", address)
            self._set("reg_wdata", data)
        else:
            self._set("reg_write", 0)
            self._set("reg_addr", self.read_address)

    # Register port

    def write(self, address, data):
        self.operations.append((address, data))

    async def flush(self):
        while self.operations:
            await self.step()
        await self.step()

    async def read(self, address):
        await self.flush()
        self.read_address = address
        await self.step()
        self.read_value = "sample"
        await self.step()
        await self.step()
        value = self.read_value
        self.read_address = STATUS
        return value

    # Sequences

    async def reset(self, cycles=4):
        self.handles["rst_n"].value = 0
        for _ in range(cycles):
            await self.step()
        self.handles["rst_n"].value = 1
        await self.step()

    async def configure(self, n, targets=None, relock=True, override=None):
        self.write(NSEL, NSEL_CODES[n])
        if targets is None:
            targets = targets_for(self.p, n)
        below, above = TARGETS[n]
        self.write(below, targets[0])
        self.write(above, targets[1])
        if override is not None:
            self.write(OVERRIDE, override)
        self.write(CONTROL, ENABLE | (RELOCK if relock else 0))
        await self.flush()
        return targets

    async def start(self):
        self.write(COMMAND, START)
        await self.flush()

    async def run_until(self, condition, limit):
        """Step until condition(bench) holds, at most limit reference cycles; the count taken, or None."""
        for count in range(1, limit + 1):
            await self.step()
            if condition(self):
                return count
        return None

    @property
    def locked(self):
        return self.state.get("lock") == 1

    @property
    def failed(self):
        """Failed, or timed out waiting for lock, which with relock enabled starts a new calibration at once."""
        return self.status is not None and bool(self.status & (STATUS_FAILED | STATUS_TIMEOUT))

    def clear_marks(self):
        self.enable_cycle = None
        self.lock_cycle = None
        self.close_cycle = None
        self.ever_locked = False


async def cold_start(bench, n, limit, targets=None, relock=True, override=None):
    """Reset, program and start the logic, then run to lock or failure; what was measured."""
    await bench.reset()
    bench.clear_marks()
    targets = await bench.configure(n, targets, relock=relock, override=override)
    await bench.start()
    waited = await bench.run_until(lambda b: b.locked or b.failed, limit)
    status = await bench.read(STATUS)
    result = {
        "n": n,
        "targets": list(targets) if targets is not None else None,
        "locked": bench.locked,
        "lock_cycles": None,
        "lock_s": None,
        "band": bench.state.get("band"),
        "gain": bench.state.get("gain"),
        "vc_v": bench.lock_vc if bench.lock_cycle is not None else bench.loop.vc,
        "status": status,
        "failed": bool(status is not None and status & (STATUS_FAILED | STATUS_TIMEOUT)),
        "reason": reason_text(status),
        "close_to_lock_cycles": None,
    }
    if waited is not None and bench.locked:
        cycles = bench.lock_cycle - bench.enable_cycle
        result.update(lock_cycles=cycles, lock_s=cycles * bench.p.tref_s)
        if bench.close_cycle is not None:
            result["close_to_lock_cycles"] = bench.lock_cycle - bench.close_cycle
    return result


def reason_text(status):
    """The failure reason that a status word gives; a time-out that restarted the calibration counts too."""
    if status is None:
        return None
    code = (status >> 4) & 0x7
    if code == 0 and status & STATUS_TIMEOUT:
        code = REASON_NO_LOCK
    return REASONS.get(code, "unknown")


# Simulator runs

def build(folder):
    """Compile the RTL for Icarus in folder; the runner."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sorted(RTL.glob("*.sv")), hdl_toplevel=TOP, build_dir=Path(folder) / "sim_build",
                 timescale=("1ps", "1ps"), build_args=["-g2012"], always=True, log_file=Path(folder) / "build.log")
    return runner


def simulate(folder, settings, testcase=None, test_filter=None, runner=None, log_file="cases.log"):
    """Run the chosen cocotb tests in folder; each case's result, read from its file.

    With log_file None the simulator writes to this process's output, with cocotb's own log at warnings only.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results"
    results.mkdir(exist_ok=True)
    for stale in results.glob("*.json"):
        stale.unlink()
    runner = runner or build(folder)
    environment = {
        "WENMERE_RESULTS": str(results),
        "WENMERE_SETTINGS": json.dumps(settings),
        "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")]),
    }
    if log_file is None:
        environment["COCOTB_LOG_LEVEL"] = "WARNING"
    runner.test(test_module="cases", hdl_toplevel=TOP, testcase=testcase, test_filter=test_filter,
                test_dir=folder, build_dir=folder / "sim_build", extra_env=environment, seed=1,
                log_file=None if log_file is None else folder / log_file)
    return {path.stem: json.loads(path.read_text()) for path in sorted(results.glob("*.json"))}


def run_cold_start(params_path, n, limit_cycles, folder, targets=None):
    """Cold start of the logic around the model at N, under Icarus in its own folder.

    targets, when given, are the (below, above) count targets written to the registers before the
    start; without them the bench's own targets apply. Returns lock_s (None without lock), band,
    gain, vc_v at lock, locked, failed and reason.
    """
    if n not in NSEL_CODES:
        raise ValueError(f"N = {n!r} is not one of {sorted(NSEL_CODES)}")
    params_path = Path(params_path).resolve()
    model_params.load(params_path)
    settings = {"params": str(params_path), "n": n, "limit": int(limit_cycles)}
    if targets is not None:
        settings["targets"] = [int(targets[0]), int(targets[1])]
    results = simulate(folder, settings, testcase="cold_start", log_file="cold_start.log")
    if "cold_start" not in results:
        raise RuntimeError(f"the cold start left no result in {folder}")
    return results["cold_start"]
