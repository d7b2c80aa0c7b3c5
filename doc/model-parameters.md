# Model parameters from block benches

The real-number model of the loop takes its delay curve, pump currents, offset, leakage and the vctrl steps from block benches at the corner it models. model/extract.py runs five small ngspice decks from model/ one after another, reads their waveforms and logs, and writes one plain parameter file. Signoff runs it as the command bench model at tt, slow and fast, with refin, the extracted vcdl, pfd, lockwin, cp, lf and the kit's buf_2, so the parameters come from the same netlists and corner as the transistor benches.

```
signoff sim signoff/lipclk.toml model --corner tt
```

The file lands in build/signoff/lipclk.sim.model/spec/model/tt/params.txt, beside every deck, stimulus file, log and waveform of the run. The script prints three summary lines, and the bench then prints the file.

## Parameter file

The first line says that model/extract.py generated the file and at which corner, and a few more comment lines say how some items were measured. Every other line is either `s NAME VALUE` for a scalar or `t NAME VCTRL_V VALUE` for one point of a table against vctrl, in increasing vctrl. Units are in the names.

| Scalar | Meaning |
|---|---|
| vdd_v | supply of the corner |
| period_ns | reference period, 10 ns |
| c_vctrl_pf | capacitance on vctrl with lf, cp and the running line |
| reset_pulse_ps | overlap of up and dn at equal edges |
| offset_ps | net pump charge per cycle at equal edges over the pump current, at the lock point, positive for net up |
| window_lead_ps, window_lag_ps | lead and lag of d8b against d0b at which lockwin raises wide |
| step_sleep_mv | vctrl step when run and pump_en fall |
| step_wake_mv | vctrl step when run and pump_en rise, settled over the second period after the restart |
| vctrl_floor_v | lowest level of the line table, where t8 still swings fully |
| t0_floor_v | lowest vctrl at which d0b still moves, 0 when the pre-stage's own floor keeps it moving at every level |
| up_floor_ua, up_floor_delay_ns | up current that opens only after up has stayed set, and how long after; both 0 when the held-up run finds none |
| vctrl_lock_v, kd_ns_per_v, icp_lock_ua | lock point, line gain and mean pump current there (extra) |
| charge_fc, c_vctrl_sleep_pf, step_wake_5ns_mv | offset charge per cycle, capacitance in sleep, and the wake step 5 ns after the restart as the loop bench reads it (extra) |

| Table | Meaning | Range |
|---|---|---|
| line_delay_ns | d0b rising to d8b rising, the delay that the detector compares | floor to VDD, 10 points or more |
| t0_delay_ns | reference rising at its 50 ohm source to d0b rising | t0_floor_v to VDD |
| up_ua, dn_ua | pump current into and out of vctrl with one switch closed | 0 to VDD in VDD/36 steps |
| preset_ua | preset switch current into vctrl, pump disabled | 0 to VDD in VDD/36 steps |
| leak_pa | net current onto vctrl in sleep, positive upward | floor to VDD, 10 points |

d0b and d8b are the line's detector copies of t0b and t8b. They carry the same buffers and the loads of pfd and lockwin, and they are what the loop compares.

## Decks

| Deck | Circuit | Gives |
|---|---|---|
| line.sp | refin and vcdl with the input gates and wire loads of lipclk_core, vctrl stepped by a source | line_delay_ns, t0_delay_ns, vctrl_floor_v, t0_floor_v |
| pump.sp | cp and lf, the line's 20 gates on vctrl, switches and enable from static levels and buf_2 | up_ua, dn_ua, preset_ua (DC sweeps), up_floor_ua and up_floor_delay_ns (a 500 ns run), leak_pa (a 200 ns run a point) |
| detector.sp | pfd, cp and lf at the lock point, equal edges through copies of the line's detector buffers, lipclk_core's wire on up, upb, dn, dnb | reset_pulse_ps, offset_ps |
| window.sp | lockwin driven as by the line at lock, wide loaded by buf_2 | window_lead_ps, window_lag_ps |
| step.sp | refin, vcdl, cp and lf with vctrl on the filter, run and pump_en through buf_2 | c_vctrl_pf, step_sleep_mv, step_wake_mv |

