#!/usr/bin/env python3
"""Lock transients of the loop bench's settling runs, one column a corner: divider-to-reference phase error per
reference cycle, and vctrl. Usage: lock_transient.py OUT.png CORNER=WAVES [CORNER=WAVES ...]"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from figil import measure  # noqa: E402

SUPPLY = {"tt": 1.8, "ss": 1.71, "ff": 1.89}


def transient(waves_path, vdd):
    waves = measure.read_waves(waves_path, ["v(ref_pfd)", "v(fb)", "v(vctrl)", "v(inj_en)"])
    time_axis = waves["time"]
    reference = measure.edges(time_axis, waves["v(ref_pfd)"], vdd / 2, "rising")
    divider = measure.edges(time_axis, waves["v(fb)"], vdd / 2, "rising")
    nearest = np.clip(np.searchsorted(divider, reference), 1, divider.size - 1)
    nearest = np.where(np.abs(divider[nearest] - reference) < np.abs(divider[nearest - 1] - reference), nearest, nearest - 1)
    error = (divider[nearest] - reference) * 1e12
    injection = time_axis[np.flatnonzero(waves["v(inj_en)"] > vdd / 2)]
    return reference, error, time_axis, waves["v(vctrl)"], injection


def main(picture, runs):
    figure, axes = plt.subplots(2, len(runs), sharex=True, squeeze=False, figsize=(3.2 * len(runs), 4.2), dpi=100)
    for column, (corner, path) in enumerate(runs):
        reference, error, time_axis, vctrl, injection = transient(path, SUPPLY[corner])
        top, bottom = axes[0][column], axes[1][column]
        top.plot(reference * 1e6, error, ".", markersize=2)
        top.set_ylim(-300, 300)
        top.set_title(f"{corner}", fontsize=10)
        bottom.plot(time_axis * 1e6, vctrl, linewidth=0.8)
        bottom.set_xlabel("time (us)")
        for axis in (top, bottom):
            axis.grid(alpha=0.3)
            if injection.size:
                axis.axvspan(injection[0] * 1e6, injection[-1] * 1e6, color="tab:orange", alpha=0.12)
    axes[0][0].set_ylabel("fb - ref_pfd (ps)")
    axes[1][0].set_ylabel("vctrl (V)")
    figure.suptitle("settling runs at 700 MHz: fitted oscillator stand-in, other blocks schematic (shaded: injection on)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main(sys.argv[1], [argument.split("=", 1) for argument in sys.argv[2:]])
