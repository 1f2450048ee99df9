#!/usr/bin/env python3
"""Tuning curves of the 16 bands, ring frequency against vctrl, drawn from the ngspice log of a ring bench run
(signoff sim signoff/figil.toml ring --corner tt, which leaves it as ring.log in the run folder)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = 16
LEVEL = re.compile(r"^f_mhz_b(\d\d)_v(\d\d\d)\s*=\s*(\S+)\s*$")
HOLD = re.compile(r"^f_hold_mhz_b(\d\d)\s*=\s*(\S+)\s*$")
VHOLD = re.compile(r"^vhold_v\s*=\s*(\S+)\s*$")


def read_bands(log_text):
    """{band: [(vctrl, MHz), ...]} sorted by vctrl, the hold points and vhold; anything missing raises."""
    curves, holds, vhold = {}, {}, None
    for line in log_text.split("\n"):
        line = line.strip()
        if match := LEVEL.match(line):
            curves.setdefault(int(match[1]), []).append((int(match[2]) / 100, float(match[3])))
        elif match := HOLD.match(line):
            holds[int(match[1])] = float(match[2])
        elif match := VHOLD.match(line):
            vhold = float(match[1])
    if vhold is None:
        raise ValueError("the log has no vhold_v")
    for band in range(BANDS):
        points = curves.get(band, [])
        if len(points) < 2 or band not in holds:
            raise ValueError(f"band {band} has {len(points)} vctrl levels and {'a' if band in holds else 'no'} hold point")
        if any(not frequency > 0 for _, frequency in points) or not holds[band] > 0:
            raise ValueError(f"band {band} has a failed frequency")
        curves[band] = sorted(points)
    return curves, holds, vhold


def main(log_path, picture):
    curves, holds, vhold = read_bands(Path(log_path).read_text())

    figure, axis = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    colours = plt.get_cmap("viridis")
    for band, points in curves.items():
        colour = colours(band / (BANDS - 1))
        axis.plot([v for v, _ in points], [f for _, f in points], "o-", color=colour, markersize=3, linewidth=1)
        axis.plot([vhold], [holds[band]], "s", color=colour, markersize=4, markerfacecolor="none")
        axis.annotate(str(band), (points[-1][0], points[-1][1]), xytext=(4, -3), textcoords="offset points", fontsize=7)
    axis.axvline(vhold, color="grey", linestyle=":", linewidth=0.8)
    axis.axhspan(480, 730, color="tab:orange", alpha=0.08)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_xlim(0.4, 1.35)
    axis.grid(alpha=0.3)
    axis.set_title(f"ring bench at tt, schematic (squares at vhold = {vhold:.3f} V, shaded 480 to 730 MHz)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
