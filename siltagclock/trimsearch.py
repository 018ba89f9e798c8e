"""Trim search on the extracted core: the model's fit, the logic's search on the model, and the transistor check."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import command, fit, measure, post

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TEMPS = (-40.0, 27.0, 105.0)
VDD_RANGE = (2.1, 2.5)

# Codes of the fit; the model is judged at CHECK_CODES, which the fit never uses
FIT_CODES = (16, 64, 112, 176, 240)
# Codes at the other VDD and at the first other temperature
SUPPLY_CODES = (16, 240)
TEMP_CODES = (16, 240)
CHECK_CODES = (0, 128, 255)
# Codes that settle within post.FAST_SETTLED: TRIM 255 (144 trim runs), and TRIM 240, whose f over 8 to
# 14 us lay within 0.011 % of f over 14 to 22 us in 74 stored fit runs (doc/failures.rst)
SHORT_CODES = (240, 255)

# EN rises at 2 us behind its buffer
EN_RISE = 2.0e-6
START_BAND = 0.1  # the start-up row's band
RUN_TIMEOUT = 1500  # seconds a deck may take before the bench fails

# Cal burst of the search bench, in ns
CAL_PULSE_NS = 116000
CAL_GAP_NS = 10000
CAL_FIRST_NS = 42000


class Case:
    """One transient: TRIM, VDD and temperature, and how long it runs."""

    def __init__(self, code, vdd, temp, window=None):
        self.code, self.vdd, self.temp = int(code), float(vdd), float(temp)
        self.name = "case_" + post.case_name(self.code, self.vdd, self.temp)
        self.window = window or (post.FAST_SETTLED if self.code in SHORT_CODES else post.SETTLED)

    @property
    def stop(self):
        return self.window[1]


def fit_cases(corner, sample=False):
    """Fit codes at the corner, and at a corner (not a mismatch sample) the supply and temperature cases."""
    cases = [Case(code, corner.vdd, corner.temp) for code in FIT_CODES]
    if sample:
        return cases
    other_vdd = VDD_RANGE[0] if corner.vdd > sum(VDD_RANGE) / 2 else VDD_RANGE[1]
    first, second = [temp for temp in TEMPS if abs(temp - corner.temp) > 1]
    cases += [Case(code, other_vdd, corner.temp) for code in SUPPLY_CODES]
    cases += [Case(code, corner.vdd, first) for code in TEMP_CODES]
    cases.append(Case(FIT_CODES[2], corner.vdd, second))
    return cases


def check_cases(corner, code, sample=False):
    """Transistor cases after the search: the code found, and at a corner the model's checks.

    Every code at the corner's supply and temperature runs over the same settled window. The checks
    of the supply and temperature terms take TRIM 0, 255 and the code found to each end of VDD and
    temperature that the corner is not at, and TRIM 0 and 255 to 2.3 V where the corner is not there,
    so the same cases give the pull at TRIM 0 and 255. A mismatch sample's model is judged nowhere, so a
    sample runs the code found alone.
    """
    if sample:
        return [Case(code, corner.vdd, corner.temp, post.SETTLED)]
    codes = [code] + [judged for judged in CHECK_CODES if judged != code]
    cases = [Case(judged, corner.vdd, corner.temp, post.SETTLED) for judged in codes]
    terms = list(dict.fromkeys((0, 255, code)))
    for vdd in post.PULL_VDD:
        if abs(vdd - corner.vdd) > 1e-6:
            # the middle supply serves the pull at the ends of the code range alone
            ends = vdd in VDD_RANGE
            cases += [Case(judged, vdd, corner.temp) for judged in (terms if ends else (0, 255))]
    for temp in (TEMPS[0], TEMPS[-1]):
        if abs(temp - corner.temp) > 1:
            cases += [Case(judged, corner.vdd, temp) for judged in terms]
    return cases


# DECKS
# Every deck of one run holds the same circuit text, so that each draws the same mismatch.

def oscillator_subcircuit():
    """cells/osc.spice without its include, because the cells come from signoff's netlist."""
    lines = (ROOT / "cells/osc.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def circuit(header, netlist, corner):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {pdk / STDCELLS}",
        oscillator_subcircuit(),
        (ROOT / "benches/fixture.spice").read_text(),
        f".param vdd={corner.vdd:g} vddd={corner.vddd:g} trim=128",
        ".param vhigh={0.999*vddd}",
        "vdd vdd 0 pwl(0 0 1u {vdd})",
        "vddd vddd 0 pwl(0 0 1u {vddd})",
        "ven endrive 0 pwl(0 0 2u 0 2.005u {vhigh})",
        "ren endrive enin 1k",
        "x1 vdd vddd vddd 0 enin clkroot osc_fixture trim={trim}",
    ])


def deck(title, circuit_text, cases):
    control = [".control", "save v(clkroot) v(x1.clk) v(vdd) v(vddd)"]
    for case in cases:
        control += [
            f"alterparam trim={case.code}",
            f"alterparam vdd={case.vdd:g}",
            "reset",
            f"option temp={case.temp:g}",
            f"echo case {case.name}",
            f"tran 5n {case.stop * 1e6:g}u uic",
            "rusage time",
            f"wrdata {case.name}.txt v(clkroot) v(x1.clk) v(vdd) v(vddd)",
        ]
    control += [".endc", ".end"]
    return "\n".join([f"* trim search: {title}", circuit_text, *control]) + "\n"


