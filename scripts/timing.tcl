# Start-up and mode timing table from the logic bench's results
# usage: tclsh scripts/timing.tcl [RESULTS.jsonl] [OUTPUT.md]
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches common.tcl]
set run_folder build/signoff/pll.sim.logic/spec/logic/tt
set results [expr {$argc > 0 ? [lindex $argv 0] : [file join $root $run_folder cocotb logic_results.jsonl]}]
set output [expr {$argc > 1 ? [lindex $argv 1] : [file join $root doc timing.md]}]

proc fail {message} {
    puts stderr "timing: $message"
    exit 1
}

# rows: figure in the cases' records, and what it times
set sections {
    "Start-up" {
        bias_up_cycles "Bias up, `pd` low to precharge"
        precharge_cycles "Regulator precharge"
        band_cycles "Band search, one band (settle, count, check)"
        band_search_cycles "Band search in all"
        tap_estimate_cycles "Tap estimate"
        gain_count_cycles "Gain count, sourced and sunk"
        code_cycles "Code"
        startup_close_cycles "Close, from `pd` low"
        lock_cycles "Lock declared, from close"
        startup_lock_cycles "Lock declared, from `pd` low"
    }
    "Restarts and mode changes" {
        handover_restart_cycles "Handover to the reference before a recalibration"
        restart_close_cycles "Close, from the start of the handover"
        restart_lock_cycles "Lock declared, from the start of the handover"
        bypass_entry_cycles "Bypass written, to `sel` low"
        bypass_exit_cycles "Run written in bypass, to `sel` high"
        handover_power_down_cycles "Handover to the reference before power-down"
        shutdown_cycles "Power-down, `out_en` low to `pd` high"
        power_down_cycles "Power-down written, to `pd` high"
    }
    "Recovery" {
        ref_loss_detect_cycles "Reference lost, first missing edge to `cp_en` low"
        ref_loss_watchdog_cycles "Reference lost, first missing edge to the watchdog's `lost_fb`"
        ref_loss_flag_cycles "Reference back, first edge to the reference-lost flag"
        ref_loss_relock_cycles "Reference back, first edge to lock"
        lock_loss_detect_cycles "Divider stalled or 5 edges short a window, to loss of lock"
        lock_loss_output_cycles "Divider stalled, to `sel` low"
        lock_loss_recovery_cycles "Divider running again with auto-relock off, to lock"
    }
}

# reference period from the shared constants
set constants [read_constants [file join $root design constants.tsv]]
set f_ref [expr {[dict exists $constants f_ref] ? [dict get $constants f_ref] : ""}]
if {![string is double -strict $f_ref] || $f_ref <= 0} {
    fail "design/constants.tsv has no reference frequency f_ref"
}
set period_us [expr {1e6 / $f_ref}]

# every figure of every case: values(name) is a list of {value case}
if {![file isfile $results]} {
    fail "no results file $results (run the logic bench first)"
}
set handle [open $results]
set text [read $handle]
close $handle
array set values {}
set cases {}
set number 0
foreach line [split $text \n] {
    incr number
    if {[string trim $line] eq ""} continue
    if {[catch {json::json2dict $line} record] || [catch {dict size $record}]} {
        fail "$results line $number is not a JSON object"
    }
    foreach key {case misses figures} {
        if {![dict exists $record $key]} {
            fail "$results line $number has no $key"
        }
    }
    set case [dict get $record case]
    if {[catch {dict size [dict get $record figures]}]} {
        fail "$results line $number: the figures of $case are not an object"
    }
    # a table from a bench that missed a check would time a logic that is wrong
    set misses [llength [dict get $record misses]]
    if {$misses} {
        fail "case $case missed $misses checks in $results"
    }
    lappend cases $case
    dict for {name figure} [dict get $record figures] {
        foreach value $figure {
            if {![string is double -strict $value] || $value < 0} {
                fail "$results line $number: $case has $name = $figure, not cycles"
            }
            lappend values($name) [list $value $case]
        }
    }
}
if {![llength $cases]} {
    fail "$results holds no case"
}

