# lipclk

lipclk is a delay-locked clock multiplier hard macro for a low-power SKY130 microcontroller. It turns a 100 MHz reference into a 400 MHz core clock. The reference runs through a line of eight current-starved inverting stages, and the loop trims the line until its last tap lands one reference period after its first. An XOR-OR edge combiner turns the eight taps into four times the reference frequency. The only state the loop keeps is the voltage on its filter capacitor, so the macro holds Vctrl through sleep and relocks in a few cycles after each wake.

The line is built from dynamic delay cells. Each stage has its own Vctrl-to-PMOS bias branch, gated by the stage's own input, so bias current flows only while the stage pulls up. The branch's bias node is reset to VDD while the input is high, so every pull-up starts from the same state however long the stage sat idle.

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

Every figure below comes from the schematics (no block is drawn yet), simulated in ngspice with the kit's models. Each corner's column is one run of `signoff sim signoff/lipclk.toml loop --corner C`: cold lock from power-on reset with the filter at 0 V, a sleep of at least 20 us (20.8 to 20.9 us here), wake and relock. tt is 1.8 V and 27 C, slow is ss at 1.62 V and -40 C, fast is ff at 1.98 V and 85 C. signoff/pending lists what is not met yet.

| Figure | Specification | tt | slow | fast |
|---|---|---|---|---|
| Output frequency after cold lock | 399 to 401 MHz | 399.8 MHz | 399.9 MHz | 399.9 MHz |
| Cold lock, por_n to clk_ready | at most 800 ns | 472 ns | 483 ns | 462 ns |
| Relock after sleep, wake to clk_ready | at most 300 ns | 133 ns | 134 ns | 133 ns |
| Static phase error at the detector, worst | at most 40 ps | 31 ps | 2.9 ps | 24 ps |
| Active power, vdda of lipclk_core | at most 1.2 mW at tt (stretch 0.8 mW) | 0.51 mW | 0.38 mW | 0.89 mW |
| Clock buffer power, on its own supply | printed beside it | 0.19 mW | 0.15 mW | 0.23 mW |
| Sleep current of the analog blocks | at most 2 uA at fast | 0.021 uA | 0.0006 uA | 3.83 uA (missed) |
| Vctrl at lock | 0.50 V to VDD - 0.65 V | 0.820 V | 0.868 V | 0.800 V |
| Vctrl drift over the sleep | upward | +0.42 mV | +0.33 mV | +0.76 mV |
| Worst output period against 2.5 ns, nominal devices | at most 200 ps under mismatch, extracted line | -29 ps | 32 ps | 20 ps |

The sleep current at fast is leakage of short PMOS devices in the delay line (doc/notes/line-sleep-leakage.md). The figures of the blocks on their own benches are in signoff's table after `make test`.


## Running it

Set up and run the main job, the whole loop from power-on reset through a 20 us sleep to relock at typical:

```
make setup loop
```

It installs the Python packages that the measures and tests use, netlists the schematics, builds the controller for ngspice's d_cosim and runs the loop bench at tt, which takes about 23 minutes on one core.

Run the tests (measurement code, controller benches, then sign-off over all corners and the mismatch run, about 30 minutes on 8 cores):

```
make test
```

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help`). `make test` ends with `signoff run signoff/lipclk.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in signoff/pending with its reason, and CI accepts it while the design is being completed. Anything else fails CI. CI prints signoff/pending after the run.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol a block, netlisted by `make` into build/spice/ |
| spice/ | lipclk_core.spice (the top level) and the controller's co-simulation wrapper |
| benches/ | ngspice decks, and the Python measures of the loop and period benches |
| rtl/ | lipclk_ctrl.sv, the wake-up controller |
| tb/ | controller testbenches in Icarus |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| doc/ | design review table and design notes |
| tests/ | tests of the measurement code |
