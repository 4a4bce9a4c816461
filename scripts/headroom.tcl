# Own headroom run at the fast HBT model, 2.94 V and 125 C, which signoff's
# corners do not hold

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

cd $odcml::root
set sections {cornerMOSlv mos_tt cornerMOShv mos_tt cornerRES res_typ cornerCAP cap_typ cornerHBT hbt_bcs cornerDIO dio_tt}
set vdd 2.94
set temperature 125
set netlists [lmap name [odcml::cell_names] {file join build extracted $name.spice}]
if {[catch {odcml::headroom::run_own $sections $vdd $temperature benches/headroom.sp $netlists build/headroom/hbt_bcs} result]} {
    puts stderr $result
    exit 1
}
lassign $result records rises
puts "headroom at hbt_bcs, $vdd V, $temperature C (build/headroom/hbt_bcs/deck.log)"
set worst [odcml::headroom::worst $records]
puts [odcml::headroom::report $worst]
foreach record $records {
    set device [dict get $record device]
    puts [format "%-16s %-9s %-14s vce %6.1f mV  vbc %6.1f mV  reverse vbe %6.1f mV  rise %5.1f K" $device \
        [dict get $record model] [dict get $record cell] [expr {[dict get $record vce] * 1e3}] \
        [expr {[dict get $record vbc] * 1e3}] [expr {[dict get $record vbe_reverse] * 1e3}] [dict get $rises $device]]
}
set failing [odcml::headroom::judge $worst]
foreach entry $failing {
    lassign $entry figure value limit device
    puts [format "%s: %.1f mV over the specification's %g mV, set by %s" $figure [expr {$value * 1e3}] [expr {$limit * 1e3}] $device]
}
exit [expr {[llength $failing] > 0}]
