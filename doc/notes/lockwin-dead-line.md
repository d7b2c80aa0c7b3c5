# Lock window: clk_ready rose on a dead line

## What failed

The harmonic-wake run (`make long-harmonic`: loop bench at fast with vctrl pulled 0.3 V under its lock point during the sleep) woke with vctrl at 0.53 V, under the lowest vctrl at which t0 still swings. Neither detector input moved after the wake, yet clk_ready rose 133 ns after it and stayed high to the end of the run, 800 ns later.

## Cause

lockwin's four flags are flip-flops clocked by the t0 and t8 edges and reset while en is low, so wide read quiet from the sleep on. With no t0 edge the flags never changed, and the controller counted its eight quiet samples on the reference clock as it would for a locked loop.

## Fix

A fifth flip-flop (x5, D tied high, clocked by the same t0 edge as the mid-tap flags and reset by en) gives unseen, which goes into the first NOR of the OR as a third input. wide is therefore high from en rising until the first comparison, and a line that passes no edge after a wake keeps clk_ready low until por_n restarts the macro.

## A dead line with t8 high still read quiet

The model's held wakes from 0.3 to 0.6 V at tt and fast raised clk_ready early (7 and 6 rises, doc/notes/model-recovery-sweeps.md). Once the pre-stage's floor keeps t0b moving under the line's floor, unseen clears at the first t0b edge. The stopped line holds t8b high, t5b low and t6b high, so late samples t8b high, early is never clocked, and bad5 and bad6 read the levels of a good lock.

We replaced unseen with a flag that needs a t8b edge at every comparison. x5 renews a request at each t0b rising edge, and x6 copies it at each falling t8b edge, which answers it. x7 samples at the comparison whether the request was answered, and its inverted output dead goes into the first NOR in place of unseen. The flops reset with the request unanswered, so dead is high from en rising until the first comparison after a falling t8b edge, as unseen was. We use the falling edge because at lock it lies half a period from the t0b rising edge, so the two flops never race. A line that passes no edge keeps wide high at whichever level t8b stops.

x5 and x7 add one clock load on refi and x6 one on fbx. Two dummy inverters on fbi and one on refx keep the two inputs' loads equal, so lag moved from 186 to 144 ps at tt. The lockwin bench (`signoff sim signoff/lipclk.toml lockwin --corner C`) now holds t8b low, then high, then high and restarted at lock, and prints dead_line_errors (row lock_window_dead_line).

| Corner | window_lead_ps | window_lag_ps | errors | dead_line_errors |
|---|---|---|---|---|
| tt | 151.2 | 144.1 | 0 | 0 |
| slow | 202.7 | 188.7 | 0 | 0 |
| fast | 130.1 | 125.4 | 0 | 0 |

The lockwin of the previous commit gives dead_line_errors = 6 on the same bench at tt: every read of the case with t8b held high and the first two of the restarted case. tests/test_lockwin_deck.py runs the case's reads against a known wide, and a read that fails counts as an error.

The three more flip-flops raise lockwin's sleep current at fast from 0.032 to 0.044 uA against 0.1 uA (sleep bench).

With the model's lockwin changed the same way, the gap and wake sweeps at tt give no early rise (`signoff sim signoff/lipclk.toml model --corner tt`).
