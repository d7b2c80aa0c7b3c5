# Pre-stage floor

The pre-stage xpre is a starved dcell like the eight stages, so below the line's floor it stops too, and with t0 and t8 both still the detector can't pull vctrl back up. We put a weak inverter from line_in to t0 beside xpre. It is on while en (run) is high, at any vctrl, and t0 moves whenever line_in moves. With t8 dead, every t0 edge sets UP with nothing to reset it, and the pump lifts vctrl until the line passes edges again. The pre-stage sits outside the loop, so the floor changes no lock point.

| Device | W/L (um) | Gate | Between | Role |
|---|---|---|---|---|
| M83 | 0.84/0.15 | line_in | vdda, floor_p | input, pull-up |
| M84 | 1.68/0.5 | floor_enb | floor_p, t0 | pull-up limiter |
| M85 | 0.42/0.15 | line_in | floor_n, vssa | input, pull-down |
| M86 | 0.42/1.5 | en | t0, floor_n | pull-down limiter |
| M87 | 0.42/0.15 | floor_enb | floor_n, vssa | holds floor_n low in sleep |
| M90 | 0.42/0.15 | en | vdda, floor_p | holds floor_p high in sleep |
| M88, M89 | 0.42/0.15 | en | | floor_enb, the floor's own en inverter |

The limiters carry the enable, so in sleep both are off and the floor adds no path between the supplies. In sleep line_in is low (refin), so M85 is off as well, and M87 and M90 keep both inner nodes driven. The limiters sit next to t0 and the inputs next to the rails. A long limiter's channel then charges to t0's own level between edges instead of to a rail, and it dumps no charge onto t0 when line_in switches.

## Sizing

The floor has to pull the drawn t0 through 10% and 90% of VDD within each half period with vctrl at 0 V, at every corner. The pull-up at slow is the hard case. At lock it should leave t0's high time alone, since every tap's duty follows t0 and the combiner uses both edges of each tap. Hand decks on the extracted netlist of the vcdl runs below, with the limiter sizes edited in and the 100 MHz reference, gave:

| Limiters P, N | t0 at vctrl = 0 V, slow | t0 high time at lock, tt | t0 high time at lock, slow |
|---|---|---|---|
| none | stays near 0.5 V | 4.931 ns | 4.603 ns |
| 0.84/0.75, 0.42/3 | 0.06 to 1.22 V | 4.892 ns | |
| 1.26/0.5, 0.42/1.5 | -0.04 to 1.68 V | 4.852 ns | 4.608 ns |
| 1.68/0.5, 0.42/1.5 (kept) | -0.04 to 1.71 V | 4.931 ns | 4.661 ns |

## Figures

`signoff sim signoff/lipclk.toml vcdl --corner C --out build/signoff/vcdl_C` on the extracted vcdl (schematic refin), commit of this note:

| Figure | tt | slow | fast |
|---|---|---|---|
| t0 swings fully at vctrl = 0 V (t0_swings_v0) | 1 | 1 | 1 |
| vctrl at lock | 0.901 V | 0.983 V | 0.875 V |
| lowest vctrl where t8 swings fully (vctrl_floor_v) | 0.835 V | 0.863 V | 0.820 V |
| margin under the lock point | 0.066 V | 0.120 V | 0.055 V |
| t0 to t8 delay at that floor (delay_floor_ns) | 13.44 ns | 26.93 ns | 12.92 ns |
| line at vctrl = 0.5 V | dead | dead | dead |

The sleep bench at fast (`signoff sim signoff/lipclk.toml sleep --corner fast`, extracted vcdl) gave 0.0058 uA for vcdl.

## Failures met

The first sizing (limiters 0.84/0.75 and 0.42/3) passed on the schematic line at tt and slow, but the drawn t0 reached only 1.22 V at slow with vctrl at 0 V, and only fell to 0.22 V at tt. On the schematic t0 already crossed 90% only at the very end of its high phase. The drawn t0 carries 14 fF of wiring (the metal4 run across xpre included) and the new tap buffers, so both limiters were widened until the extracted t0 swung fully at slow and the high time at lock at tt was unchanged.

Before that, two arrangements failed on the schematic line at tt (hand decks of refin and vcdl with the old tap buffers, 100 MHz reference). Long input devices at the rails coupled line_in into t0 through their channel and slowed t0's fall by 40 ps. Limiters at the rails with minimum inputs next to t0 were worse. A limiter's channel, held at the rail between edges, shared its charge with t0 at each edge, and t0's high time at lock moved by 60 to 200 ps. The limiters now sit next to t0.
