#!/usr/bin/env python3
"""Parameters of the lipclk real-number model from block benches at one corner."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402


class ExtractError(Exception):
    pass


PERIOD = 10e-9
FIRST_EDGE = 5e-9
LEVEL_LEAD = 2e-9
# A lost pulse merges two phases and the one between them, at least 1.3 periods even near the
# floor, while a level step lengthens one phase by the change of delay, under 0.4 periods here.
MIN_PHASE = 0.15 * PERIOD
MAX_PHASE = 1.2 * PERIOD

# Coarse line levels (None is VDD), then fine levels placed at these delays on a fit through
# the coarse ones, then deep levels in fixed steps under them until the line fails.
COARSE_LEVELS = [None, 1.2, 1.0, 0.9]
FINE_DELAYS_NS = [9.4, 10.1, 10.9]
FINE_SPACING = 0.008
DEEP_LEVELS = 4
DEEP_STEP = 0.025
DEEP_PERIODS = 4
MAX_PERIODS = 5
LINE_POINTS = 10
SWING_PERIODS = 2
FLOOR_RESOLUTION = 0.015

# The pre-stage alone, from under the line's floor down to 0 V
T0_STEP = 0.1
T0_PERIODS = 3

WINDOW_RUNS = 6
WINDOW_SPAN_PS = 400.0

# Up held at UP_FLOOR_V, as the cp bench reads its up floor. A rise of the held current under
# UP_FLOOR_LEAST after the switch's own settling counts as no floor.
UP_FLOOR_V = 0.3
UP_FLOOR_STEP_AT = 5e-9
UP_FLOOR_STOP = 505e-9
UP_FLOOR_EARLY = (10e-9, 15e-9)
UP_FLOOR_LATE = 60e-9
UP_FLOOR_LEAST = 0.02e-6

LEAK_POINTS = 10
LEAK_FROM = 150e-9
LEAK_TO = 200e-9

REQUIRED_SCALARS = [
    "vdd_v", "period_ns", "c_vctrl_pf", "reset_pulse_ps", "offset_ps", "window_lead_ps",
    "window_lag_ps", "step_sleep_mv", "step_wake_mv", "vctrl_floor_v",
]
REQUIRED_TABLES = ["line_delay_ns", "t0_delay_ns", "up_ua", "dn_ua", "leak_pa", "preset_ua"]
LINE_TABLES = ["line_delay_ns", "t0_delay_ns"]
# tables that start at the pre-stage's own floor, where it lies under the line's
T0_TABLES = ["t0_delay_ns"]
MIN_TABLE_POINTS = 8

# A failed operating point falls back to a transient one and can leave the flops of pfd and
# lockwin metastable or the sleeping pump far from settled, so that note fails a run too.
ERROR_PATTERN = re.compile(r"error|too small|aborted|singular|transient op", re.IGNORECASE)


# Running decks

class Runner:
    def __init__(self, header, netlist, folder, ngspice="ngspice"):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.ngspice = ngspice
        self.cpu = {}

    def run(self, deck, stimulus, outputs, tag=None):
        """Run model/DECK.sp with its stimulus file and return the ngspice log.

        Every file in outputs must be written anew by the run.
        """
        tag = tag or deck
        stimulus_path = os.path.join(self.folder, f"{tag}.inc")
        deck_path = os.path.join(self.folder, f"{tag}.sp")
        log_path = os.path.join(self.folder, f"{tag}.log")
        with open(os.path.join(HERE, f"{deck}.sp")) as handle:
            text = handle.read()
        text = text.replace("@HEADER@", self.header)
        text = text.replace("@NETLIST@", self.netlist)
        text = text.replace("@STIMULUS@", stimulus_path)
        text = text.replace("@ROOT@", ROOT)
        with open(stimulus_path, "w") as handle:
            handle.write(stimulus)
        with open(deck_path, "w") as handle:
            handle.write(text)
        for name in outputs:
            path = os.path.join(self.folder, name)
            if os.path.exists(path):
                os.remove(path)

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = subprocess.run([self.ngspice, "-b", deck_path], cwd=self.folder,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise ExtractError(f"cannot run {self.ngspice}: {error}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu[deck] = self.cpu.get(deck, 0.0) + used
        with open(log_path, "w") as handle:
            handle.write(result.stdout)

        check_log(result.stdout, f"{tag}.log")
        if result.returncode != 0:
            raise ExtractError(f"{tag}: ngspice exited with {result.returncode}, see {log_path}")
        for name in outputs:
            if not os.path.exists(os.path.join(self.folder, name)):
                raise ExtractError(f"{tag}: ngspice wrote no {name}, see {log_path}")
        return result.stdout

    def data(self, name, columns):
        try:
            return m.read_wrdata(os.path.join(self.folder, name), columns)
        except m.MeasureError as error:
            raise ExtractError(str(error))


def check_log(text, name):
    for line in text.splitlines():
        if ERROR_PATTERN.search(line):
            raise ExtractError(f"{name}: {line.strip()}")


# Line delay

def plan_staircase(levels, periods):
    """vctrl steps and their windows for the line deck.

    Level j starts LEVEL_LEAD before the reference's source edge number first[j] and lasts
    periods[j] reference periods. Its delay is read on the second edge inside it, so the
    edges ahead of it were launched at the same vctrl.
    """
    if not levels or len(levels) != len(periods):
        raise ExtractError("a staircase needs one period count for each level")
    plan = []
    edge = 0
    for level, count in zip(levels, periods):
        if count < 3:
            raise ExtractError("a line level needs at least three periods")
        start = FIRST_EDGE + edge * PERIOD - LEVEL_LEAD
        plan.append({"vctrl": level, "first": edge, "start": max(start, 0.0),
                     "stop": start + count * PERIOD})
        edge += count
    return plan


def staircase_stimulus(plan):
    points = [(0.0, plan[0]["vctrl"])]
    for previous, level in zip(plan, plan[1:]):
        points.append((level["start"], previous["vctrl"]))
        points.append((level["start"] + 0.1e-9, level["vctrl"]))
    points.append((plan[-1]["stop"], plan[-1]["vctrl"]))
    pairs = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"vctl vctrl 0 pwl({pairs})\n.csparam tstop={plan[-1]['stop']:.6g}\n"


def phases_normal(rises, falls, until):
    """True if every high and low phase that ends by `until` lasts a plausible half period."""
    events = sorted([(moment, 1) for moment in rises] + [(moment, 0) for moment in falls])
    events = [event for event in events if event[0] <= until]
    for (t0, kind0), (t1, kind1) in zip(events, events[1:]):
        if kind0 == kind1:
            return False
        if not MIN_PHASE <= t1 - t0 <= MAX_PHASE:
            return False
    return True


def measure_line(columns, plan, vdd):
    """Delays at each level of a staircase, down to the first level that fails.

    Returns (points, failure): points are (vctrl, t0b delay, t0b to t8b delay) in seconds.
    failure is None, or (vctrl, dead, reason) for the first failing level, where dead says
    that the line lost its edges there rather than that its delay outran the level.
    """
    time = columns["time"]
    half, band = vdd / 2, 0.4 * vdd
    source = m.crossings(time, columns["v(refsrc)"], half, True, band)
    r0 = m.crossings(time, columns["v(d0b)"], half, True, band)
    f0 = m.crossings(time, columns["v(d0b)"], half, False, band)
    r8 = m.crossings(time, columns["v(d8b)"], half, True, band)
    f8 = m.crossings(time, columns["v(d8b)"], half, False, band)

    points = []
    for level in plan:
        vctrl = level["vctrl"]
        edge = level["first"] + 1
        if edge >= len(source):
            raise ExtractError(f"line: the reference has no edge {edge}")
        if edge >= len(r0) or edge >= len(r8):
            # the run ends with the last level, so its edge may only be late
            if level is plan[-1]:
                return points, (vctrl, False, f"no edge before the run ended at {vctrl:.4g} V")
            return points, (vctrl, True, f"no edge at {vctrl:.4g} V")
        if not (phases_normal(r0, f0, r0[edge]) and phases_normal(r8, f8, r8[edge])):
            return points, (vctrl, True, f"edges lost at {vctrl:.4g} V")
        t0_delay = r0[edge] - source[edge]
        delay = r8[edge] - r0[edge]
        if not 0 < t0_delay < PERIOD:
            return points, (vctrl, True, f"no t0b edge within a period at {vctrl:.4g} V")
        if r8[edge] > level["stop"]:
            return points, (vctrl, False, f"delay longer than the level at {vctrl:.4g} V")
        if not full_swing(time, columns["v(xline.t8)"], level["stop"], vdd):
            return points, (vctrl, True, f"t8 short of a full swing at {vctrl:.4g} V")
        points.append((vctrl, t0_delay, delay))
    return points, None


def full_swing(time, values, stop, vdd):
    """True when the line's own t8 passes 10% and 90% of VDD in the last two periods to stop.

    This is the vcdl bench's test for its floor, so the table ends where that bench's does.
    """
    window = [value for moment, value in zip(time, values) if stop - SWING_PERIODS * PERIOD <= moment <= stop]
    if len(window) < 2:
        raise ExtractError(f"line: no t8 samples in the {SWING_PERIODS} periods to {stop:.4g} s")
    return max(window) > 0.9 * vdd and min(window) < 0.1 * vdd


def merge_line(runs):
    """One table from several staircases: every level that passed, above the highest dead one.

    Returns the points, the highest dead level or None, and the reasons the runs stopped.
    """
    points = sorted(point for passed, _ in runs for point in passed)
    dead = [failure[0] for _, failure in runs if failure and failure[1]]
    highest = max(dead) if dead else None
    if highest is not None:
        points = [point for point in points if point[0] > highest]
    reasons = [failure[2] for _, failure in runs if failure]
    return points, highest, "; ".join(reasons) or None


def t0_levels(floor):
    """Levels for the pre-stage alone: T0_STEP apart under the line's floor, then 0 V."""
    levels = []
    level = floor - T0_STEP / 2
    while level > T0_STEP / 2:
        levels.append(round(level, 4))
        level -= T0_STEP
    return levels + [0.0]


