# Line benches: waveforms, edges, levels and the figures taken from them.
# Run from the project root: tclsh tests/line.test

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odcml
if {[info commands odcml::line::figures] eq ""} {
    source [file join $root tcl odcml line.tcl]
}
cd $root

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

# Points in ps and mV as {times values} in s and V
proc wave {points} {
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times [expr {$time * 1e-12}]
        lappend values [expr {$value * 1e-3}]
    }
    list $times $values
}

# Crossings from {ps sense ...}, and back to ps for comparison
proc at {pairs} {
    set crossings {}
    foreach {time sense} $pairs {
        lappend crossings [list [expr {$time * 1e-12}] $sense]
    }
    return $crossings
}

proc edges {crossings} {
    lmap crossing $crossings {
        list [format %.3f [expr {[lindex $crossing 0] * 1e12}]] [lindex $crossing 1]
    }
}

proc in_ps {value} {
    format %.3f [expr {$value * 1e12}]
}

# Steps between 0 and 100 mV, the first rising, with 10 ps edges centred on
# the given times. overshoots maps an edge's index to the peak past its
# level, reached 30 ps after the centre.
proc steps {centres {overshoots {}}} {
    set level 0
    set points {0 0}
    set index 0
    foreach centre $centres {
        lappend points [expr {$centre - 5}] $level
        set level [expr {100 - $level}]
        lappend points [expr {$centre + 5}] $level
        if {[dict exists $overshoots $index]} {
            set peak [dict get $overshoots $index]
            lappend points [expr {$centre + 30}] [expr {$level ? $level + $peak : -$peak}] \
                [expr {$centre + 60}] $level
        }
        incr index
    }
    lappend points [expr {[lindex $centres end] + 400}] $level
    wave $points
}

# Reading waveforms

set small [file join $root tests cases waves_small.dat]
set channel [open $small]
set fixture [read $channel]
close $channel
set header [lindex [split $fixture \n] 0]
set rows [lrange [split [string trimright $fixture] \n] 1 end]

