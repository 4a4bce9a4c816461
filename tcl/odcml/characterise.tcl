# Characterisation of the extracted cells in ngspice

namespace eval odcml::characterise {
    # Corners of the specification, with the kit's corner library sections
    variable corners {
        tt {vdd 2.8 temp 25 mos mos_tt res res_typ cap cap_typ hbt hbt_typ dio dio_tt}
        ss {vdd 2.66 temp 125 mos mos_ss res res_wcs cap cap_wcs hbt hbt_wcs dio dio_ss}
    }

    # Table grid: input slew (20 to 80 % of the L1 swing) and output load
    variable slews_ps {5 10 15 20 40}
    variable loads_ff {1 4 7 10 16 25}

    # VB comes from the library's bias cell, on a supply of its own so that
    # its current is not counted as the cell's. signoff/odcml.toml carries
    # the same lines as the cells' fixture.
    variable fixture {
vbias_supply bias_vcc 0 {vdd}
xbias VEE VEE VB bias_vcc VEE odcml_bias_1
}
    variable fixture_cells {odcml_bias_1}

    # A table must interpolate each point between its grid points within
    # this much of ngspice (per cent, or ps where that is more), half the
    # allowance of signoff's arcs check; a miss asks for another grid point.
    variable interpolation_percent 2.5
    variable interpolation_ps 1.0

    # Stimulus timing (s)
    variable rise_at 200e-12
    variable fall_at 700e-12
    variable stop_at 1200e-12
    variable step_max 1e-12
    variable settle 50e-12
    variable energy_window 400e-12
    variable charge_window 100e-12

    # Levels of a line pin of a cell with no logic, as offsets from VCC (V):
    # the far end of an ECL line
    variable line_levels {low -1.2 high -0.9}

    variable options "noinit klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16"
}

proc odcml::characterise::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "odcml: unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    dict get $corners $name
}

