# Rails bench: the row, the network and its figures. Run from the project
# root after make: tclsh tests/rails.test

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

set descriptions [lmap name [odcml::cell_names] {odcml::describe $name}]
set widths [odcml::rails::widths [odcml::cell_names] lef/{cell}.lef]

# The row

test row-tails {the buffers repeat until their tails reach the rated 24} -body {
    set cells [odcml::rails::row $descriptions $widths]
    set tails 0
    foreach cell $cells {
        incr tails [lindex $cell 3]
    }
    list [lindex $cells 0 0] [llength $cells] $tails
} -result {odcml_bias_1 17 24}

test row-no-bias {a row with no bias cell fails} -body {
    refusal {odcml::rails::row [lrange $descriptions 1 end] $widths}
} -result {odcml: rails: the row needs the bias cell and at least one cell with logic}

test widths-no-size {a LEF with no SIZE line fails} -body {
    set path [file join [tcltest::temporaryDirectory] odcml_nosize.lef]
    set out [open $path w]
    puts $out "MACRO odcml_nosize\nEND odcml_nosize"
    close $out
    set pattern [file join [tcltest::temporaryDirectory] "{cell}.lef"]
    set result [refusal {odcml::rails::widths odcml_nosize $pattern}]
    file delete $path
    set result
} -match glob -result {odcml: rails: *odcml_nosize.lef has no SIZE line}

# Parsing

test parse-missing {a node with no voltage fails} -body {
    refusal {odcml::rails::parse "node a 0.1" {a b}}
} -result {odcml: rails: no voltage for node b}

test parse-garbled {a voltage that is no number fails} -body {
    refusal {odcml::rails::parse "node a nan" {a}}
} -result {odcml: rails: node a has no voltage in 'node a nan'}

# Worst density and VEE shift, picked in either order

set voltages {a 0.0 b 0.01 c 0.03 d 0.0}
set low {r1 a b 10.0 1e-3 low}
set high {r2 b c 10.0 1e-3 high}

proc share {worst} {
    list [format %.3f [lindex $worst 0]] [lindex $worst 1]
}

test density-first {the larger share wins when it comes first} -body {
    share [odcml::rails::density [list $high $low] $voltages]
} -result {2.000 high}

test density-last {the larger share wins when it comes last} -body {
    share [odcml::rails::density [list $low $high] $voltages]
} -result {2.000 high}

test density-limit {a current at its limit is a share of 1, just past it more} -body {
    set at [lindex [odcml::rails::density [list {r a b 10.0 1e-3 at}] {a 0.0 b 0.01}] 0]
    set past [lindex [odcml::rails::density [list {r a b 10.0 1e-3 past}] {a 0.0 b 0.01001}] 0]
    list [format %.4f $at] [expr {$past > 1.0}]
} -result {1.0000 1}

test density-empty {no resistors fails} -body {
    refusal {odcml::rails::density {} $voltages}
} -result {odcml: rails: no resistors to judge}

test shift-order {the larger VEE shift from the bias cell wins in either order} -body {
    list [odcml::rails::vee_shift {a b c} $voltages] [odcml::rails::vee_shift {a c b} $voltages]
} -result {{0.03 2} {0.03 1}}

test shift-alone {a row of the bias cell alone fails} -body {
    refusal {odcml::rails::vee_shift {a} $voltages}
} -result {odcml: rails: the row has no cell beside the bias cell}

# Hand figure: eight cells of 5 um, each drawing 1 mA into the VEE rail,
# between straps at 0 and 40 um. The via stacks are made near ideal here,
# so Metal1 and Metal5 act in parallel as r ohm per um under a load of
# j = 0.2 mA per um: the rail rises by j r x (40 - x) / 2, and the cell at
# 22.5 um sits j r (22.5 x 17.5 - 2.5 x 37.5) / 2 above the first cell.
# With the kit's via resistance the stacks dominate and Metal1 is nearly
# one potential, which is why the bench's shifts are small.
dict set odcml::rails::resistance hand [dict merge [dict get $odcml::rails::resistance tt] {via 1e-4}]
test hand-shift {the VEE shift over one strap span is the distributed-load figure within 10 per cent} -body {
    set cells {}
    for {set index 0} {$index < 8} {incr index} {
        lappend cells [list cell [expr {$index * 5.0}] 5.0 1]
    }
    set network [odcml::rails::network vee $cells hand]
    set lines [list "* rail hand check"]
    foreach resistor [dict get $network resistors] {
        lassign $resistor name from to ohms
        lappend lines "r$name $from $to $ohms"
    }
    foreach tap [dict get $network taps] {
        lappend lines "v$tap $tap 0 0"
    }
    set nodes {}
    foreach node [dict get $network cell_nodes] {
        lappend lines "i$node 0 $node 1m"
        lappend nodes $node
    }
    lappend lines ".control" "op"
    foreach node $nodes {
        lappend lines "echo \"node $node \$&v($node)\""
    }
    lappend lines ".endc" ".end"
    set voltages [odcml::rails::parse [exec ngspice -b << [join $lines \n] 2>@1] $nodes]
    set simulated [expr {[dict get $voltages [lindex $nodes 4]] - [dict get $voltages [lindex $nodes 0]]}]
    set sheet1 [dict get $odcml::rails::resistance tt metal1]
    set sheet5 [dict get $odcml::rails::resistance tt metal5]
    set r [expr {1.0 / (3.0 / $sheet1 + 3.0 / $sheet5)}]
    set hand [expr {0.2e-3 * $r * (22.5 * 17.5 - 2.5 * 37.5) / 2.0}]
    list [format %.3f [expr {$hand * 1000}]] [expr {abs($simulated - $hand) / $hand < 0.10}]
} -result {0.489 1}

cleanupTests
