# Lock detector co-simulation: the RTL edge counter and lock detector watch a settling run at N = 20
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches corner_blocks.tcl]
source [file join $root benches loop.tcl]

# Settings
# Lock can come at the end of the fourth window (1024 cycles after closing) at the earliest. The
# run goes on to the end of the fifth, where a locked detector checks its first window for loss
# of lock.
set cosim_cycles 1300
set cosim_reset_cycles 2.5
set cosim_sources {benches/cosim/lock_top.sv rtl/pll_pkg.sv rtl/pll_edge_counter.sv rtl/pll_lock_detect.sv}

# Lock figures
# The detector is enabled at closing, and the first REF edge after that is its first enabled
# edge. Window k closes k window_cycles - 1 edges later, where the RTL compares the count and can
# raise locked. The FB edges of each window are also counted on the waveform, between the window's
# closing edges moved on by half a reference period, so that an FB edge close to a REF edge always
# lands in one window.
proc cosim_lock_figures {path vdd enable window_cycles} {
    lassign [read_waves $path 4] times ref fb locked lost
    set level [expr {$vdd / 2.0}]
    set ref_edges [crossings $times $ref $level rise]
    set fb_edges [crossings $times $fb $level rise]

    set first ""
    set index 0
    foreach edge $ref_edges {
        if {$edge > $enable} {
            set first $index
            break
        }
        incr index
    }
    if {$first eq "" || $first == 0} {
        error "$path: no reference edge before and after the enable at $enable s"
    }
    if {[llength $fb_edges] < 2} {
        error "$path: [llength $fb_edges] feedback edges"
    }
    set period [expr {([lindex $ref_edges end] - [lindex $ref_edges $first]) / max(1, [llength $ref_edges] - 1 - $first)}]
    if {$period <= 0} {
        error "$path: one reference edge after the enable"
    }

    set ends {}
    for {set index [expr {$first - 1}]} {$index < [llength $ref_edges]} {incr index $window_cycles} {
        lappend ends [lindex $ref_edges $index]
    }
    set counts {}
    foreach start [lrange $ends 0 end-1] stop [lrange $ends 1 end] {
        if {$stop + $period / 2 > [lindex $times end]} break
        set count 0
        foreach edge $fb_edges {
            if {$edge > $start + $period / 2 && $edge <= $stop + $period / 2} {
                incr count
            }
        }
        lappend counts $count
    }

    set rises [crossings $times $locked $level rise]
    set falls [crossings $times $locked $level fall]
    set lost_pulses [llength [crossings $times $lost $level rise]]
    set raised ""
    set windows 0
    if {[llength $rises] > 0} {
        set raised [lindex $rises 0]
        foreach stop [lrange $ends 1 end] {
            if {$stop < $raised} {
                incr windows
            }
        }
    }
    set held [expr {$raised ne "" && $raised > $enable && [llength $rises] == 1 && [llength $falls] == 0
                    && $lost_pulses == 0 && [lindex $locked end] > $level}]
    return [dict create locked $held raised $raised windows_before $windows rises [llength $rises] \
        falls [llength $falls] lost_pulses $lost_pulses counts $counts]
}

# Figures of cosim_lock_figures as "name = number" lines; the time is taken from closing
proc cosim_lock_lines {figures close} {
    set lines [list "cosim_locked = [dict get $figures locked]"]
    if {[dict get $figures raised] ne ""} {
        lappend lines [format "lock_raised_us = %.3f" [expr {([dict get $figures raised] - $close) * 1e6}]]
        lappend lines "lock_windows_before = [dict get $figures windows_before]"
    }
    lappend lines "lock_rises = [dict get $figures rises]" "lock_falls = [dict get $figures falls]" \
        "lock_lost_pulses = [dict get $figures lost_pulses]"
    set counts [dict get $figures counts]
    lappend lines "windows_complete = [llength $counts]"
    if {[llength $counts] > 0} {
        lappend lines "window_fb_edges_min = [tcl::mathfunc::min {*}$counts]" \
            "window_fb_edges_max = [tcl::mathfunc::max {*}$counts]"
    }
    return $lines
}

