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

ctle_mix has six binary-weighted segments (1 to 32 units). Each segment has one tail of 8 lvt fins a unit (32 uA a unit at tt), a flat pair on fp/fn and a boost pair on bp/bn of 4 slvt fins a unit each, and two slvt switches of 4 fins a unit between the tail's drain and the two pairs' sources. The tail gates sit on the bias node at every code, and the weight bit only decides which switch conducts. A segment's whole current therefore moves from the flat pair to the boost pair, the total current (2.02 mA at tt) and the current density of every conducting pair are the same at every code, and neither the DC gain nor the output common mode moves with the code.

A code step must not disturb the output common mode, because the slope loop steps the code while data is running. Two things can take current away from the loads during a step. If both switches of a segment are off for a moment, the tail's current has no path. If the incoming switch closes quickly, the idle pair's source node (about 0.25 V above its working level) discharges through the tail in a few picoseconds, and that charge is missing at the outputs. Each switch is therefore driven by its own rvt inverter with two pull-up fins in series against four pull-down fins in series. In segment 5 at ss_105c a switch's gate rises over 420 ps (10 to 90 %) and the other's falls over 490 ps, so the two switches always overlap and the idle node discharges gently. The weight bit drives the flat switch's inverter and, through a small local inverter, the boost switch's inverter. The drivers have no feedback, because a cross-coupled version left the lane without an operating point under KLU (see the design failures).

A 200 fF capacitor on the bias node keeps the tail gates still while segments switch. From code 31 to 32 at ss_105c the bias node moves by 0.6 mV.

Without help the mix gain would be limited to gm/Id x 160 mV, about 2. A PMOS bleed (178 fins a side, mirrored from a 40 uA diode) supplies about 70 % of the tail current. The 420 Ohm loads then carry only the remainder and still drop 160 mV, and the mix gain is about 12 dB at tt. This compensates the roughly -6 dB of each stage.

## Bias and enable

Every cell sinks its own 20 uA ibias in a 5-fin nmos_lvt diode (4 uA a fin, the density of every tail). An NMOS switch on en passes the diode voltage to the mirror gates, and a pull-down on en's complement grounds them. With en low every tail and the bleed are off, and the outputs go to vdd. The mix's bias node charges its 200 fF from the 20 uA input in about 3 ns after en rises.

| Port of ctle | Use |
|---|---|
| inp, inn | input, common mode vdd - 0.16 V |
| outp, outn | output to the slicers, common mode vdd - 0.16 V |
| weight5 ... weight0 | weight code, weight5 the MSB, 0 flat, 63 full boost |
| en | 1 = active |
| ibias_flat1, ibias_flat2, ibias_boost1, ibias_boost2, ibias_mix | 20 uA each, sourced into the pin |
| vdd, vss | supply |

## Benches

Every CTLE bench places the CTLE between its real neighbours through benches/ctle_chain.spice. The bias cell feeds every block from the bench's iref, the VGA runs at its top gain code, as the lane does at every corner (CODES in benches/lane.py), behind a 250 Ohm source a side like the s2d, and ctle_load (the two data slicers, the level slicer and the slope detector's preamp stand-ins) loads the output. The slicer clocks are held low. Gains are taken from the VGA output to the CTLE output, so the VGA's own response drops out.

