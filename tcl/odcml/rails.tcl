# Rails bench: a row of the built cells on resistor networks of its rails

namespace eval odcml::rails {
    # TopMetal1 straps of a block (the plan's largest pitch), um
    variable strap_pitch 40.0

    # Each rail is shared by two rows, one of them flipped
    variable rows 2

    # A rail's via stack (scripts draw Via1 to Via4) has two cuts per level
    variable cuts 2
    variable levels 4

    # Sheet (ohm/sq) and via (ohm per cut) resistances: the kit's typical
    # extraction values at tt and its tech LEF's values at ss. Neither has a
    # temperature coefficient.
    variable resistance {
        tt {metal1 0.110 metal3 0.088 metal5 0.088 via 9.0 topmetal1 0.018 topvia1 2.2}
        ss {metal1 0.135 metal3 0.103 metal5 0.103 via 20.0 topmetal1 0.021 topvia1 4.0}
    }

    # Current limits (process specification section 2.15): A per um of
    # width, or A per cut
    variable limits {metal1 1.0e-3 metal3 2.0e-3 metal5 2.0e-3 topmetal1 15.0e-3 via 0.4e-3 topvia1 1.4e-3}
}

# The row: the bias cell at the left, then the cells with logic in library
# order, repeated until their current sources reach the bias cell's rated
# load.
# Returns {name x width tails} for each cell, x from the row's left edge.
proc odcml::rails::row {descriptions widths} {
    set bias {}
    set logic {}
    foreach description $descriptions {
        if {[dict get $description topology] eq "bias_cell"} {
            set bias $description
        } elseif {[odcml::characterise::logic $description]} {
            lappend logic $description
        }
    }
    if {$bias eq "" || ![llength $logic]} {
        error "odcml: rails: the row needs the bias cell and at least one cell with logic"
    }
    set rated [dict get $bias rated_tails]
    set x 0.0
    set cells {}
    set name [dict get $bias name]
    lappend cells [list $name $x [dict get $widths $name] 0]
    set x [expr {$x + [dict get $widths $name]}]
    set tails 0
    while {$tails < $rated} {
        foreach description $logic {
            set name [dict get $description name]
            set count [load_ma $description]
            lappend cells [list $name $x [dict get $widths $name] $count]
            set x [expr {$x + [dict get $widths $name]}]
            set tails [expr {$tails + $count}]
            if {$tails >= $rated} {
                break
            }
        }
    }
    return $cells
}

# A cell's load on the bias cell in 1 mA tails: every npn13G2V current
# source of its stack, a tail for each of its cores, followers and
# keep-alives in pairs
proc odcml::rails::load_ma {description} {
    set stack [dict get $description stack]
    set cores 1
    if {[dict exists $stack tails]} {
        set cores [dict get $stack tails]
        if {![string is integer -strict $cores] || $cores < 1} {
            error "odcml: rails: [dict get $description name] has '$cores' tails in its stack, not a whole number of at least 1"
        }
    }
    set total [expr {$cores * [dict get $stack tail_a]}]
    foreach key {follower_a keepalive_a} {
        if {[dict exists $stack $key]} {
            set total [expr {$total + 2 * [dict get $stack $key]}]
        }
    }
    expr {$total / 1e-3}
}

