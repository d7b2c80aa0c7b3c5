Design review
=============

The plan was reviewed twice before design work, by reading and arithmetic only. Each row below is a failing case that the review showed, what it did to the plan, the fix that is now part of the design, and the bench or run that covers it. Findings 1 to 14 come from the first review and R1 to R3 from the second. V1 to V9 come from the review of the first transistor version, W1 to W4 from the review of its planned repairs, X1 to X8 from the review of the third version, and X9 from a loop run at a crossing that CI does not cover. The status of 1 to 14 and R1 to R3 gives what the bench showed on the schematics of the first version. The status of V1 to W4 gives the figures of the second version, with vcdl drawn and extracted wherever the bench includes the line, from `signoff sim signoff/lipclk.toml BENCH --corner C` at tt, slow and fast unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The lock-window flag was sticky. The first comparison after arming is far outside the window, so wide latched and clk_ready never rose, at cold lock or after a wake.
     - blocks lock
     - wide is recomputed at every comparison and passes a two-flop synchroniser in the controller.
     - lockwin bench (leads of 0, 50 and 400 ps, both signs, alternating); controller bench; clk_ready in the tt loop run.
     - met: lockwin 0 wrong decisions at every corner, and clk_ready rose in the loop at tt, slow and fast; in the controller bench around the model (model/params_tt.txt, ctrl.failures = 0) wide forced for 4 and 20 samples drops clk_ready and it rises again after exactly eight quiet samples
   * - 2
     - The pull-up dead time of the dynamic cell added up along a non-inverting line until taps stopped toggling.
     - blocks lock
     - Every stage inverts, so each output period is one pull-down plus one pull-up. Dead time at most 30% of P at slow, P/N within 0.7 to 1.5.
     - vcdl bench at all corners (N, P, dead time, tap high times); loop output_frequency rows.
     - met: P/N 1.10, 1.46 and 0.84 at tt, slow and fast, dead time 6, 11 and 3% of P; fout 399.8 to 399.9 MHz
   * - 3
     - A duty stretch in refin could not cover the mismatch of the summed fall-minus-rise.
     - blocks period deviation
     - Superseded by finding 2. There is no stretch.
     - period bench, 16 samples at tt.
     - open: on the schematic line 4 of 16 samples exceed 200 ps (31.7 to 247.6 ps, sigma 62.7 ps); the extracted line is not built
   * - 4
     - The charge a source delivers after its switch opens set a static offset of hundreds of ps.
     - blocks phase error
     - The Vctrl replica only biases. Short-L sources are sized for equal after-opening charge on both sides.
     - cp bench at three vctrl points and all corners (offset_ps); loop phase_error at every corner.
     - open: cp offset +30, -486 and -18 ps at tt, slow and fast; loop static phase error 31, 3 and 24 ps
   * - 5
     - The phase error budget used a middle reset pulse and left 1 ps of margin at slow.
     - degrades phase error
     - Reset pulse 120 to 200 ps at every corner, DC mismatch within 6%.
     - pfd bench (reset_pulse_ps); cp bench (mismatch_pct).
     - open: reset pulse 149, 196 and 121 ps; DC mismatch -200% at slow, where the down source cannot reach 20 uA
   * - 6
     - The model took pump currents as single numbers and missed the transistor cold lock by 1.15 to 2.1 times.
     - blocks model agreement
     - Pump currents and delay enter the model as curves in Vctrl.
     - model agreement at tt; a model test with the current curve doubled.
     - met: model cold lock 362.3 ns against 362.5 ns on the transistors at tt (model bench on commit 98d5b5c against the CI loop of c88e710), 622.7 and 302.2 ns against 573.0 and 302.3 ns at slow and fast; doubling both current curves in tests/test_model.py cuts the model's cold lock
   * - 7
     - Vctrl drooped downward in a long sleep at fast and woke into a harmonic lock.
     - breaks duty-cycled use
     - The preset PMOS is the largest leak onto Vctrl, so the drift is upward at every corner. lockwin flags a wrong mid-line tap.
     - cp bench leak_pa at all corners; model record with sleeps up to 10 ms; a fast loop run with Vctrl lowered at wake.
     - met at fast, open at tt and slow: the model bench's leakage table is 9 to 32 pA upward at fast, where a 10 ms sleep raises vctrl 102 mV and the relock grows to 195 ns; at tt and slow the net leak is a few femtoamperes with either sign (sleep_leakage_upward in signoff/pending), and the 10 ms relock stays at 135 ns; the fast loop run with vctrl lowered at wake is in doc/long-runs.md
   * - 8
     - A stopped reference left the loop stuck or harmonically locked with clk_ready high.
     - serious
     - sleep clears pump_en, pfd_en, run and clk_ready without a clock. The reference must run while sleep is low. Four wide samples drop clk_ready.
     - loop runs at fast with 1, 2 and 4 missing reference edges and with the reference stopped after sleep (make targets).
     - open: in the controller bench around the model (model/params_tt.txt) one missing edge relocks by itself, while two, four and fifty leave the line dead; clk_ready falls 55 ns after the reference returns, never rises falsely, and por_n restarts the macro (reference_gap in signoff/pending); of the loop runs only four and fifty missing edges at slow and the stopped reference at fast are made (doc/long-runs.md)
   * - 9
     - run changed while the reference was low, giving a runt at sleep entry and a short first phase at wake.
     - degrades
     - run and pump_en change on the rising edge. refin makes no edge for a change of run while ref is high.
     - loop bench prints the narrowest line_in pulse around wake; idle bench first low phase.
     - met: narrowest line_in pulse around wake 4.93 ns or more, first low phase 4.23 ns or more
   * - 10
     - The active power table left out the clock buffer and the bias branches.
     - degrades active power
     - active_power_mw is the vdda current of lipclk_core alone. The clock buffer is on its own supply and printed beside it.
     - tt loop run (active_power_mw, clkbuf_power_mw).
     - met: 0.51 mW at tt with the clock buffer's 0.19 mW printed beside it
   * - 11
     - CI time was close to its limit, with planted faults on the longest bench.
     - degrades
     - No maximum step in the loop deck, short measuring windows, faults aimed at short benches.
     - the CI run's wall time and the loop's accepted points.
     - met: the CI run of 606cdd1 took 25.0 minutes on 8 cores and 165.3 CPU minutes, with four planted faults on the line, cp, model and controller benches (the circuit faults at the vcdl bench and the model bench at tt, the layout fault at DRC and LVS of vcdl, the logic fault at the controller bench); the loop deck lets the step grow to 10 ns in the quiet sleep (doc/notes/loop-bench-time.md)
   * - 12
     - The controller's clocking current in sleep was reported as leakage.
     - minor
     - The controller gates its clock in sleep except for its synchronisers.
     - the flow's power report in the sleep state.
     - met as planned, with a residue: the report drops from 111 uW locked to 40.8 uW in sleep at tt (flow bench). The synchronisers, the gate's latch and the clock root still draw 10.98, 9.13 and 13.20 uA at tt, slow and fast on transistors with the reference running, and 0.0096 uA at fast with it stopped (ctrl_leakage bench, doc/notes/ctrl-sleep-current.md)
   * - 13
     - The drawn line had no configuration for DRC and LVS.
     - minor
     - vcdl gets a configuration of kind analog when its layout starts.
     - signoff run on that configuration.
     - met: signoff/vcdl.toml (kind analog) passes DRC in Magic and KLayout, LVS, and lock_point on the extracted line at tt, slow and fast (10.000, 10.000 and 10.001 ns)
   * - 14
     - A vbp reset driven from the stage output would hold the stage.
     - blocks lock
     - The reset is driven from a local inverse of the stage input.
     - vcdl and idle benches.
     - met: idle shift -0.4, -0.5 and +0.7 ps at tt, slow and fast
   * - R1
     - Power-up with sleep high skipped the preset, so run rose with Vctrl at 0 V and the line passed no edges.
     - blocks lock
     - A preset-done flag, cleared only by power-on reset and set after four completed preset cycles. A wake with it clear runs the preset first.
     - controller bench cases: sleep high at power-up, sleep raised during the first preset.
     - met: both cases pass in tb/ctrl_tb.sv on the RTL and in the controller bench around the model (powerup_in_sleep, sleep_in_first_preset); the transistor loop bench does not run them
   * - R2
     - The harmonic check sampled the middle tap on its own edge, so a 55% reference blocked clk_ready and a 2T lock could pass.
     - blocks lock
     - At the t0 rising edge t5 must be low and t6 high, which rejects 2T and 3T with over a stage delay of margin.
     - lockwin bench at T, 2T and 3T with 45% and 55% reference duty.
     - met: 0 wrong decisions at every corner
   * - R3
     - Static phase error is a matching budget, yet was only simulated without mismatch.
     - degrades phase error
     - The period bench reports the static phase error of each of its 16 mismatch samples, with mismatch in every block.
     - period bench, phase_error_mismatch row.
     - met: 1.2 to 31.8 ps over the 16 samples at tt
   * - V1
     - A reference that keeps running through sleep toggled refin's input stages, 5.85 uA at fast.
     - blocks sleep current
     - refin's input stage is the NOR with run, so a running reference moves no node with a path to the supply. sleep_current is measured with the reference running, the stopped case beside it.
     - loop bench (sleep_current_ua, sleep_stopped_ua); sleep bench; idle bench.
     - met: refin 0.006 uA or less at fast with the reference running (sleep bench); 0.093 uA for the core at fast in the loop with the reference running, 0.083 uA with it stopped
   * - V2
     - Off PMOS at L 0.15 um across the supply leaked 3.83 uA at fast in all.
     - blocks sleep current
     - PMOS that block the supply in sleep at L 0.18 or 0.25 um in vcdl, refin, lockwin, combiner, the flip-flops and the detector's drivers, and long-L enables in cp. A sleep budget row for each block on the sleep bench.
     - sleep bench at fast, every block on its own supply; loop bench at fast.
     - met: 0.077 uA for the core at fast on the sleep bench (refin -0.006, vcdl 0.006, pfd 0.022, lockwin 0.032, combiner 0.023, cp and lf 0.0001 uA), every block within its share (doc/notes/pfd-sleep-current.md)
   * - V3
     - The short-L starving PMOS and its diode gave a 63 ps period sigma, 4 of 16 samples over 200 ps.
     - blocks period deviation
     - Diode switch on the supply side, starving pair at 2/0.25 and 1/0.25 um, then the pair's area.
     - period bench, 16 samples at tt; vcdl bench at slow (P/N, dead time).
     - see V9 for the period run; P/N on the extracted line 1.62, 2.11 and 1.19 at tt, slow and fast misses 1.5 (doc/notes/line-extracted-pull-up.md)
   * - V4
     - vctrl stepped down 6 to 10 mV at every sleep entry and back on wake, hidden by a stiff vctrl in the idle bench.
     - degrades relock
     - The step and its return are printed by the loop, idle and cp benches. The pump's share is nulled by a charge dummy on vctrl. The line's share comes from its branch NMOS in saturation and stays.
     - loop bench (vctrl_step_mv, vctrl_return_mv); idle bench with vctrl on the filter; cp bench.
     - open: the pump's share is under 0.3 mV at every corner. The line's share grew with the branch NMOS at W 3 and the drawn line, -26.5 mV at tt with a return of +21.9 mV in the loop (-11.6 mV on the schematics), -34.4 mV at fast (doc/notes/line-vctrl-step.md)
   * - V5
     - A gap in the reference held DN and pulled vctrl into the line's dead zone, and the loop never relocked.
     - blocks use with an interrupted reference
     - The floor is judged where t0 stops swinging, since t0 alone keeps setting UP. After a longer gap clk_ready falls on the reference's return and por_n restarts the macro.
     - vcdl bench (vctrl_lock_floor row); long runs at slow with gaps of 4 and 50 periods (doc/long-runs.md).
     - open: floor margin 0.098, 0.153 and 0.088 V at tt, slow and fast against 0.1 V. At slow the four-period gap took vctrl 177 mV down and the line died, so the loop did not relock by itself. After the fifty-period gap clk_ready fell 56 ns after the reference returned, never rose falsely, and por_n relocked the macro in 568 ns (doc/long-runs.md)
   * - V6
     - A systematic static phase error of about -20 ps, 48 ps at the crossing ff, 1.62 V, 85 C.
     - degrades phase error
     - A second replica copy doubles the pump current, which halves the time equivalent of the charge after the switches open. The cp bench finds the line's lock point and judges the pump there. The detector's flops clock on buffered taps, and a gate load holds the up flop back against the pump's remaining net up charge.
     - cp bench (offset at the lock point and 10 mV either side); loop bench at every corner; long run at the crossing.
     - met: cp offset +5.2, -2.8 and -0.6 ps at tt, slow and fast; loop static phase error 1.1, 11.9 and 4.1 ps at tt, slow and fast (CI on commit c88e710); 21.8 ps at the crossing (make long-crossing), where the cp bench reads 26.8 ps (doc/notes/pump-offset-at-lock.md)
   * - V7
     - The preset ended 72 mV short at slow, because the line's gates add 0.66 pF to the filter.
     - degrades cold lock
     - The cp bench carries the line's 20 starving gates on vctrl, and the preset switch is wider.
     - cp bench (preset_ns) at every corner.
     - met: 18.3, 28.2 and 14.0 ns at tt, slow and fast against 40 ns
   * - V8
     - The controller's own active power is in no figure.
     - minor
     - The flow's power report gives it, and the datasheet adds it.
     - flow power report; datasheet.
     - met: the flow bench reports 112 uW at tt with the inputs quiet (OpenSTA, routed netlist, CI run of 606cdd1), and doc/datasheet.rst adds it to the core's 0.84 mW
   * - V9
     - Minimum tap-buffer input stages gave 57 ps of threshold spread on slow tap edges, and another seed gave 64 ps of phase error.
     - blocks phase error and period deviation
     - Tap-buffer input stages at 0.84/0.25 and 1.68/0.25 um (17 and 11 ps sigma against 49 to 68 ps in a 30-instance probe).
     - period bench, 16 samples at tt; a 30-instance probe of the buffer.
     - met on the extracted line: period deviation 194 ps worst of 16 (sigma 48 ps), static phase error 26.2 ps worst (sigma 8.3 ps) (doc/notes/line-period-mismatch.md); other seeds and the split by block were not run
   * - W1
     - A floor current in the up path cannot recover a dead line and leaves a static offset.
     - blocks the first V5 fix
     - No floor current. V5 as above.
     - as V5.
     - as V5
   * - W2
     - At slow P/N was already 1.46, so a larger PMOS pair alone would break the 1.5 row.
     - constrains V3
     - Charge taken off vbp first by the supply-side diode switch.
     - vcdl bench at slow.
     - met on the schematic line (P/N 1.46, dead time 8.7%); missed on the extracted line (2.11)
   * - W3
     - A stack in the line's sleep state floats its middle node.
     - constrains V2
     - vcdl uses longer L only, no stacks.
     - idle bench at fast after 20 us with vctrl on the filter.
     - met: idle shift 0.3 ps at fast, sleep 0.005 uA
   * - W4
     - The work order was too large for one building step.
     - planning
     - Long loop runs cut to five make targets outside CI; sleep at eight phases moved to the model.
     - doc/long-runs.md.
     - met: the five runs are recorded there, on commit e707692
   * - X1
     - The controller clocks its synchronisers, latch and clock root on the free reference through every sleep, 13.2 uA at fast against 0.09 uA for the analog core.
     - degrades sleep current
     - Not yet made. The whole clock is to be gated in sleep with the kit's clock-gate cell.
     - ctrl_leakage bench with the reference running.
     - open: planned for the next version
   * - X2
     - Below the line's floor neither detector input moved, so a reference gap of four periods at slow, or a wake 0.3 V under the lock point, left the line dead until por_n.
     - blocks recovery without por_n
     - A run-gated floor current in the pre-stage keeps t0 moving at any vctrl, so a dead t8 leaves UP set. An up floor in the pump (M40 to M47) adds 0.76 to 2.1 uA once UP has stayed set for 8 to 23 ns, and never flows at lock. lockwin reads wide at any comparison without a t8b edge, so a dead line never raises clk_ready. The controller re-arms the detector after 32 wide samples in a row, so a line that revives on the short side of its lock point relocks.
     - vcdl bench (t0 swings at vctrl = 0 V) and cp bench (up_floor_ua) at every corner; lockwin bench's dead-line case; model bench's gap and wake records at every corner; long runs of doc/long-runs.md.
     - met in part: t0 swings at vctrl = 0 V and the line's longest working delay is 13.7, 15.0 and 13.8 ns at tt, slow and fast against 20 ns (vcdl bench, extracted line, the edge followed tap by tap); the four recovery runs on transistors relock by themselves with no early rise of clk_ready, 166, 516, 293 and 2014 ns after the return or the wake (doc/long-runs.md); the model's gap record holds its row at every corner (worst 1010 ns at slow, CI of 541fd80) and its wake record misses 2000 ns at slow (2086 ns, signoff/pending, three attempts in doc/notes/pump-up-floor.md); the model agrees with three of the four long runs and not with long-harmonic (643 against 293 ns, signoff/pending)
   * - X3
     - The period row passed on one seed only, with a per-sample sigma of 47.7 ps.
     - blocks the release
     - Starving PMOS pair at four times the area (4/0.5 and 2/0.5), tap buffers' input stages at 2.52/0.25 and 1.26/0.25.
     - period bench, 16 samples at tt in CI; make long-mismatch with 64 samples.
     - partly met: period_deviation met at 123.6 ps worst of 16 (period bench on 583094f), and every one of 64 samples under 200 ps on an earlier pump (worst 154.0 ps, make long-mismatch); the per-sample sigma of the worst output period was 30.3 ps there against 30 ps, and the static phase error under mismatch misses, 52.0 ps worst of 16 on 583094f (both in signoff/pending)
   * - X4
     - The static phase error rests on pump parasitics that were never estimated, and the loop at ff, 1.62 V, 85 C reads a mean of -20.8 ps.
     - margin at low supply
     - Not yet made. The pump is to be drawn and the skew re-centred on it, or both tails given equal time constants.
     - cp bench at three corners and at the crossing; loop at the crossing.
     - open, planned for the next version: pump_offset met at tt, slow and fast on 583094f; the loop at ff, 1.62 V, 85 C gives 5.3 ps (make long-crossing) and the cp bench there 1.7 ps (make crossings), both on the schematics of the pump and detector
   * - X5
     - 27.3 fF of vctrl's wiring coupled to en, so every sleep entry stepped vctrl by -16 to -34 mV.
     - degrades relock
     - A vssa track runs the whole row between the vctrl strap and en.
     - extraction of the drawn line; loop bench's vctrl_step_mv at every corner.
     - met: vctrl to en coupling 3.0 fF against 28.4 fF in the extraction; the loop bench reads -7.5, -1.3 and -13.2 mV at tt, slow and fast (CI of 541fd80, extracted line) and -9.0 mV at ff, 1.62 V, 85 C (make long-crossing), within 15 mV
   * - X6
     - The jitter estimate held one stage at its DC trip point and followed the trip-point gain.
     - misleads the datasheet
     - benches/jitter.sp integrates the noise of the charging current over the stage's transition and divides by that current. The method and its assumptions are stated in the deck.
     - jitter bench at every corner.
     - met: 2.71, 1.96 and 3.37 ps rms period jitter at tt, slow and fast on the clamped schematic cell against the 5 ps stretch row, the pull-down term dominating at every corner (doc/notes/jitter-estimate.md)
   * - X7
     - At slow vctrl locked 24 mV under the pump's 0.65 V compliance.
     - margin
     - Not yet changed. The clamped line locks at 0.948 V at slow, 22 mV under VDD - 0.65 V, and the up path held its current to 1.10 V in a cp bench at fixed vctrl (doc/notes/pump-compliance-slow.md).
     - loop bench's vctrl_headroom_v.
     - open: planned for the next version
   * - X8
     - vbp was reset to VDD each cycle, so every pull-up waited for vbp to fall by a threshold, and the branch conducted for the whole low half-period (P/N 2.11 at slow, 428 uW).
     - blocks stage ratio and line power
     - vbp is reset through the diode to about VDD - \|Vtp\|, held there by a small vctrl copy (M18), and the branch is timed by the stage's own output (M17). The local inverse is 1.08/0.15.
     - vcdl bench (stage_ratio, dead_time, line_power, line_delay_short_end) and idle bench (idle_dependence, first_low_phase) at every corner on the extracted line.
     - partly met: P/N 1.065, 1.479 and 0.707 and dead time 0 % at tt, slow and fast; idle dependence 4.9, 6.3 and 1.9 ps; line power 388 uW at tt against 330 uW and the short end 5.73 ns at slow against 5 ns are missed and listed in signoff/pending (doc/notes/line-vbp-clamp.md)
   * - X9
     - ss, 1.62 V, 85 C: static phase error 50.8 ps, from upb's pass-gate path and a triode up cascode.
     - blocks phase error
     - upb, dnb inverted from up, dn; up cascode L 0.15; pump re-sized.
     - make long-slow-hot, crossings-loop.
     - met: 26.1 ps
