vcdl idle testbench: first edges after the line is stopped for 10 ns and for 20 us
* The 20 us stop runs twice: with the reference stopped and vctrl held stiff, for the delays,
* and with the reference running and vctrl left on the filter, for the sleep current and the
* vctrl step.

.param tw=10n stop=1 refrun=0 rfilt=1

vline vdda 0 {vdd}
vin vddi 0 {vdd}
vload vddl 0 {vdd}
vdig vddd 0 {vddd}

* reference through 50 ohm, 100 ps edges: four periods, idle for tw, then three periods
vref refsrc refgap pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd}
+ 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd}
+ 39.95n {vdd} 40.05n 0 {tw+34.95n} 0 {tw+35.05n} {vdd} {tw+39.95n} {vdd} {tw+40.05n} 0
+ {tw+44.95n} 0 {tw+45.05n} {vdd} {tw+49.95n} {vdd} {tw+50.05n} 0 {tw+54.95n} 0 {tw+55.05n} {vdd}
+ {tw+59.95n} {vdd} {tw+60.05n} 0)
* refrun=1 fills the idle time with reference periods
vrefgap refgap 0 pulse(0 {refrun*vdd} 44.95n 100p 100p 4.9n 10n {tw/10n - 1})
rref refsrc ref 50

* run from the controller, through a kit buffer, 0.3 ns after the reference's rising edge
* stop=0 keeps run high for the steady-state reference
vrunq runq 0 pwl(0 {vddd} 35.25n {vddd} 35.35n {vddd-stop*vddd} {tw+35.25n} {vddd-stop*vddd} {tw+35.35n} {vddd})
xrunbuf runq 0 0 vddd vddd run sky130_fd_sc_hd__buf_2

* vctrl is held stiff for the delays. With rfilt=1e15 it sits on the filter alone, as in the
* loop during sleep, and the operating point still starts it at the source's value.
vctl vset 0 0.9
rctl vset vctrl {rfilt}
cfilt vctrl 0 2p

xref ref run line_in vddi 0 refin
xline line_in vctrl run t0b t1b t2b t3b t4b t5b t6b t7b t8b d0b d5b d6b d8b vdda 0 vcdl

* the next blocks' inputs
.subckt gate_in a vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1
.ends
.subckt comb_in a vdd vss
x1 a vdd vss gate_in wn=0.42 wp=0.84
x2 a vdd vss gate_in wn=0.84 wp=1.68
.ends
.subckt det_in a vdd vss
x1 a vdd vss gate_in
x2 a vdd vss gate_in
x3 a vdd vss gate_in
.ends
xl0 t0b vddl 0 comb_in
xl1 t1b vddl 0 comb_in
xl2 t2b vddl 0 comb_in
xl3 t3b vddl 0 comb_in
xl4 t4b vddl 0 comb_in
xl5 t5b vddl 0 comb_in
xl6 t6b vddl 0 comb_in
xl7 t7b vddl 0 comb_in
xl8 t8b vddl 0 comb_in
xld0 d0b vddl 0 det_in
xld8 d8b vddl 0 det_in
xld5 d5b vddl 0 gate_in
xld6 d6b vddl 0 gate_in

.control
set num_threads=1
save v(xline.t0) v(xline.t8) v(vdda) v(line_in) v(vctrl) i(vline) i(vin)

setplot const
let vdd_v = 0
let vh = 0
let tline = 10n
let vlo = 0.5
let glo = -1/tline
let vhi = 0
let ghi = 1/2n - 1/tline
let side = 0
let k = 0
let vtry = 0
let dtry = 0
let gtry = 0
let restart = 0
let glitch_stop = 0
let glitch_start = 0
let fall_short = 0
let fall_steady = 0
let rise_steady = 0
let rise_short = 0
let low_short = 0
let fall_long = 0
let rise_long = 0
let low_long = 0
let sleep_a = 0
let sleep_stopped_a = 0
let vctrl_run = 0
let vctrl_sleep = 0
let vctrl_sleep_end = 0
let vctrl_back = 0
let glitch_running = 0
let sleep_line_in = 0
let glitch_long = 0

