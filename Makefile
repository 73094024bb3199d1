# tailored-rc-deltasigma build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard cir/*.sch)))
COMPOSITES := $(basename $(notdir $(wildcard cir/*.spice)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice) $(COMPOSITES:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/modulator.toml

.PHONY: all netlist testbench pins rtl model model-step layout extract typ test crossed plots oscsweep spectrum $(SPECTRUM_CORNERS:%=spectrum-%) modelplots clean
all: netlist testbench pins rtl model layout extract

netlist: $(NETLISTS)

# Netlist one leaf cell at a time, because xschem runs started together can fail
build/netlist/%.spice: cir/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

# A leaf's symbol sets the port order of its netlisted .subckt line
LEAF_SYMBOLS := $(wildcard $(LEAVES:%=cir/%.sym))
$(LEAF_SYMBOLS:cir/%.sym=build/netlist/%.spice): build/netlist/%.spice: cir/%.sym

# The integrators carry their own copy of the ota subcircuit
build/netlist/int1.spice build/netlist/int2.spice: cir/ota.sch cir/ota.sym

build/netlist/%.spice: cir/%.spice
	@mkdir -p build/netlist
	cp $< $@

# Netlist the testbench that places rcdsm from its symbol, after the leaf cells
TESTBENCH := build/testbench/rcdsm_tb.spice

testbench: $(TESTBENCH)

$(TESTBENCH): benches/rcdsm_tb.sch cir/rcdsm.sym | $(NETLISTS)
	@mkdir -p build/testbench $(HOME)/.xschem
	@echo "netlisting rcdsm_tb"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/testbench $< >build/testbench/rcdsm_tb.log 2>&1
	@test -s $@ || { cat build/testbench/rcdsm_tb.log; exit 1; }

# Check the symbols' pins and the testbench's rcdsm instance against the netlisted ports
pins: $(NETLISTS) $(TESTBENCH)
	python3 integration/check_pins.py cir build/netlist $(TESTBENCH)

# Compile the controller for co-simulation
rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s cal_ctrl_cosim -o $@ $^

# Build the modulator model in Verilator for the benches, and check that it compiles in Icarus
MODEL_SOURCES := model/relax_osc.sv model/rcdsm_loop.sv model/modulator_tb.sv rtl/cal_ctrl.sv
VERILATOR_FLAGS := --binary --timing -O3 -j 2 -Wno-fatal -Wno-ZERODLY -Wno-WIDTHTRUNC -Wno-WIDTHEXPAND

model: build/model/Vmodulator_tb build/model/modulator_tb.vvp

build/model/Vmodulator_tb: $(MODEL_SOURCES)
	@mkdir -p build/model
	@echo "building the model"
	@verilator $(VERILATOR_FLAGS) --top-module modulator_tb -Mdir build/model/obj $(MODEL_SOURCES) \
		>build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }
	cp build/model/obj/Vmodulator_tb $@

build/model/modulator_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -Wall -s modulator_tb -o $@ $(MODEL_SOURCES)

# Show that halving the model's integration step moves its SNDR by less than 0.5 dB
model-step: build/model/Vmodulator_tb
	python3 model/step_check.py

# Draw int1 in Magic from the kit's device generators
layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.tcl
	@mkdir -p build/layout
	@echo "drawing int1"
	@rm -f $@
	@cd build/layout && INT1_GDS=int1.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../layout/int1.tcl </dev/null >int1.log 2>&1 || { cat int1.log; exit 1; }
	@grep -q "int1 layout: wrote" build/layout/int1.log || { cat build/layout/int1.log; exit 1; }
	@test -s $@ || { cat build/layout/int1.log; exit 1; }

# Extract int1 and fold its parallel fingers
# The layout splits every wide device into fingers, and each finger would cost the benches one
# more model evaluation, so identical parallel units are folded into one instance with m and mult.
# The metal4 to metal3 overlap under the MIM top plates (84.03 aF/um2 in the kit's Magic rules)
# is taken out as well, because the top plate shields it and the MIM model already holds it.
MIM_SHIELDED_OVERLAP := 84.03

extract: build/extracted/int1_merged.spice

build/extracted/int1_merged.spice: build/layout/int1.gds build/netlist/int1.spice build/netlist/ota.spice layout/merge_parallel.py
	@echo "extracting int1"
	@rm -f build/extracted/int1.spice $@
	@signoff extract signoff/int1.toml int1 >build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	@test -s build/extracted/int1.spice || { cat build/layout/extract.log; exit 1; }
	python3 layout/merge_parallel.py build/extracted/int1.spice $@ $(MIM_SHIELDED_OVERLAP)

# Calibrate and convert at the typical corner
# signoff keeps a bench's output in its run folder until the bench ends, so follow that log to show
# the search and the conversion as they run.
TYP_DIR := build/signoff/modulator.sim.system/spec/system/tt

typ: all
	@rm -rf build/signoff/modulator.sim.system
	@echo "typ: calibrating and converting at tt, 35 to 55 minutes of one core"
	@signoff sim $(CONFIG) system --corner tt >build/typ.log 2>&1 & pid=$$!; \
	while [ ! -f $(TYP_DIR)/command.log ] && kill -0 $$pid 2>/dev/null; do sleep 1; done; \
	tail --pid=$$pid -n +1 -f $(TYP_DIR)/command.log 2>/dev/null; \
	wait $$pid; status=$$?; cat build/typ.log; exit $$status

test: all
	python3 -m pytest -q tests

# Run the block benches at the crossed corners, outside CI, and record them in doc/crossed.md
crossed: all
	python3 crossed/run.py

# Datasheet plots, outside CI
# plots redraws every picture from the data recorded in doc/. oscsweep and spectrum simulate the
# transistors again and rewrite that data, and spectrum keeps its record even when the run fails.
# modelplots runs the model again.
plots:
	python3 plots/calibration.py
	python3 plots/oscillator.py
	python3 plots/spectrum.py
	python3 plots/model.py

oscsweep: all
	python3 plots/oscsweep.py
	python3 plots/oscillator.py

# Simulate the spectrum bench at each corner, the three side by side, and record each corner in doc/
# even when its run fails
SPECTRUM_CORNERS := tt ss_cold ff_hot
SPECTRUM_CYCLES ?= 8192

spectrum: all
	$(MAKE) -j 3 $(SPECTRUM_CORNERS:%=spectrum-%)

$(SPECTRUM_CORNERS:%=spectrum-%): spectrum-%: all
	@rm -rf build/plots/spectrum_$*
	@mkdir -p build/plots
	@git describe --always --dirty >build/plots/spectrum_$*.commit
	@echo "SPECTRUM_CYCLES=$(SPECTRUM_CYCLES) signoff sim plots/plots.toml spectrum --corner $*" >build/plots/spectrum_$*.command
	-SPECTRUM_CYCLES=$(SPECTRUM_CYCLES) /usr/bin/time -v signoff sim plots/plots.toml spectrum --corner $* --out build/plots/spectrum_$* >build/plots/spectrum_$*.log 2>&1
	python3 plots/spectrum.py build/plots/spectrum_$*.log

modelplots: all
	@rm -rf build/plots/model
	@mkdir -p build/plots
	@git describe --always --dirty >build/plots/model.commit
	signoff sim plots/plots.toml model --corner tt --out build/plots/model
	python3 plots/model.py build/plots/model

clean:
	rm -rf build spec
