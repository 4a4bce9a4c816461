# ECL buffer: a cascoded npn13G2 pair with resistor loads over an npn13G2V
# tail, and emitter followers that bring the outputs down to L2. The
# cascode bases and follower collectors share a node a little under VCC.

dict set odcml::check::required ecl_buffer {nx tail_ma load swing follower_ma}

# The pair takes its inputs at L2. Its collectors are cascoded, because an
# npn13G2 with its base at L2 and its collector at VCC or at an L1 node
# would see two Vbe across it, over its 1.6 V. The cascode bases sit at
# cascode_base, which R6 drops under VCC by the followers' steady current:
# that takes the drop off the cascodes' Vbc and the pair's Vce, so the
# swing can pass 0.3 V. Y follows A, so A's device pulls X_N and with it
# Y_N down.
proc odcml::topology::ecl_buffer {name parameters} {
    set nx [dict get $parameters nx]
    set tail [expr {[dict get $parameters tail_ma] * 1e-3}]
    set follower [expr {[dict get $parameters follower_ma] * 1e-3}]
    set swing [dict get $parameters swing]
    set load [dict get $parameters load]
    set load_ohms [expr {$swing / $tail}]
    set re_ohms [expr {$odcml::template::v_re / $tail}]
    set pulldown_ohms [expr {$odcml::template::v_re / $follower}]
    set drop_ohms [expr {$odcml::template::ecl_cascode_drop / (2 * $follower)}]
    set tail_nx [odcml::check::tail_nx $tail]
    set follower_nx [odcml::check::tail_nx $follower]

    set devices [list \
        [hbt Q1 npn13G2 CA A tail $nx] \
        [hbt Q2 npn13G2 CB A_N tail $nx] \
        [hbt Q3 npn13G2 X_N cascode_base CA $nx] \
        [hbt Q4 npn13G2 X cascode_base CB $nx] \
        [hbt Q5 npn13G2 cascode_base X Y $nx] \
        [hbt Q6 npn13G2 cascode_base X_N Y_N $nx] \
        [hbt Q7 npn13G2v Y VB pulldown $follower_nx 2.5] \
        [hbt Q8 npn13G2v Y_N VB pulldown_n $follower_nx 2.5] \
        [hbt Q9 npn13G2v tail VB degeneration $tail_nx 2.5]]
    set max_length $odcml::template::load_length_max
    lappend devices {*}[resistor R1 $load VCC X_N $load_ohms $tail $max_length]
    lappend devices {*}[resistor R2 $load VCC X $load_ohms $tail $max_length]
    lappend devices {*}[resistor R3 rppd pulldown VEE $pulldown_ohms $follower $max_length]
    lappend devices {*}[resistor R4 rppd pulldown_n VEE $pulldown_ohms $follower $max_length]
    lappend devices {*}[resistor R5 rppd degeneration VEE $re_ohms $tail $max_length]
    lappend devices {*}[resistor R6 rppd VCC cascode_base $drop_ohms [expr {2 * $follower}] $max_length]

    dict create name $name topology ecl_buffer parameters $parameters \
        ports {A A_N Y Y_N VB VCC VEE} \
        pins {
            A {direction input level L2 pair A_N}
            A_N {direction input level L2 pair A}
            Y {direction output level L2 pair Y_N function A}
            Y_N {direction output level L2 pair Y function !A}
            VB {direction input use bias}
            VCC {direction inout use power}
            VEE {direction inout use ground}
        } \
        devices $devices \
        stack [dict create levels 1 nx $nx tail_a $tail tail_nx $tail_nx follower_a $follower \
            follower_nx $follower_nx swing $swing load $load load_ohms $load_ohms]
}

# Parameters

