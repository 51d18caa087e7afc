* two slicers at 16 Gb/s, half rate through the clkbuf

* A PRBS7 stream of 150 mVppd with 15 ps edges comes through 2 kOhm a side. Data edges sit on the
* 50 % crossings of ckp and ckn at the sources, about half a bit ahead of the slicers' sampling.
* Each decision is read 110 ps after its clock edge and compared with the bit sent.
.param vcm={vdd-0.16}
* KLU, because the sparse solver finds no operating point at ss_m20c
.options klu
vdd vdd 0 {vdd}
vdd_clock supply_clock 0 {vdd}
vdd_slicer supply_slicer 0 {vdd}

* clocks
* ckn starts low so that no slicer evaluates at the operating point, which fails to converge at ss_m20c.
vckp ckp_source 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
vckn ckn_source 0 pulse(0 {vdd} 162.5p 15p 15p 47.5p 125p)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* enable and codes
vhigh high 0 {vdd}
vlow low 0 0
xone 0 vdd low one INVx1_ASAP7_75t_R
xzero 0 vdd high zero INVx1_ASAP7_75t_R

* data
vdatap datap common_p pwl(0.00p +0.075 537.50p +0.075 552.50p -0.075 912.50p -0.075 927.50p +0.075
+ 975.00p +0.075 990.00p -0.075 1287.50p -0.075 1302.50p +0.075 1412.50p +0.075 1427.50p -0.075
+ 1662.50p -0.075 1677.50p +0.075 1725.00p +0.075 1740.00p -0.075 1787.50p -0.075 1802.50p +0.075
+ 1850.00p +0.075 1865.00p -0.075 2037.50p -0.075 2052.50p +0.075 2287.50p +0.075 2302.50p -0.075
+ 2412.50p -0.075 2427.50p +0.075 2475.00p +0.075 2490.00p -0.075 2662.50p -0.075 2677.50p +0.075
+ 2725.00p +0.075 2740.00p -0.075 2787.50p -0.075 2802.50p +0.075 2912.50p +0.075 2927.50p -0.075
+ 3037.50p -0.075 3052.50p +0.075 3225.00p +0.075 3240.00p -0.075 3287.50p -0.075 3302.50p +0.075
+ 3350.00p +0.075 3365.00p -0.075 3412.50p -0.075 3427.50p +0.075 3475.00p +0.075 3490.00p -0.075
+ 3600.00p -0.075 3615.00p +0.075 3912.50p +0.075 3927.50p -0.075 3975.00p -0.075 3990.00p +0.075
+ 4037.50p +0.075 4052.50p -0.075 4287.50p -0.075 4302.50p +0.075 4475.00p +0.075 4490.00p -0.075
+ 4662.50p -0.075 4677.50p +0.075 4725.00p +0.075 4740.00p -0.075 4850.00p -0.075 4865.00p +0.075
+ 4912.50p +0.075 4927.50p -0.075 5037.50p -0.075 5052.50p +0.075 5162.50p +0.075 5177.50p -0.075
+ 5225.00p -0.075 5240.00p +0.075 5350.00p +0.075 5365.00p -0.075 5412.50p -0.075 5427.50p +0.075
+ 5475.00p +0.075 5490.00p -0.075 5537.50p -0.075 5552.50p +0.075 5662.50p +0.075 5677.50p -0.075
+ 5725.00p -0.075 5740.00p +0.075 5975.00p +0.075 5990.00p -0.075 6037.50p -0.075 6052.50p +0.075
+ 6162.50p +0.075 6177.50p -0.075 6350.00p -0.075 6365.00p +0.075 6475.00p +0.075 6490.00p -0.075
+ 6537.50p -0.075 6552.50p +0.075 6600.00p +0.075 6615.00p -0.075 6725.00p -0.075 6740.00p +0.075
+ 6787.50p +0.075 6802.50p -0.075 6850.00p -0.075 6865.00p +0.075 7037.50p +0.075 7052.50p -0.075
+ 7100.00p -0.075 7115.00p +0.075 7287.50p +0.075 7302.50p -0.075 7412.50p -0.075 7427.50p +0.075
+ 7537.50p +0.075 7552.50p -0.075 7662.50p -0.075 7677.50p +0.075 7725.00p +0.075 7740.00p -0.075
+ 7787.50p -0.075 7802.50p +0.075 7850.00p +0.075 7865.00p -0.075 7912.50p -0.075 7927.50p +0.075
+ 7975.00p +0.075 7990.00p -0.075 8037.50p -0.075 8052.50p +0.075 8475.00p +0.075 8490.00p -0.075)
vdatan datan common_n pwl(0.00p -0.075 537.50p -0.075 552.50p +0.075 912.50p +0.075 927.50p -0.075
+ 975.00p -0.075 990.00p +0.075 1287.50p +0.075 1302.50p -0.075 1412.50p -0.075 1427.50p +0.075
+ 1662.50p +0.075 1677.50p -0.075 1725.00p -0.075 1740.00p +0.075 1787.50p +0.075 1802.50p -0.075
+ 1850.00p -0.075 1865.00p +0.075 2037.50p +0.075 2052.50p -0.075 2287.50p -0.075 2302.50p +0.075
+ 2412.50p +0.075 2427.50p -0.075 2475.00p -0.075 2490.00p +0.075 2662.50p +0.075 2677.50p -0.075
+ 2725.00p -0.075 2740.00p +0.075 2787.50p +0.075 2802.50p -0.075 2912.50p -0.075 2927.50p +0.075
+ 3037.50p +0.075 3052.50p -0.075 3225.00p -0.075 3240.00p +0.075 3287.50p +0.075 3302.50p -0.075
+ 3350.00p -0.075 3365.00p +0.075 3412.50p +0.075 3427.50p -0.075 3475.00p -0.075 3490.00p +0.075
+ 3600.00p +0.075 3615.00p -0.075 3912.50p -0.075 3927.50p +0.075 3975.00p +0.075 3990.00p -0.075
+ 4037.50p -0.075 4052.50p +0.075 4287.50p +0.075 4302.50p -0.075 4475.00p -0.075 4490.00p +0.075
+ 4662.50p +0.075 4677.50p -0.075 4725.00p -0.075 4740.00p +0.075 4850.00p +0.075 4865.00p -0.075
+ 4912.50p -0.075 4927.50p +0.075 5037.50p +0.075 5052.50p -0.075 5162.50p -0.075 5177.50p +0.075
+ 5225.00p +0.075 5240.00p -0.075 5350.00p -0.075 5365.00p +0.075 5412.50p +0.075 5427.50p -0.075
+ 5475.00p -0.075 5490.00p +0.075 5537.50p +0.075 5552.50p -0.075 5662.50p -0.075 5677.50p +0.075
+ 5725.00p +0.075 5740.00p -0.075 5975.00p -0.075 5990.00p +0.075 6037.50p +0.075 6052.50p -0.075
+ 6162.50p -0.075 6177.50p +0.075 6350.00p +0.075 6365.00p -0.075 6475.00p -0.075 6490.00p +0.075
+ 6537.50p +0.075 6552.50p -0.075 6600.00p -0.075 6615.00p +0.075 6725.00p +0.075 6740.00p -0.075
+ 6787.50p -0.075 6802.50p +0.075 6850.00p +0.075 6865.00p -0.075 7037.50p -0.075 7052.50p +0.075
+ 7100.00p +0.075 7115.00p -0.075 7287.50p -0.075 7302.50p +0.075 7412.50p +0.075 7427.50p -0.075
+ 7537.50p -0.075 7552.50p +0.075 7662.50p +0.075 7677.50p -0.075 7725.00p -0.075 7740.00p +0.075
+ 7787.50p +0.075 7802.50p -0.075 7850.00p -0.075 7865.00p +0.075 7912.50p +0.075 7927.50p -0.075
+ 7975.00p -0.075 7990.00p +0.075 8037.50p +0.075 8052.50p -0.075 8475.00p -0.075 8490.00p +0.075)
vcommon_p common_p 0 {vcm}
vcommon_n common_n 0 {vcm}
rdatap datap inp 2k
rdatan datan inn 2k

