import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from siltagclock import fit, post, trimsearch

ROOT = Path(__file__).resolve().parents[1]

# About i = 4 to 40 over the code range and f(255) / f(0) near 5.6, as on the extracted core at tt
KNOWN = dict(R_FIXED=90.0, TC_FIXED=2.6e-3, TC_STEP=fit.STEP_TC, I_SPEC=1.05e-3, MOBILITY_EXP=fit.MOBILITY_EXPONENT,
             K=fit.PAIR_RATIO, F_REF=2.01e6, RAIL=0.43, VDD_PAIR=1.5e-3, VDD_RING=-4e-3, TC_RING=-1.5e-3,
             TC2_RING=3e-6, VDD_REF=2.3, TEMP_REF=27.0, TERMS=1.0)
FITTED = ("R_FIXED", "I_SPEC", "F_REF", "RAIL", "VDD_PAIR", "VDD_RING", "TC_FIXED", "TC_RING", "TC2_RING")
TERMS = ("VDD_PAIR", "VDD_RING", "TC_FIXED", "TC_RING", "TC2_RING")


def points_of(parameters, cases):
    return [(case.code, case.vdd, case.temp, fit.frequency(parameters, case.code, case.vdd, case.temp))
            for case in cases]


def corner(vdd, vddd, temp):
    return post.Corner({"SIGNOFF_VDD": str(vdd), "SIGNOFF_VDDD": str(vddd), "SIGNOFF_TEMP": str(temp)})


CORNERS = [(2.3, 1.2, 27), (2.1, 1.08, -40), (2.5, 1.32, 105)]


# POWER LAW OF R
# The model's earlier law, f = F_REF (R / R(128))^-EXPONENT with R = R_FIXED + 255 - TRIM, kept as the
# reference that the reference's own law must beat.

def power_law(parameters, code):
    r_fixed, f_ref, exponent = parameters
    return f_ref * ((r_fixed + 255 - code) / (r_fixed + 127)) ** -exponent


def fit_power_law(codes, frequencies):
    best = None
    for r_fixed in numpy.exp(numpy.linspace(0, math.log(1e4), 3000)):
        x = numpy.log((r_fixed + 255 - numpy.array(codes)) / (r_fixed + 127))
        rows = numpy.vstack([numpy.ones_like(x), -x]).T
        solution, *_ = numpy.linalg.lstsq(rows, numpy.log(frequencies), rcond=None)
        cost = float(numpy.sum((rows @ solution - numpy.log(frequencies)) ** 2))
        if best is None or cost < best[0]:
            best = (cost, (r_fixed, math.exp(solution[0]), solution[1]))
    return best[1]


def test_power_law_misses_the_reference_law_at_trim_255():
    codes = trimsearch.FIT_CODES
    law = fit_power_law(codes, [fit.frequency(KNOWN, code, 2.3, 27) for code in codes])
    assert abs(power_law(law, 255) / fit.frequency(KNOWN, 255, 2.3, 27) - 1) > 5e-3


# FIT

def test_fit_recovers_the_code_law_and_meets_the_check_codes():
    cases = trimsearch.fit_cases(corner(2.3, 1.2, 27))
    assert not {case.code for case in cases} & set(trimsearch.CHECK_CODES)
    found = fit.fit(points_of(KNOWN, cases), 2.3, 27)
    for name in ("R_FIXED", "I_SPEC", "F_REF", "RAIL"):
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-4), name
    for code in trimsearch.CHECK_CODES:
        assert fit.frequency(found, code, 2.3, 27) == pytest.approx(fit.frequency(KNOWN, code, 2.3, 27), rel=5e-4)


@pytest.mark.parametrize("vdd, vddd, temp", CORNERS)
def test_fit_recovers_the_supply_and_temperature_terms(vdd, vddd, temp):
    known = dict(KNOWN, VDD_REF=vdd, TEMP_REF=temp)
    found = fit.fit(points_of(known, trimsearch.fit_cases(corner(vdd, vddd, temp))), vdd, temp)
    for name in FITTED:
        assert found[name] == pytest.approx(known[name], rel=1e-4), name
    assert found["TERMS"] == 1


def test_fit_points_in_any_order():
    points = points_of(KNOWN, trimsearch.fit_cases(corner(2.3, 1.2, 27)))
    assert fit.fit(points[::-1], 2.3, 27)["TC2_RING"] == pytest.approx(KNOWN["TC2_RING"], rel=1e-4)


@pytest.mark.parametrize("vdd, vddd, temp", CORNERS)
def test_nominal_codes_alone_leave_the_terms_at_zero(vdd, vddd, temp):
    known = dict(KNOWN, VDD_REF=vdd, TEMP_REF=temp)
    cases = trimsearch.fit_cases(corner(vdd, vddd, temp), sample=True)
    assert {(case.vdd, case.temp) for case in cases} == {(vdd, temp)}
    found = fit.fit(points_of(known, cases), vdd, temp)
    assert found["TERMS"] == 0
    assert all(found[name] == 0 for name in TERMS)
    assert found["R_FIXED"] == pytest.approx(known["R_FIXED"], rel=1e-4)
    assert "held at zero" in fit.include_text(found)


