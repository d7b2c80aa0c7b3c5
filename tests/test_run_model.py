import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import run_model

PARAMS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model_params_tt.txt")

OUTPUT = """\
cold_lock_ns = 272.3300
lock_vctrl_v = 0.87133
model_records: clk_ready rose at 20745.380 ns outside lock (error 260.5 ps, line 10.261 ns)
early_rises = 1
tb/model_records_tb.sv:245: $finish called at 580050000 (1fs)
"""


def test_known_figures():
    figures = run_model.parse_figures(OUTPUT, ["cold_lock_ns", "lock_vctrl_v", "early_rises"])
    assert figures == {"cold_lock_ns": 272.33, "lock_vctrl_v": 0.87133, "early_rises": 1.0}


def test_missing_figure_fails():
    with pytest.raises(run_model.ModelError, match="relock_worst_ns"):
        run_model.parse_figures(OUTPUT, ["cold_lock_ns", "relock_worst_ns"])


def test_empty_output_fails():
    with pytest.raises(run_model.ModelError, match="missing"):
        run_model.parse_figures("", ["cold_lock_ns"])


@pytest.mark.parametrize("line", [
    "cold_lock_ns = 27x.33",
    "cold_lock_ns = ",
    "cold lock = 272.33",
    "cold_lock_ns = nan",
])
def test_garbled_figure_fails(line):
    with pytest.raises(run_model.ModelError):
        run_model.parse_figures(line + "\n", [])


def test_repeated_figure_fails():
    with pytest.raises(run_model.ModelError, match="twice"):
        run_model.parse_figures("loop_gain = 0.5\nloop_gain = 0.6\n", ["loop_gain"])


def test_fatal_line_fails():
    text = "cold_lock_ns = 272.33\nFATAL: tb/model_records_tb.sv:120: model_records: no relock\n"
    with pytest.raises(run_model.ModelError, match="no relock"):
        run_model.parse_figures(text, ["cold_lock_ns"])


@pytest.mark.parametrize("vdd, tcq", [(1.62, 0.68), (1.8, 0.33), (1.98, 0.21)])
def test_clock_to_q_by_supply(vdd, tcq):
    assert run_model.tcq_for(vdd) == tcq


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert run_model.main(["--params", PARAMS]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_parameter_file_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert run_model.main(["--params", str(tmp_path / "none.txt")]) != 0
    assert "none.txt" in capsys.readouterr().err


def test_supply_of_parameter_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# generated\ns period_ns 10\ns vdd_v 1.62\n")
    assert run_model.supply_of(path) == 1.62
    path.write_text("s period_ns 10\n")
    with pytest.raises(run_model.ModelError, match="vdd_v"):
        run_model.supply_of(path)


def test_parameters_of_another_corner_fail(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    assert run_model.main(["--params", PARAMS]) != 0
    assert "the corner is at 1.98 V" in capsys.readouterr().err


def test_case_replay_prints_its_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    params = os.path.join(os.path.dirname(__file__), "cases", "model_params_tt.txt")
    assert run_model.main(["--params", params, "--case", "long-gap4"]) == 0
    figures = run_model.parse_figures(capsys.readouterr().out, run_model.CASE_FIGURES)
    # the hand-written tables have no pre-stage floor, so four missing edges leave a dead line
    assert figures["case_relocked"] == 0
    assert figures["case_relock_ns"] == 5000


def test_unknown_case_fails():
    with pytest.raises(SystemExit):
        run_model.main(["--case", "long-nothing"])
