#!/usr/bin/env python3
"""Model at the nominal draw."""
import argparse
import importlib.util
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wenmere.blocks import MeasurementError  # noqa: E402
from wenmere.measure import WaveformError  # noqa: E402
from wenmere.spice import Session, SimulationFailed  # noqa: E402


def say(text):
    print(f"model_nominal: {text}", flush=True)


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    parser = argparse.ArgumentParser(description="Block runs and the loop model at the nominal draw, no seeds or noise.")
    parser.add_argument("--corner", default="tt", help="corner when SIGNOFF_HEADER is not set")
    parser.add_argument("--folder", help="run folder when SIGNOFF_DIR is not set (default build/model-nominal/CORNER)")
    args = parser.parse_args()
    folder = args.folder or ROOT / "build" / "model-nominal" / args.corner
    started = time.monotonic()
    bench = model_bench()

    # Measure the blocks and close the logic around the model, without the seeds and the noise decks
    try:
        session = Session(args.corner, folder, say=say)
        results = bench.run_model_bench(session, say, jitter=False, mismatch=False)
    except (bench.BenchFailed, SimulationFailed, MeasurementError, WaveformError, ValueError, RuntimeError) as error:
        say(f"failed: {error}")
        return 1

    # Print the figures at the nominal draw
    for name, value in results["figures"].items():
        bench.figure(name, float(value) if isinstance(value, float) else value)
    say(f"took {time.monotonic() - started:.1f} s")
    if "bw_nominal_mhz" not in results["figures"]:
        say("failed: the logic did not lock around the model at N 16, so there is no bandwidth")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
