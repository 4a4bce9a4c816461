# The block's Verilog netlist from every cell description, into build/block
# or the file that -output names: tclsh scripts/block.tcl ?-output PATH? ?NAME ...?

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

if {[catch {
    set names $argv
    set path [file join $odcml::root build block odcml_block.v]
    if {[lindex $names 0] eq "-output"} {
        if {[llength $names] < 2} {
            error "usage: tclsh scripts/block.tcl ?-output PATH? ?NAME ...?"
        }
        set path [file normalize [lindex $names 1]]
        set names [lrange $names 2 end]
    }
    if {$names eq ""} {
        set names [odcml::cell_names]
    }
    odcml::block::write $names $path
    puts "wrote $path ([llength $names] cells)"
} message]} {
    puts stderr $message
    exit 1
}
