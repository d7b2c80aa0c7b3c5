# lipclk

lipclk is a delay-locked clock multiplier hard macro for a low-power SKY130 microcontroller. It turns a 100 MHz reference into a 400 MHz core clock. The reference runs through a line of eight current-starved inverting stages, and the loop trims the line until its last tap lands one reference period after its first. An XOR-OR edge combiner turns the eight taps into four times the reference frequency. The only state the loop keeps is the voltage on its filter capacitor, so the macro holds Vctrl through sleep and relocks in a few cycles after each wake.

The line is built from dynamic delay cells. Each stage has its own Vctrl-to-PMOS bias branch, gated by the stage's own input and by its output, so bias current flows only while the stage's output rises. While the input is high the branch's bias node is clamped through its diode to the level of a small Vctrl copy current, about VDD - |Vtp|, so every pull-up starts from the same state however long the stage sat idle.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, operating conditions, start and sleep sequence, results at every corner, power-down current and the main curves.

```
          +-------+ line_in +--------------------------------+ t1b..t8b +----------+ clk_out
 ref -50R-+ refin +-------->| vcdl: pre-stage, 8 dcell, dummy+--------->| combiner +--------> clkbuf_16
          +---^---+         +---^----------------+-------+---+          +----------+
             run                | vctrl          d0b     d8b, d5b, d6b
                           +----+-+  +------+  +--v-------v--+   +-------------+
               preset ---->|  lf  |<-+  cp  |<-+ pfd, lockwin+-->| lipclk_ctrl |
                           +------+  +--^---+  +------^------+   +-------------+
                                     pump_en        pfd_en          wide
```

## Results

The loop's figures come from the loop bench (benches/loop.sp) run at each corner on commit 583094f with `signoff sim signoff/lipclk.toml loop --corner C`, and the last column from `make long-slow-hot` on the same commit. Each run is a cold lock from power-on reset with the filter at 0 V, a sleep of at least 20 us with the reference running for its first 1.2 us, wake and relock. vcdl is simulated as drawn and extracted (signoff extracts build/layout/vcdl.gds), and every other block from its schematic. tt is 1.8 V and 27 C, slow is ss at 1.62 V and -40 C, fast is ff at 1.98 V and 85 C, and slow_hot is ss at 1.62 V and 85 C with the passives high, the crossing where the static phase error is largest. signoff/pending lists what is not met yet.

| Figure | Specification | tt | slow | fast | slow_hot |
|---|---|---|---|---|---|
| Output frequency after cold lock | 399 to 401 MHz | 399.89 MHz | 399.87 MHz | 400.01 MHz | 399.82 MHz |
| Cold lock, por_n to clk_ready | at most 800 ns | 342.5 ns | 533.0 ns | 312.3 ns | 532.9 ns |
| Relock after sleep, wake to clk_ready | at most 300 ns | 143.2 ns | 143.7 ns | 143.1 ns | 143.7 ns |
| Static phase error at the detector, worst (mean) | at most 40 ps | 10.5 ps (+10.3) | 11.9 ps (+11.3) | 3.1 ps (-2.6) | 26.1 ps (+25.4) |
| Active power, vdda of lipclk_core | at most 1.2 mW at tt (stretch 0.8 mW) | 0.83 mW | 0.61 mW | 1.24 mW | 0.66 mW |
| Clock buffer power, on its own supply | printed beside it | 0.19 mW | 0.15 mW | 0.23 mW | 0.15 mW |
| Sleep current, vdda of lipclk_core, reference running | at most 2 uA at fast | 0.0057 uA | 0.0054 uA | 0.107 uA | 0.0091 uA |
| Sleep current, vdda of lipclk_core, reference stopped | printed beside it | 0.0012 uA | 0.0009 uA | 0.095 uA | 0.0028 uA |
| Vctrl at lock | 0.50 V to VDD - 0.65 V | 0.878 V | 0.948 V | 0.851 V | 0.913 V |
| Vctrl step at sleep entry, and its return after wake | printed | -7.8, +3.2 mV | -1.8, -1.0 mV | -13.5, +6.0 mV | -5.7, +1.3 mV |
| Vctrl drift over the sleep | upward | +1.05 mV | +0.85 mV | +1.77 mV | +1.14 mV |
| Worst output period against 2.5 ns, nominal devices | printed | 36 ps | 38 ps | 49 ps | 55 ps |

A positive mean phase error means that d8b comes late. The core loop, started near lock with nominal devices, stays within 27.4 ps at every crossing of the supply and temperature ranges with typical, slow and fast transistors (doc/crossings-loop.md, `make crossings-loop`).

The controller's own sleep current on vddd with the reference running is 13.2 uA at fast (ctrl_leakage bench, below), which the next version removes by gating its whole clock.

