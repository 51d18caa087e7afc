# Slope detector and reference ladder

The CTLE adapts on edge slope. slope_det watches the CTLE output and, once a word, tells the slope loop whether the edges are too slow (up = 1, more boost) or fast enough (up = 0). It measures how long the differential signal stays inside a window of +-75 mV on each crossing. That time is dT = 150 mV / slope, so a slow, under-equalised edge spends longer inside. ref_ladder supplies the window thresholds and the level slicer's target as I x R drops below vdd.

## How the window becomes a current

Each threshold has its own four-input preamp. In the upper one, the pair on inp and vhp and the pair on inn and vhn share two 1.25 kOhm loads. Their outputs cross exactly where inp - inn = vhp - vhn = +75 mV, and at that point both pairs are balanced, so the whole gm of the 72-fin devices acts. The lower preamp does the same against vlp - vln = -75 mV.

Behind each preamp, a gm cell of 32 fins steers I_g (about 40 uA). We keep only the side that conducts while the signal is below the cell's threshold:

- the upper cell's below current flows into sum_a,
- the lower cell's below current flows into sum_b, together with I_ref = sref / 48 x I_g.

Below -75 mV both cells conduct on their below side, and above +75 mV neither does, so the two currents cancel outside the window. Inside it only the upper cell conducts, and sum_a receives the difference I_g. sum_a and sum_b each have 10 kOhm and 0.6 pF to vdd, so each averages its current over 6 ns (three words, which spans the 127 bits of PRBS7 at 16 Gb/s). On average

V(sum_b) - V(sum_a) = R x (I_g x share inside - I_ref),

and up = 1 when the input spends more than I_ref / I_g of its time inside the window. For example, PRBS7 at 16 Gb/s has 0.503 crossings a UI, so sref = 12 (I_ref / I_g = 0.25) would balance an in-window time of 31 ps a crossing if the detector were ideal. The real balance point is lower (see the set points below), because each gm cell moves some charge of its own into its sum node on every edge.

A StrongARM latch with an SR latch behind it, the data slicer without its trims, compares sum_b with sum_a. It evaluates while ck_word is high, so its decision follows the rising edge of ck_word, and the SR latch holds up for the whole word. In the lane ck_word is the complement of the 500 MHz word clock, so up changes half a cycle away from the logic's capture edge.

## Reference ladder

The ladder mirrors ibias six times into a string hung from vdd: 708 Ohm to refp, then four steps of 312.5 Ohm (all x rscale). At tt the string carries 120 uA, so refp sits 85 mV below vdd, the centre 160 mV below vdd, and each step is 37.5 mV. Since ibias scales as 1/rscale, every tap is an I x R drop that holds against the resistor spread, and the centre sits where the CTLE's own I x R common mode does (vdd - 0.16 V). Each of the four threshold outputs reaches its preamp through 1 kOhm with 200 fF to vdd, so the two preamps on one tap do not disturb each other. refp and refn, which the level slicer's StrongARM will read, have 0.5 pF each to vdd.

| Port | Level at tt_25c (slope_op) |
|---|---|
| vhp - vhn | +74.3 mV |
| vlp - vln | -74.3 mV |
| refp - refn | +148.5 mV |
| centre | 158.4 mV below vdd |
| en = 0 | string and both stacks off |

The mirror diode and the current source are four slvt devices in series, three fins each in the diode and 18 fins each in the source (72 fins). A stack of four behaves as one long device, so at one ibias a column it sits near gm/I of 5: 5.4 at tt_25c, 4.2 at ss_105c and 6.7 at ff_m20c (DC sweep of the stack alone), so the review's limit of 5 holds only at the slow corners. With the gate 0.46 to 0.48 V up, the ibias_ladder pin sits above the 0.45 V that the bias cell's outputs are specified to, and the string current comes out 4.3 % low at both ss corners and 2.8 % high at ff_105c (slope_op). The window moves by the same share.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | CTLE output |
| vhp, vhn, vlp, vln | in | thresholds from ref_ladder |
| ck_word | in | 500 MHz, rail to rail; the comparator evaluates while it is high |
| sref3 to sref0 | in | reference code, I_ref / I_g = sref / 48 |
| up | out | 1 = the edges are too slow |
| en | in | 1 = active; 0 pulls every mirror gate low and opens the comparator's tail |
| ibias | in | 20 uA from the bias cell (ibias_slope) |
| vdd, vss | supply | |

