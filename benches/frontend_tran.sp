Front end transient: PRBS7 photocurrent of 100 uApp on 150 uA through the low-bias photodiode into tia, tia_ref and s2d

.include channel/photodiode.spice

vdd vdd 0 {vdd}
Iibias vdd ibias {0.35/(17.5k*rscale)}

* PRBS7 at 16 Gb/s, held at its 150 uA average for the first nanosecond
Iph light 0 pwl(
+ 0.0p 150u 1000.0p 150u 1000.0p 150u 1015.0p 100u 1375.0p 100u 1390.0p 200u
+ 1437.5p 200u 1452.5p 100u 1750.0p 100u 1765.0p 200u 1875.0p 200u 1890.0p 100u
+ 2125.0p 100u 2140.0p 200u 2187.5p 200u 2202.5p 100u 2250.0p 100u 2265.0p 200u
+ 2312.5p 200u 2327.5p 100u 2500.0p 100u 2515.0p 200u 2750.0p 200u 2765.0p 100u
+ 2875.0p 100u 2890.0p 200u 2937.5p 200u 2952.5p 100u 3125.0p 100u 3140.0p 200u
+ 3187.5p 200u 3202.5p 100u 3250.0p 100u 3265.0p 200u 3375.0p 200u 3390.0p 100u
+ 3500.0p 100u 3515.0p 200u 3687.5p 200u 3702.5p 100u 3750.0p 100u 3765.0p 200u
+ 3812.5p 200u 3827.5p 100u 3875.0p 100u 3890.0p 200u 3937.5p 200u 3952.5p 100u
+ 4062.5p 100u 4077.5p 200u 4375.0p 200u 4390.0p 100u 4437.5p 100u 4452.5p 200u
+ 4500.0p 200u 4515.0p 100u 4750.0p 100u 4765.0p 200u 4937.5p 200u 4952.5p 100u
+ 5125.0p 100u 5140.0p 200u 5187.5p 200u 5202.5p 100u 5312.5p 100u 5327.5p 200u
+ 5375.0p 200u 5390.0p 100u 5500.0p 100u 5515.0p 200u 5625.0p 200u 5640.0p 100u
+ 5687.5p 100u 5702.5p 200u 5812.5p 200u 5827.5p 100u 5875.0p 100u 5890.0p 200u
+ 5937.5p 200u 5952.5p 100u )
Xpd light in 0 photodiode_low

* controls, and the offset code that carries 150 uA: the DAC step follows iref, so 75 at tt, 90 at ss and 60 at ff
.param code={floor(75*rscale+0.5)}
.param b6={floor(code/64)} b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
Vhi hi 0 {vdd}
Vlo lo 0 0
V6 c6n 0 {vdd*(1-b6)}
V5 c5n 0 {vdd*(1-b5)}
V4 c4n 0 {vdd*(1-b4)}
V3 c3n 0 {vdd*(1-b3)}
V2 c2n 0 {vdd*(1-b2)}
V1 c1n 0 {vdd*(1-b1)}
V0 c0n 0 {vdd*(1-b0)}
Xen vss_k vdd lo en INVx1_ASAP7_75t_R
Xhold vss_k vdd hi hold INVx1_ASAP7_75t_R
Xc6 vss_k vdd c6n c6 INVx1_ASAP7_75t_R
Xc5 vss_k vdd c5n c5 INVx1_ASAP7_75t_R
Xc4 vss_k vdd c4n c4 INVx1_ASAP7_75t_R
Xc3 vss_k vdd c3n c3 INVx1_ASAP7_75t_R
Xc2 vss_k vdd c2n c2 INVx1_ASAP7_75t_R
Xc1 vss_k vdd c1n c1 INVx1_ASAP7_75t_R
Xc0 vss_k vdd c0n c0 INVx1_ASAP7_75t_R
Vvssk vss_k 0 0

Xtia in out en vdd 0 tia
Xref inref hold en vdd 0 tia_ref
Xs2d out inref outp outn in c6 c5 c4 c3 c2 c1 c0 hold en ibias vdd 0 s2d

* VGA input stand-in
Cloadp outp 0 4f
Cloadn outn 0 4f

.control
op
let trim_op = v(xs2d.trim)
tran 0.5p 6n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2
meas tran tia_max max v(out) from=1.5n to=6n
meas tran tia_min min v(out) from=1.5n to=6n
meas tran s2d_max max vd from=1.5n to=6n
meas tran s2d_min min vd from=1.5n to=6n
meas tran s2d_cm_v avg vc from=1.5n to=6n
meas tran s2d_offset_v avg vd from=0.2n to=1n
meas tran trim_start_v find v(xs2d.trim) at=0
meas tran trim_end_v find v(xs2d.trim) at=6n
let tia_pp_mv = (tia_max - tia_min)*1000
let s2d_ppd_mv = (s2d_max - s2d_min)*1000
let s2d_cm_mv = s2d_cm_v*1000
let s2d_offset_mv = s2d_offset_v*1000
let trim_drift_mv = (trim_end_v - trim_start_v)*1000
echo "tia_pp_mv = $&tia_pp_mv"
echo "s2d_ppd_mv = $&s2d_ppd_mv"
echo "s2d_cm_mv = $&s2d_cm_mv"
echo "s2d_offset_mv = $&s2d_offset_mv"
let trim_op_v = op1.trim_op
echo "trim_op_v = $&trim_op_v"
echo "trim_drift_mv = $&trim_drift_mv"
.endc
.end
