* pfd: reset pulse at equal edges, arming and disarming

* the line's tap buffers drive the detector inputs
.include $ROOT/benches/loads.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* 50 ohm sources with 100 ps edges; the fb delay is altered per run
vref refs 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref refs refr 50
vfb fbs 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rfb fbs fbr 50
xbr refr refi vdda 0 tap_buffer
xbr2 refi ref vdda 0 tap_buffer
xbf fbr fbi vdda 0 tap_buffer
xbf2 fbi fb vdda 0 tap_buffer

* detector enable from the controller through a kit buffer
ven ens 0 pwl(0 0 7n 0 7.1n {vddd} 38n {vddd} 38.1n 0)
xen ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

xdut ref fb en up upb dn dnb vdda 0 pfd

* load: the pump itself, held at mid-window
xcp up upb dn dnb vdda vctrl vdda 0 cp
xlf vctrl 0 vdda 0 lf
vhold hold 0 0.8
rhold hold vctrl 1k

.save v(ref) v(fb) v(en) v(up) v(dn) v(upb) v(dnb) v(vdda)
.tran 5p 50n

.control
set num_threads=1
run
meas tran vsup find v(vdda) at=1n
let half = vsup / 2
meas tran ten when v(en)=$&half rise=1
meas tran tenf when v(en)=$&half fall=1
meas tran tupf when v(up)=$&half rise=1 from=$&ten
meas tran tdnf when v(dn)=$&half rise=1 from=$&ten
meas tran tdnoff when v(dn)=$&half fall=1 from=$&tenf
let first_dn = 0
if tdnf < tupf
  let first_dn = 1
end
let arm_dn_ns = (tdnf - ten) * 1e9
let disarm_ps = (tdnoff - tenf) * 1e12
echo "first_pulse_dn = $&first_dn"
echo "first_dn_after_en_ns = $&arm_dn_ns"
echo "disarm_ps = $&disarm_ps"

* equal edges, en held high
alter @vfb[pulse] = [ 0 $&vsup 2n 100p 100p 4.9n 10n ]
alter @ven[pwl] = [ 0 0 3n 0 3.1n $&vsup ]
run
meas tran vsup2 find v(vdda) at=1n
let half = vsup2 / 2
meas tran tur when v(up)=$&half rise=1 from=30n
meas tran tdr when v(dn)=$&half rise=1 from=30n
meas tran tuf when v(up)=$&half fall=1 from=30n
meas tran tdf when v(dn)=$&half fall=1 from=30n
let late_rise = tur
if tdr > tur
  let late_rise = tdr
end
let early_fall = tuf
if tdf < tuf
  let early_fall = tdf
end
let pulse_ps = (early_fall - late_rise) * 1e12
let up_width_ps = (tuf - tur) * 1e12
let dn_width_ps = (tdf - tdr) * 1e12
echo "reset_pulse_ps = $&pulse_ps"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
.endc
.end
