# Verilog models into build/verilog, with delays from the typical Liberty of each cell

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

set names $argv
if {$names eq ""} {
    set names [odcml::cell_names]
}
set folder [file join $odcml::root build verilog]
file mkdir $folder
foreach name $names {
    set description [odcml::describe $name]
    set library [odcml::characterise::library $description]
    set base [expr {$library eq "" ? "odcml_tt" : "odcml_${library}_tt"}]
    odcml::verilog::write $description [file join $folder $name.v] [file join $odcml::root build lib $base.lib]
    puts "wrote build/verilog/$name.v"
}
