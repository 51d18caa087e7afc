# Logic

The logic, rx_digital, takes the demux's eight data bits and four level bits at clk_2g, hands the core a 32-bit word at clk_500m, and trains the analog path on its own after reset: offset_code, the two slicer trims, the VGA gain and the CTLE weight. It also runs idle and wake, checks PRBS7 or PRBS31, and holds a small register block. It is synthesisable SystemVerilog in rtl/, one module a file, with every flop reset asynchronously by rst_n.

Everything but the gearbox's capture register runs on clk_500m, which never stops, so the idle and wake state machine keeps running while the analog path is off. Each clock domain releases its reset through its own two-flop synchroniser. All counts below are in words (clk_500m cycles), 2 ns at 16 Gb/s and 4 ns at 8 Gb/s, so every time in the 8 Gb/s mode is twice the one given.

## Modules

| Module | Function |
|---|---|
| rx_digital | top, with the ports below |
| rx_gearbox | 8 data and 4 level bits a clk_2g cycle into 32 and 16 at clk_500m; word_valid four words after en_clk rises |
| rx_prbs_check | PRBS7 or PRBS31 checker, self-synchronising and locked only after an exact trial word, with a saturating bit-error count and a count of error-free words in a row |
| rx_density_search | two successive-approximation searches of a code on the ones density, shared by the offset and trim searches |
| rx_offset_search | offset_code search with hold, then the trim-settle wait |
| rx_trim_train | trim_even and trim_odd, each on its own slicer's density |
| rx_gain_loop | gain loop over blocks of 16 words |
| rx_slope_loop | knee pass of the weight, with its search of sref |
| rx_code_stepper | the gain loop's bang-bang code register and pass end |
| rx_popcount | number of ones in a vector, as a balanced adder tree |
| rx_sequencer | training order, time-outs, flags, ready and the abort of the searches and loops |
| rx_power_fsm | idle and wake, the four enables and hold, each a flop |
| rx_regs | register block |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_2g | in | 1 | byte clock; data and level are captured on its rising edge |
| clk_500m | in | 1 | word clock, rising with every fourth rising edge of clk_2g |
| rst_n | in | 1 | asynchronous reset, active low; training starts by itself on release |
| data | in | 8 | demux word, data[0] the earliest bit and always from the ck0 slicer |
| level | in | 4 | level decisions, level[k] beside data[2k]; 1 = above +150 mV |
| up | in | 1 | slope_det, 1 = edges too slow; taken on the rising edge of clk_500m |
| idle_req | in | 1 | 1 = idle; synchronised, ORed with the control register's idle bit |
| reg_addr, reg_wdata, reg_we | in | 4, 16, 1 | register write on the rising edge of clk_500m |
| word | out | 32 | received word, word[0] the earliest bit |
| word_valid | out | 1 | word holds slicer data |
| ready | out | 1 | trained (or awake again) and 16 error-free words seen |
| weak_input_timeout | out | 1 | the last gain pass wanted more than the top gain code on a density span under a quarter of the offset code |
| train_timeout | out | 1 | a training phase ran out of time, or the check failed |
| reg_rdata | out | 16 | register read data, one clock after the address |
| offset_code | out | 7 | sink DAC code, 64 after reset |
| gain | out | 5 | VGA code |
| weight | out | 6 | CTLE weight code |
| trim_even, trim_odd | out | 5 | slicer trims, bit 4 the sign (1 moves the trip point up), bits 3 to 0 the magnitude |
| sref | out | SREF_BITS (4) | slope reference: the knee's search code in a knee pass, otherwise the register of the selected rate |
| en_bias, en_clk, en_fe, en_eq | out | 1 | enables: bias; clkbuf drivers and demux; tia, tia_ref and s2d; vga and ctle |
| hold | out | 1 | 1 freezes the trim loop and bypasses tia_ref's filter; the training's hold reaches it one word after the sequencer's state |

## Gearbox

Each rising edge of clk_2g shifts the new byte into the top of a 32-bit register, and each rising edge of clk_500m copies that register into word. The word therefore holds the four bytes captured before that edge. Which bit of the stream begins a word depends on the dividers' power-up state. Neither the checker nor the loops care, because they read the stream across word boundaries. clk_500m rises 17 to 28 ps after the clk_2g edge on which the shift register changes, so the copy is a one-cycle path of clk_2g whose hold the flow must close with that skew.

## Training

The sequencer runs the phases below in order. Each phase has a time-out in words (a phase counter restarted on entry), and a phase that reaches it ends training with train_timeout. The lengths are fixed by the parameters of the modules, except those of the gain and knee passes, which end on the loops' own decisions.

