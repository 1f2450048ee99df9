#!/usr/bin/env python3
"""The ring bench: the band sweep of bench/ring.sp at signoff's corner, run here and printed as its figures.

The blocks and loop benches fit the model to the same deck, and run it themselves through run_ring."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figil import spice  # noqa: E402

DECK = spice.ROOT / "bench" / "ring.sp"
# The sweep runs as four runs of four bands side by side, and the whole sweep's figures come from their tables.
RING_PARTS = ((0, 4), (4, 8), (8, 12), (12, 16))


def ring_part(body, first, last):
    """The ring deck's body sweeping bands first to last - 1."""
    for old, new in (("let band_first = 0\n", f"let band_first = {first}\n"), ("let band_last = 16\n", f"let band_last = {last}\n")):
        if body.count(old) != 1:
            raise spice.SimulationError(f"bench/ring.sp has {body.count(old)} lines {old.strip()!r}, one expected")
        body = body.replace(old, new)
    return body


def ring_summary(figures):
    """Range, overlap, gain, vhold, swing and current of the whole sweep from its 16 bands' table."""
    def column(key):
        values = [figures.get(key.format(band=f"{band:02d}")) for band in range(16)]
        if any(value is None for value in values):
            raise spice.SimulationError(f"the ring sweep printed no {key.format(band='NN')} for some band")
        return values
    bottom, top = column("f_mhz_b{band}_v045"), column("f_mhz_b{band}_v125")
    kvco, vhold = column("kvco_b{band}"), column("vhold_v_b{band}")
    swing, current = column("swing_v_b{band}"), column("iring_ma_b{band}")
    return {
        "f_min_mhz": min(bottom),
        "f_max_mhz": max(top),
        "overlap_mhz": min(top[band] - bottom[band + 1] for band in range(15)),
        "kvco_min": min(kvco),
        "kvco_max": max(kvco),
        "vhold_v": sum(vhold) / len(vhold),
        "vhold_spread_mv": 1e3 * (max(vhold) - min(vhold)),
        "swing_min_v": min(swing),
        "swing_max_v": max(swing),
        "iring_max_ma": max(current),
    }


def run_ring(body, corner, folder):
    """The ring sweep as its four runs side by side; the text of their band tables and the whole sweep's figures,
    also written to ring.log in the folder."""
    def part(bands):
        first, last = bands
        name = f"ring_b{first:02d}_{last - 1:02d}"
        text = spice.run(spice.compose(ring_part(body, first, last), corner, f"ring block bench, bands {first} to {last - 1}"),
                         folder, name, minutes=60)
        return name, text
    with ThreadPoolExecutor(len(RING_PARTS)) as pool:
        logs = list(pool.map(part, RING_PARTS))
    figures, failed, lines = {}, 0.0, []
    for name, text in logs:
        found = spice.figures(text)
        if "failed_runs" not in found:
            raise spice.SimulationError(f"{name} printed no failed_runs")
        failed += found.pop("failed_runs")
        figures |= found
        lines += [f"* {name}"] + [f"{key} = {value:.8g}" for key, value in found.items()]
    summary = ring_summary(figures) | {"failed_runs": failed}
    lines += ["* the whole sweep"] + [f"{key} = {value:.8g}" for key, value in summary.items()]
    text = "\n".join(lines) + "\n"
    (Path(folder) / "ring.log").write_text(text)
    return text


def main():
    corner = spice.corner_from_env()
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    text = run_ring(spice.deck_body(DECK), corner, folder)
    for name, value in spice.figures(text).items():
        print(f"{name} = {value:.6g}")
    print(f"processor_s = {spice.processor_s():.1f}")
    print(f"points = {spice.tally()['points']}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
