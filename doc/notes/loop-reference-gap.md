# Loop: a four-period reference gap kills the line at slow

## What failed

`make long-gap4` removes four rising edges of the reference while the loop is locked at slow. vctrl fell from 0.946 V to 0.770 V during the gap and on to 0.573 V after it, and the line passed no edge again. clk_ready fell 56 ns after the reference returned and never rose falsely, but the loop did not relock by itself (doc/long-runs.md). The architecture asks for a relock after a gap of up to four periods.

## Cause

The last edge before the gap is fb's, so DN stays set until the next ref edge reaches t0. The drop is about 44 mV a missing period at slow, against the 30 mV of the budget, because the second replica copy doubled the pump current to halve the pump's time offset (pump-offset-at-lock.md). Four periods take vctrl past the lowest vctrl at which t0 still swings, 0.153 V under the lock point at slow (line-vctrl-floor.md). Once t0 stops, neither detector input moves, and only the preset can bring vctrl back.

## Status

Not fixed. Three ways out were weighed and none was built.

- A larger filter capacitor halves the drop but also the loop gain. The cold lock at slow (573 ns, mostly the slew from VDD to the lock point) would pass its 800 ns limit.
- A limit on the length of a DN pulse breaks the pairing of ref and fb edges after the gap, so the loop would pull towards the wrong edge.
- A controller that presets again after a long run of wide samples conflicts with the specification, which allows the preset after power-on reset only.

The harmonic-wake run (`make long-harmonic`) ends in the same state, with vctrl 0.3 V under its lock point at wake. Both cases stay in signoff/pending, as reference_gap and harmonic_wake. After a fifty-period gap por_n restarts the macro as the Sequences of the architecture ask (`make long-gap50`).
