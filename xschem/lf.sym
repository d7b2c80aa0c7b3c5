v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
B 5 -22.5 47.5 -17.5 52.5 {name=vctrl dir=inout}
L 4 -20 50 -20 30 {}
T {vctrl} -17 16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=preset dir=in}
L 4 -80 -10 -60 -10 {}
T {preset} -55 -16 0 0 0.15 0.15 {}
B 5 17.5 -52.5 22.5 -47.5 {name=vdda dir=inout}
L 4 20 -50 20 -30 {}
T {vdda} 23 -28 0 0 0.15 0.15 {}
B 5 57.5 47.5 62.5 52.5 {name=vssa dir=inout}
L 4 60 50 60 30 {}
T {vssa} 63 16 0 0 0.15 0.15 {}
T {@name} -55 -46 0 0 0.2 0.2 {}
T {lf} -20 -6 0 0 0.2 0.2 {}
