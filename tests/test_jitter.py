import math

import pytest

from siltagclock import jitter
from siltagclock.measure import MeasureError


def white(density, first=1.0, last=1e10, per_decade=20):
    steps = round(per_decade * math.log10(last / first))
    return [(first * (last / first) ** (step / steps), density) for step in range(steps + 1)]


def lorentzian(variance, correlation, first=1.0, last=1e10, per_decade=20):
    """One-sided density of a first-order (Ornstein-Uhlenbeck) noise."""
    return [(frequency, 4 * variance * correlation / (1 + (2 * math.pi * frequency * correlation) ** 2))
            for frequency, _ in white(1.0, first, last, per_decade)]


# WINDOW INTEGRAL

def test_white_noise_over_a_window_gives_half_its_density_times_the_window():
    # 1e-25 A^2/Hz over 50 ns: the per-edge charge variance of a starving source
    found = jitter.window_integral(white(1e-25), 50e-9, 1.0)
    assert found == pytest.approx(1e-25 * 50e-9 / 2, rel=2e-3)


@pytest.mark.parametrize("ratio", [0.3, 1.0, 10.0])
def test_first_order_noise_matches_its_closed_form(ratio):
    # var of the integral over t of a noise with autocorrelation s^2 exp(-|u|/tau): 2 s^2 tau (t - tau (1 - exp(-t/tau)))
    variance, correlation = 1e-12, 1e-7
    window = ratio * correlation
    expected = 2 * variance * correlation * (window - correlation * (1 - math.exp(-window / correlation)))
    found = jitter.window_integral(lorentzian(variance, correlation), window, 1.0)
    assert found == pytest.approx(expected, rel=3e-3)


def test_lower_limit_cuts_flicker_noise():
    # K/f over a short window: about K t^2 ln(f_corner / lowest), so a decade lower adds K t^2 ln 10
    spectrum = [(frequency, 1e-20 / frequency) for frequency, _ in white(1.0, 10.0, 1e10)]
    high = jitter.window_integral(spectrum, 50e-9, 1e3)
    low = jitter.window_integral(spectrum, 50e-9, 1e2)
    assert low - high == pytest.approx(1e-20 * (50e-9) ** 2 * math.log(10), rel=1e-3)


# JITTER SUM

def test_edge_sum_of_white_noise_is_density_times_period_over_twice_current_squared():
    period, current, density = 575e-9, 0.5e-6, 2e-25
    windows = [("rise" if step % 2 == 0 else "fall", period / 10) for step in range(10)]
    spectra = {"rise": white(density), "fall": white(density)}
    found = jitter.edge_variance(windows, spectra, {"rise": current, "fall": current}, 1e3)
    assert math.sqrt(found) == pytest.approx(math.sqrt(density * period / (2 * current ** 2)), rel=2e-3)


def test_edge_sum_keeps_the_currents_apart():
    windows = [("rise", 50e-9), ("fall", 50e-9)]
    spectra = {"rise": white(1e-25), "fall": white(1e-25)}
    found = jitter.edge_variance(windows, spectra, {"rise": 0.5e-6, "fall": 1e-6}, 1e3)
    assert found == pytest.approx(1e-25 * 25e-9 * (1 / 0.25e-12 + 1 / 1e-12), rel=2e-3)


def test_common_noise_of_white_period_density():
    # A period density S_T (s^2/Hz) averaged over one period T gives S_T / (2 T)
    found = jitter.common_variance(white(1e-24), 575e-9, 1e3)
    assert found == pytest.approx(1e-24 / (2 * 575e-9), rel=2e-3)


def test_an_edge_without_its_noise_fails():
    with pytest.raises(MeasureError):
        jitter.edge_variance([("rise", 5e-8), ("fall", 5e-8)], {"rise": white(1e-25)}, {"rise": 5e-7, "fall": 5e-7}, 1e3)


def test_an_edge_with_no_current_fails():
    with pytest.raises(MeasureError):
        jitter.edge_variance([("rise", 5e-8)], {"rise": white(1e-25)}, {"rise": 0.0}, 1e3)


def test_no_edges_fail():
    with pytest.raises(MeasureError):
        jitter.edge_variance([], {}, {}, 1e3)


# BAD SPECTRA

@pytest.mark.parametrize("spectrum", [
    [],
    [(1e3, 1e-25)],
    [(1e3, 1e-25), (1e3, 1e-25), (1e6, 1e-25)],
    [(1e6, 1e-25), (1e3, 1e-25)],
    [(1e3, 1e-25), (1e6, float("nan"))],
    [(1e3, 1e-25), (1e6, -1e-25)],
])
def test_garbled_spectrum_fails(spectrum):
    with pytest.raises(MeasureError):
        jitter.window_integral(spectrum, 5e-8, 1e3)


