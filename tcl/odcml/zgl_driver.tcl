# ZGL driver: input emitter followers into an npn13G2 pair whose collectors
# are the two line wires, over an npn13G2V tail

dict set odcml::check::required zgl_driver {nx tail_ma follower_ma line_ohm}

# A high takes the tail current from Z_N, so Z follows A at the receiver.
proc odcml::topology::zgl_driver {name parameters} {
    set nx [dict get $parameters nx]
    set tail [expr {[dict get $parameters tail_ma] * 1e-3}]
    set follower [expr {[dict get $parameters follower_ma] * 1e-3}]
    set line_ohm [dict get $parameters line_ohm]
    set tail_nx [odcml::check::tail_nx $tail]
    set pulldown_nx [odcml::check::tail_nx $follower]
    set v_re $odcml::template::v_re
    set level [dict get $odcml::template::levels L1]
    set swing [expr {[dict get $level high] - [dict get $level low]}]

    set devices [list \
        [hbt Q1 npn13G2 VCC A FA 1] \
        [hbt Q2 npn13G2 VCC A_N FA_N 1] \
        [hbt Q3 npn13G2v FA VB FA_degeneration $pulldown_nx 2.5] \
        [hbt Q4 npn13G2v FA_N VB FA_N_degeneration $pulldown_nx 2.5] \
        [hbt Q5 npn13G2 Z_N FA tail $nx] \
        [hbt Q6 npn13G2 Z FA_N tail $nx] \
        [hbt Q7 npn13G2v tail VB degeneration $tail_nx 2.5]]
    set max_length $odcml::template::load_length_max
    lappend devices {*}[resistor R1 rppd FA_degeneration VEE [expr {$v_re / $follower}] $follower $max_length]
    lappend devices {*}[resistor R2 rppd FA_N_degeneration VEE [expr {$v_re / $follower}] $follower $max_length]
    lappend devices {*}[resistor R3 rppd degeneration VEE [expr {$v_re / $tail}] $tail $max_length]

    dict create name $name topology zgl_driver parameters $parameters \
        ports {A A_N Z Z_N VB VCC VEE} \
        pins {
            A {direction input level L1 pair A_N}
            A_N {direction input level L1 pair A}
            Z {direction output level line pair Z_N function A}
            Z_N {direction output level line pair Z function !A}
            VB {direction input use bias}
            VCC {direction inout use power}
            VEE {direction inout use ground}
        } \
        devices $devices \
        stack [dict create levels 1 nx $nx tail_a $tail tail_nx $tail_nx follower_a $follower \
            swing $swing line_ohm $line_ohm]
}

# Parameters

proc odcml::check::parameters_zgl_driver {name parameters} {
    variable icmax_per_nx
    variable tail_length
    variable tail_current_per_um
    variable tail_nx_max
    variable slack
    dict with parameters {}

    pair_nx $name $nx

    # Tail and follower currents. The npn13G2V rating comes first, because a
    # follower of Nx 1 would otherwise never reach it past ICMAX.
    foreach {key device device_nx} [list tail_ma "pair" $nx follower_ma "follower" 1] {
        set value [set $key]
        if {![is_number $value] || $value <= 0} {
            fail $name "parameter $key = '$value' must be a positive number of mA"
        }
        set current [expr {$value * 1e-3}]
        if {[tail_nx $current] > $tail_nx_max} {
            fail $name [format "parameter %s = %g mA is over the %g mA an npn13G2v carries (Nx %d, %g mA per Nx per um of El at El %g um)" \
                $key $value [expr {$tail_current_per_um * 1e3 * $tail_length * $tail_nx_max}] $tail_nx_max \
                [expr {$tail_current_per_um * 1e3}] $tail_length]
        }
        if {$current > $icmax_per_nx * $device_nx + $slack * 1e-3} {
            fail $name [format "parameter %s = %g mA is over the specification's ICMAX of %g mA per Nx (%g mA for the %s at Nx %d)" \
                $key $value [expr {$icmax_per_nx * 1e3}] [expr {$icmax_per_nx * 1e3 * $device_nx}] $device $device_nx]
        }
    }

    # Line
    if {![is_number $line_ohm] || $line_ohm <= 0} {
        fail $name "parameter line_ohm = '$line_ohm' must be a positive number of ohm"
    }

    # Emitter resistors must be drawable in the cell height
    set max_length $odcml::template::load_length_max
    foreach key {follower_ma tail_ma} {
        set current [expr {[set $key] * 1e-3}]
        if {[catch {odcml::devices::size_resistor rppd [expr {$odcml::template::v_re / $current}] $current $max_length} message]} {
            fail $name "parameter $key = [set $key]: emitter resistor $message"
        }
    }
}

