lipclk model extraction: line delay against a stepped vctrl
* The stimulus file sets vctrl as a staircase (vctl) and the run length (tstop).

.include @HEADER@
.include @NETLIST@
.include @STIMULUS@

* supplies
vline vdda 0 {vdd}
vin vddi 0 {vdd}
vload vddl 0 {vdd}

* reference through 50 ohm, 100 ps edges, crossing VDD/2 at 5 ns + k 10 ns
vref refsrc 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rref refsrc ref 50
vrun runsrc 0 {vdd}
rrun runsrc run 100

xref ref run line_in vddi 0 refin
xline line_in vctrl run t0b t1b t2b t3b t4b t5b t6b t7b t8b d0b d5b d6b d8b vdda 0 vcdl

* input gates of the next blocks, as placed in lipclk_core
.subckt gate_in a vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1
.ends
.subckt comb_in a vdd vss
x1 a vdd vss gate_in wn=0.42 wp=0.84
x2 a vdd vss gate_in wn=0.84 wp=1.68
.ends
.subckt det_in a vdd vss
x1 a vdd vss gate_in
x2 a vdd vss gate_in
.ends

* combiner on t1b..t8b; pfd and lockwin on d0b and d8b, lockwin on d5b and d6b; t0b runs nowhere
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

* wire loads of lipclk_core
cw_line line_in 0 5f
cw_d0 d0b 0 8f
cw_d8 d8b 0 8f
cw_d5 d5b 0 6f
cw_d6 d6b 0 6f
cw_t1 t1b 0 10f
cw_t2 t2b 0 10f
cw_t3 t3b 0 10f
cw_t4 t4b 0 10f
cw_t5 t5b 0 10f
cw_t6 t6b 0 10f
cw_t7 t7b 0 10f
cw_t8 t8b 0 10f

.control
set num_threads=1
option klu
save v(refsrc) v(d0b) v(d8b) v(vctrl) v(xline.t8)
* no maximum step: reltol=1e-4 from the header sets the step at the edges
tran 10p $&tstop 0 1n
set wr_singlescale
set wr_vecnames
wrdata line.dat v(refsrc) v(d0b) v(d8b) v(vctrl) v(xline.t8)
.endc
.end
