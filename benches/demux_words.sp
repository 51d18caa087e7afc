* demux28 word check, driven by the real slicers and clkbuf
.include ../spice/demux28.spice
.param vcm={vdd-0.16}
.options klu

vsupply vdd 0 {vdd}
vclock supply_clock 0 {vdd}
vslicer supply_slicer 0 {vdd}
vdemux supply_demux 0 {vdd}

* 8 GHz clocks through 50 Ohm, 15 ps edges (10 to 90 %), crossing mid-rail at 109.4 ps. They are
* B sources because a pulse source stops the step at every corner of every edge.
bckp ckp_source 0 v = time < 100e-12 ? 0 : {vdd}*pwl(time - 100e-12 - 125e-12*floor((time - 100e-12)/125e-12),
+ 0,0, 18.75e-12,1, 62.5e-12,1, 81.25e-12,0, 125e-12,0)
bckn ckn_source 0 v = time < 162.5e-12 ? 0 : {vdd}*pwl(time - 162.5e-12 - 125e-12*floor((time - 162.5e-12)/125e-12),
+ 0,0, 18.75e-12,1, 62.5e-12,1, 81.25e-12,0, 125e-12,0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* en from a kit inverter: active to 7.5 ns, then idle
ven_b en_b 0 pwl(0 0 7.5n 0 7.52n {vdd})
xen vss vdd en_b en INVx1_ASAP7_75t_R
xzero vss vdd vdd zero INVx1_ASAP7_75t_R

* PRBS7 from the all-ones state on four levels with 15 ps edges on the clock crossings at the
* sources. data is the sign, and a bit is at +-225 mV where the PRBS7 64 bits later is a 1, so
* the level bits follow a pattern of their own. It reaches the slicers through the CTLE's
* 420 Ohm loads.
* begin generated sources
* written by tools/demux_words_pwl.py: 136 bits, +-75 and +-225 mV differential
bdatap datap common_p v = pwl(time,
+ 0.000e-12,-0.0375, 225.000e-12,-0.0375, 243.750e-12,-0.1125, 287.500e-12,-0.1125, 306.250e-12,-0.0375, 412.500e-12,-0.0375,
+ 431.250e-12,-0.1125, 475.000e-12,-0.1125, 493.750e-12,0.0375, 537.500e-12,0.0375, 556.250e-12,-0.0375, 600.000e-12,-0.0375,
+ 618.750e-12,-0.1125, 725.000e-12,-0.1125, 743.750e-12,-0.0375, 787.500e-12,-0.0375, 806.250e-12,-0.1125, 850.000e-12,-0.1125,
+ 868.750e-12,0.1125, 912.500e-12,0.1125, 931.250e-12,0.0375, 975.000e-12,0.0375, 993.750e-12,-0.1125, 1037.500e-12,-0.1125,
+ 1056.250e-12,-0.0375, 1100.000e-12,-0.0375, 1118.750e-12,-0.1125, 1225.000e-12,-0.1125, 1243.750e-12,0.0375, 1287.500e-12,0.0375,
+ 1306.250e-12,-0.1125, 1350.000e-12,-0.1125, 1368.750e-12,0.1125, 1412.500e-12,0.1125, 1431.250e-12,-0.1125, 1537.500e-12,-0.1125,
+ 1556.250e-12,-0.0375, 1600.000e-12,-0.0375, 1618.750e-12,0.1125, 1725.000e-12,0.1125, 1743.750e-12,0.0375, 1850.000e-12,0.0375,
+ 1868.750e-12,-0.0375, 1912.500e-12,-0.0375, 1931.250e-12,-0.1125, 1975.000e-12,-0.1125, 1993.750e-12,0.1125, 2037.500e-12,0.1125,
+ 2056.250e-12,-0.0375, 2100.000e-12,-0.0375, 2118.750e-12,-0.1125, 2162.500e-12,-0.1125, 2181.250e-12,-0.0375, 2225.000e-12,-0.0375,
+ 2243.750e-12,0.0375, 2287.500e-12,0.0375, 2306.250e-12,-0.1125, 2350.000e-12,-0.1125, 2368.750e-12,0.0375, 2412.500e-12,0.0375,
+ 2431.250e-12,0.1125, 2475.000e-12,0.1125, 2493.750e-12,-0.1125, 2600.000e-12,-0.1125, 2618.750e-12,0.0375, 2662.500e-12,0.0375,
+ 2681.250e-12,0.1125, 2787.500e-12,0.1125, 2806.250e-12,-0.1125, 2850.000e-12,-0.1125, 2868.750e-12,0.0375, 2912.500e-12,0.0375,
+ 2931.250e-12,-0.0375, 2975.000e-12,-0.0375, 2993.750e-12,0.1125, 3037.500e-12,0.1125, 3056.250e-12,-0.1125, 3100.000e-12,-0.1125,
+ 3118.750e-12,-0.0375, 3162.500e-12,-0.0375, 3181.250e-12,0.0375, 3225.000e-12,0.0375, 3243.750e-12,0.1125, 3287.500e-12,0.1125,
+ 3306.250e-12,0.0375, 3350.000e-12,0.0375, 3368.750e-12,0.1125, 3412.500e-12,0.1125, 3431.250e-12,0.0375, 3475.000e-12,0.0375,
+ 3493.750e-12,-0.1125, 3537.500e-12,-0.1125, 3556.250e-12,0.0375, 3600.000e-12,0.0375, 3618.750e-12,-0.1125, 3850.000e-12,-0.1125,
+ 3868.750e-12,0.1125, 4037.500e-12,0.1125, 4056.250e-12,-0.0375, 4225.000e-12,-0.0375, 4243.750e-12,0.0375, 4287.500e-12,0.0375,
+ 4306.250e-12,-0.0375, 4412.500e-12,-0.0375, 4431.250e-12,0.1125, 4475.000e-12,0.1125, 4493.750e-12,-0.0375, 4600.000e-12,-0.0375,
+ 4618.750e-12,0.0375, 4725.000e-12,0.0375, 4743.750e-12,-0.0375, 4787.500e-12,-0.0375, 4806.250e-12,0.1125, 4912.500e-12,0.1125,
+ 4931.250e-12,-0.0375, 4975.000e-12,-0.0375, 4993.750e-12,0.0375, 5037.500e-12,0.0375, 5056.250e-12,-0.0375, 5100.000e-12,-0.0375,
+ 5118.750e-12,0.0375, 5162.500e-12,0.0375, 5181.250e-12,0.1125, 5225.000e-12,0.1125, 5243.750e-12,-0.0375, 5287.500e-12,-0.0375,
+ 5306.250e-12,0.1125, 5350.000e-12,0.1125, 5368.750e-12,0.0375, 5537.500e-12,0.0375, 5556.250e-12,-0.1125, 5600.000e-12,-0.1125,
+ 5618.750e-12,0.1125, 5725.000e-12,0.1125, 5743.750e-12,-0.1125, 5787.500e-12,-0.1125, 5806.250e-12,-0.0375, 5912.500e-12,-0.0375,
+ 5931.250e-12,0.1125, 5975.000e-12,0.1125, 5993.750e-12,0.0375, 6037.500e-12,0.0375, 6056.250e-12,-0.0375, 6100.000e-12,-0.0375,
+ 6118.750e-12,0.0375, 6162.500e-12,0.0375, 6181.250e-12,-0.1125, 6225.000e-12,-0.1125, 6243.750e-12,-0.0375, 6287.500e-12,-0.0375,
+ 6306.250e-12,0.1125, 6350.000e-12,0.1125, 6368.750e-12,-0.1125, 6412.500e-12,-0.1125, 6431.250e-12,0.0375, 6537.500e-12,0.0375,
+ 6556.250e-12,0.1125, 6600.000e-12,0.1125, 6618.750e-12,-0.1125, 6662.500e-12,-0.1125, 6681.250e-12,0.1125, 6725.000e-12,0.1125,
+ 6743.750e-12,0.0375, 6787.500e-12,0.0375, 6806.250e-12,0.1125, 6850.000e-12,0.1125, 6868.750e-12,-0.0375, 6912.500e-12,-0.0375,
+ 6931.250e-12,-0.1125, 6975.000e-12,-0.1125, 6993.750e-12,0.0375, 7100.000e-12,0.0375, 7118.750e-12,-0.1125, 7225.000e-12,-0.1125,
+ 7243.750e-12,0.1125, 7287.500e-12,0.1125, 7306.250e-12,-0.1125, 7350.000e-12,-0.1125, 7368.750e-12,0.1125, 7412.500e-12,0.1125,
+ 7431.250e-12,-0.0375, 7475.000e-12,-0.0375, 7493.750e-12,0.1125, 7537.500e-12,0.1125, 7556.250e-12,-0.0375, 7600.000e-12,-0.0375,
+ 7618.750e-12,0.0375, 7787.500e-12,0.0375, 7806.250e-12,0.1125, 7975.000e-12,0.1125, 7993.750e-12,0.0375, 8037.500e-12,0.0375,
+ 8056.250e-12,-0.0375, 8162.500e-12,-0.0375, 8181.250e-12,-0.1125, 8225.000e-12,-0.1125, 8243.750e-12,-0.0375, 8350.000e-12,-0.0375,
+ 8368.750e-12,-0.1125, 8412.500e-12,-0.1125, 8431.250e-12,0.0375, 8475.000e-12,0.0375, 8493.750e-12,-0.0375, 8537.500e-12,-0.0375,
+ 8556.250e-12,-0.1125, 9556.250e-12,-0.1125
+ )
bdatan datan common_n v = pwl(time,
+ 0.000e-12,0.0375, 225.000e-12,0.0375, 243.750e-12,0.1125, 287.500e-12,0.1125, 306.250e-12,0.0375, 412.500e-12,0.0375,
+ 431.250e-12,0.1125, 475.000e-12,0.1125, 493.750e-12,-0.0375, 537.500e-12,-0.0375, 556.250e-12,0.0375, 600.000e-12,0.0375,
+ 618.750e-12,0.1125, 725.000e-12,0.1125, 743.750e-12,0.0375, 787.500e-12,0.0375, 806.250e-12,0.1125, 850.000e-12,0.1125,
+ 868.750e-12,-0.1125, 912.500e-12,-0.1125, 931.250e-12,-0.0375, 975.000e-12,-0.0375, 993.750e-12,0.1125, 1037.500e-12,0.1125,
+ 1056.250e-12,0.0375, 1100.000e-12,0.0375, 1118.750e-12,0.1125, 1225.000e-12,0.1125, 1243.750e-12,-0.0375, 1287.500e-12,-0.0375,
+ 1306.250e-12,0.1125, 1350.000e-12,0.1125, 1368.750e-12,-0.1125, 1412.500e-12,-0.1125, 1431.250e-12,0.1125, 1537.500e-12,0.1125,
+ 1556.250e-12,0.0375, 1600.000e-12,0.0375, 1618.750e-12,-0.1125, 1725.000e-12,-0.1125, 1743.750e-12,-0.0375, 1850.000e-12,-0.0375,
+ 1868.750e-12,0.0375, 1912.500e-12,0.0375, 1931.250e-12,0.1125, 1975.000e-12,0.1125, 1993.750e-12,-0.1125, 2037.500e-12,-0.1125,
+ 2056.250e-12,0.0375, 2100.000e-12,0.0375, 2118.750e-12,0.1125, 2162.500e-12,0.1125, 2181.250e-12,0.0375, 2225.000e-12,0.0375,
+ 2243.750e-12,-0.0375, 2287.500e-12,-0.0375, 2306.250e-12,0.1125, 2350.000e-12,0.1125, 2368.750e-12,-0.0375, 2412.500e-12,-0.0375,
+ 2431.250e-12,-0.1125, 2475.000e-12,-0.1125, 2493.750e-12,0.1125, 2600.000e-12,0.1125, 2618.750e-12,-0.0375, 2662.500e-12,-0.0375,
+ 2681.250e-12,-0.1125, 2787.500e-12,-0.1125, 2806.250e-12,0.1125, 2850.000e-12,0.1125, 2868.750e-12,-0.0375, 2912.500e-12,-0.0375,
+ 2931.250e-12,0.0375, 2975.000e-12,0.0375, 2993.750e-12,-0.1125, 3037.500e-12,-0.1125, 3056.250e-12,0.1125, 3100.000e-12,0.1125,
+ 3118.750e-12,0.0375, 3162.500e-12,0.0375, 3181.250e-12,-0.0375, 3225.000e-12,-0.0375, 3243.750e-12,-0.1125, 3287.500e-12,-0.1125,
+ 3306.250e-12,-0.0375, 3350.000e-12,-0.0375, 3368.750e-12,-0.1125, 3412.500e-12,-0.1125, 3431.250e-12,-0.0375, 3475.000e-12,-0.0375,
+ 3493.750e-12,0.1125, 3537.500e-12,0.1125, 3556.250e-12,-0.0375, 3600.000e-12,-0.0375, 3618.750e-12,0.1125, 3850.000e-12,0.1125,
+ 3868.750e-12,-0.1125, 4037.500e-12,-0.1125, 4056.250e-12,0.0375, 4225.000e-12,0.0375, 4243.750e-12,-0.0375, 4287.500e-12,-0.0375,
+ 4306.250e-12,0.0375, 4412.500e-12,0.0375, 4431.250e-12,-0.1125, 4475.000e-12,-0.1125, 4493.750e-12,0.0375, 4600.000e-12,0.0375,
+ 4618.750e-12,-0.0375, 4725.000e-12,-0.0375, 4743.750e-12,0.0375, 4787.500e-12,0.0375, 4806.250e-12,-0.1125, 4912.500e-12,-0.1125,
+ 4931.250e-12,0.0375, 4975.000e-12,0.0375, 4993.750e-12,-0.0375, 5037.500e-12,-0.0375, 5056.250e-12,0.0375, 5100.000e-12,0.0375,
+ 5118.750e-12,-0.0375, 5162.500e-12,-0.0375, 5181.250e-12,-0.1125, 5225.000e-12,-0.1125, 5243.750e-12,0.0375, 5287.500e-12,0.0375,
+ 5306.250e-12,-0.1125, 5350.000e-12,-0.1125, 5368.750e-12,-0.0375, 5537.500e-12,-0.0375, 5556.250e-12,0.1125, 5600.000e-12,0.1125,
+ 5618.750e-12,-0.1125, 5725.000e-12,-0.1125, 5743.750e-12,0.1125, 5787.500e-12,0.1125, 5806.250e-12,0.0375, 5912.500e-12,0.0375,
+ 5931.250e-12,-0.1125, 5975.000e-12,-0.1125, 5993.750e-12,-0.0375, 6037.500e-12,-0.0375, 6056.250e-12,0.0375, 6100.000e-12,0.0375,
+ 6118.750e-12,-0.0375, 6162.500e-12,-0.0375, 6181.250e-12,0.1125, 6225.000e-12,0.1125, 6243.750e-12,0.0375, 6287.500e-12,0.0375,
+ 6306.250e-12,-0.1125, 6350.000e-12,-0.1125, 6368.750e-12,0.1125, 6412.500e-12,0.1125, 6431.250e-12,-0.0375, 6537.500e-12,-0.0375,
+ 6556.250e-12,-0.1125, 6600.000e-12,-0.1125, 6618.750e-12,0.1125, 6662.500e-12,0.1125, 6681.250e-12,-0.1125, 6725.000e-12,-0.1125,
+ 6743.750e-12,-0.0375, 6787.500e-12,-0.0375, 6806.250e-12,-0.1125, 6850.000e-12,-0.1125, 6868.750e-12,0.0375, 6912.500e-12,0.0375,
+ 6931.250e-12,0.1125, 6975.000e-12,0.1125, 6993.750e-12,-0.0375, 7100.000e-12,-0.0375, 7118.750e-12,0.1125, 7225.000e-12,0.1125,
+ 7243.750e-12,-0.1125, 7287.500e-12,-0.1125, 7306.250e-12,0.1125, 7350.000e-12,0.1125, 7368.750e-12,-0.1125, 7412.500e-12,-0.1125,
+ 7431.250e-12,0.0375, 7475.000e-12,0.0375, 7493.750e-12,-0.1125, 7537.500e-12,-0.1125, 7556.250e-12,0.0375, 7600.000e-12,0.0375,
+ 7618.750e-12,-0.0375, 7787.500e-12,-0.0375, 7806.250e-12,-0.1125, 7975.000e-12,-0.1125, 7993.750e-12,-0.0375, 8037.500e-12,-0.0375,
+ 8056.250e-12,0.0375, 8162.500e-12,0.0375, 8181.250e-12,0.1125, 8225.000e-12,0.1125, 8243.750e-12,0.0375, 8350.000e-12,0.0375,
+ 8368.750e-12,0.1125, 8412.500e-12,0.1125, 8431.250e-12,-0.0375, 8475.000e-12,-0.0375, 8493.750e-12,0.0375, 8537.500e-12,0.0375,
+ 8556.250e-12,0.1125, 9556.250e-12,0.1125
+ )
* end generated sources
vcommon_p common_p 0 {vcm}
vcommon_n common_n 0 {vcm}
rctlep datap inp {420*rscale}
rctlen datan inn {420*rscale}
cw_inp inp 0 {0.15f*wire_scale}
cw_inn inn 0 {0.15f*wire_scale}

* Level target from ideal sources 75 mV either side of the CTLE output common mode, where the
* reference ladder will sit
vrefp refp 0 {vcm+0.075}
vrefn refn 0 {vcm-0.075}

* clock buffer, data slicers and the level slicer
xbuf ckp ckn ck0 ck180 ckdiv en supply_clock vss clkbuf
xeven inp inn ck0 d0 d0b zero zero zero zero zero supply_slicer vss slicer
xodd inp inn ck180 d180 d180b zero zero zero zero zero supply_slicer vss slicer
xlevel inp inn refp refn ck0 lv lvb en supply_slicer vss level_slicer
cw_ck0 ck0 0 {0.15f*wire_scale}
cw_ck180 ck180 0 {0.15f*wire_scale}
cw_ckdiv ckdiv 0 {0.15f*wire_scale}
cw_d0 d0 0 {0.15f*wire_scale}
cw_d180 d180 0 {0.15f*wire_scale}
cw_lv lv 0 {0.15f*wire_scale}
cw_lvb lvb 0 {0.15f*wire_scale}

x1 d0 d180 lv ckdiv en data7 data6 data5 data4 data3 data2 data1 data0
+ level3 level2 level1 level0 clk_2g clk_500m ck_word supply_demux vss demux28

* next stage: logic input pins
xl0 vss vdd data0 l0 INVx1_ASAP7_75t_R
xl1 vss vdd data1 l1 INVx1_ASAP7_75t_R
xl2 vss vdd data2 l2 INVx1_ASAP7_75t_R
xl3 vss vdd data3 l3 INVx1_ASAP7_75t_R
xl4 vss vdd data4 l4 INVx1_ASAP7_75t_R
xl5 vss vdd data5 l5 INVx1_ASAP7_75t_R
xl6 vss vdd data6 l6 INVx1_ASAP7_75t_R
xl7 vss vdd data7 l7 INVx1_ASAP7_75t_R
xl2g vss vdd clk_2g l2g INVx1_ASAP7_75t_R
xl500m vss vdd clk_500m l500m INVx1_ASAP7_75t_R
xlevel0 vss vdd level0 m0 INVx1_ASAP7_75t_R
xlevel1 vss vdd level1 m1 INVx1_ASAP7_75t_R
xlevel2 vss vdd level2 m2 INVx1_ASAP7_75t_R
xlevel3 vss vdd level3 m3 INVx1_ASAP7_75t_R
xckword vss vdd ck_word mword INVx1_ASAP7_75t_R
vground vss 0 0

* Start from zero as at power-up, with the slicers' latches set, because their operating point
* is metastable.
.ic v(d0)=0 v(d0b)={vdd} v(d180)=0 v(d180b)={vdd} v(lv)=0 v(lvb)={vdd}

* probes only
.save vdd clk_2g clk_500m ck_word data0 data1 data2 data3 data4 data5 data6 data7
+ level0 level1 level2 level3 d0 d180 lv vdemux#branch vslicer#branch vclock#branch
+ x1.s_a x1.s_b x1.s_c x1.s_e x1.t_a0 x1.t_b0 x1.t_c0 x1.t_e0 x1.t_c1 x1.t_e1
+ x1.lv_a x1.lv_c x1.lv_a0 x1.lv_c0 x1.lv_c1
+ x1.ck_a x1.ck_b x1.ck_c x1.ck_e x1.ck_0 x1.ck_125 x1.ck_250 x1.ck_375

.control
tran 1p 10n 0 4p uic
rusage totcputime
let half = v(vdd)[0]/2
let ui = 62.5e-12
let tclock = 109.375e-12

* expected serial pattern
let pattern = vector(136)*0
let state = 127
let b = 0
while b < 136
  let next = (floor(state/64) + floor(state/32)) % 2
  let state = (state*2 + next) % 128
  let pattern[b] = next
  let b = b + 1
end

* level bits: a 1 is a bit at +225 mV
let level_pattern = vector(136)*0
let b = 0
while b < 136
  let shifted = (b + 64) % 127
  let level_pattern[b] = pattern[b]*pattern[shifted]
  let b = b + 1
end

* words at clk_2g rising edges from 2 ns to 7.5 ns
let words = 0
let word_errors = 0
let bit_errors = 0
let first = -1
let start = -1
let latency = 0
let word = vector(8)*0
let level_word = vector(4)*0
let level_bits = 0
let level_errors = 0
let out_setup = 1
let out_hold = 1
let fall_to_data_max = 0
let fall_to_data_min = 1
let edge = 1
while edge <= 20
  let tw = 0
  meas tran tw when v(clk_2g)=$&half rise=$&edge
  if tw > 2e-9
  if tw < 7.5e-9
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
    let k = 0
    foreach out level0 level1 level2 level3
      meas tran level_out find v($out) at=$&tw
      let level_word[k] = level_out gt half
      let k = k + 1
    end
    let words = words + 1
    if first < 0
      let s = 0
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
        let bit_errors = bit_errors + 8
      end
    else
      let s = first + 8*(words - start)
      let top = s + 7
      let miss = 8*mean(abs(word - pattern[s,top]))
      if miss > 0
        let word_errors = word_errors + 1
        let bit_errors = bit_errors + miss
      end
    end
    * level[k] belongs to data[2k]
    if first >= 0
      let s = first + 8*(words - start)
      let k = 0
      while k < 4
        let index = s + 2*k
        let level_bits = level_bits + 1
        if level_word[k] ne level_pattern[index]
          let level_errors = level_errors + 1
        end
        let k = k + 1
      end
    end
  end
  end
  let edge = edge + 1
end
let bits = 8*words
let first_bit_odd = first % 2
let latency_ps = latency*1e12
let out_setup_ps = out_setup*1e12
let out_hold_ps = out_hold*1e12
let fall_to_data_min_ps = fall_to_data_min*1e12
let fall_to_data_max_ps = fall_to_data_max*1e12
echo "words = $&words"
echo "bits = $&bits"
echo "word_errors = $&word_errors"
echo "bit_errors = $&bit_errors"
echo "first_bit_odd = $&first_bit_odd"
echo "level_bits = $&level_bits"
echo "level_errors = $&level_errors"
echo "latency_ps = $&latency_ps"
echo "out_setup_ps = $&out_setup_ps"
echo "out_hold_ps = $&out_hold_ps"
echo "clk_2g_fall_to_data_min_ps = $&fall_to_data_min_ps"
echo "clk_2g_fall_to_data_max_ps = $&fall_to_data_max_ps"

* supply currents, active and idle
meas tran iactive avg i(vdemux) from=2n to=7.5n
meas tran iidle avg i(vdemux) from=8.5n to=10n
meas tran islicer avg i(vslicer) from=2n to=7.5n
meas tran iclock avg i(vclock) from=2n to=7.5n
meas tran iclock_idle avg i(vclock) from=8.5n to=10n
let idd_active_ma = -iactive*1e3
let idd_idle_ma = -iidle*1e3
let slicer_current_ma = -islicer*1e3
let clkbuf_current_ma = -iclock*1e3
let clkbuf_idle_ma = -iclock_idle*1e3
echo "idd_active_ma = $&idd_active_ma"
echo "idd_idle_ma = $&idd_idle_ma"
echo "slicer_current_ma = $&slicer_current_ma"
echo "clkbuf_current_ma = $&clkbuf_current_ma"
echo "clkbuf_idle_ma = $&clkbuf_idle_ma"

* word clocks keep running in idle
let t0 = 0
let t1 = 0
meas tran t0 when v(clk_2g)=$&half rise=1 from=7.6n
meas tran t1 when v(clk_2g)=$&half rise=4 from=7.6n
let idle_clk_2g_period_ps = (t1 - t0)/3*1e12
* one clk_500m period ends in idle
meas tran t0 when v(clk_500m)=$&half rise=1 from=5.6n
meas tran t1 when v(clk_500m)=$&half rise=2 from=5.6n
let idle_clk_500m_period_ps = (t1 - t0)*1e12
echo "idle_clk_2g_period_ps = $&idle_clk_2g_period_ps"
echo "idle_clk_500m_period_ps = $&idle_clk_500m_period_ps"

* clk_500m rising against the clk_2g rising edge before it
meas tran t1 when v(clk_500m)=$&half rise=2
let from = t1 - 500p
meas tran t0 when v(clk_2g)=$&half rise=LAST from=$&from to=$&t1
let clk_500m_lag_ps = (t1 - t0)*1e12
echo "clk_500m_lag_ps = $&clk_500m_lag_ps"

* ck_word rising against clk_500m rising and falling
meas tran t0 when v(clk_500m)=$&half rise=2
meas tran t1 when v(ck_word)=$&half rise=1 from=$&t0
meas tran t2 when v(clk_500m)=$&half fall=1 from=$&t0
let ck_word_after_clk_500m_ps = (t1 - t0)*1e12
let ck_word_skew_ps = (t1 - t2)*1e12
echo "ck_word_after_clk_500m_ps = $&ck_word_after_clk_500m_ps"
echo "ck_word_skew_ps = $&ck_word_skew_ps"

* each rank: time from the last d change to the ck pin edge, and from it to the next d change
* Pairs 19 to 27 are the level branch, ranks 1, 2 and 3 in turn.
set dnodes = ( d0 d180 d0 d180 x1.s_c x1.s_e x1.s_a x1.s_b x1.s_c x1.s_e x1.s_a x1.s_b x1.t_c1 x1.t_e1 x1.t_a0 x1.t_b0 x1.t_c0 x1.t_e0 lv lv x1.lv_c x1.lv_a x1.lv_c x1.lv_a x1.lv_c1 x1.lv_a0 x1.lv_c0 )
set cknodes = ( x1.ck_a x1.ck_b x1.ck_c x1.ck_e x1.ck_375 x1.ck_375 x1.ck_0 x1.ck_0 x1.ck_125 x1.ck_125 x1.ck_250 x1.ck_250 x1.ck_250 x1.ck_250 x1.ck_250 x1.ck_250 x1.ck_250 x1.ck_250 x1.ck_a x1.ck_c x1.ck_375 x1.ck_0 x1.ck_125 x1.ck_250 x1.ck_250 x1.ck_250 x1.ck_250 )
set ranks = ( 1 1 1 1 2 2 2 2 2 2 2 2 3 3 3 3 3 3 1 1 2 2 2 2 3 3 3 )
let level_setup = 1
let level_hold = 1
let setup1 = 1
let hold1 = 1
let setup2 = 1
let hold2 = 1
let setup3 = 1
let hold3 = 1
let pair = 1
while pair <= 27
  set dnode = $dnodes[$&pair]
  set cknode = $cknodes[$&pair]
  let rank = $ranks[$&pair]
  let window = 120p
  if rank = 2
    let window = 245p
  end
  if rank = 3
    let window = 495p
  end
  let tc = 0
  let from = 2e-9
  while from < 7e-9
    let tc = 1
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
    if pair > 18
      let level_setup = min(level_setup, ahead)
      let level_hold = min(level_hold, behind)
    else
      if rank = 1
        let setup1 = min(setup1, ahead)
        let hold1 = min(hold1, behind)
      end
      if rank = 2
        let setup2 = min(setup2, ahead)
        let hold2 = min(hold2, behind)
      end
      if rank = 3
        let setup3 = min(setup3, ahead)
        let hold3 = min(hold3, behind)
      end
    end
    let from = tc + 20p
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
let level_setup_window_ps = level_setup*1e12
let level_hold_window_ps = level_hold*1e12
echo "level_setup_window_ps = $&level_setup_window_ps"
echo "level_hold_window_ps = $&level_hold_window_ps"
.endc
.end
