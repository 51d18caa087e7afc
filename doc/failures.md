# Design failures

Each entry gives what failed, the cause and the fix.

## Channel

- **Photocurrent sign.** The first channel took its current into `light`, so the lane's source (`iph light 0`) would have pulled 150 uA out of the TIA input. The sense source was reversed, and the pulse-response test now catches a flip.
- **11 dB out of reach.** With equal tail shares and the fastest diffusion section near 8 GHz, the low-bias loss topped out near 10.7 dB. The sections were moved to 6.4, 1.1 and 0.2 GHz with more weight on the slowest.

## Front end

- **TIA ringing and slow corner.** Three plain inverter stages (intrinsic gain 12 to 40 each) rang at ff and were too slow at ss_105c. Each stage now has a diode-connected inverter load, so its gain is a fin ratio, and C_F was added across R_F.
- **Idle input pulled up.** A footer switch let the last stage drive its output high in idle, and R_F fed 280 uA into the grounded input. An slvt footer also leaked about 200 uA at ff_105c. The stages now have an lvt header.
- **Trim range at ff.** The high s2d common mode lifted the gm cell's tail, so its output could not reach the trim range and the offset reached 9 mV. The gm cell moved to an rvt pair with two devices in series a side.
- **Trim reference in idle.** The trim reference floated to vdd in idle and drew about 60 uA through the trim pair into isink. Its enable switch moved to the top of the divider.
- **Trim loop too fast.** The loop's unity-gain frequency reached 1.55 MHz at ff_m20c. The trim capacitor went to 7 pF and the pair to 28 fins a side.
- **Offset code per corner.** The sink DAC's step follows iref, which scales as 1/rscale, so code 75 carries 150 uA only at tt and leaves 25 to 37 uA at the other corners, far beyond the trim range. The lane first used round(75 x rscale): 75, 90 and 60.
- **Offset code from a formula.** With the bias cell feeding the s2d, round(75 x rscale) was wrong by 3 to 4 codes at ss_m20c and ff_105c, because the bias outputs and the DAC's drain voltage move with the corner as well as with rscale. At ff_105c code 60 put the trim 110 mV below its reference, at the end of its range, with -9.5 mV of s2d offset (closed loop at code 60 in s2d_offset's deck, cells before the change). The code is now found by bisection on the real front end (s2d_offset, rx/offset.py), which gives 74, 89, 93, 56 and 59 for tt_25c, ss_105c, ss_m20c, ff_105c and ff_m20c. Every front-end deck runs the same search before it measures.
- **Weak trim loop.** The trim loop's DC gain was only 2 to 8 (a 4 uA light step was rejected by 10 to 19 dB), because the gm cell's gain was about 18 and the trim pair's 5 uA tail gave about 54 uS. Stacking four devices a side in the gm cell alone moved it by less than 1 dB. The gm cell is now four high at 1 uA a side and the trim pair has a 12 uA tail, which gives 21 to 31 dB with the loop still under 1 MHz.
- **Second unity crossing of the TIA loop.** The bond wire resonates with the junction and pad near 36 GHz, where the amplifier still has a gain of about 9, and the loop crossed unity twice more with 8 to 23 degrees of margin (tia_loop). At the crossed corner ss_m20c_fastrc the margin there was -7.8 degrees, and a 20 uA, 5 ps kick at the TIA input rang at 37 GHz and grew from 6.8 to 19.3 mVpp over 1.5 ns. A larger or smaller C_F and extra capacitance on the second stage's output moved the peak by 3 dB at most. A resistor in series with the input damped it but cut the TIA bandwidth at ss_105c from 11.5 to 4.1 GHz. A series RC from the input to vss damps it (100 Ohm and 80 fF gave at least 55 degrees), but together with the 4 fF C_F it took the eye of the analog path at ss_105c from 143 to 83 mVppd, and more CTLE boost did not bring it back. Without C_F the in-band peaking returns. The TIA now has RD (70 Ohm) and CD (100 fF) from its input to vss and no C_F.
- **Bench cost.** At tt_25c (`signoff sim signoff/rx.toml BENCH --corner tt_25c` on 91e2a5a, machine load 8 to 18) frontend_idle took 290 CPU s, frontend_wake 107, s2d_offset 77, tia_loop 48 and tia_noise 32. Every operating point of the front end needed about 390 Newton iterations, because the first pass from zero never converged and gmin stepping followed, and the searches ran 9 or 10 of them, s2d_offset and tia_loop each in a run of its own. frontend_idle ran 40 ns at a 2 ps largest step (20,020 points) and frontend_wake 80 ns at 1 ps (80,024 points). The ops now skip the first pass, the decks alter the code sources without reparsing, and the held search of s2d_offset and tia_loop and tia_loop's two injections run in one ngspice run each. frontend_idle takes a 5 ps largest step, because 10 ps aborted at 59 ps at ff_m20c (timestep too small at iref) and 20 ps at 0.53 ns at tt_25c, and frontend_wake takes 5 ps with only its two outputs saved. With these changes (5be7a7c and abbdaa3) the same tt_25c runs took 132, 13, 47, 39 and 32 CPU s with a load of 3 to 10. Every offset code stayed the same and every figure moved by at most 0.2 %, except frontend_wake's hold_release_step_mv (0.179 to 0.176 mV) and frontend_idle's trim_idle_drift_mv (0.0211 to 0.0213 mV). A DC sweep over the 128 offset codes, which should have let each op start from the last, fell back to gmin stepping at every point and took tia_noise to 572 CPU s.
- **Bench cost, second cut.** frontend_idle ran all of its 40 ns at the 5 ps largest step (8,021 time points, 16,291 transient iterations, 155.3 CPU s at tt_25c and 131.8 at ff_m20c), although from 3 ns on only leakage moves. The run now stops at 3 ns and resumes with nostepsizelimit set, which lifts the largest step from tstep (5 ps) to tstop/50 (0.8 ns). It then took 676 time points and 1,628 transient iterations, 51.8 CPU s at tt_25c and 39.8 at ff_m20c, and 211 CPU s over the five corners against 711 before. Every figure stayed within 0.02 % at all five corners, and only active_current_ma and idle_current_ua moved in their printed digits (idle_current_ua 22.710 to 22.709 uA at tt_25c, 18.609 to 18.606 at ss_m20c). frontend_tran ran its 6 ns at a 2 ps largest step. With 4 ps, and trim_op_v read from the transient's first point instead of an op of its own, it took 53.9 rather than 81.8 CPU s at tt_25c, 63.9 rather than 91.5 at ff_m20c and 77.2 rather than 92.3 at ss_m20c, and every figure moved by at most 0.5 % (tia_pp_mv 90.10 to 89.73 mV at ff_m20c). Three levers did not hold. The light as a B source's pwl() at 4 ps took tia_max from 377.8 to 392.4 mV at tt_25c. KLU took frontend_idle from 51.8 to 39.6 CPU s at tt_25c (its search from 4,385 to 2,797 Newton iterations) but only from 39.8 to 36.5 at ff_m20c, and moved trim_idle_drift_mv from 0.0213 to 0.0212 mV at tt_25c. In frontend_op at ff_m20c it saved nothing and moved trim_from_reference_mv from -3.41 to -3.56 mV, because the closed trim loop's op ends wherever the solver's tolerance leaves it. frontend_wake stopped at 30 ns and resumed the same way gave its figures to 0.1 % at tt_25c and ff_105c in 6.6 rather than 15.6 CPU s, but at ss_m20c tia_ref's output still moves after 30 ns, final_v shifted by 60 uV and hold_release_step_mv fell from 0.631 to 0.574 mV, so that deck keeps its single run. Runs from signoff sim, one at a time, with the benches of d10d880 (before), 6f8fe1e and 67f319e, and trial edits of those for KLU and frontend_wake.
- **Search cost in s2d_offset and tia_loop.** In the clean-clone CI run of b5c801f s2d_offset took 219 CPU s and tia_loop 171 over the five corners, and most of it went into the held search, whose nine operating points each go through gmin stepping. tia_loop's held deck of 9544c62, run alone at tt_25c with `rusage all`, needed 4,308 Newton iterations and 26.0 s, of which 22.0 s went into loading the devices and 3.5 s into the sparse solver's reordering, factoring and solving. Under KLU it needed 4,252 iterations and 1.2 s in the solver. The slicers and the clock buffer hang on the CTLE output and move no node ahead of it, so the operating points and DC sweeps of s2d_offset now leave them out, and the search then needed 3,487 iterations and 10.7 s of loading, with every held offset the same to five digits. tia_loop runs the same search, and its AC runs keep the slicers and clock buffer. The table gives the CPU seconds of `signoff sim signoff/rx.toml BENCH --corner CORNER`, one run at a time, with the benches of 9544c62 (before) and 7b3ca60 (after).

| Corner | s2d_offset before | s2d_offset after | tia_loop before | tia_loop after |
|---|---|---|---|---|
| tt_25c | 38.2 | 15.4 | 24.6 | 18.0 |
| ss_105c | 25.1 | 13.1 | 22.1 | 20.2 |
| ss_m20c | 38.4 | 13.1 | 32.6 | 16.9 |
| ff_105c | 36.0 | 10.8 | 28.4 | 14.2 |
| ff_m20c | 31.7 | 12.3 | 29.2 | 16.3 |

A second pair of runs at tt_25c, made one after the other with the machine less loaded, took 24.8 and 15.0 CPU s for s2d_offset and 19.0 and 16.9 for tia_loop. Every offset code stayed the same. s2d_offset kept every printed digit except trim_high_end_v at ff_105c (0.594 to 0.59399 V), held_offset_mv and s2d_offset_mv at ss_m20c (0.76454 to 0.76453 mV and 0.57323 to 0.57324 mV) and step_rejection_db there (30.913 to 30.912 dB). tia_loop's margins moved by at most 0.001 degree (pm_min_deg 55.088 to 55.087 at tt_25c) and its frequencies kept their digits. Four other levers did not hold. A 4 mV grid for the rail-to-rail trim sweep moved the sweep's own values by up to 0.025 mV, because each DC point starts its Newton iteration further from its answer, and took trim_margin_mv at tt_25c from 91.361 to 91.220 mV, while the same sweep at 2 mV without the slicers and under KLU repeated the old table to the last digit. Source stepping in place of gmin stepping took 37,304 iterations for the search and failed once, gminfactor = 100 fell back to source stepping twice (8,421 iterations), and gminfactor = 3 saved 12 % of the iterations (3,757) but no CPU time that stood out from the machine's spread. 100 AC points a decade in tia_loop, tried on every second point of the ff_m20c run, took the third crossing's margin from 51.43 to 54.19 degrees, so the AC runs keep 200.

## VGA and bias

