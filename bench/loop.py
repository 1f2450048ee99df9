#!/usr/bin/env python3
"""Closed FIGIL loop at one corner, as the settling and short transistor runs or as one whole transistor run."""

import argparse
import os
import re
import subprocess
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


# whole transistor loop with the logic calibrating from two codes away: three windows of 72 cycles, injection on
# from about cycle 222, and 30 cycles of injection lock
WHOLE = Plan(first_edge=3, pump_on=3, inject=222, jump=253, after_jump=0, window=20, steps_per_cycle=200)
# the settling run with the fitted oscillator, from the model's lock vctrl and the starting phase error. The logic
# sits in band search with its codes forced through the priming edge, which leaves the PFD idle, leaves it at the
# first edge (cycle 3), opens hold a cycle later, counts 32 agreeing cycles, raises lock at cycle 36 and injects from
# cycle 37; the jump comes 1.1 us later, past the four tail time constants (1 us) of the injected loop, and three
# cycles show the fallback.
# With the output path in the deck, at 50 steps a ring cycle the transistor reference path's delay (ref to ref_pfd)
# moved by 8 to 11 ps from cycle to cycle at ff, and by 5 ps at 71; without it, it moves by 1.7 ps at 50 and
# 0.15 ps at 70, as at 100 (ff settling deck over 300 ns, injection from 104 ns, run outside signoff on its
# header), and the run costs 0.7 times the 100-step run
SETTLING = Plan(first_edge=3, pump_on=4, inject=37, jump=148, after_jump=3, window=20, steps_per_cycle=70)
# transistors alone, started in lock and injected from the first edge: the step decays, the window, the jump.
# The divider's first count after the operating point is irregular and ends before 15 ns, and the ring's period
# settles from the operating point over about 50 ns while the replica bias takes up the oscillating ring (1422.0,
# 1427.9 and 1428.3 ps over the first three reference cycles at tt against 1428.8 ps after them, with vctrl held):
# started at cycle 3 (first edge near 25 ns) that settling moved the offset by about -4 ps between the first two
# edges and turned the tt step's first move away from zero, so the first edge is cycle 5.
SHORT = Plan(first_edge=5, pump_on=5, inject=5, jump=23, after_jump=4, window=6, steps_per_cycle=200)
# The short run holds the pump off over its first edges, so that their moves show the injection's pull alone.
PUMP_OFF_EDGES = 3
# open-loop runs that measure the ring's frequency at the preset and where the divider's edges fall
OPEN = Plan(first_edge=3, pump_on=0, inject=0, jump=0, after_jump=0, window=4, steps_per_cycle=50)
OPEN_CYCLES = 6
# the preset holds vctrl this long after hold opens, and takes the hold switch's charge
PRESET_AFTER_HOLD = 1e-9

# the ring's preset is let go of at once, vctrl's by default at Preset.release
RING_RELEASE = 0.3e-9

# The divider's first, irregular count depends on vctrl by millivolts: at ss a short run preset 3.8 mV below its
# placing run ended that count two ring periods later. A preset that differs from its placing run's therefore
# starts at that run's vctrl and moves once the count has ended.
VCTRL_MOVE = 2 * T_REF


@dataclass(frozen=True)
class Preset:
    band: int
    trim: int
    vctrl: float
    release: float = 3e-9
    vctrl_before_move: float | None = None


# figil_ctrl under Icarus through d_cosim, preloaded by bench/loop_ctrl.sv
RTL = ROOT / "rtl" / "figil_ctrl.sv"
WRAPPER = ROOT / "bench" / "loop_ctrl.sv"
GATES = ROOT / "bench" / "ctrl_gates.sp"
FROM_RESET, FORCED_CODES, INJECTING, CALIBRATING = range(4)
LOGIC_SAVED = ["lock", "mode", "boost", "pump_en", "hold", "trim3", "trim2", "trim1", "trim0"]
LOGIC_INPUTS = ["ref", "rst_n", "fb", "agree", "late"]
LOGIC_OUTPUTS = ["band3", "band2", "band1", "band0", "trim3", "trim2", "trim1", "trim0", "n_sel1", "n_sel0",
                 "inj_en", "boost", "pump_en", "hold", "lock", "mode"]
# the logic's inputs start at INPUTS_FROM, reset is let go of before any reference edge, and the pins follow
# the logic from PINS_FROM_LOGIC
RESET_RELEASE = 1.2e-9
INPUTS_FROM = 1e-9
PINS_FROM_LOGIC = 2e-9


@dataclass(frozen=True)
class Gates:
    """The kit's inv_1 threshold and the clock-to-pin delay and edges of a dfrtp_1 behind a buf_2 at the corner."""
    threshold_v: float
    clock_to_pin_s: float
    rise_s: float
    fall_s: float


