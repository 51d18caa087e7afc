v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 40 0 0 {name=p3 lab=ck}
C {opin.sym} -400 60 0 0 {name=p4 lab=q}
C {opin.sym} -400 80 0 0 {name=p5 lab=qb}
C {ipin.sym} -400 100 0 0 {name=p6 lab=trim4}
C {ipin.sym} -400 120 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 140 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 160 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 180 0 0 {name=p10 lab=trim0}
C {ipin.sym} -400 200 0 0 {name=p11 lab=en}
C {iopin.sym} -400 220 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p13 lab=vss}
T {clock gate} -20 -720 0 0 0.2 0.2 {}
C {pmos4.sym} 0 -600 0 0 {name=MG1 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 -630 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=clock_b}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {NAND of ck and en, so en = 0 holds the latch in precharge with no clocked current. Small, so the ck pin is a light load for the clkbuf} 60 -640 0 0 0.2 0.2 {}
C {pmos4.sym} 300 -600 0 0 {name=MG2 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 280 -600 0 0 {name=l5 lab=en}
C {lab_pin.sym} 320 -630 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -570 0 0 {name=l7 lab=clock_b}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vdd}
C {nmos4.sym} 0 -450 0 0 {name=MG3 model=nmos_lvt l=21n extra="nfin=6"}
C {lab_pin.sym} -20 -450 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 20 -480 0 0 {name=l10 lab=clock_b}
C {lab_pin.sym} 20 -420 0 0 {name=l11 lab=gate_mid}
C {lab_pin.sym} 20 -450 0 0 {name=l12 lab=vss}
C {nmos4.sym} 0 -350 0 0 {name=MG4 model=nmos_lvt l=21n extra="nfin=6"}
C {lab_pin.sym} -20 -350 0 0 {name=l13 lab=en}
C {lab_pin.sym} 20 -380 0 0 {name=l14 lab=gate_mid}
C {lab_pin.sym} 20 -320 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 -350 0 0 {name=l16 lab=vss}
C {pmos4.sym} 600 -600 0 0 {name=MG5 model=pmos_lvt l=21n extra="nfin=20"}
C {lab_pin.sym} 580 -600 0 0 {name=l17 lab=clock_b}
C {lab_pin.sym} 620 -630 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -570 0 0 {name=l19 lab=clock}
C {lab_pin.sym} 620 -600 0 0 {name=l20 lab=vdd}
T {drives the tail and four precharge gates (80 fins) with an edge near 10 ps at ss} 660 -640 0 0 0.2 0.2 {}
C {nmos4.sym} 600 -450 0 0 {name=MG6 model=nmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 580 -450 0 0 {name=l21 lab=clock_b}
C {lab_pin.sym} 620 -480 0 0 {name=l22 lab=clock}
C {lab_pin.sym} 620 -420 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -450 0 0 {name=l24 lab=vss}
T {StrongARM latch} -20 -120 0 0 0.2 0.2 {}
C {pmos4.sym} 0 0 0 0 {name=MP1 model=pmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} -20 0 0 0 {name=l25 lab=clock}
C {lab_pin.sym} 20 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=vdd}
T {output precharge, complete within the low half of ck at ss} 60 -40 0 0 0.2 0.2 {}
C {pmos4.sym} 300 0 0 0 {name=MP2 model=pmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=clock}
C {lab_pin.sym} 320 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 320 0 0 0 {name=l32 lab=vdd}
C {pmos4.sym} 600 0 0 0 {name=MP5 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 620 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vdd}
T {cross-coupled pmos, sized with the nmos for a short regeneration time constant} 660 -40 0 0 0.2 0.2 {}
C {pmos4.sym} 900 0 0 0 {name=MP6 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 880 0 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 920 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vdd}
C {nmos4.sym} 600 200 0 0 {name=MN3 model=nmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 580 200 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 620 170 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=intp}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
C {nmos4.sym} 900 200 0 0 {name=MN4 model=nmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 880 200 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 920 170 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=intn}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vss}
C {pmos4.sym} 0 200 0 0 {name=MP3 model=pmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} -20 200 0 0 {name=l49 lab=clock}
C {lab_pin.sym} 20 170 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l51 lab=intp}
C {lab_pin.sym} 20 200 0 0 {name=l52 lab=vdd}
T {integrating-node precharge, so no charge is left from the last decision} 60 160 0 0 0.2 0.2 {}
C {pmos4.sym} 300 200 0 0 {name=MP4 model=pmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 280 200 0 0 {name=l53 lab=clock}
C {lab_pin.sym} 320 170 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l55 lab=intn}
C {lab_pin.sym} 320 200 0 0 {name=l56 lab=vdd}
C {nmos4.sym} 600 400 0 0 {name=MN1 model=nmos_lvt l=21n extra="nfin=64"}
C {lab_pin.sym} 580 400 0 0 {name=l57 lab=inp}
C {lab_pin.sym} 620 370 0 0 {name=l58 lab=intp}
C {lab_pin.sym} 620 430 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=vss}
T {input pair of 64 fins: offset sigma 5.5 mV (31 mV / sqrt(64) x 1.41), so the trim range covers 4 sigma. Larger would add CTLE load and kickback for no speed} 660 360 0 0 0.2 0.2 {}
C {nmos4.sym} 900 400 0 0 {name=MN2 model=nmos_lvt l=21n extra="nfin=64"}
C {lab_pin.sym} 880 400 0 0 {name=l61 lab=inn}
C {lab_pin.sym} 920 370 0 0 {name=l62 lab=intn}
C {lab_pin.sym} 920 430 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 920 400 0 0 {name=l64 lab=vss}
C {nmos4.sym} 750 600 0 0 {name=MN0 model=nmos_lvt l=21n extra="nfin=48"}
C {lab_pin.sym} 730 600 0 0 {name=l65 lab=clock}
C {lab_pin.sym} 770 570 0 0 {name=l66 lab=tail}
C {lab_pin.sym} 770 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 770 600 0 0 {name=l68 lab=vss}
T {tail switch, strong enough that the pair integrates fast at ss with the input common mode at 0.45 V} 810 560 0 0 0.2 0.2 {}
T {SR latch} 1480 -120 0 0 0.2 0.2 {}
C {pmos4.sym} 1500 0 0 0 {name=MS1 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1480 0 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 1520 -30 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l71 lab=set}
C {lab_pin.sym} 1520 0 0 0 {name=l72 lab=vdd}
T {inverters give the latch nodes the same load at every evaluation, so no decision leaks into the next} 1560 -40 0 0 0.2 0.2 {}
C {nmos4.sym} 1500 150 0 0 {name=MS2 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1480 150 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 1520 120 0 0 {name=l74 lab=set}
C {lab_pin.sym} 1520 180 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1520 150 0 0 {name=l76 lab=vss}
C {pmos4.sym} 1800 0 0 0 {name=MS3 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1780 0 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 1820 -30 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l79 lab=reset}
C {lab_pin.sym} 1820 0 0 0 {name=l80 lab=vdd}
C {nmos4.sym} 1800 150 0 0 {name=MS4 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1780 150 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1820 120 0 0 {name=l82 lab=reset}
C {lab_pin.sym} 1820 180 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1820 150 0 0 {name=l84 lab=vss}
C {pmos4.sym} 2100 0 0 0 {name=MS5 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 2080 0 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 2120 -30 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l87 lab=q}
C {lab_pin.sym} 2120 0 0 0 {name=l88 lab=vdd}
T {q is pulled up by outn and down by reset, 4 fins for the demux flip-flop and wire} 2160 -40 0 0 0.2 0.2 {}
C {nmos4.sym} 2100 150 0 0 {name=MS6 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 2080 150 0 0 {name=l89 lab=reset}
C {lab_pin.sym} 2120 120 0 0 {name=l90 lab=q}
C {lab_pin.sym} 2120 180 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2120 150 0 0 {name=l92 lab=vss}
C {pmos4.sym} 2400 0 0 0 {name=MS7 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 2380 0 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 2420 -30 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2420 30 0 0 {name=l95 lab=qb}
C {lab_pin.sym} 2420 0 0 0 {name=l96 lab=vdd}
C {nmos4.sym} 2400 150 0 0 {name=MS8 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 2380 150 0 0 {name=l97 lab=set}
C {lab_pin.sym} 2420 120 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 2420 180 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2420 150 0 0 {name=l100 lab=vss}
C {pmos4.sym} 2100 350 0 0 {name=MK1 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2080 350 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 2120 320 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 2120 380 0 0 {name=l103 lab=q}
C {lab_pin.sym} 2120 350 0 0 {name=l104 lab=vdd}
T {weak keepers hold q and qb through precharge} 2160 310 0 0 0.2 0.2 {}
C {nmos4.sym} 2100 500 0 0 {name=MK2 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2080 500 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 2120 470 0 0 {name=l106 lab=q}
C {lab_pin.sym} 2120 530 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2120 500 0 0 {name=l108 lab=vss}
C {pmos4.sym} 2400 350 0 0 {name=MK3 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2380 350 0 0 {name=l109 lab=q}
C {lab_pin.sym} 2420 320 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2420 380 0 0 {name=l111 lab=qb}
C {lab_pin.sym} 2420 350 0 0 {name=l112 lab=vdd}
C {nmos4.sym} 2400 500 0 0 {name=MK4 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 2380 500 0 0 {name=l113 lab=q}
C {lab_pin.sym} 2420 470 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 2420 530 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2420 500 0 0 {name=l116 lab=vss}
T {offset trim} -20 880 0 0 0.2 0.2 {}
T {trim4 = 1 loads intp and moves the trip point positive. The select logic is minimum size because it is static} -20 910 0 0 0.2 0.2 {}
C {pmos4.sym} 0 1000 0 0 {name=MT1 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} -20 1000 0 0 {name=l117 lab=trim4}
C {lab_pin.sym} 20 970 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l119 lab=sign_b}
C {lab_pin.sym} 20 1000 0 0 {name=l120 lab=vdd}
C {nmos4.sym} 0 1150 0 0 {name=MT2 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} -20 1150 0 0 {name=l121 lab=trim4}
C {lab_pin.sym} 20 1120 0 0 {name=l122 lab=sign_b}
C {lab_pin.sym} 20 1180 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1150 0 0 {name=l124 lab=vss}
C {pmos4.sym} 0 1350 0 0 {name=MI0 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} -20 1350 0 0 {name=l125 lab=trim0}
C {lab_pin.sym} 20 1320 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 20 1380 0 0 {name=l127 lab=trim0_b}
C {lab_pin.sym} 20 1350 0 0 {name=l128 lab=vdd}
C {nmos4.sym} 0 1500 0 0 {name=MJ0 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} -20 1500 0 0 {name=l129 lab=trim0}
C {lab_pin.sym} 20 1470 0 0 {name=l130 lab=trim0_b}
C {lab_pin.sym} 20 1530 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l132 lab=vss}
C {pmos4.sym} 0 1650 0 0 {name=MI1 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} -20 1650 0 0 {name=l133 lab=trim1}
C {lab_pin.sym} 20 1620 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 20 1680 0 0 {name=l135 lab=trim1_b}
C {lab_pin.sym} 20 1650 0 0 {name=l136 lab=vdd}
C {nmos4.sym} 0 1800 0 0 {name=MJ1 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} -20 1800 0 0 {name=l137 lab=trim1}
C {lab_pin.sym} 20 1770 0 0 {name=l138 lab=trim1_b}
C {lab_pin.sym} 20 1830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l140 lab=vss}
C {pmos4.sym} 0 1950 0 0 {name=MI2 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} -20 1950 0 0 {name=l141 lab=trim2}
C {lab_pin.sym} 20 1920 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 20 1980 0 0 {name=l143 lab=trim2_b}
C {lab_pin.sym} 20 1950 0 0 {name=l144 lab=vdd}
C {nmos4.sym} 0 2100 0 0 {name=MJ2 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} -20 2100 0 0 {name=l145 lab=trim2}
C {lab_pin.sym} 20 2070 0 0 {name=l146 lab=trim2_b}
C {lab_pin.sym} 20 2130 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l148 lab=vss}
C {pmos4.sym} 0 2250 0 0 {name=MI3 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} -20 2250 0 0 {name=l149 lab=trim3}
C {lab_pin.sym} 20 2220 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 20 2280 0 0 {name=l151 lab=trim3_b}
C {lab_pin.sym} 20 2250 0 0 {name=l152 lab=vdd}
C {nmos4.sym} 0 2400 0 0 {name=MJ3 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} -20 2400 0 0 {name=l153 lab=trim3}
C {lab_pin.sym} 20 2370 0 0 {name=l154 lab=trim3_b}
C {lab_pin.sym} 20 2430 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l156 lab=vss}
C {pmos4.sym} 300 1000 0 0 {name=MAp0 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1000 0 0 {name=l157 lab=trim0_b}
C {lab_pin.sym} 320 970 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 320 1030 0 0 {name=l159 lab=selp0_mid}
C {lab_pin.sym} 320 1000 0 0 {name=l160 lab=vdd}
C {pmos4.sym} 300 1080 0 0 {name=MBp0 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1080 0 0 {name=l161 lab=sign_b}
C {lab_pin.sym} 320 1050 0 0 {name=l162 lab=selp0_mid}
C {lab_pin.sym} 320 1110 0 0 {name=l163 lab=selp0}
C {lab_pin.sym} 320 1080 0 0 {name=l164 lab=vdd}
C {nmos4.sym} 300 1180 0 0 {name=MCp0 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1180 0 0 {name=l165 lab=trim0_b}
C {lab_pin.sym} 320 1150 0 0 {name=l166 lab=selp0}
C {lab_pin.sym} 320 1210 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 320 1180 0 0 {name=l168 lab=vss}
C {nmos4.sym} 300 1260 0 0 {name=MDp0 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1260 0 0 {name=l169 lab=sign_b}
C {lab_pin.sym} 320 1230 0 0 {name=l170 lab=selp0}
C {lab_pin.sym} 320 1290 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 320 1260 0 0 {name=l172 lab=vss}
C {pmos4.sym} 300 1380 0 0 {name=MEp0 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1380 0 0 {name=l173 lab=selp0}
C {lab_pin.sym} 320 1350 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 320 1410 0 0 {name=l175 lab=selp0_b}
C {lab_pin.sym} 320 1380 0 0 {name=l176 lab=vdd}
T {one inverter drives each capacitor on both sides, sized with it, so a side never sees a weaker hold} 360 1340 0 0 0.2 0.2 {}
C {nmos4.sym} 300 1500 0 0 {name=MFp0 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1500 0 0 {name=l177 lab=selp0}
C {lab_pin.sym} 320 1470 0 0 {name=l178 lab=selp0_b}
C {lab_pin.sym} 320 1530 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l180 lab=vss}
C {nmos4.sym} 300 1660 0 0 {name=MVp0 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 280 1660 0 0 {name=l181 lab=intp}
C {lab_pin.sym} 320 1630 0 0 {name=l182 lab=selp0_b}
C {lab_pin.sym} 320 1690 0 0 {name=l183 lab=selp0_b_source}
C {lab_pin.sym} 320 1660 0 0 {name=l184 lab=vss}
T {MOS capacitor on the integrating node: its channel is there while source and drain sit at 0 and gone at vdd. Two fins a step give about 1.7 mV at ss_105c} 360 1620 0 0 0.2 0.2 {}
C {res.sym} 450 1660 0 0 {name=RVp0 value="\{1k*rscale\}"}
C {lab_pin.sym} 450 1630 0 0 {name=l185 lab=selp0_b}
C {lab_pin.sym} 450 1690 0 0 {name=l186 lab=selp0_b_source}
T {source reaches the drain through 1 kOhm, because with them tied the model leaves a singular matrix at ss_m20c} 490 1620 0 0 0.2 0.2 {}
C {pmos4.sym} 600 1000 0 0 {name=MAp1 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1000 0 0 {name=l187 lab=trim1_b}
C {lab_pin.sym} 620 970 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 620 1030 0 0 {name=l189 lab=selp1_mid}
C {lab_pin.sym} 620 1000 0 0 {name=l190 lab=vdd}
C {pmos4.sym} 600 1080 0 0 {name=MBp1 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1080 0 0 {name=l191 lab=sign_b}
C {lab_pin.sym} 620 1050 0 0 {name=l192 lab=selp1_mid}
C {lab_pin.sym} 620 1110 0 0 {name=l193 lab=selp1}
C {lab_pin.sym} 620 1080 0 0 {name=l194 lab=vdd}
C {nmos4.sym} 600 1180 0 0 {name=MCp1 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1180 0 0 {name=l195 lab=trim1_b}
C {lab_pin.sym} 620 1150 0 0 {name=l196 lab=selp1}
C {lab_pin.sym} 620 1210 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 620 1180 0 0 {name=l198 lab=vss}
C {nmos4.sym} 600 1260 0 0 {name=MDp1 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1260 0 0 {name=l199 lab=sign_b}
C {lab_pin.sym} 620 1230 0 0 {name=l200 lab=selp1}
C {lab_pin.sym} 620 1290 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 620 1260 0 0 {name=l202 lab=vss}
C {pmos4.sym} 600 1380 0 0 {name=MEp1 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 1380 0 0 {name=l203 lab=selp1}
C {lab_pin.sym} 620 1350 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 620 1410 0 0 {name=l205 lab=selp1_b}
C {lab_pin.sym} 620 1380 0 0 {name=l206 lab=vdd}
C {nmos4.sym} 600 1500 0 0 {name=MFp1 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 1500 0 0 {name=l207 lab=selp1}
C {lab_pin.sym} 620 1470 0 0 {name=l208 lab=selp1_b}
C {lab_pin.sym} 620 1530 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l210 lab=vss}
C {nmos4.sym} 600 1660 0 0 {name=MVp1 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 580 1660 0 0 {name=l211 lab=intp}
C {lab_pin.sym} 620 1630 0 0 {name=l212 lab=selp1_b}
C {lab_pin.sym} 620 1690 0 0 {name=l213 lab=selp1_b_source}
C {lab_pin.sym} 620 1660 0 0 {name=l214 lab=vss}
C {res.sym} 750 1660 0 0 {name=RVp1 value="\{1k*rscale\}"}
C {lab_pin.sym} 750 1630 0 0 {name=l215 lab=selp1_b}
C {lab_pin.sym} 750 1690 0 0 {name=l216 lab=selp1_b_source}
C {pmos4.sym} 900 1000 0 0 {name=MAp2 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1000 0 0 {name=l217 lab=trim2_b}
C {lab_pin.sym} 920 970 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 920 1030 0 0 {name=l219 lab=selp2_mid}
C {lab_pin.sym} 920 1000 0 0 {name=l220 lab=vdd}
C {pmos4.sym} 900 1080 0 0 {name=MBp2 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1080 0 0 {name=l221 lab=sign_b}
C {lab_pin.sym} 920 1050 0 0 {name=l222 lab=selp2_mid}
C {lab_pin.sym} 920 1110 0 0 {name=l223 lab=selp2}
C {lab_pin.sym} 920 1080 0 0 {name=l224 lab=vdd}
C {nmos4.sym} 900 1180 0 0 {name=MCp2 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1180 0 0 {name=l225 lab=trim2_b}
C {lab_pin.sym} 920 1150 0 0 {name=l226 lab=selp2}
C {lab_pin.sym} 920 1210 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 920 1180 0 0 {name=l228 lab=vss}
C {nmos4.sym} 900 1260 0 0 {name=MDp2 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1260 0 0 {name=l229 lab=sign_b}
C {lab_pin.sym} 920 1230 0 0 {name=l230 lab=selp2}
C {lab_pin.sym} 920 1290 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 920 1260 0 0 {name=l232 lab=vss}
C {pmos4.sym} 900 1380 0 0 {name=MEp2 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 880 1380 0 0 {name=l233 lab=selp2}
C {lab_pin.sym} 920 1350 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 920 1410 0 0 {name=l235 lab=selp2_b}
C {lab_pin.sym} 920 1380 0 0 {name=l236 lab=vdd}
C {nmos4.sym} 900 1500 0 0 {name=MFp2 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 880 1500 0 0 {name=l237 lab=selp2}
C {lab_pin.sym} 920 1470 0 0 {name=l238 lab=selp2_b}
C {lab_pin.sym} 920 1530 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l240 lab=vss}
C {nmos4.sym} 900 1660 0 0 {name=MVp2 model=nmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 880 1660 0 0 {name=l241 lab=intp}
C {lab_pin.sym} 920 1630 0 0 {name=l242 lab=selp2_b}
C {lab_pin.sym} 920 1690 0 0 {name=l243 lab=selp2_b_source}
C {lab_pin.sym} 920 1660 0 0 {name=l244 lab=vss}
C {res.sym} 1050 1660 0 0 {name=RVp2 value="\{1k*rscale\}"}
C {lab_pin.sym} 1050 1630 0 0 {name=l245 lab=selp2_b}
C {lab_pin.sym} 1050 1690 0 0 {name=l246 lab=selp2_b_source}
C {pmos4.sym} 1200 1000 0 0 {name=MAp3 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1000 0 0 {name=l247 lab=trim3_b}
C {lab_pin.sym} 1220 970 0 0 {name=l248 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l249 lab=selp3_mid}
C {lab_pin.sym} 1220 1000 0 0 {name=l250 lab=vdd}
C {pmos4.sym} 1200 1080 0 0 {name=MBp3 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1080 0 0 {name=l251 lab=sign_b}
C {lab_pin.sym} 1220 1050 0 0 {name=l252 lab=selp3_mid}
C {lab_pin.sym} 1220 1110 0 0 {name=l253 lab=selp3}
C {lab_pin.sym} 1220 1080 0 0 {name=l254 lab=vdd}
C {nmos4.sym} 1200 1180 0 0 {name=MCp3 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1180 0 0 {name=l255 lab=trim3_b}
C {lab_pin.sym} 1220 1150 0 0 {name=l256 lab=selp3}
C {lab_pin.sym} 1220 1210 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 1220 1180 0 0 {name=l258 lab=vss}
C {nmos4.sym} 1200 1260 0 0 {name=MDp3 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1260 0 0 {name=l259 lab=sign_b}
C {lab_pin.sym} 1220 1230 0 0 {name=l260 lab=selp3}
C {lab_pin.sym} 1220 1290 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1220 1260 0 0 {name=l262 lab=vss}
C {pmos4.sym} 1200 1380 0 0 {name=MEp3 model=pmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 1180 1380 0 0 {name=l263 lab=selp3}
C {lab_pin.sym} 1220 1350 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 1220 1410 0 0 {name=l265 lab=selp3_b}
C {lab_pin.sym} 1220 1380 0 0 {name=l266 lab=vdd}
C {nmos4.sym} 1200 1500 0 0 {name=MFp3 model=nmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 1180 1500 0 0 {name=l267 lab=selp3}
C {lab_pin.sym} 1220 1470 0 0 {name=l268 lab=selp3_b}
C {lab_pin.sym} 1220 1530 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l270 lab=vss}
C {nmos4.sym} 1200 1660 0 0 {name=MVp3 model=nmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1180 1660 0 0 {name=l271 lab=intp}
C {lab_pin.sym} 1220 1630 0 0 {name=l272 lab=selp3_b}
C {lab_pin.sym} 1220 1690 0 0 {name=l273 lab=selp3_b_source}
C {lab_pin.sym} 1220 1660 0 0 {name=l274 lab=vss}
C {res.sym} 1350 1660 0 0 {name=RVp3 value="\{1k*rscale\}"}
C {lab_pin.sym} 1350 1630 0 0 {name=l275 lab=selp3_b}
C {lab_pin.sym} 1350 1690 0 0 {name=l276 lab=selp3_b_source}
C {pmos4.sym} 300 1900 0 0 {name=MAn0 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1900 0 0 {name=l277 lab=trim0_b}
C {lab_pin.sym} 320 1870 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 320 1930 0 0 {name=l279 lab=seln0_mid}
C {lab_pin.sym} 320 1900 0 0 {name=l280 lab=vdd}
C {pmos4.sym} 300 1980 0 0 {name=MBn0 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1980 0 0 {name=l281 lab=trim4}
C {lab_pin.sym} 320 1950 0 0 {name=l282 lab=seln0_mid}
C {lab_pin.sym} 320 2010 0 0 {name=l283 lab=seln0}
C {lab_pin.sym} 320 1980 0 0 {name=l284 lab=vdd}
C {nmos4.sym} 300 2080 0 0 {name=MCn0 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 2080 0 0 {name=l285 lab=trim0_b}
C {lab_pin.sym} 320 2050 0 0 {name=l286 lab=seln0}
C {lab_pin.sym} 320 2110 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 320 2080 0 0 {name=l288 lab=vss}
C {nmos4.sym} 300 2160 0 0 {name=MDn0 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 2160 0 0 {name=l289 lab=trim4}
C {lab_pin.sym} 320 2130 0 0 {name=l290 lab=seln0}
C {lab_pin.sym} 320 2190 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 320 2160 0 0 {name=l292 lab=vss}
C {pmos4.sym} 300 2280 0 0 {name=MEn0 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 2280 0 0 {name=l293 lab=seln0}
C {lab_pin.sym} 320 2250 0 0 {name=l294 lab=vdd}
C {lab_pin.sym} 320 2310 0 0 {name=l295 lab=seln0_b}
C {lab_pin.sym} 320 2280 0 0 {name=l296 lab=vdd}
C {nmos4.sym} 300 2400 0 0 {name=MFn0 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 2400 0 0 {name=l297 lab=seln0}
C {lab_pin.sym} 320 2370 0 0 {name=l298 lab=seln0_b}
C {lab_pin.sym} 320 2430 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 320 2400 0 0 {name=l300 lab=vss}
C {nmos4.sym} 300 2560 0 0 {name=MVn0 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 280 2560 0 0 {name=l301 lab=intn}
C {lab_pin.sym} 320 2530 0 0 {name=l302 lab=seln0_b}
C {lab_pin.sym} 320 2590 0 0 {name=l303 lab=seln0_b_source}
C {lab_pin.sym} 320 2560 0 0 {name=l304 lab=vss}
C {res.sym} 450 2560 0 0 {name=RVn0 value="\{1k*rscale\}"}
C {lab_pin.sym} 450 2530 0 0 {name=l305 lab=seln0_b}
C {lab_pin.sym} 450 2590 0 0 {name=l306 lab=seln0_b_source}
C {pmos4.sym} 600 1900 0 0 {name=MAn1 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1900 0 0 {name=l307 lab=trim1_b}
C {lab_pin.sym} 620 1870 0 0 {name=l308 lab=vdd}
C {lab_pin.sym} 620 1930 0 0 {name=l309 lab=seln1_mid}
C {lab_pin.sym} 620 1900 0 0 {name=l310 lab=vdd}
C {pmos4.sym} 600 1980 0 0 {name=MBn1 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1980 0 0 {name=l311 lab=trim4}
C {lab_pin.sym} 620 1950 0 0 {name=l312 lab=seln1_mid}
C {lab_pin.sym} 620 2010 0 0 {name=l313 lab=seln1}
C {lab_pin.sym} 620 1980 0 0 {name=l314 lab=vdd}
C {nmos4.sym} 600 2080 0 0 {name=MCn1 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 2080 0 0 {name=l315 lab=trim1_b}
C {lab_pin.sym} 620 2050 0 0 {name=l316 lab=seln1}
C {lab_pin.sym} 620 2110 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 620 2080 0 0 {name=l318 lab=vss}
C {nmos4.sym} 600 2160 0 0 {name=MDn1 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 2160 0 0 {name=l319 lab=trim4}
C {lab_pin.sym} 620 2130 0 0 {name=l320 lab=seln1}
C {lab_pin.sym} 620 2190 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 620 2160 0 0 {name=l322 lab=vss}
C {pmos4.sym} 600 2280 0 0 {name=MEn1 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 2280 0 0 {name=l323 lab=seln1}
C {lab_pin.sym} 620 2250 0 0 {name=l324 lab=vdd}
C {lab_pin.sym} 620 2310 0 0 {name=l325 lab=seln1_b}
C {lab_pin.sym} 620 2280 0 0 {name=l326 lab=vdd}
C {nmos4.sym} 600 2400 0 0 {name=MFn1 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 2400 0 0 {name=l327 lab=seln1}
C {lab_pin.sym} 620 2370 0 0 {name=l328 lab=seln1_b}
C {lab_pin.sym} 620 2430 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=l330 lab=vss}
C {nmos4.sym} 600 2560 0 0 {name=MVn1 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 580 2560 0 0 {name=l331 lab=intn}
C {lab_pin.sym} 620 2530 0 0 {name=l332 lab=seln1_b}
C {lab_pin.sym} 620 2590 0 0 {name=l333 lab=seln1_b_source}
C {lab_pin.sym} 620 2560 0 0 {name=l334 lab=vss}
C {res.sym} 750 2560 0 0 {name=RVn1 value="\{1k*rscale\}"}
C {lab_pin.sym} 750 2530 0 0 {name=l335 lab=seln1_b}
C {lab_pin.sym} 750 2590 0 0 {name=l336 lab=seln1_b_source}
C {pmos4.sym} 900 1900 0 0 {name=MAn2 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1900 0 0 {name=l337 lab=trim2_b}
C {lab_pin.sym} 920 1870 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} 920 1930 0 0 {name=l339 lab=seln2_mid}
C {lab_pin.sym} 920 1900 0 0 {name=l340 lab=vdd}
C {pmos4.sym} 900 1980 0 0 {name=MBn2 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1980 0 0 {name=l341 lab=trim4}
C {lab_pin.sym} 920 1950 0 0 {name=l342 lab=seln2_mid}
C {lab_pin.sym} 920 2010 0 0 {name=l343 lab=seln2}
C {lab_pin.sym} 920 1980 0 0 {name=l344 lab=vdd}
C {nmos4.sym} 900 2080 0 0 {name=MCn2 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 2080 0 0 {name=l345 lab=trim2_b}
C {lab_pin.sym} 920 2050 0 0 {name=l346 lab=seln2}
C {lab_pin.sym} 920 2110 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 920 2080 0 0 {name=l348 lab=vss}
C {nmos4.sym} 900 2160 0 0 {name=MDn2 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 2160 0 0 {name=l349 lab=trim4}
C {lab_pin.sym} 920 2130 0 0 {name=l350 lab=seln2}
C {lab_pin.sym} 920 2190 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 920 2160 0 0 {name=l352 lab=vss}
C {pmos4.sym} 900 2280 0 0 {name=MEn2 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 880 2280 0 0 {name=l353 lab=seln2}
C {lab_pin.sym} 920 2250 0 0 {name=l354 lab=vdd}
C {lab_pin.sym} 920 2310 0 0 {name=l355 lab=seln2_b}
C {lab_pin.sym} 920 2280 0 0 {name=l356 lab=vdd}
C {nmos4.sym} 900 2400 0 0 {name=MFn2 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 880 2400 0 0 {name=l357 lab=seln2}
C {lab_pin.sym} 920 2370 0 0 {name=l358 lab=seln2_b}
C {lab_pin.sym} 920 2430 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l360 lab=vss}
C {nmos4.sym} 900 2560 0 0 {name=MVn2 model=nmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 880 2560 0 0 {name=l361 lab=intn}
C {lab_pin.sym} 920 2530 0 0 {name=l362 lab=seln2_b}
C {lab_pin.sym} 920 2590 0 0 {name=l363 lab=seln2_b_source}
C {lab_pin.sym} 920 2560 0 0 {name=l364 lab=vss}
C {res.sym} 1050 2560 0 0 {name=RVn2 value="\{1k*rscale\}"}
C {lab_pin.sym} 1050 2530 0 0 {name=l365 lab=seln2_b}
C {lab_pin.sym} 1050 2590 0 0 {name=l366 lab=seln2_b_source}
C {pmos4.sym} 1200 1900 0 0 {name=MAn3 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1900 0 0 {name=l367 lab=trim3_b}
C {lab_pin.sym} 1220 1870 0 0 {name=l368 lab=vdd}
C {lab_pin.sym} 1220 1930 0 0 {name=l369 lab=seln3_mid}
C {lab_pin.sym} 1220 1900 0 0 {name=l370 lab=vdd}
C {pmos4.sym} 1200 1980 0 0 {name=MBn3 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1980 0 0 {name=l371 lab=trim4}
C {lab_pin.sym} 1220 1950 0 0 {name=l372 lab=seln3_mid}
C {lab_pin.sym} 1220 2010 0 0 {name=l373 lab=seln3}
C {lab_pin.sym} 1220 1980 0 0 {name=l374 lab=vdd}
C {nmos4.sym} 1200 2080 0 0 {name=MCn3 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 2080 0 0 {name=l375 lab=trim3_b}
C {lab_pin.sym} 1220 2050 0 0 {name=l376 lab=seln3}
C {lab_pin.sym} 1220 2110 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 1220 2080 0 0 {name=l378 lab=vss}
C {nmos4.sym} 1200 2160 0 0 {name=MDn3 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 2160 0 0 {name=l379 lab=trim4}
C {lab_pin.sym} 1220 2130 0 0 {name=l380 lab=seln3}
C {lab_pin.sym} 1220 2190 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 1220 2160 0 0 {name=l382 lab=vss}
C {pmos4.sym} 1200 2280 0 0 {name=MEn3 model=pmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 1180 2280 0 0 {name=l383 lab=seln3}
C {lab_pin.sym} 1220 2250 0 0 {name=l384 lab=vdd}
C {lab_pin.sym} 1220 2310 0 0 {name=l385 lab=seln3_b}
C {lab_pin.sym} 1220 2280 0 0 {name=l386 lab=vdd}
C {nmos4.sym} 1200 2400 0 0 {name=MFn3 model=nmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 1180 2400 0 0 {name=l387 lab=seln3}
C {lab_pin.sym} 1220 2370 0 0 {name=l388 lab=seln3_b}
C {lab_pin.sym} 1220 2430 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l390 lab=vss}
C {nmos4.sym} 1200 2560 0 0 {name=MVn3 model=nmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1180 2560 0 0 {name=l391 lab=intn}
C {lab_pin.sym} 1220 2530 0 0 {name=l392 lab=seln3_b}
C {lab_pin.sym} 1220 2590 0 0 {name=l393 lab=seln3_b_source}
C {lab_pin.sym} 1220 2560 0 0 {name=l394 lab=vss}
C {res.sym} 1350 2560 0 0 {name=RVn3 value="\{1k*rscale\}"}
C {lab_pin.sym} 1350 2530 0 0 {name=l395 lab=seln3_b}
C {lab_pin.sym} 1350 2590 0 0 {name=l396 lab=seln3_b_source}
T {wire loads} -20 2880 0 0 0.2 0.2 {}
C {capa.sym} 0 3000 0 0 {name=CW0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2970 0 0 {name=l397 lab=clock_b}
C {lab_pin.sym} 0 3030 0 0 {name=l398 lab=vss}
C {capa.sym} 80 3000 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 80 2970 0 0 {name=l399 lab=clock}
C {lab_pin.sym} 80 3030 0 0 {name=l400 lab=vss}
C {capa.sym} 160 3000 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 2970 0 0 {name=l401 lab=gate_mid}
C {lab_pin.sym} 160 3030 0 0 {name=l402 lab=vss}
C {capa.sym} 240 3000 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 240 2970 0 0 {name=l403 lab=outp}
C {lab_pin.sym} 240 3030 0 0 {name=l404 lab=vss}
C {capa.sym} 320 3000 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 2970 0 0 {name=l405 lab=outn}
C {lab_pin.sym} 320 3030 0 0 {name=l406 lab=vss}
C {capa.sym} 400 3000 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 400 2970 0 0 {name=l407 lab=intp}
C {lab_pin.sym} 400 3030 0 0 {name=l408 lab=vss}
C {capa.sym} 480 3000 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 2970 0 0 {name=l409 lab=intn}
C {lab_pin.sym} 480 3030 0 0 {name=l410 lab=vss}
C {capa.sym} 560 3000 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 560 2970 0 0 {name=l411 lab=tail}
C {lab_pin.sym} 560 3030 0 0 {name=l412 lab=vss}
C {capa.sym} 640 3000 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 2970 0 0 {name=l413 lab=set}
C {lab_pin.sym} 640 3030 0 0 {name=l414 lab=vss}
C {capa.sym} 720 3000 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2970 0 0 {name=l415 lab=reset}
C {lab_pin.sym} 720 3030 0 0 {name=l416 lab=vss}
C {capa.sym} 800 3000 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 2970 0 0 {name=l417 lab=sign_b}
C {lab_pin.sym} 800 3030 0 0 {name=l418 lab=vss}
C {capa.sym} 880 3000 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 880 2970 0 0 {name=l419 lab=selp0}
C {lab_pin.sym} 880 3030 0 0 {name=l420 lab=vss}
C {capa.sym} 960 3000 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 2970 0 0 {name=l421 lab=selp0_b}
C {lab_pin.sym} 960 3030 0 0 {name=l422 lab=vss}
C {capa.sym} 1040 3000 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1040 2970 0 0 {name=l423 lab=selp0_mid}
C {lab_pin.sym} 1040 3030 0 0 {name=l424 lab=vss}
C {capa.sym} 1120 3000 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 2970 0 0 {name=l425 lab=selp0_b_source}
C {lab_pin.sym} 1120 3030 0 0 {name=l426 lab=vss}
C {capa.sym} 1200 3000 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1200 2970 0 0 {name=l427 lab=selp1}
C {lab_pin.sym} 1200 3030 0 0 {name=l428 lab=vss}
C {capa.sym} 1280 3000 0 0 {name=CW16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 2970 0 0 {name=l429 lab=selp1_b}
C {lab_pin.sym} 1280 3030 0 0 {name=l430 lab=vss}
C {capa.sym} 1360 3000 0 0 {name=CW17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1360 2970 0 0 {name=l431 lab=selp1_mid}
C {lab_pin.sym} 1360 3030 0 0 {name=l432 lab=vss}
C {capa.sym} 1440 3000 0 0 {name=CW18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 2970 0 0 {name=l433 lab=selp1_b_source}
C {lab_pin.sym} 1440 3030 0 0 {name=l434 lab=vss}
C {capa.sym} 1520 3000 0 0 {name=CW19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1520 2970 0 0 {name=l435 lab=selp2}
C {lab_pin.sym} 1520 3030 0 0 {name=l436 lab=vss}
C {capa.sym} 1600 3000 0 0 {name=CW20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1600 2970 0 0 {name=l437 lab=selp2_b}
C {lab_pin.sym} 1600 3030 0 0 {name=l438 lab=vss}
C {capa.sym} 1680 3000 0 0 {name=CW21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1680 2970 0 0 {name=l439 lab=selp2_mid}
C {lab_pin.sym} 1680 3030 0 0 {name=l440 lab=vss}
C {capa.sym} 1760 3000 0 0 {name=CW22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 2970 0 0 {name=l441 lab=selp2_b_source}
C {lab_pin.sym} 1760 3030 0 0 {name=l442 lab=vss}
C {capa.sym} 1840 3000 0 0 {name=CW23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1840 2970 0 0 {name=l443 lab=selp3}
C {lab_pin.sym} 1840 3030 0 0 {name=l444 lab=vss}
C {capa.sym} 1920 3000 0 0 {name=CW24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1920 2970 0 0 {name=l445 lab=selp3_b}
C {lab_pin.sym} 1920 3030 0 0 {name=l446 lab=vss}
C {capa.sym} 2000 3000 0 0 {name=CW25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2000 2970 0 0 {name=l447 lab=selp3_mid}
C {lab_pin.sym} 2000 3030 0 0 {name=l448 lab=vss}
C {capa.sym} 2080 3000 0 0 {name=CW26 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2080 2970 0 0 {name=l449 lab=selp3_b_source}
C {lab_pin.sym} 2080 3030 0 0 {name=l450 lab=vss}
C {capa.sym} 2160 3000 0 0 {name=CW27 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2160 2970 0 0 {name=l451 lab=seln0}
C {lab_pin.sym} 2160 3030 0 0 {name=l452 lab=vss}
C {capa.sym} 2240 3000 0 0 {name=CW28 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2240 2970 0 0 {name=l453 lab=seln0_b}
C {lab_pin.sym} 2240 3030 0 0 {name=l454 lab=vss}
C {capa.sym} 2320 3000 0 0 {name=CW29 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2320 2970 0 0 {name=l455 lab=seln0_mid}
C {lab_pin.sym} 2320 3030 0 0 {name=l456 lab=vss}
C {capa.sym} 2400 3000 0 0 {name=CW30 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2400 2970 0 0 {name=l457 lab=seln0_b_source}
C {lab_pin.sym} 2400 3030 0 0 {name=l458 lab=vss}
C {capa.sym} 2480 3000 0 0 {name=CW31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2480 2970 0 0 {name=l459 lab=seln1}
C {lab_pin.sym} 2480 3030 0 0 {name=l460 lab=vss}
C {capa.sym} 2560 3000 0 0 {name=CW32 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2560 2970 0 0 {name=l461 lab=seln1_b}
C {lab_pin.sym} 2560 3030 0 0 {name=l462 lab=vss}
C {capa.sym} 2640 3000 0 0 {name=CW33 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2640 2970 0 0 {name=l463 lab=seln1_mid}
C {lab_pin.sym} 2640 3030 0 0 {name=l464 lab=vss}
C {capa.sym} 2720 3000 0 0 {name=CW34 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2720 2970 0 0 {name=l465 lab=seln1_b_source}
C {lab_pin.sym} 2720 3030 0 0 {name=l466 lab=vss}
C {capa.sym} 2800 3000 0 0 {name=CW35 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2800 2970 0 0 {name=l467 lab=seln2}
C {lab_pin.sym} 2800 3030 0 0 {name=l468 lab=vss}
C {capa.sym} 2880 3000 0 0 {name=CW36 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2880 2970 0 0 {name=l469 lab=seln2_b}
C {lab_pin.sym} 2880 3030 0 0 {name=l470 lab=vss}
C {capa.sym} 2960 3000 0 0 {name=CW37 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2960 2970 0 0 {name=l471 lab=seln2_mid}
C {lab_pin.sym} 2960 3030 0 0 {name=l472 lab=vss}
C {capa.sym} 3040 3000 0 0 {name=CW38 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3040 2970 0 0 {name=l473 lab=seln2_b_source}
C {lab_pin.sym} 3040 3030 0 0 {name=l474 lab=vss}
C {capa.sym} 3120 3000 0 0 {name=CW39 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3120 2970 0 0 {name=l475 lab=seln3}
C {lab_pin.sym} 3120 3030 0 0 {name=l476 lab=vss}
C {capa.sym} 3200 3000 0 0 {name=CW40 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3200 2970 0 0 {name=l477 lab=seln3_b}
C {lab_pin.sym} 3200 3030 0 0 {name=l478 lab=vss}
C {capa.sym} 3280 3000 0 0 {name=CW41 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3280 2970 0 0 {name=l479 lab=seln3_mid}
C {lab_pin.sym} 3280 3030 0 0 {name=l480 lab=vss}
C {capa.sym} 3360 3000 0 0 {name=CW42 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3360 2970 0 0 {name=l481 lab=seln3_b_source}
C {lab_pin.sym} 3360 3030 0 0 {name=l482 lab=vss}
C {capa.sym} 3440 3000 0 0 {name=CW43 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3440 2970 0 0 {name=l483 lab=trim0_b}
C {lab_pin.sym} 3440 3030 0 0 {name=l484 lab=vss}
C {capa.sym} 3520 3000 0 0 {name=CW44 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3520 2970 0 0 {name=l485 lab=trim1_b}
C {lab_pin.sym} 3520 3030 0 0 {name=l486 lab=vss}
C {capa.sym} 3600 3000 0 0 {name=CW45 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3600 2970 0 0 {name=l487 lab=trim2_b}
C {lab_pin.sym} 3600 3030 0 0 {name=l488 lab=vss}
C {capa.sym} 3680 3000 0 0 {name=CW46 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3680 2970 0 0 {name=l489 lab=trim3_b}
C {lab_pin.sym} 3680 3030 0 0 {name=l490 lab=vss}
C {capa.sym} 3760 3000 0 0 {name=CW47 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3760 2970 0 0 {name=l491 lab=q}
C {lab_pin.sym} 3760 3030 0 0 {name=l492 lab=vss}
C {capa.sym} 3840 3000 0 0 {name=CW48 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 3840 2970 0 0 {name=l493 lab=qb}
C {lab_pin.sym} 3840 3030 0 0 {name=l494 lab=vss}
