# Model, loop and margin benches: measure the blocks at the corner, then run the model or the loop
set root [pwd]
source [file join $root benches corner_blocks.tcl]

set mode [lindex $argv 0]
if {[llength $argv] != 1 || $mode ni {model loop margin}} {
    fail "usage: tclsh benches/pll.tcl model|loop|margin"
}
corner_settings
set environment [list env PYTHONPATH=[file join $root model]]

# Margin at the bandwidth limit: the filter, latency and regulator alone, the ring at V_MID only
if {$mode eq "margin"} {
    if {[catch {
        set ring [measure_ring ring $ring_groups [list $v_mid] $ring_holds $ring_window $ring_steps ""]
        lassign [nearest_points $ring] mid_point
        note "regulator load taken at band [dict get $mid_point band], [dict get $mid_point vctrl] V"
        set regulator [measure_regulator $mid_point]
        set filter [measure_filter filter $mid_point ""]
        note "filter: R [dict get $filter r_ohm] ohm, C1 [dict get $filter c1_f] F, C2 [dict get $filter c2_f] F"
        set latency [measure_latency latency]
        note "latency: divider [dict get $latency divider_s] s, pump [dict get $latency pump_s] s"
        set blocks [file join $run_dir blocks.json]
        set handle [open $blocks w]
        puts $handle [json_dict [list corner [json::write string $corner] temp_c [number_text $temp] \
            vdd_v [number_text $vdd] regulator $regulator filter [filter_json $filter] \
            latency_s [number_text [dict get $latency latency_s]]]]
        close $handle
    } message]} {
        note $errorInfo
        fail "$message"
    }
    if {[catch {exec {*}$environment $python -m pllmodel.margin $blocks} output]} {
        fail "margin: $output"
    }
    puts $output
    exit 0
}

if {[catch {
    set start [clock milliseconds]
    note "$mode bench at $corner: $vdd V, $temp C; other temperature $other_temp C"

    # Ring, regulator, pump, filter, preset and latency
    set shared [measure_corner_blocks]
    foreach name {ring pump filter preset latency} {
        set $name [dict get $shared $name]
    }
    lassign [nearest_points $ring] mid_point isf_point
    set sections [loop_sections $shared]

    if {$mode eq "model"} {
        set isf [measure_isf isf $isf_point $isf_kicks $isf_cycles $isf_settle $isf_steps $isf_share]
        lappend sections isf [json_dict [list band [dict get $isf band] vctrl_v [number_text [dict get $isf vctrl_v]] \
            freq_hz [number_text [dict get $isf freq_hz]] phase [json_numbers [dict get $isf phase]] \
            gamma [json_numbers [dict get $isf gamma]] q_max_c [number_text [dict get $isf q_max_c]] \
            q_kick_c [number_text [dict get $isf q_kick_c]] node_c_f [number_text [dict get $isf node_c_f]]]]

        set noise [measure_noise noise $mid_point $noise_code]
        lappend sections noise [json_dict [list freq_hz [json_numbers [dict get $noise freq_hz]] \
            pump_a2_per_hz [json_numbers [dict get $noise pump]] pump_code $noise_code \
            on_time_s [number_text [dict get $latency on_time_s]] \
            resistor_v2_per_hz [json_numbers [lmap value [dict get $noise resistor] {expr {$value * pow([dict get $filter r_ohm], 2)}}]] \
            regulator_v2_per_hz [json_numbers [dict get $noise regulator]] \
            ring_a2_per_hz [json_numbers [dict get $noise ring]] \
            ring_bias_v [json_numbers [dict get $noise ring_bias]]]]

        lappend sections area_um2 [number_text [netlist_area $netlist]]

        # Other end of the temperature range
        set other_ring [measure_ring ring_other $ring_groups $levels $ring_holds $ring_window $ring_steps $other_temp]
        lassign [nearest_points $other_ring] other_mid
        set other_pump [measure_pump pump_other $pump_codes $pump_levels $other_temp]
        set other_filter [measure_filter filter_other $other_mid $other_temp]
        set other_preset [measure_preset preset_other $other_temp]
        lappend sections other_temp [json_dict [list temp_c [number_text $other_temp] ring [ring_json $other_ring] \
            pump [pump_json $other_pump] filter [filter_json $other_filter] preset [preset_json $other_preset]]]
    }

    set blocks [file join $run_dir blocks.json]
    set handle [open $blocks w]
    puts $handle [json_dict $sections]
    close $handle
    note "blocks ready in [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

    set mid_row {}
    for {set band 0} {$band <= $band_max} {incr band} {
        lappend mid_row [dict get [ring_point $ring $band $v_mid] freq]
    }
    set steps [band_steps $mid_row]
    set drift 0.0
    foreach result [expr {$mode eq "model" ? [concat $ring $other_ring] : $ring}] {
        set drift [expr {max($drift, abs([dict get $result drift_pct]))}]
    }
} message]} {
    note $errorInfo
    fail "$message"
}

# Model or loop
if {$mode eq "model"} {
    if {![file exists [file join $root model pllmodel bench.py]]} {
        fail "the model's command (pllmodel.bench) does not exist yet; blocks are in $blocks"
    }
    if {[catch {exec {*}$environment $python -m pllmodel.bench $blocks} output]} {
        fail "model: $output"
    }
    puts $output
    if {![regexp -line {^band_step_min_pct\s*=} $output]} {
        puts "band_step_min_pct = [format %.3f [tcl::mathfunc::min {*}$steps]]"
        puts "band_step_max_pct = [format %.3f [tcl::mathfunc::max {*}$steps]]"
    }
    puts "ring_drift_max_pct = [format %.4f $drift]"
} else {
    if {![file exists [file join $root model pllmodel calibration.py]]} {
        fail "the calibration's command (pllmodel.calibration) does not exist yet; blocks are in $blocks"
    }
    if {[catch {exec {*}$environment $python -m pllmodel.calibration $blocks $n_max} output]} {
        fail "calibration: $output"
    }
    if {[catch {json::json2dict $output} found] || ![dict exists $found band] || ![dict exists $found code]} {
        fail "calibration printed no band and code: $output"
    }
    set band [dict get $found band]
    set code [dict get $found code]
    note "calibration at N = $n_max: band $band, code $code"
    set library [file join $root benches loop.tcl]
    set handle [open $library]
    set text [read $handle]
    close $handle
    if {![regexp -line {^proc loop_runs } $text]} {
        fail "benches/loop.tcl has no procedure loop_runs yet"
    }
    source $library
    loop_runs $blocks $band $code
}
