# Block measurements of the model and loop benches: the decks of benches/blocks and the
# arithmetic on their waveforms

# Waveform arithmetic
# Each procedure raises an error on input that it cannot use, and the bench fails on it.

# A plain decimal number; Tcl's own test also takes nan and inf
proc is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Columns of a file that wrdata wrote with wr_singlescale: time, then COUNT vectors
proc read_waves {path count} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    for {set index 0} {$index <= $count} {incr index} {
        set column($index) {}
    }
    set rows 0
    foreach line $lines {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        incr rows
        if {[llength $values] != $count + 1} {
            error "$path: line $rows has [llength $values] values, expected [expr {$count + 1}]"
        }
        set index 0
        foreach value $values {
            if {![is_number $value]} {
                error "$path: line $rows holds '$value', not a number"
            }
            lappend column($index) $value
            incr index
        }
    }
    if {$rows < 2} {
        error "$path: $rows rows of data"
    }
    set columns {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend columns $column($index)
    }
    return $columns
}

proc check_series {times values} {
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length ([llength $times] and [llength $values])"
    }
    if {[llength $times] < 2} {
        error "fewer than two samples"
    }
    set previous ""
    foreach time $times value $values {
        if {![is_number $time] || ![is_number $value]} {
            error "sample '$time $value' is not a number"
        }
        if {$previous ne "" && $time < $previous} {
            error "time runs backwards at $time"
        }
        set previous $time
    }
}

