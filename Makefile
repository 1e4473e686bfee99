# despur-ringpll
SHELL := /bin/bash
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
GENERATED := spice/constants.spice model/pllmodel/constants.py rtl/pll_pkg.sv
export PYTHONPATH := $(CURDIR)/model

.PHONY: all setup netlist constants unit check lock behavioural ring clean

all: netlist

# Python packages the model, measurements and plots import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< build/xschem

# Shared constants: committed copies, rebuilt into build/generated for the sign-off comparison
constants:
	tclsh scripts/constants.tcl design/constants.tsv .

build/generated: design/constants.tsv scripts/constants.tcl
	tclsh scripts/constants.tcl design/constants.tsv build/generated

unit: setup
	$(PYTHON) -m pytest -q

# The test command: unit tests, then sign-off of every row at every corner
check: setup netlist build/generated unit
	signoff run signoff/pll.toml 2>&1 | tee build/signoff.log
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# The main job: the whole transistor loop at the typical corner, with its lock-transient plot
lock: setup netlist
	signoff sim signoff/pll.toml loop --corner tt
	$(PYTHON) -m pllmodel.plot_lock build/signoff/pll.sim.loop/spec/loop/tt doc/plots/lock_tt.png

# Behavioural loop at N = 20, used to settle the loop values
behavioural:
	mkdir -p build && cd benches && ngspice -b loop_behavioural.sp > ../build/loop_behavioural.log
	$(PYTHON) -m pllmodel.loop_figures build/loop_behavioural.txt 20

ring: netlist
	signoff sim signoff/pll.toml ring --corner tt

clean:
	rm -rf build
