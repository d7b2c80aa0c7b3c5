# Model: recovery from gaps and low wakes

## What failed

The model bench's recovery sweeps (`signoff sim signoff/lipclk.toml model --corner tt`) miss all three of their rows at tt. They give 5000 ns for the worst gap and the worst held wake, which stands for no relock within 5 us, and 7 early rises of clk_ready.

| Sweep | Cases | No relock within 5 us | Early rises |
|---|---|---|---|
| Gaps of 1 to 1000 periods, 8 phases | 120 | 38 | 0 |
| Wakes from 0.3 V to 1.8 V held | 31 | 9 | 7 |

Gaps of one period all relocked (worst 190 ns). From two to fifty periods, the gaps that start at 3/16 and 5/16 of a period never relocked, and the other six phases did. Gaps of 500 and 1000 periods left vctrl at 0.418 and 0.389 V, and none of them relocked within 5 us. Every held wake from 0.3 V to 0.6 V raised clk_ready early, and the wakes from 0.65 V to 0.80 V that failed raised no early clk_ready but never relocked.

## Causes

There are three separate causes. None of them comes from the model's own bench, and each is in a block outside the model.

1. The up current below the line's floor is subthreshold. With the pump of this commit it is 0.17 uA at 0.5 V and 16 nA at 0.4 V at tt, so vctrl climbs back from the depth of a long gap about as slowly as the held DN took it down. The relock time then grows with the gap (655 ns after 50 missing periods, 10.1 us after 1000 in a run with a 20 us limit). This is the case for the pump's up floor, which the model adds as soon as the pump deck measures one.
2. A dead line is invisible to lockwin when t8 stays high. The stopped line sits with t8b high, t5b low and t6b high. After a wake below the floor the pre-stage's floor keeps t0b moving, so the unseen flag clears at the first t0b edge. late samples t8b high, early is never clocked, and bad5 and bad6 read the stopped line's levels as a good lock. wide is then low and the controller counts eight quiet samples, so clk_ready rises about 135 ns after the wake on a line that passes no edge. The transistor lockwin has the same flags (notes/lockwin-dead-line.md), so it should behave the same way. The long-wake-low run will show whether it does.
3. A revived line can overshoot into the short-delay end. We traced the held wake from 0.65 V at tt. With t8 dead, up stays set and vctrl rises at about 6 mV/ns near the floor. It passed the 0.90 V lock point before the first edge launched after the revival reached t8, and the line was then shorter than one period. From there every t0b edge set up and its own t8b edge cleared it, so vctrl ran to VDD and stayed there, with wide high and clk_ready low. Only por_n recovers from this state. The gap failures at 3/16 and 5/16 of a period fit the same picture, but we did not trace them one by one.

## Fix

None was made here, because the causes lie in the pump, lockwin and the recovery scheme itself. The model carries the design as it stands. Three changes would address them: an up floor of a few tenths of a microampere, a lockwin flag that needs a t8b edge at every comparison, and a limit on how far vctrl can climb while t8 is dead (or a detector re-arm by the controller after a run of wide samples, so the first pulse after the revival is a DN again).

## Bench error fixed on the way

The first version of the wake sweep held vctrl at the moment sleep rose. The edges still in flight then froze wherever they were, and the dead line's state depended on the sleep phase. The transistor bench holds vctrl from 3 us into the sleep, after the stopped line has settled. The sweep now holds from 200 ns into the sleep.
