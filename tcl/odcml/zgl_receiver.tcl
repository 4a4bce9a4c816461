# ZGL receiver: a common-base npn13G2 pair on the line wires Z and Z_N, with
# npn13G2V keep-alive sources on both emitters, its base bias from a divider
# on VCC held by a MIM to VCC, and resistor loads to VCC

namespace eval odcml::receiver {
    # Current of the base divider at 2.8 V
    variable divider_current 0.25e-3

    # Longest straight segment of a load, between its Metal1 joins over the
    # VEE rail and under the VCC rail, and of the divider's lower resistor,
    # which stays under the base bus
    variable load_length 14.0e-6
    variable divider_length 9.5e-6

    # Resistors drawn straight: the keep-alive emitter resistors beside their
    # sources and the divider's upper resistor over the base bus
    variable straight_length 1.6e-6

    # Gap between devices, and between the segments of one resistor. rsil
    # segments abut, since only EXTBlock surrounds their poly; rppd segments
    # keep their SalBlock 0.42 um apart (Sal.b).
    variable device_gap 0.4
    variable segment_gap {rsil 0.0 rppd 0.45}

    # Metal1 kept clear of the rails' Metal1
    variable rail_clearance 0.3

    # The base MIM. Its Metal5 plate keeps 0.6 um from the Metal5 rails and
    # from the VCC tongue that its TopMetal1 plate lands on, which leaves
    # 16.38 um of height for the MIM itself. The largest MIM still fits the
    # block's gap between two strap groups.
    variable base_range {50 500}
    variable mim_height_max 16.38e-6
    variable mim_density 1.5e-3
}

dict set odcml::check::required zgl_receiver {nx tail_ma load swing base_ff}

# The base MIM from VCC (TopMetal1 plate) to RB (Metal5 plate): square up
# to the height that the cell leaves it, wider beyond that
proc odcml::receiver::base_capacitor {farads} {
    variable mim_height_max
    variable mim_density
    set area [expr {$farads / $mim_density}]
    set height [expr {min(sqrt($area), $mim_height_max)}]
    set height [expr {round($height * 1e8) * 1e-8}]
    set width [expr {round($area / $height * 1e8) * 1e-8}]
    dict create name C1 model cap_cmim nets [list c0 VCC c1 RB] \
        parameters [dict create w $width l $height m 1]
}

# Currents and resistor values of a receiver from its checked parameters
proc odcml::receiver::values {parameters} {
    variable divider_current
    set tail [expr {[dict get $parameters tail_ma] * 1e-3}]
    set keepalive [expr {$tail * $odcml::template::zgl_keepalive_share}]
    set base [odcml::template::zgl_base 2.8]
    dict create \
        tail_a $tail \
        keepalive_a $keepalive \
        load_a [expr {$tail + $keepalive}] \
        keepalive_nx [odcml::check::tail_nx $keepalive] \
        load_ohms [expr {[dict get $parameters swing] / $tail}] \
        re_ohms [expr {$odcml::template::v_re / $keepalive}] \
        upper_ohms [expr {(2.8 - $base) / $divider_current}] \
        lower_ohms [expr {$base / $divider_current}]
}

# Y follows the wire that the driver leaves alone: current steered into Z
# pulls Y down, so Y = Z.
proc odcml::topology::zgl_receiver {name parameters} {
    set nx [dict get $parameters nx]
    set load [dict get $parameters load]
    set values [odcml::receiver::values $parameters]
    dict with values {}
    set divider $odcml::receiver::divider_current

    set devices [list \
        [hbt Q1 npn13G2 Y RB Z $nx] \
        [hbt Q2 npn13G2 Y_N RB Z_N $nx] \
        [hbt Q3 npn13G2v Z VB keepalive $keepalive_nx 2.5] \
        [hbt Q4 npn13G2v Z_N VB keepalive_n $keepalive_nx 2.5]]
    lappend devices {*}[resistor R1 $load VCC Y $load_ohms $load_a $odcml::receiver::load_length]
    lappend devices {*}[resistor R2 $load VCC Y_N $load_ohms $load_a $odcml::receiver::load_length]
    lappend devices {*}[resistor R3 rppd VCC RB $upper_ohms $divider $odcml::receiver::straight_length]
    lappend devices {*}[resistor R4 rppd RB VEE $lower_ohms $divider $odcml::receiver::divider_length]
    lappend devices {*}[resistor R5 rppd keepalive VEE $re_ohms $keepalive_a $odcml::receiver::straight_length]
    lappend devices {*}[resistor R6 rppd keepalive_n VEE $re_ohms $keepalive_a $odcml::receiver::straight_length]
    lappend devices [odcml::receiver::base_capacitor [expr {[dict get $parameters base_ff] * 1e-15}]]

    dict create name $name topology zgl_receiver parameters $parameters \
        ports {Z Z_N Y Y_N VB VCC VEE} \
        pins {
            Z {direction input level line pair Z_N}
            Z_N {direction input level line pair Z}
            Y {direction output level L1 pair Y_N function Z}
            Y_N {direction output level L1 pair Y function !Z}
            VB {direction input use bias}
            VCC {direction inout use power}
            VEE {direction inout use ground}
        } \
        devices $devices \
        stack [dict create levels line nx $nx tail_a $tail_a keepalive_a $keepalive_a \
            keepalive_nx $keepalive_nx load $load load_ohms $load_ohms]
}

