#!/usr/bin/env python3
"""Closed FIGIL loop at one corner, as the settling and short transistor runs or as one whole transistor run."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from blocks import fit_corner  # noqa: E402
from figil import measure, spice  # noqa: E402
from model import analysis  # noqa: E402

ROOT = spice.ROOT
N = 7
F_REF = 100e6
T_REF = 1 / F_REF
F_OUT = N * F_REF
STEP_DELAY = 2.5e-9
START_ERROR = 150e-12
# A pulse more than about 100 ps after the s1 crossing pushes the ring on toward the next crossing, so the run
# started in lock begins with a step inside the injection bench's range of +-50 ps. The divider leads: a divider
# edge from before the first reference edge leaves the PFD's dn flop set, and with the divider ahead the next
# reference edge clears it and pairs each later reference edge with the divider edge just before it. With the
# reference ahead, that left-over dn pairs every reference edge with the divider edge of the next cycle and the
# pump runs down for most of each cycle.
SHORT_STEP = -40e-12
PHASES = ["clk0", "clk90", "clk180", "clk270"]
SAVED = ["ref_in", "ref_pfd", "fb", "clk0", "clk90", "clk180", "clk270", "vctrl", "agree", "late", "inj_en", "xdut.c1p"]
# The converters on s0, s2 and s3 and the six out_buffers drive only the phases. Behind the oscillator stand-in's
# outputs, which are sources, and the ideal supply they act on nothing that the loop sees, so the settling run
# leaves them out (138 of about 820 transistors) and counts the ring's cycles on c1p; the short run keeps them.
OUTPUT_PATH = ("xconv0p", "xconv0n", "xconv2p", "xconv2n", "xconv3p", "xconv3n",
               "xout0", "xout180", "xout90", "xout270", "xdummy3p", "xdummy3n")

# figil_ctrl is not in these decks, so its share of the power budget is added
LOGIC_ALLOWANCE_MW = 0.5


@dataclass(frozen=True)
class Plan:
    """A run in reference cycles: the pump and injection turn on, the jump, and the cycles after it."""
    first_edge: int
    pump_on: int
    inject: int
    jump: int
    after_jump: int
    window: int
    steps_per_cycle: int


# whole transistor loop: fallback acquisition from vhold, injection, the window, the jump
WHOLE = Plan(first_edge=2, pump_on=4, inject=70, jump=150, after_jump=20, window=20, steps_per_cycle=200)
# the settling run with the fitted oscillator, from the model's lock vctrl and the starting phase error: fallback
# takes the error through zero within nine cycles, injection starts at cycle 12, and the run stops at the jump
# 1.1 us later, past the four tail time constants (1 us) of the injected loop. With the output path in the deck, at 50 steps
# a ring cycle the transistor reference path's delay (ref to ref_pfd) moved by 8 to 11 ps from cycle to cycle at
# ff, and by 5 ps at 71; without it, it moves by 1.7 ps at 50 and 0.15 ps at 70, as at 100 (ff settling deck over
# 300 ns, injection from 104 ns, run outside signoff on its header), and the run costs 0.7 times the 100-step run
SETTLING = Plan(first_edge=2, pump_on=4, inject=12, jump=122, after_jump=0, window=20, steps_per_cycle=70)
# transistors alone, started in lock and injected from the first edge: the step decays, the window, the jump
# (the divider's first count after the operating point is irregular and ends before 15 ns, so the first edge,
# and the priming edge a period before it, come after that)
SHORT = Plan(first_edge=3, pump_on=3, inject=3, jump=21, after_jump=4, window=6, steps_per_cycle=200)
# open-loop runs that measure the ring's frequency at the preset and where the divider's edges fall
OPEN = Plan(first_edge=3, pump_on=0, inject=0, jump=0, after_jump=0, window=4, steps_per_cycle=50)
OPEN_CYCLES = 6
# the preset holds vctrl this long after hold opens, and takes the hold switch's charge
PRESET_AFTER_HOLD = 1e-9

# the ring's preset is let go of at once, vctrl's by default at Preset.release
RING_RELEASE = 0.3e-9
# in the settling and whole runs hold opens this long before the reference edge of the pump's first cycle
HOLD_BEFORE_PUMP = 3e-9


@dataclass(frozen=True)
class Preset:
    band: int
    trim: int
    vctrl: float
    release: float = 3e-9


class CornerFit:
    """Codes, presets and stand-in parameters from the loop model fitted at this corner."""

    def __init__(self, fit):
        self.fit = fit
        predicted = analysis.predict(fit, N)
        if predicted["trim"] is None:
            raise spice.SimulationError(f"the fitted model's calibration does not balance at {fit.corner}")
        self.band, self.trim, self.vctrl = predicted["band"], predicted["trim"], predicted["vctrl"]
        self.vhold = fit.vhold_v
        self.kvco_hz_per_v = fit.band_kvco_hz_per_v[self.band]

    def stand_ins(self):
        """The oscillator stand-in at the searched band: f = f(0.45 V) + Kvco (vctrl - 0.45 V), and a pull whose
        share over one pulse is the fitted beta, 1 - exp(-2 pull w) = beta; and the early/late flop as its input
        load alone, since its transistors, sampling at the balance that calibration sets, sat metastable for
        cycles there and the solver's step fell to femtoseconds. The divider stays on transistors: its XSPICE
        stand-in tripled the points of the run with its events."""
        beta = self.fit.injection_share(0.0)
        width = self.fit.sources["pulse_gen"]["width_thr_ps"] * 1e-12
        return {
            "ring_core": {"f_low": self.fit.ring_hz(self.band, 0.45), "f_band": 0.0, "kvco": self.kvco_hz_per_v,
                          "pull": -np.log(1 - beta) / (2 * width)},
            "replica_bias": {"vhold_level": self.vhold},
            "retime_ff": {},
        }

    def step_response(self, cycles):
        """The model's divider error after the starting step, as a share of the step."""
        response = analysis.step_response(self.fit, N, True, -SHORT_STEP, cycles, trim=self.trim)
        return response / response[0]


