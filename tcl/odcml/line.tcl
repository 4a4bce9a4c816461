# Line benches: figures of a long differential line from its waveforms

namespace eval odcml::line {
    # A run between two edges counts as settled from this many bit times
    variable settle_bits 3.0

    # Decimal numbers only: Tcl would also take nan, inf and hex
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc odcml::line::is_number {value} {
    variable number
    regexp $number $value
}

proc odcml::line::ps {time} {
    format "%.2f ps" [expr {$time * 1e12}]
}

# Waveforms written by ngspice wrdata with wr_singlescale and wr_vecnames:
# a dict of time and each column name to its list of values
proc odcml::line::read_waves {path} {
    if {[catch {open $path} channel]} {
        error "odcml: line: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text] \n]

    # Column names
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $names]} {
        error "odcml: line: $path has no column names"
    }
    if {[lindex $names 0] ne "time"} {
        error "odcml: line: $path starts with column '[lindex $names 0]', not time"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "odcml: line: $path names a column twice"
    }

    # Rows
    set width [llength $names]
    for {set column 0} {$column < $width} {incr column} {
        set columns($column) {}
    }
    for {set index 1} {$index < [llength $lines]} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[llength $fields] != $width} {
            error "odcml: line: $path line [expr {$index + 1}] has [llength $fields] fields, not $width"
        }
        set column 0
        foreach field $fields {
            if {![is_number $field]} {
                error "odcml: line: $path line [expr {$index + 1}]: [lindex $names $column] '$field' is no number"
            }
            lappend columns($column) [scan $field %g]
            incr column
        }
    }
    set rows [expr {[llength $lines] - 1}]
    if {$rows < 2} {
        error "odcml: line: $path needs 2 rows of data, it has $rows"
    }

    # Time order
    set previous [lindex $columns(0) 0]
    set index 2
    foreach time [lrange $columns(0) 1 end] {
        incr index
        if {$time <= $previous} {
            error "odcml: line: $path line $index: time $time does not follow $previous"
        }
        set previous $time
    }

    set waves {}
    for {set column 0} {$column < $width} {incr column} {
        dict set waves [lindex $names $column] $columns($column)
    }
    return $waves
}

# A waveform handed in by a caller: equal lengths, numbers, rising times
proc odcml::line::check_waveform {times values} {
    if {[llength $times] != [llength $values]} {
        error "odcml: line: [llength $times] times for [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "odcml: line: a waveform needs 2 samples, it has [llength $times]"
    }
    foreach time $times value $values {
        if {![is_number $time]} {
            error "odcml: line: time '$time' is no number"
        }
        if {![is_number $value]} {
            error "odcml: line: value '$value' at [ps $time] is no number"
        }
        if {[info exists previous] && $time <= $previous} {
            error "odcml: line: time [ps $time] does not follow [ps $previous]"
        }
        set previous $time
    }
}

proc odcml::line::check_crossings {what crossings} {
    foreach crossing $crossings {
        if {[llength $crossing] != 2 || ![is_number [lindex $crossing 0]] || [lindex $crossing 1] ni {rise fall}} {
            error "odcml: line: $what crossing '$crossing' is not a time and rise or fall"
        }
        set time [lindex $crossing 0]
        if {[info exists previous] && $time <= $previous} {
            error "odcml: line: $what crossing at [ps $time] does not follow [ps $previous]"
        }
        set previous $time
    }
}

proc odcml::line::check_bit_time {bit_time} {
    if {![is_number $bit_time] || $bit_time <= 0} {
        error "odcml: line: bit time '$bit_time' is not a positive number"
    }
}

# Index of the first sample after time
proc odcml::line::after_time {times time} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Value at time, linear between the samples either side
proc odcml::line::sample {times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        error "odcml: line: no sample at [ps $time], the waveform runs from [ps $first] to [ps $last]"
    }
    set index [after_time $times $time]
    if {$index >= [llength $times]} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}
}

proc odcml::line::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

