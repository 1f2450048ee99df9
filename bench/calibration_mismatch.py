#!/usr/bin/env python3
"""Where calibration puts the pulse under mismatch: pulse_gen's strobe against its switch's conductance centroid,
plus the comparator's balance after the strobe, over the fixed-seed samples of both decks at tt."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from figil import spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--cores", type=int, default=0, help="cores for signoff sim, all when 0")
    arguments = parser.parse_args(argv)

    # pulse_gen and retime_ff are separate cells, so their samples of one seed are independent draws
    pulse = spice.sim("pulse_gen", "tt", samples=arguments.samples, cores=arguments.cores)
    comparator = spice.sim("retime_ff", "tt", samples=arguments.samples, cores=arguments.cores)
    step = pulse["tt"]["step_ps"]
    rows, missing = [], []
    for name in sorted(set(pulse) | set(comparator)):
        strobe = pulse.get(name, {}).get("strobe_to_centroid_ps", math.nan)
        balance = comparator.get(name, {}).get("balance_rise_ps", math.nan)
        if not (math.isfinite(strobe) and math.isfinite(balance)):
            missing.append(name)
            continue
        rows.append((name, strobe, balance, strobe + balance))
    if missing:
        print(f"error: no figure from {', '.join(missing)}", file=sys.stderr)
        return 1
    nominal = next(row for row in rows if row[0] == "tt")
    errors = np.array([row[3] for row in rows if row[0] != "tt"])
    if errors.size != arguments.samples:
        print(f"error: {errors.size} samples read against {arguments.samples} run", file=sys.stderr)
        return 1

    print("| run | strobe to centroid (ps) | comparator balance (ps) | error (ps) |")
    print("|---|---|---|---|")
    for name, strobe, balance, error in rows:
        print(f"| {name} | {strobe:.1f} | {balance:.1f} | {error:.1f} |")
    mean, sigma = float(np.mean(errors)), float(np.std(errors, ddof=1))
    print(f"nominal_error_ps = {nominal[3]:.3f}")
    print(f"mean_error_ps = {mean:.3f}")
    print(f"sigma_error_ps = {sigma:.3f}")
    print(f"low_3sigma_ps = {mean - 3 * sigma:.3f}")
    print(f"high_3sigma_ps = {mean + 3 * sigma:.3f}")
    print(f"trim_step_ps = {step:.3f}")
    print(f"three_sigma_within_step = {float(3 * sigma <= step):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
