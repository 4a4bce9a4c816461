# Write build/xschem/NAME.sch, NAME.sym and build/netlists/NAME.spice for the named cells, or all cells.
# tclsh scripts/schematic.tcl ?NAME ...?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odcml

set names [expr {[llength $argv] ? $argv : [odcml::cell_names]}]
set schematics [file join $root build xschem]
set netlists [file join $root build netlists]
file mkdir $schematics $netlists

if {[catch {
    foreach name $names {
        foreach path [odcml::schematic::write $name $schematics] {
            puts "wrote build/xschem/[file tail $path]"
        }
        odcml::schematic::netlist $name $schematics [file join $netlists $name.spice]
        puts "wrote build/netlists/$name.spice"
    }
} message]} {
    puts stderr $message
    exit 1
}
