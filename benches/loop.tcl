# Loop bench: settling runs with a behavioural oscillator, then the core on transistors in lock and
# through a reference phase step
package require json

set loop_root [pwd]

# Reference cycles of each run
set loop_settle_cycles 320
set loop_lead_cycles 14
set loop_level_cycles 6
set loop_ready_cycles 6
set loop_transistor_lead 5
set loop_stretch_cycles 6
set loop_step_cycles 12

# Phase error at closing (positive: feedback late), the held run's step of vctrl, and the
# reference phase step of the transistor run (its edges delayed)
set loop_phase0 1e-9
set loop_hold_step 15e-3
set loop_step_s 300e-12

# The bridge's half ramp and the delay of the copy of divcnt's output stage, about
set loop_fb_stage_delay 300e-12

proc loop_python {args} {
    global env loop_root
    set python [expr {[info exists env(PYTHON)] && $env(PYTHON) ne "" ? $env(PYTHON) : "python3"}]
    set path [file join $loop_root model]
    if {[info exists env(PYTHONPATH)] && $env(PYTHONPATH) ne ""} {
        append path ":$env(PYTHONPATH)"
    }
    if {[catch {exec env PYTHONPATH=$path $python -m pllmodel.loop_figures {*}$args 2>@ stderr} output]} {
        fail "loop_figures [lindex $args 0]: $output"
    }
    return $output
}

proc loop_progress {message} {
    puts stderr "[clock format [clock seconds] -format %H:%M:%S -gmt 1] loop: $message"
    flush stderr
    note $message
}

# run_deck with progress lines and the run's time points
proc loop_simulate {name text required} {
    loop_progress "$name started"
    return [loop_finished $name [run_deck $name $text $required]]
}

# A run whose deck names a file of the run folder by its name alone. ngspice lowercases the path
# in a d_cosim model's sim_args, so the image is named without its folder and the run starts in
# the run folder.
proc loop_simulate_here {name text required} {
    global run_dir
    set here [pwd]
    cd $run_dir
    set code [catch {loop_simulate $name $text $required} result]
    cd $here
    return -code $code $result
}

proc loop_finished {name figures} {
    global run_dir
    set points ""
    set handle [open [file join $run_dir $name.log]]
    foreach line [split [read $handle] \n] {
        if {[regexp {length\(time\)\s*=\s*(\S+)} $line -> count] && [string is double -strict $count]} {
            set points [expr {round($count)}]
        }
    }
    close $handle
    dict set figures points $points
    loop_progress "$name finished: [format %.1f [dict get $figures wall_s]] s, $points time points"
    return $figures
}

# A run in a process of its own, for loop_wait to collect. ngspice's exit status goes to a file
# that appears only once it is complete.
proc loop_start {name text} {
    global run_dir
    set deck [write_deck $name $text]
    set status [file join $run_dir $name.status]
    file delete $status $status.part
    loop_progress "$name started"
    exec sh -c {ngspice -b "$1" > "$2.log" 2> "$2.err"; echo $? > "$3.part"; mv "$3.part" "$3"} \
        sh $deck [file join $run_dir $name] $status &
    return [dict create name $name status $status start [clock milliseconds]]
}

proc loop_wait {started} {
    set name [dict get $started name]
    set status [dict get $started status]
    while {![file exists $status]} {
        after 1000
    }
    # the run's own time, to the second, not the time spent waiting for it
    set seconds [expr {[file mtime $status] - [dict get $started start] / 1000.0}]
    set handle [open $status]
    set code [string trim [read $handle]]
    close $handle
    if {$code ne "0"} {
        fail "$name: ngspice stopped with status $code (see [file rootname $status].log)"
    }
    return [loop_finished $name [deck_results $name $seconds {}]]
}

