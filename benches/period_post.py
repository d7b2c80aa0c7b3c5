"""Output periods and static phase error of the period bench (period.dat)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m

COLUMNS = ["v(clk_buf)", "v(xcore.d0b)", "v(xcore.d8b)", "v(xcore.vctrl)"]
REFERENCE_PERIOD = 10e-9
WINDOW_PERIODS = 8


def figures(columns, vdd):
    time = columns["time"]
    half, band = vdd / 2, 0.1 * vdd
    stop = time[-1] - REFERENCE_PERIOD
    start = stop - WINDOW_PERIODS * REFERENCE_PERIOD
    if start <= time[0]:
        raise m.MeasureError("record shorter than the measuring window")

    d0 = m.crossings(time, columns["v(xcore.d0b)"], half, True, band)
    d8 = m.crossings(time, columns["v(xcore.d8b)"], half, True, band)
    errors = m.phase_errors(d0, d8, start, stop)

    first = m.first_after(d0, start)
    out = [moment for moment in m.crossings(time, columns["v(clk_buf)"], half, True, band)
           if first <= moment <= first + WINDOW_PERIODS * REFERENCE_PERIOD]
    periods = m.periods_by_position(out, 4)
    return {
        "period_dev_ps": abs(m.worst_deviation(periods, 2.5e-9)) * 1e12,
        "fout_mhz": (len(out) - 1) / (out[-1] - out[0]) / 1e6,
        "phase_error_ps": max(abs(error) for error in errors) * 1e12,
        "phase_error_mean_ps": sum(errors) / len(errors) * 1e12,
        "vctrl_lock_v": m.average(time, columns["v(xcore.vctrl)"], start, stop),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        columns = m.read_wrdata(os.path.join(folder, "period.dat"), COLUMNS)
        columns["time"] = columns[next(iter(columns))]
        result = figures(columns, vdd)
    except (KeyError, ValueError, m.MeasureError) as error:
        print(f"period_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
