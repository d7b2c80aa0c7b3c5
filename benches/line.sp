line testbench: t0 to t8 delay of vcdl at the vctrl that a bounded search finds

* supplies, the line apart from its loads
vline vdda 0 {vdd}
vload vddl 0 {vdd}

* one falling line_in edge through 50 ohm, 100 ps edges, so t0 and t8 rise
vin insrc 0 pulse({vdd} 0 1n 100p 100p 1u 2u)
rin insrc line_in 50
ven ensrc 0 {vdd}
ren ensrc en 100

* vctrl from a source through the loop filter's impedance level
vctl vset 0 0.9
rctl vset vctrl 1k
cfilt vctrl 0 2p

xline line_in vctrl en t0b t1b t2b t3b t4b t5b t6b t7b t8b d0b d5b d6b d8b vdda 0 vcdl

* next stages as in benches/vcdl.sp: combiner on t0b..t8b, pfd and lockwin on d0b and d8b, lockwin on d5b and d6b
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
save v(xline.t0) v(xline.t8) v(vdda)

* search state lives in the const plot, which outlives each transient
setplot const
let vdd_v = 0
let vh = 0
let tline = 10n
let window = 24n
let vhi = 0
let ghi = 0
let vlo = 0
let glo = 0
let side = 0
let k = 0
let vtry = 0
let dtry = 0
let gtry = 0
let dlock = 0
let vlock = 0

op
let vdd_v = v(vdda)
let vh = vdd_v / 2

* ends of the pump's window, one edge each
let vhi = vdd_v - 0.65
alter vctl dc = $&vhi
tran 10p 25n
meas tran top8 max v(xline.t8)
if top8 > vh
  meas tran dline trig v(xline.t0) val=$&vh rise=1 targ v(xline.t8) val=$&vh rise=1
  let dtry = dline
else
  let dtry = window
end
let ghi = 1/dtry - 1/tline
let dlock = dtry
let vlock = vhi

let vlo = 0.5
alter vctl dc = $&vlo
tran 10p 25n
meas tran top8 max v(xline.t8)
if top8 > vh
  meas tran dline trig v(xline.t0) val=$&vh rise=1 targ v(xline.t8) val=$&vh rise=1
  let dtry = dline
else
  let dtry = window
end
let glo = 1/dtry - 1/tline
if abs(dtry - tline) < abs(dlock - tline)
  let dlock = dtry
  let vlock = vlo
end

* Regula falsi (Illinois) on 1/delay - 1/T, at most 10 edges. It runs only
* when the window brackets the period; otherwise the nearer end is printed.
if ghi * glo < 0
  while k < 10
    let vtry = vlo - glo*(vhi - vlo)/(ghi - glo)
    alter vctl dc = $&vtry
    tran 10p 25n
    meas tran top8 max v(xline.t8)
    if top8 > vh
      meas tran dline trig v(xline.t0) val=$&vh rise=1 targ v(xline.t8) val=$&vh rise=1
      let dtry = dline
    else
      let dtry = window
    end
    let gtry = 1/dtry - 1/tline
    let dlock = dtry
    let vlock = vtry
    if abs(dtry - tline) < 2p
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
end

let lock_delay_ns = dlock*1e9
let lock_vctrl_v = vlock
echo "lock_delay_ns = $&lock_delay_ns"
echo "lock_vctrl_v = $&lock_vctrl_v"
.endc
.end
