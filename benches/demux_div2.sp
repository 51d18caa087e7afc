* div2 toggle speed behind the clkbuf, with the chain's next divider and four clock gates as load
.param freq=8g
.param tper={1/freq}
.options klu

vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}

* complementary clocks through 50 Ohm with 15 ps edges (10 to 90 %), into the clkbuf's ckdiv path.
* They are B sources, because a pulse source stops the step at every corner of every edge.
* Each is a trapezoid of the time into its own period, x, because pwl() takes no parameters.
.param edge=18.75p
bckp ckp_source 0 v = {vdd}*max(0, min(1, min(
+ (time - {tper}*floor(time/{tper}))/{edge},
+ ({tper/2+edge} - (time - {tper}*floor(time/{tper})))/{edge})))
bckn ckn_source 0 v = time < {tper/2} ? 0 : {vdd}*max(0, min(1, min(
+ (time - {tper/2} - {tper}*floor((time - {tper/2})/{tper}))/{edge},
+ ({tper/2+edge} - (time - {tper/2} - {tper}*floor((time - {tper/2})/{tper})))/{edge})))
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbuf ckp ckn ck0 ck180 ck en vdd vss clkbuf

xdiv ck q qb qm qmb vdd vss div2
xnext q q2 q2b q2m q2mb vdd vss div2
xg0 q en g0 vdd vss demux_ckgate
xg1 qb en g1 vdd vss demux_ckgate
xg2 qm en g2 vdd vss demux_ckgate
xg3 qmb en g3 vdd vss demux_ckgate

* probes only
.save vdd q qm

.control
* highest clock of the sweep at which q divides by two and qm lags q by half a clock period
let fmax = 0
let failed = 0
foreach f 8e9 10e9 12e9 14e9
  if failed < 1
    alterparam freq = $f
    reset
    let period = 1/$f
    * q's sixth rising edge comes near 1.17 ns at 8 GHz and 0.68 ns at 14 GHz
    let stop = 0.4n + 9*period
    tran 0.5p $&stop 0 1p uic
    let half = v(vdd)[0]/2
    let tq1 = 0
    let tq2 = 0
    let tm = 0
    * A failed measure would keep an old value, so each one runs only where its crossing exists.
    meas tran qswing pp v(q) from=0.3n
    if qswing > half
      meas tran tq1 when v(q)=$&half rise=4
      meas tran tq2 when v(q)=$&half rise=6
      meas tran qmswing pp v(qm) from=$&tq1
      if qmswing > half
        meas tran tm when v(qm)=$&half rise=1 from=$&tq1
      end
    end
    let ratio = (tq2 - tq1)/4/period
    let lag = (tm - tq1)/period
    if abs(ratio - 1) < 0.01
      if abs(lag - 0.5) < 0.15
        let fmax = $f
      else
        let failed = 1
      end
    else
      let failed = 1
    end
  end
end
let div2_fmax_ghz = fmax/1e9
echo "div2_fmax_ghz = $&div2_fmax_ghz"
.endc
.end
