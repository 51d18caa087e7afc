Front end wake: tia_ref recovers its held filter capacitor from either rail through the wake bypass

vdd vdd 0 {vdd}

* idle until 1 ns, wake window with hold high to 21 ns, then normal filtering
Venn enn 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vholdn holdn 0 pwl(0 0 21n 0 21.05n {vdd})
Xen vss_k vdd enn en INVx1_ASAP7_75t_R
Xhold vss_k vdd holdn hold INVx1_ASAP7_75t_R
Vvssk vss_k 0 0

* one replica starts with its capacitor at vss, the other at vdd
Xlow outlow hold en vdd 0 tia_ref
Xhigh outhigh hold en vdd 0 tia_ref
.ic v(outlow)=0 v(outhigh)={vdd}

* only the two outputs are probed
.save v(outlow) v(outhigh)

.control
tran 1p 80n 0 5p uic
meas tran final_v avg v(outlow) from=70n to=80n
let errlow = abs(v(outlow) - final_v)
let errhigh = abs(v(outhigh) - final_v)
meas tran low_settled when errlow=2m fall=last
meas tran high_settled when errhigh=2m fall=last
let wake_low_ns = (low_settled - 1n)*1e9
let wake_high_ns = (high_settled - 1n)*1e9
meas tran glitch_v max errlow from=21n to=80n
let hold_release_step_mv = glitch_v*1000
echo "wake_low_ns = $&wake_low_ns"
echo "wake_high_ns = $&wake_high_ns"
echo "hold_release_step_mv = $&hold_release_step_mv"
.endc
.end
