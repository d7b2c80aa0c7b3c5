"""Figures of the loop bench from the waveforms it wrote (loop.dat)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m

COLUMNS = ["v(ref)", "v(por_n)", "v(sleep)", "v(clk_ready)", "v(clk_buf)", "v(xcore.d0b)",
           "v(xcore.d8b)", "v(xcore.line_in)", "v(xcore.vctrl)", "i(vdda)", "i(vddc)"]

REFERENCE_PERIOD = 10e-9
SETTLE = 50e-9
WINDOW_PERIODS = 8
PUMP_COMPLIANCE = 0.65
SLEEP_LEAST = 20e-6


def figures(columns, vdd, vddd):
    time = columns["time"]
    half = vdd / 2
    band = 0.1 * vdd

    def rises(name):
        return m.crossings(time, columns[name], half, rising=True, band=band)

    def falls(name):
        return m.crossings(time, columns[name], half, rising=False, band=band)

    por = m.first_after(rises("v(por_n)"), 0.0)
    sleep = m.first_after(rises("v(sleep)"), por)
    wake = m.first_after(falls("v(sleep)"), sleep)
    if wake - sleep < SLEEP_LEAST:
        raise m.MeasureError(f"sleep lasted {(wake - sleep) * 1e6:.3g} us, less than 20 us")
    ready_rises = rises("v(clk_ready)")
    ready_falls = falls("v(clk_ready)")

    # cold lock
    locked = m.first_after(ready_rises, por)
    if locked > sleep:
        raise m.MeasureError("clk_ready did not rise before sleep")
    result = {"cold_lock_ns": (locked - por) * 1e9}

    # locked figures over whole reference periods after clk_ready
    start = locked + SETTLE
    stop = start + WINDOW_PERIODS * REFERENCE_PERIOD
    if stop > sleep:
        raise m.MeasureError("sleep comes before the measuring window ends")
    for moment in ready_falls:
        if locked < moment < stop:
            raise m.MeasureError("clk_ready fell while measuring")

    d0 = rises("v(xcore.d0b)")
    d8 = rises("v(xcore.d8b)")
    errors = m.phase_errors(d0, d8, start, stop)
    result["phase_error_ps"] = max(abs(error) for error in errors) * 1e12
    result["phase_error_mean_ps"] = sum(errors) / len(errors) * 1e12

    out = [moment for moment in rises("v(clk_buf)") if start <= moment <= stop]
    if len(out) < 8:
        raise m.MeasureError("too few output edges in the window")
    result["fout_mhz"] = (len(out) - 1) / (out[-1] - out[0]) / 1e6
    periods = m.periods_by_position(out, 4)
    result["period_worst_ps"] = m.worst_deviation(periods, 2.5e-9) * 1e12

    result["active_power_mw"] = -m.average(time, columns["i(vdda)"], start, stop) * vdd * 1e3
    result["clkbuf_power_mw"] = -m.average(time, columns["i(vddc)"], start, stop) * vddd * 1e3
    result["vctrl_lock_v"] = m.average(time, columns["v(xcore.vctrl)"], start, stop)
    result["vctrl_headroom_v"] = vdd - PUMP_COMPLIANCE - result["vctrl_lock_v"]

    # sleep, after the line and the pump have settled
    reference = rises("v(ref)")
    stopped = max(moment for moment in reference if moment < wake - 1e-6)
    restarted = m.first_after(reference, stopped + 1e-6)
    quiet_from = sleep + 5e-6
    quiet_to = restarted - 1e-6
    if quiet_to - quiet_from < 5e-6:
        raise m.MeasureError("sleep too short to measure its current")
    result["sleep_current_ua"] = -m.average(time, columns["i(vdda)"], quiet_from, quiet_to) * 1e6
    result["vctrl_droop_mv"] = (m.value_at(time, columns["v(xcore.vctrl)"], wake)
                                - m.value_at(time, columns["v(xcore.vctrl)"], sleep + 100e-9)) * 1e3

    # relock
    result["sleep_us"] = (wake - sleep) * 1e6
    relocked = m.first_after(ready_rises, wake)
    result["relock_ns"] = (relocked - wake) * 1e9
    line_rises = rises("v(xcore.line_in)")
    line_falls = falls("v(xcore.line_in)")
    result["line_in_min_ns"] = m.narrowest_pulse(line_rises, line_falls, wake - 50e-9, wake + 100e-9) * 1e9
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
        columns = m.read_wrdata(os.path.join(folder, "loop.dat"), COLUMNS)
        columns["time"] = columns[next(iter(columns))]
        result = figures(columns, vdd, vddd)
    except (KeyError, ValueError, m.MeasureError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
