# Gyrelle receiver front end

PYTHON_VENV := .venv
export PATH := $(CURDIR)/$(PYTHON_VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PDK_ROOT ?= /opt/pdk

.PHONY: all setup rtl logic layout picture receiver sim flow test check refit path-ripple crossings points recalibration plots datasheet grid-evidence clean

all: rtl layout

# Python for the measurement scripts, the model and the tests
setup: $(PYTHON_VENV)/.ready
$(PYTHON_VENV)/.ready: requirements.txt
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON_VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# calibration logic, compiled for ngspice's d_cosim
rtl: build/rtl/gyrelle_cal.vvp
build/rtl/gyrelle_cal.vvp: rtl/gyrelle_cal.sv rtl/gyrelle_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s gyrelle_cal_cosim -o $@ rtl/gyrelle_cal_cosim.sv rtl/gyrelle_cal.sv

# the logic's own testbench and reset test, in Icarus
logic:
	sh benches/logic.sh

# drawn core, from its Magic script
layout: build/layout/gyrelle_switch_bank.gds
build/layout/gyrelle_switch_bank.gds: layout/gyrelle_switch_bank.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/layout/magic.log 2>&1
	test -s $@ || { cat build/layout/magic.log; exit 1; }

# its capacitance, with each transistor's fingers merged, for the simulations
layout: build/layout/gyrelle_switch_bank.pex.spice
build/layout/gyrelle_switch_bank.pex.spice: build/layout/gyrelle_switch_bank.gds layout/extract.tcl layout/pex.py circuits/gyrelle_switch_bank.spice
	rm -f build/layout/gyrelle_switch_bank.merged.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/extract.tcl < /dev/null > extract.log 2>&1
	test -s build/layout/gyrelle_switch_bank.merged.spice || { cat build/layout/extract.log; exit 1; }
	python3 layout/pex.py build/layout/gyrelle_switch_bank.merged.spice circuits/gyrelle_switch_bank.spice $@

# the layout picture in doc/, from the built GDS
picture: build/layout/gyrelle_switch_bank.gds
	klayout -zz -r layout/render.py

# the main job: the whole receiver at one corner
receiver: setup rtl layout
	signoff sim signoff/gyrelle.toml receiver --corner $(CORNER) --samples 0

# one bench at one corner: make sim BENCH=idle CORNER=ss_cold
sim: setup rtl layout
	signoff sim signoff/gyrelle.toml $(BENCH) --corner $(CORNER) --samples 0

# calibration logic through the stock OpenROAD flow, run in build/flow
flow:
	python3 flow/run.py --out build/flow

# every fitted figure again with other baseline orders and a window 0.2 us
# later, on runs made 0.2 us longer (outside CI, about 45 CPU-minutes); the
# nominal idle draw is run as a pair here
refit: setup rtl layout
	for bench in receiver blocker; do \
	  out=build/refit/$$bench; \
	  signoff sim signoff/gyrelle.toml $$bench --corner $(CORNER) --samples 0 --at t_extra=0.2e-6 --out $$out || exit 1; \
	  $(PYTHON_VENV)/bin/python benches/measure.py $$bench --refit --dir $$out/spec/$$bench/$(CORNER)_t_extra_2e-07 || exit 1; \
	done
	signoff sim signoff/gyrelle.toml idle --corner $(CORNER) --samples 0 --at t_extra=0.2e-6 --at paired=1 --out build/refit/idle
	$(PYTHON_VENV)/bin/python benches/measure.py idle --refit --dir build/refit/idle/spec/idle/$(CORNER)_paired_1.0_t_extra_2e-07

# supply ripple at the path nodes and TIA outputs, with every supply group
# rippled and then the LO path, the TIAs and the bias each left quiet
path-ripple: setup layout
	signoff sim signoff/gyrelle.toml path_ripple --corner $(CORNER) --samples 0 --out build/path_ripple/all
	signoff sim signoff/gyrelle.toml path_ripple --corner $(CORNER) --samples 0 --at ripple_lo=0 --out build/path_ripple/lo_quiet
	signoff sim signoff/gyrelle.toml path_ripple --corner $(CORNER) --samples 0 --at ripple_baseband=0 --out build/path_ripple/baseband_quiet
	signoff sim signoff/gyrelle.toml path_ripple --corner $(CORNER) --samples 0 --at ripple_bias=0 --out build/path_ripple/bias_quiet

# the idle bench's fixed time grid on the worst draw of each corner in the CI
# run of commit dbb6d3a: the LO phase pair at the deck's grid step with 5, 10
# and 20 mV of ripple, and at half and a quarter of the step, side by side
# (outside CI; at 14 ps about 7 CPU-hours, 82 minutes on eight cores)
grid-evidence: setup rtl layout
	signoff sim benches/grid.toml grid_evidence --corner tt,ss_cold,ff_hot -j 3 --out build/grid_evidence

# block benches at the corner crossings, outside CI
CROSSINGS := slow_hot fast_hot_low_supply fast_cold_high_supply slow_low_passives fast_high_passives sf fs
CROSSING_BENCHES := core lo_path tia_loop tia_ac bias_loop dac comparator startup cosim
crossings: setup rtl layout
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 3 --out build/crossings/$$corner || exit 1; \
	done

# transistor points for the datasheet's blocker curve, at tt (outside CI,
# about 25 CPU-minutes a run): -3 dBm at 20 and 80 MHz, +3 and +6 dBm at 40 MHz
POINTS := offset_blocker=20e6 offset_blocker=80e6 incident_blocker=0.632 incident_blocker=0.893
points: setup rtl layout
	for point in $(POINTS); do \
	  signoff sim signoff/gyrelle.toml blocker --corner tt --samples 0 --at $$point --out build/points/$$point || exit 1; \
	done

# operation with a -28 dBm carrier at the LO, then 5 us of reset and a second
# calibration (outside CI, over an hour of CPU a corner)
recalibration: setup rtl layout
	signoff sim benches/long.toml recalibration --corner $(CORNER) --samples 0 --out build/long/recalibration_$(CORNER)

# the model's datasheet curves in doc/, from a recorded parameter file and the
# transistor points beside it
plots: setup
	$(PYTHON_VENV)/bin/python model/plots.py model/data/parameters_tt.json model/data/transistor_points.csv --out doc

# the datasheet's tables and curves from the recorded sign-off run in doc/records
# (python3 doc/record.py CLONE "RUN" copies a finished run there first)
datasheet: plots
	$(PYTHON_VENV)/bin/python doc/characteristics.py doc/characteristics.rst

test: setup
	$(PYTHON_VENV)/bin/python -m pytest -q tests

# what CI runs: build, unit tests, every sign-off configuration, open items
# The configurations run side by side, since the drawn core's checks are
# mostly single-threaded. The CPU minutes are the user and system time of
# each signoff run's children.
check: setup rtl layout test
	rm -rf build/cpu && mkdir -p build/cpu
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( /usr/bin/time -q -f "%e %U %S" -o build/cpu/$$name.txt signoff run $$config > build/cpu/$$name.log 2>&1; \
	    echo $$? > build/cpu/$$name.status ) & \
	done; \
	wait
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/cpu/$$name.log; \
	  test "$$(cat build/cpu/$$name.status)" = 0 || status=1; \
	  awk -v name=$$name '{printf "== %s: %.1f wall minutes, %.1f CPU minutes\n", name, $$1 / 60, ($$2 + $$3) / 60}' build/cpu/$$name.txt; \
	done; \
	cat build/cpu/*.txt | awk '{cpu += $$2 + $$3; if ($$1 > wall) wall = $$1} END {printf "== all signoff runs: %.1f wall minutes, %.1f CPU minutes\n", wall / 60, cpu / 60}'; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