def measure_t0(columns, plan, vdd):
    """t0b delays at each level of a staircase, judged on d0b alone.

    Returns (points, dead): points are (vctrl, t0b delay) in seconds for the levels above the
    highest level at which d0b lost or missed an edge, and dead is that level or None.
    """
    time = columns["time"]
    half, band = vdd / 2, 0.4 * vdd
    source = m.crossings(time, columns["v(refsrc)"], half, True, band)
    r0 = m.crossings(time, columns["v(d0b)"], half, True, band)
    f0 = m.crossings(time, columns["v(d0b)"], half, False, band)

    passed = []
    dead = None
    for level in plan:
        vctrl = level["vctrl"]
        edge = level["first"] + 1
        if edge >= len(source):
            raise ExtractError(f"t0: the reference has no edge {edge}")
        alive = edge < len(r0) and phases_normal(r0, f0, r0[edge])
        delay = r0[edge] - source[edge] if alive else None
        if alive and not 0 < delay < PERIOD:
            alive = False
        if not alive:
            dead = vctrl if dead is None else max(dead, vctrl)
            # the edges after a lost one are no longer paired with the reference's
            break
        passed.append((vctrl, delay))
    if dead is not None:
        passed = [point for point in passed if point[0] > dead]
    return passed, dead


def fit_hyperbola(points):
    """D = a + b / (v - v0) through three (v, D) points; returns (a, b, v0) or None."""
    (v1, d1), (v2, d2), (v3, d3) = sorted(points, reverse=True)
    if not d1 < d2 < d3:
        return None

    def mismatch(v0):
        return (d1 - d2) * (1 / (v2 - v0) - 1 / (v3 - v0)) - (d2 - d3) * (1 / (v1 - v0) - 1 / (v2 - v0))

    # the pole lies below the lowest point; scan down for a sign change, then bisect
    step = 0.002
    upper = v3 - step
    previous = mismatch(upper)
    for index in range(1, 1500):
        lower = v3 - step * (index + 1)
        present = mismatch(lower)
        if previous * present <= 0:
            for _ in range(60):
                middle = (lower + upper) / 2
                if mismatch(middle) * present <= 0:
                    upper = middle
                else:
                    lower, present = middle, mismatch(middle)
            v0 = (lower + upper) / 2
            b = (d1 - d2) / (1 / (v1 - v0) - 1 / (v2 - v0))
            a = d1 - b / (v1 - v0)
            if b <= 0:
                return None
            return a, b, v0
        upper, previous = lower, present
    return None