# Parameters

proc odcml::check::parameters_zgl_receiver {name parameters} {
    variable icmax_per_nx
    variable tail_length
    variable tail_current_per_um
    variable tail_nx_max
    variable vbc_max
    variable swing_min
    variable slack
    dict with parameters {}
    set share $odcml::template::zgl_keepalive_share
    set drop $odcml::template::zgl_base_drop

    pair_nx $name $nx

    # Line current. The keep-alive source is checked first: with nx at most
    # 10, ICMAX refuses every tail that would overload it.
    if {![is_number $tail_ma] || $tail_ma <= 0} {
        fail $name "parameter tail_ma = '$tail_ma' must be a positive number of mA"
    }
    set tail_a [expr {$tail_ma * 1e-3}]
    set keepalive_a [expr {$tail_a * $share}]
    if {[tail_nx $keepalive_a] > $tail_nx_max} {
        fail $name [format "parameter tail_ma = %g mA needs a keep-alive of %g mA, over the %g mA an npn13G2v carries (Nx %d, %g mA per Nx per um of El at El %g um)" \
            $tail_ma [expr {$keepalive_a * 1e3}] [expr {$tail_current_per_um * 1e3 * $tail_length * $tail_nx_max}] \
            $tail_nx_max [expr {$tail_current_per_um * 1e3}] $tail_length]
    }
    set emitter_a [expr {$tail_a + $keepalive_a}]
    if {$emitter_a > $icmax_per_nx * $nx + $slack * 1e-3} {
        fail $name [format "parameter tail_ma = %g mA with its %g mA keep-alive is over the specification's ICMAX of %g mA per Nx (%g mA at nx = %d)" \
            $tail_ma [expr {$keepalive_a * 1e3}] [expr {$icmax_per_nx * 1e3}] [expr {$icmax_per_nx * 1e3 * $nx}] $nx]
    }

    load_kind $name $load

    lassign $odcml::receiver::base_range low high
    if {![is_number $base_ff] || $base_ff < $low || $base_ff > $high} {
        fail $name "parameter base_ff = '$base_ff' must be a number of fF from $low to $high"
    }

    # Swing. The on device's collector sits the swing and its keep-alive
    # share below VCC, its base the divider's drop.
    if {![is_number $swing]} {
        fail $name "parameter swing = '$swing' must be a number of volts"
    }
    if {$swing < $swing_min - $slack} {
        fail $name [format "parameter swing = %g V is below %g V, so the gate it drives does not switch fully" $swing $swing_min]
    }
    set vbc [expr {$swing * (1.0 + $share) - $drop}]
    if {$vbc > $vbc_max + $slack} {
        fail $name [format "parameter swing = %g V puts Vbc of the on npn13G2 at %.3f V, over the specification's %g V" \
            $swing $vbc $vbc_max]
    }

    # Every resistor must be drawable: the loads and the divider's lower
    # resistor in segments, the others straight
    set values [odcml::receiver::values $parameters]
    dict with values {}
    foreach {role kind ohms current length straight} [list \
            load $load $load_ohms $load_a $odcml::receiver::load_length 0 \
            "keep-alive emitter resistor" rppd $re_ohms $keepalive_a $odcml::receiver::straight_length 1 \
            "divider upper resistor" rppd $upper_ohms $odcml::receiver::divider_current $odcml::receiver::straight_length 1 \
            "divider lower resistor" rppd $lower_ohms $odcml::receiver::divider_current $odcml::receiver::divider_length 0] {
        set cause [expr {$role eq "load" ? "parameter load = $load with swing $swing V and tail_ma $tail_ma" : "parameter tail_ma = $tail_ma"}]
        if {[catch {odcml::devices::size_resistor $kind $ohms $current $length} size]} {
            fail $name "$cause: $role [regsub {^load } $size {}]"
        }
        if {$straight && [lindex $size 2] > 1} {
            fail $name [format "%s: %s of %.1f ohm is longer than the %g um drawn straight" \
                $cause $role $ohms [expr {$length * 1e6}]]
        }
    }
}