def bits(value, count):
    return [(value >> index) & 1 for index in reversed(range(count))]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def reference_edges(first, cycles, jump_at=None):
    """Rising edge times of the reference, with the jump added from cycle jump_at on."""
    return [first + k * T_REF + (STEP_DELAY if jump_at is not None and k >= jump_at else 0.0) for k in range(cycles)]


def reference_source(edges, vdd, end, prime=False):
    """The reference as a piecewise-linear source; with prime, one more edge a reference period before the first,
    so that the PFD has seen a reference edge and is idle when the pump is let go half a period before the first."""
    points = [(0.0, 0.0)]
    for rise in ([edges[0] - T_REF] if prime else []) + list(edges):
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


def deck(vdd, preset, netlist_text, reference, controls, end, step):
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 {reference}",
        "Rref refsrc ref_in 50",
    ]
    for index, bit in enumerate(bits(preset.band, 4)):
        lines.append(f"Vband{3 - index} band{3 - index} 0 {bit * vdd}")
    for index, bit in enumerate(bits(preset.trim, 4)):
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
    # The whole deck's operating point fails by gmin and source stepping, and ngspice's transient start then
    # drops every .ic, so the bench pulls the preset nodes to their values through 100 ohm until they let go.
    preset_nodes = {"vctrl": preset.vctrl} | {f"xdut.xfilter.{node}": preset.vctrl for node in filter_nodes(netlist_text)}
    preset_nodes |= {"xdut.s0p": vdd, "xdut.s0n": vdd - 0.4}
    for index, (node, value) in enumerate(preset_nodes.items()):
        release = RING_RELEASE if node.startswith("xdut.s0") else preset.release
        lines.append(f"Bpreset{index} {node} 0 I = (V({node}) - {value:.5f}) * 0.01 * (1 - u(time - {release:.3e}))")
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


