# ZGL driver: parameter refusals, the headroom model and its line limit, the
# via sizing of its current paths, and the pair's Vbc against an ngspice
# operating point. Run from the project root: tclsh tests/zgl_driver.test

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odcml

proc driver {args} {
    dict merge {nx 2 tail_ma 2.0 follower_ma 0.5 line_ohm 60} $args
}

# The error message, or "accepted"
proc refusal {parameters} {
    if {[catch {odcml::check::parameters drv_test zgl_driver $parameters} message]} {
        return $message
    }
    return accepted
}

proc headroom_refusal {description} {
    if {[catch {odcml::check::headroom drv_test $description} message]} {
        return $message
    }
    return accepted
}

proc stack_of {description args} {
    dict set description stack [dict merge [dict get $description stack] $args]
}

proc find_figure {figures device quantity} {
    foreach figure $figures {
        if {[dict get $figure device] eq $device && [dict get $figure quantity] eq $quantity} {
            return $figure
        }
    }
    error "no $quantity figure for $device"
}

proc figure_keys {figures} {
    lsort [lmap figure $figures {
        list [dict get $figure device] [dict get $figure quantity] [format %.4f [dict get $figure value]] [dict get $figure corner]
    }]
}

set driver_1 [odcml::describe odcml_zgldrv_1]

# Pair size

test nx-10 {nx 10 is the top of the model range} -body {
    refusal [driver nx 10]
} -result accepted

test nx-11 {nx 11 is refused} -body {
    refusal [driver nx 11]
} -match glob -result {odcml: drv_test: parameter nx = '11' must be an integer from 1 to 10*}

test nx-0 {nx 0 is refused} -body {
    refusal [driver nx 0 tail_ma 1.0]
} -match glob -result {odcml: drv_test: parameter nx = '0' *}

test nx-fraction {nx must be an integer} -body {
    refusal [driver nx 1.5]
} -match glob -result {odcml: drv_test: parameter nx = '1.5' must be an integer*}

# Tail current

