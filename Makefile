VENV = .venv
PYTHON = $(VENV)/bin/python
CELLS = test_guard_ring test_current_mirror test_differential_pair test_mim_array miller_ota bias membrane
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Set up .venv only when the default interpreter is used
ifeq ($(PYTHON),$(VENV)/bin/python)
SETUP = $(VENV)/installed
endif

.PHONY: all build netlists layouts test signoff sizer-short proof-short
.NOTPARALLEL:

all: build signoff

build: netlists layouts

netlists:
	sh xschem/netlist.sh $(CELLS)

layouts: $(SETUP)
	$(PYTHON) -m dhovel.cells build/netlist build/gds

# The reader's tests compare a committed netlist with a fresh one
test: netlists $(SETUP)
	$(PYTHON) -m pytest -q tests

# The sizer's short form, as CI runs it
sizer-short: $(SETUP)
	$(PYTHON) -m dhovel.sizer sizing/miller_ota.toml --seed 1 --starts 4 --iterations 5

# The sizing proof's short form, as CI runs it
proof-short: $(SETUP)
	$(PYTHON) -m dhovel.sizer.proof sizing/miller_ota.toml --seed 1 --starts 2 --iterations 3 \
		--out build/sizer/proof-short.md --run-dir build/sizer/proof-short

# Run every configuration before failing, so one report does not hide another
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# Install the package and its test dependencies into .venv.
# The klayout module comes from PyPI, because the venv does not see a
# klayout installed elsewhere; pip keeps no cache, so an empty HOME works.
$(VENV)/installed: pyproject.toml
	@python3 -c 'import ensurepip, venv' 2>/dev/null || { \
		package=$$(python3 -c 'import sys; print("python%d.%d-venv" % sys.version_info[:2])'); \
		echo "make: python3 has no venv or ensurepip module; install the Debian package $$package (apt-get install $$package)" >&2; \
		exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --progress-bar off -e '.[test]'
	touch $@
