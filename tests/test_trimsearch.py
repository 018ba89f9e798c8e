import pytest

from siltagclock import measure, post, trimsearch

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
    assert len({case.name for case in cases}) == len(cases) == 8
    assert {case.temp for case in cases} == set(trimsearch.TEMPS)
    assert {case.vdd for case in cases} == {corner.vdd, 2.5 if corner.vdd < 2.3 else 2.1}


def test_decks_of_one_run_share_the_circuit(tmp_path):
    text = trimsearch.circuit(tmp_path / "header.spice", tmp_path / "cells.spice", TT)
    fit = trimsearch.deck("fit", text, trimsearch.fit_cases(TT))
    check = trimsearch.deck("check", text, [trimsearch.Case(code, 2.3, 27) for code in (150, 0, 128, 255)])
    assert fit.split(".control")[0].splitlines()[1:] == check.split(".control")[0].splitlines()[1:]
    assert ".include core.spice" not in fit.lower()
    assert "tran 5n 14u uic" in check and "tran 5n 22u uic" in check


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
