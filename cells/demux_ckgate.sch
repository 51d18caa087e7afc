v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {demux_ckgate} -600 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -600 20 0 0 {name=p2 lab=en}
C {opin.sym} -600 40 0 0 {name=p3 lab=y}
C {iopin.sym} -600 60 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 80 0 0 {name=p5 lab=vss}
T {nand of ck and en} -20 -130 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NAP model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=yb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {ck device at the output end of the stack for speed} 40 -70 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=NBP model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=yb}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {as MAP} 440 -70 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=NAN model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=yb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=stack}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {stacked pull-down sized up to match the pull-up} 840 -70 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=NBN model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=stack}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {as MAN} 1240 -70 0 0 0.2 0.2 {}
T {driver} -20 270 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=NDP model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=yb}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=y}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vdd}
T {drives up to ten flip-flop clock pins} 40 330 0 0 0.2 0.2 {}
C {nfet.sym} 400 400 0 0 {name=NDN model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=y}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=yb}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
T {wire loads} -20 670 0 0 0.3 0.3 {}
C {capa.sym} 0 800 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 770 0 0 {name=l25 lab=yb}
C {lab_pin.sym} 0 830 0 0 {name=l26 lab=vss}
C {capa.sym} 160 800 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 770 0 0 {name=l27 lab=stack}
C {lab_pin.sym} 160 830 0 0 {name=l28 lab=vss}
C {capa.sym} 320 800 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 770 0 0 {name=l29 lab=y}
C {lab_pin.sym} 320 830 0 0 {name=l30 lab=vss}
