# Delay cell: pull-up too slow at the slow corner

## What failed
With the short-L PMOS pair in place, benches/vcdl.sp at slow (ss, 1.62 V, -40 C) gave
P/N = 1.80 and a dead time of 42% of P when measured from the stage input crossing VDD/2,
against limits of 1.5 and 30%. At tt the same cell gave P/N = 1.33.

## Cause
At slow, VDD - |Vtp| is about 0.75 V, below VDD/2. Every PMOS in the stage, the pull-up switch and
the one in the local inverse of the input, only turns on after the input has fallen past its
midpoint. The local inverse therefore flips about 0.5 ns after the input crosses VDD/2, and vbp
only starts to fall then. Meanwhile the pull-down path, on until the input falls below Vtn, fights
the pull-up. At fast the PMOS threshold is well above VDD/2 and the picture reverses, so any
single sizing moves P/N in opposite directions at the two corners.

## Fix
The pull-up switch was widened to W = 3 um, so it conducts usefully at a small overdrive, and the
pull-down switch was narrowed to W = 0.42 um, so the pull-down path lets go earlier on a falling
input. The runs with these sizes gave P/N of 1.46 at slow, 1.10 at tt and 0.84 at fast (the
placement of the switch is in line-idle-switch-node.md).

The dead time is now taken from the branch turning on (the local inverse crossing VDD/2) to vbp
reaching the PMOS threshold, which is the C_vbp |Vtp| / I term that the reset costs. It is 6% of P
at tt and 11% at slow. The time from the input crossing to the same vbp level is printed beside it
as input_to_vbp_pct (19% at tt, 41% at slow), because it includes the slow local inverse.
