v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_ref} -600 -520 0 0 0.4 0.4 {}
C {opin.sym} 2500 -300 0 0 {name=p1 lab=out}
C {ipin.sym} -120 760 0 0 {name=p2 lab=hold}
C {ipin.sym} -120 580 0 0 {name=p3 lab=en}
C {iopin.sym} -600 700 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 730 0 0 {name=p5 lab=vss}
B 4 -500 -400 1480 380 {dash=5 fill=false}
T {replica amplifier} -490 -392 0 0 0.3 0.3 {}
C {pfet.sym} 0 -70 0 0 {name=N1p model=pmos_slvt l=21n nfin=44}
C {lab_pin.sym} 20 -70 2 0 {name=l1 lab=vdd}
C {nfet.sym} 0 70 0 0 {name=N1n model=nmos_slvt l=21n nfin=44}
C {lab_pin.sym} 20 70 2 0 {name=l2 lab=vss}
C {pfet.sym} 240 -70 0 0 {name=N1lp model=pmos_slvt l=21n nfin=9}
C {lab_pin.sym} 260 -70 2 0 {name=l3 lab=vdd}
C {nfet.sym} 240 70 0 0 {name=N1ln model=nmos_slvt l=21n nfin=9}
C {lab_pin.sym} 260 70 2 0 {name=l4 lab=vss}
C {pfet.sym} 480 -70 0 0 {name=N2p model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 500 -70 2 0 {name=l5 lab=vdd}
C {nfet.sym} 480 70 0 0 {name=N2n model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 500 70 2 0 {name=l6 lab=vss}
C {pfet.sym} 720 -70 0 0 {name=N2lp model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 740 -70 2 0 {name=l7 lab=vdd}
C {nfet.sym} 720 70 0 0 {name=N2ln model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 740 70 2 0 {name=l8 lab=vss}
C {pfet.sym} 960 -70 0 0 {name=N3p model=pmos_slvt l=21n nfin=22}
C {lab_pin.sym} 980 -70 2 0 {name=l9 lab=vdd}
C {nfet.sym} 960 70 0 0 {name=N3n model=nmos_slvt l=21n nfin=22}
C {lab_pin.sym} 980 70 2 0 {name=l10 lab=vss}
C {pfet.sym} 1200 -70 0 0 {name=N3lp model=pmos_slvt l=21n nfin=5}
C {lab_pin.sym} 1220 -70 2 0 {name=l11 lab=vdd}
C {nfet.sym} 1200 70 0 0 {name=N3ln model=nmos_slvt l=21n nfin=5}
C {lab_pin.sym} 1220 70 2 0 {name=l12 lab=vss}
C {lab_wire.sym} 1220 -140 0 0 {name=l13 lab=rvp}
C {lab_pin.sym} 1220 140 2 0 {name=l14 lab=vss}
C {lab_wire.sym} 100 0 0 0 {name=l15 lab=ro1}
C {lab_wire.sym} 580 0 0 0 {name=l16 lab=ro2}
T {equal fins to the nmos put the trip point near vdd/2} -40 -180 0 0 0.15 0.15 {}
T {equal fins to the nmos put the trip point near vdd/2} 440 -180 0 0 0.15 0.15 {}
T {equal fins to the nmos put the trip point near vdd/2} 920 -180 0 0 0.15 0.15 {}
T {quarter of the tia device} -40 160 0 0 0.15 0.15 {}
T {quarter of the tia device} 440 160 0 0 0.15 0.15 {}
T {quarter of the tia device} 920 160 0 0 0.15 0.15 {}
C {pfet.sym} -200 -170 0 0 {name=Nhead model=pmos_lvt l=21n nfin=200}
C {lab_pin.sym} -180 -170 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} -220 -170 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} -180 -200 0 0 {name=l19 lab=vdd}
T {quarter of the tia header} -440 -250 0 0 0.15 0.15 {}
C {nfet.sym} -200 70 0 0 {name=Nshunt model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} -180 70 2 0 {name=l20 lab=vss}
C {lab_pin.sym} -220 70 0 0 {name=l21 lab=en_b}
C {lab_pin.sym} -180 100 0 0 {name=l22 lab=vss}
T {matches the tia input switch leakage} -480 130 0 0 0.15 0.15 {}
C {lab_wire.sym} -140 0 0 0 {name=l23 lab=rin}
C {res.sym} 1320 230 0 0 {name=RF value="\{6.4k*rscale\}"}
C {capa.sym} 1420 230 0 0 {name=CF value="\{1f*cscale\}"}
T {four times the tia R_F} 1180 250 0 0 0.15 0.15 {}
T {quarter of the tia C_F} 1440 250 0 0 0.15 0.15 {}
B 4 1540 -400 2700 380 {dash=5 fill=false}
T {filter and hold} 1550 -392 0 0 0.3 0.3 {}
C {lab_wire.sym} 1500 0 0 0 {name=l24 lab=rout}
C {res.sym} 1600 -60 0 0 {name=Rlpf value="\{100k*rscale\}"}
T {with Chold a 3 MHz corner} 1560 40 0 0 0.15 0.15 {}
C {nfet.sym} 1700 -60 0 0 {name=Nbyn model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1720 -60 2 0 {name=l25 lab=vss}
C {pfet.sym} 1880 -60 2 0 {name=Nbyp model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1860 -60 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1680 -60 0 0 {name=l27 lab=byp}
C {lab_pin.sym} 1900 -60 2 0 {name=l28 lab=byp_b}
C {lab_wire.sym} 1960 -120 0 0 {name=l29 lab=rfilt}
T {wake bypass, a few kOhm so Chold recharges in ns} 1700 70 0 0 0.15 0.15 {}
C {nfet.sym} 2040 -150 0 0 {name=Nt1 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 2060 -150 2 0 {name=l30 lab=vss}
C {nfet.sym} 2040 -240 0 0 {name=Nt2 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 2060 -240 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 2020 -150 0 0 {name=l32 lab=iso_b}
C {lab_pin.sym} 2020 -240 0 0 {name=l33 lab=iso_b}
C {lab_wire.sym} 2130 -195 0 0 {name=l34 lab=mid}
C {pfet.sym} 2180 -240 0 0 {name=Ntmid model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2200 -240 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2160 -240 0 0 {name=l36 lab=iso_b}
C {lab_pin.sym} 2200 -270 0 0 {name=l37 lab=vdd}
T {T-switch, in the wake path too} 1880 -340 0 0 0.15 0.15 {}
T {lifts the middle node in idle so Nt2 sees a negative gate drive} 2100 -150 0 0 0.15 0.15 {}
C {capa.sym} 2400 -240 0 0 {name=Chold value="\{0.5p*cscale\}"}
C {lab_pin.sym} 2400 -210 0 0 {name=l38 lab=vss}
T {filter and hold capacitor} 2420 -200 0 0 0.15 0.15 {}
B 4 -160 440 1600 1060 {dash=5 fill=false}
T {switch control} -150 448 0 0 0.3 0.3 {}
C {pfet.sym} 0 510 0 0 {name=NIenp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 510 2 0 {name=l39 lab=vdd}
C {nfet.sym} 0 650 0 0 {name=NIenn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 650 2 0 {name=l40 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 20 680 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 120 580 2 0 {name=l43 lab=en_b}
C {pfet.sym} 0 790 0 0 {name=NIholdp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 790 2 0 {name=l44 lab=vdd}
C {nfet.sym} 0 930 0 0 {name=NIholdn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 930 2 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 760 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 120 860 2 0 {name=l48 lab=hold_b}
C {pfet.sym} 420 570 0 0 {name=NXisopa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 440 570 2 0 {name=l49 lab=vdd}
C {pfet.sym} 420 660 0 0 {name=NXisopb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 440 660 2 0 {name=l50 lab=vdd}
C {nfet.sym} 420 780 0 0 {name=NXisona model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 440 780 2 0 {name=l51 lab=vss}
C {nfet.sym} 560 780 0 0 {name=NXisonb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 780 2 0 {name=l52 lab=vss}
C {lab_pin.sym} 440 540 0 0 {name=l53 lab=vdd}
C {lab_wire.sym} 440 615 0 0 {name=l54 lab=Xiso_x}
C {lab_pin.sym} 380 670 0 0 {name=l55 lab=hold_b}
C {lab_pin.sym} 400 660 0 0 {name=l56 lab=en}
C {lab_pin.sym} 540 780 0 0 {name=l57 lab=en}
C {lab_pin.sym} 440 810 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 580 810 0 0 {name=l59 lab=vss}
C {pfet.sym} 720 650 0 0 {name=NIisop model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 740 650 2 0 {name=l60 lab=vdd}
C {nfet.sym} 720 790 0 0 {name=NIison model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 740 790 2 0 {name=l61 lab=vss}
C {lab_wire.sym} 630 720 0 0 {name=l62 lab=iso}
C {lab_pin.sym} 740 620 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 740 820 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 820 720 2 0 {name=l65 lab=iso_b}
T {isolate in idle only: hold and not en} 380 480 0 0 0.15 0.15 {}
C {pfet.sym} 1000 570 0 0 {name=NXbyppa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1020 570 2 0 {name=l66 lab=vdd}
C {pfet.sym} 1000 660 0 0 {name=NXbyppb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1020 660 2 0 {name=l67 lab=vdd}
C {nfet.sym} 1000 780 0 0 {name=NXbypna model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1020 780 2 0 {name=l68 lab=vss}
C {nfet.sym} 1140 780 0 0 {name=NXbypnb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1160 780 2 0 {name=l69 lab=vss}
C {lab_pin.sym} 1020 540 0 0 {name=l70 lab=vdd}
C {lab_wire.sym} 1020 615 0 0 {name=l71 lab=Xbyp_x}
C {lab_pin.sym} 960 670 0 0 {name=l72 lab=hold_b}
C {lab_pin.sym} 980 660 0 0 {name=l73 lab=en_b}
C {lab_pin.sym} 1120 780 0 0 {name=l74 lab=en_b}
C {lab_pin.sym} 1020 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1160 810 0 0 {name=l76 lab=vss}
C {pfet.sym} 1300 650 0 0 {name=NIbypp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 650 2 0 {name=l77 lab=vdd}
C {nfet.sym} 1300 790 0 0 {name=NIbypn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 790 2 0 {name=l78 lab=vss}
C {lab_wire.sym} 1210 720 0 0 {name=l79 lab=byp}
C {lab_pin.sym} 1320 620 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1320 820 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1400 720 2 0 {name=l82 lab=byp_b}
T {bypass in the wake window: hold and en} 960 480 0 0 0.15 0.15 {}
B 4 -160 1100 1600 1400 {dash=5 fill=false}
T {wire loads} -150 1108 0 0 0.25 0.25 {}
C {capa.sym} -40 1240 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -40 1210 0 0 {name=l83 lab=out}
C {lab_pin.sym} -40 1270 0 0 {name=l84 lab=vss}
C {capa.sym} 60 1240 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 60 1210 0 0 {name=l85 lab=ro1}
C {lab_pin.sym} 60 1270 0 0 {name=l86 lab=vss}
C {capa.sym} 160 1240 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 1210 0 0 {name=l87 lab=ro2}
C {lab_pin.sym} 160 1270 0 0 {name=l88 lab=vss}
C {capa.sym} 260 1240 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 260 1210 0 0 {name=l89 lab=rvp}
C {lab_pin.sym} 260 1270 0 0 {name=l90 lab=vss}
C {capa.sym} 360 1240 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1210 0 0 {name=l91 lab=Xiso_x}
C {lab_pin.sym} 360 1270 0 0 {name=l92 lab=vss}
C {capa.sym} 460 1240 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 1210 0 0 {name=l93 lab=Xbyp_x}
C {lab_pin.sym} 460 1270 0 0 {name=l94 lab=vss}
C {capa.sym} 560 1240 0 0 {name=Cw7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 560 1210 0 0 {name=l95 lab=rin}
C {lab_pin.sym} 560 1270 0 0 {name=l96 lab=vss}
C {capa.sym} 660 1240 0 0 {name=Cw8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 660 1210 0 0 {name=l97 lab=rout}
C {lab_pin.sym} 660 1270 0 0 {name=l98 lab=vss}
C {capa.sym} 760 1240 0 0 {name=Cw9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 760 1210 0 0 {name=l99 lab=rfilt}
C {lab_pin.sym} 760 1270 0 0 {name=l100 lab=vss}
C {capa.sym} 860 1240 0 0 {name=Cw10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 860 1210 0 0 {name=l101 lab=mid}
C {lab_pin.sym} 860 1270 0 0 {name=l102 lab=vss}
C {capa.sym} 960 1240 0 0 {name=Cw11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 1210 0 0 {name=l103 lab=en_b}
C {lab_pin.sym} 960 1270 0 0 {name=l104 lab=vss}
C {capa.sym} 1060 1240 0 0 {name=Cw12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1060 1210 0 0 {name=l105 lab=hold_b}
C {lab_pin.sym} 1060 1270 0 0 {name=l106 lab=vss}
C {capa.sym} 1160 1240 0 0 {name=Cw13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1160 1210 0 0 {name=l107 lab=iso}
C {lab_pin.sym} 1160 1270 0 0 {name=l108 lab=vss}
C {capa.sym} 1260 1240 0 0 {name=Cw14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1260 1210 0 0 {name=l109 lab=iso_b}
C {lab_pin.sym} 1260 1270 0 0 {name=l110 lab=vss}
C {capa.sym} 1360 1240 0 0 {name=Cw15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1360 1210 0 0 {name=l111 lab=byp}
C {lab_pin.sym} 1360 1270 0 0 {name=l112 lab=vss}
C {capa.sym} 1460 1240 0 0 {name=Cw16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1460 1210 0 0 {name=l113 lab=byp_b}
C {lab_pin.sym} 1460 1270 0 0 {name=l114 lab=vss}
N 20 -40 20 0 {lab=ro1}
N 20 0 20 40 {lab=ro1}
N -40 -70 -20 -70 {lab=rin}
N -40 -70 -40 0 {lab=rin}
N -40 0 -40 70 {lab=rin}
N -40 70 -20 70 {lab=rin}
N 20 -140 20 -100 {lab=rvp}
N 20 100 20 140 {lab=vss}
N 20 0 100 0 {lab=ro1}
N 100 0 200 0 {lab=ro1}
N 260 -40 260 0 {lab=ro1}
N 260 0 260 40 {lab=ro1}
N 200 -70 220 -70 {lab=ro1}
N 200 -70 200 0 {lab=ro1}
N 200 0 200 70 {lab=ro1}
N 200 70 220 70 {lab=ro1}
N 260 -140 260 -100 {lab=rvp}
N 260 100 260 140 {lab=vss}
N 200 0 260 0 {lab=ro1}
N 260 0 440 0 {lab=ro1}
N 500 -40 500 0 {lab=ro2}
N 500 0 500 40 {lab=ro2}
N 440 -70 460 -70 {lab=ro1}
N 440 -70 440 0 {lab=ro1}
N 440 0 440 70 {lab=ro1}
N 440 70 460 70 {lab=ro1}
N 500 -140 500 -100 {lab=rvp}
N 500 100 500 140 {lab=vss}
N 500 0 580 0 {lab=ro2}
N 580 0 680 0 {lab=ro2}
N 740 -40 740 0 {lab=ro2}
N 740 0 740 40 {lab=ro2}
N 680 -70 700 -70 {lab=ro2}
N 680 -70 680 0 {lab=ro2}
N 680 0 680 70 {lab=ro2}
N 680 70 700 70 {lab=ro2}
N 740 -140 740 -100 {lab=rvp}
N 740 100 740 140 {lab=vss}
N 680 0 740 0 {lab=ro2}
N 740 0 920 0 {lab=ro2}
N 980 -40 980 0 {lab=rout}
N 980 0 980 40 {lab=rout}
N 920 -70 940 -70 {lab=ro2}
N 920 -70 920 0 {lab=ro2}
N 920 0 920 70 {lab=ro2}
N 920 70 940 70 {lab=ro2}
N 980 -140 980 -100 {lab=rvp}
N 980 100 980 140 {lab=vss}
N 980 0 1160 0 {lab=rout}
N 1220 -40 1220 0 {lab=rout}
N 1220 0 1220 40 {lab=rout}
N 1160 -70 1180 -70 {lab=rout}
N 1160 -70 1160 0 {lab=rout}
N 1160 0 1160 70 {lab=rout}
N 1160 70 1180 70 {lab=rout}
N 1220 -140 1220 -100 {lab=rvp}
N 1220 100 1220 140 {lab=vss}
N 1160 0 1220 0 {lab=rout}
N -180 -140 20 -140 {lab=rvp}
N 20 -140 260 -140 {lab=rvp}
N 260 -140 500 -140 {lab=rvp}
N 500 -140 740 -140 {lab=rvp}
N 740 -140 980 -140 {lab=rvp}
N 980 -140 1220 -140 {lab=rvp}
N 20 140 260 140 {lab=vss}
N 260 140 500 140 {lab=vss}
N 500 140 740 140 {lab=vss}
N 740 140 980 140 {lab=vss}
N 980 140 1220 140 {lab=vss}
N -180 0 -180 40 {lab=rin}
N -180 0 -140 0 {lab=rin}
N -140 0 -100 0 {lab=rin}
N -100 0 -40 0 {lab=rin}
N 1220 0 1320 0 {lab=rout}
N 1320 0 1420 0 {lab=rout}
N 1420 0 1420 200 {lab=rout}
N 1320 0 1320 200 {lab=rout}
N 1320 260 1320 300 {lab=rin}
N -100 300 1320 300 {lab=rin}
N -100 0 -100 300 {lab=rin}
N 1420 260 1420 300 {lab=rin}
N 1320 300 1420 300 {lab=rin}
N 1420 0 1500 0 {lab=rout}
N 1500 0 1600 0 {lab=rout}
N 1600 0 1720 0 {lab=rout}
N 1720 0 1860 0 {lab=rout}
N 1600 -30 1600 0 {lab=rout}
N 1720 -30 1720 0 {lab=rout}
N 1860 -30 1860 0 {lab=rout}
N 1600 -120 1600 -90 {lab=rfilt}
N 1600 -120 1720 -120 {lab=rfilt}
N 1720 -120 1860 -120 {lab=rfilt}
N 1860 -120 1960 -120 {lab=rfilt}
N 1960 -120 2060 -120 {lab=rfilt}
N 1720 -120 1720 -90 {lab=rfilt}
N 1860 -120 1860 -90 {lab=rfilt}
N 2060 -210 2060 -195 {lab=mid}
N 2060 -195 2060 -180 {lab=mid}
N 2060 -195 2130 -195 {lab=mid}
N 2130 -195 2200 -195 {lab=mid}
N 2200 -210 2200 -195 {lab=mid}
N 2060 -300 2060 -270 {lab=out}
N 2060 -300 2400 -300 {lab=out}
N 2400 -300 2500 -300 {lab=out}
N 2400 -300 2400 -270 {lab=out}
N 20 540 20 580 {lab=en_b}
N 20 580 20 620 {lab=en_b}
N -40 510 -20 510 {lab=en}
N -40 510 -40 580 {lab=en}
N -40 580 -40 650 {lab=en}
N -40 650 -20 650 {lab=en}
N -120 580 -40 580 {lab=en}
N 20 580 120 580 {lab=en_b}
N 20 820 20 860 {lab=hold_b}
N 20 860 20 900 {lab=hold_b}
N -40 790 -20 790 {lab=hold}
N -40 790 -40 860 {lab=hold}
N -40 860 -40 930 {lab=hold}
N -40 930 -20 930 {lab=hold}
N -120 760 -80 760 {lab=hold}
N -80 760 -80 860 {lab=hold}
N -80 860 -40 860 {lab=hold}
N 20 860 120 860 {lab=hold_b}
N 440 600 440 615 {lab=Xiso_x}
N 440 615 440 630 {lab=Xiso_x}
N 440 690 440 720 {lab=iso}
N 440 720 440 750 {lab=iso}
N 440 720 580 720 {lab=iso}
N 580 720 580 750 {lab=iso}
N 380 570 400 570 {lab=hold_b}
N 380 570 380 670 {lab=hold_b}
N 380 670 380 780 {lab=hold_b}
N 380 780 400 780 {lab=hold_b}
N 740 680 740 720 {lab=iso_b}
N 740 720 740 760 {lab=iso_b}
N 680 650 700 650 {lab=iso}
N 680 650 680 720 {lab=iso}
N 680 720 680 790 {lab=iso}
N 680 790 700 790 {lab=iso}
N 580 720 630 720 {lab=iso}
N 630 720 680 720 {lab=iso}
N 740 720 820 720 {lab=iso_b}
N 1020 600 1020 615 {lab=Xbyp_x}
N 1020 615 1020 630 {lab=Xbyp_x}
N 1020 690 1020 720 {lab=byp}
N 1020 720 1020 750 {lab=byp}
N 1020 720 1160 720 {lab=byp}
N 1160 720 1160 750 {lab=byp}
N 960 570 980 570 {lab=hold_b}
N 960 570 960 670 {lab=hold_b}
N 960 670 960 780 {lab=hold_b}
N 960 780 980 780 {lab=hold_b}
N 1320 680 1320 720 {lab=byp_b}
N 1320 720 1320 760 {lab=byp_b}
N 1260 650 1280 650 {lab=byp}
N 1260 650 1260 720 {lab=byp}
N 1260 720 1260 790 {lab=byp}
N 1260 790 1280 790 {lab=byp}
N 1160 720 1210 720 {lab=byp}
N 1210 720 1260 720 {lab=byp}
N 1320 720 1400 720 {lab=byp_b}
