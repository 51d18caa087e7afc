"""VGA and the bias distribution cell."""

from . import sheet as drawing

GAIN_BITS = 5
DEGENERATION_UNIT = "4k"
SHUNT_UNIT = "6k"
BIAS_OUTPUTS = ["ibias_s2d", "ibias_vga", "ibias_flat1", "ibias_flat2", "ibias_boost1", "ibias_boost2", "ibias_mix"]


def vga(sheet):
    sheet.ports(("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"),
                *[("ipin", f"gain{bit}") for bit in range(GAIN_BITS - 1, -1, -1)],
                ("ipin", "en"), ("ipin", "ibias"), ("iopin", "vdd"), ("iopin", "vss"))

    sheet.group("bias")
    sheet.mos("M1", "nmos_lvt", 4, "ibias", "ibias", "vss", "diode for the 20 uA input, pin near 0.35 V")
    sheet.mos("M2", "nmos_lvt", 2, "ibias", "enb", "vss", "idle pull-down of every tail gate")
    sheet.mos("M3", "pmos_lvt", 2, "enb", "en", "vdd", "enable inverter")
    sheet.mos("M4", "nmos_lvt", 1, "enb", "en", "vss", "enable inverter")
    sheet.mos("M5", "nmos_lvt", 10, "cmid", "ibias", "vss", "level-shift sink, 0.2 V across the sense resistors")
    sheet.mos("M7", "pmos_lvt", 2, "cmid", "en", "vdd", "idle pull-up of the load gates")

    sheet.group("gm stage")
    sheet.mos("M8", "nmos_slvt", 120, "midn", "inp", "srcp", "gm well above the top-code degeneration")
    sheet.mos("M9", "nmos_slvt", 120, "midp", "inn", "srcn", "matches M8")
    sheet.mos("M10", "nmos_lvt", 150, "srcp", "ibias", "vss", "split tail so the degeneration carries no DC")
    sheet.mos("M11", "nmos_lvt", 150, "srcn", "ibias", "vss", "matches M10")
    sheet.mos("M12", "pmos_lvt", 250, "stackn", "cmid", "vdd", "self-biased load, stacked for a low output conductance")
    sheet.mos("M13", "pmos_lvt", 250, "midn", "cmid", "stackn", "upper half of the stacked load")
    sheet.mos("M27", "pmos_lvt", 250, "stackp", "cmid", "vdd", "matches M12")
    sheet.mos("M28", "pmos_lvt", 250, "midp", "cmid", "stackp", "matches M13")
    sheet.res("R1", "8k*rscale", "midn", "cmid", "common-mode sense, light differential load")
    sheet.res("R2", "8k*rscale", "midp", "cmid", "matches R1")

    sheet.group("degeneration bank, conductance rises with the code")
    sheet.res("R3", "0.8k*rscale", "srcp", "srcn", "degeneration at code 0")
    for bit in range(GAIN_BITS):
        weight = 2 ** bit
        value = f"{DEGENERATION_UNIT}*rscale/{2 * weight}"
        sheet.res(f"R{4 + 2 * bit}", value, "srcp", f"degp{bit}", f"half of the gain{bit} branch")
        sheet.mos(f"M{14 + bit}", "nmos_lvt", 4 * weight, f"degp{bit}", f"gain{bit}", f"degn{bit}",
                  f"switch scaled with the gain{bit} weight")
        sheet.res(f"R{5 + 2 * bit}", value, f"degn{bit}", "srcn", f"half of the gain{bit} branch")

    sheet.group("shunt bank, conductance falls with the code")
    for bit in range(GAIN_BITS):
        weight = 2 ** bit
        value = f"{SHUNT_UNIT}*rscale/{2 * weight}"
        sheet.res(f"R{14 + 2 * bit}", value, "midn", f"shp{bit}", f"half of the gain{bit} shunt")
        sheet.mos(f"M{19 + bit}", "pmos_lvt", weight, f"shp{bit}", f"gain{bit}", f"shn{bit}",
                  f"switch scaled with the gain{bit} weight")
        sheet.res(f"R{15 + 2 * bit}", value, f"shn{bit}", "midp", f"half of the gain{bit} shunt")

    sheet.group("transimpedance stage")
    sheet.mos("M24", "nmos_slvt", 120, "outp", "midn", "src2", "gain of the feedback loop")
    sheet.mos("M25", "nmos_slvt", 120, "outn", "midp", "src2", "matches M24")
    sheet.mos("M26", "nmos_lvt", 440, "src2", "ibias", "vss", "second-stage tail")
    sheet.res("R24", "5k*rscale", "outp", "midn", "feedback, sets the transimpedance")
    sheet.res("R25", "5k*rscale", "outn", "midp", "matches")
    sheet.res("R26", "158*rscale", "vdd", "outp", "load for 160 mV of drop")
    sheet.res("R27", "158*rscale", "vdd", "outn", "matches")

    bank_nets = [f"{node}{bit}" for node in ("degp", "degn", "shp", "shn") for bit in range(GAIN_BITS)]
    sheet.wire_loads(["outp", "outn", "midp", "midn", "srcp", "srcn", "src2", "cmid", "enb", "stackn", "stackp",
                      *bank_nets], prefix="CW")


def bias(sheet):
    sheet.ports(("ipin", "iref"), *[("opin", output) for output in BIAS_OUTPUTS],
                ("ipin", "en"), ("iopin", "vdd"), ("iopin", "vss"))

    sheet.group("reference and its copies")
    sheet.mos("M1", "nmos_lvt", 4, "iref", "iref", "vss", "reference diode, same fins as every client diode")
    sheet.mos("M2", "nmos_lvt", 4, "sinka", "iref", "vss", "copy of iref for the PMOS mirror")
    sheet.mos("M3", "nmos_lvt", 4, "pgate", "en", "sinka", "enable, its drop brings M2 near the diode's drain voltage")
    sheet.mos("M4", "nmos_lvt", 4, "sinkb", "iref", "vss", "copy of iref for the cascode bias")
    sheet.mos("M5", "nmos_lvt", 4, "pcas", "en", "sinkb", "enable")

    sheet.group("low-voltage cascode PMOS mirror")
    sheet.mos("M6", "pmos_lvt", 16, "refmid", "pgate", "vdd", "mirror in moderate inversion, about 0.1 V across it")
    sheet.mos("M7", "pmos_lvt", 16, "pgate", "pcas", "refmid", "cascode, its drain sets the mirror gate")
    sheet.mos("M8", "pmos_lvt", 3, "pcas", "pcas", "vdd", "small diode, puts the cascode gate one overdrive lower")
    sheet.mos("M9", "pmos_lvt", 2, "pgate", "en", "vdd", "idle pull-up, every output off")
    sheet.mos("M10", "pmos_lvt", 2, "pcas", "en", "vdd", "idle pull-up of the cascode gate")

    sheet.group("outputs")
    middles = ["mid_" + output.removeprefix("ibias_") for output in BIAS_OUTPUTS]
    for index, (output, middle) in enumerate(zip(BIAS_OUTPUTS, middles)):
        sheet.mos(f"M{11 + 2 * index}", "pmos_lvt", 16, middle, "pgate", "vdd", "matches M6")
        sheet.mos(f"M{12 + 2 * index}", "pmos_lvt", 16, output, "pcas", middle,
                  "matches M7, holds 20 uA from 0.2 to 0.45 V")

    sheet.wire_loads(["sinka", "sinkb", "pgate", "pcas", "refmid", *middles, *BIAS_OUTPUTS], prefix="CW")


CELLS = {"vga": vga, "bias": bias}


def build(name):
    return drawing.build(CELLS, name)
