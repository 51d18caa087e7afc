# 2:8 demux and dividers

The demux takes the two 8 Gb/s slicer streams (d0 from the ck0 slicer, d180 from the ck180 slicer) and hands the logic an eight-bit word at 2 GHz, with data0 the earliest bit and data7 the latest. Beside the word it hands over four level bits from the level slicer on ck0, each next to the data bit it was decided with. It also divides ckdiv down to the two word clocks, clk_2g and clk_500m, and gives the slope detector its clock, ck_word. It is built from three leaf cells, a true single-phase clock (TSPC) flip-flop (dff), a TSPC divider (div2) and a clock gate (demux_ckgate), and the level above them is spice/demux28.spice.

| Port | Direction | Function |
|---|---|---|
| d0, d180 | in | slicer outputs, each an 8 Gb/s stream |
| lv | in | q of the level slicer on ck0, an 8 Gb/s stream |
| ckdiv | in | 8 GHz from the clkbuf, always running |
| en | in | 1 = data flip-flops clocked. With en = 0 every data clock is parked low |
| data7 to data0 | out | the word, changing on the falling edge of clk_2g |
| level3 to level0 | out | level decisions of the bits on data6, data4, data2 and data0, changing with the word |
| clk_2g, clk_500m | out | word clocks, never stopped |
| ck_word | out | complement of clk_500m for the slope detector's comparator, never stopped |
| vdd, vss | supply | |

The level holds 437 devices: 29 flip-flops of 11, two dividers of 26 and eleven clock gates of 6. Before the level branch it held 332. The first version, with static transmission-gate flip-flops of 26 devices, held 688, more than half of the lane. The simulation cost follows the device count, since BSIM-CMG evaluation dominates: the same 4 ns transient of three slicers, the clkbuf and the demux at tt_25c took 198.2 CPU s with the old cells and 121.3 CPU s with the new ones (the two decks run side by side, 1 ps steps, KLU).

## Leaf cells

| Cell | Ports | Design |
|---|---|---|
| dff | d ck q qb vdd vss | Rising-edge TSPC flip-flop: an input stage that is transparent while ck is low, a precharged evaluation stage and a clocked output stage, 9 devices, with an inverter for q. qb is the output stage's node itself |
| div2 | ck q qb qm qmb vdd vss | A TSPC flip-flop fed from its own output stage toggles on the rising edge of ck. A falling-edge TSPC flip-flop (the dual circuit) resamples q, so qm is q delayed by half an input period. q and qm are one inverter behind their flip-flop nodes and qb and qmb two |
| demux_ckgate | ck en y vdd vss | NAND2 of ck and en with a 6-fin driver, good for ten flip-flop clock pins |

The flip-flop has no local clock buffers, so each clock net has exactly one driver, its gate. Its clock pin is 8 fins. The worst setup and hold at its pins are given in the results below.

Note that qb of a dff is a dynamic node. While ck is low it is held only by its own capacitance, so a flip-flop whose clock is parked in idle loses its bit. We accept this because the words after wake are not used until the logic has seen 16 clean ones. After a long idle the node sits where the leakage of its pull-up and pull-down balance. At ff_105c, where leakage is largest, every parked node ends within 13.4 % of vdd of a rail and the whole level, level branch included, draws 8.5 uA with its clocks held (benches/demux_idle.sp, 6.3 uA before the branch), so the output inverters draw no noticeable crowbar current.

## Clocks

Two dividers in series give 4 GHz and 2 GHz from ckdiv. xdiv4 runs on ckdiv, so c4 changes after ckdiv rises and c4m after it falls. xdiv2 runs on c4mb, which rises 62.5 ps ahead of c4. That gives four phases of 4 GHz spaced by 62.5 ps and four phases of 2 GHz spaced by 125 ps, all at a fixed phase to each other from power-up.

clk_500m comes from a two-stage Johnson counter on c2, so its rising edge follows a clk_2g rising edge by about one flip-flop delay (17 to 28 ps over the corners). Both word clocks leave through the same gate cell as the data clocks, with en tied high. The dividers and the Johnson counter are never gated, so the word clocks and the word alignment survive idle.

ck_word is the Johnson counter's other output (j2b) through one more gate cell with en tied high, so it is the complement of clk_500m. Its rising edge comes half a word (1000 ps) after the rising edge of clk_500m, on which the logic captures, so the slope detector's decision can change while the logic is not looking. j2b is the flip-flop's internal node and clk_500m sits one inverter further on, so ck_word rises 4 to 9 ps before clk_500m falls (see the results).

