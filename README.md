# meiopticeqrx: 16 Gb/s optical receive slice

meiopticeqrx is the receive slice of an 850 nm short-reach optical module. It takes the photocurrent of an external photodiode at 16 Gb/s NRZ, amplifies and equalises it, slices it at half rate and hands a 2 GHz data word to the logic, which trains the lane and hands a 32-bit word to the core at 500 MHz. It is a pre-layout design on ASAP7's 0.7 V predictive FinFET models, simulated in ngspice. The equaliser adapts itself by measuring edge slope: a slope detector on the CTLE output says once a word whether the edges spend longer inside a window than its reference allows, the logic searches that reference to read the edge time at each weight, and it stops raising the boost where one more step no longer shortens the edges by an eighth (the knee). A level slicer tells the gain loop whether the signal is above its target. The detector, the level slicer and their reference ladder are built in transistors and run in the lane. The training logic (SystemVerilog, rx_digital) is closed in cocotb around a statistical eye model whose parameters come from block runs at the same corner, and the transistor lane at each corner runs the codes that the logic found on that corner's model.

```
            +-----------+   +-----+   +-----+   +-----+   +------+    +---------+   +----------+
 light  --> | photodiode|-->| TIA |-->| S2D |-->| VGA |-->| CTLE |-+->| slicers |-->| 2:8 and  |--> data7..0, level3..0
 (PRBS7)    | bond, pad |   +-----+   +-----+   +-----+   +------+ |  | ck0,180 |   | 1:4      |    clk_2g, clk_500m
            +-----------+      ^    +-------+ |    ^          ^    |  +---------+   | demux    |
             (channel)         |    |tia_ref|-+    |          |    +->  level slicer -->|          |
                   isink: 7-bit sink DAC and      gain      weight  |    (ck0)          +----------+
                   +-5 uA trim loop (s2d)                           +->  slope detector --> up, once a word
                                                                         (sref3..0)   ^ ck_word
 data, level, up --> rx_digital: gearbox, PRBS7/31 checker, offset search, slicer trims, gain and slope loops,
                     sequencer, idle and wake, registers --> word31..0 at 500 MHz; codes and enables back to the slice
                                  ref_ladder: window +-75 mV, level target +150 mV, around the CTLE output common mode
```

## Results

Every figure below is from a pre-layout transistor netlist (the xschem cells with junction areas, no extraction) in ngspice 45 with the kit's BSIM-CMG models, from the statistical model built from such runs at the same corner where the bench is model, or from the routed logic where the bench is flow. They come from the clean-clone runs of `.ci/run` on commits 7f4f2a2 and 5ffe27f on 2026-12-21 (signoff's table in build/signoff/rx/spec/table.md), which gave the same figures; 5ffe27f adds the row slope_sign_trained, with slope_sign at the lane's trained codes. In the run of 5ffe27f the spec check ended OPEN, 87 of 102 items passed, and every other item is on the pending list, signoff/pending, with its reason. The run ended in SIGNOFF OPEN with exit status 0, and all four faults were caught. It took 1,504 s of wall time and 8,710 CPU s on 8 cores, against the 12,000 CPU s that CI is held to (7f4f2a2: 1,129 s and 6,827 CPU s). Every figure but the eyes of the two fast corners, whose whole lane now runs at a 4 ps rather than a 3 ps step, equals that of the clean-clone runs of b5c801f and 180a666.

