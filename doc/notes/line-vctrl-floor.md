# Delay line: lowest working vctrl close to the lock point

## What failed
Below a certain vctrl the line passes no edge, and a gap in the reference with DN held can pull
vctrl under it (about 30 mV for each missing period at slow). benches/vcdl.sp now finds that
floor by bisection between 0.2 V under the lock point and the lock point (five steps, about
6 mV), judging whether t8 still swings from under 10% to over 90% of VDD in the last two
periods of a 60 ns run with the 100 MHz reference. A floor more than 0.2 V down would be printed
as a margin of 0.194 V. It prints vctrl_floor_v and vctrl_floor_margin_v, the lock point minus the
floor. The aim is a margin of at least 0.15 V at every corner.

## Figures
From `signoff sim signoff/lipclk.toml vcdl --corner C` on the schematics:

| Corner | Line | Lock point | Floor | Margin |
|---|---|---|---|---|
| fast | sizes in the schematics | 0.866 V | 0.827 V | 0.039 V |
| tt | sizes in the schematics | 0.876 V | 0.842 V | 0.033 V |
| tt | branch NMOS W 1, L 1 | 0.909 V | 0.823 V | 0.086 V |
| slow | branch NMOS W 1, L 1 | 0.961 V | 0.881 V | 0.080 V |

## Cause
The line dies from the pull-down side. Hand-run decks of refin and vcdl at tt (run.sp and
cells.spice from the vcdl run, vctrl fixed, 100 MHz reference, 80 ns, 10 ps step) show that
every even tap (t2, t4, t6, t8) stops short of 0 V while the odd taps swing fully:

| vctrl | t2 low level | t8 low level | t1 high time | t8 high time |
|---|---|---|---|---|
| 0.85 V | 0.06 V | 0.06 V | 4.60 ns | 5.44 ns |
| 0.83 V | 0.13 V | 0.32 V | 4.49 ns | 6.42 ns |

An even stage must pull its output down while its input (an odd tap) is high, and that high
phase is short for two reasons. The pre-stage sees the sharp line_in, so its pull-down is slower
than its pull-up (1.69 ns against 1.35 ns at 0.83 V) and t0 is low for only 4.65 ns. Stage 1
then takes another 0.16 ns off, because inside the line P is larger than N. At 0.83 V the
starved pull-down needs 2.0 ns from VDD/2 to 10% of VDD, and the input starts to fall about
2.9 ns after the output crossed VDD/2. The narrow pull-down switch lets go as the input falls,
and the node between the starving PMOS and the switch, which the rising input bootstraps to
2.0 V, empties into the output as soon as the falling input turns the switch on. The output
stalls at 0.13 V. A stage whose output starts its rise from there rises early, so the even
taps' low phases shrink from stage to stage (t2 4.50 ns, t8 3.59 ns).

Every part of this scales with the pull-down current, so the line tolerates only about 1.3
times its lock-point stage delay. With the lock point 0.38 V above the starving NMOS threshold
at tt the current falls by that factor within about 40 mV. A margin of 0.1 V would need about
half the relative gain, which needs a lock point above VDD - 0.65 V.

## Attempts
Floors from hand decks at tt, vctrl stepped down from 0.90 V with the same full-swing test as
the bench (`ngspice -b` on run.sp with cells.spice edited, 70 ns, 100 ps step):

| Line | Delay at 0.90 V | Last passing vctrl | Result |
|---|---|---|---|
| sizes in the schematics | 8.80 ns | 0.86 V (0.84 V gives 0.12 V low level) | reference |
| starving PMOS and switch swapped, switch at the supply | 9.39 ns | 0.82 V | floor 20 mV lower, lock about 10 mV higher |
| pull-down switch M3 at W 0.84 | | dead at 0.80 V (t4 stuck) | t0 high time 5.71 ns, worse |
| en-gated NMOS W 0.42, L 12 beside the starving and branch NMOS | 4.89 ns | 0.78 V | lock near 0.66 V, under its own floor |
| the same at L 8 | 5.27 ns | 0.75 V | lock under 0.66 V, under its own floor |

The swapped order gains about 30 mV of margin but brings back the floating node after a stop
that line-idle-switch-node.md removed (35 ps of idle shift), so it is not taken. The fixed
current lowers the gain but spreads the stages' P and N apart as vctrl falls, and the taps lose
their swing before the lock point.

## The floor that recovery needs

The full-swing test at t8 turned out to be stricter than the loop needs. The gap bench (`signoff sim benches/sweeps.toml gap --corner tt`, schematic line with the starving NMOS at W 2, a gap of four reference periods at 1 us) took vctrl from 0.875 V to 0.759 V, well under the t8 floor of 0.838 V, and the loop still relocked 266 ns after the reference returned. Below the t8 floor the pre-stage still moved t0, and each t0 edge set UP at the detector with no t8 edge to reset it, so the pump lifted vctrl back. Only when t0 stopped too did both detector inputs stand still. With the starving NMOS at W 3 that t0 floor was 0.773, 0.793 and 0.757 V at tt, slow and fast on the drawn line, 0.098, 0.153 and 0.088 V under the lock point.

The pre-stage now has a floor of its own (prestage-floor.md), so t0 moves at every vctrl and the t0 floor is gone. The bench checks that t0 swings fully at vctrl = 0 V (t0_swings_v0) and judges the floor at t8 again, with the same bisection and bracket. The t8 floor now sets how deep a gap can go before clk_ready drops, and where a revived line starts. At the floor the t0 to t8 delay with the periodic reference (delay_floor_ns) must stay under two periods, so that a revived line can only lock at one.

## Status

Open. On the line with the vbp clamp (line-vbp-clamp.md, extracted vcdl, `signoff sim signoff/lipclk.toml vcdl --corner C`) the t8 floor is 0.812, 0.860 and 0.785 V at tt, slow and fast, 0.066, 0.088 and 0.066 V under the lock point, and the delay there is 23.8, 25.1 and 23.9 ns against 20 ns. The clamp makes every pull-up start from the same vbp, so the line now keeps passing edges to a longer delay at tt and fast than the reset to VDD did (13.4 and 12.9 ns before). The floor moves in steps of the bisection (11 mV), and one step changes the delay there by about 10 ns. With M11 at 2 um the same bench gave 23.8, 14.0 and 12.9 ns, with M11 at 1.08 um 23.8, 25.1 and 23.9 ns. The rows pull against each other as before, and neither is met by the cell changes.

The bench prints the longest working delay only from the working range. At the floor it pairs the third and the fourth t0 and t8 rises over 100 ns and needs both pairs to agree within 1 ns, so that a swallowed early edge can't give a delay one period off. Where no such pair exists it prints no figure, and the rows fail. It also prints line_dead_v05 (1 where one edge does not pass at 0.5 V) and line_dead_points, the number of bisection points where t8 did not swing fully.
