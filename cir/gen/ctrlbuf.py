#!/usr/bin/env python3
# Control output buffers schematic

from sheet import Sheet

BUFFERS = [("rst_n", "rst_n_logic"), ("d_c0", "c0"), ("d_c1", "c1"), ("d_c2", "c2"), ("d_c3", "c3"),
           ("d_c4", "c4"), ("d_eoc", "eoc"), ("d_fail", "cal_fail"), ("d_osc_en", "osc_en"),
           ("d_lf_reset", "lf_reset")]

sheet = Sheet("ctrlbuf.py")
sheet.port("inout", "vdd", "vss")
sheet.port("in", *[source for source, target in BUFFERS])
sheet.port("out", *[target for source, target in BUFFERS])

# Place each buffer with its wire estimate
for k, (source, target) in enumerate(BUFFERS):
    y = 400 * k
    middle = "mid_" + target
    sheet.text("buffer " + target, 0, y - 80)
    sheet.inverter("M{}%da" % k, source, middle, at=(0, y),
                   reason="minimum input stage, one small gate load on the bridge")
    sheet.inverter("M{}%db" % k, middle, target, wp=2, wn=1, at=(600, y),
                   reason="drives three bank decoders, a pin and its wire in under 1 ns")
    sheet.wire("Cw%d" % k, target, "30f", at=(1200, y + 75))

sheet.write("ctrlbuf.sch")
