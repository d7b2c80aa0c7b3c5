"""Figures of the gap bench (gap.dat): what clk_ready and vctrl did around a gap in the reference."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m

COLUMNS = ["v(ref)", "v(por_n)", "v(clk_ready)", "v(xcore.d0b)", "v(xcore.d8b)", "v(xcore.vctrl)", "v(preset)"]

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


def figures(columns, vdd):
    time = columns["time"]
    half, band = vdd / 2, 0.1 * vdd
    vctrl = columns["v(xcore.vctrl)"]

    def rises(name):
        return m.crossings(time, columns[name], half, rising=True, band=band)

    def falls(name):
        return m.crossings(time, columns[name], half, rising=False, band=band)

    reference = rises("v(ref)")
    intervals = [(b - a, a, b) for a, b in zip(reference, reference[1:])]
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

    # clk_ready after the return: its first fall, any rise while unlocked, and the last rise
    fell = [moment for moment in ready_falls if moment > gap_start]
    result["ready_fell"] = 1 if fell else 0
    if fell:
        result["ready_fall_ns"] = (fell[0] - gap_end) * 1e9
    later_rises = [moment for moment in ready_rises if moment > gap_start]
    result["false_rises"] = sum(1 for moment in later_rises if not locked_at(d0, d8, moment))

    # a second power-on reset, if the host gave one
    repor = [moment for moment in por_rises if moment > gap_end]
    if repor:
        preset_rises = rises("v(preset)")
        result["repor_preset"] = 1 if any(moment > repor[0] for moment in preset_rises) else 0
        relocked = [moment for moment in later_rises if moment > repor[0]]
        if relocked:
            result["repor_lock_ns"] = (relocked[0] - repor[0]) * 1e9
    elif fell:
        relocked = [moment for moment in later_rises if moment > fell[0]]
        if relocked:
            result["relock_ns"] = (relocked[0] - gap_end) * 1e9

    # state at the end of the record
    stop = time[-1] - REFERENCE_PERIOD
    start = stop - END_PERIODS * REFERENCE_PERIOD
    result["ready_at_end"] = 1 if columns["v(clk_ready)"][-1] > half else 0
    result["vctrl_end_v"] = m.average(time, vctrl, start, stop)
    try:
        errors = m.phase_errors(d0, d8, start, stop)
        result["phase_error_end_ps"] = max(abs(error) for error in errors) * 1e12
        result["line_alive_at_end"] = 1
    except m.MeasureError:
        result["line_alive_at_end"] = 0
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        columns = m.read_wrdata(os.path.join(folder, "gap.dat"), COLUMNS)
        columns["time"] = columns[next(iter(columns))]
        result = figures(columns, vdd)
    except (KeyError, ValueError, m.MeasureError) as error:
        print(f"gap_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
