"""Demux clocking: the flip-flop, the divide-by-two and the clock gate."""

from . import sheet as drawing


def inverter(sheet, name, a, y, fins, note=""):
    sheet.mos(f"M{name}P", "pmos_lvt", fins, y, a, "vdd", note)
    sheet.mos(f"M{name}N", "nmos_lvt", fins, y, a, "vss")


def transmission_gate(sheet, name, a, b, nclock, pclock, fins, note=""):
    sheet.mos(f"M{name}N", "nmos_lvt", fins, b, nclock, a, note)
    sheet.mos(f"M{name}P", "pmos_lvt", fins, b, pclock, a)


def keeper(sheet, name, a, y, nclock, pclock, note=""):
    """Clocked inverter from a to y, driving only while nclock is high."""
    top, bottom = f"{name.lower()}_p", f"{name.lower()}_n"
    sheet.mos(f"M{name}P1", "pmos_lvt", 1, top, a, "vdd", note)
    sheet.mos(f"M{name}P2", "pmos_lvt", 1, y, pclock, top)
    sheet.mos(f"M{name}N2", "nmos_lvt", 1, y, nclock, bottom)
    sheet.mos(f"M{name}N1", "nmos_lvt", 1, bottom, a, "vss")


def dff(sheet):
    sheet.ports(("ipin", "d"), ("ipin", "ck"), ("opin", "q"), ("opin", "qb"), ("iopin", "vdd"), ("iopin", "vss"))

    sheet.group("local clock")
    inverter(sheet, "C1", "ck", "ckb", 2, "one fin pair per side keeps the ck pin light")
    inverter(sheet, "C2", "ckb", "cki", 3, "drives four TG gates and two keepers")

    sheet.group("master latch, open while ck is low")
    inverter(sheet, "I", "d", "dn", 2, "isolates d from the TG")
    transmission_gate(sheet, "T1", "dn", "m1", "ckb", "cki", 2, "two fins for setup at 0.665 V")
    inverter(sheet, "M", "m1", "m2", 2, "drives the slave TG")

    sheet.group("master keeper")
    keeper(sheet, "KM", "m2", "m1", "cki", "ckb", "single fins, weak so the TG wins")

    sheet.group("slave latch, open while ck is high")
    transmission_gate(sheet, "T2", "m2", "s1", "cki", "ckb", 2, "as T1")
    inverter(sheet, "S", "s1", "s2", 2, "loaded by the keeper and the q buffer only")

    sheet.group("slave keeper")
    keeper(sheet, "KS", "s2", "s1", "ckb", "cki", "single fins, weak so the TG wins")

    sheet.group("outputs")
    inverter(sheet, "Q", "s2", "q", 3, "drives 2 fF and a wire out of the level")
    inverter(sheet, "QB", "s1", "qb", 2, "qb is lightly loaded")

    sheet.wire_loads(["ckb", "cki", "dn", "m1", "m2", "s1", "s2", "q", "qb", "km_p", "km_n", "ks_p", "ks_n"],
                     prefix="C")


def div2(sheet):
    sheet.ports(("ipin", "ck"), ("opin", "q"), ("opin", "qb"), ("opin", "qm"), ("opin", "qmb"),
                ("iopin", "vdd"), ("iopin", "vss"))

    sheet.group("local clock")
    inverter(sheet, "C1", "ck", "ckb", 3, "ck arrives at up to 8 GHz")
    inverter(sheet, "C2", "ckb", "cki", 3, "drives four TG gates and two keepers at 8 GHz")

    sheet.group("master latch samples its own slave, so the pair toggles")
    transmission_gate(sheet, "T1", "s1", "m1", "ckb", "cki", 2, "two fins settle m1 well inside 62.5 ps at ss_105c")
    inverter(sheet, "M", "m1", "m2", 2, "drives the slave TG and the qm buffer")

    sheet.group("master keeper")
    keeper(sheet, "KM", "m2", "m1", "cki", "ckb", "weak keepers; the loop is two gates a half period")

    sheet.group("slave latch")
    transmission_gate(sheet, "T2", "m2", "s1", "cki", "ckb", 2, "as T1")
    inverter(sheet, "S", "s1", "s2", 2, "as the master inverter")

    sheet.group("slave keeper")
    keeper(sheet, "KS", "s2", "s1", "ckb", "cki", "as the master keeper")

    sheet.group("outputs, q from the slave and qm from the master a half ck period later")
    inverter(sheet, "Q", "s2", "q", 3, "each output drives gates and the next divider")
    inverter(sheet, "QB", "s1", "qb", 3, "as q, so all four phases see one delay")
    inverter(sheet, "QM", "m2", "qm", 3, "as q")
    inverter(sheet, "QMB", "m1", "qmb", 3, "as q")

    sheet.wire_loads(["ckb", "cki", "m1", "m2", "s1", "s2", "q", "qb", "qm", "qmb", "km_p", "km_n", "ks_p", "ks_n"],
                     prefix="C")


def demux_ckgate(sheet):
    sheet.ports(("ipin", "ck"), ("ipin", "en"), ("opin", "y"), ("iopin", "vdd"), ("iopin", "vss"))

    sheet.group("nand of ck and en")
    sheet.mos("MAP", "pmos_lvt", 3, "yb", "ck", "vdd", "ck device at the output end of the stack for speed")
    sheet.mos("MBP", "pmos_lvt", 3, "yb", "en", "vdd", "as MAP")
    sheet.mos("MAN", "nmos_lvt", 4, "yb", "ck", "stack", "stacked pull-down sized up to match the pull-up")
    sheet.mos("MBN", "nmos_lvt", 4, "stack", "en", "vss", "as MAN")

    sheet.group("driver")
    inverter(sheet, "D", "yb", "y", 6, "drives up to ten flip-flop clock pins")

    sheet.wire_loads(["yb", "stack", "y"], prefix="C")


CELLS = {"dff": dff, "div2": div2, "demux_ckgate": demux_ckgate}


def build(name):
    return drawing.build(CELLS, name)
