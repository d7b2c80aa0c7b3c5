# Real-number model

model/lipclk_model.sv stands in for lipclk_core (refin, vcdl, pfd, lockwin, cp and lf) in runs that are far too long for ngspice, such as a thousand sleeps or a 10 ms sleep. It is a timed event model. Every reference edge becomes a t0b edge after t0_delay(vctrl), every t0b edge runs through eight stages of line_delay(vctrl)/8 each, and the detector, the lock window and the pump act on those edges as their schematics do. vctrl is the only analog state. Between events it is integrated from the pump, preset and leakage currents on the total capacitance of the vctrl node, in midpoint steps of at most 1 ns and 5 mV while a current flows and of 1 us otherwise. Every curve and figure of the circuit comes from a parameter file that block benches write at the corner.

## Blocks

| Block | In the model |
|---|---|
| refin | line_in is run and not ref. A change of run while ref is high makes no edge, so after a wake the first t0b rise comes from the reference rising edge after the one that raised run. |
| vcdl | t0b follows line_in inverted after t0_delay, with vctrl taken at the line_in edge, down to t0_floor_v (the pre-stage's own floor keeps it moving there). Eight inverting stages follow, each taking line_delay/8 at the vctrl of the moment its input moves, so an edge in flight speeds up or slows down with vctrl as it does in the circuit. t5b, t6b and t8b are the outputs of stages 5, 6 and 8. Below vctrl_floor_v the stages pass no edge, and edges in flight stop where they are. When vctrl climbs back over the floor, every stage settles at once to the inverse of its input, as static CMOS would. A stopped line sits with t0b, t6b and t8b high and t5b low. |
| pfd | The arming flop takes pfd_en at every t0b rise. At the arming edge the up flop is still in reset, so the first pulse is a dn. up sets on t0b and dn on t8b, and both clear reset_pulse_ps after the later one. pfd_en low clears all three at once. With the reference stopped while awake, dn stays set. |
| lockwin | late is t8b still low window_lag_ps after a t0b rise, early is t0b still low window_lead_ps after a t8b rise, and bad5 and bad6 are t5b high or t6b low at a t0b rise (a harmonic lock). dead is high at a t0b rise with no falling t8b edge since the previous one, and from pfd_en rising until the first. wide is high unless dead and all four flags are clear. The flags are reset while pfd_en is low, so wide is high then, as in lockwin.sch. |
| cp, lf | With pump_en high, dV/dt = (up Iup(V) - dn Idn(V)) / C. up_floor_ua is added once up has stayed set for up_floor_delay_ns. With pump_en low it is leak(V) / C. Ipreset(V) / C is added while preset is asserted. |

Two effects are lumped into steps. The line's gate charge moves vctrl by step_sleep_mv when pump_en (and run) fall and by step_wake_mv when they rise. At every comparison the charge offset_ps × Icp - (Iup - Idn) × reset_pulse_ps is added, so that equal edges give exactly the cp bench's net charge per cycle. The second term is there because the DC mismatch over the reset pulse is already integrated.

The controller RTL is used as it is. Its outputs reach the model after the flow's flop clock-to-Q: 0.68 ns below 1.71 V, 0.21 ns above 1.89 V and 0.33 ns otherwise, as in the co-simulation wrapper.

## Parameter file

The file has one item a line, and a line starting with # is a comment. `s NAME VALUE` is a scalar and `t NAME VCTRL_V VALUE` is one point of a table. Points of a table come in increasing vctrl, and every table needs at least eight points from vctrl_floor_v (within 1 mV) to VDD, t0_delay_ns from t0_floor_v. Between points the model interpolates linearly, and outside a table it holds the end value. A missing key, a garbled line, a short or unsorted table or an unreadable file stops the run with $fatal. Keys that the model does not know are ignored.

| Key | Kind | Unit | Meaning |
|---|---|---|---|
| vdd_v | s | V | supply of the corner |
| period_ns | s | ns | reference period |
| c_vctrl_pf | s | pF | everything on vctrl: the filter, the line's gates and the pump's output |
| reset_pulse_ps | s | ps | detector reset pulse, up and dn both high |
| offset_ps | s | ps | net pump charge per cycle at equal edges over Icp at the lock point, positive up |
| window_lead_ps | s | ps | lock window with the feedback leading |
| window_lag_ps | s | ps | lock window with the feedback lagging |
| step_sleep_mv | s | mV | vctrl step as run and pump_en fall |
| step_wake_mv | s | mV | vctrl step as run and pump_en rise |
| vctrl_floor_v | s | V | lowest vctrl at which the line still passes edges |
| t0_floor_v | s, optional | V | lowest vctrl at which t0b still moves, vctrl_floor_v when absent |
| up_floor_ua | s, optional | uA | up floor current, 0 when absent |
| up_floor_delay_ns | s, optional | ns | time up must stay set before the floor opens, required with a floor |
| line_delay_ns | t | ns | t0b rise to t8b rise |
| t0_delay_ns | t | ns | reference rise at its 50 ohm source to t0b rise |
| up_ua | t | uA | up current into vctrl, switch on |
| dn_ua | t | uA | dn current out of vctrl, switch on |
| leak_pa | t | pA | net leakage onto vctrl in sleep, positive upward |
| preset_ua | t | uA | preset switch current into vctrl |

model/extract.py writes this file from block benches at the bench's corner. tests/cases/model_params_tt.txt is a hand-written file at tt for the tests, with its sources in its header.

## Records

tb/model_records_tb.sv runs the model with the controller and writes three tables into the run folder. It starts with por_n rising at 23.05 ns, the filter empty and the reference running from 0, as the loop bench does. After the cold lock it raises sleep a thousand times for 20 us each, 16 to 31 cycles after clk_ready, at k/8 of a period after a reference rising edge (k is the cycle number mod 8). The reference runs on through these sleeps. It then sleeps for 20 us, 100 us, 1 ms, 3 ms and 10 ms with the reference stopped at once and restarted eight cycles before wake. A cold lock or relock that takes more than 300 reference cycles stops the run.

| Figure | Meaning |
|---|---|
| cold_lock_ns | por_n rise to clk_ready rise |
| lock_vctrl_v, phase_error_ps | mean vctrl and t8b-minus-t0b error over eight comparisons from 50 ns after clk_ready |
| loop_gain | Kd Icp / C at lock_vctrl_v, the fraction of a phase error that one cycle corrects |
| relock_worst_ns, relock_mean_ns, relock_best_ns | sleep fall to clk_ready rise over the thousand 20 us sleeps |
| relock_20us_ns to relock_10ms_ns | the same after each long sleep with the reference stopped |
| drift_10ms_mv | vctrl drift over the 10 ms sleep, after the sleep step |
| early_rises | clk_ready rises with the last comparison outside the lock window or the line delay off one period by more than a quarter |

| File | Contents |
|---|---|
| model_cold_lock.csv | every comparison from por_n to the lock figures |
| model_record.csv | every 20 us sleep: phase, times, relock, vctrl before, during and at the end of the sleep |
| model_sleep_curve.csv | relock and drift against sleep time |
| model_gap_record.csv | every gap: length, phase, vctrl at its start, at the return and at its lowest, relock and early rises |
| model_wake_record.csv | every held wake: held vctrl, phase, relock and early rises |

## Recovery sweeps

After the sleep curve the records bench sweeps the two ways in which the loop can lose lock while awake or asleep. Every case starts from lock, and none pulses por_n.

- Gaps. The reference is held low for 1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 50, 100, 200, 500 and 1000 periods, from (k + 1/2)/8 of a period after a rising edge for k = 0 to 7, so each gap removes exactly that many rising edges. The time runs from the reference's return to the rise of clk_ready that begins the relock, and it is 0 when clk_ready never fell.
- Wakes. For every held vctrl from 0.3 V to VDD in 50 mV steps the bench sleeps for 2 us at the next of eight phases, holds vctrl at that level from 200 ns into the sleep, when the stopped line has settled, and lets go at the wake. The time runs from the wake to the rise of clk_ready.

A relock is clk_ready high and in lock (as for early_rises) for 32 cycles in a row. A case that does not relock within 500 cycles counts as unrecovered with 5000 ns, and vctrl is then held at the lock point for 30 cycles so that the next case starts from lock.

| Figure | Meaning |
|---|---|
| gap_cases, wake_cases | cases run, 120 and one a 50 mV step |
| gap_relock_worst_ns | worst time from the return to clk_ready over the gaps |
| wake_relock_worst_ns | worst time from the wake to clk_ready over the held wakes |
| gap_unrecovered, wake_unrecovered | cases with no relock within 500 cycles |
| recovery_early_rises | clk_ready rises out of lock over both sweeps |

The plusargs +gaps=0 and +wakes=0 leave a sweep out, as the tests do.

## Replays of the long runs

`run_model.py --case NAME` replays one long transistor run from the cold lock at the same moments as benches/loop_gap.sp and benches/loop.sp, and prints case_relocked, case_relock_ns, case_vctrl_least_v and case_early_rises. The harmonic wake's extra leak takes 0.3 V times 2.6 pF of charge out of vctrl, which the replay applies as one step in the middle of its window.

| Case | Replays |
|---|---|
| long-gap4 | four rising edges removed at 1007.5 ns |
| long-gap50-relock | fifty rising edges removed at 1007.5 ns |
| long-harmonic | vctrl pulled 0.3 V down during the sleep |
| long-wake-low | vctrl held at 0.3 V from 3 us into the sleep until the wake |

`make model-long` runs the model bench at slow and fast for their parameter files and calls model/long_table.py, which puts each long run's outcome and time from build/long/NAME.log beside the replay's. Outcomes must match and times agree within 20% of the transistors'. A run without its log is written as not run, and the target then fails.

model/run_model.py is the command of the model bench. It runs the extraction into $SIGNOFF_DIR/params.txt, compiles the model, the controller and the records bench with Icarus, runs them with the clock-to-Q of $SIGNOFF_VDD and prints the figures. It exits non-zero on any failure, and --params FILE uses a given parameter file instead of a new extraction:

```
SIGNOFF_DIR=build/model/tt SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt python3 model/run_model.py --params tests/cases/model_params_tt.txt
```

The model bench runs the same command with a new extraction at each corner (`signoff sim signoff/lipclk.toml model --corner C`, about 105 CPU seconds at tt, of which about 30 s is Icarus). On commit 98d5b5c it gave the figures below. The transistor column is the loop bench of the CI run of commit c88e710 with the same extracted line.

| Figure | tt | slow | fast |
|---|---|---|---|
| cold_lock_ns, model | 362.3 | 622.7 | 302.2 |
| cold lock, transistors | 362.5 | 573.0 | 302.3 |
| relock_worst_ns over 1000 sleeps of 20 us | 135.3 | 135.7 | 135.2 |
| relock_mean_ns | 131.0 | 131.3 | 130.8 |
| relock, transistors | 133.2 | 133.7 | 133.1 |
| early_rises | 0 | 0 | 0 |
| loop_gain | 0.459 | 0.200 | 0.570 |
| lock_vctrl_v | 0.871 | 0.947 | 0.845 |
| relock after 10 ms with the reference stopped | 135.3 | 135.7 | 195.2 |
| drift_10ms_mv | 0.04 | 0.00 | 102 |

The model's cold lock is within 0.1% of the transistors at tt and fast and 9% long at slow. At fast the held vctrl rises by 102 mV over 10 ms, because the net leakage is 9 to 32 pA upward, so the first comparisons after the wake are long DN pulses and the relock grows to 195 ns. The leakage at tt and slow is a few femtoamperes, and the curve stays flat.

## Controller bench

tb/ctrl_model_tb.sv is the self-checking testbench of the controller RTL around the model. The bench drives the 100 MHz reference, and the controller's outputs reach the model through the same clock-to-Q as in the records bench. Every case prints one line with its name, pass or FAIL and the first reasons, and the run ends with `failures = N`, the number of failed checks. The signoff bench ctrl runs it through `make -s -C tb ctrl_model`. The parameter file is the make variable MODEL_PARAMS, a path from the project's root. It defaults to model/params_tt.txt, the model bench's own file at tt, which `make model-params` copies from a new run with a line that names its commit. The tests run the bench on the hand-written tests/cases/model_params_tt.txt:

```
make -s -C tb ctrl_model MODEL_PARAMS=tests/cases/model_params_tt.txt
```

The target fails when the compilation or the run fails or when the run prints no failures line.

Some checks hold through every case. preset, run and pump_en may rise only a clock-to-Q after a rising edge of the reference, run and pump_en with the reference still high, and pfd_en and clk_ready only a clock-to-Q after a falling edge. clk_ready may rise only when the last comparison is less than two periods old, was made after the release and lies inside the lock window, the line is alive and its delay is within a quarter period of T, so a harmonic lock never counts as lock. The gated clock makes no rising edge in sleep. A gated pulse that is high when sleep rises still ends with the reference's falling edge, because the gate's latch is closed while the clock is high, and that edge reaches only flops held in reset, so it is allowed. Every sleep must clear preset, run, pump_en, pfd_en and clk_ready in the same time step, with no clock edge.

Every start is checked edge by edge from its release (por_n or the fall of sleep). The stop synchroniser lets go on the second rising edge and the gated clock starts on the third. A preset, where one is due, rises on that edge, lasts exactly four cycles and ends as run and pump_en rise. Otherwise run and pump_en rise on the third edge. pfd_en rises on the next falling edge, and clk_ready comes at least ten falling edges after it (two skipped samples and eight quiet ones).

| Case | What the bench does | What must happen |
|---|---|---|
| cold_start | por_n rises at 23.05 ns with the filter empty | preset once, clk_ready within 800 ns of por_n |
| wake_phase_0 to wake_phase_7 | sleep for 20 us, raised and dropped at k/8 of a period after a rising edge, with the reference stopped in sleep for odd k and restarted eight cycles before the wake | no preset, clk_ready within 300 ns of the wake |
| sleep_after_arming | sleep one sample into the two skipped samples after pfd_en, then a 20 us sleep | no clk_ready, a new count and a relock within 300 ns at the next wake |
| sleep_before_ready | sleep with seven quiet samples counted, a quarter period before the eighth | the same |
| wide_three_keep | wide forced high for three samples, then three, one quiet and three | clk_ready stays high |
| wide_four_drop | wide forced high for four samples | clk_ready falls on the sixth falling edge of the burst and rises again after exactly eight quiet samples |
| wide_twenty_then_quiet | wide forced high for twenty samples | the same, eight samples after the burst |
| gated_clock | a 2 us sleep with the reference running | no gated edge, the lock-window synchroniser reaches 11 within two falling edges, relock within 300 ns |
| gap_1, gap_2, gap_4 | one, two or four missing rising edges while locked, watched for 100 cycles | a relock by itself while the line is alive; with a dead line clk_ready falls within eight cycles of the reference's return, stays low, and a por_n pulse gives a preset and a cold lock within 800 ns |
| gap_50 | fifty missing rising edges | clk_ready falls within eight cycles of the return and stays low, then the por_n restart as above |
| powerup_in_sleep | por_n rises with sleep high and the filter empty | nothing moves for 100 cycles, the wake presets and locks within 800 ns, the next wake relocks within 300 ns without a preset |
| sleep_in_first_preset | sleep 1.25 ns into the first preset cycle and, at the next wake, late in the fourth | every wake presets again until one preset completes, then a lock within 800 ns and a relock without a preset |

The model has no supply pin, so for the two power-up cases the bench empties the model's filter while por_n is low. Wide is forced through an OR at the controller's input, because a locked model seldom gives it.

With model/params_tt.txt of commit 98d5b5c the run printed failures = 0 in about 0.5 s of Icarus CPU time. Its cold lock (362.3 ns) and relocks (126.6 to 135.3 ns) are those of the records bench. One missing edge left vctrl at 0.809 V when the reference returned, clk_ready fell 55 ns after the return and rose again 145 ns after it. Two, four and fifty missing edges left vctrl at 0.757, 0.696 and 0.524 V, under the 0.789 V floor of that file, so the line was dead. clk_ready fell 55 ns after the return, never rose falsely, and the por_n restart locked in 362.3 ns. The architecture asks for a relock by itself after up to four missing edges, which the model shows only for one at tt. That case is listed in signoff/pending as reference_gap.

A first version of the model gave each edge the whole line delay of its launch and stuck at VDD after one missing edge. doc/notes/model-edges-in-flight.md gives the cause and the fix.
