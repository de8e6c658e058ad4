# Gisvane: make chain runs the whole amplifier at typical, make test is what CI runs

VENV := build/venv
SIGNOFF := signoff/gisvane.toml
export TMPDIR := /tmp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: chain test venv pytest logic netlist signoff

chain: venv
	signoff sim $(SIGNOFF) chain --corner typ --samples 0

test: venv pytest logic netlist signoff

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

pytest:
	python3 -m pytest tests -q

# decoder testbench in Icarus, and the committed netlist against a fresh synthesis
logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/gain_ctrl_tb tests/cases/gain_ctrl_tb.sv rtl/gain_ctrl.sv
	vvp -n build/logic/gain_ctrl_tb

netlist:
	yosys -q -c scripts/gain_ctrl.tcl
	git diff --exit-code circuits/gain_ctrl.spice

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(SIGNOFF)