- **Gain far too low.** Resistor loads on the first stage took most of the signal current (-19 to +0.7 dB). They became PMOS current-source loads with a resistive common-mode sense.
- **Loads in triode.** The PMOS loads sat near triode, and their output conductance swamped the feedback stage's input. The loads were stacked and their current density lowered.
- **Level shift backwards.** A misread sign starved the second tail (0.07 V at ss_m20c). The shift was raised.
- **Uneven steps.** A bank that is linear in conductance gave dB steps varying 4:1. Two opposing banks now move together, which keeps the steps within 2:1.
- **Bias enable switch.** A 1-fin switch pushed the NMOS copy of iref into triode and the outputs fell 6 to 11 % low. It is 4 fins.
- **Top-code gain following the corner.** The Cherry-Hooper VGA gave +8.4 dB at code 31 at ff_105c and +16.3 dB at ss_m20c, because its top gain was the first pair's gm times a transimpedance that rested on the second pair's loop gain and the loads' output conductance. In the chain bench 15 uApp at code 31 gave 587 mVppd at the CTLE output at ss_m20c, far over the slope window. The VGA is now one degenerated pair with resistor loads, so the gain is RL / (Rs/2 + 1/gm) and the top code moves 1.4 dB over the five corners (vga_ac).
- **Gain lift at low codes.** With the degeneration switches at 6 fins a unit, their gate and junction capacitance at the branch midpoints shunted the 2 kOhm code-0 degeneration at high frequency, and code 0 rose 2.0 to 2.9 dB at 8 GHz at tt_25c. The switches went to 4 fins a unit, and more of the range moved to the output shunt bank (code-0 degeneration 1.4 kOhm instead of 2 kOhm), whose midpoints are a virtual ground. That left a lift of 0.8 to 1.7 dB at code 0 and none from code 12 up.
- **Operating point at ss_m20c.** vga_ac's operating point failed at ss_m20c on singular nodes inside the kit inverters. The VGA decks set `.options rshunt=1e9`, as the lane does.
- **Bench cost.** vga_ac reparsed the deck for each of its 32 codes, and each operating point ran a first Newton pass that never converged before gmin stepping (89 CPU s at tt_25c on 91e2a5a). It now alters the code sources and skips that pass: 65 CPU s on 5be7a7c with the same figures to the last digit. The chain bench runs four 10.1 ns transients at a 4 ps largest step, every one at the step limit (2,604 points, 34,053 iterations, 252 CPU s at tt_25c), and was left as it was. The lane's 6 ps aborted at ff_m20c at 0.15 ns (timestep too small in a code driver). Starting the bits at 0.2 ns rather than 1 ns, with the operating point already at the average light, cut the iterations by 8 %, but it took the 15 uApp swing at ff_m20c from 145.0 to 146.5 mVppd, towards its 150 mVppd limit (chain at ff_m20c, 91e2a5a against the trial), and skipping the first Newton pass saved nothing there.
- **Bench cost, second cut.** The chain bench took 297.1 CPU s at tt_25c and 317.6 at ff_m20c (`signoff sim signoff/rx.toml chain` on d10d880, one run at a time). Its clocked pair needs about 4.25 Newton iterations a point and the held pair about 2.2. The held pair now runs at a 6 ps largest step, and the kit inverters that drove the trim and sref lines, which have no pins on rx_front, are gone (28 of 773 devices). The bench then took 223.9 CPU s at tt_25c and 272.1 at ff_m20c (6de5acf), and it ran to its end at ff_105c (229.0 CPU s), with 28,811 rather than 32,335 and 29,849 rather than 33,144 iterations. Both 15 uApp and 60 uApp swings kept every digit, the held swings moved by at most 0.6 % (the VGA output at ff_m20c) and compression by 0.004 dB at tt_25c and 0.016 dB at ff_m20c. An 8 ps step on the held pair moved compression by 0.039 dB at tt_25c, 10 ps stopped at 0.14 ns with too small a time step in the offset_code6 driver, and 10 ps with xmu = 0.45 ran but lost 2.4 % of the 16 uApp swing. A 6 ps step on the clocked pair cut its iterations by a fifth but raised the 15 uApp swing at tt_25c from 136.64 to 136.91 mVppd, so that pair keeps 4 ps, and it holds about two thirds of the bench's CPU. vga_ac under KLU took 48.6 rather than 71.6 CPU s at tt_25c and 37.1 rather than 51.6 at ss_105c, with every figure within 5e-5 dB, and its operating points converged at ss_m20c (27.6 CPU s).
- **Bench cost, third cut.** Every one of the chain bench's five runs a corner found its own operating point by dynamic gmin stepping, although top60 and top15 start from the same point, and so do bottom160 and bottom16. At tt_25c that took 1,543 Newton iterations in the settling run, about 750 in each clocked case and 1,260 in each held one, a sixth of the bench's iterations. The settling run now takes its point with both clocks low, where the clocked cases start, and prints every node. top60 starts its own point from those voltages through a .nodeset, top15 from the initial solution that top60 printed, and bottom16 from that of bottom160, and each converges in a few iterations (5 at tt_25c). With the clocks low the trim voltage moved by less than 1e-7 V, so the .ic on the trim is the same. A .nodeset from the settling run did not help bottom160, whose gain code differs, and it still falls back to gmin stepping. The clocked pair now solves under KLU, which in a run of top15 at tt_25c took the factor and solve time from 4.4 to 2.0 s with the same swings to 0.0001 mV. The held pair, which has nothing to settle, starts its bits at 0.125 ns instead of 0.5 ns, with ck_word moved by the same amount, and runs at a 7 ps largest step instead of 6 ps. The table gives the time points and transient iterations that ngspice counted, the number of operating points found by gmin stepping, and the CPU seconds of `signoff sim signoff/rx.toml chain --corner CORNER`, one run at a time, on 9544c62 (before) and 4ef8ac7 (after). The machine's load moved between about 0 and 4 during these runs, so the iterations are the better measure. Four more runs at tt_25c, before, after, after and before, right after one another, took 123.5, 116.1, 116.8 and 140.2 CPU s, so the cut is about 12 %, and the bench stays well over its share of the block benches' budget.

| Corner | Before | After |
|---|---|---|
| tt_25c | 247.9 CPU s, 8,276 points, 28,811 iterations, 5 searches | 105.0 s, 7,724 points, 27,709 iterations, 2 searches |
| ss_105c | 115.4 s, 8,276 points, 27,794 iterations, 5 searches | 95.0 s, 7,724 points, 26,577 iterations, 2 searches |
| ss_m20c | 152.5 s, 8,276 points, 31,545 iterations, 5 searches | 119.1 s, 7,730 points, 29,916 iterations, 2 searches |
| ff_m20c | 231.5 s, 8,276 points, 29,849 iterations, 5 searches | 110.9 s, 7,724 points, 28,719 iterations, 2 searches |
| ff_105c | 124.8 s, 8,276 points, 28,768 iterations, 5 searches | 105.5 s, 7,724 points, 27,459 iterations, 2 searches |

Both top swings kept their printed digits at every corner. Read from the waveform tables, the 15 uApp swing moved by -0.0117 mV at ss_m20c and by 0.00003 mV or less elsewhere (145.08862 to 145.08861 mVppd at ff_m20c, 106.3601717 to 106.3601735 at ss_105c). The held swings moved by at most 0.19 % (the VGA output at 16 uApp at ff_m20c, 2.3399 to 2.3442 mVppd, and the 16 uApp swing at ff_105c, 7.0645 to 7.0519 mVppd), and compression by at most 0.019 dB (0.1963 to 0.1778 dB at ff_105c), nearly all from the 7 ps step: the earlier start alone moved compression at ff_105c by 0.0003 dB. Several levers did not hold. Starting the clocked pair's bits two clock periods earlier, on the same clock phase, raised the 15 uApp swing at ss_105c from 106.3602 to 106.3607 mVppd, so that pair keeps the lane's 0.5 ns. A 6 ps step on the clocked pair with trtol = 1 cut top15's iterations at tt_25c by 8 % but raised its swing from 136.638 to 136.742 mVppd. Ideal sources in place of the kit inverters on the codes and enables would remove 46 of the 427 devices, but they raised top15's swing at tt_25c from 136.6380 to 136.6417 mVppd. ck_word from a B source, which sets no breakpoints, saved 2 % of the time points and moved the 15 uApp swing by 0.03 mV. Read from the tt_25c waveforms over the same 127 bits, a preamble of 14 bits instead of 16 moved the 160 uApp swing by 0.08 %, 12 bits moved the VGA output at 60 uApp by 0.4 % and 10 bits by 3 %, while each pair of bits is only 1.3 % of a run, so the 16 bits stay. Over top15's first 2.5 ns, reltol = 2e-3 saved 1.5 % of the iterations and Gear integration took 2.5 % more.
- **Bias outputs under mismatch, not yet mended.** With the stated threshold offsets on every device, the bias cell (4-fin nmos_lvt copies of iref into 16-fin pmos_lvt mirrors under low-voltage cascodes) gives outputs of 0.28 to 1.61 of the matched cell's at tt_25c (sigma 29 %, most of it common to all nine outputs), so the slope window error reaches 39.0 to 50.7 % against its 25 % and, on the seeds of lowest ibias_s2d, no offset code balances the chain at four corners (bias_mismatch and slope_mismatch at each corner on the tree of e53bb1e). At these current densities gm/I is high, so a few mV of offset move a current by tens of percent. Attempts at a cell of stacked mirrors (devices in series, which act as one long device, so their offsets average), each dropped into those benches outside signoff:
  1. Strong-inversion stacks 16 or 32 deep, the reference side gated off in idle as now. 32-deep common stacks gave window errors of 16.0 to 20.8 %, but bias_dc hung in gmin stepping for over ten minutes at ss_m20c on the off stacks of its idle copy, 16-deep stacks hung the same way, and under KLU rx_front's operating point failed at some seeds (trouble with node iref); a clamp from iref to vdd did not cure it.
  2. Moderate-inversion stacks with the reference side kept on in idle and a switch under each output, so that no stack is ever off. At 1 x iref and 12 x 768 fins the window reached 26.3 % at ff_m20c; 32 x 2048 stacks cut the spread but took 31 to 33 ns to settle after en, past the wake's 20 ns bias step, because the output stacks kick pgate when their switches close.
  3. The copy and the PMOS diode at 4 x iref (16 x 8192 and 16 x 4240 fins) settled in 3.0 to 7.0 ns and met every mismatch row, but frontend_tran's operating point failed gmin and source stepping at four corners and its pseudo-transient operating point ran for over ten minutes. In an operating-point copy of frontend_tran at tt_25c, 16 x 2048 and 4 x 2048 stacks at 1 x iref converged in 3 s, and 8 x 2048 stacks or the copy at 2 x iref failed: the wider and longer the stacks, the less ngspice finds their operating point.
  4. Reference diode and copy 16 x 2048 nmos_lvt, PMOS diode 16 x 1060, ibias_s2d, ibias_slope and ibias_ladder 16 x 1024, the other six 6 x 384, all at 1 x iref, the reference side on in idle and a pmos switch under each output (commit ddce507). In the clean-clone CI run of 58ad295 its own rows held at every corner: window error 18.4 to 21.9 %, outputs within 4.9 to 7.1 % of the matched cell's, both end seeds balanced (settled s2d offset 0.07 to 1.14 mV, trim margin 71.7 to 121.5 mV), settling after en 7.4 to 16.0 ns, and the lanes had 0 errors with eyes of 109.7 and 219.5 mVppd at the slow corners. But four rows that the present cell meets failed: logic_bench at tt_25c (the cold high-bias case's offset search left -5.22 uA for the trim loop, over its 5 uA), trim_step_rejection at ff_105c (19.97 dB against 20), slope_up_fast_8g at ss_105c (0.375 up share against 0.1), and chain at ff_m20c stopped on a too small time step. They follow from the new cell's nominal currents (within -3.0 to +3.1 % of iref over the pins' range, bias_dc) and its output resistance without cascodes. The cell was not kept. A next attempt has to hold the present cell's nominal currents and output resistance (a cascode on each stacked output within the 0.2 V pin headroom) while keeping the stacks inside what ngspice converges on.

## CTLE

