lipclk datasheet
================

lipclk is a delay-locked clock multiplier hard macro for a low-power SKY130 microcontroller. It takes a 100 MHz reference and gives a 400 MHz core clock. The reference runs through a line of eight current-starved inverting stages, and the loop trims the line until its last tap lands one reference period after its first. An XOR-OR edge combiner turns the eight taps into four times the reference frequency. The only state the loop keeps is the voltage on its 2 pF filter capacitor, so the macro holds Vctrl through sleep and relocks in a few reference cycles after each wake.

The line is built from dynamic delay cells. Each stage's bias branch is gated by the stage's own input, so bias current flows only while the stage pulls up, and every pull-up starts from the same bias state however long the stage sat idle. A stopped line draws no bias current at all.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Description
   * - ref
     - in
     - 100 MHz reference, driven through 50 ohm with 100 ps edges
   * - por_n
     - in
     - power-on reset, active low; also the macro's reset after a long gap in the reference
   * - sleep
     - in
     - sleep request, an asynchronous level
   * - clk_out
     - out
     - 400 MHz, drives one sky130_fd_sc_hd__clkbuf_16
   * - clk_ready
     - out
     - high while the loop is locked
   * - vdda, vssa
     - supply
     - analog core
   * - vddd, vssd
     - supply
     - wake-up controller and the clock buffer, at the same voltage as vdda

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Condition
     - Range
   * - Supply, vdda and vddd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference
     - 100 MHz, 50 ohm source, 100 ps edges
   * - Output load
     - sky130_fd_sc_hd__clkbuf_16 with 100 fF after it

The figures below come from three corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). The static phase error is also given at every crossing of the supply and temperature ranges, below the results.

Start and sleep
---------------

The wake-up controller runs on the reference. After por_n rises it waits two reference cycles, asserts preset for four cycles to charge the filter to VDD, and then raises run and pump_en on a rising edge of the reference, while ref is high, so the input stage makes no edge. pfd_en follows on the next falling edge. From VDD the line is at its shortest, so the detector's first pulse is a DN and the loop moves towards the 10 ns lock point from the short-delay side, which rules out a harmonic lock. The controller skips two lock-window samples and raises clk_ready after eight consecutive quiet ones. After 32 consecutive wide samples it drops pfd_en for one cycle and arms the detector again, which brings back a line that revived on the short side of its lock point.

Sleep clears clk_ready, pfd_en, pump_en, run and preset at once, through one gate each, without a clock. The detector disarms, the pump stops with both switches open, the line stops with its bias branches off, and Vctrl floats on the filter. The reference may stop right after sleep rises. In sleep the controller gates its own clock except for its three synchronisers. A runt can reach clk_out in the line's last 10 ns, after clk_ready has fallen.

At wake the same sequence runs without a preset, because the preset follows power-on reset only. The reference must be running when sleep falls and whenever sleep is low. Our benches restart it eight to ten cycles ahead of the wake.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18

   * - Event
     - Reference edges
     - tt figure
   * - por_n rise to preset
     - third rising edge
     - 27.5 ns
   * - preset width
     - 4 cycles
     - 40.0 ns
   * - preset fall to run and pump_en
     - same edge
     - 0.06 ns
   * - run to pfd_en
     - next falling edge
     - 5.0 ns
   * - por_n rise to clk_ready (cold lock)
     - 
     - 342.5 ns
   * - sleep rise to the last output cleared, routed controller at slow
     - none
     - 1.08 ns
   * - sleep fall to run and pump_en
     - third rising edge
     - 24.6 ns
   * - sleep fall to clk_ready after a 20 us sleep (relock)
     - 
     - 143.2 ns

The edge timings come from the ctrl_cosim bench (controller RTL through d_cosim with kit buffers at its pins, transistor pins, CI run of 03452ab) and the sleep clear from the flow bench. The cold lock and relock come from the loop bench on commit 583094f.

Once locked, four consecutive wide samples (a phase error outside the lock window of about 150 ps leading and 145 ps lagging at tt, or a harmonic lock) drop clk_ready, and eight quiet ones raise it again.

Recovery after a gap or a low wake
----------------------------------

