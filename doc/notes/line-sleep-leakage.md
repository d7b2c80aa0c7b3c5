# Line and reference buffer: sleep current from short-channel PMOS

## What failed
With run low and the reference stopped, benches/idle.sp at fast (ff, 1.98 V, 85 C) gives a supply
current (sleep_ua) of 2.39 uA for vcdl and refin together (2.25 uA in vcdl, 0.14 uA in refin),
against an aim of 0.8 uA for the two blocks.

## Cause
At ff and 85 C an off pfet_01v8 at L = 0.15 um leaks 57 nA per um of width. At L = 0.18 um it
leaks 1.4 nA per um and at L = 0.25 um 2 pA per um, while its saturation current falls to 92%
and 62% of the 0.15 um value (single-device operating points at ff, 85 C). Every PMOS that is off
with the full supply across it in sleep is at L = 0.15 um: the 3 um pull-up switch in each stage
whose input is high, the diode switch and the vbp reset in every stage, one PMOS in each tap
buffer stage, and the first inverter, the NOR input buffer and the NOR pull-up in refin. The NAND
PMOS of each stage, the starving PMOS and the diode are on or have no voltage across them in
sleep.

## Sizes tried
Lengthening those devices in place did not keep the timing at slow (ss, 1.62 V, -40 C). In
hand-run vcdl decks the diode switch alone at L = 0.25 um raised the dead time from 11% to 18%
of P and P/N from 1.46 to 1.57. Its channel charge sits on vbp, which the branch must discharge
before the pull-up starts. With the switch moved between the supply and the diode, where that
charge is on a node that stays near VDD, the dead time at slow was 7%. The pull-up switch at
L = 0.25 um gave P/N of 1.53 to 1.64 at slow, because its threshold rises with L and it turns on
late on a falling input. At L = 0.18 um (W = 3.3 um) it still leaks about 40 times less.

The best set had the pull-up switch at L = 0.18 um, W = 3.3 um, the starving PMOS at W = 1.2 um,
the diode switch on the supply side at L = 0.25 um, W = 1.5 um, the vbp reset at L = 0.25 um, the
tap buffer PMOS at L = 0.25 um (W = 0.84 and 2.5 um) and the refin PMOS at L = 0.25 um, 1.5 times
wider. It gave sleep_ua = 0.006 uA at fast and passed every vcdl row at slow, but at fast the
first low phase after a 20 us stop was 3.74 ns (limit 4 ns) and the lock search ended at
9.948 ns (limit 9.98 ns), with P/N at 0.73. Going back to W = 1 um on the starving PMOS only
raised the first low phase to 3.95 ns. The P/N spread between slow and fast grows with the
longer switches, so a single sizing did not meet both ends.

## Status
The schematics keep the L = 0.15 um devices and the sleep current above. The sleep_ua figure
stays in benches/idle.sp.
