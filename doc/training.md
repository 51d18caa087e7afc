# Training and adaptation

The logic in rtl/ trains the lane by itself after reset. This page gives the rules that the training follows and how the logic meets them. The logic note (Training) gives the phases in detail, with their lengths and time-outs. The training runs on the statistical model in the logic and model benches, and the transistor lane at each corner runs the codes that it finds there.

## Order

Training runs in this order, each phase with its own time-out counter:

1. Search of offset_code on the data slicers' ones density with the trim loop held where it is (near 0 V after power-up), at the top gain code.
2. Slicer trims at gain 0 and weight 0, the trim loop still held.
3. The offset search again with the trims in place, then hold released and the trim settle of 1,024 words (2.05 us, three of the trim loop's time constants at tt_25c).
4. Gain code to 16 and weight code to 8.
5. Gain passes and knee passes of the weight, alternating until a round moves the gain by no more than one step and the weight not at all (three rounds at most). Each pass holds the other code where the last pass left it.
6. A PRBS check of 256 words. Ready is asserted when the last 16 of them, or more, were error-free.

Only the last gain pass may raise the weak-input time-out. With 15 uApp of input the gain loop runs out of VGA range and training must end in that flag. A good 100 uApp input also needs the top gain code at every corner (the chain gives about 284 mVppd at DC at tt_25c, under the 300 mVppd target), so running out of range alone does not mark a weak input. The flag is raised only when the refining offset search also found the ones density near one half (7/16 to 9/16) over fewer offset codes than a quarter of the offset code it found, at the top gain code. The offset code stands for the average photocurrent, so the ratio is the input's modulation depth and holds at every corner, where a fixed number of codes would be worth 26 to 43 uA. In the logic bench on the tt_25c model, at gain 31 and weight 32, the span was 61 codes (low bias) and 77 (high bias) with 100 uApp against a threshold of 19, and 3 against 18 with 15 uApp, counted over 12 words a code.

The plot below is the cold case through the low-bias photodiode on the tt_25c model, from `python3 benches/logic.py --params FILE` on the tree of 858d0ec with the parameter file of `python -m rx.model tt_25c`, drawn by `python3 tools/plot_training.py RESULT doc/training_trace.png` from that case's result.json. The offset search runs twice around the trims, and the trims end at their limits against the equaliser's offset of the model's seeds. The first gain pass takes the gain from 16 to its top at weight 8, and each knee pass then walks the weight up from 0 in steps of 4, overshoots to 24 and steps back to 20. The second round moves neither code by more than the gain loop's one step.

![Cold training on the tt_25c model](training_trace.png)

## Offset search

The ones density of the data slicers stays at one half while the slicing threshold lies anywhere inside an open eye. Through the high-bias photodiode the eye is open by about 30 uA before equalisation, so some 15 codes of 2 uA look alike, and a search that stops at the first code with a density of one half can end 15 uA from the centre, three times what the trim loop can remove.

The search must therefore find both codes at which the density leaves one half, one from each side, and settle on their midpoint. The remaining offset must lie within the trim range (+-5 uA). The logic bench must show this with the high-bias photodiode.

As built, two successive-approximation searches run over the seven bits of the code. The first finds the last code where the density is above 9/16, the second the last code where it is still at least 7/16, and the code is set to the midpoint between the first code below 9/16 and that last code. Each step settles for 8 words and counts 12 words (384 bits). The search runs at the top gain code, where the slicers' and the equaliser's own offsets are smallest referred to the TIA input. It runs a second time after the slicer trims, because a mean slicer offset of 15 mV still moves the first result by about 5 uA at 3 mV/uA. The cocotb bench checks the offset that the second search leaves against +-5 uA wherever the model states it.

## Slicer offsets

Each data slicer has its own 5-bit offset trim (sign and four magnitude bits, about 1.5 mV a step), because the two slicers' offsets are independent and a shared offset_code can null only their mean. The logic trains each trim on its own slicer's ones density, the even bits of the word for the ck0 slicer and the odd bits for the ck180 slicer. The model's error-rate estimate must subtract whatever offset remains after trim from the half eye, taken from fixed-seed mismatch runs of the VGA, the CTLE and the slicers.

The analog path has no input short, so the trims are trained at gain code 0 and weight code 0. There, ISI and noise spread the slicer input about the eye's centre, and a density of one half marks the centre. Both trims are searched at once with the same pair of searches as the offset code, over an offset-binary code from -15 to +15, with 4 words of settling and 24 words (384 bits a slicer) a step. If the eye is still open at weight 0, as it can be through the high-bias photodiode, the pair lands in its middle. The trim loop stays held through the trims, so whatever offset the first offset search left ends up in the trims, scaled by the chain's gain at code 0.

## Slope reference and the knee

The slope detector compares the time that the CTLE output spends inside its window around each crossing with a reference set by the 4-bit code sref. A fixed sref is a fixed set point of in-window time, and with the detector model that agrees with the cell the loop that balanced up against down at sref 12 settled far from the best eye (weight 52 at tt_25c through the low-bias photodiode, where the eye is 120.1 against 209.6 mVppd at weight 19). The model's adaptation section compares the criteria.

The weight is therefore trained on the knee of the in-window time. We use the detector as a measurement: a reading is a successive-approximation search on sref, MSB first, for the last code at which up still wins the majority of the counted words. Each search bit settles for 3 words and counts 5, so a reading takes 32 words at four sref bits. The knee pass loads weight 0, takes a reading, steps the weight up by 4 and reads again. A step pays while it shortens the reading by at least an eighth of the reading before it, that is while 8 (previous - reading) >= previous. At the first step that does not pay the pass stops and puts the weight back to the previous step, the last one that paid. A reading at the top code (15) measures nothing, because the edges may be slower still, so the weight always steps past it. A pass that reaches weight 60 with every step paying ends there. The decision rests on a difference of two readings, so the comparator's offset and the sref columns' mismatch, which move both readings alike, cancel to first order.

A knee pass takes at most 16 readings (weights 0 to 60), 528 words with the compares, and its time-out is 592 words. The gain is frozen through it, and the gain pass that follows holds the weight. The first gain pass runs at weight 8, near the knee's own first steps. From weight 32 it left the gain two to four codes under what the knee's weights settle on, the edges read slower at that gain, and on the tt_25c model the knee then ended at 24 and 16 (low and high bias) rather than 20 and 12 (the model's emulation of the loops, trained_codes, on the parameter file of `python -m rx.model tt_25c`).

Outside the knee pass sref returns to the register of the selected rate (12 at 16 Gb/s, 6 at 8 Gb/s), which is also what the lane and the model benches drive when they hold fixed codes. With four bits the reading saturates at ss_105c through the low-bias photodiode, where the best eye needs an in-window time of 66 ps, and the knee ends at weight 36 with 77 % of the best eye. The remaining step is a fifth sref column in slope_det (a reference up to 31/48 of I_g), which the model's evaluation gives as 96 % of the best eye there. In the logic it is the parameter SREF_BITS = 5 of rx_digital, which widens the sref port, the sref registers and the search, and lengthens the knee pass's time-out to 720 words (Icarus and Yosys both take the RTL at 5).

## Idle and wake

In idle the slicers, their clock drivers, the demux data flip-flops and every analog block are off. The trim capacitor and the tia_ref filter capacitor are isolated, and every code is kept. The TIA input is shunted to vss while the TIA is disabled, because the light may stay on and would otherwise pull the input above vdd. The divider feed and the divider chain keep running, so clk_2g and clk_500m never stop.

Wake runs bias, then the clock drivers and the demux, then tia, tia_ref and s2d, then vga and ctle, and releases hold last. While the blocks are on and hold is still asserted, tia_ref bypasses its filter resistor, so a filter capacitor that leaked during a long idle recharges in a few nanoseconds. The wake bench starts both held capacitors at their worst leaked voltages after the longest stated idle at ff_105c.

In the logic, the enables rise 10, 2, 4 and 4 words apart (20, 4, 8 and 8 ns at 16 Gb/s), and hold falls with the last of those waits. Entering idle, hold rises one word before the enables fall, and the enables fall even if the idle request has gone by then, so a one-word idle costs one ordinary wake. After a wake the codes are not trained again, and ready returns after 16 error-free words in a row. An idle or a retrain in the middle of training aborts every search and loop, and training starts again from the offset search.
