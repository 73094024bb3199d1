#!/usr/bin/env python3
# Quantizer and clock buffer schematic

from sheet import NFET_LVT, PFET_LVT, Sheet


sheet = Sheet("comparator.py")
sheet.port("inout", "vdd", "vss")
sheet.port("in", "inp", "inn", "clk")
sheet.port("out", "clkb", "q")

# Buffer the clock
sheet.inverter("MK1{}", "clk", "ckn", wp=2, wn=1)
sheet.inverter("MK2{}", "ckn", "clkb", wp=4, wn=2, reason="drives the dac latch and the calibration logic")
sheet.inverter("MK3{}", "ckn", "cks", wp=4, wn=2, reason="separate branch for the StrongARM")
sheet.wire("CWK", "clkb", "50f")

# Place the StrongARM
sheet.nfet("M1", "tail", "cks", "vss", "vss", 4, 0.15, 2, reason="tail, evaluates while clk is high")
sheet.nfet("M2", "xp", "inp", "tail", "vss", 8, 0.25, 4, NFET_LVT,
           reason="input pair, 32 um2 for a few mV of offset sigma")
sheet.nfet("M3", "xn", "inn", "tail", "vss", 8, 0.25, 4, NFET_LVT)
sheet.nfet("M4", "on", "op", "xp", "vss", 1, 0.15)
sheet.nfet("M5", "op", "on", "xn", "vss", 1, 0.15)
sheet.pfet("M6", "on", "op", "vdd", "vdd", 1, 0.35, model=PFET_LVT,
           reason="lvt so the latch regenerates at 1.62 V, -40 C")
sheet.pfet("M7", "op", "on", "vdd", "vdd", 1, 0.35, model=PFET_LVT)
sheet.pfet("M8", "on", "cks", "vdd", "vdd", 1, 0.35, model=PFET_LVT, reason="reset high while clk is low")
sheet.pfet("M9", "op", "cks", "vdd", "vdd", 1, 0.35, model=PFET_LVT)
sheet.pfet("M10", "xp", "cks", "vdd", "vdd", 1, 0.35, model=PFET_LVT)
sheet.pfet("M11", "xn", "cks", "vdd", "vdd", 1, 0.35, model=PFET_LVT)

# Hold the decision in an SR latch
sheet.inverter("MS1{}", "on", "set")
sheet.inverter("MS2{}", "op", "reset")
sheet.nor2("MR1{}", "reset", "qlb", "ql", 1.68, 0.15, 0.42, 0.15, reason="holds q through the reset phase")
sheet.nor2("MR2{}", "set", "ql", "qlb", 1.68, 0.15, 0.42, 0.15)

# Buffer the output
sheet.inverter("MO1{}", "qlb", "q", wp=1.68, wn=0.84)
sheet.inverter("MO2{}", "ql", "dummy", wp=1.68, wn=0.84, reason="balances the latch load")
sheet.wire("CWQ", "q", "20f")

sheet.write("comparator.sch", "Quantizer and clock buffer")
