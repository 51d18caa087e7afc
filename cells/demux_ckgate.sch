v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {demux_ckgate} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -200 -95 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 50 0 0 {name=p2 lab=en}
C {opin.sym} 620 -90 0 0 {name=p3 lab=y}
C {iopin.sym} -300 260 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 290 0 0 {name=p5 lab=vss}
B 4 -160 -320 400 170 {dash=5 fill=false}
T {nand of ck and en} -150 -312 0 0 0.3 0.3 {}
C {pfet.sym} 0 -170 0 0 {name=NAP model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 -170 2 0 {name=l1 lab=vdd}
T {ck device at the output end of the stack for speed} 40 -270 0 0 0.15 0.15 {}
C {pfet.sym} 160 -170 0 0 {name=NBP model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 180 -170 2 0 {name=l2 lab=vdd}
T {as NAP} 200 -240 0 0 0.15 0.15 {}
C {nfet.sym} 0 -40 0 0 {name=NAN model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 -40 2 0 {name=l3 lab=vss}
T {stacked pull-down sized up to match the pull-up} 40 10 0 0 0.15 0.15 {}
C {nfet.sym} 0 60 0 0 {name=NBN model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 60 2 0 {name=l4 lab=vss}
T {as NAN} 40 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 -220 0 0 {name=l5 lab=vdd}
C {lab_wire.sym} 20 0 0 0 {name=l6 lab=stack}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 140 -170 0 0 {name=l8 lab=en}
B 4 420 -320 700 170 {dash=5 fill=false}
T {driver} 430 -312 0 0 0.3 0.3 {}
C {pfet.sym} 500 -170 0 0 {name=NDP model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 520 -170 2 0 {name=l9 lab=vdd}
T {drives up to ten flip-flop clock pins} 440 -270 0 0 0.15 0.15 {}
C {nfet.sym} 500 -10 0 0 {name=NDN model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 520 -10 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 20 0 0 {name=l12 lab=vss}
C {lab_wire.sym} 300 -100 0 0 {name=l13 lab=yb}
B 4 -160 190 400 400 {dash=5 fill=false}
T {wire loads} -150 198 0 0 0.25 0.25 {}
C {capa.sym} 0 300 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 270 0 0 {name=l14 lab=yb}
C {lab_pin.sym} 0 330 0 0 {name=l15 lab=vss}
C {capa.sym} 120 300 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 120 270 0 0 {name=l16 lab=stack}
C {lab_pin.sym} 120 330 0 0 {name=l17 lab=vss}
C {capa.sym} 240 300 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 240 270 0 0 {name=l18 lab=y}
C {lab_pin.sym} 240 330 0 0 {name=l19 lab=vss}
N 20 -220 20 -200 {lab=vdd}
N 20 -220 100 -220 {lab=vdd}
N 100 -220 180 -220 {lab=vdd}
N 180 -220 180 -200 {lab=vdd}
N 20 -140 20 -100 {lab=yb}
N 20 -100 180 -100 {lab=yb}
N 180 -140 180 -100 {lab=yb}
N 20 -100 20 -70 {lab=yb}
N 20 -10 20 0 {lab=stack}
N 20 0 20 30 {lab=stack}
N -60 -170 -20 -170 {lab=ck}
N -60 -170 -60 -95 {lab=ck}
N -60 -95 -60 -40 {lab=ck}
N -60 -40 -20 -40 {lab=ck}
N -200 -95 -60 -95 {lab=ck}
N -200 60 -20 60 {lab=en}
N -200 50 -200 60 {lab=en}
N 180 -100 300 -100 {lab=yb}
N 300 -100 460 -100 {lab=yb}
N 460 -170 480 -170 {lab=yb}
N 460 -170 460 -100 {lab=yb}
N 460 -100 460 -10 {lab=yb}
N 460 -10 480 -10 {lab=yb}
N 520 -140 520 -90 {lab=y}
N 520 -90 520 -40 {lab=y}
N 520 -90 620 -90 {lab=y}
