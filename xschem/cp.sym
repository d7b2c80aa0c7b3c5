v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=up dir=in}
L 4 -80 -40 -60 -40 {}
T {up} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=upb dir=in}
L 4 -80 -20 -60 -20 {}
T {upb} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=dn dir=in}
L 4 -80 0 -60 0 {}
T {dn} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=dnb dir=in}
L 4 -80 20 -60 20 {}
T {dnb} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
L 4 -80 40 -60 40 {}
T {en} -55 34 0 0 0.15 0.15 {}
B 5 -22.5 77.5 -17.5 82.5 {name=vctrl dir=inout}
L 4 -20 80 -20 60 {}
T {vctrl} -17 46 0 0 0.15 0.15 {}
B 5 17.5 -82.5 22.5 -77.5 {name=vdda dir=inout}
L 4 20 -80 20 -60 {}
T {vdda} 23 -58 0 0 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=vssa dir=inout}
L 4 60 80 60 60 {}
T {vssa} 63 46 0 0 0.15 0.15 {}
T {@name} -55 -76 0 0 0.2 0.2 {}
T {cp} -20 -6 0 0 0.2 0.2 {}
