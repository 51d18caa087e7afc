v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 20 0 0 {name=p1 lab=in}
C {opin.sym} 0 40 0 0 {name=p2 lab=out}
C {ipin.sym} 0 60 0 0 {name=p3 lab=en}
C {iopin.sym} 0 80 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 100 0 0 {name=p5 lab=vss}
C {nmos4.sym} 200 200 0 0 {name=M1n model=nmos_slvt l=21n extra="nfin=176"}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=o1}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {input stage carries most of the current because its gm sets the noise} 240 140 0 0 0.2 0.2 {}
C {pmos4.sym} 460 200 0 0 {name=M1p model=pmos_slvt l=21n extra="nfin=176"}
C {lab_pin.sym} 480 170 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 440 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 480 230 0 0 {name=l7 lab=o1}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=vdd}
T {equal fins to the nmos put the trip point near vdd/2} 500 140 0 0 0.2 0.2 {}
C {nmos4.sym} 720 200 0 0 {name=M1ln model=nmos_slvt l=21n extra="nfin=36"}
C {lab_pin.sym} 740 170 0 0 {name=l9 lab=o1}
C {lab_pin.sym} 700 200 0 0 {name=l10 lab=o1}
C {lab_pin.sym} 740 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l12 lab=vss}
T {diode load fixes the stage gain as a fin ratio over corners} 760 140 0 0 0.2 0.2 {}
C {pmos4.sym} 980 200 0 0 {name=M1lp model=pmos_slvt l=21n extra="nfin=36"}
C {lab_pin.sym} 1000 170 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 960 200 0 0 {name=l14 lab=o1}
C {lab_pin.sym} 1000 230 0 0 {name=l15 lab=o1}
C {lab_pin.sym} 1000 200 0 0 {name=l16 lab=vdd}
C {nmos4.sym} 1240 200 0 0 {name=M2n model=nmos_slvt l=21n extra="nfin=64"}
C {lab_pin.sym} 1260 170 0 0 {name=l17 lab=o2}
C {lab_pin.sym} 1220 200 0 0 {name=l18 lab=o1}
C {lab_pin.sym} 1260 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1260 200 0 0 {name=l20 lab=vss}
T {gain of four against its load, small to keep the o1 pole high} 1280 140 0 0 0.2 0.2 {}
C {pmos4.sym} 1500 200 0 0 {name=M2p model=pmos_slvt l=21n extra="nfin=64"}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=vp}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=o1}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=o2}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=vdd}
T {equal fins to the nmos put the trip point near vdd/2} 1540 140 0 0 0.2 0.2 {}
C {nmos4.sym} 1760 200 0 0 {name=M2ln model=nmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 1780 170 0 0 {name=l25 lab=o2}
C {lab_pin.sym} 1740 200 0 0 {name=l26 lab=o2}
C {lab_pin.sym} 1780 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l28 lab=vss}
T {diode load fixes the stage gain as a fin ratio over corners} 1800 140 0 0 0.2 0.2 {}
C {pmos4.sym} 2020 200 0 0 {name=M2lp model=pmos_slvt l=21n extra="nfin=16"}
C {lab_pin.sym} 2040 170 0 0 {name=l29 lab=vp}
C {lab_pin.sym} 2000 200 0 0 {name=l30 lab=o2}
C {lab_pin.sym} 2040 230 0 0 {name=l31 lab=o2}
C {lab_pin.sym} 2040 200 0 0 {name=l32 lab=vdd}
C {nmos4.sym} 200 440 0 0 {name=M3n model=nmos_slvt l=21n extra="nfin=88"}
C {lab_pin.sym} 220 410 0 0 {name=l33 lab=out}
C {lab_pin.sym} 180 440 0 0 {name=l34 lab=o2}
C {lab_pin.sym} 220 470 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 440 0 0 {name=l36 lab=vss}
T {output stage sized to drive R_F and the s2d followers} 240 380 0 0 0.2 0.2 {}
C {pmos4.sym} 460 440 0 0 {name=M3p model=pmos_slvt l=21n extra="nfin=88"}
C {lab_pin.sym} 480 410 0 0 {name=l37 lab=vp}
C {lab_pin.sym} 440 440 0 0 {name=l38 lab=o2}
C {lab_pin.sym} 480 470 0 0 {name=l39 lab=out}
C {lab_pin.sym} 480 440 0 0 {name=l40 lab=vdd}
T {equal fins to the nmos put the trip point near vdd/2} 500 380 0 0 0.2 0.2 {}
C {nmos4.sym} 720 440 0 0 {name=M3ln model=nmos_slvt l=21n extra="nfin=20"}
C {lab_pin.sym} 740 410 0 0 {name=l41 lab=out}
C {lab_pin.sym} 700 440 0 0 {name=l42 lab=out}
C {lab_pin.sym} 740 470 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 740 440 0 0 {name=l44 lab=vss}
T {diode load fixes the stage gain as a fin ratio over corners} 760 380 0 0 0.2 0.2 {}
C {pmos4.sym} 980 440 0 0 {name=M3lp model=pmos_slvt l=21n extra="nfin=20"}
C {lab_pin.sym} 1000 410 0 0 {name=l45 lab=vp}
C {lab_pin.sym} 960 440 0 0 {name=l46 lab=out}
C {lab_pin.sym} 1000 470 0 0 {name=l47 lab=out}
C {lab_pin.sym} 1000 440 0 0 {name=l48 lab=vdd}
C {res.sym} 1240 440 0 0 {name=RF value="\{1.6k*rscale\}"}
C {lab_pin.sym} 1240 410 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1240 470 0 0 {name=l50 lab=in}
T {feedback resistor, 1.6k keeps Z_T above 1.2k at the fast corners} 1260 380 0 0 0.2 0.2 {}
C {capa.sym} 1500 440 0 0 {name=CF value="\{4f*cscale\}"}
C {lab_pin.sym} 1500 410 0 0 {name=l51 lab=out}
C {lab_pin.sym} 1500 470 0 0 {name=l52 lab=in}
T {damps the loop at ff, where the stages are fastest} 1520 380 0 0 0.2 0.2 {}
C {pmos4.sym} 1760 440 0 0 {name=Mhead model=pmos_lvt l=21n extra="nfin=800"}
C {lab_pin.sym} 1780 410 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1740 440 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 1780 470 0 0 {name=l55 lab=vp}
C {lab_pin.sym} 1780 440 0 0 {name=l56 lab=vdd}
T {lvt header, cuts every path from vdd so R_F carries nothing in idle} 1800 380 0 0 0.2 0.2 {}
C {nmos4.sym} 2020 440 0 0 {name=Mshunt model=nmos_slvt l=21n extra="nfin=24"}
C {lab_pin.sym} 2040 410 0 0 {name=l57 lab=in}
C {lab_pin.sym} 2000 440 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 2040 470 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2040 440 0 0 {name=l60 lab=vss}
T {holds the input low in idle with 150 uA of light on} 2060 380 0 0 0.2 0.2 {}
C {pmos4.sym} 200 680 0 0 {name=MIenp model=pmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 220 650 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 180 680 0 0 {name=l62 lab=en}
C {lab_pin.sym} 220 710 0 0 {name=l63 lab=en_b}
C {lab_pin.sym} 220 680 0 0 {name=l64 lab=vdd}
C {nmos4.sym} 460 680 0 0 {name=MIenn model=nmos_lvt l=21n extra="nfin=1"}
C {lab_pin.sym} 480 650 0 0 {name=l65 lab=en_b}
C {lab_pin.sym} 440 680 0 0 {name=l66 lab=en}
C {lab_pin.sym} 480 710 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 480 680 0 0 {name=l68 lab=vss}
C {capa.sym} 720 680 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 720 650 0 0 {name=l69 lab=out}
C {lab_pin.sym} 720 710 0 0 {name=l70 lab=vss}
C {capa.sym} 980 680 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 650 0 0 {name=l71 lab=o1}
C {lab_pin.sym} 980 710 0 0 {name=l72 lab=vss}
C {capa.sym} 1240 680 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1240 650 0 0 {name=l73 lab=o2}
C {lab_pin.sym} 1240 710 0 0 {name=l74 lab=vss}
C {capa.sym} 1500 680 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1500 650 0 0 {name=l75 lab=vp}
C {lab_pin.sym} 1500 710 0 0 {name=l76 lab=vss}
C {capa.sym} 1760 680 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 650 0 0 {name=l77 lab=en_b}
C {lab_pin.sym} 1760 710 0 0 {name=l78 lab=vss}
