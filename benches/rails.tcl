# Rails bench, run by signoff at each corner: the supply rails of a row of
# the built cells and of the routed block, VEE shift and worst current density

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
    set row [odcml::rails::run $header $netlists $names $env(SIGNOFF_CORNER) lef/{cell}.lef $env(SIGNOFF_DIR)]
    set block [odcml::rails::run_block $header $netlists build/block/odcml_block.def $env(SIGNOFF_CORNER) \
        lef/{cell}.lef $env(SIGNOFF_DIR)]

    # The figures are the worse of the row and the routed block
    set runs [list row $row block $block]
    foreach key {vee_shift_mv density_share} {
        lassign [odcml::rails::worst_of $runs $key] value where
        puts [format "%s = %.3f" $key $value]
        puts "$key is set by the $where"
    }
    dict with row {
        puts [format "row: %d cells, %.2f um, on rails shared by two rows; straps every %g um" $cells $length_um $odcml::rails::strap_pitch]
        puts [format "row: VEE shift %.3f mV at %s" $vee_shift_mv $vee_shift_at]
        puts [format "row: density %.3f on the %s (%.3f mA)" $density_share $density_at $density_current_ma]
    }
    dict with block {
        puts [format "block: %d cells of build/block/odcml_block.def, %d bias cells among them" $cells $bias_cells]
        puts [format "block: VEE shift %.3f mV at %s" $vee_shift_mv $vee_shift_at]
        puts [format "block: density %.3f on the %s (%.3f mA)" $density_share $density_at $density_current_ma]
    }
} message]} {
    puts stderr $message
    exit 1
}
