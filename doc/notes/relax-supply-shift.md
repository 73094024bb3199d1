# relax: supply shift from the drive switches

The first oscillator built with the real int1 and bias gave a shift of 1.19% in the supply bench at tt (limit 1%). The same relax on the ideal stand-in integrator gave 0.85%, so most of the shift came from relax itself.

Two causes were found. The on-resistance of the drive transmission gates at mid-rail adds to the 27.5 kOhm drive path (ladder plus R_in) and falls as vdd rises, which raised the drive current at 1.98 V. The gates of the wider switches were also driven by small gates, so their turn-on time changed with vdd.

The drive switches were made four times wider (nfet_01v8_lvt W=40, pfet_01v8_lvt W=80) and given their own inverter chain (final stage W=12/24). The stand-in shift fell to 0.48% and the supply bench at tt gave 0.66%. What remains is mainly the change of comparator delay with vdd.
