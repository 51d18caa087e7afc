Front end transient: PRBS7 photocurrent of 100 uApp on 150 uA through the low-bias photodiode into the whole analog path

.include channel/photodiode.spice
.include ../spice/ctle.spice
.include ../spice/rx_afe.spice

* The first Newton pass from zero never converges on this path, so every op goes straight to gmin
* stepping rather than spend its iterations on that pass first.
.options rshunt=1e9 noopiter
vdd vdd 0 {vdd}
iref vdd iref {0.35/(17.5k*rscale)}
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
Xpd light pad 0 photodiode_low

* offset code from the search below, gain and weight at mid range
.param code=64 gain=16 weight=32
.csparam supply={vdd}
.param b6={floor(code/64)} b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
.param g4={floor(gain/16)} g3={floor(gain/8)-2*floor(gain/16)} g2={floor(gain/4)-2*floor(gain/8)}
.param g1={floor(gain/2)-2*floor(gain/4)} g0={gain-2*floor(gain/2)}
.param w5={floor(weight/32)} w4={floor(weight/16)-2*floor(weight/32)} w3={floor(weight/8)-2*floor(weight/16)}
.param w2={floor(weight/4)-2*floor(weight/8)} w1={floor(weight/2)-2*floor(weight/4)} w0={weight-2*floor(weight/2)}
Xc6 0 vdd c6n c6 INVx1_ASAP7_75t_R
Xc5 0 vdd c5n c5 INVx1_ASAP7_75t_R
Xc4 0 vdd c4n c4 INVx1_ASAP7_75t_R
Xc3 0 vdd c3n c3 INVx1_ASAP7_75t_R
Xc2 0 vdd c2n c2 INVx1_ASAP7_75t_R
Xc1 0 vdd c1n c1 INVx1_ASAP7_75t_R
Xc0 0 vdd c0n c0 INVx1_ASAP7_75t_R
V6 c6n 0 {vdd*(1-b6)}
V5 c5n 0 {vdd*(1-b5)}
V4 c4n 0 {vdd*(1-b4)}
V3 c3n 0 {vdd*(1-b3)}
V2 c2n 0 {vdd*(1-b2)}
V1 c1n 0 {vdd*(1-b1)}
V0 c0n 0 {vdd*(1-b0)}
Xg4 0 vdd g4n g4 INVx1_ASAP7_75t_R
Xg3 0 vdd g3n g3 INVx1_ASAP7_75t_R
Xg2 0 vdd g2n g2 INVx1_ASAP7_75t_R
Xg1 0 vdd g1n g1 INVx1_ASAP7_75t_R
Xg0 0 vdd g0n g0 INVx1_ASAP7_75t_R
Vg4 g4n 0 {vdd*(1-g4)}
Vg3 g3n 0 {vdd*(1-g3)}
Vg2 g2n 0 {vdd*(1-g2)}
Vg1 g1n 0 {vdd*(1-g1)}
Vg0 g0n 0 {vdd*(1-g0)}
Xw5 0 vdd w5n w5 INVx1_ASAP7_75t_R
Xw4 0 vdd w4n w4 INVx1_ASAP7_75t_R
Xw3 0 vdd w3n w3 INVx1_ASAP7_75t_R
Xw2 0 vdd w2n w2 INVx1_ASAP7_75t_R
Xw1 0 vdd w1n w1 INVx1_ASAP7_75t_R
Xw0 0 vdd w0n w0 INVx1_ASAP7_75t_R
Vw5 w5n 0 {vdd*(1-w5)}
Vw4 w4n 0 {vdd*(1-w4)}
Vw3 w3n 0 {vdd*(1-w3)}
Vw2 w2n 0 {vdd*(1-w2)}
Vw1 w1n 0 {vdd*(1-w1)}
Vw0 w0n 0 {vdd*(1-w0)}
Xen 0 vdd lo en INVx1_ASAP7_75t_R
Xhold 0 vdd hi hold INVx1_ASAP7_75t_R
Vlo lo 0 0
Vhi hi 0 {vdd}

Xfront pad iref c6 c5 c4 c3 c2 c1 c0 g4 g3 g2 g1 g0 w5 w4 w3 w2 w1 w0
+ en en en hold ctle_outp ctle_outn ibias_slope ibias_ladder vdd 0 rx_front

