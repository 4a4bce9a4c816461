# Characterise every cell at tt and ss and write build/lib/odcml_CORNER.lib

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

set corners {tt ss}
set names [odcml::cell_names]
set jobs [exec nproc]
foreach {option value} $argv {
    switch -- $option {
        -jobs {set jobs $value}
        -corners {set corners $value}
        default {error "usage: characterise.tcl ?-jobs N? ?-corners {tt ss}?"}
    }
}

cd $odcml::root
set started [clock milliseconds]
if {[catch {odcml::characterise::run $names $corners build/extracted/{cell}.spice build/characterise $jobs} results]} {
    puts stderr $results
    exit 1
}
file mkdir build/lib
foreach corner $corners {
    odcml::liberty::write build/lib/odcml_$corner.lib odcml_$corner $corner [dict get $results $corner] build/lef/{cell}.lef
    puts "wrote build/lib/odcml_$corner.lib"
}
puts [format "characterised %d cells at %d corners in %.1f s on %d jobs" [llength $names] [llength $corners] \
    [expr {([clock milliseconds] - $started) / 1000.0}] $jobs]
