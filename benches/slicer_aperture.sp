* slicer aperture: sampling instant after the ck0 edge

* A differential step of 100 mVppd crosses zero at a different time in each of ten cycles. The
* sampling instant lies between the last step that still gives q = 1 and the first that gives
* q = 0, measured at the slicer pins against ck0 at mid-rail. A coarse run finds the bracket and
* a fine run steps by 1 ps from 1 ps before the bracket to 1 ps after it, so that a decision that
* differs between runs at the bracket's edge cannot leave the fine run without a change.
* The coarse run takes 2 ps steps, which move the sampling instant by up to 1 ps. If the fine run
* then finds no bracket, both runs are made again with a coarse run at 1 ps.
.param vcm={vdd-0.16}
.param swing=0.1
.param o0=0 o1=0 o2=0 o3=0 o4=0 o5=0 o6=0 o7=0 o8=0 o9=0
.options klu
vdd vdd 0 {vdd}

* clocks as in the lane: 8 GHz through 50 Ohm with 15 ps edges, into the clkbuf
* They are B sources, because a pulse source stops the step at every corner of every edge.
bckp ckp_source 0 v = time < 100e-12 ? 0 : {vdd}*pwl(time - 100e-12 - 125e-12*floor((time - 100e-12)/125e-12),
+ 0,0, 18.75e-12,1, 62.5e-12,1, 81.25e-12,0, 125e-12,0)
bckn ckn_source 0 v = time < 162.5e-12 ? 0 : {vdd}*pwl(time - 162.5e-12 - 125e-12*floor((time - 162.5e-12)/125e-12),
+ 0,0, 18.75e-12,1, 62.5e-12,1, 81.25e-12,0, 125e-12,0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbuf ckp ckn ck0 ck180 ckdiv one vdd 0 clkbuf
xdivider ckdiv c4 c4b c4m c4mb vdd 0 div2

* codes and enable
vhigh high 0 {vdd}
vlow low 0 0
xone 0 vdd low one INVx1_ASAP7_75t_R
xzero 0 vdd high zero INVx1_ASAP7_75t_R

* steps through the CTLE's 420 Ohm loads; the step of cycle n crosses zero near 484 ps + n x 125 ps + on
bstepp stepp 0 v = pwl(time,
+ 0,{vcm-swing/4}, {484.375p+o0-5p},{vcm-swing/4}, {484.375p+o0+5p},{vcm+swing/4}, {564.375p},{vcm+swing/4},
+ {574.375p},{vcm-swing/4}, {609.375p+o1-5p},{vcm-swing/4}, {609.375p+o1+5p},{vcm+swing/4}, {689.375p},{vcm+swing/4},
+ {699.375p},{vcm-swing/4}, {734.375p+o2-5p},{vcm-swing/4}, {734.375p+o2+5p},{vcm+swing/4}, {814.375p},{vcm+swing/4},
+ {824.375p},{vcm-swing/4}, {859.375p+o3-5p},{vcm-swing/4}, {859.375p+o3+5p},{vcm+swing/4}, {939.375p},{vcm+swing/4},
+ {949.375p},{vcm-swing/4}, {984.375p+o4-5p},{vcm-swing/4}, {984.375p+o4+5p},{vcm+swing/4}, {1064.375p},{vcm+swing/4},
+ {1074.375p},{vcm-swing/4}, {1109.375p+o5-5p},{vcm-swing/4}, {1109.375p+o5+5p},{vcm+swing/4}, {1189.375p},{vcm+swing/4},
+ {1199.375p},{vcm-swing/4}, {1234.375p+o6-5p},{vcm-swing/4}, {1234.375p+o6+5p},{vcm+swing/4}, {1314.375p},{vcm+swing/4},
+ {1324.375p},{vcm-swing/4}, {1359.375p+o7-5p},{vcm-swing/4}, {1359.375p+o7+5p},{vcm+swing/4}, {1439.375p},{vcm+swing/4},
+ {1449.375p},{vcm-swing/4}, {1484.375p+o8-5p},{vcm-swing/4}, {1484.375p+o8+5p},{vcm+swing/4}, {1564.375p},{vcm+swing/4},
+ {1574.375p},{vcm-swing/4}, {1609.375p+o9-5p},{vcm-swing/4}, {1609.375p+o9+5p},{vcm+swing/4}, {1689.375p},{vcm+swing/4},
+ {1699.375p},{vcm-swing/4}
+ )
bstepn stepn 0 v = pwl(time,
+ 0,{vcm+swing/4}, {484.375p+o0-5p},{vcm+swing/4}, {484.375p+o0+5p},{vcm-swing/4}, {564.375p},{vcm-swing/4},
+ {574.375p},{vcm+swing/4}, {609.375p+o1-5p},{vcm+swing/4}, {609.375p+o1+5p},{vcm-swing/4}, {689.375p},{vcm-swing/4},
+ {699.375p},{vcm+swing/4}, {734.375p+o2-5p},{vcm+swing/4}, {734.375p+o2+5p},{vcm-swing/4}, {814.375p},{vcm-swing/4},
+ {824.375p},{vcm+swing/4}, {859.375p+o3-5p},{vcm+swing/4}, {859.375p+o3+5p},{vcm-swing/4}, {939.375p},{vcm-swing/4},
+ {949.375p},{vcm+swing/4}, {984.375p+o4-5p},{vcm+swing/4}, {984.375p+o4+5p},{vcm-swing/4}, {1064.375p},{vcm-swing/4},
+ {1074.375p},{vcm+swing/4}, {1109.375p+o5-5p},{vcm+swing/4}, {1109.375p+o5+5p},{vcm-swing/4}, {1189.375p},{vcm-swing/4},
+ {1199.375p},{vcm+swing/4}, {1234.375p+o6-5p},{vcm+swing/4}, {1234.375p+o6+5p},{vcm-swing/4}, {1314.375p},{vcm-swing/4},
+ {1324.375p},{vcm+swing/4}, {1359.375p+o7-5p},{vcm+swing/4}, {1359.375p+o7+5p},{vcm-swing/4}, {1439.375p},{vcm-swing/4},
+ {1449.375p},{vcm+swing/4}, {1484.375p+o8-5p},{vcm+swing/4}, {1484.375p+o8+5p},{vcm-swing/4}, {1564.375p},{vcm-swing/4},
+ {1574.375p},{vcm+swing/4}, {1609.375p+o9-5p},{vcm+swing/4}, {1609.375p+o9+5p},{vcm-swing/4}, {1689.375p},{vcm-swing/4},
+ {1699.375p},{vcm+swing/4}
+ )
rinp stepp inp {420*rscale}
rinn stepn inn {420*rscale}

* slicer under test, the level slicer's load on ck0 and the odd slicer on ck180
xeven inp inn ck0 q qb zero zero zero zero zero vdd 0 slicer
xlevel inp inn ck0 level levelb zero zero zero zero zero vdd 0 slicer
xodd inp inn ck180 odd oddb zero zero zero zero zero vdd 0 slicer
xla q 0 la lab vdd 0 dff
xlb q 0 lc lcb vdd 0 dff
xlc qb 0 ld ldb vdd 0 dff
xld qb 0 le leb vdd 0 dff

* wire loads between blocks, as rx_afe has them
cw_inp inp 0 {0.15f*wire_scale}
cw_inn inn 0 {0.15f*wire_scale}
cw_ck0 ck0 0 {0.15f*wire_scale}
cw_ck180 ck180 0 {0.15f*wire_scale}
cw_ckdiv ckdiv 0 {0.15f*wire_scale}
cw_q q 0 {0.15f*wire_scale}
cw_qb qb 0 {0.15f*wire_scale}
.ic v(q)=0 v(qb)={vdd} v(level)=0 v(levelb)={vdd} v(odd)=0 v(oddb)={vdd}

* probes only
.save vdd ck0 inp inn q

.control
set names = ( o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 )
let offsets = vector(10)
let crossings = vector(10)
let decisions = vector(10)
let base = -5p
let step = 7p
let pass = 1
let coarse_step = 2p
let coarse_retries = 0
while pass <= 2
  let k = 0
  while k < 10
    let offsets[k] = base + k*step
    let index = k + 1
    set name = $names[$&index]
    let value = offsets[k]
    alterparam $name = $&value
    let k = k + 1
  end
  reset
  let largest = 1p
  if pass = 1
    let largest = coarse_step
  end
  tran 0.5p 1.75n 0 $&largest uic
  let half = v(vdd)[0]/2
  let diff = v(inp) - v(inn)
  let k = 0
  while k < 10
    let edge = 484.375p + k*125p
    let from = edge - 20p
    let late = edge + 110p
    let tck = 1
    let tx = -1
    meas tran tck when v(ck0)=$&half rise=1 from=$&from
    meas tran tx when diff=0 rise=1 from=$&from
    meas tran qlevel find v(q) at=$&late
    let crossings[k] = tx - tck
    let decisions[k] = qlevel gt half
    let k = k + 1
  end

  * first cycle whose step came too late to be seen
  let first = -1
  let k = 9
  while k >= 0
    if decisions[k] < 0.5
      let first = k
    end
    if decisions[k] > 0.5
      let k = 0
    end
    let k = k - 1
  end
  let retry = 0
  if first < 1
    if pass = 2
      if coarse_step > 1.5p
        let retry = 1
      end
    end
    if retry < 1
      echo "no bracket in pass $&pass"
      quit 1
    end
  end
  if retry > 0
    let coarse_step = 1p
    let coarse_retries = coarse_retries + 1
    let base = -5p
    let step = 7p
    let pass = 1
  else
    let before = first - 1
    let aperture = (crossings[before] + crossings[first])/2
    let base = offsets[before] - 1p
    let step = 1p
    let pass = pass + 1
  end
end
let aperture_ps = aperture*1e12
echo "aperture_ps = $&aperture_ps"
echo "coarse_retries = $&coarse_retries"
.endc
.end
