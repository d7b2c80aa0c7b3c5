# Delay line: lowest working vctrl close to the lock point

## What failed
Below a certain vctrl the line passes no edge, and a gap in the reference with DN held can pull
vctrl under it (about 30 mV for each missing period at slow). benches/vcdl.sp now finds that
floor by bisection between 0.45 V and the lock point (six steps, about 8 mV), judging whether t8
still swings from under 10% to over 90% of VDD in the last three periods of an 80 ns run with the
100 MHz reference. It prints vctrl_floor_v and vctrl_floor_margin_v, the lock point minus the
floor. The aim is a margin of at least 0.15 V at every corner.

## Figures
From `signoff sim signoff/lipclk.toml vcdl --corner C` on the schematics:

| Corner | Line | Lock point | Floor | Margin |
|---|---|---|---|---|
| fast | sizes in the schematics | 0.866 V | 0.827 V | 0.039 V |
| tt | sizes in the schematics | 0.876 V | 0.842 V | 0.033 V |
| tt | branch NMOS W 1, L 1 | 0.909 V | 0.823 V | 0.086 V |
| slow | branch NMOS W 1, L 1 | 0.961 V | 0.881 V | 0.080 V |

## Status
Open at every corner. The cause is not found yet. Note that the first line's floor at slow was
about 0.74 V against a lock point near 0.87 V, so the resized line lost margin. The next step is
to look at the tap high times just above the floor, where the alternating P and N stage delays
could eat the 5 ns pulse before it reaches t8.
