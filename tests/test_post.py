import pytest

from siltagclock import measure, post


def write_clock(path, frequency, stop=32e-6, points=400):
    """A wrdata file holding a 1.2 V square clock of the given frequency."""
    period = 1 / frequency
    rows = []
    steps = int(stop / period * points)
    for k in range(steps + 1):
        moment = k * period / points
        phase = (moment / period) % 1.0
        rows.append(f"{moment:.9e} {1.2 if 0.05 <= phase < 0.55 else 0.0:.4f}")
    path.write_text("\n".join(rows) + "\n")


def figures(generator):
    return dict(generator)


def test_trim_takes_highest_f0_and_lowest_f255(tmp_path):
    values = {(0, -40): 1.50e6, (0, 27): 1.60e6, (0, 105): 1.65e6,
              (255, -40): 3.10e6, (255, 27): 3.00e6, (255, 105): 2.95e6}
    for (code, temp), frequency in values.items():
        write_clock(tmp_path / f"trim_{code}_{temp}.txt", frequency)
    found = figures(post.trim(tmp_path))
    assert found["f0_mhz"] == pytest.approx(1.65, rel=2e-3)
    assert found["f255_mhz"] == pytest.approx(2.95, rel=2e-3)


def test_trim_worst_in_the_other_order(tmp_path):
    values = {(0, -40): 1.65e6, (0, 27): 1.60e6, (0, 105): 1.50e6,
              (255, -40): 2.95e6, (255, 27): 3.00e6, (255, 105): 3.10e6}
    for (code, temp), frequency in values.items():
        write_clock(tmp_path / f"trim_{code}_{temp}.txt", frequency)
    found = figures(post.trim(tmp_path))
    assert found["f0_mhz"] == pytest.approx(1.65, rel=2e-3)
    assert found["f255_mhz"] == pytest.approx(2.95, rel=2e-3)


def test_drift_is_relative_to_27_c(tmp_path):
    for temp, frequency in zip(post.DRIFT_TEMPS, (2.0e6, 2.1e6, 2.2e6, 2.25e6, 2.31e6)):
        write_clock(tmp_path / f"drift_{temp}.txt", frequency)
    assert figures(post.drift(tmp_path))["drift_pct"] == pytest.approx(9.09, abs=0.05)


def test_missing_case_fails(tmp_path):
    for temp in post.DRIFT_TEMPS[:-1]:
        write_clock(tmp_path / f"drift_{temp}.txt", 2e6)
    with pytest.raises(measure.MeasureError):
        figures(post.drift(tmp_path))


def test_stopped_clock_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("".join(f"{k * 1e-7:.6e} 0.0\n" for k in range(1001)))
    with pytest.raises(measure.MeasureError):
        figures(post.startup(tmp_path))


def test_main_exits_non_zero_on_missing_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pull"]) == 1
    assert "error" in capsys.readouterr().err
