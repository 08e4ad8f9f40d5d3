#!/usr/bin/env python3
"""Ring node shape for the dcc bench."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenmere import ring  # noqa: E402
from wenmere.duty import DutyError, crossings  # noqa: E402
from wenmere.measure import WaveformError, read_wrdata  # noqa: E402
from wenmere.spice import Session, SimulationFailed  # noqa: E402

IVCO = 50e-6
STOP_S = 8e-9
FROM_S = 5.5e-9
NODE = "xring.rn2"


class ShapeError(ValueError):
    """A ring node waveform whose levels and edges cannot be read."""


def say(text):
    print(f"ring_node: {text}", flush=True)


def _around(times, before, after):
    """For each time, the latest of before ahead of it and the earliest of after behind it."""
    pairs = []
    for moment in times:
        earlier = before[before < moment]
        later = after[after > moment]
        if not len(earlier) or not len(later):
            continue
        pairs.append((earlier[-1], later[0]))
    return pairs


def node_shape(time, values, vdd):
    """Frequency, low and high levels as shares of vdd, and mean 20-80 % rise and fall times.

    Levels are the means of each whole cycle's minimum and maximum, and the 20 and 80 % points lie
    between them. Cycles run between successive rising crossings of the mid level.
    """
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ShapeError(f"vdd must be a positive number, not {vdd!r}")
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise ShapeError(f"time has {time.size} samples, values {values.size}")
        if values.size and values.max() - values.min() < 0.1 * vdd:
            raise ShapeError(f"the node swings {1e3 * (values.max() - values.min()):.1f} mV, so it does not oscillate")
        middle = (values.max() + values.min()) / 2 if values.size else 0.0
        up, _ = crossings(time, values, middle)
    except DutyError as error:
        raise ShapeError(str(error)) from None
    if len(up) < 3:
        raise ShapeError(f"{len(up)} rising edges, need three for two whole cycles")

    # Average the levels of every whole cycle
    lows, highs = [], []
    for start, stop in zip(up, up[1:]):
        inside = (time >= start) & (time <= stop)
        lows.append(values[inside].min())
        highs.append(values[inside].max())
    low, high = float(np.mean(lows)), float(np.mean(highs))

    # Time each edge between the 20 and 80 % points of the swing, inside the whole cycles
    lower = crossings(time, values, low + 0.2 * (high - low))
    upper = crossings(time, values, low + 0.8 * (high - low))
    rise_mid, fall_mid = crossings(time, values, middle)
    inner_rise = rise_mid[(rise_mid > up[0]) & (rise_mid <= up[-1])]
    inner_fall = fall_mid[(fall_mid > up[0]) & (fall_mid < up[-1])]
    rises = [late - early for early, late in _around(inner_rise, lower[0], upper[0])]
    falls = [late - early for early, late in _around(inner_fall, upper[1], lower[1])]
    if not rises or not falls:
        raise ShapeError("no whole rising or falling edge between the 20 and 80 % points")
    cycles = len(up) - 1
    return {
        "frequency_hz": cycles / (up[-1] - up[0]),
        "low_share": low / vdd,
        "high_share": high / vdd,
        "rise2080_s": float(np.mean(rises)),
        "fall2080_s": float(np.mean(falls)),
        "cycles": cycles,
    }


def deck(session, band, gain, vc, vpivot):
    """The ring alone, with an ideal Ivco and vc from a source, loaded as in the ring bench."""
    band_pins = " ".join("vdd" if bit else "0" for bit in ring.code_bits(band))
    gain_pins = " ".join("vdd" if bit else "0" for bit in ring.code_bits(gain))
    lines = [f"Ring node at band {band}, gain {gain}, vc {vc:.4f} V", *ring.load_includes(session), "",
             "vsupply vdd 0 {vdd}",
             f"iivco ivco 0 {IVCO:g}",
             f"vvc vc 0 {vc:.6f}",
             f"vvpivot vpivot 0 {vpivot:.6f}",
             "cw_ivco ivco 0 {1f*cscale*wscale}",
             "cw_vc vc 0 {1f*cscale*wscale}", "",
             f"xring vdd 0 vc vpivot ivco {band_pins} {gain_pins} p1 p2 p3 n1 n2 n3 0 0 ring",
             "* The reference is off, and an ideal source feeds its branch",
             "ibranch vdd xring.dn {250u*cscale*vdd}", "",
             "* Divider input on p1, its balance load on n1",
             "xfirst vdd 0 p1 st0 divider_tspc",
             "xsecond vdd 0 st0 st1 divider_tspc",
             "cbal n1 0 {0.37f*cscale}",
             "cw_st0 st0 0 {0.15f*cscale*wscale}",
             "cw_st1 st1 0 {0.15f*cscale*wscale}", "",
             "* Buffer input on p2, the same gate load on n2",
             "Nbufn a0 p2 0 0 nmos_lvt l=20n nfin=2 $ as the buffer's input stage",
             "Nbufp a0 p2 vdd vdd pmos_lvt l=20n nfin=3 $ as the buffer's input stage",
             "Ndumn b0 n2 0 0 nmos_lvt l=20n nfin=2 $ gate area of the buffer's dummy",
             "Ndump b0 n2 vdd vdd pmos_lvt l=20n nfin=3 $ gate area of the buffer's dummy",
             "cw_a0 a0 0 {0.15f*cscale*wscale}",
             "cw_b0 b0 0 {0.15f*cscale*wscale}", ""]
    lines += [f"cw_{net} {net} 0 {{1f*cscale*wscale}}" for net in ("p1", "p2", "p3", "n1", "n2", "n3")]
    lines += ["",
              "* Start from zero, and kick one side to break the tie",
              "ikick 0 xring.rp1 pulse(0 200u 10p 10p 10p 40p)", "",
              ".options method=trap abstol=1e-9 rshunt=1e12",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {STOP_S:.4e} {FROM_S:.4e} 1p uic",
              f"wrdata ring_node.dat v({NODE})",
              ".endc", ".end", ""]
    return "\n".join(lines)


def voltage(text, presets):
    """A vc value in volts, or one of the presets by name."""
    if text in presets:
        return presets[text]
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"ring_node: vc {text!r} is neither a number nor one of {', '.join(presets)}") from None


def main():
    parser = argparse.ArgumentParser(description="Low level and edges of the ring's rn2 at one band, gain and vc.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--gain", type=int, required=True)
    parser.add_argument("--vc", default="vpivot", help="comma-separated vc values in V, or vlo, vpivot, vhi")
    parser.add_argument("--folder")
    args = parser.parse_args()

    session = Session(args.corner, args.folder or ROOT / "build" / "run" / f"ring_node-{args.corner}", say=say)
    presets = ring.presets(session, say)
    say(f"corner {session.corner}, vdd {session.vdd} V, Ivco {IVCO * 1e6:g} uA from a source, "
        f"band {args.band}, gain {args.gain}, folder {session.folder}")
    for index, text in enumerate(args.vc.split(",")):
        vc = voltage(text.strip(), presets)
        session.run(f"ring_node_{index}", deck(session, args.band, args.gain, vc, presets["vpivot"]))
        waves = read_wrdata(session.folder / "ring_node.dat", [f"v({NODE})"])
        shape = node_shape(waves["time"], waves[f"v({NODE})"], session.vdd)
        say(f"vc {vc:.4f} V: {shape['frequency_hz'] / 1e9:.4f} GHz over {shape['cycles']} cycles, "
            f"low {shape['low_share']:.4f} and high {shape['high_share']:.4f} of vdd, "
            f"rise {shape['rise2080_s'] * 1e12:.2f} ps, fall {shape['fall2080_s'] * 1e12:.2f} ps (20-80 %)")
        print(f"ring_node_{index} = ({shape['low_share']:.3f}, {shape['rise2080_s'] * 1e12:.1f}e-12, "
              f"{shape['fall2080_s'] * 1e12:.1f}e-12)  # {shape['frequency_hz'] / 1e9:.4f} GHz", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ShapeError, WaveformError, ValueError) as error:
        print(f"ring_node: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
