"""Runs the project's ngspice decks, always on signoff's corners."""

import math
import os
import resource
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?!\s*bytes)(?:\s|$)")
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed|^\s*meas\w*\s.*\bfailed\b|Error: measure\s+(\w+)", re.I)
MEASURE_ERROR = re.compile(r"^\s*Error: measure\s+(\w+)", re.I | re.M)
MAY_FAIL = re.compile(r"^\*\s*may fail:\s*(.*)$", re.I | re.M)
ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\d+)", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b(?!:\s*measure)|could not find a valid modelname|singular matrix|timestep too small|"
                   r"no such vector|unknown subckt|too few nodes|simulation\(s\) aborted", re.I)


# the block decks that the fit reads, longest first
BLOCK_DECKS = ("pulse_gen", "charge_pump", "ring", "replica_bias", "pfd", "retime_ff", "injection", "loop_filter")

_tally_lock = threading.Lock()
_tally = {"processor_s": 0.0, "points": 0, "runs": 0}


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corner_from_env():
    """The corner that signoff sets for a command bench."""
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_PROCESS", os.environ["SIGNOFF_CORNER"]),
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff sim") from None


def header(corner=None):
    """signoff's model and condition file for this corner."""
    given = os.environ.get("SIGNOFF_HEADER")
    if not given:
        raise SimulationError("SIGNOFF_HEADER is not set; run the bench through signoff sim")
    return f".include {given}\n"


def netlist():
    """signoff's netlist of the bench's cells."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if not given:
        raise SimulationError("SIGNOFF_NETLIST is not set; run the bench through signoff sim")
    return f".include {given}\n"


def compose(body, corner, title="figil deck"):
    """A whole deck from a body that has no title, models or cells."""
    return f"* {title}\n{header(corner)}{netlist()}.option num_threads=1\n{body}\n.end\n"


def deck_body(path):
    """A bench deck less its title line and .end, with $ROOT filled in."""
    lines = Path(path).read_text().split("\n")
    text = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    return text.replace("$ROOT", str(ROOT))


def with_params(body, values):
    """The deck body with each named parameter of its .param lines set to a new value. A name that is not set
    exactly once on those lines raises, so that an override never misses its deck."""
    lines = body.split("\n")
    for name, value in values.items():
        pattern = re.compile(rf"(?i)(?<![\w.]){re.escape(name)}=\S+")
        hits = [(k, len(pattern.findall(line))) for k, line in enumerate(lines) if line.lower().startswith(".param")]
        hits = [(k, count) for k, count in hits if count]
        if len(hits) != 1 or hits[0][1] != 1:
            raise SimulationError(f"the deck sets .param {name} {sum(count for _, count in hits)} times, not once")
        lines[hits[0][0]] = pattern.sub(f"{name}={value:.6g}", lines[hits[0][0]])
    return "\n".join(lines)


def may_fail(deck_text):
    """Measures that a deck lists as allowed to fail (lines '* may fail: name name')."""
    return {name.lower() for line in MAY_FAIL.findall(deck_text) for name in line.split()}


def run(deck_text, folder, name="run"):
    """Run ngspice in batch on a whole deck; returns the log text. Any error, and any failed measure that the deck
    does not list under '* may fail:', raises. Prints the run's processor seconds and points."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    text = log.read_text(errors="replace")
    processor_s = usage.ru_utime + usage.ru_stime
    points = sum(int(rows) for rows in ROWS.findall(text))
    with _tally_lock:
        _tally["processor_s"] += processor_s
        _tally["points"] += points
        _tally["runs"] += 1
    print(f"note: {folder.name}/{name}: {processor_s:.1f} processor s, {points} points", flush=True)
    bad = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if process.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck}: {(bad or [f'exit code {process.returncode}'])[0]}")
    unexpected = sorted(set(name.lower() for name in MEASURE_ERROR.findall(text)) - may_fail(deck_text))
    if unexpected:
        raise SimulationError(f"measures failed on {deck}: {', '.join(unexpected)}")
    return text


def tally():
    """Processor seconds, points and ngspice runs of this process so far."""
    with _tally_lock:
        return dict(_tally)


def processor_s():
    """User and system seconds of this process and every child it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figures(text):
    """{name: value} of the 'name = number' lines; a measure that failed gives nan."""
    found = {}
    for line in text.split("\n"):
        failed = FAILED.match(line)
        if failed:
            found[(failed[1] or failed[2] or "").lower()] = math.nan
            continue
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    found.pop("", None)
    return found


def signoff_sim(bench, corner="tt", config="signoff/figil.toml", samples=0, cores=0):
    """Run `signoff sim` on one bench at one corner, on all cores or on `cores`; its completed process. signoff sim
    exits non-zero when a row is not met or not printed, so the caller reads the exit code and the run's own
    outputs."""
    command = ["signoff", "sim", config, bench, "--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    if cores:
        command += ["-j", str(cores)]
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("signoff is not installed") from None


def run_figures(bench, corner="tt", config="signoff/figil.toml"):
    """{run folder name: figures} of every run that the last signoff sim of one bench left at one corner.

    The nominal run's folder is named by the corner, a mismatch sample's by the corner and its seed."""
    runs = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    # a deck bench's ngspice output is run.log, a command bench's printed figures are command.log
    logs = sorted(runs.glob(f"{corner}*/run.log")) or sorted(runs.glob(f"{corner}*/command.log"))
    return {log.parent.name: figures(log.read_text(errors="replace")) for log in logs}


def sim(bench, corner="tt", config="signoff/figil.toml", samples=0):
    """Run one bench of a configuration at one corner through signoff sim; {run folder name: figures}."""
    done = signoff_sim(bench, corner, config, samples)
    if done.returncode != 0:
        raise SimulationError(f"signoff sim {bench} --corner {corner} failed: {(done.stdout + done.stderr)[-2000:]}")
    found = run_figures(bench, corner, config)
    if not found:
        raise SimulationError(f"signoff sim {bench} left no run log at {corner}")
    return found


def sim_bench(bench, corner="tt"):
    """Figures of one nominal run of a bench of signoff/figil.toml at one corner, through signoff sim."""
    return sim(bench, corner)[corner]


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="run one bench at one corner through signoff sim")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    for name, value in sim_bench(arguments.bench, arguments.corner).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
