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
    list [lindex [split $text \n] 0] [string match "*odcml_bias_1 bias_1_0 (.T(bias_1_0_t), .T_N(bias_1_0_t_n));*" $text]
} -result {{module odcml_block (bias_1_0_t, bias_1_0_t_n);} 1}

test all-cells {every cell of the library is used, the cells with logic copies times and the bias cell as often as they need} -body {
    set text [odcml::block::netlist $all 2]
    set used [lsort -unique [lmap line [instances $text] {lindex $line 0}]]
    set logic [llength [lmap description $all {
        if {![odcml::characterise::logic $description]} continue
        set description
    }]]
    set bias_count [odcml::block::bias_cells $all 2]
    list [expr {$used eq [lsort [odcml::cell_names]]}] [expr {[llength [instances $text]] == 2 * $logic + $bias_count}] \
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
    set broken $buffer
    dict set broken pins A {direction input level L1}
    refusal {odcml::block::netlist [list $broken] 1}
} -result {odcml: block: odcml_buf_1 pin A has no partner}

# Bias cells: as many as the load of the cells with logic needs, its
# current sources counted in 1 mA tails (odcml_buf_1 is 1, odcml_buf_2 2)

proc rated {tails} {
    global bias
    dict replace $bias rated_tails $tails
}

set buffer_2 [odcml::describe odcml_buf_2]
set heavier [dict replace $buffer stack [dict replace [dict get $buffer stack] tail_a 1.01e-3]]

test bias-at-rating {a load of exactly one rating takes one bias cell} -body {
    odcml::block::bias_cells [list [rated 3] $buffer $buffer_2]
} -result 1

test bias-past-rating {a load just past one rating takes two} -body {
    odcml::block::bias_cells [list [rated 3] $heavier $buffer_2]
} -result 2

test bias-order {the count does not hang on the order of the cells} -body {
    list [odcml::block::bias_cells [list $buffer_2 $heavier [rated 3]]] [odcml::block::bias_cells [list $heavier [rated 3] $buffer_2]]
} -result {2 2}

test bias-copies {copies multiply the load: two copies of 3 tails at a rating of 3 take two} -body {
    list [odcml::block::bias_cells [list [rated 3] $buffer $buffer_2] 2] [odcml::block::bias_cells [list [rated 3] $buffer $buffer_2] 3]
} -result {2 3}

test bias-no-load {a bias cell with no load is still placed once} -body {
    odcml::block::bias_cells [list $bias]
} -result 1

test bias-library {one copy of the library needs the rated load over 24, rounded up} -body {
    set load 0.0
    foreach description $all {
        if {[odcml::characterise::logic $description]} {
            set load [expr {$load + [odcml::rails::load_ma $description]}]
        }
    }
    expr {[odcml::block::bias_cells $all] == int(ceil($load / 24.0 - 1e-9))}
} -result 1

test bias-garbled {a rated load that is no whole number of tails fails} -body {
    list [refusal {odcml::block::bias_cells [list [rated many] $buffer]}] [refusal {odcml::block::bias_cells [list [rated 0] $buffer]}]
} -result {{odcml: block: a rated load of 'many' is not a whole number of tails} {odcml: block: a rated load of '0' is not a whole number of tails}}

test bias-unrated {a bias cell that states no rated load fails} -body {
    refusal {odcml::block::bias_cells [list [dict remove $bias rated_tails] $buffer]}
} -result {odcml: block: odcml_bias_1 states no rated load}

test bias-missing {a list with no bias cell, or two kinds, fails} -body {
    list [refusal {odcml::block::bias_cells [list $buffer]}] [refusal {odcml::block::bias_cells [list $bias [rated 12] $buffer]}]
} -result {{odcml: block: the block takes one kind of bias cell, the list has 0} {odcml: block: the block takes one kind of bias cell, the list has 2}}

test bias-netlist {each bias cell of the count is placed with termination ports of its own} -body {
    set text [odcml::block::netlist [list [rated 3] $heavier $buffer_2]]
    list [regexp -all -line {^  odcml_bias_1 } $text] \
        [string match "*odcml_bias_1 bias_1_1 (.T(bias_1_1_t), .T_N(bias_1_1_t_n));*" $text]
} -result {2 1}

# Clocked cells

proc clocked_stand_in {name ports} {
    dict create name $name topology latch parameters {} devices {} storage {kind latch enable CLK data_in D} \
        ports $ports \
        pins {
            D {direction input level L1 pair D_N}
            D_N {direction input level L1 pair D}
            CLK {direction input level L1 pair CLK_N clock 1}
            CLK_N {direction input level L1 pair CLK clock 1}
            Q {direction output level L1 pair Q_N function IQ}
            Q_N {direction output level L1 pair Q function IQN}
            VB {direction input use bias}
            VCC {direction inout use power}
            VEE {direction inout use ground}
        }
}

test clock-ports {clocked cells chain their data and share the clock ports} -body {
    set text [odcml::block::netlist [list $buffer [odcml::describe odcml_latch_1] [odcml::describe odcml_dff_1]] 1]
    list [lindex [split $text \n] 0] \
        [string match "*odcml_dff_1 dff_1_0 (.D(n2), .D_N(n2_n), .CLK(clk), .CLK_N(clk_n), .Q(y), .Q_N(y_n));*" $text] \
        [string match "*odcml_latch_1 latch_1_0 (.D(n1), .D_N(n1_n), .CLK(clk), .CLK_N(clk_n), .Q(n2), .Q_N(n2_n));*" $text]
} -result {{module odcml_block (a, a_n, clk, clk_n, y, y_n);} 1 1}