# Times at which VALUES crosses LEVEL (direction rise or fall), interpolated linearly
proc crossings {times values level direction} {
    check_series $times $values
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set edges {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            lappend edges [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $edges
}

# Frequency over the whole cycles between the first and last edge inside FROM to TO
proc window_frequency {edges from to} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 3} {
        error "[llength $inside] edges between $from and $to s, three or more needed"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# Mean of a waveform from FROM to TO by the trapezoid rule
proc window_average {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length ([llength $times] and [llength $values])"
    }
    if {[llength $times] < 2} {
        error "fewer than two samples"
    }
    if {$to <= $from} {
        error "empty averaging window $from to $to s"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "averaging window $from to $to s lies outside the waveform"
    }

    # A ring table's waveform holds a few hundred thousand samples, so only the ones from FROM to
    # TO are walked.
    set first [expr {max(0, [lsearch -bisect -real $times $from])}]
    set last [lsearch -bisect -real $times $to]
    if {[lindex $times $last] < $to} {
        incr last
    }
    set times [lrange $times $first $last]
    set values [lrange $values $first $last]
    check_series $times $values

    set area 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set start [expr {max($t0, $from)}]
        set stop [expr {min($t1, $to)}]
        if {$stop > $start && $t1 > $t0} {
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set a [expr {$v0 + $slope * ($start - $t0)}]
            set b [expr {$v0 + $slope * ($stop - $t0)}]
            set area [expr {$area + 0.5 * ($a + $b) * ($stop - $start)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($to - $from)}]
}

# Time from FROM to TO during which both A and B are above LEVEL
proc overlap_time {times a b level from to} {
    check_series $times $a
    check_series $times $b
    set total 0.0
    set t0 [lindex $times 0]
    set a0 [lindex $a 0]
    set b0 [lindex $b 0]
    foreach t1 [lrange $times 1 end] a1 [lrange $a 1 end] b1 [lrange $b 1 end] {
        set start [expr {max($t0, $from)}]
        set stop [expr {min($t1, $to)}]
        if {$stop > $start} {
            # high part of the step, interpolated
            set high_a [high_interval $t0 $a0 $t1 $a1 $level]
            set high_b [high_interval $t0 $b0 $t1 $b1 $level]
            if {$high_a ne "" && $high_b ne ""} {
                set low [expr {max($start, [lindex $high_a 0], [lindex $high_b 0])}]
                set high [expr {min($stop, [lindex $high_a 1], [lindex $high_b 1])}]
                if {$high > $low} {
                    set total [expr {$total + $high - $low}]
                }
            }
        }
        set t0 $t1
        set a0 $a1
        set b0 $b1
    }
    return $total
}

proc high_interval {t0 v0 t1 v1 level} {
    if {$v0 >= $level && $v1 >= $level} {
        return [list $t0 $t1]
    }
    if {$v0 < $level && $v1 < $level} {
        return ""
    }
    set cross [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    if {$v0 >= $level} {
        return [list $t0 $cross]
    }
    return [list $cross $t1]
}

# Latest edge of EDGES at or before TIME
proc edge_before {edges time} {
    set found ""
    foreach edge $edges {
        if {$edge <= $time} {
            set found $edge
        } else {
            break
        }
    }
    if {$found eq ""} {
        error "no edge before $time s"
    }
    return $found
}

# Impulse sensitivity from charge kicks
# A kick's phase shift is the change of the mean edge offset, kicked run minus quiet run, across
# the kick. A kick that advances the edges has a positive ISF.
proc kick_gamma {quiet kicked kicks period skip q_kick q_max} {
    if {[llength $kicks] < 2} {
        error "two or more kicks needed"
    }
    if {$q_kick <= 0 || $q_max <= 0 || $period <= 0} {
        error "kick charge, charge swing and period must be positive"
    }
    set pi 3.14159265358979
    set bounds [concat [list [expr {[lindex $kicks 0] - ([lindex $kicks 1] - [lindex $kicks 0])}]] $kicks]
    set offsets {}
    for {set index 0} {$index < [llength $bounds]} {incr index} {
        set from [expr {[lindex $bounds $index] + $skip}]
        set to [expr {$index + 1 < [llength $bounds] ? [lindex $bounds $index+1] : 1e99}]
        set sum 0.0
        set count 0
        foreach edge $quiet {
            if {$edge < $from || $edge >= $to} continue
            set nearest [nearest_edge $kicked $edge [expr {$period / 2}]]
            set sum [expr {$sum + $nearest - $edge}]
            incr count
        }
        if {$count == 0} {
            error "no edges between $from and $to s to measure a kick"
        }
        lappend offsets [expr {$sum / $count}]
    }
    set gamma {}
    for {set index 1} {$index < [llength $offsets]} {incr index} {
        set shift [expr {[lindex $offsets $index] - [lindex $offsets $index-1]}]
        lappend gamma [expr {-2 * $pi * $shift / $period * $q_max / $q_kick}]
    }
    return $gamma
}

proc nearest_edge {edges time limit} {
    set best ""
    foreach edge $edges {
        if {abs($edge - $time) < $limit && ($best eq "" || abs($edge - $time) < abs($best - $time))} {
            set best $edge
        }
    }
    if {$best eq ""} {
        error "no edge within $limit s of $time s in the kicked run"
    }
    return $best
}

# Phase of each kick as a fraction of the period, from the node's last rising edge
proc kick_phases {node_edges kicks} {
    set phases {}
    foreach kick $kicks {
        set before [edge_before $node_edges $kick]
        set index [lsearch -exact $node_edges $before]
        if {$index + 1 >= [llength $node_edges]} {
            error "no edge after the kick at $kick s"
        }
        set period [expr {[lindex $node_edges $index+1] - $before}]
        lappend phases [expr {($kick - $before) / $period}]
    }
    return $phases
}

# Filter values from the admittance at the vctrl node
# Y = j w C2 + j w C1 / (1 + j w R C1): C2 from the high frequency, R and C1 from
# 1 / (Y - j w C2) at the middle one, and the passes take C1's share out of C2.
proc filter_fit {f_mid y_mid f_high y_high} {
    foreach value [concat $y_mid $y_high [list $f_mid $f_high]] {
        if {![is_number $value]} {
            error "admittance value '$value' is not a number"
        }
    }
    if {$f_mid <= 0 || $f_high <= $f_mid} {
        error "frequencies must be positive and ascending"
    }
    set pi 3.14159265358979
    set w_mid [expr {2 * $pi * $f_mid}]
    set w_high [expr {2 * $pi * $f_high}]
    lassign $y_mid g_mid b_mid
    lassign $y_high g_high b_high
    set c2 [expr {$b_high / $w_high}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set real $g_mid
        set imag [expr {$b_mid - $w_mid * $c2}]
        set size [expr {$real * $real + $imag * $imag}]
        if {$size == 0} {
            error "no admittance left at $f_mid Hz after C2"
        }
        set r [expr {$real / $size}]
        set x [expr {-$imag / $size}]
        if {$r <= 0 || $x >= 0} {
            error "admittance at $f_mid Hz does not fit a resistor in series with a capacitor"
        }
        set c1 [expr {-1 / ($w_mid * $x)}]
        set share [expr {$c1 / (1 + pow($w_high * $r * $c1, 2))}]
        set c2 [expr {$b_high / $w_high - $share}]
    }
    if {$c2 < 0} {
        error "negative C2 from the admittance at $f_high Hz"
    }
    return [list $r $c1 $c2]
}

# Active area from a netlist
# Kit devices only, W times L times m, with W the total over the fingers. MF and mult are left
# out, because the kit's models ignore them for the value. The cells that nothing instantiates
# are the blocks.
proc netlist_area {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    # quoted expressions (junction areas and perimeters) may hold spaces
    regsub -all {'[^'\n]*'} $text {?} text

    set current ""
    set own [dict create]
    set children [dict create]
    set used {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set own $current 0.0
            dict set children $current {}
            continue
        }
        if {$first eq ".ends"} {
            set current ""
            continue
        }
        if {$current eq "" || [string index $first 0] ne "x"} continue
        set names {}
        set values [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z_]+)=(.*)$} $word -> key value]} {
                dict set values $key $value
            } else {
                lappend names $word
            }
        }
        set model [lindex $names end]
        set multiplier [expr {[dict exists $values m] ? [dict get $values m] : 1}]
        if {[string match sky130_fd_pr__* $model]} {
            if {![dict exists $values w] || ![dict exists $values l]} {
                error "$path: $first ($model) has no W or L"
            }
            foreach key {w l} {
                set number [dict get $values $key]
                if {![is_number $number]} {
                    error "$path: $first has $key = [dict get $values $key], not a number"
                }
                set $key $number
            }
            if {![is_number $multiplier]} {
                error "$path: $first has m = $multiplier, not a number"
            }
            dict set own $current [expr {[dict get $own $current] + $w * $l * $multiplier}]
        } else {
            dict lappend children $current [list $model $multiplier]
            lappend used $model
        }
    }
    if {[dict size $own] == 0} {
        error "$path holds no subcircuit"
    }
    set total 0.0
    dict for {cell area} $own {
        if {$cell ni $used} {
            set total [expr {$total + [cell_area $cell $own $children {}]}]
        }
    }
    return $total
}

