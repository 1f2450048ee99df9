#!/usr/bin/env python3
"""Writes the synthetic waveform cases of tests/test_measure.py into this folder, in ngspice wrdata form."""

import math
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
BANNER = "# made by tests/cases/make_cases.py; edit that file and run it again rather than this one"

F_REF = 100e6
T_REF = 1 / F_REF
N = 7
T_OUT = T_REF / N
FIRST_REF = 2e-9
REF_EDGES = 8
END = 76e-9
GRID = 250e-12

VDD = 1.8
CML_LOW = 1.4
CONVERTER_DELAY = 80e-12
CMOS_DUTY = 0.45

# sinusoidal phase modulation on a clock running 40 ppm fast, with the converter's falling edge
# moving further in phase with it, as supply ripple would move it
SINE = {
    "amplitude": 5e-12,
    "falling_extra": 3e-12,
    "ppm": 40.0,
    "first_edge": 0.3e-9,
    "divider_tap": 1,
    "divider_delay": 0.35e-9,
}
SINE["period"] = T_OUT / (1 + SINE["ppm"] * 1e-6)
# puts one sampled period difference on its peak, which gives the peak-to-peak in closed form
SINE["phase"] = -(2 * math.pi * F_REF * SINE["first_edge"] + math.pi * F_REF * SINE["period"])

# the ring runs slow by step / N a period and injection pulls it back by step once a reference cycle
SAWTOOTH = {
    "step": 20e-12,
    "lead": 0.4e-9,
    "divider_delay": 0.15e-9,
}

# four phases, one narrowed low pulse and one narrowed high pulse
PHASES = {
    "end": 34e-9,
    "first_edge": 1e-9,
    "names": ["clk0", "clk90", "clk180", "clk270"],
    "low_runt": ("clk180", 9, 0.6),
    "high_runt": ("clk90", 16, 0.8),
}


def printed(value):
    return f"{value:.8e}"


def table(names, time, columns):
    lines = [BANNER, " " + "".join(name.ljust(16) for name in ["time"] + names).rstrip()]
    for row in zip(time, *columns):
        lines.append(" " + "  ".join(printed(value) for value in row))
    return "\n".join(lines) + "\n"


def ramps(rising, falling, edge):
    """Corner times and levels (0 or 1) of a clock with linear edges centred on the given times."""
    events = sorted([(t, 1) for t in rising] + [(t, 0) for t in falling])
    level = 1 - events[0][1]
    times, levels = [0.0], [level]
    for at, new in events:
        times += [at - edge / 2, at + edge / 2]
        levels += [level, new]
        level = new
    return np.array(times), np.array(levels, dtype=float)


def sample_times(shapes, end):
    """A uniform grid plus every corner and one point inside every edge, rounded as printed."""
    points = [np.arange(0.0, end, GRID), [end]]
    for times, _ in shapes:
        starts, stops = times[1::2], times[2::2]
        points += [times, starts + 0.3 * (stops - starts)]
    merged = np.concatenate(points)
    merged = merged[(merged >= 0) & (merged <= end)]
    return np.unique(np.array([float(printed(value)) for value in merged]))


def level(time, shape, low, high):
    times, levels = shape
    return low + (high - low) * np.interp(time, times, levels)


def inside(edges, end, margin=0.2e-9):
    return (edges > margin) & (edges < end - margin)


def clipped(edges, end):
    edges = np.asarray(edges)
    return edges[inside(edges, end)]


def reference_shape():
    rising = FIRST_REF + T_REF * np.arange(REF_EDGES)
    return ramps(rising, rising + T_REF / 2, 100e-12)


def waveform_case(ring_rising, ring_falling, cmos_extra, divider_rising, divider_falling):
    kept = inside(ring_falling, END)
    ring_rising, ring_falling, cmos_extra = clipped(ring_rising, END), ring_falling[kept], cmos_extra[kept]
    ring = ramps(ring_rising, ring_falling, 50e-12)
    cmos_falling = ring_falling + CONVERTER_DELAY - (0.5 - CMOS_DUTY) * T_OUT + cmos_extra
    cmos = ramps(ring_rising + CONVERTER_DELAY, cmos_falling, 30e-12)
    divider = ramps(clipped(divider_rising, END), clipped(divider_falling, END), 30e-12)
    reference = reference_shape()

    time = sample_times([ring, cmos, divider, reference], END)
    positive = level(time, ring, CML_LOW, VDD)
    negative = level(time, ring, VDD, CML_LOW)
    columns = [level(time, reference, 0, VDD), level(time, divider, 0, VDD), positive, negative,
               level(time, cmos, 0, VDD)]
    return table(["v(ref)", "v(fb)", "v(s0p)", "v(s0n)", "v(clk0)"], time, columns)