The bias cell has two more outputs for these cells, ibias_slope and ibias_ladder, after ibias_mix. bias_dc checks them with the others.

## Sizes

| Devices | Size | Reason |
|---|---|---|
| preamp pairs NH1 to NH4, NL1 to NL4 | 72 fins, lvt | Eight devices set the window, so its sigma is 31 mV / sqrt(72) x sqrt(8) = 10.3 mV, against 37.5 mV allowed. inp and inn each carry two of these gates, one in each preamp |
| preamp loads and tails | 1.25 kOhm, 160 uA a pair | 0.2 V drop and a gain of 2.2 at the threshold. A gain of 4 would need about 0.35 V of drop, which leaves the gm cells no headroom at ss |
| gm cells NGH, NGL | 32 fins | Their own offset, divided by the preamp gain, puts 5 mV sigma on the window |
| gm tails | four lvt devices of 96 fins in series | A tail of two in series changed its current with the preamp's output level, and the sum nodes read that as in-window current (see Design failures) |
| sref columns | four in series, 2 to 16 fins | Same structure as the gm tails, so I_ref / I_g is a ratio of devices |
| integrators | 10 kOhm, 0.6 pF | 6 ns, three words; about 0.4 V of swing for the whole of I_g |
| comparator pair NN1, NN2 | 32 fins | 7.7 mV offset sigma, 2 % of share against 0.4 V for a share of 1 |

At tt_25c slope_det draws 0.74 mA and the ladder 0.12 mA from vdd, plus 40 uA of the bias cell's outputs, 0.90 mA in all against a budget of about 1.2 mA (slope_sweep, 16 Gb/s run at tt_25c; 0.98 and 0.15 mA at ff_105c).

## Set points and sref codes

The registers hold one code per rate, sref = 12 at 16 Gb/s and sref = 6 at 8 Gb/s, and the 8 Gb/s code is half the other because the input crosses half as often. Training no longer settles the weight where the up share passes one half at that code. The knee pass of the logic searches sref at every weight it reads and uses the detector as a measurement of the in-window time (doc/training.md, and the Adaptation section of doc/model.md), because the in-window time at the best eye moves with the corner and the photodiode. The set points below still characterise the detector, and slope_sweep's rows hold them at the register's code.

slope_sweep drives 300 mVppd of PRBS7 through 420 Ohm x rscale at the CTLE output common mode of the corner (from an operating point of the real VGA and CTLE on the real bias cell). Every transition is a linear ramp. The edge rates come from a grid of eight, 10, 20, 25, 30, 35, 40, 55 and 70 ps (10 to 90 %), each point in a run of its own, one after another. The 10 and 70 ps points, which the rows read, are always run. Because the up share rises with the edge time, the bench then searches the grid between them for the two neighbouring points on either side of one half. The mean integrator difference (sum_b - sum_a at the counted edges of ck_word) is nearly linear in the in-window time, so each probe is the grid point nearest to where that difference, interpolated between the two points that bracket one half so far, crosses zero. At ff_m20c, for example, the 10 and 70 ps points gave -36.7 and +60.5 mV at 16 Gb/s, which puts the zero at 24.0 ps in the window, so the bench runs 40 ps (25.1 ps in the window, up share 0.125) and then 55 ps (share 1), and stops. This usually takes two more runs a rate, where a bisection took two or three and a full sweep six. It prints the up share of the points it ran only. The drive is a B source, so its ramp corners set no breakpoints, and the runs take 6 ps steps. The detector and the ladder take their bias currents from ideal sources set to what the bias cell's two outputs gave in the two operating points of the start (below). ck_word runs at 500 MHz at both rates. Each run starts both integrator nodes at the mean of their operating points with the input held at either level, so the comparator starts with no difference at its working common mode, then settles for 5 words and counts 8 decisions. up is read 0.25 ns after each rising edge of ck_word, and each run ends 0.3 ns after its last edge. The in-window time of a point is the exact share of the drive wave inside +-75 mV, divided by its crossings, so for the slowest edges it includes single bits that never reach full swing.

