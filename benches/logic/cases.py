"""Cases of the logic bench"""
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.types import Logic, LogicArray

import harness
from harness import (CLEAR, COMMAND, CONTROL, ENABLE, HIGH_COUNT, LOW_COUNT, NSEL, NSEL_CODES, OVERRIDE,
                     OVERRIDE_BAND, OVERRIDE_GAIN, RELOCK, SEARCH_COUNT, START, STATUS, STATUS_BUSY, STATUS_ERROR,
                     STATUS_FAILED, STATUS_LOSS, STATUS_TIMEOUT, TARGETS)
from model import params as model_params

SETTINGS = json.loads(os.environ.get("WENMERE_SETTINGS", "{}"))
RESULTS = Path(os.environ.get("WENMERE_RESULTS", "."))
PARAMS = Path(SETTINGS.get("params_dir", harness.ROOT / "tests" / "cases"))

COLD_LIMIT = 2000          # reference cycles to lock from cold, 8 us
HOLD_CYCLES = 96           # reference cycles that lock must hold after it is asserted
LOSS_LIMIT = 1500          # reference cycles for a loss of lock to show
RESTART_CYCLES = 8         # reference cycles from a loss to the next calibration
REACH_MARGIN_RELATIVE = 0.01
VLO_PRESET, VPIVOT_PRESET, VHI_PRESET = 0b00, 0b01, 0b10
REASON_TOO_FAST, REASON_TOO_SLOW = 1, 2
FASTEST_SCALE = 1.12       # takes div4 at band 8 and ff past 1.5 GHz
LOCK_TIMEOUT = 128         # reference cycles from the close to the lock time-out
RUNT_EVERY = 16            # div4 edges between runt pulses, which read the ring 12.5 % fast
SLOW_DIP = -0.10           # ring step beyond the loop's reach, which stops it tracking
SLOW_DIP_CYCLES = 32       # reference cycles that the dip lasts
RING_SETTLED = 1e-3        # the ring's relative error at the end of the start step
NEAR_PIVOT_TARGETS = (115, 83)  # below and above vpivot, 32 counts apart
RESOLUTION_SCALES = 8      # ring scales for the count resolution
RESOLUTION_SCALE_STEP = 3.7e-3  # 3.6 edges at vlo in 128 cycles, so the fractions spread

RESET_VALUES = {CONTROL: 0x0000, NSEL: 0x0001, OVERRIDE: 0x0088, 0x04: 74, 0x05: 74, 0x06: 99, 0x07: 99,
                0x08: 124, 0x09: 124}


def say(text):
    print(text, flush=True)


def record(name, result):
    (RESULTS / f"{name}.json").write_text(json.dumps(result, indent=1))


def parameters(corner, name, **vary):
    """The corner's parameter set, with its ring varied for this case when asked."""
    path = PARAMS / f"params_{corner}.json"
    if vary:
        data = harness.vary_ring(harness.read_parameters(path), **vary)
        path = harness.write_parameters(data, RESULTS / "params" / f"{name}.json")
    return model_params.load(path)


def side_target(result, status):
    """The target of the side of vpivot that the calibration chose."""
    above = bool(status >> 9 & 1)
    return result["targets"][1 if above else 0], above


async def hold_lock(bench, name, cycles=HOLD_CYCLES):
    """Check that lock holds with N ring cycles in every reference period."""
    dropped = 0
    wrong = 0
    for _ in range(cycles):
        cycle = await bench.step()
        dropped += not bench.locked
        wrong += abs(cycle.ring_cycles - bench.n) > 1
    held = bench.check(f"{name}: lock holds for {cycles} cycles", dropped == 0, f"dropped in {dropped} cycles")
    bench.check(f"{name}: N ring cycles a period in lock", wrong == 0, f"{wrong} periods off")
    return held


async def lock_case(dut, name, corner, n, relock=True, **vary):
    """Cold start to lock, then the checks every locking case shares."""
    p = parameters(corner, name, **vary)
    bench = harness.Bench(dut, p, n, say=say)
    result = await harness.cold_start(bench, n, COLD_LIMIT, relock=relock)
    locked = bench.check(f"{name}: locks within {COLD_LIMIT} cycles", result["locked"],
                         f"status {result['status']}, reason {result['reason']}")
    if locked:
        say(f"{name}: locked in {result['lock_s'] * 1e6:.3f} us at band {result['band']}, gain {result['gain']}, "
            f"vc {result['vc_v']:.4f} V")
        await hold_lock(bench, name)
        vc = bench.loop.vc
        bench.check(f"{name}: vc between vlo and vhi", p.presets_v["vlo"] <= vc <= p.presets_v["vhi"],
                    f"vc {vc:.4f} V")
    bench.check(f"{name}: calibration not failed", not result["failed"], result["reason"])
    return bench, result, p


