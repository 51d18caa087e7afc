# Slicers and clock buffer

Two slicers take the CTLE output at half rate. The one on ck0 decides the even bits and the one on ck180 the odd bits, each at 8 GHz, so a slicer has 125 ps to evaluate, hand its bit to the demux and precharge. The clock buffer (clkbuf) turns the bench clocks ckp and ckn into the rail-to-rail phases ck0 and ck180 and into ckdiv for the dividers.

## Slicer

The slicer is a StrongARM latch with an SR latch behind it. While ck is low the latch is precharged: outp, outn and the integrating nodes intp and intn sit at vdd. When ck rises, the tail switch turns on, the input pair discharges intp and intn at rates set by inp and inn, and the cross-coupled pairs regenerate. outn falls when inp > inn. The SR latch then drives q high and qb low, and holds them until the next decision, so q is valid from about 40 ps after one rising edge of ck to about 40 ps after the next.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | CTLE output, common mode vdd - 0.16 V (0.45 to 0.60 V) |
| ck | in | ck0 or ck180, rail to rail. The slicer evaluates while ck is high |
| q, qb | out | decision, rail to rail. q = 1 when inp > inn at the rising edge of ck |
| trim4 | in | offset trim sign |
| trim3 to trim0 | in | offset trim magnitude, binary weighted |
| en | in | 1 = active. With en = 0 the latch stays in precharge and draws leakage only |
| vdd, vss | supply | |

### Clock gate

ck enters a NAND with en, followed by an inverter that drives the tail and the four precharge devices. With en = 0 the internal clock stays low, so the latch neither evaluates nor draws clocked current, whatever ck does. The gate adds about 15 ps to clock-to-q but keeps the ck pin small (4 pmos and 6 nmos fins), so the clkbuf sees two slicers as a light load.

### Sizes

| Devices | Fins | Reason |
|---|---|---|
| input pair MN1, MN2 | 64 each, lvt | Offset sigma of 31 mV / sqrt(64) x 1.41 = 5.5 mV, so the trim range covers 4 sigma. A larger pair adds CTLE load and kickback without making the latch faster |
| tail MN0 | 48 | Fast integration at ss with the input common mode at 0.45 V |
| cross-coupled MN3, MN4 and MP5, MP6 | 16 each | Short regeneration time constant with the SR latch and wire on outp and outn |
| precharge MP1 to MP4 | 8 each | Full precharge within the low half of ck at ss |
| SR latch inverters MS1 to MS4 | 2 | Isolation (see below) |
| SR latch drivers MS5 to MS8 | 4 | The demux flip-flop input and wire |
| keepers MK1 to MK4 | 1 | Overpowered by the drivers, hold q through precharge |

The SR latch is built so that outp and outn see the same load at every evaluation. q is pulled up by a pmos on outn and pulled down by an nmos on reset (outp inverted), qb the other way round, and weak keepers hold the state. Every gate on outp and outn is either a pmos that is off at the start of evaluation or an inverter whose output is low after precharge. A NAND SR latch on outp and outn would load them with nmos gates whose capacitance depends on the state held, so each decision could pull the next one.

### Offset trim

Each slicer has its own 5-bit code. A code adds MOS capacitors to one integrating node, which slows that side and moves the trip point. trim4 = 1 loads intp, so a positive code moves the trip point positive. The capacitors are nmos_lvt devices with the gate on intp or intn and 2, 4, 8 and 16 fins for trim0 to trim3. An inverter drives source and drain of each capacitor. At 0 the channel is present while the integrating node falls from vdd and the capacitor counts. At vdd the channel never forms and only the overlap remains, which is the same on both sides. The code is static, so the select logic is minimum size, but the final inverter of each bit has half as many fins as its capacitor, on both sides alike. With NAND gates driving the capacitors directly, the off-state coupling bounced the select nodes by up to 0.25 V, and because a NAND holds its output with one or two pmos depending on the sign bit, code 0 showed 4.7 mV of offset at tt_25c.

Note that each capacitor's source reaches its drain through 1 kOhm (x rscale). With source and drain tied, the operating point at ss_m20c hits a singular matrix at the devices' internal nodes. The resistor changes nothing else, since the channel charge it carries is a fraction of a femtocoulomb.

