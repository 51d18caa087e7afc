* the unit DAC with bit 0 switched by b1: a different circuit
.subckt dac out b1 b0 bias vss
xbit1 out b1 bias vss dac_unit2
Nsrc0 m0 bias vss vss nmos_lvt l=21n nfin=1
Nsw0 m0 b1 out vss nmos_lvt l=21n nfin=1
.ends
.subckt dac_unit2 out b bias vss
Nsrc node bias vss vss nmos_lvt l=21n nfin=2
Nsw out b node vss nmos_lvt l=21n nfin=2
Cw1 node vss {0.15f*wire_scale} m=1
.ends
