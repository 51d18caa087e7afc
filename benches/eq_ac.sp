eq_ac: CTLE gain at DC and 8 GHz at every eighth weight code

.include ../spice/ctle.spice

* supply and input
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd-0.16}
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac 0.5 180

* enable and weight codes from kit inverters
Xen vss vdd vss en INVx1_ASAP7_75t_R
Xw0_0 vss vdd vdd w0_0 INVx1_ASAP7_75t_R
Xw0_1 vss vdd vdd w0_1 INVx1_ASAP7_75t_R
Xw0_2 vss vdd vdd w0_2 INVx1_ASAP7_75t_R
Xw0_3 vss vdd vdd w0_3 INVx1_ASAP7_75t_R
Xw0_4 vss vdd vdd w0_4 INVx1_ASAP7_75t_R
Xw0_5 vss vdd vdd w0_5 INVx1_ASAP7_75t_R
Xw8_0 vss vdd vdd w8_0 INVx1_ASAP7_75t_R
Xw8_1 vss vdd vdd w8_1 INVx1_ASAP7_75t_R
Xw8_2 vss vdd vdd w8_2 INVx1_ASAP7_75t_R
Xw8_3 vss vdd vss w8_3 INVx1_ASAP7_75t_R
Xw8_4 vss vdd vdd w8_4 INVx1_ASAP7_75t_R
Xw8_5 vss vdd vdd w8_5 INVx1_ASAP7_75t_R
Xw16_0 vss vdd vdd w16_0 INVx1_ASAP7_75t_R
Xw16_1 vss vdd vdd w16_1 INVx1_ASAP7_75t_R
Xw16_2 vss vdd vdd w16_2 INVx1_ASAP7_75t_R
Xw16_3 vss vdd vdd w16_3 INVx1_ASAP7_75t_R
Xw16_4 vss vdd vss w16_4 INVx1_ASAP7_75t_R
Xw16_5 vss vdd vdd w16_5 INVx1_ASAP7_75t_R
Xw24_0 vss vdd vdd w24_0 INVx1_ASAP7_75t_R
Xw24_1 vss vdd vdd w24_1 INVx1_ASAP7_75t_R
Xw24_2 vss vdd vdd w24_2 INVx1_ASAP7_75t_R
Xw24_3 vss vdd vss w24_3 INVx1_ASAP7_75t_R
Xw24_4 vss vdd vss w24_4 INVx1_ASAP7_75t_R
Xw24_5 vss vdd vdd w24_5 INVx1_ASAP7_75t_R
Xw32_0 vss vdd vdd w32_0 INVx1_ASAP7_75t_R
Xw32_1 vss vdd vdd w32_1 INVx1_ASAP7_75t_R
Xw32_2 vss vdd vdd w32_2 INVx1_ASAP7_75t_R
Xw32_3 vss vdd vdd w32_3 INVx1_ASAP7_75t_R
Xw32_4 vss vdd vdd w32_4 INVx1_ASAP7_75t_R
Xw32_5 vss vdd vss w32_5 INVx1_ASAP7_75t_R
Xw40_0 vss vdd vdd w40_0 INVx1_ASAP7_75t_R
Xw40_1 vss vdd vdd w40_1 INVx1_ASAP7_75t_R
Xw40_2 vss vdd vdd w40_2 INVx1_ASAP7_75t_R
Xw40_3 vss vdd vss w40_3 INVx1_ASAP7_75t_R
Xw40_4 vss vdd vdd w40_4 INVx1_ASAP7_75t_R
Xw40_5 vss vdd vss w40_5 INVx1_ASAP7_75t_R
Xw48_0 vss vdd vdd w48_0 INVx1_ASAP7_75t_R
Xw48_1 vss vdd vdd w48_1 INVx1_ASAP7_75t_R
Xw48_2 vss vdd vdd w48_2 INVx1_ASAP7_75t_R
Xw48_3 vss vdd vdd w48_3 INVx1_ASAP7_75t_R
Xw48_4 vss vdd vss w48_4 INVx1_ASAP7_75t_R
Xw48_5 vss vdd vss w48_5 INVx1_ASAP7_75t_R
Xw56_0 vss vdd vdd w56_0 INVx1_ASAP7_75t_R
Xw56_1 vss vdd vdd w56_1 INVx1_ASAP7_75t_R
Xw56_2 vss vdd vdd w56_2 INVx1_ASAP7_75t_R
Xw56_3 vss vdd vss w56_3 INVx1_ASAP7_75t_R
Xw56_4 vss vdd vss w56_4 INVx1_ASAP7_75t_R
Xw56_5 vss vdd vss w56_5 INVx1_ASAP7_75t_R
Xw63_0 vss vdd vss w63_0 INVx1_ASAP7_75t_R
Xw63_1 vss vdd vss w63_1 INVx1_ASAP7_75t_R
Xw63_2 vss vdd vss w63_2 INVx1_ASAP7_75t_R
Xw63_3 vss vdd vss w63_3 INVx1_ASAP7_75t_R
Xw63_4 vss vdd vss w63_4 INVx1_ASAP7_75t_R
Xw63_5 vss vdd vss w63_5 INVx1_ASAP7_75t_R

