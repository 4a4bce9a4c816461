# CML buffer: one npn13G2 pair with resistor loads over an npn13G2V tail

dict set odcml::check::required cml_buffer {nx tail_ma load swing}

# Y follows A, so A's device pulls Y_N down.
proc odcml::topology::cml_buffer {name parameters} {
    set nx [dict get $parameters nx]
    set tail [expr {[dict get $parameters tail_ma] * 1e-3}]
    set swing [dict get $parameters swing]
    set load [dict get $parameters load]
    set load_ohms [expr {$swing / $tail}]
    set re_ohms [expr {$odcml::template::v_re / $tail}]
    set tail_nx [odcml::check::tail_nx $tail]

    set devices [list \
        [hbt Q1 npn13G2 Y_N A tail $nx] \
        [hbt Q2 npn13G2 Y A_N tail $nx] \
        [hbt Q3 npn13G2v tail VB degeneration $tail_nx 2.5]]
    set max_length $odcml::template::load_length_max
    lappend devices {*}[resistor R1 $load VCC Y_N $load_ohms $tail $max_length]
    lappend devices {*}[resistor R2 $load VCC Y $load_ohms $tail $max_length]
    lappend devices {*}[resistor R3 rppd degeneration VEE $re_ohms $tail $max_length]

    dict create name $name topology cml_buffer parameters $parameters \
        ports {A A_N Y Y_N VB VCC VEE} \
        pins {
            A {direction input level L1 pair A_N}
            A_N {direction input level L1 pair A}
            Y {direction output level L1 pair Y_N function A}
            Y_N {direction output level L1 pair Y function !A}
            VB {direction input use bias}
            VCC {direction inout use power}
            VEE {direction inout use ground}
        } \
        devices $devices \
        stack [dict create levels 1 nx $nx tail_a $tail tail_nx $tail_nx swing $swing load $load load_ohms $load_ohms]
}

# Parameters

