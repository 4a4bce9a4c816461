# Worst headroom figures of a run of benches/headroom.sp, with the device behind each

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "odcml: headroom: SIGNOFF_DIR is not set"
    }
    set log [odcml::characterise::read_file [file join $env(SIGNOFF_DIR) run.log]]
    set descriptions [lmap name [odcml::cell_names] {odcml::describe $name}]
    set names [lmap device [odcml::headroom::devices [odcml::headroom::instances $descriptions]] {lindex $device 0}]
    puts [odcml::headroom::report [odcml::headroom::worst [odcml::headroom::parse $log $names]]]
} message]} {
    puts stderr $message
    exit 1
}