| Phase | Codes while it runs | Length in words (us at 16 Gb/s) | Time-out in words (us) |
|---|---|---|---|
| power | all enables rise in the wake order, hold = 1 | 21 (0.04) | 64 (0.13) once idle is released |
| offset | gain 31, weight 32, hold = 1 | 294 (0.59) | 512 (1.02) |
| trim | gain 0, weight 0, hold = 1 | 290 (0.58) | 512 (1.02) |
| refine | gain 31, weight 32; hold = 1, then 0 for the trim settle | 294 + 1024 (2.64) | 1536 (3.07) |
| gain pass | weight 8 in the first round, then held | 19 a decision, about 4 to 20 decisions | 1024 (2.05) |
| knee pass | gain held, weight from 0 in steps of 4 | 33 a reading, 2 to 16 readings | 592 (1.18) |
| check | trained codes | 256 (0.51) | its own length |

The fixed phases take 2,179 words (4.36 us). A gain pass adds 19 words a decision, and from gain 16 the first one needs at most about 20 decisions (380 words). A knee pass adds 33 words a reading (32 words of search and one of compare) and one word to step back, so a knee at weight 20 costs 7 readings (232 words). Every pass is bounded by its time-out, so training at 16 Gb/s ends in ready or a flag within 7,027 words (14.1 us) whatever the loops do. At 8 Gb/s that bound doubles, so there the specification's 20 us rests on the rounds converging as described.

### Offset search

With hold = 1 the trim loop stays where it is, which after power-up is near 0 V, the end of its range, because hold is high from reset and nothing charges the trim capacitor. The offset code is searched on the ones density of all 32 bits. A higher code sinks more current and gives fewer ones. Inside an open eye the density stays at one half over many codes (through the high-bias photodiode some 15 codes), so a search that stops at the first code with a density of one half can end at the edge of the eye. We therefore run two searches of seven steps each. The first finds the last code with a density above 9/16, the second the last code with a density of at least 7/16, and the result is the midpoint between the first code below 9/16 and that last code. Each step waits 8 words for the code to settle and then counts 12 words (384 bits).

We search at the top gain code, because there the slicers' and the equaliser's own offsets are smallest when referred to the TIA input. They still bias the result. For example, a mean slicer offset of 15 mV at 3 mV/uA moves it by 5 uA, the whole trim range. So the search runs a second time (refine) once the slicer trims are in place, which divides that error by the ratio of the chain's gain at the top code to its gain at code 0, about four. Only then is hold released, and the trim loop gets 1,024 words (2.05 us) before the gain pass. That is 3.1 of the loop's time constants at tt_25c (0.651 us in the model of that corner), so the gain pass starts on an offset that has stopped moving. At ss_105c, where the time constant is about 1.6 us (Front end), the loop still settles through the first gain pass, which needs no better than a few uA.

### Slicer trims

Each slicer's trim is trained on its own ones density, the even bits of the word for the ck0 slicer and the odd bits for the ck180 slicer, both at once. The path has no input short, so the trims are trained at gain 0 and weight 0, where ISI and noise spread the slicer input about the eye's centre and a density of one half marks it. The search is the same pair of searches as for the offset code, five steps each over an offset-binary code (0 to 31 for -15 to +15, sign and magnitude at the output), 4 words of settling and 24 words (384 bits a slicer) a step. If the eye is still open at weight 0, the pair lands in the middle of it rather than at its edge. Hold stays at 1 through the trims, so the trim loop does not move between the two offset searches.

### Gain and knee passes

The gain loop counts only the even bits that are a 1 after two 1s, reading the bits in time order across word boundaries, so the level is that of a settled 1 and the ISI of an unequalised edge does not pull the gain. A level bit of 1 means the input is above the 150 mV target (300 mVppd). Over a block of 16 words, a majority of 1s steps the gain down and a majority of 0s steps it up. A tie leaves the gain where it is. Each block is preceded by 3 skipped words that were made with the previous code.

The gain loop registers its decision, so the gain steps one word after the last word of a block, on the first skipped word. The word then needs a word to reach the model in the testbench and one more through the demux and the gearbox, so the third skipped word holds one byte made with the new gain and the first counted word is wholly made with it. Before the register there was one word to spare. A gain pass ends at the second reversal of its decisions, or after four decisions in a row that push past an end of the code range.

