# ------------------------------------------------------------------------------
# Makefile  netlists, main simulation and sign-off
# ------------------------------------------------------------------------------

CELLS    := bias rectifier ota followers
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist sim check tests clean

all: netlist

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
# main simulation: 400 mV at 2.4 GHz, typical corner
# ------------------------------------------------------------------------------

sim: netlist
	signoff sim signoff/peaksense.toml detect --corner tt --at amp=0.4

# ------------------------------------------------------------------------------
# sign-off and tests
# ------------------------------------------------------------------------------

check: netlist tests
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

tests: netlist
	sh tests/netlists.sh $(NETLISTS)
	python3 -m pytest -q tests

clean:
	rm -rf build
