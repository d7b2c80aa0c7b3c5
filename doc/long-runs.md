# Long loop runs

These five runs of the whole loop are too long for CI, so each is a make target. They were run on commit e707692 with `make long-NAME` (`make -k long` runs all five). Every run simulates the extracted vcdl with the schematics of the other blocks and the controller RTL through d_cosim. A target exits non-zero when a row of its run is missed, and its log is build/long/NAME.log. Each run took 14 to 24 CPU minutes on one core.

| Run | Corner | What it does | clk_ready | Relock |
|---|---|---|---|---|
| long-crossing | ff, 1.62 V, 85 C, passives low | the loop bench as in CI | rose 373 ns after por_n and 134 ns after wake | yes |
| long-gap4 | slow | four reference edges removed while locked | fell 56 ns after the reference returned, never rose again | no, the line stayed dead |
| long-gap50 | slow | fifty edges removed, then a 50 ns por_n pulse 200 ns after the return | fell 56 ns after the return, rose 568 ns after por_n | after por_n only |
| long-refstop | fast | the reference stopped on the first falling edge after sleep | rose 302 ns after por_n and 133 ns after wake | yes |
| long-harmonic | fast | vctrl pulled 0.3 V under its lock point during the sleep | rose 302 ns after por_n, stayed low after wake | no, the line stayed dead |

## Crossing

`make long-crossing` runs the loop bench at ff, 1.62 V and 85 C. The loop locked and relocked, and every row of the loop bench was met. The static phase error was 21.8 ps with a mean of -20.8 ps, so the systematic part grows at low supply, as the cp bench's equal-edge offset does at the same crossing (26.8 ps, doc/crossings.md). Before the detector's skew (doc/notes/pump-offset-at-lock.md) the same run gave 45.2 ps. The other figures were cold lock 372.9 ns, relock 133.6 ns, output 399.87 MHz, vctrl at lock 0.821 V, sleep current 0.059 uA with the reference running and a vctrl step of -28.1 mV at sleep entry.

## Reference gaps

`make long-gap4` removes four rising edges of the reference at 1007.5 ns, after the cold lock at slow (572.9 ns). DN stays set through the gap, and vctrl fell from 0.947 V to 0.770 V by the time the reference returned and on to 0.573 V. That is below the lowest vctrl at which t0 still swings (about 0.79 V at slow, doc/notes/line-vctrl-floor.md), so neither detector input moved again. clk_ready fell 56 ns after the return and did not rise again, which is the right behaviour for a dead line, but the loop did not relock by itself. The drop of 177 mV for four periods is about 44 mV a missing period, against the 30 mV of the architecture's budget. The doubled pump current, which halved the pump's time offset, doubled this drop. This case stays in signoff/pending as reference_gap.

`make long-gap50` removes fifty edges and pulses por_n low for 50 ns, 200 ns after the reference returns. vctrl was at 0.601 V at the return and at least 0.568 V. clk_ready fell 56 ns after the return and did not rise falsely. por_n gave a preset, and clk_ready rose 568 ns after por_n, with vctrl back at 0.947 V and a phase error of 11.7 ps at the end of the run.

## Stopped reference and harmonic wake

`make long-refstop` stops the reference right after sleep rises. The loop relocked 133.1 ns after wake, as in CI, and the supply current with the reference stopped was 0.083 uA. The row for the sleep current with the reference running is not measured in this run, since the reference never runs in the sleep.

`make long-harmonic` pulls 2.6 pA of extra leakage out of vctrl for 10 us of the sleep, so vctrl wakes 0.3 V under its lock point (0.531 V against 0.845 V). The line then passed no edge to t0 or t8 in the 798 ns after wake, although line_in toggled, so the loop could not lock to a harmonic either. clk_ready stayed low to the end of the run, and the post-processing stopped with "clk_ready did not rise in the 798 ns after wake", so that run gives no loop figures. Only por_n recovers the macro from there. The net leakage on the held vctrl is a few femtoamperes at tt and slow and 17 pA upward at fast (cp bench), so a droop this deep needs a leak far larger than the design has.

## Recovery runs without por_n

The pre-stage's floor keeps t0 moving at any vctrl, so the gap and wake runs now look for a relock by itself. They were not run on this commit, since each takes 15 to 25 CPU minutes, and the figures above are from the runs before the floor.

| Target | Corner | What it does | Prints |
|---|---|---|---|
| long-gap4 | slow | four edges removed at 1007.5 ns, run to 3500 ns | relocked, relock_ns from the return, early_rises |
| long-gap50-relock | slow | fifty edges removed, no por_n, run to 4000 ns | the same |
| long-gap50 | slow | fifty edges removed, then the por_n pulse, as above | relocked after por_n, repor_lock_ns, early_rises |
| long-harmonic | fast | the wake bench with vctrl pulled 0.3 V down in the sleep, run to 24500 ns | relocked, relock_ns from the wake, early_rises |
| long-wake-low | slow | the wake bench with vctrl held at 0.3 V through 1 kohm from 3 us into the sleep until the wake, after a completed preset, run to 27500 ns | the same |

`make model-long` then puts each run beside its replay in the model (doc/model.md). The model at tt predicts trouble in these runs, see notes/model-recovery-sweeps.md: an early clk_ready after a wake below the line's floor and, at some phases, a loop that runs to VDD after the line revives.
