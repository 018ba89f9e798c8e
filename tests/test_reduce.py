import pytest

from siltagclock import reduce

HEADER = [".subckt cell A B G VSS", "Cw0 A VSS 2e-15"]


def reduced(devices):
    lines, counts = reduce.reduce(HEADER + devices + [".ends cell"])
    return [line for line in lines if line.upper().startswith("X")], counts, lines


def test_parallel_fingers_merge_with_their_junctions():
    found, (merged, dropped), _ = reduced([
        "X0 A G B VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.65u l=0.13u pre_layout=0",
        "X1 B G A VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.65u l=0.13u pre_layout=0",
    ])
    assert (merged, dropped) == (1, 0)
    values = reduce.parameters(found[0].split(maxsplit=6)[6])
    assert reduce.number(values["w"]) == pytest.approx(1.3e-6)
    assert values["ng"] == "2"
    # A is the drain of X0 and the source of X1; B the other way round.
    assert reduce.number(values["ad"]) == pytest.approx(0.6e-12)
    assert reduce.number(values["as"]) == pytest.approx(0.4e-12)
    assert reduce.number(values["pd"]) == pytest.approx(6e-6)


def test_other_length_gate_or_model_stays_apart():
    found, (merged, _), _ = reduced([
        "X0 A G B VSS sg13_lv_nmos w=1u l=0.13u",
        "X1 A G B VSS sg13_lv_nmos w=1u l=0.5u",
        "X2 A B B VSS sg13_lv_nmos w=1u l=0.13u",
        "X3 A G B VSS sg13_hv_nmos w=1u l=0.13u",
    ])
    assert merged == 0 and len(found) == 4


def test_dummies_are_dropped_and_capacitors_kept():
    found, (_, dropped), lines = reduced([
        "X0 VSS VSS VSS VSS sg13_hv_nmos w=5u l=20u",
        "X1 VSS VSS VSS rppd l=8.1u w=1u b=0",
        "X2 A B VSS rppd l=8.1u w=1u b=0",
    ])
    assert dropped == 2 and found == ["X2 A B VSS rppd l=8.1u w=1u b=0"]
    assert "Cw0 A VSS 2e-15" in lines


def test_garbled_parameters_fail():
    with pytest.raises(reduce.ReduceError):
        reduced(["X0 A G B VSS sg13_lv_nmos w=1u l"])


def test_continuation_lines_fail():
    with pytest.raises(reduce.ReduceError):
        reduced(["X0 A G B VSS sg13_lv_nmos w=1u", "+ l=0.13u"])


def test_coupling_capacitors_are_grounded_on_both_sides():
    _, _, lines = reduced(["Cw1 A B 3e-15", "Cw2 B VSS 1e-15"])
    assert "Cw1a A VSS 3e-15" in lines and "Cw1b B VSS 3e-15" in lines
    assert "Cw2 B VSS 1e-15" in lines
    assert not any(line.startswith("Cw1 ") for line in lines)


def test_garbled_capacitor_fails():
    with pytest.raises(reduce.ReduceError):
        reduced(["Cw1 A B three"])
