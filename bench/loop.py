#!/usr/bin/env python3
"""Closed FIGIL loop at one corner: lock in fallback, inject, settle, then a 2.5 ns reference jump."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from figil import measure, spice  # noqa: E402

ROOT = spice.ROOT
N = 7
F_REF = 100e6
T_REF = 1 / F_REF
STEP_DELAY = 2.5e-9
START_ERROR = 150e-12

# run plan, in reference cycles
FIRST_EDGE = 2
PUMP_ON = 4
INJECT = 70
JUMP = 150
AFTER_JUMP = 20
WINDOW = 20
PRE_RUN = 8

# Band search keeps the highest band at or below 700 MHz at vhold (ring bench band table), and vctrl is set
# for 700 MHz in that band. The calibration logic is not built yet: the tt trim of 4 extends the window offsets
# of tt loop runs at codes 7 and 6 (43 and 36 ps, falling with the code) toward zero, and ss and ff keep the
# middle code.
PRESETS = {
    "tt": {"band": 7, "trim": 4, "vctrl": 0.593},
    "ss": {"band": 10, "trim": 8, "vctrl": 0.72},
    "ff": {"band": 5, "trim": 8, "vctrl": 0.70},
}

PHASES = ["clk0", "clk90", "clk180", "clk270"]
# figil_ctrl is not in this deck, so its share of the power budget is added
LOGIC_ALLOWANCE_MW = 0.5

SAVED = ["ref_in", "ref_pfd", "fb", "clk0", "clk90", "clk180", "clk270", "vctrl", "agree", "late", "inj_en"]


def bits(value, count):
    return [(value >> index) & 1 for index in reversed(range(count))]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def reference_edges(first, cycles, jump_at=None):
    """Rising edge times of the reference, with the jump added from cycle jump_at on."""
    return [first + k * T_REF + (STEP_DELAY if jump_at is not None and k >= jump_at else 0.0) for k in range(cycles)]


def reference_source(edges, vdd, end):
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise - 50e-12, 0.0), (rise + 50e-12, vdd), (rise + T_REF / 2 - 50e-12, vdd), (rise + T_REF / 2 + 50e-12, 0.0)]
    points.append((end, 0.0))
    return pwl(points)


def logic_level(changes, vdd, start):
    """A control bit from the bench: start level, then (time, level) changes with 100 ps edges."""
    points, level = [(0.0, start * vdd)], start
    for at, new in changes:
        points += [(at, level * vdd), (at + 100e-12, new * vdd)]
        level = new
    return pwl(points)


def filter_nodes(netlist_text):
    """Nodes of loop_filter other than vss, for the preset of vctrl."""
    body = re.search(r"(?ims)^\.subckt\s+loop_filter\s+(\S+)\s+(\S+)(.*?)^\.ends", netlist_text)
    if not body:
        raise spice.SimulationError("loop_filter is not in the netlist")
    nodes = set()
    for line in body[3].split("\n"):
        words = line.split()
        if words and words[0][0].lower() in "rcx":
            nodes.update(word for word in words[1:3] if "=" not in word)
    return sorted(nodes - {body[2], body[1], "0"})


def deck(corner, preset, netlist_text, reference, controls, end, step):
    vdd = corner.vdd
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 {reference}",
        "Rref refsrc ref_in 50",
    ]
    for index, bit in enumerate(bits(preset["band"], 4)):
        lines.append(f"Vband{3 - index} band{3 - index} 0 {bit * vdd}")
    for index, bit in enumerate(bits(preset["trim"], 4)):
        lines.append(f"Vtrim{3 - index} trim{3 - index} 0 {bit * vdd}")
    for index, bit in enumerate(bits(N - 5, 2)):
        lines.append(f"Vnsel{1 - index} n_sel{1 - index} 0 {bit * vdd}")
    for name, source in controls.items():
        lines.append(f"V{name} {name} 0 {source}")
    lines += [
        "Xdut vdd 0 ref_in band3 band2 band1 band0 trim3 trim2 trim1 trim0 n_sel1 n_sel0",
        "+ inj_en boost pump_en hold clk0 clk90 clk180 clk270 ref ref_pfd fb agree late vctrl figil_analog",
        "Cload0 clk0 0 20f",
        "Cload90 clk90 0 20f",
        "Cload180 clk180 0 20f",
        "Cload270 clk270 0 20f",
    ]
    preset_nodes = ["vctrl"] + [f"xdut.xfilter.{node}" for node in filter_nodes(netlist_text)]
    lines.append(".ic " + " ".join(f"v({node})={preset['vctrl']}" for node in preset_nodes))
    lines.append(f".ic v(xdut.s0p)={vdd} v(xdut.s0n)={vdd - 0.4}")
    # Newton took 17 iterations a point at the default 1 pA and 1 uV; 100 pA and 10 uV are still far below
    # the pump's 3.6 uA unit and the ring's 0.4 V swing
    lines.append(".option method=trap abstol=1e-10 vntol=1e-5")
    lines.append(".option klu")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {' '.join(f'v({name})' for name in SAVED)} i(vdd)",
        f"tran {step:.3e} {end:.6e} 0 {step:.3e}",
        f"wrdata waves.txt {' '.join(f'v({name})' for name in SAVED)} i(vdd)",
        "rusage totiter trantime traniter tranpoints rejected",
        ".endc",
    ]
    return "\n".join(lines)


def read_netlist(behavioural):
    """The cells as one text: signoff's netlist, or cells/, with any stand-ins from bench/behavioural."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if not given:
        raise spice.SimulationError("SIGNOFF_NETLIST is not set; run the loop through signoff sim")
    text = Path(given).read_text()
    for name in behavioural:
        stand_in = ROOT / "bench" / "behavioural" / f"{name}.spice"
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n?", "", text)
        text += stand_in.read_text()
    return text + (spice.CELLS / "figil_analog.spice").read_text()


