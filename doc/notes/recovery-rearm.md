# Recovery: detector re-arm after a run of wide samples

## What failed

In the model's sweeps at tt, held wakes from 0.65 to 0.80 V and gaps of 2 to 50 periods that start at 3/16 and 5/16 of a period never relocked. vctrl ran to VDD and stayed there with wide high (cause 3 in doc/notes/model-recovery-sweeps.md).

## Cause

While the line is dead, each t0b edge sets UP and nothing clears it, so vctrl climbs at about 6 mV/ns near the floor. The line revives at its longest working delay (13.4 ns at tt), and the first edge launched after that needs as long to reach t8. By then vctrl has climbed some 80 mV, past the lock point, which sits only 66 mV above the floor at tt. That t8b edge clears the old UP, and from then on every t8b edge arrives D after its own t0b edge with D shorter than T. The detector reads this as feedback lagging by D and sets UP every cycle, so the loop runs to VDD. The detector only pairs each t8b edge with the next t0b edge again after a fresh arming.

## What a re-arm does

The controller drops pfd_en for one reference cycle and raises it on the next falling edge. The detector then arms on a t0b edge that sets nothing, so the first edge it sees is from t8. Here D is the t0 to t8 delay.

| Line | First pulse after the re-arm | Result |
|---|---|---|
| Dead | UP at the second t0b edge, held | vctrl stops climbing for about two cycles, then climbs again |
| Shorter than T | DN of T - D | the right direction, and the loop acquires as in a cold lock |
| Longer than T | DN of 2T - D | the wrong direction: the line lengthens until it stops, and the dead case follows |

A re-arm is therefore harmless on a dead line, cures the short line above, and costs a dead-line climb when it lands during an acquisition from a line longer than T. The run length N must be longer than any such acquisition. After a gap of one or two periods the loop acquires from the long side and clk_ready rises 160 to 200 ns after the return, which is at most about ten wide samples before the eight quiet ones. N must also exceed the wide run of a cold lock from VDD, where a re-arm is harmless but adds three cycles each time.

## Choice of N

The controller's REARM_SAMPLES was swept in the model's gap and wake sweeps at tt, with the lockwin change of doc/notes/lockwin-dead-line.md and the pump of this commit, which has no up floor (parameters from `signoff sim signoff/lipclk.toml model --corner tt`, records bench rerun with +cycles=0 +curve=0).

| N | Cold lock | Gaps not relocked | Wakes not relocked | Relock of the overshooting cases | Early rises |
|---|---|---|---|---|---|
| none | 372.3 ns | 38 of 120 | 9 of 31 | never | 0 |
| 16 | 402.3 ns | 16 | 3 | 390 to 535 ns | 0 |
| 32 | 372.3 ns | 16 | 2 | 550 to 695 ns | 0 |
| 64 | 372.3 ns | 16 | 3 | 960 to 1015 ns | 0 |

N = 16 re-arms inside the cold lock and lost the 0.40 V wake, and N = 64 doubles the time a short line waits and also lost the 0.40 V wake. We chose N = 32. The cases still not relocked are the gaps of 500 and 1000 periods and the wakes from 0.30 and 0.35 V, where the subthreshold up current (cause 1) takes more than 5 us to lift vctrl back to the floor. With N = 32 the 100-period gaps that start at 9/16 to 15/16 of a period took 1740 ns against 1264 ns at the other phases, which looks like a re-arm during an acquisition from the long side, but we did not trace them.

At fast (`signoff sim signoff/lipclk.toml model --corner fast`, N = 32) the gaps not relocked fell from 83 to 16 and the wakes from 9 of 34 to 1, the wake from 0.30 V, again with no early rise and the cold lock unchanged at 312.2 ns.

The same sweep with an up floor of 0.3 uA assumed in the parameter file (up_floor_ua 0.3, up_floor_delay_ns 10, not yet measured on any pump) relocked every gap and every wake, with a worst of 1800 ns for the gaps and 2845 ns for the wake from 0.30 V at tt, and 2025 ns and 1695 ns at fast. These figures stand only until the pump's floor is measured.

## Other fixes considered

Limiting how long UP may stay set while t8 is dead would slow the climb and so the overshoot, but a limit that halves the climb brings the first revived edge to the detector in either state, and a t8b edge that finds UP clear starts the wrong pairing for a line longer than T. It also changes the detector's reset path, which sets the static phase error. The re-arm changes neither block and leaves every normal wake as it was.

## Cost in the controller

The re-arm adds six flip-flops (the run counter and the re-arm flag). The routed controller still meets timing, but the longer clock tree takes the worst slack at the slow Liberty from 0.351 to 0.064 ns, on the path from preset_q to the preset pin (flow bench at tt). The controller's leakage with the reference stopped rose from 0.0096 to 0.0131 uA at fast (ctrl_leakage bench). A normal wake never reaches 32 wide samples, so its relock is unchanged: the 1000 sleeps of the model record give 145.3 ns worst and 141.0 ns mean at tt with and without the re-arm (145.2 ns worst at fast).
