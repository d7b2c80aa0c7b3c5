import os

import pytest

import spice_deck

ROOT = os.path.join(os.path.dirname(__file__), "..")
DECK = os.path.join(ROOT, "benches", "cp.sp")



def floor_block():
    """The up floor's measurement lines of the cp bench, from its alter of vhold to its last set."""
    lines = open(DECK).read().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("* up floor"))
    end = next(k for k in range(start, len(lines)) if lines[k].startswith('set floorns'))
    return "\n".join(lines[start:end + 1])


def measure(tmp_path, up, current):
    """Run the bench's floor lines on given PWL waveforms of up (V) and the current into vhold (A)."""
    deck = f"""* floor measurement on known waveforms
vup up 0 pwl({up})
iload 0 hold pwl({current})
vhold hold 0 0.3
vref refs 0 pulse(0 1.8 2n 100p 100p 4.9n 10n)
rref refs 0 1k
vfb fbs 0 pulse(0 0 2n 100p 100p 4.9n 10n)
rfb fbs 0 1k
.control
set vsup = 1.8
set vhalf = 0.9
{floor_block()}
echo "up_floor_ua = $floorua"
echo "up_floor_delay_ns = $floorns"
.endc
.end
"""
    figures = spice_deck.figures(spice_deck.run(tmp_path, deck, timeout=60), r"up_floor_\w+")
    return figures["up_floor_ua"], figures["up_floor_delay_ns"]


UP = "0 0 60n 0 60.1n 1.8"

# a 2 uA step as the switch closes, then the floor ramps from 64 ns to 0.6 uA at 74 ns
FLOOR = "0 0 60.2n 0 60.3n 2u 60.8n 2u 60.9n 0 64n 0 74n 0.6u"


def test_known_floor_and_delay(tmp_path):
    floor, delay = measure(tmp_path, UP, FLOOR)
    assert floor == pytest.approx(0.6, rel=0.01)
    assert delay == pytest.approx(69.0 - 60.05, abs=0.1)


def test_delay_counts_from_the_rising_up_only(tmp_path):
    late = "0 0 60n 0 60.1n 1.8 100n 1.8 100.1n 0"
    floor, delay = measure(tmp_path, late, FLOOR)
    assert delay == pytest.approx(8.95, abs=0.1)


def test_downward_current_fails(tmp_path):
    floor, delay = measure(tmp_path, UP, FLOOR.replace("0.6u", "-0.6u").replace("2u", "-2u"))
    assert floor < 0
    assert delay >= 1e9


def test_no_floor_fails(tmp_path):
    floor, delay = measure(tmp_path, UP, "0 0 60.2n 0 60.3n 2u 60.8n 2u 60.9n 0")
    assert delay >= 1e9


def test_missing_up_fails(tmp_path):
    floor, delay = measure(tmp_path, "0 0 200n 0", FLOOR)
    assert delay >= 1e9
