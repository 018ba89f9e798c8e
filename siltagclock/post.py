"""Figures of the oscillator benches, from the waveforms that each deck writes into its run folder."""

import os
import re
import sys
from pathlib import Path

from . import measure

TARGET_HZ = 2.2e6

# Every oscillator case file holds the clock root, the restorer's CLK and both supplies
COLUMNS = ["root", "clk", "vdd", "vddd"]
CURRENT_COLUMNS = COLUMNS + ["ivdd", "ivddo", "en"]
REFSTART_COLUMNS = ["vdd", "en", "iref"]

# Cases each deck writes; a missing file fails the figure
TRIM_CODES = (0, 255)
TRIM_TEMPS = (-40, 27, 105)
PULL_VDD = (2.1, 2.3, 2.5)
PULL_VDDD = (1.08, 1.2, 1.32)
DRIFT_TEMPS = (-40, 0, 27, 65, 105)
# TRIM codes that bracket 2.2 MHz at tt
CURRENT_CODES = (144, 176)

# Windows, in seconds from the start of each transient
# 14 to 22 us lay within 0.05 % of 18 to 30 us in 74 runs, and 14 to 20 us within 0.019 % of 14 to
# 22 us in 674 stored runs of the redesigned core (doc/failures.rst, "Sign-off at 32 minutes")
SETTLED = (14e-6, 20e-6)
# At TRIM 255 the reference runs at four times the current of TRIM 0 and settles sooner: 8 to 14 us
# within 0.015 % of 14 to 22 us in 144 trim runs, and 8 to 12 us within 0.0084 % of 8 to 14 us in 177
FAST_SETTLED = (8e-6, 12e-6)
# The current bench averages over whole periods in its own window, which its deck ends at 22 us
CURRENT_WINDOW = (14e-6, 22e-6)
STARTUP_FROM = 40e-6
STARTUP_CHECK = (80e-6, 90e-6)
STARTUP_FINAL = (90e-6, 100e-6)
STARTUP_RUN = 4  # periods in each run judged after 40 us
STARTUP_AGREE = 2e-3

# EN-low case of the current bench: TRIM 128, EN falls at 22 us
OFF_RUNNING = (14e-6, 21e-6)  # CLK must swing here, before EN falls
# The taps of the stopped ring float and drift through the restorer's input thresholds, and while
# one passes, the restorer draws up to 3 uA from VDDD. Such humps recur for milliseconds after EN
# falls (scratch run to 2 ms at tt), so the case fails whenever one reaches into the windows.
OFF_WINDOWS = ((150e-6, 170e-6), (170e-6, 190e-6))
OFF_AGREE = 10e-9  # A on each rail, 0.17 % of the 6 uA budget

# Tolerances of the case checks
SUPPLY_TOLERANCE = 5e-3  # V
TEMP_TOLERANCE = 0.01  # C
LEVEL_LOW, LEVEL_HIGH = 0.1, 0.9  # of VDDD

# Reference start-up cases: the moment from which each settles, in seconds
REFSTART_CASES = {"ramp10": 10e-6, "ramp1m": 1e-3, "enable": 100e-6, "reenable": 40e-6,
                  "brownout06": 72e-6, "brownout12": 72e-6}
REFSTART_EN_CYCLE = "reenable"  # the only case in which EN falls
REFSTART_BAND = 0.05
REFSTART_TAIL = 25e-6  # run after each moment: the 20 us limit and a margin
REFSTART_EN_DELAY = 0.1e-6  # EN edge of 5 ns through the kit buffer
# The bench reads the reference through IRAIL, a quarter copy of a branch (0.10 uA at ss_cold)
REFSTART_RUNNING_MIN = 25e-9


# CASE CHECKS

