Front end operating point and small-signal response: tia, tia_ref and s2d on the photodiode channel

.include channel/photodiode.spice

vdd vdd 0 {vdd}
Iibias vdd ibias {0.35/(17.5k*rscale)}

* low-bias photodiode channel
Iph light 0 dc 150u ac 1
Xpd light in 0 photodiode_low

* controls, and the offset code that carries 150 uA: the DAC step follows iref, so 75 at tt, 90 at ss and 60 at ff
.param code={floor(75*rscale+0.5)}
.param b6={floor(code/64)} b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
Vhi hi 0 {vdd}
Vlo lo 0 0
V6 c6n 0 {vdd*(1-b6)}
V5 c5n 0 {vdd*(1-b5)}
V4 c4n 0 {vdd*(1-b4)}
V3 c3n 0 {vdd*(1-b3)}
V2 c2n 0 {vdd*(1-b2)}
V1 c1n 0 {vdd*(1-b1)}
V0 c0n 0 {vdd*(1-b0)}
Xen vss_k vdd lo en INVx1_ASAP7_75t_R
Xhold vss_k vdd hi hold INVx1_ASAP7_75t_R
Xc6 vss_k vdd c6n c6 INVx1_ASAP7_75t_R
Xc5 vss_k vdd c5n c5 INVx1_ASAP7_75t_R
Xc4 vss_k vdd c4n c4 INVx1_ASAP7_75t_R
Xc3 vss_k vdd c3n c3 INVx1_ASAP7_75t_R
Xc2 vss_k vdd c2n c2 INVx1_ASAP7_75t_R
Xc1 vss_k vdd c1n c1 INVx1_ASAP7_75t_R
Xc0 vss_k vdd c0n c0 INVx1_ASAP7_75t_R
Vvssk vss_k 0 0

Xtia in out en vdd 0 tia
Xref inref hold en vdd 0 tia_ref
Xs2d out inref outp outn in c6 c5 c4 c3 c2 c1 c0 hold en ibias vdd 0 s2d

* VGA input stand-in
Cloadp outp 0 4f
Cloadn outn 0 4f

.control
op
let vcm = (v(outp) + v(outn))/2
let voff = (v(outp) - v(outn))*1000
print v(in) v(out) v(inref) v(xs2d.trim) v(xs2d.vtr) vcm voff v(xs2d.sp) v(xs2d.sr) v(xs2d.tail) v(ibias)
print i(vdd) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
ac dec 40 1e5 1e11
* responses to the current at the junction, so the photodiode's own roll-off is left out
let ijunction = 1e-3*(v(xpd.drift) + v(xpd.tail1) + v(xpd.tail2) + v(xpd.tail3))
let zt = mag(v(out)/ijunction)
let zd = mag((v(outp) - v(outn))/ijunction)
meas ac zt_ohm find zt at=1e8
meas ac s2d_ohm find zd at=1e8
let z3 = zt_ohm/sqrt(2)
meas ac bw_tia_hz when zt=z3 fall=1
let zd3 = s2d_ohm/sqrt(2)
meas ac bw_s2d_hz when zd=zd3 fall=1
meas ac f_loop_hz when zd=zd3 rise=1
.endc
.end