- **Operating point.** With only the measured vectors saved, ngspice 45 failed to converge on the CTLE's operating point. Every CTLE deck keeps `.save all`.
- **Flat path drifting from the boost path.** An undegenerated flat stage would drift about 1.5 dB a stage from the degenerated boost stage between tt and ss, which is the DC bulge the segmented mix avoids. ctle_flat carries the same source resistor as ctle_boost, with 6 fF across it to keep code 0 flat at 8 GHz.
- **Mix collapsing on a one-code step.** Each segment had a flat tail and a boost tail whose gates were switched between vss and the shared bias node, so a newly enabled gate took its charge from that node. From code 31 to 32 at ss_105c the output common mode rose 157 mV (ctle_step), and it rose 150 to 167 mV at the other corners. Each segment now has one tail whose gate is always biased, and two switches at its drain steer the current to the flat or the boost pair. The bias node has 200 fF to vss.
- **Steering switches both off.** In the first steered mix a 2-fin local inverter drove the 128-fin switch of segment 5, and the outgoing switch was off about 100 ps before the incoming one conducted. The step still gave 80 mV at ss_105c. A pair of cross-coupled NAND gates, in which a switch turns off only once its partner is on, brought it to 23 mV, and 1-fin pull-ups to 13.5 mV. The pull-ups matter because the source node of an idle pair sits about 0.25 V above its working level and must discharge through the tail when its switch closes, and a slow turn-on spreads that charge.
- **Cross-coupled drivers and KLU.** With the cross-coupled NAND gates the lane's analog-path run (lane.py --front) found no operating point at ss_m20c under KLU, while the same deck converged without KLU and with the former mix. The drivers were replaced by plain rvt inverters with one pull-up fin against three pull-down fins in series, so a switch still turns on before its partner turns off but no loop is left. That gave 17.7 mV at ff_m20c but 23.1 mV at the crossed corner ff_m20c_slowrc, whose larger load resistors turn the same charge into more common mode. Two pull-up fins in series against four pull-down fins in series slow both edges further and give 10.7 to 19.3 mV at the five corners and at most 19.1 mV at the crossed ones.
- **Operating point at ss_m20c behind the comparators.** With ctle_load behind the CTLE, eq_ac found no operating point at ss_m20c, because the slicers in reset leave nodes that only leakage holds. The benches' chain sets `.options rshunt=1e9`, as the lane does.
- **Block bench cost.** ctle_step ran 2 ns after each of its eight steps with a 2 ps largest step, 128.4 CPU s at tt_25c. The peak comes within 0.2 ns at tt_25c and within 0.5 ns at ss_m20c, and from 0.5 ns on the common mode stays within 0.5 mV of its level, so the deck now looks 1 ns past each step with 4 ps steps: 50.0 CPU s, cm_step_mv 15.67 rather than 15.65 mV at tt_25c, and at ss_m20c 19.41 rather than 19.42 mV on the worst boundary (2 ps and 2 ns against 4 ps and 1 ns, same cells). KLU made these transients twice as slow, but it halves the operating points, so eq_ac (20.6 to 9.7 CPU s), ctle_op (7.0 to 3.3) and ctle_swing (10.8 to 6.1) now use it, with every figure within 0.02 %. Runs from signoff sim at the worktree's commits 91e2a5a (before), 6a02c82 and 73501b1.
- **Step window.** ctle_step still ran 0.3 ns before each step, although each run starts from the operating point of its first code and nothing moves until the step: the common mode at 0.02 ns equalled its level at 0.29 ns to the last digit at tt_25c. Every peak came within 0.2 ns of its step at tt_25c and ss_m20c, and windows of 0.3 to 1 ns after the step gave the same excursion for all eight steps. The step now comes at 20 ps and the deck looks 0.5 ns past it. At tt_25c it took 23.5 instead of 63.3 CPU s, and at ss_m20c 33.4 instead of 55.4, with every printed figure the same (cm_step_mv 15.672 and 19.407 mV). A step at 50 ps, off the 4 ps grid of time points, gave 19.411 mV at ss_m20c, so the step stays on that grid. The eight operating points are now most of the cost (18.9 CPU s for the eight alone at ss_m20c). Skipping the first Newton pass (noopiter) saved nothing, KLU doubled the cost of the short transients (57.0 against 27.6 CPU s for the whole deck), and B sources that read the codes from altered DC sources failed every operating point, so none of these was kept. Runs from signoff sim on d10d880 (before) and 6df326e, one at a time, and standalone copies of signoff's ss_m20c deck.

## Slicer and clock buffer

- **Trim by metal capacitors.** The 0.15 fF wire load alone is larger than one trim step needs, so switched metal capacitors could not give a fine step. MOS capacitors of 2 to 16 fins on the integrating nodes are used instead.
- **Trim by extra input fins.** Through a 2 kOhm source they moved the trip point only 1.8 mV, and in the wrong direction. Dropped.
- **Operating point at -20 C.** Trim capacitors with gate, drain and source at one voltage left singular internal nodes. Each has 1 kOhm x rscale between source and drain.
- **Sampling instant late and corner dependent.** The slicer sampled 14.1 ps (tt_25c) to 18.8 ps (ss_105c) after ck0, because its own NAND with en and an inverter sat between ck and the tail, and at ss_105c the lane's clock phase put the sampling instant past the eye. The clkbuf already gates ck0 and ck180, so the slicer's gate and its en port were removed and ck drives the tail and precharge devices directly. The sampling instant is now 4.1 to 7.8 ps after ck0 over the five corners (slicer_aperture).
- **Trim range with junction capacitance.** With junction areas on every device the MOS-capacitor trim moved the trip point by only 8.5 mV at code 15 (ss_105c, slicer_offset), against the 22 mV that 4 sigma of the input pair's offset needs. The previous slicer, with its clock gate, gave the same 8 mV in the same deck with a 2 kOhm or a 420 Ohm source, so the loss came with the junction capacitance on the integrating nodes. A capacitor's effect also follows the pair's overdrive, which is smallest at ss. Three times the capacitance gave 15.5 mV and low-threshold capacitors 14.2 mV. The trim now steers current from one integrating node into the tail through stacks of three devices, which gives 23.5 to 30.7 mV at code 15 and a mean step of 1.6 to 2.0 mV at every corner.
- **Trim stacks loading one side.** In the first current trim every device of a stack was switched, so an enabled stack added its inner nodes to one integrating node only. At ff_m20c that capacitance almost cancelled the current and code 15 gave 2.8 mV. The upper two devices of each stack now have their gates at vdd, so the inner nodes load both sides with every code.
- **Heavier ck0 load.** Without the internal gate each slicer puts 80 fins on its clock. The clkbuf's final inverter went from 24/20 to 40/32 fins, with two taper stages (10/8 and 20/16) behind the NAND so that ckp and ckn stay lightly loaded. The taper also delays ck0 about 10 ps behind ckdiv, which the demux's first rank needs (see Demux).

- **Level threshold pulled by kickback.** The first level slicer had one tail for both pairs and its reference gates straight on refp and refn. With ideal reference sources and the inputs through the CTLE's 420 Ohm it tripped at about 172 mV instead of 150 mV at tt_25c, and at 147.5 to 150 mV with ideal sources on the inputs too (level slicers at fixed inputs, in scratch decks that were not kept). The falling tail and integrating nodes pull the input gates down through their 420 Ohm while the reference gates stay put, so the input pair runs at less current than the reference pair. Neutralising devices from each input to the opposite integrating node made it 2 to 5 mV worse. One tail switch a pair gave about 162 mV, and 420 Ohm x rscale in series with each reference gate then gave 149.9 mV at every corner in the level_slicer bench. With a data slicer on each phase on the same inputs, as in the slice, the threshold rose again to 168 mV at ss_105c and beyond 170 mV at tt_25c, because the even data slicer kicks the input gates at the same ck0 edge. Grouping the tails crosswise (inp with refp, inn with refn) did not help. The reference resistors are now 1 kOhm x rscale, which gives 149.3 to 152.5 mV over the five corners with the data slicers beside it.

## Demux

- **Simulation cost.** The demux held 688 of the lane's 1,278 devices, 22 static transmission-gate flip-flops of 26 devices each, and cost about as much per time point as the whole analog path. The flip-flops became TSPC cells of 11 devices, the dividers TSPC cells of 26, and the two rank-2 flip-flops on the output clock now drive data6 and data7 without retiming. The level holds 332 devices, and a 4 ns transient of three slicers, the clkbuf and the demux at tt_25c fell from 198.2 to 121.3 CPU s.
- **First rank sampling late.** With the TSPC flip-flops and the old static divider, the first rank sampled 15 to 25 ps after the middle of each slicer bit, and the hold window at ss_105c was 26.5 ps. Two causes added up: the slicer without its gate launches d0 earlier, and the static divider's complementary outputs were 10 to 19 ps apart. The divider became a TSPC cell with equal output buffers, and the clkbuf's taper puts ck0 about 10 ps behind ckdiv. The smallest first-rank window is now 43.3 ps (hold, ss_105c).
- **Second rank sampling late.** The second rank sampled the d0 streams 31 to 38 ps before they changed while the d180 streams had more than 110 ps of setup. The 2 GHz divider now runs on c4mb instead of c4, which moves every 2 GHz phase 62.5 ps earlier, and the smallest second-rank window is 57.1 ps (setup, ss_105c).

## Lane

- **Operating point at ss_m20c.** The whole lane's operating point failed at ss_m20c (gmin and source stepping, then the transient fallback, all failed) on singular internal device nodes. The lane decks set `.options rshunt=1e9`, 1 GOhm from every node to ground, which leaks at most 0.7 nA a node.
- **CPU time.** The first lane took about 70 CPU seconds for each simulated nanosecond standalone and about 100 with other runs beside it, six times its budget. Device evaluation is most of it, so the cost goes as devices x time points x iterations. The step was held at 1 ps, and every corner of the PWL light and the pulse clocks forced more points. The lane now runs with a 4 ps largest step, KLU, only its probes saved, the clock pair as vdd/2 (1 + tanh(k sin)) and the light as a B source's pwl(), none of which set breakpoints. On a 2.5 ns run of the whole lane at tt_25c this took the Newton iterations from 8,775 to 2,854 with the same slicer decisions and the slicer input within 4.6 mV. A 5 ps step gave 7 mV and an 8 ps step 15 mV and one wrong decision, so 4 ps was kept. The demux, about half of the devices, was made lighter (see Demux).
- **Shared start-up file.** Every run rewrote one build/spiceinit/.spiceinit, and in a clean-clone CI run the ff_m20c lane read it half written, started without the BSIM-CMG model and failed. Each run now writes its own start-up file into its own run folder, through a temporary file and a rename. tests/test_spice.py starts six runs at once and checks that each one loads the model.
- **Errors at ss_105c.** The 512-bit lane at ss_105c gave 17 errors with a 180 mVppd, 0.70 UI eye at the slicer input. The sampling phase was put at the tallest point of the eye, but the slicer decides some 19 ps after the ck0 edge at ss_105c (14 ps at tt_25c), and there the tallest point lay 17.9 ps before the eye's right edge. The slicer therefore sampled 0.9 ps past the edge, on the single-UI bits that close the eye. Replaying the lane's own slicer input through the clock buffer and the slicers gave exactly those errors, the same replay 19 ps earlier gave none, and the demux output matched the slicer decisions in 512 of 512 bits, so the demux was not at fault. The lane now finds the range of clock delay over which the slicers themselves decide every probe bit right, by bisection on replays of its phase run, and runs at the middle of that range. The slicer's own clock gate, redundant behind the gated clock buffer, was removed (see Slicer and clock buffer).
- **Clock delay search judged its first guess on the wrong bits.** In the first clean-clone CI run of the search, every corner's lane stopped with 21 errors in 43 probe bits at all three first guesses. The first guess took its bit offset for edges at their own delay, but then subtracted that delay once more as a shift, which moved each edge onto a bit about one UI away. The first guess is now judged at its own delay (no shift), and only the bisection steps shift against it. At tt_25c the search then found a 43.4 ps error-free range centred at 76.3 ps in 13 replays.
- **Operating point with a clock high or at mid-supply.** A replay whose clock delay put ckp near its midpoint at t = 0 failed its operating point at tt_25c (singular nodes in the slicer latches, then "timestep too small"), and with ckp low and ckn high the phase run failed its operating point at ff_m20c and a replay at ss_m20c. Both clocks now start low, as in the settling run, and blend into the sine over the first 0.1 ns, so every run begins from the same state whatever the delay. The phase run and the delay search then completed at ss_m20c and ff_m20c (error-free ranges of 41.0 and 50.4 ps).

## Slope detector and reference ladder

