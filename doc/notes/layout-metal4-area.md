# Layout: metal4 stub below minimum area

## What failed
After the metal4 line between stages was narrowed from 0.4 um to 0.34 um,
`signoff run signoff/vcdl.toml --only drc,lvs` failed met4.4a in Magic and m4.4a in KLayout
(area below 0.24 um2) at the right end of the row.

## Cause
Each stage draws a short metal4 piece from its output riser to its right edge, which the tap
buffers' metal4 continues. The load dummy stage xdummy has no tap buffers after it, so its piece
stands alone, and at 0.65 um by 0.34 um it is too small.

## Fix
The piece now starts 0.3 um before the riser instead of 0.2 um, which makes it 0.255 um2.
