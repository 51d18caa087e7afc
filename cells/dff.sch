v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 20 0 0 {name=p2 lab=ck}
C {opin.sym} -400 40 0 0 {name=p3 lab=q}
C {opin.sym} -400 60 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vss}
T {local clock} -20 -110 0 0 0.25 0.25 {}
C {pmos4.sym} 0 0 0 0 {name=MC1P model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {one fin pair per side keeps the ck pin light} 40 -60 0 0 0.15 0.15 {}
C {nmos4.sym} 420 0 0 0 {name=MC1N model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
C {pmos4.sym} 840 0 0 0 {name=MC2P model=pmos_lvt l=21n extra="nfin=3"}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=cki}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {drives four TG gates and two keepers} 880 -60 0 0 0.15 0.15 {}
C {nmos4.sym} 1260 0 0 0 {name=MC2N model=nmos_lvt l=21n extra="nfin=3"}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=cki}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {master latch, open while ck is low} -20 110 0 0 0.25 0.25 {}
C {pmos4.sym} 0 220 0 0 {name=MIP model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 20 250 0 0 {name=l17 lab=dn}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=d}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
T {isolates d from the TG} 40 160 0 0 0.15 0.15 {}
C {nmos4.sym} 420 220 0 0 {name=MIN model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 440 190 0 0 {name=l21 lab=dn}
C {lab_pin.sym} 400 220 0 0 {name=l22 lab=d}
C {lab_pin.sym} 440 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 440 220 0 0 {name=l24 lab=vss}
C {nmos4.sym} 840 220 0 0 {name=MT1N model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 860 190 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 820 220 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 860 250 0 0 {name=l27 lab=dn}
C {lab_pin.sym} 860 220 0 0 {name=l28 lab=vss}
T {two fins for setup at 0.665 V} 880 160 0 0 0.15 0.15 {}
C {pmos4.sym} 1260 220 0 0 {name=MT1P model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1280 250 0 0 {name=l29 lab=m1}
C {lab_pin.sym} 1240 220 0 0 {name=l30 lab=cki}
C {lab_pin.sym} 1280 190 0 0 {name=l31 lab=dn}
C {lab_pin.sym} 1280 220 0 0 {name=l32 lab=vdd}
C {pmos4.sym} 1680 220 0 0 {name=MMP model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1700 250 0 0 {name=l33 lab=m2}
C {lab_pin.sym} 1660 220 0 0 {name=l34 lab=m1}
C {lab_pin.sym} 1700 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1700 220 0 0 {name=l36 lab=vdd}
T {drives the slave TG} 1720 160 0 0 0.15 0.15 {}
C {nmos4.sym} 2100 220 0 0 {name=MMN model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 2120 190 0 0 {name=l37 lab=m2}
C {lab_pin.sym} 2080 220 0 0 {name=l38 lab=m1}
C {lab_pin.sym} 2120 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2120 220 0 0 {name=l40 lab=vss}
T {master keeper} -20 330 0 0 0.25 0.25 {}
C {pmos4.sym} 0 440 0 0 {name=MKMP1 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=km_p}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=m2}
C {lab_pin.sym} 20 410 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l44 lab=vdd}
T {single fins, weak so the TG wins} 40 380 0 0 0.15 0.15 {}
C {pmos4.sym} 420 440 0 0 {name=MKMP2 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 440 470 0 0 {name=l45 lab=m1}
C {lab_pin.sym} 400 440 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 440 410 0 0 {name=l47 lab=km_p}
C {lab_pin.sym} 440 440 0 0 {name=l48 lab=vdd}
C {nmos4.sym} 840 440 0 0 {name=MKMN2 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 860 410 0 0 {name=l49 lab=m1}
C {lab_pin.sym} 820 440 0 0 {name=l50 lab=cki}
C {lab_pin.sym} 860 470 0 0 {name=l51 lab=km_n}
C {lab_pin.sym} 860 440 0 0 {name=l52 lab=vss}
C {nmos4.sym} 1260 440 0 0 {name=MKMN1 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1280 410 0 0 {name=l53 lab=km_n}
C {lab_pin.sym} 1240 440 0 0 {name=l54 lab=m2}
C {lab_pin.sym} 1280 470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1280 440 0 0 {name=l56 lab=vss}
T {slave latch, open while ck is high} -20 550 0 0 0.25 0.25 {}
C {nmos4.sym} 0 660 0 0 {name=MT2N model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 20 630 0 0 {name=l57 lab=s1}
C {lab_pin.sym} -20 660 0 0 {name=l58 lab=cki}
C {lab_pin.sym} 20 690 0 0 {name=l59 lab=m2}
C {lab_pin.sym} 20 660 0 0 {name=l60 lab=vss}
T {as T1} 40 600 0 0 0.15 0.15 {}
C {pmos4.sym} 420 660 0 0 {name=MT2P model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 440 690 0 0 {name=l61 lab=s1}
C {lab_pin.sym} 400 660 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 440 630 0 0 {name=l63 lab=m2}
C {lab_pin.sym} 440 660 0 0 {name=l64 lab=vdd}
C {pmos4.sym} 840 660 0 0 {name=MSP model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 860 690 0 0 {name=l65 lab=s2}
C {lab_pin.sym} 820 660 0 0 {name=l66 lab=s1}
C {lab_pin.sym} 860 630 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 860 660 0 0 {name=l68 lab=vdd}
T {loaded by the keeper and the q buffer only} 880 600 0 0 0.15 0.15 {}
C {nmos4.sym} 1260 660 0 0 {name=MSN model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1280 630 0 0 {name=l69 lab=s2}
C {lab_pin.sym} 1240 660 0 0 {name=l70 lab=s1}
C {lab_pin.sym} 1280 690 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1280 660 0 0 {name=l72 lab=vss}
T {slave keeper} -20 770 0 0 0.25 0.25 {}
C {pmos4.sym} 0 880 0 0 {name=MKSP1 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 20 910 0 0 {name=l73 lab=ks_p}
C {lab_pin.sym} -20 880 0 0 {name=l74 lab=s2}
C {lab_pin.sym} 20 850 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l76 lab=vdd}
T {single fins, weak so the TG wins} 40 820 0 0 0.15 0.15 {}
C {pmos4.sym} 420 880 0 0 {name=MKSP2 model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 440 910 0 0 {name=l77 lab=s1}
C {lab_pin.sym} 400 880 0 0 {name=l78 lab=cki}
C {lab_pin.sym} 440 850 0 0 {name=l79 lab=ks_p}
C {lab_pin.sym} 440 880 0 0 {name=l80 lab=vdd}
C {nmos4.sym} 840 880 0 0 {name=MKSN2 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 860 850 0 0 {name=l81 lab=s1}
C {lab_pin.sym} 820 880 0 0 {name=l82 lab=ckb}
C {lab_pin.sym} 860 910 0 0 {name=l83 lab=ks_n}
C {lab_pin.sym} 860 880 0 0 {name=l84 lab=vss}
C {nmos4.sym} 1260 880 0 0 {name=MKSN1 model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 1280 850 0 0 {name=l85 lab=ks_n}
C {lab_pin.sym} 1240 880 0 0 {name=l86 lab=s2}
C {lab_pin.sym} 1280 910 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1280 880 0 0 {name=l88 lab=vss}
T {outputs} -20 990 0 0 0.25 0.25 {}
C {pmos4.sym} 0 1100 0 0 {name=MQP model=pmos_lvt l=21n extra="nfin=3"}
C {lab_pin.sym} 20 1130 0 0 {name=l89 lab=q}
C {lab_pin.sym} -20 1100 0 0 {name=l90 lab=s2}
C {lab_pin.sym} 20 1070 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l92 lab=vdd}
T {drives 2 fF and a wire out of the level} 40 1040 0 0 0.15 0.15 {}
C {nmos4.sym} 420 1100 0 0 {name=MQN model=nmos_lvt l=21n extra="nfin=3"}
C {lab_pin.sym} 440 1070 0 0 {name=l93 lab=q}
C {lab_pin.sym} 400 1100 0 0 {name=l94 lab=s2}
C {lab_pin.sym} 440 1130 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 440 1100 0 0 {name=l96 lab=vss}
C {pmos4.sym} 840 1100 0 0 {name=MQBP model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 860 1130 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 820 1100 0 0 {name=l98 lab=s1}
C {lab_pin.sym} 860 1070 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 860 1100 0 0 {name=l100 lab=vdd}
T {qb is lightly loaded} 880 1040 0 0 0.15 0.15 {}
C {nmos4.sym} 1260 1100 0 0 {name=MQBN model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1280 1070 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 1240 1100 0 0 {name=l102 lab=s1}
C {lab_pin.sym} 1280 1130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1280 1100 0 0 {name=l104 lab=vss}
T {wire loads} -20 1210 0 0 0.25 0.25 {}
C {capa.sym} 0 1320 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1290 0 0 {name=l105 lab=ckb}
C {lab_pin.sym} 0 1350 0 0 {name=l106 lab=vss}
C {capa.sym} 120 1320 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 120 1290 0 0 {name=l107 lab=cki}
C {lab_pin.sym} 120 1350 0 0 {name=l108 lab=vss}
C {capa.sym} 240 1320 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 240 1290 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 240 1350 0 0 {name=l110 lab=vss}
C {capa.sym} 360 1320 0 0 {name=C4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1290 0 0 {name=l111 lab=m1}
C {lab_pin.sym} 360 1350 0 0 {name=l112 lab=vss}
C {capa.sym} 480 1320 0 0 {name=C5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 1290 0 0 {name=l113 lab=m2}
C {lab_pin.sym} 480 1350 0 0 {name=l114 lab=vss}
C {capa.sym} 600 1320 0 0 {name=C6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 600 1290 0 0 {name=l115 lab=s1}
C {lab_pin.sym} 600 1350 0 0 {name=l116 lab=vss}
C {capa.sym} 720 1320 0 0 {name=C7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 1290 0 0 {name=l117 lab=s2}
C {lab_pin.sym} 720 1350 0 0 {name=l118 lab=vss}
C {capa.sym} 840 1320 0 0 {name=C8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 840 1290 0 0 {name=l119 lab=q}
C {lab_pin.sym} 840 1350 0 0 {name=l120 lab=vss}
C {capa.sym} 960 1320 0 0 {name=C9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 1290 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 960 1350 0 0 {name=l122 lab=vss}
C {capa.sym} 1080 1320 0 0 {name=C10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 1290 0 0 {name=l123 lab=km_p}
C {lab_pin.sym} 1080 1350 0 0 {name=l124 lab=vss}
C {capa.sym} 1200 1320 0 0 {name=C11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1200 1290 0 0 {name=l125 lab=km_n}
C {lab_pin.sym} 1200 1350 0 0 {name=l126 lab=vss}
C {capa.sym} 1320 1320 0 0 {name=C12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1320 1290 0 0 {name=l127 lab=ks_p}
C {lab_pin.sym} 1320 1350 0 0 {name=l128 lab=vss}
C {capa.sym} 1440 1320 0 0 {name=C13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 1290 0 0 {name=l129 lab=ks_n}
C {lab_pin.sym} 1440 1350 0 0 {name=l130 lab=vss}
