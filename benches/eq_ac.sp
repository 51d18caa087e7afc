eq_ac: CTLE gain at DC and 8 GHz at every eighth weight code, driven by the VGA

.include ctle_chain.spice

.param weight_code=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* s2d-like drive
Vcm cm 0 {vdd-0.16}
Vsrcp srcp cm dc 0 ac 0.5
Vsrcn srcn cm dc 0 ac 0.5 180

* enable and weight code from kit inverters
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

* KLU halves the cost of the nine operating points
.options klu

* The boost of a code is its 8 GHz gain over its own DC gain, so boost_span_db is code 63's alone
* and a drooping code 0 cannot add to it. The gain is taken from the VGA output to the CTLE output.
.control
set codes = ( 0 8 16 24 32 40 48 56 63 )
set dc_low = 1e9
set dc_high = -1e9
foreach code $codes
  alterparam weight_code = $code
  reset
  ac dec 40 1e6 20e9
  let gain = db(v(outp) - v(outn)) - db(v(vga_outp) - v(vga_outn))
  meas ac dc$code find gain at=1e6
  meas ac hf$code find gain at=8e9
  let boost = hf$code - dc$code
  echo "boost$code = $&boost"
  set boost$code = $&boost
  let low = min($dc_low, dc$code)
  let high = max($dc_high, dc$code)
  set dc_low = $&low
  set dc_high = $&high

  * path delay, the phase gap of the two paths at the mix inputs at 8 GHz
  if $code = 0
    let dc_gain = dc0
    set dc_gain = $&dc_gain
    let drive = v(vga_outp) - v(vga_outn)
    let flat_phase = cph((v(xchain.xctle.flatp) - v(xchain.xctle.flatn))/drive)
    let boost_phase = cph((v(xchain.xctle.boostp) - v(xchain.xctle.boostn))/drive)
    let gap = flat_phase - boost_phase
    meas ac phase_gap find gap at=8e9
    let delay = abs(phase_gap)/(2*pi*8e9)*1e12
    set path_delay = $&delay
  end
  destroy all
end

let spread = $dc_high - $dc_low
let delay_ui = $path_delay/62.5
echo "boost_span_db = $boost63"
echo "flat_boost_db = $boost0"
echo "dc_gain_db = $dc_gain"
echo "dc_spread_db = $&spread"
echo "path_delay_ps = $path_delay"
echo "path_delay_ui = $&delay_ui"
.endc
.end
