PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# Recipes, and the scripts that signoff starts, find the project's own Python
# first on PATH.
VENV := .venv
PYTHON_ENV := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := python3

CELLS := pump_core match_ota idle_buffer bias_mirrors switch_drivers
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all help venv netlists layout layout-png rules schematic-png typical gmid stimulus crossings montecarlo records-model linearity folding figures montecarlo-figure test pytest signoff export clean
.DELETE_ON_ERROR:

# MAIN JOB
# Every bench of signoff/brimatch.toml at one corner, JOBS at a time, then the
# table of their rows. BENCHES picks some of them.
CORNER ?= tt
JOBS ?= $(shell nproc)
BENCHES ?=
STARTED := $(shell date +%s.%N)

all: typical

netlists: $(NETLISTS)

typical: netlists layout $(PYTHON_ENV)
	$(PYTHON) benches/typical.py --corner $(CORNER) --jobs $(JOBS) --started $(STARTED) --benches "$(BENCHES)"

# LAYOUT
# Magic's exit status does not follow a failed script, so the GDS is removed
# first and its absence fails the target.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

DRAWN := pump_core match_ota

layout: $(DRAWN:%=build/layout/%.gds)

layout-png: $(DRAWN:%=doc/%_layout.png)

build/layout/pump_core.gds: layout/pump_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# Magic writes rhigh and rppd without the layers that make them resistors to
# LVS, so they are added before anything reads the GDS.
build/layout/match_ota.gds: layout/match_ota.tcl layout/mark_resistors.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/match_ota.log 2>&1
	@test -s $@ || { tail -20 build/layout/match_ota.log; exit 1; }
	$(PYTHON) layout/mark_resistors.py $@ || { rm -f $@; exit 1; }

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@

# Our own measure of LU.b and the wide-metal spacing rules, beside the kit's deck.
rules: layout
	$(PYTHON) layout/check_rules.py $(DRAWN:%=build/layout/%.gds)

