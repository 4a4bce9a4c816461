# Characterise every cell at tt and ss and write build/lib/odcml_CORNER.lib,
# and build/lib/odcml_ecl_CORNER.lib for the cells with L2 inputs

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
    set libraries {}
    dict for {name result} [dict get $results $corner] {
        set library [odcml::characterise::library [odcml::describe $name]]
        dict set libraries $library $name $result
    }
    dict for {library cells} $libraries {
        set base [expr {$library eq "" ? "odcml_$corner" : "odcml_${library}_$corner"}]
        odcml::liberty::write build/lib/$base.lib $base $corner $cells build/lef/{cell}.lef $library
        puts "wrote build/lib/$base.lib"
    }
}
puts [format "characterised %d cells at %d corners in %.1f s on %d jobs" [llength $names] [llength $corners] \
    [expr {([clock milliseconds] - $started) / 1000.0}] $jobs]