proc loop_figures_dict {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc loop_bits {value count} {
    set bits {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend bits [expr {(($value >> $bit) & 1) ? "vdd" : "0"}]
    }
    return [join $bits]
}

# Settling run
# The oscillator holds the lock frequency until closing, so the feedback edges before it are
# known: the ring's first rising edge comes half an output period after zero, and the divider and
# bridge add their delays. The reference is placed phase0 ahead of them. With the feedback late,
# the first reference edge must come before the first feedback edge, or the PFD takes the
# feedback as 19 ns early, holds DN for most of every cycle, and the loop slips a cycle after
# closing.
proc loop_settling_deck {oscillator code v_start phase0 preset cycles waves} {
    global loop_root env
    set vdd $env(SIGNOFF_VDD)
    set f_ref [dict get $::loop_constants f_ref]
    set ratio $::loop_ratio
    set period [expr {1.0 / $f_ref}]
    set latency [dict get $oscillator latency_s]
    set fb_first [expr {0.5 / ($ratio * $f_ref) + 1e-12 + $latency + $::loop_fb_stage_delay}]
    set ref_cross [expr {$fb_first - $phase0}]
    set ref_first "0 0"
    set moved 0
    while {$ref_cross < 0.1e-9} {
        set ref_cross [expr {$ref_cross + $period}]
        set moved 1
    }
    # A reference that had to move a period now comes after the first feedback edge, and the PFD
    # would pair every feedback edge with the reference edge after it, reading a late feedback
    # as nearly a period early. One extra reference pulse before the first feedback edge keeps
    # the pairing.
    if {$moved} {
        set ref_first "0 0 50p 0 150p $vdd [expr {$period / 2}] $vdd [expr {$period / 2 + 100e-12}] 0"
    }
    set ref_delay [expr {$ref_cross - 50e-12}]
    set t_close [expr {$ref_delay + 15 * $period + 0.3e-9}]
    set t_stop [expr {$t_close + ($cycles + 0.5) * $period}]

    set control [dict get $oscillator control_v]
    set freq [dict get $oscillator freq_hz]
    set values [list \
        @RATIO@ $ratio @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @VDD@ $vdd \
        @REF_DELAY@ $ref_delay @REF_HIGH@ [expr {$period / 2 - 100e-12}] @REF_PERIOD@ $period \
        @REF_FIRST@ $ref_first @PRESET@ [expr {$preset ? $vdd : 0}] @T_CLOSE@ $t_close @T_CLOSE_END@ [expr {$t_close + 100e-12}] @T_STOP@ $t_stop \
        @CODE_BITS@ [loop_bits $code 5] @TAP_BITS@ [loop_bits [dict get $oscillator tap] 3] \
        @V_START@ $v_start @V_START_NEG@ [expr {-$v_start}] @V_LOCK@ [dict get $oscillator vlock_v] \
        @REG_NUM@ [join [dict get $oscillator regulator_numerator]] \
        @REG_DEN@ [join [dict get $oscillator regulator_denominator]] \
        @REG_SCALE@ [dict get $oscillator regulator_scale_rad_s] \
        @CONTROL_ARRAY@ [join $control] @FREQ_ARRAY@ [join $freq] \
        @LATENCY@ [expr {max($latency, 1e-12)}] @HIGH_CYCLES@ 2 @WAVES@ $waves @ROOT@ $loop_root]
    set handle [open [file join $loop_root benches loop_settling_behavioural.sp]]
    set text [string map $values [read $handle]]
    close $handle
    if {[regexp {@[A-Z_]+@} $text missing]} {
        fail "settling deck: template value $missing not filled"
    }
    return [dict create text $text t_close $t_close ref_cross $ref_cross values $values]
}

# Settling run started in the background; loop_settling_figures waits for it
proc loop_settling_start {name oscillator code v_start phase0 preset} {
    global run_dir loop_settle_cycles
    set waves [file join $run_dir $name.txt]
    set deck [loop_settling_deck $oscillator $code $v_start $phase0 $preset $loop_settle_cycles $waves]
    return [dict create started [loop_start $name [dict get $deck text]] waves $waves \
        t_close [dict get $deck t_close] code $code vlock [dict get $oscillator vlock_v]]
}

proc loop_settling_figures {settling} {
    global env
    set run [loop_wait [dict get $settling started]]
    set t_close [dict get $settling t_close]
    set figures [loop_figures_dict [loop_python settling [dict get $settling waves] $::loop_ratio \
        $env(SIGNOFF_VDD) $t_close $::loop_blocks $::loop_band [dict get $settling code] [dict get $settling vlock]]]
    dict set figures wall_s [dict get $run wall_s]
    dict set figures points [dict get $run points]
    dict set figures t_close $t_close
    return $figures
}

# Transistor decks
# A first run starts from power-down with only vctrl, C1 and the PFD's precharge nodes set (uic),
# because a DC operating point fails at ff and ngspice's fallback then drops the preset voltages.
# A restart takes every node from the run before it, with the core already up.
proc loop_core_deck {title band code ref_source pump_enable ic saves tran {restart 0} {extra ""}} {
    global env
    set vdd $env(SIGNOFF_VDD)
    if {$restart} {
        set power_down 0
        set ring_enable $vdd
    } else {
        set power_down "pwl(0 $vdd 50n $vdd 50.1n 0)"
        set ring_enable "pwl(0 0 70n 0 70.1n $vdd)"
    }
    set root $::loop_root
    return "* $title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/vco.spice
.include $root/spice/divider.spice
.include $root/spice/pll_core.spice
.include $root/spice/spine_stub.spice
rsup vsrc vdd 0.5
vsup vsrc 0 $vdd
rref refsrc ref 50
vref refsrc 0 $ref_source
vcpen cpen 0 $pump_enable
vpd pd 0 $power_down
vringen ringen 0 $ring_enable
xcore vdd 0 ref pd cpen [loop_bits $code 5]
+ 0 0 0 0 0 0 0 ringen [loop_bits $band 3]
+ 0 vdd 0 vdd vdd vdd out fb pll_core
xstub out 0 vdd spine_stub
* the logic's FB clock input: a clkbuf_4 pin of 2.1 fF and about 80 um of route
cw_fblogic fb 0 10f
$extra
$ic
.save $saves
.tran 1p $tran 0 20p uic
.control
set num_threads=1
run
"
}

# vctrl held through 100 ohm, for runs that measure the core at a set control voltage
proc loop_hold_source {source} {
    return "vhold holdsrc 0 $source\nrhold holdsrc xcore.vctrl 100"
}

# ngspice lowercases the path that wrnodev is given, but not the one that cd is given, so the
# node file is written by its name from inside the run folder.
proc loop_run_end {nodes waves vectors} {
    set text ""
    if {$nodes ne ""} {
        append text "cd [file dirname $nodes]\nwrnodev [local_file_name $nodes]\n"
    }
    append text "wrdata $waves $vectors
rusage time totiter traniter
print length(time)
.endc
.end
"
    return $text
}

# Held run with the pump off: vctrl is held at each level in turn, and the output frequency is
# taken over the last two reference cycles of each. A first run starts the core from power-down,
# and the ring only runs after about 13 cycles, so its first level is held loop_lead_cycles
# longer; a run after another starts from its nodes with the ring running. The reference runs
# so that the output select sees its clocks, and it is low at the end. Every node voltage is
# written for the next run. A lead-in alone (lead_only) ends after its lead cycles.
proc loop_held_deck {name band code levels {before ""} {lead_only 0}} {
    global run_dir env loop_lead_cycles loop_level_cycles
    set vdd $env(SIGNOFF_VDD)
    set period [expr {1.0 / [dict get $::loop_constants f_ref]}]
    set nodes [file join $run_dir $name.ic]
    set waves [file join $run_dir $name.txt]
    set first [lindex $levels 0]
    if {$before eq ""} {
        set t_level [expr {($loop_lead_cycles + 0.6 + ($lead_only ? 0 : $loop_level_cycles)) * $period}]
        set delay 0
        set restart 0
        set ic ".ic v(xcore.vctrl)=$first v(xcore.vc1)=$first
* the dynamic PFD's precharge nodes start high, as after a reset
.ic v(xcore.xpfd.upb)=$vdd v(xcore.xpfd.dnb)=$vdd"
    } else {
        set t_level [expr {$loop_level_cycles * $period}]
        set delay [expr {0.4 * $period}]
        set restart 1
        set ic [loop_restart_ic [dict get $before nodes] {vsrc refsrc cpen pd ringen xcore.vctrl xcore.vc1}]
        append ic "\n.ic v(xcore.vctrl)=$first v(xcore.vc1)=$first"
    }
    set points [list 0 $first]
    set ends {}
    set t_end $t_level
    foreach level $levels {
        if {[llength $ends]} {
            lappend points [expr {$t_end + 1e-9}] $level
            set t_end [expr {$t_end + $loop_level_cycles * $period}]
        }
        lappend points $t_end $level
        lappend ends $t_end
    }
    set text [loop_core_deck "loop held run, pump off" $band $code \
        "pulse(0 $vdd $delay 100p 100p [expr {$period / 2 - 100e-12}] $period)" 0 $ic \
        "v(xcore.fbpfd) v(out) v(xcore.vctrl) v(xcore.vc1)" $t_end $restart [loop_hold_source "pwl($points)"]]
    append text [loop_run_end $nodes $waves "v(xcore.fbpfd) v(out) v(xcore.vctrl) v(xcore.vc1)"]
    return [dict create name $name text $text ends $ends t_end $t_end nodes $nodes waves $waves \
        count [llength $levels]]
}

# Figures of a finished held run: the frequency at each level, the last feedback edges and the
# closing voltages
proc loop_held_figures {deck run} {
    set name [dict get $deck name]
    set run [dict merge $run [loop_figures_dict [loop_python held [dict get $deck waves] $::loop_ratio \
        $::env(SIGNOFF_VDD) {*}[dict get $deck ends]]]]
    foreach key {fb_a fb_b vctrl_end vc1_end} {
        if {![dict exists $run $key]} {
            fail "$name: no $key"
        }
    }
    set frequencies {}
    for {set index 1} {$index <= [dict get $deck count]} {incr index} {
        if {![dict exists $run f_out_$index]} {
            fail "$name: no frequency at level $index"
        }
        lappend frequencies [dict get $run f_out_$index]
    }
    dict set run frequencies $frequencies
    dict set run f_out [lindex $frequencies end]
    dict set run t_end [dict get $deck t_end]
    dict set run nodes [dict get $deck nodes]
    return $run
}

proc loop_held {name band code levels {before ""}} {
    set deck [loop_held_deck $name $band $code $levels $before]
    return [loop_held_figures $deck [loop_simulate $name [dict get $deck text] {}]]
}

# A lead-in alone in a process of its own, beside the settling runs; loop_lead_figures waits
proc loop_lead_start {name band code level} {
    set deck [loop_held_deck $name $band $code [list $level] "" 1]
    return [dict create deck $deck started [loop_start $name [dict get $deck text]]]
}

# The lead-in leaves only its node voltages: at ss its feedback edges start too late for a
# frequency over its last two cycles
proc loop_lead_nodes {lead} {
    set run [loop_wait [dict get $lead started]]
    set nodes [dict get $lead deck nodes]
    if {![file readable $nodes]} {
        fail "[dict get $lead deck name]: no node file [file tail $nodes]"
    }
    dict set run nodes $nodes
    return $run
}

# Node voltages of a run as initial conditions, less the nodes that sources drive and the nodes
# that the next run sets itself
proc loop_restart_ic {nodes skip} {
    set handle [open $nodes]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {![regexp -nocase {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)} $line -> node value]} continue
        if {[lsearch -exact $skip [string tolower $node]] >= 0} continue
        lappend lines ".ic v($node)=$value"
    }
    close $handle
    if {[llength $lines] < 100} {
        fail "[file tail $nodes]: only [llength $lines] node voltages written by the run before"
    }
    return [join $lines \n]
}