proc waves_file {text} {
    set path [file join [tcltest::temporaryDirectory] odcml_waves.dat]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc waves_variant {map} {
    global fixture
    waves_file [string map $map $fixture]
}

test waves-read {the reader keeps each column under its name} -body {
    set waves [odcml::line::read_waves $small]
    list [dict keys $waves] [llength [dict get $waves time]] [lindex [dict get $waves v(src_n)] 2] \
        [lindex [dict get $waves i(vsupply)] 2]
} -result {{time v(src_p) v(src_n) i(vsupply)} 5 2.6 -0.0071}

test waves-two-rows {two rows are enough, one is not} -body {
    set two [odcml::line::read_waves [waves_file [join [concat [list $header] [lrange $rows 0 1]] \n]]]
    list [dict get $two time] [refusal {odcml::line::read_waves [waves_file [join [list $header [lindex $rows 0]] \n]]}]
} -match glob -result {{0.0 1e-11} {odcml: line: *odcml_waves.dat needs 2 rows of data, it has 1}}

test waves-missing {a missing file fails} -body {
    refusal {odcml::line::read_waves [file join $root tests cases nowaves.dat]}
} -match glob -result {odcml: line: cannot read *nowaves.dat}

test waves-empty {an empty file and a blank header fail} -body {
    list [refusal {odcml::line::read_waves [waves_file ""]}] \
        [refusal {odcml::line::read_waves [waves_file "\n[join $rows \n]\n"]}]
} -match glob -result {{odcml: line: *odcml_waves.dat has no column names} {odcml: line: *odcml_waves.dat has no column names}}

test waves-no-names {rows written without wr_vecnames fail} -body {
    refusal {odcml::line::read_waves [waves_file [join $rows \n]]}
} -match glob -result {odcml: line: *odcml_waves.dat starts with column '0.00000000e+00', not time}

test waves-twice {a column named twice fails} -body {
    refusal {odcml::line::read_waves [waves_variant {v(src_n) v(src_p)}]}
} -match glob -result {odcml: line: *odcml_waves.dat names a column twice}

test waves-fields {a row short of a field fails} -body {
    refusal {odcml::line::read_waves [waves_variant {{2.60000000e+00  2.60000000e+00} 2.60000000e+00}]}
} -match glob -result {odcml: line: *odcml_waves.dat line 4 has 3 fields, not 4}

test waves-garbled {nan and inf are no numbers} -body {
    list [refusal {odcml::line::read_waves [waves_variant {-7.10000000e-03 nan}]}] \
        [refusal {odcml::line::read_waves [waves_variant {-7.10000000e-03 inf}]}]
} -match glob -result {{odcml: line: *line 4: i(vsupply) 'nan' is no number} {odcml: line: *line 4: i(vsupply) 'inf' is no number}}

test waves-order {a time that does not increase fails} -body {
    refusal {odcml::line::read_waves [waves_variant {{ 2.00000000e-11  2.60000000e+00} { 1.00000000e-11  2.60000000e+00}}]}
} -match glob -result {odcml: line: *odcml_waves.dat line 4: time 1e-11 does not follow 1e-11}

# Crossings

test crossings-interpolated {each crossing lies on the straight line between its samples} -body {
    lassign [wave {0 -100 10 100 20 100 30 -300}] times values
    list [edges [odcml::line::crossings $times $values 0.0]] [edges [odcml::line::crossings $times $values 0.05]]
} -result {{{5.000 rise} {22.500 fall}} {{7.500 rise} {21.250 fall}}}

test crossings-at-level {samples on the level make one crossing, and none if the wave turns back} -body {
    lassign [wave {0 -100 10 0 20 100}] times once
    lassign [wave {0 -100 10 0 20 0 30 100}] - held
    lassign [wave {0 -100 10 0 20 -100}] - touch
    list [edges [odcml::line::crossings $times $once 0]] \
        [edges [odcml::line::crossings [lindex [wave {0 0 10 0 20 0 30 0}] 0] $held 0]] \
        [odcml::line::crossings $times $touch 0]
} -result {{{10.000 rise}} {{10.000 rise}} {}}

test crossings-garbled {a value that is no number, unequal lengths and a bad level fail} -body {
    list [refusal {odcml::line::crossings {0 1e-12} {0.1 nan} 0}] \
        [refusal {odcml::line::crossings {0 1e-12 2e-12} {0.1 0.2} 0}] \
        [refusal {odcml::line::crossings {0 1e-12} {0.1 0.2} {}}]
} -result {{odcml: line: value 'nan' at 1.00 ps is no number} {odcml: line: 3 times for 2 values} {odcml: line: level '' is no number}}

# Delays

test delays-each-sense {the largest delay of each sense, whichever edge comes first} -body {
    set early [odcml::line::delays [at {0 rise 200 fall 400 rise 600 fall}] [at {20 rise 230 fall 435 rise 640 fall}]]
    set late [odcml::line::delays [at {0 rise 200 fall 400 rise 600 fall}] [at {35 rise 240 fall 420 rise 630 fall}]]
    lmap delays [list $early $late] {
        list [in_ps [dict get $delays rise]] [in_ps [dict get $delays fall]] \
            [dict get $delays rise_count] [dict get $delays fall_count]
    }
} -result {{35.000 40.000 2 2} {35.000 40.000 2 2}}

test delays-missed {an answer at the next source crossing of the same sense is a missed edge, just before it is not} -body {
    list [in_ps [dict get [odcml::line::delays [at {0 rise 100 fall 200 rise 300 fall}] [at {199 rise 250 fall 399 rise 420 fall}]] rise]] \
        [refusal {odcml::line::delays [at {0 rise 100 fall 200 rise 300 fall}] [at {200 rise 250 fall 399 rise 420 fall}]}]
} -result {199.000 {odcml: line: missed edge: the source rise at 0.00 ps has no answer before the next source rise}}

test delays-past-a-bit {an answer after the next source crossing of the other sense is still its own edge's} -body {
    set delays [odcml::line::delays [at {0 rise 50 fall 100 rise 150 fall}] [at {60 rise 110 fall 160 rise 210 fall}]]
    list [in_ps [dict get $delays rise]] [in_ps [dict get $delays fall]]
} -result {60.000 60.000}

test delays-no-answer {a source edge with no target edge after it fails} -body {
    refusal {odcml::line::delays [at {0 rise 200 fall}] [at {30 rise}]}
} -result {odcml: line: missed edge: the source fall at 200.00 ps has no answer before the next source fall}

test delays-one-sense {a source with no falling edge fails} -body {
    refusal {odcml::line::delays [at {0 rise}] [at {30 rise}]}
} -result {odcml: line: the source has no falling crossing}

test delays-garbled {a crossing with no time or sense fails} -body {
    list [refusal {odcml::line::delays {{x rise}} {}}] [refusal {odcml::line::delays [at {0 up}] {}}]
} -result {{odcml: line: source crossing 'x rise' is not a time and rise or fall} {odcml: line: source crossing '0.0 up' is not a time and rise or fall}}

test worst-delay-order {the larger of rise and fall wins in either order, rise on a tie} -body {
    list [odcml::line::worst_delay {rise 4e-11 fall 3e-11 rise_count 1 fall_count 1}] \
        [odcml::line::worst_delay {rise 3e-11 fall 4e-11 rise_count 1 fall_count 1}] \
        [odcml::line::worst_delay {rise 4e-11 fall 4e-11 rise_count 1 fall_count 1}]
} -result {{4e-11 rise} {4e-11 fall} {4e-11 rise}}

test worst-delay-missing {delays without a fall figure fail} -body {
    refusal {odcml::line::worst_delay {rise 4e-11}}
} -result {odcml: line: no fall delay in 'rise 4e-11'}

# Latency and bit errors

test latency-median {the median delay over the edges, of an odd and an even count} -body {
    list [in_ps [odcml::line::latency [at {0 rise 200 fall 400 rise}] [at {30 rise 250 fall 440 rise}]]] \
        [in_ps [odcml::line::latency [at {0 rise 200 fall 400 rise 600 fall}] [at {30 rise 250 fall 440 rise 636 fall}]]]
} -result {40.000 38.000}

test latency-missing {a source edge with no later target edge fails, and so do no edges} -body {
    list [refusal {odcml::line::latency [at {0 rise 200 fall}] [at {30 rise}]}] \
        [refusal {odcml::line::latency {} [at {30 rise}]}]
} -result {{odcml: line: the fall at 200.00 ps has no later fall in the target} {odcml: line: no source crossings to align on}}

# A differential wave of bits from start, 100 ps a bit, +-200 mV, with
# 10 ps edges centred on the bit boundaries
proc bit_wave {bits start} {
    set level [expr {[lindex $bits 0] ? 200 : -200}]
    set points [list 0 $level]
    set previous [lindex $bits 0]
    set index 0
    foreach bit $bits {
        if {$bit != $previous} {
            set boundary [expr {$start + $index * 100}]
            lappend points [expr {$boundary - 5}] $level
            set level [expr {-$level}]
            lappend points [expr {$boundary + 5}] $level
            set previous $bit
        }
        incr index
    }
    lappend points [expr {$start + ($index + 3) * 100}] $level
    wave $points
}

test errors-planted {a line 37 ps late with bit 3 turned over gives one error} -body {
    set bits {1 0 1 1 0 0 1 0}
    lassign [bit_wave $bits 50] source_times source
    lassign [bit_wave {1 0 1 0 0 0 1 0} 87] times diff
    lassign [bit_wave $bits 87] clean_times clean
    set latency [odcml::line::latency [odcml::line::crossings $source_times $source 0] \
        [odcml::line::crossings $times $diff 0]]
    list [in_ps $latency] [odcml::line::errors $times $diff $bits 100e-12 50e-12 $latency] \
        [odcml::line::errors $clean_times $clean $bits 100e-12 50e-12 $latency]
} -result {37.000 1 0}

test errors-outside {samples on the waveform's first and last points pass, 1 ps further out they fail} -body {
    set times [list [expr {0.5 * 100e-12}] 95e-12 105e-12 195e-12 205e-12 [expr {3.5 * 100e-12}]]
    set diff {0.2 0.2 -0.2 -0.2 0.2 0.2}
    list [odcml::line::errors $times $diff {1 0 1 1} 100e-12 0 0] \
        [refusal {odcml::line::errors $times $diff {1 0 1 1} 100e-12 -1e-12 0}] \
        [refusal {odcml::line::errors $times $diff {1 0 1 1} 100e-12 1e-12 0}]
} -result {0 {odcml: line: bit 0 samples at 49.00 ps, outside the waveform from 50.00 ps to 350.00 ps} {odcml: line: bit 3 samples at 351.00 ps, outside the waveform from 50.00 ps to 350.00 ps}}

test errors-garbled {a bit other than 0 or 1, no bits and a bad bit time fail} -body {
    lassign [bit_wave {1 0 1} 0] times diff
    list [refusal {odcml::line::errors $times $diff {1 2 1} 100e-12 0 0}] \
        [refusal {odcml::line::errors $times $diff {} 100e-12 0 0}] \
        [refusal {odcml::line::errors $times $diff {1 0 1} 0 0 0}]
} -result {{odcml: line: bit 1 is '2', not 0 or 1} {odcml: line: no bits to check} {odcml: line: bit time '0' is not a positive number}}

# Settled levels, swing and ringing

test levels-settled {runs of 3.0 bit times settle} -body {
    lassign [steps {100 400 700}] times values
    set crossings [odcml::line::crossings $times $values 0.05]
    lmap level [odcml::line::levels $times $values $crossings 100e-12] {format %.4f $level}
} -result {0.1000 0.0000}

test levels-short {a high run of 2.9 bit times does not settle} -body {
    lassign [steps {100 390 690}] times values
    set crossings [odcml::line::crossings $times $values 0.05]
    refusal {odcml::line::levels $times $values $crossings 100e-12}
} -result {odcml: line: no high run of 3.0 bit times to settle on}

test levels-no-low {a wave with no settled low fails} -body {
    lassign [steps {100 500}] times values
    set crossings [odcml::line::crossings $times $values 0.05]
    refusal {odcml::line::levels $times $values $crossings 100e-12}
} -result {odcml: line: no low run of 3.0 bit times to settle on}

test levels-median {the settled high is the median over the runs} -body {
    lassign [wave {0 0 95 0 105 100 495 100 505 0 895 0 905 104 1295 104 1305 0 1695 0 1705 98 2095 98 2105 0 2500 0}] times values
    set crossings [odcml::line::crossings $times $values 0.05]
    format %.4f [lindex [odcml::line::levels $times $values $crossings 100e-12] 0]
} -result 0.1000

test swing-steps {the swing is high less low} -body {
    lassign [steps {100 500 900}] times values
    format %.4f [odcml::line::swing $times $values [odcml::line::crossings $times $values 0.05] 100e-12]
} -result 0.1000

test ringing-overshoot {a 100 mV step with a 12 mV overshoot rings 12 per cent} -body {
    lassign [steps {100 500 900} {0 12}] times values
    lassign [odcml::line::ringing $times $values [odcml::line::crossings $times $values 0.05] 100e-12] pct time
    list [format %.3f $pct] [in_ps $time]
} -result {12.000 130.000}

test ringing-order {the worse of an overshoot and an undershoot wins in either order} -body {
    set result {}
    foreach overshoots {{0 12 1 5} {0 5 1 12}} {
        lassign [steps {100 500 900} $overshoots] times values
        lassign [odcml::line::ringing $times $values [odcml::line::crossings $times $values 0.05] 100e-12] pct time
        lappend result [list [format %.3f $pct] [in_ps $time]]
    }
    set result
} -result {{12.000 130.000} {12.000 530.000}}

test ringing-window {an excursion 99 ps after the edge counts, 101 ps after it does not} -body {
    set result {}
    foreach offset {99 101} {
        lassign [wave [list 0 0 95 0 105 100 [expr {100 + $offset}] 112 [expr {130 + $offset}] 100 495 100 505 0 895 0 905 100 1300 100]] times values
        lappend result [format %.3f [lindex [odcml::line::ringing $times $values [odcml::line::crossings $times $values 0.05] 100e-12] 0]]
    }
    set result
} -result {12.000 0.000}

test ringing-clean {edges with no excursion give 0 and no time} -body {
    lassign [steps {100 500 900}] times values
    odcml::line::ringing $times $values [odcml::line::crossings $times $values 0.05] 100e-12
} -result {0.0 {}}

test ringing-short {a waveform ending within a bit of an edge fails} -body {
    lassign [wave {0 0 95 0 105 100 495 100 505 0 895 0 905 100 980 100}] times values
    refusal {odcml::line::ringing $times $values [odcml::line::crossings $times $values 0.05] 100e-12}
} -result {odcml: line: the waveform ends before a bit time after the rise at 900.00 ps}

# Power

test power-supplies {two supplies delivering 4 and 3 mA at 2.8 V} -body {
    format %.2f [odcml::line::power {-4e-3 -3e-3} 2.8]
} -result 19.60

test power-garbled {a current that is no number, no currents and the wrong sign fail} -body {
    list [refusal {odcml::line::power {-4e-3 nan} 2.8}] [refusal {odcml::line::power {} 2.8}] \
        [refusal {odcml::line::power {4e-3 -1e-3} 2.8}]
} -result {{odcml: line: supply current 'nan' is no number} {odcml: line: no supply currents} {odcml: line: the supplies take in 8.400 mW; a delivering source reads a negative current}}

# PRBS7

test prbs7-sequence {from 0000001: five zeros first, a period of 127 bits with 64 ones, runs of up to 7 ones and 6 zeros} -body {
    set bits [odcml::line::prbs7 254]
    set longest {0 0 1 0}
    foreach run [regexp -all -inline {0+|1+} [join $bits ""]] {
        set symbol [string index $run 0]
        dict set longest $symbol [expr {max([dict get $longest $symbol], [string length $run])}]
    }
    list [lrange $bits 0 7] [expr {[lrange $bits 0 126] eq [lrange $bits 127 253]}] \
        [tcl::mathop::+ {*}[lrange $bits 0 126]] [dict get $longest 1] [dict get $longest 0]
} -result {{0 0 0 0 0 1 1 0} 1 64 7 6}

test prbs7-seed {any seed from 1 to 127 runs the same sequence from another point} -body {
    set twice [join [odcml::line::prbs7 254] ""]
    list [expr {[string first [join [odcml::line::prbs7 127 127] ""] $twice] >= 0}] \
        [expr {[string first [join [odcml::line::prbs7 127 64] ""] $twice] >= 0}]
} -result {1 1}

test prbs7-limits {seeds 0 and 128, a garbled seed and a negative count fail} -body {
    list [refusal {odcml::line::prbs7 10 0}] [refusal {odcml::line::prbs7 10 128}] \
        [refusal {odcml::line::prbs7 10 x}] [refusal {odcml::line::prbs7 -1}]
} -result {{odcml: line: PRBS7 seed '0' is outside 1 to 127} {odcml: line: PRBS7 seed '128' is outside 1 to 127} {odcml: line: PRBS7 seed 'x' is outside 1 to 127} {odcml: line: bit count '-1' is not a whole number}}

# The bench's figures

# One side of a line signal in ps and mV: bits from 100 ps at 100 ps a bit,
# 10 ps edges centred delay after the bit boundaries, and each rising edge
# peaking peak mV over high 25 ps after its centre
proc side {bits delay low high peak} {
    set level [expr {[lindex $bits 0] ? $high : $low}]
    set points [list 0 $level]
    set previous [lindex $bits 0]
    set index 0
    foreach bit $bits {
        if {$bit != $previous} {
            set centre [expr {100 + $index * 100 + $delay}]
            lappend points [expr {$centre - 5}] $level
            set level [expr {$bit ? $high : $low}]
            lappend points [expr {$centre + 5}] $level
            if {$bit && $peak} {
                lappend points [expr {$centre + 25}] [expr {$high + $peak}] [expr {$centre + 50}] $high
            }
            set previous $bit
        }
        incr index
    }
    lappend points [expr {100 + $index * 100 + 400}] $level
    return $points
}

# Source, receiver input 20 ps later and receiver output 50 ps later, all
# on one 5 ps grid
proc line_waves {bits output_p output_n peak_p peak_n} {
    set inverse [lmap bit $bits {expr {!$bit}}]
    set columns [dict create \
        v(src_p) [side $bits 0 2500 2700 0] v(src_n) [side $inverse 0 2500 2700 0] \
        v(rx_in_p) [side $bits 20 2450 2650 $peak_p] v(rx_in_n) [side $inverse 20 2450 2650 $peak_n] \
        v(rx_out_p) [side $bits 50 [expr {2600 - $output_p}] 2600 0] \
        v(rx_out_n) [side $inverse 50 [expr {2600 - $output_n}] 2600 0]]
    set grid {}
    for {set time 0} {$time <= 100 + [llength $bits] * 100 + 400} {incr time 5} {
        lappend grid [expr {$time * 1e-12}]
    }
    set waves [dict create time $grid]
    dict for {name points} $columns {
        lassign [wave $points] times values
        dict set waves $name [lmap time $grid {odcml::line::sample $times $values $time}]
    }
    return $waves
}

set probes {source {v(src_p) v(src_n)} input {v(rx_in_p) v(rx_in_n)} output {v(rx_out_p) v(rx_out_n)}}
set bits [odcml::line::prbs7 40]

proc summary {figures} {
    list [dict get $figures errors] [format %.1f [dict get $figures rx_swing_mv]] \
        [format %.1f [dict get $figures delay_ps]] [dict get $figures delay_sense] \
        [format %.1f [dict get $figures ringing_pct]] [format %.1f [dict get $figures ringing_at_ps]] \
        [format %.2f [dict get $figures power_mw]]
}

# Unequal output sides move the differential crossing 0.17 ps off the
# centre of the edge: later on rising edges when p swings more, on falling
# edges when n does.
test figures-sides {the smaller output swing and the worse input ringing, with p or n the worse} -body {
    list [summary [odcml::line::figures [line_waves $bits 300 280 30 10] $probes $bits 100e-12 100e-12 {-4e-3 -3e-3} 2.8]] \
        [summary [odcml::line::figures [line_waves $bits 280 300 10 30] $probes $bits 100e-12 100e-12 {-4e-3 -3e-3} 2.8]]
} -result {{0 280.0 50.2 rise 15.0 645.0 19.60} {0 280.0 50.2 fall 15.0 845.0 19.60}}

test figures-missing {a probe with no column in the waveforms fails} -body {
    refusal {odcml::line::figures [line_waves $bits 300 300 0 0] [dict set probes output {v(rx_out_p) v(rx_out_x)}] \
        $bits 100e-12 100e-12 {-4e-3} 2.8}
} -result {odcml: line: the waveforms have no column v(rx_out_x) for the output}

file delete -force [file join [tcltest::temporaryDirectory] odcml_waves.dat]
test states-either-order {the settled values of each state come back in state order, even when the high state's is the lower} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        lappend times [expr {$index * 1e-12}]
        lappend values [expr {$index < 500 ? 2e-3 : 0.0}]
    }
    set edges [list [list 100e-12 rise] [list 500e-12 fall] [list 900e-12 rise]]
    lmap value [odcml::line::states $times $values $edges 100e-12] {format %.4f [expr {$value * 1e3}]}
} -result {2.0000 0.0000}

