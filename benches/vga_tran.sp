vga_tran: VGA at 16 Gb/s PRBS7, s2d source impedance, bias cell, CTLE load

.include ../spice/ctle.spice

* VGA with its own supply, from the s2d's output impedance into the CTLE. The CTLE's own load is left
* off to keep four copies affordable, and vga_ac has it.
.subckt vga_stage sp sn outp outn en vddvga vdd vss code=0
rsp sp inp {800*rscale}
rsn sn inn {800*rscale}
iref vdd iref {0.35/(17.5k*rscale)}
xbias iref ibias_s2d ibias_vga ibias_flat1 ibias_flat2 ibias_boost1 ibias_boost2 ibias_mix ibias_slope ibias_ladder one vdd vss bias
xvga inp inn outp outn gain4 gain3 gain2 gain1 gain0 en ibias_vga vddvga vss vga
xctle outp outn ctlep ctlen weight5 weight4 weight3 weight2 weight1 weight0 one
+ ibias_flat1 ibias_flat2 ibias_boost1 ibias_boost2 ibias_mix vdd vss ctle
cwcp ctlep vss {0.15f*wire_scale}
cwcn ctlen vss {0.15f*wire_scale}
xone vss vdd vss one INVx1_ASAP7_75t_R
cwip inp vss {0.15f*wire_scale}
cwin inn vss {0.15f*wire_scale}
cwvp outp vss {0.15f*wire_scale}
cwvn outn vss {0.15f*wire_scale}

