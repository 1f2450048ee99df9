#!/usr/bin/env python3
"""The ring bench: the band sweep of bench/ring.sp at signoff's corner, printed as its figures.

The loop and blocks benches fit the model to the same deck at the same corner, so all three run it through the
blocks bench's deck cache: the sweep runs once a corner, and the bench that comes second reads its log. The deck
is composed from signoff's header and netlist as a deck bench's is, and any ngspice error fails the bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from blocks import run_deck  # noqa: E402
from figil import spice  # noqa: E402


def main():
    corner = spice.corner_from_env()
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    _, text, seconds = run_deck("ring", corner, folder)
    print(f"note: bench/ring.sp at {corner.name} took {seconds:.0f} s here (its log is {folder / 'ring.log'})")
    for name, value in spice.figures(text).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
