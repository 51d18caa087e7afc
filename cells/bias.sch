v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -600 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=iref}
C {opin.sym} -600 20 0 0 {name=p2 lab=ibias_s2d}
C {opin.sym} -600 40 0 0 {name=p3 lab=ibias_vga}
C {opin.sym} -600 60 0 0 {name=p4 lab=ibias_flat1}
C {opin.sym} -600 80 0 0 {name=p5 lab=ibias_flat2}
C {opin.sym} -600 100 0 0 {name=p6 lab=ibias_boost1}
C {opin.sym} -600 120 0 0 {name=p7 lab=ibias_boost2}
C {opin.sym} -600 140 0 0 {name=p8 lab=ibias_mix}
C {opin.sym} -600 160 0 0 {name=p12 lab=ibias_slope}
C {opin.sym} -600 180 0 0 {name=p13 lab=ibias_ladder}
C {ipin.sym} -600 200 0 0 {name=p9 lab=en}
C {iopin.sym} -600 220 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p11 lab=vss}
T {reference and its copies} -20 -130 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {reference diode, same fins as every client diode} 40 -70 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=sinka}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {copy of iref for the PMOS mirror} 440 -70 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=sinka}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {enable, its drop brings M2 near the diode's drain voltage} 840 -70 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=sinkb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {copy of iref for the cascode bias} 1240 -70 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=N5 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=pcas}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=sinkb}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {enable} 1640 -70 0 0 0.2 0.2 {}
T {low-voltage cascode PMOS mirror} -20 270 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=N6 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=refmid}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=vdd}
T {mirror in moderate inversion, about 0.1 V across it} 40 330 0 0 0.2 0.2 {}
C {pfet.sym} 400 400 0 0 {name=N7 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=refmid}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=pcas}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=pgate}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vdd}
T {cascode, its drain sets the mirror gate} 440 330 0 0 0.2 0.2 {}
C {pfet.sym} 800 400 0 0 {name=N8 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 820 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l30 lab=pcas}
C {lab_pin.sym} 820 430 0 0 {name=l31 lab=pcas}
C {lab_pin.sym} 820 400 0 0 {name=l32 lab=vdd}
T {small diode, puts the cascode gate one overdrive lower} 840 330 0 0 0.2 0.2 {}
C {pfet.sym} 1200 400 0 0 {name=N9 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1220 430 0 0 {name=l35 lab=pgate}
C {lab_pin.sym} 1220 400 0 0 {name=l36 lab=vdd}
T {idle pull-up, every output off} 1240 330 0 0 0.2 0.2 {}
C {pfet.sym} 1600 400 0 0 {name=N10 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1620 430 0 0 {name=l39 lab=pcas}
C {lab_pin.sym} 1620 400 0 0 {name=l40 lab=vdd}
T {idle pull-up of the cascode gate} 1640 330 0 0 0.2 0.2 {}
T {outputs} -20 670 0 0 0.3 0.3 {}
C {pfet.sym} 0 800 0 0 {name=N11 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 770 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} 20 830 0 0 {name=l43 lab=mid_s2d}
C {lab_pin.sym} 20 800 0 0 {name=l44 lab=vdd}
T {matches M6} 40 730 0 0 0.2 0.2 {}
C {pfet.sym} 400 800 0 0 {name=N12 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 420 770 0 0 {name=l45 lab=mid_s2d}
C {lab_pin.sym} 380 800 0 0 {name=l46 lab=pcas}
C {lab_pin.sym} 420 830 0 0 {name=l47 lab=ibias_s2d}
C {lab_pin.sym} 420 800 0 0 {name=l48 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 440 730 0 0 0.2 0.2 {}
C {pfet.sym} 800 800 0 0 {name=N13 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 820 770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l50 lab=pgate}
C {lab_pin.sym} 820 830 0 0 {name=l51 lab=mid_vga}
C {lab_pin.sym} 820 800 0 0 {name=l52 lab=vdd}
T {matches M6} 840 730 0 0 0.2 0.2 {}
C {pfet.sym} 1200 800 0 0 {name=N14 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1220 770 0 0 {name=l53 lab=mid_vga}
C {lab_pin.sym} 1180 800 0 0 {name=l54 lab=pcas}
C {lab_pin.sym} 1220 830 0 0 {name=l55 lab=ibias_vga}
C {lab_pin.sym} 1220 800 0 0 {name=l56 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 1240 730 0 0 0.2 0.2 {}
C {pfet.sym} 1600 800 0 0 {name=N15 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1620 770 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 1620 830 0 0 {name=l59 lab=mid_flat1}
C {lab_pin.sym} 1620 800 0 0 {name=l60 lab=vdd}
T {matches M6} 1640 730 0 0 0.2 0.2 {}
C {pfet.sym} 2000 800 0 0 {name=N16 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2020 770 0 0 {name=l61 lab=mid_flat1}
C {lab_pin.sym} 1980 800 0 0 {name=l62 lab=pcas}
C {lab_pin.sym} 2020 830 0 0 {name=l63 lab=ibias_flat1}
C {lab_pin.sym} 2020 800 0 0 {name=l64 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 2040 730 0 0 0.2 0.2 {}
C {pfet.sym} 0 1100 0 0 {name=N17 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 1070 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l66 lab=pgate}
C {lab_pin.sym} 20 1130 0 0 {name=l67 lab=mid_flat2}
C {lab_pin.sym} 20 1100 0 0 {name=l68 lab=vdd}
T {matches M6} 40 1030 0 0 0.2 0.2 {}
C {pfet.sym} 400 1100 0 0 {name=N18 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 420 1070 0 0 {name=l69 lab=mid_flat2}
C {lab_pin.sym} 380 1100 0 0 {name=l70 lab=pcas}
C {lab_pin.sym} 420 1130 0 0 {name=l71 lab=ibias_flat2}
C {lab_pin.sym} 420 1100 0 0 {name=l72 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 440 1030 0 0 0.2 0.2 {}
C {pfet.sym} 800 1100 0 0 {name=N19 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 820 1070 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 780 1100 0 0 {name=l74 lab=pgate}
C {lab_pin.sym} 820 1130 0 0 {name=l75 lab=mid_boost1}
C {lab_pin.sym} 820 1100 0 0 {name=l76 lab=vdd}
T {matches M6} 840 1030 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1100 0 0 {name=N20 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1220 1070 0 0 {name=l77 lab=mid_boost1}
C {lab_pin.sym} 1180 1100 0 0 {name=l78 lab=pcas}
C {lab_pin.sym} 1220 1130 0 0 {name=l79 lab=ibias_boost1}
C {lab_pin.sym} 1220 1100 0 0 {name=l80 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 1240 1030 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1100 0 0 {name=N21 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1620 1070 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 1100 0 0 {name=l82 lab=pgate}
C {lab_pin.sym} 1620 1130 0 0 {name=l83 lab=mid_boost2}
C {lab_pin.sym} 1620 1100 0 0 {name=l84 lab=vdd}
T {matches M6} 1640 1030 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1100 0 0 {name=N22 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2020 1070 0 0 {name=l85 lab=mid_boost2}
C {lab_pin.sym} 1980 1100 0 0 {name=l86 lab=pcas}
C {lab_pin.sym} 2020 1130 0 0 {name=l87 lab=ibias_boost2}
C {lab_pin.sym} 2020 1100 0 0 {name=l88 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 2040 1030 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=N23 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 1370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l90 lab=pgate}
C {lab_pin.sym} 20 1430 0 0 {name=l91 lab=mid_mix}
C {lab_pin.sym} 20 1400 0 0 {name=l92 lab=vdd}
T {matches M6} 40 1330 0 0 0.2 0.2 {}
C {pfet.sym} 400 1400 0 0 {name=N24 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 420 1370 0 0 {name=l93 lab=mid_mix}
C {lab_pin.sym} 380 1400 0 0 {name=l94 lab=pcas}
C {lab_pin.sym} 420 1430 0 0 {name=l95 lab=ibias_mix}
C {lab_pin.sym} 420 1400 0 0 {name=l96 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 440 1330 0 0 0.2 0.2 {}
C {pfet.sym} 800 1400 0 0 {name=N25 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 820 1370 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l136 lab=pgate}
C {lab_pin.sym} 820 1430 0 0 {name=l137 lab=mid_slope}
C {lab_pin.sym} 820 1400 0 0 {name=l138 lab=vdd}
T {matches M6} 840 1330 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1400 0 0 {name=N26 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1220 1370 0 0 {name=l139 lab=mid_slope}
C {lab_pin.sym} 1180 1400 0 0 {name=l140 lab=pcas}
C {lab_pin.sym} 1220 1430 0 0 {name=l141 lab=ibias_slope}
C {lab_pin.sym} 1220 1400 0 0 {name=l142 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 1240 1330 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1400 0 0 {name=N27 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1620 1370 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l144 lab=pgate}
C {lab_pin.sym} 1620 1430 0 0 {name=l145 lab=mid_ladder}
C {lab_pin.sym} 1620 1400 0 0 {name=l146 lab=vdd}
T {matches M6} 1640 1330 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1400 0 0 {name=N28 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2020 1370 0 0 {name=l147 lab=mid_ladder}
C {lab_pin.sym} 1980 1400 0 0 {name=l148 lab=pcas}
C {lab_pin.sym} 2020 1430 0 0 {name=l149 lab=ibias_ladder}
C {lab_pin.sym} 2020 1400 0 0 {name=l150 lab=vdd}
T {matches M7; the ladder's stacked diode holds this pin near 0.48 V} 2040 1330 0 0 0.2 0.2 {}
T {wire loads} -20 1670 0 0 0.3 0.3 {}
C {capa.sym} 0 1800 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1770 0 0 {name=l97 lab=sinka}
C {lab_pin.sym} 0 1830 0 0 {name=l98 lab=vss}
C {capa.sym} 160 1800 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 1770 0 0 {name=l99 lab=sinkb}
C {lab_pin.sym} 160 1830 0 0 {name=l100 lab=vss}
C {capa.sym} 320 1800 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 1770 0 0 {name=l101 lab=pgate}
C {lab_pin.sym} 320 1830 0 0 {name=l102 lab=vss}
C {capa.sym} 480 1800 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 1770 0 0 {name=l103 lab=pcas}
C {lab_pin.sym} 480 1830 0 0 {name=l104 lab=vss}
C {capa.sym} 640 1800 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 1770 0 0 {name=l105 lab=refmid}
C {lab_pin.sym} 640 1830 0 0 {name=l106 lab=vss}
C {capa.sym} 800 1800 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 1770 0 0 {name=l107 lab=mid_s2d}
C {lab_pin.sym} 800 1830 0 0 {name=l108 lab=vss}
C {capa.sym} 960 1800 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 1770 0 0 {name=l109 lab=mid_vga}
C {lab_pin.sym} 960 1830 0 0 {name=l110 lab=vss}
C {capa.sym} 1120 1800 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 1770 0 0 {name=l111 lab=mid_flat1}
C {lab_pin.sym} 1120 1830 0 0 {name=l112 lab=vss}
C {capa.sym} 1280 1800 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 1770 0 0 {name=l113 lab=mid_flat2}
C {lab_pin.sym} 1280 1830 0 0 {name=l114 lab=vss}
C {capa.sym} 1440 1800 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 1770 0 0 {name=l115 lab=mid_boost1}
C {lab_pin.sym} 1440 1830 0 0 {name=l116 lab=vss}
C {capa.sym} 0 1960 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1930 0 0 {name=l117 lab=mid_boost2}
C {lab_pin.sym} 0 1990 0 0 {name=l118 lab=vss}
C {capa.sym} 160 1960 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 1930 0 0 {name=l119 lab=mid_mix}
C {lab_pin.sym} 160 1990 0 0 {name=l120 lab=vss}
C {capa.sym} 320 1960 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 1930 0 0 {name=l121 lab=ibias_s2d}
C {lab_pin.sym} 320 1990 0 0 {name=l122 lab=vss}
C {capa.sym} 480 1960 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 1930 0 0 {name=l123 lab=ibias_vga}
C {lab_pin.sym} 480 1990 0 0 {name=l124 lab=vss}
C {capa.sym} 640 1960 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 1930 0 0 {name=l125 lab=ibias_flat1}
C {lab_pin.sym} 640 1990 0 0 {name=l126 lab=vss}
C {capa.sym} 800 1960 0 0 {name=CW16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 1930 0 0 {name=l127 lab=ibias_flat2}
C {lab_pin.sym} 800 1990 0 0 {name=l128 lab=vss}
C {capa.sym} 960 1960 0 0 {name=CW17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 1930 0 0 {name=l129 lab=ibias_boost1}
C {lab_pin.sym} 960 1990 0 0 {name=l130 lab=vss}
C {capa.sym} 1120 1960 0 0 {name=CW18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 1930 0 0 {name=l131 lab=ibias_boost2}
C {lab_pin.sym} 1120 1990 0 0 {name=l132 lab=vss}
C {capa.sym} 1280 1960 0 0 {name=CW19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 1930 0 0 {name=l133 lab=ibias_mix}
C {lab_pin.sym} 1280 1990 0 0 {name=l134 lab=vss}
C {capa.sym} 1440 1960 0 0 {name=CW20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 1930 0 0 {name=l151 lab=mid_slope}
C {lab_pin.sym} 1440 1990 0 0 {name=l152 lab=vss}
C {capa.sym} 0 2120 0 0 {name=CW21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2090 0 0 {name=l153 lab=mid_ladder}
C {lab_pin.sym} 0 2150 0 0 {name=l154 lab=vss}
C {capa.sym} 160 2120 0 0 {name=CW22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 2090 0 0 {name=l155 lab=ibias_slope}
C {lab_pin.sym} 160 2150 0 0 {name=l156 lab=vss}
C {capa.sym} 320 2120 0 0 {name=CW23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 2090 0 0 {name=l157 lab=ibias_ladder}
C {lab_pin.sym} 320 2150 0 0 {name=l158 lab=vss}
