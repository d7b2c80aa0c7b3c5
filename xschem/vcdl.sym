v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -150 60 -150 60 150 -60 150 -60 -150 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=line_in dir=in}
L 4 -80 -130 -60 -130 {}
T {line_in} -55 -136 0 0 0.15 0.15 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=vctrl dir=in}
L 4 -80 -110 -60 -110 {}
T {vctrl} -55 -116 0 0 0.15 0.15 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=en dir=in}
L 4 -80 -90 -60 -90 {}
T {en} -55 -96 0 0 0.15 0.15 {}
B 5 77.5 -132.5 82.5 -127.5 {name=t0b dir=out}
L 4 60 -130 80 -130 {}
T {t0b} 55 -136 0 1 0.15 0.15 {}
B 5 77.5 -112.5 82.5 -107.5 {name=t1b dir=out}
L 4 60 -110 80 -110 {}
T {t1b} 55 -116 0 1 0.15 0.15 {}
B 5 77.5 -92.5 82.5 -87.5 {name=t2b dir=out}
L 4 60 -90 80 -90 {}
T {t2b} 55 -96 0 1 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=t3b dir=out}
L 4 60 -70 80 -70 {}
T {t3b} 55 -76 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=t4b dir=out}
L 4 60 -50 80 -50 {}
T {t4b} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=t5b dir=out}
L 4 60 -30 80 -30 {}
T {t5b} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=t6b dir=out}
L 4 60 -10 80 -10 {}
T {t6b} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=t7b dir=out}
L 4 60 10 80 10 {}
T {t7b} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=t8b dir=out}
L 4 60 30 80 30 {}
T {t8b} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=d0b dir=out}
L 4 60 50 80 50 {}
T {d0b} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=d5b dir=out}
L 4 60 70 80 70 {}
T {d5b} 55 64 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=d6b dir=out}
L 4 60 90 80 90 {}
T {d6b} 55 84 0 1 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=d8b dir=out}
L 4 60 110 80 110 {}
T {d8b} 55 104 0 1 0.15 0.15 {}
B 5 -22.5 -172.5 -17.5 -167.5 {name=vdda dir=inout}
L 4 -20 -170 -20 -150 {}
T {vdda} -16 -146 0 0 0.15 0.15 {}
B 5 17.5 167.5 22.5 172.5 {name=vssa dir=inout}
L 4 20 170 20 150 {}
T {vssa} 24 134 0 0 0.15 0.15 {}
T {vcdl} -40 -6 0 0 0.2 0.2 {}
T {@name} -60 -170 0 0 0.2 0.2 {}
