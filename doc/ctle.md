# CTLE

The equaliser sums a flat path and a boosted path in a segmented mix. Both paths are two CML stages in series, driven from the same input (inp/inn). The flat path uses two ctle_flat stages and the boosted path two ctle_boost stages. The mix, ctle_mix, combines the stage outputs into one pair of output loads. The slope loop sets the 6-bit weight code, and code 0 selects only the flat path while code 63 selects only the boosted path. The level above the leaves is spice/ctle.spice.

## Stages

ctle_flat and ctle_boost are the same cell except for the source network. Each has split tails of 400 uA at tt, mirrored 20x from its own 20 uA ibias diode, an slvt pair of 96 fins (about 4 uA a fin) and 400 Ohm loads, so the outputs sit 160 mV below vdd and can drive the next stage directly.

In ctle_boost the sources are joined by 1.33 kOhm, which sets gm Rs/2 near 4, with three series RC sections in parallel with it. This follows the multi-band source degeneration in "A 2-Gb/s, 850 nm Optical Receiver with a Bandwidth-Enhanced Photo-Diode in 0.18 um CMOS Technology", section 3.4.3. The zeros are spread over about a decade and a half, so the boost rises across the photodiode's diffusion tail instead of at one corner.

| Section | R (differential) | C (differential) | Zero |
|---|---|---|---|
| 1 | 2 kOhm | 160 fF | 0.5 GHz |
| 2 | 800 Ohm | 115 fF | 1.7 GHz |
| 3 | 150 Ohm | 190 fF | 5.6 GHz |

Every R and C follows rscale and cscale.

Note that ctle_flat is not undegenerated. It carries the same 1.33 kOhm between its sources, with no sections. An undegenerated stage has the full gm/Id spread over temperature and process, while the degenerated boost stage has only a fifth of it. We computed that the two paths would then drift about 1.5 dB a stage apart between tt and ss, which is the DC bulge that the segmented mix is meant to remove. With equal source resistors the two paths match at every corner. A 6 fF capacitor across the flat stage's resistor places a zero near 20 GHz. It cancels the parasitic poles of the flat path, so code 0 stays within 0.7 dB of flat at 8 GHz.

## Mix

ctle_mix has six binary-weighted segments (1 to 32 units). Each segment holds a flat pair on fp/fn and a boost pair on bp/bn, both with 4 slvt fins a unit. Each pair has its own tail of 8 fins a unit (32 uA a unit at tt). A local inverter makes the complement of each weight bit. Two 2-fin NMOS switches per tail either pass the mirror bias to its gate or ground it, so one tail conducts and the other is off. A segment's whole current moves from the flat pair to the boost pair. The total current (2.02 mA at tt) and the current density of every conducting pair are the same at every code. As a result the DC gain and the output common mode do not move with the code.

Without help the mix gain would be limited to gm/Id x 160 mV, about 2. A PMOS bleed (178 fins a side, mirrored from a 40 uA diode) supplies about 70 % of the tail current. The 420 Ohm loads then carry only the remainder and still drop 160 mV, and the mix gain is about 12 dB at tt. This compensates the roughly -6 dB of each stage.

## Bias and enable

Every cell sinks its own 20 uA ibias in a 5-fin nmos_lvt diode (4 uA a fin, the density of every tail). An NMOS switch on en passes the diode voltage to the mirror gates, and a pull-down on en's complement grounds them. With en low every tail and the bleed are off, and the outputs go to vdd.

| Port of ctle | Use |
|---|---|
| inp, inn | input, common mode vdd - 0.16 V |
| outp, outn | output to the slicers, common mode vdd - 0.16 V |
| weight5 ... weight0 | weight code, weight5 the MSB, 0 flat, 63 full boost |
| en | 1 = active |
| ibias_flat1, ibias_flat2, ibias_boost1, ibias_boost2, ibias_mix | 20 uA each, sourced into the pin |
| vdd, vss | supply |

## Results

The benches load each output with 8 fF in place of the two slicers, the slope detector and the level slicer. The gain figures are from inp/inn to outp/outn, and the boost of a code is its gain at 8 GHz less its own DC gain. ff_105c was run as well.

Figures from benches/eq_ac.sp:

| Corner | boost_span_db | flat_boost_db | dc_spread_db | DC gain (dB) | Boost at code 63 (dB) |
|---|---|---|---|---|---|
| tt_25c | 19.94 | -0.46 | 0.0001 | +0.15 | 19.48 |
| ss_105c | 17.84 | +0.24 | 0.0003 | -2.49 | 18.08 |
| ss_m20c | 19.84 | -0.22 | 0.0003 | +1.67 | 19.62 |
| ff_m20c | 20.60 | -0.63 | 0.0001 | +1.55 | 19.97 |
| ff_105c | 18.63 | -0.26 | 0.0001 | -2.90 | 18.37 |

The specification's limits are a boost span of at least 13 dB at both slow corners and a flat boost of at most 1.0 dB. The boost rises monotonically with the code. At ss_105c the boost is 5.6, 8.9, 11.3, 13.2, 14.8, 16.1, 17.2 and 18.1 dB at codes 8 to 63. Boost does not rise linearly in dB, because the two paths add as amplitudes.

Figures from benches/ctle_op.sp (supply current without the five 20 uA bias inputs) and benches/ctle_swing.sp (DC gain at 150 mV differential input, against the small-signal gain):

| Corner | Output common mode (V) | Stage common mode (V) | Supply (mA) | Supply with en low (uA) | Compression at 300 mVppd (dB) |
|---|---|---|---|---|---|
| tt_25c | 0.540 | 0.543 | 5.16 | 0.22 | -0.58 |
| ss_105c | 0.504 | 0.510 | 4.25 | 2.16 | -0.44 |
| ss_m20c | 0.510 | 0.512 | 4.18 | 0.02 | -0.64 |
| ff_m20c | 0.573 | 0.576 | 6.52 | 0.05 | -0.71 |
| ff_105c | 0.569 | 0.573 | 6.63 | 5.39 | -0.54 |

The output common mode and the supply current are the same at codes 0 and 63 to within 1 uV and 30 nA.

## Open points

- The DC gain is flat over the code to 0.0003 dB, but it moves with temperature, from -2.9 dB (hot) to +1.7 dB (cold). It is within 1 dB of 0 dB at tt only. Most of this drift comes from the mix, whose gain is gm R with the gm/Id of weak inversion. The gain loop takes it up through the VGA. Degenerating the mix segments would cut it roughly in half, but this needs about twice the load resistance, and at 0.665 V the bleed's output resistance already limits that.
- The 8 fF loads are only stand-ins. The slope detector's 72-fin input pairs add load at the output (R10 of the design review), so eq_ac should be rerun once those cells and the slicer are final.
- Every bench keeps `.save all`. With only the measured vectors saved, ngspice 45 fails to converge on the operating point with these OSDI devices ("Too many iterations without convergence").
- No transient run through the ctle has been made. The compression figure is from a DC sweep.