The knee pass (rx_slope_loop) trains the weight on slope_det's up decision, one a word. It loads weight 0 and takes a reading there: a successive-approximation search on sref from the top bit down, in which each trial code settles for 3 words and counts up over 5, and the bit stays set if up won at least 3 of the 5. The reading is the last code at which up still wins, 0 to 15. The pass then compares it with the reading of the weight before, steps the weight up by 4 and reads again. It stops at the first step that shortens the reading by less than an eighth of the reading before, that is when 8 (previous - reading) < previous, and puts the weight back by 4. A reading at the top code never stops the pass, and a pass that reads at weight 60 without stopping ends there with pushed_top. For example, readings of 15, 15, 15, 15, 14 and 13 at weights 0 to 20 stop at 20 (1 is less than 14/8) and leave the weight at 16.

| Knee state | Action |
|---|---|
| IDLE | outside a pass; sref follows the register of the selected rate |
| SEARCH | trial code on sref (registered, so it reaches the pin one word after the trial changes), 3 words of settling and 5 counted a bit |
| COMPARE | one word: keep the reading, then stop, step back or step up |

The compare is a shift and a subtraction on SREF_BITS + 5 signed bits. sref is a flop: the trial code during SEARCH and the register's code otherwise, so it returns to the register's value for one word at each COMPARE. The skipped words cover that word, the registered sref and the word that the up decision takes to reach the logic. The reading of the last search can be read in the knee register.

A round is a gain pass followed by a knee pass, each with the other code held. The first gain pass runs at weight 8. Training leaves the rounds when the gain ended its pass no more than one step from where the pass began and the knee ended on the weight it started from, or after the third round. If the last gain pass ended pushing past code 31 and the refining offset search found the ones density near one half over fewer codes than a quarter of the offset code it found, training ends in weak_input_timeout. The span is the distance between the two codes where the density leaves one half, and the threshold is offset_code x NARROW_SIXTEENTHS / 16 (parameter of rx_offset_search, 4). Both are kept and can be read in the eye register. The offset code is the average photocurrent in codes, so the ratio of the two is the modulation depth, which does not move with the DAC's code step the way a fixed count of codes does (16 codes were worth 43 uA at ff_105c and 26 uA at ss_m20c). A 100 uApp input needs the top code too, because the chain's DC gain at that code leaves it just under the 300 mVppd target, but its span was 61 codes (low bias) and 77 (high bias) against a threshold of 19 in the logic bench on the tt_25c model, and that of 15 uApp 3 against 18, so training goes on to the check only with the good input. An earlier gain pass may push there without a flag, because the weight is not trained yet. With 15 uApp the gain reaches 31 in the first pass and stays there, and training ends in the flag once the rounds end.

### Check and ready

The checker loads itself from the last 31 bits of one word and takes the next word as a trial. It locks only if that word matches its generator exactly, and otherwise loads again from the trial word, so a wrong bit among the loaded ones costs a reload rather than a burst of counted errors. Errors in the loaded and the trial word are never counted. Once locked it compares each later word with its own generator, so a channel error counts once. A change of the PRBS31 bit unlocks it like a restart. Three words in a row with more than eight errors mean the lock is lost, and it loads again. The error count of each word is registered and judged a word later, so the bit-error count, the count of error-free words and ready lag the word by one word, and the checker reloads from the second word after the third bad one. The check phase restarts the checker and runs for 256 words. Ready is asserted at its end if the last 16 words or more were error-free, and train_timeout otherwise. The bit-error count keeps running after ready and can be read and cleared through the registers.

## Idle and wake

In idle every enable is low and hold is high. Every code is kept, and the power machine keeps running on clk_500m. On idle, hold rises one word before the enables fall, so the trim capacitor is isolated while its loop is still on. Wake raises the enables in order and releases hold last:

| Step | Wait after it, words (ns at 16 Gb/s) |
|---|---|
| en_bias | 10 (20) |
| en_clk (clkbuf drivers, demux) | 2 (4) |
| en_fe (tia, tia_ref, s2d), with hold still 1 so that tia_ref's filter recharges through its bypass | 4 (8) |
| en_eq (vga, ctle) | 4 (8) |
| hold released | none |

After a wake, a trained slice does not train again. The checker restarts, and ready returns after 16 error-free words in a row, or train_timeout is set after 512 words. The same power-up sequence runs after reset, but hold then stays at 1 into the offset search. An idle request in the middle of training stops it, and training starts again from the offset search on wake.

An idle that is gone before the enables fall still ends in OFF, one word after hold rose, and the wake then starts by itself. A one-word idle on idle_req (one sample of its synchroniser) or through the control register (0x0001 and then 0x0000 on the next edge) therefore costs one wake, and ready came back 142 ns after it fell in the logic bench on the tt_25c model. If the power machine does not wake the slice within 64 words of idle being released, the sequencer ends in train_timeout rather than waiting.

