import math
import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import extract as x

VDD = 1.8
NS = 1e-9


def edges_signal(rises, falls, stop, edge=0.1 * NS, step=0.02 * NS, high=VDD, grid=None):
    """A trapezoid sampled on a grid, crossing VDD/2 at each rise and fall time."""
    events = sorted([(moment, 1) for moment in rises] + [(moment, 0) for moment in falls])
    time, value = [], []
    index = 0
    level = 0.0
    for t in grid or [k * step for k in range(int(stop / step) + 1)]:
        while index < len(events) and events[index][0] + edge / 2 <= t:
            level = high if events[index][1] else 0.0
            index += 1
        v = level
        if index < len(events) and events[index][0] - edge / 2 < t:
            share = (t - events[index][0] + edge / 2) / edge
            target = high if events[index][1] else 0.0
            v = level + (target - level) * share
        time.append(t)
        value.append(v)
    return time, value


def line_waveforms(plan, t0_delay, delay, lose=None, fall_delay=None):
    """Source, d0b and d8b for a staircase; delay(vctrl) in s, lose = index of a lost d8b pulse."""
    stop = plan[-1]["stop"]
    count = int((stop - x.FIRST_EDGE) / x.PERIOD) + 1
    source = [x.FIRST_EDGE + k * x.PERIOD for k in range(count)]

    def level_at(moment):
        for level in reversed(plan):
            if moment >= level["start"]:
                return level["vctrl"]
        return plan[0]["vctrl"]

    r0 = [s + t0_delay(level_at(s)) for s in source]
    f0 = [r + x.PERIOD / 2 for r in r0]
    r8 = [r + delay(level_at(s)) for r, s in zip(r0, source)]
    shift = fall_delay or delay
    f8 = [f + shift(level_at(s)) for f, s in zip(f0, source)]
    if lose is not None:
        # a low pulse of d8b vanishes: one fall and the rise after it are gone
        del f8[lose]
        del r8[lose + 1]
    time, ref = edges_signal(source, [s + x.PERIOD / 2 for s in source], stop)
    _, d0 = edges_signal(r0, f0, stop)
    _, d8 = edges_signal(r8, f8, stop)
    # the line's own t8 is the inverse of d8b with a full swing unless a test says otherwise
    return {"time": time, "v(refsrc)": ref, "v(d0b)": d0, "v(d8b)": d8, "v(xline.t8)": [VDD - v for v in d8]}


def known_delay(vctrl):
    return (3.0 + 6.0 / (vctrl - 0.35)) * NS


def known_t0(vctrl):
    return (0.8 + 0.5 / vctrl) * NS


# staircase

def test_staircase_windows_and_stimulus():
    plan = x.plan_staircase([1.8, 1.0], [3, 4])
    assert plan[0]["first"] == 0 and plan[1]["first"] == 3
    assert plan[1]["start"] == pytest.approx(33 * NS)
    assert plan[1]["stop"] == pytest.approx(73 * NS)
    text = x.staircase_stimulus(plan)
    assert text.startswith("vctl vctrl 0 pwl(0 1.8 3.3e-08 1.8 3.31e-08 1 7.3e-08 1)")
    assert ".csparam tstop=7.3e-08" in text


def test_staircase_needs_three_periods_each():
    with pytest.raises(x.ExtractError):
        x.plan_staircase([1.8, 1.0], [3, 2])
    with pytest.raises(x.ExtractError):
        x.plan_staircase([1.8], [3, 3])


# line delay

def test_line_delays_known_answer():
    levels = [1.8, 1.2, 0.9]
    plan = x.plan_staircase(levels, [3, 3, 3])
    columns = line_waveforms(plan, known_t0, known_delay, fall_delay=lambda v: known_delay(v) + 0.7 * NS)
    points, failure = x.measure_line(columns, plan, VDD)
    assert failure is None
    assert [point[0] for point in points] == levels
    for vctrl, t0, delay in points:
        # rising edges only: the falls run 0.7 ns later and must not leak in
        assert delay == pytest.approx(known_delay(vctrl), abs=2e-12)
        assert t0 == pytest.approx(known_t0(vctrl), abs=2e-12)