def window_values(data, name, window):
    if data["time"][0] > window[0] or data["time"][-1] < window[1] * (1 - 1e-3):
        raise measure.MeasureError(f"the run covers {data['time'][0]:g} to {data['time'][-1]:g} s, not the window {window[0]:g} to {window[1]:g} s")
    inside = [value for moment, value in zip(data["time"], data[name]) if window[0] <= moment <= window[1]]
    if not inside:
        raise measure.MeasureError(f"no samples of {name} between {window[0]:g} and {window[1]:g} s")
    return inside


def check_supplies(data, window, vdd, vddd, case):
    """Both supplies of a case, over its window, must be the ones the case names."""
    for name, wanted in (("vdd", vdd), ("vddd", vddd)):
        seen = window_values(data, name, window)
        if max(abs(value - wanted) for value in seen) > SUPPLY_TOLERANCE:
            raise measure.MeasureError(f"{case}: {name} is {sum(seen) / len(seen):.4g} V, the case is {wanted:g} V")


def analysis_temperatures(log):
    """{case: temperature} from a run log, pairing each 'case NAME' line with the next analysis."""
    found, case = {}, None
    for line in log.splitlines():
        named = re.match(r"\s*case (\S+)\s*$", line)
        if named:
            case = named.group(1)
            continue
        analysis = re.match(r"\s*Doing analysis at TEMP = (\S+)", line)
        if analysis and case is not None:
            found[case] = float(analysis.group(1))
            case = None
    return found


def check_temperatures(folder, wanted):
    """Every case must have run at its own temperature, as ngspice's log says."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no run log to confirm the temperatures")
    seen = analysis_temperatures(log.read_text(errors="replace"))
    for case, temp in wanted.items():
        if case not in seen:
            raise measure.MeasureError(f"{case}: no analysis temperature in the run log")
        if abs(seen[case] - temp) > TEMP_TOLERANCE:
            raise measure.MeasureError(f"{case}: ran at {seen[case]:g} C, the case is {temp:g} C")


def clk_levels(data, window, case):
    """Low and high level of the restorer's CLK as shares of VDDD, and its slowest 10 to 90 % edges."""
    supply = window_values(data, "vddd", window)
    vddd = sum(supply) / len(supply)
    seen = window_values(data, "clk", window)
    low, high = min(seen) / vddd, max(seen) / vddd
    if low > LEVEL_LOW or high < LEVEL_HIGH:
        raise measure.MeasureError(f"{case}: CLK swings from {low:.0%} to {high:.0%} of VDDD")
    edges = [measure.edge_times(data["time"], data["clk"], LEVEL_LOW * vddd, LEVEL_HIGH * vddd, edge, *window)
             for edge in ("rise", "fall")]
    if not all(edges):
        raise measure.MeasureError(f"{case}: no whole CLK edge in the window")
    return low, high, max(edges[0]), max(edges[1])


def clock_frequency(data, window):
    """Mean clock-root frequency over whole periods in the window, at half the swing seen there."""
    inside = window_values(data, "root", window)
    level = (max(inside) + min(inside)) / 2
    return measure.frequency(data["time"], data["root"], level, *window)


