import pytest

from siltagclock import margins
from siltagclock.measure import MeasureError

NETS = {"XMN2": ("x1.xcore.xref_drain2", "x1.xcore.xref_source2"), "XMPA": ("x1.irail", "vdd")}


# MARGIN OF ONE CASE

def test_margin_is_vds_less_vdsat():
    voltages = {"x1.xcore.xref_drain2": 0.9, "x1.xcore.xref_source2": 0.1, "x1.irail": 1.9, "vdd": 2.1}
    found = margins.margins(voltages, {"XMN2": 0.25, "XMPA": 0.16}, NETS)
    assert found["XMN2"] == pytest.approx(0.55)
    assert found["XMPA"] == pytest.approx(0.04)


def test_margin_holds_when_the_extractor_swaps_drain_and_source():
    voltages = {"a": 0.1, "b": 0.9}
    forward = margins.margins(voltages, {"M": 0.2}, {"M": ("b", "a")})
    swapped = margins.margins(voltages, {"M": 0.2}, {"M": ("a", "b")})
    assert forward["M"] == pytest.approx(0.6) == swapped["M"]


def test_margin_to_ground():
    found = margins.margins({"x": 0.7}, {"M": 0.3}, {"M": ("x", "VSS")})
    assert found["M"] == pytest.approx(0.4)


# LOG AND WAVEFORM READING

CASES = [(0, 2.1), (255, 2.5)]
PROBE = {"XMN1": None, "XMP2": None}


def vdss_log(skip=None, extra=""):
    lines = [f"vdss {case} {device} 0.{index + 1}" for index, (case, device) in
             enumerate((c, d) for c in ("0_2p1", "255_2p5") for d in PROBE) if (case, device) != skip]
    return "\n".join(lines) + "\n" + extra


def test_vdss_read_for_every_case_and_device():
    found = margins.read_vdss(vdss_log(), CASES, PROBE)
    assert found["0_2p1", "XMN1"] == pytest.approx(0.1)
    assert found["255_2p5", "XMP2"] == pytest.approx(0.4)


def test_missing_vdss_fails():
    with pytest.raises(MeasureError, match="XMP2"):
        margins.read_vdss(vdss_log(skip=("255_2p5", "XMP2")), CASES, PROBE)


def test_vdss_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        margins.read_vdss(vdss_log(extra="vdss 0_2p1 XMN1 0.2\n"), CASES, PROBE)


def test_garbled_vdss_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        margins.read_vdss(vdss_log(skip=("0_2p1", "XMN1"), extra="vdss 0_2p1 XMN1 nan?\n"), CASES, PROBE)


def write_voltages(path, rows):
    path.write_text("".join(" ".join(f"{time:.6e} {value:.6e}" for value in values) + "\n" for time, values in rows))


def test_voltages_are_the_last_row(tmp_path):
    path = tmp_path / "case.txt"
    write_voltages(path, [(5e-6, [1.0, 2.0]), (margins.STOP, [1.5, 0.5])])
    assert margins.read_voltages(path, ["a", "b"]) == {"a": 1.5, "b": 0.5}


