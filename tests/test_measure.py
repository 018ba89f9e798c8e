from pathlib import Path

import pytest

from siltagclock import measure

CASES = Path(__file__).parent / "cases"


def square(frequency, duty=0.5, cycles=20, high=1.2, points=200, delay=0.0):
    """A trapezoid clock with 2 % edges, sampled evenly."""
    period = 1 / frequency
    time, value = [], []
    steps = int(cycles * points)
    for k in range(steps + 1):
        moment = k * period / points
        phase = ((moment - delay) / period) % 1.0
        edge = 0.02
        if phase < edge:
            level = phase / edge
        elif phase < duty:
            level = 1.0
        elif phase < duty + edge:
            level = 1 - (phase - duty) / edge
        else:
            level = 0.0
        time.append(moment)
        value.append(high * level)
    return time, value


# KNOWN ANSWERS

def test_frequency_of_known_clock():
    time, value = square(2.2e6)
    assert measure.frequency(time, value, 0.6) == pytest.approx(2.2e6, rel=1e-4)


def test_frequency_counts_one_edge_a_period():
    # A measurement on both edges would read 4.4 MHz.
    time, value = square(2.2e6, duty=0.3)
    found = measure.frequency(time, value, 0.6)
    assert 2.19e6 < found < 2.21e6


def test_rising_and_falling_edges_are_not_swapped():
    time, value = square(1e6, duty=0.25, cycles=4, points=1000)
    rises = measure.crossings(time, value, 0.6, "rise")
    falls = measure.crossings(time, value, 0.6, "fall")
    # Rise at 1 % of the period, fall at 26 % (mid-edge of a 2 % edge).
    assert rises[0] == pytest.approx(0.01e-6, abs=2e-9)
    assert falls[0] == pytest.approx(0.26e-6, abs=2e-9)


def test_window_keeps_whole_periods_only():
    time, value = square(2e6, cycles=10)
    found = measure.frequency(time, value, 0.6, start=1.1e-6, stop=3.9e-6)
    assert found == pytest.approx(2e6, rel=1e-4)
    assert len(measure.periods(time, value, 0.6, start=1.1e-6, stop=3.9e-6)) == 4


def test_error_has_no_sign():
    assert measure.error_pct(2.2e6 * 1.01, 2.2e6) == pytest.approx(1.0)
    assert measure.error_pct(2.2e6 * 0.99, 2.2e6) == pytest.approx(1.0)


def test_error_of_double_frequency_is_100_pct():
    assert measure.error_pct(4.4e6, 2.2e6) == pytest.approx(100.0)


# WORST CASES

def test_spread_takes_the_worst_in_either_order():
    assert measure.spread_pct([2.0, 2.1, 1.96], 2.0) == pytest.approx(5.0)
    assert measure.spread_pct([1.96, 2.1, 2.0], 2.0) == pytest.approx(5.0)
    assert measure.spread_pct([2.1, 1.8], 2.0) == pytest.approx(10.0)
    assert measure.spread_pct([1.8, 2.1], 2.0) == pytest.approx(10.0)


def test_settling_time_takes_last_excursion():
    time = [0, 1, 2, 3, 4, 5]
    value = [0.5, 1.2, 0.97, 1.0, 1.06, 1.01]
    assert measure.settling_time(time, value, 1.0, 0.05) == pytest.approx(4)
    assert measure.settling_time(time, value[::-1][:1] + [1.0] * 5, 1.0, 0.05) == pytest.approx(0)


def test_settling_fails_when_never_inside():
    with pytest.raises(measure.MeasureError):
        measure.settling_time([0, 1, 2], [0.0, 0.0, 0.0], 1.0, 0.05)


# BROKEN INPUTS

def test_wrdata_reads_known_file():
    data = measure.read_wrdata(CASES / "clock_2mhz.txt", ["clk"])
    assert measure.frequency(data["time"], data["clk"], 0.6) == pytest.approx(2e6, rel=1e-6)


def test_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "no_such_file.txt", ["clk"])


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "clock_garbled.txt", ["clk"])


def test_wrong_column_count_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "clock_2mhz.txt", ["clk", "done"])


def test_flat_waveform_has_no_frequency():
    time = [k * 1e-9 for k in range(1000)]
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, [0.0] * 1000, 0.6)


def test_nan_value_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 0\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["clk"])


# AVERAGES

def test_mean_over_whole_periods_of_a_square_current():
    # 3 uA for the first 30 % of each 1 us period, 1 uA after: 1.6 uA on average.
    time, value = square(1e6, duty=0.3, cycles=10, high=2e-6, points=1000)
    value = [1e-6 + sample for sample in value]
    assert measure.mean_over(time, value, 2e-6, 7e-6) == pytest.approx(1.6e-6, rel=1e-3)


def test_mean_over_window_outside_fails():
    with pytest.raises(measure.MeasureError):
        measure.mean_over([0, 1, 2], [1, 1, 1], 1, 3)


def test_track_runs_average_whole_periods():
    time, value = square(1e6, cycles=10, points=1000)
    single = measure.frequency_track(time, value, 0.6)
    runs = measure.frequency_track(time, value, 0.6, periods=4)
    assert len(single) == 9 and len(runs) == 6
    assert all(found == pytest.approx(1e6, rel=1e-4) for _, found in runs)
    assert runs[0][0] == pytest.approx(single[3][0])


def test_track_follows_a_frequency_step():
    # 1 MHz for 5 us, then 2 MHz: the first run that lies wholly after the step reads 2 MHz.
    slow, slow_value = square(1e6, cycles=5, points=1000)
    fast, fast_value = square(2e6, cycles=10, points=500)
    time = slow + [5e-6 + moment for moment in fast[1:]]
    value = slow_value + fast_value[1:]
    runs = measure.frequency_track(time, value, 0.6, periods=2)
    assert runs[0][1] == pytest.approx(1e6, rel=1e-3)
    assert runs[-1][1] == pytest.approx(2e6, rel=1e-3)
