# Flow bench: runs flow/flow.tcl and reads its corner timing reports, route checks and cells

# Report reading
# Every procedure here raises an error on a report that it cannot read, and the bench turns that
# error into a failure.

proc is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc read_report {path} {
    if {![file exists $path]} {
        error "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Worst setup and hold slack and the derate of one corner's report, which flow/flow.tcl writes from
# OpenSTA with that corner's Liberty alone. Every "worst slack" line counts, and the smallest of
# each kind is taken.
proc corner_figures {text corner library} {
    set lines [split $text \n]
    if {![regexp {^corner (\S+) (\S+)$} [lindex $lines 0] -> named used]} {
        error "$corner report: no corner line at the top"
    }
    if {$named ne $corner || ![string match "*__$library.lib" $used]} {
        error "$corner report: made for corner $named with $used"
    }

    set slack [dict create max {} min {}]
    set derates [dict create]
    foreach line $lines {
        if {[string match "worst slack*" $line]} {
            if {![regexp {^worst slack (max|min) (\S+)$} $line -> kind value]
                    || ![is_number $value]} {
                error "$corner report: unreadable line '$line'"
            }
            dict lappend slack $kind $value
        } elseif {[string match "derate *" $line]} {
            foreach {key factor} [derate_line $line $corner] {
                dict set derates $key $factor
            }
        }
    }
    foreach kind {max min} {
        if {[llength [dict get $slack $kind]] == 0} {
            error "$corner report: no worst $kind slack"
        }
    }

    # A delay kind, direction or path with no derate counts as 0%.
    set percents {}
    foreach kind {cell net} {
        foreach direction {early late} {
            foreach path {clock data} {
                set key $kind,$direction,$path
                set factor [expr {[dict exists $derates $key] ? [dict get $derates $key] : 1.0}]
                lappend percents [expr {abs($factor - 1.0) * 100.0}]
            }
        }
    }

    return [dict create \
        setup [tcl::mathfunc::min {*}[dict get $slack max]] \
        hold [tcl::mathfunc::min {*}[dict get $slack min]] \
        derate_pct [tcl::mathfunc::min {*}$percents]]
}

# "derate " and a set_timing_derate line as write_sdc gives it: for cell or net delays or both,
# early or late, for clock or data paths or both. Derates of timing checks are not delays.
proc derate_line {line corner} {
    set pattern {^derate set_timing_derate(?: -(cell_delay|net_delay|cell_check))?}
    append pattern { -(early|late)(?: -(clock|data))? (\S+)$}
    if {![regexp $pattern $line -> kind direction path factor] || ![is_number $factor]} {
        error "$corner report: unreadable derate '$line'"
    }
    if {$kind eq "cell_check"} {
        return {}
    }
    set pairs {}
    foreach each [expr {$kind eq "" ? {cell net} : [lindex [split $kind _] 0]}] {
        foreach route [expr {$path eq "" ? {clock data} : $path}] {
            lappend pairs $each,$direction,$route $factor
        }
    }
    return $pairs
}

# Violations in the detailed router's DRC report, three lines each
proc drc_violations {text} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type: } $line]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s+(srcs:|bbox = )} $line]} {
            error "DRC report: unreadable line '$line'"
        }
    }
    return $count
}

# Net and pin violations of the route log's last antenna check
proc antenna_violations {text} {
    set nets {}
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {Found (\S+) net violations\.} $line -> value]} {
            set nets $value
        } elseif {[regexp {Found (\S+) pin violations\.} $line -> value]} {
            set pins $value
        }
    }
    if {$nets eq "" || $pins eq ""} {
        error "route log: no antenna check"
    }
    if {![string is digit -strict $nets] || ![string is digit -strict $pins]} {
        error "route log: unreadable antenna counts '$nets' and '$pins'"
    }
    return [expr {$nets + $pins}]
}

# Placed cells other than fill, taps and antenna diodes, and the cell area, from the final
# report's cell table and design area
proc cell_figures {text} {
    set counts [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[string match "Cell type report:*" $line]} {
            set inside 1
        } elseif {$inside} {
            if {![regexp {^\s+(\S.*\S)\s+(\d+)\s+([0-9.]+)$} $line -> name count]} {
                error "cell report: unreadable line '$line'"
            }
            dict set counts $name $count
            if {$name eq "Total"} {
                set inside 0
            }
        } elseif {[regexp {^Design area (\S+) um\^2 (\S+)% utilization\.$} $line -> area used]} {
            if {![is_number $area] || ![is_number $used]} {
                error "cell report: unreadable line '$line'"
            }
        }
    }
    if {![dict exists $counts Total]} {
        error "cell report: no cell table with a total"
    }
    if {![info exists area]} {
        error "cell report: no design area"
    }
    set cells [dict get $counts Total]
    foreach name {"Fill cell" "Tap cell" "Antenna cell"} {
        if {[dict exists $counts $name]} {
            set cells [expr {$cells - [dict get $counts $name]}]
        }
    }
    return [dict create cells $cells area_um2 $area utilisation_pct $used]
}

# Every figure of a run from its reports and logs
proc flow_figures {reports logs} {
    set figures [dict create]
    set derates {}
    foreach {corner library} {slow ss_100C_1v60 fast ff_n40C_1v95} {
        set values [corner_figures [read_report [file join $reports 6_sta_$corner.rpt]] \
            $corner $library]
        dict set figures setup_slack_${corner}_ns [dict get $values setup]
        dict set figures hold_slack_${corner}_ns [dict get $values hold]
        lappend derates [dict get $values derate_pct]
    }
    dict set figures derate_pct [tcl::mathfunc::min {*}$derates]
    dict set figures route_violations [expr {
        [drc_violations [read_report [file join $reports 5_route_drc.rpt]]] +
        [antenna_violations [read_report [file join $logs 5_2_route.log]]]}]
    set cells [cell_figures [read_report [file join $logs 6_report.log]]]
    dict set figures cells [dict get $cells cells]
    dict set figures cell_area_um2 [dict get $cells area_um2]
    dict set figures utilisation_pct [dict get $cells utilisation_pct]
    return $figures
}

proc fail {message} {
    puts stderr "bench failed: $message"
    exit 1
}

proc main {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set work [file join $root build flow]
    set start [clock milliseconds]
    if {[catch {exec tclsh [file join $root flow flow.tcl] 2>@1} message]} {
        fail "the flow did not finish: [string range $message end-2000 end]"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set run [file join sky130hd pll_logic base]
    if {[catch {flow_figures [file join $work reports $run] [file join $work logs $run]} figures]} {
        fail $figures
    }
    puts [format "derate_pct = %.6g" [dict get $figures derate_pct]]
    foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
            route_violations cells cell_area_um2 utilisation_pct} {
        puts "$name = [dict get $figures $name]"
    }
    puts [format "flow_wall_s = %.0f" $seconds]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    main
}
