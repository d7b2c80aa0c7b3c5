import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m
import period_settling

VDD = 1.8
EDGE = 100e-12
STOP = 200e-9


def edges(lags, stop=STOP):
    """A 100 MHz clock whose k-th rising edge comes lags(k) late."""
    points, index, moment = [(0.0, 0.0)], 0, 1e-9
    while moment < stop:
        start = moment + lags(index)
        points += [(start, 0.0), (start + EDGE, VDD), (start + 5e-9, VDD), (start + 5e-9 + EDGE, 0.0)]
        moment += 10e-9
        index += 1
    return points


def record(lags, stop=STOP):
    signals = {"v(xcore.d0b)": edges(lambda k: 0.0, stop), "v(xcore.d8b)": edges(lags, stop)}
    grid = sorted({moment for points in signals.values() for moment, _ in points} | {stop})
    columns = {"time": grid}
    for name, points in signals.items():
        times, values = zip(*points)
        columns[name] = list(numpy.interp(grid, times, values))
    return columns


def test_known_answer_both_signs():
    for sign in (1, -1):
        decaying = lambda k: sign * (20e-12 + 40e-12 * 0.5 ** (k - 11))
        row = period_settling.settling(period_settling.window_errors(record(decaying), VDD))
        assert row["first_ps"] == pytest.approx(sign * 60, abs=0.5)
        assert row["last_ps"] == pytest.approx(sign * (20 + 40 * 0.5 ** 7), abs=0.5)
        assert row["residue_ps"] == pytest.approx(sign * 40 * (1 - 0.5 ** 7), abs=0.5)


def test_settled_record_has_no_residue():
    row = period_settling.settling(period_settling.window_errors(record(lambda k: -15e-12), VDD))
    assert row["residue_ps"] == pytest.approx(0, abs=0.1)
    assert row["last_ps"] == pytest.approx(-15, abs=0.5)


def test_short_record_fails():
    with pytest.raises(m.MeasureError):
        period_settling.window_errors(record(lambda k: 0.0, stop=80e-9), VDD)


def test_garbled_record_fails(tmp_path):
    sample = tmp_path / "tt_sample_1"
    sample.mkdir()
    (sample / "period.dat").write_text(" time v(clk_buf) v(xcore.d0b) v(xcore.d8b) v(xcore.vctrl)\n"
                                       " 0 0 0 0 0.8\n 1e-9 x 1.8 0 0.8\n 2e-9 0 0 1.8 0.8\n")
    with pytest.raises(m.MeasureError):
        period_settling.read_sample(str(sample), VDD)
    sys.argv = ["period_settling", str(tmp_path)]
    assert period_settling.main() == 1
