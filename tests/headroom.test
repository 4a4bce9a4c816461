# Headroom bench post-processing and one tail's Vce against a hand figure.
# Run from the project root after make: tclsh tests/headroom.test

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

proc line {device model vce vbc reverse} {
    format "headroom %s %s cell vce %s vbc %s vbe_reverse %s" $device $model $vce $vbc $reverse
}

proc record {device model vce vbc reverse} {
    dict create device $device model $model cell cell vce $vce vbc $vbc vbe_reverse $reverse
}

# Parsing

test parse-good {records come back with their numbers} -body {
    set log [join [list "Circuit: x" [line x.Q1 npn13G2 0.9 0.3 -0.5] [line x.Q3 npn13G2v 1.9 -1.0 -0.7]] \n]
    lmap record [odcml::headroom::parse $log {x.Q1 x.Q3}] {dict get $record vce}
} -result {0.9 1.9}

test parse-missing {a device of the chain with no line fails} -body {
    refusal {odcml::headroom::parse [line x.Q1 npn13G2 0.9 0.3 -0.5] {x.Q1 x.Q2}}
} -result {odcml: headroom: no figures for x.Q2}

test parse-garbled {a line that does not read fails} -body {
    refusal {odcml::headroom::parse "headroom x.Q1 npn13G2 cell vce 0.9 vbc" {x.Q1}}
} -result {odcml: headroom: cannot read the line 'headroom x.Q1 npn13G2 cell vce 0.9 vbc'}

test parse-nan {a value that is no number fails} -body {
    refusal {odcml::headroom::parse [line x.Q1 npn13G2 nan 0.3 -0.5] {x.Q1}}
} -match glob -result {odcml: headroom: x.Q1 has no number in *}

test parse-twice {a device reported twice fails} -body {
    set log [join [list [line x.Q1 npn13G2 0.9 0.3 -0.5] [line x.Q1 npn13G2 0.8 0.3 -0.5]] \n]
    refusal {odcml::headroom::parse $log {x.Q1}}
} -result {odcml: headroom: x.Q1 is reported twice}

test parse-heating-missing {a device with no temperature rise fails} -body {
    refusal {odcml::headroom::parse_heating "heating x.Q1 npn13G2 cell rise 6.2" {x.Q1 x.Q3}}
} -result {odcml: headroom: no temperature rise for x.Q3}

# Worst of each figure, in either order, each over its own device kind

proc worst_devices {records} {
    dict map {figure chosen} [odcml::headroom::worst $records] {dict get $chosen device}
}

set pair_high [record a.Q1 npn13G2 0.95 0.40 -0.4]
set pair_low [record b.Q1 npn13G2 0.90 0.30 -0.5]
set tail_high [record a.Q3 npn13G2v 2.0 -1.0 -0.7]
set tail_low [record b.Q3 npn13G2v 1.9 -0.9 -0.8]

test worst-first {the greatest wins when it comes first} -body {
    worst_devices [list $pair_high $pair_low $tail_high $tail_low]
} -result {vce_max_npn13g2_mv a.Q1 vce_max_npn13g2v_mv a.Q3 vbc_max_mv a.Q1 vbe_reverse_max_mv a.Q1}

test worst-last {the greatest wins when it comes last} -body {
    worst_devices [list $tail_low $tail_high $pair_low $pair_high]
} -result {vce_max_npn13g2_mv a.Q1 vce_max_npn13g2v_mv a.Q3 vbc_max_mv a.Q1 vbe_reverse_max_mv a.Q1}

test worst-kind {an npn13G2v at 2.0 V does not set the npn13G2 Vce} -body {
    dict get [odcml::headroom::worst [list $pair_low $tail_high]] vce_max_npn13g2_mv value
} -result 0.90

test worst-empty {no device of a kind fails} -body {
    refusal {odcml::headroom::worst [list $pair_low]}
} -result {odcml: headroom: no device for vce_max_npn13g2v_mv}

test report-units {figures are printed in mV with the device behind each} -body {
    lrange [split [odcml::headroom::report [odcml::headroom::worst [list $pair_high $tail_high]]] \n] 0 4
} -result {{vce_max_npn13g2_mv = 950.0} {vce_max_npn13g2v_mv = 2000.0} {vbc_max_mv = 400.0} {vbe_reverse_max_mv = -400.0} {vce_max_npn13g2_mv is set by a.Q1 in cell}}

# The limits of the process specification, just inside and just past

proc judged {pair tail} {
    lmap entry [odcml::headroom::judge [odcml::headroom::worst [list $pair $tail]]] {lindex $entry 0}
}

test judge-inside {every figure at its limit passes} -body {
    judged [record p npn13G2 1.6 0.5 1.0] [record t npn13G2v 2.2 0.5 1.0]
} -result {}

test judge-vce-npn13g2 {an npn13G2 1 mV past 1.6 V fails} -body {
    judged [record p npn13G2 1.601 0.3 -0.5] [record t npn13G2v 2.0 -1.0 -0.7]
} -result vce_max_npn13g2_mv

