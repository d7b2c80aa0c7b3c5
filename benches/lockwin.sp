* lockwin: decisions for alternating leads and wrong mid taps, and the window

* the line's tap buffers drive the detector inputs
.include $ROOT/benches/loads.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* 50 ohm sources with 100 ps edges, altered per case
vref refs 0 pulse(0 {vdd} 2n 100p 100p 4.4n 10n)
vfb fbs 0 pwl(0 0 2n 0 2.1n {vdd} 6.5n {vdd} 6.6n 0 12n 0 12.1n {vdd} 16.5n {vdd} 16.6n 0 20n 0) r=0
vm5 m5s 0 pulse(0 {vdd} 2.7n 100p 100p 5.4n 10n)
vm6 m6s 0 pulse(0 {vdd} 9.45n 100p 100p 4.4n 10n)
rref refs refr 50
rfb fbs fbr 50
rm5 m5s m5r 50
rm6 m6s m6r 50
xb1 refr refi vdda 0 tap_buffer
xb2 refi ref vdda 0 tap_buffer
xb3 fbr fbi vdda 0 tap_buffer
xb4 fbi fb vdda 0 tap_buffer
xb5 m5r m5i vdda 0 tap_buffer
xb6 m5i m5 vdda 0 tap_buffer
xb7 m6r m6i vdda 0 tap_buffer
xb8 m6i m6 vdda 0 tap_buffer

* enable from the controller through a kit buffer
ven ens 0 pwl(0 0 500p 0 600p {vddd})
xen ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

xdut ref fb m5 m6 en wide vdda 0 lockwin

* load: the controller's synchroniser input
xload wide 0 0 vddd vddd wload sky130_fd_sc_hd__buf_2

.save v(wide) v(vdda)
.tran 10p 60n
.control
set num_threads=1
op
let vs = v(vdda)
set vsup = "$&vs"
set errs = "0"

* decisions: each case alternates two leads; wide is read 4 ns after each ref edge
* duty 0.45, leads 50 and -50 ps, taps at 1T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.4000n 10n ]
alter @vfb[pwl] = [ 0 0 1.9500n 0 2.0500n $vsup 6.4500n $vsup 6.5500n 0 12.0500n 0 12.1500n $vsup 16.5500n $vsup 16.6500n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 2.7500n 100p 100p 5.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 9.5000n 100p 100p 4.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 0)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 0)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 0)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 0)
set errs = "$&e"

* duty 0.45, leads 400 and 0 ps, taps at 1T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.4000n 10n ]
alter @vfb[pwl] = [ 0 0 1.6000n 0 1.7000n $vsup 6.1000n $vsup 6.2000n 0 12.0000n 0 12.1000n $vsup 16.5000n $vsup 16.6000n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 2.7500n 100p 100p 5.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 9.5000n 100p 100p 4.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 1)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 0)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 1)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 0)
set errs = "$&e"

* duty 0.45, leads 0 and -400 ps, taps at 1T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.4000n 10n ]
alter @vfb[pwl] = [ 0 0 2.0000n 0 2.1000n $vsup 6.5000n $vsup 6.6000n 0 12.4000n 0 12.5000n $vsup 16.9000n $vsup 17.0000n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 2.7500n 100p 100p 5.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 9.5000n 100p 100p 4.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 0)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 1)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 0)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 1)
set errs = "$&e"

* duty 0.45, leads -50 and 400 ps, taps at 1T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.4000n 10n ]
alter @vfb[pwl] = [ 0 0 2.0500n 0 2.1500n $vsup 6.5500n $vsup 6.6500n 0 11.6000n 0 11.7000n $vsup 16.1000n $vsup 16.2000n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 2.7500n 100p 100p 5.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 9.5000n 100p 100p 4.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 0)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 1)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 0)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 1)
set errs = "$&e"

* duty 0.45, leads 400 and -400 ps, taps at 1T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.4000n 10n ]
alter @vfb[pwl] = [ 0 0 1.6000n 0 1.7000n $vsup 6.1000n $vsup 6.2000n 0 12.4000n 0 12.5000n $vsup 16.9000n $vsup 17.0000n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 2.7500n 100p 100p 5.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 9.5000n 100p 100p 4.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 1)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 1)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 1)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 1)
set errs = "$&e"

* duty 0.45, leads 0 and 0 ps, taps at 2T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.4000n 10n ]
alter @vfb[pwl] = [ 0 0 2.0000n 0 2.1000n $vsup 6.5000n $vsup 6.6000n 0 12.0000n 0 12.1000n $vsup 16.5000n $vsup 16.6000n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 9.0000n 100p 100p 5.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 7.0000n 100p 100p 4.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 1)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 1)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 1)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 1)
set errs = "$&e"

* duty 0.45, leads 0 and 0 ps, taps at 3T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.4000n 10n ]
alter @vfb[pwl] = [ 0 0 2.0000n 0 2.1000n $vsup 6.5000n $vsup 6.6000n 0 12.0000n 0 12.1000n $vsup 16.5000n $vsup 16.6000n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 5.2500n 100p 100p 5.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 4.5000n 100p 100p 4.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 1)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 1)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 1)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 1)
set errs = "$&e"