test clock-first {a clock pair listed before the data pair still leaves the chain to the data} -body {
    set text [odcml::block::netlist [list [clocked_stand_in odcml_lat {CLK CLK_N D D_N Q Q_N VB VCC VEE}]] 1]
    string match "*odcml_lat lat_0 (.D(a), .D_N(a_n), .CLK(clk), .CLK_N(clk_n), .Q(y), .Q_N(y_n));*" $text
} -result 1

# The divider: its only input is the clock, so it joins no chain

set divider [odcml::describe odcml_div2_1]

test divider-ports {the divider takes the clock ports and gives its outputs ports of its own, and the chain runs past it} -body {
    set text [odcml::block::netlist [list $buffer $divider] 1]
    list [lindex [split $text \n] 0] \
        [string match "*odcml_div2_1 div2_1_0 (.CLK(clk), .CLK_N(clk_n), .Q(div2_1_0_q), .Q_N(div2_1_0_q_n));*" $text] \
        [string match "*odcml_buf_1 buf_1_0 (.A(a), .A_N(a_n), .Y(y), .Y_N(y_n));*" $text]
} -result {{module odcml_block (a, a_n, clk, clk_n, y, y_n, div2_1_0_q, div2_1_0_q_n);} 1 1}

test divider-order {the divider listed before or after the other cells gives the same netlist} -body {
    set latch [odcml::describe odcml_latch_1]
    expr {[odcml::block::netlist [list $divider $buffer $latch] 1] eq [odcml::block::netlist [list $buffer $latch $divider] 1]}
} -result 1

test divider-shares-clock {the divider and a latch share one pair of clock ports} -body {
    set text [odcml::block::netlist [list $buffer [odcml::describe odcml_latch_1] $divider] 1]
    list [regexp -all {\.CLK\(clk\)} $text] [regexp -all {input [^;]*clk_n} $text] [lindex [split $text \n] 1]
} -result {2 1 {  input a, a_n, clk, clk_n;}}

test divider-alone {a block of the divider alone has the clock in and its outputs out} -body {
    lindex [split [odcml::block::netlist [list $divider] 1] \n] 0
} -result {module odcml_block (clk, clk_n, div2_1_0_q, div2_1_0_q_n);}

test divider-copies {each copy of the divider has outputs of its own} -body {
    set text [odcml::block::netlist [list $divider] 2]
    list [string match "*div2_1_1 (.CLK(clk), .CLK_N(clk_n), .Q(div2_1_1_q), .Q_N(div2_1_1_q_n));*" $text] \
        [regexp -all -line {^  odcml_div2_1 } $text]
} -result {1 2}

# The library's load with and without the divider: 21.8 tails take one
# bias cell, and with the divider's two 2 mA cores and two 0.5 mA
# followers 26.8 take two

test bias-divider {the divider's 5 tails bring the library without the line receiver odcml_eclbuf_3 past one bias cell's 24} -body {
    set before [lmap description $all {
        if {[dict get $description name] eq "odcml_eclbuf_3"} continue
        set description
    }]
    set without [lmap description $before {
        if {[dict get $description name] eq "odcml_div2_1"} continue
        set description
    }]
    list [format %.1f [odcml::rails::load_ma $divider]] [llength $without] \
        [odcml::block::bias_cells $without] [odcml::block::bias_cells $before] [odcml::block::bias_cells $all]
} -result {5.0 9 1 2 2}

# npn13G2V emitters of the committed block against the kit's recommended
# 800 a chip. signoff's abutment array of every pair in every flip holds
# more than that, so this stands in for that rule on a real block.

test emitters-block {the committed block holds far fewer npn13G2V emitters than 800} -body {
    set channel [open [file join $root block odcml_block.v]]
    set text [read $channel]
    close $channel
    set count [odcml::block::emitters $text npn13G2v]
    list [expr {$count > 10 && $count < 100}] [odcml::block::emitter_check $count 800]
} -match glob -result {1 *}

test emitters-limit {800 emitters pass and 801 are refused} -body {
    list [odcml::block::emitter_check 800 800] [refusal {odcml::block::emitter_check 801 800}]
} -result {800 {odcml: block: 801 npn13G2V emitters, over the 800 a chip may hold}}

test emitters-count {each instance adds its cell's emitters, Nx each} -body {
    set one [odcml::block::emitters "  odcml_buf_2 b (.A(a));" npn13G2v]
    set two [odcml::block::emitters "  odcml_buf_2 b (.A(a));\n  odcml_buf_2 c (.A(a));" npn13G2v]
    list $one $two
} -result {2 4}

test emitters-unknown {an instance of a cell with no description fails} -body {
    refusal {odcml::block::emitters "  odcml_nokit_1 b (.A(a));" npn13G2v}
} -result {odcml: block: instance of odcml_nokit_1, which has no description}

test emitters-empty {a netlist with no instance fails} -body {
    refusal {odcml::block::emitters "module x ();\nendmodule" npn13G2v}
} -result {odcml: block: the netlist has no instance of an odcml cell}

cleanupTests
