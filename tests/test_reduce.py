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
    assert "Cg0 A VSS 2e-15" in lines


def test_garbled_parameters_fail():
    with pytest.raises(reduce.ReduceError):
        reduced(["X0 A G B VSS sg13_lv_nmos w=1u l"])


def test_continuation_lines_fail():
    with pytest.raises(reduce.ReduceError):
        reduced(["X0 A G B VSS sg13_lv_nmos w=1u", "+ l=0.13u"])


def ground_caps(lines):
    """Capacitance to ground of each net, from the lumped lines."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][:1] == "C":
            assert words[2] in ("VSS", "0"), line
            assert words[1] not in found, f"two capacitors on {words[1]}"
            found[words[1]] = reduce.number(words[3])
    return found


def test_coupling_capacitors_are_grounded_on_both_sides():
    _, _, lines = reduced(["Cw1 A B 3e-15", "Cw2 B VSS 1e-15", "X0 A G B VSS sg13_lv_nmos w=1u l=0.13u"])
    caps = ground_caps(lines)
    assert caps["A"] == pytest.approx(5e-15)  # 2 fF of the header and 3 fF of the coupling
    assert caps["B"] == pytest.approx(4e-15)
    assert not any(line.startswith("Cw") for line in lines)


def test_capacitors_of_a_net_are_summed_whichever_side_is_ground():
    _, _, lines = reduced(["Cw1 VSS G 1e-15", "Cw2 G VSS 0.5f", "Cw3 B 0 7e-15", "Cw4 B VSS 1e-15",
                           "X0 A G B VSS sg13_lv_nmos w=1u l=0.13u"])
    assert ground_caps(line for line in lines if " 0 " not in line) == pytest.approx(
        {"A": 2e-15, "G": 1.5e-15, "B": 1e-15})
    assert [line for line in lines if line.startswith("Cg") and " 0 " in line] == ["Cg2 B 0 7e-15"]
    assert lines[-1] == ".ends cell"


def test_floating_metal_is_dropped_and_its_coupling_kept_on_the_other_net():
    _, _, lines = reduced(["Cw1 FLOAT A 3e-15", "Cw2 VSS FLOAT 1e-15", "Rfloat0 FLOAT 0 1e15",
                           "Cw3 B VSS 1e-15", "X0 A B VSS rppd l=8.1u w=1u b=0"])
    assert not any("FLOAT" in line for line in lines)
    caps = ground_caps(lines)
    assert caps == pytest.approx({"A": 5e-15, "B": 1e-15})


def test_a_net_joined_by_a_resistor_between_signals_stays():
    _, _, lines = reduced(["R1 A N 1k", "Cw1 N VSS 1e-15"])
    assert ground_caps(lines)["N"] == pytest.approx(1e-15)
    assert "R1 A N 1k" in lines


def test_garbled_capacitor_fails():
    with pytest.raises(reduce.ReduceError):
        reduced(["Cw1 A B three"])


def test_each_subcircuit_gets_its_own_capacitors():
    lines, _ = reduce.reduce([".subckt one A VSS", "Cw0 A VSS 1e-15", ".ends one",
                              ".subckt two A VSS", "Cw0 A VSS 3e-15", ".ends two"])
    assert lines == [".subckt one A VSS", "Cg0 A VSS 1e-15", ".ends one",
                     ".subckt two A VSS", "Cg0 A VSS 3e-15", ".ends two"]


def test_capacitors_outside_a_subcircuit_are_kept():
    lines, _ = reduce.reduce(["X0 A G B VSS sg13_lv_nmos w=1u l=0.13u", "Cw0 A VSS 1e-15", "Cw1 A VSS 2e-15"])
    assert ground_caps(lines) == pytest.approx({"A": 3e-15})


def test_capacitor_with_parameters_fails():
    with pytest.raises(reduce.ReduceError):
        reduced(["Cw1 A VSS 1e-15 m=2"])
