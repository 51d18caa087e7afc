v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nf=@nf nf_tail=@nf_tail"
template="name=x1 nf=4 nf_tail=8"}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=fp dir=in}
T {fp} -95 -86 0 0 0.15 0.15 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=fn dir=in}
T {fn} -95 -66 0 0 0.15 0.15 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=bp dir=in}
T {bp} -95 -46 0 0 0.15 0.15 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=bn dir=in}
T {bn} -95 -26 0 0 0.15 0.15 {}
L 4 120 -80 100 -80 {}
B 5 117.5 -82.5 122.5 -77.5 {name=outp dir=out}
T {outp} 95 -86 0 1 0.15 0.15 {}
L 4 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=outn dir=out}
T {outn} 95 -66 0 1 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=weight dir=in}
T {weight} -95 14 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=bias dir=in}
T {bias} -95 54 0 0 0.15 0.15 {}
L 4 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=vdd dir=inout}
T {vdd} 95 54 0 1 0.15 0.15 {}
L 4 120 80 100 80 {}
B 5 117.5 77.5 122.5 82.5 {name=vss dir=inout}
T {vss} 95 74 0 1 0.15 0.15 {}
T {@symname} -95 -125 0 0 0.2 0.2 {}
T {@name} -95 105 0 0 0.2 0.2 {}
T {nf=@nf} 10 -30 0 0 0.15 0.15 {}
T {nf_tail=@nf_tail} 10 -10 0 0 0.15 0.15 {}
