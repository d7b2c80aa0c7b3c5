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

The loop's figures come from `bash .ci/run` on a clean clone of commit 606cdd1, which runs `signoff sim`'s benches at every corner. Each corner's column is the loop bench (benches/loop.sp): cold lock from power-on reset with the filter at 0 V, a sleep of at least 20 us with the reference running for its first 1.2 us, wake and relock. vcdl is simulated as drawn and extracted (signoff extracts build/layout/vcdl.gds), and every other block from its schematic. The last column is the same bench at tt with the schematic line (`signoff sim signoff/lipclk.toml loop --corner tt --schematic`). tt is 1.8 V and 27 C, slow is ss at 1.62 V and -40 C, fast is ff at 1.98 V and 85 C. signoff/pending lists what is not met yet.

| Figure | Specification | tt | slow | fast | tt, schematic line |
|---|---|---|---|---|---|
| Output frequency after cold lock | 399 to 401 MHz | 399.89 MHz | 400.06 MHz | 399.91 MHz | 399.88 MHz |
| Cold lock, por_n to clk_ready | at most 800 ns | 362.5 ns | 573.0 ns | 302.3 ns | 352.5 ns |
| Relock after sleep, wake to clk_ready | at most 300 ns | 133.2 ns | 133.7 ns | 133.1 ns | 133.2 ns |
| Static phase error at the detector, worst | at most 40 ps | 1.1 ps | 11.9 ps | 4.1 ps | 2.9 ps |
| Active power, vdda of lipclk_core | at most 1.2 mW at tt (stretch 0.8 mW) | 0.84 mW | 0.66 mW | 1.15 mW | 0.59 mW |
| Clock buffer power, on its own supply | printed beside it | 0.19 mW | 0.15 mW | 0.23 mW | 0.19 mW |
| Sleep current, reference running | at most 2 uA at fast | 0.0032 uA | 0.0031 uA | 0.093 uA | 0.0019 uA |
| Sleep current, reference stopped | printed beside it | 0.0010 uA | 0.0007 uA | 0.083 uA | 0.0009 uA |
| Vctrl at lock | 0.50 V to VDD - 0.65 V | 0.871 V | 0.946 V | 0.845 V | 0.776 V |
| Vctrl step at sleep entry, and its return after wake | printed | -26.5, +21.9 mV | -16.6, +13.6 mV | -34.4, +29.2 mV | -11.6, +6.5 mV |
| Vctrl drift over the sleep | upward | +1.07 mV | +0.86 mV | +1.47 mV | +1.11 mV |
| Worst output period against 2.5 ns, nominal devices | printed | 31 ps | 11 ps | 27 ps | 24 ps |

The period bench runs 16 mismatch samples at tt on the extracted line, with mismatch in every block. It gave an output period deviation of at most 194.3 ps against 200 ps and a static phase error of at most 26.2 ps against 40 ps. The block benches' figures are in signoff's table after `make test`. The crossings of the supply, temperature and process ranges are in doc/crossings.md (`make crossings`), and five long loop runs (reference gaps, a stopped reference, a harmonic wake and the low-supply crossing) are in doc/long-runs.md (`make -k long`).

## Delay line layout

![vcdl layout](doc/vcdl_layout.png)

layout/vcdl.tcl draws vcdl in Magic with the kit's device generators: the pre-stage, eight delay cells and the dummy stage in one row with the same orientation, dummy devices at both ends, the tap buffers between the stages and vctrl on a wide strap along the row. `make layout` writes build/layout/vcdl.gds, and `make layout-png` redraws the picture above from it. `signoff run signoff/vcdl.toml` checks it with DRC in Magic and KLayout, LVS and the line bench on the extracted netlist. In the CI run of 606cdd1 it passed, with lock_point at 10.000, 10.000 and 10.001 ns at tt, slow and fast, 4158 um2 and 759 fF of wiring.

## Wake-up controller

rtl/lipclk_ctrl.sv runs on the reference. In sleep a latch-based clock gate stops the clock of the start sequence and the lock count, so only the three synchronisers (power-on reset, sleep and wide), the gate's latch and the clock root keep toggling. The gate's latch is open while the clock is low, so it opens and closes only in the low phase and never cuts a runt. tb/ctrl_tb.sv checks that the gated clock makes no rising edge in sleep and starts again on the rising edge that starts the wake sequence (`make -C tb ctrl ctrl_reset`).

flow/run.py takes the controller through the kit's stock OpenROAD flow (sky130hd, flow/config.mk and flow/lipclk_ctrl.sdc) into build/flow/, with CORNERS = slow fast on the ss_n40C_1v60 and ff_n40C_1v95 Liberty. It then loads the final database and SPEF with one Liberty file at a time (flow/judge.tcl) and prints the figures below. The SDC gives every output 4 ns from its launching edge, because the core takes run, pump_en and preset in the reference's high phase and pfd_en in its low phase. por_n, sleep and wide are asynchronous and pass synchronisers. Most of its time goes to the detailed router's pin access, which runs twice.

