# Place and route the block of every row cell: openroad -exit block/block.tcl
# (from the project's root, after the layouts and build/block/odcml_block.v).
# ODCML_BLOCK names another folder for the netlist and the results.

set design odcml_block
set folder build/block
if {[info exists ::env(ODCML_BLOCK)]} {
    set folder $::env(ODCML_BLOCK)
}
set kit $::env(PDK_ROOT)/ihp-sg13g2

# Floorplan settings
set rows 3
set utilisation 0.5
set margin 4.8

# Power grid: three TopMetal1 straps (VCC, VB, VEE) in a group every 40 um
set strap_width 3.0
set strap_spacing 1.8
set strap_pitch 40.0
set strap_offset 4.0
set strap_clearance 1.0

set_thread_count 2

read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef build/lef/odcml_site.lef
foreach lef [lsort [glob build/lef/odcml_*.lef]] {
    if {[file tail $lef] ne "odcml_site.lef"} {
        read_lef $lef
    }
}
read_verilog $folder/$design.v
link_design $design

set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
proc um {value} {
    global units
    expr {round($value * $units)}
}

# Rows wide enough for the cells at the utilisation, on the Metal2 pitch
set site_width 0.48
set row_height 22.68
set total 0.0
foreach inst [$block getInsts] {
    set total [expr {$total + [[$inst getMaster] getWidth] / double($units)}]
}
set core_width [expr {ceil($total / $rows / $utilisation / $site_width) * $site_width}]
set core_height [expr {$rows * $row_height}]
set die_width [expr {$core_width + 2 * $margin}]
set die_height [expr {$core_height + 2 * $margin}]

initialize_floorplan -site odcml_site \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $margin $margin [expr {$margin + $core_width}] [expr {$margin + $core_height}]]

# initialize_floorplan puts rows on multiples of their height from the die's
# edge, a whole row of margin; the rows are made again a margin from it
set site {}
foreach lib [[ord::get_db] getLibs] {
    if {[set found [$lib findSite odcml_site]] ne "NULL"} {
        set site $found
    }
}
foreach row [$block getRows] {
    odb::dbRow_destroy $row
}
set sites [expr {round($core_width / $site_width)}]
for {set index 0} {$index < $rows} {incr index} {
    set orientation [expr {$index % 2 ? "MX" : "R0"}]
    odb::dbRow_create $block ROW_$index $site [um $margin] [um [expr {$margin + $index * $row_height}]] \
        $orientation HORIZONTAL $sites [um $site_width]
}
$block setCoreArea [odb::new_Rect [um $margin] [um $margin] [um [expr {$margin + $core_width}]] [um [expr {$margin + $core_height}]]]

# Signal tracks on the pins' Metal2 tracks (x = 0.24 + k * 0.48)
make_tracks
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42

# Cells with a MIM draw TopMetal1 and Metal5 inside the row, so no strap may
# cross that part of them: it is placed between two strap groups. The span
# is the x extent of those shapes off the rails, widened by half the
# TopMetal1 space, as a cell edge would be.
set rail_half 1.5
set top_metal_space 1.64
proc top_metal_span {master} {
    global units row_height rail_half top_metal_space
    set boxes {}
    foreach mterm [$master getMTerms] {
        foreach mpin [$mterm getMPins] {
            lappend boxes {*}[$mpin getGeometry]
        }
    }
    lappend boxes {*}[$master getObstructions]
    set span {}
    foreach box $boxes {
        set layer [[$box getTechLayer] getName]
        set y1 [expr {[$box yMin] / double($units)}]
        set y2 [expr {[$box yMax] / double($units)}]
        set on_rail [expr {$y2 <= $rail_half + 1e-6 || $y1 >= $row_height - $rail_half - 1e-6}]
        if {$layer eq "TopMetal1" || ($layer eq "Metal5" && !$on_rail)} {
            set x1 [expr {[$box xMin] / double($units) - $top_metal_space / 2.0}]
            set x2 [expr {[$box xMax] / double($units) + $top_metal_space / 2.0}]
            if {$span eq ""} {
                set span [list $x1 $x2]
            } else {
                set span [list [expr {min([lindex $span 0], $x1)}] [expr {max([lindex $span 1], $x2)}]]
            }
        }
    }
    return $span
}

