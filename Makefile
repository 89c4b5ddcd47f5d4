PYTHON ?= python3
CELLS = test_guard_ring test_current_mirror test_differential_pair test_mim_array
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists layouts test signoff
.NOTPARALLEL:

all: build signoff

build: netlists layouts

netlists:
	sh xschem/netlist.sh $(CELLS)

layouts:
	$(PYTHON) -m dhovel.cells build/netlist build/gds

# The reader's tests compare a committed netlist with a fresh one
test: netlists
	$(PYTHON) -m pytest -q tests

# Run every configuration before failing, so one report does not hide another
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status