# From the end of a held run, every node as it left them: the feedback edges go on at the run's
# own period, the first reference edge clears whatever the PFD held, and the second is placed
# skew ahead of the second feedback edge, where the pump is enabled.
proc loop_restart_start {lead vdd} {
    set fb_period [expr {[dict get $lead fb_b] - [dict get $lead fb_a]}]
    set fb_first [expr {[dict get $lead fb_b] - [dict get $lead t_end]}]
    while {$fb_first < 1e-9} {
        set fb_first [expr {$fb_first + $fb_period}]
    }
    set clear [expr {$fb_first + 3e-9}]
    set points [list 0 0 $clear 0 [expr {$clear + 100e-12}] $vdd [expr {$clear + 5e-9}] $vdd \
        [expr {$clear + 5.1e-9}] 0]
    return [dict create fb_first $fb_first fb_period $fb_period points $points]
}

# Reference pulses from first on, one a period, each edge delayed by delay_s from index step_at on
proc loop_reference_points {points first count vdd {step_at -1} {delay_s 0}} {
    set period [expr {1.0 / [dict get $::loop_constants f_ref]}]
    for {set index 0} {$index < $count} {incr index} {
        set edge [expr {$first + $index * $period - 50e-12}]
        if {$step_at >= 0 && $index >= $step_at} {
            set edge [expr {$edge + $delay_s}]
        }
        lappend points $edge 0 [expr {$edge + 100e-12}] $vdd [expr {$edge + $period / 2}] $vdd \
            [expr {$edge + $period / 2 + 100e-12}] 0
    }
    return $points
}

