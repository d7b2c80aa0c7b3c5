* cp: pump at the line's lock point, equal-edge offset, up floor, sleep current, enable step, preset time

* the line's tap buffers drive the detector inputs
.include $ROOT/benches/loads.sp

* the line's 20 starving gates on vctrl, pre-stage, eight stages and dummy, two each
.subckt lineload vctrl vssa
xg1 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg2 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg3 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg4 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg5 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg6 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg7 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg8 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg9 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg10 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg11 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg12 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg13 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg14 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg15 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg16 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg17 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg18 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg19 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
xg20 vssa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2
.ends

* supplies: pfd, pump and filter each on their own, so their sleep currents can be read apart
vdda vdda 0 {vdd}
vcp vddcp 0 {vdd}
vlf vddlf 0 {vdd}
vbuf vddbuf 0 {vdd}
vddd vddd 0 {vddd}


* 50 ohm sources with 100 ps edges, altered per run
vref refs 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref refs refr 50
vfb fbs 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rfb fbs fbr 50
xbr refr refi vddbuf 0 tap_buffer
xbr2 refi ref vddbuf 0 tap_buffer
xbf fbr fbi vddbuf 0 tap_buffer
xbf2 fbi fb vddbuf 0 tap_buffer

* controller outputs through kit buffers
ven ens 0 pwl(0 0 1n 0 1.1n {vddd})
xen ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
vpre pres 0 0
xpre pres 0 0 vddd vddd preset sky130_fd_sc_hd__buf_2

xpfd ref fb en up upb dn dnb vdda 0 pfd
xdut up upb dn dnb en vctrl vddcp 0 cp
xlf vctrl preset vddlf 0 lf
xload vctrl 0 lineload

* vctrl is held through 10 ohm while the bench switch is closed; the net current is read in vhold
vhold hold 0 0.8
rhold hold hsw 10
vsw swc 0 1
sw1 hsw vctrl swc 0 benchsw
.model benchsw sw(vt=0.5 vh=0.1 ron=1 roff=1e16)

* the line on its own vctrl, for the lock point search
vline vline 0 0.8
* one falling edge, so d0b rises once and d8b rises one line delay later from a low start
vlin lins 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rlin lins lin 50
xline lin vline vddbuf t0b t1b t2b t3b t4b t5b t6b t7b t8b d0b d5b d6b d8b vddbuf 0 vcdl

.save v(vdda) v(vctrl) v(preset) v(d0b) v(d8b) v(up) i(vhold) i(vcp) i(vlf) i(vdda)
.tran 5p 100n

.control
set num_threads=1
op
let vs = v(vdda)
set vsup = "$&vs"
let half = vs / 2
set vhalf = "$&half"

* lock point: vctrl where the line delay t0 to t8 is one reference period, eight bisection steps;
* a pass or fail needs no fine step
set vbot = 0.6
set vtop = $vsup
repeat 8
  let vtry = ($vbot + $vtop) / 2
  set vtrys = "$&vtry"
  alter vline dc = $vtrys
  tran 50p 30n
  meas tran t0 when v(d0b)=$vhalf rise=1

  * d8b is still low one period after t0 when the line is too slow; a crossing search would
  * find nothing for a very slow line
  let tcheck = t0 + 10e-9
  meas tran v8 find v(d8b) at=$&tcheck
  if v8 < $vhalf
    set vbot = $vtrys
  else
    set vtop = $vtrys
  end
end
let lockv = ($vbot + $vtop) / 2
set vlock = "$&lockv"

* line gain at the lock point
let vkd = $vlock - 0.01
set vkds = "$&vkd"
alter vline dc = $vkds
tran 20p 30n
meas tran t0 when v(d0b)=$vhalf rise=1
meas tran t8 when v(d8b)=$vhalf rise=1 from=$&t0
let dlow = t8 - t0
set dlows = "$&dlow"
let vkd = $vlock + 0.01
set vkds = "$&vkd"
alter vline dc = $vkds
tran 20p 30n
meas tran t0 when v(d0b)=$vhalf rise=1
meas tran t8 when v(d8b)=$vhalf rise=1 from=$&t0
let kd = ($dlows - (t8 - t0)) / 0.02 * 1e9
set kds = "$&kd"

* the line is kept still from here on
alter @vlin[pwl] = [ 0 0 1 0 ]

* at lock and 10 mV either side: up and dn DC currents, then net charge per cycle at equal edges
let pt = $vlock - 0.01
set p0 = "$&pt"
set p1 = $vlock
let pt = $vlock + 0.01
set p2 = "$&pt"
set iups = ( )
set idns = ( )
set offsets = ( )
foreach pts $p0 $p1 $p2
  alter vhold dc = $pts

  * up alone: fb never rises
  alter @vfb[pulse] = [ 0 0 2n 100p 100p 4.9n 1 ]
  alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
  tran 50p 40n
  meas tran iu avg i(vhold) from=30n to=40n

  * dn alone: one arming ref edge, then fb sets dn and nothing resets it
  alter @vfb[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
  alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 1 ]
  set ius = "$&iu"
  tran 50p 40n
  meas tran id avg i(vhold) from=30n to=40n
  set ids = "$&id"

  alter @vref[pulse] = [ 0 $vsup 2n 100p 100p 4.9n 10n ]
  tran 5p 62n
  meas tran qn integ i(vhold) from=41n to=61n
  let off = qn / 2 / (($ius - $ids) / 2) * 1e12
  set iups = ( $iups $ius )
  set idns = ( $idns $ids )
  set offsets = ( $offsets "$&off" )
