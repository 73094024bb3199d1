#!/usr/bin/env python3
# Bias generator schematic

from sheet import PFET_LVT, Sheet

UNIT_SOURCE = dict(w=22, l=2, nf=11, model=PFET_LVT)
UNIT_SOURCE_CASCODE = dict(w=22, l=0.5, nf=11, model=PFET_LVT)
UNIT_SINK = dict(w=22, l=2, nf=22)
UNIT_SINK_CASCODE = dict(w=22, l=0.5, nf=22)
FILTER_UNITS = 40

sheet = Sheet("bias.py")
sheet.port("inout", "vdd", "vss")
sheet.port("in", "vref", "rst_n", "osc_en")
sheet.port("out", "vcm", "ib_ota1", "ib_ota2", "ib_osc", "ib_relax", "vbp", "vbpc", "vbn", "vbnc")

# Close the V-to-I loop
sheet.pfet("MP1", "loop_s", "g", "vdd", "vdd", reason="dac unit source, 12.5 uA", **UNIT_SOURCE)
sheet.pfet("MP1C", "x", "pc", "loop_s", "vdd", reason="dac unit cascode", **UNIT_SOURCE_CASCODE)
sheet.series("RL", "x", "vss", 4, "4 R_u sets I_ref = vref / 40k")
sheet.mim("CG", "g", "vdd", 25, 25, 4, reason="loop compensation, referred to vdd")

# Place the loop amplifier
sheet.pfet("MA0", "tail", "g", "vdd", "vdd", 8, 2, 4, PFET_LVT, reason="4/11 of unit, 4.5 uA tail")
sheet.pfet("MA1", "n1", "vref", "tail", "tail", 4, 1, model=PFET_LVT, reason="own well, 0.5 V input common mode")
sheet.pfet("MA2", "n2", "x", "tail", "tail", 4, 1, model=PFET_LVT, reason="own well")
sheet.nfet("MA3", "n1", "n1", "vss", "vss", 1, 2)
sheet.nfet("MA4", "n2", "n2", "vss", "vss", 1, 2)
sheet.nfet("MA5", "pm", "n1", "vss", "vss", 1, 2)
sheet.nfet("MA6", "g", "n2", "vss", "vss", 1, 2, reason="output swing reaches the ff_hot gate level")
sheet.pfet("MA7", "pm", "pm", "vdd", "vdd", 2, 2, model=PFET_LVT)
sheet.pfet("MA8", "g", "pm", "vdd", "vdd", 2, 2, model=PFET_LVT)

# Build the NMOS gate reference
sheet.pfet("MP2", "nref_s", "g", "vdd", "vdd", **UNIT_SOURCE)
sheet.pfet("MP2C", "nb", "pc", "nref_s", "vdd", **UNIT_SOURCE_CASCODE)
sheet.nfet("MN2C", "nb", "nc", "nref_m", "vss", reason="dac unit cascode, wide-swing diode", **UNIT_SINK_CASCODE)
sheet.nfet("MN2", "nref_m", "nb", "vss", "vss", reason="dac unit sink, 12.5 uA", **UNIT_SINK)

# Set the PMOS cascode gate two R_u below a source replica
sheet.pfet("MP3", "py", "py", "vdd", "vdd", reason="replica of unit source", **UNIT_SOURCE)
sheet.series("RP", "py", "pc", 2, "I_ref x 2 R_u = vref/2 of source headroom")
sheet.nfet("MN3", "pc", "nb", "vss", "vss", **UNIT_SINK)

# Set the NMOS cascode gate two R_u above a sink replica
sheet.pfet("MP4", "nc", "g", "vdd", "vdd", **UNIT_SOURCE)
sheet.series("RN", "nc", "nz", 2, "vref/2 of sink headroom")
sheet.nfet("MN4", "nz", "nz", "vss", "vss", reason="replica of unit sink", **UNIT_SINK)

# Mirror the outputs
# The oscillator currents are steered by osc_en.
for index, pin in enumerate(["ib_ota1", "ib_ota2", "ib_osc", "ib_relax"], 1):
    source = "o%d_s" % index
    steered = index > 2
    drain = "o%d_d" % index if steered else pin
    sheet.pfet("MO%d" % index, source, "g", "vdd", "vdd", **UNIT_SOURCE)
    sheet.pfet("MO%dC" % index, drain, "pc", source, "vdd", **UNIT_SOURCE_CASCODE)
    if steered:
        dump = "dump%d" % index
        sheet.pfet("MO%dS" % index, pin, "osc_en_b", drain, "vdd", 4, 0.35, model=PFET_LVT,
                   reason="steers to a dummy load while osc_en is low")
        sheet.pfet("MO%dD" % index, dump, "osc_en", drain, "vdd", 4, 0.35, model=PFET_LVT,
                   reason="keeps the mirror running, so the loop gate sees no step")
        sheet.nfet("MO%dL" % index, dump, dump, "vss", "vss", 3, 1,
                   reason="dummy diode near the receiving load voltage")
    sheet.wire("CW%d" % index, pin, "20f")

# Add start-up
sheet.pfet("MS1", "su", "nc", "vdd", "vdd", 0.42, 8, reason="weak, loses to MS2 once the NMOS cascode gate is up")
sheet.nfet("MS2", "su", "nc", "vss", "vss", 1, 0.5)
sheet.nfet("MS3", "g", "su", "vss", "vss", 0.42, 0.5, reason="pulls the loop gate down at power-up")
sheet.nfet("MS4", "pc", "su", "vss", "vss", 0.42, 0.5, reason="opens the cascodes at power-up")

# Invert the controls
sheet.pfet("MI1", "rst_b", "rst_n", "vdd", "vdd", 0.84, 0.15)
sheet.nfet("MI2", "rst_b", "rst_n", "vss", "vss", 0.42, 0.15)
sheet.pfet("MI3", "osc_en_b", "osc_en", "vdd", "vdd", 0.84, 0.15)
sheet.nfet("MI4", "osc_en_b", "osc_en", "vss", "vss", 0.42, 0.15)

# Filter the gates with a reset bypass
for inner, pin, ref in [("g", "vbp", "vdd"), ("pc", "vbpc", "vdd"), ("nb", "vbn", "vss"), ("nc", "vbnc", "vss")]:
    tag = pin[2:].upper()
    sheet.series("RF" + tag, inner, pin, FILTER_UNITS, "%d R_u, 30 kHz with the MIM below" % FILTER_UNITS)
    sheet.mim("CF" + tag, pin, ref, 25, 25, 10, reason="filter, referred to the rail the mirror is on")
    sheet.nfet("MF%sN" % tag, pin, "rst_b", inner, "vss", 1, 0.15, reason="fast-settle bypass while rst_n is low")
    sheet.pfet("MF%sP" % tag, pin, "rst_n", inner, "vdd", 1, 0.35, model=PFET_LVT)
    sheet.wire("CW" + pin.upper(), pin, "20f")

# Divide vdd for vcm
sheet.series("RCH", "vdd", "vcm", 8, "8 + 8 R_u, 11 uA")
sheet.series("RCL", "vcm", "vss", 8)
sheet.mim("CCH", "vcm", "vdd", 25, 25, 2, reason="split decoupling keeps vdd/2")
sheet.mim("CCL", "vcm", "vss", 25, 25, 2)
sheet.wire("CWCM", "vcm", "50f")

sheet.write("bias.sch", "Bias generator")
