SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -e -o pipefail -c

PYTHON ?= python3
CORNER ?= typ
NOISE_CORNER ?= slow
TEMP ?=
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

# iverilog takes TEMP from the environment as its scratch folder, so the temperature stays a make variable only
unexport TEMP

-include layout/layout.mk

.PHONY: all netlists rtl typ cal inl noise buffer comp logic model lambda-sweep flow plots test signoff clean crossings startup powerup noise-time

all: netlists rtl build/overstress/probes.sp build/core/core.spice build/core/channel_core.spice layout

netlists: $(NETLISTS)

# xschem exits 0 when a kit symbol is missing, so the word it leaves in the netlist stops the build
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/tmp.$* $<
	if grep -q "IS MISSING" build/xschem/tmp.$*/$*.spice; then grep "IS MISSING" build/xschem/tmp.$*/$*.spice; exit 1; fi
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/tmp.$*/$*.spice > $@
	rm -rf build/xschem/tmp.$*

# the drawn core's schematic: its children and the hand-written level; the channel lists lvlshift as a
# cell of its own, since the comparator's enables use it too, so its copy of the core leaves it out
CORE_CELLS := lpf trim lvlshift gatedrive clamp
build/core/core.spice: $(patsubst %,build/xschem/%.spice,$(CORE_CELLS)) spice/core.sp
	mkdir -p build/core
	cat $^ > $@

build/core/channel_core.spice: $(patsubst %,build/xschem/%.spice,$(filter-out lvlshift,$(CORE_CELLS))) spice/core.sp
	mkdir -p build/core
	cat $^ > $@

# the chain bench's probes of every transistor's gate and drain voltages
# the chain bench simulates the extracted core, so the core's devices are probed by their extracted names
CHANNEL_NETLISTS := $(filter-out $(patsubst %,build/xschem/%.spice,$(filter-out lvlshift,$(CORE_CELLS))),$(NETLISTS))
build/overstress/probes.sp: scripts/overstress.py benches/chain.sp benches/include/chain_meas.sp spice/urbcds.sp $(CHANNEL_NETLISTS) build/extracted/core.spice
	mkdir -p build/overstress
	$(PYTHON) scripts/overstress.py --out $@ $(CHANNEL_NETLISTS) build/extracted/core.spice spice/urbcds.sp > build/overstress/devices.txt

# the power-up benches' probes also record each transistor's most forward junction
build/overstress/powerup_%.sp: scripts/overstress.py benches/powerup_%.sp benches/include/powerup_run.sp spice/urbcds.sp $(CHANNEL_NETLISTS) build/extracted/core.spice
	mkdir -p build/overstress
	$(PYTHON) scripts/overstress.py --junctions --deck benches/powerup_$*.sp --out $@ $(CHANNEL_NETLISTS) build/extracted/core.spice spice/urbcds.sp > /dev/null

build/extracted/core.spice: build/layout/core.gds build/core/channel_core.spice build/xschem/lvlshift.spice
	signoff extract signoff/urbcds.toml core

rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cal_sar_cosim.sv rtl/cal_sar.sv

# a corner's name, or its process for the make targets of the specification (ss is the slow corner)
CORNER_tt := typ
CORNER_ss := slow
CORNER_ff := fast
CORNER_NAME = $(or $(CORNER_$(CORNER)),$(CORNER))
AT_TEMP = $(if $(TEMP),--at temp=$(TEMP),)
SIM = signoff sim signoff/urbcds.toml

typ: all
	$(SIM) chain --corner typ --samples 0

cal: all
	$(SIM) cal --corner $(CORNER_NAME) --samples 0 $(AT_TEMP)

inl buffer comp: all
	$(SIM) $@ --corner $(CORNER_NAME) --samples 0 $(AT_TEMP)

noise: all
	$(SIM) noise --corner $(NOISE_CORNER)

logic:
	$(SIM) logic

model:
	$(PYTHON) -m pytest -q tests/test_window.py tests/test_model.py

# the model bench at the slow corner, then the model's noise against lambda and pixel rate on its parameters;
# the sweep is ungated, so a missed model_gain row is reported and the sweep still reads the parameter file
lambda-sweep: all
	rm -rf build/lambda_sweep
	$(SIM) model --corner slow -j 1 --out build/lambda_sweep/run || echo "lambda-sweep: the model bench missed a row or failed; see build/lambda_sweep/run"
	$(PYTHON) -m model.sweep --parameters build/lambda_sweep/run/spec/model/slow/parameters.json \
	  --json build/lambda_sweep/sweep.json --doc doc/lambda_sweep.md --command "make lambda-sweep"
	$(PYTHON) scripts/plots.py lambda-sweep build/lambda_sweep/sweep.json doc/lambda_sweep.png

