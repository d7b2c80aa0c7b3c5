v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 60 -180 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -180 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=t1b dir=in}
L 4 -80 -140 -60 -140 {}
T {t1b} -55 -146 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=t2b dir=in}
L 4 -80 -100 -60 -100 {}
T {t2b} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=t3b dir=in}
L 4 -80 -60 -60 -60 {}
T {t3b} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t4b dir=in}
L 4 -80 -20 -60 -20 {}
T {t4b} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t5b dir=in}
L 4 -80 20 -60 20 {}
T {t5b} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=t6b dir=in}
L 4 -80 60 -60 60 {}
T {t6b} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=t7b dir=in}
L 4 -80 100 -60 100 {}
T {t7b} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=t8b dir=in}
L 4 -80 140 -60 140 {}
T {t8b} -55 134 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=clk_out dir=out}
L 4 60 0 80 0 {}
T {clk_out} 15 -6 0 0 0.15 0.15 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdda dir=inout}
L 4 0 -200 0 -180 {}
B 5 -2.5 197.5 2.5 202.5 {name=vssa dir=inout}
L 4 0 180 0 200 {}
T {@name} -55 -200 0 0 0.2 0.2 {}
T {combiner} -30 185 0 0 0.2 0.2 {}
