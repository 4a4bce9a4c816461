odcml::cell odcml_eclbuf_3 ecl_buffer {
    nx 1
    tail_ma 1.0
    load rppd
    swing 0.38
    follower_ma 1.0
}
