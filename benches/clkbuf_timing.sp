* clkbuf duty cycle, skew, edges and supply current
.param vcm={vdd-0.16}
* KLU, because the sparse solver finds no operating point at ss_m20c
.options klu

* supplies: one for each clkbuf so that their currents are separate
vdd vdd 0 {vdd}
vdd_on supply_on 0 {vdd}
vdd_off supply_off 0 {vdd}

* complementary 8 GHz clocks through 50 Ohm
* ckn starts low so that no slicer evaluates at the operating point, which fails to converge at ss_m20c.
* They are B sources, because a pulse source stops the step at every corner of every edge.
bckp ckp_source 0 v = time < 100e-12 ? 0 : {vdd}*pwl(time - 100e-12 - 125e-12*floor((time - 100e-12)/125e-12),
+ 0,0, 15e-12,1, 62.5e-12,1, 77.5e-12,0, 125e-12,0)
bckn ckn_source 0 v = time < 162.5e-12 ? 0 : {vdd}*pwl(time - 162.5e-12 - 125e-12*floor((time - 162.5e-12)/125e-12),
+ 0,0, 15e-12,1, 62.5e-12,1, 77.5e-12,0, 125e-12,0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* enable and codes
vhigh high 0 {vdd}
vlow low 0 0
xone 0 vdd low one INVx1_ASAP7_75t_R
xzero 0 vdd high zero INVx1_ASAP7_75t_R

* enabled buffer, each phase loaded with a data slicer and a level slicer, ckdiv with the first divider
xbuf_on ckp ckn ck0 ck180 ckdiv one supply_on 0 clkbuf
xd0 inp inn ck0 qd0 qbd0 zero zero zero zero zero vdd 0 slicer
xl0 inp inn ck0 ql0 qbl0 zero zero zero zero zero vdd 0 slicer
xd1 inp inn ck180 qd1 qbd1 zero zero zero zero zero vdd 0 slicer
xl1 inp inn ck180 ql1 qbl1 zero zero zero zero zero vdd 0 slicer
xdiv ckdiv c4 c4b c4m c4mb vdd 0 div2

* idle buffer and its loads
xbuf_off ckp ckn ck0_off ck180_off ckdiv_off zero supply_off 0 clkbuf
xd0_off inp inn ck0_off qd0_off qbd0_off zero zero zero zero zero vdd 0 slicer
xl0_off inp inn ck0_off ql0_off qbl0_off zero zero zero zero zero vdd 0 slicer
xd1_off inp inn ck180_off qd1_off qbd1_off zero zero zero zero zero vdd 0 slicer
xl1_off inp inn ck180_off ql1_off qbl1_off zero zero zero zero zero vdd 0 slicer
xdiv_off ckdiv_off c4_off c4b_off c4m_off c4mb_off vdd 0 div2

* slicer inputs, 20 mV through the CTLE's 420 Ohm loads
vinp inp_source 0 {vcm+0.01}
vinn inn_source 0 {vcm-0.01}
rinp inp_source inp {420*rscale}
rinn inn_source inn {420*rscale}

* Start from zero instead of an operating point, which fails at the -20 C corners even with KLU.
* Every figure is taken after 475 ps, long after the start has settled. From there the dividers
* repeat every 250 ps, so the averages and extremes are taken over one such period.
.ic v(qd0)=0 v(qbd0)={vdd} v(ql0)=0 v(qbl0)={vdd} v(qd1)=0 v(qbd1)={vdd} v(ql1)=0 v(qbl1)={vdd}
.tran 0.5p 0.73n 0 1p uic

* probes only
.save vdd ckp ckn ck0 ck180 ckdiv ck0_off ckdiv_off vdd_on#branch vdd_off#branch

.control
run
let half = v(vdd)[0]/2
let low20 = v(vdd)[0]*0.2
let high80 = v(vdd)[0]*0.8
meas tran delay_ck0 trig v(ckp) val=$&half rise=1 td=475p targ v(ck0) val=$&half rise=1 td=475p
meas tran delay_ck180 trig v(ckn) val=$&half rise=1 td=475p targ v(ck180) val=$&half rise=1 td=475p
meas tran delay_ckdiv trig v(ckp) val=$&half rise=1 td=475p targ v(ckdiv) val=$&half rise=1 td=475p
meas tran up_ck0 when v(ck0)=$&half rise=1 from=475p
meas tran down_ck0 when v(ck0)=$&half fall=1 from=$&up_ck0
meas tran up_ck180 when v(ck180)=$&half rise=1 from=475p
meas tran down_ck180 when v(ck180)=$&half fall=1 from=$&up_ck180
let high_ck0 = down_ck0 - up_ck0
let high_ck180 = down_ck180 - up_ck180
meas tran up180_after_ck0 when v(ck180)=$&half rise=1 from=$&up_ck0
let spacing = up180_after_ck0 - up_ck0
meas tran rise_ck0 trig v(ck0) val=$&low20 rise=1 td=475p targ v(ck0) val=$&high80 rise=1 td=475p
meas tran fall_ck0 trig v(ck0) val=$&high80 fall=1 td=475p targ v(ck0) val=$&low20 fall=1 td=475p
meas tran rise_ck180 trig v(ck180) val=$&low20 rise=1 td=475p targ v(ck180) val=$&high80 rise=1 td=475p
meas tran fall_ck180 trig v(ck180) val=$&high80 fall=1 td=475p targ v(ck180) val=$&low20 fall=1 td=475p
meas tran current_on avg i(vdd_on) from=475p to=725p
meas tran current_off avg i(vdd_off) from=475p to=725p
meas tran ck0_idle_max max v(ck0_off) from=475p to=725p
meas tran ckdiv_idle_swing pp v(ckdiv_off) from=475p to=725p
let duty_ck0_pct = high_ck0/125e-12*100
let duty_ck180_pct = high_ck180/125e-12*100
let skew_ps = (delay_ck180-delay_ck0)*1e12
let spacing_error_ps = spacing*1e12-62.5
let rise_ck0_ps = rise_ck0*1e12
let fall_ck0_ps = fall_ck0*1e12
let rise_ck180_ps = rise_ck180*1e12
let fall_ck180_ps = fall_ck180*1e12
let delay_ck0_ps = delay_ck0*1e12
let delay_ckdiv_ps = delay_ckdiv*1e12
let current_on_ua = -current_on*1e6
let ck0_idle_mv = ck0_idle_max*1e3
let current_off_ua = -current_off*1e6
print duty_ck0_pct duty_ck180_pct skew_ps spacing_error_ps
print rise_ck0_ps fall_ck0_ps rise_ck180_ps fall_ck180_ps delay_ck0_ps delay_ckdiv_ps
print current_on_ua current_off_ua ck0_idle_mv
.endc
.end
