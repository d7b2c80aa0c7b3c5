v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -2000 0 0 {name=p1 lab=line_in}
C {lab_pin.sym} -1200 -2000 0 0 {name=l1 lab=line_in}
C {ipin.sym} -1200 -1960 0 0 {name=p2 lab=vctrl}
C {lab_pin.sym} -1200 -1960 0 0 {name=l2 lab=vctrl}
C {ipin.sym} -1200 -1920 0 0 {name=p3 lab=en}
C {lab_pin.sym} -1200 -1920 0 0 {name=l3 lab=en}
C {opin.sym} -1200 -1880 0 0 {name=p4 lab=t0b}
C {lab_pin.sym} -1200 -1880 0 1 {name=l4 lab=t0b}
C {opin.sym} -1200 -1840 0 0 {name=p5 lab=t1b}
C {lab_pin.sym} -1200 -1840 0 1 {name=l5 lab=t1b}
C {opin.sym} -1200 -1800 0 0 {name=p6 lab=t2b}
C {lab_pin.sym} -1200 -1800 0 1 {name=l6 lab=t2b}
C {opin.sym} -1200 -1760 0 0 {name=p7 lab=t3b}
C {lab_pin.sym} -1200 -1760 0 1 {name=l7 lab=t3b}
C {opin.sym} -1200 -1720 0 0 {name=p8 lab=t4b}
C {lab_pin.sym} -1200 -1720 0 1 {name=l8 lab=t4b}
C {opin.sym} -1200 -1680 0 0 {name=p9 lab=t5b}
C {lab_pin.sym} -1200 -1680 0 1 {name=l9 lab=t5b}
C {opin.sym} -1200 -1640 0 0 {name=p10 lab=t6b}
C {lab_pin.sym} -1200 -1640 0 1 {name=l10 lab=t6b}
C {opin.sym} -1200 -1600 0 0 {name=p11 lab=t7b}
C {lab_pin.sym} -1200 -1600 0 1 {name=l11 lab=t7b}
C {opin.sym} -1200 -1560 0 0 {name=p12 lab=t8b}
C {lab_pin.sym} -1200 -1560 0 1 {name=l12 lab=t8b}
C {opin.sym} -1200 -1520 0 0 {name=p13 lab=d0b}
C {lab_pin.sym} -1200 -1520 0 1 {name=l13 lab=d0b}
C {opin.sym} -1200 -1480 0 0 {name=p14 lab=d5b}
C {lab_pin.sym} -1200 -1480 0 1 {name=l14 lab=d5b}
C {opin.sym} -1200 -1440 0 0 {name=p15 lab=d6b}
C {lab_pin.sym} -1200 -1440 0 1 {name=l15 lab=d6b}
C {opin.sym} -1200 -1400 0 0 {name=p16 lab=d8b}
C {lab_pin.sym} -1200 -1400 0 1 {name=l16 lab=d8b}
C {iopin.sym} -1200 -1360 0 0 {name=p17 lab=vdda}
C {lab_pin.sym} -1200 -1360 0 1 {name=l17 lab=vdda}
C {iopin.sym} -1200 -1320 0 0 {name=p18 lab=vssa}
C {lab_pin.sym} -1200 -1320 0 1 {name=l18 lab=vssa}
T {Pre-stage, eight stages and a load dummy} -200 -420 0 0 0.3 0.3 {}
C {dcell.sym} 0 -300 0 0 {name=xpre}
C {lab_pin.sym} -80 -330 0 0 {name=l19 lab=line_in}
C {lab_pin.sym} 80 -330 0 1 {name=l20 lab=t0}
C {lab_pin.sym} -80 -310 0 0 {name=l21 lab=vctrl}
C {lab_pin.sym} -80 -290 0 0 {name=l22 lab=en}
C {lab_pin.sym} -20 -370 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 20 -230 0 1 {name=l24 lab=vssa}
C {dcell.sym} 300 -300 0 0 {name=x1}
C {lab_pin.sym} 220 -330 0 0 {name=l25 lab=t0}
C {lab_pin.sym} 380 -330 0 1 {name=l26 lab=t1}
C {lab_pin.sym} 220 -310 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 220 -290 0 0 {name=l28 lab=en}
C {lab_pin.sym} 280 -370 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 320 -230 0 1 {name=l30 lab=vssa}
C {dcell.sym} 600 -300 0 0 {name=x2}
C {lab_pin.sym} 520 -330 0 0 {name=l31 lab=t1}
C {lab_pin.sym} 680 -330 0 1 {name=l32 lab=t2}
C {lab_pin.sym} 520 -310 0 0 {name=l33 lab=vctrl}
C {lab_pin.sym} 520 -290 0 0 {name=l34 lab=en}
C {lab_pin.sym} 580 -370 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 620 -230 0 1 {name=l36 lab=vssa}
C {dcell.sym} 900 -300 0 0 {name=x3}
C {lab_pin.sym} 820 -330 0 0 {name=l37 lab=t2}
C {lab_pin.sym} 980 -330 0 1 {name=l38 lab=t3}
C {lab_pin.sym} 820 -310 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 820 -290 0 0 {name=l40 lab=en}
C {lab_pin.sym} 880 -370 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 920 -230 0 1 {name=l42 lab=vssa}
C {dcell.sym} 1200 -300 0 0 {name=x4}
C {lab_pin.sym} 1120 -330 0 0 {name=l43 lab=t3}
C {lab_pin.sym} 1280 -330 0 1 {name=l44 lab=t4}
C {lab_pin.sym} 1120 -310 0 0 {name=l45 lab=vctrl}
C {lab_pin.sym} 1120 -290 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1180 -370 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 1220 -230 0 1 {name=l48 lab=vssa}
C {dcell.sym} 1500 -300 0 0 {name=x5}
C {lab_pin.sym} 1420 -330 0 0 {name=l49 lab=t4}
C {lab_pin.sym} 1580 -330 0 1 {name=l50 lab=t5}
C {lab_pin.sym} 1420 -310 0 0 {name=l51 lab=vctrl}
C {lab_pin.sym} 1420 -290 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1480 -370 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 1520 -230 0 1 {name=l54 lab=vssa}
C {dcell.sym} 1800 -300 0 0 {name=x6}
C {lab_pin.sym} 1720 -330 0 0 {name=l55 lab=t5}
C {lab_pin.sym} 1880 -330 0 1 {name=l56 lab=t6}
C {lab_pin.sym} 1720 -310 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 1720 -290 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1780 -370 0 0 {name=l59 lab=vdda}
C {lab_pin.sym} 1820 -230 0 1 {name=l60 lab=vssa}
C {dcell.sym} 2100 -300 0 0 {name=x7}
C {lab_pin.sym} 2020 -330 0 0 {name=l61 lab=t6}
C {lab_pin.sym} 2180 -330 0 1 {name=l62 lab=t7}
C {lab_pin.sym} 2020 -310 0 0 {name=l63 lab=vctrl}
C {lab_pin.sym} 2020 -290 0 0 {name=l64 lab=en}
C {lab_pin.sym} 2080 -370 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 2120 -230 0 1 {name=l66 lab=vssa}
C {dcell.sym} 2400 -300 0 0 {name=x8}
C {lab_pin.sym} 2320 -330 0 0 {name=l67 lab=t7}
C {lab_pin.sym} 2480 -330 0 1 {name=l68 lab=t8}
C {lab_pin.sym} 2320 -310 0 0 {name=l69 lab=vctrl}
C {lab_pin.sym} 2320 -290 0 0 {name=l70 lab=en}
C {lab_pin.sym} 2380 -370 0 0 {name=l71 lab=vdda}
C {lab_pin.sym} 2420 -230 0 1 {name=l72 lab=vssa}
C {dcell.sym} 2700 -300 0 0 {name=xdummy}
C {lab_pin.sym} 2620 -330 0 0 {name=l73 lab=t8}
C {lab_pin.sym} 2780 -330 0 1 {name=l74 lab=dummy_out}
C {lab_pin.sym} 2620 -310 0 0 {name=l75 lab=vctrl}
C {lab_pin.sym} 2620 -290 0 0 {name=l76 lab=en}
C {lab_pin.sym} 2680 -370 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 2720 -230 0 1 {name=l78 lab=vssa}
T {Tap buffers: A drives tNb, B drives dNb} -200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l79 lab=t0}
C {lab_pin.sym} 20 30 0 1 {name=l80 lab=a0m}
C {lab_pin.sym} 20 -30 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l82 lab=vdda}
T {Tap buffer input stage at twice the minimum width and L 0.25, so its threshold offset on a slow tap stays near 15 ps sigma; every tap carries two} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l83 lab=t0}
C {lab_pin.sym} 20 70 0 1 {name=l84 lab=a0m}
C {lab_pin.sym} 20 130 0 1 {name=l85 lab=vssa}
C {lab_pin.sym} 20 100 0 1 {name=l86 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=M3 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 0 0 0 {name=l87 lab=a0m}
C {lab_pin.sym} 170 30 0 1 {name=l88 lab=t0b}
C {lab_pin.sym} 170 -30 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 170 0 0 1 {name=l90 lab=vdda}
T {Tap buffer output stage; PMOS at L 0.25 because it blocks the supply in sleep when the tap is low} 220 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 100 0 0 {name=l91 lab=a0m}
C {lab_pin.sym} 170 70 0 1 {name=l92 lab=t0b}
C {lab_pin.sym} 170 130 0 1 {name=l93 lab=vssa}
C {lab_pin.sym} 170 100 0 1 {name=l94 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l95 lab=t0}
C {lab_pin.sym} 20 430 0 1 {name=l96 lab=b0m}
C {lab_pin.sym} 20 370 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} 20 400 0 1 {name=l98 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M6 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l99 lab=t0}
C {lab_pin.sym} 20 470 0 1 {name=l100 lab=b0m}
C {lab_pin.sym} 20 530 0 1 {name=l101 lab=vssa}
C {lab_pin.sym} 20 500 0 1 {name=l102 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 150 400 0 0 {name=M7 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 400 0 0 {name=l103 lab=b0m}
C {lab_pin.sym} 170 430 0 1 {name=l104 lab=d0b}
C {lab_pin.sym} 170 370 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 170 400 0 1 {name=l106 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 150 500 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 500 0 0 {name=l107 lab=b0m}
C {lab_pin.sym} 170 470 0 1 {name=l108 lab=d0b}
C {lab_pin.sym} 170 530 0 1 {name=l109 lab=vssa}
C {lab_pin.sym} 170 500 0 1 {name=l110 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M9 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l111 lab=t1}
C {lab_pin.sym} 320 30 0 1 {name=l112 lab=a1m}
C {lab_pin.sym} 320 -30 0 1 {name=l113 lab=vdda}
C {lab_pin.sym} 320 0 0 1 {name=l114 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M10 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l115 lab=t1}
C {lab_pin.sym} 320 70 0 1 {name=l116 lab=a1m}
C {lab_pin.sym} 320 130 0 1 {name=l117 lab=vssa}
C {lab_pin.sym} 320 100 0 1 {name=l118 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=M11 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 0 0 0 {name=l119 lab=a1m}
C {lab_pin.sym} 470 30 0 1 {name=l120 lab=t1b}
C {lab_pin.sym} 470 -30 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} 470 0 0 1 {name=l122 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 100 0 0 {name=l123 lab=a1m}
C {lab_pin.sym} 470 70 0 1 {name=l124 lab=t1b}
C {lab_pin.sym} 470 130 0 1 {name=l125 lab=vssa}
C {lab_pin.sym} 470 100 0 1 {name=l126 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M13 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l127 lab=t1}
C {lab_pin.sym} 320 430 0 1 {name=l128 lab=b1m}
C {lab_pin.sym} 320 370 0 1 {name=l129 lab=vdda}
C {lab_pin.sym} 320 400 0 1 {name=l130 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M14 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l131 lab=t1}
C {lab_pin.sym} 320 470 0 1 {name=l132 lab=b1m}
C {lab_pin.sym} 320 530 0 1 {name=l133 lab=vssa}
C {lab_pin.sym} 320 500 0 1 {name=l134 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 450 400 0 0 {name=M15 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 400 0 0 {name=l135 lab=b1m}
C {lab_pin.sym} 470 430 0 1 {name=l136 lab=d1b}
C {lab_pin.sym} 470 370 0 1 {name=l137 lab=vdda}
C {lab_pin.sym} 470 400 0 1 {name=l138 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 500 0 0 {name=l139 lab=b1m}
C {lab_pin.sym} 470 470 0 1 {name=l140 lab=d1b}
C {lab_pin.sym} 470 530 0 1 {name=l141 lab=vssa}
C {lab_pin.sym} 470 500 0 1 {name=l142 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M17 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l143 lab=t2}
C {lab_pin.sym} 620 30 0 1 {name=l144 lab=a2m}
C {lab_pin.sym} 620 -30 0 1 {name=l145 lab=vdda}
C {lab_pin.sym} 620 0 0 1 {name=l146 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M18 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l147 lab=t2}
C {lab_pin.sym} 620 70 0 1 {name=l148 lab=a2m}
C {lab_pin.sym} 620 130 0 1 {name=l149 lab=vssa}
C {lab_pin.sym} 620 100 0 1 {name=l150 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=M19 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 0 0 0 {name=l151 lab=a2m}
C {lab_pin.sym} 770 30 0 1 {name=l152 lab=t2b}
C {lab_pin.sym} 770 -30 0 1 {name=l153 lab=vdda}
C {lab_pin.sym} 770 0 0 1 {name=l154 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 100 0 0 {name=l155 lab=a2m}
C {lab_pin.sym} 770 70 0 1 {name=l156 lab=t2b}
C {lab_pin.sym} 770 130 0 1 {name=l157 lab=vssa}
C {lab_pin.sym} 770 100 0 1 {name=l158 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M21 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l159 lab=t2}
C {lab_pin.sym} 620 430 0 1 {name=l160 lab=b2m}
C {lab_pin.sym} 620 370 0 1 {name=l161 lab=vdda}
C {lab_pin.sym} 620 400 0 1 {name=l162 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M22 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l163 lab=t2}
C {lab_pin.sym} 620 470 0 1 {name=l164 lab=b2m}
C {lab_pin.sym} 620 530 0 1 {name=l165 lab=vssa}
C {lab_pin.sym} 620 500 0 1 {name=l166 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=M23 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 400 0 0 {name=l167 lab=b2m}
C {lab_pin.sym} 770 430 0 1 {name=l168 lab=d2b}
C {lab_pin.sym} 770 370 0 1 {name=l169 lab=vdda}
C {lab_pin.sym} 770 400 0 1 {name=l170 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 750 500 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 500 0 0 {name=l171 lab=b2m}
C {lab_pin.sym} 770 470 0 1 {name=l172 lab=d2b}
C {lab_pin.sym} 770 530 0 1 {name=l173 lab=vssa}
C {lab_pin.sym} 770 500 0 1 {name=l174 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M25 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l175 lab=t3}
C {lab_pin.sym} 920 30 0 1 {name=l176 lab=a3m}
C {lab_pin.sym} 920 -30 0 1 {name=l177 lab=vdda}
C {lab_pin.sym} 920 0 0 1 {name=l178 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M26 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l179 lab=t3}
C {lab_pin.sym} 920 70 0 1 {name=l180 lab=a3m}
C {lab_pin.sym} 920 130 0 1 {name=l181 lab=vssa}
C {lab_pin.sym} 920 100 0 1 {name=l182 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1050 0 0 0 {name=M27 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 0 0 0 {name=l183 lab=a3m}
C {lab_pin.sym} 1070 30 0 1 {name=l184 lab=t3b}
C {lab_pin.sym} 1070 -30 0 1 {name=l185 lab=vdda}
C {lab_pin.sym} 1070 0 0 1 {name=l186 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1050 100 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 100 0 0 {name=l187 lab=a3m}
C {lab_pin.sym} 1070 70 0 1 {name=l188 lab=t3b}
C {lab_pin.sym} 1070 130 0 1 {name=l189 lab=vssa}
C {lab_pin.sym} 1070 100 0 1 {name=l190 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M29 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l191 lab=t3}
C {lab_pin.sym} 920 430 0 1 {name=l192 lab=b3m}
C {lab_pin.sym} 920 370 0 1 {name=l193 lab=vdda}
C {lab_pin.sym} 920 400 0 1 {name=l194 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M30 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l195 lab=t3}
C {lab_pin.sym} 920 470 0 1 {name=l196 lab=b3m}
C {lab_pin.sym} 920 530 0 1 {name=l197 lab=vssa}
C {lab_pin.sym} 920 500 0 1 {name=l198 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1050 400 0 0 {name=M31 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 400 0 0 {name=l199 lab=b3m}
C {lab_pin.sym} 1070 430 0 1 {name=l200 lab=d3b}
C {lab_pin.sym} 1070 370 0 1 {name=l201 lab=vdda}
C {lab_pin.sym} 1070 400 0 1 {name=l202 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1050 500 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 500 0 0 {name=l203 lab=b3m}
C {lab_pin.sym} 1070 470 0 1 {name=l204 lab=d3b}
C {lab_pin.sym} 1070 530 0 1 {name=l205 lab=vssa}
C {lab_pin.sym} 1070 500 0 1 {name=l206 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M33 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l207 lab=t4}
C {lab_pin.sym} 1220 30 0 1 {name=l208 lab=a4m}
C {lab_pin.sym} 1220 -30 0 1 {name=l209 lab=vdda}
C {lab_pin.sym} 1220 0 0 1 {name=l210 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M34 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l211 lab=t4}
C {lab_pin.sym} 1220 70 0 1 {name=l212 lab=a4m}
C {lab_pin.sym} 1220 130 0 1 {name=l213 lab=vssa}
C {lab_pin.sym} 1220 100 0 1 {name=l214 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=M35 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 0 0 0 {name=l215 lab=a4m}
C {lab_pin.sym} 1370 30 0 1 {name=l216 lab=t4b}
C {lab_pin.sym} 1370 -30 0 1 {name=l217 lab=vdda}
C {lab_pin.sym} 1370 0 0 1 {name=l218 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1350 100 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 100 0 0 {name=l219 lab=a4m}
C {lab_pin.sym} 1370 70 0 1 {name=l220 lab=t4b}
C {lab_pin.sym} 1370 130 0 1 {name=l221 lab=vssa}
C {lab_pin.sym} 1370 100 0 1 {name=l222 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M37 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l223 lab=t4}
C {lab_pin.sym} 1220 430 0 1 {name=l224 lab=b4m}
C {lab_pin.sym} 1220 370 0 1 {name=l225 lab=vdda}
C {lab_pin.sym} 1220 400 0 1 {name=l226 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M38 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l227 lab=t4}
C {lab_pin.sym} 1220 470 0 1 {name=l228 lab=b4m}
C {lab_pin.sym} 1220 530 0 1 {name=l229 lab=vssa}
C {lab_pin.sym} 1220 500 0 1 {name=l230 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1350 400 0 0 {name=M39 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 400 0 0 {name=l231 lab=b4m}
C {lab_pin.sym} 1370 430 0 1 {name=l232 lab=d4b}
C {lab_pin.sym} 1370 370 0 1 {name=l233 lab=vdda}
C {lab_pin.sym} 1370 400 0 1 {name=l234 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1350 500 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 500 0 0 {name=l235 lab=b4m}
C {lab_pin.sym} 1370 470 0 1 {name=l236 lab=d4b}
C {lab_pin.sym} 1370 530 0 1 {name=l237 lab=vssa}
C {lab_pin.sym} 1370 500 0 1 {name=l238 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M41 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l239 lab=t5}
C {lab_pin.sym} 1520 30 0 1 {name=l240 lab=a5m}
C {lab_pin.sym} 1520 -30 0 1 {name=l241 lab=vdda}
C {lab_pin.sym} 1520 0 0 1 {name=l242 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M42 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l243 lab=t5}
C {lab_pin.sym} 1520 70 0 1 {name=l244 lab=a5m}
C {lab_pin.sym} 1520 130 0 1 {name=l245 lab=vssa}
C {lab_pin.sym} 1520 100 0 1 {name=l246 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1650 0 0 0 {name=M43 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1630 0 0 0 {name=l247 lab=a5m}
C {lab_pin.sym} 1670 30 0 1 {name=l248 lab=t5b}
C {lab_pin.sym} 1670 -30 0 1 {name=l249 lab=vdda}
C {lab_pin.sym} 1670 0 0 1 {name=l250 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1650 100 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1630 100 0 0 {name=l251 lab=a5m}
C {lab_pin.sym} 1670 70 0 1 {name=l252 lab=t5b}
C {lab_pin.sym} 1670 130 0 1 {name=l253 lab=vssa}
C {lab_pin.sym} 1670 100 0 1 {name=l254 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M45 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l255 lab=t5}
C {lab_pin.sym} 1520 430 0 1 {name=l256 lab=b5m}
C {lab_pin.sym} 1520 370 0 1 {name=l257 lab=vdda}
C {lab_pin.sym} 1520 400 0 1 {name=l258 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M46 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l259 lab=t5}
C {lab_pin.sym} 1520 470 0 1 {name=l260 lab=b5m}
C {lab_pin.sym} 1520 530 0 1 {name=l261 lab=vssa}
C {lab_pin.sym} 1520 500 0 1 {name=l262 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1650 400 0 0 {name=M47 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1630 400 0 0 {name=l263 lab=b5m}
C {lab_pin.sym} 1670 430 0 1 {name=l264 lab=d5b}
C {lab_pin.sym} 1670 370 0 1 {name=l265 lab=vdda}
C {lab_pin.sym} 1670 400 0 1 {name=l266 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1650 500 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1630 500 0 0 {name=l267 lab=b5m}
C {lab_pin.sym} 1670 470 0 1 {name=l268 lab=d5b}
C {lab_pin.sym} 1670 530 0 1 {name=l269 lab=vssa}
C {lab_pin.sym} 1670 500 0 1 {name=l270 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M49 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l271 lab=t6}
C {lab_pin.sym} 1820 30 0 1 {name=l272 lab=a6m}
C {lab_pin.sym} 1820 -30 0 1 {name=l273 lab=vdda}
C {lab_pin.sym} 1820 0 0 1 {name=l274 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M50 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l275 lab=t6}
C {lab_pin.sym} 1820 70 0 1 {name=l276 lab=a6m}
C {lab_pin.sym} 1820 130 0 1 {name=l277 lab=vssa}
C {lab_pin.sym} 1820 100 0 1 {name=l278 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1950 0 0 0 {name=M51 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1930 0 0 0 {name=l279 lab=a6m}
C {lab_pin.sym} 1970 30 0 1 {name=l280 lab=t6b}
C {lab_pin.sym} 1970 -30 0 1 {name=l281 lab=vdda}
C {lab_pin.sym} 1970 0 0 1 {name=l282 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1950 100 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1930 100 0 0 {name=l283 lab=a6m}
C {lab_pin.sym} 1970 70 0 1 {name=l284 lab=t6b}
C {lab_pin.sym} 1970 130 0 1 {name=l285 lab=vssa}
C {lab_pin.sym} 1970 100 0 1 {name=l286 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M53 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l287 lab=t6}
C {lab_pin.sym} 1820 430 0 1 {name=l288 lab=b6m}
C {lab_pin.sym} 1820 370 0 1 {name=l289 lab=vdda}
C {lab_pin.sym} 1820 400 0 1 {name=l290 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M54 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 500 0 0 {name=l291 lab=t6}
C {lab_pin.sym} 1820 470 0 1 {name=l292 lab=b6m}
C {lab_pin.sym} 1820 530 0 1 {name=l293 lab=vssa}
C {lab_pin.sym} 1820 500 0 1 {name=l294 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1950 400 0 0 {name=M55 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1930 400 0 0 {name=l295 lab=b6m}
C {lab_pin.sym} 1970 430 0 1 {name=l296 lab=d6b}
C {lab_pin.sym} 1970 370 0 1 {name=l297 lab=vdda}
C {lab_pin.sym} 1970 400 0 1 {name=l298 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1950 500 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1930 500 0 0 {name=l299 lab=b6m}
C {lab_pin.sym} 1970 470 0 1 {name=l300 lab=d6b}
C {lab_pin.sym} 1970 530 0 1 {name=l301 lab=vssa}
C {lab_pin.sym} 1970 500 0 1 {name=l302 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M57 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l303 lab=t7}
C {lab_pin.sym} 2120 30 0 1 {name=l304 lab=a7m}
C {lab_pin.sym} 2120 -30 0 1 {name=l305 lab=vdda}
C {lab_pin.sym} 2120 0 0 1 {name=l306 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M58 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l307 lab=t7}
C {lab_pin.sym} 2120 70 0 1 {name=l308 lab=a7m}
C {lab_pin.sym} 2120 130 0 1 {name=l309 lab=vssa}
C {lab_pin.sym} 2120 100 0 1 {name=l310 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=M59 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 0 0 0 {name=l311 lab=a7m}
C {lab_pin.sym} 2270 30 0 1 {name=l312 lab=t7b}
C {lab_pin.sym} 2270 -30 0 1 {name=l313 lab=vdda}
C {lab_pin.sym} 2270 0 0 1 {name=l314 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2250 100 0 0 {name=M60 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 100 0 0 {name=l315 lab=a7m}
C {lab_pin.sym} 2270 70 0 1 {name=l316 lab=t7b}
C {lab_pin.sym} 2270 130 0 1 {name=l317 lab=vssa}
C {lab_pin.sym} 2270 100 0 1 {name=l318 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=M61 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 400 0 0 {name=l319 lab=t7}
C {lab_pin.sym} 2120 430 0 1 {name=l320 lab=b7m}
C {lab_pin.sym} 2120 370 0 1 {name=l321 lab=vdda}
C {lab_pin.sym} 2120 400 0 1 {name=l322 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M62 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 500 0 0 {name=l323 lab=t7}
C {lab_pin.sym} 2120 470 0 1 {name=l324 lab=b7m}
C {lab_pin.sym} 2120 530 0 1 {name=l325 lab=vssa}
C {lab_pin.sym} 2120 500 0 1 {name=l326 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2250 400 0 0 {name=M63 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 400 0 0 {name=l327 lab=b7m}
C {lab_pin.sym} 2270 430 0 1 {name=l328 lab=d7b}
C {lab_pin.sym} 2270 370 0 1 {name=l329 lab=vdda}
C {lab_pin.sym} 2270 400 0 1 {name=l330 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2250 500 0 0 {name=M64 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 500 0 0 {name=l331 lab=b7m}
C {lab_pin.sym} 2270 470 0 1 {name=l332 lab=d7b}
C {lab_pin.sym} 2270 530 0 1 {name=l333 lab=vssa}
C {lab_pin.sym} 2270 500 0 1 {name=l334 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M65 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l335 lab=t8}
C {lab_pin.sym} 2420 30 0 1 {name=l336 lab=a8m}
C {lab_pin.sym} 2420 -30 0 1 {name=l337 lab=vdda}
C {lab_pin.sym} 2420 0 0 1 {name=l338 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M66 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l339 lab=t8}
C {lab_pin.sym} 2420 70 0 1 {name=l340 lab=a8m}
C {lab_pin.sym} 2420 130 0 1 {name=l341 lab=vssa}
C {lab_pin.sym} 2420 100 0 1 {name=l342 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2550 0 0 0 {name=M67 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2530 0 0 0 {name=l343 lab=a8m}
C {lab_pin.sym} 2570 30 0 1 {name=l344 lab=t8b}
C {lab_pin.sym} 2570 -30 0 1 {name=l345 lab=vdda}
C {lab_pin.sym} 2570 0 0 1 {name=l346 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2550 100 0 0 {name=M68 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2530 100 0 0 {name=l347 lab=a8m}
C {lab_pin.sym} 2570 70 0 1 {name=l348 lab=t8b}
C {lab_pin.sym} 2570 130 0 1 {name=l349 lab=vssa}
C {lab_pin.sym} 2570 100 0 1 {name=l350 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M69 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 400 0 0 {name=l351 lab=t8}
C {lab_pin.sym} 2420 430 0 1 {name=l352 lab=b8m}
C {lab_pin.sym} 2420 370 0 1 {name=l353 lab=vdda}
C {lab_pin.sym} 2420 400 0 1 {name=l354 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=M70 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 500 0 0 {name=l355 lab=t8}
C {lab_pin.sym} 2420 470 0 1 {name=l356 lab=b8m}
C {lab_pin.sym} 2420 530 0 1 {name=l357 lab=vssa}
C {lab_pin.sym} 2420 500 0 1 {name=l358 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2550 400 0 0 {name=M71 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2530 400 0 0 {name=l359 lab=b8m}
C {lab_pin.sym} 2570 430 0 1 {name=l360 lab=d8b}
C {lab_pin.sym} 2570 370 0 1 {name=l361 lab=vdda}
C {lab_pin.sym} 2570 400 0 1 {name=l362 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2550 500 0 0 {name=M72 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2530 500 0 0 {name=l363 lab=b8m}
C {lab_pin.sym} 2570 470 0 1 {name=l364 lab=d8b}
C {lab_pin.sym} 2570 530 0 1 {name=l365 lab=vssa}
C {lab_pin.sym} 2570 500 0 1 {name=l366 lab=vssa}
T {Inverter-input loads on the B outputs that are not ports} -200 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=M73 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 850 0 0 {name=l367 lab=d1b}
C {lab_pin.sym} 20 880 0 1 {name=l368 lab=vdda}
C {lab_pin.sym} 20 820 0 1 {name=l369 lab=vdda}
C {lab_pin.sym} 20 850 0 1 {name=l370 lab=vdda}
T {One inverter input, the load that a port output would see} 70 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 950 0 0 {name=l371 lab=d1b}
C {lab_pin.sym} 20 920 0 1 {name=l372 lab=vssa}
C {lab_pin.sym} 20 980 0 1 {name=l373 lab=vssa}
C {lab_pin.sym} 20 950 0 1 {name=l374 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 850 0 0 {name=M75 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l375 lab=d2b}
C {lab_pin.sym} 320 880 0 1 {name=l376 lab=vdda}
C {lab_pin.sym} 320 820 0 1 {name=l377 lab=vdda}
C {lab_pin.sym} 320 850 0 1 {name=l378 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 950 0 0 {name=l379 lab=d2b}
C {lab_pin.sym} 320 920 0 1 {name=l380 lab=vssa}
C {lab_pin.sym} 320 980 0 1 {name=l381 lab=vssa}
C {lab_pin.sym} 320 950 0 1 {name=l382 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 850 0 0 {name=M77 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 850 0 0 {name=l383 lab=d3b}
C {lab_pin.sym} 620 880 0 1 {name=l384 lab=vdda}
C {lab_pin.sym} 620 820 0 1 {name=l385 lab=vdda}
C {lab_pin.sym} 620 850 0 1 {name=l386 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 950 0 0 {name=M78 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 950 0 0 {name=l387 lab=d3b}
C {lab_pin.sym} 620 920 0 1 {name=l388 lab=vssa}
C {lab_pin.sym} 620 980 0 1 {name=l389 lab=vssa}
C {lab_pin.sym} 620 950 0 1 {name=l390 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 900 850 0 0 {name=M79 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 850 0 0 {name=l391 lab=d4b}
C {lab_pin.sym} 920 880 0 1 {name=l392 lab=vdda}
C {lab_pin.sym} 920 820 0 1 {name=l393 lab=vdda}
C {lab_pin.sym} 920 850 0 1 {name=l394 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 950 0 0 {name=M80 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 950 0 0 {name=l395 lab=d4b}
C {lab_pin.sym} 920 920 0 1 {name=l396 lab=vssa}
C {lab_pin.sym} 920 980 0 1 {name=l397 lab=vssa}
C {lab_pin.sym} 920 950 0 1 {name=l398 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 850 0 0 {name=M81 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 850 0 0 {name=l399 lab=d7b}
C {lab_pin.sym} 1220 880 0 1 {name=l400 lab=vdda}
C {lab_pin.sym} 1220 820 0 1 {name=l401 lab=vdda}
C {lab_pin.sym} 1220 850 0 1 {name=l402 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 950 0 0 {name=M82 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 950 0 0 {name=l403 lab=d7b}
C {lab_pin.sym} 1220 920 0 1 {name=l404 lab=vssa}
C {lab_pin.sym} 1220 980 0 1 {name=l405 lab=vssa}
C {lab_pin.sym} 1220 950 0 1 {name=l406 lab=vssa}
