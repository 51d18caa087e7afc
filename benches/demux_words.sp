* demux28 word check: PRBS7 slicer streams in, eight-bit words at 2 GHz out
.include ../spice/demux28.spice

* slicer clock-to-q: 50 ps at the slow corners, 35 ps otherwise
.param tslicer = {vdd < 0.68 ? 50p : 35p}

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vground vss 0 0

* 8 GHz clocks through 50 Ohm, 15 ps edges, ck0 and ckdiv crossing mid-rail at 7.5 ps
vckdiv ckdiv_source 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
rckdiv ckdiv_source ckdiv 50
vck0 ck0_source 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
rck0 ck0_source ck0 50
vck180 ck180_source 0 pulse(0 {vdd} 62.5p 15p 15p 47.5p 125p)
rck180 ck180_source ck180 50

* en from a kit inverter: active to 19 ns, then idle
ven_b en_b 0 pwl(0 0 19n 0 19.02n {vdd})
xen vss vdd_logic en_b en INVx1_ASAP7_75t_R

* PRBS7 (x^7 + x^6 + 1) from the all-ones state: even bits on d0, odd bits on d180
vd0 d0 0 pwl(
+ 0 {0*vdd} 375.0p {0*vdd} 390.0p {1*vdd} 500.0p {1*vdd} 515.0p {0*vdd} 750.0p {0*vdd} 765.0p {1*vdd}
+ 875.0p {1*vdd} 890.0p {0*vdd} 1125.0p {0*vdd} 1140.0p {1*vdd} 1375.0p {1*vdd} 1390.0p {0*vdd}
+ 1500.0p {0*vdd} 1515.0p {1*vdd} 1750.0p {1*vdd} 1765.0p {0*vdd} 1875.0p {0*vdd} 1890.0p {1*vdd}
+ 2000.0p {1*vdd} 2015.0p {0*vdd} 2125.0p {0*vdd} 2140.0p {1*vdd} 2375.0p {1*vdd} 2390.0p {0*vdd}
+ 2500.0p {0*vdd} 2515.0p {1*vdd} 3000.0p {1*vdd} 3015.0p {0*vdd} 3125.0p {0*vdd} 3140.0p {1*vdd}
+ 3375.0p {1*vdd} 3390.0p {0*vdd} 3750.0p {0*vdd} 3765.0p {1*vdd} 4000.0p {1*vdd} 4015.0p {0*vdd}
+ 4125.0p {0*vdd} 4140.0p {1*vdd} 4250.0p {1*vdd} 4265.0p {0*vdd} 4500.0p {0*vdd} 4515.0p {1*vdd}
+ 4625.0p {1*vdd} 4640.0p {0*vdd} 4750.0p {0*vdd} 4765.0p {1*vdd} 5125.0p {1*vdd} 5140.0p {0*vdd}
+ 5250.0p {0*vdd} 5265.0p {1*vdd} 5625.0p {1*vdd} 5640.0p {0*vdd} 5875.0p {0*vdd} 5890.0p {1*vdd}
+ 6125.0p {1*vdd} 6140.0p {0*vdd} 6375.0p {0*vdd} 6390.0p {1*vdd} 6500.0p {1*vdd} 6515.0p {0*vdd}
+ 6625.0p {0*vdd} 6640.0p {1*vdd} 6750.0p {1*vdd} 6765.0p {0*vdd} 6875.0p {0*vdd} 6890.0p {1*vdd}
+ 7000.0p {1*vdd} 7015.0p {0*vdd} 7125.0p {0*vdd} 7140.0p {1*vdd} 8000.0p {1*vdd} 8015.0p {0*vdd}
+ 8750.0p {0*vdd} 8765.0p {1*vdd} 8875.0p {1*vdd} 8890.0p {0*vdd} 9500.0p {0*vdd} 9515.0p {1*vdd}
+ 9750.0p {1*vdd} 9765.0p {0*vdd} 10250.0p {0*vdd} 10265.0p {1*vdd} 10375.0p {1*vdd} 10390.0p {0*vdd}
+ 10500.0p {0*vdd} 10515.0p {1*vdd} 10625.0p {1*vdd} 10640.0p {0*vdd}
+ 11000.0p {0*vdd} 11015.0p {1*vdd} 11500.0p {1*vdd} 11515.0p {0*vdd}
+ 11750.0p {0*vdd} 11765.0p {1*vdd} 11875.0p {1*vdd} 11890.0p {0*vdd}
+ 12250.0p {0*vdd} 12265.0p {1*vdd} 12375.0p {1*vdd} 12390.0p {0*vdd}
+ 12500.0p {0*vdd} 12515.0p {1*vdd} 12750.0p {1*vdd} 12765.0p {0*vdd}
+ 13000.0p {0*vdd} 13015.0p {1*vdd} 13375.0p {1*vdd} 13390.0p {0*vdd}
+ 13500.0p {0*vdd} 13515.0p {1*vdd} 13625.0p {1*vdd} 13640.0p {0*vdd}
+ 13750.0p {0*vdd} 13765.0p {1*vdd} 13875.0p {1*vdd} 13890.0p {0*vdd}
+ 14125.0p {0*vdd} 14140.0p {1*vdd} 14750.0p {1*vdd} 14765.0p {0*vdd}
+ 14875.0p {0*vdd} 14890.0p {1*vdd} 15000.0p {1*vdd} 15015.0p {0*vdd}
+ 15500.0p {0*vdd} 15515.0p {1*vdd} 15875.0p {1*vdd} 15890.0p {0*vdd}
+ 16250.0p {0*vdd} 16265.0p {1*vdd} 16375.0p {1*vdd} 16390.0p {0*vdd}
+ 16625.0p {0*vdd} 16640.0p {1*vdd} 16750.0p {1*vdd} 16765.0p {0*vdd}
+ 17000.0p {0*vdd} 17015.0p {1*vdd} 17250.0p {1*vdd} 17265.0p {0*vdd}
+ 17375.0p {0*vdd} 17390.0p {1*vdd} 17625.0p {1*vdd} 17640.0p {0*vdd}
+ 17750.0p {0*vdd} 17765.0p {1*vdd} 17875.0p {1*vdd} 17890.0p {0*vdd}
+ 18000.0p {0*vdd} 18015.0p {1*vdd} 18250.0p {1*vdd} 18265.0p {0*vdd}
+ 18375.0p {0*vdd} 18390.0p {1*vdd} 18875.0p {1*vdd} 18890.0p {0*vdd}
+ 19000.0p {0*vdd} 19015.0p {1*vdd} 19250.0p {1*vdd} 19265.0p {0*vdd}
+ 19625.0p {0*vdd} 19640.0p {1*vdd} 19875.0p {1*vdd} 19890.0p {0*vdd}
+ 20000.0p {0*vdd} 20015.0p {1*vdd} 20125.0p {1*vdd} 20140.0p {0*vdd}
+ 20375.0p {0*vdd} 20390.0p {1*vdd} 20500.0p {1*vdd} 20515.0p {0*vdd}
+ 20625.0p {0*vdd} 20640.0p {1*vdd} 21000.0p {1*vdd} 21015.0p {0*vdd}
+ 21125.0p {0*vdd} 21140.0p {1*vdd} 21500.0p {1*vdd} 21515.0p {0*vdd}
+ 21750.0p {0*vdd} 21765.0p {1*vdd} 22000.0p {1*vdd} 22015.0p {0*vdd}
+ 22250.0p {0*vdd} 22265.0p {1*vdd} 22375.0p {1*vdd} 22390.0p {0*vdd}
+ 22500.0p {0*vdd} 22515.0p {1*vdd} 22625.0p {1*vdd} 22640.0p {0*vdd}
+ 22750.0p {0*vdd} 22765.0p {1*vdd} 22875.0p {1*vdd} 22890.0p {0*vdd}
+ 23000.0p {0*vdd} 23015.0p {1*vdd} 23875.0p {1*vdd} 23890.0p {0*vdd}
+ 24625.0p {0*vdd} 24640.0p {1*vdd} 24750.0p {1*vdd} 24765.0p {0*vdd}
+ ) td={tslicer}
vd180 d180 0 pwl(
+ 0 {0*vdd} 750.0p {0*vdd} 765.0p {1*vdd} 875.0p {1*vdd} 890.0p {0*vdd}
+ 1500.0p {0*vdd} 1515.0p {1*vdd} 1750.0p {1*vdd} 1765.0p {0*vdd} 2250.0p {0*vdd} 2265.0p {1*vdd}
+ 2375.0p {1*vdd} 2390.0p {0*vdd} 2500.0p {0*vdd} 2515.0p {1*vdd} 2625.0p {1*vdd} 2640.0p {0*vdd}
+ 3000.0p {0*vdd} 3015.0p {1*vdd} 3500.0p {1*vdd} 3515.0p {0*vdd} 3750.0p {0*vdd} 3765.0p {1*vdd}
+ 3875.0p {1*vdd} 3890.0p {0*vdd} 4250.0p {0*vdd} 4265.0p {1*vdd} 4375.0p {1*vdd} 4390.0p {0*vdd}
+ 4500.0p {0*vdd} 4515.0p {1*vdd} 4750.0p {1*vdd} 4765.0p {0*vdd} 5000.0p {0*vdd} 5015.0p {1*vdd}
+ 5375.0p {1*vdd} 5390.0p {0*vdd} 5500.0p {0*vdd} 5515.0p {1*vdd} 5625.0p {1*vdd} 5640.0p {0*vdd}
+ 5750.0p {0*vdd} 5765.0p {1*vdd} 5875.0p {1*vdd} 5890.0p {0*vdd} 6125.0p {0*vdd} 6140.0p {1*vdd}
+ 6750.0p {1*vdd} 6765.0p {0*vdd} 6875.0p {0*vdd} 6890.0p {1*vdd} 7000.0p {1*vdd} 7015.0p {0*vdd}
+ 7500.0p {0*vdd} 7515.0p {1*vdd} 7875.0p {1*vdd} 7890.0p {0*vdd} 8250.0p {0*vdd} 8265.0p {1*vdd}
+ 8375.0p {1*vdd} 8390.0p {0*vdd} 8625.0p {0*vdd} 8640.0p {1*vdd} 8750.0p {1*vdd} 8765.0p {0*vdd}
+ 9000.0p {0*vdd} 9015.0p {1*vdd} 9250.0p {1*vdd} 9265.0p {0*vdd} 9375.0p {0*vdd} 9390.0p {1*vdd}
+ 9625.0p {1*vdd} 9640.0p {0*vdd} 9750.0p {0*vdd} 9765.0p {1*vdd} 9875.0p {1*vdd} 9890.0p {0*vdd}
+ 10000.0p {0*vdd} 10015.0p {1*vdd} 10250.0p {1*vdd} 10265.0p {0*vdd}
+ 10375.0p {0*vdd} 10390.0p {1*vdd} 10875.0p {1*vdd} 10890.0p {0*vdd}
+ 11000.0p {0*vdd} 11015.0p {1*vdd} 11250.0p {1*vdd} 11265.0p {0*vdd}
+ 11625.0p {0*vdd} 11640.0p {1*vdd} 11875.0p {1*vdd} 11890.0p {0*vdd}
+ 12000.0p {0*vdd} 12015.0p {1*vdd} 12125.0p {1*vdd} 12140.0p {0*vdd}
+ 12375.0p {0*vdd} 12390.0p {1*vdd} 12500.0p {1*vdd} 12515.0p {0*vdd}
+ 12625.0p {0*vdd} 12640.0p {1*vdd} 13000.0p {1*vdd} 13015.0p {0*vdd}
+ 13125.0p {0*vdd} 13140.0p {1*vdd} 13500.0p {1*vdd} 13515.0p {0*vdd}
+ 13750.0p {0*vdd} 13765.0p {1*vdd} 14000.0p {1*vdd} 14015.0p {0*vdd}
+ 14250.0p {0*vdd} 14265.0p {1*vdd} 14375.0p {1*vdd} 14390.0p {0*vdd}
+ 14500.0p {0*vdd} 14515.0p {1*vdd} 14625.0p {1*vdd} 14640.0p {0*vdd}
+ 14750.0p {0*vdd} 14765.0p {1*vdd} 14875.0p {1*vdd} 14890.0p {0*vdd}
+ 15000.0p {0*vdd} 15015.0p {1*vdd} 15875.0p {1*vdd} 15890.0p {0*vdd}
+ 16625.0p {0*vdd} 16640.0p {1*vdd} 16750.0p {1*vdd} 16765.0p {0*vdd}
+ 17375.0p {0*vdd} 17390.0p {1*vdd} 17625.0p {1*vdd} 17640.0p {0*vdd}
+ 18125.0p {0*vdd} 18140.0p {1*vdd} 18250.0p {1*vdd} 18265.0p {0*vdd}
+ 18375.0p {0*vdd} 18390.0p {1*vdd} 18500.0p {1*vdd} 18515.0p {0*vdd}
+ 18875.0p {0*vdd} 18890.0p {1*vdd} 19375.0p {1*vdd} 19390.0p {0*vdd}
+ 19625.0p {0*vdd} 19640.0p {1*vdd} 19750.0p {1*vdd} 19765.0p {0*vdd}
+ 20125.0p {0*vdd} 20140.0p {1*vdd} 20250.0p {1*vdd} 20265.0p {0*vdd}
+ 20375.0p {0*vdd} 20390.0p {1*vdd} 20625.0p {1*vdd} 20640.0p {0*vdd}
+ 20875.0p {0*vdd} 20890.0p {1*vdd} 21250.0p {1*vdd} 21265.0p {0*vdd}
+ 21375.0p {0*vdd} 21390.0p {1*vdd} 21500.0p {1*vdd} 21515.0p {0*vdd}
+ 21625.0p {0*vdd} 21640.0p {1*vdd} 21750.0p {1*vdd} 21765.0p {0*vdd}
+ 22000.0p {0*vdd} 22015.0p {1*vdd} 22625.0p {1*vdd} 22640.0p {0*vdd}
+ 22750.0p {0*vdd} 22765.0p {1*vdd} 22875.0p {1*vdd} 22890.0p {0*vdd}
+ 23375.0p {0*vdd} 23390.0p {1*vdd} 23750.0p {1*vdd} 23765.0p {0*vdd}
+ 24125.0p {0*vdd} 24140.0p {1*vdd} 24250.0p {1*vdd} 24265.0p {0*vdd}
+ 24500.0p {0*vdd} 24515.0p {1*vdd} 24625.0p {1*vdd} 24640.0p {0*vdd}
+ 24875.0p {0*vdd} 24890.0p {1*vdd}
+ ) td={62.5p+tslicer}