The line deck steps vctrl through a staircase with the reference running. A level starts 2 ns before a reference edge and its delay is read on the second edge inside it, see notes/model-line-settling.md. A first run takes VDD, 1.2, 1.0 and 0.9 V. A hyperbola through the lowest three places the next run's levels at 9.4, 10.1 and 10.9 ns of delay, and four more follow 25 mV apart under them. A level fails when the line loses an edge, or when the line's own t8 does not pass under 10% and over 90% of VDD in the level's last two periods. That is the vcdl bench's test for its floor, so the table ends where the vcdl bench's floor lies, and its lowest point gives the longest working delay. A corner whose table still has fewer than 10 points gets one more run with levels halfway across its widest steps, and one more level halfway between the lowest passing level and the failed one under it places the floor to about 12 mV, close to the vcdl bench's 11 mV bracket. Deep levels last four periods, or five where the delay near the floor needs them.

The pre-stage has its own floor, so t0 keeps moving under the line's floor. A further line run takes levels 0.1 V apart from 50 mV under the line's floor down to 0 V and reads d0b alone. Those points extend t0_delay_ns down to t0_floor_v, which is 0 when d0b moved at every level.

The pump deck holds vctrl at 0.3 V and sets up at 5 ns for 500 ns. A floor in the up path that opens only after up has stayed set shows as a rise of the held current after the switch has settled. A rise of less than 0.02 uA counts as no floor, and the model then takes the up table at low vctrl as it stands. A rise is up_floor_ua, and the time at which it crosses half its height is up_floor_delay_ns. If the DC sweep already holds the floor open, the floor is taken out of up_ua so that the model adds it once. A held current that still moves over the last 60 ns, or a run that writes no waveform, stops the script. The lock point is where the table crosses 10 ns, linear between its neighbours, and the detector and step decks run there.

The window deck bisects the lead and the lag together, six runs of three periods over 0 to 400 ps, inside one ngspice session. It prints each run's leads and wide, and the script replays the bisection from those lines, so a garbled or short log fails. offset_ps is the detector deck's net charge per cycle over the mean of the pump deck's DC up and down currents at the lock point.

The step deck holds vctrl at the lock point until 14 ns and then lets it float. A 2 uA pulse over one reference period gives the capacitance from the rise of vctrl averaged over a whole period, first with the line running and again in sleep. run and pump_en fall 0.3 ns after a reference edge and rise 140 ns later, as the controller drives them. The sleep step is vctrl 100 ns into the sleep less its mean over the last period before. The wake step is the mean over the second period after line_in restarts less vctrl just before the wake, because the first period has not yet given the line's gate charge back.

A deck that prints an error, falls back to a transient operating point, exits non-zero or writes no waveform stops the script with a non-zero exit. So does a line table with fewer than 8 points, a lock point outside the table, a leakage point that still moves, and a lock window outside 0 to 400 ps.

## Results

`signoff sim signoff/lipclk.toml model --corner C` on commit 583094f, with the extracted vcdl and the schematics of the other blocks:

| Item | tt | slow | fast |
|---|---|---|---|
| Line table | 10 points, 0.816 to 1.8 V | 11 points, 0.863 to 1.62 V | 10 points, 0.791 to 1.98 V |
| Line delay at VDD | 3.867 ns | 5.745 ns | 2.992 ns |
| Lock point, 10 ns of delay | 0.8786 V | 0.9489 V | 0.8513 V |
| Line gain over the lock segment | 44.8 ns/V | 32.1 ns/V | 44.5 ns/V |
| vctrl_floor_v | 0.816 V | 0.863 V | 0.791 V |
| Pump current at lock, up and dn | 31.07 and 30.87 uA | 23.49 and 23.87 uA | 33.36 and 32.07 uA |
| Up floor and its delay | 0.72 uA, 15.2 ns | 0.76 uA, 22.6 ns | 0.30 uA, 14.1 ns |
| offset_ps | -8.75 ps | -10.04 ps | +2.85 ps |
| reset_pulse_ps | 134.7 ps | 163.4 ps | 114.8 ps |
| Lock window, lead and lag | 146.9 and 140.6 ps | 196.9 and 184.4 ps | 128.1 and 121.9 ps |
| c_vctrl_pf, running (in sleep) | 3.287 pF (3.139) | 3.538 pF (3.418) | 3.076 pF (2.886) |
| step_sleep_mv, step_wake_mv | -7.47, +7.51 mV | -1.50, +1.39 mV | -12.95, +13.46 mV |
| Wake step 5 ns after the restart | +3.40 mV | -0.51 mV | +6.90 mV |
| leak_pa over the table | -0.052 to +0.067 pA | -0.0018 to +0.0021 pA | +82.4 pA at the floor to -5.6 pA at VDD |
| Preset current at 0 V | 506 uA | 277 uA | 751 uA |
| CPU time of the bench (user and system, /usr/bin/time, with other runs sharing the machine) | 165 s | 222 s | 205 s |

