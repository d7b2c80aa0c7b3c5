v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in dir=in}
L 4 -80 -30 -60 -30 {}
T {in} -55 -36 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=out dir=out}
L 4 60 -30 80 -30 {}
T {out} 55 -36 0 1 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vctrl dir=in}
L 4 -80 -10 -60 -10 {}
T {vctrl} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=en dir=in}
L 4 -80 10 -60 10 {}
T {en} -55 4 0 0 0.15 0.15 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vdda dir=inout}
L 4 -20 -70 -20 -50 {}
T {vdda} -16 -46 0 0 0.15 0.15 {}
B 5 17.5 67.5 22.5 72.5 {name=vssa dir=inout}
L 4 20 70 20 50 {}
T {vssa} 24 34 0 0 0.15 0.15 {}
T {dcell} -40 -6 0 0 0.2 0.2 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
