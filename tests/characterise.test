# Characteriser and Liberty writer. Run from the project root after make:
# tclsh tests/characterise.test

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

set buffer [odcml::describe odcml_buf_1]
set names [odcml::characterise::expected $buffer]

# A log with every expected value, each 1e-12
proc good_log {names} {
    join [lmap name $names {format "%s = 1.000000e-12" $name}] \n
}

# meas parsing

test parse-complete {every expected value is read} -body {
    set values [odcml::characterise::parse [good_log $names] $names odcml_buf_1]
    list [dict size $values] [expr {[dict size $values] == [llength $names]}]
} -result [list [llength $names] 1]

test parse-missing {a missing delay names the arc and the grid point} -body {
    set log [good_log [lsearch -all -inline -not -exact $names delay_y_rise_s2l3]]
    refusal {odcml::characterise::parse $log $names odcml_buf_1}
} -result {odcml: odcml_buf_1: no value for Y rise delay at slew 10 ps, load 7 fF (delay_y_rise_s2l3)}

test parse-garbled {a value that is no number names the arc and the grid point} -body {
    set log [string map {"slew_y_n_fall_s4l1 = 1.000000e-12" "slew_y_n_fall_s4l1 = failed"} [good_log $names]]
    refusal {odcml::characterise::parse $log $names odcml_buf_1}
} -result {odcml: odcml_buf_1: value 'failed' of Y_N fall slew at slew 20 ps, load 1 fF (slew_y_n_fall_s4l1) is not a number}

test parse-nan {nan is no value} -body {
    set log [string map {"delay_y_fall_m1n2 = 1.000000e-12" "delay_y_fall_m1n2 = nan"} [good_log $names]]
    refusal {odcml::characterise::parse $log $names odcml_buf_1}
} -match glob -result {*value 'nan' of Y fall delay at slew 7.5 ps, load 5.5 fF*}

test parse-empty {an empty log fails} -body {
    refusal {odcml::characterise::parse "" $names odcml_buf_1}
} -match glob -result {odcml: odcml_buf_1: no value for *}

# Arcs from the pin functions

test arcs-buffer {Y follows A and Y_N inverts it} -body {
    lmap arc [odcml::characterise::arcs $buffer] {list [dict get $arc output] [dict get $arc sense]}
} -result {{Y positive_unate} {Y_N negative_unate}}

test arcs-two-pairs {a cell with two input pairs is refused until side states exist} -body {
    set description $buffer
    dict set description ports {A A_N B B_N Y Y_N VB VCC VEE}
    dict set description pins B {direction input level L1 pair B_N}
    dict set description pins B_N {direction input level L1 pair B}
    refusal {odcml::characterise::arcs $description}
} -result {odcml: odcml_buf_1: only cells with one complementary input pair are characterised so far}

test arcs-constant {an output that does not follow the input is refused} -body {
    set description $buffer
    dict set description pins Y function {A | !A}
    refusal {odcml::characterise::arcs $description}
} -result {odcml: odcml_buf_1: Y does not follow A}

test corner-unknown {a corner the specification does not name is refused} -body {
    refusal {odcml::characterise::corner nokit}
} -result {odcml: unknown corner 'nokit' (known: tt, ss)}

# Interpolation between grid points: the worst point is picked in either order

set flat {{1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1}}
proc between_with {first second} {
    list [list $first 1 1] [list 1 1 $second] {1 1 1}
}

test miss-first-worse {the larger miss wins when it comes first} -body {
    set miss [odcml::characterise::worst_miss [lmap row $flat {lmap value $row {expr {$value * 1e-3}}}] \
        [lmap row [between_with 1.5 1.2] {lmap value $row {expr {$value * 1e-3}}}]]
    list [dict get $miss slews] [dict get $miss loads] [format %.3f [expr {[dict get $miss excess] * 1e3}]]
} -result {{5 10} {1 4} -0.500}

