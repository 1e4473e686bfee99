# Dynamic PFD with a NOR reset, drawn for sky130 in Magic

# The UP half lies left of the centre line (x < 0) and the DN half is its mirror image, so that UP
# and DN and their inner nodes carry the same wires. The reset NOR is split between the halves: each
# half holds the pull-down and the two series pull-ups driven by its own bar node, one at the top of
# a stack and one at the bottom, so that upb and dnb see the same load. The stack nodes ru and rd
# cross the centre above the PMOS row, ru in metal1 and rd in li1 on the same track. PMOS stand in
# the upper row under the VDD rail, NMOS in the lower row over the VSS rail, and a column's gates
# meet in li1 across the routing channel between the rows. The three output stages sit at the
# outer edges, their wider stages as devices side by side.
#
# Channel tracks in metal1, bottom to top: upb and dnb, the REF and FB pins, then xu, rst and xd.
# Under the output stages the same tracks carry the second stage's drains, the links to the next
# gates (with the gate bars in li1 beneath them) and the port. Only the strips that a metal1 wire
# reaches get metal1, to keep the wiring load low.

load pfd -silent
units internal

# rows, tracks and rails (um)
set nmos_top 2.8
set pmos_bottom 4.8
set track_bar 3.3
set track_pin 3.7
set track_x 4.1
set rail_width 0.6
set cell_half_width 12.8
set track_stack 7.0
set cell_top 9.75

# gate x of each column in the UP half; the DN half is mirrored
set column_out {-9.84 -10.96 -12.08}
set column_second {-7.6 -8.72}
set column_first -6.4
set column_eval -5.0
set column_in -3.6
set column_clear -2.2
set column_nor -0.8

# strips: li1 and metal1 over the source and drain contacts, 0.22 from the gate centre
set strip 0.22
set strip_half 0.115
set track_half 0.115

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# li1 to metal1 contact at x y, with its metal1 pad
proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# metal1 track at y between x1 and x2, ending on contact pads
proc track {y x1 x2} {
    global track_half
    set left [expr {min($x1, $x2) - 0.145}]
    set right [expr {max($x1, $x2) + 0.145}]
    rect m1 $left [expr {$y - $track_half}] $right [expr {$y + $track_half}]
}

# One transistor from the kit's generator, its gate centred on x and its diffusion edge at edge:
# the top edge of an NMOS and the bottom edge of a PMOS, which face the channel and carry the gate
# contact. west and east say whether that strip gets metal1 (the generator puts the drain west).
proc device {name model width x edge west east} {
    if {[string match *nfet* $model]} {
        set channel nfet
        set centre [expr {$edge - $width / 2.0}]
        set top_contact 1
    } else {
        set channel pfet
        set centre [expr {$edge + $width / 2.0}]
        set top_contact 0
    }
    box values -200um -200um -200um -200um
    magic::gencell sky130::$model $name w $width l 0.15 nf 1 m 1 guard 0 \
        topc $top_contact botc [expr {1 - $top_contact}] viagate 0 \
        viadrn [expr {$west ? 100 : 0}] viasrc [expr {$east ? 100 : 0}]

    # move the instance so that its gate lands where it belongs
    select cell $name
    set bounds [box values]
    select clear
    select area $channel
    set gate [select bbox]
    select clear
    set gate_x [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}]
    set gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
    set left [expr {$x + ([lindex $bounds 0] - $gate_x) * 0.005}]
    set bottom [expr {$centre + ([lindex $bounds 1] - $gate_y) * 0.005}]
    select cell $name
    move to ${left}um ${bottom}um
    select clear
}

# metal1 flags of a device as (west, east), from those of its outer and centre-facing strips
proc sides {s outer centre} {
    if {$s > 0} {
        return [list $outer $centre]
    }
    return [list $centre $outer]
}

# metal1 square labelled as a port
proc port_label {name index x1 y1 x2 y2 use class} {
    rect m1 $x1 $y1 $x2 $y2
    label $name c metal1
    port make $index
    port use $use
    port class $class
}