end

* up floor: UP held set with vctrl at 0.3 V, where the tracking current has died; the delay runs
* from UP to half the settled floor, after the first 2 ns, which hold the switch's own charge step.
* The reference starts late so that the floor's bias has settled since en rose.
* A failed meas keeps the value it had, so a missing UP or floor leaves the delay at 1e9 ns.
alter vhold dc = 0.3
alter @vfb[pulse] = [ 0 0 2n 100p 100p 4.9n 1 ]
alter @vref[pulse] = [ 0 $vsup 50n 100p 100p 4.9n 10n ]
tran 50p 200n
let tup = -1
let tfl = -1
meas tran tup when v(up)=$vhalf rise=1
meas tran ifl avg i(vhold) from=180n to=200n
let ihalf = ifl / 2
let tskip = tup + 2e-9
meas tran tfl when i(vhold)=$&ihalf rise=1 from=$&tskip
let floorua = ifl * 1e6
let floorns = 1e9
if tup > 0
  if tfl > tskip
    let floorns = (tfl - tup) * 1e9
  end
end
set floorua = "$&floorua"
set floorns = "$&floorns"

* bias power: en high, no detector edges, at lock
* a flat pulse source still sets a breakpoint at every corner of every period, so it gets one period
alter @vfb[pulse] = [ 0 0 2n 100p 100p 4.9n 1 ]
alter @vref[pulse] = [ 0 0 2n 100p 100p 4.9n 1 ]
alter vhold dc = $vlock
tran 50p 40n
meas tran isup avg i(vcp) from=30n to=40n
let pw = -isup * $vsup * 1e6
set biaspw = "$&pw"

* enable step: en rises at 5 ns, vctrl floats on the filter from 60 ns, en falls at 100 ns and
* rises again at 350 ns; no detector edges, so the detector stays disarmed
alter @vsw[pwl] = [ 0 1 60n 1 60.1n 0 ]
alter @ven[pwl] = [ 0 0 5n 0 5.1n $vsup 100n $vsup 100.1n 0 350n 0 350.1n $vsup ]
tran 200p 600n
meas tran vbefore avg v(vctrl) from=90n to=100n
meas tran vasleep avg v(vctrl) from=300n to=350n
meas tran vawake avg v(vctrl) from=550n to=600n
meas tran icpsl avg i(vcp) from=250n to=350n
meas tran ilfsl avg i(vlf) from=250n to=350n
meas tran ipfdsl avg i(vdda) from=250n to=350n
let stepmv = (vasleep - vbefore) * 1e3
let returnmv = (vawake - vbefore) * 1e3
set steps = "$&stepmv"
set returns = "$&returnmv"
let slua = -(icpsl + ilfsl) * 1e6
let sluapfd = -ipfdsl * 1e6
set cpsleep = "$&slua"
set pfdsleep = "$&sluapfd"

* preset from an empty filter with the line load; the bench switch lets go as preset rises
alter vhold dc = 0
alter @vsw[pwl] = [ 0 1 5n 1 5.1n 0 ]
alter @vpre[pwl] = [ 0 0 5n 0 5.1n $vsup ]
tran 10p 60n
let vtop = $vsup - 0.05
let vpm = $vsup / 2
meas tran tp0 when v(preset)=$&vpm rise=1
meas tran tp1 when v(vctrl)=$&vtop rise=1
let preset_ns = (tp1 - tp0) * 1e9

* figures; mismatch and offset keep the sign of the worst magnitude
let points = vector(3)
let iup = vector(3)
let idn = vector(3)
let offs = vector(3)
let points[0] = $p0
let points[1] = $p1
let points[2] = $p2
let k = 0
repeat 3
  let word = k + 1
  let iup[k] = $iups[$&word]
  let idn[k] = -$idns[$&word]
  let offs[k] = $offsets[$&word]
  let k = k + 1
end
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
let offset_lock_ps = offs[1]
let vctrl_lock_v = points[1]
let icp_lock_ua = icp_ua[1]
let kd_ns_per_v = $kds
let bias_power_uw = $biaspw
let vctrl_step_mv = $steps
let vctrl_return_mv = $returns
let sleep_ua = $cpsleep
let pfd_sleep_ua = $pfdsleep
let up_floor_ua = $floorua
let up_floor_delay_ns = $floorns
let k = 0
repeat 3
  let lv = points[k]
  let lc = icp_ua[k]
  let lm = mm[k]
  let lq = offs[k]
  echo "point $&k: vctrl $&lv V, pump $&lc uA, mismatch $&lm %, offset $&lq ps"
  let k = k + 1
end
echo "vctrl_lock_v = $&vctrl_lock_v"
echo "kd_ns_per_v = $&kd_ns_per_v"
echo "icp_lock_ua = $&icp_lock_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "offset_ps = $&offset_ps"
echo "offset_lock_ps = $&offset_lock_ps"
echo "bias_power_uw = $&bias_power_uw"
echo "vctrl_step_mv = $&vctrl_step_mv"
echo "vctrl_return_mv = $&vctrl_return_mv"
echo "sleep_ua = $&sleep_ua"
echo "pfd_sleep_ua = $&pfd_sleep_ua"
echo "preset_ns = $&preset_ns"
echo "up_floor_ua = $&up_floor_ua"
echo "up_floor_delay_ns = $&up_floor_delay_ns"
.endc
.end
