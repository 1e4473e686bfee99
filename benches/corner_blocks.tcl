# Block measurements of a corner for the command benches: settings, JSON sections and the
# measurement that the loop and model benches both make
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] blocks.tcl]
package require json
package require json::write

# The corner from signoff's environment, the shared constants, and the measurement settings
proc corner_settings {} {
    global env root run_dir header netlist vdd temp corner python constants
    global v_mid vctrl_low vctrl_high tap_first tap_step tap_count band_max code_max n_max
    global levels ring_holds ring_window ring_steps ring_groups pump_levels pump_codes
    global noise_code isf_kicks isf_cycles isf_settle isf_steps isf_share target_hz other_temp
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set run_dir $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set vdd $env(SIGNOFF_VDD)
    set temp $env(SIGNOFF_TEMP)
    set corner $env(SIGNOFF_CORNER)
    foreach name {vdd temp} {
        if {![is_number [set $name]]} {
            fail "SIGNOFF_[string toupper $name] is not a number: [set $name]"
        }
    }
    set python [expr {[info exists env(PYTHON)] && $env(PYTHON) ne "" ? $env(PYTHON) : "python3"}]
    set constants [read_constants [file join $root design constants.tsv]]
    foreach name {v_mid vctrl_low vctrl_high tap_first tap_step tap_count band_max code_max n_max} {
        set $name [dict get $constants $name]
    }

    # Settings
    # The holds follow the regulator's settling after the ring starts, after a 0.1 V step of vctrl
    # up and down, and after a band change; the bench log prints each point's drift between its
    # last two windows.
    set levels [list $vctrl_low $tap_first $v_mid [expr {$tap_first + ($tap_count - 1) * $tap_step}] $vctrl_high]
    set ring_holds {200e-9 60e-9 100e-9 60e-9}
    set ring_window 15e-9
    set ring_steps 25
    # the first group's step is set for 2.7 GHz, above band 0 at the top of the window at ff
    set ring_groups {{{0} 2.7e9} {{1 2 3} 0} {{4 5 6 7} 0}}
    set pump_levels [list $vctrl_low $v_mid $vctrl_high]
    set pump_codes {}
    for {set code 1} {$code <= $code_max} {incr code} {
        lappend pump_codes $code
    }
    set noise_code 16
    set isf_kicks 24
    set isf_cycles 4
    set isf_settle 60e-9
    set isf_steps 80
    set isf_share 0.005
    set target_hz 1e9

    # the other end of the temperature range: -40 C at the hot corner, 125 C at tt and the cold one
    set other_temp [expr {$temp > 100 ? -40 : 125}]
}

proc number_text {value} {
    if {![is_number $value]} {
        error "value '$value' is not a finite number"
    }
    return [format %.7g $value]
}

proc json_numbers {values} {
    return [json::write array {*}[lmap value $values {number_text $value}]]
}

proc json_rows {rows} {
    return [json::write array {*}[lmap row $rows {json_numbers $row}]]
}

proc json_dict {pairs} {
    set fields {}
    foreach {key value} $pairs {
        lappend fields $key $value
    }
    return [json::write object {*}$fields]
}

# Ring section of blocks.json, with the settling drift, vreg and vreg load of every point
proc ring_json {results} {
    global levels band_max
    set table [ring_table $results $levels]
    foreach key {drift_pct vreg load_a} {
        set rows($key) {}
        for {set band 0} {$band <= $band_max} {incr band} {
            lappend rows($key) [lmap level $levels {dict get [ring_point $results $band $level] $key}]
        }
    }
    return [json_dict [list vctrl_v [json_numbers $levels] freq_hz [json_rows $table] \
        drift_pct [json_rows $rows(drift_pct)] vreg_v [json_rows $rows(vreg)] load_a [json_rows $rows(load_a)]]]
}

proc pump_json {pump} {
    return [json_dict [list vout_v [json_numbers [dict get $pump vout_v]] code [json_numbers [dict get $pump code]] \
        up_a [json_rows [dict get $pump up_a]] down_a [json_rows [dict get $pump down_a]]]]
}

proc filter_json {filter} {
    return [json_dict [list r_ohm [number_text [dict get $filter r_ohm]] c1_f [number_text [dict get $filter c1_f]] \
        c2_f [number_text [dict get $filter c2_f]]]]
}

proc preset_json {preset} {
    return [json_dict [list tap_v [json_numbers [dict get $preset tap_v]] source_v [json_numbers [dict get $preset source_v]] \
        sink_v [json_numbers [dict get $preset sink_v]]]]
}

# Band at V_MID nearest the target, and the table point nearest it
proc nearest_points {results} {
    global v_mid target_hz
    set mid ""
    set any ""
    foreach result $results {
        set distance [expr {abs(log([dict get $result freq] / $target_hz))}]
        if {abs([dict get $result vctrl] - $v_mid) < 1e-9 && ($mid eq "" || $distance < [lindex $mid 0])} {
            set mid [list $distance $result]
        }
        if {$any eq "" || $distance < [lindex $any 0]} {
            set any [list $distance $result]
        }
    }
    return [list [lindex $mid 1] [lindex $any 1]]
}

# Regulator response with the ring's average load at POINT, as its blocks.json section
proc measure_regulator {point} {
    global run_dir
    set waves [file join $run_dir regulator.txt]
    run_block regulator [regulator_deck $point $waves] {vreg_dc}
    lassign [read_waves $waves 2] frequencies gain phase
    return [json_dict [list freq_hz [json_numbers $frequencies] gain [json_numbers $gain] \
        phase_deg [json_numbers $phase] band [dict get $point band] vctrl_v [number_text [dict get $point vctrl]]]]
}

# Ring table, regulator, pump, filter, preset and latency, measured in the bench's own run folder
proc measure_corner_blocks {} {
    global levels ring_groups ring_holds ring_window ring_steps pump_codes pump_levels run_dir
    set ring [measure_ring ring $ring_groups $levels $ring_holds $ring_window $ring_steps ""]
    lassign [nearest_points $ring] mid_point
    note "regulator load taken at band [dict get $mid_point band], [dict get $mid_point vctrl] V"

    set regulator [measure_regulator $mid_point]
    set pump [measure_pump pump $pump_codes $pump_levels ""]
    set filter [measure_filter filter $mid_point ""]
    note "filter: R [dict get $filter r_ohm] ohm, C1 [dict get $filter c1_f] F, C2 [dict get $filter c2_f] F"
    set preset [measure_preset preset ""]
    set latency [measure_latency latency]
    note "latency: divider [dict get $latency divider_s] s, pump [dict get $latency pump_s] s"
    return [dict create ring $ring regulator_json $regulator pump $pump filter $filter preset $preset latency $latency]
}

# Sections of blocks.json that the loop needs
proc loop_sections {shared} {
    global corner temp vdd
    set latency [dict get $shared latency]
    return [list corner [json::write string $corner] temp_c [number_text $temp] vdd_v [number_text $vdd] \
        ring [ring_json [dict get $shared ring]] regulator [dict get $shared regulator_json] \
        pump [pump_json [dict get $shared pump]] filter [filter_json [dict get $shared filter]] \
        preset [preset_json [dict get $shared preset]] \
        latency_s [number_text [dict get $latency latency_s]] \
        latency_divider_s [number_text [dict get $latency divider_s]] \
        latency_pump_s [number_text [dict get $latency pump_s]]]
}
