CELLS := driver_core interstage_core output_core bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BENCHES := sparams cascode_rin compression power function idle off enable
CONFIGS := hawtern output_core bias
comma := ,
space := $(subst ,, )
CROSSINGS := slow_cold_high fast_hot_low slow_hbt_fast_passives fast_hbt_slow_passives
CROSSING_RUNS := hawtern:sparams hawtern:cascode_rin hawtern:power hawtern:function hawtern:idle hawtern:compression output_core:output_stage bias:startup
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MODEL_RTL := model/hawtern_pkg.sv model/stage.sv model/hawtern_model.sv
MODEL_CASES := tests/cases/model
LAYOUTS := output_core bias
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

PYTHON_EXE ?= python3

# DATASHEET
JOBS ?= 8
MODEL ?= 1
TRIAL ?= 0
RUN ?= make signoff at commit $(shell git rev-parse --short HEAD)
RESULTS ?= hawtern=build/signoff/hawtern output_core=build/signoff/output_core bias=build/signoff/bias
DATASHEET_CORNERS := tt,slow_cold,slow_hot,fast_cold
OVERDRIVE_CORNERS := tt,slow_cold,fast_cold
MODE_CORNERS := tt,slow_hot
CODES := 0,1,2,3
MODES := build/signoff/hawtern-datasheet.sim.modes
MODEL_RECORD := build/signoff/hawtern/spec/model/tt/bpsk.txt
DATASHEET = python3 doc/datasheet.py --run "$(RUN)" \
  --sparams build/signoff/hawtern.sim.sparams --compression build/signoff/hawtern.sim.compression \
  --overdrive build/signoff/hawtern-datasheet.sim.overdrive --power build/signoff/hawtern.sim.power \
  --reference-compression build/signoff/hawtern-datasheet.sim.reference \
  --modes $(MODES) --modes-sparams $(MODES)_sparams --modes-idle $(MODES)_idle --modes-overdrive $(MODES)_overdrive \
  $(if $(filter 0,$(MODEL)),--no-model,--model $(MODEL_RECORD)) $(if $(filter 1,$(TRIAL)),--trial) \
  $(addprefix --results ,$(RESULTS))

.PHONY: all netlists layout centroid ratings png model test pytest signoff sim crossings r1 coil datasheet trade clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and parallel runs must keep undo in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Each script makes its own kit devices with layout/pcell.py, one at a time, and draws every wire.
layout: $(LAYOUTS:%=build/layout/%.gds)

# The kit's PCell library writes its modules under fixed names in the temp folder, so each
# layout gets its own TMPDIR, which KLayout inherits from Magic.
build/layout/%.gds: layout/%.tcl layout/pcell.py
	@mkdir -p build/layout/$*/tmp
	@rm -f $@
	TMPDIR=$(CURDIR)/build/layout/$*/tmp magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@, see build/layout/$*.log"; exit 1; }

# The two input devices of the output core must share one emitter centroid within 0.1 um.
centroid:
	$(PYTHON_EXE) layout/centroid.py build/layout/output_core.gds

# The output core's collector paths must meet the kit's DC current ratings.
ratings:
	$(PYTHON_EXE) layout/ratings.py build/layout/output_core.gds

# Picture of the drawn output core for the layout note
png: build/layout/output_core.gds
	$(PYTHON_EXE) layout/png.py $< doc/output_core.png --layers $(KLAYOUT_PATH)/tech/sg13g2.lyp

# Linear tables for the driver and interstage put the knee table alone in the chain.
model: build/model/model_check
	vvp -n $< +linear=$(MODEL_CASES)/linear.txt +ampm=$(MODEL_CASES)/ampm.txt \
	  +driver=$(MODEL_CASES)/linear.txt +interstage=$(MODEL_CASES)/linear.txt +output=$(MODEL_CASES)/knee.txt

build/model/model_check: $(MODEL_RTL) model/model_check_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/model/hawtern_tb: $(MODEL_RTL) model/hawtern_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test: netlists layout model pytest centroid ratings signoff

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

# Every configuration runs whole even after one fails, and each prints its wall time.
signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run signoff/$$config.toml || status=1; \
	  echo "signoff/$$config.toml: wall time $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

sim: netlists layout
	@for bench in $(BENCHES); do signoff sim signoff/hawtern.toml $$bench --corner tt || exit 1; done
	signoff sim signoff/output_core.toml output_stage --corner tt
	signoff sim signoff/bias.toml startup --corner tt
	signoff sim signoff/bias.toml bias_loop --corner tt