If the reference stops while sleep is low, DN stays set through the gap and pulls Vctrl down, and a long gap can take the line below the lowest Vctrl at which it passes edges. The loop comes back by itself, without por_n. The input stage has a run-gated floor current, so t0 moves at every Vctrl down to 0 V, and with t8 dead each t0 edge sets UP. Once UP has stayed set for 8 to 23 ns (fast to slow) the pump adds an up floor of 0.7 to 2.1 uA that never flows at lock, so the pump lifts Vctrl back even where its tracking current has died. The lock window reads a comparison without a t8 edge as wide, so clk_ready falls within about 56 ns of the reference's return and never rises on a dead line. After 32 wide samples in a row the controller re-arms the detector, so a line that revives on the wrong edge pairing relocks as well. The same holds after a wake from a Vctrl that leaked or was pulled far from its lock point.

.. list-table::
   :header-rows: 1
   :widths: 36 10 22 16

   * - Event
     - Corner
     - Vctrl at the return or wake
     - Reference's return or wake to clk_ready
   * - 4 reference edges removed
     - slow
     - 0.772 V
     - 166 ns
   * - 50 reference edges removed
     - slow
     - 0.603 V
     - 516 ns
   * - Vctrl pulled 0.3 V down in the sleep
     - fast
     - 0.567 V
     - 293 ns
   * - Vctrl held at 0.3 V through the sleep
     - slow
     - 0.300 V
     - 2014 ns

These are the long runs of doc/long-runs.md (whole loop on transistors with the extracted line, commit 541fd80, before the present detector outputs and pump sizes). clk_ready never rose before the loop was at lock in any of them. The model bench sweeps the same recovery in the real-number model (`signoff sim` on commit 583094f): over gaps of 1 to 1000 periods at eight phases the worst time from the reference's return to clk_ready is 759.7, 1000.0 and 969.6 ns at tt, slow and fast, and over wakes from Vctrl held at 0.3 V to VDD in 50 mV steps it is 1025.3, 2115.7 and 645.2 ns, with no early rise of clk_ready. The system should allow about 2.1 us for a relock after a wake from a Vctrl near 0 V at slow.

Results
-------

The loop, period and model figures in this table come from `signoff sim signoff/lipclk.toml BENCH --corner C` on commit 583094f. The jitter estimate (jitter bench on the schematic stage) and the controller figures come from the CI run of commit 03452ab (`bash .ci/run` on a clean clone, which runs `make test`), whose delay cell and controller are unchanged. The bench that made it is named in the last column, with whether it simulates transistors, the schematic or the model. vcdl is simulated as drawn and extracted wherever a bench includes it, and the other blocks from their schematics. The model takes its parameters from block benches on the same netlists at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 18 12 12 12 22

   * - Figure
     - Specification
     - tt
     - slow
     - fast
     - Bench and source
   * - Output frequency after cold lock
     - 399 to 401 MHz
     - 399.89 MHz
     - 399.87 MHz
     - 400.01 MHz
     - loop, transistors, extracted line
   * - Cold lock, por_n to clk_ready
     - at most 800 ns
     - 342.5 ns
     - 533.0 ns
     - 312.3 ns
     - loop, transistors, extracted line
   * - Relock after a 20 us sleep, wake to clk_ready
     - at most 300 ns
     - 143.2 ns
     - 143.7 ns
     - 143.1 ns
     - loop, transistors, extracted line
   * - Static phase error, reference to last tap at the detector
     - at most 40 ps
     - 10.5 ps
     - 11.9 ps
     - 3.1 ps
     - loop, transistors, extracted line
   * - Static phase error, worst of 16 mismatch samples (sigma)
     - at most 40 ps
     - 52.0 ps (11.8 ps)
     - 
     - 
     - period, transistors, extracted line
   * - Output period against 2.5 ns, worst of 16 mismatch samples (sigma)
     - at most 200 ps
     - 123.6 ps (29.5 ps)
     - 
     - 
     - period, transistors, extracted line
   * - Worst output period against 2.5 ns, nominal devices
     - 
     - 36 ps
     - 38 ps
     - 49 ps
     - loop, transistors, extracted line
   * - Vctrl at lock
     - 0.50 V to VDD - 0.65 V
     - 0.878 V
     - 0.948 V
     - 0.851 V
     - loop, transistors, extracted line
   * - Active power, vdda of the core
     - at most 1.2 mW at tt (stretch 0.8 mW)
     - 0.83 mW
     - 0.61 mW
     - 1.24 mW
     - loop, transistors, extracted line
   * - Clock buffer with 100 fF, vddd
     - printed beside it
     - 0.19 mW
     - 0.15 mW
     - 0.23 mW
     - loop, transistors
   * - Controller, locked
     - added to the core's
     - 0.14 mW
     - 
     - 
     - flow, OpenSTA on the routed netlist
   * - rms period jitter, estimate from the charging current's noise over each transition
     - stretch, at most 5 ps
     - 2.71 ps
     - 1.96 ps
     - 3.37 ps
     - jitter, schematic stage
   * - Vctrl step at sleep entry and its return after wake
     - 
     - -7.8, +3.2 mV
     - -1.8, -1.0 mV
     - -13.5, +6.0 mV
     - loop, transistors, extracted line
   * - Cold lock, real-number model
     - at most 800 ns, within 15% of the transistors at tt
     - 352.3 ns
     - 552.7 ns
     - 322.2 ns
     - model, parameters from the extracted line and schematics
   * - Worst relock over 1000 sleeps of 20 us at eight phases
     - at most 300 ns
     - 145.3 ns
     - 145.7 ns
     - 145.2 ns
     - model
   * - Relock after a 10 ms sleep, reference stopped
     - 
     - 145.3 ns
     - 145.7 ns
     - 225.2 ns
     - model
   * - Loop gain Kd Icp / C per reference cycle
     - 0.05 to 1
     - 0.40
     - 0.22
     - 0.46
     - model
   * - Controller slack, setup and hold, 5% derate
     - at least 0
     - 0.064 ns (ss Liberty)
     - 
     - 0.101 ns (ff Liberty)
     - flow, OpenSTA on the routed netlist
   * - Controller, sleep to the last cleared output
     - at most 2 ns
     - 
     - 1.08 ns (ss Liberty)
     - 
     - flow, OpenSTA on the routed netlist
   * - Controller, detailed route violations
     - none
     - 0
     - 
     - 
     - flow
   * - Controller bench around the model, failed checks
     - none
     - 0
     - 
     - 
     - ctrl, controller RTL and model
   * - Controller outputs unknown after reset
     - none
     - 0
     - 
     - 
     - ctrl_reset, controller RTL in Icarus