- **Preamp saturated at its own threshold.** The first four-input preamp had inp and inn on one pair and vhp and vhn on the other. At the threshold both pairs were steered by 75 mV, so the output reached only 28 to 47 mV above the threshold, and at +150 mV 24 to 34 % of the gm cell's current still flowed on the below side (DC sweep of a prototype with ideal tails, tt_25c). The pairs were regrouped so that inp meets vhp and inn meets vhn. Both pairs are then balanced at the threshold, and the leak at +150 mV fell to 0.3 %.
- **gm tails following the preamp level.** With two devices in series, the gm cell's tail moved by about 1 uA of 78 uA at ss_105c as the preamp's output level changed between the two flat levels of the input, and the sum nodes read that as in-window current. The gm tails and the sref columns are now four devices in series. Together with a smaller I_g (20 instead of 80 uA, later 40 uA), this took the reading at -150 mV from 7.4 % to 3.2 % of I_g at ss_105c (DC sweep).
- **Edges read as slow.** With 20 uA in each gm cell, a 10 ps edge (6.4 ps inside the window) read as about 29 ps, and the set point moved from 9.5 ps (ss_m20c) to 30 ps (ff_105c) at one code, outside the 12 to 33 ps row. A faster preamp (830 Ohm and 240 uA instead of 1.25 kOhm and 160 uA) changed nothing. Probing the preamp outputs showed their own in-window share only 0.016 above the input's. The excess came from the gm cells: the common source node follows the higher gate, which sits 90 mV lower when the input is above the upper threshold than when it is below, and the node's charge goes through the conducting side on every edge. The cells now carry 40 uA, so that charge weighs half as much, and the spread over three corners fell to about 4.5 ps at one code.
- **Operating point of the whole lane at ss_105c.** With the slope detector in rx_afe, the lane's operating point at ss_105c failed after gmin stepping, source stepping and the transient fallback (the settling run of slope_sign, which then used the whole lane). The same deck converged in seconds with the detector's ck_word tied to ground, and in 5 s as the analog path with ck_word from the bench. Without the detector the whole lane had already needed source stepping there: the demux's dynamic nodes leave the Johnson counter's outputs between the rails with every clock held, and the comparator's latch on ck_word made the homotopy fail. The settling run now uses the analog path with both slicers and the detector, which has the same trim and integrator voltages, and the whole lane's transient holds ck_word low through its operating point with an .ic, where the demux leaves it anyway (3.3e-5 V in the converged run without the detector). The transient's operating point then converged at all five corners in 13 to 53 s.
- **Slope decisions leaning to up at the start.** The operating point has the light at its average, so the signal sits inside the window and the integrators start from a full up. In slope_sign at tt_25c with the bits from 1 ns, the over-equalised case (weight 63) gave up on its first two words and down after 8 ns, 2 of 5 words up. Both integrator nodes now start at the middle of their operating points and the bits start at 0.1 ns, and the same case gives 0 of 5.
- **Sweep cost.** slope_sweep ran its eight edge rates one after another in one run, with eight words of settling a point, about 420 CPU s a corner. Each point is now its own run, with both integrators started at the mean of their operating points with the input at either level and five words of settling, and four points run side by side: 244 CPU s at tt_25c. The 16 Gb/s set point there moved from 22.7 to 24.3 ps (23.5 ps with eight words of settling), the 8 Gb/s one from 22.5 to 21.6 ps.
- **Lane aborted at ff_m20c.** With the new cells on the CTLE output and in the demux, the whole lane at ff_m20c aborted at 24.8 ns with "timestep too small" at a ck0 edge (the node that ngspice named was inside a static code driver). The same deck without KLU aborted at the same instant; with Gear integration it aborted at 14.3 ns (KLU) and 36.1 ns (without); with a 2 ps largest step it ran to the end. A 2 ps step for every run would double the lane's cost, so a run that aborts this way is run once more with a 2 ps largest step, and the lane prints step_retries.
- **Level slicer bench cost.** The level_slicer deck ran 6.6 ns with a 1 ps largest step, 494 s a corner in CI beside the other runs. With 2 ps it took 139 CPU s at tt_25c and gave a threshold of 151.0 mV (152.0 with 1 ps), clock to q of 30.6 ps (31.4) and a hold of 122.8 ps (122.0). A 20 ps largest step in frontend_idle aborted at 0.22 ns, so that deck keeps its 2 ps.
- **Block bench cost, second cut.** At tt_25c slope_sweep took 273.9 CPU s and slope_sign 299.6, with four and three runs side by side, which gains nothing when signoff runs eight benches at once and costs more CPU on a loaded machine. Both now make their runs one after another with 6 ps steps. slope_sweep drives the detector from a B source, whose ramp corners set no breakpoints, and solves with KLU: on its 35 ps point at 16 Gb/s and ss_105c the integrator difference stayed within 0.3 mV of a 2 ps run with the PWL source at every word (12.6 against 38.9 CPU s for that run), while 16 ps steps aborted. The bench then took 194.8 and 213.6 CPU s in two runs at tt_25c with every up share and set point unchanged, and 138.6 CPU s at ss_105c (364.4 before), where one decision of the 8 Gb/s 25 ps point moved (0.875 to 1). slope_sign took 206.0 CPU s at tt_25c with the same decisions, and its window shares rose by up to 1.9 % (0.0997 to 0.1016 at the lane's code), an effect of the coarser time points. At ss_105c it took 211.5 CPU s with 5 and 0 up words of 5 at codes 0 and 63, and 4 at the lane's code where the clean-clone CI run of e9d4ecd gave 3 (the old bench was not run on this tree at that corner). slope_mismatch spent 65 of its 90 s in gmin stepping on 31 copies of the cells, which KLU solves in 10.6 s. With a 5 mV grid, which moves no window by more than 0.01 mV, it took 20.3 CPU s. Runs from signoff sim at the worktree's commits 91e2a5a (before), ec240a7 and 35177fa.
- **Block bench cost, third cut.** slope_sweep ran all eight edge rates at both data rates, although only the 10 and 70 ps points feed rows and the set point rests on the two points on either side of one half. It now runs the two end points and bisects the grid between them, four or five runs a rate instead of eight, and the set point comes from the same two points as before. Both benches also went on for about a word after their last counted edge only to read up late in it. They now read up 0.25 ns after each edge, where the SR latch has settled (within 89 ps at ss_105c), and end 0.3 ns after the last one, which took 6.6 % of the time points of every run. CPU seconds swung widely with the machine's load during these runs, so the time points and Newton iterations that ngspice counted are the better measure. The old slope_sweep printed no iteration count, so its time points come from its waveform tables.

| Bench and corner | Before | Search only | Final |
|---|---|---|---|
| slope_sweep, tt_25c | 199.7 CPU s, 74,736 points | 104.5 s, 46,710 points, 129,226 iterations | 114.0 s, 43,610 points, 120,390 iterations |
| slope_sweep, ss_105c | 162.9 s, 74,736 points | 80.7 s, 42,039 points, 113,261 iterations | 110.7 s, 39,249 points, 105,569 iterations |
| slope_sign, tt_25c | 203.9 s, 6,273 points, 32,035 iterations | | 177.8 s, 5,859 points, 29,934 iterations |
| slope_sign, ss_105c | 188.3 s, 6,273 points, 27,547 iterations | | 154.5 s, 5,859 points, 25,724 iterations |

Every point that both versions of slope_sweep ran gave the same up share, and the set points stayed at 24.31 and 21.58 ps (tt_25c) and 19.87 and 11.43 ps (ss_105c). slope_sign gave the same up words at all three codes (5, 0 and 0 of 5 at tt_25c, 5, 4 and 0 at ss_105c), and its window shares rose by 0.4 to 2 % (0.1016 to 0.1036 at the lane's code at tt_25c) because their span is shorter. In slope_sign nearly all the time goes into the three transients, whose time points sit evenly at the 6 ps largest step, while the settling operating point took 4 s at ss_105c. The word of settling before the first counted edge is about a quarter of each run, but it shapes the first counted decision and was left in place, as were slope_sweep's 5 words of settling and 8 counted words. Runs from signoff sim, one at a time, with the benches of a7ed18e (before), ce7e00b (search only), and 79f4845 (final; slope_sign is the same at f4c6071).

- **Hard window in the model.** The model counted the time inside a hard +-75 mV, while the detector's gm cells steer softly: at tt_25c half of I_g counts at 75 mV, a quarter at 90 mV and a tenth at 100 mV (DC sweep with the sum nodes held). ISI holds levels near the window, and the transistor detector counted them. Training on the model also ran on the small-signal waveform, whose edges are faster than the CTLE's. In every corner's lane the transistor detector then asked for more boost on 12 of 12 words at the weight that training found on the model (the review's T2). The model now takes the mean of the DC steering curve over the waveform scaled by the detector's large-signal gain, adds a charge a crossing fitted to the slope runs, and decides with the comparator's offset sigma (slope detector page, Model). At the weights that the former model trained to, the new one asks for more boost with a probability of 0.93 to 1.00 at tt_25c, ss_105c and ff_m20c (`python -m rx.model CORNER` on the tree of db20bfa).
- **Reference share moving in the DC sweep.** In the first DC sweep for the model the sum nodes were free. Their DC drops reached 0.4 V, the sref columns left saturation, and the reference share of sref 12 moved from 0.21 to 0.26 over the input range (tt_25c). Both nodes are now held by sources at the integrators' starting voltage, and the share stays at 0.2512 over the sweep.
- **Charge a crossing that grew without limit.** The first fit took the charge a crossing as a fixed part plus a part linear in the edge's slope, from the 25, 40 and 55 ps ramps and ISI runs at 200 and 400 mVppd (1.2 mV rms at tt_25c). It read the 10 ps edges of slope_sweep as 32.8 ps a crossing and asked for more boost on 75 % of words at tt_25c and on every word at ss_105c, where the transistor sweep gives none. A segment with 10 ps edges at 300 mVppd was added to the ISI run, and the rising part now levels off as slope / (slope + slope_k). The 10 ps edges read 24.9 ps with an up share of 0 at tt_25c, and the fit error stayed at 1.2 mV rms.
- **Large-signal run at weight 16 stopped.** The detector's large-signal gain was first measured at gain 31 and weight 16, nearer the best eyes. At tt_25c that run stopped on a too small time step at 0.34 ps (node etrim#branch), while it ran at ss_105c and ff_m20c (blocks.large_signal_run alone on the model's parameter files of each corner). The detector's gain is measured at weight 32, which ran at all three corners. At weight 16 the gain was 3 to 7 % higher (0.921 against 0.892 at ss_105c, 0.861 against 0.806 at ff_m20c).
- **Detector runs over their CPU budget.** The detector's additions cost about 9 CPU s a corner (the DC sweep 1.7 s and the ISI run 6.7 to 15.8 s, standalone at each corner), but the large-signal run before training costs 32 to 65 s more on a loaded machine. characterise at tt_25c at 16 Gb/s took 166.6 CPU s against 91.9 s on the tree of d10d880, run one after the other. The same large-signal deck with KLU took 44.5 s where it took 83.7 s without, with its gain 0.006 % apart, so KLU in the large-signal run is the first cut to make. The budget of 20 s is not met.

- **Training off the best eye once the model's detector agrees with the cell.** With the detector model, the training RTL on the model at sref 12 trained the low-bias case at tt_25c to 76, 28, 33 (eye 147.3 mVppd, log10 BER -6.78) where the former model trained to weight 12 (-12.2), and the high-bias case at ss_105c to 87, 28, 43 (89.5 mVppd) where it trained to weight 24 (116.4). The ber_estimate row now misses at tt_25c and high_bias_eye at ss_105c (`signoff sim signoff/rx.toml model` at each corner on the tree of 30301c2). The cause is the fixed set point: above the best eye the gain loop lowers the gain as the weight rises, the in-window time stops falling near 31 ps, and sref 12 balances at about 31 ps, so the loop drifts up. The knee of the model page (Adaptation) settles at 95.9 % of the best eye or more on the model at tt_25c, ss_105c and ff_m20c, but it is not built, and the rows wait for it.
- **Three words of settling rejected.** slope_sweep was tried with three words of settling instead of five, with its pattern started two words into the PRBS7 so that the counted words carried the same bits. On the four points nearest one half at tt_25c every decision of every word stayed the same, while two words changed three of those shares, and the whole bench kept every share and set point at tt_25c and ff_m20c with 15 to 21 % fewer Newton iterations (120,390 to 101,704 and 133,532 to 104,885). At ss_105c, however, the 8 Gb/s point with 10 ps edges went from 0 to 0.125, over the 0.1 of its row, the 16 Gb/s 40 ps point from 1 to 0.875, and the 8 Gb/s set point from 11.43 to 11.11 ps. The decisions near one half rest on integrator differences of 0.1 to 0.3 mV, and the residue of the start still weighs about 1 mV on the first counted word, so the five words were kept. The deck's .ic on xdet.up names no node (up is a port of the detector) and ngspice ignores it with a warning. It was left as it is, because the node that it meant would change the start of every run. Runs from signoff sim, one at a time, on d10d880 and 9d0ca75.

