import importlib.util
from pathlib import Path

import pytest

from siltagclock import measure

from waves import clock_rows

SPEC = importlib.util.spec_from_file_location("loop_post", Path(__file__).parents[1] / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def write_run(folder, step_at=160e-6, done_at=300e-6, stop=400e-6, before=1.9e6, after=2.2022e6, code=151,
              settled_after=None, high=1.0, cal=(42e-6, 158e-6), early=None):
    """A loop run: CLK at `before` until the first decision, then at `after`, CAL high over `cal`;
    TRIM and DONE on a 50 ns grid. With `early`, CLK runs at that frequency over the first 100 us."""
    settled = (lambda moment: before if moment < step_at else after) if settled_after is None else \
        (lambda moment: before if moment < step_at else after if moment < settled_after else after * 1.01)
    law = settled if early is None else (lambda moment: early if moment < 100e-6 else settled(moment))
    rows = [f"{moment:.12e} {1.2 * level * high:.6f} {moment:.12e} 1.2 {moment:.12e} {1.2 if cal[0] <= moment < cal[1] else 0.0}"
            for moment, level in clock_rows(law, stop, 40, edge=0.1)]
    (folder / "loop_clk.txt").write_text("\n".join(rows) + "\n")

    logic = []
    for index in range(int(stop / 50e-9) + 1):
        moment = index * 50e-9
        value = 128 if moment < step_at else code
        bits = [1.2 * ((value >> bit) & 1) for bit in range(7, -1, -1)]
        done = 1.2 if done_at is not None and moment >= done_at else 0.0
        logic.append(" ".join(f"{moment:.9e} {sample}" for sample in [done, *bits]))
    (folder / "loop_logic.txt").write_text("\n".join(logic) + "\n")


def test_known_loop_run(tmp_path):
    write_run(tmp_path)
    found = dict(loop.figures(tmp_path))
    assert found["f_start_mhz"] == pytest.approx(1.9, rel=1e-4)
    assert found["trim_final"] == 151
    assert found["f_final_mhz"] == pytest.approx(2.2022, rel=1e-4)
    assert found["error_pct"] == pytest.approx(0.1, abs=0.005)
    assert found["done_us"] == pytest.approx(300, abs=0.1)
    assert 0 <= found["settle_us"] < 2.5


def test_start_follows_the_first_cal_pulse(tmp_path):
    write_run(tmp_path, early=2.0e6, cal=(100e-6, 216e-6), step_at=220e-6, done_at=350e-6, stop=450e-6)
    found = dict(loop.figures(tmp_path))
    # A window fixed at 42 to 158 us would read half of it at 2.0 MHz.
    assert found["f_start_mhz"] == pytest.approx(1.9, rel=1e-4)
    assert found["trim_final"] == 151


def test_run_without_cal_fails(tmp_path):
    write_run(tmp_path, cal=(1, 2))
    with pytest.raises(measure.MeasureError, match="CAL never rises"):
        dict(loop.figures(tmp_path))


def test_slow_loop_reads_the_same_error(tmp_path):
    write_run(tmp_path, after=2.1978e6)
    assert dict(loop.figures(tmp_path))["error_pct"] == pytest.approx(0.1, abs=0.005)


def test_no_done_gives_no_error(tmp_path):
    write_run(tmp_path, done_at=None)
    found = dict(loop.figures(tmp_path))
    assert "error_pct" not in found and "f_start_mhz" in found


def test_code_reads_msb_first():
    logic = {name: [0.0] for name in loop.TRIM_BITS}
    logic["trim7"] = [1.2]
    logic["trim0"] = [1.2]
    assert loop.code_at(logic, 0, 0.6) == 129


def test_missing_logic_file_fails(tmp_path):
    write_run(tmp_path, stop=200e-6)
    (tmp_path / "loop_logic.txt").unlink()
    with pytest.raises(measure.MeasureError):
        dict(loop.figures(tmp_path))


def test_clock_still_moving_after_done_fails(tmp_path):
    write_run(tmp_path, settled_after=370e-6)
    with pytest.raises(measure.MeasureError, match="still moves"):
        dict(loop.figures(tmp_path))


def test_weak_clk_in_the_loop_fails(tmp_path):
    write_run(tmp_path, high=0.85 / 1.2)
    with pytest.raises(measure.MeasureError, match="CLK swings"):
        dict(loop.figures(tmp_path))
