# Gisvane: make chain runs the whole amplifier at typical, make test is what CI runs

VENV := build/venv
SIGNOFF := signoff/gisvane.toml
export TMPDIR := /tmp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: chain test venv pytest logic netlist cosim signoff

chain: venv
	signoff sim $(SIGNOFF) chain --corner typ --samples 0

# The unit tests run on one core beside the rest, and their log is printed at the end.
test: venv extract
	mkdir -p build
	python3 -m pytest tests -q > build/pytest.log 2>&1 & tests=$$!; \
	status=0; $(MAKE) logic netlist cosim signoff || status=1; \
	wait $$tests || { echo "unit tests failed"; status=1; }; \
	cat build/pytest.log; exit $$status

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

pytest:
	python3 -m pytest tests -q

# decoder testbench in Icarus, and the committed netlists against a fresh
# synthesis, the control netlist then run on the kit's cell models in the control bench
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/gain_ctrl_tb tests/cases/gain_ctrl_tb.sv rtl/gain_ctrl.sv
	vvp -n build/logic/gain_ctrl_tb

netlist:
	yosys -q -c scripts/gain_ctrl.tcl
	git diff --exit-code circuits/gain_ctrl.spice circuits/control.spice circuits/control_static.spice
	iverilog -g2012 -o build/control_static/view_tb tests/cases/control_static_tb.sv rtl/control.sv \
		rtl/sequencer.sv rtl/gain_ctrl.sv build/control_static/control_static.v \
		-l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v > build/control_static/view_build.log 2>&1 \
		|| { cat build/control_static/view_build.log; exit 1; }
	vvp -n build/control_static/view_tb > build/control_static/view_tb.log
	tail -n 1 build/control_static/view_tb.log
	grep -q -x "checks 32 failed 0" build/control_static/view_tb.log
	iverilog -g2012 -DGATE_LEVEL -o build/control/gate_tb tests/cases/sequencer_tb.sv build/control/control.v \
		-l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v > build/control/gate_build.log 2>&1 \
		|| { cat build/control/gate_build.log; exit 1; }
	vvp -n build/control/gate_tb > build/control/gate_tb.log
	tail -n 1 build/control/gate_tb.log
	grep -q -x "checks [0-9]* failed 0" build/control/gate_tb.log

# the synthesised control netlist on the kit's cell models, compiled for ngspice's
# d_cosim (Icarus), which the burst deck (in the model bench) and the standby bench
# run beside the analog circuit
cosim:
	test -f build/control/control.v || yosys -q -c scripts/gain_ctrl.tcl
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/control -s control_cosim benches/control_cosim.v build/control/control.v \
		$(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v > build/cosim/build.log 2>&1 \
		|| { cat build/cosim/build.log; exit 1; }

# core layout and its wiring netlist, and the picture of it
.PHONY: layout extract layout_picture
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/core.py

# Magic's netlist of the core, with its RF fingers joined into the schematic's devices
extract: layout
	signoff extract signoff/core.toml core
	python3 layout/rf_devices.py build/extracted/core.spice build/extracted/core_rf.spice \
		build/gds/core_inner_wiring.txt

layout_picture: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/plot.py

# The core's own run starts beside the whole circuit's, at the same priority: its
# runs are short, and at low priority they waited behind the whole circuit's.
signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	mkdir -p build
	signoff run signoff/core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	status=0; signoff run $(SIGNOFF) || status=1; \
	wait $$core || status=1; \
	cat build/signoff_core.log; \
	exit $$status

# design runs outside CI: the supply tone by path, and the crossings of the
# specification's ranges, each in its own folder under build/
.PHONY: supply_split crossings max_input
CROSSINGS := fast_hot_low,fast_hot_high,slow_passives_fast,fast_passives_slow
COUPLING := typ_k05,typ_k07,slow_hot_k05,slow_hot_k07,slow_cold_k05,slow_cold_k07,fast_cold_k05,fast_cold_k07,typ,slow_hot,slow_cold,fast_cold

supply_split: venv extract
	signoff sim benches/design.toml supply_split --corner slow_cold --samples 0 --out build/supply_split

# the compression bench with slow transistors at 1.32 V and -20 C, beyond the sign-off corners
max_input: venv extract
	signoff sim benches/design.toml compression --corner slow_cold_high --samples 0 --out build/max_input

# signoff sim judges the typical-only rows at these corners too and exits 1, so
# the second run goes whatever the first returns, and the recipe fails if either did
crossings: venv extract
	status=0; \
	signoff sim benches/design.toml sparam compression supply_tone startup startup_late loop chain standby \
		--corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings || status=1; \
	signoff sim benches/design.toml sparam compression supply_tone \
		--corner $(COUPLING) --samples 0 -j 3 --out build/crossings_k || status=1; \
	python3 doc/k_table.py build/crossings_k build/crossings_k > build/k_table.rst \
		&& cp build/k_table.rst doc/k_table.rst || status=1; \
	exit $$status

# the chip model at typical: its parameters for the logic bench, then the
# records too long for CI (AM-AM and AM-PM at every code, sidebands against
# tone frequency), checked at transistor points (the supply tone at 1, 10 and 50 MHz)
.PHONY: model_params records touchstone plots
MODEL_RUN := build/model_typ/spec/model/typ
TONE_RUNS := build/records/supply_tone/spec

model_params: venv extract
	signoff sim $(SIGNOFF) model --corner typ --samples 0 --out build/model_typ
	cp $(MODEL_RUN)/model.params model/params_typ.txt
	cp $(MODEL_RUN)/model.expected model/expected_typ.txt

records: model_params
	signoff sim benches/design.toml supply_tone supply_tone_1mhz supply_tone_50mhz \
		--corner typ --samples 0 -j 2 --out build/records/supply_tone
	python3 scripts/model_records.py model/params_typ.txt $(MODEL_RUN)/command.log \
		$(TONE_RUNS)/supply_tone_1mhz/typ/command.log $(TONE_RUNS)/supply_tone/typ/post.log \
		$(TONE_RUNS)/supply_tone_50mhz/typ/command.log build/records

# S-parameters of every gain code at the four corners, as Touchstone files in build/touchstone
touchstone: venv extract
	bash scripts/touchstone.sh

# one burst at typical from the model bench's burst deck, for the datasheet. signoff sim
# exits 1 on the missed burst rows of signoff/pending, so the plot goes on from the run's
# files, and fails if the deck left none.
.PHONY: burst_plot
burst_plot: venv extract cosim
	signoff sim $(SIGNOFF) model --corner typ --samples 0 --out build/burst_plot || true
	python3 doc/burst_plot.py build/burst_plot/spec/model/typ/burst doc/burst_typ.png "typ, transistors, core extracted"

# the datasheet's curves, from the runs above
plots: records touchstone
	python3 doc/plots.py build/touchstone build/records doc
