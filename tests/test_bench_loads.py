import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
LOADS = os.path.join(ROOT, "benches", "loads.sp")
LINE = os.path.join(ROOT, "build", "spice", "vcdl.spice")

SIZE = re.compile(r"\b([WL])=([0-9.]+)")
JUNCTION = re.compile(r"\b(ad|as|pd|ps)=([0-9.]+)")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words and words[0].startswith(".ends"):
            return body
        elif inside and words and not line.startswith("*"):
            body.append(line)
    raise ValueError(f"no subcircuit {name}")


def devices(lines):
    """MOS devices as (drain, gate, kind, W, L) from kit-model instance lines."""
    found = []
    for line in lines:
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        sizes = dict(SIZE.findall(line))
        if set(sizes) != {"W", "L"}:
            raise ValueError(f"device without W and L: {line}")
        kind = "p" if "pfet" in model else "n"
        found.append((words[1], words[2], kind, float(sizes["W"]), float(sizes["L"])))
    return found


def buffer_sizes(found, tap):
    """Sizes of the two buffers on a tap: first stage gated by the tap, second by its output."""
    first = [device for device in found if device[1] == tap]
    middles = {device[0] for device in first}
    second = [device for device in found if device[1] in middles]
    return sorted((1, d[2], d[3], d[4]) for d in first) + sorted((2, d[2], d[3], d[4]) for d in second)


def shared_sizes(text):
    found = devices(subckt(text, "tap_buffer"))
    return buffer_sizes(found, "a")


def test_shared_buffer_matches_every_tap_of_the_line():
    with open(LOADS) as handle:
        shared = shared_sizes(handle.read())
    with open(LINE) as handle:
        line = devices(subckt(handle.read(), "vcdl"))
    assert len(shared) == 4
    for tap in [f"t{k}" for k in range(9)]:
        assert buffer_sizes(line, tap) == sorted(shared * 2), tap


def test_shared_buffer_junctions_as_xschem_computes_them():
    with open(LOADS) as handle:
        lines = subckt(handle.read(), "tap_buffer")
    for line in lines:
        width = float(dict(SIZE.findall(line))["W"])
        junction = {key: float(value) for key, value in JUNCTION.findall(line)}
        assert junction["ad"] == pytest.approx(width * 0.29, rel=1e-3)
        assert junction["as"] == pytest.approx(width * 0.29, rel=1e-3)
        assert junction["pd"] == pytest.approx(2 * (width + 0.29), rel=1e-3)
        assert junction["ps"] == pytest.approx(2 * (width + 0.29), rel=1e-3)


def test_buffer_sizes_tell_a_changed_width():
    text = open(LOADS).read()
    shared = shared_sizes(text)
    changed = shared_sizes(text.replace("W=2.52", "W=1.26", 1))
    assert changed != shared


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        subckt("* nothing here\n", "tap_buffer")


def test_device_without_length_fails():
    with pytest.raises(ValueError):
        devices(["xp1 m a vdda vdda sky130_fd_pr__pfet_01v8 W=2.52 nf=1"])