* clock buffer, slicers and loads
xbuf ckp ckn ck0 ck180 ckdiv one supply_clock 0 clkbuf
xeven inp inn ck0 q_even qb_even zero zero zero zero zero one supply_slicer 0 slicer
xodd inp inn ck180 q_odd qb_odd zero zero zero zero zero one supply_slicer 0 slicer
* level slicer clock pin and demux flip-flops
clevel0 ck0 0 1f
clevel1 ck180 0 1f
cff0 ck0 0 15f
cff1 ck180 0 15f
cdiv ckdiv 0 10f
xle 0 vdd q_even le INVx1_ASAP7_75t_R
xlbe 0 vdd qb_even lbe INVx1_ASAP7_75t_R
xlo 0 vdd q_odd lo INVx1_ASAP7_75t_R
xlbo 0 vdd qb_odd lbo INVx1_ASAP7_75t_R

.tran 0.5p 8808p

.control
run
meas tran current_clock avg i(vdd_clock) from=1n to=8n
meas tran current_slicer avg i(vdd_slicer) from=1n to=8n
let clock_current_ua = -current_clock*1e6
let slicer_current_ua = -current_slicer*1e6
print clock_current_ua slicer_current_ua
linearize v(q_even) v(q_odd) v(vdd)
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0
+ 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1
+ 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0
let correct = 0
let bits = 0
let k = 4
while k < 136
  let got = -1
  let index = floor((107.50e-12 + k*62.50e-12 + 110e-12)/0.5e-12 + 0.5)
  if k - 2*floor(k/2) eq 0
    let got = v(q_even)[index] gt v(vdd)[index]/2
  else
    let got = v(q_odd)[index] gt v(vdd)[index]/2
  end
  let correct = correct + (got eq sent[k])
  let bits = bits + 1
  let k = k + 1
end
let errors = bits - correct
print errors bits
.endc
.end
