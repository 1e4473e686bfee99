# Routed delays of the watchdog's samples for the logic bench's plant, from a make flow run
# usage: tclsh scripts/logic_delays.tcl [FLOW_FOLDER] [OUTPUT.json]
# The flow (flow/flow.tcl) writes a crossing report at each corner: every path from REF to FB
# and back, with the launching edge and its arrival at the launching flop, the data at the
# capturing pin and the capturing edge and its arrival at the capturing flop. This script takes
# the watchdog's REF-to-sample paths (from its REF-domain count to the flops on FB) and writes,
# for each edge of FB, how much earlier than FB at the port the plant must drive that edge so
# that the zero-delay RTL samples the count as the routed netlist does.
package require json::write

set root [file dirname [file dirname [file normalize [info script]]]]
set flow [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]
set output [expr {$argc > 1 ? [lindex $argv 1] : [file join $root tests cases logic_delays.json]}]
set reports [file join $flow reports sky130hd pll_logic base]
# the flow's corners and the block tables that use each; tt has no flow corner and takes the
# slow one, whose later steps come nearer the samples
set corners {slow ss_100C_1v60 fast ff_n40C_1v95}
set tables {tt slow ss slow ff fast}
# FB's period in the SDC, to tell its rising edges from its falling ones
set fb_period 5.0

proc fail {message} {
    puts stderr "delays: $message"
    exit 1
}

proc is_number {value} {
    return [string is double -strict $value]
}

# The watchdog's REF-to-sample paths of one corner's crossing report, as a dict of the report's
# commit and a list of path dicts
proc read_crossings {path corner library} {
    global fb_period
    if {![file isfile $path]} {
        fail "no crossing report $path (run make flow first)"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {![regexp {^corner (\S+) (\S+)$} [lindex $lines 0] -> named used]
            || $named ne $corner || $used ne "sky130_fd_sc_hd__$library.lib"} {
        fail "$path is not the $corner corner's report with $library"
    }
    if {![regexp {^commit (\S+)$} [lindex $lines 1] -> commit]} {
        fail "$path names no commit"
    }
    set pattern {^(crossing|undeclared) (\S+) (\S+) (\S+) from (\S+) launch (\S+) (\S+) data (\S+)}
    append pattern { capture (\S+) (\S+) setup (\S+)$}
    set paths {}
    foreach line [lrange $lines 2 end] {
        if {[string trim $line] eq ""} continue
        if {![regexp $pattern $line -> kind from to end start edge launch data capture_edge \
                capture setup]} {
            fail "$path: unreadable line '$line'"
        }
        foreach value [list $edge $launch $data $capture_edge $capture $setup] {
            if {![is_number $value]} {
                fail "$path: unreadable number in '$line'"
            }
        }
        if {$kind ne "crossing"} {
            fail "$path: a path ends outside the declared synchronisers: '$line'"
        }
        # the count flops of the watchdog's REF domain, into FB
        if {$from ne "ref" || $to ne "fb" || ![string match {u_watchdog.ref_*} $start]} continue
        set phase [expr {fmod($capture_edge, $fb_period)}]
        lappend paths [dict create end $end start $start \
            fb_edge [expr {abs($phase) < 1e-6 ? "rise" : "fall"}] \
            ref_latency [expr {$launch - $edge}] path [expr {$data - $launch}] \
            fb_latency [expr {$capture - $capture_edge}] setup $setup \
            lead [expr {($data - $edge) - ($capture - $capture_edge)}]]
    }
    if {![llength $paths]} {
        fail "$path lists no path from the watchdog's REF count into FB"
    }
    return [dict create commit $commit paths $paths]
}

proc number {value} {
    return [format %.4f $value]
}

set commits {}
set corner_objects {}
foreach {corner library} $corners {
    set read [read_crossings [file join $reports 6_crossings_$corner.rpt] $corner $library]
    lappend commits [dict get $read commit]
    set paths [dict get $read paths]
    set fields [list library [json::write string sky130_fd_sc_hd__$library.lib]]
    set latencies {}
    foreach path $paths {
        lappend latencies [dict get $path ref_latency]
    }
    lappend fields ref_clock_latency_ns [number [tcl::mathfunc::max {*}$latencies]]
    foreach edge {rise fall} {
        set chosen {}
        foreach path $paths {
            if {[dict get $path fb_edge] eq $edge} {
                lappend chosen $path
            }
        }
        if {![llength $chosen]} {
            # no sample on this edge: it moves with the other one
            set chosen $paths
        }
        set leads {}
        set samples {}
        foreach path $chosen {
            lappend leads [dict get $path lead]
            lappend samples [json::write object \
                start [json::write string [dict get $path start]] \
                end [json::write string [dict get $path end]] \
                ref_clock_latency_ns [number [dict get $path ref_latency]] \
                ref_to_sample_ns [number [dict get $path path]] \
                fb_clock_latency_ns [number [dict get $path fb_latency]] \
                setup_ns [number [dict get $path setup]] \
                lead_ns [number [dict get $path lead]]]
        }
        lappend fields fb_${edge}_lead_ns [number [tcl::mathfunc::max {*}$leads]]
        lappend fields fb_${edge}_samples [json::write array {*}$samples]
    }
    lappend corner_objects $corner [json::write object {*}$fields]
}
if {[llength [lsort -unique $commits]] != 1} {
    fail "the corner reports come from different runs: $commits"
}

set table_fields {}
foreach {table corner} $tables {
    lappend table_fields $table [json::write string $corner]
}
set text [json::write object \
    generated_by [json::write string "make delays (scripts/logic_delays.tcl) from the crossing reports of a make flow run in build/flow"] \
    flow_commit [json::write string [lindex $commits 0]] \
    about [json::write string "For each flow corner and each edge of FB, the watchdog's paths from its REF-domain count to its samples on that edge: REF's clock latency to the count flop, the count flop to the sample's D pin, FB's clock latency to the sample flop and the sample's setup time, in ns, late delays as the setup check takes them (5% derate). lead_ns is when the count changes at the sample after the REF edge at the port, less when the FB edge reaches the sample after the FB edge at the port; the plant drives that edge of FB by the largest lead earlier than the loop's FB. The setup and hold window is left out."] \
    tables [json::write object {*}$table_fields] \
    corners [json::write object {*}$corner_objects]]
set handle [open $output w]
puts $handle $text
close $handle
puts "delays: wrote $output from the run at [lindex $commits 0]"
