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
T {diode for the 20 uA input, pin near 0.35 V} 40 -70 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {idle pull-down of every tail gate} 440 -70 0 0 0.2 0.2 {}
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
C {nfet.sym} 1600 0 0 0 {name=N5 model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=cmid}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {level-shift sink, 0.2 V across the sense resistors} 1640 -70 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=N7 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=cmid}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {idle pull-up of the load gates} 2040 -70 0 0 0.2 0.2 {}
T {gm stage} -20 270 0 0 0.3 0.3 {}
C {nfet.sym} 0 400 0 0 {name=N8 model=nmos_slvt l=21n nfin=120}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=midn}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=srcp}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
T {gm well above the top-code degeneration} 40 330 0 0 0.2 0.2 {}
C {nfet.sym} 400 400 0 0 {name=N9 model=nmos_slvt l=21n nfin=120}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=midp}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=srcn}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vss}
T {matches M8} 440 330 0 0 0.2 0.2 {}
C {nfet.sym} 800 400 0 0 {name=N10 model=nmos_lvt l=21n nfin=150}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=srcp}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 820 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=vss}
T {split tail so the degeneration carries no DC} 840 330 0 0 0.2 0.2 {}
C {nfet.sym} 1200 400 0 0 {name=N11 model=nmos_lvt l=21n nfin=150}
C {lab_pin.sym} 1220 370 0 0 {name=l37 lab=srcn}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=vss}
T {matches M10} 1240 330 0 0 0.2 0.2 {}
C {pfet.sym} 1600 400 0 0 {name=N12 model=pmos_lvt l=21n nfin=250}
C {lab_pin.sym} 1620 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=cmid}
C {lab_pin.sym} 1620 430 0 0 {name=l43 lab=stackn}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=vdd}
T {self-biased load, stacked for a low output conductance} 1640 330 0 0 0.2 0.2 {}
C {pfet.sym} 2000 400 0 0 {name=N13 model=pmos_lvt l=21n nfin=250}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=stackn}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=cmid}
C {lab_pin.sym} 2020 430 0 0 {name=l47 lab=midn}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=vdd}
T {upper half of the stacked load} 2040 330 0 0 0.2 0.2 {}
C {pfet.sym} 0 700 0 0 {name=N27 model=pmos_lvt l=21n nfin=250}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l50 lab=cmid}
C {lab_pin.sym} 20 730 0 0 {name=l51 lab=stackp}
C {lab_pin.sym} 20 700 0 0 {name=l52 lab=vdd}
T {matches M12} 40 630 0 0 0.2 0.2 {}
C {pfet.sym} 400 700 0 0 {name=N28 model=pmos_lvt l=21n nfin=250}
C {lab_pin.sym} 420 670 0 0 {name=l53 lab=stackp}
C {lab_pin.sym} 380 700 0 0 {name=l54 lab=cmid}
C {lab_pin.sym} 420 730 0 0 {name=l55 lab=midp}
C {lab_pin.sym} 420 700 0 0 {name=l56 lab=vdd}
T {matches M13} 440 630 0 0 0.2 0.2 {}
C {res.sym} 800 700 0 0 {name=R1 value="\{8k*rscale\}"}
C {lab_pin.sym} 800 670 0 0 {name=l57 lab=midn}
C {lab_pin.sym} 800 730 0 0 {name=l58 lab=cmid}
T {common-mode sense, light differential load} 820 630 0 0 0.2 0.2 {}
C {res.sym} 1200 700 0 0 {name=R2 value="\{8k*rscale\}"}
C {lab_pin.sym} 1200 670 0 0 {name=l59 lab=midp}
C {lab_pin.sym} 1200 730 0 0 {name=l60 lab=cmid}
T {matches R1} 1220 630 0 0 0.2 0.2 {}
T {degeneration bank, conductance rises with the code} -20 970 0 0 0.3 0.3 {}
C {res.sym} 0 1100 0 0 {name=R3 value="\{0.8k*rscale\}"}
C {lab_pin.sym} 0 1070 0 0 {name=l61 lab=srcp}
C {lab_pin.sym} 0 1130 0 0 {name=l62 lab=srcn}
T {degeneration at code 0} 20 1030 0 0 0.2 0.2 {}
C {res.sym} 400 1100 0 0 {name=R4 value="\{4k*rscale/2\}"}
C {lab_pin.sym} 400 1070 0 0 {name=l63 lab=srcp}
C {lab_pin.sym} 400 1130 0 0 {name=l64 lab=degp0}
T {half of the gain0 branch} 420 1030 0 0 0.2 0.2 {}
C {nfet.sym} 800 1100 0 0 {name=N14 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 820 1070 0 0 {name=l65 lab=degp0}
C {lab_pin.sym} 780 1100 0 0 {name=l66 lab=gain0}
C {lab_pin.sym} 820 1130 0 0 {name=l67 lab=degn0}
C {lab_pin.sym} 820 1100 0 0 {name=l68 lab=vss}
T {switch scaled with the gain0 weight} 840 1030 0 0 0.2 0.2 {}
C {res.sym} 1200 1100 0 0 {name=R5 value="\{4k*rscale/2\}"}
C {lab_pin.sym} 1200 1070 0 0 {name=l69 lab=degn0}
C {lab_pin.sym} 1200 1130 0 0 {name=l70 lab=srcn}
T {half of the gain0 branch} 1220 1030 0 0 0.2 0.2 {}
C {res.sym} 1600 1100 0 0 {name=R6 value="\{4k*rscale/4\}"}
C {lab_pin.sym} 1600 1070 0 0 {name=l71 lab=srcp}
C {lab_pin.sym} 1600 1130 0 0 {name=l72 lab=degp1}
T {half of the gain1 branch} 1620 1030 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1100 0 0 {name=N15 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 2020 1070 0 0 {name=l73 lab=degp1}
C {lab_pin.sym} 1980 1100 0 0 {name=l74 lab=gain1}
C {lab_pin.sym} 2020 1130 0 0 {name=l75 lab=degn1}
C {lab_pin.sym} 2020 1100 0 0 {name=l76 lab=vss}
T {switch scaled with the gain1 weight} 2040 1030 0 0 0.2 0.2 {}
C {res.sym} 0 1400 0 0 {name=R7 value="\{4k*rscale/4\}"}
C {lab_pin.sym} 0 1370 0 0 {name=l77 lab=degn1}
C {lab_pin.sym} 0 1430 0 0 {name=l78 lab=srcn}
T {half of the gain1 branch} 20 1330 0 0 0.2 0.2 {}
C {res.sym} 400 1400 0 0 {name=R8 value="\{4k*rscale/8\}"}
C {lab_pin.sym} 400 1370 0 0 {name=l79 lab=srcp}
C {lab_pin.sym} 400 1430 0 0 {name=l80 lab=degp2}
T {half of the gain2 branch} 420 1330 0 0 0.2 0.2 {}
C {nfet.sym} 800 1400 0 0 {name=N16 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 820 1370 0 0 {name=l81 lab=degp2}
C {lab_pin.sym} 780 1400 0 0 {name=l82 lab=gain2}
C {lab_pin.sym} 820 1430 0 0 {name=l83 lab=degn2}
C {lab_pin.sym} 820 1400 0 0 {name=l84 lab=vss}
T {switch scaled with the gain2 weight} 840 1330 0 0 0.2 0.2 {}
C {res.sym} 1200 1400 0 0 {name=R9 value="\{4k*rscale/8\}"}
C {lab_pin.sym} 1200 1370 0 0 {name=l85 lab=degn2}
C {lab_pin.sym} 1200 1430 0 0 {name=l86 lab=srcn}
T {half of the gain2 branch} 1220 1330 0 0 0.2 0.2 {}
C {res.sym} 1600 1400 0 0 {name=R10 value="\{4k*rscale/16\}"}
C {lab_pin.sym} 1600 1370 0 0 {name=l87 lab=srcp}
C {lab_pin.sym} 1600 1430 0 0 {name=l88 lab=degp3}
T {half of the gain3 branch} 1620 1330 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1400 0 0 {name=N17 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 2020 1370 0 0 {name=l89 lab=degp3}
C {lab_pin.sym} 1980 1400 0 0 {name=l90 lab=gain3}
C {lab_pin.sym} 2020 1430 0 0 {name=l91 lab=degn3}
C {lab_pin.sym} 2020 1400 0 0 {name=l92 lab=vss}
T {switch scaled with the gain3 weight} 2040 1330 0 0 0.2 0.2 {}
C {res.sym} 0 1700 0 0 {name=R11 value="\{4k*rscale/16\}"}
C {lab_pin.sym} 0 1670 0 0 {name=l93 lab=degn3}
C {lab_pin.sym} 0 1730 0 0 {name=l94 lab=srcn}
T {half of the gain3 branch} 20 1630 0 0 0.2 0.2 {}
C {res.sym} 400 1700 0 0 {name=R12 value="\{4k*rscale/32\}"}
C {lab_pin.sym} 400 1670 0 0 {name=l95 lab=srcp}
C {lab_pin.sym} 400 1730 0 0 {name=l96 lab=degp4}
T {half of the gain4 branch} 420 1630 0 0 0.2 0.2 {}
C {nfet.sym} 800 1700 0 0 {name=N18 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 820 1670 0 0 {name=l97 lab=degp4}
C {lab_pin.sym} 780 1700 0 0 {name=l98 lab=gain4}
C {lab_pin.sym} 820 1730 0 0 {name=l99 lab=degn4}
C {lab_pin.sym} 820 1700 0 0 {name=l100 lab=vss}
T {switch scaled with the gain4 weight} 840 1630 0 0 0.2 0.2 {}
C {res.sym} 1200 1700 0 0 {name=R13 value="\{4k*rscale/32\}"}
C {lab_pin.sym} 1200 1670 0 0 {name=l101 lab=degn4}
C {lab_pin.sym} 1200 1730 0 0 {name=l102 lab=srcn}
T {half of the gain4 branch} 1220 1630 0 0 0.2 0.2 {}
T {shunt bank, conductance falls with the code} -20 1970 0 0 0.3 0.3 {}
C {res.sym} 0 2100 0 0 {name=R14 value="\{6k*rscale/2\}"}
C {lab_pin.sym} 0 2070 0 0 {name=l103 lab=midn}
C {lab_pin.sym} 0 2130 0 0 {name=l104 lab=shp0}
T {half of the gain0 shunt} 20 2030 0 0 0.2 0.2 {}
C {pfet.sym} 400 2100 0 0 {name=N19 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 2070 0 0 {name=l105 lab=shn0}
C {lab_pin.sym} 380 2100 0 0 {name=l106 lab=gain0}
C {lab_pin.sym} 420 2130 0 0 {name=l107 lab=shp0}
C {lab_pin.sym} 420 2100 0 0 {name=l108 lab=vdd}
T {switch scaled with the gain0 weight} 440 2030 0 0 0.2 0.2 {}
C {res.sym} 800 2100 0 0 {name=R15 value="\{6k*rscale/2\}"}
C {lab_pin.sym} 800 2070 0 0 {name=l109 lab=shn0}
C {lab_pin.sym} 800 2130 0 0 {name=l110 lab=midp}
T {half of the gain0 shunt} 820 2030 0 0 0.2 0.2 {}
C {res.sym} 1200 2100 0 0 {name=R16 value="\{6k*rscale/4\}"}
C {lab_pin.sym} 1200 2070 0 0 {name=l111 lab=midn}
C {lab_pin.sym} 1200 2130 0 0 {name=l112 lab=shp1}
T {half of the gain1 shunt} 1220 2030 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2100 0 0 {name=N20 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 2070 0 0 {name=l113 lab=shn1}
C {lab_pin.sym} 1580 2100 0 0 {name=l114 lab=gain1}
C {lab_pin.sym} 1620 2130 0 0 {name=l115 lab=shp1}
C {lab_pin.sym} 1620 2100 0 0 {name=l116 lab=vdd}
T {switch scaled with the gain1 weight} 1640 2030 0 0 0.2 0.2 {}
C {res.sym} 2000 2100 0 0 {name=R17 value="\{6k*rscale/4\}"}
C {lab_pin.sym} 2000 2070 0 0 {name=l117 lab=shn1}
C {lab_pin.sym} 2000 2130 0 0 {name=l118 lab=midp}
T {half of the gain1 shunt} 2020 2030 0 0 0.2 0.2 {}
C {res.sym} 0 2400 0 0 {name=R18 value="\{6k*rscale/8\}"}
C {lab_pin.sym} 0 2370 0 0 {name=l119 lab=midn}
C {lab_pin.sym} 0 2430 0 0 {name=l120 lab=shp2}
T {half of the gain2 shunt} 20 2330 0 0 0.2 0.2 {}
C {pfet.sym} 400 2400 0 0 {name=N21 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 420 2370 0 0 {name=l121 lab=shn2}
C {lab_pin.sym} 380 2400 0 0 {name=l122 lab=gain2}
C {lab_pin.sym} 420 2430 0 0 {name=l123 lab=shp2}
C {lab_pin.sym} 420 2400 0 0 {name=l124 lab=vdd}
T {switch scaled with the gain2 weight} 440 2330 0 0 0.2 0.2 {}
C {res.sym} 800 2400 0 0 {name=R19 value="\{6k*rscale/8\}"}
C {lab_pin.sym} 800 2370 0 0 {name=l125 lab=shn2}
C {lab_pin.sym} 800 2430 0 0 {name=l126 lab=midp}
T {half of the gain2 shunt} 820 2330 0 0 0.2 0.2 {}
C {res.sym} 1200 2400 0 0 {name=R20 value="\{6k*rscale/16\}"}
C {lab_pin.sym} 1200 2370 0 0 {name=l127 lab=midn}
C {lab_pin.sym} 1200 2430 0 0 {name=l128 lab=shp3}
T {half of the gain3 shunt} 1220 2330 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2400 0 0 {name=N22 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1620 2370 0 0 {name=l129 lab=shn3}
C {lab_pin.sym} 1580 2400 0 0 {name=l130 lab=gain3}
C {lab_pin.sym} 1620 2430 0 0 {name=l131 lab=shp3}
C {lab_pin.sym} 1620 2400 0 0 {name=l132 lab=vdd}
T {switch scaled with the gain3 weight} 1640 2330 0 0 0.2 0.2 {}
C {res.sym} 2000 2400 0 0 {name=R21 value="\{6k*rscale/16\}"}
C {lab_pin.sym} 2000 2370 0 0 {name=l133 lab=shn3}
C {lab_pin.sym} 2000 2430 0 0 {name=l134 lab=midp}
T {half of the gain3 shunt} 2020 2330 0 0 0.2 0.2 {}
C {res.sym} 0 2700 0 0 {name=R22 value="\{6k*rscale/32\}"}
C {lab_pin.sym} 0 2670 0 0 {name=l135 lab=midn}
C {lab_pin.sym} 0 2730 0 0 {name=l136 lab=shp4}
T {half of the gain4 shunt} 20 2630 0 0 0.2 0.2 {}
C {pfet.sym} 400 2700 0 0 {name=N23 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 420 2670 0 0 {name=l137 lab=shn4}
C {lab_pin.sym} 380 2700 0 0 {name=l138 lab=gain4}
C {lab_pin.sym} 420 2730 0 0 {name=l139 lab=shp4}
C {lab_pin.sym} 420 2700 0 0 {name=l140 lab=vdd}
T {switch scaled with the gain4 weight} 440 2630 0 0 0.2 0.2 {}
C {res.sym} 800 2700 0 0 {name=R23 value="\{6k*rscale/32\}"}
C {lab_pin.sym} 800 2670 0 0 {name=l141 lab=shn4}
C {lab_pin.sym} 800 2730 0 0 {name=l142 lab=midp}
T {half of the gain4 shunt} 820 2630 0 0 0.2 0.2 {}
T {transimpedance stage} -20 2970 0 0 0.3 0.3 {}
C {nfet.sym} 0 3100 0 0 {name=N24 model=nmos_slvt l=21n nfin=120}
C {lab_pin.sym} 20 3070 0 0 {name=l143 lab=outp}
C {lab_pin.sym} -20 3100 0 0 {name=l144 lab=midn}
C {lab_pin.sym} 20 3130 0 0 {name=l145 lab=src2}
C {lab_pin.sym} 20 3100 0 0 {name=l146 lab=vss}
T {gain of the feedback loop} 40 3030 0 0 0.2 0.2 {}
C {nfet.sym} 400 3100 0 0 {name=N25 model=nmos_slvt l=21n nfin=120}
C {lab_pin.sym} 420 3070 0 0 {name=l147 lab=outn}
C {lab_pin.sym} 380 3100 0 0 {name=l148 lab=midp}
C {lab_pin.sym} 420 3130 0 0 {name=l149 lab=src2}
C {lab_pin.sym} 420 3100 0 0 {name=l150 lab=vss}
T {matches M24} 440 3030 0 0 0.2 0.2 {}
C {nfet.sym} 800 3100 0 0 {name=N26 model=nmos_lvt l=21n nfin=440}
C {lab_pin.sym} 820 3070 0 0 {name=l151 lab=src2}
C {lab_pin.sym} 780 3100 0 0 {name=l152 lab=ibias}
C {lab_pin.sym} 820 3130 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 820 3100 0 0 {name=l154 lab=vss}
T {second-stage tail} 840 3030 0 0 0.2 0.2 {}
C {res.sym} 1200 3100 0 0 {name=R24 value="\{5k*rscale\}"}
C {lab_pin.sym} 1200 3070 0 0 {name=l155 lab=outp}
C {lab_pin.sym} 1200 3130 0 0 {name=l156 lab=midn}
T {feedback, sets the transimpedance} 1220 3030 0 0 0.2 0.2 {}
C {res.sym} 1600 3100 0 0 {name=R25 value="\{5k*rscale\}"}
C {lab_pin.sym} 1600 3070 0 0 {name=l157 lab=outn}
C {lab_pin.sym} 1600 3130 0 0 {name=l158 lab=midp}
T {matches} 1620 3030 0 0 0.2 0.2 {}
C {res.sym} 2000 3100 0 0 {name=R26 value="\{158*rscale\}"}
C {lab_pin.sym} 2000 3070 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2000 3130 0 0 {name=l160 lab=outp}
T {load for 160 mV of drop} 2020 3030 0 0 0.2 0.2 {}
C {res.sym} 0 3400 0 0 {name=R27 value="\{158*rscale\}"}
C {lab_pin.sym} 0 3370 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 0 3430 0 0 {name=l162 lab=outn}
T {matches} 20 3330 0 0 0.2 0.2 {}
T {wire loads} -20 3670 0 0 0.3 0.3 {}
C {capa.sym} 0 3800 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3770 0 0 {name=l163 lab=outp}
C {lab_pin.sym} 0 3830 0 0 {name=l164 lab=vss}
C {capa.sym} 160 3800 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 3770 0 0 {name=l165 lab=outn}
C {lab_pin.sym} 160 3830 0 0 {name=l166 lab=vss}
C {capa.sym} 320 3800 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 3770 0 0 {name=l167 lab=midp}
C {lab_pin.sym} 320 3830 0 0 {name=l168 lab=vss}
C {capa.sym} 480 3800 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 3770 0 0 {name=l169 lab=midn}
C {lab_pin.sym} 480 3830 0 0 {name=l170 lab=vss}
C {capa.sym} 640 3800 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 3770 0 0 {name=l171 lab=srcp}
C {lab_pin.sym} 640 3830 0 0 {name=l172 lab=vss}
C {capa.sym} 800 3800 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 3770 0 0 {name=l173 lab=srcn}
C {lab_pin.sym} 800 3830 0 0 {name=l174 lab=vss}
C {capa.sym} 960 3800 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 3770 0 0 {name=l175 lab=src2}
C {lab_pin.sym} 960 3830 0 0 {name=l176 lab=vss}
C {capa.sym} 1120 3800 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 3770 0 0 {name=l177 lab=cmid}
C {lab_pin.sym} 1120 3830 0 0 {name=l178 lab=vss}
C {capa.sym} 1280 3800 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 3770 0 0 {name=l179 lab=enb}
C {lab_pin.sym} 1280 3830 0 0 {name=l180 lab=vss}
C {capa.sym} 1440 3800 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 3770 0 0 {name=l181 lab=stackn}
C {lab_pin.sym} 1440 3830 0 0 {name=l182 lab=vss}
C {capa.sym} 0 3960 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3930 0 0 {name=l183 lab=stackp}
C {lab_pin.sym} 0 3990 0 0 {name=l184 lab=vss}
C {capa.sym} 160 3960 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 3930 0 0 {name=l185 lab=degp0}
C {lab_pin.sym} 160 3990 0 0 {name=l186 lab=vss}
C {capa.sym} 320 3960 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 3930 0 0 {name=l187 lab=degp1}
C {lab_pin.sym} 320 3990 0 0 {name=l188 lab=vss}
C {capa.sym} 480 3960 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 3930 0 0 {name=l189 lab=degp2}
C {lab_pin.sym} 480 3990 0 0 {name=l190 lab=vss}
C {capa.sym} 640 3960 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 3930 0 0 {name=l191 lab=degp3}
C {lab_pin.sym} 640 3990 0 0 {name=l192 lab=vss}
C {capa.sym} 800 3960 0 0 {name=CW16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 3930 0 0 {name=l193 lab=degp4}
C {lab_pin.sym} 800 3990 0 0 {name=l194 lab=vss}
C {capa.sym} 960 3960 0 0 {name=CW17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 3930 0 0 {name=l195 lab=degn0}
C {lab_pin.sym} 960 3990 0 0 {name=l196 lab=vss}
C {capa.sym} 1120 3960 0 0 {name=CW18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 3930 0 0 {name=l197 lab=degn1}
C {lab_pin.sym} 1120 3990 0 0 {name=l198 lab=vss}
C {capa.sym} 1280 3960 0 0 {name=CW19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 3930 0 0 {name=l199 lab=degn2}
C {lab_pin.sym} 1280 3990 0 0 {name=l200 lab=vss}
C {capa.sym} 1440 3960 0 0 {name=CW20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 3930 0 0 {name=l201 lab=degn3}
C {lab_pin.sym} 1440 3990 0 0 {name=l202 lab=vss}
C {capa.sym} 0 4120 0 0 {name=CW21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 4090 0 0 {name=l203 lab=degn4}
C {lab_pin.sym} 0 4150 0 0 {name=l204 lab=vss}
C {capa.sym} 160 4120 0 0 {name=CW22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 4090 0 0 {name=l205 lab=shp0}
C {lab_pin.sym} 160 4150 0 0 {name=l206 lab=vss}
C {capa.sym} 320 4120 0 0 {name=CW23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 4090 0 0 {name=l207 lab=shp1}
C {lab_pin.sym} 320 4150 0 0 {name=l208 lab=vss}
C {capa.sym} 480 4120 0 0 {name=CW24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 4090 0 0 {name=l209 lab=shp2}
C {lab_pin.sym} 480 4150 0 0 {name=l210 lab=vss}
C {capa.sym} 640 4120 0 0 {name=CW25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 4090 0 0 {name=l211 lab=shp3}
C {lab_pin.sym} 640 4150 0 0 {name=l212 lab=vss}
C {capa.sym} 800 4120 0 0 {name=CW26 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 4090 0 0 {name=l213 lab=shp4}
C {lab_pin.sym} 800 4150 0 0 {name=l214 lab=vss}
C {capa.sym} 960 4120 0 0 {name=CW27 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 4090 0 0 {name=l215 lab=shn0}
C {lab_pin.sym} 960 4150 0 0 {name=l216 lab=vss}
C {capa.sym} 1120 4120 0 0 {name=CW28 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 4090 0 0 {name=l217 lab=shn1}
C {lab_pin.sym} 1120 4150 0 0 {name=l218 lab=vss}
C {capa.sym} 1280 4120 0 0 {name=CW29 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 4090 0 0 {name=l219 lab=shn2}
C {lab_pin.sym} 1280 4150 0 0 {name=l220 lab=vss}
C {capa.sym} 1440 4120 0 0 {name=CW30 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 4090 0 0 {name=l221 lab=shn3}
C {lab_pin.sym} 1440 4150 0 0 {name=l222 lab=vss}
C {capa.sym} 0 4280 0 0 {name=CW31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 4250 0 0 {name=l223 lab=shn4}
C {lab_pin.sym} 0 4310 0 0 {name=l224 lab=vss}
