import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gap_post
import measure as m
from test_loop_post import VDD, clock, levels

POR, READY = 23e-9, 500e-9
GAP = (1007.5e-9, 1047.5e-9)
STOP = 2000e-9


def synthetic(gap=GAP, ready=((READY, True),), repor=None, d8_lag=20e-12, dead_after=None, preset=()):
    gaps = [gap]
    feedback_gaps = gaps + ([(dead_after, STOP)] if dead_after else [])
    por = [(POR, True)] + ([(repor, False), (repor + 50e-9, True)] if repor else [])
    signals = {
        "v(ref)": clock(0.0, [10e-9], STOP, gaps=gaps),
        "v(por_n)": levels(por),
        "v(clk_ready)": levels(list(ready)),
        "v(xcore.d0b)": clock(1e-9, [10e-9], STOP, gaps=feedback_gaps),
        "v(xcore.d8b)": clock(1e-9 + d8_lag, [10e-9], STOP, gaps=feedback_gaps),
        "v(preset)": levels([(POR + 20e-9, True), (POR + 60e-9, False)] + list(preset)),
    }
    grid = sorted({moment for points in signals.values() for moment, _ in points}
                  | set(numpy.arange(0.0, STOP, 5e-9)))
    columns = {"time": grid}
    for name, points in signals.items():
        times, values = zip(*points)
        columns[name] = list(numpy.interp(grid, times, values))
    moments = numpy.array(grid)
    columns["v(xcore.vctrl)"] = list(numpy.where((moments > gap[0]) & (moments < gap[1]), 0.7, 0.85))
    return columns


def test_short_gap_keeps_clk_ready():
    result = gap_post.figures(synthetic(), VDD)
    assert result["cold_lock_ns"] == pytest.approx(477, abs=0.1)
    assert result["missing_edges"] == 4
    assert result["ready_fell"] == 0
    assert result["false_rises"] == 0
    assert result["ready_at_end"] == 1
    assert result["vctrl_least_v"] == pytest.approx(0.7, abs=1e-3)
    assert result["phase_error_end_ps"] == pytest.approx(20, abs=0.5)


def test_long_gap_then_power_on_reset():
    ready = [(READY, True), (1110e-9, False), (1700e-9, True)]
    preset = [(1330e-9, True), (1370e-9, False)]
    result = gap_post.figures(synthetic(ready=ready, repor=1250e-9, preset=preset), VDD)
    assert result["ready_fell"] == 1
    assert result["ready_fall_ns"] == pytest.approx(60, abs=0.1)
    assert result["repor_preset"] == 1
    assert result["repor_lock_ns"] == pytest.approx(400, abs=0.1)
    assert result["false_rises"] == 0


def test_rise_on_a_dead_line_is_false():
    ready = [(READY, True), (1107.5e-9, False), (1500e-9, True)]
    result = gap_post.figures(synthetic(ready=ready, dead_after=1047.5e-9), VDD)
    assert result["false_rises"] == 1
    assert result["line_alive_at_end"] == 0


def test_rise_far_from_lock_is_false_either_sign():
    ready = [(READY, True), (1107.5e-9, False), (1500e-9, True)]
    early = gap_post.figures(synthetic(ready=ready, d8_lag=-2e-9), VDD)
    late = gap_post.figures(synthetic(ready=ready, d8_lag=2e-9), VDD)
    assert early["false_rises"] == 1
    assert late["false_rises"] == 1


def test_no_gap_fails():
    with pytest.raises(m.MeasureError):
        gap_post.figures(synthetic(gap=(STOP + 1e-9, STOP + 2e-9)), VDD)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert gap_post.main() == 1
