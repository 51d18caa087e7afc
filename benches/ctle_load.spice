* Load of the CTLE output in block benches: the two data slicers, the level slicer, the reference
* ladder and the slope detector, as rx_afe connects them. Trims and sref sit at zero.
.subckt ctle_load inp inn ck0 ck180 ck_word ibias_slope ibias_ladder en vdd vss

* data slicers
xeven inp inn ck0 d0 d0b tlo tlo tlo tlo tlo vdd vss slicer
xodd inp inn ck180 d180 d180b tlo tlo tlo tlo tlo vdd vss slicer
xtrim vss vdd vdd tlo INVx1_ASAP7_75t_R

* level slicer, references and slope detector
xladder ibias_ladder vhp vhn vlp vln refp refn en vdd vss ref_ladder
xlevel inp inn refp refn ck0 lv lvb en vdd vss level_slicer
xslope inp inn vhp vhn vlp vln ck_word tlo tlo tlo tlo up en ibias_slope vdd vss slope_det

* wire loads
cw1 d0 vss {0.15f*wire_scale}
cw2 d180 vss {0.15f*wire_scale}
cw3 lv vss {0.15f*wire_scale}
cw4 vhp vss {0.15f*wire_scale}
cw5 vhn vss {0.15f*wire_scale}
cw6 vlp vss {0.15f*wire_scale}
cw7 vln vss {0.15f*wire_scale}
cw8 refp vss {0.15f*wire_scale}
cw9 refn vss {0.15f*wire_scale}
cw10 up vss {0.15f*wire_scale}
.ends ctle_load
