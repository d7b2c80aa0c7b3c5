# Long loop runs

These runs of the whole loop are too long for CI, so each is a make target (`make -k long` runs them all). A target exits non-zero when a row of its run is missed, and its log is build/long/NAME.log. Every run simulates the extracted vcdl with the schematics of the other blocks and the controller RTL through d_cosim. The recovery runs below were made on the clamped line, the pump with its up floor, the lock window's dead-line flag and the controller's re-arm (commit 541fd80 and the same circuits on fcb21f3), one core each, before the detector's outputs and the pump's sizes changed on 583094f. They have not been repeated since.

## Recovery without por_n

The pre-stage's floor keeps t0 moving at any vctrl, so a dead t8 leaves UP set and the pump lifts vctrl back to the line's floor, with the up floor doing the work where the tracking current has died. The lock window reads a comparison with no t8b edge as wide, so clk_ready never rises on a dead line, and the controller re-arms the detector after 32 wide samples in a row.

| Run | Corner | What it does | vctrl at the return or wake | clk_ready | Time to clk_ready | CPU |
|---|---|---|---|---|---|---|
| long-gap4 | slow | four reference edges removed while locked, run to 3500 ns | 0.772 V (lock 0.947 V), least 0.762 V | fell 56 ns after the return, rose again, no early rise | 166 ns after the return | 58 min |
| long-gap50-relock | slow | fifty edges removed, no por_n, run to 4000 ns | 0.603 V, least 0.602 V | fell 56 ns after the return, rose again, no early rise | 516 ns after the return | 58 min |
| long-harmonic | fast | vctrl pulled 0.3 V down during the sleep, run to 24500 ns | 0.567 V (lock 0.852 V) | no early rise | 293 ns after the wake | 88 min |
| long-wake-low | slow | vctrl held at 0.3 V through 1 kohm from 3 us into the sleep until the wake, after a completed preset, run to 27500 ns | 0.300 V held, least 0.299 V (lock 0.948 V) | no early rise | 2014 ns after the wake | 102 min |

Each run ended locked, with vctrl back at its lock point and the static phase error at the end of the run 10.7 ps (long-gap4), 10.8 ps (long-gap50-relock), 4.4 ps (long-harmonic) and 10.9 ps (long-wake-low). long-wake-low misses the model's 2000 ns bound on transistors too (2014 ns): the up floor of 0.76 uA at slow lifts vctrl from 0.3 V to the line's floor in most of that time, see doc/notes/pump-up-floor.md. Before the pre-stage floor, the up floor and the dead-line flag, long-gap4 and long-harmonic left the line dead until por_n.

## Beside the model

`make model-long` replays each run in the model (`model/run_model.py --case NAME`) on the model bench's parameters at the run's corner, and model/long_table.py puts the two side by side. The model must give the same outcome and a time within 20 %.

Output of `make model-long` (transistor figures from the logs above, model figures from model/run_model.py on the model bench's parameters of commit 541fd80's circuits at slow and fast):

| Run | Corner | What | Transistors | Model | Agree |
|---|---|---|---|---|---|
| long-gap4 | slow | 4 reference edges removed | 166 ns | 158 ns | yes |
| long-gap50-relock | slow | 50 reference edges removed | 516 ns | 568 ns | yes |
| long-harmonic | fast | vctrl pulled 0.3 V down in the sleep | 293 ns | 643 ns | no |
| long-wake-low | slow | vctrl held at 0.3 V in the sleep | 2014 ns | 2084 ns | yes |

