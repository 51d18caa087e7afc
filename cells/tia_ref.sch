v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 0 20 0 0 {name=p1 lab=out}
C {ipin.sym} 0 40 0 0 {name=p2 lab=hold}
C {ipin.sym} 0 60 0 0 {name=p3 lab=en}
C {iopin.sym} 0 80 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 100 0 0 {name=p5 lab=vss}
C {nmos4.sym} 200 200 0 0 {name=M1n model=nmos_slvt l=21n extra="nfin=44"}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=ro1}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=rin}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {quarter of the tia device} 240 140 0 0 0.2 0.2 {}
C {pmos4.sym} 460 200 0 0 {name=M1p model=pmos_slvt l=21n extra="nfin=44"}
C {lab_pin.sym} 480 170 0 0 {name=l5 lab=rvp}
C {lab_pin.sym} 440 200 0 0 {name=l6 lab=rin}
C {lab_pin.sym} 480 230 0 0 {name=l7 lab=ro1}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=vdd}
T {equal fins to the nmos put the trip point near vdd/2} 500 140 0 0 0.2 0.2 {}
C {nmos4.sym} 720 200 0 0 {name=M1ln model=nmos_slvt l=21n extra="nfin=9"}
C {lab_pin.sym} 740 170 0 0 {name=l9 lab=ro1}
C {lab_pin.sym} 700 200 0 0 {name=l10 lab=ro1}
C {lab_pin.sym} 740 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l12 lab=vss}
C {pmos4.sym} 980 200 0 0 {name=M1lp model=pmos_slvt l=21n extra="nfin=9"}
C {lab_pin.sym} 1000 170 0 0 {name=l13 lab=rvp}
C {lab_pin.sym} 960 200 0 0 {name=l14 lab=ro1}
C {lab_pin.sym} 1000 230 0 0 {name=l15 lab=ro1}
C {lab_pin.sym} 1000 200 0 0 {name=l16 lab=vdd}
C {nmos4.sym} 1240 200 0 0 {name=M2n model=nmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1260 170 0 0 {name=l17 lab=ro2}
C {lab_pin.sym} 1220 200 0 0 {name=l18 lab=ro1}
C {lab_pin.sym} 1260 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1260 200 0 0 {name=l20 lab=vss}
T {quarter of the tia device} 1280 140 0 0 0.2 0.2 {}
C {pmos4.sym} 1500 200 0 0 {name=M2p model=pmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=rvp}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=ro1}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=ro2}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=vdd}
T {equal fins to the nmos put the trip point near vdd/2} 1540 140 0 0 0.2 0.2 {}
C {nmos4.sym} 1760 200 0 0 {name=M2ln model=nmos_slvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1780 170 0 0 {name=l25 lab=ro2}
C {lab_pin.sym} 1740 200 0 0 {name=l26 lab=ro2}
C {lab_pin.sym} 1780 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l28 lab=vss}
C {pmos4.sym} 2020 200 0 0 {name=M2lp model=pmos_slvt l=21n extra="nfin=4"}
C {lab_pin.sym} 2040 170 0 0 {name=l29 lab=rvp}
C {lab_pin.sym} 2000 200 0 0 {name=l30 lab=ro2}
C {lab_pin.sym} 2040 230 0 0 {name=l31 lab=ro2}
C {lab_pin.sym} 2040 200 0 0 {name=l32 lab=vdd}
C {nmos4.sym} 200 440 0 0 {name=M3n model=nmos_slvt l=21n extra="nfin=22"}
C {lab_pin.sym} 220 410 0 0 {name=l33 lab=rout}
C {lab_pin.sym} 180 440 0 0 {name=l34 lab=ro2}
C {lab_pin.sym} 220 470 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 440 0 0 {name=l36 lab=vss}
T {quarter of the tia device} 240 380 0 0 0.2 0.2 {}
C {pmos4.sym} 460 440 0 0 {name=M3p model=pmos_slvt l=21n extra="nfin=22"}
C {lab_pin.sym} 480 410 0 0 {name=l37 lab=rvp}
C {lab_pin.sym} 440 440 0 0 {name=l38 lab=ro2}
C {lab_pin.sym} 480 470 0 0 {name=l39 lab=rout}
C {lab_pin.sym} 480 440 0 0 {name=l40 lab=vdd}
T {equal fins to the nmos put the trip point near vdd/2} 500 380 0 0 0.2 0.2 {}
C {nmos4.sym} 720 440 0 0 {name=M3ln model=nmos_slvt l=21n extra="nfin=5"}
C {lab_pin.sym} 740 410 0 0 {name=l41 lab=rout}
C {lab_pin.sym} 700 440 0 0 {name=l42 lab=rout}
C {lab_pin.sym} 740 470 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 740 440 0 0 {name=l44 lab=vss}
C {pmos4.sym} 980 440 0 0 {name=M3lp model=pmos_slvt l=21n extra="nfin=5"}
C {lab_pin.sym} 1000 410 0 0 {name=l45 lab=rvp}
C {lab_pin.sym} 960 440 0 0 {name=l46 lab=rout}
C {lab_pin.sym} 1000 470 0 0 {name=l47 lab=rout}
C {lab_pin.sym} 1000 440 0 0 {name=l48 lab=vdd}
C {res.sym} 1240 440 0 0 {name=RF value="\{6.4k*rscale\}"}
C {lab_pin.sym} 1240 410 0 0 {name=l49 lab=rout}
C {lab_pin.sym} 1240 470 0 0 {name=l50 lab=rin}
T {four times the tia R_F} 1260 380 0 0 0.2 0.2 {}
C {capa.sym} 1500 440 0 0 {name=CF value="\{1f*cscale\}"}
C {lab_pin.sym} 1500 410 0 0 {name=l51 lab=rout}
C {lab_pin.sym} 1500 470 0 0 {name=l52 lab=rin}
T {quarter of the tia C_F} 1520 380 0 0 0.2 0.2 {}
C {pmos4.sym} 1760 440 0 0 {name=Mhead model=pmos_lvt l=21n extra="nfin=200"}
C {lab_pin.sym} 1780 410 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1740 440 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 1780 470 0 0 {name=l55 lab=rvp}
C {lab_pin.sym} 1780 440 0 0 {name=l56 lab=vdd}
T {quarter of the tia header} 1800 380 0 0 0.2 0.2 {}
C {nmos4.sym} 2020 440 0 0 {name=Mshunt model=nmos_slvt l=21n extra="nfin=6"}
C {lab_pin.sym} 2040 410 0 0 {name=l57 lab=rin}
C {lab_pin.sym} 2000 440 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 2040 470 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2040 440 0 0 {name=l60 lab=vss}
T {matches the tia input switch leakage} 2060 380 0 0 0.2 0.2 {}
C {res.sym} 200 680 0 0 {name=Rlpf value="\{100k*rscale\}"}
C {lab_pin.sym} 200 650 0 0 {name=l61 lab=rout}
C {lab_pin.sym} 200 710 0 0 {name=l62 lab=rfilt}
T {with Chold a 3 MHz corner} 220 620 0 0 0.2 0.2 {}
C {nmos4.sym} 460 680 0 0 {name=Mbyn model=nmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 480 650 0 0 {name=l63 lab=rfilt}
C {lab_pin.sym} 440 680 0 0 {name=l64 lab=byp}
C {lab_pin.sym} 480 710 0 0 {name=l65 lab=rout}
C {lab_pin.sym} 480 680 0 0 {name=l66 lab=vss}
T {wake bypass, a few kOhm so Chold recharges in ns} 500 620 0 0 0.2 0.2 {}
C {pmos4.sym} 720 680 0 0 {name=Mbyp model=pmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 740 650 0 0 {name=l67 lab=rout}
C {lab_pin.sym} 700 680 0 0 {name=l68 lab=byp_b}
C {lab_pin.sym} 740 710 0 0 {name=l69 lab=rfilt}
C {lab_pin.sym} 740 680 0 0 {name=l70 lab=vdd}
C {nmos4.sym} 980 680 0 0 {name=Mt1 model=nmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1000 650 0 0 {name=l71 lab=mid}
C {lab_pin.sym} 960 680 0 0 {name=l72 lab=iso_b}
C {lab_pin.sym} 1000 710 0 0 {name=l73 lab=rfilt}
C {lab_pin.sym} 1000 680 0 0 {name=l74 lab=vss}
T {T-switch, in the wake path too} 1020 620 0 0 0.2 0.2 {}
C {nmos4.sym} 1240 680 0 0 {name=Mt2 model=nmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1260 650 0 0 {name=l75 lab=out}
C {lab_pin.sym} 1220 680 0 0 {name=l76 lab=iso_b}
C {lab_pin.sym} 1260 710 0 0 {name=l77 lab=mid}
C {lab_pin.sym} 1260 680 0 0 {name=l78 lab=vss}
C {pmos4.sym} 1500 680 0 0 {name=Mtmid model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1520 650 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1480 680 0 0 {name=l80 lab=iso_b}
C {lab_pin.sym} 1520 710 0 0 {name=l81 lab=mid}
C {lab_pin.sym} 1520 680 0 0 {name=l82 lab=vdd}
T {lifts the middle node in idle so Mt2 sees a negative gate drive} 1540 620 0 0 0.2 0.2 {}
C {capa.sym} 1760 680 0 0 {name=Chold value="\{0.5p*cscale\}"}
C {lab_pin.sym} 1760 650 0 0 {name=l83 lab=out}
C {lab_pin.sym} 1760 710 0 0 {name=l84 lab=vss}
T {filter and hold capacitor} 1780 620 0 0 0.2 0.2 {}
C {pmos4.sym} 2020 680 0 0 {name=MIenp model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2040 650 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2000 680 0 0 {name=l86 lab=en}
C {lab_pin.sym} 2040 710 0 0 {name=l87 lab=en_b}
C {lab_pin.sym} 2040 680 0 0 {name=l88 lab=vdd}
C {nmos4.sym} 200 920 0 0 {name=MIenn model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 220 890 0 0 {name=l89 lab=en_b}
C {lab_pin.sym} 180 920 0 0 {name=l90 lab=en}
C {lab_pin.sym} 220 950 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 220 920 0 0 {name=l92 lab=vss}
C {pmos4.sym} 460 920 0 0 {name=MIholdp model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 480 890 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 440 920 0 0 {name=l94 lab=hold}
C {lab_pin.sym} 480 950 0 0 {name=l95 lab=hold_b}
C {lab_pin.sym} 480 920 0 0 {name=l96 lab=vdd}
C {nmos4.sym} 720 920 0 0 {name=MIholdn model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 740 890 0 0 {name=l97 lab=hold_b}
C {lab_pin.sym} 700 920 0 0 {name=l98 lab=hold}
C {lab_pin.sym} 740 950 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 740 920 0 0 {name=l100 lab=vss}
C {pmos4.sym} 980 920 0 0 {name=MXisopa model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1000 890 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 960 920 0 0 {name=l102 lab=hold_b}
C {lab_pin.sym} 1000 950 0 0 {name=l103 lab=Xiso_x}
C {lab_pin.sym} 1000 920 0 0 {name=l104 lab=vdd}
T {isolate in idle only: hold and not en} 1020 860 0 0 0.2 0.2 {}
C {pmos4.sym} 1240 920 0 0 {name=MXisopb model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1260 890 0 0 {name=l105 lab=Xiso_x}
C {lab_pin.sym} 1220 920 0 0 {name=l106 lab=en}
C {lab_pin.sym} 1260 950 0 0 {name=l107 lab=iso}
C {lab_pin.sym} 1260 920 0 0 {name=l108 lab=vdd}
C {nmos4.sym} 1500 920 0 0 {name=MXisona model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1520 890 0 0 {name=l109 lab=iso}
C {lab_pin.sym} 1480 920 0 0 {name=l110 lab=hold_b}
C {lab_pin.sym} 1520 950 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 920 0 0 {name=l112 lab=vss}
C {nmos4.sym} 1760 920 0 0 {name=MXisonb model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1780 890 0 0 {name=l113 lab=iso}
C {lab_pin.sym} 1740 920 0 0 {name=l114 lab=en}
C {lab_pin.sym} 1780 950 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1780 920 0 0 {name=l116 lab=vss}
C {pmos4.sym} 2020 920 0 0 {name=MIisop model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2040 890 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2000 920 0 0 {name=l118 lab=iso}
C {lab_pin.sym} 2040 950 0 0 {name=l119 lab=iso_b}
C {lab_pin.sym} 2040 920 0 0 {name=l120 lab=vdd}
C {nmos4.sym} 200 1160 0 0 {name=MIison model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 220 1130 0 0 {name=l121 lab=iso_b}
C {lab_pin.sym} 180 1160 0 0 {name=l122 lab=iso}
C {lab_pin.sym} 220 1190 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 220 1160 0 0 {name=l124 lab=vss}
C {pmos4.sym} 460 1160 0 0 {name=MXbyppa model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 480 1130 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 440 1160 0 0 {name=l126 lab=hold_b}
C {lab_pin.sym} 480 1190 0 0 {name=l127 lab=Xbyp_x}
C {lab_pin.sym} 480 1160 0 0 {name=l128 lab=vdd}
T {bypass in the wake window: hold and en} 500 1100 0 0 0.2 0.2 {}
C {pmos4.sym} 720 1160 0 0 {name=MXbyppb model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 740 1130 0 0 {name=l129 lab=Xbyp_x}
C {lab_pin.sym} 700 1160 0 0 {name=l130 lab=en_b}
C {lab_pin.sym} 740 1190 0 0 {name=l131 lab=byp}
C {lab_pin.sym} 740 1160 0 0 {name=l132 lab=vdd}
C {nmos4.sym} 980 1160 0 0 {name=MXbypna model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1000 1130 0 0 {name=l133 lab=byp}
C {lab_pin.sym} 960 1160 0 0 {name=l134 lab=hold_b}
C {lab_pin.sym} 1000 1190 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1000 1160 0 0 {name=l136 lab=vss}
C {nmos4.sym} 1240 1160 0 0 {name=MXbypnb model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1260 1130 0 0 {name=l137 lab=byp}
C {lab_pin.sym} 1220 1160 0 0 {name=l138 lab=en_b}
C {lab_pin.sym} 1260 1190 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1260 1160 0 0 {name=l140 lab=vss}
C {pmos4.sym} 1500 1160 0 0 {name=MIbypp model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1520 1130 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1480 1160 0 0 {name=l142 lab=byp}
C {lab_pin.sym} 1520 1190 0 0 {name=l143 lab=byp_b}
C {lab_pin.sym} 1520 1160 0 0 {name=l144 lab=vdd}
C {nmos4.sym} 1760 1160 0 0 {name=MIbypn model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1780 1130 0 0 {name=l145 lab=byp_b}
C {lab_pin.sym} 1740 1160 0 0 {name=l146 lab=byp}
C {lab_pin.sym} 1780 1190 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1780 1160 0 0 {name=l148 lab=vss}
C {capa.sym} 2020 1160 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2020 1130 0 0 {name=l149 lab=out}
C {lab_pin.sym} 2020 1190 0 0 {name=l150 lab=vss}
C {capa.sym} 200 1400 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 1370 0 0 {name=l151 lab=ro1}
C {lab_pin.sym} 200 1430 0 0 {name=l152 lab=vss}
C {capa.sym} 460 1400 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 1370 0 0 {name=l153 lab=ro2}
C {lab_pin.sym} 460 1430 0 0 {name=l154 lab=vss}
C {capa.sym} 720 1400 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1370 0 0 {name=l155 lab=rvp}
C {lab_pin.sym} 720 1430 0 0 {name=l156 lab=vss}
C {capa.sym} 980 1400 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 1370 0 0 {name=l157 lab=Xiso_x}
C {lab_pin.sym} 980 1430 0 0 {name=l158 lab=vss}
C {capa.sym} 1240 1400 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1240 1370 0 0 {name=l159 lab=Xbyp_x}
C {lab_pin.sym} 1240 1430 0 0 {name=l160 lab=vss}
C {capa.sym} 1500 1400 0 0 {name=Cw7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1500 1370 0 0 {name=l161 lab=rin}
C {lab_pin.sym} 1500 1430 0 0 {name=l162 lab=vss}
C {capa.sym} 1760 1400 0 0 {name=Cw8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 1370 0 0 {name=l163 lab=rout}
C {lab_pin.sym} 1760 1430 0 0 {name=l164 lab=vss}
C {capa.sym} 2020 1400 0 0 {name=Cw9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2020 1370 0 0 {name=l165 lab=rfilt}
C {lab_pin.sym} 2020 1430 0 0 {name=l166 lab=vss}
C {capa.sym} 200 1640 0 0 {name=Cw10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 1610 0 0 {name=l167 lab=mid}
C {lab_pin.sym} 200 1670 0 0 {name=l168 lab=vss}
C {capa.sym} 460 1640 0 0 {name=Cw11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 1610 0 0 {name=l169 lab=en_b}
C {lab_pin.sym} 460 1670 0 0 {name=l170 lab=vss}
C {capa.sym} 720 1640 0 0 {name=Cw12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1610 0 0 {name=l171 lab=hold_b}
C {lab_pin.sym} 720 1670 0 0 {name=l172 lab=vss}
C {capa.sym} 980 1640 0 0 {name=Cw13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 1610 0 0 {name=l173 lab=iso}
C {lab_pin.sym} 980 1670 0 0 {name=l174 lab=vss}
C {capa.sym} 1240 1640 0 0 {name=Cw14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1240 1610 0 0 {name=l175 lab=iso_b}
C {lab_pin.sym} 1240 1670 0 0 {name=l176 lab=vss}
C {capa.sym} 1500 1640 0 0 {name=Cw15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1500 1610 0 0 {name=l177 lab=byp}
C {lab_pin.sym} 1500 1670 0 0 {name=l178 lab=vss}
C {capa.sym} 1760 1640 0 0 {name=Cw16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 1610 0 0 {name=l179 lab=byp_b}
C {lab_pin.sym} 1760 1670 0 0 {name=l180 lab=vss}