| Row (limit) | Figure | Corner | Bench |
|---|---|---|---|
| PRBS7 errors, transistor lane at the trained codes (0) | 0 in 512 bits at each of the five corners | all five | lane |
| Vertical eye at the slicer input (>= 100 mVppd at ss) | 107.5 and 213.4 mVppd (200.9 at tt_25c, 142.8 at ff_105c, 226.7 at ff_m20c) | ss_105c, ss_m20c | lane |
| Horizontal eye at the slicer input (>= 0.40 UI at ss) | 0.62 and 0.67 UI | ss_105c, ss_m20c | lane |
| Eye with every wire load doubled (stretch, >= 100 mVppd at ss) | 104.9 and 210.8 mVppd | ss_105c, ss_m20c | lane at wire_scale 2 |
| Energy, clock buffers included (<= 2.4 pJ/bit) | 0.40 to 0.83 pJ/bit (0.57 at tt_25c, 9.1 mW) | all five | lane |
| Idle power (<= 10 % of active) | 0.89 to 3.4 % | all five | lane, idle with the light on |
| TIA input noise to 12 GHz (<= 3 uA rms at ss) | 2.39 and 1.72 uA rms, beside 0.76 uA rms of photodiode shot noise | ss_105c, ss_m20c | tia_noise, on the whole analog path |
| Equaliser boost span at 8 GHz (>= 13 dB at ss) | 16.4 and 17.6 dB, code 63 over its own DC gain | ss_105c, ss_m20c | eq_ac, behind the VGA |
| Boost at the flat code (<= 1.0 dB) | -1.13 to +0.50 dB | all five | eq_ac |
| Slope-window error before trim (<= 25 % of 150 mV) | 39.0 to 50.7 %, worst of 30 seeds with the bias cell mismatched too (open; 17.7 to 22.9 % with it matched), clean-clone CI run of 1264112 | all five | slope_mismatch |
| Bias cell under the stated mismatch (own rows: outputs within 10 %, offset search balanced at the end seeds) | outputs 0.23 to 1.69 of the matched cell's; with the lowest ibias_s2d no offset code balances the chain at four corners (open), clean-clone CI run of 1264112 | all five | bias_mismatch |
| Slope decisions on the transistor analog path at the trained codes (own rows) | up on 5 of 5 words at weight code 0 and on 0 of 5 at code 63; around the trained weight the transistor and model detectors agree at ss_105c and flip six codes apart at tt_25c and ss_m20c (open) | tt_25c, ss_105c, ss_m20c | slope_sign |
| Slope set point at 16 Gb/s with one sref code (own row, 12 to 33 ps) | 17.3 to 29.1 ps in the window a crossing; up on every word with 70 ps edges and on none with 10 ps edges at 16 and 8 Gb/s | all five | slope_sweep |
| Window thresholds and level target (own rows, within 10 %) | +-71.8 to +-77.1 mV; 143.6 to 154.3 mV | all five | slope_op |
| Level slicer threshold at a 150 mV target (own row, 140 to 160 mV) | 148.5 to 152.5 mV; clock to q 22 to 41 ps; q held 121.3 ps or more | all five | level_slicer |
| Level bits beside their data bits (own rows) | 0 errors in 44 level bits; in the lane 0 level bits set on a 0 in 256 | all five | demux_words, lane |
| Flat code within 1 dB in both signs (own row) | -1.13 dB at ff_m20c (open) | all five | eq_ac |
| CTLE DC gain 0 +-1 dB (own row) | -2.80 to +1.43 dB (open) | all five | eq_ac |
| Flat to boost path delay (own row, <= 0.05 UI) | 0.025 to 0.221 UI (open) | all five | eq_ac |
| CTLE linear output swing (own row, >= 400 mVppd) | 273 to 403 mVppd (open) | all five | ctle_swing |
| CTLE common-mode step on a one-code weight change (own row, <= 20 mV) | 10.6 to 19.4 mV | all five | ctle_step |
| Chain: 60 uApp at the top gain code (own row, >= 250 mVppd) | 265 to 565 mVppd | all five | chain |
| Chain: 15 uApp at the top gain code (own row, <= 150 mVppd) | 71 to 145 mVppd; 222 at ss_m20c (open) | all five | chain |
| Chain: compression at 160 uApp, lowest code (own row, <= 1 dB) | 0.19 to 0.57 dB | all five | chain |
| VGA top-code gain, steps (own rows) | 1.31 to 2.72 dB; steps 0.54 to 1.14 dB | all five | vga_ac |
| s2d offset at the searched offset code (own row, <= 2 mV) | 0.24 to 1.09 mV | all five | s2d_offset |
| Trim margin at that code (own row, >= 40 mV) | 72 to 121 mV, at the code of a search made with the trim forced to its reference; after a cold training, whose search runs with the trim near 0 V, the loop ends at or past the end of its range and this row fails | all five | s2d_offset |
| Rejection of a 4 uA light step by the trim loop (own row, >= 20 dB) | 21.0 to 31.1 dB, at the same code; after a cold training the trim sits at or past the end of its range and this row fails | all five | s2d_offset |
| TIA loop phase margin at its worst unity crossing (own row, >= 45 degrees) | 50.5 to 61.4 degrees | all five | tia_loop |
| TIA input in idle, light on (own row, <= 0.1 V) | 0.025 to 0.043 V | all five | frontend_idle |
| Slicer sampling instant after ck0 (own row, <= 12.5 ps) | 4.1 to 7.7 ps | all five | slicer_aperture |
| Demux words, setup and hold at every rank (own rows) | 0 errors in 88 bits; 54 ps or more of margin on the level branch | all five | demux_words |
| Model eye against the transistor lane's (<= 20 %) | 3.4 to 12.1 % | all five | lane |
| Transistor slope detector against the model's at the trained codes (own row, <= 0.25) | 0.02 to 0.09; 0.58 at tt_25c and 0.38 at ff_m20c (open) | all five | lane |
| Flat code's eye through the high-bias photodiode on the model's code grid (own row, >= 0 mVppd) | 20.4 to 91.0 mVppd, noise-free and small-signal | all five | model_grid |
| Wake from idle with retained codes (<= 200 ns) | 114 to 178 ns | all five | model, RTL on the model |
| Cold training (<= 20 us) | 6.16 to 8.01 us through both photodiode biases | all five | model, RTL on the model |
| Eye through the high-bias photodiode at the trained codes (>= 100 mVppd) | 140.0, 114.4 and 105.6 mVppd; 56.3 at ff_105c and 75.0 at ss_m20c (open) | tt_25c, ss_105c, ff_m20c; the others | model |
| Error-rate estimate (log10 <= -12 at ss) | -4.83 and -4.45, with the trained trims, the trim loop's wander, 0.01 UI rms jitter and the whole path's noise (open) | ss_105c, ss_m20c | model |
| Trained eye against the best on the model's code grid (own rows, >= 80 %) | 84.8 to 100 %; 67.1 % at ss_105c (low bias) and 36.1 % at ss_m20c (high bias) (open) | all five, both biases | model |
| Trained log10 BER against the grid's best (own rows, <= 1.5 decades) | 1.08 at ff_m20c (low bias); 2.2 to 11.0 elsewhere (open) | all five, both biases | model |
| PRBS31 eye over 16,384 bits with the trim loop's wander (own rows, >= 100 mVppd, >= 0.40 UI at ss) | 72.8 mVppd and 0.44 UI (open in height), 151.6 mVppd and 0.53 UI | ss_105c, ss_m20c | model |
| Eye span of the offset search over the weak-input threshold (own rows, >= 2 at 100 uApp, <= 0.5 at 15 uApp) | 2.77 to 4.14; 0.13 to 0.22 | all five | model |
| 15 uApp ends in the weak-input time-out (own row) | flag set at every corner | all five | model |
| Logic bench failures (0), weak-input flag (1), outputs unknown after reset (0) | 0, 1, 0 | tt_25c model | logic |
| Setup and hold slack of the routed logic, slow and fast corners, 5 % derate (>= 0) | +65.6 ps setup, +11.0 ps hold (worst of both corners) | SS and FF Liberty | flow |
| Detailed-route violations of the logic (0) | 0 | | flow |

