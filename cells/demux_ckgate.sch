v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 20 0 0 {name=p2 lab=en}
C {opin.sym} -400 40 0 0 {name=p3 lab=y}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vss}
T {nand of ck and en} -20 -110 0 0 0.25 0.25 {}
C {pmos4.sym} 0 0 0 0 {name=MAP model=pmos_lvt l=21n extra="nfin=3"}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=yb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {ck device at the output end of the stack for speed} 40 -60 0 0 0.15 0.15 {}
C {pmos4.sym} 420 0 0 0 {name=MBP model=pmos_lvt l=21n extra="nfin=3"}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=yb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 440 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vdd}
T {as MAP} 460 -60 0 0 0.15 0.15 {}
C {nmos4.sym} 840 0 0 0 {name=MAN model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=yb}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=stack}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {stacked pull-down sized up to match the pull-up} 880 -60 0 0 0.15 0.15 {}
C {nmos4.sym} 1260 0 0 0 {name=MBN model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=stack}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {as MAN} 1300 -60 0 0 0.15 0.15 {}
T {driver} -20 110 0 0 0.25 0.25 {}
C {pmos4.sym} 0 220 0 0 {name=MDP model=pmos_lvt l=21n extra="nfin=6"}
C {lab_pin.sym} 20 250 0 0 {name=l17 lab=y}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=yb}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
T {drives up to ten flip-flop clock pins} 40 160 0 0 0.15 0.15 {}
C {nmos4.sym} 420 220 0 0 {name=MDN model=nmos_lvt l=21n extra="nfin=6"}
C {lab_pin.sym} 440 190 0 0 {name=l21 lab=y}
C {lab_pin.sym} 400 220 0 0 {name=l22 lab=yb}
C {lab_pin.sym} 440 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 440 220 0 0 {name=l24 lab=vss}
T {wire loads} -20 330 0 0 0.25 0.25 {}
C {capa.sym} 0 440 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 410 0 0 {name=l25 lab=yb}
C {lab_pin.sym} 0 470 0 0 {name=l26 lab=vss}
C {capa.sym} 120 440 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 120 410 0 0 {name=l27 lab=stack}
C {lab_pin.sym} 120 470 0 0 {name=l28 lab=vss}
C {capa.sym} 240 440 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 240 410 0 0 {name=l29 lab=y}
C {lab_pin.sym} 240 470 0 0 {name=l30 lab=vss}
