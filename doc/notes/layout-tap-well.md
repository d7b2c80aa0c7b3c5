# Layout: N-tap at the end of the tap row

## What failed
The first GDS of layout/vcdl.tcl, with the tap buffers in a second row above the line, failed
`signoff run signoff/vcdl.toml --only drc,lvs` with 32 Magic errors of diff/tap.10 (N-well
overlap of N-tap below 0.18 um), all at the left end of the tap row.

## Cause
Every cell drew its tap strips and its well to its own edges, so cells that abut form one
continuous strip. Where a row ended with no end cell, as the tap row did, the N-tap reached the
well edge.

## Fix
The tap strips, their contacts and the local interconnect now stop 0.2 um short of each cell
edge, while the well and the metal1 rail still run to the edge. The same command then passed.
