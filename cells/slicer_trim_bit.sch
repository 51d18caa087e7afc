v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -40 150 0 0 {name=p1 lab=bit}
C {ipin.sym} -120 360 0 0 {name=p5 lab=sign}
C {ipin.sym} -120 390 0 0 {name=p6 lab=sign_b}
C {iopin.sym} 720 460 0 0 {name=p4 lab=intp}
C {iopin.sym} 720 20 0 0 {name=p2 lab=intn}
C {iopin.sym} 720 320 0 0 {name=p3 lab=tail}
C {iopin.sym} -120 420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -120 450 0 0 {name=p8 lab=vss}
T {slicer_trim_bit: one bit of the offset trim, for both signs} -160 -200 0 0 0.4 0.4 {}
T {top is the fin count of NVp and NVn, twice fins, and fins doubles from bit to bit} -160 -150 0 0 0.2 0.2 {}
B 4 -160 -100 300 280 {dash=5}
T {bit inverter} -140 -90 0 0 0.3 0.3 {}
N -40 150 60 150 {lab=bit}
C {pfet.sym} 100 100 0 0 {name=NI model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 100 2 0 {name=l2 lab=vdd}
C {nfet.sym} 100 200 0 0 {name=NJ model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 200 2 0 {name=l4 lab=vss}
N 80 100 60 100 {lab=bit}
N 60 100 60 150 {lab=bit}
N 60 150 60 200 {lab=bit}
N 60 200 80 200 {lab=bit}
N 120 130 120 150 {lab=bit_b}
N 120 150 120 170 {lab=bit_b}
N 120 150 210 150 {lab=bit_b}
N 210 150 240 150 {lab=bit_b}
C {lab_wire.sym} 170 150 0 0 {name=l5 lab=bit_b}
C {capa.sym} 210 120 2 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 210 90 0 0 {name=l6 lab=vss}
N 240 150 240 100 {lab=bit_b}
N 240 100 340 100 {lab=bit_b}
N 240 150 240 320 {lab=bit_b}
N 240 320 340 320 {lab=bit_b}
N 240 320 240 540 {lab=bit_b}
N 240 540 340 540 {lab=bit_b}
N 240 540 240 760 {lab=bit_b}
N 240 760 340 760 {lab=bit_b}
B 4 320 -100 1000 380 {dash=5}
T {positive step, current into intn} 340 -90 0 0 0.3 0.3 {}
C {pfet.sym} 360 100 0 0 {name=NAp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 380 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 380 100 2 0 {name=l8 lab=vdd}
C {pfet.sym} 360 200 0 0 {name=NBp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 340 200 0 0 {name=l9 lab=sign_b}
C {lab_pin.sym} 380 200 2 0 {name=l10 lab=vdd}
N 380 130 380 150 {lab=selp_mid}
N 380 150 380 170 {lab=selp_mid}
N 380 150 460 150 {lab=selp_mid}
C {lab_wire.sym} 430 150 0 0 {name=l11 lab=selp_mid}
C {capa.sym} 460 180 0 0 {name=CWp1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 210 2 0 {name=l12 lab=vss}
C {nfet.sym} 360 320 0 0 {name=NCp model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 380 350 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 380 320 2 0 {name=l14 lab=vss}
C {nfet.sym} 540 320 0 0 {name=NDp model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 320 0 0 {name=l15 lab=sign_b}
C {lab_pin.sym} 560 350 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 560 320 2 0 {name=l17 lab=vss}
N 380 230 380 260 {lab=selp}
N 380 260 380 290 {lab=selp}
N 380 260 560 260 {lab=selp}
N 560 260 560 290 {lab=selp}
N 560 260 620 260 {lab=selp}
N 620 260 680 260 {lab=selp}
C {lab_wire.sym} 470 260 0 0 {name=l18 lab=selp}
C {capa.sym} 620 230 2 0 {name=CWp2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 620 200 0 0 {name=l19 lab=vss}
C {nfet.sym} 700 80 0 0 {name=NVp model=nmos_lvt l=21n nfin=top}
C {lab_pin.sym} 720 80 2 0 {name=l20 lab=vss}
C {nfet.sym} 700 170 0 0 {name=NWp model=nmos_lvt l=21n nfin=fins}
C {lab_pin.sym} 720 170 2 0 {name=l21 lab=vss}
C {nfet.sym} 700 260 0 0 {name=NXp model=nmos_lvt l=21n nfin=fins}
C {lab_pin.sym} 720 260 2 0 {name=l22 lab=vss}
N 680 80 660 80 {lab=vdd}
N 660 80 660 170 {lab=vdd}
N 660 170 680 170 {lab=vdd}
C {lab_pin.sym} 660 80 0 0 {name=l23 lab=vdd}
N 720 110 720 125 {lab=trimp_top}
N 720 125 720 140 {lab=trimp_top}
N 720 125 820 125 {lab=trimp_top}
C {lab_wire.sym} 790 125 0 0 {name=l24 lab=trimp_top}
C {capa.sym} 820 155 0 0 {name=CWp3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 820 185 2 0 {name=l25 lab=vss}
N 720 200 720 215 {lab=trimp_bottom}
N 720 215 720 230 {lab=trimp_bottom}
N 720 215 820 215 {lab=trimp_bottom}
C {lab_wire.sym} 790 215 0 0 {name=l26 lab=trimp_bottom}
C {capa.sym} 820 245 0 0 {name=CWp4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 820 275 2 0 {name=l27 lab=vss}
N 720 50 720 20 {lab=intn}
N 720 290 720 320 {lab=tail}
T {three in series a bit, switched at the bottom. The upper two stay on with every code, so their nodes load intp and intn alike, and the top one has twice the fins, so a stack conducts about 0.4 of its switch} 1040 50 0 0 0.15 0.15 {}
B 4 320 400 1000 820 {dash=5}
T {negative step, current into intp} 340 410 0 0 0.3 0.3 {}
C {pfet.sym} 360 540 0 0 {name=NAn model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 380 510 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 380 540 2 0 {name=l29 lab=vdd}
C {pfet.sym} 360 640 0 0 {name=NBn model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 340 640 0 0 {name=l30 lab=sign}
C {lab_pin.sym} 380 640 2 0 {name=l31 lab=vdd}
N 380 570 380 590 {lab=seln_mid}
N 380 590 380 610 {lab=seln_mid}
N 380 590 460 590 {lab=seln_mid}
C {lab_wire.sym} 430 590 0 0 {name=l32 lab=seln_mid}
C {capa.sym} 460 620 0 0 {name=CWn1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 650 2 0 {name=l33 lab=vss}
C {nfet.sym} 360 760 0 0 {name=NCn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 380 790 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 380 760 2 0 {name=l35 lab=vss}
C {nfet.sym} 540 760 0 0 {name=NDn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 760 0 0 {name=l36 lab=sign}
C {lab_pin.sym} 560 790 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 560 760 2 0 {name=l38 lab=vss}
N 380 670 380 700 {lab=seln}
N 380 700 380 730 {lab=seln}
N 380 700 560 700 {lab=seln}
N 560 700 560 730 {lab=seln}
N 560 700 620 700 {lab=seln}
N 620 700 680 700 {lab=seln}
C {lab_wire.sym} 470 700 0 0 {name=l39 lab=seln}
C {capa.sym} 620 670 2 0 {name=CWn2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 620 640 0 0 {name=l40 lab=vss}
C {nfet.sym} 700 520 0 0 {name=NVn model=nmos_lvt l=21n nfin=top}
C {lab_pin.sym} 720 520 2 0 {name=l41 lab=vss}
C {nfet.sym} 700 610 0 0 {name=NWn model=nmos_lvt l=21n nfin=fins}
C {lab_pin.sym} 720 610 2 0 {name=l42 lab=vss}
C {nfet.sym} 700 700 0 0 {name=NXn model=nmos_lvt l=21n nfin=fins}
C {lab_pin.sym} 720 700 2 0 {name=l43 lab=vss}
N 680 520 660 520 {lab=vdd}
N 660 520 660 610 {lab=vdd}
N 660 610 680 610 {lab=vdd}
C {lab_pin.sym} 660 520 0 0 {name=l44 lab=vdd}
N 720 550 720 565 {lab=trimn_top}
N 720 565 720 580 {lab=trimn_top}
N 720 565 820 565 {lab=trimn_top}
C {lab_wire.sym} 790 565 0 0 {name=l45 lab=trimn_top}
C {capa.sym} 820 595 0 0 {name=CWn3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 820 625 2 0 {name=l46 lab=vss}
N 720 640 720 655 {lab=trimn_bottom}
N 720 655 720 670 {lab=trimn_bottom}
N 720 655 820 655 {lab=trimn_bottom}
C {lab_wire.sym} 790 655 0 0 {name=l47 lab=trimn_bottom}
C {capa.sym} 820 685 0 0 {name=CWn4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 820 715 2 0 {name=l48 lab=vss}
N 720 490 720 460 {lab=intp}
N 720 730 720 760 {lab=tail}
C {lab_pin.sym} 720 760 0 0 {name=l49 lab=tail}
