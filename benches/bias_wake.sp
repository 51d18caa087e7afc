* bias wake: en rises at 1 ns; time until ibias_s2d, ibias_vga and ibias_ladder are within 1 % of their settled currents

Vdd vdd 0 {vdd}
Vss vss 0 0
Venn enn 0 pwl(0 {vdd} 1n {vdd} 1.015n 0)
Xen vss vdd enn en INVx1_ASAP7_75t_R
Iref vdd iref {0.35/(17.5k*rscale)}

* every output into a 4-fin client diode, three of them through 0 V sense sources
X1 iref s2d vga flat1 flat2 boost1 boost2 mix slope ladder en vdd vss bias
Vs2d s2d ds2d 0
Vvga vga dvga 0
Vladder ladder dladder 0
Ns2d ds2d ds2d vss vss nmos_lvt l=21n nfin=4
Nvga dvga dvga vss vss nmos_lvt l=21n nfin=4
Nladder dladder dladder vss vss nmos_lvt l=21n nfin=4
Nflat1 flat1 flat1 vss vss nmos_lvt l=21n nfin=4
Nflat2 flat2 flat2 vss vss nmos_lvt l=21n nfin=4
Nboost1 boost1 boost1 vss vss nmos_lvt l=21n nfin=4
Nboost2 boost2 boost2 vss vss nmos_lvt l=21n nfin=4
Nmix mix mix vss vss nmos_lvt l=21n nfin=4
Nslope slope slope vss vss nmos_lvt l=21n nfin=4
.save i(vs2d) i(vvga) i(vladder) i(vdd)

.control
tran 10p 80n 0 20p
meas tran final_s2d avg i(vs2d) from=60n to=80n
meas tran final_vga avg i(vvga) from=60n to=80n
meas tran final_ladder avg i(vladder) from=60n to=80n
let err_s2d = abs(i(vs2d)/final_s2d - 1)
let err_vga = abs(i(vvga)/final_vga - 1)
let err_ladder = abs(i(vladder)/final_ladder - 1)
meas tran t_s2d when err_s2d=0.01 fall=last
meas tran t_vga when err_vga=0.01 fall=last
meas tran t_ladder when err_ladder=0.01 fall=last
let times = vector(3)
let times[0] = t_s2d
let times[1] = t_vga
let times[2] = t_ladder
let bias_wake_ns = (vecmax(times) - 1n)*1e9
* supply in idle, iref included (the reference side stays on)
let idle_supply_ua = -i(vdd)[0]*1e6
echo "bias_wake_ns = $&bias_wake_ns"
echo "idle_supply_ua = $&idle_supply_ua"
.endc
.end
