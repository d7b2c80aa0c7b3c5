# Delay line: output periods spread too far under mismatch

## What failed

The period bench at tt with 16 fixed-seed mismatch samples (`signoff sim signoff/lipclk.toml period --corner tt`, schematic line) gave worst output-period deviations from 31.7 to 247.6 ps, with a sigma of 62.7 ps. Four samples were over the 200 ps limit. The nominal run gave 27.2 ps. The static phase error of the same samples stayed between 1.2 and 31.8 ps, so the loop itself locked in every sample.

## Cause

A period is one pull-down and one pull-up, so its spread comes from the starving devices of two stages and from the tap buffers at both ends. Two parts were far too small.

- The starving PMOS and its diode were W 1 and W 0.5 at L 0.15 (0.15 and 0.075 um2).
- Every tap buffer started with a minimum inverter (N 0.42/0.15, P 0.84/0.15) on a tap that slews at 0.6 to 1.0 V/ns.

The buffer's share was measured in a hand-run deck (build/probe/mm.sp, tt, kit mismatch on, 30 separate instances of each size driven by one 0.8 V/ns ramp and loaded by the output stage and 15 fF). Delay sigma from the ramp's midpoint to the output stage's midpoint, two seeds:

| Input stage N, P (W/L, um) | Rising input | Falling input |
|---|---|---|
| 0.42/0.15, 0.84/0.15 | 49, 68 ps | 23, 31 ps |
| 0.84/0.15, 1.68/0.15 | 25, 24 ps | 13, 15 ps |
| 0.84/0.25, 1.68/0.25 | 17 ps | 11 ps |
| 1.05/0.25, 2.1/0.25 | 14 ps | 10 ps |
| 1.26/0.25, 2.52/0.25 | 7, 12 ps | 8, 9 ps |
| 1.68/0.6, 3.36/0.6 | 5, 6 ps | 6, 6 ps |

An output period takes its two edges from different taps, so the minimum buffer alone gives
about 1.4 times 50 ps, most of the 63 ps seen in the period run.

## Attempts

A 1:1 PMOS pair (W 1.5, L 0.25 each) with a branch NMOS at twice the starving NMOS, and buffer
input stages at 1.05/0.25 and 2.1/0.25, gave at slow (`signoff sim signoff/lipclk.toml vcdl --corner slow`)
P/N 1.27 and a dead time of 8.1%, but a line delay of 5.25 ns at vctrl = VDD (limit 5 ns) and a
line power of 298 uW against 154 uW before. The doubled branch current flows for the whole low
input phase, and the buffers doubled the tap load.

## Fix

| Device | Old W/L (um) | New W/L (um) |
|---|---|---|
| starving PMOS M1 | 1 / 0.15 | 2 / 0.25 |
| diode M5 | 0.5 / 0.15 | 1 / 0.25 |
| tap buffer input stage, N and P | 0.42 / 0.15, 0.84 / 0.15 | 0.84 / 0.25, 1.68 / 0.25 |

The diode switch moved to the supply side (line-sleep-leakage.md), which took its channel
charge off vbp and paid for the larger pair's gate. The pair's area is 3.3 times the old one,
so its threshold spread is about 1.8 times smaller, and the buffers' is about three times
smaller.

## Results

