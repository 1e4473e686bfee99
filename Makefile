# despur-ringpll
SHELL := /bin/bash
PYTHON ?= python3
export PYTHON
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
GENERATED := spice/constants.spice model/pllmodel/constants.py rtl/pll_pkg.sv
export PYTHONPATH := $(CURDIR)/model

.PHONY: all setup netlist layout constants unit check lock lock-whole lock-cosim watchdog-cosim behavioural ring model logic cases delays timing crossings crossings-passives outdrv-handover plots flow clean

all: netlist layout

# Python packages the model, measurements and plots import (np.trapezoid needs NumPy 2)
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check \
	    'numpy>=2.0' 'scipy>=1.13' 'matplotlib>=3.8' 'pytest>=8.0' 'cocotb>=2.0'

netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< build/xschem

# Drawn cells: one Magic Tcl script a cell, each writing CELL.gds in build/layout
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "layout: $< wrote no $@ (see build/layout/$*.log)" >&2; exit 1; }

# Shared constants: committed copies, rebuilt into build/generated for the sign-off comparison
constants:
	tclsh scripts/constants.tcl design/constants.tsv .

build/generated: design/constants.tsv scripts/constants.tcl
	tclsh scripts/constants.tcl design/constants.tsv build/generated

unit: setup netlist layout
	$(PYTHON) -m pytest -q

# The test command: unit tests, then sign-off of every configuration, every row at every corner
# The loop's configuration runs in front, the others beside it; their logs follow it.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BESIDE := $(filter-out signoff/pll.toml,$(CONFIGS))
check: setup netlist layout build/generated unit
	@pids=""; for config in $(BESIDE); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/signoff.$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/pll.toml 2>&1 | tee build/signoff.pll.log; \
	for pid in $$pids; do wait $$pid; done; \
	for config in $(BESIDE); do cat build/signoff.$$(basename $$config .toml).log; done
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    tail -n 1 build/signoff.$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	        { echo "check: $$config is not signed off or open" >&2; exit 1; }; \
	done

# The main job: the loop bench at the typical corner, printing each simulation's start and end
# while it runs, then its figures and the lock plot
LOCK_DIR := build/signoff/pll.sim.loop/spec/loop/tt
lock: setup netlist layout
	@mkdir -p build && rm -f $(LOCK_DIR)/bench.log
	@signoff sim signoff/pll.toml loop --corner tt > build/lock.log 2>&1 & sim=$$!; \
	    tail -F -n +1 --pid=$$sim $(LOCK_DIR)/bench.log 2>/dev/null; \
	    wait $$sim; status=$$?; cat build/lock.log; \
	    $(PYTHON) -m pllmodel.plot_lock $(LOCK_DIR) doc/plots/lock_tt.png && exit $$status

# The whole loop on transistors from the preset tap at one corner (CORNER=tt, ss or ff), over the
# settling run's length: 40 minutes or more of one core. Results are recorded in doc/runs.
CORNER ?= tt
LOOP_COMMAND := tclsh benches/pll.tcl loop
# every leaf cell, as the library of signoff/pll.toml lists them
LOOP_CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]$$/\1/p' signoff/pll.toml)
lock-whole: setup netlist layout
	@mkdir -p build/whole
	@printf '%s\n' 'include = "signoff/pll.toml"' '[[bench]]' 'name = "loop_whole"' \
	    'command = "$(LOOP_COMMAND)"' 'cell = [$(LOOP_CELLS)]' 'minutes = 360' > build/whole/pll_whole.toml
	LOOP_RUN=whole signoff sim build/whole/pll_whole.toml loop_whole --corner $(CORNER)

# The RTL edge counter and lock detector in Icarus through d_cosim, watching a settling run at
# N = 20 to the end of its fifth lock window (CORNER=tt, ss or ff): about 25 minutes of one core.
# Results are recorded in doc/runs.
lock-cosim: setup netlist layout
	@mkdir -p build/cosim
	@printf '%s\n' 'include = "signoff/pll.toml"' '[[bench]]' 'name = "lock_cosim"' \
	    'command = "tclsh benches/lock_cosim.tcl"' 'cell = [$(LOOP_CELLS)]' 'minutes = 120' > build/cosim/lock.toml
	signoff sim build/cosim/lock.toml lock_cosim --corner $(CORNER)

# The RTL watchdog in Icarus, through ngspice's d_cosim, gates the pump of the transistor core while
# the reference is stopped (CORNER=tt, ss or ff, default ff). ff runs at 125 C and 1.71 V, where the
# held vctrl droops fastest, and tt and ss at their own settings. Results are recorded in doc/runs.
WATCHDOG_CORNER = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ff)
WATCHDOG_AT = $(if $(filter ff,$(WATCHDOG_CORNER)),--at temp=125 --at vdd=1.71)
WATCHDOG_OUT ?= build/signoff/watchdog_$(WATCHDOG_CORNER)

