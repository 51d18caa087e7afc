* ctle: flat and boost paths combined by the weighted mix

.subckt ctle inp inn outp outn weight5 weight4 weight3 weight2 weight1 weight0 en
+ ibias_flat1 ibias_flat2 ibias_boost1 ibias_boost2 ibias_mix vdd vss

* flat path
Xflat1 inp inn flat1p flat1n en ibias_flat1 vdd vss ctle_flat
Xflat2 flat1p flat1n flatp flatn en ibias_flat2 vdd vss ctle_flat

* boost path
Xboost1 inp inn boost1p boost1n en ibias_boost1 vdd vss ctle_boost
Xboost2 boost1p boost1n boostp boostn en ibias_boost2 vdd vss ctle_boost

* weighted mix
Xmix flatp flatn boostp boostn outp outn weight5 weight4 weight3 weight2 weight1 weight0 en
+ ibias_mix vdd vss ctle_mix

* wire loads
Cw1 flat1p vss {0.15f*wire_scale}
Cw2 flat1n vss {0.15f*wire_scale}
Cw3 flatp vss {0.15f*wire_scale}
Cw4 flatn vss {0.15f*wire_scale}
Cw5 boost1p vss {0.15f*wire_scale}
Cw6 boost1n vss {0.15f*wire_scale}
Cw7 boostp vss {0.15f*wire_scale}
Cw8 boostn vss {0.15f*wire_scale}

.ends ctle