def test_run_that_ends_early_fails(tmp_path):
    path = tmp_path / "case.txt"
    write_voltages(path, [(5e-6, [1.0, 2.0])])
    with pytest.raises(MeasureError, match="ends at"):
        margins.read_voltages(path, ["a", "b"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "case.txt"
    write_voltages(path, [(margins.STOP, [1.0])])
    with pytest.raises(MeasureError, match="columns"):
        margins.read_voltages(path, ["a", "b"])


def test_missing_voltages_fail(tmp_path):
    with pytest.raises(MeasureError, match="no voltages"):
        margins.read_voltages(tmp_path / "none.txt", ["a"])


# DEVICES OF THE DRAWN CORE

def drawn_core(drop=None, twice=None, swap=None):
    """A core subcircuit holding the judged devices with the schematic's nets, renumbered."""
    lines = [".subckt core VDD VSS EN"]
    for number, (name, device) in enumerate(margins.schematic_devices("").items()):
        if name == drop:
            continue
        drain, source = (device.source, device.drain) if name == swap else (device.drain, device.source)
        line = f"X{number * 7} {drain} {device.gate} {source} VSS {device.model} w=1u l=1u"
        lines += [line, line.replace(f"X{number * 7} ", f"X{number * 7 + 1} ")] if name == twice else [line]
    return "\n".join(lines + [".ends core"]) + "\n"


def test_every_judged_device_is_found_in_the_drawn_core():
    found = margins.probes(drawn_core(swap="XMPC"))
    assert set(found) == set(margins.DEVICES)
    assert found["XMN1"][0] == "x1.xcore.x0"


def test_a_device_missing_from_the_drawn_core_fails():
    with pytest.raises(MeasureError, match="XMPD: 0 devices"):
        margins.probes(drawn_core(drop="XMPD"))


def test_two_candidates_fail():
    with pytest.raises(MeasureError, match="XMNC: 2 devices"):
        margins.probes(drawn_core(twice="XMNC"))


# BUDGET OVER THE CORNERS

def corner_logs(folder, values):
    for corner, value in values.items():
        log = folder / "spec/margins" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"0_2p1 XMN1 500.0 mV\nmargin_mv = {value}\nmargin_xmn1_mv = 500\n")


@pytest.fixture
def listed(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\ncascode_margin  XMPA at TRIM 255\n")
    return path


@pytest.fixture
def unlisted(tmp_path):
    path = tmp_path / "pending_empty"
    path.write_text("# open items\nring_trip_margin  0.139 V\n")
    return path


@pytest.mark.parametrize("values", [{"tt": 150, "ss_cold": -105.4, "ff_hot": 120},
                                    {"tt": -105.4, "ss_cold": 150, "ff_hot": 120}])
def test_judge_takes_the_worst_corner(tmp_path, listed, values, capsys):
    corner_logs(tmp_path, values)
    margins.judge(tmp_path, listed)
    assert "worst -105.4 mV" in capsys.readouterr().out


def test_unmet_budget_without_its_row_fails(tmp_path, unlisted):
    corner_logs(tmp_path, {"tt": 150, "ss_cold": 99.9, "ff_hot": 120})
    with pytest.raises(MeasureError, match="no row"):
        margins.judge(tmp_path, unlisted)


def test_met_budget_with_its_row_still_listed_fails(tmp_path, listed):
    corner_logs(tmp_path, {"tt": 150, "ss_cold": 100.0, "ff_hot": 120})
    with pytest.raises(MeasureError, match="must leave"):
        margins.judge(tmp_path, listed)


def test_met_budget_passes(tmp_path, unlisted, capsys):
    corner_logs(tmp_path, {"tt": 150, "ss_cold": 101, "ff_hot": 120})
    margins.judge(tmp_path, unlisted)
    assert "met" in capsys.readouterr().out


def test_missing_corner_fails(tmp_path, listed):
    corner_logs(tmp_path, {"tt": 150, "ff_hot": 120})
    with pytest.raises(MeasureError, match="ss_cold"):
        margins.judge(tmp_path, listed)


def test_garbled_figure_fails(tmp_path, listed):
    corner_logs(tmp_path, {"tt": 150, "ss_cold": "1e2x", "ff_hot": 120})
    with pytest.raises(MeasureError, match="unreadable"):
        margins.judge(tmp_path, listed)


def test_missing_figure_fails(tmp_path, listed):
    corner_logs(tmp_path, {"tt": 150, "ss_cold": 1, "ff_hot": 120})
    log = tmp_path / "spec/margins/ss_cold/command.log"
    log.write_text(log.read_text().replace("margin_mv = 1\n", ""))
    with pytest.raises(MeasureError, match="0 margin_mv lines"):
        margins.judge(tmp_path, listed)