# Resistor network of one rail (Metal1 doubled by Metal5, stacks between
# them, straps on Metal5) and of the VB rail on Metal3. Returns a dict:
# resistors {name from to ohms capacity_a what}, taps {node x},
# cell_nodes {index node}, where nodes are named rail_layer_index.
proc odcml::rails::network {rail cells corner} {
    variable strap_pitch
    variable cuts
    variable levels
    variable resistance
    variable limits
    set values [dict get $resistance $corner]
    set rail_width $odcml::template::rail_width
    set length [expr {[lindex $cells end 1] + [lindex $cells end 2]}]

    # Points of each layer along the row
    set metal1 {}
    set metal5 {}
    set stacks {}
    set centres {}
    foreach cell $cells {
        lassign $cell name x width
        foreach position [odcml::layout::stack_positions $width] {
            lappend stacks [expr {$x + $position}]
        }
        lappend centres [expr {$x + $width / 2.0}]
    }
    set straps {}
    for {set x 0.0} {$x <= $length + 1e-9} {set x [expr {$x + $strap_pitch}]} {
        lappend straps $x
    }
    set metal1 [lsort -real -unique [concat $stacks $centres]]
    set metal5 [lsort -real -unique [concat $stacks $straps]]

    set resistors {}
    foreach {layer points} [list metal1 $metal1 metal5 $metal5] {
        set sheet [dict get $values $layer]
        set capacity [expr {[dict get $limits $layer] * $rail_width}]
        for {set index 1} {$index < [llength $points]} {incr index} {
            set from [lindex $points $index-1]
            set to [lindex $points $index]
            lappend resistors [list "${rail}_${layer}_$index" [node $rail $layer $from] [node $rail $layer $to] \
                [expr {max(1e-6, $sheet * ($to - $from) / $rail_width)}] $capacity \
                [format "%s %s between %.2f and %.2f um" $rail $layer $from $to]]
        }
    }
    set stack_ohms [expr {$levels * [dict get $values via] / $cuts}]
    foreach x [lsort -real -unique $stacks] {
        lappend resistors [list "${rail}_stack_[format %.0f [expr {$x * 100}]]" [node $rail metal1 $x] [node $rail metal5 $x] \
            $stack_ohms [expr {[dict get $limits via] * $cuts}] [format "%s via stack at %.2f um" $rail $x]]
    }
    set taps [lmap x $straps {node $rail metal5 $x}]
    set cell_nodes [lmap x $centres {node $rail metal1 $x}]
    dict create resistors $resistors taps $taps cell_nodes $cell_nodes
}

proc odcml::rails::node {rail layer x} {
    format "%s_%s_%d" $rail $layer [expr {round($x * 1000)}]
}

# The VB rail on Metal3 between cell centres; it carries base currents only
proc odcml::rails::bias_network {cells corner row_index} {
    variable resistance
    variable limits
    set sheet [dict get $resistance $corner metal3]
    set width $odcml::template::vb_width
    set resistors {}
    set nodes {}
    foreach cell $cells index [odcml::characterise::range [llength $cells]] {
        lassign $cell name x cell_width
        set centre [expr {$x + $cell_width / 2.0}]
        lappend nodes "vb${row_index}_$index"
        if {$index > 0} {
            lappend resistors [list "vb${row_index}_$index" "vb${row_index}_[expr {$index - 1}]" "vb${row_index}_$index" \
                [expr {$sheet * ($centre - $previous) / $width}] [expr {[dict get $limits metal3] * $width}] \
                [format "VB Metal3 between %.2f and %.2f um" $previous $centre]]
        }
        set previous $centre
    }
    dict create resistors $resistors cell_nodes $nodes
}

# The deck: both rows of cells on the shared rails, A held high, every
# strap tied to its supply
proc odcml::rails::deck {header netlists descriptions cells corner} {
    variable rows
    set vcc [network vcc $cells $corner]
    set vee [network vee $cells $corner]
    set resistors [concat [dict get $vcc resistors] [dict get $vee resistors]]
    set taps [concat [lmap tap [dict get $vcc taps] {list $tap VCC}] [lmap tap [dict get $vee taps] {list $tap VEE}]]
    set instances {}
    for {set row 0} {$row < $rows} {incr row} {
        set vb [bias_network $cells $corner $row]
        lappend resistors {*}[dict get $vb resistors]
        foreach cell $cells index [odcml::characterise::range [llength $cells]] {
            set supplies [dict create VCC [lindex [dict get $vcc cell_nodes] $index] \
                VEE [lindex [dict get $vee cell_nodes] $index] VB [lindex [dict get $vb cell_nodes] $index]]
            lappend instances [instance "x${row}_$index" [dict get $descriptions [lindex $cell 0]] $supplies]
        }
    }
    write_deck "rails of a row of odcml cells at $corner" $header $netlists $resistors $taps $instances \
        [deck_nodes $cells $corner]
}

