v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=fb}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=en}
C {opin.sym} -500 -180 0 0 {name=p4 lab=up}
C {opin.sym} -500 -140 0 0 {name=p5 lab=upb}
C {opin.sym} -500 -100 0 0 {name=p6 lab=dn}
C {opin.sym} -500 -60 0 0 {name=p7 lab=dnb}
C {iopin.sym} -500 -20 0 0 {name=p8 lab=vdda}
C {iopin.sym} -500 20 0 0 {name=p9 lab=vssa}
T {arming flop, then up and dn flops} 0 0 0 0 0.25 0.25 {}
C {dff.sym} 300 0 0 0 {name=x1}
C {lab_pin.sym} 220 -20 0 0 {name=l1 lab=en}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=refd}
C {lab_pin.sym} 220 20 0 0 {name=l3 lab=en}
C {lab_pin.sym} 380 -20 0 1 {name=l4 lab=armed}
C {lab_pin.sym} 380 0 0 1 {name=l5 lab=armedb}
C {lab_pin.sym} 280 -60 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 320 60 0 1 {name=l7 lab=vssa}
T {arms on the first ref edge after en rises} 240 80 0 0 0.15 0.15 {}
C {dff.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 520 -20 0 0 {name=l8 lab=vdda}
C {lab_pin.sym} 520 0 0 0 {name=l9 lab=refd}
C {lab_pin.sym} 520 20 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 680 -20 0 1 {name=l11 lab=qu}
C {lab_pin.sym} 680 0 0 1 {name=l12 lab=qub}
C {lab_pin.sym} 580 -60 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 620 60 0 1 {name=l14 lab=vssa}
T {up flop} 540 80 0 0 0.15 0.15 {}
C {dff.sym} 900 0 0 0 {name=x3}
C {lab_pin.sym} 820 -20 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=fbd}
C {lab_pin.sym} 820 20 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 980 -20 0 1 {name=l18 lab=qd}
C {lab_pin.sym} 980 0 0 1 {name=l19 lab=qdb}
C {lab_pin.sym} 880 -60 0 1 {name=l20 lab=vdda}
C {lab_pin.sym} 920 60 0 1 {name=l21 lab=vssa}
T {dn flop} 840 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M1 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=fbd}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=fbdummy}
C {lab_pin.sym} 1220 -30 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} 1220 0 0 1 {name=l25 lab=vdda}
T {dummy, fbd sees the arming flop's clock load, L 0.18 as in dff} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=fbd}
C {lab_pin.sym} 1520 -30 0 1 {name=l27 lab=fbdummy}
C {lab_pin.sym} 1520 30 0 1 {name=l28 lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l29 lab=vssa}
T {dummy, fbd sees the arming flop's clock load} 1540 40 0 0 0.15 0.15 {}
T {reset: AOI21 of qu and qd, or disarmed} 0 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M3 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 220 0 0 {name=l30 lab=qu}
C {lab_pin.sym} 320 250 0 1 {name=l31 lab=ap}
C {lab_pin.sym} 320 190 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 320 220 0 1 {name=l33 lab=vdda}
T {weak, holds the reset until both flops have settled} 340 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=M4 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 220 0 0 {name=l34 lab=qd}
C {lab_pin.sym} 620 250 0 1 {name=l35 lab=ap}
C {lab_pin.sym} 620 190 0 1 {name=l36 lab=vdda}
C {lab_pin.sym} 620 220 0 1 {name=l37 lab=vdda}
T {weak, holds the reset until both flops have settled} 640 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=M5 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 220 0 0 {name=l38 lab=armedb}
C {lab_pin.sym} 920 250 0 1 {name=l39 lab=rst}
C {lab_pin.sym} 920 190 0 1 {name=l40 lab=ap}
C {lab_pin.sym} 920 220 0 1 {name=l41 lab=vdda}
T {weak, holds the reset until both flops have settled} 940 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M6 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 220 0 0 {name=l42 lab=qu}
C {lab_pin.sym} 1220 190 0 1 {name=l43 lab=rst}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=an}
C {lab_pin.sym} 1220 220 0 1 {name=l45 lab=vssa}
T {sets the reset pulse with the flops, 1.4 centres it in 120 to 200 ps} 1240 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=M7 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 220 0 0 {name=l46 lab=qd}
C {lab_pin.sym} 1520 190 0 1 {name=l47 lab=an}
C {lab_pin.sym} 1520 250 0 1 {name=l48 lab=vssa}
C {lab_pin.sym} 1520 220 0 1 {name=l49 lab=vssa}
T {sets the reset pulse with the flops, 1.4 centres it in 120 to 200 ps} 1540 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M8 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 220 0 0 {name=l50 lab=armedb}
C {lab_pin.sym} 1820 190 0 1 {name=l51 lab=rst}
C {lab_pin.sym} 1820 250 0 1 {name=l52 lab=vssa}
C {lab_pin.sym} 1820 220 0 1 {name=l53 lab=vssa}
T {sets the reset pulse with the flops, 1.4 centres it in 120 to 200 ps} 1840 260 0 0 0.15 0.15 {}
T {outputs, each complement one inverter after its output} 0 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 440 0 0 {name=l54 lab=qu}
C {lab_pin.sym} 320 470 0 1 {name=l55 lab=qu1}
C {lab_pin.sym} 320 410 0 1 {name=l56 lab=vdda}
C {lab_pin.sym} 320 440 0 1 {name=l57 lab=vdda}
T {first stage, small} 340 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 440 0 0 {name=l58 lab=qu}
C {lab_pin.sym} 620 410 0 1 {name=l59 lab=qu1}
C {lab_pin.sym} 620 470 0 1 {name=l60 lab=vssa}
C {lab_pin.sym} 620 440 0 1 {name=l61 lab=vssa}
T {first stage, small} 640 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=M11 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 440 0 0 {name=l62 lab=qu1}
C {lab_pin.sym} 920 470 0 1 {name=l63 lab=up}
C {lab_pin.sym} 920 410 0 1 {name=l64 lab=vdda}
C {lab_pin.sym} 920 440 0 1 {name=l65 lab=vdda}
T {drives up, L 0.18: off in sleep} 940 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 440 0 0 {name=l66 lab=qu1}
C {lab_pin.sym} 1220 410 0 1 {name=l67 lab=up}
C {lab_pin.sym} 1220 470 0 1 {name=l68 lab=vssa}
C {lab_pin.sym} 1220 440 0 1 {name=l69 lab=vssa}
T {drives up} 1240 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 440 0 0 {name=l78 lab=up}
C {lab_pin.sym} 2120 470 0 1 {name=l79 lab=upb}
C {lab_pin.sym} 2120 410 0 1 {name=l80 lab=vdda}
C {lab_pin.sym} 2120 440 0 1 {name=l81 lab=vdda}
T {upb inverts up itself: a pass-gate path from qu moved the up switch window by 50 ps from -40 to 85 C at slow} 2140 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 440 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 440 0 0 {name=l82 lab=up}
C {lab_pin.sym} 2420 410 0 1 {name=l83 lab=upb}
C {lab_pin.sym} 2420 470 0 1 {name=l84 lab=vssa}
C {lab_pin.sym} 2420 440 0 1 {name=l85 lab=vssa}
T {drives the up switch} 2440 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l86 lab=qd}
C {lab_pin.sym} 20 690 0 1 {name=l87 lab=qd1}
C {lab_pin.sym} 20 630 0 1 {name=l88 lab=vdda}
C {lab_pin.sym} 20 660 0 1 {name=l89 lab=vdda}
T {first stage, small} 40 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 660 0 0 {name=l90 lab=qd}
C {lab_pin.sym} 320 630 0 1 {name=l91 lab=qd1}
C {lab_pin.sym} 320 690 0 1 {name=l92 lab=vssa}
C {lab_pin.sym} 320 660 0 1 {name=l93 lab=vssa}
T {first stage, small} 340 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=M19 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 660 0 0 {name=l94 lab=qd1}
C {lab_pin.sym} 620 690 0 1 {name=l95 lab=dn}
C {lab_pin.sym} 620 630 0 1 {name=l96 lab=vdda}
C {lab_pin.sym} 620 660 0 1 {name=l97 lab=vdda}
T {drives the dn switch, L 0.18: off in sleep} 640 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 660 0 0 {name=l98 lab=qd1}
C {lab_pin.sym} 920 630 0 1 {name=l99 lab=dn}
C {lab_pin.sym} 920 690 0 1 {name=l100 lab=vssa}
C {lab_pin.sym} 920 660 0 1 {name=l101 lab=vssa}
T {drives the dn switch} 940 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 660 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 1820 690 0 1 {name=l111 lab=dnb}
C {lab_pin.sym} 1820 630 0 1 {name=l112 lab=vdda}
C {lab_pin.sym} 1820 660 0 1 {name=l113 lab=vdda}
T {dnb inverts dn, as upb does up} 1840 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 660 0 0 {name=l114 lab=dn}
C {lab_pin.sym} 2120 630 0 1 {name=l115 lab=dnb}
C {lab_pin.sym} 2120 690 0 1 {name=l116 lab=vssa}
C {lab_pin.sym} 2120 660 0 1 {name=l117 lab=vssa}
T {drives the dn dummy} 2140 700 0 0 0.15 0.15 {}
T {flop clocks, ref held back against the pump offset} 0 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=M25 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1100 0 0 {name=l201 lab=ref}
C {lab_pin.sym} 320 1130 0 1 {name=l202 lab=refm}
C {lab_pin.sym} 320 1070 0 1 {name=l203 lab=vdda}
C {lab_pin.sym} 320 1100 0 1 {name=l204 lab=vdda}
T {first stage, L 0.18 for sleep leakage} 340 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l205 lab=ref}
C {lab_pin.sym} 620 1070 0 1 {name=l206 lab=refm}
C {lab_pin.sym} 620 1130 0 1 {name=l207 lab=vssa}
C {lab_pin.sym} 620 1100 0 1 {name=l208 lab=vssa}
T {first stage, minimum} 640 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=M27 L=0.18 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1100 0 0 {name=l209 lab=refm}
C {lab_pin.sym} 920 1130 0 1 {name=l210 lab=refd}
C {lab_pin.sym} 920 1070 0 1 {name=l211 lab=vdda}
C {lab_pin.sym} 920 1100 0 1 {name=l212 lab=vdda}
T {drives the up flop, L 0.18 for sleep leakage} 940 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=l213 lab=refm}
C {lab_pin.sym} 1220 1070 0 1 {name=l214 lab=refd}
C {lab_pin.sym} 1220 1130 0 1 {name=l215 lab=vssa}
C {lab_pin.sym} 1220 1100 0 1 {name=l216 lab=vssa}
T {drives the up flop} 1240 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=M29 L=0.7 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1100 0 0 {name=l217 lab=refm}
C {lab_pin.sym} 1520 1070 0 1 {name=l218 lab=vssa}
C {lab_pin.sym} 1520 1130 0 1 {name=l219 lab=vssa}
C {lab_pin.sym} 1520 1100 0 1 {name=l220 lab=vssa}
T {gate load, holds ref back by about 23 ps at tt} 1540 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1320 0 0 {name=M30 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1320 0 0 {name=l221 lab=fb}
C {lab_pin.sym} 320 1350 0 1 {name=l222 lab=fbm}
C {lab_pin.sym} 320 1290 0 1 {name=l223 lab=vdda}
C {lab_pin.sym} 320 1320 0 1 {name=l224 lab=vdda}
T {first stage, L 0.18 for sleep leakage} 340 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1320 0 0 {name=l225 lab=fb}
C {lab_pin.sym} 620 1290 0 1 {name=l226 lab=fbm}
C {lab_pin.sym} 620 1350 0 1 {name=l227 lab=vssa}
C {lab_pin.sym} 620 1320 0 1 {name=l228 lab=vssa}
T {first stage, minimum} 640 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1320 0 0 {name=M32 L=0.18 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1320 0 0 {name=l229 lab=fbm}
C {lab_pin.sym} 920 1350 0 1 {name=l230 lab=fbd}
C {lab_pin.sym} 920 1290 0 1 {name=l231 lab=vdda}
C {lab_pin.sym} 920 1320 0 1 {name=l232 lab=vdda}
T {drives the dn flop, L 0.18 for sleep leakage} 940 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1320 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1320 0 0 {name=l233 lab=fbm}
C {lab_pin.sym} 1220 1290 0 1 {name=l234 lab=fbd}
C {lab_pin.sym} 1220 1350 0 1 {name=l235 lab=vssa}
C {lab_pin.sym} 1220 1320 0 1 {name=l236 lab=vssa}
T {drives the dn flop} 1240 1360 0 0 0.15 0.15 {}
