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
T {NAND of ck and en, so en = 0 holds the latch in precharge with no clocked current} 60 -640 0 0 0.2 0.2 {}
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
T {drives the tail and four precharge gates, about 110 fins} 660 -640 0 0 0.2 0.2 {}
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
T {output precharge} 60 -40 0 0 0.2 0.2 {}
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
T {input pair: 64 fins give 31 mV / sqrt(64) x 1.41 of offset sigma, inside the trim range, for a modest CTLE load} 660 360 0 0 0.2 0.2 {}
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
T {tail switch, strong enough that the pair integrates fast at ss} 810 560 0 0 0.2 0.2 {}
T {SR latch} 1480 -120 0 0 0.2 0.2 {}
C {pmos4.sym} 1500 0 0 0 {name=MS1 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1480 0 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 1520 -30 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l71 lab=q}
C {lab_pin.sym} 1520 0 0 0 {name=l72 lab=vdd}
T {NAND pair holds q through precharge} 1560 -40 0 0 0.2 0.2 {}
C {pmos4.sym} 1800 0 0 0 {name=MS2 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1780 0 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 1820 -30 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l75 lab=q}
C {lab_pin.sym} 1820 0 0 0 {name=l76 lab=vdd}
C {nmos4.sym} 1500 150 0 0 {name=MS3 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1480 150 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 1520 120 0 0 {name=l78 lab=q}
C {lab_pin.sym} 1520 180 0 0 {name=l79 lab=set_mid}
C {lab_pin.sym} 1520 150 0 0 {name=l80 lab=vss}
C {nmos4.sym} 1500 250 0 0 {name=MS4 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1480 250 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 1520 220 0 0 {name=l82 lab=set_mid}
C {lab_pin.sym} 1520 280 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l84 lab=vss}
C {pmos4.sym} 2100 0 0 0 {name=MS5 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 2080 0 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 2120 -30 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 2120 0 0 0 {name=l88 lab=vdd}
C {pmos4.sym} 2400 0 0 0 {name=MS6 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 2380 0 0 0 {name=l89 lab=q}
C {lab_pin.sym} 2420 -30 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2420 30 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 2420 0 0 0 {name=l92 lab=vdd}
C {nmos4.sym} 2100 150 0 0 {name=MS7 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 2080 150 0 0 {name=l93 lab=q}
C {lab_pin.sym} 2120 120 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 2120 180 0 0 {name=l95 lab=reset_mid}
C {lab_pin.sym} 2120 150 0 0 {name=l96 lab=vss}
C {nmos4.sym} 2100 250 0 0 {name=MS8 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 2080 250 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 2120 220 0 0 {name=l98 lab=reset_mid}
C {lab_pin.sym} 2120 280 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2120 250 0 0 {name=l100 lab=vss}
T {offset trim} -20 880 0 0 0.2 0.2 {}
T {trim4 = 1 loads intp and moves the trip point positive} -20 910 0 0 0.2 0.2 {}
C {pmos4.sym} 0 1000 0 0 {name=MT1 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} -20 1000 0 0 {name=l101 lab=trim4}
C {lab_pin.sym} 20 970 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l103 lab=sign_b}
C {lab_pin.sym} 20 1000 0 0 {name=l104 lab=vdd}
C {nmos4.sym} 0 1150 0 0 {name=MT2 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} -20 1150 0 0 {name=l105 lab=trim4}
C {lab_pin.sym} 20 1120 0 0 {name=l106 lab=sign_b}
C {lab_pin.sym} 20 1180 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 20 1150 0 0 {name=l108 lab=vss}
C {pmos4.sym} 300 1000 0 0 {name=MT14 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1000 0 0 {name=l109 lab=trim0}
C {lab_pin.sym} 320 970 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 320 1030 0 0 {name=l111 lab=selp0_b}
C {lab_pin.sym} 320 1000 0 0 {name=l112 lab=vdd}
C {pmos4.sym} 300 1080 0 0 {name=MT15 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1080 0 0 {name=l113 lab=trim4}
C {lab_pin.sym} 320 1050 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 320 1110 0 0 {name=l115 lab=selp0_b}
C {lab_pin.sym} 320 1080 0 0 {name=l116 lab=vdd}
C {nmos4.sym} 300 1180 0 0 {name=MT16 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1180 0 0 {name=l117 lab=trim0}
C {lab_pin.sym} 320 1150 0 0 {name=l118 lab=selp0_b}
C {lab_pin.sym} 320 1210 0 0 {name=l119 lab=selp0_mid}
C {lab_pin.sym} 320 1180 0 0 {name=l120 lab=vss}
C {nmos4.sym} 300 1260 0 0 {name=MT17 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1260 0 0 {name=l121 lab=trim4}
C {lab_pin.sym} 320 1230 0 0 {name=l122 lab=selp0_mid}
C {lab_pin.sym} 320 1290 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 320 1260 0 0 {name=l124 lab=vss}
C {pmos4.sym} 300 1400 0 0 {name=MCp0 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1400 0 0 {name=l125 lab=selp0_b}
C {lab_pin.sym} 320 1370 0 0 {name=l126 lab=intp}
C {lab_pin.sym} 320 1430 0 0 {name=l127 lab=capp0}
C {lab_pin.sym} 320 1400 0 0 {name=l128 lab=vdd}
T {pmos switch on top passes the start of the fall from vdd, and a gate at vdd never lets it conduct} 360 1360 0 0 0.2 0.2 {}
C {capa.sym} 320 1500 0 0 {name=Cp0 value="\{1*0.25f*cscale\}"}
C {lab_pin.sym} 320 1470 0 0 {name=l129 lab=capp0}
C {lab_pin.sym} 320 1530 0 0 {name=l130 lab=vss}
T {binary-weighted trim capacitor} 360 1460 0 0 0.2 0.2 {}
C {pmos4.sym} 600 1000 0 0 {name=MT18 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1000 0 0 {name=l131 lab=trim1}
C {lab_pin.sym} 620 970 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 620 1030 0 0 {name=l133 lab=selp1_b}
C {lab_pin.sym} 620 1000 0 0 {name=l134 lab=vdd}
C {pmos4.sym} 600 1080 0 0 {name=MT19 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1080 0 0 {name=l135 lab=trim4}
C {lab_pin.sym} 620 1050 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 620 1110 0 0 {name=l137 lab=selp1_b}
C {lab_pin.sym} 620 1080 0 0 {name=l138 lab=vdd}
C {nmos4.sym} 600 1180 0 0 {name=MT20 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1180 0 0 {name=l139 lab=trim1}
C {lab_pin.sym} 620 1150 0 0 {name=l140 lab=selp1_b}
C {lab_pin.sym} 620 1210 0 0 {name=l141 lab=selp1_mid}
C {lab_pin.sym} 620 1180 0 0 {name=l142 lab=vss}
C {nmos4.sym} 600 1260 0 0 {name=MT21 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1260 0 0 {name=l143 lab=trim4}
C {lab_pin.sym} 620 1230 0 0 {name=l144 lab=selp1_mid}
C {lab_pin.sym} 620 1290 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 620 1260 0 0 {name=l146 lab=vss}
C {pmos4.sym} 600 1400 0 0 {name=MCp1 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 1400 0 0 {name=l147 lab=selp1_b}
C {lab_pin.sym} 620 1370 0 0 {name=l148 lab=intp}
C {lab_pin.sym} 620 1430 0 0 {name=l149 lab=capp1}
C {lab_pin.sym} 620 1400 0 0 {name=l150 lab=vdd}
C {capa.sym} 620 1500 0 0 {name=Cp1 value="\{2*0.25f*cscale\}"}
C {lab_pin.sym} 620 1470 0 0 {name=l151 lab=capp1}
C {lab_pin.sym} 620 1530 0 0 {name=l152 lab=vss}
C {pmos4.sym} 900 1000 0 0 {name=MT22 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1000 0 0 {name=l153 lab=trim2}
C {lab_pin.sym} 920 970 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 920 1030 0 0 {name=l155 lab=selp2_b}
C {lab_pin.sym} 920 1000 0 0 {name=l156 lab=vdd}
C {pmos4.sym} 900 1080 0 0 {name=MT23 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1080 0 0 {name=l157 lab=trim4}
C {lab_pin.sym} 920 1050 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 920 1110 0 0 {name=l159 lab=selp2_b}
C {lab_pin.sym} 920 1080 0 0 {name=l160 lab=vdd}
C {nmos4.sym} 900 1180 0 0 {name=MT24 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1180 0 0 {name=l161 lab=trim2}
C {lab_pin.sym} 920 1150 0 0 {name=l162 lab=selp2_b}
C {lab_pin.sym} 920 1210 0 0 {name=l163 lab=selp2_mid}
C {lab_pin.sym} 920 1180 0 0 {name=l164 lab=vss}
C {nmos4.sym} 900 1260 0 0 {name=MT25 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1260 0 0 {name=l165 lab=trim4}
C {lab_pin.sym} 920 1230 0 0 {name=l166 lab=selp2_mid}
C {lab_pin.sym} 920 1290 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 920 1260 0 0 {name=l168 lab=vss}
C {pmos4.sym} 900 1400 0 0 {name=MCp2 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 880 1400 0 0 {name=l169 lab=selp2_b}
C {lab_pin.sym} 920 1370 0 0 {name=l170 lab=intp}
C {lab_pin.sym} 920 1430 0 0 {name=l171 lab=capp2}
C {lab_pin.sym} 920 1400 0 0 {name=l172 lab=vdd}
C {capa.sym} 920 1500 0 0 {name=Cp2 value="\{4*0.25f*cscale\}"}
C {lab_pin.sym} 920 1470 0 0 {name=l173 lab=capp2}
C {lab_pin.sym} 920 1530 0 0 {name=l174 lab=vss}
C {pmos4.sym} 1200 1000 0 0 {name=MT26 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1000 0 0 {name=l175 lab=trim3}
C {lab_pin.sym} 1220 970 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l177 lab=selp3_b}
C {lab_pin.sym} 1220 1000 0 0 {name=l178 lab=vdd}
C {pmos4.sym} 1200 1080 0 0 {name=MT27 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1080 0 0 {name=l179 lab=trim4}
C {lab_pin.sym} 1220 1050 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 1220 1110 0 0 {name=l181 lab=selp3_b}
C {lab_pin.sym} 1220 1080 0 0 {name=l182 lab=vdd}
C {nmos4.sym} 1200 1180 0 0 {name=MT28 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1180 0 0 {name=l183 lab=trim3}
C {lab_pin.sym} 1220 1150 0 0 {name=l184 lab=selp3_b}
C {lab_pin.sym} 1220 1210 0 0 {name=l185 lab=selp3_mid}
C {lab_pin.sym} 1220 1180 0 0 {name=l186 lab=vss}
C {nmos4.sym} 1200 1260 0 0 {name=MT29 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1260 0 0 {name=l187 lab=trim4}
C {lab_pin.sym} 1220 1230 0 0 {name=l188 lab=selp3_mid}
C {lab_pin.sym} 1220 1290 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1220 1260 0 0 {name=l190 lab=vss}
C {pmos4.sym} 1200 1400 0 0 {name=MCp3 model=pmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 1180 1400 0 0 {name=l191 lab=selp3_b}
C {lab_pin.sym} 1220 1370 0 0 {name=l192 lab=intp}
C {lab_pin.sym} 1220 1430 0 0 {name=l193 lab=capp3}
C {lab_pin.sym} 1220 1400 0 0 {name=l194 lab=vdd}
C {capa.sym} 1220 1500 0 0 {name=Cp3 value="\{8*0.25f*cscale\}"}
C {lab_pin.sym} 1220 1470 0 0 {name=l195 lab=capp3}
C {lab_pin.sym} 1220 1530 0 0 {name=l196 lab=vss}
C {pmos4.sym} 300 1700 0 0 {name=MT30 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1700 0 0 {name=l197 lab=trim0}
C {lab_pin.sym} 320 1670 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 320 1730 0 0 {name=l199 lab=seln0_b}
C {lab_pin.sym} 320 1700 0 0 {name=l200 lab=vdd}
C {pmos4.sym} 300 1780 0 0 {name=MT31 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1780 0 0 {name=l201 lab=sign_b}
C {lab_pin.sym} 320 1750 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 320 1810 0 0 {name=l203 lab=seln0_b}
C {lab_pin.sym} 320 1780 0 0 {name=l204 lab=vdd}
C {nmos4.sym} 300 1880 0 0 {name=MT32 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1880 0 0 {name=l205 lab=trim0}
C {lab_pin.sym} 320 1850 0 0 {name=l206 lab=seln0_b}
C {lab_pin.sym} 320 1910 0 0 {name=l207 lab=seln0_mid}
C {lab_pin.sym} 320 1880 0 0 {name=l208 lab=vss}
C {nmos4.sym} 300 1960 0 0 {name=MT33 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 1960 0 0 {name=l209 lab=sign_b}
C {lab_pin.sym} 320 1930 0 0 {name=l210 lab=seln0_mid}
C {lab_pin.sym} 320 1990 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 320 1960 0 0 {name=l212 lab=vss}
C {pmos4.sym} 300 2100 0 0 {name=MCn0 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 280 2100 0 0 {name=l213 lab=seln0_b}
C {lab_pin.sym} 320 2070 0 0 {name=l214 lab=intn}
C {lab_pin.sym} 320 2130 0 0 {name=l215 lab=capn0}
C {lab_pin.sym} 320 2100 0 0 {name=l216 lab=vdd}
C {capa.sym} 320 2200 0 0 {name=Cn0 value="\{1*0.25f*cscale\}"}
C {lab_pin.sym} 320 2170 0 0 {name=l217 lab=capn0}
C {lab_pin.sym} 320 2230 0 0 {name=l218 lab=vss}
C {pmos4.sym} 600 1700 0 0 {name=MT34 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1700 0 0 {name=l219 lab=trim1}
C {lab_pin.sym} 620 1670 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 620 1730 0 0 {name=l221 lab=seln1_b}
C {lab_pin.sym} 620 1700 0 0 {name=l222 lab=vdd}
C {pmos4.sym} 600 1780 0 0 {name=MT35 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1780 0 0 {name=l223 lab=sign_b}
C {lab_pin.sym} 620 1750 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 620 1810 0 0 {name=l225 lab=seln1_b}
C {lab_pin.sym} 620 1780 0 0 {name=l226 lab=vdd}
C {nmos4.sym} 600 1880 0 0 {name=MT36 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1880 0 0 {name=l227 lab=trim1}
C {lab_pin.sym} 620 1850 0 0 {name=l228 lab=seln1_b}
C {lab_pin.sym} 620 1910 0 0 {name=l229 lab=seln1_mid}
C {lab_pin.sym} 620 1880 0 0 {name=l230 lab=vss}
C {nmos4.sym} 600 1960 0 0 {name=MT37 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 580 1960 0 0 {name=l231 lab=sign_b}
C {lab_pin.sym} 620 1930 0 0 {name=l232 lab=seln1_mid}
C {lab_pin.sym} 620 1990 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 620 1960 0 0 {name=l234 lab=vss}
C {pmos4.sym} 600 2100 0 0 {name=MCn1 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 2100 0 0 {name=l235 lab=seln1_b}
C {lab_pin.sym} 620 2070 0 0 {name=l236 lab=intn}
C {lab_pin.sym} 620 2130 0 0 {name=l237 lab=capn1}
C {lab_pin.sym} 620 2100 0 0 {name=l238 lab=vdd}
C {capa.sym} 620 2200 0 0 {name=Cn1 value="\{2*0.25f*cscale\}"}
C {lab_pin.sym} 620 2170 0 0 {name=l239 lab=capn1}
C {lab_pin.sym} 620 2230 0 0 {name=l240 lab=vss}
C {pmos4.sym} 900 1700 0 0 {name=MT38 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1700 0 0 {name=l241 lab=trim2}
C {lab_pin.sym} 920 1670 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 920 1730 0 0 {name=l243 lab=seln2_b}
C {lab_pin.sym} 920 1700 0 0 {name=l244 lab=vdd}
C {pmos4.sym} 900 1780 0 0 {name=MT39 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1780 0 0 {name=l245 lab=sign_b}
C {lab_pin.sym} 920 1750 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 920 1810 0 0 {name=l247 lab=seln2_b}
C {lab_pin.sym} 920 1780 0 0 {name=l248 lab=vdd}
C {nmos4.sym} 900 1880 0 0 {name=MT40 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1880 0 0 {name=l249 lab=trim2}
C {lab_pin.sym} 920 1850 0 0 {name=l250 lab=seln2_b}
C {lab_pin.sym} 920 1910 0 0 {name=l251 lab=seln2_mid}
C {lab_pin.sym} 920 1880 0 0 {name=l252 lab=vss}
C {nmos4.sym} 900 1960 0 0 {name=MT41 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 880 1960 0 0 {name=l253 lab=sign_b}
C {lab_pin.sym} 920 1930 0 0 {name=l254 lab=seln2_mid}
C {lab_pin.sym} 920 1990 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 920 1960 0 0 {name=l256 lab=vss}
C {pmos4.sym} 900 2100 0 0 {name=MCn2 model=pmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 880 2100 0 0 {name=l257 lab=seln2_b}
C {lab_pin.sym} 920 2070 0 0 {name=l258 lab=intn}
C {lab_pin.sym} 920 2130 0 0 {name=l259 lab=capn2}
C {lab_pin.sym} 920 2100 0 0 {name=l260 lab=vdd}
C {capa.sym} 920 2200 0 0 {name=Cn2 value="\{4*0.25f*cscale\}"}
C {lab_pin.sym} 920 2170 0 0 {name=l261 lab=capn2}
C {lab_pin.sym} 920 2230 0 0 {name=l262 lab=vss}
C {pmos4.sym} 1200 1700 0 0 {name=MT42 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1700 0 0 {name=l263 lab=trim3}
C {lab_pin.sym} 1220 1670 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 1220 1730 0 0 {name=l265 lab=seln3_b}
C {lab_pin.sym} 1220 1700 0 0 {name=l266 lab=vdd}
C {pmos4.sym} 1200 1780 0 0 {name=MT43 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1780 0 0 {name=l267 lab=sign_b}
C {lab_pin.sym} 1220 1750 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 1220 1810 0 0 {name=l269 lab=seln3_b}
C {lab_pin.sym} 1220 1780 0 0 {name=l270 lab=vdd}
C {nmos4.sym} 1200 1880 0 0 {name=MT44 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1880 0 0 {name=l271 lab=trim3}
C {lab_pin.sym} 1220 1850 0 0 {name=l272 lab=seln3_b}
C {lab_pin.sym} 1220 1910 0 0 {name=l273 lab=seln3_mid}
C {lab_pin.sym} 1220 1880 0 0 {name=l274 lab=vss}
C {nmos4.sym} 1200 1960 0 0 {name=MT45 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1180 1960 0 0 {name=l275 lab=sign_b}
C {lab_pin.sym} 1220 1930 0 0 {name=l276 lab=seln3_mid}
C {lab_pin.sym} 1220 1990 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 1220 1960 0 0 {name=l278 lab=vss}
C {pmos4.sym} 1200 2100 0 0 {name=MCn3 model=pmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 1180 2100 0 0 {name=l279 lab=seln3_b}
C {lab_pin.sym} 1220 2070 0 0 {name=l280 lab=intn}
C {lab_pin.sym} 1220 2130 0 0 {name=l281 lab=capn3}
C {lab_pin.sym} 1220 2100 0 0 {name=l282 lab=vdd}
C {capa.sym} 1220 2200 0 0 {name=Cn3 value="\{8*0.25f*cscale\}"}
C {lab_pin.sym} 1220 2170 0 0 {name=l283 lab=capn3}
C {lab_pin.sym} 1220 2230 0 0 {name=l284 lab=vss}
T {wire loads} -20 2080 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=CW0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2170 0 0 {name=l285 lab=clock_b}
C {lab_pin.sym} 0 2230 0 0 {name=l286 lab=vss}
C {capa.sym} 80 2200 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 80 2170 0 0 {name=l287 lab=clock}
C {lab_pin.sym} 80 2230 0 0 {name=l288 lab=vss}
C {capa.sym} 160 2200 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 2170 0 0 {name=l289 lab=gate_mid}
C {lab_pin.sym} 160 2230 0 0 {name=l290 lab=vss}
C {capa.sym} 240 2200 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 240 2170 0 0 {name=l291 lab=outp}
C {lab_pin.sym} 240 2230 0 0 {name=l292 lab=vss}
C {capa.sym} 320 2200 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 2170 0 0 {name=l293 lab=outn}
C {lab_pin.sym} 320 2230 0 0 {name=l294 lab=vss}
C {capa.sym} 400 2200 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 400 2170 0 0 {name=l295 lab=intp}
C {lab_pin.sym} 400 2230 0 0 {name=l296 lab=vss}
C {capa.sym} 480 2200 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 2170 0 0 {name=l297 lab=intn}
C {lab_pin.sym} 480 2230 0 0 {name=l298 lab=vss}
C {capa.sym} 560 2200 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 560 2170 0 0 {name=l299 lab=tail}
C {lab_pin.sym} 560 2230 0 0 {name=l300 lab=vss}
C {capa.sym} 640 2200 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 2170 0 0 {name=l301 lab=set_mid}
C {lab_pin.sym} 640 2230 0 0 {name=l302 lab=vss}
C {capa.sym} 720 2200 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 2170 0 0 {name=l303 lab=reset_mid}
C {lab_pin.sym} 720 2230 0 0 {name=l304 lab=vss}
C {capa.sym} 800 2200 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 2170 0 0 {name=l305 lab=sign_b}
C {lab_pin.sym} 800 2230 0 0 {name=l306 lab=vss}
C {capa.sym} 880 2200 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 880 2170 0 0 {name=l307 lab=selp0_b}
C {lab_pin.sym} 880 2230 0 0 {name=l308 lab=vss}
C {capa.sym} 960 2200 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 2170 0 0 {name=l309 lab=selp1_b}
C {lab_pin.sym} 960 2230 0 0 {name=l310 lab=vss}
C {capa.sym} 1040 2200 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1040 2170 0 0 {name=l311 lab=selp2_b}
C {lab_pin.sym} 1040 2230 0 0 {name=l312 lab=vss}
C {capa.sym} 1120 2200 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 2170 0 0 {name=l313 lab=selp3_b}
C {lab_pin.sym} 1120 2230 0 0 {name=l314 lab=vss}
C {capa.sym} 1200 2200 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1200 2170 0 0 {name=l315 lab=seln0_b}
C {lab_pin.sym} 1200 2230 0 0 {name=l316 lab=vss}
C {capa.sym} 1280 2200 0 0 {name=CW16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 2170 0 0 {name=l317 lab=seln1_b}
C {lab_pin.sym} 1280 2230 0 0 {name=l318 lab=vss}
C {capa.sym} 1360 2200 0 0 {name=CW17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1360 2170 0 0 {name=l319 lab=seln2_b}
C {lab_pin.sym} 1360 2230 0 0 {name=l320 lab=vss}
C {capa.sym} 1440 2200 0 0 {name=CW18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 2170 0 0 {name=l321 lab=seln3_b}
C {lab_pin.sym} 1440 2230 0 0 {name=l322 lab=vss}
C {capa.sym} 1520 2200 0 0 {name=CW19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1520 2170 0 0 {name=l323 lab=selp0_mid}
C {lab_pin.sym} 1520 2230 0 0 {name=l324 lab=vss}
C {capa.sym} 1600 2200 0 0 {name=CW20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1600 2170 0 0 {name=l325 lab=selp1_mid}
C {lab_pin.sym} 1600 2230 0 0 {name=l326 lab=vss}
C {capa.sym} 1680 2200 0 0 {name=CW21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1680 2170 0 0 {name=l327 lab=selp2_mid}
C {lab_pin.sym} 1680 2230 0 0 {name=l328 lab=vss}
C {capa.sym} 1760 2200 0 0 {name=CW22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 2170 0 0 {name=l329 lab=selp3_mid}
C {lab_pin.sym} 1760 2230 0 0 {name=l330 lab=vss}
C {capa.sym} 1840 2200 0 0 {name=CW23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1840 2170 0 0 {name=l331 lab=seln0_mid}
C {lab_pin.sym} 1840 2230 0 0 {name=l332 lab=vss}
C {capa.sym} 1920 2200 0 0 {name=CW24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1920 2170 0 0 {name=l333 lab=seln1_mid}
C {lab_pin.sym} 1920 2230 0 0 {name=l334 lab=vss}
C {capa.sym} 2000 2200 0 0 {name=CW25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2000 2170 0 0 {name=l335 lab=seln2_mid}
C {lab_pin.sym} 2000 2230 0 0 {name=l336 lab=vss}
C {capa.sym} 2080 2200 0 0 {name=CW26 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2080 2170 0 0 {name=l337 lab=seln3_mid}
C {lab_pin.sym} 2080 2230 0 0 {name=l338 lab=vss}
C {capa.sym} 2160 2200 0 0 {name=CW27 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2160 2170 0 0 {name=l339 lab=capp0}
C {lab_pin.sym} 2160 2230 0 0 {name=l340 lab=vss}
C {capa.sym} 2240 2200 0 0 {name=CW28 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2240 2170 0 0 {name=l341 lab=capp1}
C {lab_pin.sym} 2240 2230 0 0 {name=l342 lab=vss}
C {capa.sym} 2320 2200 0 0 {name=CW29 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2320 2170 0 0 {name=l343 lab=capp2}
C {lab_pin.sym} 2320 2230 0 0 {name=l344 lab=vss}
C {capa.sym} 2400 2200 0 0 {name=CW30 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2400 2170 0 0 {name=l345 lab=capp3}
C {lab_pin.sym} 2400 2230 0 0 {name=l346 lab=vss}
C {capa.sym} 2480 2200 0 0 {name=CW31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2480 2170 0 0 {name=l347 lab=capn0}
C {lab_pin.sym} 2480 2230 0 0 {name=l348 lab=vss}
C {capa.sym} 2560 2200 0 0 {name=CW32 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2560 2170 0 0 {name=l349 lab=capn1}
C {lab_pin.sym} 2560 2230 0 0 {name=l350 lab=vss}
C {capa.sym} 2640 2200 0 0 {name=CW33 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2640 2170 0 0 {name=l351 lab=capn2}
C {lab_pin.sym} 2640 2230 0 0 {name=l352 lab=vss}
C {capa.sym} 2720 2200 0 0 {name=CW34 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2720 2170 0 0 {name=l353 lab=capn3}
C {lab_pin.sym} 2720 2230 0 0 {name=l354 lab=vss}
C {capa.sym} 2800 2200 0 0 {name=CW35 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2800 2170 0 0 {name=l355 lab=q}
C {lab_pin.sym} 2800 2230 0 0 {name=l356 lab=vss}
C {capa.sym} 2880 2200 0 0 {name=CW36 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2880 2170 0 0 {name=l357 lab=qb}
C {lab_pin.sym} 2880 2230 0 0 {name=l358 lab=vss}
