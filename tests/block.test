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

test all-cells {every cell of the library is used, the cells with logic copies times} -body {
    set text [odcml::block::netlist $all 2]
    set used [lsort -unique [lmap line [instances $text] {lindex $line 0}]]
    set logic [llength [lmap description $all {
        if {![odcml::characterise::logic $description]} continue
        set description
    }]]
    list [expr {$used eq [lsort [odcml::cell_names]]}] [expr {[llength [instances $text]] == 2 * $logic + [llength $all] - $logic}] \
        [string match "*buf_1_0 (.A(a), .A_N(a_n), .Y(n1), .Y_N(n1_n));*" $text] \
        [string match "*buf_2_0 (.A(n1), .A_N(n1_n), .Y(n2), .Y_N(n2_n));*" $text]
} -result {1 1 1 1}

# Chains across levels, with stand-in descriptions (pins only)

proc stand_in {name topology in out} {
    lassign $in a a_n level_in
    lassign $out y y_n level_out
    dict create name $name topology $topology parameters {} devices {} \
        ports [list $a $a_n $y $y_n VB VCC VEE] \
        pins [dict create \
            $a [dict create direction input level $level_in pair $a_n] \
            $a_n [dict create direction input level $level_in pair $a] \
            $y [dict create direction output level $level_out pair $y_n function $a] \
            $y_n [dict create direction output level $level_out pair $y function !$a] \
            VB {direction input use bias} VCC {direction inout use power} VEE {direction inout use ground}]
}

set driver [stand_in odcml_drv zgl_driver {A A_N L1} {Z Z_N line}]
set receiver [stand_in odcml_rcv zgl_receiver {Z Z_N line} {Y Y_N L1}]
set ecl [stand_in odcml_ecl ecl_buffer {A A_N L2} {Y Y_N L2}]

test chain-levels {the line goes from driver to receiver, and the ECL buffers form a chain of their own} -body {
    set text [odcml::block::netlist [list $ecl $buffer $driver $receiver] 2]
    lrange [split $text \n] 0 0
} -result {{module odcml_block (a, a_n, a2, a2_n, y, y_n, y2, y2_n);}}

test chain-line {the driver's line reaches the receiver's Z pins} -body {
    set text [odcml::block::netlist [list $ecl $buffer $driver $receiver] 1]
    list [string match "*odcml_drv drv_0 (.A(n1), .A_N(n1_n), .Z(n2), .Z_N(n2_n));*" $text] \
        [string match "*odcml_rcv rcv_0 (.Z(n2), .Z_N(n2_n), .Y(y), .Y_N(y_n));*" $text] \
        [string match "*odcml_ecl ecl_0 (.A(a2), .A_N(a2_n), .Y(y2), .Y_N(y2_n));*" $text]
} -result {1 1 1}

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

test copies-rating {the cells with logic repeat as often as one bias cell's rating allows} -body {
    set load 0.0
    foreach description $all {
        if {[odcml::characterise::logic $description]} {
            set load [expr {$load + [odcml::rails::load_ma $description]}]
        }
    }
    set copies [odcml::block::copies $all]
    list [expr {$copies * $load <= 24 + 1e-9}] [expr {($copies + 1) * $load > 24}]
} -result {1 1}

test copies-over {a library whose one copy overloads the bias cell fails} -body {
    set heavy [dict set bias rated_tails 2]
    refusal {odcml::block::copies [list $heavy $buffer [odcml::describe odcml_buf_2]]}
} -result {odcml: block: one copy of the cells loads the bias cell with 3.0 tails, over its rated 2}

cleanupTests
