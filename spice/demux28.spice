* 2:8 demux with its level branch, the 8 -> 4 -> 2 GHz dividers and the word clocks

.subckt demux28 d0 d180 lv ckdiv en data7 data6 data5 data4 data3 data2 data1 data0
+ level3 level2 level1 level0 clk_2g clk_500m ck_word vdd vss

* dividers, never gated
* qm of a div2 follows q by half an input period, so c4m is c4 delayed by 62.5 ps and c2m is
* c2 delayed by 125 ps.
xdiv4 ckdiv c4 c4b c4m c4mb vdd vss div2
* The 2 GHz divider runs on c4mb, which rises 62.5 ps before c4. Every 2 GHz phase moves
* with it, so the second rank samples nearer the middle of the first rank's outputs.
xdiv2 c4mb c2 c2b c2m c2mb vdd vss div2

* 500 MHz from a two-stage Johnson counter on c2, so its edges sit one flip-flop delay after c2's
xjohnson1 j2b c2 j1 j1b vdd vss dff
xjohnson2 j1 c2 j2 j2b vdd vss dff

* word clocks, through the same gate as the data clocks to match their delay
xout2g c2 vdd clk_2g vdd vss demux_ckgate
xout500m j2 vdd clk_500m vdd vss demux_ckgate
* ck_word is the Johnson counter's other output through the same gate, half a word from clk_500m
xoutword j2b vdd ck_word vdd vss demux_ckgate

* first rank at 4 GHz
* d0 changes shortly after a ck0 edge, so it is sampled on c4m and c4mb, half an 8 GHz period
* later. d180 is sampled on c4 and c4b for the same reason.
xgate_a c4m en ck_a vdd vss demux_ckgate
xgate_b c4b en ck_b vdd vss demux_ckgate
xgate_c c4mb en ck_c vdd vss demux_ckgate
xgate_e c4 en ck_e vdd vss demux_ckgate
xrank1_a d0 ck_a s_a s_ab vdd vss dff
xrank1_b d180 ck_b s_b s_bb vdd vss dff
xrank1_c d0 ck_c s_c s_cb vdd vss dff
xrank1_e d180 ck_e s_e s_eb vdd vss dff

* second rank at 2 GHz
* Each pair holds a d0 bit and the d180 bit after it. In time order the pairs are taken on
* ck_375, ck_0, ck_125 and ck_250, which is also the output clock.
xgate_0 c2 en ck_0 vdd vss demux_ckgate
xgate_250 c2b en ck_250 vdd vss demux_ckgate
xgate_125 c2m en ck_125 vdd vss demux_ckgate
xgate_375 c2mb en ck_375 vdd vss demux_ckgate
xrank2_c1 s_c ck_375 t_c1 t_c1b vdd vss dff
xrank2_e1 s_e ck_375 t_e1 t_e1b vdd vss dff
xrank2_a0 s_a ck_0 t_a0 t_a0b vdd vss dff
xrank2_b0 s_b ck_0 t_b0 t_b0b vdd vss dff
xrank2_c0 s_c ck_125 t_c0 t_c0b vdd vss dff
xrank2_e0 s_e ck_125 t_e0 t_e0b vdd vss dff
xrank2_a1 s_a ck_250 data6 data6b vdd vss dff
xrank2_b1 s_b ck_250 data7 data7b vdd vss dff

* output rank on ck_250
* The pair taken on ck_250 already changes on this edge, so it goes out without retiming and
* is the newest pair of the word.
xout0 t_c1 ck_250 data0 data0b vdd vss dff
xout1 t_e1 ck_250 data1 data1b vdd vss dff
xout2 t_a0 ck_250 data2 data2b vdd vss dff
xout3 t_b0 ck_250 data3 data3b vdd vss dff
xout4 t_c0 ck_250 data4 data4b vdd vss dff
xout5 t_e0 ck_250 data5 data5b vdd vss dff

