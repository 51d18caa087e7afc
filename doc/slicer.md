# Slicers and clock buffer

Two slicers take the CTLE output at half rate. The one on ck0 decides the even bits and the one on ck180 the odd bits, each at 8 GHz, so a slicer has 125 ps to evaluate, hand its bit to the demux and precharge. A third comparator, the level slicer, sits on ck0 beside the even slicer and tells the gain loop whether a bit is above the target level. The clock buffer (clkbuf) turns the bench clocks ckp and ckn into the rail-to-rail phases ck0 and ck180 and into ckdiv for the dividers.

## Slicer

The slicer is a StrongARM latch with an SR latch behind it. While ck is low the latch is precharged: outp, outn and the integrating nodes intp and intn sit at vdd. When ck rises, the tail switch turns on, the input pair discharges intp and intn at rates set by inp and inn, and the cross-coupled pairs regenerate. outn falls when inp > inn. The SR latch then drives q high and qb low, and holds them until the next decision, so q changes once a cycle, about 20 to 42 ps after the rising edge of ck.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | CTLE output, common mode vdd - 0.16 V (0.45 to 0.60 V) |
| ck | in | ck0 or ck180 from the clkbuf, rail to rail. The slicer evaluates while ck is high |
| q, qb | out | decision, rail to rail. q = 1 when inp > inn at the sampling instant |
| trim4 | in | offset trim sign |
| trim3 to trim0 | in | offset trim magnitude, binary weighted |
| vdd, vss | supply | |

The slicer has no enable of its own. In idle the clkbuf holds ck0 and ck180 low, so the latch stays in precharge and draws leakage only, and the SR latch keeps the last decision.

### Clock input

ck drives the tail switch and the four precharge devices directly, 80 fins in all. An earlier version had its own NAND with en and an inverter between ck and the tail. That gate repeated the clkbuf's gate and put two more stage delays between the ck0 edge and the sampling instant (14.1 ps at tt_25c, 18.8 ps at ss_105c). Without it the slicer samples 4.1 to 7.8 ps after ck0 crosses mid-rail, and the sampling instant moves by only 3.7 ps over the five corners. Because one clock phase serves a part at every temperature, this spread is what the lane's eye width pays for.

### Sizes

| Devices | Fins | Reason |
|---|---|---|
| input pair NN1, NN2 | 64 each, lvt | Offset sigma of 31 mV / sqrt(64) x 1.41 = 5.5 mV, so the trim range covers 4 sigma. A larger pair adds CTLE load and kickback without making the latch faster |
| tail NN0 | 48 | Fast integration at ss with the input common mode at 0.45 V |
| cross-coupled NN3, NN4 and NP5, NP6 | 16 each | Short regeneration time constant with the SR latch and wire on outp and outn |
| precharge NP1 to NP4 | 8 each | Full precharge within the low half of ck at ss |
| SR latch inverters NS1 to NS4 | 2 | Isolation (see below) |
| SR latch drivers NS5 to NS8 | 4 | Two demux flip-flop inputs and wire |
| trim stacks NV, NW, NX | 2/1/1 to 16/8/8 | Step near 1.5 mV and a range beyond 4 sigma (see Offset trim) |
| keepers NK1 to NK4 | 1 | Overpowered by the drivers, hold q through precharge |

The SR latch is built so that outp and outn see the same load at every evaluation. q is pulled up by a pmos on outn and pulled down by an nmos on reset (outp inverted), qb the other way round, and weak keepers hold the state. Every gate on outp and outn is either a pmos that is off at the start of evaluation or an inverter whose output is low after precharge. A NAND SR latch on outp and outn would load them with nmos gates whose capacitance depends on the state held, so each decision could pull the next one.

### Offset trim

Each slicer has its own 5-bit code. A code switches extra current from one integrating node into the tail during evaluation, which acts like a differential input on that side. trim4 = 1 draws the current from intn, so a positive code moves the trip point positive. Each magnitude bit is a stack of three nmos_lvt devices from intp or intn to the tail: the bottom one is the switch (1, 2, 4 and 8 fins for trim0 to trim3), the middle one has the same fins and the top one twice as many, and the upper two have their gates at vdd. A stack conducts about 0.4 of its switch alone, which sets the step near 1.5 mV. Because the extra current and the input pair's current both follow the same threshold, the trip point of a code moves little with process and temperature (see the results).

