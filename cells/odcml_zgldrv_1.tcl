odcml::cell odcml_zgldrv_1 zgl_driver {
    nx 2
    tail_ma 2.0
    follower_ma 0.5
    line_ohm 60
}
