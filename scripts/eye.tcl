# Our own run of line_zgl and line_ecl at tt and 5 GHz, and the receiver's
# eye of each into build/eye/NAME.svg

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

if {[catch {
    cd $odcml::root
    set sections {cornerMOSlv mos_tt cornerMOShv mos_tt cornerRES res_typ cornerCAP cap_typ cornerHBT hbt_typ cornerDIO dio_tt}
    set netlists [lmap name [odcml::cell_names] {file join build extracted $name.spice}]
    file mkdir build/eye
    foreach {name kind rate} {line_zgl zgl 5e9 line_ecl ecl 5e9} {
        set folder [file join build eye $name]
        odcml::benches::run $sections 2.8 25 benches/$name.sp $netlists $folder
        set waves [odcml::line::read_waves [file join $folder line.dat]]
        set times [dict get $waves time]
        set eye [lmap p [dict get $waves v(y_p)] n [dict get $waves v(y_n)] {expr {$p - $n}}]
        set bit_s [expr {0.5 / $rate}]
        set start [expr {$odcml::benches::line_start + [llength $odcml::benches::preamble] * $bit_s}]
        set out [open [file join build eye $name.svg] w]
        puts $out [odcml::benches::eye_svg $times $eye $bit_s $start "$name receiver output, tt, 5 GHz"]
        close $out
        puts "wrote build/eye/$name.svg"
    }
} message]} {
    puts stderr $message
    exit 1
}
