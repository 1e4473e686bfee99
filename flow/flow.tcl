# Start-up logic through the stock OpenROAD flow on sky130_fd_sc_hd, then timing at each corner

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set design pll_logic
set platform sky130hd

# the kit's Liberty at each corner, as signoff names them
set corners {slow ss_100C_1v60 fast ff_n40C_1v95}
set library_folder {$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib}

proc fail {message} {
    puts stderr "flow failed: $message"
    exit 1
}

proc rtl_sources {} {
    global root
    set handle [open [file join $root rtl sources.f]]
    set names {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] ne ""} {
            lappend names "\$(PROJECT_ROOT)/rtl/[string trim $line]"
        }
    }
    close $handle
    return $names
}

# The config names the project as $(PROJECT_ROOT), which the flow gets on its command line, so
# that the text is the same in every clone.
proc config_text {} {
    global design platform corners library_folder
    set settings [list \
        DESIGN_NAME $design \
        DESIGN_NICKNAME $design \
        PLATFORM $platform \
        VERILOG_FILES [join [rtl_sources]] \
        SYNTH_HDL_FRONTEND slang \
        SDC_FILE {$(PROJECT_ROOT)/flow/pll_logic.sdc} \
        SYNTH_ARGS -noabc]

    # The flow would take ABC's period from the SDC's text, where it is a variable: FB's, in ps.
    lappend settings ABC_CLOCK_PERIOD_IN_PS 5000
    lappend settings CORNERS [dict keys $corners]
    dict for {corner name} $corners {
        lappend settings [string toupper $corner]_LIB_FILES \
            $library_folder/sky130_fd_sc_hd__$name.lib
    }
    lappend settings \
        CORE_UTILIZATION 35 \
        CORE_ASPECT_RATIO 1 \
        CORE_MARGIN 4 \
        PLACE_DENSITY 0.40 \
        SETUP_SLACK_MARGIN 0.05 \
        HOLD_SLACK_MARGIN 0.1

    # The router's pin access asks for one access point a pin instead of three. That takes two
    # thirds off its time, and the block still routes clean. The arguments replace the flow's own,
    # so the seed is given here.
    lappend settings DETAILED_ROUTE_ARGS {-or_seed 7 -min_access_points 1 -verbose 1}

    set text "# pll_logic on sky130hd, written by flow/flow.tcl\n"
    foreach {name value} $settings {
        append text "export $name = $value\n"
    }
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# "config PATH" writes the config alone, as flow/config.mk is made
if {[lindex $argv 0] eq "config"} {
    if {[llength $argv] != 2} {
        fail "usage: tclsh flow/flow.tcl config PATH"
    }
    write_file [lindex $argv 1] [config_text]
    exit 0
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
# Two threads halve pin access and routing, and give the same layout as one.
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

# fresh run
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
write_file [file join $work config.mk] [config_text]

set results [file join $work results $platform $design base]
set reports [file join $work reports $platform $design base]
set log [file join $work flow.log]

# The commit that the run is made from, with "+changes" when the RTL or the flow's files differ
# from it, for the crossing reports
proc source_commit {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return unknown
    }
    if {![catch {exec git -C $root status --porcelain -- rtl flow} changes] && $changes ne ""} {
        append commit +changes
    }
    return $commit
}
set commit [source_commit]
if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $work config.mk] WORK_HOME=$work PROJECT_ROOT=$root \
        NUM_CORES=$cores finish >& $log} message]} {
    fail "the stock flow stopped: [string range $message end-500 end] (see $log)"
}
foreach name {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name (see $log)"
    }
}