The period bench with these sizes, still on the schematic line with the starving NMOS at W 2 (`signoff sim signoff/lipclk.toml period --corner tt` on merge 42d69f8, 16 samples with CI's seed, 300 ns runs with a 10 ps step) gave:

| Figure | Worst | Mean | Sigma |
|---|---|---|---|
| output period deviation | 152.4 ps | 93.1 ps | 37.1 ps |
| static phase error | 40.0 ps | 18.7 ps | 12.0 ps |

The period sigma fell from 62.7 to 37.1 ps and no sample passed 200 ps. The phase error's worst sample met 40 ps by 0.04 ps, which is the systematic part of about 20 ps (doc/notes/pump-offset-at-lock.md) plus three times a 12 ps sigma that the tap buffers no longer dominate. 
On the drawn line (starving NMOS at W 3, extracted by signoff) the same bench gave these figures, first before and then after the detector's skew that cancels the pump's net up charge (doc/notes/pump-offset-at-lock.md). Both runs are `signoff sim signoff/lipclk.toml period --corner tt` with 200 ns runs and a 1 ns step, the second on commit e707692.

| Figure | Before the skew | After |
|---|---|---|
| output period deviation, worst | 181.0 ps | 194.3 ps |
| output period deviation, sigma | 48.9 ps | 47.7 ps |
| static phase error, worst | 54.3 ps (3 of 16 over 40 ps) | 26.2 ps |
| static phase error, sigma | 15.4 ps | 8.3 ps |

With the systematic part gone the phase error is within its limit with a margin of about 1.6 sigma. The worst period deviation moved 13 ps closer to its 200 ps limit. The bench does not split it by cause, so which tap's error grew is not known.

The split by block (mismatch in one block at a time) and runs with other seeds were not made, because a 16-sample run of the whole core costs 70 to 110 CPU-minutes on this machine. A 30-instance probe of the tap buffer alone is the only per-block figure measured.

## Starving PMOS pair at four times the area

With the starving PMOS at 4/0.5 and its diode at 2/0.5, the tap buffers' input stages at 2.52/0.25 and 1.26/0.25, and the vbp clamp of line-vbp-clamp.md, the period bench on the extracted line (`signoff sim -j 2 signoff/lipclk.toml period --corner tt`, 16 samples) gave:

| Figure | seed 1 | seed 2 |
|---|---|---|
| output period deviation, worst | 131.1 ps | 135.2 ps |
| output period deviation, mean | 77.6 ps | 79.1 ps |
| output period deviation, sigma | 34.9 ps | 33.5 ps |
| static phase error, worst | 46.1 ps (1 of 16 over 40 ps) | 50.0 ps (3 of 16 over 40 ps) |
| static phase error, mean | 16.9 ps | 19.8 ps |
| static phase error, sigma | 9.7 ps | 14.0 ps |

The worst period fell by about 60 ps and its sigma from 47.7 to about 34 ps, still over the 30 ps of the budget. The phase error grew and misses its 40 ps limit with both seeds. The line's M18 (0.42/2) sets the first part of every pull-up and is the smallest device on vbp, so it is the first suspect for both. No split by block was run.

## Up floor and the settling in the window

With the up floor in the pump (doc/notes/pump-up-floor.md) and the detector's M29 at 0.42/0.7, the period bench on the extracted line gave the figures below (`signoff sim signoff/lipclk.toml period --corner tt -j 2 --out build/signoff/period_s1`, and the same with `--samples 16 --seed 2`). The sigmas are taken over the 16 samples' figures (`python3 benches/mismatch_summary.py`).

| Figure | seed 1 | seed 2 |
|---|---|---|
| output period deviation, worst | 116.6 ps | 154.0 ps |
| output period deviation, mean | 69.6 ps | 75.1 ps |
| output period deviation, sigma | 22.9 ps | 35.1 ps |
| static phase error, worst | 43.5 ps (1 of 16 over 40 ps) | 43.2 ps (3 of 16 over 40 ps) |
| static phase error, mean | 17.1 ps | 20.7 ps |
| static phase error, sigma | 9.4 ps | 11.7 ps |

The figure is the largest error over the last eight comparisons of the run, and the loop is still settling in that window. `python3 benches/period_settling.py build/signoff/period_s1/spec/period` prints the signed error (fb late positive) at the window's first and last comparison. In every sample of seed 1 the first comparison sits 8.4 to 17.9 ps later than the last, 11.1 ps on average, and the error is still falling at the end by about 0.5 ps per period. The start vctrl0 of 0.852 V was set about 22 mV under the old tt lock point, and the clamped line locks at 0.879 V, so the run now starts 27 mV away. For samples that settle late this residue adds to the figure, and for samples that settle early it does not count.

At the last comparison seed 1 gives a mean of -6.4 ps (fb early) and a sigma of 15.4 ps, and seed 2 a mean of -8.7 ps and a sigma of 19.8 ps, with a residue of 6.9 to 15.0 ps. The systematic part at tt is therefore a few picoseconds, close to the cp bench's +2.4 ps at the lock point with its sign turned, and the row is missed on the spread. The worst sample of seed 1 (sample 4) settles at -43.1 ps. A skew that moved every sample by +6 ps would bring it under 40 ps, but it would take the late samples' first comparisons to about 39 ps, and by the earlier steps of M29 (pump-offset-at-lock.md) it would move the pump offset at slow by about -14 ps, where pump_offset has 7 ps of room. That estimate has not been simulated. No split by block has been run. The pump's source devices and the charge their nodes give up after the switches open, which is most of each pulse's charge (pump-offset-at-lock.md), are the first suspects for the spread, and the detector's clock buffers (first stages at 0.84/0.18 and 0.42/0.15) the second.
