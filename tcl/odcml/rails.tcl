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
        tt {metal1 0.110 metal3 0.088 metal5 0.088 via 9.0}
        ss {metal1 0.135 metal3 0.103 metal5 0.103 via 20.0}
    }

    # Current limits (process specification section 2.15): A per um of
    # width, or A per cut
    variable limits {metal1 1.0e-3 metal3 2.0e-3 metal5 2.0e-3 via 0.4e-3}
}

# The row: the bias cell at the left, then the cells with logic in library
# order, repeated until their tails reach the bias cell's rated load.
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
            set count [expr {int(round([dict get $description stack tail_a] / 1e-3))}]
            lappend cells [list $name $x [dict get $widths $name] $count]
            set x [expr {$x + [dict get $widths $name]}]
            incr tails $count
            if {$tails >= $rated} {
                break
            }
        }
    }
    return $cells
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
    set lines [list "* rails of a row of odcml cells at $corner" {*}$header]
    foreach netlist $netlists {
        lappend lines ".include \"[file normalize $netlist]\""
    }
    lappend lines "vsupply vcc 0 {vdd}" "va a 0 {vdd}" "van a_n 0 {vdd - 0.3}"
    foreach resistor [concat [dict get $vcc resistors] [dict get $vee resistors]] {
        lassign $resistor name from to ohms
        lappend lines "r$name $from $to [format %.6g $ohms]"
    }
    foreach tap [dict get $vcc taps] {
        lappend lines "vtap_$tap vcc $tap 0"
    }
    foreach tap [dict get $vee taps] {
        lappend lines "vtap_$tap $tap 0 0"
    }

    for {set row 0} {$row < $rows} {incr row} {
        set vb [bias_network $cells $corner $row]
        foreach resistor [dict get $vb resistors] {
            lassign $resistor name from to ohms
            lappend lines "r$name $from $to [format %.6g $ohms]"
        }
        foreach cell $cells index [odcml::characterise::range [llength $cells]] {
            set name [lindex $cell 0]
            set description [dict get $descriptions $name]
            set connections {}
            foreach port [dict get $description ports] {
                switch -- $port {
                    VCC {lappend connections [lindex [dict get $vcc cell_nodes] $index]}
                    VEE - T - T_N {lappend connections [lindex [dict get $vee cell_nodes] $index]}
                    VB {lappend connections [lindex [dict get $vb cell_nodes] $index]}
                    A {lappend connections a}
                    A_N {lappend connections a_n}
                    default {lappend connections "[string tolower $port]_${row}_$index"}
                }
            }
            lappend lines "x${row}_$index [join $connections] $name"
        }
    }

    lappend lines ".control" "set num_threads=1" "op"
    foreach node [deck_nodes $cells $corner] {
        lappend lines "echo \"node $node \$&v($node)\""
    }
    lappend lines ".endc" ".end"
    join $lines \n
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
    file mkdir $folder
    set out [open [file join $folder rails.sp] w]
    puts $out [deck $header $netlists $descriptions $cells $corner]
    close $out
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b rails.sp 2>@1} log]
    } finally {
        cd $here
    }
    set out [open [file join $folder rails.log] w]
    puts $out $log
    close $out
    if {$status} {
        error "odcml: rails: ngspice failed, see [file join $folder rails.log]"
    }
    set voltages [parse $log [deck_nodes $cells $corner]]

    set resistors {}
    foreach rail {vcc vee} {
        lappend resistors {*}[dict get [network $rail $cells $corner] resistors]
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend resistors {*}[dict get [bias_network $cells $corner $row] resistors]
    }
    lassign [density $resistors $voltages] share what current
    lassign [vee_shift [dict get [network vee $cells $corner] cell_nodes] $voltages] shift index
    dict create vee_shift_mv [expr {$shift * 1000}] density_share $share \
        density_at $what density_current_ma [expr {$current * 1000}] \
        vee_shift_at "[lindex $cells $index 0] at [format %.2f [lindex $cells $index 1]] um" \
        length_um [expr {[lindex $cells end 1] + [lindex $cells end 2]}] cells [llength $cells]
}

# Node voltages from the deck's output; every expected node must be there
proc odcml::rails::parse {log nodes} {
    set voltages {}
    foreach line [split $log \n] {
        if {[regexp {^node (\S+) (\S+)\s*$} $line -> node value]} {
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

# Largest VEE difference between the bias cell (first) and any other cell
# of the row: {volts index}
proc odcml::rails::vee_shift {cell_nodes voltages} {
    set reference [dict get $voltages [lindex $cell_nodes 0]]
    set worst {}
    foreach node [lrange $cell_nodes 1 end] index [odcml::characterise::range [expr {[llength $cell_nodes] - 1}]] {
        set shift [expr {abs([dict get $voltages $node] - $reference)}]
        if {$worst eq "" || $shift > [lindex $worst 0]} {
            set worst [list $shift [expr {$index + 1}]]
        }
    }
    if {$worst eq ""} {
        error "odcml: rails: the row has no cell beside the bias cell"
    }
    return $worst
}