* duty 0.55, leads 50 and -50 ps, taps at 1T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 5.4000n 10n ]
alter @vfb[pwl] = [ 0 0 1.9500n 0 2.0500n $vsup 7.4500n $vsup 7.5500n 0 12.0500n 0 12.1500n $vsup 17.5500n $vsup 17.6500n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 3.7500n 100p 100p 4.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 9.5000n 100p 100p 5.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 0)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 0)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 0)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 0)
set errs = "$&e"

* duty 0.55, leads 400 and 0 ps, taps at 1T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 5.4000n 10n ]
alter @vfb[pwl] = [ 0 0 1.6000n 0 1.7000n $vsup 7.1000n $vsup 7.2000n 0 12.0000n 0 12.1000n $vsup 17.5000n $vsup 17.6000n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 3.7500n 100p 100p 4.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 9.5000n 100p 100p 5.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 1)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 0)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 1)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 0)
set errs = "$&e"

* duty 0.55, leads 0 and -400 ps, taps at 1T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 5.4000n 10n ]
alter @vfb[pwl] = [ 0 0 2.0000n 0 2.1000n $vsup 7.5000n $vsup 7.6000n 0 12.4000n 0 12.5000n $vsup 17.9000n $vsup 18.0000n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 3.7500n 100p 100p 4.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 9.5000n 100p 100p 5.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 0)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 1)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 0)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 1)
set errs = "$&e"

* duty 0.55, leads -50 and 400 ps, taps at 1T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 5.4000n 10n ]
alter @vfb[pwl] = [ 0 0 2.0500n 0 2.1500n $vsup 7.5500n $vsup 7.6500n 0 11.6000n 0 11.7000n $vsup 17.1000n $vsup 17.2000n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 3.7500n 100p 100p 4.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 9.5000n 100p 100p 5.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 0)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 1)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 0)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 1)
set errs = "$&e"

* duty 0.55, leads 400 and -400 ps, taps at 1T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 5.4000n 10n ]
alter @vfb[pwl] = [ 0 0 1.6000n 0 1.7000n $vsup 7.1000n $vsup 7.2000n 0 12.4000n 0 12.5000n $vsup 17.9000n $vsup 18.0000n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 3.7500n 100p 100p 4.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 9.5000n 100p 100p 5.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 1)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 1)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 1)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 1)
set errs = "$&e"

* duty 0.55, leads 0 and 0 ps, taps at 2T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 5.4000n 10n ]
alter @vfb[pwl] = [ 0 0 2.0000n 0 2.1000n $vsup 7.5000n $vsup 7.6000n 0 12.0000n 0 12.1000n $vsup 17.5000n $vsup 17.6000n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 0.0000n 100p 100p 4.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 7.0000n 100p 100p 5.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 1)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 1)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 1)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 1)
set errs = "$&e"

* duty 0.55, leads 0 and 0 ps, taps at 3T
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 5.4000n 10n ]
alter @vfb[pwl] = [ 0 0 2.0000n 0 2.1000n $vsup 7.5000n $vsup 7.6000n 0 12.0000n 0 12.1000n $vsup 17.5000n $vsup 17.6000n 0 20n 0 ]
alter @vm5[pulse] = [ 0 $vsup 6.2500n 100p 100p 4.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 4.5000n 100p 100p 5.4000n 10n ]
tran 20p 60n
let half = $vsup / 2
meas tran w2 find v(wide) at=26n
let e = $errs + ((w2 gt half) ne 1)
set errs = "$&e"
meas tran w3 find v(wide) at=36n
let e = $errs + ((w3 gt half) ne 1)
set errs = "$&e"
meas tran w4 find v(wide) at=46n
let e = $errs + ((w4 gt half) ne 1)
set errs = "$&e"
meas tran w5 find v(wide) at=56n
let e = $errs + ((w5 gt half) ne 1)
set errs = "$&e"

* dead line: t8b held low, held high, then held high and restarted at lock; wide read as before.
* Each read starts at -1, so a failed meas counts as an error instead of keeping the last value.
set dead = "0"
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.4000n 10n ]
alter @vm5[pulse] = [ 0 $vsup 2.7500n 100p 100p 5.4000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 9.5000n 100p 100p 4.4000n 10n ]
alter @vfb[pwl] = [ 0 0 20n 0 ]
tran 20p 60n
let half = $vsup / 2
let w2 = -1
meas tran w2 find v(wide) at=26n
let e = $dead + ((w2 gt half) ne 1) + (w2 lt -0.5)
set dead = "$&e"
let w3 = -1
meas tran w3 find v(wide) at=36n
let e = $dead + ((w3 gt half) ne 1) + (w3 lt -0.5)
set dead = "$&e"
let w4 = -1
meas tran w4 find v(wide) at=46n
let e = $dead + ((w4 gt half) ne 1) + (w4 lt -0.5)
set dead = "$&e"
let w5 = -1
meas tran w5 find v(wide) at=56n
let e = $dead + ((w5 gt half) ne 1) + (w5 lt -0.5)
set dead = "$&e"

