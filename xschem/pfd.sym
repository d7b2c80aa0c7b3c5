v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ref dir=in}
L 4 -80 -30 -60 -30 {}
T {ref} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=fb dir=in}
L 4 -80 -10 -60 -10 {}
T {fb} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=en dir=in}
L 4 -80 10 -60 10 {}
T {en} -55 4 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=up dir=out}
L 4 60 -30 80 -30 {}
T {up} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=upb dir=out}
L 4 60 -10 80 -10 {}
T {upb} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=dn dir=out}
L 4 60 10 80 10 {}
T {dn} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=dnb dir=out}
L 4 60 30 80 30 {}
T {dnb} 55 24 0 1 0.15 0.15 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vdda dir=inout}
L 4 -20 -70 -20 -50 {}
T {vdda} -17 -48 0 0 0.15 0.15 {}
B 5 17.5 67.5 22.5 72.5 {name=vssa dir=inout}
L 4 20 70 20 50 {}
T {vssa} 23 36 0 0 0.15 0.15 {}
T {@name} -55 -66 0 0 0.2 0.2 {}
T {pfd} -20 -6 0 0 0.2 0.2 {}
