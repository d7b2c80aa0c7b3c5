import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import long_table

LOG = """run: signoff sim benches/sweeps.toml gap --corner slow
gap slow: cold_lock_ns=572.9, missing_edges=4, vctrl_return_v=0.77, relocked=1, relock_ns=412.5, early_rises=0
row gap_relock, met on the schematic: 1 (at least 1) at slow
"""


def test_transistor_figures_known_answer():
    assert long_table.transistor_figures(LOG, "gap", "slow") == (True, 412.5, 0)


def test_transistor_figures_after_the_runs_at_values():
    text = ("gap slow tend=3500n: cold_lock_ns=592.95, missing_edges=4, relocked=1, relock_ns=165.96, "
            "early_rises=0, ready_at_end=1\n"
            "row gap_relock, met on the schematic: 1 (at least 1) at slow tend=3500n\n")
    assert long_table.transistor_figures(text, "gap", "slow") == (True, 165.96, 0)
    text = "wake slow tend=27500n vheld=0.3: relocked=1, relock_ns=2013.7, early_rises=0\n"
    assert long_table.transistor_figures(text, "wake", "slow") == (True, 2013.7, 0)
    assert long_table.transistor_figures(text.replace("slow", "fast"), "wake", "fast") == (True, 2013.7, 0)
    with pytest.raises(long_table.TableError):
        long_table.transistor_figures(text, "wake", "fast")


def test_transistor_figures_without_a_relock_have_no_time():
    text = "wake fast: cold_lock_ns=302.1, relocked=0, early_rises=2\n"
    assert long_table.transistor_figures(text, "wake", "fast") == (False, None, 2)


def test_transistor_figures_take_only_their_bench_and_corner():
    text = LOG + "gap fast: relocked=0, early_rises=5\nwake slow: relocked=0, early_rises=3\n"
    assert long_table.transistor_figures(text, "gap", "slow") == (True, 412.5, 0)


@pytest.mark.parametrize("text", [
    "",
    "gap tt: relocked=1, relock_ns=400, early_rises=0\n",
    "gap slow: relocked=1, relock_ns=4x0, early_rises=0\n",
    "gap slow: relocked=1 relock_ns=400, early_rises=0\n",
    "gap slow: relock_ns=400, early_rises=0\n",
    "gap slow: relocked=1, early_rises=0\n",
    LOG + LOG,
])
def test_garbled_or_missing_log_fails(text):
    with pytest.raises(long_table.TableError):
        long_table.transistor_figures(text, "gap", "slow")


def test_agreement_within_a_fifth_either_side():
    assert long_table.agree((True, 400.0, 0), (True, 479.0, 0))
    assert long_table.agree((True, 400.0, 0), (True, 321.0, 0))
    assert not long_table.agree((True, 400.0, 0), (True, 481.0, 0))
    assert not long_table.agree((True, 400.0, 0), (True, 319.0, 0))
    # a factor of 2 either way never agrees
    assert not long_table.agree((True, 400.0, 0), (True, 800.0, 0))
    assert not long_table.agree((True, 800.0, 0), (True, 400.0, 0))


def test_agreement_needs_the_same_outcome_in_both_orders():
    relock, stuck = (True, 400.0, 0), (False, None, 0)
    assert not long_table.agree(relock, stuck)
    assert not long_table.agree(stuck, relock)
    assert long_table.agree(stuck, (False, None, 0))


def test_agreement_needs_early_rises_on_both_sides():
    assert not long_table.agree((False, None, 1), (False, None, 0))
    assert not long_table.agree((False, None, 0), (False, None, 1))
    assert long_table.agree((False, None, 1), (False, None, 3))


def test_outcome_text():
    assert long_table.outcome(True, 412.46, 0) == "412 ns"
    assert long_table.outcome(False, None, 2) == "no relock, 2 early"


def test_missing_parameter_folder_fails(tmp_path, capsys):
    assert long_table.main(["--logs", str(tmp_path), "--params", str(tmp_path / "none"),
                            "--out", str(tmp_path / "out")]) == 1
    assert "no parameter file" in capsys.readouterr().err
