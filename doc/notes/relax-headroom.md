# relax: input headroom of the lower threshold at ss_cold

With thresholds of about 0.49 V differential the lower tap and the falling output meet near 0.36 vdd, which is 0.59 V at ss_cold (1.62 V, -40 C). A device check at ss_cold gave 0.64 V of gate-source voltage for an nfet_01v8_lvt at the pair current and 0.93 V for a pfet_01v8_lvt, so neither an NMOS nor a PMOS pair can compare at that level with a working tail.

The comparator therefore compares the upper signals (outp against tp, or tp against outn) on an NMOS pair directly and the lower signals through two lvt PMOS source followers that lift them by about 0.6 V into the range of a second NMOS pair. Each follower sits in its own well with the body tied to the source, so its gain stays close to one and the two pairs keep nearly equal transconductance.
