# Front end: tia, tia_ref and s2d

The photocurrent enters a three-stage inverter TIA with shunt feedback. A quarter-scale replica of the TIA, low-pass filtered, gives the DC reference, and the s2d compares the two and turns the single-ended signal into a CML pair for the VGA. The average photocurrent is carried by a 7-bit sink DAC at the TIA input, and a slow analog trim loop around the s2d removes what the DAC leaves. The first-order TIA model and the dummy-path idea follow "A 2-Gb/s, 850 nm Optical Receiver with a Bandwidth-Enhanced Photo-Diode in 0.18 um CMOS Technology", sections 3.4.1, 3.4.2 and 3.4.6.

## Ports

| Cell | Ports |
|---|---|
| tia | in out en vdd vss |
| tia_ref | out hold en vdd vss |
| s2d | inp inref outp outn isink offset_code6 to offset_code0 hold en ibias vdd vss |

## tia

Each of the three stages is an nmos_slvt and pmos_slvt inverter with equal fin counts, loaded by a diode-connected inverter of the same flavours. A stage's gain is then the fin ratio of driver to load (about 4.9, 4 and 4.4), so the loop gain stays between 25 and 33 from ss_105c to ff_m20c. Plain inverters give an intrinsic gain of 12 to 40 per stage on this kit, and with three of them the loop rings at the fast corners and is too slow at ss_105c.

| Stage | Driver fins | Load fins | Reason |
|---|---|---|---|
| 1 | 176 | 36 | most of the current, because its gm sets the noise |
| 2 | 64 | 16 | small, to keep the pole at o1 high |
| 3 | 88 | 20 | drives R_F, the s2d follower and the wiring |

R_F is 1.6 kOhm rather than 1.5 kOhm. At ff it drops to 1.28 kOhm, and with a loop gain of 25 the transimpedance is still above 1.2 kOhm, which 1.5 kOhm could never give. There is no C_F across it.

The 0.3 nH bond wire sits between the 100 fF junction and the 150 fF pad. Above its series resonance the bond wire and junction look inductive from the pad, and near 36 GHz they resonate with the pad capacitance. At that antiresonance the pad no longer loads the TIA input, the feedback factor jumps by about 20 dB, and the amplifier, which still has a gain of about 9 there, took the loop back above unity with as little as 8 degrees of margin (tia_loop). It oscillated at 37 GHz at the crossed corner ss_m20c_fastrc. C_F and extra capacitance on the stages barely move that peak, so we damp the resonance itself with RD (70 Ohm) and CD (100 fF) in series from the input to vss. CD keeps RD out of the DC path.

The damper also takes some in-band peaking away, which the low-bias photodiode's eye needs at ss_105c. With the 4 fF C_F that the TIA used to have, the eye of the analog path at ss_105c fell from 143 to 83 mVppd. C_F lowered the feedback impedance at high frequency, so removing it gives that peaking back (144 mVppd at ss_105c), and the damper alone keeps the loop stable.

An 800-fin pmos_lvt header (gate en_b) cuts every stage off when en = 0. A 24-fin nmos_slvt switch then shorts the input to vss, because light may stay on in idle and 150 uA into the input capacitance would otherwise lift it above vdd within a nanosecond. With the header off and the input grounded, no path from vdd remains, so R_F carries nothing. A footer does not work here: the diode loads pull the middle node up, the last stage drives out high, and R_F then feeds up to 280 uA into the grounded input. The header is lvt because an slvt switch of this size leaks about 200 uA at ff_105c. The output DC equals the input DC, which is the trip point of the first stage less the header drop (0.30 to 0.33 V over corners).

## tia_ref

The replica has the same devices at a quarter of the fins, R_F of 6.4 kOhm, C_F of 1 fF, a 200-fin header and a 6-fin input switch, so its output matches the TIA at zero input current. Its output goes through a 100 kOhm resistor and a T-switch to a 0.5 pF capacitor (3 MHz corner). The switch logic is as follows.

