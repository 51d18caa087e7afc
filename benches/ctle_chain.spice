* CTLE between its real neighbours: bias cell, VGA ahead and the lane's comparators behind

.include ../spice/ctle.spice
.include ctle_load.spice

* The lane runs the VGA at its top code at every corner (CODES in benches/lane.py)
.func lane_gain() {31}
.func code_bit(code, position) {floor(code/pow(2, position)) - 2*floor(code/pow(2, position + 1))}

* At ss_m20c the slicers in reset leave nodes that only leakage holds, and the operating point
* diverges. A 1 GOhm shunt on every node lets it converge and draws under 1 nA a node.
.options rshunt=1e9

.subckt ctle_chain srcp srcn vga_outp vga_outn outp outn
+ weight5 weight4 weight3 weight2 weight1 weight0 en vdd vss

* reference current and bias cell
Iref vdd iref {0.35/(17.5k*rscale)}
xbias iref ibias_s2d ibias_vga ibias_flat1 ibias_flat2 ibias_boost1 ibias_boost2 ibias_mix ibias_slope ibias_ladder en vdd vss bias
Ns2d ibias_s2d ibias_s2d vss vss nmos_lvt l=21n nfin=5 asej='8.91e-16*5 ' adej='8.91e-16*5 ' psej='9.3e-8*5 ' pdej='9.3e-8*5 '

* s2d-like source impedance
Rsrcp srcp vga_inp {250*rscale}
Rsrcn srcn vga_inn {250*rscale}

* gain code from kit inverters
Bgain4 gain_in4 vss v = v(vdd)*(1 - code_bit(lane_gain(), 4))
Bgain3 gain_in3 vss v = v(vdd)*(1 - code_bit(lane_gain(), 3))
Bgain2 gain_in2 vss v = v(vdd)*(1 - code_bit(lane_gain(), 2))
Bgain1 gain_in1 vss v = v(vdd)*(1 - code_bit(lane_gain(), 1))
Bgain0 gain_in0 vss v = v(vdd)*(1 - code_bit(lane_gain(), 0))
xgain4 vss vdd gain_in4 gain4 INVx1_ASAP7_75t_R
xgain3 vss vdd gain_in3 gain3 INVx1_ASAP7_75t_R
xgain2 vss vdd gain_in2 gain2 INVx1_ASAP7_75t_R
xgain1 vss vdd gain_in1 gain1 INVx1_ASAP7_75t_R
xgain0 vss vdd gain_in0 gain0 INVx1_ASAP7_75t_R

xvga vga_inp vga_inn vga_outp vga_outn gain4 gain3 gain2 gain1 gain0 en ibias_vga vdd vss vga
* the CTLE's supply current is read through Vctle
Vctle vdd vdd_ctle 0
xctle vga_outp vga_outn outp outn weight5 weight4 weight3 weight2 weight1 weight0 en
+ ibias_flat1 ibias_flat2 ibias_boost1 ibias_boost2 ibias_mix vdd_ctle vss ctle

* Slicer clocks held low (reset), their SR latches started on one side
xck vss vdd vdd ck_low INVx1_ASAP7_75t_R
xload outp outn ck_low ck_low ck_low ibias_slope ibias_ladder en vdd vss ctle_load
.nodeset v(xload.d0)=0 v(xload.d0b)=0.6 v(xload.d180)=0 v(xload.d180b)=0.6 v(xload.lv)=0 v(xload.lvb)=0.6

* wire loads between blocks
cw_vgap vga_outp vss {0.15f*wire_scale}
cw_vgan vga_outn vss {0.15f*wire_scale}
cw_outp outp vss {0.15f*wire_scale}
cw_outn outn vss {0.15f*wire_scale}
cw_bvga ibias_vga vss {0.15f*wire_scale}
cw_bf1 ibias_flat1 vss {0.15f*wire_scale}
cw_bf2 ibias_flat2 vss {0.15f*wire_scale}
cw_bb1 ibias_boost1 vss {0.15f*wire_scale}
cw_bb2 ibias_boost2 vss {0.15f*wire_scale}
cw_bmix ibias_mix vss {0.15f*wire_scale}
.ends ctle_chain
