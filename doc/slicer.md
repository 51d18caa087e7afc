# Slicers and clock buffer

Two slicers take the CTLE output at half rate. The one on ck0 decides the even bits and the one on ck180 the odd bits, each at 8 GHz, so a slicer has 125 ps to evaluate, hand its bit to the demux and precharge. The clock buffer (clkbuf) turns the bench clocks ckp and ckn into the rail-to-rail phases ck0 and ck180 and into ckdiv for the dividers.

## Slicer

The slicer is a StrongARM latch with an SR latch behind it. While ck is low the latch is precharged: outp, outn and the integrating nodes intp and intn sit at vdd. When ck rises, the tail switch turns on, the input pair discharges intp and intn at rates set by inp and inn, and the cross-coupled pairs regenerate. outn falls when inp > inn. The SR latch then drives q high and qb low, and holds them until the next decision, so q changes once a cycle, about 25 to 40 ps after the rising edge of ck.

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

ck drives the tail switch and the four precharge devices directly, 80 fins in all. An earlier version had its own NAND with en and an inverter between ck and the tail. That gate repeated the clkbuf's gate and put two more stage delays between the ck0 edge and the sampling instant (14.1 ps at tt_25c, 18.8 ps at ss_105c). Without it the slicer samples 3.5 to 7.4 ps after ck0 crosses mid-rail, and the sampling instant moves by only 3.9 ps over the five corners. Because one clock phase serves a part at every temperature, this spread is what the lane's eye width pays for.

### Sizes

| Devices | Fins | Reason |
|---|---|---|
| input pair NN1, NN2 | 64 each, lvt | Offset sigma of 31 mV / sqrt(64) x 1.41 = 5.5 mV, so the trim range covers 4 sigma. A larger pair adds CTLE load and kickback without making the latch faster |
| tail NN0 | 48 | Fast integration at ss with the input common mode at 0.45 V |
| cross-coupled NN3, NN4 and NP5, NP6 | 16 each | Short regeneration time constant with the SR latch and wire on outp and outn |
| precharge NP1 to NP4 | 8 each | Full precharge within the low half of ck at ss |
| SR latch inverters NS1 to NS4 | 2 | Isolation (see below) |
| SR latch drivers NS5 to NS8 | 4 | Two demux flip-flop inputs and wire |
| keepers NK1 to NK4 | 1 | Overpowered by the drivers, hold q through precharge |

The SR latch is built so that outp and outn see the same load at every evaluation. q is pulled up by a pmos on outn and pulled down by an nmos on reset (outp inverted), qb the other way round, and weak keepers hold the state. Every gate on outp and outn is either a pmos that is off at the start of evaluation or an inverter whose output is low after precharge. A NAND SR latch on outp and outn would load them with nmos gates whose capacitance depends on the state held, so each decision could pull the next one.

### Offset trim

Each slicer has its own 5-bit code. A code adds MOS capacitors to one integrating node, which slows that side and moves the trip point. trim4 = 1 loads intp, so a positive code moves the trip point positive. The capacitors are nmos_lvt devices with the gate on intp or intn and 2, 4, 8 and 16 fins for trim0 to trim3. An inverter drives source and drain of each capacitor. At 0 the channel is present while the integrating node falls from vdd and the capacitor counts. At vdd the channel never forms and only the overlap remains, which is the same on both sides. The code is static, so the select logic is minimum size, but the final inverter of each bit has half as many fins as its capacitor, on both sides alike. With NAND gates driving the capacitors directly, the off-state coupling bounced the select nodes by up to 0.25 V, and because a NAND holds its output with one or two pmos depending on the sign bit, code 0 showed 4.7 mV of offset at tt_25c.

Note that each capacitor's source reaches its drain through 1 kOhm (x rscale). With source and drain tied, the operating point at ss_m20c hits a singular matrix at the devices' internal nodes. The resistor changes nothing else, since the channel charge it carries is a fraction of a femtocoulomb.

Two other mechanisms were tried and dropped:

- Switched metal capacitors. The 0.15 fF wire load of the switched node alone is larger than the roughly 0.06 fF that a 1.5 mV step needs.
- Extra input fins behind switches. Through 2 kOhm the extra gate charge of the enabled fins kicks its own input down and cancels the trim, so 15 fins moved the trip point by only 1.8 mV, the wrong way.

### Kickback

When the tail turns on, the input common mode drops, and at precharge the integrating nodes pull it up again. Most of the kick is common mode and has settled before the next decision. The figures below are for the CTLE's 420 Ohm loads as the source, with no other capacitance on the driving side.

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

| Deck | What it does | Figures |
|---|---|---|
| benches/slicer_aperture.sp | A 100 mVppd differential step crosses zero at a different time in each of ten cycles. The sampling instant is the middle of the last crossing that still gives q = 1 and the first that gives q = 0, taken at the slicer pins against ck0 at mid-rail. A coarse run with 7 ps steps finds the bracket and a fine run splits it into 0.78 ps steps | aperture_ps |
| benches/slicer_clock_to_q.sp | Slicers at 2 and 10 mV on ck0 and at 150 mV on ck180 whose input changes sign every cycle, and a fourth on ck180 at a steady 10 mV for kickback | ckq2_ps, ckq10_ps, ckq150_ps (worse of q rising and falling, from the slicer's own clock at mid-rail), kickback_diff_mv, kickback_common_mv, slicer_current_ua |
| benches/slicer_offset.sp | One slicer for each of the codes -15, -1, 0, +1 and +15 in a servo that steps the input against the decisions (2 mV a cycle, then 0.5 mV) and averages the input over the last 12 cycles | offset_CODE_mv, trim_step_mv |
| benches/clkbuf_timing.sp | One clkbuf enabled and one with en = 0, each phase loaded with a data slicer and a level slicer, ckdiv with the first divider | duty_ck0_pct, duty_ck180_pct, skew_ps, rise and fall (20 to 80 %), delays, current_on_ua, current_off_ua, ck0_idle_mv, ckdiv_idle_swing |

The two slicers at 16 Gb/s are checked bit by bit through the demux in benches/demux_words.sp (see the demux notes), which replaced the earlier half-rate deck with ideal sources. The offset bench uses B sources for the servo and the input, on the bench side only.

The slicer's operating point is metastable (q = qb at mid-rail), so every deck sets .ic on q and qb. The clock-to-q, aperture and clkbuf decks start from zero (uic) and settle before any figure is taken, because the operating point at the -20 C corners fails with some of these cells.

## Results