* gain code, weight code 40
vc4 c4 vss {vdd*(1-(floor(code/16)-2*floor(code/32)))}
vc3 c3 vss {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vc2 c2 vss {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vc1 c1 vss {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vc0 c0 vss {vdd*(1-(code-2*floor(code/2)))}
xg4 vss vdd c4 gain4 INVx1_ASAP7_75t_R
xg3 vss vdd c3 gain3 INVx1_ASAP7_75t_R
xg2 vss vdd c2 gain2 INVx1_ASAP7_75t_R
xg1 vss vdd c1 gain1 INVx1_ASAP7_75t_R
xg0 vss vdd c0 gain0 INVx1_ASAP7_75t_R
xw5 vss vdd vss weight5 INVx1_ASAP7_75t_R
xw4 vss vdd vdd weight4 INVx1_ASAP7_75t_R
xw3 vss vdd vss weight3 INVx1_ASAP7_75t_R
xw2 vss vdd vdd weight2 INVx1_ASAP7_75t_R
xw1 vss vdd vdd weight1 INVx1_ASAP7_75t_R
xw0 vss vdd vdd weight0 INVx1_ASAP7_75t_R
.ends vga_stage

Vss vss 0 0
* 1 GOhm on every node, or the operating point fails at ss_m20c on singular inner nodes
.options rshunt=1e9
Vdd vdd 0 {vdd}
Xon vss vdd vss on INVx1_ASAP7_75t_R
Xoff vss vdd vdd off INVx1_ASAP7_75t_R

* 225 mVppd with 20 ps edges about the s2d output common mode, and a tenth of it
Vcm cm 0 {vdd-0.16}
Vpos sp cm pwl(0.00p -0.05625 52.50p -0.05625 72.50p 0.05625 115.00p 0.05625 135.00p -0.05625 177.50p -0.05625 197.50p 0.05625 240.00p 0.05625 260.00p -0.05625 302.50p -0.05625 322.50p 0.05625 365.00p 0.05625 385.00p -0.05625 427.50p -0.05625 447.50p 0.05625 490.00p 0.05625 510.00p -0.05625 552.50p -0.05625 572.50p 0.05625 615.00p 0.05625 635.00p -0.05625 677.50p -0.05625 697.50p 0.05625 740.00p 0.05625 760.00p -0.05625 802.50p -0.05625 822.50p 0.05625 865.00p 0.05625 885.00p -0.05625 927.50p -0.05625 947.50p 0.05625 990.00p 0.05625 1010.00p -0.05625 1365.00p -0.05625 1385.00p 0.05625 1427.50p 0.05625 1447.50p -0.05625 1740.00p -0.05625 1760.00p 0.05625 1865.00p 0.05625 1885.00p -0.05625 2115.00p -0.05625 2135.00p 0.05625 2177.50p 0.05625 2197.50p -0.05625 2240.00p -0.05625 2260.00p 0.05625 2302.50p 0.05625 2322.50p -0.05625 2490.00p -0.05625 2510.00p 0.05625 2740.00p 0.05625 2760.00p -0.05625 2865.00p -0.05625 2885.00p 0.05625 2927.50p 0.05625 2947.50p -0.05625 3115.00p -0.05625 3135.00p 0.05625 3177.50p 0.05625 3197.50p -0.05625 3240.00p -0.05625 3260.00p 0.05625 3365.00p 0.05625 3385.00p -0.05625 3490.00p -0.05625 3510.00p 0.05625 3677.50p 0.05625 3697.50p -0.05625 3740.00p -0.05625 3760.00p 0.05625 3802.50p 0.05625 3822.50p -0.05625 3865.00p -0.05625 3885.00p 0.05625 3927.50p 0.05625 3947.50p -0.05625 4052.50p -0.05625 4072.50p 0.05625 4365.00p 0.05625 4385.00p -0.05625 4427.50p -0.05625 4447.50p 0.05625 4490.00p 0.05625 4510.00p -0.05625 4740.00p -0.05625 4760.00p 0.05625 4927.50p 0.05625 4947.50p -0.05625 5115.00p -0.05625 5135.00p 0.05625 5177.50p 0.05625 5197.50p -0.05625 5302.50p -0.05625 5322.50p 0.05625 5365.00p 0.05625 5385.00p -0.05625 5490.00p -0.05625 5510.00p 0.05625 5615.00p 0.05625 5635.00p -0.05625 5677.50p -0.05625 5697.50p 0.05625 5802.50p 0.05625 5822.50p -0.05625 5865.00p -0.05625 5885.00p 0.05625 5927.50p 0.05625 5947.50p -0.05625 5990.00p -0.05625 6010.00p 0.05625 6115.00p 0.05625 6135.00p -0.05625 6177.50p -0.05625 6197.50p 0.05625 6427.50p 0.05625 6447.50p -0.05625 6490.00p -0.05625 6510.00p 0.05625 6615.00p 0.05625 6635.00p -0.05625 6802.50p -0.05625 6822.50p 0.05625 6927.50p 0.05625 6947.50p -0.05625 6990.00p -0.05625 7010.00p 0.05625 7052.50p 0.05625 7072.50p -0.05625 7177.50p -0.05625 7197.50p 0.05625 7240.00p 0.05625 7260.00p -0.05625 7302.50p -0.05625 7322.50p 0.05625 7490.00p 0.05625 7510.00p -0.05625 7552.50p -0.05625 7572.50p 0.05625 7740.00p 0.05625 7760.00p -0.05625 7865.00p -0.05625 7885.00p 0.05625 7990.00p 0.05625 8010.00p -0.05625 8115.00p -0.05625 8135.00p 0.05625 8177.50p 0.05625 8197.50p -0.05625 8240.00p -0.05625 8260.00p 0.05625 8302.50p 0.05625 8322.50p -0.05625 8365.00p -0.05625 8385.00p 0.05625 8427.50p 0.05625 8447.50p -0.05625 8490.00p -0.05625 8510.00p 0.05625)
Vneg sn cm pwl(0.00p 0.05625 52.50p 0.05625 72.50p -0.05625 115.00p -0.05625 135.00p 0.05625 177.50p 0.05625 197.50p -0.05625 240.00p -0.05625 260.00p 0.05625 302.50p 0.05625 322.50p -0.05625 365.00p -0.05625 385.00p 0.05625 427.50p 0.05625 447.50p -0.05625 490.00p -0.05625 510.00p 0.05625 552.50p 0.05625 572.50p -0.05625 615.00p -0.05625 635.00p 0.05625 677.50p 0.05625 697.50p -0.05625 740.00p -0.05625 760.00p 0.05625 802.50p 0.05625 822.50p -0.05625 865.00p -0.05625 885.00p 0.05625 927.50p 0.05625 947.50p -0.05625 990.00p -0.05625 1010.00p 0.05625 1365.00p 0.05625 1385.00p -0.05625 1427.50p -0.05625 1447.50p 0.05625 1740.00p 0.05625 1760.00p -0.05625 1865.00p -0.05625 1885.00p 0.05625 2115.00p 0.05625 2135.00p -0.05625 2177.50p -0.05625 2197.50p 0.05625 2240.00p 0.05625 2260.00p -0.05625 2302.50p -0.05625 2322.50p 0.05625 2490.00p 0.05625 2510.00p -0.05625 2740.00p -0.05625 2760.00p 0.05625 2865.00p 0.05625 2885.00p -0.05625 2927.50p -0.05625 2947.50p 0.05625 3115.00p 0.05625 3135.00p -0.05625 3177.50p -0.05625 3197.50p 0.05625 3240.00p 0.05625 3260.00p -0.05625 3365.00p -0.05625 3385.00p 0.05625 3490.00p 0.05625 3510.00p -0.05625 3677.50p -0.05625 3697.50p 0.05625 3740.00p 0.05625 3760.00p -0.05625 3802.50p -0.05625 3822.50p 0.05625 3865.00p 0.05625 3885.00p -0.05625 3927.50p -0.05625 3947.50p 0.05625 4052.50p 0.05625 4072.50p -0.05625 4365.00p -0.05625 4385.00p 0.05625 4427.50p 0.05625 4447.50p -0.05625 4490.00p -0.05625 4510.00p 0.05625 4740.00p 0.05625 4760.00p -0.05625 4927.50p -0.05625 4947.50p 0.05625 5115.00p 0.05625 5135.00p -0.05625 5177.50p -0.05625 5197.50p 0.05625 5302.50p 0.05625 5322.50p -0.05625 5365.00p -0.05625 5385.00p 0.05625 5490.00p 0.05625 5510.00p -0.05625 5615.00p -0.05625 5635.00p 0.05625 5677.50p 0.05625 5697.50p -0.05625 5802.50p -0.05625 5822.50p 0.05625 5865.00p 0.05625 5885.00p -0.05625 5927.50p -0.05625 5947.50p 0.05625 5990.00p 0.05625 6010.00p -0.05625 6115.00p -0.05625 6135.00p 0.05625 6177.50p 0.05625 6197.50p -0.05625 6427.50p -0.05625 6447.50p 0.05625 6490.00p 0.05625 6510.00p -0.05625 6615.00p -0.05625 6635.00p 0.05625 6802.50p 0.05625 6822.50p -0.05625 6927.50p -0.05625 6947.50p 0.05625 6990.00p 0.05625 7010.00p -0.05625 7052.50p -0.05625 7072.50p 0.05625 7177.50p 0.05625 7197.50p -0.05625 7240.00p -0.05625 7260.00p 0.05625 7302.50p 0.05625 7322.50p -0.05625 7490.00p -0.05625 7510.00p 0.05625 7552.50p 0.05625 7572.50p -0.05625 7740.00p -0.05625 7760.00p 0.05625 7865.00p 0.05625 7885.00p -0.05625 7990.00p -0.05625 8010.00p 0.05625 8115.00p 0.05625 8135.00p -0.05625 8177.50p -0.05625 8197.50p 0.05625 8240.00p 0.05625 8260.00p -0.05625 8302.50p -0.05625 8322.50p 0.05625 8365.00p 0.05625 8385.00p -0.05625 8427.50p -0.05625 8447.50p 0.05625 8490.00p 0.05625 8510.00p -0.05625)
Eps ss cm sp cm 0.1
Ens ssn cm sn cm 0.1

* nominal code, top code, nominal code at a tenth of the swing, top code idle
Vsupply_nominal vdd_nominal 0 {vdd}
Vsupply_top vdd_top 0 {vdd}
Vsupply_small vdd_small 0 {vdd}
Vsupply_idle vdd_idle 0 {vdd}
X_nominal sp sn op_nominal on_nominal on vdd_nominal vdd vss vga_stage code=16
X_top sp sn op_top on_top on vdd_top vdd vss vga_stage code=31
X_small ss ssn op_small on_small on vdd_small vdd vss vga_stage code=16
X_idle sp sn op_idle on_idle off vdd_idle vdd vss vga_stage code=31

.control
set noaskquit
tran 0.5p 8937.5p 0 2p
meas tran supply avg i(vsupply_nominal)
meas tran idle avg i(vsupply_idle)
let supply_ma = -supply * 1000
let idle_ua = -idle * 1e6
print supply_ma idle_ua
linearize v(op_nominal) v(on_nominal) v(op_top) v(on_top) v(op_small) v(on_small)
let step = time[1] - time[0]
let ui_points = 62.5p / step
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
let nbits = length(pattern)
let eyes = vector(3)
let swings = vector(3)
let index = 0
foreach case nominal top small
  let vout = v(op_$case) - v(on_$case)
  let best = -1
  let best_swing = 0
  let phase = 0
  while phase < 2 * ui_points
    let high = 1
    let low = -1
    let sum_high = 0
    let sum_low = 0
    let count_high = 0
    let bit = 1
    while bit < nbits
      let sample = vout[floor(1000.0p / step + bit * ui_points + phase)]
      if pattern[bit] > 0.5
        let high = min(high, sample)
        let sum_high = sum_high + sample
        let count_high = count_high + 1
      else
        let low = max(low, sample)
        let sum_low = sum_low + sample
      end
      let bit = bit + 1
    end
    if high - low > best
      let best = high - low
      let best_swing = sum_high / count_high - sum_low / (nbits - 1 - count_high)
    end
    let phase = phase + 2
  end
  let eyes[index] = best * 1000
  let swings[index] = best_swing * 1000
  let index = index + 1
end
let eye_nominal_mv = eyes[0]
let swing_nominal_mvppd = swings[0]
let eye_top_mv = eyes[1]
let swing_top_mvppd = swings[1]
let gain_nominal_db = 20 * log10(swings[0] / 225)
let gain_top_db = 20 * log10(swings[1] / 225)
let compression_nominal_db = 20 * log10(10 * swings[2] / swings[0])
print eye_nominal_mv swing_nominal_mvppd gain_nominal_db eye_top_mv swing_top_mvppd gain_top_db compression_nominal_db
.endc

.end
