# Up path compliance at slow

The loop bench judges vctrl at lock against VDD minus a fixed 0.65 V (PUMP_COMPLIANCE in benches/loop_post.py). With the larger tap buffers the line locks at 0.983 V at slow on the drawn line, and the cp bench's own search finds 0.984 V, both above VDD - 0.65 V = 0.97 V. We checked how far the up path really reaches at slow before anyone moves the lock point.

A hand copy of the cp bench at slow (build/explore/quick/compliance_slow.sp and q_slow_v5_*.sp, schematic pump with the up floor, the bench's own DC and equal-edge runs) held vctrl at fixed points:

| vctrl | VDD - vctrl | up | dn | DC mismatch | equal-edge offset |
|---|---|---|---|---|---|
| 0.95 V | 0.67 V | 19.69 uA | 19.78 uA | -0.48% | |
| 0.984 V | 0.64 V | 20.09 uA | 20.21 uA | -0.65% | +0.50 ps |
| 1.04 V | 0.58 V | 20.47 uA | 20.66 uA | -0.92% | |
| 1.05 V | 0.57 V | | | -0.98% | +2.18 ps |
| 1.10 V | 0.52 V | 20.75 uA | 21.03 uA | -1.38% | +2.82 ps |
| 1.13 V | 0.49 V | 20.83 uA | 21.19 uA | -1.72% | |

The up currents include the 0.35 uA floor, which is open in these DC runs, so without it the mismatch at 1.13 V is about -3.4%. Both pump rows stay met up to at least 1.10 V, so the up path's compliance at slow is about 0.5 V, not 0.65 V. No device was changed and the loop bench was not run. The constant in the loop bench is left as it is until the pump's compliance is a figure the cp bench prints at every corner.