* slicer inputs and their clock buffer as the CTLE load, clocks parked low
Vckp ckp 0 0
Vckn ckn 0 0
Xclk ckp ckn ck0 ck180 ckdiv en vdd 0 clkbuf
Xeven ctle_outp ctle_outn ck0 d0 d0b 0 0 0 0 0 vdd 0 slicer
Xodd ctle_outp ctle_outn ck180 d180 d180b 0 0 0 0 0 vdd 0 slicer
* level slicer, ladder and slope detector as in rx_afe, ck_word and sref parked low
Xladder ibias_ladder vhp vhn vlp vln refp refn en vdd 0 ref_ladder
Xlevel ctle_outp ctle_outn refp refn ck0 lv lvb en vdd 0 level_slicer
Xslope ctle_outp ctle_outn vhp vhn vlp vln 0 0 0 0 0 up en ibias_slope vdd 0 slope_det

* only the probed nodes are kept
.save v(xfront.tia_out) v(xfront.s2d_outp) v(xfront.s2d_outn) v(xfront.xs2d.trim) v(xfront.xs2d.vtr)

.control
* Offset code by bisection: the trim loop is closed, and a trim above its reference means
* the DAC sinks too little. The code sources are altered, not reparsed, and every op keeps the
* error at its code, so an end of the range is run only if the bisection never reached it.
* vectors made before the first analysis live in the constants plot and outlast every op
let low = 0
let high = 127
let low_error = -1
let high_error = -1
let error = 0
let offset_code = 0
let code = 0
let bits = vector(7)
let level = vector(7)
let level6 = 0
let level5 = 0
let level4 = 0
let level3 = 0
let level2 = 0
let level1 = 0
let level0 = 0
let done = 0
while done = 0
  if high - low > 1
    let code = floor((low + high)/2)
  else
    if low_error < 0
      let code = low
    else
      if high_error < 0
        let code = high
      else
        let offset_code = high
        if low_error < high_error
          let offset_code = low
        end
        let code = offset_code
        let done = 1
      end
    end
  end
  let bits = floor(code/(2^vector(7))) - 2*floor(code/(2^(vector(7) + 1)))
  let level = supply*(1 - bits)
  let level6 = level[6]
  let level5 = level[5]
  let level4 = level[4]
  let level3 = level[3]
  let level2 = level[2]
  let level1 = level[1]
  let level0 = level[0]
  alter V6 dc = $&level6
  alter V5 dc = $&level5
  alter V4 dc = $&level4
  alter V3 dc = $&level3
  alter V2 dc = $&level2
  alter V1 dc = $&level1
  alter V0 dc = $&level0
  if done = 0
    op
    let error = v(xfront.xs2d.trim) - v(xfront.xs2d.vtr)
    if code = low
      let low_error = abs(error)
    end
    if code = high
      let high_error = abs(error)
    end
    if high - low > 1
      if error > 0
        let low = code
        let low_error = abs(error)
      else
        let high = code
        let high_error = abs(error)
      end
    end
  end
end
echo "offset_code = $&offset_code"

* the transient's first point is its operating point
tran 1p 6n 0 4p
let trim_op_v = v(xfront.xs2d.trim)[0]
echo "trim_op_v = $&trim_op_v"
let vd = v(xfront.s2d_outp) - v(xfront.s2d_outn)
let vc = (v(xfront.s2d_outp) + v(xfront.s2d_outn))/2
meas tran tia_max max v(xfront.tia_out) from=1.5n to=6n
meas tran tia_min min v(xfront.tia_out) from=1.5n to=6n
meas tran s2d_max max vd from=1.5n to=6n
meas tran s2d_min min vd from=1.5n to=6n
meas tran s2d_cm_v avg vc from=1.5n to=6n
meas tran s2d_offset_v avg vd from=0.2n to=1n
meas tran trim_start_v find v(xfront.xs2d.trim) at=0
meas tran trim_end_v find v(xfront.xs2d.trim) at=6n
let tia_pp_mv = (tia_max - tia_min)*1000
let s2d_ppd_mv = (s2d_max - s2d_min)*1000
let s2d_cm_mv = s2d_cm_v*1000
let s2d_offset_mv = abs(s2d_offset_v)*1000
let trim_drift_mv = (trim_end_v - trim_start_v)*1000
echo "tia_pp_mv = $&tia_pp_mv"
echo "s2d_ppd_mv = $&s2d_ppd_mv"
echo "s2d_cm_mv = $&s2d_cm_mv"
echo "s2d_offset_mv = $&s2d_offset_mv"
echo "trim_drift_mv = $&trim_drift_mv"
.endc
.end