proc odcml::check::parameters_ecl_buffer {name parameters} {
    dict with parameters {}
    pair_nx $name $nx
    stack_current $name tail_ma $tail_ma $nx tail
    stack_current $name follower_ma $follower_ma $nx pull-down
    load_kind $name $load

    # The on cascode's base sits a swing less the base drop above its
    # collector
    swing_range $name $swing "on cascode npn13G2" $odcml::template::ecl_cascode_drop

    # Resistors must be drawable in the cell height
    set max_length $odcml::template::load_length_max
    set tail_a [expr {$tail_ma * 1e-3}]
    set follower_a [expr {$follower_ma * 1e-3}]
    if {[catch {odcml::devices::size_resistor $load [expr {$swing / $tail_a}] $tail_a $max_length} message]} {
        fail $name "parameter load = $load with swing $swing V and tail_ma $tail_ma: $message"
    }
    set re_ohms [expr {$odcml::template::v_re / $tail_a}]
    if {[catch {odcml::devices::size_resistor rppd $re_ohms $tail_a $max_length} message]} {
        fail $name "parameter tail_ma = $tail_ma: emitter resistor $message"
    }
    set pulldown_ohms [expr {$odcml::template::v_re / $follower_a}]
    if {[catch {odcml::devices::size_resistor rppd $pulldown_ohms $follower_a $max_length} message]} {
        fail $name "parameter follower_ma = $follower_ma: pull-down emitter resistor $message"
    }
    set drop_ohms [expr {$odcml::template::ecl_cascode_drop / (2 * $follower_a)}]
    if {[catch {odcml::devices::size_resistor rppd $drop_ohms [expr {2 * $follower_a}] $max_length} message]} {
        fail $name "parameter follower_ma = $follower_ma: cascode base resistor $message"
    }
}

# Headroom

# The largest swing of any ECL buffer of the library, or the given one if
# it is larger: the swing that an ECL input can take
proc odcml::check::ecl_input_swing {swing} {
    variable ecl_swings
    if {![info exists ecl_swings]} {
        set ecl_swings {}
        foreach name [odcml::cell_names] {
            set entry [odcml::load_cell $name]
            if {[dict get $entry topology] eq "ecl_buffer"} {
                lappend ecl_swings [dict get $entry parameters swing]
            }
        }
    }
    foreach value [list $swing {*}$ecl_swings] {
        if {![is_number $value]} {
            error "an ECL swing of '$value' V is not a number"
        }
    }
    tcl::mathfunc::max $swing {*}$ecl_swings
}

# Node voltages of the ECL stack at one condition. The inputs come from an
# ECL driver of the library, so they sit a follower's Vbe under VCC when
# high and the largest ECL swing lower when low. The off cascode carries the
# off pair device's current, exp(input swing / VT) below the on one's, so
# its emitter sits that swing over the on cascode's.
proc odcml::check::nodes_ecl_buffer {stack corner vcc temperature} {
    dict with stack {}
    set scale [bias_scale $corner $vcc $temperature]
    set tail_current [expr {$tail_a * $scale}]
    set follower_current [expr {$follower_a * $scale}]
    set vbe_pair [vbe npn13G2 $corner $temperature [expr {$tail_current / $nx}]]
    set vbe_follower [vbe npn13G2 $corner $temperature [expr {$follower_current / $nx}]]
    set vbe_tail [vbe npn13G2v $corner $temperature [expr {$tail_current / $tail_nx}]]
    set v_re [expr {$odcml::template::v_re * $scale}]
    set drop [expr {$swing * $scale * [load_scale $load $temperature]}]
    set input_drop [expr {[ecl_input_swing $swing] * $scale * [load_scale $load $temperature]}]
    set base [expr {$vcc - $odcml::template::ecl_cascode_drop * $scale}]
    set input_high [expr {$vcc - $vbe_follower}]
    set cascode_on [expr {$base - $vbe_pair}]
    dict create \
        scale $scale \
        base $base \
        input_high $input_high \
        input_low [expr {$input_high - $input_drop}] \
        common_emitter [expr {$input_high - $vbe_pair}] \
        cascode_on $cascode_on \
        cascode_off [expr {$cascode_on + $input_drop}] \
        collector_high $vcc \
        collector_low [expr {$vcc - $drop}] \
        output_high [expr {$vcc - $vbe_follower}] \
        output_low [expr {$vcc - $drop - $vbe_follower}] \
        tail_emitter $v_re \
        vb [expr {$v_re + $vbe_tail}]
}

proc odcml::check::terminal_net {device terminal} {
    dict get $device nets $terminal
}