proc cell_area {cell own children path} {
    if {$cell in $path} {
        error "subcircuit $cell instantiates itself"
    }
    if {![dict exists $own $cell]} {
        error "subcircuit $cell is used but not defined"
    }
    set area [dict get $own $cell]
    foreach child [dict get $children $cell] {
        lassign $child name multiplier
        set area [expr {$area + $multiplier * [cell_area $name $own $children [concat $path $cell]]}]
    }
    return $area
}

# Adjacent-band steps at one control voltage, in percent, fastest band first
proc band_steps {frequencies} {
    if {[llength $frequencies] < 2} {
        error "two or more bands needed"
    }
    set steps {}
    foreach fast [lrange $frequencies 0 end-1] slow [lrange $frequencies 1 end] {
        if {![is_number $fast] || ![is_number $slow] || $slow <= 0} {
            error "band frequency '$fast' or '$slow' is not a positive number"
        }
        lappend steps [expr {100.0 * ($fast / $slow - 1)}]
    }
    return $steps
}

# Decks
# The procedures below read these globals, set by the driver: header, netlist, vdd, temp,
# run_dir, and the constants v_mid and band_max.

set block_folder [file join [file dirname [file normalize [info script]]] blocks]

# Top file of a block deck
# PARAMETERS become .param lines, START the bias's .nodeset, and CONDITIONS further start lines.
# SETTINGS (file names, lists, times and levels) become control-language variables. They are
# quoted, because ngspice keeps only six digits of a number that it reads into a variable, as it
# does of a .csparam value.
proc block_deck {title deck temp parameters start {settings {}} {conditions {}}} {
    global header netlist vdd block_folder
    set text "* $title\n.include $header\n.include $netlist\n"
    if {$temp ne ""} {
        # a later .temp replaces the header's, and the log's "Doing analysis at TEMP" shows it
        append text ".temp $temp\n"
    }
    foreach {name value} [concat [list vdd $vdd] $parameters] {
        append text ".param $name=$value\n"
    }
    if {$start ne ""} {
        append text [bias_nodeset $start]
    }
    append text $conditions

    # The supply's source is a literal line, because ngspice reads a .param value such as 1.71
    # one bit away from the same literal, and the slow ring bands moved by 4e-4 with that bit.
    # It is the first element, as it always was.
    set path [file join $block_folder $deck.sp]
    if {[regexp -line {^rsupply supply } [deck_text ".include $path"]]} {
        append text "vsupply supply 0 $vdd\n"
    }
    # ngspice lowercases the value of a set, but not the folder of a cd, so the waves file is
    # named from inside the run folder
    if {[llength $settings] > 0} {
        append text ".control\ncd $::run_dir\n"
        foreach {name value} $settings {
            if {$name eq "waves"} {
                set value [local_waves $value]
            }
            if {[string index $value 0] ne "("} {
                set value "\"$value\""
            }
            append text "set $name = $value\n"
        }
        append text ".endc\n"
    }
    append text ".include $path\n.end\n"
    return $text
}

# A waves file of the run folder by its name, after a cd into that folder
proc local_waves {path} {
    global run_dir
    set name [file tail $path]
    if {[file normalize [file dirname $path]] ne [file normalize $run_dir]} {
        error "waves file $path lies outside the run folder"
    }
    if {$name ne [string tolower $name]} {
        error "waves file $name has capitals, which ngspice would lose"
    }
    return $name
}

# Top file with the blocks folder's files written out
proc deck_text {text} {
    global block_folder
    set expanded {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            if {[file pathtype $path] ne "absolute"} {
                set path [file join $block_folder $path]
            }
            if {[file dirname [file normalize $path]] eq $block_folder} {
                set handle [open $path]
                lappend expanded [deck_text [read $handle]]
                close $handle
                continue
            }
        }
        lappend expanded $line
    }
    return [join $expanded \n]
}

proc list_setting {values} {
    return "( [join [lmap value $values {format {"%s"} $value}]] )"
}

