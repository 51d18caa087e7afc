# Training and adaptation

The logic that trains the lane is not built yet. This page holds the rules that it must follow, so that the blocks built now leave room for them. Until the logic exists, the lane runs with fixed codes per corner, listed in the README.

## Order

Training runs in this order, each phase with its own time-out counter:

1. Coarse search of offset_code with the trim loop held at mid range, then trim settle.
2. Weight code to mid range.
3. Gain and slope passes, alternating until neither code moves (three rounds at most).
4. A PRBS check of 256 words. Ready is asserted after 16 error-free words in a row.

Only the last gain pass may raise the weak-input time-out. With 15 uApp of input the gain loop runs out of VGA range and training must end in that flag.

## Offset search

The ones density of the data slicers stays at one half while the slicing threshold lies anywhere inside an open eye. Through the high-bias photodiode the eye is open by about 30 uA before equalisation, so some 15 codes of 2 uA look alike, and a search that stops at the first code with a density of one half can end 15 uA from the centre, three times what the trim loop can remove.

The search must therefore find both codes at which the density leaves one half, one from each side, and settle on their midpoint. The remaining offset must lie within the trim range (+-5 uA). The logic bench must show this with the high-bias photodiode.

## Slicer offsets

Each data slicer has its own 5-bit offset trim (sign and four magnitude bits, about 1.5 mV a step), because the two slicers' offsets are independent and a shared offset_code can null only their mean. The logic trains each trim on its own slicer's ones density with the input held at the eye's centre level. The model's error-rate estimate must subtract whatever offset remains after trim from the half eye, taken from fixed-seed mismatch runs of the VGA, the CTLE and the slicers.

## Slope reference

A manufactured part does not know its corner, so the slope reference code sref is one fixed value per data rate (one for 16 Gb/s, one for 8 Gb/s), the same at every corner, in the lane, the model and the logic benches. If no single code serves every corner, the reference current must come from a replica of the in-window gm cell, so that it tracks the window's own spread.

## Idle and wake

In idle the slicers, their clock drivers, the demux data flip-flops and every analog block are off. The trim capacitor and the tia_ref filter capacitor are isolated, and every code is kept. The TIA input is shunted to vss while the TIA is disabled, because the light may stay on and would otherwise pull the input above vdd. The divider feed and the divider chain keep running, so clk_2g and clk_500m never stop.

Wake runs bias, then the clock drivers and the demux, then tia, tia_ref and s2d, then vga and ctle, and releases hold last. While the blocks are on and hold is still asserted, tia_ref bypasses its filter resistor, so a filter capacitor that leaked during a long idle recharges in a few nanoseconds. The wake bench starts both held capacitors at their worst leaked voltages after the longest stated idle at ff_105c.
