import math

import pytest

from siltagclock import measure, post

from waves import clock_rows

TT = {"SIGNOFF_VDD": "2.3", "SIGNOFF_VDDD": "1.2", "SIGNOFF_TEMP": "27"}


def corner(**changes):
    return post.Corner({**TT, **changes})


def write_case(path, frequency, vdd=2.3, vddd=1.2, stop=32e-6, points=400, high=1.0, extra=()):
    """A case file as the oscillator decks write it: clock root, restorer CLK, VDD and VDDD, then any extra columns."""
    lines = []
    for moment, level in clock_rows(frequency, stop, points, high=high):
        values = [level * vddd, level * vddd, vdd, vddd] + list(extra)
        lines.append(" ".join(f"{moment:.12e} {value:.6g}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def write_log(folder, temps, extra=""):
    """A run log that names each case before the analysis that ngspice reports for it."""
    text = "".join(f"case {case}\n\nDoing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for case, temp in temps.items())
    (folder / "run.log").write_text(extra + text)


# TRIM AND DRIFT

def trim_folder(folder, values, temps=None, stops=None):
    for (code, temp), frequency in values.items():
        write_case(folder / f"trim_{code}_{temp}.txt", frequency, stop=(stops or {}).get(code, 32e-6))
    write_log(folder, {f"trim_{code}_{temp}": temp if temps is None else temps for code, temp in values})


def test_trim_takes_highest_f0_and_lowest_f255(tmp_path):
    trim_folder(tmp_path, {(0, -40): 1.50e6, (0, 27): 1.60e6, (0, 105): 1.65e6,
                           (255, -40): 3.10e6, (255, 27): 3.00e6, (255, 105): 2.95e6})
    found = dict(post.trim(tmp_path, corner()))
    assert found["f0_mhz"] == pytest.approx(1.65, rel=2e-3)
    assert found["f255_mhz"] == pytest.approx(2.95, rel=2e-3)


def test_trim_worst_in_the_other_order(tmp_path):
    trim_folder(tmp_path, {(0, -40): 1.65e6, (0, 27): 1.60e6, (0, 105): 1.50e6,
                           (255, -40): 2.95e6, (255, 27): 3.00e6, (255, 105): 3.10e6})
    found = dict(post.trim(tmp_path, corner()))
    assert found["f0_mhz"] == pytest.approx(1.65, rel=2e-3)
    assert found["f255_mhz"] == pytest.approx(2.95, rel=2e-3)


def test_trim_255_runs_end_at_12_us(tmp_path):
    trim_folder(tmp_path, {(0, -40): 1.50e6, (0, 27): 1.60e6, (0, 105): 1.65e6,
                           (255, -40): 3.10e6, (255, 27): 3.00e6, (255, 105): 2.95e6}, stops={0: 20e-6, 255: 12e-6})
    found = dict(post.trim(tmp_path, corner()))
    assert found["f255_mhz"] == pytest.approx(2.95, rel=2e-3)
    assert found["f0_mhz"] == pytest.approx(1.65, rel=2e-3)


def test_trim_0_run_that_ends_at_12_us_fails(tmp_path):
    trim_folder(tmp_path, {(code, temp): 2e6 for code in (0, 255) for temp in (-40, 27, 105)}, stops={0: 12e-6})
    with pytest.raises(measure.MeasureError, match="not the window"):
        dict(post.trim(tmp_path, corner()))


def test_trim_at_one_temperature_fails(tmp_path):
    trim_folder(tmp_path, {(code, temp): 2e6 for code in (0, 255) for temp in (-40, 27, 105)}, temps=27)
    with pytest.raises(measure.MeasureError, match="ran at 27"):
        dict(post.trim(tmp_path, corner()))


def drift_folder(folder, frequencies, temps=None):
    for temp, frequency in zip(post.DRIFT_TEMPS, frequencies):
        write_case(folder / f"drift_{temp}.txt", frequency)
    write_log(folder, {f"drift_{temp}": temp if temps is None else temps for temp in post.DRIFT_TEMPS})


def test_drift_is_relative_to_27_c(tmp_path):
    drift_folder(tmp_path, (2.0e6, 2.1e6, 2.2e6, 2.25e6, 2.31e6))
    assert dict(post.drift(tmp_path, corner()))["drift_pct"] == pytest.approx(9.09, abs=0.05)


def test_drift_at_one_temperature_fails(tmp_path):
    drift_folder(tmp_path, (2.2e6,) * 5, temps=27)
    with pytest.raises(measure.MeasureError):
        dict(post.drift(tmp_path, corner()))


def test_drift_without_log_fails(tmp_path):
    drift_folder(tmp_path, (2.2e6,) * 5)
    (tmp_path / "run.log").unlink()
    with pytest.raises(measure.MeasureError):
        dict(post.drift(tmp_path, corner()))


def test_run_that_stopped_early_fails(tmp_path):
    drift_folder(tmp_path, (2.0e6,) * 5)
    write_case(tmp_path / "drift_65.txt", 2.0e6, stop=19e-6)
    with pytest.raises(measure.MeasureError, match="not the window"):
        dict(post.drift(tmp_path, corner()))


def test_missing_case_fails(tmp_path):
    drift_folder(tmp_path, (2.0e6,) * 5)
    (tmp_path / "drift_105.txt").unlink()
    with pytest.raises(measure.MeasureError):
        dict(post.drift(tmp_path, corner()))


# SUPPLY PULL

def pull_folder(folder, frequencies, wrong=None):
    cases = [(vdd, logic) for vdd in post.PULL_VDD for logic in post.PULL_VDDD]
    for (vdd, logic), frequency in zip(cases, frequencies):
        saved = (2.3, 1.2) if (vdd, logic) == wrong else (vdd, logic)
        write_case(folder / f"pull_{vdd:g}_{logic:g}.txt", frequency, *saved, stop=22e-6, points=200)
    write_log(folder, {f"pull_{vdd:g}_{logic:g}": 27 for vdd, logic in cases})


def test_pull_is_relative_to_the_middle_case(tmp_path):
    # The middle case (2.3 V, 1.2 V) is fifth; against any other reference the spread differs.
    pull_folder(tmp_path, (1.96e6, 1.98e6, 2.0e6, 1.99e6, 2.0e6, 2.01e6, 2.0e6, 2.02e6, 2.03e6))
    assert dict(post.pull(tmp_path, corner()))["pull_pct"] == pytest.approx(2.0, abs=0.02)


def test_pull_worst_in_the_other_order(tmp_path):
    pull_folder(tmp_path, (2.03e6, 2.02e6, 2.0e6, 2.01e6, 2.0e6, 1.99e6, 2.0e6, 1.98e6, 1.96e6))
    assert dict(post.pull(tmp_path, corner()))["pull_pct"] == pytest.approx(2.0, abs=0.02)


def test_pull_with_a_wrong_supply_fails(tmp_path):
    pull_folder(tmp_path, (2.0e6,) * 9, wrong=(2.1, 1.08))
    with pytest.raises(measure.MeasureError, match="pull_2.1_1.08"):
        dict(post.pull(tmp_path, corner()))


# CLK LEVELS

def test_weak_clk_fails(tmp_path):
    # CLK peaking at 0.85 V on a 1.2 V VDDD
    write_case(tmp_path / "drift_27.txt", 2e6, high=0.85 / 1.2)
    data = measure.read_wrdata(tmp_path / "drift_27.txt", post.COLUMNS)
    with pytest.raises(measure.MeasureError, match="CLK swings"):
        post.clk_levels(data, post.SETTLED, "drift_27")


def test_clk_edge_time_is_known():
    # Edges of 2 % of a 500 ns period: 10 ns, so 8 ns from 10 to 90 %.
    rows = clock_rows(2e6, 32e-6, 400)
    data = {"time": [row[0] for row in rows], "clk": [1.2 * row[1] for row in rows], "vddd": [1.2] * len(rows)}
    low, high, rise, fall = post.clk_levels(data, post.SETTLED, "case")
    assert low == pytest.approx(0.0, abs=1e-6) and high == pytest.approx(1.0, rel=1e-6)
    assert rise == pytest.approx(8e-9, rel=0.02)
    assert fall == pytest.approx(8e-9, rel=0.02)


# START-UP

def write_startup(folder, law):
    write_case(folder / "startup.txt", law, stop=100e-6)
    write_log(folder, {"startup": 27})


def test_startup_reads_a_known_tail(tmp_path):
    # 25 % low with a 10 us time constant from 10 us: 1.24 % at 40 us, settled well before 80 us.
    write_startup(tmp_path, lambda t: 2e6 * (1 - 0.25 * math.exp(-max(t - 10e-6, 0) / 10e-6)))
    found = dict(post.startup(tmp_path, corner()))
    assert found["f_final_mhz"] == pytest.approx(2.0, rel=5e-4)
    assert 1.05 < found["error_pct"] < 1.25


def test_startup_with_a_long_tail_fails(tmp_path):
    # With a 50 us tail the error at 40 us is 13.7 %, and the last two windows differ by about 1 %.
    write_startup(tmp_path, lambda t: 2e6 * (1 - 0.25 * math.exp(-max(t - 10e-6, 0) / 50e-6)))
    with pytest.raises(measure.MeasureError, match="still moves"):
        dict(post.startup(tmp_path, corner()))


def test_stopped_clock_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("".join(f"{k * 1e-7:.6e} 0 {k * 1e-7:.6e} 0 {k * 1e-7:.6e} 2.3 {k * 1e-7:.6e} 1.2\n" for k in range(1001)))
    write_log(tmp_path, {"startup": 27})
    with pytest.raises(measure.MeasureError):
        dict(post.startup(tmp_path, corner()))


# SUPPLY CURRENT

def write_off(folder, fall=22e-6, stopped=(-0.05e-6, -0.02e-6), hump=1.5e-6, moving=None, clock_stops=True):
    """The EN-low case: 2.2 MHz, -3 and -0.4 uA until EN falls, then `stopped` on VDD and VDDO.

    VDDO carries `hump` for 100 us after the fall, as the restorer does while the ring's taps
    drift, and `moving` = (column, amplitude) adds a decay with a 60 us time constant from the fall.
    Once the clock has stopped, rows are 50 ns apart.
    """
    stop = 190e-6
    clocked = fall is None or not clock_stops
    rows = clock_rows(2.2e6, stop if clocked else fall, 100)
    if not clocked:
        rows = [row for row in rows if row[0] < fall] + [(fall + k * 50e-9, 0.0) for k in range(round((stop - fall) / 50e-9) + 1)]
    lines = []
    for moment, level in rows:
        on = fall is None or moment < fall
        currents = [-3.0e-6, -0.4e-6] if on else list(stopped)
        if not on:
            currents[1] -= hump if moment < fall + 100e-6 else 0.0
            if moving:
                currents[moving[0]] -= moving[1] * math.exp(-(moment - fall) / 60e-6)
        values = [level * 1.2, level * 1.2, 2.3, 1.2] + currents + [1.2 if on else 0.0]
        lines.append(" ".join(f"{moment:.12e} {value:.6g}" for value in values))
    (folder / "current_off.txt").write_text("\n".join(lines) + "\n")


def current_folder(folder, cases, **off):
    for code, (frequency, ivdd, ivddo) in cases.items():
        write_case(folder / f"current_{code}.txt", frequency, points=100, extra=(ivdd, ivddo, 1.2))
    write_off(folder, **off)
    write_log(folder, {f"current_{case}": 27 for case in (*cases, "off")})


RUNNING = {144: (2.0e6, -3.0e-6, -0.4e-6), 176: (2.42e6, -3.63e-6, -0.484e-6)}


def test_current_adds_both_rails_at_2p2_mhz(tmp_path):
    # ngspice gives source currents as negative. 3.0 + 0.4 uA at 2.0 MHz and 1.21 times that at
    # 2.42 MHz meet 2.2 MHz halfway in log axes, at 3.74 uA. A sign slip on VDDD would read 2.86 uA.
    current_folder(tmp_path, RUNNING)
    found = dict(post.current(tmp_path, corner()))
    assert found["idd_ua"] == pytest.approx(3.74, rel=2e-3)
    assert found["ivdd_144_ua"] == pytest.approx(3.0, rel=1e-3)
    assert found["ivddd_176_ua"] == pytest.approx(0.484, rel=1e-3)


def test_current_in_the_other_order(tmp_path):
    current_folder(tmp_path, {144: RUNNING[176], 176: RUNNING[144]})
    assert dict(post.current(tmp_path, corner()))["idd_ua"] == pytest.approx(3.74, rel=2e-3)


def test_current_without_a_bracket_gives_no_figure(tmp_path):
    current_folder(tmp_path, {144: (1.8e6, -3.0e-6, -0.4e-6), 176: (2.0e6, -3.3e-6, -0.44e-6)})
    found = dict(post.current(tmp_path, corner()))
    assert "idd_ua" not in found
    assert found["ivdd_off_ua"] == pytest.approx(0.05, rel=1e-3)


def test_off_current_is_known(tmp_path):
    # 0.05 uA on VDD and 0.02 uA on VDDO, read after the 1.5 uA hump on VDDO has passed
    current_folder(tmp_path, RUNNING)
    found = dict(post.current(tmp_path, corner()))
    assert found["ivdd_off_ua"] == pytest.approx(0.05, rel=1e-3)
    assert found["ivddd_off_ua"] == pytest.approx(0.02, rel=1e-3)


def test_off_current_with_the_rails_the_other_way_round(tmp_path):
    current_folder(tmp_path, RUNNING, stopped=(-0.02e-6, -0.05e-6))
    found = dict(post.current(tmp_path, corner()))
    assert found["ivdd_off_ua"] == pytest.approx(0.02, rel=1e-3)
    assert found["ivddd_off_ua"] == pytest.approx(0.05, rel=1e-3)


def test_off_case_missing_fails(tmp_path):
    current_folder(tmp_path, RUNNING)
    (tmp_path / "current_off.txt").unlink()
    with pytest.raises(measure.MeasureError, match="current_off"):
        dict(post.current(tmp_path, corner()))


def test_off_case_whose_en_never_fell_fails(tmp_path):
    current_folder(tmp_path, RUNNING, fall=None)
    with pytest.raises(measure.MeasureError, match="EN is not held low"):
        dict(post.current(tmp_path, corner()))


def test_off_case_whose_clock_runs_on_fails(tmp_path):
    current_folder(tmp_path, RUNNING, clock_stops=False)
    with pytest.raises(measure.MeasureError, match="CLK is not held low"):
        dict(post.current(tmp_path, corner()))


def test_off_case_that_never_ran_fails(tmp_path):
    # EN falls at 5 us, before the running window
    current_folder(tmp_path, RUNNING, fall=5e-6)
    with pytest.raises(measure.MeasureError, match="EN is not held high"):
        dict(post.current(tmp_path, corner()))


@pytest.mark.parametrize("column, rail", [(0, "VDD"), (1, "VDDD")])
def test_off_current_that_still_moves_fails(tmp_path, column, rail):
    # 1 uA decaying with 60 us from the fall: 101 nA over the first window, 72 nA over the second
    current_folder(tmp_path, RUNNING, moving=(column, 1e-6))
    with pytest.raises(measure.MeasureError, match=f"the {rail} current still moves"):
        dict(post.current(tmp_path, corner()))


def test_off_case_ending_early_fails(tmp_path):
    current_folder(tmp_path, RUNNING)
    rows = (tmp_path / "current_off.txt").read_text().splitlines()
    (tmp_path / "current_off.txt").write_text("\n".join(rows[: len(rows) * 3 // 4]) + "\n")
    with pytest.raises(measure.MeasureError, match="not the window"):
        dict(post.current(tmp_path, corner()))


def test_off_case_with_a_garbled_row_fails(tmp_path):
    current_folder(tmp_path, RUNNING)
    rows = (tmp_path / "current_off.txt").read_text().splitlines()
    rows[4000] = rows[4000].rsplit(" ", 1)[0] + " nan?"
    (tmp_path / "current_off.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError, match="current_off.txt:4001"):
        dict(post.current(tmp_path, corner()))


# REFERENCE START-UP

def refstart_controls(case, at, restart=None):
    """VDD and EN of a case on the deck's timing, with steps for edges."""
    vdd = 2.3 * min(at / (1e-3 if case == "ramp1m" else 10e-6), 1.0)
    if case in ("brownout06", "brownout12") and 40e-6 <= at < 72e-6:
        vdd = 0.6 if case == "brownout06" else 1.2
    off = {"reenable": (20e-6, 40e-6), restart: (80e-6, 90e-6)}.get(case)
    low = at < (100e-6 if case == "enable" else 0.1e-6) or (off and off[0] <= at < off[1])
    return vdd, 0.0 if low else 1.2


def write_refstart(folder, running=0.5e-6, slow=None, never=None, dead=None, restart=None, tail=40e-6):
    """Each case settles from its event as 1 - exp(-t / 2 us): 5.99 us to the 5 % band.

    dead runs until its dip at 40 us and stays off. restart stays off after its dip until EN,
    cycled from 80 to 90 us, starts it again.
    """
    write_log(folder, {case: 27 for case in post.REFSTART_CASES}, extra=f"running_ua = {running * 1e6:g}\n")
    for case, moment in post.REFSTART_CASES.items():
        tau = 4e-6 if case == slow else 2e-6
        begin = 90e-6 if case == restart else moment
        rows = []
        for k in range(2001):
            at = (moment + tail) * k / 2000
            value = 0.0 if at < begin else running * (1 - math.exp(-(at - begin) / tau))
            if case == never:
                value = 0.0
            if case == dead:
                value = running if at < 40e-6 else 0.0
            vdd, en = refstart_controls(case, at, restart)
            rows.append(f"{at:.9e} {vdd:g} {at:.9e} {en:g} {at:.9e} {value:.6e}")
        (folder / f"refstart_{case}.txt").write_text("\n".join(rows) + "\n")


def test_refstart_settling_is_known(tmp_path):
    write_refstart(tmp_path)
    found = dict(post.refstart(tmp_path, corner()))
    assert found["settle_ramp10_us"] == pytest.approx(2 * math.log(20), rel=0.01)
    assert found["settle_us"] == pytest.approx(2 * math.log(20), rel=0.01)
    for case in ("enable", "reenable", "brownout06", "brownout12"):
        assert found[f"settle_{case}_us"] == pytest.approx(2 * math.log(20), rel=0.01)


@pytest.mark.parametrize("slow", ["ramp10", "reenable", "brownout12"])
def test_refstart_takes_the_slowest_case(tmp_path, slow):
    write_refstart(tmp_path, slow=slow)
    assert dict(post.refstart(tmp_path, corner()))["settle_us"] == pytest.approx(4 * math.log(20), rel=0.01)


def test_refstart_that_never_starts_fails(tmp_path):
    write_refstart(tmp_path, never="enable")
    with pytest.raises(measure.MeasureError, match="never settles"):
        dict(post.refstart(tmp_path, corner()))


@pytest.mark.parametrize("dead", ["brownout06", "brownout12"])
def test_refstart_that_stays_off_after_a_dip_fails(tmp_path, dead):
    write_refstart(tmp_path, dead=dead)
    with pytest.raises(measure.MeasureError, match="never settles"):
        dict(post.refstart(tmp_path, corner()))


def test_refstart_brownout_restarted_by_en_fails(tmp_path):
    write_refstart(tmp_path, restart="brownout06")
    with pytest.raises(measure.MeasureError, match="EN falls"):
        dict(post.refstart(tmp_path, corner()))


def test_refstart_ending_before_its_margin_fails(tmp_path):
    write_refstart(tmp_path, tail=20e-6)
    with pytest.raises(measure.MeasureError, match="run ends"):
        dict(post.refstart(tmp_path, corner()))


def test_refstart_with_an_off_running_state_fails(tmp_path):
    write_refstart(tmp_path, running=1e-9)
    with pytest.raises(measure.MeasureError):
        dict(post.refstart(tmp_path, corner()))


def test_refstart_reads_the_quarter_copy_at_ss_cold(tmp_path):
    # IRAIL carries 0.09 uA at ss_cold, a quarter of a reference branch
    write_refstart(tmp_path, running=0.09e-6)
    assert dict(post.refstart(tmp_path, corner()))["running_ua"] == pytest.approx(0.09)


# RUN LOG AND ENVIRONMENT

def test_log_pairs_each_case_with_its_analysis():
    log = "case a\nnoise\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\ncase b\nDoing analysis at TEMP = 105.000000 and TNOM = 27.000000\n"
    assert post.analysis_temperatures(log) == {"a": -40.0, "b": 105.0}


def test_missing_corner_fails():
    with pytest.raises(measure.MeasureError):
        post.Corner({"SIGNOFF_VDD": "2.3"})


def test_main_exits_non_zero_on_missing_waveform(tmp_path, capsys):
    assert post.main(["pull"], {**TT, "SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "error" in capsys.readouterr().err


def test_analysis_time_adds_the_runs(tmp_path):
    lines = ["Total analysis time (seconds) = 6", "Total analysis time (seconds) = 12", "Total analysis time (seconds) = 7"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert post.analysis_seconds(tmp_path) == pytest.approx(25)


def test_no_analysis_time_gives_none(tmp_path):
    (tmp_path / "run.log").write_text("no rusage here\n")
    assert post.analysis_seconds(tmp_path) is None
