# Model: the revived line slips the detector on the harmonic wake

## What failed

`make model-long` replays each long transistor run in the real-number model. The harmonic wake at fast (vctrl pulled 0.3 V down in the sleep, `make long-harmonic`) relocked in 293 ns on transistors and in 643 ns in the model, outside the 20 % that the two must agree within. The other three runs agree within 10 % (doc/long-runs.md).

## Cause

Traced from the model's edges (a copy of tb/model_records_tb.sv and model/lipclk_model.sv with display lines, on build/model-long/fast/params.txt) and from the transistor run's d0b, d8b and vctrl:

- The model wakes at 0.585 V, the transistors at 0.567 V, and both lift vctrl with UP held, since t8 is dead and t0 still moves.
- The model's line revives at its static floor of 0.791 V with vctrl rising at up to 11 mV/ns. Its first t8 rises follow t0 rises launched near the floor, 18.3 and 15.8 ns earlier. Three cycles later vctrl is at 1.16 V and the next t8 rise comes 4.2 ns after its own cycle's t0 rise. The detector has slipped to the same cycle, so up leads at every comparison and vctrl runs to 1.95 V until the controller re-arms the detector after 32 wide samples, 390 ns after the wake.
- On transistors t8 first falls at 109 ns with vctrl at 0.756 V, under the floor that the static line bench reads, and the first t8 rise (128.0 ns) comes 9 ns after its t0 rise. The detector pairs correctly, vctrl overshoots to 0.957 V and comes back.

The model's line below its static floor is the part that differs from the circuit.

## Fix

Not made. The model is the slower side by one re-arm and relocks with no early rise, and the miss stays in signoff/pending (model_long_agreement).

The table's reader (model/long_table.py) also failed at first. signoff writes a run's --at values after the corner in its summary line ("gap slow tend=3500n: ..."), and the reader expected "gap slow: ...". It now takes those values, and tests/test_long_table.py holds the form that the runs print.
