# Layout: port labels left beside their risers

## What failed
After the metal3 risers were moved from the column centres to the column edges,
`signoff extract signoff/vcdl.toml` reported that the layout did not match: every port t0b..t8b
lacked one nfet_01v8 and one pfet_01v8 source or drain, and the layout had 144 nets against 131.

## Cause
The top cell put each port label on a small piece of metal3 over the riser, at a position
computed from the column centre. With the riser on the column edge the piece sat on nothing,
so each label named a floating net and the tap output went unnamed.

## Fix
The risers and the labels now take their position from one procedure (column_edge in
layout/vcdl.tcl), so they cannot drift apart. LVS matched again (242 devices and 18 ports).
