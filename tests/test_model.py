import csv
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import run_model

PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")
LOCK_FIGURES = ["cold_lock_ns", "lock_vctrl_v", "phase_error_ps", "loop_gain"]


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "records.vvp"
    sources = [os.path.join(ROOT, source) for source in run_model.SOURCES]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", os.path.join(ROOT, "tb"), "-o", str(path)] + sources,
                   check=True)
    return path


@pytest.fixture(scope="module")
def unit_design(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "unit.vvp"
    sources = [os.path.join(ROOT, "model", "lipclk_model.sv"),
               os.path.join(ROOT, "tests", "cases", "model_unit_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path)] + sources, check=True)
    return path


def unit_figures(unit_design, params):
    result = subprocess.run(["vvp", "-n", str(unit_design), f"+params={params}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return run_model.parse_figures(result.stdout, [])


def simulate(design, params, folder, *plusargs):
    command = ["vvp", "-n", str(design), f"+params={params}", "+tcq=0.33", f"+out={folder}"]
    return subprocess.run(command + list(plusargs), capture_output=True, text=True)


def variant(tmp_path, edit):
    """The hand-written parameters with each line passed through edit (None drops it)."""
    lines = []
    with open(PARAMS) as source:
        for line in source:
            line = edit(line.rstrip("\n"))
            if line is not None:
                lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def scalar(name, value):
    return lambda line: f"s {name} {value}" if line.startswith(f"s {name} ") else line


def cold_lock(design, params, folder):
    result = simulate(design, params, folder, "+cycles=0", "+curve=0")
    assert result.returncode == 0, result.stdout + result.stderr
    return run_model.parse_figures(result.stdout, LOCK_FIGURES)


# Parameter reader

def test_missing_scalar_stops(design, tmp_path):
    params = variant(tmp_path, lambda line: None if line.startswith("s c_vctrl_pf ") else line)
    result = simulate(design, params, tmp_path, "+cycles=0", "+curve=0")
    assert result.returncode != 0
    assert "no scalar c_vctrl_pf" in result.stdout + result.stderr


def test_unsorted_table_stops(design, tmp_path):
    def swap(line):
        if line == "t line_delay_ns 0.850 11.215":
            return "t line_delay_ns 0.8713 10.000"
        if line == "t line_delay_ns 0.8713 10.000":
            return "t line_delay_ns 0.850 11.215"
        return line

    result = simulate(design, variant(tmp_path, swap), tmp_path, "+cycles=0", "+curve=0")
    assert result.returncode != 0
    assert "line_delay_ns is not in increasing vctrl" in result.stdout + result.stderr


def test_short_table_stops(design, tmp_path):
    params = variant(tmp_path, lambda line: None if line.startswith("t leak_pa 1.") else line)
    result = simulate(design, params, tmp_path, "+cycles=0", "+curve=0")
    assert result.returncode != 0
    assert "points of leak_pa" in result.stdout + result.stderr


def test_garbled_line_stops(design, tmp_path):
    result = simulate(design, variant(tmp_path, scalar("vdd_v", "1.8x")), tmp_path, "+cycles=0", "+curve=0")
    assert result.returncode != 0
    assert "garbled" in result.stdout + result.stderr


def test_missing_file_stops(design, tmp_path):
    result = simulate(design, tmp_path / "none.txt", tmp_path, "+cycles=0", "+curve=0")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


# Equations

def test_known_answers(unit_design):
    figures = unit_figures(unit_design, PARAMS)

    # 310 uA of preset into 2.7 pF for 5 ns
    assert figures["preset_5ns_v"] == pytest.approx(0.310 * 5 / 2.7, abs=1e-5)
    assert figures["step_wake_mv"] == pytest.approx(21.9, abs=1e-3)
    assert figures["step_sleep_mv"] == pytest.approx(-26.5, abs=1e-3)

    # table values at 0.8713 V; t5 falls 5/8 of the line after t0 rises
    assert figures["t0_delay_ns"] == pytest.approx(0.730, abs=1e-3)
    assert figures["line_delay_ns"] == pytest.approx(10.0, abs=1e-3)
    assert figures["tap5_ns"] == pytest.approx(6.25, abs=1e-3)

    # Armed at 1.0 V: dn comes 0.559 + 6.429 ns after the reference edge, up 10 ns later plus
    # the t0 delay at 0.9465 V, where about 48 uA of dn for 3.01 ns has taken vctrl (0.613 ns).
    assert figures["wide_disarmed"] == 1
    assert figures["first_dn_lead_ns"] == pytest.approx(10 + 0.613 - 0.559 - 6.429, abs=0.02)
    assert figures["t0_edges_under_floor"] == 0


def test_pre_stage_stops_with_the_line_without_its_own_floor(unit_design):
    figures = unit_figures(unit_design, PARAMS)
    assert figures["t0_edges_dead_line"] == 0
    assert figures["up_held"] == 0


def pre_stage_floor(line):
    # t0 moves down to 0 V with the delay of the table's lowest point
    if line.startswith("s vctrl_floor_v "):
        return line + "\ns t0_floor_v 0"
    if line == "t t0_delay_ns 0.773 1.232":
        return "t t0_delay_ns 0 1.232\n" + line
    return line


def test_pre_stage_floor_keeps_up_set_on_a_dead_line(unit_design, tmp_path):
    figures = unit_figures(unit_design, variant(tmp_path, pre_stage_floor))
    assert figures["t0_edges_dead_line"] == 4
    assert figures["t8_edges_dead_line"] == 0
    assert figures["up_held"] == 1
    # t8b held high by the stopped line still reads wide
    assert figures["t8b_dead_line"] == 1
    assert figures["wide_dead_line"] == 1
    # the up table holds its lowest value, 10.13 uA, under 0.7 V: 20 ns of it on 2.7 pF
    assert figures["up_20ns_mv"] == pytest.approx(10.13 * 20 / 2.7, rel=1e-3)


def test_up_floor_adds_after_its_delay(unit_design, tmp_path):
    def floor(line):
        line = pre_stage_floor(line)
        if line.startswith("s vctrl_floor_v "):
            return line + "\ns up_floor_ua 1.35\ns up_floor_delay_ns 2"
        return line

    figures = unit_figures(unit_design, variant(tmp_path, floor))
    # 1.35 uA more for the last 18 of the 20 ns
    assert figures["up_20ns_mv"] == pytest.approx((10.13 * 20 + 1.35 * 18) / 2.7, rel=1e-3)


@pytest.mark.parametrize("extra, message", [
    ("s up_floor_ua 1", "without up_floor_delay_ns"),
    ("s t0_floor_v 0.9", "out of range"),
    ("s up_floor_ua -1\ns up_floor_delay_ns 2", "out of range"),
    ("s t0_floor_v 0.2\ns t0_floor_v 0.1", "repeats t0_floor_v"),
])
def test_bad_floor_scalars_stop(design, tmp_path, extra, message):
    params = variant(tmp_path, lambda line: line + "\n" + extra if line.startswith("s vctrl_floor_v ") else line)
    result = simulate(design, params, tmp_path, "+cycles=0", "+curve=0", "+gaps=0", "+wakes=0")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_t0_table_must_reach_the_pre_stage_floor(design, tmp_path):
    def floor(line):
        return line + "\ns t0_floor_v 0" if line.startswith("s vctrl_floor_v ") else line

    result = simulate(design, variant(tmp_path, floor), tmp_path, "+cycles=0", "+curve=0", "+gaps=0", "+wakes=0")
    assert result.returncode != 0
    assert "t0_delay_ns does not cover 0.000 V" in result.stdout + result.stderr


def test_sleep_leakage_scale(unit_design, tmp_path):
    # 2700 pA on 2.7 pF is 1 mV a microsecond
    def leak(line):
        words = line.split()
        return f"t leak_pa {words[2]} 2700" if words[:2] == ["t", "leak_pa"] else line

    figures = unit_figures(unit_design, variant(tmp_path, leak))
    assert figures["leak_1us_mv"] == pytest.approx(1.0, abs=1e-4)


# Loop

def test_lock_point_carries_the_pump_offset(design, tmp_path):
    # +20 ps of net up charge locks the feedback 20 ps early, so the line is 9.98 ns:
    # 0.8713 V + 20 ps / 45.08 ns/V (the table's slope from 0.8713 to 0.890 V). The stages
    # see vctrl between comparisons, where it is read, so that is the lock vctrl.
    figures = cold_lock(design, variant(tmp_path, scalar("offset_ps", "20")), tmp_path)
    assert figures["phase_error_ps"] == pytest.approx(-20.0, abs=0.2)
    assert figures["lock_vctrl_v"] == pytest.approx(0.8713 + 0.020 / 45.08, abs=3e-5)


def test_dead_line_never_locks(design, tmp_path):
    # with the floor above the lock point the line stops passing edges on the way down
    params = variant(tmp_path, scalar("vctrl_floor_v", "0.95"))
    result = simulate(design, params, tmp_path, "+cycles=0", "+curve=0")
    assert result.returncode != 0
    assert "no cold lock" in result.stdout + result.stderr


def test_doubled_pump_current_shortens_cold_lock(design, tmp_path):
    def double(line):
        words = line.split()
        if words[:1] == ["t"] and words[1] in ("up_ua", "dn_ua"):
            return f"t {words[1]} {words[2]} {2 * float(words[3])}"
        return line

    base = cold_lock(design, PARAMS, tmp_path)["cold_lock_ns"]
    doubled = cold_lock(design, variant(tmp_path, double), tmp_path)["cold_lock_ns"]
    assert doubled < 0.9 * base
    assert base - doubled > 30.0


def test_record_worst_mean_and_best(design, tmp_path):
    # phases 5, 6, 7, 0, 1, ... put the longest relock (phase 0) between shorter ones
    result = simulate(design, PARAMS, tmp_path, "+cycles=8", "+first_phase=5", "+curve=0")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = run_model.parse_figures(result.stdout, ["relock_worst_ns", "relock_mean_ns",
                                                      "relock_best_ns", "early_rises"])
    with open(tmp_path / "model_record.csv") as table:
        relocks = [float(row["relock_ns"]) for row in csv.DictReader(table)]
    assert len(relocks) == 8

    assert 0 < relocks.index(max(relocks)) < 7
    assert 0 < relocks.index(min(relocks)) < 7
    assert figures["relock_worst_ns"] == pytest.approx(max(relocks), abs=1e-3)
    assert figures["relock_best_ns"] == pytest.approx(min(relocks), abs=1e-3)
    assert figures["relock_mean_ns"] == pytest.approx(sum(relocks) / 8, abs=1e-3)
    assert max(relocks) - min(relocks) > 5.0
    assert figures["early_rises"] == 0


# Recovery sweeps

def sweep(design, tmp_path, *plusargs):
    result = simulate(design, PARAMS, tmp_path, "+cycles=0", "+curve=0", *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = run_model.parse_figures(result.stdout, ["recovery_early_rises", "early_rises"])
    return figures


def rows(path):
    with open(path) as table:
        return list(csv.DictReader(table))


def test_gap_sweep_figures_are_those_of_its_rows(design, tmp_path):
    figures = sweep(design, tmp_path, "+wakes=0")
    table = rows(tmp_path / "model_gap_record.csv")
    assert figures["gap_cases"] == len(table) == 15 * 8
    assert sorted({int(row["missing"]) for row in table}) == [1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 50, 100,
                                                              200, 500, 1000]
    times = [float(row["relock_ns"]) for row in table]
    assert figures["gap_relock_worst_ns"] == pytest.approx(max(times), abs=1e-3)
    # the first gaps relock quickly and the worst lies later, so the worst is not the first row
    assert times[0] < max(times)
    assert figures["gap_unrecovered"] == sum(1 for row in table if row["relocked"] == "0")
    assert figures["recovery_early_rises"] == sum(int(row["early"]) for row in table)
    assert not (tmp_path / "model_wake_record.csv").exists()


def test_wake_sweep_holds_0p3_v_to_vdd(design, tmp_path):
    figures = sweep(design, tmp_path, "+gaps=0")
    table = rows(tmp_path / "model_wake_record.csv")
    held = [float(row["vctrl_held_v"]) for row in table]
    assert figures["wake_cases"] == len(table) == 31
    assert held[0] == pytest.approx(0.3) and held[-1] == pytest.approx(1.8)
    assert all(b - a == pytest.approx(0.05) for a, b in zip(held, held[1:]))
    times = [float(row["relock_ns"]) for row in table]
    assert figures["wake_relock_worst_ns"] == pytest.approx(max(times), abs=1e-3)
    # a held wake near the lock point relocks within the 300 ns of the 20 us sleeps
    near = [float(row["relock_ns"]) for row in table if abs(float(row["vctrl_held_v"]) - 0.85) < 1e-6]
    assert 100 < near[0] < 300


def test_case_needs_what_to_replay(design, tmp_path):
    result = simulate(design, PARAMS, tmp_path, "+case=long-gap4")
    assert result.returncode != 0
    assert "needs +missing=N" in result.stdout + result.stderr
