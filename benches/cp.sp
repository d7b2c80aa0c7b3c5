* cp: pump currents, offset at equal edges, sleep leakage and preset time

* tap buffer copy, as the line drives the detector
.subckt tapbuf a y vdda vssa
xp1 m a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn1 m a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 y m vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 y m vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

vdda vdda 0 {vdd}

* leakage is read in pA, so the junction conductance floor is lowered
.options gmin=1e-15
vddd vddd 0 {vddd}

* 50 ohm sources with 100 ps edges, altered per run
vref refs 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref refs refr 50
vfb fbs 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rfb fbs fbr 50
xbr refr refi vdda 0 tapbuf
xbr2 refi ref vdda 0 tapbuf
xbf fbr fbi vdda 0 tapbuf
xbf2 fbi fb vdda 0 tapbuf

* controller outputs through kit buffers
ven ens 0 pwl(0 0 1n 0 1.1n {vddd})
xen ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
vpre pres 0 0
xpre pres 0 0 vddd vddd preset sky130_fd_sc_hd__buf_2

xpfd ref fb en up upb dn dnb vdda 0 pfd
* own supply, so the pump's bias power can be read alone
vcp vddcp 0 {vdd}
xdut up upb dn dnb en vctrl vddcp 0 cp
xlf vctrl preset vdda 0 lf

* vctrl is held through a resistor; the pump's net current is read in vhold
vhold hold 0 0.8
rhold hold vctrl 1k

.save v(vdda) v(vctrl) v(up) v(dn) v(preset) i(vhold) i(vcp)
.tran 5p 100n

.control
set num_threads=1
op
let vs = v(vdda)
let lo = 0.5
let hi = vs - 0.65
let mid = (lo + hi) / 2
set vsup = "$&vs"
set vlo = "$&lo"
set vmid = "$&mid"
set vhi = "$&hi"
alter rhold r = 10

* dn current alone: one arming ref edge, then fb sets dn and nothing resets it
alter @vfb[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 1 ]
alter vhold dc = $vsup
tran 50p 40n
meas tran idtop avg i(vhold) from=30n to=40n
let itop = -idtop
set itops = "$&itop"

* vctrl where the dn current is 10 uA, nine bisection steps between 0.5 V and VDD
if $itops < 10e-6
  echo "note: dn current stays below 10 uA up to VDD, so the 10 uA point is taken at VDD"
  set p0 = $vsup
else
  set vbot = 0.5
  set vtop = $vsup
  repeat 9
    let vtry = ($vbot + $vtop) / 2
    set vtrys = "$&vtry"
    alter vhold dc = $vtrys
    tran 50p 40n
    meas tran idtry avg i(vhold) from=30n to=40n
    let itry = -idtry
    if itry < 10e-6
      set vbot = $vtrys
    else
      set vtop = $vtrys
    end
  end
  let vfound = ($vbot + $vtop) / 2
  set p0 = "$&vfound"
end

* vctrl where the dn current is 20 uA, nine bisection steps between 0.5 V and VDD
if $itops < 20e-6
  echo "note: dn current stays below 20 uA up to VDD, so the 20 uA point is taken at VDD"
  set p1 = $vsup
else
  set vbot = 0.5
  set vtop = $vsup
  repeat 9
    let vtry = ($vbot + $vtop) / 2
    set vtrys = "$&vtry"
    alter vhold dc = $vtrys
    tran 50p 40n
    meas tran idtry avg i(vhold) from=30n to=40n
    let itry = -idtry
    if itry < 20e-6
      set vbot = $vtrys
    else
      set vtop = $vtrys
    end
  end
  let vfound = ($vbot + $vtop) / 2
  set p1 = "$&vfound"
end

* vctrl where the dn current is 30 uA, nine bisection steps between 0.5 V and VDD
if $itops < 30e-6
  echo "note: dn current stays below 30 uA up to VDD, so the 30 uA point is taken at VDD"
  set p2 = $vsup
