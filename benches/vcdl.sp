vcdl testbench: stage delays, lock point and slope of the delay line
* The line's own supply (vline) is kept apart from refin, the loads and the threshold probe,
* so line_power_uw is the vcdl alone, tap buffers included.

* supplies
vline vdda 0 {vdd}
vin vddi 0 {vdd}
vload vddl 0 {vdd}
vprobe vddp 0 {vdd}

* reference through 50 ohm, 100 ps edges; one edge for the searches, periodic for the lock run
vref refsrc 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
rref refsrc ref 50
vrun runsrc 0 {vdd}
rrun runsrc run 100

* vctrl from a fixed source through the loop filter's impedance level
vctl vset 0 0.9
rctl vset vctrl 1k
cfilt vctrl 0 2p

xref ref run line_in vddi 0 refin
xline line_in vctrl run t0b t1b t2b t3b t4b t5b t6b t7b t8b d0b d5b d6b d8b vdda 0 vcdl

* combiner inputs on t0b..t8b, detector inputs on d0b, d8b (pfd and lockwin), lockwin on d5b, d6b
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

* Threshold probe: the starving PMOS's size at 100 nA * W/L, used as the level
* at which vbp turns the pull-up on (end of the dead time).
xvtp vtpn vtpn vddp vddp sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
itp vtpn 0 800n

.control
set num_threads=1
save v(xline.t0) v(xline.t1) v(xline.t2) v(xline.t3) v(xline.t4) v(xline.t5) v(xline.t6)
+ v(xline.t7) v(xline.t8) v(xline.x4.vbp) v(xline.x4.inb) v(t1b) v(t2b) v(t3b) v(t4b) v(t5b) v(t6b) v(t7b) v(t8b)
+ i(vline) v(vtpn) v(vdda)

* Vectors made in the const plot outlive the analyses that follow.
setplot const
let vdd_v = 0
let vh = 0
let vtp = 0
let tline = 10n
let window = 25n
let long = 100n
let delay_vmax = 0
let delay_v05 = 0
let dead_v05 = 0
let dead_points = 0
let vhi = 0
let ghi = 0
let vlo = 0
let glo = 0
let side = 0
let k = 0
let vtry = 0
let dtry = 0
let gtry = 0
let vlock = 0
let vkd = 0
let dminus = 0
let dplus = 0
let kd = 0
let pass = 0
let dper = 0
let flo = 0.45
let fhi = 0
let ftry = 0
let fk = 0
let v10 = 0
let v90 = 0

op
let vdd_v = v(vdda)
let vh = vdd_v / 2
let vtp = vdd_v - v(vtpn)

* line delay at vctrl = VDD, one edge
alter vctl dc = $&vdd_v
tran 10p 20n
meas tran r0 when v(xline.t0)=$&vh rise=1
meas tran r8 when v(xline.t8)=$&vh rise=1
let delay_vmax = r8 - r0
let vhi = vdd_v
let ghi = 1/delay_vmax - 1/tline

* line delay at vctrl = 0.5 V, one edge over a long window, with a 100 ps step
alter vctl dc = 0.5
tran 10p 105n 0 100p
meas tran top8 max v(xline.t8) from=0 to=105n
if top8 > vh
  meas tran r0 when v(xline.t0)=$&vh rise=1
  meas tran r8 when v(xline.t8)=$&vh rise=1
  let delay_v05 = r8 - r0
  let dead_v05 = 0
else
  * A line that passes no edge is reported dead. The window only stands in as the
  * search's lower bracket below.
  let delay_v05 = long
  let dead_v05 = 1
end
let vlo = 0.5
let glo = 1/delay_v05 - 1/tline

* Regula falsi (Illinois) on 1/delay - 1/T, one edge per try. The periodic run below corrects
* the lock point from the slope, so the search stops at 20 ps and uses a 50 ps step.
while k < 10
  let vtry = vlo - glo*(vhi - vlo)/(ghi - glo)
  alter vctl dc = $&vtry
  tran 10p 30n 0 50p
  meas tran top8 max v(xline.t8) from=0 to=30n
  if top8 > vh
    meas tran r0 when v(xline.t0)=$&vh rise=1
    meas tran r8 when v(xline.t8)=$&vh rise=1
    let dtry = r8 - r0
  else
    let dtry = window
  end
  let gtry = 1/dtry - 1/tline
  if abs(dtry - tline) < 20p
    let k = 10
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
let vlock = vtry

