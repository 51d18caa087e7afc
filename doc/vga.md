# VGA and bias

## VGA

The VGA is one differential pair with resistor loads and switched degeneration. Each half sees a gain of RL / (Rs/2 + 1/gm), where RL is the 320 Ohm load in parallel with half of the output shunt and Rs is the degeneration between the two sources. The tails are split, so the degeneration carries no DC and the code never moves a bias point. Both stages of the old Cherry-Hooper are gone: its top gain rested on the second pair's loop gain and on the output conductance of the PMOS loads, and it moved 7.9 dB over the corners.

The pair is wide (160 slvt fins a side at 3.1 uA a fin) so that gm/I is high and 1/gm stays small against the top-code degeneration. At code 31 about half of the denominator is resistor and half is 1/gm. gm moves less than we feared over the corners, and the top gain moves 1.4 dB in all (vga_ac below). The tails carry 0.5 mA a side, 25 times the 20 uA at ibias, and iref follows 1/rscale, so the drop across the loads is 0.16 V at every corner and the CTLE input common mode stays at vdd - 0.16 V as before.

The gain code moves two binary-weighted banks, each with resistors and switches scaled together:

| Bank | Where | Resistance | Switch | Effect of a higher code |
|---|---|---|---|---|
| Degeneration | between srcp and srcn | 1.4 kOhm fixed, plus 7 kOhm / weight in two halves | nmos_lvt, 4 fins x weight, on when the bit is 1 | more conductance, more gain |
| Shunt | between outp and outn | 4 kOhm / weight in two halves | pmos_lvt, 4 fins x weight, on when the bit is 0 | less conductance, more gain |

At code 31 only the degeneration bank is on (about 190 Ohm between the sources), and at code 0 only the fixed 1.4 kOhm degenerates while the whole shunt (129 Ohm) loads the outputs. Each bank alone is linear in conductance, so its dB steps shrink or grow along the code. The two banks move the gain the same way for every bit and their uneven steps fall at opposite ends, so the gain is monotonic and the steps stay within about 2:1.

The switches sit between the two halves of their branch. For the shunt bank that point is a virtual ground for the signal. For the degeneration bank it is not quite, because the off switches' gate and junction capacitance load the branch midpoints, and at high frequency they shunt part of the code-0 degeneration. This gives code 0 between 0.8 and 1.7 dB of lift at 8 GHz, while code 12 is flat there (see the failure log). We kept the switches at 4 fins a unit, where their on-resistance is still a small part of each branch, so the top-code ratio holds.

The range is lower than the plan's -3 to +9 dB, because the chain bench showed far more gain around the VGA than the budget assumed. At tt_25c the s2d gives about 1.6 mV/uA and the CTLE at the lane's weight code another 12 dB in peak-to-peak terms. The top code is set so that 15 uApp stays under the slope window and 60 uApp reaches 250 mVppd, and the bottom code so that 160 uApp does not compress the CTLE.

With en low the inverter grounds the tail gates through ibias, and the outputs go to vdd.

| Device | Size | Current at tt |
|---|---|---|
| Input pair (N8, N9) | nmos_slvt, 160 fins | 0.5 mA each |
| Tails (N10, N11) | nmos_lvt, 100 fins | 0.5 mA each |
| Loads (R26, R27) | 320 Ohm x rscale | 0.5 mA each |
| ibias diode (N1) | nmos_lvt, 4 fins | 20 uA |

### Benches

The VGA benches no longer drive the cell from ideal sources. vga_ac and vga_tran hold one bench-local subcircuit, vga_stage, with the bias cell fed from iref (0.35 V / 17.5 kOhm x rscale), the s2d's output impedance (800 Ohm x rscale a side, at the s2d output common mode of vdd - 0.16 V), and the real CTLE at weight code 40 loaded by benches/ctle_load.spice with the slicers in precharge. vga_ac loops over the 32 codes by altering the five code sources, without reparsing the deck, and its operating points skip the first Newton pass, which never converged here, and are solved under KLU, which took a third off the bench's CPU time. The chain bench (benches/chain.py) runs the whole analog path from the photodiode, described below.

### Results

Gain at 100 MHz and bandwidth over all 32 codes, from vga_ac (signoff sim, schematic with junction areas):