else
  set vbot = 0.5
  set vtop = $vsup
  repeat 9
    let vtry = ($vbot + $vtop) / 2
    set vtrys = "$&vtry"
    alter vhold dc = $vtrys
    tran 50p 40n
    meas tran idtry avg i(vhold) from=30n to=40n
    let itry = -idtry
    if itry < 30e-6
      set vbot = $vtrys
    else
      set vtop = $vtrys
    end
  end
  let vfound = ($vbot + $vtop) / 2
  set p2 = "$&vfound"
end

* DC currents at the three lock points: up alone (fb never rises), then dn alone
alter vhold dc = $p0
alter @vfb[pulse] = [ 0 0 2n 100p 100p 4.9n 10n ]
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
tran 50p 40n
meas tran iu avg i(vhold) from=30n to=40n
set iup0 = "$&iu"
alter @vfb[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 1 ]
tran 50p 40n
meas tran id avg i(vhold) from=30n to=40n
let idp = -id
set idn0 = "$&idp"

alter vhold dc = $p1
alter @vfb[pulse] = [ 0 0 2n 100p 100p 4.9n 10n ]
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
tran 50p 40n
meas tran iu avg i(vhold) from=30n to=40n
set iup1 = "$&iu"
alter @vfb[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 1 ]
tran 50p 40n
meas tran id avg i(vhold) from=30n to=40n
let idp = -id
set idn1 = "$&idp"

alter vhold dc = $p2
alter @vfb[pulse] = [ 0 0 2n 100p 100p 4.9n 10n ]
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
tran 50p 40n
meas tran iu avg i(vhold) from=30n to=40n
set iup2 = "$&iu"
alter @vfb[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 1 ]
tran 50p 40n
meas tran id avg i(vhold) from=30n to=40n
let idp = -id
set idn2 = "$&idp"

* DC currents at mid-window, VDD - 0.65 V and VDD
alter @vfb[pulse] = [ 0 0 2n 100p 100p 4.9n 10n ]
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
alter vhold dc = $vmid
tran 50p 40n
meas tran iu avg i(vhold) from=30n to=40n
set iumid = "$&iu"
alter vhold dc = $vhi
tran 50p 40n
meas tran iu avg i(vhold) from=30n to=40n
set iuhi = "$&iu"
alter @vfb[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 1 ]
alter vhold dc = $vmid
tran 50p 40n
meas tran id avg i(vhold) from=30n to=40n
let idp = -id
set idmid = "$&idp"
alter vhold dc = $vhi
tran 50p 40n
meas tran id avg i(vhold) from=30n to=40n
let idp = -id
set idhi = "$&idp"
alter vhold dc = $vsup
tran 50p 40n
meas tran id avg i(vhold) from=30n to=40n
let idp = -id
set idvdd = "$&idp"

* bias power: en high, no detector edges, vctrl at the 20 uA point
alter @vfb[pulse] = [ 0 0 2n 100p 100p 4.9n 10n ]
alter @vref[pulse] = [ 0 0 2n 100p 100p 4.9n 10n ]
alter vhold dc = $p1
tran 50p 40n
meas tran isup avg i(vcp) from=30n to=40n
let pw = -isup * $vsup * 1e6
set biaspw = "$&pw"

