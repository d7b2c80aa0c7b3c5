# Detector leakage in sleep

The cp bench reads the pfd's own supply current in sleep, 150 to 250 ns after en falls with ref and fb still. At fast it is 0.306 uA against the 0.1 uA share of the sleep budget (`signoff sim signoff/lipclk.toml cp --corner fast`). It is 0.0018 uA at tt and 0.00001 uA at slow.

Every gate of the three flops, the AOI21 and the output inverters is static CMOS at L 0.15 um, so each has one off device across the supply in sleep. A longer L on the devices of the reset path would move the reset pulse, which has only a few ps of margin at slow and fast (see pfd-reset-pulse.md), so no device has been changed yet. The first candidates are the arming flop and the slave keepers, which are outside the reset path, and a change to dff needs the lockwin bench at every corner as well.
