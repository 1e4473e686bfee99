# Netlist one xschem leaf schematic into a SPICE subcircuit
# usage: tclsh scripts/netlist.tcl xschem/CELL.sch build/xschem
lassign $argv schematic outdir
set cell [file rootname [file tail $schematic]]
file mkdir $outdir

# xschem refuses to start cleanly without its user folder, and runs started together
# trample each other's undo files unless undo stays in memory.
set home [expr {[info exists env(HOME)] && $env(HOME) ne "" ? $env(HOME) : "/tmp"}]
file mkdir [file join $home .xschem]
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]

exec xschem -n -s -q -x --rcfile $rcfile \
    --tcl {set undo_type memory; set top_is_subckt 1} \
    -o $outdir -N $cell.spice $schematic >@ stdout 2>@ stderr

set netlist [file join $outdir $cell.spice]
set handle [open $netlist]
set text [read $handle]
close $handle
if {![regexp -line "^\\.subckt $cell " $text]} {
    puts stderr "netlist: $netlist has no .subckt $cell"
    exit 1
}
