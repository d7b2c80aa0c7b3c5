leak: net leakage onto the held vctrl in sleep, pump, filter and detector off
* The leak is a few femtoamperes at tt and less at slow, so it is read from operating points with
* gmin at 1e-19 S, four decades under the smallest current judged, and the junction tolerance at
* 1e-15 A. The transient fallback of a failed operating point is switched off: at -40 C the
* nodes between off devices have conductances far under gmin, and the fallback returns a state that
* is still charging (tens of nanoamperes), so a failed point must void the run, not give a figure.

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

* supplies
vdda vdda 0 {vdd}
vbuf vddbuf 0 {vdd}
vddd vddd 0 {vddd}

* detector inputs low through the tap buffers, controller outputs low through kit buffers
vref refs 0 0
rref refs refr 50
vfb fbs 0 0
rfb fbs fbr 50
xbr refr refi vddbuf 0 tap_buffer
xbr2 refi ref vddbuf 0 tap_buffer
xbf fbr fbi vddbuf 0 tap_buffer
xbf2 fbi fb vddbuf 0 tap_buffer
ven ens 0 0
xen ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
vpre pres 0 0
xpre pres 0 0 vddd vddd preset sky130_fd_sc_hd__buf_2

xpfd ref fb en up upb dn dnb vdda 0 pfd
xcp up upb dn dnb en vctrl vdda 0 cp
xlf vctrl preset vdda 0 lf
xload vctrl 0 lineload

* vctrl held; the current out of vhold is the net leak onto vctrl, positive upward
vhold vctrl 0 0.5

.control
set num_threads=1
option gmin=1e-19 abstol=1e-15
optran 1 1 1 0 0 0
op
let vs = v(vdda)
let lo = 0.5
let hi = vs - 0.65
let mid = (lo + hi)/2
set vlo = "$&lo"
set vmid = "$&mid"
set vhi = "$&hi"
set leaks = ( )
foreach point $vlo $vmid $vhi
  alter vhold dc = $point
  op
  let il = i(vhold)*1e12
  set leaks = ( $leaks "$&il" )
end
setplot const
let leak = vector(3)
let k = 0
repeat 3
  let word = k + 1
  let leak[k] = $leaks[$&word]
  let k = k + 1
end
let leak_min_pa = vecmin(leak)
let leak_max_pa = vecmax(leak)
echo "sleep leakage in pA at 0.5 V, mid-window and VDD - 0.65 V: $leaks"
echo "leak_min_pa = $&leak_min_pa"
echo "leak_max_pa = $&leak_max_pa"
.endc
.end
