v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_mix} -600 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=fp}
C {ipin.sym} -600 20 0 0 {name=p2 lab=fn}
C {ipin.sym} -600 40 0 0 {name=p3 lab=bp}
C {ipin.sym} -600 60 0 0 {name=p4 lab=bn}
C {opin.sym} -600 80 0 0 {name=p5 lab=outp}
C {opin.sym} -600 100 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 120 0 0 {name=p7 lab=weight5}
C {ipin.sym} -600 140 0 0 {name=p8 lab=weight4}
C {ipin.sym} -600 160 0 0 {name=p9 lab=weight3}
C {ipin.sym} -600 180 0 0 {name=p10 lab=weight2}
C {ipin.sym} -600 200 0 0 {name=p11 lab=weight1}
C {ipin.sym} -600 220 0 0 {name=p12 lab=weight0}
C {ipin.sym} -600 240 0 0 {name=p13 lab=en}
C {ipin.sym} -600 260 0 0 {name=p14 lab=ibias}
C {iopin.sym} -600 280 0 0 {name=p15 lab=vdd}
C {iopin.sym} -600 300 0 0 {name=p16 lab=vss}
T {bias and enable} -20 -130 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=5}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 uA at 4 uA a fin, the tail density} 40 -70 0 0 0.2 0.2 {}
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
T {bleed and load} -20 270 0 0 0.3 0.3 {}
C {nfet.sym} 0 400 0 0 {name=N6 model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=bias}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=vss}
T {40 uA into the bleed mirror} 40 330 0 0 0.2 0.2 {}
C {pfet.sym} 400 400 0 0 {name=N7 model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vdd}
T {4 uA a fin like the nmos mirrors} 440 330 0 0 0.2 0.2 {}
C {pfet.sym} 800 400 0 0 {name=N8 model=pmos_lvt l=21n nfin=178}
C {lab_pin.sym} 820 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 820 430 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 820 400 0 0 {name=l32 lab=vdd}
T {bleed supplies about 70 % of the tail current, so the load resistor and the gain are about 3x larger at the same 160 mV drop} 840 330 0 0 0.2 0.2 {}
C {pfet.sym} 1200 400 0 0 {name=N9 model=pmos_lvt l=21n nfin=178}
C {lab_pin.sym} 1220 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1220 430 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 1220 400 0 0 {name=l36 lab=vdd}
C {res.sym} 1600 400 0 0 {name=R1 value="\{420*rscale\}"}
C {lab_pin.sym} 1600 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1600 430 0 0 {name=l38 lab=outp}
T {load for 160 mV drop with the bleed} 1620 330 0 0 0.2 0.2 {}
C {res.sym} 2000 400 0 0 {name=R2 value="\{420*rscale\}"}
C {lab_pin.sym} 2000 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2000 430 0 0 {name=l40 lab=outn}
T {segment 0} -20 670 0 0 0.3 0.3 {}
C {pfet.sym} 0 800 0 0 {name=N10 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l41 lab=weightb0}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=weight0}
C {lab_pin.sym} 20 830 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l44 lab=vdd}
T {local inverter for the weight bit} 40 730 0 0 0.2 0.2 {}
C {nfet.sym} 400 800 0 0 {name=N11 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 770 0 0 {name=l45 lab=weightb0}
C {lab_pin.sym} 380 800 0 0 {name=l46 lab=weight0}
C {lab_pin.sym} 420 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l48 lab=vss}
C {pfet.sym} 800 800 0 0 {name=N12 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 770 0 0 {name=l49 lab=gate_flat0}
C {lab_pin.sym} 780 800 0 0 {name=l50 lab=weight0}
C {lab_pin.sym} 820 830 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l52 lab=vdd}
T {rvt, one fin up against three in series down: a switch turns on slowly and off slower still, so the tail never loses its path} 840 730 0 0 0.2 0.2 {}
C {nfet.sym} 1200 800 0 0 {name=N13 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 770 0 0 {name=l53 lab=gate_flat0}
C {lab_pin.sym} 1180 800 0 0 {name=l54 lab=weight0}
C {lab_pin.sym} 1220 830 0 0 {name=l55 lab=flat_upper0}
C {lab_pin.sym} 1220 800 0 0 {name=l56 lab=vss}
C {nfet.sym} 1600 800 0 0 {name=N14 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1620 770 0 0 {name=l57 lab=flat_upper0}
C {lab_pin.sym} 1580 800 0 0 {name=l58 lab=weight0}
C {lab_pin.sym} 1620 830 0 0 {name=l59 lab=flat_lower0}
C {lab_pin.sym} 1620 800 0 0 {name=l60 lab=vss}
C {nfet.sym} 2000 800 0 0 {name=N15 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2020 770 0 0 {name=l61 lab=flat_lower0}
C {lab_pin.sym} 1980 800 0 0 {name=l62 lab=weight0}
C {lab_pin.sym} 2020 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l64 lab=vss}
C {pfet.sym} 0 1100 0 0 {name=N16 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1070 0 0 {name=l65 lab=gate_boost0}
C {lab_pin.sym} -20 1100 0 0 {name=l66 lab=weightb0}
C {lab_pin.sym} 20 1130 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l68 lab=vdd}
C {nfet.sym} 400 1100 0 0 {name=N17 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 1070 0 0 {name=l69 lab=gate_boost0}
C {lab_pin.sym} 380 1100 0 0 {name=l70 lab=weightb0}
C {lab_pin.sym} 420 1130 0 0 {name=l71 lab=boost_upper0}
C {lab_pin.sym} 420 1100 0 0 {name=l72 lab=vss}
C {nfet.sym} 800 1100 0 0 {name=N18 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 1070 0 0 {name=l73 lab=boost_upper0}
C {lab_pin.sym} 780 1100 0 0 {name=l74 lab=weightb0}
C {lab_pin.sym} 820 1130 0 0 {name=l75 lab=boost_lower0}
C {lab_pin.sym} 820 1100 0 0 {name=l76 lab=vss}
C {nfet.sym} 1200 1100 0 0 {name=N19 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 1070 0 0 {name=l77 lab=boost_lower0}
C {lab_pin.sym} 1180 1100 0 0 {name=l78 lab=weightb0}
C {lab_pin.sym} 1220 1130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 1100 0 0 {name=l80 lab=vss}
C {nfet.sym} 1600 1100 0 0 {name=N20 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1620 1070 0 0 {name=l81 lab=tail0}
C {lab_pin.sym} 1580 1100 0 0 {name=l82 lab=bias}
C {lab_pin.sym} 1620 1130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=l84 lab=vss}
T {tail always biased, 8 fins and 32 uA a unit} 1640 1030 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=N21 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 20 1370 0 0 {name=l85 lab=flat_source0}
C {lab_pin.sym} -20 1400 0 0 {name=l86 lab=gate_flat0}
C {lab_pin.sym} 20 1430 0 0 {name=l87 lab=tail0}
C {lab_pin.sym} 20 1400 0 0 {name=l88 lab=vss}
T {steers the tail to the flat pair on a 0} 40 1330 0 0 0.2 0.2 {}
C {nfet.sym} 400 1400 0 0 {name=N22 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 420 1370 0 0 {name=l89 lab=boost_source0}
C {lab_pin.sym} 380 1400 0 0 {name=l90 lab=gate_boost0}
C {lab_pin.sym} 420 1430 0 0 {name=l91 lab=tail0}
C {lab_pin.sym} 420 1400 0 0 {name=l92 lab=vss}
T {and to the boost pair on a 1, slvt so the tail stays saturated while both conduct} 440 1330 0 0 0.2 0.2 {}
C {nfet.sym} 800 1400 0 0 {name=N23 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 820 1370 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 780 1400 0 0 {name=l94 lab=fp}
C {lab_pin.sym} 820 1430 0 0 {name=l95 lab=flat_source0}
C {lab_pin.sym} 820 1400 0 0 {name=l96 lab=vss}
T {flat pair, same size as the boost pair} 840 1330 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1400 0 0 {name=N24 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 1220 1370 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 1180 1400 0 0 {name=l98 lab=fn}
C {lab_pin.sym} 1220 1430 0 0 {name=l99 lab=flat_source0}
C {lab_pin.sym} 1220 1400 0 0 {name=l100 lab=vss}
C {nfet.sym} 1600 1400 0 0 {name=N25 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 1620 1370 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 1580 1400 0 0 {name=l102 lab=bp}
C {lab_pin.sym} 1620 1430 0 0 {name=l103 lab=boost_source0}
C {lab_pin.sym} 1620 1400 0 0 {name=l104 lab=vss}
T {boost pair} 1640 1330 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1400 0 0 {name=N26 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 2020 1370 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 1980 1400 0 0 {name=l106 lab=bn}
C {lab_pin.sym} 2020 1430 0 0 {name=l107 lab=boost_source0}
C {lab_pin.sym} 2020 1400 0 0 {name=l108 lab=vss}
T {segment 1} -20 1670 0 0 0.3 0.3 {}
C {pfet.sym} 0 1800 0 0 {name=N27 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l109 lab=weightb1}
C {lab_pin.sym} -20 1800 0 0 {name=l110 lab=weight1}
C {lab_pin.sym} 20 1830 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l112 lab=vdd}
C {nfet.sym} 400 1800 0 0 {name=N28 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 1770 0 0 {name=l113 lab=weightb1}
C {lab_pin.sym} 380 1800 0 0 {name=l114 lab=weight1}
C {lab_pin.sym} 420 1830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l116 lab=vss}
C {pfet.sym} 800 1800 0 0 {name=N29 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 1770 0 0 {name=l117 lab=gate_flat1}
C {lab_pin.sym} 780 1800 0 0 {name=l118 lab=weight1}
C {lab_pin.sym} 820 1830 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 820 1800 0 0 {name=l120 lab=vdd}
C {nfet.sym} 1200 1800 0 0 {name=N30 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 1770 0 0 {name=l121 lab=gate_flat1}
C {lab_pin.sym} 1180 1800 0 0 {name=l122 lab=weight1}
C {lab_pin.sym} 1220 1830 0 0 {name=l123 lab=flat_upper1}
C {lab_pin.sym} 1220 1800 0 0 {name=l124 lab=vss}
C {nfet.sym} 1600 1800 0 0 {name=N31 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1620 1770 0 0 {name=l125 lab=flat_upper1}
C {lab_pin.sym} 1580 1800 0 0 {name=l126 lab=weight1}
C {lab_pin.sym} 1620 1830 0 0 {name=l127 lab=flat_lower1}
C {lab_pin.sym} 1620 1800 0 0 {name=l128 lab=vss}
C {nfet.sym} 2000 1800 0 0 {name=N32 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2020 1770 0 0 {name=l129 lab=flat_lower1}
C {lab_pin.sym} 1980 1800 0 0 {name=l130 lab=weight1}
C {lab_pin.sym} 2020 1830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l132 lab=vss}
C {pfet.sym} 0 2100 0 0 {name=N33 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 2070 0 0 {name=l133 lab=gate_boost1}
C {lab_pin.sym} -20 2100 0 0 {name=l134 lab=weightb1}
C {lab_pin.sym} 20 2130 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l136 lab=vdd}
C {nfet.sym} 400 2100 0 0 {name=N34 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 2070 0 0 {name=l137 lab=gate_boost1}
C {lab_pin.sym} 380 2100 0 0 {name=l138 lab=weightb1}
C {lab_pin.sym} 420 2130 0 0 {name=l139 lab=boost_upper1}
C {lab_pin.sym} 420 2100 0 0 {name=l140 lab=vss}
C {nfet.sym} 800 2100 0 0 {name=N35 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 2070 0 0 {name=l141 lab=boost_upper1}
C {lab_pin.sym} 780 2100 0 0 {name=l142 lab=weightb1}
C {lab_pin.sym} 820 2130 0 0 {name=l143 lab=boost_lower1}
C {lab_pin.sym} 820 2100 0 0 {name=l144 lab=vss}
C {nfet.sym} 1200 2100 0 0 {name=N36 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 2070 0 0 {name=l145 lab=boost_lower1}
C {lab_pin.sym} 1180 2100 0 0 {name=l146 lab=weightb1}
C {lab_pin.sym} 1220 2130 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l148 lab=vss}
C {nfet.sym} 1600 2100 0 0 {name=N37 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1620 2070 0 0 {name=l149 lab=tail1}
C {lab_pin.sym} 1580 2100 0 0 {name=l150 lab=bias}
C {lab_pin.sym} 1620 2130 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1620 2100 0 0 {name=l152 lab=vss}
T {2 unit tail} 1640 2030 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=N38 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 20 2370 0 0 {name=l153 lab=flat_source1}
C {lab_pin.sym} -20 2400 0 0 {name=l154 lab=gate_flat1}
C {lab_pin.sym} 20 2430 0 0 {name=l155 lab=tail1}
C {lab_pin.sym} 20 2400 0 0 {name=l156 lab=vss}
C {nfet.sym} 400 2400 0 0 {name=N39 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 420 2370 0 0 {name=l157 lab=boost_source1}
C {lab_pin.sym} 380 2400 0 0 {name=l158 lab=gate_boost1}
C {lab_pin.sym} 420 2430 0 0 {name=l159 lab=tail1}
C {lab_pin.sym} 420 2400 0 0 {name=l160 lab=vss}
C {nfet.sym} 800 2400 0 0 {name=N40 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 820 2370 0 0 {name=l161 lab=outn}
C {lab_pin.sym} 780 2400 0 0 {name=l162 lab=fp}
C {lab_pin.sym} 820 2430 0 0 {name=l163 lab=flat_source1}
C {lab_pin.sym} 820 2400 0 0 {name=l164 lab=vss}
C {nfet.sym} 1200 2400 0 0 {name=N41 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 1220 2370 0 0 {name=l165 lab=outp}
C {lab_pin.sym} 1180 2400 0 0 {name=l166 lab=fn}
C {lab_pin.sym} 1220 2430 0 0 {name=l167 lab=flat_source1}
C {lab_pin.sym} 1220 2400 0 0 {name=l168 lab=vss}
C {nfet.sym} 1600 2400 0 0 {name=N42 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 1620 2370 0 0 {name=l169 lab=outn}
C {lab_pin.sym} 1580 2400 0 0 {name=l170 lab=bp}
C {lab_pin.sym} 1620 2430 0 0 {name=l171 lab=boost_source1}
C {lab_pin.sym} 1620 2400 0 0 {name=l172 lab=vss}
C {nfet.sym} 2000 2400 0 0 {name=N43 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 2020 2370 0 0 {name=l173 lab=outp}
C {lab_pin.sym} 1980 2400 0 0 {name=l174 lab=bn}
C {lab_pin.sym} 2020 2430 0 0 {name=l175 lab=boost_source1}
C {lab_pin.sym} 2020 2400 0 0 {name=l176 lab=vss}
T {segment 2} -20 2670 0 0 0.3 0.3 {}
C {pfet.sym} 0 2800 0 0 {name=N44 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2770 0 0 {name=l177 lab=weightb2}
C {lab_pin.sym} -20 2800 0 0 {name=l178 lab=weight2}
C {lab_pin.sym} 20 2830 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 20 2800 0 0 {name=l180 lab=vdd}
C {nfet.sym} 400 2800 0 0 {name=N45 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 2770 0 0 {name=l181 lab=weightb2}
C {lab_pin.sym} 380 2800 0 0 {name=l182 lab=weight2}
C {lab_pin.sym} 420 2830 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 420 2800 0 0 {name=l184 lab=vss}
C {pfet.sym} 800 2800 0 0 {name=N46 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 2770 0 0 {name=l185 lab=gate_flat2}
C {lab_pin.sym} 780 2800 0 0 {name=l186 lab=weight2}
C {lab_pin.sym} 820 2830 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 820 2800 0 0 {name=l188 lab=vdd}
C {nfet.sym} 1200 2800 0 0 {name=N47 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 2770 0 0 {name=l189 lab=gate_flat2}
C {lab_pin.sym} 1180 2800 0 0 {name=l190 lab=weight2}
C {lab_pin.sym} 1220 2830 0 0 {name=l191 lab=flat_upper2}
C {lab_pin.sym} 1220 2800 0 0 {name=l192 lab=vss}
C {nfet.sym} 1600 2800 0 0 {name=N48 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1620 2770 0 0 {name=l193 lab=flat_upper2}
C {lab_pin.sym} 1580 2800 0 0 {name=l194 lab=weight2}
C {lab_pin.sym} 1620 2830 0 0 {name=l195 lab=flat_lower2}
C {lab_pin.sym} 1620 2800 0 0 {name=l196 lab=vss}
C {nfet.sym} 2000 2800 0 0 {name=N49 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2020 2770 0 0 {name=l197 lab=flat_lower2}
C {lab_pin.sym} 1980 2800 0 0 {name=l198 lab=weight2}
C {lab_pin.sym} 2020 2830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 2020 2800 0 0 {name=l200 lab=vss}
C {pfet.sym} 0 3100 0 0 {name=N50 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 3070 0 0 {name=l201 lab=gate_boost2}
C {lab_pin.sym} -20 3100 0 0 {name=l202 lab=weightb2}
C {lab_pin.sym} 20 3130 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 20 3100 0 0 {name=l204 lab=vdd}
C {nfet.sym} 400 3100 0 0 {name=N51 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 3070 0 0 {name=l205 lab=gate_boost2}
C {lab_pin.sym} 380 3100 0 0 {name=l206 lab=weightb2}
C {lab_pin.sym} 420 3130 0 0 {name=l207 lab=boost_upper2}
C {lab_pin.sym} 420 3100 0 0 {name=l208 lab=vss}
C {nfet.sym} 800 3100 0 0 {name=N52 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 3070 0 0 {name=l209 lab=boost_upper2}
C {lab_pin.sym} 780 3100 0 0 {name=l210 lab=weightb2}
C {lab_pin.sym} 820 3130 0 0 {name=l211 lab=boost_lower2}
C {lab_pin.sym} 820 3100 0 0 {name=l212 lab=vss}
C {nfet.sym} 1200 3100 0 0 {name=N53 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 3070 0 0 {name=l213 lab=boost_lower2}
C {lab_pin.sym} 1180 3100 0 0 {name=l214 lab=weightb2}
C {lab_pin.sym} 1220 3130 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1220 3100 0 0 {name=l216 lab=vss}
C {nfet.sym} 1600 3100 0 0 {name=N54 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1620 3070 0 0 {name=l217 lab=tail2}
C {lab_pin.sym} 1580 3100 0 0 {name=l218 lab=bias}
C {lab_pin.sym} 1620 3130 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1620 3100 0 0 {name=l220 lab=vss}
T {4 unit tail} 1640 3030 0 0 0.2 0.2 {}
C {nfet.sym} 0 3400 0 0 {name=N55 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 20 3370 0 0 {name=l221 lab=flat_source2}
C {lab_pin.sym} -20 3400 0 0 {name=l222 lab=gate_flat2}
C {lab_pin.sym} 20 3430 0 0 {name=l223 lab=tail2}
C {lab_pin.sym} 20 3400 0 0 {name=l224 lab=vss}
C {nfet.sym} 400 3400 0 0 {name=N56 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 420 3370 0 0 {name=l225 lab=boost_source2}
C {lab_pin.sym} 380 3400 0 0 {name=l226 lab=gate_boost2}
C {lab_pin.sym} 420 3430 0 0 {name=l227 lab=tail2}
C {lab_pin.sym} 420 3400 0 0 {name=l228 lab=vss}
C {nfet.sym} 800 3400 0 0 {name=N57 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 820 3370 0 0 {name=l229 lab=outn}
C {lab_pin.sym} 780 3400 0 0 {name=l230 lab=fp}
C {lab_pin.sym} 820 3430 0 0 {name=l231 lab=flat_source2}
C {lab_pin.sym} 820 3400 0 0 {name=l232 lab=vss}
C {nfet.sym} 1200 3400 0 0 {name=N58 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1220 3370 0 0 {name=l233 lab=outp}
C {lab_pin.sym} 1180 3400 0 0 {name=l234 lab=fn}
C {lab_pin.sym} 1220 3430 0 0 {name=l235 lab=flat_source2}
C {lab_pin.sym} 1220 3400 0 0 {name=l236 lab=vss}
C {nfet.sym} 1600 3400 0 0 {name=N59 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1620 3370 0 0 {name=l237 lab=outn}
C {lab_pin.sym} 1580 3400 0 0 {name=l238 lab=bp}
C {lab_pin.sym} 1620 3430 0 0 {name=l239 lab=boost_source2}
C {lab_pin.sym} 1620 3400 0 0 {name=l240 lab=vss}
C {nfet.sym} 2000 3400 0 0 {name=N60 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 2020 3370 0 0 {name=l241 lab=outp}
C {lab_pin.sym} 1980 3400 0 0 {name=l242 lab=bn}
C {lab_pin.sym} 2020 3430 0 0 {name=l243 lab=boost_source2}
C {lab_pin.sym} 2020 3400 0 0 {name=l244 lab=vss}
T {segment 3} -20 3670 0 0 0.3 0.3 {}
C {pfet.sym} 0 3800 0 0 {name=N61 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 3770 0 0 {name=l245 lab=weightb3}
C {lab_pin.sym} -20 3800 0 0 {name=l246 lab=weight3}
C {lab_pin.sym} 20 3830 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 20 3800 0 0 {name=l248 lab=vdd}
C {nfet.sym} 400 3800 0 0 {name=N62 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 3770 0 0 {name=l249 lab=weightb3}
C {lab_pin.sym} 380 3800 0 0 {name=l250 lab=weight3}
C {lab_pin.sym} 420 3830 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 420 3800 0 0 {name=l252 lab=vss}
C {pfet.sym} 800 3800 0 0 {name=N63 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 3770 0 0 {name=l253 lab=gate_flat3}
C {lab_pin.sym} 780 3800 0 0 {name=l254 lab=weight3}
C {lab_pin.sym} 820 3830 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 820 3800 0 0 {name=l256 lab=vdd}
C {nfet.sym} 1200 3800 0 0 {name=N64 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 3770 0 0 {name=l257 lab=gate_flat3}
C {lab_pin.sym} 1180 3800 0 0 {name=l258 lab=weight3}
C {lab_pin.sym} 1220 3830 0 0 {name=l259 lab=flat_upper3}
C {lab_pin.sym} 1220 3800 0 0 {name=l260 lab=vss}
C {nfet.sym} 1600 3800 0 0 {name=N65 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1620 3770 0 0 {name=l261 lab=flat_upper3}
C {lab_pin.sym} 1580 3800 0 0 {name=l262 lab=weight3}
C {lab_pin.sym} 1620 3830 0 0 {name=l263 lab=flat_lower3}
C {lab_pin.sym} 1620 3800 0 0 {name=l264 lab=vss}
C {nfet.sym} 2000 3800 0 0 {name=N66 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2020 3770 0 0 {name=l265 lab=flat_lower3}
C {lab_pin.sym} 1980 3800 0 0 {name=l266 lab=weight3}
C {lab_pin.sym} 2020 3830 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 2020 3800 0 0 {name=l268 lab=vss}
C {pfet.sym} 0 4100 0 0 {name=N67 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 4070 0 0 {name=l269 lab=gate_boost3}
C {lab_pin.sym} -20 4100 0 0 {name=l270 lab=weightb3}
C {lab_pin.sym} 20 4130 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 20 4100 0 0 {name=l272 lab=vdd}
C {nfet.sym} 400 4100 0 0 {name=N68 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 4070 0 0 {name=l273 lab=gate_boost3}
C {lab_pin.sym} 380 4100 0 0 {name=l274 lab=weightb3}
C {lab_pin.sym} 420 4130 0 0 {name=l275 lab=boost_upper3}
C {lab_pin.sym} 420 4100 0 0 {name=l276 lab=vss}
C {nfet.sym} 800 4100 0 0 {name=N69 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 4070 0 0 {name=l277 lab=boost_upper3}
C {lab_pin.sym} 780 4100 0 0 {name=l278 lab=weightb3}
C {lab_pin.sym} 820 4130 0 0 {name=l279 lab=boost_lower3}
C {lab_pin.sym} 820 4100 0 0 {name=l280 lab=vss}
C {nfet.sym} 1200 4100 0 0 {name=N70 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 4070 0 0 {name=l281 lab=boost_lower3}
C {lab_pin.sym} 1180 4100 0 0 {name=l282 lab=weightb3}
C {lab_pin.sym} 1220 4130 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1220 4100 0 0 {name=l284 lab=vss}
C {nfet.sym} 1600 4100 0 0 {name=N71 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 1620 4070 0 0 {name=l285 lab=tail3}
C {lab_pin.sym} 1580 4100 0 0 {name=l286 lab=bias}
C {lab_pin.sym} 1620 4130 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1620 4100 0 0 {name=l288 lab=vss}
T {8 unit tail} 1640 4030 0 0 0.2 0.2 {}
C {nfet.sym} 0 4400 0 0 {name=N72 model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 20 4370 0 0 {name=l289 lab=flat_source3}
C {lab_pin.sym} -20 4400 0 0 {name=l290 lab=gate_flat3}
C {lab_pin.sym} 20 4430 0 0 {name=l291 lab=tail3}
C {lab_pin.sym} 20 4400 0 0 {name=l292 lab=vss}
C {nfet.sym} 400 4400 0 0 {name=N73 model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 420 4370 0 0 {name=l293 lab=boost_source3}
C {lab_pin.sym} 380 4400 0 0 {name=l294 lab=gate_boost3}
C {lab_pin.sym} 420 4430 0 0 {name=l295 lab=tail3}
C {lab_pin.sym} 420 4400 0 0 {name=l296 lab=vss}
C {nfet.sym} 800 4400 0 0 {name=N74 model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 820 4370 0 0 {name=l297 lab=outn}
C {lab_pin.sym} 780 4400 0 0 {name=l298 lab=fp}
C {lab_pin.sym} 820 4430 0 0 {name=l299 lab=flat_source3}
C {lab_pin.sym} 820 4400 0 0 {name=l300 lab=vss}
C {nfet.sym} 1200 4400 0 0 {name=N75 model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 1220 4370 0 0 {name=l301 lab=outp}
C {lab_pin.sym} 1180 4400 0 0 {name=l302 lab=fn}
C {lab_pin.sym} 1220 4430 0 0 {name=l303 lab=flat_source3}
C {lab_pin.sym} 1220 4400 0 0 {name=l304 lab=vss}
C {nfet.sym} 1600 4400 0 0 {name=N76 model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 1620 4370 0 0 {name=l305 lab=outn}
C {lab_pin.sym} 1580 4400 0 0 {name=l306 lab=bp}
C {lab_pin.sym} 1620 4430 0 0 {name=l307 lab=boost_source3}
C {lab_pin.sym} 1620 4400 0 0 {name=l308 lab=vss}
C {nfet.sym} 2000 4400 0 0 {name=N77 model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 2020 4370 0 0 {name=l309 lab=outp}
C {lab_pin.sym} 1980 4400 0 0 {name=l310 lab=bn}
C {lab_pin.sym} 2020 4430 0 0 {name=l311 lab=boost_source3}
C {lab_pin.sym} 2020 4400 0 0 {name=l312 lab=vss}
T {segment 4} -20 4670 0 0 0.3 0.3 {}
C {pfet.sym} 0 4800 0 0 {name=N78 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 4770 0 0 {name=l313 lab=weightb4}
C {lab_pin.sym} -20 4800 0 0 {name=l314 lab=weight4}
C {lab_pin.sym} 20 4830 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 20 4800 0 0 {name=l316 lab=vdd}
C {nfet.sym} 400 4800 0 0 {name=N79 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 4770 0 0 {name=l317 lab=weightb4}
C {lab_pin.sym} 380 4800 0 0 {name=l318 lab=weight4}
C {lab_pin.sym} 420 4830 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 420 4800 0 0 {name=l320 lab=vss}
C {pfet.sym} 800 4800 0 0 {name=N80 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 4770 0 0 {name=l321 lab=gate_flat4}
C {lab_pin.sym} 780 4800 0 0 {name=l322 lab=weight4}
C {lab_pin.sym} 820 4830 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 820 4800 0 0 {name=l324 lab=vdd}
C {nfet.sym} 1200 4800 0 0 {name=N81 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 4770 0 0 {name=l325 lab=gate_flat4}
C {lab_pin.sym} 1180 4800 0 0 {name=l326 lab=weight4}
C {lab_pin.sym} 1220 4830 0 0 {name=l327 lab=flat_upper4}
C {lab_pin.sym} 1220 4800 0 0 {name=l328 lab=vss}
C {nfet.sym} 1600 4800 0 0 {name=N82 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1620 4770 0 0 {name=l329 lab=flat_upper4}
C {lab_pin.sym} 1580 4800 0 0 {name=l330 lab=weight4}
C {lab_pin.sym} 1620 4830 0 0 {name=l331 lab=flat_lower4}
C {lab_pin.sym} 1620 4800 0 0 {name=l332 lab=vss}
C {nfet.sym} 2000 4800 0 0 {name=N83 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2020 4770 0 0 {name=l333 lab=flat_lower4}
C {lab_pin.sym} 1980 4800 0 0 {name=l334 lab=weight4}
C {lab_pin.sym} 2020 4830 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 2020 4800 0 0 {name=l336 lab=vss}
C {pfet.sym} 0 5100 0 0 {name=N84 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 5070 0 0 {name=l337 lab=gate_boost4}
C {lab_pin.sym} -20 5100 0 0 {name=l338 lab=weightb4}
C {lab_pin.sym} 20 5130 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 20 5100 0 0 {name=l340 lab=vdd}
C {nfet.sym} 400 5100 0 0 {name=N85 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 5070 0 0 {name=l341 lab=gate_boost4}
C {lab_pin.sym} 380 5100 0 0 {name=l342 lab=weightb4}
C {lab_pin.sym} 420 5130 0 0 {name=l343 lab=boost_upper4}
C {lab_pin.sym} 420 5100 0 0 {name=l344 lab=vss}
C {nfet.sym} 800 5100 0 0 {name=N86 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 5070 0 0 {name=l345 lab=boost_upper4}
C {lab_pin.sym} 780 5100 0 0 {name=l346 lab=weightb4}
C {lab_pin.sym} 820 5130 0 0 {name=l347 lab=boost_lower4}
C {lab_pin.sym} 820 5100 0 0 {name=l348 lab=vss}
C {nfet.sym} 1200 5100 0 0 {name=N87 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 5070 0 0 {name=l349 lab=boost_lower4}
C {lab_pin.sym} 1180 5100 0 0 {name=l350 lab=weightb4}
C {lab_pin.sym} 1220 5130 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1220 5100 0 0 {name=l352 lab=vss}
C {nfet.sym} 1600 5100 0 0 {name=N88 model=nmos_lvt l=21n nfin=128}
C {lab_pin.sym} 1620 5070 0 0 {name=l353 lab=tail4}
C {lab_pin.sym} 1580 5100 0 0 {name=l354 lab=bias}
C {lab_pin.sym} 1620 5130 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 1620 5100 0 0 {name=l356 lab=vss}
T {16 unit tail} 1640 5030 0 0 0.2 0.2 {}
C {nfet.sym} 0 5400 0 0 {name=N89 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 20 5370 0 0 {name=l357 lab=flat_source4}
C {lab_pin.sym} -20 5400 0 0 {name=l358 lab=gate_flat4}
C {lab_pin.sym} 20 5430 0 0 {name=l359 lab=tail4}
C {lab_pin.sym} 20 5400 0 0 {name=l360 lab=vss}
C {nfet.sym} 400 5400 0 0 {name=N90 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 420 5370 0 0 {name=l361 lab=boost_source4}
C {lab_pin.sym} 380 5400 0 0 {name=l362 lab=gate_boost4}
C {lab_pin.sym} 420 5430 0 0 {name=l363 lab=tail4}
C {lab_pin.sym} 420 5400 0 0 {name=l364 lab=vss}
C {nfet.sym} 800 5400 0 0 {name=N91 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 820 5370 0 0 {name=l365 lab=outn}
C {lab_pin.sym} 780 5400 0 0 {name=l366 lab=fp}
C {lab_pin.sym} 820 5430 0 0 {name=l367 lab=flat_source4}
C {lab_pin.sym} 820 5400 0 0 {name=l368 lab=vss}
C {nfet.sym} 1200 5400 0 0 {name=N92 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 1220 5370 0 0 {name=l369 lab=outp}
C {lab_pin.sym} 1180 5400 0 0 {name=l370 lab=fn}
C {lab_pin.sym} 1220 5430 0 0 {name=l371 lab=flat_source4}
C {lab_pin.sym} 1220 5400 0 0 {name=l372 lab=vss}
C {nfet.sym} 1600 5400 0 0 {name=N93 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 1620 5370 0 0 {name=l373 lab=outn}
C {lab_pin.sym} 1580 5400 0 0 {name=l374 lab=bp}
C {lab_pin.sym} 1620 5430 0 0 {name=l375 lab=boost_source4}
C {lab_pin.sym} 1620 5400 0 0 {name=l376 lab=vss}
C {nfet.sym} 2000 5400 0 0 {name=N94 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 2020 5370 0 0 {name=l377 lab=outp}
C {lab_pin.sym} 1980 5400 0 0 {name=l378 lab=bn}
C {lab_pin.sym} 2020 5430 0 0 {name=l379 lab=boost_source4}
C {lab_pin.sym} 2020 5400 0 0 {name=l380 lab=vss}
T {segment 5} -20 5670 0 0 0.3 0.3 {}
C {pfet.sym} 0 5800 0 0 {name=N95 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 5770 0 0 {name=l381 lab=weightb5}
C {lab_pin.sym} -20 5800 0 0 {name=l382 lab=weight5}
C {lab_pin.sym} 20 5830 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 20 5800 0 0 {name=l384 lab=vdd}
C {nfet.sym} 400 5800 0 0 {name=N96 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 5770 0 0 {name=l385 lab=weightb5}
C {lab_pin.sym} 380 5800 0 0 {name=l386 lab=weight5}
C {lab_pin.sym} 420 5830 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 420 5800 0 0 {name=l388 lab=vss}
C {pfet.sym} 800 5800 0 0 {name=N97 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 5770 0 0 {name=l389 lab=gate_flat5}
C {lab_pin.sym} 780 5800 0 0 {name=l390 lab=weight5}
C {lab_pin.sym} 820 5830 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 820 5800 0 0 {name=l392 lab=vdd}
C {nfet.sym} 1200 5800 0 0 {name=N98 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 5770 0 0 {name=l393 lab=gate_flat5}
C {lab_pin.sym} 1180 5800 0 0 {name=l394 lab=weight5}
C {lab_pin.sym} 1220 5830 0 0 {name=l395 lab=flat_upper5}
C {lab_pin.sym} 1220 5800 0 0 {name=l396 lab=vss}
C {nfet.sym} 1600 5800 0 0 {name=N99 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1620 5770 0 0 {name=l397 lab=flat_upper5}
C {lab_pin.sym} 1580 5800 0 0 {name=l398 lab=weight5}
C {lab_pin.sym} 1620 5830 0 0 {name=l399 lab=flat_lower5}
C {lab_pin.sym} 1620 5800 0 0 {name=l400 lab=vss}
C {nfet.sym} 2000 5800 0 0 {name=N100 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2020 5770 0 0 {name=l401 lab=flat_lower5}
C {lab_pin.sym} 1980 5800 0 0 {name=l402 lab=weight5}
C {lab_pin.sym} 2020 5830 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 2020 5800 0 0 {name=l404 lab=vss}
C {pfet.sym} 0 6100 0 0 {name=N101 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 6070 0 0 {name=l405 lab=gate_boost5}
C {lab_pin.sym} -20 6100 0 0 {name=l406 lab=weightb5}
C {lab_pin.sym} 20 6130 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 20 6100 0 0 {name=l408 lab=vdd}
C {nfet.sym} 400 6100 0 0 {name=N102 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 420 6070 0 0 {name=l409 lab=gate_boost5}
C {lab_pin.sym} 380 6100 0 0 {name=l410 lab=weightb5}
C {lab_pin.sym} 420 6130 0 0 {name=l411 lab=boost_upper5}
C {lab_pin.sym} 420 6100 0 0 {name=l412 lab=vss}
C {nfet.sym} 800 6100 0 0 {name=N103 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 6070 0 0 {name=l413 lab=boost_upper5}
C {lab_pin.sym} 780 6100 0 0 {name=l414 lab=weightb5}
C {lab_pin.sym} 820 6130 0 0 {name=l415 lab=boost_lower5}
C {lab_pin.sym} 820 6100 0 0 {name=l416 lab=vss}
C {nfet.sym} 1200 6100 0 0 {name=N104 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 6070 0 0 {name=l417 lab=boost_lower5}
C {lab_pin.sym} 1180 6100 0 0 {name=l418 lab=weightb5}
C {lab_pin.sym} 1220 6130 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 1220 6100 0 0 {name=l420 lab=vss}
C {nfet.sym} 1600 6100 0 0 {name=N105 model=nmos_lvt l=21n nfin=256}
C {lab_pin.sym} 1620 6070 0 0 {name=l421 lab=tail5}
C {lab_pin.sym} 1580 6100 0 0 {name=l422 lab=bias}
C {lab_pin.sym} 1620 6130 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 1620 6100 0 0 {name=l424 lab=vss}
T {32 unit tail} 1640 6030 0 0 0.2 0.2 {}
C {nfet.sym} 0 6400 0 0 {name=N106 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 20 6370 0 0 {name=l425 lab=flat_source5}
C {lab_pin.sym} -20 6400 0 0 {name=l426 lab=gate_flat5}
C {lab_pin.sym} 20 6430 0 0 {name=l427 lab=tail5}
C {lab_pin.sym} 20 6400 0 0 {name=l428 lab=vss}
C {nfet.sym} 400 6400 0 0 {name=N107 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 420 6370 0 0 {name=l429 lab=boost_source5}
C {lab_pin.sym} 380 6400 0 0 {name=l430 lab=gate_boost5}
C {lab_pin.sym} 420 6430 0 0 {name=l431 lab=tail5}
C {lab_pin.sym} 420 6400 0 0 {name=l432 lab=vss}
C {nfet.sym} 800 6400 0 0 {name=N108 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 820 6370 0 0 {name=l433 lab=outn}
C {lab_pin.sym} 780 6400 0 0 {name=l434 lab=fp}
C {lab_pin.sym} 820 6430 0 0 {name=l435 lab=flat_source5}
C {lab_pin.sym} 820 6400 0 0 {name=l436 lab=vss}
C {nfet.sym} 1200 6400 0 0 {name=N109 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 1220 6370 0 0 {name=l437 lab=outp}
C {lab_pin.sym} 1180 6400 0 0 {name=l438 lab=fn}
C {lab_pin.sym} 1220 6430 0 0 {name=l439 lab=flat_source5}
C {lab_pin.sym} 1220 6400 0 0 {name=l440 lab=vss}
C {nfet.sym} 1600 6400 0 0 {name=N110 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 1620 6370 0 0 {name=l441 lab=outn}
C {lab_pin.sym} 1580 6400 0 0 {name=l442 lab=bp}
C {lab_pin.sym} 1620 6430 0 0 {name=l443 lab=boost_source5}
C {lab_pin.sym} 1620 6400 0 0 {name=l444 lab=vss}
C {nfet.sym} 2000 6400 0 0 {name=N111 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 2020 6370 0 0 {name=l445 lab=outp}
C {lab_pin.sym} 1980 6400 0 0 {name=l446 lab=bn}
C {lab_pin.sym} 2020 6430 0 0 {name=l447 lab=boost_source5}
C {lab_pin.sym} 2020 6400 0 0 {name=l448 lab=vss}
T {bias decoupling} -20 6670 0 0 0.3 0.3 {}
C {capa.sym} 0 6800 0 0 {name=C1 value="\{200f*cscale\}"}
C {lab_pin.sym} 0 6770 0 0 {name=l449 lab=bias}
C {lab_pin.sym} 0 6830 0 0 {name=l450 lab=vss}
T {holds the tail gates still while segments switch} 40 6730 0 0 0.2 0.2 {}
T {wire loads} -20 6970 0 0 0.3 0.3 {}
C {capa.sym} 0 7100 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7070 0 0 {name=l451 lab=outp}
C {lab_pin.sym} 0 7130 0 0 {name=l452 lab=vss}
C {capa.sym} 160 7100 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 7070 0 0 {name=l453 lab=outn}
C {lab_pin.sym} 160 7130 0 0 {name=l454 lab=vss}
C {capa.sym} 320 7100 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 7070 0 0 {name=l455 lab=bias}
C {lab_pin.sym} 320 7130 0 0 {name=l456 lab=vss}
C {capa.sym} 480 7100 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 7070 0 0 {name=l457 lab=enb}
C {lab_pin.sym} 480 7130 0 0 {name=l458 lab=vss}
C {capa.sym} 640 7100 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 7070 0 0 {name=l459 lab=pbias}
C {lab_pin.sym} 640 7130 0 0 {name=l460 lab=vss}
C {capa.sym} 800 7100 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 7070 0 0 {name=l461 lab=weightb0}
C {lab_pin.sym} 800 7130 0 0 {name=l462 lab=vss}
C {capa.sym} 960 7100 0 0 {name=Cw7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 7070 0 0 {name=l463 lab=gate_flat0}
C {lab_pin.sym} 960 7130 0 0 {name=l464 lab=vss}
C {capa.sym} 1120 7100 0 0 {name=Cw8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 7070 0 0 {name=l465 lab=gate_boost0}
C {lab_pin.sym} 1120 7130 0 0 {name=l466 lab=vss}
C {capa.sym} 1280 7100 0 0 {name=Cw9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 7070 0 0 {name=l467 lab=flat_upper0}
C {lab_pin.sym} 1280 7130 0 0 {name=l468 lab=vss}
C {capa.sym} 1440 7100 0 0 {name=Cw10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 7070 0 0 {name=l469 lab=flat_lower0}
C {lab_pin.sym} 1440 7130 0 0 {name=l470 lab=vss}
C {capa.sym} 0 7260 0 0 {name=Cw11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7230 0 0 {name=l471 lab=boost_upper0}
C {lab_pin.sym} 0 7290 0 0 {name=l472 lab=vss}
C {capa.sym} 160 7260 0 0 {name=Cw12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 7230 0 0 {name=l473 lab=boost_lower0}
C {lab_pin.sym} 160 7290 0 0 {name=l474 lab=vss}
C {capa.sym} 320 7260 0 0 {name=Cw13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 7230 0 0 {name=l475 lab=tail0}
C {lab_pin.sym} 320 7290 0 0 {name=l476 lab=vss}
C {capa.sym} 480 7260 0 0 {name=Cw14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 7230 0 0 {name=l477 lab=flat_source0}
C {lab_pin.sym} 480 7290 0 0 {name=l478 lab=vss}
C {capa.sym} 640 7260 0 0 {name=Cw15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 7230 0 0 {name=l479 lab=boost_source0}
C {lab_pin.sym} 640 7290 0 0 {name=l480 lab=vss}
C {capa.sym} 800 7260 0 0 {name=Cw16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 7230 0 0 {name=l481 lab=weightb1}
C {lab_pin.sym} 800 7290 0 0 {name=l482 lab=vss}
C {capa.sym} 960 7260 0 0 {name=Cw17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 7230 0 0 {name=l483 lab=gate_flat1}
C {lab_pin.sym} 960 7290 0 0 {name=l484 lab=vss}
C {capa.sym} 1120 7260 0 0 {name=Cw18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 7230 0 0 {name=l485 lab=gate_boost1}
C {lab_pin.sym} 1120 7290 0 0 {name=l486 lab=vss}
C {capa.sym} 1280 7260 0 0 {name=Cw19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 7230 0 0 {name=l487 lab=flat_upper1}
C {lab_pin.sym} 1280 7290 0 0 {name=l488 lab=vss}
C {capa.sym} 1440 7260 0 0 {name=Cw20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 7230 0 0 {name=l489 lab=flat_lower1}
C {lab_pin.sym} 1440 7290 0 0 {name=l490 lab=vss}
C {capa.sym} 0 7420 0 0 {name=Cw21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7390 0 0 {name=l491 lab=boost_upper1}
C {lab_pin.sym} 0 7450 0 0 {name=l492 lab=vss}
C {capa.sym} 160 7420 0 0 {name=Cw22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 7390 0 0 {name=l493 lab=boost_lower1}
C {lab_pin.sym} 160 7450 0 0 {name=l494 lab=vss}
C {capa.sym} 320 7420 0 0 {name=Cw23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 7390 0 0 {name=l495 lab=tail1}
C {lab_pin.sym} 320 7450 0 0 {name=l496 lab=vss}
C {capa.sym} 480 7420 0 0 {name=Cw24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 7390 0 0 {name=l497 lab=flat_source1}
C {lab_pin.sym} 480 7450 0 0 {name=l498 lab=vss}
C {capa.sym} 640 7420 0 0 {name=Cw25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 7390 0 0 {name=l499 lab=boost_source1}
C {lab_pin.sym} 640 7450 0 0 {name=l500 lab=vss}
C {capa.sym} 800 7420 0 0 {name=Cw26 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 7390 0 0 {name=l501 lab=weightb2}
C {lab_pin.sym} 800 7450 0 0 {name=l502 lab=vss}
C {capa.sym} 960 7420 0 0 {name=Cw27 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 7390 0 0 {name=l503 lab=gate_flat2}
C {lab_pin.sym} 960 7450 0 0 {name=l504 lab=vss}
C {capa.sym} 1120 7420 0 0 {name=Cw28 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 7390 0 0 {name=l505 lab=gate_boost2}
C {lab_pin.sym} 1120 7450 0 0 {name=l506 lab=vss}
C {capa.sym} 1280 7420 0 0 {name=Cw29 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 7390 0 0 {name=l507 lab=flat_upper2}
C {lab_pin.sym} 1280 7450 0 0 {name=l508 lab=vss}
C {capa.sym} 1440 7420 0 0 {name=Cw30 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 7390 0 0 {name=l509 lab=flat_lower2}
C {lab_pin.sym} 1440 7450 0 0 {name=l510 lab=vss}
C {capa.sym} 0 7580 0 0 {name=Cw31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7550 0 0 {name=l511 lab=boost_upper2}
C {lab_pin.sym} 0 7610 0 0 {name=l512 lab=vss}
C {capa.sym} 160 7580 0 0 {name=Cw32 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 7550 0 0 {name=l513 lab=boost_lower2}
C {lab_pin.sym} 160 7610 0 0 {name=l514 lab=vss}
C {capa.sym} 320 7580 0 0 {name=Cw33 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 7550 0 0 {name=l515 lab=tail2}
C {lab_pin.sym} 320 7610 0 0 {name=l516 lab=vss}
C {capa.sym} 480 7580 0 0 {name=Cw34 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 7550 0 0 {name=l517 lab=flat_source2}
C {lab_pin.sym} 480 7610 0 0 {name=l518 lab=vss}
C {capa.sym} 640 7580 0 0 {name=Cw35 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 7550 0 0 {name=l519 lab=boost_source2}
C {lab_pin.sym} 640 7610 0 0 {name=l520 lab=vss}
C {capa.sym} 800 7580 0 0 {name=Cw36 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 7550 0 0 {name=l521 lab=weightb3}
C {lab_pin.sym} 800 7610 0 0 {name=l522 lab=vss}
C {capa.sym} 960 7580 0 0 {name=Cw37 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 7550 0 0 {name=l523 lab=gate_flat3}
C {lab_pin.sym} 960 7610 0 0 {name=l524 lab=vss}
C {capa.sym} 1120 7580 0 0 {name=Cw38 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 7550 0 0 {name=l525 lab=gate_boost3}
C {lab_pin.sym} 1120 7610 0 0 {name=l526 lab=vss}
C {capa.sym} 1280 7580 0 0 {name=Cw39 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 7550 0 0 {name=l527 lab=flat_upper3}
C {lab_pin.sym} 1280 7610 0 0 {name=l528 lab=vss}
C {capa.sym} 1440 7580 0 0 {name=Cw40 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 7550 0 0 {name=l529 lab=flat_lower3}
C {lab_pin.sym} 1440 7610 0 0 {name=l530 lab=vss}
C {capa.sym} 0 7740 0 0 {name=Cw41 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7710 0 0 {name=l531 lab=boost_upper3}
C {lab_pin.sym} 0 7770 0 0 {name=l532 lab=vss}
C {capa.sym} 160 7740 0 0 {name=Cw42 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 7710 0 0 {name=l533 lab=boost_lower3}
C {lab_pin.sym} 160 7770 0 0 {name=l534 lab=vss}
C {capa.sym} 320 7740 0 0 {name=Cw43 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 7710 0 0 {name=l535 lab=tail3}
C {lab_pin.sym} 320 7770 0 0 {name=l536 lab=vss}
C {capa.sym} 480 7740 0 0 {name=Cw44 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 7710 0 0 {name=l537 lab=flat_source3}
C {lab_pin.sym} 480 7770 0 0 {name=l538 lab=vss}
C {capa.sym} 640 7740 0 0 {name=Cw45 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 7710 0 0 {name=l539 lab=boost_source3}
C {lab_pin.sym} 640 7770 0 0 {name=l540 lab=vss}
C {capa.sym} 800 7740 0 0 {name=Cw46 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 7710 0 0 {name=l541 lab=weightb4}
C {lab_pin.sym} 800 7770 0 0 {name=l542 lab=vss}
C {capa.sym} 960 7740 0 0 {name=Cw47 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 7710 0 0 {name=l543 lab=gate_flat4}
C {lab_pin.sym} 960 7770 0 0 {name=l544 lab=vss}
C {capa.sym} 1120 7740 0 0 {name=Cw48 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 7710 0 0 {name=l545 lab=gate_boost4}
C {lab_pin.sym} 1120 7770 0 0 {name=l546 lab=vss}
C {capa.sym} 1280 7740 0 0 {name=Cw49 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 7710 0 0 {name=l547 lab=flat_upper4}
C {lab_pin.sym} 1280 7770 0 0 {name=l548 lab=vss}
C {capa.sym} 1440 7740 0 0 {name=Cw50 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 7710 0 0 {name=l549 lab=flat_lower4}
C {lab_pin.sym} 1440 7770 0 0 {name=l550 lab=vss}
C {capa.sym} 0 7900 0 0 {name=Cw51 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7870 0 0 {name=l551 lab=boost_upper4}
C {lab_pin.sym} 0 7930 0 0 {name=l552 lab=vss}
C {capa.sym} 160 7900 0 0 {name=Cw52 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 7870 0 0 {name=l553 lab=boost_lower4}
C {lab_pin.sym} 160 7930 0 0 {name=l554 lab=vss}
C {capa.sym} 320 7900 0 0 {name=Cw53 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 7870 0 0 {name=l555 lab=tail4}
C {lab_pin.sym} 320 7930 0 0 {name=l556 lab=vss}
C {capa.sym} 480 7900 0 0 {name=Cw54 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 7870 0 0 {name=l557 lab=flat_source4}
C {lab_pin.sym} 480 7930 0 0 {name=l558 lab=vss}
C {capa.sym} 640 7900 0 0 {name=Cw55 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 7870 0 0 {name=l559 lab=boost_source4}
C {lab_pin.sym} 640 7930 0 0 {name=l560 lab=vss}
C {capa.sym} 800 7900 0 0 {name=Cw56 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 7870 0 0 {name=l561 lab=weightb5}
C {lab_pin.sym} 800 7930 0 0 {name=l562 lab=vss}
C {capa.sym} 960 7900 0 0 {name=Cw57 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 7870 0 0 {name=l563 lab=gate_flat5}
C {lab_pin.sym} 960 7930 0 0 {name=l564 lab=vss}
C {capa.sym} 1120 7900 0 0 {name=Cw58 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 7870 0 0 {name=l565 lab=gate_boost5}
C {lab_pin.sym} 1120 7930 0 0 {name=l566 lab=vss}
C {capa.sym} 1280 7900 0 0 {name=Cw59 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 7870 0 0 {name=l567 lab=flat_upper5}
C {lab_pin.sym} 1280 7930 0 0 {name=l568 lab=vss}
C {capa.sym} 1440 7900 0 0 {name=Cw60 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 7870 0 0 {name=l569 lab=flat_lower5}
C {lab_pin.sym} 1440 7930 0 0 {name=l570 lab=vss}
C {capa.sym} 0 8060 0 0 {name=Cw61 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 8030 0 0 {name=l571 lab=boost_upper5}
C {lab_pin.sym} 0 8090 0 0 {name=l572 lab=vss}
C {capa.sym} 160 8060 0 0 {name=Cw62 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 8030 0 0 {name=l573 lab=boost_lower5}
C {lab_pin.sym} 160 8090 0 0 {name=l574 lab=vss}
C {capa.sym} 320 8060 0 0 {name=Cw63 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 8030 0 0 {name=l575 lab=tail5}
C {lab_pin.sym} 320 8090 0 0 {name=l576 lab=vss}
C {capa.sym} 480 8060 0 0 {name=Cw64 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 8030 0 0 {name=l577 lab=flat_source5}
C {lab_pin.sym} 480 8090 0 0 {name=l578 lab=vss}
C {capa.sym} 640 8060 0 0 {name=Cw65 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 8030 0 0 {name=l579 lab=boost_source5}
C {lab_pin.sym} 640 8090 0 0 {name=l580 lab=vss}