def test_line_delay_longer_than_a_period():
    plan = x.plan_staircase([0.8], [3])
    columns = line_waveforms(plan, known_t0, lambda v: 13.5 * NS)
    points, failure = x.measure_line(columns, plan, VDD)
    assert failure is None
    assert points[0][2] == pytest.approx(13.5 * NS, abs=2e-12)


def test_line_lost_pulse_ends_the_table_as_dead():
    plan = x.plan_staircase([1.8, 1.2, 0.9], [3, 3, 3])
    columns = line_waveforms(plan, known_t0, known_delay, lose=3)
    points, failure = x.measure_line(columns, plan, VDD)
    assert [point[0] for point in points] == [1.8]
    assert failure[0] == 1.2 and failure[1] is True


def test_line_delay_outrunning_its_level_is_not_dead():
    plan = x.plan_staircase([0.85, 0.8], [3, 3])
    columns = line_waveforms(plan, lambda v: 1.4 * NS, lambda v: 14 * NS if v > 0.82 else 16.8 * NS)
    points, failure = x.measure_line(columns, plan, VDD)
    assert [point[0] for point in points] == [0.85]
    assert failure[0] == 0.8 and failure[1] is False


def test_line_without_edges_is_dead():
    plan = x.plan_staircase([1.8, 1.2], [3, 3])
    columns = line_waveforms(plan, known_t0, known_delay)
    columns["v(d8b)"] = [0.0] * len(columns["time"])
    points, failure = x.measure_line(columns, plan, VDD)
    assert points == [] and failure[1] is True


def test_line_t8_short_of_a_full_swing_is_dead():
    plan = x.plan_staircase([1.8, 1.2, 0.9], [3, 3, 3])
    columns = line_waveforms(plan, known_t0, known_delay)
    # t8 stops at 0.3 V from the third level on, while the detector's copy still switches
    stop = plan[1]["stop"]
    columns["v(xline.t8)"] = [max(v, 0.3) if t > stop else v
                              for t, v in zip(columns["time"], columns["v(xline.t8)"])]
    points, failure = x.measure_line(columns, plan, VDD)
    assert [point[0] for point in points] == [1.8, 1.2]
    assert failure[0] == 0.9 and failure[1] is True and "full swing" in failure[2]


def test_line_without_t8_samples_fails():
    plan = x.plan_staircase([1.8], [3])
    columns = line_waveforms(plan, known_t0, known_delay)
    columns["time"] = [t for t in columns["time"] if t < 5 * NS]
    with pytest.raises(x.ExtractError):
        x.full_swing(columns["time"], columns["v(xline.t8)"], plan[0]["stop"], VDD)


def test_refine_level_halves_the_last_step():
    points = [(0.81, 1, 15), (0.835, 1, 13.5), (0.9, 1, 10)]
    assert x.refine_levels(points, 0.785) == [0.7975]
    assert x.refine_levels(points, 0.80) == []
    assert x.refine_levels(points, None) == []
    assert x.refine_levels([], 0.7) == []


def test_merge_keeps_points_above_the_highest_dead_level_in_either_order():
    coarse = ([(1.8, 1, 3), (1.0, 1, 6), (0.9, 1, 8)], None)
    fine = ([(0.88, 1, 9), (0.85, 1, 11)], (0.83, True, "no edge at 0.83 V"))
    late = ([(0.95, 1, 7), (0.82, 1, 14)], (0.86, True, "edges lost at 0.86 V"))
    for runs in ([coarse, fine, late], [late, fine, coarse]):
        points, dead, reasons = x.merge_line(runs)
        assert dead == 0.86
        assert [point[0] for point in points] == [0.88, 0.9, 0.95, 1.0, 1.8]
        assert "0.83" in reasons and "0.86" in reasons