In the run of 7f4f2a2 each lane, with its block runs, training and large-signal runs, cost 343 to 450 CPU s (391 at tt_25c). The lane and the model bench at a corner share one set of block runs and the large-signal run at the trained codes (doc/model.md), whichever bench arrives first making them, and the logic bench runs at tt_25c under signoff and shares that corner's. .ci/run prints the CPU of every bench and fault against its share of the budget (tools/ci_cpu.py, sampled from /proc beside the run). In that run the lanes took 2,701 CPU s in seven runs, the model benches 260, the logic bench 44, the flow 646, the faults 481 and the block benches 2,420, of which chain took 538 and the two slope benches 529. The flow, which no change touched, took 646 CPU s against 1,097 in the run of b5c801f, so the machine ran about 1.6 times faster than in that run. Scaled by that factor the whole run would have taken about 11,100 CPU s, still under the budget. In the run of 5ffe27f the lanes took 3,246 CPU s, the model benches 289, the logic bench 44, the flow 734, the faults 532 and the block benches 3,556, over their share of 2,500, because slope_sign now trains and runs five weight codes (831 CPU s over its three corners, 318 before). A bench's CPU moves by a tenth or more from run to run on this machine.

The logic goes through the kit's stock OpenROAD flow on two threads (flow/run.py, doc/logic.md). The routed block below holds 3,768 cells, 533 of them flops, with 19 hold buffers, and the flow took 670 CPU s by its own count in the run of 7f4f2a2.

![Routed rx_digital](doc/logic_layout.png)

![Eye at the slicer input, tt_25c](doc/eye_tt_25c.png)

The eye plot is drawn by `python3 tools/plot_eye.py RUN doc/eye_tt_25c.png` from the waveform file of the tt_25c lane in the clean-clone CI run of b5c801f, at the trained codes 76, 30, 20.

## Wire loads

Nothing analog is drawn on this kit, so every local net carries an estimated wire load of 0.15 fF times wire_scale. `make wireload` runs the block rows (tia_noise, tia_loop, eq_ac, chain, slope_sweep, slicer_aperture) and the model bench at every corner with wire_scale 1 and 2, and the transistor lane at both slow corners with 1, 1.5 and 2, all through `signoff sim`, and writes doc/wireload.md and doc/wireload_scan.png. Its one run so far was made on the tree of b67e8f4 (the cells as now drawn).

