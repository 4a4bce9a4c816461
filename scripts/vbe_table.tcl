#!/usr/bin/env tclsh
# Writes tcl/odcml/vbe_table.tcl from DC operating points of the kit's HBT models.
# Usage: tclsh scripts/vbe_table.tcl ?-kit ihp-sg13g2? ?-output PATH?

set root [file dirname [file dirname [file normalize [info script]]]]
set options [dict create -kit ihp-sg13g2 -output [file join $root tcl odcml vbe_table.tcl]]
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh scripts/vbe_table.tcl ?-kit NAME? ?-output PATH?"
    exit 2
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "vbe_table: unknown option $option (-kit or -output)"
        exit 2
    }
    dict set options $option $value
}
set kit [dict get $options -kit]
set output [dict get $options -output]

# Sweep plan
# Currents are per Nx of an Nx = 1 device. The npn13G2v stops at its rated
# 0.5 mA per um of El, so a lookup past the rating raises instead of reading
# an unvalidated corner of the model.
set devices {
    npn13G2 {instance "npn13G2 Nx=1" currents {1.0e-4 1.8e-4 3.2e-4 5.6e-4 1.0e-3 1.8e-3 3.0e-3}}
    npn13G2v {instance "npn13G2v Nx=1 le=2.5e-6" currents {1.0e-4 1.8e-4 3.2e-4 5.6e-4 1.0e-3 1.25e-3 1.8e-3}}
}
set corners {hbt_typ hbt_bcs hbt_wcs}
set temperatures {-40 0 25 125}
set vce 1.0

proc fail {message} {
    puts stderr "vbe_table: $message"
    exit 1
}

# Kit files
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set ngspice_dir [file join $env(PDK_ROOT) $kit libs.tech ngspice]
set spiceinit [file join $ngspice_dir .spiceinit]
set corner_lib [file join $ngspice_dir models cornerHBT.lib]
foreach path [list $spiceinit $corner_lib] {
    if {![file exists $path]} {
        fail "kit '$kit' has no [file tail $path] under \$PDK_ROOT/$kit"
    }
}
set env(PDK) $kit
if {[catch {exec which ngspice}]} {
    fail "ngspice is not on the PATH"
}

# The base is driven from a node that integrates the collector current error,
# so every operating point lands on the requested Ic with Vce held exactly.
proc deck {corner instance currents} {
    global temperatures vce
    set lines [list "* Vbe at forced collector current, $corner" \
        ".lib cornerHBT.lib $corner" \
        "Vc c 0 $vce" \
        "Vmeas c cq 0" \
        "Xq cq b 0 0 $instance" \
        "Bb b 0 V = v(ctl)" \
        "Iset 0 ctl [lindex $currents 0]" \
        "Fb ctl 0 Vmeas 1" \
        "Rk ctl 0 1e9" \
        ".control" \
        "set num_threads=1" \
        "foreach temperature $temperatures" \
        "  option temp=\$temperature" \
        "  foreach current $currents" \
        "    alter Iset dc = \$current" \
        "    op" \
        "    echo \"vbe_row \$temperature \$current \$&v(b) \$&i(Vmeas) \$&v(xq.t)\"" \
        "  end" \
        "end" \
        ".endc" \
        ".end"]
    join $lines \n
}

proc run_ngspice {folder deck_text} {
    set deck_path [file join $folder deck.sp]
    set channel [open $deck_path w]
    puts $channel $deck_text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec timeout 60 ngspice -b deck.sp >& ngspice.log} message]
    cd $here
    set channel [open [file join $folder ngspice.log]]
    set log [read $channel]
    close $channel
    if {$status} {
        fail "ngspice failed in $folder: $message\n[join [lrange [split $log \n] end-15 end] \n]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|aborted|timestep too small|no convergence} $line]} {
            fail "ngspice reported '$line' in $folder"
        }
    }
    return $log
}

# Sweep every device and corner
close [file tempfile scratch vbe_table]
file delete $scratch
file mkdir $scratch
set table [dict create]
set heating [dict create]
foreach {device plan} $devices {
    set currents [dict get $plan currents]
    foreach corner $corners {
        set folder [file join $scratch ${device}_$corner]
        file mkdir $folder
        file copy $spiceinit [file join $folder .spiceinit]
        set log [run_ngspice $folder [deck $corner [dict get $plan instance] $currents]]

        set rows [dict create]
        foreach line [split $log \n] {
            if {![regexp {^vbe_row (\S+) (\S+) (\S+) (\S+) (\S+)\s*$} $line -> temperature current vbe measured rise]} {
                continue
            }
            if {![string is double -strict $vbe] || ![string is double -strict $measured]} {
                fail "$device $corner: unparsed line '$line'"
            }
            if {abs($measured - $current) > 1e-3 * $current} {
                fail "$device $corner $temperature C: Ic [format %.4g $measured] A missed the forced [format %.4g $current] A"
            }
            dict set rows [expr {int($temperature)}] [format %.4g $current] [format %.4f $vbe]
            dict set heating $device $corner [expr {int($temperature)}] [format %.4g $current] $rise
        }
        foreach temperature $temperatures {
            foreach current $currents {
                if {![dict exists $rows $temperature [format %.4g $current]]} {
                    fail "$device $corner: no operating point at $temperature C, [format %.4g $current] A"
                }
            }
            dict set table $device $corner $temperature [lmap current $currents {
                list [format %.4g $current] [dict get $rows $temperature [format %.4g $current]]
            }]
        }
    }
}
file delete -force $scratch

# Write the table
set text [list \
    "# Generated by scripts/vbe_table.tcl from the $kit ngspice models, do not edit." \
    "# Vbe (V) at Vce = $vce V for Nx = 1 (npn13G2v with El = 2.5 um), self-heating as the" \
    "# model default. Each temperature (C) holds {Ic per Nx (A), Vbe} pairs." \
    "" \
    "namespace eval odcml::check {" \
    "    variable vbe_kit $kit" \
    "    variable vbe_table {"]
dict for {device by_corner} $table {
    lappend text "        $device \{"
    dict for {corner by_temperature} $by_corner {
        lappend text "            $corner \{"
        dict for {temperature pairs} $by_temperature {
            lappend text "                $temperature \{$pairs\}"
        }
        lappend text "            \}"
    }
    lappend text "        \}"
}
lappend text "    \}" "\}"
set channel [open $output w]
puts $channel [join $text \n]
close $channel

set hottest 0.0
dict for {device by_corner} $heating {
    dict for {corner by_temperature} $by_corner {
        dict for {temperature by_current} $by_temperature {
            dict for {current rise} $by_current {
                set hottest [expr {max($hottest, $rise)}]
            }
        }
    }
}
puts "vbe_table: wrote $output ([llength $corners] corners, [llength $temperatures] temperatures, self-heating up to [format %.1f $hottest] K)"