def test_fit_recovers_a_hyperbola():
    a, b, v0 = 2e-9, 1.2e-9, 0.72
    points = [(v, a + b / (v - v0)) for v in (1.2, 1.0, 0.9)]
    fit = x.fit_hyperbola(points)
    assert fit[0] == pytest.approx(a, rel=1e-6)
    assert fit[1] == pytest.approx(b, rel=1e-6)
    assert fit[2] == pytest.approx(v0, abs=1e-6)
    assert x.fit_hyperbola([(1.2, 5e-9), (1.0, 4e-9), (0.9, 6e-9)]) is None


def test_fine_levels_fall_with_sensible_periods():
    a, b, v0 = 1.9e-9, 1.2e-9, 0.72
    coarse = [(v, 1e-9, a + b / (v - v0)) for v in (1.8, 1.2, 1.0, 0.9)]
    levels, periods = x.fine_levels(coarse)
    assert levels == sorted(levels, reverse=True)
    assert len(levels) == len(x.FINE_DELAYS_NS) + x.DEEP_LEVELS
    locked = [v for v in levels if a + b / (v - v0) == pytest.approx(10e-9, rel=0.02)]
    assert len(locked) == 1
    assert all(3 <= count <= x.MAX_PERIODS for count in periods)
    assert levels[-1] == pytest.approx(levels[-2] - x.DEEP_STEP, abs=1e-4)


def test_fill_levels_split_the_widest_steps_above_the_dead_level():
    points = [(0.80, 2e-9, 15e-9), (0.85, 2e-9, 11e-9), (0.90, 1.5e-9, 9e-9), (1.8, 1e-9, 4e-9)]
    levels, periods = x.fill_levels(points, None, 2)
    assert levels == [1.35, 0.825]
    assert periods[1] == 4
    levels, _ = x.fill_levels(points, 0.84, 2)
    assert levels == [1.35, 0.875]


def test_lock_point_and_interpolation():
    table = [(1.0, 6e-9), (0.8, 12e-9), (0.9, 9e-9)]
    assert x.lock_point(table) == pytest.approx(0.8 + 0.1 * 2 / 3)
    assert x.interpolate([(0.0, 0.0), (1.0, 10.0)], 0.25) == pytest.approx(2.5)
    with pytest.raises(x.ExtractError):
        x.lock_point([(1.0, 6e-9), (0.9, 8e-9)])
    with pytest.raises(x.ExtractError):
        x.interpolate([(0.0, 0.0), (1.0, 10.0)], 1.5)


# pump and leakage

def sweep(values, top=VDD):
    count = len(values)
    scale = [top * index / (count - 1) for index in range(count)]
    return {"v-sweep": scale, "v(vctrl)": list(scale), "i(vhold)": values}


# pre-stage under the line's floor

def test_t0_levels_step_down_to_zero():
    levels = x.t0_levels(0.81)
    assert levels[0] == pytest.approx(0.81 - x.T0_STEP / 2)
    assert levels[-1] == 0.0
    assert all(b < a for a, b in zip(levels, levels[1:]))
    assert all(abs((a - b) - x.T0_STEP) < 1e-9 for a, b in zip(levels, levels[1:-1]))


def test_t0_delays_known_answer_down_to_zero():
    levels = [0.6, 0.3, 0.0]
    plan = x.plan_staircase(levels, [3, 3, 3])
    delay = lambda v: (1.2 + 2.0 * (0.8 - v)) * NS
    columns = line_waveforms(plan, delay, lambda v: 12 * NS)
    points, dead = x.measure_t0(columns, plan, VDD)
    assert dead is None
    assert [point[0] for point in points] == levels
    for vctrl, value in points:
        assert value == pytest.approx(delay(vctrl), abs=2e-12)


def test_t0_that_stops_ends_the_table():
    levels = [0.6, 0.3, 0.0]
    plan = x.plan_staircase(levels, [3, 3, 3])
    columns = line_waveforms(plan, lambda v: 1.5 * NS, lambda v: 12 * NS)
    stop = plan[1]["start"]
    columns["v(d0b)"] = [value if moment < stop else 0.0 for moment, value in zip(columns["time"], columns["v(d0b)"])]
    points, dead = x.measure_t0(columns, plan, VDD)
    assert [point[0] for point in points] == [0.6]
    assert dead == 0.3