* slope near lock, central difference over +-15 mV
let vkd = vlock - 15m
alter vctl dc = $&vkd
tran 10p 25n
meas tran r0 when v(xline.t0)=$&vh rise=1
meas tran r8 when v(xline.t8)=$&vh rise=1
let dminus = r8 - r0
let vkd = vlock + 15m
alter vctl dc = $&vkd
tran 10p 25n
meas tran r0 when v(xline.t0)=$&vh rise=1
meas tran r8 when v(xline.t8)=$&vh rise=1
let dplus = r8 - r0
let kd = (dminus - dplus)/30m

* periodic run at the lock point, corrected once from the periodic delay
alter @vref[pulse] = [ 0 $&vdd_v 5n 100p 100p 4.9n 10n ]
let pass = 0
while pass < 3
  alter vctl dc = $&vlock
  tran 10p 50n
  meas tran r0 when v(xline.t0)=$&vh rise=3
  meas tran r8 when v(xline.t8)=$&vh rise=3
  let dper = r8 - r0
  if abs(dper - tline) < 3p
    let pass = 3
  else
    let pass = pass + 1
    if pass < 3
      let vlock = vlock + (dper - tline)/kd
    end
  end
end

* stage delays of the third rising and falling t0 edges
meas tran s1r trig v(xline.t0) val=$&vh rise=3 targ v(xline.t1) val=$&vh fall=3
meas tran s2r trig v(xline.t1) val=$&vh fall=3 targ v(xline.t2) val=$&vh rise=3
meas tran s3r trig v(xline.t2) val=$&vh rise=3 targ v(xline.t3) val=$&vh fall=3
meas tran s4r trig v(xline.t3) val=$&vh fall=3 targ v(xline.t4) val=$&vh rise=3
meas tran s5r trig v(xline.t4) val=$&vh rise=3 targ v(xline.t5) val=$&vh fall=3
meas tran s6r trig v(xline.t5) val=$&vh fall=3 targ v(xline.t6) val=$&vh rise=3
meas tran s7r trig v(xline.t6) val=$&vh rise=3 targ v(xline.t7) val=$&vh fall=3
meas tran s8r trig v(xline.t7) val=$&vh fall=3 targ v(xline.t8) val=$&vh rise=3
meas tran s1f trig v(xline.t0) val=$&vh fall=3 targ v(xline.t1) val=$&vh rise=3
meas tran s2f trig v(xline.t1) val=$&vh rise=3 targ v(xline.t2) val=$&vh fall=3
meas tran s3f trig v(xline.t2) val=$&vh fall=3 targ v(xline.t3) val=$&vh rise=3
meas tran s4f trig v(xline.t3) val=$&vh rise=3 targ v(xline.t4) val=$&vh fall=3
meas tran s5f trig v(xline.t4) val=$&vh fall=3 targ v(xline.t5) val=$&vh rise=3
meas tran s6f trig v(xline.t5) val=$&vh rise=3 targ v(xline.t6) val=$&vh fall=3
meas tran s7f trig v(xline.t6) val=$&vh fall=3 targ v(xline.t7) val=$&vh rise=3
meas tran s8f trig v(xline.t7) val=$&vh rise=3 targ v(xline.t8) val=$&vh fall=3
let n = (s1r + s3r + s5r + s7r + s2f + s4f + s6f + s8f)/8
let p = (s2r + s4r + s6r + s8r + s1f + s3f + s5f + s7f)/8

