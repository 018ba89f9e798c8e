"""Period jitter of the oscillator, estimated from .noise at the ring's edges. It is not a transient noise run."""

import math
import os
import re
import sys
from pathlib import Path

from . import command, margins, measure, post, spice, trimsearch

ROOT = Path(__file__).resolve().parents[1]

# TRIM 112 lies below every code that the trim search calibrates to (123 to 174 at the corners and
# the tt samples), so its longer period bounds the calibrated clock's jitter. The bench checks that
# f stays below the lowest calibrated frequency (2.2 MHz less 0.5 %) at each corner.
CODE = 112
BOUND_HZ = post.TARGET_HZ * (1 - 0.005)

# Transient, in seconds. Over 11 to 14 us at TRIM 112, f lies within 0.02 % and the mean edge windows
# within 0.05 % of their values over 16 to 20 us at tt and 20 to 30 us at ss_cold and ff_hot. The
# rail's load steps at 14 us and the rail rings for about 4 us. Over 18 to 21 us, f and the rail lie
# within 0.01 % and 0.01 mV of their values over 22 to 30 us (tt), so the second window gives the
# period's pull by the rail. A window from 15 us read the pull 4.5 % low.
EN_RISE = 2e-6
SETTLED = (11e-6, 14e-6)
STEP_AT = 14e-6
STEPPED = (18e-6, 21e-6)
RAIL_STEP = 0.5e-6  # A drawn from RAIL after STEP_AT, about 17 mV of rail at tt
RUN_TIMEOUT = 900

# Noise sweep and the lower end of the integrals: a 1 ms record, and 10 ms for comparison
SWEEP = (20, 100.0, 1e10)  # points a decade, first and last frequency
LOWEST = 1e3
LOWEST_CHECK = 100.0

# Ring taps in the order that an edge travels, each the output of the next stage
TAPS = ("outp", "outn", "n2", "n3", "n4")
# Probes of the noise deck: N2 rising (stage 2, its PMOS branch) and N4 falling (stage 4, its NMOS branch)
RISE_TAP, FALL_TAP = "n2", "n4"

# The common noise is the free run less the held one; above this many times 1/T, where sinc^2 is
# below 1e-3, a held run above the free one counts as zero common noise
CLAMP_PERIODS = 10.0

# Integration grid of the window integrals
GRID_PER_DECADE = 5000
# Above this many periods of the window, sin^2 is replaced by its mean of 1/2
AVERAGE_FROM = 40.0


# NOISE ARITHMETIC

def read_spectrum(path, scale=1.0):
    """(frequency, one-sided density) pairs from a wrdata file of onoise_spectrum, times scale squared."""
    data = measure.read_wrdata(path, ["noise"])
    if any(value < 0 for value in data["noise"]):
        raise measure.MeasureError(f"{path}: negative noise amplitude")
    return [(frequency, (value * scale) ** 2) for frequency, value in zip(data["time"], data["noise"])]


def check_spectrum(spectrum):
    if len(spectrum) < 2:
        raise measure.MeasureError("a noise spectrum needs at least two frequencies")
    for (before, _), (after, _) in zip(spectrum, spectrum[1:]):
        if not 0 < before < after:
            raise measure.MeasureError("the frequencies of a noise spectrum must be positive and rising")
    for frequency, density in spectrum:
        if not math.isfinite(density) or density < 0:
            raise measure.MeasureError(f"noise density {density} at {frequency:g} Hz")


def density_at(spectrum, frequency, start=0):
    """Density at frequency, interpolated in log-log (linear in log f where a density is zero); returns it and the segment."""
    index = start
    while index < len(spectrum) - 2 and spectrum[index + 1][0] < frequency:
        index += 1
    (f0, s0), (f1, s1) = spectrum[index], spectrum[index + 1]
    share = math.log(frequency / f0) / math.log(f1 / f0)
    if s0 > 0 and s1 > 0:
        return math.exp(math.log(s0) + share * math.log(s1 / s0)), index
    return s0 + share * (s1 - s0), index


