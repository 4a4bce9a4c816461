# Bench decks into build/benches

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

set folder [file join $odcml::root build benches]
file mkdir $folder
set out [open [file join $folder bias.sp] w]
puts $out [odcml::benches::bias [odcml::describe odcml_bias_1]]
close $out
puts "wrote build/benches/bias.sp"

set descriptions [lmap name [odcml::cell_names] {odcml::describe $name}]
set out [open [file join $folder headroom.sp] w]
puts $out [odcml::headroom::deck $descriptions]
close $out
puts "wrote build/benches/headroom.sp"

foreach {name kind rate} {line_zgl zgl 5e9 line_ecl ecl 5e9 line_zgl_10g zgl 1e10 line_ecl_10g ecl 1e10} {
    set out [open [file join $folder $name.sp] w]
    puts $out [odcml::benches::line $kind $rate]
    close $out
    puts "wrote build/benches/$name.sp"
}
