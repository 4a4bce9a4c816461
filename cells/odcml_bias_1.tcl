odcml::cell odcml_bias_1 bias_cell {
    reference_ma 1.0
    pulldown_ma 0.25
    rated_tails 24
    decoupling_ff 300
    termination_ohm 64
    termination_ma 5
}