The upper two devices stay on with every code, so the stack's inner nodes load intp and intn alike whatever the code is. In a first version every device of the stack was switched. The enabled stack then added its inner nodes to one integrating node only, and at ff_m20c that capacitance almost cancelled the current, so code 15 moved the trip point by only 2.5 mV.

The select logic is static and minimum size. Its output for a bit is high when the bit is set and the sign selects that side.

Earlier mechanisms were dropped:

- MOS capacitors on the integrating nodes (2 to 16 fins). With junction capacitance in every device, the integrating nodes are heavier, and code 15 moved the trip point by only 8.5 mV at ss_105c against the 22 mV needed. Three times the capacitance gave 15.5 mV and a low-threshold version 14.2 mV, because the effect of a capacitor falls as the node grows and follows the input pair's overdrive, which is smallest at ss.
- Switched metal capacitors. The 0.15 fF wire load of the switched node alone is larger than the roughly 0.06 fF that a 1.5 mV step needs.
- Extra input fins behind switches. Through 2 kOhm the extra gate charge of the enabled fins kicks its own input down and cancels the trim, so 15 fins moved the trip point by only 1.8 mV, the wrong way. The current trim has its gates on static nodes, so it puts no charge on the inputs.

### Kickback

When the tail turns on, the input common mode drops, and at precharge the integrating nodes pull it up again. Most of the kick is common mode and has settled before the next decision. The figures below are for the CTLE's 420 Ohm loads as the source, with no other capacitance on the driving side.

## Level slicer

The level slicer is a StrongARM latch with an SR latch behind it, like the data slicer, but with four inputs and no trim. NN1 (inp) and NR1 (refn) discharge intp, and NN2 (inn) and NR2 (refp) discharge intn, so outn falls and q goes high when inp - inn > refp - refn. The reference ladder sets refp - refn to +150 mV, half of the 300 mVppd that the gain loop holds at the CTLE output. Its SR latch holds q for the whole 125 ps, and the demux takes q on the same clocks as the even data bits (see the demux notes).

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | CTLE output, as for the data slicer |
| refp, refn | in | level target from the reference ladder, 75 mV either side of the CTLE output common mode. Each gate sits behind 1 kOhm x rscale in the cell, so the ladder must hold both nodes with capacitors |
| ck | in | ck0 from the clkbuf. The slicer evaluates while ck is high |
| q, qb | out | q = 1 when inp - inn > refp - refn, rail to rail |
| en | in | 1 = active. With en = 0, q = 0 and qb = 1 |
| vdd, vss | supply | |

### Threshold

The two pairs are the same size and sit at the same common mode, so their currents balance exactly at inp - inn = refp - refn, whatever the shape of the devices' curves. That holds only while all four gates see the same disturbance during integration, and they do not. The input gates hang on the CTLE's 420 Ohm loads, so the tail and integrating nodes of this slicer, and of the even data slicer that decides on the same ck0 edge, pull them around while the reference gates sit on a stiff source. The first version, with one tail and the reference gates straight on the pins, tripped at about 172 mV at tt_25c (see the failure notes). Two things bring it back:

- Each pair has its own tail switch (NN0 for the input pair, NR0 for the reference pair, 24 fins each), so the current of a pair follows its own gates.
- RN and RP, 1 kOhm x rscale in series with the reference gates, let this slicer's own kick reach its reference gates as the inputs' kick reaches the input gates. 420 Ohm, the CTLE's own load, is enough for this slicer alone, but with the data slicers beside it the trip point was 168 mV at ss_105c and above 170 mV at tt_25c, because the input gates also carry the even data slicer's 64-fin pair. 1 kOhm puts it within 2.5 mV of 150 mV at every corner.

Note that this match relies on the even data slicer being on the same inputs and clock, and on refp and refn being stiff at 8 GHz. Other loads on the CTLE output, such as the slope detector's preamps, change the kick on the input gates and will move the trip point.

### Sizes

