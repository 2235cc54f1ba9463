# The follower's LEF as a place-and-route user meets it, placed alone in a small floorplan
# Environment: SSF_LEF (default lef/eis_ssf.lef), PDK_ROOT

set tech_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set lef lef/eis_ssf.lef
if {[info exists ::env(SSF_LEF)]} {
    set lef $::env(SSF_LEF)
}
foreach file [list $tech_lef $lef] {
    if {![file readable $file]} {
        puts "ERROR: cannot read $file"
        exit 1
    }
}

read_lef $tech_lef
read_lef $lef

set db [ord::get_db]
set master [$db findMaster eis_ssf]
if {$master eq "NULL"} {
    puts "ERROR: $lef has no macro eis_ssf"
    exit 1
}
set units [[$db getTech] getDbUnitsPerMicron]
proc um {value} {
    return [format %.3f [expr {double($value) / $::units}]]
}

# a top with one instance of the macro, every pin on a port of its own
set pins {}
foreach mterm [$master getMTerms] {
    lappend pins [$mterm getName]
}
set connections {}
foreach pin $pins {
    lappend connections ".$pin\($pin\)"
}
set netlist [file tempfile netlist_path eis_ssf_place.v]
puts $netlist "module eis_ssf_place ([join $pins {, }]);"
puts $netlist "  inout [join $pins {, }];"
puts $netlist "  eis_ssf ssf ([join $connections {, }]);"
puts $netlist "endmodule"
close $netlist
read_verilog $netlist_path
file delete $netlist_path
link_design eis_ssf_place
set block [ord::get_db_block]
set inst [$block findInst ssf]

# die with a 10 um margin on every side, rows of the kit's standard-cell site 5 um in
set margin [expr {10 * $units}]
set width [$master getWidth]
set height [$master getHeight]
set die_width [expr {$width + 2 * $margin}]
set die_height [expr {$height + 2 * $margin}]
initialize_floorplan -site unithd \
    -die_area [list 0 0 [um $die_width] [um $die_height]] \
    -core_area [list 5 5 [um [expr {$die_width - $margin / 2}]] [um [expr {$die_height - $margin / 2}]]]
make_tracks
place_macro -macro_name ssf -location [list [um $margin] [um $margin]] -orientation R0

# report, pins with their use and direction, and every pin shape where it landed in the die
puts "macro eis_ssf size [um $width] by [um $height]"
set placed [$inst getBBox]
puts "placed ssf [um [$placed xMin]] [um [$placed yMin]] [um [$placed xMax]] [um [$placed yMax]]\
    [$inst getPlacementStatus] in die 0 0 [um $die_width] [um $die_height]"
foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    set name [$mterm getName]
    set layers {}
    set shapes {}
    foreach shape [$iterm getGeometries] {
        lassign $shape layer rect
        lappend layers [$layer getName]
        lappend shapes "shape $name [$layer getName]\
            [um [$rect xMin]] [um [$rect yMin]] [um [$rect xMax]] [um [$rect yMax]]"
    }
    set box [$iterm getBBox]
    puts "pin $name [$mterm getSigType] [$mterm getIoType] [join [lsort -unique $layers] ,]\
        [um [$box xMin]] [um [$box yMin]] [um [$box xMax]] [um [$box yMax]]"
    foreach line $shapes {
        puts $line
    }
}
