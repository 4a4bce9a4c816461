# Cell topologies: each returns the sized device list and the pins

namespace eval odcml::topology {}

proc odcml::topology::hbt {name model collector base emitter nx {length {}}} {
    set parameters [dict create Nx $nx]
    if {$length ne ""} {
        dict set parameters El $length
    }
    dict create name $name model $model nets [list C $collector B $base E $emitter S VEE] parameters $parameters
}

# A resistor of one or more straight segments in series, named R1, R1b, R1c ...
proc odcml::topology::resistor {name kind top bottom ohms current_a max_length} {
    lassign [odcml::devices::size_resistor $kind $ohms $current_a $max_length] w l segments
    set devices {}
    set from $top
    for {set segment 0} {$segment < $segments} {incr segment} {
        set suffix [expr {$segment ? [string index "abcdefgh" $segment] : ""}]
        set to [expr {$segment == $segments - 1 ? $bottom : "${name}_[expr {$segment + 1}]"}]
        lappend devices [dict create name $name$suffix model $kind nets [list P $from M $to] \
            parameters [dict create w $w l $l b 0 m 1 body VEE] segments $segments]
        set from $to
    }
    return $devices
}

# CML buffer: one npn13G2 pair with resistor loads over an npn13G2V tail.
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
        stack [dict create levels 1 nx $nx tail_a $tail tail_nx $tail_nx swing $swing load_ohms $load_ohms]
}
