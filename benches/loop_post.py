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
RETURN_DELAY = 5e-9


def figures(columns, vdd, vddd, reference_in_sleep=True, result=None):
    """Loop figures into result, which keeps those found before a measure fails."""
    result = {} if result is None else result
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
    result["cold_lock_ns"] = (locked - por) * 1e9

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

    # sleep, after the line and the pump have settled; the reference runs on at first
    vctrl = columns["v(xcore.vctrl)"]
    reference = rises("v(ref)")
    stopped = max(moment for moment in reference if moment < wake - 1e-6)
    restarted = m.first_after(reference, stopped + 1e-6)
    if reference_in_sleep:
        running_from = sleep + 0.5e-6
        running_to = stopped - 0.1e-6
        if running_to - running_from < 0.5e-6:
            raise m.MeasureError("the reference stops too soon in the sleep to measure its current")
        result["sleep_current_ua"] = -m.average(time, columns["i(vdda)"], running_from, running_to) * 1e6
    quiet_from = stopped + 5e-6
    quiet_to = restarted - 1e-6
    if quiet_to - quiet_from < 5e-6:
        raise m.MeasureError("sleep too short to measure its current with the reference stopped")
    result["sleep_stopped_ua"] = -m.average(time, columns["i(vdda)"], quiet_from, quiet_to) * 1e6

    # vctrl at sleep entry, over the sleep, and as the line restarts before the detector arms
    before = m.average(time, vctrl, sleep - WINDOW_PERIODS * REFERENCE_PERIOD, sleep)
    held = m.value_at(time, vctrl, sleep + 100e-9)
    at_wake = m.value_at(time, vctrl, wake)
    line_rises = rises("v(xcore.line_in)")
    line_falls = falls("v(xcore.line_in)")
    started = min(m.first_after(line_rises, wake), m.first_after(line_falls, wake))
    result["vctrl_step_mv"] = (held - before) * 1e3
    result["vctrl_droop_mv"] = (at_wake - held) * 1e3
    result["vctrl_return_mv"] = (m.value_at(time, vctrl, started + RETURN_DELAY) - at_wake) * 1e3

    # relock
    result["sleep_us"] = (wake - sleep) * 1e6
    if not any(moment > wake for moment in ready_rises):
        raise m.MeasureError(f"clk_ready did not rise in the {(time[-1] - wake) * 1e9:.0f} ns after wake")
    relocked = m.first_after(ready_rises, wake)
    result["relock_ns"] = (relocked - wake) * 1e9
    result["line_in_min_ns"] = m.narrowest_pulse(line_rises, line_falls, wake - 50e-9, wake + 100e-9) * 1e9
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    result = {}
    status = 0
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
        # a run with tref_off = 0 stops the reference as sleep rises
        reference_in_sleep = float(os.environ.get("SIGNOFF_TREF_OFF", "1")) > 0
        columns = m.read_wrdata(os.path.join(folder, "loop.dat"), COLUMNS)
        columns["time"] = columns[next(iter(columns))]
        figures(columns, vdd, vddd, reference_in_sleep, result)
    except (KeyError, ValueError, m.MeasureError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        status = 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
