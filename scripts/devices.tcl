# Device list for every cell, then the kit's PCells into build/devices

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

set folder [file join $odcml::root build devices]
file mkdir $folder
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

proc write_library {folder lines} {
    set list_path [file join $folder devices.list]
    set out [open $list_path w]
    puts $out [join [lsort -unique $lines] \n]
    close $out
    exec klayout -zz -r [file join $odcml::root scripts devices.py] \
        -rd list_path=$list_path \
        -rd gds_path=[file join $folder odcml_devices.gds] \
        -rd geometry_path=[file join $folder geometry.tcl] >@ stdout 2>@ stderr
}

# The tap strip spans the cell, whose width follows from the pair's size, so
# the library is written twice.
set lines {}
set descriptions {}
foreach name [odcml::cell_names] {
    set description [odcml::describe $name]
    lappend descriptions $description
    foreach device [dict get $description devices] {
        lappend lines [odcml::layout::device_line $device]
    }
}
write_library $folder $lines
odcml::layout::load_geometry [file join $folder geometry.tcl]

foreach description $descriptions {
    set width [odcml::layout::cell_width $description]
    lappend lines [odcml::layout::device_line [odcml::layout::tap_device [expr {$width - 1.2}]]]
}
write_library $folder $lines
puts "wrote build/devices/odcml_devices.gds ([llength [lsort -unique $lines]] devices)"
