Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan, and each finding below came with a failing case worked by hand. A second reading of the plan and the specification added S1 to S5. Where a part is not built yet, the covering test is the key under which it waits in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - serious
     - ss_105c: the trained CTLE lifts TIA noise about 2.5 times above a few GHz, so 2 uA rms at the TIA becomes about 5 uA at the slicer, and a 100 mVppd eye gives a Q of about 3.
     - Noise is budgeted at the slicer. The TIA is designed for 1.5 uA rms and the noise-free eye for 170 mVppd; the model integrates the TIA's noise spectrum through the trained VGA and CTLE.
     - tia_noise at both slow corners; the model bench's log10_ber at both slow corners, with the whole path's .noise at the trained codes
   * - R2
     - serious
     - ss_105c: a weak-inversion gm cell still passes 12 % of its current at twice its threshold, so the slope loop settles near 8 ps at 105 C and 16 ps at -20 C and rails the weight code.
     - Four-input preamps ahead of the gm cells, with the threshold at their input and each signal input paired with its own reference input, so both pairs are balanced at the threshold and 0.3 % of I_g leaks at +150 mV. The preamp gain is 2.2, not 4, for headroom at ss (pending: slope_preamp_gain); 40 uA gm cells with four-high tails.
     - slope_sweep at every corner: the 16 Gb/s set point lies at 17.8 to 29.1 ps with one code (row slope_set_point_16g, 12 to 33 ps), up share 1 at 70 ps and 0 at 10 ps edges at both rates; slope_sign on the transistor analog path at tt_25c and both slow corners (up on 5 of 5 words at weight code 0, 0 of 5 at 63); figures from the clean-clone CI run of e9d4ecd
   * - R3
     - serious
     - ss_m20c: the level slicer's StrongARM output holds only 20 to 25 ps and reaches the logic unretimed, so the gain loop walks the VGA to its top.
     - SR latch on every slicer, the level slicer included; a 1:4 level branch in the demux on the clocks of the ck0 data path, so level[k] leaves with data[2k]; outputs launched half a cycle from the capture edge, and the slope decision on ck_word, the complement of clk_500m.
     - level_slicer at every corner (q held 121.3 ps or more of each 125 ps, threshold 147.2 to 152.0 mV); demux_words at every corner (0 errors in 44 level bits, each checked against its own ck0 bit); the lane's lane_level_pairing row (0 of 256 level bits set on a 0 at every corner); figures from the clean-clone CI run of e9d4ecd
   * - R4
     - serious
     - Every corner: the lane's operating point balances the offset loop against the bit at t = 0, leaving 50 uA of error that decays only 21 % over 600 bits.
     - The photocurrent is held at its average through the operating point and the first nanosecond, and the trim capacitor starts from an operating point of the front end at that corner.
     - lane, s2d_offset_mv at every corner
   * - R5
     - serious
     - Every corner: steering one tail between flat and boost pairs bulges the CTLE's DC gain 1.2 to 3 dB at mid code, which moves the measured slope 13 to 29 % and couples the loops.
     - ctle_mix is segmented: binary-weighted unit segments whose tails switch whole between equal flat and boost pairs.
     - eq_ac at every eighth code, dc_spread_db printed
   * - R6
     - serious
     - tt and ff, cold start through the low-bias photodiode: with a flat weight the gain loop asks 7 to 8 dB above nominal, clamps and raises the time-out on a good input.
     - Level decisions only on 1s equal to their two predecessors; weight starts at mid code; gain and slope passes alternate; only the last gain pass raises the time-out (Training and adaptation). The chain still needs the top code for 100 uApp at every corner, so the flag also needs the offset search's density span to be under 16 codes (Design failures, model and logic).
     - logic bench: cold training through both photodiode biases and the 15 uApp case on the tt_25c model; model bench: the same at every corner (rows cold_training, weak_input_timeout, model_weak_timeout, model_training_checks)
   * - R7
     - serious
     - ss corners, cold start: the offset loop starts 150 uA out of balance and takes about 5 us to settle against a 1 us phase.
     - A 7-bit coarse sink DAC in the s2d carries the average photocurrent; the analog loop only trims +-5 uA (built). The offset phase gets 2 us and its own time-out.
     - front-end benches; the offset and trim phases of every cold case, whose residual after the refining search the harness holds to 5 uA; wake rows of the model bench
   * - R8
     - serious
     - Every corner: idle dropped the clock buffer, which stops clk_2g and clk_500m, so the slice never wakes.
     - clkbuf keeps a small always-on divider feed (ckdiv); the divider chain runs in idle, and only the slicer drivers and the demux data flip-flops are gated.
     - lane idle_power_pct at ff_105c; the logic bench's idle case, 100 us with only clk_2g and clk_500m running
   * - R9
     - serious
     - ff_105c: 1 nA of leakage on the trim capacitor uses up the offset budget in 22 us of idle; one clean word at a high error rate can declare ready.
     - offset_code is kept digitally, so droop moves only the +-5 uA trim; the trim capacitor sits behind a T-switch with a buffered middle node; the tia_ref filter is isolated too; ready needs 16 clean words.
     - the model's wake run of bias, TIA, tia_ref, s2d and VGA started from the trim and filter voltages leaked over 100 us at ff_105c, and the RTL's wake on it (row wake, make wake)
   * - R10
     - serious
     - Every corner: four pairs set the slope window, and at 32 fins the 37.5 mV limit is 2.4 sigma, so one seed in three fails.
     - Window input and reference devices of 72 fins; the ladder's current source is a four-high stack of 18-fin devices (72 fins), whose gm/I is 4.2 to 6.7 over the corners (pending: ladder_gm_over_i).
     - slope_mismatch, 30 seeds at every corner: worst window error 17.7 to 22.9 % of 150 mV (limit 25 %, clean-clone CI run of e9d4ecd)
   * - R11
     - serious
     - CI: a circuit fault caught by a lane row reruns five lane decks, so two such faults break the 30-minute aim.
     - Circuit faults aim at block benches only; the CI budget is counted in runs and CPU seconds.
     - .ci/run prints its wall time and the lane runs' CPU seconds
   * - S1
     - serious
     - High-bias photodiode: the eye is open by about 30 uA before equalisation, so the ones density stays at one half over about 15 codes and the offset search can stop 15 uA from centre, leaving 10 uA that the trim cannot remove.
     - The search takes the midpoint of the two codes at which the density leaves one half, and the remaining offset must lie within the trim range (Training and adaptation, offset search).
     - the cold case through the high-bias photodiode in the logic bench and at every corner's model, with the residual after the refining search held to 5 uA
   * - S2
     - serious
     - A 64-fin slicer pair has 5.5 mV of offset sigma, 16 mV at 3 sigma, which takes the Q of a 170 mVppd eye from 7 to 5.7. Two slicers have independent offsets, which one shared code cannot null.
     - Each data slicer has its own 5-bit offset trim, trained on its own ones density at gain and weight code 0. The model's slicer and equaliser offsets come from fixed-seed mismatch runs, and log10_ber takes the worst residual after trim.
     - slicer_offset; the trim phase of every cold case; the model's mismatch runs (4 slicer and 8 equaliser seeds) and log10_ber. The equaliser's offset sigma (24.6 mV at tt_25c) exceeds what the trims reach for some seeds (signoff/pending, ber_estimate)
   * - S3
     - serious
     - sref chosen per corner from a sweep: a part does not know its corner, so with one written value the slope loop settles at the wrong weight at the outer corners.
     - One sref code per data rate at every corner (12 at 16 Gb/s, 6 at 8 Gb/s), in slope_sweep, slope_sign and the lane; one code served, so no replica reference was built. The model and the logic take the same table.
     - slope_sweep at every corner and slope_sign at three, with the one code; the slope loop in the logic and model benches with sref 12, and at 8 Gb/s with 6 (make half)
   * - S4
     - serious
     - Idle with the light on: every tail is off, so 150 uA charges about 250 fF at 0.6 V/ns and the TIA input rises above vdd until a junction conducts.
     - The TIA shunts its input to vss whenever it is disabled.
     - row idle_input (frontend_idle at every corner); the lane's idle window with the light on (idle_pad_v printed)
   * - S5
     - serious
     - After 10 ms of idle at ff_105c the tia_ref filter capacitor has leaked to a rail, and recovery through the filter takes longer than the 60 ns allowance.
     - tia_ref bypasses its filter resistor while enabled with hold still asserted, so the capacitor recharges in the wake window.
     - rows ref_wake_from_vss and ref_wake_from_vdd (frontend_wake at ff_105c); the model's wake run and the wake row