# Ready run: vctrl held at the lock voltage with the pump running, so that the regulator settles
# and the pump's enable transient is over before the loop runs free. The reference edges come
# skew ahead of the feedback edges expected at N f_ref; the pump's charge goes into the hold.
proc loop_ready {name held band code v_start skew} {
    global run_dir env loop_ready_cycles
    set vdd $env(SIGNOFF_VDD)
    set period [expr {1.0 / [dict get $::loop_constants f_ref]}]
    set nodes [file join $run_dir $name.ic]
    set waves [file join $run_dir $name.txt]
    set start [loop_restart_start $held $vdd]
    set ref_first [expr {[dict get $start fb_first] + [dict get $start fb_period] - $skew}]
    set points [loop_reference_points [dict get $start points] $ref_first $loop_ready_cycles $vdd]
    set t_enable [expr {$ref_first + 0.3e-9}]
    set t_end [expr {$ref_first + ($loop_ready_cycles - 1) * $period + 0.6 * $period}]
    set ic [loop_restart_ic [dict get $held nodes] {vsrc refsrc cpen pd ringen xcore.vctrl xcore.vc1}]
    append ic "\n.ic v(xcore.vctrl)=$v_start v(xcore.vc1)=$v_start"
    set text [loop_core_deck "loop ready run, vctrl held, pump on" $band $code "pwl($points)" \
        "pwl(0 0 $t_enable 0 [expr {$t_enable + 100e-12}] $vdd)" $ic \
        "v(xcore.fbpfd) v(out) v(xcore.vctrl) v(xcore.vc1)" $t_end 1 [loop_hold_source "dc $v_start"]]
    append text [loop_run_end $nodes $waves "v(xcore.fbpfd) v(out) v(xcore.vctrl) v(xcore.vc1)"]
    set run [loop_simulate $name $text {}]
    set run [dict merge $run [loop_figures_dict [loop_python held $waves $::loop_ratio $vdd $t_end]]]
    foreach key {f_out_1 fb_a fb_b} {
        if {![dict exists $run $key]} {
            fail "$name: no $key"
        }
    }
    dict set run f_out [dict get $run f_out_1]
    dict set run t_end $t_end
    dict set run nodes $nodes
    return $run
}

