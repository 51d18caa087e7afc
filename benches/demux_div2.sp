* div2 toggle speed: ck from 8 to 16 GHz, the chain's next divider and four clock gates as load
.param freq=8g
.param tper={1/freq}

vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}

* clock through 50 Ohm, 15 ps edges
vck ckraw 0 pulse(0 {vdd} 0 15p 15p {tper/2-15p} {tper})
rck ckraw ck 50

xdiv ck q qb qm qmb vdd vss div2
xnext q q2 q2b q2m q2mb vdd vss div2
xg0 q en g0 vdd vss demux_ckgate
xg1 qb en g1 vdd vss demux_ckgate
xg2 qm en g2 vdd vss demux_ckgate
xg3 qmb en g3 vdd vss demux_ckgate
cg0 g0 0 1f
cg1 g1 0 1f
cg2 g2 0 1f
cg3 g3 0 1f

.control
set wr_singlescale
foreach f 8e9 10e9 12e9 14e9 16e9 18e9
  alterparam freq = $f
  reset
  tran 0.5p 3n
  let half = v(vdd)[0]/2
  let expect = 2/$f
  meas tran tq1 when v(q)=$&half rise=6
  meas tran tq2 when v(q)=$&half rise=8
  meas tran tm when v(qm)=$&half rise=1 from=$&tq1
  let tstart = tq1 - 0.7/$f
  meas tran tc when v(ck)=$&half rise=1 from=$&tstart
  let ratio = (tq2 - tq1)/2/expect
  let lag_ps = (tm - tq1)*1e12
  let tcq_ps = (tq1 - tc)*1e12
  echo "freq = $f"
  echo "div2_period_ratio = $&ratio"
  echo "div2_qm_lag_ps = $&lag_ps"
  echo "div2_ck_to_q_ps = $&tcq_ps"
end
.endc
.end
