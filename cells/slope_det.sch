v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slope_det: edge-slope detector of the slope loop} -600 -1000 0 0 0.4 0.4 {}
T {Two four-input preamps put the input against the +75 mV and -75 mV thresholds, and a gm cell behind each steers I_g (about 40 uA). The below-threshold current of the upper cell goes to sum_a, and that of the lower cell goes to sum_b together with I_ref = sref / 48 x I_g.} -600 -950 0 0 0.2 0.2 {}
T {Their difference is the in-window current, so on equal RC loads sum_a falls under sum_b when the input spends more than I_ref / I_g of its time in the window. The comparator samples that once a word on the rising edge of ck_word, and up = 1 asks for more boost.} -600 -920 0 0 0.2 0.2 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 20 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 40 0 0 {name=p3 lab=vhp}
C {ipin.sym} -600 60 0 0 {name=p4 lab=vhn}
C {ipin.sym} -600 80 0 0 {name=p5 lab=vlp}
C {ipin.sym} -600 100 0 0 {name=p6 lab=vln}
C {ipin.sym} -600 120 0 0 {name=p7 lab=ck_word}
C {ipin.sym} -600 140 0 0 {name=p8 lab=sref3}
C {ipin.sym} -600 160 0 0 {name=p9 lab=sref2}
C {ipin.sym} -600 180 0 0 {name=p10 lab=sref1}
C {ipin.sym} -600 200 0 0 {name=p11 lab=sref0}
C {opin.sym} -600 220 0 0 {name=p12 lab=up}
C {ipin.sym} -600 240 0 0 {name=p13 lab=en}
C {ipin.sym} -600 260 0 0 {name=p14 lab=ibias}
C {iopin.sym} -600 280 0 0 {name=p15 lab=vdd}
C {iopin.sym} -600 300 0 0 {name=p16 lab=vss}
T {bias and enable} -220 430 0 0 0.25 0.25 {}
C {pfet.sym} -200 600 0 0 {name=NEP model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -180 600 2 0 {name=l1 lab=vdd}
C {nfet.sym} -200 680 0 0 {name=NEN model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -180 680 2 0 {name=l2 lab=vss}
T {static, minimum size} -140 640 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 570 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -180 710 0 0 {name=l4 lab=vss}
N -180 630 -180 640 {lab=en_b}
N -180 640 -180 650 {lab=en_b}
N -180 640 -120 640 {lab=en_b}
C {lab_wire.sym} -120 640 0 0 {name=l5 lab=en_b}
N -220 600 -240 600 {lab=en}
N -240 600 -240 680 {lab=en}
N -240 680 -220 680 {lab=en}
C {lab_pin.sym} -240 640 0 0 {name=l6 lab=en}
C {nfet.sym} -200 880 0 0 {name=NOFF model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -180 880 2 0 {name=l7 lab=vss}
T {pulls every mirror gate to vss when en = 0} -140 840 0 0 0.15 0.15 {}
N -220 880 -260 880 {lab=en_b}
C {lab_pin.sym} -260 880 0 0 {name=l8 lab=en_b}
N -180 850 -180 820 {lab=ibias}
C {lab_pin.sym} -180 820 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} -180 910 0 0 {name=l10 lab=vss}
C {nfet.sym} 200 640 0 0 {name=ND1 model=nmos_lvt l=21n nfin=24}
C {lab_pin.sym} 220 640 2 0 {name=l11 lab=vss}
T {diode for ibias, two in series like the preamp tails} 260 600 0 0 0.15 0.15 {}
C {nfet.sym} 200 720 0 0 {name=ND2 model=nmos_lvt l=21n nfin=24}
C {lab_pin.sym} 220 720 2 0 {name=l12 lab=vss}
N 220 670 220 690 {lab=diode_mid}
C {lab_wire.sym} 220 680 0 0 {name=l13 lab=diode_mid}
N 160 640 180 640 {lab=ibias}
N 160 720 180 720 {lab=ibias}
N 160 640 160 720 {lab=ibias}
N 220 610 220 580 {lab=ibias}
N 220 580 160 580 {lab=ibias}
N 160 580 160 640 {lab=ibias}
N 220 580 220 550 {lab=ibias}
C {lab_pin.sym} 220 550 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 220 750 0 0 {name=l15 lab=vss}
T {preamp at +75 mV} 980 -500 0 0 0.25 0.25 {}
C {nfet.sym} 1000 -200 0 0 {name=NH2 model=nmos_lvt l=21n nfin=72}
C {lab_pin.sym} 1020 -200 2 0 {name=l16 lab=vss}
C {nfet.sym} 1160 -200 0 0 {name=NH1 model=nmos_lvt l=21n nfin=72}
C {lab_pin.sym} 1180 -200 2 0 {name=l17 lab=vss}
T {input and reference pairs of 72 fins: four pairs set the window, 10.3 mV sigma} 1220 -240 0 0 0.15 0.15 {}
C {nfet.sym} 1320 -200 0 0 {name=NH4 model=nmos_lvt l=21n nfin=72}
C {lab_pin.sym} 1340 -200 2 0 {name=l18 lab=vss}
C {nfet.sym} 1480 -200 0 0 {name=NH3 model=nmos_lvt l=21n nfin=72}
C {lab_pin.sym} 1500 -200 2 0 {name=l19 lab=vss}
N 980 -200 960 -200 {lab=vhp}
C {lab_pin.sym} 960 -200 0 0 {name=l20 lab=vhp}
N 1140 -200 1120 -200 {lab=inp}
C {lab_pin.sym} 1120 -200 0 0 {name=l21 lab=inp}
N 1300 -200 1280 -200 {lab=vhn}
C {lab_pin.sym} 1280 -200 0 0 {name=l22 lab=vhn}
N 1460 -200 1440 -200 {lab=inn}
C {lab_pin.sym} 1440 -200 0 0 {name=l23 lab=inn}
N 1180 -230 1180 -250 {lab=hon}
N 1180 -250 1260 -250 {lab=hon}
N 1260 -250 1340 -250 {lab=hon}
N 1340 -250 1340 -230 {lab=hon}
C {res.sym} 1260 -300 0 0 {name=RHN value="\{1.25k*rscale\}" footprint=1206 device=resistor m=1}
N 1260 -270 1260 -250 {lab=hon}
C {lab_pin.sym} 1260 -330 0 0 {name=l24 lab=vdd}
C {lab_wire.sym} 1300 -250 0 0 {name=l25 lab=hon}
N 1020 -230 1020 -370 {lab=hop}
N 1020 -370 1100 -370 {lab=hop}
N 1100 -370 1500 -370 {lab=hop}
N 1500 -370 1500 -230 {lab=hop}
C {res.sym} 1100 -420 0 0 {name=RHP value="\{1.25k*rscale\}" footprint=1206 device=resistor m=1}
T {1.25 k x 160 uA: 0.2 V drop and a gain of 2.2 at the threshold. More gain needs more drop than 0.7 V leaves} 1130 -440 0 0 0.15 0.15 {}
N 1100 -390 1100 -370 {lab=hop}
C {lab_pin.sym} 1100 -450 0 0 {name=l26 lab=vdd}
C {lab_wire.sym} 1300 -370 0 0 {name=l27 lab=hop}
N 1020 -170 1020 -150 {lab=h_tail1}
N 1020 -150 1100 -150 {lab=h_tail1}
N 1180 -170 1180 -150 {lab=h_tail1}
N 1180 -150 1100 -150 {lab=h_tail1}
C {nfet.sym} 1080 -90 0 0 {name=NTH1A model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 1100 -90 2 0 {name=l28 lab=vss}
T {160 uA tail, 8 x the diode} 1140 -130 0 0 0.15 0.15 {}
C {nfet.sym} 1080 -10 0 0 {name=NTH1B model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 1100 -10 2 0 {name=l29 lab=vss}
N 1100 -60 1100 -40 {lab=h_tail1_mid}
C {lab_wire.sym} 1100 -50 0 0 {name=l30 lab=h_tail1_mid}
N 1040 -90 1060 -90 {lab=ibias}
N 1040 -10 1060 -10 {lab=ibias}
N 1040 -90 1040 -10 {lab=ibias}
N 1100 -150 1100 -120 {lab=h_tail1}
C {lab_wire.sym} 1100 -135 0 0 {name=l31 lab=h_tail1}
C {lab_pin.sym} 1040 -90 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 1100 20 0 0 {name=l33 lab=vss}
N 1340 -170 1340 -150 {lab=h_tail2}
N 1340 -150 1420 -150 {lab=h_tail2}
N 1500 -170 1500 -150 {lab=h_tail2}
N 1500 -150 1420 -150 {lab=h_tail2}
C {nfet.sym} 1400 -90 0 0 {name=NTH2A model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 1420 -90 2 0 {name=l34 lab=vss}
C {nfet.sym} 1400 -10 0 0 {name=NTH2B model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 1420 -10 2 0 {name=l35 lab=vss}
N 1420 -60 1420 -40 {lab=h_tail2_mid}
C {lab_wire.sym} 1420 -50 0 0 {name=l36 lab=h_tail2_mid}
N 1360 -90 1380 -90 {lab=ibias}
N 1360 -10 1380 -10 {lab=ibias}
N 1360 -90 1360 -10 {lab=ibias}
N 1420 -150 1420 -120 {lab=h_tail2}
C {lab_wire.sym} 1420 -135 0 0 {name=l37 lab=h_tail2}
C {lab_pin.sym} 1360 -90 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 1420 20 0 0 {name=l39 lab=vss}
T {preamp at -75 mV} 1880 -500 0 0 0.25 0.25 {}
C {nfet.sym} 1900 -200 0 0 {name=NL2 model=nmos_lvt l=21n nfin=72}
C {lab_pin.sym} 1920 -200 2 0 {name=l40 lab=vss}
C {nfet.sym} 2060 -200 0 0 {name=NL1 model=nmos_lvt l=21n nfin=72}
C {lab_pin.sym} 2080 -200 2 0 {name=l41 lab=vss}
C {nfet.sym} 2220 -200 0 0 {name=NL4 model=nmos_lvt l=21n nfin=72}
C {lab_pin.sym} 2240 -200 2 0 {name=l42 lab=vss}
C {nfet.sym} 2380 -200 0 0 {name=NL3 model=nmos_lvt l=21n nfin=72}
C {lab_pin.sym} 2400 -200 2 0 {name=l43 lab=vss}
N 1880 -200 1860 -200 {lab=vlp}
C {lab_pin.sym} 1860 -200 0 0 {name=l44 lab=vlp}
N 2040 -200 2020 -200 {lab=inp}
C {lab_pin.sym} 2020 -200 0 0 {name=l45 lab=inp}
N 2200 -200 2180 -200 {lab=vln}
C {lab_pin.sym} 2180 -200 0 0 {name=l46 lab=vln}
N 2360 -200 2340 -200 {lab=inn}
C {lab_pin.sym} 2340 -200 0 0 {name=l47 lab=inn}
N 2080 -230 2080 -250 {lab=lon}
N 2080 -250 2160 -250 {lab=lon}
N 2160 -250 2240 -250 {lab=lon}
N 2240 -250 2240 -230 {lab=lon}
C {res.sym} 2160 -300 0 0 {name=RLN value="\{1.25k*rscale\}" footprint=1206 device=resistor m=1}
N 2160 -270 2160 -250 {lab=lon}
C {lab_pin.sym} 2160 -330 0 0 {name=l48 lab=vdd}
C {lab_wire.sym} 2200 -250 0 0 {name=l49 lab=lon}
N 1920 -230 1920 -370 {lab=lop}
N 1920 -370 2000 -370 {lab=lop}
N 2000 -370 2400 -370 {lab=lop}
N 2400 -370 2400 -230 {lab=lop}
C {res.sym} 2000 -420 0 0 {name=RLP value="\{1.25k*rscale\}" footprint=1206 device=resistor m=1}
N 2000 -390 2000 -370 {lab=lop}
C {lab_pin.sym} 2000 -450 0 0 {name=l50 lab=vdd}
C {lab_wire.sym} 2200 -370 0 0 {name=l51 lab=lop}
N 1920 -170 1920 -150 {lab=l_tail1}
N 1920 -150 2000 -150 {lab=l_tail1}
N 2080 -170 2080 -150 {lab=l_tail1}
N 2080 -150 2000 -150 {lab=l_tail1}
C {nfet.sym} 1980 -90 0 0 {name=NTL1A model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 2000 -90 2 0 {name=l52 lab=vss}
T {160 uA tail, 8 x the diode} 2040 -130 0 0 0.15 0.15 {}
C {nfet.sym} 1980 -10 0 0 {name=NTL1B model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 2000 -10 2 0 {name=l53 lab=vss}
N 2000 -60 2000 -40 {lab=l_tail1_mid}
C {lab_wire.sym} 2000 -50 0 0 {name=l54 lab=l_tail1_mid}
N 1940 -90 1960 -90 {lab=ibias}
N 1940 -10 1960 -10 {lab=ibias}
N 1940 -90 1940 -10 {lab=ibias}
N 2000 -150 2000 -120 {lab=l_tail1}
C {lab_wire.sym} 2000 -135 0 0 {name=l55 lab=l_tail1}
C {lab_pin.sym} 1940 -90 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 2000 20 0 0 {name=l57 lab=vss}
N 2240 -170 2240 -150 {lab=l_tail2}
N 2240 -150 2320 -150 {lab=l_tail2}
N 2400 -170 2400 -150 {lab=l_tail2}
N 2400 -150 2320 -150 {lab=l_tail2}
C {nfet.sym} 2300 -90 0 0 {name=NTL2A model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 2320 -90 2 0 {name=l58 lab=vss}
C {nfet.sym} 2300 -10 0 0 {name=NTL2B model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 2320 -10 2 0 {name=l59 lab=vss}
N 2320 -60 2320 -40 {lab=l_tail2_mid}
C {lab_wire.sym} 2320 -50 0 0 {name=l60 lab=l_tail2_mid}
N 2260 -90 2280 -90 {lab=ibias}
N 2260 -10 2280 -10 {lab=ibias}
N 2260 -90 2260 -10 {lab=ibias}
N 2320 -150 2320 -120 {lab=l_tail2}
C {lab_wire.sym} 2320 -135 0 0 {name=l61 lab=l_tail2}
C {lab_pin.sym} 2260 -90 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 2320 20 0 0 {name=l63 lab=vss}
T {inp meets vhp and inn meets vhn in separate pairs, so at the threshold each pair is balanced and the full gm acts. The four-input form with both references on one pair saturates at 75 mV.} 1000 330 0 0 0.15 0.15 {}
T {gm cells} 2780 -500 0 0 0.25 0.25 {}
C {nfet.sym} 2800 -200 0 0 {name=NGH1 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 2820 -200 2 0 {name=l64 lab=vss}
T {32 fins: the cell's own offset, divided by the preamp gain, puts 5 mV sigma on the window} 2860 -240 0 0 0.15 0.15 {}
C {nfet.sym} 3000 -200 0 0 {name=NGH2 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 3020 -200 2 0 {name=l65 lab=vss}
N 2780 -200 2760 -200 {lab=hop}
C {lab_pin.sym} 2760 -200 0 0 {name=l66 lab=hop}
N 2980 -200 2960 -200 {lab=hon}
C {lab_pin.sym} 2960 -200 0 0 {name=l67 lab=hon}
N 2820 -230 2820 -260 {lab=vdd}
C {lab_pin.sym} 2820 -260 0 0 {name=l68 lab=vdd}
N 3020 -230 3020 -260 {lab=sum_a}
C {lab_pin.sym} 3020 -260 0 0 {name=l69 lab=sum_a}
N 2820 -170 2820 -150 {lab=gh_tail}
N 2820 -150 2920 -150 {lab=gh_tail}
N 3020 -170 3020 -150 {lab=gh_tail}
N 3020 -150 2920 -150 {lab=gh_tail}
C {nfet.sym} 2900 -90 0 0 {name=NTGHA model=nmos_lvt l=21n nfin=96}
C {lab_pin.sym} 2920 -90 2 0 {name=l70 lab=vss}
T {I_g, four in series: the tail hardly moves when the preamp's output level does} 2960 -130 0 0 0.15 0.15 {}
C {nfet.sym} 2900 -10 0 0 {name=NTGHB model=nmos_lvt l=21n nfin=96}
C {lab_pin.sym} 2920 -10 2 0 {name=l71 lab=vss}
C {nfet.sym} 2900 70 0 0 {name=NTGHC model=nmos_lvt l=21n nfin=96}
C {lab_pin.sym} 2920 70 2 0 {name=l72 lab=vss}
C {nfet.sym} 2900 150 0 0 {name=NTGHD model=nmos_lvt l=21n nfin=96}
C {lab_pin.sym} 2920 150 2 0 {name=l73 lab=vss}
N 2920 -60 2920 -40 {lab=gh_tail_mid1}
C {lab_wire.sym} 2920 -50 0 0 {name=l74 lab=gh_tail_mid1}
N 2920 20 2920 40 {lab=gh_tail_mid2}
C {lab_wire.sym} 2920 30 0 0 {name=l75 lab=gh_tail_mid2}
N 2920 100 2920 120 {lab=gh_tail_mid3}
C {lab_wire.sym} 2920 110 0 0 {name=l76 lab=gh_tail_mid3}
N 2860 -90 2880 -90 {lab=ibias}
N 2860 -10 2880 -10 {lab=ibias}
N 2860 70 2880 70 {lab=ibias}
N 2860 150 2880 150 {lab=ibias}
N 2860 -90 2860 -10 {lab=ibias}
N 2860 -10 2860 70 {lab=ibias}
N 2860 70 2860 150 {lab=ibias}
N 2920 -150 2920 -120 {lab=gh_tail}
C {lab_wire.sym} 2920 -135 0 0 {name=l77 lab=gh_tail}
C {lab_pin.sym} 2860 -90 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 2920 180 0 0 {name=l79 lab=vss}
C {nfet.sym} 3300 -200 0 0 {name=NGL1 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 3320 -200 2 0 {name=l80 lab=vss}
C {nfet.sym} 3500 -200 0 0 {name=NGL2 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 3520 -200 2 0 {name=l81 lab=vss}
N 3280 -200 3260 -200 {lab=lop}
C {lab_pin.sym} 3260 -200 0 0 {name=l82 lab=lop}
N 3480 -200 3460 -200 {lab=lon}
C {lab_pin.sym} 3460 -200 0 0 {name=l83 lab=lon}
N 3320 -230 3320 -260 {lab=vdd}
C {lab_pin.sym} 3320 -260 0 0 {name=l84 lab=vdd}
N 3520 -230 3520 -260 {lab=sum_b}
C {lab_pin.sym} 3520 -260 0 0 {name=l85 lab=sum_b}
N 3320 -170 3320 -150 {lab=gl_tail}
N 3320 -150 3420 -150 {lab=gl_tail}
N 3520 -170 3520 -150 {lab=gl_tail}
N 3520 -150 3420 -150 {lab=gl_tail}
C {nfet.sym} 3400 -90 0 0 {name=NTGLA model=nmos_lvt l=21n nfin=96}
C {lab_pin.sym} 3420 -90 2 0 {name=l86 lab=vss}
T {40 uA, so the charge the source node moves on each edge weighs little against I_g} 3460 -130 0 0 0.15 0.15 {}
C {nfet.sym} 3400 -10 0 0 {name=NTGLB model=nmos_lvt l=21n nfin=96}
C {lab_pin.sym} 3420 -10 2 0 {name=l87 lab=vss}
C {nfet.sym} 3400 70 0 0 {name=NTGLC model=nmos_lvt l=21n nfin=96}
C {lab_pin.sym} 3420 70 2 0 {name=l88 lab=vss}
C {nfet.sym} 3400 150 0 0 {name=NTGLD model=nmos_lvt l=21n nfin=96}
C {lab_pin.sym} 3420 150 2 0 {name=l89 lab=vss}
N 3420 -60 3420 -40 {lab=gl_tail_mid1}
C {lab_wire.sym} 3420 -50 0 0 {name=l90 lab=gl_tail_mid1}
N 3420 20 3420 40 {lab=gl_tail_mid2}
C {lab_wire.sym} 3420 30 0 0 {name=l91 lab=gl_tail_mid2}
N 3420 100 3420 120 {lab=gl_tail_mid3}
C {lab_wire.sym} 3420 110 0 0 {name=l92 lab=gl_tail_mid3}
N 3360 -90 3380 -90 {lab=ibias}
N 3360 -10 3380 -10 {lab=ibias}
N 3360 70 3380 70 {lab=ibias}
N 3360 150 3380 150 {lab=ibias}
N 3360 -90 3360 -10 {lab=ibias}
N 3360 -10 3360 70 {lab=ibias}
N 3360 70 3360 150 {lab=ibias}
N 3420 -150 3420 -120 {lab=gl_tail}
C {lab_wire.sym} 3420 -135 0 0 {name=l93 lab=gl_tail}
C {lab_pin.sym} 3360 -90 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 3420 180 0 0 {name=l95 lab=vss}
T {Only the below-threshold side of each cell is kept. The other side dumps into vdd.} 2800 330 0 0 0.15 0.15 {}
T {integrators} 3780 -500 0 0 0.25 0.25 {}
T {10 k and 0.6 pF: a 6 ns time constant, three words, so the 127 bits of PRBS7 average out} 3800 -470 0 0 0.15 0.15 {}
C {res.sym} 3800 -300 0 0 {name=RINTA value="\{10k*rscale\}" footprint=1206 device=resistor m=1}
C {capa.sym} 3900 -300 0 0 {name=CINTA m=1 value="\{0.6p*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 -330 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 3900 -330 0 0 {name=l97 lab=vdd}
N 3800 -270 3800 -240 {lab=sum_a}
N 3900 -270 3900 -240 {lab=sum_a}
N 3900 -240 3800 -240 {lab=sum_a}
N 3800 -240 3800 -200 {lab=sum_a}
C {lab_pin.sym} 3800 -200 0 0 {name=l98 lab=sum_a}
C {res.sym} 4100 -300 0 0 {name=RINTB value="\{10k*rscale\}" footprint=1206 device=resistor m=1}
C {capa.sym} 4200 -300 0 0 {name=CINTB m=1 value="\{0.6p*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4100 -330 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 4200 -330 0 0 {name=l100 lab=vdd}
N 4100 -270 4100 -240 {lab=sum_b}
N 4200 -270 4200 -240 {lab=sum_b}
N 4200 -240 4100 -240 {lab=sum_b}
N 4100 -240 4100 -200 {lab=sum_b}
C {lab_pin.sym} 4100 -200 0 0 {name=l101 lab=sum_b}
T {I_ref = sref / 48 x I_g} 3780 30 0 0 0.25 0.25 {}
T {binary columns of four in series like the gm tails, so I_ref / I_g = sref / 48 is a ratio of devices. Each bit switch sits at the top, where it cannot move the column's gate} 3800 60 0 0 0.15 0.15 {}
C {nfet.sym} 3800 200 0 0 {name=NW0 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3820 200 2 0 {name=l102 lab=vss}
N 3780 200 3760 200 {lab=sref0}
C {lab_pin.sym} 3760 200 0 0 {name=l103 lab=sref0}
C {nfet.sym} 3800 300 0 0 {name=NR0A model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3820 300 2 0 {name=l104 lab=vss}
C {nfet.sym} 3800 380 0 0 {name=NR0B model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3820 380 2 0 {name=l105 lab=vss}
C {nfet.sym} 3800 460 0 0 {name=NR0C model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3820 460 2 0 {name=l106 lab=vss}
C {nfet.sym} 3800 540 0 0 {name=NR0D model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3820 540 2 0 {name=l107 lab=vss}
N 3820 330 3820 350 {lab=ref0_mid1}
C {lab_wire.sym} 3820 340 0 0 {name=l108 lab=ref0_mid1}
N 3820 410 3820 430 {lab=ref0_mid2}
C {lab_wire.sym} 3820 420 0 0 {name=l109 lab=ref0_mid2}
N 3820 490 3820 510 {lab=ref0_mid3}
C {lab_wire.sym} 3820 500 0 0 {name=l110 lab=ref0_mid3}
N 3760 300 3780 300 {lab=ibias}
N 3760 380 3780 380 {lab=ibias}
N 3760 460 3780 460 {lab=ibias}
N 3760 540 3780 540 {lab=ibias}
N 3760 300 3760 380 {lab=ibias}
N 3760 380 3760 460 {lab=ibias}
N 3760 460 3760 540 {lab=ibias}
N 3820 230 3820 270 {lab=ref0_top}
C {lab_wire.sym} 3820 255 0 0 {name=l111 lab=ref0_top}
C {lab_pin.sym} 3760 300 0 0 {name=l112 lab=ibias}
C {lab_pin.sym} 3820 570 0 0 {name=l113 lab=vss}
N 3820 170 3820 140 {lab=sum_b}
C {nfet.sym} 4000 200 0 0 {name=NW1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 4020 200 2 0 {name=l114 lab=vss}
N 3980 200 3960 200 {lab=sref1}
C {lab_pin.sym} 3960 200 0 0 {name=l115 lab=sref1}
C {nfet.sym} 4000 300 0 0 {name=NR1A model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 4020 300 2 0 {name=l116 lab=vss}
C {nfet.sym} 4000 380 0 0 {name=NR1B model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 4020 380 2 0 {name=l117 lab=vss}
C {nfet.sym} 4000 460 0 0 {name=NR1C model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 4020 460 2 0 {name=l118 lab=vss}
C {nfet.sym} 4000 540 0 0 {name=NR1D model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 4020 540 2 0 {name=l119 lab=vss}
N 4020 330 4020 350 {lab=ref1_mid1}
C {lab_wire.sym} 4020 340 0 0 {name=l120 lab=ref1_mid1}
N 4020 410 4020 430 {lab=ref1_mid2}
C {lab_wire.sym} 4020 420 0 0 {name=l121 lab=ref1_mid2}
N 4020 490 4020 510 {lab=ref1_mid3}
C {lab_wire.sym} 4020 500 0 0 {name=l122 lab=ref1_mid3}
N 3960 300 3980 300 {lab=ibias}
N 3960 380 3980 380 {lab=ibias}
N 3960 460 3980 460 {lab=ibias}
N 3960 540 3980 540 {lab=ibias}
N 3960 300 3960 380 {lab=ibias}
N 3960 380 3960 460 {lab=ibias}
N 3960 460 3960 540 {lab=ibias}
N 4020 230 4020 270 {lab=ref1_top}
C {lab_wire.sym} 4020 255 0 0 {name=l123 lab=ref1_top}
C {lab_pin.sym} 3960 300 0 0 {name=l124 lab=ibias}
C {lab_pin.sym} 4020 570 0 0 {name=l125 lab=vss}
N 4020 170 4020 140 {lab=sum_b}
C {nfet.sym} 4200 200 0 0 {name=NW2 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 4220 200 2 0 {name=l126 lab=vss}
N 4180 200 4160 200 {lab=sref2}
C {lab_pin.sym} 4160 200 0 0 {name=l127 lab=sref2}
C {nfet.sym} 4200 300 0 0 {name=NR2A model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 4220 300 2 0 {name=l128 lab=vss}
C {nfet.sym} 4200 380 0 0 {name=NR2B model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 4220 380 2 0 {name=l129 lab=vss}
C {nfet.sym} 4200 460 0 0 {name=NR2C model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 4220 460 2 0 {name=l130 lab=vss}
C {nfet.sym} 4200 540 0 0 {name=NR2D model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 4220 540 2 0 {name=l131 lab=vss}
N 4220 330 4220 350 {lab=ref2_mid1}
C {lab_wire.sym} 4220 340 0 0 {name=l132 lab=ref2_mid1}
N 4220 410 4220 430 {lab=ref2_mid2}
C {lab_wire.sym} 4220 420 0 0 {name=l133 lab=ref2_mid2}
N 4220 490 4220 510 {lab=ref2_mid3}
C {lab_wire.sym} 4220 500 0 0 {name=l134 lab=ref2_mid3}
N 4160 300 4180 300 {lab=ibias}
N 4160 380 4180 380 {lab=ibias}
N 4160 460 4180 460 {lab=ibias}
N 4160 540 4180 540 {lab=ibias}
N 4160 300 4160 380 {lab=ibias}
N 4160 380 4160 460 {lab=ibias}
N 4160 460 4160 540 {lab=ibias}
N 4220 230 4220 270 {lab=ref2_top}
C {lab_wire.sym} 4220 255 0 0 {name=l135 lab=ref2_top}
C {lab_pin.sym} 4160 300 0 0 {name=l136 lab=ibias}
C {lab_pin.sym} 4220 570 0 0 {name=l137 lab=vss}
N 4220 170 4220 140 {lab=sum_b}
C {nfet.sym} 4400 200 0 0 {name=NW3 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 4420 200 2 0 {name=l138 lab=vss}
N 4380 200 4360 200 {lab=sref3}
C {lab_pin.sym} 4360 200 0 0 {name=l139 lab=sref3}
C {nfet.sym} 4400 300 0 0 {name=NR3A model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 4420 300 2 0 {name=l140 lab=vss}
C {nfet.sym} 4400 380 0 0 {name=NR3B model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 4420 380 2 0 {name=l141 lab=vss}
C {nfet.sym} 4400 460 0 0 {name=NR3C model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 4420 460 2 0 {name=l142 lab=vss}
C {nfet.sym} 4400 540 0 0 {name=NR3D model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 4420 540 2 0 {name=l143 lab=vss}
N 4420 330 4420 350 {lab=ref3_mid1}
C {lab_wire.sym} 4420 340 0 0 {name=l144 lab=ref3_mid1}
N 4420 410 4420 430 {lab=ref3_mid2}
C {lab_wire.sym} 4420 420 0 0 {name=l145 lab=ref3_mid2}
N 4420 490 4420 510 {lab=ref3_mid3}
C {lab_wire.sym} 4420 500 0 0 {name=l146 lab=ref3_mid3}
N 4360 300 4380 300 {lab=ibias}
N 4360 380 4380 380 {lab=ibias}
N 4360 460 4380 460 {lab=ibias}
N 4360 540 4380 540 {lab=ibias}
N 4360 300 4360 380 {lab=ibias}
N 4360 380 4360 460 {lab=ibias}
N 4360 460 4360 540 {lab=ibias}
N 4420 230 4420 270 {lab=ref3_top}
C {lab_wire.sym} 4420 255 0 0 {name=l147 lab=ref3_top}
C {lab_pin.sym} 4360 300 0 0 {name=l148 lab=ibias}
C {lab_pin.sym} 4420 570 0 0 {name=l149 lab=vss}
N 4420 170 4420 140 {lab=sum_b}
N 3820 140 4020 140 {lab=sum_b}
N 4020 140 4220 140 {lab=sum_b}
N 4220 140 4420 140 {lab=sum_b}
N 3820 140 3820 110 {lab=sum_b}
C {lab_pin.sym} 3820 110 0 0 {name=l150 lab=sum_b}
T {StrongARM, evaluates while ck_word is high} 980 620 0 0 0.25 0.25 {}
T {sum_b on the positive side: up = 1 when sum_a is the lower, that is when the input stays too long in the window} 1000 650 0 0 0.15 0.15 {}
C {pfet.sym} 1200 800 0 0 {name=NP5 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1220 800 2 0 {name=l151 lab=vdd}
T {cross-coupled pair, ample at 500 MHz} 1260 760 0 0 0.15 0.15 {}
C {nfet.sym} 1200 880 0 0 {name=NN3 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1220 880 2 0 {name=l152 lab=vss}
C {nfet.sym} 1200 960 0 0 {name=NN1 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1220 960 2 0 {name=l153 lab=vss}
T {32 fins: 7.7 mV offset sigma, 2 % of the in-window share} 1260 920 0 0 0.15 0.15 {}
C {pfet.sym} 1600 800 0 0 {name=NP6 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1620 800 2 0 {name=l154 lab=vdd}
C {nfet.sym} 1600 880 0 0 {name=NN4 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1620 880 2 0 {name=l155 lab=vss}
C {nfet.sym} 1600 960 0 0 {name=NN2 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1620 960 2 0 {name=l156 lab=vss}
C {lab_pin.sym} 1220 770 0 0 {name=l157 lab=vdd}
N 1220 830 1220 840 {lab=outn}
N 1220 840 1220 850 {lab=outn}
N 1220 910 1220 920 {lab=intp}
N 1220 920 1220 930 {lab=intp}
C {lab_pin.sym} 1620 770 0 0 {name=l158 lab=vdd}
N 1620 830 1620 840 {lab=outp}
N 1620 840 1620 850 {lab=outp}
N 1620 910 1620 920 {lab=intn}
N 1620 920 1620 930 {lab=intn}
N 1180 800 1160 800 {lab=outp}
C {lab_pin.sym} 1160 800 0 0 {name=l159 lab=outp}
N 1180 880 1160 880 {lab=outp}
C {lab_pin.sym} 1160 880 0 0 {name=l160 lab=outp}
N 1580 800 1560 800 {lab=outn}
C {lab_pin.sym} 1560 800 0 0 {name=l161 lab=outn}
N 1580 880 1560 880 {lab=outn}
C {lab_pin.sym} 1560 880 0 0 {name=l162 lab=outn}
N 1180 960 1160 960 {lab=sum_b}
C {lab_pin.sym} 1160 960 0 0 {name=l163 lab=sum_b}
N 1580 960 1560 960 {lab=sum_a}
C {lab_pin.sym} 1560 960 0 0 {name=l164 lab=sum_a}
N 1220 990 1220 1010 {lab=tail}
N 1220 1010 1420 1010 {lab=tail}
N 1620 990 1620 1010 {lab=tail}
N 1620 1010 1420 1010 {lab=tail}
C {nfet.sym} 1400 1070 0 0 {name=NN0 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1420 1070 2 0 {name=l165 lab=vss}
T {clocked tail} 1460 1030 0 0 0.15 0.15 {}
N 1420 1010 1420 1040 {lab=tail}
C {lab_wire.sym} 1420 1025 0 0 {name=l166 lab=tail}
N 1380 1070 1360 1070 {lab=ck_word}
C {lab_pin.sym} 1360 1070 0 0 {name=l167 lab=ck_word}
C {nfet.sym} 1400 1150 0 0 {name=NNE model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1420 1150 2 0 {name=l168 lab=vss}
T {enable in the tail, so en = 0 stops the comparator with ck_word running} 1460 1110 0 0 0.15 0.15 {}
N 1420 1100 1420 1120 {lab=tail_en}
C {lab_wire.sym} 1420 1110 0 0 {name=l169 lab=tail_en}
N 1380 1150 1360 1150 {lab=en}
C {lab_pin.sym} 1360 1150 0 0 {name=l170 lab=en}
C {lab_pin.sym} 1420 1180 0 0 {name=l171 lab=vss}
C {pfet.sym} 1000 800 0 0 {name=NP1 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1020 800 2 0 {name=l172 lab=vdd}
T {precharge} 1060 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 770 0 0 {name=l173 lab=vdd}
N 1020 830 1020 840 {lab=outn}
N 1020 840 1220 840 {lab=outn}
N 980 800 960 800 {lab=ck_word}
C {lab_pin.sym} 960 800 0 0 {name=l174 lab=ck_word}
C {pfet.sym} 1000 890 0 0 {name=NP3 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1020 890 2 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1020 860 0 0 {name=l176 lab=vdd}
N 1020 920 1020 920 {lab=intp}
N 1020 920 1220 920 {lab=intp}
N 980 890 960 890 {lab=ck_word}
C {lab_pin.sym} 960 890 0 0 {name=l177 lab=ck_word}
C {pfet.sym} 1800 800 0 0 {name=NP2 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1820 800 2 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1820 770 0 0 {name=l179 lab=vdd}
N 1820 830 1820 840 {lab=outp}
N 1820 840 1620 840 {lab=outp}
N 1780 800 1760 800 {lab=ck_word}
C {lab_pin.sym} 1760 800 0 0 {name=l180 lab=ck_word}
C {pfet.sym} 1800 890 0 0 {name=NP4 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1820 890 2 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1820 860 0 0 {name=l182 lab=vdd}
N 1820 920 1820 920 {lab=intn}
N 1820 920 1620 920 {lab=intn}
N 1780 890 1760 890 {lab=ck_word}
C {lab_pin.sym} 1760 890 0 0 {name=l183 lab=ck_word}
C {lab_wire.sym} 1220 840 0 0 {name=l184 lab=outn}
C {lab_wire.sym} 1620 840 0 0 {name=l185 lab=outp}
C {lab_wire.sym} 1220 920 0 0 {name=l186 lab=intp}
C {lab_wire.sym} 1620 920 0 0 {name=l187 lab=intn}
T {SR latch, holds up for the whole word} 2180 620 0 0 0.25 0.25 {}
T {as in the data slicer: inverters load outp and outn alike, weak keepers hold up through precharge} 2200 650 0 0 0.15 0.15 {}
C {pfet.sym} 2200 800 0 0 {name=NS1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2220 800 2 0 {name=l188 lab=vdd}
C {nfet.sym} 2200 880 0 0 {name=NS2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2220 880 2 0 {name=l189 lab=vss}
C {lab_pin.sym} 2220 770 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 2220 910 0 0 {name=l191 lab=vss}
N 2220 830 2220 840 {lab=set}
N 2220 840 2220 850 {lab=set}
N 2220 840 2280 840 {lab=set}
C {lab_pin.sym} 2280 840 0 0 {name=l192 lab=set}
N 2180 800 2160 800 {lab=outn}
N 2160 800 2160 880 {lab=outn}
N 2160 880 2180 880 {lab=outn}
C {lab_pin.sym} 2160 840 0 0 {name=l193 lab=outn}
C {pfet.sym} 2500 800 0 0 {name=NS3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2520 800 2 0 {name=l194 lab=vdd}
C {nfet.sym} 2500 880 0 0 {name=NS4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2520 880 2 0 {name=l195 lab=vss}
C {lab_pin.sym} 2520 770 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 2520 910 0 0 {name=l197 lab=vss}
N 2520 830 2520 840 {lab=reset}
N 2520 840 2520 850 {lab=reset}
N 2520 840 2580 840 {lab=reset}
C {lab_pin.sym} 2580 840 0 0 {name=l198 lab=reset}
N 2480 800 2460 800 {lab=outp}
N 2460 800 2460 880 {lab=outp}
N 2460 880 2480 880 {lab=outp}
C {lab_pin.sym} 2460 840 0 0 {name=l199 lab=outp}
C {pfet.sym} 2800 800 0 0 {name=NS5 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 2820 800 2 0 {name=l200 lab=vdd}
T {drives the slope loop's flip-flop and its wire} 2860 760 0 0 0.15 0.15 {}
C {nfet.sym} 2800 880 0 0 {name=NS6 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 2820 880 2 0 {name=l201 lab=vss}
C {lab_pin.sym} 2820 770 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 2820 910 0 0 {name=l203 lab=vss}
N 2820 830 2820 840 {lab=up}
N 2820 840 2820 850 {lab=up}
N 2820 840 2880 840 {lab=up}
C {lab_pin.sym} 2880 840 0 0 {name=l204 lab=up}
N 2780 800 2760 800 {lab=outn}
C {lab_pin.sym} 2760 800 0 0 {name=l205 lab=outn}
N 2780 880 2760 880 {lab=reset}
C {lab_pin.sym} 2760 880 0 0 {name=l206 lab=reset}
C {pfet.sym} 3100 800 0 0 {name=NS7 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 3120 800 2 0 {name=l207 lab=vdd}
C {nfet.sym} 3100 880 0 0 {name=NS8 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 3120 880 2 0 {name=l208 lab=vss}
C {lab_pin.sym} 3120 770 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 3120 910 0 0 {name=l210 lab=vss}
N 3120 830 3120 840 {lab=upb}
N 3120 840 3120 850 {lab=upb}
N 3120 840 3180 840 {lab=upb}
C {lab_pin.sym} 3180 840 0 0 {name=l211 lab=upb}
N 3080 800 3060 800 {lab=outp}
C {lab_pin.sym} 3060 800 0 0 {name=l212 lab=outp}
N 3080 880 3060 880 {lab=set}
C {lab_pin.sym} 3060 880 0 0 {name=l213 lab=set}
C {pfet.sym} 3400 800 0 0 {name=NK1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3420 800 2 0 {name=l214 lab=vdd}
T {keepers} 3460 760 0 0 0.15 0.15 {}
C {nfet.sym} 3400 880 0 0 {name=NK2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3420 880 2 0 {name=l215 lab=vss}
C {lab_pin.sym} 3420 770 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 3420 910 0 0 {name=l217 lab=vss}
N 3420 830 3420 840 {lab=up}
N 3420 840 3420 850 {lab=up}
N 3420 840 3480 840 {lab=up}
C {lab_pin.sym} 3480 840 0 0 {name=l218 lab=up}
N 3380 800 3360 800 {lab=upb}
N 3360 800 3360 880 {lab=upb}
N 3360 880 3380 880 {lab=upb}
C {lab_pin.sym} 3360 840 0 0 {name=l219 lab=upb}
C {pfet.sym} 3700 800 0 0 {name=NK3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3720 800 2 0 {name=l220 lab=vdd}
C {nfet.sym} 3700 880 0 0 {name=NK4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3720 880 2 0 {name=l221 lab=vss}
C {lab_pin.sym} 3720 770 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 3720 910 0 0 {name=l223 lab=vss}
N 3720 830 3720 840 {lab=upb}
N 3720 840 3720 850 {lab=upb}
N 3720 840 3780 840 {lab=upb}
C {lab_pin.sym} 3780 840 0 0 {name=l224 lab=upb}
N 3680 800 3660 800 {lab=up}
N 3660 800 3660 880 {lab=up}
N 3660 880 3680 880 {lab=up}
C {lab_pin.sym} 3660 840 0 0 {name=l225 lab=up}
T {wire loads} -20 1370 0 0 0.25 0.25 {}
C {capa.sym} 0 1500 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
N 0 1470 0 1450 {lab=en_b}
C {lab_pin.sym} 0 1450 0 0 {name=l226 lab=en_b}
C {lab_pin.sym} 0 1530 0 0 {name=l227 lab=vss}
C {capa.sym} 160 1500 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
N 160 1470 160 1450 {lab=diode_mid}
C {lab_pin.sym} 160 1450 0 0 {name=l228 lab=diode_mid}
C {lab_pin.sym} 160 1530 0 0 {name=l229 lab=vss}
C {capa.sym} 320 1500 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
N 320 1470 320 1450 {lab=hop}
C {lab_pin.sym} 320 1450 0 0 {name=l230 lab=hop}
C {lab_pin.sym} 320 1530 0 0 {name=l231 lab=vss}
C {capa.sym} 480 1500 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
N 480 1470 480 1450 {lab=hon}
C {lab_pin.sym} 480 1450 0 0 {name=l232 lab=hon}
C {lab_pin.sym} 480 1530 0 0 {name=l233 lab=vss}
C {capa.sym} 640 1500 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
N 640 1470 640 1450 {lab=lop}
C {lab_pin.sym} 640 1450 0 0 {name=l234 lab=lop}
C {lab_pin.sym} 640 1530 0 0 {name=l235 lab=vss}
C {capa.sym} 800 1500 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
N 800 1470 800 1450 {lab=lon}
C {lab_pin.sym} 800 1450 0 0 {name=l236 lab=lon}
C {lab_pin.sym} 800 1530 0 0 {name=l237 lab=vss}
C {capa.sym} 960 1500 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
N 960 1470 960 1450 {lab=h_tail1}
C {lab_pin.sym} 960 1450 0 0 {name=l238 lab=h_tail1}
C {lab_pin.sym} 960 1530 0 0 {name=l239 lab=vss}
C {capa.sym} 1120 1500 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
N 1120 1470 1120 1450 {lab=h_tail2}
C {lab_pin.sym} 1120 1450 0 0 {name=l240 lab=h_tail2}
C {lab_pin.sym} 1120 1530 0 0 {name=l241 lab=vss}
C {capa.sym} 1280 1500 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
N 1280 1470 1280 1450 {lab=l_tail1}
C {lab_pin.sym} 1280 1450 0 0 {name=l242 lab=l_tail1}
C {lab_pin.sym} 1280 1530 0 0 {name=l243 lab=vss}
C {capa.sym} 1440 1500 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
N 1440 1470 1440 1450 {lab=l_tail2}
C {lab_pin.sym} 1440 1450 0 0 {name=l244 lab=l_tail2}
C {lab_pin.sym} 1440 1530 0 0 {name=l245 lab=vss}
C {capa.sym} 0 1660 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
N 0 1630 0 1610 {lab=h_tail1_mid}
C {lab_pin.sym} 0 1610 0 0 {name=l246 lab=h_tail1_mid}
C {lab_pin.sym} 0 1690 0 0 {name=l247 lab=vss}
C {capa.sym} 160 1660 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
N 160 1630 160 1610 {lab=h_tail2_mid}
C {lab_pin.sym} 160 1610 0 0 {name=l248 lab=h_tail2_mid}
C {lab_pin.sym} 160 1690 0 0 {name=l249 lab=vss}
C {capa.sym} 320 1660 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
N 320 1630 320 1610 {lab=l_tail1_mid}
C {lab_pin.sym} 320 1610 0 0 {name=l250 lab=l_tail1_mid}
C {lab_pin.sym} 320 1690 0 0 {name=l251 lab=vss}
C {capa.sym} 480 1660 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
N 480 1630 480 1610 {lab=l_tail2_mid}
C {lab_pin.sym} 480 1610 0 0 {name=l252 lab=l_tail2_mid}
C {lab_pin.sym} 480 1690 0 0 {name=l253 lab=vss}
C {capa.sym} 640 1660 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
N 640 1630 640 1610 {lab=gh_tail}
C {lab_pin.sym} 640 1610 0 0 {name=l254 lab=gh_tail}
C {lab_pin.sym} 640 1690 0 0 {name=l255 lab=vss}
C {capa.sym} 800 1660 0 0 {name=CW16 value="\{0.15f*wire_scale\}"}
N 800 1630 800 1610 {lab=gl_tail}
C {lab_pin.sym} 800 1610 0 0 {name=l256 lab=gl_tail}
C {lab_pin.sym} 800 1690 0 0 {name=l257 lab=vss}
C {capa.sym} 960 1660 0 0 {name=CW17 value="\{0.15f*wire_scale\}"}
N 960 1630 960 1610 {lab=gh_tail_mid1}
C {lab_pin.sym} 960 1610 0 0 {name=l258 lab=gh_tail_mid1}
C {lab_pin.sym} 960 1690 0 0 {name=l259 lab=vss}
C {capa.sym} 1120 1660 0 0 {name=CW18 value="\{0.15f*wire_scale\}"}
N 1120 1630 1120 1610 {lab=gh_tail_mid2}
C {lab_pin.sym} 1120 1610 0 0 {name=l260 lab=gh_tail_mid2}
C {lab_pin.sym} 1120 1690 0 0 {name=l261 lab=vss}
C {capa.sym} 1280 1660 0 0 {name=CW19 value="\{0.15f*wire_scale\}"}
N 1280 1630 1280 1610 {lab=gh_tail_mid3}
C {lab_pin.sym} 1280 1610 0 0 {name=l262 lab=gh_tail_mid3}
C {lab_pin.sym} 1280 1690 0 0 {name=l263 lab=vss}
C {capa.sym} 1440 1660 0 0 {name=CW20 value="\{0.15f*wire_scale\}"}
N 1440 1630 1440 1610 {lab=gl_tail_mid1}
C {lab_pin.sym} 1440 1610 0 0 {name=l264 lab=gl_tail_mid1}
C {lab_pin.sym} 1440 1690 0 0 {name=l265 lab=vss}
C {capa.sym} 0 1820 0 0 {name=CW21 value="\{0.15f*wire_scale\}"}
N 0 1790 0 1770 {lab=gl_tail_mid2}
C {lab_pin.sym} 0 1770 0 0 {name=l266 lab=gl_tail_mid2}
C {lab_pin.sym} 0 1850 0 0 {name=l267 lab=vss}
C {capa.sym} 160 1820 0 0 {name=CW22 value="\{0.15f*wire_scale\}"}
N 160 1790 160 1770 {lab=gl_tail_mid3}
C {lab_pin.sym} 160 1770 0 0 {name=l268 lab=gl_tail_mid3}
C {lab_pin.sym} 160 1850 0 0 {name=l269 lab=vss}
C {capa.sym} 320 1820 0 0 {name=CW23 value="\{0.15f*wire_scale\}"}
N 320 1790 320 1770 {lab=sum_a}
C {lab_pin.sym} 320 1770 0 0 {name=l270 lab=sum_a}
C {lab_pin.sym} 320 1850 0 0 {name=l271 lab=vss}
C {capa.sym} 480 1820 0 0 {name=CW24 value="\{0.15f*wire_scale\}"}
N 480 1790 480 1770 {lab=sum_b}
C {lab_pin.sym} 480 1770 0 0 {name=l272 lab=sum_b}
C {lab_pin.sym} 480 1850 0 0 {name=l273 lab=vss}
C {capa.sym} 640 1820 0 0 {name=CW25 value="\{0.15f*wire_scale\}"}
N 640 1790 640 1770 {lab=ref0_top}
C {lab_pin.sym} 640 1770 0 0 {name=l274 lab=ref0_top}
C {lab_pin.sym} 640 1850 0 0 {name=l275 lab=vss}
C {capa.sym} 800 1820 0 0 {name=CW26 value="\{0.15f*wire_scale\}"}
N 800 1790 800 1770 {lab=ref1_top}
C {lab_pin.sym} 800 1770 0 0 {name=l276 lab=ref1_top}
C {lab_pin.sym} 800 1850 0 0 {name=l277 lab=vss}
C {capa.sym} 960 1820 0 0 {name=CW27 value="\{0.15f*wire_scale\}"}
N 960 1790 960 1770 {lab=ref2_top}
C {lab_pin.sym} 960 1770 0 0 {name=l278 lab=ref2_top}
C {lab_pin.sym} 960 1850 0 0 {name=l279 lab=vss}
C {capa.sym} 1120 1820 0 0 {name=CW28 value="\{0.15f*wire_scale\}"}
N 1120 1790 1120 1770 {lab=ref3_top}
C {lab_pin.sym} 1120 1770 0 0 {name=l280 lab=ref3_top}
C {lab_pin.sym} 1120 1850 0 0 {name=l281 lab=vss}
C {capa.sym} 1280 1820 0 0 {name=CW29 value="\{0.15f*wire_scale\}"}
N 1280 1790 1280 1770 {lab=ref0_mid1}
C {lab_pin.sym} 1280 1770 0 0 {name=l282 lab=ref0_mid1}
C {lab_pin.sym} 1280 1850 0 0 {name=l283 lab=vss}
C {capa.sym} 1440 1820 0 0 {name=CW30 value="\{0.15f*wire_scale\}"}
N 1440 1790 1440 1770 {lab=ref0_mid2}
C {lab_pin.sym} 1440 1770 0 0 {name=l284 lab=ref0_mid2}
C {lab_pin.sym} 1440 1850 0 0 {name=l285 lab=vss}
C {capa.sym} 0 1980 0 0 {name=CW31 value="\{0.15f*wire_scale\}"}
N 0 1950 0 1930 {lab=ref0_mid3}
C {lab_pin.sym} 0 1930 0 0 {name=l286 lab=ref0_mid3}
C {lab_pin.sym} 0 2010 0 0 {name=l287 lab=vss}
C {capa.sym} 160 1980 0 0 {name=CW32 value="\{0.15f*wire_scale\}"}
N 160 1950 160 1930 {lab=ref1_mid1}
C {lab_pin.sym} 160 1930 0 0 {name=l288 lab=ref1_mid1}
C {lab_pin.sym} 160 2010 0 0 {name=l289 lab=vss}
C {capa.sym} 320 1980 0 0 {name=CW33 value="\{0.15f*wire_scale\}"}
N 320 1950 320 1930 {lab=ref1_mid2}
C {lab_pin.sym} 320 1930 0 0 {name=l290 lab=ref1_mid2}
C {lab_pin.sym} 320 2010 0 0 {name=l291 lab=vss}
C {capa.sym} 480 1980 0 0 {name=CW34 value="\{0.15f*wire_scale\}"}
N 480 1950 480 1930 {lab=ref1_mid3}
C {lab_pin.sym} 480 1930 0 0 {name=l292 lab=ref1_mid3}
C {lab_pin.sym} 480 2010 0 0 {name=l293 lab=vss}
C {capa.sym} 640 1980 0 0 {name=CW35 value="\{0.15f*wire_scale\}"}
N 640 1950 640 1930 {lab=ref2_mid1}
C {lab_pin.sym} 640 1930 0 0 {name=l294 lab=ref2_mid1}
C {lab_pin.sym} 640 2010 0 0 {name=l295 lab=vss}
C {capa.sym} 800 1980 0 0 {name=CW36 value="\{0.15f*wire_scale\}"}
N 800 1950 800 1930 {lab=ref2_mid2}
C {lab_pin.sym} 800 1930 0 0 {name=l296 lab=ref2_mid2}
C {lab_pin.sym} 800 2010 0 0 {name=l297 lab=vss}
C {capa.sym} 960 1980 0 0 {name=CW37 value="\{0.15f*wire_scale\}"}
N 960 1950 960 1930 {lab=ref2_mid3}
C {lab_pin.sym} 960 1930 0 0 {name=l298 lab=ref2_mid3}
C {lab_pin.sym} 960 2010 0 0 {name=l299 lab=vss}
C {capa.sym} 1120 1980 0 0 {name=CW38 value="\{0.15f*wire_scale\}"}
N 1120 1950 1120 1930 {lab=ref3_mid1}
C {lab_pin.sym} 1120 1930 0 0 {name=l300 lab=ref3_mid1}
C {lab_pin.sym} 1120 2010 0 0 {name=l301 lab=vss}
C {capa.sym} 1280 1980 0 0 {name=CW39 value="\{0.15f*wire_scale\}"}
N 1280 1950 1280 1930 {lab=ref3_mid2}
C {lab_pin.sym} 1280 1930 0 0 {name=l302 lab=ref3_mid2}
C {lab_pin.sym} 1280 2010 0 0 {name=l303 lab=vss}
C {capa.sym} 1440 1980 0 0 {name=CW40 value="\{0.15f*wire_scale\}"}
N 1440 1950 1440 1930 {lab=ref3_mid3}
C {lab_pin.sym} 1440 1930 0 0 {name=l304 lab=ref3_mid3}
C {lab_pin.sym} 1440 2010 0 0 {name=l305 lab=vss}
C {capa.sym} 0 2140 0 0 {name=CW41 value="\{0.15f*wire_scale\}"}
N 0 2110 0 2090 {lab=outp}
C {lab_pin.sym} 0 2090 0 0 {name=l306 lab=outp}
C {lab_pin.sym} 0 2170 0 0 {name=l307 lab=vss}
C {capa.sym} 160 2140 0 0 {name=CW42 value="\{0.15f*wire_scale\}"}
N 160 2110 160 2090 {lab=outn}
C {lab_pin.sym} 160 2090 0 0 {name=l308 lab=outn}
C {lab_pin.sym} 160 2170 0 0 {name=l309 lab=vss}
C {capa.sym} 320 2140 0 0 {name=CW43 value="\{0.15f*wire_scale\}"}
N 320 2110 320 2090 {lab=intp}
C {lab_pin.sym} 320 2090 0 0 {name=l310 lab=intp}
C {lab_pin.sym} 320 2170 0 0 {name=l311 lab=vss}
C {capa.sym} 480 2140 0 0 {name=CW44 value="\{0.15f*wire_scale\}"}
N 480 2110 480 2090 {lab=intn}
C {lab_pin.sym} 480 2090 0 0 {name=l312 lab=intn}
C {lab_pin.sym} 480 2170 0 0 {name=l313 lab=vss}
C {capa.sym} 640 2140 0 0 {name=CW45 value="\{0.15f*wire_scale\}"}
N 640 2110 640 2090 {lab=tail}
C {lab_pin.sym} 640 2090 0 0 {name=l314 lab=tail}
C {lab_pin.sym} 640 2170 0 0 {name=l315 lab=vss}
C {capa.sym} 800 2140 0 0 {name=CW46 value="\{0.15f*wire_scale\}"}
N 800 2110 800 2090 {lab=tail_en}
C {lab_pin.sym} 800 2090 0 0 {name=l316 lab=tail_en}
C {lab_pin.sym} 800 2170 0 0 {name=l317 lab=vss}
C {capa.sym} 960 2140 0 0 {name=CW47 value="\{0.15f*wire_scale\}"}
N 960 2110 960 2090 {lab=set}
C {lab_pin.sym} 960 2090 0 0 {name=l318 lab=set}
C {lab_pin.sym} 960 2170 0 0 {name=l319 lab=vss}
C {capa.sym} 1120 2140 0 0 {name=CW48 value="\{0.15f*wire_scale\}"}
N 1120 2110 1120 2090 {lab=reset}
C {lab_pin.sym} 1120 2090 0 0 {name=l320 lab=reset}
C {lab_pin.sym} 1120 2170 0 0 {name=l321 lab=vss}
C {capa.sym} 1280 2140 0 0 {name=CW49 value="\{0.15f*wire_scale\}"}
N 1280 2110 1280 2090 {lab=up}
C {lab_pin.sym} 1280 2090 0 0 {name=l322 lab=up}
C {lab_pin.sym} 1280 2170 0 0 {name=l323 lab=vss}
C {capa.sym} 1440 2140 0 0 {name=CW50 value="\{0.15f*wire_scale\}"}
N 1440 2110 1440 2090 {lab=upb}
C {lab_pin.sym} 1440 2090 0 0 {name=l324 lab=upb}
C {lab_pin.sym} 1440 2170 0 0 {name=l325 lab=vss}
