"""Runs the project's ngspice decks on the SKY130 models, alone or under signoff."""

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


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# The project's own runs, outside signoff, use the kit's combined library sections, whose
# resistors and capacitors are nominal; signoff's header brings the high and low ones.
CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25.0),
    "ss": Corner("ss", "ss", 1.71, 125.0),
    "ff": Corner("ff", "ff", 1.89, -40.0),
}


def corner_from_env():
    """The corner that signoff names, or tt when run by hand."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    if "SIGNOFF_VDD" in os.environ:
        return Corner(name, os.environ.get("SIGNOFF_PROCESS", name), float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]))
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name!r}")
    return CORNERS[name]


def header(corner):
    """Model and condition lines; signoff's own header file when signoff runs the bench."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return f".include {given}\n"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        raise SimulationError(f"the SKY130 models are missing: {library}")
    return f".lib {library} {corner.process}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"


def netlist():
    """The cells: signoff's netlist file where signoff runs the bench, else every file under cells/."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return f".include {given}\n"
    files = sorted(CELLS.glob("*.spice"))
    if not files:
        raise SimulationError(f"no cells under {CELLS}")
    return "".join(f".include {path}\n" for path in files)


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


def run_bench(path, corner="tt", folder=None, minutes=30):
    """Run one bench deck at a corner outside signoff and return its printed figures."""
    corner = CORNERS[corner] if isinstance(corner, str) else corner
    path = Path(path)
    folder = Path(folder or ROOT / "build" / "bench" / path.stem / corner.name)
    text = run(compose(deck_body(path), corner, f"{path.stem} at {corner.name}"), folder, path.stem, minutes)
    return figures(text)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    arguments = parser.parse_args(argv)
    for name, value in run_bench(arguments.deck, arguments.corner).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