x1 d0 d180 ckdiv ck0 ck180 en data7 data6 data5 data4 data3 data2 data1 data0 clk_2g clk_500m vdd vss demux28

* next stage: logic input pins
cdata0 data0 0 2f
cdata1 data1 0 2f
cdata2 data2 0 2f
cdata3 data3 0 2f
cdata4 data4 0 2f
cdata5 data5 0 2f
cdata6 data6 0 2f
cdata7 data7 0 2f
cclk2g clk_2g 0 5f
cclk500m clk_500m 0 5f

* The operating point does not converge at ss_m20c, so the run starts from uic with every
* slave latch at 0, as at power-up.
.ic v(x1.xdiv4.s1)=0 v(x1.xdiv2.s1)=0 v(x1.xjohnson1.s1)=0 v(x1.xjohnson2.s1)=0 v(x1.xrank1_a.s1)=0
+ v(x1.xrank1_b.s1)=0 v(x1.xrank1_c.s1)=0 v(x1.xrank1_e.s1)=0 v(x1.xrank2_a0.s1)=0
+ v(x1.xrank2_a1.s1)=0 v(x1.xrank2_b0.s1)=0 v(x1.xrank2_b1.s1)=0 v(x1.xrank2_c0.s1)=0
+ v(x1.xrank2_c1.s1)=0 v(x1.xrank2_e0.s1)=0 v(x1.xrank2_e1.s1)=0 v(x1.xout0.s1)=0 v(x1.xout1.s1)=0
+ v(x1.xout2.s1)=0 v(x1.xout3.s1)=0 v(x1.xout4.s1)=0 v(x1.xout5.s1)=0 v(x1.xout6.s1)=0
+ v(x1.xout7.s1)=0