def replace_cells(netlist_text, stand_ins):
    """The netlist with each named cell replaced by its stand-in under bench/behavioural, parameters filled in."""
    text = netlist_text
    for name, parameters in stand_ins.items():
        stand_in = (ROOT / "bench" / "behavioural" / f"{name}.spice").read_text()
        for key, value in parameters.items():
            stand_in, count = re.subn(rf"\b{key}=\S+", f"{key}={value:.6g}", stand_in)
            if count != 1:
                raise spice.SimulationError(f"the {name} stand-in has {count} parameters named {key}")
        text, count = re.subn(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n?", "", text)
        if count != 1:
            raise spice.SimulationError(f"{name} is in the netlist {count} times")
        text += stand_in
    return text


def without_output_path(netlist_text):
    """The netlist with figil_analog's OUTPUT_PATH instances taken out, and each net that only they drove held at
    vss through 1 kohm, so that its wire load and the deck's phase loads keep a path to ground."""
    body = re.search(r"(?ims)^\.subckt\s+figil_analog\s.*?^\.ends[^\n]*$", netlist_text)
    if not body:
        raise spice.SimulationError("figil_analog is not in the netlist")
    lines = re.sub(r"\n\+", " ", body[0]).split("\n")
    kept, removed = [], set()
    for line in lines:
        words = line.split()
        if words and words[0].lower() in OUTPUT_PATH:
            removed.add(words[0].lower())
        else:
            kept.append(line)
    if removed != set(OUTPUT_PATH):
        raise spice.SimulationError(f"figil_analog lacks {sorted(set(OUTPUT_PATH) - removed)}")
    driven = {"vdd", "vss", "s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "c1p", "c1n"}
    orphans = sorted({word for line in lines if line.split() and line.split()[0].lower() in OUTPUT_PATH
                      for word in line.split()[1:-1]} - driven)
    kept[-1:-1] = [f"Rheld_{net} {net} vss 1k" for net in orphans]
    return netlist_text[:body.start()] + "\n".join(kept) + netlist_text[body.end():]


def read_netlist():
    given = os.environ.get("SIGNOFF_NETLIST")
    if not given:
        raise spice.SimulationError("SIGNOFF_NETLIST is not set; run the loop through signoff sim")
    return Path(given).read_text() + (spice.CELLS / "figil_analog.spice").read_text()


def simulate(corner, preset, netlist_text, folder, reference, controls, end, step):
    body = deck(corner.vdd, preset, netlist_text, reference, controls, end, step)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist_text)
    text = f"* {folder.name} at {corner.name}\n{spice.header(corner)}.include cells.spice\n.option num_threads=1\n{body}\n.end\n"
    started = time.monotonic()
    log = spice.run(text, folder, folder.name, minutes=60)
    spent = cost(log)
    spent["wall_s"] = time.monotonic() - started
    return spent


def cost(log):
    found = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"), ("iterations", r"Transient iterations\s*=\s*(\d+)"),
                         ("cpu", r"Transient analysis time\s*=\s*([\d.eE+-]+)"), ("rejected", r"Rejected timepoints\s*=\s*(\d+)")):
        match = re.search(pattern, log)
        if not match:
            raise spice.SimulationError(f"ngspice's rusage gave no {key}")
        found[key] = float(match[1])
    return found


def rising(waves, name, vdd):
    return measure.edges(waves["time"], waves[f"v({name})"], vdd / 2, "rising")


def check_preset(waves, preset, tolerance=5e-3):
    """vctrl just after the preset lets go, read back in every run."""
    start = float(np.interp(preset.release + 0.3e-9, waves["time"], waves["v(vctrl)"]))
    if abs(start - preset.vctrl) > tolerance:
        raise spice.SimulationError(f"vctrl started at {start:.4f} V against its preset of {preset.vctrl:.4f} V")


# runs

def open_loop(corner, preset, netlist_text, folder, inject=False, boost=0, cycles=OPEN_CYCLES,
              steps_per_cycle=OPEN.steps_per_cycle, clock="clk0"):
    """Ring frequency at the preset, with the pump off, and the delay of the PFD's reference edge.

    Until half a reference period before the first edge the controls are those of the short run (pump enabled
    under hold, the preset on vctrl), so that both start from the same operating point and the divider's first,
    irregular count ends alike in both; then hold and pump_en fall together, which keeps the pump's units idle
    throughout. That count ends alike only at the same time step: a run at the short run's step, where the two
    differed by a divider period at 4x the step. Returns (frequency in Hz, reference-to-ref_pfd delay, divider
    edges, cost)."""
    vdd = corner.vdd
    edges = reference_edges(OPEN.first_edge * T_REF, cycles)
    end = edges[-1] + T_REF
    release = edges[0] - T_REF / 2
    preset = replace(preset, release=release + PRESET_AFTER_HOLD)
    controls = {"inj_en": logic_level([], vdd, int(inject)), "boost": logic_level([], vdd, boost),
                "pump_en": logic_level([(release, 0)], vdd, 1), "hold": logic_level([(release, 0)], vdd, 1)}
    spent = simulate(corner, preset, netlist_text, folder, reference_source(edges, vdd, end, prime=True), controls, end,
                     T_REF / N / steps_per_cycle)
    waves = measure.read_waves(folder / "waves.txt", ["v(fb)", "v(ref_pfd)", f"v({clock})", "v(vctrl)"])
    check_preset(waves, preset)
    fb, ref_pfd, clk0 = (rising(waves, name, vdd) for name in ("fb", "ref_pfd", clock))
    delays = [pfd - max(edge for edge in edges if edge <= pfd) for pfd in ref_pfd if pfd > edges[0]]
    counted = clk0[clk0 > edges[1]]
    if len(fb) < 3 or not delays or counted.size < 2 * N:
        raise spice.SimulationError(f"the open-loop run gave {len(fb)} divider, {len(delays)} reference and "
                                    f"{counted.size} output edges")
    hz = (counted.size - 1) / (counted[-1] - counted[0])
    return hz, delays[-1], fb, spent


