#!/usr/bin/env python3
"""Ring tuning bench."""
import argparse
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenmere import ring  # noqa: E402
from wenmere.measure import WaveformError  # noqa: E402
from wenmere.spice import Session, SimulationFailed  # noqa: E402


def say(text):
    print(text, flush=True)


def figure(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}", flush=True)


def measure(session):
    presets = ring.presets(session, say)
    vlo, vpivot, vhi = presets["vlo"], presets["vpivot"], presets["vhi"]
    known, caps = {}, {}

    # Settle the ring's reference once, so every band run starts from its end
    say(f"ring: step 0, the ring's reference from enable for {ring.REFERENCE_STOP_S * 1e6:g} us")
    ring.reference_start(session, say)

    # Take every band at vpivot and gain 8, as the band search sees it
    say(f"ring: step 1, every band at vpivot and gain {ring.SEARCH_GAIN}")
    found = ring.sweep(session, range(ring.BANDS), [(ring.SEARCH_GAIN, vpivot)], say, known, "pivot", caps)
    pivot = [found[band][(ring.SEARCH_GAIN, vpivot)] for band in range(ring.BANDS)]

    # Measure Kvco at gain 8 on the bands the search keeps, as the trim does
    chosen = ring.trim_bands(pivot)
    say("ring: step 2, Kvco at gain 8 on the bands the search keeps: "
        + ", ".join(f"band {band} for N = {ratio}" for ratio, band in chosen.items()))
    slopes = ring.sweep(session, set(chosen.values()), [(ring.SEARCH_GAIN, vhi), (ring.SEARCH_GAIN, vlo)],
                        say, known, "kvco", caps)
    kvco8 = {band: (points[(ring.SEARCH_GAIN, vhi)] - points[(ring.SEARCH_GAIN, vlo)]) / (vhi - vlo)
             for band, points in slopes.items()}
    low, high, exact = ring.trim_range(pivot, kvco8)
    say(f"ring: the trim aims at Kvco/f = {ring.TRIM_KVCO_PER_F} /V within {100 * ring.TRIM_SPREAD:.0f}%; "
        f"exact codes {min(exact):.2f} to {max(exact):.2f}, so it can end on codes {low} to {high}")

    # Take both ends of every band at the lowest trim code, and the outer bands' reach at the highest
    say(f"ring: step 3, every band at vhi and vlo and gain {low}, bands 0 and 15 also at gain {high}")
    for band in range(ring.BANDS):
        points = [(low, vhi), (low, vlo)]
        if band == 0 and high != low:
            points.append((high, vlo))
        if band == ring.BANDS - 1 and high != low:
            points.insert(0, (high, vhi))
        found[band].update(ring.measure_band(session, band, points, known, say, "trim", caps))

    # Start the ring from equal sides over mismatch seeds, as the start step leaves it
    seeds = ring.START_SEEDS
    say(f"ring: step 4, start-up at band {ring.START_BAND}, gain {ring.SEARCH_GAIN}, vc at vpivot, every node "
        f"from zero with stage 1's sides {ring.START_IMBALANCE_V * 1e3:g} mV apart, over {len(seeds)} mismatch "
        f"seeds: threshold offsets on every ring and bias device, sigma {ring.START_SIGMA_MV:g} mV/sqrt(nfin), "
        f"seeds {', '.join(str(seed) for seed in seeds)}; each run lasts {ring.START_STOP_S * 1e9:g} ns and is "
        f"judged over its last {ring.START_JUDGE_S * 1e9:g} ns")
    start = ring.measure_start(session, vpivot, pivot[ring.START_BAND], seeds, say, caps)
    return presets, found, {"low": low, "high": high, "exact": exact, "kvco8": kvco8, "chosen": chosen}, start