Two other mechanisms were tried and dropped:

- Switched metal capacitors. The 0.15 fF wire load of the switched node alone is larger than the roughly 0.06 fF that a 1.5 mV step needs.
- Extra input fins behind switches. Through 2 kOhm the extra gate charge of the enabled fins kicks its own input down and cancels the trim, so 15 fins moved the trip point by only 1.8 mV, the wrong way.

### Kickback

The bench drives the slicer through 2 kOhm a side with no capacitance on the driving side, which is far weaker than the CTLE output (420 Ohm loads and several fF of other inputs). When the tail turns on, the input common mode drops, and at precharge the integrating nodes pull it up again. Most of the kick is common mode, and it has settled before the next decision. The differential kick at 10 mV input is a few mV. Both are given below as measured, for the 2 kOhm source.

## Clock buffer

| Port | Direction | Function |
|---|---|---|
| ckp, ckn | in | 8 GHz bench clocks, complementary, 0 to vdd |
| ck0, ck180 | out | copies of ckp and ckn for the slicers and the demux, held low with en = 0 |
| ckdiv | out | copy of ckp for the dividers, always running |
| en | in | 1 = ck0 and ck180 running |
| vdd, vss | supply | |

Each of ck0 and ck180 comes from a NAND with en (6 pmos and 8 nmos fins) and an inverter of 24 pmos and 20 nmos fins. The two paths are identical, so duty cycle and skew come from the input clocks. The load is two slicer ck pins and 15 fF for the demux flip-flops and wire, and the edges (20 to 80 %) take 15 to 18 ps at ss_105c. ckdiv is two inverters (3/2 and 8/6 fins) with no enable, because clk_2g and clk_500m must keep running in idle. It drives 10 fF and crosses mid-rail 3 to 6 ps after ck0.

## Benches

| Deck | What it does | Figures |
|---|---|---|
| benches/slicer_clock_to_q.sp | Slicers at 2, 10 and 150 mV whose input changes sign every cycle, one at a steady 10 mV for kickback, and one with en = 0. Inputs through 2 kOhm a side, q and qb loaded by a kit inverter each | ckq2_ps, ckq10_ps, ckq150_ps (worse of q rising and falling, from ck at mid-rail), kickback_diff_mv, kickback_common_mv, slicer_current_ua, idle_current_na |
| benches/slicer_offset.sp | One slicer per trim code in a servo that steps the input against the decisions (2 mV a cycle, then 0.5 mV) and averages the input over the last 12 cycles | offset_CODE_mv, trim_step_mv |
| benches/slicer_halfrate.sp | clkbuf and two slicers on one PRBS7 input of 150 mVppd at 16 Gb/s, 15 ps edges through 2 kOhm a side. Every decision is read 110 ps after its clock edge | errors, bits, clock_current_ua, slicer_current_ua |
| benches/clkbuf_timing.sp | One clkbuf enabled and one with en = 0, each loaded with two slicers, 15 fF on ck0 and ck180 and 10 fF on ckdiv | duty_ck0_pct, duty_ck180_pct, skew_ps, rise and fall (20 to 80 %), current_on_ua, current_off_ua |

Every deck runs with `python -m rx.run DECK --corner CORNER`. The offset bench uses B sources for the servo and the input, on the bench side only. We checked the error count of the half-rate bench by swapping inp and inn on a short run, which gave 20 errors in 20 bits.

## Results

Figures are from the decks named, run with `python -m rx.run` at the corner given, on the cells as they stand.

Clock-to-q is taken from ck at mid-rail to q at mid-rail and is the worse of q rising and q falling. Kickback is the largest deviation of the slicer inputs from the 2 kOhm sources over four cycles at a steady 10 mV input.

