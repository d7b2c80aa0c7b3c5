# Period jitter from the charging current

## What failed

The first jitter deck held one stage at its DC trip point and divided the integrated output noise by the slew of a running tap. It gave 0.57, 2.41 and 12.26 ps at slow, tt and fast. At the trip point the stage is a high-gain amplifier of its own noise, so the figure followed the trip-point gain (0.52 to 6.3 mV of output noise), not the switching stage, and the fast figure missed the 5 ps stretch row for that reason alone.

## Fix

benches/jitter.sp now takes the noise of the current that makes the edge. The stage is held in .noise with its output at VDD/2 by a stiff source, once with the input high (the starving NMOS pulls down) and once with it low (the starving PMOS pulls up, its branch conducting), and the noise of the current in that source is integrated over the transition with the window's weight td^2 sinc^2(pi f td), from 100 kHz to 100 GHz. The edge moves by that charge over the held current, and td is the stage delay at lock from a running line. The deck states the assumptions in its header. It prints, for each transition, the current, td, the white-equivalent noise density and the jitter, so that corners can be compared term by term.

From `signoff sim signoff/lipclk.toml jitter --corner C` on the schematic cell (before the cell's pull-up was reworked):

| Corner | N, P (ns) | I down, up (uA) | noise down, up (pA/rtHz) | jitter down, up (ps) | period jitter (ps) |
|---|---|---|---|---|---|
| tt | 0.947, 1.542 | 17.2, 39.7 | 1.92, 5.79 | 2.44, 4.05 | 4.72 |
| slow | 0.803, 1.696 | 23.0, 41.4 | | 1.63, 1.50 | 2.22 |
| fast | 1.130, 1.349 | 17.4, 39.4 | | 2.81, 4.03 | 4.92 |

Each transition's jitter is sqrt(S td / 2) / I. The corners differ through the current and the stage delay at lock and through the noise density, which is larger at fast (hot, thermal noise) and smaller at slow (cold).

## On the clamped cell

With vbp reset to its clamp and the branch timed by the output, the pull-up runs at full strength from the start of each transition, so its current is three to seven times the pull-down's and its share of the jitter is small. From `signoff sim signoff/lipclk.toml jitter --corner C` on the schematic cell:

| Corner | vctrl (V) | N, P (ns) | I down, up (uA) | noise down, up (pA/rtHz) | jitter down, up (ps) | period jitter (ps) |
|---|---|---|---|---|---|---|
| tt | 0.879 | 1.189, 1.302 | 18.0, 111.1 | 1.95, 2.51 | 2.65, 0.58 | 2.71 |
| slow | 0.948 | 0.999, 1.501 | 23.2, 61.2 | 1.88, 1.70 | 1.81, 0.76 | 1.96 |
| fast | 0.853 | 1.451, 1.049 | 18.0, 134.6 | 2.08, 7.61 | 3.11, 1.29 | 3.37 |

The pull-down term sets the figure at every corner. It grows from slow to fast as sqrt(S td) / I predicts: the current is about the same at tt and fast, while the stage delay and the noise density (hot devices) are larger at fast.
