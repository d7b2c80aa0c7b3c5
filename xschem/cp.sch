v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=up}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=upb}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=dn}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=dnb}
C {ipin.sym} -500 -140 0 0 {name=p5 lab=en}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=vctrl}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=vdda}
C {iopin.sym} -500 -20 0 0 {name=p8 lab=vssa}
T {enable} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 320 30 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vdda}
T {minimum} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 620 -30 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vssa}
T {long L, it sits off across the supply in sleep} 640 40 0 0 0.15 0.15 {}
T {replica branch, sets vbp} 0 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 220 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 320 250 0 1 {name=l10 lab=ra1}
C {lab_pin.sym} 320 190 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 320 220 0 1 {name=l12 lab=vdda}
T {enable, copies the output stack} 340 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=M4 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 220 0 0 {name=l13 lab=vssa}
C {lab_pin.sym} 620 250 0 1 {name=l14 lab=ra2}
C {lab_pin.sym} 620 190 0 1 {name=l15 lab=ra1}
C {lab_pin.sym} 620 220 0 1 {name=l16 lab=vdda}
T {dummy switch, always on, copies the output stack} 640 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=M5 L=0.35 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 220 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 920 250 0 1 {name=l18 lab=ra3}
C {lab_pin.sym} 920 190 0 1 {name=l19 lab=ra2}
C {lab_pin.sym} 920 220 0 1 {name=l20 lab=vdda}
T {copy of the up source} 940 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 220 0 0 {name=l21 lab=vbpc}
C {lab_pin.sym} 1220 250 0 1 {name=l22 lab=vbp}
C {lab_pin.sym} 1220 190 0 1 {name=l23 lab=ra3}
C {lab_pin.sym} 1220 220 0 1 {name=l24 lab=vdda}
T {copy of the up cascode} 1240 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=M7 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 220 0 0 {name=l25 lab=vctrl}
C {lab_pin.sym} 1520 190 0 1 {name=l26 lab=vbp}
C {lab_pin.sym} 1520 250 0 1 {name=l27 lab=ra4}
C {lab_pin.sym} 1520 220 0 1 {name=l28 lab=vssa}
T {copy of the line's starving device, with M37 sets twice the line current} 1540 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 220 0 0 {name=l29 lab=en}
C {lab_pin.sym} 1820 190 0 1 {name=l30 lab=ra4}
C {lab_pin.sym} 1820 250 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 1820 220 0 1 {name=l32 lab=vssa}
T {enable, wide for low drop} 1840 260 0 0 0.15 0.15 {}
T {nmos reference branch, sets vbn} 0 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 440 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 320 470 0 1 {name=l34 lab=rb1}
C {lab_pin.sym} 320 410 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 320 440 0 1 {name=l36 lab=vdda}
T {enable, scaled copy} 340 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=M10 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 440 0 0 {name=l37 lab=vssa}
C {lab_pin.sym} 620 470 0 1 {name=l38 lab=rb2}
C {lab_pin.sym} 620 410 0 1 {name=l39 lab=rb1}
C {lab_pin.sym} 620 440 0 1 {name=l40 lab=vdda}
T {dummy switch, scaled copy} 640 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=M11 L=0.35 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 440 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 920 470 0 1 {name=l42 lab=rb3}
C {lab_pin.sym} 920 410 0 1 {name=l43 lab=rb2}
C {lab_pin.sym} 920 440 0 1 {name=l44 lab=vdda}
T {scaled copy of the up source} 940 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 440 0 0 {name=l45 lab=vbpc}
C {lab_pin.sym} 1220 470 0 1 {name=l46 lab=vbn}
C {lab_pin.sym} 1220 410 0 1 {name=l47 lab=rb3}
C {lab_pin.sym} 1220 440 0 1 {name=l48 lab=vdda}
T {scaled copy of the up cascode} 1240 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=M13 L=0.5 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 440 0 0 {name=l49 lab=vbnc}
C {lab_pin.sym} 1520 410 0 1 {name=l50 lab=vbn}
C {lab_pin.sym} 1520 470 0 1 {name=l51 lab=rb5}
C {lab_pin.sym} 1520 440 0 1 {name=l52 lab=vssa}
T {scaled copy of the dn cascode} 1540 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=M14 L=0.5 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 440 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 1820 410 0 1 {name=l54 lab=rb5}
C {lab_pin.sym} 1820 470 0 1 {name=l55 lab=rb6}
C {lab_pin.sym} 1820 440 0 1 {name=l56 lab=vssa}
T {scaled copy of the dn source} 1840 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=M15 L=0.15 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 440 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 2120 410 0 1 {name=l58 lab=rb6}
C {lab_pin.sym} 2120 470 0 1 {name=l59 lab=rb7}
C {lab_pin.sym} 2120 440 0 1 {name=l60 lab=vssa}
T {dummy switch, scaled copy} 2140 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 440 0 0 {name=M16 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 440 0 0 {name=l61 lab=en}
C {lab_pin.sym} 2420 410 0 1 {name=l62 lab=rb7}
C {lab_pin.sym} 2420 470 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 2420 440 0 1 {name=l64 lab=vssa}
T {enable, scaled copy} 2440 480 0 0 0.15 0.15 {}
T {cascode bias} 0 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 660 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 320 690 0 1 {name=l66 lab=rc1}
C {lab_pin.sym} 320 630 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 320 660 0 1 {name=l68 lab=vdda}
T {enable} 340 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=M18 L=0.5 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 660 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 620 690 0 1 {name=l70 lab=vbnc}
C {lab_pin.sym} 620 630 0 1 {name=l71 lab=rc1}
C {lab_pin.sym} 620 660 0 1 {name=l72 lab=vdda}
T {quarter current} 640 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=M19 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 660 0 0 {name=l73 lab=vbnc}
C {lab_pin.sym} 920 630 0 1 {name=l74 lab=vbnc}
C {lab_pin.sym} 920 690 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 920 660 0 1 {name=l76 lab=vssa}
T {weak diode, one overdrive above the source} 940 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=M20 L=2 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 660 0 0 {name=l77 lab=vctrl}
C {lab_pin.sym} 1220 630 0 1 {name=l78 lab=vbpc}
C {lab_pin.sym} 1220 690 0 1 {name=l79 lab=rd1}
C {lab_pin.sym} 1220 660 0 1 {name=l80 lab=vssa}
T {quarter replica with M38, keeps this bias out of the cascode loop} 1240 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 660 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 660 0 0 {name=l81 lab=en}
C {lab_pin.sym} 1520 630 0 1 {name=l82 lab=rd1}
C {lab_pin.sym} 1520 690 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 1520 660 0 1 {name=l84 lab=vssa}
T {enable, long L because it holds the supply in sleep} 1540 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=M22 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 660 0 0 {name=l85 lab=vbpc}
C {lab_pin.sym} 1820 690 0 1 {name=l86 lab=vbpc}
C {lab_pin.sym} 1820 630 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 1820 660 0 1 {name=l88 lab=vdda}
T {weak diode, one overdrive above the source} 1840 700 0 0 0.15 0.15 {}
T {off state: bias to the rails} 0 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 880 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 880 0 0 {name=l89 lab=en}
C {lab_pin.sym} 320 910 0 1 {name=l90 lab=vbp}
C {lab_pin.sym} 320 850 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 320 880 0 1 {name=l92 lab=vdda}
T {pull-up, minimum} 340 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 880 0 0 {name=l93 lab=en}
C {lab_pin.sym} 620 910 0 1 {name=l94 lab=vbpc}
C {lab_pin.sym} 620 850 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 620 880 0 1 {name=l96 lab=vdda}
T {pull-up, minimum} 640 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 880 0 0 {name=l97 lab=enb}
C {lab_pin.sym} 920 850 0 1 {name=l98 lab=vbn}
C {lab_pin.sym} 920 910 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 920 880 0 1 {name=l100 lab=vssa}
T {pull-down, minimum} 940 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 880 0 0 {name=l101 lab=enb}
C {lab_pin.sym} 1220 850 0 1 {name=l102 lab=vbnc}
C {lab_pin.sym} 1220 910 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 1220 880 0 1 {name=l104 lab=vssa}
T {pull-down, minimum} 1240 920 0 0 0.15 0.15 {}
T {up output} 0 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1100 0 0 {name=l105 lab=enb}
C {lab_pin.sym} 320 1130 0 1 {name=l106 lab=u1}
C {lab_pin.sym} 320 1070 0 1 {name=l107 lab=vdda}
C {lab_pin.sym} 320 1100 0 1 {name=l108 lab=vdda}
T {enable, wide for low drop} 340 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M28 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l109 lab=upb}
C {lab_pin.sym} 620 1130 0 1 {name=l110 lab=us}
C {lab_pin.sym} 620 1070 0 1 {name=l111 lab=u1}
C {lab_pin.sym} 620 1100 0 1 {name=l112 lab=vdda}
T {switch at the source, narrower than dn for equal charge} 640 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1100 0 0 {name=l113 lab=up}
C {lab_pin.sym} 920 1130 0 1 {name=l114 lab=us}
C {lab_pin.sym} 920 1070 0 1 {name=l115 lab=us}
C {lab_pin.sym} 920 1100 0 1 {name=l116 lab=vdda}
T {dummy, takes back part of the switch gate charge; its width is part of the balance} 940 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=M30 L=0.35 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=l117 lab=vbp}
C {lab_pin.sym} 1220 1130 0 1 {name=l118 lab=uc}
C {lab_pin.sym} 1220 1070 0 1 {name=l119 lab=us}
C {lab_pin.sym} 1220 1100 0 1 {name=l120 lab=vdda}
T {up source, short L; with the switches and dummies it sets the equal-edge charge} 1240 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1100 0 0 {name=l121 lab=vbpc}
C {lab_pin.sym} 1520 1130 0 1 {name=l122 lab=vctrl}
C {lab_pin.sym} 1520 1070 0 1 {name=l123 lab=uc}
C {lab_pin.sym} 1520 1100 0 1 {name=l124 lab=vdda}
T {up cascode, L 0.15: it runs in triode at low supply, where a long channel added its charge to every pulse} 1540 1140 0 0 0.15 0.15 {}
T {dn output} 0 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1320 0 0 {name=M32 L=0.5 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1320 0 0 {name=l125 lab=vbnc}
C {lab_pin.sym} 320 1290 0 1 {name=l126 lab=vctrl}
C {lab_pin.sym} 320 1350 0 1 {name=l127 lab=dc}
C {lab_pin.sym} 320 1320 0 1 {name=l128 lab=vssa}
T {dn cascode} 340 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=M33 L=0.5 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1320 0 0 {name=l129 lab=vbn}
C {lab_pin.sym} 620 1290 0 1 {name=l130 lab=dc}
C {lab_pin.sym} 620 1350 0 1 {name=l131 lab=ds}
C {lab_pin.sym} 620 1320 0 1 {name=l132 lab=vssa}
T {dn source, short L} 640 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1320 0 0 {name=M34 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1320 0 0 {name=l133 lab=dnb}
C {lab_pin.sym} 920 1290 0 1 {name=l134 lab=ds}
C {lab_pin.sym} 920 1350 0 1 {name=l135 lab=ds}
C {lab_pin.sym} 920 1320 0 1 {name=l136 lab=vssa}
T {dummy, takes back part of the switch gate charge; its width is part of the balance} 940 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1320 0 0 {name=M35 L=0.15 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1320 0 0 {name=l137 lab=dn}
C {lab_pin.sym} 1220 1290 0 1 {name=l138 lab=ds}
C {lab_pin.sym} 1220 1350 0 1 {name=l139 lab=d1}
C {lab_pin.sym} 1220 1320 0 1 {name=l140 lab=vssa}
T {switch at the source, wider than up for equal charge} 1240 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1320 0 0 {name=M36 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1320 0 0 {name=l141 lab=en}
C {lab_pin.sym} 1520 1290 0 1 {name=l142 lab=d1}
C {lab_pin.sym} 1520 1350 0 1 {name=l143 lab=vssa}
C {lab_pin.sym} 1520 1320 0 1 {name=l144 lab=vssa}
T {enable, wide for low drop} 1540 1360 0 0 0.15 0.15 {}
T {second replica copies} 0 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1540 0 0 {name=M37 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1540 0 0 {name=l145 lab=vctrl}
C {lab_pin.sym} 320 1510 0 1 {name=l146 lab=vbp}
C {lab_pin.sym} 320 1570 0 1 {name=l147 lab=ra4}
C {lab_pin.sym} 320 1540 0 1 {name=l148 lab=vssa}
T {second line copy, pump current at lock 10 to 30 uA and a shorter tail after the switch opens} 340 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1540 0 0 {name=M38 L=2 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1540 0 0 {name=l149 lab=vctrl}
C {lab_pin.sym} 620 1510 0 1 {name=l150 lab=vbpc}
C {lab_pin.sym} 620 1570 0 1 {name=l151 lab=rd1}
C {lab_pin.sym} 620 1540 0 1 {name=l152 lab=vssa}
T {keeps the cascode bias at the doubled current} 640 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1540 0 0 {name=M39 L=2 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1540 0 0 {name=l153 lab=vctrl}
C {lab_pin.sym} 920 1510 0 1 {name=l154 lab=en}
C {lab_pin.sym} 920 1570 0 1 {name=l155 lab=en}
C {lab_pin.sym} 920 1540 0 1 {name=l156 lab=vssa}
T {charge dummy: its channel forms as en falls and takes back what the replica gates give up, at 1.5 times the replica gate width} 940 1580 0 0 0.15 0.15 {}
T {up floor: a fraction of a microampere while UP alone is asserted, for a stuck UP where the tracking current has died} 0 1760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1760 0 0 {name=M40 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1760 0 0 {name=l157 lab=enb}
C {lab_pin.sym} 320 1730 0 1 {name=l158 lab=u1}
C {lab_pin.sym} 320 1790 0 1 {name=l159 lab=fn}
C {lab_pin.sym} 320 1760 0 1 {name=l160 lab=vdda}
T {sets the floor, off in sleep; long L for a fraction of a microampere} 340 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1760 0 0 {name=M41 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1760 0 0 {name=l161 lab=fn}
C {lab_pin.sym} 620 1730 0 1 {name=l162 lab=fn}
C {lab_pin.sym} 620 1790 0 1 {name=l163 lab=vssa}
C {lab_pin.sym} 620 1760 0 1 {name=l164 lab=vssa}
T {diode, long L for a low overdrive} 640 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1760 0 0 {name=M42 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1760 0 0 {name=l165 lab=fn}
C {lab_pin.sym} 920 1730 0 1 {name=l166 lab=fs}
C {lab_pin.sym} 920 1790 0 1 {name=l167 lab=vssa}
C {lab_pin.sym} 920 1760 0 1 {name=l168 lab=vssa}
T {copy of M41} 940 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1760 0 0 {name=M43 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1760 0 0 {name=l169 lab=fp}
C {lab_pin.sym} 1220 1730 0 1 {name=l170 lab=u1}
C {lab_pin.sym} 1220 1790 0 1 {name=l171 lab=fp}
C {lab_pin.sym} 1220 1760 0 1 {name=l172 lab=vdda}
T {diode on the enabled supply, sets the floor gate} 1240 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1760 0 0 {name=M44 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1760 0 0 {name=l173 lab=fp}
C {lab_pin.sym} 1520 1730 0 1 {name=l174 lab=u1}
C {lab_pin.sym} 1520 1790 0 1 {name=l175 lab=vctrl}
C {lab_pin.sym} 1520 1760 0 1 {name=l176 lab=vdda}
T {copy of M43 onto vctrl; from u1, not us, since 0.3 fF more on us added 3 ps of tail charge} 1540 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=M47 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1760 0 0 {name=l185 lab=fp}
C {lab_pin.sym} 1820 1730 0 1 {name=l186 lab=u1}
C {lab_pin.sym} 1820 1790 0 1 {name=l187 lab=vctrl}
C {lab_pin.sym} 1820 1760 0 1 {name=l188 lab=vdda}
T {M47: a second copy of M44, so the floor at slow lifts vctrl from 0.3 V within the 2 us recovery bound; a third copy pushed pump_mismatch to 6.9% at fast, since the bench holds UP past the floor delay} 1840 1820 0 0 0.15 0.15 {}
T {floor delay: fp is held at u1 until UP has stayed set for 5 to 16 ns, so the reset pulses at lock never open the floor} 0 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1980 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1980 0 0 {name=l177 lab=up}
C {lab_pin.sym} 320 1950 0 1 {name=l178 lab=fp}
C {lab_pin.sym} 320 2010 0 1 {name=l179 lab=fs}
C {lab_pin.sym} 320 1980 0 1 {name=l180 lab=vssa}
T {lets the copy pull fp down only while UP is set; NMOS, since fp settles near 0.4 V at slow} 340 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1980 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1980 0 0 {name=l181 lab=up}
C {lab_pin.sym} 620 1950 0 1 {name=l182 lab=u1}
C {lab_pin.sym} 620 2010 0 1 {name=l183 lab=fp}
C {lab_pin.sym} 620 1980 0 1 {name=l184 lab=vdda}
T {returns fp to u1 as UP clears; minimum} 640 2020 0 0 0.15 0.15 {}
