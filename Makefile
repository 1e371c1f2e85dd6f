# Grisel: build, tests and sign-off

CONFIG := signoff/grisel.toml
IVERILOG ?= iverilog
COSIM := build/cosim/alr_bench.vvp

.PHONY: all deps test main signoff sim layout layout-png crossings flow datasheet model-span light-sweep scenes clean

all: $(COSIM) layout

# Debian packages that the scripts call; ngspice, Icarus and signoff come with the machine
deps:
	@command -v tclsh >/dev/null || (apt-get update && apt-get install -y tcl)
	@for tool in ngspice $(IVERILOG) magic signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }

$(COSIM): rtl/alr_ctrl.sv benches/cosim/alr_bench.sv | deps
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ rtl/alr_ctrl.sv benches/cosim/alr_bench.sv

test: deps all
	tclsh scripts/run_tests.tcl

# Whole circuit at the typical corner, with the code trajectory and held values
main: deps all
	signoff sim $(CONFIG) system_tt --corner tt
	@grep -h -E "^(alr frame|final_code|held channel|Accepted timepoints|Total analysis time)" \
	    build/signoff/grisel.sim.system_tt/spec/system_tt/tt/run.log

signoff: deps all
	signoff run $(CONFIG)

# Sample core, hold reset, follower and comparator layouts from the kit's device generators
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: | deps
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/sample_core.tcl </dev/null
	@test -s build/layout/sample_core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/hold_reset.tcl </dev/null
	@test -s build/layout/hold_reset.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/sf_buffer.tcl </dev/null
	@test -s build/layout/sf_buffer.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/comparator.tcl </dev/null
	@test -s build/layout/comparator.gds

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/sample_core.gds doc/sample_core_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/hold_reset.gds doc/hold_reset_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/sf_buffer.gds doc/sf_buffer_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/comparator.gds doc/comparator_layout.png

# One bench at one corner: make sim BENCH=linearity CORNER=ss_cold
sim: deps all
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# Each block's shortest bench at the crossing corners, recorded in doc/crossings.rst (not in CI)
crossings: deps all
	tclsh scripts/crossings.tcl config
	-signoff run build/crossings/crossings.toml
	tclsh scripts/crossings.tcl record

# Held value over the span in 1 mV steps on the model, recorded in doc/model_span.rst (not in CI)
model-span: deps all
	tclsh scripts/model_span.tcl

# Controller through the stock OpenROAD flow, output under build/flow
flow: | deps
	tclsh flow/flow.tcl

# Datasheet plots in doc/ from a finished run: make datasheet RUN=build/signoff/grisel
RUN ?= build/signoff/grisel

datasheet:
	@command -v tclsh >/dev/null || (apt-get update && apt-get install -y tcl)
	@command -v gnuplot >/dev/null || (apt-get update && apt-get install -y gnuplot-nox)
	tclsh scripts/datasheet_plots.tcl $(RUN)
# Code at rest against light at the three corners' thresholds, on the model (not in CI)
LOGIC_MODEL := rtl/alr_ctrl.sv model/channel.sv benches/logic/logic_rig.sv

light-sweep:
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -o build/logic/light_sweep.vvp $(LOGIC_MODEL) benches/logic/records.sv
	vvp -n build/logic/light_sweep.vvp > build/logic/light_sweep.log
	tclsh benches/logic/records.tcl sweep build/logic/light_sweep.log doc/light_sweep.rst doc/light_sweep.png

# Twenty random scenes on mismatched dies at the three corners, on the model (not in CI)
scenes:
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -Precords.SCENES=1 -o build/logic/scenes.vvp $(LOGIC_MODEL) benches/logic/records.sv
	vvp -n build/logic/scenes.vvp > build/logic/scenes.log
	tclsh benches/logic/records.tcl scenes build/logic/scenes.log doc/scenes.rst

clean:
	rm -rf build spec
