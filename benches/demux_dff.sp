* dff setup and hold at the pins: data edge swept across the ck edge, both data polarities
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
* comes at 200 ps, and setup and hold are taken at its second, near 470 ps. q is read 150 ps
* after that edge, well inside the 700 ps run.
cq q 0 2f

* probes only
.save vdd ck d q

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
  tran 0.5p 700p 0 1p uic
  let half = v(vdd)[0]/2
  set half = "$&half"
  meas tran tck when v(ck)=$half rise=2
  meas tran tq when v(q)=$half cross=1 from=$&tck
  let nominal = tq - tck
  set nominal = "$&nominal"
  let worst = max($clock_to_q_ps, nominal*1e12)
  set clock_to_q_ps = "$&worst"

  * Data offsets run from -90 ps to +28 ps in 2 ps steps. A capture is clean early and not clean
  * late, and q moves early and not late, so each edge of the grid is found by bisection: both ends
  * first, then the middle of each open bracket until the bracket is one step wide. Every probe
  * narrows both brackets.
  set first_bad = 1
  set last_moved = -1
  set clean_low = 0
  set clean_high = 59
  set clean_high_delta = 1
  set clean_search = 1
  set moved_low = 0
  set moved_high = 59
  set moved_low_delta = -1
  set moved_search = 1
  set probes = 0
  set busy = 1
  while $busy > 0
    let step = 0
    if $probes = 1
      let step = 59
    end
    if $probes > 1
      if $clean_search > 0
        let step = floor(($clean_low + $clean_high)/2)
      else
        let step = floor(($moved_low + $moved_high)/2)
      end
    end
    set step = "$&step"
    let offset = -90e-12 + $step*2e-12
    alterparam skew = $&offset
    reset
    tran 0.5p 700p 0 1p uic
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
    set delta = "$&delta"
    let captured = (final gt $half) eq $polarity
    let clean = 0
    if captured
      if tq - tck < 1.1*$nominal
        let clean = 1
      end
    end
    let moved = tq lt 1

    * both ends of the grid
    if $probes = 0
      if clean < 1
        set first_bad = $delta
        set clean_search = 0
      end
      if moved < 1
        set moved_search = 0
      else
        set moved_low_delta = $delta
      end
    end
    if $probes = 1
      if clean > 0
        set clean_search = 0
      else
        set clean_high_delta = $delta
      end
      if moved > 0
        set last_moved = $delta
        set moved_search = 0
      end
    end

    * a probe inside a bracket narrows it
    if $probes > 1
      if ($clean_search > 0) and ($step > $clean_low) and ($step < $clean_high)
        if clean > 0
          set clean_low = $step
        else
          set clean_high = $step
          set clean_high_delta = $delta
        end
      end
      if ($moved_search > 0) and ($step > $moved_low) and ($step < $moved_high)
        if moved > 0
          set moved_low = $step
          set moved_low_delta = $delta
        else
          set moved_high = $step
        end
      end
    end
    let next = $probes + 1
    set probes = "$&next"

    * a bracket one step wide gives its edge
    if $probes > 1
      if ($clean_search > 0) and ($clean_high - $clean_low < 2)
        set first_bad = $clean_high_delta
        set clean_search = 0
      end
      if ($moved_search > 0) and ($moved_high - $moved_low < 2)
        set last_moved = $moved_low_delta
        set moved_search = 0
      end
    end
    let open = ($probes lt 2) + $clean_search + $moved_search
    set busy = "$&open"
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
