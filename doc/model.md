# Statistical model

The model is a linear picture of the analog path, built from short transistor runs of each block at one corner. It gives the statistical eye and an error-rate estimate at the slicer input, and it stands in for the analog path under the logic's cocotb benches, where a transistor lane would take hours. rx/blocks.py holds the block runs and rx/model.py the equations, the lane model and the command:

```
python -m rx.model CORNER [--codes OFFSET,GAIN,WEIGHT] [--folder DIR] [--signoff]
```

It characterises the corner in build/model/CORNER (every run in a folder of its own, the parameters in params.npz there), runs the noise of the whole path at the codes given (by default the balance code, with the gain and weight that the command's own emulation of the gain and slope loops settles on through the low-bias photodiode), and prints its figures as `name = value`. With --signoff the header and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

## Cascade

The photocurrent reaches the slicer input through

    H(f) = I_N(f, bias) x Z_T(f) x A_V(gain, f) x A_C(weight, f)

| Term | Meaning | Source |
|---|---|---|
| I_N | Norton current at the pad for 1 A of photocurrent, S21 (1 + z0 Y22) of the photodiode's scikit-rf network (rx.channel.network), low or high bias | channel/photodiode.toml |
| Z_T | s2d differential output per ampere injected at the pad, with the photodiode's junction, bond wire and pad on the pad, hold = 1 and the trim node forced to its reference, so the trim loop is open | AC run |
| A_V | VGA output over VGA input, node to node, with the real CTLE as its load | AC run |
| A_C | CTLE output over CTLE input, node to node, with the lane's comparators as its load (ctle_load) | AC run |

Because each ratio is taken node to node in the same run, the product holds as long as the blocks do not load their drivers differently from the run, which they do not since the run has the real neighbours. Z_T does not depend on the bias, because both biases share cj, the bond wire and the pad.

The AC runs cover 10 kHz to 100 GHz at 20 points a decade, at seven (gain, weight) pairs: (0, 0), (5, 10), (10, 21), (16, 32), (21, 42), (26, 53) and (31, 63). A VGA code between two measured ones takes the log magnitude and the unwrapped phase linearly between them. A CTLE code takes the complex response linearly between its neighbours, because the mix steers each segment's current from the flat pair to the boost pair, so the output is linear in the weight code. Every response is zero above 100 GHz and flat below 10 kHz.

The pulse response p(t) is the inverse FFT of H(f) P(f), where P(f) is the spectrum of one optical bit of 62.5 ps (125 ps at 8 Gb/s) with 15 ps edges, the lane's light source. The grid has 32 samples a unit interval and a period of 64 ns, 80 times the photodiode's slowest time constant, so the tail does not wrap.

## Statistical eye

The cursors are h_k = p(t0 + kT) for k = -4 to 400, and the sampling instant t0 is the phase at which the worst-case eye h_0 - sum |h_k| (k not 0) is widest. A bit contributes (b - 1/2) I_pp h_k, where I_pp is the modulation (100 uApp), so each cursor is a two-point distribution of +-I_pp h_k / 2 with equal odds. The ISI distribution is their convolution on a 0.05 mV grid.

| Function | Figure |
|---|---|
| eye_height(params, codes, bias) | noise-free eye in mVppd between the 1e-12 points of the ISI distribution of the 1s and of the 0s |
| eye_height_worst(params, codes, bias) | I_pp (h_0 - sum of the other cursors' magnitudes), the worst pattern of all |
| pattern_eye(params, codes, bits, bias) | the waveform of the given pattern through the cascade, measured by rx/eye.py as the lane measures its transistor eye (16 bits of preamble after the light at its average) |
| log10_ber(params, codes, bias, trims=None) | error-rate estimate below, with the noise, wander, jitter and offsets it assumed |
| wander_rms(params, gain, weight, bias) | baseline wander of random data at the slicer input (Baseline wander, below) |
| prbs31_eye(params, codes, bias) | PRBS31 eye over 16,384 bits with the wander in the waveform and the noise and jitter folded in (PRBS31 eye, below) |

The worst-case eye is much lower than the other two through the low-bias photodiode, because its 800 ps tail lets hundreds of bits add up, which random data does with negligible probability and PRBS7 never does.

The error-rate estimate takes each symbol's ISI distribution, Gaussian noise of rms sigma and the trip point theta_i of each data slicer, referred to the slicer input:

    BER_i = sum over ISI levels x of P(x) [Q((h_0 I_pp/2 + x - theta_i) / sigma) + Q((h_0 I_pp/2 - x + theta_i) / sigma)] / 2
    BER = (BER_even + BER_odd) / 2,   sigma^2 = sigma_n^2 + sigma_w^2

The ck0 and ck180 slicers take alternate bits, so the lane's rate is the mean of the two. The estimate is averaged over the sampling instant with 0.01 UI rms of Gaussian random jitter (13 points over +-3 sigma).

| Assumption | Value and origin |
|---|---|
| Noise sigma_n | the integral from 10 kHz to 100 GHz of the .noise output density of the whole analog path at the codes (noise_at), plus the photodiode's shot noise 2 q I (150 uA) at the junction, carried to the pad by 1 / (1 + s^2 L cj) and through Z_T A_V A_C. At codes without a chain run of their own, the VGA and CTLE's own noise is referred to the s2d output in each chain run of the parameter file, taken linearly in the gain code between them, and carried through A_V A_C at the codes with the s2d output noise (source "interpolated"). With no chain run at all the s2d output noise alone is carried through, which leaves the VGA's and CTLE's own noise out (source "s2d"). The figure noise_from_chain_run says whether the codes had their own run |
| Baseline wander sigma_w | A sqrt(pi f_c T_b) from the trim loop's measured corner (Baseline wander, below) |
| Random jitter | 0.01 UI rms, stated, not simulated |
| Trip points theta_i, with trained trims | the model bench passes the trim codes that training found (trim_even, trim_odd of the cold case's result). Each slicer is one of the lane model's: its mismatch offset (seeds 0 and 1) less the equaliser's output offset of the same seed, plus its trim code times the trim step, less the DC offset that the trim loop cannot remove at the trained offset code (the part of step (c_0 - code) beyond 5 uA, times the DC gain) |
| Trip points, without trims | the command has no trained trims, so both slicers take the largest residual offset over the four slicer seeds after an ideal trim, plus the same DC offset, with the worse sign |

The model measures the equaliser's offsets at gain 31 and weight 32 only, so the trims that training finds at gain 0 meet the same offsets at every code. The trained trims can still differ from the ideal ones by a step or more: at ss_105c through the high-bias photodiode the ck0 slicer's trim ended at +14 where +15 would have left -1.7 mV, so its trip point is -3.2 mV (model bench at ss_105c on the tree of 1478ced).

## Baseline wander

The trim loop holds the s2d output at its reference, and so it high-passes the data as well, with the low corner f_c of the s2d's response with the loop closed (the trim_loop run, trim_corner_hz in the parameter file). The cascade leaves it out, because Z_T is measured with hold = 1 and every response is flat below 10 kHz, and neither the 64 ns period of the pulse response nor the lane's short transient could show a corner near a microsecond. Near DC random NRZ data of long-run level +-A at the slicer input has a two-sided spectrum of A^2 T_b, and the first-order high-pass removes the part below about f_c, so

    sigma_w = A sqrt(pi f_c T_b),   A = (I_pp / 2) |H(0)|

where H(0) is the cascade's DC gain at the codes, taken as the area of the pulse response (with k_LS) over T_b. For example, at 300 mVppd and a 0.57 MHz corner, sigma_w is 1.6 mV. The slow corners' loop is slower, and the CTLE's boost lowers the DC level against the eye, so sigma_w at the trained codes ranges from 0.24 mV at ss_105c (99.6 kHz) to 1.53 mV at ff_m20c (565 kHz) through the low-bias photodiode (table in PRBS31 eye, below).

The error-rate estimate adds sigma_w to the noise in power. Its ISI distribution holds 25 ns of cursors, far too short for a memory of microseconds, and the wander of random data is a sum over very many bits, which is close to Gaussian. The PRBS31 eye instead applies the high-pass to its own waveform, v_w = v - LP(v), where LP is the first-order low-pass of time constant trim_tau taken by its exact discrete pole and started at the average light. The long pattern then shows the wander that its own bits make, including the slow start of PRBS31 from an all-ones register (28 zeros first), which a Gaussian term for random data would not show.

## PRBS31 eye

prbs31_eye sends 16 + 16,384 bits of PRBS31 from an all-ones register through the cascade with the wander, and measures the eye over the last 16,384 as pattern_eye does. The noise and the jitter are then folded in at the level that one of the N counted bits reaches, k = Q^-1(1 / N), which is 3.84 for 16,384 bits:

    height = H_w - 2 k sigma_n,   width = W_w(k sigma_n) - 2 k sigma_j

H_w is the eye height with the wander, W_w(m) the width measured after every 1 is moved down and every 0 up by m, sigma_n the whole path's noise at the codes (without the wander, which is already in the waveform) and sigma_j the stated 0.01 UI. The model bench takes the eye at the trained codes through the low-bias photodiode, as the lane runs. Its rows model_prbs31_eye and model_prbs31_width hold H_w and W_w(0), the eye of the signal with its wander and no noise, as every other eye row of the project is the eye of the signal alone and the noise is judged by the BER estimate. The folded eye is printed beside them (prbs31_noise_folded_eye_mv and prbs31_noise_folded_width_ui), and so is the eye without the wander (prbs31_no_wander_eye_mv).

PRBS7's 127 bits never hold a run long enough to fill the photodiode's 800 ps tail. At the trained codes of ss_105c (90, 26, 63) the model gives the lane's PRBS7 over 512 bits an eye of 118.2 mVppd and 0.56 UI (pattern_eye on the parameter file of the model bench below), while PRBS31 over 16,384 bits gives 55.6 mVppd and 0.31 UI before the fold. At every corner, through the low-bias photodiode at its trained codes:

| Corner | Codes | Noise (mV rms) | Trim loop corner (kHz), wander (mV rms) | PRBS31 before the fold (mVppd, UI) | Without the wander (mVppd) | Noise and jitter folded in (mVppd, UI) |
|---|---|---|---|---|---|---|
| tt_25c | 76, 31, 12 | 13.3 | 244, 0.86 | 167.4, 0.78 | 167.8 | 64.9, 0.36 |
| ss_105c | 90, 26, 63 | 17.7 | 99.6, 0.24 | 55.6, 0.31 | 55.6 | -80.8, 0 |
| ss_m20c | 90, 21, 30 | 16.5 | 198, 0.50 | 136.7, 0.56 | 136.4 | 10.3, 0 |
| ff_105c | 58, 31, 56 | 20.8 | 262, 0.45 | 84.5, 0.59 | 84.7 | -75.3, 0 |
| ff_m20c | 61, 31, 8 | 13.3 | 565, 1.53 | 126.1, 0.75 | 125.5 | 23.9, 0.24 |

The figures are from `signoff sim signoff/rx.toml model --corner CORNER` on the tree of 1478ced (ss_105c) and of bfb9566 (the other corners, the same model and bench). The wander moves the eye by less than 1 mVppd, and in either direction. The fold takes 2 x 3.84 sigma_n off the height, 102 to 160 mVppd, so the rows at the slow corners need a noise-free PRBS31 eye of about 230 mVppd at the present noise.

## Lane model

LaneModel follows the contract between the model and the logic. It sends PRBS7 or PRBS31 from an all-ones register and, for bit n of each 32-bit word, forms the slicer input

    v_n = (I_pp / 2) sum_k h_k s_(n-k) + G_DC (step (c_0 - code) - I_trim) + A_V(0) A_C(0) w(t - t_on) + e_n

where s = +-1 are the symbols (0 before the first bit, the light at its average), G_DC is the DC gain of the cascade at the present codes, I_trim is the trim loop's current, w is the wake term and e_n is Gaussian noise of the rms above from a generator seeded by seed. The even bits go to the slicer on ck0 and the odd ones to the slicer on ck180. Each slicer decides 1 when v_n exceeds its trip point, the trip point being the slicer's own mismatch offset less the equaliser's output offset of the same seed (seeds 0 and 1), moved by its trim code (sign bit 4, magnitude bits 3 to 0) times the measured trim step. The level bit beside each even bit is 1 when that v_n exceeds the level slicer's measured threshold.

The trim loop is first order with the time constant of the measured loop corner. While the enables are high and hold is low, I_trim moves towards step (c_0 - code), limited to +-5 uA. While hold is high it stays where it is. After the analog enables (en_bias, en_fe, en_eq) rise, the wake term w(t) is the s2d offset of the wake run less its settled value, continued past the run by an exponential fitted to its last quarter. On every wake but the first, I_trim also takes the step that the trim capacitor's worst leak over the longest idle gives.

The slope decision uses the detector model of the slope detector page (Model). For the present codes the lane model keeps one period of PRBS7 through the cascade, 32 samples a unit interval in time order, after a period of settling. Each word it takes the in-window time a crossing of that wave, scaled by the detector's large-signal gain and moved by the present DC offset, and the up share at the word's sref code. The word's decision is 1 with that probability. With en_clk low, data, level and up are 0. A word costs about 0.35 ms once the pulse responses of its codes are cached (Word-level behaviour).

## Large-signal gain

The cascade is a small-signal one. At the lane's 100 uApp the CTLE's boost stages swing more inside than at its output, and the transistor lane's CTLE output came out 0.83 of the linear model's across 0.5 to 12 GHz while its s2d output matched within 2.4 % (lane at tt_25c, codes 76, 31, 12, of d619c6e's tree; Design failures, model and logic). The equaliser's DC sweep at those codes stays within 3 % of linear at that swing, so the loss is not a static curve. Once training has found its codes, large_signal runs rx_front on the photodiode of the bias in question with a 4 GHz sine of 100 uApp on the average light, first as an AC run and then as a transient with Gear integration fitted over one period from 0.45 ns, and the ratio of the two amplitudes scales that bias's pulse response at those codes:

    p_LS(t) = k_LS(bias, gain, weight) p(t),   k_LS = |v_ctle,tran| / (|H_ac(4 GHz)| I_pp / 2)

At tt_25c at 76, 31, 12 through the low-bias photodiode k_LS is 0.873 at 4 GHz and 0.878 at 2 GHz (large_signal runs on the lane's parameters at tt_25c), so the frequency of the sine matters little. With it the model's eye for the lane's 512 bits goes from 220.6 to 192.7 mVppd against the lane's 169.1, 13.9 % over it. The clean-clone CI run of 861363d took k_LS at 2 GHz and printed a model error of 14.5 % at tt_25c. Training itself runs on the small-signal model, except for the slope detector, whose waveform takes the large-signal gain of its own run (the slope detector page, Model), and the noise is not scaled. The eyes, the error-rate estimate and the lane's model eye are taken with k_LS.

## Parameters and the runs that measure them

Every run is at the corner's header and cells, except the idle leak, which the specification places at ff_105c.

| Parameter | Run | What is measured |
|---|---|---|
| Z_T, A_V, A_C | ac_NN_gG_wW, seven runs | rx_front on the low-bias photodiode (Iph at 150 uA, no AC) with a 1 A AC source into the pad, hold = 1, the trim node forced to its reference by a VCVS, the CTLE on ctle_load with its clocks parked, codes through kit inverters, offset code from the runs below |
| s2d output noise | the last ac run | .noise at the s2d output against the pad source, the photodiode's section resistors noiseless |
| Chain noise | chain_noise_gG_wW (noise_at) | .noise at the CTLE output of the same deck at the figures' codes |
| Offset step, balance code c_0 | offset_60, offset_84 | held s2d offset at two offset codes, 150 uA of light, trim at its reference; the step is the offset per code over Z_T(DC) |
| Trim current per volt | offset_60_trim | the same with the trim node 20 mV above its reference |
| Trim loop time constant | trim_loop | AC with hold = 0, the low -3 dB corner of the s2d response against the open-loop gain; tau = 1 / (2 pi f_c). Its operating point gives the settled trim and filter voltages |
| Equaliser offsets | equaliser_mismatch | eight chains of bias cell, VGA and CTLE, each VGA and CTLE cell a copy with delvtrand on every device (31 mV / sqrt(nfin), seeds 2026 to 2033), inputs shorted through 250 Ohm at vdd - 0.16 V, gain 31, weight 32, one operating point |
| Slicer offsets, trim step | slicer_mismatch | four mismatched slicers (seeds 2126 to 2129) and one matched slicer at trim +15, each in a servo that moves its input 2 mV a cycle for 12 cycles and 0.5 mV for 8, trip point the mean input over the last 6 cycles; the matched slicer sits at zero at trim 0 by symmetry, so its trip point over 15 is the step |
| Level threshold | level_threshold | level slicer with both data slicers on its inputs through 420 Ohm, reference +-75 mV from ideal sources, input rising from 138 to 162 mV in 3 mV steps, one a clock cycle, and falling back; the mean of the two trip points |
| Detector steering curve and reference share | slope_steering_RATE | slope_det and ref_ladder on the bias cell, both sum nodes held by sources at the integrators' starting voltage, a DC sweep of the differential input from -300 to +300 mV in 2.5 mV steps at sref 0 and again at the rate's code |
| Up share table, charge a crossing, integrator constant | slope_start_*, slope_RATE_riseNps, slope_RATE_isi | the same cells, 300 mVppd of PRBS7 with linear edges through 420 Ohm at the CTLE's common mode (from the offset runs), rises of 25, 40 and 55 ps at 16 Gb/s (sref 12) and 20 and 55 ps at 8 Gb/s (sref 6), three settling words and two counted, 8 ps largest step; then PRBS7 through one pole, two words each at 200 mVppd, 400 mVppd and 300 mVppd with 10 ps edges; the integrator difference of every run is recorded for the fit; the benches sweep only the rate that they train at |
| Detector large-signal gain | large_signal_low_g31_w32 | the large-signal run below at gain 31 and weight 32 through the low-bias photodiode, before training |
| Idle leak | idle_leak | at ff_105c, enables low and hold high with the light on, no shunt resistors; the held trim and filter nodes sit on sources at their settled voltages, and each source's current over its capacitor is the leak rate |
| Leaked voltages | (from the above) | settled voltage plus rate x 100 us, the longest idle stated, clamped to the rails |
| Large-signal gain k_LS | large_signal_BIAS_gG_wW | at the trained codes: rx_front on the photodiode of that bias, AC at 4 GHz, then a 100 uApp sine at 4 GHz on 150 uA with Gear integration, fitted from 0.45 ns over one period |
| Exact responses at the trained codes | ac_90_gG_wW (add_codes) | the AC run above at the trained (gain, weight), which replaces the interpolated responses of those codes |
| Wake term | wake | bias, tia, tia_ref, s2d and the VGA, the light on, both held capacitors started at their leaked voltages, the enables rising at 1 ns with hold high throughout; s2d offset for 160 ns |

characterise runs at most two ngspice processes at a time (blocks.WORKERS), because signoff already runs several benches side by side. Its CPU time, counted from os.times() over the ngspice children, is written to the parameter file and printed as cpu_seconds. The chain noise of noise_at is a separate call with its own noise_cpu_seconds.

The lane, model and logic benches call characterised rather than characterise. The lane and the model bench at one corner would otherwise run the same blocks on the same cells twice, so the first bench to arrive runs them, with mismatch, in build/characterised/CORNER_KEY and the other waits on a file lock there and copies the parameter file. The key is a hash of the corner, the header and cells that the bench was given (less their comment lines, where signoff names the bench), the rates, and every source file that a block run reads (rx/*.py, spice/*.spice, channel/* and the two CTLE decks under benches/). A changed cell, a wire load scale or a patched copy of the tree therefore gets runs of its own. A bench that asks for no mismatch (the lane) gets the same file with the seeded slicer and equaliser offsets and the residuals at zero, which is what characterise itself gives without mismatch, except that the trim step then comes from the slicer run that also holds the seeded copies. The copy's cpu_seconds is 0, since the CPU was spent by the bench that ran the blocks. The large-signal run at the trained codes is shared the same way (a file lock and a folder of its own under the shared folder for each bias, gain and weight), since the lane and the model bench often train to the same codes through the low-bias photodiode. The exact responses and the noise at the trained codes, which only the model bench runs, stay in its own folders.

## Figures at tt_25c

From `python -m rx.model tt_25c` on the tree of b60215c, small-signal (before the large-signal gain was added), at the lane's former fixed codes 74, 31, 44 unless stated otherwise.

| Figure | Value |
|---|---|
| Statistical eye (1e-12, noise-free), low and high bias | 234.0 and 198.6 mVppd |
| Worst-pattern eye, low and high bias | 147.6 and 19.2 mVppd |
| PRBS7 eye through the linear model (pattern_eye), low and high bias | 343.5 and 348.2 mVppd |
| Statistical eye at 8 Gb/s, low bias, same codes | 205.9 mVppd |
| Noise at the slicer input, rms | 33.6 mV (whole-path .noise at 31, 44 with shot noise) |
| log10 of the error rate, low and high bias | -7.04 and -7.19 |
| Residual slicer offset assumed | 10.1 mV |
| Codes that the command's own emulation of the gain and slope loops settles on (not the RTL), low bias | gain 31, weight 13: eye 186.2 mVppd, noise 14.1 mV rms, log10 BER -14.5 |
| The same, high bias | gain 31, weight 4: eye 173.5 mVppd, noise 8.9 mV rms, log10 BER -27.3 |
| TIA and s2d DC transimpedance (Z_T at 10 kHz, hold = 1) | 2223 Ohm |
| Offset step, balance code | 2.036 uA, 74.78 |
| Trim loop corner, time constant | 245 kHz, 0.651 us |
| Trim current per volt of the trim node | 168 uA/V |
| Equaliser output offset over 8 seeds (gain 31, weight 32) | -26.8 to +35.4 mV, sigma 24.6 mV |
| Slicer offset over 4 seeds, trim step | -5.1 to +1.8 mV, sigma 3.1 mV; 1.87 mV a step |
| Level slicer threshold | 150.0 mV (3 mV steps) |
| Idle leak after 100 us at ff_105c, trim and filter capacitors | -0.05 and +2.39 mV |
| s2d offset after the enables rise (hold high) | 234 mV at 5 ns, 257 mV at 20 ns, 111 mV at 60 ns, 18.8 mV at 100 ns, 2.25 mV at 150 ns |
| Wake settling to within 2 mV of the settled s2d offset | 152 ns |
| CPU time of characterise, of the three chain .noise runs | 205 s, 20 s |

At the lane's codes the linear model's PRBS7 eye is 343.5 mVppd, where the transistor analog path gave 300 mVppd over 127 bits (lane.py --front, the VGA note), so the model reads about 14 % high there, which fits the compression that it leaves out. Three results matter for the design:

- The noise at the slicer is large at weight 44. The input-referred density of the front end is 8.8 pA/sqrt(Hz) at 1 GHz and 19.5 pA/sqrt(Hz) at 8 GHz (from the ac run's .noise), and the CTLE lifts it with the signal's high frequencies, so the error rate at the lane's codes is about 1e-7. At the lower weights that the loops settle on in the model the estimate is below 1e-14.
- The equaliser's output offset at the top gain code spreads with a sigma of 24.6 mV, and the trim loop holds only the s2d output, so the data slicers' own trims must absorb it. Their range is 15 steps of 1.87 mV, 28 mV, which two of the four seeds exceed, leaving 10.1 mV and 6.8 mV.
- After the enables rise, the s2d offset takes 152 ns to come within 2 mV, much longer than the 60 ns that the wake budget allows the TIA and s2d. The leak itself is negligible, so the slow part comes from the blocks starting up with the light on. We have not yet found which node sets it; the sink DAC's gate filter (50 kOhm with 0.4 pF) is the first candidate.

Several parameters can be set beside the block benches' own figures at tt_25c (their notes):

| Quantity | Model's run | Block bench |
|---|---|---|
| TIA and s2d DC gain | 2223 Ohm | 2233 Ohm (frontend_op) |
| Trim loop corner | 245 kHz | 0.25 MHz (frontend_op) |
| Balance code | 74.78 | 74 (s2d_offset's bisection) |
| VGA top-code gain | 2.22 dB | 2.24 dB (vga_ac) |
| CTLE at code 63, 8 GHz over DC | 17.96 dB | 17.67 dB (eq_ac) |
| Level slicer threshold | 150.0 mV | 147.2 to 152.0 mV over the corners (level_slicer) |
| Slicer trim step | 1.87 mV | 1.6 to 2.0 mV over the corners (slicer_offset) |

## Training on the model

The model bench (benches/model.py, `make model`) characterises the corner, runs the training RTL on it through both photodiode biases, the 15 uApp case and the idle case, and then takes the eyes and the error-rate estimate at the codes that training found, after their own AC run and large-signal gain. The figures below are from the clean-clone CI run of 7bab16d.

| Corner | Cold training, low and high bias (us) | Wake (ns) | Codes found, low bias (offset, gain, weight) | Codes found, high bias | Eye, high bias (mVppd) | log10 BER, low bias | Noise, low bias (mV rms) | Failed checks |
|---|---|---|---|---|---|---|---|---|
| tt_25c | 4.63, 5.16 | 146 | 76, 31, 12 | 76, 31, 3 | 133.0 | -12.2 | 13.3 | 0 |
| ss_105c | 5.43, 4.25 | 168 | 90, 27, 63 | 87, 31, 24 | 116.4 | -4.01 | 18.9 | 0 |
| ss_m20c | 3.56, 2.87 | 172 | 90, 20, 32 | 84, 15, 31 | 79.9 | -6.86 | 16.3 | 3 |
| ff_105c | 4.77, 3.98 | 114 | 58, 31, 56 | 57, 31, 37 | 54.6 | -4.30 | 20.8 | 0 |
| ff_m20c | 4.86, 5.31 | 130 | 61, 31, 8 | 62, 31, 2 | 82.7 | -9.20 | 13.3 | 3 |

The 15 uApp case ends in weak_input_timeout at every corner. The failed checks at ss_m20c and ff_m20c are the offset that the refining search leaves for the trim loop (5.0 to 15.3 uA against 5 uA), because both slicer trims end at or next to their limits against the equaliser's offset of the seeds that the model's slicers take. The error-rate estimate misses the specification's 1e-12 at both slow corners: the weight trains to its top at ss_105c, where the eye of the low-bias photodiode at 1e-12 is only 25.7 mVppd, and at ss_m20c the high-bias case is the worse one (log10 -5.09, 22.8 mV of residual offset against a 79.9 mVppd eye). At ff_105c the weight trains high through the high-bias photodiode, and that eye is 54.6 mVppd; no code pair of the model reaches 100 mVppd there (doc/failures.md). These rows wait in signoff/pending with their figures.

Since the cells were redrawn, vga and slicer list their transistors in another order, so the fixed seeds draw their offsets onto other devices. The figures at ss_m20c moved most: the high-bias eye was 126.0 mVppd in the clean-clone CI run of 861363d.

The bench took 277 and 312 CPU s in two runs of `python3 benches/model.py --corner tt_25c` on the tree of 91e2a5a, and 168 and 221 s on that of bf48434, with the same codes, training times and wake time. The machine was shared with other simulations (load 6 to 8), which moved the CPU time of one and the same run by up to a third. The cuts were the large-signal run with Gear (Design failures, cost of the model and logic benches), the slope detector's sweep at 16 Gb/s only, two ngspice processes at a time, cocotb rewriting the harness's assertions only, the idle watched by the wrapper, and the model's FFT convolution without scipy.signal. The large-signal gains moved from 0.8729 to 0.8722 (low bias) and from 0.8685 to 0.8678 (high bias), the eyes from 156.14 to 156.04 and from 133.03 to 132.87 mVppd, and log10 BER from -12.22 to -12.20 and from -21.63 to -21.60.

### Trained codes against the code grid

The loops do not settle at the best eye at every corner, so the bench holds the trained codes against the best that the model's own code grid gives at the same corner. The grid is that of the model grid bench (Code grid, below): every weight code from 0 to 60 in steps of 4, and 63, each at the gain code whose settled 1 is nearest the 150 mV level target, chosen on the small-signal model as training chooses it. Each point then takes the trained offset code and slicer trims, the large-signal gain measured at the trained codes of that bias, and the same eye (1e-12) and error-rate estimate as the trained codes.

The noise at a grid point is interpolated from the chain runs that the bench made at the two biases' trained codes (Noise sigma_n, above), because a chain run costs about 4 CPU s and the 34 points would add about 140 CPU s to a bench whose share is 300. At ss_105c, chain runs at four grid points gave 6.92, 20.16, 17.27 and 4.93 mV rms at (31, 8), (31, 48), (28, 52) and (31, 0), where the interpolation gave 6.74, 20.56, 17.53 and 4.38 (noise_at on the parameter file of the model bench at ss_105c on the tree of d10d880). The interpolation is therefore within 3 % except at weight 0, and at (31, 8) it reads the estimate 0.36 decades better than the point's own run, which makes the rows stricter rather than looser.

The rows hold the trained eye to at least 80 % of the best and the trained log10 BER to within 1.5 decades of the best. Both are taken against the better of the grid's best and the trained codes themselves, so trained codes that beat the grid read 100 % and 0 decades. The bench prints the grid's best figures and their codes beside the trained ones, and every grid point as a comment line.

| Corner, bias | Trained codes | Trained eye (mVppd), log10 BER | Grid's best eye (gain, weight) | Grid's best log10 BER (gain, weight) | Eye share, BER gap |
|---|---|---|---|---|---|
| ss_105c, low | 90, 26, 63 | 25.6, -4.15 | 74.3 (31, 16) | -9.39 (31, 8) | 34.4 %, 5.24 decades |
| ss_105c, high | 87, 31, 24 | 116.3, -9.99 | 116.3 (31, 24) | -20.28 (31, 4) | 100 %, 10.29 decades |
| ss_m20c, low | 90, 21, 30 | 121.2, -7.01 | 166.7 (29, 8) | -12.47 (29, 8) | 72.7 %, 5.47 decades |
| ss_m20c, high | 84, 15, 31 | 79.8, -5.31 | 216.0 (29, 4) | -15.79 (29, 4) | 36.9 %, 10.48 decades |
| tt_25c, low | 76, 31, 12 | 156.0, -12.36 | 175.0 (31, 16) | -12.36 (31, 12) | 89.2 %, 0 decades |
| tt_25c, high | 76, 31, 5 | 150.8, -20.82 | 168.9 (31, 12) | -20.98 (31, 4) | 89.3 %, 0.16 decades |
| ff_105c, low | 58, 31, 56 | 82.5, -4.17 | 84.6 (31, 40) | -8.95 (31, 12) | 97.5 %, 4.78 decades |
| ff_105c, high | 57, 31, 37 | 54.3, -5.49 | 66.1 (31, 16) | -16.55 (31, 4) | 82.2 %, 11.05 decades |
| ff_m20c, low | 61, 31, 8 | 110.6, -9.67 | 157.9 (31, 20) | -9.67 (31, 8) | 70.1 %, 0 decades |
| ff_m20c, high | 62, 31, 2 | 82.6, -14.57 | 120.2 (31, 8) | -16.19 (31, 4) | 68.7 %, 1.62 decades |

The figures are from `signoff sim signoff/rx.toml model --corner CORNER` on the tree of 1478ced (ss_105c) and of bfb9566 (the other corners, the same model and bench). All four rows hold only at tt_25c. At ss_105c the high-bias codes sit exactly at the grid's widest eye, yet their estimate is ten decades short of the grid's best. Weight 24 carries 12.1 mV rms of noise where weight 4 carries 5.5 mV, for 26.7 mVppd more eye, so an adaptation that aims at the widest eye misses the error-rate row wherever the noise rises this fast with the weight.

The grid and the PRBS31 eye cost 6.1 CPU s at ss_105c (figures_cpu_seconds). At ss_105c the whole bench took 194.6 CPU s on the tree of d10d880, and 230.8 and 204.1 s in two runs on the trees of 1478ced and c1de607 with the same figures, so the difference is mostly the machine's load (6 to 9 on 8 cores). On bfb9566 it took 311.0 s at ss_m20c, 311.1 s at ff_105c, 204.4 s at ff_m20c and 239.5 s at tt_25c, at loads of 8 to 9, with the grid and PRBS31 eye at 6.7 to 10.9 s of that.

`make half` runs the same bench at 8 Gb/s (sref 6). At tt_25c on the tree of 08a8ac6 it trained in 9.02 and 9.87 us, with eyes of 166.4 and 122.6 mVppd and log10 BER of -10.9 and -17.7 (low and high bias), and it woke in 236 ns. The harness's 200 ns wake check counts that as a failure, although 16 clean words alone take 64 ns at 8 Gb/s.

## Code grid

The model grid bench (benches/model_grid.py, bench model_grid, `make grid`) gives the model's statistical eye over its own code grid at one corner from AC runs alone, with no transient and no training. It takes the balance offset code from the held s2d offset at codes 60 and 84, as characterise does, and then makes the model's transfer run (rx_front on the low-bias photodiode with a 1 A AC source at the pad, hold = 1, the trim node at its reference) at each of the model's gain codes (0, 5, 10, 16, 21, 26, 31) at weight 0, and at weights 8, 24, 44 and 63 at gain 31. Each of the two decks is one ngspice process under KLU, with alterparam and reset between its analyses.

The cascade is the model's, with one difference. Each CTLE response is the CTLE output at gain 31 over the VGA output of the flat run at that gain, so at gain 31 every measured weight gives the measured cascade, with the CTLE loading the VGA as it did in the run. Weights in between are taken linearly and gains log-linearly, as in the model.

For each weight code from 0 to 60 in steps of 4, and 63, the bench takes the gain code whose settled 1 (level_of) is nearest the 150 mV level target, as the gain loop would, and the noise-free statistical eye at 1e-12 there. The best of these rows through each photodiode is the grid's best eye, the figure that trained codes can be held against at each corner. Note that it leaves out the large-signal gain k_LS, so it reads higher than the model bench's eyes. The eye of weight 0 at the same gain shows what the equaliser adds. The rows are written to grid.csv in the run folder and to the log as comments.

| Figure | Meaning |
|---|---|
| grid_eye_BIAS_bias_mv | best eye on the grid (mVppd) |
| grid_gain_BIAS_bias, grid_weight_BIAS_bias | its codes |
| flat_eye_BIAS_bias_mv | weight 0 at the same gain |
| equaliser_opening_BIAS_bias_mv | the best eye less the flat one |
| balance_code | offset code at which the held s2d offset crosses zero |
| cpu_seconds | the bench and its ngspice runs |

From `python -m rx.grid --corner CORNER` on the tree of 4715216 (signoff sim at tt_25c gave the same figures):

| Corner | Low bias: best eye (gain, weight) | Low bias: flat | High bias: best eye (gain, weight) | High bias: flat | CPU s |
|---|---|---|---|---|---|
| tt_25c | 190.6 (31, 16) | -50.0 | 213.3 (31, 12) | 53.1 | 25 to 35 |
| ss_105c | 73.5 (31, 12) | -34.7 | 131.5 (31, 24) | 36.0 | 28.9 |
| ss_m20c | 168.9 (29, 8) | -45.2 | 242.4 (29, 4) | 91.0 | 30.3 |
| ff_105c | 98.3 (31, 48) | -26.5 | 84.3 (31, 20) | 20.4 | 17.7 |
| ff_m20c | 191.6 (31, 20) | -66.4 | 161.0 (31, 8) | 31.5 | 34.0 |

The flat code closes the eye of the low-bias photodiode (11 dB at 8 GHz) at every corner, and leaves that of the high-bias photodiode (6 dB) open. At ff_105c the low-bias eye is within 3 mV of its best from weight 28 to 63, so the best weight there is poorly defined, and the settled 1 stays below 150 mV even at gain 31.

The CTLE output is close to linear in the weight code, but not quite. With all 17 weights measured at gain 31 at tt_25c and at ff_105c, the responses taken linearly from the five measured codes were within 0.84 % between 100 MHz and 20 GHz, and every grid figure within 0.5 mV. From codes 0 and 60 alone the error reached 7.8 % at weight 16. The VGA taken log-linearly between codes 26 and 31 was within 1.7 % of its runs at 27 to 30 (tt_25c). The 17 weight runs alone had cost 52 CPU s at tt_25c.

The row model_flat_eye holds the flat code's eye through the high-bias photodiode at the grid's gain at or above zero. The specification's boost span is counted from flat, and a bottom code that already boosts would over-equalise a channel of little loss, with no lower code for the slope loop to reach. The least margin is 20.4 mVppd at ff_105c.

## Adaptation

The slope loop settles where the detector's up share falls through one half at sref 12. With the detector model of the slope detector page (Model), that point is far from the best eye at some corners, because the in-window time a crossing stops falling with the weight long before the weight reaches the top. Above the best eye the gain loop takes the gain down as the weight rises, to hold the settled 1 at 150 mV, and the edges get no faster. Through the low-bias photodiode at tt_25c the in-window time is 37.2 ps at weight 16, 34.5 ps at 24 and 31 to 34 ps from 32 to 63, so at sref 12 (a balance near 31 ps) the loop drifts to weight 52, where the eye is 120.1 against 209.6 mVppd at weight 19. At ss_105c the best eye through the low-bias photodiode needs 66 ps a crossing, which no code of four sref bits reaches (15/48 balances about 39 ps).

We compared three criteria that keep the edge slope as the measurement that moves the weight, for every weight code at the gain code whose settled 1 is nearest the level target (as the model grid takes it):

- (a) A knee. The weight steps up from 0 while one more step shortens the measured in-window time by at least a set fraction of it. Each reading is a search on sref for the code at which up stops winning the majority, so the detector works as a measurement. A reading at the top of the sref range is no measurement, and the weight always steps past it. The fraction and the step were searched over 2 to 30 % and 2, 4 and 8 codes. With four sref bits every setting was limited to 77 % of the best eye at ss_105c (low bias) by the range, so the table also gives the knee with a fifth sref bit (step 4, fraction 1/8).
- (b) sref from an outer loop on the level slicer. For each sref code the slope loop settles at its own weight, and the outer loop keeps the code at which the level slicer calls isolated 1s (010) high as often as settled 1s (111), with the model's noise at the codes.
- (c) A window that scales with the settled 1 (the detector's input taken times 150 mV over the settled 1), sref 12.

| Corner | Bias | Best eye (weight, gain, mVppd) | Grid's best weight | In-window time at the best eye (ps) | Up share there at sref 12 | sref 12 | (a) four sref bits | (a) five sref bits | (b) sref, weight, eye | (c) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_25c | low | 19, 31, 209.6 | 16 | 33.6 | 0.85 | 52, 120.1 | 18, 207.9 | 16, 201.0 | 15, 15, 195.9 | 63, 101.9 |
| tt_25c | high | 12, 31, 203.9 | 12 | 29.5 | 0.25 | 11, 202.5 | 12, 203.9 | 12, 203.9 | 12, 11, 202.5 | 10, 200.3 |
| ss_105c | low | 15, 31, 82.3 | 12 | 66.0 | 1.00 | 63, 29.4 | 36, 63.3 | 20, 80.3 | 1, 63, 29.4 | 63, 29.4 |
| ss_105c | high | 27, 31, 141.4 | 24 | 32.7 | 0.74 | 63, 72.8 | 22, 141.1 | 20, 140.4 | 13, 26, 141.3 | 63, 72.8 |
| ff_m20c | low | 21, 31, 175.9 | 20 | 24.8 | 0.00 | 14, 164.0 | 16, 169.7 | 16, 169.7 | 14, 12, 157.3 | 10, 144.8 |
| ff_m20c | high | 8, 31, 135.1 | 8 | 25.9 | 0.01 | 6, 134.3 | 8, 135.1 | 8, 135.1 | 14, 4, 124.6 | 3, 112.8 |

Each criterion's cell gives the weight and the model's noise-free statistical eye there (mVppd). The eyes are small-signal, as the grid's are. The table comes from `python3 tools/slope_criteria.py` on the parameter files of `python -m rx.model CORNER` on the tree of db20bfa, and the grid's best weight from `python -m rx.grid --corner CORNER` (its code is that of d10d880). The model's own best weight differs from the grid's by up to 3 codes, because the model takes the CTLE between seven measured weights and the grid between five at gain 31.

The command's own emulation of the loops (trained_codes) balanced the slope loop at sref 12 in the same runs and settled at weight 47 (tt_25c, low bias), 19 (tt_25c, high), 63 and 48 (ss_105c) and 14 and 6 (ff_m20c). It now follows the logic (below).

The knee with five sref bits keeps every corner and bias at 95.9 % of the best eye or more (201.0 of 209.6 mVppd at tt_25c, low bias, is the worst). Its settings are not critical. Steps of 2 codes with a fraction of 5 to 6 %, 4 codes with 10 to 15 %, and 8 codes with 25 to 30 % all kept the worst case at 0.96 of the best eye. Steps of 4 with 1/8 take the fewest readings of those. A fixed sref 12 reaches only 36 % at ss_105c (low bias) and 51 % at ss_105c (high bias). (b) fails wherever the gain loop runs out of range, because with the settled 1 under the level threshold at the top gain code both kinds of 1 are called low and the figure carries no information (ss_105c, low bias, 36 %). Its best code also wanders from 12 to 15 over the other cases. (c) does not help, because the gain loop already holds the settled 1 at its target wherever it can, and where it cannot the scaled window only reads the edges as slower still.

We recommend (a) with a fifth sref bit. It measures the edge slope, and the decision rests on differences of readings, so the comparator's offset and the sref columns' mismatch, which move every reading by about the same code, cancel to first order, where a fixed set point carries them.

The logic runs (a) with the four sref bits that slope_det has, steps of 4 and a fraction of 1/8 (the training note, Slope reference and the knee). The evaluation takes the gain at its settled code for each weight, as if the gain loop settled between readings. The logic holds the gain through each knee pass and alternates gain passes and knee passes until neither moves, and trained_codes emulates exactly that order: a gain pass to the level nearest the target at the weight held (8 in the first round), then a knee pass from weight 0 with that gain held. On the same parameter files (`python -m rx.model CORNER` on the tree of 858d0ec, `python3 tools/slope_criteria.py` on the three files) it settles here:

| Corner | Bias | Gain, weight | Eye (mVppd) | Of the best eye | The same setting with the gain settled at each weight: weight, eye |
|---|---|---|---|---|---|
| tt_25c | low | 30, 20 | 194.8 | 93 % | 16, 201.0 |
| tt_25c | high | 31, 12 | 203.9 | 100 % | 12, 203.9 |
| ss_105c | low | 31, 36 | 63.3 | 77 % | 36, 63.3 |
| ss_105c | high | 31, 20 | 140.4 | 99 % | 20, 140.4 |
| ff_m20c | low | 31, 16 | 169.7 | 96 % | 16, 169.7 |
| ff_m20c | high | 31, 8 | 135.1 | 100 % | 8, 135.1 |

The held gain costs one step at tt_25c through the low-bias photodiode. In the first round the gain pass at weight 8 leaves 31, and at that gain the step from 16 to 20 shortens the reading from 14 to 12, which pays. With the gain settled at each weight the reading at 20 is 13 (gain 30), which does not, and the evaluation stops at 16. The first gain pass at weight 32 was worse: it left the gain at 27 to 29, the readings stayed at the top code up to weight 20, and the knee ended at 24 (183.6 mVppd) and 16 (166.8) at tt_25c. Only 16 Gb/s was evaluated.

### A longer reading range, tried and not kept

The model bench of the clean-clone CI run of 7f4f2a2, with the RTL on each corner's model, still ended at 67.1 % of the grid's best eye at ss_105c (low bias, weight 40), where the readings sat at the top sref code, and at 36.1 % at ss_m20c (high bias), where each gain pass lowered the gain at the higher weight that the knee had found and the readings at the lower gain stayed at the top code further up. We tried slope_det's reference columns with twice the fins (I_ref = sref / 24 x I_g, registers at 6 and 3, which switch the same fins as 12 and 6 did), a knee fraction of 3/16 and one more gain pass after a third knee that moved the weight. The fraction was chosen on the emulation of the loops (trained_codes) over the block runs of that CI run, at 1/8, 3/16 and 1/4: the worst case over the five corners and both biases was 62 %, 89 % and 77 % of the best eye. With a fourth sref bit's worth of range but the fraction at 1/16 or 3/32, ss_105c (low bias) stopped at weight 28 and ss_m20c (high bias) at 24, with 89 % and 54 %.

The model bench with the RTL (`signoff sim signoff/rx.toml model --corner C` at each corner in turn, commit 2afd963) gave:

| Corner | Trained eye, low and high bias (% of the grid's best) | log10 BER estimate, worst bias | BER gap to the grid's best, low and high bias (decades) | Eye through the high-bias photodiode (mVppd) |
|---|---|---|---|---|
| tt_25c | 100, 96.2 (94.8, 88.1) | -11.21 (-9.81) | 0.65, 2.88 (2.24, 6.73) | 154.1 (140.0) |
| ss_105c | 99.0, 78.3 (67.1, 100) | -9.58 (-4.83) | 0, 0 (4.36, 10.99) | 101.4 (114.4) |
| ss_m20c | 100, 57.5 (85.8, 36.1) | -6.64 (-4.45) | 0.70, 7.26 (5.39, 10.22) | 114.7 (75.0) |
| ff_105c | 95.4, 97.8 (95.3, 84.8) | -7.30 (-4.19) | 1.84, 4.53 (4.66, 10.99) | 70.2 (56.3) |
| ff_m20c | 90.1, 91.7 (97.1, 100) | -9.19 (-8.07) | 0.05, 0 (1.08, 2.57) | 104.9 (105.6) |

The figures in parentheses are those of the CI run of 7f4f2a2. By the model's own measures every corner but the high-bias case at ss_105c got better. The transistor lane disagreed. At ss_105c it trained to 90, 31, 12 and its PRBS7 eye at the slicer input fell to 83.4 mVppd (0.90 UI, 0 errors in 512 bits), against 107.5 mVppd at 90, 30, 40 in the CI run, under the 100 mVppd of the eye row (`python3 benches/lane.py --corner ss_105c` on commit 2afd963). The analog path alone, with 127 bits of PRBS7 at ss_105c (`python3 benches/lane.py --corner ss_105c --front GAIN,WEIGHT`), gave 88.4, 96.8, 101.3 and 112.4 mVppd at weights 12, 20, 24 and 40, while the statistical eye on random data falls over the same weights (75.5 mVppd at 12, 49.1 at 40 in the model bench). The two eyes want different weights at ss_105c, and no weight gives either of them 100 mVppd on random data, so the change was taken out again: a training that moves the weight toward the random-data eye there costs the PRBS7 eye row, which is met today. Widening the random-data eye at ss_105c is a matter of the equaliser.

## Word-level behaviour

`python3 tools/model_words.py build/model/tt_25c/params.npz [--bias high]` runs the lane model on the parameter file above, with the codes held at 74, 31, 44, the trims at zero and hold high, and counts 64 words after 100 words of wake settling at each setting. 10,000 words took 2.0 CPU s.

| Setting | Low bias | High bias |
|---|---|---|
| Ones density at offset codes 30, 50, 58 | 0.716, 0.523, 0.506 | 0.591, 0.509, 0.505 |
| Ones density from code 66 to 98 | 0.504 (PRBS7's own) | 0.504 |
| Ones density at offset codes 106, 118, 126 | 0.498, 0.447, 0.367 | 0.502, 0.476, 0.444 |
| Level bits set at gain 16, 24, 31 | 0.005, 0.351, 0.498 | 0.232, 0.442, 0.502 |
| Up share at weight 0, 8, 12, 16, 24, 32 (gain 31) | 1, 1, 1, 1, 0.34, 0.03 | 1, 0.97, 0.22, 0.03, 0, 0 |
| Errors at 74, 31, 44 | 0 in 2048 bits | 0 in 2048 bits |

The up share row is from the detector model of the slope detector page (Model), on the parameter file of `python -m rx.model tt_25c` on the tree of db20bfa, where 10,000 words took 3.1 to 3.6 CPU s.

The density leaves one half at about code 58 below and 104 above, so the midpoint is near 81 where the balance code is 74.8. The shift of about 6 codes (12 uA) comes from the equaliser offsets of seeds 0 and 1 (33 and 35 mV at the slicers' inputs), which the untrimmed slicers see. An offset search made before the slicer trims are trained would therefore land beyond the trim loop's 5 uA in this model.

## Circuit fault

tests/faults/ctle_degeneration.patch is a deliberate test bug for the model's rows. It puts 0.6 pF where ctle_flat has 6 fF across its source resistor, so the flat stages boost from about 0.2 GHz and the flat path peaks more than the boost path. In the model at tt_25c (`python -m rx.model tt_25c` on a copy of the tree of b60215c with the patch applied) the CTLE then lifts 8 GHz by 22.9 dB over its DC gain at weight code 0 and by 18.0 dB at 63, so a lower code boosts more. With the training RTL on the patched model (model bench at tt_25c on a copy of d619c6e's tree with the patch) both cold cases end in a phase time-out, the refining offset search leaving 5.7 and 17.9 uA, and through the high-bias photodiode the codes end at 66, 12, 0, where the eye is -50.5 mVppd, closed. The fault is aimed at model_flat_eye, whose bench costs AC runs only. On a copy of the tree of 4715216 with the patch (signoff sim of model_grid at tt_25c), the flat code's eye through the high-bias photodiode is -45.1 mVppd at gain 20, closed, where the clean tree gives +53.1 at gain 31, and -38.6 at ff_105c (`python3 benches/model_grid.py --corner ff_105c` on the same copy) against +20.4. The grid's best eyes fall from 190.6 and 213.3 to 105.4 and 67.7 mVppd (low and high bias), both at weight 63, because the boost now falls as the weight rises.

## What the model leaves out

- Every block is linear, apart from the one large-signal gain k_LS at the trained codes. The CTLE's first stages stay within 1 dB of linear only to about 360 mVppd at tt_25c (ctle_swing), while the linear model swings 935 mVppd (1st to 99th percentile) at gain 31 and weight 44. Its edges are therefore steeper than the transistor path's, so in the model the slope loop's set point falls near weight code 12 where the transistor path's best eye was at 44, and the level bits come more readily at high gain.
- The sampling instant is the best phase of each code's pulse response, an ideal clock placement. The lane fixes one delay for the whole run.
- A code change takes effect at the next word, with no analog settling of the VGA or CTLE.
- The slope decision carries the comparator's offset as a spread of each decision, not as one fixed offset of the part. The window's own mismatch and that of the sref columns are left out, and the level slicer has no offset of its own.
- The detector's waveform takes one large-signal gain, measured at gain 31 and weight 32, for every code. At weight 16 it was 3 to 7 % higher (Adaptation).
- The equaliser's offsets are measured at gain 31 and weight 32 only.
- Jitter enters the error-rate estimate and the PRBS31 eye's width only, and the lane model's noise is white from bit to bit.
- The baseline wander is one first-order high-pass at the corner that the trim_loop run measures. The lane model's own trim loop follows the DC error of the offset code only, so training sees no wander.
- The trim loop is first order and clamped at +-5 uA, where the trim pair spans about +-12 uA.
- The wake leak is the worst case after 100 us, whatever the idle's length.
