import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m
import period_post

VDD = 1.8
EDGE = 100e-12


def clock(first, periods, stop):
    points, moment, index = [(0.0, 0.0)], first, 0
    while moment < stop:
        period = periods[index % len(periods)]
        points += [(moment, 0.0), (moment + EDGE, VDD), (moment + period / 2, VDD), (moment + period / 2 + EDGE, 0.0)]
        moment += period
        index += 1
    return points


def synthetic(out_periods, d8_lag, stop=300e-9):
    signals = {
        "v(clk_buf)": clock(0.7e-9, out_periods, stop),
        "v(xcore.d0b)": clock(1e-9, [10e-9], stop),
        "v(xcore.d8b)": clock(1e-9 + d8_lag, [10e-9], stop),
    }
    grid = sorted({moment for points in signals.values() for moment, _ in points} | {stop})
    columns = {"time": grid}
    for name, points in signals.items():
        times, values = zip(*points)
        columns[name] = list(numpy.interp(grid, times, values))
    columns["v(xcore.vctrl)"] = [0.75] * len(grid)
    return columns


def test_known_answers_both_orders():
    for pattern in [(2.5e-9, 2.62e-9, 2.38e-9, 2.5e-9), (2.38e-9, 2.5e-9, 2.5e-9, 2.62e-9)]:
        result = period_post.figures(synthetic(pattern, -18e-12), VDD)
        assert result["period_dev_ps"] == pytest.approx(120, abs=1)
        assert result["fout_mhz"] == pytest.approx(400, rel=0.005)
        assert result["phase_error_ps"] == pytest.approx(18, abs=0.5)
        assert result["vctrl_lock_v"] == pytest.approx(0.75)


def test_mean_keeps_the_sign():
    early = period_post.figures(synthetic((2.5e-9,), -18e-12), VDD)
    late = period_post.figures(synthetic((2.5e-9,), 25e-12), VDD)
    assert early["phase_error_mean_ps"] == pytest.approx(-18, abs=0.5)
    assert late["phase_error_mean_ps"] == pytest.approx(25, abs=0.5)
    assert late["phase_error_ps"] == pytest.approx(25, abs=0.5)


def test_short_record_fails():
    with pytest.raises(m.MeasureError):
        period_post.figures(synthetic((2.5e-9,), 0.0, stop=80e-9), VDD)


def test_missing_column_fails(tmp_path, monkeypatch):
    (tmp_path / "period.dat").write_text(" time v(clk_buf)\n 0 0\n 1e-9 1.8\n 2e-9 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert period_post.main() == 1
