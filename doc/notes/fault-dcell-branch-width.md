# Planted fault dcell_branch_width: no longer caught by line_gain

## What failed

CI on a clean clone of 541fd80 ran the planted fault tests/faults/dcell_branch_width.patch
(the bias branch's starving NMOS at a quarter of its width, in the schematic and in
layout/vcdl.tcl) and reported it uncaught: line_gain read 38.4 ns/V at tt with the fault,
inside its range of 30 to 80 ns/V, against 45.2 ns/V on the unfaulted line.

## Cause

The row was chosen for the cell whose branch reset vbp to VDD, where the branch current set
the pull-up's strength over the whole vctrl range and so the line's slope. On the clamped
cell (doc/notes/line-vbp-clamp.md) vbp starts from the clamp near VDD - |Vtp| and the
output-timed branch sets only how far it is pulled from there, so a weaker branch moves the
slope by 15 % and the line still locks at 10 ns. What it moves is the balance of the two
edges: each stage's pull-up slows and its pull-down, at the higher vctrl that the lock then
needs, speeds up.

Faulted extracted line, `signoff sim signoff/lipclk.toml vcdl --corner C` on a copy with the
patch applied (`patch -p1`, `make all`):

| corner | stage_ratio, faulted | stage_ratio, CI of 541fd80 | line_gain, faulted | line_delay_long_end, faulted |
|---|---|---|---|---|
| tt | 1.649 | 1.065 | 38.4 ns/V | 12.0 ns |
| slow | 1.738 | 1.479 | 27.9 ns/V | 25.9 ns |
| fast | 1.314 | 0.707 | 40.6 ns/V | 11.5 ns |

Stage delays at tt, faulted: the pull-up edges 1.56 to 1.58 ns and the pull-down edges 0.90
to 0.95 ns, against 1.18 to 1.31 ns for both on the unfaulted line.

## Fix

The fault now names stage_ratio (limits 0.7 to 1.5), which it takes out of range at tt and
slow. line_gain stays a row of the specification and judges the loop gain; it does not see
this fault on the clamped cell. The patch's context was refreshed to the current
xschem/dcell.sch and layout/vcdl.tcl, so it applies without offset or fuzz.

In the CI run of 03452ab the faults check passed with all three planted faults caught, this
one by stage_ratio.