| en | hold | T-switch | Bypass across the 100 kOhm | State |
|---|---|---|---|---|
| 1 | 0 | closed | open | normal filtering |
| 0 | 1 | open | open | idle, capacitor held |
| 1 | 1 | closed | closed | wake window, capacitor recharged through the bypass |
| 0 | 0 | closed | open | disabled, capacitor not held |

In idle, a small pmos lifts the middle node of the T to vdd, so the capacitor-side nmos sees a negative gate drive and leaks very little. The bypass charges a capacitor that leaked to either rail within a few nanoseconds, and when hold falls the filter resumes with a step below 1 mV.

## s2d

The TIA output sits near the inverter trip point, 0.30 V at ss_105c. At 0.665 V an nmos pair there leaves no room for its tail, and a pmos pair leaves about 40 mV for its own, so we shift both inputs up first. Each input drives a 48-fin pmos_slvt source follower, biased at 120 uA from a pmos mirror, which lifts the level by about 0.2 V. Then an nmos_slvt pair (28 fins a side) with a 400 uA tail and 800 Ohm loads gives the CML output at vdd - 0.16 V. The follower on inp drives the device whose drain is outp, so outp - outn = A (inref - inp). Because the tail follows iref and the loads follow rscale, the common mode does not move with the resistor spread.

The coarse DAC mirrors the 20 uA ibias from a 10-fin nmos_lvt diode into binary-weighted sinks of 1 to 64 fins (2 uA a fin). Each segment has an nmos_slvt series switch of equal fins, driven by offset_code AND en, which also acts as a cascode. The DAC gate line is filtered (50 kOhm, 0.4 pF) so that the diode's noise, mirrored with a gain of up to 12.7, does not reach the TIA input.

The trim loop senses outp and outn with a 5-transistor gm cell whose every device is a stack of four (nmos_rvt pair and pmos_lvt mirror), with a 2 uA tail. Its output charges Ctrim (7 pF, node xs2d.trim) through a T-switch. The trim voltage drives a pair with a 12 uA tail against a reference at 0.63 vdd, and side b is mirrored back, so the current into isink spans +-12 uA about zero. The stacks and the low tail current raise the gm cell's gain, and the larger trim pair doubles its gm, which together take the rejection of a 4 uA light step from 10 to 19 dB up to 21 to 31 dB. The lower gm of the gm cell keeps the loop's unity-gain frequency under 1 MHz. The rvt pair keeps the gm cell's tail low enough for its output to reach the trim range at ff, where the s2d common mode is highest.

With hold = 1 both switches of the T open, and a unity-gain buffer (nmos pair, 2 fins, about 0.4 uA from a 1 MOhm resistor) drives the middle node to the trim voltage, so the switch next to Ctrim sees no voltage. The buffer runs only while hold is high and needs no ibias, because the bias cell may be off in idle.

## Offset code and corners

The DAC step follows iref, so it is about 2 uA at tt, 1.67 uA at ss and 2.5 uA at ff, but the bias outputs and the DAC's own drain voltage also move with the corner. The segments' drains sit just below the TIA input voltage and the diode's at its own gate voltage, and these differ by 14 mV at tt_25c, 49 mV at ff_105c and -16 mV at ss_m20c. A formula such as round(75 x rscale) therefore misses by up to 4 codes, which is more than the trim can carry. We never set the code from a formula. It is found on the real front end by bisection, as the training logic will do with the slicers' ones density.

benches/s2d_offset.py runs rx_front (bias cell, TIA, tia_ref, s2d, VGA and CTLE) on the low-bias photodiode at 150 uA. Its operating points leave out the slicers and the clock buffer, which hang on the CTLE output and move no node ahead of it, and they solve with KLU. It holds the trim loop with the trim capacitor forced to the trim pair's reference and runs the search of rx/offset.py in the control block of one ngspice run: both ends of the 7-bit code first, then bisection on the sign of the s2d offset, each code being an alter of the code sources and an operating point. rx/offset.py then repeats the search on the offsets that the run printed and must ask for exactly the codes that it ran. It then closes the loop at the code found and prints the settled offset, the trim margin and the rejection of a 4 uA step. The trim range comes from a sweep of the held trim node from rail to rail in 2 mV steps, and its ends are where the offset comes within 5 % of its swing of either extreme. The held offset with the 4 uA step is swept on the same grid only over 10 mV either side of the settled trim, which is all that the rejection reads. For example, at tt_25c the range is 0.349 to 0.539 V and the trim settles at 0.440 V, so the margin is 91 mV.