# SCHEMATICS
# xschem exits 0 when a symbol is missing, and in batch mode speaks only
# through --pipe, so its messages are kept and searched. Runs that start
# together need the user folder made first and the undo buffer in memory.
XSCHEM_COMPLAINTS := error|not found|missing|can.t|cannot|unmatched|shorted

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x -r --pipe --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(@D) $< </dev/null >$(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; rm -f $@; exit 1; }
	@! grep -iE '$(XSCHEM_COMPLAINTS)' $(@D)/$*.log || { rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ holds no .subckt $*"; rm -f $@; exit 1; }

# Pictures for the datasheet, outside CI, since xschem needs an X display
# (Xvfb) to write PNG.
schematic-png:
	$(PYTHON) xschem/plot_schematics.py $(CELLS:%=xschem/%.sch) --out doc/schematics

# TABLES AND STIMULI
gmid:
	$(PYTHON) -m model.gmid --out build/gmid

stimulus:
	$(PYTHON) benches/pump_sequence.py
	$(PYTHON) benches/acquisition_sequence.py
	$(PYTHON) benches/charge_sequence.py

# RECORDS
# Both run outside CI. Their logs land in build/ and their figures are
# recorded by hand in doc/crossings.md and the README.
CROSSINGS := ss_3v0_125c ff_3v0_125c ff_3v6_m40c tt_wcs tt_bcs
CROSSING_BENCHES := headroom mismatch loop clamp buffer filters drivers

crossings: netlists layout
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "signoff sim signoff/crossings/brimatch_crossings.toml $$bench --corner $$corner"; \
	  signoff sim signoff/crossings/brimatch_crossings.toml $$bench --corner $$corner \
	    > build/crossings/$$corner.$$bench.log 2>&1 || { echo "  failed, see build/crossings/$$corner.$$bench.log"; status=1; }; \
	done; done; exit $$status

montecarlo: netlists layout
	@mkdir -p build/montecarlo
	signoff sim signoff/brimatch.toml spread --corner tt --samples 300 | tee build/montecarlo/spread.log

# MODEL RECORDS
# Outside CI. The model bench runs at the three corners and the pump bench at
# tt, then the records are written into doc/ with the commit they ran on. The
# pump bench exits 1 on its pending rows, so its data file is checked instead.
RECORDS := build/records

records-model: netlists layout | $(PYTHON_ENV)
	signoff sim signoff/brimatch.toml model --corner tt,slow_cold,fast_hot -j 3 --out $(RECORDS)/model
	$(PYTHON) -m model.export --runs $(RECORDS)/model/spec/model --out $(RECORDS)/export

linearity: records-model
	signoff sim signoff/brimatch.toml pump --corner tt -j 1 --out $(RECORDS)/pump \
	  || test -s $(RECORDS)/pump/spec/pump/tt/pump.dat
	$(PYTHON) -m model.records linearity --parameters $(RECORDS)/export \
	  --pump-run $(RECORDS)/pump/spec/pump/tt --out doc/linearity.md

folding: records-model
	$(PYTHON) -m model.records folding --parameters $(RECORDS)/export --out doc/folding.md

# DATASHEET FIGURES
# Drawn from a whole signoff run's folders (SPEC) and the model runs of the
# records, each figure labelled with RUN or RECORDS_RUN, which must name them.
SPEC ?= build/signoff/brimatch/spec
MONTECARLO_SPEC ?= build/signoff/brimatch.sim.spread/spec
FIGURES := doc/figures

figures: | $(PYTHON_ENV)
	@test -n "$(RUN)" -a -n "$(RECORDS_RUN)" || { echo "figures: set RUN and RECORDS_RUN to the runs that made $(SPEC) and $(RECORDS)"; exit 1; }
	$(PYTHON) plots/mismatch.py $(SPEC) --run "$(RUN)" --out $(FIGURES)/mismatch.png
	$(PYTHON) plots/loops.py $(SPEC) --run "$(RUN)" --out $(FIGURES)/loops.png
	$(PYTHON) plots/startup.py $(SPEC) --run "$(RUN)" --out $(FIGURES)/startup.png
	$(PYTHON) plots/noise.py $(RECORDS)/model/spec --run "$(RECORDS_RUN)" --out $(FIGURES)/noise.png
	$(PYTHON) plots/charge.py $(SPEC) --parameters $(RECORDS)/export --run "$(RUN); model: $(RECORDS_RUN)" \
	  --out $(FIGURES)/charge.png

montecarlo-figure: | $(PYTHON_ENV)
	@test -n "$(RUN)" || { echo "montecarlo-figure: set RUN to the run that made $(MONTECARLO_SPEC)"; exit 1; }
	$(PYTHON) plots/montecarlo.py $(MONTECARLO_SPEC) --run "$(RUN)" --out $(FIGURES)/montecarlo.png

# TESTS
test: pytest rules signoff export

pytest: netlists $(PYTHON_ENV)
	$(PYTHON) -m pytest -q tests

signoff: netlists layout $(PYTHON_ENV)
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# MODEL EXPORT
# Mismatch and noise against output voltage, and the charge parameters, for
# each corner, from the model bench's runs of the last signoff run, or else of
# the last make. MODEL_RUNS names other run folders.
MODEL_RUNS ?=

export:
	$(PYTHON) -m model.export $(if $(MODEL_RUNS),--runs $(MODEL_RUNS)) --out build/export

clean:
	rm -rf build

# PYTHON ENVIRONMENT
# Made anew whenever requirements.txt changes. The old one is removed first, so
# that python3 below is the machine's.
venv: $(PYTHON_ENV)

$(PYTHON_ENV): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(NETLISTS) build/layout/match_ota.gds $(DRAWN:%=doc/%_layout.png): | $(PYTHON_ENV)
rules schematic-png gmid stimulus crossings montecarlo export: $(PYTHON_ENV)

# HELP
help:
	@echo "make               netlists, layouts, every bench at CORNER side by side, then the table of rows"
	@echo "make test          pytest, the layout rule script, signoff run on each configuration in signoff/, the model export"
	@echo "make pytest        the Python tests in tests/"
	@echo "make venv          the Python environment in .venv, from requirements.txt"
	@echo "make netlists      the leaf netlists in build/xschem"
	@echo "make layout        the Magic layouts of pump_core and match_ota in build/layout"
	@echo "make layout-png    redraws the layout pictures in doc/"
	@echo "make rules         LU.b and the wide-metal spacing rules on both layouts"
	@echo "make signoff       signoff run on each configuration in signoff/"
	@echo "make crossings     the shortest bench of each block at the crossing corners, outside CI"
	@echo "make montecarlo    the spread bench with 300 fixed-seed samples at tt, outside CI"
	@echo "make gmid          the gm/ID tables in build/gmid"
	@echo "make schematic-png redraws the schematic pictures in doc/schematics, outside CI (needs Xvfb)"
	@echo "make export        the model's mismatch, noise and charge parameters per corner in build/export"
	@echo "make linearity     charge against phase from the model, checked against the pump bench, into doc/linearity.md"
	@echo "make folding       in-band noise that the model pump folds from a MASH 1-1-1 at 40 MHz, into doc/folding.md"
	@echo "make figures       the datasheet curves in doc/figures from a signoff run and the records (SPEC=, RUN=, RECORDS_RUN=)"
	@echo "make montecarlo-figure  the Monte Carlo histogram in doc/figures from make montecarlo (RUN=)"
	@echo "make stimulus      rewrites the clock stimuli of the pump, acquisition and charge benches"
	@echo "make clean         removes build/"
	@echo
	@echo "make CORNER=slow_cold (or fast_hot, default tt) JOBS=4 (default: the core count) BENCHES=\"mismatch loop\""
