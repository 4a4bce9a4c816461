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

