import re
import shutil
import subprocess
from pathlib import Path

import pytest

from siltagclock import fit, post, trimsearch

ROOT = Path(__file__).resolve().parents[1]

KNOWN = dict(R_FIXED=88.0, TC_FIXED=2.6e-3, F_REF=2.01e6, EXPONENT=1.28, VDD_COEFF=4e-3,
             TC_RING=-1.5e-4, TC2_RING=3e-7, VDD_REF=2.3, TEMP_REF=27.0)


def points_of(parameters, cases):
    return [(case.code, case.vdd, case.temp, fit.frequency(parameters, case.code, case.vdd, case.temp))
            for case in cases]


def corner(vdd, vddd, temp):
    return post.Corner({"SIGNOFF_VDD": str(vdd), "SIGNOFF_VDDD": str(vddd), "SIGNOFF_TEMP": str(temp)})


# FIT

@pytest.mark.parametrize("vdd, vddd, temp", [(2.3, 1.2, 27), (2.1, 1.08, -40), (2.5, 1.32, 105)])
def test_fit_recovers_known_parameters(vdd, vddd, temp):
    known = dict(KNOWN, VDD_REF=vdd, TEMP_REF=temp)
    found = fit.fit(points_of(known, trimsearch.fit_cases(corner(vdd, vddd, temp))), vdd, temp)
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-4, abs=1e-9), name


def test_fit_predicts_the_judged_codes_it_never_saw():
    cases = trimsearch.fit_cases(corner(2.3, 1.2, 27))
    assert not {case.code for case in cases} & set(trimsearch.CHECK_CODES)
    found = fit.fit(points_of(KNOWN, cases), 2.3, 27)
    for code in trimsearch.CHECK_CODES:
        assert fit.frequency(found, code, 2.3, 27) == pytest.approx(fit.frequency(KNOWN, code, 2.3, 27), rel=1e-6)


def test_exponent_sign_and_size():
    # f rises with the code, and a factor of 2 in the exponent is seen
    assert fit.frequency(KNOWN, 255, 2.3, 27) > fit.frequency(KNOWN, 0, 2.3, 27)
    doubled = dict(KNOWN, EXPONENT=2 * KNOWN["EXPONENT"])
    cases = trimsearch.fit_cases(corner(2.3, 1.2, 27))
    assert fit.fit(points_of(doubled, cases), 2.3, 27)["EXPONENT"] == pytest.approx(2.56, rel=1e-4)


def test_temperature_points_in_either_order():
    cases = trimsearch.fit_cases(corner(2.3, 1.2, 27))
    points = points_of(KNOWN, cases)
    assert fit.fit(points[::-1], 2.3, 27)["TC2_RING"] == pytest.approx(KNOWN["TC2_RING"], rel=1e-4)


def test_fit_refuses_missing_points():
    points = points_of(KNOWN, trimsearch.fit_cases(corner(2.3, 1.2, 27)))
    supply = [point for point in points if point[1] != 2.3]
    with pytest.raises(ValueError):
        fit.fit([point for point in points if point not in supply], 2.3, 27)
    with pytest.raises(ValueError):
        fit.fit([point for point in points if point[2] != 105], 2.3, 27)
    with pytest.raises(ValueError):
        fit.fit([point for point in points if point[0] != 80 or point[2] != 27], 2.3, 27)


def test_include_names_every_parameter():
    text = fit.include_text(KNOWN)
    assert len(re.findall(r"^localparam real FIT_\w+ = \S+;$", text, re.M)) == len(KNOWN)


# MODEL AGAINST ITS PYTHON TWIN

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is checked by .ci/run")
def test_model_equations_match_the_fit(tmp_path):
    (tmp_path / "tagclock_osc_fit.svh").write_text(fit.include_text(KNOWN))
    probe = tmp_path / "probe.sv"
    probe.write_text("""module probe;
  `include "tagclock_osc_fit.svh"
  logic clk;
  tagclock_osc #(.R_FIXED(FIT_R_FIXED), .TC_FIXED(FIT_TC_FIXED), .F_REF(FIT_F_REF), .EXPONENT(FIT_EXPONENT),
                 .VDD_COEFF(FIT_VDD_COEFF), .TC_RING(FIT_TC_RING), .TC2_RING(FIT_TC2_RING),
                 .VDD_REF(FIT_VDD_REF), .TEMP_REF(FIT_TEMP_REF)) osc (2.3, 27.0, 8'd0, 1'b0, clk);
  initial begin
    $display("f %0d %.3f %.1f %.9e", 0, 2.1, -40.0, osc.frequency(8'd0, 2.1, -40.0));
    $display("f %0d %.3f %.1f %.9e", 128, 2.3, 27.0, osc.frequency(8'd128, 2.3, 27.0));
    $display("f %0d %.3f %.1f %.9e", 200, 2.5, 105.0, osc.frequency(8'd200, 2.5, 105.0));
    $display("f %0d %.3f %.1f %.9e", 255, 2.3, 105.0, osc.frequency(8'd255, 2.3, 105.0));
  end
endmodule
""")
    image = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(image), str(ROOT / "model/tagclock_osc.sv"),
                    str(probe)], check=True)
    lines = re.findall(r"^f (\d+) (\S+) (\S+) (\S+)$", subprocess.run(["vvp", "-n", str(image)], check=True,
                                                                      capture_output=True, text=True).stdout, re.M)
    assert len(lines) == 4
    for code, vdd, temp, value in lines:
        assert float(value) == pytest.approx(fit.frequency(KNOWN, int(code), float(vdd), float(temp)), rel=1e-9)


def test_solve_finds_a_root_and_falls_back_to_the_nearer_end():
    assert fit.solve(lambda x: x - 0.3, 0, 1) == pytest.approx(0.3, abs=1e-9)
    assert fit.solve(lambda x: 0.3 - x, 0, 1) == pytest.approx(0.3, abs=1e-9)
    assert fit.solve(lambda x: x + 2, 0, 1) == 0
    assert fit.solve(lambda x: x - 2, 0, 1) == 1
