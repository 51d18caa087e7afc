"""Half-rate StrongARM slicer and its clock buffer."""

from . import sheet as drawing

TRIM_BITS = 4
PAIR = 64
VARACTOR = 2


def slicer(sheet):
    sheet.ports(("ipin", "inp"), ("ipin", "inn"), ("ipin", "ck"), ("opin", "q"), ("opin", "qb"),
                *[("ipin", f"trim{bit}") for bit in range(TRIM_BITS, -1, -1)],
                ("ipin", "en"), ("iopin", "vdd"), ("iopin", "vss"))

    sheet.group("clock gate")
    sheet.mos("MG1", "pmos_lvt", 4, "clock_b", "ck", "vdd",
              "NAND of ck and en, so en = 0 holds the latch in precharge with no clocked current. "
              "Small, so the ck pin is a light load for the clkbuf")
    sheet.mos("MG2", "pmos_lvt", 4, "clock_b", "en", "vdd")
    sheet.mos("MG3", "nmos_lvt", 6, "clock_b", "ck", "gate_mid")
    sheet.mos("MG4", "nmos_lvt", 6, "gate_mid", "en", "vss")
    sheet.mos("MG5", "pmos_lvt", 20, "clock", "clock_b", "vdd",
              "drives the tail and four precharge gates (80 fins) with an edge near 10 ps at ss")
    sheet.mos("MG6", "nmos_lvt", 16, "clock", "clock_b", "vss")

    sheet.group("StrongARM latch")
    sheet.mos("MP1", "pmos_lvt", 8, "outn", "clock", "vdd", "output precharge, complete within the low half of ck at ss")
    sheet.mos("MP2", "pmos_lvt", 8, "outp", "clock", "vdd")
    sheet.mos("MP5", "pmos_lvt", 16, "outn", "outp", "vdd",
              "cross-coupled pmos, sized with the nmos for a short regeneration time constant")
    sheet.mos("MP6", "pmos_lvt", 16, "outp", "outn", "vdd")
    sheet.mos("MN3", "nmos_lvt", 16, "outn", "outp", "intp")
    sheet.mos("MN4", "nmos_lvt", 16, "outp", "outn", "intn")
    sheet.mos("MP3", "pmos_lvt", 8, "intp", "clock", "vdd",
              "integrating-node precharge, so no charge is left from the last decision")
    sheet.mos("MP4", "pmos_lvt", 8, "intn", "clock", "vdd")
    sheet.mos("MN1", "nmos_lvt", PAIR, "intp", "inp", "tail",
              f"input pair of {PAIR} fins: offset sigma 5.5 mV (31 mV / sqrt({PAIR}) x 1.41), so the trim range "
              "covers 4 sigma. Larger would add CTLE load and kickback for no speed")
    sheet.mos("MN2", "nmos_lvt", PAIR, "intn", "inn", "tail")
    sheet.mos("MN0", "nmos_lvt", 48, "tail", "clock", "vss",
              "tail switch, strong enough that the pair integrates fast at ss with the input common mode at 0.45 V")

    sheet.group("SR latch")
    sheet.mos("MS1", "pmos_lvt", 2, "set", "outn", "vdd",
              "inverters give the latch nodes the same load at every evaluation, so no decision leaks into the next")
    sheet.mos("MS2", "nmos_lvt", 2, "set", "outn", "vss")
    sheet.mos("MS3", "pmos_lvt", 2, "reset", "outp", "vdd")
    sheet.mos("MS4", "nmos_lvt", 2, "reset", "outp", "vss")
    sheet.mos("MS5", "pmos_lvt", 4, "q", "outn", "vdd",
              "q is pulled up by outn and down by reset, 4 fins for the demux flip-flop and wire")
    sheet.mos("MS6", "nmos_lvt", 4, "q", "reset", "vss")
    sheet.mos("MS7", "pmos_lvt", 4, "qb", "outp", "vdd")
    sheet.mos("MS8", "nmos_lvt", 4, "qb", "set", "vss")
    sheet.mos("MK1", "pmos_lvt", 1, "q", "qb", "vdd", "weak keepers hold q and qb through precharge")
    sheet.mos("MK2", "nmos_lvt", 1, "q", "qb", "vss")
    sheet.mos("MK3", "pmos_lvt", 1, "qb", "q", "vdd")
    sheet.mos("MK4", "nmos_lvt", 1, "qb", "q", "vss")

    sheet.group("offset trim")
    sheet.text("trim4 = 1 loads intp and moves the trip point positive. "
               "The select logic is minimum size because it is static")
    sheet.mos("MT1", "pmos_lvt", 1, "sign_b", f"trim{TRIM_BITS}", "vdd")
    sheet.mos("MT2", "nmos_lvt", 1, "sign_b", f"trim{TRIM_BITS}", "vss")
    for bit in range(TRIM_BITS):
        sheet.mos(f"MI{bit}", "pmos_lvt", 1, f"trim{bit}_b", f"trim{bit}", "vdd")
        sheet.mos(f"MJ{bit}", "nmos_lvt", 1, f"trim{bit}_b", f"trim{bit}", "vss")
    for side, sign_b, node in (("p", "sign_b", "intp"), ("n", f"trim{TRIM_BITS}", "intn")):
        for bit in range(TRIM_BITS):
            weight = 1 << bit
            on, off, middle = f"sel{side}{bit}", f"sel{side}{bit}_b", f"sel{side}{bit}_mid"
            first = side == "p" and bit == 0
            sheet.mos(f"MA{side}{bit}", "pmos_lvt", 1, middle, f"trim{bit}_b", "vdd")
            sheet.mos(f"MB{side}{bit}", "pmos_lvt", 1, on, sign_b, middle)
            sheet.mos(f"MC{side}{bit}", "nmos_lvt", 1, on, f"trim{bit}_b", "vss")
            sheet.mos(f"MD{side}{bit}", "nmos_lvt", 1, on, sign_b, "vss")
            sheet.mos(f"ME{side}{bit}", "pmos_lvt", weight, off, on, "vdd",
                      "one inverter drives each capacitor on both sides, sized with it, "
                      "so a side never sees a weaker hold" if first else "")
            sheet.mos(f"MF{side}{bit}", "nmos_lvt", weight, off, on, "vss")
            sheet.mos(f"MV{side}{bit}", "nmos_lvt", VARACTOR * weight, off, node, f"{off}_source",
                      "MOS capacitor on the integrating node: its channel is there while source and drain sit at 0 "
                      "and gone at vdd. Two fins a step give about 1.7 mV at ss_105c" if first else "")
            sheet.res(f"RV{side}{bit}", "1k*rscale", off, f"{off}_source",
                      "source reaches the drain through 1 kOhm, because with them tied the model leaves "
                      "a singular matrix at ss_m20c" if first else "")

    select_nets = [f"sel{side}{bit}{end}" for side in "pn" for bit in range(TRIM_BITS)
                   for end in ("", "_b", "_mid", "_b_source")]
    sheet.wire_loads(["clock_b", "clock", "gate_mid", "outp", "outn", "intp", "intn", "tail", "set", "reset",
                      "sign_b", *select_nets, *[f"trim{bit}_b" for bit in range(TRIM_BITS)], "q", "qb"],
                     prefix="CW", first=0)


