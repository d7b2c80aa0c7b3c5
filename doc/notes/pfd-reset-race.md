# Up flop set again after its reset at slow

After the reset was moved to the output NOR, the pfd bench at slow showed up stuck high in the equal-edge run (up_width_ps of -9791, the fall never found). The waveforms showed q falling, rst returning high and q rising again about 300 ps later. The reset had been released before the master NAND output and the keeper had flipped, so the slave node was pulled low again through its pass gate while the clock was still high.

The AOI21 pull-up devices are now weak (W 0.42 um, L 0.3 um). The release of rst does not set the pulse width, which ends at the NOR pull-down, so the slow release costs nothing and gives the master time to settle. The NAND device on rn was widened to 1.68 um for the same reason. The bench passes at all three corners since.