def shift_for(fb, first_pfd, error):
    """Shift of the reference that puts its PFD edge `error` ahead of the divider edge nearest to first_pfd."""
    target = min(fb, key=lambda edge: abs(edge - error - first_pfd))
    return (target - error - first_pfd + T_REF / 2) % T_REF - T_REF / 2


def preset_in_lock(corner, fit, netlist_text, folder):
    """The short run's vctrl and reference shift.

    Two open-loop runs without injection place the free-running ring, whose frequency is linear in vctrl: the
    first at the fitted vctrl, the second a fitted-Kvco step away, and the secant through both sets vctrl where
    the ring runs at F_OUT (1 + t_inj / T_REF), so that an aligned pulse's own move t_inj holds it to the
    reference. A run with injection there gives the ring's frequency as the pulses leave it over the counted
    cycles, and half a fitted-Kvco step corrects vctrl for that: without it the ss ring ran 1408 ppm fast and
    the short run's offset moved away from zero, and with a whole step the ss and ff offsets ran through zero
    to +25 and +23 ps, past where they started. A last run with injection at that vctrl starts
    exactly as the short run does, so its divider edges give the shift. With injection on in the placing runs
    the pulses pulled the ring: at ff a 19 mV step moved it by a quarter of what Kvco gives and the next 28 mV
    by 1.3 times, and a secant through such runs put it 3900 ppm slow. Every run counts four reference cycles at
    the short run's time step: at 50 points a cycle the free-running ring ran 1100 ppm slower than at 200."""
    kvco = fit.kvco_hz_per_v
    target = F_OUT * (1 + fit.fit.injection_offset_s / T_REF)
    vctrl, hz, spent = [fit.vctrl], [], 0.0
    for run in ("open_fitted", "open_secant"):
        found, _, _, cost_of = open_loop(corner, Preset(fit.band, fit.trim, vctrl[-1]), netlist_text, folder / run,
                                         cycles=4, steps_per_cycle=SHORT.steps_per_cycle)
        hz.append(found)
        spent += cost_of["cpu"]
        slope = kvco
        if len(hz) == 2 and vctrl[1] != vctrl[0]:
            slope = kvco * min(max((hz[1] - hz[0]) / (vctrl[1] - vctrl[0]) / kvco, 0.5), 2.0)
        vctrl.append(vctrl[-1] + (target - hz[-1]) / slope)
    for run in ("open_injected", "open_lock"):
        found, pfd_delay, fb, cost_of = open_loop(corner, Preset(fit.band, fit.trim, vctrl[-1]), netlist_text,
                                                  folder / run, inject=True, cycles=4,
                                                  steps_per_cycle=SHORT.steps_per_cycle)
        hz.append(found)
        spent += cost_of["cpu"]
        if run == "open_injected":
            vctrl.append(vctrl[-1] + 0.5 * (F_OUT - found) / kvco)
    preset = Preset(fit.band, fit.trim, vctrl[3])
    shift = shift_for(fb, SHORT.first_edge * T_REF + pfd_delay, SHORT_STEP)
    return preset, shift, {"open_error_ppm": (hz[0] / target - 1) * 1e6, "secant_error_ppm": (hz[1] / target - 1) * 1e6,
                           "free_slope_mhz_per_v": slope / 1e6, "injected_error_ppm": (hz[2] / F_OUT - 1) * 1e6,
                           "preset_error_ppm": (hz[3] / F_OUT - 1) * 1e6,
                           "vctrl_fitted": vctrl[0], "vctrl_secant": vctrl[1], "vctrl_free": vctrl[2],
                           "vctrl_lock": vctrl[3], "open_cpu_s": spent}


