"""Model bench tests."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "cold"

[[spec]]
name = "jitter"
max = 4
corners = ["cold", "ss"]

[[spec]]
name = "lock_time"
max = 5

[[spec]]
name = "stray"
max = 5
corners = ["ss", "hot"]

[[spec]]
name = "empty"
max = 5
corners = []
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


# Corners of a row

def test_jitter_corners_come_from_the_project_limits():
    assert bench.row_corners("jitter") == ["ss", "ss_cold"]


def test_row_corners_keep_the_row_own_list(limits):
    assert bench.row_corners("jitter", limits) == ["cold", "ss"]


def test_row_without_corners_holds_at_every_corner(limits):
    assert bench.row_corners("lock_time", limits) == ["tt", "ss", "cold"]


@pytest.mark.parametrize("row, match", [("stray", "hot"), ("empty", "list of corner names"), ("missing", "no row")])
def test_row_corners_refuse_unknown_rows_and_corners(limits, row, match):
    with pytest.raises(bench.BenchFailed, match=match):
        bench.row_corners(row, limits)


def test_row_corners_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = 'jitter'\n")
    with pytest.raises(bench.BenchFailed, match="cannot be read"):
        bench.row_corners("jitter", path)
    with pytest.raises(bench.BenchFailed, match="cannot be read"):
        bench.row_corners("jitter", tmp_path / "none.toml")


# A ratio that does not lock

def parameters():
    from model import params
    return params.load(ROOT / "tests" / "cases" / "model_tt.json")


def test_unlocked_gives_reason_counts_and_reach():
    result = {"locked": False, "failed": True, "reason": "ring too slow at vhi", "band": 15, "gain": 8,
              "search_count": 301, "low_count": 1150, "high_count": 1262}
    text = bench.unlocked(result, 20, parameters())
    assert "failed its calibration (ring too slow at vhi) at band 15, gain 8" in text
    assert "301 div4 edges in the band search's last 32 cycles against 320" in text
    assert "1150 at vlo and 1262 at vhi in 128 cycles against 1280 with a margin of 7" in text
    assert "against 5.0000 GHz" in text


def test_unlocked_says_when_the_counts_are_missing():
    result = {"locked": False, "failed": False, "reason": "none", "band": 3, "gain": 8, "search_count": None,
              "low_count": 700, "high_count": 800}
    text = bench.unlocked(result, 12, parameters())
    assert "neither locked nor failed" in text and "counts could not be read" in text


# Exit status

@pytest.mark.parametrize("unlocked, failures, status", [({}, [], 0), ({20: "too slow"}, [], 0),
                                                        ({}, ["jitter at N 12: stopped"], 1),
                                                        ({12: "too fast"}, ["the mismatch step failed"], 1)])
def test_only_a_failed_run_fails_the_bench(monkeypatch, capsys, tmp_path, unlocked, failures, status):
    monkeypatch.setattr(bench, "Session", lambda corner, folder, say: None)
    results = {"figures": {"lock_us": 4.056}, "unlocked": unlocked, "failures": failures}
    monkeypatch.setattr(bench, "run_model_bench", lambda session, say: results)
    monkeypatch.setattr("sys.argv", ["model.py", "--folder", str(tmp_path)])
    assert bench.main() == status
    printed = capsys.readouterr().out
    assert "lock_us = 4.056" in printed
    for n in unlocked:
        assert f"not locked at N {n}" in printed
    for failure in failures:
        assert f"failed: {failure}" in printed


# Divider cycles in a timing run

def square(time, rises, width):
    level = np.zeros_like(time)
    for rise in rises:
        level[(time >= rise) & (time < rise + width)] = 0.7
    return level


def timing_waves(stop, transfer_end):
    """Ring at 16 times the reference, div every 16 ring edges, and the phases after each div."""
    time = np.arange(0, stop, 1e-12)
    ring = 0.05e-9 + np.arange(0, stop, 0.25e-9)
    divs = ring[1::16]
    waves = {"time": time, "v(ckp)": square(time, ring, 0.125e-9), "v(div)": square(time, divs, 2e-9)}
    waves["v(phe)"] = square(time, divs + 0.01e-9, 3.0e-9)
    waves["v(pht)"] = square(time, divs + 3.1e-9, transfer_end - 3.1e-9)
    waves["v(php)"] = square(time, divs + transfer_end + 0.05e-9, 0.1e-9)
    waves["v(pdref)"] = square(time, divs + 2e-9, 1e-9)
    return waves


def test_cycles_drop_a_transfer_after_the_last_ring_edge():
    probe = bench.Bench.__new__(bench.Bench)
    probe.vdd = 0.7
    ring, found = probe.cycles(timing_waves(16e-9, 3.45e-9), 16)
    assert [round(cycle["div"] * 1e9, 1) for cycle in found] == [4.3, 8.3, 12.3]
    assert ring[-1] == pytest.approx(15.8e-9, abs=2e-12)

    # The same run with the transfer ending after the last ring edge loses its last cycle
    _, found = probe.cycles(timing_waves(16e-9, 3.55e-9), 16)
    assert [round(cycle["div"] * 1e9, 1) for cycle in found] == [4.3, 8.3]


# Jitter at the worst seed

def seed_parameters(tmp_path, scale, seed):
    import json
    from model import params
    data = json.loads((ROOT / "tests" / "cases" / "model_tt.json").read_text())
    data["detector"]["ipd_a"] = [value * scale for value in data["detector"]["ipd_a"]]
    path = tmp_path / f"params_tt_seed{seed}.json"
    path.write_text(json.dumps(data))
    return params.load(path)


@pytest.mark.parametrize("order", [(3, 9), (9, 3)])
def test_lock_jitter_takes_the_row_at_the_lowest_bandwidth_seed(monkeypatch, tmp_path, order):
    import json
    from types import SimpleNamespace
    from model import analysis
    from wenmere import noise

    # A flat noise section, the same for every seed
    freq = noise.OUTPUT_FREQ_HZ
    flat = np.full(freq.size, 1e-34)
    section = noise.section(freq, 1e-14 * (1e6 / freq) ** 2, {name: flat for name in noise.INPUT_SOURCES},
                            1e-15 * (1e6 / freq) ** 2, {name: flat for name in noise.OUTPUT_SOURCES})
    details = {"ring_correlated_rad2_per_hz": (2e-14 * (1e6 / freq) ** 2).tolist(), "lock_offset_s": 1.2e-9,
               "ipd_a": 30e-6, "sink_current_a": 2.2e-3, "ring_current_sensitivity": 0.64,
               "ring_current_unity_rad2_per_hz": (1e-15 / 0.64 ** 2 * (1e6 / freq) ** 2).tolist()}
    monkeypatch.setattr(noise, "measure_details", lambda *args, **kwargs: (section, details))

    path = tmp_path / "params_tt.json"
    path.write_text((ROOT / "tests" / "cases" / "model_tt.json").read_text())
    vc = 0.42
    seeds = {seed: seed_parameters(tmp_path, scale, seed) for seed, scale in zip(order, (0.8, 1.2))}
    bandwidths = {seed: analysis.bandwidth_mhz(p, 16, 7, 8, vc) for seed, p in seeds.items()}
    low = min(bandwidths, key=bandwidths.get)
    assert low == order[0]
    results = {"band": 7, "gain": 8, "vc": vc, "seeds": seeds, "bandwidths": bandwidths}
    session = SimpleNamespace(corner="tt")
    probe = SimpleNamespace(presets={}, noise_state=lambda: {}, folder=tmp_path)
    found = bench.lock_jitter(session, probe, path, results, lambda text: None)

    correlated = dict(section, ring_rad2_per_hz=details["ring_correlated_rad2_per_hz"])
    expected = noise.jitter_shares(seeds[low], correlated, 16, 7, 8, vc)
    nominal = noise.jitter_shares(results["parameters"], correlated, 16, 7, 8, vc)
    assert found["jitter_seed"] == low
    assert found["jitter_ps"] == pytest.approx(expected["total"])
    assert found["jitter_nominal_ps"] == pytest.approx(nominal["total"])
    assert abs(found["jitter_ps"] - found["jitter_nominal_ps"]) > 1e-3
    for name in noise.SHARES:
        assert found[f"jitter_{name}_ps"] == pytest.approx(expected[name])
    assert found["lock_offset_ps"] == pytest.approx(1200.0)
    assert found["jitter_unity_sensitivity_ps"] > found["jitter_ps"]
    saved = json.loads((tmp_path / "noise_tt.json").read_text())
    assert saved["params"].endswith(f"params_tt_seed{low}.json") and saved["jitter_ps"]["total"] == found["jitter_ps"]
