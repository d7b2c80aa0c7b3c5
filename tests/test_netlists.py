import glob
import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
NETLISTS = sorted(glob.glob(os.path.join(ROOT, "build", "spice", "*.spice")))


def definitions(text, source):
    """Each .subckt of a netlist as name -> body lines, continuation lines joined."""
    found, name, body = {}, None, []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[:1] == [".subckt"]:
            if name is not None:
                raise ValueError(f"{source}: .subckt {words[1]} inside {name}")
            name, body = words[1], [" ".join(words)]
        elif words[:1] == [".ends"]:
            if name is None:
                raise ValueError(f"{source}: .ends without .subckt")
            found[name] = body
            name = None
        elif name is not None and line and not line.startswith("*"):
            body.append(" ".join(words))
    if name is not None:
        raise ValueError(f"{source}: .subckt {name} never ends")
    return found


def conflicts(netlists):
    """Names defined differently in two netlists; ngspice keeps the first definition it reads."""
    seen, bad = {}, []
    for source, text in netlists:
        for name, body in definitions(text, source).items():
            if name in seen and seen[name][1] != body:
                bad.append((name, seen[name][0], source))
            seen.setdefault(name, (source, body))
    return bad


def test_netlists_were_built():
    assert len(NETLISTS) >= 9


def test_a_child_carried_by_two_blocks_is_the_same_everywhere():
    netlists = [(path, open(path).read()) for path in NETLISTS]
    assert conflicts(netlists) == []


DFF = ".subckt dff d ck q vdda vssa\nxm1 q d vssa vssa nfet W=1\n.ends\n"


def test_a_changed_child_is_found_in_either_order():
    changed = DFF.replace("W=1", "W=2")
    assert conflicts([("pfd", DFF), ("lockwin", changed)]) == [("dff", "pfd", "lockwin")]
    assert conflicts([("lockwin", changed), ("pfd", DFF)]) == [("dff", "lockwin", "pfd")]
    assert conflicts([("pfd", DFF), ("lockwin", DFF)]) == []


def test_an_unterminated_subcircuit_fails():
    with pytest.raises(ValueError):
        definitions(".subckt dff d ck q\nxm1 q d 0 0 nfet\n", "broken")
