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
C {pfet.sym} 0 800 0 0 {name=N10 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=weight0}
C {lab_pin.sym} 20 830 0 0 {name=l43 lab=weightb0}
C {lab_pin.sym} 20 800 0 0 {name=l44 lab=vdd}
T {local inverter for the weight bit} 40 730 0 0 0.2 0.2 {}
C {nfet.sym} 400 800 0 0 {name=N11 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 770 0 0 {name=l45 lab=weightb0}
C {lab_pin.sym} 380 800 0 0 {name=l46 lab=weight0}
C {lab_pin.sym} 420 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l48 lab=vss}
C {nfet.sym} 800 800 0 0 {name=N12 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 770 0 0 {name=l49 lab=gate_flat0}
C {lab_pin.sym} 780 800 0 0 {name=l50 lab=weightb0}
C {lab_pin.sym} 820 830 0 0 {name=l51 lab=bias}
C {lab_pin.sym} 820 800 0 0 {name=l52 lab=vss}
T {bias passes to the flat tail on a 0} 840 730 0 0 0.2 0.2 {}
C {nfet.sym} 1200 800 0 0 {name=N13 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 770 0 0 {name=l53 lab=gate_flat0}
C {lab_pin.sym} 1180 800 0 0 {name=l54 lab=weight0}
C {lab_pin.sym} 1220 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l56 lab=vss}
C {nfet.sym} 1600 800 0 0 {name=N14 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 770 0 0 {name=l57 lab=gate_boost0}
C {lab_pin.sym} 1580 800 0 0 {name=l58 lab=weight0}
C {lab_pin.sym} 1620 830 0 0 {name=l59 lab=bias}
C {lab_pin.sym} 1620 800 0 0 {name=l60 lab=vss}
T {bias passes to the boost tail on a 1} 1640 730 0 0 0.2 0.2 {}
C {nfet.sym} 2000 800 0 0 {name=N15 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 770 0 0 {name=l61 lab=gate_boost0}
C {lab_pin.sym} 1980 800 0 0 {name=l62 lab=weightb0}
C {lab_pin.sym} 2020 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l64 lab=vss}
C {nfet.sym} 0 1100 0 0 {name=N16 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 1070 0 0 {name=l65 lab=tail_flat0}
C {lab_pin.sym} -20 1100 0 0 {name=l66 lab=gate_flat0}
C {lab_pin.sym} 20 1130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l68 lab=vss}
T {1 unit tail} 40 1030 0 0 0.2 0.2 {}
C {nfet.sym} 400 1100 0 0 {name=N17 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 420 1070 0 0 {name=l69 lab=tail_boost0}
C {lab_pin.sym} 380 1100 0 0 {name=l70 lab=gate_boost0}
C {lab_pin.sym} 420 1130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 1100 0 0 {name=l72 lab=vss}
C {nfet.sym} 800 1100 0 0 {name=N18 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 820 1070 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 780 1100 0 0 {name=l74 lab=fp}
C {lab_pin.sym} 820 1130 0 0 {name=l75 lab=tail_flat0}
C {lab_pin.sym} 820 1100 0 0 {name=l76 lab=vss}
T {flat pair, same size as the boost pair} 840 1030 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1100 0 0 {name=N19 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 1220 1070 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 1180 1100 0 0 {name=l78 lab=fn}
C {lab_pin.sym} 1220 1130 0 0 {name=l79 lab=tail_flat0}
C {lab_pin.sym} 1220 1100 0 0 {name=l80 lab=vss}
C {nfet.sym} 1600 1100 0 0 {name=N20 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 1620 1070 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 1580 1100 0 0 {name=l82 lab=bp}
C {lab_pin.sym} 1620 1130 0 0 {name=l83 lab=tail_boost0}
C {lab_pin.sym} 1620 1100 0 0 {name=l84 lab=vss}
T {boost pair} 1640 1030 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1100 0 0 {name=N21 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 2020 1070 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 1980 1100 0 0 {name=l86 lab=bn}
C {lab_pin.sym} 2020 1130 0 0 {name=l87 lab=tail_boost0}
C {lab_pin.sym} 2020 1100 0 0 {name=l88 lab=vss}
T {segment 1} -20 1370 0 0 0.3 0.3 {}
C {pfet.sym} 0 1500 0 0 {name=N22 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l90 lab=weight1}
C {lab_pin.sym} 20 1530 0 0 {name=l91 lab=weightb1}
C {lab_pin.sym} 20 1500 0 0 {name=l92 lab=vdd}
C {nfet.sym} 400 1500 0 0 {name=N23 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 1470 0 0 {name=l93 lab=weightb1}
C {lab_pin.sym} 380 1500 0 0 {name=l94 lab=weight1}
C {lab_pin.sym} 420 1530 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l96 lab=vss}
C {nfet.sym} 800 1500 0 0 {name=N24 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 1470 0 0 {name=l97 lab=gate_flat1}
C {lab_pin.sym} 780 1500 0 0 {name=l98 lab=weightb1}
C {lab_pin.sym} 820 1530 0 0 {name=l99 lab=bias}
C {lab_pin.sym} 820 1500 0 0 {name=l100 lab=vss}
C {nfet.sym} 1200 1500 0 0 {name=N25 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 1470 0 0 {name=l101 lab=gate_flat1}
C {lab_pin.sym} 1180 1500 0 0 {name=l102 lab=weight1}
C {lab_pin.sym} 1220 1530 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l104 lab=vss}
C {nfet.sym} 1600 1500 0 0 {name=N26 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 1470 0 0 {name=l105 lab=gate_boost1}
C {lab_pin.sym} 1580 1500 0 0 {name=l106 lab=weight1}
C {lab_pin.sym} 1620 1530 0 0 {name=l107 lab=bias}
C {lab_pin.sym} 1620 1500 0 0 {name=l108 lab=vss}
C {nfet.sym} 2000 1500 0 0 {name=N27 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 1470 0 0 {name=l109 lab=gate_boost1}
C {lab_pin.sym} 1980 1500 0 0 {name=l110 lab=weightb1}
C {lab_pin.sym} 2020 1530 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l112 lab=vss}
C {nfet.sym} 0 1800 0 0 {name=N28 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 1770 0 0 {name=l113 lab=tail_flat1}
C {lab_pin.sym} -20 1800 0 0 {name=l114 lab=gate_flat1}
C {lab_pin.sym} 20 1830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l116 lab=vss}
T {2 unit tails} 40 1730 0 0 0.2 0.2 {}
C {nfet.sym} 400 1800 0 0 {name=N29 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 420 1770 0 0 {name=l117 lab=tail_boost1}
C {lab_pin.sym} 380 1800 0 0 {name=l118 lab=gate_boost1}
C {lab_pin.sym} 420 1830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l120 lab=vss}
C {nfet.sym} 800 1800 0 0 {name=N30 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 820 1770 0 0 {name=l121 lab=outn}
C {lab_pin.sym} 780 1800 0 0 {name=l122 lab=fp}
C {lab_pin.sym} 820 1830 0 0 {name=l123 lab=tail_flat1}
C {lab_pin.sym} 820 1800 0 0 {name=l124 lab=vss}
C {nfet.sym} 1200 1800 0 0 {name=N31 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 1220 1770 0 0 {name=l125 lab=outp}
C {lab_pin.sym} 1180 1800 0 0 {name=l126 lab=fn}
C {lab_pin.sym} 1220 1830 0 0 {name=l127 lab=tail_flat1}
C {lab_pin.sym} 1220 1800 0 0 {name=l128 lab=vss}
C {nfet.sym} 1600 1800 0 0 {name=N32 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 1620 1770 0 0 {name=l129 lab=outn}
C {lab_pin.sym} 1580 1800 0 0 {name=l130 lab=bp}
C {lab_pin.sym} 1620 1830 0 0 {name=l131 lab=tail_boost1}
C {lab_pin.sym} 1620 1800 0 0 {name=l132 lab=vss}
C {nfet.sym} 2000 1800 0 0 {name=N33 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 2020 1770 0 0 {name=l133 lab=outp}
C {lab_pin.sym} 1980 1800 0 0 {name=l134 lab=bn}
C {lab_pin.sym} 2020 1830 0 0 {name=l135 lab=tail_boost1}
C {lab_pin.sym} 2020 1800 0 0 {name=l136 lab=vss}
T {segment 2} -20 2070 0 0 0.3 0.3 {}
C {pfet.sym} 0 2200 0 0 {name=N34 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 2170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l138 lab=weight2}
C {lab_pin.sym} 20 2230 0 0 {name=l139 lab=weightb2}
C {lab_pin.sym} 20 2200 0 0 {name=l140 lab=vdd}
C {nfet.sym} 400 2200 0 0 {name=N35 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 2170 0 0 {name=l141 lab=weightb2}
C {lab_pin.sym} 380 2200 0 0 {name=l142 lab=weight2}
C {lab_pin.sym} 420 2230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 420 2200 0 0 {name=l144 lab=vss}
C {nfet.sym} 800 2200 0 0 {name=N36 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 2170 0 0 {name=l145 lab=gate_flat2}
C {lab_pin.sym} 780 2200 0 0 {name=l146 lab=weightb2}
C {lab_pin.sym} 820 2230 0 0 {name=l147 lab=bias}
C {lab_pin.sym} 820 2200 0 0 {name=l148 lab=vss}
C {nfet.sym} 1200 2200 0 0 {name=N37 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 2170 0 0 {name=l149 lab=gate_flat2}
C {lab_pin.sym} 1180 2200 0 0 {name=l150 lab=weight2}
C {lab_pin.sym} 1220 2230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=l152 lab=vss}
C {nfet.sym} 1600 2200 0 0 {name=N38 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 2170 0 0 {name=l153 lab=gate_boost2}
C {lab_pin.sym} 1580 2200 0 0 {name=l154 lab=weight2}
C {lab_pin.sym} 1620 2230 0 0 {name=l155 lab=bias}
C {lab_pin.sym} 1620 2200 0 0 {name=l156 lab=vss}
C {nfet.sym} 2000 2200 0 0 {name=N39 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 2170 0 0 {name=l157 lab=gate_boost2}
C {lab_pin.sym} 1980 2200 0 0 {name=l158 lab=weightb2}
C {lab_pin.sym} 2020 2230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2020 2200 0 0 {name=l160 lab=vss}
C {nfet.sym} 0 2500 0 0 {name=N40 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 20 2470 0 0 {name=l161 lab=tail_flat2}
C {lab_pin.sym} -20 2500 0 0 {name=l162 lab=gate_flat2}
C {lab_pin.sym} 20 2530 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 2500 0 0 {name=l164 lab=vss}
T {4 unit tails} 40 2430 0 0 0.2 0.2 {}
C {nfet.sym} 400 2500 0 0 {name=N41 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 420 2470 0 0 {name=l165 lab=tail_boost2}
C {lab_pin.sym} 380 2500 0 0 {name=l166 lab=gate_boost2}
C {lab_pin.sym} 420 2530 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 420 2500 0 0 {name=l168 lab=vss}
C {nfet.sym} 800 2500 0 0 {name=N42 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 820 2470 0 0 {name=l169 lab=outn}
C {lab_pin.sym} 780 2500 0 0 {name=l170 lab=fp}
C {lab_pin.sym} 820 2530 0 0 {name=l171 lab=tail_flat2}
C {lab_pin.sym} 820 2500 0 0 {name=l172 lab=vss}
C {nfet.sym} 1200 2500 0 0 {name=N43 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1220 2470 0 0 {name=l173 lab=outp}
C {lab_pin.sym} 1180 2500 0 0 {name=l174 lab=fn}
C {lab_pin.sym} 1220 2530 0 0 {name=l175 lab=tail_flat2}
C {lab_pin.sym} 1220 2500 0 0 {name=l176 lab=vss}
C {nfet.sym} 1600 2500 0 0 {name=N44 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1620 2470 0 0 {name=l177 lab=outn}
C {lab_pin.sym} 1580 2500 0 0 {name=l178 lab=bp}
C {lab_pin.sym} 1620 2530 0 0 {name=l179 lab=tail_boost2}
C {lab_pin.sym} 1620 2500 0 0 {name=l180 lab=vss}
C {nfet.sym} 2000 2500 0 0 {name=N45 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 2020 2470 0 0 {name=l181 lab=outp}
C {lab_pin.sym} 1980 2500 0 0 {name=l182 lab=bn}
C {lab_pin.sym} 2020 2530 0 0 {name=l183 lab=tail_boost2}
C {lab_pin.sym} 2020 2500 0 0 {name=l184 lab=vss}
T {segment 3} -20 2770 0 0 0.3 0.3 {}
C {pfet.sym} 0 2900 0 0 {name=N46 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 2870 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} -20 2900 0 0 {name=l186 lab=weight3}
C {lab_pin.sym} 20 2930 0 0 {name=l187 lab=weightb3}
C {lab_pin.sym} 20 2900 0 0 {name=l188 lab=vdd}
C {nfet.sym} 400 2900 0 0 {name=N47 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 2870 0 0 {name=l189 lab=weightb3}
C {lab_pin.sym} 380 2900 0 0 {name=l190 lab=weight3}
C {lab_pin.sym} 420 2930 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 420 2900 0 0 {name=l192 lab=vss}
C {nfet.sym} 800 2900 0 0 {name=N48 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 2870 0 0 {name=l193 lab=gate_flat3}
C {lab_pin.sym} 780 2900 0 0 {name=l194 lab=weightb3}
C {lab_pin.sym} 820 2930 0 0 {name=l195 lab=bias}
C {lab_pin.sym} 820 2900 0 0 {name=l196 lab=vss}
C {nfet.sym} 1200 2900 0 0 {name=N49 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 2870 0 0 {name=l197 lab=gate_flat3}
C {lab_pin.sym} 1180 2900 0 0 {name=l198 lab=weight3}
C {lab_pin.sym} 1220 2930 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1220 2900 0 0 {name=l200 lab=vss}
C {nfet.sym} 1600 2900 0 0 {name=N50 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 2870 0 0 {name=l201 lab=gate_boost3}
C {lab_pin.sym} 1580 2900 0 0 {name=l202 lab=weight3}
C {lab_pin.sym} 1620 2930 0 0 {name=l203 lab=bias}
C {lab_pin.sym} 1620 2900 0 0 {name=l204 lab=vss}
C {nfet.sym} 2000 2900 0 0 {name=N51 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 2870 0 0 {name=l205 lab=gate_boost3}
C {lab_pin.sym} 1980 2900 0 0 {name=l206 lab=weightb3}
C {lab_pin.sym} 2020 2930 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2020 2900 0 0 {name=l208 lab=vss}
C {nfet.sym} 0 3200 0 0 {name=N52 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 20 3170 0 0 {name=l209 lab=tail_flat3}
C {lab_pin.sym} -20 3200 0 0 {name=l210 lab=gate_flat3}
C {lab_pin.sym} 20 3230 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l212 lab=vss}
T {8 unit tails} 40 3130 0 0 0.2 0.2 {}
C {nfet.sym} 400 3200 0 0 {name=N53 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 420 3170 0 0 {name=l213 lab=tail_boost3}
C {lab_pin.sym} 380 3200 0 0 {name=l214 lab=gate_boost3}
C {lab_pin.sym} 420 3230 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 420 3200 0 0 {name=l216 lab=vss}
C {nfet.sym} 800 3200 0 0 {name=N54 model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 820 3170 0 0 {name=l217 lab=outn}
C {lab_pin.sym} 780 3200 0 0 {name=l218 lab=fp}
C {lab_pin.sym} 820 3230 0 0 {name=l219 lab=tail_flat3}
C {lab_pin.sym} 820 3200 0 0 {name=l220 lab=vss}
C {nfet.sym} 1200 3200 0 0 {name=N55 model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 1220 3170 0 0 {name=l221 lab=outp}
C {lab_pin.sym} 1180 3200 0 0 {name=l222 lab=fn}
C {lab_pin.sym} 1220 3230 0 0 {name=l223 lab=tail_flat3}
C {lab_pin.sym} 1220 3200 0 0 {name=l224 lab=vss}
C {nfet.sym} 1600 3200 0 0 {name=N56 model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 1620 3170 0 0 {name=l225 lab=outn}
C {lab_pin.sym} 1580 3200 0 0 {name=l226 lab=bp}
C {lab_pin.sym} 1620 3230 0 0 {name=l227 lab=tail_boost3}
C {lab_pin.sym} 1620 3200 0 0 {name=l228 lab=vss}
C {nfet.sym} 2000 3200 0 0 {name=N57 model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 2020 3170 0 0 {name=l229 lab=outp}
C {lab_pin.sym} 1980 3200 0 0 {name=l230 lab=bn}
C {lab_pin.sym} 2020 3230 0 0 {name=l231 lab=tail_boost3}
C {lab_pin.sym} 2020 3200 0 0 {name=l232 lab=vss}
T {segment 4} -20 3470 0 0 0.3 0.3 {}
C {pfet.sym} 0 3600 0 0 {name=N58 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 3570 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l234 lab=weight4}
C {lab_pin.sym} 20 3630 0 0 {name=l235 lab=weightb4}
C {lab_pin.sym} 20 3600 0 0 {name=l236 lab=vdd}
C {nfet.sym} 400 3600 0 0 {name=N59 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 3570 0 0 {name=l237 lab=weightb4}
C {lab_pin.sym} 380 3600 0 0 {name=l238 lab=weight4}
C {lab_pin.sym} 420 3630 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 420 3600 0 0 {name=l240 lab=vss}
C {nfet.sym} 800 3600 0 0 {name=N60 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 3570 0 0 {name=l241 lab=gate_flat4}
C {lab_pin.sym} 780 3600 0 0 {name=l242 lab=weightb4}
C {lab_pin.sym} 820 3630 0 0 {name=l243 lab=bias}
C {lab_pin.sym} 820 3600 0 0 {name=l244 lab=vss}
C {nfet.sym} 1200 3600 0 0 {name=N61 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 3570 0 0 {name=l245 lab=gate_flat4}
C {lab_pin.sym} 1180 3600 0 0 {name=l246 lab=weight4}
C {lab_pin.sym} 1220 3630 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1220 3600 0 0 {name=l248 lab=vss}
C {nfet.sym} 1600 3600 0 0 {name=N62 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 3570 0 0 {name=l249 lab=gate_boost4}
C {lab_pin.sym} 1580 3600 0 0 {name=l250 lab=weight4}
C {lab_pin.sym} 1620 3630 0 0 {name=l251 lab=bias}
C {lab_pin.sym} 1620 3600 0 0 {name=l252 lab=vss}
C {nfet.sym} 2000 3600 0 0 {name=N63 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 3570 0 0 {name=l253 lab=gate_boost4}
C {lab_pin.sym} 1980 3600 0 0 {name=l254 lab=weightb4}
C {lab_pin.sym} 2020 3630 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2020 3600 0 0 {name=l256 lab=vss}
C {nfet.sym} 0 3900 0 0 {name=N64 model=nmos_lvt l=21n nfin=128}
C {lab_pin.sym} 20 3870 0 0 {name=l257 lab=tail_flat4}
C {lab_pin.sym} -20 3900 0 0 {name=l258 lab=gate_flat4}
C {lab_pin.sym} 20 3930 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 20 3900 0 0 {name=l260 lab=vss}
T {16 unit tails} 40 3830 0 0 0.2 0.2 {}
C {nfet.sym} 400 3900 0 0 {name=N65 model=nmos_lvt l=21n nfin=128}
C {lab_pin.sym} 420 3870 0 0 {name=l261 lab=tail_boost4}
C {lab_pin.sym} 380 3900 0 0 {name=l262 lab=gate_boost4}
C {lab_pin.sym} 420 3930 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 420 3900 0 0 {name=l264 lab=vss}
C {nfet.sym} 800 3900 0 0 {name=N66 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 820 3870 0 0 {name=l265 lab=outn}
C {lab_pin.sym} 780 3900 0 0 {name=l266 lab=fp}
C {lab_pin.sym} 820 3930 0 0 {name=l267 lab=tail_flat4}
C {lab_pin.sym} 820 3900 0 0 {name=l268 lab=vss}
C {nfet.sym} 1200 3900 0 0 {name=N67 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 1220 3870 0 0 {name=l269 lab=outp}
C {lab_pin.sym} 1180 3900 0 0 {name=l270 lab=fn}
C {lab_pin.sym} 1220 3930 0 0 {name=l271 lab=tail_flat4}
C {lab_pin.sym} 1220 3900 0 0 {name=l272 lab=vss}
C {nfet.sym} 1600 3900 0 0 {name=N68 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 1620 3870 0 0 {name=l273 lab=outn}
C {lab_pin.sym} 1580 3900 0 0 {name=l274 lab=bp}
C {lab_pin.sym} 1620 3930 0 0 {name=l275 lab=tail_boost4}
C {lab_pin.sym} 1620 3900 0 0 {name=l276 lab=vss}
C {nfet.sym} 2000 3900 0 0 {name=N69 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 2020 3870 0 0 {name=l277 lab=outp}
C {lab_pin.sym} 1980 3900 0 0 {name=l278 lab=bn}
C {lab_pin.sym} 2020 3930 0 0 {name=l279 lab=tail_boost4}
C {lab_pin.sym} 2020 3900 0 0 {name=l280 lab=vss}
T {segment 5} -20 4170 0 0 0.3 0.3 {}
C {pfet.sym} 0 4300 0 0 {name=N70 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 4270 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} -20 4300 0 0 {name=l282 lab=weight5}
C {lab_pin.sym} 20 4330 0 0 {name=l283 lab=weightb5}
C {lab_pin.sym} 20 4300 0 0 {name=l284 lab=vdd}
C {nfet.sym} 400 4300 0 0 {name=N71 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 4270 0 0 {name=l285 lab=weightb5}
C {lab_pin.sym} 380 4300 0 0 {name=l286 lab=weight5}
C {lab_pin.sym} 420 4330 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 420 4300 0 0 {name=l288 lab=vss}
C {nfet.sym} 800 4300 0 0 {name=N72 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 4270 0 0 {name=l289 lab=gate_flat5}
C {lab_pin.sym} 780 4300 0 0 {name=l290 lab=weightb5}
C {lab_pin.sym} 820 4330 0 0 {name=l291 lab=bias}
C {lab_pin.sym} 820 4300 0 0 {name=l292 lab=vss}
C {nfet.sym} 1200 4300 0 0 {name=N73 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 4270 0 0 {name=l293 lab=gate_flat5}
C {lab_pin.sym} 1180 4300 0 0 {name=l294 lab=weight5}
C {lab_pin.sym} 1220 4330 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 1220 4300 0 0 {name=l296 lab=vss}
C {nfet.sym} 1600 4300 0 0 {name=N74 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 4270 0 0 {name=l297 lab=gate_boost5}
C {lab_pin.sym} 1580 4300 0 0 {name=l298 lab=weight5}
C {lab_pin.sym} 1620 4330 0 0 {name=l299 lab=bias}
C {lab_pin.sym} 1620 4300 0 0 {name=l300 lab=vss}
C {nfet.sym} 2000 4300 0 0 {name=N75 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 4270 0 0 {name=l301 lab=gate_boost5}
C {lab_pin.sym} 1980 4300 0 0 {name=l302 lab=weightb5}
C {lab_pin.sym} 2020 4330 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 2020 4300 0 0 {name=l304 lab=vss}
C {nfet.sym} 0 4600 0 0 {name=N76 model=nmos_lvt l=21n nfin=256}
C {lab_pin.sym} 20 4570 0 0 {name=l305 lab=tail_flat5}
C {lab_pin.sym} -20 4600 0 0 {name=l306 lab=gate_flat5}
C {lab_pin.sym} 20 4630 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 20 4600 0 0 {name=l308 lab=vss}
T {32 unit tails} 40 4530 0 0 0.2 0.2 {}
C {nfet.sym} 400 4600 0 0 {name=N77 model=nmos_lvt l=21n nfin=256}
C {lab_pin.sym} 420 4570 0 0 {name=l309 lab=tail_boost5}
C {lab_pin.sym} 380 4600 0 0 {name=l310 lab=gate_boost5}
C {lab_pin.sym} 420 4630 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 420 4600 0 0 {name=l312 lab=vss}
C {nfet.sym} 800 4600 0 0 {name=N78 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 820 4570 0 0 {name=l313 lab=outn}
C {lab_pin.sym} 780 4600 0 0 {name=l314 lab=fp}
C {lab_pin.sym} 820 4630 0 0 {name=l315 lab=tail_flat5}
C {lab_pin.sym} 820 4600 0 0 {name=l316 lab=vss}
C {nfet.sym} 1200 4600 0 0 {name=N79 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 1220 4570 0 0 {name=l317 lab=outp}
C {lab_pin.sym} 1180 4600 0 0 {name=l318 lab=fn}
C {lab_pin.sym} 1220 4630 0 0 {name=l319 lab=tail_flat5}
C {lab_pin.sym} 1220 4600 0 0 {name=l320 lab=vss}
C {nfet.sym} 1600 4600 0 0 {name=N80 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 1620 4570 0 0 {name=l321 lab=outn}
C {lab_pin.sym} 1580 4600 0 0 {name=l322 lab=bp}
C {lab_pin.sym} 1620 4630 0 0 {name=l323 lab=tail_boost5}
C {lab_pin.sym} 1620 4600 0 0 {name=l324 lab=vss}
C {nfet.sym} 2000 4600 0 0 {name=N81 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 2020 4570 0 0 {name=l325 lab=outp}
C {lab_pin.sym} 1980 4600 0 0 {name=l326 lab=bn}
C {lab_pin.sym} 2020 4630 0 0 {name=l327 lab=tail_boost5}
C {lab_pin.sym} 2020 4600 0 0 {name=l328 lab=vss}
T {wire loads} -20 4870 0 0 0.3 0.3 {}
C {capa.sym} 0 5000 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 4970 0 0 {name=l329 lab=outp}
C {lab_pin.sym} 0 5030 0 0 {name=l330 lab=vss}
C {capa.sym} 160 5000 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 4970 0 0 {name=l331 lab=outn}
C {lab_pin.sym} 160 5030 0 0 {name=l332 lab=vss}
C {capa.sym} 320 5000 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 4970 0 0 {name=l333 lab=bias}
C {lab_pin.sym} 320 5030 0 0 {name=l334 lab=vss}
C {capa.sym} 480 5000 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 4970 0 0 {name=l335 lab=enb}
C {lab_pin.sym} 480 5030 0 0 {name=l336 lab=vss}
C {capa.sym} 640 5000 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 4970 0 0 {name=l337 lab=pbias}
C {lab_pin.sym} 640 5030 0 0 {name=l338 lab=vss}
C {capa.sym} 800 5000 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 4970 0 0 {name=l339 lab=weightb0}
C {lab_pin.sym} 800 5030 0 0 {name=l340 lab=vss}
C {capa.sym} 960 5000 0 0 {name=Cw7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 4970 0 0 {name=l341 lab=gate_flat0}
C {lab_pin.sym} 960 5030 0 0 {name=l342 lab=vss}
C {capa.sym} 1120 5000 0 0 {name=Cw8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 4970 0 0 {name=l343 lab=gate_boost0}
C {lab_pin.sym} 1120 5030 0 0 {name=l344 lab=vss}
C {capa.sym} 1280 5000 0 0 {name=Cw9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 4970 0 0 {name=l345 lab=tail_flat0}
C {lab_pin.sym} 1280 5030 0 0 {name=l346 lab=vss}
C {capa.sym} 1440 5000 0 0 {name=Cw10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 4970 0 0 {name=l347 lab=tail_boost0}
C {lab_pin.sym} 1440 5030 0 0 {name=l348 lab=vss}
C {capa.sym} 0 5160 0 0 {name=Cw11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5130 0 0 {name=l349 lab=weightb1}
C {lab_pin.sym} 0 5190 0 0 {name=l350 lab=vss}
C {capa.sym} 160 5160 0 0 {name=Cw12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 5130 0 0 {name=l351 lab=gate_flat1}
C {lab_pin.sym} 160 5190 0 0 {name=l352 lab=vss}
C {capa.sym} 320 5160 0 0 {name=Cw13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 5130 0 0 {name=l353 lab=gate_boost1}
C {lab_pin.sym} 320 5190 0 0 {name=l354 lab=vss}
C {capa.sym} 480 5160 0 0 {name=Cw14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 5130 0 0 {name=l355 lab=tail_flat1}
C {lab_pin.sym} 480 5190 0 0 {name=l356 lab=vss}
C {capa.sym} 640 5160 0 0 {name=Cw15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 5130 0 0 {name=l357 lab=tail_boost1}
C {lab_pin.sym} 640 5190 0 0 {name=l358 lab=vss}
C {capa.sym} 800 5160 0 0 {name=Cw16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 5130 0 0 {name=l359 lab=weightb2}
C {lab_pin.sym} 800 5190 0 0 {name=l360 lab=vss}
C {capa.sym} 960 5160 0 0 {name=Cw17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 5130 0 0 {name=l361 lab=gate_flat2}
C {lab_pin.sym} 960 5190 0 0 {name=l362 lab=vss}
C {capa.sym} 1120 5160 0 0 {name=Cw18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 5130 0 0 {name=l363 lab=gate_boost2}
C {lab_pin.sym} 1120 5190 0 0 {name=l364 lab=vss}
C {capa.sym} 1280 5160 0 0 {name=Cw19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 5130 0 0 {name=l365 lab=tail_flat2}
C {lab_pin.sym} 1280 5190 0 0 {name=l366 lab=vss}
C {capa.sym} 1440 5160 0 0 {name=Cw20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 5130 0 0 {name=l367 lab=tail_boost2}
C {lab_pin.sym} 1440 5190 0 0 {name=l368 lab=vss}
C {capa.sym} 0 5320 0 0 {name=Cw21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5290 0 0 {name=l369 lab=weightb3}
C {lab_pin.sym} 0 5350 0 0 {name=l370 lab=vss}
C {capa.sym} 160 5320 0 0 {name=Cw22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 5290 0 0 {name=l371 lab=gate_flat3}
C {lab_pin.sym} 160 5350 0 0 {name=l372 lab=vss}
C {capa.sym} 320 5320 0 0 {name=Cw23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 5290 0 0 {name=l373 lab=gate_boost3}
C {lab_pin.sym} 320 5350 0 0 {name=l374 lab=vss}
C {capa.sym} 480 5320 0 0 {name=Cw24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 5290 0 0 {name=l375 lab=tail_flat3}
C {lab_pin.sym} 480 5350 0 0 {name=l376 lab=vss}
C {capa.sym} 640 5320 0 0 {name=Cw25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 5290 0 0 {name=l377 lab=tail_boost3}
C {lab_pin.sym} 640 5350 0 0 {name=l378 lab=vss}
C {capa.sym} 800 5320 0 0 {name=Cw26 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 5290 0 0 {name=l379 lab=weightb4}
C {lab_pin.sym} 800 5350 0 0 {name=l380 lab=vss}
C {capa.sym} 960 5320 0 0 {name=Cw27 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 5290 0 0 {name=l381 lab=gate_flat4}
C {lab_pin.sym} 960 5350 0 0 {name=l382 lab=vss}
C {capa.sym} 1120 5320 0 0 {name=Cw28 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 5290 0 0 {name=l383 lab=gate_boost4}
C {lab_pin.sym} 1120 5350 0 0 {name=l384 lab=vss}
C {capa.sym} 1280 5320 0 0 {name=Cw29 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 5290 0 0 {name=l385 lab=tail_flat4}
C {lab_pin.sym} 1280 5350 0 0 {name=l386 lab=vss}
C {capa.sym} 1440 5320 0 0 {name=Cw30 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 5290 0 0 {name=l387 lab=tail_boost4}
C {lab_pin.sym} 1440 5350 0 0 {name=l388 lab=vss}
C {capa.sym} 0 5480 0 0 {name=Cw31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5450 0 0 {name=l389 lab=weightb5}
C {lab_pin.sym} 0 5510 0 0 {name=l390 lab=vss}
C {capa.sym} 160 5480 0 0 {name=Cw32 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 5450 0 0 {name=l391 lab=gate_flat5}
C {lab_pin.sym} 160 5510 0 0 {name=l392 lab=vss}
C {capa.sym} 320 5480 0 0 {name=Cw33 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 5450 0 0 {name=l393 lab=gate_boost5}
C {lab_pin.sym} 320 5510 0 0 {name=l394 lab=vss}
C {capa.sym} 480 5480 0 0 {name=Cw34 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 5450 0 0 {name=l395 lab=tail_flat5}
C {lab_pin.sym} 480 5510 0 0 {name=l396 lab=vss}
C {capa.sym} 640 5480 0 0 {name=Cw35 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 5450 0 0 {name=l397 lab=tail_boost5}
C {lab_pin.sym} 640 5510 0 0 {name=l398 lab=vss}