# Settling deck
# The loop's own settling deck, with its times worked out as loop_settling does, up to its .save
# line, followed by the co-simulation lines of lock_cosim.sp
proc cosim_deck {oscillator code v_start phase0 image waves lock_waves} {
    global root env cosim_cycles cosim_reset_cycles
    set vdd $env(SIGNOFF_VDD)
    set period [expr {1.0 / [dict get $::loop_constants f_ref]}]
    set deck [loop_settling_deck $oscillator $code $v_start $phase0 1 $cosim_cycles $waves]
    set loop_text [dict get $deck text]
    set t_close [dict get $deck t_close]
    set t_reset [expr {[dict get $deck ref_cross] + $cosim_reset_cycles * $period}]
    set save [string first "\n.save " $loop_text]
    if {$save < 0 || ![regexp -line {^\.tran .*$} $loop_text tran]} {
        error "loop_settling_behavioural.sp has no .save or no .tran line"
    }

    set values [concat [dict get $deck values] [list @T_RESET@ $t_reset @T_RESET_END@ [expr {$t_reset + 100e-12}] \
        @HALF_VDD@ [expr {$vdd / 2.0}] @IMAGE@ $image @TRAN@ $tran @LOCK_WAVES@ $lock_waves]]
    set text "[string range $loop_text 0 $save][string map $values [cosim_file_text [file join $root benches lock_cosim.sp]]]"
    if {[regexp {@[A-Z_]+@} $text missing]} {
        error "template value $missing not filled"
    }
    return [list $text $t_close]
}

proc cosim_file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc main {} {
    global root env run_dir vdd corner python constants n_max cosim_sources
    corner_settings
    set code_min [dict get $constants code_min]
    set lock_window_cycles [dict get $constants lock_window_cycles]
    set start [clock milliseconds]

    # Block table: the loop bench's measurement at this corner, made in this run
    if {[catch {
        set blocks [file join $run_dir blocks.json]
        set handle [open $blocks w]
        puts $handle [json_dict [loop_sections [measure_corner_blocks]]]
        close $handle
    } message]} {
        note $::errorInfo
        fail "blocks: $message"
    }
    set blocks_s [expr {([clock milliseconds] - $start) / 1000.0}]
    note "blocks ready in [format %.0f $blocks_s] s"

    # Band and code of the emulated calibration at N = n_max
    if {[catch {exec env PYTHONPATH=[file join $root model] $python -m pllmodel.calibration $blocks $n_max} output]} {
        fail "calibration: $output"
    }
    if {[catch {json::json2dict $output} found] || ![dict exists $found band] || ![dict exists $found code]} {
        fail "calibration printed no band and code: $output"
    }
    set band [dict get $found band]
    set code [dict get $found code]
    if {$code < $code_min} {
        fail "calibration at N = $n_max failed (band $band, code $code)"
    }

    # Behavioural oscillator of the band, fitted by the loop bench's own procedure
    set ::loop_constants $constants
    set ::loop_ratio $n_max
    set ::loop_blocks $blocks
    set ::loop_band $band
    set oscillator [json::json2dict [loop_python oscillator $blocks $n_max $band]]
    set tap_v [dict get $oscillator tap_v]
    loop_progress [format "band %d, code %d, lock voltage %.4f V, tap %d at %.4f V" $band $code \
        [dict get $oscillator vlock_v] [dict get $oscillator tap] $tap_v]

    # RTL image for d_cosim
    set image [file join $run_dir lock_top.vvp]
    set sources [lmap path $cosim_sources {file join $root $path}]
    if {[catch {exec iverilog -g2012 -s lock_top -o $image {*}$sources 2>@1} message] || ![file exists $image]} {
        fail "iverilog could not build the lock detector image: $message"
    }

    # Settling run from the tap with the feedback 1 ns late, as the loop bench's first one
    set waves [file join $run_dir cosim_settling.txt]
    set lock_waves [file join $run_dir cosim_lock.txt]
    if {[catch {cosim_deck $oscillator $code $tap_v $::loop_phase0 [local_file_name $image] $waves $lock_waves} deck]} {
        fail "deck: $deck"
    }
    lassign $deck text t_close
    set run [loop_simulate_here cosim_settling $text {}]
    if {[dict get $run points] eq ""} {
        fail "cosim_settling: the log gives no time points"
    }

    if {[catch {cosim_lock_figures $lock_waves $vdd $t_close $lock_window_cycles} figures]} {
        fail "lock waveforms: $figures"
    }
    set settling [loop_figures_dict [loop_python settling $waves $n_max $vdd $t_close]]
    if {![dict exists $settling settling_locked]} {
        fail "settling: no lock state"
    }

    # Figures
    foreach line [cosim_lock_lines $figures $t_close] {
        puts $line
    }
    dict for {key value} $settling {
        set key [regsub {^settling_} $key ""]
        puts "settling_$key = $value"
    }
    puts "band = $band"
    puts "code = $code"
    puts "blocks_wall_s = [format %.1f $blocks_s]"
    puts "cosim_wall_s = [format %.1f [dict get $run wall_s]]"
    puts "cosim_time_points = [dict get $run points]"
    if {![dict get $figures locked]} {
        fail "the RTL lock detector did not raise locked and hold it to the end of the run"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    main
}