# up floor

def floor_trace(early, floor, delay, stop=x.UP_FLOOR_STOP, rise=5e-9):
    time = [index * 0.5e-9 for index in range(int(stop / 0.5e-9) + 1)]
    start = x.UP_FLOOR_STEP_AT
    current = []
    for t in time:
        value = 0.0 if t < start else early
        opened = t - start - delay
        if floor and opened > -rise / 2:
            value += floor * min(1.0, (opened + rise / 2) / rise)
        current.append(value)
    return {"time": time, "v(vctrl)": [x.UP_FLOOR_V] * len(time), "i(vhold)": current}


def test_up_floor_known_answer():
    floor, delay, early = x.up_floor(floor_trace(1e-9, 0.3e-6, 40e-9))
    assert floor == pytest.approx(0.3e-6, rel=0.01)
    assert delay == pytest.approx(40e-9, abs=0.5e-9)
    assert early == pytest.approx(1e-9, rel=0.01)
    floor, delay, _ = x.up_floor(floor_trace(1e-9, 0.6e-6, 80e-9))
    assert floor == pytest.approx(0.6e-6, rel=0.01)
    assert delay == pytest.approx(80e-9, abs=0.5e-9)


def test_no_up_floor_reads_zero():
    assert x.up_floor(floor_trace(1e-9, 0.0, 0.0))[:2] == (0.0, 0.0)
    assert x.up_floor(floor_trace(1e-9, 0.01e-6, 40e-9))[:2] == (0.0, 0.0)


def test_up_floor_still_opening_or_cut_short_fails():
    with pytest.raises(x.ExtractError):
        x.up_floor(floor_trace(1e-9, 0.3e-6, 440e-9, rise=100e-9))
    with pytest.raises(x.ExtractError):
        x.up_floor(floor_trace(1e-9, 0.3e-6, 40e-9, stop=100e-9))


def test_tracking_up_takes_out_a_floor_that_the_sweep_holds_open():
    up = [(0.1 * k, 1e-9 + 0.3e-6 + 10e-6 * max(0.0, 0.1 * k - 0.4)) for k in range(19)]
    table, removed = x.tracking_up(up, 0.3e-6, 1e-9)
    assert removed
    assert x.interpolate(table, 0.3) == pytest.approx(1e-9, abs=1e-12)
    assert x.interpolate(table, 1.0) == pytest.approx(1e-9 + 6e-6, rel=1e-6)
    bare = [(v, value - 0.3e-6) for v, value in up]
    table, removed = x.tracking_up(bare, 0.3e-6, 1e-9)
    assert not removed and table == bare
    assert x.tracking_up(up, 0.0, 1e-9) == (up, False)


def test_floor_note_says_when_there_is_none():
    assert x.floor_note(0.0, 0.0, 1e-9, False).startswith("no up floor")
    assert "0.3 uA" in x.floor_note(0.3e-6, 40e-9, 1e-9, True)
    assert "less the floor" in x.floor_note(0.3e-6, 40e-9, 1e-9, True)


def test_sweep_sign_and_range():
    up = x.sweep_table(sweep([0.0, 10e-6, 20e-6]), 1, VDD)
    down = x.sweep_table(sweep([0.0, -10e-6, -25e-6]), -1, VDD)
    assert up[2] == (VDD, 20e-6)
    assert down[2] == (VDD, 25e-6)
    with pytest.raises(x.ExtractError):
        x.sweep_table(sweep([0.0, 1e-6, 2e-6], top=1.5), 1, VDD)
    broken = sweep([0.0, 1e-6, 2e-6])
    del broken["v-sweep"]
    with pytest.raises(x.ExtractError):
        x.sweep_table(broken, 1, VDD)


