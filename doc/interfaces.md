# Block interfaces

Every leaf cell is an xschem schematic in cells/, netlisted by `make netlists` into build/cells/. The levels above the leaves (ctle, demux28, rx_afe) are plain SPICE in spice/ and instantiate the leaves by name. This page fixes the levels, swings, polarities and bias currents that the blocks hand each other, so that a block can be designed and tested on its own.

## Schematic conventions

- Transistors are the project's own symbols cells/nfet.sym and cells/pfet.sym, named N..., with `model=nmos_lvt` (or `pmos_lvt`, `nmos_slvt`, `nmos_rvt` and so on), `l=21n` and `nfin=N`. Width comes from the fin count alone.
- Every device carries source and drain junctions, written by the symbol from its fin count by one rule: each fin's source or drain region is one fin pitch (27 nm) by the contacted gate pitch less the gate (54 - 21 = 33 nm), so asej = adej = 8.91e-16 m² x nfin, and its perimeter is 93 nm, so psej = pdej = 9.3e-8 m x nfin. The kit's model cards leave the junction parameters at the BSIM-CMG defaults (CJS 5e-4 F/m², CJSWS 5e-10 F/m), which gives about 0.04 fF a fin at 0.35 V of reverse bias.
- Resistors and capacitors are ideal and follow the corner's spread: `value="{1.5k*rscale}"`, `value="{40f*cscale}"`.
- Every local net (internal and output nets of the cell, not the supplies) carries `0.15f*wire_scale` to vss.
- Ports are `ipin`, `opin` and `iopin` instances, placed in the file in the port order of the table below. A netlist's port order is the file order.
- Buses are written out bit by bit (`offset_code6` to `offset_code0`), because xschem joins a bus port into one word with commas.
- Each device has a short text beside it with the reason for its size.

## Supply, controls and bias

| Item | Value |
|---|---|
| vdd | 0.70 V typical, 0.665 V slow, 0.735 V fast |
| Static codes and enables | CMOS levels, 1 = vdd, driven by kit inverters (INVx1_ASAP7_75t_R) in benches |
| en | 1 = block active. A disabled block draws leakage only |
| iref | 0.35 V / (17.5 kOhm x rscale), 20 uA at tt, sourced into the bias cell's iref pin |
| ibias_* | 20 uA (scaled with iref) sourced by the bias cell into each client's ibias pin; the client sinks it in its own diode-connected nmos_lvt and mirrors it up. The pin sits between 0.2 and 0.45 V |

Because every tail current follows iref and every load resistor follows rscale, a CML swing (I x R) does not move with the resistor spread.

## Signal path

| Net | Kind | Level |
|---|---|---|
| photodiode to tia in | single-ended current | 150 uA average, 100 uApp, flowing into the TIA input |
| tia out, tia_ref out | single-ended voltage | inverter trip point, about 0.3 to 0.4 V; tia out falls as the photocurrent rises, at least 1.2 kOhm |
| s2d outp/outn | differential CML | 225 mVppd for 100 uApp; outp - outn = A (inref - inp), so more light gives a positive output |
| vga, ctle outputs | differential CML | common mode vdd - 0.16 V (0.45 to 0.60 V over corners); every CML input accepts that range |
| ctle out (slicer input) | differential CML | 300 mVppd target; DC gain of the CTLE 0 dB +-1 dB at every weight code |
| refp, refn (ref_ladder to level slicer) | differential voltage | refp - refn = +150 mV, 75 mV either side of the CTLE output common mode. The level slicer has 420 Ohm x rscale in series with each gate, so the ladder must hold both nodes with capacitors |
| isink (s2d to tia in) | current | coarse sink 2 uA x offset_code plus the +-5 uA trim, drawn from the TIA input to vss |
| vhp - vhn, vlp - vln | differential reference, ref_ladder to slope_det | +75 and -75 mV, I x R drops below vdd centred at vdd - 0.16 V |
| refp - refn | differential reference, ref_ladder to the level slicer | +150 mV, same centre, 0.5 pF to vdd on each |
| up | slope_det to the logic | rail to rail, 1 = edges too slow; changes after the rising edge of ck_word and holds for the word |

Every stage after the s2d is non-inverting: a 1 (more light) gives outp > outn all the way to the slicers, and q = 1.

## Clocks and data

| Net | Level |
|---|---|
| ckp, ckn | 8 GHz from the bench, 0 to vdd, 15 ps edges, each through 50 Ohm |
| ck0, ck180 | rail to rail from clkbuf, in phase with ckp and ckn, gated by en |
| ckdiv | rail to rail from clkbuf, in phase with ckp, always on |
| slicer q, qb | rail to rail; the StrongARM evaluates while ck is high, and its SR latch holds q for the whole 125 ps |
| slicer trim4 to trim0 | each slicer's own offset trim: trim4 the sign, trim3 to trim0 the magnitude, 1.6 to 2.0 mV a step (slicer_offset, mean step over the five corners) |
| level slicer q (lv) | rail to rail on ck0 and held for the whole 125 ps like a data slicer's q. q = 1 when inp - inn > refp - refn, and q = 0 with en = 0 |
| data7 to data0 | rail to rail at 2 GHz, data0 the earliest bit of the eight; they change on the falling edge of clk_2g so the logic captures on its rising edge |
| level3 to level0 | rail to rail at 2 GHz with the word. level[k] is the level decision of the ck0 bit on data[2k] |
| clk_2g, clk_500m | divided from ckdiv, never stopped in idle |
| ck_word | complement of clk_500m from the demux, rising 1000 ps after clk_500m rises. It clocks the slope detector's comparator and never stops |

The slicer on ck0 takes the even bits and the slicer on ck180 the odd ones, so each slicer output is an 8 Gb/s stream. The level slicer runs on ck0 beside the even data slicer, and the demux carries its decisions beside the even bits of the word.
