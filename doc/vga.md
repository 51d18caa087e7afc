# VGA and bias

## VGA

The VGA is a Cherry-Hooper pair of stages. The first is an nmos_slvt differential pair with split tails, so the degeneration between its sources carries no DC current. Its drains (midp, midn) feed a second nmos_slvt pair whose feedback resistors (5 kOhm) run from each output back to the opposite-phase middle node, which makes it a transimpedance stage. Both stages invert, so outp follows inp. The output loads are 158 Ohm to vdd, which gives the 0.16 V drop to the output common mode.

The middle nodes need a DC supply for the first stage that does not load them differentially. We use stacked pmos_lvt loads whose gates sit on cmid, the midpoint of two 8 kOhm sense resistors between midp and midn. A 50 uA sink on cmid puts 0.2 V across each sense resistor, so the middle common mode settles about 0.2 V above the load gates, near vdd - 0.2 V. This self-biased load is stiff for common mode and light for the signal. The stacking halves the load's output conductance at 0.2 V across it, and that conductance sets the top gain because it is in parallel with the transimpedance stage's input.

The gain code moves two switched banks, each binary weighted with resistor and switch scaled together:

| Bank | Where | Switch | Effect of a higher code |
|---|---|---|---|
| Degeneration | between srcp and srcn, 0.8 kOhm fixed plus 4 kOhm / weight | nmos_lvt, 4 fins x weight, gate = gain bit | more conductance, more gm |
| Shunt | between midp and midn, 6 kOhm / weight | pmos_lvt, 1 fin x weight, gate = gain bit (on at 0) | less conductance, less signal lost |

Each bank alone is linear in conductance, which would give dB steps shrinking (degeneration) or growing (shunt) by about 4:1 across the range. Together they multiply, so the steps are smallest mid-range and grow about twofold toward either end. Both banks move the gain the same way for every bit, so the gain is monotonic at every code.

Every tail mirrors the 20 uA at ibias, sunk by a 4-fin nmos_lvt diode (pin at 0.34 V at tt). With en low an inverter drives the tail gates to vss and a PMOS pulls cmid to vdd, so only leakage remains.

| Device | Size | Current at tt |
|---|---|---|
| Input pair | nmos_slvt, 120 fins | 0.72 mA each |
| First-stage tails | nmos_lvt, 150 fins | 0.72 mA each |
| Stacked loads | pmos_lvt, 2 x 250 fins a side | 0.73 mA each |
| Second pair | nmos_slvt, 120 fins | 1.0 mA each |
| Second-stage tail | nmos_lvt, 440 fins | 2.0 mA |

The slvt pairs buy the tails about 70 mV of headroom. At ss_m20c the second-stage tail still sits at only 0.13 V, which is the tightest node in the cell.

### Results

The benches load the outputs with the inputs of one ctle_flat and one ctle_boost cell (the first stage of each CTLE path, each with its own 20 uA and 6 fF on its outputs), and drive the inputs through 250 Ohm per side at vdd - 0.16 V. Codes and en come from kit inverters.

Gain at 100 MHz and bandwidth, from benches/vga_ac.sp (all 32 codes):

| Corner | Gain at code 0 (dB) | Gain at code 31 (dB) | Smallest step (dB) | Largest step (dB) | -3 dB bandwidth at code 31 (GHz) |
|---|---|---|---|---|---|
| tt_25c | -4.5 | 13.7 | 0.49 | 0.91 | 15.6 |
| ss_105c | -5.7 | 9.2 | 0.41 | 0.79 | 17.4 |
| ss_m20c | -2.6 | 16.3 | 0.51 | 0.91 | 11.9 |
| ff_m20c | -4.1 | 15.8 | 0.53 | 0.96 | 16.1 |
| ff_105c | -7.4 | 8.4 | 0.42 | 0.84 | 23.6 |