# Transistor run: from the ready run's end with vctrl and C1 free at v_start and the pump running,
# the reference edges skew ahead of the feedback edges. After the lead cycles comes the locked
# stretch, then a reference phase step (the edges delayed by loop_step_s) and the cycles after it.
proc loop_transistor {name ready band code v_start skew waves} {
    global env loop_transistor_lead loop_stretch_cycles loop_step_cycles loop_step_s
    set vdd $env(SIGNOFF_VDD)
    set period [expr {1.0 / [dict get $::loop_constants f_ref]}]
    set fb_period [expr {[dict get $ready fb_b] - [dict get $ready fb_a]}]
    set fb_first [expr {[dict get $ready fb_b] - [dict get $ready t_end]}]
    while {$fb_first - $skew < 1e-9} {
        set fb_first [expr {$fb_first + $fb_period}]
    }
    set ref_first [expr {$fb_first - $skew}]
    set step_at [expr {$loop_transistor_lead + $loop_stretch_cycles + 1}]
    set count [expr {$step_at + $loop_step_cycles + 1}]
    set points [loop_reference_points {0 0} $ref_first $count $vdd $step_at $loop_step_s]
    set stretch_start [expr {$ref_first + $loop_transistor_lead * $period}]
    set step_time [expr {$ref_first + $step_at * $period + $loop_step_s}]
    set t_stop [expr {$ref_first + ($count - 1) * $period + $loop_step_s + 0.5 * $period}]
    set ic [loop_restart_ic [dict get $ready nodes] {vsrc refsrc cpen pd ringen xcore.vctrl xcore.vc1}]
    append ic "\n.ic v(xcore.vctrl)=$v_start v(xcore.vc1)=$v_start"
    set vectors "v(ref) v(xcore.fbpfd) v(out) v(vsrc) i(vsup) v(xcore.vctrl) v(xcore.vc1)"
    set text [loop_core_deck $name $band $code "pwl($points)" $vdd $ic $vectors $t_stop 1]
    append text [loop_run_end "" $waves $vectors]
    set run [loop_simulate $name $text {}]
    dict set run ref_first $ref_first
    dict set run stretch_start $stretch_start
    dict set run step_time $step_time
    return $run
}