op
let vdd_v = v(vdda)
let vh = vdd_v/2
let vhi = vdd_v

* vctrl for a 10 ns line, regula falsi on the first reference edge. Every later run uses the
* same vctrl, so a 50 ps step is close enough here.
while k < 8
  let vtry = vlo - glo*(vhi - vlo)/(ghi - glo)
  alter vctl dc = $&vtry
  tran 10p 35n 0 50p
  meas tran top8 max v(xline.t8) from=0 to=35n
  if top8 > vh
    meas tran r0 when v(xline.t0)=$&vh rise=1
    meas tran r8 when v(xline.t8)=$&vh rise=1
    let dtry = r8 - r0
  else
    let dtry = 30n
  end
  let gtry = 1/dtry - 1/tline
  if abs(dtry - tline) < 5p
    let k = 8
  else
    if gtry > 0
      let vhi = vtry
      let ghi = gtry
      if side = 1
        let glo = glo/2
      end
      let side = 1
    else
      let vlo = vtry
      let glo = gtry
      if side = -1
        let ghi = ghi/2
      end
      let side = -1
    end
  end
  let k = k + 1
end

* Both idle runs use the same step control. The 20 us run cannot afford a 10 ps maximum step,
* so both tighten the truncation-error limit instead (trtol=1 kept a 10 ns case within 2 ps
* of a 10 ps maximum step).
option trtol=1

* steady state, run never stops: fifth falling and rising edges, as after the stops below
alterparam stop=0
reset
option trtol=1
alter vctl dc = $&vtry
tran 10p 80n 0 500p
meas tran dfall trig v(xline.t0) val=$&vh fall=5 targ v(xline.t8) val=$&vh fall=5
meas tran drise trig v(xline.t0) val=$&vh rise=5 targ v(xline.t8) val=$&vh rise=5
let fall_steady = dfall
let rise_steady = drise

* 10 ns idle
alterparam stop=1
reset
option trtol=1
alter vctl dc = $&vtry
let restart = 45.3n
tran 10p 80n 0 500p
meas tran dfall trig v(xline.t0) val=$&vh fall=1 td=$&restart targ v(xline.t8) val=$&vh fall=1 td=$&restart
meas tran drise trig v(xline.t0) val=$&vh rise=1 td=$&restart targ v(xline.t8) val=$&vh rise=1 td=$&restart
meas tran dlow trig v(xline.t8) val=$&vh fall=1 td=$&restart targ v(xline.t8) val=$&vh rise=1 td=$&restart
let fall_short = dfall
let rise_short = drise
let low_short = dlow
meas tran mstop max v(line_in) from=35.3n to=39.8n
meas tran mstart max v(line_in) from=45.3n to=49.8n
let glitch_stop = mstop
let glitch_start = mstart

* 20 us idle; meas keeps about seven digits, so every figure here is a difference
alterparam tw=20u
reset
option trtol=1
alter vctl dc = $&vtry
let restart = 20.0353u
* nothing moves during the stop, so the step may grow to 10 ns there; the truncation-error
* limit still sets it around the edges
tran 10p 20.07u 0 10n
meas tran dfall trig v(xline.t0) val=$&vh fall=1 td=$&restart targ v(xline.t8) val=$&vh fall=1 td=$&restart
meas tran drise trig v(xline.t0) val=$&vh rise=1 td=$&restart targ v(xline.t8) val=$&vh rise=1 td=$&restart
meas tran dlow trig v(xline.t8) val=$&vh fall=1 td=$&restart targ v(xline.t8) val=$&vh rise=1 td=$&restart
let fall_long = dfall
let rise_long = drise
let low_long = dlow
meas tran glitch_wake max v(line_in) from=20.0353u to=20.0398u
let glitch_long = glitch_wake

* sleep supply of refin and vcdl, 10 us after run fell, averaged over the next 10 us
meas tran iline_sleep avg i(vline) from=10.03u to=20.03u
meas tran iin_sleep avg i(vin) from=10.03u to=20.03u
let sleep_stopped_a = -(iline_sleep + iin_sleep)

