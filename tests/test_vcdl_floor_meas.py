import os

import pytest

import spice_deck

ROOT = os.path.join(os.path.dirname(__file__), "..")
DECK = os.path.join(ROOT, "benches", "vcdl.sp")

PERIOD = 10e-9
EDGE = 50e-12


def trace_block():
    """The vcdl bench's lines that follow an edge through the taps, from their comment to .endc."""
    lines = open(DECK).read().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("* Periodic t0 to t8 delay"))
    end = next(k for k in range(start, len(lines)) if lines[k].startswith(".endc"))
    return "\n".join(lines[start:end])


def pwl(rest_high, times):
    """A 0 to 1.8 V PWL that starts at its rest level and toggles at each time."""
    level = 1.8 if rest_high else 0.0
    points = [(0.0, level)]
    for moment in sorted(times):
        points.append((moment, level))
        level = 1.8 - level
        points.append((moment + EDGE, level))
    return " ".join(f"{t:.4e} {v}" for t, v in points)


def line(stage_delays, swallowed_from=None, stuck=()):
    """Taps of a line fed a 100 MHz t0 that first rises at 5 ns. Taps from swallowed_from on miss
    the first pulse, as a line at its floor does; a stuck tap never moves."""
    rises = [5e-9 + PERIOD * n for n in range(10)]
    edges = {0: sorted(rises + [r + PERIOD / 2 for r in rises])}
    for tap in range(1, 9):
        delay = stage_delays[tap - 1]
        edges[tap] = [t + delay for t in edges[tap - 1]]
        if swallowed_from is not None and tap == swallowed_from:
            edges[tap] = edges[tap][2:]
    sources = []
    for tap in range(9):
        times = [] if tap in stuck else edges[tap]
        sources.append(f"v{tap} t{tap} 0 pwl({pwl(tap % 2 == 1, times)})")
    return "\n".join(sources)


def measure(tmp_path, taps, floor=0.8):
    deck = f"""* floor delay measurement on known taps
.subckt taps
{taps}
.ends
xline taps
vctl vctrl 0 0
rctl vctrl 0 1k
.control
* as in the bench, the levels live in the const plot and transients have run before the lines
setplot const
let fhi = {floor}
let vh = 0.9
let v90 = 1.62
let v10 = 0.18
tran 1n 10n
{trace_block()}
.endc
.end
"""
    stdout = spice_deck.run(tmp_path, deck)
    return spice_deck.figures(stdout, "delay_floor_ns|line_delay_long_ns"), stdout


def test_known_delay_with_the_first_pulse_swallowed(tmp_path):
    figures, _ = measure(tmp_path, line([1.7e-9] * 8, swallowed_from=5))
    assert figures["delay_floor_ns"] == pytest.approx(13.6, abs=0.05)
    assert figures["line_delay_long_ns"] == pytest.approx(13.6, abs=0.05)


def test_unequal_stages_add_up_in_either_order(tmp_path):
    slow_first = [3.0e-9, 1.0e-9] * 4
    fast_first = [1.0e-9, 3.0e-9] * 4
    first, _ = measure(tmp_path, line(slow_first))
    second, _ = measure(tmp_path, line(fast_first))
    assert first["delay_floor_ns"] == pytest.approx(16.0, abs=0.05)
    assert second["delay_floor_ns"] == pytest.approx(16.0, abs=0.05)


def test_a_floor_under_half_a_volt_takes_the_long_end_at_half_a_volt(tmp_path):
    figures, _ = measure(tmp_path, line([1.7e-9] * 8), floor=0.45)
    assert figures["delay_floor_ns"] == pytest.approx(13.6, abs=0.05)
    assert figures["line_delay_long_ns"] == pytest.approx(13.6, abs=0.05)


def test_a_stage_of_half_a_period_is_a_dropped_edge(tmp_path):
    delays = [1.7e-9] * 8
    delays[3] = 5.5e-9
    figures, stdout = measure(tmp_path, line(delays))
    assert "delay_floor_ns" not in figures
    assert "no edge followed through every tap" in stdout


def test_a_stuck_tap_leaves_no_figure(tmp_path):
    figures, stdout = measure(tmp_path, line([1.7e-9] * 8, stuck=(8,)))
    assert figures == {}
    assert "no edge followed through every tap" in stdout
