import pytest

from siltagclock import fit, measure, post, trimsearch

from test_fit import KNOWN
from waves import clock_rows

TT = post.Corner({"SIGNOFF_VDD": "2.3", "SIGNOFF_VDDD": "1.2", "SIGNOFF_TEMP": "27"})
SS = post.Corner({"SIGNOFF_VDD": "2.1", "SIGNOFF_VDDD": "1.08", "SIGNOFF_TEMP": "-40"})


def write_case(path, law, stop=22e-6):
    lines = []
    for moment, level in clock_rows(law, stop, 400):
        lines.append(" ".join(f"{moment:.12e} {value:.6g}" for value in (level * 1.2, level * 1.2, 2.3, 1.2)))
    path.write_text("\n".join(lines) + "\n")


# CASES AND DECKS

@pytest.mark.parametrize("corner", [TT, SS])
def test_fit_cases_avoid_the_judged_codes(corner):
    cases = trimsearch.fit_cases(corner)
    assert not {case.code for case in cases} & set(trimsearch.CHECK_CODES)
    assert len({case.name for case in cases}) == len(cases) == 10
    assert {case.temp for case in cases} == set(trimsearch.TEMPS)
    assert {case.vdd for case in cases} == {corner.vdd, 2.1 if corner.vdd > 2.3 else 2.5}


@pytest.mark.parametrize("corner", [TT, SS])
def test_a_mismatch_sample_runs_the_fit_codes_at_its_corner(corner):
    cases = trimsearch.fit_cases(corner, sample=True)
    assert [case.code for case in cases] == list(trimsearch.FIT_CODES)
    assert {(case.vdd, case.temp) for case in cases} == {(corner.vdd, corner.temp)}


FF = post.Corner({"SIGNOFF_VDD": "2.5", "SIGNOFF_VDDD": "1.32", "SIGNOFF_TEMP": "105"})


@pytest.mark.parametrize("corner, supplies, temps", [(TT, {2.1, 2.5}, {-40.0, 105.0}), (SS, {2.3, 2.5}, {105.0}),
                                                     (FF, {2.1, 2.3}, {-40.0})])
def test_check_cases_take_the_terms_to_each_other_end(corner, supplies, temps):
    cases = trimsearch.check_cases(corner, 150)
    assert cases[0].name == post_name(150, corner.vdd, corner.temp)
    nominal = [case for case in cases if (case.vdd, case.temp) == (corner.vdd, corner.temp)]
    assert [case.code for case in nominal] == [150, 0, 128, 255]
    assert {case.window for case in nominal} == {post.SETTLED}
    others = [case for case in cases if case not in nominal]
    assert {case.vdd for case in others if case.vdd != corner.vdd} == supplies
    assert {case.temp for case in others if case.temp != corner.temp} == temps
    assert all((case.vdd == corner.vdd) != (case.temp == corner.temp) for case in others)
    supply = [case for case in others if case.vdd != corner.vdd]
    heat = [case for case in others if case.temp != corner.temp]
    assert sorted(case.code for case in supply if case.vdd == 2.3) == ([0, 255] if corner.vdd != 2.3 else [])
    assert sorted(case.code for case in supply if case.vdd != 2.3) == sorted([0, 255, 150] * len(supplies - {2.3}))
    assert sorted(case.code for case in heat) == sorted([0, 255, 150] * len(temps))
    assert len({case.name for case in cases}) == len(cases)


def test_check_cases_of_a_judged_code_hold_no_repeat():
    cases = trimsearch.check_cases(TT, 255)
    assert [case.code for case in cases[:3]] == [255, 0, 128]
    assert len({case.name for case in cases}) == len(cases) == 3 + 2 * 4


def test_a_mismatch_sample_checks_the_code_found_alone():
    assert [case.name for case in trimsearch.check_cases(TT, 150, sample=True)] == [post_name(150, 2.3, 27)]


def post_name(code, vdd, temp):
    return "case_" + post.case_name(code, vdd, temp)


TT_ENVIRON = {"SIGNOFF_VDD": "2.3", "SIGNOFF_VDDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": "h",
              "SIGNOFF_NETLIST": "n", "SIGNOFF_SEED": ""}


