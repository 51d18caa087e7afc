* two-bit current DAC, drawn flat
.subckt dac out b1 b0 bias vss
Nsrc1 mid1 bias vss vss nmos_lvt l=21n nfin=2
Nsw1 out b1 mid1 vss nmos_lvt l=21n nfin=2
Nsrc0 mid0 bias vss vss nmos_lvt l=21n nfin=1
Nsw0 out b0 mid0 vss nmos_lvt l=21n nfin=1
Cw1 mid1 vss {0.15f*wire_scale} m=1
.ends