watchdog-cosim: setup netlist layout
	@mkdir -p build/cosim
	@printf '%s\n' 'include = "signoff/pll.toml"' '[[bench]]' 'name = "watchdog_cosim"' \
	    'command = "tclsh benches/watchdog_cosim.tcl"' 'cell = [$(LOOP_CELLS)]' 'minutes = 240' > build/cosim/watchdog.toml
	signoff sim build/cosim/watchdog.toml watchdog_cosim --corner $(WATCHDOG_CORNER) $(WATCHDOG_AT) --out $(WATCHDOG_OUT)

# Behavioural loop at N = 20 (ideal pump), used to settle the loop values
behavioural:
	mkdir -p build && cd benches && ngspice -b loop_behavioural.sp > ../build/loop_behavioural.log
	$(PYTHON) -m pllmodel.loop_figures behavioural build/loop_behavioural.txt 20

ring: netlist
	signoff sim signoff/pll.toml ring --corner $(CORNER)

# Block measurements and the phase-domain model at one corner
model: setup netlist layout
	signoff sim signoff/pll.toml model --corner $(CORNER)

# Logic bench: reset test and the cocotb cases around the block tables in tests/cases
logic: setup
	signoff sim signoff/pll.toml logic

# Block tables of every corner from the model bench, for the logic bench
cases: setup netlist layout
	tclsh scripts/cases.tcl

# The short benches at the crossings, outside CI; results go to doc/runs/crossings.md. Slow and
# cold, fast and hot at low supply, then the passives against the transistors: slow transistors
# with low resistors and capacitors, fast ones with high, at their corners' supply and temperature.
CROSSING_BENCHES := ring band_steps supply pump ldo_ac ldo_sweep preset_settle pump_reference outdrv_stop divider_ratio
CROSSING_CONFIG := build/crossings/pll_passives.toml
crossings: setup netlist layout
	signoff sim signoff/pll.toml $(CROSSING_BENCHES) --corner ss --at temp=-40 \
	    --out build/signoff/crossing_ss_cold 2>&1 | tee build/crossing_ss_cold.log
	signoff sim signoff/pll.toml $(CROSSING_BENCHES) --corner ff --at temp=125 --at vdd=1.71 \
	    --out build/signoff/crossing_ff_hot 2>&1 | tee build/crossing_ff_hot.log
	$(MAKE) crossings-passives

crossings-passives: setup netlist layout
	@mkdir -p build/crossings
	@printf '%s\n' 'include = "signoff/pll.toml"' \
	    '[[corner]]' 'name = "ss_passives_low"' 'process = "ss"' 'vdd = 1.71' 'temp = 125' 'res = "low"' 'cap = "low"' \
	    '[[corner]]' 'name = "ff_passives_high"' 'process = "ff"' 'vdd = 1.89' 'temp = -40' 'res = "high"' 'cap = "high"' \
	    > $(CROSSING_CONFIG)
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner ss_passives_low \
	    --out build/signoff/crossing_ss_passives_low 2>&1 | tee build/crossing_ss_passives_low.log
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner ff_passives_high \
	    --out build/signoff/crossing_ff_passives_high 2>&1 | tee build/crossing_ff_passives_high.log

# The output select handing over both ways with the PLL clock running at 1 GHz and 500 MHz, at one
# corner (CORNER=tt, ss or ff), outside CI: about a minute and a half
HANDOVER_CONFIG := build/handover/pll_handover.toml
outdrv-handover: netlist
	@mkdir -p build/handover
	@printf '%s\n' 'include = "signoff/pll.toml"' '[[bench]]' 'name = "outdrv_handover"' \
	    'deck = "benches/outdrv_handover.sp"' > $(HANDOVER_CONFIG)
	signoff sim $(HANDOVER_CONFIG) outdrv_handover --corner $(CORNER)

# The logic through the stock OpenROAD flow in build/flow, and the flow bench's figures from it
flow:
	tclsh benches/flow.tcl

# The routed delays from REF into the watchdog's samples on FB, for the logic bench's plant, from
# the crossing reports of the last make flow run in build/flow, into tests/cases/logic_delays.json
delays:
	tclsh scripts/logic_delays.tcl build/flow tests/cases/logic_delays.json

# Plots of the datasheet, from the committed block tables
MODEL_SOURCES := $(wildcard model/pllmodel/*.py)
PLOTS := $(foreach corner,tt ss ff,doc/plots/tuning_$(corner).png) doc/plots/phase_noise_tt.png
plots: setup $(PLOTS)

doc/plots/tuning_%.png: tests/cases/blocks_%.json $(MODEL_SOURCES)
	$(PYTHON) -m pllmodel.plot_tuning $< $@

doc/plots/phase_noise_tt.png: tests/cases/blocks_tt.json $(MODEL_SOURCES)
	$(PYTHON) -m pllmodel.plot_noise $< 20 $@

# Start-up and mode timing table from the logic bench's run
TIMING_RESULTS := build/signoff/pll.sim.logic/spec/logic/tt/cocotb/logic_results.jsonl
timing: logic
	tclsh scripts/timing.tcl $(TIMING_RESULTS) doc/timing.md

clean:
	rm -rf build
