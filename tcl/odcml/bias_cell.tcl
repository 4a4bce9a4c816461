# Bias cell: the VB reference with its output stage, VB decoupling and the
# far-end line termination

namespace eval odcml::bias {
    # Condition at which the reference resistor is sized
    variable design {corner hbt_typ vcc 2.8 temperature 25}
    variable termination_range {20 200}
    variable decoupling_range {50 1000}
    variable cmim_density 1.5e-3

    # Longest straight resistor between the VB rail and a supply rail
    variable resistor_length 8.0e-6
}

# Node voltages of the reference at one condition. The reference current
# flows from VCC through R_ref into X, the replica's collector; the follower
# from X drives VB, which biases the replica, so the loop settles where the
# replica carries the reference current. Solved by fixed-point iteration.
proc odcml::bias::solve {stack corner vcc temperature} {
    dict with stack {}
    set current $reference_a
    set settled 0
    for {set step 0} {$step < 50} {incr step} {
        set vb [expr {[odcml::check::vbe npn13G2v $corner $temperature [expr {$current / $replica_nx}]] + $current * $re_ohms}]
        set follower [expr {$vb / $pulldown_ohms}]
        set x [expr {$vb + [odcml::check::vbe npn13G2v $corner $temperature $follower]}]
        set next [expr {($vcc - $x) / $ref_ohms}]
        if {$next <= 0} {
            error "the reference has no headroom at [odcml::check::condition_label $corner $vcc $temperature]"
        }
        if {abs($next - $current) < 1e-9} {
            set settled 1
            break
        }
        set current [expr {($current + $next) / 2.0}]
    }
    if {!$settled} {
        error "the reference loop does not settle in 50 steps at [odcml::check::condition_label $corner $vcc $temperature]"
    }
    dict create current $current vb $vb x $x emitter [expr {$current * $re_ohms}] follower $follower
}

# Topology

proc odcml::topology::bias_cell {name parameters} {
    dict with parameters {}
    set reference [expr {$reference_ma * 1e-3}]
    set pulldown [expr {$pulldown_ma * 1e-3}]
    set replica_nx [odcml::check::tail_nx $reference]
    set re_ohms [expr {$odcml::template::v_re / $reference}]

    # R_ref from the loop's nodes at the design condition
    dict with odcml::bias::design {}
    set vb [expr {[odcml::check::vbe npn13G2v $corner $temperature [expr {$reference / $replica_nx}]] + $odcml::template::v_re}]
    set pulldown_ohms [expr {$vb / $pulldown}]
    set x [expr {$vb + [odcml::check::vbe npn13G2v $corner $temperature $pulldown]}]
    set ref_ohms [expr {($vcc - $x) / $reference}]

    set max_length $odcml::bias::resistor_length
    set devices [list \
        [hbt Q1 npn13G2v X VB degeneration $replica_nx 2.5] \
        [hbt Q2 npn13G2v VCC X VB 1 2.5]]
    lappend devices {*}[resistor R1 rppd VCC X $ref_ohms $reference $max_length]
    lappend devices {*}[resistor R2 rppd degeneration VEE $re_ohms $reference $max_length]
    lappend devices {*}[resistor R3 rppd VB VEE $pulldown_ohms $pulldown $max_length]
    lappend devices {*}[resistor R4 rppd T T_N $termination_ohm [expr {$termination_ma * 1e-3}] $max_length]
    lappend devices [odcml::bias::decoupling C1 VEE VB [expr {$decoupling_ff * 1e-15}]]

    dict create name $name topology bias_cell parameters $parameters \
        ports {T T_N VB VCC VEE} \
        pins {
            T {direction inout}
            T_N {direction inout pair T}
            VB {direction output use bias}
            VCC {direction inout use power}
            VEE {direction inout use ground}
        } \
        devices $devices \
        rated_tails $rated_tails \
        stack [dict create levels bias reference_a $reference replica_nx $replica_nx re_ohms $re_ohms \
            ref_ohms $ref_ohms pulldown_ohms $pulldown_ohms]
}

