# Preset switch leakage at fast

The first preset PMOS (W 2 um, L 0.15 um) leaked 18 nA onto vctrl at fast, 1.98 V and 85 C, with the pump's own down leakage at 2.4 pA. The 0.15 um device is far into its threshold roll-off there. An operating point with gmin at 1e-15 gave 9.5 nA per um at L 0.15 um, 1.2 nA at 0.17 um, 59 pA at 0.2 um and 1.4 pA at 0.25 um.

The switch is now W 2.4 um, L 0.2 um. The cp bench gives an upward net leakage of 19 to 44 pA at fast,, and it stays upward at tt (0.002 to 0.03 pA) and slow (0.001 to 9 pA). The filter charges from 0 V to VDD - 50 mV in 34 ns at slow.

Two things in the bench matter for this figure. The default gmin of 1e-12 adds about 1 pA per junction, which is larger than the real leakage at tt and slow, so the cp deck sets gmin to 1e-15. An .ic that started vctrl at 0 V left the off stacks relaxing for hundreds of ns and read 1.3 nA at tt, so the deck starts every run from the operating point instead.

## Line load and the slow corner

The cp bench now puts the line's 20 starving gates (nfet W 2 L 2, about 0.66 pF) on vctrl beside the filter. With the W 2.4 um switch the preset took 27 ns at tt, and it had taken 34 ns at slow without the load. The switch is now W 4 L 0.2 um, which gives 25.6 ns at slow and 12.4 ns at fast with the load, and 17 to 42 pA of upward leakage at fast (`signoff sim signoff/lipclk.toml cp --corner slow` and `--corner fast`). The preset inverter's NMOS, which sits off across the supply in sleep, is now L 0.5 um.

At slow the net leakage still reads -0.8 to -5 fA, downward. Those currents are at the level of the gmin floor itself. An operating point of cp and lf alone at slow with vctrl at 0.97 V (build/explore/lk.sp) gave 0.65 fA through the up cascode and 1.06 fA through the dn cascode, which is 1e-15 S times the voltage across each drain junction. The kit's own subthreshold and junction currents at -40 C are orders of magnitude below that, and its gates draw no current in these models. So the sign at slow is the simulator's, and a drift of 5 fA moves vctrl by 19 uV in 10 ms. The row stays missed. One attempt at a deliberate upward leak is described below.

## Sleep current

The bench reads the supply current of cp with lf, and of the pfd, from a transient 150 to 250 ns after en falls, with the detector's inputs still. At fast cp and lf take 0.0052 uA against 0.1 uA. The en inverter's NMOS and the enable of the quarter replica were the devices with the full supply across them in sleep, and both are now L 0.5 um.

## An always-off leaker for tt and slow

We tried one deliberate upward leak onto vctrl: a PMOS from vdda to vctrl with its gate, source and body at vdda (W 0.42 um, L 0.25 um), placed in lf beside the preset switch. Its size came from single-device operating points with gmin at 1e-15 (build/explore/dev_tt.sp, dev_slow.sp and dev_fast.sp). At 0.5 V on its drain it leaks 30 pA at fast and 0.12 pA at tt, which keeps the fast total well under 200 pA and lifts tt clear of the floor.

At slow no off PMOS helps. Even W 0.42 L 0.15 um leaks only 0.13 fA at -40 C and 0.95 V beyond the 0.67 fA that gmin puts across its own drain junction, and the same device leaks 1.5 nA at fast. The off current falls by about seven decades from fast to slow, so a device that outweighs the -5 fA at slow would leak about 60 nA at fast, 300 times the sleep_leakage_size limit.

The cp bench was run at each corner with and without the leaker (`signoff sim signoff/lipclk.toml cp --corner tt`, `--corner slow` and `--corner fast`):

| Figure | tt before | tt with | slow before | slow with | fast before | fast with |
|---|---|---|---|---|---|---|
| leak_min_pa | -0.0004 | 0.061 | -0.0050 | -0.0054 | 17.5 | 39.4 |
| leak_max_pa | 0.030 | 0.155 | 24.0 | 24.0 | 41.9 | 75.4 |
| offset_ps | 5.21 | 5.21 | -2.80 | -2.80 | -0.63 | -0.62 |
| mismatch_pct | 0.357 | 0.357 | -0.297 | -0.297 | 0.366 | 0.366 |
| preset_ns | 18.31 | 18.31 | 28.20 | 28.20 | 14.04 | 14.05 |
| vctrl_lock_v | 0.874 | 0.874 | 0.949 | 0.949 | 0.845 | 0.845 |
| sleep_ua | 0.0073 | 0.0073 | 0.0065 | 0.0065 | 0.0079 | 0.0080 |

