ctle_op: CTLE operating point at weight codes 0 and 63 and with en low, behind the VGA

.include ctle_chain.spice

.param weight_code=0 enable=1

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd-0.16}

Ben en_in 0 v = vdd*(1 - enable)
Xen vss vdd en_in en INVx1_ASAP7_75t_R
Bweight5 weight_in5 0 v = vdd*(1 - code_bit(weight_code, 5))
Bweight4 weight_in4 0 v = vdd*(1 - code_bit(weight_code, 4))
Bweight3 weight_in3 0 v = vdd*(1 - code_bit(weight_code, 3))
Bweight2 weight_in2 0 v = vdd*(1 - code_bit(weight_code, 2))
Bweight1 weight_in1 0 v = vdd*(1 - code_bit(weight_code, 1))
Bweight0 weight_in0 0 v = vdd*(1 - code_bit(weight_code, 0))
Xweight5 vss vdd weight_in5 weight5 INVx1_ASAP7_75t_R
Xweight4 vss vdd weight_in4 weight4 INVx1_ASAP7_75t_R
Xweight3 vss vdd weight_in3 weight3 INVx1_ASAP7_75t_R
Xweight2 vss vdd weight_in2 weight2 INVx1_ASAP7_75t_R
Xweight1 vss vdd weight_in1 weight1 INVx1_ASAP7_75t_R
Xweight0 vss vdd weight_in0 weight0 INVx1_ASAP7_75t_R

Xchain cm cm vga_outp vga_outn outp outn weight5 weight4 weight3 weight2 weight1 weight0 en vdd vss ctle_chain

* KLU halves the cost of the three operating points
.options klu

* supply current without the five 20 uA bias inputs, which the bias cell draws
.control
foreach code 0 63
  alterparam weight_code = $code
  reset
  op
  let out_cm = v(outp)
  let in_cm = v(vga_outp)
  let flat_cm = v(xchain.xctle.flatp)
  let boost_cm = v(xchain.xctle.boostp)
  let supply = i(v.xchain.vctle)*1e3
  echo "out_cm_code$code = $&out_cm"
  echo "in_cm_code$code = $&in_cm"
  echo "flat_cm_code$code = $&flat_cm"
  echo "boost_cm_code$code = $&boost_cm"
  echo "supply_ma_code$code = $&supply"
  destroy all
end
alterparam enable = 0
reset
op
let idle = i(v.xchain.vctle)*1e6
echo "supply_ua_off = $&idle"
.endc
.end