def ctrl_gates(corner, folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise spice.SimulationError("PDK_ROOT is not set, so the kit's gates for the logic's bridges cannot be run")
    body = spice.deck_body(GATES).replace("$PDK_ROOT", pdk)
    text = spice.run(f"* figil_ctrl's gates at {corner.name}\n{spice.header(corner)}.option num_threads=1\n{body}\n.end\n",
                     folder, "ctrl_gates")
    found = spice.figures(text)
    names = ["threshold_v", "clk_to_out_rise_s", "clk_to_out_fall_s", "out_rise_s", "out_fall_s"]
    if any(name not in found or not np.isfinite(found[name]) for name in names):
        raise spice.SimulationError(f"the gate deck gave {found}, not all of {names}")
    return Gates(found["threshold_v"], (found["clk_to_out_rise_s"] + found["clk_to_out_fall_s"]) / 2,
                 found["out_rise_s"], found["out_fall_s"])


@dataclass(frozen=True)
class Logic:
    """figil_ctrl in a deck: its preload, codes, the reference edge that lets the preload go (0 for never), and
    the pump held off until then or until pump_edge (pump_off 1) or throughout (2)."""
    gates: Gates
    preload: int
    band: int
    trim: int
    release_edge: int = 1
    pump_off: int = 0
    pump_edge: int = 0

    def compile(self, folder):
        parameters = {"PRELOAD": self.preload, "BAND": self.band, "TRIM": self.trim, "RELEASE_EDGE": self.release_edge,
                      "PUMP_OFF": self.pump_off, "PUMP_EDGE": self.pump_edge or self.release_edge}
        command = ["iverilog", "-g2012", "-s", "figil_ctrl_loop", "-o", str(folder / "figil_ctrl.vvp")]
        command += [f"-Pfigil_ctrl_loop.{name}={value}" for name, value in parameters.items()]
        done = subprocess.run(command + [str(RTL), str(WRAPPER)], capture_output=True, text=True)
        if done.returncode != 0:
            raise spice.SimulationError(f"iverilog failed: {done.stderr.strip()[-600:]}")

    def lines(self, vdd):
        """Bridges with the kit's threshold at the inputs, and at the outputs the flop's delay to the pin less half
        the pin's ramp, which the dac bridge starts at the event. The register port is held idle."""
        gates = self.gates
        # dac_bridge ramps linearly over t_rise, so its 10 to 90% time is 0.8 t_rise
        rise, fall = gates.rise_s / 0.8, gates.fall_s / 0.8
        delay = max(gates.clock_to_pin_s - (rise + fall) / 4, 1e-12)
        digital_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
        register = ["d_we", "d_a2", "d_a1", "d_a0"] + [f"d_d{bit}" for bit in reversed(range(8))]
        outputs = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
        return [
            # Icarus sees rst_n's first value without an edge, so reset is a pulse from high
            f"Vrst rst_a 0 pwl(0 {vdd} 100p {vdd} 200p 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 100e-12:.3e} {vdd})",
            "Vidle idle_a 0 0",
            # The whole deck's operating point flips the divider and flops across the threshold from one iteration
            # to the next, and ngspice gave up after too many analog and event alternations, so the logic's
            # inputs are held low until a ramp at INPUTS_FROM, inside reset.
            *[f"Bgate_{name} {name}_gated 0 V = V({name}) * min(max((time - {INPUTS_FROM - 100e-12:.3e}) / 100p, 0), 1)"
              for name in ("ref", "fb", "agree", "late")],
            f"alogic_in [ref_gated rst_a fb_gated agree_gated late_gated] [{digital_in}] logic_in",
            f".model logic_in adc_bridge in_low={gates.threshold_v:.4f} in_high={gates.threshold_v:.4f} "
            "rise_delay=1p fall_delay=1p",
            # with one threshold ngspice 45 drops events on a constant input and warns at every step
            f"aidle [{' '.join(['idle_a'] * len(register))}] [{' '.join(register)}] logic_idle",
            f".model logic_idle adc_bridge in_low={0.3 * vdd:.4f} in_high={0.7 * vdd:.4f}",
            f"actrl [{digital_in} {' '.join(register)}] [{' '.join(f'd_q{bit}' for bit in reversed(range(8)))} {outputs}] ctrl",
            f'.model ctrl d_cosim simulation="ivlng" sim_args=["figil_ctrl.vvp"] delay={delay:.4e}',
            f"alogic_out [{outputs}] [{' '.join(f'{name}_logic' for name in LOGIC_OUTPUTS)}] logic_out",
            f".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={rise:.4e} t_fall={fall:.4e} "
            "input_load=1f",
        ] + [f"Bpin_{name} {name} 0 V = time < {PINS_FROM_LOGIC:.3e} ? {level * vdd:.4f} : V({name}_logic)"
             for name, level in self.initial().items()]

    def initial(self):
        """The pins as the preloaded logic drives them once out of reset. The dac bridges start every output at
        zero, and the divider's and the ring's first cycles would then differ from the open-loop runs that place the
        reference, so the pins hold these levels until PINS_FROM_LOGIC, by when the logic drives the same."""
        injecting = self.preload == INJECTING
        levels = {f"band{bit}": (self.band >> bit) & 1 for bit in range(4)}
        levels |= {f"trim{bit}": (self.trim >> bit) & 1 for bit in range(4)}
        levels |= {"n_sel1": (N - 5) >> 1 & 1, "n_sel0": (N - 5) & 1, "inj_en": int(injecting),
                   "boost": int(not injecting), "pump_en": int(not self.pump_off),
                   "hold": int(self.preload in (FROM_RESET, FORCED_CODES)),
                   "lock": int(self.preload in (INJECTING, CALIBRATING)), "mode": int(injecting)}
        return levels

    def check(self, path, vdd):
        """Each pin at PINS_FROM_LOGIC, where the logic takes over, must already be at its held level."""
        names = [f"v({name}_logic)" for name in self.initial()]
        waves = measure.read_waves(path, names)
        wrong = {name: round(float(np.interp(PINS_FROM_LOGIC, waves["time"], waves[f"v({name}_logic)"])) / vdd, 2)
                 for name, level in self.initial().items()
                 if abs(np.interp(PINS_FROM_LOGIC, waves["time"], waves[f"v({name}_logic)"]) - level * vdd) > 0.1 * vdd}
        if wrong:
            raise spice.SimulationError(f"the logic's outputs at {PINS_FROM_LOGIC * 1e9:.1f} ns differ from the held "
                                        f"pins: {wrong}")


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

    def short_offsets(self, trim, free_hz, start_offset_s, cycles):
        """The model's divider offsets in seconds from the short run's preset: its ring started at the transistor
        ring's free-running frequency there, read from the open-loop runs, and its first offset at the short run's."""
        vctrl = analysis.vctrl_at_hz(self.fit, self.band, free_hz)
        return analysis.short_run_offsets(self.fit, N, self.band, trim, vctrl, start_offset_s, cycles,
                                          pump_off_edges=PUMP_OFF_EDGES)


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


def deck(vdd, preset, netlist_text, reference, controls, end, step, logic=None):
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 {reference}",
        "Rref refsrc ref_in 50",
    ]
    if logic is not None:
        lines += logic.lines(vdd)
    else:
        for index, bit in enumerate(bits(preset.band, 4)):
            lines.append(f"Vband{3 - index} band{3 - index} 0 {bit * vdd}")
        if "trim0" not in controls:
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
    held = f"{preset.vctrl:.5f}"
    if preset.vctrl_before_move is not None:
        before = preset.vctrl_before_move
        held = f"({before:.5f} + {preset.vctrl - before:.5f} * u(time - {VCTRL_MOVE:.3e}))"
    preset_nodes = {"vctrl": held} | {f"xdut.xfilter.{node}": held for node in filter_nodes(netlist_text)}
    preset_nodes |= {"xdut.s0p": f"{vdd:.5f}", "xdut.s0n": f"{vdd - 0.4:.5f}"}
    for index, (node, value) in enumerate(preset_nodes.items()):
        release = RING_RELEASE if node.startswith("xdut.s0") else preset.release
        lines.append(f"Bpreset{index} {node} 0 I = (V({node}) - {value}) * 0.01 * (1 - u(time - {release:.3e}))")
    # Newton took 17 iterations a point at the default 1 pA and 1 uV; 100 pA and 10 uV are still far below
    # the pump's 3.6 uA unit and the ring's 0.4 V swing
    lines.append(".option method=trap abstol=1e-10 vntol=1e-5")
    # Source stepping fails on this deck wherever gmin stepping does (the injected runs at ss and ff, the settling
    # run), and took 300 to 370 processor s of each injected run at ff before the transient operating point that
    # follows it succeeded (ff open_lock to 2 ns: 352 s against 28 s without it; clean-clone CI run of 57b2f9f).
    # Without it the transient operating point follows the failed gmin stepping directly.
    lines.append(".option srcsteps=0")
    saved = SAVED + (LOGIC_SAVED + [f"{name}_logic" for name in LOGIC_OUTPUTS] if logic is not None else [])
    lines.append(".option klu")
    if logic is not None:
        # ngspice tightens trtol from 7 to 1 for a deck with XSPICE devices, which here are only the logic's
        # bridges, and the settling run then rejected 80 points a reference cycle against 3 without them
        lines.append(".option xtrtol=7")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {' '.join(f'v({name})' for name in saved)} i(vdd)",
        f"tran {step:.3e} {end:.6e} 0 {step:.3e}",
        f"wrdata waves.txt {' '.join(f'v({name})' for name in saved)} i(vdd)",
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