# One stage of side-by-side inverters: devices at the listed gate x, gates joined in li1 along
# the track gate_y, drains joined in metal1 along the track drain_y. drains lists, for each device,
# whether its drain is on the outer (o) or centre-facing (c) strip.
proc stage {name s columns pwidth nwidth drains gate_y drain_y} {
    global nmos_top pmos_bottom rail_width strip strip_half cell_top
    set index 0
    set drain_x {}
    foreach column $columns side $drains {
        incr index
        device MP$name$index sky130_fd_pr__pfet_01v8 $pwidth $column $pmos_bottom 1 1
        device MN$name$index sky130_fd_pr__nfet_01v8 $nwidth $column $nmos_top 1 1
        rect li [expr {$column - 0.085}] [expr {$nmos_top + 0.2}] [expr {$column + 0.085}] [expr {$pmos_bottom - 0.25}]
        set drain [expr {$side eq "o" ? $column - $s * $strip : $column + $s * $strip}]
        set source [expr {$side eq "o" ? $column + $s * $strip : $column - $s * $strip}]
        lappend drain_x $drain
        rect m1 [expr {$drain - $strip_half}] [expr {$nmos_top - 0.1}] [expr {$drain + $strip_half}] [expr {$pmos_bottom + 0.1}]
        rect m1 [expr {$source - $strip_half}] [expr {$rail_width - 0.1}] [expr {$source + $strip_half}] [expr {$nmos_top - $nwidth + 0.1}]
        rect m1 [expr {$source - $strip_half}] [expr {$pmos_bottom + $pwidth - 0.1}] [expr {$source + $strip_half}] [expr {$cell_top - $rail_width - 0.05}]
    }
    if {[llength $columns] > 1} {
        rect li [lindex $columns 0] [expr {$gate_y - 0.085}] [lindex $columns end] [expr {$gate_y + 0.085}]
        track $drain_y [lindex $drain_x 0] [lindex $drain_x end]
    }
    return $drain_x
}

# Link from a stage's drain strip at x along track y to the next stage's gate column, through a
# contact at x contact, clear of the driving stage's own gate column.
proc link {x y contact gate} {
    track $y $x $contact
    mcon_at $contact $y
    rect li $contact [expr {$y - 0.085}] $gate [expr {$y + 0.085}]
}

