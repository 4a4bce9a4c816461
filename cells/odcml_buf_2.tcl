odcml::cell odcml_buf_2 cml_buffer {
    nx 2
    tail_ma 2.0
    load rppd
    swing 0.3
}