def clkbuf(sheet):
    sheet.ports(("ipin", "ckp"), ("ipin", "ckn"), ("opin", "ck0"), ("opin", "ck180"), ("opin", "ckdiv"),
                ("ipin", "en"), ("iopin", "vdd"), ("iopin", "vss"))

    for index, (phase, source) in enumerate((("ck0", "ckp"), ("ck180", "ckn"))):
        gated, middle = f"{phase}_b", f"{phase}_mid"
        first = index == 0
        sheet.group(f"{phase} driver")
        sheet.mos(f"MA{index}", "pmos_lvt", 6, gated, source, "vdd",
                  "NAND with en holds the output low in idle, so the slicers precharge and stop" if first else "")
        sheet.mos(f"MB{index}", "pmos_lvt", 6, gated, "en", "vdd")
        sheet.mos(f"MC{index}", "nmos_lvt", 8, gated, source, middle,
                  "clock input on top of the stack, next to the output, for the shorter delay" if first else "")
        sheet.mos(f"MD{index}", "nmos_lvt", 8, middle, "en", "vss")
        sheet.mos(f"ME{index}", "pmos_lvt", 24, phase, gated, "vdd",
                  "drives two slicers and the demux flip-flops, about 18 fF, "
                  "with 20 to 80 % edges of 15 to 18 ps at ss" if first else "")
        sheet.mos(f"MF{index}", "nmos_lvt", 20, phase, gated, "vss")

    sheet.group("ckdiv buffer, always on")
    sheet.mos("MG1", "pmos_lvt", 3, "ckdiv_b", "ckp", "vdd",
              "no en here, because the dividers must keep clk_2g and clk_500m running in idle")
    sheet.mos("MH1", "nmos_lvt", 2, "ckdiv_b", "ckp", "vss")
    sheet.mos("MG2", "pmos_lvt", 8, "ckdiv", "ckdiv_b", "vdd")
    sheet.mos("MH2", "nmos_lvt", 6, "ckdiv", "ckdiv_b", "vss")

    sheet.wire_loads(["ck0_b", "ck0_mid", "ck180_b", "ck180_mid", "ckdiv_b", "ck0", "ck180", "ckdiv"],
                     prefix="CW", first=0)


CELLS = {"slicer": slicer, "clkbuf": clkbuf}


def build(name):
    return drawing.build(CELLS, name)
