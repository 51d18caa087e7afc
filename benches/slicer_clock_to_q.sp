* slicer clock to q, sensitivity, kickback and current

* The 2 and 10 mV slicers on ck0 and the 150 mV slicer on ck180 see an input that changes sign
* every cycle, half a period away from their own clock edge. A fourth slicer on ck180 holds 10 mV
* for the kickback figures. Inputs come through the CTLE's 420 Ohm loads, the clocks through the
* clkbuf, and each q and qb drives two demux flip-flops.
.param vcm={vdd-0.16}
.options klu
vdd vdd 0 {vdd}
vdd_clock supply_clock 0 {vdd}
vdd_150 supply_150 0 {vdd}

* clocks, 8 GHz through 50 Ohm with 15 ps edges, from B sources because a pulse source stops the
* step at every corner of every edge
bckp ckp_source 0 v = time < 100e-12 ? 0 : {vdd}*pwl(time - 100e-12 - 125e-12*floor((time - 100e-12)/125e-12),
+ 0,0, 18.75e-12,1, 62.5e-12,1, 81.25e-12,0, 125e-12,0)
bckn ckn_source 0 v = time < 162.5e-12 ? 0 : {vdd}*pwl(time - 162.5e-12 - 125e-12*floor((time - 162.5e-12)/125e-12),
+ 0,0, 18.75e-12,1, 62.5e-12,1, 81.25e-12,0, 125e-12,0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbuf ckp ckn ck0 ck180 ckdiv one supply_clock 0 clkbuf
xdivider ckdiv c4 c4b c4m c4mb vdd 0 div2

* codes and enable
vhigh high 0 {vdd}
vlow low 0 0
xone 0 vdd low one INVx1_ASAP7_75t_R
xzero 0 vdd high zero INVx1_ASAP7_75t_R

* 2 mV on ck0
bsign2 sign2 0 v = time < 170e-12 ? -1 : pwl(time - 170e-12 - 250e-12*floor((time - 170e-12)/250e-12),
+ 0,-1, 15e-12,1, 125e-12,1, 140e-12,-1, 250e-12,-1)
bp2 sp2 0 v = {vcm} + 0.001*v(sign2)
bn2 sn2 0 v = {vcm} - 0.001*v(sign2)
rp2 sp2 inp2 {420*rscale}
rn2 sn2 inn2 {420*rscale}
x2 inp2 inn2 ck0 q2 qb2 zero zero zero zero zero vdd 0 slicer
xla2 q2 0 la2 lab2 vdd 0 dff
xlb2 q2 0 lc2 lcb2 vdd 0 dff
xlc2 qb2 0 ld2 ldb2 vdd 0 dff
xld2 qb2 0 le2 leb2 vdd 0 dff

* 10 mV on ck0
bsign10 sign10 0 v = time < 170e-12 ? -1 : pwl(time - 170e-12 - 250e-12*floor((time - 170e-12)/250e-12),
+ 0,-1, 15e-12,1, 125e-12,1, 140e-12,-1, 250e-12,-1)
bp10 sp10 0 v = {vcm} + 0.005*v(sign10)
bn10 sn10 0 v = {vcm} - 0.005*v(sign10)
rp10 sp10 inp10 {420*rscale}
rn10 sn10 inn10 {420*rscale}
x10 inp10 inn10 ck0 q10 qb10 zero zero zero zero zero vdd 0 slicer
xla10 q10 0 la10 lab10 vdd 0 dff
xlb10 q10 0 lc10 lcb10 vdd 0 dff
xlc10 qb10 0 ld10 ldb10 vdd 0 dff
xld10 qb10 0 le10 leb10 vdd 0 dff

* 150 mV on ck180, with its own supply
bsign150 sign150 0 v = time < 232.5e-12 ? -1 : pwl(time - 232.5e-12 - 250e-12*floor((time - 232.5e-12)/250e-12),
+ 0,-1, 15e-12,1, 125e-12,1, 140e-12,-1, 250e-12,-1)
bp150 sp150 0 v = {vcm} + 0.075*v(sign150)
bn150 sn150 0 v = {vcm} - 0.075*v(sign150)
rp150 sp150 inp150 {420*rscale}
rn150 sn150 inn150 {420*rscale}
x150 inp150 inn150 ck180 q150 qb150 zero zero zero zero zero supply_150 0 slicer
xla150 q150 0 la150 lab150 vdd 0 dff
xlb150 q150 0 lc150 lcb150 vdd 0 dff
xlc150 qb150 0 ld150 ldb150 vdd 0 dff
xld150 qb150 0 le150 leb150 vdd 0 dff

* steady 10 mV on ck180 for kickback
vpk spk 0 {vcm+0.005}
vnk snk 0 {vcm-0.005}
rpk spk inpk {420*rscale}
rnk snk innk {420*rscale}
xk inpk innk ck180 qk qbk zero zero zero zero zero vdd 0 slicer
xlak qk 0 lak labk vdd 0 dff
xlbk qk 0 lck lcbk vdd 0 dff
xlck qbk 0 ldk ldbk vdd 0 dff
xldk qbk 0 lek lebk vdd 0 dff

* Start from zero instead of an operating point, which fails at the -20 C corners even with KLU.
* Every figure is taken after 475 ps, long after the start has settled. From there the inputs
* repeat every 250 ps, so one period of the pattern gives each edge once.
.ic v(q2)=0 v(qb2)={vdd} v(q10)=0 v(qb10)={vdd} v(q150)=0 v(qb150)={vdd} v(qk)=0 v(qbk)={vdd}
.tran 0.5p 0.76n 0 1p uic

* probes only
.save vdd ck0 ck180 q2 q10 q150 inpk innk spk snk vdd_150#branch

.control
run
let half = v(vdd)[0]/2

* clock to q from the slicer's own clock at mid-rail, worse of q rising and falling
let worst2 = 0
let worst10 = 0
let worst150 = 0
let edge = 1
while edge <= 2
  let from = 475p + (edge - 1)*125p
  meas tran tck0 when v(ck0)=$&half rise=1 from=$&from
  meas tran tck180 when v(ck180)=$&half rise=1 from=$&from
  meas tran tq2 when v(q2)=$&half cross=1 from=$&tck0
  meas tran tq10 when v(q10)=$&half cross=1 from=$&tck0
  meas tran tq150 when v(q150)=$&half cross=1 from=$&tck180
  let worst2 = max(worst2, tq2 - tck0)
  let worst10 = max(worst10, tq10 - tck0)
  let worst150 = max(worst150, tq150 - tck180)
  let edge = edge + 1
end
let ckq2_ps = worst2*1e12
let ckq10_ps = worst10*1e12
let ckq150_ps = worst150*1e12

meas tran current_150 avg i(vdd_150) from=475p to=725p
let kick_diff = (v(inpk)-v(innk))-(v(spk)-v(snk))
let kick_common = (v(inpk)+v(innk))/2-(v(spk)+v(snk))/2
meas tran kick_diff_max max kick_diff from=475p to=725p
meas tran kick_diff_min min kick_diff from=475p to=725p
meas tran kick_common_max max kick_common from=475p to=725p
meas tran kick_common_min min kick_common from=475p to=725p
let kickback_diff_mv = max(kick_diff_max, -kick_diff_min)*1e3
let kickback_common_mv = max(kick_common_max, -kick_common_min)*1e3
let slicer_current_ua = -current_150*1e6
print ckq2_ps ckq10_ps ckq150_ps kickback_diff_mv kickback_common_mv slicer_current_ua
.endc
.end