# the datasheet's figures: the waveform bench at typical and the model bench at each corner, run in parallel;
# a missed row still leaves its figures, and a run that left none stops the plot
PLOT_CORNERS := typ slow fast slow_cold
plots: all
	rm -rf build/plots
	mkdir -p build/plots
	signoff sim signoff/plots.toml waveform --corner typ --samples 0 -j 1 --out build/plots/waveform > build/plots/waveform.log 2>&1 &
	for corner in $(PLOT_CORNERS); do
	  signoff sim signoff/urbcds.toml model --corner $$corner --samples 0 -j 1 --out build/plots/model.$$corner > build/plots/model.$$corner.log 2>&1 &
	done
	wait
	$(PYTHON) scripts/plots.py waveform build/plots/waveform doc/waveform.png
	$(PYTHON) scripts/plots.py gain-code doc/gain_code.png $(foreach corner,$(PLOT_CORNERS),$(corner)=build/plots/model.$(corner)/spec/model/$(corner))
	$(PYTHON) scripts/plots.py layout build/layout/core.gds doc/layout.png

# records outside CI: the bias at the calibration's first decision from zero supplies at slow_cold and fast,
# and power-up with either supply first at slow and fast, each run in its own folder
STARTUP_CORNERS := slow_cold fast
POWERUP_CORNERS := slow fast
startup: all
	for corner in $(STARTUP_CORNERS); do
	  signoff sim signoff/records.toml startup --corner $$corner --samples 0 -j 1 --out build/startup/$$corner > build/startup.$$corner.log 2>&1 &
	done
	wait
	grep -h -e "_err_" -e "^row" build/startup.*.log

powerup: all build/overstress/powerup_vdda_first.sp build/overstress/powerup_vdrv_first.sp
	for corner in $(POWERUP_CORNERS); do
	  for order in vdda_first vdrv_first; do
	    signoff sim signoff/records.toml powerup_$$order --corner $$corner --samples 0 -j 1 --out build/powerup/$$order.$$corner > build/powerup.$$order.$$corner.log 2>&1 &
	  done
	done
	wait
	grep -H -e "_ua " -e "junction_max" build/powerup.*.log

# the noise estimate against a seeded transient of the chain at the slow corner, outside CI
noise-time: all
	rm -rf build/noise_time
	signoff sim signoff/noise_time.toml noise_time --corner slow --samples 0 -j 1 --out build/noise_time/run
	$(PYTHON) -m model.noise_time record --run build/noise_time/run/spec/noise_time/slow/noise_time.json \
	  --doc doc/noise_time.md --command "make noise-time"

# the search logic through the kit's stock OpenROAD flow, RTL to routed GDS
flow:
	$(SIM) flow -j 1

test: all
	$(PYTHON) -m pytest -q tests
	echo "open items (signoff/pending):"
	# grep's status 1 is an empty list; a missing or unreadable list stops the target
	listed=0
	grep -v -e '^#' -e '^$$' signoff/pending || listed=$$?
	if [ $$listed -eq 1 ]; then echo "none"; elif [ $$listed -ne 0 ]; then exit $$listed; fi
	status=0
	signoff run signoff/urbcds_core.toml || status=1
	signoff run signoff/urbcds.toml || status=1
	exit $$status

# each block's shortest bench once at every crossing, outside CI; the report keeps failed and missing runs
CROSSING_BENCHES := cal chain inl buffer buffer_settle buffer_noise comp
CROSSINGS = $(shell $(PYTHON) -c "import tomllib; print(*(c['name'] for c in tomllib.load(open('signoff/crossings.toml', 'rb'))['corner']))")
RUN_BENCHES ?= $(CROSSING_BENCHES)
RUN_CROSSINGS ?= $(CROSSINGS)

crossings: all
	rm -rf build/crossings
	mkdir -p build/crossings
	# one crossing a core, its benches one after another
	for corner in $(RUN_CROSSINGS); do
	  (
	    for bench in $(RUN_BENCHES); do
	      status=0
	      signoff sim signoff/crossings.toml $$bench --corner $$corner --samples 0 -j 1 --out build/crossings/run.$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1 || status=$$?
	      echo $$status > build/crossings/$$bench.$$corner.rc
	      head -1 build/crossings/$$bench.$$corner.log
	    done
	  ) &
	done
	wait
	$(PYTHON) scripts/crossings.py --config signoff/crossings.toml --logs build/crossings --benches $(CROSSING_BENCHES) \
	  --command "make crossings RUN_BENCHES='$(RUN_BENCHES)' RUN_CROSSINGS='$(RUN_CROSSINGS)'" --out doc/crossings.md

clean:
	rm -rf build
