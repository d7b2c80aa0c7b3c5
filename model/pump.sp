lipclk model extraction: pump and preset currents, sleep leakage onto vctrl
* The stimulus file sets the supplies for the control block (vdd_grid, vddd_grid), the held
* up run (floor_v, floor_stop) and the leakage grid (leak_lo, leak_hi, leak_points).

.include @HEADER@
.include @NETLIST@
.include @STIMULUS@

* supplies
vdda vdda 0 {vdd}

* vctrl held by the bench; i(vhold) is positive for current into vctrl
vhold hold 0 0.9
rhold hold vctrl 1m

* pump switches from a still detector, altered per case: both open
vup up 0 dc 0 pwl(0 0 1 0)
vupb upb 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vdn dn 0 0
vdnb dnb 0 {vdd}

* controller outputs through kit buffers
ven ens 0 {vddd}
xen ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
vpre pres 0 0
xpre pres 0 0 vddd vddd preset sky130_fd_sc_hd__buf_2
vddd vddd 0 {vddd}

xcp up upb dn dnb en vctrl vdda 0 cp
xlf vctrl preset vdda 0 lf

* The line's 20 starving and branch gates on vctrl, with their drains at 0 V as in sleep.
* The kit's models carry no gate current, so these copies leak exactly as the line does and
* spare the operating point the stopped line, which fell back to a transient one at slow.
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
xload vctrl 0 lineload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let step = vdd_grid / 36

* up switch closed
alter vup dc = $&vdd_grid
alter vupb dc = 0
dc vhold 0 $&vdd_grid $&step
wrdata pump_up.dat v(vctrl) i(vhold)

* dn switch closed
alter vup dc = 0
alter vupb dc = $&vdd_grid
alter vdn dc = $&vdd_grid
alter vdnb dc = 0
dc vhold 0 $&vdd_grid $&step
wrdata pump_dn.dat v(vctrl) i(vhold)

* Up set at 5 ns and held, vctrl at floor_v. A floor through the up switch opens only after
* up has stayed set for a while, which the DC sweeps cannot tell apart.
alter vdn dc = 0
alter vdnb dc = $&vdd_grid
alter rhold 10
setplot const
alter vhold dc = $&floor_v
alter @vup[pwl] = [ 0 0 5n 0 5.1n $&vdd_grid ]
alter @vupb[pwl] = [ 0 $&vdd_grid 5n $&vdd_grid 5.1n 0 ]
tran 0.5n $&floor_stop 0 0.5n
wrdata up_floor.dat v(vctrl) i(vhold)
alter rhold 1m
setplot const
alter @vup[pwl] = [ 0 0 1 0 ]
alter @vupb[pwl] = [ 0 $&vdd_grid 1 $&vdd_grid ]

* preset asserted, pump disabled
alter ven dc = 0
alter vpre dc = $&vddd_grid
dc vhold 0 $&vdd_grid $&step
wrdata preset.dat v(vctrl) i(vhold)

* Sleep leakage: every point starts from its own operating point and is read 150 to 200 ns
* later. gmin and abstol are lowered here only, because the default gmin puts about 1 pA on
* every junction. Under ngbehavior=hsa (the sign-off's init file) the fixed gmin steps, and
* source stepping alone, each failed at one slow point, and a transient operating point leaves
* the off nodes relaxing for microseconds, so dynamic gmin stepping runs first and source
* stepping gets 500 steps.
alter vpre dc = 0
* 10 ohm in series keeps the held current from ringing from one time step to the next
alter rhold 10
option gmin=1e-15 abstol=1e-15 itl1=5000 srcsteps=500
setplot const
let k = 0
let vk = 0
while k < leak_points
  let vk = leak_lo + k * (leak_hi - leak_lo) / (leak_points - 1)
  alter vhold dc = $&vk
  tran 10n 200n
  wrdata leak_$&k v(vctrl) i(vhold)
  let k = k + 1
end
.endc
.end
