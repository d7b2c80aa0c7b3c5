# Delay line: output periods spread too far under mismatch

## What failed

The period bench at tt with 16 fixed-seed mismatch samples (`signoff sim signoff/lipclk.toml period --corner tt`, schematic line) gave worst output-period deviations from 31.7 to 247.6 ps, with a sigma of 62.7 ps. Four samples were over the 200 ps limit. The nominal run gave 27.2 ps. The static phase error of the same samples stayed between 1.2 and 31.8 ps, so the loop itself locked in every sample.

## Cause

A period is one pull-down and one pull-up, so its spread comes from the starving devices of two stages. The budget assumed about 1.5% sigma for each transition, which needs the starving NMOS at 4 um2 (it is W 2, L 2) and the same sigma from the PMOS side through the starving PMOS and the branch diode. Both PMOS are now W 1 and W 0.5 at L 0.15 (doc/notes/line-pmos-length.md), a small fraction of the area the budget needs, so the pull-up carries most of the spread. The sigma of 62.7 ps is more than twice the 27 ps of the budget.

## Fix

Not done yet. The PMOS pair needs more area at an overdrive that keeps the dead time and P/N at slow within budget, which means a longer L with a larger W and a lower branch ratio. The same change has to keep the sleep leakage down (doc/notes/line-sleep-leakage.md) and is checked with the period bench again.
