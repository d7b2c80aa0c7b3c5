# Lock window: clk_ready rose on a dead line

## What failed

The harmonic-wake run (`make long-harmonic`: loop bench at fast with vctrl pulled 0.3 V under its lock point during the sleep) woke with vctrl at 0.53 V, under the lowest vctrl at which t0 still swings. Neither detector input moved after the wake, yet clk_ready rose 133 ns after it and stayed high to the end of the run, 800 ns later.

## Cause

lockwin's four flags are flip-flops clocked by the t0 and t8 edges and reset while en is low, so wide read quiet from the sleep on. With no t0 edge the flags never changed, and the controller counted its eight quiet samples on the reference clock as it would for a locked loop.

## Fix

A fifth flip-flop (x5, D tied high, clocked by the same t0 edge as the mid-tap flags and reset by en) gives unseen, which goes into the first NOR of the OR as a third input. wide is therefore high from en rising until the first comparison, and a line that passes no edge after a wake keeps clk_ready low until por_n restarts the macro.
