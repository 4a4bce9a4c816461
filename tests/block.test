# Block netlist writer: tclsh tests/block.test

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odcml

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

proc instances {text} {
    regexp -all -inline -line {^  odcml_\S+ \S+} $text
}

set all [lmap name [odcml::cell_names] {odcml::describe $name}]
set buffer [odcml::describe odcml_buf_1]
set bias [odcml::describe odcml_bias_1]

# Cell lists

test one-cell {a single buffer runs from a/a_n to y/y_n} -body {
    set text [odcml::block::netlist [list $buffer] 1]
    list [lindex [split $text \n] 0] [instances $text] \
        [string match "*odcml_buf_1 buf_1_0 (.A(a), .A_N(a_n), .Y(y), .Y_N(y_n));*" $text]
} -result {{module odcml_block (a, a_n, y, y_n);} {{  odcml_buf_1 buf_1_0}} 1}

test one-cell-bias {the bias cell alone gives its termination pins as ports} -body {
    set text [odcml::block::netlist [list $bias] 1]
    list [lindex [split $text \n] 0] [string match "*odcml_bias_1 bias_1 (.T(bias_1_t), .T_N(bias_1_t_n));*" $text]
} -result {{module odcml_block (bias_1_t, bias_1_t_n);} 1}

test all-cells {every cell is used; the chain passes each pair on, true pin to true pin} -body {
    set text [odcml::block::netlist $all 2]
    set used [lsort -unique [lmap line [instances $text] {lindex $line 0}]]
    list $used [llength [instances $text]] \
        [string match "*buf_1_0 (.A(a), .A_N(a_n), .Y(n1), .Y_N(n1_n));*" $text] \
        [string match "*buf_2_0 (.A(n1), .A_N(n1_n), .Y(n2), .Y_N(n2_n));*" $text] \
        [string match "*buf_2_1 (.A(n3), .A_N(n3_n), .Y(y), .Y_N(y_n));*" $text]
} -result {{odcml_bias_1 odcml_buf_1 odcml_buf_2} 5 1 1 1}

test no-supply-pins {supply and bias pins are left to the global connections} -body {
    regexp {\.(VCC|VEE|VB)\(} [odcml::block::netlist $all 1]
} -result 0

test missing-cell {a cell with no description fails and writes nothing} -body {
    set path [file join [tcltest::temporaryDirectory] odcml_block_missing.v]
    set message [refusal {odcml::block::write {odcml_buf_1 odcml_nokit_1} $path}]
    list $message [file exists $path]
} -result {{odcml: no description cells/odcml_nokit_1.tcl} 0}

test no-cells {an empty list fails} -body {
    refusal {odcml::block::netlist {} 1}
} -result {odcml: block: no cells}

test copies-zero {copies below 1 fail} -body {
    refusal {odcml::block::netlist [list $buffer] 0}
} -result {odcml: block: copies must be a whole number of at least 1, not '0'}

test copies-garbled {copies that are no number fail} -body {
    refusal {odcml::block::netlist [list $buffer] two}
} -result {odcml: block: copies must be a whole number of at least 1, not 'two'}

test unpaired-pin {an input with no partner fails} -body {
    set broken [dict set buffer pins A {direction input level L1}]
    refusal {odcml::block::netlist [list $broken] 1}
} -result {odcml: block: odcml_buf_1 pin A has no partner}

cleanupTests
