# Preset switch leakage at fast

The first preset PMOS (W 2 um, L 0.15 um) leaked 18 nA onto vctrl at fast, 1.98 V and 85 C, with the pump's own down leakage at 2.4 pA. The 0.15 um device is far into its threshold roll-off there. An operating point with gmin at 1e-15 gave 9.5 nA per um at L 0.15 um, 1.2 nA at 0.17 um, 59 pA at 0.2 um and 1.4 pA at 0.25 um.

The switch is now W 2.4 um, L 0.2 um. The cp bench gives an upward net leakage of 19 to 44 pA at fast,, and it stays upward at tt (0.002 to 0.03 pA) and slow (0.001 to 9 pA). The filter charges from 0 V to VDD - 50 mV in 34 ns at slow.

Two things in the bench matter for this figure. The default gmin of 1e-12 adds about 1 pA per junction, which is larger than the real leakage at tt and slow, so the cp deck sets gmin to 1e-15. An .ic that started vctrl at 0 V left the off stacks relaxing for hundreds of ns and read 1.3 nA at tt, so the deck starts every run from the operating point instead.
