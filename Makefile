PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build

export TMPDIR ?= /tmp

.PHONY: all lane model crossed sweep skew check test rtl pending clean

all: rtl

# lane at the typical corner
lane:
	signoff sim signoff/dq_slice.toml lane --corner tt

model:
	signoff sim signoff/dq_slice.toml model --corner tt

# every block's short bench at the crossed corners, outside CI
crossed:
	$(PYTHON) model/crossed.py

# 16 mismatch samples of the receive skew at tt, ss and ff, outside CI; writes model/skew_mismatch.txt
skew:
	$(PYTHON) model/skew.py

# 10^4 random first bursts per step and corner, outside CI; writes doc/sweep.md
sweep:
	$(PYTHON) model/sweep.py

rtl: $(BUILD)/rtl/slice.vvp

$(BUILD)/rtl/slice.vvp: $(wildcard rtl/*.sv)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $^

test: rtl
	$(PYTHON) -m pytest -q tests tb

check: test
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