* equal edges: net charge per cycle over the mean pump current
alter rhold r = 1k
alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
alter @vfb[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
alter vhold dc = $p0
tran 5p 100n
meas tran qn integ i(vhold) from=41n to=91n
let off = qn / 5 / (($iup0 + $idn0) / 2) * 1e12
set off0 = "$&off"

alter vhold dc = $p1
tran 5p 100n
meas tran qn integ i(vhold) from=41n to=91n
let off = qn / 5 / (($iup1 + $idn1) / 2) * 1e12
set off1 = "$&off"

alter vhold dc = $p2
tran 5p 100n
meas tran qn integ i(vhold) from=41n to=91n
let off = qn / 5 / (($iup2 + $idn2) / 2) * 1e12
set off2 = "$&off"

* sleep: detector, pump and preset off
alter @ven[pwl] = [ 0 0 1 0 ]
alter vhold dc = $vlo
tran 100p 200n
meas tran il avg i(vhold) from=150n to=200n
let lk = il * 1e12
set leak0 = "$&lk"

alter vhold dc = $vmid
tran 100p 200n
meas tran il avg i(vhold) from=150n to=200n
let lk = il * 1e12
set leak1 = "$&lk"

alter vhold dc = $vhi
tran 100p 200n
meas tran il avg i(vhold) from=150n to=200n
let lk = il * 1e12
set leak2 = "$&lk"

* preset from an empty filter, held near 0 V through 10 Mohm until then
alter rhold r = 10meg
alter vhold dc = 0
alter @vpre[pwl] = [ 0 0 5n 0 5.1n $vsup ]
tran 10p 60n
let vtop = $vsup - 0.05
let vpm = $vsup / 2
meas tran tp0 when v(preset)=$&vpm rise=1
meas tran tp1 when v(vctrl)=$&vtop rise=1
let preset_ns = (tp1 - tp0) * 1e9

* figures; mismatch and offset keep the sign of the worst magnitude
let lockv = vector(3)
let iup = vector(3)
let idn = vector(3)
let offs = vector(3)
let leak = vector(3)
let lockv[0] = $p0
let iup[0] = $iup0
let idn[0] = $idn0
let offs[0] = $off0
let leak[0] = $leak0
let lockv[1] = $p1
let iup[1] = $iup1
let idn[1] = $idn1
let offs[1] = $off1
let leak[1] = $leak1
let lockv[2] = $p2
let iup[2] = $iup2
let idn[2] = $idn2
let offs[2] = $off2
let leak[2] = $leak2
let icp_ua = (iup + idn) / 2 * 1e6
let mm = 200 * (iup - idn) / (iup + idn)
let worst = 0
if abs(mm[1]) > abs(mm[0])
  let worst = 1
end
if abs(mm[2]) > abs(mm[worst])
  let worst = 2
end
let mismatch_pct = mm[worst]
let worst = 0
if abs(offs[1]) > abs(offs[0])
  let worst = 1
end
if abs(offs[2]) > abs(offs[worst])
  let worst = 2
end
let offset_ps = offs[worst]
let vctrl_10u_v = lockv[0]
let vctrl_30u_v = lockv[2]
let icp_mid_ua = ($iumid + $idmid) / 2 * 1e6
let icp_hi_ua = ($iuhi + $idhi) / 2 * 1e6
let icp_vdd_ua = $idvdd * 1e6
let bias_power_uw = $biaspw
let leak_pa = leak[1]
let leak_min_pa = vecmin(leak)
let leak_max_pa = vecmax(leak)
let k = 0
repeat 3
  let lv = lockv[k]
  let lc = icp_ua[k]
  let lm = mm[k]
  let lq = offs[k]
  echo "lock point $&k: vctrl $&lv V, pump $&lc uA, mismatch $&lm %, offset $&lq ps"
  let k = k + 1
end
echo "sleep leakage in pA at 0.5 V, mid-window and VDD - 0.65 V: $leak0 $leak1 $leak2"
echo "vctrl_10u_v = $&vctrl_10u_v"
echo "vctrl_30u_v = $&vctrl_30u_v"
echo "icp_mid_ua = $&icp_mid_ua"
echo "icp_hi_ua = $&icp_hi_ua"
echo "icp_vdd_ua = $&icp_vdd_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "offset_ps = $&offset_ps"
echo "bias_power_uw = $&bias_power_uw"
echo "leak_pa = $&leak_pa"
echo "leak_min_pa = $&leak_min_pa"
echo "leak_max_pa = $&leak_max_pa"
echo "preset_ns = $&preset_ns"
.endc
.end
