* level slicer: threshold, clock to q, hold and idle
.param vcm={vdd-0.16}
.options klu

vdd vdd 0 {vdd}
vdd_clock supply_clock 0 {vdd}
vdd_alt supply_alt 0 {vdd}
vdd_idle supply_idle 0 {vdd}

* 8 GHz clocks through 50 Ohm with 15 ps edges, from B sources because a pulse source stops the
* step at every corner of every edge
bckp ckp_source 0 v = time < 100e-12 ? 0 : {vdd}*pwl(time - 100e-12 - 125e-12*floor((time - 100e-12)/125e-12),
+ 0,0, 18.75e-12,1, 62.5e-12,1, 81.25e-12,0, 125e-12,0)
bckn ckn_source 0 v = time < 162.5e-12 ? 0 : {vdd}*pwl(time - 162.5e-12 - 125e-12*floor((time - 162.5e-12)/125e-12),
+ 0,0, 18.75e-12,1, 62.5e-12,1, 81.25e-12,0, 125e-12,0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* enables from kit inverters
vhigh high 0 {vdd}
vlow low 0 0
xone 0 vdd low one INVx1_ASAP7_75t_R
xzero 0 vdd high zero INVx1_ASAP7_75t_R

* Each level slicer has a clkbuf of its own and shares its inputs with a data slicer on each
* phase, as on the CTLE output, so the data slicers' kickback reaches its input gates.
xbuf_up ckp ckn ck0_up ck180_up ckdiv_up one supply_clock 0 clkbuf
xbuf_down ckp ckn ck0_down ck180_down ckdiv_down one supply_clock 0 clkbuf
xbuf_alt ckp ckn ck0_alt ck180_alt ckdiv_alt one supply_clock 0 clkbuf
xbuf_idle ckp ckn ck0_idle ck180_idle ckdiv_idle zero supply_clock 0 clkbuf
xdiv ckdiv_up c4 c4b c4m c4mb vdd 0 div2
cw_ck0_up ck0_up 0 {0.15f*wire_scale}
cw_ck0_down ck0_down 0 {0.15f*wire_scale}
cw_ck0_alt ck0_alt 0 {0.15f*wire_scale}
cw_ck180_up ck180_up 0 {0.15f*wire_scale}
cw_ck180_down ck180_down 0 {0.15f*wire_scale}
cw_ck180_alt ck180_alt 0 {0.15f*wire_scale}

* Reference at +150 mV from ideal sources, 75 mV either side of the CTLE output common mode
vrefp refp 0 {vcm+0.075}
vrefn refn 0 {vcm-0.075}

* Ramps of 1 mV a cycle from 138 to 162 mV, one rising and one falling. The mean of the two
* cancels the lag of the ramp behind the decisions. A threshold outside the ramps is not found
* and prints 0.
vup_p up_p 0 pwl(0 {vcm+0.069} 0.5n {vcm+0.069} 3.5n {vcm+0.081})
vup_n up_n 0 pwl(0 {vcm-0.069} 0.5n {vcm-0.069} 3.5n {vcm-0.081})
vdown_p down_p 0 pwl(0 {vcm+0.081} 0.5n {vcm+0.081} 3.5n {vcm+0.069})
vdown_n down_n 0 pwl(0 {vcm-0.081} 0.5n {vcm-0.081} 3.5n {vcm-0.069})
rup_p up_p inp_up {420*rscale}
rup_n up_n inn_up {420*rscale}
rdown_p down_p inp_down {420*rscale}
rdown_n down_n inn_down {420*rscale}
xup inp_up inn_up refp refn ck0_up q_up qb_up one vdd 0 level_slicer
xup_even inp_up inn_up ck0_up d0_up d0b_up zero zero zero zero zero vdd 0 slicer
xup_odd inp_up inn_up ck180_up d180_up d180b_up zero zero zero zero zero vdd 0 slicer
xdown inp_down inn_down refp refn ck0_down q_down qb_down one vdd 0 level_slicer
xdown_even inp_down inn_down ck0_down d0_down d0b_down zero zero zero zero zero vdd 0 slicer
xdown_odd inp_down inn_down ck180_down d180_down d180b_down zero zero zero zero zero vdd 0 slicer

* 150 +- 10 mV, changing every cycle half a period from ck0, for clock to q and hold
balt alt 0 v = time < 170e-12 ? 0.14 : pwl(time - 170e-12 - 250e-12*floor((time - 170e-12)/250e-12),
+ 0,0.14, 15e-12,0.16, 125e-12,0.16, 140e-12,0.14, 250e-12,0.14)
balt_p alt_p 0 v={vcm} + v(alt)/2
balt_n alt_n 0 v={vcm} - v(alt)/2
ralt_p alt_p inp_alt {420*rscale}
ralt_n alt_n inn_alt {420*rscale}
xalt inp_alt inn_alt refp refn ck0_alt q_alt qb_alt one supply_alt 0 level_slicer
xalt_even inp_alt inn_alt ck0_alt d0_alt d0b_alt zero zero zero zero zero vdd 0 slicer
xalt_odd inp_alt inn_alt ck180_alt d180_alt d180b_alt zero zero zero zero zero vdd 0 slicer

* steady 10 mV above the threshold, so q must stay high through every precharge
vsteady_p steady_p 0 {vcm+0.080}
vsteady_n steady_n 0 {vcm-0.080}
rsteady_p steady_p inp_steady {420*rscale}
rsteady_n steady_n inn_steady {420*rscale}
xsteady inp_steady inn_steady refp refn ck180_alt q_steady qb_steady one vdd 0 level_slicer

* idle: en = 0 and its clock held low, with 200 mV at the input
xidle steady_p steady_n refp refn ck0_idle q_idle qb_idle zero supply_idle 0 level_slicer

* each q drives the two first-rank flip-flops of the demux, each qb its wire
.subckt load q vss
xa q vss a ab vdd vss dff
xb q vss b bb vdd vss dff
cw q vss {0.15f*wire_scale}
.ends load
xload_up q_up 0 load
xload_down q_down 0 load
xload_alt q_alt 0 load
xload_steady q_steady 0 load
xload_idle q_idle 0 load
cw_qb_up qb_up 0 {0.15f*wire_scale}
cw_qb_down qb_down 0 {0.15f*wire_scale}
cw_qb_alt qb_alt 0 {0.15f*wire_scale}
cw_qb_steady qb_steady 0 {0.15f*wire_scale}
cw_qb_idle qb_idle 0 {0.15f*wire_scale}

* Start from zero with the latches set, because their operating point is metastable. The idle
* slicer starts with q high, so en has to pull it down.
.ic v(q_up)=0 v(qb_up)={vdd} v(q_down)={vdd} v(qb_down)=0 v(q_alt)=0 v(qb_alt)={vdd}
+ v(q_steady)={vdd} v(qb_steady)=0 v(q_idle)={vdd} v(qb_idle)=0
+ v(d0_up)=0 v(d0b_up)={vdd} v(d180_up)=0 v(d180b_up)={vdd} v(d0_down)=0 v(d0b_down)={vdd}
+ v(d180_down)=0 v(d180b_down)={vdd} v(d0_alt)=0 v(d0b_alt)={vdd} v(d180_alt)=0 v(d180b_alt)={vdd}

* probes only
.save vdd ck0_up ck0_alt up_p up_n down_p down_n q_up q_down q_alt q_steady q_idle qb_idle
+ vdd_alt#branch vdd_idle#branch

.control
tran 1p 3.5n 0 2p uic
rusage totcputime
let half = v(vdd)[0]/2

* threshold: the input at the last decision 0 and the first 1 of each ramp, taken at the
* sampling instant from the sources
let up_mv = 0
let down_mv = 0
let previous_up = 0
let previous_down = 1
let vd_up_before = 0
let vd_down_before = 0
let found_up = 0
let found_down = 0
* the input is taken at the sources, 6 ps after ck0, near the sampling instant
let vdiff_up = v(up_p) - v(up_n)
let vdiff_down = v(down_p) - v(down_n)
let from = 500p
while from < 3.3n
  meas tran t0 when v(ck0_up)=$&half rise=1 from=$&from
  let sample = t0 + 6p
  let settled = t0 + 100p
  meas tran vd_up find vdiff_up at=$&sample
  meas tran vd_down find vdiff_down at=$&sample
  meas tran level_up find v(q_up) at=$&settled
  meas tran level_down find v(q_down) at=$&settled
  let bit_up = level_up gt half
  let bit_down = level_down gt half
  if found_up = 0
    if bit_up > previous_up
      let up_mv = (vd_up + vd_up_before)/2*1e3
      let found_up = 1
    end
  end
  if found_down = 0
    if bit_down < previous_down
      let down_mv = (vd_down + vd_down_before)/2*1e3
      let found_down = 1
    end
  end
  let previous_up = bit_up
  let previous_down = bit_down
  let vd_up_before = vd_up
  let vd_down_before = vd_down
  let from = t0 + 20p
end
let threshold_mv = (up_mv + down_mv)/2
let threshold_found = found_up*found_down
echo "threshold_up_mv = $&up_mv"
echo "threshold_down_mv = $&down_mv"
echo "threshold_found = $&threshold_found"
echo "threshold_mv = $&threshold_mv"

* clock to q at 10 mV overdrive from ck0 at mid-rail, worse of q rising and falling, and the
* shortest time q holds a decision
let worst = 0
let hold = 1
let edge = 1
while edge <= 12
  let from = 975p + (edge - 1)*125p
  meas tran tck when v(ck0_alt)=$&half rise=1 from=$&from
  meas tran tq when v(q_alt)=$&half cross=1 from=$&tck
  let after = tq + 5p
  meas tran tnext when v(q_alt)=$&half cross=1 from=$&after
  let worst = max(worst, tq - tck)
  let hold = min(hold, tnext - tq)
  let edge = edge + 1
end
let clock_to_q_ps = worst*1e12
let hold_ps = hold*1e12
echo "clock_to_q_ps = $&clock_to_q_ps"
echo "hold_ps = $&hold_ps"

* q of the steady slicer through every precharge
meas tran steady_low min v(q_steady) from=1n to=3.5n
let steady_droop_mv = (v(vdd)[0] - steady_low)*1e3
echo "steady_droop_mv = $&steady_droop_mv"

* current of the working slicer, and the idle one's current and outputs. The idle tails still
* charge through the input pairs from the zero start, a current that falls as 1/t, so the idle
* figure reads above the leakage alone.
meas tran current_alt avg i(vdd_alt) from=1n to=3.5n
meas tran current_idle avg i(vdd_idle) from=2.5n to=3.5n
meas tran idle_q_max max v(q_idle) from=2.5n to=3.5n
meas tran idle_qb_min min v(qb_idle) from=2.5n to=3.5n
let current_ua = -current_alt*1e6
let idle_current_na = -current_idle*1e9
let idle_q_mv = idle_q_max*1e3
let idle_qb_drop_mv = (v(vdd)[0] - idle_qb_min)*1e3
echo "current_ua = $&current_ua"
echo "idle_current_na = $&idle_current_na"
echo "idle_q_mv = $&idle_q_mv"
echo "idle_qb_drop_mv = $&idle_qb_drop_mv"
.endc
.end