def finish(name, bench, result=None, **extra):
    result = dict(result or {})
    result.update(extra)
    result["failures"] = bench.failures
    record(name, result)


@cocotb.test()
async def reset_unknowns(dut):
    """Count outputs left unknown by a reset with every other input unknown."""
    unknown = Logic("X")

    def drive_unknown(names):
        for name in names:
            handle = getattr(dut, name)
            width = len(handle)
            handle.value = unknown if width == 1 else LogicArray("X" * width)

    def count_unknown():
        names = [name for name in harness.OUTPUTS if not getattr(dut, name).value.is_resolvable]
        return len(names), names

    # Hold reset with every input unknown
    drive_unknown(harness.INPUTS)
    dut.rst_n.value = 0
    await Timer(20, "ns")
    in_reset, names_in_reset = count_unknown()

    # Release it under a running reference, with the divider and detector inputs still unknown
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    for _ in range(2):
        dut.ref_clk.value = 1
        await Timer(2, "ns")
        dut.ref_clk.value = 0
        await Timer(2, "ns")
    dut.rst_n.value = 1
    for _ in range(8):
        dut.ref_clk.value = 1
        await Timer(2, "ns")
        dut.ref_clk.value = 0
        await Timer(2, "ns")
    released, names_released = count_unknown()
    say(f"reset: unknown outputs in reset {names_in_reset or 'none'}, after release {names_released or 'none'}")
    record("reset_unknowns", {"in_reset": in_reset, "released": released, "reset_unknowns": in_reset + released,
                              "failures": []})

    # Leave known levels for the cases after this one
    for name in harness.INPUTS:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(10, "ns")


# Cases

CASES = {}


def case(function):
    CASES[function.__name__] = function
    return function


def cold(corner, n):
    async def run(dut):
        name = f"cold_{corner}_{n}"
        bench, result, _ = await lock_case(dut, name, corner, n)
        finish(name, bench, result)
    CASES[f"cold_{corner}_{n}"] = run


for corner_name, divide in (("tt", 12), ("tt", 16), ("tt", 20), ("ff", 12), ("ss", 20)):
    cold(corner_name, divide)


def unreachable(label, n, scale, reason):
    async def run(dut):
        name = f"unreachable_{label}"
        p = parameters("tt", name, scale=scale)
        bench = harness.Bench(dut, p, n, say=say)
        result = await harness.cold_start(bench, n, COLD_LIMIT)
        await bench.run_until(lambda b: False, 200)
        status = await bench.read(STATUS)
        bench.check(f"{name}: calibration failed", status is not None and status & STATUS_FAILED, f"status {status}")
        bench.check(f"{name}: failure reason", status is not None and (status >> 4) & 7 == reason,
                    f"reason {result['reason']}")
        bench.check(f"{name}: never locks", not bench.ever_locked)
        bench.check(f"{name}: loop held open", bench.state["cal"] == 1)
        say(f"{name}: calibration {'failed' if result['failed'] else 'did not fail'} ({result['reason']})")
        finish(name, bench, result)
    CASES[f"unreachable_{label}"] = run


unreachable("slow", 20, 0.55, REASON_TOO_SLOW)
unreachable("fast", 12, 1.9, REASON_TOO_FAST)


def gain_case(label, n, kvco=1.0, law=1.0, code=None):
    async def run(dut):
        name = f"gain_{label}"
        vary = {"kvco": kvco, "law": law}
        if code is not None:
            # Scale the tuning gain so that the trim must take code 0 or 15
            nominal = parameters("tt", f"{name}_nominal")
            band = 8
            target = harness.targets_for(nominal, n)[0]
            span = harness.span_count(nominal, band, harness.GAIN_MID)
            vary["kvco"] = 16 * target / (span * (harness.GAIN_MID + code))
        bench, result, p = await lock_case(dut, name, "tt", n, **vary)
        if result["locked"]:
            status = await bench.read(STATUS)
            target, above = side_target(result, status)
            band, gain = bench.state["band"], bench.state["gain"]
            span = harness.span_count(p, band, gain)
            error = span / target - 1
            say(f"{name}: gain {gain}, span {span:.1f} counts against {target} "
                f"({'above' if above else 'below'} vpivot), error {100 * error:+.2f} %")

            # Compare with the next code towards the target, allowing two counts
            neighbour = gain + 1 if span < target else gain - 1
            if 0 <= neighbour <= 15:
                other = harness.span_count(p, band, neighbour) / target - 1
                bench.check(f"{name}: trimmed code nearer than code {neighbour}",
                            abs(error) <= abs(other) + 2 / target,
                            f"error {100 * error:+.2f} % against {100 * other:+.2f} %")
            if code is not None:
                bench.check(f"{name}: gain code {code}", bench.state["gain"] == code, f"gain {bench.state['gain']}")
        finish(name, bench, result, kvco=vary["kvco"], law=law)
    CASES[f"gain_{label}"] = run