# The devices of an ECL stack by their place in it, found from the nets:
# the tail under two pair devices, a cascode on each pair collector, a
# follower on each cascode collector and a pull-down on each follower emitter
proc odcml::check::ecl_roles {description} {
    set npn {}
    set vertical {}
    foreach device [dict get $description devices] {
        switch -- [dict get $device model] {
            npn13G2 {lappend npn $device}
            npn13G2v {lappend vertical $device}
        }
    }
    set tails {}
    set pair {}
    foreach device $vertical {
        set under [lmap upper $npn {
            expr {[terminal_net $upper E] eq [terminal_net $device C] ? $upper : [continue]}
        }]
        if {[llength $under] == 2} {
            lappend tails $device
            set pair $under
        }
    }
    if {[llength $tails] != 1} {
        error "an ECL stack needs one npn13G2v tail under two npn13G2, the description has [llength $tails]"
    }

    set roles [dict create tail [lindex $tails 0] pair $pair]
    foreach {role below terminal above} {cascode pair C E follower cascode C B pulldown follower E C} {
        set found {}
        foreach device [dict get $roles $below] {
            set candidates [expr {$role eq "pulldown" ? $vertical : $npn}]
            set on [lmap upper $candidates {
                expr {[terminal_net $upper $above] eq [terminal_net $device $terminal] ? $upper : [continue]}
            }]
            if {[llength $on] != 1} {
                error "an ECL stack needs one [string map {pulldown pull-down} $role] on net [terminal_net $device $terminal], the description has [llength $on]"
            }
            lappend found [lindex $on 0]
        }
        dict set roles $role $found
    }
    return $roles
}

# Terminal voltages {device model vc vb ve} of every HBT of an ECL stack.
# Each pair device and its cascode are taken on and off, and each follower
# and its pull-down with the output high and low, which covers both input
# states.
proc odcml::check::biases_ecl_buffer {description stack corner vcc temperature} {
    stack_numbers $stack {nx tail_a tail_nx follower_a follower_nx swing}
    set roles [ecl_roles $description]
    set nodes [nodes_ecl_buffer $stack $corner $vcc $temperature]
    dict with nodes {}

    set biases {}
    foreach device [dict get $roles pair] {
        set name [dict get $device name]
        lappend biases [list $name npn13G2 $cascode_on $input_high $common_emitter]
        lappend biases [list $name npn13G2 $cascode_off $input_low $common_emitter]
    }
    foreach device [dict get $roles cascode] {
        set name [dict get $device name]
        lappend biases [list $name npn13G2 $collector_low $base $cascode_on]
        lappend biases [list $name npn13G2 $collector_high $base $cascode_off]
    }
    foreach device [dict get $roles follower] {
        set name [dict get $device name]
        lappend biases [list $name npn13G2 $base $collector_high $output_high]
        lappend biases [list $name npn13G2 $base $collector_low $output_low]
    }
    foreach device [dict get $roles pulldown] {
        set name [dict get $device name]
        lappend biases [list $name npn13G2v $output_high $vb $tail_emitter]
        lappend biases [list $name npn13G2v $output_low $vb $tail_emitter]
    }
    lappend biases [list [dict get $roles tail name] npn13G2v $common_emitter $vb $tail_emitter]
    return $biases
}

# Layout. The tail stands on the centre line under the pair, as in the CML
# buffer, with a pull-down and its emitter resistor on either side. Over the
# VB rail the six npn13G2 abut in one row: follower, cascode, the pair,
# cascode, follower, each cascode with its load over it. Inputs come down
# and outputs go up on the two Metal2 tracks beside the centre line.

