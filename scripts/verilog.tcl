# Verilog models into build/verilog

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

set names $argv
if {$names eq ""} {
    set names [odcml::cell_names]
}
set folder [file join $odcml::root build verilog]
file mkdir $folder
foreach name $names {
    odcml::verilog::write [odcml::describe $name] [file join $folder $name.v]
    puts "wrote build/verilog/$name.v"
}
