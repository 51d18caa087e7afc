v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {opin.sym} -400 20 0 0 {name=p2 lab=ibias_s2d}
C {opin.sym} -400 40 0 0 {name=p3 lab=ibias_vga}
C {opin.sym} -400 60 0 0 {name=p4 lab=ibias_flat1}
C {opin.sym} -400 80 0 0 {name=p5 lab=ibias_flat2}
C {opin.sym} -400 100 0 0 {name=p6 lab=ibias_boost1}
C {opin.sym} -400 120 0 0 {name=p7 lab=ibias_boost2}
C {opin.sym} -400 140 0 0 {name=p8 lab=ibias_mix}
C {ipin.sym} -400 160 0 0 {name=p9 lab=en}
C {iopin.sym} -400 180 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p11 lab=vss}
C {nmos4.sym} 0 0 0 0 {name=M1 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {reference diode, same fins as every client diode} 50 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 420 0 0 0 {name=M2 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=sinka}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {copy of iref for the PMOS mirror} 470 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 840 0 0 0 {name=M3 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=sinka}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {enable, its drop brings M2 near the diode's drain voltage} 890 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 1260 0 0 0 {name=M4 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=sinkb}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {copy of iref for the cascode bias} 1310 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 1680 0 0 0 {name=M5 model=nmos_lvt l=21n extra="nfin=4"}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=pcas}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=sinkb}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vss}
T {enable} 1730 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 2100 0 0 0 {name=M6 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=refmid}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vdd}
T {mirror in moderate inversion, about 0.1 V across it} 2150 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 0 260 0 0 {name=M7 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=refmid}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=pcas}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=pgate}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {cascode, its drain sets the mirror gate} 50 190 0 0 0.2 0.2 {}
C {pmos4.sym} 420 260 0 0 {name=M8 model=pmos_lvt l=21n extra="nfin=3"}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=pcas}
C {lab_pin.sym} 440 290 0 0 {name=l31 lab=pcas}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=vdd}
T {small diode, puts the cascode gate one overdrive lower} 470 190 0 0 0.2 0.2 {}
C {pmos4.sym} 840 260 0 0 {name=M9 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=en}
C {lab_pin.sym} 860 290 0 0 {name=l35 lab=pgate}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=vdd}
T {idle pull-up, every output off} 890 190 0 0 0.2 0.2 {}
C {pmos4.sym} 1260 260 0 0 {name=M10 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1280 290 0 0 {name=l39 lab=pcas}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=vdd}
T {idle pull-up of the cascode gate} 1310 190 0 0 0.2 0.2 {}
C {pmos4.sym} 1680 260 0 0 {name=M11 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1700 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} 1700 290 0 0 {name=l43 lab=mid_s2d}
C {lab_pin.sym} 1700 260 0 0 {name=l44 lab=vdd}
T {matches M6} 1730 190 0 0 0.2 0.2 {}
C {pmos4.sym} 2100 260 0 0 {name=M12 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 2120 230 0 0 {name=l45 lab=mid_s2d}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=pcas}
C {lab_pin.sym} 2120 290 0 0 {name=l47 lab=ibias_s2d}
C {lab_pin.sym} 2120 260 0 0 {name=l48 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 2150 190 0 0 0.2 0.2 {}
C {pmos4.sym} 0 520 0 0 {name=M13 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=pgate}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=mid_vga}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
T {matches M6} 50 450 0 0 0.2 0.2 {}
C {pmos4.sym} 420 520 0 0 {name=M14 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 440 490 0 0 {name=l53 lab=mid_vga}
C {lab_pin.sym} 400 520 0 0 {name=l54 lab=pcas}
C {lab_pin.sym} 440 550 0 0 {name=l55 lab=ibias_vga}
C {lab_pin.sym} 440 520 0 0 {name=l56 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 470 450 0 0 0.2 0.2 {}
C {pmos4.sym} 840 520 0 0 {name=M15 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 860 490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 860 550 0 0 {name=l59 lab=mid_flat1}
C {lab_pin.sym} 860 520 0 0 {name=l60 lab=vdd}
T {matches M6} 890 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1260 520 0 0 {name=M16 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1280 490 0 0 {name=l61 lab=mid_flat1}
C {lab_pin.sym} 1240 520 0 0 {name=l62 lab=pcas}
C {lab_pin.sym} 1280 550 0 0 {name=l63 lab=ibias_flat1}
C {lab_pin.sym} 1280 520 0 0 {name=l64 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 1310 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1680 520 0 0 {name=M17 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1700 490 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1660 520 0 0 {name=l66 lab=pgate}
C {lab_pin.sym} 1700 550 0 0 {name=l67 lab=mid_flat2}
C {lab_pin.sym} 1700 520 0 0 {name=l68 lab=vdd}
T {matches M6} 1730 450 0 0 0.2 0.2 {}
C {pmos4.sym} 2100 520 0 0 {name=M18 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 2120 490 0 0 {name=l69 lab=mid_flat2}
C {lab_pin.sym} 2080 520 0 0 {name=l70 lab=pcas}
C {lab_pin.sym} 2120 550 0 0 {name=l71 lab=ibias_flat2}
C {lab_pin.sym} 2120 520 0 0 {name=l72 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 2150 450 0 0 0.2 0.2 {}
C {pmos4.sym} 0 780 0 0 {name=M19 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=pgate}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=mid_boost1}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vdd}
T {matches M6} 50 710 0 0 0.2 0.2 {}
C {pmos4.sym} 420 780 0 0 {name=M20 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 440 750 0 0 {name=l77 lab=mid_boost1}
C {lab_pin.sym} 400 780 0 0 {name=l78 lab=pcas}
C {lab_pin.sym} 440 810 0 0 {name=l79 lab=ibias_boost1}
C {lab_pin.sym} 440 780 0 0 {name=l80 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 470 710 0 0 0.2 0.2 {}
C {pmos4.sym} 840 780 0 0 {name=M21 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 860 750 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 820 780 0 0 {name=l82 lab=pgate}
C {lab_pin.sym} 860 810 0 0 {name=l83 lab=mid_boost2}
C {lab_pin.sym} 860 780 0 0 {name=l84 lab=vdd}
T {matches M6} 890 710 0 0 0.2 0.2 {}
C {pmos4.sym} 1260 780 0 0 {name=M22 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1280 750 0 0 {name=l85 lab=mid_boost2}
C {lab_pin.sym} 1240 780 0 0 {name=l86 lab=pcas}
C {lab_pin.sym} 1280 810 0 0 {name=l87 lab=ibias_boost2}
C {lab_pin.sym} 1280 780 0 0 {name=l88 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 1310 710 0 0 0.2 0.2 {}
C {pmos4.sym} 1680 780 0 0 {name=M23 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1700 750 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1660 780 0 0 {name=l90 lab=pgate}
C {lab_pin.sym} 1700 810 0 0 {name=l91 lab=mid_mix}
C {lab_pin.sym} 1700 780 0 0 {name=l92 lab=vdd}
T {matches M6} 1730 710 0 0 0.2 0.2 {}
C {pmos4.sym} 2100 780 0 0 {name=M24 model=pmos_lvt l=21n extra="nfin=16"}
C {lab_pin.sym} 2120 750 0 0 {name=l93 lab=mid_mix}
C {lab_pin.sym} 2080 780 0 0 {name=l94 lab=pcas}
C {lab_pin.sym} 2120 810 0 0 {name=l95 lab=ibias_mix}
C {lab_pin.sym} 2120 780 0 0 {name=l96 lab=vdd}
T {matches M7, holds 20 uA from 0.2 to 0.45 V} 2150 710 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1010 0 0 {name=l97 lab=sinka}
C {lab_pin.sym} 0 1070 0 0 {name=l98 lab=vss}
C {capa.sym} 420 1040 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 420 1010 0 0 {name=l99 lab=sinkb}
C {lab_pin.sym} 420 1070 0 0 {name=l100 lab=vss}
C {capa.sym} 840 1040 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 840 1010 0 0 {name=l101 lab=pgate}
C {lab_pin.sym} 840 1070 0 0 {name=l102 lab=vss}
C {capa.sym} 1260 1040 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1260 1010 0 0 {name=l103 lab=pcas}
C {lab_pin.sym} 1260 1070 0 0 {name=l104 lab=vss}
C {capa.sym} 1680 1040 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1680 1010 0 0 {name=l105 lab=refmid}
C {lab_pin.sym} 1680 1070 0 0 {name=l106 lab=vss}
C {capa.sym} 2100 1040 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2100 1010 0 0 {name=l107 lab=mid_s2d}
C {lab_pin.sym} 2100 1070 0 0 {name=l108 lab=vss}
C {capa.sym} 0 1300 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1270 0 0 {name=l109 lab=mid_vga}
C {lab_pin.sym} 0 1330 0 0 {name=l110 lab=vss}
C {capa.sym} 420 1300 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 420 1270 0 0 {name=l111 lab=mid_flat1}
C {lab_pin.sym} 420 1330 0 0 {name=l112 lab=vss}
C {capa.sym} 840 1300 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 840 1270 0 0 {name=l113 lab=mid_flat2}
C {lab_pin.sym} 840 1330 0 0 {name=l114 lab=vss}
C {capa.sym} 1260 1300 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1260 1270 0 0 {name=l115 lab=mid_boost1}
C {lab_pin.sym} 1260 1330 0 0 {name=l116 lab=vss}
C {capa.sym} 1680 1300 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1680 1270 0 0 {name=l117 lab=mid_boost2}
C {lab_pin.sym} 1680 1330 0 0 {name=l118 lab=vss}
C {capa.sym} 2100 1300 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2100 1270 0 0 {name=l119 lab=mid_mix}
C {lab_pin.sym} 2100 1330 0 0 {name=l120 lab=vss}
C {capa.sym} 0 1560 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1530 0 0 {name=l121 lab=ibias_s2d}
C {lab_pin.sym} 0 1590 0 0 {name=l122 lab=vss}
C {capa.sym} 420 1560 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 420 1530 0 0 {name=l123 lab=ibias_vga}
C {lab_pin.sym} 420 1590 0 0 {name=l124 lab=vss}
C {capa.sym} 840 1560 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 840 1530 0 0 {name=l125 lab=ibias_flat1}
C {lab_pin.sym} 840 1590 0 0 {name=l126 lab=vss}
C {capa.sym} 1260 1560 0 0 {name=CW16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1260 1530 0 0 {name=l127 lab=ibias_flat2}
C {lab_pin.sym} 1260 1590 0 0 {name=l128 lab=vss}
C {capa.sym} 1680 1560 0 0 {name=CW17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1680 1530 0 0 {name=l129 lab=ibias_boost1}
C {lab_pin.sym} 1680 1590 0 0 {name=l130 lab=vss}
C {capa.sym} 2100 1560 0 0 {name=CW18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2100 1530 0 0 {name=l131 lab=ibias_boost2}
C {lab_pin.sym} 2100 1590 0 0 {name=l132 lab=vss}
C {capa.sym} 0 1820 0 0 {name=CW19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1790 0 0 {name=l133 lab=ibias_mix}
C {lab_pin.sym} 0 1850 0 0 {name=l134 lab=vss}
