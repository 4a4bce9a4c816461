# ZGL receiver. Run from the project root: tclsh tests/zgl_receiver.test

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odcml
source [file join $root tests ngspice.tcl]

proc receiver {args} {
    dict merge {nx 2 tail_ma 2.0 load rsil swing 0.3 base_ff 300} $args
}

# The error message, or "accepted"
proc refusal {parameters} {
    if {[catch {odcml::check::parameters rcv_test zgl_receiver $parameters} message]} {
        return $message
    }
    return accepted
}

proc headroom_refusal {description} {
    if {[catch {odcml::check::headroom rcv_test $description} message]} {
        return $message
    }
    return accepted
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

set rcv [odcml::describe odcml_zglrcv_1]

# Pair size

test nx-limits {nx 1 and 10 pass, 0 and 11 are refused} -body {
    list [refusal [receiver nx 1 tail_ma 1.5]] [refusal [receiver nx 10]] \
        [refusal [receiver nx 0]] [refusal [receiver nx 11]]
} -match glob -result {accepted accepted {odcml: rcv_test: parameter nx = '0' must be an integer from 1 to 10*} {odcml: rcv_test: parameter nx = '11' must be an integer from 1 to 10*}}

test nx-garbled {nx must be an integer} -body {
    list [refusal [receiver nx 2.5]] [refusal [receiver nx two]]
} -match glob -result {{*parameter nx = '2.5' must be an integer*} {*parameter nx = 'two' must be an integer*}}

# Line current

test tail-icmax {the tail and its keep-alive reach 3.5 mA per Nx at 3.043 mA, 3.044 mA is refused} -body {
    list [refusal [receiver nx 1 tail_ma 3.043]] [refusal [receiver nx 1 tail_ma 3.044]]
} -match glob -result {accepted {odcml: rcv_test: parameter tail_ma = 3.044 mA with its 0.4566 mA keep-alive is over the specification's ICMAX of 3.5 mA per Nx (3.5 mA at nx = 1)}}

# With nx at most 10, ICMAX refuses a tail before its keep-alive outgrows an
# Nx 4 npn13G2v, so only the message tells which limit went first.
test tail-keepalive-rating {a keep-alive just over 5 mA is refused for itself, one just under by ICMAX} -body {
    list [refusal [receiver nx 10 tail_ma 33.3]] [refusal [receiver nx 10 tail_ma 33.4]]
} -match glob -result {{*tail_ma = 33.3 mA with its 4.995 mA keep-alive is over the specification's ICMAX*} {*tail_ma = 33.4 mA needs a keep-alive of 5.01 mA, over the 5 mA an npn13G2v carries*}}

test tail-not-positive {zero and negative tails are refused} -body {
    list [refusal [receiver tail_ma 0]] [refusal [receiver tail_ma -2.0]]
} -match glob -result {{*parameter tail_ma = '0' must be a positive number of mA} {*parameter tail_ma = '-2.0' must be a positive number of mA}}

test tail-garbled {a tail that is no number is refused} -body {
    list [refusal [receiver tail_ma 2mA]] [refusal [receiver tail_ma NaN]] [refusal [receiver tail_ma {}]]
} -match glob -result {{*parameter tail_ma = '2mA' *} {*parameter tail_ma = 'NaN' *} {*parameter tail_ma = '' *}}

# Load and swing

test load-kinds {rsil and rppd loads pass, another kind is refused} -body {
    list [refusal [receiver load rsil]] [refusal [receiver load rppd]] [refusal [receiver load rhigh]]
} -match glob -result {accepted accepted {odcml: rcv_test: parameter load = 'rhigh' is not a load kind (rppd or rsil)}}

test swing-minimum {0.15 V passes, 0.149 V is refused} -body {
    list [refusal [receiver swing 0.15]] [refusal [receiver swing 0.149]]
} -match glob -result {accepted {odcml: rcv_test: parameter swing = 0.149 V is below 0.15 V*}}

# Vbc of the on device is the swing with its keep-alive share less the
# divider's 0.1 V: 0.5 V at a swing of 0.5217 V
test swing-maximum {0.5652 V puts Vbc just under 0.5 V, 0.5653 V just over} -body {
    list [refusal [receiver swing 0.5652]] [refusal [receiver swing 0.5653]]
} -result {accepted {odcml: rcv_test: parameter swing = 0.5653 V puts Vbc of the on npn13G2 at 0.500 V, over the specification's 0.5 V}}

test swing-garbled {a swing that is no number is refused} -body {
    refusal [receiver swing 300mV]
} -result {odcml: rcv_test: parameter swing = '300mV' must be a number of volts}

# Resistors

# The keep-alive emitter resistor is 1 / tail; 962 ohm is the most that a
# 0.5 um rppd gives in 1.6 um
test keepalive-resistor-straight {a tail of 1.04 mA keeps the emitter resistor straight, 1.03 mA does not} -body {
    list [refusal [receiver tail_ma 1.04]] [refusal [receiver tail_ma 1.03]]
} -result {accepted {odcml: rcv_test: parameter tail_ma = 1.03: keep-alive emitter resistor of 970.9 ohm is longer than the 1.6 um drawn straight}}

# The highest tail at nx 10 and 0.15 V whose rppd load still reaches the
# PCell's 0.5 um length, found on the sizing itself
test load-too-low {an rppd load just too low to draw is refused, one just above passes} -body {
    set low 1.0
    set high 30.0
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set ohms [expr {0.15 / ($middle * 1e-3)}]
        if {[catch {odcml::devices::size_resistor rppd $ohms [expr {$middle * 1.15e-3}] $odcml::receiver::load_length}]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    list [refusal [receiver nx 10 load rppd swing 0.15 tail_ma [format %.3f [expr {$low - 0.001}]]]] \
        [refusal [receiver nx 10 load rppd swing 0.15 tail_ma [format %.3f [expr {$high + 0.001}]]]]
} -match glob -result {accepted {odcml: rcv_test: parameter load = rppd with swing 0.15 V and tail_ma *: load rppd of * ohm is too low to draw}}

# Parameter names

test parameter-missing {a missing parameter is refused} -body {
    refusal [dict remove [receiver] load]
} -result {odcml: rcv_test: parameter load is missing}

test parameter-unknown {an unknown parameter is refused} -body {
    refusal [receiver keepalive_ma 0.3]
} -match glob -result {odcml: rcv_test: unknown parameter 'keepalive_ma' (zgl_receiver takes nx, tail_ma, load, swing, base_ff)}

test parameter-odd {a garbled parameter list is refused} -body {
    refusal {nx 2 tail_ma 2.0 load}
} -result {odcml: rcv_test: parameters must be name and value pairs}

test parameter-twice {a parameter given twice is refused when the cell is registered} -body {
    catch {odcml::cell rcv_twice zgl_receiver {nx 2 tail_ma 2.0 load rsil swing 0.3 base_ff 300 tail_ma 2.0}} message
    list $message [dict exists $odcml::registered rcv_twice]
} -result {{odcml: rcv_twice: parameter tail_ma is given twice} 0}

# Base MIM

test base-limits {the base MIM takes 50 to 500 fF, and just past either end is refused} -body {
    list [refusal [receiver base_ff 50]] [refusal [receiver base_ff 500]] \
        [refusal [receiver base_ff 49.9]] [refusal [receiver base_ff 500.1]]
} -result {accepted accepted {odcml: rcv_test: parameter base_ff = '49.9' must be a number of fF from 50 to 500} {odcml: rcv_test: parameter base_ff = '500.1' must be a number of fF from 50 to 500}}

test base-garbled {a base MIM that is no number, or missing, is refused} -body {
    list [refusal [receiver base_ff large]] [refusal [dict remove [receiver] base_ff]]
} -result {{odcml: rcv_test: parameter base_ff = 'large' must be a number of fF from 50 to 500} {odcml: rcv_test: parameter base_ff is missing}}

test base-device {the library cell's 500 fF MIM holds RB to VCC, 20.35 by 16.38 um at 1.5 fF/um2} -body {
    set mim [odcml::layout::device $rcv C1]
    list [dict get $mim model] [dict get $mim nets] [dict get $mim parameters]
} -result {cap_cmim {c0 VCC c1 RB} {w 2.035e-5 l 1.638e-5 m 1}}

test base-square {300 fF fits the height as a 14.14 um square} -body {
    dict get [odcml::receiver::base_capacitor 300e-15] parameters
} -result {w 1.414e-5 l 1.414e-5 m 1}

test base-tall {500 fF is held to the 16.38 um that the cell leaves and grows wider} -body {
    set parameters [dict get [odcml::receiver::base_capacitor 500e-15] parameters]
    list [format %.2f [expr {[dict get $parameters l] * 1e6}]] [format %.2f [expr {[dict get $parameters w] * 1e6}]] \
        [format %.1f [expr {[dict get $parameters w] * [dict get $parameters l] * 1.5e-3 * 1e15}]]
} -result {16.38 20.35 500.0}

# Sizing

test sizing-loads {the rsil load is four segments of 11.08 um at 2.3 um for 2.3 mA} -body {
    set segments [odcml::layout::resistor_segments $rcv R1]
    list [llength $segments] [lsort -unique [lmap segment $segments {dict get $segment parameters w}]] \
        [lsort -unique [lmap segment $segments {dict get $segment parameters l}]] \
        [lmap segment $segments {dict get $segment nets}]
} -result {4 2.30e-06 1.108e-05 {{P VCC M R1_1} {P R1_1 M R1_2} {P R1_2 M R1_3} {P R1_3 M Y}}}

test sizing-segment-grid {segments over 10 um keep the 10 nm grid} -body {
    list [odcml::devices::size_resistor rsil 150.0 2.3e-3 14.0e-6] [odcml::devices::size_resistor rsil 150.0 2.3e-3 11.0e-6]
} -result {{2.30e-06 1.108e-05 4} {2.30e-06 8.61e-06 5}}

test sizing-length-edge {a segment exactly at the longest length is one segment, 10 nm less takes two} -body {
    lassign [odcml::devices::size_resistor rsil 80.0 2.3e-3 30.0e-6] w l
    list [lindex [odcml::devices::size_resistor rsil 80.0 2.3e-3 $l] 2] \
        [lindex [odcml::devices::size_resistor rsil 80.0 2.3e-3 [expr {$l - 0.01e-6}]] 2]
} -result {1 2}

test sizing-divider {the divider sets RB at the template's base voltage at 2.8 V} -body {
    set values [odcml::receiver::values [receiver]]
    set upper [dict get $values upper_ohms]
    set lower [dict get $values lower_ohms]
    list [format %.1f $upper] [format %.1f $lower] \
        [format %.6f [expr {2.8 * $lower / ($upper + $lower)}]] [format %.6f [odcml::template::zgl_base 2.8]]
} -result {600.0 10600.0 2.650000 2.650000}

test zgl-base {the base voltage is 0.15 V under VCC at 2.8 V and scales with VCC} -body {
    lmap vcc {2.66 2.8 2.94} {format %.4f [odcml::template::zgl_base $vcc]}
} -result {2.5175 2.6500 2.7825}

# Headroom model

test headroom-figures {every HBT gets its three figures, the keep-alive Vce is worst at the fast model, 2.94 V and 125 C} -body {
    set figures [odcml::check::headroom rcv_test $rcv]
    set source [find_figure $figures Q4 Vce]
    list [llength $figures] [dict get $source corner] [dict get $source limit] [format %.3f [dict get $source value]]
} -result {12 {hbt_bcs, 2.94 V, 125 C} 2.2 1.884}

test headroom-pair {the pair's Vbc is the on side's drop less the divider's, at the highest bias current and the hot high-resistance rsil} -body {
    set figure [find_figure [odcml::check::headroom rcv_test $rcv] Q1 Vbc]
    set odcml::check::resistor_corner res_wcs
    try {
        set nodes [odcml::check::nodes_zgl_receiver [dict get $rcv stack] hbt_bcs 2.94 125]
        set ratio [odcml::check::load_scale rsil 125]
    } finally {
        set odcml::check::resistor_corner res_typ
    }
    set expected [expr {2.3e-3 * [dict get $nodes scale] * 150.0 * $ratio - 2.94 * 0.15 / 2.8}]
    list [dict get $figure corner] [expr {abs([dict get $figure value] - $expected) < 1e-9}]
} -result {{hbt_bcs, 2.94 V, 125 C, res_wcs} 1}

test headroom-states {each pair device is taken on and off, each source under both} -body {
    set biases [odcml::check::biases_zgl_receiver $rcv [dict get $rcv stack] hbt_typ 2.8 25]
    set nodes [odcml::check::nodes_zgl_receiver [dict get $rcv stack] hbt_typ 2.8 25]
    list [lmap bias $biases {lindex $bias 0}] \
        [expr {[lindex $biases 0 2] == [dict get $nodes output_on] && [lindex $biases 1 2] == [dict get $nodes output_off]}] \
        [expr {[lindex $biases 4 2] == [dict get $nodes emitter_on] && [lindex $biases 5 2] == [dict get $nodes emitter_off]}]
} -result {{Q1 Q1 Q2 Q2 Q3 Q3 Q4 Q4} 1 1}

test headroom-device-order {listing the devices in the other order gives the same figures} -body {
    set swapped $rcv
    dict set swapped devices [lreverse [dict get $rcv devices]]
    expr {[figure_keys [odcml::check::headroom rcv_test $rcv]] eq [figure_keys [odcml::check::headroom rcv_test $swapped]]}
} -result 1

test headroom-range-order {the worst condition does not depend on the order of the range} -setup {
    set saved [list $odcml::check::supply $odcml::check::temperatures $odcml::check::corners $odcml::check::resistor_corners]
} -body {
    set forward [odcml::check::headroom rcv_test $rcv]
    set odcml::check::supply [lreverse $odcml::check::supply]
    set odcml::check::temperatures [lreverse $odcml::check::temperatures]
    set odcml::check::corners [lreverse $odcml::check::corners]
    set odcml::check::resistor_corners [lreverse $odcml::check::resistor_corners]
    set backward [odcml::check::headroom rcv_test $rcv]
    # The keep-alive's Vce does not depend on the loads, so its three resistor
    # corners tie and the first in the range names it: only its value is compared
    list [expr {[dict get [find_figure $forward Q3 Vce] value] == [dict get [find_figure $backward Q3 Vce] value]}] \
        [dict get [find_figure $forward Q1 Vbc] corner] [dict get [find_figure $backward Q1 Vbc] corner]
} -cleanup {
    lassign $saved odcml::check::supply odcml::check::temperatures odcml::check::corners odcml::check::resistor_corners
} -result {1 {hbt_bcs, 2.94 V, 125 C, res_wcs} {hbt_bcs, 2.94 V, 125 C, res_wcs}}

test headroom-vbc-over {a 162.3 ohm rsil load saturates the on device at the highest bias current and the hot high-resistance corner, 162.2 ohm does not} -body {
    set description $rcv
    dict set description stack load_ohms 162.2
    set inside [headroom_refusal $description]
    dict set description stack load_ohms 162.3
    list $inside [headroom_refusal $description]
} -result {accepted {odcml: rcv_test: Vbc of Q1 (npn13G2) 0.500 V over the specification's 0.5 V at hbt_bcs, 2.94 V, 125 C, res_wcs (2 limits fail)}}

test headroom-stack-missing {a stack without its keep-alive current fails} -body {
    set description $rcv
    dict unset description stack keepalive_a
    headroom_refusal $description
} -result {odcml: rcv_test: stack has no keepalive_a}

test headroom-stack-garbled {a non-numeric stack entry fails} -body {
    set description $rcv
    dict set description stack load_ohms 150R
    headroom_refusal $description
} -result {odcml: rcv_test: stack load_ohms = '150R' is not a positive number}

test headroom-no-source {a pair emitter without its keep-alive source fails} -body {
    set description $rcv
    dict set description devices [lmap device [dict get $rcv devices] {
        expr {[dict get $device name] eq "Q4" ? [continue] : $device}
    }]
    headroom_refusal $description
} -result {odcml: rcv_test: a ZGL receiver needs two npn13G2 and two npn13G2v, the description has 2 and 1}

test headroom-source-elsewhere {a keep-alive source on another net fails} -body {
    set description $rcv
    dict set description devices [lmap device [dict get $rcv devices] {
        if {[dict get $device name] eq "Q4"} {
            dict set device nets C Z
        }
        set device
    }]
    headroom_refusal $description
} -result {odcml: rcv_test: npn13G2 Q1 needs one keep-alive npn13G2v on its emitter Z, the description has 2}

# Layout primitives, with Magic's commands standing in

proc ::box {args} {}
proc ::paint {layer} {}
proc ::getcell {args} {}

proc shapes_of {script} {
    set odcml::layout::shapes {}
    uplevel 1 $script
    return $odcml::layout::shapes
}

proc rounded {shapes} {
    lmap shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
    }
}

# A resistor's pads as the device library gives them
set odcml::layout::geometry {
    segment {model rsil box {-0.180 -0.530 2.480 11.610} labels {} metal1 {{0.020 11.150 2.280 11.410} {0.020 -0.330 2.280 -0.070}}}
}

# Magic's counts of these via rectangles, written to GDS and read back
test via-cuts {cut counts follow Magic's squares-grid, with the wider spacing once both sides pass 1.42 um} -body {
    lmap {width height} {0.36 0.30 1.20 0.80 2.24 1.10 1.20 1.20 1.50 1.50 2.00 1.455} {
        odcml::layout::cuts $width $height
    }
} -result {1 6 15 9 9 12}

test via-cuts-empty {a rectangle too small for a cut has none} -body {
    list [odcml::layout::cuts 0.19 0.19] [odcml::layout::cuts 0.20 0.20]
} -result {0 1}

test current-via-limit {six cuts carry 2.4 mA, 2.41 mA needs a seventh} -body {
    list [rounded [shapes_of {odcml::layout::current_via via1 0 0 1.2 0.8 2.4e-3}]] \
        [catch {odcml::layout::current_via via1 0 0 1.2 0.8 2.41e-3} message] $message
} -result {{{via1 0.000 0.000 1.200 0.800}} 1 {odcml: the via at (0.00, 0.00) holds 6 cuts, and 2.41 mA needs 7}}

test serpentine-even {four segments join bottom, top, bottom and leave both free heads at the top} -body {
    set heads {}
    set shapes [shapes_of {set heads [odcml::layout::serpentine segment 4 10.0 5.0 2.66 2.3e-3 bottom]}]
    list [rounded $shapes] [rounded [lmap head $heads {list metal1 {*}$head}]]
} -result {{{metal1 10.020 2.630 14.940 4.930} {metal1 12.680 16.150 17.600 18.450} {metal1 15.340 2.630 20.260 4.930}} {{metal1 10.020 16.150 12.280 16.410} {metal1 18.000 16.150 20.260 16.410}}}

test serpentine-odd-left {three segments to the left from a top join end at the first's bottom and the last's top} -body {
    set heads {}
    set shapes [shapes_of {set heads [odcml::layout::serpentine segment 3 20.0 5.0 -2.66 0.2e-3 top]}]
    list [rounded $shapes] [rounded [lmap head $heads {list metal1 {*}$head}]]
} -result {{{metal1 17.360 16.150 22.280 16.450} {metal1 14.700 4.630 19.620 4.930}} {{metal1 20.020 4.670 22.280 4.930} {metal1 14.700 16.150 16.960 16.410}}}

test head-riser {a riser leaves a bottom head downwards before it climbs, on the chosen side} -body {
    set head {10.0 4.67 12.26 4.93}
    list [rounded [shapes_of {odcml::layout::head_riser $head -1 2.3 0.4 21.68}]] \
        [rounded [shapes_of {odcml::layout::head_riser {10.0 16.15 12.26 16.41} 1 0.3 0.4 0.0}]]
} -result {{{metal1 7.300 2.630 12.260 4.930} {metal1 7.300 2.630 9.600 21.680}} {{metal1 10.000 16.150 12.960 16.450} {metal1 12.660 0.000 12.960 16.450}}}

# Floorplan on stand-in geometry: the pair's column is as wide as the wider
# of the pair and the source with its emitter resistor, whichever that is
proc plan_with {pair_width source_width {upper_width 0.90}} {
    set keys {}
    foreach name {Q1 Q3 R5 R1 R4 R3} {
        dict set keys $name [odcml::layout::device_key [odcml::layout::device $::rcv $name]]
    }
    set odcml::layout::geometry [dict create \
        [dict get $keys Q1] [dict create box [list 0.0 0.0 $pair_width 7.11]] \
        [dict get $keys Q3] [dict create box [list 0.0 0.0 $source_width 8.70]] \
        [dict get $keys R5] {box {-0.20 -0.61 0.70 1.31}} \
        [dict get $keys R1] {box {-0.18 -0.53 2.48 11.61}} \
        [dict get $keys R4] {box {-0.20 -0.61 0.70 9.10}}]
    dict set odcml::layout::geometry [dict get $keys R3] [dict create box [list -0.20 -0.61 [expr {$upper_width - 0.20}] 1.31]]
    odcml::layout::receiver_plan $::rcv
}

test plan-column {the column follows the pair when it is wider and the source when that is} -body {
    set wide_pair [plan_with 10.0 7.74]
    set wide_source [plan_with 8.55 9.0]
    list [format %.2f [dict get $wide_pair column]] [format %.2f [dict get $wide_source column]]
} -result {10.00 10.30}

# Three rppd segments of 0.9 um, 0.45 um apart, span 3.6 um
test plan-divider-span {the divider is as wide as the wider of R4's segments and R3} -body {
    list [format %.2f [dict get [plan_with 8.55 7.74 0.90] divider_span]] \
        [format %.2f [dict get [plan_with 8.55 7.74 4.00] divider_span]]
} -result {3.60 4.00}

test plan-grid {the centre line lies between two tracks and the width is an even number of sites} -body {
    set plan [plan_with 8.55 7.74]
    set site $odcml::template::site_width
    list [expr {abs(fmod([dict get $plan centre] + 1e-9, $site)) < 1e-6}] \
        [expr {round([dict get $plan width] / $site) % 2}] [format %.2f [dict get $plan width]]
} -result {1 0 46.08}

test plan-edges {nothing but the rails comes within 0.5 um of either edge} -body {
    set plan [plan_with 8.55 7.74]
    dict with plan {}
    set leftmost [expr {$r4_x + ($lower_count - 1) * -$lower_step - 0.20}]
    set rightmost [expr {$r2_x + 2.48}]
    list [expr {$leftmost >= 0.5 - 1e-9}] [expr {$width - $rightmost >= 0.5 - 1e-9}]
} -result {1 1}

test plan-divider-even {a divider resistor of an even number of segments, which would end at its top, is refused} -body {
    set description $rcv
    dict set description devices [lmap device [dict get $rcv devices] {
        if {[dict get $device name] eq "R4c"} {
            continue
        }
        if {[dict get $device name] in {R4 R4b}} {
            dict set device segments 2
        }
        set device
    }]
    plan_with 8.55 7.74
    catch {odcml::layout::receiver_plan $description} message
    set message
} -result {odcml: odcml_zglrcv_1: divider resistor R4 of 2 segments would end at its top}

test plan-segments-garbled {a resistor whose segments disagree with its sizing is refused} -body {
    set description $rcv
    dict set description devices [lmap device [dict get $rcv devices] {
        expr {[dict get $device name] eq "R1c" ? [continue] : $device}
    }]
    catch {odcml::layout::receiver_plan $description} message
    set message
} -result {odcml: odcml_zglrcv_1: resistor R1 has 3 segments, its sizing says 4}

# Base bias and keep-alive source against ngspice: the committed netlist of
# the cell, VB from the check's own nodes, the driver's tail as an ideal sink
# on Z, at every HBT and resistor corner, supply and temperature

proc bench_deck {hbt res conditions} {
    global root rcv
    set stack [dict get $rcv stack]
    set control {}
    foreach {vcc temperature} $conditions {
        set nodes [odcml::check::nodes_zgl_receiver $stack $hbt $vcc $temperature]
        lappend control "alter vcc dc=$vcc" "alter vb dc=[dict get $nodes vb]" \
            "alter itail dc=[expr {[dict get $stack tail_a] * [dict get $nodes scale]}]" \
            "option temp=$temperature" "op" \
            "echo \"receiver_row $vcc $temperature \$&v(x1.rb) \$&v(z_n) \$&v(x1.keepalive_n) \$&v(y) \$&v(z)\""
    }
    join [list \
        "* odcml_zglrcv_1 with the tail on Z, $hbt, $res" \
        ".lib cornerHBT.lib $hbt" \
        ".lib cornerRES.lib $res" \
        ".lib cornerCAP.lib cap_typ" \
        ".include [file join $root netlists odcml_zglrcv_1.spice]" \
        "Vcc vcc 0 2.8" \
        "Vb vb 0 0.9" \
        "Itail z 0 2m" \
        "X1 z z_n y y_n vb vcc 0 odcml_zglrcv_1" \
        ".control" \
        "set num_threads=1" \
        {*}$control \
        ".endc" \
        ".end"] \n
}

set conditions {2.66 0 2.66 125 2.94 0 2.94 125}
set rows {}
foreach hbt $odcml::check::corners {
    foreach res {res_typ res_bcs res_wcs} {
        set log [ngspice_run [bench_deck $hbt $res $conditions]]
        set found [regexp -all -inline -line {^receiver_row (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$} $log]
        if {[llength $found] != 8 * [llength $conditions] / 2} {
            error "no operating point at $hbt, $res in the ngspice output:\n$log"
        }
        foreach {- vcc temperature rb z_n keepalive_n y z} $found {
            lappend rows [list $hbt $res $vcc $temperature $rb $z_n $keepalive_n $y $z]
        }
    }
}

set worst {}
foreach row $rows {
    lassign $row hbt res vcc temperature rb
    set error_mv [expr {($rb - [odcml::template::zgl_base $vcc]) * 1e3}]
    if {$worst eq "" || abs($error_mv) > abs([lindex $worst 0])} {
        set worst [list $error_mv $hbt $res $vcc $temperature]
    }
}
set errors [lmap row $rows {expr {([lindex $row 4] - [odcml::template::zgl_base [lindex $row 2]]) * 1e3}}]
puts [format "RB against the template's base voltage over %d conditions: %+.2f to %+.2f mV, worst %+.2f mV at %s, %s, %s V, %s C" \
    [llength $rows] [tcl::mathfunc::min {*}$errors] [tcl::mathfunc::max {*}$errors] {*}$worst]

test base-bias {RB stays within 10 mV of the template's base voltage at every corner, with the pair's base currents} -body {
    lmap row $rows {
        expr {abs([lindex $row 4] - [odcml::template::zgl_base [lindex $row 2]]) <= 0.010 ? [continue] : $row}
    }
} -result {}

# The figure the check finds worst for the keep-alive sources, at its own
# condition. Only the HBT Vbe and the emitter resistor enter it, so 2 % covers
# the rppd's temperature coefficient and the divider's base-current drop.
set figure [find_figure [odcml::check::headroom rcv_test $rcv] Q4 Vce]
foreach row $rows {
    lassign $row hbt res vcc temperature rb z_n keepalive_n y z
    if {$hbt eq "hbt_bcs" && $res eq "res_typ" && $vcc == 2.94 && $temperature == 125} {
        set simulated [expr {$z_n - $keepalive_n}]
        set pair_vbc [expr {$rb - $y}]
    }
}
set nodes [odcml::check::nodes_zgl_receiver [dict get $rcv stack] hbt_bcs 2.94 125]
puts [format "keep-alive Vce at %s: check %.4f V, ngspice %.4f V (%+.2f %%); pair Vbc with the kit's loads: check %.4f V, ngspice %.4f V" \
    [dict get $figure corner] [dict get $figure value] $simulated \
    [expr {100 * ([dict get $figure value] - $simulated) / $simulated}] \
    [expr {[dict get $nodes base] - [dict get $nodes output_on]}] $pair_vbc]

test keepalive-vce {the check's worst keep-alive Vce is within 2 % of ngspice at the same condition} -body {
    list [dict get $figure corner] [expr {abs([dict get $figure value] - $simulated) <= 0.02 * $simulated}]
} -result {{hbt_bcs, 2.94 V, 125 C} 1}

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