def periods_for(delay):
    """Periods that a level needs for its second edge to arrive inside it.

    The edge leaves LEVEL_LEAD + PERIOD into the level, and the t0b delay adds up to a sixth
    of the line delay near the floor.
    """
    needed = math.ceil((LEVEL_LEAD + PERIOD + 1.1 * 1.2 * delay) / PERIOD)
    return min(max(3, needed), MAX_PERIODS)


def fine_levels(coarse):
    """Fine and deep line levels with their period counts.

    coarse holds (vctrl, t0 delay, delay) of the coarse levels that passed, highest first.
    The fit runs through the lowest three. It overestimates the delay far under the lock
    point, so the deep levels are placed in fixed steps, and their periods from the fit
    err on the long side.
    """
    taken = [point[0] for point in coarse]
    fit = fit_hyperbola([(point[0], point[2]) for point in coarse[-3:]]) if len(coarse) >= 3 else None
    wanted = []
    if fit is not None:
        a, b, v0 = fit
        for target in FINE_DELAYS_NS:
            if target * 1e-9 > a:
                wanted.append(v0 + b / (target * 1e-9 - a))

    levels = []
    for vctrl in sorted(wanted, reverse=True):
        if vctrl > 0.2 and all(abs(vctrl - other) >= FINE_SPACING for other in taken + levels):
            levels.append(round(vctrl, 4))
    lowest = min(taken + levels)
    levels += [round(lowest - DEEP_STEP * (index + 1), 4) for index in range(DEEP_LEVELS)
               if lowest - DEEP_STEP * (index + 1) > 0.2]

    periods = []
    for vctrl in levels:
        if fit is not None and vctrl > fit[2]:
            periods.append(periods_for(fit[0] + fit[1] / (vctrl - fit[2])))
        else:
            periods.append(DEEP_PERIODS)
    return levels, periods


