#!/usr/bin/env python3
# OTA and integrator schematics

from sheet import NFET_LVT, PFET_LVT, Sheet, write_symbol

GENERATOR = "ota.py"

# Bias unit of every nfet mirror, 12.5 uA per four fingers
UNIT_WIDTH = 20
UNIT_LENGTH = 0.5
UNIT_FINGERS = 4

# First stage load unit, also the cmfb diode
LOAD_WIDTH = 10
LOAD_LENGTH = 1
LOAD_FINGERS = 2

MILLER_SIDE = 26
NULLING_UNITS = 8
SENSE_UNITS = 8
BYPASS_SIDE = 7

# Switch width per bank unit, pfet twice the nfet
SWITCH_WIDTH = 2.0
PFET_RATIO = 2

OTA_PINS = {
    "vdd": (0, -80, "inout"), "vss": (0, 80, "inout"),
    "inp": (-80, -20, "in"), "inn": (-80, 20, "in"),
    "outp": (80, -20, "out"), "outn": (80, 20, "out"),
    "vcm": (-80, 50, "in"), "ib": (-80, 70, "in"),
}
OTA_OUTLINE = [(-60, -60, -60, 60), (-60, -60, 60, 0), (-60, 60, 60, 0)]
CODE_BITS = ["c0", "c1", "c2", "c3", "c4"]


def bias_unit(sheet, name, drain, units, at, reason=None):
    sheet.nfet(name, drain, "ib", "vss", "vss", units * UNIT_WIDTH, UNIT_LENGTH, units * UNIT_FINGERS,
               at=at, reason=reason)


def load(sheet, name, drain, gate, units, at, reason=None):
    sheet.pfet(name, drain, gate, "vdd", "vdd", units * LOAD_WIDTH, LOAD_LENGTH, units * LOAD_FINGERS, PFET_LVT,
               at=at, reason=reason)


