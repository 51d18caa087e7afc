Front end idle: light stays on at 150 uA while tia, tia_ref and s2d are disabled and the trim is held

.include channel/photodiode.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* bias cell output, gated off with en
Iibias vdd ibias pwl(0 {0.35/(17.5k*rscale)} 1n {0.35/(17.5k*rscale)} 1.05n 0)

Iph light 0 dc 150u
Xpd light in 0 photodiode_low

* hold rises at 0.5 ns, en falls at 1 ns
Vholdn holdn 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
Venn enn 0 pwl(0 0 1n 0 1.05n {vdd})
Xen vss_k vdd enn en INVx1_ASAP7_75t_R
Xhold vss_k vdd holdn hold INVx1_ASAP7_75t_R
* controls, and the offset code that carries 150 uA: the DAC step follows iref, so 75 at tt, 90 at ss and 60 at ff
.param code={floor(75*rscale+0.5)}
.param b6={floor(code/64)} b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
V6 c6n 0 {vdd*(1-b6)}
V5 c5n 0 {vdd*(1-b5)}
V4 c4n 0 {vdd*(1-b4)}
V3 c3n 0 {vdd*(1-b3)}
V2 c2n 0 {vdd*(1-b2)}
V1 c1n 0 {vdd*(1-b1)}
V0 c0n 0 {vdd*(1-b0)}
Xc6 vss_k vdd c6n c6 INVx1_ASAP7_75t_R
Xc5 vss_k vdd c5n c5 INVx1_ASAP7_75t_R
Xc4 vss_k vdd c4n c4 INVx1_ASAP7_75t_R
Xc3 vss_k vdd c3n c3 INVx1_ASAP7_75t_R
Xc2 vss_k vdd c2n c2 INVx1_ASAP7_75t_R
Xc1 vss_k vdd c1n c1 INVx1_ASAP7_75t_R
Xc0 vss_k vdd c0n c0 INVx1_ASAP7_75t_R
Vvssk vss_k 0 0

Xtia in out en vdda 0 tia
Xref inref hold en vdda 0 tia_ref
Xs2d out inref outp outn in c6 c5 c4 c3 c2 c1 c0 hold en ibias vdda 0 s2d

Cloadp outp 0 4f
Cloadn outn 0 4f

.control
tran 2p 40n
meas tran active_ma avg i(vdda) from=0.1n to=0.4n
meas tran idle_ua avg i(vdda) from=30n to=40n
meas tran in_idle_max_v max v(in) from=1.1n to=40n
meas tran in_idle_end_v find v(in) at=40n
let active_current_ma = -active_ma*1000
let idle_current_ua = -idle_ua*1e6
echo "active_current_ma = $&active_current_ma"
echo "idle_current_ua = $&idle_current_ua"
.endc
.end
