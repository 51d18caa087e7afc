* the DAC from one unit cell with its fin count as a parameter
.subckt dac out b1 b0 bias vss
xbit1 out b1 bias vss dac_bit nf=2
xbit0 out b0 bias vss dac_bit nf=1
.ends
.subckt dac_bit out b bias vss nf=1
Nsrc node bias vss vss nmos_lvt l=21n nfin=nf
Nsw out b node vss nmos_lvt l=21n nfin=nf
.ends
