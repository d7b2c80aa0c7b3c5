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
