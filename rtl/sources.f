pll_pkg.sv
pll_reset_sync.sv
pll_edge_counter.sv
pll_watchdog.sv
pll_gap_detect.sv
pll_lock_detect.sv
pll_sequencer.sv
pll_registers.sv
pll_logic.sv