test miss-second-worse {the larger miss wins when it comes second} -body {
    set miss [odcml::characterise::worst_miss [lmap row $flat {lmap value $row {expr {$value * 1e-3}}}] \
        [lmap row [between_with 1.2 1.5] {lmap value $row {expr {$value * 1e-3}}}]]
    list [dict get $miss slews] [dict get $miss loads] [format %.3f [expr {[dict get $miss excess] * 1e3}]]
} -result {{10 15} {7 10} -0.500}

test miss-just-past {a point 1.01 ps off a 1 ps table is a miss} -body {
    set miss [odcml::characterise::worst_miss [lmap row $flat {lmap value $row {expr {$value * 1e-3}}}] \
        [lmap row [between_with 2.01 1] {lmap value $row {expr {$value * 1e-3}}}]]
    expr {[dict get $miss excess] > 0}
} -result 1

test miss-just-inside {a point 0.99 ps off a 1 ps table is no miss} -body {
    set miss [odcml::characterise::worst_miss [lmap row $flat {lmap value $row {expr {$value * 1e-3}}}] \
        [lmap row [between_with 1.99 1] {lmap value $row {expr {$value * 1e-3}}}]]
    expr {[dict get $miss excess] > 0}
} -result 0

test miss-percent {past 1 ps, 2.5 per cent of the value is allowed} -body {
    set table [lmap row $flat {lmap value $row {expr {$value * 0.1}}}]
    set inside [odcml::characterise::worst_miss $table {{0.1024 0.1 0.1} {0.1 0.1 0.1} {0.1 0.1 0.1}}]
    set outside [odcml::characterise::worst_miss $table {{0.1026 0.1 0.1} {0.1 0.1 0.1} {0.1 0.1 0.1}}]
    list [expr {[dict get $inside excess] > 0}] [expr {[dict get $outside excess] > 0}]
} -result {0 1}

test miss-short {points that do not fit the table fail} -body {
    refusal {odcml::characterise::worst_miss $flat {{1 1 1 1} {1 1 1} {1 1 1}}}
} -result {odcml: the table and the points between its grid points do not fit}

# Liberty reading for the Verilog delays

set liberty [file join [tcltest::temporaryDirectory] odcml_test.lib]
proc write_liberty {text} {
    global liberty
    set out [open $liberty w]
    puts $out $text
    close $out
}
set sample {library (odcml_test) {
  cell (odcml_buf_1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          values ( \
            "0.001, 0.002", \
            "0.003, 0.004" );
        }
        cell_fall (delay_template) {
          values ( \
            "0.005, 0.006", \
            "0.007, x" );
        }
      }
    }
  }
}}

test read-delay {the entry at a slew row and load column is read} -body {
    write_liberty $sample
    list [odcml::liberty::read_delay $liberty odcml_buf_1 Y A cell_rise 1 0] \
        [odcml::liberty::read_delay $liberty odcml_buf_1 Y A cell_fall 0 1]
} -result {0.003 0.006}

test read-delay-garbled {an entry that is no number fails} -body {
    write_liberty $sample
    refusal {odcml::liberty::read_delay $liberty odcml_buf_1 Y A cell_fall 1 1}
} -match glob -result {*cell_fall row 2 column 2 is not a number: 'x'}

test read-delay-no-cell {a missing cell fails} -body {
    write_liberty $sample
    refusal {odcml::liberty::read_delay $liberty odcml_buf_2 Y A cell_rise 0 0}
} -match glob -result {*has no cell odcml_buf_2}

test read-delay-no-table {a missing table fails} -body {
    write_liberty $sample
    refusal {odcml::liberty::read_delay $liberty odcml_buf_1 Y A rise_transition 0 0}
} -match glob -result {*odcml_buf_1/Y has no rise_transition table}

test read-delay-no-row {a row past the table fails} -body {
    write_liberty $sample
    refusal {odcml::liberty::read_delay $liberty odcml_buf_1 Y A cell_rise 2 0}
} -match glob -result {*cell_rise has no row 3}

