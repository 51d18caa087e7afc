v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2} -600 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ck}
C {opin.sym} -600 20 0 0 {name=p2 lab=q}
C {opin.sym} -600 40 0 0 {name=p3 lab=qb}
C {opin.sym} -600 60 0 0 {name=p4 lab=qm}
C {opin.sym} -600 80 0 0 {name=p5 lab=qmb}
C {iopin.sym} -600 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 120 0 0 {name=p7 lab=vss}
T {local clock} -20 -130 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NC1P model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {ck arrives at up to 8 GHz} 40 -70 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=NC1N model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 800 0 0 0 {name=NC2P model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=cki}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {drives four TG gates and two keepers at 8 GHz} 840 -70 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=NC2N model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=cki}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {master latch samples its own slave, so the pair toggles} -20 270 0 0 0.3 0.3 {}
C {nfet.sym} 0 400 0 0 {name=NT1N model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=m1}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {two fins settle m1 well inside 62.5 ps at ss_105c} 40 330 0 0 0.2 0.2 {}
C {pfet.sym} 400 400 0 0 {name=NT1P model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=cki}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=m1}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vdd}
C {pfet.sym} 800 400 0 0 {name=NMP model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=m1}
C {lab_pin.sym} 820 430 0 0 {name=l27 lab=m2}
C {lab_pin.sym} 820 400 0 0 {name=l28 lab=vdd}
T {drives the slave TG and the qm buffer} 840 330 0 0 0.2 0.2 {}
C {nfet.sym} 1200 400 0 0 {name=NMN model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l29 lab=m2}
C {lab_pin.sym} 1180 400 0 0 {name=l30 lab=m1}
C {lab_pin.sym} 1220 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l32 lab=vss}
T {master keeper} -20 670 0 0 0.3 0.3 {}
C {pfet.sym} 0 800 0 0 {name=NKMP1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=m2}
C {lab_pin.sym} 20 830 0 0 {name=l35 lab=km_p}
C {lab_pin.sym} 20 800 0 0 {name=l36 lab=vdd}
T {weak keepers; the loop is two gates a half period} 40 730 0 0 0.2 0.2 {}
C {pfet.sym} 400 800 0 0 {name=NKMP2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 770 0 0 {name=l37 lab=km_p}
C {lab_pin.sym} 380 800 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 420 830 0 0 {name=l39 lab=m1}
C {lab_pin.sym} 420 800 0 0 {name=l40 lab=vdd}
C {nfet.sym} 800 800 0 0 {name=NKMN2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 770 0 0 {name=l41 lab=m1}
C {lab_pin.sym} 780 800 0 0 {name=l42 lab=cki}
C {lab_pin.sym} 820 830 0 0 {name=l43 lab=km_n}
C {lab_pin.sym} 820 800 0 0 {name=l44 lab=vss}
C {nfet.sym} 1200 800 0 0 {name=NKMN1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 770 0 0 {name=l45 lab=km_n}
C {lab_pin.sym} 1180 800 0 0 {name=l46 lab=m2}
C {lab_pin.sym} 1220 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l48 lab=vss}
T {slave latch} -20 1070 0 0 0.3 0.3 {}
C {nfet.sym} 0 1200 0 0 {name=NT2N model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l49 lab=s1}
C {lab_pin.sym} -20 1200 0 0 {name=l50 lab=cki}
C {lab_pin.sym} 20 1230 0 0 {name=l51 lab=m2}
C {lab_pin.sym} 20 1200 0 0 {name=l52 lab=vss}
T {as T1} 40 1130 0 0 0.2 0.2 {}
C {pfet.sym} 400 1200 0 0 {name=NT2P model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 1170 0 0 {name=l53 lab=m2}
C {lab_pin.sym} 380 1200 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 420 1230 0 0 {name=l55 lab=s1}
C {lab_pin.sym} 420 1200 0 0 {name=l56 lab=vdd}
C {pfet.sym} 800 1200 0 0 {name=NSP model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 1170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l58 lab=s1}
C {lab_pin.sym} 820 1230 0 0 {name=l59 lab=s2}
C {lab_pin.sym} 820 1200 0 0 {name=l60 lab=vdd}
T {as the master inverter} 840 1130 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1200 0 0 {name=NSN model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 1170 0 0 {name=l61 lab=s2}
C {lab_pin.sym} 1180 1200 0 0 {name=l62 lab=s1}
C {lab_pin.sym} 1220 1230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l64 lab=vss}
T {slave keeper} -20 1470 0 0 0.3 0.3 {}
C {pfet.sym} 0 1600 0 0 {name=NKSP1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l66 lab=s2}
C {lab_pin.sym} 20 1630 0 0 {name=l67 lab=ks_p}
C {lab_pin.sym} 20 1600 0 0 {name=l68 lab=vdd}
T {as the master keeper} 40 1530 0 0 0.2 0.2 {}
C {pfet.sym} 400 1600 0 0 {name=NKSP2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 1570 0 0 {name=l69 lab=ks_p}
C {lab_pin.sym} 380 1600 0 0 {name=l70 lab=cki}
C {lab_pin.sym} 420 1630 0 0 {name=l71 lab=s1}
C {lab_pin.sym} 420 1600 0 0 {name=l72 lab=vdd}
C {nfet.sym} 800 1600 0 0 {name=NKSN2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 1570 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 780 1600 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 820 1630 0 0 {name=l75 lab=ks_n}
C {lab_pin.sym} 820 1600 0 0 {name=l76 lab=vss}
C {nfet.sym} 1200 1600 0 0 {name=NKSN1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 1570 0 0 {name=l77 lab=ks_n}
C {lab_pin.sym} 1180 1600 0 0 {name=l78 lab=s2}
C {lab_pin.sym} 1220 1630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l80 lab=vss}
T {outputs, q from the slave and qm from the master a half ck period later} -20 1870 0 0 0.3 0.3 {}
C {pfet.sym} 0 2000 0 0 {name=NQP model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 1970 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l82 lab=s2}
C {lab_pin.sym} 20 2030 0 0 {name=l83 lab=q}
C {lab_pin.sym} 20 2000 0 0 {name=l84 lab=vdd}
T {each output drives gates and the next divider} 40 1930 0 0 0.2 0.2 {}
C {nfet.sym} 400 2000 0 0 {name=NQN model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 420 1970 0 0 {name=l85 lab=q}
C {lab_pin.sym} 380 2000 0 0 {name=l86 lab=s2}
C {lab_pin.sym} 420 2030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=l88 lab=vss}
C {pfet.sym} 800 2000 0 0 {name=NQBP model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 820 1970 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 780 2000 0 0 {name=l90 lab=s1}
C {lab_pin.sym} 820 2030 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 820 2000 0 0 {name=l92 lab=vdd}
T {as q, so all four phases see one delay} 840 1930 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2000 0 0 {name=NQBN model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1220 1970 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1180 2000 0 0 {name=l94 lab=s1}
C {lab_pin.sym} 1220 2030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l96 lab=vss}
C {pfet.sym} 1600 2000 0 0 {name=NQMP model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1620 1970 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1580 2000 0 0 {name=l98 lab=m2}
C {lab_pin.sym} 1620 2030 0 0 {name=l99 lab=qm}
C {lab_pin.sym} 1620 2000 0 0 {name=l100 lab=vdd}
T {as q} 1640 1930 0 0 0.2 0.2 {}
C {nfet.sym} 2000 2000 0 0 {name=NQMN model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 2020 1970 0 0 {name=l101 lab=qm}
C {lab_pin.sym} 1980 2000 0 0 {name=l102 lab=m2}
C {lab_pin.sym} 2020 2030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2020 2000 0 0 {name=l104 lab=vss}
C {pfet.sym} 0 2300 0 0 {name=NQMBP model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 2270 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -20 2300 0 0 {name=l106 lab=m1}
C {lab_pin.sym} 20 2330 0 0 {name=l107 lab=qmb}
C {lab_pin.sym} 20 2300 0 0 {name=l108 lab=vdd}
T {as q} 40 2230 0 0 0.2 0.2 {}
C {nfet.sym} 400 2300 0 0 {name=NQMBN model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 420 2270 0 0 {name=l109 lab=qmb}
C {lab_pin.sym} 380 2300 0 0 {name=l110 lab=m1}
C {lab_pin.sym} 420 2330 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 420 2300 0 0 {name=l112 lab=vss}
T {wire loads} -20 2570 0 0 0.3 0.3 {}
C {capa.sym} 0 2700 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2670 0 0 {name=l113 lab=ckb}
C {lab_pin.sym} 0 2730 0 0 {name=l114 lab=vss}
C {capa.sym} 160 2700 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 2670 0 0 {name=l115 lab=cki}
C {lab_pin.sym} 160 2730 0 0 {name=l116 lab=vss}
C {capa.sym} 320 2700 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 2670 0 0 {name=l117 lab=m1}
C {lab_pin.sym} 320 2730 0 0 {name=l118 lab=vss}
C {capa.sym} 480 2700 0 0 {name=C4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 2670 0 0 {name=l119 lab=m2}
C {lab_pin.sym} 480 2730 0 0 {name=l120 lab=vss}
C {capa.sym} 640 2700 0 0 {name=C5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 2670 0 0 {name=l121 lab=s1}
C {lab_pin.sym} 640 2730 0 0 {name=l122 lab=vss}
C {capa.sym} 800 2700 0 0 {name=C6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 2670 0 0 {name=l123 lab=s2}
C {lab_pin.sym} 800 2730 0 0 {name=l124 lab=vss}
C {capa.sym} 960 2700 0 0 {name=C7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 2670 0 0 {name=l125 lab=q}
C {lab_pin.sym} 960 2730 0 0 {name=l126 lab=vss}
C {capa.sym} 1120 2700 0 0 {name=C8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 2670 0 0 {name=l127 lab=qb}
C {lab_pin.sym} 1120 2730 0 0 {name=l128 lab=vss}
C {capa.sym} 1280 2700 0 0 {name=C9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 2670 0 0 {name=l129 lab=qm}
C {lab_pin.sym} 1280 2730 0 0 {name=l130 lab=vss}
C {capa.sym} 1440 2700 0 0 {name=C10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 2670 0 0 {name=l131 lab=qmb}
C {lab_pin.sym} 1440 2730 0 0 {name=l132 lab=vss}
C {capa.sym} 0 2860 0 0 {name=C11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2830 0 0 {name=l133 lab=km_p}
C {lab_pin.sym} 0 2890 0 0 {name=l134 lab=vss}
C {capa.sym} 160 2860 0 0 {name=C12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 2830 0 0 {name=l135 lab=km_n}
C {lab_pin.sym} 160 2890 0 0 {name=l136 lab=vss}
C {capa.sym} 320 2860 0 0 {name=C13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 2830 0 0 {name=l137 lab=ks_p}
C {lab_pin.sym} 320 2890 0 0 {name=l138 lab=vss}
C {capa.sym} 480 2860 0 0 {name=C14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 2830 0 0 {name=l139 lab=ks_n}
C {lab_pin.sym} 480 2890 0 0 {name=l140 lab=vss}
