odcml::cell odcml_latch_1 latch {
    nx 1
    tail_ma 1.0
    load rppd
    swing 0.3
    follower_ma 0.5
}