- **Knee with the gain held.** The knee of the model page (Adaptation) was evaluated with the gain settled at each weight, but the gain is frozen through a slope pass. The slope loop is now the knee pass (four sref bits, weight steps of 4 from 0, stop at 1/8), alternating with gain passes, and the model's trained_codes follows the same order. With the first gain pass at weight 32, as before, the emulation on the tt_25c model ended at weight 24 (183.6 mVppd) and 16 (166.8 mVppd through the high-bias photodiode) where the evaluation gives 16 and 12, because the gain left at weight 32 (27 to 29) reads the edges at the top sref code up to weight 20. The first gain pass now runs at weight 8, and the emulation gives 20 and 12 at tt_25c, 36 and 20 at ss_105c, and 16 and 8 at ff_m20c (`python3 tools/slope_criteria.py` on the parameter files of `python -m rx.model CORNER` on the tree of 858d0ec).
- **Knee cases on the RTL.** The cold cases on the same parameter files trained to gain 30 and weight 20 (194.8 mVppd, 93 % of the best eye) and 30 and 12 (182.5, 90 %) at tt_25c, 30 and 40 (55.3, 67 %) and 31 and 28 (141.6, 100 %) at ss_105c, and 31 and 16 (169.7, 96 %) and 31 and 8 (135.1, 100 %) at ff_m20c (low bias first, noise-free statistical eyes of the model). Two cases miss the evaluation. Through the high-bias photodiode at tt_25c the gain pass ended one code under the level nearest the target, so the eye is smaller by the gain alone. Through the low-bias photodiode at ss_105c the readings sit at 13 to 15 from weight 32 on, so one code of noise in a 5-word majority moves the stop by a step. The fifth sref column of slope_det is the fix for the second, and none is made for the first. The transistor lane at ss_105c, which takes the low-bias cold case's codes (90, 30, 40, trims 1 and 1, trained in 8.01 us), had 0 errors in 512 bits and an eye of 107.5 mVppd and 0.62 UI, with the model's eye 12.1 % over it (`signoff sim signoff/rx.toml lane --corner ss_105c` on the tree of b6ccb96, 685 CPU s).
- **Block bench cost, fourth cut.** slope_sign ran the whole analog path once for each weight code, although the TIA, the s2d and the VGA do not depend on the weight. It now makes one run in which the front end appears once and each weight code has its own CTLE, bias cell, clock buffer, data slicers, level slicer, ladder and detector behind the VGA. The first CTLE hangs on the VGA as in rx_front and the others take the VGA output through unity-gain sources, so the VGA still drives a single CTLE. With one weight code this deck gave the former run's CTLE output within 1.4 uV at ss_105c, and with all three each CTLE output stayed within 0.04 mV of its own run. slope_sweep bisected the grid between its end points. Its probes now go where the mean integrator difference at the counted edges, interpolated linearly in the in-window time between the points that bracket one half, crosses zero. That found both neighbours of one half in two runs at both rates and all five corners (one run at 8 Gb/s and ss_105c), where the bisection took two or three, and at ff_m20c it no longer runs the 8 Gb/s 30 ps point whose 6 ps run had stopped on a too small step. The sweep's detector and ladder also take their bias currents from ideal sources set to what the bias cell's two outputs gave in the start's operating points, because the cell was 28 of the deck's 128 devices and only those two outputs reach the detector. Every up share and set point stayed the same at all five corners. At every counted word of every point that both versions ran, the integrator difference moved by at most 0.012 mV (70 ps at 16 Gb/s, ff_m20c), while the closest word sat 0.01 mV from zero (30 ps at 16 Gb/s, ss_m20c) and kept its decision. The supply figures moved by at most 0.005 %, because they average over the points that were run. slope_sign kept every up word at its three corners, and its window shares moved by at most 0.09 % (0.06178 to 0.06183 at code 63, ss_m20c). The machine's load went from about 2 to 5 during these runs, and the same sweep took 0.59 to 1.02 ms an iteration before the cut, so the iterations are the better measure of the saving. Run back to back at a load near 2 (9544c62, then 142d1c3), slope_sweep took 73.5 CPU s before and 45.1 s after at tt_25c, a fifth fewer iterations from the search and a fifth less time an iteration without the bias cell. slope_sign took 108.1 CPU s before and 104.3 s after in the same back-to-back runs, and standalone copies of its ss_105c decks took 91.6 s as the three runs of 9544c62 and 84.9 s as the one run of 7db2e99. The shared run evaluates 12 to 15 % fewer devices (1,905 devices over 8,798 iterations at ss_105c against 771 over 25,724), but each evaluation costs about a tenth more in the larger deck, so at a low load it saves only 4 to 7 %, against 26 to 33 % between the runs of the table, which were not made back to back. Runs from `signoff sim signoff/rx.toml BENCH --corner CORNER`, one at a time, on 9544c62 (before), 7db2e99 (slope_sign) and 142d1c3 (slope_sweep).

| Bench and corner | Before | After |
|---|---|---|
| slope_sign, tt_25c | 215.1 CPU s, 5,859 points, 29,934 iterations | 145.0 s, 1,957 points, 10,699 iterations |
| slope_sign, ss_105c | 183.6 s, 5,859 points, 25,724 iterations | 136.2 s, 1,953 points, 8,798 iterations |
| slope_sign, ss_m20c | 189.4 s, 5,859 points, 28,307 iterations | 130.2 s, 1,953 points, 9,766 iterations |
| slope_sweep, tt_25c | 114.4 s, 43,610 points, 120,390 iterations | 45.3 s, 34,888 points, 96,058 iterations |
| slope_sweep, ss_105c | 107.8 s, 39,249 points, 105,569 iterations | 40.2 s, 30,527 points, 82,350 iterations |
| slope_sweep, ss_m20c | 75.0 s, 43,610 points, 122,573 iterations | 55.4 s, 34,888 points, 97,959 iterations |
| slope_sweep, ff_105c | 71.3 s, 43,610 points, 120,608 iterations | 53.2 s, 34,888 points, 96,159 iterations |
| slope_sweep, ff_m20c | 127.5 s, 47,858 points, 133,532 iterations and a run stopped at 23 ns | 51.2 s, 34,888 points, 99,448 iterations |

- **Larger steps in the slope benches rejected.** An 8 ps largest step in slope_sign's shared run at ss_105c took 20 % less CPU (1,479 points, 7,841 iterations) and kept every decision, but it moved the integrator difference toward up by 0.1 to 0.45 mV at the lane's code and at code 63, where the lane's code decides on differences of 0.1 to 3 mV, and window_share_near rose from 0.1817 to 0.1848. In slope_sweep at ff_m20c (16 Gb/s, 40 ps) 8 ps stopped at 17 ns with too small a step on the en driver's output, and two words before that had decided up where 6 ps decided down, on the same integrator differences. The same sweep run took as long without KLU (11.5 against 11.7 CPU s). The shared run's operating point (2.8 CPU s at a low load, 258 iterations of gmin stepping) and the settling run (2.2 s) are about 5 % of the bench, and KLU or skipping the first Newton pass saved 0.3 to 0.6 s of each, so both were left as they are. Standalone copies of the signoff decks at ss_105c of 7db2e99 (slope_sign) and at ff_m20c of 9544c62 with the bias cell's currents from sources (slope_sweep).

## Model and logic