# The deck around a network: A held high, every tap on its supply, one
# operating point, every node printed in full
proc odcml::rails::write_deck {title header netlists resistors taps instances nodes} {
    set lines [list "* $title" {*}$header]
    foreach netlist $netlists {
        lappend lines ".include \"[file normalize $netlist]\""
    }
    lappend lines "vsupply vcc 0 {vdd}" "va a 0 {vdd}" "van a_n 0 {vdd - 0.3}" \
        "va2 a2 0 {vdd - 0.9}" "va2n a2_n 0 {vdd - 1.2}"
    foreach resistor $resistors {
        lassign $resistor name from to ohms
        lappend lines "r$name $from $to [format %.6g $ohms]"
    }
    foreach tap $taps {
        lassign $tap node net
        lappend lines [expr {$net eq "VCC" ? "vtap_$node vcc $node 0" : "vtap_$node $node 0 0"}]
    }
    lappend lines {*}$instances ".control" "set num_threads=1" "set numdgt=12" "op"
    foreach node $nodes {
        lappend lines "print v($node)"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# One cell on its supply nodes: its input pair held with the true side high
# at the pair's level, a ZGL driver's line outputs on the cell's own VCC (the
# receiver's loads would carry that current), the termination on VEE, and
# any other pin on a node of its own
proc odcml::rails::instance {label description supplies} {
    set pins [dict get $description pins]
    set connections {}
    foreach port [dict get $description ports] {
        set pin [dict get $pins $port]
        set level [expr {[dict exists $pin level] ? [dict get $pin level] : ""}]
        if {$port in {VCC VEE VB}} {
            lappend connections [dict get $supplies $port]
        } elseif {$port in {T T_N}} {
            lappend connections [dict get $supplies VEE]
        } elseif {[dict get $pin direction] eq "input" && $level in {L1 L2}} {
            set node [expr {$level eq "L1" ? "a" : "a2"}]
            lappend connections [expr {[string match *_N $port] ? "${node}_n" : $node}]
        } elseif {[dict get $pin direction] eq "output" && $level eq "line"} {
            lappend connections [dict get $supplies VCC]
        } else {
            lappend connections [string tolower "${port}_$label"]
        }
    }
    return "$label [join $connections] [dict get $description name]"
}

# Every node of the rails and of the VB rails
proc odcml::rails::deck_nodes {cells corner} {
    variable rows
    set nodes {}
    foreach rail {vcc vee} {
        foreach resistor [dict get [network $rail $cells $corner] resistors] {
            lappend nodes [lindex $resistor 1] [lindex $resistor 2]
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend nodes {*}[dict get [bias_network $cells $corner $row] cell_nodes]
    }
    lsort -unique $nodes
}

# Cell widths from the LEF abstracts
proc odcml::rails::widths {names pattern} {
    set widths {}
    foreach name $names {
        set path [string map [list {{cell}} $name] $pattern]
        set text [odcml::characterise::read_file $path]
        if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
            error "odcml: rails: $path has no SIZE line"
        }
        dict set widths $name $width
    }
    return $widths
}

# Run the bench in folder: returns the figures and what sets each
proc odcml::rails::run {header netlists names corner lef_pattern folder} {
    variable rows
    set descriptions {}
    foreach name $names {
        dict set descriptions $name [odcml::describe $name]
    }
    set cells [row [dict values $descriptions] [widths $names $lef_pattern]]
    set log [odcml::benches::simulate $folder rails [deck $header $netlists $descriptions $cells $corner]]
    set voltages [parse $log [deck_nodes $cells $corner]]

    set resistors {}
    foreach rail {vcc vee} {
        lappend resistors {*}[dict get [network $rail $cells $corner] resistors]
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend resistors {*}[dict get [bias_network $cells $corner $row] resistors]
    }
    lassign [density $resistors $voltages] share what current
    set vee_nodes [dict get [network vee $cells $corner] cell_nodes]
    lassign [vee_shift [lrange $vee_nodes 0 0] [lrange $vee_nodes 1 end] $voltages] shift index
    set cell [lindex $cells [expr {$index + 1}]]
    dict create vee_shift_mv [expr {$shift * 1000}] density_share $share \
        density_at $what density_current_ma [expr {$current * 1000}] \
        vee_shift_at "[lindex $cell 0] at [format %.2f [lindex $cell 1]] um" \
        length_um [expr {[lindex $cells end 1] + [lindex $cells end 2]}] cells [llength $cells]
}

# Node voltages from the deck's output; every expected node must be there
proc odcml::rails::parse {log nodes} {
    set voltages {}
    foreach line [split $log \n] {
        if {[regexp {^v\((\S+)\) = (\S+)\s*$} $line -> node value]} {
            if {![string is double -strict $value] || $value != $value} {
                error "odcml: rails: node $node has no voltage in '$line'"
            }
            dict set voltages $node $value
        }
    }
    foreach node $nodes {
        if {![dict exists $voltages $node]} {
            error "odcml: rails: no voltage for node $node"
        }
    }
    return $voltages
}

# Worst share of a current limit over every resistor: {share what}
proc odcml::rails::density {resistors voltages} {
    set worst {}
    foreach resistor $resistors {
        lassign $resistor name from to ohms capacity what
        set current [expr {abs([dict get $voltages $from] - [dict get $voltages $to]) / $ohms}]
        set share [expr {$current / $capacity}]
        if {$worst eq "" || $share > [lindex $worst 0]} {
            set worst [list $share $what $current]
        }
    }
    if {$worst eq ""} {
        error "odcml: rails: no resistors to judge"
    }
    return $worst
}

# Largest VEE difference between the bias cells and any other cell: {volts
# index}, the index into cell_nodes. Alike bias cells in parallel set VB
# near the mean of what each would set alone (a 1 mV step between two of
# them moves VB 0.5 mV at tt), so the shift is taken from the mean of their
# VEE.
proc odcml::rails::vee_shift {references cell_nodes voltages} {
    if {![llength $references]} {
        error "odcml: rails: no bias cell to take the VEE shift from"
    }
    set reference 0.0
    foreach node $references {
        set reference [expr {$reference + [dict get $voltages $node]}]
    }
    set reference [expr {$reference / [llength $references]}]
    set worst {}
    foreach node $cell_nodes index [odcml::characterise::range [llength $cell_nodes]] {
        set shift [expr {abs([dict get $voltages $node] - $reference)}]
        if {$worst eq "" || $shift > [lindex $worst 0]} {
            set worst [list $shift $index]
        }
    }
    if {$worst eq ""} {
        error "odcml: rails: the row has no cell beside the bias cell"
    }
    return $worst
}

# The routed block

proc odcml::rails::point {x} {
    expr {round($x * 1000) / 1000.0}
}

# Resistors along sorted points of one wire: {name from to ohms capacity what}
proc odcml::rails::chain {prefix points node_of ohms_per_um capacity what} {
    set resistors {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        set from [lindex $points $index-1]
        set to [lindex $points $index]
        lappend resistors [list "${prefix}_$index" [{*}$node_of $from] [{*}$node_of $to] \
            [expr {max(1e-6, $ohms_per_um * ($to - $from))}] $capacity \
            [format "%s between %.2f and %.2f um" $what $from $to]]
    }
    return $resistors
}

proc odcml::rails::at {prefix a {b ""}} {
    set name [format "%s_%d" $prefix [expr {round($a * 1000)}]]
    if {$b ne ""} {
        append name [format "_%d" [expr {round($b * 1000)}]]
    }
    return $name
}

# Resistor network of a routed block from its DEF (odcml::block::read_def)
# and the cells' widths. Every rail line is a Metal5 followpin over the
# Metal1 rails of the cells that touch it, joined by their via stacks; the
# TopMetal1 straps meet the lines through their TopVia1 arrays and the VB
# stripes through their via stacks. The VCC and VEE straps are fed at both
# ends, where a chip's grid would reach them. Returns resistors, taps {node
# net} and, per instance, {VCC node VEE node VB node}.
proc odcml::rails::block_network {def widths corner} {
    variable resistance
    variable limits
    variable cuts
    variable levels
    set values [dict get $resistance $corner]
    set height $odcml::template::height
    set rail_width $odcml::template::rail_width

    # Each instance's rails and VB stripe
    set attached {}
    dict for {instance placement} [dict get $def components] {
        lassign $placement master x y orient
        if {![dict exists $widths $master]} {
            error "odcml: rails: no width for $master ($instance)"
        }
        set width [dict get $widths $master]
        switch -- $orient {
            N - FN {set nets {VEE VCC}}
            S - FS {set nets {VCC VEE}}
            default {error "odcml: rails: $instance is placed $orient, not in a row"}
        }
        foreach net $nets y_rail [list $y [expr {$y + $height}]] {
            dict lappend attached [list $net [point $y_rail]] [list $instance $x $width]
        }
        dict lappend attached [list VB [point [expr {$y + $height / 2.0}]]] [list $instance $x $width]
    }

    # Vias of each net at each place: {cut cuts} by net and point
    set stacks_at {}
    dict for {net vias} [dict get $def placed] {
        foreach via $vias {
            lassign $via name x y
            dict lappend stacks_at [list $net [point $x] [point $y]] [dict get $def vias $name]
        }
    }

    set resistors {}
    set taps {}
    set nodes {}
    set lines {}
    foreach {net wires} [dict get $def wires] {
        foreach wire $wires {
            lassign $wire layer width x0 y0 x1 y1
            if {$y0 == $y1 && (($layer eq "Metal5" && $net in {VCC VEE}) || ($layer eq "Metal3" && $net eq "VB"))} {
                lappend lines [list $net $layer $width [point $x0] [point $x1] [point $y0]]
            }
        }
    }

    # Rail lines and VB stripes
    foreach line $lines {
        lassign $line net layer width x0 x1 y
        set key [list $net $y]
        if {![dict exists $attached $key]} {
            continue
        }
        set cells [dict get $attached $key]
        dict unset attached $key
        set sheet [dict get $values [string tolower $layer]]
        set capacity [expr {[dict get $limits [string tolower $layer]] * $width}]
        set prefix [at [string tolower "${net}_$layer"] $y]

        # Where the straps come down
        set crossings {}
        dict for {place found} $stacks_at {
            lassign $place via_net via_x via_y
            if {$via_net eq $net && $via_y == $y} {
                lappend crossings $via_x
            }
        }

        set centres {}
        set stacks {}
        foreach cell $cells {
            lassign $cell instance x width_cell
            set centre [point [expr {$x + $width_cell / 2.0}]]
            lappend centres $centre
            foreach position [odcml::layout::stack_positions $width_cell] {
                lappend stacks [point [expr {$x + $position}]]
            }
        }
        set upper [lsort -real -unique [concat $x0 $x1 $crossings [expr {$net eq "VB" ? $centres : $stacks}]]]
        foreach x [concat $upper] {
            if {$x < $x0 - 1e-6 || $x > $x1 + 1e-6} {
                error "odcml: rails: [format %.2f $x] um lies off the $net $layer wire at [format %.2f $y] um"
            }
        }
        lappend resistors {*}[chain $prefix $upper [list odcml::rails::at $prefix] [expr {$sheet / $width}] $capacity \
            "$net $layer at [format %.2f $y] um"]

        # Metal1 rails in runs of abutting cells, joined to Metal5 by the stacks
        if {$net ne "VB"} {
            set lower_prefix [at [string tolower "${net}_metal1"] $y]
            set runs {}
            foreach cell [lsort -real -index 1 $cells] {
                lassign $cell instance x width_cell
                set end [expr {$x + $width_cell}]
                if {[llength $runs] && $x <= [lindex $runs end 1] + 1e-6} {
                    lset runs end 1 [expr {max($end, [lindex $runs end 1])}]
                } else {
                    lappend runs [list $x $end]
                }
            }
            foreach run $runs number [odcml::characterise::range [llength $runs]] {
                lassign $run start end
                set points [lmap x [lsort -real -unique [concat $centres $stacks]] {
                    if {$x < $start - 1e-6 || $x > $end + 1e-6} continue
                    set x
                }]
                lappend resistors {*}[chain "${lower_prefix}_run$number" $points [list odcml::rails::at $lower_prefix] \
                    [expr {[dict get $values metal1] / $rail_width}] [expr {[dict get $limits metal1] * $rail_width}] \
                    "$net Metal1 at [format %.2f $y] um"]
            }
            foreach x [lsort -real -unique $stacks] {
                lappend resistors [list [at "${lower_prefix}_stack" $x] [at $lower_prefix $x] [at $prefix $x] \
                    [expr {$levels * [dict get $values via] / $cuts}] [expr {[dict get $limits via] * $cuts}] \
                    [format "%s via stack at %.2f, %.2f um" $net $x $y]]
            }
            set cell_prefix $lower_prefix
        } else {
            set cell_prefix $prefix
        }
        foreach cell $cells centre $centres {
            dict set nodes [lindex $cell 0] $net [at $cell_prefix $centre]
        }

        # Down from the straps: every via level in series
        foreach x $crossings {
            set ohms 0.0
            set capacity {}
            foreach via [dict get $stacks_at [list $net $x $y]] {
                lassign $via cut count
                set kind [expr {$cut eq "TopVia1" ? "topvia1" : "via"}]
                set ohms [expr {$ohms + [dict get $values $kind] / $count}]
                set level [expr {[dict get $limits $kind] * $count}]
                if {$capacity eq "" || $level < $capacity} {
                    set capacity $level
                }
            }
            lappend resistors [list [at "${prefix}_down" $x] [at "[string tolower $net]_strap" $x $y] [at $prefix $x] \
                $ohms $capacity [format "%s vias from TopMetal1 at %.2f, %.2f um" $net $x $y]]
        }
    }
    if {[dict size $attached]} {
        set key [lindex [dict keys $attached] 0]
        set instance [lindex [dict get $attached $key] 0 0]
        error "odcml: rails: $instance has its [lindex $key 0] at [format %.2f [lindex $key 1]] um, where the block has no [lindex $key 0] wire"
    }

    # TopMetal1 straps, fed at both ends for VCC and VEE
    foreach {net wires} [dict get $def wires] {
        foreach wire $wires {
            lassign $wire layer width x0 y0 x1 y1
            if {$layer ne "TopMetal1"} {
                continue
            }
            if {$x0 != $x1} {
                error "odcml: rails: a $net TopMetal1 strap is not vertical"
            }
            set x [point $x0]
            set prefix "[string tolower $net]_strap"
            set points [list [point $y0] [point $y1]]
            dict for {place found} $stacks_at {
                lassign $place via_net via_x via_y
                if {$via_net eq $net && $via_x == $x} {
                    lappend points $via_y
                }
            }
            set points [lsort -real -unique $points]
            lappend resistors {*}[chain [at $prefix $x] $points [list odcml::rails::at $prefix $x] \
                [expr {[dict get $values topmetal1] / $width}] [expr {[dict get $limits topmetal1] * $width}] \
                [format "%s TopMetal1 strap at %.2f um" $net $x]]
            if {$net in {VCC VEE}} {
                lappend taps [list [at $prefix $x [lindex $points 0]] $net] [list [at $prefix $x [lindex $points end]] $net]
            }
        }
    }
    if {![llength $taps]} {
        error "odcml: rails: the block has no VCC or VEE strap"
    }
    set names [lmap resistor $resistors {lindex $resistor 0}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "odcml: rails: two resistors of the block share a name"
    }
    dict for {instance pins} $nodes {
        foreach net {VCC VEE VB} {
            if {![dict exists $pins $net]} {
                error "odcml: rails: $instance has no $net wire"
            }
        }
    }
    dict create resistors $resistors taps $taps nodes $nodes
}

# The block's deck: every placed cell on the nodes of its rails
proc odcml::rails::block_deck {header netlists descriptions def network} {
    set instances {}
    dict for {label placement} [dict get $def components] {
        set master [lindex $placement 0]
        if {![dict exists $descriptions $master]} {
            error "odcml: rails: the block places $master, which has no description"
        }
        lappend instances [instance "x$label" [dict get $descriptions $master] [dict get $network nodes $label]]
    }
    write_deck "rails of the routed block" $header $netlists [dict get $network resistors] \
        [dict get $network taps] $instances [network_nodes $network]
}

proc odcml::rails::network_nodes {network} {
    set nodes {}
    foreach resistor [dict get $network resistors] {
        lappend nodes [lindex $resistor 1] [lindex $resistor 2]
    }
    lsort -unique $nodes
}

# The bench on the routed block: VEE shift from the bias cell to every other
# cell, and the worst density over every wire and via of the grid
proc odcml::rails::run_block {header netlists def_path corner lef_pattern folder} {
    set def [odcml::block::read_def $def_path]
    set masters [lsort -unique [lmap {label placement} [dict get $def components] {lindex $placement 0}]]
    set descriptions {}
    foreach name $masters {
        dict set descriptions $name [odcml::describe $name]
    }
    set network [block_network $def [widths $masters $lef_pattern] $corner]
    set log [odcml::benches::simulate $folder rails_block [block_deck $header $netlists $descriptions $def $network]]
    set voltages [parse $log [network_nodes $network]]

    lassign [density [dict get $network resistors] $voltages] share what current
    lassign [block_shift $def $descriptions $network $voltages] shift label bias
    dict create vee_shift_mv [expr {$shift * 1000}] density_share $share \
        density_at $what density_current_ma [expr {$current * 1000}] \
        vee_shift_at $label cells [dict size [dict get $def components]] bias_cells $bias
}

# The largest VEE shift of a routed block's cells from its bias cells:
# {volts instance bias_cells}
proc odcml::rails::block_shift {def descriptions network voltages} {
    set bias {}
    set others {}
    dict for {label placement} [dict get $def components] {
        set master [lindex $placement 0]
        if {![dict exists $descriptions $master]} {
            error "odcml: rails: the block places $master, which has no description"
        }
        if {[dict get $descriptions $master topology] eq "bias_cell"} {
            lappend bias $label
        } else {
            lappend others $label
        }
    }
    if {![llength $bias]} {
        error "odcml: rails: the block holds no bias cell"
    }
    set references [lmap label $bias {dict get $network nodes $label VEE}]
    lassign [vee_shift $references [lmap label $others {dict get $network nodes $label VEE}] $voltages] shift index
    list $shift [lindex $others $index] [llength $bias]
}

# The larger of a figure over several runs: {value name}
proc odcml::rails::worst_of {runs key} {
    set worst {}
    foreach {name figures} $runs {
        if {![dict exists $figures $key]} {
            error "odcml: rails: the $name run has no $key"
        }
        set value [dict get $figures $key]
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $name]
        }
    }
    if {$worst eq ""} {
        error "odcml: rails: no runs"
    }
    return $worst
}