* Dead time of stage 4: from its branch turning on (inb rising through VDD/2) until vbp
* has fallen to the PMOS threshold. The input-to-threshold time is printed beside it.
* The clamp can leave vbp at or under the threshold before the branch turns on, and then
* there is no dead time; the input-to-threshold time then ends at the branch turning on.
let vbpon = vdd_v - vtp
meas tran t3fall when v(xline.t3)=$&vh fall=3
meas tran branch_on when v(xline.x4.inb)=$&vh rise=3
meas tran vbp_start find v(xline.x4.vbp) at=$&branch_on
if vbp_start > vbpon
  meas tran vbp_reached when v(xline.x4.vbp)=$&vbpon fall=1 td=$&branch_on
  let dead = vbp_reached - branch_on
  let late = vbp_reached - t3fall
else
  let dead = 0
  let late = branch_on - t3fall
end
let vbp_start_v = vbp_start

* tap high times; odd taps start high, so their third high phase ends at the fourth fall
meas tran h1 trig v(t1b) val=$&vh rise=3 targ v(t1b) val=$&vh fall=4
meas tran h2 trig v(t2b) val=$&vh rise=3 targ v(t2b) val=$&vh fall=3
meas tran h3 trig v(t3b) val=$&vh rise=3 targ v(t3b) val=$&vh fall=4
meas tran h4 trig v(t4b) val=$&vh rise=3 targ v(t4b) val=$&vh fall=3
meas tran h5 trig v(t5b) val=$&vh rise=3 targ v(t5b) val=$&vh fall=4
meas tran h6 trig v(t6b) val=$&vh rise=3 targ v(t6b) val=$&vh fall=3
meas tran h7 trig v(t7b) val=$&vh rise=3 targ v(t7b) val=$&vh fall=4
meas tran h8 trig v(t8b) val=$&vh rise=3 targ v(t8b) val=$&vh fall=3

* line supply over one reference period
meas tran r4 when v(xline.t0)=$&vh rise=4
meas tran iline avg i(vline) from=$&r0 to=$&r4
let power = -iline*vdd_v

let n_ns = n*1e9
let p_ns = p*1e9
let pn_ratio = p/n
let dead_time_pct = 100*dead/p
let input_to_vbp_pct = 100*late/p
let delay_vmax_ns = delay_vmax*1e9
let delay_v05_ns = delay_v05*1e9
let vctrl_lock_v = vlock
* pump compliance leaves vctrl at most VDD - 0.65 V
let vctrl_headroom_v = vdd_v - 0.65 - vlock
let kd_ns_per_v = kd*1e9
let line_delay_ns = dper*1e9
let line_power_uw = power*1e6
let vtp_v = vtp
let t1_high_ns = h1*1e9
let t2_high_ns = h2*1e9
let t3_high_ns = h3*1e9
let t4_high_ns = h4*1e9
let t5_high_ns = h5*1e9
let t6_high_ns = h6*1e9
let t7_high_ns = h7*1e9
let t8_high_ns = h8*1e9
echo "n_ns = $&n_ns"
echo "p_ns = $&p_ns"
echo "pn_ratio = $&pn_ratio"
echo "dead_time_pct = $&dead_time_pct"
echo "input_to_vbp_pct = $&input_to_vbp_pct"
echo "t1_high_ns = $&t1_high_ns"
echo "t2_high_ns = $&t2_high_ns"
echo "t3_high_ns = $&t3_high_ns"
echo "t4_high_ns = $&t4_high_ns"
echo "t5_high_ns = $&t5_high_ns"
echo "t6_high_ns = $&t6_high_ns"
echo "t7_high_ns = $&t7_high_ns"
echo "t8_high_ns = $&t8_high_ns"
echo "delay_vmax_ns = $&delay_vmax_ns"
echo "line_dead_v05 = $&dead_v05"
if dead_v05 = 0
  echo "delay_v05_ns = $&delay_v05_ns"
end
echo "vctrl_lock_v = $&vctrl_lock_v"
echo "vctrl_headroom_v = $&vctrl_headroom_v"
echo "kd_ns_per_v = $&kd_ns_per_v"
echo "line_delay_ns = $&line_delay_ns"
echo "line_power_uw = $&line_power_uw"
echo "vtp_v = $&vtp_v"
echo "vbp_start_v = $&vbp_start_v"

