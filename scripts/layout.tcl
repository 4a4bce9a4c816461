# Run in Magic: magic -dnull -noconsole -rcfile <kit magicrc> scripts/layout.tcl [cells]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odcml

set names [lrange $argv [expr {[lsearch $argv scripts/layout.tcl] + 1}] end]
if {$names eq ""} {
    set names [odcml::cell_names]
}

gds readonly true
gds rescale false
gds read [file join $root build devices odcml_devices.gds]
odcml::layout::load_geometry [file join $root build devices geometry.tcl]

file mkdir [file join $root build gds] [file join $root build lef]
odcml::template::write_site_lef [file join $root build lef odcml_site.lef]
puts "wrote build/lef/odcml_site.lef"
set failed 0
foreach name $names {
    if {[catch {
        set description [odcml::describe $name]
        set width [odcml::layout::build $description [file join $root build gds $name.gds] [file join $root build lef $name.lef]]
        puts "wrote build/gds/$name.gds ([format %.2f $width] x $odcml::template::height um)"
    } message]} {
        puts stderr "layout of $name failed: $message"
        set failed 1
    }
}
if {$failed} {
    puts "layout of some cells failed"
}
quit -noprompt