proc odcml::line::inverted {crossings} {
    lmap crossing $crossings {
        list [lindex $crossing 0] [expr {[lindex $crossing 1] eq "rise" ? "fall" : "rise"}]
    }
}

# Crossings of level: {time rise|fall}, linear between the samples either
# side. Samples held at the level make one crossing, where the level was
# reached, and only if the waveform goes on to the other side.
proc odcml::line::crossings {times values level} {
    check_waveform $times $values
    if {![is_number $level]} {
        error "odcml: line: level '$level' is no number"
    }
    set found {}
    set side 0
    set last -1
    set index 0
    foreach time $times value $values {
        set offset [expr {$value - $level}]
        if {$offset != 0} {
            set now [expr {$offset > 0 ? 1 : -1}]
            if {$side != 0 && $now != $side} {
                if {$last == $index - 1} {
                    set t0 [lindex $times $last]
                    set v0 [lindex $values $last]
                    set at [expr {$t0 + ($time - $t0) * double($level - $v0) / ($value - $v0)}]
                } else {
                    set at [lindex $times $last+1]
                }
                lappend found [list $at [expr {$now > 0 ? "rise" : "fall"}]]
            }
            set side $now
            set last $index
        }
        incr index
    }
    return $found
}

# First target crossing of sense at or after time, searched from index
# from: its index, or -1
proc odcml::line::next_crossing {target sense time {from 0}} {
    for {set index $from} {$index < [llength $target]} {incr index} {
        lassign [lindex $target $index] at found
        if {$at >= $time && $found eq $sense} {
            return $index
        }
    }
    return -1
}

# Largest delay of each sense from a source crossing to the target's answer.
# The answer must come before the source's next crossing of the same sense,
# so a delay past one bit is still paired with its own edge.
proc odcml::line::delays {source target} {
    check_crossings source $source
    check_crossings target $target
    set result [dict create rise {} fall {} rise_count 0 fall_count 0]
    set start 0
    set count [llength $source]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $source $index] time sense
        set limit Inf
        for {set next [expr {$index + 1}]} {$next < $count} {incr next} {
            if {[lindex $source $next 1] eq $sense} {
                set limit [lindex $source $next 0]
                break
            }
        }

        while {$start < [llength $target] && [lindex $target $start 0] < $time} {
            incr start
        }
        set found [next_crossing $target $sense $time $start]
        if {$found < 0 || [lindex $target $found 0] >= $limit} {
            error "odcml: line: missed edge: the source $sense at [ps $time] has no answer before the next source $sense"
        }
        set delay [expr {[lindex $target $found 0] - $time}]
        if {[dict get $result $sense] eq "" || $delay > [dict get $result $sense]} {
            dict set result $sense $delay
        }
        dict incr result ${sense}_count
    }
    foreach {sense word} {rise rising fall falling} {
        if {![dict get $result ${sense}_count]} {
            error "odcml: line: the source has no $word crossing"
        }
    }
    return $result
}

# The larger of the rise and fall delays: {value sense}, rise on a tie
proc odcml::line::worst_delay {delays} {
    foreach sense {rise fall} {
        if {![dict exists $delays $sense] || ![is_number [dict get $delays $sense]]} {
            error "odcml: line: no $sense delay in '$delays'"
        }
    }
    if {[dict get $delays fall] > [dict get $delays rise]} {
        return [list [dict get $delays fall] fall]
    }
    list [dict get $delays rise] rise
}

# Median delay from each source crossing to the next target crossing of its
# sense: the line's latency, to align the bit samples
proc odcml::line::latency {source target} {
    check_crossings source $source
    check_crossings target $target
    if {![llength $source]} {
        error "odcml: line: no source crossings to align on"
    }
    set delays {}
    foreach crossing $source {
        lassign $crossing time sense
        set found [next_crossing $target $sense $time]
        if {$found < 0} {
            error "odcml: line: the $sense at [ps $time] has no later $sense in the target"
        }
        lappend delays [expr {[lindex $target $found 0] - $time}]
    }
    median $delays
}

