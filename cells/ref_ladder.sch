v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_ladder: window thresholds and level target as I x R below vdd} -600 -900 0 0 0.4 0.4 {}
T {A copy of ibias runs down a resistor string hung from vdd. Every tap is an I x R drop, so the taps hold against the resistor spread and their centre sits 0.16 V below vdd like the CTLE output common mode.} -600 -850 0 0 0.2 0.2 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -600 20 0 0 {name=p2 lab=vhp}
C {opin.sym} -600 40 0 0 {name=p3 lab=vhn}
C {opin.sym} -600 60 0 0 {name=p4 lab=vlp}
C {opin.sym} -600 80 0 0 {name=p5 lab=vln}
C {opin.sym} -600 100 0 0 {name=p6 lab=refp}
C {opin.sym} -600 120 0 0 {name=p7 lab=refn}
C {ipin.sym} -600 140 0 0 {name=p8 lab=en}
C {iopin.sym} -600 160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 180 0 0 {name=p10 lab=vss}
T {enable} -220 -330 0 0 0.25 0.25 {}
C {pfet.sym} -200 -200 0 0 {name=NEP model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -180 -200 2 0 {name=l1 lab=vdd}
C {nfet.sym} -200 -120 0 0 {name=NEN model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -180 -120 2 0 {name=l2 lab=vss}
T {static, minimum size} -140 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -180 -90 0 0 {name=l4 lab=vss}
N -180 -170 -180 -160 {lab=en_b}
N -180 -160 -180 -150 {lab=en_b}
N -180 -160 -120 -160 {lab=en_b}
C {lab_wire.sym} -120 -160 0 0 {name=l5 lab=en_b}
N -220 -200 -240 -200 {lab=en}
N -240 -200 -240 -120 {lab=en}
N -240 -120 -220 -120 {lab=en}
C {lab_pin.sym} -240 -160 0 0 {name=l6 lab=en}
C {nfet.sym} -200 80 0 0 {name=NOFF model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -180 80 2 0 {name=l7 lab=vss}
T {pulls the mirror gate to vss when en = 0, so both stacks and the string carry nothing} -140 40 0 0 0.15 0.15 {}
N -220 80 -260 80 {lab=en_b}
C {lab_pin.sym} -260 80 0 0 {name=l8 lab=en_b}
N -180 50 -180 20 {lab=ibias}
C {lab_pin.sym} -180 20 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} -180 110 0 0 {name=l10 lab=vss}
T {ladder current, 6 x ibias} 300 -330 0 0 0.25 0.25 {}
T {Both stacks are four slvt devices in series. The stack acts as one long device, so one ibias a column of three fins sits at gm/I of 4.2 to 6.7 over the corners (5.4 at tt), with its gate 0.46 to 0.48 V up.} 300 -300 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=ND1 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 420 0 2 0 {name=l11 lab=vss}
T {diode for ibias, same stack and fin density as the source} 460 -40 0 0 0.15 0.15 {}
C {nfet.sym} 400 80 0 0 {name=ND2 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 420 80 2 0 {name=l12 lab=vss}
C {nfet.sym} 400 160 0 0 {name=ND3 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 420 160 2 0 {name=l13 lab=vss}
C {nfet.sym} 400 240 0 0 {name=ND4 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 420 240 2 0 {name=l14 lab=vss}
N 420 30 420 50 {lab=diode_m1}
C {lab_wire.sym} 420 40 0 0 {name=l15 lab=diode_m1}
N 420 110 420 130 {lab=diode_m2}
C {lab_wire.sym} 420 120 0 0 {name=l16 lab=diode_m2}
N 420 190 420 210 {lab=diode_m3}
C {lab_wire.sym} 420 200 0 0 {name=l17 lab=diode_m3}
N 360 0 380 0 {lab=ibias}
N 360 80 380 80 {lab=ibias}
N 360 160 380 160 {lab=ibias}
N 360 240 380 240 {lab=ibias}
N 360 0 360 80 {lab=ibias}
N 360 80 360 160 {lab=ibias}
N 360 160 360 240 {lab=ibias}
N 420 -30 420 -60 {lab=ibias}
N 420 -60 360 -60 {lab=ibias}
N 360 -60 360 0 {lab=ibias}
N 420 -60 420 -90 {lab=ibias}
C {lab_pin.sym} 420 -90 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 420 270 0 0 {name=l19 lab=vss}
C {nfet.sym} 700 0 0 0 {name=NS1 model=nmos_slvt l=21n nfin=18}
C {lab_pin.sym} 720 0 2 0 {name=l20 lab=vss}
T {current source, 72 fins: its own mismatch moves the window by about 2 % (sigma)} 760 -40 0 0 0.15 0.15 {}
C {nfet.sym} 700 80 0 0 {name=NS2 model=nmos_slvt l=21n nfin=18}
C {lab_pin.sym} 720 80 2 0 {name=l21 lab=vss}
C {nfet.sym} 700 160 0 0 {name=NS3 model=nmos_slvt l=21n nfin=18}
C {lab_pin.sym} 720 160 2 0 {name=l22 lab=vss}
C {nfet.sym} 700 240 0 0 {name=NS4 model=nmos_slvt l=21n nfin=18}
C {lab_pin.sym} 720 240 2 0 {name=l23 lab=vss}
N 720 30 720 50 {lab=source_m1}
C {lab_wire.sym} 720 40 0 0 {name=l24 lab=source_m1}
N 720 110 720 130 {lab=source_m2}
C {lab_wire.sym} 720 120 0 0 {name=l25 lab=source_m2}
N 720 190 720 210 {lab=source_m3}
C {lab_wire.sym} 720 200 0 0 {name=l26 lab=source_m3}
N 660 0 680 0 {lab=ibias}
N 660 80 680 80 {lab=ibias}
N 660 160 680 160 {lab=ibias}
N 660 240 680 240 {lab=ibias}
N 660 0 660 80 {lab=ibias}
N 660 80 660 160 {lab=ibias}
N 660 160 660 240 {lab=ibias}
N 660 0 660 -60 {lab=ibias}
N 660 -60 420 -60 {lab=ibias}
C {lab_pin.sym} 720 270 0 0 {name=l27 lab=vss}
T {string, 120 uA at tt} 900 -730 0 0 0.25 0.25 {}
C {res.sym} 720 -600 0 0 {name=R1 value="\{708.3*rscale\}" footprint=1206 device=resistor m=1}
T {vdd to refp, 85 mV} 750 -620 0 0 0.15 0.15 {}
C {res.sym} 720 -480 0 0 {name=R2 value="\{312.5*rscale\}" footprint=1206 device=resistor m=1}
T {each step 37.5 mV} 750 -500 0 0 0.15 0.15 {}
C {res.sym} 720 -360 0 0 {name=R3 value="\{312.5*rscale\}" footprint=1206 device=resistor m=1}
C {res.sym} 720 -240 0 0 {name=R4 value="\{312.5*rscale\}" footprint=1206 device=resistor m=1}
C {res.sym} 720 -120 0 0 {name=R5 value="\{312.5*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 720 -630 0 0 {name=l28 lab=vdd}
N 720 -570 720 -540 {lab=refp}
N 720 -540 720 -510 {lab=refp}
N 720 -450 720 -420 {lab=tap_h}
N 720 -420 720 -390 {lab=tap_h}
N 720 -330 720 -300 {lab=centre}
N 720 -300 720 -270 {lab=centre}
N 720 -210 720 -180 {lab=tap_l}
N 720 -180 720 -150 {lab=tap_l}
N 720 -90 720 -60 {lab=refn}
N 720 -60 720 -30 {lab=refn}
C {lab_wire.sym} 720 -300 0 0 {name=l29 lab=centre}
T {Every output is decoupled to vdd, the rail the string hangs from. refp and refn take the level slicer's kickback on 0.5 pF.} 1250 -700 0 0 0.15 0.15 {}
N 720 -540 820 -540 {lab=refp}
C {lab_wire.sym} 770 -540 0 0 {name=l30 lab=refp}
C {capa.sym} 820 -510 0 0 {name=CREFP m=1 value="\{500f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 820 -480 0 0 {name=l31 lab=vdd}
N 720 -60 820 -60 {lab=refn}
C {lab_wire.sym} 770 -60 0 0 {name=l32 lab=refn}
C {capa.sym} 820 -30 0 0 {name=CREFN m=1 value="\{500f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 820 0 0 0 {name=l33 lab=vdd}
N 720 -420 920 -420 {lab=tap_h}
N 920 -420 1120 -420 {lab=tap_h}
C {lab_wire.sym} 770 -420 0 0 {name=l34 lab=tap_h}
C {res.sym} 920 -390 0 0 {name=RVHP value="\{1k*rscale\}" footprint=1206 device=resistor m=1}
T {isolates the two preamps that share this tap} 950 -410 0 0 0.15 0.15 {}
N 920 -360 920 -340 {lab=vhp}
C {lab_wire.sym} 920 -350 0 0 {name=l35 lab=vhp}
C {capa.sym} 920 -310 0 0 {name=CVHP m=1 value="\{200f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 -280 0 0 {name=l36 lab=vdd}
C {res.sym} 1120 -390 0 0 {name=RVLN value="\{1k*rscale\}" footprint=1206 device=resistor m=1}
N 1120 -360 1120 -340 {lab=vln}
C {lab_wire.sym} 1120 -350 0 0 {name=l37 lab=vln}
C {capa.sym} 1120 -310 0 0 {name=CVLN m=1 value="\{200f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 -280 0 0 {name=l38 lab=vdd}
N 720 -180 920 -180 {lab=tap_l}
N 920 -180 1120 -180 {lab=tap_l}
C {lab_wire.sym} 770 -180 0 0 {name=l39 lab=tap_l}
C {res.sym} 920 -150 0 0 {name=RVHN value="\{1k*rscale\}" footprint=1206 device=resistor m=1}
T {isolates the two preamps that share this tap} 950 -170 0 0 0.15 0.15 {}
N 920 -120 920 -100 {lab=vhn}
C {lab_wire.sym} 920 -110 0 0 {name=l40 lab=vhn}
C {capa.sym} 920 -70 0 0 {name=CVHN m=1 value="\{200f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 -40 0 0 {name=l41 lab=vdd}
C {res.sym} 1120 -150 0 0 {name=RVLP value="\{1k*rscale\}" footprint=1206 device=resistor m=1}
N 1120 -120 1120 -100 {lab=vlp}
C {lab_wire.sym} 1120 -110 0 0 {name=l42 lab=vlp}
C {capa.sym} 1120 -70 0 0 {name=CVLP m=1 value="\{200f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 -40 0 0 {name=l43 lab=vdd}
T {wire loads} -20 470 0 0 0.25 0.25 {}
C {capa.sym} 0 600 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
N 0 570 0 550 {lab=en_b}
C {lab_pin.sym} 0 550 0 0 {name=l44 lab=en_b}
C {lab_pin.sym} 0 630 0 0 {name=l45 lab=vss}
C {capa.sym} 160 600 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
N 160 570 160 550 {lab=diode_m1}
C {lab_pin.sym} 160 550 0 0 {name=l46 lab=diode_m1}
C {lab_pin.sym} 160 630 0 0 {name=l47 lab=vss}
C {capa.sym} 320 600 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
N 320 570 320 550 {lab=diode_m2}
C {lab_pin.sym} 320 550 0 0 {name=l48 lab=diode_m2}
C {lab_pin.sym} 320 630 0 0 {name=l49 lab=vss}
C {capa.sym} 480 600 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
N 480 570 480 550 {lab=diode_m3}
C {lab_pin.sym} 480 550 0 0 {name=l50 lab=diode_m3}
C {lab_pin.sym} 480 630 0 0 {name=l51 lab=vss}
C {capa.sym} 640 600 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
N 640 570 640 550 {lab=source_m1}
C {lab_pin.sym} 640 550 0 0 {name=l52 lab=source_m1}
C {lab_pin.sym} 640 630 0 0 {name=l53 lab=vss}
C {capa.sym} 800 600 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
N 800 570 800 550 {lab=source_m2}
C {lab_pin.sym} 800 550 0 0 {name=l54 lab=source_m2}
C {lab_pin.sym} 800 630 0 0 {name=l55 lab=vss}
C {capa.sym} 960 600 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
N 960 570 960 550 {lab=source_m3}
C {lab_pin.sym} 960 550 0 0 {name=l56 lab=source_m3}
C {lab_pin.sym} 960 630 0 0 {name=l57 lab=vss}
C {capa.sym} 1120 600 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
N 1120 570 1120 550 {lab=refp}
C {lab_pin.sym} 1120 550 0 0 {name=l58 lab=refp}
C {lab_pin.sym} 1120 630 0 0 {name=l59 lab=vss}
C {capa.sym} 0 760 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
N 0 730 0 710 {lab=tap_h}
C {lab_pin.sym} 0 710 0 0 {name=l60 lab=tap_h}
C {lab_pin.sym} 0 790 0 0 {name=l61 lab=vss}
C {capa.sym} 160 760 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
N 160 730 160 710 {lab=centre}
C {lab_pin.sym} 160 710 0 0 {name=l62 lab=centre}
C {lab_pin.sym} 160 790 0 0 {name=l63 lab=vss}
C {capa.sym} 320 760 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
N 320 730 320 710 {lab=tap_l}
C {lab_pin.sym} 320 710 0 0 {name=l64 lab=tap_l}
C {lab_pin.sym} 320 790 0 0 {name=l65 lab=vss}
C {capa.sym} 480 760 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
N 480 730 480 710 {lab=refn}
C {lab_pin.sym} 480 710 0 0 {name=l66 lab=refn}
C {lab_pin.sym} 480 790 0 0 {name=l67 lab=vss}
C {capa.sym} 640 760 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
N 640 730 640 710 {lab=vhp}
C {lab_pin.sym} 640 710 0 0 {name=l68 lab=vhp}
C {lab_pin.sym} 640 790 0 0 {name=l69 lab=vss}
C {capa.sym} 800 760 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
N 800 730 800 710 {lab=vln}
C {lab_pin.sym} 800 710 0 0 {name=l70 lab=vln}
C {lab_pin.sym} 800 790 0 0 {name=l71 lab=vss}
C {capa.sym} 960 760 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
N 960 730 960 710 {lab=vhn}
C {lab_pin.sym} 960 710 0 0 {name=l72 lab=vhn}
C {lab_pin.sym} 960 790 0 0 {name=l73 lab=vss}
C {capa.sym} 1120 760 0 0 {name=CW16 value="\{0.15f*wire_scale\}"}
N 1120 730 1120 710 {lab=vlp}
C {lab_pin.sym} 1120 710 0 0 {name=l74 lab=vlp}
C {lab_pin.sym} 1120 790 0 0 {name=l75 lab=vss}