# Eye diagram

test eye-windows {a waveform of four bits gives two windows of two bits} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 40} {incr index} {
        lappend times [expr {$index * 10e-12}]
        lappend values [expr {($index / 10) % 2 ? 0.3 : -0.3}]
    }
    set svg [odcml::benches::eye_svg $times $values 100e-12 0.0 test]
    llength [regexp -all -inline {<polyline } $svg]
} -result 2

test eye-flat {a flat waveform fails} -body {
    refusal {odcml::benches::eye_svg {0 1e-12 2e-12} {0.1 0.1 0.1} 100e-12 0.0 test}
} -result {odcml: line: the waveform for the eye is flat}

test eye-late-start {a start after the waveform's end fails} -body {
    refusal {odcml::benches::eye_svg {0 1e-12 2e-12} {0.1 0.2 0.1} 100e-12 1e-9 test}
} -match glob -result {odcml: line: no part of the waveform lies after *}

# Z wiring against the line's current: the driver's 1.45 um of Metal2 and
# the receiver's 1.68 um with its 15 % keep-alive, at 2 mA/um

test z-share-hand {1.97 mA fills 0.679 of the driver's Z wiring, which is the narrower} -body {
    set hand [expr {1.97e-3 / (1.45 * 2.0e-3)}]
    list [format %.3f [odcml::benches::z_wiring_share zgl 1.97e-3]] [format %.3f $hand]
} -result {0.679 0.679}