# The kit's model sections, temperature and supply of a corner
proc odcml::characterise::header {corner_name} {
    set corner [corner $corner_name]
    dict with corner {}
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines {}
    foreach {file section} [list cornerMOSlv $mos cornerMOShv $mos cornerRES $res \
            cornerCAP $cap cornerHBT $hbt cornerDIO $dio] {
        lappend lines ".lib [file join $models $file.lib] $section"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
}

# Voltage of a pin's level at a share of its swing
proc odcml::characterise::level {corner_name pin_level share} {
    set vdd [dict get [corner $corner_name] vdd]
    lassign [odcml::template::drive $pin_level $corner_name $vdd] low high
    expr {$low + $share * ($high - $low)}
}

# A level at a share of its swing as a signoff expression in vdd. signoff
# takes no corner params beside the specification's corners, so a level that
# differs between them is written as the straight line through its value at
# each of the two corners' supplies.
proc odcml::characterise::level_expression {pin_level share} {
    variable corners
    if {[dict size $corners] != 2} {
        error "odcml: a level expression needs exactly two corners"
    }
    lassign [dict keys $corners] first second
    set offsets {}
    set supplies {}
    foreach name [list $first $second] {
        set vdd [dict get $corners $name vdd]
        lappend supplies $vdd
        lappend offsets [expr {[level $name $pin_level $share] - $vdd}]
    }
    lassign $supplies vdd_first vdd_second
    lassign $offsets offset_first offset_second
    if {abs($offset_first - $offset_second) < 1e-6} {
        return [format "vdd %s %.4f" [expr {$offset_first < 0 ? "-" : "+"}] [expr {abs($offset_first)}]]
    }
    set slope [expr {($offset_second - $offset_first) / ($vdd_first - $vdd_second)}]
    format "vdd %s %.4f %s %.4f * (%g - vdd)" [expr {$offset_first < 0 ? "-" : "+"}] [expr {abs($offset_first)}] \
        [expr {$slope < 0 ? "-" : "+"}] [expr {abs($slope)}] $vdd_first
}

# The library file a cell goes into: L2 inputs have a library of their own,
# whose thresholds are shares of the L2 swing
proc odcml::characterise::library {description} {
    set pins [dict get $description pins]
    foreach port [dict get $description ports] {
        if {[dict exists $pins $port level] && [dict get $pins $port level] eq "L2"} {
            return ecl
        }
    }
    return ""
}

# The fixture around a cell: VB from the bias cell, and for a ZGL driver a
# ZGL receiver on a supply of its own as the line's far end. Returns {lines
# cells}.
proc odcml::characterise::fixture_of {description} {
    variable fixture
    variable fixture_cells
    set lines [split [string trim $fixture] \n]
    set cells $fixture_cells
    if {[dict get $description topology] eq "zgl_driver"} {
        set receiver [odcml::describe [odcml::library_cell zgl_receiver]]
        set connections [lmap port [dict get $receiver ports] {
            switch -- $port {
                Z - Z_N - VB - VEE {set port}
                VCC {set port receiver_vcc}
                default {string tolower "receiver_$port"}
            }
        }]
        lappend lines "vreceiver_supply receiver_vcc 0 {vdd}" \
            "xreceiver [join $connections] [dict get $receiver name]"
        lappend cells [dict get $receiver name]
    }
    list $lines $cells
}

proc odcml::characterise::point_name {slew_index load_index} {
    return "s[expr {$slew_index + 1}]l[expr {$load_index + 1}]"
}

# The input pair that switches and the outputs that follow it. Cells with
# more than one input pair need side states, which are not written yet.
proc odcml::characterise::arcs {description} {
    set pins [dict get $description pins]
    set inputs {}
    set outputs {}
    foreach port [dict get $description ports] {
        set pin [dict get $pins $port]
        if {[dict exists $pin use]} {
            continue
        }
        if {[dict get $pin direction] eq "input"} {
            lappend inputs $port
        } elseif {[dict exists $pin function]} {
            lappend outputs $port [dict get $pin function]
        }
    }
    set drivers [lmap port $inputs {
        if {![dict exists $pins $port pair] || [string match *_N $port]} continue
        set port
    }]
    if {[llength $drivers] != 1 || [llength $inputs] != 2} {
        error "odcml: [dict get $description name]: only cells with one complementary input pair are characterised so far"
    }
    set driver [lindex $drivers 0]
    set arcs {}
    foreach {output function} $outputs {
        set low [evaluate $function $driver 0]
        set high [evaluate $function $driver 1]
        if {$low == $high} {
            error "odcml: [dict get $description name]: $output does not follow $driver"
        }
        lappend arcs [dict create input $driver complement [dict get $pins $driver pair] \
            output $output sense [expr {$high ? "positive_unate" : "negative_unate"}]]
    }
    return $arcs
}

# An output has delay and slew tables unless it is a line: a ZGL driver's
# output is a current into the receiver's emitters, whose voltage swings
# about 80 mV and rings, so a crossing of it marks no logic edge
proc odcml::characterise::timed {description output} {
    expr {[dict get $description pins $output level] ne "line"}
}

proc odcml::characterise::evaluate {function pin value} {
    if {![regexp {^[!&|^A-Za-z_ ()]+$} $function]} {
        error "odcml: function '$function' is not a single-input function"
    }
    set text [string map [list $pin $value] $function]
    if {[regexp {[A-Za-z_]} $text]} {
        error "odcml: function '$function' depends on more than $pin"
    }
    expr $text
}

proc odcml::characterise::node {port point} {
    return "[string tolower $port]_$point"
}

# One deck holds the whole grid: an instance per slew and load, each with
# its own supply source, so that one transient gives every arc at once.
proc odcml::characterise::deck {description netlist corner_name} {
    variable rise_at
    variable fall_at
    variable stop_at
    variable step_max
    variable settle
    variable energy_window
    variable charge_window
    variable options

    set name [dict get $description name]
    set corner [corner $corner_name]
    dict with corner {}
    set arcs [arcs $description]
    set input [dict get [lindex $arcs 0] input]
    set complement [dict get [lindex $arcs 0] complement]

    set pin_level [dict get $description pins $input level]
    set low [level $corner_name $pin_level 0.0]
    set high [level $corner_name $pin_level 1.0]
    set middle [level $corner_name $pin_level 0.5]
    lassign [fixture_of $description] fixture fixture_cells

    set lines [list "* $name characterisation at $corner_name, $vdd V, $temp C" {*}[header $corner_name]]
    lappend lines ".include \"[file normalize $netlist]\""
    foreach cell $fixture_cells {
        set path [file join [file dirname $netlist] $cell.spice]
        lappend lines ".include \"[file normalize $path]\""
    }

    # The bias port is driven inside the wrapper, by the fixture
    set ports {}
    foreach port [dict get $description ports] {
        if {![dict exists $description pins $port use] || [dict get $description pins $port use] ne "bias"} {
            lappend ports $port
        }
    }
    lappend lines ".subckt point [join $ports]" \
        "xdut [join [dict get $description ports]] $name" \
        {*}$fixture ".ends"

    set measures {}
    set levels {}
    foreach {point slew load} [points] {
        set ramp [expr {$slew * 1e-12 / 0.6}]
        set on_grid [string match s* $point]
        set a [node $input $point]
        set a_n [node $complement $point]
        set supply [node VCC $point]
        set rising [format "0 %g %g %g %g %g %g %g %g %g" $low $rise_at $low \
            [expr {$rise_at + $ramp}] $high $fall_at $high [expr {$fall_at + $ramp}] $low]
        set falling [format "0 %g %g %g %g %g %g %g %g %g" $high $rise_at $high \
            [expr {$rise_at + $ramp}] $low $fall_at $low [expr {$fall_at + $ramp}] $high]
        lappend lines "* slew $slew ps, load $load fF" \
            "v$supply $supply 0 $vdd" \
            "v$a $a 0 pwl($rising)" \
            "v$a_n $a_n 0 pwl($falling)"
        set connections {}
        foreach port $ports {
            switch -- $port {
                VEE {lappend connections 0}
                default {lappend connections [node $port $point]}
            }
        }
        lappend lines "x$point [join $connections] point"
        foreach arc $arcs {
            set output [node [dict get $arc output] $point]
            lappend lines "c$output $output 0 ${load}f"
            if {![timed $description [dict get $arc output]]} {
                continue
            }
            set first [expr {[dict get $arc sense] eq "positive_unate" ? "rise" : "fall"}]
            set second [expr {$first eq "rise" ? "fall" : "rise"}]
            set out [string tolower [dict get $arc output]]

            # Output thresholds are shares of the output's own settled
            # swing, which differs from the nominal L1 swing at ss.
            set low_state [expr {$first eq "rise" ? $rise_at : $fall_at}]
            set high_state [expr {$first eq "rise" ? $fall_at : $rise_at}]
            set low_level "level_${out}_low_$point"
            set high_level "level_${out}_high_$point"
            lappend measures "$low_level find v($output) at=$low_state" \
                "$high_level find v($output) at=$high_state"
            foreach {share threshold} {0.5 middle 0.2 lower 0.8 upper} {
                lappend levels "let ${threshold}_${out}_$point = $low_level + $share * ($high_level - $low_level)"
            }
            lappend measures \
                "delay_${out}_${first}_$point trig v($a) val=$middle rise=1 targ v($output) val=\$&middle_${out}_$point $first=1" \
                "delay_${out}_${second}_$point trig v($a) val=$middle fall=1 targ v($output) val=\$&middle_${out}_$point $second=1" \
                "slew_${out}_rise_$point trig v($output) val=\$&lower_${out}_$point rise=1 targ v($output) val=\$&upper_${out}_$point rise=1" \
                "slew_${out}_fall_$point trig v($output) val=\$&upper_${out}_$point fall=1 targ v($output) val=\$&lower_${out}_$point fall=1"
        }

        if {!$on_grid} {
            continue
        }

        # Supply and input charge around each edge, and the static currents
        foreach {edge start} [list up $rise_at down $fall_at] {
            set stop [expr {$start + $energy_window}]
            set pin_stop [expr {$start + $ramp + $charge_window}]
            lappend measures \
                "charge_vcc_${edge}_$point integ i(v$supply) from=$start to=$stop" \
                "charge_[string tolower $input]_${edge}_$point integ i(v$a) from=$start to=$pin_stop" \
                "charge_[string tolower $complement]_${edge}_$point integ i(v$a_n) from=$start to=$pin_stop"
        }
        foreach {state stop} [list low $rise_at high $fall_at end $stop_at] {
            set start [expr {$stop - $settle}]
            lappend measures \
                "current_vcc_${state}_$point avg i(v$supply) from=$start to=$stop" \
                "current_[string tolower $input]_${state}_$point avg i(v$a) from=$start to=$stop" \
                "current_[string tolower $complement]_${state}_$point avg i(v$a_n) from=$start to=$stop"
        }
    }

    lappend lines ".option $options" ".control" "set num_threads=1" \
        [format "tran %g %g 0 %g" [expr {$step_max / 10}] $stop_at $step_max]
    foreach measure [lsearch -all -inline $measures level_*] {
        lappend lines "meas tran $measure"
    }
    lappend lines {*}$levels
    foreach measure [lsearch -all -inline -not $measures level_*] {
        lappend lines "meas tran $measure"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Grid points s1l1 ... and, between each two slews and two loads, the points
# m1n1 ... that test the tables' interpolation: name, slew (ps), load (fF)
proc odcml::characterise::points {} {
    variable slews_ps
    variable loads_ff
    set points {}
    foreach slew $slews_ps slew_index [range [llength $slews_ps]] {
        foreach load $loads_ff load_index [range [llength $loads_ff]] {
            lappend points [point_name $slew_index $load_index] $slew $load
        }
    }
    foreach slew_index [range [expr {[llength $slews_ps] - 1}]] {
        set slew [expr {([lindex $slews_ps $slew_index] + [lindex $slews_ps [expr {$slew_index + 1}]]) / 2.0}]
        foreach load_index [range [expr {[llength $loads_ff] - 1}]] {
            set load [expr {([lindex $loads_ff $load_index] + [lindex $loads_ff [expr {$load_index + 1}]]) / 2.0}]
            lappend points "m[expr {$slew_index + 1}]n[expr {$load_index + 1}]" $slew $load
        }
    }
    return $points
}

proc odcml::characterise::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# Every name that a deck of this description measures, in order
proc odcml::characterise::expected {description} {
    set deck [deck $description /dev/null tt]
    lmap {line name} [regexp -all -inline -line {^meas tran (\S+)} $deck] {set name}
}

# Values of the meas lines: name = number. A name that is missing or whose
# value is not a number stops the run, naming the arc and grid point.
proc odcml::characterise::parse {log names label} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "odcml: $label: no value for [describe_measure $name]"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "odcml: $label: value '$value' of [describe_measure $name] is not a number"
        }
        dict set result $name $value
    }
    return $result
}

