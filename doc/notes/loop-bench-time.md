# Loop bench: first runs far over their time

## What failed

The first loop deck ran 30 minutes at tt and was stopped by signoff's time-out while it was still in the cold lock. A hand-run copy cut at 700 ns showed the loop locking, so the deck, not the circuit, was the problem.

## Cause

Three things added up.

- `.tran 10p` sets the largest time step to 10 ps in ngspice, because the maximum step defaults to the smaller of TSTEP and a fiftieth of the run. The deck meant to set no maximum step.
- ngspice lowers trtol from 7 to 1 for the whole circuit as soon as one XSPICE device is present ("Reducing trtol to 1 for xspice 'A' devices"). With the controller's d_cosim instance in the loop that doubled the accepted points. A 200 ns cold start gave 11059 accepted points in 203 s with trtol at 1 and 5365 points in 121 s with it at 7, both at reltol=1e-4.
- Sleep started at a fixed 1.4 us, chosen so that an 800 ns cold lock would still be measured, and the loop locked in under 500 ns. The rest was simulated for nothing.

Gear integration (7486 points) and a lower itl4 with a tighter chgtol (10679 points) were tried on the same 200 ns and were slower.

## Fix

The deck uses `.tran 1n`, keeps reltol=1e-4, and sets `xtrtol=7` in its control block. Its firmware, a chain of XSPICE flip-flops on the reference, raises sleep 16 reference cycles after clk_ready and stops the reference on the next falling edge. The reference restarts and sleep falls at fixed times, so the sleep lasts at least 20 us whenever the cold lock meets its limit, and a loop that never locks is put to sleep at 1 us to bound the run. The tt run (`signoff sim signoff/lipclk.toml loop --corner tt`) then took 22.6 minutes with 102060 accepted points.