# typical is the median, worst the longest, named by the first case that took it
proc summary {entries} {
    set sorted [lsort -real -index 0 $entries]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set typical [lindex $sorted $middle 0]
    } else {
        set typical [expr {([lindex $sorted $middle-1 0] + [lindex $sorted $middle 0]) / 2.0}]
    }
    set worst [lindex $sorted end 0]
    foreach entry $entries {
        if {[lindex $entry 0] == $worst} {
            set where [lindex $entry 1]
            break
        }
    }
    return [list $typical $worst $where $count]
}

proc cycles {value} {
    return [expr {$value == round($value) ? round($value) : [format %.1f $value]}]
}

# the run: commit of the checkout, and any change since to what the bench reads
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    fail "no git commit to name the run by: $commit"
}
if {[catch {exec git -C $root status --porcelain -- rtl design tests/logic tests/cases} changed]} {
    fail "git status failed: $changed"
}
set changes {}
foreach line [split $changed \n] {
    if {[string trim $line] ne ""} {
        lappend changes "`[string range $line 3 end]`"
    }
}
set run "commit `$commit`"
if {[llength $changes]} {
    append run " with uncommitted changes in [join $changes {, }]"
}

set doc "Generated by `scripts/timing.tcl` from the logic bench's run; edit the script, not this file.

# Start-up and mode timing

The sequencer times every step in reference cycles, so a start-up, a restart or a mode change
takes a fixed number of cycles once the number of bands searched and the code are known. The
tables give each step in REF cycles and in microseconds at the [format %g [expr {$f_ref / 1e6}]] MHz reference.
The figures were counted in the logic bench's run, which simulates the RTL in Icarus around the
behavioural plant, over its [llength $cases] cases with the block tables of tt, ss and ff
(`signoff sim signoff/pll.toml logic` at $run).
Typical is the median over every time a step ran in those cases, and worst is the longest, with
the first case that took it. The Figure column names the record in the bench's results
(`$run_folder/cocotb/logic_results.jsonl`).

A step runs from the REF edge on which the sequencer enters it to the edge on which it leaves, and
the controls change on those same edges. Every other row runs between the two events it names.
The steps and their nominal lengths are in \"Start-up logic and registers\" (sections Start-up
sequence, and Modes and restarts).
"

foreach {title rows} $sections {
    append doc "\n## $title\n\n"
    append doc "| Step | Typical, cycles | Typical, us | Worst, cycles | Worst, us | Worst in | Times | Figure |\n"
    append doc "|---|---|---|---|---|---|---|---|\n"
    foreach {name label} $rows {
        if {![info exists values($name)]} {
            fail "no case in $results recorded $name"
        }
        lassign [summary $values($name)] typical worst where count
        append doc [format "| %s | %s | %.2f | %s | %.2f | %s | %d | `%s` |\n" $label [cycles $typical] \
            [expr {$typical * $period_us}] [cycles $worst] [expr {$worst * $period_us}] $where $count $name]
    }
}

append doc "
## Reading the figures

The plant's loop is a phase-domain model stepped once a reference cycle, so the lock rows time the
lock detector around that model. The settling of the loop on transistors is the loop bench's
measurement and is not in these tables. Lock is timed only while the plant runs freely, so the
lock rule case, which forces the divider's rate, is left out of the lock rows.

While the reference is stopped, a cycle is a [format %g [expr {$period_us * 1e3}]] ns period of the missing reference.
The fast gate drops `cp_en` one divider period and one counter clock after the first missing
rising edge (the reference is stopped low in these cases), and the plant, which samples the
controls once a cycle, sees the pump off on the next cycle. The ring then holds its frequency, so
the watchdog's 16 to 20 divider cycles take about as many reference periods.

A restart is any of the events listed in \"Start-up logic and registers\" (section Modes and
restarts): a DIV write while locked, a CTRL restart, loss of lock with auto-relock, or the
reference returning. Its handover is the same whichever event started it.
"

# write through a temporary file, so that a failure never leaves half a table
set partial $output.partial
set handle [open $partial w]
puts -nonewline $handle $doc
close $handle
file rename -force $partial $output
puts "timing: wrote $output from [llength $cases] cases in $results"
