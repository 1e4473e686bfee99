# Logic bench: reset test in Icarus, then the cocotb cases around the block tables
set root [pwd]
set run_dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $run_dir
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
# the block tables of every corner, made by `make cases`
set cases [expr {[info exists env(LOGIC_CASES)] ? $env(LOGIC_CASES) : [file join $root tests cases]}]
# the RTL in compile order, one file a line in rtl/sources.f
set sources {}
set handle [open [file join $root rtl sources.f]]
foreach name [split [read $handle] \n] {
    if {[string trim $name] ne ""} {
        lappend sources [file join $root rtl [string trim $name]]
    }
}
close $handle

proc fail {message} {
    puts stderr "bench failed: $message"
    exit 1
}

# Return the value printed as "name = integer" in text, failing when it is absent.
proc figure {text name source} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
        fail "$source printed no $name"
    }
    return $value
}

# reset test
set image [file join $run_dir reset_test.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$sources [file join $root tests logic reset_test.sv] 2>@1} message]} {
    if {![file exists $image]} {
        fail "iverilog could not build the reset test: $message"
    }
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    fail "the reset test did not run: $output"
}
set handle [open [file join $run_dir reset_test.log] w]
puts $handle $output
close $handle
set reset_unknown [figure $output reset_unknown "the reset test"]

# self-checking cases
set environment [list env PYTHONPATH=[file join $root model]]
if {[catch {exec {*}$environment $python [file join $root tests logic run_bench.py] \
        [file join $run_dir cocotb] --cases $cases 2>@1} output]} {
    fail "the cocotb cases did not run: [string range $output end-2000 end]"
}
set handle [open [file join $run_dir cases.log] w]
puts $handle $output
close $handle
foreach line [split $output \n] {
    if {[string match "miss: *" $line]} {
        puts stderr $line
    }
}
puts "failures = [figure $output failures {the cocotb cases}]"
puts "cases = [figure $output cases {the cocotb cases}]"
puts "watchdog_failures = [figure $output watchdog_failures {the cocotb cases}]"
puts "reset_unknown = $reset_unknown"
