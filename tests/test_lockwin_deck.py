import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK = os.path.join(ROOT, "benches", "lockwin.sp")


def dead_line_block():
    text = open(DECK).read()
    start = text.index("* dead line:")
    return text[start:text.index("* window:", start)]


def run_block(tmp_path, waves, stop="60n"):
    """The deck's dead-line reads against wide driven by one PWL per case."""
    block = dead_line_block()
    block = "\n".join(line for line in block.splitlines()
                      if not line.startswith(("alter @vref", "alter @vm5", "alter @vm6")))
    cases = iter(waves)
    block = re.sub(r"alter @vfb\[pwl\] = \[[^\]]*\]",
                   lambda match: f"alter @vwide[pwl] = [ {next(cases)} ]", block)
    block = block.replace("tran 20p 60n", f"tran 20p {stop}")
    deck = tmp_path / "dead.sp"
    deck.write_text("* dead-line reads of the lockwin bench\n"
                    "vwide wide 0 pwl(0 0 60n 0)\nrwide wide 0 1k\n"
                    ".control\nset num_threads=1\nset vsup = \"1.8\"\n"
                    + block + "\necho \"dead_line_errors = $dead\"\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = re.findall(r"^dead_line_errors = (\S+)$", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    return int(float(found[-1]))


HIGH = "0 1.8 70n 1.8"
LOW = "0 0 70n 0"
# high until the revived line's first comparison, then quiet
REVIVED = "0 1.8 43n 1.8 43.1n 0 70n 0"


def test_three_cases_and_their_reads():
    assert len(re.findall(r"alter @vfb", dead_line_block())) == 3
    assert len(re.findall(r"meas tran w\d find", dead_line_block())) == 12


def test_right_decisions_count_nothing(tmp_path):
    assert run_block(tmp_path, [HIGH, HIGH, REVIVED]) == 0


def test_quiet_dead_line_counts_every_read(tmp_path):
    # four reads each in the two held cases, and the revived case's first two
    assert run_block(tmp_path, [LOW, LOW, LOW]) == 10


def test_wide_stuck_high_counts_the_revived_reads(tmp_path):
    assert run_block(tmp_path, [HIGH, HIGH, HIGH]) == 2


def test_one_case_wrong_counts_alone(tmp_path):
    assert run_block(tmp_path, [HIGH, LOW, REVIVED]) == 4


def test_short_run_fails_every_late_read(tmp_path):
    # reads at 36, 46 and 56 ns fall outside a 30 ns run and must not keep the 26 ns value.
    # A failed read counts once as failed and once more where wide was due: 2 + 2 + 2 in
    # each held case, 2 + 1 + 1 in the revived one.
    assert run_block(tmp_path, [HIGH, HIGH, REVIVED], stop="30n") == 16
