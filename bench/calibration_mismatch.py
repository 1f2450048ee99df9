#!/usr/bin/env python3
"""Where calibration puts the pulse under mismatch: the early/late flop balances when the strobe at its clock pin
trails the s1 converter's edge at its data pin by the flop's own threshold, so the pulse centre rests at the
threshold less pulse_gen's sample error from the s1 crossing. The sample error comes from fixed-seed samples of
pulse_gen's deck at tt (its strobe path with the converter copy, the data converter and the switch), the threshold
from retime_ff's nominal run: every case of that deck has its own flop, so its samples give no one flop's
threshold."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from figil import spice  # noqa: E402

# retime_ff's cases, each with its clock less data at the flop pins
CASES = ["m20", "m5", "m4", "m3", "m2", "m1", "p5", "p20"]


def threshold(figures):
    """The flop's threshold in ps and the width of the interval that holds it, from its cases ordered by their
    offsets at the pins; nan when q does not change once, from low to high, over them."""
    cases = [(figures.get(f"offset_ps_{case}", math.nan), figures.get(f"q_{case}", math.nan)) for case in CASES]
    if not all(math.isfinite(offset) and math.isfinite(q) for offset, q in cases):
        return math.nan, math.nan
    cases.sort()
    highs = [q > 0.5 for _, q in cases]
    changes = [k for k in range(len(cases) - 1) if highs[k] != highs[k + 1]]
    if len(changes) != 1 or highs[changes[0]]:
        return math.nan, math.nan
    k = changes[0]
    return (cases[k][0] + cases[k + 1][0]) / 2, cases[k + 1][0] - cases[k][0]


def run(bench, samples, cores):
    """{run name: figures} of the nominal run and of every sample of one bench at tt that left a log, and the
    ends of signoff sim's output where it failed."""
    found, failures = {}, []
    # signoff sim empties the bench's folder, so each call's runs are read before the next
    for count in (0, samples) if samples else (0,):
        done = spice.signoff_sim(bench, "tt", samples=count, cores=cores)
        if done.returncode != 0:
            failures.append((done.stdout + done.stderr).strip().splitlines()[-1:])
        found |= spice.run_figures(bench, "tt")
    return found, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--cores", type=int, default=0, help="cores for signoff sim, all when 0")
    arguments = parser.parse_args(argv)

    pulse, failures = run("pulse_gen", arguments.samples, arguments.cores)
    flop, flop_failures = run("retime_ff", 0, arguments.cores)
    for line in failures + flop_failures:
        print(f"note: signoff sim: {' '.join(line)}")
    step = pulse.get("tt", {}).get("step_ps", math.nan)
    level, width = threshold(flop.get("tt", {}))
    if not math.isfinite(level):
        print("error: the nominal retime_ff run gives no threshold", file=sys.stderr)
        return 1
    print(f"threshold_ps = {level:.3f}")
    print(f"threshold_interval_ps = {width:.3f}")

    rows, failed = [], []
    for name in sorted(pulse, key=lambda name: (name != "tt", len(name), name)):
        sample_error = pulse[name].get("sample_error_ps", math.nan)
        if not math.isfinite(sample_error):
            failed.append(name)
        rows.append((name, sample_error, level - sample_error))
    ran = {f"tt_sample_{k}" for k in range(1, arguments.samples + 1)}
    failed += sorted(ran - set(pulse), key=lambda name: (len(name), name))

    print("| run | sample error (ps) | pulse centre less crossing (ps) |")
    print("|---|---|---|")
    for name, sample_error, error in rows:
        print(f"| {name} | {sample_error:.1f} | {error:.1f} |")
    drawn = [row for row in rows if row[0] != "tt" and row[0] not in failed]
    print(f"samples_read = {len(drawn)}")
    if len(drawn) < 2 or "tt" in failed:
        print(f"error: too few runs with figures (failed: {', '.join(failed)})", file=sys.stderr)
        return 1

    nominal = rows[0]
    errors = np.array([row[2] for row in drawn])
    mean, sigma = float(np.mean(errors)), float(np.std(errors, ddof=1))
    print(f"nominal_error_ps = {nominal[2]:.3f}")
    print(f"mean_error_ps = {mean:.3f}")
    print(f"sigma_error_ps = {sigma:.3f}")
    print(f"low_3sigma_ps = {mean - 3 * sigma:.3f}")
    print(f"high_3sigma_ps = {mean + 3 * sigma:.3f}")
    print(f"trim_step_ps = {step:.3f}")
    print(f"three_sigma_within_step = {float(3 * sigma <= step):.0f}")
    missing = arguments.samples - len(drawn)
    if missing:
        print(f"error: {missing} of {arguments.samples} samples gave no figure ({', '.join(failed)}); the figures above "
              "are over the rest", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