def window_integral(spectrum, window, lowest):
    """Integral of S(f) sin^2(pi f t) / (pi f)^2 df from lowest upward, t the window.

    This is the variance of the integral of a noise of one-sided density S over a time t, so for
    white noise it is S t / 2. Above the last frequency the density is taken as white.
    """
    check_spectrum(spectrum)
    if window <= 0:
        raise measure.MeasureError(f"window {window:g} s is not positive")
    first, last = spectrum[0][0], spectrum[-1][0]
    if not first <= lowest < last:
        raise measure.MeasureError(f"lower limit {lowest:g} Hz lies outside the sweep {first:g} to {last:g} Hz")
    steps = max(2, math.ceil(GRID_PER_DECADE * math.log10(last / lowest)))
    total, segment, previous = 0.0, 0, None
    for step in range(steps + 1):
        frequency = lowest * (last / lowest) ** (step / steps)
        density, segment = density_at(spectrum, frequency, segment)
        if frequency * window < AVERAGE_FROM:
            weight = math.sin(math.pi * frequency * window) ** 2 / (math.pi * frequency) ** 2
        else:
            weight = 0.5 / (math.pi * frequency) ** 2
        # trapezoids in ln f
        value = density * weight * frequency
        if previous is not None:
            total += 0.5 * (value + previous) * math.log(last / lowest) / steps
        previous = value
    return total + spectrum[-1][1] * 0.5 / (math.pi ** 2 * last)


def edge_variance(windows, spectra, currents, lowest):
    """Period variance from the edges: each window is slewed by one stage's current, whose own noise it integrates.

    windows holds (kind, seconds) with kind "rise" or "fall"; spectra and currents are keyed by kind,
    in A^2/Hz and A.
    """
    if not windows:
        raise measure.MeasureError("no edge windows")
    total = 0.0
    for kind, seconds in windows:
        if kind not in spectra or kind not in currents:
            raise measure.MeasureError(f"no noise or current for the {kind} edges")
        if currents[kind] <= 0:
            raise measure.MeasureError(f"{kind} current {currents[kind]:g} A is not positive")
        total += window_integral(spectra[kind], seconds, lowest) / currents[kind] ** 2
    return total


def common_variance(spectrum, period, lowest):
    """Period variance from a noise that moves the whole period, given as the period it would give at each instant (s^2/Hz)."""
    return window_integral(spectrum, period, lowest) / period ** 2


def difference(total, part, clamp_from):
    """total less part, point by point, for two spectra of one sweep.

    A part above the total fails below clamp_from and counts as zero from there on: the holding
    capacitors move the probed stage's own noise by a few percent at tens of MHz, where the common
    window no longer weighs it.
    """
    check_spectrum(total)
    check_spectrum(part)
    if [frequency for frequency, _ in total] != [frequency for frequency, _ in part]:
        raise measure.MeasureError("the two noise spectra are not of one sweep")
    found = []
    for (frequency, whole), (_, share) in zip(total, part):
        rest = whole - share
        if rest < -1e-6 * whole and frequency < clamp_from:
            raise measure.MeasureError(f"the edge noise exceeds the total noise at {frequency:g} Hz")
        found.append((frequency, max(rest, 0.0)))
    return found


# RING EDGES

def ring_windows(data, level, window):
    """Mean period and the ten edge windows of one period, [(tap, kind, seconds)], from the taps' crossings of level.

    A window runs from one tap's crossing to the next tap's, so the ten windows tile the period. The tap
    named slews through the window on the current of its own stage. A tap does not slew from its rail:
    it first creeps about 0.1 V off it for some 40 ns while its input passes between the thresholds
    and both branches conduct, so windows timed from the rail would add up to more than the period.
    """
    events = []
    for tap in TAPS:
        for kind in ("rise", "fall"):
            events += [(moment, tap, kind) for moment in measure.crossings(data["time"], data[tap], level, kind, *window)]
    events.sort()
    starts = [index for index, (_, tap, kind) in enumerate(events) if (tap, kind) == (TAPS[0], "rise")]
    if len(starts) < 2:
        raise measure.MeasureError("fewer than one whole period of the ring in the window")
    sums = [0.0] * 10
    for begin, end in zip(starts, starts[1:]):
        chain = events[begin:end + 1]
        if [(tap, kind) for _, tap, kind in chain] != ring_order():
            raise measure.MeasureError(f"the ring taps cross out of order at {chain[0][0] * 1e6:.4g} us")
        for step in range(10):
            sums[step] += chain[step + 1][0] - chain[step][0]
    periods = len(starts) - 1
    period = (events[starts[-1]][0] - events[starts[0]][0]) / periods
    return period, [(tap, kind, total / periods) for (tap, kind), total in zip(ring_order()[:10], sums)]