| Devices | Fins | Reason |
|---|---|---|
| input pair NN1, NN2 and reference pair NR1, NR2 | 32 each, lvt | Each device has 31 mV / sqrt(32) = 5.5 mV of threshold sigma, and four of them give 11 mV input-referred. At 3 sigma the level sits within about 1.7 dB of its target. The pair puts half the data slicer's gate load on the CTLE |
| tails NN0, NR0 | 24 each | 48 in all as in the data slicer, for fast integration at ss with the input common mode at 0.45 V |
| cross-coupled NN3, NN4 and NP5, NP6 | 16 each | as in the data slicer |
| precharge NP1 to NP4 | 8 each | as in the data slicer |
| SR latch inverters NS1 to NS4 | 2 | as in the data slicer |
| SR latch drivers NS5 to NS8 | 4 | two demux flip-flop inputs and wire |
| enable devices in series NE3, NE4 | 8 | cost little speed in the q pull-up and the qb pull-down |
| enable clamps NE1, NE2 | 2 | hold q low and qb high with en = 0 |
| keepers NK1 to NK4, enable inverter NE5, NE6 | 1 | |
| RN, RP | 1 kOhm x rscale | see Threshold |

The clock load is the same 80 fins as the data slicer's (four 8-fin precharge devices and 48 fins of tail), so the clkbuf and its bench, which loads ck0 with two data slicers, still hold.

### Idle

With en = 0, NE1 pulls q low and NE2 pulls qb high, and NE3 and NE4 open the drivers that would fight them, so the outputs are defined and the drivers never fight the clamps, even if ck kept running. In the slice the clkbuf also holds ck0 low, so the latch stays in precharge and draws leakage only.

## Clock buffer

| Port | Direction | Function |
|---|---|---|
| ckp, ckn | in | 8 GHz bench clocks, complementary, 0 to vdd |
| ck0, ck180 | out | copies of ckp and ckn for the slicers, held low with en = 0 |
| ckdiv | out | copy of ckp for the dividers, always running |
| en | in | 1 = ck0 and ck180 running |
| vdd, vss | supply | |

Each of ck0 and ck180 comes from a NAND with en (6 pmos and 8 nmos fins) and three inverters of 10/8, 20/16 and 40/32 fins. The final inverter drives the tails and precharge devices of two slicers (the data slicer and the level slicer on ck0), so its edge sets how sharp the slicers' aperture is. The taper keeps the load on ckp and ckn small, and its two extra stages put ck0 about 10 ps behind ckdiv. That skew places the demux's first-rank clocks near the middle of the slicer output bits (see the demux notes). The two paths are identical, so duty cycle and skew come from the input clocks.

ckdiv is two inverters (3/2 and 8/6 fins) with no enable, because clk_2g and clk_500m must keep running in idle. It drives the first divider of the demux.

## Testbenches

Every bench drives the clocks as the lane does (ckp and ckn through 50 Ohm with 15 ps edges into the real clkbuf), feeds the slicer inputs through the CTLE's 420 Ohm loads (x rscale) at its output common mode, and loads q and qb with the flip-flops of the demux's first rank.

The bench clocks are B sources that give the same trapezoid as a function of the time within the period, because a pulse source stops the time step at every corner of every edge. Every deck saves only the nodes it measures. Largest steps are 1 ps (slicer_aperture, slicer_clock_to_q, slicer_offset, clkbuf_timing) and 2 ps (level_slicer and the coarse run of slicer_aperture). slicer_clock_to_q and clkbuf_timing take their figures over one 250 ps period after 475 ps of settling, because from there every input and divider repeats with that period. A second period gave the same timing figures and currents within 0.5 %.

