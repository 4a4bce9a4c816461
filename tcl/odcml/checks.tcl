# Parameter and headroom checks of cell descriptions

namespace eval odcml::check {
    # Operating range the headroom is checked over
    variable supply {2.66 2.94}
    variable temperatures {0 125}
    variable corners {hbt_wcs hbt_typ hbt_bcs}
    variable resistor_corners {res_typ res_wcs res_bcs}

    # The resistor corner of the condition under evaluation
    variable resistor_corner res_typ

    # Device limits
    variable nx_range {1 10}
    variable icmax_per_nx 3.5e-3
    variable tail_length 2.5
    variable tail_current_per_um 0.5e-3
    variable tail_nx_max 4
    variable vce_max {npn13G2 1.6 npn13G2v 2.2}
    variable vbc_max 0.5
    variable vbe_reverse_max 1.0

    # Below this swing the off device keeps more than about 1 % of the tail at 125 C
    variable swing_min 0.15

    # Parameters of each topology, set by the topology's own file
    variable required {}

    # Comparisons allow this much so a value exactly at its limit passes
    variable slack 1e-9
}

source [file join [file dirname [file normalize [info script]]] vbe_table.tcl]
source [file join [file dirname [file normalize [info script]]] resistor_table.tcl]

proc odcml::check::fail {name message} {
    error "odcml: $name: $message" {} [list ODCML CHECK]
}

# npn13G2v Nx for a tail current at El 2.5 um
proc odcml::check::tail_nx {tail_a} {
    variable tail_length
    variable tail_current_per_um
    expr {max(1, int(ceil($tail_a / ($tail_current_per_um * $tail_length) - 1e-9)))}
}

proc odcml::check::is_number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# Parameters

proc odcml::check::parameters {name topology parameters} {
    variable required
    if {![dict exists $required $topology]} {
        fail $name "topology '$topology' has no parameter checks"
    }
    if {[llength $parameters] % 2} {
        fail $name "parameters must be name and value pairs"
    }
    set names [dict get $required $topology]
    foreach key [dict keys $parameters] {
        if {$key ni $names} {
            fail $name "unknown parameter '$key' ($topology takes [join $names {, }])"
        }
    }
    foreach key $names {
        if {![dict exists $parameters $key]} {
            fail $name "parameter $key is missing"
        }
    }
    parameters_$topology $name $parameters
    dict create {*}[concat {*}[lmap key $names {list $key [dict get $parameters $key]}]]
}

# Checks that several topologies share

proc odcml::check::pair_nx {name nx} {
    variable nx_range
    lassign $nx_range nx_min nx_max
    if {![string is integer -strict $nx] || $nx < $nx_min || $nx > $nx_max} {
        fail $name "parameter nx = '$nx' must be an integer from $nx_min to $nx_max (npn13G2 model range)"
    }
}

# A current in mA for an npn13G2 of the given Nx, sunk by an npn13G2v of the
# given role
proc odcml::check::stack_current {name key value nx role} {
    variable icmax_per_nx
    variable tail_length
    variable tail_current_per_um
    variable tail_nx_max
    variable slack
    if {![is_number $value] || $value <= 0} {
        fail $name "parameter $key = '$value' must be a positive number of mA"
    }
    set current [expr {$value * 1e-3}]
    if {$current > $icmax_per_nx * $nx + $slack * 1e-3} {
        fail $name [format "parameter %s = %g mA is over the specification's ICMAX of %g mA per Nx (%g mA at nx = %d)" \
            $key $value [expr {$icmax_per_nx * 1e3}] [expr {$icmax_per_nx * 1e3 * $nx}] $nx]
    }
    if {[tail_nx $current] > $tail_nx_max} {
        fail $name [format "parameter %s = %g mA is over the %g mA an npn13G2v %s carries (Nx %d, %g mA per Nx per um of El at El %g um)" \
            $key $value [expr {$tail_current_per_um * 1e3 * $tail_length * $tail_nx_max}] $role $tail_nx_max \
            [expr {$tail_current_per_um * 1e3}] $tail_length]
    }
}

proc odcml::check::load_kind {name load} {
    set kinds [dict keys $odcml::devices::resistor]
    if {$load ni $kinds} {
        fail $name "parameter load = '$load' is not a load kind ([join $kinds { or }])"
    }
}

# A swing that switches the pair fully and keeps the device whose base sits
# the swing over its collector out of saturation
proc odcml::check::swing_range {name swing device {base_drop 0.0}} {
    variable vbc_max
    variable swing_min
    variable slack
    if {![is_number $swing]} {
        fail $name "parameter swing = '$swing' must be a number of volts"
    }
    if {$swing < $swing_min - $slack} {
        fail $name [format "parameter swing = %g V is below %g V, so the pair does not switch fully" $swing $swing_min]
    }
    if {$swing - $base_drop > $vbc_max + $slack} {
        fail $name [format "parameter swing = %g V puts Vbc of the %s at %g V, over the specification's %g V" \
            $swing $device [expr {$swing - $base_drop}] $vbc_max]
    }
}