These figures hold for a code found with the trim forced to its reference. The training logic searches with hold high from reset, and nothing charges the trim capacitor before hold falls, so after power-up the trim sits near 0 V, where the trim pair sources its whole current into the TIA input. A cold training therefore finds a code that balances the chain against that current, and when hold falls the loop starts at or past the end of its range on the side of less sink. There the trim margin and the rejection of a light step both fail their rows. No requirement sets the trim loop's reach, and s2d_offset never sees the power-up state.

The decks (tia_noise, frontend_op, frontend_tran and frontend_idle) run the same bisection in their control blocks with the loop closed, on the sign of the trim voltage less its reference, so each one measures at its corner's own code. That criterion can land one code away from s2d_offset's (90 against 89 at ss_105c). The decks alter the code sources rather than reparse the deck, and every operating point keeps its error, so an end of the range is run only if the bisection never reached it.

Every operating point of these benches skips the first Newton pass (`.options noopiter`). From zero it never converged on this path, and gmin stepping followed anyway. Altering the code between ops did not let an op start from the one before, since each still needed gmin stepping, and a DC sweep over the code fell back to gmin stepping at every one of its 128 points, so the searches keep their separate ops.

| Corner | tt_25c | ss_105c | ss_m20c | ff_105c | ff_m20c |
|---|---|---|---|---|---|
| Offset code found (s2d_offset) | 74 | 89 | 93 | 56 | 59 |
| Code of round(75 x rscale) | 75 | 90 | 90 | 60 | 60 |

## Benches

Every bench but frontend_wake runs the whole analog path of the lane, rx_front, on the low-bias photodiode channel: the bias cell from a 20 uA reference, tia, tia_ref, s2d, the VGA and the CTLE, with the two data slicers and the clock buffer (clocks parked low) on the CTLE output. Codes and enables come through kit inverters. s2d_offset and tia_loop set the VGA and CTLE to the lane's codes, and the decks to mid range (gain 16, weight 32). Each finds its own offset code before it measures, as described above.

| Bench | Kind | Measures | Figures |
|---|---|---|---|
| s2d_offset | command | offset search with the trim held, then the closed loop at the code found | offset_code, s2d_offset_mv, trim_margin_mv, step_rejection_db |
| tia_loop | command | loop gain by Middlebrook's double injection, broken at the first stage's gates | pm_min_deg, unity_crossings, pm_first_deg, f_unity_ghz, peak_after_unity_db |
| tia_noise | deck | .noise at the s2d output, referred to the junction current, to 12 GHz | in_rms_ua, shot_rms_ua, total_rms_ua |
| frontend_op | deck | operating point and AC response | zt_ohm, bw_tia_ghz, s2d_ohm, bw_s2d_ghz, f_loop_mhz, s2d_cm_mv |
| frontend_tran | deck | 80 bits of PRBS7, 100 uApp on 150 uA | tia_pp_mv, s2d_ppd_mv, trim_drift_mv |
| frontend_idle | deck | idle entry with the light on | in_idle_end_v, idle_current_ua, trim_idle_drift_mv |
| frontend_wake | deck | tia_ref alone, wake from a filter capacitor at either rail | wake_low_ns, wake_high_ns |