gain_case("kvco_low", 16, kvco=0.7)
gain_case("kvco_high", 16, kvco=1.3)
gain_case("law_low", 16, law=0.7)
gain_case("law_high", 16, law=1.3)
gain_case("code_0", 16, code=0)
gain_case("code_15", 16, code=15)


def near_pivot(label, edges):
    async def run(dut):
        name = f"near_pivot_{label}"
        nominal = parameters("tt", f"{name}_nominal")
        count = 2 * harness.curve(nominal, 8, harness.GAIN_MID)(nominal.presets_v["vpivot"]) / 4 * 32 * nominal.tref_s
        scale = (16 * 16 + edges) / count
        p = parameters("tt", name, scale=scale)
        bench = harness.Bench(dut, p, 16, say=say)
        result = await harness.cold_start(bench, 16, COLD_LIMIT, targets=NEAR_PIVOT_TARGETS)
        bench.check(f"{name}: locks within {COLD_LIMIT} cycles", result["locked"],
                    f"status {result['status']}, reason {result['reason']}")
        if result["locked"]:
            await hold_lock(bench, name)
            band, gain = bench.state["band"], bench.state["gain"]
            target = sum(NEAR_PIVOT_TARGETS) / 2
            span = harness.span_count(p, band, gain)
            error = span / target - 1
            say(f"{name}: band {band} at {edges:+.1f} edges from the goal at vpivot, gain {gain}, span {span:.1f} "
                f"counts against the mean target {target:.0f}, error {100 * error:+.2f} %, vc {bench.loop.vc:.4f} V")

            # Compare with the next code towards the mean target, allowing two counts
            neighbour = gain + 1 if span < target else gain - 1
            if 0 <= neighbour <= 15:
                other = harness.span_count(p, band, neighbour) / target - 1
                bench.check(f"{name}: trimmed to the mean target, nearer than code {neighbour}",
                            abs(error) <= abs(other) + 2 / target,
                            f"error {100 * error:+.2f} % against {100 * other:+.2f} %")
        finish(name, bench, result, scale=scale, edges=edges)
    CASES[f"near_pivot_{label}"] = run


# A band whose count at vpivot lies within one edge of the goal can read on either side of it, so its
# lock point, next to vpivot, takes the mean of the two targets. The targets are split as widely as
# ss_cold's at N = 16, where the wrong side's target is 21 % off.
near_pivot("slow", -0.5)
near_pivot("fast", 0.5)


def sweep_case(index):
    async def run(dut):
        name = f"sweep_{index:+d}"
        scale = 1.005 ** index
        bench, result, _ = await lock_case(dut, name, "tt", 16, scale=scale)
        finish(name, bench, result, scale=scale)
    CASES[f"sweep_{index:+d}"] = run


for step_index in range(-8, 8):
    sweep_case(step_index)


def reach_case(label, beyond, must_lose=True, relock=True):
    async def run(dut):
        name = f"reach_{label}"
        bench, result, p = await lock_case(dut, name, "tt", 16, relock=relock)
        if result["locked"]:
            drift, vc_low = harness.reach_drift(p, bench.n, bench.state["band"], bench.state["gain"], beyond)
            say(f"{name}: drift {100 * drift:+.3f} % leaves the ring {100 * beyond:+.2f} % beyond the reach "
                f"(vc floor {vc_low:.4f} V)")
            bench.loop.drift = drift
            waited = await bench.run_until(lambda b: not b.locked, LOSS_LIMIT)
            if must_lose:
                bench.check(f"{name}: lock falls", waited is not None)
                if waited is not None:
                    say(f"{name}: lock fell {waited} cycles after the drift")
                    restarted = await bench.run_until(lambda b: b.state["cal"] == 1, RESTART_CYCLES)
                    if relock:
                        bench.check(f"{name}: calibration restarts", restarted is not None)
                    else:
                        bench.check(f"{name}: loop stays closed without relock", restarted is None)
                    status = await bench.read(STATUS)
                    bench.check(f"{name}: sticky loss of lock", status is not None and status & STATUS_LOSS,
                                f"status {status}")
                result["loss_cycles"] = waited
            else:
                bench.check(f"{name}: lock holds within reach", waited is None, f"lock fell after {waited} cycles")
        finish(name, bench, result, drift_beyond=beyond)
    CASES[f"reach_{label}"] = run


for percent in (2, 3, 4):
    reach_case(f"drift_{percent}pct", percent / 100)
for tenths in ("0.05", "0.1", "0.2"):
    reach_case(f"beyond_{tenths}pct", float(tenths) / 100)
reach_case("within_1pct", -REACH_MARGIN_RELATIVE, must_lose=False)
reach_case("drift_2pct_no_relock", 0.02, relock=False)


