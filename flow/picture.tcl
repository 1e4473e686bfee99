# Picture of the routed pll_logic, from the flow's final database in OpenROAD's viewer
#   tclsh flow/picture.tcl    writes doc/plots/logic_routed.png after a run of flow/flow.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set database [file join $work results sky130hd pll_logic base 6_final.odb]
set picture [file join $root doc plots logic_routed.png]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

proc fail {message} {
    puts stderr "picture: $message"
    exit 1
}

if {![file exists $database]} {
    fail "no $database (run tclsh flow/flow.tcl first)"
}

# Signal routing on met1 to met3 over the cells. The power grid, met4, met5 and the fill cells
# would hide the rest.
set full [file join $work logic_routed_full.png]
set script [file join $work picture.tcl]
set handle [open $script w]
puts $handle [string map [list @DATABASE@ $database @FULL@ $full] {
read_db @DATABASE@
gui::show {
    gui::fit
    gui::set_display_controls "*" visible false
    foreach shown {Layers/* Nets/* Instances/* "Shape Types/*" "Misc/Scale bar"} {
        gui::set_display_controls $shown visible true
    }
    foreach hidden {Nets/Power Nets/Ground Instances/Physical/* Layers/via3 Layers/met4
            Layers/via4 Layers/met5} {
        gui::set_display_controls $hidden visible false
    }
    save_image -width 640 @FULL@
} false
}]
close $handle

# The viewer needs no display this way.
file delete $full
if {[catch {exec env QT_QPA_PLATFORM=offscreen openroad -no_init -no_splash -exit $script \
        >& [file join $work picture.log]} message] || ![file exists $full]} {
    fail "the viewer wrote no picture (see [file join $work picture.log])"
}

# The viewer's full-colour PNG is several times the size of one with 48 colours, which looks the
# same at this size.
set reduce {
import sys
from PIL import Image
Image.open(sys.argv[1]).convert("RGB").quantize(colors=48).save(sys.argv[2], optimize=True)
}
if {[catch {exec $python -c $reduce $full $picture} message]} {
    fail "could not reduce the colours: $message"
}
puts "$picture: [file size $picture] bytes"
