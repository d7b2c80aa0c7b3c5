# Static phase error at slow transistors hot at low supply

## What was seen

The loop bench at ss, 1.62 V, 85 C with the passives high (`make long-slow-hot`, corner slow_hot of benches/sweeps.toml) gave a static phase error of 50.8 ps against 40 ps on the circuits of ee323bd, with a mean of -49.1 ps (d8b early). The cp bench there gave an equal-edge offset of +59.8 ps (`signoff sim benches/sweeps.toml cp --corner slow_hot`). CI runs tt, slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 85 C), and the crossings covered only ff at 1.62 V and 85 C and the crossed passives, so no run had slow or typical transistors hot at low supply.

A hand-run copy of the cp bench's equal-edge run (build/explore, not kept) held vctrl at each corner's lock point and integrated the current of each output cascode apart. On ee323bd it gave these offsets:

| tt | slow | fast | ss 1.62 V 85 C | tt 1.62 V 85 C | ff 1.62 V 85 C | ff 1.62 V -40 C | ss 1.98 V 85 C | ss 1.98 V -40 C | tt 1.98 V -40 C | ff 1.98 V -40 C | tt -40 C | tt 85 C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| +2.5 ps | -0.6 ps | -0.9 ps | +58.1 ps | +39.5 ps | +24.8 ps | +12.0 ps | -2.1 ps | -18.9 ps | -17.8 ps | -15.3 ps | -2.4 ps | +3.9 ps |

The down side's charge per cycle stayed within 6.8 to 7.5 fC over the corners that moved most, while the up side's went from 6.4 fC at ss, 1.98 V, -40 C to 8.6 fC at ss, 1.62 V, 85 C. The offset had two parts, one with supply and one with temperature.

## Cause

The supply part is the up cascode. With vctrl near 0.92 V and VDD at 1.62 V its gate (vbpc) sits under 0.08 V, and a PMOS cascode stays saturated only while vctrl is under vbpc + |Vtp|, so at low supply and heat it runs in triode and the charge of its L 0.5 um channel follows every pulse into vctrl. At L 0.15 um the spread between ss, 1.98 V, -40 C and ss, 1.62 V, 85 C fell from 77 to 27 ps. Removing the cascode altogether in the same deck gave the same figures as L 0.15 um, so what was left did not come from it.

The temperature part is the detector. At ss and 1.62 V the offset moved by about 50 ps between -40 and 85 C with every pump size that was tried (source and cascode sizes, dummies, a capacitor on the down source node, bias lines held by ideal sources). Driving the pump with ideal equal pulses with 50 ps edges instead of the detector moved it by only 5 ps between the two temperatures. Replaying the detector's own waveforms, recorded at one temperature, into the pump at the other put two thirds of the move on the detector. upb, which drives the up switch, was made from qu through a pass gate and an inverter, so the start of its low phase went through one kind of device and its end through the other. Its width at VDD/2 went from 160 ps at -40 C to 210 ps at 85 C, while dn, two inverters after qd, went from 229 to 245 ps.

## Fix

upb and dnb are now inverters after up and dn, so every switch window passes one PMOS and one NMOS delay on each edge. The pass gates are gone, which lightened qu and qd and shortened the reset pulse, so the AOI pull-down went from W 1.7 to 1.4 um (pfd bench: 144.8, 183.8 and 121.6 ps at tt, slow and fast). The up cascode and its two copies are at L 0.15 um. With the new complements, and the AOI still at W 1.7 um, the equal-edge offset was +44 to +71 ps over the thirteen corners, a spread of 26 ps. The pump was centred by its sizes: up source and its copies W 2.8 L 0.35 um, up switch and its two copies W 1.4 um, down switch and its copy W 2.75 um. The same deck then gave -15.0 to +14.1 ps over the thirteen corners above.

Attempts that were not kept:

- Shortening the up cascode alone: -43.7 ps at slow and +5.4 ps at ss, 1.62 V, 85 C, the temperature part untouched.
- Centring with the detector's skew (M29 at L 1.0 um) or by narrowing the up switch alone: both grew the spread.
- Dummies at half their switch's width (up W 0.7, down W 1.4 um): the spread grew to 38 and 45 ps.
- Larger down source or down switch for the centring: the temperature spread at ss and 1.62 V grew to about 20 ps.
- A smaller up source (W 2 L 0.25 um): as good a spread, but a quarter of the original gate area for matching.

## Bench against loop

The cp bench drives the detector from two tap-buffer copies and leaves out lockwin's input gates, the 8 fF on d0b and d8b and the 4 fF on the switch inputs that lipclk_core carries. With those loads added to the hand-run deck the equal-edge offset came to -7.9, -8.6, +2.6 and -24.8 ps at tt, slow, fast and ss, 1.62 V, 85 C, and the core loop settled at means of +10.4, +11.2, -3.0 and +26.4 ps over its last eight periods (make crossings-loop), the same within 3 ps with the sign turned. So the loop's static phase error follows the loaded offset, and the cp bench reads up to 13 ps more positive than the loaded offset at the slow corners. The pump was centred on the cp bench, whose pump_offset row holds at tt, slow and fast, and the loop's figures at every crossing are in doc/crossings-loop.md.

## Result

The loop bench at ss, 1.62 V, 85 C now gives 26.1 ps with a mean of +25.4 ps (`make long-slow-hot` on 583094f), and the core loop stays within 27.4 ps at all thirteen corners of doc/crossings-loop.md. The cp bench gives -1.7, +4.8 and +1.6 ps at tt, slow and fast and +1.7 ps at ff, 1.62 V, 85 C, where it read 29.7 ps before. At ss, 1.62 V, 85 C it reads -12.5 ps (make crossings), outside the 8 ps of pump_offset, which is listed under crossings in signoff/pending. The cp bench reads 17 ps more at slow than at ss, 1.62 V, 85 C, so no shift of the balance brings both inside 8 ps, and of the sizes tried above none narrowed that temperature spread below 15 ps while keeping tt, slow and fast inside it.