## Data path

The path has three ranks, 18 flip-flops in all. Every data clock comes from its own demux_ckgate, so en = 0 parks it low.

| Rank | Clock | What it does |
|---|---|---|
| 1 | ck_a from c4m and ck_c from c4mb for d0, ck_e from c4 and ck_b from c4b for d180 (4 GHz) | Splits each 8 Gb/s stream into two 4 Gb/s streams: s_a, s_c from d0 and s_b, s_e from d180 |
| 2 | ck_375, ck_0, ck_125, ck_250 (2 GHz, in that time order) | Takes four pairs, each a d0 bit and the d180 bit after it |
| 3 | ck_250 | Retimes the three older pairs onto the output edge |

Rank 1 is where the slicer timing enters. d0 changes about 25 to 40 ps after a ck0 edge, so it is sampled on the phases that follow the falling ckdiv edge, and d180 on those that follow the rising edge. The clkbuf puts ck0 about 10 ps behind ckdiv, which places the rank-1 edges near the middle of each slicer bit, and the divider delay moves with the corner in the same direction as the slicer delay.

The pair taken on ck_250 already changes on the output edge, so xrank2_a1 and xrank2_b1 drive data6 and data7 directly and the other six bits go through rank 3. The first version retimed all eight, which delayed the word by a cycle and added two flip-flops that timing does not need.

| Output | Flip-flop | Bit of the word |
|---|---|---|
| data0 | xout0 (t_c1, taken on ck_375) | d0, earliest |
| data1 | xout1 (t_e1, taken on ck_375) | d180 |
| data2 | xout2 (t_a0, taken on ck_0) | d0 |
| data3 | xout3 (t_b0, taken on ck_0) | d180 |
| data4 | xout4 (t_c0, taken on ck_125) | d0 |
| data5 | xout5 (t_e0, taken on ck_125) | d180 |
| data6 | xrank2_a1 (s_a on ck_250) | d0 |
| data7 | xrank2_b1 (s_b on ck_250) | d180, latest |

Every word starts on a d0 bit, so data0, data2, data4 and data6 always come from the ck0 slicer, and the level bits of the ck0 slicer can be paired with them. Which d0 bit starts a word depends on the state in which the dividers power up, and the logic finds the word boundary.

## Level branch

The level slicer decides on the same ck0 edges as the even data slicer, so its output lv is split and retimed exactly like d0, by nine more flip-flops on the same clock nets:

| Output | Flip-flops | Pairs with |
|---|---|---|
| level0 | xlrank1_c on ck_c, xlrank2_c1 on ck_375, xlout0 on ck_250 | data0 |
| level1 | xlrank1_a on ck_a, xlrank2_a0 on ck_0, xlout1 on ck_250 | data2 |
| level2 | xlrank1_c on ck_c, xlrank2_c0 on ck_125, xlout2 on ck_250 | data4 |
| level3 | xlrank1_a on ck_a, xlrank2_a1 on ck_250 | data6 |

level[k] is therefore the level decision of the bit on data[2k], and the four level bits change on the same clk_2g falling edge as the word. The gain loop uses a level bit only when its data bit is a 1 equal to the two bits before it.

The branch adds a flip-flop clock pin to ck_a, ck_c, ck_375, ck_0 and ck_125, and four to ck_250, which now drives twelve pins against the ten that the gate cell was sized for. Every rank still keeps at least 43.8 ps of window and the logic at least 187.9 ps of setup (see the results), so the gate was kept.

en is not synchronised to the clocks, so a clock pulse can be cut short as en changes. This is harmless for the same reason as the lost bits above.

## Interface timing for the logic

The logic samples data7 to data0 and level3 to level0 on the rising edge of clk_2g. The word and the level bits change 23 to 53 ps after clk_2g falls, which leaves the logic at least 187 ps of setup and 277 ps of hold at its pins (the results give each corner). clk_500m rises 17 to 28 ps after a clk_2g rising edge, and ck_word rises half a word after clk_500m.

## Testbenches