# A square MIM capacitor, top plate first as the kit's LVS has it
proc odcml::bias::decoupling {name top bottom farads} {
    variable cmim_density
    set side [expr {round(sqrt($farads / $cmim_density) * 1e8) * 1e-8}]
    dict create name $name model cap_cmim nets [list c0 $top c1 $bottom] \
        parameters [dict create w $side l $side m 1]
}

# Parameter checks

dict set odcml::check::required bias_cell {reference_ma pulldown_ma rated_tails decoupling_ff termination_ohm termination_ma}

proc odcml::check::parameters_bias_cell {name parameters} {
    variable tail_nx_max
    dict with parameters {}
    foreach {key low high unit} [list reference_ma 0.25 2.0 mA pulldown_ma 0.1 1.0 mA \
            termination_ohm {*}$odcml::bias::termination_range ohm \
            termination_ma 0.5 10.0 mA decoupling_ff {*}$odcml::bias::decoupling_range fF] {
        set value [set $key]
        if {![is_number $value] || $value < $low || $value > $high} {
            fail $name "parameter $key = '$value' must be a number of $unit from $low to $high"
        }
    }
    if {![string is integer -strict $rated_tails] || $rated_tails < 1} {
        fail $name "parameter rated_tails = '$rated_tails' must be a positive whole number of 1 mA tails"
    }
    if {[catch {odcml::topology::bias_cell $name $parameters} description]} {
        fail $name [regsub {^odcml: } $description {}]
    }
}

# Terminal voltages {device model vc vb ve} of the reference and its follower
proc odcml::check::biases_bias_cell {description stack corner vcc temperature} {
    foreach key {reference_a replica_nx re_ohms ref_ohms pulldown_ohms} {
        if {![dict exists $stack $key] || ![is_number [dict get $stack $key]] || [dict get $stack $key] <= 0} {
            error "stack $key is missing or not a positive number"
        }
    }
    set nodes [odcml::bias::solve $stack $corner $vcc $temperature]
    dict with nodes {}
    list [list Q1 npn13G2v $x $vb $emitter] [list Q2 npn13G2v $vcc $x $vb]
}

# Layout. The replica, its emitter resistor, the follower and the pull-down
# sit in a row on the tap strip, under the VB rail. Over the rail are the
# reference resistor (over the replica) and the termination. The MIM covers
# the middle of the cell: its Metal5 plate is VB and drops to the VB rail
# beside the MIM, and its TopMetal1 plate is VEE and lands on the Metal5
# VEE rail.

proc odcml::layout::bias_row {description} {
    set replica [device_key [device $description Q1]]
    set degeneration [device_key [device $description R2]]
    set pulldown [device_key [device $description R3]]
    lassign [dict get [device_geometry $replica] box] q_x1 q_y1 q_x2 q_y2
    lassign [dict get [device_geometry $degeneration] box] re_x1 re_y1 re_x2 re_y2
    lassign [dict get [device_geometry $pulldown] box] pd_x1 pd_y1 pd_x2 pd_y2
    set q1_x [expr {0.6 - $q_x1}]
    set re_x [expr {$q1_x + $q_x2 + 0.4 - $re_x1}]
    set q2_x [expr {$re_x + $re_x2 + 0.4 - $q_x1}]
    set pd_x [expr {$q2_x + $q_x2 + 0.4 - $pd_x1}]
    dict create q1_x $q1_x re_x $re_x q2_x $q2_x pd_x $pd_x right [expr {$pd_x + $pd_x2}]
}

proc odcml::layout::width_bias_cell {description} {
    set right [dict get [bias_row $description] right]
    set sites [expr {int(ceil(($right + $odcml::template::edge_clearance) / $odcml::template::site_width - 1e-9))}]
    incr sites [expr {$sites % 2}]
    expr {$sites * $odcml::template::site_width}
}