proc odcml::characterise::describe_measure {name} {
    variable slews_ps
    variable loads_ff
    if {![regexp {^(\w+?)_(\w+)_(\w+)_([sm])(\d+)[ln](\d+)$} $name -> kind what edge grid slew load]} {
        return "measurement $name"
    }
    if {$grid eq "s"} {
        set slew [lindex $slews_ps [expr {$slew - 1}]]
        set load [lindex $loads_ff [expr {$load - 1}]]
    } else {
        set slew [expr {([lindex $slews_ps [expr {$slew - 1}]] + [lindex $slews_ps $slew]) / 2.0}]
        set load [expr {([lindex $loads_ff [expr {$load - 1}]] + [lindex $loads_ff $load]) / 2.0}]
    }
    switch -- $kind {
        delay - slew {set subject "[string toupper $what] $edge $kind"}
        charge {set subject "charge from [string toupper $what] at the $edge edge"}
        current {set subject "[string toupper $what] current in the $edge state"}
        default {set subject $name}
    }
    return "$subject at slew $slew ps, load $load fF ($name)"
}

# ngspice on each deck, one thread each, at most `limit` at once. Each job is
# a folder holding deck.sp; the log goes to deck.log beside it.
proc odcml::characterise::run_decks {folders limit} {
    variable running
    variable finished
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set queue $folders
    set running 0
    set finished {}
    set here [pwd]
    while {[llength $queue] || $running} {
        while {$running < $limit && [llength $queue]} {
            set queue [lassign $queue folder]
            file copy -force $spiceinit [file join $folder .spiceinit]
            cd $folder
            try {
                set channel [open "|ngspice -b deck.sp 2>@1" r]
            } finally {
                cd $here
            }
            set log [open [file join $folder deck.log] w]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list odcml::characterise::collect $channel $log $folder]
            incr running
        }
        vwait odcml::characterise::running
    }
    return $finished
}

