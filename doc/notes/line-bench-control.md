# Line testbenches: figures lost between analyses

## What failed
The first run of benches/vcdl.sp stopped with "no such variable" errors after its second
transient. After the idle testbench was fixed, its 20 us run gave delays that were exact multiples
of 10 ps (10.14 ns, 9.82 ns, 4.32 ns).

## Cause
In an ngspice control block a vector made with let belongs to the plot that is current at that
time, and every new analysis makes a new plot current, so the search state vanished. Separately,
a meas result is stored with about seven significant digits. At 20 us that is 10 ps, so
subtracting two absolute crossing times threw away the figure of interest.

## Fix
Every vector that must outlive an analysis is made first in the const plot, and let then updates
it from any later plot. In the idle testbench every delay is measured with trig and targ, so meas
stores the difference itself.
