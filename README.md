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

RESULTS_TABLE

## Running it

Set up and run the main job, the whole loop from power-on reset through a 20 us sleep to relock at typical:

```
bash .ci/run          # installs, builds and runs everything once
make loop             # afterwards: the loop bench alone at tt
```

Run the tests (measurement code, controller benches, then sign-off over all corners):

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
