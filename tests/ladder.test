# The paper's line as a ladder, and the ZGL bench's power, against hand
# figures. Run from the project root after make: tclsh tests/ladder.test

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

# One ngspice run of the ladder between ideal parts; the difference of a
# pair of nodes (NAME_p, NAME_n) at a time, for each figure
proc ladder_run {lines nodes} {
    set deck [list "* ladder hand check" [odcml::benches::ladder odcml_line_3mm] {*}$lines \
        ".control" "set numdgt=10" "tran 0.1p 1.5n 0 0.1p"]
    foreach {name at} $nodes {
        lappend deck "meas tran ${name}_p find v([lindex $at 0]_p) at=[lindex $at 1]" \
            "meas tran ${name}_n find v([lindex $at 0]_n) at=[lindex $at 1]"
    }
    lappend deck ".endc" ".end"
    set log [exec ngspice -b << [join $deck \n] 2>@1]
    set values {}
    foreach {name at} $nodes {
        foreach side {p n} {
            if {![regexp -line "^${name}_$side\\s*=\\s*(\\S+)" $log -> value($side)]} {
                error "ladder: no ${name}_$side in the ngspice log"
            }
        }
        dict set values $name [expr {$value(p) - $value(n)}]
    }
    return $values
}

# Writer

test ladder-sections {3 mm in 0.1 mm sections gives 30 of them, each wire with its R, L and C} -body {
    set text [odcml::benches::ladder odcml_line_3mm]
    list [llength [regexp -all -inline -line {^rp\d+ } $text]] [llength [regexp -all -inline -line {^k\d+ } $text]] \
        [regexp -inline -line {^rp1 .*} $text] [regexp -inline -line {^k1 .*} $text]
} -result {30 30 {{rp1 near_p mp1 2}} {{k1 lp1 ln1 0.849315}}}

test ladder-length {a length that is no whole number of sections fails} -body {
    refusal {odcml::benches::ladder odcml_line 0.25}
} -result {odcml: line: 0.25 mm is not a whole number of 0.1 mm sections}

test ladder-garbled {a length that is no number fails} -body {
    refusal {odcml::benches::ladder odcml_line 3mm}
} -result {odcml: line: a length of '3mm' mm is not a positive number}

# An odd-mode step of 1 V (each wire half of it, 2 ps long) from sources of
# the odd-mode impedance into the line, its far end on that impedance per
# wire. Just after the step the line looks like its own impedance, so the near
# end sits at half the source step; the series resistance then raises it,
# 9 % by 15 ps and 30 % by 30 ps (the step is centred at 11 ps), so it is
# taken at 13 ps. At DC each wire
# is a divider of source, 60 ohm of line and termination.
set odd [odcml::benches::odd_impedance]
set step_lines [list \
    "vp sp 0 pwl(0 0 10p 0 12p 0.5)" "vn sn 0 pwl(0 0 10p 0 12p -0.5)" \
    "rsp sp near_p $odd" "rsn sn near_n $odd" \
    "xline near_p near_n far_p far_n odcml_line_3mm" \
    "rtp far_p 0 $odd" "rtn far_n 0 $odd"]

test hand-odd-impedance {the odd-mode impedance is about 32 ohm, and the near end of a matched step takes half of it within 10 per cent} -body {
    set values [ladder_run $step_lines {near_early {near 13p}}]
    set hand 0.5
    list [format %.1f $odd] [expr {abs([dict get $values near_early] - $hand) / $hand < 0.10}]
} -result {31.9 1}

test hand-far-end {the far end of the matched step settles at the divider's level within 2 per cent} -body {
    set values [ladder_run $step_lines {far_late {far 1.4n}}]
    set hand [expr {$odd / ($odd + 60.0 + $odd)}]
    list [format %.4f $hand] [expr {abs([dict get $values far_late] - $hand) / $hand < 0.02}]
} -result {0.2577 1}

# The ZGL bench at tt: the gates' power is VCC times their tails, followers,
# keep-alives and the receiver's divider. The driver's pull-downs run at half
# the replica's current density, so their current is solved from VB and the
# Vbe table, as in tests/characterise.test.
test hand-zgl-power {the ZGL bench's power is VCC times its sources' currents within 10 per cent} -body {
    set sections {cornerMOSlv mos_tt cornerMOShv mos_tt cornerRES res_typ cornerCAP cap_typ cornerHBT hbt_typ cornerDIO dio_tt}
    set netlists [lmap name [odcml::cell_names] {file join build extracted $name.spice}]
    set folder [file join [tcltest::temporaryDirectory] odcml_line_zgl]
    set log [odcml::benches::run $sections 2.8 25 benches/line_zgl.sp $netlists $folder]
    set currents {}
    foreach index {1 2 3 4} {
        regexp -line "^current_gate$index\\s*=\\s*(\\S+)" $log -> current
        lappend currents $current
    }
    file delete -force $folder
    set power [odcml::line::power $currents 2.8]

    set vb [dict get [odcml::bias::solve [dict get [odcml::describe odcml_bias_1] stack] hbt_typ 2.8 25] vb]
    set driver [dict get [odcml::describe odcml_zgldrv_1] stack]
    set receiver [dict get [odcml::describe odcml_zglrcv_1] stack]
    set follower [dict get $driver follower_a]
    set ohms [expr {$odcml::template::v_re / $follower}]
    for {set step 0} {$step < 20} {incr step} {
        set follower [expr {($vb - [odcml::check::vbe npn13G2v hbt_typ 25 $follower]) / $ohms}]
    }
    set sum [expr {2 * [dict get [odcml::describe odcml_buf_1] stack tail_a] + 2 * $follower \
        + [dict get $driver tail_a] + 2 * [dict get $receiver keepalive_a] + $odcml::receiver::divider_current}]
    set hand [expr {2.8 * $sum * 1e3}]
    list [format %.1f $hand] [expr {abs($power - $hand) / $hand < 0.10}]
} -result {16.7 1}

# The line's DC current where it is highest in the operating range: the
# fast HBT and rppd models, 2.94 V and 125 C. It must stay under the current
# that the Z wiring is sized for, and inside the wiring's density.
test z-wiring-highest {at hbt_bcs, res_bcs, 2.94 V and 125 C the line's current is under the Z wiring's sizing current and its density share under 1} -body {
    set sections {cornerMOSlv mos_tt cornerMOShv mos_tt cornerRES res_bcs cornerCAP cap_typ cornerHBT hbt_bcs cornerDIO dio_tt}
    set netlists [lmap name [odcml::cell_names] {file join build extracted $name.spice}]
    set folder [file join [tcltest::temporaryDirectory] odcml_line_zgl_highest]
    set log [odcml::benches::run $sections 2.94 125 benches/line_zgl.sp $netlists $folder]
    set waves [odcml::line::read_waves [file join $folder line.dat]]
    set figures [odcml::benches::line_figures zgl 5e9 $waves $log 2.94]
    file delete -force $folder
    set sizing [odcml::layout::driver_line_current [dict get [odcml::describe odcml_zgldrv_1] stack]]
    set current [expr {[dict get $figures line_current_ma] * 1e-3}]
    set share [dict get $figures line_density_share]
    puts [format "line at hbt_bcs, res_bcs, 2.94 V, 125 C: %.3f mA against %.3f mA sized, zgl_line_density %.3f" \
        [expr {$current * 1e3}] [expr {$sizing * 1e3}] $share]
    list [expr {$current <= $sizing}] [expr {$share < 1.0}] [dict get $figures errors]
} -result {1 1 0}

cleanupTests