* 2 us idle again, the reference running through it and vctrl on the filter alone; the
* 20 us drift of vctrl is the loop bench's
alterparam refrun=1
alterparam rfilt=1e15
alterparam tw=2u
reset
option trtol=1
alter vctl dc = $&vtry
tran 10p 2.07u 0 500p
meas tran iline_sleep avg i(vline) from=1.03u to=2.03u
meas tran iin_sleep avg i(vin) from=1.03u to=2.03u
let sleep_a = -(iline_sleep + iin_sleep)
meas tran vrun avg v(vctrl) from=25.3n to=35.3n
meas tran vsleep avg v(vctrl) from=0.335u to=1.035u
meas tran vsleepend avg v(vctrl) from=1.3353u to=2.0353u
meas tran vback avg v(vctrl) from=2.0453u to=2.0553u
let vctrl_run = vrun
let vctrl_sleep = vsleep
let vctrl_sleep_end = vsleepend
let vctrl_back = vback
meas tran mwake max v(line_in) from=2.0353u to=2.0398u
meas tran msleep max v(line_in) from=40n to=2.03u
let glitch_running = mwake
let sleep_line_in = msleep

let vctrl_v = vtry
let steady_fall_ns = fall_steady*1e9
let steady_rise_ns = rise_steady*1e9
let stop10n_fall_ns = fall_short*1e9
let stop10n_rise_ns = rise_short*1e9
let stop20u_fall_ns = fall_long*1e9
let stop20u_rise_ns = rise_long*1e9

* worst of the two edges, sign kept: after 20 us against after 10 ns, and after 20 us
* against a line that never stopped
let shift_fall = (fall_long - fall_short)*1e12
let shift_rise = (rise_long - rise_short)*1e12
let idle_shift_ps = shift_fall
if abs(shift_rise) > abs(shift_fall)
  let idle_shift_ps = shift_rise
end
let shift_fall = (fall_long - fall_steady)*1e12
let shift_rise = (rise_long - rise_steady)*1e12
let restart_shift_ps = shift_fall
if abs(shift_rise) > abs(shift_fall)
  let restart_shift_ps = shift_rise
end
let first_low_ns = low_long*1e9
let sleep_ua = sleep_a*1e6
let sleep_stopped_ua = sleep_stopped_a*1e6
let sleep_line_in_v = sleep_line_in
let vctrl_step_mv = (vctrl_sleep - vctrl_run)*1e3
let vctrl_drift_mv = (vctrl_sleep_end - vctrl_sleep)*1e3
let vctrl_return_mv = (vctrl_back - vctrl_sleep_end)*1e3

* run changes while ref is high, so line_in must stay low in these windows
let line_in_glitch_v = glitch_long
if glitch_stop > line_in_glitch_v
  let line_in_glitch_v = glitch_stop
end
if glitch_start > line_in_glitch_v
  let line_in_glitch_v = glitch_start
end
if glitch_running > line_in_glitch_v
  let line_in_glitch_v = glitch_running
end

echo "vctrl_v = $&vctrl_v"
echo "steady_fall_ns = $&steady_fall_ns"
echo "steady_rise_ns = $&steady_rise_ns"
echo "stop10n_fall_ns = $&stop10n_fall_ns"
echo "stop10n_rise_ns = $&stop10n_rise_ns"
echo "stop20u_fall_ns = $&stop20u_fall_ns"
echo "stop20u_rise_ns = $&stop20u_rise_ns"
echo "idle_shift_ps = $&idle_shift_ps"
echo "restart_shift_ps = $&restart_shift_ps"
echo "first_low_ns = $&first_low_ns"
echo "line_in_glitch_v = $&line_in_glitch_v"
echo "sleep_ua = $&sleep_ua"
echo "sleep_stopped_ua = $&sleep_stopped_ua"
echo "sleep_line_in_v = $&sleep_line_in_v"
echo "vctrl_step_mv = $&vctrl_step_mv"
echo "vctrl_drift_mv = $&vctrl_drift_mv"
echo "vctrl_return_mv = $&vctrl_return_mv"
.endc
.end
