# Delay cell: long-L starving PMOS left the pull-up far behind

## What failed
The first dcell had its starving PMOS and the vbp diode at L = 1 um, with the PMOS switch between
the starving device and the output. In a hand-run deck of refin and vcdl at tt (vctrl swept from
0.75 to 1.8 V, 5 ps steps) the pull-up took 2.2 to 2.9 ns against a pull-down of 0.9 to 1.2 ns,
so P/N was about 2.4, and the line was still 4.7 ns long at vctrl = VDD.

## Cause
At L = 1 um a pfet_01v8 has a threshold near 1 V at tt and above 1.1 V at ss, -40 C. To carry the
branch current of about 12 uA the diode needed a source-gate voltage of 1.55 V, so vbp settled at
0.25 V and spent most of its swing below the threshold. A long device also puts a lot of gate
capacitance on vbp for the current it carries, and the dead time C_vbp |Vtp| / I grows with it.

## Fix
The starving PMOS and the diode are now at L = 0.15 um (threshold 0.65 V at tt and 0.87 V at
slow, from the threshold probe in the vcdl testbench), with the diode at half the starving
width so the pull-up current is twice the branch current. vbp now settles near 1 V at tt within
about 0.2 ns of the branch turning on. Matching on the PMOS side is worse at this size, which the
period deviation run has to confirm.