* one ctle a code, each with its own bias sources, 8 fF loads standing in for the comparators and a differential probe
X0 inp inn outp0 outn0 w0_5 w0_4 w0_3 w0_2 w0_1 w0_0 en b0_flat1 b0_flat2 b0_boost1 b0_boost2 b0_mix vdd vss ctle
Ib0_flat1 vdd b0_flat1 {0.35/(17.5k*rscale)}
Ib0_flat2 vdd b0_flat2 {0.35/(17.5k*rscale)}
Ib0_boost1 vdd b0_boost1 {0.35/(17.5k*rscale)}
Ib0_boost2 vdd b0_boost2 {0.35/(17.5k*rscale)}
Ib0_mix vdd b0_mix {0.35/(17.5k*rscale)}
Cl0p outp0 vss 8f
Cl0n outn0 vss 8f
Eprobe0 diff0 0 outp0 outn0 1
X8 inp inn outp8 outn8 w8_5 w8_4 w8_3 w8_2 w8_1 w8_0 en b8_flat1 b8_flat2 b8_boost1 b8_boost2 b8_mix vdd vss ctle
Ib8_flat1 vdd b8_flat1 {0.35/(17.5k*rscale)}
Ib8_flat2 vdd b8_flat2 {0.35/(17.5k*rscale)}
Ib8_boost1 vdd b8_boost1 {0.35/(17.5k*rscale)}
Ib8_boost2 vdd b8_boost2 {0.35/(17.5k*rscale)}
Ib8_mix vdd b8_mix {0.35/(17.5k*rscale)}
Cl8p outp8 vss 8f
Cl8n outn8 vss 8f
Eprobe8 diff8 0 outp8 outn8 1
X16 inp inn outp16 outn16 w16_5 w16_4 w16_3 w16_2 w16_1 w16_0 en b16_flat1 b16_flat2 b16_boost1 b16_boost2 b16_mix vdd vss ctle
Ib16_flat1 vdd b16_flat1 {0.35/(17.5k*rscale)}
Ib16_flat2 vdd b16_flat2 {0.35/(17.5k*rscale)}
Ib16_boost1 vdd b16_boost1 {0.35/(17.5k*rscale)}
Ib16_boost2 vdd b16_boost2 {0.35/(17.5k*rscale)}
Ib16_mix vdd b16_mix {0.35/(17.5k*rscale)}
Cl16p outp16 vss 8f
Cl16n outn16 vss 8f
Eprobe16 diff16 0 outp16 outn16 1
X24 inp inn outp24 outn24 w24_5 w24_4 w24_3 w24_2 w24_1 w24_0 en b24_flat1 b24_flat2 b24_boost1 b24_boost2 b24_mix vdd vss ctle
Ib24_flat1 vdd b24_flat1 {0.35/(17.5k*rscale)}
Ib24_flat2 vdd b24_flat2 {0.35/(17.5k*rscale)}
Ib24_boost1 vdd b24_boost1 {0.35/(17.5k*rscale)}
Ib24_boost2 vdd b24_boost2 {0.35/(17.5k*rscale)}
Ib24_mix vdd b24_mix {0.35/(17.5k*rscale)}
Cl24p outp24 vss 8f
Cl24n outn24 vss 8f
Eprobe24 diff24 0 outp24 outn24 1
X32 inp inn outp32 outn32 w32_5 w32_4 w32_3 w32_2 w32_1 w32_0 en b32_flat1 b32_flat2 b32_boost1 b32_boost2 b32_mix vdd vss ctle
Ib32_flat1 vdd b32_flat1 {0.35/(17.5k*rscale)}
Ib32_flat2 vdd b32_flat2 {0.35/(17.5k*rscale)}
Ib32_boost1 vdd b32_boost1 {0.35/(17.5k*rscale)}
Ib32_boost2 vdd b32_boost2 {0.35/(17.5k*rscale)}
Ib32_mix vdd b32_mix {0.35/(17.5k*rscale)}
Cl32p outp32 vss 8f
Cl32n outn32 vss 8f
Eprobe32 diff32 0 outp32 outn32 1
X40 inp inn outp40 outn40 w40_5 w40_4 w40_3 w40_2 w40_1 w40_0 en b40_flat1 b40_flat2 b40_boost1 b40_boost2 b40_mix vdd vss ctle
Ib40_flat1 vdd b40_flat1 {0.35/(17.5k*rscale)}
Ib40_flat2 vdd b40_flat2 {0.35/(17.5k*rscale)}
Ib40_boost1 vdd b40_boost1 {0.35/(17.5k*rscale)}
Ib40_boost2 vdd b40_boost2 {0.35/(17.5k*rscale)}
Ib40_mix vdd b40_mix {0.35/(17.5k*rscale)}
Cl40p outp40 vss 8f
Cl40n outn40 vss 8f
Eprobe40 diff40 0 outp40 outn40 1
X48 inp inn outp48 outn48 w48_5 w48_4 w48_3 w48_2 w48_1 w48_0 en b48_flat1 b48_flat2 b48_boost1 b48_boost2 b48_mix vdd vss ctle
Ib48_flat1 vdd b48_flat1 {0.35/(17.5k*rscale)}
Ib48_flat2 vdd b48_flat2 {0.35/(17.5k*rscale)}
Ib48_boost1 vdd b48_boost1 {0.35/(17.5k*rscale)}
Ib48_boost2 vdd b48_boost2 {0.35/(17.5k*rscale)}
Ib48_mix vdd b48_mix {0.35/(17.5k*rscale)}
Cl48p outp48 vss 8f
Cl48n outn48 vss 8f
Eprobe48 diff48 0 outp48 outn48 1
X56 inp inn outp56 outn56 w56_5 w56_4 w56_3 w56_2 w56_1 w56_0 en b56_flat1 b56_flat2 b56_boost1 b56_boost2 b56_mix vdd vss ctle
Ib56_flat1 vdd b56_flat1 {0.35/(17.5k*rscale)}
Ib56_flat2 vdd b56_flat2 {0.35/(17.5k*rscale)}
Ib56_boost1 vdd b56_boost1 {0.35/(17.5k*rscale)}
Ib56_boost2 vdd b56_boost2 {0.35/(17.5k*rscale)}
Ib56_mix vdd b56_mix {0.35/(17.5k*rscale)}
Cl56p outp56 vss 8f
Cl56n outn56 vss 8f
Eprobe56 diff56 0 outp56 outn56 1
X63 inp inn outp63 outn63 w63_5 w63_4 w63_3 w63_2 w63_1 w63_0 en b63_flat1 b63_flat2 b63_boost1 b63_boost2 b63_mix vdd vss ctle
Ib63_flat1 vdd b63_flat1 {0.35/(17.5k*rscale)}
Ib63_flat2 vdd b63_flat2 {0.35/(17.5k*rscale)}
Ib63_boost1 vdd b63_boost1 {0.35/(17.5k*rscale)}
Ib63_boost2 vdd b63_boost2 {0.35/(17.5k*rscale)}
Ib63_mix vdd b63_mix {0.35/(17.5k*rscale)}
Cl63p outp63 vss 8f
Cl63n outn63 vss 8f
Eprobe63 diff63 0 outp63 outn63 1