# Runs and their checks
proc run_block {name text {required {}}} {
    set figures [run_plain $name $text $required]
    if {[regexp -line {^xbias } [deck_text $text]]} {
        check_bias $name $text $figures
    }
    return $figures
}

# run_block without the check of the bias point, for the bias's own start-up runs. The sign-off's
# start-up file sets ngspice's HSPICE compatibility, which every figure here was taken with: the
# same deck without it reads the ring 2.5% fast, so a run that names another mode fails.
proc run_plain {name text required} {
    global run_dir temp
    set figures [run_deck $name $text $required]
    note "$name: [format %.1f [dict get $figures wall_s]] s wall time"
    foreach key $required {
        if {![is_number [dict get $figures $key]]} {
            error "$name: $key is [dict get $figures $key], not a number"
        }
    }
    set expected $temp
    regexp -line {^\.temp\s+(\S+)\s*$} $text -> expected
    set handle [open [file join $run_dir $name.log]]
    set log [read $handle]
    close $handle
    if {![regexp -line {Compatibility modes selected:.*\mhs\M.*\ma\M} $log]} {
        error "$name: ngspice ran without the sign-off's HSPICE compatibility (ngbehavior=hsa)"
    }
    # only whole lines count
    set found [regexp -all -inline {Doing analysis at TEMP = (\S+) and TNOM} $log]
    if {[llength $found] == 0} {
        error "$name: the log names no analysis temperature"
    }
    foreach {line value} $found {
        if {abs($value - $expected) > 1e-3} {
            error "$name: analysis at $value C, not $expected C"
        }
    }
    return $figures
}

# Waves file of a run, none left from an earlier one
proc waves_file {name} {
    global run_dir
    set path [file join $run_dir $name.txt]
    file delete $path
    return $path
}

# Bias start
# A beta multiplier also balances at zero current, so every deck starts the bias from the point
# that the bias alone reaches from power-down, and fails if its own point lies more than 1 mV away.
# Nodes that hang from VDD are compared as their drop from VDD, which a deck's load moves.
set bias_nodes {nb pb ns x xm ng od tl sr pr nc nr xr}
set bias_high_side {pb xm pr}
set bias_tolerance 1e-3
set bias_points [dict create]
set bias_supplies [dict create]

proc bias_key {temp} {
    if {$temp eq ""} {
        set temp $::temp
    }
    return [format %g $temp]
}

# Node voltages of the bias at TEMP (the corner's when empty), measured on first use
proc bias_start {temp} {
    global bias_points bias_supplies bias_nodes
    set key [bias_key $temp]
    if {[dict exists $bias_points $key]} {
        return [dict get $bias_points $key]
    }
    set tag "bias_[string map {- m} $key]"
    set started [run_plain ${tag}_startup [bias_startup_deck $temp] $bias_nodes]
    set point [dict create]
    foreach node $bias_nodes {
        dict set point $node [dict get $started $node]
    }
    set settled [run_plain $tag [bias_point_deck $temp $point] [concat $bias_nodes vdd]]
    set point [dict create]
    foreach node $bias_nodes {
        dict set point $node [dict get $settled $node]
    }

    # the start-up device's drain stays high in the dead state
    if {[dict get $point x] > 0.1} {
        error "$tag: the bias did not start (x at [dict get $point x] V)"
    }
    dict set bias_points $key $point
    dict set bias_supplies $key [dict get $settled vdd]
    note "bias at $key C: [join [lmap node $bias_nodes {format "%s %.4f" $node [dict get $point $node]}] {, }] V"
    return $point
}

proc bias_startup_deck {temp} {
    return [block_deck "bias start-up from power-down" bias_startup $temp {} ""]
}

proc bias_point_deck {temp point} {
    return [block_deck "bias operating point from its start-up" bias_point $temp {} $point]
}

proc bias_nodeset {point} {
    set words {}
    dict for {node value} $point {
        lappend words "v(xbias.$node)=[format %.6g $value]"
    }
    return ".nodeset [join $words]\n"
}