- **Weak-input flag on a good input.** The first sequencer raised weak_input_timeout whenever the last gain pass pushed past code 31. In the tt_25c model, 100 uApp through the low-bias photodiode needs the top code (the chain gives about 284 mVppd at DC there, under the 300 mVppd target), and the slope loop settles near weight 12, where a settled 1 reaches the level target on only 6 % of its samples. Training through the high-bias photodiode therefore ended in the flag. The flag now also needs the refining offset search to find the ones density near one half over fewer than 16 codes: 61 and 70 codes with 100 uApp, 3 and 6 with 15 uApp (tt_25c model, logic cases run on the model of d619c6e's tree).
- **Offset search biased by the equaliser.** Searched before the slicer trims, the offset code took in the equaliser's and the slicers' own offsets, referred back through the chain, and left up to 35 uA that the trim loop cannot carry (the first search's residual in the high-bias cold case). The search now runs again once the trims are in place; the refined residual was -2.5 uA (low bias) and -4.5 uA (high bias) in the same runs.
- **Model eye 30 % over the transistor lane.** The linear model gave 220.6 mVppd for the lane's PRBS7 at 76, 31, 12 where the transistor lane at tt_25c gave 169.1 mVppd (lane run of d619c6e's tree). The s2d waveform of the lane matched the model within 2.4 %, and the CTLE output was 0.83 of it across 0.5 to 12 GHz with 8 mV rms left over, so the error was a gain, not a shape. The equaliser's DC sweep at the same codes was within 3 % of linear at the lane's swing, and slicer clocks running or parked changed a 2 GHz sine by 0.2 %, but a 2 GHz sine of 100 uApp came out 12 % under the AC prediction where 10 uApp matched it within 0.6 %: the boost stages swing more inside than at the CTLE output. The model now takes the equaliser's large-signal gain at the trained codes from a one-period transient of a 100 uApp sine (0.878 at 2 GHz, 0.873 at 4 GHz at tt_25c), which takes its eye to 193.8 and 192.7 mVppd, 14.6 and 13.9 % over the lane.
- **Lane operating point with the trained codes.** In the clean-clone CI run of 08a8ac6 the whole lane at ss_105c (codes 90, 27, 63, trims 1 and 1) and at ff_105c (56, 31, 57, trims 16 and 16) failed its operating point: gmin and source stepping failed, and halving the largest step does not touch the operating point. The same decks converged with the trims at 0, with weight code 56, or with 100 MOhm rather than 1 GOhm on every node (operating points of the CI's own decks). A whole lane whose operating point fails is now run again once with 100 MOhm shunts, and the lane prints step_retries.
- **High-bias eye at ff_105c.** The model bench gives 54.6 mVppd through the high-bias photodiode at ff_105c (trained 57, 31, 37). On the model of the clean-clone CI run of 7bab16d at that corner, a grid of gain codes 7 to 31 and weight codes 0 to 60 (steps of 4) gives at most 76.6 mVppd (gain 31, weight 12) as a noise-free statistical eye without the large-signal loss, so no training can meet the 100 mVppd row there with the present analog path. The same grid reaches 355.6 mVppd at ss_m20c and 134.0 at ff_m20c. No design attempt at the row has been made yet.
- **Lane over its CPU budget.** Once the lane made its own block runs, training and large-signal run, the tt_25c lane took 1,246.6 CPU s in the clean-clone CI run of 861363d and 1,271 s in that of 87b4456, over the 1,200 s that tools/lane_cpu.py holds it to. Leaving the seeded and 8 Gb/s block runs out was not enough. Three cuts followed. The replays drove all 32 code lines through kit inverters although only the trims have pins there, and those 22 idle drivers cost a third to a half of each replay (15.9 to 18.8 against 7.1 to 13.2 CPU s in three standalone runs of each, same decisions). The large-signal run took 4 ps rather than 2 ps steps, which gave its fitted amplitude to 0.02 % in 47 rather than 121 CPU s. The whole lane took 6 ps rather than 4 ps (a fifth fewer iterations over its first 8 ns, CTLE output within 3.1 mV, every data bit the same). The tt_25c lane then took 939.6 CPU s in a clean-clone CI run of eed21a7 (stopped once its lanes and model benches had run) and 1,060.2 s in that of 7bab16d, which ran beside other simulations with the machine's load near 30, with an eye of 167.5 rather than 169.1 mVppd.
- **Loops running on after their phase.** The sequencer started and loaded the searches and loops but never stopped them, so a block still in its pass when training left the phase went on moving its code. With every level bit forced above the target from the start of the first gain pass (gain 10 by its 120th word) and a retrain there, the gain stepper kept stepping down, and the next offset search ran at gain 30 from its second word instead of 31. A 40-word idle at the same word did the same (retrain_mid and idle_mid on the RTL of d10d880 and the tt_25c model). The code stepper also let a step of the same clock overwrite a load. Every search and loop now has an abort input, which the sequencer drives on entering POWER, TIMEOUT or WEAK, and a load wins over a step. Both cases then kept 31 and 32 through both searches and ended trained with no failed check.
- **PRBS checker counting a wrong seed as a burst.** The checker locked on the word it loaded from, so a wrong bit among the loaded ones set a wrong generator, and the errors of the first compared word were counted. No bench could see it, because every check expected zero errors and a checker that counts nothing passed them all. In the directed bench on the checker of d10d880, a wrong bit at each position of the loaded or the next word left errors counted or no lock at 126 of 128 points under PRBS31 and 78 under PRBS7, and a PRBS7 checker on a PRBS31 stream stayed locked for 51 of 64 words and counted 646 errors. The checker now locks only after a trial word that matches exactly and otherwise loads again, and a change of pattern unlocks it. The directed bench's 30 checks all held, and with the counting removed (tests/cases/prbs_count_tied.patch) its count checks fail.
- **One-word idle leaving the slice asleep.** The power machine left LEAVING only while idle was still asserted, so a one-word idle on idle_req or through the control register left every enable on with hold = 1 and awake = 0, and the sequencer waited in POWER or SLEEP with no time-out. The idle_word case on the RTL of d10d880 gave no ready within 2 us of the idle, in the sleep phase with the enables at 1111, through either path. LEAVING now always goes on to OFF with the enables low, and the sequencer ends in train_timeout if the slice is not awake 64 words after idle is released. idle_word then woke in 142 ns after each idle with the codes kept.
- **Decoded hold and ready.** hold was the OR of the power machine's flop and a decode of the sequencer's state, and ready was a decode of the state, so either could glitch into the trim loop, tia_ref's bypass or the core. Both are now flops, as the enables were. The training's part of hold reaches the pin one word after the sequencer's state.
- **Retrain write clearing the mode bits.** Retrain and clear-count were bits of a control write that also wrote idle, PRBS31 and the rate, so a bare 0x0100 dropped PRBS31 mode. A control write with either strobe set now leaves the other fields as they were, which the directed bench checks.
- **Gain pass on a moving offset.** The trim settle after the refining search was 128 words (256 ns), 0.39 of the trim loop's 0.651 us time constant at tt_25c, so the gain pass began while the offset still moved. It is now 1,024 words (2.05 us, 3.1 time constants). In the logic bench on the tt_25c model cold training took 6.39 and 6.81 us (low and high bias) rather than 4.90 and 5.21, and the weight ended on 14 and 3 rather than 12 and 5, with the offset code and the trims unchanged. With the settle left at 128 words and every other change in, the cold cases and the PRBS31 case gave the codes and training times of d10d880's RTL exactly.
- **Weak-input span in fixed codes.** The weak-input flag compared the density span with 16 offset codes, worth 43 uA at ff_105c and 26 uA at ss_m20c because the code step moves with the corner. The threshold is now a quarter of the offset code found, whose ratio to the span is the modulation depth. On the tt_25c model the spans were 61 and 77 codes with 100 uApp against a threshold of 19, and 3 against 18 with 15 uApp.
- **Popcount slow in Icarus.** The adder tree of rx_popcount was one packed vector written by many continuous assignments, and Icarus evaluated it again for every part. The directed bench took 12.9 s. As an unpacked array it took 2.3 s, and the logic bench's nine cases took 43 CPU s where its six cases had taken 54 before (both with the model file made once at tt_25c). Yosys gives 3,403 generic cells for the RTL of d10d880 with the new popcount, against 3,408.
- **Trained codes far from the grid's best.** At ss_105c the low-bias cold case trained to 90, 26, 63, where the statistical eye is 25.6 mVppd and log10 BER -4.15, while the model's own grid at the same offset code, trims and noise reaches 74.3 mVppd at 31, 16 and -9.39 at 31, 8 (model bench at ss_105c on the tree of 1478ced). The slope loop's set point is one in-window time for every corner and bias, and the weight runs to its top here. The bench now holds the trained codes against the grid (rows model_trained_eye and model_trained_ber for each bias, 34.4 % and 5.24 decades at this corner). At ss_m20c they are 72.7 % and 5.47 decades through the low-bias photodiode and 36.9 % and 10.48 decades through the high-bias one (model bench at ss_m20c on the tree of bfb9566). The rows wait in the pending list until the adaptation is repaired.
- **Widest eye, not lowest error rate.** In the same run the high-bias codes 87, 31, 24 are exactly the grid's widest eye (116.3 mVppd), but their estimate of -9.99 is 10.29 decades short of the grid's -20.28 at weight 4, because weight 24 lifts the noise from 5.5 to 12.1 mV rms. An adaptation that aims at the widest eye cannot meet the error-rate row, so the repair must weigh the noise that the boost brings.
- **PRBS7 hides the photodiode's tail.** PRBS7's runs are too short to fill the low-bias photodiode's 800 ps tail. At the ss_105c trained codes the model's PRBS7 eye over 512 bits is 118.2 mVppd and 0.56 UI, but PRBS31 over 16,384 bits gives 55.6 mVppd and 0.31 UI without noise, and -80.8 mVppd with the 17.7 mV rms of noise folded in (model bench at ss_105c on the tree of 1478ced). The model bench now prints the PRBS31 eye with the trim loop's wander and the noise folded in, held by the rows model_prbs31_eye and model_prbs31_width at both slow corners, which wait in the pending list.
- **No baseline wander in the model.** The cascade is measured with the trim loop held, and every response is flat below 10 kHz, so neither the pulse response nor the lane's short transient showed the loop's high-pass on the data. The model now takes the wander from the loop's measured corner, as a Gaussian term of A sqrt(pi f_c T_b) in the error-rate estimate and as the high-pass itself in the PRBS31 waveform. At ss_105c the corner is 99.6 kHz and the wander 0.24 and 0.33 mV rms at the trained codes (low and high bias), which moved log10 BER by less than 0.01 decades (model bench at ss_105c on the tree of 1478ced).
- **Error-rate estimate with ideal trims.** The estimate took the largest residual over four slicer seeds after an ideal trim, not the trims that training found. At ss_105c through the high-bias photodiode training left the ck0 slicer's trim at +14 where +15 was ideal, so its trip point is -3.2 mV where the estimate had assumed 1.7 mV, and log10 BER went from -10.11 to -9.99 (model benches at ss_105c on the trees of d10d880 and 1478ced). The bench now passes the cold case's trim codes to the estimate, with each of the lane model's two slicers at its own trip point. At ss_m20c through the high-bias photodiode the trims ended at +15 and +12, which leaves -22.8 and -16.6 mV, and the estimate moved from -5.09 (clean-clone CI run of 2c01420, both slicers taken at 22.8 mV) to -5.31 (model bench at ss_m20c on the tree of bfb9566).
- **Large-signal run under KLU.** The large-signal run ran with the default solver. It now runs under KLU and again with the default solver if KLU fails. At tt_25c (gain 31, weight 32, low bias, blocks.large_signal_run alone on the parameter file of `python -m rx.model tt_25c` on the tree of 858d0ec) it took 49.3 CPU s under KLU against 61.9 s without, with k_LS 0.807212 against 0.807160.
- **Trained trims stopping slope_sign at 6 ps.** Once slope_sign took the lane's trained codes, its run of five weight codes stopped with too small a time step at tt_25c, 7.2 ns in, on a trim driver beside a slicer clock edge, as the whole lane does at the fast corners. It now runs at 4 ps and retries at 3 ps, and it cost 441, 410 and 457 CPU s at tt_25c, ss_105c and ss_m20c, each with its own block runs and training (`signoff sim` on commit 441747f and the tree just before it), where CI shares the block runs with the lane and model benches.
- **Gain and knee passes walking each other up the weight.** In the model bench of the clean-clone CI run of b5c801f at ss_m20c the high-bias cold case trained to 84, 15, 48, 36.1 % of the grid's best eye (207.6 mVppd at 29, 4). The knee passes read the top sref code up to weight 16, then 32, then 44, and each gain pass in between took the gain lower to hold the settled 1 at the higher weight. At a lower gain the edges are smaller and the readings stay at the top code further up, so the two passes drive each other. No fix is built yet. Candidates are a knee that starts from the weight it holds rather than from 0, a gain pass that ends by restoring the level at the weight the knee will start from, or the fifth sref bit that would give the readings room below the top. A reference at sref / 24 with a fraction of 3/16 (model bench at ss_m20c on commit 2afd963) took this case from weight 48 to 16 and from 36.1 to 57.5 % of the best eye, and the low-bias case to the grid's best (weight 12), but it was not kept, because at ss_105c it cost the transistor lane's PRBS7 eye (next note). The readings at weights 0 to 8 still sat at the top code once the gain was down to 23, so the walk was shorter but not gone.
- **Gain left behind by a third knee.** With the reference at sref / 24 and the fraction still 1/8 (commit e365a91 without its last gain pass), the tt_25c logic bench's idle_mid case ended at weight 12 with the gain of weight 24 and every settled 1 under the level target: the third knee moved the weight and training went to the check with the gain of the round before. The model bench at ss_m20c ended at 78.0 % of the best eye through the low-bias photodiode, against 85.8 % with sref / 48. The tried change therefore added a last gain pass after a third knee that moved the weight. It went out with the rest of the change. The last gain pass alone, with sref / 48 (commit 19f4025), changed the lanes' training on the block runs of the clean-clone CI run of 7f4f2a2 at two corners: ss_105c from gain 30 to 31 and ss_m20c from 23 to 19, both at the same weights (40 and 36). The transistor lane at ss_m20c (`python3 benches/lane.py --corner ss_m20c` on that commit) then had 0 errors in 512 bits but an eye of 166.1 rather than 213.4 mVppd, and its detector's up-share error rose from 0.09 to 0.56, over the 0.25 of lane_slope_agreement. The gain that fits the weight leaves the CTLE output smaller, and the knee's reading was taken at the higher gain of the round before. So the pass was not kept either, and the hazard stays: a third knee that moves the weight leaves the gain of the round before.
- **Attempts on the error-rate estimate, the high-bias eye and the model's agreement.** Each attempt, its run and its figures. (1) The estimate took the trims that training found, one trip point a slicer, and the trim loop's wander (model benches on the trees of 1478ced and bfb9566): log10 BER -4.15 at ss_105c and -5.31 at ss_m20c, against -4.14 and -5.09 with ideal trims. (2) The model's slope detector was rebuilt from the cell's own runs, with training still on one sref code (model bench at tt_25c and ss_105c on the tree of db20bfa): training went further from the best eye (tt_25c low bias from weight 12 to 33, ss_105c high bias to 43 with 89.5 mVppd), which showed that the one set point had only looked right against the old detector. (3) The knee pass with the gain frozen through it (clean-clone CI run of b5c801f): model_agreement met at every corner (3.4 to 12.1 %, 34.8 % at ff_m20c before); the high-bias eye met at ff_m20c (82.6 to 105.6 mVppd) and stayed under 100 at ff_105c (54.3 to 56.3) and ss_m20c (79.8 to 75.0); the estimate -4.83 at ss_105c and -4.45 at ss_m20c. What is left is outside the loop's reach at ff_105c, where the model's own code grid reaches only 66.3 mVppd through the high-bias photodiode, and at ss_105c, where the grid's best estimate is -9.20: the noise at the slicer (16.1 mV rms against the 12 mV budgeted) and the equaliser's offset against the trims' reach are circuit matters of the equaliser. At ss_m20c the grid gives 207.6 mVppd and -14.67, so there the gain and knee passes (above) are the first repair. (4) slope_det's reference at sref / 24 rather than sref / 48, the knee's fraction at 3/16 rather than 1/8 and a last gain pass after a third knee that moved the weight (model bench at each corner on commit 2afd963, doc/model.md, Adaptation): the estimate -9.58 at ss_105c and -6.64 at ss_m20c, the high-bias eye met at ss_m20c (114.7 mVppd) and still under 100 at ff_105c (70.2). The transistor lane at ss_105c then trained to weight 12, and its PRBS7 eye fell from 107.5 to 83.4 mVppd, under the eye row's 100, so the change was not kept. At ss_105c the weight that suits random data and the one that suits PRBS7 are far apart, and neither reaches 100 mVppd on random data, so the estimate there waits on the equaliser.
- **Transistor detector still asking for more boost at two corners.** With sref at the knee's own reading of the trained weight the transistor slope_det said up on 12 of 12 words at tt_25c and ff_m20c, where the model's detector gives 0.42 and 0.62 (lanes of the same run). At ss_105c, ss_m20c and ff_105c the two agree within 0.09. The model's charge a crossing is fitted on ramps at one large-signal gain (gain 31, weight 32), and the trained codes at those two corners sit at lower weights (20 and 16), where the detector's gain was measured 3 to 7 % higher. The row lane_slope_agreement holds the comparison open.

## Cost of the model and logic benches

- **Large-signal run stuck in Newton iterations.** The large-signal transient took 52 CPU s through the low-bias photodiode and 34 s through the high-bias one at tt_25c for 0.7 ns (model bench on 91e2a5a). ngspice's rusage gave 25 Newton iterations a time point with KLU. The comparators of the CTLE's load switch on every crossing of the sine, and the trapezoidal rule took 14 to 26 iterations a time point depending on the solver and the bias (21 to 62 CPU s in standalone runs of the same decks), Gear with KLU 38. Gear without KLU took 11 to 14 (23 to 25 s), and k_LS moved from 0.8729 to 0.8722 (low bias) and from 0.8685 to 0.8678 (high bias), so the run now uses Gear without KLU. The slicer and level-threshold runs took the same time with or without KLU and with a 4 ps largest step, so they were left as they were.
- **cocotb rewriting numpy and scipy.** A cold case took 16.4 CPU s, of which 11.7 s went to pytest's assertion rewriting of every module that the harness imported (cProfile of the case on the model of 91e2a5a's tree at tt_25c). cocotb's default pattern is every file, so run_case now names the harness alone, and the case took 7.3 s with the same codes and training time (both with cocotb's profiler on). The import of scipy.signal took a further 1 s a case for one FFT convolution, which the model now does with scipy.fft, bit for bit the same.
- **Idle stepped word by word.** The idle case stepped 50,000 words of idle through Python, 28 CPU s against 9 to 10 s for a cold case. The wrapper now checks the idle on every clk_500m edge itself after the first 8 words, and the case took 10 s with the same wake time (146 ns), codes and word count (model bench at tt_25c on the tree of 757aeb7).

