v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=ckp}
C {ipin.sym} -200 420 0 0 {name=p2 lab=ckn}
C {opin.sym} 1000 -100 0 0 {name=p3 lab=ck0}
C {opin.sym} 1000 420 0 0 {name=p4 lab=ck180}
C {opin.sym} 1000 940 0 0 {name=p5 lab=ckdiv}
C {ipin.sym} -400 1220 0 0 {name=p6 lab=en}
C {iopin.sym} -400 1250 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 1280 0 0 {name=p8 lab=vss}
B 4 -160 -330 1600 180 {dash=5 fill=false}
T {ck0 driver} -150 -322 0 0 0.3 0.3 {}
C {pfet.sym} 0 -170 0 0 {name=NA0 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 20 -170 2 0 {name=l1 lab=vdd}
C {pfet.sym} 160 -170 0 0 {name=NB0 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 180 -170 2 0 {name=l2 lab=vdd}
C {nfet.sym} 0 -40 0 0 {name=NC0 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 -40 2 0 {name=l3 lab=vss}
C {nfet.sym} 0 60 0 0 {name=ND0 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 60 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 100 -220 0 0 {name=l5 lab=vdd}
C {lab_wire.sym} 20 10 0 0 {name=l6 lab=ck0_mid}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 140 -170 0 0 {name=l8 lab=en}
C {lab_pin.sym} -20 60 0 0 {name=l9 lab=en}
B 4 280 -240 760 10 {dash=5 fill=false}
T {taper} 290 -232 0 0 0.2 0.2 {}
C {pfet.sym} 360 -170 0 0 {name=NT0AP model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 380 -170 2 0 {name=l10 lab=vdd}
C {nfet.sym} 360 -30 0 0 {name=NT0AN model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 380 -30 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=vss}
C {pfet.sym} 600 -170 0 0 {name=NT0BP model=pmos_lvt l=21n nfin=20}
C {lab_pin.sym} 620 -170 2 0 {name=l14 lab=vdd}
C {nfet.sym} 600 -30 0 0 {name=NT0BN model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 620 -30 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l17 lab=vss}
C {pfet.sym} 840 -170 0 0 {name=NE0 model=pmos_lvt l=21n nfin=40}
C {lab_pin.sym} 860 -170 2 0 {name=l18 lab=vdd}
C {nfet.sym} 840 -30 0 0 {name=NF0 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 860 -30 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 860 -200 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l21 lab=vss}
C {lab_wire.sym} 240 -100 0 0 {name=l22 lab=ck0_b}
C {lab_wire.sym} 500 -100 0 0 {name=l23 lab=ck0_s2}
C {lab_wire.sym} 740 -100 0 0 {name=l24 lab=ck0_s3}
T {NAND with en holds the output low in idle, so the slicers stay in precharge. This is the only clock gate of the slicers} -60 -270 0 0 0.15 0.15 {}
T {clock input on top of the stack, next to the output, for the shorter delay} -60 110 0 0 0.15 0.15 {}
T {two stages between the NAND and the final inverter keep the ckp load small and delay ck0 behind ckdiv, which centers the demux's first rank on the slicer outputs} 300 30 0 0 0.15 0.15 {}
T {drives the tails and precharge devices of two slicers (160 fins) directly, so its edge sets the slicer's aperture} 800 -300 0 0 0.15 0.15 {}
B 4 -160 190 1600 700 {dash=5 fill=false}
T {ck180 driver} -150 198 0 0 0.3 0.3 {}
C {pfet.sym} 0 350 0 0 {name=NA1 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 20 350 2 0 {name=l25 lab=vdd}
C {pfet.sym} 160 350 0 0 {name=NB1 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 180 350 2 0 {name=l26 lab=vdd}
C {nfet.sym} 0 480 0 0 {name=NC1 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 480 2 0 {name=l27 lab=vss}
C {nfet.sym} 0 580 0 0 {name=ND1 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 580 2 0 {name=l28 lab=vss}
C {lab_pin.sym} 100 300 0 0 {name=l29 lab=vdd}
C {lab_wire.sym} 20 530 0 0 {name=l30 lab=ck180_mid}
C {lab_pin.sym} 20 610 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 140 350 0 0 {name=l32 lab=en}
C {lab_pin.sym} -20 580 0 0 {name=l33 lab=en}
B 4 280 280 760 530 {dash=5 fill=false}
T {taper} 290 288 0 0 0.2 0.2 {}
C {pfet.sym} 360 350 0 0 {name=NT1AP model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 380 350 2 0 {name=l34 lab=vdd}
C {nfet.sym} 360 490 0 0 {name=NT1AN model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 380 490 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 380 320 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 380 520 0 0 {name=l37 lab=vss}
C {pfet.sym} 600 350 0 0 {name=NT1BP model=pmos_lvt l=21n nfin=20}
C {lab_pin.sym} 620 350 2 0 {name=l38 lab=vdd}
C {nfet.sym} 600 490 0 0 {name=NT1BN model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 620 490 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 620 520 0 0 {name=l41 lab=vss}
C {pfet.sym} 840 350 0 0 {name=NE1 model=pmos_lvt l=21n nfin=40}
C {lab_pin.sym} 860 350 2 0 {name=l42 lab=vdd}
C {nfet.sym} 840 490 0 0 {name=NF1 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 860 490 2 0 {name=l43 lab=vss}
C {lab_pin.sym} 860 320 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 860 520 0 0 {name=l45 lab=vss}
C {lab_wire.sym} 240 420 0 0 {name=l46 lab=ck180_b}
C {lab_wire.sym} 500 420 0 0 {name=l47 lab=ck180_s2}
C {lab_wire.sym} 740 420 0 0 {name=l48 lab=ck180_s3}
B 4 -160 740 1600 1120 {dash=5 fill=false}
T {ckdiv buffer, always on} -150 748 0 0 0.3 0.3 {}
C {lab_pin.sym} 280 940 0 0 {name=l49 lab=ckp}
C {pfet.sym} 360 870 0 0 {name=NG1 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 380 870 2 0 {name=l50 lab=vdd}
C {nfet.sym} 360 1010 0 0 {name=NH1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 380 1010 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 380 840 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 380 1040 0 0 {name=l53 lab=vss}
C {pfet.sym} 600 870 0 0 {name=NG2 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 620 870 2 0 {name=l54 lab=vdd}
C {nfet.sym} 600 1010 0 0 {name=NH2 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 620 1010 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 840 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l57 lab=vss}
C {lab_wire.sym} 500 940 0 0 {name=l58 lab=ckdiv_b}
T {no en here, because the dividers must keep clk_2g and clk_500m running in idle} 300 1050 0 0 0.15 0.15 {}
B 4 -160 1160 1600 1380 {dash=5 fill=false}
T {wire loads} -150 1168 0 0 0.25 0.25 {}
C {capa.sym} -40 1270 0 0 {name=CW0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -40 1240 0 0 {name=l59 lab=ck0_b}
C {lab_pin.sym} -40 1300 0 0 {name=l60 lab=vss}
C {capa.sym} 80 1270 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 80 1240 0 0 {name=l61 lab=ck0_mid}
C {lab_pin.sym} 80 1300 0 0 {name=l62 lab=vss}
C {capa.sym} 200 1270 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 200 1240 0 0 {name=l63 lab=ck180_b}
C {lab_pin.sym} 200 1300 0 0 {name=l64 lab=vss}
C {capa.sym} 320 1270 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 1240 0 0 {name=l65 lab=ck180_mid}
C {lab_pin.sym} 320 1300 0 0 {name=l66 lab=vss}
C {capa.sym} 440 1270 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 440 1240 0 0 {name=l67 lab=ckdiv_b}
C {lab_pin.sym} 440 1300 0 0 {name=l68 lab=vss}
C {capa.sym} 560 1270 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 560 1240 0 0 {name=l69 lab=ck0}
C {lab_pin.sym} 560 1300 0 0 {name=l70 lab=vss}
C {capa.sym} 680 1270 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 680 1240 0 0 {name=l71 lab=ck180}
C {lab_pin.sym} 680 1300 0 0 {name=l72 lab=vss}
C {capa.sym} 800 1270 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 1240 0 0 {name=l73 lab=ckdiv}
C {lab_pin.sym} 800 1300 0 0 {name=l74 lab=vss}
C {capa.sym} 920 1270 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 920 1240 0 0 {name=l75 lab=ck0_s2}
C {lab_pin.sym} 920 1300 0 0 {name=l76 lab=vss}
C {capa.sym} 1040 1270 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1040 1240 0 0 {name=l77 lab=ck0_s3}
C {lab_pin.sym} 1040 1300 0 0 {name=l78 lab=vss}
C {capa.sym} 1160 1270 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1160 1240 0 0 {name=l79 lab=ck180_s2}
C {lab_pin.sym} 1160 1300 0 0 {name=l80 lab=vss}
C {capa.sym} 1280 1270 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 1240 0 0 {name=l81 lab=ck180_s3}
C {lab_pin.sym} 1280 1300 0 0 {name=l82 lab=vss}
N 20 -220 20 -200 {lab=vdd}
N 20 -220 100 -220 {lab=vdd}
N 100 -220 180 -220 {lab=vdd}
N 180 -220 180 -200 {lab=vdd}
N 20 -140 20 -100 {lab=ck0_b}
N 20 -100 180 -100 {lab=ck0_b}
N 180 -140 180 -100 {lab=ck0_b}
N 20 -100 20 -70 {lab=ck0_b}
N 20 -10 20 10 {lab=ck0_mid}
N 20 10 20 30 {lab=ck0_mid}
N -60 -170 -20 -170 {lab=ckp}
N -60 -170 -60 -100 {lab=ckp}
N -60 -100 -60 -40 {lab=ckp}
N -60 -40 -20 -40 {lab=ckp}
N -200 -100 -60 -100 {lab=ckp}
N 380 -140 380 -100 {lab=ck0_s2}
N 380 -100 380 -60 {lab=ck0_s2}
N 320 -170 340 -170 {lab=ck0_b}
N 320 -170 320 -100 {lab=ck0_b}
N 320 -100 320 -30 {lab=ck0_b}
N 320 -30 340 -30 {lab=ck0_b}
N 180 -100 240 -100 {lab=ck0_b}
N 240 -100 320 -100 {lab=ck0_b}
N 620 -140 620 -100 {lab=ck0_s3}
N 620 -100 620 -60 {lab=ck0_s3}
N 560 -170 580 -170 {lab=ck0_s2}
N 560 -170 560 -100 {lab=ck0_s2}
N 560 -100 560 -30 {lab=ck0_s2}
N 560 -30 580 -30 {lab=ck0_s2}
N 380 -100 500 -100 {lab=ck0_s2}
N 500 -100 560 -100 {lab=ck0_s2}
N 860 -140 860 -100 {lab=ck0}
N 860 -100 860 -60 {lab=ck0}
N 800 -170 820 -170 {lab=ck0_s3}
N 800 -170 800 -100 {lab=ck0_s3}
N 800 -100 800 -30 {lab=ck0_s3}
N 800 -30 820 -30 {lab=ck0_s3}
N 620 -100 740 -100 {lab=ck0_s3}
N 740 -100 800 -100 {lab=ck0_s3}
N 860 -100 1000 -100 {lab=ck0}
N 20 300 20 320 {lab=vdd}
N 20 300 100 300 {lab=vdd}
N 100 300 180 300 {lab=vdd}
N 180 300 180 320 {lab=vdd}
N 20 380 20 420 {lab=ck180_b}
N 20 420 180 420 {lab=ck180_b}
N 180 380 180 420 {lab=ck180_b}
N 20 420 20 450 {lab=ck180_b}
N 20 510 20 530 {lab=ck180_mid}
N 20 530 20 550 {lab=ck180_mid}
N -60 350 -20 350 {lab=ckn}
N -60 350 -60 420 {lab=ckn}
N -60 420 -60 480 {lab=ckn}
N -60 480 -20 480 {lab=ckn}
N -200 420 -60 420 {lab=ckn}
N 380 380 380 420 {lab=ck180_s2}
N 380 420 380 460 {lab=ck180_s2}
N 320 350 340 350 {lab=ck180_b}
N 320 350 320 420 {lab=ck180_b}
N 320 420 320 490 {lab=ck180_b}
N 320 490 340 490 {lab=ck180_b}
N 180 420 240 420 {lab=ck180_b}
N 240 420 320 420 {lab=ck180_b}
N 620 380 620 420 {lab=ck180_s3}
N 620 420 620 460 {lab=ck180_s3}
N 560 350 580 350 {lab=ck180_s2}
N 560 350 560 420 {lab=ck180_s2}
N 560 420 560 490 {lab=ck180_s2}
N 560 490 580 490 {lab=ck180_s2}
N 380 420 500 420 {lab=ck180_s2}
N 500 420 560 420 {lab=ck180_s2}
N 860 380 860 420 {lab=ck180}
N 860 420 860 460 {lab=ck180}
N 800 350 820 350 {lab=ck180_s3}
N 800 350 800 420 {lab=ck180_s3}
N 800 420 800 490 {lab=ck180_s3}
N 800 490 820 490 {lab=ck180_s3}
N 620 420 740 420 {lab=ck180_s3}
N 740 420 800 420 {lab=ck180_s3}
N 860 420 1000 420 {lab=ck180}
N 380 900 380 940 {lab=ckdiv_b}
N 380 940 380 980 {lab=ckdiv_b}
N 320 870 340 870 {lab=ckp}
N 320 870 320 940 {lab=ckp}
N 320 940 320 1010 {lab=ckp}
N 320 1010 340 1010 {lab=ckp}
N 280 940 320 940 {lab=ckp}
N 620 900 620 940 {lab=ckdiv}
N 620 940 620 980 {lab=ckdiv}
N 560 870 580 870 {lab=ckdiv_b}
N 560 870 560 940 {lab=ckdiv_b}
N 560 940 560 1010 {lab=ckdiv_b}
N 560 1010 580 1010 {lab=ckdiv_b}
N 380 940 500 940 {lab=ckdiv_b}
N 500 940 560 940 {lab=ckdiv_b}
N 620 940 1000 940 {lab=ckdiv}