def leak_trace(current):
    time = [index * 2e-9 for index in range(101)]
    return {"time": time, "v(vctrl)": [0.9] * len(time), "i(vhold)": [current(t) for t in time]}


def test_leak_settled_moving_and_ringing():
    vctrl, value = x.leak_current(leak_trace(lambda t: 17e-12))
    assert vctrl == pytest.approx(0.9) and value == pytest.approx(17e-12)
    vctrl, value = x.leak_current(leak_trace(lambda t: -3e-15))
    assert value == pytest.approx(-3e-15)
    with pytest.raises(x.ExtractError):
        x.leak_current(leak_trace(lambda t: 30e-12 * math.exp(-t / 60e-9) + 1e-12))
    with pytest.raises(x.ExtractError):
        x.leak_current(leak_trace(lambda t: 1.8e-9 * (1 if round(t / 2e-9) % 2 else -1)))


# detector

def pulse_columns(up_rise, dn_rise, width_up, width_dn, count=3):
    stop = x.DETECTOR_SETTLE + count * x.PERIOD + 2 * NS
    starts = [x.DETECTOR_SETTLE + 1 * NS + k * x.PERIOD for k in range(count)]
    time, up = edges_signal([s + up_rise for s in starts], [s + up_rise + width_up for s in starts], stop)
    _, dn = edges_signal([s + dn_rise for s in starts], [s + dn_rise + width_dn for s in starts], stop)
    return {"time": time, "v(up)": up, "v(dn)": dn}


def test_reset_pulse_is_the_overlap_in_both_orders():
    early_up = x.reset_pulses(pulse_columns(0.0, 30e-12, 180e-12, 160e-12), VDD, x.DETECTOR_SETTLE)
    early_dn = x.reset_pulses(pulse_columns(30e-12, 0.0, 160e-12, 180e-12), VDD, x.DETECTOR_SETTLE)
    assert len(early_up) == 3
    for widths in (early_up, early_dn):
        assert widths[0] == pytest.approx(150e-12, abs=1e-12)


def test_reset_pulse_without_overlap_fails():
    with pytest.raises(x.ExtractError):
        x.reset_pulses(pulse_columns(0.0, 400e-12, 150e-12, 150e-12), VDD, x.DETECTOR_SETTLE)
    flat = pulse_columns(0.0, 0.0, 150e-12, 150e-12)
    flat["v(dn)"] = [0.0] * len(flat["time"])
    with pytest.raises(x.ExtractError):
        x.reset_pulses(flat, VDD, x.DETECTOR_SETTLE)


# lock window

def window_log(lead_edge, lag_edge, runs=x.WINDOW_RUNS, span=x.WINDOW_SPAN_PS):
    lines = ["Note: noise", " Reference value :  1.0e-08"]
    brackets = [[0.0, span], [0.0, span]]
    for run in range(runs):
        lead, lag = [(low + high) / 2 for low, high in brackets]
        wide_lead = VDD if lead > lead_edge else 7.9e-08
        wide_lag = VDD + 2e-6 if lag > lag_edge else -4.2e-08
        lines.append(f"window run {run} lead {lead:g} lag {lag:g} wide {wide_lead:g} {wide_lag:g}")
        brackets[0][1 if lead > lead_edge else 0] = lead
        brackets[1][1 if lag > lag_edge else 0] = lag
    return "\n".join(lines) + "\n"


def test_window_known_edges_in_both_orders():
    for lead_edge, lag_edge in ((141.0, 183.0), (183.0, 141.0)):
        lead, lag = x.replay_window(x.window_runs(window_log(lead_edge, lag_edge)), VDD)
        step = x.WINDOW_SPAN_PS / 2 ** x.WINDOW_RUNS
        assert abs(lead - lead_edge) <= step / 2
        assert abs(lag - lag_edge) <= step / 2


def test_window_outside_the_span_fails():
    with pytest.raises(x.ExtractError):
        x.replay_window(x.window_runs(window_log(450.0, 150.0)), VDD)


