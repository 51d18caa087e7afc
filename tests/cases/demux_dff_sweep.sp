* dff setup and hold by a full sweep of the 2 ps grid, the reference for the bisection in benches/demux_dff.sp
.param skew=0
.param rising=1

vsupply vdd 0 {vdd}
vground vss 0 0

* d and ck reach the flip-flop through the same gate that drives it in the demux
vck ck_source 0 pulse(0 {vdd} 200p 15p 15p 110p 250p)
xckgate ck_source vdd ck vdd vss demux_ckgate
vd d_source 0 pwl(0 {(1-rising)*vdd} 1p {(1-rising)*vdd} 16p {rising*vdd}) td={450p+skew}
xdgate d_source vdd d vdd vss demux_ckgate
xff d ck q qb vdd vss dff
* Runs start from zero, because the operating point fails at ss_m20c. The clock's first edge
* comes at 200 ps, and setup and hold are taken at its second.
cq q 0 2f

.control
* results are kept in shell variables, because every tran starts a new plot
set setup_ps = -1000
set hold_ps = -1000
set clock_to_q_ps = 0
foreach polarity 1 0
  * reference clock-to-q with the data settled long before the edge
  alterparam rising = $polarity
  alterparam skew = -150p
  reset
  tran 0.5p 800p 0 1p uic
  let half = v(vdd)[0]/2
  set half = "$&half"
  meas tran tck when v(ck)=$half rise=2
  meas tran tq when v(q)=$half cross=1 from=$&tck
  let nominal = tq - tck
  set nominal = "$&nominal"
  let worst = max($clock_to_q_ps, nominal*1e12)
  set clock_to_q_ps = "$&worst"

  * sweep: first offset that is not a clean capture, last offset that disturbs q
  set first_bad = 1
  set last_moved = -1
  let step = 0
  set step = 0
  while $step < 60
    let offset = -90e-12 + $step*2e-12
    alterparam skew = $&offset
    reset
    tran 0.5p 800p 0 1p uic
    meas tran tck when v(ck)=$half rise=2
    meas tran td when v(d)=$half cross=1 from=300p
    let late = tck + 150p
    meas tran final find v(q) at=$&late
    let tq = 1
    meas tran qhigh max v(q) from=$&tck to=$&late
    meas tran qlow min v(q) from=$&tck to=$&late
    if (qhigh gt $half) and (qlow lt $half)
      meas tran tq when v(q)=$half cross=1 from=$&tck to=$&late
    end
    let delta = td - tck
    let captured = (final gt $half) eq $polarity
    let clean = 0
    if captured
      if tq - tck < 1.1*$nominal
        let clean = 1
      end
    end
    if clean < 1
      let value = min($first_bad, delta)
      set first_bad = "$&value"
    end
    if tq < 1
      let value = max($last_moved, delta)
      set last_moved = "$&value"
    end
    let next = $step + 1
    set step = "$&next"
  end
  let value = max($setup_ps, (2e-12 - $first_bad)*1e12)
  set setup_ps = "$&value"
  let value = max($hold_ps, ($last_moved + 2e-12)*1e12)
  set hold_ps = "$&value"
end
echo "dff_setup_ps = $setup_ps"
echo "dff_hold_ps = $hold_ps"
echo "dff_clock_to_q_ps = $clock_to_q_ps"
.endc
.end
