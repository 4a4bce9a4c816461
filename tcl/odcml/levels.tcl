# Levels that follow a Vbe, measured on the extracted cells: an ECL buffer's
# outputs (L2) and a ZGL receiver's emitters under a driver (line)

namespace eval odcml::levels {
    # The template's values must lie this close to the measured ones (V)
    variable tolerance 2e-3
}

# One operating point per corner. The ECL buffer has its inputs at the
# template's L2 and A high; the ZGL driver has A high at L1, so it takes its
# tail from Z_N, and the receiver's Z stays high. Both have VB from the bias
# cell on a supply of its own.
proc odcml::levels::deck {corner_name ecl driver receiver netlists} {
    set corner [odcml::characterise::corner $corner_name]
    set vdd [dict get $corner vdd]
    lassign [odcml::template::drive L2 $corner_name $vdd] l2_low l2_high
    set lines [list "* levels at $corner_name" {*}[odcml::characterise::header $corner_name]]
    foreach netlist $netlists {
        lappend lines ".include \"[file normalize $netlist]\""
    }
    lappend lines "vcc vcc 0 $vdd" "vbias_supply bias_vcc 0 $vdd" \
        "xbias 0 0 vb bias_vcc 0 [odcml::library_cell bias_cell]" \
        "va a 0 $vdd" "van a_n 0 [expr {$vdd - 0.3}]" \
        "va2 a2 0 $l2_high" "va2n a2_n 0 $l2_low" \
        "xecl [ports $ecl {A a2 A_N a2_n Y ecl_y Y_N ecl_y_n}] [dict get $ecl name]" \
        "xdriver [ports $driver {A a A_N a_n Z z Z_N z_n}] [dict get $driver name]" \
        "xreceiver [ports $receiver {Z z Z_N z_n Y rx_y Y_N rx_y_n}] [dict get $receiver name]" \
        ".control" "set numdgt=12" "op"
    foreach node {ecl_y ecl_y_n z z_n} {
        lappend lines "print v($node)"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Nodes of an instance in its port order: named signals, then the supplies
proc odcml::levels::ports {description signals} {
    lmap port [dict get $description ports] {
        if {[dict exists $signals $port]} {
            dict get $signals $port
        } else {
            switch -- $port {
                VB {set port vb}
                VCC {set port vcc}
                VEE {set port 0}
                default {error "odcml: levels: [dict get $description name] pin $port has no node"}
            }
        }
    }
}

# Offsets from VCC {L2 {low high} line {low high}} from the deck's output
proc odcml::levels::parse {log vdd} {
    set voltages {}
    foreach line [split $log \n] {
        if {[regexp {^v\((\w+)\) = (\S+)\s*$} $line -> node value]} {
            if {![string is double -strict $value] || $value != $value} {
                error "odcml: levels: v($node) is no number: '$value'"
            }
            dict set voltages $node $value
        }
    }
    foreach node {ecl_y ecl_y_n z z_n} {
        if {![dict exists $voltages $node]} {
            error "odcml: levels: no voltage for $node"
        }
    }
    foreach node {ecl_y ecl_y_n z z_n} {
        set offset($node) [expr {[dict get $voltages $node] - $vdd}]
    }
    dict create L2 [dict create low $offset(ecl_y_n) high $offset(ecl_y)] \
        line [dict create low $offset(z_n) high $offset(z)]
}

# Measure both levels at a corner in folder; netlists by pattern
proc odcml::levels::measure {corner_name netlist_pattern folder} {
    # L2 is the output of the first ECL buffer in library order, the size
    # that drives gates (the larger one drives lines)
    set descriptions {}
    dict set descriptions ecl_buffer [odcml::describe [lindex [odcml::library_cells ecl_buffer] 0]]
    foreach topology {zgl_driver zgl_receiver bias_cell} {
        dict set descriptions $topology [odcml::describe [odcml::library_cell $topology]]
    }
    set netlists [lmap description [dict values $descriptions] {
        string map [list {{cell}} [dict get $description name]] $netlist_pattern
    }]
    foreach netlist $netlists {
        if {![file exists $netlist]} {
            error "odcml: levels: no netlist $netlist"
        }
    }
    set deck [deck $corner_name [dict get $descriptions ecl_buffer] [dict get $descriptions zgl_driver] \
        [dict get $descriptions zgl_receiver] $netlists]
    set log [odcml::benches::simulate $folder levels $deck]
    parse $log [dict get [odcml::characterise::corner $corner_name] vdd]
}

# The template's levels against the measured ones: a list of
# {corner level side template measured} that differ by more than the tolerance
proc odcml::levels::compare {measured} {
    variable tolerance
    set differing {}
    dict for {corner levels} $measured {
        dict for {level sides} $levels {
            dict for {side value} $sides {
                set template [dict get $odcml::template::corner_levels $corner $level $side]
                if {abs($template - $value) > $tolerance + 1e-9} {
                    lappend differing [list $corner $level $side $template [format %.4f $value]]
                }
            }
        }
    }
    return $differing
}
