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


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| other row | at most 8 | 1.5 | ps | tt | 1.5 | 1.5 | met on the schematic |
| {about} | at most 40 | {worst} | ps | slow_hot | 27.4 | 27.4 | {status} |
"""


def test_table_row_takes_its_own_row(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE.format(about=crossings.LOOP_ROW, worst="27.4", status="met on the schematic"))
    assert crossings.table_row(table, crossings.LOOP_ROW) == (27.4, "met on the schematic")
    table.write_text(TABLE.format(about=crossings.LOOP_ROW, worst="41.2", status="missed on the schematic"))
    assert crossings.table_row(table, crossings.LOOP_ROW) == (41.2, "missed on the schematic")


def test_table_row_missing_or_garbled_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE.format(about="some other row", worst="27.4", status="met"))
    with pytest.raises(ValueError):
        crossings.table_row(table, crossings.LOOP_ROW)
    table.write_text(TABLE.format(about=crossings.LOOP_ROW, worst="n/a", status="met"))
    with pytest.raises(ValueError):
        crossings.table_row(table, crossings.LOOP_ROW)
