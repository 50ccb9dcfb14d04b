# datasheet: tables from a sign-off run, a figures run, and the plots; none of it is in CI

PYTHON ?= python3
# the distribution's matplotlib (python3-matplotlib) is installed for this interpreter
PLOT_PYTHON ?= /usr/bin/python3
DATASHEET_CORES ?= 2
DATASHEET_FIGURES := build/datasheet/figures
DATASHEET_PLOTS := build/datasheet/plots
PLOT_BENCHES := wake read slew loop error

.PHONY: datasheet-table datasheet-figures plots datasheet-test

# what a signoff sim run reads, directly or through make all
DATASHEET_SOURCES := benches spice signoff rtl synth xschem layout sizing scripts/vlog2spice.tcl Makefile mk

# A run is stamped with the commit it started from, so it starts from a committed tree, and its
# sources must still be that commit's when it ends.
define start_run
	@test -z "$$(git status --porcelain)" || { echo "commit or stash first: the run is stamped with HEAD"; exit 1; }
	@mkdir -p build/datasheet && git rev-parse HEAD > $(1).commit
endef

define stamp_run
	@test -z "$$(git status --porcelain -- $(DATASHEET_SOURCES))" && git diff --quiet $$(cat $(1).commit) HEAD -- $(DATASHEET_SOURCES) \
	  || { echo "the run's sources changed while it ran; no stamp"; exit 1; }
	{ echo "commit $$(cat $(1).commit)"; echo "date $$(date -u +%Y-%m-%d)"; echo "command $(2)"; } > $(1)/run.txt
endef

# RUN: build/signoff of a sign-off run (a clean clone's CI run). FIGURES: a datasheet-figures run
# for the bench figures that RUN predates.
datasheet-table:
	@test -n "$(RUN)" || { echo "usage: make datasheet-table RUN=<clone>/build/signoff [FIGURES=$(DATASHEET_FIGURES)]"; exit 1; }
	$(PYTHON) scripts/datasheet_table.py --run $(RUN) $(if $(FIGURES),--figures $(FIGURES)) \
	  --command "make datasheet-table RUN=$(RUN)$(if $(FIGURES), FIGURES=$(FIGURES))" \
	  --table doc/datasheet_table.rst --further doc/datasheet_figures.rst

# read, sleep and quiet benches at every corner, about 50 min on 2 cores (the quiet bench's six
# runs at tt took 2 min on 2 cores, so its 30 runs add about 10 min)
FIGURES_COMMAND = signoff sim signoff/dewprobe.toml read sleep quiet -j $(DATASHEET_CORES)
datasheet-figures: all
	$(call start_run,$(DATASHEET_FIGURES))
	$(FIGURES_COMMAND) --out $(DATASHEET_FIGURES)
	$(call stamp_run,$(DATASHEET_FIGURES),$(FIGURES_COMMAND))

# fresh runs at tt of the plotted benches, about 20 min on 2 cores, then the PNGs in doc/ and the
# layout plot
PLOTS_COMMAND = signoff sim signoff/dewprobe.toml $(PLOT_BENCHES) --corner tt -j $(DATASHEET_CORES)
plots: all
	$(call start_run,$(DATASHEET_PLOTS))
	$(PLOTS_COMMAND) --out $(DATASHEET_PLOTS)
	$(call stamp_run,$(DATASHEET_PLOTS),$(PLOTS_COMMAND))
	$(PLOT_PYTHON) scripts/datasheet_plots.py --run $(DATASHEET_PLOTS) --output doc
	$(MAKE) layout-png

datasheet-test:
	tclsh tests/datasheet.test