# Node voltages at one condition. The driver's tail and both keep-alives
# follow the bias cell's reference; the loads do not scale.
proc odcml::check::nodes_zgl_receiver {stack corner vcc temperature} {
    dict with stack {}
    set share $odcml::template::zgl_keepalive_share
    set scale [bias_scale $corner $vcc $temperature]
    set on [expr {$tail_a * $scale * (1.0 + $share)}]
    set off [expr {$tail_a * $scale * $share}]
    set keepalive [expr {$keepalive_a * $scale}]
    set base [odcml::template::zgl_base $vcc]
    set v_re [expr {$odcml::template::v_re * $scale}]
    set ohms [expr {$load_ohms * [load_scale $load $temperature]}]
    dict create \
        scale $scale \
        base $base \
        emitter_on [expr {$base - [vbe npn13G2 $corner $temperature [expr {$on / $nx}]]}] \
        emitter_off [expr {$base - [vbe npn13G2 $corner $temperature [expr {$off / $nx}]]}] \
        output_on [expr {$vcc - $on * $ohms}] \
        output_off [expr {$vcc - $off * $ohms}] \
        keepalive_emitter $v_re \
        vb [expr {$v_re + [vbe npn13G2v $corner $temperature [expr {$keepalive / $keepalive_nx}]]}]
}

# Terminal voltages {device model vc vb ve} of the pair and the keep-alive
# sources, each side on and off. The divider has no HBT.
proc odcml::check::biases_zgl_receiver {description stack corner vcc temperature} {
    stack_numbers $stack {nx tail_a keepalive_a keepalive_nx load_ohms}
    set pair {}
    set sources {}
    foreach device [dict get $description devices] {
        switch -- [dict get $device model] {
            npn13G2 {lappend pair $device}
            npn13G2v {lappend sources $device}
        }
    }
    if {[llength $pair] != 2 || [llength $sources] != 2} {
        error "a ZGL receiver needs two npn13G2 and two npn13G2v, the description has [llength $pair] and [llength $sources]"
    }
    foreach device $pair {
        set emitter [dict get $device nets E]
        set fed [lmap source $sources {expr {[dict get $source nets C] eq $emitter ? $source : [continue]}}]
        if {[llength $fed] != 1} {
            error "npn13G2 [dict get $device name] needs one keep-alive npn13G2v on its emitter $emitter, the description has [llength $fed]"
        }
    }

    set nodes [nodes_zgl_receiver $stack $corner $vcc $temperature]
    dict with nodes {}
    set biases {}
    foreach device $pair {
        set name [dict get $device name]
        lappend biases [list $name npn13G2 $output_on $base $emitter_on]
        lappend biases [list $name npn13G2 $output_off $base $emitter_off]
    }
    foreach device $sources {
        set name [dict get $device name]
        lappend biases [list $name npn13G2v $emitter_on $vb $keepalive_emitter]
        lappend biases [list $name npn13G2v $emitter_off $vb $keepalive_emitter]
    }
    return $biases
}

# Layout. The pair stands over its keep-alive sources on either side of the
# centre line, each source with its emitter resistor on the outer side. The
# loads are series segments outside the pair, and the base divider stands at
# the left edge. Z and Z_N come down to Q3 and Q4 on wide Metal2 beside the
# centre line, where their pins are; Y and Y_N leave the collectors on the
# two tracks at the centre line, pins above.

