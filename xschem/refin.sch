v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -2000 0 0 {name=p1 lab=ref}
C {lab_pin.sym} -1200 -2000 0 0 {name=l1 lab=ref}
C {ipin.sym} -1200 -1960 0 0 {name=p2 lab=run}
C {lab_pin.sym} -1200 -1960 0 0 {name=l2 lab=run}
C {opin.sym} -1200 -1920 0 0 {name=p3 lab=line_in}
C {lab_pin.sym} -1200 -1920 0 1 {name=l3 lab=line_in}
C {iopin.sym} -1200 -1880 0 0 {name=p4 lab=vdda}
C {lab_pin.sym} -1200 -1880 0 1 {name=l4 lab=vdda}
C {iopin.sym} -1200 -1840 0 0 {name=p5 lab=vssa}
C {lab_pin.sym} -1200 -1840 0 1 {name=l5 lab=vssa}
T {Gated input stage, refb = NOR(ref, runb)} -200 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=runb}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=rm}
C {lab_pin.sym} 20 -330 0 1 {name=l8 lab=vdda}
C {lab_pin.sym} 20 -300 0 1 {name=l9 lab=vdda}
T {Run PMOS on the supply side, so a reference toggling in sleep only moves rm, which has no path to the supply; L 0.25 because it blocks the supply in sleep} 70 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=refb}
C {lab_pin.sym} 20 -230 0 1 {name=l12 lab=rm}
C {lab_pin.sym} 20 -200 0 1 {name=l13 lab=vdda}
T {Small reference gate, a light load on the 50 ohm source} 70 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 20 -110 0 1 {name=l15 lab=refb}
C {lab_pin.sym} 20 -50 0 1 {name=l16 lab=vssa}
C {lab_pin.sym} 20 -80 0 1 {name=l17 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -80 0 0 {name=l18 lab=runb}
C {lab_pin.sym} 320 -110 0 1 {name=l19 lab=refb}
C {lab_pin.sym} 320 -50 0 1 {name=l20 lab=vssa}
C {lab_pin.sym} 320 -80 0 1 {name=l21 lab=vssa}
T {Holds refb low while run is low, whatever ref does, so a change of run with ref high makes no edge} 370 -100 0 0 0.2 0.2 {}
T {Run inverter} 600 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l22 lab=run}
C {lab_pin.sym} 720 -270 0 1 {name=l23 lab=runb}
C {lab_pin.sym} 720 -330 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} 720 -300 0 1 {name=l25 lab=vdda}
T {run changes slowly, minimum size} 770 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -180 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -180 0 0 {name=l26 lab=run}
C {lab_pin.sym} 720 -210 0 1 {name=l27 lab=runb}
C {lab_pin.sym} 720 -150 0 1 {name=l28 lab=vssa}
C {lab_pin.sym} 720 -180 0 1 {name=l29 lab=vssa}
T {Two inverters to line_in} -200 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l30 lab=refb}
C {lab_pin.sym} 20 110 0 1 {name=l31 lab=refd}
C {lab_pin.sym} 20 50 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 20 80 0 1 {name=l33 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=refb}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=refd}
C {lab_pin.sym} 20 230 0 1 {name=l36 lab=vssa}
C {lab_pin.sym} 20 200 0 1 {name=l37 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=M9 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 80 0 0 {name=l38 lab=refd}
C {lab_pin.sym} 320 110 0 1 {name=l39 lab=line_in}
C {lab_pin.sym} 320 50 0 1 {name=l40 lab=vdda}
C {lab_pin.sym} 320 80 0 1 {name=l41 lab=vdda}
T {Drives the pre-stage; L 0.25 because it blocks the supply in sleep} 370 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l42 lab=refd}
C {lab_pin.sym} 320 170 0 1 {name=l43 lab=line_in}
C {lab_pin.sym} 320 230 0 1 {name=l44 lab=vssa}
C {lab_pin.sym} 320 200 0 1 {name=l45 lab=vssa}
