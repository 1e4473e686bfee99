# Watchdog run on transistors, with the RTL watchdog in Icarus gating the core's pump
set watchdog_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $watchdog_root benches common.tcl]
source [file join $watchdog_root benches loop.tcl]
package require json

# Settings
set watchdog_closed_cycles 4
set watchdog_after_stop 1.5e-6
set watchdog_settle 100e-9
set watchdog_fit_min 300e-9
set watchdog_gap_periods 8
set watchdog_return_cycles 150
set watchdog_relock_error 50e-12
set watchdog_relock_cycles 32
set watchdog_relock_band 10e-3
set watchdog_trim_limit 0.005
set watchdog_sources {rtl/pll_pkg.sv rtl/pll_reset_sync.sv rtl/pll_watchdog.sv benches/cosim/watchdog_top.sv}
set watchdog_columns {ref fb cpen rtlcpen lostfb vctrl vc1 fbpfd}
set watchdog_vectors {v(ref) v(fb) v(cpen) v(rtlcpen) v(lostfb) v(xcore.vctrl) v(xcore.vc1) v(xcore.fbpfd)}

proc watchdog_is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Measurement

# A wrdata file written with wr_singlescale and wr_vecnames: a header of vector names, then rows of
# time and one value a vector. Returns a dict of column lists keyed by the given names.
proc watchdog_read_waves {path names vectors} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set header {}
    set rows 0
    set width [expr {[llength $names] + 1}]
    foreach key [list time {*}$names] {
        set column($key) {}
    }
    set last ""
    foreach line $lines {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        if {$header eq ""} {
            set header $values
            if {[string tolower $header] ne [string tolower [list time {*}$vectors]]} {
                error "$path: header '$header' is not 'time $vectors'"
            }
            continue
        }
        incr rows
        if {[llength $values] != $width} {
            error "$path: row $rows has [llength $values] values, expected $width"
        }
        foreach key [list time {*}$names] value $values {
            if {![watchdog_is_number $value]} {
                error "$path: row $rows holds '$value', not a number"
            }
            lappend column($key) $value
        }
        set time [lindex $values 0]
        if {$last ne "" && $time < $last} {
            error "$path: time goes back at row $rows"
        }
        set last $time
    }
    if {$rows < 2} {
        error "$path: $rows rows of data"
    }
    set waves [dict create]
    foreach key [list time {*}$names] {
        dict set waves $key $column($key)
    }
    return $waves
}