# Vbe table lookup, interpolated in log current

proc odcml::check::vbe {device corner temperature current} {
    variable vbe_table
    variable vbe_kit
    if {![dict exists $vbe_table $device]} {
        error "odcml: no Vbe table for device '$device' ([join [dict keys $vbe_table] {, }])"
    }
    if {![dict exists $vbe_table $device $corner]} {
        error "odcml: no Vbe table for corner '$corner' of $device in $vbe_kit ([join [dict keys [dict get $vbe_table $device]] {, }])"
    }
    if {![is_number $temperature] || $temperature != round($temperature) ||
        ![dict exists $vbe_table $device $corner [expr {int($temperature)}]]} {
        error "odcml: no Vbe table for $device at $temperature C ([join [dict keys [dict get $vbe_table $device $corner]] {, }] C)"
    }
    set pairs [dict get $vbe_table $device $corner [expr {int($temperature)}]]
    set low [lindex $pairs 0 0]
    set high [lindex $pairs end 0]
    if {![is_number $current]} {
        error "odcml: $device current '$current' is not a number"
    }
    if {$current < $low * (1 - 1e-9) || $current > $high * (1 + 1e-9)} {
        error [format "odcml: %s current %g mA per Nx is outside the Vbe table (%g to %g mA)" \
            $device [expr {$current * 1e3}] [expr {$low * 1e3}] [expr {$high * 1e3}]]
    }
    set index 1
    while {$index < [llength $pairs] - 1 && $current > [lindex $pairs $index 0]} {
        incr index
    }
    lassign [lindex $pairs $index-1] i0 v0
    lassign [lindex $pairs $index] i1 v1
    set current [expr {min(max($current, $i0), $i1)}]
    expr {$v0 + ($v1 - $v0) * log($current / $i0) / log($i1 / $i0)}
}

# Headroom

proc odcml::check::condition_label {corner vcc temperature} {
    variable resistor_corner
    set label [format "%s, %.2f V, %g C" $corner $vcc $temperature]
    if {$resistor_corner ne "res_typ"} {
        append label ", $resistor_corner"
    }
    return $label
}

# A load of this kind against the rppd that sets every current (the bias
# cell's reference resistor), at the resistor corner under evaluation: a
# swing I x R_L scales by it. rppd loads track and give 1.
proc odcml::check::load_scale {kind temperature} {
    variable resistor_table
    variable resistor_corner
    foreach name [list $kind rppd] {
        if {![dict exists $resistor_table $name $resistor_corner]} {
            error "odcml: no resistor table for $name at $resistor_corner"
        }
        set row [dict get $resistor_table $name $resistor_corner]
        if {![dict exists $row $temperature]} {
            error "odcml: no resistor table for $name at $temperature C ([join [dict keys $row] {, }] C)"
        }
        set scale($name) [dict get $row $temperature]
    }
    expr {$scale($kind) / $scale(rppd)}
}

proc odcml::check::quantity_limit {quantity model} {
    variable vce_max
    variable vbc_max
    variable vbe_reverse_max
    switch -- $quantity {
        Vce {dict get $vce_max $model}
        Vbc {return $vbc_max}
        {reverse Vbe} {return $vbe_reverse_max}
    }
}

# The figure furthest over (or least under) its limit; the first one wins a tie.
proc odcml::check::worst {figures} {
    set chosen {}
    foreach figure $figures {
        set excess [expr {[dict get $figure value] - [dict get $figure limit]}]
        if {$chosen eq "" || $excess > $chosen_excess} {
            set chosen $figure
            set chosen_excess $excess
        }
    }
    return $chosen
}

proc odcml::check::figure_message {figure model} {
    dict with figure {}
    format "%s of %s (%s) %.3f V over the specification's %g V at %s" \
        $quantity $device $model $value $limit $corner
}

# The library's bias cell sets every tail's current, and its reference moves
# with VCC and temperature: the share of its design current at a condition.
proc odcml::check::bias_scale {corner vcc temperature} {
    variable bias_stack
    if {![info exists bias_stack]} {
        set found {}
        foreach name [odcml::cell_names] {
            if {[dict get [odcml::load_cell $name] topology] eq "bias_cell"} {
                lappend found $name
            }
        }
        if {[llength $found] != 1} {
            error "the library needs exactly one bias cell to check a stack against, it has [llength $found]"
        }
        set bias_stack [dict get [odcml::describe [lindex $found 0]] stack]
    }
    set nodes [odcml::bias::solve $bias_stack $corner $vcc $temperature]
    expr {[dict get $nodes current] / [dict get $bias_stack reference_a]}
}