* level branch
* The level slicer sits on ck0, so lv takes the d0 path on the same clocks: level0 to level3
* come out beside data0, data2, data4 and data6, the ck0 bits they were decided with.
xlrank1_a lv ck_a lv_a lv_ab vdd vss dff
xlrank1_c lv ck_c lv_c lv_cb vdd vss dff
xlrank2_c1 lv_c ck_375 lv_c1 lv_c1b vdd vss dff
xlrank2_a0 lv_a ck_0 lv_a0 lv_a0b vdd vss dff
xlrank2_c0 lv_c ck_125 lv_c0 lv_c0b vdd vss dff
xlrank2_a1 lv_a ck_250 level3 level3b vdd vss dff
xlout0 lv_c1 ck_250 level0 level0b vdd vss dff
xlout1 lv_a0 ck_250 level1 level1b vdd vss dff
xlout2 lv_c0 ck_250 level2 level2b vdd vss dff

* wire loads
cw_c4 c4 vss {0.15f*wire_scale}
cw_c4b c4b vss {0.15f*wire_scale}
cw_c4m c4m vss {0.15f*wire_scale}
cw_c4mb c4mb vss {0.15f*wire_scale}
cw_c2 c2 vss {0.15f*wire_scale}
cw_c2b c2b vss {0.15f*wire_scale}
cw_c2m c2m vss {0.15f*wire_scale}
cw_c2mb c2mb vss {0.15f*wire_scale}
cw_j1 j1 vss {0.15f*wire_scale}
cw_j2 j2 vss {0.15f*wire_scale}
cw_j2b j2b vss {0.15f*wire_scale}
cw_ck_a ck_a vss {0.15f*wire_scale}
cw_ck_b ck_b vss {0.15f*wire_scale}
cw_ck_c ck_c vss {0.15f*wire_scale}
cw_ck_e ck_e vss {0.15f*wire_scale}
cw_s_a s_a vss {0.15f*wire_scale}
cw_s_b s_b vss {0.15f*wire_scale}
cw_s_c s_c vss {0.15f*wire_scale}
cw_s_e s_e vss {0.15f*wire_scale}
cw_ck_0 ck_0 vss {0.15f*wire_scale}
cw_ck_250 ck_250 vss {0.15f*wire_scale}
cw_ck_125 ck_125 vss {0.15f*wire_scale}
cw_ck_375 ck_375 vss {0.15f*wire_scale}
cw_t_c1 t_c1 vss {0.15f*wire_scale}
cw_t_e1 t_e1 vss {0.15f*wire_scale}
cw_t_a0 t_a0 vss {0.15f*wire_scale}
cw_t_b0 t_b0 vss {0.15f*wire_scale}
cw_t_c0 t_c0 vss {0.15f*wire_scale}
cw_t_e0 t_e0 vss {0.15f*wire_scale}
cw_data0 data0 vss {0.15f*wire_scale}
cw_data1 data1 vss {0.15f*wire_scale}
cw_data2 data2 vss {0.15f*wire_scale}
cw_data3 data3 vss {0.15f*wire_scale}
cw_data4 data4 vss {0.15f*wire_scale}
cw_data5 data5 vss {0.15f*wire_scale}
cw_data6 data6 vss {0.15f*wire_scale}
cw_data7 data7 vss {0.15f*wire_scale}
cw_clk_2g clk_2g vss {0.15f*wire_scale}
cw_clk_500m clk_500m vss {0.15f*wire_scale}
cw_ck_word ck_word vss {0.15f*wire_scale}
cw_lv_a lv_a vss {0.15f*wire_scale}
cw_lv_c lv_c vss {0.15f*wire_scale}
cw_lv_c1 lv_c1 vss {0.15f*wire_scale}
cw_lv_a0 lv_a0 vss {0.15f*wire_scale}
cw_lv_c0 lv_c0 vss {0.15f*wire_scale}
cw_level0 level0 vss {0.15f*wire_scale}
cw_level1 level1 vss {0.15f*wire_scale}
cw_level2 level2 vss {0.15f*wire_scale}
cw_level3 level3 vss {0.15f*wire_scale}
.ends demux28