* t0 at vctrl = 0 V with the 100 MHz reference, where only the pre-stage's floor moves it
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v
alter vctl dc = 0
tran 100p 60n
meas tran top0 max v(xline.t0) from=40n to=60n
meas tran bot0 min v(xline.t0) from=40n to=60n
let t0_swings_v0 = 0
if (top0 > v90) & (bot0 < v10)
  let t0_swings_v0 = 1
end
echo "t0_swings_v0 = $&t0_swings_v0"

* Lowest vctrl at which t8 still swings fully with the 100 MHz reference, bisection between
* 0.35 V under the lock point and the lock point to about 11 mV. t8 is judged over the last
* two periods, and a pass or fail needs no 10 ps step.
let fhi = vlock
let flo = vlock - 0.35
while fk < 5
  let ftry = (flo + fhi)/2
  alter vctl dc = $&ftry
  tran 100p 60n
  meas tran top8 max v(xline.t8) from=40n to=60n
  meas tran bot8 min v(xline.t8) from=40n to=60n
  if (top8 > v90) & (bot8 < v10)
    let fhi = ftry
  else
    let flo = ftry
    let dead_points = dead_points + 1
  end
  let fk = fk + 1
end
let vctrl_floor_v = fhi
let vctrl_floor_margin_v = vlock - fhi
echo "vctrl_floor_v = $&vctrl_floor_v"
echo "vctrl_floor_margin_v = $&vctrl_floor_margin_v"
echo "line_dead_points = $&dead_points"

* Periodic t0 to t8 delay at the floor and at 0.5 V where the line still works there. The
* third and the fourth t0 rises are followed through the taps, each tap's first crossing after
* the tap before it. Counting t8 edges from rest pairs edges one period apart at the floor,
* because the line swallows its first pulse there. A stage whose input pulse (half a period)
* ends before its output crosses has dropped the edge, so a step of half a period or more
* through one stage, a missing crossing, or two traces that differ by 1 ns leave no figure,
* which fails the rows.
setplot const
let levels = vector(2)
let traced = vector(2)
let level = 0
let level_count = 1
let vtrace = 0
let trace_ok = 1
let edge = 0
let next_rise = 3
let at = -1
let start = -1
let prev = -1
let delay_long = 0
let consistent = 0
let levels[0] = fhi
let levels[1] = 0.5
if fhi < 0.5
  let level_count = 2
end
while level < level_count
  let vtrace = levels[level]
  alter vctl dc = $&vtrace
  tran 10p 100n
  meas tran top8 max v(xline.t8) from=60n to=100n
  meas tran bot8 min v(xline.t8) from=60n to=100n
  let trace_ok = 1
  let edge = 0
  repeat 2
    let next_rise = edge + 3
    let at = -1
    meas tran at when v(xline.t0)=$&vh rise=$&next_rise
    let start = at
    foreach tap 1 2 3 4 5 6 7 8
      let prev = at
      let at = -1
      if ($tap % 2) = 1
        meas tran at when v(xline.t$tap)=$&vh fall=1 td=$&prev
      else
        meas tran at when v(xline.t$tap)=$&vh rise=1 td=$&prev
      end
      if (prev <= 0) | (at <= prev) | (at - prev >= 5n)
        let trace_ok = 0
      end
    end
    let traced[edge] = (at - start)*1e9
    let edge = edge + 1
  end
  let delay_long = traced[0]
  let consistent = 0
  if trace_ok & (abs(traced[1] - traced[0]) < 1)
    let consistent = 1
  end
  if level = 0
    if consistent
      echo "delay_floor_ns = $&delay_long"
      if fhi >= 0.5
        echo "line_delay_long_ns = $&delay_long"
      end
    else
      echo "no edge followed through every tap within 100 ns at the floor"
    end
  else
    if consistent & (top8 > v90) & (bot8 < v10)
      echo "line_delay_long_ns = $&delay_long"
    else
      echo "no edge followed through every tap within 100 ns at vctrl = 0.5 V"
    end
  end
  let level = level + 1
end
.endc
.end