def simulate(corner, preset, netlist_text, folder, reference, controls, end, step, logic=None):
    body = deck(corner.vdd, preset, netlist_text, reference, controls, end, step, logic)
    folder.mkdir(parents=True, exist_ok=True)
    if logic is not None:
        logic.compile(folder)
    (folder / "cells.spice").write_text(netlist_text)
    text = f"* {folder.name} at {corner.name}\n{spice.header(corner)}.include cells.spice\n.option num_threads=1\n{body}\n.end\n"
    started = time.monotonic()
    log = spice.run(text, folder, folder.name)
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
              steps_per_cycle=OPEN.steps_per_cycle, clock="clk0", logic=None, preset_until=None,
              first_edge=OPEN.first_edge, shift=0.0):
    """Ring frequency at the preset, with the pump off, and the delay of the PFD's reference edge.

    Until half a reference period before the first edge the controls are those of the short run (pump enabled
    under hold, the preset on vctrl), so that both start from the same operating point and the divider's first,
    irregular count ends alike in both; then hold and pump_en fall together, which keeps the pump's units idle
    throughout. That count ends alike only at the same time step and in the same deck: a run at the short run's
    step, where the two differed by a divider period at 4x the step. A run that places a run with the logic
    therefore carries the logic too, preloaded as that run is but with the pump off, and holds vctrl until
    preset_until where that run does, and starts its reference at that run's first edge, moved by shift. Returns
    (frequency in Hz, reference-to-ref_pfd delay, divider edges, cost)."""
    vdd = corner.vdd
    edges = reference_edges(first_edge * T_REF + shift, cycles)
    end = edges[-1] + T_REF
    release = edges[0] - T_REF / 2
    preset = replace(preset, release=preset_until if preset_until is not None else release + PRESET_AFTER_HOLD)
    controls = {}
    if logic is None:
        controls = {"inj_en": logic_level([], vdd, int(inject)), "boost": logic_level([], vdd, boost),
                    "pump_en": logic_level([(release, 0)], vdd, 1), "hold": logic_level([(release, 0)], vdd, 1)}
    spent = simulate(corner, preset, netlist_text, folder, reference_source(edges, vdd, end, prime=True), controls, end,
                     T_REF / N / steps_per_cycle, logic)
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