test tail-icmax {3.5 mA at nx 1 passes, 3.51 mA is over ICMAX} -body {
    list [refusal [driver nx 1 tail_ma 3.5]] [refusal [driver nx 1 tail_ma 3.51]]
} -result {accepted {odcml: drv_test: parameter tail_ma = 3.51 mA is over the specification's ICMAX of 3.5 mA per Nx (3.5 mA for the pair at Nx 1)}}

test tail-rating {5 mA is the most an Nx 4 npn13G2v tail carries, 5.01 mA is refused} -body {
    list [refusal [driver tail_ma 5.0]] [refusal [driver tail_ma 5.01]]
} -match glob -result {accepted {odcml: drv_test: parameter tail_ma = 5.01 mA is over the 5 mA an npn13G2v carries*}}

test tail-not-positive {zero and negative tails are refused} -body {
    list [refusal [driver tail_ma 0]] [refusal [driver tail_ma -2.0]]
} -result {{odcml: drv_test: parameter tail_ma = '0' must be a positive number of mA} {odcml: drv_test: parameter tail_ma = '-2.0' must be a positive number of mA}}

test tail-garbled {a tail that is no number is refused} -body {
    list [refusal [driver tail_ma 2mA]] [refusal [driver tail_ma NaN]] [refusal [driver tail_ma {}]]
} -match glob -result {{*tail_ma = '2mA' must be*} {*tail_ma = 'NaN' must be*} {*tail_ma = '' must be*}}

# Its emitter resistor fits in eight segments down to 19.5 uA
test tail-resistor {a tail whose emitter resistor does not fit is refused} -body {
    list [refusal [driver tail_ma 0.0195]] [refusal [driver tail_ma 0.0194]]
} -match glob -result {accepted {odcml: drv_test: parameter tail_ma = 0.0194: emitter resistor *does not fit the cell height*}}

# Follower current

test follower-icmax {3.5 mA through a follower of Nx 1 passes, 3.51 mA is over ICMAX} -body {
    list [refusal [driver follower_ma 3.5]] [refusal [driver follower_ma 3.51]]
} -result {accepted {odcml: drv_test: parameter follower_ma = 3.51 mA is over the specification's ICMAX of 3.5 mA per Nx (3.5 mA for the follower at Nx 1)}}

test follower-rating {the pull-down's npn13G2v rating is named from 5.01 mA, ICMAX below it} -body {
    list [refusal [driver follower_ma 5.0]] [refusal [driver follower_ma 5.01]]
} -match glob -result {{*follower_ma = 5 mA is over the specification's ICMAX*} {*follower_ma = 5.01 mA is over the 5 mA an npn13G2v carries*}}

test follower-not-positive {zero and negative follower currents are refused} -body {
    list [refusal [driver follower_ma 0]] [refusal [driver follower_ma -0.5]]
} -match glob -result {{*follower_ma = '0' must be a positive number of mA} {*follower_ma = '-0.5' must be a positive number of mA}}

test follower-garbled {a follower current that is no number is refused} -body {
    refusal [driver follower_ma half]
} -result {odcml: drv_test: parameter follower_ma = 'half' must be a positive number of mA}

test follower-resistor {a pull-down whose emitter resistor does not fit is refused} -body {
    list [refusal [driver follower_ma 0.0195]] [refusal [driver follower_ma 0.0194]]
} -match glob -result {accepted {odcml: drv_test: parameter follower_ma = 0.0194: emitter resistor *does not fit the cell height*}}

# Line

test line-positive {any positive line resistance passes the parameter check} -body {
    list [refusal [driver line_ohm 0.001]] [refusal [driver line_ohm 1000]]
} -result {accepted accepted}

test line-not-positive {zero and negative line resistances are refused} -body {
    list [refusal [driver line_ohm 0]] [refusal [driver line_ohm -60]]
} -result {{odcml: drv_test: parameter line_ohm = '0' must be a positive number of ohm} {odcml: drv_test: parameter line_ohm = '-60' must be a positive number of ohm}}

test line-garbled {a line resistance that is no number is refused} -body {
    list [refusal [driver line_ohm sixty]] [refusal [driver line_ohm Inf]]
} -match glob -result {{*line_ohm = 'sixty' must be*} {*line_ohm = 'Inf' must be*}}

# Parameter names

test parameter-missing {a missing parameter is refused} -body {
    refusal [dict remove [driver] line_ohm]
} -result {odcml: drv_test: parameter line_ohm is missing}

test parameter-unknown {a parameter of another topology is refused} -body {
    refusal [driver swing 0.3]
} -match glob -result {odcml: drv_test: unknown parameter 'swing' (zgl_driver takes nx, tail_ma, follower_ma, line_ohm)}

test parameter-odd {an odd parameter list is refused} -body {
    refusal {nx 2 tail_ma 2.0 follower_ma 0.5 line_ohm}
} -result {odcml: drv_test: parameters must be name and value pairs}

test parameter-twice {a parameter given twice is refused when the cell is registered} -body {
    catch {odcml::cell drv_twice zgl_driver {nx 2 tail_ma 2.0 follower_ma 0.5 line_ohm 60 line_ohm 30}} message
    list $message [dict exists $odcml::registered drv_twice]
} -result {{odcml: drv_twice: parameter line_ohm is given twice} 0}

test parameters-returned {the checked dict comes back in the topology's order} -body {
    odcml::check::parameters drv_test zgl_driver {line_ohm 60 follower_ma 0.5 nx 2 tail_ma 2.0}
} -result {nx 2 tail_ma 2.0 follower_ma 0.5 line_ohm 60}

# Headroom

test headroom-cell {odcml_zgldrv_1 passes with every device in the model} -body {
    set figures [odcml::check::headroom odcml_zgldrv_1 $driver_1]
    lsort -unique [lmap figure $figures {dict get $figure device}]
} -result {Q1 Q2 Q3 Q4 Q5 Q6 Q7}

test headroom-roles {devices are found by their nets, whatever their order} -body {
    set swapped $driver_1
    dict set swapped devices [lreverse [dict get $driver_1 devices]]
    list [odcml::check::zgl_driver_roles $driver_1] \
        [expr {[figure_keys [odcml::check::headroom drv_test $driver_1]] eq [figure_keys [odcml::check::headroom drv_test $swapped]]}]
} -result {{followers {Q1 Q2} pulldowns {Q3 Q4} pair {Q5 Q6} tail Q7} 1}

# The line resistance at which the on device's Vbc reaches 0.5 V at the
# worst condition, from the model's nodes. Vbc grows by the tail current
# per ohm, so the edge is found condition by condition.
proc line_edge {stack} {
    set edge Inf
    foreach corner $odcml::check::corners {
        foreach vcc $odcml::check::supply {
            foreach temperature $odcml::check::temperatures {
                set nodes [odcml::check::nodes_zgl_driver [dict replace $stack line_ohm 0.0] $corner $vcc $temperature]
                set vbc [expr {[dict get $nodes follower_high] - [dict get $nodes line_on]}]
                set tail [expr {[dict get $stack tail_a] * [dict get $nodes scale]}]
                set edge [expr {min($edge, ($odcml::check::vbc_max - $vbc) / $tail)}]
            }
        }
    }
    return $edge
}

test headroom-line-edge {a line 0.5 ohm under the Vbc edge passes, 0.5 ohm over it is refused} -body {
    set edge [line_edge [dict get $driver_1 stack]]
    list [expr {$edge > 60}] \
        [headroom_refusal [stack_of $driver_1 line_ohm [expr {$edge - 0.5}]]] \
        [headroom_refusal [stack_of $driver_1 line_ohm [expr {$edge + 0.5}]]]
} -match regexp -result {1 accepted {odcml: drv_test: Vbc of Q[56] \(npn13G2\) 0\.50[0-9] V over the specification's 0\.5 V at hbt_\w+, [0-9.]+ V, [0-9]+ C \(2 limits fail\)}}

test headroom-pair-vbc {the pair's Vbc at 60 ohm stays well under 0.5 V} -body {
    set figure [find_figure [odcml::check::headroom drv_test $driver_1] Q5 Vbc]
    expr {[dict get $figure value] > 0.30 && [dict get $figure value] < 0.40}
} -result 1

# Garbled descriptions

test headroom-stack-key {a stack without its line resistance fails} -body {
    set description $driver_1
    dict unset description stack line_ohm
    headroom_refusal $description
} -result {odcml: drv_test: stack has no line_ohm}

test headroom-stack-garbled {a non-numeric follower current in the stack fails} -body {
    headroom_refusal [stack_of $driver_1 follower_a 0.5mA]
} -result {odcml: drv_test: stack follower_a = '0.5mA' is not a positive number}

test headroom-no-follower {a description without its second follower fails} -body {
    set description $driver_1
    dict set description devices [lrange [dict get $driver_1 devices] 1 end]
    headroom_refusal $description
} -result {odcml: drv_test: a ZGL driver needs two npn13G2 followers on VCC, the description has 1}

test headroom-no-pulldown {a description whose pull-down hangs elsewhere fails} -body {
    set description $driver_1
    set devices [dict get $driver_1 devices]
    lset devices 2 [dict replace [lindex $devices 2] nets {C nokit B VB E FA_degeneration S VEE}]
    dict set description devices $devices
    headroom_refusal $description
} -result {odcml: drv_test: a ZGL driver needs an npn13G2v pull-down on each follower, the description has 1}

test headroom-outside-table {a keep-alive current under the Vbe table fails instead of extrapolating} -body {
    headroom_refusal [stack_of $driver_1 nx 10 tail_a 1.0e-3]
} -match glob -result {odcml: drv_test: npn13G2 current 0.0* mA per Nx is outside the Vbe table (0.1 to 3 mA)}

# Via sizing. Magic cuts 0.19 um squares 0.22 um apart, and 0.29 um apart
# once both sides of the area pass 1.42 um.

test cuts-row {0.60 um holds one cut, 0.61 um two} -body {
    list [odcml::layout::cuts 0.3 0.60] [odcml::layout::cuts 0.3 0.61] [odcml::layout::cuts 0.18 1.0]
} -result {1 2 0}

test cuts-large {the wider spacing starts once both sides pass 1.42 um} -body {
    list [odcml::layout::cuts 1.42 1.45] [odcml::layout::cuts 1.45 1.42] [odcml::layout::cuts 1.45 1.45] [odcml::layout::cuts 1.9 1.455]
} -result {12 12 9 12}

test via-length {a 0.5 um wide via takes a second row past 0.4 mA} -body {
    list [odcml::layout::via_length 0.5 0.4e-3] [odcml::layout::via_length 0.5 0.41e-3] [odcml::layout::via_length 3.6 2.0e-3]
} -result {0.3 0.63 0.3}

test via-length-none {a via too narrow for one cut is refused} -body {
    odcml::layout::via_length 0.18 0.5e-3
} -returnCodes error -result {odcml: no via of 0.18 um width carries 0.50 mA}

test current-via-short {a via with too few cuts for its current stops the build} -body {
    odcml::layout::current_via via1 0 0 0.3 0.3 0.41e-3
} -returnCodes error -result {odcml: the via at (0.00, 0.00) holds 1 cuts, and 0.41 mA needs 2}

test current-via-garbled {a current that is no number stops the build} -body {
    odcml::layout::current_via via1 0 0 0.3 0.3 1mA
} -returnCodes error -result {odcml: via current '1mA' is not a positive number of amperes}

# The headroom model against ngspice. The stack is the cell's, with its
# emitter resistors, and VB is the check's own, so every current follows it.
# The receiver is ideal: a common-base npn13G2 pair of the driver's nx with
# its bases on a source at the ZGL base voltage, collectors on VCC, and a
# keep-alive current source on each emitter. Each wire is a resistor of
# line_ohm. The condition is the one where the model finds the pair's Vbc
# worst, and the model is held to 5 % of the simulated Vbc. The pull-downs
# share the tail's VB at half its current density, so they draw about 16 %
# more than the model's follower current; FA sits about 10 mV lower in
# ngspice and the model's Vbc is the higher one.

source [file join $root tests ngspice.tcl]

proc pair_vbc_deck {description corner vcc temperature} {
    set stack [dict get $description stack]
    set nodes [odcml::check::nodes_zgl_driver $stack $corner $vcc $temperature]
    dict with stack {}
    dict with nodes {}
    set pulldown_nx [dict get [odcml::layout::device $description Q3] parameters Nx]
    set follower_re [expr {$odcml::template::v_re / $follower_a}]
    set tail_re [expr {$odcml::template::v_re / $tail_a}]
    set keepalive [expr {$tail_a * $scale * $odcml::template::zgl_keepalive_share}]
    join [list \
        "* odcml_zgldrv_1 stack, A high, $corner, $vcc V, $temperature C" \
        ".lib cornerHBT.lib $corner" \
        "Vcc vcc 0 $vcc" \
        "Va a 0 $input_high" \
        "Van a_n 0 $input_low" \
        "Vb vb 0 $vb" \
        "XQ1 vcc a fa 0 npn13G2 Nx=1" \
        "XQ2 vcc a_n fa_n 0 npn13G2 Nx=1" \
        "XQ3 fa vb fa_degeneration 0 npn13G2v Nx=$pulldown_nx le=2.5e-6" \
        "XQ4 fa_n vb fa_n_degeneration 0 npn13G2v Nx=$pulldown_nx le=2.5e-6" \
        "R1 fa_degeneration 0 $follower_re" \
        "R2 fa_n_degeneration 0 $follower_re" \
        "XQ5 z_n fa tail 0 npn13G2 Nx=$nx" \
        "XQ6 z fa_n tail 0 npn13G2 Nx=$nx" \
        "XQ7 tail vb degeneration 0 npn13G2v Nx=$tail_nx le=2.5e-6" \
        "R3 degeneration 0 $tail_re" \
        "Rline_n z_n receiver_n $line_ohm" \
        "Rline z receiver $line_ohm" \
        "Vrb receiver_base 0 $receiver_base" \
        "XQ8 vcc receiver_base receiver_n 0 npn13G2 Nx=$nx" \
        "XQ9 vcc receiver_base receiver 0 npn13G2 Nx=$nx" \
        "Ikeep_n receiver_n 0 $keepalive" \
        "Ikeep receiver 0 $keepalive" \
        ".control" \
        "set num_threads=1" \
        "option temp=$temperature" \
        "op" \
        "echo \"zgl_row \$&v(fa) \$&v(z_n) \$&v(tail) \$&v(degeneration)\"" \
        ".endc" \
        ".end"] \n
}

set worst [find_figure [odcml::check::headroom drv_test $driver_1] Q5 Vbc]
lassign [split [dict get $worst corner] ,] corner vcc temperature
set vcc [string trim [string map {V {}} $vcc]]
set temperature [string trim [string map {C {}} $temperature]]
set corner [string trim $corner]
set log [ngspice_run [pair_vbc_deck $driver_1 $corner $vcc $temperature]]
if {![regexp -line {^zgl_row (\S+) (\S+) (\S+) (\S+)\s*$} $log -> v_fa v_z_n v_tail v_degeneration]} {
    error "no operating point in the ngspice output:\n$log"
}
set simulated [expr {$v_fa - $v_z_n}]
set checked [dict get $worst value]
puts [format "pair Vbc at %s: model %.4f V, ngspice %.4f V (%+.1f mV), tail %.3f mA" \
    [dict get $worst corner] $checked $simulated [expr {($checked - $simulated) * 1e3}] \
    [expr {$v_degeneration / ($odcml::template::v_re / [dict get $driver_1 stack tail_a]) * 1e3}]]

test sim-pair-vbc {the model's worst pair Vbc is within 5 % of ngspice at its condition} -body {
    expr {abs($checked - $simulated) <= 0.05 * abs($simulated)}
} -result 1

set failed [expr {$tcltest::numTests(Failed) > 0}]
tcltest::cleanupTests
exit $failed
