* Bench loads shared by every deck: one copy of the line's tap buffer
* Sizes and junction areas as xschem writes them for the tap buffers in xschem/vcdl.sch;
* tests/test_bench_loads.py holds the two equal.

.subckt tap_buffer a y vdda vssa
xp1 m a vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 mult=1
xn1 m a vssa vssa sky130_fd_pr__nfet_01v8 L=0.25 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 mult=1
xp2 y m vdda vdda sky130_fd_pr__pfet_01v8 L=0.25 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1
xn2 y m vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1
.ends tap_buffer