.control
tran 1p 24n 0 1p uic
let half = v(vdd)[0]/2
let ui = 62.5e-12
let tclock = 7.5e-12

* expected serial pattern
let pattern = vector(420)*0
let state = 127
let b = 0
while b < 420
  let next = (floor(state/64) + floor(state/32)) % 2
  let state = (state*2 + next) % 128
  let pattern[b] = next
  let b = b + 1
end

* words at clk_2g rising edges from 3 ns to 19 ns
let words = 0
let word_errors = 0
let first = -1
let start = -1
let latency = 0
let word = vector(8)*0
let out_setup = 1
let out_hold = 1
let fall_to_data_max = 0
let fall_to_data_min = 1
let edge = 1
while edge <= 38
  let tw = 0
  meas tran tw when v(clk_2g)=$&half rise=$&edge
  if tw > 3e-9
  if tw < 19e-9
    let i = 0
    foreach out data0 data1 data2 data3 data4 data5 data6 data7
      meas tran level find v($out) at=$&tw
      let word[i] = level gt half
      let from = tw - 400p
      meas tran tfall when v(clk_2g)=$&half fall=LAST from=$&from to=$&tw
      meas tran before find v($out) at=$&tfall
      if (before gt half) ne (level gt half)
        meas tran tlast when v($out)=$&half cross=LAST from=$&tfall to=$&tw
        let out_setup = min(out_setup, tw - tlast)
        let fall_to_data_max = max(fall_to_data_max, tlast - tfall)
        let fall_to_data_min = min(fall_to_data_min, tlast - tfall)
      end
      let to = tw + 400p
      meas tran after find v($out) at=$&to
      if (after gt half) ne (level gt half)
        meas tran tnext when v($out)=$&half cross=1 from=$&tw to=$&to
        let out_hold = min(out_hold, tnext - tw)
      end
      let i = i + 1
    end
    let words = words + 1
    if first < 0
      let s = floor((tw - 3e-9)/ui)
      let last = floor(tw/ui) - 8
      while s <= last
        let top = s + 7
        let miss = mean(abs(word - pattern[s,top]))
        if miss < 0.01
          let first = s
          let start = words
          let latency = tw - (ui*top + tclock)
          let s = last + 1
        end
        let s = s + 1
      end
      if first < 0
        let word_errors = word_errors + 1
      end
    else
      let s = first + 8*(words - start)
      let top = s + 7
      let miss = mean(abs(word - pattern[s,top]))
      if miss > 0.01
        let word_errors = word_errors + 1
      end
    end
  end
  end
  let edge = edge + 1