# Offsets from the centre line of the lower row and the width it needs
proc odcml::layout::ecl_row {description} {
    set pair [device_key [device $description Q1]]
    set tail [device_key [device $description Q9]]
    set pulldown [device_key [device $description Q7]]
    set degeneration [device_key [device $description R5]]
    set pulldown_resistor [device_key [device $description R3]]
    lassign [dict get [device_geometry $pair] box] p_x1 p_y1 p_x2 p_y2
    lassign [dict get [device_geometry $tail] box] t_x1 t_y1 t_x2 t_y2
    lassign [dict get [device_geometry $pulldown] box] d_x1 d_y1 d_x2 d_y2
    lassign [dict get [device_geometry $degeneration] box] re_x1 re_y1 re_x2 re_y2
    lassign [dict get [device_geometry $pulldown_resistor] box] rp_x1 rp_y1 rp_x2 rp_y2
    lassign [terminal $tail C] cx1 cy1 cx2 cy2

    set tail_x [expr {-($cx1 + $cx2) / 2.0}]
    set r5_x [expr {$tail_x + $t_x2 + 0.4 - $re_x1}]
    set r3_x [expr {$tail_x + $t_x1 - 0.4 - $rp_x2}]
    set q7_x [expr {$r3_x + $rp_x1 - 0.4 - $d_x2}]
    set q8_x [expr {$r5_x + $re_x2 + 0.4 - $d_x1}]
    set r4_x [expr {$q8_x + $d_x2 + 0.4 - $rp_x1}]
    set pair_width [expr {$p_x2 - $p_x1}]
    dict create tail_x $tail_x r5_x $r5_x r3_x $r3_x q7_x $q7_x q8_x $q8_x r4_x $r4_x \
        pair_width $pair_width \
        left [expr {max(3 * $pair_width, -($q7_x + $d_x1))}] \
        right [expr {max(3 * $pair_width, $r4_x + $rp_x2)}]
}

proc odcml::layout::width_ecl_buffer {description} {
    set row [ecl_row $description]
    set half [expr {max([dict get $row left], [dict get $row right]) + $odcml::template::edge_clearance}]
    set sites [expr {int(ceil($half / $odcml::template::site_width - 1e-9))}]
    expr {2 * $sites * $odcml::template::site_width}
}

# Via1 cuts of 0.19 um at 0.22 um spacing along a run of the given length
proc odcml::layout::via1_cuts {length} {
    expr {int(floor(($length - 0.01 + 0.22) / 0.41 + 1e-9))}
}

# A row of Via1 cuts along a Metal1 bar, centred at x, that carries current_a
proc odcml::layout::via1_row {name x y length height current_a} {
    variable via_current
    set needed [expr {int(ceil($current_a / $via_current - 1e-9))}]
    set rows [via1_cuts $height]
    if {[via1_cuts $length] * $rows < $needed} {
        error "odcml: $name: [expr {[via1_cuts $length] * $rows}] Via1 cuts fit, $needed are needed for [format %g [expr {$current_a * 1e3}]] mA"
    }
    via_at via1 $x $y $length $height
}

