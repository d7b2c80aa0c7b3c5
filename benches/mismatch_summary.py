#!/usr/bin/env python3
"""Per-seed and pooled statistics of the period bench's mismatch samples (make long-mismatch)."""

import argparse
import math
import os
import re
import sys

FIGURES = ["period_dev_ps", "phase_error_ps"]
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
SAMPLE = re.compile(r"^[a-z]+_sample_(\d+)$")


class SummaryError(Exception):
    pass


def sample_figures(text, names):
    """The last value printed under each name; a figure missing or not a number fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SummaryError(f"garbled figure line: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise SummaryError(f"{match.group(1)} is not a number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SummaryError(f"no {', '.join(missing)} printed")
    return found


def read_run(folder, names):
    """Figures of every sample folder (CORNER_sample_N) under one run's bench folder."""
    if not os.path.isdir(folder):
        raise SummaryError(f"no run folder {folder}")
    samples = {}
    for entry in sorted(os.listdir(folder)):
        match = SAMPLE.match(entry)
        if not match:
            continue
        text = ""
        for log in sorted(os.listdir(os.path.join(folder, entry))):
            if log.endswith(".log"):
                with open(os.path.join(folder, entry, log)) as handle:
                    text += handle.read()
        try:
            samples[int(match.group(1))] = sample_figures(text, names)
        except SummaryError as error:
            raise SummaryError(f"{entry}: {error}") from None
    if not samples:
        raise SummaryError(f"no samples under {folder}")
    return samples


def statistics(values):
    """Worst, mean and sample standard deviation."""
    if len(values) < 2:
        raise SummaryError("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"worst": max(values), "mean": mean, "sigma": sigma, "count": len(values)}


def summary(runs, names=FIGURES):
    """Statistics of each run and of all runs pooled, figure by figure."""
    rows, pooled = [], {name: [] for name in names}
    for label, samples in runs:
        row = {"run": label}
        for name in names:
            values = [figures[name] for figures in samples.values()]
            row[name] = statistics(values)
            pooled[name] += values
        rows.append(row)
    rows.append({"run": "all", **{name: statistics(pooled[name]) for name in names}})
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="bench folders, for example build/long/mismatch_1/spec/period")
    arguments = parser.parse_args()
    try:
        rows = summary([(folder, read_run(folder, FIGURES)) for folder in arguments.runs])
    except SummaryError as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1
    print("| Run | Samples | " + " | ".join(f"{name} worst, mean, sigma" for name in FIGURES) + " |")
    print("|---|---|" + "---|" * len(FIGURES))
    for row in rows:
        cells = [f"{row[name]['worst']:.1f}, {row[name]['mean']:.1f}, {row[name]['sigma']:.1f}" for name in FIGURES]
        print(f"| {row['run']} | {row[FIGURES[0]]['count']} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