The enables, hold and ready are flops, so no decoding glitch of the state reaches the blocks' headers, tia_ref's bypass or the trim loop. The enables and the power machine's part of hold are set from its next state and keep their timing. The sequencer's hold request is registered by the power machine, so hold follows the training phases one word late.

## Aborts

Every search and loop has an abort input, which the sequencer drives for one word when it enters POWER (after reset, retrain or an idle in mid-training), TIMEOUT or WEAK. An abort ends a pass without pass_done and clears the block's counts, so no block goes on moving a code after its phase. The codes themselves stay where they are, and the sequencer loads the ones of the next phase. Without it, a retrain in the middle of a gain pass that was stepping down left the gain stepper running, and it walked the gain down from 31 through the next offset search. The code stepper also gives a load priority over a step of the same clock, which was lost before.

## Registers

Registers are written on the rising edge of clk_500m with reg_we = 1. Read data follows the address one clock later.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | control | read/write | 0 idle, 1 PRBS31 (0 = PRBS7), 2 rate 8 Gb/s (0 = 16 Gb/s); on write only: 8 retrain, 9 clear the error count, strobes of one clock |
| 1 | status | read | 0 ready, 1 weak_input_timeout, 2 train_timeout, 3 checker locked, 4 awake, 11 to 8 phase, 13 to 12 round |
| 2 | offset | read | 6 to 0 offset_code |
| 3 | gain | read | 4 to 0 gain |
| 4 | weight | read | 5 to 0 weight |
| 5 | trims | read | 4 to 0 trim_even, 12 to 8 trim_odd |
| 6 | sref 16g | read/write | 3 to 0, 12 after reset; sref outside the knee pass at 16 Gb/s |
| 7 | sref 8g | read/write | 3 to 0, 6 after reset; the same at 8 Gb/s |
| 8 | errors | read | PRBS bit errors, saturating at 65535 |
| 9 | clean | read | error-free words in a row, saturating |
| 10 | training time | read | words from reset release or retrain to the end of training, saturating |
| 11 | eye | read | 6 to 0 the refining search's density span, 14 to 8 the weak-input threshold, both in offset codes |
| 12 | knee | read | 3 to 0 the last reading of the knee pass, in sref codes |

The phase field reads 0 power, 1 offset, 2 trim, 11 refine, 3 gain, 4 slope, 5 check, 6 ready, 7 weak input, 8 time-out, 9 idle and 10 check after wake. Retrain clears both flags and starts from the power phase. A control write with bit 8 or 9 set only fires those strobes and leaves bits 2 to 0 as they were, so a bare 0x0100 retrains in the PRBS31 mode it was in. Idle, PRBS31 and the rate are written by a control write with bits 9 and 8 clear.

## Testbenches

| Bench | What it does | Figures |
|---|---|---|
| tests/test_logic.py | Yosys synthesis with `check -assert` (no latches allowed), and the reset test, also with a register left unreset to show that it counts; the directed bench, also on a copy with the deliberate bug tests/cases/prbs_count_tied.patch (no error ever counted), whose count checks must fail; a one-word idle of the untrained slice through the register (tests/cases/one_word_idle.sv), which must wake, and on a copy with tests/cases/power_leaving_stuck.patch (the power machine kept in LEAVING), which must end in train_timeout | pass or fail |
| benches/logic_reset.py | Icarus: every input unknown, reset asserted with the clocks unknown, then with the clocks running and the data unknown; counts output bits that are X or Z | reset_unknown_outputs |
| benches/rx_directed_bench.sv | Icarus, no model: 30 directed checks of the PRBS checker (lock, injected errors counted exactly, loss of lock, clear, saturation, pattern switch, a wrong bit at each position of the loaded and the trial word under both patterns) and of the control register's strobes | each check, pass or fail |
| benches/rx_digital_tb.py | cocotb on Icarus, the loops closed around the lane model, one model word a clk_500m cycle | the result of each case |
| benches/logic.py | signoff runs it at tt_25c, the only corner of its rows, where it takes the model from the block runs that it shares with the lane and model benches; the reset test and the directed bench, then cold through both photodiode biases, weak, reset_mid, idle, prbs31, retrain_mid, idle_mid and idle_word two at a time, each in a folder of its own; details go to stderr and summary.json | failures (failed checks of the cases and of the directed bench), weak_input_timeout, reset_unknown_outputs |