end
let first_bit_odd = first % 2
let latency_ps = latency*1e12
let out_setup_ps = out_setup*1e12
let out_hold_ps = out_hold*1e12
let fall_to_data_min_ps = fall_to_data_min*1e12
let fall_to_data_max_ps = fall_to_data_max*1e12
echo "words = $&words"
echo "word_errors = $&word_errors"
echo "first_bit_odd = $&first_bit_odd"
echo "latency_ps = $&latency_ps"
echo "out_setup_ps = $&out_setup_ps"
echo "out_hold_ps = $&out_hold_ps"
echo "clk_2g_fall_to_data_min_ps = $&fall_to_data_min_ps"
echo "clk_2g_fall_to_data_max_ps = $&fall_to_data_max_ps"

* supply current, active and idle
meas tran iactive avg i(vsupply) from=4n to=19n
meas tran iidle avg i(vsupply) from=20n to=24n
let idd_active_ma = -iactive*1e3
let idd_idle_ma = -iidle*1e3
echo "idd_active_ma = $&idd_active_ma"
echo "idd_idle_ma = $&idd_idle_ma"

* clocks keep running in idle
let t0 = 0
let t1 = 0
meas tran t0 when v(clk_2g)=$&half rise=1 from=20n
meas tran t1 when v(clk_2g)=$&half rise=6 from=20n
let idle_clk_2g_period_ps = (t1 - t0)/5*1e12
meas tran t0 when v(clk_500m)=$&half rise=1 from=19n
meas tran t1 when v(clk_500m)=$&half rise=2 from=19n
let idle_clk_500m_period_ps = (t1 - t0)*1e12
echo "idle_clk_2g_period_ps = $&idle_clk_2g_period_ps"
echo "idle_clk_500m_period_ps = $&idle_clk_500m_period_ps"