def simulate(corner, preset, netlist_text, folder, name, reference, controls, end, step):
    body = deck(corner, preset, netlist_text, reference, controls, end, step)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist_text)
    text = f"* {name} at {corner.name}\n{spice.header(corner)}.include cells.spice\n.option num_threads=1\n{body}\n.end\n"
    started = time.monotonic()
    log = spice.run(text, folder, name, minutes=60)
    return log, time.monotonic() - started


def rising(waves, name, vdd):
    return measure.edges(waves["time"], waves[f"v({name})"], vdd / 2, "rising")


def align(corner, preset, netlist_text, folder):
    """Shift of the reference that makes its PFD edge lead the divider's by START_ERROR when the pump turns on.

    The run before the jump is deterministic, so an open-loop run of the same start shows where the divider's
    edges fall."""
    vdd = corner.vdd
    edges = reference_edges(FIRST_EDGE * T_REF, PRE_RUN)
    end = edges[-1] + T_REF
    controls = {"inj_en": logic_level([], vdd, 0), "boost": logic_level([], vdd, 1),
                "pump_en": logic_level([], vdd, 1), "hold": logic_level([], vdd, 1)}
    log, seconds = simulate(corner, preset, netlist_text, folder / "align", "align",
                            reference_source(edges, vdd, end), controls, end, 20e-12)
    waves = measure.read_waves(folder / "align" / "waves.txt", ["v(fb)", "v(ref_pfd)"])
    fb, ref_pfd = rising(waves, "fb", vdd), rising(waves, "ref_pfd", vdd)
    delays = [pfd - max(edge for edge in edges if edge <= pfd) for pfd in ref_pfd if pfd > edges[0]]
    if len(fb) < 3 or not delays:
        raise spice.SimulationError(f"the open-loop run gave {len(fb)} divider and {len(delays)} reference edges")
    pfd_at_pump_on = edges[0] + (PUMP_ON - FIRST_EDGE) * T_REF + delays[-1]
    target = min(fb, key=lambda edge: abs(edge - START_ERROR - pfd_at_pump_on))
    shift = (target - START_ERROR - pfd_at_pump_on + T_REF / 2) % T_REF - T_REF / 2
    return shift, delays[-1], seconds


def run_loop(corner, preset, netlist_text, folder, shift, stop=None):
    vdd = corner.vdd
    edges = reference_edges(FIRST_EDGE * T_REF + shift, JUMP + AFTER_JUMP - FIRST_EDGE, JUMP - FIRST_EDGE)
    at = {cycle: edges[cycle - FIRST_EDGE] for cycle in (PUMP_ON, INJECT, INJECT + 1, JUMP, JUMP + 1)}
    end = at[JUMP] + AFTER_JUMP * T_REF
    if stop is not None:
        edges, end = [rise for rise in edges if rise + T_REF < stop], stop
    # The logic's moves: vctrl held at vhold until the pump starts, injection on mid-cycle, pump lowered at the
    # falling edge after the first pulse, and after the jump both undone once the pulse in flight has passed.
    # hold also keeps the operating point of vctrl where the solver's own start may lose the preset.
    controls = {
        "pump_en": logic_level([], vdd, 1),
        "inj_en": logic_level([(at[INJECT] + 3e-9, 1), (at[JUMP + 1] + 1e-9, 0)], vdd, 0),
        "boost": logic_level([(at[INJECT + 1] + T_REF / 2, 0), (at[JUMP + 1] + 1e-9, 1)], vdd, 1),
        "hold": logic_level([(at[PUMP_ON] - 3e-9, 0)], vdd, 1),
    }
    step = 1 / (N * F_REF) / 200
    log, seconds = simulate(corner, preset, netlist_text, folder / "run", "loop", reference_source(edges, vdd, end),
                            controls, end, step)
    return log, seconds, at, end