def whole_controls(plan, at, vdd):
    """The logic's moves in the whole run: vctrl held at vhold until the pump starts, injection on mid-cycle, the
    pump lowered at the falling edge after the first pulse, and after the jump both undone once the pulse in
    flight has passed. hold also keeps the operating point of vctrl where the solver's own start may lose it."""
    return {
        "pump_en": logic_level([], vdd, 1),
        "inj_en": logic_level([(at[plan.inject] + 3e-9, 1)] + ([(at[plan.jump + 1] + 1e-9, 0)] if plan.after_jump else []), vdd, 0),
        "boost": logic_level([(at[plan.inject + 1] + T_REF / 2, 0)] + ([(at[plan.jump + 1] + 1e-9, 1)] if plan.after_jump else []), vdd, 1),
        "hold": logic_level([(at[plan.pump_on] - HOLD_BEFORE_PUMP, 0)], vdd, 1),
    }


def short_controls(plan, at, vdd):
    """Injection and the lowered pump from the start, with the pump's units held off until half a reference period
    before the first edge, after the priming reference edge has left the PFD idle; after the jump, fallback once the
    pulse in flight has passed. Enabling the units while a divider edge had set the PFD's dn flop, with no
    reference edge yet, ran the pump down until the first reference edge."""
    return {
        "pump_en": logic_level([], vdd, 1),
        "inj_en": logic_level([(at[plan.jump + 1] + 1e-9, 0)], vdd, 1),
        "boost": logic_level([(at[plan.jump + 1] + 1e-9, 1)], vdd, 0),
        "hold": logic_level([(at[plan.first_edge] - T_REF / 2, 0)], vdd, 1),
    }


def closed_run(corner, preset, netlist_text, folder, plan, shift, controls_for, hold_to_first=False, hold_to_pump=False):
    """A closed run; with hold_to_first the reference is primed a period before the first edge, and the preset
    holds vctrl until a nanosecond after the pump is let go, which takes the hold switch's charge; with
    hold_to_pump the preset holds vctrl until a nanosecond after hold opens before the pump's first cycle."""
    vdd = corner.vdd
    cycles = plan.jump + plan.after_jump - plan.first_edge + (1 if not plan.after_jump else 0)
    edges = reference_edges(plan.first_edge * T_REF + shift, cycles, plan.jump - plan.first_edge)
    at = {cycle: edges[cycle - plan.first_edge] for cycle in range(plan.first_edge, plan.first_edge + cycles)}
    if hold_to_first:
        preset = replace(preset, release=at[plan.first_edge] - T_REF / 2 + PRESET_AFTER_HOLD)
    if hold_to_pump:
        preset = replace(preset, release=at[plan.pump_on] - HOLD_BEFORE_PUMP + PRESET_AFTER_HOLD)
    end = at[plan.jump] + plan.after_jump * T_REF + (0.2 * T_REF if not plan.after_jump else 0)
    spent = simulate(corner, preset, netlist_text, folder, reference_source(edges, vdd, end, prime=hold_to_first),
                     controls_for(plan, at, vdd),
                     end, T_REF / N / plan.steps_per_cycle)
    check_preset(measure.read_waves(folder / "waves.txt", ["v(vctrl)"]), preset)
    return spent, at, end


# figures

def lock_figures(waves, vdd, stop, cycles, clock="clk0"):
    """Frequency error (on the output `clock`) and divider drift over the last `cycles` reference cycles before stop."""
    window = measure.reference_window(rising(waves, "ref_pfd", vdd), stop=stop, cycles=cycles)
    error = measure.frequency(rising(waves, clock, vdd), window, F_OUT).error_ppm
    try:
        drift = measure.drift(window, rising(waves, "fb", vdd))
    except measure.MeasurementError as problem:
        print(f"note: divider out of step with the reference: {problem}", file=sys.stderr)
        drift = None
    locked = drift is not None and abs(error) <= 100 and drift.drift_ps <= 5
    found = {"locked": float(locked), "freq_error_ppm": error}
    if drift is not None:
        found |= {"drift_ps": drift.drift_ps, "offset_ps": drift.mean_offset_ps}
    return window, found