# The largest factor over its design value that a current reaches in the
# operating range: the bias cell's reference at each HBT corner, supply and
# temperature, over its rppd reference resistor at each resistor corner.
# Wires that carry DC are sized with it.
proc odcml::check::highest_scale {} {
    variable highest
    variable corners
    variable supply
    variable temperatures
    variable resistor_corners
    variable resistor_table
    if {[info exists highest]} {
        return $highest
    }
    set largest 0.0
    foreach corner $corners {
        foreach vcc $supply {
            foreach temperature $temperatures {
                set scale [bias_scale $corner $vcc $temperature]
                foreach resistor $resistor_corners {
                    if {![dict exists $resistor_table rppd $resistor $temperature]} {
                        error "odcml: no resistor table for rppd at $resistor, $temperature C"
                    }
                    set largest [expr {max($largest, $scale / [dict get $resistor_table rppd $resistor $temperature])}]
                }
            }
        }
    }
    set highest $largest
}

# Each named key of a stack must hold a positive number
proc odcml::check::stack_numbers {stack keys} {
    foreach key $keys {
        if {![dict exists $stack $key]} {
            error "stack has no $key"
        }
        set value [dict get $stack $key]
        if {![is_number $value] || $value <= 0} {
            error "stack $key = '$value' is not a positive number"
        }
    }
}

proc odcml::check::headroom {name description} {
    variable supply
    variable temperatures
    variable corners
    variable slack

    # Stack
    if {[catch {dict exists $description stack} present] || !$present} {
        fail $name "description has no stack"
    }
    set stack [dict get $description stack]
    set topology [dict get $description topology]
    if {[info commands ::odcml::check::biases_$topology] eq ""} {
        fail $name "topology $topology has no headroom model"
    }
    if {![dict exists $description devices]} {
        fail $name "description has no devices"
    }

    # Worst of every device and quantity over the operating range
    set found [dict create]
    set models [dict create]
    variable resistor_corners
    variable resistor_corner
    try {
        foreach resistor_corner $resistor_corners {
            foreach corner $corners {
                foreach vcc $supply {
                    foreach temperature $temperatures {
                        if {[catch {biases_$topology $description $stack $corner $vcc $temperature} biases]} {
                            fail $name [regsub {^odcml: } $biases {}]
                        }
                        foreach bias $biases {
                            lassign $bias device model vc vb ve
                            dict set models $device $model
                            set values [dict create Vce [expr {$vc - $ve}] Vbc [expr {$vb - $vc}] {reverse Vbe} [expr {$ve - $vb}]]
                            dict for {quantity value} $values {
                                if {![dict exists $found $device $quantity] ||
                                    $value > [dict get $found $device $quantity value] + $slack} {
                                    dict set found $device $quantity [dict create device $device quantity $quantity \
                                        value $value limit [quantity_limit $quantity $model] \
                                        corner [condition_label $corner $vcc $temperature]]
                                }
                            }
                        }
                    }
                }
            }
        }
    } finally {
        set resistor_corner res_typ
    }

    set figures {}
    set failing {}
    dict for {device by_quantity} $found {
        dict for {quantity figure} $by_quantity {
            lappend figures $figure
            if {[dict get $figure value] > [dict get $figure limit] + $slack} {
                lappend failing $figure
            }
        }
    }
    if {[llength $failing]} {
        set figure [worst $failing]
        set message [figure_message $figure [dict get $models [dict get $figure device]]]
        if {[llength $failing] > 1} {
            append message " ([llength $failing] limits fail)"
        }
        fail $name $message
    }
    return $figures
}

# A follower current in mA: the follower is an npn13G2 of Nx 1 and its
# pull-down an npn13G2v. The pull-down's rating is tested first, because
# ICMAX of Nx 1 would otherwise hide it.
proc odcml::check::follower_current {name key value} {
    variable icmax_per_nx
    variable tail_length
    variable tail_current_per_um
    variable tail_nx_max
    variable slack
    if {![is_number $value] || $value <= 0} {
        fail $name "parameter $key = '$value' must be a positive number of mA"
    }
    set current [expr {$value * 1e-3}]
    if {[tail_nx $current] > $tail_nx_max} {
        fail $name [format "parameter %s = %g mA is over the %g mA an npn13G2v pull-down carries (Nx %d, %g mA per Nx per um of El at El %g um)" \
            $key $value [expr {$tail_current_per_um * 1e3 * $tail_length * $tail_nx_max}] $tail_nx_max \
            [expr {$tail_current_per_um * 1e3}] $tail_length]
    }
    if {$current > $icmax_per_nx + $slack * 1e-3} {
        fail $name [format "parameter %s = %g mA is over the specification's ICMAX of %g mA per Nx (the follower is Nx 1)" \
            $key $value [expr {$icmax_per_nx * 1e3}]]
    }
}
