#!/usr/bin/env python3
# Feedback DAC schematic

from sheet import PFET_LVT, Sheet


sheet = Sheet("dac.py")
sheet.port("inout", "vdd", "vss")
sheet.port("in", "q", "clk", "vbp", "vbpc", "vbn", "vbnc")
sheet.port("out", "o1p", "o1n", "o2p", "o2n", "bs")


def transmission_gate(name, a, y, on_high, on_low, reason=None):
    sheet.nfet(name + "N", y, on_high, a, "vss", 0.42, 0.15, reason=reason)
    sheet.pfet(name + "P", y, on_low, a, "vdd", 0.84, 0.15)


# Make the clock phases
sheet.inverter("MC1{}", "clk", "ckb")
sheet.inverter("MC2{}", "ckb", "ck")

# Latch q, transparent while clk is low
transmission_gate("MT1", "q", "a", "ckb", "ck", reason="passes q while clk is low")
sheet.inverter("ML1{}", "a", "qb")
sheet.inverter("ML2{}", "qb", "fb")
transmission_gate("MT2", "fb", "a", "ck", "ckb", reason="holds while clk is high")
sheet.inverter("ML3{}", "qb", "bit")

# Drive the switches
# The PMOS pair is driven by a NOR pair, so its gates are never high together and the
# source never sees both switches open. The NMOS pair uses NANDs for the same reason.
sheet.nor2("MGP1{}", "qb", "gpn", "gpp", 0.84, 0.3, 0.84, 0.15, reason="slow rise, fast fall: PMOS gates cross low")
sheet.nor2("MGP2{}", "bit", "gpp", "gpn", 0.84, 0.3, 0.84, 0.15)
sheet.nand2("MGN1{}", "qb", "gnn", "gnp", 1.68, 0.15, 0.42, 0.3, reason="fast rise, slow fall: NMOS gates cross high")
sheet.nand2("MGN2{}", "bit", "gnp", "gnn", 1.68, 0.15, 0.42, 0.3)

# Buffer the bit output
sheet.inverter("MB1{}", "bit", "bsb")
sheet.inverter("MB2{}", "bsb", "bs", wp=4, wn=2, reason="drives the pad net, about 0.1 pF")

# Steer the unit currents
CELLS = [("1", "o1p", "o1n", 22, 11, 22, 2, 1, "I1 = 12.5 uA"),
         ("2", "o2p", "o2n", 8, 4, 8, 1, 0.5, "I2 = 4/11 I1 = 4.55 uA")]
for tag, outp, outn, width, p_fingers, n_fingers, p_switch, n_switch, current in CELLS:
    sheet.pfet("MPS" + tag, "ps" + tag, "vbp", "vdd", "vdd", width, 2, p_fingers, PFET_LVT, reason="source, " + current)
    sheet.pfet("MPC" + tag, "pd" + tag, "vbpc", "ps" + tag, "vdd", width, 0.5, p_fingers, PFET_LVT)
    sheet.pfet("MPW%sP" % tag, outp, "gpp", "pd" + tag, "vdd", p_switch, 0.35, model=PFET_LVT)
    sheet.pfet("MPW%sN" % tag, outn, "gpn", "pd" + tag, "vdd", p_switch, 0.35, model=PFET_LVT)
    sheet.nfet("MNS" + tag, "ns" + tag, "vbn", "vss", "vss", width, 2, n_fingers, reason="sink, " + current)
    sheet.nfet("MNC" + tag, "nd" + tag, "vbnc", "ns" + tag, "vss", width, 0.5, n_fingers)
    sheet.nfet("MNW%sP" % tag, outp, "gnp", "nd" + tag, "vss", n_switch, 0.15)
    sheet.nfet("MNW%sN" % tag, outn, "gnn", "nd" + tag, "vss", n_switch, 0.15)
    sheet.wire("CW%sP" % tag, outp, "20f")
    sheet.wire("CW%sN" % tag, outn, "20f")

sheet.write("dac.sch", "Feedback DAC")
