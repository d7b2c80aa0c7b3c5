# Controller: outputs unknown after a power-on reset held from time zero

## What failed

The first reset test (tb/ctrl_reset_tb.sv, `make -C tb ctrl_reset`) drove por_n low through its declaration. Every output of lipclk_ctrl stayed unknown until por_n was released, and unknown_outputs was 5.

## Cause

A declaration initialiser gives por_n its value before time zero without an event, and the flops reset on `negedge por_n`. They never saw an edge, so they kept x. The asynchronous set of the sleep synchroniser does see an edge, through its continuous assignment, and that masked the problem in the first testbench.

## Fix

The testbenches now leave por_n undriven in its declaration and set it low at time zero, which is the x-to-0 edge a real power-on reset gives. The RTL is unchanged. Under d_cosim the input bridges deliver the same edge at time zero, and a hand-run deck with the controller alone showed every output at 0 V at 0.5 ns and at 10 ns. The reset test now reports unknown_outputs = 0. On a copy of the RTL with the resets of pfd_en and the wide synchroniser removed it reports 1.
