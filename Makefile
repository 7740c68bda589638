# Gyrelle receiver front end

PYTHON_VENV := .venv
export PATH := $(CURDIR)/$(PYTHON_VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PDK_ROOT ?= /opt/pdk

.PHONY: all setup rtl layout receiver sim test check clean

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

# drawn core, from its Magic script
layout: build/layout/gyrelle_switch_bank.gds
build/layout/gyrelle_switch_bank.gds: layout/gyrelle_switch_bank.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/layout/magic.log 2>&1
	test -s $@ || { cat build/layout/magic.log; exit 1; }

# the main job: the whole receiver at one corner
receiver: setup rtl
	signoff sim signoff/gyrelle.toml receiver --corner $(CORNER) --samples 0

# one bench at one corner: make sim BENCH=idle CORNER=ss_cold
sim: setup rtl
	signoff sim signoff/gyrelle.toml $(BENCH) --corner $(CORNER) --samples 0

test: setup
	$(PYTHON_VENV)/bin/python -m pytest -q tests

# what CI runs: build, unit tests, every sign-off configuration, open items
check: setup rtl layout test
	status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
