# The build scripts refuse a bad description, exit non-zero and write nothing
# tclsh tests/build.test

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# A copy of the generator with one extra cell description
proc tree_with {name text} {
    global root
    close [file tempfile folder odcml_build]
    file delete $folder
    file mkdir $folder [file join $folder cells]
    file copy [file join $root tcl] [file join $root scripts] $folder
    foreach path [glob -directory [file join $root cells] *.tcl] {
        file copy $path [file join $folder cells]
    }
    set channel [open [file join $folder cells $name.tcl] w]
    puts $channel $text
    close $channel
    return $folder
}

proc run {folder script} {
    set status [catch {exec [info nameofexecutable] [file join $folder scripts $script] 2>@1} output]
    list $status $output
}

set bad_nx {odcml::cell odcml_bad_1 cml_buffer {
    nx 11
    tail_ma 1.0
    load rppd
    swing 0.3
}}

foreach {script written} {
    devices.tcl build/devices/odcml_devices.gds
    verilog.tcl build/verilog/odcml_bad_1.v
    schematic.tcl build/xschem/odcml_bad_1.sch
} {
    test refuse-$script "$script exits non-zero on nx 11, names the parameter and writes nothing" -setup {
        set folder [tree_with odcml_bad_1 $bad_nx]
    } -body {
        lassign [run $folder $script] status output
        list $status [string match "*odcml_bad_1*parameter nx*" $output] [file exists [file join $folder $written]]
    } -cleanup {
        file delete -force $folder
    } -result {1 1 0}
}

set twice_nx {odcml::cell odcml_bad_1 cml_buffer {
    nx 1
    tail_ma 1.0
    nx 2
    load rppd
    swing 0.3
}}

# odcml_bad_1 sorts before every cell of the library, so nothing is written
foreach script {verilog.tcl schematic.tcl} {
    test refuse-twice-$script "$script exits non-zero on nx given twice, names the parameter and writes nothing" -setup {
        set folder [tree_with odcml_bad_1 $twice_nx]
    } -body {
        lassign [run $folder $script] status output
        set written [glob -nocomplain -types f -directory [file join $folder build] */*]
        list $status [string match "*odcml_bad_1: parameter nx is given twice*" $output] $written
    } -cleanup {
        file delete -force $folder
    } -result {1 1 {}}
}

test refuse-missing-topology {a description with an unknown topology is refused} -setup {
    set folder [tree_with odcml_bad_1 {odcml::cell odcml_bad_1 nokit_buffer {nx 1}}]
} -body {
    lassign [run $folder verilog.tcl] status output
    list $status [string match "*unknown topology 'nokit_buffer'*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test refuse-garbled-description {a description that is not a parameter list is refused} -setup {
    set folder [tree_with odcml_bad_1 {odcml::cell odcml_bad_1 cml_buffer {nx 1 tail_ma}}]
} -body {
    lassign [run $folder verilog.tcl] status output
    list $status [string match "*odcml_bad_1*pairs*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
