# Device sizing from the kit's model equations

namespace eval odcml::devices {
    # sheet ohms, head resistance (ohm m), width bias (m), current per width (A/m)
    # The current per width is set by the Metal1 on the resistor's heads
    # (1 mA/um, process specification section 2.15), which is below the
    # poly's own Imax for both kinds.
    variable resistor {
        rppd {sheet 260.0 head 35e-6 bias 0.006e-6 current 1.0e3 wmin 0.5e-6 lmin 0.5e-6}
        rsil {sheet 7.0 head 4.5e-6 bias 0.01e-6 current 1.0e3 wmin 0.5e-6 lmin 0.5e-6}
    }
    variable grid 0.01e-6
}

proc odcml::devices::snap_up {value step} {
    expr {ceil($value / $step - 1e-9) * $step}
}

# Resistance of one straight segment, as the kit's symbol computes it
proc odcml::devices::resistance {kind w l} {
    variable resistor
    set r [dict get $resistor $kind]
    expr {2.0 * [dict get $r head] / $w + [dict get $r sheet] * $l / ($w + [dict get $r bias])}
}

# Size a resistor of the given ohms that carries current_a continuously.
# Returns {w l segments}: segments straight pieces of length l in series.
proc odcml::devices::size_resistor {kind ohms current_a max_length} {
    variable resistor
    variable grid
    if {![dict exists $resistor $kind]} {
        error "unknown load kind '$kind' (rppd or rsil)"
    }
    set r [dict get $resistor $kind]
    set w [expr {max([dict get $r wmin], [snap_up [expr {$current_a / [dict get $r current]}] 0.1e-6])}]

    # A short low-ohm resistor is widened until it reaches the PCell's minimum length
    while {1} {
        set l [expr {($ohms - 2.0 * [dict get $r head] / $w) * ($w + [dict get $r bias]) / [dict get $r sheet]}]
        if {$l >= [dict get $r lmin] || $w >= 10e-6} {
            break
        }
        set w [expr {$w + 0.1e-6}]
    }
    if {$l < [dict get $r lmin]} {
        error "load $kind of [format %.1f $ohms] ohm is too low to draw"
    }

    # Segments over 10 um keep their 10 nm grid in four digits
    for {set segments 1} {$segments <= 8} {incr segments} {
        set each [expr {$ohms / $segments - 2.0 * [dict get $r head] / $w}]
        set l [expr {round($each * ($w + [dict get $r bias]) / [dict get $r sheet] / $grid) * $grid}]
        if {$l <= $max_length + 1e-12 && $l >= [dict get $r lmin]} {
            return [list [format %.2e $w] [format [expr {$l < 1e-5 ? "%.2e" : "%.3e"}] $l] $segments]
        }
    }
    error "load $kind of [format %.1f $ohms] ohm does not fit the cell height in 8 segments"
}
