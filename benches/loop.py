"""Figures of the calibration loop bench, from the waveforms that benches/loop.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from siltagclock import measure, post  # noqa: E402

TRIM_BITS = [f"trim{bit}" for bit in range(7, -1, -1)]

# Settling after the first decision is judged against the second half of the next pulse.
# Single periods scatter by up to 0.14 % from time-step noise, so each sample spans four.
SETTLE_TOLERANCE = 1e-3
SETTLE_REFERENCE = (60e-6, 120e-6)
SETTLE_PERIODS = 4

# The final frequency is taken from 5 us after DONE, the settling budget of a trim step, to the end of
# the run, and is trusted only where both halves of that window agree.
FINAL_DELAY = 5e-6
FINAL_AGREE = 2e-3


def code_at(logic, index, level):
    return sum(1 << (7 - position) for position, name in enumerate(TRIM_BITS) if logic[name][index] > level)


def first_change(logic, level, after):
    """Time of the first TRIM change after the given moment, on the logic file's grid."""
    time = logic["time"]
    previous = None
    for index, moment in enumerate(time):
        code = code_at(logic, index, level)
        if moment > after and previous is not None and code != previous:
            return moment
        previous = code
    raise measure.MeasureError(f"TRIM never changes after {after * 1e6:g} us")


def pulse(time, cal, level):
    """Rise and fall of the first CAL pulse, as the deck drove it."""
    rises = measure.crossings(time, cal, level, "rise")
    if not rises:
        raise measure.MeasureError("CAL never rises")
    falls = measure.crossings(time, cal, level, "fall", start=rises[0])
    if not falls:
        raise measure.MeasureError("the first CAL pulse never ends")
    return rises[0], falls[0]


def figures(folder):
    clock = measure.read_wrdata(folder / "loop_clk.txt", ["clk", "vddd", "cal"])
    logic = measure.read_wrdata(folder / "loop_logic.txt", ["done", *TRIM_BITS])
    time, clk = clock["time"], clock["clk"]

    # CLK swings rail to rail on VDDD, so its mid level serves the logic signals too.
    level = (max(clk) + min(clk)) / 2

    first_pulse = pulse(time, clock["cal"], level)
    start = measure.frequency(time, clk, level, *first_pulse)
    yield "f_start_mhz", start / 1e6

    decision = first_change(logic, level, first_pulse[1])
    reference = measure.frequency(time, clk, level, decision + SETTLE_REFERENCE[0], decision + SETTLE_REFERENCE[1])
    track = measure.frequency_track(time, clk, level, decision, decision + SETTLE_REFERENCE[1], periods=SETTLE_PERIODS)
    settle = measure.settling_time([end for end, _ in track], [value for _, value in track], reference, SETTLE_TOLERANCE, decision)
    yield "settle_us", settle * 1e6

    done = measure.crossings(logic["time"], logic["done"], level, "rise")
    if not done:
        print("DONE never rose, so the loop has no final error")
        return
    window = (done[0] + FINAL_DELAY, time[-1])
    middle = sum(window) / 2
    final = measure.frequency(time, clk, level, *window)
    halves = [measure.frequency(time, clk, level, *part) for part in ((window[0], middle), (middle, window[1]))]
    if abs(halves[1] / halves[0] - 1) > FINAL_AGREE:
        raise measure.MeasureError(f"CLK still moves after DONE: {halves[0] / 1e6:.5g} then {halves[1] / 1e6:.5g} MHz")
    low, high, rise, fall = post.clk_levels(clock, window, "loop")
    yield "trim_final", code_at(logic, len(logic["time"]) - 1, level)
    yield "f_final_mhz", final / 1e6
    yield "error_pct", measure.error_pct(final, post.TARGET_HZ)
    yield "done_us", done[0] * 1e6
    yield "clk_low_pct", low * 100
    yield "clk_high_pct", high * 100
    yield "clk_rise_ns", rise * 1e9
    yield "clk_fall_ns", fall * 1e9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        for name, value in figures(folder):
            print(f"{name} = {value:.6g}")
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    seconds = post.analysis_seconds(folder)
    if seconds is not None:
        print(f"analysis_s = {seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