## Cells as wired drawings

- **Unit cells defined twice.** xschem writes a unit cell's .subckt into the netlist of every cell that places it, and `make netlists` first also netlisted each unit on its own, without the parameter defaults that only the parent's copy carries. The junction test then failed on an undefined nf, and a deck that read every file of build/cells defined the unit twice, which ngspice ignored and then stopped on an undefined parameter. A drawing with a symbol beside it is now a unit cell and is netlisted only inside its parents.
- **Fault patch against the old drawing.** The CTLE fault is a patch of cells/ctle_flat.sch, whose lines moved with the redraw, so it would no longer apply. It was made again against the wired drawing, with the same capacitor value.
- **Seeded offsets moved.** vga and slicer list their transistors in another order since the redraw, so the model's fixed seeds draw their offsets onto other devices. At ss_m20c the high-bias eye of the model went from 121.7 to 79.9 mVppd with the same circuit (model bench at wire_scale 1, make wireload on b67e8f4's tree, against the model bench at ss_m20c in the clean-clone CI run of eed21a7), which shows how much that row hangs on the four slicer and eight equaliser seeds.

## Model grid

- **Operating points under the default solver.** The first trial of the grid deck (23 AC runs of the transfer deck in one ngspice process with alterparam and reset, tt_25c, on the tree of 91e2a5a) took 130 CPU s. Every analysis solves the operating point of rx_front with the CTLE load by dynamic gmin stepping, which took 5 to 15 s with the default solver and about 2 s under KLU, with the same responses within 1.4e-5. The bench now runs under KLU, made again with the default solver if KLU fails, and measures five weight codes instead of seventeen, because the CTLE output taken linearly between them stays within 0.84 % (Code grid in the model page). It took 17.7 to 35.5 CPU s a corner (`python -m rx.grid` on the tree of 4715216).

## Layout flow