@case
async def reset_in_calibration(dut):
    name = "reset_in_calibration"
    p = parameters("tt", name)
    bench = harness.Bench(dut, p, 16, say=say)
    await bench.reset()
    bench.clear_marks()

    # Reset once in a band search count and once in a trim count
    for label, when in (("search", 64 + 8 + 20), ("trim", 64 + 160 + 8 + 60)):
        await bench.configure(16)
        await bench.start()
        await bench.run_until(lambda b: False, when)
        bench.handles["rst_n"].value = 0
        for _ in range(3):
            await bench.step()
        state = bench.state
        expected = {"en": 0, "nsel": 1, "band": 8, "gain": 8, "cal": 1, "calsel": VPIVOT_PRESET, "dccen": 0,
                    "lock": 0}
        wrong = {key: state[key] for key, value in expected.items() if state[key] != value}
        bench.check(f"{name}: outputs at reset values after a reset in the {label}", not wrong, str(wrong))
        bench.handles["rst_n"].value = 1
        await bench.step()
        for address, value in RESET_VALUES.items():
            read = await bench.read(address)
            bench.check(f"{name}: register {address:#04x} at reset after a reset in the {label}", read == value,
                        f"read {read}")

    # Calibrate again without another reset
    bench.clear_marks()
    targets = await bench.configure(16)
    await bench.start()
    waited = await bench.run_until(lambda b: b.locked or b.failed, COLD_LIMIT)
    bench.check(f"{name}: locks after the resets", waited is not None and bench.locked)
    result = {"targets": targets, "locked": bench.locked}
    if bench.locked:
        cycles = bench.lock_cycle - bench.enable_cycle
        result.update(lock_s=cycles * p.tref_s, band=bench.state["band"], gain=bench.state["gain"])
        say(f"{name}: locked in {result['lock_s'] * 1e6:.3f} us after the resets")
        await hold_lock(bench, name)
    finish(name, bench, result)


@case
async def register_errors(dut):
    name = "register_errors"
    p = parameters("tt", name)
    bench = harness.Bench(dut, p, 16, say=say)
    await bench.reset()

    async def snapshot():
        return {address: await bench.read(address) for address in RESET_VALUES}

    before = await snapshot()
    bench.check(f"{name}: reset values", before == RESET_VALUES, str(before))
    bad = [(STATUS, 0xFFFF, "read-only status"), (0x0B, 0x1234, "read-only codes"), (0x0C, 0x0005, "read-only count"),
           (0x10, 0x0001, "unmapped 0x10"), (0x1F, 0xFFFF, "unmapped 0x1f"), (TARGETS[16][0], 31, "target below 32"),
           (TARGETS[16][1], 512, "target above 511"), (TARGETS[12][0], 0xFFFF, "target 0xffff"),
           (NSEL, 0b11, "nsel 3")]
    for address, data, label in bad:
        bench.write(address, data)
        status = await bench.read(STATUS)
        bench.check(f"{name}: {label} sets the error bit", status is not None and status & STATUS_ERROR,
                    f"status {status}")
        after = await snapshot()
        bench.check(f"{name}: {label} changes nothing", after == before, f"{after}")
        bench.check(f"{name}: {label} leaves the outputs", bench.state["en"] == 0 and bench.state["nsel"] == 1)
        bench.write(COMMAND, CLEAR)
        status = await bench.read(STATUS)
        bench.check(f"{name}: error bit clears after {label}", status is not None and not status & STATUS_ERROR,
                    f"status {status}")

    # Accept the ends of the target range
    for data in (32, 511):
        bench.write(TARGETS[16][0], data)
        status = await bench.read(STATUS)
        read = await bench.read(TARGETS[16][0])
        bench.check(f"{name}: target {data} accepted", read == data and not status & STATUS_ERROR,
                    f"read {read}, status {status}")
    finish(name, bench)


