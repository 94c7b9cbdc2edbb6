XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists logic test main gated gm_unit linearity crossed step_check mismatch clean

all: netlists logic layout model

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and an undo store in memory when several start at once
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

LOGIC := logic/pohtra_ctrl.sv logic/pohtra_ctrl_cosim.sv

logic: build/logic/pohtra_ctrl.vvp build/logic/pohtra_ctrl_short.vvp build/logic/pohtra_ctrl_core.vvp

build/logic/pohtra_ctrl.vvp: $(LOGIC)
	@mkdir -p $(@D)
	iverilog -g2012 -s pohtra_ctrl_cosim -o $@ $(LOGIC)

# benches that start from a settled operating point wait 1.45 us instead of 20
build/logic/pohtra_ctrl_short.vvp: $(LOGIC)
	@mkdir -p $(@D)
	iverilog -g2012 -s pohtra_ctrl_cosim -P pohtra_ctrl_cosim.StartDelay=48 -o $@ $(LOGIC)

# the core's calibration bench starts from the core's own operating point and waits 16 clocks
build/logic/pohtra_ctrl_core.vvp: $(LOGIC)
	@mkdir -p $(@D)
	iverilog -g2012 -s pohtra_ctrl_cosim -P pohtra_ctrl_cosim.StartDelay=16 -o $@ $(LOGIC)

# whole channel at tt with the logic running, and the output spectrum of its record
main: all
	signoff sim signoff/pohtra.toml notch --corner tt --out build/main/run
	python3 -m pohtra.post depth build/main/run/spec/notch/tt notch.txt --plot build/main/notch_spectrum.png

# runs that no row names: gm of one unit against amplitude, and the notch gated one symbol in three
gm_unit: all
	signoff sim signoff/pohtra.toml gm_unit --out build/gm_unit

gated: all
	signoff sim signoff/pohtra.toml gated --corner tt --out build/gated

# depth and third harmonic of a 200 mV tone at code 15 and at the top code; a failed run does not stop the other
linearity: all
	-signoff sim signoff/pohtra.toml tone_200mv_code15 tone_200mv_top --corner tt --out build/linearity

# each block's shortest bench at the crossings of the ranges that the locked corners leave out
CROSSED := ss_cold_high_supply,ff_hot_low_supply,ss_hot_low_rc,ff_cold_high_rc
crossed: all
	signoff sim benches/crossed.toml startup centres stability passband depth_low --corner $(CROSSED) --out build/crossed

# depth_low with the step CI uses and with half of it, on the same netlists
step_check: all
	signoff sim signoff/pohtra.toml depth_low depth_low_fine --corner tt --out build/step_check

# the core's mismatch samples at the two extreme corners
mismatch: all
	signoff sim signoff/pohtra.toml depth_small --corner slow_cold,fast_hot --out build/mismatch

# the core drawn in Magic, and its picture for the docs
.PHONY: layout
layout:
	@mkdir -p build/layout
	rm -f build/layout/lms_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lms_core.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/lms_core.gds || { tail -20 build/layout/magic.log; exit 1; }
	$${PYTHON_EXE:-python3} layout/lms_core_png.py build/layout/lms_core.gds doc/lms_core_layout.png

# pohtra_ctrl through the stock OpenROAD flow on sky130hd, and its slack and route figures
.PHONY: flow
flow:
	python3 logic/run_flow.py build/flow

# the Verilog-A model of one channel, and its records too long for CI, from block runs at tt
.PHONY: model model_records model_frequency model_amplitude model_calibration model_parameters
model: build/model/pohtra_model.osdi

build/model/pohtra_model.osdi: model/pohtra_model.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# A failed record does not stop make, and a run that fails inside a record leaves its row without a depth.
model_frequency model_amplitude model_calibration: all
	@mkdir -p build/model
	-signoff sim model/records.toml $@ --corner tt --out build/model/$@

model_records: model_frequency model_amplitude model_calibration

# the parameters that depth_small gives the model beside each sample's own core, at the three corners
model_parameters: all
	signoff sim model/records.toml model_parameters --corner tt,slow_cold,fast_hot --out build/model/model_parameters

# the levels bias_gm hands the drawn core, for the core's own bench, at the three corners
.PHONY: core_bias
core_bias: all
	signoff sim model/records.toml core_bias --corner tt,slow_cold,fast_hot --out build/model/core_bias

# the datasheet's plots, from the run folders of a signoff run (RUN) and the model's frequency record
RUN ?= build/signoff/pohtra
CORNERS := tt slow_cold fast_hot
.PHONY: plots
plots:
	python3 -m pohtra.plots centres doc/centres.png $(foreach c,$(CORNERS),$(c)=$(RUN)/spec/centres/$(c))
	python3 -m pohtra.plots passband doc/passband.png $(foreach c,$(CORNERS),$(c)=$(RUN)/spec/passband/$(c))
	python3 -m pohtra.plots settling doc/settling_top_code.png tt=$(RUN)/spec/depth_top/tt/depth_top.txt
	python3 -m pohtra.post depth $(RUN)/spec/notch/tt notch.txt --plot doc/notch_spectrum_tt.png
	python3 -m pohtra.plots frequency doc/depth_frequency.png tt=build/model/depth_frequency.csv

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
