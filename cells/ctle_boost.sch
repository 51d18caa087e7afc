v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_boost: degenerated pair with three zero sections, the boost path} -600 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 20 0 0 {name=p2 lab=inn}
C {opin.sym} -600 40 0 0 {name=p3 lab=outp}
C {opin.sym} -600 60 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 80 0 0 {name=p5 lab=en}
C {ipin.sym} -600 100 0 0 {name=p6 lab=ibias}
C {iopin.sym} -600 120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 140 0 0 {name=p8 lab=vss}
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
T {20 uA at about 4 uA a fin, the tail density} 60 60 0 0 0.15 0.15 {}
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
B 4 -120 290 1000 970 {dash=5 fill=false}
T {degenerated pair} -110 300 0 0 0.25 0.25 {}
C {nfet.sym} 0 850 0 0 {name=N6 model=nmos_lvt l=21n nfin=100}
C {nfet.sym} 240 850 0 1 {name=N7 model=nmos_lvt l=21n nfin=100}
T {split tail, 20x the diode} 380 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 880 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 880 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 850 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 850 0 0 {name=l18 lab=vss}
N -20 850 -40 850 {lab=bias}
N -40 850 -40 920 {lab=bias}
N -40 920 120 920 {lab=bias}
N 120 920 280 920 {lab=bias}
N 280 920 280 850 {lab=bias}
N 280 850 260 850 {lab=bias}
C {lab_pin.sym} 120 920 0 0 {name=l19 lab=bias}
C {res.sym} 220 400 0 0 {name=R1 value="\{400*rscale\}"}
C {res.sym} 20 400 0 0 {name=R2 value="\{400*rscale\}"}
T {load, I x R = 160 mV sets the output common mode} 380 370 0 0 0.15 0.15 {}
N 20 370 20 340 {lab=vdd}
N 20 340 120 340 {lab=vdd}
N 120 340 220 340 {lab=vdd}
N 220 340 220 370 {lab=vdd}
C {lab_pin.sym} 120 340 0 0 {name=l20 lab=vdd}
C {nfet.sym} 0 500 0 0 {name=N8 model=nmos_slvt l=21n nfin=96}
C {nfet.sym} 240 500 0 1 {name=N9 model=nmos_slvt l=21n nfin=96}
T {slvt for source headroom at 0.665 V, 4 uA a fin for gm/Id near 14} 380 480 0 0 0.15 0.15 {}
N 20 430 20 450 {lab=outn}
N 20 450 20 470 {lab=outn}
N 20 450 -60 450 {lab=outn}
C {lab_pin.sym} -60 450 0 0 {name=l21 lab=outn}
N 220 430 220 450 {lab=outp}
N 220 450 220 470 {lab=outp}
N 220 450 300 450 {lab=outp}
C {lab_pin.sym} 300 450 2 0 {name=l22 lab=outp}
N -20 500 -60 500 {lab=inp}
C {lab_pin.sym} -60 500 0 0 {name=l23 lab=inp}
N 260 500 300 500 {lab=inn}
C {lab_pin.sym} 300 500 2 0 {name=l24 lab=inn}
C {lab_pin.sym} 20 500 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l26 lab=vss}
N 20 530 20 580 {lab=sp}
N 20 580 20 640 {lab=sp}
N 20 640 20 700 {lab=sp}
N 20 700 20 760 {lab=sp}
N 20 760 20 820 {lab=sp}
C {lab_wire.sym} 20 580 0 0 {name=l27 lab=sp}
N 220 530 220 580 {lab=sn}
N 220 580 220 640 {lab=sn}
N 220 640 220 700 {lab=sn}
N 220 700 220 760 {lab=sn}
N 220 760 220 820 {lab=sn}
C {lab_wire.sym} 220 580 0 0 {name=l28 lab=sn}
C {res.sym} 120 580 3 0 {name=R3 value="\{1333*rscale\}"}
N 20 580 90 580 {lab=sp}
N 150 580 220 580 {lab=sn}
T {DC degeneration, gm Rs/2 near 4} 380 570 0 0 0.15 0.15 {}
C {res.sym} 70 640 3 0 {name=R4 value="\{2000*rscale\}"}
C {capa.sym} 170 640 3 0 {name=C1 value="\{0.16p*cscale\}"}
N 20 640 40 640 {lab=sp}
N 100 640 120 640 {lab=zero1}
N 120 640 140 640 {lab=zero1}
C {lab_wire.sym} 120 640 0 0 {name=l29 lab=zero1}
N 200 640 220 640 {lab=sn}
T {lowest zero, near 0.5 GHz} 380 630 0 0 0.15 0.15 {}
C {res.sym} 70 700 3 0 {name=R5 value="\{800*rscale\}"}
C {capa.sym} 170 700 3 0 {name=C2 value="\{0.115p*cscale\}"}
N 20 700 40 700 {lab=sp}
N 100 700 120 700 {lab=zero2}
N 120 700 140 700 {lab=zero2}
C {lab_wire.sym} 120 700 0 0 {name=l30 lab=zero2}
N 200 700 220 700 {lab=sn}
T {middle zero, near 1.7 GHz} 380 690 0 0 0.15 0.15 {}
C {res.sym} 70 760 3 0 {name=R6 value="\{150*rscale\}"}
C {capa.sym} 170 760 3 0 {name=C3 value="\{0.19p*cscale\}"}
N 20 760 40 760 {lab=sp}
N 100 760 120 760 {lab=zero3}
N 120 760 140 760 {lab=zero3}
C {lab_wire.sym} 120 760 0 0 {name=l31 lab=zero3}
N 200 760 220 760 {lab=sn}
T {top zero, near 5.5 GHz} 380 750 0 0 0.15 0.15 {}
B 4 -120 1050 1560 1270 {dash=5 fill=false}
T {wire loads} -110 1060 0 0 0.25 0.25 {}
C {capa.sym} 0 1170 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1140 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 0 1200 0 0 {name=l33 lab=vss}
C {capa.sym} 160 1170 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 1140 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 160 1200 0 0 {name=l35 lab=vss}
C {capa.sym} 320 1170 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 1140 0 0 {name=l36 lab=sp}
C {lab_pin.sym} 320 1200 0 0 {name=l37 lab=vss}
C {capa.sym} 480 1170 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 1140 0 0 {name=l38 lab=sn}
C {lab_pin.sym} 480 1200 0 0 {name=l39 lab=vss}
C {capa.sym} 640 1170 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 1140 0 0 {name=l40 lab=bias}
C {lab_pin.sym} 640 1200 0 0 {name=l41 lab=vss}
C {capa.sym} 800 1170 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 1140 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 800 1200 0 0 {name=l43 lab=vss}
C {capa.sym} 960 1170 0 0 {name=Cw7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 1140 0 0 {name=l44 lab=zero1}
C {lab_pin.sym} 960 1200 0 0 {name=l45 lab=vss}
C {capa.sym} 1120 1170 0 0 {name=Cw8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 1140 0 0 {name=l46 lab=zero2}
C {lab_pin.sym} 1120 1200 0 0 {name=l47 lab=vss}
C {capa.sym} 1280 1170 0 0 {name=Cw9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 1140 0 0 {name=l48 lab=zero3}
C {lab_pin.sym} 1280 1200 0 0 {name=l49 lab=vss}
B 4 -10 615 1000 785 {dash=5 fill=false}
T {zero sections} 760 625 0 0 0.25 0.25 {}