def ota():
    sheet = Sheet(GENERATOR)
    for pin, (x, y, direction) in OTA_PINS.items():
        sheet.port(direction, pin)

    # Place the bias mirror
    sheet.text("bias mirror", 0, -60)
    bias_unit(sheet, "MB", "ib", 1, (0, 0), "terminates ib, one unit of every nfet mirror")
    bias_unit(sheet, "MT", "tail", 8, (0, 200), "tail 100 uA, long L for a low saturation voltage under the input pair")

    # Place the input pair and cascodes
    sheet.text("input pair", 300, -60)
    sheet.nfet("M1P", "dp", "inp", "tail", "vss", 120, 0.3, 12, NFET_LVT, at=(300, 0),
               reason="lvt, wide and weakly inverted for a low V_gs at 0.76 V common mode")
    sheet.nfet("M1N", "dn", "inn", "tail", "vss", 120, 0.3, 12, NFET_LVT, at=(300, 200),
               reason="separate instance so the pair mismatch is drawn")
    sheet.text("cascodes", 300, 400)
    sheet.nfet("M2P", "xp", "vcas", "dp", "vss", 60, 0.3, 6, NFET_LVT, at=(300, 500),
               reason="cascode, lifts the first stage gain")
    sheet.nfet("M2N", "xn", "vcas", "dn", "vss", 60, 0.3, 6, NFET_LVT, at=(300, 700))
    sheet.pfet("MCD", "vcas", "vcas", "vdd", "vdd", 40, 0.5, 8, PFET_LVT, at=(0, 500),
               reason="vcas one weak-inversion V_sg below vdd, so it tracks the second stage gate")
    bias_unit(sheet, "MCS", "vcas", 1, (0, 700), "12.5 uA for the cascode bias")

    # Place the first stage loads
    sheet.text("first stage loads", 600, -60)
    load(sheet, "M3P", "xp", "cmc", 1, (600, 0), "controlled quarter of the load, one diode width")
    load(sheet, "M3N", "xn", "cmc", 1, (600, 200))
    load(sheet, "M4P", "xp", "vbl", 3, (600, 400),
         "fixed three quarters of the load, keeps the cmfb gain and cmc capacitance low")
    load(sheet, "M4N", "xn", "vbl", 3, (600, 600))
    load(sheet, "MLD", "vbl", "vbl", 1, (600, 800), "load reference diode, 12.5 uA")
    bias_unit(sheet, "MLS", "vbl", 1, (600, 1000))

    # Place the second stage
    sheet.text("second stage", 900, -60)
    sheet.pfet("M5P", "outp", "xp", "vdd", "vdd", 90, 0.5, 18, PFET_LVT, at=(900, 0),
               reason="150 uA, gm sets the second pole")
    sheet.pfet("M5N", "outn", "xn", "vdd", "vdd", 90, 0.5, 18, PFET_LVT, at=(900, 200))
    bias_unit(sheet, "M6P", "outp", 12, (900, 400), "150 uA sink, twelve bias units")
    bias_unit(sheet, "M6N", "outn", 12, (900, 600))

    # Add Miller compensation
    sheet.text("miller compensation", 1200, -60)
    sheet.mim("CCP", "outp", "zp", MILLER_SIDE, MILLER_SIDE, at=(1200, 0), reason="Miller capacitor")
    sheet.mim("CCN", "outn", "zn", MILLER_SIDE, MILLER_SIDE, at=(1200, 200))
    for row, side in enumerate("pn"):
        for k in range(NULLING_UNITS):
            first = k == 0 and side == "p"
            sheet.res("RZ%s%d" % (side.upper(), k), "z" + side, "x" + side, at=(1200 + 120 * k, 400 + 200 * row),
                      reason="nulling resistor, units in parallel" if first else None)

    # Add the common-mode sense
    sheet.text("common-mode sense", 1700, -60)
    for side, y in (("p", 0), ("n", 300)):
        nets = ["out" + side] + ["s%s%d" % (side, k) for k in range(1, SENSE_UNITS)] + ["cms"]
        for k in range(SENSE_UNITS):
            sheet.res("RS%s%d" % (side.upper(), k), nets[k], nets[k + 1], at=(1700 + 120 * k, y),
                      reason="sense string" if k == 0 and side == "p" else None)
        sheet.mim("CB" + side.upper(), "out" + side, "cms", BYPASS_SIDE, BYPASS_SIDE, at=(1700 + 120 * SENSE_UNITS, y),
                  reason="bypass, cancels the pole of the sense node" if side == "p" else None)

    # Place the common-mode amplifier
    sheet.text("common-mode amplifier", 3000, -60)
    sheet.nfet("M7A", "cmc", "cms", "s7", "vss", 8, 0.3, 2, NFET_LVT, at=(3000, 0),
               reason="lvt so it works at vcm = 0.81 V")
    sheet.nfet("M7B", "cmr", "vcm", "s7", "vss", 8, 0.3, 2, NFET_LVT, at=(3000, 200))
    bias_unit(sheet, "M8", "s7", 2, (3000, 400), "25 uA, two bias units")
    load(sheet, "M9A", "cmc", "cmc", 1, (3300, 0), "cmfb diode, same size as the controlled load")
    load(sheet, "M9B", "cmr", "cmr", 1, (3300, 200))
    sheet.wire("CWP", "outp", "10f", at=(3300, 400))
    sheet.wire("CWN", "outn", "10f", at=(3300, 600))

    sheet.write("ota.sch")
    write_symbol("ota.sym", GENERATOR, OTA_PINS, OTA_OUTLINE)