def transistors_on_a_known_law(monkeypatch, off=None):
    """run() with the transistors replaced by a known law, off by a factor in the named cases."""
    off = off or {}

    def simulate(folder, title, circuit_text, cases, corner):
        return {case.name: fit.frequency(KNOWN, case.code, case.vdd, case.temp) * off.get(case.name, 1.0)
                for case in cases}, 1.0

    monkeypatch.setattr(trimsearch, "simulate", simulate)
    monkeypatch.setattr(trimsearch, "circuit", lambda header, netlist, corner: "")
    monkeypatch.setattr(trimsearch, "start_delay", lambda folder, cases, measured: 4e-6)
    monkeypatch.setattr(trimsearch, "search", lambda folder, found, corner: (150, 2.2e6))


def test_a_model_with_no_frequency_at_a_check_case_fails(monkeypatch, tmp_path):
    transistors_on_a_known_law(monkeypatch)
    fitted = fit.fit

    def broken(points, vdd, temp):
        # a pair offset per volt so large that the pair law has no solution at 2.1 V
        return dict(fitted(points, vdd, temp), VDD_PAIR=0.5)

    monkeypatch.setattr(fit, "fit", broken)
    with pytest.raises(measure.MeasureError, match="no frequency at case_"):
        dict(trimsearch.run(tmp_path, TT_ENVIRON))


@pytest.mark.parametrize("worse", ["case_255_2p1_27", "case_0_2p3_m40"])
def test_model_errors_take_the_worst_of_each_term(monkeypatch, tmp_path, worse):
    other = "case_0_2p3_m40" if worse == "case_255_2p1_27" else "case_255_2p1_27"
    transistors_on_a_known_law(monkeypatch, {worse: 1.02, other: 0.99})
    figures = dict(trimsearch.run(tmp_path, TT_ENVIRON))
    assert figures["model_error_pct"] == pytest.approx(0, abs=1e-3)
    supply, heat = (2.0 / 1.02, 1.0 / 0.99) if worse == "case_255_2p1_27" else (1.0 / 0.99, 2.0 / 1.02)
    assert figures["model_error_vdd_pct"] == pytest.approx(supply, rel=1e-3)
    assert figures["model_error_temp_pct"] == pytest.approx(heat, rel=1e-3)
    assert figures["calibrated_error_pct"] == pytest.approx(abs(fit.frequency(KNOWN, 150, 2.3, 27) / 2.2e6 - 1) * 100)


@pytest.mark.parametrize("factors", [(0.98, 1.01), (1.01, 0.98)])
def test_pull_at_the_code_ends_is_relative_to_2p3_v(monkeypatch, tmp_path, factors):
    low, high = factors
    transistors_on_a_known_law(monkeypatch, {"case_0_2p1_27": low, "case_0_2p5_27": high, "case_255_2p5_27": 1.03})

    def law(vdd, code=0):
        return fit.frequency(KNOWN, code, vdd, 27)
    figures = dict(trimsearch.run(tmp_path, TT_ENVIRON))
    expected = max(abs(law(2.1) * low / law(2.3) - 1), abs(law(2.5) * high / law(2.3) - 1)) * 100
    assert figures["pull_0_pct"] == pytest.approx(expected, rel=1e-6)
    expected = max(abs(law(2.1, 255) / law(2.3, 255) - 1), abs(law(2.5, 255) * 1.03 / law(2.3, 255) - 1)) * 100
    assert figures["pull_255_pct"] == pytest.approx(expected, rel=1e-6)


def test_a_mismatch_sample_prints_no_model_error(monkeypatch, tmp_path):
    transistors_on_a_known_law(monkeypatch)
    figures = dict(trimsearch.run(tmp_path, dict(TT_ENVIRON, SIGNOFF_SEED="10001")))
    assert set(figures) == {"trim_found", "search_error_pct", "calibrated_error_pct", "code_step_pct", "analysis_s"}