Lane review
-----------

The first transistor lane was reviewed after it landed: CI was rerun on a clean clone, every cell and bench was read, and the lane's own waveforms were replayed through the cells. Each finding below came with the failing case that was seen. Figures in the fix column come from the runs named in the block notes, and the rows' figures at every corner from the CI run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - L1
     - serious
     - Clean-clone CI: the ff_m20c lane read the shared ngspice start-up file while another run rewrote it, started without the BSIM-CMG model ("Unknown model type bsimcmg_va") and failed, which failed prbs_bits, energy and idle_power there.
     - Each run writes its own start-up file into its own run folder, through a temporary file and a rename (rx/spice.py).
     - tests/test_spice.py starts six runs at once and checks that every one loads the models
   * - L2
     - serious
     - tt_25c: the whole lane took about 103 CPU s per simulated ns, about 4,000 CPU s a run, so seven lane runs cannot finish on a 2-core machine in 120 minutes.
     - 4 ps largest step with KLU and only the probes saved; clock pair and light as B sources that set no breakpoints; TSPC demux of 332 devices instead of 688; a 32-bit tail. Each lever was measured on a 2.5 ns run against the old deck (same decisions, slicer input within 4.6 mV). Once the lane made its own block runs and training, the replays kept only the trim drivers, the large-signal run took 4 ps and the whole lane 6 ps (1,060.2 CPU s at tt_25c in the clean-clone CI run of 7bab16d).
     - tools/lane_cpu.py in .ci/run prints each lane run's CPU seconds and fails CI if the tt_25c run is missing or above 1,200 s; tests/test_lane_cpu.py
   * - L3
     - serious
     - ss_105c: the clock phase was put at the tallest point of the eye, but the slicer decides 18.8 ps after ck0 there, 0.9 ps past the eye's right edge, which gave 17 errors in 512 bits.
     - The lane replays its phase run's slicer input through clkbuf and both slicers and bisects for the range of clock delay over which the slicers decide every probe bit right, then runs at its middle. The slicer's own clock gate was removed. The failure log and the README no longer blame the demux.
     - lane prints clock_delay_ps and the error-free range at every corner; row slicer_aperture (aperture bench at every corner); tests/test_lane.py (decision_errors with a shifted clock)
   * - L4
     - serious
     - ff_105c with the bias cell feeding the s2d: at the lane's offset code 60 the trim sits at the end of its range and the s2d offset is -9.2 mV; a 4 uA light step is rejected only about 3 times.
     - The offset code is found by bisection on the real front end, never from a formula (74, 89, 93, 56 and 59 over the five corners). The trim loop's gain was raised with a four-high gm cell and a 12 uA trim pair. The DAC's drain voltage is not matched to its diode yet, which the search absorbs as a gain error of the DAC.
     - rows s2d_offset_found, trim_margin and trim_step_rejection (s2d_offset at every corner)
   * - L5
     - serious
     - The TIA loop crosses unity again near 36 GHz, at the bond wire and pad antiresonance, with 8 to 23 degrees of margin.
     - A 70 Ohm and 100 fF series RC from the TIA input to vss damps the antiresonance. C_F was removed, because with the damper it only took in-band peaking away and cost the eye at ss_105c.
     - row tia_loop_margin (tia_loop at every corner)
   * - L6
     - serious
     - No cell gave asej, adej, psej or pdej, so every device simulated without source and drain junctions; a sensitivity run moved the TIA bandwidth from 10.1 to 11.4 GHz and cut the TIA loop's margins.
     - The project's nfet and pfet symbols write the junction areas and perimeters of every device from its fin count by one rule, stated once on the interfaces page with the kit figures it rests on. Every row was rerun with them in the CI run of the results table.
     - tests/test_netlists.py checks every netlisted device against the rule; every signoff row
   * - L7
     - serious
     - ff_105c: the VGA's top code gave +8.35 dB and the CTLE compressed, so block figures put 60 uApp at about 172 mVppd at the CTLE output.
     - The chain bench measures it from the photodiode (319 mVppd with the old VGA at weight code 40, so the 172 mVppd was not reproduced). The new VGA's top code is bounded for L13, and at weight code 40 ff_105c gave 178 mVppd. The lane's weight code there was raised to 62, which gives 263 mVppd with the eye still open (141 mVppd, 0.68 UI). Compression at 160 uApp is 0.17 to 0.45 dB. The chain's spread lies in the s2d and the CTLE, which the VGA alone cannot absorb (VGA notes, Chain).
     - rows chain_swing_60u and chain_compression (chain at every corner)
   * - L8
     - serious
     - ss_105c, weight code 31 to 32: each mix tail gate was switched between vss and the shared diode node, so a newly enabled gate took charge from it. The bias node fell from 317 to 82 mV and the output common mode rose 159 mV for about 25 UI.
     - Every mix tail stays biased and the current is steered at its drains by slvt switches whose drivers turn on slowly and off more slowly, so the two sides always overlap; 200 fF decouples the bias node. The step fell from 150 to 167 mV to 10.7 to 19.3 mV.
     - row ctle_code_step (ctle_step at every corner, eight steps across the top-bit boundaries)
   * - L9
     - moderate
     - boost_span_db was code 63 less code 0 at 8 GHz, so a drooping code 0 added to the span, and the CTLE was driven by ideal sources. The delay between the flat and boost paths (7.2 ps, 0.11 UI) was unstated.
     - boost_span_db is code 63's gain at 8 GHz over its own DC gain. Own rows hold code 0 within 1 dB of flat in both signs, the DC gain at 0 +-1 dB and the flat-to-boost path delay at 0.05 UI. The CTLE is driven by the real VGA with the bias cell and loaded by the lane's comparators. The DC gain (weak-inversion gm R that follows temperature), the path delay (it follows the RC product, not the process) and code 0's droop at ff_m20c are not met and stand in signoff/pending with their best figures.
     - rows eq_boost_span, eq_flat, eq_flat_droop, eq_dc_gain, eq_path_delay (eq_ac at every corner)
   * - L10
     - serious
     - Benches stood ideal parts in for neighbouring blocks: tia_noise an ideal sink and 4 fF for the s2d's DAC and load (1.48 uA rms where the real neighbours give 1.65 at ss_105c); eq_ac, ctle_op, vga_ac and vga_tran ideal drive and bias and lumped comparators; the front-end decks an ideal bias and 4 fF for the VGA; demux_words ideal delayed sources for the slicers; frontend_wake at ff_105c only.
     - Every front-end deck runs rx_front (bias cell, TIA, tia_ref, s2d, VGA and CTLE with the slicers as the CTLE's load) on the photodiode and finds its offset code first; tia_noise prints the photodiode's shot noise beside the TIA figure. The CTLE benches drive the CTLE from the real VGA with the bias cell and load it with the lane's comparators; vga_ac and vga_tran feed the VGA through the s2d's output impedance and load it with the CTLE. The wake rows also hold at ss_m20c. demux_words takes its data from the real slicers.
     - tia_noise, frontend_op, frontend_tran, frontend_idle, frontend_wake, eq_ac, ctle_op, ctle_swing, ctle_step, vga_ac, vga_tran, demux_words
   * - L11
     - moderate
     - The README's analog-path eye row was printed by no run, and its lane figures came from runs outside signoff; flat boost was quoted as 0.24 dB while CI read -0.63 dB; the CTLE's DC gain was -2.5 to -2.9 dB hot against the interfaces page; lane.bits always equalled the requested count; energy, idle, spice.errors and sample_words had no known-answer tests; pending stated an unshown cause for the ss_105c errors.
     - The README's results come from one clean-clone CI run, which it names, and the analog-path eye row was dropped. lane.bits counts only the bits that came out inside the counted window. Known-answer tests cover the power arithmetic, compare_bits, spice.errors and sample_words with changing data. The DC gain is an own row, open with its figures. The pending list was rewritten from that CI run.
     - tests/test_lane.py, tests/test_spice.py, tests/test_wave.py; the README's results table
   * - L12
     - moderate
     - Every cell was written by a generator as a grid of unwired devices with a label on each pin; vga_ac was 32 hand copies of one block in 962 lines; demux28 carried unused ck0 and ck180 ports.
     - The .sch files are the sources and are edited in xschem; the generator and its regeneration test were deleted, and the Makefile fails on a device whose symbol is missing. New cells (dff, div2) are drawn with wires. vga_ac is one bench-local subcircuit and a loop over the codes. demux28 lost ck0 and ck180. Redrawing the older cells with wires follows with the wire-load work (pending: cells_wired).
     - make netlists; vga_ac; tests/test_netlists.py
   * - L13
     - serious
     - ss_m20c: 15 uApp at the top code swung far beyond the slope window, so training would never time out.
     - Degenerated pair with resistor loads, so the top code moves 1.4 dB over the corners instead of 7.9 dB. The chain still moves about 13 dB at the top code, mostly in the CTLE and the s2d, so 15 uApp gives 219 mVppd at ss_m20c (open, in signoff/pending) and 70 to 141 mVppd at the other corners.
     - row chain_swing_15u (chain at every corner); vga_ac gain_max_db

Trained-lane review
-------------------

The lane as trained by its own logic was reviewed after it landed, against the clean-clone CI run of 91e2a5a: the trained codes were held against the model's own code grid, the logic was taken through the kit's stock flow, and CI's CPU was counted bench by bench. Each finding below came with the failing case that was seen. The rows of the slope loop and the equaliser are added here as that work lands.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - T8
     - serious
     - A trial of the stock flow on rx_digital at the slow corner with the 5 % derate: -281 ps of setup slack (TNS -3.38 ns over 15 endpoints, all in the gain loop's stepper) on the path from the gearbox word through a serial popcount, the 11-bit sums and the decision compares into the code register; 280 hold buffers, because clk_500m's tree sat about 100 ps deeper than clk_2g's.
     - rx_gain_loop registers its decision and step direction (the step lands on the first of the three skipped words, so every counted word is still wholly at the new code), the checker registers its error count, and every popcount is an adder tree (rx_popcount). Port budgets count from each clock's mean arrival, and flow/post_cts.tcl delays clk_2g's root by five buffers until the two trees agree within 10 ps. The flow run of bafc109's settings gave +64.5 ps (slow) and +148.8 ps (fast) of setup slack, +42.9 and +11.9 ps of hold slack, 55 hold buffers and 0 route violations (doc/logic.md, Layout).
     - rows setup_slack, hold_slack and route_violations (the flow bench, flow/run.py); the layout fault flow_route_iterations (route_violations)
   * - T9
     - serious
     - The clean-clone CI run of 91e2a5a took 30,878 CPU s and 77 minutes on 8 cores, against the specification's aim of 30 minutes and about 257 minutes of a 2-core machine's 120; the flow adds about 2,000 CPU s more.
     - Each bench was cut at its own cost, and a cut was kept only where its figures stayed within a stated tolerance (doc/failures.md names the runs). The lane's phase search takes seven replays instead of thirteen and its run ends sooner (643 to 593 CPU s at tt_25c). The model's block runs use two ngspice workers, sweep the slope detector only at the rate trained, take Gear in the large-signal run and KLU in the AC decks (the model bench from about 295 to about 200 CPU s at tt_25c). The block benches take breakpoint-free sources, save only their probes, alter code sources instead of reparsing, skip the first Newton pass of an operating point, use KLU where it is faster and search instead of sweeping (from about 10,400 CPU s over their corners, estimated from one-corner runs of 91e2a5a, to 6,382 in the clean-clone CI run of 2c01420). The CTLE fault reruns the model grid, AC runs only, instead of the whole model bench at five corners (about 2,500 to 140 CPU s). The flow runs on two threads on a sparser floorplan (762 CPU s, its fault 475). The clean-clone CI runs of 2c01420 and c743641 took 14,052 and 14,194 CPU s and 2,144 and 2,122 s of wall time on 8 cores, against 30,878 CPU s and 77 minutes before. A second round cut frontend_idle (709 to 222 CPU s over five corners), frontend_tran, ctle_step, chain's held pair and vga_ac, and five clocking decks, but the slope detector's model and the knee pass then added block runs, a large-signal run and longer training to every lane and model bench, and the clean-clone CI runs of b5c801f and 180a666 took 16,262 and 16,351 CPU s and 2,467 and 2,435 s of wall time. A third round made the lane, model and logic benches share one set of block runs and the large-signal run at a corner, started the fast corners' whole lane at 4 ps rather than stopping at 6 ps and running again at 3 ps, and cut chain (operating points from a nodeset, KLU on the clocked pair), slope_sign (one run for its three weights), slope_sweep (a search on the integrator difference, ideal bias sources at the bias cell's own currents), slicer_offset, level_slicer, s2d_offset and tia_loop. The clean-clone CI run of 7f4f2a2 then took 6,827 CPU s and 1,129 s of wall time on 8 cores. The machine ran faster in that run (the unchanged flow took 646 rather than 1,097 CPU s), and scaled by that factor the run would have taken about 11,100 CPU s, so the budget is met with a margin of about a tenth at the slower speed.
     - .ci/run prints CI's CPU by bench and fault (tools/ci_cpu.py, which samples /proc beside the run) and fails above 12,000 CPU s; tests/test_ci_cpu.py; clean-clone CI run of 7f4f2a2
   * - P5
     - serious
     - The 12,000 CPU s budget does not add up: the flow, the logic bench, the model's cocotb cases and seven lanes at today's cost take all of it, while everything else costs 21,776 CPU s.
     - An allocation: lanes 600 CPU s a run, model benches 300 a run, the logic bench 300, the flow 2,000, the block benches 2,500 together and the faults 1,500 together. tools/ci_cpu.py prints each against its share, and only the total gates. In the clean-clone CI run of 2c01420 the model benches (1,049 CPU s), the logic bench (163), the flow (914) and the faults (877) were within their shares, the lanes took 4,291 in seven runs with the two ff corners over 600 (812 and 827, each after a second whole run at 3 ps), and the block benches took 6,382 against 2,500. In that of b5c801f the lanes took 6,024 (657 to 1,203 a run), the model benches 1,797 (343 to 394), the logic bench 283, the flow 1,097, the faults 1,004 and the block benches 5,619. In that of 7f4f2a2 every share was met: the lanes took 2,701 (343 to 450 a run), the model benches 260 (at most 58 a run, since the lanes made most of the shared block runs), the logic bench 44, the flow 646, the faults 481 and the block benches 2,420. In that of 5ffe27f, where slope_sign trains and runs five weight codes (831 CPU s over three corners, 318 before), the block benches took 3,556 against their 2,500, printed as missed, and the whole run 8,710 CPU s.
     - CI's CPU printout (tools/ci_cpu.py report), which prints each share that is missed; clean-clone CI run of 7f4f2a2
   * - T1
     - serious
     - On the model of the clean-clone CI run of 91e2a5a the loops settled far from the best eye on the model's own code grid: at ss_105c through the low-bias photodiode the weight railed at 63 (statistical eye 25.7 mVppd, log10 BER -4.1) where the grid gave 82.2 mVppd at weight 16 and -11.6 at weight 8, and at ss_m20c through the high-bias photodiode training gave 79.9 mVppd against 245.7. With the detector model of T2 the old loop at sref 12 went further off (weight 47 at tt_25c, low bias, 120 against 209.6 mVppd).
     - The weight is trained by a knee pass: each reading is a successive-approximation search on sref for the code at which up stops winning, and the weight steps up by 4 from 0 until one step shortens the reading by less than an eighth of it, then steps back (doc/model.md, Adaptation; doc/training.md). The gain is frozen through each knee pass, and gain and knee passes alternate. In the model benches of the clean-clone CI run of b5c801f the trained eyes are 84.8 to 100 % of the grid's best at every corner and bias but two: 67.1 % at ss_105c through the low-bias photodiode, where the in-window time at the best eye (66 ps) lies past the reach of four sref bits, and 36.1 % at ss_m20c through the high-bias photodiode, where the gain and knee passes walk each other up the weight (the knee reads the top sref code at the low gain, and each gain pass lowers the gain again at the higher weight). The transistor lanes at the trained codes gave eyes of 107.5 to 228.3 mVppd, against 103.1 to 173.2 before. A reference at sref / 24 (twice the fins in slope_det's reference columns, the four-bit port kept) with a knee fraction of 3/16 met the trained-eye rows through the low-bias photodiode at every corner and took the worst estimate from -4.83 to -6.64 in the model benches (commit 2afd963), but the transistor lane at ss_105c then trained to weight 12 and its PRBS7 eye fell to 83.4 mVppd, under the eye row's 100, so it was taken out again: at ss_105c the weights that suit random data and PRBS7 are far apart (doc/model.md, Adaptation). The BER rows through the high-bias photodiode also need a lower weight than the widest eye, because the noise roughly doubles from weight 4 to 24.
     - own rows model_trained_eye_low, model_trained_eye_high, model_trained_ber_low and model_trained_ber_high at every corner (model bench); the logic bench's knee check; signoff/pending while unmet
   * - T2
     - serious
     - In every corner's lane the transistor slope detector asked for more boost on 12 of 12 words at the weight that training had found on the model. Its window is soft (0.48 to 0.54 of the gm-cell current counted at +-75 mV, 0.09 to 0.13 at +-100 mV at ff_m20c), while the model counted a hard +-75 mV on the small-signal waveform.
     - The model's detector is built from the cell's own runs: a DC sweep of the steering curve with both sum nodes held, the waveform taken through the large-signal gain, a charge a crossing fitted to the ramp runs and one run with ISI at 200 and 400 mVppd, and a decision with the comparator's offset sigma (doc/slope.md, Model; doc/model.md). The DC sweep at ff_m20c gives 0.46 to 0.55 at +-75 mV and 0.08 to 0.13 at +-100 mV, and at the weights that the old model trained to the new one asks for more boost with a probability of 0.93 to 1.00, as the transistors did. The lane now runs slope_det at the trained weight with sref at the knee's own reading there and compares its up share over the counted words with the model detector's up probability at the same codes. The knee leaves no balance of up against down at one set point, so this comparison stands in for the up words between 3 and 9 of 12. slope_sign at the trained weight and six codes either side is not built, because it needs the corner's model and training in that bench.
     - own rows lane_slope_agreement (lane, every corner) and slope_sign_trained (slope_sign at the lane's trained codes, the trained weight and six codes either side against the model's up share, tt_25c and both slow corners: agreement at ss_105c, one code off at tt_25c and ss_m20c); the model's block runs (rx/blocks.py) and tests/test_slope_model.py; signoff/pending while unmet
   * - T3
     - serious
     - At the ss_105c trained codes the model's PRBS7 eye over 512 bits was 124.3 mVppd, but its PRBS31 eye over 16,000 bits was 56.7 mVppd and 0.31 UI: PRBS7's runs never fill the low-bias photodiode's 800 ps tail.
     - The model bench measures the PRBS31 eye over 16,384 bits at the trained codes through the low-bias photodiode, from the model's waveform with the trim loop's high-pass in it (doc/model.md, PRBS31 eye), and prints the eye with the noise folded in beside it. The eye is set by the trained codes and the photodiode's tail, so the row waits on the adaptation (T1) and the equaliser.
     - own rows model_prbs31_eye and model_prbs31_width at ss_105c and ss_m20c (signoff/pending while unmet)
   * - T4
     - serious
     - At ff_m20c the model gave 176.1 mVppd where the lane gave 131.5 at codes 61, 31, 8: one tone gain (0.90 at 4 GHz, 0.95 at 1 GHz) misses the pattern-dependent compression, which weighs most where the eye is a small residue of large ISI terms.
     - The large-signal pulse response fitted to a PRBS7 transient is not built. With the detector model of T2 and the knee of T1 the training leaves weight 8 at ff_m20c for 16, and model_agreement is met at every corner in the clean-clone CI run of b5c801f: 3.6 % at tt_25c, 12.1 % at ss_105c, 3.4 % at ss_m20c, 6.3 % at ff_105c and 6.1 % at ff_m20c (lane eyes 200.9, 107.5, 213.4, 143.2 and 228.3 mVppd). The single large-signal gain stays the model's only compression, so a code far from the trained ones can still disagree.
     - model_agreement at every corner (lane)
   * - T10
     - serious
     - A retrain at the 120th word of the first gain pass, with every level bit above target and the gain at 10: the gain stepper stayed active and walked the gain from 31 to 15 through the next offset search, which must run at gain 31. Idle in mid-training, the trim searches and the slope stepper did the same, and a load on the clock of a decision was lost.
     - Every search and loop has an abort input, which the sequencer drives for one word when it enters POWER (reset, retrain, idle in mid-training), TIMEOUT or WEAK, and a load wins over a step on the same clock (doc/logic.md).
     - logic bench cases retrain_mid and idle_mid (each ends trained and error-free with the gain at the search gain through the next offset search)
   * - T11
     - serious
     - No bench check expected a non-zero error count, so a checker with its count tied to 0 passed. One wrong bit in the word that seeded a PRBS31 lock counted 81 to 177 errors, and under PRBS7 an error in the 24 older seed bits was never counted.
     - The checker locks only after a trial word that matches exactly, and otherwise reloads from that word. A change of the PRBS31 select unlocks it.
     - the directed bench of the checker and the control register (benches/rx_directed_bench.sv, 30 checks, run by the logic bench): injected errors counted exactly, clear, saturation, a pattern switch and a wrong bit at each of the 64 seed and trial positions; the planted case tests/cases/prbs_count_tied.patch
   * - T12
     - serious
     - CONTROL = 0x0001 then 0x0000 on the next clk_500m edge: rx_power_fsm stayed in LEAVING with every enable on and hold high, and the sequencer waited in POWER with ready low and no time-out.
     - LEAVING always goes on to OFF with the enables low, and the sequencer ends in its time-out if the slice is not awake 64 words after idle is released.
     - logic bench case idle_word (a one-word idle on the pin and through the register, each back ready with its codes); the planted case tests/cases/power_leaving_stuck.patch in tests/test_logic.py
   * - T13
     - moderate
     - hold and ready were decoded from the sequencer's state by gates; a write of retrain or clear rewrote idle, prbs31 and rate_8g; the trim settle was 128 words against the trim loop's 0.65 us time constant at tt_25c; the weak-input flag compared the density span with a fixed 16 codes (26 to 43 uA over the corners); the BER estimate took ideal trims at gain 31 and weight 32.
     - ready and hold are flops; retrain and clear are self-clearing strobes that leave the mode bits; the settle is 1,024 words (3.1 time constants at tt_25c, 1.3 at ss_105c, where the loop still settles within the first gain pass); the flag compares the span with a quarter of the offset code found (eye_span and eye_threshold in register EYE); the estimate takes the trims that training found and gives each slicer its own trip point.
     - logic bench (all cases); model rows ber_estimate, model_trained_ber_low and model_trained_ber_high; own rows model_span_low, model_span_high and model_span_weak (span over threshold at least 2 at 100 uApp through both photodiodes, at most 0.5 at 15 uApp, every corner)
   * - P2
     - serious
     - The gain loop's one-sided level check reads an offset still settling after a slope pass as gain (6.5 mV is about 1.1 dB, three VGA codes), and one VGA code moves the in-window time more than one weight code, so a slope reference taken across a gain step is false.
     - The gain is frozen through each knee pass, and the knee's readings are taken at that one gain (see T1). The two-sided level check, which needs the level slicer's reference sign alternated by the logic and a switch in the level path, is not built.
     - T1's rows; signoff/pending (level_two_sided)
   * - P4
     - serious
     - The trim loop high-passes the data (0.57 MHz at ff_m20c), so random data wanders by sigma = A sqrt(pi f_c T_b), and neither the pulse response nor the lane's short transient shows it.
     - The model takes the wander from the trim loop's measured corner at each corner: it adds sigma_w to the noise of the BER estimate and puts the loop's first-order high-pass into the PRBS31 waveform (doc/model.md). The second offset loop of the equaliser is not built, so only the trim loop's corner enters.
     - model bench: log10_ber and the PRBS31 rows, with wander_low_bias_mv_rms and wander_high_bias_mv_rms printed
   * - T14
     - moderate
     - After power-up hold is high, so the trim capacitor sits near 0 V through the cold offset search.
     - None built; the documents state that the trim rows hold for a search with the trim at its reference.
     - s2d_offset (trim forced)
   * - T15
     - serious
     - Under the stated mismatch the bias outputs spread 0.28 to 1.61 of nominal; the slope window and the offset search's reach fail.
     - None kept: a stacked cell met both but moved four other rows.
     - bias_mismatch, slope_mismatch