# Node voltages at one condition. Every current follows the bias cell's
# reference. The receiver is a common-base pair of the driver's nx with its
# bases at the ZGL base voltage; its on emitter takes the tail current and
# its keep-alive share, its off emitter the keep-alive share alone. The on
# wire drops the tail current through the line's resistance.
proc odcml::check::nodes_zgl_driver {stack corner vcc temperature} {
    dict with stack {}
    set scale [bias_scale $corner $vcc $temperature]
    set tail [expr {$tail_a * $scale}]
    set follower [expr {$follower_a * $scale}]
    set share $odcml::template::zgl_keepalive_share
    set v_re [expr {$odcml::template::v_re * $scale}]
    set drop [expr {$swing * $scale}]
    set follower_high [expr {$vcc - [vbe npn13G2 $corner $temperature $follower]}]
    set receiver_base [odcml::template::zgl_base $vcc]
    set on_vbe [vbe npn13G2 $corner $temperature [expr {$tail * (1.0 + $share) / $nx}]]
    set off_vbe [vbe npn13G2 $corner $temperature [expr {$tail * $share / $nx}]]
    dict create \
        scale $scale \
        input_high $vcc \
        input_low [expr {$vcc - $drop}] \
        follower_high $follower_high \
        follower_low [expr {$follower_high - $drop}] \
        common_emitter [expr {$follower_high - [vbe npn13G2 $corner $temperature [expr {$tail / $nx}]]}] \
        receiver_base $receiver_base \
        line_on [expr {$receiver_base - $on_vbe - $tail * $line_ohm}] \
        line_off [expr {$receiver_base - $off_vbe}] \
        tail_emitter $v_re \
        vb [expr {$v_re + [vbe npn13G2v $corner $temperature [expr {$tail / $tail_nx}]]}]
}

# Device names by their place in the stack: the followers have their
# collectors on VCC, a pull-down hangs on each follower's emitter, the tail
# is the other npn13G2v, and the pair sits on the tail's collector.
proc odcml::check::zgl_driver_roles {description} {
    set followers {}
    set upper {}
    set lower {}
    foreach device [dict get $description devices] {
        switch -- [dict get $device model] {
            npn13G2 {
                if {[dict get $device nets C] eq "VCC"} {
                    lappend followers $device
                } else {
                    lappend upper $device
                }
            }
            npn13G2v {lappend lower $device}
        }
    }
    if {[llength $followers] != 2} {
        error "a ZGL driver needs two npn13G2 followers on VCC, the description has [llength $followers]"
    }
    set follower_emitters [lmap device $followers {dict get $device nets E}]
    set pulldowns {}
    set tails {}
    foreach device $lower {
        if {[dict get $device nets C] in $follower_emitters} {
            lappend pulldowns $device
        } else {
            lappend tails $device
        }
    }
    if {[llength $pulldowns] != 2} {
        error "a ZGL driver needs an npn13G2v pull-down on each follower, the description has [llength $pulldowns]"
    }
    if {[llength $tails] != 1} {
        error "a ZGL driver needs one npn13G2v tail, the description has [llength $tails]"
    }
    set common [dict get [lindex $tails 0] nets C]
    set pair [lmap device $upper {expr {[dict get $device nets E] eq $common ? $device : [continue]}}]
    if {[llength $pair] != 2} {
        error "a ZGL driver needs two npn13G2 on net $common, the description has [llength $pair]"
    }
    set names {}
    foreach {role devices} [list followers $followers pulldowns $pulldowns pair $pair tail $tails] {
        dict set names $role [lmap device $devices {dict get $device name}]
    }
    return $names
}

# Terminal voltages {device model vc vb ve} of every HBT in both input
# states. Each follower and pull-down is taken high and low, each pair device
# on and off.
proc odcml::check::biases_zgl_driver {description stack corner vcc temperature} {
    stack_numbers $stack {nx tail_a tail_nx follower_a swing line_ohm}
    set roles [zgl_driver_roles $description]
    set nodes [nodes_zgl_driver $stack $corner $vcc $temperature]
    dict with nodes {}
    set biases {}
    foreach name [dict get $roles followers] {
        lappend biases [list $name npn13G2 $vcc $input_high $follower_high]
        lappend biases [list $name npn13G2 $vcc $input_low $follower_low]
    }
    foreach name [dict get $roles pulldowns] {
        lappend biases [list $name npn13G2v $follower_high $vb $tail_emitter]
        lappend biases [list $name npn13G2v $follower_low $vb $tail_emitter]
    }
    foreach name [dict get $roles pair] {
        lappend biases [list $name npn13G2 $line_on $follower_high $common_emitter]
        lappend biases [list $name npn13G2 $line_off $follower_low $common_emitter]
    }
    lappend biases [list [dict get $roles tail] npn13G2v $common_emitter $vb $tail_emitter]
    return $biases
}

