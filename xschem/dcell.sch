v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -2000 0 0 {name=p1 lab=in}
C {lab_pin.sym} -1200 -2000 0 0 {name=l1 lab=in}
C {opin.sym} -1200 -1960 0 0 {name=p2 lab=out}
C {lab_pin.sym} -1200 -1960 0 1 {name=l2 lab=out}
C {ipin.sym} -1200 -1920 0 0 {name=p3 lab=vctrl}
C {lab_pin.sym} -1200 -1920 0 0 {name=l3 lab=vctrl}
C {ipin.sym} -1200 -1880 0 0 {name=p4 lab=en}
C {lab_pin.sym} -1200 -1880 0 0 {name=l4 lab=en}
C {iopin.sym} -1200 -1840 0 0 {name=p5 lab=vdda}
C {lab_pin.sym} -1200 -1840 0 1 {name=l5 lab=vdda}
C {iopin.sym} -1200 -1800 0 0 {name=p6 lab=vssa}
C {lab_pin.sym} -1200 -1800 0 1 {name=l6 lab=vssa}
T {Starved inverter} -200 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 20 -270 0 1 {name=l8 lab=px}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 20 -300 0 1 {name=l10 lab=vdda}
T {Starving PMOS at twice the diode, 2 um2 for matching; the pair keeps one W/L} 70 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.18 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l12 lab=out}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=px}
C {lab_pin.sym} 20 -200 0 1 {name=l14 lab=vdda}
T {Wide switch, so the pull-up starts early at slow where VDD - |Vtp| is below VDD/2; L 0.18 leaks 20 times less than 0.15 when it blocks the supply in sleep} 70 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l15 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l16 lab=out}
C {lab_pin.sym} 20 -70 0 1 {name=l17 lab=nx}
C {lab_pin.sym} 20 -100 0 1 {name=l18 lab=vssa}
T {Narrow switch, so the pull-down path lets go early on a falling input} 70 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=vctrl}
C {lab_pin.sym} 20 -30 0 1 {name=l20 lab=nx}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l22 lab=vssa}
T {Starving NMOS, W L = 6 um2 for matching and W 3 for the drawn line's wiring load at slow; the pump replica copies it} 70 -20 0 0 0.2 0.2 {}
T {Gated bias branch} 500 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 720 -270 0 1 {name=l24 lab=vbp}
C {lab_pin.sym} 720 -330 0 1 {name=l25 lab=pd}
C {lab_pin.sym} 720 -300 0 1 {name=l26 lab=vdda}
T {Diode at half the starving width, so the pull-up current is twice the branch current; with the reset it also clamps vbp near VDD - |Vtp|} 770 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M6 L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 720 -170 0 1 {name=l28 lab=pe}
C {lab_pin.sym} 720 -230 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 720 -200 0 1 {name=l30 lab=vdda}
T {Opens the branch while en is low, so vbp can be held low with no current; on the supply side, so its channel charge stays off vbp} 770 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l71 lab=out}
C {lab_pin.sym} 1020 -170 0 1 {name=l72 lab=pd}
C {lab_pin.sym} 1020 -230 0 1 {name=l73 lab=pe}
C {lab_pin.sym} 1020 -200 0 1 {name=l74 lab=vdda}
T {Output gate: the branch conducts only until the output has risen past VDD - |Vtp|, then vbp falls and the pull-up finishes at full strength; small, since it loads the tap} 1000 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l31 lab=inb}
C {lab_pin.sym} 720 -130 0 1 {name=l32 lab=vbp}
C {lab_pin.sym} 720 -70 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 720 -100 0 1 {name=l34 lab=vssa}
T {Branch gate, on while the input is low} 770 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M8 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l35 lab=vctrl}
C {lab_pin.sym} 720 -30 0 1 {name=l36 lab=nb}
C {lab_pin.sym} 720 30 0 1 {name=l37 lab=vssa}
C {lab_pin.sym} 720 0 0 1 {name=l38 lab=vssa}
T {Branch copy of the starving NMOS, same size and layout} 770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M18 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l75 lab=vctrl}
C {lab_pin.sym} 1020 -30 0 1 {name=l76 lab=vbp}
C {lab_pin.sym} 1020 30 0 1 {name=l77 lab=vssa}
C {lab_pin.sym} 1020 0 0 1 {name=l78 lab=vssa}
T {Clamp bias, a small copy of the starving NMOS: with the reset it holds vbp at the diode's level for this current, so a pull-up after any idle time starts from the same vbp; no current in sleep, where vbp is held low} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M9 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l39 lab=inb}
C {lab_pin.sym} 1320 -270 0 1 {name=l40 lab=pd}
C {lab_pin.sym} 1320 -330 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1320 -300 0 1 {name=l42 lab=vdda}
T {Reset through the diode while the input is high, so vbp starts each pull-up at the clamp level; inb is high in sleep, so it is off then; L 0.25 because it blocks the supply in sleep} 1370 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=l43 lab=enb}
C {lab_pin.sym} 1320 -130 0 1 {name=l44 lab=vbp}
C {lab_pin.sym} 1320 -70 0 1 {name=l45 lab=vssa}
C {lab_pin.sym} 1320 -100 0 1 {name=l46 lab=vssa}
T {vbp hold-low while en is low} 1370 -120 0 0 0.2 0.2 {}
T {Local inverse of in, gated by en} 500 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M11 L=0.15 W=1.08 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l47 lab=in}
C {lab_pin.sym} 720 230 0 1 {name=l48 lab=inb}
C {lab_pin.sym} 720 170 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 720 200 0 1 {name=l50 lab=vdda}
T {W 1.08 sets the trip point that turns the branch on: wider takes P/N under 0.7 at fast, narrower over 1.5 at slow} 770 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l51 lab=en}
C {lab_pin.sym} 1020 230 0 1 {name=l52 lab=inb}
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 1020 200 0 1 {name=l54 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l55 lab=in}
C {lab_pin.sym} 720 290 0 1 {name=l56 lab=inb}
C {lab_pin.sym} 720 350 0 1 {name=l57 lab=ns}
C {lab_pin.sym} 720 320 0 1 {name=l58 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 420 0 0 {name=l59 lab=en}
C {lab_pin.sym} 720 390 0 1 {name=l60 lab=ns}
C {lab_pin.sym} 720 450 0 1 {name=l61 lab=vssa}
C {lab_pin.sym} 720 420 0 1 {name=l62 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l63 lab=en}
C {lab_pin.sym} 1320 230 0 1 {name=l64 lab=enb}
C {lab_pin.sym} 1320 170 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 1320 200 0 1 {name=l66 lab=vdda}
T {en inverter, minimum size} 1370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 320 0 0 {name=l67 lab=en}
C {lab_pin.sym} 1320 290 0 1 {name=l68 lab=enb}
C {lab_pin.sym} 1320 350 0 1 {name=l69 lab=vssa}
C {lab_pin.sym} 1320 320 0 1 {name=l70 lab=vssa}
