"""Phase8 bench measurement tests."""
import importlib.util
import json
import re
from pathlib import Path

import numpy as np
import pytest

from wenmere.measure import WaveformError
from wenmere.spice import SimulationFailed

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("phase8_bench", ROOT / "benches" / "phase8.py")
phase8 = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(phase8)

PERIOD = 250e-12
VDD = 0.7


def clock(delay, duty, cycles=14, step=0.25e-12, rise=12e-12):
    """A clock at PERIOD whose vdd/2 crossings rise at delay + k PERIOD and fall duty PERIOD later."""
    starts = delay + np.arange(-1, cycles + 1) * PERIOD
    corners = np.column_stack([starts - rise / 2, starts + rise / 2,
                               starts + duty * PERIOD - rise / 2, starts + duty * PERIOD + rise / 2]).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], len(starts))
    time = np.arange(0.0, cycles * PERIOD, step)
    return time, np.interp(time, corners, levels)


def phase_waves(offsets=None, duties=None, ring_offsets=None):
    """Eight outputs T/8 apart and six ring phases T/6 apart, each moved by its offset, with a 1 mA supply."""
    offsets = offsets or [0.0] * 8
    duties = duties or [0.5] * 8
    ring_offsets = ring_offsets or [0.0] * 6
    waves = {}
    for index, name in enumerate(phase8.OUTPUTS):
        waves["time"], waves[f"v({name})"] = clock(40e-12 + index * PERIOD / 8 + offsets[index], duties[index])
    for index, name in enumerate(phase8.RING_PHASES):
        _, waves[f"v({name})"] = clock(30e-12 + index * PERIOD / 6 + ring_offsets[index], 0.5)
    waves["i(vp8)"] = np.full_like(waves["time"], -1e-3)
    return waves


# Known answers

def test_even_phases_measure_zero():
    result = phase8.measure_phases(phase_waves(), VDD, 0.5e-9)
    assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert result["spacing_err"] < 0.01e-12
    assert result["duty_err"] < 0.01
    assert max(abs(value) for value in result["ring_spacing"]) < 0.01e-12
    assert result["power"] == pytest.approx(VDD * 1e-3, rel=1e-9)


def test_one_late_output_moves_two_steps_with_opposite_signs():
    offsets = [0.0] * 8
    offsets[3] = 2e-12
    result = phase8.measure_phases(phase_waves(offsets), VDD, 0.5e-9)
    spacing = np.array(result["spacing"]) * 1e12
    assert spacing[2] == pytest.approx(2.0, abs=0.01)
    assert spacing[3] == pytest.approx(-2.0, abs=0.01)
    assert np.all(np.abs(np.delete(spacing, [2, 3])) < 0.01)
    assert result["spacing_err"] * 1e12 == pytest.approx(2.0, abs=0.01)


def test_last_step_closes_on_the_first_output_a_period_on():
    offsets = [0.0] * 8
    offsets[7] = -1.5e-12
    spacing = np.array(phase8.measure_phases(phase_waves(offsets), VDD, 0.5e-9)["spacing"]) * 1e12
    assert spacing[6] == pytest.approx(-1.5, abs=0.01)
    assert spacing[7] == pytest.approx(1.5, abs=0.01)


def test_swapped_outputs_fail():
    offsets = [0.0] * 8
    offsets[2], offsets[3] = PERIOD / 8, -PERIOD / 8
    with pytest.raises(WaveformError, match="order"):
        phase8.measure_phases(phase_waves(offsets), VDD, 0.5e-9)


def test_duty_known_answer_and_sign():
    duties = [0.5] * 8
    duties[5] = 0.47
    duties[1] = 0.52
    result = phase8.measure_phases(phase_waves(duties=duties), VDD, 0.5e-9)
    assert result["duty"][5] == pytest.approx(47.0, abs=0.02)
    assert result["duty"][1] == pytest.approx(52.0, abs=0.02)
    assert result["duty_err"] == pytest.approx(3.0, abs=0.02)


def test_ring_spacing_known_answer():
    ring_offsets = [0.0] * 6
    ring_offsets[2] = 3e-12
    result = phase8.measure_phases(phase_waves(ring_offsets=ring_offsets), VDD, 0.5e-9)
    assert np.array(result["ring_spacing"]) * 1e12 == pytest.approx([0, 3, -3, 0, 0, 0], abs=0.01)


def test_spacing_errors_of_plain_times():
    means = [index * PERIOD / 8 for index in range(8)]
    means[4] += 1e-12
    errors = np.array(phase8.spacing_errors(means, PERIOD)) * 1e12
    assert errors == pytest.approx([0, 0, 0, 1, -1, 0, 0, 0], abs=1e-9)


# Spread over seeds