@case
async def nsel_in_calibration(dut):
    name = "nsel_in_calibration"
    p = parameters("tt", name)
    bench = harness.Bench(dut, p, 16, say=say)
    await bench.reset()
    bench.clear_marks()
    for n in (16, 20):
        below, above = TARGETS[n]
        targets = harness.targets_for(p, n)
        bench.write(below, targets[0])
        bench.write(above, targets[1])
    await bench.configure(16)
    await bench.start()

    # Move to N = 20 in the band search
    await bench.run_until(lambda b: False, 64 + 40 + 16)
    band_before = bench.state["band"]
    bench.write(NSEL, NSEL_CODES[20])
    await bench.flush()
    restarted = await bench.run_until(lambda b: b.state["nsel"] == NSEL_CODES[20], 4)
    bench.check(f"{name}: nsel follows the write", restarted is not None)
    held = 0
    for _ in range(60):
        await bench.step()
        held += bench.state["band"] == 8 and bench.state["calsel"] == VPIVOT_PRESET
    bench.check(f"{name}: calibration restarts (band 8 at vpivot, left band {band_before})", held == 60,
                f"{held} of 60 cycles")

    # Write a target in the trim
    await bench.run_until(lambda b: b.state["calsel"] in (VLO_PRESET, VHI_PRESET), COLD_LIMIT)
    bench.write(TARGETS[20][0], harness.targets_for(p, 20)[0])
    restarted_at = bench.cycles + 1
    await bench.flush()
    held = 0
    for _ in range(60):
        await bench.step()
        held += bench.state["calsel"] == VPIVOT_PRESET and bench.state["cal"] == 1
    bench.check(f"{name}: a target write restarts the trim", held == 60, f"{held} of 60 cycles")

    waited = await bench.run_until(lambda b: b.locked or b.failed, COLD_LIMIT)
    bench.check(f"{name}: locks at N = 20", waited is not None and bench.locked and bench.n == 20)
    result = {"locked": bench.locked, "band": bench.state["band"], "gain": bench.state["gain"]}
    if bench.locked:
        result["lock_s"] = (bench.cycles - restarted_at) * p.tref_s
        say(f"{name}: locked in {result['lock_s'] * 1e6:.3f} us from the target write that restarted it")
        await hold_lock(bench, name)

        # A target write after calibration changes nothing in the loop
        bench.write(TARGETS[20][1], harness.targets_for(p, 20)[1])
        await bench.flush()
        await hold_lock(bench, f"{name} (target write in lock)", 64)
    finish(name, bench, result)


@case
async def count_fastest(dut):
    name = "count_fastest"
    p = parameters("ff", name, scale=FASTEST_SCALE)
    bench = harness.Bench(dut, p, 12, say=say)

    # Hold band 8 and gain 8 at ff, the fastest ring that the band search meets first, made faster still
    band, gain = 8, harness.GAIN_MID
    override = OVERRIDE_BAND | OVERRIDE_GAIN | gain << 4 | band
    result = await harness.cold_start(bench, 12, COLD_LIMIT, override=override)
    tuning = harness.curve(p, band, gain)
    for address, preset, window in ((SEARCH_COUNT, "vpivot", 32), (LOW_COUNT, "vlo", 128), (HIGH_COUNT, "vhi", 128)):
        frequency = tuning(p.presets_v[preset])
        expected = 2 * frequency / 4 * window * p.tref_s
        count = await bench.read(address)
        say(f"{name}: {count} div4 edges at {preset} in {window} cycles, {expected:.1f} expected "
            f"(div4 at {frequency / 4e9:.3f} GHz)")
        bench.check(f"{name}: count at {preset} within two edges", count is not None and abs(count - expected) <= 2,
                    f"{count} against {expected:.1f}")
    bench.check(f"{name}: too fast for N = 12", result["failed"] and result["reason"] == harness.REASONS[1],
                f"reason {result['reason']}")
    finish(name, bench, result)


# The trim's half-step decision needs each count to one edge (gain_law_low tied on counts that
# were always even), so every count here must lie within one edge of the ring's own.
@case
async def count_resolution(dut):
    name = "count_resolution"
    result = {"scales": [], "counts": []}
    failures = []
    for index in range(RESOLUTION_SCALES):
        scale = 1 + RESOLUTION_SCALE_STEP * index
        p = parameters("tt", f"{name}_{index}", scale=scale)
        bench = harness.Bench(dut, p, 16, say=say)
        bench.failures = failures

        # Hold band 8 and gain 8, so the trim counts once at vlo and once at vhi
        band, gain = 8, harness.GAIN_MID
        override = OVERRIDE_BAND | OVERRIDE_GAIN | gain << 4 | band
        await harness.cold_start(bench, 16, COLD_LIMIT, override=override)
        tuning = harness.curve(p, band, gain)
        counts, expected_counts = [], []
        for address, preset, window in ((SEARCH_COUNT, "vpivot", 32), (LOW_COUNT, "vlo", 128),
                                        (HIGH_COUNT, "vhi", 128)):
            expected = 2 * tuning(p.presets_v[preset]) / 4 * window * p.tref_s
            count = await bench.read(address)
            counts.append(count)
            expected_counts.append(f"{expected:.1f}")
            bench.check(f"{name}: count at {preset} within one edge at scale {scale:.4f}",
                        count is not None and abs(count - expected) <= 1, f"{count} against {expected:.2f}")
        say(f"{name}: ring scale {scale:.4f}, counts {counts} at vpivot, vlo and vhi against "
            f"{', '.join(expected_counts)}")
        result["scales"].append(scale)
        result["counts"].append(counts)
    finish(name, bench, result)


