* slicer input-referred offset at each trim code

* A servo moves each slicer's differential input against its decisions, 2 mV a cycle for the first
* 20 cycles and 0.5 mV after, and the trip point is the average input over the last 12 cycles.
* Inputs come through 2 kOhm a side at the CTLE output common mode.
.param vcm={vdd-0.16}
* KLU, because the sparse solver finds no operating point at ss_m20c
.options klu
vdd vdd 0 {vdd}
vck clock_source 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
rck clock_source ck 50

* codes and enable
vhigh high 0 {vdd}
vlow low 0 0
xone 0 vdd low one INVx1_ASAP7_75t_R
xzero 0 vdd high zero INVx1_ASAP7_75t_R
xen 0 vdd low en INVx1_ASAP7_75t_R

* code -15
bservo_m15 vin_m15 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_m15)-v(qb_m15))
cservo_m15 vin_m15 0 1p
bp_m15 sp_m15 0 v=vcm+v(vin_m15)/2
bn_m15 sn_m15 0 v=vcm-v(vin_m15)/2
rp_m15 sp_m15 inp_m15 2k
rn_m15 sn_m15 inn_m15 2k
x_m15 inp_m15 inn_m15 ck q_m15 qb_m15 zero one one one one en vdd 0 slicer
xloadp_m15 0 vdd q_m15 loadp_m15 INVx1_ASAP7_75t_R
xloadn_m15 0 vdd qb_m15 loadn_m15 INVx1_ASAP7_75t_R
.ic v(vin_m15)=0

* code -12
bservo_m12 vin_m12 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_m12)-v(qb_m12))
cservo_m12 vin_m12 0 1p
bp_m12 sp_m12 0 v=vcm+v(vin_m12)/2
bn_m12 sn_m12 0 v=vcm-v(vin_m12)/2
rp_m12 sp_m12 inp_m12 2k
rn_m12 sn_m12 inn_m12 2k
x_m12 inp_m12 inn_m12 ck q_m12 qb_m12 zero one one zero zero en vdd 0 slicer
xloadp_m12 0 vdd q_m12 loadp_m12 INVx1_ASAP7_75t_R
xloadn_m12 0 vdd qb_m12 loadn_m12 INVx1_ASAP7_75t_R
.ic v(vin_m12)=0

* code -8
bservo_m8 vin_m8 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_m8)-v(qb_m8))
cservo_m8 vin_m8 0 1p
bp_m8 sp_m8 0 v=vcm+v(vin_m8)/2
bn_m8 sn_m8 0 v=vcm-v(vin_m8)/2
rp_m8 sp_m8 inp_m8 2k
rn_m8 sn_m8 inn_m8 2k
x_m8 inp_m8 inn_m8 ck q_m8 qb_m8 zero one zero zero zero en vdd 0 slicer
xloadp_m8 0 vdd q_m8 loadp_m8 INVx1_ASAP7_75t_R
xloadn_m8 0 vdd qb_m8 loadn_m8 INVx1_ASAP7_75t_R
.ic v(vin_m8)=0

* code -4
bservo_m4 vin_m4 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_m4)-v(qb_m4))
cservo_m4 vin_m4 0 1p
bp_m4 sp_m4 0 v=vcm+v(vin_m4)/2
bn_m4 sn_m4 0 v=vcm-v(vin_m4)/2
rp_m4 sp_m4 inp_m4 2k
rn_m4 sn_m4 inn_m4 2k
x_m4 inp_m4 inn_m4 ck q_m4 qb_m4 zero zero one zero zero en vdd 0 slicer
xloadp_m4 0 vdd q_m4 loadp_m4 INVx1_ASAP7_75t_R
xloadn_m4 0 vdd qb_m4 loadn_m4 INVx1_ASAP7_75t_R
.ic v(vin_m4)=0

* code -1
bservo_m1 vin_m1 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_m1)-v(qb_m1))
cservo_m1 vin_m1 0 1p
bp_m1 sp_m1 0 v=vcm+v(vin_m1)/2
bn_m1 sn_m1 0 v=vcm-v(vin_m1)/2
rp_m1 sp_m1 inp_m1 2k
rn_m1 sn_m1 inn_m1 2k
x_m1 inp_m1 inn_m1 ck q_m1 qb_m1 zero zero zero zero one en vdd 0 slicer
xloadp_m1 0 vdd q_m1 loadp_m1 INVx1_ASAP7_75t_R
xloadn_m1 0 vdd qb_m1 loadn_m1 INVx1_ASAP7_75t_R
.ic v(vin_m1)=0

* code +0
bservo_p0 vin_p0 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_p0)-v(qb_p0))
cservo_p0 vin_p0 0 1p
bp_p0 sp_p0 0 v=vcm+v(vin_p0)/2
bn_p0 sn_p0 0 v=vcm-v(vin_p0)/2
rp_p0 sp_p0 inp_p0 2k
rn_p0 sn_p0 inn_p0 2k
x_p0 inp_p0 inn_p0 ck q_p0 qb_p0 zero zero zero zero zero en vdd 0 slicer
xloadp_p0 0 vdd q_p0 loadp_p0 INVx1_ASAP7_75t_R
xloadn_p0 0 vdd qb_p0 loadn_p0 INVx1_ASAP7_75t_R
.ic v(vin_p0)=0