proc odcml::layout::receiver_plan {description} {
    set site $odcml::template::site_width
    set edge $odcml::template::edge_clearance
    set gap $odcml::receiver::device_gap
    set segment_gap $odcml::receiver::segment_gap
    set load_current [expr {[dict get $description stack tail_a] * (1.0 + $odcml::template::zgl_keepalive_share)}]

    # The divider's lower resistor must end at VEE, at its bottom
    set loads [resistor_segments $description R1]
    set lowers [resistor_segments $description R4]
    if {[llength $lowers] % 2 == 0} {
        error "odcml: [dict get $description name]: divider resistor R4 of [llength $lowers] segments would end at its top"
    }
    set plan [dict create \
        pair [device_key [device $description Q1]] \
        source [device_key [device $description Q3]] \
        emitter [device_key [device $description R5]] \
        load [device_key [lindex $loads 0]] \
        load_count [llength $loads] \
        lower [device_key [lindex $lowers 0]] \
        lower_count [llength $lowers] \
        upper [device_key [device $description R3]] \
        load_current $load_current]
    dict with plan {}
    lassign [dict get [device_geometry $pair] box] px1 py1 px2 py2
    lassign [dict get [device_geometry $source] box] sx1 sy1 sx2 sy2
    lassign [dict get [device_geometry $emitter] box] ex1 ey1 ex2 ey2
    lassign [dict get [device_geometry $load] box] lx1 ly1 lx2 ly2
    lassign [dict get [device_geometry $lower] box] dx1 dy1 dx2 dy2
    lassign [dict get [device_geometry $upper] box] ux1 uy1 ux2 uy2

    # A load of an odd number of segments starts at its bottom, and takes a
    # riser to the VCC rail on its outer side
    set load_riser [expr {$load_count % 2 ? [wire_width metal1 $load_current] + $gap : 0.0}]

    set column [expr {max($px2 - $px1, $sx2 - $sx1 + $gap + $ex2 - $ex1)}]
    set load_step [expr {$lx2 - $lx1 + [dict get $segment_gap [dict get [lindex $loads 0] model]]}]
    set lower_step [expr {$dx2 - $dx1 + [dict get $segment_gap rppd]}]
    set load_span [expr {($load_count - 1) * $load_step + $lx2 - $lx1 + $load_riser}]
    set divider_span [expr {max(($lower_count - 1) * $lower_step + $dx2 - $dx1, $ux2 - $ux1)}]
    set left [expr {$column + $gap + $load_span + $gap + $divider_span + $edge}]
    set right [expr {$column + $gap + $load_span + $edge}]
    set centre [expr {ceil($left / $site - 1e-9) * $site}]
    set sites [expr {int(ceil(($centre + $right) / $site - 1e-9))}]
    incr sites [expr {$sites % 2}]

    # Origins, from the centre line outwards
    set load_inner [expr {$centre - $column - $gap}]
    set r1_last [expr {$load_inner - $lx2}]
    set r1_first [expr {$r1_last - ($load_count - 1) * $load_step}]
    set r2_last [expr {$centre + $column + $gap - $lx1}]
    set r2_first [expr {$r2_last + ($load_count - 1) * $load_step}]
    set divider_right [expr {$r1_first + $lx1 - $load_riser - $gap}]
    dict set plan centre $centre
    dict set plan width [expr {$sites * $site}]
    dict set plan column $column
    dict set plan divider_span $divider_span
    dict set plan q1_x [expr {$centre - $px2}]
    dict set plan q2_x [expr {$centre - $px1}]
    dict set plan q3_x [expr {$centre - $sx2}]
    dict set plan q4_x [expr {$centre - $sx1}]
    dict set plan r5_x [expr {$centre - ($sx2 - $sx1) - $gap - $ex2}]
    dict set plan r6_x [expr {$centre + ($sx2 - $sx1) + $gap - $ex1}]
    dict set plan r1_x $r1_first
    dict set plan r2_x $r2_first
    dict set plan load_step $load_step
    dict set plan r4_x [expr {$divider_right - $dx2}]
    dict set plan lower_step $lower_step
    dict set plan r3_x [expr {$divider_right - $ux2}]
    return $plan
}