| Bench | What it runs | Figures |
|---|---|---|
| eq_ac | AC at codes 0, 8, ... 56 and 63 | boost_span_db (code 63's 8 GHz gain over its own DC gain), flat_boost_db (the same for code 0), dc_gain_db (code 0), dc_spread_db, path_delay_ui |
| ctle_step | one transient a step, 7/8, 15/16, 31/32 and 47/48 in both directions, codes from kit inverters | cm_step_mv, the largest distance of the output common mode from its level before the step, over 0.5 ns after it |
| ctle_swing | DC sweep at codes 0 and 63 | linear_swing_mvppd, the output swing at which the CTLE's large-signal gain is 1 dB below its small-signal gain |
| ctle_op | operating point at codes 0 and 63 and with en low | common modes, supply current of the CTLE alone |

The path delay is the phase difference of the flat path and the boost path at the mix inputs at 8 GHz, divided by 2 pi x 8 GHz and taken as a magnitude. The boost path carries its zeros' own phase as well, so this is the misalignment that the mix sees at the Nyquist frequency rather than a pure delay.

## Results

Figures from the benches above, run by `signoff sim signoff/rx.toml BENCH --corner C` on the steered mix:

| Corner | boost_span_db | flat_boost_db | dc_gain_db | path_delay_ui | cm_step_mv | linear_swing_mvppd |
|---|---|---|---|---|---|---|
| tt_25c | 17.67 | -0.93 | -0.06 | 0.136 | 15.7 | 363 |
| ss_105c | 16.20 | +0.31 | -2.80 | 0.209 | 14.5 | 303 |
| ss_m20c | 17.37 | -0.35 | +1.17 | 0.221 | 19.3 | 404 |
| ff_105c | 17.24 | -0.87 | -2.75 | 0.038 | 10.7 | 278 |
| ff_m20c | 18.40 | -1.52 | +1.45 | 0.026 | 15.8 | 388 |

| Row | Limit | Met at |
|---|---|---|
| eq_boost_span (specification) | at least 13 dB at both slow corners | both |
| eq_flat (specification) | at most 1.0 dB | all five |
| eq_flat_droop | -1 to +1 dB | all but ff_m20c (pending) |
| eq_dc_gain | -1 to +1 dB | tt_25c only (pending) |
| eq_path_delay | at most 0.05 UI | ff_105c and ff_m20c (pending) |
| ctle_code_step | at most 20 mV | all five |
| ctle_linear_swing | at least 400 mVppd | ss_m20c only (pending) |

The same benches on the former mix, whose tail gates were switched, gave a step of 150 to 167 mV at every corner (159.1 mV at tt_25c). Its DC gain was 0.19 to 0.31 dB higher, its other AC figures were within 0.1 dB of these and its linear swing 2 to 7 mVppd lower. The steered mix loses that bit of DC gain because the switches sit between the tails and the pairs, so the tails run with less drain voltage and carry about 1 % less current.

Figures from ctle_op (supply current without the five 20 uA bias inputs):

| Corner | Output common mode (V) | Stage common mode (V) | Supply (mA) | Supply with en low (uA) |
|---|---|---|---|---|
| tt_25c | 0.546 | 0.542 | 5.13 | 0.32 |
| ss_105c | 0.513 | 0.509 | 4.22 | 1.73 |
| ss_m20c | 0.520 | 0.516 | 4.04 | 0.16 |
| ff_105c | 0.572 | 0.567 | 6.84 | 4.10 |
| ff_m20c | 0.578 | 0.574 | 6.54 | 0.21 |

The output common mode and the supply current are the same at codes 0 and 63 to within 1 uV and 30 nA.

### Analog path in the lane

The eye of the analog path alone comes from `python3 benches/lane.py --front GAIN,WEIGHT --corner C` (127 bits). The steered mix's slightly lower DC gain cost up to 7 mV of eye at the lane's codes, and one more VGA gain code gives it back. With the former mix the run found no operating point at ff_m20c.

| Corner | Lane codes (gain, weight) | Former mix (mVppd, UI) | Steered mix (mVppd, UI) | Restoring codes | Steered mix at those codes (mVppd, UI) |
|---|---|---|---|---|---|
| tt_25c | 12, 40 | 319.7, 0.714 | 313.5, 0.698 | 13, 40 | 326.0, 0.714 |
| ss_105c | 14, 44 | 142.8, 0.635 | 139.9, 0.651 | 15, 44 | 144.5, 0.651 |
| ss_m20c | 10, 44 | 433.7, 0.683 | 427.0, 0.667 | 11, 44 | 439.4, 0.683 |
| ff_105c | 24, 40 | 175.8, 0.698 | 172.5, 0.698 | 25, 40 | 179.8, 0.698 |
| ff_m20c | 10, 36 | no operating point | 287.7, 0.794 | | |

### Crossed corners

The crossed corners of rx/spice.py pair a process with the other supply or the other passive spread. eq_ac, ctle_step, ctle_swing and ctle_op were run once at each, outside signoff, from signoff's own tt_25c decks with the crossed corner's models, temperature and parameters in place of the header.

| Corner | boost_span_db | flat_boost_db | dc_gain_db | path_delay_ui | cm_step_mv | linear_swing_mvppd | Output common mode (V) |
|---|---|---|---|---|---|---|---|
| ff_105c_lowv | 16.82 | -0.84 | -2.93 | 0.037 | 10.1 | 272 | 0.511 |
| ss_m20c_fastrc | 16.65 | -0.84 | -2.32 | 0.046 | 18.1 | 358 | 0.523 |
| ss_105c_fastrc | 15.18 | -0.49 | -6.19 | 0.049 | 15.3 | 215 | 0.517 |
| ff_m20c_slowrc | 18.55 | -1.38 | +4.31 | 0.220 | 19.1 | 393 | 0.577 |
| ff_105c_slowrc | 17.69 | -0.34 | +0.02 | 0.214 | 12.3 | 289 | 0.573 |

Every run converged. The boost span holds at least 15.2 dB everywhere. The code step stays within 20 mV, with its least margin at ff_m20c_slowrc (19.1 mV), where the larger load resistors turn the same switching charge into a larger common-mode swing. The flat code droops past -1 dB at ff_m20c_slowrc (-1.38 dB) as at ff_m20c, and the linear swing is smallest at ss_105c_fastrc (215 mVppd). The path delay follows rscale x cscale rather than the process (0.22 UI with slow passives, 0.05 UI with fast ones), and the DC gain spreads from -6.19 dB (ss_105c_fastrc) to +4.31 dB (ff_m20c_slowrc).

## Open points

- The DC gain is flat over the code, but it moves with temperature, from -2.80 dB at ss_105c to +1.45 dB at ff_m20c. Most of the drift comes from the mix, whose gain is gm R with the gm/Id of weak inversion. The gain loop takes it up through the VGA, which costs VGA range at the hot corners. A mix gain set by a resistor ratio (a constant-gm bias for the mix tails, with the bleed taking the difference so the load still drops 160 mV) would cut it, and is not built.
- The flat code droops up to 1.52 dB at 8 GHz (ff_m20c) behind the real comparators, which are heavier than the 8 fF the first benches assumed. A larger zero capacitor in ctle_flat cannot center it, because that zero follows cscale: 7.5 fF gave -1.20 dB at ff_m20c but +1.28 dB at ss_105c.
- The flat and boost paths are misaligned by 0.21 to 0.22 UI at the slow corners and 0.03 to 0.04 UI at the fast ones. The boost path's phase at 8 GHz follows its RC sections, which move with rscale x cscale, while the flat path has only one small zero. Matching them at every corner needs the flat path to carry a matching RC phase, and is not built.
- The first stages set the linear swing. A ctle_flat or ctle_boost stage keeps its input linear to about (I/2) x Rs, 213 mV at ff_105c, and with the CTLE's gain below 0 dB at the hot corners a 400 mVppd output needs more than that at the input.
- Every bench keeps `.save all`. With only the measured vectors saved, ngspice 45 fails to converge on the operating point with these OSDI devices ("Too many iterations without convergence").