def free_running(corner, fit, netlist_text, folder):
    """Two open-loop runs without injection at the fitted band and trim: the first at the fitted vctrl, the second
    a fitted-Kvco step away. The ring's frequency is linear in vctrl, so the secant through both places it. Every
    run counts four reference cycles at the short run's time step: at 50 points a cycle the free-running ring ran
    1100 ppm slower than at 200. With injection on in placing runs the pulses pulled the ring: at ff a 19 mV step
    moved it by a quarter of what Kvco gives and the next 28 mV by 1.3 times."""
    kvco = fit.kvco_hz_per_v
    target = F_OUT * (1 + fit.fit.injection_offset_s / T_REF)
    vctrl, hz, spent, last = [fit.vctrl], [], 0.0, None
    for run in ("open_fitted", "open_secant"):
        found, pfd_delay, fb, cost_of = open_loop(corner, Preset(fit.band, fit.trim, vctrl[-1]), netlist_text,
                                                  folder / run, cycles=4, steps_per_cycle=SHORT.steps_per_cycle)
        hz.append(found)
        spent += cost_of["cpu"]
        last = (pfd_delay, fb)
        if len(hz) == 1:
            vctrl.append(vctrl[-1] + (target - found) / kvco)
    slope = kvco
    if vctrl[1] != vctrl[0]:
        slope = kvco * min(max((hz[1] - hz[0]) / (vctrl[1] - vctrl[0]) / kvco, 0.5), 2.0)
    return {"vctrl": vctrl, "hz": hz, "slope": slope, "target": target, "secant_run": last, "cpu": spent}


# Calibration runs in fallback lock (injection off, boosted pump), where the logic reads early and late. The
# pulse is gated off, so the trim moves only the strobe, and one run reads the 2 CAL_SIDE + 1 codes around the
# model's, each for CAL_READ strobes, changed at the falling reference edge. Started 20 ps off, the tt run
# overshot to +9 ps and still moved by 1 ps a cycle 14 cycles later, about a trim step over the codes read, so the
# run starts 5 ps off and settles for CAL_SETTLE cycles first.
CAL_SIDE = 3
CAL_SETTLE = 8
CAL_READ = 2
CAL_FIRST = 3
CAL_STEP = -5e-12


def calibration_sweep(corner, fit, free, codes, netlist_text, folder):
    """Late fraction and divider offset at each code in a fallback-locked transistor run from the free-running
    ring's vctrl for F_OUT."""
    vdd = corner.vdd
    v_lock = free["vctrl"][1] + (F_OUT - free["hz"][1]) / free["slope"]
    pfd_delay, fb = free["secant_run"]
    # the secant run's divider edges, moved to the ring's frequency at v_lock
    fb = np.asarray(fb) * free["hz"][1] / F_OUT
    shift = shift_for(fb, CAL_FIRST * T_REF + pfd_delay, CAL_STEP)
    cycles = CAL_SETTLE + CAL_READ * len(codes) + 1
    edges = reference_edges(CAL_FIRST * T_REF + shift, cycles)
    end = edges[-1] + 0.2 * T_REF
    preset = Preset(fit.band, codes[0], v_lock, release=edges[0] - T_REF / 2 + PRESET_AFTER_HOLD)
    starts = [edges[CAL_SETTLE + CAL_READ * k] for k in range(len(codes))]
    trim = {}
    for bit in range(4):
        changes = [(start - T_REF / 2, (code >> bit) & 1) for start, code in zip(starts[1:], codes[1:])]
        trim[f"trim{bit}"] = logic_level(changes, vdd, (codes[0] >> bit) & 1)
    controls = {"inj_en": logic_level([], vdd, 0), "boost": logic_level([], vdd, 1), "pump_en": logic_level([], vdd, 1),
                "hold": logic_level([(edges[0] - T_REF / 2, 0)], vdd, 1)}
    spent = simulate(corner, preset, netlist_text, folder, reference_source(edges, vdd, end, prime=True),
                     controls | trim, end, T_REF / N / SHORT.steps_per_cycle)
    waves = measure.read_waves(folder / "waves.txt", ["v(ref_pfd)", "v(fb)", "v(late)", "v(vctrl)"])
    check_preset(waves, preset)
    reference = rising(waves, "ref_pfd", vdd)
    divider = rising(waves, "fb", vdd)
    found = {}
    for k, code in enumerate(codes):
        # the strobes of this code follow the reference edges from its start on
        strobes = edges[CAL_SETTLE + CAL_READ * k: CAL_SETTLE + CAL_READ * (k + 1)]
        late = np.interp(np.asarray(strobes) + 0.45 * T_REF, waves["time"], waves["v(late)"]) > vdd / 2
        window = measure.reference_window(reference, start=strobes[0], stop=strobes[-1] + T_REF)
        offsets = measure.drift(window, divider).offsets
        found[code] = {"late": float(np.mean(late)), "offset_ps": float(np.mean(offsets) * 1e12),
                       "drift_ps": float(np.ptp(offsets) * 1e12)}
    return found, spent["cpu"], v_lock