The period bench runs 16 mismatch samples at tt on the extracted line, with mismatch in every block. On commit 583094f (`signoff sim signoff/lipclk.toml period --corner tt`) it gave an output period deviation of at most 123.6 ps against 200 ps and a static phase error of at most 52.0 ps against 40 ps, which is listed in signoff/pending. `make long-mismatch` runs four seeds of 16 (doc/long-runs.md, recorded on an earlier pump). The block benches' figures are in signoff's table after `make test`. The crossings of the supply, temperature and process ranges are in doc/crossings.md (`make crossings`, on 583094f), and the long loop runs (reference gaps without por_n, a harmonic wake, a wake from vctrl held at 0.3 V and the low-supply crossings) are in doc/long-runs.md (`make -k long`), with the model's replays beside them (`make model-long`).

## Delay line layout

![vcdl layout](doc/vcdl_layout.png)

layout/vcdl.tcl draws vcdl in Magic with the kit's device generators: the pre-stage, eight delay cells and the dummy stage in one row with the same orientation, dummy devices at both ends, the tap buffers between the stages and vctrl on a wide strap along the row. `make layout` writes build/layout/vcdl.gds, and `make layout-png` redraws the picture above from it. `signoff run signoff/vcdl.toml` checks it with DRC in Magic and KLayout, LVS and the line bench on the extracted netlist. In the CI run of 03452ab it passed, with lock_point within 9.998 to 10.000 ns at tt, slow and fast, 5536 um2 and 1017 fF of wiring. A vssa track runs the whole row between the vctrl strap and en, which took their coupling in the extraction from 28.4 fF to 3.0 fF.

## Wake-up controller

rtl/lipclk_ctrl.sv runs on the reference. In sleep a latch-based clock gate stops the clock of the start sequence and the lock count, so only the three synchronisers (power-on reset, sleep and wide), the gate's latch and the clock root keep toggling. The gate's latch is open while the clock is low, so it opens and closes only in the low phase and never cuts a runt. tb/ctrl_tb.sv checks that the gated clock makes no rising edge in sleep and starts again on the rising edge that starts the wake sequence (`make -C tb ctrl ctrl_reset`).

flow/run.py takes the controller through the kit's stock OpenROAD flow (sky130hd, flow/config.mk and flow/lipclk_ctrl.sdc) into build/flow/, with CORNERS = slow fast on the ss_n40C_1v60 and ff_n40C_1v95 Liberty. It then loads the final database and SPEF with one Liberty file at a time (flow/judge.tcl) and prints the figures below. The SDC gives every output 4 ns from its launching edge, because the core takes run, pump_en and preset in the reference's high phase and pfd_en in its low phase. por_n, sleep and wide are asynchronous and pass synchronisers. Most of its time goes to the detailed router's pin access, which runs twice.

| Figure (flow bench) | Value | Corner |
|---|---|---|
| Detailed route violations | 0 | |
| Worst setup or hold slack, 5% derate | 0.064 ns | ss, 1.60 V, -40 C |
| Worst setup or hold slack, 5% derate | 0.101 ns | ff, 1.95 V, -40 C |
| Sleep to the last cleared output | 1.08 ns | ss, 1.60 V, -40 C |
| Power, locked, only the clocks toggling | 144 uW | tt, 1.80 V, 25 C |
| Power in sleep, reference running | 42.1 uW | tt, 1.80 V, 25 C |
| Power in sleep, reference running | 52.8 uW | ff, 1.95 V, 100 C |

These come from the flow bench in the CI run of commit 03452ab, on the controller with its re-arm after 32 wide samples. A run of the bench alone (`signoff sim signoff/lipclk.toml flow --corner tt`) took 136 CPU seconds. Sleep and por_n clear each output through one gate as well as through the flops' resets, and the flow times that path on its own against the 2 ns of the sleep_clear row (doc/notes/ctrl-reset-release-hold.md).

The power figures come from OpenSTA's report, with the clock gate disabled in the sleep case. The ctrl_leakage bench synthesises the controller with the flow's own synthesis, puts the netlist on the kit's cell netlists (benches/gate_netlist.py) and simulates it in ngspice through a preset and into sleep. It prints the vddd current with the reference stopped, which is the controller's leakage (leakage_ua), and the sleep current with the reference running (sleep_current_ua). CI runs it at fast alone, where it gave 0.0131 uA and 13.2 uA in the run of 03452ab. Runs by hand at tt and slow gave 0.0010 and 0.0007 uA stopped and 10.98 and 9.13 uA running. doc/notes/ctrl-sleep-current.md explains the gap between the two reports and what the figures leave out.

## Real-number model