| Corner | Code 0 (dB) | Code 31 (dB) | Smallest step (dB) | Largest step (dB) | Bandwidth at code 31 (GHz) | Code 0 at 8 GHz (dB above DC) | Code 31 at 8 GHz (dB) |
|---|---|---|---|---|---|---|---|
| tt_25c | -19.6 | 2.24 | 0.58 | 1.11 | 15.1 | 1.24 | -1.01 |
| ss_105c | -19.1 | 1.32 | 0.54 | 1.02 | 13.5 | 1.60 | -1.25 |
| ss_m20c | -19.3 | 2.64 | 0.58 | 1.11 | 13.0 | 1.68 | -1.33 |
| ff_105c | -19.8 | 1.31 | 0.56 | 1.06 | 18.2 | 0.82 | -0.69 |
| ff_m20c | -19.9 | 2.72 | 0.59 | 1.14 | 17.6 | 0.85 | -0.73 |

Code 31 moves 1.4 dB over the five corners, against 7.9 dB for the old cell (+8.4 to +16.3 dB). The largest steps are at code 0, where the degeneration bank dominates. The low codes rise towards 16 GHz (2.5 to 4.4 dB above DC at most, peaking_max_db), and code 12 is within 0.1 dB of its DC gain at 8 GHz.

The same deck at the crossed corners (rx/spice.py, outside signoff) ran clean at all five:

| Corner | Code 0 (dB) | Code 31 (dB) | Largest step (dB) | Bandwidth at code 31 (GHz) |
|---|---|---|---|---|
| ff_105c_lowv | -19.3 | 1.24 | 1.02 | 18.2 |
| ss_m20c_fastrc | -18.5 | 1.40 | 0.98 | 19.8 |
| ss_105c_fastrc | -18.1 | **0.07** | 0.89 | 20.3 |
| ff_m20c_slowrc | -20.4 | **3.75** | 1.23 | 11.7 |
| ff_105c_slowrc | -20.4 | 2.30 | 1.15 | 12.1 |

Note that the passive spread moves code 31 more than the locked corners do (3.7 dB from ss_105c_fastrc to ff_m20c_slowrc), and two crossed corners fall outside the 0.7 to 3.7 dB of the vga_top_gain row. The load and the degeneration follow rscale together, so their ratio does not move. What moves is the rest of the top-code denominator: 1/gm, whose tail current follows 1/rscale, and the switches' on-resistance, which does not follow rscale at all. A pair twice as wide (320 fins) kept the same 3.7 dB and lost a third of the bandwidth, so we did not take it.

16 Gb/s PRBS7 from vga_tran: 225 mVppd through the s2d's output impedance, 127 bits after 16 settling bits, 20 ps edges. The eye is the worst vertical opening at the best phase, the swing is the mean of the 1s less the mean of the 0s there, and compression compares code 16 with ten times a 22.5 mVppd copy.

| Corner | Code 16 swing (mVppd) | Code 16 eye (mV) | Code 31 swing (mVppd) | Code 31 eye (mV) | Compression at code 16 (dB) | Supply (mA) | Supply with en low (uA) |
|---|---|---|---|---|---|---|---|
| tt_25c | 88.6 | 88.5 | 281 | 278 | 0.10 | 0.98 | 0.20 |
| ss_105c | 86.8 | 86.6 | 250 | 247 | 0.12 | 0.81 | 1.57 |
| ss_m20c | 92.5 | 92.3 | 293 | 289 | 0.10 | 0.77 | 0.04 |
| ff_105c | 82.4 | 82.2 | 250 | 249 | 0.13 | 1.32 | 4.02 |
| ff_m20c | 89.6 | 89.4 | 299 | 298 | 0.09 | 1.26 | 0.07 |

The eye is within 4 mV of the swing at every corner, so the VGA adds almost no ISI at 16 Gb/s, and it compresses little at these levels. The supply follows iref, which is 16.7 uA at the slow corners and 25 uA at the fast ones. The cell draws about a quarter of the 4 mA that the plan allows.

## Chain

benches/chain.py drives the whole analog path as the lane has it: the photocurrent (PRBS7 at 16 Gb/s, 150 uA average, 15 ps optical edges) into the low-bias photodiode model, then rx_front (bias, TIA, tia_ref, s2d, VGA, CTLE) with benches/ctle_load.spice on the CTLE output, clocked by the clkbuf from an 8 GHz pair through 50 Ohm. The offset and weight codes are the lane's for each corner (CODES in benches/lane.py), and the trim capacitor starts from an operating point with the light at its average. Each case runs 16 preamble bits and 127 counted bits. The clocked cases start their bits at 0.5 ns and run at a 4 ps largest step under KLU. The held pair has nothing to settle, so its bits start at 0.125 ns, and it runs at 7 ps because no latch regenerates there. ck_word moves with the first bit, so its edges keep their place in the bit pattern. The settling run takes its operating point with both clocks low, which is where the clocked cases start, and those cases begin their own operating points from it through a .nodeset. The 16 uApp case does the same from the operating point that the 160 uApp case printed, so only two operating points per corner need gmin stepping.

