"""Plumbing of the project's command benches: their decks in ngspice, and their printed figures."""

import re
import subprocess
import sys
import time
from pathlib import Path

from . import measure, post


def inputs(environ):
    """The corner, header and netlist that signoff gives a command bench."""
    corner = post.Corner(environ)
    try:
        return corner, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise measure.MeasureError(f"{error} is not set") from None


def run_deck(folder, text, timeout):
    """Write run.sp into folder and run it in ngspice; return the log text. A failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=timeout)
    log = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*(error|fatal)|timestep too small", log, re.I | re.M):
        raise measure.MeasureError(f"ngspice failed in {folder}/run.sp (exit {done.returncode})")
    return log


def main(name, run, folder, environ, errors=()):
    """Print each figure that run(folder, environ) yields as 'name = value'; exit 1 on a failure."""
    began = time.time()
    try:
        for figure, value in run(folder, environ):
            print(f"{figure} = {value:.6g}", flush=True)
    except (measure.MeasureError, subprocess.TimeoutExpired, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{name}: {time.time() - began:.0f} s of wall time", file=sys.stderr)
    return 0
