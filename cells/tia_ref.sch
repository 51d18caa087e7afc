v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_ref} -600 -300 0 0 0.4 0.4 {}
C {opin.sym} -600 0 0 0 {name=p1 lab=out}
C {ipin.sym} -600 20 0 0 {name=p2 lab=hold}
C {ipin.sym} -600 40 0 0 {name=p3 lab=en}
C {iopin.sym} -600 60 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 80 0 0 {name=p5 lab=vss}
T {replica amplifier} -20 -130 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=N1n model=nmos_slvt l=21n nfin=44}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ro1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rin}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {quarter of the tia device} 40 -70 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N1p model=pmos_slvt l=21n nfin=44}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=rvp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=rin}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=ro1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {equal fins to the nmos put the trip point near vdd/2} 440 -70 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N1ln model=nmos_slvt l=21n nfin=9}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=ro1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ro1}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=N1lp model=pmos_slvt l=21n nfin=9}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=rvp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ro1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=ro1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1600 0 0 0 {name=N2n model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=ro2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ro1}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {quarter of the tia device} 1640 -70 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=N2p model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=rvp}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ro1}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=ro2}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {equal fins to the nmos put the trip point near vdd/2} 2040 -70 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=N2ln model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=ro2}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=ro2}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {pfet.sym} 400 300 0 0 {name=N2lp model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=rvp}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=ro2}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=ro2}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
C {nfet.sym} 800 300 0 0 {name=N3n model=nmos_slvt l=21n nfin=22}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=rout}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=ro2}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {quarter of the tia device} 840 230 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=N3p model=pmos_slvt l=21n nfin=22}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=rvp}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=ro2}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=rout}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
T {equal fins to the nmos put the trip point near vdd/2} 1240 230 0 0 0.2 0.2 {}
C {nfet.sym} 1600 300 0 0 {name=N3ln model=nmos_slvt l=21n nfin=5}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=rout}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=rout}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
C {pfet.sym} 2000 300 0 0 {name=N3lp model=pmos_slvt l=21n nfin=5}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=rvp}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=rout}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=rout}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vdd}
C {res.sym} 0 600 0 0 {name=RF value="\{6.4k*rscale\}"}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=rout}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=rin}
T {four times the tia R_F} 20 530 0 0 0.2 0.2 {}
C {capa.sym} 400 600 0 0 {name=CF value="\{1f*cscale\}"}
C {lab_pin.sym} 400 570 0 0 {name=l51 lab=rout}
C {lab_pin.sym} 400 630 0 0 {name=l52 lab=rin}
T {quarter of the tia C_F} 420 530 0 0 0.2 0.2 {}
C {pfet.sym} 800 600 0 0 {name=Nhead model=pmos_lvt l=21n nfin=200}
C {lab_pin.sym} 820 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 820 630 0 0 {name=l55 lab=rvp}
C {lab_pin.sym} 820 600 0 0 {name=l56 lab=vdd}
T {quarter of the tia header} 840 530 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=Nshunt model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 1220 570 0 0 {name=l57 lab=rin}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 1220 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l60 lab=vss}
T {matches the tia input switch leakage} 1240 530 0 0 0.2 0.2 {}
T {filter and hold} -20 870 0 0 0.3 0.3 {}
C {res.sym} 0 1000 0 0 {name=Rlpf value="\{100k*rscale\}"}
C {lab_pin.sym} 0 970 0 0 {name=l61 lab=rout}
C {lab_pin.sym} 0 1030 0 0 {name=l62 lab=rfilt}
T {with Chold a 3 MHz corner} 20 930 0 0 0.2 0.2 {}
C {nfet.sym} 400 1000 0 0 {name=Nbyn model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 420 970 0 0 {name=l63 lab=rfilt}
C {lab_pin.sym} 380 1000 0 0 {name=l64 lab=byp}
C {lab_pin.sym} 420 1030 0 0 {name=l65 lab=rout}
C {lab_pin.sym} 420 1000 0 0 {name=l66 lab=vss}
T {wake bypass, a few kOhm so Chold recharges in ns} 440 930 0 0 0.2 0.2 {}
C {pfet.sym} 800 1000 0 0 {name=Nbyp model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 820 970 0 0 {name=l67 lab=rout}
C {lab_pin.sym} 780 1000 0 0 {name=l68 lab=byp_b}
C {lab_pin.sym} 820 1030 0 0 {name=l69 lab=rfilt}
C {lab_pin.sym} 820 1000 0 0 {name=l70 lab=vdd}
C {nfet.sym} 1200 1000 0 0 {name=Nt1 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1220 970 0 0 {name=l71 lab=mid}
C {lab_pin.sym} 1180 1000 0 0 {name=l72 lab=iso_b}
C {lab_pin.sym} 1220 1030 0 0 {name=l73 lab=rfilt}
C {lab_pin.sym} 1220 1000 0 0 {name=l74 lab=vss}
T {T-switch, in the wake path too} 1240 930 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1000 0 0 {name=Nt2 model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1620 970 0 0 {name=l75 lab=out}
C {lab_pin.sym} 1580 1000 0 0 {name=l76 lab=iso_b}
C {lab_pin.sym} 1620 1030 0 0 {name=l77 lab=mid}
C {lab_pin.sym} 1620 1000 0 0 {name=l78 lab=vss}
C {pfet.sym} 2000 1000 0 0 {name=Ntmid model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 970 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l80 lab=iso_b}
C {lab_pin.sym} 2020 1030 0 0 {name=l81 lab=mid}
C {lab_pin.sym} 2020 1000 0 0 {name=l82 lab=vdd}
T {lifts the middle node in idle so Mt2 sees a negative gate drive} 2040 930 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=Chold value="\{0.5p*cscale\}"}
C {lab_pin.sym} 0 1270 0 0 {name=l83 lab=out}
C {lab_pin.sym} 0 1330 0 0 {name=l84 lab=vss}
T {filter and hold capacitor} 20 1230 0 0 0.2 0.2 {}
T {switch control} -20 1570 0 0 0.3 0.3 {}
C {pfet.sym} 0 1700 0 0 {name=NIenp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1670 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l86 lab=en}
C {lab_pin.sym} 20 1730 0 0 {name=l87 lab=en_b}
C {lab_pin.sym} 20 1700 0 0 {name=l88 lab=vdd}
C {nfet.sym} 400 1700 0 0 {name=NIenn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 1670 0 0 {name=l89 lab=en_b}
C {lab_pin.sym} 380 1700 0 0 {name=l90 lab=en}
C {lab_pin.sym} 420 1730 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 420 1700 0 0 {name=l92 lab=vss}
C {pfet.sym} 800 1700 0 0 {name=NIholdp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 1670 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 780 1700 0 0 {name=l94 lab=hold}
C {lab_pin.sym} 820 1730 0 0 {name=l95 lab=hold_b}
C {lab_pin.sym} 820 1700 0 0 {name=l96 lab=vdd}
C {nfet.sym} 1200 1700 0 0 {name=NIholdn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 1670 0 0 {name=l97 lab=hold_b}
C {lab_pin.sym} 1180 1700 0 0 {name=l98 lab=hold}
C {lab_pin.sym} 1220 1730 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1220 1700 0 0 {name=l100 lab=vss}
C {pfet.sym} 1600 1700 0 0 {name=NXisopa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 1670 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1580 1700 0 0 {name=l102 lab=hold_b}
C {lab_pin.sym} 1620 1730 0 0 {name=l103 lab=Xiso_x}
C {lab_pin.sym} 1620 1700 0 0 {name=l104 lab=vdd}
T {isolate in idle only: hold and not en} 1640 1630 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1700 0 0 {name=NXisopb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 1670 0 0 {name=l105 lab=Xiso_x}
C {lab_pin.sym} 1980 1700 0 0 {name=l106 lab=en}
C {lab_pin.sym} 2020 1730 0 0 {name=l107 lab=iso}
C {lab_pin.sym} 2020 1700 0 0 {name=l108 lab=vdd}
C {nfet.sym} 0 2000 0 0 {name=NXisona model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1970 0 0 {name=l109 lab=iso}
C {lab_pin.sym} -20 2000 0 0 {name=l110 lab=hold_b}
C {lab_pin.sym} 20 2030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l112 lab=vss}
C {nfet.sym} 400 2000 0 0 {name=NXisonb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 1970 0 0 {name=l113 lab=iso}
C {lab_pin.sym} 380 2000 0 0 {name=l114 lab=en}
C {lab_pin.sym} 420 2030 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=l116 lab=vss}
C {pfet.sym} 800 2000 0 0 {name=NIisop model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 1970 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 780 2000 0 0 {name=l118 lab=iso}
C {lab_pin.sym} 820 2030 0 0 {name=l119 lab=iso_b}
C {lab_pin.sym} 820 2000 0 0 {name=l120 lab=vdd}
C {nfet.sym} 1200 2000 0 0 {name=NIison model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 1970 0 0 {name=l121 lab=iso_b}
C {lab_pin.sym} 1180 2000 0 0 {name=l122 lab=iso}
C {lab_pin.sym} 1220 2030 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l124 lab=vss}
C {pfet.sym} 1600 2000 0 0 {name=NXbyppa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 1970 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1580 2000 0 0 {name=l126 lab=hold_b}
C {lab_pin.sym} 1620 2030 0 0 {name=l127 lab=Xbyp_x}
C {lab_pin.sym} 1620 2000 0 0 {name=l128 lab=vdd}
T {bypass in the wake window: hold and en} 1640 1930 0 0 0.2 0.2 {}
C {pfet.sym} 2000 2000 0 0 {name=NXbyppb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 1970 0 0 {name=l129 lab=Xbyp_x}
C {lab_pin.sym} 1980 2000 0 0 {name=l130 lab=en_b}
C {lab_pin.sym} 2020 2030 0 0 {name=l131 lab=byp}
C {lab_pin.sym} 2020 2000 0 0 {name=l132 lab=vdd}
C {nfet.sym} 0 2300 0 0 {name=NXbypna model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2270 0 0 {name=l133 lab=byp}
C {lab_pin.sym} -20 2300 0 0 {name=l134 lab=hold_b}
C {lab_pin.sym} 20 2330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 2300 0 0 {name=l136 lab=vss}
C {nfet.sym} 400 2300 0 0 {name=NXbypnb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 2270 0 0 {name=l137 lab=byp}
C {lab_pin.sym} 380 2300 0 0 {name=l138 lab=en_b}
C {lab_pin.sym} 420 2330 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 420 2300 0 0 {name=l140 lab=vss}
C {pfet.sym} 800 2300 0 0 {name=NIbypp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 2270 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 780 2300 0 0 {name=l142 lab=byp}
C {lab_pin.sym} 820 2330 0 0 {name=l143 lab=byp_b}
C {lab_pin.sym} 820 2300 0 0 {name=l144 lab=vdd}
C {nfet.sym} 1200 2300 0 0 {name=NIbypn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 2270 0 0 {name=l145 lab=byp_b}
C {lab_pin.sym} 1180 2300 0 0 {name=l146 lab=byp}
C {lab_pin.sym} 1220 2330 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1220 2300 0 0 {name=l148 lab=vss}
T {wire loads} -20 2570 0 0 0.3 0.3 {}
C {capa.sym} 0 2700 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2670 0 0 {name=l149 lab=out}
C {lab_pin.sym} 0 2730 0 0 {name=l150 lab=vss}
C {capa.sym} 160 2700 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 2670 0 0 {name=l151 lab=ro1}
C {lab_pin.sym} 160 2730 0 0 {name=l152 lab=vss}
C {capa.sym} 320 2700 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 2670 0 0 {name=l153 lab=ro2}
C {lab_pin.sym} 320 2730 0 0 {name=l154 lab=vss}
C {capa.sym} 480 2700 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 2670 0 0 {name=l155 lab=rvp}
C {lab_pin.sym} 480 2730 0 0 {name=l156 lab=vss}
C {capa.sym} 640 2700 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 2670 0 0 {name=l157 lab=Xiso_x}
C {lab_pin.sym} 640 2730 0 0 {name=l158 lab=vss}
C {capa.sym} 800 2700 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 2670 0 0 {name=l159 lab=Xbyp_x}
C {lab_pin.sym} 800 2730 0 0 {name=l160 lab=vss}
C {capa.sym} 960 2700 0 0 {name=Cw7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 2670 0 0 {name=l161 lab=rin}
C {lab_pin.sym} 960 2730 0 0 {name=l162 lab=vss}
C {capa.sym} 1120 2700 0 0 {name=Cw8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 2670 0 0 {name=l163 lab=rout}
C {lab_pin.sym} 1120 2730 0 0 {name=l164 lab=vss}
C {capa.sym} 1280 2700 0 0 {name=Cw9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 2670 0 0 {name=l165 lab=rfilt}
C {lab_pin.sym} 1280 2730 0 0 {name=l166 lab=vss}
C {capa.sym} 1440 2700 0 0 {name=Cw10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 2670 0 0 {name=l167 lab=mid}
C {lab_pin.sym} 1440 2730 0 0 {name=l168 lab=vss}
C {capa.sym} 0 2860 0 0 {name=Cw11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2830 0 0 {name=l169 lab=en_b}
C {lab_pin.sym} 0 2890 0 0 {name=l170 lab=vss}
C {capa.sym} 160 2860 0 0 {name=Cw12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 2830 0 0 {name=l171 lab=hold_b}
C {lab_pin.sym} 160 2890 0 0 {name=l172 lab=vss}
C {capa.sym} 320 2860 0 0 {name=Cw13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 2830 0 0 {name=l173 lab=iso}
C {lab_pin.sym} 320 2890 0 0 {name=l174 lab=vss}
C {capa.sym} 480 2860 0 0 {name=Cw14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 2830 0 0 {name=l175 lab=iso_b}
C {lab_pin.sym} 480 2890 0 0 {name=l176 lab=vss}
C {capa.sym} 640 2860 0 0 {name=Cw15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 2830 0 0 {name=l177 lab=byp}
C {lab_pin.sym} 640 2890 0 0 {name=l178 lab=vss}
C {capa.sym} 800 2860 0 0 {name=Cw16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 2830 0 0 {name=l179 lab=byp_b}
C {lab_pin.sym} 800 2890 0 0 {name=l180 lab=vss}