| Deck | What it does | Figures |
|---|---|---|
| benches/slicer_aperture.sp | A 100 mVppd differential step crosses zero at a different time in each of ten cycles. The sampling instant is the middle of the last crossing that still gives q = 1 and the first that gives q = 0, taken at the slicer pins against ck0 at mid-rail. A coarse run with 7 ps offsets and a 2 ps largest step finds the bracket, and a fine run at 1 ps crosses it in 1 ps offsets. If the fine run finds no bracket, both runs are made again with the coarse run at 1 ps, and coarse_retries counts such repeats | aperture_ps |
| benches/slicer_clock_to_q.sp | Slicers at 2 and 10 mV on ck0 and at 150 mV on ck180 whose input changes sign every cycle, and a fourth on ck180 at a steady 10 mV for kickback | ckq2_ps, ckq10_ps, ckq150_ps (worse of q rising and falling, from the slicer's own clock at mid-rail), kickback_diff_mv, kickback_common_mv, slicer_current_ua |
| benches/slicer_offset.sp | One slicer for each of the codes -15, -1, 0, +1 and +15 in a servo that steps the input against the decisions (2 mV a cycle, then 0.5 mV) and averages the input over cycles 9 to 12 of the fine phase | offset_CODE_mv, trim_step_mv |
| benches/level_slicer.sp | Four level slicers, each on its own clkbuf and sharing its inputs with a data slicer on each phase, inputs through the CTLE's 420 Ohm loads, refp and refn from ideal sources at +-75 mV. Two ramps of 1 mV a cycle, rising and falling from 138 to 162 mV, give the threshold as the mean of the two trip points, taken from the sources 6 ps after ck0. A third slicer sees 140 and 160 mV in turn, a fourth a steady 160 mV, and a fifth has en = 0 behind a clkbuf with en = 0 | threshold_mv, clock_to_q_ps, hold_ps, steady_droop_mv, current_ua, idle_current_na, idle_q_mv, idle_qb_drop_mv |
| benches/clkbuf_timing.sp | One clkbuf enabled and one with en = 0, each phase loaded with a data slicer and a level slicer, ckdiv with the first divider | duty_ck0_pct, duty_ck180_pct, skew_ps, rise and fall (20 to 80 %), delays, current_on_ua, current_off_ua, ck0_idle_mv, ckdiv_idle_swing |

The two slicers at 16 Gb/s are checked bit by bit through the demux in benches/demux_words.sp (see the demux notes), which replaced the earlier half-rate deck with ideal sources. The offset bench uses B sources for the servo and the input, on the bench side only.

The slicer's operating point is metastable (q = qb at mid-rail), so every deck sets .ic on q and qb. Every deck starts from zero (uic) and settles before any figure is taken, because the operating point fails at the -20 C corners and, with the flip-flop loads, in the offset deck.

## Results

Every figure below comes from the deck named, run with `python -m rx.run DECK --corner CORNER` on the cells as they stand.

The sampling instant, from benches/slicer_aperture.sp, is measured at the slicer pins against ck0 at mid-rail:

| Figure | ss_105c | ss_m20c | tt_25c | ff_105c | ff_m20c |
|---|---|---|---|---|---|
| sampling instant after ck0 (ps) | 7.3 | 7.8 | 6.1 | 4.2 | 4.1 |

From benches/slicer_clock_to_q.sp (clock-to-q from the slicer's own clock at mid-rail to q at mid-rail, worse of q rising and falling):

| Figure | ss_105c | ss_m20c | tt_25c | ff_105c | ff_m20c |
|---|---|---|---|---|---|
| clock-to-q at 2 mV (ps) | 41.6 | 41.5 | 34.2 | 29.3 | 26.5 |
| clock-to-q at 10 mV (ps) | 38.8 | 37.0 | 30.3 | 26.0 | 23.2 |
| clock-to-q at 150 mV (ps) | 31.2 | 29.8 | 24.6 | 21.1 | 19.0 |
| differential kickback (mV) | 1.7 | 2.0 | 2.3 | 2.7 | 2.9 |
| common-mode kickback (mV) | 27.9 | 30.9 | 37.8 | 42.3 | 47.1 |
| supply current of one slicer at 150 mV (uA) | 182.9 | 183.3 | 214.7 | 253.0 | 244.5 |

The trip point of each trim code, from benches/slicer_offset.sp (input-referred, inp - inn at which q changes):

| Code | ss_105c | ss_m20c | tt_25c | ff_105c | ff_m20c |
|---|---|---|---|---|---|
| -15 (mV) | -23.46 | -30.67 | -29.08 | -27.62 | -28.77 |
| -1 (mV) | 0.46 | -1.30 | -2.02 | -1.43 | -2.08 |
| 0 (mV) | 0.97 | 0.19 | -0.02 | -0.14 | -0.11 |
| +1 (mV) | 1.75 | 1.65 | 1.46 | 1.24 | 1.96 |
| +15 (mV) | 24.61 | 29.64 | 29.41 | 26.76 | 28.37 |
| mean step (mV) | 1.60 | 2.01 | 1.95 | 1.81 | 1.90 |

The range covers the 22 mV that 4 sigma of the pair's offset needs at every corner, and the mean step stays between 1.6 and 2.0 mV, so a trained code leaves at most about 1 mV. The servo settles in 0.5 mV steps, but its answer also depends on the path it took. Near its trip point a slicer tends to alternate its decisions, so the servo can alternate over a band of input about 1 mV wide and drift through it only slowly. Started at 2 mV a code instead of 0 and given 8 instead of 20 coarse cycles, the servo ended 0.8 mV away at code +1 at tt_25c and 2.6 mV away at code -15 at ss_105c, so a single code's trip point is good to about 1 mV at tt_25c and less at ss_105c (variants of the deck run through `signoff sim` on the tree of ef0c535, not kept). The small steps around code 0 at ss_105c (0.5 and 0.8 mV) are within that.

From benches/clkbuf_timing.sp (each phase loaded with two slicers, ckdiv with the first divider). Skew is the ckn-to-ck180 delay less the ckp-to-ck0 delay, and rise and fall run from 20 to 80 % of vdd:

| Figure | ss_105c | ss_m20c | tt_25c | ff_105c | ff_m20c |
|---|---|---|---|---|---|
| ck0 duty cycle (%) | 50.74 | 50.48 | 50.50 | 50.45 | 50.44 |
| ck180 duty cycle (%) | 50.73 | 50.48 | 50.49 | 50.45 | 50.44 |
| skew (ps) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ck0 rise / fall (ps) | 7.7 / 6.9 | 6.1 / 5.8 | 5.6 / 5.2 | 5.5 / 5.1 | 4.4 / 4.3 |
| ckp to ck0 delay (ps) | 31.6 | 28.9 | 24.6 | 21.9 | 20.0 |
| ckp to ckdiv delay (ps) | 16.5 | 15.6 | 13.4 | 11.9 | 11.1 |
| supply with en = 1 (uA) | 280 | 272 | 320 | 393 | 379 |
| supply with en = 0 (uA) | 16.5 | 15.5 | 18.0 | 22.8 | 20.8 |
| ck0 with en = 0, highest (mV) | 0.15 | 0.11 | 0.16 | 0.24 | 0.22 |
| ckdiv swing with en = 0 (V) | 0.70 | 0.71 | 0.74 | 0.77 | 0.77 |

The two paths are identical and no mismatch was applied, so the skew only shows that the bench is symmetric. At 16 Gb/s in benches/demux_words.sp the clkbuf draws 0.30 mA and the three slicers (two data slicers and the level slicer) 0.56 mA at tt_25c, against the 3 mA budget of slicers and clock buffer.

From signoff's runs of benches/level_slicer.sp (`signoff sim signoff/rx.toml level_slicer --corner C`) on the cells of commit ea223b6, with the deck's largest step at 1 ps:

| Figure | ss_105c | ss_m20c | tt_25c | ff_105c | ff_m20c |
|---|---|---|---|---|---|
| threshold, mean of the two ramps (mV) | 151.5 | 152.5 | 152.0 | 149.5 | 149.3 |
| trip point on the rising / falling ramp (mV) | 149.8 / 153.2 | 151.8 / 153.2 | 151.3 / 152.7 | 148.3 / 150.7 | 148.8 / 149.7 |
| clock to q at 10 mV overdrive (ps) | 41.1 | 39.7 | 31.4 | 25.5 | 23.1 |
| shortest time q holds a decision (ps) | 122.9 | 120.8 | 122.0 | 123.9 | 123.6 |
| dip of q through precharge, steady 1 (mV) | 12.0 | 11.5 | 13.2 | 15.1 | 15.1 |
| supply current, decisions alternating (uA) | 137.8 | 129.8 | 150.4 | 179.1 | 167.5 |
| supply current with en = 0 (nA) | 111 | 37 | 47 | 198 | 38 |
| q with en = 0 (mV) | 0.03 | 0.002 | 0.003 | 0.03 | 0.004 |

In those runs the ramps moved 0.5 mV a cycle, so each trip point was good to about 0.25 mV. The threshold row allows 150 +- 10 mV, because 10 mV at 150 mV is 0.6 dB of level, about one VGA step. The hold figure is 125 ps less the difference between the rising and falling delays, which differ because the threshold is not exactly in the middle of 140 and 160 mV. No mismatch was applied.

The deck now runs with a 2 ps largest step, which costs a third as much. In the clean-clone CI run of e9d4ecd it gave thresholds of 151.0, 152.0, 151.0, 148.2 and 147.2 mV (ss_105c, ss_m20c, tt_25c, ff_105c, ff_m20c), clock to q of 21.9 to 40.8 ps and a hold of 121.3 ps or more.

To save CPU time the deck now runs 3.5 ns, up to its last reading, with ramps of 1 mV a cycle, so each trip point is good to about 0.5 mV. The idle figures are taken from 2.5 to 3.5 ns instead of 5 to 6.5 ns. The idle current is not leakage alone in either window: the idle slicer's tails still charge through its input pairs from the zero start, and that current falls as 1/t (132 nA from 1.5 to 2.5 ns and 88 nA from 2.5 to 3.5 ns in a variant of the deck with extra measures on the tree of 51454a0, and 47 nA from 5 to 6.5 ns in the 6.6 ns deck, all at tt_25c). signoff's runs (`signoff sim signoff/rx.toml level_slicer --corner C`) on the tree of 1bc9ed6 gave:

| Figure | ss_105c | ss_m20c | tt_25c | ff_105c | ff_m20c |
|---|---|---|---|---|---|
| threshold, mean of the two ramps (mV) | 151.0 | 152.5 | 151.5 | 148.5 | 148.5 |
| clock to q at 10 mV overdrive (ps) | 40.8 | 39.2 | 30.6 | 24.8 | 22.0 |
| shortest time q holds a decision (ps) | 123.2 | 121.3 | 122.8 | 124.6 | 124.7 |
| dip of q through precharge, steady 1 (mV) | 12.0 | 11.5 | 13.2 | 15.1 | 15.0 |
| supply current with en = 0, 2.5 to 3.5 ns (nA) | 160 | 71 | 88 | 237 | 72 |

## Crossed corners

The shortest bench of each block was run once at the crossed corners, outside signoff. Every figure stays within the rows that hold at the locked corners.

| Figure | ff_105c_lowv | ss_m20c_fastrc | ss_105c_fastrc | ff_m20c_slowrc | ff_105c_slowrc |
|---|---|---|---|---|---|
| sampling instant after ck0 (ps), slicer_aperture | 5.5 | 7.0 | 7.4 | 5.0 | 5.1 |
| ck0 duty cycle (%), clkbuf_timing | 50.42 | 50.48 | 50.74 | 50.44 | 50.45 |
| ck0 rise (ps), clkbuf_timing | 5.8 | 6.1 | 7.7 | 4.4 | 5.5 |
| ckp to ck0 / ckdiv delay (ps), clkbuf_timing | 24.0 / 12.8 | 28.9 / 15.6 | 31.6 / 16.5 | 20.0 / 11.1 | 21.9 / 11.9 |
| clkbuf supply with en = 1 (uA), clkbuf_timing | 343 | 272 | 280 | 379 | 393 |
| ck0 with en = 0, highest (mV), clkbuf_timing | 0.21 | 0.10 | 0.15 | 0.23 | 0.25 |
| ckdiv swing with en = 0 (V), clkbuf_timing | 0.70 | 0.71 | 0.70 | 0.77 | 0.77 |

## Not done

- The level slicer has not been run with mismatch. Its 11 mV sigma comes from 31 mV / sqrt(nfin), and the gain loop has no trim for it.
- The level slicer's crossed corners were not run.

- No mismatch was applied. The trim range is sized from the offset sigma above, not from a seeded run.
- The doubled wire loads were not run.
- The slicers are checked at 16 Gb/s through the demux with 88 bits of PRBS7 per corner, noise free. That shows that the decisions are right, not a bit error rate.