def simulate(folder, title, circuit_text, cases, corner):
    """Run one deck of cases; return {case name: frequency in Hz} and the analysis time."""
    command.run_deck(folder, deck(title, circuit_text, cases), RUN_TIMEOUT)
    post.check_temperatures(folder, {case.name: case.temp for case in cases})
    found, edges = {}, []
    for case in cases:
        found[case.name] = post.settled_case(folder, case.name, case.vdd, corner.vddd, edges, case.window)
    return found, post.analysis_seconds(folder) or 0.0


def start_delay(folder, cases, settled):
    """Median time from EN to the clock edge after which every period lies within START_BAND of the settled one.

    The ring starts at once on the reference's first current and runs fast until the reference settles, so
    the model's delay ends where the clock first holds its frequency.
    """
    delays = []
    for case in cases:
        data = measure.read_wrdata(folder / f"{case.name}.txt", post.COLUMNS)
        edges = measure.crossings(data["time"], data["root"], max(data["root"]) / 2, "rise", EN_RISE)
        period = 1 / settled[case.name]
        late = [k for k in range(1, len(edges)) if abs((edges[k] - edges[k - 1]) / period - 1) > START_BAND]
        begin = late[-1] if late else 0
        if begin >= len(edges) - 2:
            raise measure.MeasureError(f"{case.name}: the clock never holds its frequency")
        delays.append(edges[begin] - EN_RISE)
    delays.sort()
    return delays[len(delays) // 2]


# SEARCH ON THE MODEL

def search(folder, parameters, corner):
    """Run tagclock_cal on the model in Icarus; return the code found and the model's frequency there."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tagclock_osc_fit.svh").write_text(fit.include_text(parameters))
    image = folder / "search.vvp"
    sources = [ROOT / "rtl/tagclock_cal.sv", ROOT / "model/tagclock_osc.sv", ROOT / "benches/search_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), *map(str, sources),
                            f"-Psearch_tb.VDD={corner.vdd}", f"-Psearch_tb.TEMP={corner.temp}"],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "search.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^search_tb: DONE TRIM (\d+) frequency (\S+) Hz$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise measure.MeasureError(f"the search bench ended without a result (see {folder}/search.log)")
    return int(found.group(1)), float(found.group(2))


def code_step_pct(parameters, code, corner):
    """The model's larger frequency step from the code found to either neighbour, in percent."""
    neighbours = [other for other in (code - 1, code + 1) if 0 <= other <= 255]
    here = fit.frequency(parameters, code, corner.vdd, corner.temp)
    return max(abs(fit.frequency(parameters, other, corner.vdd, corner.temp) / here - 1) * 100 for other in neighbours)


# BENCH

def run(folder, environ):
    corner, header, netlist = command.inputs(environ)
    circuit_text = circuit(header, netlist, corner)
    seconds = 0.0

    # fit
    # A mismatch sample is searched at its corner's supply and temperature, so it runs the fit codes alone.
    sample = bool(environ.get("SIGNOFF_SEED"))
    cases = fit_cases(corner, sample=sample)
    measured, spent = simulate(folder / "fit", "fit", circuit_text, cases, corner)
    seconds += spent
    points = [(case.code, case.vdd, case.temp, measured[case.name]) for case in cases]
    parameters = fit.fit(points, corner.vdd, corner.temp)
    parameters["START_NS"] = start_delay(folder / "fit", cases, measured) * 1e9
    (folder / "fit.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))

    # search on the model
    code, model_hz = search(folder / "search", parameters, corner)

    # transistors at the code found and the model's checks
    cases = check_cases(corner, code, sample)
    measured, spent = simulate(folder / "check", "check", circuit_text, cases, corner)
    seconds += spent

    def error(case):
        try:
            model = fit.frequency(parameters, case.code, case.vdd, case.temp)
        except (ValueError, ZeroDivisionError, OverflowError):
            raise measure.MeasureError(f"the fitted model has no frequency at {case.name}") from None
        return measure.error_pct(model, measured[case.name])

    yield "trim_found", code
    yield "search_error_pct", measure.error_pct(model_hz, post.TARGET_HZ)
    yield "calibrated_error_pct", measure.error_pct(measured[cases[0].name], post.TARGET_HZ)
    yield "code_step_pct", code_step_pct(parameters, code, corner)
    if not sample:
        at_corner = {case.code: case for case in cases if case.vdd == corner.vdd and case.temp == corner.temp}
        yield "model_error_pct", max(error(at_corner[judged]) for judged in CHECK_CODES)
        for judged in CHECK_CODES:
            yield f"model_error_{judged}_pct", error(at_corner[judged])
        supply = [case for case in cases if case.vdd != corner.vdd]
        heat = [case for case in cases if case.temp != corner.temp]
        yield "model_error_vdd_pct", max(error(case) for case in supply)
        yield "model_error_temp_pct", max(error(case) for case in heat)
        for case in supply + heat:
            yield f"model_error_{case.name[5:]}_pct", error(case)

        # supply pull at the ends of the code range, at the corner's VDDD and temperature
        for judged in (0, 255):
            over = {case.vdd: measured[case.name] for case in cases if case.code == judged and case.temp == corner.temp}
            if sorted(over) != sorted(post.PULL_VDD):
                raise measure.MeasureError(f"TRIM {judged} ran at {sorted(over)} V, the pull needs {post.PULL_VDD}")
            yield f"pull_{judged}_pct", measure.spread_pct(over.values(), over[2.3])
    yield "analysis_s", seconds


def main(environ=None):
    environ = os.environ if environ is None else environ
    folder = Path(environ.get("SIGNOFF_DIR", "build/trimsearch"))
    return command.main("trimsearch", run, folder, environ, (ValueError,))


if __name__ == "__main__":
    sys.exit(main())
