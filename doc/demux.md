# 2:8 demux and dividers

The demux takes the two 8 Gb/s slicer streams (d0 from the ck0 slicer, d180 from the ck180 slicer) and hands the logic an eight-bit word at 2 GHz, with data0 the earliest bit and data7 the latest. It also divides ckdiv down to the two word clocks, clk_2g and clk_500m. Everything is static CMOS built from three leaf cells, and the level above them is spice/demux28.spice.

## Clocks

Two dividers in series give 4 GHz (c4) and 2 GHz (c2) from ckdiv. A div2 has two pairs of outputs. The q pair comes from its slave latch and changes on the rising input edge. The qm pair comes from the master latch and changes on the falling input edge, so qm is q delayed by half an input period. That gives us four phases of 4 GHz spaced by 62.5 ps and four phases of 2 GHz spaced by 125 ps, with no extra flip-flops and no start-up ambiguity between them.

clk_500m comes from a two-stage Johnson counter on c2, so its rising edge follows a clk_2g rising edge by one flip-flop delay (20 to 33 ps over the corners). Both word clocks leave through the same gate cell as the data clocks, with en tied high. The dividers and the Johnson counter are never gated, so the word clocks and the word alignment survive idle.

## Data path

The path has three ranks of flip-flops, 20 in all.

| Rank | Clock | What it does |
|---|---|---|
| 1 | c4m, c4mb for d0; c4, c4b for d180 (4 GHz) | Splits each 8 Gb/s stream into two 4 Gb/s streams: s_a, s_c from d0 and s_b, s_e from d180 |
| 2 | c2, c2b for s_a and s_b; c2m, c2mb for s_c and s_e (2 GHz) | Splits each 4 Gb/s stream into two 2 Gb/s streams |
| 3 | c2b | Lines all eight bits up on one edge |

Rank 1 is where the slicer timing enters. A slicer output changes about 35 ps after its clock (50 ps at the slow corners), so sampling d0 on a ckdiv rising edge plus a divider delay would land close to the change. Instead d0 is sampled on the qm phases, which follow the falling ckdiv edge, and d180 on the q phases. Each stream is then sampled about 50 ps after it changes, near the middle of its 125 ps bit, and the divider delay moves with the corner in the same direction as the slicer delay.

In rank 2 the d0 bit and the following d180 bit are sampled on the same edge. Because of this every word starts on a d0 bit, so data0, data2, data4 and data6 always come from the ck0 slicer, and the level bits of the ck0 slicer can be paired with them. Which d0 bit starts a word depends on the state in which the dividers power up, and the logic finds the word boundary.

| Output | Rank-2 flip-flop | Bit of the word |
|---|---|---|
| data0 | xrank2_a1 (s_a on c2b) | d0, earliest |
| data1 | xrank2_b1 (s_b on c2b) | d180 |
| data2 | xrank2_c1 (s_c on c2mb) | d0 |
| data3 | xrank2_e1 (s_e on c2mb) | d180 |
| data4 | xrank2_a0 (s_a on c2) | d0 |
| data5 | xrank2_b0 (s_b on c2) | d180 |
| data6 | xrank2_c0 (s_c on c2m) | d0 |
| data7 | xrank2_e0 (s_e on c2m) | d180, latest |

Rank 3 runs on c2b, the falling edge of c2, so the word changes 15 to 27 ps after clk_2g falls and the logic captures it on the rising edge with about 230 ps of setup and 260 ps of hold. Note that the rank-2 flip-flops on c2b and rank 3 share one clock net (ck_250). That pair is a same-edge path whose hold margin is the flip-flop's own clock-to-q, so the two ranks must stay on one gate.

The data clocks come from demux_ckgate cells (NAND with en, then a driver), so en = 0 parks every data flip-flop clock low. en is not synchronised to the clocks, so a clock pulse can be cut short as en changes. This is harmless because the words after wake are not used until the logic has seen 16 clean ones.

ck0 and ck180 are in the port list but are not used. The timing above assumes ckdiv crosses mid-rail with ck0.

## Leaf cells

| Cell | Ports | Design |
|---|---|---|
| dff | d ck q qb vdd vss | Static master-slave flip-flop with transmission gates and clocked-inverter keepers, local ck buffers, inverter outputs (q with 3 fins for the output load) |
| div2 | ck q qb qm qmb vdd vss | The same latches with the master fed from the slave node, so the pair toggles. q, qb buffered from the slave, qm, qmb from the master |
| demux_ckgate | ck en y vdd vss | NAND2 of ck and en with a 6-fin driver, good for ten clock pins |

We chose static latches over true single-phase clocking because the data clocks stop in idle. A TSPC stage left with its clock stopped floats its dynamic node, loses the bit and can draw crowbar current in the next inverter, which the idle budget cannot afford. At 0.665 V the static divider still toggles at 12 GHz at ss_105c, so speed does not force dynamic logic here.

