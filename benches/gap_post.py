"""Figures of the long loop runs: how clk_ready and vctrl recovered from a gap in the reference
(gap.dat, benches/loop_gap.sp) or from a wake with vctrl far from lock (loop.dat, benches/loop.sp).

relocked is clk_ready high at the end of the record after a last rise in lock. After a por_n
pulse from the host it counts the restart, and relock_ns is then left out."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m

GAP_COLUMNS = ["v(ref)", "v(por_n)", "v(clk_ready)", "v(xcore.d0b)", "v(xcore.d8b)", "v(xcore.vctrl)",
               "v(preset)"]
WAKE_COLUMNS = ["v(ref)", "v(por_n)", "v(sleep)", "v(clk_ready)", "v(xcore.d0b)", "v(xcore.d8b)",
                "v(xcore.vctrl)"]
FILES = {"gap": ("gap.dat", GAP_COLUMNS), "wake": ("loop.dat", WAKE_COLUMNS)}

REFERENCE_PERIOD = 10e-9
WINDOW = 300e-12
END_PERIODS = 8


def locked_at(d0, d8, moment):
    """True when the t0 and t8 edges around moment lie within the lock window of each other."""
    edges = [edge for edge in d0 if moment - 2 * REFERENCE_PERIOD <= edge <= moment]
    if not edges:
        return False
    edge = edges[-1]
    nearest = min(d8, key=lambda other: abs(other - edge), default=None)
    return nearest is not None and abs(nearest - edge) <= WINDOW


def recovery(start, ready_rises, ready_falls, high_at_start, high_at_end, d0, d8):
    """Relock after `start`: clk_ready high at the end of the record, having last risen in lock.

    Returns (relocked, time from start to that rise or 0 if clk_ready never fell, early rises).
    A rise is early when the line is not within the lock window at that moment.
    """
    rises = [moment for moment in ready_rises if moment > start]
    falls = [moment for moment in ready_falls if moment > start]
    early = sum(1 for moment in rises if not locked_at(d0, d8, moment))
    if not high_at_end:
        return 0, None, early
    if high_at_start and not falls:
        return 1, 0.0, early
    if not rises or (falls and falls[-1] > rises[-1]):
        raise m.MeasureError("clk_ready is high at the end without a rise after the start")
    if not locked_at(d0, d8, rises[-1]):
        return 0, None, early
    return 1, rises[-1] - start, early


def end_state(columns, time, vctrl, d0, d8, result):
    stop = time[-1] - REFERENCE_PERIOD
    start = stop - END_PERIODS * REFERENCE_PERIOD
    result["vctrl_end_v"] = m.average(time, vctrl, start, stop)
    try:
        errors = m.phase_errors(d0, d8, start, stop)
        result["phase_error_end_ps"] = max(abs(error) for error in errors) * 1e12
        result["line_alive_at_end"] = 1
    except m.MeasureError:
        result["line_alive_at_end"] = 0


def edges(columns, vdd):
    time = columns["time"]
    half, band = vdd / 2, 0.1 * vdd

    def rises(name):
        return m.crossings(time, columns[name], half, rising=True, band=band)

    def falls(name):
        return m.crossings(time, columns[name], half, rising=False, band=band)

    return rises, falls


def gap_figures(columns, vdd):
    time = columns["time"]
    vctrl = columns["v(xcore.vctrl)"]
    rises, falls = edges(columns, vdd)
    half = vdd / 2

    reference = rises("v(ref)")
    intervals = [(b - a, a, b) for a, b in zip(reference, reference[1:])]
    if not intervals:
        raise m.MeasureError("the reference has fewer than two rising edges")
    longest, gap_start, gap_end = max(intervals)
    if longest < 1.5 * REFERENCE_PERIOD:
        raise m.MeasureError("no gap in the reference")

    por_rises = rises("v(por_n)")
    por = m.first_after(por_rises, 0.0)
    ready_rises = rises("v(clk_ready)")
    ready_falls = falls("v(clk_ready)")
    locked = m.first_after(ready_rises, por)
    if locked > gap_start:
        raise m.MeasureError("clk_ready did not rise before the gap")

    d0 = rises("v(xcore.d0b)")
    d8 = rises("v(xcore.d8b)")
    result = {
        "cold_lock_ns": (locked - por) * 1e9,
        "missing_edges": round(longest / REFERENCE_PERIOD) - 1,
        "vctrl_gap_start_v": m.value_at(time, vctrl, gap_start),
        "vctrl_return_v": m.value_at(time, vctrl, gap_end),
        "vctrl_least_v": min(value for moment, value in zip(time, vctrl) if moment >= gap_start),
    }

    fell = [moment for moment in ready_falls if moment > gap_start]
    result["ready_fell"] = 1 if fell else 0
    if fell:
        result["ready_fall_ns"] = (fell[0] - gap_end) * 1e9
    high_at_start = m.value_at(time, columns["v(clk_ready)"], gap_start) > half
    high_at_end = columns["v(clk_ready)"][-1] > half

    # a second power-on reset, if the host gave one; otherwise the relock by itself
    repor = [moment for moment in por_rises if moment > gap_end]
    if repor:
        _, _, early = recovery(gap_start, ready_rises, ready_falls, high_at_start, False, d0, d8)
        relocked, _, _ = recovery(repor[0], ready_rises, ready_falls, False, high_at_end, d0, d8)
        result["relocked"] = relocked
        preset_rises = rises("v(preset)")
        result["repor_preset"] = 1 if any(moment > repor[0] for moment in preset_rises) else 0
        after = [moment for moment in ready_rises if moment > repor[0]]
        if after:
            result["repor_lock_ns"] = (after[0] - repor[0]) * 1e9
    else:
        relocked, relock, early = recovery(gap_end, ready_rises, ready_falls, high_at_start, high_at_end,
                                           d0, d8)
        result["relocked"] = relocked
        if relocked:
            result["relock_ns"] = relock * 1e9
    result["early_rises"] = early

    result["ready_at_end"] = 1 if high_at_end else 0
    end_state(columns, time, vctrl, d0, d8, result)
    return result


def wake_figures(columns, vdd):
    time = columns["time"]
    vctrl = columns["v(xcore.vctrl)"]
    rises, falls = edges(columns, vdd)
    half = vdd / 2

    por = m.first_after(rises("v(por_n)"), 0.0)
    sleep = m.first_after(rises("v(sleep)"), por)
    wake = m.first_after(falls("v(sleep)"), sleep)
    ready_rises = rises("v(clk_ready)")
    ready_falls = falls("v(clk_ready)")
    locked = m.first_after(ready_rises, por)
    if locked > sleep:
        raise m.MeasureError("clk_ready did not rise before the sleep")

    d0 = rises("v(xcore.d0b)")
    d8 = rises("v(xcore.d8b)")
    high_at_end = columns["v(clk_ready)"][-1] > half
    relocked, relock, early = recovery(wake, ready_rises, ready_falls, False, high_at_end, d0, d8)
    result = {
        "cold_lock_ns": (locked - por) * 1e9,
        "vctrl_sleep_v": m.value_at(time, vctrl, sleep),
        "vctrl_wake_v": m.value_at(time, vctrl, wake),
        "vctrl_least_v": min(value for moment, value in zip(time, vctrl) if moment >= wake),
        "relocked": relocked,
    }
    if relocked:
        result["relock_ns"] = relock * 1e9
    result["early_rises"] = early
    result["ready_at_end"] = 1 if high_at_end else 0
    end_state(columns, time, vctrl, d0, d8, result)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", choices=sorted(FILES), default="gap",
                        help="gap: a gap in the reference while awake; wake: a wake from sleep")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    name, wanted = FILES[args.record]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        columns = m.read_wrdata(os.path.join(folder, name), wanted)
        columns["time"] = columns[next(iter(columns))]
        result = (gap_figures if args.record == "gap" else wake_figures)(columns, vdd)
    except (KeyError, ValueError, m.MeasureError) as error:
        print(f"gap_post: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
