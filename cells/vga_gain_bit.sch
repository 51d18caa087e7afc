v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 150 0 0 {name=p5 lab=gain}
C {iopin.sym} 220 -60 0 0 {name=p1 lab=srcp}
C {iopin.sym} 220 340 0 0 {name=p2 lab=srcn}
C {iopin.sym} 960 -60 0 0 {name=p3 lab=outp}
C {iopin.sym} 960 340 0 0 {name=p4 lab=outn}
C {iopin.sym} 40 500 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 530 0 0 {name=p7 lab=vss}
T {vga_gain_bit: degeneration and shunt of one gain bit} 0 -300 0 0 0.4 0.4 {}
T {fins and weight double from bit to bit. A full branch is 7 kOhm of degeneration or 4 kOhm of shunt, divided by weight} 0 -250 0 0 0.2 0.2 {}
B 4 140 -190 820 400 {dash=5}
T {degeneration bank, conductance rises with the code} 160 -180 0 0 0.3 0.3 {}
N 220 -60 220 0 {lab=srcp}
C {res.sym} 220 30 0 0 {name=RDP value="\{7k*rscale/weight\}"}
T {half of the branch of this gain bit} 420 20 0 0 0.15 0.15 {}
N 220 60 220 90 {lab=degp}
N 220 90 220 120 {lab=degp}
N 220 90 340 90 {lab=degp}
C {lab_wire.sym} 290 90 0 0 {name=l1 lab=degp}
C {capa.sym} 340 120 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 340 150 2 0 {name=l2 lab=vss}
C {nfet.sym} 200 150 0 0 {name=NDEG model=nmos_lvt l=21n nfin=fins}
C {lab_pin.sym} 220 150 2 0 {name=l3 lab=vss}
T {switch scaled with the weight of this gain bit} 420 145 0 0 0.15 0.15 {}
N 220 180 220 210 {lab=degn}
N 220 210 220 240 {lab=degn}
N 220 210 340 210 {lab=degn}
C {lab_wire.sym} 290 210 0 0 {name=l4 lab=degn}
C {capa.sym} 340 240 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 340 270 2 0 {name=l5 lab=vss}
C {res.sym} 220 270 0 0 {name=RDN value="\{7k*rscale/weight\}"}
T {half of the branch of this gain bit} 420 265 0 0 0.15 0.15 {}
N 220 300 220 340 {lab=srcn}
B 4 860 -190 1640 400 {dash=5}
T {shunt bank across the outputs, conductance falls with the code} 880 -180 0 0 0.3 0.3 {}
N 960 -60 960 0 {lab=outp}
C {res.sym} 960 30 0 0 {name=RSP value="\{4k*rscale/weight\}"}
T {half of the shunt of this gain bit} 1160 20 0 0 0.15 0.15 {}
N 960 60 960 90 {lab=shp}
N 960 90 960 120 {lab=shp}
N 960 90 1080 90 {lab=shp}
C {lab_wire.sym} 1030 90 0 0 {name=l6 lab=shp}
C {capa.sym} 1080 120 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 150 2 0 {name=l7 lab=vss}
C {pfet.sym} 940 150 0 0 {name=NSH model=pmos_lvt l=21n nfin=fins}
C {lab_pin.sym} 960 150 2 0 {name=l8 lab=vdd}
T {on when this gain bit is low, scaled with its weight} 1160 145 0 0 0.15 0.15 {}
N 960 180 960 210 {lab=shn}
N 960 210 960 240 {lab=shn}
N 960 210 1080 210 {lab=shn}
C {lab_wire.sym} 1030 210 0 0 {name=l9 lab=shn}
C {capa.sym} 1080 240 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 270 2 0 {name=l10 lab=vss}
C {res.sym} 960 270 0 0 {name=RSN value="\{4k*rscale/weight\}"}
T {half of the shunt of this gain bit} 1160 265 0 0 0.15 0.15 {}
N 960 300 960 340 {lab=outn}
N 40 150 100 150 {lab=gain}
N 100 150 180 150 {lab=gain}
N 100 150 100 440 {lab=gain}
N 100 440 840 440 {lab=gain}
N 840 440 840 150 {lab=gain}
N 840 150 920 150 {lab=gain}
