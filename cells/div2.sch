v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: single-phase clock divider, with q resampled half an input period later} -100 -460 0 0 0.4 0.4 {}
T {q and qm sit one inverter behind their flip-flop nodes and qb and qmb two, so each pair is one inverter delay apart} -100 -410 0 0 0.2 0.2 {}
C {ipin.sym} -100 60 0 0 {name=p1 lab=ck}
C {opin.sym} 720 -300 0 0 {name=p2 lab=q}
C {opin.sym} 900 -160 0 0 {name=p3 lab=qb}
C {opin.sym} 720 220 0 0 {name=p4 lab=qm}
C {opin.sym} 900 340 0 0 {name=p5 lab=qmb}
C {iopin.sym} -100 640 0 0 {name=p6 lab=vdd}
C {iopin.sym} -100 670 0 0 {name=p7 lab=vss}
T {toggle, rising edge} -20 -360 0 0 0.25 0.25 {}
C {pfet.sym} 0 -200 0 0 {name=NDP model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -200 2 0 {name=l2 lab=vdd}
T {fed from its own s3, so it toggles. Two fins a pmos let x rise within 62.5 ps at ss} 40 -250 0 0 0.15 0.15 {}
C {pfet.sym} 0 -120 0 0 {name=NCP1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 -120 2 0 {name=l3 lab=vdd}
C {nfet.sym} 0 -40 0 0 {name=NDN model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 -10 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 -40 2 0 {name=l5 lab=vss}
N 20 -170 20 -160 {lab=stack1}
N 20 -160 20 -150 {lab=stack1}
C {lab_wire.sym} 20 -160 0 0 {name=l6 lab=stack1}
N 20 -90 20 -80 {lab=x}
N 20 -80 20 -70 {lab=x}
C {lab_wire.sym} 50 -80 0 0 {name=l7 lab=x}
N -60 -200 -60 -40 {lab=s3}
N -60 -200 -20 -200 {lab=s3}
N -60 -40 -20 -40 {lab=s3}
C {pfet.sym} 200 -200 0 0 {name=NCP2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 -230 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 220 -200 2 0 {name=l9 lab=vdd}
T {restores y within 62.5 ps at ss} 240 -250 0 0 0.15 0.15 {}
C {nfet.sym} 200 -120 0 0 {name=NXN model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 -120 2 0 {name=l10 lab=vss}
C {nfet.sym} 200 -40 0 0 {name=NCN2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 -10 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 -40 2 0 {name=l12 lab=vss}
N 220 -170 220 -160 {lab=y}
N 220 -160 220 -150 {lab=y}
N 220 -90 220 -80 {lab=stack2}
N 220 -80 220 -70 {lab=stack2}
C {lab_wire.sym} 270 -160 0 0 {name=l13 lab=y}
C {lab_wire.sym} 220 -80 0 0 {name=l14 lab=stack2}
N 20 -80 70 -80 {lab=x}
N 70 -80 120 -80 {lab=x}
N 120 -80 120 -120 {lab=x}
N 120 -120 180 -120 {lab=x}
C {pfet.sym} 400 -200 0 0 {name=NYP model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -200 2 0 {name=l16 lab=vdd}
C {nfet.sym} 400 -120 0 0 {name=NYN model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 -120 2 0 {name=l17 lab=vss}
C {nfet.sym} 400 -40 0 0 {name=NCN3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 -10 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 420 -40 2 0 {name=l19 lab=vss}
N 420 -170 420 -160 {lab=s3}
N 420 -160 420 -150 {lab=s3}
N 420 -90 420 -80 {lab=stack3}
N 420 -80 420 -70 {lab=stack3}
C {lab_wire.sym} 420 -80 0 0 {name=l20 lab=stack3}
C {lab_wire.sym} 470 -160 0 0 {name=l21 lab=s3}
N 220 -160 270 -160 {lab=y}
N 270 -160 320 -160 {lab=y}
N 320 -160 320 -200 {lab=y}
N 320 -200 380 -200 {lab=y}
N 320 -160 320 -120 {lab=y}
N 320 -120 380 -120 {lab=y}
N 420 -160 470 -160 {lab=s3}
N 470 -160 520 -160 {lab=s3}
N 520 -160 520 -200 {lab=s3}
N 520 -200 580 -200 {lab=s3}
N 520 -160 520 -120 {lab=s3}
N 520 -120 580 -120 {lab=s3}
N 520 -200 520 -300 {lab=s3}
N 520 -300 -60 -300 {lab=s3}
N -60 -300 -60 -200 {lab=s3}
T {output buffers} 580 -360 0 0 0.25 0.25 {}
C {pfet.sym} 600 -200 0 0 {name=NQP model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 620 -230 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 620 -200 2 0 {name=l23 lab=vdd}
T {q drives the next divider, a clock gate and the resampling stage} 640 -250 0 0 0.15 0.15 {}
C {nfet.sym} 600 -120 0 0 {name=NQN model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 620 -90 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 620 -120 2 0 {name=l25 lab=vss}
N 620 -170 620 -160 {lab=q}
N 620 -160 620 -150 {lab=q}
N 620 -160 670 -160 {lab=q}
N 670 -160 720 -160 {lab=q}
N 720 -160 720 -200 {lab=q}
N 720 -200 780 -200 {lab=q}
N 720 -160 720 -120 {lab=q}
N 720 -120 780 -120 {lab=q}
N 720 -200 720 -300 {lab=q}
C {pfet.sym} 800 -200 0 0 {name=NQBP model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 820 -230 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 820 -200 2 0 {name=l27 lab=vdd}
T {same size as the q buffer, so the two phases differ by one inverter delay only} 840 -250 0 0 0.15 0.15 {}
C {nfet.sym} 800 -120 0 0 {name=NQBN model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 820 -90 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 820 -120 2 0 {name=l29 lab=vss}
N 820 -170 820 -160 {lab=qb}
N 820 -160 820 -150 {lab=qb}
N 820 -160 860 -160 {lab=qb}
N 860 -160 900 -160 {lab=qb}
T {clock} -100 30 0 0 0.2 0.2 {}
N -100 60 -40 60 {lab=ck}
N -40 60 160 60 {lab=ck}
N 160 60 360 60 {lab=ck}
N -40 60 -40 -120 {lab=ck}
N -40 -120 -20 -120 {lab=ck}
N 160 60 160 -40 {lab=ck}
N 160 -40 180 -40 {lab=ck}
N 160 -40 160 -200 {lab=ck}
N 160 -200 180 -200 {lab=ck}
N 360 60 360 -40 {lab=ck}
N 360 -40 380 -40 {lab=ck}
N -100 60 -100 560 {lab=ck}
N -100 560 -40 560 {lab=ck}
N -40 560 160 560 {lab=ck}
N 160 560 360 560 {lab=ck}
T {resample of q, falling edge} -20 200 0 0 0.25 0.25 {}
N 720 -120 720 180 {lab=q}
N 720 180 -60 180 {lab=q}
N -60 180 -60 300 {lab=q}
C {pfet.sym} 0 300 0 0 {name=NMDP model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 20 300 2 0 {name=l31 lab=vdd}
T {dual of the toggle stage, transparent while ck is high. Two fins a device, as in the toggle} 40 250 0 0 0.15 0.15 {}
C {nfet.sym} 0 380 0 0 {name=NMCN1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 380 2 0 {name=l32 lab=vss}
C {nfet.sym} 0 460 0 0 {name=NMDN model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 460 2 0 {name=l34 lab=vss}
N 20 330 20 340 {lab=mx}
N 20 340 20 350 {lab=mx}
C {lab_wire.sym} 20 340 0 0 {name=l35 lab=mx}
N 20 410 20 420 {lab=mstack1}
N 20 420 20 430 {lab=mstack1}
C {lab_wire.sym} 20 420 0 0 {name=l36 lab=mstack1}
N -60 300 -60 460 {lab=q}
N -60 300 -20 300 {lab=q}
N -60 460 -20 460 {lab=q}
N -40 560 -40 380 {lab=ck}
N -40 380 -20 380 {lab=ck}
C {pfet.sym} 200 300 0 0 {name=NMCP2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 220 300 2 0 {name=l38 lab=vdd}
T {two stacked pmos of two fins pull my up within half an 8 GHz period at ss} 240 250 0 0 0.15 0.15 {}
C {pfet.sym} 200 380 0 0 {name=NMXP model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 380 2 0 {name=l39 lab=vdd}
C {nfet.sym} 200 460 0 0 {name=NMCN2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 490 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 220 460 2 0 {name=l41 lab=vss}
N 220 330 220 340 {lab=mstack2}
N 220 340 220 350 {lab=mstack2}
C {lab_wire.sym} 220 340 0 0 {name=l42 lab=mstack2}
N 220 410 220 420 {lab=my}
N 220 420 220 430 {lab=my}
C {lab_wire.sym} 270 420 0 0 {name=l43 lab=my}
N 20 340 60 340 {lab=mx}
N 60 340 120 340 {lab=mx}
N 120 340 120 380 {lab=mx}
N 120 380 180 380 {lab=mx}
N 160 560 160 460 {lab=ck}
N 160 460 180 460 {lab=ck}
N 160 460 160 300 {lab=ck}
N 160 300 180 300 {lab=ck}
C {pfet.sym} 400 300 0 0 {name=NMCP3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 270 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 420 300 2 0 {name=l45 lab=vdd}
C {pfet.sym} 400 380 0 0 {name=NMYP model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 380 2 0 {name=l46 lab=vdd}
C {nfet.sym} 400 460 0 0 {name=NMYN model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 490 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 460 2 0 {name=l48 lab=vss}
N 420 330 420 340 {lab=mstack3}
N 420 340 420 350 {lab=mstack3}
C {lab_wire.sym} 420 340 0 0 {name=l49 lab=mstack3}
N 420 410 420 420 {lab=ms3}
N 420 420 420 430 {lab=ms3}
C {lab_wire.sym} 470 420 0 0 {name=l50 lab=ms3}
N 220 420 270 420 {lab=my}
N 270 420 320 420 {lab=my}
N 320 420 320 380 {lab=my}
N 320 380 380 380 {lab=my}
N 320 420 320 460 {lab=my}
N 320 460 380 460 {lab=my}
N 360 560 360 300 {lab=ck}
N 360 300 380 300 {lab=ck}
C {pfet.sym} 600 300 0 0 {name=NMQP model=pmos_lvt l=21n nfin=3}
T {qm and qmb buffers sized as q and qb, for the same edge on every phase} 640 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 270 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 300 2 0 {name=l52 lab=vdd}
C {nfet.sym} 600 380 0 0 {name=NMQN model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 620 410 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 620 380 2 0 {name=l54 lab=vss}
N 620 330 620 340 {lab=qm}
N 620 340 620 350 {lab=qm}
N 420 420 470 420 {lab=ms3}
N 470 420 520 420 {lab=ms3}
N 520 420 520 380 {lab=ms3}
N 520 380 580 380 {lab=ms3}
N 520 380 520 300 {lab=ms3}
N 520 300 580 300 {lab=ms3}
N 620 340 670 340 {lab=qm}
N 670 340 720 340 {lab=qm}
N 720 340 720 300 {lab=qm}
N 720 300 780 300 {lab=qm}
N 720 340 720 380 {lab=qm}
N 720 380 780 380 {lab=qm}
N 720 300 720 220 {lab=qm}
C {pfet.sym} 800 300 0 0 {name=NMQBP model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 820 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 820 300 2 0 {name=l56 lab=vdd}
C {nfet.sym} 800 380 0 0 {name=NMQBN model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 820 410 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 820 380 2 0 {name=l58 lab=vss}
N 820 330 820 340 {lab=qmb}
N 820 340 820 350 {lab=qmb}
N 820 340 860 340 {lab=qmb}
N 860 340 900 340 {lab=qmb}
T {wire loads} -20 600 0 0 0.2 0.2 {}
N 20 -160 60 -160 {lab=stack1}
C {capa.sym} 60 -130 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 60 -100 0 0 {name=l59 lab=vss}
C {capa.sym} 70 -50 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 70 -20 0 0 {name=l60 lab=vss}
C {capa.sym} 270 -130 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 270 -100 0 0 {name=l61 lab=vss}
N 220 -80 260 -80 {lab=stack2}
C {capa.sym} 260 -50 0 0 {name=C4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 260 -20 0 0 {name=l62 lab=vss}
C {capa.sym} 470 -130 0 0 {name=C5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 470 -100 0 0 {name=l63 lab=vss}
N 420 -80 460 -80 {lab=stack3}
C {capa.sym} 460 -50 0 0 {name=C6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 -20 0 0 {name=l64 lab=vss}
C {capa.sym} 670 -130 0 0 {name=C7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 670 -100 0 0 {name=l65 lab=vss}
C {capa.sym} 860 -130 0 0 {name=C8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 860 -100 0 0 {name=l66 lab=vss}
C {capa.sym} 60 370 0 0 {name=C9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 60 400 0 0 {name=l67 lab=vss}
N 20 420 60 420 {lab=mstack1}
C {capa.sym} 60 450 0 0 {name=C10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 60 480 0 0 {name=l68 lab=vss}
N 220 340 260 340 {lab=mstack2}
C {capa.sym} 260 370 0 0 {name=C11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 260 400 0 0 {name=l69 lab=vss}
C {capa.sym} 270 450 0 0 {name=C12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 270 480 0 0 {name=l70 lab=vss}
N 420 340 460 340 {lab=mstack3}
C {capa.sym} 460 370 0 0 {name=C13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 400 0 0 {name=l71 lab=vss}
C {capa.sym} 470 450 0 0 {name=C14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 470 480 0 0 {name=l72 lab=vss}
C {capa.sym} 670 370 0 0 {name=C15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 670 400 0 0 {name=l73 lab=vss}
C {capa.sym} 860 370 0 0 {name=C16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 860 400 0 0 {name=l74 lab=vss}
