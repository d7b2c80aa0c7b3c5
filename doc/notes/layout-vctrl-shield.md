# Drawn line: vctrl strap beside en

## What failed

In the drawn line the vctrl strap and the en track were neighbours in the middle channel of every cell, so Magic extracted 28.4 fF between them, a third of vctrl's 84.6 fF of wiring. When run falls at sleep entry, en steps vctrl down through that capacitance before the filter holds it.

## Fix

layout/vcdl.tcl now puts a vssa track between the vctrl strap and en along the whole row. It is tied to the rail by the tie columns in both end cells. The other neighbours of the strap are the NMOS gate stubs, which cross it on metal1 under the metal2 strap.

## Figures

Sums of the extracted capacitances to vctrl in the vcdl netlist that signoff extracts for `signoff sim signoff/lipclk.toml vcdl --corner slow`:

| Layout | vctrl to en | vctrl to vssa | vctrl to the rest | vctrl wiring in all |
|---|---|---|---|---|
| before (main) | 28.4 fF | 25.4 fF | 30.8 fF | 84.6 fF |
| vssa track between vctrl and en | 3.0 fF | 64.4 fF | 32.0 fF | 99.4 fF |

The step at sleep entry itself (the loop bench's vctrl_step_mv) was not run for this change.
