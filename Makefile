XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

VIN ?= 0.2113
CORNER ?= tt_1v20_27
SEEDS ?= 40
JOBS ?= 2
PARAMS ?= tests/cases/model_ideal.params
export JOBS
LAYOUTS := build/layout/seg_caps.gds build/layout/step_caps.gds
MODEL_RUN := build/model/model_run.vvp

.PHONY: all netlists rtl layout convert sweep crossings levels mc array snr flow plots test unit tcltest signoff clean

all: netlists rtl layout

# NETLISTS
netlists: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(@D) && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) $(CURDIR)/$<
	@test -s $@

# SEQUENCER
# The d_cosim instance loads this file by name, without an ending.
rtl: build/rtl/measeg_seq_cosim $(MODEL_RUN)

build/rtl/measeg_seq_cosim: rtl/measeg_seq.sv rtl/measeg_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# MODEL
$(MODEL_RUN): rtl/measeg_seq.sv rtl/measeg_model.sv benches/model_run.sv benches/seq_model.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I benches -s model_run -o $@ $(filter %.sv,$^)

# USER TARGETS
convert:
	@tclsh tcl/convert.tcl -check "$(VIN)" "$(CORNER)"
	@$(MAKE) --no-print-directory all
	@tclsh tcl/convert.tcl "$(VIN)" "$(CORNER)"

sweep: all
	@tclsh tcl/sweep.tcl

crossings: all
	@tclsh tcl/crossings.tcl

mc: all
	@tclsh tcl/mc.tcl "$(SEEDS)"

levels: all
	@tclsh tcl/leveltable.tcl "$(CORNER)"

# DATASHEET CURVES
# doc/plots.py needs matplotlib, which CI does not install.
PLOT_PARAMS := build/levels/ss_1v08_m40/spec/model_levels/ss_1v08_m40/model.params

plots: all $(MODEL_RUN)
	@mkdir -p build/plots
	signoff sim signoff/measeg.toml comp_step --corner tt_1v20_27 -j 1 --out build/plots/comp_step
	python3 doc/plots.py resolve build/plots/comp_step/spec/comp_step/tt_1v20_27 doc/comp_resolve.png
	tclsh tcl/leveltable.tcl ss_1v08_m40 > build/plots/levels_ss_1v08_m40.txt
	python3 doc/plots.py levels build/plots/levels_ss_1v08_m40.txt doc/level_error.png
	tclsh tcl/snr_curve.tcl -params $(PLOT_PARAMS)
	python3 doc/plots.py snr build/plots/snr_curve.txt doc/snr_level.png

snr: $(MODEL_RUN)
	@tclsh tcl/snr.tcl -params "$(PARAMS)"

# ARRAYS
# Draws both arrays into build/layout, which the sign-off configurations name as their
# layouts, then checks and extracts them in build/array and prints their ratios.
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/arrays.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/arrays.tcl > build/layout/draw.log 2>&1 || { cat build/layout/draw.log >&2; exit 1; }
	@test -s build/layout/seg_caps.gds && test -s build/layout/step_caps.gds

array: build/xschem/seg_caps.spice build/xschem/step_caps.spice
	tclsh layout/flow.tcl
	signoff sim signoff/seg_caps.toml seg_ratio --corner $(CORNER) -j 1 --out build/array/seg_ratio
	signoff sim signoff/step_caps.toml step_ratio --corner $(CORNER) -j 1 --out build/array/step_ratio

# SEQUENCER FLOW
flow:
	bash benches/logic_flow.sh

# TESTS
unit: all
	@mkdir -p build/unit
	iverilog -g2012 -o build/unit/seq_tb rtl/measeg_seq.sv rtl/measeg_seq_cosim.sv tests/seq_tb.sv
	vvp -n build/unit/seq_tb

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

tcltest:
	tclsh tests/all.tcl

test: unit tcltest signoff

clean:
	rm -rf build