def report(session, presets, found, trim, start, wall):
    vlo, vpivot, vhi = presets["vlo"], presets["vpivot"], presets["vhi"]
    bands = list(range(ring.BANDS))
    low, high = trim["low"], trim["high"]
    table = ring.table_from(found, bands, [low], [vlo, vhi])
    curves = ring.band_curves(table, low, vlo, vhi)
    pivot = [found[band][(ring.SEARCH_GAIN, vpivot)] for band in bands]

    # Print the band table
    say(f"ring: frequencies in GHz at {session.corner}, vpivot at gain {ring.SEARCH_GAIN}, vlo and vhi at gain {low}")
    say(f"{'band':>4} {'vlo':>8} {'vpivot':>8} {'vhi':>8} {'overlap %':>9}")
    for band in bands:
        share = f"{ring.overlap(curves[band:band + 2])[0]:9.1f}" if band + 1 < ring.BANDS else ""
        say(f"{band:4d} {curves[band][0] / 1e9:8.4f} {pivot[band] / 1e9:8.4f} {curves[band][1] / 1e9:8.4f} {share:>9}")
    for band, slope in sorted(trim["kvco8"].items()):
        say(f"ring: band {band} Kvco at gain {ring.SEARCH_GAIN} {slope / 1e9:.4f} GHz/V "
            f"({slope / pivot[band]:.4f} /V of its vpivot frequency)")

    # Reduce to the rows
    share, pair = ring.overlap(curves)
    f_low, f_high = ring.range_ends(found, low, high, vlo, vhi)
    f_search, search_band = ring.search_max(pivot)
    say(f"ring: the overlap is measured at gain {low}, the lowest code the trim can end on here. The gain bank is "
        "linear in its code, so the overlap share rises with code and the trim's other codes overlap more.")
    say(f"ring: least overlap between bands {pair} and {pair + 1}")
    say(f"ring: f_low is band 0 at vlo and f_high band 15 at vhi, each at the worse of gains {low} and {high}, "
        "because the ring must cover the range at every code the trim can end on")
    for ratio in ring.SEARCH_N:
        visited, chosen = ring.search_visits(pivot, ratio * ring.FREF)
        say(f"ring: search for N = {ratio} visits bands {visited}, keeps band {chosen}")
    say(f"ring: the fastest band the search visits is band {search_band}")
    figure("f_low_ghz", f_low / 1e9)
    figure("f_high_ghz", f_high / 1e9)
    figure("overlap_pct", share)
    figure("f_search_max_ghz", f_search / 1e9)
    figure("trim_code_low", low)
    figure("trim_code_high", high)
    reference = ring.reference_figures(session)
    if reference:
        figure("reference_ua", reference["current"] * 1e6)
        figure("reference_settle_ns", reference["settle"] * 1e9)

    # Reduce the start-up runs
    summary = ring.start_summary(start)
    say(f"ring: start-up runs resting in phase or stalled: {summary['in_phase']} of {summary['seeds']}; "
        f"differential swing is p - n of a stage and common-mode ripple (p + n)/2 peak to peak, as shares of vdd, "
        f"worst stage of each run")
    figure("start_seeds", summary["seeds"])
    figure("start_in_phase", summary["in_phase"])
    figure("start_diff_swing_min", summary["diff_swing_min"])
    figure("start_cm_ripple_max", summary["cm_ripple_max"])
    figure("start_f_min_ghz", summary["f_min"] / 1e9)
    figure("start_f_max_ghz", summary["f_max"] / 1e9)
    figure("wall_s", wall)

    # Keep the results for the tuning plot
    record = {
        "corner": session.corner,
        "source": f"ring bench, corner {session.corner}, run folder {session.folder}",
        "vdd": session.vdd,
        "presets_v": presets,
        "trim": {"kvco_per_f": ring.TRIM_KVCO_PER_F, "low": low, "high": high, "exact": trim["exact"],
                 "bands": {str(ratio): band for ratio, band in trim["chosen"].items()},
                 "kvco8_hz_per_v": {str(band): value for band, value in trim["kvco8"].items()}},
        "bands": [{"band": band, "f_vpivot_hz": pivot[band], "gain": low,
                   "f_vlo_hz": curves[band][0], "f_vhi_hz": curves[band][1]} for band in bands],
        "figures": {"f_low_ghz": f_low / 1e9, "f_high_ghz": f_high / 1e9, "overlap_pct": share,
                    "f_search_max_ghz": f_search / 1e9, "start_in_phase": summary["in_phase"],
                    "start_diff_swing_min": summary["diff_swing_min"], "start_cm_ripple_max": summary["cm_ripple_max"]},
        "start": {"sigma_mv_per_sqrt_fin": ring.START_SIGMA_MV, "imbalance_v": ring.START_IMBALANCE_V,
                  "runs": {str(seed): {"mode": result["mode"], "f_hz": result["frequency"],
                                       "diff_swing": result["diff_swing"], "cm_ripple": result["cm_ripple"]}
                           for seed, result in start.items()}},
        "reference": ({"current_a": reference["current"], "settle_s": reference["settle"]} if reference else None),
        "wall_s": wall,
    }
    path = session.folder / "ring.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    say(f"ring: results written to {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--folder", help="run folder for a hand run")
    args = parser.parse_args()
    began = time.monotonic()
    try:
        folder = args.folder or ROOT / "build" / "ring" / f"bench-{args.corner}"
        session = Session(args.corner, folder=folder, say=say)
        say(f"ring: corner {session.corner}, run folder {session.folder}")
        presets, found, trim, start = measure(session)
        report(session, presets, found, trim, start, time.monotonic() - began)
    except (SimulationFailed, WaveformError, ring.TableError) as error:
        say(f"ring: failed: {error}")
        return 1
    say(f"ring: done in {time.monotonic() - began:.0f} s, {session.runs} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
