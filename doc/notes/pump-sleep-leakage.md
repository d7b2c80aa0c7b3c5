# Preset switch leakage at fast

The first preset PMOS (W 2 um, L 0.15 um) leaked 18 nA onto vctrl at fast, 1.98 V and 85 C, with the pump's own down leakage at 2.4 pA. The 0.15 um device is far into its threshold roll-off there. An operating point with gmin at 1e-15 gave 9.5 nA per um at L 0.15 um, 1.2 nA at 0.17 um, 59 pA at 0.2 um and 1.4 pA at 0.25 um.

The switch is now W 2.4 um, L 0.2 um. The cp bench gives an upward net leakage of 19 to 44 pA at fast,, and it stays upward at tt (0.002 to 0.03 pA) and slow (0.001 to 9 pA). The filter charges from 0 V to VDD - 50 mV in 34 ns at slow.

Two things in the bench matter for this figure. The default gmin of 1e-12 adds about 1 pA per junction, which is larger than the real leakage at tt and slow, so the cp deck sets gmin to 1e-15. An .ic that started vctrl at 0 V left the off stacks relaxing for hundreds of ns and read 1.3 nA at tt, so the deck starts every run from the operating point instead.

## Line load and the slow corner

The cp bench now puts the line's 20 starving gates (nfet W 2 L 2, about 0.66 pF) on vctrl beside the filter. With the W 2.4 um switch the preset took 27 ns at tt, and it had taken 34 ns at slow without the load. The switch is now W 4 L 0.2 um, which gives 25.6 ns at slow and 12.4 ns at fast with the load, and 17 to 42 pA of upward leakage at fast (`signoff sim signoff/lipclk.toml cp --corner slow` and `--corner fast`). The preset inverter's NMOS, which sits off across the supply in sleep, is now L 0.5 um.

At slow the net leakage still reads -0.8 to -5 fA, downward. Those currents are at the level of the gmin floor itself. An operating point of cp and lf alone at slow with vctrl at 0.97 V (build/explore/lk.sp) gave 0.65 fA through the up cascode and 1.06 fA through the dn cascode, which is 1e-15 S times the voltage across each drain junction. The kit's own subthreshold and junction currents at -40 C are orders of magnitude below that, and its gates draw no current in these models. So the sign at slow is the simulator's, and a drift of 5 fA moves vctrl by 19 uV in 10 ms. The row stays missed. Making it upward in earnest needs a device that leaks upward at -40 C on purpose, which the fast corner's 200 pA limit leaves room for, and has not been tried.

## Sleep current

The bench reads the supply current of cp with lf, and of the pfd, from a transient 150 to 250 ns after en falls, with the detector's inputs still. At fast cp and lf take 0.0052 uA against 0.1 uA. The en inverter's NMOS and the enable of the quarter replica were the devices with the full supply across them in sleep, and both are now L 0.5 um.