benches/demux_words.sp drives the demux from the real data slicers, the real level slicer and the real clkbuf. The input is PRBS7 on four levels, +-75 and +-225 mV differential with 15 ps edges, through the CTLE's 420 Ohm loads. The sign of a bit is the data, and a bit is at +-225 mV where the PRBS7 64 bits later is a 1, so the level bits follow a pattern of their own. The sources are written by tools/demux_words_pwl.py. refp and refn come from ideal sources 75 mV either side of the CTLE output common mode, where the reference ladder will sit. ckp and ckn come through 50 Ohm with 15 ps edges, and every output drives a kit inverter (INVx1_ASAP7_75t_R) as the logic's input pin. The run starts from zero with the slicer latches set. en falls at 7.5 ns and the run ends at 10 ns. The clocks and the data are B sources, whose pwl() sets no breakpoints, and the deck saves only the nodes it measures. With that the run keeps its figures at a 4 ps largest step: against 2 ps every window moved by 0.6 ps or less and the currents by 1 % or less (tt_25c and ss_105c). A 6 ps step aborted at 32 ps.

The deck compares every bit of every word at a clk_2g rising edge from 2 to 7.5 ns with the pattern (the alignment is taken from the first word), and checks level[k] against the bit sent as data[2k], which must be a 1 at +225 mV for level[k] = 1. It measures the supply currents, checks that both word clocks keep their period in idle, times ck_word against clk_500m, and at every flip-flop of each rank records the time from the last d change to the ck edge (setup window) and from the ck edge to the next d change (hold window). The nine flip-flops of the level branch are timed the same way and reported apart from the data ranks.

benches/demux_dff.sp moves a data edge across the clock edge at the pins of one dff, both polarities, with the clock and data arriving through demux_ckgate. Setup is the earliest data time that still gives a clean capture (clock-to-q within 10 % of its settled value), and hold is the latest time at which a data change still disturbs q. Both are found on a 2 ps grid from -90 to +28 ps by bisection, which takes 9 transients a polarity instead of the 60 of a full sweep. The bisection assumes that a capture turns from clean to not clean once along the grid, and that q stops moving once. tests/test_demux_dff.py runs the deck on an ideal flip-flop of known setup and hold and checks it against the full sweep, which is kept in tests/cases.

benches/demux_idle.sp takes the operating point of the level (level branch included) with every clock held and en = 0, which is where the parked dynamic nodes end after a long idle, and prints the supply current and how far the worst parked node sits from its rail. It runs at ff_105c only and is not in signoff, because the operating point does not converge at tt_25c and ss_m20c.

benches/demux_div2.sp drives a div2 from the clkbuf's ckdiv, loaded by the next divider and four clock gates, at 8, 10, 12 and 14 GHz and reports the highest clock at which q divides by two and qm lags q by half a clock period. Its clocks are B sources (a trapezoid of the time within the period) and its largest step is 1 ps.

## Results
All figures come from schematic transistor runs in ngspice. The table below is from signoff's runs of benches/demux_words.sp (`signoff sim signoff/rx.toml demux_words --corner C`) with the four-level input and the level branch. A window is the smallest over every flip-flop of the rank and every clock edge from 2 to 7 ns, and the level branch's windows are the smallest over its three ranks.

| Figure | ss_105c | ss_m20c | tt_25c | ff_105c | ff_m20c |
|---|---|---|---|---|---|
| bits checked / bit errors | 88 / 0 | 88 / 0 | 88 / 0 | 88 / 0 | 88 / 0 |
| level bits checked / level bit errors | 44 / 0 | 44 / 0 | 44 / 0 | 44 / 0 | 44 / 0 |
| first bit of a word from d0 | yes | yes | yes | yes | yes |
| rank 1 setup / hold window (ps) | 55.6 / 43.8 | 55.6 / 46.8 | 57.3 / 49.6 | 58.7 / 51.2 | 59.2 / 52.3 |
| rank 2 setup / hold window (ps) | 58.1 / 85.3 | 58.4 / 89.9 | 59.6 / 94.5 | 60.8 / 96.9 | 61.2 / 100.1 |
| rank 3 setup / hold window (ps) | 104.3 / 125.8 | 107.0 / 126.5 | 111.2 / 124.8 | 114.4 / 123.2 | 116.0 / 123.6 |
| level branch setup / hold window (ps) | 65.0 / 54.7 | 64.0 / 56.1 | 64.2 / 56.8 | 64.2 / 56.9 | 64.1 / 57.6 |
| data setup to clk_2g rising (ps) | 187.9 | 195.1 | 204.0 | 209.6 | 214.1 |
| data hold after clk_2g rising (ps) | 297.8 | 292.9 | 285.8 | 280.9 | 278.0 |
| clk_2g falling to data change (ps) | 38.6 to 52.9 | 35.1 to 47.1 | 29.1 to 39.4 | 25.2 to 34.7 | 22.9 to 30.8 |
| newest bit at the slicer input to its sampling clk_2g edge (ps) | 473.9 | 464.7 | 450.7 | 441.9 | 435.5 |
| clk_500m rising after clk_2g rising (ps) | 27.6 | 25.7 | 21.2 | 18.0 | 16.7 |
| ck_word rising after clk_500m rising (ps) | 1000.9 | 999.5 | 999.9 | 1000.2 | 999.4 |
| ck_word rising before clk_500m falling (ps) | 8.5 | 7.5 | 6.0 | 5.1 | 4.4 |
| clk_2g period in idle (ps) | 499.8 | 499.9 | 499.9 | 499.9 | 499.9 |
| clk_500m period ending in idle (ps) | 1998.5 | 1998.7 | 1998.7 | 1998.8 | 1998.9 |
| demux and dividers, en = 1 (mA) | 0.189 | 0.165 | 0.197 | 0.254 | 0.217 |
| demux and dividers, en = 0 (mA) | 0.086 | 0.058 | 0.079 | 0.126 | 0.077 |