def fill_levels(points, dead, count):
    """Midpoints of the `count` widest delay steps of the table, above any dead level."""
    gaps = []
    for (v_low, t0_low, d_low), (v_high, _, d_high) in zip(points, points[1:]):
        middle = round((v_low + v_high) / 2, 4)
        if dead is not None and middle <= dead:
            continue
        gaps.append((d_low - d_high, middle, periods_for(d_low + t0_low)))
    chosen = sorted(gaps, reverse=True)[:count]
    chosen.sort(key=lambda gap: gap[1], reverse=True)
    return [gap[1] for gap in chosen], [gap[2] for gap in chosen]


def lock_point(table, target=PERIOD):
    """vctrl at which the line delay crosses `target`, linear between the neighbouring points."""
    ordered = sorted(table)
    for (v_low, d_low), (v_high, d_high) in zip(ordered, ordered[1:]):
        if d_low >= target >= d_high and d_low != d_high:
            return v_low + (d_low - target) * (v_high - v_low) / (d_low - d_high)
    raise ExtractError("line: the delay never crosses one reference period inside the table")


def interpolate(table, x):
    ordered = sorted(table)
    if not ordered[0][0] <= x <= ordered[-1][0]:
        raise ExtractError(f"{x:.4g} lies outside the table")
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ordered[-1][1]


def extract_line(runner, vdd):
    coarse_levels = [vdd if level is None else level for level in COARSE_LEVELS]
    coarse_levels = [level for level in coarse_levels if level <= vdd]
    runs = [run_staircase(runner, "line_coarse", coarse_levels, [3] * len(coarse_levels), vdd)]
    if len(runs[0][0]) < 2:
        raise ExtractError(f"line: the coarse levels failed early ({runs[0][1][2]})")

    levels, periods = fine_levels(runs[0][0])
    runs.append(run_staircase(runner, "line_fine", levels, periods, vdd))
    points, dead, reasons = merge_line(runs)

    # a corner whose line dies early gets levels between the widest steps of its table
    if len(points) < LINE_POINTS:
        levels, periods = fill_levels(points, dead, LINE_POINTS - len(points))
        if levels:
            runs.append(run_staircase(runner, "line_fill", levels, periods, vdd))
            points, dead, reasons = merge_line(runs)

    # the floor to about 12 mV, as finely as the vcdl bench's bisection
    levels = refine_levels(points, dead)
    if levels:
        runs.append(run_staircase(runner, "line_floor", levels, [MAX_PERIODS] * len(levels), vdd))
        points, dead, reasons = merge_line(runs)
    return points, reasons


def refine_levels(points, dead):
    """The middle between the lowest passing level and the dead one under it, if they lie apart."""
    if not points or dead is None or points[0][0] - dead <= FLOOR_RESOLUTION:
        return []
    return [round((points[0][0] + dead) / 2, 4)]


def extract_t0(runner, floor, vdd):
    """Pre-stage delays under the line's floor and its own floor (0 V if it never stops)."""
    levels = t0_levels(floor)
    plan = plan_staircase(levels, [T0_PERIODS] * len(levels))
    runner.run("line", staircase_stimulus(plan), ["line.dat"], tag="line_t0")
    points, dead = measure_t0(line_columns(runner), plan, vdd)
    if dead is None:
        return points, 0.0, "t0 moved at every level down to 0 V"
    lowest = min((point[0] for point in points), default=floor)
    return points, lowest, f"t0 lost its edges at {dead:.4g} V"


def run_staircase(runner, tag, levels, periods, vdd):
    plan = plan_staircase(levels, periods)
    runner.run("line", staircase_stimulus(plan), ["line.dat"], tag=tag)
    return measure_line(line_columns(runner), plan, vdd)


def line_columns(runner):
    columns = runner.data("line.dat", ["v(refsrc)", "v(d0b)", "v(d8b)", "v(xline.t8)"])
    columns["time"] = next(iter(columns.values()))
    return columns


# Pump, preset and leakage

def sweep_table(columns, sign, vdd):
    """(vctrl, current) from a DC sweep of vhold, with the sign that makes the table positive."""
    scale = columns.get("v-sweep")
    if scale is None:
        raise ExtractError("DC sweep without a v-sweep column")
    if abs(scale[-1] - vdd) > 1e-3 or abs(scale[0]) > 1e-6:
        raise ExtractError(f"DC sweep runs from {scale[0]:.4g} to {scale[-1]:.4g} V, not 0 to VDD")
    if any(abs(held - vctrl) > 1e-3 for held, vctrl in zip(scale, columns["v(vctrl)"])):
        raise ExtractError("DC sweep: vctrl strays from the held value")
    return [(held, sign * value) for held, value in zip(scale, columns["i(vhold)"])]


LEAK_SPREAD = 2e-12


