# A symbol sets the port order of its netlisted cell

A trial symbol of the comparator, drawn with its pins in another order than the schematic's, changed the comparator's netlist. The .subckt line came out as `q vss vdd inp inn clk clkb en` while the `*.PININFO` line below it kept the schematic's order `vdd vss inp inn clk clkb q en`. Every hand-written instance of the comparator (rcdsm.spice and the benches) connects by position, so it would have been wired wrongly without any error.

## Cause

When a symbol lies beside the schematic, xschem 3.4.7 writes the .subckt line of a cell netlisted with `top_is_subckt` in the order of the symbol's pins. Only `*.PININFO` follows the schematic's pins.

## Fix

Every symbol in cir/ lists its pins in the order of its schematic's pins, and each leaf's netlist now depends on its symbol in the Makefile. `make all` checks every symbol against both the .subckt line and `*.PININFO` of its netlist (integration/check_pins.py), so a symbol that reorders the ports fails the build. The netlists of all leaf cells were byte-identical before and after the symbols were added.