set tall {}
set widest 0.0
foreach inst [$block getInsts] {
    set span [top_metal_span [$inst getMaster]]
    if {$span ne ""} {
        lappend tall $inst $span
        set widest [expr {max($widest, [lindex $span 1] - [lindex $span 0])}]
    }
}

# Every strap gap that the widest span fits, column by column and in each
# column row by row
set group_width [expr {3 * $strap_width + 2 * $strap_spacing}]
set gap_width [expr {$strap_pitch - $group_width - 2 * $strap_clearance}]
set core_right [expr {$margin + $core_width}]
set gaps {}
for {set column 0} {1} {incr column} {
    set start [expr {$margin + $strap_offset - $strap_width / 2.0 + $group_width + $strap_clearance + $column * $strap_pitch}]
    if {$start + $widest > min($start + $gap_width, $core_right) + 1e-6} {
        break
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend gaps [list $start $row]
    }
}

# The cells are spread evenly over the gaps from the first one, so that a
# single one keeps the first gap of the bottom row. Each lands on the first
# site that puts its span inside the gap.
set count [expr {[llength $tall] / 2}]
if {$count > [llength $gaps]} {
    error "odcml: block: $count cells draw TopMetal1, and the core has [llength $gaps] strap gaps that fit [format %.2f $widest] um"
}
for {set number 0} {$number < $count} {incr number} {
    lassign [lrange $tall [expr {2 * $number}] [expr {2 * $number + 1}]] inst span
    lassign [lindex $gaps [expr {$number * [llength $gaps] / $count}]] start row
    set x [expr {ceil(($start - [lindex $span 0] - $margin) / $site_width - 1e-9) * $site_width + $margin}]
    set width [expr {[[$inst getMaster] getWidth] / double($units)}]
    if {$x < $margin - 1e-6 || $x + $width > $core_right + 1e-6 || $x + [lindex $span 1] > $start + $gap_width + 1e-6} {
        error "odcml: block: [$inst getName] does not fit a strap gap at [format %.2f $start] um in row $row"
    }
    set y [expr {$margin + $row * $row_height}]
    set orientation [expr {$row % 2 ? "MX" : "R0"}]
    place_inst -name [$inst getName] -location [list $x $y] -orientation $orientation -status FIRM

    # check_placement does not refuse a cell flipped against its row, which
    # would put its VCC rail on the row's VEE line
    if {[[$inst getBBox] yMin] != [um $y] || [[$inst getBBox] xMin] != [um $x] || [$inst getOrient] ne $orientation} {
        error "odcml: block: [$inst getName] did not land in row $row at [format %.2f $x] um, $orientation"
    }
    puts "[$inst getName] placed at [format %.2f $x] um in row $row, between strap groups"
}

# Ports on the left and right edges, on Metal3
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude top:* -exclude bottom:*

global_placement -density $utilisation -skip_io
detailed_placement
check_placement -verbose

# Supplies: Metal5 doubles the cells' rails, VB has a Metal3 stripe at
# mid-row, and the TopMetal1 straps join them
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
add_global_connection -net VB -pin_pattern {^VB$} -power
global_connect
set_voltage_domain -name CORE -power VCC -ground VEE -secondary_power VB
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer Metal5 -width 3.0 -followpins -nets {VCC VEE}
add_pdn_stripe -grid core -layer Metal3 -width 0.96 -pitch $row_height -offset [expr {$row_height / 2.0}] -nets {VB}
add_pdn_stripe -grid core -layer TopMetal1 -width $strap_width -spacing $strap_spacing \
    -pitch $strap_pitch -offset $strap_offset -nets {VCC VB VEE}
add_pdn_connect -grid core -layers {Metal5 TopMetal1}
add_pdn_connect -grid core -layers {Metal3 TopMetal1}
pdngen -skip_trim

# Signals on Metal2 to Metal4
set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -output_drc $folder/route_drc.rpt -verbose 0
set violations [drt::detailed_route_num_drvs]
puts "router violations: $violations"
if {$violations != 0} {
    error "odcml: block: the router left $violations violations, see $folder/route_drc.rpt"
}

write_db $folder/$design.odb
write_def $folder/$design.def
puts [format "block %.2f x %.2f um, %d rows, %d cells" $die_width $die_height $rows [llength [$block getInsts]]]
