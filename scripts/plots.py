#!/usr/bin/env python3
"""Datasheet plots from the run folders of one `signoff run` of signoff/siltagclock.toml."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from siltagclock import fit, measure, post, trimsearch  # noqa: E402

CORNERS = {"tt": (2.3, 1.2, 27.0), "ss_cold": (2.1, 1.08, -40.0), "ff_hot": (2.5, 1.32, 105.0)}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.0, 3.2)


def figures(path):
    """The 'name = number' lines of a post or command log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# PLOTS

def trim_curves(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (vdd, vddd, temp) in CORNERS.items():
        folder = spec / "trimsearch" / corner
        parameters = {line.split()[0]: float(line.split()[1]) for line in (folder / "fit.txt").read_text().splitlines()}
        points = []
        for part in ("fit", "check"):
            for case in sorted((folder / part).glob("case_*.txt")):
                code, case_vdd, case_temp = case.stem.split("_")[1:4]
                if float(case_vdd.replace("p", ".")) != vdd or float(case_temp.replace("m", "-").replace("p", ".")) != temp:
                    continue
                window = trimsearch.Case(int(code), vdd, temp).window
                points.append((int(code), post.settled_case(folder / part, case.stem, vdd, vddd, [], window)))
        codes = range(256)
        axes.plot(codes, [fit.frequency(parameters, code, vdd, temp) / 1e6 for code in codes], color=COLOURS[corner],
                  label=f"{corner} model")
        axes.plot([p[0] for p in points], [p[1] / 1e6 for p in points], "o", color=COLOURS[corner], markersize=4,
                  label=f"{corner} transistors")
    axes.axhline(2.2, color="grey", linewidth=0.8)
    axes.set_xlabel("TRIM")
    axes.set_ylabel("f (MHz)")
    axes.set_yscale("log")
    axes.set_yticks([1, 1.5, 2, 3, 4, 6])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.legend(fontsize=6)
    save(figure, out / "trim_curves.png")


def drift(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        found = figures(spec / "drift" / corner / "post.log")
        temps = post.DRIFT_TEMPS
        values = [found[f"f_t{post.case_name(temp)}_mhz"] for temp in temps]
        reference = found["f_t27_mhz"]
        axes.plot(temps, [(value / reference - 1) * 100 for value in values], "o-", color=COLOURS[corner], label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f change from 27 C (%)")
    axes.legend(fontsize=7)
    save(figure, out / "drift.png")


def pull(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for bench, style in (("pull", "o-"), ("pull_plain", "s--")):
        for corner in CORNERS:
            found = figures(spec / bench / corner / "post.log")
            reference = found["f_2p3_1p2_mhz"]
            values = [(found[f"f_{post.case_name(2.3, vddd)}_mhz"] / reference - 1) * 100 for vddd in post.PULL_VDDD]
            name = "this ring" if bench == "pull" else "plain ring"
            axes.plot(post.PULL_VDDD, values, style, color=COLOURS[corner], label=f"{name}, {corner}")
    axes.set_xlabel("VDDD (V), VDD 2.3 V")
    axes.set_ylabel("f change (%)")
    axes.legend(fontsize=6)
    save(figure, out / "pull.png")


def startup(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = measure.read_wrdata(spec / "startup" / corner / "startup.txt", post.COLUMNS)
        level = (max(data["root"]) + min(data["root"])) / 2
        track = measure.frequency_track(data["time"], data["root"], level, periods=post.STARTUP_RUN)
        axes.plot([moment * 1e6 for moment, _ in track], [value / 1e6 for _, value in track], color=COLOURS[corner],
                  label=corner)
    axes.axvline(post.STARTUP_FROM * 1e6, color="grey", linewidth=0.8)
    axes.set_xlabel("time after the VDD ramp starts (us)")
    axes.set_ylabel("f over 4 periods (MHz)")
    axes.legend(fontsize=7)
    save(figure, out / "startup.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of the run, build/signoff/siltagclock/spec")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for plot in (trim_curves, drift, pull, startup):
        plot(arguments.spec, arguments.out)


if __name__ == "__main__":
    main()
