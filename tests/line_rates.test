# Line bench decks at clock rates other than 5 and 10 GHz. Run from the
# project root after make: tclsh tests/line_rates.test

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

proc deck_line {deck pattern} {
    lindex [regexp -all -inline -line $pattern $deck] 0
}

# Times of a PWL source line, in whole steps of 1 ps where they are on the grid
proc corners {deck source} {
    regexp -line "^$source \\S+ 0 pwl\\((.*)\\)\$" $deck -> points
    set times {}
    foreach {time level} $points {
        lappend times $time
    }
    return $times
}

proc off_grid {times} {
    set count 0
    foreach time $times {
        set steps [expr {$time / 1e-12}]
        if {abs($steps - round($steps)) > 1e-6} {
            incr count
        }
    }
    return $count
}

# Deck writer

test rates-deck {at 7.3 GHz the deck steps 1 ps to the first whole ps four bits past the pattern and keeps the solver's own time points} -body {
    set deck [odcml::benches::line zgl 7.3e9]
    set stop [expr {$odcml::benches::line_start + ([llength [odcml::benches::line_bits]] + 4) * 0.5 / 7.3e9}]
    list [format %.2f [expr {$stop * 1e12}]] [deck_line $deck {^tran .*}] \
        [llength [regexp -all -inline -line {^\.opt} $deck]] [llength [regexp -all -inline -line {interp} $deck]]
} -result {9994.52 {tran 1e-12 9.995e-09 0 1e-12} 0 0}

test rates-stop {the stop is on a whole ps at 8 GHz (9137.5 ps of bits) and stays where it was at 5 and 10 GHz} -body {
    lmap rate {8e9 5e9 1e10} {
        deck_line [odcml::benches::line ecl $rate] {^tran .*}
    }
} -result {{tran 1e-12 9.138e-09 0 1e-12} {tran 1e-12 1.45e-08 0 1e-12} {tran 1e-12 7.35e-09 0 1e-12}}

test rates-corners {every source corner lies on the 1 ps step grid, at 7.3 GHz and at 8 GHz's 62.5 ps bits} -body {
    set counts {}
    foreach kind {zgl ecl} rate {7.3e9 8e9} {
        set deck [odcml::benches::line $kind $rate]
        foreach source {vsrc_p vsrc_n} {
            set times [corners $deck $source]
            lappend counts [expr {[llength $times] > 100}] [off_grid $times]
        }
    }
    return $counts
} -result {1 0 1 0 1 0 1 0}

test rates-grid-rounding {corners move to the nearest whole step, and the edge keeps its 10 ps} -body {
    odcml::benches::on_step_grid {0 low 1.2625e-09 low 1.2725e-09 high 9.99452e-09 high} 1e-12
} -result {0 low 1.263e-09 low 1.273e-09 high 9.995e-09 high}

test rates-committed-sources {at 5 and 10 GHz the corners were on the grid already, so the sources are the committed decks' own} -body {
    set same {}
    foreach {kind rate name} {zgl 5e9 line_zgl ecl 1e10 line_ecl_10g} {
        set deck [odcml::benches::line $kind $rate]
        set committed [odcml::characterise::read_file [file join benches $name.sp]]
        foreach source {vsrc_p vsrc_n} {
            lappend same [expr {[deck_line $deck "^$source .*"] eq [deck_line $committed "^$source .*"]}]
        }
    }
    return $same
} -result {1 1 1 1}

test rates-garbled {a clock rate that is no positive number fails} -body {
    list [refusal {odcml::benches::line zgl 0}] [refusal {odcml::benches::line zgl -7.3e9}] \
        [refusal {odcml::benches::line ecl 7.3GHz}] [refusal {odcml::benches::line zgl {}}]
} -result {{odcml: line: clock rate '0' is not a positive number} {odcml: line: clock rate '-7.3e9' is not a positive number} {odcml: line: clock rate '7.3GHz' is not a positive number} {odcml: line: clock rate '' is not a positive number}}

# Repeated times, as ngspice wrote them at 8 GHz before the corners were on
# the grid, still fail

proc waves_file {text} {
    set path [file join [tcltest::temporaryDirectory] odcml_rates.dat]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test rates-repeated-row {a time written twice fails in read_waves and in check_waveform} -body {
    set rows [list " time v(y_p)" " 8.44900000e-09  2.79978149e+00" " 8.45000000e-09  2.79977105e+00" \
        " 8.45000000e-09  2.79977105e+00" " 8.45100000e-09  2.79976001e+00"]
    list [refusal {odcml::line::read_waves [waves_file [join $rows \n]]}] \
        [refusal {odcml::line::check_waveform {8.449e-9 8.45e-9 8.45e-9 8.451e-9} {2.7998 2.7998 2.7998 2.7998}}] \
        [refusal {odcml::line::check_waveform {8.449e-9 8.45e-9 8.448e-9} {2.7998 2.7998 2.7998}}]
} -cleanup {
    file delete [file join [tcltest::temporaryDirectory] odcml_rates.dat]
} -match glob -result {{odcml: line: *odcml_rates.dat line 4: time 8.45e-9 does not follow 8.45e-9} {odcml: line: time 8450.00 ps does not follow 8450.00 ps} {odcml: line: time 8448.00 ps does not follow 8450.00 ps}}

# One run: ZGL at ss and 8 GHz, which stopped with "timestep too small"
# before the corners were put on the step grid. It takes about 15 s.

test rates-run-8g {the ZGL bench at ss and 8 GHz runs in steps of at most 1 ps and carries every bit} -body {
    set sections {cornerMOSlv mos_ss cornerMOShv mos_ss cornerRES res_wcs cornerCAP cap_wcs cornerHBT hbt_wcs cornerDIO dio_ss}
    set netlists [lmap name [odcml::cell_names] {file join build extracted $name.spice}]
    set folder [file join [tcltest::temporaryDirectory] odcml_line_rates]
    file mkdir $folder
    set deck [file join $folder line_zgl_8g.sp]
    set channel [open $deck w]
    puts $channel [odcml::benches::line zgl 8e9]
    close $channel
    set run [file join $folder run]
    set log [odcml::benches::run $sections 2.66 125 $deck $netlists $run]
    set waves [odcml::line::read_waves [file join $run line.dat]]
    set figures [odcml::benches::line_figures zgl 8e9 $waves $log 2.66]
    set times [dict get $waves time]
    set widest [tcl::mathfunc::max {*}[lmap later [lrange $times 1 end] earlier [lrange $times 0 end-1] {
        expr {$later - $earlier}
    }]]
    list [dict get $figures errors] [dict get $figures errors_load] [expr {$widest < 1.001e-12}] \
        [expr {[dict get $figures rx_swing_mv] > 300}] [expr {[dict get $figures delay_ps] < 150}]
} -cleanup {
    file delete -force $folder
} -result {0 0 1 1 1}

cleanupTests
