v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=preset}
C {iopin.sym} -500 -220 0 0 {name=p3 lab=vdda}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=vssa}
T {filter, four equal units of about 0.5 pF} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 300 30 0 1 {name=l2 lab=vssa}
T {0.5 pF unit} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l3 lab=vctrl}
C {lab_pin.sym} 600 30 0 1 {name=l4 lab=vssa}
T {0.5 pF unit} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 900 30 0 1 {name=l6 lab=vssa}
T {0.5 pF unit} 940 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l7 lab=vctrl}
C {lab_pin.sym} 1200 30 0 1 {name=l8 lab=vssa}
T {0.5 pF unit} 1240 40 0 0 0.15 0.15 {}
T {preset} 0 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 220 0 0 {name=l9 lab=preset}
C {lab_pin.sym} 320 250 0 1 {name=l10 lab=pg}
C {lab_pin.sym} 320 190 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 320 220 0 1 {name=l12 lab=vdda}
T {minimum} 340 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 220 0 0 {name=l13 lab=preset}
C {lab_pin.sym} 620 190 0 1 {name=l14 lab=pg}
C {lab_pin.sym} 620 250 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 620 220 0 1 {name=l16 lab=vssa}
T {long L, it sits off across the supply in sleep} 640 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=M7 L=0.19 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 220 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 920 250 0 1 {name=l18 lab=vctrl}
C {lab_pin.sym} 920 190 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 920 220 0 1 {name=l20 lab=vdda}
T {charges 2 pF and the line's 0.66 pF of gates in 40 ns at slow; L 0.19 so that it is the largest leak on vctrl in sleep at tt and fast, and under 200 pA at fast} 940 260 0 0 0.15 0.15 {}
