# Pump offset at the lock points

The first cp bench judged offset and DC mismatch at the vctrl values that give 10, 20 and 30 uA of down current. The pump missed the 8 ps offset limit there. The bench gave these worst figures:

| Corner | vctrl at 10 uA | vctrl at 30 uA | offset_ps | mismatch_pct |
|---|---|---|---|---|
| tt | 0.862 V | 1.177 V | +30.4 | -1.4 |
| slow | 0.899 V | 1.62 V (VDD) | -486 | -200 |
| fast | 0.825 V | 1.106 V | -18.4 | +0.2 |

At slow the down current tops out at 20 uA at VDD, so the 20 and 30 uA points fall at VDD, where the up source has no headroom and delivers nothing. The 10 uA point at slow gives -27.6 ps with 0.08% DC mismatch. The PMOS side needs more current per volt of headroom before a 30 uA point can exist at slow.

## Cause

A source whose switch opens keeps conducting while its source node (us on the up side, ds on the down side) moves towards cut-off. In the periodic state the next pulse recharges that node from the supply through the switch, so the charge the node gives up after opening is net charge into vctrl every cycle. The up node moves about 0.37 V and the down node about 0.28 V in a 10 ns period at tt and 1.0 V. The two sides scale differently with vctrl, so the sign flips across the window. A hand-run deck (equal edges through the tap buffers, vctrl held through 1 kohm, five cycles) gave these equivalent offsets:

| Corner | 10 uA point | 30 uA point |
|---|---|---|
| tt | -13 ps (0.855 V) | +30 ps (1.18 V) |
| fast | -19.5 ps (0.82 V) | +13 ps (1.11 V) |

## Clamping the source node to its gate bias

We tried an NMOS clamp from us to vbp (gate upb) and from ds to vbn (gate dnb), so that each source sees no gate drive once its switch opens. At tt and 1.0 V the offset grew from +6 ps to +30 ps, for two reasons.

- The reset pulse is about 150 ps, and with the clamp the source node must swing 1.26 V (up) or 0.82 V (down) before the source conducts. The down source reached only 6 uA of its 20 uA within the pulse. The swing also couples through the source's gate capacitance into the bias lines. vbn fell from 0.82 V to 0.59 V during the pulse, and vbp rose by 0.09 V.
- With 0.5 pF of MOS decoupling on vbp and vbn, a DC path opened at 1.18 V. Current ran from vctrl backwards through the up cascode and the up source into the clamp, about -0.53 fC per cycle (-18 ps). The PMOS threshold is about 1.0 V at L 0.5 um, so vbp sits at 0.37 to 0.48 V and vbpc at 0.14 to 0.2 V. The up cascode node relaxes to about vbpc + |Vt|, which leaves the clamped up source only 0.15 V below its threshold in reverse.

An NMOS diode in series with the up clamp, meant to stop the node just short of cut-off, held us at 1.41 V because of body effect, and the up source kept 1.2 uA flowing. Halving the sources' W and L (PMOS W 2 L 0.25 um, NMOS W 1.4 L 0.25 um) kept the DC match but gave -105 ps at the 10 uA point at tt.

The pump is therefore unchanged. A clamp needs more room between vbp and vbpc than a PMOS threshold of 1.0 V leaves at 1.8 V, so the up bias (source and cascode sizes, and the vbpc diode) has to be reworked first.

The sign-off run of the cp bench also notes that one of its operating points converged only through ngspice's transient fallback, so a node may start unsettled. The figures above have not been checked against a run that starts from a settled state.

## Doubled replica

Two things were wrong with the figures above. The loop does not lock at the 10, 20 and 30 uA points but near 0.82 V at tt, 0.87 V at slow and 0.80 V at fast, where the pump gave only 7.6 uA at tt (below the 10 uA floor of the budget). And the 1 kohm that held vctrl in the equal-edge run let vctrl move by 10 mV during each DC run, so up and dn were judged at different vctrl. With the replica tracking vctrl that alone read as 12% of DC mismatch.

Holding vctrl through 10 ohm instead, a hand-run deck (build/explore, equal edges through the tap buffers, five cycles) split the charge per cycle by side. At tt and 0.82 V the up source delivered 374 ps and the dn source 401 ps of equivalent charge for a 150 ps reset pulse, so most of each pulse is the tail after the switch opens, and the net was -25 ps.

