# ECL buffer parameters and headroom. Run from the project root: tclsh tests/ecl_buffer.test

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odcml

proc ecl {args} {
    dict merge {nx 1 tail_ma 1.0 load rppd swing 0.3 follower_ma 1.0} $args
}

# The error message, or "accepted"
proc refusal {parameters} {
    if {[catch {odcml::check::parameters ecl_test ecl_buffer $parameters} message]} {
        return $message
    }
    return accepted
}

proc headroom_refusal {description} {
    if {[catch {odcml::check::headroom ecl_test $description} message]} {
        return $message
    }
    return accepted
}

proc stack_of {description args} {
    dict set description stack [dict merge [dict get $description stack] $args]
}

proc without {description name} {
    dict set description devices [lmap device [dict get $description devices] {
        expr {[dict get $device name] eq $name ? [continue] : $device}
    }]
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

set eclbuf_1 [odcml::describe odcml_eclbuf_1]

# Library cell

test library-cell {odcml_eclbuf_1 is accepted as described} -body {
    refusal [ecl]
} -result accepted

test parameters-returned {the checked dict comes back in order} -body {
    odcml::check::parameters ecl_test ecl_buffer {follower_ma 1.0 swing 0.3 load rppd tail_ma 1.0 nx 1}
} -result {nx 1 tail_ma 1.0 load rppd swing 0.3 follower_ma 1.0}

# Pair size

test nx-10 {nx 10 is the top of the model range} -body {
    refusal [ecl nx 10]
} -result accepted

test nx-11 {nx 11 is refused} -body {
    refusal [ecl nx 11]
} -match glob -result {odcml: ecl_test: parameter nx = '11' *1 to 10*}

test nx-0 {nx 0 is refused} -body {
    refusal [ecl nx 0]
} -match glob -result {odcml: ecl_test: parameter nx = '0' *}

test nx-fraction {nx must be an integer} -body {
    refusal [ecl nx 2.5]
} -match glob -result {odcml: ecl_test: parameter nx = '2.5' must be an integer*}

# Tail and follower currents

test tail-icmax {3.5 mA per Nx passes} -body {
    refusal [ecl tail_ma 3.5]
} -result accepted

test tail-over-icmax {3.6 mA per Nx is refused} -body {
    refusal [ecl tail_ma 3.6]
} -match glob -result {odcml: ecl_test: parameter tail_ma = 3.6 mA is over the specification's ICMAX of 3.5 mA per Nx*}

test tail-nx-4 {5 mA is the most an Nx 4 npn13G2v tail carries} -body {
    refusal [ecl nx 2 tail_ma 5.0]
} -result accepted

test tail-nx-5 {a tail needing an Nx 5 npn13G2v is refused} -body {
    refusal [ecl nx 2 tail_ma 5.1]
} -match glob -result {odcml: ecl_test: parameter tail_ma = 5.1 mA is over the 5 mA an npn13G2v tail carries*}

test tail-not-positive {zero and negative tails are refused} -body {
    list [refusal [ecl tail_ma 0]] [refusal [ecl tail_ma -1.0]]
} -match glob -result {{*parameter tail_ma = '0' must be a positive number*} {*parameter tail_ma = '-1.0' must be a positive number*}}

test tail-garbled {a tail that is no number is refused} -body {
    list [refusal [ecl tail_ma 1mA]] [refusal [ecl tail_ma NaN]] [refusal [ecl tail_ma {}]]
} -match glob -result {{odcml: ecl_test: parameter tail_ma = '1mA' *} {odcml: ecl_test: parameter tail_ma = 'NaN' *} {odcml: ecl_test: parameter tail_ma = '' *}}

test follower-icmax {a 3.5 mA follower per Nx passes} -body {
    refusal [ecl follower_ma 3.5]
} -result accepted

test follower-over-icmax {a 3.6 mA follower per Nx is refused} -body {
    refusal [ecl follower_ma 3.6]
} -match glob -result {odcml: ecl_test: parameter follower_ma = 3.6 mA is over the specification's ICMAX of 3.5 mA per Nx*}

# Both followers' current drops 0.15 V in R6, which at 3.8 mA is too short
# to draw, before the pull-down's own limit of 5 mA
test follower-cascode-base {3.75 mA gives a drawable R6 of 20 ohm, 3.8 mA is refused} -body {
    list [refusal [ecl nx 2 follower_ma 3.75]] [refusal [ecl nx 2 follower_ma 3.8]]
} -result {accepted {odcml: ecl_test: parameter follower_ma = 3.8: cascode base resistor load rppd of 19.7 ohm is too low to draw}}

test follower-nx-5 {a follower current needing an Nx 5 pull-down is refused} -body {
    refusal [ecl nx 2 follower_ma 5.1]
} -match glob -result {odcml: ecl_test: parameter follower_ma = 5.1 mA is over the 5 mA an npn13G2v pull-down carries*}

test follower-not-positive {zero and negative follower currents are refused} -body {
    list [refusal [ecl follower_ma 0]] [refusal [ecl follower_ma -1.0]]
} -match glob -result {{*parameter follower_ma = '0' must be a positive number*} {*parameter follower_ma = '-1.0' must be a positive number*}}

test follower-garbled {a follower current that is no number is refused} -body {
    list [refusal [ecl follower_ma 1mA]] [refusal [ecl follower_ma Inf]]
} -match glob -result {{odcml: ecl_test: parameter follower_ma = '1mA' *} {odcml: ecl_test: parameter follower_ma = 'Inf' *}}

# 0.0195 mA needs 7.69 kohm, which fits in eight rppd segments of 1.6 um;
# 0.019 mA needs 7.89 kohm, which does not
test follower-resistor-fits {the pull-down's emitter resistor at 0.0195 mA fits the height} -body {
    refusal [ecl follower_ma 0.0195]
} -result accepted

test follower-resistor-too-long {the pull-down's emitter resistor at 0.019 mA does not fit} -body {
    refusal [ecl follower_ma 0.019]
} -match glob -result {odcml: ecl_test: parameter follower_ma = 0.019: pull-down emitter resistor *does not fit the cell height*}

# Load

test load-kinds {both load kinds are known} -body {
    list [refusal [ecl load rppd]] [refusal [ecl load rsil swing 0.15]]
} -result {accepted accepted}

test load-unknown {an unknown load kind is refused} -body {
    refusal [ecl load rhigh]
} -match glob -result {odcml: ecl_test: parameter load = 'rhigh' is not a load kind*}

test load-too-long {a load that does not fit the height is refused} -body {
    refusal [ecl load rsil swing 0.4]
} -match glob -result {odcml: ecl_test: parameter load = rsil *does not fit the cell height*}

# Swing

test swing-at-vbc-limit {swing 0.5 V puts the on cascode's Vbc at the limit and passes} -body {
    refusal [ecl swing 0.5]
} -result accepted

test swing-over-vbc-limit {swing 0.65 V, less the 0.15 V base drop, is the most the on cascode takes; 0.66 V is refused} -body {
    list [refusal [ecl swing 0.65]] [refusal [ecl swing 0.66]]
} -result {accepted {odcml: ecl_test: parameter swing = 0.66 V puts Vbc of the on cascode npn13G2 at 0.51 V, over the specification's 0.5 V}}

test swing-minimum {swing 0.15 V passes} -body {
    refusal [ecl swing 0.15]
} -result accepted

test swing-too-small {swing 0.14 V does not switch the pair} -body {
    refusal [ecl swing 0.14]
} -match glob -result {odcml: ecl_test: parameter swing = 0.14 V is below 0.15 V*}

test swing-garbled {a swing that is no number is refused} -body {
    refusal [ecl swing 300mV]
} -match glob -result {odcml: ecl_test: parameter swing = '300mV' *}

# Parameter names

test parameter-missing {a missing follower current is refused} -body {
    refusal [dict remove [ecl] follower_ma]
} -result {odcml: ecl_test: parameter follower_ma is missing}

test parameter-unknown {an unknown parameter is refused} -body {
    refusal [ecl gain 3]
} -match glob -result {odcml: ecl_test: unknown parameter 'gain' *}

test parameter-garbled {an odd parameter list is refused} -body {
    refusal {nx 1 tail_ma 1.0 load rppd swing 0.3 follower_ma}
} -result {odcml: ecl_test: parameters must be name and value pairs}

test parameter-twice {a description that gives follower_ma twice is refused} -body {
    catch {odcml::cell odcml_eclbuf_test ecl_buffer {nx 1 tail_ma 1.0 follower_ma 1.0 load rppd swing 0.3 follower_ma 2.0}} message
    set message
} -result {odcml: odcml_eclbuf_test: parameter follower_ma is given twice}

# Headroom of the library cell

test headroom-eclbuf-1 {odcml_eclbuf_1 passes, with the pull-downs' Vce its worst npn13G2v figure} -body {
    set figures [odcml::check::headroom odcml_eclbuf_1 $eclbuf_1]
    set pulldown [find_figure $figures Q7 Vce]
    set tail [find_figure $figures Q9 Vce]
    list [llength $figures] [dict get $pulldown corner] [dict get $pulldown limit] \
        [expr {[dict get $pulldown value] > [dict get $tail value]}] \
        [expr {[dict get $pulldown value] > 1.9 && [dict get $pulldown value] < 2.1}]
} -result {27 {hbt_bcs, 2.94 V, 125 C} 2.2 1 1}

# With the base at VCC the pair's collectors sit a Vbe under VCC, and with
# the inputs at L2 the pair's Vbc is the difference of two Vbe at one current
test headroom-pair-vbc {the pair's Vbc is about the cascode base drop and its Vce under two Vbe} -body {
    set figures [odcml::check::headroom odcml_eclbuf_1 $eclbuf_1]
    set vbc [dict get [find_figure $figures Q1 Vbc] value]
    list [expr {$vbc > 0.15 && $vbc < 0.25}] \
        [expr {[dict get [find_figure $figures Q1 Vce] value] < 1.6}] \
        [expr {[dict get [find_figure $figures Q3 Vce] value] < 1.0}]
} -result {1 1 1}

test headroom-device-order {listing the devices in the other order gives the same figures} -body {
    set swapped $eclbuf_1
    dict set swapped devices [lreverse [dict get $eclbuf_1 devices]]
    expr {[figure_keys [odcml::check::headroom ecl_test $eclbuf_1]] eq [figure_keys [odcml::check::headroom ecl_test $swapped]]}
} -result 1

# The on cascode's Vbc is the swing less the base drop, scaled with the
# bias cell's current, which is highest at the fast model, 2.94 V and 125 C
test headroom-cascode-vbc-limit {a swing that puts the cascode's Vbc at 0.5 V passes, 2 mV more fails} -body {
    set scale [odcml::check::bias_scale hbt_bcs 2.94 125]
    set edge [expr {0.5 / $scale + $odcml::template::ecl_cascode_drop}]
    list [headroom_refusal [stack_of $eclbuf_1 swing [expr {$edge - 0.001}]]] \
        [headroom_refusal [stack_of $eclbuf_1 swing [expr {$edge + 0.001}]]]
} -match glob -result {accepted {odcml: ecl_test: Vbc of Q* (npn13G2) 0.50* V over the specification's 0.5 V at hbt_bcs, 2.94 V, 125 C (2 limits fail)}}

# The inputs' swing is the largest of the library's ECL buffers

proc input_swing_with {swings swing} {
    set saved $odcml::check::ecl_swings
    set odcml::check::ecl_swings $swings
    try {
        odcml::check::ecl_input_swing $swing
    } finally {
        set odcml::check::ecl_swings $saved
    }
}

test input-swing-library {the library's swings are 0.3 and 0.38 V, so every ECL input takes 0.38 V} -body {
    list [odcml::check::ecl_input_swing 0.3] [lsort -unique $odcml::check::ecl_swings]
} -result {0.38 {0.3 0.38}}

test input-swing-order {the largest swing is taken in either order, and a cell's own larger swing wins} -body {
    list [input_swing_with {0.3 0.38} 0.3] [input_swing_with {0.38 0.3} 0.3] [input_swing_with {0.3 0.38} 0.45]
} -result {0.38 0.38 0.45}

test input-swing-garbled {a swing that is no number fails} -body {
    catch {input_swing_with {0.3 wide} 0.3} message
    set message
} -result {an ECL swing of 'wide' V is not a number}

# Garbled descriptions

test headroom-stack-missing {a stack without the follower current fails} -body {
    set description $eclbuf_1
    dict unset description stack follower_a
    headroom_refusal $description
} -result {odcml: ecl_test: stack has no follower_a}

test headroom-stack-garbled {a follower current that is no number fails} -body {
    headroom_refusal [stack_of $eclbuf_1 follower_a 1mA]
} -result {odcml: ecl_test: stack follower_a = '1mA' is not a positive number}

test headroom-no-tail {a stack without its tail fails} -body {
    headroom_refusal [without $eclbuf_1 Q9]
} -result {odcml: ecl_test: an ECL stack needs one npn13G2v tail under two npn13G2, the description has 0}

test headroom-no-cascode {a pair collector without its cascode fails} -body {
    headroom_refusal [without $eclbuf_1 Q3]
} -result {odcml: ecl_test: an ECL stack needs one cascode on net CA, the description has 0}

test headroom-no-pulldown {a follower without its pull-down fails} -body {
    headroom_refusal [without $eclbuf_1 Q8]
} -result {odcml: ecl_test: an ECL stack needs one pull-down on net Y_N, the description has 0}

test headroom-outside-table {a follower current under the Vbe table fails instead of extrapolating} -body {
    headroom_refusal [stack_of $eclbuf_1 follower_a 0.05e-3]
} -match glob -result {odcml: ecl_test: npn13G2 current 0.0* mA per Nx is outside the Vbe table (0.1 to 3 mA)}

# Against ngspice: the whole stack with A high at the pull-downs' worst
# condition. The resistors are ideal, since only the HBTs' Vbe enter the
# figures, and the inputs and VB are the check's own node voltages. The off
# pair device's Vce and the high side pull-down's Vce must each come within
# 5 % of the check's.

set corner hbt_bcs
set vcc 2.94
set temperature 125
set stack [dict get $eclbuf_1 stack]
set nodes [odcml::check::nodes_ecl_buffer $stack $corner $vcc $temperature]
set label [odcml::check::condition_label $corner $vcc $temperature]

# The range is narrowed to the simulated condition, so every figure is taken there.
proc figures_at {description corner vcc temperature} {
    set saved [list $odcml::check::supply $odcml::check::temperatures $odcml::check::corners]
    try {
        set odcml::check::supply [list $vcc]
        set odcml::check::temperatures [list $temperature]
        set odcml::check::corners [list $corner]
        odcml::check::headroom odcml_eclbuf_1 $description
    } finally {
        lassign $saved odcml::check::supply odcml::check::temperatures odcml::check::corners
    }
}

set checked [figures_at $eclbuf_1 $corner $vcc $temperature]

proc deck {} {
    global corner vcc temperature stack nodes
    dict with stack {}
    dict with nodes {}
    set re_ohms [expr {$odcml::template::v_re / $tail_a}]
    set pulldown_ohms [expr {$odcml::template::v_re / $follower_a}]
    set drop_ohms [expr {$odcml::template::ecl_cascode_drop / (2 * $follower_a)}]
    join [list \
        "* odcml_eclbuf_1 stack, A high, $corner, $vcc V, $temperature C" \
        ".lib cornerHBT.lib $corner" \
        "Vcc vcc 0 $vcc" \
        "Va a 0 $input_high" \
        "Van a_n 0 $input_low" \
        "Vb vb 0 $vb" \
        "R1 vcc x_n $load_ohms" \
        "R2 vcc x $load_ohms" \
        "XQ1 ca a tail 0 npn13G2 Nx=$nx" \
        "XQ2 cb a_n tail 0 npn13G2 Nx=$nx" \
        "R6 vcc cascode_base $drop_ohms" \
        "XQ3 x_n cascode_base ca 0 npn13G2 Nx=$nx" \
        "XQ4 x cascode_base cb 0 npn13G2 Nx=$nx" \
        "XQ5 cascode_base x y 0 npn13G2 Nx=$nx" \
        "XQ6 cascode_base x_n y_n 0 npn13G2 Nx=$nx" \
        "XQ7 y vb pulldown 0 npn13G2v Nx=$follower_nx le=2.5e-6" \
        "XQ8 y_n vb pulldown_n 0 npn13G2v Nx=$follower_nx le=2.5e-6" \
        "XQ9 tail vb degeneration 0 npn13G2v Nx=$tail_nx le=2.5e-6" \
        "R3 pulldown 0 $pulldown_ohms" \
        "R4 pulldown_n 0 $pulldown_ohms" \
        "R5 degeneration 0 $re_ohms" \
        ".control" \
        "set num_threads=1" \
        "option temp=$temperature" \
        "op" \
        "echo \"ecl_row \$&v(cb) \$&v(tail) \$&v(y) \$&v(pulldown) \$&v(ca)\"" \
        ".endc" \
        ".end"] \n
}

source [file join $root tests ngspice.tcl]

set log [ngspice_run [deck]]
if {![regexp -line {^ecl_row (\S+) (\S+) (\S+) (\S+) (\S+)\s*$} $log -> v_cb v_tail v_y v_pulldown v_ca]} {
    error "no operating point in the ngspice output:\n$log"
}
set pair_simulated [expr {$v_cb - $v_tail}]
set pulldown_simulated [expr {$v_y - $v_pulldown}]
set pair_checked [dict get [find_figure $checked Q2 Vce] value]
set pulldown_checked [dict get [find_figure $checked Q7 Vce] value]
puts [format "at %s: off pair Vce check %.4f V, ngspice %.4f V (%+.2f %%); pull-down Vce check %.4f V, ngspice %.4f V (%+.2f %%); cascode emitters %.4f V and %.4f V" \
    $label $pair_checked $pair_simulated [expr {100 * ($pair_checked - $pair_simulated) / $pair_simulated}] \
    $pulldown_checked $pulldown_simulated [expr {100 * ($pulldown_checked - $pulldown_simulated) / $pulldown_simulated}] \
    $v_ca $v_cb]

test sim-pair-vce {the check's off pair Vce is within 5 % of the simulated one} -body {
    expr {abs($pair_checked - $pair_simulated) <= 0.05 * $pair_simulated}
} -result 1

test sim-pulldown-vce {the check's pull-down Vce is within 5 % of the simulated one} -body {
    expr {abs($pulldown_checked - $pulldown_simulated) <= 0.05 * $pulldown_simulated}
} -result 1

test sim-pulldown-condition {the check finds its pull-down figure at the simulated condition} -body {
    dict get [find_figure [odcml::check::headroom odcml_eclbuf_1 $eclbuf_1] Q7 Vce] corner
} -result $label

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