The set point is the in-window time at which the up share passes one half, interpolated between the two points that the search found. These are the points that a full sweep interpolates between as long as the share does not fall anywhere along the grid, so the set point comes out the same. Its row asks for 12 to 33 ps. On the lane's analog path at tt_25c the best eye (weight code 44) spent 0.091 of its time inside the window and an under-equalised code (12) 0.258, at 0.486 crossings a UI, that is 11.7 and 33.2 ps a crossing. A set point between those two pulls the weight code towards the best eye from either side.

Up share at 16 Gb/s, sref = 12, by 10 to 90 % rise time (in-window time a crossing: 6.3, 12.5, 15.7, 18.8, 22.0, 25.1, 34.5 and 53.2 ps), from the clean-clone CI run of e9d4ecd, which ran every point of the grid:

| Corner | 10 ps | 20 ps | 25 ps | 30 ps | 35 ps | 40 ps | 55 ps | 70 ps | Set point (ps) | Share at the set point |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_25c | 0 | 0 | 0 | 0 | 0.125 | 0.625 | 1 | 1 | 24.3 | 0.196 |
| ss_105c | 0 | 0 | 0 | 0.375 | 0.75 | 1 | 1 | 1 | 19.9 | 0.160 |
| ss_m20c | 0 | 0 | 0.25 | 0.625 | 0.875 | 1 | 1 | 1 | 17.8 | 0.143 |
| ff_105c | 0 | 0 | 0 | 0 | 0 | 0.5 | 1 | 1 | 25.1 | 0.202 |
| ff_m20c | 0 | 0 | 0 | 0 | 0 | 0.125 | 1 | 1 | 29.1 | 0.235 |

Up share at 8 Gb/s, sref = 6 (in-window time a crossing: 6.3, 12.7, 15.9, 19.0, 22.2, 25.4, 34.9 and 44.4 ps), same run:

| Corner | 10 ps | 20 ps | 25 ps | 30 ps | 35 ps | 40 ps | 55 ps | 70 ps | Set point (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_25c | 0 | 0 | 0 | 0 | 0.625 | 0.625 | 1 | 1 | 21.6 |
| ss_105c | 0 | 0.625 | 0.875 | 1 | 1 | 1 | 1 | 1 | 11.4 |
| ss_m20c | 0 | 0 | 0.375 | 0.625 | 0.875 | 1 | 1 | 1 | 17.5 |
| ff_105c | 0 | 0 | 0.625 | 0.625 | 1 | 1 | 1 | 1 | 15.2 |
| ff_m20c | 0 | 0 | 0 | 0 | 0 | 0.5 | 1 | 1 | 25.4 |

All five corners meet the rows: up share 0 at 10 ps and 1 at 70 ps at both rates, and the 16 Gb/s set point between 17.8 and 29.1 ps. The set point is lowest at the slow corners and highest at ff_m20c. At ss_105c the gm cells steer less sharply, and the current they leak while the input sits at its flat levels counts as time inside the window. At 8 Gb/s the input sits at those levels twice as long for each crossing, so the same leak moves the 8 Gb/s set point further, to 11.4 ps at ss_105c. The detector is free of noise in these runs, so the up share jumps from 0 to 1 within one or two points.

With the present search the bench ran 10, 35, 40 and 70 ps at 16 Gb/s and 10, 30, 35 and 70 ps at 8 Gb/s at tt_25c, and the set points came out at 24.31 ps (16 Gb/s) and 21.58 ps (8 Gb/s), as in the tables. At ss_105c it ran 10, 30, 35 and 70 ps at 16 Gb/s and 10, 20 and 70 ps at 8 Gb/s, for 19.87 and 11.43 ps (`signoff sim signoff/rx.toml slope_sweep` at each corner, commit 7db2e99; the former bisection gave the same shares and set points at 9544c62).

## Model

The statistical model reads the detector through a model of its own, built from runs of slope_det and ref_ladder at the corner among the model's block runs. It has a steering curve, a charge a crossing, a reference share and a comparator offset.

The steering curve s(v) is the share of I_g that the detector counts as inside the window when the differential input sits at v. It comes from a DC sweep from -300 to +300 mV with both sum nodes held by sources at the integrators' starting voltage, as s = (I_a - I_b) / I_g, where I_a and I_b are the currents that the upper and lower cells draw from sum_a and sum_b. The nodes must be held. Left free, their DC drops reach 0.4 V, the sref columns leave saturation, and the reference share moved from 0.21 to 0.26 over the sweep at tt_25c. A second sweep at the rate's sref code gives the reference share r as the extra current drawn from sum_b over I_g. It must stay within 2 % over the sweep.

The window is soft. A level that ISI holds at 90 mV still counts a quarter of its time:

| Corner | +-50 mV | +-75 mV | +-90 mV | +-100 mV | +-110 mV | +-150 mV | r at sref 12 |
|---|---|---|---|---|---|---|---|
| tt_25c | 0.81 to 0.86 | 0.45 to 0.52 | 0.22 to 0.29 | 0.12 to 0.17 | 0.06 to 0.10 | 0.003 to 0.015 | 0.2512 |
| ss_105c | 0.69 to 0.75 | 0.43 to 0.49 | 0.27 to 0.34 | 0.19 to 0.25 | 0.13 to 0.17 | 0.02 to 0.04 | 0.2511 |
| ff_m20c | 0.88 to 0.92 | 0.46 to 0.55 | 0.19 to 0.26 | 0.08 to 0.13 | 0.03 to 0.06 | 0.001 to 0.011 | 0.2512 |

The two figures of each cell are the two sides of the window. From `python -m rx.model CORNER` on the tree of db20bfa.

Over one PRBS7 period of the CTLE output v(t), of length T with N crossings, the detector counts

    D = (1/T) [ integral of s(k v(t) + v_os) dt + sum over edge crossings of q(|dv/dt|) / 2 ]
    q(slope) = q_0 + q_r slope / (slope + slope_k)

where k is the detector's large-signal gain and v_os the DC offset at the CTLE output. The sum runs over every crossing of either window edge (the midpoints of the two steering curves), so a full transition crosses two edges and adds one q. The in-window time a crossing is D T / N, and the word's decision is up with probability

    P(up) = Phi((D - r sref / SREF) / sigma),   sigma = 7.75 mV / (R I_g)

where 7.75 mV is the comparator pair's offset sigma (32 fins a side) and R I_g, about 0.40 V, is the integrator's full swing. sigma is 0.0194 of share, one sref code (1/48) in round figures.

The charge a crossing is the gm cells' source-node charge of the limits below, and it grows with the edge's slope. It is fitted to the transient runs: the three ramp points of the sweep at 25, 40 and 55 ps and a run of PRBS7 through one pole with two words each at 200 mVppd (20 ps pole), 400 mVppd (45 ps) and 300 mVppd with 10 ps edges. The integrator difference V(sum_b) - V(sum_a) is read 5 ps before each rising edge of ck_word, where the comparator decides, and set against R I_g times one pole of time constant tau applied to s(v) - r plus the charges. tau is searched from 0.6 to 1.6 times the nominal 10 kOhm x 0.6 pF (with rscale and cscale) and slope_k from 1 to 64 mV/ps, and q_0 and q_r follow by least squares, neither below zero. The large-signal gain k comes from the model's large-signal run at gain 31 and weight 32 through the low-bias photodiode.

| Corner | q_0 (ps) | q_r (ps) | slope_k (mV/ps) | tau (ns) | Fit error, each run (mV rms) | k |
|---|---|---|---|---|---|---|
| tt_25c | 0.04 | 29.5 | 16 | 5.70 | 0.67, 0.68, 0.81, 1.84 | 0.807 |
| ss_105c | 0 | 26.6 | 11.3 | 8.64 | 0.51, 0.30, 0.66, 1.22 | 0.892 |
| ff_m20c | 0.19 | 33.5 | 32 | 3.46 | 1.40, 1.22, 1.34, 2.40 | 0.806 |

The fit error is 0.3 to 2.4 mV against the comparator's 7.75 mV. A 55 ps ramp (4.4 mV/ps at the crossing) adds 4 to 7 ps a crossing, a 10 ps edge (24 mV/ps) 14 to 18 ps. The first fit had a charge linear in the slope and no 10 ps segment in its runs, and it read 10 ps edges as up (Design failures). At 8 Gb/s (sref 6) the same runs gave r = 0.1257, q_r = 33.3 ps and slope_k = 22.6 mV/ps at tt_25c.

The model's up share on the sweep's linear ramps of 300 mVppd follows the transistor sweep of the set points above:

| Corner | 10 ps | 20 ps | 25 ps | 30 ps | 35 ps | 40 ps | 55 ps | 70 ps |
|---|---|---|---|---|---|---|---|---|
| tt_25c, model | 0 | 0.01 | 0.06 | 0.20 | 0.50 | 0.82 | 1 | 1 |
| tt_25c, transistors | 0 | 0 | 0 | 0 | 0.125 | 0.625 | 1 | 1 |
| ss_105c, model | 0.07 | 0.15 | 0.31 | 0.57 | 0.82 | 0.96 | 1 | 1 |
| ss_105c, transistors | 0 | 0 | 0 | 0.375 | 0.75 | 1 | 1 | 1 |
| ff_m20c, model | 0 | 0 | 0 | 0.02 | 0.13 | 0.47 | 1 | 1 |
| ff_m20c, transistors | 0 | 0 | 0 | 0 | 0 | 0.125 | 1 | 1 |

The model's rows come from the detector model of the runs above on one period of each ramp wave, the transistors' rows from the sweep table above. The model leans slightly towards up at ss_105c. At the weights that training found on the former model with its hard window (tt_25c 12 and 3, ss_105c 63 and 24, ff_m20c 8 and 2, low and high bias, from the training table of the model page), this model asks for more boost with a probability of 1.00, 1.00, 0.95, 0.93, 1.00 and 1.00, as the transistor detector did on 12 of 12 words. At the lane's codes of slope_sign it gives 0.007 at tt_25c (code 44) and 0.43 at ss_105c (code 56), where the transistor path gave 0 and 3 to 4 of 5 up words.

## Mismatch

slope_mismatch gives every transistor of slope_det, ref_ladder and the bias cell a threshold offset (delvtrand) with sigma = 31 mV / sqrt(nfin), from 30 fixed seeds, drawn in that order from each seed. The bias cell feeds both cells from iref = 0.35 V / (17.5 kOhm x rscale), as in the lane. A DC sweep of the differential input at the CTLE output common mode, from -250 to +250 mV in 5 mV steps, gives each gm cell's steering curve, from the current into its sum node, and the window is the distance between the two midpoints. Figures from the clean-clone CI run of 1264112:

| Corner | Nominal window (mV) | Over 30 seeds (mV) | Sigma (mV) | Worst centre shift (mV) | window_error_pct |
|---|---|---|---|---|---|
| tt_25c | 148.4 | 83.5 to 206.5 | 36.7 | 33.7 | 44.3 |
| ss_105c | 142.7 | 89.5 to 180.6 | 28.5 | 16.6 | 40.3 |
| ss_m20c | 143.5 | 79.2 to 199.0 | 36.5 | 50.5 | 47.2 |
| ff_105c | 152.8 | 91.6 to 200.2 | 33.6 | 17.5 | 39.0 |
| ff_m20c | 150.9 | 80.4 to 226.1 | 40.6 | 61.6 | 50.7 |

The window misses the 25 % of slope_window at every corner (open in signoff/pending). The cause is the bias cell: over the same seeds ibias_ladder lies 54 to 66 % from the matched cell's at worst (bias_mismatch), because its mirrors run 4-fin and 16-fin devices at high gm/I. With the bias cell matched (slope_mismatch as it stood before e53bb1e), the detector's and the ladder's own mismatch gave a window sigma of about 13.5 mV and errors of 17.7 to 22.9 %: the four preamp pairs alone give 10.3 mV, the gm cells about 5 mV, and the ladder's mirror about 7 mV, most of it from the 12-fin diode, whose current sigma at gm/I near 5 is about 4.5 %. A cell of stacked mirrors brought the error to 18.4 to 21.9 % but moved other rows and was not kept (Design failures). The nominal window follows the ladder current, 4.3 % low at the ss corners.

## Limits

- The detector reads every edge as slower than it is, because each gm cell's common source node follows the higher of its two gates, and the preamp outputs reach 0.32 V on one side of a threshold but only 0.14 V on the other. On each edge the node moves by about 90 mV, and the charge flows through the side that conducts. The set point absorbs this. With 40 uA in the cells the set point spreads over 11.3 ps at one code (17.8 to 29.1 ps), inside the row's 21 ps.
- The unit sref column is four devices of two fins in series, so the set point also carries the mismatch of the columns and of the gm tails, and the comparator's offset. slope_mismatch covers the window only.
- The ladder current depends on the ibias_ladder pin voltage, which lies above the bias cell's specified range (see Reference ladder).

## Benches

| Bench | What it does | Figures |
|---|---|---|
| slope_op | operating point of both cells on the real bias cell, input at the ladder centre | thresholds, currents, node voltages |
| slope_mismatch | 30 seeds, DC sweep of the input | window_error_pct, nominal_window_mv, worst_centre_shift_mv, window sigma and range |
| slope_sweep | PRBS7 at the 10 and 70 ps edge rates and a search between them, both rates | up_16g_riseNps and up_8g_riseNps, inside_16g_riseNps_ps and inside_8g_riseNps_ps (all eight), set_point_16g_ps, set_point_8g_ps, supply currents, time points and iterations |
| slope_sign | the transistor analog path at the lane's trained codes, at weight codes 0, the trained weight and six codes either side, and 63 | up_share_* and window_share_* of each, model_up_share_below, _near and _above, near_disagreements, step_retries |

The fault tests/faults/ladder_thresholds_swapped.patch exchanges the upper threshold taps in ref_ladder. The upper threshold then sits at -74 mV, and the ladder row ladder_window_high on slope_op fails; the window closes too, and in the sweep the up share at 70 ps edges falls from 1 to 0. The fault aims at slope_op because an operating point costs seconds at each of the five corners.

## Decisions on the transistor analog path

slope_sign runs the analog path from the photodiode to the CTLE output, with both data slicers, the level slicer, the ladder and the detector on it. It first trains the lane's way (the block runs that it shares with the lane and model benches, then the training RTL on the corner's model through the low-bias photodiode), and takes the trained offset code, gain, trims and sref, which is the knee's own reading at the trained weight. It then runs five weight codes: 0 (no boost), the trained weight, six codes below and above it, and 63 (all boost). Every detector's integrators start at the middle of their operating points, the bits start at 0.1 ns, and each detector settles for one word and counts five decisions, with ck_word at 500 MHz from the bench. up is read 0.25 ns after each rising edge of ck_word (the SR latch settles about 65 ps after the edge at tt_25c), and the run ends 0.3 ns after the last counted edge. The share inside the window is taken from half a word before the first counted edge to the end of the run. All weight codes share one run with a 4 ps largest step. At 6 ps the run with the trained trims stopped with too small a time step at tt_25c, 7.2 ns in, beside a slicer clock edge, as the whole lane does at the fast corners. The front end up to the VGA is there once, and behind it each code has its own CTLE, bias cell, clock buffer, data slicers, level slicer, ladder and detector. The first CTLE hangs on the VGA as in rx_front, and the others take the VGA output through unity-gain sources, so the VGA drives one CTLE as in the lane while every CTLE sees the same input. The CTLE's input stages do not depend on the weight, and at ss_105c each CTLE output stayed within 0.04 mV of a run of its own. The detector must ask for more boost on most words at code 0 and for less on most words at code 63 (rows slope_sign_under and slope_sign_over, at tt_25c and both slow corners, where the specification sets the equaliser's rows). At the three codes around the trained weight the transistor detector's majority must agree with the model's up share against one half, at the same codes and sref (row slope_sign_trained), so that both flip between the same codes.

