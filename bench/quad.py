#!/usr/bin/env python3
"""Spacing of the four output phases from the quad deck's waveforms, and each part's share of it."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figil import measure  # noqa: E402

START = 6e-9
# edges in the last nanosecond are left out, so every input edge there has its output edge
TAIL = 1e-9
PHASES = ("0", "90", "180", "270")
SPACINGS = ("90", "180", "270", "360")


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        sys.exit(f"{', '.join(missing)} not set; run the quad bench through signoff sim")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["s0p", "s0n", "s2p", "s2n", "c0p", "c0n", "c2p", "c2n", "clk0", "clk90", "clk180", "clk270"]
    waves = measure.read_waves(folder / "quad.txt", names)
    time = waves["time"]

    # edges of each phase at the ring, the converters and the buffers
    ring = [measure.differential_edges(time, waves["s0p"], waves["s0n"], "rising"),
            measure.differential_edges(time, waves["s2p"], waves["s2n"], "rising"),
            measure.differential_edges(time, waves["s0p"], waves["s0n"], "falling"),
            measure.differential_edges(time, waves["s2p"], waves["s2n"], "falling")]
    converters = [measure.edges(time, waves[name], vdd / 2) for name in ("c0p", "c2p", "c0n", "c2n")]
    outputs = [measure.edges(time, waves[f"clk{phase}"], vdd / 2) for phase in PHASES]

    stop = time[-1] - TAIL
    spacing = measure.quadrature(outputs, START, stop)
    ring_spacing = measure.quadrature(ring, START, stop)
    converter_delays = [measure.delay(ring[k], converters[k], START, stop) for k in range(4)]
    buffer_delays = [measure.delay(converters[k], outputs[k], START, stop) for k in range(4)]

    # shares of each spacing, in ps
    figures = {}
    for k, name in enumerate(SPACINGS):
        figures[f"err_{name}_deg"] = spacing.errors_deg[k]
    for k, name in enumerate(SPACINGS):
        figures[f"err_{name}_ps"] = spacing.errors_ps[k]
        figures[f"ring_{name}_ps"] = ring_spacing.errors_ps[k]
        figures[f"converter_{name}_ps"] = 1e12 * (converter_delays[(k + 1) % 4] - converter_delays[k])
        figures[f"buffer_{name}_ps"] = 1e12 * (buffer_delays[(k + 1) % 4] - buffer_delays[k])
    largest, _ = measure.worst({name: abs(figures[f"err_{name}_deg"]) for name in SPACINGS}, "max")
    figures["err_max_deg"] = abs(figures[f"err_{largest}_deg"])
    figures["converter_delay_ps"] = 1e12 * sum(converter_delays) / 4
    figures["buffer_delay_ps"] = 1e12 * sum(buffer_delays) / 4
    figures["quad_cycles"] = spacing.cycles

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