proc odcml::check::parameters_cml_buffer {name parameters} {
    dict with parameters {}
    pair_nx $name $nx
    stack_current $name tail_ma $tail_ma $nx tail
    load_kind $name $load
    swing_range $name $swing "on npn13G2"
    set tail_a [expr {$tail_ma * 1e-3}]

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

# Node voltages of a single-level stack with input A high. The tail current,
# and with it V_Re and the swing, follow the bias cell's reference, and the
# swing follows the load against that reference's rppd.
proc odcml::check::nodes_cml_buffer {stack corner vcc temperature} {
    dict with stack {}
    set scale [bias_scale $corner $vcc $temperature]
    set current [expr {$tail_a * $scale}]
    set vbe_pair [vbe npn13G2 $corner $temperature [expr {$current / $nx}]]
    set vbe_tail [vbe npn13G2v $corner $temperature [expr {$current / $tail_nx}]]
    set v_re [expr {$odcml::template::v_re * $scale}]
    set drop [expr {$swing * $scale * [load_scale $load $temperature]}]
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
proc odcml::check::biases_cml_buffer {description stack corner vcc temperature} {
    stack_numbers $stack {nx tail_a tail_nx swing}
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

    set nodes [nodes_cml_buffer $stack $corner $vcc $temperature]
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

# CML buffer. The pair sits side by side on the cell's centre line with the
# tail under it and the loads over it. Inputs and outputs come to the two
# Metal2 tracks either side of the centre, inputs below the pair's emitters
# and outputs above.
proc odcml::layout::cml_buffer {description} {
    set height $odcml::template::height
    set width [cell_width $description]
    set centre [expr {$width / 2.0}]
    set left_track [expr {$centre - $odcml::template::site_width / 2.0}]
    set right_track [expr {$centre + $odcml::template::site_width / 2.0}]
    set tail_current [dict get $description stack tail_a]

    single_segments $description

    set pair [device_key [device $description Q1]]
    set tail [device_key [device $description Q3]]
    set load [device_key [device $description R1]]
    set degeneration [device_key [device $description R3]]
    lassign [dict get [device_geometry $pair] box] pair_x1 pair_y1 pair_x2 pair_y2
    lassign [dict get [device_geometry $tail] box] tail_x1 tail_y1 tail_x2 tail_y2

    rails $width
    tap_strip $width

    # Tail and its emitter resistor
    set tail_collector [terminal $tail C]
    set tail_x [expr {$centre - ([lindex $tail_collector 0] + [lindex $tail_collector 2]) / 2.0}]
    set tail_y [expr {1.62 - $tail_y1}]
    place $tail $tail_x $tail_y

    # Pair
    set emitter_y [expr {$tail_y + $tail_y2 + 0.35 - $pair_y1}]
    set q1_x [expr {$centre - $pair_x2}]
    set q2_x [expr {$centre - $pair_x1}]
    place $pair $q1_x $emitter_y
    place $pair $q2_x $emitter_y

    # Emitter bar on Metal2 and the tail riser on Metal1
    set emitter_pad [terminal $pair E]
    lassign [moved $emitter_pad $q1_x $emitter_y] e1x1 e1y1 e1x2 e1y2
    lassign [moved $emitter_pad $q2_x $emitter_y] e2x1 e2y1 e2x2 e2y2
    rect metal2 $e1x2 $e1y1 $e2x1 $e1y2
    set riser [expr {[wire_width metal1 $tail_current] / 2.0}]
    lassign [moved $tail_collector $tail_x $tail_y] cx1 cy1 cx2 cy2
    rect metal1 [expr {$centre - $riser}] [expr {$cy2 - 0.6}] [expr {$centre + $riser}] [expr {$e1y2 - 0.05}]
    via via1 [expr {$centre - $riser}] [expr {$e1y1 + 0.05}] [expr {$centre + $riser}] [expr {$e1y2 - 0.05}]

    # Inputs: base strips to the centre tracks on Metal2, pins below
    foreach {device x track name index} [list Q1 $q1_x $left_track A 1 Q2 $q2_x $right_track A_N 2] {
        lassign [moved [terminal $pair B] $x $emitter_y] bx1 by1 bx2 by2
        set y [expr {($by1 + $by2) / 2.0}]
        set end [expr {$device eq "Q1" ? $bx2 - 0.25 : $bx1 + 0.25}]
        via_at via1 $end $y 0.3 0.24
        rect metal2 [expr {min($end - 0.15, $track - 0.1)}] [expr {$y - 0.1}] [expr {max($end + 0.15, $track + 0.1)}] [expr {$y + 0.1}]
        rect metal2 [expr {$track - 0.1}] [expr {$y - 1.4}] [expr {$track + 0.1}] [expr {$y + 0.1}]
        label_pin $name metal2 [expr {$track - 0.1}] [expr {$y - 1.4}] [expr {$track + 0.1}] [expr {$y - 0.3}] $index signal input
    }

    # Loads over the collectors, outputs to the centre tracks, pins above
    lassign [heads $load] load_low load_high
    lassign [dict get [device_geometry $load] box] load_x1 load_y1 load_x2 load_y2
    set load_width [expr {[lindex $load_low 2] - [lindex $load_low 0]}]
    set feed [expr {max($load_width + 0.04, [wire_width metal1 $tail_current]) / 2.0}]
    foreach {device x track name index} [list Q1 $q1_x $left_track Y_N 4 Q2 $q2_x $right_track Y 3] {
        lassign [moved [terminal $pair C] $x $emitter_y] kx1 ky1 kx2 ky2
        set middle [expr {($kx1 + $kx2) / 2.0}]
        set load_x [expr {$middle - ([lindex $load_low 0] + [lindex $load_low 2]) / 2.0}]
        set load_y [expr {$emitter_y + $pair_y2 + 0.35 - $load_y1}]
        place $load $load_x $load_y
        lassign [moved $load_low $load_x $load_y] lx1 ly1 lx2 ly2
        lassign [moved $load_high $load_x $load_y] hx1 hy1 hx2 hy2
        rect metal1 [expr {$middle - $feed}] $ky1 [expr {$middle + $feed}] $ly2
        rect metal1 [expr {$middle - $feed}] $hy1 [expr {$middle + $feed}] [expr {$height - 1.0}]

        set y [expr {($ky1 + $ky2) / 2.0}]
        set end [expr {$device eq "Q1" ? $kx2 - 0.25 : $kx1 + 0.25}]
        via_at via1 $end $y 0.3 0.24
        rect metal2 [expr {min($end - 0.15, $track - 0.1)}] [expr {$y - 0.1}] [expr {max($end + 0.15, $track + 0.1)}] [expr {$y + 0.1}]
        rect metal2 [expr {$track - 0.1}] [expr {$y - 0.1}] [expr {$track + 0.1}] [expr {$y + 1.4}]
        label_pin $name metal2 [expr {$track - 0.1}] [expr {$y + 0.3}] [expr {$track + 0.1}] [expr {$y + 1.4}] $index signal output
    }

    # Emitter resistor right of the tail, base up to the bias rail
    lassign [dict get [device_geometry $degeneration] box] re_x1 re_y1 re_x2 re_y2
    tail_wiring $tail $tail_x $tail_y $degeneration [expr {$tail_x + $tail_x2 + 0.4 - $re_x1}] $tail_current
    set vb [odcml::template::vb_y]

    label_pin VB metal3 [expr {$width / 2.0 - 1.0}] [expr {$vb - 0.4}] [expr {$width / 2.0 + 1.0}] [expr {$vb + 0.4}] 5 signal input
    label_pin VCC metal1 0 [expr {$height - 1.4}] $width [expr {$height - 0.1}] 6 power inout
    label_pin VEE metal1 0 0.1 $width 1.4 7 ground inout
    return $width
}
