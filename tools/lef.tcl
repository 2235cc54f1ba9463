# LEF abstract of a flat block, written by Magic from its GDS
# Environment: LEF_GDS (input), LEF_OUT (output), LEF_BBOX ("left bottom right top" in um)

proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

foreach name {LEF_GDS LEF_OUT LEF_BBOX} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set gds $::env(LEF_GDS)
set out $::env(LEF_OUT)
set bbox $::env(LEF_BBOX)
if {![file readable $gds]} {
    fail "cannot read $gds"
}
if {[llength $bbox] != 4} {
    fail "LEF_BBOX must hold four numbers, not '$bbox'"
}
set cell [file rootname [file tail $gds]]

# read the layout
gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "$gds holds no cell $cell"
}
load $cell

# Magic draws pwell 130 nm around every tap when it reads GDS, and it has no layer for the
# implants that reach past the taps, so its own bounding box is not the drawn one. The drawn
# box is handed in and fixed on the cell, which sets the LEF's ORIGIN and SIZE.
lassign $bbox left bottom right top
snap internal
box ${left}um ${bottom}um ${right}um ${top}um
property FIXED_BBOX [box values]

# ports from the pin labels
set ports {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend ports [port $index name]
}
if {[llength $ports] == 0} {
    fail "$cell has no pin labels"
}

# Only the pin shapes become pins, and the rest of every net is written as obstruction.
# The wells are left out because the router has no use for them.
file delete -force $out
lef write $out -pinonly -nomaster
if {![file exists $out]} {
    fail "Magic wrote no $out"
}
puts "lef.tcl: $out with pins [join $ports { }]"
quit -noprompt