| Figure (benches/slicer_clock_to_q.sp) | ss_105c | ss_m20c | tt_25c | ff_m20c |
|---|---|---|---|---|
| clock-to-q at 2 mV (ps) | 44.4 | 42.2 | 35.4 | 29.3 |
| clock-to-q at 10 mV (ps) | 40.8 | 38.5 | 32.6 | 27.1 |
| clock-to-q at 150 mV (ps) | 36.2 | 34.4 | 29.2 | 24.4 |
| differential kickback (mV) | 6.1 | 6.2 | 7.6 | 9.5 |
| common-mode kickback (mV) | 178 | 202 | 252 | 332 |
| supply current of one slicer at 150 mV (uA) | 96.9 | 91.0 | 111.5 | 134.8 |
| supply current with en = 0 (nA) | 299 | 82 | 112 | 77 |

The en = 0 currents are upper bounds. The deck starts from zero, and at 475 ps some nodes that only leakage drives are still charging.

The trip point of each trim code, from benches/slicer_offset.sp (input-referred, inp - inn at which q changes):

| Code | tt_25c (mV) | ss_105c (mV) |
|---|---|---|
| -15 | -28.8 | -25.5 |
| -12 | -23.7 | -20.5 |
| -8 | -16.5 | -14.4 |
| -4 | -8.6 | -7.5 |
| -1 | -2.2 | -1.9 |
| 0 | 0.03 | -0.02 |
| +1 | 2.2 | 1.9 |
| +4 | 8.6 | 7.5 |
| +8 | 16.5 | 14.4 |
| +12 | 23.7 | 20.5 |
| +15 | 28.8 | 25.5 |
| mean step | 1.92 | 1.70 |

The step is slightly above the 1.5 mV aimed at, and the range (+-25.5 mV at ss_105c) is larger than the 22 mV needed. The curve is a little compressive, so the first steps are the largest (2.2 mV at tt_25c). A trained code leaves at most about 1.1 mV of offset.

From benches/slicer_halfrate.sp (132 bits of PRBS7 at 150 mVppd, two slicers through the clkbuf):

| Figure | ss_105c | ss_m20c | tt_25c | ff_m20c |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 |
| bits | 132 | 132 | 132 | 132 |
| clkbuf supply (uA) | 277 | 278 | 303 | 329 |
| two slicers' supply (uA) | 184 | 173 | 211 | 256 |

Two slicers and the clkbuf draw 0.51 mA at tt_25c against the 3 mA budget. The ss_105c and tt_25c runs were made before the `.options klu` line was added to the deck, with ngspice's default solver.

From benches/clkbuf_timing.sp (ck0 and ck180 each loaded with two slicers and 15 fF, ckdiv with 10 fF). Skew is the ckn-to-ck180 delay less the ckp-to-ck0 delay, and rise and fall run from 20 to 80 % of vdd.

| Figure | ss_105c | tt_25c | ff_m20c |
|---|---|---|---|
| ck0 duty cycle (%) | 49.92 | 50.05 | 50.07 |
| ck180 duty cycle (%) | 49.92 | 50.05 | 50.07 |
| skew (ps) | -0.002 | -0.001 | 0.002 |
| ck0 rise / fall (ps) | 17.5 / 15.3 | 12.0 / 11.1 | 8.7 / 8.4 |
| ck180 rise / fall (ps) | 17.5 / 15.3 | 12.0 / 11.1 | 8.7 / 8.4 |
| ckp to ck0 delay (ps) | 24.8 | 19.2 | 15.6 |
| ckp to ckdiv delay (ps) | 30.8 | 23.7 | 18.4 |
| supply with en = 1 (uA) | 272 | 298 | 325 |
| supply with en = 0 (uA) | 57 | 65 | 70 |

The two paths are identical and no mismatch was applied, so the skew only shows that the bench is symmetric.

## Operating point at -20 C

At ss_m20c and ff_m20c the operating point of decks with these cells is fragile. Devices with no bias at all (gate, drain and source at one voltage, such as an off driver whose output sits at its own rail) leave the solver with nearly singular internal nodes. The half-rate and offset decks converge with `.options klu`. The clock-to-q and clkbuf decks also need `uic`, so they start from zero and settle for 475 ps before any figure is taken.

## Not done

- No mismatch was applied. The trim range is sized from the offset sigma above, not from a seeded run.
- ff_105c and the doubled wire loads were not run.
- The 16 Gb/s check is 132 bits of PRBS7, noise free. It shows that the decisions are right, not a bit error rate.
