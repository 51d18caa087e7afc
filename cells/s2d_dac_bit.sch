v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {s2d_dac_bit: one bit of the offset sink DAC} -300 -300 0 0 0.4 0.4 {}
T {The bit sinks from isink while code and en are both high.} -300 -250 0 0 0.2 0.2 {}
C {iopin.sym} 780 -120 3 0 {name=p1 lab=isink}
C {ipin.sym} -120 50 0 0 {name=p2 lab=code}
C {ipin.sym} -120 320 0 0 {name=p3 lab=en_b}
C {ipin.sym} 680 80 0 0 {name=p4 lab=vdac}
C {iopin.sym} -120 380 2 0 {name=p5 lab=vdd}
C {iopin.sym} -120 420 2 0 {name=p6 lab=vss}
B 4 -140 -120 80 200 {dash=5 fill=false}
T {code inverter} -120 -110 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NIcodep model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 0 2 0 {name=l1 lab=vdd}
C {nfet.sym} 0 100 0 0 {name=NIcoden model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 100 2 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 130 0 0 {name=l4 lab=vss}
B 4 100 -120 500 280 {dash=5 fill=false}
T {bit select} 120 -110 0 0 0.3 0.3 {}
C {pfet.sym} 200 0 0 0 {name=NXselpa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 0 2 0 {name=l5 lab=vdd}
C {pfet.sym} 200 80 0 0 {name=NXselpb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 80 2 0 {name=l6 lab=vdd}
C {nfet.sym} 200 200 0 0 {name=NXselna model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 220 200 2 0 {name=l7 lab=vss}
C {nfet.sym} 400 200 0 0 {name=NXselnb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 200 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 230 0 0 {name=l11 lab=vss}
C {lab_wire.sym} 220 40 0 0 {name=l12 lab=nor_mid}
C {lab_pin.sym} 180 80 0 0 {name=l13 lab=en_b}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=en_b}
B 4 520 -160 1040 200 {dash=5 fill=false}
T {sink branch} 540 -150 0 0 0.3 0.3 {}
C {nfet.sym} 760 0 0 0 {name=Nsel model=nmos_slvt l=21n nfin=nf}
C {lab_pin.sym} 780 0 2 0 {name=l15 lab=vss}
T {series switch, also a cascode} 800 -60 0 0 0.2 0.2 {}
C {nfet.sym} 760 80 0 0 {name=Ndac model=nmos_lvt l=21n nfin=nf}
C {lab_pin.sym} 780 80 2 0 {name=l16 lab=vss}
T {nf fins at 2 uA a fin} 800 110 0 0 0.2 0.2 {}
C {lab_wire.sym} 780 40 0 0 {name=l17 lab=dac}
C {lab_pin.sym} 780 110 0 0 {name=l18 lab=vss}
C {lab_wire.sym} 560 140 0 0 {name=l19 lab=sel}
B 4 -140 560 560 760 {dash=5 fill=false}
T {wire loads} -120 570 0 0 0.3 0.3 {}
C {capa.sym} 0 660 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 630 0 0 {name=l20 lab=nor_mid}
C {lab_pin.sym} 0 690 0 0 {name=l21 lab=vss}
C {capa.sym} 160 660 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 630 0 0 {name=l22 lab=dac}
C {lab_pin.sym} 160 690 0 0 {name=l23 lab=vss}
C {capa.sym} 320 660 0 0 {name=Cw3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 630 0 0 {name=l24 lab=sel}
C {lab_pin.sym} 320 690 0 0 {name=l25 lab=vss}
C {capa.sym} 480 660 0 0 {name=Cw4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 630 0 0 {name=l26 lab=code_b}
C {lab_pin.sym} 480 690 0 0 {name=l27 lab=vss}
C {lab_wire.sym} 20 50 0 0 {name=l28 lab=code_b}
N 20 30 20 50 {lab=code_b}
N 20 50 20 70 {lab=code_b}
N -20 0 -40 0 {lab=code}
N -40 0 -40 50 {lab=code}
N -40 50 -40 100 {lab=code}
N -40 100 -20 100 {lab=code}
N -120 50 -40 50 {lab=code}
N 220 30 220 40 {lab=nor_mid}
N 220 40 220 50 {lab=nor_mid}
N 220 110 220 140 {lab=sel}
N 220 140 220 170 {lab=sel}
N 220 140 420 140 {lab=sel}
N 420 140 420 170 {lab=sel}
N 20 50 120 50 {lab=code_b}
N 180 0 120 0 {lab=code_b}
N 120 0 120 50 {lab=code_b}
N 120 50 120 200 {lab=code_b}
N 120 200 180 200 {lab=code_b}
N 780 30 780 40 {lab=dac}
N 780 40 780 50 {lab=dac}
N 780 -30 780 -120 {lab=isink}
N 420 140 560 140 {lab=sel}
N 560 140 560 0 {lab=sel}
N 560 0 740 0 {lab=sel}
N 680 80 740 80 {lab=vdac}