* Every vector is kept, because with only the measured ones saved the operating point
* of the OSDI devices fails to converge.
.save all
.ac dec 40 1e6 20e9

.meas ac dc0 find vdb(diff0) at=1e6
.meas ac dc8 find vdb(diff8) at=1e6
.meas ac dc16 find vdb(diff16) at=1e6
.meas ac dc24 find vdb(diff24) at=1e6
.meas ac dc32 find vdb(diff32) at=1e6
.meas ac dc40 find vdb(diff40) at=1e6
.meas ac dc48 find vdb(diff48) at=1e6
.meas ac dc56 find vdb(diff56) at=1e6
.meas ac dc63 find vdb(diff63) at=1e6
.meas ac hf0 find vdb(diff0) at=8e9
.meas ac hf8 find vdb(diff8) at=8e9
.meas ac hf16 find vdb(diff16) at=8e9
.meas ac hf24 find vdb(diff24) at=8e9
.meas ac hf32 find vdb(diff32) at=8e9
.meas ac hf40 find vdb(diff40) at=8e9
.meas ac hf48 find vdb(diff48) at=8e9
.meas ac hf56 find vdb(diff56) at=8e9
.meas ac hf63 find vdb(diff63) at=8e9
.meas ac boost0 param='hf0-dc0'
.meas ac boost8 param='hf8-dc8'
.meas ac boost16 param='hf16-dc16'
.meas ac boost24 param='hf24-dc24'
.meas ac boost32 param='hf32-dc32'
.meas ac boost40 param='hf40-dc40'
.meas ac boost48 param='hf48-dc48'
.meas ac boost56 param='hf56-dc56'
.meas ac boost63 param='hf63-dc63'
.meas ac boost_span_db param='boost63-boost0'
.meas ac flat_boost_db param='boost0'
.meas ac dc_spread_db param='max(max(max(max(max(max(max(max(dc0,dc8),dc16),dc24),dc32),dc40),dc48),dc56),dc63)-min(min(min(min(min(min(min(min(dc0,dc8),dc16),dc24),dc32),dc40),dc48),dc56),dc63)'

.end
