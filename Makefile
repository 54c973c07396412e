PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build

export TMPDIR ?= /tmp

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all lane lane-cold model crossed sweep skew extract check test rtl layout layout-plot flow flow-figures pending clean

all: rtl

# lane at the typical corner
lane:
	signoff sim signoff/dq_slice.toml lane --corner tt

# lane at ss, 1.71 V and -40 C, outside CI; writes doc/lane_cold.md whatever the outcome
lane-cold:
	$(PYTHON) model/lane_cold.py

model:
	signoff sim signoff/dq_slice.toml model --corner tt

# every block's short bench at the crossed corners, outside CI
crossed: $(if $(wildcard layout/sampler_bank.tcl),extract)
	$(PYTHON) model/crossed.py

# 16 mismatch samples of the receive skew at tt, ss and ff, outside CI; writes model/skew_mismatch.txt
# on the extracted sampler bank once layout/sampler_bank.tcl draws it
skew: $(if $(wildcard layout/sampler_bank.tcl),extract)
	$(PYTHON) model/skew.py

# the drawn sampler bank, flat in the schematic's port order, into build/extracted/sampler_bank.spice
extract: layout
	signoff extract signoff/sampler_bank.toml sampler_bank
	@test -f $(BUILD)/extracted/sampler_bank.spice || \
	    { echo "signoff extract wrote no $(BUILD)/extracted/sampler_bank.spice" >&2; exit 1; }

# sampler bank layout, written under build/
layout: $(BUILD)/layout/sampler_bank.gds

$(BUILD)/layout/sampler_bank.gds: layout/sampler_bank.tcl
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler_bank.tcl < /dev/null > $(BUILD)/layout.log 2>&1
	@grep "^sampler_bank:" $(BUILD)/layout.log
	@test -s $@

layout-plot: $(BUILD)/layout/sampler_bank.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/plots/sampler_bank_layout.png

# 10^4 random first bursts per step and corner, outside CI; writes doc/sweep.md
sweep:
	$(PYTHON) model/sweep.py

rtl: $(BUILD)/rtl/slice.vvp

$(BUILD)/rtl/slice.vvp: $(wildcard rtl/*.sv)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $^

# the logic through the stock OpenROAD flow in $(FLOW_HOME), under build/flow
# a second caller waits on the lock and then finds the stamp up to date
FLOW_CORES ?= 4
FLOW_STAMP := $(BUILD)/flow/flow.done

flow:
	@mkdir -p $(BUILD)
	@flock $(BUILD)/flow.lock $(MAKE) -s --no-print-directory $(FLOW_STAMP)

$(FLOW_STAMP): $(wildcard rtl/*.sv) $(filter-out flow/figures.py,$(wildcard flow/*))
	rm -rf $(BUILD)/flow && mkdir -p $(BUILD)/flow
	@start=$$(date +%s); \
	MAKEFLAGS= MAKELEVEL= $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    WORK_HOME=$(CURDIR)/$(BUILD)/flow NUM_CORES=$(FLOW_CORES) finish > $(BUILD)/flow/flow.log 2>&1 \
	    || { echo "flow failed, see $(BUILD)/flow/flow.log" >&2; exit 1; }; \
	echo "flow wall time $$(( $$(date +%s) - start )) s on $(FLOW_CORES) cores" | tee -a $(BUILD)/flow/flow.log
	touch $@

# the flow bench of signoff/dq_slice.toml
flow-figures: flow
	@$(PYTHON) flow/figures.py

test: rtl
	$(PYTHON) -m pytest -q tests tb

# the configurations run side by side, and each one's output is printed whole when all have ended
check: test layout
	@rm -rf $(BUILD)/check && mkdir -p $(BUILD)/check
	@( $(MAKE) --no-print-directory flow > $(BUILD)/check/flow.log 2>&1; echo $$? > $(BUILD)/check/flow.status ) & \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > $(BUILD)/check/$$name.log 2>&1; echo $$? > $(BUILD)/check/$$name.status ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    cat $(BUILD)/check/$$name.log; \
	    [ "$$(cat $(BUILD)/check/$$name.status 2>/dev/null)" = 0 ] || failed=1; \
	done; \
	echo "make flow (log in $(BUILD)/check/flow.log): exit $$(cat $(BUILD)/check/flow.status 2>/dev/null)"; \
	[ "$$(cat $(BUILD)/check/flow.status 2>/dev/null)" = 0 ] || failed=1; \
	$(MAKE) --no-print-directory pending; \
	[ $$failed = 0 ]

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
