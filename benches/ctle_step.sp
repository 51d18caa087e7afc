ctle_step: output common mode of the CTLE when the weight code steps by one across a top-bit boundary

.include ctle_chain.spice

.param from_code=7 to_code=8
.param step_at=0.02n edge=20p

Vdd vdd 0 {vdd}
Vss vss 0 0

* no signal, so the output is its common mode alone
Vcm cm 0 {vdd-0.16}

* The code inverters' inputs ramp from one code to the next at step_at, so every bit that changes
* switches at once, as the slope loop's register would drive them.
.func ramp_bit(position) {code_bit(from_code, position) + (code_bit(to_code, position) - code_bit(from_code, position))*min(max((time - step_at)/edge, 0), 1)}

Xen vss vdd vss en INVx1_ASAP7_75t_R
Bweight5 weight_in5 0 v = vdd*(1 - ramp_bit(5))
Bweight4 weight_in4 0 v = vdd*(1 - ramp_bit(4))
Bweight3 weight_in3 0 v = vdd*(1 - ramp_bit(3))
Bweight2 weight_in2 0 v = vdd*(1 - ramp_bit(2))
Bweight1 weight_in1 0 v = vdd*(1 - ramp_bit(1))
Bweight0 weight_in0 0 v = vdd*(1 - ramp_bit(0))
Xweight5 vss vdd weight_in5 weight5 INVx1_ASAP7_75t_R
Xweight4 vss vdd weight_in4 weight4 INVx1_ASAP7_75t_R
Xweight3 vss vdd weight_in3 weight3 INVx1_ASAP7_75t_R
Xweight2 vss vdd weight_in2 weight2 INVx1_ASAP7_75t_R
Xweight1 vss vdd weight_in1 weight1 INVx1_ASAP7_75t_R
Xweight0 vss vdd weight_in0 weight0 INVx1_ASAP7_75t_R

Xchain cm cm vga_outp vga_outn outp outn weight5 weight4 weight3 weight2 weight1 weight0 en vdd vss ctle_chain

* Each step is its own run from the operating point of the first code, so nothing moves before it and
* the step comes after 20 ps. The excursion is the largest distance of the output common mode from its
* level just before the step, over 0.5 ns (8 UI) after it. Every peak came within 0.2 ns of its step at
* tt_25c and ss_m20c, and a 1 ns window gave the same excursions to the last digit. The step sits on
* the 4 ps grid: at 50 ps it moved the worst step at ss_m20c by 0.004 mV. A 4 ps largest
* step gives the peak within 0.1 mV of a 2 ps one at half the cost.
.control
set worst = 0
set worst_step = none
foreach boundary 8 16 32 48
foreach direction 1 0
  let from = $boundary - $direction
  let to = $boundary - 1 + $direction
  set from = $&from
  set to = $&to
  alterparam from_code = $from
  alterparam to_code = $to
  reset
  tran 1p 0.52n 0 4p
  let common = (v(outp) + v(outn))/2
  meas tran before find common at=0.01n
  meas tran high max common from=0.02n to=0.52n
  meas tran low min common from=0.02n to=0.52n
  let excursion = max(high - before, before - low)*1e3
  echo "step $from to $to: $&excursion mV"
  if excursion > $worst
    set worst = $&excursion
    set worst_step = "$from to $to"
  end
  destroy all
end
end
echo "worst step $worst_step"
echo "cm_step_mv = $worst"
.endc
.end