The swing is the span from the 1st to the 99th percentile of the differential CTLE output over the counted bits, so it includes the overshoot that the CTLE's boost leaves on the edges. The compression figure compares the swing at 160 uApp with ten times the swing at 16 uApp, both at gain code 0. Those two cases run with the clock pair held, because the slicers kick back about 1 mVpp into the CTLE output whatever its level, and at ff_105c that alone read as 1.4 dB of compression against the tenfold reference.

| Corner | Weight code | 60 uApp, code 31 (mVppd, at least 250) | 15 uApp, code 31 (mVppd, at most 150) | Compression at 160 uApp, code 0 (dB, at most 1) |
|---|---|---|---|---|
| tt_25c | 44 | 439 | 135 | 0.26 |
| ss_105c | 56 | 362 | 105 | 0.35 |
| ss_m20c | 44 | 566 | **219** | 0.45 |
| ff_105c | 62 | 263 | 70 | 0.17 |
| ff_m20c | 44 | 464 | 141 | 0.17 |

These are the signoff runs of the chain bench on the final front end and mix, with the lane's final codes. The first runs, at the weights the lane had then (40, 44, 44, 40 and 36), gave 407, 302, 569, 178 and 397 mVppd at 60 uApp and 123, 85, 222, 46 and 115 mVppd at 15 uApp, so the lane's weight at ff_105c was raised to 62 and at tt_25c set to 44, where both rows hold and the eye stays open.

The same bench with the old VGA gave 601, 483, 689, 319 and 626 mVppd at 60 uApp and 366, 195, 587, 94 and 398 mVppd at 15 uApp, in the order of the table, so the 15 uApp row failed at four corners. Its compression figures (2.66, 1.78, 6.66, 0.56 and 2.19 dB) were taken with the clocks running.

One row is still open, chain_swing_15u at ss_m20c, and ff_105c holds its 60 uApp row only through a high weight code. The split of the top-code gain, from the first runs, shows why. The s2d figure is its small-signal output per uApp, and the VGA and CTLE figures are the ratios of their percentile swings at 15 uApp:

| Corner | s2d (mV/uA) | VGA at code 31 (dB) | CTLE at the lane's weight (dB) | Chain (mV/uA) |
|---|---|---|---|---|
| tt_25c | 1.60 | 2.2 | 12.0 | 8.2 |
| ss_105c | 1.58 | 1.2 | 9.8 | 5.6 |
| ss_m20c | 1.93 | 2.6 | 15.1 | 14.8 |
| ff_105c | 1.13 | 1.4 | 7.4 | 3.1 |
| ff_m20c | 1.44 | 2.7 | 11.9 | 7.7 |

Both rows can hold together only if the chain's top-code gain stays between 4.2 and 10 mV/uA, a spread of 7.6 dB. The chain moves 13.6 dB, of which the CTLE takes 7.7 dB and the s2d 4.6 dB. The VGA's top code sits in the middle of the window, so ss_m20c is 3.4 dB over and ff_105c 3.0 dB under. Raising or lowering it only moves the failure from one corner to the other.

The weight code moves the percentile swing too, but not enough. With the chain's functions run by hand at other weights, 15 uApp at ss_m20c gives 167 mVppd at weight 32, and 60 uApp at ff_105c gives 223 mVppd at weight 52.

At the crossed corners the chain bench takes the weight code of the locked corner with the same process and temperature, and the offset code round(75 x rscale). These runs are outside signoff:

| Crossed corner | Offset, weight | 60 uApp, code 31 (mVppd) | 15 uApp, code 31 (mVppd) | Compression (dB) | s2d at 16 uApp (mV/uA) |
|---|---|---|---|---|---|
| ff_105c_lowv | 60, 40 | **159** | 41 | 0.13 | 1.07 |
| ss_m20c_fastrc | 60, 44 | **220** | 119 | **15.7** | 11.7 |
| ss_105c_fastrc | 60, 44 | **71** | 18 | 0.01 | 0.76 |
| ff_m20c_slowrc | 90, 36 | 632 | **412** | **1.11** | 2.82 |
| ff_105c_slowrc | 90, 40 | 454 | **171** | 0.57 | 2.18 |

At ss_m20c_fastrc the s2d output already swings 187 mVppd at 16 uApp, so the offset code from the rule leaves the s2d out of balance there and these figures measure the offset loop rather than the VGA. At the other crossed corners the s2d's gain per uA moves 3.7:1 with the resistor spread, which we take to be mostly the TIA's transimpedance, set by an absolute resistor value, and the chain's top-code gain moves with it.

