#!/usr/bin/env python3
"""Lock transient of a loop run: divider-to-reference phase error per reference cycle and vctrl."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from figil import measure  # noqa: E402


def main(waves_path, picture, vdd=1.8):
    waves = measure.read_waves(waves_path, ["v(ref_pfd)", "v(fb)", "v(vctrl)", "v(inj_en)"])
    time_axis = waves["time"]
    reference = measure.edges(time_axis, waves["v(ref_pfd)"], vdd / 2, "rising")
    divider = measure.edges(time_axis, waves["v(fb)"], vdd / 2, "rising")
    nearest = np.clip(np.searchsorted(divider, reference), 1, divider.size - 1)
    nearest = np.where(np.abs(divider[nearest] - reference) < np.abs(divider[nearest - 1] - reference), nearest, nearest - 1)
    error = (divider[nearest] - reference) * 1e12
    injection = time_axis[np.flatnonzero(waves["v(inj_en)"] > vdd / 2)]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(reference * 1e6, error, ".", markersize=2)
    top.set_ylabel("fb - ref_pfd (ps)")
    top.set_ylim(-300, 300)
    bottom.plot(time_axis * 1e6, waves["v(vctrl)"], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        if injection.size:
            axis.axvspan(injection[0] * 1e6, injection[-1] * 1e6, color="tab:orange", alpha=0.12)
    top.set_title("closed loop at tt, 700 MHz, schematic (shaded: injection on)", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