alter @vfb[pwl] = [ 0 $vsup 20n $vsup ]
tran 20p 60n
let half = $vsup / 2
let w2 = -1
meas tran w2 find v(wide) at=26n
let e = $dead + ((w2 gt half) ne 1) + (w2 lt -0.5)
set dead = "$&e"
let w3 = -1
meas tran w3 find v(wide) at=36n
let e = $dead + ((w3 gt half) ne 1) + (w3 lt -0.5)
set dead = "$&e"
let w4 = -1
meas tran w4 find v(wide) at=46n
let e = $dead + ((w4 gt half) ne 1) + (w4 lt -0.5)
set dead = "$&e"
let w5 = -1
meas tran w5 find v(wide) at=56n
let e = $dead + ((w5 gt half) ne 1) + (w5 lt -0.5)
set dead = "$&e"

alter @vfb[pwl] = [ 0 $vsup 36.5000n $vsup 36.6000n 0 42.0000n 0 42.1000n $vsup 46.5000n $vsup 46.6000n 0 52.0000n 0 52.1000n $vsup 56.5000n $vsup 56.6000n 0 70n 0 ]
tran 20p 60n
let half = $vsup / 2
let w2 = -1
meas tran w2 find v(wide) at=26n
let e = $dead + ((w2 gt half) ne 1) + (w2 lt -0.5)
set dead = "$&e"
let w3 = -1
meas tran w3 find v(wide) at=36n
let e = $dead + ((w3 gt half) ne 1) + (w3 lt -0.5)
set dead = "$&e"
let w4 = -1
meas tran w4 find v(wide) at=46n
let e = $dead + ((w4 gt half) ne 0) + (w4 lt -0.5)
set dead = "$&e"
let w5 = -1
meas tran w5 find v(wide) at=56n
let e = $dead + ((w5 gt half) ne 0) + (w5 lt -0.5)
set dead = "$&e"

* window: bisection on a steady lead, fb early, then fb late, 50 % duty and lock taps
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9000n 10n ]
alter @vm5[pulse] = [ 0 $vsup 3.2500n 100p 100p 4.9000n 10n ]
alter @vm6[pulse] = [ 0 $vsup 9.5000n 100p 100p 4.9000n 10n ]
set wlo = "0"
set whi = "600"
repeat 8
  let mid = ($wlo + $whi) / 2
  set wmid = "$&mid"
  let ta = (2 - 1 * mid / 1000) * 1e-9
  let tb = ta + 10e-9
  let ta1 = ta + 0.1e-9
  let ta2 = ta + 5e-9
  let ta3 = ta + 5.1e-9
  let tb1 = tb + 0.1e-9
  let tb2 = tb + 5e-9
  let tb3 = tb + 5.1e-9
  alter @vfb[pwl] = [ 0 0 $&ta 0 $&ta1 $vsup $&ta2 $vsup $&ta3 0 $&tb 0 $&tb1 $vsup $&tb2 $vsup $&tb3 0 20n 0 ]
  tran 10p 27n
  meas tran ww find v(wide) at=26n
  let half = $vsup / 2
  if ww gt half
    set whi = "$wmid"
  else
    set wlo = "$wmid"
  end
end
let window_lead_ps = ($wlo + $whi) / 2
set wlead = "$&window_lead_ps"

set wlo = "0"
set whi = "600"
repeat 8
  let mid = ($wlo + $whi) / 2
  set wmid = "$&mid"
  let ta = (2 - -1 * mid / 1000) * 1e-9
  let tb = ta + 10e-9
  let ta1 = ta + 0.1e-9
  let ta2 = ta + 5e-9
  let ta3 = ta + 5.1e-9
  let tb1 = tb + 0.1e-9
  let tb2 = tb + 5e-9
  let tb3 = tb + 5.1e-9
  alter @vfb[pwl] = [ 0 0 $&ta 0 $&ta1 $vsup $&ta2 $vsup $&ta3 0 $&tb 0 $&tb1 $vsup $&tb2 $vsup $&tb3 0 20n 0 ]
  tran 10p 27n
  meas tran ww find v(wide) at=26n
  let half = $vsup / 2
  if ww gt half
    set whi = "$wmid"
  else
    set wlo = "$wmid"
  end
end
let window_lag_ps = ($wlo + $whi) / 2
set wlag = "$&window_lag_ps"

let errors = $errs
let window_lead_ps = $wlead
let window_lag_ps = $wlag
let window_ps = window_lead_ps
if window_lag_ps lt window_ps
  let window_ps = window_lag_ps
end
let dead_line_errors = $dead
echo "errors = $&errors"
echo "dead_line_errors = $&dead_line_errors"
echo "window_lead_ps = $&window_lead_ps"
echo "window_lag_ps = $&window_lag_ps"
echo "window_ps = $&window_ps"
.endc
.end
