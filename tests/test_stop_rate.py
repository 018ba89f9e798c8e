"""scripts/stop_rate.py: the case it cuts from a fit deck, EN's shift and the verdict on each log."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("stop_rate", Path(__file__).parents[1] / "scripts" / "stop_rate.py")
stop_rate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stop_rate)

FIT_DECK = """* trim search: fit
.include /somewhere/run/header.spice
.include /somewhere/run/cells.spice
.param vdd=2.5 vddd=1.32 trim=128
ven endrive 0 pwl(0 0 2u 0 2.005u {vhigh})
.control
save v(clkroot)
alterparam trim=16
alterparam vdd=2.5
reset
option temp=105
echo case case_16_2p5_105
tran 5n 22u uic
rusage time
wrdata case_16_2p5_105.txt v(clkroot)
alterparam trim=16
alterparam vdd=2.5
reset
option temp=-40
echo case case_16_2p5_m40
tran 5n 22u uic
rusage time
wrdata case_16_2p5_m40.txt v(clkroot)
.endc
.end
"""


def write_run(folder):
    (folder / "fit").mkdir(parents=True)
    (folder / "fit/run.sp").write_text(FIT_DECK)
    return folder


def test_case_deck_keeps_one_case(tmp_path):
    deck = stop_rate.case_deck(write_run(tmp_path), "case_16_2p5_m40", tmp_path / "other.spice")
    assert "option temp=-40" in deck and "option temp=105" not in deck
    assert "wrdata" not in deck and deck.count("tran 5n 22u uic") == 1
    assert f".include {tmp_path / 'header.spice'}" in deck and f".include {tmp_path / 'other.spice'}" in deck


def test_missing_case_fails(tmp_path):
    with pytest.raises(SystemExit):
        stop_rate.case_deck(write_run(tmp_path), "case_0_2p5_m40", tmp_path / "cells.spice")


def test_deck_without_en_source_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "fit/run.sp").write_text(FIT_DECK.replace("ven endrive", "vother endrive"))
    with pytest.raises(SystemExit):
        stop_rate.case_deck(tmp_path, "case_16_2p5_m40", tmp_path / "cells.spice")


def test_shift_moves_both_points_of_the_edge():
    assert stop_rate.EN_LINE.search("ven endrive 0 pwl(0 0 2u 0 2.005u {vhigh})")
    moved = stop_rate.shifted("ven endrive 0 pwl(0 0 2u 0 2.005u {vhigh})", 10)
    assert moved == "ven endrive 0 pwl(0 0 2.001730u 0 2.006730u {vhigh})"
    assert stop_rate.shifted("ven endrive 0 pwl(0 0 2u 0 2.005u {vhigh})", 0).startswith("ven endrive 0 pwl(0 0 2.000000u")


def test_verdicts():
    stopped = ("doAnalyses: TRAN:  Timestep too small; time = 1.86375e-05, timestep = 6.25e-21: trouble with node"
               " \"enin\"\nTotal analysis time (seconds) = 14.42\n")
    assert stop_rate.verdict(stopped, 1) == (1.86375e-05, 14.42)
    assert stop_rate.verdict("Total analysis time (seconds) = 16.46\n", 0) == (None, 16.46)


@pytest.mark.parametrize("log, code", [
    ("", 0),                                                   # nothing printed
    ("Total analysis time (seconds) = 16.46\n", 1),            # a crash after the analysis
    ("Error on line 12\nTotal analysis time (seconds) = 1\n", 0),  # an error line
    ("Total analysis time (seconds) = garbled\n", 0),          # an unreadable time
])
def test_failed_runs_raise(log, code):
    with pytest.raises((RuntimeError, ValueError)):
        stop_rate.verdict(log, code)