test lef-area-missing {a LEF with no SIZE line fails} -body {
    write_liberty "MACRO odcml_buf_1\nEND odcml_buf_1"
    refusal {odcml::liberty::lef_area $liberty}
} -match glob -result {*has no SIZE line}

# Wiring capacitance of a line input

set wired "Cw1 Z VEE 1.5e-15\nCw2 Y Z 0.5e-15\nCw3 Y VEE 9e-15\nX1 Z rb VEE rppd l=1u w=1u"

test wiring-sum {every capacitor on the net counts, whichever side it names the net} -body {
    format %.2f [odcml::characterise::wiring_capacitance $wired Z]
} -result 2.00

test wiring-none {a net with no capacitor fails} -body {
    refusal {odcml::characterise::wiring_capacitance $wired rb}
} -result {odcml: the netlist has no capacitance on rb}

test wiring-garbled {a capacitor value that is no number fails} -body {
    refusal {odcml::characterise::wiring_capacitance "Cw1 Z VEE 1.5f" Z}
} -result {odcml: capacitor value '1.5f' of Z is no number}

test timed-line {a line output has no delay tables; an L1 output has} -body {
    list [odcml::characterise::timed [odcml::describe odcml_zgldrv_1] Z] [odcml::characterise::timed $buffer Y]
} -result {0 1}

# Levels and libraries

test drive-l1 {an L1 pin swings from VCC - 0.3 V to VCC at any corner} -body {
    lmap value [odcml::template::drive L1 ss 2.66] {format %.3f $value}
} -result {2.360 2.660}

test drive-corner {an L2 pin's level is the corner's own} -body {
    lmap value [concat [odcml::template::drive L2 tt 2.8] [odcml::template::drive L2 ss 2.66]] {format %.3f $value}
} -result {1.628 1.920 1.558 1.847}

test drive-unknown {a level with no values at a corner fails} -body {
    refusal {odcml::template::drive L3 tt 2.8}
} -result {odcml: no level L3 at corner tt}

test drive-unknown-corner {a corner with no levels fails} -body {
    refusal {odcml::template::drive L2 nokit 2.8}
} -result {odcml: no level L2 at corner nokit}

test level-share {a share of the swing is measured from the low level} -body {
    format %.3f [odcml::characterise::level tt L1 0.2]
} -result 2.560

test library-l1 {a cell with L1 inputs goes into the main library} -body {
    odcml::characterise::library $buffer
} -result {}

test library-l2 {a cell with an L2 input goes into the ECL library} -body {
    odcml::characterise::library [dict set buffer pins A level L2]
} -result ecl

test fixture-bias {a buffer's fixture is the bias cell alone} -body {
    lassign [odcml::characterise::fixture_of $buffer] lines cells
    list [llength $lines] $cells
} -result {2 odcml_bias_1}

test library-cell-none {a topology with no cell in the library fails} -body {
    refusal {odcml::library_cell nokit_buffer}
} -result {odcml: the library needs exactly one nokit_buffer cell, it has 0}

test library-cells-order {every cell of a topology comes back in library order} -body {
    odcml::library_cells cml_buffer
} -result {odcml_buf_1 odcml_buf_2}

test library-cells-none {a topology with no cell in the library fails} -body {
    refusal {odcml::library_cells nokit_buffer}
} -result {odcml: the library has no nokit_buffer cell}

test library-cell-two {a topology with two cells fails} -body {
    refusal {odcml::library_cell cml_buffer}
} -result {odcml: the library needs exactly one cml_buffer cell, it has 2}

test level-expression-corners {a level expression gives the corner's level at each corner's supply} -body {
    set expression [odcml::characterise::level_expression L2 1.0]
    set values {}
    foreach corner {tt ss} {
        set vdd [dict get [odcml::characterise::corner $corner] vdd]
        lappend values [expr {abs([expr [string map [list vdd $vdd] $expression]] - [odcml::characterise::level $corner L2 1.0]) < 1e-4}]
    }
    set values
} -result {1 1}

