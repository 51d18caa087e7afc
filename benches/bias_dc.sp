* bias mirror outputs over the 0.2 to 0.45 V compliance range

Vdd vdd 0 {vdd}
Vss vss 0 0
Vsupply vdd_bias 0 {vdd}
Xon vss vdd vss en INVx1_ASAP7_75t_R

* reference, sensed by a 0 V source
Iref vdd refsense {0.35/(17.5k*rscale)}
Vrefsense refsense iref 0

* eight outputs into client diodes, ibias_vga swept by a source
X1 iref s2d vga flat1 flat2 boost1 boost2 mix slope ladder en vdd_bias vss bias
Vs2d s2d ds2d 0
Vflat1 flat1 dflat1 0
Vflat2 flat2 dflat2 0
Vboost1 boost1 dboost1 0
Vboost2 boost2 dboost2 0
Vmix mix dmix 0
Vslope slope dslope 0
Vladder ladder dladder 0
Ns2d ds2d ds2d vss vss nmos_lvt l=21n nfin=4
Nflat1 dflat1 dflat1 vss vss nmos_lvt l=21n nfin=4
Nflat2 dflat2 dflat2 vss vss nmos_lvt l=21n nfin=4
Nboost1 dboost1 dboost1 vss vss nmos_lvt l=21n nfin=4
Nboost2 dboost2 dboost2 vss vss nmos_lvt l=21n nfin=4
Nmix dmix dmix vss vss nmos_lvt l=21n nfin=4
Nslope dslope dslope vss vss nmos_lvt l=21n nfin=4
Nladder dladder dladder vss vss nmos_lvt l=21n nfin=4
Vpin vga 0 0.3

* idle copy, en low
Xoff vss vdd vdd enoff INVx1_ASAP7_75t_R
Vidle vdd_idle 0 {vdd}
Irefidle vdd irefidle {0.35/(17.5k*rscale)}
X2 irefidle i1 i2 i3 i4 i5 i6 i7 i8 i9 enoff vdd_idle vss bias
Vi1 i1 0 0.3
Vi2 i2 0 0.3
Vi3 i3 0 0.3
Vi4 i4 0 0.3
Vi5 i5 0 0.3
Vi6 i6 0 0.3
Vi7 i7 0 0.3
Vi8 i8 0 0.3
Vi9 i9 0 0.3

.control
op
let reference = i(vrefsense)
let diode_errors = vector(8)
let diode_errors[0] = i(vs2d) / reference - 1
let diode_errors[1] = i(vflat1) / reference - 1
let diode_errors[2] = i(vflat2) / reference - 1
let diode_errors[3] = i(vboost1) / reference - 1
let diode_errors[4] = i(vboost2) / reference - 1
let diode_errors[5] = i(vmix) / reference - 1
let diode_errors[6] = i(vslope) / reference - 1
let diode_errors[7] = i(vladder) / reference - 1
let diode_error_max_pct = 100 * vecmax(abs(diode_errors))
let diode_pin_v = v(ds2d)
let iref_ua = reference * 1e6
let supply_ua = -i(vsupply) * 1e6
let idle_supply_ua = -i(vidle) * 1e6
let idle_output_na = 1e9 * vecmax(abs(i(vi1)) + abs(i(vi2)) + abs(i(vi3)) + abs(i(vi4)) + abs(i(vi5)) + abs(i(vi6)) + abs(i(vi7)) + abs(i(vi8)) + abs(i(vi9)))
print iref_ua diode_pin_v diode_error_max_pct supply_ua idle_supply_ua idle_output_na
dc vpin 0.2 0.45 0.005
let reference = i(vrefsense)
let sweep_error = i(vpin) / reference - 1
let sweep_error_min_pct = 100 * vecmin(sweep_error)
let sweep_error_max_pct = 100 * vecmax(sweep_error)
meas dc out_020_ua find i(vpin) at=0.2
meas dc out_045_ua find i(vpin) at=0.45
let out_low_pin_ua = out_020_ua * 1e6
let out_high_pin_ua = out_045_ua * 1e6
print sweep_error_min_pct sweep_error_max_pct out_low_pin_ua out_high_pin_ua
.endc

.end