def calibrated_code(late, start=8, window=64):
    """The code that the logic's calibration reaches from start, with the late count of a window taken as the
    fraction read at that code; a code not read takes the reading of the nearest read code on its side, since
    the strobe moves one way with the code. None when a code on the walk is beyond every read code's side."""
    read = sorted(late)

    def count(code):
        if code < read[0]:
            return None if late[read[0]] < 0.5 else round(late[read[0]] * window)
        if code > read[-1]:
            return None if late[read[-1]] > 0.5 else round(late[read[-1]] * window)
        nearest = min(read, key=lambda known: abs(known - code))
        return round(late[nearest] * window)

    half = window // 2
    code, previous, up = start, None, None
    while True:
        total = count(code)
        if total is None:
            return None
        high = total > half
        if up is None:
            up = high
        if total == half or (previous is not None and high != up):
            if total != half and abs(previous - half) < abs(total - half):
                return code - 1 if up else code + 1
            return code
        if (code == 15 and high) or (code == 0 and not high):
            return None
        previous = total
        code += 1 if high else -1


def transistor_trim(corner, fit, free, netlist_text, folder):
    """The code that calibration reaches on the transistors, read in fallback lock over seven codes around the
    model's code, and the late fraction there and at both neighbours. A second sweep reads further codes when the
    first does not hold the reached code and both its neighbours."""
    # the window keeps its width at the ends of the code range, where the model's miss is widest (ff)
    first = min(max(fit.trim - CAL_SIDE, 0), 15 - 2 * CAL_SIDE)
    codes = list(range(first, first + 2 * CAL_SIDE + 1))
    readings, spent, v_lock = calibration_sweep(corner, fit, free, codes, netlist_text, folder / "calibrate")
    late = {code: value["late"] for code, value in readings.items()}
    reached = calibrated_code(late)
    if reached is None or not all(code in late for code in (reached - 1, reached + 1) if 0 <= code <= 15):
        upward = reached is not None and reached >= max(codes) or (reached is None and late[max(codes)] > 0.5)
        more = (list(range(max(codes) + 1, max(codes) + 2 * CAL_SIDE + 2)) if upward
                else list(range(min(codes) - 2 * CAL_SIDE - 1, min(codes))))
        more = [code for code in more if 0 <= code <= 15]
        if more:
            extra, cost_of, _ = calibration_sweep(corner, fit, free, more, netlist_text, folder / "calibrate_more")
            readings |= extra
            spent += cost_of
            late = {code: value["late"] for code, value in readings.items()}
            reached = calibrated_code(late)
    if reached is None:
        raise spice.SimulationError(f"calibration on the transistors reaches no code: late fractions {late}")
    figures = {"trim": reached, "model_trim": fit.trim, "trim_miss": reached - fit.trim,
               "calibration_cpu_s": spent, "vctrl_fallback": v_lock}
    for name, code in (("late_fraction_trim", reached), ("late_fraction_below", reached - 1),
                       ("late_fraction_above", reached + 1)):
        if code in readings:
            figures[name] = readings[code]["late"]
    for code, value in sorted(readings.items()):
        figures[f"calibration_late_c{code:02d}"] = value["late"]
        figures[f"calibration_offset_ps_c{code:02d}"] = value["offset_ps"]
    if abs(reached - fit.trim) > 1:
        print(f"note: calibration on the transistors reaches trim {reached}, the model predicts {fit.trim}: a miss "
              f"by {abs(reached - fit.trim)} codes")
    return reached, figures


def injection_rest(fb, first_pfd, cycles, beta):
    """The divider's offsets from the PFD's reference edges (first_pfd, then a reference period apart) in a run
    with injection and the pump off, the offset at which injection alone holds it at that vctrl, and what the
    pulls leave unexplained (measure.injected_rest)."""
    pfd = first_pfd + T_REF * np.arange(cycles)
    offsets = np.array([min(fb, key=lambda edge: abs(edge - at)) - at for at in pfd])
    if np.max(np.abs(offsets)) > T_REF / (2 * N):
        raise spice.SimulationError(f"the aligned open-loop run's divider sits {np.max(np.abs(offsets)) * 1e12:.0f} ps "
                                    "from the reference")
    rest, unexplained = measure.injected_rest(offsets, beta)
    return offsets, rest, unexplained


