v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_mix_unit: one binary-weighted segment of ctle_mix} -1200 -500 0 0 0.4 0.4 {}
T {Segment k takes nf_tail = 8 x 2^k fins in its tail and nf = 4 x 2^k in each switch and pair device} -1200 -450 0 0 0.2 0.2 {}
C {ipin.sym} -1300 0 0 0 {name=p1 lab=fp}
C {ipin.sym} -1300 20 0 0 {name=p2 lab=fn}
C {ipin.sym} -1300 40 0 0 {name=p3 lab=bp}
C {ipin.sym} -1300 60 0 0 {name=p4 lab=bn}
C {opin.sym} -1300 80 0 0 {name=p5 lab=outp}
C {opin.sym} -1300 100 0 0 {name=p6 lab=outn}
C {ipin.sym} -1300 120 0 0 {name=p7 lab=weight}
C {ipin.sym} -1300 140 0 0 {name=p8 lab=bias}
C {iopin.sym} -1300 160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1300 180 0 0 {name=p10 lab=vss}
B 4 -1150 -380 -100 380 {dash=5 fill=false}
T {weight decode} -1140 -370 0 0 0.25 0.25 {}
T {rvt, two fins in series up against four in series down: a switch turns on slowly and off slower still, so the tail never loses its path} -1130 -330 0 0 0.15 0.15 {}
C {pfet.sym} -640 -60 0 0 {name=N10 model=pmos_lvt l=21n nfin=1}
C {nfet.sym} -640 40 0 0 {name=N11 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -620 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -60 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} -620 70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -620 40 2 0 {name=l4 lab=vss}
T {local inverter for the weight bit} -700 110 0 0 0.15 0.15 {}
N -660 -60 -680 -60 {lab=weight}
N -680 -60 -680 40 {lab=weight}
N -680 40 -660 40 {lab=weight}
N -620 -30 -620 -10 {lab=weightb}
N -620 -10 -620 10 {lab=weightb}
N -620 -10 -520 -10 {lab=weightb}
N -520 -10 -420 -10 {lab=weightb}
C {lab_wire.sym} -520 -10 0 0 {name=l5 lab=weightb}
C {pfet.sym} -900 -120 0 0 {name=N12 model=pmos_rvt l=21n nfin=1}
N -920 -120 -940 -120 {lab=weight}
C {lab_pin.sym} -880 -120 2 0 {name=l6 lab=vdd}
C {pfet.sym} -900 -40 0 0 {name=N13 model=pmos_rvt l=21n nfin=1}
N -920 -40 -940 -40 {lab=weight}
C {lab_pin.sym} -880 -40 2 0 {name=l7 lab=vdd}
C {nfet.sym} -900 40 0 0 {name=N14 model=nmos_rvt l=21n nfin=1}
N -920 40 -940 40 {lab=weight}
C {lab_pin.sym} -880 40 2 0 {name=l8 lab=vss}
C {nfet.sym} -900 120 0 0 {name=N15 model=nmos_rvt l=21n nfin=1}
N -920 120 -940 120 {lab=weight}
C {lab_pin.sym} -880 120 2 0 {name=l9 lab=vss}
C {nfet.sym} -900 200 0 0 {name=N16 model=nmos_rvt l=21n nfin=1}
N -920 200 -940 200 {lab=weight}
C {lab_pin.sym} -880 200 2 0 {name=l10 lab=vss}
C {nfet.sym} -900 280 0 0 {name=N17 model=nmos_rvt l=21n nfin=1}
N -920 280 -940 280 {lab=weight}
C {lab_pin.sym} -880 280 2 0 {name=l11 lab=vss}
C {lab_pin.sym} -880 -150 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -880 310 0 0 {name=l13 lab=vss}
N -880 -90 -880 -80 {lab=flat_pull}
N -880 -80 -880 -70 {lab=flat_pull}
C {lab_wire.sym} -880 -80 0 0 {name=l14 lab=flat_pull}
N -880 -10 -880 0 {lab=gate_flat}
N -880 0 -880 10 {lab=gate_flat}
N -880 70 -880 80 {lab=flat_upper}
N -880 80 -880 90 {lab=flat_upper}
C {lab_wire.sym} -880 80 0 0 {name=l15 lab=flat_upper}
N -880 150 -880 160 {lab=flat_middle}
N -880 160 -880 170 {lab=flat_middle}
C {lab_wire.sym} -880 160 0 0 {name=l16 lab=flat_middle}
N -880 230 -880 240 {lab=flat_lower}
N -880 240 -880 250 {lab=flat_lower}
C {lab_wire.sym} -880 240 0 0 {name=l17 lab=flat_lower}
N -880 0 -800 0 {lab=gate_flat}
C {lab_pin.sym} -800 0 2 0 {name=l18 lab=gate_flat}
N -940 -120 -940 -40 {lab=weight}
N -940 -40 -940 40 {lab=weight}
N -940 40 -940 120 {lab=weight}
N -940 120 -940 200 {lab=weight}
N -940 200 -940 280 {lab=weight}
N -940 -120 -940 -200 {lab=weight}
N -1000 -200 -940 -200 {lab=weight}
N -940 -200 -680 -200 {lab=weight}
N -680 -200 -680 -60 {lab=weight}
C {lab_pin.sym} -1000 -200 0 0 {name=l19 lab=weight}
C {pfet.sym} -380 -120 0 0 {name=N18 model=pmos_rvt l=21n nfin=1}
N -400 -120 -420 -120 {lab=weightb}
C {lab_pin.sym} -360 -120 2 0 {name=l20 lab=vdd}
C {pfet.sym} -380 -40 0 0 {name=N19 model=pmos_rvt l=21n nfin=1}
N -400 -40 -420 -40 {lab=weightb}
C {lab_pin.sym} -360 -40 2 0 {name=l21 lab=vdd}
C {nfet.sym} -380 40 0 0 {name=N20 model=nmos_rvt l=21n nfin=1}
N -400 40 -420 40 {lab=weightb}
C {lab_pin.sym} -360 40 2 0 {name=l22 lab=vss}
C {nfet.sym} -380 120 0 0 {name=N21 model=nmos_rvt l=21n nfin=1}
N -400 120 -420 120 {lab=weightb}
C {lab_pin.sym} -360 120 2 0 {name=l23 lab=vss}
C {nfet.sym} -380 200 0 0 {name=N22 model=nmos_rvt l=21n nfin=1}
N -400 200 -420 200 {lab=weightb}
C {lab_pin.sym} -360 200 2 0 {name=l24 lab=vss}
C {nfet.sym} -380 280 0 0 {name=N23 model=nmos_rvt l=21n nfin=1}
N -400 280 -420 280 {lab=weightb}
C {lab_pin.sym} -360 280 2 0 {name=l25 lab=vss}
C {lab_pin.sym} -360 -150 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -360 310 0 0 {name=l27 lab=vss}
N -360 -90 -360 -80 {lab=boost_pull}
N -360 -80 -360 -70 {lab=boost_pull}
C {lab_wire.sym} -360 -80 0 0 {name=l28 lab=boost_pull}
N -360 -10 -360 0 {lab=gate_boost}
N -360 0 -360 10 {lab=gate_boost}
N -360 70 -360 80 {lab=boost_upper}
N -360 80 -360 90 {lab=boost_upper}
C {lab_wire.sym} -360 80 0 0 {name=l29 lab=boost_upper}
N -360 150 -360 160 {lab=boost_middle}
N -360 160 -360 170 {lab=boost_middle}
C {lab_wire.sym} -360 160 0 0 {name=l30 lab=boost_middle}
N -360 230 -360 240 {lab=boost_lower}
N -360 240 -360 250 {lab=boost_lower}
C {lab_wire.sym} -360 240 0 0 {name=l31 lab=boost_lower}
N -360 0 -280 0 {lab=gate_boost}
C {lab_pin.sym} -280 0 2 0 {name=l32 lab=gate_boost}
N -420 -120 -420 -40 {lab=weightb}
N -420 -40 -420 -10 {lab=weightb}
N -420 -10 -420 40 {lab=weightb}
N -420 40 -420 120 {lab=weightb}
N -420 120 -420 200 {lab=weightb}
N -420 200 -420 280 {lab=weightb}
B 4 20 -380 1460 380 {dash=5 fill=false}
T {steered pairs} 30 -370 0 0 0.25 0.25 {}
C {nfet.sym} 580 270 0 0 {name=N24 model=nmos_lvt l=21n nfin=nf_tail}
T {tail always biased, 8 fins and 32 uA a unit} 640 290 0 0 0.15 0.15 {}
N 560 270 540 270 {lab=bias}
C {lab_pin.sym} 540 270 0 0 {name=l33 lab=bias}
C {lab_pin.sym} 600 300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 600 270 2 0 {name=l35 lab=vss}
C {nfet.sym} 380 130 0 0 {name=N25 model=nmos_slvt l=21n nfin=nf}
C {nfet.sym} 820 130 0 1 {name=N26 model=nmos_slvt l=21n nfin=nf}
T {steers the tail to the flat pair on a 0} 40 160 0 0 0.15 0.15 {}
T {and to the boost pair on a 1, slvt so the tail stays saturated while both conduct} 900 160 0 0 0.15 0.15 {}
N 360 130 340 130 {lab=gate_flat}
C {lab_pin.sym} 340 130 0 0 {name=l36 lab=gate_flat}
N 840 130 860 130 {lab=gate_boost}
C {lab_pin.sym} 860 130 2 0 {name=l37 lab=gate_boost}
C {lab_pin.sym} 400 130 2 0 {name=l38 lab=vss}
C {lab_pin.sym} 800 130 0 0 {name=l39 lab=vss}
N 400 160 400 200 {lab=tail}
N 400 200 600 200 {lab=tail}
N 600 200 800 200 {lab=tail}
N 800 200 800 160 {lab=tail}
N 600 200 600 240 {lab=tail}
C {lab_wire.sym} 600 200 0 0 {name=l40 lab=tail}
C {nfet.sym} 300 0 0 0 {name=N27 model=nmos_slvt l=21n nfin=nf}
C {nfet.sym} 500 0 0 1 {name=N28 model=nmos_slvt l=21n nfin=nf}
C {nfet.sym} 900 0 0 1 {name=N29 model=nmos_slvt l=21n nfin=nf}
C {nfet.sym} 700 0 0 0 {name=N30 model=nmos_slvt l=21n nfin=nf}
T {flat pair, same size as the boost pair} 260 -200 0 0 0.15 0.15 {}
T {boost pair} 740 -200 0 0 0.15 0.15 {}
N 280 0 260 0 {lab=fp}
C {lab_pin.sym} 260 0 0 0 {name=l41 lab=fp}
N 520 0 550 0 {lab=fn}
C {lab_pin.sym} 550 0 2 0 {name=l42 lab=fn}
N 680 0 650 0 {lab=bn}
C {lab_pin.sym} 650 0 0 0 {name=l43 lab=bn}
N 920 0 940 0 {lab=bp}
C {lab_pin.sym} 940 0 2 0 {name=l44 lab=bp}
C {lab_pin.sym} 320 0 2 0 {name=l45 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 720 0 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l48 lab=vss}
N 480 -30 480 -60 {lab=outp}
N 480 -60 600 -60 {lab=outp}
N 600 -60 720 -60 {lab=outp}
N 720 -60 720 -30 {lab=outp}
N 600 -60 600 -80 {lab=outp}
C {lab_pin.sym} 600 -80 0 0 {name=l49 lab=outp}
N 320 -30 320 -120 {lab=outn}
N 320 -120 600 -120 {lab=outn}
N 600 -120 880 -120 {lab=outn}
N 880 -120 880 -30 {lab=outn}
N 600 -120 600 -150 {lab=outn}
C {lab_pin.sym} 600 -150 0 0 {name=l50 lab=outn}
N 320 30 320 60 {lab=flat_source}
N 320 60 400 60 {lab=flat_source}
N 400 60 480 60 {lab=flat_source}
N 480 60 480 30 {lab=flat_source}
N 400 60 400 100 {lab=flat_source}
C {lab_wire.sym} 400 60 0 0 {name=l51 lab=flat_source}
N 720 30 720 60 {lab=boost_source}
N 720 60 800 60 {lab=boost_source}
N 800 60 880 60 {lab=boost_source}
N 880 60 880 30 {lab=boost_source}
N 800 60 800 100 {lab=boost_source}
C {lab_wire.sym} 800 60 0 0 {name=l52 lab=boost_source}
B 4 -1150 440 1170 680 {dash=5 fill=false}
T {wire loads} -1140 450 0 0 0.25 0.25 {}
C {capa.sym} -1050 560 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -1050 530 0 0 {name=l53 lab=weightb}
C {lab_pin.sym} -1050 590 0 0 {name=l54 lab=vss}
C {capa.sym} -890 560 0 0 {name=Cw7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -890 530 0 0 {name=l55 lab=gate_flat}
C {lab_pin.sym} -890 590 0 0 {name=l56 lab=vss}
C {capa.sym} -730 560 0 0 {name=Cw8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -730 530 0 0 {name=l57 lab=gate_boost}
C {lab_pin.sym} -730 590 0 0 {name=l58 lab=vss}
C {capa.sym} -570 560 0 0 {name=Cw9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -570 530 0 0 {name=l59 lab=flat_pull}
C {lab_pin.sym} -570 590 0 0 {name=l60 lab=vss}
C {capa.sym} -410 560 0 0 {name=Cw10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -410 530 0 0 {name=l61 lab=flat_upper}
C {lab_pin.sym} -410 590 0 0 {name=l62 lab=vss}
C {capa.sym} -250 560 0 0 {name=Cw11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -250 530 0 0 {name=l63 lab=flat_middle}
C {lab_pin.sym} -250 590 0 0 {name=l64 lab=vss}
C {capa.sym} -90 560 0 0 {name=Cw12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -90 530 0 0 {name=l65 lab=flat_lower}
C {lab_pin.sym} -90 590 0 0 {name=l66 lab=vss}
C {capa.sym} 70 560 0 0 {name=Cw13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 70 530 0 0 {name=l67 lab=boost_pull}
C {lab_pin.sym} 70 590 0 0 {name=l68 lab=vss}
C {capa.sym} 230 560 0 0 {name=Cw14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 230 530 0 0 {name=l69 lab=boost_upper}
C {lab_pin.sym} 230 590 0 0 {name=l70 lab=vss}
C {capa.sym} 390 560 0 0 {name=Cw15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 390 530 0 0 {name=l71 lab=boost_middle}
C {lab_pin.sym} 390 590 0 0 {name=l72 lab=vss}
C {capa.sym} 550 560 0 0 {name=Cw16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 550 530 0 0 {name=l73 lab=boost_lower}
C {lab_pin.sym} 550 590 0 0 {name=l74 lab=vss}
C {capa.sym} 710 560 0 0 {name=Cw17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 710 530 0 0 {name=l75 lab=tail}
C {lab_pin.sym} 710 590 0 0 {name=l76 lab=vss}
C {capa.sym} 870 560 0 0 {name=Cw18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 870 530 0 0 {name=l77 lab=flat_source}
C {lab_pin.sym} 870 590 0 0 {name=l78 lab=vss}
C {capa.sym} 1030 560 0 0 {name=Cw19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1030 530 0 0 {name=l79 lab=boost_source}
C {lab_pin.sym} 1030 590 0 0 {name=l80 lab=vss}
