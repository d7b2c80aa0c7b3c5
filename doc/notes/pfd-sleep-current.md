# Detector leakage in sleep

## What failed

The cp bench read the pfd's own supply current in sleep, 150 to 250 ns after en falls with ref and fb still, at 0.306 uA at fast against the 0.1 uA share of the sleep budget (`signoff sim signoff/lipclk.toml cp --corner fast`). The sleep bench with the reference running then gave 0.43 uA for pfd and 0.19 uA for lockwin at fast (`signoff sim signoff/lipclk.toml sleep --corner fast`), both against 0.1 uA. It is 0.0018 uA at tt and 0.00001 uA at slow.

## Cause

Every gate of the flip-flops (dff), the AOI21 and the output inverters was static CMOS at L 0.15 um, so each had an off PMOS across the supply in sleep, at about 57 nA per micron at fast (doc/notes/sleep-leakage-blocks.md). In sleep rn is low, so every flop sits reset with q low; the largest single leaks were the two W 2 um PMOS that drive up and dn high, which are off while up and dn are low.

The reset pulse has a narrow window: 120 to 200 ps at every corner, against a spread of about 1.6 from fast to slow. A longer L on a device of the reset path moves it.

## Attempts

Each attempt was judged by `signoff sim signoff/lipclk.toml pfd --corner C` at slow and fast (reset_pulse, schematics) and `... sleep --corner fast` (schematics with the extracted line).

| Change | reset pulse slow | fast | pfd sleep at fast | lockwin sleep at fast |
|---|---|---|---|---|
| before | 196 ps | 121 ps | 0.43 uA | 0.19 uA |
| every PMOS of dff and pfd at L 0.18 except M17 of dff | 215 ps (missed) | 130 ps | 0.018 uA | 0.032 uA |
| every PMOS of dff at L 0.18 except M17; pfd as before | 201 ps (missed) | | | |
| as above, the output NOR stack of dff (M19, M20) back at 0.15 | 199 ps | 124 ps | 0.25 uA (missed) | 0.042 uA |
| dff as in the second row; pfd's up and dn drivers (M11, M19) at L 0.18 | 190 ps | 121.5 ps | 0.053 uA | 0.032 uA |

## Fix

The last row, with the AOI21's pull-down NMOS (M6 to M8 of pfd) narrowed from 1.85 to 1.75 um to lengthen the pulse by about 3% at every corner: reset pulse 152.6, 195.9 and 125.0 ps at tt, slow and fast. M17 of dff, the only PMOS edge in the reset path, stays at L 0.15; it is on in sleep. The drivers of upb and dnb and the first output stages are on in sleep and stay at L 0.15. The up driver's longer L makes up rise later, which shortens the pulse; the output NOR's longer stack makes q rise more slowly, which lengthens it, and the two nearly cancel.

The flops later moved behind buffered copies of ref and fb (doc/notes/pump-offset-at-lock.md), which shortened the pulse to 120.0 ps at fast. The AOI21's pull-down then went to 1.7 um, for 151.3, 194.0 and 124.1 ps at tt, slow and fast with the ref-side gate load at L 0.6 um. With its final L of 0.7 um the CI run of c88e710 read 123.4 ps at fast, the worst corner, and the sleep bench at fast gave 0.022 uA for pfd.
