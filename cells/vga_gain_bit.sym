v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname fins=@fins weight=@weight"
template="name=x1 fins=4 weight=2"}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=gain dir=in}
T {gain} -55 -6 0 0 0.2 0.2 {}
L 7 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=srcp dir=inout}
T {srcp} 55 -66 0 1 0.2 0.2 {}
L 7 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=srcn dir=inout}
T {srcn} 55 -26 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=outp dir=inout}
T {outp} 55 14 0 1 0.2 0.2 {}
L 7 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=outn dir=inout}
T {outn} 55 54 0 1 0.2 0.2 {}
L 7 0 -80 0 -100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 5 -75 0 0 0.2 0.2 {}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} 5 60 0 0 0.2 0.2 {}
T {@symname} -55 -40 0 0 0.2 0.2 {}
T {@name} 65 -105 0 0 0.2 0.2 {}
T {fins=@fins} -55 20 0 0 0.15 0.15 {}
T {weight=@weight} -55 35 0 0 0.15 0.15 {}
