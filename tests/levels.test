# The template's L2 and line levels against the extracted cells.
# Run from the project root after make: tclsh tests/levels.test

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

set good "v(ecl_y) = 1.92\nv(ecl_y_n) = 1.63\nv(z) = 1.84\nv(z_n) = 1.76"

test parse-offsets {levels come back as offsets from VCC} -body {
    set levels [odcml::levels::parse $good 2.8]
    dict map {level sides} $levels {dict map {side value} $sides {format %.2f $value}}
} -result {L2 {low -1.17 high -0.88} line {low -1.04 high -0.96}}

test parse-missing {a node with no voltage fails} -body {
    refusal {odcml::levels::parse [join [lrange [split $good \n] 0 2] \n] 2.8}
} -result {odcml: levels: no voltage for z_n}

test parse-garbled {a voltage that is no number fails} -body {
    refusal {odcml::levels::parse [string map {1.84 nan} $good] 2.8}
} -result {odcml: levels: v(z) is no number: 'nan'}

test compare-inside {a template value 2 mV off passes, 2.1 mV off is named} -body {
    set saved $odcml::template::corner_levels
    set measured {}
    dict for {corner levels} $saved {
        dict for {level sides} $levels {
            dict for {side value} $sides {
                dict set measured $corner $level $side [expr {$value + 0.002}]
            }
        }
    }
    set inside [llength [odcml::levels::compare $measured]]
    dict set measured tt line high [expr {[dict get $saved tt line high] - 0.0021}]
    list $inside [odcml::levels::compare $measured]
} -result [list 0 [list [list tt line high [dict get $odcml::template::corner_levels tt line high] \
    [format %.4f [expr {[dict get $odcml::template::corner_levels tt line high] - 0.0021}]]]]]

test measure-no-netlist {a missing netlist stops the measurement} -body {
    refusal {odcml::levels::measure tt /nonexistent/{cell}.spice [tcltest::temporaryDirectory]}
} -match glob -result {odcml: levels: no netlist /nonexistent/odcml_*.spice}

# The template against the extracted cells at both corners
foreach corner {tt ss} {
    test template-$corner "the template's L2 and line levels are those of the extracted cells at $corner within 2 mV" -body {
        set folder [file join [tcltest::temporaryDirectory] odcml_levels_$corner]
        set measured [odcml::levels::measure $corner build/extracted/{cell}.spice $folder]
        file delete -force $folder
        odcml::levels::compare [dict create $corner $measured]
    } -result {}
}

cleanupTests
