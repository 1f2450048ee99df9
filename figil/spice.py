"""Runs the project's ngspice decks, always on signoff's corners."""

import fcntl
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?!\s*bytes)(?:\s|$)")
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed|^\s*meas\w*\s.*\bfailed\b|Error: measure\s+(\w+)", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b(?!:\s*measure)|could not find a valid modelname|singular matrix|timestep too small|"
                   r"no such vector|unknown subckt|too few nodes|simulation\(s\) aborted", re.I)


# the block decks that the blocks bench runs at its corner and fits the loop model to, longest first: in one
# signoff sim blocks run at tt on 85bc481 with nothing beside it (each ngspice run timed by /usr/bin/time),
# pulse_gen took 380 processor seconds, charge_pump 374, the ring's four runs 864 together, replica_bias 199,
# pfd 140, retime_ff 121 and injection 36. The converter and divider benches drive ideal edges into other
# loads, so the fit takes the feedback delay from the ring deck and they run as the quick checks' own benches.
BLOCK_DECKS = ("pulse_gen", "charge_pump", "ring", "replica_bias", "pfd", "retime_ff", "injection", "loop_filter")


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


def run(deck_text, folder, name="run", minutes=30):
    """Run ngspice in batch on a whole deck; returns the log text. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {minutes} minutes on {deck}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck}: {(bad or [f'exit code {done.returncode}'])[0]}")
    return text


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


def signoff_sim(bench, corner="tt", config="signoff/figil.toml", samples=0, minutes=60):
    """Run `signoff sim` on one bench at one corner; its completed process. signoff sim exits non-zero when a
    row is not met or not printed, so the caller reads the exit code and the run's own outputs."""
    command = ["signoff", "sim", config, bench, "--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise SimulationError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"signoff sim {bench} ran over {minutes} minutes") from None


def sim(bench, corner="tt", config="signoff/figil.toml", samples=0, minutes=60):
    """Run one bench of a configuration at one corner through signoff sim; {run folder name: figures}.

    The nominal run's folder is named by the corner, a mismatch sample's by the corner and its seed."""
    done = signoff_sim(bench, corner, config, samples, minutes)
    if done.returncode != 0:
        raise SimulationError(f"signoff sim {bench} --corner {corner} failed: {(done.stdout + done.stderr)[-2000:]}")
    runs = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    logs = sorted(runs.glob(f"{corner}*/run.log"))
    if not logs:
        raise SimulationError(f"signoff sim {bench} left no run log under {runs}")
    return {log.parent.name: figures(log.read_text()) for log in logs}


def blocks_run(corner="tt", minutes=90):
    """The fit folder of one `signoff sim signoff/figil.toml blocks` run at the corner, made once for a test session.

    The blocks bench runs every deck of BLOCK_DECKS at the corner through signoff's header and netlist, and keeps
    each log there; the quick checks of those blocks read them, so a block deck runs once for the fit and the
    checks together (and, through the blocks bench's deck cache, once for a sign-off run in the same tree). The
    workers of one pytest session share the run: a lock file makes the others wait, and a stamp names the session."""
    session = os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"process {os.getpid()}"
    stamp = ROOT / "build" / f"blocks-{corner}.session"
    stamp.parent.mkdir(parents=True, exist_ok=True)
    folder = ROOT / "build" / "signoff" / "figil.sim.blocks" / "spec" / "blocks" / corner
    with open(stamp.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (stamp.exists() and stamp.read_text() == session):
            stamp.unlink(missing_ok=True)
            # the blocks bench's own rows (the noise estimate among them) are signoff's to judge; here the
            # fit must have been written, which happens only after every block deck ran without an error
            signoff_sim("blocks", corner, minutes=minutes)
            if not (folder / "fit.json").exists():
                raise SimulationError(f"the blocks bench at {corner} wrote no fit; see {folder / 'command.log'}")
            stamp.write_text(session)
    return folder


def sim_bench(bench, corner="tt", minutes=60):
    """Figures of one nominal bench run at one corner, through signoff sim: a block deck's from the blocks
    bench's run, any other bench's from its own."""
    if bench in BLOCK_DECKS:
        log = blocks_run(corner) / f"{bench}.log"
        if not log.exists():
            raise SimulationError(f"the blocks bench at {corner} left no log of {bench} in {log.parent}")
        return figures(log.read_text())
    return sim(bench, corner, minutes=minutes)[corner]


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
