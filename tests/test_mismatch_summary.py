import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mismatch_summary as s


def make_run(root, name, values):
    folder = root / name / "spec" / "period"
    for index, (period, phase) in enumerate(values, start=1):
        sample = folder / f"tt_sample_{10000 + index}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"ngspice noise\nperiod_dev_ps = {period}\nphase_error_ps = {phase}\n")
    (folder / "tt").mkdir()
    (folder / "tt" / "run.log").write_text("period_dev_ps = 999\nphase_error_ps = 999\n")
    return str(folder)


def test_known_statistics(tmp_path):
    folder = make_run(tmp_path, "one", [(100, 10), (140, 30), (120, 20)])
    rows = s.summary([("one", s.read_run(folder, s.FIGURES))])
    period = rows[0]["period_dev_ps"]
    assert period["worst"] == 140
    assert period["mean"] == pytest.approx(120)
    assert period["sigma"] == pytest.approx(20)
    assert rows[0]["phase_error_ps"]["sigma"] == pytest.approx(10)
    assert period["count"] == 3


def test_nominal_run_is_not_a_sample(tmp_path):
    folder = make_run(tmp_path, "one", [(100, 10), (140, 30)])
    assert s.statistics([f["period_dev_ps"] for f in s.read_run(folder, s.FIGURES).values()])["worst"] == 140


def test_pooled_worst_in_either_order(tmp_path):
    low = s.read_run(make_run(tmp_path, "low", [(50, 5), (60, 6)]), s.FIGURES)
    high = s.read_run(make_run(tmp_path, "high", [(190, 9), (70, 7)]), s.FIGURES)
    for runs in ([("low", low), ("high", high)], [("high", high), ("low", low)]):
        pooled = s.summary(runs)[-1]
        assert pooled["run"] == "all"
        assert pooled["period_dev_ps"]["worst"] == 190
        assert pooled["period_dev_ps"]["count"] == 4


def test_missing_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "period" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("period_dev_ps = 100\n")
    with pytest.raises(s.SummaryError):
        s.read_run(str(tmp_path / "spec" / "period"), s.FIGURES)


def test_garbled_figure_fails():
    with pytest.raises(s.SummaryError):
        s.sample_figures("period_dev_ps = fast\nphase_error_ps = 1\n", s.FIGURES)
    with pytest.raises(s.SummaryError):
        s.sample_figures("period_dev_ps = nan\nphase_error_ps = 1\n", s.FIGURES)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(s.SummaryError):
        s.read_run(str(tmp_path / "none"), s.FIGURES)
    (tmp_path / "empty").mkdir()
    with pytest.raises(s.SummaryError):
        s.read_run(str(tmp_path / "empty"), s.FIGURES)
