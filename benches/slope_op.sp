slope_op: operating point of slope_det and ref_ladder on the real bias cell, input at the ladder's centre

.options rshunt=1e9

Vdd vdd 0 {vdd}
Vss vss 0 0
Vslope vdd_slope 0 {vdd}
Vladder vdd_ladder 0 {vdd}
Iref vdd iref {0.35/(17.5k*rscale)}
Xen vss vdd vss en INVx1_ASAP7_75t_R
Xbias iref ibias_s2d ibias_vga ibias_flat1 ibias_flat2 ibias_boost1 ibias_boost2 ibias_mix ibias_slope ibias_ladder
+ en vdd vss bias

* sref = 8 from kit inverters, ck_word low (precharge)
Xs3 vss vdd vss sref3 INVx1_ASAP7_75t_R
Xs2 vss vdd vdd sref2 INVx1_ASAP7_75t_R
Xs1 vss vdd vdd sref1 INVx1_ASAP7_75t_R
Xs0 vss vdd vdd sref0 INVx1_ASAP7_75t_R
Vck ck_word 0 0

Xladder ibias_ladder vhp vhn vlp vln refp refn en vdd_ladder vss ref_ladder
Ecm cm 0 vdd 0 1
Vcmdrop cm cmd 0.16
Vdiff inp cmd 0
Rinn cmd inn 1
Xdet inp inn vhp vhn vlp vln ck_word sref3 sref2 sref1 sref0 up en ibias_slope vdd_slope vss slope_det
cw_inp inp vss {0.15f*wire_scale}
cw_inn inn vss {0.15f*wire_scale}

.control
op
let window_h_mv = (v(vhp) - v(vhn)) * 1000
let window_l_mv = (v(vlp) - v(vln)) * 1000
let level_mv = (v(refp) - v(refn)) * 1000
let centre_drop_mv = (v(vdd) - v(xladder.centre)) * 1000
let ladder_ua = -i(vladder) * 1e6
let slope_ua = -i(vslope) * 1e6
let ladder_pin_v = v(ibias_ladder)
let slope_pin_v = v(ibias_slope)
let sum_a_v = v(xdet.sum_a)
let sum_b_v = v(xdet.sum_b)
let h_out_mv = (v(xdet.hop) - v(xdet.hon)) * 1000
let h_cm_v = (v(xdet.hop) + v(xdet.hon)) / 2
let gm_tail_v = v(xdet.gh_tail)
let pre_tail_v = v(xdet.h_tail1)
print window_h_mv window_l_mv level_mv centre_drop_mv ladder_ua slope_ua ladder_pin_v slope_pin_v
print sum_a_v sum_b_v h_out_mv h_cm_v gm_tail_v pre_tail_v
.endc
.end