test judge-vce-npn13g2v {an npn13G2v 1 mV past 2.2 V fails} -body {
    judged [record p npn13G2 0.9 0.3 -0.5] [record t npn13G2v 2.201 -1.0 -0.7]
} -result vce_max_npn13g2v_mv

test judge-vbc {Vbc 1 mV past 0.5 V fails} -body {
    judged [record p npn13G2 0.9 0.501 -0.5] [record t npn13G2v 2.0 -1.0 -0.7]
} -result vbc_max_mv

test judge-reverse {a reverse Vbe 1 mV past 1.0 V fails} -body {
    judged [record p npn13G2 0.9 0.3 -0.5] [record t npn13G2v 2.0 -1.0 1.001]
} -result vbe_reverse_max_mv

# The tail of odcml_buf_1 at the typical model, 2.94 V and 0 C with A high:
# its collector sits one Vbe of the on pair device below VCC, its emitter at
# the tail current times Re. The current comes from the bias cell's solved
# loop, and both Vbe from the generator's table.
set sections {cornerMOSlv mos_tt cornerMOShv mos_tt cornerRES res_typ cornerCAP cap_typ cornerHBT hbt_typ cornerDIO dio_tt}
set netlists [lmap name [odcml::cell_names] {file join build extracted $name.spice}]
set folder [file join [tcltest::temporaryDirectory] odcml_headroom]
lassign [odcml::headroom::run_own $sections 2.94 0 benches/headroom.sp $netlists $folder] records rises
file delete -force $folder

test hand-tail-vce {the tail's Vce of odcml_buf_1 is VCC - Vbe - I x Re within 3 per cent} -body {
    set bias [odcml::describe odcml_bias_1]
    set current [dict get [odcml::bias::solve [dict get $bias stack] hbt_typ 2.94 0] current]
    set hand [expr {2.94 - [odcml::check::vbe npn13G2 hbt_typ 0 $current] - $current * 150.0}]
    set simulated [dict get [lsearch -inline -index 1 $records xc1.Q3] vce]
    list [format %.2f $hand] [expr {abs($simulated - $hand) / $hand < 0.03}]
} -result {1.88 1}

# The chain across levels, with stand-in descriptions of a ZGL pair and an
# ECL buffer (pins only; no devices)

proc stand_in {name topology in out {parameters {}}} {
    lassign $in a a_n level_in
    lassign $out y y_n level_out
    dict create name $name topology $topology parameters $parameters devices {} \
        ports [list $a $a_n $y $y_n VB VCC VEE] \
        pins [dict create \
            $a [dict create direction input level $level_in pair $a_n] \
            $a_n [dict create direction input level $level_in pair $a] \
            $y [dict create direction output level $level_out pair $y_n function $a] \
            $y_n [dict create direction output level $level_out pair $y function !$a] \
            VB {direction input use bias} VCC {direction inout use power} VEE {direction inout use ground}]
}

set bias [odcml::describe odcml_bias_1]
set buffer [odcml::describe odcml_buf_1]
set driver [stand_in drv zgl_driver {A A_N L1} {Z Z_N line} {line_ohm 60}]
set receiver [stand_in rcv zgl_receiver {Z Z_N line} {Y Y_N L1}]
set ecl [stand_in ecl ecl_buffer {A A_N L2} {Y Y_N L2}]

proc chain {descriptions} {
    lmap entry [odcml::headroom::instances $descriptions] {
        lassign $entry instance description connections
        if {$description eq ""} {
            list $instance [llength $connections]
        } else {
            list $instance [dict get $description name] [lrange $connections 0 1]
        }
    }
}

test chain-levels {the driver reaches its receiver over the line, and the ECL buffer comes after a level shift} -body {
    chain [list $bias $ecl $buffer $driver $receiver]
} -result {{xbias odcml_bias_1 {0 0}} {xc1 odcml_buf_1 {a0 a0_n}} {xc2 drv {y1 y_n1}} {rline3 2} {xc3 rcv {z2_far z_n2_far}} {xshift4 4} {xc4 ecl {y3_l2 y_n3_l2}}}

test chain-line-resistance {the line carries the driver's rated resistance} -body {
    set entry [lsearch -inline -index 0 [odcml::headroom::instances [list $bias $driver $receiver]] rline2]
    lindex $entry 2
} -result {{rline2_p z1 z1_far 60} {rline2_n z_n1 z_n1_far 60}}

test chain-no-receiver {a ZGL driver with no receiver after it fails} -body {
    refusal {odcml::headroom::instances [list $bias $buffer $driver]}
} -result {odcml: headroom: the line from the ZGL driver reaches no receiver}

test chain-receiver-alone {a receiver with no driver fails} -body {
    refusal {odcml::headroom::instances [list $bias $receiver]}
} -result {odcml: headroom: rcv takes line, and nothing in the chain makes it from L1}

test chain-l2-to-line {a line input after an L2 output fails} -body {
    refusal {odcml::headroom::instances [list $bias $ecl $receiver]}
} -result {odcml: headroom: rcv takes line, and nothing in the chain makes it from L2}

cleanupTests
