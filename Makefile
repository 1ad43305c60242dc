# timbre-exg: build, benches and the test command
#
#   make tt         every bench once at the typical corner (signoff sim), then
#                   the misses and the pending list
#   make test       Tcl tests, logic reset test, layout rules, then signoff
#                   run on every configuration in signoff/, then the pending list
#   make crossings  block and AC benches at the range crossings, outside CI
#   make mismatch   300 samples of cmrr_ac, inject and ac at tt, outside CI
#   make records    long ECG-like records on the model, outside CI
#   make flow       tm_ctrl through the stock OpenROAD flow
#   make datasheet  figures table and curves from the last signoff run
#
# One ngspice thread a run; signoff runs the benches.

SHELL      := /bin/bash
BUILD      := build
IVERILOG   ?= iverilog
VVP        ?= vvp
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BENCHES    := ac ota_ol noise cmrr loop startup supply inject tran ecg ecg_fast \
              leakage prcorner bias_op tmsw recover cm5mv overload cmstep
DRAWN      := ota cmfb bias tmsw capnet
CONFIGS    := $(wildcard signoff/*.toml)
RUNS       := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFF_J  ?=

.PHONY: all logic netlists layout extracted rules tt test tcltest rtltest signoff \
        pending crossings mismatch pictures clean model records flow datasheet

all: logic netlists layout extracted model

logic: $(BUILD)/tm_ctrl_cosim.vvp $(BUILD)/tm_ctrl_tb.vvp $(BUILD)/tm_ctrl_check.vvp

$(BUILD)/tm_ctrl_cosim.vvp: rtl/tm_ctrl.sv rtl/tm_ctrl_cosim.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tm_ctrl_cosim -o $@ $^

$(BUILD)/tm_ctrl_tb.vvp: rtl/tm_ctrl.sv tests/rtl/tm_ctrl_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tm_ctrl_tb -o $@ $^

$(BUILD)/tm_ctrl_check.vvp: rtl/tm_ctrl.sv tests/rtl/tm_ctrl_check.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tm_ctrl_check -o $@ $^

# The capacitor network, the loop bench's wiring, the supply ramp and the
# ECG records are typed out by their generators; check that the committed
# files are their output.
netlists:
	@mkdir -p $(BUILD)
	cp ip/capnet_gen.tcl $(BUILD)/capnet_gen.tcl
	cd $(BUILD) && tclsh capnet_gen.tcl
	cmp $(BUILD)/capnet.spice ip/capnet.spice
	tclsh benches/loop_wiring.tcl $(BUILD)/afe_loop.inc
	cmp $(BUILD)/afe_loop.inc benches/inc/afe_loop.inc
	tclsh benches/supply_ramp.tcl $(BUILD)/supply_ramp.inc
	cmp $(BUILD)/supply_ramp.inc benches/inc/supply_ramp.inc
	tclsh benches/ecg_record.tcl $(BUILD)/ecg_record.pwl
	cmp $(BUILD)/ecg_record.pwl tests/cases/ecg_record.pwl
	tclsh benches/ecg_record_fast.tcl $(BUILD)/ecg_record_fast.pwl
	cmp $(BUILD)/ecg_record_fast.pwl tests/cases/ecg_record_fast.pwl

# Magic waits on its console after an error, hence the time-out and </dev/null.
layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	LAYOUT_DIR=$(abspath $(BUILD)/layout) timeout 600 magic -dnull -noconsole \
	    -rcfile $(MAGICRC) $< </dev/null

# The macro's benches take the OTA's extraction with its parallel fingers
# merged (layout/merge_fingers.tcl says why).
extracted: $(BUILD)/extracted/ota_merged.spice

$(BUILD)/extracted/ota_merged.spice: $(BUILD)/layout/ota.gds layout/merge_fingers.tcl
	signoff extract signoff/ota.toml ota
	tclsh layout/merge_fingers.tcl $(BUILD)/extracted/ota.spice $@

# OpenVAF builds for the local CPU unless told otherwise.
model: $(BUILD)/model/timbre_channel.osdi

$(BUILD)/model/timbre_channel.osdi: model/timbre_channel.va
	@mkdir -p $(BUILD)/model
	openvaf --target_cpu generic $< -o $@

rules: layout
	$(PYTHON_EXE) layout/layout_rules.py $(DRAWN:%=$(BUILD)/layout/%.gds) \
	    > $(BUILD)/layout_rules.log; status=$$?; \
	    cat $(BUILD)/layout_rules.log; exit $$status

pictures: layout
	for cell in $(DRAWN); do \
	    $(PYTHON_EXE) layout/png.py $$cell doc/$$cell.png || exit 1; \
	done

# Every bench runs, a miss or a failed run included; the misses and the
# pending list close the output, and the target then fails. SIGNOFF_J bounds
# the cores of each signoff command here too.
TT_BENCHES := $(BENCHES) shortmode pair_op settle_sw ota_noise model tmreset logic flow

tt: all
	@mkdir -p $(BUILD)/tt; rm -f $(BUILD)/tt/*.log; set -o pipefail; missed=""; \
	for b in $(TT_BENCHES); do \
	    echo "== $$b"; \
	    TIMEFORMAT="cpu $$b: %U s user, %S s sys, %R s wall"; \
	    time signoff sim $(SIGNOFF_J) signoff/timbre.toml $$b --corner tt \
	        --out $(BUILD)/tt/$$b 2>&1 | tee $(BUILD)/tt/$$b.log; \
	    [ $$? -eq 0 ] || missed="$$missed $$b"; \
	done; \
	echo "== rows missed or not measured at tt"; \
	grep -h -E '^row [^,]+, (missed|not measured)' $(BUILD)/tt/*.log || echo "none"; \
	echo "== benches that exited non-zero:$${missed:- none}"; \
	echo "== signoff/pending"; cat signoff/pending; \
	[ -z "$$missed" ]

tcltest:
	tclsh tests/tcl/all.tcl

rtltest: $(BUILD)/tm_ctrl_tb.vvp $(BUILD)/tm_ctrl_check.vvp
	$(VVP) -n $(BUILD)/tm_ctrl_tb.vvp | tee $(BUILD)/tm_ctrl_tb.log
	grep -q '^failures = 0$$' $(BUILD)/tm_ctrl_tb.log
	$(VVP) -n $(BUILD)/tm_ctrl_check.vvp | tee $(BUILD)/tm_ctrl_check.log
	grep -q '^failures = 0$$' $(BUILD)/tm_ctrl_check.log

# The configurations run side by side, each with its own log; every exit
# status is checked once all have ended. timbre starts first, as the longest.
# SIGNOFF_J (for example -j 2) bounds each run's cores.
SIGNOFF_LOGS := $(BUILD)/signoff_logs
RUN_ORDER    := $(filter %/timbre.toml,$(RUNS)) $(filter-out %/timbre.toml,$(RUNS))

signoff: all
	@mkdir -p $(SIGNOFF_LOGS); jobs=""; \
	for c in $(RUN_ORDER); do \
	    name=$$(basename $$c .toml); \
	    ( TIMEFORMAT="cpu signoff/$$name.toml: %U s user, %S s sys, %R s wall"; \
	      time signoff run $(SIGNOFF_J) $$c ) > $(SIGNOFF_LOGS)/$$name.log 2>&1 & \
	    jobs="$$jobs $$!:$$name"; \
	    echo "== signoff run $$c started"; \
	done; \
	failed=""; \
	for job in $$jobs; do \
	    name=$${job#*:}; \
	    wait $${job%%:*}; status=$$?; \
	    echo "== signoff run signoff/$$name.toml, exit $$status"; \
	    cat $(SIGNOFF_LOGS)/$$name.log; \
	    [ $$status -eq 0 ] || failed="$$failed $$name"; \
	done; \
	[ -z "$$failed" ] || { echo "== signoff failed:$$failed"; exit 1; }

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: tcltest rtltest rules signoff pending

# Studies outside CI: their results are recorded in doc/.
crossings: all
	tclsh studies/crossings.tcl studies/timbre_crossings.toml doc/crossings.rst

# A sample whose run fails makes signoff sim exit non-zero; the record is
# written all the same, with that sample listed, and the target then fails.
# The CMRR comes from the AC bench cmrr_ac; the transient cmrr bench keeps
# CI's 30 samples.
MISMATCH_BENCHES := cmrr_ac inject ac

mismatch: all
	signoff sim studies/timbre_mismatch.toml $(MISMATCH_BENCHES) --corner tt \
	    --samples 300 --seed 1 --out $(BUILD)/mismatch; status=$$?; \
	    tclsh studies/mismatch_report.tcl studies/timbre_mismatch.toml \
	        $(BUILD)/mismatch doc/mismatch.rst "$(MISMATCH_BENCHES)" || exit 1; \
	    exit $$status

# The record is written even when a fit or a run fails; the target then fails.
records: all
	tclsh model/model_records.tcl doc/records.rst

# The table and the curves read the last run of signoff/timbre.toml.
SPEC := $(BUILD)/signoff/timbre/spec

datasheet:
	tclsh doc/datasheet_table.tcl $(SPEC)/values.csv doc/figures.rst \
	    "signoff run signoff/timbre.toml of $$(date -r $(SPEC)/values.csv +%F)" \
	    signoff/timbre.limits.toml signoff/timbre.toml
	gnuplot -e "spec='$(SPEC)'; out='doc'" doc/curves.gp

clean:
	rm -rf $(BUILD)

# tm_ctrl through the kit's OpenROAD flow, in build/flow/
flow:
	flow/run_flow.sh
