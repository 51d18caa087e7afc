v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 140 250 0 0 {name=p6 lab=inp}
C {ipin.sym} 680 250 2 0 {name=p7 lab=inn}
C {opin.sym} 720 190 0 0 {name=p8 lab=outp}
C {opin.sym} 100 190 2 0 {name=p9 lab=outn}
C {ipin.sym} 1260 740 0 0 {name=p5 lab=gain4}
C {ipin.sym} 940 740 0 0 {name=p4 lab=gain3}
C {ipin.sym} 620 740 0 0 {name=p3 lab=gain2}
C {ipin.sym} 300 740 0 0 {name=p2 lab=gain1}
C {ipin.sym} -20 740 0 0 {name=p1 lab=gain0}
C {ipin.sym} 0 -150 0 0 {name=p10 lab=en}
C {ipin.sym} 320 -270 0 0 {name=p11 lab=ibias}
C {iopin.sym} -40 -380 0 0 {name=p12 lab=vdd}
C {iopin.sym} -40 -350 0 0 {name=p13 lab=vss}
T {vga: degenerated pair with binary-weighted gain banks} -60 -520 0 0 0.4 0.4 {}
B 4 -60 -420 760 -20 {dash=5}
T {bias} -40 -410 0 0 0.3 0.3 {}
C {pfet.sym} 100 -210 0 0 {name=N3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 -240 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -210 2 0 {name=l2 lab=vdd}
T {enable inverter} 30 -290 0 0 0.15 0.15 {}
C {nfet.sym} 100 -90 0 0 {name=N4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 -60 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 -90 2 0 {name=l4 lab=vss}
T {enable inverter} 30 -40 0 0 0.15 0.15 {}
N 80 -210 60 -210 {lab=en}
N 60 -210 60 -150 {lab=en}
N 60 -150 60 -90 {lab=en}
N 60 -90 80 -90 {lab=en}
N 0 -150 60 -150 {lab=en}
N 120 -180 120 -150 {lab=enb}
N 120 -150 120 -120 {lab=enb}
N 120 -150 280 -150 {lab=enb}
C {lab_wire.sym} 200 -150 0 0 {name=l5 lab=enb}
C {nfet.sym} 300 -150 0 0 {name=N2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 320 -120 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -150 2 0 {name=l7 lab=vss}
T {idle pull-down of the tail gates} 220 -80 0 0 0.15 0.15 {}
C {nfet.sym} 500 -150 0 0 {name=N1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 520 -120 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 520 -150 2 0 {name=l9 lab=vss}
T {diode for the 20 uA input} 580 -170 0 0 0.15 0.15 {}
N 320 -180 320 -210 {lab=ibias}
N 320 -210 460 -210 {lab=ibias}
N 460 -210 520 -210 {lab=ibias}
N 520 -210 520 -180 {lab=ibias}
N 460 -210 460 -150 {lab=ibias}
N 460 -150 480 -150 {lab=ibias}
N 320 -210 320 -270 {lab=ibias}
B 4 -60 20 960 520 {dash=5}
T {degenerated pair} -40 30 0 0 0.3 0.3 {}
C {res.sym} 220 130 0 0 {name=R27 value="\{320*rscale\}"}
C {lab_pin.sym} 220 100 0 0 {name=l10 lab=vdd}
T {matches R26} 100 70 0 0 0.15 0.15 {}
C {nfet.sym} 200 250 0 0 {name=N8 model=nmos_slvt l=21n nfin=160}
C {lab_pin.sym} 220 250 2 0 {name=l11 lab=vss}
N 220 160 220 190 {lab=outn}
N 220 190 220 220 {lab=outn}
N 220 190 100 190 {lab=outn}
N 140 250 180 250 {lab=inp}
C {res.sym} 600 130 0 0 {name=R26 value="\{320*rscale\}"}
C {lab_pin.sym} 600 100 0 0 {name=l12 lab=vdd}
T {load, 0.16 V drop sets the CTLE input common mode} 660 70 0 0 0.15 0.15 {}
C {nfet.sym} 620 250 0 1 {name=N9 model=nmos_slvt l=21n nfin=160}
C {lab_pin.sym} 600 250 0 0 {name=l13 lab=vss}
T {matches N8} 680 290 0 0 0.15 0.15 {}
N 600 160 600 190 {lab=outp}
N 600 190 600 220 {lab=outp}
N 600 190 720 190 {lab=outp}
N 640 250 680 250 {lab=inn}
C {res.sym} 410 310 1 0 {name=R3 value="\{1.4k*rscale\}"}
T {degeneration at code 0} 340 340 0 0 0.15 0.15 {}
N 220 280 220 310 {lab=srcp}
N 220 310 220 340 {lab=srcp}
N 220 310 380 310 {lab=srcp}
C {lab_wire.sym} 300 310 0 0 {name=l14 lab=srcp}
N 600 280 600 310 {lab=srcn}
N 600 310 600 340 {lab=srcn}
N 440 310 600 310 {lab=srcn}
C {lab_wire.sym} 540 310 0 0 {name=l15 lab=srcn}
C {nfet.sym} 200 370 0 0 {name=N10 model=nmos_lvt l=21n nfin=100}
C {lab_pin.sym} 180 370 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 220 400 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 370 2 0 {name=l18 lab=vss}
C {nfet.sym} 620 370 0 1 {name=N11 model=nmos_lvt l=21n nfin=100}
C {lab_pin.sym} 640 370 2 0 {name=l19 lab=ibias}
C {lab_pin.sym} 600 400 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 600 370 0 0 {name=l21 lab=vss}
T {matches N10} 700 400 0 0 0.15 0.15 {}
T {wide for a high gm/I against the top-code degeneration} -40 450 0 0 0.15 0.15 {}
T {25 x 20 uA, split tail so the degeneration carries no DC} -40 480 0 0 0.15 0.15 {}
B 4 -60 560 1560 880 {dash=5}
T {gain banks} -40 570 0 0 0.3 0.3 {}
T {One vga_gain_bit a gain bit. Its switch fins and its resistor divider double from bit to bit} -40 600 0 0 0.2 0.2 {}
C {vga_gain_bit.sym} 100 740 0 0 {name=xgain0 fins=4 weight=2}
N -20 740 20 740 {lab=gain0}
C {lab_pin.sym} 180 680 2 0 {name=l22 lab=srcp}
C {lab_pin.sym} 180 720 2 0 {name=l23 lab=srcn}
C {lab_pin.sym} 180 760 2 0 {name=l24 lab=outp}
C {lab_pin.sym} 180 800 2 0 {name=l25 lab=outn}
C {lab_pin.sym} 100 640 2 0 {name=l26 lab=vdd}
C {lab_pin.sym} 100 840 2 0 {name=l27 lab=vss}
C {vga_gain_bit.sym} 420 740 0 0 {name=xgain1 fins=8 weight=4}
N 300 740 340 740 {lab=gain1}
C {lab_pin.sym} 500 680 2 0 {name=l28 lab=srcp}
C {lab_pin.sym} 500 720 2 0 {name=l29 lab=srcn}
C {lab_pin.sym} 500 760 2 0 {name=l30 lab=outp}
C {lab_pin.sym} 500 800 2 0 {name=l31 lab=outn}
C {lab_pin.sym} 420 640 2 0 {name=l32 lab=vdd}
C {lab_pin.sym} 420 840 2 0 {name=l33 lab=vss}
C {vga_gain_bit.sym} 740 740 0 0 {name=xgain2 fins=16 weight=8}
N 620 740 660 740 {lab=gain2}
C {lab_pin.sym} 820 680 2 0 {name=l34 lab=srcp}
C {lab_pin.sym} 820 720 2 0 {name=l35 lab=srcn}
C {lab_pin.sym} 820 760 2 0 {name=l36 lab=outp}
C {lab_pin.sym} 820 800 2 0 {name=l37 lab=outn}
C {lab_pin.sym} 740 640 2 0 {name=l38 lab=vdd}
C {lab_pin.sym} 740 840 2 0 {name=l39 lab=vss}
C {vga_gain_bit.sym} 1060 740 0 0 {name=xgain3 fins=32 weight=16}
N 940 740 980 740 {lab=gain3}
C {lab_pin.sym} 1140 680 2 0 {name=l40 lab=srcp}
C {lab_pin.sym} 1140 720 2 0 {name=l41 lab=srcn}
C {lab_pin.sym} 1140 760 2 0 {name=l42 lab=outp}
C {lab_pin.sym} 1140 800 2 0 {name=l43 lab=outn}
C {lab_pin.sym} 1060 640 2 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1060 840 2 0 {name=l45 lab=vss}
C {vga_gain_bit.sym} 1380 740 0 0 {name=xgain4 fins=64 weight=32}
N 1260 740 1300 740 {lab=gain4}
C {lab_pin.sym} 1460 680 2 0 {name=l46 lab=srcp}
C {lab_pin.sym} 1460 720 2 0 {name=l47 lab=srcn}
C {lab_pin.sym} 1460 760 2 0 {name=l48 lab=outp}
C {lab_pin.sym} 1460 800 2 0 {name=l49 lab=outn}
C {lab_pin.sym} 1380 640 2 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1380 840 2 0 {name=l51 lab=vss}
B 4 -60 920 760 1120 {dash=5}
T {wire loads} -40 930 0 0 0.3 0.3 {}
C {capa.sym} 0 1030 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1000 0 0 {name=l52 lab=outp}
C {lab_pin.sym} 0 1060 0 0 {name=l53 lab=vss}
C {capa.sym} 160 1030 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 1000 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 160 1060 0 0 {name=l55 lab=vss}
C {capa.sym} 320 1030 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 1000 0 0 {name=l56 lab=srcp}
C {lab_pin.sym} 320 1060 0 0 {name=l57 lab=vss}
C {capa.sym} 480 1030 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 1000 0 0 {name=l58 lab=srcn}
C {lab_pin.sym} 480 1060 0 0 {name=l59 lab=vss}
C {capa.sym} 640 1030 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 1000 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 640 1060 0 0 {name=l61 lab=vss}
