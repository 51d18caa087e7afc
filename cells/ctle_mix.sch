v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=fp}
C {ipin.sym} 0 20 0 0 {name=p2 lab=fn}
C {ipin.sym} 0 40 0 0 {name=p3 lab=bp}
C {ipin.sym} 0 60 0 0 {name=p4 lab=bn}
C {opin.sym} 0 80 0 0 {name=p5 lab=outp}
C {opin.sym} 0 100 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 120 0 0 {name=p7 lab=weight5}
C {ipin.sym} 0 140 0 0 {name=p8 lab=weight4}
C {ipin.sym} 0 160 0 0 {name=p9 lab=weight3}
C {ipin.sym} 0 180 0 0 {name=p10 lab=weight2}
C {ipin.sym} 0 200 0 0 {name=p11 lab=weight1}
C {ipin.sym} 0 220 0 0 {name=p12 lab=weight0}
C {ipin.sym} 0 240 0 0 {name=p13 lab=en}
C {ipin.sym} 0 260 0 0 {name=p14 lab=ibias}
C {iopin.sym} 0 280 0 0 {name=p15 lab=vdd}
C {iopin.sym} 0 300 0 0 {name=p16 lab=vss}
C {nmos4.sym} 200 400 0 0 {name=M1 model=nmos_lvt l=21n extra="nfin=5"}
C {lab_pin.sym} 180 400 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 220 370 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 400 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 430 0 0 {name=l4 lab=vss}
T {20 uA at 4 uA a fin, the tail density} 260 380 0 0 0.2 0.2 {}
C {nmos4.sym} 600 400 0 0 {name=M2 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 400 0 0 {name=l5 lab=en}
C {lab_pin.sym} 620 370 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 620 400 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 430 0 0 {name=l8 lab=ibias}
T {passes the mirror gate while enabled} 660 380 0 0 0.2 0.2 {}
C {nmos4.sym} 1000 400 0 0 {name=M3 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 980 400 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 1020 370 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 1020 400 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 430 0 0 {name=l12 lab=vss}
T {grounds the mirror gate when disabled} 1060 380 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 300 0 0 {name=M4 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1380 300 0 0 {name=l13 lab=en}
C {lab_pin.sym} 1420 270 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1420 300 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1420 330 0 0 {name=l16 lab=enb}
T {minimum inverter for enb} 1460 280 0 0 0.2 0.2 {}
C {nmos4.sym} 1400 500 0 0 {name=M5 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1380 500 0 0 {name=l17 lab=en}
C {lab_pin.sym} 1420 470 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1420 500 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1420 530 0 0 {name=l20 lab=vss}
C {nmos4.sym} 200 700 0 0 {name=M6 model=nmos_lvt l=21n extra="nfin=10"}
C {lab_pin.sym} 180 700 0 0 {name=l21 lab=bias}
C {lab_pin.sym} 220 670 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 220 700 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 730 0 0 {name=l24 lab=vss}
T {40 uA into the bleed mirror} 260 680 0 0 0.2 0.2 {}
C {pmos4.sym} 600 700 0 0 {name=M7 model=pmos_lvt l=21n extra="nfin=10"}
C {lab_pin.sym} 580 700 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 620 670 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 620 700 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 730 0 0 {name=l28 lab=pbias}
T {4 uA a fin like the nmos mirrors} 660 680 0 0 0.2 0.2 {}
C {pmos4.sym} 1000 700 0 0 {name=M8 model=pmos_lvt l=21n extra="nfin=178"}
C {lab_pin.sym} 980 700 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 1020 670 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1020 700 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 730 0 0 {name=l32 lab=outp}
T {bleed supplies about 70 % of the tail current, so the load resistor and the gain are about 3x larger at the same 160 mV drop} 1060 680 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 700 0 0 {name=M9 model=pmos_lvt l=21n extra="nfin=178"}
C {lab_pin.sym} 1380 700 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 1420 670 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1420 700 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 730 0 0 {name=l36 lab=outn}
C {res.sym} 1800 700 0 0 {name=R1 value="\{420*rscale\}"}
C {lab_pin.sym} 1800 670 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1800 730 0 0 {name=l38 lab=outp}
T {load for 160 mV drop with the bleed} 1830 680 0 0 0.2 0.2 {}
C {res.sym} 2200 700 0 0 {name=R2 value="\{420*rscale\}"}
C {lab_pin.sym} 2200 670 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2200 730 0 0 {name=l40 lab=outn}
C {pmos4.sym} 200 1100 0 0 {name=M10 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 180 1100 0 0 {name=l41 lab=weight0}
C {lab_pin.sym} 220 1070 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 220 1100 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 220 1130 0 0 {name=l44 lab=weightb0}
T {local inverter for the weight bit} 260 1080 0 0 0.2 0.2 {}
C {nmos4.sym} 600 1100 0 0 {name=M11 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 1100 0 0 {name=l45 lab=weight0}
C {lab_pin.sym} 620 1070 0 0 {name=l46 lab=weightb0}
C {lab_pin.sym} 620 1100 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 1130 0 0 {name=l48 lab=vss}
C {nmos4.sym} 1000 1100 0 0 {name=M12 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 980 1100 0 0 {name=l49 lab=weightb0}
C {lab_pin.sym} 1020 1070 0 0 {name=l50 lab=gate_flat0}
C {lab_pin.sym} 1020 1100 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 1130 0 0 {name=l52 lab=bias}
T {bias passes to the flat tail on a 0} 1060 1080 0 0 0.2 0.2 {}
C {nmos4.sym} 1400 1100 0 0 {name=M13 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1380 1100 0 0 {name=l53 lab=weight0}
C {lab_pin.sym} 1420 1070 0 0 {name=l54 lab=gate_flat0}
C {lab_pin.sym} 1420 1100 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1420 1130 0 0 {name=l56 lab=vss}
C {nmos4.sym} 1800 1100 0 0 {name=M14 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1780 1100 0 0 {name=l57 lab=weight0}
C {lab_pin.sym} 1820 1070 0 0 {name=l58 lab=gate_boost0}
C {lab_pin.sym} 1820 1100 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 1130 0 0 {name=l60 lab=bias}
T {bias passes to the boost tail on a 1} 1860 1080 0 0 0.2 0.2 {}
C {nmos4.sym} 2200 1100 0 0 {name=M15 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 2180 1100 0 0 {name=l61 lab=weightb0}
C {lab_pin.sym} 2220 1070 0 0 {name=l62 lab=gate_boost0}
C {lab_pin.sym} 2220 1100 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2220 1130 0 0 {name=l64 lab=vss}
C {nmos4.sym} 200 1400 0 0 {name=M16 model=nmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 180 1400 0 0 {name=l65 lab=gate_flat0}
C {lab_pin.sym} 220 1370 0 0 {name=l66 lab=tail_flat0}
C {lab_pin.sym} 220 1400 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 1430 0 0 {name=l68 lab=vss}
T {1 unit tail} 260 1380 0 0 0.2 0.2 {}
C {nmos4.sym} 600 1400 0 0 {name=M17 model=nmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 580 1400 0 0 {name=l69 lab=gate_boost0}
C {lab_pin.sym} 620 1370 0 0 {name=l70 lab=tail_boost0}
C {lab_pin.sym} 620 1400 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 1430 0 0 {name=l72 lab=vss}
C {nmos4.sym} 1000 1400 0 0 {name=M18 model=nmos_slvt l=21n extra="nfin=4"}
C {lab_pin.sym} 980 1400 0 0 {name=l73 lab=fp}
C {lab_pin.sym} 1020 1370 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 1020 1400 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1020 1430 0 0 {name=l76 lab=tail_flat0}
T {flat pair, same size as the boost pair} 1060 1380 0 0 0.2 0.2 {}
C {nmos4.sym} 1400 1400 0 0 {name=M19 model=nmos_slvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1380 1400 0 0 {name=l77 lab=fn}
C {lab_pin.sym} 1420 1370 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 1420 1400 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1420 1430 0 0 {name=l80 lab=tail_flat0}
C {nmos4.sym} 1800 1400 0 0 {name=M20 model=nmos_slvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1780 1400 0 0 {name=l81 lab=bp}
C {lab_pin.sym} 1820 1370 0 0 {name=l82 lab=outn}
C {lab_pin.sym} 1820 1400 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1820 1430 0 0 {name=l84 lab=tail_boost0}
T {boost pair} 1860 1380 0 0 0.2 0.2 {}
C {nmos4.sym} 2200 1400 0 0 {name=M21 model=nmos_slvt l=21n extra="nfin=4"}
C {lab_pin.sym} 2180 1400 0 0 {name=l85 lab=bn}
C {lab_pin.sym} 2220 1370 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 2220 1400 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2220 1430 0 0 {name=l88 lab=tail_boost0}
C {pmos4.sym} 200 1800 0 0 {name=M22 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 180 1800 0 0 {name=l89 lab=weight1}
C {lab_pin.sym} 220 1770 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 220 1800 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 220 1830 0 0 {name=l92 lab=weightb1}
C {nmos4.sym} 600 1800 0 0 {name=M23 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 1800 0 0 {name=l93 lab=weight1}
C {lab_pin.sym} 620 1770 0 0 {name=l94 lab=weightb1}
C {lab_pin.sym} 620 1800 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 1830 0 0 {name=l96 lab=vss}
C {nmos4.sym} 1000 1800 0 0 {name=M24 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 980 1800 0 0 {name=l97 lab=weightb1}
C {lab_pin.sym} 1020 1770 0 0 {name=l98 lab=gate_flat1}
C {lab_pin.sym} 1020 1800 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1020 1830 0 0 {name=l100 lab=bias}
C {nmos4.sym} 1400 1800 0 0 {name=M25 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1380 1800 0 0 {name=l101 lab=weight1}
C {lab_pin.sym} 1420 1770 0 0 {name=l102 lab=gate_flat1}
C {lab_pin.sym} 1420 1800 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1420 1830 0 0 {name=l104 lab=vss}
C {nmos4.sym} 1800 1800 0 0 {name=M26 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1780 1800 0 0 {name=l105 lab=weight1}
C {lab_pin.sym} 1820 1770 0 0 {name=l106 lab=gate_boost1}
C {lab_pin.sym} 1820 1800 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1820 1830 0 0 {name=l108 lab=bias}
C {nmos4.sym} 2200 1800 0 0 {name=M27 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 2180 1800 0 0 {name=l109 lab=weightb1}
C {lab_pin.sym} 2220 1770 0 0 {name=l110 lab=gate_boost1}
C {lab_pin.sym} 2220 1800 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2220 1830 0 0 {name=l112 lab=vss}
C {nmos4.sym} 200 2100 0 0 {name=M28 model=nmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 180 2100 0 0 {name=l113 lab=gate_flat1}
C {lab_pin.sym} 220 2070 0 0 {name=l114 lab=tail_flat1}
C {lab_pin.sym} 220 2100 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 220 2130 0 0 {name=l116 lab=vss}
T {2 unit tails} 260 2080 0 0 0.2 0.2 {}
C {nmos4.sym} 600 2100 0 0 {name=M29 model=nmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 580 2100 0 0 {name=l117 lab=gate_boost1}
C {lab_pin.sym} 620 2070 0 0 {name=l118 lab=tail_boost1}
C {lab_pin.sym} 620 2100 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 620 2130 0 0 {name=l120 lab=vss}
C {nmos4.sym} 1000 2100 0 0 {name=M30 model=nmos_slvt l=21n extra="nfin=8"}
C {lab_pin.sym} 980 2100 0 0 {name=l121 lab=fp}
C {lab_pin.sym} 1020 2070 0 0 {name=l122 lab=outn}
C {lab_pin.sym} 1020 2100 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1020 2130 0 0 {name=l124 lab=tail_flat1}
C {nmos4.sym} 1400 2100 0 0 {name=M31 model=nmos_slvt l=21n extra="nfin=8"}
C {lab_pin.sym} 1380 2100 0 0 {name=l125 lab=fn}
C {lab_pin.sym} 1420 2070 0 0 {name=l126 lab=outp}
C {lab_pin.sym} 1420 2100 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1420 2130 0 0 {name=l128 lab=tail_flat1}
C {nmos4.sym} 1800 2100 0 0 {name=M32 model=nmos_slvt l=21n extra="nfin=8"}
C {lab_pin.sym} 1780 2100 0 0 {name=l129 lab=bp}
C {lab_pin.sym} 1820 2070 0 0 {name=l130 lab=outn}
C {lab_pin.sym} 1820 2100 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1820 2130 0 0 {name=l132 lab=tail_boost1}
C {nmos4.sym} 2200 2100 0 0 {name=M33 model=nmos_slvt l=21n extra="nfin=8"}
C {lab_pin.sym} 2180 2100 0 0 {name=l133 lab=bn}
C {lab_pin.sym} 2220 2070 0 0 {name=l134 lab=outp}
C {lab_pin.sym} 2220 2100 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2220 2130 0 0 {name=l136 lab=tail_boost1}
C {pmos4.sym} 200 2500 0 0 {name=M34 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 180 2500 0 0 {name=l137 lab=weight2}
C {lab_pin.sym} 220 2470 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 220 2500 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 220 2530 0 0 {name=l140 lab=weightb2}
C {nmos4.sym} 600 2500 0 0 {name=M35 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 2500 0 0 {name=l141 lab=weight2}
C {lab_pin.sym} 620 2470 0 0 {name=l142 lab=weightb2}
C {lab_pin.sym} 620 2500 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 620 2530 0 0 {name=l144 lab=vss}
C {nmos4.sym} 1000 2500 0 0 {name=M36 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 980 2500 0 0 {name=l145 lab=weightb2}
C {lab_pin.sym} 1020 2470 0 0 {name=l146 lab=gate_flat2}
C {lab_pin.sym} 1020 2500 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1020 2530 0 0 {name=l148 lab=bias}
C {nmos4.sym} 1400 2500 0 0 {name=M37 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1380 2500 0 0 {name=l149 lab=weight2}
C {lab_pin.sym} 1420 2470 0 0 {name=l150 lab=gate_flat2}
C {lab_pin.sym} 1420 2500 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1420 2530 0 0 {name=l152 lab=vss}
C {nmos4.sym} 1800 2500 0 0 {name=M38 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1780 2500 0 0 {name=l153 lab=weight2}
C {lab_pin.sym} 1820 2470 0 0 {name=l154 lab=gate_boost2}
C {lab_pin.sym} 1820 2500 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1820 2530 0 0 {name=l156 lab=bias}
C {nmos4.sym} 2200 2500 0 0 {name=M39 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 2180 2500 0 0 {name=l157 lab=weightb2}
C {lab_pin.sym} 2220 2470 0 0 {name=l158 lab=gate_boost2}
C {lab_pin.sym} 2220 2500 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2220 2530 0 0 {name=l160 lab=vss}
C {nmos4.sym} 200 2800 0 0 {name=M40 model=nmos_lvt l=21n extra="nfin=32"}
C {lab_pin.sym} 180 2800 0 0 {name=l161 lab=gate_flat2}
C {lab_pin.sym} 220 2770 0 0 {name=l162 lab=tail_flat2}
C {lab_pin.sym} 220 2800 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 220 2830 0 0 {name=l164 lab=vss}
T {4 unit tails} 260 2780 0 0 0.2 0.2 {}
C {nmos4.sym} 600 2800 0 0 {name=M41 model=nmos_lvt l=21n extra="nfin=32"}
C {lab_pin.sym} 580 2800 0 0 {name=l165 lab=gate_boost2}
C {lab_pin.sym} 620 2770 0 0 {name=l166 lab=tail_boost2}
C {lab_pin.sym} 620 2800 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 620 2830 0 0 {name=l168 lab=vss}
C {nmos4.sym} 1000 2800 0 0 {name=M42 model=nmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 980 2800 0 0 {name=l169 lab=fp}
C {lab_pin.sym} 1020 2770 0 0 {name=l170 lab=outn}
C {lab_pin.sym} 1020 2800 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1020 2830 0 0 {name=l172 lab=tail_flat2}
C {nmos4.sym} 1400 2800 0 0 {name=M43 model=nmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1380 2800 0 0 {name=l173 lab=fn}
C {lab_pin.sym} 1420 2770 0 0 {name=l174 lab=outp}
C {lab_pin.sym} 1420 2800 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1420 2830 0 0 {name=l176 lab=tail_flat2}
C {nmos4.sym} 1800 2800 0 0 {name=M44 model=nmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1780 2800 0 0 {name=l177 lab=bp}
C {lab_pin.sym} 1820 2770 0 0 {name=l178 lab=outn}
C {lab_pin.sym} 1820 2800 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1820 2830 0 0 {name=l180 lab=tail_boost2}
C {nmos4.sym} 2200 2800 0 0 {name=M45 model=nmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 2180 2800 0 0 {name=l181 lab=bn}
C {lab_pin.sym} 2220 2770 0 0 {name=l182 lab=outp}
C {lab_pin.sym} 2220 2800 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2220 2830 0 0 {name=l184 lab=tail_boost2}
C {pmos4.sym} 200 3200 0 0 {name=M46 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 180 3200 0 0 {name=l185 lab=weight3}
C {lab_pin.sym} 220 3170 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 220 3200 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 220 3230 0 0 {name=l188 lab=weightb3}
C {nmos4.sym} 600 3200 0 0 {name=M47 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 3200 0 0 {name=l189 lab=weight3}
C {lab_pin.sym} 620 3170 0 0 {name=l190 lab=weightb3}
C {lab_pin.sym} 620 3200 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 620 3230 0 0 {name=l192 lab=vss}
C {nmos4.sym} 1000 3200 0 0 {name=M48 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 980 3200 0 0 {name=l193 lab=weightb3}
C {lab_pin.sym} 1020 3170 0 0 {name=l194 lab=gate_flat3}
C {lab_pin.sym} 1020 3200 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1020 3230 0 0 {name=l196 lab=bias}
C {nmos4.sym} 1400 3200 0 0 {name=M49 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1380 3200 0 0 {name=l197 lab=weight3}
C {lab_pin.sym} 1420 3170 0 0 {name=l198 lab=gate_flat3}
C {lab_pin.sym} 1420 3200 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1420 3230 0 0 {name=l200 lab=vss}
C {nmos4.sym} 1800 3200 0 0 {name=M50 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1780 3200 0 0 {name=l201 lab=weight3}
C {lab_pin.sym} 1820 3170 0 0 {name=l202 lab=gate_boost3}
C {lab_pin.sym} 1820 3200 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1820 3230 0 0 {name=l204 lab=bias}
C {nmos4.sym} 2200 3200 0 0 {name=M51 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 2180 3200 0 0 {name=l205 lab=weightb3}
C {lab_pin.sym} 2220 3170 0 0 {name=l206 lab=gate_boost3}
C {lab_pin.sym} 2220 3200 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2220 3230 0 0 {name=l208 lab=vss}
C {nmos4.sym} 200 3500 0 0 {name=M52 model=nmos_lvt l=21n extra="nfin=64"}
C {lab_pin.sym} 180 3500 0 0 {name=l209 lab=gate_flat3}
C {lab_pin.sym} 220 3470 0 0 {name=l210 lab=tail_flat3}
C {lab_pin.sym} 220 3500 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 220 3530 0 0 {name=l212 lab=vss}
T {8 unit tails} 260 3480 0 0 0.2 0.2 {}
C {nmos4.sym} 600 3500 0 0 {name=M53 model=nmos_lvt l=21n extra="nfin=64"}
C {lab_pin.sym} 580 3500 0 0 {name=l213 lab=gate_boost3}
C {lab_pin.sym} 620 3470 0 0 {name=l214 lab=tail_boost3}
C {lab_pin.sym} 620 3500 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 620 3530 0 0 {name=l216 lab=vss}
C {nmos4.sym} 1000 3500 0 0 {name=M54 model=nmos_slvt l=21n extra="nfin=32"}
C {lab_pin.sym} 980 3500 0 0 {name=l217 lab=fp}
C {lab_pin.sym} 1020 3470 0 0 {name=l218 lab=outn}
C {lab_pin.sym} 1020 3500 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1020 3530 0 0 {name=l220 lab=tail_flat3}
C {nmos4.sym} 1400 3500 0 0 {name=M55 model=nmos_slvt l=21n extra="nfin=32"}
C {lab_pin.sym} 1380 3500 0 0 {name=l221 lab=fn}
C {lab_pin.sym} 1420 3470 0 0 {name=l222 lab=outp}
C {lab_pin.sym} 1420 3500 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1420 3530 0 0 {name=l224 lab=tail_flat3}
C {nmos4.sym} 1800 3500 0 0 {name=M56 model=nmos_slvt l=21n extra="nfin=32"}
C {lab_pin.sym} 1780 3500 0 0 {name=l225 lab=bp}
C {lab_pin.sym} 1820 3470 0 0 {name=l226 lab=outn}
C {lab_pin.sym} 1820 3500 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1820 3530 0 0 {name=l228 lab=tail_boost3}
C {nmos4.sym} 2200 3500 0 0 {name=M57 model=nmos_slvt l=21n extra="nfin=32"}
C {lab_pin.sym} 2180 3500 0 0 {name=l229 lab=bn}
C {lab_pin.sym} 2220 3470 0 0 {name=l230 lab=outp}
C {lab_pin.sym} 2220 3500 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2220 3530 0 0 {name=l232 lab=tail_boost3}
C {pmos4.sym} 200 3900 0 0 {name=M58 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 180 3900 0 0 {name=l233 lab=weight4}
C {lab_pin.sym} 220 3870 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 220 3900 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 220 3930 0 0 {name=l236 lab=weightb4}
C {nmos4.sym} 600 3900 0 0 {name=M59 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 3900 0 0 {name=l237 lab=weight4}
C {lab_pin.sym} 620 3870 0 0 {name=l238 lab=weightb4}
C {lab_pin.sym} 620 3900 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 620 3930 0 0 {name=l240 lab=vss}
C {nmos4.sym} 1000 3900 0 0 {name=M60 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 980 3900 0 0 {name=l241 lab=weightb4}
C {lab_pin.sym} 1020 3870 0 0 {name=l242 lab=gate_flat4}
C {lab_pin.sym} 1020 3900 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1020 3930 0 0 {name=l244 lab=bias}
C {nmos4.sym} 1400 3900 0 0 {name=M61 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1380 3900 0 0 {name=l245 lab=weight4}
C {lab_pin.sym} 1420 3870 0 0 {name=l246 lab=gate_flat4}
C {lab_pin.sym} 1420 3900 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1420 3930 0 0 {name=l248 lab=vss}
C {nmos4.sym} 1800 3900 0 0 {name=M62 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1780 3900 0 0 {name=l249 lab=weight4}
C {lab_pin.sym} 1820 3870 0 0 {name=l250 lab=gate_boost4}
C {lab_pin.sym} 1820 3900 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1820 3930 0 0 {name=l252 lab=bias}
C {nmos4.sym} 2200 3900 0 0 {name=M63 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 2180 3900 0 0 {name=l253 lab=weightb4}
C {lab_pin.sym} 2220 3870 0 0 {name=l254 lab=gate_boost4}
C {lab_pin.sym} 2220 3900 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2220 3930 0 0 {name=l256 lab=vss}
C {nmos4.sym} 200 4200 0 0 {name=M64 model=nmos_lvt l=21n extra="nfin=128"}
C {lab_pin.sym} 180 4200 0 0 {name=l257 lab=gate_flat4}
C {lab_pin.sym} 220 4170 0 0 {name=l258 lab=tail_flat4}
C {lab_pin.sym} 220 4200 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 220 4230 0 0 {name=l260 lab=vss}
T {16 unit tails} 260 4180 0 0 0.2 0.2 {}
C {nmos4.sym} 600 4200 0 0 {name=M65 model=nmos_lvt l=21n extra="nfin=128"}
C {lab_pin.sym} 580 4200 0 0 {name=l261 lab=gate_boost4}
C {lab_pin.sym} 620 4170 0 0 {name=l262 lab=tail_boost4}
C {lab_pin.sym} 620 4200 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 620 4230 0 0 {name=l264 lab=vss}
C {nmos4.sym} 1000 4200 0 0 {name=M66 model=nmos_slvt l=21n extra="nfin=64"}
C {lab_pin.sym} 980 4200 0 0 {name=l265 lab=fp}
C {lab_pin.sym} 1020 4170 0 0 {name=l266 lab=outn}
C {lab_pin.sym} 1020 4200 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1020 4230 0 0 {name=l268 lab=tail_flat4}
C {nmos4.sym} 1400 4200 0 0 {name=M67 model=nmos_slvt l=21n extra="nfin=64"}
C {lab_pin.sym} 1380 4200 0 0 {name=l269 lab=fn}
C {lab_pin.sym} 1420 4170 0 0 {name=l270 lab=outp}
C {lab_pin.sym} 1420 4200 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1420 4230 0 0 {name=l272 lab=tail_flat4}
C {nmos4.sym} 1800 4200 0 0 {name=M68 model=nmos_slvt l=21n extra="nfin=64"}
C {lab_pin.sym} 1780 4200 0 0 {name=l273 lab=bp}
C {lab_pin.sym} 1820 4170 0 0 {name=l274 lab=outn}
C {lab_pin.sym} 1820 4200 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1820 4230 0 0 {name=l276 lab=tail_boost4}
C {nmos4.sym} 2200 4200 0 0 {name=M69 model=nmos_slvt l=21n extra="nfin=64"}
C {lab_pin.sym} 2180 4200 0 0 {name=l277 lab=bn}
C {lab_pin.sym} 2220 4170 0 0 {name=l278 lab=outp}
C {lab_pin.sym} 2220 4200 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 2220 4230 0 0 {name=l280 lab=tail_boost4}
C {pmos4.sym} 200 4600 0 0 {name=M70 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 180 4600 0 0 {name=l281 lab=weight5}
C {lab_pin.sym} 220 4570 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 220 4600 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 220 4630 0 0 {name=l284 lab=weightb5}
C {nmos4.sym} 600 4600 0 0 {name=M71 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 4600 0 0 {name=l285 lab=weight5}
C {lab_pin.sym} 620 4570 0 0 {name=l286 lab=weightb5}
C {lab_pin.sym} 620 4600 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 620 4630 0 0 {name=l288 lab=vss}
C {nmos4.sym} 1000 4600 0 0 {name=M72 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 980 4600 0 0 {name=l289 lab=weightb5}
C {lab_pin.sym} 1020 4570 0 0 {name=l290 lab=gate_flat5}
C {lab_pin.sym} 1020 4600 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 1020 4630 0 0 {name=l292 lab=bias}
C {nmos4.sym} 1400 4600 0 0 {name=M73 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1380 4600 0 0 {name=l293 lab=weight5}
C {lab_pin.sym} 1420 4570 0 0 {name=l294 lab=gate_flat5}
C {lab_pin.sym} 1420 4600 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 1420 4630 0 0 {name=l296 lab=vss}
C {nmos4.sym} 1800 4600 0 0 {name=M74 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1780 4600 0 0 {name=l297 lab=weight5}
C {lab_pin.sym} 1820 4570 0 0 {name=l298 lab=gate_boost5}
C {lab_pin.sym} 1820 4600 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1820 4630 0 0 {name=l300 lab=bias}
C {nmos4.sym} 2200 4600 0 0 {name=M75 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 2180 4600 0 0 {name=l301 lab=weightb5}
C {lab_pin.sym} 2220 4570 0 0 {name=l302 lab=gate_boost5}
C {lab_pin.sym} 2220 4600 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 2220 4630 0 0 {name=l304 lab=vss}
C {nmos4.sym} 200 4900 0 0 {name=M76 model=nmos_lvt l=21n extra="nfin=256"}
C {lab_pin.sym} 180 4900 0 0 {name=l305 lab=gate_flat5}
C {lab_pin.sym} 220 4870 0 0 {name=l306 lab=tail_flat5}
C {lab_pin.sym} 220 4900 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 220 4930 0 0 {name=l308 lab=vss}
T {32 unit tails} 260 4880 0 0 0.2 0.2 {}
C {nmos4.sym} 600 4900 0 0 {name=M77 model=nmos_lvt l=21n extra="nfin=256"}
C {lab_pin.sym} 580 4900 0 0 {name=l309 lab=gate_boost5}
C {lab_pin.sym} 620 4870 0 0 {name=l310 lab=tail_boost5}
C {lab_pin.sym} 620 4900 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 620 4930 0 0 {name=l312 lab=vss}
C {nmos4.sym} 1000 4900 0 0 {name=M78 model=nmos_slvt l=21n extra="nfin=128"}
C {lab_pin.sym} 980 4900 0 0 {name=l313 lab=fp}
C {lab_pin.sym} 1020 4870 0 0 {name=l314 lab=outn}
C {lab_pin.sym} 1020 4900 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1020 4930 0 0 {name=l316 lab=tail_flat5}
C {nmos4.sym} 1400 4900 0 0 {name=M79 model=nmos_slvt l=21n extra="nfin=128"}
C {lab_pin.sym} 1380 4900 0 0 {name=l317 lab=fn}
C {lab_pin.sym} 1420 4870 0 0 {name=l318 lab=outp}
C {lab_pin.sym} 1420 4900 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1420 4930 0 0 {name=l320 lab=tail_flat5}
C {nmos4.sym} 1800 4900 0 0 {name=M80 model=nmos_slvt l=21n extra="nfin=128"}
C {lab_pin.sym} 1780 4900 0 0 {name=l321 lab=bp}
C {lab_pin.sym} 1820 4870 0 0 {name=l322 lab=outn}
C {lab_pin.sym} 1820 4900 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 1820 4930 0 0 {name=l324 lab=tail_boost5}
C {nmos4.sym} 2200 4900 0 0 {name=M81 model=nmos_slvt l=21n extra="nfin=128"}
C {lab_pin.sym} 2180 4900 0 0 {name=l325 lab=bn}
C {lab_pin.sym} 2220 4870 0 0 {name=l326 lab=outp}
C {lab_pin.sym} 2220 4900 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 2220 4930 0 0 {name=l328 lab=tail_boost5}
C {capa.sym} 200 5500 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 5470 0 0 {name=l329 lab=outp}
C {lab_pin.sym} 200 5530 0 0 {name=l330 lab=vss}
C {capa.sym} 280 5500 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 280 5470 0 0 {name=l331 lab=outn}
C {lab_pin.sym} 280 5530 0 0 {name=l332 lab=vss}
C {capa.sym} 360 5500 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 5470 0 0 {name=l333 lab=bias}
C {lab_pin.sym} 360 5530 0 0 {name=l334 lab=vss}
C {capa.sym} 440 5500 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 440 5470 0 0 {name=l335 lab=enb}
C {lab_pin.sym} 440 5530 0 0 {name=l336 lab=vss}
C {capa.sym} 520 5500 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 520 5470 0 0 {name=l337 lab=pbias}
C {lab_pin.sym} 520 5530 0 0 {name=l338 lab=vss}
C {capa.sym} 600 5500 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 600 5470 0 0 {name=l339 lab=weightb0}
C {lab_pin.sym} 600 5530 0 0 {name=l340 lab=vss}
C {capa.sym} 680 5500 0 0 {name=Cw7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 680 5470 0 0 {name=l341 lab=gate_flat0}
C {lab_pin.sym} 680 5530 0 0 {name=l342 lab=vss}
C {capa.sym} 760 5500 0 0 {name=Cw8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 760 5470 0 0 {name=l343 lab=gate_boost0}
C {lab_pin.sym} 760 5530 0 0 {name=l344 lab=vss}
C {capa.sym} 840 5500 0 0 {name=Cw9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 840 5470 0 0 {name=l345 lab=tail_flat0}
C {lab_pin.sym} 840 5530 0 0 {name=l346 lab=vss}
C {capa.sym} 920 5500 0 0 {name=Cw10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 920 5470 0 0 {name=l347 lab=tail_boost0}
C {lab_pin.sym} 920 5530 0 0 {name=l348 lab=vss}
C {capa.sym} 1000 5500 0 0 {name=Cw11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1000 5470 0 0 {name=l349 lab=weightb1}
C {lab_pin.sym} 1000 5530 0 0 {name=l350 lab=vss}
C {capa.sym} 1080 5500 0 0 {name=Cw12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 5470 0 0 {name=l351 lab=gate_flat1}
C {lab_pin.sym} 1080 5530 0 0 {name=l352 lab=vss}
C {capa.sym} 1160 5500 0 0 {name=Cw13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1160 5470 0 0 {name=l353 lab=gate_boost1}
C {lab_pin.sym} 1160 5530 0 0 {name=l354 lab=vss}
C {capa.sym} 1240 5500 0 0 {name=Cw14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1240 5470 0 0 {name=l355 lab=tail_flat1}
C {lab_pin.sym} 1240 5530 0 0 {name=l356 lab=vss}
C {capa.sym} 1320 5500 0 0 {name=Cw15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1320 5470 0 0 {name=l357 lab=tail_boost1}
C {lab_pin.sym} 1320 5530 0 0 {name=l358 lab=vss}
C {capa.sym} 1400 5500 0 0 {name=Cw16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1400 5470 0 0 {name=l359 lab=weightb2}
C {lab_pin.sym} 1400 5530 0 0 {name=l360 lab=vss}
C {capa.sym} 1480 5500 0 0 {name=Cw17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1480 5470 0 0 {name=l361 lab=gate_flat2}
C {lab_pin.sym} 1480 5530 0 0 {name=l362 lab=vss}
C {capa.sym} 1560 5500 0 0 {name=Cw18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1560 5470 0 0 {name=l363 lab=gate_boost2}
C {lab_pin.sym} 1560 5530 0 0 {name=l364 lab=vss}
C {capa.sym} 1640 5500 0 0 {name=Cw19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1640 5470 0 0 {name=l365 lab=tail_flat2}
C {lab_pin.sym} 1640 5530 0 0 {name=l366 lab=vss}
C {capa.sym} 1720 5500 0 0 {name=Cw20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1720 5470 0 0 {name=l367 lab=tail_boost2}
C {lab_pin.sym} 1720 5530 0 0 {name=l368 lab=vss}
C {capa.sym} 1800 5500 0 0 {name=Cw21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 5470 0 0 {name=l369 lab=weightb3}
C {lab_pin.sym} 1800 5530 0 0 {name=l370 lab=vss}
C {capa.sym} 1880 5500 0 0 {name=Cw22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1880 5470 0 0 {name=l371 lab=gate_flat3}
C {lab_pin.sym} 1880 5530 0 0 {name=l372 lab=vss}
C {capa.sym} 1960 5500 0 0 {name=Cw23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1960 5470 0 0 {name=l373 lab=gate_boost3}
C {lab_pin.sym} 1960 5530 0 0 {name=l374 lab=vss}
C {capa.sym} 2040 5500 0 0 {name=Cw24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2040 5470 0 0 {name=l375 lab=tail_flat3}
C {lab_pin.sym} 2040 5530 0 0 {name=l376 lab=vss}
C {capa.sym} 2120 5500 0 0 {name=Cw25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2120 5470 0 0 {name=l377 lab=tail_boost3}
C {lab_pin.sym} 2120 5530 0 0 {name=l378 lab=vss}
C {capa.sym} 2200 5500 0 0 {name=Cw26 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2200 5470 0 0 {name=l379 lab=weightb4}
C {lab_pin.sym} 2200 5530 0 0 {name=l380 lab=vss}
C {capa.sym} 2280 5500 0 0 {name=Cw27 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2280 5470 0 0 {name=l381 lab=gate_flat4}
C {lab_pin.sym} 2280 5530 0 0 {name=l382 lab=vss}
C {capa.sym} 2360 5500 0 0 {name=Cw28 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2360 5470 0 0 {name=l383 lab=gate_boost4}
C {lab_pin.sym} 2360 5530 0 0 {name=l384 lab=vss}
C {capa.sym} 2440 5500 0 0 {name=Cw29 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2440 5470 0 0 {name=l385 lab=tail_flat4}
C {lab_pin.sym} 2440 5530 0 0 {name=l386 lab=vss}
C {capa.sym} 2520 5500 0 0 {name=Cw30 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2520 5470 0 0 {name=l387 lab=tail_boost4}
C {lab_pin.sym} 2520 5530 0 0 {name=l388 lab=vss}
C {capa.sym} 2600 5500 0 0 {name=Cw31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2600 5470 0 0 {name=l389 lab=weightb5}
C {lab_pin.sym} 2600 5530 0 0 {name=l390 lab=vss}
C {capa.sym} 2680 5500 0 0 {name=Cw32 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2680 5470 0 0 {name=l391 lab=gate_flat5}
C {lab_pin.sym} 2680 5530 0 0 {name=l392 lab=vss}
C {capa.sym} 2760 5500 0 0 {name=Cw33 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2760 5470 0 0 {name=l393 lab=gate_boost5}
C {lab_pin.sym} 2760 5530 0 0 {name=l394 lab=vss}
C {capa.sym} 2840 5500 0 0 {name=Cw34 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2840 5470 0 0 {name=l395 lab=tail_flat5}
C {lab_pin.sym} 2840 5530 0 0 {name=l396 lab=vss}
C {capa.sym} 2920 5500 0 0 {name=Cw35 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2920 5470 0 0 {name=l397 lab=tail_boost5}
C {lab_pin.sym} 2920 5530 0 0 {name=l398 lab=vss}
