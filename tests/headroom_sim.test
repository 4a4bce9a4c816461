# Tail Vce of the headroom check against an ngspice operating point of the
# same stack. Run from the project root: tclsh tests/headroom_sim.test

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odcml

set corner hbt_bcs
set vcc 2.94
set temperature 125

# Check figures
set description [odcml::describe odcml_buf_1]
set stack [dict get $description stack]
set nodes [odcml::check::nodes_cml_buffer $stack $corner $vcc $temperature]
set label [odcml::check::condition_label $corner $vcc $temperature]

# The range is narrowed to the simulated condition, so every figure is taken there.
proc figures_at {description corner vcc temperature} {
    set saved [list $odcml::check::supply $odcml::check::temperatures $odcml::check::corners]
    try {
        set odcml::check::supply [list $vcc]
        set odcml::check::temperatures [list $temperature]
        set odcml::check::corners [list $corner]
        odcml::check::headroom odcml_buf_1 $description
    } finally {
        lassign $saved odcml::check::supply odcml::check::temperatures odcml::check::corners
    }
}

foreach figure [figures_at $description $corner $vcc $temperature] {
    if {[dict get $figure device] eq "Q3" && [dict get $figure quantity] eq "Vce"} {
        set checked [dict get $figure value]
    }
}

# Deck
# The loads and the emitter resistor are ideal, since only the HBT Vbe enters
# the figure. VB is the check's own value, so the tail current follows from it.
proc deck {} {
    global corner vcc temperature stack nodes
    dict with stack {}
    dict with nodes {}
    set re_ohms [expr {$odcml::template::v_re / $tail_a}]
    join [list \
        "* odcml_buf_1 stack, A high, $corner, $vcc V, $temperature C" \
        ".lib cornerHBT.lib $corner" \
        "Vcc vcc 0 $vcc" \
        "Va a 0 $input_high" \
        "Van a_n 0 $input_low" \
        "Vb vb 0 $vb" \
        "R1 vcc y_n $load_ohms" \
        "R2 vcc y $load_ohms" \
        "XQ1 y_n a tail 0 npn13G2 Nx=$nx" \
        "XQ2 y a_n tail 0 npn13G2 Nx=$nx" \
        "XQ3 tail vb degeneration 0 npn13G2v Nx=$tail_nx le=2.5e-6" \
        "R3 degeneration 0 $re_ohms" \
        ".control" \
        "set num_threads=1" \
        "option temp=$temperature" \
        "op" \
        "echo \"headroom_row \$&v(tail) \$&v(degeneration) \$&v(y_n) \$&v(y)\"" \
        ".endc" \
        ".end"] \n
}

source [file join $root tests ngspice.tcl]

set log [ngspice_run [deck]]
if {![regexp -line {^headroom_row (\S+) (\S+) (\S+) (\S+)\s*$} $log -> v_tail v_degeneration v_y_n v_y]} {
    error "no operating point in the ngspice output:\n$log"
}
set simulated [expr {$v_tail - $v_degeneration}]
puts [format "tail Vce at %s: check %.4f V, ngspice %.4f V (%+.2f %%), tail current %.3f mA, outputs %.4f V and %.4f V" \
    $label $checked $simulated [expr {100 * ($checked - $simulated) / $simulated}] \
    [expr {$v_degeneration / ($odcml::template::v_re / [dict get $stack tail_a]) * 1e3}] $v_y_n $v_y]

test tail-vce {the check's tail Vce is within 5 % of the simulated one} -body {
    expr {abs($checked - $simulated) <= 0.05 * $simulated}
} -result 1

test tail-vce-condition {the check finds its tail figure at the same condition} -body {
    set worst [odcml::check::headroom odcml_buf_1 $description]
    lmap figure $worst {
        expr {[dict get $figure device] eq "Q3" && [dict get $figure quantity] eq "Vce" ? [dict get $figure corner] : [continue]}
    }
} -result [list $label]

# At this condition the bias cell's reference runs above its design current,
# and the check scales the tail with it
test tail-current {the check's VB sets the simulated tail near the bias cell's current} -body {
    set current [expr {$v_degeneration * [dict get $stack tail_a] / $odcml::template::v_re}]
    set expected [expr {[dict get $stack tail_a] * [dict get $nodes scale]}]
    expr {abs($current - $expected) <= 0.05 * $expected}
} -result 1

set failed [expr {$tcltest::numTests(Failed) > 0}]
tcltest::cleanupTests
exit $failed
