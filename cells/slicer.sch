v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 200 140 0 0 {name=p5 lab=inp}
C {ipin.sym} 800 140 2 0 {name=p6 lab=inn}
C {ipin.sym} 0 -100 0 0 {name=p7 lab=ck}
C {opin.sym} 1800 100 0 0 {name=p8 lab=q}
C {opin.sym} 1800 140 0 0 {name=p9 lab=qb}
C {ipin.sym} 60 700 0 0 {name=p10 lab=trim4}
C {ipin.sym} 1360 660 0 0 {name=p4 lab=trim3}
C {ipin.sym} 1040 660 0 0 {name=p3 lab=trim2}
C {ipin.sym} 720 660 0 0 {name=p2 lab=trim1}
C {ipin.sym} 400 660 0 0 {name=p1 lab=trim0}
C {iopin.sym} 1700 -380 0 0 {name=p11 lab=vdd}
C {iopin.sym} 1700 -350 0 0 {name=p12 lab=vss}
T {slicer: StrongARM latch, SR latch and offset trim} -460 -520 0 0 0.4 0.4 {}
B 4 -460 -400 1000 420 {dash=5}
T {StrongARM latch} -440 -390 0 0 0.3 0.3 {}
T {ck drives the tail and the four precharge devices directly. The clkbuf already gates ck0 and ck180, and a second gate here only delayed the sampling instant} -440 -355 0 0 0.15 0.15 {}
C {pfet.sym} 100 -100 0 0 {name=NP1 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -100 2 0 {name=l2 lab=vdd}
T {output precharge, complete within the low half of ck at ss} -440 -105 0 0 0.15 0.15 {}
C {pfet.sym} 900 -100 0 1 {name=NP2 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 880 -130 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l4 lab=vdd}
C {pfet.sym} 100 50 0 0 {name=NP3 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 120 20 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 120 50 2 0 {name=l6 lab=vdd}
T {integrating-node precharge, so no charge is left from the last decision} -440 45 0 0 0.15 0.15 {}
C {pfet.sym} 900 50 0 1 {name=NP4 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 880 20 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 880 50 0 0 {name=l8 lab=vdd}
N 80 -100 60 -100 {lab=ck}
N 60 -100 60 50 {lab=ck}
N 60 50 80 50 {lab=ck}
N 0 -100 60 -100 {lab=ck}
N 920 -100 940 -100 {lab=ck}
N 940 -100 940 50 {lab=ck}
N 940 50 920 50 {lab=ck}
C {lab_pin.sym} 940 -100 2 0 {name=l9 lab=ck}
C {pfet.sym} 300 -100 0 1 {name=NP5 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 280 -130 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=vdd}
T {cross-coupled pmos, sized with the nmos for a short regeneration time constant} 330 -220 0 0 0.15 0.15 {}
C {pfet.sym} 700 -100 0 0 {name=NP6 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 720 -130 2 0 {name=l12 lab=vdd}
C {lab_pin.sym} 720 -100 2 0 {name=l13 lab=vdd}
C {nfet.sym} 300 20 0 1 {name=NN3 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 280 20 0 0 {name=l14 lab=vss}
C {nfet.sym} 700 20 0 0 {name=NN4 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 720 20 2 0 {name=l15 lab=vss}
N 280 -70 280 -60 {lab=outn}
N 280 -60 280 -40 {lab=outn}
N 280 -40 280 -10 {lab=outn}
N 120 -70 120 -60 {lab=outn}
N 120 -60 280 -60 {lab=outn}
C {lab_wire.sym} 200 -60 0 0 {name=l16 lab=outn}
N 280 -40 660 -40 {lab=outn}
N 680 -100 660 -100 {lab=outn}
N 660 -100 660 -40 {lab=outn}
N 660 -40 660 20 {lab=outn}
N 660 20 680 20 {lab=outn}
N 720 -70 720 -60 {lab=outp}
N 720 -60 720 -20 {lab=outp}
N 720 -20 720 -10 {lab=outp}
N 880 -70 880 -60 {lab=outp}
N 880 -60 720 -60 {lab=outp}
C {lab_wire.sym} 800 -60 0 0 {name=l17 lab=outp}
N 720 -20 340 -20 {lab=outp}
N 320 -100 340 -100 {lab=outp}
N 340 -100 340 -20 {lab=outp}
N 340 -20 340 20 {lab=outp}
N 340 20 320 20 {lab=outp}
C {nfet.sym} 260 140 0 0 {name=NN1 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 280 140 2 0 {name=l18 lab=vss}
C {nfet.sym} 740 140 0 1 {name=NN2 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 720 140 0 0 {name=l19 lab=vss}
N 280 50 280 80 {lab=intp}
N 280 80 280 110 {lab=intp}
N 120 80 280 80 {lab=intp}
C {lab_pin.sym} 280 80 2 0 {name=l20 lab=intp}
N 720 50 720 80 {lab=intn}
N 720 80 720 110 {lab=intn}
N 880 80 720 80 {lab=intn}
C {lab_pin.sym} 720 80 0 0 {name=l21 lab=intn}
N 200 140 240 140 {lab=inp}
N 800 140 760 140 {lab=inn}
N 280 170 280 200 {lab=tail}
N 280 200 500 200 {lab=tail}
N 500 200 720 200 {lab=tail}
N 720 200 720 170 {lab=tail}
N 500 200 500 230 {lab=tail}
C {lab_pin.sym} 500 200 2 0 {name=l22 lab=tail}
C {nfet.sym} 480 260 0 0 {name=NN0 model=nmos_lvt l=21n nfin=48}
C {lab_pin.sym} 460 260 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 500 290 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 500 260 2 0 {name=l25 lab=vss}
T {input pair of 64 fins: offset sigma 5.5 mV (31 mV / sqrt(64) x 1.41), so the trim range covers 4 sigma. Larger would add CTLE load and kickback for no speed} -440 340 0 0 0.15 0.15 {}
T {tail switch, strong enough that the pair integrates fast at ss with the input common mode at 0.45 V} -440 370 0 0 0.15 0.15 {}
B 4 1040 -400 1900 420 {dash=5}
T {SR latch} 1060 -390 0 0 0.3 0.3 {}
T {inverters give the latch nodes the same load at every evaluation, so no decision leaks into the next} 1060 -355 0 0 0.15 0.15 {}
C {pfet.sym} 1160 -120 0 0 {name=NS1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1180 -150 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1180 -120 2 0 {name=l27 lab=vdd}
C {nfet.sym} 1160 0 0 0 {name=NS2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1180 30 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1180 0 2 0 {name=l29 lab=vss}
N 1180 -90 1180 -60 {lab=set}
N 1180 -60 1180 -30 {lab=set}
N 1140 -120 1120 -120 {lab=outn}
N 1120 -120 1120 -60 {lab=outn}
N 1120 -60 1120 0 {lab=outn}
N 1120 0 1140 0 {lab=outn}
N 1120 -60 1080 -60 {lab=outn}
C {lab_pin.sym} 1080 -60 0 0 {name=l30 lab=outn}
C {pfet.sym} 1160 200 0 0 {name=NS3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1180 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1180 200 2 0 {name=l32 lab=vdd}
C {nfet.sym} 1160 320 0 0 {name=NS4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1180 350 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1180 320 2 0 {name=l34 lab=vss}
N 1180 230 1180 260 {lab=reset}
N 1180 260 1180 290 {lab=reset}
N 1140 200 1120 200 {lab=outp}
N 1120 200 1120 260 {lab=outp}
N 1120 260 1120 320 {lab=outp}
N 1120 320 1140 320 {lab=outp}
N 1120 260 1080 260 {lab=outp}
C {lab_pin.sym} 1080 260 0 0 {name=l35 lab=outp}
N 1180 -60 1240 -60 {lab=set}
N 1240 -60 1300 -60 {lab=set}
N 1300 -60 1300 320 {lab=set}
N 1300 320 1380 320 {lab=set}
C {lab_wire.sym} 1240 -60 0 0 {name=l36 lab=set}
N 1180 260 1260 260 {lab=reset}
N 1260 260 1260 0 {lab=reset}
N 1260 0 1380 0 {lab=reset}
C {lab_wire.sym} 1220 260 0 0 {name=l37 lab=reset}
C {pfet.sym} 1400 -120 0 0 {name=NS5 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1380 -120 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 1420 -150 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1420 -120 2 0 {name=l40 lab=vdd}
T {q is pulled up by outn and down by reset, 4 fins for the demux flip-flop and wire} 1360 -250 0 0 0.15 0.15 {}
C {nfet.sym} 1400 0 0 0 {name=NS6 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1420 30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1420 0 2 0 {name=l42 lab=vss}
C {pfet.sym} 1400 200 0 0 {name=NS7 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1380 200 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 1420 170 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1420 200 2 0 {name=l45 lab=vdd}
C {nfet.sym} 1400 320 0 0 {name=NS8 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1420 350 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1420 320 2 0 {name=l47 lab=vss}
N 1420 -90 1420 -60 {lab=q}
N 1420 -60 1420 -30 {lab=q}
N 1420 230 1420 260 {lab=qb}
N 1420 260 1420 290 {lab=qb}
C {pfet.sym} 1600 -120 0 0 {name=NK3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 -150 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1620 -120 2 0 {name=l49 lab=vdd}
C {nfet.sym} 1600 0 0 0 {name=NK4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 30 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1620 0 2 0 {name=l51 lab=vss}
N 1620 -90 1620 -60 {lab=qb}
N 1620 -60 1620 -30 {lab=qb}
N 1580 -120 1560 -120 {lab=q}
N 1560 -120 1560 -60 {lab=q}
N 1560 -60 1560 0 {lab=q}
N 1560 0 1580 0 {lab=q}
C {pfet.sym} 1600 200 0 0 {name=NK1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 170 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1620 200 2 0 {name=l53 lab=vdd}
C {nfet.sym} 1600 320 0 0 {name=NK2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 350 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1620 320 2 0 {name=l55 lab=vss}
N 1620 230 1620 260 {lab=q}
N 1620 260 1620 290 {lab=q}
N 1580 200 1560 200 {lab=qb}
N 1560 200 1560 260 {lab=qb}
N 1560 260 1560 320 {lab=qb}
N 1560 320 1580 320 {lab=qb}
T {weak keepers hold q and qb through precharge} 1560 -200 0 0 0.15 0.15 {}
N 1420 -60 1480 -60 {lab=q}
N 1480 -60 1560 -60 {lab=q}
N 1480 -60 1480 100 {lab=q}
N 1480 100 1660 100 {lab=q}
N 1660 100 1660 260 {lab=q}
N 1660 260 1620 260 {lab=q}
N 1660 100 1800 100 {lab=q}
N 1420 260 1500 260 {lab=qb}
N 1500 260 1560 260 {lab=qb}
N 1500 260 1500 140 {lab=qb}
N 1500 140 1700 140 {lab=qb}
N 1700 140 1700 -60 {lab=qb}
N 1700 -60 1620 -60 {lab=qb}
N 1700 140 1800 140 {lab=qb}
B 4 -60 460 1680 900 {dash=5}
T {offset trim} -40 470 0 0 0.3 0.3 {}
T {trim4 = 1 adds current to intn and moves the trip point positive. The select logic is minimum size because it is static} -40 505 0 0 0.15 0.15 {}
C {pfet.sym} 160 640 0 0 {name=NT1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 180 610 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 180 640 2 0 {name=l57 lab=vdd}
C {nfet.sym} 160 760 0 0 {name=NT2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 180 790 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 180 760 2 0 {name=l59 lab=vss}
N 140 640 120 640 {lab=trim4}
N 120 640 120 700 {lab=trim4}
N 120 700 120 760 {lab=trim4}
N 120 760 140 760 {lab=trim4}
N 60 700 120 700 {lab=trim4}
N 180 670 180 700 {lab=sign_b}
N 180 700 180 730 {lab=sign_b}
N 180 700 260 700 {lab=sign_b}
C {lab_pin.sym} 260 700 2 0 {name=l60 lab=sign_b}
C {slicer_trim_bit.sym} 520 700 0 0 {name=xtrim0 fins=1 top=2}
N 400 660 440 660 {lab=trim0}
C {lab_pin.sym} 440 700 0 0 {name=l61 lab=trim4}
C {lab_pin.sym} 440 740 0 0 {name=l62 lab=sign_b}
C {lab_pin.sym} 600 660 2 0 {name=l63 lab=intp}
C {lab_pin.sym} 600 700 2 0 {name=l64 lab=intn}
C {lab_pin.sym} 600 740 2 0 {name=l65 lab=tail}
C {lab_pin.sym} 520 600 2 0 {name=l66 lab=vdd}
C {lab_pin.sym} 520 800 2 0 {name=l67 lab=vss}
C {slicer_trim_bit.sym} 840 700 0 0 {name=xtrim1 fins=2 top=4}
N 720 660 760 660 {lab=trim1}
C {lab_pin.sym} 760 700 0 0 {name=l68 lab=trim4}
C {lab_pin.sym} 760 740 0 0 {name=l69 lab=sign_b}
C {lab_pin.sym} 920 660 2 0 {name=l70 lab=intp}
C {lab_pin.sym} 920 700 2 0 {name=l71 lab=intn}
C {lab_pin.sym} 920 740 2 0 {name=l72 lab=tail}
C {lab_pin.sym} 840 600 2 0 {name=l73 lab=vdd}
C {lab_pin.sym} 840 800 2 0 {name=l74 lab=vss}
C {slicer_trim_bit.sym} 1160 700 0 0 {name=xtrim2 fins=4 top=8}
N 1040 660 1080 660 {lab=trim2}
C {lab_pin.sym} 1080 700 0 0 {name=l75 lab=trim4}
C {lab_pin.sym} 1080 740 0 0 {name=l76 lab=sign_b}
C {lab_pin.sym} 1240 660 2 0 {name=l77 lab=intp}
C {lab_pin.sym} 1240 700 2 0 {name=l78 lab=intn}
C {lab_pin.sym} 1240 740 2 0 {name=l79 lab=tail}
C {lab_pin.sym} 1160 600 2 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1160 800 2 0 {name=l81 lab=vss}
C {slicer_trim_bit.sym} 1480 700 0 0 {name=xtrim3 fins=8 top=16}
N 1360 660 1400 660 {lab=trim3}
C {lab_pin.sym} 1400 700 0 0 {name=l82 lab=trim4}
C {lab_pin.sym} 1400 740 0 0 {name=l83 lab=sign_b}
C {lab_pin.sym} 1560 660 2 0 {name=l84 lab=intp}
C {lab_pin.sym} 1560 700 2 0 {name=l85 lab=intn}
C {lab_pin.sym} 1560 740 2 0 {name=l86 lab=tail}
C {lab_pin.sym} 1480 600 2 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1480 800 2 0 {name=l88 lab=vss}
B 4 -60 940 1800 1140 {dash=5}
T {wire loads} -40 950 0 0 0.3 0.3 {}
C {capa.sym} 0 1050 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1020 0 0 {name=l89 lab=ck}
C {lab_pin.sym} 0 1080 0 0 {name=l90 lab=vss}
C {capa.sym} 160 1050 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 1020 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 160 1080 0 0 {name=l92 lab=vss}
C {capa.sym} 320 1050 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 1020 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 320 1080 0 0 {name=l94 lab=vss}
C {capa.sym} 480 1050 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 1020 0 0 {name=l95 lab=intp}
C {lab_pin.sym} 480 1080 0 0 {name=l96 lab=vss}
C {capa.sym} 640 1050 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 1020 0 0 {name=l97 lab=intn}
C {lab_pin.sym} 640 1080 0 0 {name=l98 lab=vss}
C {capa.sym} 800 1050 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 1020 0 0 {name=l99 lab=tail}
C {lab_pin.sym} 800 1080 0 0 {name=l100 lab=vss}
C {capa.sym} 960 1050 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 1020 0 0 {name=l101 lab=set}
C {lab_pin.sym} 960 1080 0 0 {name=l102 lab=vss}
C {capa.sym} 1120 1050 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 1020 0 0 {name=l103 lab=reset}
C {lab_pin.sym} 1120 1080 0 0 {name=l104 lab=vss}
C {capa.sym} 1280 1050 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 1020 0 0 {name=l105 lab=sign_b}
C {lab_pin.sym} 1280 1080 0 0 {name=l106 lab=vss}
C {capa.sym} 1440 1050 0 0 {name=CW47 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 1020 0 0 {name=l107 lab=q}
C {lab_pin.sym} 1440 1080 0 0 {name=l108 lab=vss}
C {capa.sym} 1600 1050 0 0 {name=CW48 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1600 1020 0 0 {name=l109 lab=qb}
C {lab_pin.sym} 1600 1080 0 0 {name=l110 lab=vss}
