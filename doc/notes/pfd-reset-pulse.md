# Detector reset pulse too long and too spread over corners

The first flop applied its reset through the master NAND, the slave pass gate and the output inverter. With the AOI21 in front, the overlap of up and dn at equal edges came to 349 ps at tt and 268 ps at fast in the pfd bench, against 120 to 200 ps. Timing each stage at slow and fast showed that the NMOS pull-downs moved by about 10% between the corners while the PMOS pull-ups and the pass gate moved by 2.7 to 4 times, so a chain of mixed stages could not fit a 1.67 ratio either.

The reset now acts on the flop output directly: q is a NOR of the slave node and the inverted rn, so the path from the later flop to the outputs is the AOI pull-down, one inverter pull-up and the NOR pull-down. The AOI pull-down (W 1.85 um) sets the width. The pfd bench gives 149 ps at tt, 196 ps at slow and 121 ps at fast. The margin is a few ps at both ends, so any change on the up, dn or rst nets needs the bench at slow and fast again.
