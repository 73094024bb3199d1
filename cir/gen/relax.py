#!/usr/bin/env python3
# Relaxation oscillator schematic

from sheet import NFET_LVT, PFET_LVT, Sheet

# Nfet width of the switch gate drivers, pfet twice that
DRIVER_WIDTH = 12
DRIVE_SWITCH_WIDTH = 40
MUX_SWITCH_WIDTH = 1
TAP_CAP_SIDE = 10

# Ladder taps from vdd down, each reached through groups of parallel units in series
DRIVE_LADDER = [("dpos", [1, 1, 1]), ("mid", [1]), ("dneg", [1]), ("vss", [1, 1, 1])]
THRESHOLD_LADDER = [("tp", [1, 1, 1, 1, 5]), ("tn", [1, 1, 1, 6]), ("vss", [5, 1, 1, 1, 1])]

sheet = Sheet("relax.py")
sheet.port("inout", "vdd", "vss")
sheet.port("in", "en")
sheet.port("inout", "ib")
sheet.port("in", "outp", "outn")
sheet.port("out", "drvp", "drvn", "osc")


# Build the nor here, because the sheet template cannot form these device names
def nor2(name, a, b, y, wn, reason=None):
    middle = name + "_m"
    sheet.nfet("MN%sa" % name, y, a, "vss", "vss", wn, 0.15, reason=reason)
    sheet.nfet("MN%sb" % name, y, b, "vss", "vss", wn, 0.15)
    sheet.pfet("MP%sa" % name, middle, a, "vdd", "vdd", 2 * wn, 0.15)
    sheet.pfet("MP%sb" % name, y, b, middle, "vdd", 2 * wn, 0.15)


def transmission_gate(name, a, b, on_high, on_low, wn, reason=None):
    sheet.nfet("MN" + name, a, on_high, b, "vss", wn, 0.15, model=NFET_LVT, reason=reason)
    sheet.pfet("MP" + name, a, on_low, b, "vdd", 2 * wn, 0.35, model=PFET_LVT)


def ladder(prefix, top, taps, reason):
    node = top
    count = 0
    for tap, groups in taps:
        for index, units in enumerate(groups):
            following = tap if index == len(groups) - 1 else "%s%d" % (prefix, count)
            for k in range(units):
                count += 1
                sheet.res("R%s%d" % (prefix, count), node, following, reason=reason if count == 1 else None)
            node = following


# Mirror the bias current
sheet.nfet("MNB", "ib", "ib", "vss", "vss", 4, 1, reason="reference diode for ib, long for mirror accuracy")
sheet.nfet("MNT1", "s1", "ib", "vss", "vss", 8, 1, reason="tail of the direct pair")
sheet.nfet("MNT2", "s2", "ib", "vss", "vss", 8, 1, reason="tail of the follower-fed pair")
sheet.nfet("MNR", "pb", "ib", "vss", "vss", 4, 1, reason="feeds the pmos reference")
sheet.pfet("MPR", "pb", "pb", "vdd", "vdd", 8, 1, reason="pmos reference diode")
sheet.pfet("MPFa", "fa", "pb", "vdd", "vdd", 8, 1, reason="follower source, wide for headroom at ss_cold")
sheet.pfet("MPFb", "fb", "pb", "vdd", "vdd", 8, 1)

# Shift the lower inputs
sheet.pfet("MPSa", "vss", "m2a", "fa", "fa", 8, 0.35, model=PFET_LVT,
           reason="lvt follower in its own well lifts the lower inputs into the nmos range")
sheet.pfet("MPSb", "vss", "m2b", "fb", "fb", 8, 0.35, model=PFET_LVT)

# Place the input pairs
sheet.nfet("MN1a", "x", "m1a", "s1", "vss", 4, 0.15, model=NFET_LVT,
           reason="offset cancels because one comparator serves both thresholds")
sheet.nfet("MN1b", "y", "m1b", "s1", "vss", 4, 0.15, model=NFET_LVT)
sheet.nfet("MN2a", "x", "fa", "s2", "vss", 4, 0.15, model=NFET_LVT)
sheet.nfet("MN2b", "y", "fb", "s2", "vss", 4, 0.15, model=NFET_LVT)

# Load the pairs with a mirror
sheet.pfet("MPLa", "x", "x", "vdd", "vdd", 4, 0.15, reason="short load for a fast mirror pole")
sheet.pfet("MPLb", "y", "x", "vdd", "vdd", 4, 0.15)

