"""Front end: tia, tia_ref and s2d."""

from . import sheet as drawing

# fins of the three TIA inverters (drive, diode load) and the reason for the drive size
TIA_STAGES = [
    (176, 36, "input stage carries most of the current because its gm sets the noise"),
    (64, 16, "gain of four against its load, small to keep the o1 pole high"),
    (88, 20, "output stage sized to drive R_F and the s2d followers"),
]


def inverter(sheet, name, a, y):
    sheet.mos(f"M{name}p", "pmos_lvt", 1, y, a, "vdd")
    sheet.mos(f"M{name}n", "nmos_lvt", 1, y, a, "vss")


def nor2(sheet, name, a, b, y, note=""):
    sheet.mos(f"M{name}pa", "pmos_lvt", 2, f"{name}_x", a, "vdd", note)
    sheet.mos(f"M{name}pb", "pmos_lvt", 2, y, b, f"{name}_x")
    sheet.mos(f"M{name}na", "nmos_lvt", 1, y, a, "vss")
    sheet.mos(f"M{name}nb", "nmos_lvt", 1, y, b, "vss")


def inverter_chain(sheet, scale, prefix, first, last, header):
    """Self-loaded inverter stages, full size in the tia and a quarter in the tia_ref."""
    nodes = [first, f"{prefix}o1", f"{prefix}o2", last]
    for index, (drive, load, reason) in enumerate(TIA_STAGES):
        a, y = nodes[index], nodes[index + 1]
        full = scale == 1
        sheet.mos(f"M{index + 1}n", "nmos_slvt", drive // scale, y, a, "vss",
                  reason if full else "quarter of the tia device")
        sheet.mos(f"M{index + 1}p", "pmos_slvt", drive // scale, y, a, header,
                  "equal fins to the nmos put the trip point near vdd/2")
        sheet.mos(f"M{index + 1}ln", "nmos_slvt", load // scale, y, y, "vss",
                  "diode load fixes the stage gain as a fin ratio over corners" if full else "")
        sheet.mos(f"M{index + 1}lp", "pmos_slvt", load // scale, y, y, header)


def tia(sheet):
    sheet.ports(("ipin", "in"), ("opin", "out"), ("ipin", "en"), ("iopin", "vdd"), ("iopin", "vss"))

    sheet.group("amplifier")
    inverter_chain(sheet, 1, "", "in", "out", "vp")
    sheet.res("RF", "1.6k*rscale", "out", "in", "feedback resistor, 1.6k keeps Z_T above 1.2k at the fast corners")
    sheet.cap("CF", "4f*cscale", "out", "in", "damps the loop at ff, where the stages are fastest")

    sheet.group("idle")
    sheet.mos("Mhead", "pmos_lvt", 800, "vp", "en_b", "vdd",
              "lvt header, cuts every path from vdd so R_F carries nothing in idle")
    sheet.mos("Mshunt", "nmos_slvt", 24, "in", "en_b", "vss", "holds the input low in idle with 150 uA of light on")
    inverter(sheet, "Ien", "en", "en_b")

    sheet.wire_loads(["out", "o1", "o2", "vp", "en_b"])


def tia_ref(sheet):
    sheet.ports(("opin", "out"), ("ipin", "hold"), ("ipin", "en"), ("iopin", "vdd"), ("iopin", "vss"))

    sheet.group("replica amplifier")
    inverter_chain(sheet, 4, "r", "rin", "rout", "rvp")
    sheet.res("RF", "6.4k*rscale", "rout", "rin", "four times the tia R_F")
    sheet.cap("CF", "1f*cscale", "rout", "rin", "quarter of the tia C_F")
    sheet.mos("Mhead", "pmos_lvt", 200, "rvp", "en_b", "vdd", "quarter of the tia header")
    sheet.mos("Mshunt", "nmos_slvt", 6, "rin", "en_b", "vss", "matches the tia input switch leakage")

    sheet.group("filter and hold")
    sheet.res("Rlpf", "100k*rscale", "rout", "rfilt", "with Chold a 3 MHz corner")
    sheet.mos("Mbyn", "nmos_slvt", 16, "rfilt", "byp", "rout", "wake bypass, a few kOhm so Chold recharges in ns")
    sheet.mos("Mbyp", "pmos_slvt", 16, "rfilt", "byp_b", "rout")
    sheet.mos("Mt1", "nmos_slvt", 16, "mid", "iso_b", "rfilt", "T-switch, in the wake path too")
    sheet.mos("Mt2", "nmos_slvt", 16, "out", "iso_b", "mid")
    sheet.mos("Mtmid", "pmos_lvt", 2, "mid", "iso_b", "vdd",
              "lifts the middle node in idle so Mt2 sees a negative gate drive")
    sheet.cap("Chold", "0.5p*cscale", "out", "vss", "filter and hold capacitor")

    sheet.group("switch control")
    inverter(sheet, "Ien", "en", "en_b")
    inverter(sheet, "Ihold", "hold", "hold_b")
    nor2(sheet, "Xiso", "hold_b", "en", "iso", "isolate in idle only: hold and not en")
    inverter(sheet, "Iiso", "iso", "iso_b")
    nor2(sheet, "Xbyp", "hold_b", "en_b", "byp", "bypass in the wake window: hold and en")
    inverter(sheet, "Ibyp", "byp", "byp_b")

    sheet.wire_loads(["out", "ro1", "ro2", "rvp", "Xiso_x", "Xbyp_x", "rin", "rout", "rfilt", "mid",
                      "en_b", "hold_b", "iso", "iso_b", "byp", "byp_b"])


def s2d(sheet):
    sheet.ports(("ipin", "inp"), ("ipin", "inref"), ("opin", "outp"), ("opin", "outn"), ("iopin", "isink"),
                *[("ipin", f"offset_code{bit}") for bit in range(6, -1, -1)],
                ("ipin", "hold"), ("ipin", "en"), ("iopin", "ibias"), ("iopin", "vdd"), ("iopin", "vss"))

    sheet.group("bias")
    sheet.mos("Mbias", "nmos_lvt", 10, "ibias", "ibias", "vss", "20 uA at 2 uA a fin, the DAC unit is one fin")
    sheet.mos("Mbias_off", "nmos_lvt", 2, "ibias", "en_b", "vss", "pulls every mirror gate low when disabled")
    sheet.mos("Mpref", "nmos_lvt", 10, "pbias", "ibias", "vss", "20 uA for the pmos bias line")
    sheet.mos("Mpdiode", "pmos_lvt", 4, "pbias", "pbias", "vdd", "5 uA a fin")
    sheet.mos("Mpbias_off", "pmos_lvt", 2, "pbias", "en", "vdd", "turns the followers off when disabled")

    sheet.group("level shift")
    for side, gate, node in (("p", "inp", "sp"), ("r", "inref", "sr")):
        sheet.mos(f"Msrc{side}", "pmos_lvt", 24, node, "pbias", "vdd", "120 uA follower current")
        sheet.mos(f"Mfol{side}", "pmos_slvt", 48, "vss", gate, node,
                  "pmos follower lifts the 0.33 V inverter level by about 0.2 V for the nmos pair")

    sheet.group("differential pair")
    sheet.mos("Mtail", "nmos_lvt", 200, "tail", "ibias", "vss", "400 uA tail, about 0.15 V of headroom at ss")
    sheet.mos("Min", "nmos_slvt", 28, "outp", "sp", "tail", "gm about 1.9 mS per side for a gain near 1.5")
    sheet.mos("Mref", "nmos_slvt", 28, "outn", "sr", "tail")
    sheet.res("RLp", "800*rscale", "vdd", "outp", "0.16 V drop at 200 uA")
    sheet.res("RLn", "800*rscale", "vdd", "outn")

    sheet.group("coarse sink DAC")
    sheet.res("Rdac", "50k*rscale", "ibias", "vdac", "filters the diode noise ahead of a gain of up to 12.7")
    sheet.cap("Cdac", "0.4p*cscale", "vdac", "vss", "20 ns, so wake is not slowed")
    for bit in range(7):
        fins = 2 ** bit
        sheet.mos(f"Mdac{bit}", "nmos_lvt", fins, f"dac{bit}", "vdac", "vss",
                  f"{2 * fins} uA" if bit in (0, 6) else "")
        sheet.mos(f"Msel{bit}", "nmos_slvt", fins, "isink", f"sel{bit}", f"dac{bit}",
                  "series switch, also a cascode" if bit == 0 else "")
        inverter(sheet, f"Icode{bit}", f"offset_code{bit}", f"code{bit}_b")
        nor2(sheet, f"Xsel{bit}", f"code{bit}_b", "en_b", f"sel{bit}")

    sheet.group("trim loop gm cell")
    sheet.mos("Mgtail", "nmos_lvt", 4, "gtail", "ibias", "vss", "8 uA sets Gm near 100 uS")
    sheet.mos("Mgp", "nmos_rvt", 8, "gd", "outp", "gps", "rvt keeps the tail low so gout can reach the trim range")
    sheet.mos("Mgp2", "nmos_rvt", 8, "gps", "outp", "gtail", "two in series for output resistance")
    sheet.mos("Mgn", "nmos_rvt", 8, "gout", "outn", "gns")
    sheet.mos("Mgn2", "nmos_rvt", 8, "gns", "outn", "gtail")
    sheet.mos("Mgdiode", "pmos_lvt", 4, "gd", "gd", "gdm")
    sheet.mos("Mgdiode2", "pmos_lvt", 4, "gdm", "gd", "vdd")
    sheet.mos("Mgmirror", "pmos_lvt", 4, "gout", "gd", "gom")
    sheet.mos("Mgmirror2", "pmos_lvt", 4, "gom", "gd", "vdd")

    sheet.group("hold switch and buffered middle")
    sheet.mos("Mt1n", "nmos_lvt", 1, "mid", "hold_b", "gout", "T-switch, one fin for low leakage")
    sheet.mos("Mt1p", "pmos_lvt", 1, "mid", "hold", "gout")
    sheet.mos("Mt2n", "nmos_lvt", 1, "trim", "hold_b", "mid")
    sheet.mos("Mt2p", "pmos_lvt", 1, "trim", "hold", "mid")
    sheet.cap("Ctrim", "7p*cscale", "trim", "vss", "keeps the loop under 1 MHz at ff_m20c")
    sheet.mos("Mbon", "pmos_lvt", 1, "bres", "hold_b", "vdd", "buffer runs only while held")
    sheet.res("Rbuf", "1Meg*rscale", "bres", "bbias", "about 0.4 uA, no ibias needed in idle")
    sheet.mos("Mbdiode", "nmos_lvt", 1, "bbias", "bbias", "vss")
    sheet.mos("Mbtail", "nmos_lvt", 2, "btail", "bbias", "vss")
    sheet.mos("Mbp", "nmos_lvt", 2, "bd", "trim", "btail", "unity-gain follower of the trim voltage")
    sheet.mos("Mbn", "nmos_lvt", 2, "mid", "mid", "btail")
    sheet.mos("Mbdio", "pmos_lvt", 2, "bd", "bd", "vdd")
    sheet.mos("Mbmir", "pmos_lvt", 2, "mid", "bd", "vdd")

    sheet.group("trim current")
    sheet.mos("Mvt_on", "pmos_lvt", 1, "vtrt", "en_b", "vdd",
              "switch on the top, so vtr falls and side b is off when disabled")
    sheet.res("Rvt1", "180k*rscale", "vtrt", "vtr", "trim reference near 0.63 vdd, mid range of the gm cell")
    sheet.res("Rvt2", "310k*rscale", "vtr", "vss")
    sheet.mos("Mtt1", "nmos_lvt", 5, "tt1", "ibias", "vss", "two in series give about 5 uA")
    sheet.mos("Mtt2", "nmos_lvt", 5, "ttail", "ibias", "tt1")
    sheet.mos("Mta", "nmos_lvt", 4, "isink", "trim", "ttail", "more trim voltage, more sink")
    sheet.mos("Mtb", "nmos_lvt", 4, "tb", "vtr", "ttail")
    sheet.mos("Mtbd", "pmos_lvt", 2, "tb", "tb", "vdd")
    sheet.mos("Mtbm", "pmos_lvt", 2, "isink", "tb", "vdd", "returns side b so the trim is +-5 uA about zero")

    sheet.group("enable and hold inverters")
    inverter(sheet, "Ien", "en", "en_b")
    inverter(sheet, "Ihold", "hold", "hold_b")

    dac_nets = [net for bit in range(7) for net in (f"Xsel{bit}_x", f"dac{bit}", f"sel{bit}", f"code{bit}_b")]
    sheet.wire_loads(["outp", "outn", *dac_nets, "gps", "gns", "gdm", "gom",
                      "pbias", "sp", "sr", "tail", "vdac", "gtail", "gd", "gout", "mid", "trim", "bres", "bbias",
                      "btail", "bd", "vtr", "vtrt", "tt1", "ttail", "tb", "en_b", "hold_b", "isink"])


CELLS = {"tia": tia, "tia_ref": tia_ref, "s2d": s2d}


def build(name):
    return drawing.build(CELLS, name)
