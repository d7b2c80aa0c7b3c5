v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
L 4 -80 -20 -60 -20 {}
T {d} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ck dir=in}
L 4 -80 0 -60 0 {}
T {ck} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=rn dir=in}
L 4 -80 20 -60 20 {}
T {rn} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
L 4 60 -20 80 -20 {}
T {q} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=qb dir=out}
L 4 60 0 80 0 {}
T {qb} 55 -6 0 1 0.15 0.15 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdda dir=inout}
L 4 -20 -60 -20 -40 {}
T {vdda} -17 -38 0 0 0.15 0.15 {}
B 5 17.5 57.5 22.5 62.5 {name=vssa dir=inout}
L 4 20 60 20 40 {}
T {vssa} 23 26 0 0 0.15 0.15 {}
T {@name} -55 -56 0 0 0.2 0.2 {}
T {dff} -20 -6 0 0 0.2 0.2 {}
