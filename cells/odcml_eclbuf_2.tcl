odcml::cell odcml_eclbuf_2 ecl_buffer {
    nx 2
    tail_ma 2.0
    load rppd
    swing 0.38
    follower_ma 1.6
}