# Each block's benches once at the crossed corners of benches/crossings.toml, outside CI.
# The locked corners stay as they are; the logs stay in build/crossings.
crossings: netlists layout
	@mkdir -p build/crossings
	@for config in $(CONFIGS); do \
	  { echo 'include = "signoff/'$$config'.toml"'; echo 'name = "crossings-'$$config'"'; cat benches/crossings.toml; } > build/crossings/$$config.toml; \
	done
	@status=0; for run in $(CROSSING_RUNS); do \
	  config=$${run%%:*}; bench=$${run#*:}; log=build/crossings/$$bench.log; \
	  signoff sim -j 8 build/crossings/$$config.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 > $$log 2>&1 \
	    || { status=1; echo "$$bench: failed, see $$log"; }; \
	  grep -E "^$$bench |^row " $$log; \
	done; exit $$status

# The output L-match must show the collectors R_opt = 25 ohm per side within 10% at 60 GHz.
r1: netlists
	@mkdir -p build/r1
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/r1/
	cd build/r1 && ngspice -b ../../benches/output_match.sp > output_match.log 2>&1
	@awk '/^r_collector_ohm|^x_collector_ohm/ {print} /^r_collector_ohm/ {found = 1; if ($$3 < 22.5 || $$3 > 27.5) bad = 1} \
	  END {if (!found) {print "r1: no r_collector_ohm in build/r1/output_match.log"; exit 1} if (bad) {print "r1: outside 22.5 to 27.5 ohm"; exit 1} print "r1: within 10% of 25 ohm"}' build/r1/output_match.log

# DC resistance and Q of the coil model at 20, 60 and 120 GHz, at both ends of its brackets
coil:
	@mkdir -p build/coil
	cd build/coil && ngspice -b ../../benches/coil.sp > coil.log 2>&1
	@awk '/^coil_pH/ {found = 1} found && NF == 9 {print} END {if (!found) {print "coil: no table in build/coil/coil.log"; exit 1}}' build/coil/coil.log

# Plots and tables of doc/datasheet.md. The table reads the results of `make signoff` (RESULTS),
# so run that first on the same commit and name it in RUN. MODEL=0 leaves out the model's plot
# and rows, and TRIAL=1 lists rows missing from RESULTS instead of failing; both are for trials only.
# slow_cold and slow_hot share one process, so the overdrive runs take slow_cold alone. The mode
# table takes OP1dB and gain at slow_hot as well as tt, because both are lowest there.
datasheet: netlists layout
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy matplotlib
	$(DATASHEET) --inputs-only
	signoff sim -j $(JOBS) signoff/hawtern.toml sparams --corner $(DATASHEET_CORNERS) --samples 0
	signoff sim -j $(JOBS) signoff/hawtern.toml compression --corner $(DATASHEET_CORNERS) --samples 0
	@mkdir -p build/datasheet
	@{ echo 'include = "signoff/hawtern.toml"'; echo 'name = "hawtern-datasheet"'; cat benches/datasheet.toml; } > build/datasheet/hawtern.toml
	signoff sim -j $(JOBS) build/datasheet/hawtern.toml overdrive --corner $(OVERDRIVE_CORNERS) --at vdd=2.625 --at temp=-20,85 --samples 0
	signoff sim -j $(JOBS) build/datasheet/hawtern.toml operating_point --corner tt --samples 0
	signoff sim -j $(JOBS) build/datasheet/hawtern.toml reference --corner $(DATASHEET_CORNERS) --at iref_dc=0.45m,0.5m,0.55m --samples 0
	signoff sim -j $(JOBS) signoff/hawtern.toml power --corner tt --at iref_dc=0.45m,0.5m,0.55m --samples 0
	signoff sim -j $(JOBS) build/datasheet/hawtern.toml modes --corner $(MODE_CORNERS) --at code=$(CODES) --samples 0
	signoff sim -j $(JOBS) build/datasheet/hawtern.toml modes_sparams --corner $(MODE_CORNERS) --at code=$(CODES) --samples 0
	signoff sim -j $(JOBS) build/datasheet/hawtern.toml modes_idle --corner $(MODE_CORNERS) --at code=$(CODES) --samples 0
	signoff sim -j $(JOBS) build/datasheet/hawtern.toml modes_overdrive --corner $(OVERDRIVE_CORNERS) --at vdd=2.625 --at temp=-20,85 --at code=$(CODES) --samples 0
	$(DATASHEET) --document doc/datasheet.md

# Output stage current against swing at about constant current-limited power, on the schematic
# output core; the scratch netlists and runs stay in build/trade.
trade: netlists layout
	python3 doc/trade.py --jobs $(JOBS) --png doc/datasheet/trade.png

clean:
	rm -rf build
