v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname fins=@fins top=@top"
template="name=x1 fins=1 top=2"}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 -60 -40 -80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=bit dir=in}
T {bit} -55 -46 0 0 0.2 0.2 {}
L 7 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=sign dir=in}
T {sign} -55 -6 0 0 0.2 0.2 {}
L 7 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sign_b dir=in}
T {sign_b} -55 34 0 0 0.2 0.2 {}
L 7 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=intp dir=inout}
T {intp} 55 -46 0 1 0.2 0.2 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=intn dir=inout}
T {intn} 55 -6 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=tail dir=inout}
T {tail} 55 34 0 1 0.2 0.2 {}
L 7 0 -80 0 -100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 5 -75 0 0 0.2 0.2 {}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} 5 60 0 0 0.2 0.2 {}
T {@symname} -55 -70 0 0 0.15 0.15 {}
T {@name} 65 -105 0 0 0.2 0.2 {}
T {fins=@fins} -30 55 0 0 0.15 0.15 {}
T {top=@top} -30 66 0 0 0.15 0.15 {}