def clock_figures(waves, vdd, window, change):
    """Spur, period jitter and power over the window, and the narrowest pulse over the change."""
    time_axis = waves["time"]
    outputs = {name: rising(waves, name, vdd) for name in PHASES}
    spur = measure.worst({name: measure.reference_spur(edges, window).dbc for name, edges in outputs.items()}, "max")
    jitter = measure.worst({name: measure.period_jitter(edges, window) for name, edges in outputs.items()}, "max")
    inside = (time_axis >= window.start) & (time_axis <= window.stop)
    supply = -vdd * np.trapezoid(waves["i(vdd)"][inside], time_axis[inside]) / (window.stop - window.start)
    pulses = {name: (outputs[name], measure.edges(time_axis, waves[f"v({name})"], vdd / 2, "falling")) for name in PHASES}
    narrowest = measure.narrowest_pulse(pulses, change, F_OUT)
    samples = np.interp(window.reference[:-1] + T_REF / 2, time_axis, waves["v(late)"])
    return {
        "spur_dbc": spur[1],
        "dj_pp_ps": jitter[1],
        "analog_power_mw": supply * 1e3,
        "power_mw": supply * 1e3 + LOGIC_ALLOWANCE_MW,
        "min_pulse_pct": narrowest.percent,
        "late_fraction": float(np.mean(samples > vdd / 2)),
    }


def all_waves(path):
    return measure.read_waves(path, ["v(ref_pfd)", "v(fb)", "v(agree)", "v(late)", "v(vctrl)", "i(vdd)"]
                              + [f"v({name})" for name in PHASES])


def whole_figures(path, vdd, plan, at, end):
    waves = all_waves(path)
    window, found = lock_figures(waves, vdd, at[plan.jump], plan.window)
    change = measure.Window(np.array([at[plan.jump] - T_REF, end]))
    after = (waves["time"] >= at[plan.jump]) & (waves["time"] <= at[plan.jump] + 2 * T_REF)
    found |= clock_figures(waves, vdd, window, change)
    found["agree_low_after_jump"] = float(waves["v(agree)"][after].min() < vdd / 2)
    return found


def short_figures(path, vdd, plan, at, end, fit):
    """The short transistor run: the right count, a correction of the right sign, the step against the model.

    The count is one divider edge within half a reference period of every reference edge and N output edges
    between divider edges. The correction has the right sign when the first move of the divider's offset is
    toward zero and the offset at the window's start is smaller than at the first edge."""
    waves = all_waves(path)
    reference = rising(waves, "ref_pfd", vdd)
    steps = measure.reference_window(reference, stop=at[plan.jump], cycles=plan.jump - plan.first_edge - 1)
    window, found = lock_figures(waves, vdd, at[plan.jump], plan.window)
    fb = rising(waves, "fb", vdd)
    clk0 = rising(waves, "clk0", vdd)
    halves = np.concatenate([steps.reference - T_REF / 2, [steps.stop + T_REF / 2]])
    per_reference = np.histogram(fb, bins=halves)[0]
    inside = fb[(fb >= steps.start - T_REF / 2) & (fb <= steps.stop + T_REF / 2)]
    per_divider = np.histogram(clk0, bins=inside)[0]
    found["count_ok"] = float((per_reference == 1).all() and (per_divider == N).all())

    try:
        offsets = measure.drift(steps, fb).offsets
    except measure.MeasurementError as problem:
        print(f"note: divider out of step in the short run: {problem}", file=sys.stderr)
        offsets = None
    if offsets is None:
        found |= {"sign_ok": 0.0}
    else:
        decay = offsets[: len(offsets) - plan.window]
        found["sign_ok"] = float(abs(decay[-1]) < abs(decay[0]) and np.sign(decay[1] - decay[0]) == -np.sign(decay[0]))
        found["step_error_pct"] = float(100 * np.max(np.abs(decay / decay[0] - fit.step_response(len(decay)))))
        found["start_offset_ps"] = float(decay[0] * 1e12)
        found["window_offset_ps"] = float(decay[-1] * 1e12)
    # spur, jitter and power are the locked loop's, so a run that lost count gives none
    if found["count_ok"]:
        change = measure.Window(np.array([at[plan.jump] - T_REF, end]))
        found |= clock_figures(waves, vdd, window, change)
    else:
        print("note: the short run lost count, so it gives no spur, jitter, power or pulse figures", file=sys.stderr)
    return found


