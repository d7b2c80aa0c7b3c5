# Delay line: vctrl steps down at every stop

## What failed
In the loop, vctrl fell 5.9 mV at tt, 10 mV at fast and 3.6 mV at slow when run fell, and came
back when the line ran again. The idle testbench held vctrl with a 1 ohm source, so it could not
see this. It now runs its 20 us stop a second time with vctrl on 2 pF through 1e15 ohm (the
operating point still starts it at the source's value) and prints vctrl_step_mv, from the last
running period to 0.3 to 1 us into the stop, and vctrl_return_mv, from the end of the stop to
the second period after restart.

## Cause
vctrl drives the gates of the starving NMOS and of the branch NMOS in ten stages. A floating
gate keeps its charge, so its voltage follows the channel charge under it. A device in
saturation holds about a third less channel charge than one at Vds = 0. The branch NMOS is in
saturation for the whole low phase of its stage's input, half of every period, while in sleep
every branch and starving NMOS sits with its drain at 0 V. The mean gate charge therefore
changes between running and sleep, and the branch devices carry most of it.

## Attempt
A branch NMOS at the starving W/L with a quarter of the area (W 1, L 1 instead of W 2, L 2)
halved the step at fast (`signoff sim signoff/lipclk.toml idle --corner fast`, schematics):

| Branch NMOS | vctrl_step_mv | vctrl_return_mv |
|---|---|---|
| W 2, L 2 | -11.9 | +11.6 |
| W 1, L 1 | -6.8 | +6.4 |

At slow (`signoff sim signoff/lipclk.toml vcdl --corner slow`) it carried less current than the
long device, so P/N rose from 1.46 to 1.80, the dead time from 8.7% to 16% of P, and the lock
point to 0.961 V, 9 mV under VDD - 0.65 V. The branch stays at W 2, L 2.

## Status
Open. The step is -11.9 mV at fast with the sizes in the schematics. The loop's 10 mV came from
the first line and another measuring window, so the two are not compared directly. A branch that only conducts until its stage's output has risen, rather
than for the whole low input phase, would remove most of it and also save power. It is not
tried yet. The step was not run at tt and slow.