proc check_bias {name text figures} {
    global bias_nodes bias_high_side bias_tolerance bias_points bias_supplies
    if {![regexp -line {^\.nodeset .*v\(xbias\.} $text]} {
        error "$name: the deck holds the bias but no start for it"
    }
    set temp ""
    regexp -line {^\.temp\s+(\S+)\s*$} $text -> temp
    set key [bias_key $temp]
    if {![dict exists $bias_points $key]} {
        error "$name: no bias start at $key C"
    }
    foreach node [concat $bias_nodes vdd] {
        if {![dict exists $figures bias_$node] || ![is_number [dict get $figures bias_$node]]} {
            error "$name: no bias point for node $node"
        }
    }
    foreach node $bias_nodes {
        set start [dict get $bias_points $key $node]
        set found [dict get $figures bias_$node]
        if {$node in $bias_high_side} {
            set start [expr {[dict get $bias_supplies $key] - $start}]
            set found [expr {[dict get $figures bias_vdd] - $found}]
        }
        if {abs($found - $start) > $bias_tolerance} {
            error "$name: bias node $node [format %.2f [expr {1e3 * ($found - $start)}]] mV from its start at $key C"
        }
    }
}

proc bits {value count} {
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# Ring table
# The regulator settles more slowly on a falling vctrl, when only the load pulls vreg down, so
# steps down get their own hold.
proc ring_schedule {bands levels holds} {
    lassign $holds hold_start hold_up hold_down hold_band
    set points {}
    set time 0.0
    set index 0
    foreach band $bands {
        set order [expr {$index % 2 ? [lreverse $levels] : $levels}]
        set first 1
        foreach level $order {
            if {[llength $points] == 0} {
                set hold $hold_start
            } elseif {$first} {
                set hold $hold_band
            } elseif {$level > [lindex $points end 1]} {
                set hold $hold_up
            } else {
                set hold $hold_down
            }
            lappend points [list $band $level $time [expr {$time + $hold}]]
            set time [expr {$time + $hold}]
            set first 0
        }
        incr index
    }
    return $points
}

proc ring_deck {title points tmax temp waves} {
    global vdd
    set ramp 1e-9
    set names {ctrl b0 b1 b2}
    foreach name $names {
        set wave($name) {}
    }
    foreach point $points {
        lassign $point band level start stop
        lassign [bits $band 3] bit0 bit1 bit2
        set values [list $level [expr {$bit0 * $vdd}] [expr {$bit1 * $vdd}] [expr {$bit2 * $vdd}]]
        foreach name $names value $values {
            if {$start == 0} {
                lappend wave($name) 0 $value
            } else {
                lappend wave($name) [expr {$start + $ramp}] $value
            }
            lappend wave($name) $stop $value
        }
    }
    set settings [list waves $waves tmax $tmax tstop [lindex $points end 3] en_wave [list_setting [list 0 0 2n 0 2.05n $vdd]]]
    foreach name $names {
        lappend settings ${name}_wave [list_setting $wave($name)]
    }
    return [block_deck $title ring $temp {} [bias_start $temp] $settings]
}

# Frequency, settling drift, vreg and vreg load current of every point of a ring run
proc ring_results {points waves window} {
    global vdd
    lassign [read_waves $waves 4] times ck vreg ring_current shifter_current
    set edges [crossings $times $ck [expr {$vdd / 2}] rise]
    set results {}
    foreach point $points {
        lassign $point band level start stop
        # five cycles a window for the slow bands, within half the hold
        set last [edge_before $edges $stop]
        set span [expr {max($window, 5 * ($last - [edge_before $edges [expr {$last - 1e-15}]]))}]
        set span [expr {min($span, ($stop - $start) / 2)}]
        set frequency [window_frequency $edges [expr {$stop - $span}] $stop]
        set before [window_frequency $edges [expr {$stop - 2 * $span}] [expr {$stop - $span}]]
        set first [lindex $edges [lsearch -bisect -real $edges [expr {$stop - $span}]]+1]
        set load 0.0
        foreach current [list $ring_current $shifter_current] {
            set load [expr {$load + [window_average $times $current $first $last]}]
        }
        lappend results [dict create band $band vctrl $level freq $frequency \
            drift_pct [expr {100.0 * ($frequency - $before) / $frequency}] \
            vreg [window_average $times $vreg $first $last] load_a $load]
    }
    return $results
}

proc measure_ring {tag groups levels holds window steps temp} {
    set results {}
    set f_top ""
    set index 0
    foreach group $groups {
        lassign $group bands f_guess
        # a later group runs below the top of the previous group's slowest band
        if {$f_top ne ""} {
            set f_guess $f_top
        }
        set tmax [format %.3g [expr {1.0 / ($steps * $f_guess)}]]
        note "$tag group $index: bands $bands, maximum step $tmax s"
        set points [ring_schedule $bands $levels $holds]
        set waves [waves_file ${tag}_$index]
        run_block ${tag}_$index [ring_deck "ring table, bands $bands" $points $tmax $temp $waves]
        set found [ring_results $points $waves $window]
        file delete $waves
        foreach result $found {
            note [format "%s band %d at %.3f V: %.2f MHz, drift %+.3f%%, vreg %.4f V, load %.1f uA" $tag \
                [dict get $result band] [dict get $result vctrl] [expr {[dict get $result freq] / 1e6}] \
                [dict get $result drift_pct] [dict get $result vreg] [expr {[dict get $result load_a] * 1e6}]]
        }
        set results [concat $results $found]
        set f_top 0
        foreach result $found {
            if {[dict get $result band] == [lindex $bands end]} {
                set f_top [expr {max($f_top, [dict get $result freq])}]
            }
        }
        incr index
    }
    return $results
}

# The point of a band at a control voltage among a ring run's results
proc ring_point {results band level} {
    foreach result $results {
        if {[dict get $result band] == $band && abs([dict get $result vctrl] - $level) < 1e-9} {
            return $result
        }
    }
    error "the ring run has no point for band $band at $level V"
}

# Frequencies as one list per band, 0 to band_max, across the levels
proc ring_table {results levels} {
    global band_max
    set table {}
    for {set band 0} {$band <= $band_max} {incr band} {
        lappend table [lmap level $levels {dict get [ring_point $results $band $level] freq}]
    }
    return $table
}

# Largest relative difference in frequency between two runs of the same ring points
proc ring_difference {first second} {
    foreach results [list $first $second] {
        if {[llength $results] == 0} {
            error "a ring run gave no table"
        }
    }
    if {[llength $first] != [llength $second]} {
        error "the ring runs hold [llength $first] and [llength $second] points"
    }
    set largest 0.0
    foreach one $first {
        set band [dict get $one band]
        set level [dict get $one vctrl]
        set other [dict get [ring_point $second $band $level] freq]
        set reference [dict get $one freq]
        if {![is_number $reference] || ![is_number $other] || $reference <= 0 || $other <= 0} {
            error "ring frequency '$reference' or '$other' at band $band, $level V is not a positive number"
        }
        set largest [expr {max($largest, abs($other - $reference) / $reference)}]
    }
    return $largest
}

# Ring as its average load on vreg
# The capacitor holds half the charge that the ring draws a cycle, I / (2 f vreg), because every
# node charges from vreg once a cycle and hangs on vreg through its PMOS for half of it.
proc ring_equivalent {point} {
    set vreg [dict get $point vreg]
    set load [dict get $point load_a]
    if {$load <= 0} {
        error "ring load current at band [dict get $point band], [dict get $point vctrl] V is not positive: $load A"
    }
    set resistance [expr {$vreg / $load}]
    set capacitance [expr {$load / (2 * [dict get $point freq] * $vreg)}]
    return [list ring_resistance [format %.6g $resistance] ring_capacitance [format %.6g $capacitance]]
}

# Regulator response
proc regulator_deck {point waves} {
    global v_mid
    return [block_deck "regulator, vctrl to vreg, ring as its average load" regulator "" \
        [concat [list v_mid $v_mid] [ring_equivalent $point]] [bias_start ""] [list waves $waves]]
}

# Pump currents
proc pump_deck {codes levels temp} {
    set from [lindex $levels 0]
    set to [lindex $levels end]
    set step [expr {([lindex $levels end] - [lindex $levels 0]) / ([llength $levels] - 1)}]
    return [block_deck "pump currents, every code, output held" pump $temp [list vout_from $from] [bias_start $temp] \
        [list codes [list_setting $codes] vout_from $from vout_to $to vout_step $step]]
}

proc measure_pump {tag codes levels temp} {
    set required {}
    foreach code $codes {
        foreach direction {up down} {
            for {set index 0} {$index < [llength $levels]} {incr index} {
                lappend required ${direction}_c${code}_v$index
            }
        }
    }
    set figures [run_block $tag [pump_deck $codes $levels $temp] $required]
    set table [dict create vout_v $levels code $codes up_a {} down_a {}]
    foreach direction {up down} key {up_a down_a} {
        set rows {}
        foreach code $codes {
            set row {}
            for {set index 0} {$index < [llength $levels]} {incr index} {
                set value [dict get $figures ${direction}_c${code}_v$index]
                if {$value <= 0} {
                    error "pump $direction current at code $code, [lindex $levels $index] V flows the wrong way: $value A"
                }
                lappend row $value
            }
            lappend rows $row
        }
        dict set table $key $rows
    }
    return $table
}

# Filter and vctrl node
proc filter_deck {point temp f_mid f_high} {
    global v_mid
    return [block_deck "filter admittance at vctrl" filter $temp [concat [list v_mid $v_mid] [ring_equivalent $point]] \
        [bias_start $temp] [list f_mid $f_mid f_high $f_high]]
}

proc measure_filter {tag point temp} {
    set f_mid 1e6
    set f_high 1e9
    set figures [run_block $tag [filter_deck $point $temp $f_mid $f_high] {g_mid b_mid g_high b_high vctrl_dc}]
    lassign [filter_fit $f_mid [list [dict get $figures g_mid] [dict get $figures b_mid]] \
        $f_high [list [dict get $figures g_high] [dict get $figures b_high]]] r c1 c2
    return [dict create r_ohm $r c1_f $c1 c2_f $c2]
}

# Preset levels
proc preset_deck {temp} {
    return [block_deck "preset taps and steps into the filter" preset $temp {} [bias_start $temp]]
}

proc measure_preset {tag temp} {
    set required {}
    foreach state {tap source sink} {
        for {set tap 0} {$tap < 5} {incr tap} {
            lappend required ${state}_$tap
        }
    }
    set figures [run_block $tag [preset_deck $temp] $required]
    set table [dict create]
    foreach state {tap source sink} key {tap_v source_v sink_v} {
        set row {}
        for {set tap 0} {$tap < 5} {incr tap} {
            lappend row [dict get $figures ${state}_$tap]
        }
        dict set table $key $row
    }
    return $table
}

# Latency and pump on-time
proc latency_deck {waves} {
    global vdd v_mid
    set reset ".ic [join [lmap node {xpfd.upb xpfd.dnb xpfd_load.upb xpfd_load.dnb} {format v(%s)=%s $node $vdd}]]\n"
    return [block_deck "latency of divider, PFD and pump; reset overlap" latency "" {} [bias_start ""] \
        [list waves $waves vdd $vdd v_mid $v_mid] $reset]
}

proc measure_latency {tag} {
    global vdd
    set waves [waves_file $tag]
    run_block $tag [latency_deck $waves]
    lassign [read_waves $waves 7] times ck half fb_divider fb up dn current
    set level [expr {$vdd / 2}]

    # divider: clock to half, then half (either edge) to feedback
    set ck_edges [crossings $times $ck $level rise]
    set half_edges [lsort -real [concat [crossings $times $half $level rise] [crossings $times $half $level fall]]]
    set fb_edges [crossings $times $fb_divider $level rise]
    if {[llength $fb_edges] < 1} {
        error "the divider gave no feedback edge"
    }
    set fb_edge [lindex $fb_edges end]
    set half_edge [edge_before $half_edges $fb_edge]
    set ck_edge [edge_before $ck_edges $half_edge]
    set divider [expr {$fb_edge - $ck_edge}]
    if {$half_edge - $ck_edge > 0.9e-9 || $fb_edge - $half_edge > 0.9e-9} {
        error "divider stage delays [expr {$half_edge - $ck_edge}] and [expr {$fb_edge - $half_edge}] s exceed the clock's half period"
    }

    # pump: feedback edge to half of the down current reached before REF arrives
    set fb_in [lindex [crossings $times $fb $level rise] end]
    set plateau [window_average $times $current [expr {$fb_in + 1.5e-9}] [expr {$fb_in + 1.9e-9}]]
    if {$plateau >= 0} {
        error "no down current after the feedback edge: $plateau A"
    }
    set onset ""
    foreach edge [crossings $times $current [expr {$plateau / 2}] fall] {
        if {$edge > $fb_in} {
            set onset $edge
            break
        }
    }
    if {$onset eq ""} {
        error "the down current never reaches half its plateau"
    }
    set pump [expr {$onset - $fb_in}]

    # both pump inputs high with REF and FB aligned
    set on_time [overlap_time $times $up $dn $level 4e-9 14e-9]
    if {$on_time <= 0} {
        error "UP and DN never overlap with REF and FB aligned"
    }
    file delete $waves
    return [dict create latency_s [expr {$divider + $pump}] divider_s $divider pump_s $pump on_time_s $on_time]
}

# Impulse sensitivity of the ring
proc isf_capacitance_deck {band level} {
    return [block_deck "ring output node capacitance, ring stopped" isf_node "" [list band $band ctrl_level $level] \
        [bias_start ""]]
}

proc isf_deck {title band level kicks q_kick stop tmax waves} {
    global vdd
    # triangles 20 ps wide: at 10 ps, ngspice stopped on a too small time step at the first kick
    set width 20e-12
    set peak [expr {2 * $q_kick / $width}]
    set wave {0 0}
    foreach kick $kicks {
        lappend wave [format %.9g [expr {$kick - $width / 2}]] 0 [format %.9g $kick] [format %.6g $peak] \
            [format %.9g [expr {$kick + $width / 2}]] 0
    }
    lassign [bits $band 3] bit0 bit1 bit2
    return [block_deck $title isf "" {} [bias_start ""] [list waves $waves tmax $tmax tstop $stop \
        kick_wave [list_setting $wave] vdd $vdd ctrl_level $level b0_level [expr {$bit0 * $vdd}] \
        b1_level [expr {$bit1 * $vdd}] b2_level [expr {$bit2 * $vdd}]]]
}

proc measure_isf {tag point kick_count kick_cycles settle steps share} {
    global vdd
    set band [dict get $point band]
    set level [dict get $point vctrl]
    set period [expr {1.0 / [dict get $point freq]}]
    set figures [run_block ${tag}_node [isf_capacitance_deck $band $level] {node_c}]
    set node_c [dict get $figures node_c]
    if {$node_c <= 0} {
        error "ring output node capacitance is not positive: $node_c F"
    }
    set swing_guess [expr {[dict get $point vreg] * $node_c}]
    set q_kick [expr {$share * $swing_guess}]

    # quiet run, with 2% to spare on the period
    set stop [expr {$settle + ($kick_count * $kick_cycles + 4) * $period * 1.02}]
    set tmax [format %.3g [expr {$period / $steps}]]
    set quiet_file [waves_file ${tag}_quiet]
    set kicked_file [waves_file ${tag}_kicked]
    run_block ${tag}_quiet [isf_deck "ring ISF, quiet run" $band $level {} 0 $stop $tmax $quiet_file]
    lassign [read_waves $quiet_file 3] times ck node vreg
    set quiet [crossings $times $ck [expr {$vdd / 2}] rise]
    set vreg_mean [window_average $times $vreg $settle [lindex $times end]]
    set node_edges [crossings $times $node [expr {$vreg_mean / 2}] rise]

    # kick k at k/KICKS of the quiet run's own cycle, KICK_CYCLES cycles after the one before
    set first [lsearch -bisect -real $node_edges $settle]
    set kicks {}
    for {set index 0} {$index < $kick_count} {incr index} {
        set edge [expr {$first + 1 + $index * $kick_cycles}]
        if {$edge + 3 >= [llength $node_edges]} {
            error "the quiet run has too few cycles for $kick_count kicks"
        }
        set start [lindex $node_edges $edge]
        set cycle [expr {[lindex $node_edges $edge+1] - $start}]
        lappend kicks [expr {$start + $cycle * $index / double($kick_count)}]
    }
    run_block ${tag}_kicked [isf_deck "ring ISF, kicked run" $band $level $kicks $q_kick $stop $tmax $kicked_file]

    # charge swing of the node in the quiet run
    set low 1e9
    set high -1e9
    foreach time $times value $node {
        if {$time >= $settle} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    set q_max [expr {$node_c * ($high - $low)}]
    set measured [window_frequency $quiet $settle $stop]
    lassign [read_waves $kicked_file 3] times ck
    set kicked [crossings $times $ck [expr {$vdd / 2}] rise]
    set skip [expr {2.0 * $period}]
    set gamma [kick_gamma $quiet $kicked $kicks [expr {1.0 / $measured}] $skip $q_kick $q_max]
    set phases [kick_phases $node_edges $kicks]
    file delete $quiet_file $kicked_file

    # ascending phase
    set pairs {}
    foreach phase $phases value $gamma {
        lappend pairs [list $phase $value]
    }
    set pairs [lsort -real -index 0 $pairs]
    return [dict create band $band vctrl_v $level freq_hz $measured \
        phase [lmap pair $pairs {lindex $pair 0}] gamma [lmap pair $pairs {lindex $pair 1}] \
        q_max_c $q_max q_kick_c $q_kick node_c_f $node_c]
}

# Noise
proc pump_noise_deck {code waves} {
    global v_mid
    return [block_deck "pump output current noise, both sources on" pump_noise "" [list code $code v_mid $v_mid] \
        [bias_start ""] [list waves $waves]]
}

proc resistor_noise_deck {waves} {
    global v_mid
    return [block_deck "filter resistor noise, both ends held" resistor_noise "" [list v_mid $v_mid] "" \
        [list waves $waves]]
}

proc regulator_noise_deck {point waves} {
    global v_mid
    return [block_deck "regulator output noise, vctrl quiet, ring as its average load" regulator_noise "" \
        [concat [list v_mid $v_mid] [ring_equivalent $point]] [bias_start ""] [list waves $waves]]
}

proc ring_point_deck {band level} {
    return [block_deck "ring at its switching point" ring_point "" [list band $band ctrl_level $level] [bias_start ""]]
}

# NODES: the switching-point voltages of n1, n2 and the output
proc ring_noise_deck {band level nodes waves} {
    lassign $nodes n1 n2 out
    return [block_deck "ring at its switching point" ring_noise "" \
        [list band $band ctrl_level $level n1_level $n1 n2_level $n2 out_level $out] [bias_start ""] \
        [list waves $waves]]
}

proc measure_noise {tag point code} {
    set results [dict create]
    foreach name {pump resistor regulator ring} {
        set waves($name) [waves_file ${tag}_$name]
    }
    run_block ${tag}_pump [pump_noise_deck $code $waves(pump)]
    run_block ${tag}_resistor [resistor_noise_deck $waves(resistor)]
    run_block ${tag}_regulator [regulator_noise_deck $point $waves(regulator)]

    set band [dict get $point band]
    set level [dict get $point vctrl]
    set bias [run_block ${tag}_ring_bias [ring_point_deck $band $level] {n1 n2 out}]
    set nodes [list [dict get $bias n1] [dict get $bias n2] [dict get $bias out]]
    run_block ${tag}_ring [ring_noise_deck $band $level $nodes $waves(ring)]

    set grid ""
    foreach name {pump resistor regulator ring} {
        lassign [read_waves $waves($name) 1] frequencies density
        if {$grid ne "" && $frequencies ne $grid} {
            error "noise runs disagree on their frequencies"
        }
        foreach value $density {
            if {$value <= 0} {
                error "$name noise density is not positive: $value"
            }
        }
        set grid $frequencies
        dict set results $name $density
        file delete $waves($name)
    }
    dict set results freq_hz $grid
    dict set results ring_bias $nodes
    return $results
}
