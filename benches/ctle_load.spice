* Load of the CTLE output in block benches: the two data slicers, and stand-ins for the level slicer
* and the slope detector's preamps until those cells are built. The level slicer is a third slicer
* on ck0. Each preamp is a 72-fin pair with its own tail and loads, sized for a gain near 4.

* en is no longer used, because the slicers have no enable of their own. It stays in the port
* list so that the benches which instantiate this load need no change.
.subckt ctle_load inp inn ck0 ck180 en vdd vss

* data slicers, trims at zero
xeven inp inn ck0 d0 d0b tlo tlo tlo tlo tlo vdd vss slicer
xodd inp inn ck180 d180 d180b tlo tlo tlo tlo tlo vdd vss slicer
xtrim vss vdd vdd tlo INVx1_ASAP7_75t_R

* level slicer stand-in
xlevel inp inn ck0 lq lqb tlo tlo tlo tlo tlo vdd vss slicer

* preamp stand-ins, junctions by the rule of cells/nfet.sym
rpb vdd pbias {35k*rscale}
Npd pbias pbias vss vss nmos_lvt l=21n nfin=4 asej='8.91e-16*4 ' adej='8.91e-16*4 ' psej='9.3e-8*4 ' pdej='9.3e-8*4 '
Nupt uptail pbias vss vss nmos_lvt l=21n nfin=16 asej='8.91e-16*16 ' adej='8.91e-16*16 ' psej='9.3e-8*16 ' pdej='9.3e-8*16 '
Nupp upn inp uptail vss nmos_lvt l=21n nfin=72 asej='8.91e-16*72 ' adej='8.91e-16*72 ' psej='9.3e-8*72 ' pdej='9.3e-8*72 '
Nupn upp inn uptail vss nmos_lvt l=21n nfin=72 asej='8.91e-16*72 ' adej='8.91e-16*72 ' psej='9.3e-8*72 ' pdej='9.3e-8*72 '
rupp vdd upp {8k*rscale}
rupn vdd upn {8k*rscale}
Nlot lotail pbias vss vss nmos_lvt l=21n nfin=16 asej='8.91e-16*16 ' adej='8.91e-16*16 ' psej='9.3e-8*16 ' pdej='9.3e-8*16 '
Nlop lon inp lotail vss nmos_lvt l=21n nfin=72 asej='8.91e-16*72 ' adej='8.91e-16*72 ' psej='9.3e-8*72 ' pdej='9.3e-8*72 '
Nlon lop inn lotail vss nmos_lvt l=21n nfin=72 asej='8.91e-16*72 ' adej='8.91e-16*72 ' psej='9.3e-8*72 ' pdej='9.3e-8*72 '
rlop vdd lop {8k*rscale}
rlon vdd lon {8k*rscale}

* wire loads
cw1 d0 vss {0.15f*wire_scale}
cw2 d180 vss {0.15f*wire_scale}
cw3 lq vss {0.15f*wire_scale}
cw4 upp vss {0.15f*wire_scale}
cw5 upn vss {0.15f*wire_scale}
cw6 lop vss {0.15f*wire_scale}
cw7 lon vss {0.15f*wire_scale}
.ends ctle_load
