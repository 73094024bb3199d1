# Testbench sources netlisted at 3 V

The first netlist of benches/rcdsm_tb.sch gave the supply, the sensor sources, the clock and the reset the value 3, which is the default of the kit's vsource symbol, instead of their expressions in `{vdd}`.

## Cause

The braces in the value attributes were written with two backslashes (`\\{vdd\\}`). In an xschem file a brace inside a property needs one backslash, so the doubled one ended the property early and xschem fell back to the symbol's template.

## Fix

The braces are escaped with one backslash (`\{vdd\}`), and the netlist now reads `pwl(0 0 1u {vdd})`, `{vdd/2 + 0.0625}` and the clock and reset as in the system bench.
