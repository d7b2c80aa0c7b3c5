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

## The reference in the sleep

In the CI run of 541fd80 each loop run took about 30 minutes and the whole run 219 CPU minutes, over the budget of 200. The loop deck at tt had 96538 time points, 45330 of them between 5 and 21.4 us, where the macro sleeps and nothing moves. The reference was a free-running pulse source gated by the firmware's ref_stop through a B source. ngspice sets a breakpoint at each corner of a pulse source whether or not anything downstream sees it, and cuts its step after each breakpoint, so the gated reference held the step near 0.36 ns through the whole sleep.

The reference is now the sum of two pulse sources on the same 10 ns grid. The first ends its pulses (the NP field) ten periods after the latest stop the firmware can make, tlate plus tref_off, and the second starts at the first rising edge after tref_on. The gate still makes the stop, so the stop's timing is unchanged. `signoff sim signoff/lipclk.toml loop --corner tt` then took 17.2 minutes with 46097 points and gave the same figures as before within 0.2 ps and 0.02 ns (cold lock 372.50 ns, relock 143.22 ns, phase error 4.41 ps, vctrl step -7.51 mV).

The pump bench had the same trap in its runs without detector edges (the up floor, bias power, enable step and preset runs), where the reference and feedback sources sat at 0 V with a 10 ns period. They now get a single period. `signoff sim signoff/lipclk.toml cp --corner tt` took 299 s on an otherwise lightly loaded machine and gave the same figures as the CI run of 541fd80 within 2 uV and 1 ps.