# Layout. The lower row stands on the tap strip: R1, Q3, Q7, R3, Q4, R2 from
# the left, the two npn13G2V boxes of Q3 and Q7 abutting. The upper row holds
# the followers outside and the pair on the centre line. The inputs reach the
# two tracks beside the centre line between the rows, pins pointing down; the
# line wires rise from the pair's collectors to wide pins above it.

proc odcml::layout::zgl_driver_row {description} {
    set pulldown [device_key [device $description Q3]]
    set tail [device_key [device $description Q7]]
    set follower_re [device_key [device $description R1]]
    set tail_re [device_key [device $description R3]]
    lassign [dict get [device_geometry $pulldown] box] pd_x1 pd_y1 pd_x2 pd_y2
    lassign [dict get [device_geometry $tail] box] tail_x1 tail_y1 tail_x2 tail_y2
    lassign [dict get [device_geometry $follower_re] box] fr_x1 fr_y1 fr_x2 fr_y2
    lassign [dict get [device_geometry $tail_re] box] tr_x1 tr_y1 tr_x2 tr_y2
    set r1_x [expr {$odcml::template::edge_clearance - $fr_x1}]
    set q3_x [expr {$r1_x + $fr_x2 + 0.4 - $pd_x1}]
    set q7_x [expr {$q3_x + $pd_x2 - $tail_x1}]
    set r3_x [expr {$q7_x + $tail_x2 + 0.4 - $tr_x1}]
    set q4_x [expr {$r3_x + $tr_x2 + 0.4 - $pd_x1}]
    set r2_x [expr {$q4_x + $pd_x2 + 0.4 - $fr_x1}]
    dict create r1_x $r1_x q3_x $q3_x q7_x $q7_x r3_x $r3_x q4_x $q4_x r2_x $r2_x right [expr {$r2_x + $fr_x2}]
}

proc odcml::layout::width_zgl_driver {description} {
    set clearance $odcml::template::edge_clearance
    lassign [dict get [device_geometry [device_key [device $description Q1]]] box] f_x1 f_y1 f_x2 f_y2
    lassign [dict get [device_geometry [device_key [device $description Q5]]] box] p_x1 p_y1 p_x2 p_y2
    set upper [expr {2 * ($f_x2 - $f_x1 + $p_x2 - $p_x1) + 2 * $clearance}]
    set lower [expr {[dict get [zgl_driver_row $description] right] + $clearance}]
    set sites [expr {int(ceil(max($upper, $lower) / $odcml::template::site_width - 1e-9))}]
    incr sites [expr {$sites % 2}]
    expr {$sites * $odcml::template::site_width}
}