def preset_in_lock(corner, fit, trim, free, gates, netlist_text, folder):
    """The short run's vctrl and reference shift at the calibrated trim: the injected loop's own rest.

    The secant through the free-running runs sets vctrl where the ring runs at F_OUT (1 + t_inj / T_REF). A run with
    injection there gives where the divider's edges fall, and a second with the reference moved onto them reads
    the offsets that the pulses leave cycle by cycle. The pump at rest holds the divider on the reference, so the
    loop rests where injection alone holds the divider at zero offset: the rest that the second run reads is
    moved to zero by the frequency step beta rest / T_REF, vctrl by that over the secant's slope. The first preset
    of this kind, the secant plus half a fitted-Kvco step read from the injected ring's frequency, left injection
    resting near -55 ps at tt, past the short run's start, and its first move went away from zero. The short run
    holds the placing runs' vctrl until VCTRL_MOVE, so its divider counts as theirs did, and its divider's edges
    after that come earlier by the new frequency's share of the time since."""
    slope = free["slope"]
    beta = fit.fit.injection_share(0.0)
    vctrl, hz = list(free["vctrl"]), list(free["hz"])
    vctrl.append(vctrl[1] + (free["target"] - hz[1]) / slope)
    spent = free["cpu"]
    first_pfd = SHORT.first_edge * T_REF
    runs = {}
    for run, shift in (("open_injected", 0.0), ("open_lock", None)):
        if shift is None:
            shift = shift_for(runs["open_injected"][2], first_pfd + runs["open_injected"][1], 0.0)
        found, pfd_delay, fb, cost_of = open_loop(corner, Preset(fit.band, trim, vctrl[2]), netlist_text,
                                                  folder / run, inject=True, cycles=4,
                                                  steps_per_cycle=SHORT.steps_per_cycle,
                                                  logic=Logic(gates, INJECTING, fit.band, trim, 0, pump_off=2),
                                                  first_edge=SHORT.first_edge, shift=shift)
        runs[run] = (found, pfd_delay, fb, shift)
        hz.append(found)
        spent += cost_of["cpu"]
    _, pfd_delay, fb, aligned = runs["open_lock"]
    offsets, rest, unexplained = injection_rest(fb, first_pfd + aligned + pfd_delay, 4, beta)
    step_hz = beta * rest / T_REF * F_OUT
    vctrl.append(vctrl[2] + step_hz / slope)
    fb = np.asarray(fb)
    moved = np.where(fb > VCTRL_MOVE, VCTRL_MOVE + (fb - VCTRL_MOVE) * (1 - step_hz / hz[2]), fb)
    preset = Preset(fit.band, trim, vctrl[3], vctrl_before_move=vctrl[2])
    shift = shift_for(moved, first_pfd + pfd_delay, SHORT_STEP)
    return preset, shift, {"open_error_ppm": (hz[0] / free["target"] - 1) * 1e6,
                           "secant_error_ppm": (hz[1] / free["target"] - 1) * 1e6,
                           "free_slope_mhz_per_v": slope / 1e6, "injected_error_ppm": (hz[2] / F_OUT - 1) * 1e6,
                           "aligned_error_ppm": (hz[3] / F_OUT - 1) * 1e6,
                           "aligned_offset_ps": float(np.mean(offsets)) * 1e12,
                           "aligned_move_ps": float(np.mean(np.diff(offsets))) * 1e12,
                           "injection_rest_ps": rest * 1e12, "beta": beta,
                           "placing_drift_ps": unexplained * 1e12,
                           "vctrl_fitted": vctrl[0], "vctrl_secant": vctrl[1], "vctrl_free": vctrl[2],
                           "vctrl_lock": vctrl[3], "open_cpu_s": spent,
                           "free_hz_at_preset": hz[1] + slope * (vctrl[3] - vctrl[1])}


def closed_run(corner, preset, netlist_text, folder, plan, shift, controls_for=None, hold_to_first=False,
               hold_to_pump=False, logic=None, prime=False):
    """A closed run; with hold_to_first the reference is primed a period before the first edge, and the preset
    holds vctrl until a nanosecond after the pump is let go, which takes the hold switch's charge; with
    hold_to_pump, for a run with the logic, the preset holds vctrl until a nanosecond after the logic opens hold
    at the pump's first edge."""
    vdd = corner.vdd
    cycles = plan.jump + plan.after_jump - plan.first_edge + (1 if not plan.after_jump else 0)
    edges = reference_edges(plan.first_edge * T_REF + shift, cycles, plan.jump - plan.first_edge)
    at = {cycle: edges[cycle - plan.first_edge] for cycle in range(plan.first_edge, plan.first_edge + cycles)}
    if hold_to_first:
        preset = replace(preset, release=at[plan.first_edge] - T_REF / 2 + PRESET_AFTER_HOLD)
    if hold_to_pump:
        preset = replace(preset, release=at[plan.pump_on] + logic.gates.clock_to_pin_s + PRESET_AFTER_HOLD)
    end = at[plan.jump] + plan.after_jump * T_REF + (0.2 * T_REF if not plan.after_jump else 0)
    controls = controls_for(plan, at, vdd) if controls_for else {}
    spent = simulate(corner, preset, netlist_text, folder,
                     reference_source(edges, vdd, end, prime=hold_to_first or prime),
                     controls, end, T_REF / N / plan.steps_per_cycle, logic)
    check_preset(measure.read_waves(folder / "waves.txt", ["v(vctrl)"]), preset)
    if logic is not None:
        logic.check(folder / "waves.txt", vdd)
    return spent, at, end


def logic_figures(path, vdd, at, plan, end):
    """The logic's flags: lock just before the jump, the first cycle of lock and of injection counted from the
    first reference edge, and whether it has left injection and lock by the run's end."""
    waves = measure.read_waves(path, ["v(lock)", "v(inj_en)", "v(mode)"])
    time_axis = waves["time"]

    def level(name, when):
        return float(np.interp(when, time_axis, waves[f"v({name})"]) > vdd / 2)

    def first_high(name):
        high = np.flatnonzero(waves[f"v({name})"] > vdd / 2)
        return (time_axis[high[0]] - at[plan.first_edge]) / T_REF if high.size else float("nan")

    before = at[plan.jump] - 0.1 * T_REF
    found = {"lock_flag": level("lock", before), "mode_flag": level("mode", before),
             "lock_flag_cycle": first_high("lock"), "inj_en_cycle": first_high("inj_en")}
    if plan.after_jump:
        found["fell_back"] = float(not level("inj_en", end - 0.1 * T_REF) and not level("lock", end - 0.1 * T_REF))
    return found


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
    found |= clock_figures(waves, vdd, window, change)
    trim_waves = measure.read_waves(path, [f"v(trim{bit})" for bit in range(4)])
    found["trim_reached"] = float(sum(round(float(trim_waves[f"v(trim{bit})"][-1]) / vdd) << bit for bit in range(4)))
    return found


