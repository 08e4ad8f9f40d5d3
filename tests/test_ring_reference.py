"""Ring reference step bench measurements."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from wenmere.measure import WaveformError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ring_reference_bench", ROOT / "benches" / "ring_reference.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7
LEVEL = 180e-6
SETTLE = 300
AFTER = 50


def waves(deviation, periods=SETTLE + AFTER, step=0.05e-9):
    """A reference square wave and a branch current of LEVEL times (1 + deviation(time after the step))."""
    edges = 0.5e-9 + bench.TREF / 2 + bench.TREF * np.arange(periods + 1)
    edges[SETTLE:] += bench.STEP_S
    step_at = edges[SETTLE]
    time = np.arange(0.0, edges[-1] + bench.TREF / 2, step)
    index = np.searchsorted(edges, time, side="right") - 1
    phase = time - edges[np.clip(index, 0, None)]
    high = (index >= 0) & (phase < bench.TREF / 2)
    current = LEVEL * (1 + deviation(time - step_at))
    return {"time": time, "v(refs)": np.where(high, VDD, 0.0), bench.CURRENT.lower(): -current,
            "v(xring.xreference.x)": np.full(time.size, 0.35), "v(xring.xreference.vgate)": np.full(time.size, 0.27)}, step_at


def dip(size):
    """A deviation of size from 40 to 80 ns after the step, none elsewhere."""
    return lambda after: np.where((after > 40e-9) & (after < 80e-9), size, 0.0)


def test_level_and_a_dip_after_the_step_known_answer():
    found = bench.measure(*waves(dip(-100e-6)), VDD)
    assert found["level_ua"] == pytest.approx(180.0, rel=1e-6)
    assert found["largest_ppm"] == pytest.approx(-100.0, rel=0.05)
    assert 40 < found["largest_at_ns"] < 90
    assert abs(found["at_160ns_ppm"]) < 1
    assert abs(found["judged_ptp_ppm"]) < 1
    assert abs(found["start_1us_ppm"]) < 1


def test_sign_of_the_move_follows_the_current():
    found = bench.measure(*waves(dip(+250e-6)), VDD)
    assert found["largest_ppm"] == pytest.approx(250.0, rel=0.05)


def test_a_ramp_through_the_judged_window_gives_its_spread():
    found = bench.measure(*waves(lambda after: np.where(after > 0, 1e-3 * after / 200e-9, 0.0)), VDD)
    assert found["judged_ptp_ppm"] == pytest.approx(200.0, rel=0.1)
    assert found["at_160ns_ppm"] == pytest.approx(800.0, rel=0.05)


def test_start_offset_at_one_microsecond():
    step_at = 0.5e-9 + bench.TREF / 2 + bench.TREF * SETTLE + bench.STEP_S
    start = bench.EN_S + bench.START_CHECK_S
    data, found_step = waves(lambda after: np.where(after + step_at < start + 100e-9, 2e-3, 0.0))
    assert found_step == pytest.approx(step_at)
    found = bench.measure(data, step_at, VDD)
    assert found["start_1us_ppm"] == pytest.approx(2000.0, rel=0.05)


def test_period_means_of_a_ramp():
    time = np.linspace(0.0, 8e-9, 801)
    means = bench.period_means(time, time * 1e9, np.array([0.0, 4e-9, 8e-9]))
    assert means == pytest.approx([2.0, 6.0], rel=1e-6)


def test_too_short_a_run_fails():
    data, step_at = waves(dip(0.0), periods=SETTLE + 20)
    with pytest.raises(WaveformError):
        bench.measure(data, step_at, VDD)


def test_empty_period_and_nan_fail():
    time = np.linspace(0.0, 8e-9, 801)
    with pytest.raises(WaveformError):
        bench.period_means(time, time, np.array([0.0, 1e-13, 8e-9]))
    values = time.copy()
    values[100] = np.nan
    with pytest.raises(WaveformError):
        bench.period_means(time, values, np.array([0.0, 4e-9, 8e-9]))


def test_missing_reference_fails():
    data, step_at = waves(dip(0.0))
    data["v(refs)"] = np.zeros(data["time"].size)
    with pytest.raises(WaveformError):
        bench.measure(data, step_at, VDD)