tia_loop first runs the same held search, and its AC runs keep the slicers and clock buffer on the CTLE. It takes the tia from the netlist under test and moves the gates of N1n and N1p to a new node, with a 0 V source across the break. One run puts 1 V of AC in that source and gives Tv = -v(in)/v(gate). The other injects 1 A into the gate node and gives Ti as the current into the driving side over the current into the gates. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), which equals the return ratio for a single loop (tests/test_tia_loop.py checks it against a known driver and load). The margin at a crossing is 180 degrees plus the unwrapped phase of T there, and pm_min_deg is the smallest over every crossing.

The photodiode's shot noise is white at the junction, so shot_rms_ua is sqrt(2 q I B) at 150 uA and 12 GHz (0.76 uA rms). in_rms_ua is the front end's own noise, including the sink DAC, the trim pair and tia_ref. The channel's 1 kOhm section resistors only shape its response, so their noise is switched off.

frontend_idle needs fine time steps only while the enables change. Its run stops at 3 ns, 2 ns after en falls, and resumes with `set nostepsizelimit`, so ngspice may take up to tstop/50 (0.8 ns) through the idle leakage that follows. That is about 76 time points where a 5 ps step gave 7,400, with every figure within 0.02 %. frontend_wake stays one run at 5 ps, because tia_ref's output still moves after 30 ns at ss_m20c and a coarse tail shifted its final level. frontend_tran takes a 4 ps largest step, which keeps its swings within 0.5 % of a 2 ps run, and reads trim_op_v from the transient's first point.

tools/crossed_frontend.py runs frontend_op, frontend_wake, bias_dc, s2d_offset and tia_loop at the crossed corners of rx/spice.py, outside signoff.

## Results

All figures are from schematic simulation (pre-layout, with junction areas and wire loads) of the cells as committed. s2d_offset and tia_loop are from the benches run outside signoff (`python3 benches/NAME.py --corner C`), and the decks from `signoff sim signoff/rx.toml NAME --corner C`. Transimpedance and bandwidth are referred to the current at the junction, so the photodiode's own roll-off is left out.

| Figure | tt_25c | ss_105c | ss_m20c | ff_105c | ff_m20c | Bench |
|---|---|---|---|---|---|---|
| Offset code found | 74 | 89 | 93 | 56 | 59 | s2d_offset |
| s2d offset, settled at that code (mV) | 0.24 | 0.45 | 0.57 | 1.09 | 0.26 | s2d_offset |
| Trim range (V) | 0.349 to 0.539 | 0.304 to 0.538 | 0.338 to 0.503 | 0.348 to 0.594 | 0.383 to 0.549 | s2d_offset |
| Settled trim voltage (V) | 0.440 | 0.421 | 0.414 | 0.469 | 0.455 | s2d_offset |
| Trim margin (mV) | 91 | 116 | 76 | 121 | 72 | s2d_offset |
| Rejection of a 4 uA light step (dB) | 28.3 | 21.7 | 30.9 | 21.0 | 31.1 | s2d_offset |
| First unity crossing of the TIA loop (GHz) | 7.5 | 5.1 | 7.0 | 7.3 | 10.0 | tia_loop |
| Phase margin there (degrees) | 55.1 | 58.8 | 50.5 | 61.4 | 54.2 | tia_loop |
| Unity crossings | 1 | 1 | 1 | 1 | 3 | tia_loop |
| Worst margin over every crossing (degrees) | 55.1 | 58.8 | 50.5 | 61.4 | 51.4 | tia_loop |
| TIA input-referred noise to 12 GHz (uA rms) | | 2.39 | 1.72 | | | tia_noise |
| Photodiode shot noise to 12 GHz (uA rms) | | 0.76 | 0.76 | | | tia_noise |
| TIA transimpedance (Ohm) | 1550 | 1846 | 1868 | 1224 | 1242 | frontend_op |
| TIA bandwidth (GHz) | 16.4 | 10.5 | 14.6 | 16.3 | 39.5 | frontend_op |
| s2d output per input current (Ohm) | 2233 | 2216 | 2687 | 1592 | 2000 | frontend_op |
| s2d bandwidth (GHz) | 14.4 | 9.6 | 13.0 | 14.4 | 20.7 | frontend_op |
| Trim loop corner (MHz) | 0.25 | 0.10 | 0.20 | 0.27 | 0.57 | frontend_op |
| s2d output common mode (mV) | 542 | 510 | 514 | 568 | 574 | frontend_op |
| Supply current of the analog path, slicers and clock buffer (mA) | 13.6 | 10.8 | 10.0 | 19.2 | 18.2 | frontend_op |
| TIA swing, PRBS7 (mVpp) | 112 | 132 | 135 | 88 | 90 | frontend_tran |
| s2d swing, PRBS7 (mVppd) | 155 | 152 | 183 | 112 | 141 | frontend_tran |
| Trim drift over the 6 ns transient (mV) | -0.25 | -0.14 | -0.17 | -0.28 | -0.41 | frontend_tran |
| Wake recovery of tia_ref to 2 mV, from vss and from vdd (ns) | | | 4.8, 8.0 | 2.5, 3.0 | | frontend_wake |

