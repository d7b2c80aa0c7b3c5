# Layout: the drawn line is too slow at the slow corner

## What failed
The line row lock_point asks for a t0 to t8 delay of 10 ns at a vctrl inside the pump's window,
0.5 V to VDD - 0.65 V. On the extracted layout the slow corner (ss, 1.62 V, -40 C, high
capacitance) cannot reach it: at the top of the window, vctrl = 0.97 V, the line still takes
more than 10 ns, so the bench's search ends on that edge and prints its delay.

| Layout | Delay at vctrl = 0.97 V, slow |
|---|---|
| First cut, tap buffers in a second row, stage output to next input on metal2 | 12.006 ns |
| Output to next input on metal4, both input columns next to the output riser | 10.729 ns |
| Tap buffers moved into the line's row, between the stages | 10.842 ns |
| Risers moved off the gate stubs, rows aligned on their gate contacts | 10.362 ns |

Each figure is `signoff sim signoff/vcdl.toml line --corner slow` on the extracted layout. The
last layout gave 10.367 ns in `signoff run signoff/vcdl.toml`, where tt locks at 0.916 V and fast
at 0.892 V, both inside the row.

## Cause
The tap nodes are loaded mostly by wiring. Every node that joins a PMOS drain to an NMOS drain
rises on metal3 across the whole row height (about 11 um), and the line from one stage to the
next is one stage pitch long (20.5 um). In the extracted netlist of the last layout, t4 has 9.0 fF
of wiring, x4.vbp 5.9 fF and x4.inb 6.7 fF (`signoff extract signoff/vcdl.toml`, then summing the
Cw capacitors of each net). The schematic now carries none, and its estimate was 3 fF on each tap.

To see which nets matter, the slow deck of the layout with the tap buffers in the row was run by hand in ngspice with
some of the extracted capacitors taken out, one edge at vctrl = 0.97 V (copies of
build/signoff/vcdl.sim.line/spec/line/slow/run.sp, not kept):

| Wiring kept | Delay |
|---|---|
| All | 10.84 ns |
| None | 4.49 ns |
| All but t0..t8 | 6.22 ns |
| All but vbp and inb of every stage | 8.65 ns |
| All but px, nx, pd and nb of every stage | 10.66 ns |

So at slow each femtofarad on every tap adds roughly 0.46 ns to the line.

## Fix
Not fixed. The four layout changes above took 1.6 ns off, and the row is still missed at slow by
0.35 ns. What is left is mostly set by the topology that the script draws (PMOS and NMOS drains
on opposite sides of the row), so the remaining margin has to come from the cell: a stronger
pull-up or starving pair at slow would move the lock point back inside the window. The line
bench reports its best figure, 10.367 ns at slow, until then.