* clk_500m rising against the clk_2g rising edge before it
meas tran t1 when v(clk_500m)=$&half rise=3
let from = t1 - 500p
meas tran t0 when v(clk_2g)=$&half rise=LAST from=$&from to=$&t1
let clk_500m_lag_ps = (t1 - t0)*1e12
echo "clk_500m_lag_ps = $&clk_500m_lag_ps"

* timing at each rank: time from the last d change to the ck pin edge, and from it to the next
set dnodes = ( d0 d180 d0 d180 x1.s_a x1.s_b x1.s_a x1.s_b x1.s_c x1.s_e x1.s_c x1.s_e x1.t_a1 x1.t_b1 x1.t_c1 x1.t_e1 x1.t_a0 x1.t_b0 x1.t_c0 x1.t_e0 )
set cknodes = ( x1.ck_a x1.ck_b x1.ck_c x1.ck_e x1.ck_0 x1.ck_0 x1.ck_250 x1.ck_250 x1.ck_125 x1.ck_125 x1.ck_375 x1.ck_375 x1.ck_250 x1.ck_250 x1.ck_250 x1.ck_250 x1.ck_250 x1.ck_250 x1.ck_250 x1.ck_250 )
let setup1 = 1
let hold1 = 1
let setup2 = 1
let hold2 = 1
let setup3 = 1
let hold3 = 1
let pair = 1
while pair <= 20
  set dnode = $dnodes[$&pair]
  set cknode = $cknodes[$&pair]
  let window = 120p
  if pair > 4
    let window = 245p
  end
  if pair > 12
    let window = 495p
  end
  let count = 1
  let from = 4e-9
  while count <= 16
    meas tran tc when v($cknode)=$&half rise=1 from=$&from
    let before = tc - window
    let after = tc + window
    meas tran level_before find v($dnode) at=$&before
    meas tran level_at find v($dnode) at=$&tc
    meas tran level_after find v($dnode) at=$&after
    let ahead = 1
    let behind = 1
    if (level_before gt half) ne (level_at gt half)
      meas tran tprev when v($dnode)=$&half cross=LAST from=$&before to=$&tc
      let ahead = tc - tprev
    end
    if (level_after gt half) ne (level_at gt half)
      meas tran tnext when v($dnode)=$&half cross=1 from=$&tc to=$&after
      let behind = tnext - tc
    end
    if pair <= 4
      let setup1 = min(setup1, ahead)
      let hold1 = min(hold1, behind)
    end
    if pair > 4
    if pair <= 12
      let setup2 = min(setup2, ahead)
      let hold2 = min(hold2, behind)
    end
    end
    if pair > 12
      let setup3 = min(setup3, ahead)
      let hold3 = min(hold3, behind)
    end
    let from = tc + 20p
    let count = count + 1
  end
  let pair = pair + 1
end
let rank1_setup_window_ps = setup1*1e12
let rank1_hold_window_ps = hold1*1e12
let rank2_setup_window_ps = setup2*1e12
let rank2_hold_window_ps = hold2*1e12
let rank3_setup_window_ps = setup3*1e12
let rank3_hold_window_ps = hold3*1e12
echo "rank1_setup_window_ps = $&rank1_setup_window_ps"
echo "rank1_hold_window_ps = $&rank1_hold_window_ps"
echo "rank2_setup_window_ps = $&rank2_setup_window_ps"
echo "rank2_hold_window_ps = $&rank2_hold_window_ps"
echo "rank3_setup_window_ps = $&rank3_setup_window_ps"
echo "rank3_hold_window_ps = $&rank3_hold_window_ps"
.endc
.end
