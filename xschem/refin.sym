v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ref dir=in}
L 4 -80 -20 -60 -20 {}
T {ref} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=run dir=in}
L 4 -80 0 -60 0 {}
T {run} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=line_in dir=out}
L 4 60 -20 80 -20 {}
T {line_in} 55 -26 0 1 0.15 0.15 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdda dir=inout}
L 4 -20 -60 -20 -40 {}
T {vdda} -16 -36 0 0 0.15 0.15 {}
B 5 17.5 57.5 22.5 62.5 {name=vssa dir=inout}
L 4 20 60 20 40 {}
T {vssa} 24 24 0 0 0.15 0.15 {}
T {refin} -40 -6 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
