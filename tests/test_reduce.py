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


def capacitors(lines):
    """The capacitance of each pair of nets, from the reduced lines; each pair written once."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][:1] == "C":
            pair = frozenset(words[1:3])
            assert pair not in found, f"two capacitors on {sorted(pair)}"
            found[pair] = reduce.number(words[3])
    return found


def pair(first, second):
    return frozenset((first, second))


def test_a_coupling_to_vdd_stays_on_vdd_and_one_between_signals_stays_between_them():
    _, _, lines = reduced(["Cw1 A VDD 3e-15", "Cw2 A B 0.5f", "Cw3 B VSS 1e-15",
                           "X0 A G B VDD sg13_lv_pmos w=1u l=0.13u"])
    assert capacitors(lines) == pytest.approx({pair("A", "VSS"): 2e-15, pair("A", "VDD"): 3e-15,
                                               pair("A", "B"): 0.5e-15, pair("B", "VSS"): 1e-15})


def test_capacitors_of_a_pair_are_summed_whichever_way_round():
    _, _, lines = reduced(["Cw1 VSS G 1e-15", "Cw2 G VSS 0.5f", "Cw3 B 0 7e-15", "Cw4 B VSS 1e-15",
                           "Cw5 A B 1e-15", "Cw6 B A 2e-15", "X0 A G B VSS sg13_lv_nmos w=1u l=0.13u"])
    assert capacitors(lines) == pytest.approx({pair("A", "VSS"): 2e-15, pair("G", "VSS"): 1.5e-15,
                                               pair("B", "0"): 7e-15, pair("B", "VSS"): 1e-15,
                                               pair("A", "B"): 3e-15})
    assert lines[-1] == ".ends cell"


def test_floating_metal_is_dropped_and_its_coupling_grounded_on_the_live_net():
    _, _, lines = reduced(["Cw1 FLOAT A 3e-15", "Cw2 VSS FLOAT 1e-15", "Rfloat0 FLOAT 0 1e15",
                           "Cw3 B VSS 1e-15", "X0 A B VSS rppd l=8.1u w=1u b=0"])
    assert not any("FLOAT" in line for line in lines)
    assert capacitors(lines) == pytest.approx({pair("A", "VSS"): 5e-15, pair("B", "VSS"): 1e-15})


def test_a_net_joined_by_a_resistor_between_signals_stays():
    _, _, lines = reduced(["R1 A N 1k", "Cw1 N VSS 1e-15"])
    assert capacitors(lines)[pair("N", "VSS")] == pytest.approx(1e-15)
    assert "R1 A N 1k" in lines


def test_garbled_capacitor_fails():
    with pytest.raises(reduce.ReduceError):
        reduced(["Cw1 A B three"])


def test_each_subcircuit_gets_its_own_capacitors():
    lines, _ = reduce.reduce([".subckt one A VSS", "Cw0 A VSS 1e-15", ".ends one",
                              ".subckt two A VSS", "Cw0 A VSS 3e-15", ".ends two"])
    assert lines == [".subckt one A VSS", "Cw0 A VSS 1e-15", ".ends one",
                     ".subckt two A VSS", "Cw0 A VSS 3e-15", ".ends two"]


def test_capacitors_outside_a_subcircuit_are_kept():
    lines, _ = reduce.reduce(["X0 A G B VSS sg13_lv_nmos w=1u l=0.13u", "Cw0 A VSS 1e-15", "Cw1 A VSS 2e-15"])
    assert capacitors(lines) == pytest.approx({pair("A", "VSS"): 3e-15})


def test_capacitor_with_parameters_fails():
    with pytest.raises(reduce.ReduceError):
        reduced(["Cw1 A VSS 1e-15 m=2"])


# RESISTOR BODIES

EXT = ["tech ihp-sg13g2", "scale 1000 1 0.5",
       'device rsubckt rppd 200 400 201 401 w=200 l=1620 "sub" "a_200_400#" 0 0 "a_100_100#" 400 17200,572 "rt#" 400 17200,572',
       'device rsubckt rppd 600 400 601 401 w=200 l=1620 "sub" "a_600_400#" 0 0 "sub" 400 17200,572 "sub" 0 0',
       'device msubckt sg13_lv_nmos 900 100 901 101 l=26 w=130 "sub" "gate#" 52 0 "a_100_100#" 130 4940,206 "sub" 130 4940,206']
MAGIC = ["X0 a_100_100# rt# sub rppd l=8.1u w=1u", "X1 sub sub sub rppd l=8.1u w=1u",
         "X2 a_100_100# gate# sub sub sg13_lv_nmos w=0.65u l=0.13u"]
OURS = [".subckt cell RT G VSS",
        "X0 net_0_5_0_5 RT VSS rppd l=8.1u w=1u b=0", "X1 VSS VSS VSS rppd l=8.1u w=1u b=0",
        "X2 net_0_5_0_5 G VSS VSS sg13_lv_nmos w=0.65u l=0.13u",
        "C0 net_1_2 VSS 4e-15", "C1 net_1_2 G 2e-15", "C2 net_1_2 net_3_2 1e-15", "C3 net_3_2 G 3e-15",
        "Rfloat0 net_1_2 0 1e15", "Rfloat1 net_3_2 0 1e15", ".ends cell"]


def test_body_names_and_ends_follow_magic():
    bodies = reduce.resistor_bodies(EXT, MAGIC, OURS)
    assert bodies == {"net_1_2": ("net_0_5_0_5", "RT"), "net_3_2": ("VSS", "VSS")}


def test_body_coupling_goes_half_to_each_end_and_its_substrate_capacitance_is_dropped():
    lines, _ = reduce.reduce(reduce.spread_bodies(OURS, reduce.resistor_bodies(EXT, MAGIC, OURS)))
    assert not any("net_1_2" in line or "net_3_2" in line or "Rfloat" in line for line in lines)
    # C0 (body to VSS) is the kit model's own; the body-to-body C2 lands between the two
    # resistors' ends, which for the dummy are VSS.
    assert capacitors(lines) == pytest.approx({
        pair("net_0_5_0_5", "VSS"): 0.5e-15, pair("RT", "VSS"): 0.5e-15,
        pair("net_0_5_0_5", "G"): 1e-15, pair("RT", "G"): 1e-15, pair("G", "VSS"): 3e-15})


def test_resistor_end_on_no_device_fails():
    with pytest.raises(reduce.ReduceError, match="on no device"):
        reduce.resistor_bodies(EXT, MAGIC[1:], OURS)


def test_garbled_ext_resistor_fails():
    with pytest.raises(reduce.ReduceError, match="not read"):
        reduce.resistor_bodies(EXT[:2] + ['device rsubckt rppd 200 400 201 401 w=200 "sub"'], MAGIC, OURS)


def test_ext_without_scale_fails():
    with pytest.raises(reduce.ReduceError, match="scale"):
        reduce.resistor_bodies(EXT[2:], MAGIC, OURS)


def test_bodies_that_the_netlist_never_names_fail():
    renamed = [line.replace("net_1_2", "net_9_9").replace("net_3_2", "net_8_8") for line in OURS]
    with pytest.raises(reduce.ReduceError, match="no resistor body"):
        reduce.spread_bodies(renamed, reduce.resistor_bodies(EXT, MAGIC, renamed))
