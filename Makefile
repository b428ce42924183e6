PYTHON_SYSTEM ?= $(shell command -v python3.11 || echo python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := primitives ota frontend modulator

.PHONY: all gds views sizes check check-layout test signoff review review-startup review-coupling figures clean

all: gds build/xschem/frontend.spice

$(VENV)/installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

gds: $(VENV)/installed
	$(PYTHON) -m feltile.library build

# Front-end schematic netlisted by xschem, with the OTA's subcircuit after it
build/xschem/frontend.spice: xschem/frontend.sch xschem/ota.sym xschem/xschemrc schematics/ota.spice
	mkdir -p build/xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl "set lvs_netlist 1" -o build/xschem xschem/frontend.sch
	test -s $@
	cat schematics/ota.spice >> $@

# Committed copies of the small views, held equal to the build by [[rebuilt]]
views: gds
	mkdir -p views/pins views/netlist
	cp build/pins/*.json views/pins/
	cp build/netlist/*.spice views/netlist/

# Sizes of the OTA from the rules, checked at the corners and crossings; writes design/sizes.toml
sizes: $(VENV)/installed
	$(PYTHON) -m feltile.sizing
	$(PYTHON) -m feltile.sizing.opoint --out build/sizing

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

# Every configuration runs even after one fails, so the log always holds all three verdicts.
signoff: gds
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

# Rings, dummies and capacitor centroids of every test cell, read back from its GDS
check-layout: gds
	$(PYTHON) -m feltile.query --library build/gds

check: all
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo; echo "signoff/pending:"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	exit $$status

# Study runs go one after another with one thread each, because the machine is shared.
# Every run goes ahead after a failure, and the target fails at the end.
review:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT must name the folder that holds sky130A"; exit 1; }
	@grep -v '^\s*#' design/review/runs.txt | grep -v '^\s*$$' | { \
	status=0; \
	while read run deck corner temp vdd overrides; do \
	  dir=build/review/$$run; \
	  rm -rf $$dir; mkdir -p $$dir; \
	  { echo '.lib "$(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice" '$$corner; \
	    echo ".option temp=$$temp"; \
	    echo ".param vdd=$$vdd"; \
	    for item in $$overrides; do echo ".param $$item"; done; } > $$dir/corner.inc; \
	  cp design/review/$$deck design/review/ota.inc $$dir/; \
	  if ! (cd $$dir && ngspice -b $$deck < /dev/null > log.txt 2>&1) || grep -q 'Error' $$dir/log.txt; then \
	    echo "$$run: ngspice failed, see $$dir/log.txt"; status=1; continue; \
	  fi; \
	  grep -E '^[A-Za-z][A-Za-z0-9_.]* = -?[0-9.]+([eE][-+]?[0-9]+)?$$' $$dir/log.txt > $$dir/figures.txt; \
	  if [ ! -s $$dir/figures.txt ]; then echo "$$run: no figure printed"; status=1; continue; fi; \
	  awk -v run=$$run '{ printf "%-26s %s\n", run, $$0 }' $$dir/figures.txt; \
	done; \
	exit $$status; }

# START-UP STUDY OVER THE CROSSINGS (outside CI)
# Every crossing runs its samples on the schematic, and the crossings named in STARTUP_EXTRACTED run them
# again on the rc extraction of the whole front end, which holds the wiring resistance that the "c" netlist
# of signoff/frontend.toml leaves out. Each crossing has its own run folder, so an interrupted study resumes
# where it stopped.
STARTUP_CONFIG := design/review/startup.toml
STARTUP_SAMPLES ?= 40
STARTUP_JOBS ?= 2
STARTUP_CROSSINGS := $(shell sed -n 's/^name = "\([a-z]*_[a-z0-9]*_1v[0-9]*_[a-z]*\)"$$/\1/p' $(STARTUP_CONFIG))
STARTUP_EXTRACTED ?= ss_85_1v62_high ss_m40_1v62_high ff_85_1v62_high ss_m40_1v62_low ss_85_1v98_high
STARTUP_NETLIST := build/review/frontend_extracted.spice

$(STARTUP_NETLIST): build/xschem/frontend.spice design/sizes.toml $(wildcard feltile/*.py feltile/*/*.py)
	$(MAKE) --no-print-directory gds
	mkdir -p $(dir $@)
	sed 's/^parasitics = "c"$$/parasitics = "rc"/' signoff/frontend.toml > build/review/frontend_rc.toml
	grep -q '^parasitics = "rc"$$' build/review/frontend_rc.toml
	signoff extract build/review/frontend_rc.toml frontend
	cp build/extracted/frontend.spice $@

build/review/startup/schematic/%/spec/values.csv: build/xschem/frontend.spice $(STARTUP_CONFIG)
	signoff sim $(STARTUP_CONFIG) startup --corner $* --samples $(STARTUP_SAMPLES) -j $(STARTUP_JOBS) \
	  --out build/review/startup/schematic/$*

build/review/startup/extracted/%/spec/values.csv: $(STARTUP_NETLIST) $(STARTUP_CONFIG)
	signoff sim $(STARTUP_CONFIG) startup --corner $* --samples $(STARTUP_SAMPLES) -j $(STARTUP_JOBS) \
	  -D netlist=$(STARTUP_NETLIST) --out build/review/startup/extracted/$*

# Every crossing once without mismatch, on each netlist
STARTUP_COMMA := ,
build/review/startup/schematic_nominal/spec/table.md: build/xschem/frontend.spice $(STARTUP_CONFIG)
	signoff sim $(STARTUP_CONFIG) startup --corner $(subst $(eval) ,$(STARTUP_COMMA),$(STARTUP_CROSSINGS)) \
	  --samples 0 -j $(STARTUP_JOBS) --out build/review/startup/schematic_nominal

build/review/startup/extracted_nominal/spec/table.md: $(STARTUP_NETLIST) $(STARTUP_CONFIG)
	signoff sim $(STARTUP_CONFIG) startup --corner $(subst $(eval) ,$(STARTUP_COMMA),$(STARTUP_CROSSINGS)) \
	  --samples 0 -j $(STARTUP_JOBS) -D netlist=$(STARTUP_NETLIST) --out build/review/startup/extracted_nominal

review-startup: $(VENV)/installed \
  build/review/startup/schematic_nominal/spec/table.md build/review/startup/extracted_nominal/spec/table.md \
  $(foreach crossing,$(STARTUP_CROSSINGS),build/review/startup/schematic/$(crossing)/spec/values.csv) \
  $(foreach crossing,$(STARTUP_EXTRACTED),build/review/startup/extracted/$(crossing)/spec/values.csv)
	$(PYTHON) design/review/startup_table.py build/review/startup --samples $(STARTUP_SAMPLES) \
	  --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with changes')" \
	  --out design/review/startup.csv

# Wiring capacitance of the OTA (rc-extracted) and of the front end (c-extracted), the tables of their notes
review-coupling: gds
	signoff extract signoff/ota.toml ota
	$(PYTHON) design/review/coupling.py build/extracted/ota.spice
	signoff extract signoff/frontend.toml frontend
	$(PYTHON) design/review/coupling.py build/extracted/frontend.spice --block frontend

# Picture of the front end's layout in its notes, generated from the built GDS
figures: gds
	$(PYTHON) -m feltile.render build/gds/frontend.gds doc/frontend_layout.png

clean:
	rm -rf build