The cocotb harness is run through `rx.training.run_case(case, params_path, folder, bias, swing_uapp, rate, pattern, seed)`. It builds in folder/build, writes folder/result.json and returns the same dictionary. The wrapper benches/rx_digital_bench.sv makes clk_2g (500 ps at 16 Gb/s, 1000 ps at 8 Gb/s) and clk_500m, and sends each model word out a byte on each falling edge of clk_2g. At every falling edge of clk_500m the harness reads the codes and enables, calls the model's word(), and hands the model's word, level bits and up decision back. It imports rx.model unless RX_MODEL_MODULE names another module with the same LaneModel interface. In the idle case the harness steps the first 8 words of idle itself and then hands the rest of the 100 us to the wrapper, which checks every falling edge of clk_500m for a raised enable or ready, a fallen hold, a moved code or an unknown output and keeps sticky flags and the word of the first fault (watch, watch_enables, watch_codes, watch_unknown, watch_first). The model still takes every word of the idle, so the wake sees the same model state as if each word had been stepped. The cases that train to the end read the eye register afterwards and return eye_span_codes and eye_threshold_codes, so the model bench can print both at every corner. `rx.training.directed_test(folder)` runs the directed bench and returns each check's name, result and line. cocotb is told to rewrite the assertions of the harness only (COCOTB_REWRITE_ASSERTION_FILES), because by default pytest rewrites every module imported, numpy and scipy among them, which took most of a case's CPU time.

| Case | Run | Checks |
|---|---|---|
| cold | reset, then training | ready within 20 us, phases in order with hold high until the refining search, wake order, offset left within +-5 uA where the model states it, then 300 words of checking |
| weak | as cold at 15 uApp | weak_input_timeout, no ready, no train_timeout, gain at 31, no PRBS check before the flag, flag held |
| reset_mid | reset in the 40th word of the first gain pass | training starts again from the offset search and reaches ready, then the same checks as cold |
| idle | trained, 100 us of idle on idle_req, wake | enables low and hold high in idle, codes unchanged, wake order, no retraining, 16 clean words, wake_ns within 200 ns, then the checks after ready without the two balance checks, because the trim loop may still be taking out its droop |
| prbs31 | training and checking on PRBS31 | the PRBS31 bit is set, then the checks of cold |
| retrain_mid | every level bit forced above the target from the start of the first gain pass, so the gain steps down, then retrain (control 0x0100) at its 120th word with the gain at 10 | gain 31 and weight 32 through the next offset and refining searches (the first word of each phase aside, where the load lands), phases from power again, then ready and the checks of cold |
| idle_mid | the same, with 40 words of idle on idle_req at the 120th word | the same as retrain_mid |
| idle_word | trained, then a one-word idle on idle_req, then one through the control register | ready falls, comes back within 2 us with every enable high, hold low and the codes unchanged and without retraining, then the checks after ready without the balance checks (64 words after the first, 300 after the second) |

