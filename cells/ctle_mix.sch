v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_mix: weighted mix of the flat and boost paths} -600 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=fp}
C {ipin.sym} -600 20 0 0 {name=p2 lab=fn}
C {ipin.sym} -600 40 0 0 {name=p3 lab=bp}
C {ipin.sym} -600 60 0 0 {name=p4 lab=bn}
C {opin.sym} -600 80 0 0 {name=p5 lab=outp}
C {opin.sym} -600 100 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 120 0 0 {name=p7 lab=weight5}
C {ipin.sym} -600 140 0 0 {name=p8 lab=weight4}
C {ipin.sym} -600 160 0 0 {name=p9 lab=weight3}
C {ipin.sym} -600 180 0 0 {name=p10 lab=weight2}
C {ipin.sym} -600 200 0 0 {name=p11 lab=weight1}
C {ipin.sym} -600 220 0 0 {name=p12 lab=weight0}
C {ipin.sym} -600 240 0 0 {name=p13 lab=en}
C {ipin.sym} -600 260 0 0 {name=p14 lab=ibias}
C {iopin.sym} -600 280 0 0 {name=p15 lab=vdd}
C {iopin.sym} -600 300 0 0 {name=p16 lab=vss}
B 4 -120 -200 1560 180 {dash=5 fill=false}
T {bias and enable} -110 -190 0 0 0.25 0.25 {}
C {nfet.sym} 0 80 0 0 {name=N1 model=nmos_lvt l=21n nfin=5}
N -20 80 -40 80 {lab=ibias}
N -40 80 -40 20 {lab=ibias}
N -40 20 20 20 {lab=ibias}
N 20 50 20 20 {lab=ibias}
N -40 20 -40 -20 {lab=ibias}
C {lab_pin.sym} -40 -20 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 110 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 80 2 0 {name=l3 lab=vss}
T {20 uA at 4 uA a fin, the tail density} 60 60 0 0 0.15 0.15 {}
C {nfet.sym} 380 -10 0 0 {name=N2 model=nmos_lvt l=21n nfin=2}
N 20 20 400 20 {lab=ibias}
N 360 -10 340 -10 {lab=en}
C {lab_pin.sym} 340 -10 0 0 {name=l4 lab=en}
C {lab_pin.sym} 400 -10 2 0 {name=l5 lab=vss}
T {passes the mirror gate while enabled} 440 -30 0 0 0.15 0.15 {}
N 400 -40 400 -80 {lab=bias}
N 400 -80 600 -80 {lab=bias}
N 600 -80 820 -80 {lab=bias}
N 600 -80 600 -120 {lab=bias}
C {lab_pin.sym} 600 -120 0 0 {name=l6 lab=bias}
C {nfet.sym} 800 -50 0 0 {name=N3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 -20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 820 -50 2 0 {name=l8 lab=vss}
T {grounds the mirror gate when disabled} 860 -70 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -80 0 0 {name=N4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 -110 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1220 -80 2 0 {name=l10 lab=vdd}
T {minimum inverter for enb} 1320 -100 0 0 0.15 0.15 {}
C {nfet.sym} 1200 20 0 0 {name=N5 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 50 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 20 2 0 {name=l12 lab=vss}
N 1220 -50 1220 -30 {lab=enb}
N 1220 -30 1220 -10 {lab=enb}
N 1220 -30 1300 -30 {lab=enb}
N 1300 -30 1300 40 {lab=enb}
N 1300 40 1300 140 {lab=enb}
N 1300 140 740 140 {lab=enb}
N 740 140 740 -50 {lab=enb}
N 740 -50 780 -50 {lab=enb}
C {lab_wire.sym} 1300 40 0 0 {name=l13 lab=enb}
N 1180 -80 1160 -80 {lab=en}
N 1160 -80 1160 -30 {lab=en}
N 1160 -30 1160 20 {lab=en}
N 1160 20 1180 20 {lab=en}
N 1160 -30 1120 -30 {lab=en}
C {lab_pin.sym} 1120 -30 0 0 {name=l14 lab=en}
B 4 -120 290 1100 640 {dash=5 fill=false}
T {bleed and load} -110 300 0 0 0.25 0.25 {}
C {nfet.sym} 0 560 0 0 {name=N6 model=nmos_lvt l=21n nfin=10}
T {40 uA into the bleed mirror} 60 550 0 0 0.15 0.15 {}
N -20 560 -40 560 {lab=bias}
C {lab_pin.sym} -40 560 0 0 {name=l15 lab=bias}
C {lab_pin.sym} 20 590 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 560 2 0 {name=l17 lab=vss}
C {pfet.sym} 0 420 0 0 {name=N7 model=pmos_lvt l=21n nfin=10}
T {4 uA a fin like the nmos mirrors} 60 430 0 0 0.15 0.15 {}
C {pfet.sym} 380 420 0 0 {name=N8 model=pmos_lvt l=21n nfin=178}
T {bleed supplies about 70 % of the tail current, so the load resistor and the gain are about 3x larger at the same 160 mV drop} 340 320 0 0 0.15 0.15 {}
C {pfet.sym} 580 420 0 0 {name=N9 model=pmos_lvt l=21n nfin=178}
C {lab_pin.sym} 20 390 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 420 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 400 390 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 400 420 2 0 {name=l21 lab=vdd}
C {lab_pin.sym} 600 390 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 600 420 2 0 {name=l23 lab=vdd}
N 20 450 20 480 {lab=pbias}
N 20 480 20 530 {lab=pbias}
N -20 420 -40 420 {lab=pbias}
N -40 420 -40 480 {lab=pbias}
N -40 480 20 480 {lab=pbias}
N -40 420 -40 360 {lab=pbias}
N -40 360 60 360 {lab=pbias}
N 60 360 360 360 {lab=pbias}
N 360 360 560 360 {lab=pbias}
N 360 360 360 420 {lab=pbias}
N 560 360 560 420 {lab=pbias}
C {lab_wire.sym} 60 360 0 0 {name=l24 lab=pbias}
C {res.sym} 480 420 0 0 {name=R1 value="\{420*rscale\}"}
C {res.sym} 680 420 0 0 {name=R2 value="\{420*rscale\}"}
T {load for 160 mV drop with the bleed} 460 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 390 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 680 390 0 0 {name=l26 lab=vdd}
N 400 450 400 480 {lab=outp}
N 400 480 440 480 {lab=outp}
N 440 480 480 480 {lab=outp}
N 480 480 480 450 {lab=outp}
N 440 480 440 520 {lab=outp}
C {lab_pin.sym} 440 520 0 0 {name=l27 lab=outp}
N 600 450 600 480 {lab=outn}
N 600 480 640 480 {lab=outn}
N 640 480 680 480 {lab=outn}
N 680 480 680 450 {lab=outn}
N 640 480 640 520 {lab=outn}
C {lab_pin.sym} 640 520 0 0 {name=l28 lab=outn}
B 4 -120 700 2800 1060 {dash=5 fill=false}
T {weighted segments} -110 710 0 0 0.25 0.25 {}
T {segment 0} 120 740 0 0 0.2 0.2 {}
C {ctle_mix_unit.sym} 220 880 0 0 {name=xseg0 nf=4 nf_tail=8}
C {lab_pin.sym} 100 800 0 0 {name=l29 lab=fp}
C {lab_pin.sym} 100 820 0 0 {name=l30 lab=fn}
C {lab_pin.sym} 100 840 0 0 {name=l31 lab=bp}
C {lab_pin.sym} 100 860 0 0 {name=l32 lab=bn}
C {lab_pin.sym} 340 800 2 0 {name=l33 lab=outp}
C {lab_pin.sym} 340 820 2 0 {name=l34 lab=outn}
C {lab_pin.sym} 100 900 0 0 {name=l35 lab=weight0}
C {lab_pin.sym} 100 940 0 0 {name=l36 lab=bias}
C {lab_pin.sym} 340 940 2 0 {name=l37 lab=vdd}
C {lab_pin.sym} 340 960 2 0 {name=l38 lab=vss}
T {segment 1} 600 740 0 0 0.2 0.2 {}
C {ctle_mix_unit.sym} 700 880 0 0 {name=xseg1 nf=8 nf_tail=16}
T {2 unit tail} 600 1000 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 800 0 0 {name=l39 lab=fp}
C {lab_pin.sym} 580 820 0 0 {name=l40 lab=fn}
C {lab_pin.sym} 580 840 0 0 {name=l41 lab=bp}
C {lab_pin.sym} 580 860 0 0 {name=l42 lab=bn}
C {lab_pin.sym} 820 800 2 0 {name=l43 lab=outp}
C {lab_pin.sym} 820 820 2 0 {name=l44 lab=outn}
C {lab_pin.sym} 580 900 0 0 {name=l45 lab=weight1}
C {lab_pin.sym} 580 940 0 0 {name=l46 lab=bias}
C {lab_pin.sym} 820 940 2 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 960 2 0 {name=l48 lab=vss}
T {segment 2} 1080 740 0 0 0.2 0.2 {}
C {ctle_mix_unit.sym} 1180 880 0 0 {name=xseg2 nf=16 nf_tail=32}
T {4 unit tail} 1080 1000 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 800 0 0 {name=l49 lab=fp}
C {lab_pin.sym} 1060 820 0 0 {name=l50 lab=fn}
C {lab_pin.sym} 1060 840 0 0 {name=l51 lab=bp}
C {lab_pin.sym} 1060 860 0 0 {name=l52 lab=bn}
C {lab_pin.sym} 1300 800 2 0 {name=l53 lab=outp}
C {lab_pin.sym} 1300 820 2 0 {name=l54 lab=outn}
C {lab_pin.sym} 1060 900 0 0 {name=l55 lab=weight2}
C {lab_pin.sym} 1060 940 0 0 {name=l56 lab=bias}
C {lab_pin.sym} 1300 940 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1300 960 2 0 {name=l58 lab=vss}
T {segment 3} 1560 740 0 0 0.2 0.2 {}
C {ctle_mix_unit.sym} 1660 880 0 0 {name=xseg3 nf=32 nf_tail=64}
T {8 unit tail} 1560 1000 0 0 0.15 0.15 {}
C {lab_pin.sym} 1540 800 0 0 {name=l59 lab=fp}
C {lab_pin.sym} 1540 820 0 0 {name=l60 lab=fn}
C {lab_pin.sym} 1540 840 0 0 {name=l61 lab=bp}
C {lab_pin.sym} 1540 860 0 0 {name=l62 lab=bn}
C {lab_pin.sym} 1780 800 2 0 {name=l63 lab=outp}
C {lab_pin.sym} 1780 820 2 0 {name=l64 lab=outn}
C {lab_pin.sym} 1540 900 0 0 {name=l65 lab=weight3}
C {lab_pin.sym} 1540 940 0 0 {name=l66 lab=bias}
C {lab_pin.sym} 1780 940 2 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1780 960 2 0 {name=l68 lab=vss}
T {segment 4} 2040 740 0 0 0.2 0.2 {}
C {ctle_mix_unit.sym} 2140 880 0 0 {name=xseg4 nf=64 nf_tail=128}
T {16 unit tail} 2040 1000 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 800 0 0 {name=l69 lab=fp}
C {lab_pin.sym} 2020 820 0 0 {name=l70 lab=fn}
C {lab_pin.sym} 2020 840 0 0 {name=l71 lab=bp}
C {lab_pin.sym} 2020 860 0 0 {name=l72 lab=bn}
C {lab_pin.sym} 2260 800 2 0 {name=l73 lab=outp}
C {lab_pin.sym} 2260 820 2 0 {name=l74 lab=outn}
C {lab_pin.sym} 2020 900 0 0 {name=l75 lab=weight4}
C {lab_pin.sym} 2020 940 0 0 {name=l76 lab=bias}
C {lab_pin.sym} 2260 940 2 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2260 960 2 0 {name=l78 lab=vss}
T {segment 5} 2520 740 0 0 0.2 0.2 {}
C {ctle_mix_unit.sym} 2620 880 0 0 {name=xseg5 nf=128 nf_tail=256}
T {32 unit tail} 2520 1000 0 0 0.15 0.15 {}
C {lab_pin.sym} 2500 800 0 0 {name=l79 lab=fp}
C {lab_pin.sym} 2500 820 0 0 {name=l80 lab=fn}
C {lab_pin.sym} 2500 840 0 0 {name=l81 lab=bp}
C {lab_pin.sym} 2500 860 0 0 {name=l82 lab=bn}
C {lab_pin.sym} 2740 800 2 0 {name=l83 lab=outp}
C {lab_pin.sym} 2740 820 2 0 {name=l84 lab=outn}
C {lab_pin.sym} 2500 900 0 0 {name=l85 lab=weight5}
C {lab_pin.sym} 2500 940 0 0 {name=l86 lab=bias}
C {lab_pin.sym} 2740 940 2 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2740 960 2 0 {name=l88 lab=vss}
B 4 -120 1120 640 1340 {dash=5 fill=false}
T {bias decoupling} -110 1130 0 0 0.25 0.25 {}
C {capa.sym} 0 1240 0 0 {name=C1 value="\{200f*cscale\}"}
C {lab_pin.sym} 0 1210 0 0 {name=l89 lab=bias}
C {lab_pin.sym} 0 1270 0 0 {name=l90 lab=vss}
T {holds the tail gates still while segments switch} 60 1230 0 0 0.15 0.15 {}
B 4 760 1120 1640 1340 {dash=5 fill=false}
T {wire loads} 770 1130 0 0 0.25 0.25 {}
C {capa.sym} 880 1240 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 880 1210 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 880 1270 0 0 {name=l92 lab=vss}
C {capa.sym} 1040 1240 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1040 1210 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 1040 1270 0 0 {name=l94 lab=vss}
C {capa.sym} 1200 1240 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1200 1210 0 0 {name=l95 lab=bias}
C {lab_pin.sym} 1200 1270 0 0 {name=l96 lab=vss}
C {capa.sym} 1360 1240 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1360 1210 0 0 {name=l97 lab=enb}
C {lab_pin.sym} 1360 1270 0 0 {name=l98 lab=vss}
C {capa.sym} 1520 1240 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1520 1210 0 0 {name=l99 lab=pbias}
C {lab_pin.sym} 1520 1270 0 0 {name=l100 lab=vss}
