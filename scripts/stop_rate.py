#!/usr/bin/env python3
"""Count ngspice stops over one case of a trim search's fit deck, with EN moved by fractions of a picosecond.

A "Timestep too small" stop is chaotic: any change of the deck moves it. One case run once proves little,
so this script runs the same case many times, each with EN's edge moved by 0.173 ps more than the last,
and counts the runs that stop. It reads a trim search's folder written by `signoff sim ... trimsearch`
(header.spice, cells.spice and fit/run.sp) and may take another cells file in place of the one there.

    python3 scripts/stop_rate.py --run build/ts/spec/trimsearch/ff_hot --case case_16_2p5_m40 --runs 108
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from siltagclock import spice  # noqa: E402

SHIFT_US = 0.000173  # EN's edge moves by this much from one run to the next
EN_LINE = re.compile(r"^ven endrive 0 pwl\(0 0 (\S+)u 0 (\S+)u \{vhigh\}\)$", re.M)
STOP = re.compile(r"Timestep too small; time = (\S+?),")
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def case_deck(run_folder, case, cells):
    """The fit deck's circuit with the one case's control lines, including absolute paths."""
    text = (run_folder / "fit/run.sp").read_text()
    circuit, control = text.split(".control\n", 1)
    circuit = re.sub(r"^\.include \S*header\.spice$", f".include {run_folder / 'header.spice'}", circuit, flags=re.M)
    circuit = re.sub(r"^\.include \S*cells\.spice$", f".include {cells}", circuit, flags=re.M)
    blocks = re.findall(r"alterparam trim=.*?\nwrdata [^\n]*\n", control, re.S)
    chosen = [block for block in blocks if f"echo case {case}\n" in block]
    if len(chosen) != 1:
        raise SystemExit(f"stop_rate: case {case} is not in {run_folder / 'fit/run.sp'} once")
    body = re.sub(r"^wrdata .*\n", "", chosen[0], flags=re.M)
    if len(EN_LINE.findall(circuit)) != 1:
        raise SystemExit("stop_rate: the deck has no single EN source of the expected form")
    return circuit + ".control\n" + body + ".endc\n.end\n"


def shifted(deck, k):
    """The deck with EN's edge moved k steps of SHIFT_US."""
    def moved(match):
        rise, end = float(match.group(1)) + k * SHIFT_US, float(match.group(2)) + k * SHIFT_US
        return f"ven endrive 0 pwl(0 0 {rise:.6f}u 0 {end:.6f}u {{vhigh}})"
    return EN_LINE.sub(moved, deck)


def verdict(log, returncode):
    """(stop time or None, analysis seconds or None) of one ngspice log; anything else raises."""
    stop, seconds = STOP.search(log), ANALYSIS.search(log)
    if stop:
        return float(stop.group(1)), float(seconds.group(1)) if seconds else None
    if returncode != 0 or not seconds or re.search(r"^\s*(error|fatal)", log, re.I | re.M):
        raise RuntimeError(f"stop_rate: a run failed without a time-step stop (exit {returncode})")
    return None, float(seconds.group(1))


def one(folder, deck, k):
    """Run the deck with EN moved k steps; return (k, stop time or None, analysis seconds)."""
    code, log = spice.ngspice(shifted(deck, k), folder, f"k{k}")
    try:
        return (k, *verdict(log, code))
    except RuntimeError as error:
        raise RuntimeError(f"{error}: {folder / f'k{k}.sp'}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, required=True, help="a trim search's corner or sample folder")
    parser.add_argument("--case", required=True, help="case name in the fit deck, for example case_16_2p5_m40")
    parser.add_argument("--cells", type=Path, help="cells file in place of the folder's cells.spice")
    parser.add_argument("--runs", type=int, default=108)
    parser.add_argument("--first", type=int, default=0, help="first shift index")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--work", type=Path, default=ROOT / "build/stop_rate")
    args = parser.parse_args()
    run_folder = args.run.resolve()
    deck = case_deck(run_folder, args.case, (args.cells or run_folder / "cells.spice").resolve())
    folder = spice.spiceinit(args.work)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda k: one(folder, deck, k), range(args.first, args.first + args.runs)))
    for k, stop, seconds in results:
        print(f"shift {k}: {'stop at %.6g s' % stop if stop is not None else 'ran through'}, "
              f"analysis {seconds if seconds is not None else 'unknown'} s")
    stops = sum(stop is not None for _, stop, _ in results)
    print(f"stops = {stops} of {len(results)} runs ({args.case}, {run_folder})")


if __name__ == "__main__":
    main()
