* demux28 after a long idle: operating point with the data clocks parked and the inputs static
.include ../spice/demux28.spice
.options klu

vsupply vdd 0 {vdd}
vdemux supply_demux 0 {vdd}
vground vss 0 0

* In a long idle the parked flip-flops' dynamic nodes settle where their leakage balances, which
* is the operating point with every clock held. ckdiv is held low here, so the figure leaves out
* the dividers' switching current and shows what the parked data path draws.
vckdiv ckdiv 0 0
xen vss vdd vdd en INVx1_ASAP7_75t_R
vd0 d0 0 {vdd}
vd180 d180 0 0
vlv lv 0 {vdd}

x1 d0 d180 lv ckdiv en data7 data6 data5 data4 data3 data2 data1 data0
+ level3 level2 level1 level0 clk_2g clk_500m ck_word supply_demux vss demux28
xl0 vss vdd data0 l0 INVx1_ASAP7_75t_R
xl1 vss vdd data1 l1 INVx1_ASAP7_75t_R
xl2 vss vdd data2 l2 INVx1_ASAP7_75t_R
xl3 vss vdd data3 l3 INVx1_ASAP7_75t_R
xl4 vss vdd data4 l4 INVx1_ASAP7_75t_R
xl5 vss vdd data5 l5 INVx1_ASAP7_75t_R
xl6 vss vdd data6 l6 INVx1_ASAP7_75t_R
xl7 vss vdd data7 l7 INVx1_ASAP7_75t_R
xlevel0 vss vdd level0 m0 INVx1_ASAP7_75t_R
xlevel1 vss vdd level1 m1 INVx1_ASAP7_75t_R
xlevel2 vss vdd level2 m2 INVx1_ASAP7_75t_R
xlevel3 vss vdd level3 m3 INVx1_ASAP7_75t_R

.control
op
let idle_static_ua = -i(vdemux)*1e6
let worst = 0
foreach node x1.s_ab x1.s_bb x1.s_cb x1.s_eb x1.t_a0b x1.t_b0b x1.t_c0b x1.t_e0b x1.t_c1b x1.t_e1b x1.data0b x1.data5b x1.data6b x1.data7b x1.lv_ab x1.lv_cb x1.lv_c1b x1.lv_a0b x1.lv_c0b x1.level0b x1.level1b x1.level2b x1.level3b
  let level = v($node)/v(vdd)
  let worst = max(worst, min(level, 1 - level))
end
let parked_node_from_rail_pct = worst*100
print idle_static_ua parked_node_from_rail_pct
.endc
.end
