# Charge pump drawn with Magic's sky130 device generators, device for device as its schematic.
# Under the capacitors every vertical wire is metal 2 and every horizontal one metal 1, joined by
# via1 where they meet, so a crossing without a via never connects. Coordinates are in microns.

load cp
units microns
drc off
box values 0 0 0 0

# Devices

# The generators only draw correctly in internal units.
proc generate {kind w l nf gates} {
    global generated
    set key "$kind $w $l $nf $gates"
    if {![info exists generated($key)]} {
        set topc [expr {$gates ne "bottom"}]
        set botc [expr {$gates ne "top"}]
        units internal
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
            w $w l $l nf $nf guard 0 topc $topc botc $botc]
        units microns
    }
    return $generated($key)
}

# Place a transistor with its diffusion centred on (x, y). A device with gate contacts on one
# side only is drawn off centre by the generator, by the offset below.
proc device {name kind w l nf x y {gates both}} {
    global dev
    set cell [generate $kind $w $l $nf $gates]
    set shift [expr {$kind eq "nfet" ? 0.155 : 0.18}]
    set oy $y
    if {$gates eq "top"} {set oy [expr {$y + $shift}]}
    if {$gates eq "bottom"} {set oy [expr {$y - $shift}]}
    getcell $cell child 0 0 parent $x $oy
    identify $name
    set dev($name) [list $kind $w $l $nf $x $y]

    # A short gate's contact bar alone is under the metal 1 minimum area.
    if {$l < 0.5} {
        foreach side {top bottom} {
            if {$gates ne "both" && $gates ne $side} continue
            set b [bar $name $side]
            set inner [expr {$side eq "top" ? $b - 0.115 : $b + 0.115}]
            set outer [expr {$side eq "top" ? $b + 0.17 : $b - 0.17}]
            for {set j 0} {$j < $nf} {incr j} {
                set fx [finger $name $j]
                rect m1 [expr {$fx - 0.16}] $inner [expr {$fx + 0.16}] $outer
            }
        }
    }
}

proc geometry {name} {
    global dev
    return $dev($name)
}

# x of source/drain column k (0 to nf)
proc column {name k} {
    lassign [geometry $name] kind w l nf x y
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# x of finger j (0 to nf - 1)
proc finger {name j} {
    lassign [geometry $name] kind w l nf x y
    return [expr {$x + ($j - ($nf - 1) / 2.0) * ($l + 0.29)}]
}

# y of the gate contact bar on one side
proc bar {name side} {
    lassign [geometry $name] kind w l nf x y
    set offset [expr {$w / 2.0 + ($kind eq "nfet" ? 0.275 : 0.32)}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

proc edge {name side} {
    lassign [geometry $name] kind w l nf x y
    return [expr {$side eq "top" ? $y + $w / 2.0 : $y - $w / 2.0}]
}

# Paint

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal 1 track, ends past its outer vias
proc track {y x1 x2} {
    rect m1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.13}]
}

# metal 2 riser with vias at the listed heights
proc riser {x y1 y2 {vias {}}} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
    foreach y $vias {via $x $y}
}

# Source or drain column k down or up to height y, with a via at each end
proc drop {name k y} {
    set x [column $name $k]
    set side [expr {$y > [lindex [geometry $name] 5] ? "top" : "bottom"}]
    set end [edge $name $side]
    set pad [expr {$side eq "top" ? $end - 0.16 : $end + 0.16}]
    rect m1 [expr {$x - 0.13}] [expr {$pad - 0.16}] [expr {$x + 0.13}] [expr {$pad + 0.16}]
    riser $x $pad $y [list $pad $y]
}

# Gate bar of finger j to height y; the via sits just outside the bar, away from the diffusion
proc gate {name side y {j 0}} {
    set x [finger $name $j]
    set bar [bar $name $side]
    set pad [expr {$side eq "top" ? $bar + 0.05 : $bar - 0.05}]
    rect m1 [expr {$x - 0.16}] [expr {$pad - 0.13}] [expr {$x + 0.16}] [expr {$pad + 0.13}]
    riser $x $pad $y [list $pad $y]
}

# Metal 1 strap along the gate bars on one side, from x1 to x2
proc strap {name side x1 x2} {
    track [bar $name $side] $x1 $x2
}