# One side of the driver: the follower's collector to VCC, its pull-down
# with the emitter resistor on the outer side, the pull-down's collector up
# to the follower's emitter and on to the pair device's base, and the input
# from the follower's base to its pin track. Outward is -1 on the left.
proc odcml::layout::zgl_driver_side {description side} {
    dict with side {}
    set follower [device_key [device $description $follower_name]]
    set pulldown [device_key [device $description $pulldown_name]]
    set pair [device_key [device $description $pair_name]]
    set degeneration [device_key [device $description $re_name]]
    set current [dict get $description stack follower_a]
    set height $odcml::template::height

    # Follower collector to VCC over the whole bar
    lassign [moved [terminal $follower C] $follower_x $emitter_y] cx1 cy1 cx2 cy2
    rect metal1 $cx1 $cy1 $cx2 [expr {$height - 1.0}]

    place $pulldown $pulldown_x $tail_y
    tail_wiring $pulldown $pulldown_x $tail_y $degeneration $re_x $current

    # Collector riser under the follower's emitter, stopping short of its base bar
    lassign [moved [terminal $follower E] $follower_x $emitter_y] ex1 ey1 ex2 ey2
    lassign [moved [terminal $follower B] $follower_x $emitter_y] bx1 by1 bx2 by2
    set half [expr {[wire_width metal1 $current] / 2.0}]
    set riser_top [expr {$by1 - 0.3}]
    set riser_x [collector_riser $pulldown $pulldown_x $tail_y [expr {($ex1 + $ex2) / 2.0}] $riser_top $current]
    if {$riser_x - $half < $ex1 || $riser_x + $half > $ex2} {
        error "odcml: [dict get $description name]: the collector of $pulldown_name does not reach under the emitter of $follower_name"
    }
    set via_bottom [expr {$riser_top - [via_length [expr {2 * $half}] $current]}]
    current_via via1 [expr {$riser_x - $half}] $via_bottom [expr {$riser_x + $half}] $riser_top $current
    rect metal2 [expr {$riser_x - $half}] $via_bottom [expr {$riser_x + $half}] [expr {$ey1 + 0.1}]

    # On to the pair device's base at its outer end
    lassign [moved [terminal $pair B] $pair_x $emitter_y] px1 py1 px2 py2
    set base_y [expr {($py1 + $py2) / 2.0}]
    set end [expr {$outward < 0 ? $px1 + 0.25 : $px2 - 0.25}]
    via_at via1 $end $base_y 0.3 0.24
    rect metal2 [expr {min($end - 0.15, $riser_x)}] [expr {$base_y - 0.1}] [expr {max($end + 0.15, $riser_x)}] [expr {$base_y + 0.1}]

    # Input from the follower's outer base end down to the route, then in to the track
    set end [expr {$outward < 0 ? $bx1 + 0.25 : $bx2 - 0.25}]
    set y [expr {($by1 + $by2) / 2.0}]
    via_at via1 $end $y 0.3 0.24
    rect metal2 [expr {$end - 0.1}] [expr {$route_y - 0.1}] [expr {$end + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {min($end, $track) - 0.1}] [expr {$route_y - 0.1}] [expr {max($end, $track) + 0.1}] [expr {$route_y + 0.1}]
    rect metal2 [expr {$track - 0.1}] [expr {$route_y - 1.2}] [expr {$track + 0.1}] [expr {$route_y + 0.1}]
    label_pin $pin metal2 [expr {$track - 0.1}] [expr {$route_y - 1.2}] [expr {$track + 0.1}] [expr {$route_y - 0.1}] $index signal input
}

# A riser from the top bar of an npn13G2v collector, as near the wanted x as
# the bar allows. The bar is first thickened over its whole length, so the
# current that runs along it to the riser stays within the Metal1 limit.
# Returns the riser's centre.
proc odcml::layout::collector_riser {key x y wanted top current} {
    lassign [moved [terminal $key C] $x $y] cx1 cy1 cx2 cy2
    set width [wire_width metal1 $current]
    set half [expr {$width / 2.0}]
    if {$cx2 - $cx1 < $width} {
        error "odcml: $key: a collector bar of [format %.2f [expr {$cx2 - $cx1}]] um cannot take a $width um riser"
    }
    set centre [expr {min(max($wanted, $cx1 + $half), $cx2 - $half)}]
    rect metal1 $cx1 [expr {$cy2 - 0.6}] $cx2 [expr {$cy2 + $width}]
    rect metal1 [expr {$centre - $half}] [expr {$cy2 - 0.6}] [expr {$centre + $half}] $top
    return $centre
}

# The line's highest DC current, the tail at the highest reference, and
# the Metal2 of the Z wires that carries it
proc odcml::layout::driver_line_current {stack} {
    expr {[dict get $stack tail_a] * [odcml::check::highest_scale]}
}

proc odcml::layout::driver_z_width {stack} {
    wire_width metal2 [driver_line_current $stack]
}

proc odcml::layout::zgl_driver {description} {
    set height $odcml::template::height
    set width [cell_width $description]
    set centre [expr {$width / 2.0}]
    set site $odcml::template::site_width
    set stack [dict get $description stack]
    set tail_current [dict get $stack tail_a]

    single_segments $description

    set follower [device_key [device $description Q1]]
    set pair [device_key [device $description Q5]]
    set tail [device_key [device $description Q7]]
    set degeneration [device_key [device $description R3]]
    lassign [dict get [device_geometry $follower] box] f_x1 f_y1 f_x2 f_y2
    lassign [dict get [device_geometry $pair] box] pair_x1 pair_y1 pair_x2 pair_y2
    lassign [dict get [device_geometry $tail] box] tail_x1 tail_y1 tail_x2 tail_y2

    rails $width
    tap_strip $width

    # Lower row
    set row [zgl_driver_row $description]
    set tail_y [expr {1.62 - $tail_y1}]
    set q7_x [dict get $row q7_x]
    place $tail $q7_x $tail_y
    tail_wiring $tail $q7_x $tail_y $degeneration [dict get $row r3_x] $tail_current

    # Upper row: the pair abuts on the centre line, the followers outside it
    set emitter_y [expr {$tail_y + $tail_y2 + 0.35 - $pair_y1}]
    set q5_x [expr {$centre - $pair_x2}]
    set q6_x [expr {$centre - $pair_x1}]
    set q1_x [expr {$q5_x + $pair_x1 - $f_x2}]
    set q2_x [expr {$q6_x + $pair_x2 - $f_x1}]
    foreach {key x} [list $pair $q5_x $pair $q6_x $follower $q1_x $follower $q2_x] {
        place $key $x $emitter_y
    }

    # Both sides, inputs on the two tracks beside the centre line
    set common [dict create emitter_y $emitter_y tail_y $tail_y route_y [expr {[odcml::template::vb_y] - 1.3}]]
    zgl_driver_side $description [dict merge $common [dict create \
        follower_name Q1 pulldown_name Q3 pair_name Q5 re_name R1 \
        follower_x $q1_x pulldown_x [dict get $row q3_x] pair_x $q5_x re_x [dict get $row r1_x] \
        outward -1 track [expr {$centre - $site / 2.0}] pin A index 1]]
    zgl_driver_side $description [dict merge $common [dict create \
        follower_name Q2 pulldown_name Q4 pair_name Q6 re_name R2 \
        follower_x $q2_x pulldown_x [dict get $row q4_x] pair_x $q6_x re_x [dict get $row r2_x] \
        outward 1 track [expr {$centre + $site / 2.0}] pin A_N index 2]]

    # Pair emitters joined on Metal2, the tail's collector up to them between the pair's base bars
    set emitter_pad [terminal $pair E]
    lassign [moved $emitter_pad $q5_x $emitter_y] e1x1 e1y1 e1x2 e1y2
    lassign [moved $emitter_pad $q6_x $emitter_y] e2x1 e2y1 e2x2 e2y2
    rect metal2 $e1x2 $e1y1 $e2x1 $e1y2
    lassign [moved [terminal $pair B] $q5_x $emitter_y] b1x1 b1y1 b1x2 b1y2
    lassign [moved [terminal $pair B] $q6_x $emitter_y] b2x1 b2y1 b2x2 b2y2
    set half [expr {[wire_width metal1 $tail_current] / 2.0}]
    set riser_top [expr {$e1y2 - 0.05}]
    set riser_x [collector_riser $tail $q7_x $tail_y $centre $riser_top $tail_current]
    if {$riser_x - $half < $b1x2 + 0.2 || $riser_x + $half > $b2x1 - 0.2} {
        error "odcml: [dict get $description name]: the tail's collector does not reach between the pair's base bars"
    }
    current_via via1 [expr {$riser_x - $half}] [expr {$e1y1 + 0.05}] [expr {$riser_x + $half}] $riser_top $tail_current

    # Line wires: each collector bar up on Metal1, into Metal2 and across to
    # a pin as wide as the wire, the two pins side by side about the centre
    set line_current [driver_line_current $stack]
    set wire [driver_z_width $stack]
    set steps [expr {int(ceil(($wire + 0.3 - $site) / (2 * $site) - 1e-9))}]
    set offset [expr {$site / 2.0 + $steps * $site}]
    foreach {x pin index side} [list $q5_x Z_N 4 -1 $q6_x Z 3 1] {
        lassign [moved [terminal $pair C] $x $emitter_y] cx1 cy1 cx2 cy2
        set pin_x [expr {$centre + $side * $offset}]
        set wire_y1 [expr {$cy2 + 0.6}]
        set wire_y2 [expr {$wire_y1 + $wire}]
        rect metal1 $cx1 $cy1 $cx2 [expr {$wire_y2 + 0.05}]
        current_via via1 [expr {$cx1 + 0.05}] $wire_y1 [expr {$cx2 - 0.05}] $wire_y2 $line_current
        rect metal2 [expr {min($cx1, $pin_x - $wire / 2.0)}] $wire_y1 [expr {max($cx2, $pin_x + $wire / 2.0)}] $wire_y2
        rect metal2 [expr {$pin_x - $wire / 2.0}] $wire_y1 [expr {$pin_x + $wire / 2.0}] [expr {$height - 2.0}]
        label_pin $pin metal2 [expr {$pin_x - $wire / 2.0}] $wire_y2 [expr {$pin_x + $wire / 2.0}] [expr {$height - 2.0}] $index signal output
    }

    label_pin VB metal3 [expr {$centre - 1.0}] [expr {[odcml::template::vb_y] - 0.4}] [expr {$centre + 1.0}] [expr {[odcml::template::vb_y] + 0.4}] 5 signal input
    label_pin VCC metal1 0 [expr {$height - 1.4}] $width [expr {$height - 0.1}] 6 power inout
    label_pin VEE metal1 0 0.1 $width 1.4 7 ground inout
    return $width
}
