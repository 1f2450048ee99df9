#!/usr/bin/env python3
"""Block benches at one corner, the loop model fitted to them, and the logic's lock against the fit."""

import fcntl
import hashlib
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figil import spice  # noqa: E402
from model import analysis, extract  # noqa: E402
from model.fit import FitError  # noqa: E402

ROOT = spice.ROOT
# four decks at once (the ring sweep counts as one, though it runs as four)
RUNS_AT_ONCE = 4
LOGIC = ROOT / "bench" / "logic" / "run.py"
# block deck logs by content, shared by the benches of one run and by its fault copies (relative to the tree)
CACHE = ROOT / "build" / "deck_cache"

# longest decks first, so the runs end together
DECKS = spice.BLOCK_DECKS


def deck_path(name):
    return ROOT / "bench" / f"{name}.sp"


def subcircuits(netlist_text):
    """{name: text} of every .subckt in a netlist."""
    return {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends[^\n]*$", netlist_text)}


def instantiated(text):
    """Names of the subcircuits that a deck or a subcircuit instantiates (last word of each x line)."""
    joined = re.sub(r"\n\+", " ", text)
    names = set()
    for line in joined.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2 and words[0][0].lower() == "x":
            names.add(words[-1].lower())
    return names


def cells_of(deck_text, netlist_text):
    """The netlist's subcircuits that a deck reaches, directly or through other subcircuits, in a fixed order."""
    known = subcircuits(netlist_text)
    reached, waiting = set(), instantiated(deck_text) & known.keys()
    while waiting:
        name = waiting.pop()
        reached.add(name)
        waiting |= (instantiated(known[name]) & known.keys()) - reached
    return "\n".join(known[name] for name in sorted(reached))


def cache_key(body, corner):
    """A hash of everything an ngspice run of the deck reads: its body, signoff's corner header, the cells it
    reaches, the start-up file and ngspice's version."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    startup = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
    version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    parts = [body, corner.name, header, cells_of(body, netlist_text), startup.read_text() if startup.exists() else "", version]
    # signoff's start-up file and the deck name the tree's root (ngspice's sourcepath, $ROOT), which differs
    # between a clone, another clone and a fault's copy of the same files
    text = "\0".join(parts).replace(str(ROOT), "$ROOT")
    return hashlib.sha256(text.encode()).hexdigest()[:24]


# The ring sweep is the longest block deck (about 15 processor minutes at tt for its 64 transients), so it runs as
# four runs of four bands side by side, and the whole sweep's figures come from their band tables.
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
    """The ring sweep as its four runs side by side; one log of their band tables and the whole sweep's figures."""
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
    return "\n".join(lines) + "\n"


def run_deck(name, corner, folder):
    """Run one block deck at the corner, or read its log where the same deck already ran on the same cells and
    corner: the blocks and loop benches fit the same corner, and a planted fault changes only its own cells.
    A lock on the entry makes a second bench wait for the first one's run."""
    path = deck_path(name)
    began = time.monotonic()
    body = spice.deck_body(path)
    CACHE.mkdir(parents=True, exist_ok=True)
    entry = CACHE / f"{name}-{cache_key(body, corner)}.log"
    with open(entry.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.exists():
            text = entry.read_text()
            (Path(folder) / f"{name}.log").write_text(text)
            print(f"note: {path.name} at {corner.name} read from {entry.relative_to(ROOT)}, the same deck on the same cells")
        else:
            if name == "ring":
                text = run_ring(body, corner, folder)
                (Path(folder) / "ring.log").write_text(text)
            else:
                text = spice.run(spice.compose(body, corner, f"{name} block bench"), folder, name, minutes=60)
            entry.write_text(text)
    return name, text, time.monotonic() - began


def lock_time(fit_path):
    """Figures of the logic bench's reset-to-lock runs against the fit, or None where it is not built."""
    if not LOGIC.exists():
        return None
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), str(LOGIC), "--fit", str(fit_path), "--lock-time"],
                          cwd=ROOT, capture_output=True, text=True, timeout=30 * 60)
    found = spice.figures(done.stdout)
    print(done.stdout.strip())
    if done.returncode != 0:
        print(f"note: the logic bench exited with {done.returncode}, a run did not lock: {done.stderr.strip()[-400:]}")
    return {name: value for name, value in found.items() if name.startswith("lock_time_us")}


