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


def synthetic(gap=GAP, ready=((READY, True),), repor=None, d8_lag=20e-12, dead_after=None, preset=(),
              dead_until=STOP):
    gaps = [gap]
    feedback_gaps = gaps + ([(dead_after, dead_until)] if dead_after else [])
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
    result = gap_post.gap_figures(synthetic(), VDD)
    assert result["cold_lock_ns"] == pytest.approx(477, abs=0.1)
    assert result["missing_edges"] == 4
    assert result["ready_fell"] == 0
    assert result["early_rises"] == 0
    assert result["ready_at_end"] == 1
    assert result["vctrl_least_v"] == pytest.approx(0.7, abs=1e-3)
    assert result["phase_error_end_ps"] == pytest.approx(20, abs=0.5)


def test_short_gap_counts_as_a_relock_in_no_time():
    result = gap_post.gap_figures(synthetic(), VDD)
    assert result["relocked"] == 1
    assert result["relock_ns"] == 0


def test_long_gap_then_power_on_reset():
    ready = [(READY, True), (1110e-9, False), (1700e-9, True)]
    preset = [(1330e-9, True), (1370e-9, False)]
    result = gap_post.gap_figures(synthetic(ready=ready, repor=1250e-9, preset=preset), VDD)
    assert result["ready_fell"] == 1
    assert result["ready_fall_ns"] == pytest.approx(60, abs=0.1)
    assert result["repor_preset"] == 1
    assert result["repor_lock_ns"] == pytest.approx(400, abs=0.1)
    assert result["relocked"] == 1
    assert "relock_ns" not in result
    assert result["early_rises"] == 0


def test_rise_on_a_dead_line_is_false():
    ready = [(READY, True), (1107.5e-9, False), (1500e-9, True)]
    result = gap_post.gap_figures(synthetic(ready=ready, dead_after=1047.5e-9), VDD)
    assert result["early_rises"] == 1
    assert result["line_alive_at_end"] == 0


def test_rise_far_from_lock_is_false_either_sign():
    ready = [(READY, True), (1107.5e-9, False), (1500e-9, True)]
    early = gap_post.gap_figures(synthetic(ready=ready, d8_lag=-2e-9), VDD)
    late = gap_post.gap_figures(synthetic(ready=ready, d8_lag=2e-9), VDD)
    assert early["early_rises"] == 1
    assert late["early_rises"] == 1


def test_no_gap_fails():
    with pytest.raises(m.MeasureError):
        gap_post.gap_figures(synthetic(gap=(STOP + 1e-9, STOP + 2e-9)), VDD)


def test_relock_by_itself_times_the_last_rise_from_the_return():
    ready = [(READY, True), (1110e-9, False), (1400e-9, True)]
    result = gap_post.gap_figures(synthetic(ready=ready), VDD)
    assert result["relocked"] == 1
    assert result["relock_ns"] == pytest.approx(1400 - 1050, abs=0.2)
    assert result["early_rises"] == 0


def test_early_rise_then_fall_then_relock():
    ready = [(READY, True), (1110e-9, False), (1200e-9, True), (1300e-9, False), (1600e-9, True)]
    result = gap_post.gap_figures(synthetic(ready=ready, d8_lag=20e-12, dead_after=None), VDD)
    assert result["relocked"] == 1
    assert result["relock_ns"] == pytest.approx(1600 - 1050, abs=0.2)

    # the same rises on a line that is still dead at the first one count it as early
    result = gap_post.gap_figures(synthetic(ready=ready, dead_after=1047.5e-9, dead_until=1500e-9), VDD)
    assert result["early_rises"] == 1
    assert result["relocked"] == 1