@case
async def override_in_search(dut):
    name = "override_in_search"
    p = parameters("tt", name)
    bench = harness.Bench(dut, p, 16, say=say)

    # Calibrate once without an override, for the codes it must reach
    plain = await harness.cold_start(bench, 16, COLD_LIMIT)
    bench.check(f"{name}: locks without the override", plain["locked"], plain["reason"])

    # Write the override once the search has left band 8
    await bench.reset()
    bench.clear_marks()
    await bench.configure(16)
    await bench.start()
    await bench.run_until(lambda b: b.state["band"] != 8, COLD_LIMIT)
    left_band = bench.state["band"]
    override = OVERRIDE_BAND | harness.GAIN_MID << 4 | 8
    bench.write(OVERRIDE, override)
    waited = await bench.run_until(lambda b: b.locked or b.failed, COLD_LIMIT)
    status = await bench.read(STATUS)
    locked = waited is not None and bench.locked
    say(f"{name}: override {override:#05x} written at band {left_band}, then "
        f"{'locked' if locked else 'no lock'} at band {bench.state['band']}, gain {bench.state['gain']} "
        f"({harness.reason_text(status)})")
    bench.check(f"{name}: locks after an override written in the search", locked, harness.reason_text(status))
    bench.check(f"{name}: codes of the calibration without the override",
                (bench.state["band"], bench.state["gain"]) == (plain["band"], plain["gain"]),
                f"band {bench.state['band']}, gain {bench.state['gain']} against {plain['band']}, {plain['gain']}")
    read = await bench.read(OVERRIDE)
    bench.check(f"{name}: override reads back", read == override, f"read {read}")

    # Take the override at the next calibration: band 8 from start to lock
    bench.clear_marks()
    await bench.start()
    bands = set()
    waited = await bench.run_until(lambda b: bands.add(b.state["band"]) or b.locked or b.failed, COLD_LIMIT)
    bench.check(f"{name}: next calibration holds the band override", bands == {8}, f"bands {sorted(bands)}")
    bench.check(f"{name}: locks with the override", waited is not None and bench.locked)
    result = {"plain_band": plain["band"], "plain_gain": plain["gain"], "band": bench.state["band"],
              "gain": bench.state["gain"], "locked": bench.locked}
    if bench.locked:
        result["lock_s"] = (bench.lock_cycle - bench.enable_cycle) * p.tref_s
    finish(name, bench, result)


@case
async def div4_stopped_restart(dut):
    name = "div4_stopped_restart"
    p = parameters("tt", name)
    bench = harness.Bench(dut, p, 16, say=say)
    await bench.reset()
    bench.clear_marks()
    await bench.configure(16)
    await bench.start()

    def requested():
        return dut.count_request.value.is_resolvable and int(dut.count_request.value) == 1

    # Stop div4 half way through the first search window
    await bench.run_until(lambda b: requested(), COLD_LIMIT)
    await bench.run_until(lambda b: False, 16)
    bench.div4_stopped = True
    say(f"{name}: div4 stopped 16 cycles into the first window")

    # Restart by command while it is stopped, and let it run again 2 cycles into the next window
    await bench.run_until(lambda b: False, 8)
    bench.write(COMMAND, START)
    await bench.flush()
    await bench.run_until(lambda b: not requested(), 8)
    waited = await bench.run_until(lambda b: requested(), COLD_LIMIT)
    bench.check(f"{name}: next window starts", waited is not None)
    await bench.run_until(lambda b: False, 2)
    bench.div4_stopped = False
    await bench.run_until(lambda b: not requested(), 64)
    await bench.run_until(lambda b: False, 8)

    # Compare the count with the edges that div4 gave inside the window
    count = await bench.read(SEARCH_COUNT)
    frequency = harness.curve(p, 8, harness.GAIN_MID)(p.presets_v["vpivot"])
    full = 2 * frequency / 4 * 32 * p.tref_s
    low = full * 28 / 32
    say(f"{name}: {count} div4 edges in the window after the restart, {full:.1f} in a whole window "
        f"(div4 ran for 30 of its 32 cycles)")
    bench.check(f"{name}: no more than a whole window", count is not None and count <= full + 2,
                f"{count} against {full:.1f}")
    bench.check(f"{name}: the edges after div4 ran again", count is not None and count >= low,
                f"{count} against {low:.1f}")
    finish(name, bench, {"count": count, "full_window": full})


async def runt_calibration(bench, relock):
    """Calibrate with runt pulses on div4; the cycles from the close to the first time-out or failure."""
    await bench.reset()
    bench.clear_marks()
    bench.runt_every = RUNT_EVERY
    await bench.configure(16, relock=relock)
    await bench.start()
    closed = await bench.run_until(lambda b: b.close_cycle is not None or b.failed, COLD_LIMIT)
    if closed is None or bench.close_cycle is None:
        return None, await bench.read(STATUS)
    ended = await bench.run_until(lambda b: b.state["cal"] == 1 or b.locked, 2 * LOCK_TIMEOUT)
    return ended, await bench.read(STATUS)


