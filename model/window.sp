lipclk model extraction: lock window by bisection of the feedback lead and lag
* The stimulus file sets the number of runs (runs), the span of the search in ps (span) and
* VDD for the control block (supply).

.include @HEADER@
.include @NETLIST@
.include @STIMULUS@

* the line's tap buffer, shared with the block benches
.include @ROOT@/benches/loads.sp

* the pfd's input gate beside lockwin on d0b and d8b
.subckt gate_in a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1
.ends

vdda vdda 0 {vdd}
vbuf vddbuf 0 {vdd}
vddd vddd 0 {vddd}

* 50 ohm sources with 100 ps edges; ref crosses VDD/2 at 2 ns + k 10 ns, the mid taps sit
* where they are at lock
vref refs 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
vm5 m5s 0 pulse(0 {vdd} 3.2n 100p 100p 4.9n 10n)
vm6 m6s 0 pulse(0 {vdd} 9.45n 100p 100p 4.9n 10n)
rref refs refr 50
vfb fbs 0 pwl(0 0 1 0)
rfb fbs fbr 50
rm5 m5s m5r 50
rm6 m6s m6r 50
* a first buffer gives the tap's own edge, as in the lockwin bench
xb0 refr d0i vddbuf 0 tap_buffer
xb0b d0i d0b vddbuf 0 tap_buffer
xb8 fbr d8i vddbuf 0 tap_buffer
xb8b d8i d8b vddbuf 0 tap_buffer
xb5 m5r d5i vddbuf 0 tap_buffer
xb5b d5i d5b vddbuf 0 tap_buffer
xb6 m6r d6i vddbuf 0 tap_buffer
xb6b d6i d6b vddbuf 0 tap_buffer
xp0 d0b vddbuf 0 gate_in
xp8 d8b vddbuf 0 gate_in
cw_d0 d0b 0 8f
cw_d8 d8b 0 8f
cw_d5 d5b 0 6f
cw_d6 d6b 0 6f

* pfd_en from the controller through a kit buffer, and the controller's synchroniser on wide
ven ens 0 pwl(0 0 500p 0 600p {vddd})
xen ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xwin d0b d8b d5b d6b en wide vdda 0 lockwin
xload wide 0 0 vddd vddd wload sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(wide)

* Bisection of the lead and of the lag at which wide rises, both in each run: a period with
* fb on time, then one with fb early by the lead's midpoint, then one with fb late by the
* lag's. Each run prints its two midpoints and wide 4 ns after each of the two comparisons.
setplot const
let lead_lo = 0
let lead_hi = span
let lag_lo = 0
let lag_hi = span
let run = 0
while run < runs
  let lead = (lead_lo + lead_hi) / 2
  let lag = (lag_lo + lag_hi) / 2
  let t1 = 12e-9 - lead * 1e-12
  let t2 = 22e-9 + lag * 1e-12
  let t0a = 1.95e-9
  let t0b = 2.05e-9
  let t0c = 6.95e-9
  let t0d = 7.05e-9
  let t1a = t1 - 0.05e-9
  let t1b = t1 + 0.05e-9
  let t1c = t1 + 4.95e-9
  let t1d = t1 + 5.05e-9
  let t2a = t2 - 0.05e-9
  let t2b = t2 + 0.05e-9
  let t2c = t2 + 4.95e-9
  let t2d = t2 + 5.05e-9
  alter @vfb[pwl] = [ 0 0 $&t0a 0 $&t0b $&supply $&t0c $&supply $&t0d 0 $&t1a 0 $&t1b $&supply $&t1c $&supply $&t1d 0 $&t2a 0 $&t2b $&supply $&t2c $&supply $&t2d 0 ]
  tran 10p 27n 0 1n
  meas tran wide_lead find v(wide) at=16n
  meas tran wide_lag find v(wide) at=26n
  echo "window run $&run lead $&lead lag $&lag wide $&wide_lead $&wide_lag"
  let half = supply / 2
  if wide_lead > half
    let lead_hi = lead
  else
    let lead_lo = lead
  end
  if wide_lag > half
    let lag_hi = lag
  else
    let lag_lo = lag
  end
  let run = run + 1
end
.endc
.end
