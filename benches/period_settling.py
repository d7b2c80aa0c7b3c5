#!/usr/bin/env python3
"""Signed phase error at the first and last comparison of the period bench's window, per sample."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m
import period_post

SAMPLE = re.compile(r"^[a-z]+_sample_(\d+)$")


def window_errors(columns, vdd):
    """Signed errors (fb late positive) over the window that period_post judges."""
    time = columns["time"]
    half, band = vdd / 2, 0.1 * vdd
    stop = time[-1] - period_post.REFERENCE_PERIOD
    start = stop - period_post.WINDOW_PERIODS * period_post.REFERENCE_PERIOD
    if start <= time[0]:
        raise m.MeasureError("record shorter than the measuring window")
    d0 = m.crossings(time, columns["v(xcore.d0b)"], half, True, band)
    d8 = m.crossings(time, columns["v(xcore.d8b)"], half, True, band)
    return m.phase_errors(d0, d8, start, stop)


def settling(errors):
    """First and last error of the window, and how far the first still sits from the last."""
    return {"first_ps": errors[0] * 1e12, "last_ps": errors[-1] * 1e12,
            "residue_ps": (errors[0] - errors[-1]) * 1e12}


def read_sample(folder, vdd):
    columns = m.read_wrdata(os.path.join(folder, "period.dat"), period_post.COLUMNS)
    columns["time"] = columns[next(iter(columns))]
    return settling(window_errors(columns, vdd))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="bench folder, for example build/signoff/period_s1/spec/period")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args()
    try:
        entries = sorted((int(match.group(1)), entry) for entry in os.listdir(arguments.run)
                         if (match := SAMPLE.match(entry)))
        if not entries:
            raise m.MeasureError(f"no samples under {arguments.run}")
        rows = [(number, read_sample(os.path.join(arguments.run, entry), arguments.vdd))
                for number, entry in entries]
    except (OSError, ValueError, m.MeasureError) as error:
        print(f"period_settling: {error}", file=sys.stderr)
        return 1
    print("| Sample | first | last | first minus last |")
    print("|---|---|---|---|")
    for number, row in rows:
        print(f"| {number} | {row['first_ps']:.1f} ps | {row['last_ps']:.1f} ps | {row['residue_ps']:.1f} ps |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