## Interface timing for the logic

The logic samples data7 to data0 on the rising edge of clk_2g. The word sampled at a clk_2g rising edge holds the bit that the ck180 slicer decided about 620 to 660 ps earlier in data7 (the exact figure per corner is in the results), and the seven bits before it in time in data6 to data0. clk_500m rises 20 to 33 ps after a clk_2g rising edge.

## Testbenches

benches/demux_words.sp drives d0 and d180 with PRBS7 (x^7 + x^6 + 1, even bits on d0, odd bits on d180) as 15 ps PWL edges that change a slicer delay after each 8 GHz clock edge. ckdiv, ck0 and ck180 are 8 GHz pulses with 15 ps edges through 50 Ohm, each data output carries 2 fF and each word clock 5 fF. The deck samples every word at a clk_2g rising edge from 3 ns to 19 ns, finds the alignment of the first word and checks every later word against the next eight bits of the pattern. The run starts from uic with every slave latch at 0, because the operating point of the whole level does not converge at ss_m20c. It also measures the supply current with en = 1 (4 to 19 ns) and en = 0 (20 to 24 ns), checks that both word clocks keep their period in idle, and at every flip-flop of each rank records the time from the last d change to the ck edge (setup window) and from the ck edge to the next d change (hold window).

benches/demux_dff.sp sweeps a data edge across the clock edge at the pins of one dff, both polarities, with the clock and data arriving through demux_ckgate. Setup is the earliest data time that still gives a clean capture (clock-to-q within 10 % of its settled value), and hold is the latest time at which a data change still disturbs q. A margin in the tables below is a window from the demux bench minus that setup or hold.

benches/demux_div2.sp drives a div2 loaded by the next divider and four gates at 8 to 18 GHz and checks the output period.

## Results

All figures come from schematic transistor runs in ngspice. The table below is from benches/demux_words.sp.

| Figure | tt_25c | ss_105c | ss_m20c | ff_m20c |
|---|---|---|---|---|
| words checked | 32 | 32 | 32 | 32 |
| word errors | 0 | 0 | 0 | 0 |
| first bit of a word from d0 | yes | yes | yes | yes |
| slicer delay used in the stimulus (ps) | 35 | 50 | 50 | 35 |
| supply current, en = 1 (mA) | 0.193 | 0.177 | 0.164 | 0.223 |
| supply current, en = 0 (mA) | 0.070 | 0.066 | 0.058 | 0.079 |
| clk_2g falling to data change (ps) | 18.2 to 19.5 | 23.8 to 26.5 | 21.5 to 23.4 | 14.5 to 15.2 |
| data setup to clk_2g rising (ps) | 232.4 | 227.6 | 229.3 | 235.6 |
| data hold after clk_2g rising (ps) | 266.2 | 269.7 | 268.8 | 263.7 |
| data7 slicer edge to sampling clk_2g edge (ps) | 635.2 | 658.9 | 649.1 | 620.0 |
| clk_500m rising after clk_2g rising (ps) | 24.8 | 32.8 | 29.5 | 19.6 |
| clk_2g period in idle (ps) | 500.0 | 500.0 | 500.0 | 500.0 |
| clk_500m period in idle (ps) | 2000.0 | 2000.0 | 2000.0 | 2000.0 |

The level draws well under its 3.5 mA budget at tt, because only the 8 GHz divider and its clock buffers run at the full rate.

Flip-flop figures from benches/demux_dff.sp:

| Figure | tt_25c | ss_105c | ff_m20c |
|---|---|---|---|
| setup (ps) | 7.0 | 9.1 | 5.2 |
| hold (ps) | -3.2 | -5.1 | -1.2 |
| clock to q into 2 fF (ps) | 29.7 | 40.3 | 23.0 |

Margins per rank, the worst flip-flop of the rank, from benches/demux_words.sp and benches/demux_dff.sp:

| Rank | ss_105c setup | ss_105c hold | ff_m20c setup | ff_m20c hold |
|---|---|---|---|---|
| 1 (slicer streams) | 39.1 | 57.4 | 45.4 | 63.2 |
| 2 | 112.8 | 46.6 | 119.0 | 53.6 |
| 3 (same-edge hold from rank 2) | 65.7 | 38.0 | 91.2 | 21.3 |

All margins are in ps. Rank 1 margins depend on the slicer delay and on the skew between ckdiv and ck0, since a later ckdiv eats into hold there and an earlier one into setup.

div2 from benches/demux_div2.sp toggles correctly up to 12 GHz at ss_105c (fails at 14 GHz) and at every step up to 18 GHz, the top of the sweep, at tt_25c.

## Not covered

The 1:4 branch for the level slicer (level[3:0] beside data[7:0]) is not in this level yet. It would copy the d0 path: two rank-1 flip-flops on c4m and c4mb, four in rank 2 and four in rank 3. Corner ff_105c and the doubled wire loads were not run, and no mismatch was applied.
