v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 20 0 0 {name=p2 lab=inn}
C {opin.sym} 0 40 0 0 {name=p3 lab=outp}
C {opin.sym} 0 60 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 80 0 0 {name=p5 lab=en}
C {ipin.sym} 0 100 0 0 {name=p6 lab=ibias}
C {iopin.sym} 0 120 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 140 0 0 {name=p8 lab=vss}
C {nmos4.sym} 200 400 0 0 {name=M1 model=nmos_lvt l=21n extra="nfin=5"}
C {lab_pin.sym} 180 400 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 220 370 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 400 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 430 0 0 {name=l4 lab=vss}
T {20 uA at about 4 uA a fin, the tail density} 260 380 0 0 0.2 0.2 {}
C {nmos4.sym} 600 400 0 0 {name=M2 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 580 400 0 0 {name=l5 lab=en}
C {lab_pin.sym} 620 370 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 620 400 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 430 0 0 {name=l8 lab=ibias}
T {passes the mirror gate while enabled} 660 380 0 0 0.2 0.2 {}
C {nmos4.sym} 1000 400 0 0 {name=M3 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 980 400 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 1020 370 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 1020 400 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 430 0 0 {name=l12 lab=vss}
T {grounds the mirror gate when disabled} 1060 380 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 300 0 0 {name=M4 model=pmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1380 300 0 0 {name=l13 lab=en}
C {lab_pin.sym} 1420 270 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1420 300 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1420 330 0 0 {name=l16 lab=enb}
T {minimum inverter for enb} 1460 280 0 0 0.2 0.2 {}
C {nmos4.sym} 1400 500 0 0 {name=M5 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1380 500 0 0 {name=l17 lab=en}
C {lab_pin.sym} 1420 470 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1420 500 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1420 530 0 0 {name=l20 lab=vss}
C {nmos4.sym} 200 700 0 0 {name=M6 model=nmos_lvt l=21n extra="nfin=100"}
C {lab_pin.sym} 180 700 0 0 {name=l21 lab=bias}
C {lab_pin.sym} 220 670 0 0 {name=l22 lab=sp}
C {lab_pin.sym} 220 700 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 730 0 0 {name=l24 lab=vss}
T {split tail, 20x the diode} 260 680 0 0 0.2 0.2 {}
C {nmos4.sym} 600 700 0 0 {name=M7 model=nmos_lvt l=21n extra="nfin=100"}
C {lab_pin.sym} 580 700 0 0 {name=l25 lab=bias}
C {lab_pin.sym} 620 670 0 0 {name=l26 lab=sn}
C {lab_pin.sym} 620 700 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 730 0 0 {name=l28 lab=vss}
C {nmos4.sym} 200 1000 0 0 {name=M8 model=nmos_slvt l=21n extra="nfin=96"}
C {lab_pin.sym} 180 1000 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 220 970 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 220 1000 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 1030 0 0 {name=l32 lab=sp}
T {slvt for source headroom at 0.665 V, 4 uA a fin for gm/Id near 14} 260 980 0 0 0.2 0.2 {}
C {nmos4.sym} 600 1000 0 0 {name=M9 model=nmos_slvt l=21n extra="nfin=96"}
C {lab_pin.sym} 580 1000 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 620 970 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 620 1000 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 1030 0 0 {name=l36 lab=sn}
C {res.sym} 200 1300 0 0 {name=R1 value="\{400*rscale\}"}
C {lab_pin.sym} 200 1270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 200 1330 0 0 {name=l38 lab=outp}
T {load, I x R = 160 mV sets the output common mode} 230 1280 0 0 0.2 0.2 {}
C {res.sym} 600 1300 0 0 {name=R2 value="\{400*rscale\}"}
C {lab_pin.sym} 600 1270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 600 1330 0 0 {name=l40 lab=outn}
C {res.sym} 1000 1300 0 0 {name=R3 value="\{1333*rscale\}"}
C {lab_pin.sym} 1000 1270 0 0 {name=l41 lab=sp}
C {lab_pin.sym} 1000 1330 0 0 {name=l42 lab=sn}
T {same DC degeneration as ctle_boost, so both paths keep one DC gain at every corner} 1030 1280 0 0 0.2 0.2 {}
C {capa.sym} 1400 1300 0 0 {name=C1 value="\{6f*cscale\}"}
C {lab_pin.sym} 1400 1270 0 0 {name=l43 lab=sp}
C {lab_pin.sym} 1400 1330 0 0 {name=l44 lab=sn}
T {small zero that cancels the parasitic poles of the flat path} 1430 1280 0 0 0.2 0.2 {}
C {capa.sym} 200 1900 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 1870 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 200 1930 0 0 {name=l46 lab=vss}
C {capa.sym} 280 1900 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 280 1870 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 280 1930 0 0 {name=l48 lab=vss}
C {capa.sym} 360 1900 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 1870 0 0 {name=l49 lab=sp}
C {lab_pin.sym} 360 1930 0 0 {name=l50 lab=vss}
C {capa.sym} 440 1900 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 440 1870 0 0 {name=l51 lab=sn}
C {lab_pin.sym} 440 1930 0 0 {name=l52 lab=vss}
C {capa.sym} 520 1900 0 0 {name=Cw5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 520 1870 0 0 {name=l53 lab=bias}
C {lab_pin.sym} 520 1930 0 0 {name=l54 lab=vss}
C {capa.sym} 600 1900 0 0 {name=Cw6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 600 1870 0 0 {name=l55 lab=enb}
C {lab_pin.sym} 600 1930 0 0 {name=l56 lab=vss}