# One half of the detector: side -1 draws the UP half (left), side 1 the DN half (right). Each
# device gets metal1 on its outer (o) and centre-facing (c) strips as listed.
proc half {side} {
    global nmos_top pmos_bottom track_bar track_pin track_x track_stack rail_width strip strip_half cell_top
    global column_out column_second column_first column_eval column_in column_clear column_nor
    set s [expr {-$side}]
    set tag [expr {$side < 0 ? "U" : "D"}]
    foreach name {first eval in clear nor} {
        set $name [expr {$s * [set column_$name]}]
        set ${name}_o [expr {[set $name] - $s * $strip}]
        set ${name}_c [expr {[set $name] + $s * $strip}]
    }
    set second {}
    foreach column $column_second {lappend second [expr {$s * $column}]}
    set out {}
    foreach column $column_out {lappend out [expr {$s * $column}]}

    # output stages, outward from the bar node: first stage drains outermost, the second stage's
    # drains face each other, and the output's drains (the port) take the three inner strips
    set first_drain [lindex [stage A$tag $s [list $first] 3 1.5 o 0 0] 0]
    set second_drain [stage B$tag $s $second 3 1.5 {o c} $track_pin $track_bar]
    set out_drain [stage O$tag $s $out 4 2 {o c c} $track_pin $track_x]
    link $first_drain $track_pin [expr {$first - $s * 0.6}] [lindex $second 0]
    link [lindex $second_drain 1] $track_pin [expr {[lindex $second 1] - $s * 0.48}] [lindex $out 0]

    # evaluate stage beside it, drains (the bar node) toward the inverter that they drive
    device MP$tag$tag sky130_fd_pr__pfet_01v8 1.25 $eval $pmos_bottom {*}[sides $s 1 1]
    device MN${tag}1 sky130_fd_pr__nfet_01v8 1 $eval $nmos_top {*}[sides $s 1 0]

    # precharge and the lower evaluate device share the clock's column
    device MPX$tag sky130_fd_pr__pfet_01v8 1 $in $pmos_bottom {*}[sides $s 0 1]
    device MN${tag}2 sky130_fd_pr__nfet_01v8 1 $in $nmos_top {*}[sides $s 0 1]

    # reset discharge next to the NOR, so that rst stays short, under the top pull-up of this
    # half's stack
    device MNX$tag sky130_fd_pr__nfet_01v8 1.5 $clear $nmos_top {*}[sides $s 0 1]
    set top_pullup [expr {$side < 0 ? "MPR1" : "MPR3"}]
    device $top_pullup sky130_fd_pr__pfet_01v8 1.5 $clear $pmos_bottom {*}[sides $s 1 1]

    # NOR pull-down and the bottom pull-up of the other half's stack, gates joined in li1
    set bottom_pullup [expr {$side < 0 ? "MPR4" : "MPR2"}]
    set pulldown [expr {$side < 0 ? "MNR1" : "MNR2"}]
    device $bottom_pullup sky130_fd_pr__pfet_01v8 1.5 $nor $pmos_bottom 1 1
    device $pulldown sky130_fd_pr__nfet_01v8 0.5 $nor $nmos_top 1 1

    # shared gates joined in li1
    foreach column [list $eval $in $nor] {
        rect li [expr {$column - 0.085}] [expr {$nmos_top + 0.2}] [expr {$column + 0.085}] [expr {$pmos_bottom - 0.25}]
    }

    # The top pull-up's gate pad sits over the rst column, so it is reached along the pad row from
    # the NOR column.
    rect li $nor [expr {$pmos_bottom - 0.405}] $clear [expr {$pmos_bottom - 0.235}]

    # bar node: evaluate drains across the channel, then its track to the first stage and NOR gates
    rect m1 [expr {$eval_o - $strip_half}] [expr {$nmos_top - 0.1}] [expr {$eval_o + $strip_half}] [expr {$pmos_bottom + 0.1}]
    set tap_first [expr {$first + $s * 0.45}]
    set tap_nor [expr {$nor - $s * 0.45}]
    # The taps sit just over the NMOS gate contacts, so they are filled down to them (a gap
    # there is narrower than li1 spacing).
    rect li $first [expr {$nmos_top + 0.19}] [expr {$tap_first + $s * 0.085}] [expr {$track_bar + 0.085}]
    rect li $nor [expr {$nmos_top + 0.19}] [expr {$tap_nor - $s * 0.085}] [expr {$track_bar + 0.085}]
    mcon_at $tap_first $track_bar
    mcon_at $tap_nor $track_bar
    track $track_bar $tap_first $tap_nor

    # precharge node: evaluate gate, precharge drain from above, discharge drain from below
    set tap_eval [expr {$eval + $s * 0.45}]
    rect li $eval [expr {$track_x - 0.085}] [expr {$tap_eval + $s * 0.085}] [expr {$track_x + 0.085}]
    mcon_at $tap_eval $track_x
    mcon_at $in_o [expr {$pmos_bottom + 0.1}]
    rect m1 [expr {$in_o - $strip_half}] $track_x [expr {$in_o + $strip_half}] [expr {$pmos_bottom + 0.1}]

    # The discharge drain climbs in li1 outside its own gate contact, which it would otherwise
    # touch, and meets the track beyond it.
    set climb [expr {$clear_o - $s * 0.33}]
    rect li [expr {$climb - $s * 0.085}] [expr {$nmos_top - 0.3}] $clear_o [expr {$nmos_top + 0.02}]
    rect li [expr {$climb - 0.085}] [expr {$nmos_top - 0.3}] [expr {$climb + 0.085}] [expr {$track_x + 0.085}]
    mcon_at $climb $track_x
    track $track_x $tap_eval $climb

    # stack node between the evaluate devices, in li1 inside the NMOS row
    rect li [expr {$eval_c - $s * 0.085}] [expr {$nmos_top - 0.6}] [expr {$in_o + $s * 0.085}] [expr {$nmos_top - 0.43}]

    # reset discharge gate straight up to the rst track
    rect li [expr {$clear - 0.085}] [expr {$nmos_top + 0.2}] [expr {$clear + 0.085}] [expr {$track_x + 0.085}]
    mcon_at $clear $track_x

    # clock pin pad beside its column
    set tap_in [expr {$in + $s * 0.45}]
    rect li $in [expr {$track_pin - 0.085}] [expr {$tap_in + $s * 0.085}] [expr {$track_pin + 0.085}]
    mcon_at $tap_in $track_pin

    # sources to the rails
    foreach column [list $in_c $clear_c] width {1 1.5} {
        rect m1 [expr {$column - $strip_half}] [expr {$rail_width - 0.1}] [expr {$column + $strip_half}] [expr {$nmos_top - $width + 0.1}]
    }
    foreach column [list $eval_c $in_c $clear_o] width {1.25 1 1.5} {
        rect m1 [expr {$column - $strip_half}] [expr {$pmos_bottom + $width - 0.1}] [expr {$column + $strip_half}] [expr {$cell_top - $rail_width - 0.05}]
    }
    rect m1 [expr {$nor_o - $strip_half}] [expr {$rail_width - 0.1}] [expr {$nor_o + $strip_half}] [expr {$nmos_top - 0.4}]

    # rst from the bottom pull-up down to its track
    rect m1 [expr {$nor_c - $strip_half}] $track_x [expr {$nor_c + $strip_half}] [expr {$pmos_bottom + 0.1}]
}

