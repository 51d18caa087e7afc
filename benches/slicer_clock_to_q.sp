* slicer clock to q, sensitivity, kickback and current

* The 2, 10 and 150 mV slicers see an input that changes sign every cycle, one slicer
* holds 10 mV steady for the kickback figures, and one sits with en = 0. Inputs come
* through 2 kOhm a side at the CTLE output common mode. Each slicer has its own supply.
.param vcm={vdd-0.16}
* KLU, because the sparse solver finds no operating point at ss_m20c
.options klu
vdd vdd 0 {vdd}
vdd_150 supply_150 0 {vdd}
vdd_idle supply_idle 0 {vdd}

* clock, 8 GHz through 50 Ohm
vck ck_source 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
rck ck_source ck 50

* enable and codes
vhigh high 0 {vdd}
vlow low 0 0
xone 0 vdd low one INVx1_ASAP7_75t_R
xzero 0 vdd high zero INVx1_ASAP7_75t_R

* 2 mV, sign changes on the falling clock edge
vp2 sp2 0 pulse({vcm-0.001} {vcm+0.001} 170p 15p 15p 110p 250p)
vn2 sn2 0 pulse({vcm+0.001} {vcm-0.001} 170p 15p 15p 110p 250p)
rp2 sp2 inp2 2k
rn2 sn2 inn2 2k
x2 inp2 inn2 ck q2 qb2 zero zero zero zero zero one vdd 0 slicer
xla2 0 vdd q2 la2 INVx1_ASAP7_75t_R
xlb2 0 vdd qb2 lb2 INVx1_ASAP7_75t_R

* 10 mV
vp10 sp10 0 pulse({vcm-0.005} {vcm+0.005} 170p 15p 15p 110p 250p)
vn10 sn10 0 pulse({vcm+0.005} {vcm-0.005} 170p 15p 15p 110p 250p)
rp10 sp10 inp10 2k
rn10 sn10 inn10 2k
x10 inp10 inn10 ck q10 qb10 zero zero zero zero zero one vdd 0 slicer
xla10 0 vdd q10 la10 INVx1_ASAP7_75t_R
xlb10 0 vdd qb10 lb10 INVx1_ASAP7_75t_R

* 150 mV
vp150 sp150 0 pulse({vcm-0.075} {vcm+0.075} 170p 15p 15p 110p 250p)
vn150 sn150 0 pulse({vcm+0.075} {vcm-0.075} 170p 15p 15p 110p 250p)
rp150 sp150 inp150 2k
rn150 sn150 inn150 2k
x150 inp150 inn150 ck q150 qb150 zero zero zero zero zero one supply_150 0 slicer
xla150 0 vdd q150 la150 INVx1_ASAP7_75t_R
xlb150 0 vdd qb150 lb150 INVx1_ASAP7_75t_R

* steady 10 mV for kickback
vpk spk 0 {vcm+0.005}
vnk snk 0 {vcm-0.005}
rpk spk inpk 2k
rnk snk innk 2k
xk inpk innk ck qk qbk zero zero zero zero zero one vdd 0 slicer
xlak 0 vdd qk lak INVx1_ASAP7_75t_R
xlbk 0 vdd qbk lbk INVx1_ASAP7_75t_R

* disabled
xidle inpk innk ck qi qbi zero zero zero zero zero zero supply_idle 0 slicer

* Start from zero instead of an operating point, which fails at the -20 C corners even with KLU.
* Every figure is taken after 475 ps, long after the start has settled.
.tran 0.5p 1.2n uic

.control
run
let half = v(vdd)[0]/2
let low20 = v(vdd)[0]*0.2
let high80 = v(vdd)[0]*0.8
meas tran ckq2_rise trig v(ck) val=$&half rise=4 targ v(q2) val=$&half rise=1 td=475p
meas tran ckq2_fall trig v(ck) val=$&half rise=5 targ v(q2) val=$&half fall=1 td=600p
meas tran ckq10_rise trig v(ck) val=$&half rise=4 targ v(q10) val=$&half rise=1 td=475p
meas tran ckq10_fall trig v(ck) val=$&half rise=5 targ v(q10) val=$&half fall=1 td=600p
meas tran ckq150_rise trig v(ck) val=$&half rise=4 targ v(q150) val=$&half rise=1 td=475p
meas tran ckq150_fall trig v(ck) val=$&half rise=5 targ v(q150) val=$&half fall=1 td=600p
meas tran current_150 avg i(vdd_150) from=475p to=975p
meas tran current_idle avg i(vdd_idle) from=475p to=975p
let kick_diff = (v(inpk)-v(innk))-(v(spk)-v(snk))
let kick_common = (v(inpk)+v(innk))/2-(v(spk)+v(snk))/2
meas tran kick_diff_max max kick_diff from=475p to=975p
meas tran kick_diff_min min kick_diff from=475p to=975p
meas tran kick_common_max max kick_common from=475p to=975p
meas tran kick_common_min min kick_common from=475p to=975p
let ckq2_ps = ((ckq2_rise)+(ckq2_fall)+abs((ckq2_rise)-(ckq2_fall)))/2*1e12
let ckq10_ps = ((ckq10_rise)+(ckq10_fall)+abs((ckq10_rise)-(ckq10_fall)))/2*1e12
let ckq150_ps = ((ckq150_rise)+(ckq150_fall)+abs((ckq150_rise)-(ckq150_fall)))/2*1e12
let kickback_diff_mv = ((kick_diff_max)+(-kick_diff_min)+abs((kick_diff_max)-(-kick_diff_min)))/2*1e3
let kickback_common_mv = ((kick_common_max)+(-kick_common_min)+abs((kick_common_max)-(-kick_common_min)))/2*1e3
let slicer_current_ua = -current_150*1e6
let idle_current_na = -current_idle*1e9
print ckq2_ps ckq10_ps ckq150_ps kickback_diff_mv kickback_common_mv slicer_current_ua idle_current_na
.endc
.end