The checks after ready, over 300 words, are: no PRBS errors counted by the RTL checker (read through the registers), no break of the PRBS recurrence in the model's bits, every RTL word equal to the model's bit stream at one fixed lag, a settled 1 above the level target in 10 to 90 % of cases (the gain loop's balance), the weight where the last knee pass's own readings put it (weights 0, 4, 8 and on, and one step back from the first step that did not pay), and sref at the rate's code. Every failed check is a line in failures. Until the knee pass the weight's check was that slope_det said up in 5 to 95 % of the words after training, the balance of a loop on one set point. The knee does not balance up against down at the rate's sref, so that check no longer describes the design and was replaced by the knee's own.

To run the fast checks and one case:

```
python3 -m pytest -q tests/test_logic.py
python3 benches/logic_reset.py --folder build/logic_reset
python3 -c "from rx import training; print(training.run_case('cold', PARAMS, 'build/logic_cold')['failures'])"
```

The deliberate fault tests/faults/gain_loop_sign.patch flips the sign of the gain loop. With it, training still reaches ready, but the gain runs to code 0, and the cold case reports that a settled 1 is never above the level target.

## Results

reset_unknown_outputs is 0 (`python3 benches/logic_reset.py`), both with the clocks unknown and with them running. `yosys -p "read_slang rtl/*.sv --top rx_digital; synth -top rx_digital; check -assert; stat"` passes with no latches and gives 3,584 generic cells, of which 531 are flip-flops (commit 858d0ec, against 3,537 and 524 before the knee pass). The popcounts of the checker, the offset search, the trims and the gain loop are balanced adder trees (rx_popcount).

`python3 benches/logic.py --params FILE` on commit 858d0ec, with the parameter file of `python -m rx.model tt_25c` on the same tree, gave failures = 0, weak_input_timeout = 1 and reset_unknown_outputs = 0, with all 30 directed checks held, in 71 CPU s. The cases gave:

| Case | Training (us) | offset_code, gain, weight | trims (even, odd) | Other |
|---|---|---|---|---|
| cold, low bias | 6.16 | 76, 30, 20 | 31, 23 | eye span 61 against 19 codes; knee readings 15, 15, 15, 15, 15, 13, 12 at weights 0 to 24 in the last pass |
| cold, high bias | 5.90 | 76, 30, 12 | 30, 22 | span 77 against 19; readings 15, 15, 15, 11, 10 at 0 to 16 |
| weak | flag at 6.88 | 75, 31, 60 | 31, 25 | span 3 against 18; every reading at 15 |
| reset_mid | 6.79 after the reset | 76, 30, 24 | 31, 23 | three rounds |
| idle | 6.16 | 76, 30, 20 | 31, 23 | wake 144 ns |
| prbs31 | 6.16 | 77, 30, 20 | 31, 24 | span 64 against 19 |
| retrain_mid | 6.16 after the retrain | 77, 30, 20 | 31, 26 | gain 10 at the retrain |
| idle_mid | 6.24 after the idle | 77, 30, 20 | 31, 23 | gain 10 at the idle |
| idle_word | 6.16 | 76, 30, 20 | 31, 23 | ready back 142 ns (pin) and 140 ns (register) after it fell |

Before the knee pass (commit 573a8fc, on the model of its own tree) the cold cases had taken 6.39 and 6.81 us with weights 14 and 3. The weight of reset_mid differs from the cold case's by one step because the knee's readings carry the model's comparator noise, one code in a 5-word majority.

The cases run on the statistical model in the logic bench at tt_25c and in the model bench at every corner. The training times, wake times and codes found are in the README's results and in the model note.

## Layout

The logic is placed and routed by the stock OpenROAD flow scripts (ORFS, at $FLOW_HOME) on the kit's asap7 cells. `python3 flow/run.py` runs every stage from synthesis to the routed, filled layout in build/flow (under signoff, in the run folder that signoff hands over), and prints the figures from the last stage's own reports: setup_slack_ns and hold_slack_ns (the worst of both corners), the same for each corner, route_violations, cells, flops, hold_buffers and cpu_seconds (user and system time of every process it started). The CPU of each stage goes to stderr. A stage that fails, or a report that is missing or cannot be read, ends the script with a message and a non-zero exit. `--to cts` stops after an earlier stage for a quick look at its reports. It sets TMPDIR=/tmp, because Yosys's abc hangs with a long TMPDIR and no TERM, and it runs with an empty HOME.

| Setting (flow/config.mk) | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNER | WC | synthesis on the slow Liberty |
| CORNERS | slow fast, from WC_NLDM_LIB_FILES and BC_NLDM_LIB_FILES | repair and report at both corners in one session |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.45 | detailed routing reaches 0 violations in four iterations (six at 45 % and 0.60) |
| HOLD_SLACK_MARGIN | 10 ps | the routed parasitics take part of it at the fast corner |
| SKIP_LAST_GASP | 1 | no setup path needs it |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | port budgets and tree balance before repair, see below |
| DETAILED_ROUTE_END_ITERATION | 10 | a bound for a layout that does not converge |
| MAX_ROUTING_LAYER | M5 | global route used nothing above M5, and M6 and M7 are left to the slice's top level |
| SKIP_INCREMENTAL_REPAIR | 1 | the repair after global route found nothing to do, see below |
| DETAILED_ROUTE_ARGS | the stock arguments with -no_pin_access | the router reuses global route's access points |
| SKIP_REPORT_METRICS | 1 | the stock metrics are not read, and each stage would time both corners again for them |
| NUM_CORES | 2, or 1 on a one-core machine (four threads cost 1,364 rather than 1,108 CPU s for the same result) | |

The flow does not run `make lvs`, which fails as installed.

Global route computes the access points to every pin, and the detailed router computed them again unless told to reuse them. In the run at 30 % and 0.45 (`python3 flow/run.py CORE_UTILIZATION=30 PLACE_DENSITY=0.45` on commit 85e0738) that took 87 and 74 CPU s. Reuse is only safe when no cell moves in between, and only the repair after global route moves cells. In that run the repair changed nothing, neither sizes nor buffers nor a placement, so it is skipped and the router takes -no_pin_access. The run of commit 2e823a9, which reuses the points, routed exactly like that one (758, 31, 7 and 0 violations). The filler cells stay, because a real layout needs the wells and implants continuous, and they cost 6 CPU s.

### Constraints

flow/constraint.sdc is in ps and fF, the units of the kit's Liberty.

| Clock | Period | Note |
|---|---|---|
| clk_2g | 500 ps | byte clock |
| clk_500m | 2000 ps | source latency 17 ps early and 28 ps late, the demux dividers' phase against the clk_2g edge it follows |

Every cell and net delay is derated by 5 % (set_timing_derate, early 0.95 and late 1.05). Inputs are driven by BUFx2 and every output carries 2 fF.

| Ports | Delay | From |
|---|---|---|
| data, level | 23 ps min, 53 ps max after clk_2g falls | the demux's settle and hold rows |
| up | 23 ps min, 200 ps max after clk_500m falls | ck_word is the complement of clk_500m; 200 ps is the budget of slope_det's latch |
| reg_addr, reg_wdata, reg_we, idle_req | 0 min, 660 ps max after clk_500m | a third of the word for the core |
| word, word_valid, ready, weak_input_timeout, train_timeout, reg_rdata | 0 min, 660 ps max before clk_500m | the same |
| offset_code, gain, weight, trim_even, trim_odd, sref, en_bias, en_fe, en_eq, en_clk, hold | false path | static |

The codes, trims, enables and hold change at most once in 8 words (sref in the knee's search), and every search and loop skips at least 3 words after a change before it counts, so they are not timed. rst_n is not timed either, because it is released through a two-flop synchroniser on each clock. Once the clock tree is built, every port delay counts from its clock's mean arrival at the registers (at_mean_arrival from signoff's sdc.tcl), as signoff counts port budgets. So the flow skips the stock repair after clock-tree synthesis, and flow/post_cts.tcl sources the SDC again, balances the trees and then repairs.

### Clock trees

clk_500m clocks about ten times the registers of clk_2g, so its tree comes out deeper. After clock-tree synthesis its mean arrival at the fast corner is 75.2 ps after clk_2g's (flow run of commit c5511ab, before the balancing below). The gearbox's copy of its shift register is a clk_2g path into clk_500m registers, so that skew, with the dividers' 17 to 28 ps on top, has to be made up on every bit of the copy. Without balancing, and with the port delays counted from the ports, the repair after the tree put in 469 hold buffers on 78 endpoints (flow run on the RTL of commit 0672ebb, stopped during routing). post_cts.tcl now puts BUFx4 buffers at the root of clk_2g, one at a time, until clk_500m arrives less than 10 ps after clk_2g at the fast corner. Five buffers take the difference from 75.2 ps to -5.1 ps (78.6 ps to -1.1 ps on the sparser floorplan of commit 2e823a9), and the repair then needs 20 hold buffers on 18 endpoints (54 on 51 at commit 2e823a9), the core-side inputs whose registers lie early in the tree.

Every step that reads both corners prints 28 STA-1111 warnings, because the kit's FF Liberty has XOR, XNOR and half-adder arcs that its SS Liberty lacks. They come from the kit and do not concern the design.

### Figures

From `python3 flow/run.py MAX_ROUTING_LAYER=M5` (two threads) on commit 6a0d3f3, whose settings are those of commit bafc109, on a loaded machine:

| Figure | Value |
|---|---|
| cells after synthesis (Yosys) | 3,569, of them 501 flip-flops |
| cells in the layout, taps and fillers aside | 3,657 |
| setup slack, slow and fast | +64.5 ps, +148.8 ps |
| hold slack, slow and fast | +42.9 ps, +11.9 ps |
| hold buffers | 55 |
| route violations by iteration | 801, 52, 4, 0 |
| CPU | 762 s |

In the clean-clone CI run of 2c01420 signoff's flow bench gave the same slack and 0 violations (setup_slack_ns = 0.0645, hold_slack_ns = 0.0119, route_violations = 0) in 948 CPU s by its own count, and the layout fault was caught by route_violations.

On the RTL of commit 573a8fc (the aborts, the checker's trial word, the registered hold and ready, the eye register), `python3 flow/run.py` gave 3,734 cells after synthesis with 524 flip-flops, 3,812 cells in the layout, +65.0 and +149.2 ps of setup slack (slow and fast), +47.7 and +13.8 ps of hold slack, 25 hold buffers and 0 violations after four iterations (882, 65, 24, 0), in 1,053 CPU s on a machine loaded by other runs (872 of them in routing).

On the RTL of commit 858d0ec (the knee pass), `python3 flow/run.py` gave 3,768 cells in the layout with 533 flip-flops, +65.6 and +149.5 ps of setup slack (slow and fast), +39.9 and +11.0 ps of hold slack, 19 hold buffers and 0 violations after four iterations (817, 58, 25, 0), in 927 CPU s (738 of them in routing).

The CPU of each stage is compared below with three earlier runs. The run of commit c5511ab (45 % and 0.60, routing up to M7, stock pin access, repair after global route and metrics) gave +65.6 and +149.3 ps of setup slack, +38.8 and +7.4 ps of hold slack, 20 hold buffers and 0 violations after six iterations (689, 63, 54, 1, 1, 0). The run at 30 % and 0.45 alone (`python3 flow/run.py CORE_UTILIZATION=30 PLACE_DENSITY=0.45` on commit 85e0738) and the run of commit 2e823a9 (`python3 flow/run.py`, which added the reuse of pin access and skipped the repair after global route and the metrics) both gave +65.7 and +149.0 ps of setup slack, +42.2 and +11.8 ps of hold slack, 54 hold buffers and 0 violations after four iterations (758, 31, 7, 0).

| Stage (CPU s) | c5511ab | 85e0738 at 30 % | 2e823a9 | bafc109 settings |
|---|---|---|---|---|
| synthesis | 20 | 17 | 19 | 19 |
| floorplan | 29 | 26 | 29 | 29 |
| placement | 57 | 64 | 54 | 52 |
| clock tree and repair | 37 | 44 | 34 | 32 |
| global route | 92 | 117 | 80 | 81 |
| detailed route and fill | 826 | 633 | 624 | 520 |
| final report and GDS | 42 | 41 | 39 | 29 |
| total | 1,108 | 942 | 880 | 762 |

Nearly all of the detailed route's cost is its first two passes (231 and 214 CPU s with the settings of commit bafc109), which rip up and route every net. The design uses 7 % of the routing resources, and the first pass's violations are end-of-line, spacing and short markers at the pins on M1 to M3, not congestion, so a sparser floorplan shortens the later passes but not the first two. Leaving M6 and M7 out took them from 269 and 273 to 231 and 214 CPU s. On a machine loaded by other jobs the same first pass took 223 and 269 CPU s in two runs, and the final report, which no setting above changes, took 29 to 42 CPU s, so part of the last column's saving is a lighter load.

`signoff sim signoff/rx.toml flow` on commit 72f4566, with an empty HOME and four threads, gave the same slack, counts and hold buffers as the run of commit c5511ab and 0 violations, in 1,364 CPU s (1,127 of them in routing) and 596 s of wall time. The extra threads cost CPU without a different result.

doc/logic_layout.png shows the routed metals M1 to M5 of the run of commit 6a0d3f3 with MAX_ROUTING_LAYER=M5, drawn by flow/layout_png.py from its GDS (run with $PYTHON_EXE, which has klayout).

On the RTL of commit 91e2a5a, before the gain loop's decision and the checker's error count were registered and the popcounts became trees, a trial of the stock flow gave -281 ps of setup slack at the slow corner, on the gain loop's stepper. The failing path ran from the word through the serial popcount of the counted bits, the 11-bit block sums and the decision compares into the code register.

The deliberate fault tests/faults/flow_route_iterations.patch sets the route bound to 0, which the router takes as its last iteration. On a patched copy of commit bafc109's tree, `python3 flow/run.py` then stopped after the first pass with route_violations = 801 and cost 475 CPU s (314 of them in routing), with the slack of the clean run. On commit 2e823a9's tree (routing up to M7) it left 758 violations in 574 CPU s. On commit 8bc5471's floorplan (45 % and 0.60) the same fault left 689 violations in 644 CPU s. With a bound of 1 the router ran two passes, left 63 violations and cost 971 CPU s, nearly the clean flow, because the first two passes are the costly ones.

## Limits

- If the eye at gain 0 and weight 0 is open wider than the trim range, both density edges of a slicer lie outside it and its trim lands near 0. This can happen at 8 Gb/s, where there is less ISI to spread the input.
- Each step of the offset search waits 8 words for the code to settle. A front end that settles more slowly biases the search in the direction it steps, so SETTLE of rx_offset_search must follow the model's settling.
- The cocotb bench checks the offset that the refining search leaves (the model's offset_residual_ua()) against the trim loop's 5 uA. A model without that method fails the check.
- The register block has no overrides of the trained codes.
