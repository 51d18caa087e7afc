v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga} -600 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 20 0 0 {name=p2 lab=inn}
C {opin.sym} -600 40 0 0 {name=p3 lab=outp}
C {opin.sym} -600 60 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 80 0 0 {name=p5 lab=gain4}
C {ipin.sym} -600 100 0 0 {name=p6 lab=gain3}
C {ipin.sym} -600 120 0 0 {name=p7 lab=gain2}
C {ipin.sym} -600 140 0 0 {name=p8 lab=gain1}
C {ipin.sym} -600 160 0 0 {name=p9 lab=gain0}
C {ipin.sym} -600 180 0 0 {name=p10 lab=en}
C {ipin.sym} -600 200 0 0 {name=p11 lab=ibias}
C {iopin.sym} -600 220 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p13 lab=vss}
T {bias} -20 -130 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for the 20 uA input} 40 -70 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {idle pull-down of the tail gates} 440 -70 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {enable inverter} 840 -70 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {enable inverter} 1240 -70 0 0 0.2 0.2 {}
T {degenerated pair} -20 270 0 0 0.3 0.3 {}
C {nfet.sym} 0 400 0 0 {name=N8 model=nmos_slvt l=21n nfin=160}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=outn}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=srcp}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {wide for a high gm/I against the top-code degeneration} 40 330 0 0 0.2 0.2 {}
C {nfet.sym} 400 400 0 0 {name=N9 model=nmos_slvt l=21n nfin=160}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=srcn}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
T {matches N8} 440 330 0 0 0.2 0.2 {}
C {nfet.sym} 800 400 0 0 {name=N10 model=nmos_lvt l=21n nfin=100}
C {lab_pin.sym} 820 370 0 0 {name=l25 lab=srcp}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 820 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l28 lab=vss}
T {25 x 20 uA, split tail so the degeneration carries no DC} 840 330 0 0 0.2 0.2 {}
C {nfet.sym} 1200 400 0 0 {name=N11 model=nmos_lvt l=21n nfin=100}
C {lab_pin.sym} 1220 370 0 0 {name=l29 lab=srcn}
C {lab_pin.sym} 1180 400 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1220 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l32 lab=vss}
T {matches N10} 1240 330 0 0 0.2 0.2 {}
C {res.sym} 1600 400 0 0 {name=R26 value="\{320*rscale\}"}
C {lab_pin.sym} 1600 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1600 430 0 0 {name=l34 lab=outp}
T {load, 0.16 V drop sets the CTLE input common mode} 1620 330 0 0 0.2 0.2 {}
C {res.sym} 2000 400 0 0 {name=R27 value="\{320*rscale\}"}
C {lab_pin.sym} 2000 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2000 430 0 0 {name=l36 lab=outn}
T {matches R26} 2020 330 0 0 0.2 0.2 {}
T {degeneration bank, conductance rises with the code} -20 970 0 0 0.3 0.3 {}
C {res.sym} 0 1100 0 0 {name=R3 value="\{1.4k*rscale\}"}
C {lab_pin.sym} 0 1070 0 0 {name=l37 lab=srcp}
C {lab_pin.sym} 0 1130 0 0 {name=l38 lab=srcn}
T {degeneration at code 0} 20 1030 0 0 0.2 0.2 {}
C {res.sym} 400 1100 0 0 {name=R4 value="\{7k*rscale/2\}"}
C {lab_pin.sym} 400 1070 0 0 {name=l39 lab=srcp}
C {lab_pin.sym} 400 1130 0 0 {name=l40 lab=degp0}
T {half of the gain0 branch} 420 1030 0 0 0.2 0.2 {}
C {nfet.sym} 800 1100 0 0 {name=N14 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 820 1070 0 0 {name=l41 lab=degp0}
C {lab_pin.sym} 780 1100 0 0 {name=l42 lab=gain0}
C {lab_pin.sym} 820 1130 0 0 {name=l43 lab=degn0}
C {lab_pin.sym} 820 1100 0 0 {name=l44 lab=vss}
T {switch scaled with the gain0 weight} 840 1030 0 0 0.2 0.2 {}
C {res.sym} 1200 1100 0 0 {name=R5 value="\{7k*rscale/2\}"}
C {lab_pin.sym} 1200 1070 0 0 {name=l45 lab=degn0}
C {lab_pin.sym} 1200 1130 0 0 {name=l46 lab=srcn}
T {half of the gain0 branch} 1220 1030 0 0 0.2 0.2 {}
C {res.sym} 1600 1100 0 0 {name=R6 value="\{7k*rscale/4\}"}
C {lab_pin.sym} 1600 1070 0 0 {name=l47 lab=srcp}
C {lab_pin.sym} 1600 1130 0 0 {name=l48 lab=degp1}
T {half of the gain1 branch} 1620 1030 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1100 0 0 {name=N15 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 2020 1070 0 0 {name=l49 lab=degp1}
C {lab_pin.sym} 1980 1100 0 0 {name=l50 lab=gain1}
C {lab_pin.sym} 2020 1130 0 0 {name=l51 lab=degn1}
C {lab_pin.sym} 2020 1100 0 0 {name=l52 lab=vss}
T {switch scaled with the gain1 weight} 2040 1030 0 0 0.2 0.2 {}
C {res.sym} 0 1400 0 0 {name=R7 value="\{7k*rscale/4\}"}
C {lab_pin.sym} 0 1370 0 0 {name=l53 lab=degn1}
C {lab_pin.sym} 0 1430 0 0 {name=l54 lab=srcn}
T {half of the gain1 branch} 20 1330 0 0 0.2 0.2 {}
C {res.sym} 400 1400 0 0 {name=R8 value="\{7k*rscale/8\}"}
C {lab_pin.sym} 400 1370 0 0 {name=l55 lab=srcp}
C {lab_pin.sym} 400 1430 0 0 {name=l56 lab=degp2}
T {half of the gain2 branch} 420 1330 0 0 0.2 0.2 {}
C {nfet.sym} 800 1400 0 0 {name=N16 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 820 1370 0 0 {name=l57 lab=degp2}
C {lab_pin.sym} 780 1400 0 0 {name=l58 lab=gain2}
C {lab_pin.sym} 820 1430 0 0 {name=l59 lab=degn2}
C {lab_pin.sym} 820 1400 0 0 {name=l60 lab=vss}
T {switch scaled with the gain2 weight} 840 1330 0 0 0.2 0.2 {}
C {res.sym} 1200 1400 0 0 {name=R9 value="\{7k*rscale/8\}"}
C {lab_pin.sym} 1200 1370 0 0 {name=l61 lab=degn2}
C {lab_pin.sym} 1200 1430 0 0 {name=l62 lab=srcn}
T {half of the gain2 branch} 1220 1330 0 0 0.2 0.2 {}
C {res.sym} 1600 1400 0 0 {name=R10 value="\{7k*rscale/16\}"}
C {lab_pin.sym} 1600 1370 0 0 {name=l63 lab=srcp}
C {lab_pin.sym} 1600 1430 0 0 {name=l64 lab=degp3}
T {half of the gain3 branch} 1620 1330 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1400 0 0 {name=N17 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 2020 1370 0 0 {name=l65 lab=degp3}
C {lab_pin.sym} 1980 1400 0 0 {name=l66 lab=gain3}
C {lab_pin.sym} 2020 1430 0 0 {name=l67 lab=degn3}
C {lab_pin.sym} 2020 1400 0 0 {name=l68 lab=vss}
T {switch scaled with the gain3 weight} 2040 1330 0 0 0.2 0.2 {}
C {res.sym} 0 1700 0 0 {name=R11 value="\{7k*rscale/16\}"}
C {lab_pin.sym} 0 1670 0 0 {name=l69 lab=degn3}
C {lab_pin.sym} 0 1730 0 0 {name=l70 lab=srcn}
T {half of the gain3 branch} 20 1630 0 0 0.2 0.2 {}
C {res.sym} 400 1700 0 0 {name=R12 value="\{7k*rscale/32\}"}
C {lab_pin.sym} 400 1670 0 0 {name=l71 lab=srcp}
C {lab_pin.sym} 400 1730 0 0 {name=l72 lab=degp4}
T {half of the gain4 branch} 420 1630 0 0 0.2 0.2 {}
C {nfet.sym} 800 1700 0 0 {name=N18 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 820 1670 0 0 {name=l73 lab=degp4}
C {lab_pin.sym} 780 1700 0 0 {name=l74 lab=gain4}
C {lab_pin.sym} 820 1730 0 0 {name=l75 lab=degn4}
C {lab_pin.sym} 820 1700 0 0 {name=l76 lab=vss}
T {switch scaled with the gain4 weight} 840 1630 0 0 0.2 0.2 {}
C {res.sym} 1200 1700 0 0 {name=R13 value="\{7k*rscale/32\}"}
C {lab_pin.sym} 1200 1670 0 0 {name=l77 lab=degn4}
C {lab_pin.sym} 1200 1730 0 0 {name=l78 lab=srcn}
T {half of the gain4 branch} 1220 1630 0 0 0.2 0.2 {}
T {shunt bank across the outputs, conductance falls with the code} -20 2270 0 0 0.3 0.3 {}
C {res.sym} 0 2400 0 0 {name=R14 value="\{4k*rscale/2\}"}
C {lab_pin.sym} 0 2370 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 0 2430 0 0 {name=l80 lab=shp0}
T {half of the gain0 shunt} 20 2330 0 0 0.2 0.2 {}
C {pfet.sym} 400 2400 0 0 {name=N19 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 420 2370 0 0 {name=l81 lab=shp0}
C {lab_pin.sym} 380 2400 0 0 {name=l82 lab=gain0}
C {lab_pin.sym} 420 2430 0 0 {name=l83 lab=shn0}
C {lab_pin.sym} 420 2400 0 0 {name=l84 lab=vdd}
T {on when gain0 is low, scaled with its weight} 440 2330 0 0 0.2 0.2 {}
C {res.sym} 800 2400 0 0 {name=R15 value="\{4k*rscale/2\}"}
C {lab_pin.sym} 800 2370 0 0 {name=l85 lab=shn0}
C {lab_pin.sym} 800 2430 0 0 {name=l86 lab=outn}
T {half of the gain0 shunt} 820 2330 0 0 0.2 0.2 {}
C {res.sym} 1200 2400 0 0 {name=R16 value="\{4k*rscale/4\}"}
C {lab_pin.sym} 1200 2370 0 0 {name=l87 lab=outp}
C {lab_pin.sym} 1200 2430 0 0 {name=l88 lab=shp1}
T {half of the gain1 shunt} 1220 2330 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2400 0 0 {name=N20 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1620 2370 0 0 {name=l89 lab=shp1}
C {lab_pin.sym} 1580 2400 0 0 {name=l90 lab=gain1}
C {lab_pin.sym} 1620 2430 0 0 {name=l91 lab=shn1}
C {lab_pin.sym} 1620 2400 0 0 {name=l92 lab=vdd}
T {on when gain1 is low, scaled with its weight} 1640 2330 0 0 0.2 0.2 {}
C {res.sym} 2000 2400 0 0 {name=R17 value="\{4k*rscale/4\}"}
C {lab_pin.sym} 2000 2370 0 0 {name=l93 lab=shn1}
C {lab_pin.sym} 2000 2430 0 0 {name=l94 lab=outn}
T {half of the gain1 shunt} 2020 2330 0 0 0.2 0.2 {}
C {res.sym} 0 2700 0 0 {name=R18 value="\{4k*rscale/8\}"}
C {lab_pin.sym} 0 2670 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 0 2730 0 0 {name=l96 lab=shp2}
T {half of the gain2 shunt} 20 2630 0 0 0.2 0.2 {}
C {pfet.sym} 400 2700 0 0 {name=N21 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 420 2670 0 0 {name=l97 lab=shp2}
C {lab_pin.sym} 380 2700 0 0 {name=l98 lab=gain2}
C {lab_pin.sym} 420 2730 0 0 {name=l99 lab=shn2}
C {lab_pin.sym} 420 2700 0 0 {name=l100 lab=vdd}
T {on when gain2 is low, scaled with its weight} 440 2630 0 0 0.2 0.2 {}
C {res.sym} 800 2700 0 0 {name=R19 value="\{4k*rscale/8\}"}
C {lab_pin.sym} 800 2670 0 0 {name=l101 lab=shn2}
C {lab_pin.sym} 800 2730 0 0 {name=l102 lab=outn}
T {half of the gain2 shunt} 820 2630 0 0 0.2 0.2 {}
C {res.sym} 1200 2700 0 0 {name=R20 value="\{4k*rscale/16\}"}
C {lab_pin.sym} 1200 2670 0 0 {name=l103 lab=outp}
C {lab_pin.sym} 1200 2730 0 0 {name=l104 lab=shp3}
T {half of the gain3 shunt} 1220 2630 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2700 0 0 {name=N22 model=pmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1620 2670 0 0 {name=l105 lab=shp3}
C {lab_pin.sym} 1580 2700 0 0 {name=l106 lab=gain3}
C {lab_pin.sym} 1620 2730 0 0 {name=l107 lab=shn3}
C {lab_pin.sym} 1620 2700 0 0 {name=l108 lab=vdd}
T {on when gain3 is low, scaled with its weight} 1640 2630 0 0 0.2 0.2 {}
C {res.sym} 2000 2700 0 0 {name=R21 value="\{4k*rscale/16\}"}
C {lab_pin.sym} 2000 2670 0 0 {name=l109 lab=shn3}
C {lab_pin.sym} 2000 2730 0 0 {name=l110 lab=outn}
T {half of the gain3 shunt} 2020 2630 0 0 0.2 0.2 {}
C {res.sym} 0 3000 0 0 {name=R22 value="\{4k*rscale/32\}"}
C {lab_pin.sym} 0 2970 0 0 {name=l111 lab=outp}
C {lab_pin.sym} 0 3030 0 0 {name=l112 lab=shp4}
T {half of the gain4 shunt} 20 2930 0 0 0.2 0.2 {}
C {pfet.sym} 400 3000 0 0 {name=N23 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 420 2970 0 0 {name=l113 lab=shp4}
C {lab_pin.sym} 380 3000 0 0 {name=l114 lab=gain4}
C {lab_pin.sym} 420 3030 0 0 {name=l115 lab=shn4}
C {lab_pin.sym} 420 3000 0 0 {name=l116 lab=vdd}
T {on when gain4 is low, scaled with its weight} 440 2930 0 0 0.2 0.2 {}
C {res.sym} 800 3000 0 0 {name=R23 value="\{4k*rscale/32\}"}
C {lab_pin.sym} 800 2970 0 0 {name=l117 lab=shn4}
C {lab_pin.sym} 800 3030 0 0 {name=l118 lab=outn}
T {half of the gain4 shunt} 820 2930 0 0 0.2 0.2 {}
T {wire loads} -20 3670 0 0 0.3 0.3 {}
C {capa.sym} 0 3800 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3770 0 0 {name=l119 lab=outp}
C {lab_pin.sym} 0 3830 0 0 {name=l120 lab=vss}
C {capa.sym} 160 3800 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 3770 0 0 {name=l121 lab=outn}
C {lab_pin.sym} 160 3830 0 0 {name=l122 lab=vss}
C {capa.sym} 320 3800 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 3770 0 0 {name=l123 lab=srcp}
C {lab_pin.sym} 320 3830 0 0 {name=l124 lab=vss}
C {capa.sym} 480 3800 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 3770 0 0 {name=l125 lab=srcn}
C {lab_pin.sym} 480 3830 0 0 {name=l126 lab=vss}
C {capa.sym} 640 3800 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 3770 0 0 {name=l127 lab=enb}
C {lab_pin.sym} 640 3830 0 0 {name=l128 lab=vss}
C {capa.sym} 800 3800 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 3770 0 0 {name=l129 lab=degp0}
C {lab_pin.sym} 800 3830 0 0 {name=l130 lab=vss}
C {capa.sym} 960 3800 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 3770 0 0 {name=l131 lab=degp1}
C {lab_pin.sym} 960 3830 0 0 {name=l132 lab=vss}
C {capa.sym} 1120 3800 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 3770 0 0 {name=l133 lab=degp2}
C {lab_pin.sym} 1120 3830 0 0 {name=l134 lab=vss}
C {capa.sym} 1280 3800 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 3770 0 0 {name=l135 lab=degp3}
C {lab_pin.sym} 1280 3830 0 0 {name=l136 lab=vss}
C {capa.sym} 1440 3800 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 3770 0 0 {name=l137 lab=degp4}
C {lab_pin.sym} 1440 3830 0 0 {name=l138 lab=vss}
C {capa.sym} 0 3960 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3930 0 0 {name=l139 lab=degn0}
C {lab_pin.sym} 0 3990 0 0 {name=l140 lab=vss}
C {capa.sym} 160 3960 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 3930 0 0 {name=l141 lab=degn1}
C {lab_pin.sym} 160 3990 0 0 {name=l142 lab=vss}
C {capa.sym} 320 3960 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 3930 0 0 {name=l143 lab=degn2}
C {lab_pin.sym} 320 3990 0 0 {name=l144 lab=vss}
C {capa.sym} 480 3960 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 3930 0 0 {name=l145 lab=degn3}
C {lab_pin.sym} 480 3990 0 0 {name=l146 lab=vss}
C {capa.sym} 640 3960 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 3930 0 0 {name=l147 lab=degn4}
C {lab_pin.sym} 640 3990 0 0 {name=l148 lab=vss}
C {capa.sym} 800 3960 0 0 {name=CW16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 3930 0 0 {name=l149 lab=shp0}
C {lab_pin.sym} 800 3990 0 0 {name=l150 lab=vss}
C {capa.sym} 960 3960 0 0 {name=CW17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 3930 0 0 {name=l151 lab=shp1}
C {lab_pin.sym} 960 3990 0 0 {name=l152 lab=vss}
C {capa.sym} 1120 3960 0 0 {name=CW18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 3930 0 0 {name=l153 lab=shp2}
C {lab_pin.sym} 1120 3990 0 0 {name=l154 lab=vss}
C {capa.sym} 1280 3960 0 0 {name=CW19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 3930 0 0 {name=l155 lab=shp3}
C {lab_pin.sym} 1280 3990 0 0 {name=l156 lab=vss}
C {capa.sym} 1440 3960 0 0 {name=CW20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 3930 0 0 {name=l157 lab=shp4}
C {lab_pin.sym} 1440 3990 0 0 {name=l158 lab=vss}
C {capa.sym} 0 4120 0 0 {name=CW21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 4090 0 0 {name=l159 lab=shn0}
C {lab_pin.sym} 0 4150 0 0 {name=l160 lab=vss}
C {capa.sym} 160 4120 0 0 {name=CW22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 4090 0 0 {name=l161 lab=shn1}
C {lab_pin.sym} 160 4150 0 0 {name=l162 lab=vss}
C {capa.sym} 320 4120 0 0 {name=CW23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 4090 0 0 {name=l163 lab=shn2}
C {lab_pin.sym} 320 4150 0 0 {name=l164 lab=vss}
C {capa.sym} 480 4120 0 0 {name=CW24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 4090 0 0 {name=l165 lab=shn3}
C {lab_pin.sym} 480 4150 0 0 {name=l166 lab=vss}
C {capa.sym} 640 4120 0 0 {name=CW25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 4090 0 0 {name=l167 lab=shn4}
C {lab_pin.sym} 640 4150 0 0 {name=l168 lab=vss}
