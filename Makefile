# ------------------------------------------------------------------------------
# Makefile  netlists, main simulation and sign-off
# ------------------------------------------------------------------------------

CELLS    := bias rectifier ota followers
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LEAF_GDS := $(CELLS:%=build/layout/%.gds)
POCKET   := build/layout/followers_pocket.sp
LAYOUTS  := $(LEAF_GDS) $(POCKET) build/layout/peaksense.gds build/layout/peaksense.lef
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all packages netlist layout sim crossings crossings-wide mismatch model-sweep datasheet check tests clean

all: netlist layout

# ------------------------------------------------------------------------------
# Python packages of the model, plots and tests, pinned
# ------------------------------------------------------------------------------

packages:
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# ------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------
# xschem will not start without $(HOME)/.xschem, and CI runs with an empty HOME.

netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

# ------------------------------------------------------------------------------
# layouts
# ------------------------------------------------------------------------------
# Each script draws its cell into the working folder and writes CELL.mag and
# CELL.gds. The old files are removed first and the log is read for errors,
# because Magic ends with status 0 even when a script stops on an error, and
# load would read back an old CELL.mag whose generated devices were not saved.

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.mag build/layout/$*.lef $(WRITTEN_BESIDE)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../$< < /dev/null > $*.log 2>&1
	@! grep -q '^Error' build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no layout for $<"; exit 1; }

build/layout/bias.gds build/layout/ota.gds: layout/common.tcl

# The macro reads its leaves' GDS files, so it is redrawn whenever a leaf is,
# and never before them. Its script writes the LEF abstract too.
build/layout/peaksense.gds: $(LEAF_GDS)

build/layout/peaksense.lef: build/layout/peaksense.gds
	@test -s $@ || { echo "no LEF written by layout/peaksense.tcl"; exit 1; }

# The followers script also writes the pockets' deep n-well area and perimeter
# for benches/psrr.sp.
build/layout/followers.gds: WRITTEN_BESIDE := $(POCKET)

$(POCKET): build/layout/followers.gds
	@test -s $@ || { echo "no pocket include written by layout/followers.tcl"; exit 1; }

# ------------------------------------------------------------------------------
# main simulation: 400 mV at 2.4 GHz, typical corner
# ------------------------------------------------------------------------------

sim: netlist layout
	signoff sim signoff/peaksense.toml detect --corner tt --at amp=0.4

# ------------------------------------------------------------------------------
# crossing runs, outside CI, recorded in runs/crossings.md
# ------------------------------------------------------------------------------

crossings: netlist layout
	sh runs/crossings.sh

# the wide mode's rows and psrr, recorded in runs/crossings_wide.md
crossings-wide: packages netlist layout
	sh runs/crossings.sh --wide

# ------------------------------------------------------------------------------
# offset mismatch, 200 fixed-seed samples at tt in each mode, outside CI
# ------------------------------------------------------------------------------
# The run writes runs/mismatch.md. Its status is ignored, so that a missed row
# is still recorded, and the record fails unless all 200 samples printed.

mismatch: packages netlist layout
	@mkdir -p build/mismatch
	-signoff sim signoff/peaksense.toml offset --corner tt --samples 200 \
	  --out build/mismatch/normal > build/mismatch/normal.log 2>&1
	-signoff sim signoff/peaksense.toml offset --corner tt --samples 200 --at wide=1 \
	  --out build/mismatch/wide > build/mismatch/wide.log 2>&1
	grep "^row offset_sigma" build/mismatch/normal.log
	python3 -m model.mismatch --record

# ------------------------------------------------------------------------------
# model sweep and datasheet curves, outside CI
# ------------------------------------------------------------------------------
# The sweep writes runs/model_sweep.md and .csv; the curves read the .csv.

model-sweep: packages netlist layout
	python3 -m model.sweep --record

datasheet: packages netlist layout
	python3 doc/plots.py

# ------------------------------------------------------------------------------
# sign-off and tests
# ------------------------------------------------------------------------------

# The configurations run side by side, because the detector's own keeps every
# core busy only until its longest runs remain. Each one's printout is kept in
# build/check/ and shown whole, in order, once all have ended.

check: packages netlist layout tests
	@mkdir -p build/check
	@status=0; runs=""; \
	for config in $(CONFIGS); do \
	  log=build/check/$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 & runs="$$runs $$!:$$config"; \
	done; \
	for run in $$runs; do \
	  config=$${run#*:}; \
	  wait $${run%%:*} || status=1; \
	  echo "signoff run $$config"; \
	  cat build/check/$$(basename $$config .toml).log; \
	done; \
	exit $$status

tests: packages netlist
	sh tests/netlists.sh $(NETLISTS)
	python3 -m pytest -q tests

clean:
	rm -rf build