proc odcml::characterise::collect {channel log folder} {
    variable running
    variable finished
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    close $log
    dict set finished $folder [expr {$status ? $message : ""}]
    incr running -1
}

# Characterise cells at one or more corners. Returns a dict corner -> cell ->
# results, where results hold the tables and figures for the Liberty writer.
proc odcml::characterise::run {names corner_names netlist_pattern folder limit} {
    set jobs {}
    set descriptions {}
    foreach name $names {
        set description [odcml::describe $name]
        dict set descriptions $name $description
        set netlist [string map [list {{cell}} $name] $netlist_pattern]
        foreach needed [list $netlist {*}[lmap cell [lindex [fixture_of $description] 1] {
                string map [list {{cell}} $cell] $netlist_pattern}]] {
            if {![file exists $needed]} {
                error "odcml: $name: no extracted netlist $needed (run signoff extract first)"
            }
        }
        foreach corner_name $corner_names {
            set run_folder [file join $folder $corner_name $name]
            file delete -force $run_folder
            file mkdir $run_folder
            set out [open [file join $run_folder deck.sp] w]
            if {[logic $description]} {
                puts -nonewline $out [deck $description $netlist $corner_name]
            } else {
                puts -nonewline $out [passive_deck $description $netlist $corner_name]
            }
            close $out
            lappend jobs $run_folder [list $name $corner_name]
        }
    }

    set errors [run_decks [dict keys $jobs] $limit]
    set results {}
    dict for {run_folder job} $jobs {
        lassign $job name corner_name
        set label "$name at $corner_name"
        set log [read_file [file join $run_folder deck.log]]
        if {[dict get $errors $run_folder] ne ""} {
            error "odcml: $label: ngspice failed: [dict get $errors $run_folder]"
        }
        set description [dict get $descriptions $name]
        if {[logic $description]} {
            set values [parse $log [expected $description] $label]
            set result [tables $description $values $corner_name $label]
            set netlist [string map [list {{cell}} $name] $netlist_pattern]
            foreach pin [dict keys [dict get $result capacitance]] {
                if {[dict get $description pins $pin level] eq "line"} {
                    dict set result capacitance $pin [wiring_capacitance [read_file $netlist] $pin]
                }
            }
            dict set results $corner_name $name $result
        } else {
            set values [parse $log [passive_expected $description] $label]
            dict set results $corner_name $name [passive_tables $description $values $corner_name]
        }
    }
    return $results
}