def test_fit_refuses_what_it_cannot_use():
    points = points_of(KNOWN, trimsearch.fit_cases(corner(2.3, 1.2, 27)))
    nominal = [point for point in points if point[1:3] == (2.3, 27)]
    supply = [point for point in points if point[1] != 2.3]
    heat = [point for point in points if point[2] != 27]
    checked = [(code, 2.3, 27.0, fit.frequency(KNOWN, code, 2.3, 27)) for code in (0, 128, 255)]
    refused = {
        "too few codes": nominal[:4],
        "a check code": points + checked[:1],
        "TRIM 128 in place of 112": [point for point in points if point[0] != 112 or point[2] != 27] + checked[1:2],
        "no supply points": nominal + heat,
        "no temperature points": nominal + supply,
        "one supply code": nominal + supply[:1] + heat,
        "one other temperature": nominal + supply + [point for point in heat if point[2] == -40],
        "one code at each other temperature": nominal + supply + heat[1:],
        "supply and temperature moved at once": points + [(16, 2.5, 105.0, 1e6)],
    }
    for reason, chosen in refused.items():
        with pytest.raises(ValueError):
            fit.fit(chosen, 2.3, 27)
            pytest.fail(reason)


def test_include_names_every_parameter():
    text = fit.include_text(KNOWN)
    assert len(re.findall(r"^localparam real FIT_\w+ = \S+;$", text, re.M)) == len(KNOWN)
    assert "held at zero" not in text


# EQUATIONS

def test_newton_steps_reach_the_inversion_level():
    thermal_voltage = fit.THERMAL_VOLTAGE_PER_KELVIN * (27 + fit.KELVIN)
    for load in numpy.exp(numpy.linspace(math.log(1e-4), math.log(10.0), 60)):
        for offset in (-0.05, 0.0, 0.05):
            parameters = dict(KNOWN, I_SPEC=load / KNOWN["R_FIXED"], VDD_PAIR=offset * thermal_voltage / (2.5 - 2.3))
            level = fit.inversion(parameters, 255, 2.5, 27)
            drop = fit.v(level) - fit.v(level / 2) + offset
            assert drop / (level * load) == pytest.approx(1, rel=1e-6)


def test_weak_and_strong_inversion_limits():
    weak = dict(KNOWN, I_SPEC=1e5)
    strong = dict(KNOWN, I_SPEC=1e-7)
    # I R is U_T ln K in weak inversion, and I goes as R^-2 in strong inversion
    ratio = fit.resistance(weak, 0, 27) / fit.resistance(weak, 255, 27)
    assert fit.current(weak, 255, 2.3, 27) / fit.current(weak, 0, 2.3, 27) == pytest.approx(ratio, rel=1e-3)
    assert fit.current(strong, 255, 2.3, 27) / fit.current(strong, 0, 2.3, 27) == pytest.approx(ratio ** 2, rel=1e-3)


def test_frequency_rises_with_the_code():
    values = [fit.frequency(KNOWN, code, 2.3, 27) for code in range(256)]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))
    assert fit.frequency(KNOWN, 128, 2.3, 27) == pytest.approx(KNOWN["F_REF"], rel=1e-12)


# TRIM SEARCH CASES

@pytest.mark.parametrize("vdd, vddd, temp, other", [(2.3, 1.2, 27, 2.5), (2.1, 1.08, -40, 2.5), (2.5, 1.32, 105, 2.1)])
def test_fit_cases(vdd, vddd, temp, other):
    cases = trimsearch.fit_cases(corner(vdd, vddd, temp))
    nominal = sorted(case.code for case in cases if (case.vdd, case.temp) == (vdd, temp))
    assert nominal == [16, 64, 112, 176, 240]
    assert sorted(case.code for case in cases if case.vdd == other) == [16, 240]
    first, second = [t for t in trimsearch.TEMPS if t != temp]
    assert sorted(case.code for case in cases if case.temp == first) == [16, 240]
    assert [case.code for case in cases if case.temp == second] == [112]
    assert 240 in trimsearch.SHORT_CODES
    assert fit.CHECK_CODES == trimsearch.CHECK_CODES


# MODEL AGAINST ITS PYTHON TWIN

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is checked by .ci/run")
def test_model_equations_match_the_fit(tmp_path):
    (tmp_path / "tagclock_osc_fit.svh").write_text(fit.include_text(KNOWN))
    overrides = ", ".join(f".{name}(FIT_{name})" for name in KNOWN if name != "TERMS")
    conditions = [(0, 2.1, -40.0), (128, 2.3, 27.0), (200, 2.5, 105.0), (255, 2.3, 105.0), (255, 2.1, -40.0)]
    displays = "\n".join(f'    $display("f %0d %.3f %.1f %.17e", {code}, {vdd}, {temp}, '
                         f"osc.frequency(8'd{code}, {vdd}, {temp}));" for code, vdd, temp in conditions)
    probe = tmp_path / "probe.sv"
    probe.write_text(f"""module probe;
  `include "tagclock_osc_fit.svh"
  logic clk;
  tagclock_osc #({overrides}) osc (2.3, 27.0, 8'd0, 1'b0, clk);
  initial begin
{displays}
  end
endmodule
""")
    image = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(image), str(ROOT / "model/tagclock_osc.sv"),
                    str(probe)], check=True)
    lines = re.findall(r"^f (\d+) (\S+) (\S+) (\S+)$", subprocess.run(["vvp", "-n", str(image)], check=True,
                                                                      capture_output=True, text=True).stdout, re.M)
    assert len(lines) == len(conditions)
    for code, vdd, temp, value in lines:
        assert float(value) == pytest.approx(fit.frequency(KNOWN, int(code), float(vdd), float(temp)), rel=1e-9)
