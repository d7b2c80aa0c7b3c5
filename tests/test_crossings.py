import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import crossings


def test_reads_named_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("period_dev_ps = 36.7\nphase_error_ps = 26.1\nphase_error_mean_ps = -25.4\n")
    found = crossings.read_figures(log, ["phase_error_ps", "phase_error_mean_ps"])
    assert found == {"phase_error_ps": 26.1, "phase_error_mean_ps": -25.4}


@pytest.mark.parametrize("text", [
    "phase_error_mean_ps = -25.4\n",
    "phase_error_ps = 26.1\nphase_error_ps = 3.0\n",
    "phase_error_ps = nan-ish\n",
    "phase_error_ps = nan\n",
])
def test_missing_twice_or_garbled_fails(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        crossings.read_figures(log, ["phase_error_ps"])


def test_every_loop_crossing_is_a_sweep_corner():
    with open(os.path.join(os.path.dirname(__file__), "..", crossings.CONFIG)) as handle:
        config = handle.read()
    for corner in crossings.LOOP_CROSSINGS:
        if corner not in ("tt", "slow", "fast"):
            assert f'name = "{corner}"' in config