def test_window_garbled_or_short_log_fails():
    log = window_log(141.0, 183.0)
    with pytest.raises(x.ExtractError):
        x.replay_window(x.window_runs(log.replace("window run 3 ", "window run 4 ")), VDD)
    with pytest.raises(x.ExtractError):
        x.replay_window(x.window_runs("\n".join(log.splitlines()[:-1])), VDD)
    with pytest.raises(x.ExtractError):
        x.replay_window(x.window_runs(log.replace("lag 100 ", "lag 90 ")), VDD)
    with pytest.raises(x.ExtractError):
        x.replay_window(x.window_runs(log.replace(f"wide {VDD:g}", "wide 0.9", 1)), VDD)
    with pytest.raises(x.ExtractError):
        x.window_runs(log.replace("lead 200", "lead 2O0"))


# vctrl on the filter

def step_columns(capacitance=3e-12, sleep_step=-26e-3, wake_step=26e-3):
    """vctrl with a running ripple, the bench's charge pulses and the sleep and wake steps."""
    w = x.STEP_WINDOWS
    restart = 190 * NS
    time = [index * 0.05 * NS for index in range(int(216 / 0.05) + 1)]
    vctrl = []
    for t in time:
        v = 0.87
        if t > 25 * NS:
            v += x.STEP_CHARGE / capacitance * min(1.0, (t - 25 * NS) / x.PERIOD)
        if t > w["sleep"]:
            v += sleep_step
        if t > 150 * NS:
            v += x.STEP_CHARGE / (0.95 * capacitance) * (min(1.0, (t - 150 * NS) / x.PERIOD)
                                                         - min(1.0, max(0.0, (t - 170 * NS) / x.PERIOD)))
        if t > restart:
            v += wake_step * min(1.0, (t - restart) / (10 * NS))
        running = t < w["sleep"] or t > restart
        vctrl.append(v + (1e-3 * math.sin(2 * math.pi * t / x.PERIOD) if running else 0.0))
    rises = [restart + k * x.PERIOD for k in range(3)]
    _, line_in = edges_signal(rises, [r + 5 * NS for r in rises], 216 * NS, grid=time)
    return {"time": time, "v(vctrl)": vctrl, "v(line_in)": line_in}


def test_step_known_answer():
    result = x.measure_step(step_columns(), VDD)
    assert result["c_vctrl"] == pytest.approx(3e-12, rel=1e-3)
    assert result["c_vctrl_sleep"] == pytest.approx(2.85e-12, rel=1e-3)
    assert result["step_sleep"] == pytest.approx(-26e-3, abs=1e-5)
    assert result["step_wake"] == pytest.approx(26e-3, abs=1e-5)
    assert result["step_wake_5ns"] == pytest.approx(13e-3, abs=2e-4)


def test_step_signs_follow_the_trace():
    result = x.measure_step(step_columns(sleep_step=+5e-3, wake_step=-4e-3), VDD)
    assert result["step_sleep"] == pytest.approx(5e-3, abs=1e-5)
    assert result["step_wake"] == pytest.approx(-4e-3, abs=1e-5)


def test_step_without_charge_fails():
    columns = step_columns()
    columns["v(vctrl)"] = [0.87] * len(columns["time"])
    with pytest.raises(x.ExtractError):
        x.measure_step(columns, VDD)


# parameter file

def good_params():
    scalars = {name: 1.0 for name in x.REQUIRED_SCALARS}
    scalars.update({"vdd_v": 1.8, "period_ns": 10.0, "vctrl_floor_v": 0.8, "offset_ps": -4.5})
    grid = [0.8 + 0.1 * index for index in range(11)]
    tables = {name: [(v, 2.0 * v) for v in grid] for name in x.REQUIRED_TABLES}
    return scalars, tables


