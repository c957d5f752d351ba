CELLS := driver_core interstage_core output_core bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BENCHES := sparams cascode_rin compression power function
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := bias
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all netlists layout test pytest signoff sim r1 clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and parallel runs must keep undo in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Each script makes its own kit devices with layout/pcell.py, one at a time, and draws every wire.
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/pcell.py
	@mkdir -p build/layout/$*
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@, see build/layout/$*.log"; exit 1; }

test: netlists pytest signoff

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: netlists
	signoff run signoff/hawtern.toml

sim: netlists
	@for bench in $(BENCHES); do signoff sim signoff/hawtern.toml $$bench --corner tt || exit 1; done

# The output L-match must show the collectors R_opt = 28 ohm per side within 10% at 60 GHz.
r1: netlists
	@mkdir -p build/r1
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/r1/
	cd build/r1 && ngspice -b ../../benches/output_match.sp > output_match.log 2>&1
	@awk '/^r_collector_ohm|^x_collector_ohm/ {print} /^r_collector_ohm/ {found = 1; if ($$3 < 25.2 || $$3 > 30.8) bad = 1} \
	  END {if (!found) {print "r1: no r_collector_ohm in build/r1/output_match.log"; exit 1} if (bad) {print "r1: outside 25.2 to 30.8 ohm"; exit 1} print "r1: within 10% of 28 ohm"}' build/r1/output_match.log

clean:
	rm -rf build
