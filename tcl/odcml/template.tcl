# Slice template shared by every row cell (um)

namespace eval odcml::template {
    variable site_width 0.48
    variable height 22.68
    variable rail_width 3.0
    variable stack_pitch 4.8
    variable vb_width 0.96
    variable track_offset 0.24
    variable edge_clearance 0.5

    # Emitter degeneration drop of every tail and follower pull-down
    variable v_re 0.15

    # Longest straight load segment that fits between the pair and the VCC rail
    variable load_length_max 1.6e-6
}

proc odcml::template::track_x {index} {
    variable site_width
    variable track_offset
    expr {$track_offset + $index * $site_width}
}

proc odcml::template::vb_y {} {
    variable height
    expr {$height / 2.0}
}