The decks' own search landed on 90 at ss_105c and 57 at ff_105c, one code from s2d_offset's, which is why their offsets differ slightly from the first rows. At ff_m20c the TIA response stays flat up to the channel's resonance, so its bandwidth figure lies beyond it. There the loop touches unity again at 34 to 35 GHz (0.6 dB above it) with 51 degrees of margin. The trim loop corner is the low -3 dB point of the s2d response, which sits at the loop's unity-gain frequency. The PRBS7 swings are smaller than 100 uApp times the transimpedance, because the low-bias photodiode loses 11 dB at 8 GHz and the runs of PRBS7 are too short for its diffusion tail.

In idle with 150 uA of light still on, the TIA input settles at 25 to 43 mV over the five corners, and the held trim moves by less than 0.04 mV in the 39 ns of the run (frontend_idle). The analog path with its slicers and clock buffer draws 10.0 to 19.2 mA when active and 18 to 44 uA in idle.

### Crossed corners

These are single runs of `python3 tools/crossed_frontend.py CORNER`, outside signoff, with the VGA and CTLE codes of the locked corner each one starts with. The rows' limits are applied by hand.

| Figure | ff_105c_lowv | ss_m20c_fastrc | ss_105c_fastrc | ff_m20c_slowrc | ff_105c_slowrc |
|---|---|---|---|---|---|
| Offset code found | 59 | 64 | 62 | 85 | 81 |
| s2d offset at that code (mV) | 0.88 | 0.74 | 0.06 | 0.15 | 1.65 |
| Trim margin (mV) | 109 | 82 | 121 | 70 | 112 |
| Rejection of a 4 uA step (dB) | 20.9 | 26.6 | 17.9 (fails) | 34.5 | 23.7 |
| TIA loop, margin at its only unity crossing (degrees) | 56.3 | 34.9 (fails) | 44.3 (fails) | 68.4 | 73.8 |
| s2d output per input current (Ohm) | 1490 | 1229 | 1029 | 4009 | 3177 |
| tia_ref wake from vss and from vdd (ns) | 2.7, 3.3 | 3.1, 6.1 | 3.7, 5.7 | 3.0, 4.0 | 3.7, 4.4 |
| Largest bias output error over 0.2 to 0.45 V (%) | 2.5 | -6.6 | -7.1 | 5.0 | 8.5 |

The slow process with fast passives is the hard case for the TIA. R_F is 20 % low while the amplifier is slow, so the loop's only crossing moves up and its margin falls to 35 degrees at ss_m20c_fastrc and 44 degrees at ss_105c_fastrc. The 36 GHz crossing is gone at every crossed corner. At ss_m20c_fastrc a 20 uA, 5 ps kick at the TIA input decays from 6.0 to 0.03 mVpp within 1.5 ns, where the TIA without the damper rang at 37 GHz and grew (Design failures). The s2d's gain also follows its load resistors while its tail follows iref, so it spreads by four times between the crossed corners. At ss_105c_fastrc that low gain takes the trim loop's rejection under 20 dB. The bias cell's outputs are 7 % low with fast passives at ss and 8.5 % high with slow passives at ff_105c (bias_dc).

