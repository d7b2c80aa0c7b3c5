dcell period jitter, an estimate from .noise (ngspice has no periodic noise analysis)
* One dcell is held at its switching point with a stiff vctrl at the lock value and loaded
* by its next stage. Its output noise, integrated from 50 MHz (half the reference rate, slower
* noise is wander rather than period jitter) to 100 GHz, is divided by the slew of a tap in the
* running line, once for a falling and once for a rising crossing. An output period spans one
* pull-down and one pull-up of two different stages, so the two add in power.

* supplies
vline vdda 0 {vdd}
vin vddi 0 {vdd}
vload vddl 0 {vdd}
vdut vddt 0 {vdd}

* line at lock, as in the vcdl testbench, for the lock point and the slew
vref refsrc 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
rref refsrc ref 50
vrun runsrc 0 {vdd}
rrun runsrc run 100
vctl vset 0 0.9
rctl vset vctrl 1k
cfilt vctrl 0 2p
xref ref run line_in vddi 0 refin
xline line_in vctrl run t0b t1b t2b t3b t4b t5b t6b t7b t8b d0b d5b d6b d8b vdda 0 vcdl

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

* stage under test: input at its threshold, next stage, two tap buffer inputs and the tap wire
vdin dutin 0 dc 0.9 ac 1
vdctl dutvc 0 0.9
vden duten 0 {vdd}
xdut dutin dutout dutvc duten vddt 0 dcell
xnext dutout nextout dutvc duten vddt 0 dcell
xba dutout vddt 0 gate_in
xbb dutout vddt 0 gate_in
cwire dutout 0 3f

.control
set num_threads=1
save v(xline.t0) v(xline.t4) v(xline.t8) v(vdda) v(dutout)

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
let slew_fall = 0
let slew_rise = 0
let vm = 0
let v40 = 0
let v60 = 0

op
let vdd_v = v(vdda)
let vh = vdd_v/2
let vhi = vdd_v
let v40 = 0.4*vdd_v
let v60 = 0.6*vdd_v

* vctrl for a 10 ns line, regula falsi on one reference edge; the noise needs only the
* slew near lock, so the search takes a coarse step
while k < 8
  let vtry = vlo - glo*(vhi - vlo)/(ghi - glo)
  alter vctl dc = $&vtry
  tran 50p 40n
  meas tran top8 max v(xline.t8) from=0 to=40n
  if top8 > vh
    meas tran r0 when v(xline.t0)=$&vh rise=1
    meas tran r8 when v(xline.t8)=$&vh rise=1
    let dtry = r8 - r0
  else
    let dtry = 35n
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

* tap slew at the crossing, running line at the lock point
alter @vref[pulse] = [ 0 $&vdd_v 5n 100p 100p 4.9n 10n ]
tran 10p 40n
meas tran tr trig v(xline.t4) val=$&v40 rise=3 targ v(xline.t4) val=$&v60 rise=3
meas tran tf trig v(xline.t4) val=$&v60 fall=3 targ v(xline.t4) val=$&v40 fall=3
let slew_rise = 0.2*vdd_v/tr
let slew_fall = 0.2*vdd_v/tf

* switching point of the stage under test
alter vdctl dc = $&vtry
dc vdin 0 $&vdd_v 1m
meas dc vsw when v(dutout)=$&vh
let vm = vsw

* output noise at the switching point
alter vdin dc = $&vm
* the noise analysis saves nothing while the node list above is in force
delete all
noise v(dutout) vdin dec 20 50meg 100g
let vn = onoise_total

let sigma_fall = vn/slew_fall
let sigma_rise = vn/slew_rise
let period_jitter_ps = sqrt(sigma_fall^2 + sigma_rise^2)*1e12
let vn_uv = vn*1e6
let slew_rise_v_per_ns = slew_rise*1e-9
let slew_fall_v_per_ns = slew_fall*1e-9
let switch_point_v = vm
let vctrl_v = vtry
echo "vctrl_v = $&vctrl_v"
echo "switch_point_v = $&switch_point_v"
echo "noise_uv = $&vn_uv"
echo "slew_rise_v_per_ns = $&slew_rise_v_per_ns"
echo "slew_fall_v_per_ns = $&slew_fall_v_per_ns"
echo "period_jitter_ps = $&period_jitter_ps"
.endc
.end
