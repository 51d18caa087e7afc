v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nf=@nf"
template="name=x1 nf=1"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 -40 60 -40 80 {}
L 4 40 60 40 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=isink dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=code dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=en_b dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=vdac dir=in}
B 5 37.5 -82.5 42.5 -77.5 {name=vdd dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {isink} -36 -56 0 0 0.15 0.15 {}
T {vdd} 36 -56 0 1 0.15 0.15 {}
T {code} -56 -26 0 0 0.15 0.15 {}
T {en_b} -56 14 0 0 0.15 0.15 {}
T {vdac} -36 44 0 0 0.15 0.15 {}
T {vss} 36 44 0 1 0.15 0.15 {}
T {@name} 65 -30 0 0 0.2 0.2 {}
T {@symname} -20 -14 0 0 0.15 0.15 {}
T {nf=@nf} -20 0 0 0 0.2 0.2 {}
