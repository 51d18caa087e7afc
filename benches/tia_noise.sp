TIA input-referred noise current to 12 GHz with the low-bias photodiode channel at its input

.include channel/photodiode.spice

vdd vdd 0 {vdd}
Ven en 0 {vdd}

* 150 uA of light, returned by a bench sink that stands in for the s2d offset DAC
Iph light 0 dc 150u ac 1
Xpd light in 0 photodiode_low
Isink in 0 dc 150u

Xtia in out en vdd 0 tia

* s2d follower gate and wiring
Cload out 0 4f

.control
* The channel's 1 kOhm section resistors are parts of its response model, not physical
* resistors, so their noise is switched off. The photodiode shot noise is not included.
alter r.xpd.rdrift noisy=0
alter r.xpd.rtail1 noisy=0
alter r.xpd.rtail2 noisy=0
alter r.xpd.rtail3 noisy=0

ac dec 100 1e6 12e9
let ijunction = 1e-3*(v(xpd.drift) + v(xpd.tail1) + v(xpd.tail2) + v(xpd.tail3))
let zt = mag(v(out)/ijunction)

noise v(out) Iph dec 100 1e6 12e9
setplot noise1
let density = onoise_spectrum/ac1.zt
let power = integ(density*density)
let in_rms_ua = sqrt(power[length(power) - 1])*1e6
echo "in_rms_ua = $&in_rms_ua"
let zt_dc_ohm = ac1.zt[0]
echo "zt_dc_ohm = $&zt_dc_ohm"
.endc
.end