## Effect on the lane

The lane now takes the codes found above (74, 89, 93, 56 and 59). Before, it ran round(75 x rscale), and with the stronger trim pair code 60 at ff_105c left the trim 48 mV below its reference with -3.5 mV of s2d offset, where the earlier s2d sat at the end of its range with -9.5 mV.

The eye of the analog path alone (`python3 benches/lane.py --front GAIN,WEIGHT --corner C`, the formula's offset codes, the earlier VGA and mix) before and after the changes to tia and s2d is below. The lane's present codes and eyes are in the README. At ff_m20c the run failed before (the transient's operating point did not converge under KLU with the trim's initial condition) and runs now. Every eye is at least as tall as before. At ss_105c the eye is one sample (1/63 UI) narrower at the lane's codes, and gain 15 with weight 40 gives back both (143.1 mVppd, 0.635 UI, 421 mVppd of swing). Of the other codes tried there, 15,44 gives 149.0 mVppd at 0.603 UI and 14,40 gives 0.635 UI at 138.3 mVppd.

| Corner | Codes (gain, weight) | Before: height (mVppd), width (UI), swing (mVppd) | After |
|---|---|---|---|
| tt_25c | 12, 40 | 319.7, 0.714, 539 | 321.2, 0.714, 546 |
| ss_105c | 14, 44 | 142.8, 0.635, 431 | 144.2, 0.619, 437 |
| ss_m20c | 10, 44 | 433.7, 0.683, 641 | 477.5, 0.683, 642 |
| ff_105c | 24, 40 | 175.8, 0.698, 358 | 177.2, 0.730, 364 |
| ff_m20c | 10, 36 | failed | 293.5, 0.794, 531 |

## Open points

- The sink DAC's segments and its diode still see different drain voltages (14 mV at tt_25c, 49 mV at ff_105c, -16 mV at ss_m20c, segment drain minus diode at the found code). The search absorbs the resulting gain error, but a drift of the TIA input after training moves the DAC current. We tried the segment switches as cascodes, with their gates at a replica voltage (an slvt diode on an lvt diode at 2 uA a fin). The errors became -28 mV at tt_25c, -15 mV at ff_105c and -43 mV at ss_m20c, because the TIA input sits too close to the diode's voltage for the switches to saturate, so the change was not kept. A full fix needs a regulated reference with its own amplifier, and that amplifier's compensation must still let the bias settle within the 20 ns of wake.
- The bias cell's outputs are not trimmed. Their corner spread is absorbed by the offset search, but their spread under the stated mismatch is not: over slope_mismatch's 30 seeds ibias_s2d lies between 0.39 and 1.56 of the matched cell's, and with the cell of the lowest ibias_s2d no offset code balances the held chain at tt_25c, ss_105c, ss_m20c and ff_m20c, where the settled s2d offset stays 54.0, 66.1, 107.3 and 19.9 mV off at code 127 with the trim past the end of its range; at ff_105c code 109 leaves 3.1 mV. With the cell of the highest ibias_s2d the search balances at every corner (0.12 to 0.85 mV, trim margin 77.9 to 121.4 mV). bias_mismatch in the clean-clone CI run of 1264112; open in signoff/pending.
- The damper and the stronger trim pair raised the input noise from 1.85 to 2.39 uA rms at ss_105c and from 1.34 to 1.72 at ss_m20c. Both are under the 3 uA row but above the 1.5 uA design target.
- With the lower gm of the gm cell the trim loop corner at ss_105c is 0.10 MHz, so the trim settles with a time constant of about 1.6 us. The offset phase of training must allow for it.
- The s2d's gain follows its load resistors while its tail follows iref, so it spreads by four times over the crossed corners, and with fast passives at ss the trim loop's rejection falls under 20 dB.
- With fast passives at ss the TIA loop keeps only 35 to 44 degrees, under the 45 of its row, which holds at the locked corners only.
