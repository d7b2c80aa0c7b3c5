# Sleep current of the logic blocks

## What failed

With the reference left running through the sleep, the first sleep bench at fast (`signoff sim signoff/lipclk.toml sleep --corner fast`, schematics) gave 5.84 uA for the analog blocks together, against 2 uA for the power-down limit:

| Block | uA |
|---|---|
| refin | 2.15 |
| vcdl | 2.25 |
| pfd | 0.43 |
| lockwin | 0.50 |
| combiner | 0.52 |
| cp | 0.0001 |
| lf | 0.0001 |

## Cause

Every logic gate in these blocks had its PMOS at L = 0.15 um, and in sleep half of them sit off with the whole supply across them. A hand-run operating point at ff, 1.98 V, 85 C with the combined kit models gave the off current per micron of width:

| Device | L = 0.15 um | L = 0.18 um | L = 0.25 um |
|---|---|---|---|
| pfet_01v8 | 57 nA | 1.4 nA | 4 pA |
| nfet_01v8 | 47 pA | 5 pA | 5 pA |

The NMOS leak is negligible, so the PMOS length alone sets the sleep current of a logic block. refin leaks more with the reference running, because its input stage toggles and is not gated by run.

## Fix

Every PMOS of lockwin and combiner moved to L = 0.18 um at the same width. The same sleep run then gave 0.186 uA for lockwin, which is now mostly its flip-flops, and 0.023 uA for combiner. The combiner bench kept its rows at every corner (periods within 0.35 ps, duty 46.5 to 50.0%, 102 uW at tt) and the lockwin bench kept its window at 193 to 271 ps with no wrong decision (`signoff sim signoff/lipclk.toml combiner --corner C` and `... lockwin --corner C`, C = tt, slow, fast). Each block now has a sleep budget row on the sleep bench at fast.