| Lane at the slicer input | wire_scale 1 | 1.5 | 2 |
|---|---|---|---|
| ss_105c eye height, width | 111.0 mVppd, 0.54 UI | 109.3, 0.54 | 107.8, 0.54 |
| ss_m20c eye height, width | 167.8 mVppd, 0.68 UI | 164.9, 0.68 | 171.8, 0.68 |

The lanes stay error-free, and the stretch row (eye of at least 100 mVppd at the slow corners with doubled loads) is met at both. Every other row has the status with doubled loads that it has without them at the corners where the specification binds it, with two exceptions, both on the pending list: the tt_25c model's training has one failed check (its high-bias offset search leaves 6.55 uA for the trim loop), and slicer_aperture at ss_105c gave no figure because the deck's fine pass found no change of decision. The error-rate estimate at tt_25c, which binds only at the slow corners, moves from log10 -12.2 to -11.5. In that run the chain bench at ff_m20c with wire_scale 1 passed its 20-minute limit beside the other runs, so that figure is missing from the table.

![Eye against wire load at the slow corners](doc/wireload_scan.png)

## The lane bench

benches/lane.py is the transistor lane. Every block of the data path is a transistor cell, and only the bench drives it: the photocurrent (PRBS7, 100 uApp on 150 uA, with a 15 ps optical rise from 10 to 90 %) into the low-bias photodiode channel, the 8 GHz clock pair through 50 Ohm with 15 ps edges, the 20 uA reference, and kit inverters (INVx1_ASAP7_75t_R) on every code and enable. A run has five steps:

1. The block runs of the statistical model at the corner (rx/blocks.py), the model, and the training RTL closed around it in cocotb on Icarus, through the low-bias photodiode and with the slicers matched, as the transistor deck has them. The lane's block runs leave out the seeded mismatch runs and the 8 Gb/s sweep, which a matched 16 Gb/s model does not use. The codes that training ends on are the lane's, and a one-period transient of a 100 uApp sine at those codes gives the model its large-signal gain there.
2. An operating point of the analog path with its loads (both data slicers, the level slicer, the reference ladder and the slope detector) and the photocurrent at its average gives the trim capacitor's starting voltage and the middle of the slope detector's two integrator nodes, where both start.
3. A short run of the analog path with the clock buffer and the same loads (48 probe bits and their settling) records the slicer input.
4. That slicer input is replayed through the clock buffer and the slicers at other clock delays. From a guess of the slicer's aperture, three bisection steps an edge find the earliest and latest delay at which both slicers still decide all 48 probe bits right (each edge is the middle of its last bracket, within 2.3 ps), seven replays in all, and the lane runs at the middle of that range. The phase therefore comes from the slicers' own decisions, aperture included.
5. The whole run holds the photocurrent at its average for the operating point and the first half nanosecond, then sends 552 bits (a 24-bit tail after the counted ones). The eye is measured at the slicer input over 512 bits after a 16-bit preamble, and the 2 GHz words, sampled at the rising edge of clk_2g, are compared with the bits sent. Only bits that came out inside the counted window are counted, so a short word stream shows in `bits`. The level bits (level3 to level0, each beside the ck0 data bit it was decided with) and the slope detector's decision up, read at the rising edge of clk_500m from four words into the count, are counted and printed. At the end hold is asserted and every block but the dividers goes idle, with the light still on. The model's eye for the same 512 bits at the same codes is printed beside the transistor eye, with their difference as model_error_pct.

The whole lane runs with a 6 ps largest step (4 ps at the fast corners, where 6 ps stopped at a slicer clock edge), and the short runs of steps 3 and 4 with 4 ps; all use KLU and save only their probes, and the light and clock sources set no breakpoints. Over the first 8 ns of the tt_25c lane, 6 ps took a fifth fewer iterations than 4 ps and kept the CTLE output within 3.1 mV with every data bit unchanged. A run that ngspice stops with too small a time step is run once more with a smaller step (3 ps for the whole lane, half the step for the others), and the lane prints step_retries. The replays drive only the slicers' trim codes, which takes a third or more off their cost. .ci/run prints each lane run's CPU time by step (block runs and training, operating point, phase run, delay search, whole run), and fails if the tt_25c run takes more than 1,200 CPU s.