def cost(log):
    found = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"), ("cpu", r"Transient analysis time\s*=\s*([\d.eE+-]+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)"), ("rejected", r"Rejected timepoints\s*=\s*(\d+)")):
        match = re.search(pattern, log)
        if not match:
            raise spice.SimulationError(f"ngspice's rusage gave no {key}")
        found[key] = float(match[1])
    return found


def loop_figures(path, vdd, at, end):
    """The rows' figures over the last WINDOW reference cycles before the jump, and the narrowest pulse after it."""
    waves = measure.read_waves(path, ["v(ref_pfd)", "v(fb)", "v(agree)", "v(late)", "i(vdd)"] + [f"v({name})" for name in PHASES])
    time_axis = waves["time"]
    window = measure.reference_window(rising(waves, "ref_pfd", vdd), stop=at[JUMP], cycles=WINDOW)
    outputs = {name: rising(waves, name, vdd) for name in PHASES}

    error = measure.frequency(outputs["clk0"], window, N * F_REF).error_ppm
    try:
        drift = measure.drift(window, rising(waves, "fb", vdd))
    except measure.MeasurementError as problem:
        print(f"note: divider out of step with the reference: {problem}", file=sys.stderr)
        drift = None
    spur = measure.worst({name: measure.reference_spur(edges, window).dbc for name, edges in outputs.items()}, "max")
    jitter = measure.worst({name: measure.period_jitter(edges, window) for name, edges in outputs.items()}, "max")

    inside = (time_axis >= window.start) & (time_axis <= window.stop)
    supply = -vdd * np.trapezoid(waves["i(vdd)"][inside], time_axis[inside]) / (window.stop - window.start)

    change = measure.Window(np.array([at[JUMP] - T_REF, end]))
    pulses = {name: (outputs[name], measure.edges(time_axis, waves[f"v({name})"], vdd / 2, "falling")) for name in PHASES}
    narrowest = measure.narrowest_pulse(pulses, change, N * F_REF)

    after = (time_axis >= at[JUMP]) & (time_axis <= at[JUMP] + 2 * T_REF)
    samples = np.interp(window.reference[:-1] + T_REF / 2, time_axis, waves["v(late)"])
    locked = drift is not None and abs(error) <= 100 and drift.drift_ps <= 5
    figures = {"locked": float(locked), "freq_error_ppm": error}
    if drift is not None:
        figures |= {"drift_ps": drift.drift_ps, "offset_ps": drift.mean_offset_ps}
    return figures | {
        "spur_dbc": spur[1],
        "dj_pp_ps": jitter[1],
        "analog_power_mw": supply * 1e3,
        "power_mw": supply * 1e3 + LOGIC_ALLOWANCE_MW,
        "min_pulse_pct": narrowest.percent,
        "agree_low_after_jump": float(waves["v(agree)"][after].min() < vdd / 2),
        "late_fraction": float(np.mean(samples > vdd / 2)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default=os.environ.get("FIGIL_STAND_INS", ""),
                        help="comma-separated cells to replace by their fitted stand-ins")
    arguments = parser.parse_args(argv)
    corner = spice.corner_from_env()
    preset = PRESETS[corner.name]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / corner.name)
    behavioural = [name for name in arguments.behavioural.split(",") if name]
    netlist_text = read_netlist(behavioural)

    # FIGIL_LOOP_STOP_NS ends the run early and skips the alignment, to read the solver's rate alone
    stop = os.environ.get("FIGIL_LOOP_STOP_NS")
    if stop:
        log, seconds, at, end = run_loop(corner, preset, netlist_text, folder, 0.0, float(stop) * 1e-9)
        figures, align_seconds = {}, 0.0
    else:
        shift, pfd_delay, align_seconds = align(corner, preset, netlist_text, folder)
        log, seconds, at, end = run_loop(corner, preset, netlist_text, folder, shift)
        figures = loop_figures(folder / "run" / "waves.txt", corner.vdd, at, end)
    spent = cost(log)
    figures |= {"points": spent["points"], "cpu_s": spent["cpu"], "ms_per_point": 1e3 * spent["cpu"] / spent["points"],
                "iterations_per_point": spent["iterations"] / spent["points"], "rejected_points": spent["rejected"],
                "wall_s": seconds + align_seconds}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
