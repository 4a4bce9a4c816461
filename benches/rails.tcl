# Rails bench, run by signoff at each corner: a row of the built cells on
# resistor networks of its rails, VEE shift and worst current density

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require odcml

if {[catch {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "odcml: rails: $name is not set"
        }
    }
    # signoff hands over the bias cell's netlist; the others are the ones
    # that signoff extract wrote for the characterisation
    set names [odcml::cell_names]
    set netlists [list $env(SIGNOFF_NETLIST)]
    foreach name $names {
        if {$name ne "odcml_bias_1"} {
            lappend netlists [file join build extracted $name.spice]
        }
    }
    set header [list ".include \"$env(SIGNOFF_HEADER)\""]
    set figures [odcml::rails::run $header $netlists $names $env(SIGNOFF_CORNER) lef/{cell}.lef $env(SIGNOFF_DIR)]
    dict with figures {}
    puts [format "vee_shift_mv = %.3f" $vee_shift_mv]
    puts [format "density_share = %.3f" $density_share]
    puts [format "row of %d cells, %.2f um, on rails shared by two rows; straps every %g um" $cells $length_um $odcml::rails::strap_pitch]
    puts "VEE shift is largest at $vee_shift_at"
    puts [format "density is highest on the %s (%.3f mA)" $density_at $density_current_ma]
} message]} {
    puts stderr $message
    exit 1
}