test level-expression-fixed {a level that is the same offset at both corners has no slope} -body {
    odcml::characterise::level_expression L1 0.1
} -result {vdd - 0.2700}

# Each cell's own input levels in signoff/odcml.toml are the characteriser's
test levels-config {the [[cell]] input levels of signoff/odcml.toml are the level expressions} -body {
    set channel [open signoff/odcml.toml]
    set text [read $channel]
    close $channel
    set checked {}
    foreach {- name levels} [regexp -all -inline {\[\[cell\]\]\nname = "(\w+)"\n(?:legal = [^\n]*\n)?levels = \{([^\n]*)\}} $text] {
        set description [odcml::describe $name]
        foreach {- pin low high} [regexp -all -inline {(\w+) = \["([^"]*)", "([^"]*)"\]} $levels] {
            if {[dict get $description pins $pin direction] ne "input"} {
                continue
            }
            set pin_level [dict get $description pins $pin level]
            set expected [lmap share {0.0 1.0} {odcml::characterise::level_expression $pin_level $share}]
            if {$pin_level eq "L1"} {
                set expected {{vdd - 0.3} vdd}
            }
            if {[list $low $high] ne $expected} {
                return "$name $pin: [list $low $high] is not $expected"
            }
            lappend checked "$name $pin"
        }
    }
    llength $checked
} -result 20

# The fixtures in signoff/odcml.toml are the characteriser's
test fixture-same {the library's fixture and each cell's own in signoff/odcml.toml are the characteriser's} -body {
    set channel [open signoff/odcml.toml]
    set text [read $channel]
    close $channel
    regexp {\[library\].*?\nfixture = """\n(.*?)"""} $text -> library
    set found [list [string equal [string trim $library] [string trim $odcml::characterise::fixture]]]
    foreach block [lrange [split [string map [list "\n\[\[" \x01] $text] \x01] 1 end] {
        if {[regexp {^cell\]\]\nname = "(\w+)".*\nfixture = """\n(.*?)"""} $block -> name lines] && $lines ne ""} {
            lassign [odcml::characterise::fixture_of [odcml::describe $name]] expected
            lappend found [list $name [string equal [string trim $lines] [join $expected \n]]]
        }
    }
    set found
} -result {1 {odcml_zgldrv_1 1}}

# Hand calculations against the characterisation of odcml_buf_1 at tt

set log [file join build characterise tt odcml_buf_1 deck.log]
set values [odcml::characterise::parse [odcml::characterise::read_file $log] $names "odcml_buf_1 at tt"]
set results [odcml::characterise::tables $buffer $values tt]
set load_ohms [dict get $buffer stack load_ohms]
set tail_a [dict get $buffer stack tail_a]

test tables-miss {a point between grid points far off its table stops the run} -body {
    set bent $values
    dict set bent delay_y_rise_m4n4 [expr {[dict get $values delay_y_rise_m4n4] + 2e-12}]
    refusal {odcml::characterise::tables $buffer $bent tt "odcml_buf_1 at tt"}
} -match glob -result {odcml: odcml_buf_1 at tt: Y cell_rise between slews 20 and 40 ps and loads 10 and 16 fF:*add a grid point there}

test run-no-netlist {a missing extracted netlist stops the run before any simulation} -body {
    refusal {odcml::characterise::run odcml_buf_1 tt /nonexistent/{cell}.spice [tcltest::temporaryDirectory] 1}
} -result {odcml: odcml_buf_1: no extracted netlist /nonexistent/odcml_buf_1.spice (run signoff extract first)}

test hand-swing {the output swing is I x R_L (0.3 V) within 10 per cent} -body {
    set swing [expr {[dict get $values level_y_high_s1l1] - [dict get $values level_y_low_s1l1]}]
    set hand [expr {$tail_a * $load_ohms}]
    list [format %.3f $hand] [expr {abs($swing - $hand) / $hand < 0.10}]
} -result {0.300 1}