# Bits whose sample of diff, at the middle of the bit after latency, has the
# wrong sign. A sample at exactly zero is wrong for either bit.
proc odcml::line::errors {times diff bits bit_time start latency} {
    check_waveform $times $diff
    check_bit_time $bit_time
    foreach {name value} [list start $start latency $latency] {
        if {![is_number $value]} {
            error "odcml: line: $name '$value' is no number"
        }
    }
    if {![llength $bits]} {
        error "odcml: line: no bits to check"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set count 0
    set index 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "odcml: line: bit $index is '$bit', not 0 or 1"
        }
        set time [expr {$start + $latency + ($index + 0.5) * $bit_time}]
        if {$time < $first || $time > $last} {
            error "odcml: line: bit $index samples at [ps $time], outside the waveform from [ps $first] to [ps $last]"
        }
        set value [sample $times $diff $time]
        if {$bit ? $value <= 0 : $value >= 0} {
            incr count
        }
        incr index
    }
    return $count
}

# Settled levels {high low}: the median value at the last bit of each run of
# at least settle_bits bit times between edges
proc odcml::line::levels {times values crossings bit_time} {
    lassign [states $times $values $crossings $bit_time] high low
    if {$high <= $low} {
        error "odcml: line: the settled high $high is not above the low $low"
    }
    list $high $low
}

# Settled values in the high and the low state of the crossings, whatever
# their order: {high_state low_state}, each the median over runs of at
# least settle_bits bit times
proc odcml::line::states {times values crossings bit_time} {
    variable settle_bits
    check_waveform $times $values
    check_crossings the $crossings
    check_bit_time $bit_time

    # Interpolated edge times carry rounding, so a run of exactly the
    # least length is let through by a part in 1e9.
    set least [expr {$settle_bits * $bit_time * (1 - 1e-9)}]

    # The last sample before an edge already lies on it; take the level half
    # a bit earlier, in the middle of the run's last bit.
    set highs {}
    set lows {}
    foreach opening [lrange $crossings 0 end-1] closing [lrange $crossings 1 end] {
        lassign $opening begin before
        lassign $closing end after
        if {$end - $begin < $least} {
            continue
        }
        set value [sample $times $values [expr {$end - $bit_time / 2.0}]]
        if {$before eq "rise" && $after eq "fall"} {
            lappend highs $value
        } elseif {$before eq "fall" && $after eq "rise"} {
            lappend lows $value
        }
    }
    foreach {found word} [list $highs high $lows low] {
        if {![llength $found]} {
            error "odcml: line: no $word run of $settle_bits bit times to settle on"
        }
    }
    list [median $highs] [median $lows]
}

proc odcml::line::swing {times values crossings bit_time} {
    lassign [levels $times $values $crossings $bit_time] high low
    expr {$high - $low}
}

# Worst excursion past the settled level within a bit after each edge, in
# per cent of the swing: {pct time}, or {0.0 {}} with none
proc odcml::line::ringing {times values crossings bit_time} {
    lassign [levels $times $values $crossings $bit_time] high low
    set span [expr {$high - $low}]
    set last [lindex $times end]
    set worst [list 0.0 {}]
    foreach crossing $crossings {
        lassign $crossing time sense
        set end [expr {$time + $bit_time}]
        if {$end > $last} {
            error "odcml: line: the waveform ends before a bit time after the $sense at [ps $time]"
        }
        set count [llength $times]
        for {set index [after_time $times $time]} {$index < $count && [lindex $times $index] <= $end} {incr index} {
            set value [lindex $values $index]
            set excursion [expr {$sense eq "rise" ? $value - $high : $low - $value}]
            set pct [expr {100.0 * $excursion / $span}]
            if {$pct > [lindex $worst 0]} {
                set worst [list $pct [lindex $times $index]]
            }
        }
    }
    return $worst
}

