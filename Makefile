PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build

export TMPDIR ?= /tmp

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

TOOLS := ngspice iverilog vvp magic netgen klayout signoff
SETUP := $(BUILD)/setup.stamp

.PHONY: all setup lane lane-cold clkdiv-ends model crossed crossed-train bank-temps bank-supply replica-lag sweep skew extract check test rtl layout layout-plot plots flow flow-figures pending clean

all: rtl

# tools and Python packages, checked and installed once
setup: $(SETUP)

# the cache is left off because HOME may be empty
$(SETUP): requirements.txt
	@missing=""; for tool in $(TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then echo "missing tools:$$missing (see Tools in README.md)" >&2; exit 1; fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore -r requirements.txt
	@mkdir -p $(BUILD) && touch $@

# lane at the typical corner
lane: setup layout
	signoff sim signoff/dq_slice.toml lane --corner tt

# lane at ss, 1.71 V and -40 C with the memory die at 1.71, 1.89 and 1.80 V, outside CI; writes
# doc/lane_cold.md whatever the outcome
lane-cold: setup layout
	$(PYTHON) -m sim.lane_cold

# tx_clkdiv at ss and -40 C and at ff and 105 C, outside CI; writes doc/tx_clkdiv_ends.md whatever the outcome
clkdiv-ends: setup
	$(PYTHON) -m sim.clkdiv_ends

model: setup layout
	signoff sim signoff/dq_slice.toml model --corner tt

# every block's short bench at the crossed corners, outside CI
crossed: setup $(if $(wildcard layout/sampler_bank.tcl),extract)
	$(PYTHON) -m sim.crossed

# training from reset on dll_pd's decisions through the transistor strobe path, with the memory die's supply
# crossed against this die's, outside CI; writes doc/crossed_training.md
crossed-train: setup $(if $(wildcard layout/sampler_bank.tcl),extract)
	$(PYTHON) -m sim.strobe_training

# the instant bench on the extracted bank at tt, -40 C and 105 C, outside CI; writes doc/bank_temperature.md
# whatever the outcome
# this target and the next two run their script after make extract whatever its status, so that a failed
# extraction is recorded as well
bank-temps: setup
	@$(MAKE) --no-print-directory extract; $(PYTHON) -m sim.bank_temperature --extract-status $$?

# the instant bench on the extracted bank at tt with and without the drawn supply wiring's resistance, from the
# GDS, outside CI; writes doc/bank_supply.md whatever the outcome
# the grid solve is held to one thread, as the runs are
bank-supply: setup
	@$(MAKE) --no-print-directory extract; OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m sim.bank_supply --extract-status $$?

# the data replica's lag behind the far phase_dist tap on the extracted bank at tt, ss, ff and the crossings,
# outside CI; writes doc/replica_lag.md whatever the outcome
replica-lag: setup
	@$(MAKE) --no-print-directory extract; $(PYTHON) -m sim.replica_lag --extract-status $$?

# 16 mismatch samples of the receive skew at tt, ss and ff, outside CI; writes model/skew_mismatch.txt
# on the extracted sampler bank once layout/sampler_bank.tcl draws it
skew: setup $(if $(wildcard layout/sampler_bank.tcl),extract)
	$(PYTHON) -m sim.skew

# the drawn sampler bank, flat in the schematic's port order, into build/extracted/sampler_bank.spice
extract: setup layout
	signoff extract signoff/sampler_bank.toml sampler_bank
	@test -f $(BUILD)/extracted/sampler_bank.spice || \
	    { echo "signoff extract wrote no $(BUILD)/extracted/sampler_bank.spice" >&2; exit 1; }

# sampler bank layout, written under build/
layout: $(BUILD)/layout/sampler_bank.gds

$(BUILD)/layout/sampler_bank.gds: layout/sampler_bank.tcl | $(SETUP)
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler_bank.tcl < /dev/null > $(BUILD)/layout.log 2>&1
	@grep "^sampler_bank:" $(BUILD)/layout.log
	@test -s $@

layout-plot: $(BUILD)/layout/sampler_bank.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/plots/sampler_bank_layout.png

# the plots of doc/plots from a finished signoff run of dq_slice, named in each title by LABEL
# (make plots LABEL="CI run of 1234abc" RUN=path/to/build/signoff/dq_slice/spec)
RUN ?= $(BUILD)/signoff/dq_slice/spec
plots: setup
	@test -n "$(LABEL)" || { echo "plots: give LABEL, the run that made RUN" >&2; exit 1; }
	$(PYTHON) -m sim.plot_eye $(RUN)/lane/tt tt 1.8 "$(LABEL), extracted bank" doc/plots/eye_tt.png
	$(PYTHON) -m sim.plot_eye $(RUN)/lane/ss ss 1.71 "$(LABEL), extracted bank" doc/plots/eye_ss.png
	$(PYTHON) -m sim.plot_bathtub $(RUN)/model "model, $(LABEL)" doc/plots/bathtub.png
	$(PYTHON) -m sim.plot_training $(RUN)/model "RTL on the model, $(LABEL)" doc/plots/training.png
	$(PYTHON) -m sim.plot_channel > /dev/null

# 10^4 random first bursts per step and corner, outside CI; writes doc/sweep.md
sweep: setup
	$(PYTHON) -m sim.sweep

rtl: $(BUILD)/rtl/slice.vvp

$(BUILD)/rtl/slice.vvp: $(wildcard rtl/*.sv) | $(SETUP)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $^

# the logic through the stock OpenROAD flow in $(FLOW_HOME), under build/flow
# a second caller waits on the lock and then finds the stamp up to date
FLOW_CORES ?= $(shell nproc)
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
	@$(PYTHON) -m flow.figures

test: setup rtl
	$(PYTHON) -m pytest -q tests tb

# the configurations run side by side with the flow, and each one's output is printed whole when all
# have ended
# the flow is CI's longest job, so it gets every core: on 4 of 8 cores it set CI's time (doc/run_time.md)
CHECK_FLOW_CORES ?= $(FLOW_CORES)

check: setup test layout
	@rm -rf $(BUILD)/check && mkdir -p $(BUILD)/check
	@( $(MAKE) --no-print-directory flow FLOW_CORES=$(CHECK_FLOW_CORES) > $(BUILD)/check/flow.log 2>&1; \
	    echo $$? > $(BUILD)/check/flow.status ) & \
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