## Eye of the analog path

The VGA's range moved down, so the lane's gain codes no longer suited it. The lane now runs gain code 31 at every corner with weights 44, 56, 44, 62 and 44 (tt_25c, ss_105c, ss_m20c, ff_105c, ff_m20c), which give 300, 150, 423, 141 and 296 mVppd of eye at 0.68, 0.57, 0.67, 0.68 and 0.78 UI on the final cells. The table below is from the runs before the front end and mix were merged. `python3 benches/lane.py --front GAIN,WEIGHT --corner C` gives the eye at the slicer input over 127 bits:

| Corner | Old VGA, lane codes | New VGA, lane codes | New VGA, gain 31 and lane weight | Best found with the new VGA |
|---|---|---|---|---|
| tt_25c (12, 40) | 320 mV, 0.71 UI, 539 mVppd | 76 mV, 0.68 UI, 193 mVppd | 292 mV, 0.68 UI, 520 mVppd | 31, 52: 323 mV, 0.65 UI, 595 mVppd |
| ss_105c (14, 44) | 143 mV, 0.63 UI, 431 mVppd | 49 mV, 0.65 UI, 166 mVppd | 135 mV, 0.65 UI, 420 mVppd | 31, 56: 152 mV, 0.60 UI, 483 mVppd |
| ss_m20c (10, 44) | 434 mV, 0.68 UI, 641 mVppd | 103 mV, 0.63 UI, 292 mVppd | 372 mV, 0.65 UI, 630 mVppd | 31, 50: 400 mV, 0.63 UI, 666 mVppd |
| ff_105c (24, 40) | 176 mV, 0.70 UI, 358 mVppd | 71 mV, 0.71 UI, 167 mVppd | 126 mV, 0.70 UI, 278 mVppd | 31, 58: 140 mV, 0.67 UI, 368 mVppd |
| ff_m20c (10, 36) | no result | no result | 288 mV, 0.78 UI, 518 mVppd | 31, 36 (31, 30 gives 277 mV, 0.81 UI) |

At ff_m20c the front-eye run at the lane's codes stops in the transient's operating point (timestep too small, under KLU), with the old VGA and with the new one, and so do the new VGA's runs at 31, 56 (ss_m20c) and 31, 44 (ff_m20c). The chain bench met the same failure at ff_m20c and runs its transients without KLU. At ss_m20c and ff_105c the weights we tried at gain 31 (44 and 50 at ss_m20c, 34 to 58 at ff_105c) did not bring back the old eye height, because the old lane codes there put more gain in the path than the new top code gives. That is the price of the 15 uApp row.

## Bias

The reference current at iref is sunk by a 4-fin nmos_lvt diode, the same as every client's diode. Two 4-fin copies of it feed a low-voltage cascode PMOS mirror. One copy runs through the 16-fin mirror and cascode pair, whose cascode drain sets the mirror gate (pgate). The other runs through a 3-fin PMOS diode, which sets the cascode gate (pcas) about one overdrive lower, so the mirror devices keep about 0.1 V across them. Each of the seven outputs is a 16-fin mirror under a 16-fin cascode, which holds its current from 0.2 to 0.45 V at the pin even at 0.665 V.

With en low the two reference copies are opened by their enable switches and pgate and pcas are pulled to vdd, so every output is off. The iref diode keeps taking iref. The enable switch under the pgate copy is 4 fins, so its drop brings that copy's drain close to the diode's 0.34 V.

Results from benches/bias_dc.sp. The errors are relative to iref, with six outputs into 4-fin client diodes and ibias_vga swept from 0.2 to 0.45 V:

| Corner | iref (uA) | Output error into diodes, worst (%) | Swept output error (%) | Supply without iref (uA) | Output leakage with en low (nA) |
|---|---|---|---|---|---|
| tt_25c | 20.0 | 0.3 | -0.8 to +1.2 | 180 | 5 |
| ss_105c | 16.7 | 0.3 | -2.4 to +1.2 | 149 | 120 |
| ss_m20c | 16.7 | 2.8 | -3.8 to -1.8 | 145 | 0.3 |
| ff_m20c | 25.0 | 1.3 | +0.4 to +2.4 | 227 | 0.4 |
| ff_105c | 25.0 | 4.6 | +3.2 to +5.5 | 234 | 192 |

At tt every output is within 1.3 % of iref. The remaining error at the extreme corners comes from the NMOS copies of iref, whose drains do not sit at exactly the diode's voltage. In idle the cell draws iref (up to 25 uA) plus under 1 uA of leakage.