model/lipclk_model.sv is a timed real-number SystemVerilog model of the analog core, run in Icarus with the controller RTL as it is. The model bench (model/run_model.py, `signoff sim signoff/lipclk.toml model --corner C`) first runs five small ngspice decks on the same netlists at the bench's corner (model/extract.py: line delay, pump and preset currents, held-Vctrl leakage, detector offset and reset pulse, lock window, capacitance and sleep steps on vctrl) and writes the model's parameter file. It then runs the cold lock, a thousand 20 us sleeps with sleep raised at eight phases of the reference, and sleeps up to 10 ms. doc/model.md describes the model and doc/model-parameters.md its parameters.

| Figure (model bench on 583094f) | tt | slow | fast | Transistors, tt |
|---|---|---|---|---|
| Cold lock | 352.3 ns | 552.7 ns | 322.2 ns | 342.5 ns |
| Worst relock over 1000 sleeps of 20 us | 145.3 ns | 145.7 ns | 145.2 ns | 143.2 ns |
| Worst time from the reference's return to clk_ready, gaps of 1 to 1000 periods at 8 phases (bound 2000 ns) | 759.7 ns | 1000.0 ns | 969.6 ns | |
| Worst time from wake to clk_ready, vctrl held from 0.3 V to VDD (bound 2000 ns) | 1025.3 ns | 2115.7 ns | 645.2 ns | |
| Early clk_ready rises over all of these | 0 | 0 | 0 | |
| Loop gain Kd Icp / C | 0.40 | 0.22 | 0.46 | |

The wake record misses its 2000 ns bound at slow, where the up floor lifts vctrl from 0.3 V to the line's floor slowly, and is listed in signoff/pending. The same wake on transistors (`make long-wake-low`, on an earlier pump) relocked in 2014 ns.

The controller bench (tb/ctrl_model_tb.sv, `make -s -C tb ctrl_model`) runs the controller around the model on model/params_tt.txt, the model bench's own file at tt, through cold start, wakes at eight phases, sleeps during qualification and during the first preset, power-up in sleep, forced wide samples and gaps in the reference. On the parameter file of 583094f it printed failures = 0.

## Running it

Set up and run the main job, the whole loop from power-on reset through a 20 us sleep to relock at typical:

```
make setup loop
```

It installs the Python packages that the measures and tests use, netlists the schematics, builds the controller for ngspice's d_cosim, draws vcdl and runs the loop bench at tt, which took 17 minutes on one core.

Run the tests (measurement code, controller benches, then both sign-off configurations over all corners and the mismatch run):

```
make test
```

This is what CI runs. On commit 03452ab it took 28.7 minutes on 8 cores and 176.7 CPU minutes (10520 s user and 79 s system time of the whole run from `/usr/bin/time`), and ended with SIGNOFF OPEN for lipclk and SIGNOFF PASS for vcdl. On two cores it should take about 90 minutes, a figure estimated from the CPU time, not measured. The run before it, of 541fd80, took 36.4 minutes and 219 CPU minutes (13049 s user and 90 s system time from `/usr/bin/time`) with three long runs sharing the machine, over the 200 CPU-minute budget. In it the loop bench spent 45 thousand of its 97 thousand time points in the quiet sleep, where the gated reference source still set a breakpoint at every edge, and each loop run took about 30 minutes. The reference source now ends its pulses before the sleep (doc/notes/loop-bench-time.md). Most of the time goes to the three loop runs and the 16-sample period run (about 60 CPU minutes), then the pump and lock-window benches (about 21 and 15 CPU minutes over three corners).

The datasheet's plots are drawn from the folders that `make test` leaves, and the controller bench's parameter file is copied from a model bench run at tt:

```
make datasheet-plots LABEL="CI run of COMMIT"
make model-params
```

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help`). `make test` runs `signoff run` on signoff/lipclk.toml and on signoff/vcdl.toml, and the last line of each is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in signoff/pending with its reason, and CI accepts it while the design is being completed. Anything else fails CI. CI prints signoff/pending after the run.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol a block, netlisted by `make` into build/spice/ |
| spice/ | lipclk_core.spice (the top level) and the controller's co-simulation wrapper |
| benches/ | ngspice decks, the Python measures of the loop, period and gap benches, and the sweeps outside CI |
| rtl/ | lipclk_ctrl.sv, the wake-up controller |
| model/ | the real-number SystemVerilog model, its parameter extraction decks and the model bench's driver |
| flow/ | the controller's OpenROAD configuration, SDC, driver and report readers |
| tb/ | controller testbenches in Icarus, and the model's records bench |
| layout/ | the Magic script that draws vcdl, and the script that plots it |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| doc/ | datasheet and its plot script, model documents, design review table, crossings, long runs and design notes |
| tests/ | tests of the measurement code and report readers, their report excerpts (cases/) and planted faults (faults/) |