With the trained codes (`signoff sim signoff/rx.toml slope_sign` at each corner on commit 441747f; at tt_25c on the tree just before it, whose 6 ps run stopped and whose 4 ps retry is the run that 441747f makes):

| Corner | Trained codes (offset, gain, weight), sref | Code 0 | Weight - 6 | Trained weight | Weight + 6 | Code 63 |
|---|---|---|---|---|---|---|
| tt_25c | 76, 30, 20; 13 | 5 of 5 | 5 of 5 (model 1.00) | 5 of 5 (model 0.42) | 1 of 5 (model 0.11) | 0 of 5 |
| ss_105c | 90, 30, 40; 13 | 5 of 5 | 5 of 5 (model 1.00) | 5 of 5 (model 0.98) | 5 of 5 (model 0.77) | 0 of 5 |
| ss_m20c | 90, 23, 36; 14 | 5 of 5 | 2 of 5 (model 0.96) | 0 of 5 (model 0.09) | 0 of 5 (model 0.29) | 0 of 5 |

The detectors agree at ss_105c. At tt_25c the transistor detector still asks for more boost at the trained weight, where the model's up share is 0.42, so it flips six codes later than the model's, as the lane's up words showed (lane_slope_agreement). At ss_m20c it flips six codes earlier. Both rows stand in signoff/pending.

The bench before the trained codes, at the fixed codes of an older lane and sref = 12, gave:

| Corner | Code 0: up words, share inside | Lane's code: up words, share inside | Code 63: up words, share inside |
|---|---|---|---|
| tt_25c | 5 of 5, 0.85 | 0 of 5 (code 44), 0.100 | 0 of 5, 0.077 |
| ss_105c | 5 of 5, 1.00 | 3 of 5 (code 56), 0.178 | 0 of 5, 0.160 |
| ss_m20c | 5 of 5, 0.51 | 0 of 5 (code 44), 0.077 | 0 of 5, 0.059 |

These are from the clean-clone CI run of e9d4ecd. The detector flips between code 0 and code 63 at all three corners, and at ss_105c the lane's own code sits near its set point.

The present bench, with the three codes in one run, gave the same up words at tt_25c with window shares of 0.855, 0.104 and 0.079, 5, 4 and 0 up words at ss_105c with 1.00, 0.182 and 0.164, and 5, 0 and 0 at ss_m20c with 0.518, 0.080 and 0.062 (`signoff sim signoff/rx.toml slope_sign` at each corner, commit 7db2e99). Three runs of their own gave the same figures to these digits at 9544c62.