# Each Z wire's highest DC current, the line's and its keep-alive at the
# highest reference, and its Metal2, rounded up to half a track pitch
proc odcml::layout::receiver_line_current {stack} {
    expr {([dict get $stack tail_a] + [dict get $stack keepalive_a]) * [odcml::check::highest_scale]}
}

proc odcml::layout::receiver_z_width {stack} {
    set half [expr {$odcml::template::site_width / 2.0}]
    expr {ceil([wire_width metal2 [receiver_line_current $stack]] / $half - 1e-9) * $half}
}

proc odcml::layout::width_zgl_receiver {description} {
    dict get [receiver_plan $description] width
}

proc odcml::layout::zgl_receiver {description} {
    set height $odcml::template::height
    set site $odcml::template::site_width
    set gap $odcml::receiver::device_gap
    set clearance $odcml::receiver::rail_clearance
    set rail_top [expr {$odcml::template::rail_width / 2.0}]
    set rail_bottom [expr {$height - $rail_top}]
    set stack [dict get $description stack]
    set keepalive [dict get $stack keepalive_a]
    set divider $odcml::receiver::divider_current

    single_segments $description {R1 R2 R4}
    set plan [receiver_plan $description]
    dict with plan {}
    lassign [dict get [device_geometry $pair] box] px1 py1 px2 py2
    lassign [dict get [device_geometry $source] box] sx1 sy1 sx2 sy2
    lassign [heads $load] load_low load_high
    lassign [heads $lower] lower_low lower_high
    lassign [heads $upper] upper_low upper_high

    rails $width
    tap_strip $width

    # Keep-alive sources and their emitter resistors
    set source_y [expr {1.62 - $sy1}]
    place $source $q3_x $source_y
    place $source $q4_x $source_y
    tail_wiring $source $q3_x $source_y $emitter $r5_x $keepalive
    tail_wiring $source $q4_x $source_y $emitter $r6_x $keepalive

    # Pair
    set pair_y [expr {$source_y + $sy2 + 0.35 - $py1}]
    place $pair $q1_x $pair_y
    place $pair $q2_x $pair_y

    # Z and Z_N: from each pair emitter down to its keep-alive collector on
    # Metal2 as wide as the highest emitter current, pins beside the centre
    # line
    set line_current [receiver_line_current [dict get $description stack]]
    set z_width [receiver_z_width [dict get $description stack]]
    set z_offset [expr {2.0 * $site}]
    foreach {name index pair_x source_x side} [list Z 1 $q1_x $q3_x -1 Z_N 2 $q2_x $q4_x 1] {
        set z_middle [expr {$centre + $side * $z_offset}]
        set zx1 [expr {$z_middle - $z_width / 2.0}]
        set zx2 [expr {$z_middle + $z_width / 2.0}]

        lassign [moved [terminal $source C] $source_x $source_y] cx1 cy1 cx2 cy2
        set stub_y1 [expr {$cy2 - $z_width / 2.0 - 0.05}]
        set stub_y2 [expr {$stub_y1 + $z_width}]
        rect metal1 $cx1 $stub_y1 $cx2 [expr {$stub_y2 + 0.05}]
        current_via via1 [expr {$cx1 + 0.05}] [expr {$stub_y1 + 0.05}] [expr {$cx2 - 0.05}] [expr {$stub_y2 - 0.05}] $line_current
        rect metal2 [expr {min($cx1, $zx1)}] $stub_y1 [expr {max($cx2, $zx2)}] $stub_y2

        # The emitter pad shares the current between its two fingers, so only
        # the strip from the wire to the nearer finger carries all of it, and
        # that strip is as wide as the wire
        lassign [moved [terminal $pair E] $pair_x $pair_y] ex1 ey1 ex2 ey2
        set middle_y [expr {($ey1 + $ey2) / 2.0}]
        set strip_y1 [expr {min($ey1, $middle_y - $z_width / 2.0)}]
        set strip_y2 [expr {max($ey2, $middle_y + $z_width / 2.0)}]
        set pad_middle [expr {($ex1 + $ex2) / 2.0}]
        rect metal2 [expr {min($ex1, $zx1)}] $ey1 [expr {max($ex2, $zx2)}] $ey2
        rect metal2 [expr {min($pad_middle, $zx1)}] $strip_y1 [expr {max($pad_middle, $zx2)}] $strip_y2
        rect metal2 $zx1 $stub_y1 $zx2 $strip_y2
        label_pin $name metal2 $zx1 [expr {$stub_y2 + 0.4}] $zx2 [expr {$strip_y1 - 0.4}] $index signal input
    }

    # Loads: the first segment fed from VCC, the last one strapped to its
    # collector on Metal1 as tall as the load current. They sit as low as
    # their bottom joins allow, or higher where a short load's top head
    # would stay under the collector bar.
    set join [wire_width metal1 $load_current]
    set load_y [expr {$rail_top + $clearance + $join - [lindex $load_low 3]}]
    set bar_y1 [lindex [moved [terminal $pair C] $q1_x $pair_y] 1]
    set load_y [expr {max($load_y, $bar_y1 - [lindex $load_high 1])}]
    set first_join [expr {$load_count % 2 ? "top" : "bottom"}]
    foreach {first_x step pair_x device track name index} [list \
            $r1_x $load_step $q1_x Q1 [expr {$centre - $site / 2.0}] Y 3 \
            $r2_x [expr {-$load_step}] $q2_x Q2 [expr {$centre + $site / 2.0}] Y_N 4] {
        lassign [serpentine $load $load_count $first_x $load_y $step $load_current $first_join] supply output
        lassign $supply fx1 fy1 fx2 fy2
        if {$load_count % 2} {
            head_riser $supply [expr {$step > 0 ? -1 : 1}] $join $gap [expr {$height - 1.0}]
        } else {
            set feed [expr {max($fx2 - $fx1 + 0.04, $join) / 2.0}]
            set middle [expr {($fx1 + $fx2) / 2.0}]
            rect metal1 [expr {$middle - $feed}] $fy1 [expr {$middle + $feed}] [expr {$height - 1.0}]
        }

        lassign $output ox1 oy1 ox2 oy2
        lassign [moved [terminal $pair C] $pair_x $pair_y] kx1 ky1 kx2 ky2
        set strap_y2 [expr {max($ky1 + $join, $oy2, $ky2)}]
        if {$oy2 < $ky1 || $strap_y2 > $rail_bottom - $clearance} {
            error "odcml: [dict get $description name]: load $load does not reach the collector of $device"
        }
        rect metal1 [expr {min($ox1, $kx1)}] $ky1 [expr {max($ox2, $kx2)}] $strap_y2

        set y [expr {($ky1 + $ky2) / 2.0}]
        set end [expr {$step > 0 ? $kx2 - 0.25 : $kx1 + 0.25}]
        via_at via1 $end $y 0.3 0.24
        rect metal2 [expr {min($end - 0.15, $track - 0.1)}] [expr {$y - 0.1}] [expr {max($end + 0.15, $track + 0.1)}] [expr {$y + 0.1}]
        rect metal2 [expr {$track - 0.1}] [expr {$y - 0.1}] [expr {$track + 0.1}] [expr {$y + 1.4}]
        label_pin $name metal2 [expr {$track - 0.1}] [expr {$y + 0.3}] [expr {$track + 0.1}] [expr {$y + 1.4}] $index signal output
    }
    set top_join [expr {$load_y + [lindex $load_high 1] + $join}]
    if {$top_join > $rail_bottom - $clearance} {
        error "odcml: [dict get $description name]: load $load reaches the VCC rail"
    }

    # Divider: the lower resistor from the base bus down to VEE, the upper
    # one from VCC down to the bus
    set bus [wire_width metal1 $divider]
    lassign [moved [terminal $pair B] $q1_x $pair_y] gx1 gy1 gx2 gy2
    lassign [moved [terminal $pair B] $q2_x $pair_y] hx1 hy1 hx2 hy2
    set bus_y1 [expr {$gy2 - max($bus, $gy2 - $gy1)}]
    set bus_y [expr {($bus_y1 + $gy2) / 2.0}]
    set lower_join [wire_width metal1 $divider]
    set lower_y [expr {max(1.62 - [lindex [dict get [device_geometry $lower] box] 1], \
        $rail_top + $clearance + max($lower_join, [lindex $lower_low 3] - [lindex $lower_low 1]) - [lindex $lower_low 3])}]
    lassign [serpentine $lower $lower_count $r4_x $lower_y [expr {-$lower_step}] $divider bottom] base ground
    if {$lower_y + [lindex $lower_high 1] + $lower_join > $bus_y1 - $clearance} {
        error "odcml: [dict get $description name]: divider resistor $lower reaches the base bus"
    }
    lassign $base ax1 ay1 ax2 ay2
    rect metal1 $ax1 $ay1 $ax2 $gy2
    lassign $ground vx1 vy1 vx2 vy2
    rect metal1 $vx1 0.0 $vx2 $vy2

    set upper_y [expr {$gy2 + 0.5 - [lindex $upper_low 1]}]
    place $upper $r3_x $upper_y
    lassign [moved $upper_low $r3_x $upper_y] wx1 wy1 wx2 wy2
    lassign [moved $upper_high $r3_x $upper_y] tx1 ty1 tx2 ty2
    rect metal1 [expr {min($ax1, $wx1)}] $bus_y1 [expr {max($ax2, $wx2)}] $gy2
    rect metal1 $wx1 $bus_y1 $wx2 $wy2
    set feed [expr {max($tx2 - $tx1 + 0.04, $bus) / 2.0}]
    set middle [expr {($tx1 + $tx2) / 2.0}]
    rect metal1 [expr {$middle - $feed}] $ty1 [expr {$middle + $feed}] [expr {$height - 1.0}]

    # Base bus: Metal2 over the load, which may have a VCC riser beside it,
    # then Metal1 along both base bars
    set column_x [expr {($ax1 + $ax2) / 2.0}]
    set landing_x [expr {$gx1 + 0.25}]
    foreach x [list $column_x $landing_x] {
        current_via via1 [expr {$x - 0.15}] [expr {$bus_y - 0.15}] [expr {$x + 0.15}] [expr {$bus_y + 0.15}] $divider
    }
    rect metal2 [expr {$column_x - 0.15}] $bus_y1 [expr {$landing_x + 0.15}] $gy2
    rect metal1 $gx1 $bus_y1 [expr {($hx1 + $hx2) / 2.0}] $gy2

    # Base MIM over the left of the cell. Its Metal5 plate takes the base bus
    # through a via stack beside the divider, and its TopMetal1 plate rises
    # to a Metal5 tongue of the VCC rail, half a TopMetal1 space inside the
    # cell edge as in the bias cell.
    set mim [device_key [device $description C1]]
    lassign [dict get [device_geometry $mim] box] cap_x1 cap_y1 cap_x2 cap_y2
    lassign [lindex [dict get [device_geometry $mim] topmetal1] 0] top_x1 top_y1 top_x2 top_y2
    set cap_x [expr {1.0 - $cap_x1}]
    set cap_y [expr {$rail_top + 0.6 - $cap_y1}]
    if {$cap_x + $cap_x2 > $width - 1.0 || $cap_y + $cap_y2 > $height - 3.0 + 1e-6} {
        error "odcml: [dict get $description name]: the base MIM $mim does not fit the cell"
    }
    place $mim $cap_x $cap_y
    set stack_x [expr {$column_x + 1.2}]
    if {$stack_x + 0.3 > $cap_x + $cap_x2 - 0.3 || $stack_x + 0.3 > $landing_x - 0.3} {
        error "odcml: [dict get $description name]: the base MIM $mim does not cover the base bus"
    }
    via_at {via2 via3 via4} $stack_x $bus_y 0.6 0.6

    set band_x [expr {$cap_x + ($top_x1 + $top_x2) / 2.0}]
    rect metal5 [expr {$band_x - 2.0}] [expr {$height - 2.4}] [expr {$band_x + 2.0}] [expr {$height - 0.5}]
    rect metal6 [expr {$band_x - 2.0}] [expr {$cap_y + $top_y2 - 0.5}] [expr {$band_x + 2.0}] [expr {$height - 0.82}]
    via via5 [expr {$band_x - 1.5}] [expr {$height - 2.2}] [expr {$band_x + 1.5}] [expr {$height - 1.3}]

    set vb [odcml::template::vb_y]
    label_pin VB metal3 [expr {$centre - 1.0}] [expr {$vb - 0.4}] [expr {$centre + 1.0}] [expr {$vb + 0.4}] 5 signal input
    label_pin VCC metal1 0 [expr {$height - 1.4}] $width [expr {$height - 0.1}] 6 power inout
    label_pin VEE metal1 0 0.1 $width 1.4 7 ground inout
    return $width
}
