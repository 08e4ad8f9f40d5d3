#!/usr/bin/env python3
"""Logic bench: the control logic closed around the loop model"""
import argparse
import os
import sys
import time
from pathlib import Path

# The bench folder holds a script named model.py, which would hide the model package: the
# project's root goes ahead of it, and the logic bench's own modules ahead of both.
HERE = Path(__file__).resolve().parent
sys.path[:] = [str(HERE / "logic"), str(HERE.parent)] + [p for p in sys.path if Path(p or ".").resolve() != HERE]

import cases  # noqa: E402
import harness  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=None, help="run folder (default: $SIGNOFF_DIR or build/logic/bench)")
    parser.add_argument("--params-dir", default=str(harness.ROOT / "tests" / "cases"),
                        help="folder holding params_tt.json, params_ss.json and params_ff.json")
    parser.add_argument("--only", default=None, help="regular expression of the cases to run")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or harness.ROOT / "build" / "logic" / "bench")
    started = time.time()

    # Compile the RTL
    print(f"logic bench: compiling the RTL in {folder}", flush=True)
    runner = harness.build(folder)

    # Run every case in one simulation
    print("logic bench: running the cases under Icarus", flush=True)
    settings = {"params_dir": str(Path(args.params_dir).resolve())}
    test_filter = args.only or r"\.(?!cold_start$)[^.]+$"
    results = harness.simulate(folder, settings, test_filter=test_filter, runner=runner, log_file=None)

    # Report
    failures = [failure for result in results.values() for failure in result.get("failures", [])]
    print()
    print("case results:")
    for name, result in results.items():
        lock = result.get("lock_s")
        lock_text = f"lock {lock * 1e6:.3f} us" if lock is not None else "no lock"
        if name == "reset_unknowns":
            lock_text = f"{result['reset_unknowns']} unknown outputs"
        verdict = "failed" if result.get("failures") or result.get("reset_unknowns") else "passed"
        print(f"  {name:28s} {verdict:7s} {lock_text}")
    for failure in failures:
        print(f"failed check: {failure}")
    expected = set(cases.CASES) | {"reset_unknowns"}
    missing = sorted(name for name in expected if name not in results) if args.only is None else []
    for name in missing:
        print(f"logic bench: case {name} left no result")
    print(f"logic bench: {len(results)} cases in {time.time() - started:.1f} s")
    print(f"failures = {len(failures)}")
    if "reset_unknowns" in results:
        print(f"reset_unknowns = {results['reset_unknowns']['reset_unknowns']}")
    if missing:
        print(f"logic bench: {len(missing)} cases left no result, so the bench did not finish")
        return 1
    if not results:
        print("logic bench: no case ran, so there is nothing to judge")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
