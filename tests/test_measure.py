import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m


def square(period, high, edge, start, stop, step, delay=0.0, vdd=1.8):
    """A trapezoid clock sampled on a grid: rises at delay + k*period."""
    time, value = [], []
    t = start
    while t <= stop + 1e-18:
        phase = (t - delay) % period
        if phase < edge:
            v = vdd * phase / edge
        elif phase < high:
            v = vdd
        elif phase < high + edge:
            v = vdd * (1 - (phase - high) / edge)
        else:
            v = 0.0
        time.append(t)
        value.append(v)
        t += step
    return time, value


def test_crossings_known_edges():
    time, value = square(10e-9, 5e-9, 100e-12, 0, 50e-9, 5e-12, delay=1e-9)
    rises = m.crossings(time, value, 0.9, rising=True, band=0.18)
    falls = m.crossings(time, value, 0.9, rising=False, band=0.18)
    assert rises[0] == pytest.approx(1.05e-9, abs=1e-12)
    assert len(rises) == 5
    assert falls[0] == pytest.approx(6.05e-9, abs=1e-12)
    assert rises[1] - rises[0] == pytest.approx(10e-9, abs=1e-12)


def test_crossings_ignore_ringing_inside_band():
    time = [0, 1, 2, 3, 4, 5]
    value = [0.0, 1.0, 0.85, 0.95, 1.8, 1.8]
    assert len(m.crossings(time, value, 0.9, rising=True, band=0.18)) == 1


def test_average_of_ramp_and_window_check():
    time = [0.0, 1.0, 2.0]
    value = [0.0, 2.0, 2.0]
    assert m.average(time, value, 0.0, 2.0) == pytest.approx(1.5)
    assert m.average(time, value, 1.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(m.MeasureError):
        m.average(time, value, 1.0, 3.0)
    with pytest.raises(m.MeasureError):
        m.average(time, value, 1.0, 1.0)


def test_phase_error_sign_and_size():
    reference = [10e-9, 20e-9, 30e-9]
    late = [moment + 30e-12 for moment in reference]
    early = [moment - 12e-12 for moment in reference]
    assert m.phase_errors(reference, late, 0, 40e-9) == pytest.approx([30e-12] * 3)
    assert m.phase_errors(reference, early, 0, 40e-9) == pytest.approx([-12e-12] * 3)
    with pytest.raises(m.MeasureError):
        m.phase_errors(reference, [], 0, 40e-9)


def test_periods_by_position_unequal():
    # four positions of 2.4, 2.6, 2.5, 2.5 ns, three groups
    pattern = [2.4e-9, 2.6e-9, 2.5e-9, 2.5e-9]
    edges = [0.0]
    for _ in range(3):
        for period in pattern:
            edges.append(edges[-1] + period)
    means = m.periods_by_position(edges, 4)
    assert means == pytest.approx(pattern)
    with pytest.raises(m.MeasureError):
        m.periods_by_position(edges[:6], 4)


def test_worst_deviation_either_order():
    assert m.worst_deviation([2.4e-9, 2.55e-9], 2.5e-9) == pytest.approx(-0.1e-9)
    assert m.worst_deviation([2.55e-9, 2.4e-9], 2.5e-9) == pytest.approx(-0.1e-9)
    assert m.worst_deviation([2.45e-9, 2.7e-9], 2.5e-9) == pytest.approx(0.2e-9)
    assert m.worst_deviation([2.7e-9, 2.45e-9], 2.5e-9) == pytest.approx(0.2e-9)
    with pytest.raises(m.MeasureError):
        m.worst_deviation([], 2.5e-9)


def test_narrowest_pulse():
    rises = [1.0, 10.0, 20.0]
    falls = [6.0, 10.8, 25.0]
    assert m.narrowest_pulse(rises, falls, 0, 30) == pytest.approx(0.8)
    with pytest.raises(m.MeasureError):
        m.narrowest_pulse(rises, falls, 40, 50)


def test_read_wrdata_good_and_bad(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a)\n 0 0\n 1e-9 1.8\n 2e-9 0\n")
    columns = m.read_wrdata(str(good), ["v(a)"])
    assert columns["v(a)"] == [0.0, 1.8, 0.0]

    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(good), ["v(b)"])
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "absent.dat"), ["v(a)"])

    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 0\n 1e-9 x1.8\n 2e-9 0\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(garbled), ["v(a)"])

    short = tmp_path / "short.dat"
    short.write_text(" time v(a)\n 0 0\n 1e-9\n 2e-9 0\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(short), ["v(a)"])

    backwards = tmp_path / "backwards.dat"
    backwards.write_text(" time v(a)\n 0 0\n 2e-9 1\n 1e-9 0\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(backwards), ["v(a)"])
