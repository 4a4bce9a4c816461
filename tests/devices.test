# Resistor sizing against the kit's resistor models in ngspice
# tclsh tests/devices.test

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odcml
source [file join $root tests ngspice.tcl]

# Ohms of one sized resistor carrying 1 mA at res_typ and 27 C
proc simulated_ohms {kind w l} {
    set log [ngspice_run [join [list \
        "* resistor sizing check" \
        ".lib cornerRES.lib res_typ" \
        "I1 0 top 1m" \
        "X1 top 0 0 $kind w=$w l=$l b=0 m=1" \
        ".control" \
        "set num_threads=1" \
        "option temp=27" \
        "op" \
        "echo \"resistor_row \$&v(top)\"" \
        ".endc" \
        ".end"] \n]]
    if {![regexp -line {^resistor_row (\S+)\s*$} $log -> volts]} {
        error "no operating point in the ngspice output:\n$log"
    }
    expr {$volts / 1e-3}
}

foreach {case kind ohms current} {
    load-rppd rppd 300.0 1.0e-3
    degeneration-rppd rppd 150.0 1.0e-3
    load-rppd-wide rppd 150.0 2.0e-3
    short-rsil rsil 20.0 1.0e-3
} {
    test $case "$ohms ohm of $kind sized for [expr {$current * 1e3}] mA is within 2 % in ngspice" -body {
        lassign [odcml::devices::size_resistor $kind $ohms $current 1.6e-6] w l segments
        set simulated [simulated_ohms $kind $w $l]
        list $segments [expr {abs($simulated - $ohms) <= 0.02 * $ohms}] [format %.0f $simulated]
    } -match glob -result [list 1 1 *]
}

# Ohms of a chain of equal segments carrying the given current, the way the
# layout joins them
proc simulated_chain_ohms {kind w l segments current} {
    set lines [list "* segmented resistor check" ".lib cornerRES.lib res_typ" "I1 0 n0 $current"]
    for {set index 0} {$index < $segments} {incr index} {
        set to [expr {$index == $segments - 1 ? 0 : "n[expr {$index + 1}]"}]
        lappend lines "X$index n$index $to 0 $kind w=$w l=$l b=0 m=1"
    }
    set log [ngspice_run [join [list {*}$lines \
        ".control" \
        "set num_threads=1" \
        "option temp=27" \
        "op" \
        "echo \"resistor_row \$&v(n0)\"" \
        ".endc" \
        ".end"] \n]]
    if {![regexp -line {^resistor_row (\S+)\s*$} $log -> volts]} {
        error "no operating point in the ngspice output:\n$log"
    }
    expr {$volts / $current}
}

test load-rsil-receiver {the receiver's rsil load, as drawn in segments, is within 2 % of its sized value in ngspice} -body {
    set description [odcml::describe odcml_zglrcv_1]
    set stack [dict get $description stack]
    set segments [odcml::layout::resistor_segments $description R1]
    set parameters [dict get [lindex $segments 0] parameters]
    set current [expr {[dict get $stack tail_a] + [dict get $stack keepalive_a]}]
    set simulated [simulated_chain_ohms rsil [dict get $parameters w] [dict get $parameters l] [llength $segments] $current]
    set sized [dict get $stack load_ohms]
    list [llength $segments] [expr {abs($simulated - $sized) <= 0.02 * $sized}] [format %.1f $simulated]
} -match glob -result {4 1 *}

test width-follows-current {twice the current gives at least twice the width} -body {
    set narrow [lindex [odcml::devices::size_resistor rppd 300.0 1.0e-3 1.6e-6] 0]
    set wide [lindex [odcml::devices::size_resistor rppd 150.0 2.0e-3 1.6e-6] 0]
    expr {$wide >= 2 * $narrow - 1e-12}
} -result 1

test unknown-kind {a kind the kit has no model for is refused} -body {
    odcml::devices::size_resistor nokit 300.0 1.0e-3 1.6e-6
} -returnCodes error -match glob -result {unknown load kind 'nokit'*}

test too-long {a load longer than eight segments is refused} -body {
    odcml::devices::size_resistor rsil 300.0 1.0e-3 1.6e-6
} -returnCodes error -match glob -result {*does not fit the cell height*}

test too-low {a resistance under the heads' own resistance is refused} -body {
    odcml::devices::size_resistor rppd 0.5 1.0e-3 1.6e-6
} -returnCodes error -match glob -result {*too low to draw*}

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