The tail is the charge on the source node (mostly the source device's own Cgs), so its time equivalent falls as the current rises. A second copy of the line's starving device in the replica (M37, and M38 beside the quarter replica M20 to keep the cascode bias) doubles the pump current at the same sizes. The same deck then gave:

| Corner | vctrl | Icp | offset |
|---|---|---|---|
| tt | 0.82 V | 14.7 uA | +0.3 ps |
| slow | 0.87 V | 14.7 uA | -2.4 ps |
| fast | 0.80 V | 16.6 uA | +3.4 ps |
| ff, 1.62 V, 85 C | 0.80 V | 16.0 uA | +12.8 ps |

The offset moves by about 0.2 ps/mV at tt and 0.5 ps/mV at slow, so the cp bench now finds the lock point itself. It bisects the vctrl at which the line's delay from d0b to d8b is one reference period, and judges offset and DC mismatch there and 10 mV either side. The bench's figures at each corner are in the README table of the pump.

## Loop against the bench

The bench offset does not carry over to the loop with its sign. A hand copy of the period deck with mismatch switched off (MC_MM_SWITCH=0, tt, started at 0.82 V, 500 ns) settled at a mean static phase error of -16.5 ps with the old pump (still moving, -26 ps at 260 ns) and -20.4 ps with the doubled replica (flat from 220 ns on). The old pump's bench offset of -25 ps predicts +25 ps there. So about -20 ps comes from something that the equal-edge bench does not have.

The d0b and d8b edges at the detector are the same in the loop (10 to 90% crossings within 1 ps of each other), so the tap buffers and the detector's input loads are not the cause. vctrl carries about 1 mV of ripple from the line's own switching in the loop, against a stiff vctrl in the bench, and the up side follows vctrl through vbp at once while the dn side follows through the NMOS reference branch. That accounts for a few ps at most by estimate and has not been run. The next run separates the line's vctrl from the pump's in a copy of the period deck.

## Drawn line and a skew in the detector

With the drawn line and its starving NMOS at W 3 the loop locks at 0.872, 0.947 and 0.845 V at tt, slow and fast, and the cp bench at those points gave +25.2, +27.8 and +14.0 ps of equal-edge offset (`signoff sim signoff/lipclk.toml cp --corner C`). The loop settled with fb early by about as much, a mean static phase error of -23.6, -12.8 and -21.9 ps, and -44.5 ps at the crossing ff, 1.62 V, 85 C, where the cp bench read +45 ps. So at the drawn line's lock points most of the loop's systematic error is the pump's net up charge per cycle.

The flops of pfd now clock on buffered copies of ref and fb (two inverters each, the same on both sides), and a gate load on the ref side's middle node (M29) holds the up flop's clock back. Every input of the detector keeps its load, because the arming flop and the fb dummy moved behind the buffers with the up and dn flops. The skew scales with the gate delays, so it is largest at slow, where the pump's offset per volt of vctrl is also largest.

| M29 (W/L, um) | cp offset tt | slow | fast |
|---|---|---|---|
| none | +25.2 ps | +27.8 ps | +14.0 ps |
| 0.5/0.8 | -9.6 ps | -15.8 ps | -5.7 ps |
| 0.42/0.6 | +8.3 ps | +4.3 ps | +2.4 ps |
| 0.42/0.7 | +5.2 ps | -2.8 ps | -0.6 ps |

Each figure is the worst of the three points of the cp bench, the lock point and 10 mV either side, with the extracted line setting the lock point and the schematics of cp, lf and pfd.

## Larger tap buffers

With the tap buffers' input stages at 2.52/0.25 and 1.26/0.25 um the line locks higher, and the cp bench (`signoff sim signoff/lipclk.toml cp --corner C`, before the up floor) gave these figures:

| Corner | vctrl at lock | Icp | offset, worst of three points | at the lock point |
|---|---|---|---|---|
| tt | 0.902 V | 33.4 uA | +17.4 ps | +13.1 ps |
| slow | 0.981 V | 20.1 uA | -2.1 ps | -1.9 ps |
| fast | 0.878 V | 36.2 uA | +1.7 ps | +1.0 ps |

pump_offset is missed at tt, and Icp is above the budget's 30 uA at tt and fast. The detector's skew was not re-centred, because the line's lock point is still moving with the work on its pull-up. With the up floor the tt figure is +18.3 ps (doc/notes/pump-up-floor.md).

## Clamped line

With the clamped delay cell the extracted line locks lower, and Icp falls with it. M29 stays at 0.42/0.7, the up floor of doc/notes/pump-up-floor.md is in the pump, and the cp bench (`signoff sim signoff/lipclk.toml cp --corner C`) gave these offsets at the three points it judges:

| Corner | vctrl at lock | Icp | 10 mV under lock | at lock | 10 mV over lock | DC mismatch, worst |
|---|---|---|---|---|---|---|
| tt | 0.879 V | 30.9 uA | -1.6 ps | +2.4 ps | +7.1 ps | +2.7% |
| slow | 0.949 V | 19.7 uA | -1.0 ps | -0.6 ps | -0.3 ps | -0.5% |
| fast | 0.856 V | 33.5 uA | -1.5 ps | -0.9 ps | -0.3 ps | +5.3% |

pump_offset is met at every corner, the worst being +7.1 ps at tt. At tt the offset moves by about 0.43 ps/mV across the window, against 0.04 and 0.06 ps/mV at slow and fast, so the tt point above lock sets the margin. Icp at lock is above the budget's 30 uA at tt and fast, which no row judges.

The skew was not re-centred. From the earlier steps of M29 (0.6 to 0.7 um of L moved the offset by about -3 ps at tt and fast and -7 ps at slow), the best trade is about 1.8 ps more skew at tt, which would bring the worst of the three corners from +7.1 ps to about 5.2 ps, with slow at about -5.2 ps. That change has not been simulated. The period bench (doc/notes/line-period-mismatch.md) shows that the loop's systematic error at tt is already within a few picoseconds of zero, and the phase error row misses on the spread between mismatch samples, which no skew can remove. Equal tail time constants on both pump sides were not tried.
