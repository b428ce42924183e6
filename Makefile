PYTHON_SYSTEM ?= $(shell command -v python3.11 || echo python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := primitives frontend modulator

.PHONY: all gds views check test signoff clean

all: gds

$(VENV)/installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

gds: $(VENV)/installed
	$(PYTHON) -m feltile.library build

# Committed copies of the small views, held equal to the build by [[rebuilt]]
views: gds
	mkdir -p views/pins views/netlist
	cp build/pins/*.json views/pins/
	cp build/netlist/*.spice views/netlist/

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

# Every configuration runs even after one fails, so the log always holds all three verdicts.
signoff: gds
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

check: all
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo; echo "signoff/pending:"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	exit $$status

clean:
	rm -rf build
