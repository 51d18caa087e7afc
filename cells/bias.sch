v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -460 -760 0 0 0.4 0.4 {}
T {Each stack of N devices in series acts as one device N times as long: the threshold offsets of its} -460 -700 0 0 0.18 0.18 {}
T {devices average, and for a given overdrive the current error falls as 1/N (the stated sigma is 31 mV / sqrt(nfin) a device).} -460 -676 0 0 0.18 0.18 {}
T {The reference side stays on in idle, so pgate and iref never slew their large gates on a wake; en opens the output switches.} -460 -652 0 0 0.18 0.18 {}
C {ipin.sym} -560 -560 0 0 {name=p1 lab=iref}
C {opin.sym} -560 -530 0 0 {name=p2 lab=ibias_s2d}
C {opin.sym} -560 -500 0 0 {name=p3 lab=ibias_vga}
C {opin.sym} -560 -470 0 0 {name=p4 lab=ibias_flat1}
C {opin.sym} -560 -440 0 0 {name=p5 lab=ibias_flat2}
C {opin.sym} -560 -410 0 0 {name=p6 lab=ibias_boost1}
C {opin.sym} -560 -380 0 0 {name=p7 lab=ibias_boost2}
C {opin.sym} -560 -350 0 0 {name=p8 lab=ibias_mix}
C {opin.sym} -560 -320 0 0 {name=p9 lab=ibias_slope}
C {opin.sym} -560 -290 0 0 {name=p10 lab=ibias_ladder}
C {ipin.sym} -560 -260 0 0 {name=p11 lab=en}
C {iopin.sym} -560 -230 0 0 {name=p12 lab=vdd}
C {iopin.sym} -560 -200 0 0 {name=p13 lab=vss}
C {nfet.sym} -300 0 0 0 {name=NR[15:0] model=nmos_lvt l=21n nfin=2048}
C {lab_pin.sym} -280 -30 0 0 {name=l1 lab=iref,r[14:0]}
C {lab_pin.sym} -280 30 0 0 {name=l2 lab=r[14:0],vss}
C {lab_pin.sym} -320 0 0 0 {name=l3 lab=iref}
C {lab_pin.sym} -280 0 2 0 {name=l4 lab=vss}
T {reference diode: 16 in series, 2048 fins, moderate inversion at iref; wider or longer stacks lose the operating point in ngspice} -340 50 0 0 0.15 0.15 {}
C {capa.sym} -190 120 0 0 {name=CWR[14:0] value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -190 90 0 0 {name=l6 lab=r[14:0]}
C {lab_pin.sym} -190 150 0 0 {name=l7 lab=vss}
C {nfet.sym} 0 0 0 0 {name=NC[15:0] model=nmos_lvt l=21n nfin=2048}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=pgate,c[14:0]}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=c[14:0],vss}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 20 0 2 0 {name=l11 lab=vss}
T {copy of iref into pgate, the reference diode's twin} -40 50 0 0 0.15 0.15 {}
C {capa.sym} 110 120 0 0 {name=CWC[14:0] value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 110 90 0 0 {name=l13 lab=c[14:0]}
C {lab_pin.sym} 110 150 0 0 {name=l14 lab=vss}
C {pfet.sym} 300 -300 0 0 {name=NP[15:0] model=pmos_lvt l=21n nfin=1060}
C {lab_pin.sym} 320 -330 0 0 {name=l15 lab=vdd,p[14:0]}
C {lab_pin.sym} 320 -270 0 0 {name=l16 lab=p[14:0],pgate}
C {lab_pin.sym} 280 -300 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 320 -300 2 0 {name=l18 lab=vdd}
T {PMOS diode; 1060 rather than 1024 fins takes out the 3 % that its lower drop adds to every output} 260 -250 0 0 0.15 0.15 {}
C {capa.sym} 410 -180 0 0 {name=CWP[14:0] value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 410 -210 0 0 {name=l20 lab=p[14:0]}
C {lab_pin.sym} 410 -150 0 0 {name=l21 lab=vss}
C {pfet.sym} 600 -300 0 0 {name=NOs2d[15:0] model=pmos_lvt l=21n nfin=1024}
C {lab_pin.sym} 620 -330 0 0 {name=l22 lab=vdd,os2d[14:0]}
C {lab_pin.sym} 620 -270 0 0 {name=l23 lab=os2d[14:0],mid_s2d}
C {lab_pin.sym} 580 -300 0 0 {name=l24 lab=pgate}
C {lab_pin.sym} 620 -300 2 0 {name=l25 lab=vdd}
T {matched output: 16 x 1024 fins, 64 fins a device-length against the diode's 66} 560 -250 0 0 0.15 0.15 {}
C {capa.sym} 710 -180 0 0 {name=CWOs2d[14:0] value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 710 -210 0 0 {name=l27 lab=os2d[14:0]}
C {lab_pin.sym} 710 -150 0 0 {name=l28 lab=vss}
C {pfet.sym} 600 -100 0 0 {name=NSWs2d model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 620 -130 0 0 {name=l29 lab=mid_s2d}
C {lab_pin.sym} 620 -70 0 0 {name=l30 lab=ibias_s2d}
C {lab_pin.sym} 580 -100 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 620 -100 2 0 {name=l32 lab=vdd}
T {switch, open in idle} 560 -55 0 0 0.15 0.15 {}
C {pfet.sym} 880 -300 0 0 {name=NOvga[5:0] model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} 900 -330 0 0 {name=l33 lab=vdd,ovga[4:0]}
C {lab_pin.sym} 900 -270 0 0 {name=l34 lab=ovga[4:0],mid_vga}
C {lab_pin.sym} 860 -300 0 0 {name=l35 lab=pgate}
C {lab_pin.sym} 900 -300 2 0 {name=l36 lab=vdd}
T {output: 6 x 384 fins, 64 fins a device-length against the diode's 66} 840 -250 0 0 0.15 0.15 {}
C {capa.sym} 990 -180 0 0 {name=CWOvga[4:0] value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 990 -210 0 0 {name=l38 lab=ovga[4:0]}
C {lab_pin.sym} 990 -150 0 0 {name=l39 lab=vss}
C {pfet.sym} 880 -100 0 0 {name=NSWvga model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 900 -130 0 0 {name=l40 lab=mid_vga}
C {lab_pin.sym} 900 -70 0 0 {name=l41 lab=ibias_vga}
C {lab_pin.sym} 860 -100 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 900 -100 2 0 {name=l43 lab=vdd}
T {switch, open in idle} 840 -55 0 0 0.15 0.15 {}
C {pfet.sym} 1160 -300 0 0 {name=NOflat1[5:0] model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} 1180 -330 0 0 {name=l44 lab=vdd,oflat1[4:0]}
C {lab_pin.sym} 1180 -270 0 0 {name=l45 lab=oflat1[4:0],mid_flat1}
C {lab_pin.sym} 1140 -300 0 0 {name=l46 lab=pgate}
C {lab_pin.sym} 1180 -300 2 0 {name=l47 lab=vdd}
T {output: 6 x 384 fins, 64 fins a device-length against the diode's 66} 1120 -250 0 0 0.15 0.15 {}
C {capa.sym} 1270 -180 0 0 {name=CWOflat1[4:0] value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1270 -210 0 0 {name=l49 lab=oflat1[4:0]}
C {lab_pin.sym} 1270 -150 0 0 {name=l50 lab=vss}
C {pfet.sym} 1160 -100 0 0 {name=NSWflat1 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1180 -130 0 0 {name=l51 lab=mid_flat1}
C {lab_pin.sym} 1180 -70 0 0 {name=l52 lab=ibias_flat1}
C {lab_pin.sym} 1140 -100 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 1180 -100 2 0 {name=l54 lab=vdd}
T {switch, open in idle} 1120 -55 0 0 0.15 0.15 {}
C {pfet.sym} 1440 -300 0 0 {name=NOflat2[5:0] model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} 1460 -330 0 0 {name=l55 lab=vdd,oflat2[4:0]}
C {lab_pin.sym} 1460 -270 0 0 {name=l56 lab=oflat2[4:0],mid_flat2}
C {lab_pin.sym} 1420 -300 0 0 {name=l57 lab=pgate}
C {lab_pin.sym} 1460 -300 2 0 {name=l58 lab=vdd}
T {output: 6 x 384 fins, 64 fins a device-length against the diode's 66} 1400 -250 0 0 0.15 0.15 {}
C {capa.sym} 1550 -180 0 0 {name=CWOflat2[4:0] value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1550 -210 0 0 {name=l60 lab=oflat2[4:0]}
C {lab_pin.sym} 1550 -150 0 0 {name=l61 lab=vss}
C {pfet.sym} 1440 -100 0 0 {name=NSWflat2 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1460 -130 0 0 {name=l62 lab=mid_flat2}
C {lab_pin.sym} 1460 -70 0 0 {name=l63 lab=ibias_flat2}
C {lab_pin.sym} 1420 -100 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 1460 -100 2 0 {name=l65 lab=vdd}
T {switch, open in idle} 1400 -55 0 0 0.15 0.15 {}
C {pfet.sym} 1720 -300 0 0 {name=NOboost1[5:0] model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} 1740 -330 0 0 {name=l66 lab=vdd,oboost1[4:0]}
C {lab_pin.sym} 1740 -270 0 0 {name=l67 lab=oboost1[4:0],mid_boost1}
C {lab_pin.sym} 1700 -300 0 0 {name=l68 lab=pgate}
C {lab_pin.sym} 1740 -300 2 0 {name=l69 lab=vdd}
T {output: 6 x 384 fins, 64 fins a device-length against the diode's 66} 1680 -250 0 0 0.15 0.15 {}
C {capa.sym} 1830 -180 0 0 {name=CWOboost1[4:0] value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1830 -210 0 0 {name=l71 lab=oboost1[4:0]}
C {lab_pin.sym} 1830 -150 0 0 {name=l72 lab=vss}
C {pfet.sym} 1720 -100 0 0 {name=NSWboost1 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1740 -130 0 0 {name=l73 lab=mid_boost1}
C {lab_pin.sym} 1740 -70 0 0 {name=l74 lab=ibias_boost1}
C {lab_pin.sym} 1700 -100 0 0 {name=l75 lab=enb}
C {lab_pin.sym} 1740 -100 2 0 {name=l76 lab=vdd}
T {switch, open in idle} 1680 -55 0 0 0.15 0.15 {}
C {pfet.sym} 2000 -300 0 0 {name=NOboost2[5:0] model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} 2020 -330 0 0 {name=l77 lab=vdd,oboost2[4:0]}
C {lab_pin.sym} 2020 -270 0 0 {name=l78 lab=oboost2[4:0],mid_boost2}
C {lab_pin.sym} 1980 -300 0 0 {name=l79 lab=pgate}
C {lab_pin.sym} 2020 -300 2 0 {name=l80 lab=vdd}
T {output: 6 x 384 fins, 64 fins a device-length against the diode's 66} 1960 -250 0 0 0.15 0.15 {}
C {capa.sym} 2110 -180 0 0 {name=CWOboost2[4:0] value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2110 -210 0 0 {name=l82 lab=oboost2[4:0]}
C {lab_pin.sym} 2110 -150 0 0 {name=l83 lab=vss}
C {pfet.sym} 2000 -100 0 0 {name=NSWboost2 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 2020 -130 0 0 {name=l84 lab=mid_boost2}
C {lab_pin.sym} 2020 -70 0 0 {name=l85 lab=ibias_boost2}
C {lab_pin.sym} 1980 -100 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 2020 -100 2 0 {name=l87 lab=vdd}
T {switch, open in idle} 1960 -55 0 0 0.15 0.15 {}
C {pfet.sym} 2280 -300 0 0 {name=NOmix[5:0] model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} 2300 -330 0 0 {name=l88 lab=vdd,omix[4:0]}
C {lab_pin.sym} 2300 -270 0 0 {name=l89 lab=omix[4:0],mid_mix}
C {lab_pin.sym} 2260 -300 0 0 {name=l90 lab=pgate}
C {lab_pin.sym} 2300 -300 2 0 {name=l91 lab=vdd}
T {output: 6 x 384 fins, 64 fins a device-length against the diode's 66} 2240 -250 0 0 0.15 0.15 {}
C {capa.sym} 2390 -180 0 0 {name=CWOmix[4:0] value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2390 -210 0 0 {name=l93 lab=omix[4:0]}
C {lab_pin.sym} 2390 -150 0 0 {name=l94 lab=vss}
C {pfet.sym} 2280 -100 0 0 {name=NSWmix model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 2300 -130 0 0 {name=l95 lab=mid_mix}
C {lab_pin.sym} 2300 -70 0 0 {name=l96 lab=ibias_mix}
C {lab_pin.sym} 2260 -100 0 0 {name=l97 lab=enb}
C {lab_pin.sym} 2300 -100 2 0 {name=l98 lab=vdd}
T {switch, open in idle} 2240 -55 0 0 0.15 0.15 {}
C {pfet.sym} 2560 -300 0 0 {name=NOslope[15:0] model=pmos_lvt l=21n nfin=1024}
C {lab_pin.sym} 2580 -330 0 0 {name=l99 lab=vdd,oslope[14:0]}
C {lab_pin.sym} 2580 -270 0 0 {name=l100 lab=oslope[14:0],mid_slope}
C {lab_pin.sym} 2540 -300 0 0 {name=l101 lab=pgate}
C {lab_pin.sym} 2580 -300 2 0 {name=l102 lab=vdd}
T {matched output: 16 x 1024 fins, 64 fins a device-length against the diode's 66} 2520 -250 0 0 0.15 0.15 {}
C {capa.sym} 2670 -180 0 0 {name=CWOslope[14:0] value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2670 -210 0 0 {name=l104 lab=oslope[14:0]}
C {lab_pin.sym} 2670 -150 0 0 {name=l105 lab=vss}
C {pfet.sym} 2560 -100 0 0 {name=NSWslope model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 2580 -130 0 0 {name=l106 lab=mid_slope}
C {lab_pin.sym} 2580 -70 0 0 {name=l107 lab=ibias_slope}
C {lab_pin.sym} 2540 -100 0 0 {name=l108 lab=enb}
C {lab_pin.sym} 2580 -100 2 0 {name=l109 lab=vdd}
T {switch, open in idle} 2520 -55 0 0 0.15 0.15 {}
C {pfet.sym} 2840 -300 0 0 {name=NOladder[15:0] model=pmos_lvt l=21n nfin=1024}
C {lab_pin.sym} 2860 -330 0 0 {name=l110 lab=vdd,oladder[14:0]}
C {lab_pin.sym} 2860 -270 0 0 {name=l111 lab=oladder[14:0],mid_ladder}
C {lab_pin.sym} 2820 -300 0 0 {name=l112 lab=pgate}
C {lab_pin.sym} 2860 -300 2 0 {name=l113 lab=vdd}
T {matched output: 16 x 1024 fins, 64 fins a device-length against the diode's 66} 2800 -250 0 0 0.15 0.15 {}
C {capa.sym} 2950 -180 0 0 {name=CWOladder[14:0] value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2950 -210 0 0 {name=l115 lab=oladder[14:0]}
C {lab_pin.sym} 2950 -150 0 0 {name=l116 lab=vss}
C {pfet.sym} 2840 -100 0 0 {name=NSWladder model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 2860 -130 0 0 {name=l117 lab=mid_ladder}
C {lab_pin.sym} 2860 -70 0 0 {name=l118 lab=ibias_ladder}
C {lab_pin.sym} 2820 -100 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 2860 -100 2 0 {name=l120 lab=vdd}
T {switch, open in idle} 2800 -55 0 0 0.15 0.15 {}
C {pfet.sym} -300 300 0 0 {name=NINVP model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -280 270 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -280 330 0 0 {name=l122 lab=enb}
C {lab_pin.sym} -320 300 0 0 {name=l123 lab=en}
C {lab_pin.sym} -280 300 2 0 {name=l124 lab=vdd}
C {nfet.sym} -300 400 0 0 {name=NINVN model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -280 370 0 0 {name=l125 lab=enb}
C {lab_pin.sym} -280 430 0 0 {name=l126 lab=vss}
C {lab_pin.sym} -320 400 0 0 {name=l127 lab=en}
C {lab_pin.sym} -280 400 2 0 {name=l128 lab=vss}
T {en inverter for the output switches} -340 450 0 0 0.15 0.15 {}
C {capa.sym} 0 600 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 570 0 0 {name=l129 lab=iref}
C {lab_pin.sym} 0 630 0 0 {name=l130 lab=vss}
C {capa.sym} 170 600 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 170 570 0 0 {name=l131 lab=pgate}
C {lab_pin.sym} 170 630 0 0 {name=l132 lab=vss}
C {capa.sym} 340 600 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 340 570 0 0 {name=l133 lab=enb}
C {lab_pin.sym} 340 630 0 0 {name=l134 lab=vss}
C {capa.sym} 510 600 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 510 570 0 0 {name=l135 lab=mid_s2d}
C {lab_pin.sym} 510 630 0 0 {name=l136 lab=vss}
C {capa.sym} 680 600 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 680 570 0 0 {name=l137 lab=mid_vga}
C {lab_pin.sym} 680 630 0 0 {name=l138 lab=vss}
C {capa.sym} 850 600 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 850 570 0 0 {name=l139 lab=mid_flat1}
C {lab_pin.sym} 850 630 0 0 {name=l140 lab=vss}
C {capa.sym} 1020 600 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1020 570 0 0 {name=l141 lab=mid_flat2}
C {lab_pin.sym} 1020 630 0 0 {name=l142 lab=vss}
C {capa.sym} 1190 600 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1190 570 0 0 {name=l143 lab=mid_boost1}
C {lab_pin.sym} 1190 630 0 0 {name=l144 lab=vss}
C {capa.sym} 1360 600 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1360 570 0 0 {name=l145 lab=mid_boost2}
C {lab_pin.sym} 1360 630 0 0 {name=l146 lab=vss}
C {capa.sym} 1530 600 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1530 570 0 0 {name=l147 lab=mid_mix}
C {lab_pin.sym} 1530 630 0 0 {name=l148 lab=vss}
C {capa.sym} 1700 600 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1700 570 0 0 {name=l149 lab=mid_slope}
C {lab_pin.sym} 1700 630 0 0 {name=l150 lab=vss}
C {capa.sym} 0 760 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 730 0 0 {name=l151 lab=mid_ladder}
C {lab_pin.sym} 0 790 0 0 {name=l152 lab=vss}
C {capa.sym} 170 760 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 170 730 0 0 {name=l153 lab=ibias_s2d}
C {lab_pin.sym} 170 790 0 0 {name=l154 lab=vss}
C {capa.sym} 340 760 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 340 730 0 0 {name=l155 lab=ibias_vga}
C {lab_pin.sym} 340 790 0 0 {name=l156 lab=vss}
C {capa.sym} 510 760 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 510 730 0 0 {name=l157 lab=ibias_flat1}
C {lab_pin.sym} 510 790 0 0 {name=l158 lab=vss}
C {capa.sym} 680 760 0 0 {name=CW16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 680 730 0 0 {name=l159 lab=ibias_flat2}
C {lab_pin.sym} 680 790 0 0 {name=l160 lab=vss}
C {capa.sym} 850 760 0 0 {name=CW17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 850 730 0 0 {name=l161 lab=ibias_boost1}
C {lab_pin.sym} 850 790 0 0 {name=l162 lab=vss}
C {capa.sym} 1020 760 0 0 {name=CW18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1020 730 0 0 {name=l163 lab=ibias_boost2}
C {lab_pin.sym} 1020 790 0 0 {name=l164 lab=vss}
C {capa.sym} 1190 760 0 0 {name=CW19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1190 730 0 0 {name=l165 lab=ibias_mix}
C {lab_pin.sym} 1190 790 0 0 {name=l166 lab=vss}
C {capa.sym} 1360 760 0 0 {name=CW20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1360 730 0 0 {name=l167 lab=ibias_slope}
C {lab_pin.sym} 1360 790 0 0 {name=l168 lab=vss}
C {capa.sym} 1530 760 0 0 {name=CW21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1530 730 0 0 {name=l169 lab=ibias_ladder}
C {lab_pin.sym} 1530 790 0 0 {name=l170 lab=vss}
