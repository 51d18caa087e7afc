* Receive slice, TIA input to the 2 GHz data word
.subckt rx_afe in iref ckp ckn
+ offset_code6 offset_code5 offset_code4 offset_code3 offset_code2 offset_code1 offset_code0
+ gain4 gain3 gain2 gain1 gain0
+ weight5 weight4 weight3 weight2 weight1 weight0
+ trim_even4 trim_even3 trim_even2 trim_even1 trim_even0
+ trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0
+ en_bias en_fe en_eq en_clk hold
+ data7 data6 data5 data4 data3 data2 data1 data0 clk_2g clk_500m vdd vss

xfront in iref
+ offset_code6 offset_code5 offset_code4 offset_code3 offset_code2 offset_code1 offset_code0
+ gain4 gain3 gain2 gain1 gain0
+ weight5 weight4 weight3 weight2 weight1 weight0
+ en_bias en_fe en_eq hold ctle_outp ctle_outn vdd vss rx_front

* clocks and slicers
xclk ckp ckn ck0 ck180 ckdiv en_clk vdd vss clkbuf
xeven ctle_outp ctle_outn ck0 d0 d0b trim_even4 trim_even3 trim_even2 trim_even1 trim_even0 vdd vss slicer
xodd ctle_outp ctle_outn ck180 d180 d180b trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0 vdd vss slicer

* demux
xdemux d0 d180 ckdiv en_clk data7 data6 data5 data4 data3 data2 data1 data0 clk_2g clk_500m vdd vss demux28

* wire loads between blocks
cw_ctlep ctle_outp vss {0.15f*wire_scale}
cw_ctlen ctle_outn vss {0.15f*wire_scale}
cw_ck0 ck0 vss {0.15f*wire_scale}
cw_ck180 ck180 vss {0.15f*wire_scale}
cw_ckdiv ckdiv vss {0.15f*wire_scale}
cw_d0 d0 vss {0.15f*wire_scale}
cw_d0b d0b vss {0.15f*wire_scale}
cw_d180 d180 vss {0.15f*wire_scale}
cw_d180b d180b vss {0.15f*wire_scale}
.ends rx_afe

* Analog path, TIA input to the slicer inputs
.subckt rx_front in iref
+ offset_code6 offset_code5 offset_code4 offset_code3 offset_code2 offset_code1 offset_code0
+ gain4 gain3 gain2 gain1 gain0
+ weight5 weight4 weight3 weight2 weight1 weight0
+ en_bias en_fe en_eq hold ctle_outp ctle_outn vdd vss

* bias
xbias iref ibias_s2d ibias_vga ibias_flat1 ibias_flat2 ibias_boost1 ibias_boost2 ibias_mix ibias_slope ibias_ladder en_bias vdd vss bias

* front end
xtia in tia_out en_fe vdd vss tia
xref ref_out hold en_fe vdd vss tia_ref
xs2d tia_out ref_out s2d_outp s2d_outn in
+ offset_code6 offset_code5 offset_code4 offset_code3 offset_code2 offset_code1 offset_code0
+ hold en_fe ibias_s2d vdd vss s2d

* gain and equaliser
xvga s2d_outp s2d_outn vga_outp vga_outn gain4 gain3 gain2 gain1 gain0 en_eq ibias_vga vdd vss vga
xctle vga_outp vga_outn ctle_outp ctle_outn weight5 weight4 weight3 weight2 weight1 weight0 en_eq
+ ibias_flat1 ibias_flat2 ibias_boost1 ibias_boost2 ibias_mix vdd vss ctle

* wire loads between blocks
cw_tia tia_out vss {0.15f*wire_scale}
cw_ref ref_out vss {0.15f*wire_scale}
cw_s2dp s2d_outp vss {0.15f*wire_scale}
cw_s2dn s2d_outn vss {0.15f*wire_scale}
cw_vgap vga_outp vss {0.15f*wire_scale}
cw_vgan vga_outn vss {0.15f*wire_scale}
cw_bs2d ibias_s2d vss {0.15f*wire_scale}
cw_bvga ibias_vga vss {0.15f*wire_scale}
cw_bf1 ibias_flat1 vss {0.15f*wire_scale}
cw_bf2 ibias_flat2 vss {0.15f*wire_scale}
cw_bb1 ibias_boost1 vss {0.15f*wire_scale}
cw_bb2 ibias_boost2 vss {0.15f*wire_scale}
cw_bmix ibias_mix vss {0.15f*wire_scale}
.ends rx_front