def test_params_text_known_answer():
    scalars, tables = good_params()
    text = x.format_params("tt", scalars, tables, ["one note"])
    lines = text.splitlines()
    assert lines[0] == "# generated by model/extract.py at corner tt"
    assert lines[1] == "# one note"
    assert "s offset_ps -4.5" in lines
    assert "t up_ua 0.8 1.6" in lines
    assert lines.index("t up_ua 0.8 1.6") < lines.index("t up_ua 0.9 1.8")


def test_params_missing_or_garbled_items_fail():
    scalars, tables = good_params()
    del scalars["c_vctrl_pf"]
    with pytest.raises(x.ExtractError):
        x.format_params("tt", scalars, tables)
    scalars, tables = good_params()
    del tables["leak_pa"]
    with pytest.raises(x.ExtractError):
        x.format_params("tt", scalars, tables)
    scalars, tables = good_params()
    scalars["window_lag_ps"] = float("nan")
    with pytest.raises(x.ExtractError):
        x.format_params("tt", scalars, tables)
    scalars, tables = good_params()
    tables["up_ua"][3] = (tables["up_ua"][3][0], float("inf"))
    with pytest.raises(x.ExtractError):
        x.format_params("tt", scalars, tables)


def test_params_tables_sorted_long_enough_and_covering():
    scalars, tables = good_params()
    tables["dn_ua"][2], tables["dn_ua"][3] = tables["dn_ua"][3], tables["dn_ua"][2]
    with pytest.raises(x.ExtractError):
        x.format_params("tt", scalars, tables)
    scalars, tables = good_params()
    tables["preset_ua"] = tables["preset_ua"][:7]
    with pytest.raises(x.ExtractError):
        x.format_params("tt", scalars, tables)
    scalars, tables = good_params()
    tables["leak_pa"] = tables["leak_pa"][:-1]
    with pytest.raises(x.ExtractError):
        x.format_params("tt", scalars, tables)
    scalars, tables = good_params()
    tables["line_delay_ns"] = [(0.7, 30.0)] + tables["line_delay_ns"]
    with pytest.raises(x.ExtractError):
        x.format_params("tt", scalars, tables)


# running ngspice

def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def runner_in(tmp_path, body):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    work = tmp_path / "run"
    work.mkdir(exist_ok=True)
    return x.Runner(str(header), str(netlist), str(work), ngspice=fake_ngspice(tmp_path, body))


def test_runner_substitutes_paths_and_needs_its_outputs(tmp_path):
    runner = runner_in(tmp_path, 'echo "ok"; touch pump_up.dat\n')
    log = runner.run("pump", ".csparam x=1\n", ["pump_up.dat"])
    assert "ok" in log
    deck = (tmp_path / "run" / "pump.sp").read_text()
    assert str(tmp_path / "header.spice") in deck and "@HEADER@" not in deck
    assert str(tmp_path / "run" / "pump.inc") in deck
    with pytest.raises(x.ExtractError):
        runner.run("pump", "", ["pump_up.dat", "pump_dn.dat"])


def test_runner_fails_on_exit_status_or_error_line(tmp_path):
    with pytest.raises(x.ExtractError):
        runner_in(tmp_path, "exit 1\n").run("pump", "", [])
    with pytest.raises(x.ExtractError):
        runner_in(tmp_path, 'echo "Error: measure  a  when(WHEN) : out of interval"\n').run("pump", "", [])
    with pytest.raises(x.ExtractError):
        runner_in(tmp_path, 'echo "doAnalyses: TRAN:  Timestep too small"\n').run("pump", "", [])


def test_runner_rejects_a_garbled_data_file(tmp_path):
    runner = runner_in(tmp_path, "")
    (tmp_path / "run" / "line.dat").write_text(" time v(d0b)\n 0 0\n 1e-9 x\n 2e-9 1\n")
    with pytest.raises(x.ExtractError):
        runner.data("line.dat", ["v(d0b)"])
    with pytest.raises(x.ExtractError):
        runner.data("missing.dat", ["v(d0b)"])


def test_environment_must_be_complete(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP", "SIGNOFF_PROCESS"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(x.ExtractError):
        x.environment()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    with pytest.raises(x.ExtractError):
        x.environment()