* code +1
bservo_p1 vin_p1 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_p1)-v(qb_p1))
cservo_p1 vin_p1 0 1p
bp_p1 sp_p1 0 v=vcm+v(vin_p1)/2
bn_p1 sn_p1 0 v=vcm-v(vin_p1)/2
rp_p1 sp_p1 inp_p1 2k
rn_p1 sn_p1 inn_p1 2k
x_p1 inp_p1 inn_p1 ck q_p1 qb_p1 one zero zero zero one en vdd 0 slicer
xloadp_p1 0 vdd q_p1 loadp_p1 INVx1_ASAP7_75t_R
xloadn_p1 0 vdd qb_p1 loadn_p1 INVx1_ASAP7_75t_R
.ic v(vin_p1)=0

* code +4
bservo_p4 vin_p4 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_p4)-v(qb_p4))
cservo_p4 vin_p4 0 1p
bp_p4 sp_p4 0 v=vcm+v(vin_p4)/2
bn_p4 sn_p4 0 v=vcm-v(vin_p4)/2
rp_p4 sp_p4 inp_p4 2k
rn_p4 sn_p4 inn_p4 2k
x_p4 inp_p4 inn_p4 ck q_p4 qb_p4 one zero one zero zero en vdd 0 slicer
xloadp_p4 0 vdd q_p4 loadp_p4 INVx1_ASAP7_75t_R
xloadn_p4 0 vdd qb_p4 loadn_p4 INVx1_ASAP7_75t_R
.ic v(vin_p4)=0

* code +8
bservo_p8 vin_p8 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_p8)-v(qb_p8))
cservo_p8 vin_p8 0 1p
bp_p8 sp_p8 0 v=vcm+v(vin_p8)/2
bn_p8 sn_p8 0 v=vcm-v(vin_p8)/2
rp_p8 sp_p8 inp_p8 2k
rn_p8 sn_p8 inn_p8 2k
x_p8 inp_p8 inn_p8 ck q_p8 qb_p8 one one zero zero zero en vdd 0 slicer
xloadp_p8 0 vdd q_p8 loadp_p8 INVx1_ASAP7_75t_R
xloadn_p8 0 vdd qb_p8 loadn_p8 INVx1_ASAP7_75t_R
.ic v(vin_p8)=0

* code +12
bservo_p12 vin_p12 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_p12)-v(qb_p12))
cservo_p12 vin_p12 0 1p
bp_p12 sp_p12 0 v=vcm+v(vin_p12)/2
bn_p12 sn_p12 0 v=vcm-v(vin_p12)/2
rp_p12 sp_p12 inp_p12 2k
rn_p12 sn_p12 inn_p12 2k
x_p12 inp_p12 inn_p12 ck q_p12 qb_p12 one one one zero zero en vdd 0 slicer
xloadp_p12 0 vdd q_p12 loadp_p12 INVx1_ASAP7_75t_R
xloadn_p12 0 vdd qb_p12 loadn_p12 INVx1_ASAP7_75t_R
.ic v(vin_p12)=0

* code +15
bservo_p15 vin_p15 0 i=(time < 2.6e-9 ? 22.8e-6 : 5.7e-6)*(v(q_p15)-v(qb_p15))
cservo_p15 vin_p15 0 1p
bp_p15 sp_p15 0 v=vcm+v(vin_p15)/2
bn_p15 sn_p15 0 v=vcm-v(vin_p15)/2
rp_p15 sp_p15 inp_p15 2k
rn_p15 sn_p15 inn_p15 2k
x_p15 inp_p15 inn_p15 ck q_p15 qb_p15 one one one one one en vdd 0 slicer
xloadp_p15 0 vdd q_p15 loadp_p15 INVx1_ASAP7_75t_R
xloadn_p15 0 vdd qb_p15 loadn_p15 INVx1_ASAP7_75t_R
.ic v(vin_p15)=0

.tran 0.5p 4.6n

.control
run
meas tran servo_m15 avg v(vin_m15) from=3.1n to=4.6n
let offset_m15_mv = servo_m15*1000
print offset_m15_mv
meas tran servo_m12 avg v(vin_m12) from=3.1n to=4.6n
let offset_m12_mv = servo_m12*1000
print offset_m12_mv
meas tran servo_m8 avg v(vin_m8) from=3.1n to=4.6n
let offset_m8_mv = servo_m8*1000
print offset_m8_mv
meas tran servo_m4 avg v(vin_m4) from=3.1n to=4.6n
let offset_m4_mv = servo_m4*1000
print offset_m4_mv
meas tran servo_m1 avg v(vin_m1) from=3.1n to=4.6n
let offset_m1_mv = servo_m1*1000
print offset_m1_mv
meas tran servo_p0 avg v(vin_p0) from=3.1n to=4.6n
let offset_p0_mv = servo_p0*1000
print offset_p0_mv
meas tran servo_p1 avg v(vin_p1) from=3.1n to=4.6n
let offset_p1_mv = servo_p1*1000
print offset_p1_mv
meas tran servo_p4 avg v(vin_p4) from=3.1n to=4.6n
let offset_p4_mv = servo_p4*1000
print offset_p4_mv
meas tran servo_p8 avg v(vin_p8) from=3.1n to=4.6n
let offset_p8_mv = servo_p8*1000
print offset_p8_mv
meas tran servo_p12 avg v(vin_p12) from=3.1n to=4.6n
let offset_p12_mv = servo_p12*1000
print offset_p12_mv
meas tran servo_p15 avg v(vin_p15) from=3.1n to=4.6n
let offset_p15_mv = servo_p15*1000
print offset_p15_mv
let trim_step_mv = (servo_p15-servo_m15)*1000/30
print trim_step_mv
.endc
.end
