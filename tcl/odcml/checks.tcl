# Parameter and headroom checks of cell descriptions

namespace eval odcml::check {
    # Operating range the headroom is checked over
    variable supply {2.66 2.94}
    variable temperatures {0 125}
    variable corners {hbt_wcs hbt_typ hbt_bcs}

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

    variable required {
        cml_buffer {nx tail_ma load swing}
        bias_cell {reference_ma pulldown_ma rated_tails decoupling_ff termination_ohm termination_ma}
    }

    # Comparisons allow this much so a value exactly at its limit passes
    variable slack 1e-9
}

source [file join [file dirname [file normalize [info script]]] vbe_table.tcl]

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

proc odcml::check::parameters_cml_buffer {name parameters} {
    variable nx_range
    variable icmax_per_nx
    variable tail_length
    variable tail_current_per_um
    variable tail_nx_max
    variable vbc_max
    variable swing_min
    variable slack
    dict with parameters {}

    # Pair size
    lassign $nx_range nx_min nx_max
    if {![string is integer -strict $nx] || $nx < $nx_min || $nx > $nx_max} {
        fail $name "parameter nx = '$nx' must be an integer from $nx_min to $nx_max (npn13G2 model range)"
    }

    # Tail current
    if {![is_number $tail_ma] || $tail_ma <= 0} {
        fail $name "parameter tail_ma = '$tail_ma' must be a positive number of mA"
    }
    set tail_a [expr {$tail_ma * 1e-3}]
    if {$tail_a > $icmax_per_nx * $nx + $slack * 1e-3} {
        fail $name [format "parameter tail_ma = %g mA is over the specification's ICMAX of %g mA per Nx (%g mA at nx = %d)" \
            $tail_ma [expr {$icmax_per_nx * 1e3}] [expr {$icmax_per_nx * 1e3 * $nx}] $nx]
    }
    if {[tail_nx $tail_a] > $tail_nx_max} {
        fail $name [format "parameter tail_ma = %g mA is over the %g mA an npn13G2v tail carries (Nx %d, %g mA per Nx per um of El at El %g um)" \
            $tail_ma [expr {$tail_current_per_um * 1e3 * $tail_length * $tail_nx_max}] $tail_nx_max \
            [expr {$tail_current_per_um * 1e3}] $tail_length]
    }

    # Load kind
    set kinds [dict keys $odcml::devices::resistor]
    if {$load ni $kinds} {
        fail $name "parameter load = '$load' is not a load kind ([join $kinds { or }])"
    }

    # Swing, so that the pair switches fully and the on device stays out of saturation
    if {![is_number $swing]} {
        fail $name "parameter swing = '$swing' must be a number of volts"
    }
    if {$swing < $swing_min - $slack} {
        fail $name [format "parameter swing = %g V is below %g V, so the pair does not switch fully" $swing $swing_min]
    }
    if {$swing > $vbc_max + $slack} {
        fail $name [format "parameter swing = %g V puts Vbc of the on npn13G2 at %g V, over the specification's %g V" \
            $swing $swing $vbc_max]
    }

    # Resistors must be drawable in the cell height
    set max_length $odcml::template::load_length_max
    if {[catch {odcml::devices::size_resistor $load [expr {$swing / $tail_a}] $tail_a $max_length} message]} {
        fail $name "parameter load = $load with swing $swing V and tail_ma $tail_ma: $message"
    }
    set re_ohms [expr {$odcml::template::v_re / $tail_a}]
    if {[catch {odcml::devices::size_resistor rppd $re_ohms $tail_a $max_length} message]} {
        fail $name "parameter tail_ma = $tail_ma: emitter resistor $message"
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
    format "%s, %.2f V, %g C" $corner $vcc $temperature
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

# Node voltages of a single-level stack with input A high. The tail current,
# and with it V_Re and the swing, follow the bias cell's reference.
proc odcml::check::nodes_level1 {stack corner vcc temperature} {
    dict with stack {}
    set scale [bias_scale $corner $vcc $temperature]
    set current [expr {$tail_a * $scale}]
    set vbe_pair [vbe npn13G2 $corner $temperature [expr {$current / $nx}]]
    set vbe_tail [vbe npn13G2v $corner $temperature [expr {$current / $tail_nx}]]
    set v_re [expr {$odcml::template::v_re * $scale}]
    set drop [expr {$swing * $scale}]
    dict create \
        scale $scale \
        input_high $vcc \
        input_low [expr {$vcc - $swing}] \
        common_emitter [expr {$vcc - $vbe_pair}] \
        tail_emitter $v_re \
        vb [expr {$v_re + $vbe_tail}] \
        output_high $vcc \
        output_low [expr {$vcc - $drop}]
}

# Terminal voltages {device model vc vb ve} of every HBT in a single-level
# stack. Each pair device is taken on and off, which covers both input states.
proc odcml::check::biases_level1 {description stack corner vcc temperature} {
    set tails {}
    set pair {}
    foreach device [dict get $description devices] {
        switch -- [dict get $device model] {
            npn13G2v {lappend tails $device}
            npn13G2 {lappend pair $device}
        }
    }
    if {[llength $tails] != 1} {
        error "a single-level stack needs one npn13G2v tail, the description has [llength $tails]"
    }
    set tail [lindex $tails 0]
    set common [dict get $tail nets C]
    set pair [lmap device $pair {expr {[dict get $device nets E] eq $common ? $device : [continue]}}]
    if {[llength $pair] != 2} {
        error "a single-level stack needs two npn13G2 on net $common, the description has [llength $pair]"
    }

    set nodes [nodes_level1 $stack $corner $vcc $temperature]
    dict with nodes {}
    set biases {}
    foreach device $pair {
        set name [dict get $device name]
        lappend biases [list $name npn13G2 $output_low $input_high $common_emitter]
        lappend biases [list $name npn13G2 $output_high $input_low $common_emitter]
    }
    lappend biases [list [dict get $tail name] npn13G2v $common_emitter $vb $tail_emitter]
    return $biases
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
    if {[catch {dict get $stack levels} levels]} {
        fail $name "stack has no levels"
    }
    set keys {levels nx tail_a tail_nx swing}
    if {$levels eq "bias"} {
        set keys {}
    }
    foreach key $keys {
        if {[catch {dict exists $stack $key} present] || !$present} {
            fail $name "stack has no $key"
        }
        set value [dict get $stack $key]
        if {![is_number $value] || $value <= 0} {
            fail $name "stack $key = '$value' is not a positive number"
        }
    }
    set levels [dict get $stack levels]
    if {[info commands ::odcml::check::biases_level$levels] eq ""} {
        fail $name "stack of $levels levels is not checked yet"
    }
    if {![dict exists $description devices]} {
        fail $name "description has no devices"
    }

    # Worst of every device and quantity over the operating range
    set found [dict create]
    set models [dict create]
    foreach corner $corners {
        foreach vcc $supply {
            foreach temperature $temperatures {
                if {[catch {biases_level$levels $description $stack $corner $vcc $temperature} biases]} {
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