def test_lower_limit_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        jitter.window_integral(white(1e-25, first=1e4), 5e-8, 1e3)


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        jitter.read_spectrum(tmp_path / "rise_held.txt")


def test_garbled_spectrum_file_fails(tmp_path):
    path = tmp_path / "rise_held.txt"
    path.write_text("1.0e+02 4.5e-07\n1.1e+02 garbled\n")
    with pytest.raises(MeasureError):
        jitter.read_spectrum(path)


def test_spectrum_file_is_squared_and_scaled(tmp_path):
    path = tmp_path / "rise_held.txt"
    path.write_text("1.0e+02 4.5e-07\n1.0e+03 3.0e-07\n")
    assert jitter.read_spectrum(path, 1e-6) == [(100.0, pytest.approx(4.5e-13 ** 2)), (1000.0, pytest.approx(3e-13 ** 2))]


def test_common_part_is_total_less_edges():
    total, part = white(3e-24, 1e2, 1e9), white(1e-24, 1e2, 1e9)
    assert all(value == pytest.approx(2e-24) for _, value in jitter.difference(total, part, 1e7))


def test_edges_above_the_total_fail_below_the_clamp_and_count_zero_above():
    total = [(1e3, 1e-24), (1e8, 1e-24)]
    with pytest.raises(MeasureError):
        jitter.difference(total, [(1e3, 2e-24), (1e8, 1e-24)], 1e7)
    assert jitter.difference(total, [(1e3, 1e-25), (1e8, 1.05e-24)], 1e7)[1] == (1e8, 0.0)


def test_spectra_of_two_sweeps_fail():
    with pytest.raises(MeasureError):
        jitter.difference(white(1e-24, 1e2, 1e9), white(1e-24, 1e2, 1e8), 1e7)


# RING WINDOWS

def ring(rise_window, fall_window, periods=6, points=20000):
    """Five taps of an ideal ring whose edges cross half swing one after another, rising windows first."""
    period = 5 * (rise_window + fall_window)
    events, moment = [], 0.2 * period
    for step in range(10 * periods):
        events.append((moment, jitter.TAPS[step % 5], "rise" if step % 2 == 0 else "fall"))
        moment += rise_window if step % 2 == 0 else fall_window
    stop = moment
    edge = 0.01 * period
    time = [stop * k / points for k in range(points + 1)]
    data = {"time": time}
    for tap in jitter.TAPS:
        own = [(at, kind) for at, name, kind in events if name == tap]
        level = 0.0 if own[0][1] == "rise" else 1.0
        values = []
        for at in time:
            value = level
            for center, kind in own:
                if at >= center + edge / 2:
                    value = 1.0 if kind == "rise" else 0.0
                elif at > center - edge / 2:
                    share = (at - center + edge / 2) / edge
                    value = share if kind == "rise" else 1 - share
                    break
                else:
                    break
            values.append(value)
        data[tap] = values
    return data, period, stop


def test_ring_windows_tile_the_period():
    data, period, stop = ring(50e-9, 60e-9)
    found, windows = jitter.ring_windows(data, 0.5, (0, stop))
    assert found == pytest.approx(period, rel=1e-4)
    assert [(tap, kind) for tap, kind, _ in windows] == jitter.ring_order()[:10]
    assert all(seconds == pytest.approx(50e-9 if kind == "rise" else 60e-9, rel=1e-3) for _, kind, seconds in windows)
    assert sum(seconds for *_, seconds in windows) == pytest.approx(period, rel=1e-4)


def test_ring_taps_out_of_order_fail():
    data, _, stop = ring(50e-9, 60e-9)
    data["n2"], data["n3"] = data["n3"], data["n2"]
    with pytest.raises(MeasureError):
        jitter.ring_windows(data, 0.5, (0, stop))


def test_ring_window_without_a_whole_period_fails():
    data, period, _ = ring(50e-9, 60e-9)
    with pytest.raises(MeasureError):
        jitter.ring_windows(data, 0.5, (0, 0.9 * period))


# NOISE DECK'S OPERATING POINT

NODES = jitter.Nodes("")


def test_operating_point_is_read_once():
    log = ("i(vrise) = 5.3298e-07\ni(vfall) = -5.21e-07\n"
           f"v({NODES.rail}) = 9.5667e-01\nv({NODES.iring}) = 2.6205e-01\n")
    assert jitter.operating_point(log, NODES) == (5.3298e-07, -5.21e-07, 0.95667, 0.26205)


def test_operating_point_missing_a_value_fails():
    with pytest.raises(MeasureError):
        jitter.operating_point("i(vrise) = 5.3e-07\n", NODES)
