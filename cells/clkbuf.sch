v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ckp}
C {ipin.sym} -400 20 0 0 {name=p2 lab=ckn}
C {opin.sym} -400 40 0 0 {name=p3 lab=ck0}
C {opin.sym} -400 60 0 0 {name=p4 lab=ck180}
C {opin.sym} -400 80 0 0 {name=p5 lab=ckdiv}
C {ipin.sym} -400 100 0 0 {name=p6 lab=en}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p8 lab=vss}
T {ck0 driver} -20 -120 0 0 0.2 0.2 {}
C {pmos4.sym} 0 0 0 0 {name=MA0 model=pmos_lvt l=21n extra="nfin=6"}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ckp}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ck0_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {NAND with en holds the output low in idle, so the slicers precharge and stop} 60 -40 0 0 0.2 0.2 {}
C {pmos4.sym} 300 0 0 0 {name=MB0 model=pmos_lvt l=21n extra="nfin=6"}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=ck0_b}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {nmos4.sym} 0 150 0 0 {name=MC0 model=nmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} -20 150 0 0 {name=l9 lab=ckp}
C {lab_pin.sym} 20 120 0 0 {name=l10 lab=ck0_b}
C {lab_pin.sym} 20 180 0 0 {name=l11 lab=ck0_mid}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=vss}
T {clock input on top of the stack, next to the output, for the shorter delay} 60 110 0 0 0.2 0.2 {}
C {nmos4.sym} 0 250 0 0 {name=MD0 model=nmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} -20 250 0 0 {name=l13 lab=en}
C {lab_pin.sym} 20 220 0 0 {name=l14 lab=ck0_mid}
C {lab_pin.sym} 20 280 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l16 lab=vss}
C {pmos4.sym} 700 0 0 0 {name=ME0 model=pmos_lvt l=21n extra="nfin=24"}
C {lab_pin.sym} 680 0 0 0 {name=l17 lab=ck0_b}
C {lab_pin.sym} 720 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=l19 lab=ck0}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=vdd}
T {drives two slicers and the demux flip-flops, about 18 fF, with 20 to 80 % edges of 15 to 18 ps at ss} 760 -40 0 0 0.2 0.2 {}
C {nmos4.sym} 700 150 0 0 {name=MF0 model=nmos_lvt l=21n extra="nfin=20"}
C {lab_pin.sym} 680 150 0 0 {name=l21 lab=ck0_b}
C {lab_pin.sym} 720 120 0 0 {name=l22 lab=ck0}
C {lab_pin.sym} 720 180 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 150 0 0 {name=l24 lab=vss}
T {ck180 driver} -20 480 0 0 0.2 0.2 {}
C {pmos4.sym} 0 600 0 0 {name=MA1 model=pmos_lvt l=21n extra="nfin=6"}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=ckn}
C {lab_pin.sym} 20 570 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l27 lab=ck180_b}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=vdd}
C {pmos4.sym} 300 600 0 0 {name=MB1 model=pmos_lvt l=21n extra="nfin=6"}
C {lab_pin.sym} 280 600 0 0 {name=l29 lab=en}
C {lab_pin.sym} 320 570 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l31 lab=ck180_b}
C {lab_pin.sym} 320 600 0 0 {name=l32 lab=vdd}
C {nmos4.sym} 0 750 0 0 {name=MC1 model=nmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} -20 750 0 0 {name=l33 lab=ckn}
C {lab_pin.sym} 20 720 0 0 {name=l34 lab=ck180_b}
C {lab_pin.sym} 20 780 0 0 {name=l35 lab=ck180_mid}
C {lab_pin.sym} 20 750 0 0 {name=l36 lab=vss}
C {nmos4.sym} 0 850 0 0 {name=MD1 model=nmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} -20 850 0 0 {name=l37 lab=en}
C {lab_pin.sym} 20 820 0 0 {name=l38 lab=ck180_mid}
C {lab_pin.sym} 20 880 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 850 0 0 {name=l40 lab=vss}
C {pmos4.sym} 700 600 0 0 {name=ME1 model=pmos_lvt l=21n extra="nfin=24"}
C {lab_pin.sym} 680 600 0 0 {name=l41 lab=ck180_b}
C {lab_pin.sym} 720 570 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 720 630 0 0 {name=l43 lab=ck180}
C {lab_pin.sym} 720 600 0 0 {name=l44 lab=vdd}
C {nmos4.sym} 700 750 0 0 {name=MF1 model=nmos_lvt l=21n extra="nfin=20"}
C {lab_pin.sym} 680 750 0 0 {name=l45 lab=ck180_b}
C {lab_pin.sym} 720 720 0 0 {name=l46 lab=ck180}
C {lab_pin.sym} 720 780 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 720 750 0 0 {name=l48 lab=vss}
T {ckdiv buffer, always on} 1480 -120 0 0 0.2 0.2 {}
C {pmos4.sym} 1500 0 0 0 {name=MG1 model=pmos_lvt l=21n extra="nfin=3"}
C {lab_pin.sym} 1480 0 0 0 {name=l49 lab=ckp}
C {lab_pin.sym} 1520 -30 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l51 lab=ckdiv_b}
C {lab_pin.sym} 1520 0 0 0 {name=l52 lab=vdd}
T {no en here, because the dividers must keep clk_2g and clk_500m running in idle} 1560 -40 0 0 0.2 0.2 {}
C {nmos4.sym} 1500 150 0 0 {name=MH1 model=nmos_lvt l=21n extra="nfin=2"}
C {lab_pin.sym} 1480 150 0 0 {name=l53 lab=ckp}
C {lab_pin.sym} 1520 120 0 0 {name=l54 lab=ckdiv_b}
C {lab_pin.sym} 1520 180 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 150 0 0 {name=l56 lab=vss}
C {pmos4.sym} 1800 0 0 0 {name=MG2 model=pmos_lvt l=21n extra="nfin=8"}
C {lab_pin.sym} 1780 0 0 0 {name=l57 lab=ckdiv_b}
C {lab_pin.sym} 1820 -30 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l59 lab=ckdiv}
C {lab_pin.sym} 1820 0 0 0 {name=l60 lab=vdd}
C {nmos4.sym} 1800 150 0 0 {name=MH2 model=nmos_lvt l=21n extra="nfin=6"}
C {lab_pin.sym} 1780 150 0 0 {name=l61 lab=ckdiv_b}
C {lab_pin.sym} 1820 120 0 0 {name=l62 lab=ckdiv}
C {lab_pin.sym} 1820 180 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 150 0 0 {name=l64 lab=vss}
T {wire loads} -20 1380 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=CW0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1470 0 0 {name=l65 lab=ck0_b}
C {lab_pin.sym} 0 1530 0 0 {name=l66 lab=vss}
C {capa.sym} 80 1500 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 80 1470 0 0 {name=l67 lab=ck0_mid}
C {lab_pin.sym} 80 1530 0 0 {name=l68 lab=vss}
C {capa.sym} 160 1500 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 1470 0 0 {name=l69 lab=ck180_b}
C {lab_pin.sym} 160 1530 0 0 {name=l70 lab=vss}
C {capa.sym} 240 1500 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 240 1470 0 0 {name=l71 lab=ck180_mid}
C {lab_pin.sym} 240 1530 0 0 {name=l72 lab=vss}
C {capa.sym} 320 1500 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 1470 0 0 {name=l73 lab=ckdiv_b}
C {lab_pin.sym} 320 1530 0 0 {name=l74 lab=vss}
C {capa.sym} 400 1500 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 400 1470 0 0 {name=l75 lab=ck0}
C {lab_pin.sym} 400 1530 0 0 {name=l76 lab=vss}
C {capa.sym} 480 1500 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 1470 0 0 {name=l77 lab=ck180}
C {lab_pin.sym} 480 1530 0 0 {name=l78 lab=vss}
C {capa.sym} 560 1500 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 560 1470 0 0 {name=l79 lab=ckdiv}
C {lab_pin.sym} 560 1530 0 0 {name=l80 lab=vss}
