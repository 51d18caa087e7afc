ctle_swing: CTLE DC transfer at weight codes 0 and 63, compression at 300 mVppd in

.include ../spice/ctle.spice

* supply and input
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd-0.16}
Vdiff inp inn 0
Rsplitp inp cm 1
Rsplitn cm inn 1

* codes and enable from kit inverters
Xen vss vdd vss en INVx1_ASAP7_75t_R
Xzero vss vdd vdd zero INVx1_ASAP7_75t_R
Xone vss vdd vss one INVx1_ASAP7_75t_R

X0 inp inn outp0 outn0 zero zero zero zero zero zero en f1a f2a b1a b2a mxa vdd vss ctle
X63 inp inn outp63 outn63 one one one one one one en f1b f2b b1b b2b mxb vdd vss ctle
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

* Every vector is kept, because with only the measured ones saved the operating point
* of the OSDI devices fails to converge.
.save all
.dc Vdiff -0.3 0.3 0.005
.meas dc p0_small find v(outp0) at=0.01
.meas dc n0_small find v(outn0) at=0.01
.meas dc p0_peak find v(outp0) at=0.15
.meas dc n0_peak find v(outn0) at=0.15
.meas dc p63_small find v(outp63) at=0.01
.meas dc n63_small find v(outn63) at=0.01
.meas dc p63_peak find v(outp63) at=0.15
.meas dc n63_peak find v(outn63) at=0.15
.meas dc compression0_db param='20*log10((p0_peak-n0_peak)/(15*(p0_small-n0_small)))'
.meas dc compression63_db param='20*log10((p63_peak-n63_peak)/(15*(p63_small-n63_small)))'
.end