@case
async def runts_timeout(dut):
    name = "runts_timeout"
    p = parameters("tt", name)
    bench = harness.Bench(dut, p, 16, say=say)
    result = {}

    # Relock enabled: a time-out, then a new calibration
    ended, status = await runt_calibration(bench, relock=True)
    say(f"{name}: with relock, the loop closed and reopened {ended} cycles later, status {status:#06x}")
    bench.check(f"{name}: loop closed", bench.close_cycle is not None, harness.reason_text(status))
    bench.check(f"{name}: never locks with runts", not bench.ever_locked)
    bench.check(f"{name}: time-out within {LOCK_TIMEOUT} cycles of the close",
                ended is not None and ended <= LOCK_TIMEOUT + 4, f"{ended} cycles")
    bench.check(f"{name}: sticky time-out", status is not None and status & STATUS_TIMEOUT, f"status {status}")
    bench.check(f"{name}: new calibration", status is not None and status & STATUS_BUSY, f"status {status}")
    result["relock_cycles"] = ended

    # The sticky bit clears on command
    bench.write(COMMAND, CLEAR)
    status = await bench.read(STATUS)
    bench.check(f"{name}: time-out clears", status is not None and not status & STATUS_TIMEOUT, f"status {status}")

    # Relock disabled: the calibration fails with its own reason and holds the loop open
    ended, status = await runt_calibration(bench, relock=False)
    await bench.run_until(lambda b: False, 200)
    status = await bench.read(STATUS)
    say(f"{name}: without relock, the loop reopened {ended} cycles after the close ({harness.reason_text(status)})")
    bench.check(f"{name}: fails within {LOCK_TIMEOUT} cycles of the close without relock",
                ended is not None and ended <= LOCK_TIMEOUT + 4, f"{ended} cycles")
    bench.check(f"{name}: failed as no lock", status is not None and status & STATUS_FAILED
                and (status >> 4) & 7 == harness.REASON_NO_LOCK, f"status {status}")
    bench.check(f"{name}: loop held open", bench.state["cal"] == 1)
    bench.check(f"{name}: never locks without relock", not bench.ever_locked)
    result["fail_cycles"] = ended
    finish(name, bench, result)


@case
async def slow_lock(dut):
    name = "slow_lock"
    p = parameters("tt", name)
    bench = harness.Bench(dut, p, 16, say=say)
    plain = await harness.cold_start(bench, 16, COLD_LIMIT)
    nominal = plain["close_to_lock_cycles"]
    bench.check(f"{name}: locks without the steps", nominal is not None, plain["reason"])
    nominal = nominal or 64

    # Take the ring beyond reach for a while in the first lock window
    await bench.reset()
    bench.clear_marks()
    await bench.configure(16)
    await bench.start()
    await bench.run_until(lambda b: b.close_cycle is not None, COLD_LIMIT)
    steps = {nominal - 24: SLOW_DIP, nominal - 24 + SLOW_DIP_CYCLES: 0.0}
    for cycle in range(1, 2 * LOCK_TIMEOUT):
        if cycle in steps:
            bench.loop.drift = steps[cycle]
        await bench.step()
        if bench.locked or bench.state["cal"] == 1:
            break
    status = await bench.read(STATUS)
    close_to_lock = bench.lock_cycle - bench.close_cycle if bench.lock_cycle is not None else None
    say(f"{name}: locked {close_to_lock} cycles after the close, {nominal} without the steps "
        f"(status {status:#06x})")
    bench.check(f"{name}: locks", close_to_lock is not None, harness.reason_text(status))
    bench.check(f"{name}: later than without the steps", close_to_lock is not None and close_to_lock > nominal + 32,
                f"{close_to_lock} cycles")
    bench.check(f"{name}: no time-out", status is not None and not status & (STATUS_TIMEOUT | STATUS_FAILED),
                f"status {status}")
    result = {"close_to_lock_cycles": close_to_lock, "nominal_cycles": nominal}
    if bench.locked:
        result["lock_s"] = (bench.lock_cycle - bench.enable_cycle) * p.tref_s
        await hold_lock(bench, name)
    finish(name, bench, result)


