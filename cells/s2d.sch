v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {s2d} -600 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 20 0 0 {name=p2 lab=inref}
C {opin.sym} -600 40 0 0 {name=p3 lab=outp}
C {opin.sym} -600 60 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 80 0 0 {name=p5 lab=isink}
C {ipin.sym} -600 100 0 0 {name=p6 lab=offset_code6}
C {ipin.sym} -600 120 0 0 {name=p7 lab=offset_code5}
C {ipin.sym} -600 140 0 0 {name=p8 lab=offset_code4}
C {ipin.sym} -600 160 0 0 {name=p9 lab=offset_code3}
C {ipin.sym} -600 180 0 0 {name=p10 lab=offset_code2}
C {ipin.sym} -600 200 0 0 {name=p11 lab=offset_code1}
C {ipin.sym} -600 220 0 0 {name=p12 lab=offset_code0}
C {ipin.sym} -600 240 0 0 {name=p13 lab=hold}
C {ipin.sym} -600 260 0 0 {name=p14 lab=en}
C {iopin.sym} -600 280 0 0 {name=p15 lab=ibias}
C {iopin.sym} -600 300 0 0 {name=p16 lab=vdd}
C {iopin.sym} -600 320 0 0 {name=p17 lab=vss}
T {bias} -20 -130 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nbias model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 uA at 2 uA a fin, the DAC unit is one fin} 40 -70 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=Nbias_off model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {pulls every mirror gate low when disabled} 440 -70 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=Npref model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {20 uA for the pmos bias line} 840 -70 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=Npdiode model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {5 uA a fin} 1240 -70 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=Npbias_off model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {turns the followers off when disabled} 1640 -70 0 0 0.2 0.2 {}
T {level shift} -20 270 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=Nsrcp model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=vdd}
T {120 uA follower current} 40 330 0 0 0.2 0.2 {}
C {pfet.sym} 400 400 0 0 {name=Nfolp model=pmos_slvt l=21n nfin=48}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vdd}
T {pmos follower lifts the 0.33 V inverter level by about 0.2 V for the nmos pair} 440 330 0 0 0.2 0.2 {}
C {pfet.sym} 800 400 0 0 {name=Nsrcr model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 820 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 820 430 0 0 {name=l31 lab=sr}
C {lab_pin.sym} 820 400 0 0 {name=l32 lab=vdd}
T {120 uA follower current} 840 330 0 0 0.2 0.2 {}
C {pfet.sym} 1200 400 0 0 {name=Nfolr model=pmos_slvt l=21n nfin=48}
C {lab_pin.sym} 1220 370 0 0 {name=l33 lab=sr}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=inref}
C {lab_pin.sym} 1220 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l36 lab=vdd}
T {pmos follower lifts the 0.33 V inverter level by about 0.2 V for the nmos pair} 1240 330 0 0 0.2 0.2 {}
T {differential pair} -20 670 0 0 0.3 0.3 {}
C {nfet.sym} 0 800 0 0 {name=Ntail model=nmos_lvt l=21n nfin=200}
C {lab_pin.sym} 20 770 0 0 {name=l37 lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 20 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l40 lab=vss}
T {400 uA tail, about 0.15 V of headroom at ss} 40 730 0 0 0.2 0.2 {}
C {nfet.sym} 400 800 0 0 {name=Nin model=nmos_slvt l=21n nfin=28}
C {lab_pin.sym} 420 770 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 380 800 0 0 {name=l42 lab=sp}
C {lab_pin.sym} 420 830 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 420 800 0 0 {name=l44 lab=vss}
T {gm about 1.9 mS per side for a gain near 1.5} 440 730 0 0 0.2 0.2 {}
C {nfet.sym} 800 800 0 0 {name=Nref model=nmos_slvt l=21n nfin=28}
C {lab_pin.sym} 820 770 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 780 800 0 0 {name=l46 lab=sr}
C {lab_pin.sym} 820 830 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 820 800 0 0 {name=l48 lab=vss}
C {res.sym} 1200 800 0 0 {name=RLp value="\{800*rscale\}"}
C {lab_pin.sym} 1200 770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1200 830 0 0 {name=l50 lab=outp}
T {0.16 V drop at 200 uA} 1220 730 0 0 0.2 0.2 {}
C {res.sym} 1600 800 0 0 {name=RLn value="\{800*rscale\}"}
C {lab_pin.sym} 1600 770 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1600 830 0 0 {name=l52 lab=outn}
T {coarse sink DAC} -20 1070 0 0 0.3 0.3 {}
C {res.sym} 0 1200 0 0 {name=Rdac value="\{50k*rscale\}"}
C {lab_pin.sym} 0 1170 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 0 1230 0 0 {name=l54 lab=vdac}
T {filters the diode noise ahead of a gain of up to 12.7} 20 1130 0 0 0.2 0.2 {}
C {capa.sym} 400 1200 0 0 {name=Cdac value="\{0.4p*cscale\}"}
C {lab_pin.sym} 400 1170 0 0 {name=l55 lab=vdac}
C {lab_pin.sym} 400 1230 0 0 {name=l56 lab=vss}
T {20 ns, so wake is not slowed} 420 1130 0 0 0.2 0.2 {}
C {nfet.sym} 800 1200 0 0 {name=Ndac0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 1170 0 0 {name=l57 lab=dac0}
C {lab_pin.sym} 780 1200 0 0 {name=l58 lab=vdac}
C {lab_pin.sym} 820 1230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l60 lab=vss}
T {2 uA} 840 1130 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1200 0 0 {name=Nsel0 model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l61 lab=isink}
C {lab_pin.sym} 1180 1200 0 0 {name=l62 lab=sel0}
C {lab_pin.sym} 1220 1230 0 0 {name=l63 lab=dac0}
C {lab_pin.sym} 1220 1200 0 0 {name=l64 lab=vss}
T {series switch, also a cascode} 1240 1130 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1200 0 0 {name=NIcode0p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 1170 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l66 lab=offset_code0}
C {lab_pin.sym} 1620 1230 0 0 {name=l67 lab=code0_b}
C {lab_pin.sym} 1620 1200 0 0 {name=l68 lab=vdd}
C {nfet.sym} 2000 1200 0 0 {name=NIcode0n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 1170 0 0 {name=l69 lab=code0_b}
C {lab_pin.sym} 1980 1200 0 0 {name=l70 lab=offset_code0}
C {lab_pin.sym} 2020 1230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l72 lab=vss}
C {pfet.sym} 0 1500 0 0 {name=NXsel0pa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1470 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l74 lab=code0_b}
C {lab_pin.sym} 20 1530 0 0 {name=l75 lab=Xsel0_x}
C {lab_pin.sym} 20 1500 0 0 {name=l76 lab=vdd}
C {pfet.sym} 400 1500 0 0 {name=NXsel0pb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 1470 0 0 {name=l77 lab=Xsel0_x}
C {lab_pin.sym} 380 1500 0 0 {name=l78 lab=en_b}
C {lab_pin.sym} 420 1530 0 0 {name=l79 lab=sel0}
C {lab_pin.sym} 420 1500 0 0 {name=l80 lab=vdd}
C {nfet.sym} 800 1500 0 0 {name=NXsel0na model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 1470 0 0 {name=l81 lab=sel0}
C {lab_pin.sym} 780 1500 0 0 {name=l82 lab=code0_b}
C {lab_pin.sym} 820 1530 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l84 lab=vss}
C {nfet.sym} 1200 1500 0 0 {name=NXsel0nb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 1470 0 0 {name=l85 lab=sel0}
C {lab_pin.sym} 1180 1500 0 0 {name=l86 lab=en_b}
C {lab_pin.sym} 1220 1530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l88 lab=vss}
C {nfet.sym} 1600 1500 0 0 {name=Ndac1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 1470 0 0 {name=l89 lab=dac1}
C {lab_pin.sym} 1580 1500 0 0 {name=l90 lab=vdac}
C {lab_pin.sym} 1620 1530 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=l92 lab=vss}
C {nfet.sym} 2000 1500 0 0 {name=Nsel1 model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 2020 1470 0 0 {name=l93 lab=isink}
C {lab_pin.sym} 1980 1500 0 0 {name=l94 lab=sel1}
C {lab_pin.sym} 2020 1530 0 0 {name=l95 lab=dac1}
C {lab_pin.sym} 2020 1500 0 0 {name=l96 lab=vss}
C {pfet.sym} 0 1800 0 0 {name=NIcode1p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=offset_code1}
C {lab_pin.sym} 20 1830 0 0 {name=l99 lab=code1_b}
C {lab_pin.sym} 20 1800 0 0 {name=l100 lab=vdd}
C {nfet.sym} 400 1800 0 0 {name=NIcode1n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 1770 0 0 {name=l101 lab=code1_b}
C {lab_pin.sym} 380 1800 0 0 {name=l102 lab=offset_code1}
C {lab_pin.sym} 420 1830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l104 lab=vss}
C {pfet.sym} 800 1800 0 0 {name=NXsel1pa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 1770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l106 lab=code1_b}
C {lab_pin.sym} 820 1830 0 0 {name=l107 lab=Xsel1_x}
C {lab_pin.sym} 820 1800 0 0 {name=l108 lab=vdd}
C {pfet.sym} 1200 1800 0 0 {name=NXsel1pb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 1770 0 0 {name=l109 lab=Xsel1_x}
C {lab_pin.sym} 1180 1800 0 0 {name=l110 lab=en_b}
C {lab_pin.sym} 1220 1830 0 0 {name=l111 lab=sel1}
C {lab_pin.sym} 1220 1800 0 0 {name=l112 lab=vdd}
C {nfet.sym} 1600 1800 0 0 {name=NXsel1na model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 1770 0 0 {name=l113 lab=sel1}
C {lab_pin.sym} 1580 1800 0 0 {name=l114 lab=code1_b}
C {lab_pin.sym} 1620 1830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l116 lab=vss}
C {nfet.sym} 2000 1800 0 0 {name=NXsel1nb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 1770 0 0 {name=l117 lab=sel1}
C {lab_pin.sym} 1980 1800 0 0 {name=l118 lab=en_b}
C {lab_pin.sym} 2020 1830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l120 lab=vss}
C {nfet.sym} 0 2100 0 0 {name=Ndac2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 2070 0 0 {name=l121 lab=dac2}
C {lab_pin.sym} -20 2100 0 0 {name=l122 lab=vdac}
C {lab_pin.sym} 20 2130 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l124 lab=vss}
C {nfet.sym} 400 2100 0 0 {name=Nsel2 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 420 2070 0 0 {name=l125 lab=isink}
C {lab_pin.sym} 380 2100 0 0 {name=l126 lab=sel2}
C {lab_pin.sym} 420 2130 0 0 {name=l127 lab=dac2}
C {lab_pin.sym} 420 2100 0 0 {name=l128 lab=vss}
C {pfet.sym} 800 2100 0 0 {name=NIcode2p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 2070 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 780 2100 0 0 {name=l130 lab=offset_code2}
C {lab_pin.sym} 820 2130 0 0 {name=l131 lab=code2_b}
C {lab_pin.sym} 820 2100 0 0 {name=l132 lab=vdd}
C {nfet.sym} 1200 2100 0 0 {name=NIcode2n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 2070 0 0 {name=l133 lab=code2_b}
C {lab_pin.sym} 1180 2100 0 0 {name=l134 lab=offset_code2}
C {lab_pin.sym} 1220 2130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l136 lab=vss}
C {pfet.sym} 1600 2100 0 0 {name=NXsel2pa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 2070 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1580 2100 0 0 {name=l138 lab=code2_b}
C {lab_pin.sym} 1620 2130 0 0 {name=l139 lab=Xsel2_x}
C {lab_pin.sym} 1620 2100 0 0 {name=l140 lab=vdd}
C {pfet.sym} 2000 2100 0 0 {name=NXsel2pb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 2070 0 0 {name=l141 lab=Xsel2_x}
C {lab_pin.sym} 1980 2100 0 0 {name=l142 lab=en_b}
C {lab_pin.sym} 2020 2130 0 0 {name=l143 lab=sel2}
C {lab_pin.sym} 2020 2100 0 0 {name=l144 lab=vdd}
C {nfet.sym} 0 2400 0 0 {name=NXsel2na model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=l145 lab=sel2}
C {lab_pin.sym} -20 2400 0 0 {name=l146 lab=code2_b}
C {lab_pin.sym} 20 2430 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l148 lab=vss}
C {nfet.sym} 400 2400 0 0 {name=NXsel2nb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 2370 0 0 {name=l149 lab=sel2}
C {lab_pin.sym} 380 2400 0 0 {name=l150 lab=en_b}
C {lab_pin.sym} 420 2430 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l152 lab=vss}
C {nfet.sym} 800 2400 0 0 {name=Ndac3 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 820 2370 0 0 {name=l153 lab=dac3}
C {lab_pin.sym} 780 2400 0 0 {name=l154 lab=vdac}
C {lab_pin.sym} 820 2430 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l156 lab=vss}
C {nfet.sym} 1200 2400 0 0 {name=Nsel3 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 1220 2370 0 0 {name=l157 lab=isink}
C {lab_pin.sym} 1180 2400 0 0 {name=l158 lab=sel3}
C {lab_pin.sym} 1220 2430 0 0 {name=l159 lab=dac3}
C {lab_pin.sym} 1220 2400 0 0 {name=l160 lab=vss}
C {pfet.sym} 1600 2400 0 0 {name=NIcode3p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 2370 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1580 2400 0 0 {name=l162 lab=offset_code3}
C {lab_pin.sym} 1620 2430 0 0 {name=l163 lab=code3_b}
C {lab_pin.sym} 1620 2400 0 0 {name=l164 lab=vdd}
C {nfet.sym} 2000 2400 0 0 {name=NIcode3n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 2370 0 0 {name=l165 lab=code3_b}
C {lab_pin.sym} 1980 2400 0 0 {name=l166 lab=offset_code3}
C {lab_pin.sym} 2020 2430 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l168 lab=vss}
C {pfet.sym} 0 2700 0 0 {name=NXsel3pa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 2670 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l170 lab=code3_b}
C {lab_pin.sym} 20 2730 0 0 {name=l171 lab=Xsel3_x}
C {lab_pin.sym} 20 2700 0 0 {name=l172 lab=vdd}
C {pfet.sym} 400 2700 0 0 {name=NXsel3pb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 2670 0 0 {name=l173 lab=Xsel3_x}
C {lab_pin.sym} 380 2700 0 0 {name=l174 lab=en_b}
C {lab_pin.sym} 420 2730 0 0 {name=l175 lab=sel3}
C {lab_pin.sym} 420 2700 0 0 {name=l176 lab=vdd}
C {nfet.sym} 800 2700 0 0 {name=NXsel3na model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 2670 0 0 {name=l177 lab=sel3}
C {lab_pin.sym} 780 2700 0 0 {name=l178 lab=code3_b}
C {lab_pin.sym} 820 2730 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 820 2700 0 0 {name=l180 lab=vss}
C {nfet.sym} 1200 2700 0 0 {name=NXsel3nb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 2670 0 0 {name=l181 lab=sel3}
C {lab_pin.sym} 1180 2700 0 0 {name=l182 lab=en_b}
C {lab_pin.sym} 1220 2730 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1220 2700 0 0 {name=l184 lab=vss}
C {nfet.sym} 1600 2700 0 0 {name=Ndac4 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1620 2670 0 0 {name=l185 lab=dac4}
C {lab_pin.sym} 1580 2700 0 0 {name=l186 lab=vdac}
C {lab_pin.sym} 1620 2730 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1620 2700 0 0 {name=l188 lab=vss}
C {nfet.sym} 2000 2700 0 0 {name=Nsel4 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 2020 2670 0 0 {name=l189 lab=isink}
C {lab_pin.sym} 1980 2700 0 0 {name=l190 lab=sel4}
C {lab_pin.sym} 2020 2730 0 0 {name=l191 lab=dac4}
C {lab_pin.sym} 2020 2700 0 0 {name=l192 lab=vss}
C {pfet.sym} 0 3000 0 0 {name=NIcode4p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l194 lab=offset_code4}
C {lab_pin.sym} 20 3030 0 0 {name=l195 lab=code4_b}
C {lab_pin.sym} 20 3000 0 0 {name=l196 lab=vdd}
C {nfet.sym} 400 3000 0 0 {name=NIcode4n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 2970 0 0 {name=l197 lab=code4_b}
C {lab_pin.sym} 380 3000 0 0 {name=l198 lab=offset_code4}
C {lab_pin.sym} 420 3030 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 420 3000 0 0 {name=l200 lab=vss}
C {pfet.sym} 800 3000 0 0 {name=NXsel4pa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 2970 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 780 3000 0 0 {name=l202 lab=code4_b}
C {lab_pin.sym} 820 3030 0 0 {name=l203 lab=Xsel4_x}
C {lab_pin.sym} 820 3000 0 0 {name=l204 lab=vdd}
C {pfet.sym} 1200 3000 0 0 {name=NXsel4pb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 2970 0 0 {name=l205 lab=Xsel4_x}
C {lab_pin.sym} 1180 3000 0 0 {name=l206 lab=en_b}
C {lab_pin.sym} 1220 3030 0 0 {name=l207 lab=sel4}
C {lab_pin.sym} 1220 3000 0 0 {name=l208 lab=vdd}
C {nfet.sym} 1600 3000 0 0 {name=NXsel4na model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 2970 0 0 {name=l209 lab=sel4}
C {lab_pin.sym} 1580 3000 0 0 {name=l210 lab=code4_b}
C {lab_pin.sym} 1620 3030 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1620 3000 0 0 {name=l212 lab=vss}
C {nfet.sym} 2000 3000 0 0 {name=NXsel4nb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 2970 0 0 {name=l213 lab=sel4}
C {lab_pin.sym} 1980 3000 0 0 {name=l214 lab=en_b}
C {lab_pin.sym} 2020 3030 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2020 3000 0 0 {name=l216 lab=vss}
C {nfet.sym} 0 3300 0 0 {name=Ndac5 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 20 3270 0 0 {name=l217 lab=dac5}
C {lab_pin.sym} -20 3300 0 0 {name=l218 lab=vdac}
C {lab_pin.sym} 20 3330 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 20 3300 0 0 {name=l220 lab=vss}
C {nfet.sym} 400 3300 0 0 {name=Nsel5 model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 420 3270 0 0 {name=l221 lab=isink}
C {lab_pin.sym} 380 3300 0 0 {name=l222 lab=sel5}
C {lab_pin.sym} 420 3330 0 0 {name=l223 lab=dac5}
C {lab_pin.sym} 420 3300 0 0 {name=l224 lab=vss}
C {pfet.sym} 800 3300 0 0 {name=NIcode5p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 3270 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 780 3300 0 0 {name=l226 lab=offset_code5}
C {lab_pin.sym} 820 3330 0 0 {name=l227 lab=code5_b}
C {lab_pin.sym} 820 3300 0 0 {name=l228 lab=vdd}
C {nfet.sym} 1200 3300 0 0 {name=NIcode5n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 3270 0 0 {name=l229 lab=code5_b}
C {lab_pin.sym} 1180 3300 0 0 {name=l230 lab=offset_code5}
C {lab_pin.sym} 1220 3330 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1220 3300 0 0 {name=l232 lab=vss}
C {pfet.sym} 1600 3300 0 0 {name=NXsel5pa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 3270 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1580 3300 0 0 {name=l234 lab=code5_b}
C {lab_pin.sym} 1620 3330 0 0 {name=l235 lab=Xsel5_x}
C {lab_pin.sym} 1620 3300 0 0 {name=l236 lab=vdd}
C {pfet.sym} 2000 3300 0 0 {name=NXsel5pb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 3270 0 0 {name=l237 lab=Xsel5_x}
C {lab_pin.sym} 1980 3300 0 0 {name=l238 lab=en_b}
C {lab_pin.sym} 2020 3330 0 0 {name=l239 lab=sel5}
C {lab_pin.sym} 2020 3300 0 0 {name=l240 lab=vdd}
C {nfet.sym} 0 3600 0 0 {name=NXsel5na model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 3570 0 0 {name=l241 lab=sel5}
C {lab_pin.sym} -20 3600 0 0 {name=l242 lab=code5_b}
C {lab_pin.sym} 20 3630 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l244 lab=vss}
C {nfet.sym} 400 3600 0 0 {name=NXsel5nb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 3570 0 0 {name=l245 lab=sel5}
C {lab_pin.sym} 380 3600 0 0 {name=l246 lab=en_b}
C {lab_pin.sym} 420 3630 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 420 3600 0 0 {name=l248 lab=vss}
C {nfet.sym} 800 3600 0 0 {name=Ndac6 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 820 3570 0 0 {name=l249 lab=dac6}
C {lab_pin.sym} 780 3600 0 0 {name=l250 lab=vdac}
C {lab_pin.sym} 820 3630 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 820 3600 0 0 {name=l252 lab=vss}
T {128 uA} 840 3530 0 0 0.2 0.2 {}
C {nfet.sym} 1200 3600 0 0 {name=Nsel6 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 1220 3570 0 0 {name=l253 lab=isink}
C {lab_pin.sym} 1180 3600 0 0 {name=l254 lab=sel6}
C {lab_pin.sym} 1220 3630 0 0 {name=l255 lab=dac6}
C {lab_pin.sym} 1220 3600 0 0 {name=l256 lab=vss}
C {pfet.sym} 1600 3600 0 0 {name=NIcode6p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 3570 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1580 3600 0 0 {name=l258 lab=offset_code6}
C {lab_pin.sym} 1620 3630 0 0 {name=l259 lab=code6_b}
C {lab_pin.sym} 1620 3600 0 0 {name=l260 lab=vdd}
C {nfet.sym} 2000 3600 0 0 {name=NIcode6n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 3570 0 0 {name=l261 lab=code6_b}
C {lab_pin.sym} 1980 3600 0 0 {name=l262 lab=offset_code6}
C {lab_pin.sym} 2020 3630 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 2020 3600 0 0 {name=l264 lab=vss}
C {pfet.sym} 0 3900 0 0 {name=NXsel6pa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 3870 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} -20 3900 0 0 {name=l266 lab=code6_b}
C {lab_pin.sym} 20 3930 0 0 {name=l267 lab=Xsel6_x}
C {lab_pin.sym} 20 3900 0 0 {name=l268 lab=vdd}
C {pfet.sym} 400 3900 0 0 {name=NXsel6pb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 3870 0 0 {name=l269 lab=Xsel6_x}
C {lab_pin.sym} 380 3900 0 0 {name=l270 lab=en_b}
C {lab_pin.sym} 420 3930 0 0 {name=l271 lab=sel6}
C {lab_pin.sym} 420 3900 0 0 {name=l272 lab=vdd}
C {nfet.sym} 800 3900 0 0 {name=NXsel6na model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 3870 0 0 {name=l273 lab=sel6}
C {lab_pin.sym} 780 3900 0 0 {name=l274 lab=code6_b}
C {lab_pin.sym} 820 3930 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 820 3900 0 0 {name=l276 lab=vss}
C {nfet.sym} 1200 3900 0 0 {name=NXsel6nb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 3870 0 0 {name=l277 lab=sel6}
C {lab_pin.sym} 1180 3900 0 0 {name=l278 lab=en_b}
C {lab_pin.sym} 1220 3930 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1220 3900 0 0 {name=l280 lab=vss}
T {trim loop gm cell} -20 4170 0 0 0.3 0.3 {}
C {nfet.sym} 0 4300 0 0 {name=Ngtail model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 4270 0 0 {name=l281 lab=gtail}
C {lab_pin.sym} -20 4300 0 0 {name=l282 lab=ibias}
C {lab_pin.sym} 20 4330 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 20 4300 0 0 {name=l284 lab=vss}
T {2 uA, so the loop stays under 1 MHz with the stronger trim pair} 40 4230 0 0 0.2 0.2 {}
C {nfet.sym} 400 4300 0 0 {name=Ngp model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 420 4270 0 0 {name=l285 lab=gd}
C {lab_pin.sym} 380 4300 0 0 {name=l286 lab=outp}
C {lab_pin.sym} 420 4330 0 0 {name=l287 lab=gps}
C {lab_pin.sym} 420 4300 0 0 {name=l288 lab=vss}
T {rvt keeps the tail low so gout can reach the trim range} 440 4230 0 0 0.2 0.2 {}
C {nfet.sym} 800 4300 0 0 {name=Ngp2 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 820 4270 0 0 {name=l289 lab=gps}
C {lab_pin.sym} 780 4300 0 0 {name=l290 lab=outp}
C {lab_pin.sym} 820 4330 0 0 {name=l291 lab=gps2}
C {lab_pin.sym} 820 4300 0 0 {name=l292 lab=vss}
T {four in series for output resistance and loop gain} 840 4230 0 0 0.2 0.2 {}
C {nfet.sym} 1200 4300 0 0 {name=Ngn model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 1220 4270 0 0 {name=l293 lab=gout}
C {lab_pin.sym} 1180 4300 0 0 {name=l294 lab=outn}
C {lab_pin.sym} 1220 4330 0 0 {name=l295 lab=gns}
C {lab_pin.sym} 1220 4300 0 0 {name=l296 lab=vss}
C {nfet.sym} 1600 4300 0 0 {name=Ngn2 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 1620 4270 0 0 {name=l297 lab=gns}
C {lab_pin.sym} 1580 4300 0 0 {name=l298 lab=outn}
C {lab_pin.sym} 1620 4330 0 0 {name=l299 lab=gns2}
C {lab_pin.sym} 1620 4300 0 0 {name=l300 lab=vss}
C {pfet.sym} 2000 4300 0 0 {name=Ngdiode model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 2020 4270 0 0 {name=l301 lab=gdm}
C {lab_pin.sym} 1980 4300 0 0 {name=l302 lab=gd}
C {lab_pin.sym} 2020 4330 0 0 {name=l303 lab=gd}
C {lab_pin.sym} 2020 4300 0 0 {name=l304 lab=vdd}
C {pfet.sym} 0 4600 0 0 {name=Ngdiode2 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 4570 0 0 {name=l305 lab=gdm2}
C {lab_pin.sym} -20 4600 0 0 {name=l306 lab=gd}
C {lab_pin.sym} 20 4630 0 0 {name=l307 lab=gdm}
C {lab_pin.sym} 20 4600 0 0 {name=l308 lab=vdd}
C {pfet.sym} 400 4600 0 0 {name=Ngmirror model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 420 4570 0 0 {name=l309 lab=gom}
C {lab_pin.sym} 380 4600 0 0 {name=l310 lab=gd}
C {lab_pin.sym} 420 4630 0 0 {name=l311 lab=gout}
C {lab_pin.sym} 420 4600 0 0 {name=l312 lab=vdd}
C {pfet.sym} 800 4600 0 0 {name=Ngmirror2 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 820 4570 0 0 {name=l313 lab=gom2}
C {lab_pin.sym} 780 4600 0 0 {name=l314 lab=gd}
C {lab_pin.sym} 820 4630 0 0 {name=l315 lab=gom}
C {lab_pin.sym} 820 4600 0 0 {name=l316 lab=vdd}
C {nfet.sym} 1200 4600 0 0 {name=Ngp3 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 1220 4570 0 0 {name=l525 lab=gps2}
C {lab_pin.sym} 1180 4600 0 0 {name=l526 lab=outp}
C {lab_pin.sym} 1220 4630 0 0 {name=l527 lab=gps3}
C {lab_pin.sym} 1220 4600 0 0 {name=l528 lab=vss}
C {nfet.sym} 1600 4600 0 0 {name=Ngp4 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 1620 4570 0 0 {name=l529 lab=gps3}
C {lab_pin.sym} 1580 4600 0 0 {name=l530 lab=outp}
C {lab_pin.sym} 1620 4630 0 0 {name=l531 lab=gtail}
C {lab_pin.sym} 1620 4600 0 0 {name=l532 lab=vss}
C {nfet.sym} 2000 4600 0 0 {name=Ngn3 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 2020 4570 0 0 {name=l533 lab=gns2}
C {lab_pin.sym} 1980 4600 0 0 {name=l534 lab=outn}
C {lab_pin.sym} 2020 4630 0 0 {name=l535 lab=gns3}
C {lab_pin.sym} 2020 4600 0 0 {name=l536 lab=vss}
C {nfet.sym} 2400 4300 0 0 {name=Ngn4 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 2420 4270 0 0 {name=l537 lab=gns3}
C {lab_pin.sym} 2380 4300 0 0 {name=l538 lab=outn}
C {lab_pin.sym} 2420 4330 0 0 {name=l539 lab=gtail}
C {lab_pin.sym} 2420 4300 0 0 {name=l540 lab=vss}
C {pfet.sym} 2400 4600 0 0 {name=Ngdiode3 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 2420 4570 0 0 {name=l541 lab=gdm3}
C {lab_pin.sym} 2380 4600 0 0 {name=l542 lab=gd}
C {lab_pin.sym} 2420 4630 0 0 {name=l543 lab=gdm2}
C {lab_pin.sym} 2420 4600 0 0 {name=l544 lab=vdd}
C {pfet.sym} 2800 4300 0 0 {name=Ngdiode4 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 2820 4270 0 0 {name=l545 lab=vdd}
C {lab_pin.sym} 2780 4300 0 0 {name=l546 lab=gd}
C {lab_pin.sym} 2820 4330 0 0 {name=l547 lab=gdm3}
C {lab_pin.sym} 2820 4300 0 0 {name=l548 lab=vdd}
C {pfet.sym} 2800 4600 0 0 {name=Ngmirror3 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 2820 4570 0 0 {name=l549 lab=gom3}
C {lab_pin.sym} 2780 4600 0 0 {name=l550 lab=gd}
C {lab_pin.sym} 2820 4630 0 0 {name=l551 lab=gom2}
C {lab_pin.sym} 2820 4600 0 0 {name=l552 lab=vdd}
C {pfet.sym} 3200 4300 0 0 {name=Ngmirror4 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 3220 4270 0 0 {name=l553 lab=vdd}
C {lab_pin.sym} 3180 4300 0 0 {name=l554 lab=gd}
C {lab_pin.sym} 3220 4330 0 0 {name=l555 lab=gom3}
C {lab_pin.sym} 3220 4300 0 0 {name=l556 lab=vdd}
T {hold switch and buffered middle} -20 4870 0 0 0.3 0.3 {}
C {nfet.sym} 0 5000 0 0 {name=Nt1n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 4970 0 0 {name=l317 lab=mid}
C {lab_pin.sym} -20 5000 0 0 {name=l318 lab=hold_b}
C {lab_pin.sym} 20 5030 0 0 {name=l319 lab=gout}
C {lab_pin.sym} 20 5000 0 0 {name=l320 lab=vss}
T {T-switch, one fin for low leakage} 40 4930 0 0 0.2 0.2 {}
C {pfet.sym} 400 5000 0 0 {name=Nt1p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 4970 0 0 {name=l321 lab=gout}
C {lab_pin.sym} 380 5000 0 0 {name=l322 lab=hold}
C {lab_pin.sym} 420 5030 0 0 {name=l323 lab=mid}
C {lab_pin.sym} 420 5000 0 0 {name=l324 lab=vdd}
C {nfet.sym} 800 5000 0 0 {name=Nt2n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 4970 0 0 {name=l325 lab=trim}
C {lab_pin.sym} 780 5000 0 0 {name=l326 lab=hold_b}
C {lab_pin.sym} 820 5030 0 0 {name=l327 lab=mid}
C {lab_pin.sym} 820 5000 0 0 {name=l328 lab=vss}
C {pfet.sym} 1200 5000 0 0 {name=Nt2p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 4970 0 0 {name=l329 lab=mid}
C {lab_pin.sym} 1180 5000 0 0 {name=l330 lab=hold}
C {lab_pin.sym} 1220 5030 0 0 {name=l331 lab=trim}
C {lab_pin.sym} 1220 5000 0 0 {name=l332 lab=vdd}
C {capa.sym} 1600 5000 0 0 {name=Ctrim value="\{7p*cscale\}"}
C {lab_pin.sym} 1600 4970 0 0 {name=l333 lab=trim}
C {lab_pin.sym} 1600 5030 0 0 {name=l334 lab=vss}
T {keeps the loop under 1 MHz at ff_m20c} 1620 4930 0 0 0.2 0.2 {}
C {pfet.sym} 2000 5000 0 0 {name=Nbon model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 4970 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 1980 5000 0 0 {name=l336 lab=hold_b}
C {lab_pin.sym} 2020 5030 0 0 {name=l337 lab=bres}
C {lab_pin.sym} 2020 5000 0 0 {name=l338 lab=vdd}
T {buffer runs only while held} 2040 4930 0 0 0.2 0.2 {}
C {res.sym} 0 5300 0 0 {name=Rbuf value="\{1Meg*rscale\}"}
C {lab_pin.sym} 0 5270 0 0 {name=l339 lab=bres}
C {lab_pin.sym} 0 5330 0 0 {name=l340 lab=bbias}
T {about 0.4 uA, no ibias needed in idle} 20 5230 0 0 0.2 0.2 {}
C {nfet.sym} 400 5300 0 0 {name=Nbdiode model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 5270 0 0 {name=l341 lab=bbias}
C {lab_pin.sym} 380 5300 0 0 {name=l342 lab=bbias}
C {lab_pin.sym} 420 5330 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 420 5300 0 0 {name=l344 lab=vss}
C {nfet.sym} 800 5300 0 0 {name=Nbtail model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 5270 0 0 {name=l345 lab=btail}
C {lab_pin.sym} 780 5300 0 0 {name=l346 lab=bbias}
C {lab_pin.sym} 820 5330 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 820 5300 0 0 {name=l348 lab=vss}
C {nfet.sym} 1200 5300 0 0 {name=Nbp model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 5270 0 0 {name=l349 lab=bd}
C {lab_pin.sym} 1180 5300 0 0 {name=l350 lab=trim}
C {lab_pin.sym} 1220 5330 0 0 {name=l351 lab=btail}
C {lab_pin.sym} 1220 5300 0 0 {name=l352 lab=vss}
T {unity-gain follower of the trim voltage} 1240 5230 0 0 0.2 0.2 {}
C {nfet.sym} 1600 5300 0 0 {name=Nbn model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 5270 0 0 {name=l353 lab=mid}
C {lab_pin.sym} 1580 5300 0 0 {name=l354 lab=mid}
C {lab_pin.sym} 1620 5330 0 0 {name=l355 lab=btail}
C {lab_pin.sym} 1620 5300 0 0 {name=l356 lab=vss}
C {pfet.sym} 2000 5300 0 0 {name=Nbdio model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 5270 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 1980 5300 0 0 {name=l358 lab=bd}
C {lab_pin.sym} 2020 5330 0 0 {name=l359 lab=bd}
C {lab_pin.sym} 2020 5300 0 0 {name=l360 lab=vdd}
C {pfet.sym} 0 5600 0 0 {name=Nbmir model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 5570 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} -20 5600 0 0 {name=l362 lab=bd}
C {lab_pin.sym} 20 5630 0 0 {name=l363 lab=mid}
C {lab_pin.sym} 20 5600 0 0 {name=l364 lab=vdd}
T {trim current} -20 5870 0 0 0.3 0.3 {}
C {pfet.sym} 0 6000 0 0 {name=Nvt_on model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 5970 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} -20 6000 0 0 {name=l366 lab=en_b}
C {lab_pin.sym} 20 6030 0 0 {name=l367 lab=vtrt}
C {lab_pin.sym} 20 6000 0 0 {name=l368 lab=vdd}
T {switch on the top, so vtr falls and side b is off when disabled} 40 5930 0 0 0.2 0.2 {}
C {res.sym} 400 6000 0 0 {name=Rvt1 value="\{180k*rscale\}"}
C {lab_pin.sym} 400 5970 0 0 {name=l369 lab=vtrt}
C {lab_pin.sym} 400 6030 0 0 {name=l370 lab=vtr}
T {trim reference near 0.63 vdd, mid range of the gm cell} 420 5930 0 0 0.2 0.2 {}
C {res.sym} 800 6000 0 0 {name=Rvt2 value="\{310k*rscale\}"}
C {lab_pin.sym} 800 5970 0 0 {name=l371 lab=vtr}
C {lab_pin.sym} 800 6030 0 0 {name=l372 lab=vss}
C {nfet.sym} 1200 6000 0 0 {name=Ntt1 model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 1220 5970 0 0 {name=l373 lab=tt1}
C {lab_pin.sym} 1180 6000 0 0 {name=l374 lab=ibias}
C {lab_pin.sym} 1220 6030 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 1220 6000 0 0 {name=l376 lab=vss}
T {two in series give about 12 uA, twice the old gm for loop gain} 1240 5930 0 0 0.2 0.2 {}
C {nfet.sym} 1600 6000 0 0 {name=Ntt2 model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 1620 5970 0 0 {name=l377 lab=ttail}
C {lab_pin.sym} 1580 6000 0 0 {name=l378 lab=ibias}
C {lab_pin.sym} 1620 6030 0 0 {name=l379 lab=tt1}
C {lab_pin.sym} 1620 6000 0 0 {name=l380 lab=vss}
C {nfet.sym} 2000 6000 0 0 {name=Nta model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 2020 5970 0 0 {name=l381 lab=isink}
C {lab_pin.sym} 1980 6000 0 0 {name=l382 lab=trim}
C {lab_pin.sym} 2020 6030 0 0 {name=l383 lab=ttail}
C {lab_pin.sym} 2020 6000 0 0 {name=l384 lab=vss}
T {more trim voltage, more sink} 2040 5930 0 0 0.2 0.2 {}
C {nfet.sym} 0 6300 0 0 {name=Ntb model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 20 6270 0 0 {name=l385 lab=tb}
C {lab_pin.sym} -20 6300 0 0 {name=l386 lab=vtr}
C {lab_pin.sym} 20 6330 0 0 {name=l387 lab=ttail}
C {lab_pin.sym} 20 6300 0 0 {name=l388 lab=vss}
C {pfet.sym} 400 6300 0 0 {name=Ntbd model=pmos_lvt l=21n nfin=5}
C {lab_pin.sym} 420 6270 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} 380 6300 0 0 {name=l390 lab=tb}
C {lab_pin.sym} 420 6330 0 0 {name=l391 lab=tb}
C {lab_pin.sym} 420 6300 0 0 {name=l392 lab=vdd}
C {pfet.sym} 800 6300 0 0 {name=Ntbm model=pmos_lvt l=21n nfin=5}
C {lab_pin.sym} 820 6270 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 780 6300 0 0 {name=l394 lab=tb}
C {lab_pin.sym} 820 6330 0 0 {name=l395 lab=isink}
C {lab_pin.sym} 820 6300 0 0 {name=l396 lab=vdd}
T {returns side b so the trim is +-12 uA about zero} 840 6230 0 0 0.2 0.2 {}
T {enable and hold inverters} -20 6570 0 0 0.3 0.3 {}
C {pfet.sym} 0 6700 0 0 {name=NIenp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 6670 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} -20 6700 0 0 {name=l398 lab=en}
C {lab_pin.sym} 20 6730 0 0 {name=l399 lab=en_b}
C {lab_pin.sym} 20 6700 0 0 {name=l400 lab=vdd}
C {nfet.sym} 400 6700 0 0 {name=NIenn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 6670 0 0 {name=l401 lab=en_b}
C {lab_pin.sym} 380 6700 0 0 {name=l402 lab=en}
C {lab_pin.sym} 420 6730 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 420 6700 0 0 {name=l404 lab=vss}
C {pfet.sym} 800 6700 0 0 {name=NIholdp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 6670 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 780 6700 0 0 {name=l406 lab=hold}
C {lab_pin.sym} 820 6730 0 0 {name=l407 lab=hold_b}
C {lab_pin.sym} 820 6700 0 0 {name=l408 lab=vdd}
C {nfet.sym} 1200 6700 0 0 {name=NIholdn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 6670 0 0 {name=l409 lab=hold_b}
C {lab_pin.sym} 1180 6700 0 0 {name=l410 lab=hold}
C {lab_pin.sym} 1220 6730 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 1220 6700 0 0 {name=l412 lab=vss}
T {wire loads} -20 6970 0 0 0.3 0.3 {}
C {capa.sym} 0 7100 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7070 0 0 {name=l413 lab=outp}
C {lab_pin.sym} 0 7130 0 0 {name=l414 lab=vss}
C {capa.sym} 160 7100 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 7070 0 0 {name=l415 lab=outn}
C {lab_pin.sym} 160 7130 0 0 {name=l416 lab=vss}
C {capa.sym} 320 7100 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 7070 0 0 {name=l417 lab=Xsel0_x}
C {lab_pin.sym} 320 7130 0 0 {name=l418 lab=vss}
C {capa.sym} 480 7100 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 7070 0 0 {name=l419 lab=dac0}
C {lab_pin.sym} 480 7130 0 0 {name=l420 lab=vss}
C {capa.sym} 640 7100 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 7070 0 0 {name=l421 lab=sel0}
C {lab_pin.sym} 640 7130 0 0 {name=l422 lab=vss}
C {capa.sym} 800 7100 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 7070 0 0 {name=l423 lab=code0_b}
C {lab_pin.sym} 800 7130 0 0 {name=l424 lab=vss}
C {capa.sym} 960 7100 0 0 {name=Cw7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 7070 0 0 {name=l425 lab=Xsel1_x}
C {lab_pin.sym} 960 7130 0 0 {name=l426 lab=vss}
C {capa.sym} 1120 7100 0 0 {name=Cw8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 7070 0 0 {name=l427 lab=dac1}
C {lab_pin.sym} 1120 7130 0 0 {name=l428 lab=vss}
C {capa.sym} 1280 7100 0 0 {name=Cw9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 7070 0 0 {name=l429 lab=sel1}
C {lab_pin.sym} 1280 7130 0 0 {name=l430 lab=vss}
C {capa.sym} 1440 7100 0 0 {name=Cw10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 7070 0 0 {name=l431 lab=code1_b}
C {lab_pin.sym} 1440 7130 0 0 {name=l432 lab=vss}
C {capa.sym} 0 7260 0 0 {name=Cw11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7230 0 0 {name=l433 lab=Xsel2_x}
C {lab_pin.sym} 0 7290 0 0 {name=l434 lab=vss}
C {capa.sym} 160 7260 0 0 {name=Cw12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 7230 0 0 {name=l435 lab=dac2}
C {lab_pin.sym} 160 7290 0 0 {name=l436 lab=vss}
C {capa.sym} 320 7260 0 0 {name=Cw13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 7230 0 0 {name=l437 lab=sel2}
C {lab_pin.sym} 320 7290 0 0 {name=l438 lab=vss}
C {capa.sym} 480 7260 0 0 {name=Cw14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 7230 0 0 {name=l439 lab=code2_b}
C {lab_pin.sym} 480 7290 0 0 {name=l440 lab=vss}
C {capa.sym} 640 7260 0 0 {name=Cw15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 7230 0 0 {name=l441 lab=Xsel3_x}
C {lab_pin.sym} 640 7290 0 0 {name=l442 lab=vss}
C {capa.sym} 800 7260 0 0 {name=Cw16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 7230 0 0 {name=l443 lab=dac3}
C {lab_pin.sym} 800 7290 0 0 {name=l444 lab=vss}
C {capa.sym} 960 7260 0 0 {name=Cw17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 7230 0 0 {name=l445 lab=sel3}
C {lab_pin.sym} 960 7290 0 0 {name=l446 lab=vss}
C {capa.sym} 1120 7260 0 0 {name=Cw18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 7230 0 0 {name=l447 lab=code3_b}
C {lab_pin.sym} 1120 7290 0 0 {name=l448 lab=vss}
C {capa.sym} 1280 7260 0 0 {name=Cw19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 7230 0 0 {name=l449 lab=Xsel4_x}
C {lab_pin.sym} 1280 7290 0 0 {name=l450 lab=vss}
C {capa.sym} 1440 7260 0 0 {name=Cw20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 7230 0 0 {name=l451 lab=dac4}
C {lab_pin.sym} 1440 7290 0 0 {name=l452 lab=vss}
C {capa.sym} 0 7420 0 0 {name=Cw21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7390 0 0 {name=l453 lab=sel4}
C {lab_pin.sym} 0 7450 0 0 {name=l454 lab=vss}
C {capa.sym} 160 7420 0 0 {name=Cw22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 7390 0 0 {name=l455 lab=code4_b}
C {lab_pin.sym} 160 7450 0 0 {name=l456 lab=vss}
C {capa.sym} 320 7420 0 0 {name=Cw23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 7390 0 0 {name=l457 lab=Xsel5_x}
C {lab_pin.sym} 320 7450 0 0 {name=l458 lab=vss}
C {capa.sym} 480 7420 0 0 {name=Cw24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 7390 0 0 {name=l459 lab=dac5}
C {lab_pin.sym} 480 7450 0 0 {name=l460 lab=vss}
C {capa.sym} 640 7420 0 0 {name=Cw25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 7390 0 0 {name=l461 lab=sel5}
C {lab_pin.sym} 640 7450 0 0 {name=l462 lab=vss}
C {capa.sym} 800 7420 0 0 {name=Cw26 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 7390 0 0 {name=l463 lab=code5_b}
C {lab_pin.sym} 800 7450 0 0 {name=l464 lab=vss}
C {capa.sym} 960 7420 0 0 {name=Cw27 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 7390 0 0 {name=l465 lab=Xsel6_x}
C {lab_pin.sym} 960 7450 0 0 {name=l466 lab=vss}
C {capa.sym} 1120 7420 0 0 {name=Cw28 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 7390 0 0 {name=l467 lab=dac6}
C {lab_pin.sym} 1120 7450 0 0 {name=l468 lab=vss}
C {capa.sym} 1280 7420 0 0 {name=Cw29 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 7390 0 0 {name=l469 lab=sel6}
C {lab_pin.sym} 1280 7450 0 0 {name=l470 lab=vss}
C {capa.sym} 1440 7420 0 0 {name=Cw30 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 7390 0 0 {name=l471 lab=code6_b}
C {lab_pin.sym} 1440 7450 0 0 {name=l472 lab=vss}
C {capa.sym} 0 7580 0 0 {name=Cw31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7550 0 0 {name=l473 lab=gps}
C {lab_pin.sym} 0 7610 0 0 {name=l474 lab=vss}
C {capa.sym} 160 7580 0 0 {name=Cw32 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 7550 0 0 {name=l475 lab=gns}
C {lab_pin.sym} 160 7610 0 0 {name=l476 lab=vss}
C {capa.sym} 320 7580 0 0 {name=Cw33 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 7550 0 0 {name=l477 lab=gdm}
C {lab_pin.sym} 320 7610 0 0 {name=l478 lab=vss}
C {capa.sym} 480 7580 0 0 {name=Cw34 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 7550 0 0 {name=l479 lab=gom}
C {lab_pin.sym} 480 7610 0 0 {name=l480 lab=vss}
C {capa.sym} 640 7580 0 0 {name=Cw35 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 7550 0 0 {name=l481 lab=pbias}
C {lab_pin.sym} 640 7610 0 0 {name=l482 lab=vss}
C {capa.sym} 800 7580 0 0 {name=Cw36 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 7550 0 0 {name=l483 lab=sp}
C {lab_pin.sym} 800 7610 0 0 {name=l484 lab=vss}
C {capa.sym} 960 7580 0 0 {name=Cw37 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 7550 0 0 {name=l485 lab=sr}
C {lab_pin.sym} 960 7610 0 0 {name=l486 lab=vss}
C {capa.sym} 1120 7580 0 0 {name=Cw38 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 7550 0 0 {name=l487 lab=tail}
C {lab_pin.sym} 1120 7610 0 0 {name=l488 lab=vss}
C {capa.sym} 1280 7580 0 0 {name=Cw39 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 7550 0 0 {name=l489 lab=vdac}
C {lab_pin.sym} 1280 7610 0 0 {name=l490 lab=vss}
C {capa.sym} 1440 7580 0 0 {name=Cw40 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 7550 0 0 {name=l491 lab=gtail}
C {lab_pin.sym} 1440 7610 0 0 {name=l492 lab=vss}
C {capa.sym} 0 7740 0 0 {name=Cw41 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7710 0 0 {name=l493 lab=gd}
C {lab_pin.sym} 0 7770 0 0 {name=l494 lab=vss}
C {capa.sym} 160 7740 0 0 {name=Cw42 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 7710 0 0 {name=l495 lab=gout}
C {lab_pin.sym} 160 7770 0 0 {name=l496 lab=vss}
C {capa.sym} 320 7740 0 0 {name=Cw43 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 7710 0 0 {name=l497 lab=mid}
C {lab_pin.sym} 320 7770 0 0 {name=l498 lab=vss}
C {capa.sym} 480 7740 0 0 {name=Cw44 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 7710 0 0 {name=l499 lab=trim}
C {lab_pin.sym} 480 7770 0 0 {name=l500 lab=vss}
C {capa.sym} 640 7740 0 0 {name=Cw45 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 7710 0 0 {name=l501 lab=bres}
C {lab_pin.sym} 640 7770 0 0 {name=l502 lab=vss}
C {capa.sym} 800 7740 0 0 {name=Cw46 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 7710 0 0 {name=l503 lab=bbias}
C {lab_pin.sym} 800 7770 0 0 {name=l504 lab=vss}
C {capa.sym} 960 7740 0 0 {name=Cw47 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 7710 0 0 {name=l505 lab=btail}
C {lab_pin.sym} 960 7770 0 0 {name=l506 lab=vss}
C {capa.sym} 1120 7740 0 0 {name=Cw48 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 7710 0 0 {name=l507 lab=bd}
C {lab_pin.sym} 1120 7770 0 0 {name=l508 lab=vss}
C {capa.sym} 1280 7740 0 0 {name=Cw49 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 7710 0 0 {name=l509 lab=vtr}
C {lab_pin.sym} 1280 7770 0 0 {name=l510 lab=vss}
C {capa.sym} 1440 7740 0 0 {name=Cw50 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 7710 0 0 {name=l511 lab=vtrt}
C {lab_pin.sym} 1440 7770 0 0 {name=l512 lab=vss}
C {capa.sym} 0 7900 0 0 {name=Cw51 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 7870 0 0 {name=l513 lab=tt1}
C {lab_pin.sym} 0 7930 0 0 {name=l514 lab=vss}
C {capa.sym} 160 7900 0 0 {name=Cw52 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 7870 0 0 {name=l515 lab=ttail}
C {lab_pin.sym} 160 7930 0 0 {name=l516 lab=vss}
C {capa.sym} 320 7900 0 0 {name=Cw53 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 7870 0 0 {name=l517 lab=tb}
C {lab_pin.sym} 320 7930 0 0 {name=l518 lab=vss}
C {capa.sym} 480 7900 0 0 {name=Cw54 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 7870 0 0 {name=l519 lab=en_b}
C {lab_pin.sym} 480 7930 0 0 {name=l520 lab=vss}
C {capa.sym} 640 7900 0 0 {name=Cw55 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 7870 0 0 {name=l521 lab=hold_b}
C {lab_pin.sym} 640 7930 0 0 {name=l522 lab=vss}
C {capa.sym} 800 7900 0 0 {name=Cw56 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 7870 0 0 {name=l523 lab=isink}
C {lab_pin.sym} 800 7930 0 0 {name=l524 lab=vss}
C {capa.sym} 960 7900 0 0 {name=Cw57 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 7870 0 0 {name=l557 lab=gps2}
C {lab_pin.sym} 960 7930 0 0 {name=l558 lab=vss}
C {capa.sym} 1120 7900 0 0 {name=Cw58 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 7870 0 0 {name=l559 lab=gps3}
C {lab_pin.sym} 1120 7930 0 0 {name=l560 lab=vss}
C {capa.sym} 1280 7900 0 0 {name=Cw59 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 7870 0 0 {name=l561 lab=gns2}
C {lab_pin.sym} 1280 7930 0 0 {name=l562 lab=vss}
C {capa.sym} 1440 7900 0 0 {name=Cw60 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 7870 0 0 {name=l563 lab=gns3}
C {lab_pin.sym} 1440 7930 0 0 {name=l564 lab=vss}
C {capa.sym} 1600 7900 0 0 {name=Cw61 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1600 7870 0 0 {name=l565 lab=gdm2}
C {lab_pin.sym} 1600 7930 0 0 {name=l566 lab=vss}
C {capa.sym} 1760 7900 0 0 {name=Cw62 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 7870 0 0 {name=l567 lab=gdm3}
C {lab_pin.sym} 1760 7930 0 0 {name=l568 lab=vss}
C {capa.sym} 1920 7900 0 0 {name=Cw63 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1920 7870 0 0 {name=l569 lab=gom2}
C {lab_pin.sym} 1920 7930 0 0 {name=l570 lab=vss}
C {capa.sym} 2080 7900 0 0 {name=Cw64 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2080 7870 0 0 {name=l571 lab=gom3}
C {lab_pin.sym} 2080 7930 0 0 {name=l572 lab=vss}
