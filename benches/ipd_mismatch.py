#!/usr/bin/env python3
"""Ipd spread over fixed mismatch seeds."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenmere.blocks import MeasurementError, relative_sigma  # noqa: E402
from wenmere.spice import Session, SimulationFailed, figures, with_mismatch  # noqa: E402

SEEDS = tuple(range(1, 21))
SIGMA_LIMIT_PCT = 2.0

DECK = """* Ipd mismatch, {label}
{includes}

* Power the bias and raise en at 10 ns
vdd vdd 0 {{vdd}}
ven en 0 pwl 0 0 10n 0 10.02n {{vdd}}

* Drive ref with real edges
.subckt bench_inverter a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=4
.ends bench_inverter
vclk refraw 0 pulse 0 {{vdd}} 1n 20p 20p 1.98n 4n
xrefbuf refraw ref vdd 0 bench_inverter
cw_ref ref 0 {{1f*cscale*wscale}}

* Place the bias and a detector held in evaluate with vs at vpivot
xbias vdd 0 en ref ipd ivco vlo vpivot vhi bias
Nringdiode ivco ivco vdd vdd pmos_lvt l=40n nfin=16
xpd vdd 0 0 vdd vdd ipd vs hit pd
vvs vs 0 {{0.6*vdd}}
cw_ipd ipd 0 {{1f*cscale*wscale}}

.options method=trap
.control
set num_threads=1
save @n.xpd.nout1[ids] @n.xbias.nsink1[ids] xbias.x xbias.vmid
* Measure over the bias deck's settled window, because a seed whose amplifier offset moves x
* leaves ipd trailing vgate through the 1 MHz filter well after the fast start ends.
tran 20p 1.2u 0 20p
meas tran ipd avg @n.xpd.nout1[ids] from=1.1u to=1.2u
meas tran iref avg @n.xbias.nsink1[ids] from=1.1u to=1.2u
meas tran xv avg v(xbias.x) from=1.1u to=1.2u
meas tran vmidv avg v(xbias.vmid) from=1.1u to=1.2u
let ipd_ua = ipd*1e6
let iref_ua = iref*1e6
let ratio = ipd/iref
let offset_mv = (xv - vmidv)*1e3
echo "ipd_ua = $&ipd_ua"
echo "iref_ua = $&iref_ua"
echo "ratio = $&ratio"
echo "offset_mv = $&offset_mv"
.endc
.end
"""


def summary(values, limit_pct=SIGMA_LIMIT_PCT):
    """Mean, sigma, sigma/mean in percent and whether it meets the limit."""
    try:
        mean, sigma, ratio = relative_sigma(values)
    except MeasurementError as error:
        raise ValueError(str(error)) from error
    return mean, sigma, 100 * ratio, 100 * ratio <= limit_pct


def measure(session, cells, seed):
    """Figures of one run, nominal when seed is None."""
    label = "nominal" if seed is None else f"seed {seed}"
    path = session.folder / ("cells_nominal.spice" if seed is None else f"cells_seed{seed}.spice")
    path.write_text(cells if seed is None else with_mismatch(cells, seed, only={"bias", "pd"}))
    log = session.run(f"mismatch_{seed or 0}", DECK.format(label=label, includes="\n".join(session.includes(path))))
    found = figures(log)
    missing = [name for name in ("ipd_ua", "iref_ua", "ratio", "offset_mv") if name not in found]
    if missing:
        raise SimulationFailed(f"{label}: no {', '.join(missing)} in the log")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff", "ss_cold", "ff_hot"))
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    session = Session(args.corner, args.folder or ROOT / "build" / "run" / f"ipd_mismatch-{args.corner}")
    cells = session.netlist.read_text()

    # Run the nominal cells, then each seed
    results = {}
    for seed in (None,) + SEEDS:
        label = "nominal" if seed is None else f"seed {seed}"
        print(f"ipd_mismatch: running {label} at {session.corner}", flush=True)
        found = measure(session, cells, seed)
        results[seed] = found
        print(f"ipd_mismatch: {label}: ipd_ua = {found['ipd_ua']:.4f}, iref_ua = {found['iref_ua']:.4f}, "
              f"ratio = {found['ratio']:.4f}, offset_mv = {found['offset_mv']:.3f}", flush=True)

    # Reduce over the seeds
    mean, sigma, sigma_pct, passed = summary([results[seed]["ipd_ua"] for seed in SEEDS])
    print(f"ipd_mean_ua = {mean:.5g}")
    print(f"ipd_sigma_ua = {sigma:.4g}")
    print(f"ipd_sigma_pct = {sigma_pct:.4g}")
    print(f"seeds = {SEEDS[0]} to {SEEDS[-1]}, sigma(Vt) = 30 mV/sqrt(nfin) on every bias and pd device")
    print(f"check_ipd_mismatch = {int(passed)}")
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationFailed as error:
        print(f"ipd_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