def moving_ring(label, start_error):
    async def run(dut):
        name = f"moving_ring_{label}"
        p = parameters("tt", name)
        try:
            start_cycles = int(dut.START_CYCLES.value)
        except AttributeError:
            start_cycles = 64
        settled = harness.Bench(dut, p, 16, say=say)
        plain = await harness.cold_start(settled, 16, COLD_LIMIT)
        settled.check(f"{name}: a settled ring locks", plain["locked"], plain["reason"])

        # Start the ring off its final frequency, reaching 0.1 % at the end of the start step
        tau = start_cycles * p.tref_s / math.log(abs(start_error) / RING_SETTLED)
        bench = harness.Bench(dut, p, 16, say=say)
        bench.failures = settled.failures
        bench.loop.ring_start_error, bench.loop.ring_settle_tau_s = start_error, tau
        result = await harness.cold_start(bench, 16, COLD_LIMIT)
        say(f"{name}: ring {100 * start_error:+.0f} % at enable, tau {tau * 1e9:.2f} ns; band {result['band']}, "
            f"gain {result['gain']} against {plain['band']}, {plain['gain']} settled")
        bench.check(f"{name}: locks", result["locked"], f"status {result['status']}, reason {result['reason']}")
        bench.check(f"{name}: same band and gain as a settled ring",
                    (result["band"], result["gain"]) == (plain["band"], plain["gain"]),
                    f"band {result['band']}, gain {result['gain']}")
        if result["locked"]:
            await hold_lock(bench, name)
        finish(name, bench, result, start_error=start_error, tau_s=tau, settled_band=plain["band"],
               settled_gain=plain["gain"])
    CASES[f"moving_ring_{label}"] = run


# The ring's start-up error at enable on its own reference, the worst slow and fast side runs
moving_ring("slow", -0.40)
moving_ring("fast", 0.27)


@case
async def settle_timing(dut):
    name = "settle_timing"
    p = parameters("tt", name)
    bench = harness.Bench(dut, p, 16, say=say)
    try:
        start_cycles = int(dut.START_CYCLES.value)
    except AttributeError:
        start_cycles = 64
    await bench.reset()
    bench.check(f"{name}: low after reset", bench.state["settle"] == 0, f"settle {bench.state['settle']}")

    async def measure(label, action):
        """Cycles from the action to the rise of settle, and how long it stays high."""
        requests = []
        action()
        rise = await bench.run_until(lambda b: b.state["settle"] == 1, 8)
        high = await bench.run_until(lambda b: requests.append(int(dut.count_request.value)) or
                                     b.state["settle"] != 1, 4 * start_cycles)
        bench.check(f"{name}: rises on the {label}", rise is not None)
        bench.check(f"{name}: high for {start_cycles} cycles after the {label}", high == start_cycles,
                    f"{high} cycles")
        bench.check(f"{name}: no count while high after the {label}", not any(requests[:-1]))
        return rise, high

    # Start by command, through to lock
    bench.write(CONTROL, ENABLE | RELOCK)
    await bench.flush()
    bench.check(f"{name}: low while enabled and idle", bench.state["settle"] == 0)
    rise, high = await measure("start", lambda: bench.write(COMMAND, START))
    waited = await bench.run_until(lambda b: b.locked or b.failed or b.state["settle"] == 1, COLD_LIMIT)
    bench.check(f"{name}: low from the start step to lock", waited is not None and bench.locked and
                bench.state["settle"] == 0)
    say(f"{name}: settle rose {rise} cycles after the start and stayed high {high} cycles")

    # Restart with a new N in the band search
    bench.write(COMMAND, START)
    await bench.run_until(lambda b: False, start_cycles + 40)
    rise, high = await measure("restart by nsel", lambda: bench.write(NSEL, NSEL_CODES[20]))
    await bench.run_until(lambda b: False, 40)
    bench.check(f"{name}: low in the band search", bench.state["settle"] == 0)

    # Drop it with enable
    bench.write(COMMAND, START)
    await bench.run_until(lambda b: b.state["settle"] == 1, 8)
    await bench.run_until(lambda b: False, 10)
    bench.write(CONTROL, 0)
    fell = await bench.run_until(lambda b: b.state["settle"] == 0, 4)
    bench.check(f"{name}: falls with enable", fell is not None and fell <= 3, f"{fell} cycles")
    finish(name, bench, {"start_cycles": start_cycles, "rise_cycles": rise, "high_cycles": high})


for case_name, case_function in CASES.items():
    globals()[f"case_{case_name}"] = cocotb.test(name=case_name)(case_function)


@cocotb.test()
async def cold_start(dut):
    """Cold start to lock at one N, for the model bench."""
    p = model_params.load(SETTINGS["params"])
    bench = harness.Bench(dut, p, SETTINGS["n"], say=dut._log.info)
    result = await harness.cold_start(bench, SETTINGS["n"], SETTINGS["limit"], SETTINGS.get("targets"))

    # Read the calibration's counts, which say why a start that did not lock failed
    for key, address in (("search_count", SEARCH_COUNT), ("low_count", LOW_COUNT), ("high_count", HIGH_COUNT)):
        result[key] = await bench.read(address)
    dut._log.info("cold start: %s", result)
    record("cold_start", result)
