v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia} -1200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -1200 0 0 0 {name=p1 lab=in}
C {opin.sym} 1680 0 0 0 {name=p2 lab=out}
C {ipin.sym} -120 600 0 0 {name=p3 lab=en}
C {iopin.sym} -1200 600 0 0 {name=p4 lab=vdd}
C {iopin.sym} -1200 630 0 0 {name=p5 lab=vss}
B 4 -160 -330 1760 360 {dash=5 fill=false}
T {amplifier} -150 -322 0 0 0.3 0.3 {}
C {pfet.sym} 0 -70 0 0 {name=N1p model=pmos_slvt l=21n nfin=176}
C {lab_pin.sym} 20 -70 2 0 {name=l1 lab=vdd}
C {nfet.sym} 0 70 0 0 {name=N1n model=nmos_slvt l=21n nfin=176}
C {lab_pin.sym} 20 70 2 0 {name=l2 lab=vss}
C {pfet.sym} 240 -70 0 0 {name=N1lp model=pmos_slvt l=21n nfin=36}
C {lab_pin.sym} 260 -70 2 0 {name=l3 lab=vdd}
C {nfet.sym} 240 70 0 0 {name=N1ln model=nmos_slvt l=21n nfin=36}
C {lab_pin.sym} 260 70 2 0 {name=l4 lab=vss}
C {pfet.sym} 480 -70 0 0 {name=N2p model=pmos_slvt l=21n nfin=64}
C {lab_pin.sym} 500 -70 2 0 {name=l5 lab=vdd}
C {nfet.sym} 480 70 0 0 {name=N2n model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 500 70 2 0 {name=l6 lab=vss}
C {pfet.sym} 720 -70 0 0 {name=N2lp model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 740 -70 2 0 {name=l7 lab=vdd}
C {nfet.sym} 720 70 0 0 {name=N2ln model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 740 70 2 0 {name=l8 lab=vss}
C {pfet.sym} 960 -70 0 0 {name=N3p model=pmos_slvt l=21n nfin=88}
C {lab_pin.sym} 980 -70 2 0 {name=l9 lab=vdd}
C {nfet.sym} 960 70 0 0 {name=N3n model=nmos_slvt l=21n nfin=88}
C {lab_pin.sym} 980 70 2 0 {name=l10 lab=vss}
C {pfet.sym} 1200 -70 0 0 {name=N3lp model=pmos_slvt l=21n nfin=20}
C {lab_pin.sym} 1220 -70 2 0 {name=l11 lab=vdd}
C {nfet.sym} 1200 70 0 0 {name=N3ln model=nmos_slvt l=21n nfin=20}
C {lab_pin.sym} 1220 70 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 1220 -140 2 0 {name=l13 lab=vp}
C {lab_pin.sym} 1220 140 2 0 {name=l14 lab=vss}
C {lab_wire.sym} 100 0 0 0 {name=l15 lab=o1}
C {lab_wire.sym} 580 0 0 0 {name=l16 lab=o2}
T {equal fins to the nmos put the trip point near vdd/2} -40 -180 0 0 0.15 0.15 {}
T {equal fins to the nmos put the trip point near vdd/2} 440 -180 0 0 0.15 0.15 {}
T {equal fins to the nmos put the trip point near vdd/2} 920 -180 0 0 0.15 0.15 {}
T {input stage carries most of the current because its gm sets the noise} -40 160 0 0 0.15 0.15 {}
T {diode load fixes the stage gain as a fin ratio over corners} 200 190 0 0 0.15 0.15 {}
T {gain of four against its load, small to keep the o1 pole high} 440 220 0 0 0.15 0.15 {}
T {diode load fixes the stage gain as a fin ratio over corners} 680 160 0 0 0.15 0.15 {}
T {output stage sized to drive R_F and the s2d followers} 920 190 0 0 0.15 0.15 {}
T {diode load fixes the stage gain as a fin ratio over corners} 1160 220 0 0 0.15 0.15 {}
C {res.sym} 1560 250 0 0 {name=RF value="\{1.6k*rscale\}"}
T {feedback resistor, 1.6k keeps Z_T above 1.2k at the fast corners} 1180 290 0 0 0.15 0.15 {}
B 4 -1060 -120 -200 260 {dash=5 fill=false}
T {input damper} -1050 -112 0 0 0.25 0.25 {}
C {res.sym} -1000 60 0 0 {name=RD value="\{70*rscale\}"}
C {capa.sym} -1000 150 0 0 {name=CD value="\{100f*cscale\}"}
C {lab_wire.sym} -1000 105 0 0 {name=l17 lab=damp}
C {lab_pin.sym} -1000 180 0 0 {name=l18 lab=vss}
T {series RC to vss damps the bond wire and pad antiresonance near 36 GHz} -980 40 0 0 0.15 0.15 {}
T {no C_F: with the damper in place it only took in-band peaking away from the slow corners} -980 140 0 0 0.15 0.15 {}
B 4 -160 420 1100 820 {dash=5 fill=false}
T {idle} -150 428 0 0 0.3 0.3 {}
C {pfet.sym} 0 530 0 0 {name=NIenp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 530 2 0 {name=l19 lab=vdd}
C {nfet.sym} 0 670 0 0 {name=NIenn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 670 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l22 lab=vss}
C {pfet.sym} 360 530 0 0 {name=Nhead model=pmos_lvt l=21n nfin=800}
C {lab_pin.sym} 380 530 2 0 {name=l23 lab=vdd}
C {nfet.sym} 660 670 0 0 {name=Nshunt model=nmos_slvt l=21n nfin=24}
C {lab_pin.sym} 680 670 2 0 {name=l24 lab=vss}
C {lab_wire.sym} 140 600 0 0 {name=l25 lab=en_b}
C {lab_pin.sym} 380 500 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 380 560 0 0 {name=l27 lab=vp}
C {lab_pin.sym} 680 640 0 0 {name=l28 lab=in}
C {lab_pin.sym} 680 700 0 0 {name=l29 lab=vss}
T {lvt header, cuts every path from vdd so R_F carries nothing in idle} 400 460 0 0 0.15 0.15 {}
T {holds the input low in idle with 150 uA of light on} 700 730 0 0 0.15 0.15 {}
B 4 -160 860 700 1060 {dash=5 fill=false}
T {wire loads} -150 868 0 0 0.25 0.25 {}
C {capa.sym} -20 970 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -20 940 0 0 {name=l30 lab=out}
C {lab_pin.sym} -20 1000 0 0 {name=l31 lab=vss}
C {capa.sym} 100 970 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 100 940 0 0 {name=l32 lab=o1}
C {lab_pin.sym} 100 1000 0 0 {name=l33 lab=vss}
C {capa.sym} 220 970 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 220 940 0 0 {name=l34 lab=o2}
C {lab_pin.sym} 220 1000 0 0 {name=l35 lab=vss}
C {capa.sym} 340 970 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 340 940 0 0 {name=l36 lab=vp}
C {lab_pin.sym} 340 1000 0 0 {name=l37 lab=vss}
C {capa.sym} 460 970 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 940 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 460 1000 0 0 {name=l39 lab=vss}
C {capa.sym} 580 970 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 580 940 0 0 {name=l40 lab=damp}
C {lab_pin.sym} 580 1000 0 0 {name=l41 lab=vss}
N 20 -40 20 0 {lab=o1}
N 20 0 20 40 {lab=o1}
N -40 -70 -20 -70 {lab=in}
N -40 -70 -40 0 {lab=in}
N -40 0 -40 70 {lab=in}
N -40 70 -20 70 {lab=in}
N 20 -140 20 -100 {lab=vp}
N 20 100 20 140 {lab=vss}
N 20 0 100 0 {lab=o1}
N 100 0 200 0 {lab=o1}
N 260 -40 260 0 {lab=o1}
N 260 0 260 40 {lab=o1}
N 200 -70 220 -70 {lab=o1}
N 200 -70 200 0 {lab=o1}
N 200 0 200 70 {lab=o1}
N 200 70 220 70 {lab=o1}
N 260 -140 260 -100 {lab=vp}
N 260 100 260 140 {lab=vss}
N 200 0 260 0 {lab=o1}
N 260 0 440 0 {lab=o1}
N 500 -40 500 0 {lab=o2}
N 500 0 500 40 {lab=o2}
N 440 -70 460 -70 {lab=o1}
N 440 -70 440 0 {lab=o1}
N 440 0 440 70 {lab=o1}
N 440 70 460 70 {lab=o1}
N 500 -140 500 -100 {lab=vp}
N 500 100 500 140 {lab=vss}
N 500 0 580 0 {lab=o2}
N 580 0 680 0 {lab=o2}
N 740 -40 740 0 {lab=o2}
N 740 0 740 40 {lab=o2}
N 680 -70 700 -70 {lab=o2}
N 680 -70 680 0 {lab=o2}
N 680 0 680 70 {lab=o2}
N 680 70 700 70 {lab=o2}
N 740 -140 740 -100 {lab=vp}
N 740 100 740 140 {lab=vss}
N 680 0 740 0 {lab=o2}
N 740 0 920 0 {lab=o2}
N 980 -40 980 0 {lab=out}
N 980 0 980 40 {lab=out}
N 920 -70 940 -70 {lab=o2}
N 920 -70 920 0 {lab=o2}
N 920 0 920 70 {lab=o2}
N 920 70 940 70 {lab=o2}
N 980 -140 980 -100 {lab=vp}
N 980 100 980 140 {lab=vss}
N 980 0 1160 0 {lab=out}
N 1220 -40 1220 0 {lab=out}
N 1220 0 1220 40 {lab=out}
N 1160 -70 1180 -70 {lab=out}
N 1160 -70 1160 0 {lab=out}
N 1160 0 1160 70 {lab=out}
N 1160 70 1180 70 {lab=out}
N 1220 -140 1220 -100 {lab=vp}
N 1220 100 1220 140 {lab=vss}
N 1160 0 1220 0 {lab=out}
N 20 -140 260 -140 {lab=vp}
N 260 -140 500 -140 {lab=vp}
N 500 -140 740 -140 {lab=vp}
N 740 -140 980 -140 {lab=vp}
N 980 -140 1220 -140 {lab=vp}
N 20 140 260 140 {lab=vss}
N 260 140 500 140 {lab=vss}
N 500 140 740 140 {lab=vss}
N 740 140 980 140 {lab=vss}
N 980 140 1220 140 {lab=vss}
N 1220 0 1560 0 {lab=out}
N 1560 0 1680 0 {lab=out}
N 1560 0 1560 220 {lab=out}
N 1560 280 1560 320 {lab=in}
N -100 320 1560 320 {lab=in}
N -100 0 -100 320 {lab=in}
N -1200 0 -1000 0 {lab=in}
N -1000 0 -100 0 {lab=in}
N -100 0 -40 0 {lab=in}
N -1000 0 -1000 30 {lab=in}
N -1000 90 -1000 105 {lab=damp}
N -1000 105 -1000 120 {lab=damp}
N 20 560 20 600 {lab=en_b}
N 20 600 20 640 {lab=en_b}
N -40 530 -20 530 {lab=en}
N -40 530 -40 600 {lab=en}
N -40 600 -40 670 {lab=en}
N -40 670 -20 670 {lab=en}
N -120 600 -40 600 {lab=en}
N 20 600 140 600 {lab=en_b}
N 140 600 260 600 {lab=en_b}
N 260 530 260 600 {lab=en_b}
N 260 530 340 530 {lab=en_b}
N 260 600 580 600 {lab=en_b}
N 580 600 580 670 {lab=en_b}
N 580 670 640 670 {lab=en_b}