# Whole loop on transistors from the preset tap, for the make targets: a held run at the tap, and
# the loop closes at its end with the feedback phase0 late
proc loop_whole {band code tap_v phase0} {
    global run_dir env loop_settle_cycles
    set vdd $env(SIGNOFF_VDD)
    set period [expr {1.0 / [dict get $::loop_constants f_ref]}]
    set lead [loop_held lead_in $band $code [list $tap_v]]
    set waves [file join $run_dir whole.txt]
    set start [loop_restart_start $lead $vdd]
    set ref_first [expr {[dict get $start fb_first] + [dict get $start fb_period] - $phase0}]
    set points [loop_reference_points [dict get $start points] $ref_first [expr {$loop_settle_cycles + 2}] $vdd]
    set t_enable [expr {$ref_first + 0.3e-9}]
    set t_stop [expr {$ref_first + ($loop_settle_cycles + 0.5) * $period}]
    set ic [loop_restart_ic [dict get $lead nodes] {vsrc refsrc cpen pd ringen}]
    set vectors "v(ref) v(xcore.fbpfd) v(out) v(vsrc) i(vsup) v(xcore.vctrl) v(xcore.vc1)"
    set text [loop_core_deck whole $band $code "pwl($points)" \
        "pwl(0 0 $t_enable 0 [expr {$t_enable + 100e-12}] $vdd)" $ic $vectors $t_stop 1]
    append text [loop_run_end "" $waves $vectors]
    set run [loop_simulate whole $text {}]
    set figures [loop_python whole $waves $::loop_ratio $vdd]
    puts $figures
    puts "band = $band"
    puts "code = $code"
    puts "whole_start_v = [format %.5f [dict get $lead vc1_end]]"
    puts "lead_wall_s = [format %.1f [dict get $lead wall_s]]"
    puts "lead_time_points = [dict get $lead points]"
    puts "whole_wall_s = [format %.1f [dict get $run wall_s]]"
    puts "whole_time_points = [dict get $run points]"
}

# The core on transistors from the settling run's voltage and skew: held, ready and transistor runs,
# the held run restarted from the lead-in's nodes
proc loop_core_runs {oscillator band code v_settled zero_skew lead} {
    global run_dir loop_hold_step loop_step_s loop_ratio
    set vdd $::env(SIGNOFF_VDD)
    set f_ref [dict get $::loop_constants f_ref]
    set kvco_table [dict get $oscillator kvco_hz_per_v]
    # The core held on both sides of the settled voltage gives its own frequency and gain there,
    # and so the voltage at N f_ref
    set f_target [expr {$loop_ratio * $f_ref}]
    set levels [list [expr {$v_settled - $loop_hold_step / 2}] [expr {$v_settled + $loop_hold_step / 2}]]
    set held [loop_held held $band $code $levels $lead]
    lassign [dict get $held frequencies] f_low f_high
    set kvco_core [expr {($f_high - $f_low) / $loop_hold_step}]
    if {$kvco_core <= 0} {
        fail "held run: the core's frequency does not rise with vctrl ($f_low, $f_high Hz)"
    }
    set f_core [expr {($f_low + $f_high) / 2}]
    set v_lock_core [expr {$v_settled + ($f_target - $f_core) / $kvco_core}]
    loop_progress [format "held core at %.4f V: %.2f MHz, %.1f MHz/V (table %.2f MHz, %.1f MHz/V); N f_ref at %.4f V" \
        $v_settled [expr {$f_core / 1e6}] [expr {$kvco_core / 1e6}] \
        [expr {[loop_table_frequency $oscillator $v_settled] / 1e6}] [expr {$kvco_table / 1e6}] $v_lock_core]

    # Ready run at that voltage, then the transistor run, nudged by the ready run's own miss
    set ready [loop_ready ready $held $band $code $v_lock_core $zero_skew]
    set ready_miss [expr {[dict get $ready f_out] / $f_target - 1}]
    set v_start [expr {$v_lock_core - ([dict get $ready f_out] - $f_target) / $kvco_core}]
    loop_progress [format "ready run: %.4f%% off at %.4f V, transistor run from %.4f V" \
        [expr {$ready_miss * 100}] $v_lock_core $v_start]
    set waves [file join $run_dir transistor.txt]
    set run [loop_transistor transistor $ready $band $code $v_start $zero_skew $waves]
    set ten [loop_figures_dict [loop_python transistor $waves $loop_ratio $vdd $zero_skew [dict get $run stretch_start] \
        [dict get $run step_time] $loop_step_s $::loop_blocks $band $code]]
    if {![dict exists $ten transistor_good]} {
        fail "transistor run: no verdict"
    }

    return [dict create held $held ready $ready run $run ten $ten f_core $f_core kvco_core $kvco_core \
        v_lock_core $v_lock_core ready_miss $ready_miss v_start $v_start f_target $f_target]
}