# Tap rails: tap diffusion, contacts, local interconnect and a metal 1 rail 0.48 wide
proc rail {type x1 x2 y} {
    set diffusion [expr {$type eq "n" ? "nsd" : "psd"}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# Core: UP buffer and switches left, DN buffer and switches right, drawn as mirror images
# about the current sources in the middle, so nodes a and b see the same wiring. Each
# column stacks a pfet over an nfet that shares its gate (the DN transmission gate's
# pair excepted). nfet tops sit at y 0 and pfet bottoms at 3.1, with the gate channel between.
set nvdd 0.8; set nshort 1.3; set nen 1.8; set nvss 2.3
set p0 11.9; set p1 12.4; set p2 12.9; set vdd_core 13.52
set n0 -4.75; set n1 -5.25; set vss_core -5.9

proc pdev {name w l x {gates both} {bottom 3.1}} {device $name pfet $w $l 1 $x [expr {$bottom + $w / 2.0}] $gates}
proc ndev {name w l x {gates both}} {device $name nfet $w $l 1 $x [expr {-$w / 2.0}] $gates}

# shared gate of a column, with a via to the gate channel track
proc column_gate {p n y} {
    set x [finger $p 0]
    set top [expr {[bar $p bottom] - 0.05}]
    set bottom [expr {[bar $n top] + 0.05}]
    rect m1 [expr {$x - 0.16}] [expr {$top - 0.13}] [expr {$x + 0.16}] [expr {$top + 0.13}]
    rect m1 [expr {$x - 0.16}] [expr {$bottom - 0.13}] [expr {$x + 0.16}] [expr {$bottom + 0.13}]
    riser $x $bottom $top [list $bottom $top $y]
}

# Buffers. Column order from the middle out: switches, last inverter, then the rest.
foreach {up dn x pw nw dpw dnw} {
    {MSWP MSHP} {MSHN MSWN} 9.4  8 4 8 4
    {MUCP MUCN} {MDCP MDCN} 11.0 4 2 4 2
    {MUBP MUBN} {MDEP MDEN} 12.6 1.85 1.1 2 3
    {MUEP MUEN} {MDAP MDAN} 14.2 2 3 2 3
    {MUAP MUAN} {MDTP MDTN} 15.8 2 3 2.7 1
} {
    pdev [lindex $up 0] $pw 0.15 -$x
    ndev [lindex $up 1] $nw 0.15 -$x
    pdev [lindex $dn 0] $dpw 0.15 $x
    ndev [lindex $dn 1] $dnw 0.15 $x
}

# Current sources side by side with a dummy at each end: MPD between its copies MPS and MPR,
# MND beside its copy MNS. MPS faces the UP switches and MNS the DN switches, so a and b run
# the same distance; the replica switches sit outside. The pfet sources sit at the top of their
# row, as the nfet sources do in theirs, so the risers from a and b are equally short.
pdev MPDS 8 0.15 -7.0
pdev DUMP1 5 1 -4.8 top 6.0
pdev MPS 5.1 1 -2.4 both 6.0
pdev MPD 5 1 0 both 6.0
pdev MPR 5 1 2.4 both 6.0
pdev DUMP2 5 1 4.8 top 6.0
pdev MPRS 8 0.15 7.0
ndev MNDS 4 0.15 -4.8
ndev DUMN1 4 1 -2.4 bottom
ndev MND 4 1 0
ndev MNS 4 1 2.4
ndev DUMN2 4 1 4.8 bottom

# gate columns
foreach {p n y} {MUAP MUAN nshort MUEP MUEN nen MUBP MUBN nshort MUCP MUCN nshort MSWP MSHP nshort
                 MSHN MSWN nshort MDCP MDCN nshort MDEP MDEN nen MDAP MDAN nshort} {
    column_gate $p $n [set $y]
}
gate MPDS bottom $nvss
gate MPRS bottom $nvss
gate MDTP bottom $nvss
gate MNDS top $nvdd
gate MDTN top $nvdd
strap MPS bottom [expr {[finger MPS 0] - 0.48}] [expr {[finger MPR 0] + 0.48}]
strap MND top [expr {[finger MND 0] - 0.48}] 3.6

# sources and drains: pfets
foreach {name k y} {
    MUAP 1 p0 MUEP 0 p0 MUBP 1 p0 MUCP 1 p0 MSWP 1 p0 MPDS 1 p1
    MPS 0 p0 MPS 1 p0 MPD 0 p0 MPD 1 p1 MPR 0 p1 MPR 1 p0 MPRS 0 p1
    MSHN 0 p0 MDCP 0 p0 MDEP 0 p0 MDAP 1 p0 MDTP 0 p0 MDTP 1 p1
    MUAP 0 vdd_core MUEP 1 vdd_core MUBP 0 vdd_core MUCP 0 vdd_core MSWP 0 vdd_core
    MPDS 0 vdd_core MPRS 1 vdd_core MSHN 1 vdd_core MDCP 1 vdd_core MDEP 1 vdd_core
    MDAP 0 vdd_core DUMP1 0 vdd_core DUMP1 1 vdd_core DUMP2 0 vdd_core DUMP2 1 vdd_core
} {
    drop $name $k [set $y]
}
gate DUMP1 top $vdd_core
gate DUMP2 top $vdd_core

# sources and drains: nfets
foreach {name k y} {
    MUAN 1 n0 MUAN 0 n1 MUEN 0 n1 MUBN 1 n0 MUCN 1 n0 MSHP 1 n0 MNDS 1 n1
    MND 0 n1 MND 1 n1 MNS 0 n0 MNS 1 n0
    MSWN 0 n0 MDCN 0 n0 MDEN 1 n1 MDAN 0 n0 MDAN 1 n1 MDTN 0 n0 MDTN 1 n1
    MUEN 1 vss_core MUBN 0 vss_core MUCN 0 vss_core MSHP 0 vss_core MNDS 0 vss_core
    MSWN 1 vss_core MDCN 1 vss_core MDEN 0 vss_core
    DUMN1 0 vss_core DUMN1 1 vss_core DUMN2 0 vss_core DUMN2 1 vss_core
} {
    drop $name $k [set $y]
}
gate DUMN1 bottom $vss_core
gate DUMN2 bottom $vss_core

# channel tracks: {y from to}
foreach {y x1 x2} {
    p0 -15.58 -14.42  p0 -12.38 -11.8  p0 -10.78 -10.2  p0 -9.18 -3.045  p0 -1.755 -1.2
    p0 -0.645 1.2  p0 3.045 3.6  p0 8.2 9.18  p0 10.2 10.78  p0 12.38 14.42  p0 15.0 15.58
    p1 -6.78 0.645  p1 1.755 6.78  p1 16.02 16.6  p2 1.2 20.3
    n0 -15.58 -15.0  n0 -12.38 -11.8  n0 -10.78 -10.2  n0 -9.18 -8.2  n0 -1.2 1.755
    n0 3.045 9.18  n0 10.2 10.78  n0 13.4 13.98  n0 15.0 15.58
    n1 -16.02 -14.42  n1 -4.58 -0.645  n1 0.645 3.6  n1 12.82 14.42  n1 16.02 16.6
    nshort -17.0 -15.8  nshort -15.0 -12.6  nshort -11.8 -11.0  nshort -10.2 -9.4
    nshort 9.4 10.2  nshort 11.0 13.4  nshort 14.2 15.0
    nen -17.0 12.6  nvdd -4.8 17.4  nvss -7.0 18.2
} {
    track [set $y] $x1 $x2
}

# lanes between the channels
foreach {x vias} {
    -15.0 {p0 nshort n0}  -11.8 {p0 nshort n0}  -10.2 {p0 nshort n0}  -8.2 {p0 n0}
    -1.2 {p0 n0}  8.2 {p0 n0}  10.2 {p0 nshort n0}  13.4 {p0 nshort n0}  15.0 {p0 nshort n0}
    16.6 {p1 n1}  17.4 {nvdd vdd_core}  18.2 {nvss vss_core}
} {
    set heights {}
    foreach y $vias {lappend heights [set $y]}
    riser $x [lindex $heights 0] [lindex $heights end] $heights
}
riser 1.2 $p2 [bar MPS bottom] [list $p2 $p0 [bar MPS bottom]]
riser 3.6 $p0 $n1 [list $p0 [bar MND top] $n1]

# rails and the pfet well
rail n -17.4 18.6 $vdd_core
rail p -17.4 18.6 $vss_core
rect nwell -17.6 2.4 18.8 13.95

# Code switches between the core and the DAC, under the DAC's left lanes that bring them their
# sources: gates to the CODE tracks below, drains to the lanes, sources up to the DAC's last rail.
set switch_bottom 17.2
set vss_dac 29.12
foreach {name w x gate_y drain_y drain_lane} {
    MS4 8 -17.0 16.4 26.0 -22.3  MS3 4 -15.4 15.9 26.5 -21.8  MS2 2 -13.8 15.4 27.0 -21.3
    MS1 1 -12.2 14.9 27.5 -20.8  MS0 0.5 -10.6 14.4 28.0 -20.3  MNIBS 5 -9.0 {} 28.5 -19.8
} {
    device $name nfet $w 0.15 1 $x [expr {$switch_bottom + $w / 2.0}]
    drop $name 1 $drain_y
    drop $name 0 $vss_dac
    track $drain_y $drain_lane [column $name 1]
    if {$gate_y ne ""} {
        gate $name bottom $gate_y
        track $gate_y -24.0 $x
    }
}
gate MNIBS bottom $vdd_core

# DAC: the diode MNIB and the five code mirrors, as pairs of W 1 L 4 fingers with the drain
# shared in the middle, in a common-centroid array of seven rows by three columns (MNIB down
# the middle column, MD4 on the outer rows, MD1 and MD0 opposite each other about the centre)
# with a dummy finger at each row end. Gates are strapped along the top of each row; each row's
# sources and drains drop to tracks below it, which run out to the lanes at the sides.
array set lane {sdac -19.8 s0 -20.3 s1 -20.8 s2 -21.3 s3 -21.8 s4 -22.3 vdac 19.8 vbp 20.3}
set dac_rows {
    {MD4A pair -9.47 s4 MD4B pair 0 s4 MD4C pair 9.47 s4} {s4 vbp}
    {MD3A pair -9.47 s3 MNIBA pair 0 sdac MD3B pair 9.47 s3} {s3 sdac vbp vdac}
    {MD2A pair -9.47 s2 MNIBB pair 0 sdac MD1 pair 9.47 s1} {{s2 vdac} sdac s1 vbp}
    {MD4D pair -9.47 s4 MNIBC pair 0 sdac MD4E pair 9.47 s4} {s4 sdac vbp vdac}
    {DUMD slot -11.91 {} MD0 single -7.03 s0 MNIBD pair 0 sdac MD2B pair 9.47 s2} {{s0 vdac} sdac s2 vbp}
    {MD3C pair -9.47 s3 MNIBE pair 0 sdac MD3D pair 9.47 s3} {s3 sdac vbp vdac}
    {MD4F pair -9.47 s4 MD4G pair 0 s4 MD4H pair 9.47 s4} {s4 vbp}
}

# rows from the bottom up
set rail_y $vss_dac
set row 0
for {set i [expr {[llength $dac_rows] - 2}]} {$i >= 0} {incr i -2} {
    lassign [lrange $dac_rows $i [expr {$i + 1}]] devices tracks
    incr row
    set top [expr {$rail_y + 1.75 + 0.5 * ([llength $tracks] - 1) + 0.62}]
    rail p -23.45 19.4 $rail_y
    lappend dac_rails $rail_y

    # track height of each net
    array unset height
    set k 0
    foreach group $tracks {
        foreach net $group {set height($net) [expr {$top - 1.75 - 0.5 * $k}]}
        incr k
    }

    # devices, with the row-end dummies
    array unset span
    foreach net [array names height] {set span($net) [list $lane($net)]}
    set first {}
    foreach {name kind x source} [concat [list DUML$row dummy -16.795 {}] $devices [list DUMR$row dummy 16.795 {}]] {
        if {$kind eq "pair"} {
            device $name nfet 1 4 2 $x [expr {$top - 0.5}]
            set drain [expr {[string match MNIB* $name] ? "vdac" : "vbp"}]
            set nets [list $source $drain $source]
        } elseif {$kind eq "single"} {
            device $name nfet 1 4 1 $x [expr {$top - 0.5}]
            set nets [list $source vbp]
        } else {
            device $name nfet 1 4 1 $x [expr {$top - 0.5}] bottom
            gate $name bottom $rail_y
            drop $name 0 $rail_y
            drop $name 1 $rail_y
            continue
        }
        if {$first eq ""} {set first [expr {[finger $name 0] - 1.98}]}
        set k 0
        foreach net $nets {
            drop $name $k $height($net)
            lappend span($net) [column $name $k]
            incr k
        }
        set last $name
    }
    foreach net [array names span] {
        track $height($net) [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)]
        lappend lane_vias($net) $height($net)
    }
    strap $last top $first $lane(vdac)
    lappend lane_vias(vdac) [bar $last top]
    set rail_y [expr {$top + 0.85}]
}
set dac_top $top

# lanes: code sources down to the switches, vbp down to the core, vdac up to the bias mirror
foreach {net y} {s4 26.0 s3 26.5 s2 27.0 s1 27.5 s0 28.0 sdac 28.5} {
    riser $lane($net) $y [tcl::mathfunc::max {*}$lane_vias($net)] [concat $y $lane_vias($net)]
}
riser $lane(vbp) $p2 [tcl::mathfunc::max {*}$lane_vias(vbp)] [concat $p2 $lane_vias(vbp)]

# Bias mirror on top: MIB (the IB diode) over MIBM, gates strapped face to face, each with a
# dummy finger at both ends and a VDD tap rail on its outer side.
set vdd_low 60.45; set vdd_high 68.82
rail n -15.8 16.0 $vdd_low
rail n -15.8 16.0 $vdd_high
rect nwell -16.0 60.02 16.2 69.25
device MIBM pfet 2 2 10 0 62.9
device MIB pfet 2 2 10 0 66.34
for {set k 0} {$k <= 10} {incr k} {
    if {$k % 2} {
        drop MIBM $k 61.0
        drop MIB $k 68.2
    } else {
        drop MIBM $k $vdd_low
        drop MIB $k $vdd_high
    }
}
foreach {row y side rail} {MIBM 62.9 bottom vdd_low MIB 66.34 top vdd_high} {
    foreach x {-13.485 13.485} {
        set name D${row}[expr {$x < 0 ? "L" : "R"}]
        device $name pfet 2 2 1 $x $y $side
        gate $name $side [set $rail]
        drop $name 0 [set $rail]
        drop $name 1 [set $rail]
    }
}
strap MIBM top -15.3 [expr {[finger MIBM 9] + 0.98}]
strap MIB bottom -15.3 [expr {[finger MIB 9] + 0.98}]
riser -15.3 [bar MIBM top] 68.2 [list [bar MIBM top] [bar MIB bottom] 68.2]
track 68.2 -24.0 [column MIB 9]
track 61.0 [column MIBM 1] $lane(vdac)
riser $lane(vdac) 61.0 [tcl::mathfunc::min {*}$lane_vias(vdac)] [concat 61.0 $lane_vias(vdac)]

# Supply straps down the sides
proc strap_m2 {x y1 y2 vias} {
    rect m2 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    foreach y $vias {via $x $y}
}
foreach y [list $vdd_core $vdd_low $vdd_high] {rect m1 15.9 [expr {$y - 0.24}] 21.5 [expr {$y + 0.24}]}
strap_m2 21.2 $vdd_core $vdd_high [list $vdd_core $vdd_low $vdd_high]
rect m1 -23.5 [expr {$vss_core - 0.24}] -17.3 [expr {$vss_core + 0.24}]
strap_m2 -23.2 $vss_core [lindex $dac_rails end] [concat $vss_core $dac_rails]

# MIM capacitors over the transistors (metal 3 and 4 are free there): the vbp bypass over the
# DAC, the vbn bypass centred over the core so that the UP and DN halves lie under it alike,
# and CB below the core beside the end of the b lane. The vbp bypass is mirrored so that its
# bottom plate's metal 4 strip faces away from the top plate's wire. Other metal 3 keeps 1.34
# from every capacitor.
proc mim {name w l x y {orient 0}} {
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    units microns
    getcell $cell $orient child 0 0 parent $x $y
    identify $name
}

# via2 and via3 stacked on a metal 2 riser, with the metal 3 island between them
proc stack {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2_on {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# vbp: plate spans x -10 to 10, y 34.4 to 54.4
mim XCP 20 20 -0.73 44.4 h
stack $lane(vbp) 50.0
rect m4 9.0 49.5 20.6 50.5
rect m3 10.0 34.5 21.5 35.5
via2_on 21.2 35.0

# vbn: plate spans x -10 to 10, y -4 to 16
mim XCN 20 20 0.73 6.0
riser 3.6 $n1 -6.9
stack 3.6 -6.9
rect m4 3.1 -7.15 4.1 -3.3
rect m3 -23.45 -0.5 -10.0 0.5
via2_on -23.2 0.0

# CB on the end of the b lane, its bottom plate to the VSS lane. At 1.6 x 1.6 node b lags node a
# by -2.2 ps at ff to +2.5 ps at ss, extracted, and a larger or smaller plate raises the worst of the two.
riser 8.2 $n0 -7.0
stack 8.2 -7.0
mim XCB 1.6 1.6 11.48 -7.0
rect m4 7.95 -7.4 10.6 -6.6
riser 18.2 $vss_core -7.5
rect m3 12.5 -7.75 18.45 -7.25
via2_on 18.2 -7.5

# Ports, in the schematic's order
set index 0
foreach {name layer x y} {
    VDD m1 21.0 13.52  VSS m1 -23.0 -5.9  UP m1 -17.0 1.3  DN m1 16.3 -5.25  EN m1 -17.0 1.8
    CODE0 m1 -24.0 14.4  CODE1 m1 -24.0 14.9  CODE2 m1 -24.0 15.4  CODE3 m1 -24.0 15.9
    CODE4 m1 -24.0 16.4  IB m1 -24.0 68.2  OUT m1 0.3 -4.75
} {
    box values $x $y $x $y
    label $name c $layer
    port make [incr index]
}

select top cell
gds write cp.gds
quit -noprompt