The model's cold lock at tt is 352.3 ns against 342.5 ns on the transistors, a ratio of 1.029 (model_agreement, limit 0.85 to 1.15). At slow the model is 4% long. The two mismatch figures come from the one fixed seed that CI runs, with mismatch in every block. Over those 16 samples the mean of each sample's static phase error is +7.6 ps with a sigma of 19.5 ps. Three more seeds, run by hand on an earlier pump and detector, gave 43.2, 37.8 and 38.8 ps of phase error and 154.0, 131.9 and 150.5 ps of period deviation (doc/long-runs.md). At tt the core's 0.83 mW and the controller's 0.14 mW add up to 0.97 mW, and the clock buffer's 0.19 mW brings the macro to 1.16 mW.

The jitter bench integrates the noise of the stage's charging current over its transition and divides by that current, for the pull-up and the pull-down in turn (method and assumptions in benches/jitter.sp). The pull-down term dominates at every corner.

Static phase error at the crossings
-----------------------------------

The core loop (the period bench's deck with nominal devices, started near lock, `make crossings-loop`, commit 583094f) gives these static phase errors at every crossing of the supply and temperature ranges. A positive mean means that the last tap comes late. The largest is at slow transistors hot at low supply, where the whole loop bench, from cold lock through sleep and relock (`make long-slow-hot`), gives 26.1 ps.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14

   * - Transistors
     - Supply
     - Temperature
     - Static phase error (mean)
   * - tt
     - 1.8 V
     - 27 C
     - 10.4 ps (+10.4)
   * - ss
     - 1.62 V
     - -40 C
     - 11.7 ps (+11.2)
   * - ff
     - 1.98 V
     - 85 C
     - 3.1 ps (-3.0)
   * - ss
     - 1.62 V
     - 85 C
     - 27.4 ps (+26.4)
   * - tt
     - 1.62 V
     - 85 C
     - 18.4 ps (+16.7)
   * - ff
     - 1.62 V
     - 85 C
     - 5.8 ps (+5.1)
   * - ff
     - 1.62 V
     - -40 C
     - 2.1 ps (-1.3)
   * - ss
     - 1.98 V
     - 85 C
     - 21.5 ps (+21.2)
   * - ss
     - 1.98 V
     - -40 C
     - 12.4 ps (+12.1)
   * - tt
     - 1.98 V
     - -40 C
     - 5.2 ps (+4.0)
   * - ff
     - 1.98 V
     - -40 C
     - 6.5 ps (-5.3)
   * - tt
     - 1.8 V
     - -40 C
     - 8.6 ps (+7.6)
   * - tt
     - 1.8 V
     - 85 C
     - 13.8 ps (+13.3)

Power-down current
------------------

In sleep the analog core draws leakage only. The line's bias branches are off, the pump's bias is off with both switches open, and the input stage is gated by run, so a reference that keeps running through the sleep toggles nothing inside the core. The controller's synchronisers keep running on the reference, which the microcontroller keeps on for other clients, so the controller's sleep current is clocking current and is given beside its leakage.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 22

   * - Current in sleep
     - tt
     - slow
     - fast
     - Source
   * - Analog core, vdda, reference running (limit 2 uA at fast)
     - 0.0057 uA
     - 0.0054 uA
     - 0.107 uA
     - loop bench, extracted line
   * - Analog core, vdda, reference stopped
     - 0.0012 uA
     - 0.0009 uA
     - 0.095 uA
     - loop bench, extracted line
   * - Analog blocks one by one, summed, reference running
     - 
     - 
     - 0.088 uA
     - sleep bench, extracted line and schematics
   * - Controller leakage, vddd, reference stopped
     - 
     - 
     - 0.0131 uA
     - ctrl_leakage bench, kit cells
   * - Controller, vddd, reference running
     - 
     - 
     - 13.2 uA
     - ctrl_leakage bench, kit cells

The controller figures come from the synthesis netlist on the kit's cell netlists, which carry no junction areas, with one clkbuf_4 standing in for the routed clock tree (doc/notes/ctrl-sleep-current.md). OpenSTA's power report on the routed netlist gives 42.1 uW for the controller in sleep at tt with the reference running.

Curves
------

doc/plots.py draws the three plots below from the folders of a whole sign-off run (`make datasheet-plots RUN=build/signoff/lipclk/spec LABEL=...` after `make test`), and each plot names that run in its title. These were drawn from the folders of `signoff sim` runs on commit 583094f (the loop bench at tt and the model bench at tt, slow and fast), with `python3 doc/plots.py --loop LOOP.dat --model FOLDER --label ...`.

.. figure:: datasheet_line_delay.png

   Line delay from d0b to d8b against vctrl at tt, slow and fast, extracted line. The points are the model bench's line table, which it measures with vctrl held by a source. The loop locks where the curve crosses 10 ns.

.. figure:: datasheet_lock.png

   Cold lock from power-on reset and relock after a 20 us sleep, whole loop at tt on transistors with the extracted line (loop bench). clk_ready is drawn at a fifth of its swing. The dashed red line is the model's vctrl at each comparison of its cold lock (model bench at tt).

.. figure:: datasheet_model.png

   The model's long record at tt (relock after each of a thousand 20 us sleeps, coloured by the eighth of the reference period at which sleep rose) and its relock against sleep time at the three corners, with the reference stopped during the sleep. At fast the held vctrl drifts upward by 225 mV in 10 ms, which lengthens the relock.

.. figure:: vcdl_layout.png

   The first stages of the drawn line (`make layout-png`): stages in one row and one orientation, dummies at both ends, the tap buffers between the stages and vctrl on a wide strap along the row.

Open items
----------

signoff/pending lists every row that is not met, with its best figure. The ones that matter when integrating the macro are these:

- The line at vctrl = VDD is 5.73 ns at slow against 5 ns (3.86 ns at tt). The cold lock still starts from the short-delay side at every corner.
- The line's own power is 388 uW at tt against its 330 uW budget, mostly the tap buffers' input stages and 1017 fF of drawn wiring. The whole core stays inside the 1.2 mW limit, and at 0.83 mW just outside the 0.8 mW stretch row.
- The lock point sits 0.066 V (tt and fast) and 0.088 V (slow) above the lowest vctrl at which t8 swings fully, against 0.1 V. At that floor the line's t0 to t8 delay is 13.7 to 15.0 ns (vcdl bench, extracted line), under two periods, so a line that revives from below its floor can only lock at one period.
- The static phase error under mismatch is 52.0 ps worst of 16 samples at tt against 40 ps.
- At ss, 1.62 V, 85 C the pump's equal-edge offset on its own bench is -12.5 ps against the 8 ps design row, while the loop's static phase error there is 26.1 ps. At the same crossing the line's pre-stage does not swing t0 fully at Vctrl = 0 V, so recovery from a reference gap deep enough to take Vctrl near 0 V is not shown there.
- A wake from vctrl near 0.3 V at slow takes about 2.1 us to clk_ready against the model's 2 us bound.
- The net leakage onto the held vctrl is upward at fast, where drift matters, and is not measured at slow, where ngspice finds no operating point with a small enough gmin.
- The controller draws 13.2 uA at fast in sleep with the reference running, because its synchronisers stay clocked.