def leak_current(columns):
    """Mean vctrl and held current over the leakage window, which must be settled and smooth."""
    time = next(iter(columns.values()))
    current = columns["i(vhold)"]
    middle = (LEAK_FROM + LEAK_TO) / 2
    first = m.average(time, current, LEAK_FROM, middle)
    second = m.average(time, current, middle, LEAK_TO)
    mean = (first + second) / 2
    if abs(first - second) > 0.1e-12 + 0.1 * abs(mean):
        raise ExtractError(f"leakage still moves: {first:.3g} A, then {second:.3g} A")
    window = [value for moment, value in zip(time, current) if LEAK_FROM <= moment <= LEAK_TO]
    if max(window) - min(window) > LEAK_SPREAD + abs(mean):
        raise ExtractError(f"leakage current rings between {min(window):.3g} and {max(window):.3g} A")
    return m.average(time, columns["v(vctrl)"], LEAK_FROM, LEAK_TO), mean


def up_floor(columns):
    """Up floor current and its delay from a run with up set at UP_FLOOR_STEP_AT and held.

    Returns (floor current in A, delay in s, current before the floor opens in A). The floor
    and its delay are 0 when the held current rises by less than UP_FLOOR_LEAST after the
    switch has settled.
    """
    time = next(iter(columns.values()))
    current = columns["i(vhold)"]
    stop = time[-1]
    if stop < UP_FLOOR_STEP_AT + UP_FLOOR_EARLY[1] + 2 * UP_FLOOR_LATE:
        raise ExtractError(f"up floor: the run ends at {stop:.4g} s")
    start = UP_FLOOR_STEP_AT
    early = m.average(time, current, start + UP_FLOOR_EARLY[0], start + UP_FLOOR_EARLY[1])
    first = m.average(time, current, stop - UP_FLOOR_LATE, stop - UP_FLOOR_LATE / 2)
    second = m.average(time, current, stop - UP_FLOOR_LATE / 2, stop)
    late = (first + second) / 2
    if abs(second - first) > UP_FLOOR_LEAST / 2 + 0.05 * abs(late - early):
        raise ExtractError(f"up floor: the held current still moves at the end, {first:.4g} then {second:.4g} A")
    rise = late - early
    if rise < UP_FLOOR_LEAST:
        return 0.0, 0.0, early
    middle = early + rise / 2
    crossing = m.crossings(time, current, middle, True, rise / 4)
    opened = [moment for moment in crossing if moment > start + UP_FLOOR_EARLY[0]]
    if not opened:
        raise ExtractError("up floor: the held current never crosses half its rise")
    return rise, opened[0] - start, early


def extract_pump(runner, vdd, vddd, floor):
    stimulus = (f".csparam vdd_grid={vdd:.10g}\n.csparam vddd_grid={vddd:.10g}\n"
                f".csparam floor_v={UP_FLOOR_V:.10g}\n.csparam floor_stop={UP_FLOOR_STOP:.10g}\n"
                f".csparam leak_lo={floor:.10g}\n.csparam leak_hi={vdd:.10g}\n"
                f".csparam leak_points={LEAK_POINTS}\n")
    leak_files = [f"leak_{index}" for index in range(LEAK_POINTS)]
    runner.run("pump", stimulus, ["pump_up.dat", "pump_dn.dat", "up_floor.dat", "preset.dat"] + leak_files)
    names = ["v(vctrl)", "i(vhold)"]
    up = sweep_table(runner.data("pump_up.dat", names), 1, vdd)
    down = sweep_table(runner.data("pump_dn.dat", names), -1, vdd)
    preset = sweep_table(runner.data("preset.dat", names), 1, vdd)
    held = runner.data("up_floor.dat", names)
    if any(abs(value - UP_FLOOR_V) > 1e-3 for value in held["v(vctrl)"]):
        raise ExtractError("up floor: vctrl strays from the held value")
    leak = [leak_current(runner.data(name, ["v(vctrl)", "i(vhold)"])) for name in leak_files]
    return up, down, preset, leak, up_floor(held)


def tracking_up(up, floor_current, early):
    """The up table without the floor, and whether the floor had to be taken out.

    A DC sweep holds the floor open when its value at UP_FLOOR_V exceeds the current before
    the floor opens by more than half the floor. The floor is then taken out as the same
    current at every vctrl, so that the model adds it only once up has stayed set.
    """
    if floor_current <= 0:
        return up, False
    if interpolate(up, UP_FLOOR_V) - early < floor_current / 2:
        return up, False
    return [(vctrl, max(value - floor_current, 0.0)) for vctrl, value in up], True


def floor_note(current, delay, early, removed):
    if current <= 0:
        return (f"no up floor: with up held at {UP_FLOOR_V:g} V the current rose by less than "
                f"{UP_FLOOR_LEAST * 1e6:g} uA from {early * 1e6:.2g} uA, so up_floor_ua is 0")
    text = (f"up floor: {current * 1e6:.4g} uA at {UP_FLOOR_V:g} V, opening {delay * 1e9:.4g} ns "
            f"after up is set, added by the model at every vctrl")
    if removed:
        text += "; up_ua is the DC sweep less the floor, which the sweep holds open"
    return text


