# Figures of a run of a line bench: tclsh benches/line_post.tcl zgl|ecl RATE_HZ

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

if {[catch {
    lassign $argv kind rate
    if {[llength $argv] != 2} {
        error "odcml: line: usage: line_post.tcl zgl|ecl RATE_HZ"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "odcml: line: $name is not set"
        }
    }
    set waves [odcml::line::read_waves [file join $env(SIGNOFF_DIR) line.dat]]
    set log [odcml::characterise::read_file [file join $env(SIGNOFF_DIR) run.log]]
    set figures [odcml::benches::line_figures $kind $rate $waves $log $env(SIGNOFF_VDD)]
    foreach name {errors errors_load rx_swing_mv delay_ps delay_rise_ps delay_fall_ps ringing_pct
            ringing_wire_pct ringing_diff_pct power_mw line_swing_near_mv line_swing_far_mv
            line_current_ma line_density_share} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
} message]} {
    puts stderr $message
    exit 1
}