proc odcml::layout::bias_cell {description} {
    set height $odcml::template::height
    set width [cell_width $description]
    set vb [odcml::template::vb_y]
    set vb_half [expr {$odcml::template::vb_width / 2.0}]
    set stack [dict get $description stack]
    set reference [dict get $stack reference_a]

    single_segments $description

    set replica [device_key [device $description Q1]]
    set follower [device_key [device $description Q2]]
    set ref [device_key [device $description R1]]
    set degeneration [device_key [device $description R2]]
    set pulldown [device_key [device $description R3]]
    set termination [device_key [device $description R4]]
    set decoupling [device_key [device $description C1]]
    lassign [dict get [device_geometry $replica] box] q_x1 q_y1 q_x2 q_y2

    rails $width
    tap_strip $width

    # Lower row: replica, emitter resistor, follower, pull-down
    set row [bias_row $description]
    dict with row {}
    set q_y [expr {1.62 - $q_y1}]
    place $replica $q1_x $q_y
    place $follower $q2_x $q_y
    lassign [dict get [device_geometry $pulldown] box] pd_x1 pd_y1 pd_x2 pd_y2
    set pd_y [expr {1.62 - $pd_y1}]
    place $pulldown $pd_x $pd_y

    # Replica emitter resistor and base, like a tail's; follower emitter up
    # to the VB rail on Metal3
    tail_wiring $replica $q1_x $q_y $degeneration $re_x $reference
    lassign [moved [terminal $follower E] $q2_x $q_y] fx1 fy1 fx2 fy2
    set emitter_x [expr {($fx1 + $fx2) / 2.0}]
    via_at via2 $emitter_x [expr {$fy2 - 0.5}] 0.5 0.4
    rect metal3 [expr {$emitter_x - 0.25}] [expr {$fy2 - 0.7}] [expr {$emitter_x + 0.25}] $vb

    # X: replica collector, follower base and the reference resistor. The
    # follower's base bar is reached on Metal2 down its left side, clear of
    # its emitter pad.
    set collector [moved [metal_at $replica metal1 3.87 6.925] $q1_x $q_y]
    lassign $collector cx1 cy1 cx2 cy2
    set collector_y [expr {$q_y + 6.925}]
    set x_wire [expr {$q2_x + 2.2}]
    via_at via1 [expr {$cx2 - 0.3}] $collector_y 0.3 0.3
    rect metal2 [expr {$cx2 - 0.45}] [expr {$collector_y - 0.1}] [expr {$x_wire + 0.1}] [expr {$collector_y + 0.1}]
    lassign [moved [terminal $follower B] $q2_x $q_y] gx1 gy1 gx2 gy2
    set follower_base_y [expr {$q_y + 1.775}]
    rect metal2 [expr {$x_wire - 0.1}] [expr {$follower_base_y - 0.1}] [expr {$x_wire + 0.1}] [expr {$collector_y + 0.1}]
    rect metal2 [expr {$x_wire - 0.1}] [expr {$follower_base_y - 0.1}] [expr {$gx1 + 0.6}] [expr {$follower_base_y + 0.1}]
    via_at via1 [expr {$gx1 + 0.45}] $follower_base_y 0.3 0.3

    # Reference resistor over the replica: X below, VCC above
    lassign [heads $ref] ref_low ref_high
    lassign [dict get [device_geometry $ref] box] ref_x1 ref_y1 ref_x2 ref_y2
    set middle [expr {($q1_x + 3.87)}]
    set ref_x [expr {$middle - ([lindex $ref_low 0] + [lindex $ref_low 2]) / 2.0}]
    set ref_y [expr {$vb + $vb_half + 0.6 - $ref_y1}]
    place $ref $ref_x $ref_y
    lassign [moved $ref_low $ref_x $ref_y] lx1 ly1 lx2 ly2
    lassign [moved $ref_high $ref_x $ref_y] hx1 hy1 hx2 hy2
    set feed [expr {max($lx2 - $lx1 + 0.04, [wire_width metal1 $reference]) / 2.0}]
    rect metal1 [expr {$middle - $feed}] [expr {$q_y + 6.6}] [expr {$middle + $feed}] $ly2
    rect metal1 [expr {$middle - $feed}] $hy1 [expr {$middle + $feed}] [expr {$height - 1.0}]

    # Follower collector to VCC
    set follower_x [expr {$q2_x + 3.87}]
    set follower_top [expr {$q_y + 6.6}]
    rect metal1 [expr {$follower_x - 0.5}] $follower_top [expr {$follower_x + 0.5}] [expr {$height - 1.0}]

    # Pull-down: VEE below, VB above through Metal3
    lassign [heads $pulldown] pd_low pd_high
    lassign [moved $pd_low $pd_x $pd_y] px1 py1 px2 py2
    lassign [moved $pd_high $pd_x $pd_y] tx1 ty1 tx2 ty2
    rect metal1 $px1 0.0 $px2 $py2
    set pd_middle [expr {($tx1 + $tx2) / 2.0}]
    via_at {via1 via2} $pd_middle [expr {($ty1 + $ty2) / 2.0}] 0.5 0.4
    rect metal3 [expr {$pd_middle - 0.25}] [expr {$ty1 - 0.05}] [expr {$pd_middle + 0.25}] $vb

    # Termination between the reference resistor and the follower's riser,
    # with wide Metal2 pins on its heads
    lassign [heads $termination] term_low term_high
    lassign [dict get [device_geometry $termination] box] tm_x1 tm_y1 tm_x2 tm_y2
    set term_x [expr {($middle + $feed + $follower_x - 0.5) / 2.0 - ($tm_x1 + $tm_x2) / 2.0}]
    set term_y [expr {$vb + $vb_half + 0.6 - $tm_y1}]
    place $termination $term_x $term_y
    foreach {head pin index} [list $term_low T 1 $term_high T_N 2] {
        lassign [moved $head $term_x $term_y] ax1 ay1 ax2 ay2
        via via1 [expr {$ax1 + 0.05}] $ay1 [expr {$ax2 - 0.05}] $ay2
        set ay_middle [expr {($ay1 + $ay2) / 2.0}]
        rect metal2 $ax1 [expr {$ay_middle - 0.3}] $ax2 [expr {$ay_middle + 0.3}]
        label_pin $pin metal2 $ax1 [expr {$ay_middle - 0.3}] $ax2 [expr {$ay_middle + 0.3}] $index signal inout
    }

    # Decoupling MIM over the middle of the cell
    lassign [dict get [device_geometry $decoupling] box] cap_x1 cap_y1 cap_x2 cap_y2
    lassign [lindex [dict get [device_geometry $decoupling] topmetal1] 0] top_x1 top_y1 top_x2 top_y2
    set cap_x [expr {($width - ($cap_x2 - $cap_x1)) / 2.0 - $cap_x1}]
    set cap_y [expr {3.0 - $cap_y1}]
    place $decoupling $cap_x $cap_y
    set plate_left [expr {$cap_x + $cap_x1}]
    rect metal5 [expr {$plate_left - 1.6}] [expr {$vb - $vb_half}] [expr {$plate_left + 0.1}] [expr {$vb + $vb_half}]
    via_at {via3 via4} [expr {$plate_left - 0.8}] $vb 0.8 0.6

    # The TopMetal1 band keeps half a TopMetal1 space from the cell edge, so a
    # flipped bias cell across the rail stays a full space away. It lands on
    # a Metal5 tongue of the VEE rail.
    set band_x [expr {$width / 2.0}]
    rect metal5 [expr {$band_x - 2.0}] 0.5 [expr {$band_x + 2.0}] 2.4
    rect metal6 [expr {$band_x - 2.0}] 0.82 [expr {$band_x + 2.0}] [expr {$cap_y + $top_y1 + 0.5}]
    via via5 [expr {$band_x - 1.5}] 1.3 [expr {$band_x + 1.5}] 2.2

    label_pin VB metal3 [expr {$width / 2.0 - 1.0}] [expr {$vb - 0.4}] [expr {$width / 2.0 + 1.0}] [expr {$vb + 0.4}] 3 signal output
    label_pin VCC metal1 0 [expr {$height - 1.4}] $width [expr {$height - 0.1}] 4 power inout
    label_pin VEE metal1 0 0.1 $width 1.4 5 ground inout
    return $width
}