def test_no_relock_when_clk_ready_stays_low():
    ready = [(READY, True), (1110e-9, False)]
    result = gap_post.gap_figures(synthetic(ready=ready, dead_after=1047.5e-9), VDD)
    assert result["relocked"] == 0
    assert "relock_ns" not in result
    assert result["ready_at_end"] == 0


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert gap_post.main([]) == 1
    assert gap_post.main(["wake"]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "gap.dat").write_text("time v(ref)\n0 0\n1e-9 x\n2e-9 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert gap_post.main(["gap"]) == 1


# Wake from a held vctrl (loop.dat)

SLEEP, WAKE = 1000e-9, 21502e-9
WAKE_STOP = 24000e-9


def wake_synthetic(ready, alive_from=WAKE + 50e-9, d8_lag=20e-12):
    dead = [(SLEEP, alive_from)]
    signals = {
        "v(ref)": clock(0.05e-9, [10e-9], WAKE_STOP),
        "v(por_n)": levels([(POR, True)]),
        "v(sleep)": levels([(SLEEP, True), (WAKE, False)]),
        "v(clk_ready)": levels(list(ready)),
        "v(xcore.d0b)": clock(1e-9, [10e-9], WAKE_STOP, gaps=dead),
        "v(xcore.d8b)": clock(1e-9 + d8_lag, [10e-9], WAKE_STOP, gaps=dead),
    }
    grid = sorted({moment for points in signals.values() for moment, _ in points}
                  | set(numpy.arange(0.0, WAKE_STOP, 5e-9)))
    columns = {"time": grid}
    for name, points in signals.items():
        times, values = zip(*points)
        columns[name] = list(numpy.interp(grid, times, values))
    columns["v(xcore.vctrl)"] = [0.3 if SLEEP < moment < WAKE + 30e-9 else 0.85 for moment in grid]
    return columns


def test_wake_known_answer():
    ready = [(READY, True), (SLEEP, False), (WAKE + 2000e-9, True)]
    result = gap_post.wake_figures(wake_synthetic(ready), VDD)
    assert result["cold_lock_ns"] == pytest.approx(477, abs=0.1)
    assert result["vctrl_wake_v"] == pytest.approx(0.3, abs=1e-3)
    assert result["relocked"] == 1
    assert result["relock_ns"] == pytest.approx(2000, abs=0.2)
    assert result["early_rises"] == 0
    assert result["line_alive_at_end"] == 1


def test_wake_rise_on_a_dead_line_is_early_and_a_later_fall_leaves_no_relock():
    ready = [(READY, True), (SLEEP, False), (WAKE + 130e-9, True), (WAKE + 800e-9, False)]
    result = gap_post.wake_figures(wake_synthetic(ready, alive_from=WAKE + 500e-9), VDD)
    assert result["early_rises"] == 1
    assert result["relocked"] == 0
    assert "relock_ns" not in result


def test_wake_far_from_lock_either_sign_is_not_a_relock():
    ready = [(READY, True), (SLEEP, False), (WAKE + 2000e-9, True)]
    for lag in (-2e-9, 2e-9):
        result = gap_post.wake_figures(wake_synthetic(ready, d8_lag=lag), VDD)
        assert result["relocked"] == 0
        assert result["early_rises"] == 1


def test_wake_needs_a_sleep():
    ready = [(READY, True)]
    columns = wake_synthetic(ready)
    columns["v(sleep)"] = [0.0] * len(columns["time"])
    with pytest.raises(m.MeasureError):
        gap_post.wake_figures(columns, VDD)


# Whole post-processing on short written records, as the long runs leave them

def write_record(path, columns, extra=()):
    names = ["time"] + [name for name in columns if name != "time"] + [name for name, _ in extra]
    rows = [names]
    for index, moment in enumerate(columns["time"]):
        rows.append([f"{moment:.9e}"] + [f"{columns[name][index]:.6g}" for name in names[1:len(columns)]] +
                    [f"{value:.6g}" for _, value in extra])
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def figures_of(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines() if " = " in line)}


def test_gap_record_file_prints_relock_from_the_return(tmp_path, monkeypatch, capsys):
    ready = [(READY, True), (1090e-9, False), (1300e-9, True)]
    write_record(tmp_path / "gap.dat", synthetic(ready=ready, dead_after=1047.5e-9, dead_until=1250e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert gap_post.main(["gap"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["relocked"] == 1
    # the return is the first reference rise after the gap, at 1050 ns
    assert figures["relock_ns"] == pytest.approx(250, abs=0.2)
    assert figures["early_rises"] == 0


def test_wake_record_file_prints_an_early_rise(tmp_path, monkeypatch, capsys):
    ready = [(READY, True), (SLEEP, False), (WAKE + 130e-9, True), (WAKE + 800e-9, False),
             (WAKE + 1500e-9, True)]
    write_record(tmp_path / "loop.dat", wake_synthetic(ready, alive_from=WAKE + 500e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert gap_post.main(["wake"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["early_rises"] == 1
    assert figures["relocked"] == 1
    assert figures["relock_ns"] == pytest.approx(1500, abs=0.2)


def test_wake_record_without_clk_ready_fails(tmp_path, monkeypatch):
    columns = wake_synthetic([(READY, True), (SLEEP, False)])
    del columns["v(clk_ready)"]
    write_record(tmp_path / "loop.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert gap_post.main(["wake"]) == 1
