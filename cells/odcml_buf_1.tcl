odcml::cell odcml_buf_1 cml_buffer {
    nx 1
    tail_ma 1.0
    load rppd
    swing 0.3
}