test z-share-limit {2.9 mA fills the driver's wiring exactly, 2.91 mA is past it} -body {
    list [format %.4f [odcml::benches::z_wiring_share zgl 2.9e-3]] \
        [expr {[odcml::benches::z_wiring_share zgl 2.91e-3] > 1.0}]
} -result {1.0000 1}

test z-share-either-side {the narrower side sets the share, driver or receiver} -body {
    set saved [info body odcml::layout::receiver_z_width]
    try {
        proc odcml::layout::receiver_z_width {stack} {return 0.96}
        set receiver [odcml::benches::z_wiring_share zgl 1.97e-3]
    } finally {
        proc odcml::layout::receiver_z_width {stack} $saved
    }
    list [format %.3f $receiver] [format %.3f [expr {1.97e-3 * 1.15 / (0.96 * 2.0e-3)}]] \
        [format %.3f [odcml::benches::z_wiring_share zgl 1.97e-3]]
} -result {1.180 1.180 0.679}

test z-share-ecl {an ECL line has no Z wiring} -body {
    odcml::benches::z_wiring_share ecl 1.2e-3
} -result 0.0

test z-share-garbled {a line current that is no number fails} -body {
    refusal {odcml::benches::z_wiring_share zgl lots}
} -result {odcml: line: a line current of 'lots' A is not a number}

cleanupTests