# Entry: the runs at N = 20 for the band and code that calibration chose
proc loop_runs {blocks_json band code} {
    global env run_dir loop_root loop_phase0 loop_hold_step loop_step_s
    global loop_constants loop_ratio
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set run_dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set loop_constants [read_constants [file join $loop_root design constants.tsv]]
    set loop_ratio [dict get $loop_constants n_max]
    set f_ref [dict get $loop_constants f_ref]
    if {![file readable $blocks_json]} {
        fail "no block table $blocks_json"
    }

    # A failed calibration leaves the pump off (code 0), and the loop cannot lock
    if {$code < [dict get $loop_constants code_min]} {
        loop_progress "calibration at N = $loop_ratio failed (band $band, code $code), so no loop run"
        puts "locked = 0"
        puts "calibration_failed = 1"
        return
    }

    set oscillator [json::json2dict [loop_python oscillator $blocks_json $loop_ratio $band]]
    set ::loop_blocks $blocks_json
    set ::loop_band $band
    set vlock [dict get $oscillator vlock_v]
    set kvco_table [dict get $oscillator kvco_hz_per_v]
    set tap_v [dict get $oscillator tap_v]
    loop_progress [format "band %d, code %d, lock voltage %.4f V, %.1f MHz/V, tap %d at %.4f V" \
        $band $code $vlock [expr {$kvco_table / 1e6}] [dict get $oscillator tap] $tap_v]

    if {[info exists env(LOOP_RUN)] && $env(LOOP_RUN) eq "whole"} {
        loop_whole $band $code $tap_v $loop_phase0
        return
    }

    # Settling runs: from the tap with the feedback late, and from the mirror of that start, which
    # lies between taps, so C1 holds it alone until closing. The second runs beside the first and
    # the transistor runs, which need only the first. The core's lead-in from power-down, at the
    # table's lock voltage, runs beside them.
    set other_run [loop_settling_start settling_other $oscillator $code [expr {2 * $vlock - $tap_v}] \
        [expr {-$loop_phase0}] 0]
    set lead_run [loop_lead_start lead_in $band $code $vlock]
    set settling [loop_settling_figures [loop_settling_start settling $oscillator $code $tap_v $loop_phase0 1]]
    if {![dict exists $settling settling_locked]} {
        fail "settling: no lock state"
    }
    set locked [dict get $settling settling_locked]
    set v_settled [expr {$locked ? [dict get $settling vc1_final_v] : [dict get $settling vc1_final_unlocked_v]}]
    set zero_skew [expr {1e-12 * [dict get $settling [expr {$locked ? "spe_signed_ps" : "spe_signed_unlocked_ps"}]]}]

    set lead [loop_lead_nodes $lead_run]
    set core [loop_core_runs $oscillator $band $code $v_settled $zero_skew $lead]
    dict with core {}
    set other [loop_settling_figures $other_run]

    set handle [open [file join $run_dir loop_runs.json] w]
    puts $handle [format {{"corner": "%s", "vdd_v": %s, "ratio": %d, "close_s": %s, "stretch_start_s": %s, "step_time_s": %s, "step_s": %s, "zero_skew_s": %s}} \
        $env(SIGNOFF_CORNER) $vdd $loop_ratio [dict get $settling t_close] [dict get $run stretch_start] \
        [dict get $run step_time] $loop_step_s $zero_skew]
    close $handle

    # Figures, each named by its run
    set both [expr {$locked && [dict get $ten transistor_good]}]
    puts "locked = $both"
    if {$locked} {
        puts "spe_ps = [dict get $settling spe_ps]"
        puts "spe_signed_ps = [dict get $settling spe_signed_ps]"
    }
    if {$both} {
        puts "spur_dbc = [dict get $ten spur_edges_dbc]"
        puts "power_mw = [dict get $ten power_stretch_mw]"
    }
    if {[dict exists $ten step_error_pct]} {
        puts "step_error_pct = [dict get $ten step_error_pct]"
    }
    if {[dict exists $other settling_locked] && [dict get $other settling_locked] && $locked} {
        puts "spe_other_side_ps = [dict get $other spe_ps]"
        puts "spe_side_difference_ps = [format %.3f [expr {abs([dict get $other spe_signed_ps] - [dict get $settling spe_signed_ps])}]]"
    }

    # Diagnostics
    puts "band = $band"
    puts "code = $code"
    puts "vlock_v = [format %.4f $vlock]"
    puts "kv_mhz_per_v = [format %.1f [expr {$kvco_table / 1e6}]]"
    puts "tap_v = [format %.4f $tap_v]"
    foreach {prefix figures} [list settling $settling settling_other $other] {
        dict for {key value} $figures {
            if {$key in {wall_s points t_close}} continue
            set key [regsub {^settling_} $key ""]
            puts "${prefix}_$key = $value"
        }
        puts "${prefix}_wall_s = [format %.1f [dict get $figures wall_s]]"
        puts "${prefix}_time_points = [dict get $figures points]"
    }
    puts "held_v = [format %.5f $v_settled]"
    puts "held_core_mhz = [format %.3f [expr {$f_core / 1e6}]]"
    puts "held_table_mhz = [format %.3f [expr {[loop_table_frequency $oscillator $v_settled] / 1e6}]]"
    puts "held_core_kv_mhz_per_v = [format %.1f [expr {$kvco_core / 1e6}]]"
    puts "held_table_kv_mhz_per_v = [format %.1f [expr {$kvco_table / 1e6}]]"
    puts "held_lock_v = [format %.5f $v_lock_core]"
    puts "ready_f_error_pct = [format %.4f [expr {$ready_miss * 100}]]"
    foreach {prefix figures} [list lead_in $lead held $held ready $ready] {
        puts "${prefix}_wall_s = [format %.1f [dict get $figures wall_s]]"
        puts "${prefix}_time_points = [dict get $figures points]"
    }
    puts "transistor_start_v = [format %.5f $v_start]"
    puts "transistor_start_skew_ps = [format %.3f [expr {$zero_skew * 1e12}]]"
    puts "transistor_step_ps = [format %.1f [expr {$loop_step_s * 1e12}]]"
    dict for {key value} $ten {
        if {$key eq "step_error_pct"} continue
        if {[string match transistor_* $key]} {
            puts "$key = $value"
        } else {
            puts "transistor_$key = $value"
        }
    }
    puts "transistor_wall_s = [format %.1f [dict get $run wall_s]]"
    puts "transistor_time_points = [dict get $run points]"
}

# The behavioural oscillator's frequency at a control voltage: the block table's curve
proc loop_table_frequency {oscillator vctrl} {
    set control [dict get $oscillator control_v]
    set freq [dict get $oscillator freq_hz]
    for {set index 1} {$index < [llength $control]} {incr index} {
        set high [lindex $control $index]
        if {$vctrl <= $high} {
            set low [lindex $control [expr {$index - 1}]]
            set share [expr {($vctrl - $low) / ($high - $low)}]
            return [expr {[lindex $freq [expr {$index - 1}]] + $share * ([lindex $freq $index] - [lindex $freq [expr {$index - 1}]])}]
        }
    }
    error "vctrl $vctrl V lies beyond the oscillator's curve"
}