def settling_run(corner, fit, netlist_text, folder):
    """The settling run with the fitted oscillator stand-in: from the model's lock vctrl and the starting phase
    error, fallback, injection, lock before the jump. Acquisition from vhold is the whole run's (make loop-whole)
    and the model's."""
    behavioural = without_output_path(replace_cells(netlist_text, fit.stand_ins()))
    settling_preset = Preset(fit.band, fit.trim, fit.vctrl)
    _, pfd_delay, fb, _ = open_loop(corner, settling_preset, behavioural, folder / "settling_open", boost=1, cycles=4,
                                    steps_per_cycle=SETTLING.steps_per_cycle, clock="xdut.c1p")
    shift = shift_for(fb, SETTLING.first_edge * T_REF + pfd_delay + (SETTLING.pump_on - SETTLING.first_edge) * T_REF, START_ERROR)
    spent, at, end = closed_run(corner, settling_preset, behavioural, folder / "settling", SETTLING, shift, whole_controls,
                                hold_to_pump=True)
    waves = measure.read_waves(folder / "settling" / "waves.txt", ["v(ref_pfd)", "v(fb)", "v(xdut.c1p)"])
    _, settled = lock_figures(waves, corner.vdd, at[SETTLING.jump], SETTLING.window, clock="xdut.c1p")
    figures = {f"settling_{name}": value for name, value in settled.items()}
    figures["settling_cpu_s"] = spent["cpu"]
    return figures, settled


def short_run(corner, fit, netlist_text, folder):
    """The short run on transistors alone, from the preset that its two open-loop runs find."""
    preset, shift, figures = preset_in_lock(corner, fit, netlist_text, folder)
    spent, at, end = closed_run(corner, preset, netlist_text, folder / "short", SHORT, shift, short_controls, True)
    short = short_figures(folder / "short" / "waves.txt", corner.vdd, SHORT, at, end, fit)
    renamed = {"locked": "short_locked", "freq_error_ppm": "short_freq_error_ppm", "drift_ps": "short_drift_ps",
               "offset_ps": "short_offset_ps"}
    figures |= {renamed.get(name, name): value for name, value in short.items()}
    return figures, short, spent


def run_pair(corner, fit, netlist_text, folder):
    """The settling run and the short run, side by side: each needs only the fit, and each is one ngspice run at
    a time, so the pair takes the longer of the two in place of their sum."""
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settling_run, corner, fit, netlist_text, folder)
        shorter = pool.submit(short_run, corner, fit, netlist_text, folder)
        settling_figures, settled = settling.result()
        short_found, short, spent = shorter.result()
    figures = settling_figures | short_found
    figures["drift_ps"] = settled.get("drift_ps", float("nan"))
    figures["locked"] = float(settled["locked"] and short["count_ok"] and short["sign_ok"])
    return figures, spent


def run_whole(corner, fit, netlist_text, folder):
    preset = Preset(fit.band, fit.trim, fit.vhold)
    _, pfd_delay, fb, _ = open_loop(corner, preset, netlist_text, folder / "open", boost=1,
                                    steps_per_cycle=WHOLE.steps_per_cycle)
    shift = shift_for(fb, WHOLE.first_edge * T_REF + pfd_delay + (WHOLE.pump_on - WHOLE.first_edge) * T_REF, START_ERROR)
    spent, at, end = closed_run(corner, preset, netlist_text, folder / "run", WHOLE, shift, whole_controls)
    return whole_figures(folder / "run" / "waves.txt", corner.vdd, WHOLE, at, end), spent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true", default=os.environ.get("FIGIL_LOOP") == "whole",
                        help="one whole transistor run in place of the settling and short runs")
    arguments = parser.parse_args(argv)
    corner = spice.corner_from_env()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_text = read_netlist()
    fit = CornerFit(fit_corner(corner, folder / "fit"))
    figures = {"band": fit.band, "trim": fit.trim}
    found, spent = (run_whole if arguments.whole else run_pair)(corner, fit, netlist_text, folder)
    figures |= found
    figures |= {"points": spent["points"], "ms_per_point": 1e3 * spent["cpu"] / spent["points"],
                "iterations_per_point": spent["iterations"] / spent["points"], "rejected_points": spent["rejected"],
                "cpu_s": spent["cpu"]}
    figures |= {"processor_s": spice.processor_s(), "total_points": spice.tally()["points"]}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
