# timbre-exg: build, benches and the test command
#
#   make tt      every bench once at the typical corner (signoff sim)
#   make test    Tcl tests, logic reset test, then signoff run on every
#                configuration in signoff/, then the pending list
#
# One ngspice thread a run; signoff runs the benches.

SHELL    := /bin/bash
BUILD    := build
IVERILOG ?= iverilog
VVP      ?= vvp
BENCHES  := ac ota_ol noise cmrr loop startup supply inject tran ecg \
            leakage prcorner bias_op tmsw recover cm5mv
CONFIGS  := $(wildcard signoff/*.toml)
RUNS     := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic netlists tt test tcltest rtltest signoff pending clean

all: logic netlists

logic: $(BUILD)/tm_ctrl_cosim.vvp $(BUILD)/tm_ctrl_tb.vvp

$(BUILD)/tm_ctrl_cosim.vvp: rtl/tm_ctrl.sv rtl/tm_ctrl_cosim.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tm_ctrl_cosim -o $@ $^

$(BUILD)/tm_ctrl_tb.vvp: rtl/tm_ctrl.sv tests/rtl/tm_ctrl_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tm_ctrl_tb -o $@ $^

# The capacitor network is typed out by its generator; check that the
# committed netlist is the generator's output.
netlists:
	@mkdir -p $(BUILD)
	cp ip/capnet_gen.tcl $(BUILD)/capnet_gen.tcl
	cd $(BUILD) && tclsh capnet_gen.tcl
	cmp $(BUILD)/capnet.spice ip/capnet.spice

tt: logic
	@for b in $(BENCHES) pair_op settle_sw; do \
	    echo "== $$b"; \
	    TIMEFORMAT="cpu $$b: %U s user, %S s sys, %R s wall"; \
	    time signoff sim signoff/timbre.toml $$b --corner tt || exit 1; \
	done

tcltest:
	tclsh tests/tcl/all.tcl

rtltest: $(BUILD)/tm_ctrl_tb.vvp
	$(VVP) -n $< | tee $(BUILD)/tm_ctrl_tb.log
	grep -q '^failures = 0$$' $(BUILD)/tm_ctrl_tb.log

signoff: all
	@for c in $(RUNS); do \
	    echo "== signoff run $$c"; \
	    signoff run $$c || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: tcltest rtltest signoff pending

clean:
	rm -rf $(BUILD)