# Detector and pump at equal edges

def reset_pulses(columns, vdd, start):
    """Width of each up-and-dn overlap after `start`: the earlier fall less the later rise."""
    time = columns["time"]
    half, band = vdd / 2, 0.3 * vdd
    edges = {}
    for name in ("v(up)", "v(dn)"):
        rises = [t for t in m.crossings(time, columns[name], half, True, band) if t > start]
        falls = m.crossings(time, columns[name], half, False, band)
        edges[name] = [(rise, next((fall for fall in falls if fall > rise), None)) for rise in rises]
    count = min(len(edges["v(up)"]), len(edges["v(dn)"]))
    if count == 0:
        raise ExtractError("detector: no up and dn pulses after the settling time")
    widths = []
    for (up_rise, up_fall), (dn_rise, dn_fall) in zip(edges["v(up)"], edges["v(dn)"]):
        if up_fall is None or dn_fall is None:
            break
        width = min(up_fall, dn_fall) - max(up_rise, dn_rise)
        if not 0 < width < PERIOD / 2:
            raise ExtractError(f"detector: up and dn do not overlap near {up_rise:.4g} s")
        widths.append(width)
    if not widths:
        raise ExtractError("detector: no whole up and dn pulse after the settling time")
    return widths


DETECTOR_SETTLE = 31e-9
DETECTOR_CYCLES = 2


def extract_detector(runner, vdd, vlock):
    runner.run("detector", f".param vlock={vlock:.6g}\n", ["detector.dat"])
    columns = runner.data("detector.dat", ["v(up)", "v(dn)", "i(vhold)"])
    columns["time"] = next(iter(columns.values()))
    widths = reset_pulses(columns, vdd, DETECTOR_SETTLE)
    stop = DETECTOR_SETTLE + DETECTOR_CYCLES * PERIOD
    charge = m.average(columns["time"], columns["i(vhold)"], DETECTOR_SETTLE, stop) * (stop - DETECTOR_SETTLE)
    return sum(widths) / len(widths), charge / DETECTOR_CYCLES


# Lock window

WINDOW_LINE = re.compile(r"^window run (\d+) lead (\S+) lag (\S+) wide (\S+) (\S+)\s*$")


def window_runs(log):
    """(lead, lag, wide after the lead, wide after the lag) of each run the window deck printed."""
    runs = []
    for line in log.splitlines():
        found = WINDOW_LINE.match(line.strip())
        if not found:
            continue
        if int(found.group(1)) != len(runs):
            raise ExtractError(f"window: run {found.group(1)} is out of order")
        try:
            runs.append(tuple(float(found.group(index)) for index in range(2, 6)))
        except ValueError:
            raise ExtractError(f"window: cannot read '{line.strip()}'")
    return runs


def window_level(level, vdd):
    if not (abs(level) <= 0.2 * vdd or abs(level - vdd) <= 0.2 * vdd):
        raise ExtractError(f"window: wide is at {level:.3g} V, neither low nor high")
    return level > vdd / 2


def bisect_window(decide, runs=WINDOW_RUNS, span=WINDOW_SPAN_PS):
    """Lead and lag at which wide rises, from `runs` calls of decide(lead, lag).

    decide returns wide for a feedback lead of `lead` ps and for a lag of `lag` ps.
    """
    brackets = [[0.0, span], [0.0, span]]
    for _ in range(runs):
        middles = [(low + high) / 2 for low, high in brackets]
        wide = decide(middles[0], middles[1])
        for bracket, middle, flagged in zip(brackets, middles, wide):
            bracket[1 if flagged else 0] = middle
    results = []
    for name, (low, high) in zip(("lead", "lag"), brackets):
        if low == 0.0 or high == span:
            raise ExtractError(f"window: the {name} edge lies outside 0 to {span:.0f} ps")
        results.append((low + high) / 2)
    return results


def replay_window(runs, vdd):
    """Window from the deck's own bisection, checked step by step against bisect_window."""
    if len(runs) != WINDOW_RUNS:
        raise ExtractError(f"window: {len(runs)} runs printed, {WINDOW_RUNS} expected")
    pending = list(runs)

    def decide(lead, lag):
        run_lead, run_lag, wide_lead, wide_lag = pending.pop(0)
        if abs(run_lead - lead) > 0.01 or abs(run_lag - lag) > 0.01:
            raise ExtractError(f"window: the deck tried {run_lead:g} and {run_lag:g} ps, not {lead:g} and {lag:g}")
        return window_level(wide_lead, vdd), window_level(wide_lag, vdd)

    return bisect_window(decide)


def extract_window(runner, vdd):
    stimulus = f".csparam runs={WINDOW_RUNS}\n.csparam span={WINDOW_SPAN_PS:g}\n.csparam supply={{vdd}}\n"
    log = runner.run("window", stimulus, [])
    return replay_window(window_runs(log), vdd)


