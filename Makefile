# tailored-rc-deltasigma build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard cir/*.sch)))
COMPOSITES := $(basename $(notdir $(wildcard cir/*.spice)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice) $(COMPOSITES:%=build/netlist/%.spice)
CONFIG := signoff/modulator.toml

.PHONY: all netlist rtl typ test crossed clean
all: netlist rtl

netlist: $(NETLISTS)

# Netlist one leaf cell at a time, because xschem runs started together can fail
build/netlist/%.spice: cir/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

# The integrators carry their own copy of the ota subcircuit
build/netlist/int1.spice build/netlist/int2.spice: cir/ota.sch cir/ota.sym

build/netlist/%.spice: cir/%.spice
	@mkdir -p build/netlist
	cp $< $@

# Compile the controller for co-simulation
rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s cal_ctrl_cosim -o $@ $^

# Calibrate and convert at the typical corner
typ: all
	signoff sim $(CONFIG) system --corner tt

test: all
	python3 -m pytest -q tests

# Run the block benches at the crossed corners, outside CI, and record them in doc/crossed.md
crossed: all
	python3 crossed/run.py

clean:
	rm -rf build spec
