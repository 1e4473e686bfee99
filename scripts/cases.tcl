# Block tables of every corner from the model bench, copied to tests/cases for the logic bench
# usage: tclsh scripts/cases.tcl [--copy] [CORNER ...]
# With --copy the table of the last model run (one corner) is copied without running the bench.
package require json

set run 1
if {[lindex $argv 0] eq "--copy"} {
    set run 0
    set argv [lrange $argv 1 end]
}
set corners [expr {[llength $argv] ? $argv : {tt ss ff}}]
set run_root [file join build signoff pll.sim.model]
file mkdir [file join tests cases]

proc fail {message} {
    puts stderr "cases: $message"
    exit 1
}

proc find_tables {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[find_tables $path]
        } elseif {[file tail $path] eq "blocks.json"} {
            lappend found $path
        }
    }
    return $found
}

foreach corner $corners {
    # A missed row also makes signoff exit non-zero, so only a bench that stopped is a failure.
    if {$run} {
        puts "cases: model bench at $corner"
        catch {exec signoff sim signoff/pll.toml model --corner $corner 2>@1} output
        puts $output
        if {[regexp {the command of bench model exited[^\n]*} $output stopped]} {
            fail "the model bench stopped at $corner: $stopped"
        }
    }

    # signoff empties the run folder first, so exactly one table must be there
    set tables [find_tables $run_root]
    if {[llength $tables] != 1} {
        fail "[llength $tables] blocks.json files under $run_root for $corner"
    }
    set handle [open [lindex $tables 0]]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} blocks] || ![dict exists $blocks corner]} {
        fail "[lindex $tables 0] is not a block table"
    }
    if {[dict get $blocks corner] ne $corner} {
        fail "the model run holds a table of corner [dict get $blocks corner], not $corner"
    }

    # mark the copy as generated, in a field of its own
    set brace [string first "\{" $text]
    set note "\"generated_by\": \"scripts/cases.tcl from signoff sim signoff/pll.toml model --corner $corner\", "
    set text "[string range $text 0 $brace]$note[string range $text [expr {$brace + 1}] end]"
    if {[catch {json::json2dict $text}]} {
        fail "could not mark the $corner table"
    }
    set target [file join tests cases blocks_$corner.json]
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
    puts "cases: wrote $target"
}