The codes are the ones that the training RTL ends on with the corner's model. During the run the slope detector's reference is the knee's own reading at the trained weight, where the model's detector puts the up share near one half, so the lane's up words show whether the model's detector agrees with the transistors. The table gives them from the clean-clone CI run of 7f4f2a2, with the lane's eye and the model's eye for the same bits.

| Corner | offset_code | gain | weight | trims (even, odd) | sref | training (us) | eye (mVppd) | model eye (mVppd) | up words of 12, model's up share |
|---|---|---|---|---|---|---|---|---|---|
| tt_25c | 76 | 30 | 20 | 2, 2 | 13 | 6.16 | 200.9 | 208.1 | 12, 0.42 |
| ss_105c | 90 | 30 | 40 | 1, 1 | 13 | 8.01 | 107.5 | 120.5 | 12, 0.98 |
| ss_m20c | 90 | 23 | 36 | 5, 5 | 14 | 7.09 | 213.4 | 220.7 | 0, 0.09 |
| ff_105c | 56 | 31 | 60 | 16, 16 | 12 | 7.39 | 142.8 | 134.2 | 12, 0.98 |
| ff_m20c | 61 | 31 | 16 | 5, 5 | 10 | 6.66 | 226.7 | 214.4 | 12, 0.62 |

A trim code is sign (bit 4, 1 moves the trip point up) and magnitude, so 16 is +0. With the knee the eyes grew at every corner but ff_105c against the former loop at one set point (167.8, 103.1, 173.2, 139.9 and 130.6 mVppd in the clean-clone CI run of c743641), and the model now agrees with every lane within 12.1 %. At ss_105c the knee stops at weight 40 where the model's best eye is at 16, because four sref bits cannot read the long in-window time there (doc/model.md, Adaptation). At tt_25c and ff_m20c the transistor detector still asks for more boost on every word where the model's gives 0.42 and 0.62 (signoff/pending, lane_slope_agreement). No lane needed a second run (step_retries = 0 at every corner).

ngspice's devices are silent in a transient, so a lane run shows that the bits are decided correctly over the bits it counts. It proves no low error rate.

## Set-up

On a fresh machine, from the project's root:

| What | Command |
|---|---|
| Run the lane at the typical corner | `make lane` |
| Pass the tests | `make test` |

Both need ngspice, xschem, Icarus Verilog, Yosys, the ASAP7 kit under `PDK_ROOT`, and a Python with the packages of requirements.txt (.ci/run installs the tools it lacks, makes a virtual environment and installs the packages). `make test` also needs OpenROAD, KLayout and the OpenROAD flow scripts under `FLOW_HOME` (/opt/orfs/flow here), which no Debian package carries, so .ci/run only checks for them. `make test` runs the unit tests, then `signoff run signoff/rx.toml`, then prints the open items. Other targets:

| Target | What it runs |
|---|---|
| `make model CORNER=C` | block runs at C, the statistical eye and the training RTL on it (benches/model.py) |
| `make wake` | training then idle and wake on the ff_105c model, whose front end starts from the worst leaked trim |
| `make half CORNER=C` | the model bench at 8 Gb/s |
| `make logic` | the cocotb cases and the Icarus reset test around the tt_25c model (benches/logic.py) |
| `make grid CORNER=C` | the model's statistical eye over its code grid from AC runs at C (benches/model_grid.py) |
| `make flow` | the logic through the kit's stock OpenROAD flow, routed, in build/flow (flow/run.py); `$PYTHON_EXE flow/layout_png.py` then draws doc/logic_layout.png |
| `make wireload` | the block rows, the model and the slow-corner lanes with every wire load doubled (about 20,000 CPU s) |

The project needs `signoff`, the team's sign-off command, which is installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file, drawn with wires and edited as the sources; unit cells of the binary-weighted arrays; the project's nfet and pfet symbols (doc/cells.md) |
| spice/ | the levels above the leaves: ctle, demux28 and rx_afe |
| channel/ | the photodiode channel, generated from photodiode.toml by `make channel` |
| benches/ | ngspice decks, the lane, model and logic benches, the cocotb harness and the Icarus reset test |
| rtl/ | the training logic, SystemVerilog, one module a file, top rx_digital |
| flow/ | the OpenROAD flow of the logic: its settings, SDC, clock-tree balancing, final reports and layout plot |
| rx/ | Python: corner headers, the channel's network, PRBS, eye and waveform measurements, the block runs and the statistical model, the runs of the logic's benches |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | unit tests; tests/cases holds inputs written for them |
| tools/ | the eye and training-trace plots, the model's word sweep, the CI's lane and whole-run CPU reports, the wire-load table and the netlist comparison of a redrawn cell |
| doc/ | block notes, the interfaces, training rules, the design review table and the failure log |
