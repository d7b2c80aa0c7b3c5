# Delay cell: vbp clamp and an output-timed branch

## What failed

On the drawn line the vcdl configuration failed at slow. The line bench found its 10 ns line at 0.983 V, over the pump's window of VDD - 0.65 V = 0.970 V, after the tap buffers' input stages grew to 2.52/0.25 and 1.26/0.25. The vcdl bench on the same extracted line gave P/N of 1.52, 1.92 and 1.15 at tt, slow and fast, 6.64 ns at vctrl = VDD at slow and 480 uW of line power at tt.

## Cause

vbp was reset to VDD in every high half period, so each pull-up first waited for the branch to pull vbp down by |Vtp| through its own gate charge and the 6 fF of vbp wiring. The branch then stayed on for the whole low half period, which cost power at every corner. With the starving PMOS pair at four times its area (4/0.5 and 2/0.5, for mismatch) the wait would only have grown.

## Fix

The reset M9 now drains to the diode's source (pd), so vbp is reset through the diode to about VDD - |Vtp| and not to VDD. A PMOS M17 with its gate on the stage output sits in series with the branch, so the branch conducts only until the output has risen past VDD - |Vtp|. After that vbp falls to 0 V and the pull-up ends at full strength with no branch current.

The diode alone did not fix the level. It charges vbp in weak inversion, so vbp kept creeping upwards the longer the input stayed high. The line bench, which starts its one edge from an operating point, gave 10.52 ns at 0.97 V at slow while the periodic vcdl bench locked at 0.956 V. A small copy of the starving NMOS, M18 (0.42/2, gate vctrl), now pulls on vbp beside the diode. The clamp then settles within a nanosecond to the diode's voltage at about 7% of the branch current, after any idle time, and draws nothing in sleep, where vbp is held at 0 V. With M18 the line bench gives 0.948 V at slow, within 1 mV of the vcdl bench.

The local inverse's PMOS M11 sets when the branch turns on, because the falling input is a slow starved edge. Its width moves P/N in opposite directions at slow and fast, and 1.08 um is the width that holds both corners inside 0.7 to 1.5.

| M11 W (um), vbp clamp bias | P/N slow | P/N fast | Line power at fast |
|---|---|---|---|
| 2, none | 1.53 | 0.72 | |
| 2, M18 0.42/2 | 1.42 | 0.60 | 736 uW |
| 2, M18 0.42/4 | 1.46 | 0.64 | 716 uW |
| 4, M18 0.42/4 | 1.44 | 0.57 | 766 uW |
| 0.84, M18 0.42/2 | 1.53 | 0.76 | 672 uW |
| 1.2, M18 0.42/2 | 1.47 | 0.69 | 699 uW |
| 1.08, M18 0.42/2 (kept) | 1.48 | 0.71 | 690 uW |

The rows with M18 0.42/4 and with M11 at 4, 0.84, 1.2 and 1.08 come from hand decks: the extracted line of the drawn cell with those devices edited into the netlist, run with the vcdl bench. The kept row was then drawn and simulated through signoff (below).

## Figures

`signoff sim signoff/lipclk.toml vcdl --corner C` and `... idle --corner C` on the extracted vcdl, and the line bench of `signoff run -j 2 signoff/vcdl.toml` (SIGNOFF PASS):

| Figure | tt | slow | fast | Before, tt, slow, fast |
|---|---|---|---|---|
| lock vctrl, line bench | 0.879 V | 0.948 V | 0.853 V | 0.901, 0.983, 0.875 V |
| P/N (0.7 to 1.5) | 1.065 | 1.479 | 0.707 | 1.52, 1.92, 1.15 |
| dead time (30% of P) | 0% | 0% | 0% | |
| line delay at vctrl = VDD (1 to 5 ns) | 3.86 ns | 5.73 ns | 2.99 ns | 4.37, 6.64, 3.34 ns |
| line power (330 uW at tt) | 388 uW | 279 uW | 690 uW | 480, 392, 720 uW |
| line gain | 45.2 ns/V | 34.5 ns/V | 47.5 ns/V | |
| idle dependence (20 ps) | 4.9 ps | 6.3 ps | 1.9 ps | |
| first low phase (4 to 6 ns) | 4.97 ns | 5.19 ns | 4.69 ns | |

The vcdl bench finds its periodic lock at 0.878, 0.947 and 0.851 V. The sleep current of the line and refin stays at femtoampere to nanoampere level (0.0057 uA at fast, idle bench), since every new path is blocked by the enable or by vbp held at 0 V in sleep.

## Still missed

- line_delay_short_end at slow, 5.73 ns against 5 ns. The attempts are the M11 and M18 rows above (best 5.73 ns) and the earlier ones in line-extracted-pull-up.md.
- line_power at tt, 388 uW against 330 uW. Timing the branch by the output took the drawn line from 480 to 376 uW at tt (M11 at 2, no M18), M18 at 0.42/2 added 22 uW, and M11 at 1.08 took 10 uW back (398 to 388 uW). The tap buffers' larger input stages and 1017 fF of drawn wiring switch at 100 MHz whatever the branch does.
- restart_shift, a stretch row, moved from -25.6 and -46.8 ps at tt and slow to 77.1, 30.7 and 128.9 ps at tt, slow and fast. The first t8 edge after a stop now comes late, and the cause is not yet found.
