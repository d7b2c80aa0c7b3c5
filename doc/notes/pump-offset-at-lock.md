# Pump offset at the lock points

The cp bench now judges offset and DC mismatch where the loop can lock, at the vctrl values that give 10, 20 and 30 uA of down current. The pump misses the 8 ps offset limit there. The bench gave these worst figures:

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