def integrator(cell):
    sheet = Sheet(GENERATOR)
    for net in ["vdd", "vss", "inp", "inn", "vgp", "vgn", "outp", "outn", "vcm", "ib"] + CODE_BITS + ["lf_reset"]:
        direction = "inout" if net in ("vdd", "vss", "vgp", "vgn") else "out" if net.startswith("out") else "in"
        sheet.port(direction, net)

    # Place the opamp
    # The vgp node drives the non-inverting input, so the bank from vgp closes on outn.
    sheet.text("opamp", 0, -100)
    nets = {"vdd": "vdd", "vss": "vss", "inp": "vgp", "inn": "vgn", "outp": "outp", "outn": "outn",
            "vcm": "vcm", "ib": "ib"}
    offsets = {pin: (x, y) for pin, (x, y, direction) in OTA_PINS.items()}
    sheet.place("cir/ota.sym", {"name": "x1"}, offsets, nets, at=(0, 0))

    # Add the input resistors
    sheet.text("input resistors", 300, -100)
    if cell == "int1":
        strings, length, reason = "ab", 4, "R_in, two strings of four units"
    else:
        strings, length, reason = [""], 3, "R2, three units in series"
    x = 300
    for side in "pn":
        for string in strings:
            nets = ["in" + side] + ["r%s%s%d" % (side, string, k) for k in range(1, length)] + ["vg" + side]
            for k in range(length):
                sheet.res("RI%s%s%d" % (side.upper(), string.upper(), k), nets[k], nets[k + 1], at=(x, 0),
                          reason=reason if x == 300 else None)
                x += 100

    # Invert the code bits
    sheet.text("code inverters", 300, 200)
    for k, bit in enumerate(CODE_BITS + ["lf_reset"]):
        name = "MI%s{}" % bit.upper().replace("_", "")
        sheet.inverter(name, bit, bit + "b", wp=1, wn=0.5, at=(300 + 200 * k, 300),
                       reason="static control, minimum inverter" if k == 0 else None)

    # Build the capacitor banks
    # The vg plate is switched and the other plate sits on the output, or on R_z in int2.
    y = 700
    sheet.text("bank", 0, y - 100)
    for side, other in (("p", "n"), ("n", "p")):
        vg = "vg" + side
        out = "out" + other
        top = "bk" + side if cell == "int2" else out
        first = side == "p"
        sheet.mim("CF" + side.upper(), vg, top, mf=31, at=(0, y), reason="31 fixed units" if first else None)
        for bit in range(5):
            units = 1 << bit
            plate = "pl%s%d" % (side, bit)
            x = 200 + 500 * bit
            last = first and bit == 4
            sheet.mim("CG%s%d" % (side.upper(), bit), plate, top, mf=units, at=(x, y))
            sheet.nfet("MS%sN%d" % (side.upper(), bit), vg, "c%d" % bit, plate, "vss", SWITCH_WIDTH * units, 0.15,
                       model=NFET_LVT, at=(x + 150, y),
                       reason="width scales with the group, R_on C equal in every group" if last else None)
            sheet.pfet("MS%sP%d" % (side.upper(), bit), vg, "c%db" % bit, plate, "vdd",
                       SWITCH_WIDTH * units * PFET_RATIO, 0.35, model=PFET_LVT, at=(x + 150, y + 150))
            sheet.nfet("MZ%sN%d" % (side.upper(), bit), plate, "c%db" % bit, "vcm", "vss", 0.42, 0.15,
                       model=NFET_LVT, at=(x + 300, y),
                       reason="holds the off plate at vcm, no speed needed" if last else None)
            sheet.pfet("MZ%sP%d" % (side.upper(), bit), plate, "c%d" % bit, "vcm", "vdd", 0.42, 0.35,
                       model=PFET_LVT, at=(x + 300, y + 150))
        if cell == "int2":
            for k in range(2):
                sheet.res("RZ%s%d" % (side.upper(), k), top, out, at=(2800 + 100 * k, y),
                          reason="R_z, two units in parallel" if k == 0 and first else None)
        sheet.nfet("MR%sN" % side.upper(), vg, "lf_reset", out, "vss", 2, 0.15, model=NFET_LVT, at=(3100, y),
                   reason="reset across the bank, only settles DC" if first else None)
        sheet.pfet("MR%sP" % side.upper(), vg, "lf_resetb", out, "vdd", 2, 0.35, model=PFET_LVT, at=(3100, y + 150))
        y += 500

    # Add wire estimates
    sheet.wire("CWVP", "vgp", "10f", at=(3400, 700))
    sheet.wire("CWVN", "vgn", "10f", at=(3400, 850))
    sheet.wire("CWOP", "outp", "30f", at=(3400, 1200))
    sheet.wire("CWON", "outn", "30f", at=(3400, 1350))
    for k, bit in enumerate(CODE_BITS):
        sheet.wire("CWC%d" % k, bit, "20f", at=(3600, 700 + 150 * k))

    sheet.write(cell + ".sch")


if __name__ == "__main__":
    ota()
    integrator("int1")
    integrator("int2")