def test_decks_of_one_run_share_the_circuit(tmp_path):
    text = trimsearch.circuit(tmp_path / "header.spice", tmp_path / "cells.spice", TT)
    fit = trimsearch.deck("fit", text, trimsearch.fit_cases(TT))
    check = trimsearch.deck("check", text, [trimsearch.Case(code, 2.3, 27) for code in (150, 0, 128, 255)])
    assert fit.split(".control")[0].splitlines()[1:] == check.split(".control")[0].splitlines()[1:]
    assert ".include core.spice" not in fit.lower()
    assert "tran 5n 12u uic" in check and "tran 5n 20u uic" in check


def test_fit_ends_only_the_proven_codes_early():
    stops = {case.code: case.stop for case in trimsearch.fit_cases(TT)}
    assert stops[240] == post.FAST_SETTLED[1]
    assert all(stop == post.SETTLED[1] for code, stop in stops.items() if code != 240)


# START DELAY

def test_start_delay_ends_where_the_clock_holds_its_frequency(tmp_path):
    # 4 MHz until 5 us, then 2 MHz: the first edge of the settled clock lies within a period after 5 us
    case = trimsearch.Case(80, 2.3, 27)
    write_case(tmp_path / f"{case.name}.txt", lambda moment: 4e6 if moment < 5e-6 else 2e6)
    delay = trimsearch.start_delay(tmp_path, [case], {case.name: 2e6})
    assert 5e-6 - trimsearch.EN_RISE - 0.3e-6 < delay < 5e-6 - trimsearch.EN_RISE + 0.55e-6


def test_start_delay_takes_the_median_in_either_order(tmp_path):
    cases = [trimsearch.Case(code, 2.3, 27) for code in (16, 80, 176)]
    for case, switch in zip(cases, (4e-6, 8e-6, 12e-6)):
        write_case(tmp_path / f"{case.name}.txt", lambda moment, switch=switch: 4e6 if moment < switch else 2e6)
    settled = {case.name: 2e6 for case in cases}
    forward = trimsearch.start_delay(tmp_path, cases, settled)
    assert forward == trimsearch.start_delay(tmp_path, cases[::-1], settled)
    assert 8e-6 - trimsearch.EN_RISE - 0.3e-6 < forward < 8e-6 - trimsearch.EN_RISE + 0.55e-6


def test_start_delay_fails_on_a_clock_that_never_settles(tmp_path):
    case = trimsearch.Case(80, 2.3, 27)
    write_case(tmp_path / f"{case.name}.txt", 4e6)
    with pytest.raises(measure.MeasureError):
        trimsearch.start_delay(tmp_path, [case], {case.name: 2e6})


def test_start_delay_fails_on_a_missing_case(tmp_path):
    case = trimsearch.Case(80, 2.3, 27)
    with pytest.raises(measure.MeasureError):
        trimsearch.start_delay(tmp_path, [case], {case.name: 2e6})


# CODE STEP

def test_code_step_of_a_geometric_law(monkeypatch):
    monkeypatch.setattr(fit, "frequency", lambda parameters, code, vdd, temp: 1e6 * 1.006 ** code)
    assert trimsearch.code_step_pct({}, 150, TT) == pytest.approx(0.6, rel=1e-6)


@pytest.mark.parametrize("steps, larger", [((0.4, 0.7), 0.7), ((0.7, 0.4), 0.7)])
def test_code_step_takes_the_larger_neighbour(monkeypatch, steps, larger):
    below, above = steps
    law = {149: 1e6 / (1 + below / 100), 150: 1e6, 151: 1e6 * (1 + above / 100)}
    monkeypatch.setattr(fit, "frequency", lambda parameters, code, vdd, temp: law[code])
    assert trimsearch.code_step_pct({}, 150, TT) == pytest.approx(larger, abs=0.01)


def test_code_step_at_the_ends_of_the_range(monkeypatch):
    monkeypatch.setattr(fit, "frequency", lambda parameters, code, vdd, temp: 1e6 * (1 + 0.005 * code))
    assert trimsearch.code_step_pct({}, 0, TT) == pytest.approx(0.5)
    assert trimsearch.code_step_pct({}, 255, TT) == pytest.approx(0.5 / 2.275, rel=1e-6)


def test_code_step_of_an_incomplete_fit_fails():
    with pytest.raises(KeyError):
        trimsearch.code_step_pct({"F_REF": 2e6}, 150, TT)
