# Verilog models into build/verilog, with delays from build/lib/odcml_tt.lib

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

set names $argv
if {$names eq ""} {
    set names [odcml::cell_names]
}
set liberty [file join $odcml::root build lib odcml_tt.lib]
set folder [file join $odcml::root build verilog]
file mkdir $folder
foreach name $names {
    odcml::verilog::write [odcml::describe $name] [file join $folder $name.v] $liberty
    puts "wrote build/verilog/$name.v"
}