The bandwidth is lowest at code 31 at every corner, and no code peaks by more than 0.02 dB. The range is wide at tt because the gain moves by about 7 dB with temperature at the top code and about 4 dB at the bottom code (gm/I and the load conductance both fall when hot). It is sized so that the hot corners still reach +9 dB and the cold corners come close to -3 dB. Note that ff_105c reaches only +8.4 dB at code 31.

16 Gb/s PRBS7 (127 bits after 16 settling bits, 20 ps edges), 225 mVppd in, from benches/vga_tran.sp. The eye is the worst-case vertical opening at the best phase, and compression compares the swing with ten times that of a 22.5 mVppd copy at the same code:

| Corner | Code 12 swing (mVppd) | Code 12 eye (mV) | Code 14 swing (mVppd) | Code 14 eye (mV) | Compression at code 12 (dB) | Supply (mA) | Supply with en low (uA) |
|---|---|---|---|---|---|---|---|
| tt_25c | 304 | 303 | 334 | 332 | 0.69 | 3.52 | 0.67 |
| ss_105c | 239 | 238 | 260 | 259 | 0.56 | 2.84 | 5.7 |
| ss_m20c | 375 | 374 | 410 | 409 | 0.87 | 2.79 | 0.05 |
| ff_m20c | 335 | 334 | 370 | 369 | 0.70 | 4.47 | 0.15 |

The eye is within 1 mV of the swing at every corner, so the VGA adds almost no ISI at 16 Gb/s. The compression of 0.6 to 0.9 dB near 300 to 400 mVppd is the weak point. It did not improve with 25 % more first-stage current or with more headroom on the loads, so it most likely comes from the second pair, whose current swings by about half its bias at these levels. At ff_m20c the supply is above 4 mA only because iref is 25 uA there.

The input common mode was also moved, in copies of benches/vga_ac.sp with a 6 fF load and a fixed common mode, at ss_105c and ss_m20c only. At 0.45 V the gain rises about 0.5 dB. At 0.60 V, which lies above the slow-corner vdd - 0.16 V, the first pair nears triode and the whole curve drops 2.5 to 2.7 dB while staying monotonic.

## Bias

The reference current at iref is sunk by a 4-fin nmos_lvt diode, the same as every client's diode. Two 4-fin copies of it feed a low-voltage cascode PMOS mirror. One copy runs through the 16-fin mirror and cascode pair, whose cascode drain sets the mirror gate (pgate). The other runs through a 3-fin PMOS diode, which sets the cascode gate (pcas) about one overdrive lower, so the mirror devices keep about 0.1 V across them. Each of the seven outputs is a 16-fin mirror under a 16-fin cascode, which holds its current from 0.2 to 0.45 V at the pin even at 0.665 V.

With en low the two reference copies are opened by their enable switches and pgate and pcas are pulled to vdd, so every output is off. The iref diode keeps taking iref. The enable switch under the pgate copy is 4 fins, so its drop brings that copy's drain close to the diode's 0.34 V.

Results from benches/bias_dc.sp. The errors are relative to iref, with six outputs into 4-fin client diodes and ibias_vga swept from 0.2 to 0.45 V:

| Corner | iref (uA) | Output error into diodes, worst (%) | Swept output error (%) | Supply without iref (uA) | Output leakage with en low (nA) |
|---|---|---|---|---|---|
| tt_25c | 20.0 | 0.3 | -0.8 to +1.2 | 180 | 5 |
| ss_105c | 16.7 | 0.3 | -2.4 to +1.2 | 149 | 120 |
| ss_m20c | 16.7 | 2.8 | -3.8 to -1.8 | 145 | 0.3 |
| ff_m20c | 25.0 | 1.3 | +0.4 to +2.4 | 227 | 0.4 |
| ff_105c | 25.0 | 4.6 | +3.2 to +5.5 | 234 | 192 |

At tt every output is within 1.3 % of iref. The remaining error at the extreme corners comes from the NMOS copies of iref, whose drains do not sit at exactly the diode's voltage. In idle the cell draws iref (up to 25 uA) plus under 1 uA of leakage.