def short_figures(path, vdd, plan, at, end, fit, trim, free_hz, drift_s):
    """The short transistor run: the right count, a correction of the right sign, the injection's pull with the
    pump off, and the step against the model.

    The count is one divider edge within half a reference period of every reference edge and N output edges
    between divider edges. The correction has the right sign when the first move of the divider's offset is
    toward zero and the offset at the window's start is smaller than at the first edge. Over the first
    PUMP_OFF_EDGES edges the pump is off, and each move must lie within half to one and a half times the fitted
    beta's pull toward zero, where the placement moved the injected rest, widened by the placing runs' drift."""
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
        found |= {"sign_ok": 0.0, "pull_ok": 0.0}
    else:
        decay = offsets[: len(offsets) - plan.window]
        found["sign_ok"] = float(abs(decay[-1]) < abs(decay[0]) and np.sign(decay[1] - decay[0]) == -np.sign(decay[0]))
        pull = measure.injection_pull(decay, fit.fit.injection_share, 0.0, drift_s, PUMP_OFF_EDGES)
        found["pull_ok"] = float(pull.ok)
        found["pull_worst_ratio"] = pull.worst_ratio
        for k in range(PUMP_OFF_EDGES):
            found[f"pull_move_ps_{k}"] = float(pull.measured_s[k] * 1e12)
            found[f"pull_expected_ps_{k}"] = float(pull.expected_s[k] * 1e12)
        model = fit.short_offsets(trim, free_hz, float(decay[0]), len(decay))
        found["step_error_pct"] = float(100 * np.max(np.abs(decay - model)) / abs(decay[0]))
        found["start_offset_ps"] = float(decay[0] * 1e12)
        found["window_offset_ps"] = float(decay[-1] * 1e12)
        found["model_window_offset_ps"] = float(model[-1] * 1e12)
    # spur, jitter and power are the locked loop's, so a run that lost count gives none
    if found["count_ok"]:
        change = measure.Window(np.array([at[plan.jump] - T_REF, end]))
        found |= clock_figures(waves, vdd, window, change)
    else:
        print("note: the short run lost count, so it gives no spur, jitter, power or pulse figures", file=sys.stderr)
    return found


def settling_run(corner, fit, trim, gates, netlist_text, folder):
    """The settling run with the fitted oscillator stand-in, from the model's lock vctrl and the starting phase
    error, with the logic waiting for lock at band and trim forced by register: it counts its agreeing cycles,
    raises lock, injects, and falls back after the jump. Acquisition from vhold is the whole run's and the model's."""
    behavioural = without_output_path(replace_cells(netlist_text, fit.stand_ins()))
    settling_preset = Preset(fit.band, trim, fit.vctrl)
    preset_until = SETTLING.pump_on * T_REF + gates.clock_to_pin_s + PRESET_AFTER_HOLD
    _, pfd_delay, fb, _ = open_loop(corner, settling_preset, behavioural, folder / "settling_open", boost=1, cycles=4,
                                    steps_per_cycle=SETTLING.steps_per_cycle, clock="xdut.c1p",
                                    logic=Logic(gates, FORCED_CODES, fit.band, trim, 2, pump_off=2),
                                    preset_until=preset_until)
    shift = shift_for(fb, SETTLING.first_edge * T_REF + pfd_delay + (SETTLING.pump_on - SETTLING.first_edge) * T_REF, START_ERROR)
    logic = Logic(gates, FORCED_CODES, fit.band, trim, release_edge=2, pump_off=1)
    spent, at, end = closed_run(corner, settling_preset, behavioural, folder / "settling", SETTLING, shift,
                                hold_to_pump=True, logic=logic, prime=True)
    waves = measure.read_waves(folder / "settling" / "waves.txt", ["v(ref_pfd)", "v(fb)", "v(xdut.c1p)"])
    _, settled = lock_figures(waves, corner.vdd, at[SETTLING.jump], SETTLING.window, clock="xdut.c1p")
    settled |= logic_figures(folder / "settling" / "waves.txt", corner.vdd, at, SETTLING, end)
    settled["locked"] = float(settled["locked"] and settled["lock_flag"] and settled["fell_back"])
    figures = {f"settling_{name}": value for name, value in settled.items()}
    figures["settling_cpu_s"] = spent["cpu"]
    return figures, settled