# Supply power in mW from average source currents in A. A source reports
# the current into its + node, so a delivering supply reads negative.
proc odcml::line::power {currents vdd} {
    if {![llength $currents]} {
        error "odcml: line: no supply currents"
    }
    if {![is_number $vdd] || $vdd <= 0} {
        error "odcml: line: supply '$vdd' is not a positive number"
    }
    set total 0.0
    foreach current $currents {
        if {![is_number $current]} {
            error "odcml: line: supply current '$current' is no number"
        }
        set total [expr {$total + $current}]
    }
    set milliwatts [expr {-$vdd * $total * 1e3}]

    # A negative total means the currents came with the wrong sign, and it
    # would pass any power limit.
    if {$milliwatts < 0} {
        error "odcml: line: the supplies take in [format %.3f [expr {-$milliwatts}]] mW; a delivering source reads a negative current"
    }
    return $milliwatts
}

# PRBS7, x^7 + x^6 + 1; the seed is the register, stage 1 in the low bit
proc odcml::line::prbs7 {count {seed 1}} {
    if {![string is integer -strict $count] || $count < 0} {
        error "odcml: line: bit count '$count' is not a whole number"
    }
    if {![string is integer -strict $seed] || $seed < 1 || $seed > 127} {
        error "odcml: line: PRBS7 seed '$seed' is outside 1 to 127"
    }
    set register $seed
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set bit [expr {(($register >> 6) ^ ($register >> 5)) & 1}]
        set register [expr {(($register << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Column of the waveforms, named by the probes for role and side
proc odcml::line::column {waves probes role side} {
    if {![dict exists $probes $role] || [llength [dict get $probes $role]] != 2} {
        error "odcml: line: the probes give no p and n columns for the $role"
    }
    set name [lindex [dict get $probes $role] [expr {$side eq "p" ? 0 : 1}]]
    if {![dict exists $waves $name]} {
        error "odcml: line: the waveforms have no column $name for the $role"
    }
    dict get $waves $name
}

# The bench's figures. probes maps source (driver input), input (receiver
# input) and output (receiver output) to their {p n} columns; start is the
# time the first bit begins at the source.
proc odcml::line::figures {waves probes bits bit_time start currents vdd} {
    if {![dict exists $waves time]} {
        error "odcml: line: the waveforms have no time"
    }
    set times [dict get $waves time]
    foreach role {source input output} {
        foreach side {p n} {
            set values($role,$side) [column $waves $probes $role $side]
        }
        set diff($role) [lmap p $values($role,p) n $values($role,n) {expr {$p - $n}}]
    }

    # Delay and bit errors
    set source_edges [crossings $times $diff(source) 0.0]
    set output_edges [crossings $times $diff(output) 0.0]
    lassign [worst_delay [delays $source_edges $output_edges]] delay delay_sense
    set latency [latency $source_edges $output_edges]
    set errors [errors $times $diff(output) $bits $bit_time $start $latency]

    # Single-ended swing at the output, the smaller side
    set swing_p [swing $times $values(output,p) $output_edges $bit_time]
    set swing_n [swing $times $values(output,n) [inverted $output_edges] $bit_time]
    set rx_swing [expr {min($swing_p, $swing_n)}]

    # Ringing at the input, the worse side
    set input_edges [crossings $times $diff(input) 0.0]
    set ringing [ringing $times $values(input,p) $input_edges $bit_time]
    set ringing_n [ringing $times $values(input,n) [inverted $input_edges] $bit_time]
    if {[lindex $ringing_n 0] > [lindex $ringing 0]} {
        set ringing $ringing_n
    }
    lassign $ringing ringing_pct ringing_at

    dict create errors $errors rx_swing_mv [expr {$rx_swing * 1e3}] \
        delay_ps [expr {$delay * 1e12}] delay_sense $delay_sense latency_ps [expr {$latency * 1e12}] \
        ringing_pct $ringing_pct ringing_at_ps [expr {$ringing_at eq "" ? "" : $ringing_at * 1e12}] \
        power_mw [power $currents $vdd]
}
