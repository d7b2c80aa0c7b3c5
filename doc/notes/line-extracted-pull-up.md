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
3. Branch NMOS copy wider than the starving NMOS (M8 at W 4 and at W 5, L 2, in xschem/dcell.sch and as branch_starve_n in layout/vcdl.tcl). The larger branch current pulls vbp down sooner and, through the 2:1 mirror, raises the pull-up current. The vcdl bench ran on the extracted line at each corner (`signoff sim signoff/lipclk.toml vcdl --corner C --out build/signoff/NAME`), and the idle bench at tt (`signoff sim signoff/lipclk.toml idle --corner tt --out build/signoff/NAME`). The row grows from 19.97 um to 20.98 um (W 4) and 21.98 um (W 5) because the branch NMOS is now the tallest device. Each cell gives tt, slow and fast.

   | Figure | W 3 (kept) | W 4 | W 5 |
   |---|---|---|---|
   | P/N | 1.62, 2.11, 1.19 | 1.39, 1.94, 0.95 | 1.27, 1.86, 0.80 |
   | dead time, % of P | 9.3, 14.7, 3.3 | 9.3, 14.2, 2.8 | 9.3, 14.2, 2.3 |
   | line delay at vctrl = VDD | 3.89, 5.94, 2.95 ns | 3.84, 5.89, 2.90 ns | 3.83, 5.88, 2.89 ns |
   | lock vctrl | 0.871, 0.947, 0.845 V | 0.845, 0.924, 0.816 V | 0.833, 0.914, 0.799 V |
   | floor margin (vctrl_floor_margin_v) | 0.098, 0.153, 0.088 V | 0.066, 0.120, 0.055 V | 0.055, 0.109, 0.033 V |
   | line gain kd | 50.0, 36.0, 53.6 ns/V | 52.9, 38.2, 57.4 ns/V | 53.8, 38.8, 58.4 ns/V |
   | line power | 428, 362, 642 uW | 460, 379, 695 uW | 496, 394, 747 uW |

   The line delay at vctrl = 0.5 V stayed above the 100 ns window at every corner. At tt the idle bench gave, for W 3 and W 4, idle_shift_ps 0.28 and -0.08, restart_shift_ps -25.6 and -15.7, first_low_ns 5.29 and 4.87 and vctrl_step_mv -27.6 and -29.0. With W 4 the vcdl configuration passed (`signoff run signoff/vcdl.toml`, SIGNOFF PASS with DRC, LVS, the extracted line bench and its planted fault).

   W 4 brings P/N under 1.5 at tt and loses none of the rows that the vcdl and idle benches meet, at 32 uW more line power at tt. It was not kept, because the floor margin falls by 33 mV at every corner. The lock point drops by 23 to 29 mV and the floor rises by 4 to 10 mV, and at slow the margin goes from 0.153 V to 0.120 V, while a gap of four reference periods already takes 177 mV there. The line is held at 4N + 4P = 10 ns, so a smaller P/N means a longer N at lock, and the floor is set by how long N may get. Any faster pull-up at the same pull-down brings this trade.

   The pull-up at slow is mostly not set by the branch current. The time from the input crossing VDD/2 to vbp reaching the PMOS threshold is 50% of P at slow (33% at tt, 19% at fast), and the dead time is only 14.7% of P, so about 35% of P (0.6 ns at slow) goes to the local inverter raising inb through its 6.7 fF of wiring. The line delay at vctrl = VDD barely moved with the branch width for the same reason.

## Status

stage_ratio is met at every corner on the redrawn line (1.065, 1.479 and 0.707 at tt, slow and fast). vbp is now clamped near VDD - |Vtp| instead of reset to VDD, the branch is timed by the stage's output, and the local inverse's PMOS sets when the branch turns on, see line-vbp-clamp.md. line_delay_short_end (5.73 ns at slow) and line_power (388 uW at tt) are still missed and stay in signoff/pending.
