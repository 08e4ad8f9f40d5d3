"""Loop figures from a parameter file."""
import argparse
import sys

from model import analysis, params, ring


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Sampled-loop figures at one lock point.")
    parser.add_argument("params", help="parameter file of one corner")
    parser.add_argument("--n", type=int, default=16, choices=params.DIVIDE_RATIOS)
    parser.add_argument("--band", type=int, help="band code (default: the band nearest N * fref at vpivot)")
    parser.add_argument("--gain", type=float, default=8, help="gain code")
    parser.add_argument("--vc", type=float, help="lock vc (default: where the ring runs at N * fref)")
    parser.add_argument("--fu", type=float, default=6.4e6, help="unity-gain frequency for the trim targets, Hz")
    args = parser.parse_args(argv)

    # Find the lock point
    p = params.load(args.params)
    band = analysis.representative_band(p, args.n) if args.band is None else args.band
    vc = ring.lock_vc(p, band, args.gain, args.n * p.fref_hz) if args.vc is None else args.vc
    print(f"{p.corner}: N = {args.n}, band {band}, gain {args.gain:g}, vc {vc:.4f} V", flush=True)

    # Print the loop figures
    response = analysis.loop_response(p, args.n, band, args.gain, vc)
    figures = {
        "vs_lock": response.vs,
        "ipd_ua": response.ipd_a * 1e6,
        "kvco_ghz_per_v": response.kvco_hz_per_v / 1e9,
        "kpd_v_per_rad": response.kpd_v_per_rad,
        "fu_mhz": response.fu_hz / 1e6,
        "transfer_delay": response.delay_fraction,
        "bandwidth_mhz": response.bandwidth_hz() / 1e6,
        "phase_margin_deg": response.phase_margin_deg(),
    }
    targets = analysis.targets(p, args.n, args.fu)
    figures["target_below"], figures["target_above"] = targets
    if p.noise is not None:
        for name, value in analysis.jitter_ps(p, args.n, band, args.gain, vc).items():
            figures[f"jitter_{name}_ps"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    poles = ", ".join(f"{pole.real:.4f}{pole.imag:+.4f}j" for pole in response.poles())
    print(f"closed-loop poles per reference cycle: {poles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
