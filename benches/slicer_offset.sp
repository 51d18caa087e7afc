* slicer input-referred offset at each trim code

* A servo moves each slicer's differential input against its decisions, 2 mV a cycle for the first
* 20 cycles and 0.5 mV after, and the trip point is the average input over cycles 9 to 12 of the
* fine phase. The fine servo still drifts by up to 0.02 mV a cycle, so the figures follow the
* middle of that window, not only its length.
* Inputs come through the CTLE's 420 Ohm loads at its output common mode, and the clocks
* through the clkbuf.
.param vcm={vdd-0.16}
* KLU, because the sparse solver finds no operating point at ss_m20c
.options klu
vdd vdd 0 {vdd}
* clocks from B sources, because a pulse source stops the step at every corner of every edge
bckp ckp_source 0 v = time < 100e-12 ? 0 : {vdd}*pwl(time - 100e-12 - 125e-12*floor((time - 100e-12)/125e-12),
+ 0,0, 18.75e-12,1, 62.5e-12,1, 81.25e-12,0, 125e-12,0)
bckn ckn_source 0 v = time < 162.5e-12 ? 0 : {vdd}*pwl(time - 162.5e-12 - 125e-12*floor((time - 162.5e-12)/125e-12),
+ 0,0, 18.75e-12,1, 62.5e-12,1, 81.25e-12,0, 125e-12,0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbuf ckp ckn ck0 ck180 ckdiv one vdd 0 clkbuf
xdivider ckdiv c4 c4b c4m c4mb vdd 0 div2

* codes and enable
vhigh high 0 {vdd}
vlow low 0 0
xone 0 vdd low one INVx1_ASAP7_75t_R
xzero 0 vdd high zero INVx1_ASAP7_75t_R

* code -15
bservo_m15 vin_m15 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_m15)-v(qb_m15))
cservo_m15 vin_m15 0 1p
bp_m15 sp_m15 0 v=vcm+v(vin_m15)/2
bn_m15 sn_m15 0 v=vcm-v(vin_m15)/2
rp_m15 sp_m15 inp_m15 {420*rscale}
rn_m15 sn_m15 inn_m15 {420*rscale}
x_m15 inp_m15 inn_m15 ck0 q_m15 qb_m15 zero one one one one vdd 0 slicer
xloadp_m15 q_m15 0 loadp_m15 loadpb_m15 vdd 0 dff
xloadn_m15 qb_m15 0 loadn_m15 loadnb_m15 vdd 0 dff
.ic v(vin_m15)=0

* code -1
bservo_m1 vin_m1 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_m1)-v(qb_m1))
cservo_m1 vin_m1 0 1p
bp_m1 sp_m1 0 v=vcm+v(vin_m1)/2
bn_m1 sn_m1 0 v=vcm-v(vin_m1)/2
rp_m1 sp_m1 inp_m1 {420*rscale}
rn_m1 sn_m1 inn_m1 {420*rscale}
x_m1 inp_m1 inn_m1 ck0 q_m1 qb_m1 zero zero zero zero one vdd 0 slicer
xloadp_m1 q_m1 0 loadp_m1 loadpb_m1 vdd 0 dff
xloadn_m1 qb_m1 0 loadn_m1 loadnb_m1 vdd 0 dff
.ic v(vin_m1)=0

* code +0
bservo_p0 vin_p0 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_p0)-v(qb_p0))
cservo_p0 vin_p0 0 1p
bp_p0 sp_p0 0 v=vcm+v(vin_p0)/2
bn_p0 sn_p0 0 v=vcm-v(vin_p0)/2
rp_p0 sp_p0 inp_p0 {420*rscale}
rn_p0 sn_p0 inn_p0 {420*rscale}
x_p0 inp_p0 inn_p0 ck0 q_p0 qb_p0 zero zero zero zero zero vdd 0 slicer
xloadp_p0 q_p0 0 loadp_p0 loadpb_p0 vdd 0 dff
xloadn_p0 qb_p0 0 loadn_p0 loadnb_p0 vdd 0 dff
.ic v(vin_p0)=0

* code +1
bservo_p1 vin_p1 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_p1)-v(qb_p1))
cservo_p1 vin_p1 0 1p
bp_p1 sp_p1 0 v=vcm+v(vin_p1)/2
bn_p1 sn_p1 0 v=vcm-v(vin_p1)/2
rp_p1 sp_p1 inp_p1 {420*rscale}
rn_p1 sn_p1 inn_p1 {420*rscale}
x_p1 inp_p1 inn_p1 ck180 q_p1 qb_p1 one zero zero zero one vdd 0 slicer
xloadp_p1 q_p1 0 loadp_p1 loadpb_p1 vdd 0 dff
xloadn_p1 qb_p1 0 loadn_p1 loadnb_p1 vdd 0 dff
.ic v(vin_p1)=0

* code +15
bservo_p15 vin_p15 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_p15)-v(qb_p15))
cservo_p15 vin_p15 0 1p
bp_p15 sp_p15 0 v=vcm+v(vin_p15)/2
bn_p15 sn_p15 0 v=vcm-v(vin_p15)/2
rp_p15 sp_p15 inp_p15 {420*rscale}
rn_p15 sn_p15 inn_p15 {420*rscale}
x_p15 inp_p15 inn_p15 ck180 q_p15 qb_p15 one one one one one vdd 0 slicer
xloadp_p15 q_p15 0 loadp_p15 loadpb_p15 vdd 0 dff
xloadn_p15 qb_p15 0 loadn_p15 loadnb_p15 vdd 0 dff
.ic v(vin_p15)=0

* Start from zero with every latch set, because the operating point fails with these loads.
.ic v(q_m15)=0 v(qb_m15)={vdd} v(q_m1)=0 v(qb_m1)={vdd} v(q_p0)=0 v(qb_p0)={vdd} v(q_p1)=0 v(qb_p1)={vdd}
+ v(q_p15)=0 v(qb_p15)={vdd}
.tran 0.5p 4.1n 0 1p uic

* probes only
.save vin_m15 vin_m1 vin_p0 vin_p1 vin_p15

.control
run
meas tran servo_m15 avg v(vin_m15) from=3.6n to=4.1n
let offset_m15_mv = servo_m15*1000
print offset_m15_mv
meas tran servo_m1 avg v(vin_m1) from=3.6n to=4.1n
let offset_m1_mv = servo_m1*1000
print offset_m1_mv
meas tran servo_p0 avg v(vin_p0) from=3.6n to=4.1n
let offset_p0_mv = servo_p0*1000
print offset_p0_mv
meas tran servo_p1 avg v(vin_p1) from=3.6n to=4.1n
let offset_p1_mv = servo_p1*1000
print offset_p1_mv
meas tran servo_p15 avg v(vin_p15) from=3.6n to=4.1n
let offset_p15_mv = servo_p15*1000
print offset_p15_mv
let trim_step_mv = (servo_p15-servo_m15)*1000/30
print trim_step_mv
* the negative reach as a positive figure, for a row with a lower bound
let trim_reach_negative_mv = -servo_m15*1000
print trim_reach_negative_mv
.endc
.end
