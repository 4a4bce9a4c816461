# The block's Verilog netlist from every cell description, into build/block

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

if {[catch {
    set names $argv
    if {$names eq ""} {
        set names [odcml::cell_names]
    }
    set path [file join $odcml::root build block odcml_block.v]
    odcml::block::write $names $path
    puts "wrote build/block/odcml_block.v ([llength $names] cells)"
} message]} {
    puts stderr $message
    exit 1
}
