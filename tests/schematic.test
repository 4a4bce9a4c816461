# xschem schematic writer and netlister
# tclsh tests/schematic.test

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set work [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] odcml_schematic_test_[pid]]
tcltest::configure -testdir $here -tmpdir $work -verbose {error} {*}$argv

lappend auto_path [file join [file dirname $here] tcl]
package require odcml

# Netlist value with an optional SI suffix
proc value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    set suffix [string index $text end]
    if {[dict exists $scale $suffix]} {
        return [expr {[string range $text 0 end-1] * [dict get $scale $suffix]}]
    }
    return $text
}

# Device lines as name -> {fields parameters}
proc devices {netlist} {
    set result {}
    foreach line [split $netlist \n] {
        if {[string match {X*} $line]} {
            set fields {}
            set parameters {}
            foreach word [lrange $line 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key text]} {
                    dict set parameters $key [value $text]
                } else {
                    lappend fields $word
                }
            }
            dict set result [lindex $line 0] [list $fields $parameters]
        }
    }
    return $result
}

# Differences between the netlist devices and the description
proc compare {description netlist} {
    set found [devices $netlist]
    set problems {}
    if {[dict size $found] != [llength [dict get $description devices]]} {
        lappend problems "[dict size $found] device lines for [llength [dict get $description devices]] devices"
    }
    foreach device [dict get $description devices] {
        set line X[dict get $device name]
        if {![dict exists $found $line]} {
            lappend problems "no line $line"
            continue
        }
        lassign [dict get $found $line] fields parameters
        set expected [dict values [dict get $device nets]]
        set sizes [dict get $device parameters]
        if {[dict exists $sizes body]} {
            lappend expected [dict get $sizes body]
            dict unset sizes body
        }
        lappend expected [dict get $device model]
        if {$fields ne $expected} {
            lappend problems "$line: nets and model '$fields', expected '$expected'"
        }
        if {[lsort [dict keys $parameters]] ne [lsort [dict keys $sizes]]} {
            lappend problems "$line: parameters [dict keys $parameters], expected [dict keys $sizes]"
            continue
        }
        dict for {key wanted} $sizes {
            set got [dict get $parameters $key]
            if {abs($got - $wanted) > 1e-6 * abs($wanted)} {
                lappend problems "$line: $key=$got, expected $wanted"
            }
        }
    }
    return $problems
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set directory [tcltest::makeDirectory cells]

foreach cell {odcml_buf_1 odcml_buf_2} {
    test schematic-netlist-$cell "one netlist line per device of $cell" -body {
        set description [odcml::describe $cell]
        odcml::schematic::write $cell $directory
        set output [file join $directory $cell.spice]
        odcml::schematic::netlist $cell $directory $output
        compare $description [read_text $output]
    } -result {}

    test schematic-ports-$cell ".subckt port order of $cell" -body {
        set netlist [read_text [file join $directory $cell.spice]]
        regexp -line {^\.subckt (\S+) (.*)$} $netlist -> subckt ports
        list $subckt $ports
    } -result [list $cell [dict get [odcml::describe $cell] ports]]

    test schematic-symbol-$cell "symbol pins of $cell in port order" -body {
        set symbol [read_text [file join $directory $cell.sym]]
        lmap {line pin} [regexp -all -inline {\nB 5 [^\n]*name=(\S+)} $symbol] {set pin}
    } -result [dict get [odcml::describe $cell] ports]

    test schematic-banner-$cell "generated files of $cell say so" -body {
        lmap extension {sch sym spice} {
            set lines [split [read_text [file join $directory $cell.$extension]] \n]
            set line [lindex $lines [expr {$extension eq "spice" ? 0 : 1}]]
            string match "*enerated by odcml from cells/$cell.tcl*" $line
        }
    } -result {1 1 1}
}

test schematic-core-files "the flip-flop writes its core's schematic and symbol beside its own" -body {
    lmap path [odcml::schematic::write odcml_dff_1 $directory] {file tail $path}
} -result {odcml_dff_1.sch odcml_dff_1.sym odcml_dff_1_core.sch odcml_dff_1_core.sym}

test schematic-core-netlist "the flip-flop's netlist has one subcircuit line per latch and the core's .subckt, with no machine path" -body {
    set output [file join $directory odcml_dff_1.spice]
    odcml::schematic::netlist odcml_dff_1 $directory $output
    set text [read_text $output]
    list [regexp -all -line {^x(master|slave) .* odcml_dff_1_core$} $text] \
        [regexp -all -line {^\.subckt odcml_dff_1_core D D_N CK CK_N Q Q_N VB VCC VEE$} $text] \
        [regexp -all {sym_path|sch_path} $text]
} -result {2 1 0}

test schematic-core-devices "the cell's schematic draws only its own devices beside the instances" -body {
    set text [read_text [file join $directory odcml_dff_1.sch]]
    list [regexp -all {\nC \{sg13g2_pr/} $text] [regexp -all {\nC \{odcml_dff_1_core\.sym\}} $text]
} -result {6 2}

test schematic-core-nets "an instance whose nets miss a pin of the core is refused" -body {
    set description [odcml::describe odcml_dff_1]
    set instances [dict get $description instances]
    lset instances 0 [dict remove [lindex $instances 0] nets]
    lset instances 0 [dict merge [lindex $instances 0] [dict create nets {D D}]]
    dict set description instances $instances
    odcml::schematic::emit $description [file join $directory core_nets]
} -returnCodes error -match glob -result {odcml: odcml_dff_1: xmaster: nets D do not match the pins * of odcml_dff_1_core}

test schematic-nokit "a model without a kit symbol is refused" -body {
    set description [odcml::describe odcml_buf_1]
    dict set description devices [lmap device [dict get $description devices] {
        if {[dict get $device name] eq "Q1"} {
            dict set device model nokit_npn
        }
        set device
    }]
    odcml::schematic::emit $description [file join $directory nokit]
} -returnCodes error -match glob -result {*nokit_npn*no kit symbol*}

test schematic-parameter "a parameter the kit symbol does not take is refused" -body {
    set description [odcml::describe odcml_buf_1]
    dict set description devices [lmap device [dict get $description devices] {
        if {[dict get $device name] eq "Q1"} {
            dict set device parameters El 2.5
        }
        set device
    }]
    odcml::schematic::emit $description [file join $directory parameter]
} -returnCodes error -match glob -result {*Q1*npn13G2.sym takes no parameter 'El'*}

test schematic-missing-cell "a missing cell is refused" -body {
    odcml::schematic::write odcml_no_such_cell $directory
} -returnCodes error -match glob -result {*odcml_no_such_cell*}

test schematic-missing-schematic "netlisting a cell without a schematic fails" -body {
    odcml::schematic::netlist odcml_no_such_cell $directory [file join $directory odcml_no_such_cell.spice]
} -returnCodes error -match glob -result {odcml: odcml_no_such_cell: *}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $work
exit [expr {$failed > 0}]