# Routed timing, one corner a session with only that corner's Liberty loaded. Both corners read
# the flow's one extraction, because the platform's OpenRCX rules hold a single corner.
dict for {corner name} $corners {
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__$name.lib]
    set report [file join $reports 6_sta_$corner.rpt]
    set script [file join $work sta_$corner.tcl]
    write_file $script [string map [list @LIB@ $library @ODB@ [file join $results 6_final.odb] \
        @SPEF@ [file join $results 6_final.spef] @SDC@ [file join $root flow pll_logic.sdc] \
        @CONSTRAINTS@ [file join $work sta_$corner.sdc] @REPORT@ $report @CORNER@ $corner \
        @CROSSINGS@ [file join $reports 6_crossings_$corner.rpt] @COMMIT@ $commit] {
read_liberty @LIB@
read_db @ODB@
read_sdc @SDC@
set_propagated_clock [all_clocks]
read_spef @SPEF@

set handle [open @REPORT@ w]
puts $handle "corner @CORNER@ [file tail @LIB@]"
write_sdc -no_timestamp @CONSTRAINTS@
set constraints [open @CONSTRAINTS@]
foreach line [split [read $constraints] \n] {
    if {[string match set_timing_derate* $line]} {
        puts $handle "derate $line"
    }
}
close $constraints
close $handle

report_worst_slack -max -digits 4 >> @REPORT@
report_worst_slack -min -digits 4 >> @REPORT@
report_check_types -max_slew -max_capacitance -max_fanout -violators >> @REPORT@
report_checks -path_delay max -format full_clock_expanded -digits 4 >> @REPORT@
report_checks -path_delay min -format full_clock_expanded -digits 4 >> @REPORT@
check_setup -verbose >> @REPORT@

# Every path from one clock's flops and inputs to the other's flops and outputs, with its times
# in ns as the setup check takes them: the launching edge and its arrival at the launching flop,
# the data at the capturing pin, the capturing edge and its arrival at the capturing flop (the
# edge itself at an output). A crossing must end at a declared synchroniser or output (a
# max_delay with -ignore_clock_latency, whose data arrival starts at the launching flop); any
# other is marked "undeclared".
proc edge_before {clock time} {
    set period [$clock period]
    set base [expr {floor($time / $period) * $period}]
    set edge $base
    foreach offset [$clock waveform] {
        if {$base + $offset <= $time + 1e-15} {
            set edge [expr {$base + $offset}]
        }
    }
    return $edge
}
proc ns {seconds} {
    return [format %.4f [expr {1e9 * $seconds}]]
}
set handle [open @CROSSINGS@ w]
puts $handle "corner @CORNER@ [file tail @LIB@]"
puts $handle "commit @COMMIT@"
foreach {from to} {ref fb fb ref} {
    set ends [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay max -group_path_count 100000 -endpoint_path_count 1]
    foreach end $ends {
        set path [$end path]
        set arrival [$path arrival]
        set launch [expr {$arrival - [$end data_arrival_time]}]
        set edge [[$end target_clk_edge] time]
        set target [$end target_clk_path]
        set capture [expr {$target eq "NULL" ? $edge : [$target arrival]}]
        set line [expr {[$end is_path_delay] ? "crossing" : "undeclared"}]
        lappend line $from $to [get_full_name [$path pin]] from [get_full_name [[$path start_path] pin]]
        lappend line launch [ns [edge_before [get_clocks $from] $launch]] [ns $launch]
        lappend line data [ns $arrival] capture [ns $edge] [ns $capture] setup [ns [$end margin]]
        puts $handle [join $line]
    }
}
close $handle
}]
    set corner_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $corner_log} \
            message]} {
        fail "timing at the $corner corner stopped: $message (see $corner_log)"
    }

    # A constraint that names nothing is only a warning in OpenSTA, and its paths lose the
    # exception.
    set handle [open $corner_log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*pll_logic\.sdc line \d+.*$} $text line]} {
        fail "the SDC did not read cleanly at the $corner corner: $line"
    }

    # Every path between REF and FB ends at a declared synchroniser.
    set handle [open [file join $reports 6_crossings_$corner.rpt]]
    set text [read $handle]
    close $handle
    if {[regexp -line {^undeclared .*$} $text line]} {
        fail "a path between REF and FB ends outside the declared synchronisers at the $corner corner: $line"
    }
}