def ring_order():
    """(tap, direction) of the eleven crossings from one rising OUTP to the next: each stage inverts."""
    order, kind = [], "rise"
    for step in range(11):
        order.append((TAPS[step % 5], kind))
        kind = "fall" if kind == "rise" else "rise"
    return order


# DECKS
# Both decks hold the same devices in the same order, so that a mismatch sample draws alike in each.

class Nodes:
    """Node paths of the oscillator instance x1 of the fixture, in a schematic or an extracted netlist."""

    def __init__(self, netlist_text):
        ring = "x1.xosc.xcore.xring." if margins.is_schematic(netlist_text) else "x1.xosc.xcore.xring_"
        self.taps = {"outp": "x1.xosc.outp", "outn": "x1.xosc.outn", **{tap: ring + tap for tap in TAPS[2:]}}
        self.rail = "x1.xosc.rail"
        self.iring = "x1.xosc.xcore.iring"
        self.biasp = ring + "biasp"


def devices(header, netlist, corner, options=""):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return "\n".join([
        f".include {header}",
        *([options] if options else []),
        f".include {netlist}",
        f".include {pdk / trimsearch.STDCELLS}",
        trimsearch.oscillator_subcircuit(),
        (ROOT / "benches/fixture.spice").read_text(),
        f".param vdd={corner.vdd:g} vddd={corner.vddd:g} trim={CODE}",
        ".param vhigh={0.999*vddd}",
    ])


INSTANCE = "x1 vdd vddd vddd 0 enin clkroot osc_fixture trim={trim}"