def fit_corner(corner, folder):
    """Run the block benches at the corner, RUNS_AT_ONCE at a time, and fit the loop model to them."""
    folder.mkdir(parents=True, exist_ok=True)
    logs = {}
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        for name, text, seconds in pool.map(lambda name: run_deck(name, corner, folder), DECKS):
            logs[name] = text
            print(f"note: {deck_path(name).name} ran in {seconds:.0f} s")
    figures = {name: spice.figures(text) for name, text in logs.items()}
    figures["corner"] = {"vdd": corner.vdd}
    fit = extract.fit_from_figures(corner.name, figures, logs["ring"])
    fit.to_json(folder / "fit.json")
    print(f"note: fit written to {folder / 'fit.json'}")
    return fit


def main():
    corner = spice.corner_from_env()
    folder = Path(os.environ["SIGNOFF_DIR"])
    fit = fit_corner(corner, folder)
    fit_path = folder / "fit.json"

    # model
    results = {n: analysis.bandwidths(fit, n) for n in (5, 6, 7)}
    indexed = {n: analysis.bandwidths(fit, n, index_by_kvco=True) for n in (5, 6, 7)}
    printed = {
        "bw_inj_mhz": results[7]["injection"].f_unity_hz / 1e6,
        "bw_fb_mhz": results[7]["fallback"].f_unity_hz / 1e6,
        "pm_inj_deg": results[7]["injection"].phase_margin_deg,
        "pm_fb_deg": results[7]["fallback"].phase_margin_deg,
    }
    for n in (5, 6):
        printed[f"bw_inj_mhz_n{n}"] = results[n]["injection"].f_unity_hz / 1e6
        printed[f"bw_fb_mhz_n{n}"] = results[n]["fallback"].f_unity_hz / 1e6
        printed[f"pm_fb_deg_n{n}"] = results[n]["fallback"].phase_margin_deg
    for n in (5, 6, 7):
        band = results[n]["band"]
        printed[f"band_n{n}"] = band
        printed[f"kvco_mhz_per_v_n{n}"] = fit.band_kvco_hz_per_v[band] / 1e6
        printed[f"bw_fb_mhz_kvco_pump_n{n}"] = indexed[n]["fallback"].f_unity_hz / 1e6
    trim = analysis.calibrate(fit, 7)
    if trim is None:
        print("note: calibration reaches an end of the trim range without balance at N = 7")
    else:
        printed["trim_n7"] = trim
    try:
        printed["vctrl_n7"] = analysis.lock_vctrl(fit, 7, results[7]["band"])
    except analysis.ModelError as error:
        print(f"note: {error}")
    printed.update({
        "beta": fit.injection_share(0.0),
        "injection_offset_ps": fit.injection_offset_s * 1e12,
        "i_pump_ua": fit.i_pump_a * 1e6,
        "i_pump_boost_ua": fit.i_pump_boost_a * 1e6,
        "r_kohm": fit.r_ohm / 1e3,
        "c1_pf": fit.c1_f * 1e12,
        "c2_pf": fit.c2_f * 1e12,
        "crossing_ps": analysis.crossing_s(fit, results[7]["band"]) * 1e12,
        "feedback_delay_ps_n7": fit.feedback_delay_s(results[7]["band"]) * 1e12,
        "pulse_code0_ps": fit.pulse_delay_s * 1e12,
        "flop_offset_ps": fit.flop_offset_s * 1e12,
    })
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")

    # logic against the fit
    figures_of_logic = lock_time(fit_path)
    if figures_of_logic is None:
        print(f"note: {LOGIC.relative_to(ROOT)} is not in this tree, so no lock_time_us is printed")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, FitError, analysis.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
