v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf} -600 -300 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ckp}
C {ipin.sym} -600 20 0 0 {name=p2 lab=ckn}
C {opin.sym} -600 40 0 0 {name=p3 lab=ck0}
C {opin.sym} -600 60 0 0 {name=p4 lab=ck180}
C {opin.sym} -600 80 0 0 {name=p5 lab=ckdiv}
C {ipin.sym} -600 100 0 0 {name=p6 lab=en}
C {iopin.sym} -600 120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 140 0 0 {name=p8 lab=vss}
T {ck0 driver} -20 -130 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NA0 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ck0_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {NAND with en holds the output low in idle, so the slicers stay in precharge. This is the only clock gate of the slicers} 40 -70 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=NB0 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=ck0_b}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=NC0 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=ck0_b}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ckp}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=ck0_mid}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {clock input on top of the stack, next to the output, for the shorter delay} 840 -70 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=ND0 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=ck0_mid}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 1600 0 0 0 {name=NE0 model=pmos_lvt l=21n nfin=40}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ck0_s3}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=ck0}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {drives the tails and precharge devices of two slicers (160 fins) directly, so its edge sets the slicer's aperture} 1640 -70 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=NF0 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=ck0}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ck0_s3}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {ck180 driver} -20 270 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=NA1 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=ckn}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=ck180_b}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
C {pfet.sym} 400 400 0 0 {name=NB1 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=en}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=ck180_b}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vdd}
C {nfet.sym} 800 400 0 0 {name=NC1 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=ck180_b}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=ckn}
C {lab_pin.sym} 820 430 0 0 {name=l35 lab=ck180_mid}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=vss}
C {nfet.sym} 1200 400 0 0 {name=ND1 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1220 370 0 0 {name=l37 lab=ck180_mid}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=vss}
C {pfet.sym} 1600 400 0 0 {name=NE1 model=pmos_lvt l=21n nfin=40}
C {lab_pin.sym} 1620 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=ck180_s3}
C {lab_pin.sym} 1620 430 0 0 {name=l43 lab=ck180}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=vdd}
C {nfet.sym} 2000 400 0 0 {name=NF1 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=ck180}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=ck180_s3}
C {lab_pin.sym} 2020 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=vss}
T {ckdiv buffer, always on} -20 670 0 0 0.3 0.3 {}
C {pfet.sym} 0 800 0 0 {name=NG1 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=ckp}
C {lab_pin.sym} 20 830 0 0 {name=l51 lab=ckdiv_b}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=vdd}
T {no en here, because the dividers must keep clk_2g and clk_500m running in idle} 40 730 0 0 0.2 0.2 {}
C {nfet.sym} 400 800 0 0 {name=NH1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 770 0 0 {name=l53 lab=ckdiv_b}
C {lab_pin.sym} 380 800 0 0 {name=l54 lab=ckp}
C {lab_pin.sym} 420 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l56 lab=vss}
C {pfet.sym} 800 800 0 0 {name=NG2 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 820 770 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l58 lab=ckdiv_b}
C {lab_pin.sym} 820 830 0 0 {name=l59 lab=ckdiv}
C {lab_pin.sym} 820 800 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1200 800 0 0 {name=NH2 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1220 770 0 0 {name=l61 lab=ckdiv}
C {lab_pin.sym} 1180 800 0 0 {name=l62 lab=ckdiv_b}
C {lab_pin.sym} 1220 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l64 lab=vss}
T {wire loads} -20 1070 0 0 0.3 0.3 {}
C {capa.sym} 0 1200 0 0 {name=CW0 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1170 0 0 {name=l65 lab=ck0_b}
C {lab_pin.sym} 0 1230 0 0 {name=l66 lab=vss}
C {capa.sym} 160 1200 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 1170 0 0 {name=l67 lab=ck0_mid}
C {lab_pin.sym} 160 1230 0 0 {name=l68 lab=vss}
C {capa.sym} 320 1200 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 1170 0 0 {name=l69 lab=ck180_b}
C {lab_pin.sym} 320 1230 0 0 {name=l70 lab=vss}
C {capa.sym} 480 1200 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 1170 0 0 {name=l71 lab=ck180_mid}
C {lab_pin.sym} 480 1230 0 0 {name=l72 lab=vss}
C {capa.sym} 640 1200 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 1170 0 0 {name=l73 lab=ckdiv_b}
C {lab_pin.sym} 640 1230 0 0 {name=l74 lab=vss}
C {capa.sym} 800 1200 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 1170 0 0 {name=l75 lab=ck0}
C {lab_pin.sym} 800 1230 0 0 {name=l76 lab=vss}
C {capa.sym} 960 1200 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 1170 0 0 {name=l77 lab=ck180}
C {lab_pin.sym} 960 1230 0 0 {name=l78 lab=vss}
C {capa.sym} 1120 1200 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 1170 0 0 {name=l79 lab=ckdiv}
C {lab_pin.sym} 1120 1230 0 0 {name=l80 lab=vss}
C {capa.sym} 1280 1200 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 1170 0 0 {name=l240 lab=ck0_s2}
C {lab_pin.sym} 1280 1230 0 0 {name=l241 lab=vss}
C {capa.sym} 1440 1200 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 1170 0 0 {name=l242 lab=ck0_s3}
C {lab_pin.sym} 1440 1230 0 0 {name=l243 lab=vss}
C {capa.sym} 1600 1200 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1600 1170 0 0 {name=l244 lab=ck180_s2}
C {lab_pin.sym} 1600 1230 0 0 {name=l245 lab=vss}
C {capa.sym} 1760 1200 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1760 1170 0 0 {name=l246 lab=ck180_s3}
C {lab_pin.sym} 1760 1230 0 0 {name=l247 lab=vss}
T {ck0 and ck180 tapers} -20 1370 0 0 0.3 0.3 {}
C {pfet.sym} 0 1500 0 0 {name=NT0AP model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 20 1470 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l201 lab=ck0_b}
C {lab_pin.sym} 20 1530 0 0 {name=l202 lab=ck0_s2}
C {lab_pin.sym} 20 1500 0 0 {name=l203 lab=vdd}
T {two stages between the NAND and the final inverter keep the ckp load small and delay ck0 behind ckdiv, which centers the demux's first rank on the slicer outputs} 40 1430 0 0 0.2 0.2 {}
C {nfet.sym} 400 1500 0 0 {name=NT0AN model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 420 1470 0 0 {name=l204 lab=ck0_s2}
C {lab_pin.sym} 380 1500 0 0 {name=l205 lab=ck0_b}
C {lab_pin.sym} 420 1530 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l207 lab=vss}
C {pfet.sym} 800 1500 0 0 {name=NT0BP model=pmos_lvt l=21n nfin=20}
C {lab_pin.sym} 820 1470 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 780 1500 0 0 {name=l211 lab=ck0_s2}
C {lab_pin.sym} 820 1530 0 0 {name=l212 lab=ck0_s3}
C {lab_pin.sym} 820 1500 0 0 {name=l213 lab=vdd}
C {nfet.sym} 1200 1500 0 0 {name=NT0BN model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1220 1470 0 0 {name=l214 lab=ck0_s3}
C {lab_pin.sym} 1180 1500 0 0 {name=l215 lab=ck0_s2}
C {lab_pin.sym} 1220 1530 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l217 lab=vss}
C {pfet.sym} 0 1800 0 0 {name=NT1AP model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 20 1770 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l221 lab=ck180_b}
C {lab_pin.sym} 20 1830 0 0 {name=l222 lab=ck180_s2}
C {lab_pin.sym} 20 1800 0 0 {name=l223 lab=vdd}
C {nfet.sym} 400 1800 0 0 {name=NT1AN model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 420 1770 0 0 {name=l224 lab=ck180_s2}
C {lab_pin.sym} 380 1800 0 0 {name=l225 lab=ck180_b}
C {lab_pin.sym} 420 1830 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l227 lab=vss}
C {pfet.sym} 800 1800 0 0 {name=NT1BP model=pmos_lvt l=21n nfin=20}
C {lab_pin.sym} 820 1770 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l231 lab=ck180_s2}
C {lab_pin.sym} 820 1830 0 0 {name=l232 lab=ck180_s3}
C {lab_pin.sym} 820 1800 0 0 {name=l233 lab=vdd}
C {nfet.sym} 1200 1800 0 0 {name=NT1BN model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1220 1770 0 0 {name=l234 lab=ck180_s3}
C {lab_pin.sym} 1180 1800 0 0 {name=l235 lab=ck180_s2}
C {lab_pin.sym} 1220 1830 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l237 lab=vss}