def test_seed_spread_known_answer_in_both_orders():
    errors = {1: [0.1e-12, -0.2e-12], 2: [0.3e-12, 0.0], 3: [-0.5e-12, 0.2e-12]}
    worst, sigma = phase8.seed_spread(errors)
    assert worst == pytest.approx(0.5e-12)
    assert sigma == pytest.approx(np.std([0.1, 0.3, -0.5], ddof=1) * 1e-12)
    assert phase8.seed_spread(dict(reversed(list(errors.items())))) == pytest.approx((worst, sigma))


def test_seed_spread_needs_two_seeds_and_equal_rows():
    with pytest.raises(WaveformError):
        phase8.seed_spread({1: [0.1e-12, 0.2e-12]})
    with pytest.raises(WaveformError):
        phase8.seed_spread({1: [0.1e-12, 0.2e-12], 2: [0.1e-12]})
    with pytest.raises(WaveformError):
        phase8.seed_spread({1: [0.1e-12, float("nan")], 2: [0.1e-12, 0.2e-12]})


# Missing or garbled input

def test_too_few_cycles_fail():
    waves = phase_waves()
    with pytest.raises(WaveformError, match="edges"):
        phase8.measure_phases(waves, VDD, 2.6e-9)


def test_missing_output_fails():
    waves = phase_waves()
    del waves["v(ph6)"]
    with pytest.raises(KeyError):
        phase8.measure_phases(waves, VDD, 0.5e-9)


def test_flat_output_fails():
    waves = phase_waves()
    waves["v(ph4)"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        phase8.measure_phases(waves, VDD, 0.5e-9)


def test_bad_period_fails():
    with pytest.raises(WaveformError):
        phase8.edge_means([np.arange(10) * PERIOD], 0.0, float("nan"))


# Search step and lock table

def test_next_vc_secant_and_first_step():
    slope = 0.2275
    first = phase8.next_vc([(0.40, 3.96e9)], 4.0e9, slope)
    assert first == pytest.approx(0.40 + (4.0 / 3.96 - 1) / slope)
    secant = phase8.next_vc([(0.40, 3.96e9), (0.45, 4.01e9)], 4.0e9, slope)
    assert secant == pytest.approx(0.44)


def test_band_toward_steps_up_for_a_slow_ring_and_down_for_a_fast_one():
    assert phase8.band_toward(4, 0.7476, 0.7) == 5
    assert phase8.band_toward(4, -0.0123, 0.7) == 3
    assert phase8.band_toward(4, 0.7, 0.7) == 5
    assert phase8.band_toward(4, 0.0, 0.7) == 3


def test_band_toward_fails_inside_the_supply_and_past_the_ends():
    with pytest.raises(SimulationFailed):
        phase8.band_toward(4, 0.35, 0.7)
    with pytest.raises(SimulationFailed):
        phase8.band_toward(15, 0.8, 0.7)
    with pytest.raises(SimulationFailed):
        phase8.band_toward(0, -0.1, 0.7)


def test_codes_table_covers_every_corner():
    table = json.loads(phase8.CODES.read_text())
    for corner in ("tt", "ss", "ff", "ss_cold", "ff_hot"):
        codes, _ = phase8.load_codes(corner)
        assert {str(ratio) for _, ratio in phase8.CASES} <= set(codes)
    assert re.search(r"commit [0-9a-f]{7}", table["source"])


def test_codes_unknown_corner_fails(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps({"corners": {"tt": {"12": {"band": 4, "gain": 5}}}}))
    with pytest.raises(SimulationFailed):
        phase8.load_codes("ss", path)
    with pytest.raises(SimulationFailed):
        phase8.load_codes("tt", path)


def test_instances_apart_gives_each_instance_a_copy():
    netlist = "\n".join([".subckt top a b", "x1 a b cell", "x2 b a cell", ".ends top",
                         ".subckt cell p q", "Nn p q q q nmos_lvt l=20n nfin=2", ".ends cell", ""])
    text, names = phase8.instances_apart(netlist, "cell")
    assert names == ["cell_x1", "cell_x2"]
    assert "x1 a b cell_x1" in text and "x2 b a cell_x2" in text
    assert text.count("Nn p q q q nmos_lvt") == 3
    with pytest.raises(SimulationFailed):
        phase8.instances_apart(netlist, "missing")


def seeds_only(tmp_path, monkeypatch, corner, *words):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_DIR": tmp_path,
                        "SIGNOFF_CORNER": corner, "WENMERE_RUN_CACHE": "off"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr("sys.argv", ["phase8.py", "--seeds-only", *words])
    monkeypatch.setattr(phase8, "lock", lambda *args, **kwargs: pytest.fail("no run is due"))
    return phase8.main()


def test_seeds_only_without_seeds_fails(tmp_path, monkeypatch, capsys):
    assert seeds_only(tmp_path, monkeypatch, "tt", "--seeds", "0", "--cases", "f3") == 1
    assert "needs one or more seeds" in capsys.readouterr().out


def test_seeds_only_off_the_seed_corner_fails(tmp_path, monkeypatch, capsys):
    assert seeds_only(tmp_path, monkeypatch, "ss", "--cases", "f5") == 1
    assert "run at tt only, not at ss" in capsys.readouterr().out
