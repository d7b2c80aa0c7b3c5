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

### Attempts at the longest working delay

These three attempts aimed at the longest working delay (delay_floor_ns, at most 20 ns) on the drawn line with the vbp clamp, and a fourth at the floor margin. Each one is a hand deck: the run folder of `signoff sim signoff/lipclk.toml vcdl --corner C --out build/signoff/base_C` copied, the devices below added to cells.spice in all ten stages (xpre, x1 to x8, xdummy), and `ngspice -b run.sp` run in the copy. The deck is the vcdl bench unchanged. Run by hand, ngspice does not select the compatibility mode (hs a) that the signoff runs report, and at slow and fast that moves the lock point by up to 2 mV. The slow and fast copies therefore carry a .spiceinit with `set ngbehavior=hsa`, which gives the signoff figures exactly on the unedited deck. At tt the mode changes nothing. The figure in parentheses is the delay followed tap by tap (next section).

| Attempt | Devices added to every stage (W/L in um) |
|---|---|
| A1, floor current | NMOS 0.42/3, gate en, from nx to vssa beside M4, and another from nb to vssa beside M8 |
| A2, finisher | inverter on out (0.84/0.15 and 0.42/0.15) making ob, an NMOS pair from out to vssa with gates ob and in, and a PMOS pair from out to vdda with gates ob and in (0.42/0.15 and 0.84/0.15) |
| A3, finisher with a higher trip | A2 with the inverter's PMOS at 1.68/0.15 |
| A4, pull-down finisher | A2 without the PMOS pair |

| Attempt | Figure | tt | slow | fast |
|---|---|---|---|---|
| drawn line | floor margin (0.1 V) | 0.066 V | 0.088 V | 0.066 V |
| | delay at the floor (20 ns) | 23.80 (13.74) ns | 25.09 (15.03) ns | 23.91 (13.79) ns |
| | P/N (0.7 to 1.5) | 1.065 | 1.479 | 0.707 |
| | line gain (30 to 80 at tt) | 45.2 ns/V | 34.5 ns/V | 47.5 ns/V |
| | lock point | 0.878 V | 0.947 V | 0.851 V |
| A1 | floor margin | 0.339 V | 0.131 V | 0.077 V |
| | delay at the floor | 23.06 (13.10) ns | 24.61 (14.61) ns | 10.59 ns |
| | P/N | 1.179 | 1.562 | 0.807 |
| | line gain | 26.1 ns/V | 27.1 ns/V | 18.9 ns/V |
| | lock point | 0.727 V | 0.878 V | 0.601 V |
| A2 | floor margin | 0.098 V | 0.109 V | 0.109 V |
| | delay at the floor | 28.11 (18.12) ns | 16.22 ns | 28.56 (18.56) ns |
| | P/N | 0.712 | 1.249 | 0.506 |
| | line gain | 45.7 ns/V | 30.9 ns/V | 45.6 ns/V |
| | lock point | 0.882 V | 0.960 V | 0.865 V |
| A3 | floor margin | 0.098 V | 0.120 V | 0.109 V |
| | delay at the floor | 18.12 ns | 27.66 (17.58) ns | 28.93 (18.91) ns |
| | P/N | 0.658 | 1.230 | 0.514 |
| | line gain | 45.4 ns/V | 30.0 ns/V | 46.8 ns/V |
| | lock point | 0.881 V | 0.963 V | 0.863 V |
| A4 | floor margin | 0.088 V | 0.098 V | 0.098 V |
| | delay at the floor | 17.46 ns | 15.82 ns | 28.27 (18.26) ns |
| | P/N | 0.732 | 1.234 | 0.530 |
| | line gain | 49.1 ns/V | 33.0 ns/V | 50.2 ns/V |
| | lock point | 0.863 V | 0.941 V | 0.846 V |

None is kept, and the schematic and the layout are unchanged. Dead time stays at 0% in all of them.

A1 is the floor current of the pre-stage put in every stage, so that the delay saturates at vctrl = 0 V. A sweep of the periodic delay at tt in the same kind of copy shows the trade. At 0.42/2 the delay saturates (10.9 ns at vctrl = 0 V), but it is 10.1 ns at 0.6 V and 9.0 ns at 0.7 V, so the lock falls to about 0.6 V and the slope there to about 10 ns/V. At 0.42/4 t8 loses its swing at 0.5 V. At L 3 the gain is 26 ns/V at tt, P/N at slow is 1.562, and at fast the line stops 77 mV under the lock point. A floor device with its gate at VDD runs in its linear region over the whole swing, so the end of each transition is an RC tail, and the stall described above comes back at a shorter delay. Line power fell to 374 uW at tt, and the line at VDD took 5.67 ns at slow.

A2 ends every transition regeneratively once the output passes the inverter's trip, and the stall goes away. The line then keeps full swing to about 0.1 V under the lock point at every corner, and the delay there is 16 to 19 ns. The finisher sharpens every edge, which moves P/N to 0.506 at fast. It also costs line power (421 uW at tt), lock headroom at slow (10 mV left), and delay at VDD at slow (6.05 ns).