`signoff sim signoff/lipclk.toml sleep --corner fast` gave lf_ua = 0.000041 uA before and 0.000070 uA with the leaker, and total_ua = 0.07680 uA and 0.07683 uA. Nothing else moved.

The row is met at tt and fast with the leaker but still missed at slow, so the leaker was not kept and lf is as it was.

## Operating points of the leakage runs at slow

The sign-off note about the transient fallback in the cp bench comes from the leakage runs at slow. At 0.5 V and at mid-window (0.735 V) gmin stepping and source stepping both failed, and ngspice fell back to a transient operating point. Those two runs start with the supplies still drawing about 1.5 uA and read +10 pA and +24 pA, so they are unsettled and overstate the upward leak, and leak_max_pa at slow (24 pA) is one of them. The least figure at slow (-0.005 pA) comes from the third run, at VDD - 0.65 V (0.97 V), whose operating point converged directly. So the missed slow figure does not come from the fallback. At tt the three leakage runs converged through dynamic gmin stepping, and at fast every operating point converged directly. The model extraction's own leakage deck (model/pump.sp) reads +0.0005 pA at slow near 0.85 V, the same floor with the other sign. The bench is unchanged.

## Operating points instead of transients

The leakage moved out of the cp bench into its own deck, benches/leak.sp, which holds vctrl at 0.5 V, mid-window and VDD - 0.65 V with pfd, cp, lf and the line's gates in their sleep state, and reads the current of the hold source from three operating points. gmin is 1e-19 S there, four decades under the femtoamperes judged at tt, and the transient fallback of a failed operating point is switched off (`optran 1 1 1 0 0 0`), so a point that does not converge voids the run instead of giving a figure from a circuit that is still charging.

At tt and fast every point converges. At slow none does with gmin under 1e-14 S. The attempts, all on the slow netlist of the bench (`signoff sim signoff/lipclk.toml leak --corner slow`, and hand-run copies of its deck):

| Setting at slow, -40 C | Result |
|---|---|
| gmin 1e-12 | converges, 1.03 pA at 0.735 V, which is gmin across the drain junctions |
| gmin 1e-14 | converges, 0.0101 pA, again in proportion to gmin |
| gmin 1e-15, 1e-16, 1e-17, 1e-19, 1e-21 | gmin and source stepping fail |
| gmin 1e-19 with rshunt 1e17 | fails |
| gmin 1e-19 with rshunt 1e15 | converges, but the shunt outweighs every off device on the inner nodes |
| gmin 1e-19 with gminsteps 100 | fails |
| DC sweep of temperature from 85 C down, gmin 1e-19 | converges down to about 0 C, fails below |

The nodes between off devices have conductances far under 1e-19 S at -40 C, so Newton's iteration cannot place them. The figure at slow is a few femtoamperes or less, whatever its sign, and it moves vctrl by under 20 uV in 10 ms.

## Preset switch at L 0.19 um

With the operating points, tt read -0.0004 pA at VDD - 0.65 V (1.15 V), where the pump's down leakage outweighs the preset switch, which then sees only 0.65 V. The switch went from L 0.2 um to 0.19 um at W 4 um, so it is the largest leak at every point (`signoff sim signoff/lipclk.toml leak --corner C`, `cp --corner slow` for the preset time):

| Switch | tt least, most | fast least, most | preset at slow |
|---|---|---|---|
| W 4, L 0.2 | -0.0004, 0.028 pA | 17.5, 41.9 pA | 25.6 ns |
| W 4, L 0.19 (kept) | 0.039, 0.119 pA | 42.8, 110 pA | 26.6 ns |
| W 4, L 0.18 | 0.152, 0.407 pA | 108, 304 pA | |
| W 2.5, L 0.18 | 0.179, 0.530 pA | 157, 630 pA | 40.9 ns |

sleep_leakage_upward is met at tt and fast and not measured at slow. With the always-off leaker above, these are three attempts at the row; it stays in signoff/pending for the slow corner.

## A transient from the active state at slow

With the up floor in the pump (doc/notes/pump-up-floor.md), the leak bench reads 0.0397 pA least and 0.124 pA most at tt and 43.1 and 110 pA at fast (`signoff sim signoff/lipclk.toml leak --corner C`), against 0.039 and 42.8 pA before. The floor's own device on vctrl (M44) is a PMOS, and its drain junction leaks upward.

As a fourth attempt at slow we read the leak the way a sleep actually starts. A hand copy of the leak deck (build/explore/leak/tran_slow.sp) started with en high, so the pump is biased and no node floats, dropped en at 10 ns and averaged the hold current from 10 to 20 us, with gmin 1e-19 S and the transient fallback off. The operating point with en high failed as well (gmin and source stepping), so the run gave no figure. The row stays in signoff/pending for the slow corner.