# Add the second gain stage
sheet.pfet("MPG", "z", "y", "vdd", "vdd", 4, 0.15, reason="sized as the load pair so z sits mid-rail at balance")
sheet.nfet("MNG", "z", "ib", "vss", "vss", 8, 1)

# Decide and gate with en
sheet.inverter("M{}I1", "z", "zb", wp=2.4, wn=1, reason="first inverter, small to keep node z fast")
sheet.inverter("M{}I0", "zb", "yb", wp=2, wn=1)
sheet.inverter("M{}I2", "en", "enb", wp=1, wn=0.42)
nor2("N1", "yb", "enb", "st", 2, reason="state is the decision gated by en")
sheet.inverter("M{}I3", "st", "stb", wp=2, wn=1)

# Drive the switch gates
nor2("N2", "st", "enb", "upx", 2, reason="up drive only while enabled")
sheet.inverter("M{}I4", "upx", "upy", wp=8, wn=4)
sheet.inverter("M{}I4b", "upy", "up", wp=2 * DRIVER_WIDTH, wn=DRIVER_WIDTH,
               reason="sized for the wide drive switch gates")
sheet.inverter("M{}I4c", "upx", "upb", wp=2 * DRIVER_WIDTH, wn=DRIVER_WIDTH)
sheet.inverter("M{}I5", "st", "downx", wp=4, wn=2)
sheet.inverter("M{}I5b", "downx", "down", wp=2 * DRIVER_WIDTH, wn=DRIVER_WIDTH)
sheet.inverter("M{}I6", "st", "downb", wp=2 * DRIVER_WIDTH, wn=DRIVER_WIDTH)

# Buffer the output
sheet.inverter("M{}I7", "st", "oscb", wp=2, wn=1)
sheet.inverter("M{}I8", "oscb", "osc", wp=4, wn=2, reason="drives the synchronizer input")

# Multiplex the comparator inputs
transmission_gate("X1u", "m1a", "outp", "stb", "st", MUX_SWITCH_WIDTH, reason="small mux, the gates carry no dc current")
transmission_gate("X1d", "m1a", "tp", "st", "stb", MUX_SWITCH_WIDTH)
transmission_gate("X2u", "m1b", "tp", "stb", "st", MUX_SWITCH_WIDTH)
transmission_gate("X2d", "m1b", "outn", "st", "stb", MUX_SWITCH_WIDTH)
transmission_gate("X3u", "m2a", "tn", "stb", "st", MUX_SWITCH_WIDTH)
transmission_gate("X3d", "m2a", "outp", "st", "stb", MUX_SWITCH_WIDTH)
transmission_gate("X4u", "m2b", "outn", "stb", "st", MUX_SWITCH_WIDTH)
transmission_gate("X4d", "m2b", "tn", "st", "stb", MUX_SWITCH_WIDTH)

# Switch the drive
transmission_gate("D1u", "drvp", "dpos", "up", "upb", DRIVE_SWITCH_WIDTH,
                  reason="wide lvt switch, its on-resistance adds to R_in")
transmission_gate("D2u", "drvn", "dneg", "up", "upb", DRIVE_SWITCH_WIDTH)
transmission_gate("D1d", "drvp", "dneg", "down", "downb", DRIVE_SWITCH_WIDTH)
transmission_gate("D2d", "drvn", "dpos", "down", "downb", DRIVE_SWITCH_WIDTH)
transmission_gate("Z1", "drvp", "mid", "enb", "en", 1, reason="neutral drive while disabled")
transmission_gate("Z2", "drvn", "mid", "enb", "en", 1)

# Build the ladders
ladder("D", "vdd", DRIVE_LADDER, "drive ladder of unit resistors, tap ratio tracks vdd")
ladder("T", "vdd", THRESHOLD_LADDER, "threshold ladder, ratio to the drive ladder sets r")

# Decouple the threshold taps
sheet.mim("C1", "tp", "vdd", TAP_CAP_SIDE, TAP_CAP_SIDE, reason="holds the tap against mux kickback")
sheet.mim("C2", "tp", "vss", TAP_CAP_SIDE, TAP_CAP_SIDE)
sheet.mim("C3", "tn", "vdd", TAP_CAP_SIDE, TAP_CAP_SIDE)
sheet.mim("C4", "tn", "vss", TAP_CAP_SIDE, TAP_CAP_SIDE)

# Add wire estimates
for net in ("outp", "outn", "drvp", "drvn", "osc"):
    sheet.wire("CW" + net, net, "20f")

sheet.write("relax.sch", "Relaxation oscillator")
