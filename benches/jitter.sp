dcell period jitter, an estimate from .noise of the charging current (ngspice has no periodic noise analysis)
* Method. A stage's edge comes when the current of its starving device has carried the charge
* C VDD/2 onto its output, so a current noise i_n(t) over that transition moves the edge by the
* charge it adds, divided by the current: sigma_t = sigma_q / I. The charge is i_n integrated over
* the transition time td, so sigma_q^2 = integral of S_i(f) td^2 sinc^2(pi f td) df, with S_i the
* one-sided current noise density (S_i td / 2 for white noise). Each stage is held in .noise with
* its output at VDD/2 by a stiff source, once with the input high (pull-down) and once with it
* low (pull-up, its bias branch conducting), and S_i is the noise of the current in that source.
* td is the measured stage delay at lock (N or P), and I the held current.
* Assumptions. The current and its noise density stay at their mid-swing values for the whole
* transition; the noise integrates from 100 kHz, a 10 us observation, to 100 GHz; vctrl, the
* reference and the previous stage are quiet (each stage counts its own transition only). An
* output period spans one pull-down and one pull-up of two different stages, so the two add in
* power. So sigma scales as sqrt(S_i td) / I between corners.

* supplies
vline vdda 0 {vdd}
vin vddi 0 {vdd}
vload vddl 0 {vdd}
vdut vddt 0 {vdd}

* line at lock, as in the vcdl testbench, for the lock point and the stage delays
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

* stage under test, output held at VDD/2; hsense reads the held current as a voltage (1 ohm)
vdin dutin 0 dc 0 ac 1
vdctl dutvc 0 0.9
vden duten 0 {vdd}
xdut dutin dutout dutvc duten vddt 0 dcell
vhold dutout 0 0.9
hsense sense 0 vhold 1

.control
set num_threads=1
save v(xline.t0) v(xline.t3) v(xline.t4) v(xline.t8) v(vdda) i(vhold)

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
let td_fall = 0
let td_rise = 0
let current_fall = 0
let current_rise = 0
let fall_var = 0
let rise_var = 0
let sigma_fall = 0
let sigma_rise = 0
let density_fall = 0
let density_rise = 0
let freq = 0
let npoints = 0
let x = 0
let fall_density = 0
let rise_density = 0
let fall_integrand = 0
let rise_integrand = 0
let width = 0
let j = 0

op
let vdd_v = v(vdda)
let vh = vdd_v/2
let vhi = vdd_v

* vctrl for a 10 ns line, regula falsi on one reference edge; the noise needs only the
* stage delays near lock, so the search takes a coarse step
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

* stage delays at lock, third edges of a running line
alter @vref[pulse] = [ 0 $&vdd_v 5n 100p 100p 4.9n 10n ]
tran 10p 40n
meas tran td_fall trig v(xline.t3) val=$&vh rise=3 targ v(xline.t4) val=$&vh fall=3
meas tran td_rise trig v(xline.t3) val=$&vh fall=3 targ v(xline.t4) val=$&vh rise=3

* held stage at the lock point, pull-down (input high) then pull-up (input low)
alter vdctl dc = $&vtry
alter vhold dc = $&vh
alter vdin dc = $&vdd_v
op
let current_fall = abs(i(vhold))
* the noise analysis saves nothing while the node list above is in force
delete all
noise v(sense) vdin dec 20 100k 100g
setplot previous
let fall_density = onoise_spectrum^2
let freq = real(frequency)
setplot const
alter vdin dc = 0
op
let current_rise = abs(i(vhold))
noise v(sense) vdin dec 20 100k 100g
setplot previous
let rise_density = onoise_spectrum^2
setplot const

* charge variance over each transition, trapezoids on the weighted density
let npoints = length(freq)
let x = pi*freq*td_fall
let fall_integrand = fall_density*(sin(x)/x)^2*td_fall^2
let x = pi*freq*td_rise
let rise_integrand = rise_density*(sin(x)/x)^2*td_rise^2
let j = 1
while j < npoints
  let width = freq[j] - freq[j-1]
  let fall_var = fall_var + (fall_integrand[j] + fall_integrand[j-1])/2*width
  let rise_var = rise_var + (rise_integrand[j] + rise_integrand[j-1])/2*width
  let j = j + 1
end
let sigma_fall = sqrt(fall_var)/current_fall
let sigma_rise = sqrt(rise_var)/current_rise
* white-equivalent densities, the flat S_i that gives the same charge variance
let density_fall = 2*fall_var/td_fall
let density_rise = 2*rise_var/td_rise

let period_jitter_ps = sqrt(sigma_fall^2 + sigma_rise^2)*1e12
let pull_down_jitter_ps = sigma_fall*1e12
let pull_up_jitter_ps = sigma_rise*1e12
let pull_down_ns = td_fall*1e9
let pull_up_ns = td_rise*1e9
let pull_down_current_ua = current_fall*1e6
let pull_up_current_ua = current_rise*1e6
let pull_down_noise_pa = sqrt(density_fall)*1e12
let pull_up_noise_pa = sqrt(density_rise)*1e12
let vctrl_v = vtry
echo "vctrl_v = $&vctrl_v"
echo "pull_down_ns = $&pull_down_ns"
echo "pull_up_ns = $&pull_up_ns"
echo "pull_down_current_ua = $&pull_down_current_ua"
echo "pull_up_current_ua = $&pull_up_current_ua"
echo "pull_down_noise_pa = $&pull_down_noise_pa"
echo "pull_up_noise_pa = $&pull_up_noise_pa"
echo "pull_down_jitter_ps = $&pull_down_jitter_ps"
echo "pull_up_jitter_ps = $&pull_up_jitter_ps"
echo "period_jitter_ps = $&period_jitter_ps"
.endc
.end
