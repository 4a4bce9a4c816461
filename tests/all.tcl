# Run every tcltest file in its own tclsh and print one closing count

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
set passed 0
set failed 0
set broken {}
foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        incr passed $good
        incr failed $bad
        if {$skipped > 0} {
            lappend broken "[file tail $path] skipped $skipped"
        }
    } else {
        lappend broken "[file tail $path] printed no tcltest totals"
    }
    if {$status && ![regexp {Failed\s+[1-9]} $output]} {
        lappend broken "[file tail $path] exited with an error"
    }
}
foreach line $broken {
    puts "not counted: $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
