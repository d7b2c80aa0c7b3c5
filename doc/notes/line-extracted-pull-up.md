# Drawn line: slow pull-up and line power after extraction

## What failed

With the line drawn (layout/vcdl.tcl) and extracted by signoff, the vcdl bench (`signoff sim signoff/lipclk.toml vcdl --corner C --out build/signoff/vcdl_C`, extracted vcdl with the schematic refin) missed three of its own budget rows that the schematic met:

| Figure | tt | slow | fast | Schematic tt, slow, fast |
|---|---|---|---|---|
| P/N (0.7 to 1.5) | 1.62 | 2.11 | 1.19 | 1.12, 1.46, 0.86 |
| dead time, % of P | 9.3 | 14.7 | 3.3 | 4.8, 8.7, 0.9 |
| line delay at vctrl = VDD (1 to 5 ns) | 3.89 ns | 5.94 ns | 2.95 ns | 3.04, 4.48, 2.39 ns |
| lock vctrl | 0.871 V | 0.947 V | 0.845 V | 0.876, 0.926, 0.866 V |
| line power (330 uW at tt) | 428 uW | 362 uW | 642 uW | 272, 217, 474 uW |

These figures are with the starving NMOS and its branch copy at W 3, L 2 (below).

## Cause

Magic extracts 712 fF of wiring in the row (vcdl.wiring_fF), about 9 fF on each tap, 5.9 fF on each vbp and 6.7 fF on each inb, against the 3 fF a tap that the schematic carried. The line's switching power grows with it. The pull-up suffers most, because vbp must fall through the extra charge before the starving PMOS conducts (the dead time doubles) and the output and px nodes carry the tap wiring.

## Attempts

1. Starving NMOS and branch copy from W 2 to W 3 (L 2). Before it the extracted line could not reach 10 ns inside the window at slow (12.86 ns at vctrl = 0.97 V, `signoff run -j 2 signoff/vcdl.toml`). After it the vcdl configuration passes (SIGNOFF PASS, lock_point 10.000 ns at 0.947 V at slow). Kept.
2. Starving PMOS from W 2 to W 3 (mirror 3:1). P/N went from 2.11 to 2.17 at slow, 1.62 to 1.55 at tt and 1.19 to 1.07 at fast, the dead time at slow rose to 16.8%, and the floor margin at tt fell from 0.098 to 0.077 V. The pull-up at slow is not set by the mirror ratio, so this was not kept.

## Status

stage_ratio (tt and slow), line_delay_short_end (slow) and line_power (tt) are listed in signoff/pending. The next step is a tighter layout of the stage outputs and vbp (shorter metal4 and metal3 runs), which removes the cause rather than sizing around it.
