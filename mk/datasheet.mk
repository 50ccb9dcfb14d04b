# datasheet: tables from a sign-off run, a figures run, and the plots; none of it is in CI

PYTHON ?= python3
# the distribution's matplotlib (python3-matplotlib) is installed for this interpreter
PLOT_PYTHON ?= /usr/bin/python3
DATASHEET_CORES ?= 2
DATASHEET_FIGURES := build/datasheet/figures
DATASHEET_PLOTS := build/datasheet/plots
PLOT_BENCHES := wake read slew loop error

.PHONY: datasheet-table datasheet-figures plots datasheet-test

# Runs are stamped with HEAD, so they start from a committed tree.
define require_clean_tree
	@test -z "$$(git status --porcelain)" || { echo "commit or stash first: the run is stamped with HEAD"; exit 1; }
endef

# RUN: build/signoff of a sign-off run (a clean clone's CI run). FIGURES: a datasheet-figures run
# for the bench figures that RUN predates.
datasheet-table:
	@test -n "$(RUN)" || { echo "usage: make datasheet-table RUN=<clone>/build/signoff [FIGURES=$(DATASHEET_FIGURES)]"; exit 1; }
	$(PYTHON) scripts/datasheet_table.py --run $(RUN) $(if $(FIGURES),--figures $(FIGURES)) \
	  --command "make datasheet-table RUN=$(RUN)$(if $(FIGURES), FIGURES=$(FIGURES))" \
	  --table doc/datasheet_table.rst --further doc/datasheet_figures.rst

# read and sleep benches at every corner, about 40 min on 2 cores
datasheet-figures: all
	$(require_clean_tree)
	signoff sim signoff/dewprobe.toml read sleep -j $(DATASHEET_CORES) --out $(DATASHEET_FIGURES)
	$(require_clean_tree)
	{ echo "commit $$(git rev-parse HEAD)"; echo "date $$(date -u +%Y-%m-%d)"; \
	  echo "command signoff sim signoff/dewprobe.toml read sleep -j $(DATASHEET_CORES)"; } > $(DATASHEET_FIGURES)/run.txt

# fresh runs at tt of the plotted benches, about 20 min on 2 cores, then the PNGs in doc/
plots: all
	$(require_clean_tree)
	signoff sim signoff/dewprobe.toml $(PLOT_BENCHES) --corner tt -j $(DATASHEET_CORES) --out $(DATASHEET_PLOTS)
	$(require_clean_tree)
	{ echo "commit $$(git rev-parse HEAD)"; echo "date $$(date -u +%Y-%m-%d)"; \
	  echo "command signoff sim signoff/dewprobe.toml $(PLOT_BENCHES) --corner tt -j $(DATASHEET_CORES)"; } > $(DATASHEET_PLOTS)/run.txt
	$(PLOT_PYTHON) scripts/datasheet_plots.py --run $(DATASHEET_PLOTS) --output doc

datasheet-test:
	tclsh tests/datasheet.test
