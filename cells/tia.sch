v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia} -600 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=in}
C {opin.sym} -600 20 0 0 {name=p2 lab=out}
C {ipin.sym} -600 40 0 0 {name=p3 lab=en}
C {iopin.sym} -600 60 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 80 0 0 {name=p5 lab=vss}
T {amplifier} -20 -130 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=N1n model=nmos_slvt l=21n nfin=176}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=o1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input stage carries most of the current because its gm sets the noise} 40 -70 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N1p model=pmos_slvt l=21n nfin=176}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=o1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {equal fins to the nmos put the trip point near vdd/2} 440 -70 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N1ln model=nmos_slvt l=21n nfin=36}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=o1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=o1}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {diode load fixes the stage gain as a fin ratio over corners} 840 -70 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=N1lp model=pmos_slvt l=21n nfin=36}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=o1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=o1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1600 0 0 0 {name=N2n model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=o2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=o1}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {gain of four against its load, small to keep the o1 pole high} 1640 -70 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=N2p model=pmos_slvt l=21n nfin=64}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vp}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=o1}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=o2}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {equal fins to the nmos put the trip point near vdd/2} 2040 -70 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=N2ln model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=o2}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=o2}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {diode load fixes the stage gain as a fin ratio over corners} 40 230 0 0 0.2 0.2 {}
C {pfet.sym} 400 300 0 0 {name=N2lp model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=vp}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=o2}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=o2}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
C {nfet.sym} 800 300 0 0 {name=N3n model=nmos_slvt l=21n nfin=88}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=o2}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {output stage sized to drive R_F and the s2d followers} 840 230 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=N3p model=pmos_slvt l=21n nfin=88}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=vp}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=o2}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=out}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
T {equal fins to the nmos put the trip point near vdd/2} 1240 230 0 0 0.2 0.2 {}
C {nfet.sym} 1600 300 0 0 {name=N3ln model=nmos_slvt l=21n nfin=20}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=out}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=out}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
T {diode load fixes the stage gain as a fin ratio over corners} 1640 230 0 0 0.2 0.2 {}
C {pfet.sym} 2000 300 0 0 {name=N3lp model=pmos_slvt l=21n nfin=20}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=vp}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=out}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=out}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vdd}
C {res.sym} 0 600 0 0 {name=RF value="\{1.6k*rscale\}"}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=out}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=in}
T {feedback resistor, 1.6k keeps Z_T above 1.2k at the fast corners} 20 530 0 0 0.2 0.2 {}
C {res.sym} 400 600 0 0 {name=RD value="\{70*rscale\}"}
C {lab_pin.sym} 400 570 0 0 {name=l51 lab=in}
C {lab_pin.sym} 400 630 0 0 {name=l52 lab=damp}
T {series RC to vss damps the bond wire and pad antiresonance near 36 GHz} 420 530 0 0 0.2 0.2 {}
C {capa.sym} 800 600 0 0 {name=CD value="\{100f*cscale\}"}
C {lab_pin.sym} 800 570 0 0 {name=l79 lab=damp}
C {lab_pin.sym} 800 630 0 0 {name=l80 lab=vss}
T {no C_F: with the damper in place it only took in-band peaking away from the slow corners} 820 530 0 0 0.2 0.2 {}
T {idle} -20 870 0 0 0.3 0.3 {}
C {pfet.sym} 0 1000 0 0 {name=Nhead model=pmos_lvt l=21n nfin=800}
C {lab_pin.sym} 20 970 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 20 1030 0 0 {name=l55 lab=vp}
C {lab_pin.sym} 20 1000 0 0 {name=l56 lab=vdd}
T {lvt header, cuts every path from vdd so R_F carries nothing in idle} 40 930 0 0 0.2 0.2 {}
C {nfet.sym} 400 1000 0 0 {name=Nshunt model=nmos_slvt l=21n nfin=24}
C {lab_pin.sym} 420 970 0 0 {name=l57 lab=in}
C {lab_pin.sym} 380 1000 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 420 1030 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l60 lab=vss}
T {holds the input low in idle with 150 uA of light on} 440 930 0 0 0.2 0.2 {}
C {pfet.sym} 800 1000 0 0 {name=NIenp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 970 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l62 lab=en}
C {lab_pin.sym} 820 1030 0 0 {name=l63 lab=en_b}
C {lab_pin.sym} 820 1000 0 0 {name=l64 lab=vdd}
C {nfet.sym} 1200 1000 0 0 {name=NIenn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 970 0 0 {name=l65 lab=en_b}
C {lab_pin.sym} 1180 1000 0 0 {name=l66 lab=en}
C {lab_pin.sym} 1220 1030 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l68 lab=vss}
T {wire loads} -20 1270 0 0 0.3 0.3 {}
C {capa.sym} 0 1400 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1370 0 0 {name=l69 lab=out}
C {lab_pin.sym} 0 1430 0 0 {name=l70 lab=vss}
C {capa.sym} 160 1400 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 1370 0 0 {name=l71 lab=o1}
C {lab_pin.sym} 160 1430 0 0 {name=l72 lab=vss}
C {capa.sym} 320 1400 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 1370 0 0 {name=l73 lab=o2}
C {lab_pin.sym} 320 1430 0 0 {name=l74 lab=vss}
C {capa.sym} 480 1400 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 1370 0 0 {name=l75 lab=vp}
C {lab_pin.sym} 480 1430 0 0 {name=l76 lab=vss}
C {capa.sym} 640 1400 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 1370 0 0 {name=l77 lab=en_b}
C {lab_pin.sym} 640 1430 0 0 {name=l78 lab=vss}
C {capa.sym} 800 1400 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 1370 0 0 {name=l81 lab=damp}
C {lab_pin.sym} 800 1430 0 0 {name=l82 lab=vss}
