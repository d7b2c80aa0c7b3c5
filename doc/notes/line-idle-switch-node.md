# Delay cell: first edge after a long stop came 35 ps late

## What failed
benches/idle.sp at tt gave an idle shift of +35 ps: the first falling edge at t8 after 20 us
with run low arrived 35 ps later than after 10 ns, against a limit of 20 ps. The shift grew stage
by stage, by 7 to 9 ps at each pull-down of stages 4, 6 and 8.

## Cause
The PMOS switch sat next to the supply, and the starving PMOS between it and the output. While en
is low vbp is held low, so the starving PMOS connects the node between the two devices to the
output. In every stage whose output is low that node was pulled to 0 V. After restart the reset
turns the starving PMOS off and the node floats, recovering only by leakage through the switch
(0.77 V after the short stop, 0.46 V after the long one, just before the first edge). The first
pull-up then had to charge it, which changed the shape of that stage's rising edge and the delay
of the pull-down after it.

## Fix
The starving PMOS now sits next to the supply and the switch next to the output. While en is low
the starving PMOS holds the middle node at VDD, which is the same state that it is left in at the
end of every pull-up in normal running. With that order the same bench gave an idle shift of
-2.1 ps at tt.