def sine_case():
    period = SINE["period"]
    count = int(END / period) + 2
    ideal = SINE["first_edge"] + period * np.arange(count)

    def wave(times):
        return np.sin(2 * math.pi * F_REF * times + SINE["phase"])

    rising = ideal + SINE["amplitude"] * wave(ideal)
    falling = ideal + period / 2 + SINE["amplitude"] * wave(ideal + period / 2)
    extra = SINE["falling_extra"] * wave(ideal + period / 2)
    tap = SINE["divider_tap"] + N * np.arange(count // N + 1)
    tap = tap[tap + 3 < count]
    return waveform_case(rising, falling, extra, rising[tap] + SINE["divider_delay"],
                         rising[tap + 3] + SINE["divider_delay"])


def sawtooth_case():
    step = SAWTOOTH["step"]
    period = T_OUT + step / N
    cycles = np.arange(-1, REF_EDGES + 1)
    starts = FIRST_REF + T_REF * cycles - SAWTOOTH["lead"]
    rising = (starts[:, None] + period * np.arange(N)[None, :]).ravel()
    falling = rising + period / 2
    first = starts + SAWTOOTH["divider_delay"]
    return waveform_case(rising, falling, np.zeros(falling.size), first, first + 3 * period)


def phases_case():
    end = PHASES["end"]
    count = int(end / T_OUT) + 1
    half = T_OUT / 2
    shapes, names = [], PHASES["names"]
    for index, name in enumerate(names):
        rising = PHASES["first_edge"] + index * T_OUT / 4 + T_OUT * np.arange(count)
        falling = rising + half
        runt, cycle, share = PHASES["low_runt"]
        if name == runt:
            rising[cycle + 1] -= (1 - share) * half
        runt, cycle, share = PHASES["high_runt"]
        if name == runt:
            falling[cycle] -= (1 - share) * half
        shapes.append(ramps(clipped(rising, end), clipped(falling, end), 30e-12))
    reference_edges = FIRST_REF + T_REF * np.arange(4)
    reference = ramps(reference_edges, reference_edges + T_REF / 2, 100e-12)
    time = sample_times(shapes + [reference], end)
    columns = [level(time, reference, 0, VDD)] + [level(time, shape, 0, VDD) for shape in shapes]
    return table(["v(ref)"] + [f"v({name})" for name in names], time, columns)


def damaged_cases():
    time = np.arange(10) * 1e-10
    good = table(["v(a)", "v(b)"], time, [time * 2e8, VDD - time * 2e8])
    lines = good.splitlines()

    def edited(row, text):
        changed = list(lines)
        changed[row] = text
        return "\n".join(changed) + "\n"

    fields = lines[6].split()
    return {
        "garbled_line.txt": edited(6, " " + "  ".join([fields[0], fields[1][:5] + "O" + fields[1][6:], fields[2]])),
        "short_row.txt": edited(-1, " " + "  ".join(lines[-1].split()[:2])),
        "few_rows.txt": "\n".join(lines[:3]) + "\n",
        "time_backwards.txt": edited(7, " " + "  ".join([lines[6].split()[0]] + lines[7].split()[1:])),
        "nan_value.txt": edited(5, " " + "  ".join(lines[5].split()[:2] + ["nan"])),
        "no_time.txt": "\n".join([lines[0], lines[1].replace("time", "v(c)", 1)] + lines[2:]) + "\n",
    }


def build():
    cases = {
        "sine_pm.txt": sine_case(),
        "sawtooth_pm.txt": sawtooth_case(),
        "phases.txt": phases_case(),
    }
    cases.update(damaged_cases())
    return cases


def main():
    for name, text in build().items():
        (FOLDER / name).write_text(text)
        print(f"{name}: {len(text.splitlines())} lines")


if __name__ == "__main__":
    main()