def short_run(corner, fit, trim, placed, gates, netlist_text, folder):
    """The short run on transistors alone, from the preset that its open-loop runs found, with the logic injecting
    at the calibrated trim from the first edge and the pump held off for PUMP_OFF_EDGES edges."""
    preset, shift, figures = placed
    # The state is let go at the edge after the first: the logic leaves injection on a reference edge that finds
    # agree low, and agree at the first edge still holds the priming edge's pairing with the divider edges that
    # ran for up to 50 ns before any reference (the long dn pulse, or the operating point's level where the window
    # flop was not clocked). Let go at the first edge, the tt and ss runs left lock there. The pump is let go at
    # the edge after the last one held off, counting the priming edge as the first.
    logic = Logic(gates, INJECTING, fit.band, trim, release_edge=3, pump_off=1, pump_edge=PUMP_OFF_EDGES + 2)
    spent, at, end = closed_run(corner, preset, netlist_text, folder / "short", SHORT, shift, hold_to_first=True,
                                logic=logic)
    free_hz = figures["free_hz_at_preset"]
    short = short_figures(folder / "short" / "waves.txt", corner.vdd, SHORT, at, end, fit, trim, free_hz,
                          figures["placing_drift_ps"] * 1e-12)
    short |= logic_figures(folder / "short" / "waves.txt", corner.vdd, at, SHORT, end)
    renamed = {"locked": "short_locked", "freq_error_ppm": "short_freq_error_ppm", "drift_ps": "short_drift_ps",
               "offset_ps": "short_offset_ps"}
    figures = dict(figures) | {renamed.get(name, name) if name in renamed else f"short_{name}" if name in
                               ("lock_flag", "mode_flag", "lock_flag_cycle", "inj_en_cycle", "fell_back") else name: value
                               for name, value in short.items()}
    figures["short_cpu_s"] = spent["cpu"]
    return figures, short, spent


def place(corner, fit, trim, free, gates, netlist_text, folder):
    return preset_in_lock(corner, fit, trim, free, gates, netlist_text, folder / f"place_c{trim:02d}")


def run_pair(corner, fit, netlist_text, folder):
    """Calibration on the transistors, then the settling run at the code that calibration reaches beside the short
    run's placement and the short run at that code. Each is one ngspice run at a time."""
    gates = ctrl_gates(corner, folder / "gates")
    free = free_running(corner, fit, netlist_text, folder)
    trim, figures = transistor_trim(corner, fit, free, netlist_text, folder)

    def short_at(trim):
        placed = place(corner, fit, trim, free, gates, netlist_text, folder)
        return short_run(corner, fit, trim, placed, gates, netlist_text, folder)

    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settling_run, corner, fit, trim, gates, netlist_text, folder)
        shorter = pool.submit(short_at, trim)
        settling_figures, settled = settling.result()
        short_found, short, spent = shorter.result()
    figures |= settling_figures | short_found

    # the pulse against the crossing, and each side's rests
    figures["rest_fallback_ps"] = figures.get(f"calibration_offset_ps_c{trim:02d}", float("nan"))
    figures["pulse_offset_ps"] = figures["injection_rest_ps"] - figures["rest_fallback_ps"]
    figures["pulse_offset_steps"] = figures["pulse_offset_ps"] / (fit.fit.trim_step_s * 1e12)
    figures["model_rest_fallback_ps"] = analysis.fallback_rest_s(fit.fit, N, fit.band) * 1e12
    figures["model_rest_injection_ps"] = analysis.injection_rest_s(fit.fit, fit.band, trim) * 1e12

    figures["drift_ps"] = settled.get("drift_ps", float("nan"))
    figures["locked"] = float(settled["locked"] and short["count_ok"] and short["sign_ok"] and short["pull_ok"]
                              and short["lock_flag"])
    return figures, spent


def run_whole(corner, fit, netlist_text, folder):
    """The whole transistor loop with the logic calibrating: band forced to the model's, locked in fallback at
    the free-running ring's vctrl for F_OUT, and the trim two codes from the one that the calibration runs reach,
    on the side from which a calibration from the middle code comes."""
    gates = ctrl_gates(corner, folder / "gates")
    free = free_running(corner, fit, netlist_text, folder)
    reached, figures = transistor_trim(corner, fit, free, netlist_text, folder)
    start = reached + 2 if reached < 8 else reached - 2
    v_lock = figures["vctrl_fallback"]
    preset_until = WHOLE.first_edge * T_REF - T_REF / 2 + PRESET_AFTER_HOLD
    _, pfd_delay, fb, _ = open_loop(corner, Preset(fit.band, start, v_lock), netlist_text, folder / "open",
                                    cycles=3, steps_per_cycle=WHOLE.steps_per_cycle,
                                    logic=Logic(gates, CALIBRATING, fit.band, start, 0, pump_off=2),
                                    preset_until=preset_until)
    shift = shift_for(fb, WHOLE.first_edge * T_REF + pfd_delay, CAL_STEP)
    logic = Logic(gates, CALIBRATING, fit.band, start, release_edge=2, pump_off=1, pump_edge=1)
    spent, at, end = closed_run(corner, Preset(fit.band, start, v_lock), netlist_text, folder / "run", WHOLE, shift,
                                hold_to_first=True, logic=logic)
    path = folder / "run" / "waves.txt"
    found = whole_figures(path, corner.vdd, WHOLE, at, end) | logic_figures(path, corner.vdd, at, WHOLE, end)
    found |= {"trim_start": start, "whole_cpu_s": spent["cpu"]}
    found["trim_agrees"] = float(found["trim_reached"] == reached)
    return figures | found, spent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true", default=os.environ.get("FIGIL_LOOP") == "whole",
                        help="one whole transistor run in place of the settling and short runs")
    arguments = parser.parse_args(argv)
    corner = spice.corner_from_env()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_text = read_netlist()
    fit = CornerFit(fit_corner(corner, folder / "fit"))
    figures = {"band": fit.band}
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
