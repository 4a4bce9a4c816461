odcml::cell odcml_zglrcv_1 zgl_receiver {
    nx 2
    tail_ma 2.0
    load rsil
    swing 0.3
    base_ff 500
}
