v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 20 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 40 0 0 {name=p2 lab=inref}
C {opin.sym} 0 60 0 0 {name=p3 lab=outp}
C {opin.sym} 0 80 0 0 {name=p4 lab=outn}
C {iopin.sym} 0 100 0 0 {name=p5 lab=isink}
C {ipin.sym} 0 120 0 0 {name=p6 lab=offset_code6}
C {ipin.sym} 0 140 0 0 {name=p7 lab=offset_code5}
C {ipin.sym} 0 160 0 0 {name=p8 lab=offset_code4}
C {ipin.sym} 0 180 0 0 {name=p9 lab=offset_code3}
C {ipin.sym} 0 200 0 0 {name=p10 lab=offset_code2}
C {ipin.sym} 0 220 0 0 {name=p11 lab=offset_code1}
C {ipin.sym} 0 240 0 0 {name=p12 lab=offset_code0}
C {ipin.sym} 0 260 0 0 {name=p13 lab=hold}
C {ipin.sym} 0 280 0 0 {name=p14 lab=en}
C {iopin.sym} 0 300 0 0 {name=p15 lab=ibias}
C {iopin.sym} 0 320 0 0 {name=p16 lab=vdd}
C {iopin.sym} 0 340 0 0 {name=p17 lab=vss}
C {nmos4.sym} 200 200 0 0 {name=Mbias model=nmos_lvt l=21n extra="nfin=10"}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {20 uA at 2 uA a fin, the DAC unit is one fin} 240 140 0 0 0.2 0.2 {}
C {nmos4.sym} 460 200 0 0 {name=Mbias_off model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 480 170 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 440 200 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 480 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=vss}
T {pulls every mirror gate low when disabled} 500 140 0 0 0.2 0.2 {}
C {nmos4.sym} 720 200 0 0 {name=Mpref model=nmos_lvt l=21n extra="nfin=10"}
C {lab_pin.sym} 740 170 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 700 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 740 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l12 lab=vss}
T {20 uA for the pmos bias line} 760 140 0 0 0.2 0.2 {}
C {pmos4.sym} 980 200 0 0 {name=Mpdiode model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1000 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 960 200 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1000 230 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 1000 200 0 0 {name=l16 lab=vdd}
T {5 uA a fin} 1020 140 0 0 0.2 0.2 {}
C {pmos4.sym} 1240 200 0 0 {name=Mpbias_off model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1260 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1260 230 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 1260 200 0 0 {name=l20 lab=vdd}
T {turns the followers off when disabled} 1280 140 0 0 0.2 0.2 {}
C {pmos4.sym} 1500 200 0 0 {name=Msrcp model=pmos_lvt l=21n extra="nfin=24"}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=vdd}
T {120 uA follower current} 1540 140 0 0 0.2 0.2 {}
C {pmos4.sym} 1760 200 0 0 {name=Mfolp model=pmos_slvt l=21n extra="nfin=48"}
C {lab_pin.sym} 1780 170 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 1740 200 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 1780 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l28 lab=vdd}
T {pmos follower lifts the 0.33 V inverter level by about 0.2 V for the nmos pair} 1800 140 0 0 0.2 0.2 {}
C {pmos4.sym} 2020 200 0 0 {name=Msrcr model=pmos_lvt l=21n extra="nfin=24"}
C {lab_pin.sym} 2040 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2000 200 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 2040 230 0 0 {name=l31 lab=sr}
C {lab_pin.sym} 2040 200 0 0 {name=l32 lab=vdd}
T {120 uA follower current} 2060 140 0 0 0.2 0.2 {}
C {pmos4.sym} 200 440 0 0 {name=Mfolr model=pmos_slvt l=21n extra="nfin=48"}
C {lab_pin.sym} 220 410 0 0 {name=l33 lab=sr}
C {lab_pin.sym} 180 440 0 0 {name=l34 lab=inref}
C {lab_pin.sym} 220 470 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 440 0 0 {name=l36 lab=vdd}
T {pmos follower lifts the 0.33 V inverter level by about 0.2 V for the nmos pair} 240 380 0 0 0.2 0.2 {}
C {nmos4.sym} 460 440 0 0 {name=Mtail model=nmos_lvt l=21n extra="nfin=200"}
C {lab_pin.sym} 480 410 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 440 440 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 480 470 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 480 440 0 0 {name=l40 lab=vss}
T {400 uA tail, about 0.15 V of headroom at ss} 500 380 0 0 0.2 0.2 {}
C {nmos4.sym} 720 440 0 0 {name=Min model=nmos_slvt l=21n extra="nfin=28"}
C {lab_pin.sym} 740 410 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 700 440 0 0 {name=l42 lab=sp}
C {lab_pin.sym} 740 470 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 740 440 0 0 {name=l44 lab=vss}
T {gm about 1.9 mS per side for a gain near 1.5} 760 380 0 0 0.2 0.2 {}
C {nmos4.sym} 980 440 0 0 {name=Mref model=nmos_slvt l=21n extra="nfin=28"}
C {lab_pin.sym} 1000 410 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 960 440 0 0 {name=l46 lab=sr}
C {lab_pin.sym} 1000 470 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 1000 440 0 0 {name=l48 lab=vss}
C {res.sym} 1240 440 0 0 {name=RLp value="\{800*rscale\}"}
C {lab_pin.sym} 1240 410 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1240 470 0 0 {name=l50 lab=outp}
T {0.16 V drop at 200 uA} 1260 380 0 0 0.2 0.2 {}
C {res.sym} 1500 440 0 0 {name=RLn value="\{800*rscale\}"}
C {lab_pin.sym} 1500 410 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1500 470 0 0 {name=l52 lab=outn}
C {res.sym} 1760 440 0 0 {name=Rdac value="\{50k*rscale\}"}
C {lab_pin.sym} 1760 410 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 1760 470 0 0 {name=l54 lab=vdac}
T {filters the diode noise ahead of a gain of up to 12.7} 1780 380 0 0 0.2 0.2 {}
C {capa.sym} 2020 440 0 0 {name=Cdac value="\{0.4p*cscale\}"}
C {lab_pin.sym} 2020 410 0 0 {name=l55 lab=vdac}
C {lab_pin.sym} 2020 470 0 0 {name=l56 lab=vss}
T {20 ns, so wake is not slowed} 2040 380 0 0 0.2 0.2 {}
C {nmos4.sym} 200 680 0 0 {name=Mdac0 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 220 650 0 0 {name=l57 lab=dac0}
C {lab_pin.sym} 180 680 0 0 {name=l58 lab=vdac}
C {lab_pin.sym} 220 710 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 220 680 0 0 {name=l60 lab=vss}
T {2 uA} 240 620 0 0 0.2 0.2 {}
C {nmos4.sym} 460 680 0 0 {name=Msel0 model=nmos_slvt l=21n extra="nfin=1"}
C {lab_pin.sym} 480 650 0 0 {name=l61 lab=isink}
C {lab_pin.sym} 440 680 0 0 {name=l62 lab=sel0}
C {lab_pin.sym} 480 710 0 0 {name=l63 lab=dac0}
C {lab_pin.sym} 480 680 0 0 {name=l64 lab=vss}
T {series switch, also a cascode} 500 620 0 0 0.2 0.2 {}
C {pmos4.sym} 720 680 0 0 {name=MIcode0p model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 740 650 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 700 680 0 0 {name=l66 lab=offset_code0}
C {lab_pin.sym} 740 710 0 0 {name=l67 lab=code0_b}
C {lab_pin.sym} 740 680 0 0 {name=l68 lab=vdd}
C {nmos4.sym} 980 680 0 0 {name=MIcode0n model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1000 650 0 0 {name=l69 lab=code0_b}
C {lab_pin.sym} 960 680 0 0 {name=l70 lab=offset_code0}
C {lab_pin.sym} 1000 710 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1000 680 0 0 {name=l72 lab=vss}
C {pmos4.sym} 1240 680 0 0 {name=MXsel0pa model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1260 650 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1220 680 0 0 {name=l74 lab=code0_b}
C {lab_pin.sym} 1260 710 0 0 {name=l75 lab=Xsel0_x}
C {lab_pin.sym} 1260 680 0 0 {name=l76 lab=vdd}
C {pmos4.sym} 1500 680 0 0 {name=MXsel0pb model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1520 650 0 0 {name=l77 lab=Xsel0_x}
C {lab_pin.sym} 1480 680 0 0 {name=l78 lab=en_b}
C {lab_pin.sym} 1520 710 0 0 {name=l79 lab=sel0}
C {lab_pin.sym} 1520 680 0 0 {name=l80 lab=vdd}
C {nmos4.sym} 1760 680 0 0 {name=MXsel0na model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1780 650 0 0 {name=l81 lab=sel0}
C {lab_pin.sym} 1740 680 0 0 {name=l82 lab=code0_b}
C {lab_pin.sym} 1780 710 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1780 680 0 0 {name=l84 lab=vss}
C {nmos4.sym} 2020 680 0 0 {name=MXsel0nb model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2040 650 0 0 {name=l85 lab=sel0}
C {lab_pin.sym} 2000 680 0 0 {name=l86 lab=en_b}
C {lab_pin.sym} 2040 710 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2040 680 0 0 {name=l88 lab=vss}
C {nmos4.sym} 200 920 0 0 {name=Mdac1 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 220 890 0 0 {name=l89 lab=dac1}
C {lab_pin.sym} 180 920 0 0 {name=l90 lab=vdac}
C {lab_pin.sym} 220 950 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 220 920 0 0 {name=l92 lab=vss}
C {nmos4.sym} 460 920 0 0 {name=Msel1 model=nmos_slvt l=21n extra="nfin=2"}
C {lab_pin.sym} 480 890 0 0 {name=l93 lab=isink}
C {lab_pin.sym} 440 920 0 0 {name=l94 lab=sel1}
C {lab_pin.sym} 480 950 0 0 {name=l95 lab=dac1}
C {lab_pin.sym} 480 920 0 0 {name=l96 lab=vss}
C {pmos4.sym} 720 920 0 0 {name=MIcode1p model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 740 890 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 700 920 0 0 {name=l98 lab=offset_code1}
C {lab_pin.sym} 740 950 0 0 {name=l99 lab=code1_b}
C {lab_pin.sym} 740 920 0 0 {name=l100 lab=vdd}
C {nmos4.sym} 980 920 0 0 {name=MIcode1n model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1000 890 0 0 {name=l101 lab=code1_b}
C {lab_pin.sym} 960 920 0 0 {name=l102 lab=offset_code1}
C {lab_pin.sym} 1000 950 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1000 920 0 0 {name=l104 lab=vss}
C {pmos4.sym} 1240 920 0 0 {name=MXsel1pa model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1260 890 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1220 920 0 0 {name=l106 lab=code1_b}
C {lab_pin.sym} 1260 950 0 0 {name=l107 lab=Xsel1_x}
C {lab_pin.sym} 1260 920 0 0 {name=l108 lab=vdd}
C {pmos4.sym} 1500 920 0 0 {name=MXsel1pb model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1520 890 0 0 {name=l109 lab=Xsel1_x}
C {lab_pin.sym} 1480 920 0 0 {name=l110 lab=en_b}
C {lab_pin.sym} 1520 950 0 0 {name=l111 lab=sel1}
C {lab_pin.sym} 1520 920 0 0 {name=l112 lab=vdd}
C {nmos4.sym} 1760 920 0 0 {name=MXsel1na model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1780 890 0 0 {name=l113 lab=sel1}
C {lab_pin.sym} 1740 920 0 0 {name=l114 lab=code1_b}
C {lab_pin.sym} 1780 950 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1780 920 0 0 {name=l116 lab=vss}
C {nmos4.sym} 2020 920 0 0 {name=MXsel1nb model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2040 890 0 0 {name=l117 lab=sel1}
C {lab_pin.sym} 2000 920 0 0 {name=l118 lab=en_b}
C {lab_pin.sym} 2040 950 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2040 920 0 0 {name=l120 lab=vss}
C {nmos4.sym} 200 1160 0 0 {name=Mdac2 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 220 1130 0 0 {name=l121 lab=dac2}
C {lab_pin.sym} 180 1160 0 0 {name=l122 lab=vdac}
C {lab_pin.sym} 220 1190 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 220 1160 0 0 {name=l124 lab=vss}
C {nmos4.sym} 460 1160 0 0 {name=Msel2 model=nmos_slvt l=21n extra="nfin=4"}
C {lab_pin.sym} 480 1130 0 0 {name=l125 lab=isink}
C {lab_pin.sym} 440 1160 0 0 {name=l126 lab=sel2}
C {lab_pin.sym} 480 1190 0 0 {name=l127 lab=dac2}
C {lab_pin.sym} 480 1160 0 0 {name=l128 lab=vss}
C {pmos4.sym} 720 1160 0 0 {name=MIcode2p model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 740 1130 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 700 1160 0 0 {name=l130 lab=offset_code2}
C {lab_pin.sym} 740 1190 0 0 {name=l131 lab=code2_b}
C {lab_pin.sym} 740 1160 0 0 {name=l132 lab=vdd}
C {nmos4.sym} 980 1160 0 0 {name=MIcode2n model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1000 1130 0 0 {name=l133 lab=code2_b}
C {lab_pin.sym} 960 1160 0 0 {name=l134 lab=offset_code2}
C {lab_pin.sym} 1000 1190 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1000 1160 0 0 {name=l136 lab=vss}
C {pmos4.sym} 1240 1160 0 0 {name=MXsel2pa model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1260 1130 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1220 1160 0 0 {name=l138 lab=code2_b}
C {lab_pin.sym} 1260 1190 0 0 {name=l139 lab=Xsel2_x}
C {lab_pin.sym} 1260 1160 0 0 {name=l140 lab=vdd}
C {pmos4.sym} 1500 1160 0 0 {name=MXsel2pb model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1520 1130 0 0 {name=l141 lab=Xsel2_x}
C {lab_pin.sym} 1480 1160 0 0 {name=l142 lab=en_b}
C {lab_pin.sym} 1520 1190 0 0 {name=l143 lab=sel2}
C {lab_pin.sym} 1520 1160 0 0 {name=l144 lab=vdd}
C {nmos4.sym} 1760 1160 0 0 {name=MXsel2na model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1780 1130 0 0 {name=l145 lab=sel2}
C {lab_pin.sym} 1740 1160 0 0 {name=l146 lab=code2_b}
C {lab_pin.sym} 1780 1190 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1780 1160 0 0 {name=l148 lab=vss}
C {nmos4.sym} 2020 1160 0 0 {name=MXsel2nb model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2040 1130 0 0 {name=l149 lab=sel2}
C {lab_pin.sym} 2000 1160 0 0 {name=l150 lab=en_b}
C {lab_pin.sym} 2040 1190 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2040 1160 0 0 {name=l152 lab=vss}
C {nmos4.sym} 200 1400 0 0 {name=Mdac3 model=nmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 220 1370 0 0 {name=l153 lab=dac3}
C {lab_pin.sym} 180 1400 0 0 {name=l154 lab=vdac}
C {lab_pin.sym} 220 1430 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=l156 lab=vss}
C {nmos4.sym} 460 1400 0 0 {name=Msel3 model=nmos_slvt l=21n extra="nfin=8"}
C {lab_pin.sym} 480 1370 0 0 {name=l157 lab=isink}
C {lab_pin.sym} 440 1400 0 0 {name=l158 lab=sel3}
C {lab_pin.sym} 480 1430 0 0 {name=l159 lab=dac3}
C {lab_pin.sym} 480 1400 0 0 {name=l160 lab=vss}
C {pmos4.sym} 720 1400 0 0 {name=MIcode3p model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 740 1370 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 700 1400 0 0 {name=l162 lab=offset_code3}
C {lab_pin.sym} 740 1430 0 0 {name=l163 lab=code3_b}
C {lab_pin.sym} 740 1400 0 0 {name=l164 lab=vdd}
C {nmos4.sym} 980 1400 0 0 {name=MIcode3n model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1000 1370 0 0 {name=l165 lab=code3_b}
C {lab_pin.sym} 960 1400 0 0 {name=l166 lab=offset_code3}
C {lab_pin.sym} 1000 1430 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1000 1400 0 0 {name=l168 lab=vss}
C {pmos4.sym} 1240 1400 0 0 {name=MXsel3pa model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1260 1370 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1220 1400 0 0 {name=l170 lab=code3_b}
C {lab_pin.sym} 1260 1430 0 0 {name=l171 lab=Xsel3_x}
C {lab_pin.sym} 1260 1400 0 0 {name=l172 lab=vdd}
C {pmos4.sym} 1500 1400 0 0 {name=MXsel3pb model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1520 1370 0 0 {name=l173 lab=Xsel3_x}
C {lab_pin.sym} 1480 1400 0 0 {name=l174 lab=en_b}
C {lab_pin.sym} 1520 1430 0 0 {name=l175 lab=sel3}
C {lab_pin.sym} 1520 1400 0 0 {name=l176 lab=vdd}
C {nmos4.sym} 1760 1400 0 0 {name=MXsel3na model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1780 1370 0 0 {name=l177 lab=sel3}
C {lab_pin.sym} 1740 1400 0 0 {name=l178 lab=code3_b}
C {lab_pin.sym} 1780 1430 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1780 1400 0 0 {name=l180 lab=vss}
C {nmos4.sym} 2020 1400 0 0 {name=MXsel3nb model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2040 1370 0 0 {name=l181 lab=sel3}
C {lab_pin.sym} 2000 1400 0 0 {name=l182 lab=en_b}
C {lab_pin.sym} 2040 1430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2040 1400 0 0 {name=l184 lab=vss}
C {nmos4.sym} 200 1640 0 0 {name=Mdac4 model=nmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 220 1610 0 0 {name=l185 lab=dac4}
C {lab_pin.sym} 180 1640 0 0 {name=l186 lab=vdac}
C {lab_pin.sym} 220 1670 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 220 1640 0 0 {name=l188 lab=vss}
C {nmos4.sym} 460 1640 0 0 {name=Msel4 model=nmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 480 1610 0 0 {name=l189 lab=isink}
C {lab_pin.sym} 440 1640 0 0 {name=l190 lab=sel4}
C {lab_pin.sym} 480 1670 0 0 {name=l191 lab=dac4}
C {lab_pin.sym} 480 1640 0 0 {name=l192 lab=vss}
C {pmos4.sym} 720 1640 0 0 {name=MIcode4p model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 740 1610 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 700 1640 0 0 {name=l194 lab=offset_code4}
C {lab_pin.sym} 740 1670 0 0 {name=l195 lab=code4_b}
C {lab_pin.sym} 740 1640 0 0 {name=l196 lab=vdd}
C {nmos4.sym} 980 1640 0 0 {name=MIcode4n model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1000 1610 0 0 {name=l197 lab=code4_b}
C {lab_pin.sym} 960 1640 0 0 {name=l198 lab=offset_code4}
C {lab_pin.sym} 1000 1670 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1000 1640 0 0 {name=l200 lab=vss}
C {pmos4.sym} 1240 1640 0 0 {name=MXsel4pa model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1260 1610 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1220 1640 0 0 {name=l202 lab=code4_b}
C {lab_pin.sym} 1260 1670 0 0 {name=l203 lab=Xsel4_x}
C {lab_pin.sym} 1260 1640 0 0 {name=l204 lab=vdd}
C {pmos4.sym} 1500 1640 0 0 {name=MXsel4pb model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1520 1610 0 0 {name=l205 lab=Xsel4_x}
C {lab_pin.sym} 1480 1640 0 0 {name=l206 lab=en_b}
C {lab_pin.sym} 1520 1670 0 0 {name=l207 lab=sel4}
C {lab_pin.sym} 1520 1640 0 0 {name=l208 lab=vdd}
C {nmos4.sym} 1760 1640 0 0 {name=MXsel4na model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1780 1610 0 0 {name=l209 lab=sel4}
C {lab_pin.sym} 1740 1640 0 0 {name=l210 lab=code4_b}
C {lab_pin.sym} 1780 1670 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1780 1640 0 0 {name=l212 lab=vss}
C {nmos4.sym} 2020 1640 0 0 {name=MXsel4nb model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2040 1610 0 0 {name=l213 lab=sel4}
C {lab_pin.sym} 2000 1640 0 0 {name=l214 lab=en_b}
C {lab_pin.sym} 2040 1670 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2040 1640 0 0 {name=l216 lab=vss}
C {nmos4.sym} 200 1880 0 0 {name=Mdac5 model=nmos_lvt l=21n extra="nfin=32"}
C {lab_pin.sym} 220 1850 0 0 {name=l217 lab=dac5}
C {lab_pin.sym} 180 1880 0 0 {name=l218 lab=vdac}
C {lab_pin.sym} 220 1910 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 220 1880 0 0 {name=l220 lab=vss}
C {nmos4.sym} 460 1880 0 0 {name=Msel5 model=nmos_slvt l=21n extra="nfin=32"}
C {lab_pin.sym} 480 1850 0 0 {name=l221 lab=isink}
C {lab_pin.sym} 440 1880 0 0 {name=l222 lab=sel5}
C {lab_pin.sym} 480 1910 0 0 {name=l223 lab=dac5}
C {lab_pin.sym} 480 1880 0 0 {name=l224 lab=vss}
C {pmos4.sym} 720 1880 0 0 {name=MIcode5p model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 740 1850 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 700 1880 0 0 {name=l226 lab=offset_code5}
C {lab_pin.sym} 740 1910 0 0 {name=l227 lab=code5_b}
C {lab_pin.sym} 740 1880 0 0 {name=l228 lab=vdd}
C {nmos4.sym} 980 1880 0 0 {name=MIcode5n model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1000 1850 0 0 {name=l229 lab=code5_b}
C {lab_pin.sym} 960 1880 0 0 {name=l230 lab=offset_code5}
C {lab_pin.sym} 1000 1910 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1000 1880 0 0 {name=l232 lab=vss}
C {pmos4.sym} 1240 1880 0 0 {name=MXsel5pa model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1260 1850 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1220 1880 0 0 {name=l234 lab=code5_b}
C {lab_pin.sym} 1260 1910 0 0 {name=l235 lab=Xsel5_x}
C {lab_pin.sym} 1260 1880 0 0 {name=l236 lab=vdd}
C {pmos4.sym} 1500 1880 0 0 {name=MXsel5pb model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1520 1850 0 0 {name=l237 lab=Xsel5_x}
C {lab_pin.sym} 1480 1880 0 0 {name=l238 lab=en_b}
C {lab_pin.sym} 1520 1910 0 0 {name=l239 lab=sel5}
C {lab_pin.sym} 1520 1880 0 0 {name=l240 lab=vdd}
C {nmos4.sym} 1760 1880 0 0 {name=MXsel5na model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1780 1850 0 0 {name=l241 lab=sel5}
C {lab_pin.sym} 1740 1880 0 0 {name=l242 lab=code5_b}
C {lab_pin.sym} 1780 1910 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1780 1880 0 0 {name=l244 lab=vss}
C {nmos4.sym} 2020 1880 0 0 {name=MXsel5nb model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2040 1850 0 0 {name=l245 lab=sel5}
C {lab_pin.sym} 2000 1880 0 0 {name=l246 lab=en_b}
C {lab_pin.sym} 2040 1910 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2040 1880 0 0 {name=l248 lab=vss}
C {nmos4.sym} 200 2120 0 0 {name=Mdac6 model=nmos_lvt l=21n extra="nfin=64"}
C {lab_pin.sym} 220 2090 0 0 {name=l249 lab=dac6}
C {lab_pin.sym} 180 2120 0 0 {name=l250 lab=vdac}
C {lab_pin.sym} 220 2150 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 220 2120 0 0 {name=l252 lab=vss}
T {128 uA} 240 2060 0 0 0.2 0.2 {}
C {nmos4.sym} 460 2120 0 0 {name=Msel6 model=nmos_slvt l=21n extra="nfin=64"}
C {lab_pin.sym} 480 2090 0 0 {name=l253 lab=isink}
C {lab_pin.sym} 440 2120 0 0 {name=l254 lab=sel6}
C {lab_pin.sym} 480 2150 0 0 {name=l255 lab=dac6}
C {lab_pin.sym} 480 2120 0 0 {name=l256 lab=vss}
C {pmos4.sym} 720 2120 0 0 {name=MIcode6p model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 740 2090 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 700 2120 0 0 {name=l258 lab=offset_code6}
C {lab_pin.sym} 740 2150 0 0 {name=l259 lab=code6_b}
C {lab_pin.sym} 740 2120 0 0 {name=l260 lab=vdd}
C {nmos4.sym} 980 2120 0 0 {name=MIcode6n model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1000 2090 0 0 {name=l261 lab=code6_b}
C {lab_pin.sym} 960 2120 0 0 {name=l262 lab=offset_code6}
C {lab_pin.sym} 1000 2150 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1000 2120 0 0 {name=l264 lab=vss}
C {pmos4.sym} 1240 2120 0 0 {name=MXsel6pa model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1260 2090 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1220 2120 0 0 {name=l266 lab=code6_b}
C {lab_pin.sym} 1260 2150 0 0 {name=l267 lab=Xsel6_x}
C {lab_pin.sym} 1260 2120 0 0 {name=l268 lab=vdd}
C {pmos4.sym} 1500 2120 0 0 {name=MXsel6pb model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1520 2090 0 0 {name=l269 lab=Xsel6_x}
C {lab_pin.sym} 1480 2120 0 0 {name=l270 lab=en_b}
C {lab_pin.sym} 1520 2150 0 0 {name=l271 lab=sel6}
C {lab_pin.sym} 1520 2120 0 0 {name=l272 lab=vdd}
C {nmos4.sym} 1760 2120 0 0 {name=MXsel6na model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1780 2090 0 0 {name=l273 lab=sel6}
C {lab_pin.sym} 1740 2120 0 0 {name=l274 lab=code6_b}
C {lab_pin.sym} 1780 2150 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1780 2120 0 0 {name=l276 lab=vss}
C {nmos4.sym} 2020 2120 0 0 {name=MXsel6nb model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2040 2090 0 0 {name=l277 lab=sel6}
C {lab_pin.sym} 2000 2120 0 0 {name=l278 lab=en_b}
C {lab_pin.sym} 2040 2150 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 2040 2120 0 0 {name=l280 lab=vss}
C {nmos4.sym} 200 2360 0 0 {name=Mgtail model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 220 2330 0 0 {name=l281 lab=gtail}
C {lab_pin.sym} 180 2360 0 0 {name=l282 lab=ibias}
C {lab_pin.sym} 220 2390 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 220 2360 0 0 {name=l284 lab=vss}
T {8 uA sets Gm near 100 uS} 240 2300 0 0 0.2 0.2 {}
C {nmos4.sym} 460 2360 0 0 {name=Mgp model=nmos_rvt l=21n extra="nfin=8"}
C {lab_pin.sym} 480 2330 0 0 {name=l285 lab=gd}
C {lab_pin.sym} 440 2360 0 0 {name=l286 lab=outp}
C {lab_pin.sym} 480 2390 0 0 {name=l287 lab=gps}
C {lab_pin.sym} 480 2360 0 0 {name=l288 lab=vss}
T {rvt keeps the tail low so gout can reach the trim range} 500 2300 0 0 0.2 0.2 {}
C {nmos4.sym} 720 2360 0 0 {name=Mgp2 model=nmos_rvt l=21n extra="nfin=8"}
C {lab_pin.sym} 740 2330 0 0 {name=l289 lab=gps}
C {lab_pin.sym} 700 2360 0 0 {name=l290 lab=outp}
C {lab_pin.sym} 740 2390 0 0 {name=l291 lab=gtail}
C {lab_pin.sym} 740 2360 0 0 {name=l292 lab=vss}
T {two in series for output resistance} 760 2300 0 0 0.2 0.2 {}
C {nmos4.sym} 980 2360 0 0 {name=Mgn model=nmos_rvt l=21n extra="nfin=8"}
C {lab_pin.sym} 1000 2330 0 0 {name=l293 lab=gout}
C {lab_pin.sym} 960 2360 0 0 {name=l294 lab=outn}
C {lab_pin.sym} 1000 2390 0 0 {name=l295 lab=gns}
C {lab_pin.sym} 1000 2360 0 0 {name=l296 lab=vss}
C {nmos4.sym} 1240 2360 0 0 {name=Mgn2 model=nmos_rvt l=21n extra="nfin=8"}
C {lab_pin.sym} 1260 2330 0 0 {name=l297 lab=gns}
C {lab_pin.sym} 1220 2360 0 0 {name=l298 lab=outn}
C {lab_pin.sym} 1260 2390 0 0 {name=l299 lab=gtail}
C {lab_pin.sym} 1260 2360 0 0 {name=l300 lab=vss}
C {pmos4.sym} 1500 2360 0 0 {name=Mgdiode model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1520 2330 0 0 {name=l301 lab=gdm}
C {lab_pin.sym} 1480 2360 0 0 {name=l302 lab=gd}
C {lab_pin.sym} 1520 2390 0 0 {name=l303 lab=gd}
C {lab_pin.sym} 1520 2360 0 0 {name=l304 lab=vdd}
C {pmos4.sym} 1760 2360 0 0 {name=Mgdiode2 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1780 2330 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1740 2360 0 0 {name=l306 lab=gd}
C {lab_pin.sym} 1780 2390 0 0 {name=l307 lab=gdm}
C {lab_pin.sym} 1780 2360 0 0 {name=l308 lab=vdd}
C {pmos4.sym} 2020 2360 0 0 {name=Mgmirror model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 2040 2330 0 0 {name=l309 lab=gom}
C {lab_pin.sym} 2000 2360 0 0 {name=l310 lab=gd}
C {lab_pin.sym} 2040 2390 0 0 {name=l311 lab=gout}
C {lab_pin.sym} 2040 2360 0 0 {name=l312 lab=vdd}
C {pmos4.sym} 200 2600 0 0 {name=Mgmirror2 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 220 2570 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 180 2600 0 0 {name=l314 lab=gd}
C {lab_pin.sym} 220 2630 0 0 {name=l315 lab=gom}
C {lab_pin.sym} 220 2600 0 0 {name=l316 lab=vdd}
C {nmos4.sym} 460 2600 0 0 {name=Mt1n model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 480 2570 0 0 {name=l317 lab=mid}
C {lab_pin.sym} 440 2600 0 0 {name=l318 lab=hold_b}
C {lab_pin.sym} 480 2630 0 0 {name=l319 lab=gout}
C {lab_pin.sym} 480 2600 0 0 {name=l320 lab=vss}
T {T-switch, one fin for low leakage} 500 2540 0 0 0.2 0.2 {}
C {pmos4.sym} 720 2600 0 0 {name=Mt1p model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 740 2570 0 0 {name=l321 lab=gout}
C {lab_pin.sym} 700 2600 0 0 {name=l322 lab=hold}
C {lab_pin.sym} 740 2630 0 0 {name=l323 lab=mid}
C {lab_pin.sym} 740 2600 0 0 {name=l324 lab=vdd}
C {nmos4.sym} 980 2600 0 0 {name=Mt2n model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1000 2570 0 0 {name=l325 lab=trim}
C {lab_pin.sym} 960 2600 0 0 {name=l326 lab=hold_b}
C {lab_pin.sym} 1000 2630 0 0 {name=l327 lab=mid}
C {lab_pin.sym} 1000 2600 0 0 {name=l328 lab=vss}
C {pmos4.sym} 1240 2600 0 0 {name=Mt2p model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1260 2570 0 0 {name=l329 lab=mid}
C {lab_pin.sym} 1220 2600 0 0 {name=l330 lab=hold}
C {lab_pin.sym} 1260 2630 0 0 {name=l331 lab=trim}
C {lab_pin.sym} 1260 2600 0 0 {name=l332 lab=vdd}
C {capa.sym} 1500 2600 0 0 {name=Ctrim value="\{7p*cscale\}"}
C {lab_pin.sym} 1500 2570 0 0 {name=l333 lab=trim}
C {lab_pin.sym} 1500 2630 0 0 {name=l334 lab=vss}
T {keeps the loop under 1 MHz at ff_m20c} 1520 2540 0 0 0.2 0.2 {}
C {pmos4.sym} 1760 2600 0 0 {name=Mbon model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1780 2570 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 1740 2600 0 0 {name=l336 lab=hold_b}
C {lab_pin.sym} 1780 2630 0 0 {name=l337 lab=bres}
C {lab_pin.sym} 1780 2600 0 0 {name=l338 lab=vdd}
T {buffer runs only while held} 1800 2540 0 0 0.2 0.2 {}
C {res.sym} 2020 2600 0 0 {name=Rbuf value="\{1Meg*rscale\}"}
C {lab_pin.sym} 2020 2570 0 0 {name=l339 lab=bres}
C {lab_pin.sym} 2020 2630 0 0 {name=l340 lab=bbias}
T {about 0.4 uA, no ibias needed in idle} 2040 2540 0 0 0.2 0.2 {}
C {nmos4.sym} 200 2840 0 0 {name=Mbdiode model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 220 2810 0 0 {name=l341 lab=bbias}
C {lab_pin.sym} 180 2840 0 0 {name=l342 lab=bbias}
C {lab_pin.sym} 220 2870 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 220 2840 0 0 {name=l344 lab=vss}
C {nmos4.sym} 460 2840 0 0 {name=Mbtail model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 480 2810 0 0 {name=l345 lab=btail}
C {lab_pin.sym} 440 2840 0 0 {name=l346 lab=bbias}
C {lab_pin.sym} 480 2870 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 480 2840 0 0 {name=l348 lab=vss}
C {nmos4.sym} 720 2840 0 0 {name=Mbp model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 740 2810 0 0 {name=l349 lab=bd}
C {lab_pin.sym} 700 2840 0 0 {name=l350 lab=trim}
C {lab_pin.sym} 740 2870 0 0 {name=l351 lab=btail}
C {lab_pin.sym} 740 2840 0 0 {name=l352 lab=vss}
T {unity-gain follower of the trim voltage} 760 2780 0 0 0.2 0.2 {}
C {nmos4.sym} 980 2840 0 0 {name=Mbn model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1000 2810 0 0 {name=l353 lab=mid}
C {lab_pin.sym} 960 2840 0 0 {name=l354 lab=mid}
C {lab_pin.sym} 1000 2870 0 0 {name=l355 lab=btail}
C {lab_pin.sym} 1000 2840 0 0 {name=l356 lab=vss}
C {pmos4.sym} 1240 2840 0 0 {name=Mbdio model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1260 2810 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 1220 2840 0 0 {name=l358 lab=bd}
C {lab_pin.sym} 1260 2870 0 0 {name=l359 lab=bd}
C {lab_pin.sym} 1260 2840 0 0 {name=l360 lab=vdd}
C {pmos4.sym} 1500 2840 0 0 {name=Mbmir model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1520 2810 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 1480 2840 0 0 {name=l362 lab=bd}
C {lab_pin.sym} 1520 2870 0 0 {name=l363 lab=mid}
C {lab_pin.sym} 1520 2840 0 0 {name=l364 lab=vdd}
C {pmos4.sym} 1760 2840 0 0 {name=Mvt_on model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1780 2810 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 1740 2840 0 0 {name=l366 lab=en_b}
C {lab_pin.sym} 1780 2870 0 0 {name=l367 lab=vtrt}
C {lab_pin.sym} 1780 2840 0 0 {name=l368 lab=vdd}
T {switch on the top, so vtr falls and side b is off when disabled} 1800 2780 0 0 0.2 0.2 {}
C {res.sym} 2020 2840 0 0 {name=Rvt1 value="\{180k*rscale\}"}
C {lab_pin.sym} 2020 2810 0 0 {name=l369 lab=vtrt}
C {lab_pin.sym} 2020 2870 0 0 {name=l370 lab=vtr}
T {trim reference near 0.63 vdd, mid range of the gm cell} 2040 2780 0 0 0.2 0.2 {}
C {res.sym} 200 3080 0 0 {name=Rvt2 value="\{310k*rscale\}"}
C {lab_pin.sym} 200 3050 0 0 {name=l371 lab=vtr}
C {lab_pin.sym} 200 3110 0 0 {name=l372 lab=vss}
C {nmos4.sym} 460 3080 0 0 {name=Mtt1 model=nmos_lvt l=21n extra="nfin=5"}
C {lab_pin.sym} 480 3050 0 0 {name=l373 lab=tt1}
C {lab_pin.sym} 440 3080 0 0 {name=l374 lab=ibias}
C {lab_pin.sym} 480 3110 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 480 3080 0 0 {name=l376 lab=vss}
T {two in series give about 5 uA} 500 3020 0 0 0.2 0.2 {}
C {nmos4.sym} 720 3080 0 0 {name=Mtt2 model=nmos_lvt l=21n extra="nfin=5"}
C {lab_pin.sym} 740 3050 0 0 {name=l377 lab=ttail}
C {lab_pin.sym} 700 3080 0 0 {name=l378 lab=ibias}
C {lab_pin.sym} 740 3110 0 0 {name=l379 lab=tt1}
C {lab_pin.sym} 740 3080 0 0 {name=l380 lab=vss}
C {nmos4.sym} 980 3080 0 0 {name=Mta model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1000 3050 0 0 {name=l381 lab=isink}
C {lab_pin.sym} 960 3080 0 0 {name=l382 lab=trim}
C {lab_pin.sym} 1000 3110 0 0 {name=l383 lab=ttail}
C {lab_pin.sym} 1000 3080 0 0 {name=l384 lab=vss}
T {more trim voltage, more sink} 1020 3020 0 0 0.2 0.2 {}
C {nmos4.sym} 1240 3080 0 0 {name=Mtb model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1260 3050 0 0 {name=l385 lab=tb}
C {lab_pin.sym} 1220 3080 0 0 {name=l386 lab=vtr}
C {lab_pin.sym} 1260 3110 0 0 {name=l387 lab=ttail}
C {lab_pin.sym} 1260 3080 0 0 {name=l388 lab=vss}
C {pmos4.sym} 1500 3080 0 0 {name=Mtbd model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1520 3050 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} 1480 3080 0 0 {name=l390 lab=tb}
C {lab_pin.sym} 1520 3110 0 0 {name=l391 lab=tb}
C {lab_pin.sym} 1520 3080 0 0 {name=l392 lab=vdd}
C {pmos4.sym} 1760 3080 0 0 {name=Mtbm model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1780 3050 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 1740 3080 0 0 {name=l394 lab=tb}
C {lab_pin.sym} 1780 3110 0 0 {name=l395 lab=isink}
C {lab_pin.sym} 1780 3080 0 0 {name=l396 lab=vdd}
T {returns side b so the trim is +-5 uA about zero} 1800 3020 0 0 0.2 0.2 {}
C {pmos4.sym} 2020 3080 0 0 {name=MIenp model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2040 3050 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 2000 3080 0 0 {name=l398 lab=en}
C {lab_pin.sym} 2040 3110 0 0 {name=l399 lab=en_b}
C {lab_pin.sym} 2040 3080 0 0 {name=l400 lab=vdd}
C {nmos4.sym} 200 3320 0 0 {name=MIenn model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 220 3290 0 0 {name=l401 lab=en_b}
C {lab_pin.sym} 180 3320 0 0 {name=l402 lab=en}
C {lab_pin.sym} 220 3350 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 220 3320 0 0 {name=l404 lab=vss}
C {pmos4.sym} 460 3320 0 0 {name=MIholdp model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 480 3290 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 440 3320 0 0 {name=l406 lab=hold}
C {lab_pin.sym} 480 3350 0 0 {name=l407 lab=hold_b}
C {lab_pin.sym} 480 3320 0 0 {name=l408 lab=vdd}
C {nmos4.sym} 720 3320 0 0 {name=MIholdn model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 740 3290 0 0 {name=l409 lab=hold_b}
C {lab_pin.sym} 700 3320 0 0 {name=l410 lab=hold}
C {lab_pin.sym} 740 3350 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 740 3320 0 0 {name=l412 lab=vss}
C {capa.sym} 980 3320 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 3290 0 0 {name=l413 lab=outp}
C {lab_pin.sym} 980 3350 0 0 {name=l414 lab=vss}
C {capa.sym} 1240 3320 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1240 3290 0 0 {name=l415 lab=outn}
C {lab_pin.sym} 1240 3350 0 0 {name=l416 lab=vss}
C {capa.sym} 1500 3320 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1500 3290 0 0 {name=l417 lab=Xsel0_x}
C {lab_pin.sym} 1500 3350 0 0 {name=l418 lab=vss}
C {capa.sym} 1760 3320 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 3290 0 0 {name=l419 lab=dac0}
C {lab_pin.sym} 1760 3350 0 0 {name=l420 lab=vss}
C {capa.sym} 2020 3320 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2020 3290 0 0 {name=l421 lab=sel0}
C {lab_pin.sym} 2020 3350 0 0 {name=l422 lab=vss}
C {capa.sym} 200 3560 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 3530 0 0 {name=l423 lab=code0_b}
C {lab_pin.sym} 200 3590 0 0 {name=l424 lab=vss}
C {capa.sym} 460 3560 0 0 {name=Cw7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 3530 0 0 {name=l425 lab=Xsel1_x}
C {lab_pin.sym} 460 3590 0 0 {name=l426 lab=vss}
C {capa.sym} 720 3560 0 0 {name=Cw8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3530 0 0 {name=l427 lab=dac1}
C {lab_pin.sym} 720 3590 0 0 {name=l428 lab=vss}
C {capa.sym} 980 3560 0 0 {name=Cw9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 3530 0 0 {name=l429 lab=sel1}
C {lab_pin.sym} 980 3590 0 0 {name=l430 lab=vss}
C {capa.sym} 1240 3560 0 0 {name=Cw10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1240 3530 0 0 {name=l431 lab=code1_b}
C {lab_pin.sym} 1240 3590 0 0 {name=l432 lab=vss}
C {capa.sym} 1500 3560 0 0 {name=Cw11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1500 3530 0 0 {name=l433 lab=Xsel2_x}
C {lab_pin.sym} 1500 3590 0 0 {name=l434 lab=vss}
C {capa.sym} 1760 3560 0 0 {name=Cw12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 3530 0 0 {name=l435 lab=dac2}
C {lab_pin.sym} 1760 3590 0 0 {name=l436 lab=vss}
C {capa.sym} 2020 3560 0 0 {name=Cw13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2020 3530 0 0 {name=l437 lab=sel2}
C {lab_pin.sym} 2020 3590 0 0 {name=l438 lab=vss}
C {capa.sym} 200 3800 0 0 {name=Cw14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 3770 0 0 {name=l439 lab=code2_b}
C {lab_pin.sym} 200 3830 0 0 {name=l440 lab=vss}
C {capa.sym} 460 3800 0 0 {name=Cw15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 3770 0 0 {name=l441 lab=Xsel3_x}
C {lab_pin.sym} 460 3830 0 0 {name=l442 lab=vss}
C {capa.sym} 720 3800 0 0 {name=Cw16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 3770 0 0 {name=l443 lab=dac3}
C {lab_pin.sym} 720 3830 0 0 {name=l444 lab=vss}
C {capa.sym} 980 3800 0 0 {name=Cw17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 3770 0 0 {name=l445 lab=sel3}
C {lab_pin.sym} 980 3830 0 0 {name=l446 lab=vss}
C {capa.sym} 1240 3800 0 0 {name=Cw18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1240 3770 0 0 {name=l447 lab=code3_b}
C {lab_pin.sym} 1240 3830 0 0 {name=l448 lab=vss}
C {capa.sym} 1500 3800 0 0 {name=Cw19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1500 3770 0 0 {name=l449 lab=Xsel4_x}
C {lab_pin.sym} 1500 3830 0 0 {name=l450 lab=vss}
C {capa.sym} 1760 3800 0 0 {name=Cw20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 3770 0 0 {name=l451 lab=dac4}
C {lab_pin.sym} 1760 3830 0 0 {name=l452 lab=vss}
C {capa.sym} 2020 3800 0 0 {name=Cw21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2020 3770 0 0 {name=l453 lab=sel4}
C {lab_pin.sym} 2020 3830 0 0 {name=l454 lab=vss}
C {capa.sym} 200 4040 0 0 {name=Cw22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 4010 0 0 {name=l455 lab=code4_b}
C {lab_pin.sym} 200 4070 0 0 {name=l456 lab=vss}
C {capa.sym} 460 4040 0 0 {name=Cw23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 4010 0 0 {name=l457 lab=Xsel5_x}
C {lab_pin.sym} 460 4070 0 0 {name=l458 lab=vss}
C {capa.sym} 720 4040 0 0 {name=Cw24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 4010 0 0 {name=l459 lab=dac5}
C {lab_pin.sym} 720 4070 0 0 {name=l460 lab=vss}
C {capa.sym} 980 4040 0 0 {name=Cw25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 4010 0 0 {name=l461 lab=sel5}
C {lab_pin.sym} 980 4070 0 0 {name=l462 lab=vss}
C {capa.sym} 1240 4040 0 0 {name=Cw26 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1240 4010 0 0 {name=l463 lab=code5_b}
C {lab_pin.sym} 1240 4070 0 0 {name=l464 lab=vss}
C {capa.sym} 1500 4040 0 0 {name=Cw27 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1500 4010 0 0 {name=l465 lab=Xsel6_x}
C {lab_pin.sym} 1500 4070 0 0 {name=l466 lab=vss}
C {capa.sym} 1760 4040 0 0 {name=Cw28 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 4010 0 0 {name=l467 lab=dac6}
C {lab_pin.sym} 1760 4070 0 0 {name=l468 lab=vss}
C {capa.sym} 2020 4040 0 0 {name=Cw29 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2020 4010 0 0 {name=l469 lab=sel6}
C {lab_pin.sym} 2020 4070 0 0 {name=l470 lab=vss}
C {capa.sym} 200 4280 0 0 {name=Cw30 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 4250 0 0 {name=l471 lab=code6_b}
C {lab_pin.sym} 200 4310 0 0 {name=l472 lab=vss}
C {capa.sym} 460 4280 0 0 {name=Cw31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 4250 0 0 {name=l473 lab=gps}
C {lab_pin.sym} 460 4310 0 0 {name=l474 lab=vss}
C {capa.sym} 720 4280 0 0 {name=Cw32 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 4250 0 0 {name=l475 lab=gns}
C {lab_pin.sym} 720 4310 0 0 {name=l476 lab=vss}
C {capa.sym} 980 4280 0 0 {name=Cw33 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 4250 0 0 {name=l477 lab=gdm}
C {lab_pin.sym} 980 4310 0 0 {name=l478 lab=vss}
C {capa.sym} 1240 4280 0 0 {name=Cw34 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1240 4250 0 0 {name=l479 lab=gom}
C {lab_pin.sym} 1240 4310 0 0 {name=l480 lab=vss}
C {capa.sym} 1500 4280 0 0 {name=Cw35 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1500 4250 0 0 {name=l481 lab=pbias}
C {lab_pin.sym} 1500 4310 0 0 {name=l482 lab=vss}
C {capa.sym} 1760 4280 0 0 {name=Cw36 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 4250 0 0 {name=l483 lab=sp}
C {lab_pin.sym} 1760 4310 0 0 {name=l484 lab=vss}
C {capa.sym} 2020 4280 0 0 {name=Cw37 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2020 4250 0 0 {name=l485 lab=sr}
C {lab_pin.sym} 2020 4310 0 0 {name=l486 lab=vss}
C {capa.sym} 200 4520 0 0 {name=Cw38 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 4490 0 0 {name=l487 lab=tail}
C {lab_pin.sym} 200 4550 0 0 {name=l488 lab=vss}
C {capa.sym} 460 4520 0 0 {name=Cw39 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 4490 0 0 {name=l489 lab=vdac}
C {lab_pin.sym} 460 4550 0 0 {name=l490 lab=vss}
C {capa.sym} 720 4520 0 0 {name=Cw40 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 4490 0 0 {name=l491 lab=gtail}
C {lab_pin.sym} 720 4550 0 0 {name=l492 lab=vss}
C {capa.sym} 980 4520 0 0 {name=Cw41 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 4490 0 0 {name=l493 lab=gd}
C {lab_pin.sym} 980 4550 0 0 {name=l494 lab=vss}
C {capa.sym} 1240 4520 0 0 {name=Cw42 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1240 4490 0 0 {name=l495 lab=gout}
C {lab_pin.sym} 1240 4550 0 0 {name=l496 lab=vss}
C {capa.sym} 1500 4520 0 0 {name=Cw43 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1500 4490 0 0 {name=l497 lab=mid}
C {lab_pin.sym} 1500 4550 0 0 {name=l498 lab=vss}
C {capa.sym} 1760 4520 0 0 {name=Cw44 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 4490 0 0 {name=l499 lab=trim}
C {lab_pin.sym} 1760 4550 0 0 {name=l500 lab=vss}
C {capa.sym} 2020 4520 0 0 {name=Cw45 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2020 4490 0 0 {name=l501 lab=bres}
C {lab_pin.sym} 2020 4550 0 0 {name=l502 lab=vss}
C {capa.sym} 200 4760 0 0 {name=Cw46 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 4730 0 0 {name=l503 lab=bbias}
C {lab_pin.sym} 200 4790 0 0 {name=l504 lab=vss}
C {capa.sym} 460 4760 0 0 {name=Cw47 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 4730 0 0 {name=l505 lab=btail}
C {lab_pin.sym} 460 4790 0 0 {name=l506 lab=vss}
C {capa.sym} 720 4760 0 0 {name=Cw48 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 4730 0 0 {name=l507 lab=bd}
C {lab_pin.sym} 720 4790 0 0 {name=l508 lab=vss}
C {capa.sym} 980 4760 0 0 {name=Cw49 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 4730 0 0 {name=l509 lab=vtr}
C {lab_pin.sym} 980 4790 0 0 {name=l510 lab=vss}
C {capa.sym} 1240 4760 0 0 {name=Cw50 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1240 4730 0 0 {name=l511 lab=vtrt}
C {lab_pin.sym} 1240 4790 0 0 {name=l512 lab=vss}
C {capa.sym} 1500 4760 0 0 {name=Cw51 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1500 4730 0 0 {name=l513 lab=tt1}
C {lab_pin.sym} 1500 4790 0 0 {name=l514 lab=vss}
C {capa.sym} 1760 4760 0 0 {name=Cw52 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 4730 0 0 {name=l515 lab=ttail}
C {lab_pin.sym} 1760 4790 0 0 {name=l516 lab=vss}
C {capa.sym} 2020 4760 0 0 {name=Cw53 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2020 4730 0 0 {name=l517 lab=tb}
C {lab_pin.sym} 2020 4790 0 0 {name=l518 lab=vss}
C {capa.sym} 200 5000 0 0 {name=Cw54 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 4970 0 0 {name=l519 lab=en_b}
C {lab_pin.sym} 200 5030 0 0 {name=l520 lab=vss}
C {capa.sym} 460 5000 0 0 {name=Cw55 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 4970 0 0 {name=l521 lab=hold_b}
C {lab_pin.sym} 460 5030 0 0 {name=l522 lab=vss}
C {capa.sym} 720 5000 0 0 {name=Cw56 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 4970 0 0 {name=l523 lab=isink}
C {lab_pin.sym} 720 5030 0 0 {name=l524 lab=vss}
