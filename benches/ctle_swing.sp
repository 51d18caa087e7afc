ctle_swing: CTLE DC transfer behind the VGA, compression at 400 mVppd out

.include ctle_chain.spice

.param weight_code=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* s2d-like drive, swept differentially about the common mode
Vcm cm 0 {vdd-0.16}
Vdiff srcp srcn 0
Rsplitp srcp cm 1
Rsplitn cm srcn 1

Xen vss vdd vss en INVx1_ASAP7_75t_R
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

Xchain srcp srcn vga_outp vga_outn outp outn weight5 weight4 weight3 weight2 weight1 weight0 en vdd vss ctle_chain

.options klu

* The CTLE's own transfer, VGA output to CTLE output, on the positive half of the sweep. The linear
* swing is twice the output at which the large-signal gain falls 1 dB below the small-signal gain.
* Where the VGA runs out of swing first, the largest output reached is printed and the input's own
* largest swing says so.
.control
set worst = 1e9
foreach code 0 63
  alterparam weight_code = $code
  reset
  dc Vdiff 0.002 0.5 0.002
  let input = v(vga_outp) - v(vga_outn)
  let output = v(outp) - v(outn)
  meas dc in_small find input at=0.01
  meas dc out_small find output at=0.01
  meas dc in_max max input
  meas dc out_max max output
  let ratio = output*in_small/(input*out_small)
  meas dc ratio_low min ratio
  let linear = out_max
  if ratio_low < 0.8913
    meas dc out_1db find output when ratio=0.8913 fall=1
    let linear = out_1db
  end
  let linear_mvppd = 2e3*linear
  let input_mvppd = 2e3*in_max
  echo "vga_swing_mvppd_code$code = $&input_mvppd"
  echo "linear_swing_mvppd_code$code = $&linear_mvppd"
  if linear_mvppd < $worst
    set worst = $&linear_mvppd
  end
  destroy all
end
echo "linear_swing_mvppd = $worst"
.endc
.end
