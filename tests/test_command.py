import shutil

import pytest

from siltagclock import command
from siltagclock.measure import MeasureError

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is checked by .ci/run")

DIVIDER = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"


def test_a_deck_that_runs_gives_its_log(tmp_path):
    log = command.run_deck(tmp_path, DIVIDER, 60)
    assert "v(b) = 5.0" in log
    assert (tmp_path / "run.sp").read_text() == DIVIDER


def test_an_error_line_fails_the_run(tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed"):
        command.run_deck(tmp_path, DIVIDER.replace("v1 a 0 1", "v1 a 0 1\n.include no_such_file.spice"), 60)


def test_missing_inputs_fail():
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        command.inputs({"SIGNOFF_VDD": "2.3", "SIGNOFF_VDDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": "h"})
