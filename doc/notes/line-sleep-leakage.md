# Line and reference buffer: sleep current from short-channel PMOS

## What failed
With run low and the reference stopped, benches/idle.sp at fast (ff, 1.98 V, 85 C) gave a supply
current (sleep_ua) of 2.39 uA for vcdl and refin together (2.25 uA in vcdl, 0.14 uA in refin),
against 0.8 uA for the two blocks.

## Cause
Single-device operating points at ff, 85 C, 1.98 V across the device, W = 1 um:

| L (um) | pfet off-current | nfet off-current | pfet on-current, share of L 0.15 |
|---|---|---|---|
| 0.15 | 52 nA | 0.05 nA | 100% |
| 0.18 | 2.5 nA | 0.004 nA | 92% |
| 0.25 | 0.003 nA | 0.005 nA | 61% |

Only the PMOS matter. Every PMOS that is off with the full supply across it in sleep was at
L = 0.15 um: the 3 um pull-up switch in each stage whose input is high, the diode switch and the
vbp reset in every stage, one PMOS in each tap buffer stage, and three PMOS in refin.

## First attempt
Lengthening those devices in place did not keep the timing. In hand-run vcdl decks the diode
switch alone at L = 0.25 um, still between the diode and vbp, raised the dead time at slow from
11% to 18% of P and P/N from 1.46 to 1.57, because its channel charge sits on vbp. A set with the
pull-up switch at L = 0.18 um, W = 3.3 um, the diode switch on the supply side and the other
blockers at L = 0.25 um gave 0.006 uA at fast but a first low phase of 3.74 ns at fast.

## Fix
| Device | Old W/L (um) | New W/L (um) |
|---|---|---|
| dcell pull-up switch M2 | 3 / 0.15 | 3.3 / 0.18 |
| dcell diode switch M6, moved to the supply side | 1 / 0.15 | 1.5 / 0.25 |
| dcell vbp reset M9 | 0.42 / 0.15 | 0.42 / 0.25 |
| tap buffer input PMOS | 0.84 / 0.15 | 1.68 / 0.25 |
| tap buffer output PMOS | 1.68 / 0.15 | 2.5 / 0.25 |
| refin run PMOS, line_in driver PMOS | 2 / 0.15 | 3 / 0.25 |

With the stage changes in line-period-mismatch.md and line-vctrl-step.md,
`signoff sim signoff/lipclk.toml idle --corner fast` on the schematics gave sleep_ua = 0.0053 uA
with the reference running through the stop and sleep_stopped_ua = 0.0059 uA with it stopped.
The first low phase after a 20 us stop was 5.04 ns in the same run, so the short first phase of
the first attempt did not come back with the starving PMOS pair resized.
