v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_flat} -600 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 20 0 0 {name=p2 lab=inn}
C {opin.sym} -600 40 0 0 {name=p3 lab=outp}
C {opin.sym} -600 60 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 80 0 0 {name=p5 lab=en}
C {ipin.sym} -600 100 0 0 {name=p6 lab=ibias}
C {iopin.sym} -600 120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 140 0 0 {name=p8 lab=vss}
T {bias and enable} -20 -130 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=5}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 uA at about 4 uA a fin, the tail density} 40 -70 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {passes the mirror gate while enabled} 440 -70 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=bias}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {grounds the mirror gate when disabled} 840 -70 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=N4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {minimum inverter for enb} 1240 -70 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=N5 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {degenerated pair} -20 270 0 0 0.3 0.3 {}
C {nfet.sym} 0 400 0 0 {name=N6 model=nmos_lvt l=21n nfin=100}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=sp}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=bias}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=vss}
T {split tail, 20x the diode} 40 330 0 0 0.2 0.2 {}
C {nfet.sym} 400 400 0 0 {name=N7 model=nmos_lvt l=21n nfin=100}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=sn}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=bias}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vss}
C {nfet.sym} 800 400 0 0 {name=N8 model=nmos_slvt l=21n nfin=96}
C {lab_pin.sym} 820 370 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 780 400 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 820 430 0 0 {name=l31 lab=sp}
C {lab_pin.sym} 820 400 0 0 {name=l32 lab=vss}
T {slvt for source headroom at 0.665 V, 4 uA a fin for gm/Id near 14} 840 330 0 0 0.2 0.2 {}
C {nfet.sym} 1200 400 0 0 {name=N9 model=nmos_slvt l=21n nfin=96}
C {lab_pin.sym} 1220 370 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 1220 430 0 0 {name=l35 lab=sn}
C {lab_pin.sym} 1220 400 0 0 {name=l36 lab=vss}
C {res.sym} 1600 400 0 0 {name=R1 value="\{400*rscale\}"}
C {lab_pin.sym} 1600 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1600 430 0 0 {name=l38 lab=outp}
T {load, I x R = 160 mV sets the output common mode} 1620 330 0 0 0.2 0.2 {}
C {res.sym} 2000 400 0 0 {name=R2 value="\{400*rscale\}"}
C {lab_pin.sym} 2000 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2000 430 0 0 {name=l40 lab=outn}
C {res.sym} 0 700 0 0 {name=R3 value="\{1333*rscale\}"}
C {lab_pin.sym} 0 670 0 0 {name=l41 lab=sp}
C {lab_pin.sym} 0 730 0 0 {name=l42 lab=sn}
T {same DC degeneration as ctle_boost, so both paths keep one DC gain at every corner} 20 630 0 0 0.2 0.2 {}
C {capa.sym} 400 700 0 0 {name=C1 value="\{6f*cscale\}"}
C {lab_pin.sym} 400 670 0 0 {name=l43 lab=sp}
C {lab_pin.sym} 400 730 0 0 {name=l44 lab=sn}
T {small zero that cancels the parasitic poles of the flat path} 420 630 0 0 0.2 0.2 {}
T {wire loads} -20 970 0 0 0.3 0.3 {}
C {capa.sym} 0 1100 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1070 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 0 1130 0 0 {name=l46 lab=vss}
C {capa.sym} 160 1100 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 1070 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 160 1130 0 0 {name=l48 lab=vss}
C {capa.sym} 320 1100 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 1070 0 0 {name=l49 lab=sp}
C {lab_pin.sym} 320 1130 0 0 {name=l50 lab=vss}
C {capa.sym} 480 1100 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 1070 0 0 {name=l51 lab=sn}
C {lab_pin.sym} 480 1130 0 0 {name=l52 lab=vss}
C {capa.sym} 640 1100 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 1070 0 0 {name=l53 lab=bias}
C {lab_pin.sym} 640 1130 0 0 {name=l54 lab=vss}
C {capa.sym} 800 1100 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 1070 0 0 {name=l55 lab=enb}
C {lab_pin.sym} 800 1130 0 0 {name=l56 lab=vss}
