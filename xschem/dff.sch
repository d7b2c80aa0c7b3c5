v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=ck}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=rn}
C {opin.sym} -500 -180 0 0 {name=p4 lab=q}
C {opin.sym} -500 -140 0 0 {name=p5 lab=qb}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=vdda}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=vssa}
T {clock buffers} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 320 30 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vdda}
T {minimum, local clock, L 0.18 for sleep leakage} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 620 -30 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vssa}
T {minimum, local clock} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M3 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 920 30 0 1 {name=l10 lab=ckd}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vdda}
T {minimum, local clock, L 0.18 for sleep leakage} 940 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=ckd}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vssa}
T {minimum, local clock} 1240 40 0 0 0.15 0.15 {}
T {master} 0 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 220 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} 320 190 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 320 250 0 1 {name=l19 lab=d}
C {lab_pin.sym} 320 220 0 1 {name=l20 lab=vssa}
T {minimum, input gate} 340 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=M6 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 220 0 0 {name=l21 lab=ckd}
C {lab_pin.sym} 620 250 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 620 190 0 1 {name=l23 lab=d}
C {lab_pin.sym} 620 220 0 1 {name=l24 lab=vdda}
T {minimum, input gate, L 0.18 for sleep leakage} 640 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=M7 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 220 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 920 250 0 1 {name=l26 lab=n2}
C {lab_pin.sym} 920 190 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 920 220 0 1 {name=l28 lab=vdda}
T {master gate, minimum, L 0.18 for sleep leakage} 940 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=M8 L=0.18 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 220 0 0 {name=l29 lab=rn}
C {lab_pin.sym} 1220 250 0 1 {name=l30 lab=n2}
C {lab_pin.sym} 1220 190 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 1220 220 0 1 {name=l32 lab=vdda}
T {wide, sets the reset delay, L 0.18 for sleep leakage} 1240 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 220 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 1520 190 0 1 {name=l34 lab=n2}
C {lab_pin.sym} 1520 250 0 1 {name=l35 lab=m_s}
C {lab_pin.sym} 1520 220 0 1 {name=l36 lab=vssa}
T {series pair, twice minimum} 1540 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 220 0 0 {name=l37 lab=rn}
C {lab_pin.sym} 1820 190 0 1 {name=l38 lab=m_s}
C {lab_pin.sym} 1820 250 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 1820 220 0 1 {name=l40 lab=vssa}
T {series pair, twice minimum} 1840 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=M11 L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 220 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 2120 250 0 1 {name=l42 lab=mf}
C {lab_pin.sym} 2120 190 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 2120 220 0 1 {name=l44 lab=vdda}
T {keeper, minimum, L 0.18 for sleep leakage} 2140 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 220 0 0 {name=M12 L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 220 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 2420 250 0 1 {name=l46 lab=n1}
C {lab_pin.sym} 2420 190 0 1 {name=l47 lab=mf}
C {lab_pin.sym} 2420 220 0 1 {name=l48 lab=vdda}
T {keeper, minimum, L 0.18 for sleep leakage} 2440 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 220 0 0 {name=l49 lab=ckd}
C {lab_pin.sym} 2720 190 0 1 {name=l50 lab=n1}
C {lab_pin.sym} 2720 250 0 1 {name=l51 lab=mfn}
C {lab_pin.sym} 2720 220 0 1 {name=l52 lab=vssa}
T {keeper, minimum} 2740 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l53 lab=n2}
C {lab_pin.sym} 20 410 0 1 {name=l54 lab=mfn}
C {lab_pin.sym} 20 470 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 20 440 0 1 {name=l56 lab=vssa}
T {keeper, minimum} 40 480 0 0 0.15 0.15 {}
T {slave} 0 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 660 0 0 {name=l57 lab=ckd}
C {lab_pin.sym} 320 630 0 1 {name=l58 lab=n3}
C {lab_pin.sym} 320 690 0 1 {name=l59 lab=n2}
C {lab_pin.sym} 320 660 0 1 {name=l60 lab=vssa}
T {wider, reset path} 340 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=M16 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 660 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 620 690 0 1 {name=l62 lab=n3}
C {lab_pin.sym} 620 630 0 1 {name=l63 lab=n2}
C {lab_pin.sym} 620 660 0 1 {name=l64 lab=vdda}
T {wider, reset path, L 0.18 for sleep leakage} 640 700 0 0 0.15 0.15 {}
T {output, reset acts here directly} 900 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 660 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 660 0 0 {name=l65 lab=rn}
C {lab_pin.sym} 1220 690 0 1 {name=l66 lab=rnb}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 1220 660 0 1 {name=l68 lab=vdda}
T {strong rise, the only PMOS edge in the reset path, L 0.15: on in sleep} 1240 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 660 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 660 0 0 {name=l69 lab=rn}
C {lab_pin.sym} 1520 630 0 1 {name=l70 lab=rnb}
C {lab_pin.sym} 1520 690 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 1520 660 0 1 {name=l72 lab=vssa}
T {strong rise, the only PMOS edge in the reset path} 1540 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=M19 L=0.18 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 660 0 0 {name=l73 lab=n3}
C {lab_pin.sym} 1820 690 0 1 {name=l74 lab=o_s}
C {lab_pin.sym} 1820 630 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 1820 660 0 1 {name=l76 lab=vdda}
T {pull-up stack of the output NOR, L 0.18 for sleep leakage} 1840 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 660 0 0 {name=M20 L=0.18 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 660 0 0 {name=l77 lab=rnb}
C {lab_pin.sym} 2120 690 0 1 {name=l78 lab=q}
C {lab_pin.sym} 2120 630 0 1 {name=l79 lab=o_s}
C {lab_pin.sym} 2120 660 0 1 {name=l80 lab=vdda}
T {pull-up stack of the output NOR, L 0.18 for sleep leakage} 2140 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 660 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 660 0 0 {name=l81 lab=n3}
C {lab_pin.sym} 2420 630 0 1 {name=l82 lab=q}
C {lab_pin.sym} 2420 690 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 2420 660 0 1 {name=l84 lab=vssa}
T {NMOS pull-down sets the reset delay} 2440 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 660 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 660 0 0 {name=l85 lab=rnb}
C {lab_pin.sym} 2720 630 0 1 {name=l86 lab=q}
C {lab_pin.sym} 2720 690 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 2720 660 0 1 {name=l88 lab=vssa}
T {NMOS pull-down sets the reset delay} 2740 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M23 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l89 lab=q}
C {lab_pin.sym} 20 910 0 1 {name=l90 lab=sf}
C {lab_pin.sym} 20 850 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 20 880 0 1 {name=l92 lab=vdda}
T {keeper, minimum, L 0.18 for sleep leakage} 40 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 880 0 0 {name=M24 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 880 0 0 {name=l93 lab=rn}
C {lab_pin.sym} 320 910 0 1 {name=l94 lab=sf}
C {lab_pin.sym} 320 850 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 320 880 0 1 {name=l96 lab=vdda}
T {keeper, minimum, L 0.18 for sleep leakage} 340 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 880 0 0 {name=l97 lab=q}
C {lab_pin.sym} 620 850 0 1 {name=l98 lab=sf}
C {lab_pin.sym} 620 910 0 1 {name=l99 lab=s_s}
C {lab_pin.sym} 620 880 0 1 {name=l100 lab=vssa}
T {keeper, minimum} 640 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 880 0 0 {name=l101 lab=rn}
C {lab_pin.sym} 920 850 0 1 {name=l102 lab=s_s}
C {lab_pin.sym} 920 910 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 920 880 0 1 {name=l104 lab=vssa}
T {keeper, minimum} 940 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 880 0 0 {name=l105 lab=ckb}
C {lab_pin.sym} 1220 850 0 1 {name=l106 lab=n3}
C {lab_pin.sym} 1220 910 0 1 {name=l107 lab=sf}
C {lab_pin.sym} 1220 880 0 1 {name=l108 lab=vssa}
T {keeper gate, minimum} 1240 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 880 0 0 {name=M28 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 880 0 0 {name=l109 lab=ckd}
C {lab_pin.sym} 1520 910 0 1 {name=l110 lab=n3}
C {lab_pin.sym} 1520 850 0 1 {name=l111 lab=sf}
C {lab_pin.sym} 1520 880 0 1 {name=l112 lab=vdda}
T {keeper gate, minimum, L 0.18 for sleep leakage} 1540 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=M29 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 880 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1820 910 0 1 {name=l114 lab=qb}
C {lab_pin.sym} 1820 850 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 1820 880 0 1 {name=l116 lab=vdda}
T {light load only, L 0.18 for sleep leakage} 1840 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 880 0 0 {name=l117 lab=q}
C {lab_pin.sym} 2120 850 0 1 {name=l118 lab=qb}
C {lab_pin.sym} 2120 910 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 2120 880 0 1 {name=l120 lab=vssa}
T {light load only} 2140 920 0 0 0.15 0.15 {}