Every run has the same outcome in both (relock, no early rise). long-harmonic misses the 20 % agreement, so the target exits non-zero and the miss is listed in signoff/pending (model_long_agreement). Cause, read from the edges of both runs: the model wakes at 0.585 V (the transistors at 0.567 V) and lifts vctrl at up to 11 mV/ns past its line floor of 0.791 V, so its first t8 edges after the revival left t0 18.3 and 15.8 ns earlier, while vctrl was near the floor. Three reference cycles later vctrl is at 1.16 V and the next t8 edge follows its own cycle's t0 edge by 4.2 ns: the detector has slipped to the t8 edge of the same cycle, so up leads at every comparison and vctrl runs to 1.95 V until the controller re-arms the detector after 32 wide samples, 390 ns after the wake; the model then locks and clk_ready rises at 643 ns. On transistors the line's t8 first fell at 109 ns with vctrl at 0.756 V, under the floor that the static line bench reads, and the first rising t8 edge (128.0 ns) came 9 ns after its t0 edge, so the detector paired correctly, vctrl overshot to 0.957 V and came back. The model is the slower side by one re-arm, and the slip it shows is one the re-arm covers; its line below the static floor is the part that differs.

## Crossings at low supply

`make long-crossing` runs the loop bench at ff, 1.62 V and 85 C with the passives low, and `make long-slow-hot` at ss, 1.62 V and 85 C with the passives high. Both were run on commit 583094f, one core each.

| Run | Corner | Cold lock | Relock | Static phase error (mean) | vctrl at lock (headroom) | Active power | Sleep current, reference running | vctrl step at sleep entry | CPU |
|---|---|---|---|---|---|---|---|---|---|
| long-crossing | ff, 1.62 V, 85 C | 362.9 ns | 143.6 ns | 5.3 ps (+5.0 ps) | 0.828 V (0.142 V) | 0.69 mW | 0.069 uA | -9.4 mV | 13 min |
| long-slow-hot | ss, 1.62 V, 85 C | 532.9 ns | 143.7 ns | 26.1 ps (+25.4 ps) | 0.913 V (0.057 V) | 0.66 mW | 0.0091 uA | -5.7 mV | 21 min |

Both lock at 399.9 and 399.8 MHz. Before the detector's outputs and the pump's sizes changed, long-crossing had given 24.7 ps (mean -24.2 ps, the run this page recorded earlier), and long-slow-hot on ee323bd gave 50.8 ps (mean -49.1 ps), over the specification's 40 ps. The change is described in doc/notes/pump-offset-low-supply-hot.md, and the core loop at every crossing of supply and temperature is in doc/crossings-loop.md.

## Runs not repeated

`make long-gap50` (fifty missing edges followed by a por_n pulse, the reset's run) and `make long-refstop` (the reference stopped right after sleep) were not run on this version. Their last figures, on the line before the vbp clamp, were a relock 568 ns after por_n and a relock 133.1 ns after wake with 0.083 uA of supply current with the reference stopped.

## Mismatch

`make long-mismatch` runs the period bench at tt with 16 mismatch samples for each of four seeds (`signoff sim signoff/lipclk.toml period --corner tt --samples 16 --seed N`, seed 1 being the bench's default draw, which CI runs). The four seeds were run on the circuits of commit 541fd80: seed 1 in CI, seeds 2, 3 and 4 on their own. benches/mismatch_summary.py gives:

| Seed | Samples | Period deviation worst, mean, sigma (ps) | Phase error worst, mean, sigma (ps) |
|---|---|---|---|
| 1 | 16 | 116.6, 69.6, 22.9 | 43.5, 17.1, 9.4 |
| 2 | 16 | 154.0, 75.1, 35.1 | 43.2, 20.7, 11.7 |
| 3 | 16 | 131.9, 73.9, 26.0 | 37.8, 17.0, 9.0 |
| 4 | 16 | 150.5, 71.1, 37.4 | 38.8, 22.3, 10.3 |
| all | 64 | 154.0, 72.4, 30.3 | 43.5, 19.3, 10.2 |

Every sample met the 200 ps period limit, and the mean plus three sigma of the worst output period is 163 ps. The per-sample sigma is 30.3 ps over the 64 samples against the 30 ps aimed for, down from 47.7 ps before the starving PMOS pair went to four times its area and the tap buffers' input stages grew; it is listed in signoff/pending. The static phase error missed 40 ps in 4 of 64 samples, all in seeds 1 and 2. Its systematic part is small (a mean of -6.4 ps at the last comparison of the window with seed 1), and the miss comes from the spread between samples, see doc/notes/line-period-mismatch.md.
