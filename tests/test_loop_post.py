import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_post
import measure as m

VDD = 1.8
EDGE = 100e-12
POR, READY, SLEEP, WAKE, RELOCKED = 23e-9, 523e-9, 702e-9, 21502e-9, 21702e-9
REF_OFF, REF_ON = 1907.5e-9, 21407.5e-9


def step(moment, rising):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return [(moment, low), (moment + EDGE, high)]


def clock(first, periods, stop, duty=0.5, gaps=()):
    """Rising edges at first + cumulative periods (cycled), each held for duty of its period."""
    points = [(0.0, 0.0)]
    moment, index = first, 0
    while moment < stop:
        period = periods[index % len(periods)]
        if not any(a <= moment <= b for a, b in gaps):
            points += step(moment, True) + step(moment + duty * period, False)
        moment += period
        index += 1
    return points


def levels(changes):
    points = [(0.0, 0.0)]
    for moment, rising in changes:
        points += step(moment, rising)
    return points


def held_vctrl(grid, step):
    """0.8 V while locked, 0.8 V + step at sleep entry drifting up 2 mV to wake, 0.8 V again 5 ns after wake."""
    values = []
    for moment in grid:
        if moment < SLEEP:
            values.append(0.8)
        elif moment < WAKE + 5e-9:
            values.append(0.8 + step + 2e-3 * min(moment - SLEEP, WAKE - SLEEP) / (WAKE - SLEEP))
        else:
            values.append(0.8)
    return values


def synthetic(d8_lag=25e-12, out_periods=(2.45e-9, 2.55e-9, 2.5e-9, 2.5e-9), step=-5e-3, ref_off=REF_OFF):
    stop = 21900e-9
    gaps = [(ref_off, REF_ON)]
    signals = {
        "v(ref)": clock(0.0, [10e-9], stop, gaps=gaps),
        "v(por_n)": levels([(POR, True)]),
        "v(sleep)": levels([(SLEEP, True), (WAKE, False)]),
        "v(clk_ready)": levels([(READY, True), (SLEEP, False), (RELOCKED, True)]),
        "v(xcore.d0b)": clock(1e-9, [10e-9], stop, gaps=gaps),
        "v(xcore.d8b)": clock(1e-9 + d8_lag, [10e-9], stop, gaps=gaps),
        "v(clk_buf)": clock(1.3e-9, list(out_periods), stop, gaps=gaps),
        "v(xcore.line_in)": levels([(21510e-9, True), (21513e-9, False), (21520e-9, True), (21525e-9, False)]),
    }
    grid = sorted({moment for points in signals.values() for moment, _ in points}
                  | set(numpy.arange(0.0, stop, 50e-9)))
    columns = {"time": grid}
    for name, points in signals.items():
        times, values = zip(*points)
        columns[name] = list(numpy.interp(grid, times, values))
    moments = numpy.array(grid)
    active = (moments < SLEEP) | (moments > WAKE)
    running = moments < ref_off
    columns["i(vdda)"] = list(numpy.where(active, -0.4e-3, numpy.where(running, -1.5e-6, -1e-6)))
    columns["i(vddc)"] = list(numpy.where(active, -0.1e-3, -1e-9))
    columns["v(xcore.vctrl)"] = held_vctrl(grid, step)
    return columns


def test_known_answers():
    result = loop_post.figures(synthetic(), VDD, VDD)
    assert result["cold_lock_ns"] == pytest.approx(500, abs=0.1)
    assert result["relock_ns"] == pytest.approx(200, abs=0.1)
    assert result["phase_error_ps"] == pytest.approx(25, abs=0.5)
    assert result["phase_error_mean_ps"] == pytest.approx(25, abs=0.5)
    assert result["fout_mhz"] == pytest.approx(400, rel=0.01)
    assert abs(result["period_worst_ps"]) == pytest.approx(50, abs=1)
    assert result["active_power_mw"] == pytest.approx(0.72, rel=0.01)
    assert result["clkbuf_power_mw"] == pytest.approx(0.18, rel=0.01)
    assert result["sleep_current_ua"] == pytest.approx(1.5, rel=0.01)
    assert result["sleep_stopped_ua"] == pytest.approx(1.0, rel=0.01)
    assert result["vctrl_step_mv"] == pytest.approx(-5.0, abs=0.05)
    assert result["vctrl_droop_mv"] == pytest.approx(2.0, abs=0.05)
    assert result["vctrl_return_mv"] == pytest.approx(3.0, abs=0.05)
    assert result["vctrl_lock_v"] == pytest.approx(0.8, abs=1e-3)
    assert result["vctrl_headroom_v"] == pytest.approx(0.35, abs=1e-3)
    assert result["line_in_min_ns"] == pytest.approx(3.0, abs=0.01)
    assert result["sleep_us"] == pytest.approx(20.8, abs=0.01)


def test_upward_step_keeps_its_sign():
    result = loop_post.figures(synthetic(step=4e-3), VDD, VDD)
    assert result["vctrl_step_mv"] == pytest.approx(4.0, abs=0.05)
    assert result["vctrl_return_mv"] == pytest.approx(-6.0, abs=0.05)


def test_reference_stopped_at_sleep_fails():
    with pytest.raises(m.MeasureError):
        loop_post.figures(synthetic(ref_off=SLEEP + 5e-9), VDD, VDD)


def test_early_feedback_counts_as_error():
    result = loop_post.figures(synthetic(d8_lag=-30e-12), VDD, VDD)
    assert result["phase_error_ps"] == pytest.approx(30, abs=0.5)
    assert result["phase_error_mean_ps"] == pytest.approx(-30, abs=0.5)


def test_period_order_does_not_hide_the_worst():
    forward = loop_post.figures(synthetic(out_periods=(2.5e-9, 2.5e-9, 2.42e-9, 2.58e-9)), VDD, VDD)
    backward = loop_post.figures(synthetic(out_periods=(2.58e-9, 2.42e-9, 2.5e-9, 2.5e-9)), VDD, VDD)
    assert abs(forward["period_worst_ps"]) == pytest.approx(80, abs=1)
    assert abs(backward["period_worst_ps"]) == pytest.approx(80, abs=1)


def test_short_sleep_fails():
    columns = synthetic()
    late = numpy.array(columns["time"]) > 21402e-9
    columns["v(sleep)"] = list(numpy.where(late & (numpy.array(columns["time"]) < WAKE), VDD, 0.0))
    with pytest.raises(m.MeasureError):
        loop_post.figures(columns, VDD, VDD)


def test_no_lock_fails():
    columns = synthetic()
    columns["v(clk_ready)"] = [0.0] * len(columns["time"])
    with pytest.raises(m.MeasureError):
        loop_post.figures(columns, VDD, VDD)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert loop_post.main() == 1


def test_reference_stopped_at_sleep_when_asked():
    result = loop_post.figures(synthetic(ref_off=SLEEP + 5e-9), VDD, VDD, reference_in_sleep=False)
    assert "sleep_current_ua" not in result
    assert result["sleep_stopped_ua"] == pytest.approx(1.0, rel=0.01)


def test_no_relock_keeps_earlier_figures():
    columns = synthetic()
    late = numpy.array(columns["time"]) > RELOCKED - 1e-9
    columns["v(clk_ready)"] = list(numpy.where(late, 0.0, columns["v(clk_ready)"]))
    result = {}
    with pytest.raises(m.MeasureError):
        loop_post.figures(columns, VDD, VDD, result=result)
    assert result["cold_lock_ns"] == pytest.approx(500, abs=0.1)
    assert "relock_ns" not in result