# vctrl on the filter

STEP_WINDOWS = {
    "running": (15e-9, 25e-9),
    "charged": (35e-9, 45e-9),
    "sleep": 45.3e-9,
    "held": 145e-9,
    "sleep_charged": 165e-9,
    "wake": 185e-9,
    "wake_run": 185.3e-9,
}
STEP_CHARGE = 2e-6 * PERIOD
RETURN_DELAY = 5e-9
SETTLED_FROM = 15e-9


def measure_step(columns, vdd):
    """Capacitance on vctrl running and in sleep, and the vctrl steps at sleep and wake."""
    time = next(iter(columns.values()))
    vctrl = columns["v(vctrl)"]
    w = STEP_WINDOWS
    running = m.average(time, vctrl, *w["running"])
    charged = m.average(time, vctrl, *w["charged"])
    held = m.value_at(time, vctrl, w["held"])
    held_charged = m.value_at(time, vctrl, w["sleep_charged"])
    at_wake = m.value_at(time, vctrl, w["wake"])
    if not (charged > running and held_charged > held):
        raise ExtractError("step: vctrl did not rise with the charge pulse")

    rises = m.crossings(time, columns["v(line_in)"], vdd / 2, True, 0.3 * vdd)
    started = m.first_after(rises, w["wake_run"])
    settled = m.average(time, vctrl, started + SETTLED_FROM, started + SETTLED_FROM + PERIOD)
    return {
        "c_vctrl": STEP_CHARGE / (charged - running),
        "c_vctrl_sleep": STEP_CHARGE / (held_charged - held),
        "step_sleep": held - charged,
        "step_wake": settled - at_wake,
        "step_wake_5ns": m.value_at(time, vctrl, started + RETURN_DELAY) - at_wake,
    }


def extract_step(runner, vdd, vlock):
    runner.run("step", f".param vlock={vlock:.6g}\n", ["step.dat"])
    return measure_step(runner.data("step.dat", ["v(vctrl)", "v(line_in)"]), vdd)


# Parameter file

def format_params(corner, scalars, tables, notes=()):
    """Text of the parameter file; checks every required item first."""
    for name in REQUIRED_SCALARS:
        if name not in scalars:
            raise ExtractError(f"missing scalar {name}")
    for name, value in scalars.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ExtractError(f"scalar {name} is not a finite number")
    floor = scalars["vctrl_floor_v"]
    vdd = scalars["vdd_v"]
    for name in REQUIRED_TABLES:
        if name not in tables:
            raise ExtractError(f"missing table {name}")
    t0_floor = scalars.get("t0_floor_v", floor)
    if not 0.0 <= t0_floor <= floor + 1e-9:
        raise ExtractError(f"t0_floor_v {t0_floor:.4g} lies outside 0 to {floor:.4g} V")
    for name, points in tables.items():
        check_table(name, points, t0_floor if name in T0_TABLES else floor, vdd)

    lines = [f"# generated by model/extract.py at corner {corner}"]
    lines += [f"# {note}" for note in notes]
    for name, value in scalars.items():
        lines.append(f"s {name} {value:.6g}")
    for name, points in tables.items():
        for vctrl, value in points:
            lines.append(f"t {name} {vctrl:.6g} {value:.6g}")
    return "\n".join(lines) + "\n"


def check_table(name, points, floor, vdd):
    if len(points) < MIN_TABLE_POINTS:
        raise ExtractError(f"table {name} has {len(points)} points, fewer than {MIN_TABLE_POINTS}")
    for vctrl, value in points:
        if not (math.isfinite(vctrl) and math.isfinite(value)):
            raise ExtractError(f"table {name} holds a value that is not finite")
    xs = [vctrl for vctrl, _ in points]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ExtractError(f"table {name} is not in increasing vctrl")
    if xs[0] > floor + 1e-9 or xs[-1] < vdd - 1e-9:
        raise ExtractError(f"table {name} does not cover {floor:.4g} to {vdd:.4g} V")
    if name in LINE_TABLES and xs[0] < floor - 1e-9:
        raise ExtractError(f"table {name} reaches below the floor")


