# Tap buffer input stage at three times the minimum width

Every tap t0..t8 drives two tap buffers, and the input stage of each sets where the buffer decides on a slow tap edge. Its threshold offset went straight into the output period spread (194.3 ps worst of 16 mismatch samples against 200 ps, a per-sample sigma of 47.7 ps). The input stages are now 2.52/0.25 (PMOS) and 1.26/0.25 (NMOS) instead of 1.68/0.25 and 0.84/0.25, on every tap alike, in xschem/vcdl.sch and as tap_first_p and tap_first_n in layout/vcdl.tcl. The output stages and the loads on the B outputs are as before.

## What it costs

Each tap now carries half as much tap-buffer gate again, so the line is slower at a given vctrl and locks higher. On the drawn line (`signoff sim signoff/lipclk.toml vcdl --corner C --out build/signoff/vcdl_C`, extracted vcdl, with the pre-stage floor in place):

| Figure | tt | slow | fast | Before, tt, slow, fast |
|---|---|---|---|---|
| vctrl at lock | 0.901 V | 0.983 V | 0.875 V | 0.871, 0.947, 0.845 V |
| line delay at vctrl = VDD | 4.37 ns | 6.64 ns | 3.34 ns | 3.89, 5.94, 2.95 ns |
| P/N | 1.52 | 1.92 | 1.15 | 1.62, 2.11, 1.19 |
| line power | 480 uW | 392 uW | 720 uW | 428, 362, 642 uW |
| line gain at lock | 43.8 ns/V | 26.7 ns/V | 46.9 ns/V | 50.0 ns/V at tt |

At slow the lock point is now above VDD - 0.65 V (0.97 V), the top of the pump's window. `signoff run signoff/vcdl.toml` fails there: its line bench, which searches only inside the window, ends at 10.383 ns against 10.02 ns. The line needs to be faster at slow, from the stage (the starving devices and the wiring on vbp and the taps) rather than from the taps, whose size is what cuts the spread.

## Not run

The period bench (16 mismatch samples at tt, about 43 CPU minutes) was not run on this line, so the spread that the larger input stage buys is not measured here.