half -1
half 1

# rst: the pull-down drains, up the centre line to the track that runs between the two discharge
# gates
set nor_inner [expr {-$column_nor - $strip}]
rect m1 [expr {-$nor_inner - $strip_half}] [expr {$nmos_top - 0.5}] [expr {$nor_inner + $strip_half}] $nmos_top
rect m1 -0.115 $nmos_top 0.115 $track_x
track $track_x $column_clear [expr {-$column_clear}]

# Stack nodes over the PMOS row: ru from MPR1 (UP half) to MPR2 (DN half) in metal1, rd from MPR3
# to MPR4 in li1, mirror images of each other on the same track
set stack_top [expr {$pmos_bottom + 1.5 - 0.1}]
set clear_inner [expr {$column_clear + $strip}]
set nor_outer [expr {$column_nor - $strip}]
foreach x [list $clear_inner [expr {-$nor_outer}]] {
    rect m1 [expr {$x - $strip_half}] $stack_top [expr {$x + $strip_half}] [expr {$track_stack + $track_half}]
}
track $track_stack $clear_inner [expr {-$nor_outer}]
foreach x [list [expr {-$clear_inner}] $nor_outer] {
    rect li [expr {$x - 0.085}] $stack_top [expr {$x + 0.085}] [expr {$track_stack + 0.085}]
}
rect li [expr {$nor_outer - 0.085}] [expr {$track_stack - 0.085}] [expr {-$clear_inner + 0.085}] [expr {$track_stack + 0.085}]

# substrate taps under the VSS rail, well taps under the VDD rail, one n-well over the PMOS row
set tap_left [expr {-$cell_half_width + 0.2}]
set tap_right [expr {$cell_half_width - 0.2}]
rect psd $tap_left 0.13 $tap_right 0.47
rect li $tap_left 0.13 $tap_right 0.47
rect psc [expr {$tap_left + 0.2}] 0.215 [expr {$tap_right - 0.2}] 0.385
rect mcon [expr {$tap_left + 0.1}] 0.215 [expr {$tap_right - 0.1}] 0.385
rect nwell -$cell_half_width [expr {$pmos_bottom - 0.5}] $cell_half_width $cell_top
rect nsd $tap_left [expr {$cell_top - 0.62}] $tap_right [expr {$cell_top - 0.28}]
rect li $tap_left [expr {$cell_top - 0.62}] $tap_right [expr {$cell_top - 0.28}]
rect nsc [expr {$tap_left + 0.2}] [expr {$cell_top - 0.535}] [expr {$tap_right - 0.2}] [expr {$cell_top - 0.365}]
rect mcon [expr {$tap_left + 0.1}] [expr {$cell_top - 0.535}] [expr {$tap_right - 0.1}] [expr {$cell_top - 0.365}]

# ports, in the schematic's order; the clock pads reach toward the centre to meet the metal1
# minimum area
set rail_left [expr {-$cell_half_width + 0.1}]
set rail_right [expr {$cell_half_width - 0.1}]
set pin_x [expr {$column_in + 0.45}]
set out_x [expr {[lindex $column_out 0] - $strip}]
port_label VDD 1 $rail_left [expr {$cell_top - 0.15 - $rail_width}] $rail_right [expr {$cell_top - 0.15}] power inout
port_label VSS 2 $rail_left 0 $rail_right $rail_width ground inout
port_label REF 3 [expr {$pin_x - 0.145}] [expr {$track_pin - 0.115}] [expr {$pin_x + 0.355}] [expr {$track_pin + 0.115}] signal input
port_label FB 4 [expr {-$pin_x - 0.355}] [expr {$track_pin - 0.115}] [expr {-$pin_x + 0.145}] [expr {$track_pin + 0.115}] signal input
port_label UP 5 [expr {$out_x - $strip_half}] $track_bar [expr {$out_x + $strip_half}] $track_x signal output
port_label DN 6 [expr {-$out_x - $strip_half}] $track_bar [expr {-$out_x + $strip_half}] $track_x signal output

gds write pfd.gds
quit -noprompt
