v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=fb}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=m5}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=m6}
C {ipin.sym} -500 -140 0 0 {name=p5 lab=en}
C {opin.sym} -500 -100 0 0 {name=p6 lab=wide}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=vdda}
C {iopin.sym} -500 -20 0 0 {name=p8 lab=vssa}
T {input buffers, equal loads on ref and fb} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 320 30 0 1 {name=l2 lab=refb}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vdda}
T {one gate load on the tap} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 620 -30 0 1 {name=l6 lab=refb}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vssa}
T {one gate load on the tap} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M3 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l9 lab=refb}
C {lab_pin.sym} 920 30 0 1 {name=l10 lab=refi}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vdda}
T {drives the flops and the delay} 940 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=refb}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=refi}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vssa}
T {drives the flops and the delay} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M5 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l17 lab=refi}
C {lab_pin.sym} 1520 30 0 1 {name=l18 lab=refx}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=vdda}
T {sampled data, inverted} 1540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=refi}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 lab=refx}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vssa}
T {sampled data, inverted} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M7 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l25 lab=fb}
C {lab_pin.sym} 2120 30 0 1 {name=l26 lab=fbb}
C {lab_pin.sym} 2120 -30 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 2120 0 0 1 {name=l28 lab=vdda}
T {one gate load on the tap} 2140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l29 lab=fb}
C {lab_pin.sym} 2420 -30 0 1 {name=l30 lab=fbb}
C {lab_pin.sym} 2420 30 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 2420 0 0 1 {name=l32 lab=vssa}
T {one gate load on the tap} 2440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M9 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l33 lab=fbb}
C {lab_pin.sym} 2720 30 0 1 {name=l34 lab=fbi}
C {lab_pin.sym} 2720 -30 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 2720 0 0 1 {name=l36 lab=vdda}
T {drives the flops and the delay} 2740 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l37 lab=fbb}
C {lab_pin.sym} 20 190 0 1 {name=l38 lab=fbi}
C {lab_pin.sym} 20 250 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 20 220 0 1 {name=l40 lab=vssa}
T {drives the flops and the delay} 40 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M11 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 220 0 0 {name=l41 lab=fbi}
C {lab_pin.sym} 320 250 0 1 {name=l42 lab=fbx}
C {lab_pin.sym} 320 190 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 320 220 0 1 {name=l44 lab=vdda}
T {sampled data, inverted} 340 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 220 0 0 {name=l45 lab=fbi}
C {lab_pin.sym} 620 190 0 1 {name=l46 lab=fbx}
C {lab_pin.sym} 620 250 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 620 220 0 1 {name=l48 lab=vssa}
T {sampled data, inverted} 640 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=M13 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 220 0 0 {name=l49 lab=fbi}
C {lab_pin.sym} 920 250 0 1 {name=l50 lab=fbdummy0}
C {lab_pin.sym} 920 190 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 920 220 0 1 {name=l52 lab=vdda}
T {dummy, fb sees the clock loads of ref} 940 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 220 0 0 {name=l53 lab=fbi}
C {lab_pin.sym} 1220 190 0 1 {name=l54 lab=fbdummy0}
C {lab_pin.sym} 1220 250 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 1220 220 0 1 {name=l56 lab=vssa}
T {dummy, fb sees the clock loads of ref} 1240 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=M15 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 220 0 0 {name=l57 lab=fbi}
C {lab_pin.sym} 1520 250 0 1 {name=l58 lab=fbdummy1}
C {lab_pin.sym} 1520 190 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 1520 220 0 1 {name=l60 lab=vdda}
T {dummy, fb sees the clock loads of ref} 1540 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 220 0 0 {name=l61 lab=fbi}
C {lab_pin.sym} 1820 190 0 1 {name=l62 lab=fbdummy1}
C {lab_pin.sym} 1820 250 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 1820 220 0 1 {name=l64 lab=vssa}
T {dummy, fb sees the clock loads of ref} 1840 260 0 0 0.15 0.15 {}
T {window delay} 0 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=M17 L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 440 0 0 {name=l65 lab=refi}
C {lab_pin.sym} 320 470 0 1 {name=l66 lab=ref_d1}
C {lab_pin.sym} 320 410 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 320 440 0 1 {name=l68 lab=vdda}
T {window delay, long L, 0.45 keeps the lag under 300 ps at slow} 340 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=M18 L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 440 0 0 {name=l69 lab=refi}
C {lab_pin.sym} 620 410 0 1 {name=l70 lab=ref_d1}
C {lab_pin.sym} 620 470 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 620 440 0 1 {name=l72 lab=vssa}
T {window delay, long L, 0.45 keeps the lag under 300 ps at slow} 640 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=M19 L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 440 0 0 {name=l73 lab=ref_d1}
C {lab_pin.sym} 920 470 0 1 {name=l74 lab=ref_w}
C {lab_pin.sym} 920 410 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 920 440 0 1 {name=l76 lab=vdda}
T {window delay, long L, 0.45 keeps the lag under 300 ps at slow} 940 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=M20 L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 440 0 0 {name=l77 lab=ref_d1}
C {lab_pin.sym} 1220 410 0 1 {name=l78 lab=ref_w}
C {lab_pin.sym} 1220 470 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 1220 440 0 1 {name=l80 lab=vssa}
T {window delay, long L, 0.45 keeps the lag under 300 ps at slow} 1240 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M21 L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l81 lab=fbi}
C {lab_pin.sym} 20 690 0 1 {name=l82 lab=fb_d1}
C {lab_pin.sym} 20 630 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 20 660 0 1 {name=l84 lab=vdda}
T {window delay, long L, 0.45 keeps the lag under 300 ps at slow} 40 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=M22 L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 660 0 0 {name=l85 lab=fbi}
C {lab_pin.sym} 320 630 0 1 {name=l86 lab=fb_d1}
C {lab_pin.sym} 320 690 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 320 660 0 1 {name=l88 lab=vssa}
T {window delay, long L, 0.45 keeps the lag under 300 ps at slow} 340 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=M23 L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 660 0 0 {name=l89 lab=fb_d1}
C {lab_pin.sym} 620 690 0 1 {name=l90 lab=fb_w}
C {lab_pin.sym} 620 630 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 620 660 0 1 {name=l92 lab=vdda}
T {window delay, long L, 0.45 keeps the lag under 300 ps at slow} 640 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=M24 L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 660 0 0 {name=l93 lab=fb_d1}
C {lab_pin.sym} 920 630 0 1 {name=l94 lab=fb_w}
C {lab_pin.sym} 920 690 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 920 660 0 1 {name=l96 lab=vssa}
T {window delay, long L, 0.45 keeps the lag under 300 ps at slow} 940 700 0 0 0.15 0.15 {}
T {late: fb still low when the delayed ref arrives; early: the mirror case} 0 880 0 0 0.25 0.25 {}
C {dff.sym} 300 880 0 0 {name=x1}
C {lab_pin.sym} 220 860 0 0 {name=l97 lab=fbx}
C {lab_pin.sym} 220 880 0 0 {name=l98 lab=ref_w}
C {lab_pin.sym} 220 900 0 0 {name=l99 lab=en}
C {lab_pin.sym} 380 860 0 1 {name=l100 lab=late}
C {lab_pin.sym} 380 880 0 1 {name=l101 lab=lateb}
C {lab_pin.sym} 280 820 0 1 {name=l102 lab=vdda}
C {lab_pin.sym} 320 940 0 1 {name=l103 lab=vssa}
T {late} 240 960 0 0 0.15 0.15 {}
C {dff.sym} 600 880 0 0 {name=x2}
C {lab_pin.sym} 520 860 0 0 {name=l104 lab=refx}
C {lab_pin.sym} 520 880 0 0 {name=l105 lab=fb_w}
C {lab_pin.sym} 520 900 0 0 {name=l106 lab=en}
C {lab_pin.sym} 680 860 0 1 {name=l107 lab=early}
C {lab_pin.sym} 680 880 0 1 {name=l108 lab=earlyb}
C {lab_pin.sym} 580 820 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 620 940 0 1 {name=l110 lab=vssa}
T {early} 540 960 0 0 0.15 0.15 {}
T {mid taps at the ref edge} 900 880 0 0 0.25 0.25 {}
C {dff.sym} 1200 880 0 0 {name=x3}
C {lab_pin.sym} 1120 860 0 0 {name=l111 lab=m5}
C {lab_pin.sym} 1120 880 0 0 {name=l112 lab=refi}
C {lab_pin.sym} 1120 900 0 0 {name=l113 lab=en}
C {lab_pin.sym} 1280 860 0 1 {name=l114 lab=bad5}
C {lab_pin.sym} 1280 880 0 1 {name=l115 lab=bad5b}
C {lab_pin.sym} 1180 820 0 1 {name=l116 lab=vdda}
C {lab_pin.sym} 1220 940 0 1 {name=l117 lab=vssa}
T {m5 must be low} 1140 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 880 0 0 {name=M25 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 880 0 0 {name=l118 lab=m6}
C {lab_pin.sym} 1520 910 0 1 {name=l119 lab=m6x}
C {lab_pin.sym} 1520 850 0 1 {name=l120 lab=vdda}
C {lab_pin.sym} 1520 880 0 1 {name=l121 lab=vdda}
T {m6 must be high} 1540 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 880 0 0 {name=l122 lab=m6}
C {lab_pin.sym} 1820 850 0 1 {name=l123 lab=m6x}
C {lab_pin.sym} 1820 910 0 1 {name=l124 lab=vssa}
C {lab_pin.sym} 1820 880 0 1 {name=l125 lab=vssa}
T {m6 must be high} 1840 920 0 0 0.15 0.15 {}
C {dff.sym} 2100 880 0 0 {name=x4}
C {lab_pin.sym} 2020 860 0 0 {name=l126 lab=m6x}
C {lab_pin.sym} 2020 880 0 0 {name=l127 lab=refi}
C {lab_pin.sym} 2020 900 0 0 {name=l128 lab=en}
C {lab_pin.sym} 2180 860 0 1 {name=l129 lab=bad6}
C {lab_pin.sym} 2180 880 0 1 {name=l130 lab=bad6b}
C {lab_pin.sym} 2080 820 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 2120 940 0 1 {name=l132 lab=vssa}
T {m6 must be high} 2040 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 880 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 880 0 0 {name=l133 lab=m5}
C {lab_pin.sym} 2420 850 0 1 {name=l134 lab=vssa}
C {lab_pin.sym} 2420 910 0 1 {name=l135 lab=vssa}
C {lab_pin.sym} 2420 880 0 1 {name=l136 lab=vssa}
T {dummy, m5 sees the load of m6} 2440 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 880 0 0 {name=M28 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 880 0 0 {name=l137 lab=m5}
C {lab_pin.sym} 2720 910 0 1 {name=l138 lab=vdda}
C {lab_pin.sym} 2720 850 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 2720 880 0 1 {name=l140 lab=vdda}
T {dummy, m5 sees the load of m6} 2740 920 0 0 0.15 0.15 {}
T {wide = OR of the four flags and dead} 0 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=M29 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1100 0 0 {name=l141 lab=late}
C {lab_pin.sym} 320 1130 0 1 {name=l142 lab=o1_s}
C {lab_pin.sym} 320 1070 0 1 {name=l143 lab=o1_u}
C {lab_pin.sym} 320 1100 0 1 {name=l144 lab=vdda}
T {minimum logic} 340 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M30 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l145 lab=early}
C {lab_pin.sym} 620 1130 0 1 {name=l146 lab=o1}
C {lab_pin.sym} 620 1070 0 1 {name=l147 lab=o1_s}
C {lab_pin.sym} 620 1100 0 1 {name=l148 lab=vdda}
T {minimum logic} 640 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1100 0 0 {name=l149 lab=late}
C {lab_pin.sym} 920 1070 0 1 {name=l150 lab=o1}
C {lab_pin.sym} 920 1130 0 1 {name=l151 lab=vssa}
C {lab_pin.sym} 920 1100 0 1 {name=l152 lab=vssa}
T {minimum logic} 940 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=l153 lab=early}
C {lab_pin.sym} 1220 1070 0 1 {name=l154 lab=o1}
C {lab_pin.sym} 1220 1130 0 1 {name=l155 lab=vssa}
C {lab_pin.sym} 1220 1100 0 1 {name=l156 lab=vssa}
T {minimum logic} 1240 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=M33 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1100 0 0 {name=l157 lab=bad5}
C {lab_pin.sym} 1520 1130 0 1 {name=l158 lab=o2_s}
C {lab_pin.sym} 1520 1070 0 1 {name=l159 lab=vdda}
C {lab_pin.sym} 1520 1100 0 1 {name=l160 lab=vdda}
T {minimum logic} 1540 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=M34 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1100 0 0 {name=l161 lab=bad6}
C {lab_pin.sym} 1820 1130 0 1 {name=l162 lab=o2}
C {lab_pin.sym} 1820 1070 0 1 {name=l163 lab=o2_s}
C {lab_pin.sym} 1820 1100 0 1 {name=l164 lab=vdda}
T {minimum logic} 1840 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1100 0 0 {name=l165 lab=bad5}
C {lab_pin.sym} 2120 1070 0 1 {name=l166 lab=o2}
C {lab_pin.sym} 2120 1130 0 1 {name=l167 lab=vssa}
C {lab_pin.sym} 2120 1100 0 1 {name=l168 lab=vssa}
T {minimum logic} 2140 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1100 0 0 {name=l169 lab=bad6}
C {lab_pin.sym} 2420 1070 0 1 {name=l170 lab=o2}
C {lab_pin.sym} 2420 1130 0 1 {name=l171 lab=vssa}
C {lab_pin.sym} 2420 1100 0 1 {name=l172 lab=vssa}
T {minimum logic} 2440 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1100 0 0 {name=M37 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 1100 0 0 {name=l173 lab=o1}
C {lab_pin.sym} 2720 1130 0 1 {name=l174 lab=wide}
C {lab_pin.sym} 2720 1070 0 1 {name=l175 lab=vdda}
C {lab_pin.sym} 2720 1100 0 1 {name=l176 lab=vdda}
T {drives the controller wire} 2740 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M38 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l177 lab=o2}
C {lab_pin.sym} 20 1350 0 1 {name=l178 lab=wide}
C {lab_pin.sym} 20 1290 0 1 {name=l179 lab=vdda}
C {lab_pin.sym} 20 1320 0 1 {name=l180 lab=vdda}
T {drives the controller wire} 40 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1320 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1320 0 0 {name=l181 lab=o1}
C {lab_pin.sym} 320 1290 0 1 {name=l182 lab=wide}
C {lab_pin.sym} 320 1350 0 1 {name=l183 lab=o3_s}
C {lab_pin.sym} 320 1320 0 1 {name=l184 lab=vssa}
T {drives the controller wire} 340 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1320 0 0 {name=l185 lab=o2}
C {lab_pin.sym} 620 1290 0 1 {name=l186 lab=o3_s}
C {lab_pin.sym} 620 1350 0 1 {name=l187 lab=vssa}
C {lab_pin.sym} 620 1320 0 1 {name=l188 lab=vssa}
T {drives the controller wire} 640 1360 0 0 0.15 0.15 {}
T {Every PMOS at L 0.18 um, which leaks 1.4 nA/um off at fast against 57 nA/um at 0.15 um} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=M41 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1500 0 0 {name=l296 lab=dead}
C {lab_pin.sym} 1520 1530 0 1 {name=l297 lab=o1_u}
C {lab_pin.sym} 1520 1470 0 1 {name=l298 lab=vdda}
C {lab_pin.sym} 1520 1500 0 1 {name=l299 lab=vdda}
T {third input of the o1 NOR, minimum logic} 1540 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1500 0 0 {name=l300 lab=dead}
C {lab_pin.sym} 1820 1470 0 1 {name=l301 lab=o1}
C {lab_pin.sym} 1820 1530 0 1 {name=l302 lab=vssa}
C {lab_pin.sym} 1820 1500 0 1 {name=l303 lab=vssa}
T {dead: high at a comparison with no falling t8b edge since the previous one, and from en rising until the first. The falling edge sits half a period from the t0b edge at lock, so the two never race.} 0 1440 0 0 0.25 0.25 {}
C {dff.sym} 300 1520 0 0 {name=x5}
C {lab_pin.sym} 220 1500 0 0 {name=l190 lab=ackb}
C {lab_pin.sym} 220 1520 0 0 {name=l191 lab=refi}
C {lab_pin.sym} 220 1540 0 0 {name=l192 lab=en}
C {lab_pin.sym} 380 1500 0 1 {name=l193 lab=req}
C {lab_pin.sym} 380 1520 0 1 {name=l194 lab=reqb}
C {lab_pin.sym} 280 1460 0 1 {name=l195 lab=vdda}
C {lab_pin.sym} 320 1580 0 1 {name=l196 lab=vssa}
T {request, renewed at each t0b edge} 240 1600 0 0 0.15 0.15 {}
C {dff.sym} 600 1520 0 0 {name=x6}
C {lab_pin.sym} 520 1500 0 0 {name=l197 lab=reqb}
C {lab_pin.sym} 520 1520 0 0 {name=l198 lab=fbx}
C {lab_pin.sym} 520 1540 0 0 {name=l199 lab=en}
C {lab_pin.sym} 680 1500 0 1 {name=l200 lab=ackb}
C {lab_pin.sym} 680 1520 0 1 {name=l201 lab=ack}
C {lab_pin.sym} 580 1460 0 1 {name=l202 lab=vdda}
C {lab_pin.sym} 620 1580 0 1 {name=l203 lab=vssa}
T {answer, copied at each falling t8b edge} 540 1600 0 0 0.15 0.15 {}
C {dff.sym} 900 1520 0 0 {name=x7}
C {lab_pin.sym} 820 1500 0 0 {name=l204 lab=answered}
C {lab_pin.sym} 820 1520 0 0 {name=l205 lab=refi}
C {lab_pin.sym} 820 1540 0 0 {name=l206 lab=en}
C {lab_pin.sym} 980 1500 0 1 {name=l207 lab=alive}
C {lab_pin.sym} 980 1520 0 1 {name=l208 lab=dead}
C {lab_pin.sym} 880 1460 0 1 {name=l209 lab=vdda}
C {lab_pin.sym} 920 1580 0 1 {name=l210 lab=vssa}
T {sampled at the comparison} 840 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1740 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1740 0 0 {name=l211 lab=req}
C {lab_pin.sym} 1220 1710 0 1 {name=l212 lab=answered}
C {lab_pin.sym} 1220 1770 0 1 {name=l213 lab=aoi_n1}
C {lab_pin.sym} 1220 1740 0 1 {name=l214 lab=vssa}
T {minimum logic, half a period to settle} 1240 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1740 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1740 0 0 {name=l215 lab=ackb}
C {lab_pin.sym} 1520 1710 0 1 {name=l216 lab=aoi_n1}
C {lab_pin.sym} 1520 1770 0 1 {name=l217 lab=vssa}
C {lab_pin.sym} 1520 1740 0 1 {name=l218 lab=vssa}
T {minimum logic, half a period to settle} 1540 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1740 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1740 0 0 {name=l219 lab=reqb}
C {lab_pin.sym} 1820 1710 0 1 {name=l220 lab=answered}
C {lab_pin.sym} 1820 1770 0 1 {name=l221 lab=aoi_n2}
C {lab_pin.sym} 1820 1740 0 1 {name=l222 lab=vssa}
T {minimum logic, half a period to settle} 1840 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1740 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1740 0 0 {name=l223 lab=ack}
C {lab_pin.sym} 2120 1710 0 1 {name=l224 lab=aoi_n2}
C {lab_pin.sym} 2120 1770 0 1 {name=l225 lab=vssa}
C {lab_pin.sym} 2120 1740 0 1 {name=l226 lab=vssa}
T {minimum logic, half a period to settle} 2140 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1960 0 0 {name=M47 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1960 0 0 {name=l227 lab=req}
C {lab_pin.sym} 20 1990 0 1 {name=l228 lab=aoi_p}
C {lab_pin.sym} 20 1930 0 1 {name=l229 lab=vdda}
C {lab_pin.sym} 20 1960 0 1 {name=l230 lab=vdda}
T {minimum logic, half a period to settle} 40 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1960 0 0 {name=M48 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1960 0 0 {name=l231 lab=ackb}
C {lab_pin.sym} 320 1990 0 1 {name=l232 lab=aoi_p}
C {lab_pin.sym} 320 1930 0 1 {name=l233 lab=vdda}
C {lab_pin.sym} 320 1960 0 1 {name=l234 lab=vdda}
T {minimum logic, half a period to settle} 340 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1960 0 0 {name=M49 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1960 0 0 {name=l235 lab=reqb}
C {lab_pin.sym} 620 1990 0 1 {name=l236 lab=answered}
C {lab_pin.sym} 620 1930 0 1 {name=l237 lab=aoi_p}
C {lab_pin.sym} 620 1960 0 1 {name=l238 lab=vdda}
T {minimum logic, half a period to settle} 640 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1960 0 0 {name=M50 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1960 0 0 {name=l239 lab=ack}
C {lab_pin.sym} 920 1990 0 1 {name=l240 lab=answered}
C {lab_pin.sym} 920 1930 0 1 {name=l241 lab=aoi_p}
C {lab_pin.sym} 920 1960 0 1 {name=l242 lab=vdda}
T {minimum logic, half a period to settle} 940 2000 0 0 0.15 0.15 {}
T {answered = req XNOR ack} 1200 1960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2180 0 0 {name=M51 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2180 0 0 {name=l243 lab=refx}
C {lab_pin.sym} 20 2210 0 1 {name=l244 lab=refdummy0}
C {lab_pin.sym} 20 2150 0 1 {name=l245 lab=vdda}
C {lab_pin.sym} 20 2180 0 1 {name=l246 lab=vdda}
T {dummy, refx sees the clock load that fbx drives} 40 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2180 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2180 0 0 {name=l247 lab=refx}
C {lab_pin.sym} 320 2150 0 1 {name=l248 lab=refdummy0}
C {lab_pin.sym} 320 2210 0 1 {name=l249 lab=vssa}
C {lab_pin.sym} 320 2180 0 1 {name=l250 lab=vssa}
T {dummy, refx sees the clock load that fbx drives} 340 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2180 0 0 {name=M53 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2180 0 0 {name=l251 lab=fbi}
C {lab_pin.sym} 620 2210 0 1 {name=l252 lab=fbdummy2}
C {lab_pin.sym} 620 2150 0 1 {name=l253 lab=vdda}
C {lab_pin.sym} 620 2180 0 1 {name=l254 lab=vdda}
T {dummy, fb sees the clock loads of ref} 640 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2180 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2180 0 0 {name=l255 lab=fbi}
C {lab_pin.sym} 920 2150 0 1 {name=l256 lab=fbdummy2}
C {lab_pin.sym} 920 2210 0 1 {name=l257 lab=vssa}
C {lab_pin.sym} 920 2180 0 1 {name=l258 lab=vssa}
T {dummy, fb sees the clock loads of ref} 940 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2180 0 0 {name=M55 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2180 0 0 {name=l259 lab=fbi}
C {lab_pin.sym} 1220 2210 0 1 {name=l260 lab=fbdummy3}
C {lab_pin.sym} 1220 2150 0 1 {name=l261 lab=vdda}
C {lab_pin.sym} 1220 2180 0 1 {name=l262 lab=vdda}
T {dummy, fb sees the clock loads of ref} 1240 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2180 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2180 0 0 {name=l263 lab=fbi}
C {lab_pin.sym} 1520 2150 0 1 {name=l264 lab=fbdummy3}
C {lab_pin.sym} 1520 2210 0 1 {name=l265 lab=vssa}
C {lab_pin.sym} 1520 2180 0 1 {name=l266 lab=vssa}
T {dummy, fb sees the clock loads of ref} 1540 2220 0 0 0.15 0.15 {}