# Driver

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_PROCESS"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ExtractError(f"not set: {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            raise ExtractError(f"{name} names no file: {values[name]}")
    if not os.path.isdir(values["SIGNOFF_DIR"]):
        raise ExtractError(f"SIGNOFF_DIR is no folder: {values['SIGNOFF_DIR']}")
    try:
        vdd = float(values["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", values["SIGNOFF_VDD"]))
    except ValueError:
        raise ExtractError("SIGNOFF_VDD is not a number")
    return values, vdd, vddd


def extract(out):
    values, vdd, vddd = environment()
    corner = values["SIGNOFF_CORNER"]
    runner = Runner(values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["SIGNOFF_DIR"])

    line, failure = extract_line(runner, vdd)
    if len(line) < MIN_TABLE_POINTS:
        raise ExtractError(f"line: {len(line)} levels passed, fewer than {MIN_TABLE_POINTS} ({failure})")
    if abs(line[-1][0] - vdd) > 1e-9:
        raise ExtractError("line: the level at VDD failed")
    floor = line[0][0]
    t0_below, t0_floor, t0_reason = extract_t0(runner, floor, vdd)
    delays = [(vctrl, delay) for vctrl, _, delay in line]
    vlock = lock_point(delays)
    kd = next((d_low - d_high) / (v_high - v_low) for (v_low, d_low), (v_high, d_high)
              in zip(delays, delays[1:]) if v_low <= vlock <= v_high)

    up, down, preset, leak, (floor_current, floor_delay, floor_early) = extract_pump(runner, vdd, vddd, floor)
    up, floor_removed = tracking_up(up, floor_current, floor_early)
    icp = (interpolate(up, vlock) + interpolate(down, vlock)) / 2
    if icp <= 0:
        raise ExtractError("pump: no current at the lock point")
    pulse, charge = extract_detector(runner, vdd, vlock)
    lead, lag = extract_window(runner, vdd)
    step = extract_step(runner, vdd, vlock)

    scalars = {
        "vdd_v": vdd,
        "period_ns": PERIOD * 1e9,
        "c_vctrl_pf": step["c_vctrl"] * 1e12,
        "reset_pulse_ps": pulse * 1e12,
        "offset_ps": charge / icp * 1e12,
        "window_lead_ps": lead,
        "window_lag_ps": lag,
        "step_sleep_mv": step["step_sleep"] * 1e3,
        "step_wake_mv": step["step_wake"] * 1e3,
        "vctrl_floor_v": floor,
        "t0_floor_v": t0_floor,
        "up_floor_ua": floor_current * 1e6,
        "up_floor_delay_ns": floor_delay * 1e9,
        "vctrl_lock_v": vlock,
        "kd_ns_per_v": kd * 1e9,
        "icp_lock_ua": icp * 1e6,
        "charge_fc": charge * 1e15,
        "c_vctrl_sleep_pf": step["c_vctrl_sleep"] * 1e12,
        "step_wake_5ns_mv": step["step_wake_5ns"] * 1e3,
    }
    tables = {
        "line_delay_ns": [(vctrl, delay * 1e9) for vctrl, _, delay in line],
        "t0_delay_ns": sorted([(vctrl, t0 * 1e9) for vctrl, t0 in t0_below] +
                              [(vctrl, t0 * 1e9) for vctrl, t0, _ in line]),
        "up_ua": [(vctrl, value * 1e6) for vctrl, value in up],
        "dn_ua": [(vctrl, value * 1e6) for vctrl, value in down],
        "leak_pa": [(vctrl, value * 1e12) for vctrl, value in leak],
        "preset_ua": [(vctrl, value * 1e6) for vctrl, value in preset],
    }
    step_ps = WINDOW_SPAN_PS / 2 ** WINDOW_RUNS
    notes = [
        f"process {values['SIGNOFF_PROCESS']}, {vdd:g} V, {values['SIGNOFF_TEMP']} C",
        "line delays are read at d0b and d8b, the detector's copies of t0b and t8b",
        f"vctrl_floor_v is the lowest level of the line table, under it: {failure or 'not run'}",
        f"t0_floor_v is the lowest level at which d0b still moved, read alone under the line's floor: {t0_reason}",
        floor_note(floor_current, floor_delay, floor_early, floor_removed),
        "c_vctrl_pf is 20 fC over the rise of vctrl averaged over a reference period, line running",
        "offset_ps is the net charge per cycle at equal edges over the mean DC pump current",
        f"the lock window is the middle of a {step_ps:g} ps bracket",
    ]
    text = format_params(corner, scalars, tables, notes)
    with open(out, "w") as handle:
        handle.write(text)

    cpu = ", ".join(f"{name} {seconds:.1f} s" for name, seconds in runner.cpu.items())
    print(f"extract {corner}: line {len(line)} points from {floor:.3f} V, t0 from {t0_floor:.3f} V, lock {vlock:.4f} V, "
          f"Kd {kd * 1e9:.1f} ns/V, pump {icp * 1e6:.2f} uA at lock")
    print(f"extract {corner}: offset {charge / icp * 1e12:.2f} ps, reset pulse {pulse * 1e12:.1f} ps, "
          f"window {lead:.1f} and {lag:.1f} ps, C {step['c_vctrl'] * 1e12:.3f} pF, "
          f"steps {step['step_sleep'] * 1e3:.2f} and {step['step_wake'] * 1e3:.2f} mV "
          f"({step['step_wake_5ns'] * 1e3:.2f} mV 5 ns after the restart)")
    print(f"extract {corner}: ngspice CPU {cpu}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args()
    try:
        extract(args.out)
    except (ExtractError, m.MeasureError, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
