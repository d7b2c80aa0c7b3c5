#!/usr/bin/env python3
"""The long transistor runs beside their replays in the model, as one Markdown table."""

import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import run_model  # noqa: E402

# run, bench of benches/sweeps.toml, corner, what it does
RUNS = [
    ("long-gap4", "gap", "slow", "4 reference edges removed"),
    ("long-gap50-relock", "gap", "slow", "50 reference edges removed"),
    ("long-harmonic", "wake", "fast", "vctrl pulled 0.3 V down in the sleep"),
    ("long-wake-low", "wake", "slow", "vctrl held at 0.3 V in the sleep"),
]

# The model's time may differ from the transistors' by this share and still agree
AGREEMENT = 0.2

# "BENCH CORNER: ..." or, for a run with --at values, "BENCH CORNER NAME=VALUE ...: ..."
SUMMARY = re.compile(r"^(\w+) (\w+)((?: [a-z_]+=[^ :]+)*): (.+)$")


class TableError(Exception):
    pass


def transistor_figures(text, bench, corner):
    """relocked, relock_ns (None without a relock) and early_rises from a long run's log.

    The log is signoff's output, whose summary line reads "BENCH CORNER: name=value, ...",
    with the run's --at values after the corner where it has any.
    """
    found = None
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        if found is not None:
            raise TableError(f"two summary lines for {bench} at {corner}")
        found = {}
        for item in match.group(4).split(", "):
            name, equals, value = item.partition("=")
            if not equals or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
                raise TableError(f"garbled figure {item!r}")
            try:
                found[name] = float(value)
            except ValueError:
                raise TableError(f"figure {name} is not a number: {value!r}") from None
    if found is None:
        raise TableError(f"no summary line for {bench} at {corner}")
    for name in ("relocked", "early_rises"):
        if name not in found:
            raise TableError(f"the run printed no {name}")
    relocked = found["relocked"] == 1
    if relocked and "relock_ns" not in found:
        raise TableError("a relock without relock_ns")
    return relocked, found.get("relock_ns") if relocked else None, int(found["early_rises"])


def replay(name, params, folder):
    """relocked, relock_ns (None without a relock) and early rises of run_model.py --case."""
    os.makedirs(folder, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(run_model.supply_of(params)),
                       SIGNOFF_CORNER=os.path.basename(os.path.dirname(params)))
    result = subprocess.run([sys.executable, os.path.join(HERE, "run_model.py"), "--params", params,
                             "--case", name], cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError(f"{name}: {result.stderr.strip()}")
    figures = run_model.parse_figures(result.stdout, run_model.CASE_FIGURES)
    relocked = figures["case_relocked"] == 1
    return relocked, figures["case_relock_ns"] if relocked else None, int(figures["case_early_rises"])


def outcome(relocked, time, early):
    text = f"{time:.0f} ns" if relocked else "no relock"
    return text + (f", {early} early" if early else "")


def agree(transistors, model):
    """Same outcome and early-rise count, and relock times within AGREEMENT of the transistors'."""
    (t_relocked, t_time, t_early), (m_relocked, m_time, m_early) = transistors, model
    if t_relocked != m_relocked or (t_early > 0) != (m_early > 0):
        return False
    if not t_relocked:
        return True
    return abs(m_time - t_time) <= AGREEMENT * t_time


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", required=True, help="folder of the long runs' logs, NAME.log")
    parser.add_argument("--params", required=True, help="folder with CORNER/params.txt for each corner")
    parser.add_argument("--out", required=True, help="folder for the replays")
    args = parser.parse_args(argv)

    lines = ["| Run | Corner | What | Transistors | Model | Agree |", "|---|---|---|---|---|---|"]
    status = 0
    try:
        for name, bench, corner, what in RUNS:
            params = os.path.join(os.path.abspath(args.params), corner, "params.txt")
            if not os.path.isfile(params):
                raise TableError(f"no parameter file {params}")
            model = replay(name, params, os.path.join(os.path.abspath(args.out), name))
            log = os.path.join(args.logs, f"{name}.log")
            if not os.path.isfile(log):
                # a run not made yet is written down as such, and the table does not pass
                lines.append(f"| {name} | {corner} | {what} | not run | {outcome(*model)} | |")
                status = 1
                continue
            with open(log) as handle:
                try:
                    transistors = transistor_figures(handle.read(), bench, corner)
                except TableError as error:
                    raise TableError(f"{log}: {error}") from None
            verdict = "yes" if agree(transistors, model) else "no"
            if verdict == "no":
                status = 1
            lines.append(f"| {name} | {corner} | {what} | {outcome(*transistors)} | {outcome(*model)} | {verdict} |")
    except (OSError, ValueError, TableError, run_model.ModelError) as error:
        print(f"long_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
