# Reference buffer: a running reference toggled refin in sleep

## What failed
The first refin buffered ref through two inverters and gated it with run only in the NOR that
drives line_in. A reference that keeps running through sleep therefore toggled both inverters
at 100 MHz. The idle testbench measured the sleep current with the reference stopped, so it did
not show this.

## Cause
The gate on run came after the input stage instead of in it.

## Fix
The input stage is now the NOR itself, refb = NOR(ref, runb), followed by two inverters to
line_in, so the polarity and the number of stages are unchanged. The run PMOS sits on the
supply side of the NOR's series pair. With run low it is off, and a toggling ref only moves the
node between the two PMOS, which has no path to the supply, while the runb NMOS holds refb low.
A change of run while ref is high cannot make an edge on line_in, because the ref NMOS holds
refb low whatever runb does, so the race between runb and refd in the old NOR is gone. The
PMOS that block the supply in sleep (the run PMOS and the line_in driver) are at L = 0.25 um.

benches/idle.sp now runs its 20 us stop twice, once with the reference stopped and once with
it running through the stop, and prints sleep_ua (running) and sleep_stopped_ua beside it.