# Times at which a wave crosses level in one direction (rise or fall), linearly interpolated
proc watchdog_crossings {times values level direction} {
    set found {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            if {$direction eq "rise"} {
                set crossed [expr {$previous_value < $level && $value >= $level}]
            } else {
                set crossed [expr {$previous_value >= $level && $value < $level}]
            }
            if {$crossed} {
                lappend found [expr {$previous_time + double($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# The wave on a uniform grid from start to stop, linearly interpolated
proc watchdog_resample {times values start stop step} {
    set count [expr {int(floor(($stop - $start) / $step + 1e-9)) + 1}]
    set samples {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$start + $point * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$time <= $t0 || $t1 == $t0} {
            lappend samples $v0
        } elseif {$time >= $t1} {
            lappend samples $v1
        } else {
            lappend samples [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $samples
}

proc watchdog_mean {times values start stop} {
    set samples [watchdog_resample $times $values $start $stop [expr {($stop - $start) / 200.0}]]
    return [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
}

# Least-squares slope in V/s over a window, on a 1 ns grid
proc watchdog_slope {times values start stop} {
    set step 1e-9
    set samples [watchdog_resample $times $values $start $stop $step]
    set count [llength $samples]
    set middle [expr {($count - 1) / 2.0}]
    set mean [expr {[tcl::mathop::+ {*}$samples] / $count}]
    set sum_xy 0.0
    set sum_xx 0.0
    set index 0
    foreach sample $samples {
        set x [expr {($index - $middle) * $step}]
        set sum_xy [expr {$sum_xy + $x * ($sample - $mean)}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        incr index
    }
    return [expr {$sum_xy / $sum_xx}]
}

proc watchdog_lowest {times values start stop} {
    set lowest ""
    foreach time $times value $values {
        if {$time < $start || $time > $stop} continue
        if {$lowest eq "" || $value < $lowest} {
            set lowest $value
        }
    }
    return $lowest
}

# Edges at or before a time
proc watchdog_edges_until {edges time} {
    set count 0
    foreach edge $edges {
        if {$edge <= $time} {
            incr count
        }
    }
    return $count
}

# The pump's first enable, which must come before the reference stops, and the falls of the RTL's
# and the core's enables after it. The RTL must not disable the pump while the reference runs.
proc watchdog_pump_edges {times waves half stop} {
    set enables [watchdog_crossings $times [dict get $waves cpen] $half rise]
    if {[llength $enables] == 0 || [lindex $enables 0] > $stop} {
        error "the pump was not enabled before the reference stopped"
    }
    set enabled [lindex $enables 0]
    set rtl_falls {}
    foreach fall [watchdog_crossings $times [dict get $waves rtlcpen] $half fall] {
        if {$fall <= $enabled} continue
        if {$fall < $stop} {
            error [format "the RTL disabled the pump at %.1f ns, while the reference ran" [expr {$fall * 1e9}]]
        }
        lappend rtl_falls $fall
    }
    set core_falls {}
    foreach fall [watchdog_crossings $times [dict get $waves cpen] $half fall] {
        if {$fall > $enabled} {
            lappend core_falls $fall
        }
    }
    return [list $enabled $rtl_falls $core_falls]
}

# Figures of one run after the reference stops. In a guarded run the core's pump enable is the
# RTL's cp_en. Otherwise it is held high, and the RTL's output only shows when it would have acted.
# A pump that is never disabled gives pump_disabled 0 and the feedback edges that were left.
proc watchdog_figures {waves vdd guarded settle fit_min} {
    set half [expr {$vdd / 2.0}]
    set times [dict get $waves time]
    set end [lindex $times end]
    set ref_edges [watchdog_crossings $times [dict get $waves ref] $half rise]
    if {[llength $ref_edges] < 2} {
        error "[llength $ref_edges] reference edges, need 2 or more"
    }
    set stop [lindex $ref_edges end]

    # pump disabled by the RTL
    lassign [watchdog_pump_edges $times $waves $half $stop] enabled rtl_falls core_falls
    set disable [lindex $rtl_falls 0]
    if {$guarded && $disable ne "" && ([llength $core_falls] == 0 || abs([lindex $core_falls 0] - $disable) > 1e-9)} {
        error "the core's pump enable does not follow the RTL's"
    }
    if {$guarded && $disable eq "" && [llength $core_falls] > 0} {
        error "the core's pump enable fell without the RTL's"
    }
    if {!$guarded && [llength $core_falls] > 0} {
        error "the pump enable of the unguarded run fell"
    }

    # feedback edges before and after the stop
    set before {}
    set after {}
    foreach edge [watchdog_crossings $times [dict get $waves fb] $half rise] {
        if {$edge < $stop} {
            lappend before $edge
        } else {
            lappend after $edge
        }
    }
    set figures [dict create pump_disabled [expr {$disable ne ""}] reference_stop_ns [expr {$stop * 1e9}] \
        pump_enabled_ns [expr {$enabled * 1e9}] run_after_stop_ns [expr {($end - $stop) * 1e9}] \
        fb_edges_after_stop [llength $after]]
    if {[llength $before] >= 2} {
        dict set figures fb_period_ns [expr {([lindex $before end] - [lindex $before 0]) / ([llength $before] - 1) * 1e9}]
    }
    if {[llength $after] > 0} {
        dict set figures fb_last_edge_ns [expr {([lindex $after end] - $stop) * 1e9}]
    }
    if {[llength $after] > 1} {
        dict set figures fb_last_period_ns [expr {([lindex $after end] - [lindex $after end-1]) * 1e9}]
    }

    # vctrl from the stop to the end
    set vctrl [dict get $waves vctrl]
    set start_v [watchdog_mean $times $vctrl [expr {$stop - 3e-9}] [expr {$stop - 1e-9}]]
    set end_v [watchdog_mean $times $vctrl [expr {$end - 10e-9}] $end]
    dict set figures vctrl_change_mv [expr {($end_v - $start_v) * 1e3}]
    dict set figures vctrl_stop_v $start_v
    dict set figures vctrl_end_v $end_v
    dict set figures vctrl_lowest_v [watchdog_lowest $times $vctrl $stop $end]

    # watchdog flag, which the slow check raises after its 16 quiet cycles
    foreach rise [watchdog_crossings $times [dict get $waves lostfb] $half rise] {
        if {$rise > $stop} {
            dict set figures lost_fb_ns [expr {($rise - $stop) * 1e9}]
            dict set figures fb_cycles_to_lost [watchdog_edges_until $after $rise]
            break
        }
    }
    if {$disable eq ""} {
        return $figures
    }

    dict set figures pump_disabled_ns [expr {($disable - $stop) * 1e9}]
    dict set figures fb_cycles_to_disable [watchdog_edges_until $after $disable]
    dict set figures vctrl_disable_v [watchdog_mean $times $vctrl [expr {$disable - 3e-9}] [expr {$disable - 1e-9}]]

    # slope over the hold, once vctrl and C1 have shared the charge
    set from [expr {$disable + $settle}]
    dict set figures hold_ns [expr {max(0.0, ($end - $from) * 1e9)}]
    if {$guarded && $end - $from >= $fit_min} {
        dict set figures vctrl_droop_mv_per_us [expr {-[watchdog_slope $times $vctrl $from $end] * 1e-3}]
        dict set figures vc1_droop_mv_per_us [expr {-[watchdog_slope $times [dict get $waves vc1] $from $end] * 1e-3}]
    }
    return $figures
}

# Reasons for which a case fails, empty when it passes
proc watchdog_verdict {figures guarded fit_min} {
    set reasons {}
    if {$guarded && ![dict get $figures pump_disabled]} {
        lappend reasons [format "the RTL never disabled the pump: %d feedback edges in the %.0f ns after the reference stopped, vctrl from %.4f to %.4f V" \
            [dict get $figures fb_edges_after_stop] [dict get $figures run_after_stop_ns] \
            [dict get $figures vctrl_stop_v] [dict get $figures vctrl_end_v]]
    } elseif {$guarded && ![dict exists $figures vctrl_droop_mv_per_us]} {
        lappend reasons [format "only %.0f ns of hold after the pump was disabled, %.0f ns needed" \
            [dict get $figures hold_ns] [expr {$fit_min * 1e9}]]
    }
    if {$guarded && ![dict exists $figures lost_fb_ns]} {
        lappend reasons "the watchdog never raised lost_fb after the reference stopped"
    }
    return $reasons
}

# Return of the reference

# Signed time from each reference edge to the nearest feedback edge, positive when FB is late.
# The feedback edges are taken at the PFD's input (fbpfd), because the core's FB output, the
# watchdog's clock, lags it by about 170 ps at tt.
proc watchdog_phase_errors {ref_edges fb_edges} {
    if {[llength $fb_edges] == 0} {
        error "no feedback edges after the reference came back"
    }
    set errors {}
    set index 0
    set last [expr {[llength $fb_edges] - 1}]
    foreach edge $ref_edges {
        while {$index < $last && abs([lindex $fb_edges $index+1] - $edge) <= abs([lindex $fb_edges $index] - $edge)} {
            incr index
        }
        lappend errors [expr {[lindex $fb_edges $index] - $edge}]
    }
    return $errors
}

# First reference edge (an index into errors) from which cycles edges in a row keep their phase
# error within limit and the mean vctrl between the first and last of them lies within band of
# target. Empty when the run never meets the rule.
proc watchdog_relock {times vctrl ref_edges errors limit cycles target band} {
    set count [llength $ref_edges]
    set good 0
    for {set index 0} {$index < $count} {incr index} {
        if {abs([lindex $errors $index]) <= $limit} {
            incr good
        } else {
            set good 0
        }
        if {$good < $cycles} continue
        set first [expr {$index - $cycles + 1}]
        set mean [watchdog_mean $times $vctrl [lindex $ref_edges $first] [lindex $ref_edges $index]]
        if {abs($mean - $target) <= $band} {
            return [list $first $mean]
        }
    }
    return {}
}

# Figures of a run in which the reference stops for a gap and comes back on its old grid. The gap
# is the one interval between reference edges longer than one and a half periods. The pump must
# be disabled inside it and enabled again after it.
proc watchdog_return_figures {waves vdd period limit cycles band} {
    set half [expr {$vdd / 2.0}]
    set times [dict get $waves time]
    set end [lindex $times end]
    set ref_edges [watchdog_crossings $times [dict get $waves ref] $half rise]
    set gaps {}
    for {set index 1} {$index < [llength $ref_edges]} {incr index} {
        if {[lindex $ref_edges $index] - [lindex $ref_edges $index-1] > 1.5 * $period} {
            lappend gaps $index
        }
    }
    if {[llength $gaps] != 1} {
        error "[llength $gaps] gaps between reference edges, need exactly 1"
    }
    set back [lindex $gaps 0]
    set stop [lindex $ref_edges $back-1]
    set resumed [lindex $ref_edges $back]
    set returned [lrange $ref_edges $back end]

    # pump gate from the RTL, and the core's enable following it
    lassign [watchdog_pump_edges $times $waves $half $stop] enabled rtl_falls core_falls
    set rtl_rises {}
    foreach rise [watchdog_crossings $times [dict get $waves rtlcpen] $half rise] {
        if {$rise > $enabled + 1e-9} {
            lappend rtl_rises $rise
        }
    }
    if {[llength $core_falls] != [llength $rtl_falls]} {
        error "the core's pump enable does not follow the RTL's"
    }
    foreach core $core_falls rtl $rtl_falls {
        if {abs($core - $rtl) > 1e-9} {
            error "the core's pump enable does not follow the RTL's"
        }
    }

    set vctrl [dict get $waves vctrl]
    set stop_v [watchdog_mean $times $vctrl [expr {$stop - 3e-9}] [expr {$stop - 1e-9}]]
    set return_v [watchdog_mean $times $vctrl [expr {$resumed - 3e-9}] [expr {$resumed - 1e-9}]]
    set figures [dict create reference_stop_ns [expr {$stop * 1e9}] gap_ns [expr {($resumed - $stop) * 1e9}] \
        cycles_after_return [llength $returned] run_after_return_ns [expr {($end - $resumed) * 1e9}] \
        vctrl_stop_v $stop_v vctrl_gap_change_mv [expr {($return_v - $stop_v) * 1e3}] \
        vctrl_end_v [watchdog_mean $times $vctrl [expr {$end - 10e-9}] $end]]

    set disable ""
    if {[llength $rtl_falls] > 0 && [lindex $rtl_falls 0] < $resumed} {
        set disable [lindex $rtl_falls 0]
        dict set figures pump_disabled_ns [expr {($disable - $stop) * 1e9}]
    }
    dict set figures pump_disabled [expr {$disable ne ""}]
    set reenable ""
    if {$disable ne ""} {
        foreach rise $rtl_rises {
            if {$rise > $disable} {
                set reenable $rise
                break
            }
        }
    }
    dict set figures pump_reenabled [expr {$reenable ne ""}]
    if {$reenable ne ""} {
        dict set figures pump_reenabled_ns [expr {($reenable - $resumed) * 1e9}]
        set later 0
        foreach fall $rtl_falls {
            if {$fall > $reenable} {
                incr later
            }
        }
        dict set figures pump_gated_after_return $later
    }

    # lost_fb must stay low, because the gap is shorter than the slow check
    set raised 0
    foreach rise [watchdog_crossings $times [dict get $waves lostfb] $half rise] {
        if {$rise > $enabled} {
            set raised 1
        }
    }
    dict set figures lost_fb_low [expr {!$raised}]

    # phase error and relock after the return
    set fb_edges [watchdog_crossings $times [dict get $waves fbpfd] $half rise]
    set errors [watchdog_phase_errors $returned $fb_edges]
    set largest 0.0
    foreach value $errors {
        set largest [expr {max($largest, abs($value))}]
    }
    dict set figures phase_error_first_ps [expr {[lindex $errors 0] * 1e12}]
    dict set figures phase_error_max_ps [expr {$largest * 1e12}]
    if {[llength $errors] >= $cycles} {
        set tail [lrange $errors end-[expr {$cycles - 1}] end]
        dict set figures phase_error_end_ps [expr {[tcl::mathop::+ {*}$tail] / $cycles * 1e12}]
    }
    set relock [watchdog_relock $times $vctrl $returned $errors $limit $cycles $stop_v $band]
    dict set figures relocked [expr {[llength $relock] > 0}]
    if {[llength $relock] > 0} {
        lassign $relock first mean
        dict set figures relock_ns [expr {([lindex $returned $first] - $resumed) * 1e9}]
        dict set figures relock_cycles $first
        dict set figures vctrl_relock_v $mean
    }
    return $figures
}

proc watchdog_return_verdict {figures} {
    set reasons {}
    if {![dict get $figures pump_disabled]} {
        lappend reasons "the RTL did not disable the pump while the reference was away"
    } elseif {![dict get $figures pump_reenabled]} {
        lappend reasons "the pump was never enabled again after the reference came back"
    } elseif {[dict get $figures pump_reenabled_ns] <= 0} {
        lappend reasons [format "the pump was enabled again %.1f ns before the reference came back" \
            [expr {-[dict get $figures pump_reenabled_ns]}]]
    }
    if {![dict get $figures lost_fb_low]} {
        lappend reasons "lost_fb rose in a gap shorter than the slow check"
    }
    if {![dict get $figures relocked]} {
        lappend reasons [format "no relock in the %d reference cycles after the return, largest phase error %.0f ps" \
            [dict get $figures cycles_after_return] [dict get $figures phase_error_max_ps]]
    }
    return $reasons
}

# Start point

# The ring table of the block table's temperature nearest the run's, from its main or other_temp part
proc watchdog_section {blocks temp} {
    set section [dict create temp_c [dict get $blocks temp_c] ring [dict get $blocks ring]]
    if {[dict exists $blocks other_temp temp_c] && [dict exists $blocks other_temp ring]} {
        set other [dict get $blocks other_temp temp_c]
        if {abs($other - $temp) < abs([dict get $section temp_c] - $temp)} {
            set section [dict create temp_c $other ring [dict get $blocks other_temp ring]]
        }
    }
    return $section
}

# Voltage at which a band's row of the ring table gives f_target, and the slope there, by linear
# interpolation between the table's points
proc watchdog_lock_point {ring band f_target} {
    set voltages [dict get $ring vctrl_v]
    set rows [dict get $ring freq_hz]
    if {$band < 0 || $band >= [llength $rows]} {
        error "band $band is not in the ring table"
    }
    set freqs [lindex $rows $band]
    if {[llength $freqs] != [llength $voltages] || [llength $voltages] < 2} {
        error "ring table row of band $band does not match its voltages"
    }
    for {set index 0} {$index < [llength $voltages] - 1} {incr index} {
        set f0 [lindex $freqs $index]
        set f1 [lindex $freqs $index+1]
        if {$f1 <= $f0} {
            error "ring table row of band $band does not rise with vctrl"
        }
        if {$f_target >= $f0 && $f_target <= $f1} {
            set v0 [lindex $voltages $index]
            set v1 [lindex $voltages $index+1]
            set kvco [expr {($f1 - $f0) / ($v1 - $v0)}]
            return [list [expr {$v0 + ($f_target - $f0) / $kvco}] $kvco]
        }
    }
    error [format "band %d does not reach %.1f MHz inside the table" $band [expr {$f_target / 1e6}]]
}

proc watchdog_calibrate {table ratio} {
    global env watchdog_root
    set python [expr {[info exists env(PYTHON)] && $env(PYTHON) ne "" ? $env(PYTHON) : "python3"}]
    set path [file join $watchdog_root model]
    if {[info exists env(PYTHONPATH)] && $env(PYTHONPATH) ne ""} {
        append path ":$env(PYTHONPATH)"
    }
    if {[catch {exec env PYTHONPATH=$path $python -m pllmodel.calibration $table $ratio 2>@ stderr} output]} {
        fail "calibration of $table: $output"
    }
    set result [json::json2dict $output]
    if {[dict get $result failed]} {
        fail "calibration of $table at N = $ratio failed"
    }
    return $result
}

# RTL

proc watchdog_build_rtl {vvp} {
    global watchdog_root watchdog_sources
    set sources [lmap source $watchdog_sources {file join $watchdog_root $source}]
    if {[catch {exec iverilog -g2012 -s watchdog_top -o $vvp {*}$sources 2>@1} message]} {
        fail "iverilog could not build the watchdog: $message"
    }
    if {![file exists $vvp]} {
        fail "iverilog wrote no $vvp"
    }
}

# Restart with the RTL

# From the end of a lead-in, as the loop bench's restarts start. The first reference edge clears the PFD, the
# next one comes a feedback period after the first feedback edge, and the pump is requested just
# after it. After closed_cycles edges the reference stays low, or high in the case "high".
# The RTL's reset is pulsed before the first feedback edge, because Icarus starts every flop at X
# and every input at 0, and the synchronisers only leave X after a falling rst_n.
proc watchdog_restart {name lead band code case vvp waves} {
    global env watchdog_closed_cycles watchdog_after_stop watchdog_vectors
    global watchdog_gap_periods watchdog_return_cycles
    set vdd $env(SIGNOFF_VDD)
    set half [expr {$vdd / 2.0}]
    set period [expr {1.0 / [dict get $::loop_constants f_ref]}]
    set start [loop_restart_start $lead $vdd]
    set ref_first [expr {[dict get $start fb_first] + [dict get $start fb_period]}]
    set indices {}
    for {set index 0} {$index < $watchdog_closed_cycles} {incr index} {
        lappend indices $index
    }
    set stop [expr {$ref_first + ($watchdog_closed_cycles - 1) * $period}]
    set t_stop [expr {$stop + $watchdog_after_stop}]

    # The returning reference keeps its old grid: its first edge comes gap_periods after the last
    # one, and the run ends return_cycles periods later.
    if {$case eq "return"} {
        set back [expr {$watchdog_closed_cycles - 1 + $watchdog_gap_periods}]
        for {set index $back} {$index < $back + $watchdog_return_cycles} {incr index} {
            lappend indices $index
        }
        set t_stop [expr {$ref_first + ($back + $watchdog_return_cycles) * $period}]
    }
    set points [dict get $start points]
    foreach index $indices {
        set edge [expr {$ref_first + $index * $period - 50e-12}]
        lappend points $edge 0 [expr {$edge + 100e-12}] $vdd
        if {$case ne "high" || $index < $watchdog_closed_cycles - 1} {
            lappend points [expr {$edge + $period / 2}] $vdd [expr {$edge + $period / 2 + 100e-12}] 0
        }
    }
    set t_enable [expr {$ref_first + 0.3e-9}]
    set request "pwl(0 0 $t_enable 0 [expr {$t_enable + 100e-12}] $vdd)"
    set ic [loop_restart_ic [dict get $lead nodes] {vsrc refsrc cpen pd ringen}]
    set text [loop_core_deck "watchdog $case, reference stopped" $band $code "pwl($points)" $request $ic \
        $watchdog_vectors $t_stop 1]

    # The unguarded run keeps the request on the pump. Otherwise the request goes to the RTL alone,
    # and the RTL's output drives the pump through a zero-volt source.
    if {$case eq "unguarded"} {
        set request_node cpen
        set link "rlink rtlcpen 0 1meg"
    } else {
        if {[regsub -line {^vcpen cpen 0 } $text {vcpen cpenreq 0 } text] != 1} {
            fail "$name: no pump enable source in the core deck"
        }
        set request_node cpenreq
        set link "vlink rtlcpen cpen 0"
    }
    set rtl "* watchdog RTL in Icarus, through d_cosim
vrstn rstn 0 pwl(0 $vdd 0.2n $vdd 0.3n 0 0.7n 0 0.8n $vdd)
abridge_in \[ref fb rstn $request_node\] \[dref dfb drstn dreq\] watchdog_adc
.model watchdog_adc adc_bridge in_low=$half in_high=$half
awatchdog \[dref dfb drstn dreq\] \[dcpen dlost\] watchdog_rtl
.model watchdog_rtl d_cosim simulation=\"ivlng\" sim_args=\[\"[local_file_name $vvp]\"\]
abridge_out \[dcpen dlost\] \[rtlcpen lostfb\] watchdog_dac
.model watchdog_dac dac_bridge out_low=0 out_high=$vdd t_rise=100p t_fall=100p
$link
rlost lostfb 0 1meg
.save "
    if {[string first "\n.save " $text] < 0} {
        fail "$name: no .save line in the core deck"
    }
    set text [string map [list "\n.save " "\n$rtl"] $text]
    append text "set wr_singlescale
set wr_vecnames
wrdata $waves $watchdog_vectors
rusage time totiter traniter
print length(time)
.endc
.end
"
    return [loop_simulate_here $name $text {}]
}

# Entry
proc watchdog_main {argv} {
    global env run_dir watchdog_root watchdog_table watchdog_trim_limit watchdog_columns
    global watchdog_vectors watchdog_settle watchdog_fit_min
    global watchdog_relock_error watchdog_relock_cycles watchdog_relock_band
    global loop_constants loop_ratio
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    if {[llength $argv] > 1} {
        fail "usage: tclsh benches/watchdog_cosim.tcl ?BLOCKS.json?"
    }
    set watchdog_table [file join $watchdog_root tests cases blocks_$env(SIGNOFF_CORNER).json]
    if {[llength $argv] == 1} {
        set watchdog_table [file normalize [lindex $argv 0]]
    }
    set cases {low unguarded high return}
    if {[info exists env(WATCHDOG_CASES)] && $env(WATCHDOG_CASES) ne ""} {
        set cases $env(WATCHDOG_CASES)
    }
    foreach case $cases {
        if {$case ni {low high unguarded return}} {
            fail "WATCHDOG_CASES: unknown case $case (low, high, unguarded, return)"
        }
    }
    set run_dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set temp $env(SIGNOFF_TEMP)
    set loop_constants [read_constants [file join $watchdog_root design constants.tsv]]
    set loop_ratio [dict get $loop_constants n_max]
    set f_target [expr {$loop_ratio * [dict get $loop_constants f_ref]}]
    if {![file readable $watchdog_table]} {
        fail "no block table $watchdog_table"
    }

    set vvp [file join $run_dir watchdog.vvp]
    watchdog_build_rtl $vvp

    # band and code from the table's corner, start voltage from its section nearest the run
    set calibration [watchdog_calibrate $watchdog_table $loop_ratio]
    set band [dict get $calibration band]
    set code [dict get $calibration code]
    set handle [open $watchdog_table]
    set blocks [json::json2dict [read $handle]]
    close $handle
    set section [watchdog_section $blocks $temp]
    if {[catch {watchdog_lock_point [dict get $section ring] $band $f_target} point]} {
        fail "start voltage: $point"
    }
    lassign $point v_start kvco
    loop_progress [format "band %d, code %d, start at %.4f V from the %s C ring table (%.0f MHz/V)" \
        $band $code $v_start [dict get $section temp_c] [expr {$kvco / 1e6}]]

    # lead-ins with the pump off, a second one only when the first misses N f_ref by 0.5% or more
    set lead [loop_held lead_in $band $code [list $v_start]]
    set ready $lead
    set lead_wall [dict get $lead wall_s]
    set miss [expr {[dict get $lead f_out] / $f_target - 1}]
    loop_progress [format "lead-in: %.3f%% off at %.4f V" [expr {$miss * 100}] [dict get $lead vc1_end]]
    if {abs($miss) >= $watchdog_trim_limit} {
        set v_trim [expr {[dict get $lead vc1_end] - ([dict get $lead f_out] - $f_target) / $kvco}]
        set ready [loop_held lead_trim $band $code [list $v_trim] $lead]
        set lead_wall [expr {$lead_wall + [dict get $ready wall_s]}]
        set miss [expr {[dict get $ready f_out] / $f_target - 1}]
        loop_progress [format "second lead-in: %.3f%% off at %.4f V" [expr {$miss * 100}] [dict get $ready vc1_end]]
    }

    puts "band = $band"
    puts "code = $code"
    puts "start_v = [format %.4f $v_start]"
    puts "table_temp_c = [dict get $section temp_c]"
    puts "lead_f_error_pct = [format %.4f [expr {$miss * 100}]]"
    puts "lead_vc1_v = [format %.5f [dict get $ready vc1_end]]"
    puts "lead_wall_s = [format %.1f $lead_wall]"
    flush stdout

    # One restart a case, its figures printed as soon as it ends. The first guarded case also gives
    # the plain names. The unguarded run is left out when the guarded one never disabled the pump,
    # because it would repeat that run.
    set failures {}
    set plain ""
    set never 0
    set period [expr {1.0 / [dict get $loop_constants f_ref]}]
    foreach case $cases {
        set guarded [expr {$case ne "unguarded"}]
        if {!$guarded && $never} {
            loop_progress "watchdog_unguarded left out: the guarded run never disabled the pump"
            puts "unguarded_left_out = 1"
            flush stdout
            continue
        }
        set waves [file join $run_dir watchdog_$case.txt]
        set run [watchdog_restart watchdog_$case $ready $band $code $case $vvp $waves]
        if {$case eq "return"} {
            if {[catch {
                set data [watchdog_read_waves $waves $watchdog_columns $watchdog_vectors]
                watchdog_return_figures $data $vdd $period $watchdog_relock_error $watchdog_relock_cycles \
                    $watchdog_relock_band
            } figures]} {
                loop_progress "watchdog_return: $figures"
                lappend failures "return: $figures"
                continue
            }
            set plain [expr {$plain eq "" ? "return" : $plain}]
            dict set figures wall_s [dict get $run wall_s]
            dict set figures time_points [dict get $run points]
            dict for {key value} $figures {
                puts "return_$key = [watchdog_format $value]"
            }
            flush stdout
            foreach reason [watchdog_return_verdict $figures] {
                loop_progress "watchdog_return: $reason"
                lappend failures "return: $reason"
            }
            continue
        }
        if {[catch {
            set data [watchdog_read_waves $waves $watchdog_columns $watchdog_vectors]
            watchdog_figures $data $vdd $guarded $watchdog_settle $watchdog_fit_min
        } figures]} {
            loop_progress "watchdog_$case: $figures"
            lappend failures "$case: $figures"
            continue
        }
        if {$guarded && ![dict get $figures pump_disabled]} {
            set never 1
        }
        if {$guarded && $plain in {"" return}} {
            set plain $case
            foreach key {pump_disabled_ns fb_cycles_to_disable vctrl_droop_mv_per_us vctrl_change_mv} {
                if {[dict exists $figures $key]} {
                    puts "$key = [watchdog_format [dict get $figures $key]]"
                }
            }
        }
        if {!$guarded} {
            puts "vctrl_change_unguarded_mv = [watchdog_format [dict get $figures vctrl_change_mv]]"
        }
        dict set figures wall_s [dict get $run wall_s]
        dict set figures time_points [dict get $run points]
        dict for {key value} $figures {
            puts "${case}_$key = [watchdog_format $value]"
        }
        flush stdout
        foreach reason [watchdog_verdict $figures $guarded $watchdog_fit_min] {
            loop_progress "watchdog_$case: $reason"
            lappend failures "$case: $reason"
        }
    }
    if {$plain eq ""} {
        lappend failures "no case with the watchdog on the pump gave figures"
    }
    if {[llength $failures] > 0} {
        fail [join $failures "; "]
    }
}

proc watchdog_format {value} {
    if {[string is integer -strict $value]} {
        return $value
    }
    return [format %.6g $value]
}

if {[info exists argv0] && [file tail $argv0] eq "watchdog_cosim.tcl"} {
    watchdog_main $argv
}
