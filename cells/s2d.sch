v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {s2d: single-ended to differential stage with its offset sink} -800 -640 0 0 0.4 0.4 {}
T {Two pmos followers lift inp and inref for an nmos pair with resistor loads. The offset sink at isink is a seven-bit coarse DAC plus a trim current. The gm cell integrates the output offset onto Ctrim, and the T-switches hold that trim voltage while hold is high.} -800 -590 0 0 0.2 0.2 {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -370 0 0 {name=p2 lab=inref}
C {opin.sym} -800 -340 0 0 {name=p3 lab=outp}
C {opin.sym} -800 -310 0 0 {name=p4 lab=outn}
C {iopin.sym} -800 -280 0 0 {name=p5 lab=isink}
C {ipin.sym} -800 -250 0 0 {name=p6 lab=offset_code6}
C {ipin.sym} -800 -220 0 0 {name=p7 lab=offset_code5}
C {ipin.sym} -800 -190 0 0 {name=p8 lab=offset_code4}
C {ipin.sym} -800 -160 0 0 {name=p9 lab=offset_code3}
C {ipin.sym} -800 -130 0 0 {name=p10 lab=offset_code2}
C {ipin.sym} -800 -100 0 0 {name=p11 lab=offset_code1}
C {ipin.sym} -800 -70 0 0 {name=p12 lab=offset_code0}
C {ipin.sym} -800 -40 0 0 {name=p13 lab=hold}
C {ipin.sym} -800 -10 0 0 {name=p14 lab=en}
C {iopin.sym} -800 20 0 0 {name=p15 lab=ibias}
C {iopin.sym} -800 50 0 0 {name=p16 lab=vdd}
C {iopin.sym} -800 80 0 0 {name=p17 lab=vss}
B 4 -480 -60 880 500 {dash=5 fill=false}
T {bias} -460 -50 0 0 0.3 0.3 {}
C {nfet.sym} -400 300 0 0 {name=Nbias_off model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -380 300 2 0 {name=l1 lab=vss}
T {pulls every mirror gate low when disabled} -440 360 0 0 0.2 0.2 {}
C {nfet.sym} -100 300 0 0 {name=Nbias model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} -80 300 2 0 {name=l2 lab=vss}
T {20 uA at 2 uA a fin, the DAC unit is one fin} -140 360 0 0 0.2 0.2 {}
C {nfet.sym} 250 300 0 0 {name=Npref model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 270 300 2 0 {name=l3 lab=vss}
T {20 uA for the pmos bias line} 210 360 0 0 0.2 0.2 {}
C {pfet.sym} 250 100 0 0 {name=Npdiode model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 270 100 2 0 {name=l4 lab=vdd}
T {5 uA a fin} 335 96 0 0 0.2 0.2 {}
C {pfet.sym} 520 100 0 0 {name=Npbias_off model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 100 2 0 {name=l5 lab=vdd}
T {turns the followers off when disabled} 605 96 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 330 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -80 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 330 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 270 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 540 70 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -420 300 0 0 {name=l11 lab=en_b}
C {lab_pin.sym} 500 100 0 0 {name=l12 lab=en}
C {lab_pin.sym} -80 180 0 0 {name=l13 lab=ibias}
C {lab_wire.sym} 540 200 0 0 {name=l14 lab=pbias}
B 4 920 -60 2460 500 {dash=5 fill=false}
T {level shift} 940 -50 0 0 0.3 0.3 {}
C {pfet.sym} 1000 100 0 0 {name=Nsrcp model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1020 100 2 0 {name=l15 lab=vdd}
T {120 uA follower current} 1085 96 0 0 0.2 0.2 {}
C {pfet.sym} 1000 260 0 0 {name=Nfolp model=pmos_slvt l=21n nfin=48}
C {lab_pin.sym} 1020 260 2 0 {name=l16 lab=vdd}
T {pmos follower lifts the 0.33 V inverter level by about 0.2 V for the nmos pair} 1085 256 0 0 0.2 0.2 {}
C {pfet.sym} 1800 100 0 0 {name=Nsrcr model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1820 100 2 0 {name=l17 lab=vdd}
T {120 uA follower current} 1885 96 0 0 0.2 0.2 {}
C {pfet.sym} 1800 260 0 0 {name=Nfolr model=pmos_slvt l=21n nfin=48}
C {lab_pin.sym} 1820 260 2 0 {name=l18 lab=vdd}
T {pmos follower lifts the 0.33 V inverter level by about 0.2 V for the nmos pair} 1885 256 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 70 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1020 290 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1820 290 0 0 {name=l22 lab=vss}
C {lab_wire.sym} 1020 180 0 0 {name=l23 lab=sp}
C {lab_wire.sym} 1820 180 0 0 {name=l24 lab=sr}
C {lab_pin.sym} 980 260 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 1780 260 0 0 {name=l26 lab=inref}
B 4 2520 -60 3560 500 {dash=5 fill=false}
T {differential pair} 2540 -50 0 0 0.3 0.3 {}
C {res.sym} 2720 100 0 0 {name=RLp value="\{800*rscale\}"}
C {res.sym} 3220 100 0 0 {name=RLn value="\{800*rscale\}"}
T {0.16 V drop at 200 uA} 2820 92 0 0 0.2 0.2 {}
C {nfet.sym} 2700 260 0 0 {name=Nin model=nmos_slvt l=21n nfin=28}
C {lab_pin.sym} 2720 260 2 0 {name=l27 lab=vss}
T {gm about 1.9 mS per side for a gain near 1.5} 2805 256 0 0 0.2 0.2 {}
C {nfet.sym} 3200 260 0 0 {name=Nref model=nmos_slvt l=21n nfin=28}
C {lab_pin.sym} 3220 260 2 0 {name=l28 lab=vss}
C {nfet.sym} 2950 420 0 0 {name=Ntail model=nmos_lvt l=21n nfin=200}
C {lab_pin.sym} 2970 420 2 0 {name=l29 lab=vss}
T {400 uA tail, about 0.15 V of headroom at ss} 3055 416 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 70 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 3220 70 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2970 450 0 0 {name=l32 lab=vss}
C {lab_wire.sym} 2720 180 0 0 {name=l33 lab=outp}
C {lab_wire.sym} 3220 180 0 0 {name=l34 lab=outn}
C {lab_wire.sym} 2970 340 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 2680 260 0 0 {name=l36 lab=sp}
C {lab_pin.sym} 3180 260 0 0 {name=l37 lab=sr}
C {lab_pin.sym} 2930 420 0 0 {name=l38 lab=ibias}
B 4 -480 680 2900 1200 {dash=5 fill=false}
T {coarse sink DAC} -460 690 0 0 0.3 0.3 {}
C {res.sym} -300 900 0 0 {name=Rdac value="\{50k*rscale\}"}
T {filters the diode noise ahead of a gain of up to 12.7} -200 906 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=Cdac value="\{0.4p*cscale\}"}
T {20 ns, so wake is not slowed} 130 1096 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 830 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 0 1130 0 0 {name=l40 lab=vss}
C {lab_wire.sym} -300 1040 0 0 {name=l41 lab=vdac}
C {lab_pin.sym} 100 780 0 0 {name=l42 lab=isink}
C {s2d_dac_bit.sym} 300 900 0 0 {name=xbit0 nf=1}
C {lab_pin.sym} 220 880 0 0 {name=l43 lab=offset_code0}
C {lab_pin.sym} 220 920 0 0 {name=l44 lab=en_b}
C {lab_pin.sym} 340 820 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 340 980 0 0 {name=l46 lab=vss}
C {s2d_dac_bit.sym} 700 900 0 0 {name=xbit1 nf=2}
C {lab_pin.sym} 620 880 0 0 {name=l47 lab=offset_code1}
C {lab_pin.sym} 620 920 0 0 {name=l48 lab=en_b}
C {lab_pin.sym} 740 820 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 740 980 0 0 {name=l50 lab=vss}
C {s2d_dac_bit.sym} 1100 900 0 0 {name=xbit2 nf=4}
C {lab_pin.sym} 1020 880 0 0 {name=l51 lab=offset_code2}
C {lab_pin.sym} 1020 920 0 0 {name=l52 lab=en_b}
C {lab_pin.sym} 1140 820 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1140 980 0 0 {name=l54 lab=vss}
C {s2d_dac_bit.sym} 1500 900 0 0 {name=xbit3 nf=8}
C {lab_pin.sym} 1420 880 0 0 {name=l55 lab=offset_code3}
C {lab_pin.sym} 1420 920 0 0 {name=l56 lab=en_b}
C {lab_pin.sym} 1540 820 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1540 980 0 0 {name=l58 lab=vss}
C {s2d_dac_bit.sym} 1900 900 0 0 {name=xbit4 nf=16}
C {lab_pin.sym} 1820 880 0 0 {name=l59 lab=offset_code4}
C {lab_pin.sym} 1820 920 0 0 {name=l60 lab=en_b}
C {lab_pin.sym} 1940 820 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1940 980 0 0 {name=l62 lab=vss}
C {s2d_dac_bit.sym} 2300 900 0 0 {name=xbit5 nf=32}
C {lab_pin.sym} 2220 880 0 0 {name=l63 lab=offset_code5}
C {lab_pin.sym} 2220 920 0 0 {name=l64 lab=en_b}
C {lab_pin.sym} 2340 820 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2340 980 0 0 {name=l66 lab=vss}
C {s2d_dac_bit.sym} 2700 900 0 0 {name=xbit6 nf=64}
C {lab_pin.sym} 2620 880 0 0 {name=l67 lab=offset_code6}
C {lab_pin.sym} 2620 920 0 0 {name=l68 lab=en_b}
C {lab_pin.sym} 2740 820 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2740 980 0 0 {name=l70 lab=vss}
T {2 uA} 365 895 0 0 0.2 0.2 {}
T {128 uA} 2765 895 0 0 0.2 0.2 {}
B 4 -480 1380 960 2440 {dash=5 fill=false}
T {trim loop gm cell} -460 1390 0 0 0.3 0.3 {}
C {pfet.sym} 0 1500 0 0 {name=Ngdiode4 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 1500 2 0 {name=l71 lab=vdd}
C {lab_pin.sym} 20 1470 0 0 {name=l72 lab=vdd}
C {lab_wire.sym} 20 1550 0 0 {name=l73 lab=gdm3}
C {pfet.sym} 0 1600 0 0 {name=Ngdiode3 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 1600 2 0 {name=l74 lab=vdd}
C {lab_wire.sym} 20 1650 0 0 {name=l75 lab=gdm2}
C {pfet.sym} 0 1700 0 0 {name=Ngdiode2 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 1700 2 0 {name=l76 lab=vdd}
C {lab_wire.sym} 20 1750 0 0 {name=l77 lab=gdm}
C {pfet.sym} 0 1800 0 0 {name=Ngdiode model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 1800 2 0 {name=l78 lab=vdd}
C {pfet.sym} 700 1500 0 0 {name=Ngmirror4 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 720 1500 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 720 1470 0 0 {name=l80 lab=vdd}
C {lab_wire.sym} 720 1550 0 0 {name=l81 lab=gom3}
C {pfet.sym} 700 1600 0 0 {name=Ngmirror3 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 720 1600 2 0 {name=l82 lab=vdd}
C {lab_wire.sym} 720 1650 0 0 {name=l83 lab=gom2}
C {pfet.sym} 700 1700 0 0 {name=Ngmirror2 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 720 1700 2 0 {name=l84 lab=vdd}
C {lab_wire.sym} 720 1750 0 0 {name=l85 lab=gom}
C {pfet.sym} 700 1800 0 0 {name=Ngmirror model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 720 1800 2 0 {name=l86 lab=vdd}
C {nfet.sym} 0 1900 0 0 {name=Ngp model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 20 1900 2 0 {name=l87 lab=vss}
T {rvt keeps the tail low so gout can reach the trim range} 110 1885 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 1950 0 0 {name=l88 lab=gps}
C {nfet.sym} 0 2000 0 0 {name=Ngp2 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 20 2000 2 0 {name=l89 lab=vss}
T {four in series for output resistance and loop gain} 110 1985 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 2050 0 0 {name=l90 lab=gps2}
C {nfet.sym} 0 2100 0 0 {name=Ngp3 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 20 2100 2 0 {name=l91 lab=vss}
C {lab_wire.sym} 20 2150 0 0 {name=l92 lab=gps3}
C {nfet.sym} 0 2200 0 0 {name=Ngp4 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 20 2200 2 0 {name=l93 lab=vss}
C {lab_pin.sym} -40 2200 0 0 {name=l94 lab=outp}
C {nfet.sym} 700 1900 0 0 {name=Ngn model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 720 1900 2 0 {name=l95 lab=vss}
C {lab_wire.sym} 720 1950 0 0 {name=l96 lab=gns}
C {nfet.sym} 700 2000 0 0 {name=Ngn2 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 720 2000 2 0 {name=l97 lab=vss}
C {lab_wire.sym} 720 2050 0 0 {name=l98 lab=gns2}
C {nfet.sym} 700 2100 0 0 {name=Ngn3 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 720 2100 2 0 {name=l99 lab=vss}
C {lab_wire.sym} 720 2150 0 0 {name=l100 lab=gns3}
C {nfet.sym} 700 2200 0 0 {name=Ngn4 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 720 2200 2 0 {name=l101 lab=vss}
C {lab_pin.sym} 660 2200 0 0 {name=l102 lab=outn}
C {lab_wire.sym} 20 1850 0 0 {name=l103 lab=gd}
C {nfet.sym} 350 2360 0 0 {name=Ngtail model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 370 2360 2 0 {name=l104 lab=vss}
T {2 uA, so the loop stays under 1 MHz with the stronger trim pair} 470 2350 0 0 0.2 0.2 {}
C {lab_pin.sym} 370 2390 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 330 2360 0 0 {name=l106 lab=ibias}
C {lab_wire.sym} 370 2280 0 0 {name=l107 lab=gtail}
B 4 1000 1380 2800 2440 {dash=5 fill=false}
T {hold switch and buffered middle} 1020 1390 0 0 0.3 0.3 {}
C {nfet.sym} 1300 1800 2 1 {name=Nt1n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 1800 2 0 {name=l108 lab=vss}
T {T-switch, one fin for low leakage} 1330 1690 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1800 0 0 {name=Nt1p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1520 1800 2 0 {name=l109 lab=vdd}
C {nfet.sym} 1300 1960 2 1 {name=Nt2n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 1960 2 0 {name=l110 lab=vss}
C {pfet.sym} 1500 1960 0 0 {name=Nt2p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1520 1960 2 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1280 1800 0 0 {name=l112 lab=hold_b}
C {lab_pin.sym} 1280 1960 0 0 {name=l113 lab=hold_b}
C {lab_pin.sym} 1480 1800 0 0 {name=l114 lab=hold}
C {lab_pin.sym} 1480 1960 0 0 {name=l115 lab=hold}
C {lab_wire.sym} 1060 1850 0 0 {name=l116 lab=gout}
C {lab_wire.sym} 1420 1900 0 0 {name=l117 lab=mid}
C {capa.sym} 1420 2120 0 0 {name=Ctrim value="\{7p*cscale\}"}
T {keeps the loop under 1 MHz at ff_m20c} 1530 2116 0 0 0.2 0.2 {}
C {lab_wire.sym} 1420 2020 0 0 {name=l118 lab=trim}
C {lab_pin.sym} 1420 2150 0 0 {name=l119 lab=vss}
C {pfet.sym} 1700 1700 0 0 {name=Nbmir model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1720 1700 2 0 {name=l120 lab=vdd}
C {pfet.sym} 2000 1700 0 0 {name=Nbdio model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 1700 2 0 {name=l121 lab=vdd}
C {nfet.sym} 1700 1860 0 0 {name=Nbn model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1720 1860 2 0 {name=l122 lab=vss}
C {nfet.sym} 2000 1860 0 0 {name=Nbp model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 1860 2 0 {name=l123 lab=vss}
T {unity-gain follower of the trim voltage} 2085 1856 0 0 0.2 0.2 {}
C {nfet.sym} 1850 2010 0 0 {name=Nbtail model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1870 2010 2 0 {name=l124 lab=vss}
C {lab_pin.sym} 1720 1670 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2020 1670 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1870 2040 0 0 {name=l127 lab=vss}
C {lab_wire.sym} 2020 1780 0 0 {name=l128 lab=bd}
C {lab_wire.sym} 1870 1930 0 0 {name=l129 lab=btail}
C {lab_pin.sym} 1980 1860 0 0 {name=l130 lab=trim}
C {pfet.sym} 2400 1700 0 0 {name=Nbon model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2420 1700 2 0 {name=l131 lab=vdd}
T {buffer runs only while held} 2440 1640 0 0 0.2 0.2 {}
C {res.sym} 2420 1810 0 0 {name=Rbuf value="\{1Meg*rscale\}"}
T {about 0.4 uA, no ibias needed in idle} 2530 1806 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1940 0 0 {name=Nbdiode model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2420 1940 2 0 {name=l132 lab=vss}
C {lab_pin.sym} 2420 1670 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2420 1970 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2380 1700 0 0 {name=l135 lab=hold_b}
C {lab_wire.sym} 2420 1760 0 0 {name=l136 lab=bres}
C {lab_wire.sym} 2420 1880 0 0 {name=l137 lab=bbias}
B 4 2880 1380 4460 2440 {dash=5 fill=false}
T {trim current} 2900 1390 0 0 0.3 0.3 {}
C {pfet.sym} 3000 1600 0 0 {name=Nvt_on model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3020 1600 2 0 {name=l138 lab=vdd}
T {switch on the top, so vtr falls and side b is off when disabled} 3085 1596 0 0 0.2 0.2 {}
C {res.sym} 3020 1720 0 0 {name=Rvt1 value="\{180k*rscale\}"}
T {trim reference near 0.63 vdd, mid range of the gm cell} 3140 1716 0 0 0.2 0.2 {}
C {res.sym} 3020 1880 0 0 {name=Rvt2 value="\{310k*rscale\}"}
C {lab_pin.sym} 3020 1570 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 3020 1910 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 2980 1600 0 0 {name=l141 lab=en_b}
C {lab_wire.sym} 3020 1660 0 0 {name=l142 lab=vtrt}
C {pfet.sym} 3600 1600 0 0 {name=Ntbd model=pmos_lvt l=21n nfin=5}
C {lab_pin.sym} 3620 1600 2 0 {name=l143 lab=vdd}
C {pfet.sym} 4000 1600 0 0 {name=Ntbm model=pmos_lvt l=21n nfin=5}
C {lab_pin.sym} 4020 1600 2 0 {name=l144 lab=vdd}
T {returns side b so the trim is +-12 uA about zero} 4085 1596 0 0 0.2 0.2 {}
C {nfet.sym} 3600 1800 0 0 {name=Ntb model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 3620 1800 2 0 {name=l145 lab=vss}
C {nfet.sym} 4000 1800 0 0 {name=Nta model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 4020 1800 2 0 {name=l146 lab=vss}
T {more trim voltage, more sink} 4085 1796 0 0 0.2 0.2 {}
C {nfet.sym} 3800 1950 0 0 {name=Ntt2 model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 3820 1950 2 0 {name=l147 lab=vss}
C {nfet.sym} 3800 2060 0 0 {name=Ntt1 model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 3820 2060 2 0 {name=l148 lab=vss}
T {two in series give about 12 uA, twice the old gm for loop gain} 3885 2056 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 1570 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 4020 1570 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 3820 2090 0 0 {name=l151 lab=vss}
C {lab_wire.sym} 3020 1800 0 0 {name=l152 lab=vtr}
C {lab_wire.sym} 3620 1700 0 0 {name=l153 lab=tb}
C {lab_pin.sym} 4200 1700 2 0 {name=l154 lab=isink}
C {lab_pin.sym} 3980 1800 0 0 {name=l155 lab=trim}
C {lab_wire.sym} 3820 1870 0 0 {name=l156 lab=ttail}
C {lab_wire.sym} 3820 2005 0 0 {name=l157 lab=tt1}
C {lab_pin.sym} 3740 1950 0 0 {name=l158 lab=ibias}
B 4 -480 2540 900 2920 {dash=5 fill=false}
T {enable and hold inverters} -460 2550 0 0 0.3 0.3 {}
C {pfet.sym} 0 2700 0 0 {name=NIenp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2700 2 0 {name=l159 lab=vdd}
C {nfet.sym} 0 2820 0 0 {name=NIenn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 2820 2 0 {name=l160 lab=vss}
C {lab_pin.sym} 20 2670 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 20 2850 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 120 2760 2 0 {name=l163 lab=en_b}
C {lab_pin.sym} -100 2760 0 0 {name=l164 lab=en}
C {pfet.sym} 500 2700 0 0 {name=NIholdp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 2700 2 0 {name=l165 lab=vdd}
C {nfet.sym} 500 2820 0 0 {name=NIholdn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 520 2820 2 0 {name=l166 lab=vss}
C {lab_pin.sym} 520 2670 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 520 2850 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 620 2760 2 0 {name=l169 lab=hold_b}
C {lab_pin.sym} 400 2760 0 0 {name=l170 lab=hold}
B 4 -480 3020 1700 3560 {dash=5 fill=false}
T {wire loads} -460 3030 0 0 0.3 0.3 {}
C {capa.sym} -300 3160 0 0 {name=Cw1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -300 3130 0 0 {name=l171 lab=outp}
C {lab_pin.sym} -300 3190 0 0 {name=l172 lab=vss}
C {capa.sym} -140 3160 0 0 {name=Cw2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -140 3130 0 0 {name=l173 lab=outn}
C {lab_pin.sym} -140 3190 0 0 {name=l174 lab=vss}
C {capa.sym} 20 3160 0 0 {name=Cw31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 20 3130 0 0 {name=l175 lab=gps}
C {lab_pin.sym} 20 3190 0 0 {name=l176 lab=vss}
C {capa.sym} 180 3160 0 0 {name=Cw32 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 180 3130 0 0 {name=l177 lab=gns}
C {lab_pin.sym} 180 3190 0 0 {name=l178 lab=vss}
C {capa.sym} 340 3160 0 0 {name=Cw33 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 340 3130 0 0 {name=l179 lab=gdm}
C {lab_pin.sym} 340 3190 0 0 {name=l180 lab=vss}
C {capa.sym} 500 3160 0 0 {name=Cw34 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 500 3130 0 0 {name=l181 lab=gom}
C {lab_pin.sym} 500 3190 0 0 {name=l182 lab=vss}
C {capa.sym} 660 3160 0 0 {name=Cw35 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 660 3130 0 0 {name=l183 lab=pbias}
C {lab_pin.sym} 660 3190 0 0 {name=l184 lab=vss}
C {capa.sym} 820 3160 0 0 {name=Cw36 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 820 3130 0 0 {name=l185 lab=sp}
C {lab_pin.sym} 820 3190 0 0 {name=l186 lab=vss}
C {capa.sym} 980 3160 0 0 {name=Cw37 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 3130 0 0 {name=l187 lab=sr}
C {lab_pin.sym} 980 3190 0 0 {name=l188 lab=vss}
C {capa.sym} 1140 3160 0 0 {name=Cw38 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1140 3130 0 0 {name=l189 lab=tail}
C {lab_pin.sym} 1140 3190 0 0 {name=l190 lab=vss}
C {capa.sym} 1300 3160 0 0 {name=Cw39 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1300 3130 0 0 {name=l191 lab=vdac}
C {lab_pin.sym} 1300 3190 0 0 {name=l192 lab=vss}
C {capa.sym} 1460 3160 0 0 {name=Cw40 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1460 3130 0 0 {name=l193 lab=gtail}
C {lab_pin.sym} 1460 3190 0 0 {name=l194 lab=vss}
C {capa.sym} -300 3320 0 0 {name=Cw41 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -300 3290 0 0 {name=l195 lab=gd}
C {lab_pin.sym} -300 3350 0 0 {name=l196 lab=vss}
C {capa.sym} -140 3320 0 0 {name=Cw42 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -140 3290 0 0 {name=l197 lab=gout}
C {lab_pin.sym} -140 3350 0 0 {name=l198 lab=vss}
C {capa.sym} 20 3320 0 0 {name=Cw43 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 20 3290 0 0 {name=l199 lab=mid}
C {lab_pin.sym} 20 3350 0 0 {name=l200 lab=vss}
C {capa.sym} 180 3320 0 0 {name=Cw44 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 180 3290 0 0 {name=l201 lab=trim}
C {lab_pin.sym} 180 3350 0 0 {name=l202 lab=vss}
C {capa.sym} 340 3320 0 0 {name=Cw45 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 340 3290 0 0 {name=l203 lab=bres}
C {lab_pin.sym} 340 3350 0 0 {name=l204 lab=vss}
C {capa.sym} 500 3320 0 0 {name=Cw46 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 500 3290 0 0 {name=l205 lab=bbias}
C {lab_pin.sym} 500 3350 0 0 {name=l206 lab=vss}
C {capa.sym} 660 3320 0 0 {name=Cw47 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 660 3290 0 0 {name=l207 lab=btail}
C {lab_pin.sym} 660 3350 0 0 {name=l208 lab=vss}
C {capa.sym} 820 3320 0 0 {name=Cw48 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 820 3290 0 0 {name=l209 lab=bd}
C {lab_pin.sym} 820 3350 0 0 {name=l210 lab=vss}
C {capa.sym} 980 3320 0 0 {name=Cw49 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 3290 0 0 {name=l211 lab=vtr}
C {lab_pin.sym} 980 3350 0 0 {name=l212 lab=vss}
C {capa.sym} 1140 3320 0 0 {name=Cw50 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1140 3290 0 0 {name=l213 lab=vtrt}
C {lab_pin.sym} 1140 3350 0 0 {name=l214 lab=vss}
C {capa.sym} 1300 3320 0 0 {name=Cw51 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1300 3290 0 0 {name=l215 lab=tt1}
C {lab_pin.sym} 1300 3350 0 0 {name=l216 lab=vss}
C {capa.sym} 1460 3320 0 0 {name=Cw52 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1460 3290 0 0 {name=l217 lab=ttail}
C {lab_pin.sym} 1460 3350 0 0 {name=l218 lab=vss}
C {capa.sym} -300 3480 0 0 {name=Cw53 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -300 3450 0 0 {name=l219 lab=tb}
C {lab_pin.sym} -300 3510 0 0 {name=l220 lab=vss}
C {capa.sym} -140 3480 0 0 {name=Cw54 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -140 3450 0 0 {name=l221 lab=en_b}
C {lab_pin.sym} -140 3510 0 0 {name=l222 lab=vss}
C {capa.sym} 20 3480 0 0 {name=Cw55 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 20 3450 0 0 {name=l223 lab=hold_b}
C {lab_pin.sym} 20 3510 0 0 {name=l224 lab=vss}
C {capa.sym} 180 3480 0 0 {name=Cw56 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 180 3450 0 0 {name=l225 lab=isink}
C {lab_pin.sym} 180 3510 0 0 {name=l226 lab=vss}
C {capa.sym} 340 3480 0 0 {name=Cw57 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 340 3450 0 0 {name=l227 lab=gps2}
C {lab_pin.sym} 340 3510 0 0 {name=l228 lab=vss}
C {capa.sym} 500 3480 0 0 {name=Cw58 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 500 3450 0 0 {name=l229 lab=gps3}
C {lab_pin.sym} 500 3510 0 0 {name=l230 lab=vss}
C {capa.sym} 660 3480 0 0 {name=Cw59 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 660 3450 0 0 {name=l231 lab=gns2}
C {lab_pin.sym} 660 3510 0 0 {name=l232 lab=vss}
C {capa.sym} 820 3480 0 0 {name=Cw60 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 820 3450 0 0 {name=l233 lab=gns3}
C {lab_pin.sym} 820 3510 0 0 {name=l234 lab=vss}
C {capa.sym} 980 3480 0 0 {name=Cw61 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 980 3450 0 0 {name=l235 lab=gdm2}
C {lab_pin.sym} 980 3510 0 0 {name=l236 lab=vss}
C {capa.sym} 1140 3480 0 0 {name=Cw62 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1140 3450 0 0 {name=l237 lab=gdm3}
C {lab_pin.sym} 1140 3510 0 0 {name=l238 lab=vss}
C {capa.sym} 1300 3480 0 0 {name=Cw63 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1300 3450 0 0 {name=l239 lab=gom2}
C {lab_pin.sym} 1300 3510 0 0 {name=l240 lab=vss}
C {capa.sym} 1460 3480 0 0 {name=Cw64 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1460 3450 0 0 {name=l241 lab=gom3}
C {lab_pin.sym} 1460 3510 0 0 {name=l242 lab=vss}
N -80 180 -80 240 {lab=ibias}
N -80 240 -80 270 {lab=ibias}
N -380 240 -140 240 {lab=ibias}
N -140 240 -80 240 {lab=ibias}
N -380 270 -380 240 {lab=ibias}
N -140 240 -140 300 {lab=ibias}
N -140 300 -120 300 {lab=ibias}
N -80 240 190 240 {lab=ibias}
N 190 240 190 300 {lab=ibias}
N 190 300 230 300 {lab=ibias}
N 270 130 270 200 {lab=pbias}
N 270 200 270 270 {lab=pbias}
N 230 100 210 100 {lab=pbias}
N 210 100 210 200 {lab=pbias}
N 210 200 270 200 {lab=pbias}
N 270 200 540 200 {lab=pbias}
N 540 200 540 130 {lab=pbias}
N 540 200 900 200 {lab=pbias}
N 900 200 900 100 {lab=pbias}
N 900 100 940 100 {lab=pbias}
N 940 100 980 100 {lab=pbias}
N 940 100 940 20 {lab=pbias}
N 940 20 1740 20 {lab=pbias}
N 1740 20 1740 100 {lab=pbias}
N 1740 100 1780 100 {lab=pbias}
N 1020 130 1020 180 {lab=sp}
N 1020 180 1020 230 {lab=sp}
N 1820 130 1820 180 {lab=sr}
N 1820 180 1820 230 {lab=sr}
N 2720 130 2720 180 {lab=outp}
N 2720 180 2720 230 {lab=outp}
N 3220 130 3220 180 {lab=outn}
N 3220 180 3220 230 {lab=outn}
N 2720 290 2720 340 {lab=tail}
N 2720 340 2970 340 {lab=tail}
N 2970 340 3220 340 {lab=tail}
N 3220 340 3220 290 {lab=tail}
N 2970 340 2970 390 {lab=tail}
N -300 870 -300 830 {lab=ibias}
N -300 930 -300 1040 {lab=vdac}
N -300 1040 0 1040 {lab=vdac}
N 0 1040 0 1070 {lab=vdac}
N 260 980 260 1040 {lab=vdac}
N 0 1040 260 1040 {lab=vdac}
N 260 820 260 780 {lab=isink}
N 100 780 260 780 {lab=isink}
N 660 980 660 1040 {lab=vdac}
N 260 1040 660 1040 {lab=vdac}
N 660 820 660 780 {lab=isink}
N 260 780 660 780 {lab=isink}
N 1060 980 1060 1040 {lab=vdac}
N 660 1040 1060 1040 {lab=vdac}
N 1060 820 1060 780 {lab=isink}
N 660 780 1060 780 {lab=isink}
N 1460 980 1460 1040 {lab=vdac}
N 1060 1040 1460 1040 {lab=vdac}
N 1460 820 1460 780 {lab=isink}
N 1060 780 1460 780 {lab=isink}
N 1860 980 1860 1040 {lab=vdac}
N 1460 1040 1860 1040 {lab=vdac}
N 1860 820 1860 780 {lab=isink}
N 1460 780 1860 780 {lab=isink}
N 2260 980 2260 1040 {lab=vdac}
N 1860 1040 2260 1040 {lab=vdac}
N 2260 820 2260 780 {lab=isink}
N 1860 780 2260 780 {lab=isink}
N 2660 980 2660 1040 {lab=vdac}
N 2260 1040 2660 1040 {lab=vdac}
N 2660 820 2660 780 {lab=isink}
N 2260 780 2660 780 {lab=isink}
N 20 1530 20 1550 {lab=gdm3}
N -20 1500 -40 1500 {lab=gd}
N 20 1550 20 1570 {lab=gdm3}
N 20 1630 20 1650 {lab=gdm2}
N -20 1600 -40 1600 {lab=gd}
N -40 1500 -40 1600 {lab=gd}
N 20 1650 20 1670 {lab=gdm2}
N 20 1730 20 1750 {lab=gdm}
N -20 1700 -40 1700 {lab=gd}
N -40 1600 -40 1700 {lab=gd}
N 20 1750 20 1770 {lab=gdm}
N 20 1830 20 1850 {lab=gd}
N -20 1800 -40 1800 {lab=gd}
N -40 1700 -40 1800 {lab=gd}
N 720 1530 720 1550 {lab=gom3}
N 680 1500 660 1500 {lab=gd}
N 720 1550 720 1570 {lab=gom3}
N 720 1630 720 1650 {lab=gom2}
N 680 1600 660 1600 {lab=gd}
N 660 1500 660 1600 {lab=gd}
N 720 1650 720 1670 {lab=gom2}
N 720 1730 720 1750 {lab=gom}
N 680 1700 660 1700 {lab=gd}
N 660 1600 660 1700 {lab=gd}
N 720 1750 720 1770 {lab=gom}
N 720 1830 720 1850 {lab=gout}
N 680 1800 660 1800 {lab=gd}
N 660 1700 660 1800 {lab=gd}
N 20 1850 20 1870 {lab=gd}
N 20 1930 20 1950 {lab=gps}
N -20 1900 -40 1900 {lab=outp}
N 20 1950 20 1970 {lab=gps}
N 20 2030 20 2050 {lab=gps2}
N -20 2000 -40 2000 {lab=outp}
N -40 1900 -40 2000 {lab=outp}
N 20 2050 20 2070 {lab=gps2}
N 20 2130 20 2150 {lab=gps3}
N -20 2100 -40 2100 {lab=outp}
N -40 2000 -40 2100 {lab=outp}
N 20 2150 20 2170 {lab=gps3}
N -20 2200 -40 2200 {lab=outp}
N -40 2100 -40 2200 {lab=outp}
N 720 1850 720 1870 {lab=gout}
N 720 1930 720 1950 {lab=gns}
N 680 1900 660 1900 {lab=outn}
N 720 1950 720 1970 {lab=gns}
N 720 2030 720 2050 {lab=gns2}
N 680 2000 660 2000 {lab=outn}
N 660 1900 660 2000 {lab=outn}
N 720 2050 720 2070 {lab=gns2}
N 720 2130 720 2150 {lab=gns3}
N 680 2100 660 2100 {lab=outn}
N 660 2000 660 2100 {lab=outn}
N 720 2150 720 2170 {lab=gns3}
N 680 2200 660 2200 {lab=outn}
N 660 2100 660 2200 {lab=outn}
N -40 1800 -40 1850 {lab=gd}
N -40 1850 20 1850 {lab=gd}
N 20 1850 660 1850 {lab=gd}
N 660 1850 660 1800 {lab=gd}
N 20 2230 20 2280 {lab=gtail}
N 20 2280 370 2280 {lab=gtail}
N 370 2280 720 2280 {lab=gtail}
N 720 2280 720 2230 {lab=gtail}
N 370 2280 370 2330 {lab=gtail}
N 720 1850 1060 1850 {lab=gout}
N 1060 1850 1060 1740 {lab=gout}
N 1060 1740 1320 1740 {lab=gout}
N 1320 1740 1320 1770 {lab=gout}
N 1320 1740 1520 1740 {lab=gout}
N 1520 1740 1520 1770 {lab=gout}
N 1320 1830 1320 1860 {lab=mid}
N 1320 1860 1420 1860 {lab=mid}
N 1420 1860 1520 1860 {lab=mid}
N 1520 1860 1520 1830 {lab=mid}
N 1420 1860 1420 1900 {lab=mid}
N 1320 1930 1320 1900 {lab=mid}
N 1320 1900 1420 1900 {lab=mid}
N 1420 1900 1520 1900 {lab=mid}
N 1520 1900 1520 1930 {lab=mid}
N 1320 1990 1320 2020 {lab=trim}
N 1320 2020 1420 2020 {lab=trim}
N 1420 2020 1520 2020 {lab=trim}
N 1520 2020 1520 1990 {lab=trim}
N 1420 2020 1420 2090 {lab=trim}
N 1520 1860 1640 1860 {lab=mid}
N 1640 1860 1680 1860 {lab=mid}
N 1640 1860 1640 1780 {lab=mid}
N 1640 1780 1720 1780 {lab=mid}
N 1720 1730 1720 1780 {lab=mid}
N 1720 1780 1720 1830 {lab=mid}
N 2020 1730 2020 1780 {lab=bd}
N 2020 1780 2020 1830 {lab=bd}
N 1980 1700 1940 1700 {lab=bd}
N 1940 1700 1940 1780 {lab=bd}
N 1940 1780 2020 1780 {lab=bd}
N 1680 1700 1660 1700 {lab=bd}
N 1660 1700 1660 1620 {lab=bd}
N 1660 1620 1940 1620 {lab=bd}
N 1940 1620 1940 1700 {lab=bd}
N 1720 1890 1720 1930 {lab=btail}
N 1720 1930 1870 1930 {lab=btail}
N 1870 1930 2020 1930 {lab=btail}
N 2020 1930 2020 1890 {lab=btail}
N 1870 1930 1870 1980 {lab=btail}
N 2420 1730 2420 1760 {lab=bres}
N 2420 1760 2420 1780 {lab=bres}
N 2420 1840 2420 1880 {lab=bbias}
N 2420 1880 2420 1910 {lab=bbias}
N 2380 1940 2360 1940 {lab=bbias}
N 2360 1940 2360 1880 {lab=bbias}
N 2360 1880 2420 1880 {lab=bbias}
N 2360 1940 2360 2080 {lab=bbias}
N 2360 2080 1810 2080 {lab=bbias}
N 1810 2080 1810 2010 {lab=bbias}
N 1810 2010 1830 2010 {lab=bbias}
N 3020 1630 3020 1660 {lab=vtrt}
N 3020 1660 3020 1690 {lab=vtrt}
N 3020 1750 3020 1800 {lab=vtr}
N 3020 1800 3020 1850 {lab=vtr}
N 3020 1800 3580 1800 {lab=vtr}
N 3620 1630 3620 1700 {lab=tb}
N 3620 1700 3620 1770 {lab=tb}
N 3580 1600 3560 1600 {lab=tb}
N 3560 1600 3560 1700 {lab=tb}
N 3560 1700 3620 1700 {lab=tb}
N 3620 1700 3940 1700 {lab=tb}
N 3940 1700 3940 1600 {lab=tb}
N 3940 1600 3980 1600 {lab=tb}
N 4020 1630 4020 1700 {lab=isink}
N 4020 1700 4020 1770 {lab=isink}
N 4020 1700 4200 1700 {lab=isink}
N 3620 1830 3620 1870 {lab=ttail}
N 3620 1870 3820 1870 {lab=ttail}
N 3820 1870 4020 1870 {lab=ttail}
N 4020 1870 4020 1830 {lab=ttail}
N 3820 1870 3820 1920 {lab=ttail}
N 3820 1980 3820 2005 {lab=tt1}
N 3820 2005 3820 2030 {lab=tt1}
N 3780 1950 3740 1950 {lab=ibias}
N 3740 1950 3740 2060 {lab=ibias}
N 3740 2060 3780 2060 {lab=ibias}
N 20 2730 20 2760 {lab=en_b}
N 20 2760 20 2790 {lab=en_b}
N 20 2760 120 2760 {lab=en_b}
N -20 2700 -40 2700 {lab=en}
N -40 2700 -40 2760 {lab=en}
N -40 2760 -40 2820 {lab=en}
N -40 2820 -20 2820 {lab=en}
N -40 2760 -100 2760 {lab=en}
N 520 2730 520 2760 {lab=hold_b}
N 520 2760 520 2790 {lab=hold_b}
N 520 2760 620 2760 {lab=hold_b}
N 480 2700 460 2700 {lab=hold}
N 460 2700 460 2760 {lab=hold}
N 460 2760 460 2820 {lab=hold}
N 460 2820 480 2820 {lab=hold}
N 460 2760 400 2760 {lab=hold}