proc odcml::characterise::logic {description} {
    dict for {port pin} [dict get $description pins] {
        if {[dict exists $pin function]} {
            return 1
        }
    }
    return 0
}

# The pins of a cell with no logic that a line or a user drives: inout and
# with no supply or bias use
proc odcml::characterise::passive_pins {description} {
    set pins {}
    foreach port [dict get $description ports] {
        set pin [dict get $description pins $port]
        if {![dict exists $pin use] && [dict get $pin direction] eq "inout"} {
            lappend pins $port
        }
    }
    return $pins
}

# A cell with no logic (the bias cell): its static power, and the
# capacitance of each line pin, all of them ramped together through the
# line's levels so that no current flows between them.
proc odcml::characterise::passive_deck {description netlist corner_name} {
    variable line_levels
    variable rise_at
    variable fall_at
    variable stop_at
    variable step_max
    variable settle
    variable charge_window
    set name [dict get $description name]
    set corner [corner $corner_name]
    dict with corner {}
    set low [expr {$vdd + [dict get $line_levels low]}]
    set high [expr {$vdd + [dict get $line_levels high]}]
    set ramp 50e-12

    set lines [list "* $name pin capacitance and static power at $corner_name, $vdd V, $temp C" {*}[header $corner_name]]
    lappend lines ".include \"[file normalize $netlist]\"" "vvcc vcc 0 $vdd"
    set connections {}
    set measures [list "current_vcc_static avg i(vvcc) from=[expr {$rise_at - $settle}] to=$rise_at"]
    foreach port [dict get $description ports] {
        if {$port in [passive_pins $description]} {
            set node [string tolower $port]
            lappend lines [format "v%s %s 0 pwl(0 %g %g %g %g %g %g %g %g %g)" $node $node $low $rise_at $low \
                [expr {$rise_at + $ramp}] $high $fall_at $high [expr {$fall_at + $ramp}] $low]
            lappend measures \
                "charge_${node}_up integ i(v$node) from=$rise_at to=[expr {$rise_at + $ramp + $charge_window}]" \
                "charge_${node}_down integ i(v$node) from=$fall_at to=[expr {$fall_at + $ramp + $charge_window}]"
            lappend connections $node
        } elseif {$port eq "VCC"} {
            lappend connections vcc
        } elseif {$port eq "VEE"} {
            lappend connections 0
        } else {
            lappend connections [string tolower $port]
        }
    }
    lappend lines "xdut [join $connections] $name" ".option $odcml::characterise::options" ".control" \
        "set num_threads=1" [format "tran %g %g 0 %g" [expr {$step_max / 10}] $stop_at $step_max]
    foreach measure $measures {
        lappend lines "meas tran $measure"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc odcml::characterise::passive_expected {description} {
    set deck [passive_deck $description /dev/null tt]
    lmap {line name} [regexp -all -inline -line {^meas tran (\S+)} $deck] {set name}
}

# Capacitance (fF) as the mean of both edges' charge over swing, and the
# static power (uW)
proc odcml::characterise::passive_tables {description values corner_name} {
    variable line_levels
    set vdd [dict get [corner $corner_name] vdd]
    set swing [expr {[dict get $line_levels high] - [dict get $line_levels low]}]
    set result [dict create vdd $vdd logic 0 capacitance {} \
        static [expr {-$vdd * [dict get $values current_vcc_static] * 1e6}]]
    foreach port [passive_pins $description] {
        set node [string tolower $port]
        set charge [expr {(-[dict get $values charge_${node}_up] + [dict get $values charge_${node}_down]) / 2.0}]
        dict set result capacitance $port [expr {$charge / $swing * 1e15}]
    }
    return $result
}

# A line input is a ZGL receiver's emitter, which takes the line's signal
# current through VT over its bias current (tens of ohms), so charge over
# swing measures that current and no capacitance. Liberty is given the
# net's extracted wiring capacitance (fF) instead.
proc odcml::characterise::wiring_capacitance {netlist net} {
    set total 0.0
    set found 0
    foreach line [split $netlist \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            if {$net in [list $first $second]} {
                if {![string is double -strict $value]} {
                    error "odcml: capacitor value '$value' of $net is no number"
                }
                set total [expr {$total + $value}]
                incr found
            }
        }
    }
    if {!$found} {
        error "odcml: the netlist has no capacitance on $net"
    }
    expr {$total * 1e15}
}

proc odcml::characterise::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Liberty figures from the measured values: delay and slew tables in ns,
# energy tables in fJ, pin capacitance in fF and leakage in uW.
proc odcml::characterise::tables {description values corner_name {label ""}} {
    variable slews_ps
    variable loads_ff
    variable energy_window
    variable charge_window
    set vdd [dict get [corner $corner_name] vdd]
    set arcs [arcs $description]
    set pin_level [dict get $description pins [dict get [lindex $arcs 0] input] level]
    set swing [expr {[level $corner_name $pin_level 1.0] - [level $corner_name $pin_level 0.0]}]
    set input [string tolower [dict get [lindex $arcs 0] input]]
    set complement [string tolower [dict get [lindex $arcs 0] complement]]

    set result [dict create slews_ps $slews_ps loads_ff $loads_ff vdd $vdd arcs {}]
    foreach arc $arcs {
        set out [string tolower [dict get $arc output]]
        set tables {}
        set timed [timed $description [dict get $arc output]]
        dict set tables timed $timed
        foreach {table kind edge} {cell_rise delay rise cell_fall delay fall
                rise_transition slew rise fall_transition slew fall} {
            if {!$timed} {
                continue
            }
            dict set tables $table [grid {
                expr {[dict get $values ${kind}_${out}_${edge}_$point] * 1e9}
            }]
            set between [between {
                expr {[dict get $values ${kind}_${out}_${edge}_$point] * 1e9}
            }]
            set miss [worst_miss [dict get $tables $table] $between]
            dict set result misses "[dict get $arc output] $table" $miss
            if {[dict get $miss excess] > 0} {
                error [format "odcml: %s: %s %s between slews %s ps and loads %s fF:\
                    the table interpolates %.3f ps, ngspice gives %.3f ps; add a grid point there" \
                    $label [dict get $arc output] $table [join [dict get $miss slews] " and "] [join [dict get $miss loads] " and "] \
                    [expr {[dict get $miss table] * 1e3}] [expr {[dict get $miss ngspice] * 1e3}]]
            }
        }

        # Energy of the input edge beyond the static supply power, less
        # vdd^2 times the load of every output that rises at that edge, as a
        # power tool adds that for the rising net itself. In CML the supply
        # draws far less than that, so the figures are negative.
        foreach {table edge} {rise_power rise fall_power fall} {
            dict set tables $table [grid {
                set input_edge [input_edge [dict get $arc sense] $edge]
                set before [expr {$input_edge eq "up" ? "low" : "high"}]
                set after [expr {$input_edge eq "up" ? "high" : "end"}]
                set charge [expr {-[dict get $values charge_vcc_${input_edge}_$point]}]
                set static [expr {-([dict get $values current_vcc_${before}_$point] \
                    + [dict get $values current_vcc_${after}_$point]) / 2.0}]
                set rising [rising_outputs $arcs $input_edge]
                expr {($vdd * ($charge - $static * $energy_window) - $rising * $load * 1e-15 * $vdd ** 2) * 1e15}
            }]
        }
        dict set result arcs [dict get $arc output] [dict merge $arc $tables]
    }

    # Input capacitance: charge over swing, both edges, over the whole grid.
    # The static base current steps at the input's crossing, half a ramp in.
    foreach {pin sign} [list $input 1 $complement -1] {
        set sum 0.0
        set count 0
        foreach slew $slews_ps slew_index [range [llength $slews_ps]] {
            set ramp [expr {$slew * 1e-12 / 0.6}]
            set window [expr {$ramp + $charge_window}]
            foreach load_index [range [llength $loads_ff]] {
                set point [point_name $slew_index $load_index]
                foreach {edge before after} {up low high down high end} {
                    set charge [expr {-[dict get $values charge_${pin}_${edge}_$point]}]
                    set static [expr {-[dict get $values current_${pin}_${before}_$point] * $ramp / 2.0 \
                        - [dict get $values current_${pin}_${after}_$point] * ($window - $ramp / 2.0)}]
                    set direction [expr {($edge eq "up") == ($sign > 0) ? 1 : -1}]
                    set sum [expr {$sum + $direction * ($charge - $static) / $swing}]
                    incr count
                }
            }
        }
        dict set result capacitance [string toupper $pin] [expr {$sum / $count * 1e15}]
    }

    # Static power in each state of the input, from the first grid point
    set point [point_name 0 0]
    dict set result leakage [dict create \
        low [expr {-$vdd * [dict get $values current_vcc_low_$point] * 1e6}] \
        high [expr {-$vdd * [dict get $values current_vcc_high_$point] * 1e6}]]
    return $result
}

proc odcml::characterise::rising_outputs {arcs input_edge} {
    set count 0
    foreach arc $arcs {
        if {([dict get $arc sense] eq "positive_unate") == ($input_edge eq "up")} {
            incr count
        }
    }
    return $count
}

proc odcml::characterise::input_edge {sense output_edge} {
    if {($sense eq "positive_unate") == ($output_edge eq "rise")} {
        return up
    }
    return down
}

# Evaluate body at every point between the grid points: rows between two
# slews, columns between two loads
proc odcml::characterise::between {body} {
    variable slews_ps
    variable loads_ff
    set rows {}
    foreach slew_index [range [expr {[llength $slews_ps] - 1}]] {
        set row {}
        foreach load_index [range [expr {[llength $loads_ff] - 1}]] {
            uplevel 1 [list set point "m[expr {$slew_index + 1}]n[expr {$load_index + 1}]"]
            lappend row [uplevel 1 $body]
        }
        lappend rows $row
    }
    return $rows
}

# The point between grid points where the table's bilinear interpolation
# (the mean of the four corners, as each point is midway) lies furthest
# beyond the allowance from ngspice. Values in ns; excess > 0 is a miss.
proc odcml::characterise::worst_miss {table between} {
    variable slews_ps
    variable loads_ff
    variable interpolation_percent
    variable interpolation_ps
    set worst {}
    foreach row $between row_index [range [llength $between]] {
        foreach simulated $row column [range [llength $row]] {
            set corners [list \
                [lindex $table $row_index $column] [lindex $table $row_index [expr {$column + 1}]] \
                [lindex $table [expr {$row_index + 1}] $column] [lindex $table [expr {$row_index + 1}] [expr {$column + 1}]]]
            if {[llength $corners] != 4 || "" in $corners || $simulated eq ""} {
                error "odcml: the table and the points between its grid points do not fit"
            }
            set interpolated [expr {[tcl::mathop::+ {*}$corners] / 4.0}]
            set allowed [expr {max(abs($simulated) * $interpolation_percent / 100.0, $interpolation_ps * 1e-3)}]
            set excess [expr {abs($interpolated - $simulated) - $allowed}]
            if {$worst eq "" || $excess > [dict get $worst excess]} {
                set worst [dict create excess $excess table $interpolated ngspice $simulated \
                    slews [lrange $slews_ps $row_index [expr {$row_index + 1}]] \
                    loads [lrange $loads_ff $column [expr {$column + 1}]]]
            }
        }
    }
    if {$worst eq ""} {
        error "odcml: no points between the grid points"
    }
    return $worst
}

# Evaluate body at every grid point, with point, slew and load set; rows
# follow the slews and columns the loads.
proc odcml::characterise::grid {body} {
    variable slews_ps
    variable loads_ff
    set rows {}
    foreach slew $slews_ps slew_index [range [llength $slews_ps]] {
        set row {}
        foreach load $loads_ff load_index [range [llength $loads_ff]] {
            uplevel 1 [list set point [point_name $slew_index $load_index]]
            uplevel 1 [list set slew $slew]
            uplevel 1 [list set load $load]
            lappend row [uplevel 1 $body]
        }
        lappend rows $row
    }
    return $rows
}
