# Delay line: first edge after a stop against a line that never stopped

## What failed
With the resized line, `signoff sim signoff/lipclk.toml idle --corner tt` on the schematics gave
restart_shift_ps = 26.9 ps against the 20 ps stretch row. The falling edge carries it: the first
t0-to-t8 fall after a 10 ns or 20 us stop took 9.896 ns against 9.869 ns in a line that never
stopped, while the rise moved by 3 ps. The idle shift (20 us against 10 ns) was -0.7 ps, so the
stop itself, not its length, moves the edge. At fast the same run gave 9.6 ps.

## Status
Open, cause not found. The falling edge at t8 ends a chain in which the even stages pull up, so
the pull-up's first cycle after restart (vbp and the diode switch's node coming out of their
sleep levels) is the first suspect.

With vbp clamped through the diode and the branch timed by the output (line-vbp-clamp.md) the shift changed sign and grew, to 77.1, 30.7 and 128.9 ps at tt, slow and fast on the extracted line (`signoff sim signoff/lipclk.toml idle --corner C`), while idle_dependence stays at 4.9, 6.3 and 1.9 ps. In sleep vbp is held at 0 V, and after the wake the stages whose input is high must charge it to the clamp level in the few nanoseconds before the first edge. That first clamp is the suspect now, and it was not probed.
