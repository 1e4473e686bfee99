# Timing constraints of pll_logic, for the flow and its corner reports

# Clocks
# FB runs at most 1835 MHz / 10 = 183.5 MHz (5.45 ns): the fastest band at the top of the
# control window at ff, ring bench, schematic. We time it at 5 ns. FB is high for one counter
# clock, two ring cycles, whatever N: 1.09 ns at 1835 MHz.
set ref_period 20.0
set fb_period 5.0
set fb_high [expr {2.0 / 1.835}]
create_clock -name ref -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period -waveform [list 0.0 $fb_high] [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port, driven and read by a host on REF
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref -max [expr {0.3 * $ref_period}] $register_inputs
set_input_delay -clock ref -min 0.5 $register_inputs
set_output_delay -clock ref -max [expr {0.3 * $ref_period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock ref -min 0.0 [get_ports {reg_rdata[*]}]

# pll_core controls: quasi-static, but launched by REF flops next to the core
set controls [get_ports {pd cp_en code[*] preset_en tap[*] step[*] ldo_pre ring_en band[*] m[*]
    sel out_en}]
set_output_delay -clock ref -max [expr {0.1 * $ref_period}] $controls
set_output_delay -clock ref -min 0.0 $controls

# The reset is asynchronous to both clocks. It is bounded like the crossings below, and each
# domain releases it through its own two flops.
set_input_delay -clock ref 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $fb_period
set_false_path -hold -from [get_ports rst_n]

# Crossings
# Each crossing ends on the first flop of a two-flop synchroniser and is bounded by one FB period
# with no hold check. The bound keeps the Gray counts to one changing bit at the capture flops.
# Edge count (Gray) and watchdog flag, FB to REF
set fb_to_ref [get_pins {u_counter.gray_meta*/D u_watchdog.lost_meta*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to $fb_to_ref $fb_period
set_false_path -hold -from [get_clocks fb] -to $fb_to_ref

# Reference count (Gray) and the flag's acknowledge, REF to FB
set ref_to_fb [get_pins {u_watchdog.gray_meta*/D u_watchdog.ack_sync[0]*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to $ref_to_fb $fb_period
set_false_path -hold -from [get_clocks ref] -to $ref_to_fb

# Reference count (Gray) into the fast pump gate, REF to FB. It is caught on the falling edge of
# FB by one flop, and only its register and the one behind it reach the comparison, which is used
# on the next rising edge. The same bound applies.
set ref_to_gate [get_pins {u_watchdog.gray_fall*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to $ref_to_gate $fb_period
set_false_path -hold -from [get_clocks ref] -to $ref_to_gate

# The watchdog flag and the fast gate drive cp_en straight from the FB domain, so that the pump
# stops with the reference gone. Their paths to the port get the same bound.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_ports cp_en] $fb_period
set_false_path -hold -from [get_clocks fb] -to [get_ports cp_en]

# Reference gap flag, FB to REF, and its acknowledge, REF to FB. They cross like the watchdog's
# flag, onto the first flop of a two-flop synchroniser with the same bound and no hold check.
set gap_to_ref [get_pins {u_gap.gap_meta*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to $gap_to_ref $fb_period
set_false_path -hold -from [get_clocks fb] -to $gap_to_ref
set gap_to_fb [get_pins {u_gap.ack_sync[0]*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to $gap_to_fb $fb_period
set_false_path -hold -from [get_clocks ref] -to $gap_to_fb
