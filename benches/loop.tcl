# Loop bench: measure the ring and pump at the corner, trim, then run the whole transistor loop at N = 20
set root [pwd]
source [file join $root benches common.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set run_dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set constants [read_constants [file join $root design constants.tsv]]
foreach name {f_ref fc_target r_filter c1_filter c2_filter v_mid code_min code_max band_max} {
    set $name [dict get $constants $name]
}
set ratio 20
set f_target [expr {$ratio * $f_ref}]
set preamble "* %s
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/vco.spice
.include $root/spice/divider.spice
.include $root/spice/pll_core.spice
.include $root/spice/spine_stub.spice
"

# Ring table
# Every band at V_MID, as the band search sees it, then the chosen band across the taps. Each
# table is one run: the regulator needs about 500 ns to recover from the ring's start, and later
# steps of band or control voltage move the ring's load only a little.
proc ring_deck {title points} {
    global preamble vdd
    set first 600e-9
    set step 150e-9
    set stop [expr {$first + $step * ([llength $points] - 1)}]
    set ramp 1e-9

    set waves [dict create bit0 {} bit1 {} bit2 {} vc {}]
    set index 0
    foreach point $points {
        lassign $point band vc
        set start [expr {$index == 0 ? 0 : $first + $step * ($index - 1)}]
        set values [dict create bit0 [expr {($band & 1) * $vdd}] bit1 [expr {(($band >> 1) & 1) * $vdd}] \
            bit2 [expr {(($band >> 2) & 1) * $vdd}] vc $vc]
        dict for {name value} $values {
            set wave [dict get $waves $name]
            if {$index > 0} {
                lappend wave [expr {$start + $ramp}] $value
            } else {
                lappend wave 0 $value
            }
            set end [expr {$index == 0 ? $first : $start + $step}]
            lappend wave $end $value
            dict set waves $name $wave
        }
        incr index
    }

    set text [format $preamble $title]
    append text "
rsup vsrc vdd 0.5
vsup vsrc 0 $vdd
xbias vdd 0 0 ib_cp ib_ldo ib_pre ib_ls bias
vctrl vctrl 0 pwl([dict get $waves vc])
xvco vdd 0 vctrl ib_ldo ib_ls 0 0 en b0 b1 b2 ck vco
ven en 0 pwl(0 0 2n 0 2.1n $vdd)
vb0 b0 0 pwl([dict get $waves bit0])
vb1 b1 0 pwl([dict get $waves bit1])
vb2 b2 0 pwl([dict get $waves bit2])
xload vdd 0 ck half div2
.save v(ck)
.tran 1p $stop 0 20p
.control
set num_threads=1
run
"
    # sixteen cycles at the end of each segment
    for {set index 0} {$index < [llength $points]} {incr index} {
        set end [expr {$index == 0 ? $first : $first + $step * $index}]
        set from [expr {$end - 70e-9}]
        append text "meas tran ta_$index when v(ck)=[expr {$vdd / 2}] rise=1 td=$from
meas tran tb_$index when v(ck)=[expr {$vdd / 2}] rise=17 td=$from
let fval = 16/(tb_$index-ta_$index)
echo \"f_$index = \$&fval\"
"
    }
    append text ".endc\n.end\n"
    return $text
}

set points {}
for {set band 0} {$band <= $band_max} {incr band} {
    lappend points [list $band $v_mid]
}
set table [run_deck ring_bands [ring_deck "ring table, every band at V_MID" $points] {}]
set best_band -1
set best_error 1e9
for {set band 0} {$band <= $band_max} {incr band} {
    if {![dict exists $table f_$band]} {
        fail "ring_bands: no frequency for band $band"
    }
    set f_band [dict get $table f_$band]
    note "band $band at V_MID: [format %.1f [expr {$f_band / 1e6}]] MHz"
    set error [expr {abs(log($f_band / $f_target))}]
    if {$error < $best_error} {
        set best_error $error
        set best_band $band
    }
}

set taps {0.85 0.90 0.95 1.00 1.05}
set points {}
foreach vc $taps {
    lappend points [list $best_band $vc]
}
set sweep [run_deck ring_taps [ring_deck "ring table, band $best_band across the taps" $points] {f_0 f_1 f_2 f_3 f_4}]
set frequencies {}
foreach index {0 1 2 3 4} {
    lappend frequencies [dict get $sweep f_$index]
}
note "band $best_band across the taps: $frequencies"

# Predicted lock voltage and gain, by linear interpolation between taps
set vlock ""
for {set index 0} {$index < 4} {incr index} {
    set f0 [lindex $frequencies $index]
    set f1 [lindex $frequencies [expr {$index + 1}]]
    set v0 [lindex $taps $index]
    set v1 [lindex $taps [expr {$index + 1}]]
    if {($f0 - $f_target) * ($f1 - $f_target) <= 0 && $f1 != $f0} {
        set vlock [expr {$v0 + ($f_target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        set kv [expr {($f1 - $f0) / ($v1 - $v0)}]
        break
    }
}
if {$vlock eq ""} {
    fail "band $best_band does not reach [expr {$f_target / 1e6}] MHz between the taps: $frequencies"
}

# Pump current at the lock voltage, code 16, both directions
set text [format $preamble "pump current at the predicted lock voltage"]
append text "
.param upv=0 dnv=0
vsup vdd 0 $vdd
xbias vdd 0 0 ib_cp ib_ldo ib_pre ib_ls bias
xcp vdd 0 up dn en 0 0 0 0 en ib_cp out cp
ven en 0 $vdd
vup up 0 {upv}
vdn dn 0 {dnv}
vout out 0 $vlock
.control
set num_threads=1
alterparam upv=$vdd
alterparam dnv=0
reset
op
let current = i(vout)
echo \"i_up = \$&current\"
alterparam upv=0
alterparam dnv=$vdd
reset
op
let current = -i(vout)
echo \"i_dn = \$&current\"
.endc
.end
"
set pump [run_deck pump_current $text {i_up i_dn}]
set i_up [dict get $pump i_up]
set i_dn [dict get $pump i_dn]
if {$i_up <= 0 || $i_dn <= 0} {
    fail "pump current has the wrong sign: up $i_up, down $i_dn"
}
set i_lsb [expr {($i_up + $i_dn) / 2 / 16.0}]
set pi 3.14159265358979
set code [expr {round(2 * $pi * $fc_target * (1 + $c2_filter / $c1_filter) * $ratio / ($r_filter * $kv * $i_lsb))}]
set code [expr {max($code_min, min($code_max, $code))}]
note "lock voltage $vlock V, gain [expr {$kv / 1e6}] MHz/V, I_LSB $i_lsb A, code $code"

# Whole loop
# The run starts from the preset voltages with every other node at zero (uic) and holds the core
# in power-down for 50 ns, as the sequencer's bias step does. A DC operating point is not used
# because it fails to converge at ff, and ngspice's fallback then drops the preset voltages. A
# first run with the pump off finds the feedback edges, so that the reference can be placed 2 ns
# ahead of the first feedback edge after the pump is enabled.
set preset [expr {$vlock + 0.02}]
proc loop_deck {title ref_delay t_close t_stop saves} {
    global preamble vdd preset best_band code
    set text [format $preamble $title]
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits [expr {(($code >> $bit) & 1) ? "vdd" : "0"}]
    }
    set band_bits {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend band_bits [expr {(($best_band >> $bit) & 1) ? "vdd" : "0"}]
    }
    append text "
rsup vsrc vdd 0.5
vsup vsrc 0 $vdd
rref refsrc ref 50
vref refsrc 0 pulse(0 $vdd $ref_delay 100p 100p 9.9n 20n)
vcpen cpen 0 pwl(0 0 $t_close 0 [expr {$t_close + 100e-12}] $vdd)
vpd pd 0 pwl(0 $vdd 50n $vdd 50.1n 0)
vringen ringen 0 pwl(0 0 70n 0 70.1n $vdd)
xcore vdd 0 ref pd cpen [join $bits]
+ 0 0 0 0 0 0 0 ringen [join $band_bits]
+ 0 vdd 0 vdd vdd vdd out fb pll_core
xstub out 0 vdd spine_stub
.ic v(xcore.vctrl)=$preset v(xcore.vc1)=$preset
* the dynamic PFD's precharge nodes start high, as after a reset
.ic v(xcore.xpfd.upb)=$vdd v(xcore.xpfd.dnb)=$vdd
.save $saves
.tran 1p $t_stop 0 20p uic
.control
set num_threads=1
run
"
    return $text
}

set t_pre 900e-9
set text [loop_deck "loop, pump off, feedback edges" 0 1 $t_pre "v(fb) v(xcore.vctrl)"]
append text "meas tran fb_1 when v(fb)=[expr {$vdd / 2}] rise=1 td=800n
meas tran fb_2 when v(fb)=[expr {$vdd / 2}] rise=2 td=800n
meas tran vctrl_held find v(xcore.vctrl) at=800n
.endc
.end
"
set edges [run_deck loop_edges $text {fb_1 fb_2 vctrl_held}]
set fb_1 [dict get $edges fb_1]
set fb_2 [dict get $edges fb_2]
set held [dict get $edges vctrl_held]
note "vctrl before closing: $held V against a preset of $preset V"
# start-up coupling moves vctrl by a few millivolts
if {abs($held - $preset) > 10e-3} {
    fail "loop_edges: vctrl is $held V before the pump is enabled, not the preset $preset V"
}
note "feedback period before closing: [format %.3f [expr {($fb_2 - $fb_1) * 1e9}]] ns"
set t_close [expr {$fb_1 + 3e-9}]
set first_ref [expr {$fb_2 - 2e-9}]
set ref_delay [expr {$first_ref - 20e-9 * floor($first_ref / 20e-9)}]
set t_stop [expr {$t_close + 5e-6}]
note "pump enabled at $t_close s, reference delay $ref_delay s, run to $t_stop s"

set waves [file join $run_dir loop_waves.txt]
set text [loop_deck "whole loop at N = $ratio" $ref_delay $t_close $t_stop \
    "v(ref) v(fb) v(out) v(vsrc) i(vsup) v(xcore.vctrl) v(xcore.vc1)"]
append text "wrdata $waves v(ref) v(fb) v(out) v(vsrc) i(vsup)
wrdata [file join $run_dir loop_vctrl.txt] v(xcore.vctrl) v(xcore.vc1)
rusage time totiter traniter
print length(time)
.endc
.end
"
set loop [run_deck loop_run $text {}]
set log [open [file join $run_dir loop_run.log]]
set points ""
foreach line [split [read $log] \n] {
    if {[regexp {length\(time\)\s*=\s*(\S+)} $line -> count] && [string is double -strict $count]} {
        set points [expr {round($count)}]
    }
}
close $log
note "whole loop: [dict get $loop wall_s] s wall time, $points time points"

if {[catch {exec env PYTHONPATH=[file join $root model] python3 -m pllmodel.loop_figures $waves $ratio --power} figures]} {
    fail "loop figures: $figures"
}
puts $figures
puts "band = $best_band"
puts "code = $code"
puts "vlock_v = [format %.4f $vlock]"
puts "kv_mhz_per_v = [format %.1f [expr {$kv / 1e6}]]"
puts "ilsb_ua = [format %.4f [expr {$i_lsb * 1e6}]]"
puts "loop_wall_s = [format %.1f [dict get $loop wall_s]]"
if {$points ne ""} {
    puts "loop_time_points = $points"
}
