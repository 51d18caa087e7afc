# Leaf cells

Every leaf cell is an xschem schematic in cells/, drawn with wires: differential pairs side by side with their tails below and loads above, mirrors beside their diode device, and each function in a dashed box with a short title. Rails, ports and the nets that run between distant groups (bias lines and code bits) are joined by labels. The reason for a device's size is the small text beside it.

The transistors are the project's own symbols, cells/nfet.sym and cells/pfet.sym. They show the model and the fin count on the sheet and netlist straight to the kit's OSDI form (an N instance with l, nfin and junction areas of 8.91e-16 m2 and 9.3e-8 m a fin), so the netlists that `make netlists` writes are read by ngspice and signoff as they are. The only netlist that rx/spice.py rewrites is the kit's standard-cell file.

## Unit cells

A binary-weighted array is drawn once as a unit cell with its own symbol and placed once a bit. The unit takes its fin counts as subcircuit parameters, which xschem writes on the instance line and, as defaults, on the unit's .subckt line inside the parent's netlist. A drawing with a symbol beside it is a unit cell: the Makefile netlists it only inside the cells that place it, so no deck defines it twice.

| Cell | Unit cell | Parameters | Instances |
|---|---|---|---|
| s2d | s2d_dac_bit: code inverter, select gate, sink device and switch of one offset DAC bit | nf | xbit0 to xbit6, nf = 1 to 64 |
| ctle_mix | ctle_mix_unit: one weighted segment, its tail, steering, flat and boost pairs and gate drivers | nf, nf_tail | xseg0 to xseg5, nf = 4 to 128, nf_tail = 8 to 256 |
| slicer | slicer_trim_bit: one trim bit's inverter, select gates and current stacks | fins, top | xtrim0 to xtrim3, fins = 1 to 8, top = 2 to 16 |
| vga | vga_gain_bit: degeneration and shunt branch of one gain bit | fins, weight | xgain0 to xgain4, fins = 4 to 64, weight = 2 to 32 |

The mismatch copies of the model's seeded runs (rx/slope.py) expand the unit instances first, so every transistor of every bit gets its own draw.

## The redraw

The cells drawn as labelled devices (tia, tia_ref, s2d, vga, ctle_flat, ctle_boost, ctle_mix, slicer, clkbuf, demux_ckgate and bias) were redrawn with wires in commit 8ccadd5's tree. tools/netlist_match.py, which flattens both netlists through their unit cells and matches internal nets by what they connect, found every one of the 16 cells the same circuit as its netlist in commit eed21a7, port order included. Every net that a bench probes kept its name. Inside the unit cells the per-bit nets and devices now carry the instance's name (xbit3.dac rather than dac3).

Two cells changed the order of their transistors in the netlist: vga and slicer. The seeded mismatch runs draw their offsets in netlist order, so in the model bench the same seeds now land on other devices of those two cells, and the equaliser and slicer offsets that the model takes move with them. ctle_flat, ctle_boost, ctle_mix, slope_det and ref_ladder kept their order.
