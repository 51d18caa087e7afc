v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slicer} -600 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 20 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 40 0 0 {name=p3 lab=ck}
C {opin.sym} -600 60 0 0 {name=p4 lab=q}
C {opin.sym} -600 80 0 0 {name=p5 lab=qb}
C {ipin.sym} -600 100 0 0 {name=p6 lab=trim4}
C {ipin.sym} -600 120 0 0 {name=p7 lab=trim3}
C {ipin.sym} -600 140 0 0 {name=p8 lab=trim2}
C {ipin.sym} -600 160 0 0 {name=p9 lab=trim1}
C {ipin.sym} -600 180 0 0 {name=p10 lab=trim0}
C {iopin.sym} -600 220 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p13 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {StrongARM latch} -20 270 0 0 0.3 0.3 {}
T {ck drives the tail and the four precharge devices directly. The clkbuf already gates ck0 and ck180, and a second gate here only delayed the sampling instant} -20 300 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=NP1 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
T {output precharge, complete within the low half of ck at ss} 40 330 0 0 0.2 0.2 {}
C {pfet.sym} 400 400 0 0 {name=NP2 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vdd}
C {pfet.sym} 800 400 0 0 {name=NP5 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 820 430 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=vdd}
T {cross-coupled pmos, sized with the nmos for a short regeneration time constant} 840 330 0 0 0.2 0.2 {}
C {pfet.sym} 1200 400 0 0 {name=NP6 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1220 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=vdd}
C {nfet.sym} 1600 400 0 0 {name=NN3 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1620 370 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 1620 430 0 0 {name=l43 lab=intp}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=vss}
C {nfet.sym} 2000 400 0 0 {name=NN4 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 2020 430 0 0 {name=l47 lab=intn}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=vss}
C {pfet.sym} 0 700 0 0 {name=NP3 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 20 730 0 0 {name=l51 lab=intp}
C {lab_pin.sym} 20 700 0 0 {name=l52 lab=vdd}
T {integrating-node precharge, so no charge is left from the last decision} 40 630 0 0 0.2 0.2 {}
C {pfet.sym} 400 700 0 0 {name=NP4 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 420 670 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 700 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 420 730 0 0 {name=l55 lab=intn}
C {lab_pin.sym} 420 700 0 0 {name=l56 lab=vdd}
C {nfet.sym} 800 700 0 0 {name=NN1 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 820 670 0 0 {name=l57 lab=intp}
C {lab_pin.sym} 780 700 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 820 730 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 820 700 0 0 {name=l60 lab=vss}
T {input pair of 64 fins: offset sigma 5.5 mV (31 mV / sqrt(64) x 1.41), so the trim range covers 4 sigma. Larger would add CTLE load and kickback for no speed} 840 630 0 0 0.2 0.2 {}
C {nfet.sym} 1200 700 0 0 {name=NN2 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 1220 670 0 0 {name=l61 lab=intn}
C {lab_pin.sym} 1180 700 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 1220 730 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 1220 700 0 0 {name=l64 lab=vss}
C {nfet.sym} 1600 700 0 0 {name=NN0 model=nmos_lvt l=21n nfin=48}
C {lab_pin.sym} 1620 670 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 1580 700 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1620 730 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l68 lab=vss}
T {tail switch, strong enough that the pair integrates fast at ss with the input common mode at 0.45 V} 1640 630 0 0 0.2 0.2 {}
T {SR latch} -20 970 0 0 0.3 0.3 {}
C {pfet.sym} 0 1100 0 0 {name=NS1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1070 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 20 1130 0 0 {name=l71 lab=set}
C {lab_pin.sym} 20 1100 0 0 {name=l72 lab=vdd}
T {inverters give the latch nodes the same load at every evaluation, so no decision leaks into the next} 40 1030 0 0 0.2 0.2 {}
C {nfet.sym} 400 1100 0 0 {name=NS2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 1070 0 0 {name=l73 lab=set}
C {lab_pin.sym} 380 1100 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 420 1130 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 420 1100 0 0 {name=l76 lab=vss}
C {pfet.sym} 800 1100 0 0 {name=NS3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 1070 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 780 1100 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 820 1130 0 0 {name=l79 lab=reset}
C {lab_pin.sym} 820 1100 0 0 {name=l80 lab=vdd}
C {nfet.sym} 1200 1100 0 0 {name=NS4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 1070 0 0 {name=l81 lab=reset}
C {lab_pin.sym} 1180 1100 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 1220 1130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 1100 0 0 {name=l84 lab=vss}
C {pfet.sym} 1600 1100 0 0 {name=NS5 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1620 1070 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1580 1100 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 1620 1130 0 0 {name=l87 lab=q}
C {lab_pin.sym} 1620 1100 0 0 {name=l88 lab=vdd}
T {q is pulled up by outn and down by reset, 4 fins for the demux flip-flop and wire} 1640 1030 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1100 0 0 {name=NS6 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 2020 1070 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1980 1100 0 0 {name=l90 lab=reset}
C {lab_pin.sym} 2020 1130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2020 1100 0 0 {name=l92 lab=vss}
C {pfet.sym} 0 1400 0 0 {name=NS7 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 1370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l94 lab=outp}
C {lab_pin.sym} 20 1430 0 0 {name=l95 lab=qb}
C {lab_pin.sym} 20 1400 0 0 {name=l96 lab=vdd}
C {nfet.sym} 400 1400 0 0 {name=NS8 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 420 1370 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 380 1400 0 0 {name=l98 lab=set}
C {lab_pin.sym} 420 1430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l100 lab=vss}
C {pfet.sym} 800 1400 0 0 {name=NK1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 1370 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 820 1430 0 0 {name=l103 lab=q}
C {lab_pin.sym} 820 1400 0 0 {name=l104 lab=vdd}
T {weak keepers hold q and qb through precharge} 840 1330 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1400 0 0 {name=NK2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 1370 0 0 {name=l105 lab=q}
C {lab_pin.sym} 1180 1400 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 1220 1430 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l108 lab=vss}
C {pfet.sym} 1600 1400 0 0 {name=NK3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 1370 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l110 lab=q}
C {lab_pin.sym} 1620 1430 0 0 {name=l111 lab=qb}
C {lab_pin.sym} 1620 1400 0 0 {name=l112 lab=vdd}
C {nfet.sym} 2000 1400 0 0 {name=NK4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 1370 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 1980 1400 0 0 {name=l114 lab=q}
C {lab_pin.sym} 2020 1430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2020 1400 0 0 {name=l116 lab=vss}
T {offset trim} -20 1670 0 0 0.3 0.3 {}
T {trim4 = 1 adds current to intn and moves the trip point positive. The select logic is minimum size because it is static} -20 1700 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=NT1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l118 lab=trim4}
C {lab_pin.sym} 20 1830 0 0 {name=l119 lab=sign_b}
C {lab_pin.sym} 20 1800 0 0 {name=l120 lab=vdd}
C {nfet.sym} 400 1800 0 0 {name=NT2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 1770 0 0 {name=l121 lab=sign_b}
C {lab_pin.sym} 380 1800 0 0 {name=l122 lab=trim4}
C {lab_pin.sym} 420 1830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l124 lab=vss}
C {pfet.sym} 800 1800 0 0 {name=NI0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 1770 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l126 lab=trim0}
C {lab_pin.sym} 820 1830 0 0 {name=l127 lab=trim0_b}
C {lab_pin.sym} 820 1800 0 0 {name=l128 lab=vdd}
C {nfet.sym} 1200 1800 0 0 {name=NJ0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 1770 0 0 {name=l129 lab=trim0_b}
C {lab_pin.sym} 1180 1800 0 0 {name=l130 lab=trim0}
C {lab_pin.sym} 1220 1830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l132 lab=vss}
C {pfet.sym} 1600 1800 0 0 {name=NI1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 1770 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l134 lab=trim1}
C {lab_pin.sym} 1620 1830 0 0 {name=l135 lab=trim1_b}
C {lab_pin.sym} 1620 1800 0 0 {name=l136 lab=vdd}
C {nfet.sym} 2000 1800 0 0 {name=NJ1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 1770 0 0 {name=l137 lab=trim1_b}
C {lab_pin.sym} 1980 1800 0 0 {name=l138 lab=trim1}
C {lab_pin.sym} 2020 1830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l140 lab=vss}
C {pfet.sym} 0 2100 0 0 {name=NI2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2070 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l142 lab=trim2}
C {lab_pin.sym} 20 2130 0 0 {name=l143 lab=trim2_b}
C {lab_pin.sym} 20 2100 0 0 {name=l144 lab=vdd}
C {nfet.sym} 400 2100 0 0 {name=NJ2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 2070 0 0 {name=l145 lab=trim2_b}
C {lab_pin.sym} 380 2100 0 0 {name=l146 lab=trim2}
C {lab_pin.sym} 420 2130 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 420 2100 0 0 {name=l148 lab=vss}
C {pfet.sym} 800 2100 0 0 {name=NI3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 2070 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 780 2100 0 0 {name=l150 lab=trim3}
C {lab_pin.sym} 820 2130 0 0 {name=l151 lab=trim3_b}
C {lab_pin.sym} 820 2100 0 0 {name=l152 lab=vdd}
C {nfet.sym} 1200 2100 0 0 {name=NJ3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 2070 0 0 {name=l153 lab=trim3_b}
C {lab_pin.sym} 1180 2100 0 0 {name=l154 lab=trim3}
C {lab_pin.sym} 1220 2130 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l156 lab=vss}
C {pfet.sym} 1600 2100 0 0 {name=NAp0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 2070 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1580 2100 0 0 {name=l158 lab=trim0_b}
C {lab_pin.sym} 1620 2130 0 0 {name=l159 lab=selp0_mid}
C {lab_pin.sym} 1620 2100 0 0 {name=l160 lab=vdd}
C {pfet.sym} 2000 2100 0 0 {name=NBp0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 2070 0 0 {name=l161 lab=selp0_mid}
C {lab_pin.sym} 1980 2100 0 0 {name=l162 lab=sign_b}
C {lab_pin.sym} 2020 2130 0 0 {name=l163 lab=selp0}
C {lab_pin.sym} 2020 2100 0 0 {name=l164 lab=vdd}
C {nfet.sym} 0 2400 0 0 {name=NCp0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=l165 lab=selp0}
C {lab_pin.sym} -20 2400 0 0 {name=l166 lab=trim0_b}
C {lab_pin.sym} 20 2430 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l168 lab=vss}
C {nfet.sym} 400 2400 0 0 {name=NDp0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 2370 0 0 {name=l169 lab=selp0}
C {lab_pin.sym} 380 2400 0 0 {name=l170 lab=sign_b}
C {lab_pin.sym} 420 2430 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l172 lab=vss}
C {nfet.sym} 1600 2400 0 0 {name=NVp0 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 2370 0 0 {name=l601 lab=intn}
C {lab_pin.sym} 1580 2400 0 0 {name=l602 lab=vdd}
C {lab_pin.sym} 1620 2430 0 0 {name=l603 lab=trimp0_top}
C {lab_pin.sym} 1620 2400 0 0 {name=l604 lab=vss}
T {three in series a bit, switched at the bottom. The upper two stay on with every code, so their nodes load intp and intn alike, and the top one has twice the fins, so a stack conducts about 0.4 of its switch} 1640 2330 0 0 0.2 0.2 {}
C {nfet.sym} 800 2400 0 0 {name=NWp0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 2370 0 0 {name=l605 lab=trimp0_top}
C {lab_pin.sym} 780 2400 0 0 {name=l606 lab=vdd}
C {lab_pin.sym} 820 2430 0 0 {name=l607 lab=trimp0_bottom}
C {lab_pin.sym} 820 2400 0 0 {name=l608 lab=vss}
C {nfet.sym} 1200 2400 0 0 {name=NXp0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 2370 0 0 {name=l609 lab=trimp0_bottom}
C {lab_pin.sym} 1180 2400 0 0 {name=l610 lab=selp0}
C {lab_pin.sym} 1220 2430 0 0 {name=l611 lab=tail}
C {lab_pin.sym} 1220 2400 0 0 {name=l612 lab=vss}
C {pfet.sym} 0 2700 0 0 {name=NAp1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2670 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l188 lab=trim1_b}
C {lab_pin.sym} 20 2730 0 0 {name=l189 lab=selp1_mid}
C {lab_pin.sym} 20 2700 0 0 {name=l190 lab=vdd}
C {pfet.sym} 400 2700 0 0 {name=NBp1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 2670 0 0 {name=l191 lab=selp1_mid}
C {lab_pin.sym} 380 2700 0 0 {name=l192 lab=sign_b}
C {lab_pin.sym} 420 2730 0 0 {name=l193 lab=selp1}
C {lab_pin.sym} 420 2700 0 0 {name=l194 lab=vdd}
C {nfet.sym} 800 2700 0 0 {name=NCp1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 2670 0 0 {name=l195 lab=selp1}
C {lab_pin.sym} 780 2700 0 0 {name=l196 lab=trim1_b}
C {lab_pin.sym} 820 2730 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 820 2700 0 0 {name=l198 lab=vss}
C {nfet.sym} 1200 2700 0 0 {name=NDp1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 2670 0 0 {name=l199 lab=selp1}
C {lab_pin.sym} 1180 2700 0 0 {name=l200 lab=sign_b}
C {lab_pin.sym} 1220 2730 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1220 2700 0 0 {name=l202 lab=vss}
C {nfet.sym} 0 3000 0 0 {name=NVp1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 2970 0 0 {name=l613 lab=intn}
C {lab_pin.sym} -20 3000 0 0 {name=l614 lab=vdd}
C {lab_pin.sym} 20 3030 0 0 {name=l615 lab=trimp1_top}
C {lab_pin.sym} 20 3000 0 0 {name=l616 lab=vss}
C {nfet.sym} 1600 2700 0 0 {name=NWp1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 2670 0 0 {name=l617 lab=trimp1_top}
C {lab_pin.sym} 1580 2700 0 0 {name=l618 lab=vdd}
C {lab_pin.sym} 1620 2730 0 0 {name=l619 lab=trimp1_bottom}
C {lab_pin.sym} 1620 2700 0 0 {name=l620 lab=vss}
C {nfet.sym} 2000 2700 0 0 {name=NXp1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 2670 0 0 {name=l621 lab=trimp1_bottom}
C {lab_pin.sym} 1980 2700 0 0 {name=l622 lab=selp1}
C {lab_pin.sym} 2020 2730 0 0 {name=l623 lab=tail}
C {lab_pin.sym} 2020 2700 0 0 {name=l624 lab=vss}
C {pfet.sym} 800 3000 0 0 {name=NAp2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 2970 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 780 3000 0 0 {name=l218 lab=trim2_b}
C {lab_pin.sym} 820 3030 0 0 {name=l219 lab=selp2_mid}
C {lab_pin.sym} 820 3000 0 0 {name=l220 lab=vdd}
C {pfet.sym} 1200 3000 0 0 {name=NBp2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 2970 0 0 {name=l221 lab=selp2_mid}
C {lab_pin.sym} 1180 3000 0 0 {name=l222 lab=sign_b}
C {lab_pin.sym} 1220 3030 0 0 {name=l223 lab=selp2}
C {lab_pin.sym} 1220 3000 0 0 {name=l224 lab=vdd}
C {nfet.sym} 1600 3000 0 0 {name=NCp2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 2970 0 0 {name=l225 lab=selp2}
C {lab_pin.sym} 1580 3000 0 0 {name=l226 lab=trim2_b}
C {lab_pin.sym} 1620 3030 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1620 3000 0 0 {name=l228 lab=vss}
C {nfet.sym} 2000 3000 0 0 {name=NDp2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 2970 0 0 {name=l229 lab=selp2}
C {lab_pin.sym} 1980 3000 0 0 {name=l230 lab=sign_b}
C {lab_pin.sym} 2020 3030 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2020 3000 0 0 {name=l232 lab=vss}
C {nfet.sym} 800 3300 0 0 {name=NVp2 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 820 3270 0 0 {name=l625 lab=intn}
C {lab_pin.sym} 780 3300 0 0 {name=l626 lab=vdd}
C {lab_pin.sym} 820 3330 0 0 {name=l627 lab=trimp2_top}
C {lab_pin.sym} 820 3300 0 0 {name=l628 lab=vss}
C {nfet.sym} 0 3300 0 0 {name=NWp2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 3270 0 0 {name=l629 lab=trimp2_top}
C {lab_pin.sym} -20 3300 0 0 {name=l630 lab=vdd}
C {lab_pin.sym} 20 3330 0 0 {name=l631 lab=trimp2_bottom}
C {lab_pin.sym} 20 3300 0 0 {name=l632 lab=vss}
C {nfet.sym} 400 3300 0 0 {name=NXp2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 420 3270 0 0 {name=l633 lab=trimp2_bottom}
C {lab_pin.sym} 380 3300 0 0 {name=l634 lab=selp2}
C {lab_pin.sym} 420 3330 0 0 {name=l635 lab=tail}
C {lab_pin.sym} 420 3300 0 0 {name=l636 lab=vss}
C {pfet.sym} 1600 3300 0 0 {name=NAp3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 3270 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1580 3300 0 0 {name=l248 lab=trim3_b}
C {lab_pin.sym} 1620 3330 0 0 {name=l249 lab=selp3_mid}
C {lab_pin.sym} 1620 3300 0 0 {name=l250 lab=vdd}
C {pfet.sym} 2000 3300 0 0 {name=NBp3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 3270 0 0 {name=l251 lab=selp3_mid}
C {lab_pin.sym} 1980 3300 0 0 {name=l252 lab=sign_b}
C {lab_pin.sym} 2020 3330 0 0 {name=l253 lab=selp3}
C {lab_pin.sym} 2020 3300 0 0 {name=l254 lab=vdd}
C {nfet.sym} 0 3600 0 0 {name=NCp3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 3570 0 0 {name=l255 lab=selp3}
C {lab_pin.sym} -20 3600 0 0 {name=l256 lab=trim3_b}
C {lab_pin.sym} 20 3630 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l258 lab=vss}
C {nfet.sym} 400 3600 0 0 {name=NDp3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 3570 0 0 {name=l259 lab=selp3}
C {lab_pin.sym} 380 3600 0 0 {name=l260 lab=sign_b}
C {lab_pin.sym} 420 3630 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 420 3600 0 0 {name=l262 lab=vss}
C {nfet.sym} 1600 3600 0 0 {name=NVp3 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1620 3570 0 0 {name=l637 lab=intn}
C {lab_pin.sym} 1580 3600 0 0 {name=l638 lab=vdd}
C {lab_pin.sym} 1620 3630 0 0 {name=l639 lab=trimp3_top}
C {lab_pin.sym} 1620 3600 0 0 {name=l640 lab=vss}
C {nfet.sym} 800 3600 0 0 {name=NWp3 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 820 3570 0 0 {name=l641 lab=trimp3_top}
C {lab_pin.sym} 780 3600 0 0 {name=l642 lab=vdd}
C {lab_pin.sym} 820 3630 0 0 {name=l643 lab=trimp3_bottom}
C {lab_pin.sym} 820 3600 0 0 {name=l644 lab=vss}
C {nfet.sym} 1200 3600 0 0 {name=NXp3 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1220 3570 0 0 {name=l645 lab=trimp3_bottom}
C {lab_pin.sym} 1180 3600 0 0 {name=l646 lab=selp3}
C {lab_pin.sym} 1220 3630 0 0 {name=l647 lab=tail}
C {lab_pin.sym} 1220 3600 0 0 {name=l648 lab=vss}
C {pfet.sym} 0 3900 0 0 {name=NAn0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 3870 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} -20 3900 0 0 {name=l278 lab=trim0_b}
C {lab_pin.sym} 20 3930 0 0 {name=l279 lab=seln0_mid}
C {lab_pin.sym} 20 3900 0 0 {name=l280 lab=vdd}
C {pfet.sym} 400 3900 0 0 {name=NBn0 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 3870 0 0 {name=l281 lab=seln0_mid}
C {lab_pin.sym} 380 3900 0 0 {name=l282 lab=trim4}
C {lab_pin.sym} 420 3930 0 0 {name=l283 lab=seln0}
C {lab_pin.sym} 420 3900 0 0 {name=l284 lab=vdd}
C {nfet.sym} 800 3900 0 0 {name=NCn0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 3870 0 0 {name=l285 lab=seln0}
C {lab_pin.sym} 780 3900 0 0 {name=l286 lab=trim0_b}
C {lab_pin.sym} 820 3930 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 820 3900 0 0 {name=l288 lab=vss}
C {nfet.sym} 1200 3900 0 0 {name=NDn0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 3870 0 0 {name=l289 lab=seln0}
C {lab_pin.sym} 1180 3900 0 0 {name=l290 lab=trim4}
C {lab_pin.sym} 1220 3930 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 1220 3900 0 0 {name=l292 lab=vss}
C {nfet.sym} 0 4200 0 0 {name=NVn0 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 4170 0 0 {name=l649 lab=intp}
C {lab_pin.sym} -20 4200 0 0 {name=l650 lab=vdd}
C {lab_pin.sym} 20 4230 0 0 {name=l651 lab=trimn0_top}
C {lab_pin.sym} 20 4200 0 0 {name=l652 lab=vss}
C {nfet.sym} 1600 3900 0 0 {name=NWn0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 3870 0 0 {name=l653 lab=trimn0_top}
C {lab_pin.sym} 1580 3900 0 0 {name=l654 lab=vdd}
C {lab_pin.sym} 1620 3930 0 0 {name=l655 lab=trimn0_bottom}
C {lab_pin.sym} 1620 3900 0 0 {name=l656 lab=vss}
C {nfet.sym} 2000 3900 0 0 {name=NXn0 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 3870 0 0 {name=l657 lab=trimn0_bottom}
C {lab_pin.sym} 1980 3900 0 0 {name=l658 lab=seln0}
C {lab_pin.sym} 2020 3930 0 0 {name=l659 lab=tail}
C {lab_pin.sym} 2020 3900 0 0 {name=l660 lab=vss}
C {pfet.sym} 800 4200 0 0 {name=NAn1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 4170 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 780 4200 0 0 {name=l308 lab=trim1_b}
C {lab_pin.sym} 820 4230 0 0 {name=l309 lab=seln1_mid}
C {lab_pin.sym} 820 4200 0 0 {name=l310 lab=vdd}
C {pfet.sym} 1200 4200 0 0 {name=NBn1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 4170 0 0 {name=l311 lab=seln1_mid}
C {lab_pin.sym} 1180 4200 0 0 {name=l312 lab=trim4}
C {lab_pin.sym} 1220 4230 0 0 {name=l313 lab=seln1}
C {lab_pin.sym} 1220 4200 0 0 {name=l314 lab=vdd}
C {nfet.sym} 1600 4200 0 0 {name=NCn1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 4170 0 0 {name=l315 lab=seln1}
C {lab_pin.sym} 1580 4200 0 0 {name=l316 lab=trim1_b}
C {lab_pin.sym} 1620 4230 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 1620 4200 0 0 {name=l318 lab=vss}
C {nfet.sym} 2000 4200 0 0 {name=NDn1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 4170 0 0 {name=l319 lab=seln1}
C {lab_pin.sym} 1980 4200 0 0 {name=l320 lab=trim4}
C {lab_pin.sym} 2020 4230 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 2020 4200 0 0 {name=l322 lab=vss}
C {nfet.sym} 800 4500 0 0 {name=NVn1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 820 4470 0 0 {name=l661 lab=intp}
C {lab_pin.sym} 780 4500 0 0 {name=l662 lab=vdd}
C {lab_pin.sym} 820 4530 0 0 {name=l663 lab=trimn1_top}
C {lab_pin.sym} 820 4500 0 0 {name=l664 lab=vss}
C {nfet.sym} 0 4500 0 0 {name=NWn1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 4470 0 0 {name=l665 lab=trimn1_top}
C {lab_pin.sym} -20 4500 0 0 {name=l666 lab=vdd}
C {lab_pin.sym} 20 4530 0 0 {name=l667 lab=trimn1_bottom}
C {lab_pin.sym} 20 4500 0 0 {name=l668 lab=vss}
C {nfet.sym} 400 4500 0 0 {name=NXn1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 4470 0 0 {name=l669 lab=trimn1_bottom}
C {lab_pin.sym} 380 4500 0 0 {name=l670 lab=seln1}
C {lab_pin.sym} 420 4530 0 0 {name=l671 lab=tail}
C {lab_pin.sym} 420 4500 0 0 {name=l672 lab=vss}
C {pfet.sym} 1600 4500 0 0 {name=NAn2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 4470 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 1580 4500 0 0 {name=l338 lab=trim2_b}
C {lab_pin.sym} 1620 4530 0 0 {name=l339 lab=seln2_mid}
C {lab_pin.sym} 1620 4500 0 0 {name=l340 lab=vdd}
C {pfet.sym} 2000 4500 0 0 {name=NBn2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 4470 0 0 {name=l341 lab=seln2_mid}
C {lab_pin.sym} 1980 4500 0 0 {name=l342 lab=trim4}
C {lab_pin.sym} 2020 4530 0 0 {name=l343 lab=seln2}
C {lab_pin.sym} 2020 4500 0 0 {name=l344 lab=vdd}
C {nfet.sym} 0 4800 0 0 {name=NCn2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 4770 0 0 {name=l345 lab=seln2}
C {lab_pin.sym} -20 4800 0 0 {name=l346 lab=trim2_b}
C {lab_pin.sym} 20 4830 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 20 4800 0 0 {name=l348 lab=vss}
C {nfet.sym} 400 4800 0 0 {name=NDn2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 4770 0 0 {name=l349 lab=seln2}
C {lab_pin.sym} 380 4800 0 0 {name=l350 lab=trim4}
C {lab_pin.sym} 420 4830 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 420 4800 0 0 {name=l352 lab=vss}
C {nfet.sym} 1600 4800 0 0 {name=NVn2 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1620 4770 0 0 {name=l673 lab=intp}
C {lab_pin.sym} 1580 4800 0 0 {name=l674 lab=vdd}
C {lab_pin.sym} 1620 4830 0 0 {name=l675 lab=trimn2_top}
C {lab_pin.sym} 1620 4800 0 0 {name=l676 lab=vss}
C {nfet.sym} 800 4800 0 0 {name=NWn2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 820 4770 0 0 {name=l677 lab=trimn2_top}
C {lab_pin.sym} 780 4800 0 0 {name=l678 lab=vdd}
C {lab_pin.sym} 820 4830 0 0 {name=l679 lab=trimn2_bottom}
C {lab_pin.sym} 820 4800 0 0 {name=l680 lab=vss}
C {nfet.sym} 1200 4800 0 0 {name=NXn2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1220 4770 0 0 {name=l681 lab=trimn2_bottom}
C {lab_pin.sym} 1180 4800 0 0 {name=l682 lab=seln2}
C {lab_pin.sym} 1220 4830 0 0 {name=l683 lab=tail}
C {lab_pin.sym} 1220 4800 0 0 {name=l684 lab=vss}
C {pfet.sym} 0 5100 0 0 {name=NAn3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 5070 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} -20 5100 0 0 {name=l368 lab=trim3_b}
C {lab_pin.sym} 20 5130 0 0 {name=l369 lab=seln3_mid}
C {lab_pin.sym} 20 5100 0 0 {name=l370 lab=vdd}
C {pfet.sym} 400 5100 0 0 {name=NBn3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 5070 0 0 {name=l371 lab=seln3_mid}
C {lab_pin.sym} 380 5100 0 0 {name=l372 lab=trim4}
C {lab_pin.sym} 420 5130 0 0 {name=l373 lab=seln3}
C {lab_pin.sym} 420 5100 0 0 {name=l374 lab=vdd}
C {nfet.sym} 800 5100 0 0 {name=NCn3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 5070 0 0 {name=l375 lab=seln3}
C {lab_pin.sym} 780 5100 0 0 {name=l376 lab=trim3_b}
C {lab_pin.sym} 820 5130 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 820 5100 0 0 {name=l378 lab=vss}
C {nfet.sym} 1200 5100 0 0 {name=NDn3 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 5070 0 0 {name=l379 lab=seln3}
C {lab_pin.sym} 1180 5100 0 0 {name=l380 lab=trim4}
C {lab_pin.sym} 1220 5130 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 1220 5100 0 0 {name=l382 lab=vss}
C {nfet.sym} 0 5400 0 0 {name=NVn3 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 5370 0 0 {name=l685 lab=intp}
C {lab_pin.sym} -20 5400 0 0 {name=l686 lab=vdd}
C {lab_pin.sym} 20 5430 0 0 {name=l687 lab=trimn3_top}
C {lab_pin.sym} 20 5400 0 0 {name=l688 lab=vss}
C {nfet.sym} 1600 5100 0 0 {name=NWn3 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1620 5070 0 0 {name=l689 lab=trimn3_top}
C {lab_pin.sym} 1580 5100 0 0 {name=l690 lab=vdd}
C {lab_pin.sym} 1620 5130 0 0 {name=l691 lab=trimn3_bottom}
C {lab_pin.sym} 1620 5100 0 0 {name=l692 lab=vss}
C {nfet.sym} 2000 5100 0 0 {name=NXn3 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 2020 5070 0 0 {name=l693 lab=trimn3_bottom}
C {lab_pin.sym} 1980 5100 0 0 {name=l694 lab=seln3}
C {lab_pin.sym} 2020 5130 0 0 {name=l695 lab=tail}
C {lab_pin.sym} 2020 5100 0 0 {name=l696 lab=vss}
T {wire loads} -20 5670 0 0 0.3 0.3 {}
C {capa.sym} 160 5800 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 5770 0 0 {name=l399 lab=ck}
C {lab_pin.sym} 160 5830 0 0 {name=l400 lab=vss}
C {capa.sym} 480 5800 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 5770 0 0 {name=l403 lab=outp}
C {lab_pin.sym} 480 5830 0 0 {name=l404 lab=vss}
C {capa.sym} 640 5800 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 5770 0 0 {name=l405 lab=outn}
C {lab_pin.sym} 640 5830 0 0 {name=l406 lab=vss}
C {capa.sym} 800 5800 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 5770 0 0 {name=l407 lab=intp}
C {lab_pin.sym} 800 5830 0 0 {name=l408 lab=vss}
C {capa.sym} 960 5800 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 5770 0 0 {name=l409 lab=intn}
C {lab_pin.sym} 960 5830 0 0 {name=l410 lab=vss}
C {capa.sym} 1120 5800 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 5770 0 0 {name=l411 lab=tail}
C {lab_pin.sym} 1120 5830 0 0 {name=l412 lab=vss}
C {capa.sym} 1280 5800 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 5770 0 0 {name=l413 lab=set}
C {lab_pin.sym} 1280 5830 0 0 {name=l414 lab=vss}
C {capa.sym} 1440 5800 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 5770 0 0 {name=l415 lab=reset}
C {lab_pin.sym} 1440 5830 0 0 {name=l416 lab=vss}
C {capa.sym} 0 5960 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 5930 0 0 {name=l417 lab=sign_b}
C {lab_pin.sym} 0 5990 0 0 {name=l418 lab=vss}
C {capa.sym} 160 5960 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 5930 0 0 {name=l419 lab=selp0}
C {lab_pin.sym} 160 5990 0 0 {name=l420 lab=vss}
C {capa.sym} 320 5960 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 5930 0 0 {name=l421 lab=trimp0_top}
C {lab_pin.sym} 320 5990 0 0 {name=l422 lab=vss}
C {capa.sym} 480 5960 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 5930 0 0 {name=l423 lab=selp0_mid}
C {lab_pin.sym} 480 5990 0 0 {name=l424 lab=vss}
C {capa.sym} 640 5960 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 5930 0 0 {name=l425 lab=trimp0_bottom}
C {lab_pin.sym} 640 5990 0 0 {name=l426 lab=vss}
C {capa.sym} 800 5960 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 5930 0 0 {name=l427 lab=selp1}
C {lab_pin.sym} 800 5990 0 0 {name=l428 lab=vss}
C {capa.sym} 960 5960 0 0 {name=CW16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 5930 0 0 {name=l429 lab=trimp1_top}
C {lab_pin.sym} 960 5990 0 0 {name=l430 lab=vss}
C {capa.sym} 1120 5960 0 0 {name=CW17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 5930 0 0 {name=l431 lab=selp1_mid}
C {lab_pin.sym} 1120 5990 0 0 {name=l432 lab=vss}
C {capa.sym} 1280 5960 0 0 {name=CW18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 5930 0 0 {name=l433 lab=trimp1_bottom}
C {lab_pin.sym} 1280 5990 0 0 {name=l434 lab=vss}
C {capa.sym} 1440 5960 0 0 {name=CW19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 5930 0 0 {name=l435 lab=selp2}
C {lab_pin.sym} 1440 5990 0 0 {name=l436 lab=vss}
C {capa.sym} 0 6120 0 0 {name=CW20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 6090 0 0 {name=l437 lab=trimp2_top}
C {lab_pin.sym} 0 6150 0 0 {name=l438 lab=vss}
C {capa.sym} 160 6120 0 0 {name=CW21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 6090 0 0 {name=l439 lab=selp2_mid}
C {lab_pin.sym} 160 6150 0 0 {name=l440 lab=vss}
C {capa.sym} 320 6120 0 0 {name=CW22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 6090 0 0 {name=l441 lab=trimp2_bottom}
C {lab_pin.sym} 320 6150 0 0 {name=l442 lab=vss}
C {capa.sym} 480 6120 0 0 {name=CW23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 6090 0 0 {name=l443 lab=selp3}
C {lab_pin.sym} 480 6150 0 0 {name=l444 lab=vss}
C {capa.sym} 640 6120 0 0 {name=CW24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 6090 0 0 {name=l445 lab=trimp3_top}
C {lab_pin.sym} 640 6150 0 0 {name=l446 lab=vss}
C {capa.sym} 800 6120 0 0 {name=CW25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 6090 0 0 {name=l447 lab=selp3_mid}
C {lab_pin.sym} 800 6150 0 0 {name=l448 lab=vss}
C {capa.sym} 960 6120 0 0 {name=CW26 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 6090 0 0 {name=l449 lab=trimp3_bottom}
C {lab_pin.sym} 960 6150 0 0 {name=l450 lab=vss}
C {capa.sym} 1120 6120 0 0 {name=CW27 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 6090 0 0 {name=l451 lab=seln0}
C {lab_pin.sym} 1120 6150 0 0 {name=l452 lab=vss}
C {capa.sym} 1280 6120 0 0 {name=CW28 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 6090 0 0 {name=l453 lab=trimn0_top}
C {lab_pin.sym} 1280 6150 0 0 {name=l454 lab=vss}
C {capa.sym} 1440 6120 0 0 {name=CW29 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 6090 0 0 {name=l455 lab=seln0_mid}
C {lab_pin.sym} 1440 6150 0 0 {name=l456 lab=vss}
C {capa.sym} 0 6280 0 0 {name=CW30 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 6250 0 0 {name=l457 lab=trimn0_bottom}
C {lab_pin.sym} 0 6310 0 0 {name=l458 lab=vss}
C {capa.sym} 160 6280 0 0 {name=CW31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 6250 0 0 {name=l459 lab=seln1}
C {lab_pin.sym} 160 6310 0 0 {name=l460 lab=vss}
C {capa.sym} 320 6280 0 0 {name=CW32 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 6250 0 0 {name=l461 lab=trimn1_top}
C {lab_pin.sym} 320 6310 0 0 {name=l462 lab=vss}
C {capa.sym} 480 6280 0 0 {name=CW33 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 6250 0 0 {name=l463 lab=seln1_mid}
C {lab_pin.sym} 480 6310 0 0 {name=l464 lab=vss}
C {capa.sym} 640 6280 0 0 {name=CW34 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 6250 0 0 {name=l465 lab=trimn1_bottom}
C {lab_pin.sym} 640 6310 0 0 {name=l466 lab=vss}
C {capa.sym} 800 6280 0 0 {name=CW35 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 6250 0 0 {name=l467 lab=seln2}
C {lab_pin.sym} 800 6310 0 0 {name=l468 lab=vss}
C {capa.sym} 960 6280 0 0 {name=CW36 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 6250 0 0 {name=l469 lab=trimn2_top}
C {lab_pin.sym} 960 6310 0 0 {name=l470 lab=vss}
C {capa.sym} 1120 6280 0 0 {name=CW37 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 6250 0 0 {name=l471 lab=seln2_mid}
C {lab_pin.sym} 1120 6310 0 0 {name=l472 lab=vss}
C {capa.sym} 1280 6280 0 0 {name=CW38 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 6250 0 0 {name=l473 lab=trimn2_bottom}
C {lab_pin.sym} 1280 6310 0 0 {name=l474 lab=vss}
C {capa.sym} 1440 6280 0 0 {name=CW39 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 6250 0 0 {name=l475 lab=seln3}
C {lab_pin.sym} 1440 6310 0 0 {name=l476 lab=vss}
C {capa.sym} 0 6440 0 0 {name=CW40 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 6410 0 0 {name=l477 lab=trimn3_top}
C {lab_pin.sym} 0 6470 0 0 {name=l478 lab=vss}
C {capa.sym} 160 6440 0 0 {name=CW41 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 6410 0 0 {name=l479 lab=seln3_mid}
C {lab_pin.sym} 160 6470 0 0 {name=l480 lab=vss}
C {capa.sym} 320 6440 0 0 {name=CW42 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 6410 0 0 {name=l481 lab=trimn3_bottom}
C {lab_pin.sym} 320 6470 0 0 {name=l482 lab=vss}
C {capa.sym} 480 6440 0 0 {name=CW43 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 6410 0 0 {name=l483 lab=trim0_b}
C {lab_pin.sym} 480 6470 0 0 {name=l484 lab=vss}
C {capa.sym} 640 6440 0 0 {name=CW44 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 6410 0 0 {name=l485 lab=trim1_b}
C {lab_pin.sym} 640 6470 0 0 {name=l486 lab=vss}
C {capa.sym} 800 6440 0 0 {name=CW45 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 6410 0 0 {name=l487 lab=trim2_b}
C {lab_pin.sym} 800 6470 0 0 {name=l488 lab=vss}
C {capa.sym} 960 6440 0 0 {name=CW46 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 6410 0 0 {name=l489 lab=trim3_b}
C {lab_pin.sym} 960 6470 0 0 {name=l490 lab=vss}
C {capa.sym} 1120 6440 0 0 {name=CW47 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 6410 0 0 {name=l491 lab=q}
C {lab_pin.sym} 1120 6470 0 0 {name=l492 lab=vss}
C {capa.sym} 1280 6440 0 0 {name=CW48 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 6410 0 0 {name=l493 lab=qb}
C {lab_pin.sym} 1280 6470 0 0 {name=l494 lab=vss}
