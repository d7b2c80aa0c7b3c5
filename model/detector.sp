lipclk model extraction: detector reset pulse and pump charge at equal edges
* The stimulus file sets vctrl (vlock), where the line's delay is one reference period.

.include @HEADER@
.include @NETLIST@
.include @STIMULUS@

* the line's tap buffer, shared with the block benches
.include @ROOT@/benches/loads.sp

* lockwin's input gate beside the pfd on d0b and d8b
.subckt gate_in a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1
.ends

vdda vdda 0 {vdd}
vbuf vddbuf 0 {vdd}
vddd vddd 0 {vddd}

* equal edges from 50 ohm sources with 100 ps edges, crossing VDD/2 at 2 ns + k 10 ns
vref refs 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
rref refs refr 50
vfb fbs 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
rfb fbs fbr 50
* a first buffer gives the tap's own edge, as in the cp bench
xbr refr d0i vddbuf 0 tap_buffer
xbr2 d0i d0b vddbuf 0 tap_buffer
xbf fbr d8i vddbuf 0 tap_buffer
xbf2 d8i d8b vddbuf 0 tap_buffer
xwr d0b vddbuf 0 gate_in
xwf d8b vddbuf 0 gate_in
cw_d0 d0b 0 8f
cw_d8 d8b 0 8f

* pfd_en and pump_en from the controller through kit buffers
ven ens 0 pwl(0 0 1n 0 1.1n {vddd})
xen ens 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

xpfd d0b d8b en up upb dn dnb vdda 0 pfd
xcp up upb dn dnb en vctrl vdda 0 cp
xlf vctrl 0 vdda 0 lf
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f

* vctrl held through 10 ohm; i(vhold) is positive for current into vctrl
vhold hold 0 {vlock}
rhold hold vctrl 10

.control
set num_threads=1
save v(up) v(dn) i(vhold)
* charge per cycle is a small difference of two pulses, so the step is held to 20 ps here
tran 5p 52n 0 20p
set wr_singlescale
set wr_vecnames
wrdata detector.dat v(up) v(dn) i(vhold)
.endc
.end