# A rising output charges its load through R_L alone, so each added fF
# adds ln 2 x R_L to the mid-swing delay. The falling edge is pulled by the
# tail and is faster, so a swapped edge misses by far more than the margin.
test hand-delay {the rising delay grows by ln2 x R_L per fF of load within 20 per cent} -body {
    set row [lindex [dict get $results arcs Y cell_rise] 0]
    set loads $odcml::characterise::loads_ff
    set slope [expr {([lindex $row end] - [lindex $row 2]) * 1e-9 / (([lindex $loads end] - [lindex $loads 2]) * 1e-15)}]
    set hand [expr {log(2) * $load_ohms}]
    list [format %.0f $hand] [expr {abs($slope - $hand) / $hand < 0.20}]
} -result {208 1}

test hand-delay-fall-differs {the falling edge's slope is outside the rising edge's margin} -body {
    set row [lindex [dict get $results arcs Y cell_fall] 0]
    set loads $odcml::characterise::loads_ff
    set slope [expr {([lindex $row end] - [lindex $row 2]) * 1e-9 / (([lindex $loads end] - [lindex $loads 2]) * 1e-15)}]
    set hand [expr {log(2) * $load_ohms}]
    expr {abs($slope - $hand) / $hand < 0.20}
} -result 0

file delete $liberty
# One figure of each new cell against a hand figure, at tt

proc cell_values {name} {
    set description [odcml::describe $name]
    set log [file join build characterise tt $name deck.log]
    list $description [odcml::characterise::parse [odcml::characterise::read_file $log] \
        [odcml::characterise::expected $description] "$name at tt"]
}

# The follower puts Y one Vbe under the high collector (VCC)
test hand-ecl-shift {the ECL buffer's high output is one follower Vbe under VCC within 10 mV} -body {
    lassign [cell_values odcml_eclbuf_1] description values
    set stack [dict get $description stack]
    set hand [odcml::check::vbe npn13G2 hbt_typ 25 [expr {[dict get $stack follower_a] / [dict get $stack follower_nx]}]]
    set shift [expr {2.8 - [dict get $values level_y_high_s1l1]}]
    list [format %.3f $hand] [expr {abs($shift - $hand) < 0.010}]
} -result {0.878 1}

# The line current plus the keep-alive flows through R_L on the on side,
# the keep-alive alone on the off side
test hand-receiver-swing {the receiver's swing is the line current times R_L within 10 per cent} -body {
    lassign [cell_values odcml_zglrcv_1] description values
    set stack [dict get $description stack]
    set swing [expr {[dict get $values level_y_high_s1l1] - [dict get $values level_y_low_s1l1]}]
    set hand [expr {[dict get $stack tail_a] * [dict get $stack load_ohms]}]
    list [format %.3f $hand] [expr {abs($swing - $hand) / $hand < 0.10}]
} -result {0.300 1}

# The driver's tail is fed through the line from the receiver's supply, so
# its own VCC carries the two followers. Each pull-down runs from VB through
# its 300 ohm emitter resistor at half the replica's current density, so its
# current is solved from VB and the Vbe table rather than taken as 0.5 mA.
test hand-driver-power {the driver's static power is VCC times its two follower currents within 10 per cent} -body {
    lassign [cell_values odcml_zgldrv_1] description values
    set stack [dict get $description stack]
    set vb [dict get [odcml::bias::solve [dict get [odcml::describe odcml_bias_1] stack] hbt_typ 2.8 25] vb]
    set ohms [expr {$odcml::template::v_re / [dict get $stack follower_a]}]
    set current [dict get $stack follower_a]
    for {set step 0} {$step < 20} {incr step} {
        set current [expr {($vb - [odcml::check::vbe npn13G2v hbt_typ 25 $current]) / $ohms}]
    }
    set hand [expr {2.8 * 2 * $current * 1e6}]
    set power [expr {-2.8 * [dict get $values current_vcc_low_s1l1] * 1e6}]
    list [format %.0f [expr {round($hand / 100) * 100}]] [expr {abs($power - $hand) / $hand < 0.10}]
} -result {3200 1}

cleanupTests