A3 moves the inverter's trip up to bring P/N back at fast. P/N moved only to 0.514 at fast (0.535 with the PMOS at 2.52/0.15, fast only) and fell to 0.658 at tt. The lock headroom at slow fell to 7 mV, line power rose to 429 uW at tt, and the line at VDD took 6.16 ns at slow.

A4 keeps only the pull-down half, since the line dies from the pull-down side. P/N at fast is 0.530, so the sharper edges and not the pull-up finisher move P/N. The margin falls back to 0.088 V at tt. Neither the trip nor the pull-up half sets P/N. We think the sharper input edge turns the branch on earlier through M11 (line-vbp-clamp.md), which moves P/N apart at slow and fast, but this was not tested.

## Measuring the delay at the floor

The bench pairs the third t0 rise with the third t8 rise, counting from rest. In a run that starts at the floor, the first t0 edge dies in the line. The line starts from its operating point, that first pulse is narrowed from stage to stage, and a stage near the end swallows it. Every later t8 rise then belongs to the t0 rise one period later than the count says, so the third and the fourth pairs agree with each other and both read one period long. At tt on the line as drawn (vctrl 0.812 V), the tap waveforms written from a copy of run.sp show it. The first t7 low pulse (18.44 to 20.77 ns) never reaches t8, and the first t8 rise (29.80 ns) follows the t7 fall at 28.01 ns, which comes from the second t0 rise at 15.90 ns.

A pairing that cannot slip follows the edge through the line, each tap's first crossing after the previous tap's (`meas tran ... when ... td=`), from the third or the fourth t0 rise to t8. A stage that drops the edge then leaves no crossing and no figure. We ran that chain in copies of each run folder, with the bench's control block replaced by one 100 ns run at the bench's own floor:

| Corner | vctrl at the floor | Bench figure | Chain from the third rise | Chain from the fourth rise |
|---|---|---|---|---|
| tt | 0.812 V | 23.80 ns | 13.74 ns | 13.80 ns |
| slow | 0.860 V | 25.09 ns | 15.03 ns | 15.09 ns |
| fast | 0.785 V | 23.91 ns | 13.79 ns | 13.90 ns |

Where the first edge does pass, the chain and the bench agree to within 0.01 ns (A1 at fast, A2 at slow, A3 at tt, A4 at tt and slow). The same one-period error is in the bench figures of A1 at tt and slow, A2 at tt and fast, A3 at slow and fast, and A4 at fast. It is probably also why one 11 mV bisection step used to move the figure by about 10 ns. The line as drawn works at its floor with a delay of 13.7 to 15.1 ns at every corner, under the 20 ns limit, but the bench figure does not show it.

## The floor that recovery needs

The full-swing test at t8 turned out to be stricter than the loop needs. The gap bench (`signoff sim benches/sweeps.toml gap --corner tt`, schematic line with the starving NMOS at W 2, a gap of four reference periods at 1 us) took vctrl from 0.875 V to 0.759 V, well under the t8 floor of 0.838 V, and the loop still relocked 266 ns after the reference returned. Below the t8 floor the pre-stage still moved t0, and each t0 edge set UP at the detector with no t8 edge to reset it, so the pump lifted vctrl back. Only when t0 stopped too did both detector inputs stand still. With the starving NMOS at W 3 that t0 floor was 0.773, 0.793 and 0.757 V at tt, slow and fast on the drawn line, 0.098, 0.153 and 0.088 V under the lock point.

The pre-stage now has a floor of its own (prestage-floor.md), so t0 moves at every vctrl and the t0 floor is gone. The bench checks that t0 swings fully at vctrl = 0 V (t0_swings_v0) and judges the floor at t8 again, with the same bisection and bracket. The t8 floor now sets how deep a gap can go before clk_ready drops, and where a revived line starts. At the floor the t0 to t8 delay with the periodic reference (delay_floor_ns) must stay under two periods, so that a revived line can only lock at one.

## Status

vctrl_lock_floor is open. On the line with the vbp clamp (line-vbp-clamp.md, extracted vcdl, `signoff sim signoff/lipclk.toml vcdl --corner C`) the t8 floor is 0.812, 0.860 and 0.785 V at tt, slow and fast, 0.066, 0.088 and 0.066 V under the lock point, short by 12 to 34 mV. A2 brings it to 0.098, 0.109 and 0.109 V, the closest yet, at the cost of P/N at fast.

line_delay_longest_working is met. The bench now follows the third and the fourth t0 rises through the taps, each tap's first crossing after the tap before it, and a step of half a period or more through one stage, a missing crossing or two traces more than 1 ns apart leave no figure (tests/test_vcdl_floor_meas.py). It gives 13.74, 15.03 and 13.79 ns at tt, slow and fast on the extracted line, against 20 ns, where the count from rest gave 23.8, 25.1 and 23.9 ns. The figures for earlier lines in this note and in prestage-floor.md (13.44, 26.93 and 12.92 ns, and 23.8 ns with M11 at 2 um) came from the count from rest and were not traced again. The bench also prints line_dead_v05 (1 where one edge does not pass at 0.5 V) and line_dead_points, the number of bisection points where t8 did not swing fully.
