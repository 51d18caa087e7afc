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
let half = vdd/2
foreach f 8e9 10e9 12e9 14e9 16e9 18e9
  alterparam freq = $f
  reset
  tran 0.5p 3n
  let expect = 2/$f
  meas tran tq1 when v(q)=half rise=6
  meas tran tq2 when v(q)=half rise=8
  meas tran tm when v(qm)=half rise=1 from=tq1
  meas tran tc when v(ck)=half rise=1 from=tq1-0.7/$f
  let period = (tq2 - tq1)/2
  let ratio = period/expect
  let lag = tm - tq1
  let tcq = tq1 - tc
  echo "freq_ghz = $&f" 
  echo "div2_period_ratio = $&ratio"
  echo "div2_qm_lag_ps = {$&lag*1e12}"
  echo "div2_ck_to_q_ps = {$&tcq*1e12}"
end
.endc
.end