At fast the net leakage turns negative at VDD, because the preset switch has no voltage across it there while the pump's down side still leaks, so a held vctrl drifts up to just under VDD and stops. At tt and slow it changes sign in the table at femtoamperes.

## Against the block benches

The same corners with the block benches (`signoff sim signoff/lipclk.toml BENCH --corner C` on commit 583094f) and the loop figures of the README. A bench that reads a figure at its own lock point is quoted there.

| Figure | Model decks, tt | Block bench, tt | slow | slow | fast | fast |
|---|---|---|---|---|---|---|
| Line delay at VDD | 3.867 ns | 3.855 ns (vcdl) | 5.745 ns | 5.733 ns | 2.992 ns | 2.985 ns |
| Lock point | 0.8786 V | 0.8778 V (vcdl), 0.8789 V (cp) | 0.9489 V | 0.9475 V (vcdl), 0.9486 V (cp) | 0.8513 V | 0.8507 V (vcdl), 0.8561 V (cp) |
| Line gain | 44.8 ns/V | 45.2 ns/V (vcdl, +-15 mV) | 32.1 ns/V | 34.5 ns/V | 44.5 ns/V | 47.5 ns/V |
| Floor | 0.816 V at d8b | 0.812 V (vcdl) | 0.863 V | 0.860 V | 0.791 V | 0.785 V |
| Pump current at lock | 30.97 uA | 31.30 uA (cp) | 23.68 uA | 23.81 uA | 32.72 uA | 33.52 uA |
| Up and down mismatch | +0.66% at lock | +2.57% (cp, worst of three) | -1.58% | -0.53% | +3.95% | +5.27% |
| Equal-edge offset at lock | -8.75 ps | -1.67 ps (cp) | -10.04 ps | +4.75 ps | +2.85 ps | +1.41 ps |
| Reset pulse | 134.7 ps | 144.8 ps (pfd) | 163.4 ps | 183.8 ps | 114.8 ps | 121.6 ps |
| Lock window, lead | 146.9 ps | 151.2 ps (lockwin) | 196.9 ps | 202.7 ps | 128.1 ps | 130.1 ps |
| Lock window, lag | 140.6 ps | 144.1 ps (lockwin) | 184.4 ps | 188.7 ps | 121.9 ps | 125.4 ps |
| Sleep leakage | -0.052 to +0.067 pA | +0.031 to +0.132 pA (leak) | -0.0018 to +0.0021 pA | no operating point (leak) | -5.6 to +82.4 pA | +45.2 to +112.7 pA |
| vctrl step at sleep, and its return | -7.47, +3.40 mV at 5 ns | -7.8, +3.2 mV (loop) | -1.50, -0.51 mV | -1.8, -1.0 mV | -12.95, +6.90 mV | -13.5, +6.0 mV |

The line delays agree within 12 ps, the lock points within 1.5 mV of the vcdl bench and the line gain within 7% (the two take the slope over different spans), and the pump currents within 3% (the cp bench averages a transient, the model takes a DC sweep). The offset and the reset pulse differ mainly by the loads that lipclk_core puts on the detector's inputs (lockwin's gates and 8 fF on d0b and d8b) and on the switch inputs (4 fF), which the model's detector deck carries and the cp and pfd benches leave out (notes/pump-offset-wire-load.md, notes/pump-offset-low-supply-hot.md). The loop's static phase error follows the loaded offset (a mean of +10.3, +11.3 and -2.6 ps at tt, slow and fast on the loop bench, d8b late when positive, against -8.75, -10.04 and +2.85 ps here). The leakage ranges cover different vctrl: the leak bench reads 0.5 V, mid-window and VDD - 0.65 V, the model the floor to VDD.

## Limits

- The line table's lowest point is where the next level 25 mV lower lost an edge at d8b, with the 100 MHz reference. The vcdl bench finds its floor at t0, which keeps moving further down, so vctrl_floor_v lies 10 to 60 mV over the vcdl bench's floor. Near the floor the delays are good to about 1%.
- The lock window is the middle of a 6.25 ps bracket.
- At tt and slow the sleep leakage is a few femtoamperes, at the level of the gmin floor, and its sign there is not meaningful (notes/pump-sleep-leakage.md).
- The offset depends on the wire estimated on the pump's switch inputs, see notes/pump-offset-wire-load.md.
- The line deck runs with reltol=1e-4 and no maximum step. Against a 10 ps maximum step its delays moved by at most 7 ps at tt.
