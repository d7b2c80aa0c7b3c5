# Up floor for a stuck UP

Once vctrl falls under the line's floor, t8 stops and each t0 edge leaves UP set with nothing to reset it. The tracking up current follows the replica, so at the depth a long reference gap leaves (about 0.57 V at slow) it is only about 0.1 uA. We add a floor of a fraction of a microampere that flows only while UP is asserted and is off in sleep.

## Circuit

| Device | W/L (um) | Between | Role |
|---|---|---|---|
| M40 | 0.42/16 | u1, fn, gate enb | sets the floor current, off in sleep |
| M41 | 0.42/2 | fn, diode | NMOS diode |
| M42 | 0.42/2 | fs | copy of M41, the timer's sink |
| M45 | 0.42/0.15 NMOS | fs, fp, gate up | connects the sink to fp while UP is set |
| M46 | 0.42/0.15 PMOS | fp, u1, gate up | returns fp to u1 as UP clears |
| M43 | 0.42/2 | u1, fp, diode | PMOS diode |
| M44 | 0.42/2 | u1, vctrl | copy of M43, the floor onto vctrl |

While UP is low, M46 holds fp at u1 and M44 is off. When UP is set, M42 pulls fp down from u1 with the floor current itself, so M44 only turns on after fp has fallen by a PMOS threshold. The reset pulses at lock (about 150 ps) move fp by a few millivolts and never open the floor, so the floor current adds nothing to the static phase error at lock. u1 is the enabled supply, so in sleep M40 is off and M44 has no source.

## Figures

`signoff sim signoff/lipclk.toml cp --corner C --out build/explore/v5_C` (schematic pump, extracted line). up_floor_ua is the up current with UP held and vctrl at 0.3 V, where the tracking current has died, and up_floor_delay_ns the time from UP to half that current.

| Figure | tt | slow | fast |
|---|---|---|---|
| up_floor_ua | 0.666 uA | 0.354 uA | see below |
| up_floor_delay_ns | 8.5 ns | 9.5 ns | see below |
| offset at the lock point, without floor | +13.12 ps | -1.83 ps | +0.97 ps |
| offset at the lock point, with floor | +13.80 ps | +0.50 ps | +0.55 ps |
| added static phase error | +0.7 ps | +2.3 ps | -0.4 ps |

The offsets without the floor come from the same deck with M40 to M46 removed, at the same vctrl (0.9023, 0.9845 and 0.8776 V). Since the floor current is off at lock, the added error comes from the floor's capacitance on u1 and the two gates on up. At slow a copy with both gates tied off (floor disarmed, no load on up) read +1.74 ps, so the devices on u1 alone move the offset there by +3.6 ps and the gate load on up takes back 1.2 ps. The architecture budgets about 2 ps of the margin for the floor.

The DC up current of the cp bench is read with UP held for 18 ns and more, so it includes the floor. pump_mismatch therefore reads about 1 to 2% higher than without it.

## Failures met

The first draft had three faults, all found by hand decks of the floor alone (build/explore/floor) and by the cp bench.

- M45 was a PMOS on upb. A PMOS pass device can't pull fp below its own threshold, and fp must settle about 0.4 V above vssa at slow. The floor was 1.2 nA at slow and 0.16 uA at tt. M45 is now an NMOS on up.
- M40's gate was on vssa, so in sleep the M40 and M41 path drained u1 and left the enable PMOS M27 with the whole supply across it. The cp bench's sleep_ua went from 0.0072 to 0.0133 uA at tt and from 0.0079 to 0.0254 uA at fast. M40 is now gated by enb.
- M44 had its source on us, after the up switch. Its 0.3 fF on the switch's source node added tail charge every cycle, +2.9 ps at tt with the floor disarmed. M44 now hangs from u1 and is gated only by the timer.

A current set by an en-gated long NMOS instead of M40 and the mirror gave 1.3 to 2.7 uA and almost no delay, and was not kept.

## Floor raised for the wake from 0.3 V at slow

The model's wake sweep (`signoff sim signoff/lipclk.toml model --corner slow`) holds vctrl from 0.3 V to VDD through a sleep and times the wake to clk_ready. From 0.3 V the tracking current is dead, and the floor alone lifts vctrl to the line's floor, so at slow the time follows the floor current almost inversely. The row model_wake_relock asks for 2 us.

| Output devices | up_floor_ua tt, slow, fast | Wake from 0.3 V at slow | pump_mismatch at fast |
|---|---|---|---|
| M44 alone | 0.666, 0.354, 1.068 | 3526 ns | 2.29 % |
| M44 and M47 | 0.76 (slow, from the model's pump deck), 2.13 (fast) | 2066 ns (previous line), 2086 ns (clamped line) | 5.26 % |
| M44, M47 and M48 | 1.06 (slow), 3.19 (fast) | not run | 6.90 %, missed |

We kept two copies. The third would meet the wake row at slow, but the cp bench reads the DC up current with UP held for 30 to 40 ns, past the floor's delay at fast (8 to 10 ns), so the floor enters pump_mismatch, and three copies took it over the 6 % limit. The floor current follows the PMOS M40's overdrive, which is about three times larger at fast than at slow, and that spread is what leaves no size that meets both rows. A floor set by a less corner-dependent reference is the next step. The wake row stays in signoff/pending at slow with these three attempts. At tt and fast the worst wake is 1425 and 655 ns.