proc odcml::layout::ecl_buffer {description} {
    set height $odcml::template::height
    set name [dict get $description name]
    set width [cell_width $description]
    set centre [expr {$width / 2.0}]
    set left_track [expr {$centre - $odcml::template::site_width / 2.0}]
    set right_track [expr {$centre + $odcml::template::site_width / 2.0}]
    set stack [dict get $description stack]
    set tail_current [dict get $stack tail_a]
    set follower_current [dict get $stack follower_a]

    single_segments $description

    set npn [device_key [device $description Q1]]
    set tail [device_key [device $description Q9]]
    set pulldown [device_key [device $description Q7]]
    set load [device_key [device $description R1]]
    set degeneration [device_key [device $description R5]]
    set pulldown_resistor [device_key [device $description R3]]
    lassign [dict get [device_geometry $npn] box] n_x1 n_y1 n_x2 n_y2
    lassign [dict get [device_geometry $tail] box] t_x1 t_y1 t_x2 t_y2
    lassign [dict get [device_geometry $pulldown] box] d_x1 d_y1 d_x2 d_y2

    rails $width
    tap_strip $width

    # Lower row: pull-down, tail and pull-down, each with its emitter
    # resistor on its right and its base on the VB rail
    set row [ecl_row $description]
    dict with row {}
    set row_y [expr {1.62 - min($t_y1, $d_y1)}]
    foreach {key x resistor resistor_x current} [list \
            $pulldown $q7_x $pulldown_resistor $r3_x $follower_current \
            $tail $tail_x $degeneration $r5_x $tail_current \
            $pulldown $q8_x $pulldown_resistor $r4_x $follower_current] {
        place $key [expr {$centre + $x}] $row_y
        tail_wiring $key [expr {$centre + $x}] $row_y $resistor [expr {$centre + $resistor_x}] $current
    }

    # Upper row, abutting from the centre line out
    set top [expr {$row_y + max($t_y2, $d_y2) + 0.35 - $n_y1}]
    set upper [dict create]
    foreach {device offset} {Q5 -3 Q4 -2 Q2 -1 Q1 0 Q3 1 Q6 2} {
        set x [expr {$centre + $offset * $pair_width - $n_x1}]
        place $npn $x $top
        dict set upper $device $x
    }
    set pad [terminal $npn E]
    set base [terminal $npn B]
    set collector [terminal $npn C]

    # Pair emitter bar and the tail riser
    lassign [moved $pad [dict get $upper Q2] $top] e2x1 e2y1 e2x2 e2y2
    lassign [moved $pad [dict get $upper Q1] $top] e1x1 e1y1 e1x2 e1y2
    rect metal2 $e2x2 $e2y1 $e1x1 $e2y2
    set riser [expr {[wire_width metal1 $tail_current] / 2.0}]
    lassign [moved [terminal $tail C] [expr {$centre + $tail_x}] $row_y] tx1 ty1 tx2 ty2
    rect metal1 [expr {$centre - $riser}] [expr {$ty2 - 0.6}] [expr {$centre + $riser}] [expr {$e2y2 - 0.05}]
    via via1 [expr {$centre - $riser}] [expr {$e2y1 + 0.05}] [expr {$centre + $riser}] [expr {$e2y2 - 0.05}]

    # Inputs: base strips to the centre tracks on Metal2, pins below
    foreach {device track pin index} [list Q2 $left_track A_N 2 Q1 $right_track A 1] {
        lassign [moved $base [dict get $upper $device] $top] bx1 by1 bx2 by2
        set y [expr {($by1 + $by2) / 2.0}]
        set end [expr {$device eq "Q2" ? $bx2 - 0.25 : $bx1 + 0.25}]
        via_at via1 $end $y 0.3 0.24
        rect metal2 [expr {min($end - 0.15, $track - 0.1)}] [expr {$y - 0.1}] [expr {max($end + 0.15, $track + 0.1)}] [expr {$y + 0.1}]
        rect metal2 [expr {$track - 0.1}] [expr {$y - 1.4}] [expr {$track + 0.1}] [expr {$y + 0.1}]
        label_pin $pin metal2 [expr {$track - 0.1}] [expr {$y - 1.4}] [expr {$track + 0.1}] [expr {$y - 0.3}] $index signal input
    }

    # cascode_base: R6 on the centre line under the VCC rail, fed from it,
    # and a Metal2 bus under R6 that takes both followers' collectors and
    # both cascode bases
    set drop_resistor [device_key [device $description R6]]
    lassign [heads $drop_resistor] drop_low drop_high
    lassign [dict get [device_geometry $drop_resistor] box] r6_x1 r6_y1 r6_x2 r6_y2
    set r6_x [expr {$centre - ($r6_x1 + $r6_x2) / 2.0}]
    set r6_y [expr {$height - 1.5 - 0.1 - $r6_y2}]
    place $drop_resistor $r6_x $r6_y
    lassign [moved $drop_low $r6_x $r6_y] dx1 dy1 dx2 dy2
    lassign [moved $drop_high $r6_x $r6_y] ux1 uy1 ux2 uy2
    set bus [wire_width metal2 $follower_current]
    set bus_y2 $dy2
    set bus_y1 [expr {$bus_y2 - max($bus, $dy2 - $dy1, 0.8)}]
    set output_top [expr {[lindex [moved $collector 0 $top] 3] + 0.9 + 1.3}]
    if {$bus_y1 < $output_top + 0.4} {
        error "odcml: $name: the cascode base bus under $drop_resistor reaches the output pins"
    }
    rect metal1 $ux1 $uy1 $ux2 [expr {$height - 1.0}]
    rect metal1 $dx1 $bus_y1 $dx2 $dy2
    via1_row "$name R6 lower head" $centre [expr {($bus_y1 + $dy2) / 2.0}] [expr {$dx2 - $dx1 - 0.1}] [expr {$dy2 - $bus_y1}] \
        [expr {2 * $follower_current}]

    # Cascodes: loads over them, bases to cascode_base beside the pair,
    # emitters from the pair's collectors on a Metal2 band that clears the
    # pair's emitter pads
    lassign [heads $load] load_low load_high
    lassign [dict get [device_geometry $load] box] load_x1 load_y1 load_x2 load_y2
    set load_width [expr {[lindex $load_low 2] - [lindex $load_low 0]}]
    set feed [expr {max($load_width + 0.04, [wire_width metal1 $tail_current]) / 2.0}]
    set band [wire_width metal2 $tail_current]
    foreach {cascode pair side} {Q4 Q2 -1 Q3 Q1 1} {
        set x [dict get $upper $cascode]
        lassign [moved $collector $x $top] kx1 ky1 kx2 ky2
        set middle [expr {($kx1 + $kx2) / 2.0}]
        set load_x [expr {$middle - ([lindex $load_low 0] + [lindex $load_low 2]) / 2.0}]
        set load_y [expr {$top + $n_y2 + 0.35 - $load_y1}]
        place $load $load_x $load_y
        lassign [moved $load_low $load_x $load_y] lx1 ly1 lx2 ly2
        lassign [moved $load_high $load_x $load_y] hx1 hy1 hx2 hy2
        rect metal1 [expr {$middle - $feed}] $ky1 [expr {$middle + $feed}] $ly2
        rect metal1 [expr {$middle - $feed}] $hy1 [expr {$middle + $feed}] [expr {$height - 1.0}]

        lassign [moved $base $x $top] bx1 by1 bx2 by2
        set boundary [expr {$centre + $side * $pair_width}]
        if {$side < 0} {
            rect metal1 [expr {$bx2 - 0.1}] $by1 [expr {$boundary + 0.15}] $by2
        } else {
            rect metal1 [expr {$boundary - 0.15}] $by1 [expr {$bx1 + 0.1}] $by2
        }
        rect metal1 [expr {$boundary - 0.15}] $by1 [expr {$boundary + 0.15}] $bus_y2
        via_at via1 $boundary [expr {($bus_y1 + $bus_y2) / 2.0}] 0.3 [expr {$bus_y2 - $bus_y1}]

        lassign [moved $collector [dict get $upper $pair] $top] px1 py1 px2 py2
        via1_row "$name $pair collector" [expr {($px1 + $px2) / 2.0}] [expr {($py1 + $py2) / 2.0}] \
            [expr {$px2 - $px1 - 0.1}] [expr {$py2 - $py1}] $tail_current
        lassign [moved $pad $x $top] ex1 ey1 ex2 ey2
        set join [expr {$side < 0 ? $ex2 - $band : $ex1}]
        rect metal2 $join $ey2 [expr {$join + $band}] [expr {$py1 + $band}]
        if {$side < 0} {
            rect metal2 $join $py1 $px2 [expr {$py1 + $band}]
        } else {
            rect metal2 $px1 $py1 [expr {$join + $band}] [expr {$py1 + $band}]
        }
    }

    # Followers: X from the cascode's outer collector end round to the
    # follower's inner base end, collector straight up to the bus
    set riser [expr {[wire_width metal1 $follower_current] / 2.0}]
    set drop [wire_width metal2 $follower_current]
    set output_y [expr {[lindex [moved $collector 0 $top] 3] + 0.9}]
    foreach {follower cascode pulldown_x side track pin index} [list \
            Q5 Q4 $q7_x -1 $left_track Y 3 Q6 Q3 $q8_x 1 $right_track Y_N 4] {
        set x [dict get $upper $follower]
        lassign [moved $collector [dict get $upper $cascode] $top] kx1 ky1 kx2 ky2
        lassign [moved $base $x $top] bx1 by1 bx2 by2
        set k_end [expr {$side < 0 ? $kx1 + 0.25 : $kx2 - 0.25}]
        set b_end [expr {$side < 0 ? $bx2 - 0.25 : $bx1 + 0.25}]
        set k_y [expr {($ky1 + $ky2) / 2.0}]
        set b_y [expr {($by1 + $by2) / 2.0}]
        set boundary [expr {$centre + 2 * $side * $pair_width}]
        via_at via1 $k_end $k_y 0.3 0.24
        via_at via1 $b_end $b_y 0.3 0.24
        rect metal2 [expr {min($k_end, $boundary) - 0.15}] [expr {$k_y - 0.1}] [expr {max($k_end, $boundary) + 0.15}] [expr {$k_y + 0.1}]
        rect metal2 [expr {$boundary - 0.1}] [expr {$b_y - 0.1}] [expr {$boundary + 0.1}] [expr {$k_y + 0.1}]
        rect metal2 [expr {min($b_end, $boundary) - 0.15}] [expr {$b_y - 0.1}] [expr {max($b_end, $boundary) + 0.15}] [expr {$b_y + 0.1}]

        lassign [moved $collector $x $top] fx1 fy1 fx2 fy2
        set middle [expr {($fx1 + $fx2) / 2.0}]
        rect metal1 [expr {$middle - $riser}] $fy1 [expr {$middle + $riser}] $bus_y2
        via1_row "$name $follower collector" $middle [expr {($bus_y1 + $bus_y2) / 2.0}] [expr {2 * $riser - 0.1}] \
            [expr {$bus_y2 - $bus_y1}] $follower_current
        rect metal2 [expr {min($middle - $riser, $dx1)}] $bus_y1 [expr {max($middle + $riser, $dx2)}] $bus_y2

        # Output: up from the emitter pad to the track beside the centre line
        lassign [moved $pad $x $top] ex1 ey1 ex2 ey2
        set pad_x [expr {($ex1 + $ex2) / 2.0}]
        rect metal2 [expr {$pad_x - 0.1}] [expr {$ey2 - 0.1}] [expr {$pad_x + 0.1}] [expr {$output_y + 0.1}]
        rect metal2 [expr {min($pad_x, $track) - 0.1}] [expr {$output_y - 0.1}] [expr {max($pad_x, $track) + 0.1}] [expr {$output_y + 0.1}]
        rect metal2 [expr {$track - 0.1}] [expr {$output_y - 0.1}] [expr {$track + 0.1}] [expr {$output_y + 1.3}]
        label_pin $pin metal2 [expr {$track - 0.1}] [expr {$output_y + 0.2}] [expr {$track + 0.1}] [expr {$output_y + 1.3}] $index signal output

        # Follower current: down from the emitter pad, under the upper row
        # and onto the pull-down's collector
        lassign [dict get [device_geometry $pulldown] labels C] label_x label_y
        set collector_x [expr {$centre + $pulldown_x + $label_x}]
        set bar_y [expr {$row_y + $label_y}]
        set channel [expr {$top + $n_y1 - 0.35 - $drop / 2.0}]
        rect metal2 [expr {$pad_x - $drop / 2.0}] [expr {$channel - $drop / 2.0}] [expr {$pad_x + $drop / 2.0}] [expr {$ey1 + 0.05}]
        rect metal2 [expr {min($pad_x, $collector_x) - $drop / 2.0}] [expr {$channel - $drop / 2.0}] \
            [expr {max($pad_x, $collector_x) + $drop / 2.0}] [expr {$channel + $drop / 2.0}]
        rect metal2 [expr {$collector_x - 0.8}] [expr {$bar_y - 0.3}] [expr {$collector_x + 0.8}] [expr {$channel}]
        via1_row "$name $follower emitter" $collector_x $bar_y 1.5 0.45 $follower_current
    }

    set vb [odcml::template::vb_y]
    label_pin VB metal3 [expr {$width / 2.0 - 1.0}] [expr {$vb - 0.4}] [expr {$width / 2.0 + 1.0}] [expr {$vb + 0.4}] 5 signal input
    label_pin VCC metal1 0 [expr {$height - 1.4}] $width [expr {$height - 0.1}] 6 power inout
    label_pin VEE metal1 0 0.1 $width 1.4 7 ground inout
    return $width
}
