# The bias bench's figures against the generator's own model of the cell.
# Run from the project root after make: tclsh tests/bias.test

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odcml
cd $root

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

test figures-missing {a figure that was not printed fails} -body {
    refusal {odcml::benches::figures "vb_v = 0.98" {vb_v term_ohm}}
} -result {odcml: no figure term_ohm}

test figures-garbled {a figure that is no number fails} -body {
    refusal {odcml::benches::figures "term_ohm = nan" {term_ohm}}
} -result {odcml: no figure term_ohm}

# The bench at the design condition: typical models, 2.8 V, 25 C
set sections {cornerMOSlv mos_tt cornerMOShv mos_tt cornerRES res_typ cornerCAP cap_typ cornerHBT hbt_typ cornerDIO dio_tt}
set netlists [lmap name [odcml::cell_names] {file join build extracted $name.spice}]
set folder [file join [tcltest::temporaryDirectory] odcml_bias]
set figures [odcml::benches::figures [odcml::benches::run $sections 2.8 25 benches/bias.sp $netlists $folder] \
    {vb_v vb_load_shift_mv tail_ma tail_spread_pct term_ohm}]
file delete -force $folder
set bias [odcml::describe odcml_bias_1]
set solved [odcml::bias::solve [dict get $bias stack] hbt_typ 2.8 25]

# The kit symbol's resistance of the drawn termination (w 5 um, l 0.96 um)
test hand-termination {term_ohm is the termination's drawn resistance within 2 per cent} -body {
    foreach device [dict get $bias devices] {
        if {[dict get $device name] eq "R4"} {
            set hand [odcml::devices::resistance rppd [dict get $device parameters w] [dict get $device parameters l]]
        }
    }
    list [format %.1f $hand] [expr {abs([dict get $figures term_ohm] - $hand) / $hand < 0.02}]
} -result {63.9 1}

test hand-vb {VB is the generator's solve of the loop within 2 per cent} -body {
    set hand [dict get $solved vb]
    list [format %.3f $hand] [expr {abs([dict get $figures vb_v] - $hand) / $hand < 0.02}]
} -result {0.985 1}

test hand-tail {a tail's current is the solved reference current within 3 per cent} -body {
    set hand [expr {[dict get $solved current] * 1e3}]
    list [format %.3f $hand] [expr {abs([dict get $figures tail_ma] - $hand) / $hand < 0.03}]
} -result {1.000 1}

cleanupTests
