v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dff: true single-phase clock flip-flop, rising edge} -100 -420 0 0 0.4 0.4 {}
T {qb is the dynamic stage-3 node, unbuffered. With ck parked low it floats, so a gated flip-flop loses its bit in idle} -100 -370 0 0 0.2 0.2 {}
C {ipin.sym} -100 -120 0 0 {name=p1 lab=d}
C {ipin.sym} -100 60 0 0 {name=p2 lab=ck}
C {opin.sym} 700 -160 0 0 {name=p3 lab=q}
C {opin.sym} 520 -300 0 0 {name=p4 lab=qb}
C {iopin.sym} -100 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 190 0 0 {name=p6 lab=vss}
T {input stage, transparent while ck is low} -20 -300 0 0 0.25 0.25 {}
C {pfet.sym} 0 -200 0 0 {name=NDP model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -200 2 0 {name=l2 lab=vdd}
T {two stacked pmos set the setup time for a falling d} 40 -250 0 0 0.15 0.15 {}
C {pfet.sym} 0 -120 0 0 {name=NCP1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 -120 2 0 {name=l3 lab=vdd}
C {nfet.sym} 0 -40 0 0 {name=NDN model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 -10 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 -40 2 0 {name=l5 lab=vss}
T {one fin pulls x down as fast as the stack pulls it up} 40 -30 0 0 0.15 0.15 {}
N 20 -170 20 -160 {lab=stack1}
N 20 -160 20 -150 {lab=stack1}
C {lab_wire.sym} 20 -160 0 0 {name=l6 lab=stack1}
N 20 -90 20 -80 {lab=x}
N 20 -80 20 -70 {lab=x}
C {lab_wire.sym} 50 -80 0 0 {name=l7 lab=x}
N -100 -120 -60 -120 {lab=d}
N -60 -200 -60 -120 {lab=d}
N -60 -120 -60 -40 {lab=d}
N -60 -200 -20 -200 {lab=d}
N -60 -40 -20 -40 {lab=d}
T {precharged evaluation stage} 180 -300 0 0 0.25 0.25 {}
C {pfet.sym} 200 -200 0 0 {name=NCP2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 -230 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 220 -200 2 0 {name=l9 lab=vdd}
T {restores y within the low half of ck at ss} 240 -250 0 0 0.15 0.15 {}
C {nfet.sym} 200 -120 0 0 {name=NXN model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 -120 2 0 {name=l10 lab=vss}
C {nfet.sym} 200 -40 0 0 {name=NCN2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 -10 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 -40 2 0 {name=l12 lab=vss}
T {two fins a device so y falls before d can move x, which sets the hold time} 240 -30 0 0 0.15 0.15 {}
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
T {output stage} 380 -300 0 0 0.25 0.25 {}
C {pfet.sym} 400 -200 0 0 {name=NYP model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -200 2 0 {name=l16 lab=vdd}
C {nfet.sym} 400 -120 0 0 {name=NYN model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 -120 2 0 {name=l17 lab=vss}
C {nfet.sym} 400 -40 0 0 {name=NCN3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 -10 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 420 -40 2 0 {name=l19 lab=vss}
T {equal pull-up and pull-down for the output inverter and a wire} 440 -250 0 0 0.15 0.15 {}
N 420 -170 420 -160 {lab=qb}
N 420 -160 420 -150 {lab=qb}
N 420 -90 420 -80 {lab=stack3}
N 420 -80 420 -70 {lab=stack3}
C {lab_wire.sym} 420 -80 0 0 {name=l20 lab=stack3}
N 220 -160 270 -160 {lab=y}
N 270 -160 320 -160 {lab=y}
N 320 -160 320 -200 {lab=y}
N 320 -200 380 -200 {lab=y}
N 320 -160 320 -120 {lab=y}
N 320 -120 380 -120 {lab=y}
T {output inverter} 580 -300 0 0 0.25 0.25 {}
C {pfet.sym} 600 -200 0 0 {name=NQP model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 620 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -200 2 0 {name=l22 lab=vdd}
C {nfet.sym} 600 -120 0 0 {name=NQN model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 620 -90 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -120 2 0 {name=l24 lab=vss}
T {drives two flip-flop inputs or a data pin with 2 fF} 640 -250 0 0 0.15 0.15 {}
N 620 -170 620 -160 {lab=q}
N 620 -160 620 -150 {lab=q}
N 620 -160 660 -160 {lab=q}
N 660 -160 700 -160 {lab=q}
N 420 -160 470 -160 {lab=qb}
N 470 -160 520 -160 {lab=qb}
N 520 -160 520 -200 {lab=qb}
N 520 -200 580 -200 {lab=qb}
N 520 -160 520 -120 {lab=qb}
N 520 -120 580 -120 {lab=qb}
N 520 -200 520 -300 {lab=qb}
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
T {wire loads} 40 100 0 0 0.2 0.2 {}
N 20 -160 60 -160 {lab=stack1}
C {capa.sym} 60 -130 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 60 -100 0 0 {name=l25 lab=vss}
C {capa.sym} 70 -50 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 70 -20 0 0 {name=l26 lab=vss}
C {capa.sym} 270 -130 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 270 -100 0 0 {name=l27 lab=vss}
N 220 -80 260 -80 {lab=stack2}
C {capa.sym} 260 -50 0 0 {name=C4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 260 -20 0 0 {name=l28 lab=vss}
C {capa.sym} 470 -130 0 0 {name=C5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 470 -100 0 0 {name=l29 lab=vss}
N 420 -80 460 -80 {lab=stack3}
C {capa.sym} 460 -50 0 0 {name=C6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 460 -20 0 0 {name=l30 lab=vss}
C {capa.sym} 660 -130 0 0 {name=C7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 660 -100 0 0 {name=l31 lab=vss}
