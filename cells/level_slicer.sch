v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_slicer: is inp - inn above refp - refn?} -420 -560 0 0 0.4 0.4 {}
T {A four-input StrongARM on ck0 with an SR latch behind it. The input pair and the reference pair share the integrating nodes, so q = 1 when inp - inn > refp - refn.} -420 -500 0 0 0.2 0.2 {}
T {With en = 0 the latch is forced to q = 0 and qb = 1, and the clkbuf holds ck low, so only leakage flows.} -420 -475 0 0 0.2 0.2 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -335 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 -285 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 -260 0 0 {name=p5 lab=ck}
C {opin.sym} -400 -235 0 0 {name=p6 lab=q}
C {opin.sym} -400 -210 0 0 {name=p7 lab=qb}
C {ipin.sym} -400 -185 0 0 {name=p8 lab=en}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -135 0 0 {name=p10 lab=vss}
T {StrongARM} 0 -440 0 0 0.3 0.3 {}
T {ck drives the tail and the precharge devices directly. A second gate on ck would repeat the clkbuf's and delay the sampling instant} 0 -410 0 0 0.2 0.2 {}
C {pfet.sym} 150 -300 0 0 {name=NP1 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 170 -300 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 130 -300 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 170 -330 0 0 {name=l3 lab=vdd}
T {output precharge within the low half of ck at ss} 60 -375 0 0 0.15 0.15 {}
C {pfet.sym} 300 -300 0 1 {name=NP5 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 280 -300 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 280 -330 0 0 {name=l5 lab=vdd}
C {nfet.sym} 300 -180 0 1 {name=NN3 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 280 -180 0 0 {name=l6 lab=vss}
T {cross-coupled pairs as in the data slicer, for a short regeneration time constant} 300 -375 0 0 0.15 0.15 {}
C {pfet.sym} 460 -300 0 0 {name=NP6 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 480 -300 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 480 -330 0 0 {name=l8 lab=vdd}
C {nfet.sym} 460 -180 0 0 {name=NN4 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 480 -180 2 0 {name=l9 lab=vss}
C {pfet.sym} 610 -300 0 1 {name=NP2 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 590 -300 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 630 -300 2 0 {name=l11 lab=ck}
C {lab_pin.sym} 590 -330 0 0 {name=l12 lab=vdd}
C {pfet.sym} 20 -150 0 0 {name=NP3 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 40 -150 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 -150 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 40 -180 0 0 {name=l15 lab=vdd}
T {integrating-node precharge, nothing left from the last decision} -120 -220 0 0 0.15 0.15 {}
C {pfet.sym} 740 -150 0 1 {name=NP4 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 720 -150 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 760 -150 2 0 {name=l17 lab=ck}
C {lab_pin.sym} 720 -180 0 0 {name=l18 lab=vdd}
C {nfet.sym} 100 -60 0 0 {name=NR1 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 120 -60 2 0 {name=l19 lab=vss}
C {nfet.sym} 260 -60 0 0 {name=NN1 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 280 -60 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 240 -60 0 0 {name=l21 lab=inp}
C {nfet.sym} 500 -60 0 1 {name=NN2 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 480 -60 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 520 -60 2 0 {name=l23 lab=inn}
C {nfet.sym} 660 -60 0 1 {name=NR2 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 640 -60 0 0 {name=l24 lab=vss}
T {input pair NN1, NN2 of 32 fins. Each device of the four has 31 mV / sqrt(32) = 5.5 mV, so the input-referred sigma is 11 mV. That keeps the level within about 1.7 dB at 3 sigma, with half the gate load of a data slicer} -60 250 0 0 0.15 0.15 {}
T {reference pair NR1, NR2 equal to the input pair. The two pairs then see the same curve at the same common mode, so the trip point is refp - refn without a gain error} -60 280 0 0 0.15 0.15 {}
C {nfet.sym} 360 60 0 0 {name=NN0 model=nmos_lvt l=21n nfin=24}
C {lab_pin.sym} 380 60 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 340 60 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 380 90 0 0 {name=l27 lab=vss}
T {one tail switch a pair, 24 fins each, 48 in all as in the data slicer. Each pair then keeps its own current when the inputs are kicked and the references are not} -60 310 0 0 0.15 0.15 {}
T {RN and RP of 1 kOhm let the reference gates be kicked as much as the input gates, which hang on the CTLE's 420 Ohm together with the even data slicer's 64-fin pair. Without them the trip point was 20 mV high. refp and refn must be held by capacitors at the ladder} -60 340 0 0 0.15 0.15 {}
N 170 -270 170 -240 {lab=outn}
N 170 -240 220 -240 {lab=outn}
N 220 -240 280 -240 {lab=outn}
N 280 -270 280 -240 {lab=outn}
N 280 -240 280 -225 {lab=outn}
N 280 -225 280 -210 {lab=outn}
N -60 -240 170 -240 {lab=outn}
N 280 -225 420 -225 {lab=outn}
N 420 -300 420 -225 {lab=outn}
N 420 -225 420 -180 {lab=outn}
N 420 -300 440 -300 {lab=outn}
N 420 -180 440 -180 {lab=outn}
N 340 -300 340 -255 {lab=outp}
N 340 -255 340 -180 {lab=outp}
N 320 -300 340 -300 {lab=outp}
N 320 -180 340 -180 {lab=outp}
N 340 -255 480 -255 {lab=outp}
N 480 -270 480 -255 {lab=outp}
N 480 -255 480 -240 {lab=outp}
N 480 -240 480 -210 {lab=outp}
N 590 -270 590 -240 {lab=outp}
N 480 -240 540 -240 {lab=outp}
N 540 -240 590 -240 {lab=outp}
N 590 -240 820 -240 {lab=outp}
C {lab_wire.sym} 220 -240 0 0 {name=l28 lab=outn}
C {lab_wire.sym} 540 -240 0 0 {name=l29 lab=outp}
N 280 -150 280 -120 {lab=intp}
N 280 -120 280 -90 {lab=intp}
N 40 -120 120 -120 {lab=intp}
N 120 -120 200 -120 {lab=intp}
N 200 -120 280 -120 {lab=intp}
N 120 -120 120 -90 {lab=intp}
C {lab_wire.sym} 200 -120 0 0 {name=l30 lab=intp}
N 480 -150 480 -120 {lab=intn}
N 480 -120 480 -90 {lab=intn}
N 480 -120 560 -120 {lab=intn}
N 560 -120 640 -120 {lab=intn}
N 640 -120 720 -120 {lab=intn}
N 640 -120 640 -90 {lab=intn}
C {lab_wire.sym} 560 -120 0 0 {name=l31 lab=intn}
N 280 -30 280 0 {lab=tail_input}
N 480 -30 480 0 {lab=tail_input}
N 280 0 380 0 {lab=tail_input}
N 380 0 430 0 {lab=tail_input}
N 430 0 480 0 {lab=tail_input}
N 380 0 380 30 {lab=tail_input}
C {lab_wire.sym} 430 0 0 0 {name=l32 lab=tail_input}
N 120 -30 120 120 {lab=tail_reference}
N 640 -30 640 120 {lab=tail_reference}
N 120 120 380 120 {lab=tail_reference}
N 380 120 540 120 {lab=tail_reference}
N 540 120 640 120 {lab=tail_reference}
N 380 120 380 150 {lab=tail_reference}
C {lab_wire.sym} 540 120 0 0 {name=l33 lab=tail_reference}
C {nfet.sym} 360 180 0 0 {name=NR0 model=nmos_lvt l=21n nfin=24}
C {lab_pin.sym} 380 180 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 340 180 0 0 {name=l35 lab=ck}
C {lab_pin.sym} 380 210 0 0 {name=l36 lab=vss}
C {res.sym} 60 30 0 0 {name=RN value="\{1k*rscale\}"}
C {lab_pin.sym} 60 60 0 0 {name=l37 lab=refn}
N 80 -60 60 -60 {lab=refn_gate}
N 60 -60 60 0 {lab=refn_gate}
C {lab_wire.sym} 60 -30 0 0 {name=l38 lab=refn_gate}
C {res.sym} 700 30 0 0 {name=RP value="\{1k*rscale\}"}
C {lab_pin.sym} 700 60 0 0 {name=l39 lab=refp}
N 680 -60 700 -60 {lab=refp_gate}
N 700 -60 700 0 {lab=refp_gate}
C {lab_wire.sym} 700 -30 0 0 {name=l40 lab=refp_gate}
C {capa.sym} 220 -210 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 220 -180 0 0 {name=l41 lab=vss}
C {capa.sym} 540 -210 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 540 -180 0 0 {name=l42 lab=vss}
C {capa.sym} 200 -90 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 -60 0 0 {name=l43 lab=vss}
C {capa.sym} 560 -90 0 0 {name=C4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 560 -60 0 0 {name=l44 lab=vss}
C {capa.sym} 430 30 0 0 {name=C5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 430 60 0 0 {name=l45 lab=vss}
C {capa.sym} 540 150 0 0 {name=C6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 540 180 0 0 {name=l46 lab=vss}
T {SR latch} -60 430 0 0 0.3 0.3 {}
T {outp and outn drive only inverters and pmos gates that are off as evaluation starts, so both see the same load at every decision} -60 455 0 0 0.2 0.2 {}
C {pfet.sym} 0 500 0 0 {name=NS1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 500 2 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l48 lab=vdd}
C {nfet.sym} 0 620 0 0 {name=NS2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 620 2 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 650 0 0 {name=l50 lab=vss}
T {set and reset inverters of 2 fins isolate the latch nodes} 40 660 0 0 0.15 0.15 {}
N -60 -240 -60 500 {lab=outn}
N -60 500 -60 620 {lab=outn}
N -60 620 -60 800 {lab=outn}
N -60 500 -20 500 {lab=outn}
N -60 620 -20 620 {lab=outn}
N 20 530 20 560 {lab=set}
N 20 560 20 590 {lab=set}
N 20 560 80 560 {lab=set}
C {lab_pin.sym} 80 560 2 0 {name=l51 lab=set}
C {pfet.sym} 740 500 0 1 {name=NS3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 720 500 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 720 470 0 0 {name=l53 lab=vdd}
C {nfet.sym} 740 620 0 1 {name=NS4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 720 620 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 720 650 0 0 {name=l55 lab=vss}
N 820 -240 820 500 {lab=outp}
N 820 500 820 620 {lab=outp}
N 820 620 820 800 {lab=outp}
N 820 500 760 500 {lab=outp}
N 820 620 760 620 {lab=outp}
N 720 530 720 560 {lab=reset}
N 720 560 720 590 {lab=reset}
N 720 560 660 560 {lab=reset}
C {lab_pin.sym} 660 560 0 0 {name=l56 lab=reset}
C {pfet.sym} 140 720 0 0 {name=NE3 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 160 720 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} 120 720 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 160 690 0 0 {name=l59 lab=vdd}
C {pfet.sym} 140 800 0 0 {name=NS5 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 160 800 2 0 {name=l60 lab=vdd}
C {nfet.sym} 140 900 0 0 {name=NS6 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 160 900 2 0 {name=l61 lab=vss}
C {lab_pin.sym} 120 900 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 160 930 0 0 {name=l63 lab=vss}
C {nfet.sym} 260 900 0 0 {name=NE1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 900 2 0 {name=l64 lab=vss}
C {lab_pin.sym} 240 900 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 280 930 0 0 {name=l66 lab=vss}
T {q drivers of 4 fins for two demux flip-flops and wire. NE3 in series has 8 fins so it costs little speed} 40 1000 0 0 0.15 0.15 {}
T {NE1 holds q low while en = 0} 200 970 0 0 0.15 0.15 {}
N -60 800 120 800 {lab=outn}
N 160 750 160 760 {lab=q_pullup}
N 160 760 160 770 {lab=q_pullup}
C {lab_wire.sym} 160 760 0 0 {name=l67 lab=q_pullup}
N 160 830 160 850 {lab=q}
N 160 850 160 870 {lab=q}
N 160 850 220 850 {lab=q}
N 220 850 280 850 {lab=q}
N 280 850 360 850 {lab=q}
N 280 850 280 870 {lab=q}
C {lab_wire.sym} 220 850 0 0 {name=l68 lab=q}
C {pfet.sym} 380 800 0 1 {name=NK1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 360 800 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 360 770 0 0 {name=l70 lab=vdd}
C {nfet.sym} 380 900 0 1 {name=NK2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 360 900 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 360 930 0 0 {name=l72 lab=vss}
C {pfet.sym} 520 800 0 0 {name=NK3 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 800 2 0 {name=l73 lab=vdd}
C {lab_pin.sym} 540 770 0 0 {name=l74 lab=vdd}
C {nfet.sym} 520 900 0 0 {name=NK4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 900 2 0 {name=l75 lab=vss}
C {lab_pin.sym} 540 930 0 0 {name=l76 lab=vss}
T {1-fin keepers hold q and qb through precharge} 360 720 0 0 0.15 0.15 {}
N 360 830 360 840 {lab=q}
N 360 840 360 850 {lab=q}
N 360 850 360 870 {lab=q}
N 420 800 420 860 {lab=qb}
N 420 860 420 900 {lab=qb}
N 400 800 420 800 {lab=qb}
N 400 900 420 900 {lab=qb}
N 480 800 480 840 {lab=q}
N 480 840 480 900 {lab=q}
N 480 800 500 800 {lab=q}
N 480 900 500 900 {lab=q}
N 360 840 480 840 {lab=q}
N 420 860 540 860 {lab=qb}
N 540 830 540 850 {lab=qb}
N 540 850 540 860 {lab=qb}
N 540 860 540 870 {lab=qb}
C {pfet.sym} 620 800 0 1 {name=NE2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 600 800 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 640 800 2 0 {name=l78 lab=en}
C {lab_pin.sym} 600 770 0 0 {name=l79 lab=vdd}
C {pfet.sym} 740 800 0 1 {name=NS7 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 720 800 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 720 770 0 0 {name=l81 lab=vdd}
C {nfet.sym} 740 900 0 1 {name=NS8 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 720 900 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 760 900 2 0 {name=l83 lab=set}
C {nfet.sym} 740 980 0 1 {name=NE4 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 720 980 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 760 980 2 0 {name=l85 lab=en}
C {lab_pin.sym} 720 1010 0 0 {name=l86 lab=vss}
T {qb drivers mirror the q drivers. NE2 holds qb high while en = 0} 600 1060 0 0 0.15 0.15 {}
N 820 800 760 800 {lab=outp}
N 540 850 600 850 {lab=qb}
N 600 850 660 850 {lab=qb}
N 660 850 720 850 {lab=qb}
N 600 830 600 850 {lab=qb}
N 720 830 720 850 {lab=qb}
N 720 850 720 870 {lab=qb}
C {lab_wire.sym} 660 850 0 0 {name=l87 lab=qb}
N 720 930 720 940 {lab=qb_pulldown}
N 720 940 720 950 {lab=qb_pulldown}
C {lab_wire.sym} 720 940 0 0 {name=l88 lab=qb_pulldown}
T {enable} 940 430 0 0 0.3 0.3 {}
C {pfet.sym} 960 500 0 0 {name=NE5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 980 500 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 980 470 0 0 {name=l90 lab=vdd}
C {nfet.sym} 960 620 0 0 {name=NE6 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 980 620 2 0 {name=l91 lab=vss}
C {lab_pin.sym} 980 650 0 0 {name=l92 lab=vss}
T {static, minimum size} 1000 450 0 0 0.15 0.15 {}
N 920 500 920 560 {lab=en}
N 920 560 920 620 {lab=en}
N 920 500 940 500 {lab=en}
N 920 620 940 620 {lab=en}
C {lab_pin.sym} 920 560 0 0 {name=l93 lab=en}
N 980 530 980 560 {lab=enb}
N 980 560 980 590 {lab=enb}
N 980 560 1040 560 {lab=enb}
C {lab_pin.sym} 1040 560 2 0 {name=l94 lab=enb}
T {wire loads} -60 1120 0 0 0.3 0.3 {}
C {capa.sym} -40 1200 0 0 {name=C7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -40 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} -40 1170 0 0 {name=l96 lab=set}
C {capa.sym} 80 1200 0 0 {name=C8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 80 1230 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 80 1170 0 0 {name=l98 lab=reset}
C {capa.sym} 200 1200 0 0 {name=C9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 200 1170 0 0 {name=l100 lab=q}
C {capa.sym} 320 1200 0 0 {name=C10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 1230 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 320 1170 0 0 {name=l102 lab=qb}
C {capa.sym} 440 1200 0 0 {name=C11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 440 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 440 1170 0 0 {name=l104 lab=q_pullup}
C {capa.sym} 560 1200 0 0 {name=C12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 560 1230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 560 1170 0 0 {name=l106 lab=qb_pulldown}
C {capa.sym} 680 1200 0 0 {name=C13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 680 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 680 1170 0 0 {name=l108 lab=enb}
C {capa.sym} 800 1200 0 0 {name=C14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 1230 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 800 1170 0 0 {name=l110 lab=refp_gate}
C {capa.sym} 920 1200 0 0 {name=C15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 920 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 1170 0 0 {name=l112 lab=refn_gate}
