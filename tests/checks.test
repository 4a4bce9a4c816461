# Parameter and headroom checks. Run from the project root: tclsh tests/checks.test

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odcml

proc buffer {args} {
    dict merge {nx 1 tail_ma 1.0 load rppd swing 0.3} $args
}

# The error message, or "accepted"
proc refusal {parameters} {
    if {[catch {odcml::check::parameters buf_test cml_buffer $parameters} message]} {
        return $message
    }
    return accepted
}

proc headroom_refusal {description} {
    if {[catch {odcml::check::headroom buf_test $description} message]} {
        return $message
    }
    return accepted
}

proc headroom_refusal_message {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

proc headroom_refusal_message {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

proc stack_of {description args} {
    dict set description stack [dict merge [dict get $description stack] $args]
}

proc figure {device quantity value limit} {
    dict create device $device quantity $quantity value $value limit $limit corner "hbt_bcs, 2.94 V, 125 C"
}

proc find_figure {figures device quantity} {
    foreach figure $figures {
        if {[dict get $figure device] eq $device && [dict get $figure quantity] eq $quantity} {
            return $figure
        }
    }
    error "no $quantity figure for $device"
}

proc figure_values {figures} {
    lsort [lmap figure $figures {
        list [dict get $figure device] [dict get $figure quantity] [format %.4f [dict get $figure value]]
    }]
}

proc figure_keys {figures} {
    lsort [lmap figure $figures {
        list [dict get $figure device] [dict get $figure quantity] [format %.4f [dict get $figure value]] [dict get $figure corner]
    }]
}

set buf_1 [odcml::describe odcml_buf_1]

# Pair size

test nx-10 {nx 10 is the top of the model range} -body {
    refusal [buffer nx 10]
} -result accepted

test nx-11 {nx 11 is refused} -body {
    refusal [buffer nx 11]
} -match glob -result {odcml: buf_test: parameter nx = '11' *1 to 10*}

test nx-0 {nx 0 is refused} -body {
    refusal [buffer nx 0]
} -match glob -result {odcml: buf_test: parameter nx *}

test nx-fraction {nx must be an integer} -body {
    refusal [buffer nx 2.5]
} -match glob -result {odcml: buf_test: parameter nx = '2.5' must be an integer*}

# Tail current

test tail-icmax {3.5 mA per Nx passes} -body {
    refusal [buffer tail_ma 3.5]
} -result accepted

test tail-over-icmax {3.6 mA per Nx is refused} -body {
    refusal [buffer tail_ma 3.6]
} -match glob -result {odcml: buf_test: parameter tail_ma = 3.6 mA is over the specification's ICMAX of 3.5 mA per Nx*}

test tail-not-number {a non-numeric tail is refused} -body {
    list [refusal [buffer tail_ma 1mA]] [refusal [buffer tail_ma NaN]] [refusal [buffer tail_ma {}]]
} -match glob -result {{odcml: buf_test: parameter tail_ma = '1mA' *} {odcml: buf_test: parameter tail_ma = 'NaN' *} {odcml: buf_test: parameter tail_ma = '' *}}

test tail-not-positive {zero and negative tails are refused} -body {
    list [refusal [buffer tail_ma 0]] [refusal [buffer tail_ma -1.0]]
} -match glob -result {{*parameter tail_ma = '0' must be a positive number*} {*parameter tail_ma = '-1.0' must be a positive number*}}

test tail-nx-4 {5 mA is the most an Nx 4 npn13G2v carries} -body {
    list [odcml::check::tail_nx 5.0e-3] [refusal [buffer nx 2 tail_ma 5.0]]
} -result {4 accepted}

test tail-nx-5 {a tail needing an Nx 5 npn13G2v is refused} -body {
    list [odcml::check::tail_nx 5.1e-3] [refusal [buffer nx 2 tail_ma 5.1]]
} -match glob -result {5 {odcml: buf_test: parameter tail_ma = 5.1 mA is over the 5 mA an npn13G2v tail carries*}}

# Load

test load-kinds {both load kinds are known} -body {
    list [refusal [buffer load rppd]] [refusal [buffer load rsil swing 0.15]]
} -result {accepted accepted}

test load-unknown {an unknown load kind is refused} -body {
    refusal [buffer load rhigh]
} -match glob -result {odcml: buf_test: parameter load = 'rhigh' is not a load kind*}

test load-too-long {a load that does not fit the height is refused} -body {
    refusal [buffer load rsil swing 0.4]
} -match glob -result {odcml: buf_test: parameter load = rsil *does not fit the cell height*}

# Swing

test swing-at-vbc-limit {swing 0.5 V puts Vbc exactly at the limit and passes} -body {
    refusal [buffer swing 0.5]
} -result accepted

test swing-over-vbc-limit {swing 0.51 V saturates the on device} -body {
    refusal [buffer swing 0.51]
} -match glob -result {odcml: buf_test: parameter swing = 0.51 V puts Vbc of the on npn13G2 at 0.51 V, over the specification's 0.5 V}

test swing-minimum {swing 0.15 V passes} -body {
    refusal [buffer swing 0.15]
} -result accepted

test swing-too-small {swing 0.14 V does not switch the pair} -body {
    refusal [buffer swing 0.14]
} -match glob -result {odcml: buf_test: parameter swing = 0.14 V is below 0.15 V*}

test swing-not-number {a non-numeric swing is refused} -body {
    refusal [buffer swing 300mV]
} -match glob -result {odcml: buf_test: parameter swing = '300mV' *}

# Parameter names

test parameter-unknown {an unknown parameter is refused} -body {
    refusal [buffer gain 3]
} -match glob -result {odcml: buf_test: unknown parameter 'gain' *}

test parameter-missing {a missing parameter is refused} -body {
    refusal [dict remove [buffer] swing]
} -result {odcml: buf_test: parameter swing is missing}

test parameter-odd {an odd parameter list is refused} -body {
    refusal {nx 1 tail_ma}
} -match glob -result {odcml: buf_test: *}

test topology-unknown {a topology without checks is refused} -body {
    catch {odcml::check::parameters buf_test cml_widget [buffer]} message
    set message
} -match glob -result {odcml: buf_test: topology 'cml_widget' *}

test parameters-returned {the checked dict comes back in order} -body {
    odcml::check::parameters buf_test cml_buffer {swing 0.3 load rppd tail_ma 1.0 nx 1}
} -result {nx 1 tail_ma 1.0 load rppd swing 0.3}

# Vbe table

test table-header {the table says it is generated, and by what} -body {
    set channel [open [file join $root tcl odcml vbe_table.tcl]]
    set line [gets $channel]
    close $channel
    list [string match "# Generated by scripts/vbe_table.tcl *" $line] $odcml::check::vbe_kit
} -result {1 ihp-sg13g2}

test table-reference {the typical model agrees with the reference points at 1 mA} -body {
    lmap {temperature expected} {-40 0.93 0 0.90 25 0.88 125 0.80} {
        expr {abs([odcml::check::vbe npn13G2 hbt_typ $temperature 1e-3] - $expected) < 0.01}
    }
} -result {1 1 1 1}

test table-fast-reference {the fast model at 125 C and 1 mA gives about 0.782 V} -body {
    expr {abs([odcml::check::vbe npn13G2 hbt_bcs 125 1e-3] - 0.782) < 0.003}
} -result 1

test table-corner-order {Vbe rises from fast to typical to slow} -body {
    set vbe [lmap corner {hbt_bcs hbt_typ hbt_wcs} {odcml::check::vbe npn13G2 $corner 0 1e-3}]
    expr {[lindex $vbe 0] < [lindex $vbe 1] && [lindex $vbe 1] < [lindex $vbe 2]}
} -result 1

test table-interpolation {a point between two rows lies between them} -body {
    set low [odcml::check::vbe npn13G2 hbt_typ 25 1.0e-3]
    set high [odcml::check::vbe npn13G2 hbt_typ 25 1.8e-3]
    set middle [odcml::check::vbe npn13G2 hbt_typ 25 [expr {sqrt(1.0e-3 * 1.8e-3)}]]
    expr {abs($middle - ($low + $high) / 2) < 1e-9}
} -result 1

test table-above-range {a current over the table raises} -body {
    odcml::check::vbe npn13G2 hbt_typ 25 3.5e-3
} -returnCodes error -match glob -result {*outside the Vbe table*}

test table-below-range {a current under the table raises} -body {
    odcml::check::vbe npn13G2 hbt_typ 25 0.05e-3
} -returnCodes error -match glob -result {*outside the Vbe table*}

# The npn13G2v table runs past the tail rating (1.25 mA per Nx) to 1.8 mA,
# where the bias cell's reference lands at the hot and fast corners
test table-tail-rating {the npn13G2v table stops at 1.8 mA per Nx} -body {
    list [expr {[odcml::check::vbe npn13G2v hbt_typ 25 1.8e-3] > 0}] \
        [catch {odcml::check::vbe npn13G2v hbt_typ 25 1.85e-3}]
} -result {1 1}

test table-temperature {a temperature between rows raises} -body {
    odcml::check::vbe npn13G2 hbt_typ 50 1e-3
} -returnCodes error -match glob -result {*no Vbe table for npn13G2 at 50 C*}

test table-corner-nokit {a wrong corner name raises} -body {
    odcml::check::vbe npn13G2 nokit 25 1e-3
} -returnCodes error -match glob -result {*no Vbe table for corner 'nokit'*}

test table-device-nokit {a wrong device name raises} -body {
    odcml::check::vbe nokit hbt_typ 25 1e-3
} -returnCodes error -match glob -result {*no Vbe table for device 'nokit'*}

test table-current-garbled {a garbled current raises} -body {
    odcml::check::vbe npn13G2 hbt_typ 25 1mA
} -returnCodes error -result {odcml: npn13G2 current '1mA' is not a number}

test generator-nokit {the generator refuses a wrong kit and writes nothing} -setup {
    close [file tempfile output vbe_table_test]
    file delete $output
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts vbe_table.tcl] -kit nokit -output $output} message]
    list $status [file exists $output] [string match "*kit 'nokit'*" $message]
} -cleanup {
    file delete $output
} -result {1 0 1}

# Headroom of the cells

test headroom-buf-1 {odcml_buf_1 passes with the tail Vce worst at the fast corner} -body {
    set figures [odcml::check::headroom odcml_buf_1 $buf_1]
    set q3 [find_figure $figures Q3 Vce]
    list [llength $figures] [dict get $q3 corner] [dict get $q3 limit] [expr {[dict get $q3 value] > 1.9 && [dict get $q3 value] < 2.1}]
} -result {9 {hbt_bcs, 2.94 V, 125 C} 2.2 1}

test headroom-buf-2 {odcml_buf_2 passes} -body {
    llength [odcml::check::headroom odcml_buf_2 [odcml::describe odcml_buf_2]]
} -result 9

test headroom-density {odcml_buf_2 runs both devices at the current per Nx of odcml_buf_1} -body {
    expr {[figure_values [odcml::check::headroom odcml_buf_1 $buf_1]] eq
        [figure_values [odcml::check::headroom odcml_buf_2 [odcml::describe odcml_buf_2]]]}
} -result 1

# The supply at which the tail's Vce reaches 2.2 V at the fast model and
# 125 C, found on the check's own node voltages, which follow the bias
# cell's current as VCC rises
proc tail_vce_edge {stack} {
    set low 2.8
    set high 3.4
    for {set step 0} {$step < 40} {incr step} {
        set vcc [expr {($low + $high) / 2.0}]
        set nodes [odcml::check::nodes_cml_buffer $stack hbt_bcs $vcc 125]
        if {[dict get $nodes common_emitter] - [dict get $nodes tail_emitter] > 2.2} {
            set high $vcc
        } else {
            set low $vcc
        }
    }
    return $low
}

test headroom-tail-vce {a supply that pushes the tail just past 2.2 V fails, one just under passes} -setup {
    set saved $odcml::check::supply
    set edge [tail_vce_edge [dict get $buf_1 stack]]
} -body {
    set odcml::check::supply [list 2.66 [expr {$edge - 0.005}]]
    set under [headroom_refusal $buf_1]
    set odcml::check::supply [list 2.66 [expr {$edge + 0.005}]]
    list $under [headroom_refusal $buf_1]
} -cleanup {
    set odcml::check::supply $saved
} -match glob -result {accepted {odcml: buf_test: Vce of Q3 (npn13G2v) 2.20* V over the specification's 2.2 V at hbt_bcs, 3.* V, 125 C}}

# The bias cell's current is highest at the fast model, 2.94 V and 125 C,
# so the swing is largest there
test headroom-vbc {a stack whose swing saturates the on device fails on Vbc} -body {
    headroom_refusal [stack_of $buf_1 swing 0.55]
} -match glob -result {odcml: buf_test: Vbc of Q1 (npn13G2) 0.7* V over the specification's 0.5 V at hbt_bcs, 2.94 V, 125 C (2 limits fail)}

test headroom-vbc-limit {a swing that puts Vbc at 0.5 V at its worst condition passes, 2 mV more fails} -body {
    set scale 0.0
    foreach corner $odcml::check::corners {
        foreach vcc $odcml::check::supply {
            foreach temperature $odcml::check::temperatures {
                set scale [expr {max($scale, [odcml::check::bias_scale $corner $vcc $temperature])}]
            }
        }
    }
    set edge [expr {0.5 / $scale}]
    list [headroom_refusal [stack_of $buf_1 swing [expr {$edge - 0.001}]]] \
        [string match {*Vbc of Q1 (npn13G2) 0.50* V over*} [headroom_refusal [stack_of $buf_1 swing [expr {$edge + 0.001}]]]]
} -result {accepted 1}

# Several figures do not depend on every condition (Vbc of the pair is the
# swing everywhere), so ties may land on another condition. We compare the
# values, and the conditions of the tail figures that have no tie.
test headroom-order {the worst condition does not depend on the order of the range} -setup {
    set saved [list $odcml::check::supply $odcml::check::temperatures $odcml::check::corners]
} -body {
    set forward [odcml::check::headroom buf_test $buf_1]
    set odcml::check::supply [lreverse $odcml::check::supply]
    set odcml::check::temperatures [lreverse $odcml::check::temperatures]
    set odcml::check::corners [lreverse $odcml::check::corners]
    set backward [odcml::check::headroom buf_test $buf_1]
    list [expr {[figure_values $forward] eq [figure_values $backward]}] \
        {*}[lmap quantity {Vce Vbc} {
            expr {[dict get [find_figure $forward Q3 $quantity] corner] eq [dict get [find_figure $backward Q3 $quantity] corner]}
        }]
} -cleanup {
    lassign $saved odcml::check::supply odcml::check::temperatures odcml::check::corners
} -result {1 1 1}

test headroom-device-order {listing the pair in the other order gives the same figures} -body {
    set swapped $buf_1
    dict set swapped devices [lreverse [dict get $buf_1 devices]]
    expr {[figure_keys [odcml::check::headroom buf_test $buf_1]] eq [figure_keys [odcml::check::headroom buf_test $swapped]]}
} -result 1

test worst-tail {the tail, further over its limit, is named in both orders} -body {
    set pair [figure Q1 Vce 1.70 1.6]
    set tail [figure Q3 Vce 2.35 2.2]
    list [dict get [odcml::check::worst [list $pair $tail]] device] [dict get [odcml::check::worst [list $tail $pair]] device]
} -result {Q3 Q3}

test worst-pair {with the margins swapped, the pair is named in both orders} -body {
    set pair [figure Q1 Vce 1.75 1.6]
    set tail [figure Q3 Vce 2.30 2.2]
    list [dict get [odcml::check::worst [list $pair $tail]] device] [dict get [odcml::check::worst [list $tail $pair]] device]
} -result {Q1 Q1}

test worst-message {the worst figure is reported with the specification's limit} -body {
    odcml::check::figure_message [figure Q3 Vce 2.31 2.2] npn13G2v
} -result {Vce of Q3 (npn13G2v) 2.310 V over the specification's 2.2 V at hbt_bcs, 2.94 V, 125 C}

# Garbled descriptions

test headroom-no-stack {a description without a stack fails} -body {
    headroom_refusal [dict remove $buf_1 stack]
} -result {odcml: buf_test: description has no stack}

test headroom-not-dict {a description that is not a dict fails} -body {
    headroom_refusal {name buf_test stack}
} -result {odcml: buf_test: description has no stack}

test headroom-stack-key {a stack without its tail current fails} -body {
    set description $buf_1
    dict unset description stack tail_a
    headroom_refusal $description
} -result {odcml: buf_test: stack has no tail_a}

test headroom-stack-garbled {a non-numeric stack entry fails} -body {
    headroom_refusal [stack_of $buf_1 tail_a 1mA]
} -match glob -result {odcml: buf_test: stack tail_a = '1mA' is not a positive number}

test headroom-topology {a topology with no headroom model fails} -body {
    headroom_refusal [dict replace $buf_1 topology nokit_buffer]
} -result {odcml: buf_test: topology nokit_buffer has no headroom model}

test headroom-no-tail {a single-level stack without its tail device fails} -body {
    set description $buf_1
    dict set description devices [lrange [dict get $buf_1 devices] 0 1]
    headroom_refusal $description
} -match glob -result {odcml: buf_test: a single-level stack needs one npn13G2v tail*}

test headroom-outside-table {a pair current under the table fails instead of extrapolating} -body {
    headroom_refusal [stack_of $buf_1 nx 10 tail_a 0.5e-3]
} -match glob -result {odcml: buf_test: npn13G2 current 0.0* mA per Nx is outside the Vbe table (0.1 to 3 mA)}

test headroom-corner-nokit {a wrong corner name in the range fails} -setup {
    set saved $odcml::check::corners
} -body {
    set odcml::check::corners {hbt_typ nokit}
    headroom_refusal $buf_1
} -cleanup {
    set odcml::check::corners $saved
} -match glob -result {odcml: buf_test: no Vbe table for corner 'nokit'*}

# Bias cell parameters and its loop

proc bias {args} {
    dict merge {reference_ma 1.0 pulldown_ma 0.25 rated_tails 24 decoupling_ff 300 termination_ohm 64 termination_ma 5} $args
}

proc bias_refusal {parameters} {
    if {[catch {odcml::check::parameters bias_test bias_cell $parameters} message]} {
        return $message
    }
    return accepted
}

test bias-accepted {the library's bias cell is accepted} -body {
    bias_refusal [bias]
} -result accepted

foreach {key low high} {reference_ma 0.25 2.0 pulldown_ma 0.1 1.0 termination_ohm 20 200 termination_ma 0.5 10.0 decoupling_ff 50 1000} {
    test bias-$key-range "$key at $low and $high passes, just outside fails" -body {
        list [bias_refusal [bias $key $low]] [bias_refusal [bias $key $high]] \
            [string match "*parameter $key = '*' must be*" [bias_refusal [bias $key [expr {$low * 0.99}]]]] \
            [string match "*parameter $key = '*' must be*" [bias_refusal [bias $key [expr {$high * 1.01}]]]]
    } -result {accepted accepted 1 1}
}

test bias-rated-tails {rated_tails must be a whole number of at least 1} -body {
    list [bias_refusal [bias rated_tails 1]] [bias_refusal [bias rated_tails 0]] [bias_refusal [bias rated_tails 2.5]]
} -result {accepted {odcml: bias_test: parameter rated_tails = '0' must be a positive whole number of 1 mA tails} {odcml: bias_test: parameter rated_tails = '2.5' must be a positive whole number of 1 mA tails}}

test bias-garbled {a value that is no number is refused} -body {
    bias_refusal [bias termination_ohm sixty]
} -result {odcml: bias_test: parameter termination_ohm = 'sixty' must be a number of ohm from 20 to 200}

test bias-missing {a missing parameter is refused} -body {
    bias_refusal [dict remove [bias] decoupling_ff]
} -result {odcml: bias_test: parameter decoupling_ff is missing}

set bias_stack [dict get [odcml::describe odcml_bias_1] stack]

test bias-design-current {the loop settles at the design current at the design condition} -body {
    format %.4f [expr {[dict get [odcml::bias::solve $bias_stack hbt_typ 2.8 25] current] * 1e3}]
} -result 1.0000

test bias-no-headroom {a supply under the loop's two Vbe fails} -body {
    catch {odcml::bias::solve $bias_stack hbt_typ 1.5 25} message
    set message
} -result {the reference has no headroom at hbt_typ, 1.50 V, 25 C}

test bias-scale-order {the reference current is highest at the fast model, 2.94 V and 125 C, whatever the order} -body {
    set values {}
    foreach corner {hbt_wcs hbt_typ hbt_bcs} {
        foreach vcc {2.66 2.94} {
            foreach temperature {0 125} {
                lappend values [list [odcml::check::bias_scale $corner $vcc $temperature] "$corner $vcc $temperature"]
            }
        }
    }
    list [lindex [lsort -real -index 0 $values] end 1] [lindex [lsort -real -decreasing -index 0 [lreverse $values]] 0 1]
} -result {{hbt_bcs 2.94 125} {hbt_bcs 2.94 125}}

# Cell registration

proc register_refusal {name parameters} {
    if {[catch {odcml::cell $name cml_buffer $parameters} message]} {
        return $message
    }
    return accepted
}

test cell-distinct {a description with distinct parameters is registered} -body {
    list [register_refusal cell_test {nx 1 tail_ma 1.0 load rppd swing 0.3}] [dict get $odcml::registered cell_test parameters nx]
} -result {accepted 1}

test cell-twice {a parameter given twice is refused and named} -body {
    register_refusal cell_twice {nx 1 tail_ma 1.0 nx 2 load rppd swing 0.3}
} -result {odcml: cell_twice: parameter nx is given twice}

test cell-twice-same {a parameter given twice with the same value is refused too} -body {
    register_refusal cell_twice {swing 0.3 nx 1 tail_ma 1.0 load rppd swing 0.3}
} -result {odcml: cell_twice: parameter swing is given twice}

test cell-twice-unregistered {a refused description is not registered} -body {
    register_refusal cell_twice {nx 1 nx 1}
    dict exists $odcml::registered cell_twice
} -result 0

# Loads against the rppd that sets the currents

proc at_resistor_corner {corner script} {
    set odcml::check::resistor_corner $corner
    try {
        uplevel 1 $script
    } finally {
        set odcml::check::resistor_corner res_typ
    }
}

test load-scale-rppd {an rppd load tracks the currents at every corner} -body {
    lmap corner {res_typ res_wcs res_bcs} {at_resistor_corner $corner {odcml::check::load_scale rppd 125}}
} -result {1.0 1.0 1.0}

test load-scale-rsil {a hot rsil load at the high-resistance corner is the table's ratio to rppd} -body {
    set table $odcml::check::resistor_table
    set expected [expr {[dict get $table rsil res_wcs 125] / [dict get $table rppd res_wcs 125]}]
    set scale [at_resistor_corner res_wcs {odcml::check::load_scale rsil 125}]
    list [format %.3f $scale] [expr {abs($scale - $expected) < 1e-12}]
} -result {1.373 1}

test load-scale-temperature {a temperature the table does not hold fails} -body {
    headroom_refusal_message {odcml::check::load_scale rsil 85}
} -result {odcml: no resistor table for rsil at 85 C (-40, 0, 25, 125 C)}

test load-scale-corner {a resistor corner the table does not hold fails} -body {
    headroom_refusal_message {at_resistor_corner res_nokit {odcml::check::load_scale rsil 25}}
} -result {odcml: no resistor table for rsil at res_nokit}

test resistor-corner-reset {the headroom check leaves the resistor corner at res_typ, even when it refuses} -body {
    set description $buf_1
    dict set description stack tail_a 1mA
    headroom_refusal $description
    set odcml::check::resistor_corner
} -result res_typ

# Highest current over the operating range

# highest_scale with a resistor table of our own for rppd, and its cache
# cleared before and after
proc highest_with {table} {
    set saved $odcml::check::resistor_table
    unset -nocomplain odcml::check::highest
    dict set odcml::check::resistor_table rppd $table
    try {
        odcml::check::highest_scale
    } finally {
        set odcml::check::resistor_table $saved
        unset -nocomplain odcml::check::highest
    }
}

test highest-hand {the highest scale is the bias cell's reference at hbt_bcs, 2.94 V and 125 C over rppd at res_bcs, 125 C} -body {
    unset -nocomplain odcml::check::highest
    set hand [expr {[odcml::check::bias_scale hbt_bcs 2.94 125] / [dict get $odcml::check::resistor_table rppd res_bcs 125]}]
    list [format %.3f [odcml::check::highest_scale]] [format %.3f $hand]
} -result {1.401 1.401}

test highest-either-order {the lowest rppd factor wins whichever resistor corner has it} -body {
    set scale [odcml::check::bias_scale hbt_bcs 2.94 125]
    set first [highest_with {res_typ {0 1.0 125 1.0} res_wcs {0 1.0 125 0.5} res_bcs {0 1.0 125 1.0}}]
    set second [highest_with {res_typ {0 1.0 125 1.0} res_wcs {0 1.0 125 1.0} res_bcs {0 1.0 125 0.5}}]
    list [format %.3f [expr {$first / $scale}]] [format %.3f [expr {$second / $scale}]]
} -result {2.000 2.000}

test highest-missing {a resistor table without a temperature of the range fails} -body {
    catch {highest_with {res_typ {0 1.0} res_wcs {0 1.0 125 1.0} res_bcs {0 1.0 125 1.0}}} message
    set message
} -result {odcml: no resistor table for rppd at res_typ, 125 C}

set failed [expr {$tcltest::numTests(Failed) > 0}]
tcltest::cleanupTests
exit $failed
