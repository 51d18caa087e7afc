vga_ac: VGA gain and bandwidth at every gain code, s2d source impedance, bias cell, CTLE load

.include ../spice/ctle.spice
.include ctle_load.spice

.csparam supply={vdd}

* VGA from the s2d's output impedance into the CTLE and its lane load, with the slicers in precharge
.subckt vga_stage sp sn outp outn en vdd vss
rsp sp inp {800*rscale}
rsn sn inn {800*rscale}
iref vdd iref {0.35/(17.5k*rscale)}
xbias iref ibias_s2d ibias_vga ibias_flat1 ibias_flat2 ibias_boost1 ibias_boost2 ibias_mix ibias_slope ibias_ladder en vdd vss bias
xvga inp inn outp outn gain4 gain3 gain2 gain1 gain0 en ibias_vga vdd vss vga
xctle outp outn ctlep ctlen weight5 weight4 weight3 weight2 weight1 weight0 en
+ ibias_flat1 ibias_flat2 ibias_boost1 ibias_boost2 ibias_mix vdd vss ctle
xload ctlep ctlen vss vss vss ibias_slope ibias_ladder en vdd vss ctle_load
cwip inp vss {0.15f*wire_scale}
cwin inn vss {0.15f*wire_scale}
cwvp outp vss {0.15f*wire_scale}
cwvn outn vss {0.15f*wire_scale}

* gain code set by the control block, weight code 40, through kit inverters
vc4 c4 vss {vdd}
vc3 c3 vss {vdd}
vc2 c2 vss {vdd}
vc1 c1 vss {vdd}
vc0 c0 vss {vdd}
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

* 1 GOhm on every node, or the operating point fails at ss_m20c on singular inner nodes. The first
* Newton pass from zero never converges here, so every op goes straight to gmin stepping.
* KLU takes about a third off the bench with the same figures.
.options rshunt=1e9 noopiter klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Xen vss vdd vss en INVx1_ASAP7_75t_R

* s2d output common mode, vdd less 200 uA in 800 Ohm, and 1 V differential
Vcm cm 0 {vdd-0.16}
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac 0.5 180

Xdut sp sn outp outn en vdd vss vga_stage

.control
set noaskquit
let gains = vector(32)
let widths = vector(32)
let peaks = vector(32)
let lifts = vector(32)
let code = 0
let level = vector(5)
* code sources altered, not reparsed
while code < 32
  let level = supply*(1 - (floor(code/(2^vector(5))) - 2*floor(code/(2^(vector(5) + 1)))))
  let level4 = level[4]
  let level3 = level[3]
  let level2 = level[2]
  let level1 = level[1]
  let level0 = level[0]
  alter v.xdut.vc4 dc = $&level4
  alter v.xdut.vc3 dc = $&level3
  alter v.xdut.vc2 dc = $&level2
  alter v.xdut.vc1 dc = $&level1
  alter v.xdut.vc0 dc = $&level0
  ac dec 40 100meg 200g
  let response = db(v(outp) - v(outn))
  let points = length(response)
  let index = vector(points)
  let logf = log10(real(frequency))
  let gain = response[0]
  * 40 points a decade from 100 MHz: 8 GHz lies between two points, and point 88 is 16 GHz
  let position = 40 * log10(8g / 100meg)
  let below8 = floor(position)
  let at8 = response[below8] + (position - below8) * (response[below8 + 1] - response[below8])
  let inband = response[0, 88]
  let peak = vecmax(inband)
  let below = response lt (gain - 3)
  let first = points - vecmax(below * (points - index))
  let bw = real(frequency[points - 1])
  if first < points
    let ya = response[first - 1] - gain + 3
    let yb = response[first] - gain + 3
    let bw = 10^(logf[first - 1] + (logf[first] - logf[first - 1]) * ya / (ya - yb))
  end
  let gains[code] = gain
  let widths[code] = bw
  let peaks[code] = peak - gain
  let lifts[code] = at8 - gain
  destroy $curplot
  let code = code + 1
end
let steps = gains[1,31] - gains[0,30]
let gain_min_db = gains[0]
let gain_max_db = gains[31]
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
let bw_top_ghz = widths[31] / 1e9
let bw_min_ghz = vecmin(widths) / 1e9
let peaking_max_db = vecmax(peaks)
let lift_8g_bottom_db = lifts[0]
let lift_8g_top_db = lifts[31]
print gain_min_db gain_max_db step_min_db step_max_db bw_top_ghz bw_min_ghz peaking_max_db lift_8g_bottom_db lift_8g_top_db
.endc

.end