| Figure (flow bench) | Value | Corner |
|---|---|---|
| Detailed route violations | 0 | |
| Worst setup or hold slack, 5% derate | 0.351 ns | ss, 1.60 V, -40 C |
| Worst setup or hold slack, 5% derate | 0.122 ns | ff, 1.95 V, -40 C |
| Sleep to the last cleared output | 1.16 ns | ss, 1.60 V, -40 C |
| Power, locked, only the clocks toggling | 112 uW | tt, 1.80 V, 25 C |
| Power in sleep, reference running | 41.8 uW | tt, 1.80 V, 25 C |
| Power in sleep, reference running | 52.0 uW | ff, 1.95 V, 100 C |

These come from the flow bench in the CI run of commit 606cdd1. A run of the bench alone (`signoff sim signoff/lipclk.toml flow --corner tt`) took 136 CPU seconds. Sleep and por_n clear each output through one gate as well as through the flops' resets, and the flow times that path on its own against the 2 ns of the sleep_clear row (doc/notes/ctrl-reset-release-hold.md).

The power figures come from OpenSTA's report, with the clock gate disabled in the sleep case. The ctrl_leakage bench synthesises the controller with the flow's own synthesis, puts the netlist on the kit's cell netlists (benches/gate_netlist.py) and simulates it in ngspice through a preset and into sleep. It prints the vddd current with the reference stopped, which is the controller's leakage (leakage_ua), and the sleep current with the reference running (sleep_current_ua). CI runs it at fast alone, where it gave 0.0102 uA and 13.2 uA in the run of 606cdd1. Runs by hand at tt and slow gave 0.0010 and 0.0007 uA stopped and 10.98 and 9.13 uA running. doc/notes/ctrl-sleep-current.md explains the gap between the two reports and what the figures leave out.

## Real-number model

model/lipclk_model.sv is a timed real-number SystemVerilog model of the analog core, run in Icarus with the controller RTL as it is. The model bench (model/run_model.py) first runs five small ngspice decks on the same netlists at the bench's corner (model/extract.py: line delay, pump and preset currents, held-Vctrl leakage, detector offset and reset pulse, lock window, capacitance and sleep steps on vctrl) and writes the model's parameter file. It then runs the cold lock, a thousand 20 us sleeps with sleep raised at eight phases of the reference, and sleeps up to 10 ms. doc/model.md describes the model and doc/model-parameters.md its parameters.

| Figure (model bench, CI run of 606cdd1) | tt | slow | fast | Transistors, tt |
|---|---|---|---|---|
| Cold lock | 362.3 ns | 622.7 ns | 302.2 ns | 362.5 ns |
| Worst relock over 1000 sleeps of 20 us | 135.3 ns | 135.7 ns | 135.2 ns | 133.2 ns |
| Early clk_ready rises | 0 | 0 | 0 | |
| Loop gain Kd Icp / C | 0.46 | 0.20 | 0.57 | |
| Relock after a 10 ms sleep | 135.3 ns | 135.7 ns | 195.2 ns | |

The controller bench (tb/ctrl_model_tb.sv, `make -s -C tb ctrl_model`) runs the controller around the model on model/params_tt.txt, the model bench's own file at tt, through cold start, wakes at eight phases, sleeps during qualification and during the first preset, power-up in sleep, forced wide samples and gaps in the reference. It printed failures = 0 in the CI run of 606cdd1.

## Running it

Set up and run the main job, the whole loop from power-on reset through a 20 us sleep to relock at typical:

```
make setup loop
```

It installs the Python packages that the measures and tests use, netlists the schematics, builds the controller for ngspice's d_cosim, draws vcdl and runs the loop bench at tt, which takes about 21 minutes on one core.

Run the tests (measurement code, controller benches, then both sign-off configurations over all corners and the mismatch run):

```
make test
```

This is what CI runs. On commit 606cdd1 it took 25.0 minutes on 8 cores and 165.3 CPU minutes (9847 s user and 73 s system time of the whole run from `/usr/bin/time`). The run before it, of c75178a, took 22.7 minutes and 153.6 CPU minutes with the same figures. The budget is 200 CPU minutes. Most of it goes to the three loop runs (about 21 CPU minutes each) and the 16-sample period run (about 43 CPU minutes). The model bench takes under 2 CPU minutes a corner and the flow about 2, so on two cores the run should take about 80 minutes. That figure is estimated from the CPU time, not measured.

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
