"""CTLE cells: the flat and boost stages and the segmented mix."""

from . import sheet as drawing

STAGE_PORTS = [("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"),
               ("ipin", "en"), ("ipin", "ibias"), ("iopin", "vdd"), ("iopin", "vss")]

# flat and boost stages
DIODE = 5
TAIL = 100
PAIR = 96
LOAD = 400
DEGENERATION = 1333

# zero sections of ctle_boost (resistor in ohms, capacitor)
BOOST_ZEROS = [
    (2000, "0.16p", "lowest zero, near 0.5 GHz"),
    (800, "0.115p", "middle zero, near 1.7 GHz"),
    (150, "0.19p", "top zero, near 5.5 GHz"),
]

# ctle_mix, sizes of one weight unit
MIX_TAIL = 8
MIX_PAIR = 4
MIX_LOAD = 420
WEIGHT_BITS = 6


def bias_block(sheet, diode, note):
    sheet.group("bias and enable")
    sheet.mos("M1", "nmos_lvt", diode, "ibias", "ibias", "vss", note)
    sheet.mos("M2", "nmos_lvt", 2, "bias", "en", "ibias", "passes the mirror gate while enabled")
    sheet.mos("M3", "nmos_lvt", 2, "bias", "enb", "vss", "grounds the mirror gate when disabled")
    sheet.mos("M4", "pmos_lvt", 2, "enb", "en", "vdd", "minimum inverter for enb")
    sheet.mos("M5", "nmos_lvt", 2, "enb", "en", "vss")


def stage(sheet, degeneration_note):
    sheet.ports(*STAGE_PORTS)
    bias_block(sheet, DIODE, "20 uA at about 4 uA a fin, the tail density")

    sheet.group("degenerated pair")
    sheet.mos("M6", "nmos_lvt", TAIL, "sp", "bias", "vss", f"split tail, {TAIL // DIODE}x the diode")
    sheet.mos("M7", "nmos_lvt", TAIL, "sn", "bias", "vss")
    sheet.mos("M8", "nmos_slvt", PAIR, "outn", "inp", "sp",
              "slvt for source headroom at 0.665 V, 4 uA a fin for gm/Id near 14")
    sheet.mos("M9", "nmos_slvt", PAIR, "outp", "inn", "sn")
    sheet.res("R1", f"{LOAD}*rscale", "vdd", "outp", "load, I x R = 160 mV sets the output common mode")
    sheet.res("R2", f"{LOAD}*rscale", "vdd", "outn")
    sheet.res("R3", f"{DEGENERATION}*rscale", "sp", "sn", degeneration_note)


def ctle_flat(sheet):
    stage(sheet, "same DC degeneration as ctle_boost, so both paths keep one DC gain at every corner")
    sheet.cap("C1", "6f*cscale", "sp", "sn", "small zero that cancels the parasitic poles of the flat path")
    sheet.wire_loads(["outp", "outn", "sp", "sn", "bias", "enb"])


def ctle_boost(sheet):
    stage(sheet, "DC degeneration, gm Rs/2 near 4")

    sheet.group("zero sections")
    for index, (ohms, farads, note) in enumerate(BOOST_ZEROS):
        node = f"zero{index + 1}"
        sheet.res(f"R{4 + index}", f"{ohms}*rscale", "sp", node, note)
        sheet.cap(f"C{1 + index}", f"{farads}*cscale", node, "sn")

    sheet.wire_loads(["outp", "outn", "sp", "sn", "bias", "enb", "zero1", "zero2", "zero3"])


def ctle_mix(sheet):
    sheet.ports(*[("ipin", net) for net in ("fp", "fn", "bp", "bn")], ("opin", "outp"), ("opin", "outn"),
                *[("ipin", f"weight{bit}") for bit in range(WEIGHT_BITS - 1, -1, -1)],
                ("ipin", "en"), ("ipin", "ibias"), ("iopin", "vdd"), ("iopin", "vss"))
    bias_block(sheet, DIODE, "20 uA at 4 uA a fin, the tail density")

    sheet.group("bleed and load")
    sheet.mos("M6", "nmos_lvt", 10, "pbias", "bias", "vss", "40 uA into the bleed mirror")
    sheet.mos("M7", "pmos_lvt", 10, "pbias", "pbias", "vdd", "4 uA a fin like the nmos mirrors")
    sheet.mos("M8", "pmos_lvt", 178, "outp", "pbias", "vdd",
              "bleed supplies about 70 % of the tail current, so the load resistor and the gain "
              "are about 3x larger at the same 160 mV drop")
    sheet.mos("M9", "pmos_lvt", 178, "outn", "pbias", "vdd")
    sheet.res("R1", f"{MIX_LOAD}*rscale", "vdd", "outp", "load for 160 mV drop with the bleed")
    sheet.res("R2", f"{MIX_LOAD}*rscale", "vdd", "outn")

    # Each weight bit steers its units between the flat and boost pairs by switching the tail gates.
    index = 10
    segment_nets = []
    for bit in range(WEIGHT_BITS):
        units = 1 << bit
        on, off = f"weight{bit}", f"weightb{bit}"
        gate_flat, gate_boost = f"gate_flat{bit}", f"gate_boost{bit}"
        tail_flat, tail_boost = f"tail_flat{bit}", f"tail_boost{bit}"
        first = bit == 0
        sheet.group(f"segment {bit}")
        devices = [
            ("pmos_lvt", 2, off, on, "vdd", "local inverter for the weight bit" if first else ""),
            ("nmos_lvt", 2, off, on, "vss", ""),
            ("nmos_lvt", 2, gate_flat, off, "bias", "bias passes to the flat tail on a 0" if first else ""),
            ("nmos_lvt", 2, gate_flat, on, "vss", ""),
            ("nmos_lvt", 2, gate_boost, on, "bias", "bias passes to the boost tail on a 1" if first else ""),
            ("nmos_lvt", 2, gate_boost, off, "vss", ""),
            ("nmos_lvt", MIX_TAIL * units, tail_flat, gate_flat, "vss",
             f"{units} unit tail" + ("s" if units > 1 else "")),
            ("nmos_lvt", MIX_TAIL * units, tail_boost, gate_boost, "vss", ""),
            ("nmos_slvt", MIX_PAIR * units, "outn", "fp", tail_flat,
             "flat pair, same size as the boost pair" if first else ""),
            ("nmos_slvt", MIX_PAIR * units, "outp", "fn", tail_flat, ""),
            ("nmos_slvt", MIX_PAIR * units, "outn", "bp", tail_boost, "boost pair" if first else ""),
            ("nmos_slvt", MIX_PAIR * units, "outp", "bn", tail_boost, ""),
        ]
        for model, fins, drain, gate, source, note in devices:
            sheet.mos(f"M{index}", model, fins, drain, gate, source, note)
            index += 1
        segment_nets += [off, gate_flat, gate_boost, tail_flat, tail_boost]

    sheet.wire_loads(["outp", "outn", "bias", "enb", "pbias", *segment_nets])


CELLS = {"ctle_flat": ctle_flat, "ctle_boost": ctle_boost, "ctle_mix": ctle_mix}


def build(name):
    return drawing.build(CELLS, name)