The word clocks' periods around the step into idle differ from 500 and 2000 ps by up to 1.5 ps, because the supply load changes as the data clocks stop. The level draws about a fifteenth of its 3.5 mA budget, because only the 8 GHz divider and the 4 GHz clocks run at high rate. Before the level branch, with a two-level input of +-150 mV, the same bench gave 45.3 ps of rank-1 hold and 193.0 ps of output setup at ss_105c. The smaller data symbols of the four-level input reach q later, and together with the extra clock pins they move the data figures by at most 5.1 ps.

Flip-flop figures from benches/demux_dff.sp:

| Figure | ss_105c | ss_m20c | tt_25c | ff_105c | ff_m20c |
|---|---|---|---|---|---|
| setup (ps) | 15.8 | 14.0 | 11.9 | 9.9 | 9.9 |
| hold (ps) | 6.3 | 4.4 | 4.5 | 4.5 | 2.6 |
| clock to q into 2 fF (ps) | 38.6 | 34.6 | 28.1 | 23.8 | 21.2 |

The smallest window of any rank, 43.8 ps of hold at rank 1 at ss_105c, leaves 37 ps above the flip-flop's 6.3 ps of hold there, and the smallest setup window, 55.6 ps at rank 1, leaves 39 ps above its 15.8 ps of setup. The level branch keeps at least 54.7 ps of hold and 64.0 ps of setup. Rank 1 depends on the slicer delay and on the skew between ckdiv and ck0, since a later ckdiv eats into hold there and an earlier one into setup.

From benches/demux_div2.sp the divider behind the clkbuf divides correctly up to 12 GHz at ss_105c and ss_m20c and up to 14 GHz, the top of the sweep, at tt_25c, ff_105c and ff_m20c.

## Crossed corners

demux_words, demux_dff and demux_div2 were run once at the crossed corners, outside signoff, before the level branch and the four-level input. Every word came out right and every rank kept its margin. They were not run again.

| Figure | ff_105c_lowv | ss_m20c_fastrc | ss_105c_fastrc | ff_m20c_slowrc | ff_105c_slowrc |
|---|---|---|---|---|---|
| bit errors in 88 bits | 0 | 0 | 0 | 0 | 0 |
| rank 1 setup / hold window (ps) | 59.4 / 51.3 | 57.9 / 47.9 | 57.9 / 45.2 | 60.1 / 53.3 | 59.7 / 52.2 |
| rank 2 setup / hold window (ps) | 60.2 / 96.6 | 57.6 / 91.8 | 57.1 / 87.6 | 60.5 / 101.6 | 60.1 / 98.8 |
| rank 3 setup / hold window (ps) | 111.1 / 125.6 | 105.6 / 128.2 | 102.5 / 128.0 | 114.8 / 125.0 | 113.0 / 124.9 |
| data setup / hold at clk_2g rising (ps) | 209.5 / 280.8 | 199.5 / 288.9 | 193.0 / 293.4 | 217.3 / 275.1 | 213.2 / 277.9 |
| flip-flop setup / hold (ps) | 12.0 / 4.5 | 14.0 / 4.4 | 15.8 / 6.3 | 9.9 / 2.6 | 9.9 / 4.5 |
| divider, highest good clock (GHz) | 14 | 12 | 12 | 14 | 14 |

## Not covered

The doubled wire loads were not run, and no mismatch was applied. The lane (spice/rx_afe.spice and benches/lane.py) still instantiates demux28 with its old ports, so it does not run with this level until lv, level3 to level0 and ck_word are wired in.
