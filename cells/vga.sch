v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p2 lab=inn}
C {opin.sym} -400 40 0 0 {name=p3 lab=outp}
C {opin.sym} -400 60 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p5 lab=gain4}
C {ipin.sym} -400 100 0 0 {name=p6 lab=gain3}
C {ipin.sym} -400 120 0 0 {name=p7 lab=gain2}
C {ipin.sym} -400 140 0 0 {name=p8 lab=gain1}
C {ipin.sym} -400 160 0 0 {name=p9 lab=gain0}
C {ipin.sym} -400 180 0 0 {name=p10 lab=en}
C {ipin.sym} -400 200 0 0 {name=p11 lab=ibias}
C {iopin.sym} -400 220 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p13 lab=vss}
C {nmos4.sym} 0 0 0 0 {name=M1 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for the 20 uA input, pin near 0.35 V} 50 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 420 0 0 0 {name=M2 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {idle pull-down of every tail gate} 470 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 840 0 0 0 {name=M3 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {enable inverter} 890 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 1260 0 0 0 {name=M4 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {enable inverter} 1310 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 1680 0 0 0 {name=M5 model=nmos_lvt l=21n extra="nfin=10"}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=cmid}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vss}
T {level-shift sink, 0.2 V across the sense resistors} 1730 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 2100 0 0 0 {name=M7 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=cmid}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vdd}
T {idle pull-up of the load gates} 2150 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 0 260 0 0 {name=M8 model=nmos_slvt l=21n extra="nfin=120"}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=midn}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=srcp}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {gm well above the top-code degeneration} 50 190 0 0 0.2 0.2 {}
C {nmos4.sym} 420 260 0 0 {name=M9 model=nmos_slvt l=21n extra="nfin=120"}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=midp}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 440 290 0 0 {name=l31 lab=srcn}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=vss}
T {matches M8} 470 190 0 0 0.2 0.2 {}
C {nmos4.sym} 840 260 0 0 {name=M10 model=nmos_lvt l=21n extra="nfin=150"}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=srcp}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 860 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=vss}
T {split tail so the degeneration carries no DC} 890 190 0 0 0.2 0.2 {}
C {nmos4.sym} 1260 260 0 0 {name=M11 model=nmos_lvt l=21n extra="nfin=150"}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=srcn}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 1280 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=vss}
T {matches M10} 1310 190 0 0 0.2 0.2 {}
C {pmos4.sym} 1680 260 0 0 {name=M12 model=pmos_lvt l=21n extra="nfin=250"}
C {lab_pin.sym} 1700 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=cmid}
C {lab_pin.sym} 1700 290 0 0 {name=l43 lab=stackn}
C {lab_pin.sym} 1700 260 0 0 {name=l44 lab=vdd}
T {self-biased load, stacked for a low output conductance} 1730 190 0 0 0.2 0.2 {}
C {pmos4.sym} 2100 260 0 0 {name=M13 model=pmos_lvt l=21n extra="nfin=250"}
C {lab_pin.sym} 2120 230 0 0 {name=l45 lab=stackn}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=cmid}
C {lab_pin.sym} 2120 290 0 0 {name=l47 lab=midn}
C {lab_pin.sym} 2120 260 0 0 {name=l48 lab=vdd}
T {upper half of the stacked load} 2150 190 0 0 0.2 0.2 {}
C {pmos4.sym} 0 520 0 0 {name=M27 model=pmos_lvt l=21n extra="nfin=250"}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=cmid}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=stackp}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
T {matches M12} 50 450 0 0 0.2 0.2 {}
C {pmos4.sym} 420 520 0 0 {name=M28 model=pmos_lvt l=21n extra="nfin=250"}
C {lab_pin.sym} 440 490 0 0 {name=l53 lab=stackp}
C {lab_pin.sym} 400 520 0 0 {name=l54 lab=cmid}
C {lab_pin.sym} 440 550 0 0 {name=l55 lab=midp}
C {lab_pin.sym} 440 520 0 0 {name=l56 lab=vdd}
T {matches M13} 470 450 0 0 0.2 0.2 {}
C {res.sym} 840 520 0 0 {name=R1 value="\{8k*rscale\}"}
C {lab_pin.sym} 840 490 0 0 {name=l57 lab=midn}
C {lab_pin.sym} 840 550 0 0 {name=l58 lab=cmid}
T {common-mode sense, light differential load} 890 450 0 0 0.2 0.2 {}
C {res.sym} 1260 520 0 0 {name=R2 value="\{8k*rscale\}"}
C {lab_pin.sym} 1260 490 0 0 {name=l59 lab=midp}
C {lab_pin.sym} 1260 550 0 0 {name=l60 lab=cmid}
T {matches R1} 1310 450 0 0 0.2 0.2 {}
C {res.sym} 1680 520 0 0 {name=R3 value="\{0.8k*rscale\}"}
C {lab_pin.sym} 1680 490 0 0 {name=l61 lab=srcp}
C {lab_pin.sym} 1680 550 0 0 {name=l62 lab=srcn}
T {degeneration at code 0} 1730 450 0 0 0.2 0.2 {}
C {res.sym} 2100 520 0 0 {name=R4 value="\{4k*rscale/2\}"}
C {lab_pin.sym} 2100 490 0 0 {name=l63 lab=srcp}
C {lab_pin.sym} 2100 550 0 0 {name=l64 lab=degp0}
T {half of the gain0 branch} 2150 450 0 0 0.2 0.2 {}
C {nmos4.sym} 0 780 0 0 {name=M14 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 20 750 0 0 {name=l65 lab=degp0}
C {lab_pin.sym} -20 780 0 0 {name=l66 lab=gain0}
C {lab_pin.sym} 20 810 0 0 {name=l67 lab=degn0}
C {lab_pin.sym} 20 780 0 0 {name=l68 lab=vss}
T {switch scaled with the gain0 weight} 50 710 0 0 0.2 0.2 {}
C {res.sym} 420 780 0 0 {name=R5 value="\{4k*rscale/2\}"}
C {lab_pin.sym} 420 750 0 0 {name=l69 lab=degn0}
C {lab_pin.sym} 420 810 0 0 {name=l70 lab=srcn}
T {half of the gain0 branch} 470 710 0 0 0.2 0.2 {}
C {res.sym} 840 780 0 0 {name=R6 value="\{4k*rscale/4\}"}
C {lab_pin.sym} 840 750 0 0 {name=l71 lab=srcp}
C {lab_pin.sym} 840 810 0 0 {name=l72 lab=degp1}
T {half of the gain1 branch} 890 710 0 0 0.2 0.2 {}
C {nmos4.sym} 1260 780 0 0 {name=M15 model=nmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 1280 750 0 0 {name=l73 lab=degp1}
C {lab_pin.sym} 1240 780 0 0 {name=l74 lab=gain1}
C {lab_pin.sym} 1280 810 0 0 {name=l75 lab=degn1}
C {lab_pin.sym} 1280 780 0 0 {name=l76 lab=vss}
T {switch scaled with the gain1 weight} 1310 710 0 0 0.2 0.2 {}
C {res.sym} 1680 780 0 0 {name=R7 value="\{4k*rscale/4\}"}
C {lab_pin.sym} 1680 750 0 0 {name=l77 lab=degn1}
C {lab_pin.sym} 1680 810 0 0 {name=l78 lab=srcn}
T {half of the gain1 branch} 1730 710 0 0 0.2 0.2 {}
C {res.sym} 2100 780 0 0 {name=R8 value="\{4k*rscale/8\}"}
C {lab_pin.sym} 2100 750 0 0 {name=l79 lab=srcp}
C {lab_pin.sym} 2100 810 0 0 {name=l80 lab=degp2}
T {half of the gain2 branch} 2150 710 0 0 0.2 0.2 {}
C {nmos4.sym} 0 1040 0 0 {name=M16 model=nmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 20 1010 0 0 {name=l81 lab=degp2}
C {lab_pin.sym} -20 1040 0 0 {name=l82 lab=gain2}
C {lab_pin.sym} 20 1070 0 0 {name=l83 lab=degn2}
C {lab_pin.sym} 20 1040 0 0 {name=l84 lab=vss}
T {switch scaled with the gain2 weight} 50 970 0 0 0.2 0.2 {}
C {res.sym} 420 1040 0 0 {name=R9 value="\{4k*rscale/8\}"}
C {lab_pin.sym} 420 1010 0 0 {name=l85 lab=degn2}
C {lab_pin.sym} 420 1070 0 0 {name=l86 lab=srcn}
T {half of the gain2 branch} 470 970 0 0 0.2 0.2 {}
C {res.sym} 840 1040 0 0 {name=R10 value="\{4k*rscale/16\}"}
C {lab_pin.sym} 840 1010 0 0 {name=l87 lab=srcp}
C {lab_pin.sym} 840 1070 0 0 {name=l88 lab=degp3}
T {half of the gain3 branch} 890 970 0 0 0.2 0.2 {}
C {nmos4.sym} 1260 1040 0 0 {name=M17 model=nmos_lvt l=21n extra="nfin=32"}
C {lab_pin.sym} 1280 1010 0 0 {name=l89 lab=degp3}
C {lab_pin.sym} 1240 1040 0 0 {name=l90 lab=gain3}
C {lab_pin.sym} 1280 1070 0 0 {name=l91 lab=degn3}
C {lab_pin.sym} 1280 1040 0 0 {name=l92 lab=vss}
T {switch scaled with the gain3 weight} 1310 970 0 0 0.2 0.2 {}
C {res.sym} 1680 1040 0 0 {name=R11 value="\{4k*rscale/16\}"}
C {lab_pin.sym} 1680 1010 0 0 {name=l93 lab=degn3}
C {lab_pin.sym} 1680 1070 0 0 {name=l94 lab=srcn}
T {half of the gain3 branch} 1730 970 0 0 0.2 0.2 {}
C {res.sym} 2100 1040 0 0 {name=R12 value="\{4k*rscale/32\}"}
C {lab_pin.sym} 2100 1010 0 0 {name=l95 lab=srcp}
C {lab_pin.sym} 2100 1070 0 0 {name=l96 lab=degp4}
T {half of the gain4 branch} 2150 970 0 0 0.2 0.2 {}
C {nmos4.sym} 0 1300 0 0 {name=M18 model=nmos_lvt l=21n extra="nfin=64"}
C {lab_pin.sym} 20 1270 0 0 {name=l97 lab=degp4}
C {lab_pin.sym} -20 1300 0 0 {name=l98 lab=gain4}
C {lab_pin.sym} 20 1330 0 0 {name=l99 lab=degn4}
C {lab_pin.sym} 20 1300 0 0 {name=l100 lab=vss}
T {switch scaled with the gain4 weight} 50 1230 0 0 0.2 0.2 {}
C {res.sym} 420 1300 0 0 {name=R13 value="\{4k*rscale/32\}"}
C {lab_pin.sym} 420 1270 0 0 {name=l101 lab=degn4}
C {lab_pin.sym} 420 1330 0 0 {name=l102 lab=srcn}
T {half of the gain4 branch} 470 1230 0 0 0.2 0.2 {}
C {res.sym} 840 1300 0 0 {name=R14 value="\{6k*rscale/2\}"}
C {lab_pin.sym} 840 1270 0 0 {name=l103 lab=midn}
C {lab_pin.sym} 840 1330 0 0 {name=l104 lab=shp0}
T {half of the gain0 shunt} 890 1230 0 0 0.2 0.2 {}
C {pmos4.sym} 1260 1300 0 0 {name=M19 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1280 1270 0 0 {name=l105 lab=shn0}
C {lab_pin.sym} 1240 1300 0 0 {name=l106 lab=gain0}
C {lab_pin.sym} 1280 1330 0 0 {name=l107 lab=shp0}
C {lab_pin.sym} 1280 1300 0 0 {name=l108 lab=vdd}
T {switch scaled with the gain0 weight} 1310 1230 0 0 0.2 0.2 {}
C {res.sym} 1680 1300 0 0 {name=R15 value="\{6k*rscale/2\}"}
C {lab_pin.sym} 1680 1270 0 0 {name=l109 lab=shn0}
C {lab_pin.sym} 1680 1330 0 0 {name=l110 lab=midp}
T {half of the gain0 shunt} 1730 1230 0 0 0.2 0.2 {}
C {res.sym} 2100 1300 0 0 {name=R16 value="\{6k*rscale/4\}"}
C {lab_pin.sym} 2100 1270 0 0 {name=l111 lab=midn}
C {lab_pin.sym} 2100 1330 0 0 {name=l112 lab=shp1}
T {half of the gain1 shunt} 2150 1230 0 0 0.2 0.2 {}
C {pmos4.sym} 0 1560 0 0 {name=M20 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 20 1530 0 0 {name=l113 lab=shn1}
C {lab_pin.sym} -20 1560 0 0 {name=l114 lab=gain1}
C {lab_pin.sym} 20 1590 0 0 {name=l115 lab=shp1}
C {lab_pin.sym} 20 1560 0 0 {name=l116 lab=vdd}
T {switch scaled with the gain1 weight} 50 1490 0 0 0.2 0.2 {}
C {res.sym} 420 1560 0 0 {name=R17 value="\{6k*rscale/4\}"}
C {lab_pin.sym} 420 1530 0 0 {name=l117 lab=shn1}
C {lab_pin.sym} 420 1590 0 0 {name=l118 lab=midp}
T {half of the gain1 shunt} 470 1490 0 0 0.2 0.2 {}
C {res.sym} 840 1560 0 0 {name=R18 value="\{6k*rscale/8\}"}
C {lab_pin.sym} 840 1530 0 0 {name=l119 lab=midn}
C {lab_pin.sym} 840 1590 0 0 {name=l120 lab=shp2}
T {half of the gain2 shunt} 890 1490 0 0 0.2 0.2 {}
C {pmos4.sym} 1260 1560 0 0 {name=M21 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1280 1530 0 0 {name=l121 lab=shn2}
C {lab_pin.sym} 1240 1560 0 0 {name=l122 lab=gain2}
C {lab_pin.sym} 1280 1590 0 0 {name=l123 lab=shp2}
C {lab_pin.sym} 1280 1560 0 0 {name=l124 lab=vdd}
T {switch scaled with the gain2 weight} 1310 1490 0 0 0.2 0.2 {}
C {res.sym} 1680 1560 0 0 {name=R19 value="\{6k*rscale/8\}"}
C {lab_pin.sym} 1680 1530 0 0 {name=l125 lab=shn2}
C {lab_pin.sym} 1680 1590 0 0 {name=l126 lab=midp}
T {half of the gain2 shunt} 1730 1490 0 0 0.2 0.2 {}
C {res.sym} 2100 1560 0 0 {name=R20 value="\{6k*rscale/16\}"}
C {lab_pin.sym} 2100 1530 0 0 {name=l127 lab=midn}
C {lab_pin.sym} 2100 1590 0 0 {name=l128 lab=shp3}
T {half of the gain3 shunt} 2150 1490 0 0 0.2 0.2 {}
C {pmos4.sym} 0 1820 0 0 {name=M22 model=pmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 20 1790 0 0 {name=l129 lab=shn3}
C {lab_pin.sym} -20 1820 0 0 {name=l130 lab=gain3}
C {lab_pin.sym} 20 1850 0 0 {name=l131 lab=shp3}
C {lab_pin.sym} 20 1820 0 0 {name=l132 lab=vdd}
T {switch scaled with the gain3 weight} 50 1750 0 0 0.2 0.2 {}
C {res.sym} 420 1820 0 0 {name=R21 value="\{6k*rscale/16\}"}
C {lab_pin.sym} 420 1790 0 0 {name=l133 lab=shn3}
C {lab_pin.sym} 420 1850 0 0 {name=l134 lab=midp}
T {half of the gain3 shunt} 470 1750 0 0 0.2 0.2 {}
C {res.sym} 840 1820 0 0 {name=R22 value="\{6k*rscale/32\}"}
C {lab_pin.sym} 840 1790 0 0 {name=l135 lab=midn}
C {lab_pin.sym} 840 1850 0 0 {name=l136 lab=shp4}
T {half of the gain4 shunt} 890 1750 0 0 0.2 0.2 {}
C {pmos4.sym} 1260 1820 0 0 {name=M23 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1280 1790 0 0 {name=l137 lab=shn4}
C {lab_pin.sym} 1240 1820 0 0 {name=l138 lab=gain4}
C {lab_pin.sym} 1280 1850 0 0 {name=l139 lab=shp4}
C {lab_pin.sym} 1280 1820 0 0 {name=l140 lab=vdd}
T {switch scaled with the gain4 weight} 1310 1750 0 0 0.2 0.2 {}
C {res.sym} 1680 1820 0 0 {name=R23 value="\{6k*rscale/32\}"}
C {lab_pin.sym} 1680 1790 0 0 {name=l141 lab=shn4}
C {lab_pin.sym} 1680 1850 0 0 {name=l142 lab=midp}
T {half of the gain4 shunt} 1730 1750 0 0 0.2 0.2 {}
C {nmos4.sym} 2100 1820 0 0 {name=M24 model=nmos_slvt l=21n extra="nfin=120"}
C {lab_pin.sym} 2120 1790 0 0 {name=l143 lab=outp}
C {lab_pin.sym} 2080 1820 0 0 {name=l144 lab=midn}
C {lab_pin.sym} 2120 1850 0 0 {name=l145 lab=src2}
C {lab_pin.sym} 2120 1820 0 0 {name=l146 lab=vss}
T {gain of the feedback loop} 2150 1750 0 0 0.2 0.2 {}
C {nmos4.sym} 0 2080 0 0 {name=M25 model=nmos_slvt l=21n extra="nfin=120"}
C {lab_pin.sym} 20 2050 0 0 {name=l147 lab=outn}
C {lab_pin.sym} -20 2080 0 0 {name=l148 lab=midp}
C {lab_pin.sym} 20 2110 0 0 {name=l149 lab=src2}
C {lab_pin.sym} 20 2080 0 0 {name=l150 lab=vss}
T {matches M24} 50 2010 0 0 0.2 0.2 {}
C {nmos4.sym} 420 2080 0 0 {name=M26 model=nmos_lvt l=21n extra="nfin=440"}
C {lab_pin.sym} 440 2050 0 0 {name=l151 lab=src2}
C {lab_pin.sym} 400 2080 0 0 {name=l152 lab=ibias}
C {lab_pin.sym} 440 2110 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 440 2080 0 0 {name=l154 lab=vss}
T {second-stage tail} 470 2010 0 0 0.2 0.2 {}
C {res.sym} 840 2080 0 0 {name=R24 value="\{5k*rscale\}"}
C {lab_pin.sym} 840 2050 0 0 {name=l155 lab=outp}
C {lab_pin.sym} 840 2110 0 0 {name=l156 lab=midn}
T {feedback, sets the transimpedance} 890 2010 0 0 0.2 0.2 {}
C {res.sym} 1260 2080 0 0 {name=R25 value="\{5k*rscale\}"}
C {lab_pin.sym} 1260 2050 0 0 {name=l157 lab=outn}
C {lab_pin.sym} 1260 2110 0 0 {name=l158 lab=midp}
T {matches} 1310 2010 0 0 0.2 0.2 {}
C {res.sym} 1680 2080 0 0 {name=R26 value="\{158*rscale\}"}
C {lab_pin.sym} 1680 2050 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1680 2110 0 0 {name=l160 lab=outp}
T {load for 160 mV of drop} 1730 2010 0 0 0.2 0.2 {}
C {res.sym} 2100 2080 0 0 {name=R27 value="\{158*rscale\}"}
C {lab_pin.sym} 2100 2050 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 2100 2110 0 0 {name=l162 lab=outn}
T {matches} 2150 2010 0 0 0.2 0.2 {}
C {capa.sym} 0 2340 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2310 0 0 {name=l163 lab=outp}
C {lab_pin.sym} 0 2370 0 0 {name=l164 lab=vss}
C {capa.sym} 420 2340 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 420 2310 0 0 {name=l165 lab=outn}
C {lab_pin.sym} 420 2370 0 0 {name=l166 lab=vss}
C {capa.sym} 840 2340 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 840 2310 0 0 {name=l167 lab=midp}
C {lab_pin.sym} 840 2370 0 0 {name=l168 lab=vss}
C {capa.sym} 1260 2340 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1260 2310 0 0 {name=l169 lab=midn}
C {lab_pin.sym} 1260 2370 0 0 {name=l170 lab=vss}
C {capa.sym} 1680 2340 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1680 2310 0 0 {name=l171 lab=srcp}
C {lab_pin.sym} 1680 2370 0 0 {name=l172 lab=vss}
C {capa.sym} 2100 2340 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2100 2310 0 0 {name=l173 lab=srcn}
C {lab_pin.sym} 2100 2370 0 0 {name=l174 lab=vss}
C {capa.sym} 0 2600 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2570 0 0 {name=l175 lab=src2}
C {lab_pin.sym} 0 2630 0 0 {name=l176 lab=vss}
C {capa.sym} 420 2600 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 420 2570 0 0 {name=l177 lab=cmid}
C {lab_pin.sym} 420 2630 0 0 {name=l178 lab=vss}
C {capa.sym} 840 2600 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 840 2570 0 0 {name=l179 lab=enb}
C {lab_pin.sym} 840 2630 0 0 {name=l180 lab=vss}
C {capa.sym} 1260 2600 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1260 2570 0 0 {name=l181 lab=stackn}
C {lab_pin.sym} 1260 2630 0 0 {name=l182 lab=vss}
C {capa.sym} 1680 2600 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1680 2570 0 0 {name=l183 lab=stackp}
C {lab_pin.sym} 1680 2630 0 0 {name=l184 lab=vss}
C {capa.sym} 2100 2600 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2100 2570 0 0 {name=l185 lab=degp0}
C {lab_pin.sym} 2100 2630 0 0 {name=l186 lab=vss}
C {capa.sym} 0 2860 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2830 0 0 {name=l187 lab=degp1}
C {lab_pin.sym} 0 2890 0 0 {name=l188 lab=vss}
C {capa.sym} 420 2860 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 420 2830 0 0 {name=l189 lab=degp2}
C {lab_pin.sym} 420 2890 0 0 {name=l190 lab=vss}
C {capa.sym} 840 2860 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 840 2830 0 0 {name=l191 lab=degp3}
C {lab_pin.sym} 840 2890 0 0 {name=l192 lab=vss}
C {capa.sym} 1260 2860 0 0 {name=CW16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1260 2830 0 0 {name=l193 lab=degp4}
C {lab_pin.sym} 1260 2890 0 0 {name=l194 lab=vss}
C {capa.sym} 1680 2860 0 0 {name=CW17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1680 2830 0 0 {name=l195 lab=degn0}
C {lab_pin.sym} 1680 2890 0 0 {name=l196 lab=vss}
C {capa.sym} 2100 2860 0 0 {name=CW18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2100 2830 0 0 {name=l197 lab=degn1}
C {lab_pin.sym} 2100 2890 0 0 {name=l198 lab=vss}
C {capa.sym} 0 3120 0 0 {name=CW19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3090 0 0 {name=l199 lab=degn2}
C {lab_pin.sym} 0 3150 0 0 {name=l200 lab=vss}
C {capa.sym} 420 3120 0 0 {name=CW20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 420 3090 0 0 {name=l201 lab=degn3}
C {lab_pin.sym} 420 3150 0 0 {name=l202 lab=vss}
C {capa.sym} 840 3120 0 0 {name=CW21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 840 3090 0 0 {name=l203 lab=degn4}
C {lab_pin.sym} 840 3150 0 0 {name=l204 lab=vss}
C {capa.sym} 1260 3120 0 0 {name=CW22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1260 3090 0 0 {name=l205 lab=shp0}
C {lab_pin.sym} 1260 3150 0 0 {name=l206 lab=vss}
C {capa.sym} 1680 3120 0 0 {name=CW23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1680 3090 0 0 {name=l207 lab=shp1}
C {lab_pin.sym} 1680 3150 0 0 {name=l208 lab=vss}
C {capa.sym} 2100 3120 0 0 {name=CW24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2100 3090 0 0 {name=l209 lab=shp2}
C {lab_pin.sym} 2100 3150 0 0 {name=l210 lab=vss}
C {capa.sym} 0 3380 0 0 {name=CW25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3350 0 0 {name=l211 lab=shp3}
C {lab_pin.sym} 0 3410 0 0 {name=l212 lab=vss}
C {capa.sym} 420 3380 0 0 {name=CW26 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 420 3350 0 0 {name=l213 lab=shp4}
C {lab_pin.sym} 420 3410 0 0 {name=l214 lab=vss}
C {capa.sym} 840 3380 0 0 {name=CW27 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 840 3350 0 0 {name=l215 lab=shn0}
C {lab_pin.sym} 840 3410 0 0 {name=l216 lab=vss}
C {capa.sym} 1260 3380 0 0 {name=CW28 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1260 3350 0 0 {name=l217 lab=shn1}
C {lab_pin.sym} 1260 3410 0 0 {name=l218 lab=vss}
C {capa.sym} 1680 3380 0 0 {name=CW29 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1680 3350 0 0 {name=l219 lab=shn2}
C {lab_pin.sym} 1680 3410 0 0 {name=l220 lab=vss}
C {capa.sym} 2100 3380 0 0 {name=CW30 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2100 3350 0 0 {name=l221 lab=shn3}
C {lab_pin.sym} 2100 3410 0 0 {name=l222 lab=vss}
C {capa.sym} 0 3640 0 0 {name=CW31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3610 0 0 {name=l223 lab=shn4}
C {lab_pin.sym} 0 3670 0 0 {name=l224 lab=vss}