- **Setup miss on the gain loop's stepper.** On the RTL of commit 91e2a5a a trial of the stock flow gave -281 ps of setup slack at the slow corner with the 5 % derate, on 15 registers of the stepper: the word went through a serial popcount, the 11-bit block sums and the decision compares into the code register in one clock. The decision and step direction are now registered in rx_gain_loop, the checker's error count is registered, and every popcount is an adder tree (rx_popcount). The flow run of commit c5511ab gave +65.6 ps at the slow corner.
- **Hold buffers on the gearbox crossing.** clk_500m's tree came out 75 ps deeper than clk_2g's at the fast corner, and the repair after the tree put in 469 hold buffers on 78 endpoints (flow run on the RTL of commit 0672ebb, port delays from the ports, no balancing). flow/post_cts.tcl now delays the root of clk_2g by five BUFx4 until the mean arrivals agree within 10 ps, and the run of commit c5511ab needed 20 hold buffers.
- **Recovery on the reset synchroniser.** With rst_n given the core's input delay, the recovery check of the clk_2g synchroniser's first stage failed by 184 ps at the floorplan. rst_n is released through a synchroniser on each clock, so it is now a false path.
- **Route fault as costly as the flow.** A route bound of 1 still runs two full passes of the detailed router (iterations 0 and 1), which are the costly ones: the faulty flow left 63 violations and took 971 CPU s on a patched copy of commit 8bc5471's tree. The fault now sets the bound to 0, which stops after the first pass with 689 violations in 644 CPU s.
- **Routing cost.** The flow took 1,108 CPU s on commit c5511ab, 826 of them in detailed routing. The router computed the pin access points again after global route had done so (74 CPU s in the run at 30 % below), and then ran six iterations from 689 violations. The design uses 7 % of the routing resources, so the first pass's violations are pin and end-of-line markers on M1 to M3, not congestion. A core utilisation of 30 % with a placement density of 0.45 ends routing after four iterations (758, 31, 7, 0). The repair after global route found nothing to change, so it is skipped and the router reuses global route's access points. The stock metrics reports are skipped too. The flow then took 880 CPU s with the same setup slack and more hold slack (run of commit 2e823a9), and the route fault 574 CPU s. Routing signals on M2 to M5 only, where global route had put every wire, brought the flow to 762 CPU s with +64.5 ps of setup slack (`python3 flow/run.py MAX_ROUTING_LAYER=M5` on commit 6a0d3f3), though part of that is a lighter load, and the route fault to 475 CPU s with 801 violations (patched copy of commit bafc109's tree). The first two passes of the router still cost about 450 CPU s, so the flow stays above 600 CPU s.

## Lane cost

- **Newton iterations at a 6 ps step.** In 2.5 and 5 ns runs of the whole lane deck of 91e2a5a at tt_25c (codes 76, 31, 12, trims 2 and 2), every time point sat at the 6 ps largest step, none was rejected, and each took 5.2 to 5.4 Newton iterations, with 92 % of the time in the device load. reltol = 2e-3, or abstol = 1e-10 with vntol = 1e-5, changed the iterations of the 5 ns run by 2 % or less, and method=gear and an 8 ps step both stopped with too small a time step. The whole run's cost therefore follows its simulated time, and the lane's cut came from a shorter settling time (0.5 ns, whose phase run matched the 1 ns one within 0.4 mV at the slicer input), a 24-bit tail and three bisection steps an edge, which take the replays from 13 to 7.
- **CPU seconds move with the machine's load.** The same 5 ns deck took 41.0 and 51.5 CPU s in two runs with the same 4,530 iterations, so a lever worth less than about 10 % cannot be seen in seconds on this machine. Two shared drivers for offset_code, gain and weight (32 devices fewer, 2.6 % of the device evaluations) moved the CTLE output by 0.08 mV but showed no saving above that spread, and were not kept.
- **Phase run at 6 ps.** At tt_25c the phase run at 6 ps needed 16 % fewer iterations than at 4 ps (4,095 against 4,904) and kept the slicer input within 3.5 mV, but at ff_m20c (codes 61, 31, 8, trims 5 and 5) it stopped with too small a time step at 0.15 ns, after 19 CPU s, on the kit inverter that drives offset_code6. With two shared drivers it stopped there on the shared one, and with the codes tied through 1 kOhm instead of inverters it ran to 3.46 ns and stopped on offset_code6 itself, at 18 iterations a point. The phase run therefore keeps 4 ps, with which it completed at ff_m20c.
- **Whole run at 6 ps at the fast corners.** At ff_m20c (codes 61, 31, 8, trims 5 and 5) the phase deck at 6 ps stopped at 0.148 ns and the whole deck at 0.141 ns, each after ngspice had cut the step down to 7.5e-24 s, so Newton failed however short the step became. The node that ngspice names is only the first node in the netlist's order that fails its convergence test. With the code drivers listed after the instance the same run stopped at the same instant on iref, so the code driver of the earlier notes is not the cause. Both stops fell on slicer clock edges: forcing 2 ps steps over the first 0.4 ns with breakpoints took the phase run past 0.148 ns, and it stopped on a ck180 edge at 1.208 ns. itl4 = 40, abstol = 1e-10, gmin = 1e-10, trtol = 3 or 5, and 1 MOhm from every low code line to vdrv left the stop where it was, and vntol = 1e-5 moved it to 0.708 ns. trtol = 1 ran through, but with 6,191 iterations against 6,135 at 3 ps. ngspice's transient loop (dctran.c, read) starts the Newton iteration after a cut step from the last iterate of the failed one and bounds no device voltage, which fits a failure that no shorter step clears, but this was not confirmed. No device or node at fault was found.
- **Retry at 5 ps.** At 5 ps the phase deck ran through at ff_m20c with 4,814 iterations (5,140 at 4 ps, 6,135 at 3 ps), and over the first 4 ns of the whole deck at a clock delay of 60 ps the CTLE output stayed within 3.0 mV of 3 ps (0.9 mV rms) with the same bits in all 7 words. A lane that ran an aborted whole run again at 5 ps, then at 3 ps, was run once at ff_m20c (`signoff sim signoff/rx.toml lane --corner ff_m20c` on commit 7e5b21f). The training ended on the codes above with a clock delay of 70.5 ps. The 6 ps and 5 ps runs both stopped within 110 s of wall time after the last replay, and the 3 ps run ended the lane with step_retries = 2, no errors in 512 bits, an eye of 130.6 mVppd and a model error of 34.8 %, as in the clean-clone CI run of 2c01420. The whole run took 746.9 CPU s (976.6 s for the lane) against 628 s in that CI run, so the 5 ps retry was taken out again and an aborted whole run is run once more at half its step. At ff_105c the phase deck and the first 4 ns of the whole deck ran through at 6 ps (codes 56, 31, 56, trims 16 and 16), so its stop lies later in the run.
- **Block runs and training heavier with the detector model.** In the clean-clone CI run of b5c801f a lane's block runs and training took 171 to 248 CPU s, against about 147 before. The detector's DC sweep and ISI run add about 9 CPU s a corner, its large-signal run at gain 31 and weight 32 about 40 to 50 even under KLU, and the knee makes training 1.2 to 2.6 us longer. The whole CI took 16,262 CPU s against 14,194 in that of c743641, in spite of the block benches' second cut.
- **The same block runs made twice at every corner.** The lane and the model bench at a corner both characterised it, on the same cells and header, so every corner ran its block runs twice (171 to 248 CPU s a lane in the clean-clone CI run of b5c801f). They now share one set (rx/model.py, characterised, doc/model.md). At tt_25c (`signoff sim signoff/rx.toml lane model --corner tt_25c` on commit dde53b3) the lane ran the shared blocks with mismatch and took 637 CPU s in all (cpu_model_seconds 216), the model bench took them from the lane and took 144 CPU s, against 835 and about 295 in the CI run of b5c801f. The lane kept the figures that the README gives for that run, to their printed digits (codes 76, 30, 20, trims 2 and 2, sref 13, eye 200.9 mVppd, model eye 208.1 mVppd, up-share error 0.58, 0 errors in 512 bits), although its trim step now comes from the slicer run with the seeded copies. The logic bench characterised tt_25c a third time, from the project's own netlists. Its rows bind at tt_25c only, so signoff now runs it there with the lane's cells and it takes the same shared runs. Run alone, making the shared runs itself, it took 128 CPU s (`signoff sim signoff/rx.toml logic --corner tt_25c` on commit e3f796c), with 0 failed checks, the weak-input flag set, no unknown output after reset, and the codes of the model bench's low-bias training at tt_25c (76, 30, 20, trims 31 and 23).
- **Fast corners started at 6 ps.** The whole lane at ff_105c and ff_m20c stopped at its 6 ps step in every clean-clone CI run since the step was set, and ran again at 3 ps (898 and 747 CPU s for that step in the run of b5c801f, much of it in the stopped run at ff_105c). At 4 ps both ran to their end with the codes of that CI run (`python3 benches/lane.py --corner C --codes ...` with the first step at 4 ps, tree of commit 6a954cc, sref at the bench's default 12): ff_105c took 347.7 CPU s for the whole run, with an eye of 142.8 mVppd against 143.2 at 3 ps in CI, and ff_m20c 447.0 CPU s, with 226.7 against 228.3 mVppd (sref 10 in CI), both with 0 errors in 512 bits and no retry. The fast corners now start the whole run at 4 ps, and a whole run that stops is run again at 3 ps rather than at half its step.
- **CI within its budget, on a faster machine.** The clean-clone CI run of 7f4f2a2, with the shared block runs, the fast corners at 4 ps and the fourth cuts of the block benches, took 6,827 CPU s and 1,129 s of wall time, against 14,490 CPU s for 9544c62. Part of that is the machine: the flow, which nothing changed, took 646 CPU s against 1,054 and 1,097 in the runs of 9544c62 and b5c801f, and the chain bench's own before-and-after runs at tt_25c gave 247.9 and 123.5 CPU s for one and the same bench an hour apart. Scaled by the flow's ratio (1.6 to 1.7), the run would have taken about 11,100 to 11,600 CPU s, under the 12,000 s budget but with little margin. Every lane ran at its first step (step_retries = 0), and every figure but the fast corners' eyes (142.8 and 226.7 mVppd at 4 ps, 143.2 and 228.3 at 3 ps) equals that of the run of b5c801f.
- **Pending list behind the design.** The same run ended SIGNOFF FAIL although every missed row was known: the knee met model_agreement at every corner (3.4 to 12.1 %) and the PRBS31 width at both slow corners, and signoff fails a pending row under which nothing fails. The rows were removed and the new lane_slope_agreement row was listed, and the next clean-clone run checks the list against the same figures.

## Bench cost of the slicers, clock buffer and demux

- **Group over its CPU share.** The eight benches of signoff/clocking.toml took 446 CPU s at tt_25c together (`signoff sim` of each, one at a time, tree of 91e2a5a), about 2,200 s over the five corners against a share of 700. The cuts below kept every figure within its tolerance. Saving only the measured nodes took demux_words from 83 to 45 CPU s with the same figures to the last digit. Clocks and data from B sources, whose trapezoid or pwl() sets no breakpoints, let the step grow between edges, and demux_words then kept its windows within 0.6 ps at a 4 ps largest step (a 6 ps step aborted at 32 ps). demux_dff found its setup and hold edges by bisection on the sweep's 2 ps grid (20 transients instead of 122, 40 to 6 CPU s, same figures). level_slicer's ramps went from 0.5 to 1 mV a cycle and its run from 6.6 to 3.6 ns. The group then took 272 CPU s at tt_25c (tree of 60f1bd0, run right after the 446 s above) and about 1,500 s over the five corners (runs of 1bc9ed6 beside other simulations with the load near 7, and slicer_aperture's runs of 8c45d31), about twice the share. slicer_offset (65 to 85 s a corner) could not be cut without moving its figures (below).
- **Largest steps that moved figures.** At 2 ps instead of 1 ps, slicer_offset moved code -15 by 1.0 mV at tt_25c (1.5 ps moved it 0.8 mV), clkbuf_timing's 20 to 80 % edges by up to 5 %, slicer_clock_to_q's common-mode kickback by 3.8 %, and slicer_aperture at ff_105c by one 1 ps offset (4.2 to 5.1 ps). Those decks keep 1 ps.
- **Offset servo depends on its path.** A servo started at 2 mV a code with 8 coarse cycles instead of 20 ended 0.8 mV away at code +1 at tt_25c and 2.6 mV away at code -15 at ss_105c, where the trim reach is 23.5 mV against the row's 22 mV. The slicer alternates its decisions over a band of input about 1 mV wide near its trip point, and the fine servo drifts through it at about 0.02 mV a cycle, so its end point depends on where it entered. The start was not changed.

- **Second cut of the group.** Over five corners the eight benches took about 1,500 CPU s in the last clean-clone CI runs against a share of 700. slicer_clock_to_q and clkbuf_timing ran 1.05 and 1 ns, though after 475 ps every input and divider repeats every 250 ps, so they now end after one such period (0.76 and 0.73 ns). slicer_aperture's coarse run only places the bracket for the fine run, so it now takes 2 ps steps, and a fine run that finds no bracket makes both runs again with the coarse run at 1 ps (a scratch copy whose first fine run was pushed 30 ps off its bracket took that path and gave the same 6.024 ps at tt_25c). demux_div2 ends each run 0.4 ns plus nine clock periods after the start, about 0.35 ns past q's sixth rising edge, instead of at 2 ns, and demux_dff saves only its probes and ends at 700 ps rather than 800 ps. Every timing and kickback figure stayed within 0.0001 of its value before, and the currents moved by at most 0.42 % (clkbuf_timing's current_off_ua at ff_m20c). The table gives the time points that ngspice counted and the CPU seconds of `signoff sim signoff/rx.toml BENCH --corner CORNER`, one run at a time, on d10d880 (before, except demux_dff at ss_105c on 4d9ba6e, whose deck differed only in saving its probes) and with the benches of 4df51e3 (after; slicer_aperture ran again at tt_25c on e184957 with the same points and figure). The machine's load went from 0 to about 9 during these runs, so the points are the better measure.

| Bench and corner | Before | After |
|---|---|---|
| slicer_aperture, tt_25c | 3,532 points, 39.4 CPU s | 2,659 points, 25.5 s |
| slicer_aperture, ss_105c | 3,526 points, 25.2 s | 2,653 points, 19.8 s |
| slicer_aperture, ff_105c | 3,528 points, 28.6 s | 2,654 points, 23.1 s |
| slicer_clock_to_q, tt_25c | 1,063 points, 14.6 s | 773 points, 8.3 s |
| slicer_clock_to_q, ss_105c | 1,063 points, 13.3 s | 773 points, 12.3 s |
| clkbuf_timing, tt_25c | 1,013 points, 22.7 s | 743 points, 12.1 s |
| clkbuf_timing, ff_m20c | 1,014 points, 18.8 s | 744 points, 16.5 s |
| demux_div2, tt_25c | 8,052 points, 18.3 s | 5,070 points, 10.7 s |
| demux_div2, ss_105c | 8,052 points, 13.9 s | 5,070 points, 8.0 s |
| demux_div2, ss_m20c | 8,052 points, 26.1 s | 5,070 points, 17.5 s |
| demux_dff, tt_25c | 17,021 points, 9.9 s | 14,901 points, 6.6 s |
| demux_dff, ss_105c | 17,869 points, 10.2 s | 15,643 points, 6.6 s |

- **What the three large benches cost.** At tt_25c demux_words took 77.2 CPU s, slicer_offset 61.8 and level_slicer 53.7, two thirds of the group's 298 s. In each of them nearly every time point sits at the largest step (2,531 points of 4 ps over 10 ns, 4,617 of 1 ps over 4.6 ns), and device evaluation is 91 to 92 % of the run: demux_words spent 72.0 of 78.4 s loading devices over 11,387 Newton iterations, and its control section, with its thousands of measures, took less than a second. slicer_offset without KLU gave the same offsets to six digits, with 1.2 s in the solver, so the solver is no lever. None of the three was cut. demux_words needs its 11 words, because fewer would take bits toward the 80 of its row. slicer_offset's servo depends on its path (above). level_slicer's ramps run until 3.5 ns, and so must the idle window from 2.5 ns, because the idle tails still charge from the zero start.
- **Larger step in demux_words.** With a 5 ps largest step (2,032 points, 9,971 iterations, scratch copy of the tt_25c deck of d10d880) rank2_setup_window_ps fell from 59.54 to 58.81 ps, out_setup_ps from 203.59 to 202.75 and rank1_setup_window_ps from 57.20 to 56.61, each more than 0.5 ps toward its limit. At 6 ps the run stopped at 32 ps with too small a time step at ckp. The deck keeps 4 ps.
- **Offset servo read in the middle of its fine phase.** slicer_offset averaged the servo inputs from 3.1 to 4.6 ns, but the fine servo still drifts there by up to 0.02 mV a cycle (at ss_105c code -15 averaged -23.36 mV over 2.85 to 3.35 ns and -23.54 mV over 4.1 to 4.6 ns), so the figures follow the middle of the window as well as its length. Copies of signoff's deck of 9544c62 at the five corners that also wrote the five servo inputs gave the average over every window of whole cycles. Four cycles from 3.6 to 4.1 ns, centred where the old window was, kept every offset within 0.004 mV of the 12-cycle average at all five corners, and the run now ends at 4.1 ns. At tt_25c it took 4,117 instead of 4,617 time points and 13,177 instead of 14,795 Newton iterations (40.4 against 47.7 CPU s for the standalone copies, one after the other). An earlier window of the same length, 3.1 to 3.6 ns with the run ending at 3.6 ns, moved no offset by more than 0.075 mV, but it took the trim reach at ss_105c from 23.469 to 23.394 mV, toward the 22 mV of its row, so it was not used. The coarse phase was left as it is, because at ss_m20c code -15 first comes within 2 mV of its trip point at 2.23 ns, only three cycles before the coarse phase ends.
- **Level slicer run past its last reading.** level_slicer ran to 3.6 ns, while its last threshold decision is read 100 ps after the ck0 edge at 3.385 to 3.389 ns and every other window ends at 3.5 ns. The run now ends at 3.5 ns, which took 1,774 instead of 1,827 time points at tt_25c and 6,843 instead of 7,048 iterations (standalone copies), and 1,766 instead of 1,819 points at ss_m20c, with every figure the same to its printed digits at both corners.
- **Third cut of the group.** The table gives the CPU seconds and the offsets of `signoff sim signoff/rx.toml BENCH --corner CORNER`, one run at a time, with the benches of 9544c62 (before) and 8082ad8 (after). At tt_25c slicer_offset took more CPU seconds after the cut than before with 11 % fewer iterations, which is the machine's spread. A second pair of runs at tt_25c, one right after the other with the machine less loaded, took 40.5 and 37.2 CPU s for slicer_offset and 32.7 and 29.8 for level_slicer, with the same figures as the first.

| Bench and corner | Before | After |
|---|---|---|
| slicer_offset, tt_25c | 66.5 CPU s, -29.448, -2.0231, -0.0236, 1.4581 and 29.486 mV, step 1.9645 mV | 72.8 s, -29.449, -2.0223, -0.0236, 1.4606 and 29.484 mV, step 1.9644 mV |
| slicer_offset, ss_105c | 74.3 s, -23.469, 0.4640, 0.9678, 1.7557 and 24.620 mV, step 1.6030 mV | 63.2 s, -23.470, 0.4639, 0.9678, 1.7559 and 24.620 mV, step 1.6030 mV |
| level_slicer, tt_25c | 54.3 s, threshold 151.5 mV, clock to q 30.587 ps, hold 122.79 ps | 51.8 s, the same figures |
| level_slicer, ss_m20c | 56.5 s, threshold 152.5 mV, clock to q 39.154 ps, hold 121.31 ps | 54.6 s, the same figures |

demux_words was not cut. Its last reading, clk_500m's second rising edge after 5.6 ns, comes at 9.52 ns at tt_25c and 9.55 ns at ss_105c, so only a shorter idle-current window (8.5 to 9.5 ns moved idd_idle_ma by 0.12 % in a copy that wrote the currents) could end the run sooner, by about 4 % of its points. A run that ended before that edge would leave the period's measure with its old value, so the run keeps its 10 ns.

## Slope sweep at ff_m20c

- **Too small a step at one point.** In the clean-clone CI run of 2c01420 the 8 Gb/s point with 30 ps edges stopped at ff_m20c on a too small time step at 23.0 ns (node iref), at the 6 ps largest step that the B-source drive allows elsewhere, and slope_sweep gave no figures there. The same deck ran to its end with a 3 ps largest step (14.2 CPU s, standalone). A point that stops this way is now run once more at 3 ps, and the bench prints step_retries_16g and step_retries_8g.
