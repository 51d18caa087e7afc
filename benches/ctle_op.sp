ctle_op: CTLE operating point at weight codes 0 and 63, and with en low

.include ../spice/ctle.spice

* supply and input
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm inp 0 {vdd-0.16}
Vdiff inn inp 0

* codes and enables from kit inverters
Xen vss vdd vss en INVx1_ASAP7_75t_R
Xoff vss vdd vdd off INVx1_ASAP7_75t_R
Xzero vss vdd vdd zero INVx1_ASAP7_75t_R
Xone vss vdd vss one INVx1_ASAP7_75t_R

* ctle supplies kept apart to read each current
Vdd0 vdd vdd0 0
Vdd63 vdd vdd63 0
Vddoff vdd vddoff 0
X0 inp inn outp0 outn0 zero zero zero zero zero zero en f1a f2a b1a b2a mxa vdd0 vss ctle
X63 inp inn outp63 outn63 one one one one one one en f1b f2b b1b b2b mxb vdd63 vss ctle
Xoff inp inn outpoff outnoff one one one one one one off f1c f2c b1c b2c mxc vddoff vss ctle
Iflat1a vdd f1a {0.35/(17.5k*rscale)}
Iflat2a vdd f2a {0.35/(17.5k*rscale)}
Iboost1a vdd b1a {0.35/(17.5k*rscale)}
Iboost2a vdd b2a {0.35/(17.5k*rscale)}
Imixa vdd mxa {0.35/(17.5k*rscale)}
Iflat1b vdd f1b {0.35/(17.5k*rscale)}
Iflat2b vdd f2b {0.35/(17.5k*rscale)}
Iboost1b vdd b1b {0.35/(17.5k*rscale)}
Iboost2b vdd b2b {0.35/(17.5k*rscale)}
Imixb vdd mxb {0.35/(17.5k*rscale)}
Iflat1c vdd f1c {0.35/(17.5k*rscale)}
Iflat2c vdd f2c {0.35/(17.5k*rscale)}
Iboost1c vdd b1c {0.35/(17.5k*rscale)}
Iboost2c vdd b2c {0.35/(17.5k*rscale)}
Imixc vdd mxc {0.35/(17.5k*rscale)}
Cl0p outp0 vss 8f
Cl0n outn0 vss 8f
Cl63p outp63 vss 8f
Cl63n outn63 vss 8f

* Every vector is kept, because with only the measured ones saved the operating point
* of the OSDI devices fails to converge.
.save all
.dc Vdiff 0 1m 1m
.meas dc out_cm_code0 find v(outp0) at=0
.meas dc out_cm_code63 find v(outp63) at=0
.meas dc flat1_cm find v(x0.flat1p) at=0
.meas dc flat2_cm find v(x0.flatp) at=0
.meas dc boost1_cm find v(x0.boost1p) at=0
.meas dc boost2_cm find v(x0.boostp) at=0
.meas dc boost_source find v(x0.xboost2.sp) at=0
.meas dc mix_tail find v(x0.xmix.tail_flat5) at=0
.meas dc supply0 find i(Vdd0) at=0
.meas dc supply63 find i(Vdd63) at=0
.meas dc supplyoff find i(Vddoff) at=0
.meas dc supply_ma_code0 param='supply0*1e3'
.meas dc supply_ma_code63 param='supply63*1e3'
.meas dc supply_ua_off param='supplyoff*1e6'
.meas dc out_cm_off find v(outpoff) at=0
.end
