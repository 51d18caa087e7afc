v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -460 -620 0 0 0.4 0.4 {}
C {ipin.sym} -560 40 0 0 {name=p1 lab=iref}
C {opin.sym} 920 -40 0 0 {name=p2 lab=ibias_s2d}
C {opin.sym} 1200 -40 0 0 {name=p3 lab=ibias_vga}
C {opin.sym} 1480 -40 0 0 {name=p4 lab=ibias_flat1}
C {opin.sym} 1760 -40 0 0 {name=p5 lab=ibias_flat2}
C {opin.sym} 2040 -40 0 0 {name=p6 lab=ibias_boost1}
C {opin.sym} 2320 -40 0 0 {name=p7 lab=ibias_boost2}
C {opin.sym} 2600 -40 0 0 {name=p8 lab=ibias_mix}
C {opin.sym} 2880 -40 0 0 {name=p9 lab=ibias_slope}
C {opin.sym} 3160 -40 0 0 {name=p10 lab=ibias_ladder}
C {ipin.sym} -560 400 0 0 {name=p11 lab=en}
C {iopin.sym} -560 430 0 0 {name=p12 lab=vdd}
C {iopin.sym} -560 460 0 0 {name=p13 lab=vss}
B 4 -460 -540 860 -80 {dash=5 fill=false}
T {low-voltage cascode PMOS mirror} -450 -532 0 0 0.3 0.3 {}
C {pfet.sym} -300 -300 0 0 {name=N9 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -280 -300 2 0 {name=l1 lab=vdd}
C {pfet.sym} 0 -300 0 0 {name=N6 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 -300 2 0 {name=l2 lab=vdd}
C {pfet.sym} 0 -200 0 0 {name=N7 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 -200 2 0 {name=l3 lab=vdd}
C {pfet.sym} 300 -300 0 0 {name=N10 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 320 -300 2 0 {name=l4 lab=vdd}
C {pfet.sym} 600 -300 0 0 {name=N8 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 620 -300 2 0 {name=l5 lab=vdd}
C {lab_pin.sym} -320 -300 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 -300 0 0 {name=l7 lab=en}
T {idle pull-up, every output off} -320 -400 0 0 0.15 0.15 {}
T {mirror in moderate inversion, about 0.1 V across it} -20 -430 0 0 0.15 0.15 {}
T {cascode, its drain sets the mirror gate} 30 -140 0 0 0.15 0.15 {}
T {idle pull-up of the cascode gate} 280 -400 0 0 0.15 0.15 {}
T {small diode, puts the cascode gate one overdrive lower} 580 -430 0 0 0.15 0.15 {}
C {lab_wire.sym} 20 -240 0 0 {name=l8 lab=refmid}
C {lab_pin.sym} -280 -360 0 0 {name=l9 lab=vdd}
C {lab_wire.sym} -140 -250 0 0 {name=l10 lab=pgate}
C {lab_wire.sym} 620 -150 0 0 {name=l11 lab=pcas}
B 4 -460 -60 860 300 {dash=5 fill=false}
T {reference and its copies} -450 -52 0 0 0.3 0.3 {}
C {nfet.sym} -300 100 0 0 {name=N1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} -280 100 2 0 {name=l12 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N3 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 0 2 0 {name=l13 lab=vss}
C {nfet.sym} 0 100 0 0 {name=N2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 100 2 0 {name=l14 lab=vss}
C {nfet.sym} 600 0 0 0 {name=N5 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 620 0 2 0 {name=l15 lab=vss}
C {nfet.sym} 600 100 0 0 {name=N4 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 620 100 2 0 {name=l16 lab=vss}
C {lab_wire.sym} 20 50 0 0 {name=l17 lab=sinka}
C {lab_wire.sym} 620 50 0 0 {name=l18 lab=sinkb}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=en}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=en}
C {lab_pin.sym} -280 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=vss}
T {reference diode, same fins as every client diode} -320 190 0 0 0.15 0.15 {}
T {copy of iref for the PMOS mirror} 110 100 0 0 0.15 0.15 {}
T {enable, its drop brings N2 near the diode's drain voltage} -440 -20 0 0 0.15 0.15 {}
T {copy of iref for the cascode bias} 710 100 0 0 0.15 0.15 {}
T {enable} 710 0 0 0 0.15 0.15 {}
B 4 880 -540 3620 60 {dash=5 fill=false}
T {outputs} 890 -532 0 0 0.3 0.3 {}
C {pfet.sym} 900 -300 0 0 {name=N11 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 920 -300 2 0 {name=l24 lab=vdd}
C {pfet.sym} 900 -200 0 0 {name=N12 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 920 -200 2 0 {name=l25 lab=vdd}
C {lab_wire.sym} 920 -240 0 0 {name=l26 lab=mid_s2d}
T {matches N6} 925 -275 0 0 0.15 0.15 {}
T {matches N7, holds 20 uA from 0.2 to 0.45 V} 880 5 0 0 0.15 0.15 {}
C {pfet.sym} 1180 -300 0 0 {name=N13 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1200 -300 2 0 {name=l27 lab=vdd}
C {pfet.sym} 1180 -200 0 0 {name=N14 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1200 -200 2 0 {name=l28 lab=vdd}
C {lab_wire.sym} 1200 -240 0 0 {name=l29 lab=mid_vga}
T {matches N6} 1205 -275 0 0 0.15 0.15 {}
T {matches N7, holds 20 uA from 0.2 to 0.45 V} 1160 -20 0 0 0.15 0.15 {}
C {pfet.sym} 1460 -300 0 0 {name=N15 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1480 -300 2 0 {name=l30 lab=vdd}
C {pfet.sym} 1460 -200 0 0 {name=N16 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1480 -200 2 0 {name=l31 lab=vdd}
C {lab_wire.sym} 1480 -240 0 0 {name=l32 lab=mid_flat1}
T {matches N6} 1485 -275 0 0 0.15 0.15 {}
T {matches N7, holds 20 uA from 0.2 to 0.45 V} 1440 5 0 0 0.15 0.15 {}
C {pfet.sym} 1740 -300 0 0 {name=N17 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1760 -300 2 0 {name=l33 lab=vdd}
C {pfet.sym} 1740 -200 0 0 {name=N18 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1760 -200 2 0 {name=l34 lab=vdd}
C {lab_wire.sym} 1760 -240 0 0 {name=l35 lab=mid_flat2}
T {matches N6} 1765 -275 0 0 0.15 0.15 {}
T {matches N7, holds 20 uA from 0.2 to 0.45 V} 1720 -20 0 0 0.15 0.15 {}
C {pfet.sym} 2020 -300 0 0 {name=N19 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2040 -300 2 0 {name=l36 lab=vdd}
C {pfet.sym} 2020 -200 0 0 {name=N20 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2040 -200 2 0 {name=l37 lab=vdd}
C {lab_wire.sym} 2040 -240 0 0 {name=l38 lab=mid_boost1}
T {matches N6} 2045 -275 0 0 0.15 0.15 {}
T {matches N7, holds 20 uA from 0.2 to 0.45 V} 2000 5 0 0 0.15 0.15 {}
C {pfet.sym} 2300 -300 0 0 {name=N21 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2320 -300 2 0 {name=l39 lab=vdd}
C {pfet.sym} 2300 -200 0 0 {name=N22 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2320 -200 2 0 {name=l40 lab=vdd}
C {lab_wire.sym} 2320 -240 0 0 {name=l41 lab=mid_boost2}
T {matches N6} 2325 -275 0 0 0.15 0.15 {}
T {matches N7, holds 20 uA from 0.2 to 0.45 V} 2280 -20 0 0 0.15 0.15 {}
C {pfet.sym} 2580 -300 0 0 {name=N23 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2600 -300 2 0 {name=l42 lab=vdd}
C {pfet.sym} 2580 -200 0 0 {name=N24 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2600 -200 2 0 {name=l43 lab=vdd}
C {lab_wire.sym} 2600 -240 0 0 {name=l44 lab=mid_mix}
T {matches N6} 2605 -275 0 0 0.15 0.15 {}
T {matches N7, holds 20 uA from 0.2 to 0.45 V} 2560 5 0 0 0.15 0.15 {}
C {pfet.sym} 2860 -300 0 0 {name=N25 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2880 -300 2 0 {name=l45 lab=vdd}
C {pfet.sym} 2860 -200 0 0 {name=N26 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2880 -200 2 0 {name=l46 lab=vdd}
C {lab_wire.sym} 2880 -240 0 0 {name=l47 lab=mid_slope}
T {matches N6} 2885 -275 0 0 0.15 0.15 {}
T {matches N7, holds 20 uA from 0.2 to 0.45 V} 2840 -20 0 0 0.15 0.15 {}
C {pfet.sym} 3140 -300 0 0 {name=N27 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 3160 -300 2 0 {name=l48 lab=vdd}
C {pfet.sym} 3140 -200 0 0 {name=N28 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 3160 -200 2 0 {name=l49 lab=vdd}
C {lab_wire.sym} 3160 -240 0 0 {name=l50 lab=mid_ladder}
T {matches N6} 3165 -275 0 0 0.15 0.15 {}
T {matches N7; the ladder's stacked diode holds this pin near 0.48 V} 3120 5 0 0 0.15 0.15 {}
B 4 -460 500 1700 880 {dash=5 fill=false}
T {wire loads} -450 508 0 0 0.25 0.25 {}
C {capa.sym} -340 610 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -340 580 0 0 {name=l51 lab=sinka}
C {lab_pin.sym} -340 640 0 0 {name=l52 lab=vss}
C {capa.sym} -170 610 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -170 580 0 0 {name=l53 lab=sinkb}
C {lab_pin.sym} -170 640 0 0 {name=l54 lab=vss}
C {capa.sym} 0 610 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 580 0 0 {name=l55 lab=pgate}
C {lab_pin.sym} 0 640 0 0 {name=l56 lab=vss}
C {capa.sym} 170 610 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 170 580 0 0 {name=l57 lab=pcas}
C {lab_pin.sym} 170 640 0 0 {name=l58 lab=vss}
C {capa.sym} 340 610 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 340 580 0 0 {name=l59 lab=refmid}
C {lab_pin.sym} 340 640 0 0 {name=l60 lab=vss}
C {capa.sym} 510 610 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 510 580 0 0 {name=l61 lab=mid_s2d}
C {lab_pin.sym} 510 640 0 0 {name=l62 lab=vss}
C {capa.sym} 680 610 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 680 580 0 0 {name=l63 lab=mid_vga}
C {lab_pin.sym} 680 640 0 0 {name=l64 lab=vss}
C {capa.sym} 850 610 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 850 580 0 0 {name=l65 lab=mid_flat1}
C {lab_pin.sym} 850 640 0 0 {name=l66 lab=vss}
C {capa.sym} 1020 610 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1020 580 0 0 {name=l67 lab=mid_flat2}
C {lab_pin.sym} 1020 640 0 0 {name=l68 lab=vss}
C {capa.sym} 1190 610 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1190 580 0 0 {name=l69 lab=mid_boost1}
C {lab_pin.sym} 1190 640 0 0 {name=l70 lab=vss}
C {capa.sym} 1360 610 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1360 580 0 0 {name=l71 lab=mid_boost2}
C {lab_pin.sym} 1360 640 0 0 {name=l72 lab=vss}
C {capa.sym} 1530 610 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1530 580 0 0 {name=l73 lab=mid_mix}
C {lab_pin.sym} 1530 640 0 0 {name=l74 lab=vss}
C {capa.sym} -340 770 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -340 740 0 0 {name=l75 lab=ibias_s2d}
C {lab_pin.sym} -340 800 0 0 {name=l76 lab=vss}
C {capa.sym} -170 770 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -170 740 0 0 {name=l77 lab=ibias_vga}
C {lab_pin.sym} -170 800 0 0 {name=l78 lab=vss}
C {capa.sym} 0 770 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 740 0 0 {name=l79 lab=ibias_flat1}
C {lab_pin.sym} 0 800 0 0 {name=l80 lab=vss}
C {capa.sym} 170 770 0 0 {name=CW16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 170 740 0 0 {name=l81 lab=ibias_flat2}
C {lab_pin.sym} 170 800 0 0 {name=l82 lab=vss}
C {capa.sym} 340 770 0 0 {name=CW17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 340 740 0 0 {name=l83 lab=ibias_boost1}
C {lab_pin.sym} 340 800 0 0 {name=l84 lab=vss}
C {capa.sym} 510 770 0 0 {name=CW18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 510 740 0 0 {name=l85 lab=ibias_boost2}
C {lab_pin.sym} 510 800 0 0 {name=l86 lab=vss}
C {capa.sym} 680 770 0 0 {name=CW19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 680 740 0 0 {name=l87 lab=ibias_mix}
C {lab_pin.sym} 680 800 0 0 {name=l88 lab=vss}
C {capa.sym} 850 770 0 0 {name=CW20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 850 740 0 0 {name=l89 lab=mid_slope}
C {lab_pin.sym} 850 800 0 0 {name=l90 lab=vss}
C {capa.sym} 1020 770 0 0 {name=CW21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1020 740 0 0 {name=l91 lab=mid_ladder}
C {lab_pin.sym} 1020 800 0 0 {name=l92 lab=vss}
C {capa.sym} 1190 770 0 0 {name=CW22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1190 740 0 0 {name=l93 lab=ibias_slope}
C {lab_pin.sym} 1190 800 0 0 {name=l94 lab=vss}
C {capa.sym} 1360 770 0 0 {name=CW23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1360 740 0 0 {name=l95 lab=ibias_ladder}
C {lab_pin.sym} 1360 800 0 0 {name=l96 lab=vss}
N 20 -270 20 -240 {lab=refmid}
N 20 -240 20 -230 {lab=refmid}
N -280 -360 20 -360 {lab=vdd}
N 20 -360 320 -360 {lab=vdd}
N 320 -360 620 -360 {lab=vdd}
N 620 -360 920 -360 {lab=vdd}
N 920 -360 1200 -360 {lab=vdd}
N 1200 -360 1480 -360 {lab=vdd}
N 1480 -360 1760 -360 {lab=vdd}
N 1760 -360 2040 -360 {lab=vdd}
N 2040 -360 2320 -360 {lab=vdd}
N 2320 -360 2600 -360 {lab=vdd}
N 2600 -360 2880 -360 {lab=vdd}
N 2880 -360 3160 -360 {lab=vdd}
N -280 -360 -280 -330 {lab=vdd}
N 20 -360 20 -330 {lab=vdd}
N 320 -360 320 -330 {lab=vdd}
N 620 -360 620 -330 {lab=vdd}
N -280 -250 -140 -250 {lab=pgate}
N -140 -250 -60 -250 {lab=pgate}
N -60 -250 -20 -250 {lab=pgate}
N -20 -250 880 -250 {lab=pgate}
N 880 -250 1160 -250 {lab=pgate}
N 1160 -250 1440 -250 {lab=pgate}
N 1440 -250 1720 -250 {lab=pgate}
N 1720 -250 2000 -250 {lab=pgate}
N 2000 -250 2280 -250 {lab=pgate}
N 2280 -250 2560 -250 {lab=pgate}
N 2560 -250 2840 -250 {lab=pgate}
N 2840 -250 3120 -250 {lab=pgate}
N -280 -270 -280 -250 {lab=pgate}
N -20 -300 -20 -250 {lab=pgate}
N 20 -170 20 -100 {lab=pgate}
N -60 -100 20 -100 {lab=pgate}
N -60 -250 -60 -100 {lab=pgate}
N -20 -150 320 -150 {lab=pcas}
N 320 -150 580 -150 {lab=pcas}
N 580 -150 620 -150 {lab=pcas}
N 620 -150 880 -150 {lab=pcas}
N 880 -150 1160 -150 {lab=pcas}
N 1160 -150 1440 -150 {lab=pcas}
N 1440 -150 1720 -150 {lab=pcas}
N 1720 -150 2000 -150 {lab=pcas}
N 2000 -150 2280 -150 {lab=pcas}
N 2280 -150 2560 -150 {lab=pcas}
N 2560 -150 2840 -150 {lab=pcas}
N 2840 -150 3120 -150 {lab=pcas}
N -20 -200 -20 -150 {lab=pcas}
N 320 -270 320 -150 {lab=pcas}
N 580 -300 580 -150 {lab=pcas}
N 620 -270 620 -150 {lab=pcas}
N 620 -150 620 -30 {lab=pcas}
N 20 -100 20 -30 {lab=pgate}
N 20 30 20 50 {lab=sinka}
N 20 50 20 70 {lab=sinka}
N 620 30 620 50 {lab=sinkb}
N 620 50 620 70 {lab=sinkb}
N -560 40 -320 40 {lab=iref}
N -320 40 -320 100 {lab=iref}
N -280 40 -280 70 {lab=iref}
N -320 40 -280 40 {lab=iref}
N -320 100 -320 170 {lab=iref}
N -320 170 -20 170 {lab=iref}
N -20 170 580 170 {lab=iref}
N -20 100 -20 170 {lab=iref}
N 580 100 580 170 {lab=iref}
N 920 -360 920 -330 {lab=vdd}
N 880 -300 880 -250 {lab=pgate}
N 880 -200 880 -150 {lab=pcas}
N 920 -270 920 -240 {lab=mid_s2d}
N 920 -240 920 -230 {lab=mid_s2d}
N 920 -170 920 -40 {lab=ibias_s2d}
N 1200 -360 1200 -330 {lab=vdd}
N 1160 -300 1160 -250 {lab=pgate}
N 1160 -200 1160 -150 {lab=pcas}
N 1200 -270 1200 -240 {lab=mid_vga}
N 1200 -240 1200 -230 {lab=mid_vga}
N 1200 -170 1200 -40 {lab=ibias_vga}
N 1480 -360 1480 -330 {lab=vdd}
N 1440 -300 1440 -250 {lab=pgate}
N 1440 -200 1440 -150 {lab=pcas}
N 1480 -270 1480 -240 {lab=mid_flat1}
N 1480 -240 1480 -230 {lab=mid_flat1}
N 1480 -170 1480 -40 {lab=ibias_flat1}
N 1760 -360 1760 -330 {lab=vdd}
N 1720 -300 1720 -250 {lab=pgate}
N 1720 -200 1720 -150 {lab=pcas}
N 1760 -270 1760 -240 {lab=mid_flat2}
N 1760 -240 1760 -230 {lab=mid_flat2}
N 1760 -170 1760 -40 {lab=ibias_flat2}
N 2040 -360 2040 -330 {lab=vdd}
N 2000 -300 2000 -250 {lab=pgate}
N 2000 -200 2000 -150 {lab=pcas}
N 2040 -270 2040 -240 {lab=mid_boost1}
N 2040 -240 2040 -230 {lab=mid_boost1}
N 2040 -170 2040 -40 {lab=ibias_boost1}
N 2320 -360 2320 -330 {lab=vdd}
N 2280 -300 2280 -250 {lab=pgate}
N 2280 -200 2280 -150 {lab=pcas}
N 2320 -270 2320 -240 {lab=mid_boost2}
N 2320 -240 2320 -230 {lab=mid_boost2}
N 2320 -170 2320 -40 {lab=ibias_boost2}
N 2600 -360 2600 -330 {lab=vdd}
N 2560 -300 2560 -250 {lab=pgate}
N 2560 -200 2560 -150 {lab=pcas}
N 2600 -270 2600 -240 {lab=mid_mix}
N 2600 -240 2600 -230 {lab=mid_mix}
N 2600 -170 2600 -40 {lab=ibias_mix}
N 2880 -360 2880 -330 {lab=vdd}
N 2840 -300 2840 -250 {lab=pgate}
N 2840 -200 2840 -150 {lab=pcas}
N 2880 -270 2880 -240 {lab=mid_slope}
N 2880 -240 2880 -230 {lab=mid_slope}
N 2880 -170 2880 -40 {lab=ibias_slope}
N 3160 -360 3160 -330 {lab=vdd}
N 3120 -300 3120 -250 {lab=pgate}
N 3120 -200 3120 -150 {lab=pcas}
N 3160 -270 3160 -240 {lab=mid_ladder}
N 3160 -240 3160 -230 {lab=mid_ladder}
N 3160 -170 3160 -40 {lab=ibias_ladder}
