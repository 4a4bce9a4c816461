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
set log [odcml::benches::run $sections 2.8 25 benches/bias.sp $netlists $folder \
    {"print i(vsupply_a) i(vsupply_b) i(vsupply_bare)"}]
set figures [odcml::benches::figures $log \
    {vb_v vb_load_shift_mv tail_ma tail_spread_pct term_ohm vb_parallel_v vb_parallel_shift_mv load_share_a_pct load_share_b_pct}]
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

# Two bias cells in parallel at their combined rated load

test parallel-share {alike bias cells in parallel carry half the load each} -body {
    set a [dict get $figures load_share_a_pct]
    set b [dict get $figures load_share_b_pct]
    list [format %.1f $a] [format %.1f $b] [expr {abs($a - 50.0) < 1.0}]
} -result {50.0 50.0 1}

test parallel-shift {the pair holds VB within a tenth of one cell's own shift under its rated load} -body {
    expr {abs([dict get $figures vb_parallel_shift_mv]) < 0.1 * [dict get $figures vb_load_shift_mv]}
} -result 1

# Each cell of the pair adds its rated tails' base currents to its supply,
# less what its reference loses: the follower's Vbe rises by VT ln(1 + I /
# I_f) with the load, and X with it, over R1. I_f is the pull-down's
# current. The base current of one tail comes from a second simulation of
# odcml_buf_1 with VB held at the pair's value.
proc supply_current {log source} {
    if {![regexp -line "^i\\($source\\) = (\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
        error "no current of $source in the bench's output"
    }
    expr {-$value}
}

source [file join $root tests ngspice.tcl]

test parallel-load {each cell of the pair adds its rated tails' base currents, less the reference's drop, within 3 per cent} -body {
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list "* base current of one tail of odcml_buf_1"]
    dict for {file section} $sections {
        lappend lines ".lib [file join $models $file.lib] $section"
    }
    lappend lines ".temp 25" ".include [file normalize build/extracted/odcml_buf_1.spice]" \
        "vcc vcc 0 2.8" "va a 0 2.8" "van a_n 0 2.5" "vb vb 0 [dict get $figures vb_parallel_v]" \
        "x1 a a_n y y_n vb vcc 0 odcml_buf_1" ".control" "set num_threads=1" "op" "print i(vb)" ".endc" ".end"
    set base [supply_current [ngspice_run [join $lines \n]] vb]

    set stack [dict get $bias stack]
    set load [expr {[dict get $bias rated_tails] * $base}]
    set follower [expr {[dict get $figures vb_parallel_v] / [dict get $stack pulldown_ohms]}]
    set thermal [expr {1.380649e-23 * 298.15 / 1.602176634e-19}]
    set hand [expr {$load - $thermal * log(1 + $load / $follower) / [dict get $stack ref_ohms]}]
    set added [expr {[supply_current $log vsupply_a] - [supply_current $log vsupply_bare]}]
    list [format "%.1f uA" [expr {$hand * 1e6}]] [expr {abs($added - $hand) / $hand < 0.03}]
} -result {{34.7 uA} 1}

cleanupTests