def transient_deck(header, netlist, corner, nodes):
    names = [nodes.taps[tap] for tap in TAPS] + [nodes.rail]
    vectors = " ".join(f"v({name})" for name in names)
    return "\n".join([
        f"* jitter: oscillator at TRIM {CODE}, edge windows and the period's pull by the rail",
        devices(header, netlist, corner),
        "vdd vdd 0 pwl(0 0 1u {vdd})",
        "vddd vddd 0 pwl(0 0 1u {vddd})",
        f"ven endrive 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 5e-9:g} {{vhigh}})",
        "ren endrive enin 1k",
        INSTANCE,
        f"istep {nodes.rail} 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 0.1e-6:g} {RAIL_STEP:g})",
        ".control",
        f"save {vectors}",
        "echo case tran",
        f"tran 5n {STEPPED[1] * 1e6:g}u uic",
        "rusage time",
        f"wrdata tran.txt {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


# Noise runs: (case, output, lines held); each noise analysis leaves a spectrum plot and a totals plot
NOISE_RUNS = (("period_free", "period", False), ("period_held", "period", True),
              ("rise_held", "rise", True), ("fall_held", "fall", True))


def noise_deck(header, netlist, corner, nodes, mid, rise_total, fall_total, rail_pull):
    """The oscillator at DC with its ring held in the state of an edge at each probe, and the noise runs.

    OUTN is held low, so stage 2 charges N2 through its PMOS branch alone, and N3 is held at RAIL, so
    stage 4 discharges N4 through its NMOS branch alone. Both probes hold their tap at half the rail
    through a zero-volt source whose current is the stage's current. OUTP is held at RAIL to keep every
    other stage in the state that the edges leave it, and the stages whose input sits at the probes'
    level draw their NMOS current from the holding sources, not from RAIL. Holding the taps breaks the
    ring's loop, whose DC point is unstable. A stage at its DC switching point would conduct through
    both branches and add the idle branch's noise, while through most of a real window its input has
    passed the threshold and one branch alone carries the edge.

    The period output is the period that the bias lines and the rail give at each instant, in ns, with
    T taken as inversely proportional to each current (ln of the probe currents, so the gains need no
    operating point) and the rail's pull from the transient. Noise of IRING reaches both currents and
    the rail, so the three terms are summed before their noise is taken. The 1 F capacitors on IRING,
    BIASP and RAIL, switched in for the held runs, short every line's noise and leave the probed
    stages' own, without moving the operating point.
    """
    tap = nodes.taps
    period = (f"1e9*(-{rise_total:.6e}*ln(abs(i(vrise)))-{fall_total:.6e}*ln(abs(i(vfall)))"
              f"+{rail_pull:.6e}*v({nodes.rail}))")
    sweep = f"dec {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}"
    lines = [
        f"* jitter: noise of the ring's edges at TRIM {CODE}",
        # ngspice 45 refuses .noise under KLU, which the corner's header selects
        devices(header, netlist, corner, ".option sparse"),
        # VDD is the noise analyses' input source; only their output noise is read
        "vdd vdd 0 dc {vdd} ac 1",
        "vddd vddd 0 dc {vddd}",
        "ven endrive 0 dc {vhigh}",
        "ren endrive enin 1k",
        INSTANCE,
        f"vholdoutn {tap['outn']} 0 dc 0",
        f"eholdn3 {tap['n3']} 0 {nodes.rail} 0 1",
        f"eholdoutp {tap['outp']} 0 {nodes.rail} 0 1",
        f"vrise {tap[RISE_TAP]} mid dc 0",
        f"vfall {tap[FALL_TAP]} mid dc 0",
        f"vmid mid 0 dc {mid:.6g}",
        "brise rise 0 v=1e6*i(vrise)",
        "bfall fall 0 v=1e6*i(vfall)",
        f"bperiod period 0 v={period}",
        ".param hold=1e-30",
        f"choldiring {nodes.iring} 0 {{hold}}",
        f"cholbiasp {nodes.biasp} 0 {{hold}}",
        f"cholrail {nodes.rail} 0 {{hold}}",
        ".control",
        "op",
        f"print i(vrise) i(vfall) v({nodes.rail}) v({nodes.iring})",
    ]
    plot = 1
    for case, output, held in NOISE_RUNS:
        if held and plot == 3:
            lines += ["rusage time", "alterparam hold=1", "reset"]
        lines += [f"echo case {case}", f"noise v({output}) vdd {sweep}", f"setplot noise{plot}",
                  f"wrdata {case}.txt onoise_spectrum"]
        plot += 2
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(log, nodes):
    """Probe currents, rail and IRING of the noise deck's operating point, from its print line."""
    found = {}
    for name in ("i(vrise)", "i(vfall)", f"v({nodes.rail})", f"v({nodes.iring})"):
        values = re.findall(rf"^{re.escape(name)} = (\S+)", log, re.M)
        if len(values) != 1:
            raise measure.MeasureError(f"the noise deck printed {name} {len(values)} times, once expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise measure.MeasureError(f"unreadable {name}: {values[0]}") from None
    return found["i(vrise)"], found["i(vfall)"], found[f"v({nodes.rail})"], found[f"v({nodes.iring})"]


def run_spice(folder, text):
    spice.spiceinit(folder)
    log = command.run_deck(folder, text, RUN_TIMEOUT)
    if re.search(r"simulation\(s\) aborted|no such plot", log):
        raise measure.MeasureError(f"an analysis of {folder}/run.sp was aborted")
    return log


# BENCH

def window_period(data, window):
    """Frequency and time-averaged rail over a window, with the period measured at half the rail."""
    post.window_values(data, "rail", window)
    rail = measure.mean_over(data["time"], data["rail"], *window)
    return measure.frequency(data["time"], data["outp"], rail / 2, *window), rail


def run(folder, environ):
    corner, header, netlist = command.inputs(environ)
    nodes = Nodes(Path(netlist).read_text())

    # transient: edge windows, and the rail's pull over a step of its load
    tran = Path(folder) / "tran"
    run_spice(tran, transient_deck(header, netlist, corner, nodes))
    post.check_temperatures(tran, {"tran": corner.temp})
    data = measure.read_wrdata(tran / "tran.txt", [*TAPS, "rail"])
    frequency, rail = window_period(data, SETTLED)
    stepped, stepped_rail = window_period(data, STEPPED)
    if frequency > BOUND_HZ:
        raise measure.MeasureError(f"TRIM {CODE} runs at {frequency / 1e6:.4g} MHz, above the lowest calibrated "
                                   f"{BOUND_HZ / 1e6:.4g} MHz, so it bounds nothing")
    if rail - stepped_rail < 5e-3:
        raise measure.MeasureError(f"the load step moved the rail by {(rail - stepped_rail) * 1e3:.3g} mV only")
    rail_pull = (1 / frequency - 1 / stepped) / (rail - stepped_rail)
    period, windows = ring_windows(data, rail / 2, SETTLED)
    rise_total = sum(seconds for _, kind, seconds in windows if kind == "rise")
    fall_total = sum(seconds for _, kind, seconds in windows if kind == "fall")

    # noise at the edges
    noise = Path(folder) / "noise"
    log = run_spice(noise, noise_deck(header, netlist, corner, nodes, rail / 2, rise_total, fall_total, rail_pull))
    post.check_temperatures(noise, {case: corner.temp for case, _, _ in NOISE_RUNS})
    rise_current, fall_current, rail_op, iring_op = operating_point(log, nodes)
    currents = {"rise": abs(rise_current), "fall": abs(fall_current)}
    if min(currents.values()) < 0.05e-6:
        raise measure.MeasureError(f"the probed stages carry {currents['rise'] * 1e6:.3g} and {currents['fall'] * 1e6:.3g} uA, "
                                   "so the reference is off at the operating point")
    spectra = {kind: read_spectrum(noise / f"{kind}_held.txt", 1e-6) for kind in ("rise", "fall")}
    common = difference(read_spectrum(noise / "period_free.txt", 1e-9), read_spectrum(noise / "period_held.txt", 1e-9),
                        CLAMP_PERIODS / period)

    figures = {}
    for lowest in (LOWEST, LOWEST_CHECK):
        edge = edge_variance([(kind, seconds) for _, kind, seconds in windows], spectra, currents, lowest)
        moved = common_variance(common, period, lowest)
        figures[lowest] = (math.sqrt(edge), math.sqrt(moved), math.sqrt(edge + moved))

    print(f"estimate: period jitter of CLK from .noise of the ring's stages at their edges and of the bias lines "
          f"and rail, integrated from {LOWEST:g} Hz, not from a transient noise run")
    yield "code", CODE
    yield "f_mhz", frequency / 1e6
    yield "period_ns", period * 1e9
    yield "rail_v", rail
    yield "rail_op_v", rail_op
    yield "iring_op_v", iring_op
    yield "rail_pull_ns_per_v", rail_pull * 1e9
    yield "current_rise_ua", currents["rise"] * 1e6
    yield "current_fall_ua", currents["fall"] * 1e6
    yield "window_rise_ns", rise_total / 5 * 1e9
    yield "window_fall_ns", fall_total / 5 * 1e9
    yield "edge_rms_ns", figures[LOWEST][0] * 1e9
    yield "common_rms_ns", figures[LOWEST][1] * 1e9
    yield "period_rms_ns", figures[LOWEST][2] * 1e9
    yield "period_rms_100hz_ns", figures[LOWEST_CHECK][2] * 1e9
    yield "common_rms_100hz_ns", figures[LOWEST_CHECK][1] * 1e9
    seconds = [post.analysis_seconds(part) for part in (tran, noise)]
    if None in seconds:
        raise measure.MeasureError("a deck of the jitter bench printed no analysis time")
    yield "analysis_s", sum(seconds)


def main(environ=None):
    environ = os.environ if environ is None else environ
    folder = Path(environ.get("SIGNOFF_DIR", "build/jitter"))
    return command.main("jitter", run, folder, environ)


if __name__ == "__main__":
    sys.exit(main())
