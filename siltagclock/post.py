"""Figures of the oscillator benches, from the waveforms that each deck writes into its run folder."""

import os
import sys
from pathlib import Path

from . import measure

TARGET_HZ = 2.2e6

# Cases each deck writes; a missing file fails the figure
TRIM_CODES = (0, 255)
TRIM_TEMPS = (-40, 27, 105)
PULL_VDD = (2.1, 2.3, 2.5)
PULL_VDDD = (1.08, 1.2, 1.32)
DRIFT_TEMPS = (-40, 0, 27, 65, 105)

# Windows, in seconds from the start of each transient
SETTLED = (18e-6, 30e-6)
STARTUP_EARLY = (40e-6, 42.5e-6)
STARTUP_FINAL = (90e-6, 100e-6)
CURRENT_WINDOW = (18e-6, 30e-6)


def clock_frequency(path, window):
    """Mean CLK frequency over whole periods in the window, at half the swing seen there."""
    data = measure.read_wrdata(path, ["clk"])
    inside = [value for moment, value in zip(data["time"], data["clk"]) if window[0] <= moment <= window[1]]
    if not inside:
        raise measure.MeasureError(f"{path}: no samples between {window[0]} and {window[1]} s")
    level = (max(inside) + min(inside)) / 2
    return measure.frequency(data["time"], data["clk"], level, *window)


def case_name(*parts):
    return "_".join(f"{part:g}".replace("-", "m").replace(".", "p") for part in parts)


def trim(folder):
    found = {}
    for code in TRIM_CODES:
        for temp in TRIM_TEMPS:
            found[code, temp] = clock_frequency(folder / f"trim_{code}_{temp}.txt", SETTLED)
            yield f"f{code}_t{case_name(temp)}_mhz", found[code, temp] / 1e6
    yield "f0_mhz", max(found[0, temp] for temp in TRIM_TEMPS) / 1e6
    yield "f255_mhz", min(found[255, temp] for temp in TRIM_TEMPS) / 1e6


def pull(folder):
    found = {}
    for vdd in PULL_VDD:
        for vddd in PULL_VDDD:
            found[vdd, vddd] = clock_frequency(folder / f"pull_{vdd:g}_{vddd:g}.txt", SETTLED)
            yield f"f_{case_name(vdd, vddd)}_mhz", found[vdd, vddd] / 1e6
    yield "pull_pct", measure.spread_pct(found.values(), found[2.3, 1.2])


def drift(folder):
    found = {}
    for temp in DRIFT_TEMPS:
        found[temp] = clock_frequency(folder / f"drift_{temp}.txt", SETTLED)
        yield f"f_t{case_name(temp)}_mhz", found[temp] / 1e6
    yield "drift_pct", measure.spread_pct(found.values(), found[27])


def startup(folder):
    early = clock_frequency(folder / "startup.txt", STARTUP_EARLY)
    final = clock_frequency(folder / "startup.txt", STARTUP_FINAL)
    yield "f_early_mhz", early / 1e6
    yield "f_final_mhz", final / 1e6
    yield "error_pct", measure.error_pct(early, final)


def current(folder):
    data = measure.read_wrdata(folder / "current.txt", ["clk", "ivdd", "ivddd"])
    level = (max(data["clk"]) + min(data["clk"])) / 2
    edges = measure.crossings(data["time"], data["clk"], level, "rise", *CURRENT_WINDOW)
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} CLK edges in the current window, at least 3 needed")
    # Supply currents flow out of the bench sources, so ngspice reports them negative.
    total = [-(a + b) for a, b in zip(data["ivdd"], data["ivddd"])]
    yield "idd_ua", measure.mean_over(data["time"], total, edges[0], edges[-1]) * 1e6
    yield "ivdd_ua", -measure.mean_over(data["time"], data["ivdd"], edges[0], edges[-1]) * 1e6
    yield "ivddd_ua", -measure.mean_over(data["time"], data["ivddd"], edges[0], edges[-1]) * 1e6
    yield "periods", len(edges) - 1


BENCHES = {"trim": trim, "pull": pull, "drift": drift, "startup": startup, "current": current}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m siltagclock.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for name, value in BENCHES[argv[0]](folder):
            print(f"{name} = {value:.6g}")
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