class Corner:
    """Supplies and temperature of the corner that a run was made at, from signoff's environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vddd = float(environ["SIGNOFF_VDDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise measure.MeasureError(f"the corner's supplies and temperature are not in the environment ({error})") from None


def case_name(*parts):
    return "_".join(f"{part:g}".replace("-", "m").replace(".", "p") for part in parts)


def settled_case(folder, case, vdd, vddd, edges, window=SETTLED):
    """Frequency of one case over its settled window, after its supplies and CLK levels are checked."""
    data = measure.read_wrdata(folder / f"{case}.txt", COLUMNS)
    check_supplies(data, window, vdd, vddd, case)
    edges.append(clk_levels(data, window, case))
    return clock_frequency(data, window)


def edge_figures(edges):
    yield "clk_low_pct", max(edge[0] for edge in edges) * 100
    yield "clk_high_pct", min(edge[1] for edge in edges) * 100
    yield "clk_rise_ns", max(edge[2] for edge in edges) * 1e9
    yield "clk_fall_ns", max(edge[3] for edge in edges) * 1e9


# BENCHES

def trim(folder, corner):
    found, edges = {}, []
    check_temperatures(folder, {f"trim_{code}_{temp}": temp for code in TRIM_CODES for temp in TRIM_TEMPS})
    for code in TRIM_CODES:
        for temp in TRIM_TEMPS:
            window = FAST_SETTLED if code == 255 else SETTLED
            found[code, temp] = settled_case(folder, f"trim_{code}_{temp}", corner.vdd, corner.vddd, edges, window)
            yield f"f{code}_t{case_name(temp)}_mhz", found[code, temp] / 1e6
    yield "f0_mhz", max(found[0, temp] for temp in TRIM_TEMPS) / 1e6
    yield "f255_mhz", min(found[255, temp] for temp in TRIM_TEMPS) / 1e6
    yield from edge_figures(edges)


def sweep_cases(corner):
    return {f"pull_{vdd:g}_{vddd:g}": corner.temp for vdd in PULL_VDD for vddd in PULL_VDDD}


def supply_sweep(folder, edges):
    """f at TRIM 128 over both rails, spread from the 2.3 V, 1.2 V case."""
    found = {}
    for vdd in PULL_VDD:
        for vddd in PULL_VDDD:
            found[vdd, vddd] = settled_case(folder, f"pull_{vdd:g}_{vddd:g}", vdd, vddd, edges)
            yield f"f_{case_name(vdd, vddd)}_mhz", found[vdd, vddd] / 1e6
    yield "pull_pct", measure.spread_pct(found.values(), found[2.3, 1.2])


def pull(folder, corner):
    edges = []
    check_temperatures(folder, sweep_cases(corner))
    yield from supply_sweep(folder, edges)
    yield from edge_figures(edges)


def drift(folder, corner):
    found, edges = {}, []
    check_temperatures(folder, {f"drift_{temp}": temp for temp in DRIFT_TEMPS})
    for temp in DRIFT_TEMPS:
        found[temp] = settled_case(folder, f"drift_{temp}", corner.vdd, corner.vddd, edges)
        yield f"f_t{case_name(temp)}_mhz", found[temp] / 1e6
    yield "drift_pct", measure.spread_pct(found.values(), found[27])
    yield from edge_figures(edges)


def startup(folder, corner):
    check_temperatures(folder, {"startup": corner.temp})
    data = measure.read_wrdata(folder / "startup.txt", COLUMNS)
    check_supplies(data, STARTUP_FINAL, corner.vdd, corner.vddd, "startup")
    levels = clk_levels(data, STARTUP_FINAL, "startup")
    final = clock_frequency(data, STARTUP_FINAL)
    before = clock_frequency(data, STARTUP_CHECK)

    # The final value is trusted only once the last two windows agree.
    if abs(before / final - 1) > STARTUP_AGREE:
        raise measure.MeasureError(f"CLK still moves at the end: {before / 1e6:.5g} MHz over 80 to 90 us, {final / 1e6:.5g} MHz over 90 to 100 us")
    level = (max(data["root"]) + min(data["root"])) / 2
    track = measure.frequency_track(data["time"], data["root"], level, STARTUP_FROM, periods=STARTUP_RUN)
    if not track:
        raise measure.MeasureError(f"no run of {STARTUP_RUN} whole periods after {STARTUP_FROM * 1e6:g} us")
    yield "f_final_mhz", final / 1e6
    yield "error_pct", max(measure.error_pct(value, final) for _, value in track)
    yield from edge_figures([levels])


def window_mean(data, name, window):
    """Time average over the window, which the run must cover as window_values allows."""
    window_values(data, name, window)
    return measure.mean_over(data["time"], data[name], window[0], min(window[1], data["time"][-1]))


def check_held(data, name, window, high, case):
    """A logic signal must stay beyond its 90 % (high) or 10 % (low) level of VDDD over the whole window."""
    supply = window_values(data, "vddd", window)
    seen = window_values(data, name, window)
    share = LEVEL_HIGH if high else LEVEL_LOW
    wrong = [value / level for value, level in zip(seen, supply) if (value < share * level if high else value > share * level)]
    if wrong:
        state = "high" if high else "low"
        raise measure.MeasureError(f"{case}: {name.upper()} is not held {state} from {window[0] * 1e6:g} to {window[1] * 1e6:g} us (at {wrong[0]:.0%} of VDDD)")


def current(folder, corner):
    check_temperatures(folder, {f"current_{case}": corner.temp for case in (*CURRENT_CODES, "off")})
    points = []
    for code in CURRENT_CODES:
        case = f"current_{code}"
        data = measure.read_wrdata(folder / f"{case}.txt", CURRENT_COLUMNS)
        check_supplies(data, CURRENT_WINDOW, corner.vdd, corner.vddd, case)
        check_held(data, "en", CURRENT_WINDOW, True, case)
        clk_levels(data, CURRENT_WINDOW, case)
        level = (max(data["root"]) + min(data["root"])) / 2
        edges = measure.crossings(data["time"], data["root"], level, "rise", *CURRENT_WINDOW)
        if len(edges) < 3:
            raise measure.MeasureError(f"{case}: {len(edges)} CLK edges in the current window, at least 3 needed")
        frequency = (len(edges) - 1) / (edges[-1] - edges[0])

        # Supply currents flow out of the bench sources, so ngspice reports them negative.
        ivdd = -measure.mean_over(data["time"], data["ivdd"], edges[0], edges[-1])
        ivddd = -measure.mean_over(data["time"], data["ivddo"], edges[0], edges[-1])
        yield f"f_{code}_mhz", frequency / 1e6
        yield f"ivdd_{code}_ua", ivdd * 1e6
        yield f"ivddd_{code}_ua", ivddd * 1e6
        points.append((frequency, ivdd + ivddd))
    if min(points)[0] <= TARGET_HZ <= max(points)[0]:
        yield "idd_ua", measure.interpolate_log(TARGET_HZ, points) * 1e6
    else:
        print(f"note: TRIM {CURRENT_CODES[0]} and {CURRENT_CODES[1]} do not bracket 2.2 MHz here, so no current at 2.2 MHz is given")
    yield from off_current(folder, corner)


def off_current(folder, corner):
    """Both supply currents with EN low, once the clock has run and stopped and the currents have settled."""
    case = "current_off"
    data = measure.read_wrdata(folder / f"{case}.txt", CURRENT_COLUMNS)
    check_supplies(data, (OFF_RUNNING[0], OFF_WINDOWS[-1][1]), corner.vdd, corner.vddd, case)

    # Running before EN falls
    check_held(data, "en", OFF_RUNNING, True, case)
    clk_levels(data, OFF_RUNNING, case)

    # Stopped over the windows
    stopped = (OFF_WINDOWS[0][0], OFF_WINDOWS[-1][1])
    check_held(data, "en", stopped, False, case)
    check_held(data, "clk", stopped, False, case)

    found = [[-window_mean(data, name, window) for name in ("ivdd", "ivddo")] for window in OFF_WINDOWS]
    for name, earlier, later in zip(("VDD", "VDDD"), found[0], found[-1]):
        if abs(later - earlier) > OFF_AGREE:
            raise measure.MeasureError(f"{case}: the {name} current still moves with EN low, {earlier * 1e6:.4g} uA over {OFF_WINDOWS[0][0] * 1e6:g} to {OFF_WINDOWS[0][1] * 1e6:g} us and {later * 1e6:.4g} uA over {OFF_WINDOWS[-1][0] * 1e6:g} to {OFF_WINDOWS[-1][1] * 1e6:g} us")
    yield "ivdd_off_ua", found[-1][0] * 1e6
    yield "ivddd_off_ua", found[-1][1] * 1e6


def refstart_settling(time, current, running, moment, band=REFSTART_BAND):
    """Time from `moment` until the current last lies outside running +- band; None if it ends outside."""
    if running <= 0:
        raise measure.MeasureError(f"running current {running:g} A is not positive")
    last_out = None
    for at, value in zip(time, current):
        if at >= moment and abs(value / running - 1) > band:
            last_out = at
    if abs(current[-1] / running - 1) > band:
        return None
    return 0.0 if last_out is None else last_out - moment


def running_current(folder):
    """The reference current of the separately solved running state, which the deck prints."""
    log = Path(folder) / "run.log"
    found = re.findall(r"^\s*running_ua\s*=\s*(\S+)", log.read_text(errors="replace"), re.M) if log.is_file() else []
    if not found:
        raise measure.MeasureError("the run log holds no running_ua")
    return float(found[-1]) * 1e-6


def check_refstart_case(data, case, moment, corner):
    """A case must run long enough after its moment, hold VDD from then on, and move EN only as it says."""
    if data["time"][-1] < moment + REFSTART_TAIL * (1 - 1e-3):
        raise measure.MeasureError(f"{case}: the run ends {(data['time'][-1] - moment) * 1e6:.3g} us after its moment, {REFSTART_TAIL * 1e6:g} us are needed")
    away = [at for at, value in zip(data["time"], data["vdd"]) if at >= moment and abs(value - corner.vdd) > SUPPLY_TOLERANCE]
    if away:
        raise measure.MeasureError(f"{case}: VDD is off the corner's {corner.vdd:g} V at {away[0] * 1e6:.4g} us, after the case's moment")

    level = corner.vddd / 2
    falls = measure.crossings(data["time"], data["en"], level, "fall")
    rises = measure.crossings(data["time"], data["en"], level, "rise")
    if len(falls) != (1 if case == REFSTART_EN_CYCLE else 0):
        raise measure.MeasureError(f"{case}: EN falls {len(falls)} times")
    if data["en"][-1] < level or not rises:
        raise measure.MeasureError(f"{case}: EN is low at the end of the run")
    if rises[-1] > moment + REFSTART_EN_DELAY:
        raise measure.MeasureError(f"{case}: EN rises at {rises[-1] * 1e6:.4g} us, after the case's moment")


def refstart(folder, corner):
    running = running_current(folder)
    if running < REFSTART_RUNNING_MIN:
        raise measure.MeasureError(f"the running state carries {running * 1e6:.3g} uA, so the reference is off there")
    yield "running_ua", running * 1e6
    check_temperatures(folder, {case: corner.temp for case in REFSTART_CASES})
    worst = 0.0
    for case, moment in REFSTART_CASES.items():
        data = measure.read_wrdata(folder / f"refstart_{case}.txt", REFSTART_COLUMNS)
        check_refstart_case(data, case, moment, corner)
        settle = refstart_settling(data["time"], data["iref"], running, moment)
        if settle is None:
            raise measure.MeasureError(f"{case}: the reference current never settles in the 5 % band about {running * 1e6:.3g} uA")
        yield f"settle_{case}_us", settle * 1e6
        worst = max(worst, settle)
    yield "settle_us", worst * 1e6


BENCHES = {"trim": trim, "pull": pull, "drift": drift, "startup": startup, "current": current, "refstart": refstart}


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m siltagclock.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    environ = os.environ if environ is None else environ
    folder = Path(environ.get("SIGNOFF_DIR", "."))
    try:
        for name, value in BENCHES[argv[0]](folder, Corner(environ)):
            print(f"{name} = {value:.6g}")
        seconds = analysis_seconds(folder)
        if seconds is not None:
            print(f"analysis_s = {seconds:.4g}")
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def analysis_seconds(folder):
    """ngspice's own analysis time over the whole run, from the rusage lines of the run log.

    ngspice adds up the time of its analyses until a reset, so every deck resets before each
    transient of a sweep and prints the time after it, and the figures add up.
    """
    log = Path(folder) / "run.log"
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log.read_text(errors="replace")) if log.is_file() else []
    return sum(map(float, found)) if found else None


if __name__ == "__main__":
    sys.exit(main())
